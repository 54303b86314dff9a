# ------------------------------------------------------------------------------
# test_holdtrim.py  tests of the held-trim measurement
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import holdtrim  # noqa: E402

TEMPS = [-40, -15, 0, 27, 50, 75, 100, 125]


def log_text(resid_a, resid_b, trimmed=27, temps=TEMPS, codes=(31, 33)):
    """A hold-trim log with residuals given as functions of temperature."""
    lines = ["Doing analysis at TEMP = 27.000000", f"trimmed at {trimmed}",
             f"code_a = {codes[0]}", f"code_b = {codes[1]}"]
    lines += [f"held {temp} {resid_a(temp):.6f} {resid_b(temp):.6f}" for temp in temps]
    return "\n".join(lines) + "\n"


def run(tmp_path, text, capsys):
    path = tmp_path / "run.log"
    path.write_text(text)
    status = holdtrim.main(["--log", str(path)])
    output = capsys.readouterr().out
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return status, values, output


# ==============================================================================
# Known answers
# ==============================================================================

def test_linear_drift_gives_window(tmp_path, capsys):
    # 0.2 mV at 27 C, 0.02 mV/C: 1.2 mV at 77 C, -0.14 mV at -40 C
    status, values, output = run(tmp_path, log_text(lambda t: 0.2 + 0.02 * (t - 27), lambda t: 0.1), capsys)
    assert status == 0
    assert values["recal_above_c"] == [pytest.approx(50, abs=0.01)]
    assert "recal_below_c" not in values
    assert "below 27 C" in output
    assert values["resid_hot_mv"] == [pytest.approx(2.16), pytest.approx(0.1)]
    assert values["resid_cold_mv"] == [pytest.approx(1.14), pytest.approx(0.1)]
    assert values["resid_drift_mv"][0] == pytest.approx(1.96)


def test_negative_slope_crosses_on_cold_side(tmp_path, capsys):
    # -1.2 mV reached at 27 - 1.4/0.04 = -8 C
    status, values, _ = run(tmp_path, log_text(lambda t: 0.2 + 0.04 * (t - 27), lambda t: 0.0), capsys)
    assert status == 0
    assert values["recal_below_c"] == [pytest.approx(35, abs=0.01)]
    assert values["recal_above_c"] == [pytest.approx(25, abs=0.01)]


def test_sign_of_residual_does_not_matter(tmp_path, capsys):
    _, plus, _ = run(tmp_path, log_text(lambda t: 0.015 * (t - 27), lambda t: 0.0), capsys)
    _, minus, _ = run(tmp_path, log_text(lambda t: -0.015 * (t - 27), lambda t: 0.0), capsys)
    assert plus["resid_hot_mv"] == minus["resid_hot_mv"]
    assert plus["recal_above_c"] == minus["recal_above_c"] == [pytest.approx(80, abs=0.01)]


def test_residual_over_limit_at_trim_gives_zero(tmp_path, capsys):
    _, values, _ = run(tmp_path, log_text(lambda t: 1.5, lambda t: 0.0), capsys)
    assert values["recal_above_c"] == [0]
    assert values["recal_below_c"] == [0]


def test_slope_per_code(tmp_path, capsys):
    # 14 codes below the centre, -19.6 uV/C: 1.4 uV/C a code
    status, values, _ = run(tmp_path, log_text(lambda t: -0.0196 * (t - 27), lambda t: 0.0098 * (t - 27),
                                               codes=(18, 39)), capsys)
    assert status == 0
    assert values["resid_slope_uv_c"] == [pytest.approx(-19.6), pytest.approx(9.8)]
    assert values["slope_per_code_uv_c"] == [pytest.approx(1.4), pytest.approx(1.4)]


def test_slope_against_code_is_negative(tmp_path, capsys):
    _, values, _ = run(tmp_path, log_text(lambda t: 0.0196 * (t - 27), lambda t: 0.0, codes=(18, 39)), capsys)
    assert values["slope_per_code_uv_c"] == [pytest.approx(-1.4), pytest.approx(0)]


def test_centre_code_gives_no_per_code_figure(tmp_path, capsys):
    _, values, _ = run(tmp_path, log_text(lambda t: 0.01 * t, lambda t: 0.0, codes=(32, 40)), capsys)
    assert values["slope_per_code_uv_c"] == [pytest.approx(0)]


# ==============================================================================
# Worst of two comparators, both orders
# ==============================================================================

@pytest.mark.parametrize("swap", [False, True])
def test_narrower_window_wins(tmp_path, capsys, swap):
    wide = lambda t: 0.02 * (t - 27)       # 1.2 mV at 87 C
    narrow = lambda t: 0.04 * (t - 27)     # 1.2 mV at 57 C
    first, second = (narrow, wide) if swap else (wide, narrow)
    _, values, _ = run(tmp_path, log_text(first, second), capsys)
    assert values["recal_above_c"] == [pytest.approx(30, abs=0.01)]
    assert values["recal_below_c"] == [pytest.approx(30, abs=0.01)]


# ==============================================================================
# Missing and garbled input
# ==============================================================================

def test_missing_log_fails(tmp_path, capsys):
    assert holdtrim.main(["--log", str(tmp_path / "absent.log")]) == 1


def test_no_held_lines_fails(tmp_path, capsys):
    status, values, _ = run(tmp_path, "trimmed at 27\ncode_a = 31\n", capsys)
    assert status == 1 and not values


@pytest.mark.parametrize("before, after", [
    ("held 125 0.100000 0.100000", "held 125 clipped"),
    ("held 50 0.100000", "held 50 0.1x0000"),
    ("held 0 0.100000 0.100000", "held 0 0.100000"),
    ("code_b = 33\n", ""),
    ("trimmed at 27\n", ""),
], ids=["clipped search", "garbled number", "one residual missing", "missing code", "no trim temperature"])
def test_garbled_log_fails(tmp_path, capsys, before, after):
    text = log_text(lambda t: 0.1, lambda t: 0.1)
    assert before in text
    status, _, _ = run(tmp_path, text.replace(before, after), capsys)
    assert status == 1


def test_one_sided_temperatures_fail(tmp_path, capsys):
    text = log_text(lambda t: 0.1, lambda t: 0.1, temps=[27, 50, 125])
    status, _, _ = run(tmp_path, text, capsys)
    assert status == 1
