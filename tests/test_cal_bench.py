# ------------------------------------------------------------------------------
# test_cal_bench.py  tests of the calibration bench's cases and figures
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import cal_bench  # noqa: E402

RUN = """# parameter run
temp_k 300.15
trip_a_mv 0.25   # at code 32
trip_b_mv -0.40
""" + "".join(f"trim_a_bit{bit}_mv {0.7 * 2 ** bit:.4f}\ntrim_b_bit{bit}_mv {0.6 * 2 ** bit:.4f}\n" for bit in range(6)) + """noise_a_uv 310
noise_b_uv 290
t_eoc_ns 2.5
"""


def values(text):
    return {name: float(value) for name, value in cal_bench.read_params(text)}

# ==============================================================================
# Case files
# ==============================================================================

def test_seed_zero_keeps_the_run():
    written = values(cal_bench.case_params(cal_bench.read_params(RUN), "run", 0))
    assert written == values(RUN)


def test_offsets_replace_trips_only():
    written = values(cal_bench.case_params(cal_bench.read_params(RUN), "run", 101))
    assert written["trip_a_mv"] == 15.0
    assert written["trip_b_mv"] == -15.0
    assert written["trim_a_bit3_mv"] == pytest.approx(5.6)
    assert written["noise_b_uv"] == 290
    assert written["t_eoc_ns"] == 2.5


def test_step_bound_doubles_each_bit():
    written = values(cal_bench.case_params(cal_bench.read_params(RUN), "step1mv", 0))
    for side in "ab":
        assert [written[f"trim_{side}_bit{bit}_mv"] for bit in range(6)] == [1, 2, 4, 8, 16, 32]
    assert written["noise_a_uv"] == 310


def test_noise_bound_on_both():
    written = values(cal_bench.case_params(cal_bench.read_params(RUN), "step1mv_noise500", 0))
    assert written["noise_a_uv"] == written["noise_b_uv"] == 500
    assert written["trim_b_bit0_mv"] == 1


def test_drawn_offsets_fixed_and_distinct():
    assert cal_bench.offsets(0) is None
    first = cal_bench.offsets(7)
    assert first == cal_bench.offsets(7)
    assert first != cal_bench.offsets(8)
    assert first[0] != first[1]
    spread = [value for seed in range(1, 401) if seed not in cal_bench.EDGE_SEEDS for value in cal_bench.offsets(seed)]
    sigma = math.sqrt(sum(value * value for value in spread) / len(spread))
    assert 0.8 * cal_bench.OFFSET_SIGMA_MV < sigma < 1.2 * cal_bench.OFFSET_SIGMA_MV


def test_case_list_covers_both_rates():
    cases = cal_bench.case_list()
    assert {rate for _, _, rate in cases} == {5, 1}
    assert len(cases) == len(set(cases))
    assert ("step1mv_noise500", 103, 1) in cases


def test_slow_and_fast_corners_take_the_plain_cases():
    full = cal_bench.case_list()
    for corner in ("ss_1v62_m40C", "ff_1v98_125C"):
        cases = cal_bench.case_list(corner)
        assert {variant for variant, _, _ in cases} == {"run"}
        assert set(cases) < set(full)
        assert {seed for _, seed, _ in cases} == {seed for _, seed, _ in full}


def trims_file(trip_a, trip_b, step):
    lines = [f"trip_a_mv {trip_a}", f"trip_b_mv {trip_b}"]
    lines += [f"trim_{side}_bit{bit}_mv {step * 2 ** bit}" for side in "ab" for bit in range(6)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("trip_a, trip_b, beyond", [(0.0, 0.0, False), (-30.5, 30.5, False), (30.5, -30.5, False),
                                                    (-32.5, 0.0, True), (0.0, -32.5, True), (32.5, 0.0, True),
                                                    (0.0, 32.5, True)])
def test_beyond_range(trip_a, trip_b, beyond):
    assert cal_bench.beyond_range(trims_file(trip_a, trip_b, 1.0)) is beyond


def test_beyond_range_garbled_fails():
    with pytest.raises(cal_bench.Garbled):
        cal_bench.beyond_range("trip_a_mv 1\n")


def test_missing_name_fails():
    text = "\n".join(line for line in RUN.splitlines() if not line.startswith("trip_b"))
    with pytest.raises(cal_bench.Garbled):
        cal_bench.case_params(cal_bench.read_params(text), "run", 1)


@pytest.mark.parametrize("line", ["trip_a_mv", "trip_a_mv 1 2", "trip_a_mv one", "trip_a_mv nan"])
def test_garbled_parameter_line_fails(line):
    with pytest.raises(cal_bench.Garbled):
        cal_bench.read_params(RUN + line + "\n")

# ==============================================================================
# Logs
# ==============================================================================

LOG = """case run seed 3 rate 5 MS/s: trips 1.0 2.0 mV
FAIL run seed 3 plain: residual of A 1.3000 mV
failures = 2
worst_resid_mv = 1.3000
"""


def test_figures_known_answer():
    assert cal_bench.figures(LOG, ["failures", "worst_resid_mv"]) == {"failures": 2, "worst_resid_mv": 1.3}


@pytest.mark.parametrize("text", [LOG.replace("failures = 2\n", ""), LOG + "failures = 0\n",
                                  LOG.replace("1.3000\n", "nan\n"), LOG.replace("= 2", "= two"), ""])
def test_bad_log_fails(text):
    with pytest.raises(cal_bench.Garbled):
        cal_bench.figures(text, ["failures", "worst_resid_mv"])


@pytest.mark.parametrize("order", [1, -1])
def test_combine_in_both_orders(order):
    results = [("a", {"failures": 0, "worst_resid_mv": 0.4}), ("b", {"failures": 3, "worst_resid_mv": 1.7}),
               ("c", {"failures": 1, "worst_resid_mv": 0.9})][::order]
    failures, worst, missed = cal_bench.combine(results)
    assert failures == 4
    assert worst == 1.7
    assert sorted(missed) == ["b", "c"]


def test_combine_of_nothing_has_no_worst():
    failures, worst, missed = cal_bench.combine([])
    assert failures == 0 and math.isnan(worst) and missed == []


def test_no_work_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cal_bench.main([]) == 1


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert cal_bench.main(["--work", str(tmp_path), "--params", str(tmp_path / "none.txt")]) == 1
    assert " = " not in capsys.readouterr().out
