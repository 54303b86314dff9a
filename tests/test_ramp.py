# ------------------------------------------------------------------------------
# test_ramp.py  tests of the ramp measurement
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import ramp  # noqa: E402

VDD    = 1.8
PERIOD = 200e-9
TRACK  = 50e-9
HOLD   = PERIOD - TRACK
STEP   = 0.1e-9


# ==============================================================================
# Synthetic converter record
# ==============================================================================

def ideal_codes(inputs, full_scale=1.186):
    return [int(min(1023, max(0, math.floor(512 + value / full_scale * 512)))) for value in inputs]


def write_record(path, inputs, codes, eoc_after=None, q_codes=None, settle=None, skip=1):
    """A wrdata-style record of skip + len(inputs) conversions, the first ones at inputs[0].

    settle holds (step, window, tau) of each MSB step, and optionally a flat bump (height, time after the write)
    of 0.5 ns on the plates.
    """
    count = skip + len(inputs)
    eoc_after = eoc_after or [120e-9] * len(inputs)
    q_codes = q_codes or codes
    settle = settle or [(0.6, 5e-9, 0.4e-9)] * len(inputs)
    end = HOLD + PERIOD * count + HOLD + 5e-9
    time = np.arange(0, end, STEP)
    columns = {name: np.zeros_like(time) for name in
               ["clks", "eoc", "vip", "vin", *[f"q{bit}" for bit in range(10)], *[f"xdut.d{bit}" for bit in range(10)],
                "xdut.topp", "xdut.topn", "xdut.clkb", "xdut.written"]}
    phase = (time - HOLD) % PERIOD
    columns["clks"] = np.where((time >= HOLD) & (phase < TRACK), VDD, 0.0)
    all_inputs = [inputs[0]] * skip + list(inputs)
    all_codes = [codes[0]] * skip + list(codes)
    all_q = [q_codes[0]] * skip + list(q_codes)
    all_eoc = [eoc_after[0]] * skip + list(eoc_after)
    all_settle = [settle[0]] * skip + list(settle)
    for index in range(count):
        sample = HOLD + PERIOD * index + TRACK
        window = (time >= sample - PERIOD + TRACK) & (time < sample + HOLD)
        columns["vip"][window] = 0.9 + all_inputs[index] / 2
        columns["vin"][window] = 0.9 - all_inputs[index] / 2
        if all_eoc[index] is not None:
            rise = sample + all_eoc[index]
            columns["eoc"][(time >= rise) & (time < sample + PERIOD)] = VDD
            for bit in range(10):
                level = VDD * ((all_q[index] >> bit) & 1)
                columns[f"q{bit}"][(time >= rise - 1e-9) & (time < rise + PERIOD - 1e-9)] = level
                columns[f"xdut.d{bit}"][(time >= sample + 10e-9) & (time < sample + HOLD)] = VDD * ((all_codes[index] >> bit) & 1)
        step, decide = sample + 2e-9, sample + 2e-9 + all_settle[index][1]
        columns["xdut.clkb"][(time >= decide) & (time < decide + 2e-9)] = VDD
        columns["xdut.written"][(time >= step) & (time < decide + 4e-9)] = VDD
        inside = (time >= sample) & (time < sample + HOLD)
        elapsed = np.clip(time - step, 0.0, None)
        amplitude, _, tau, *bump = all_settle[index]
        tail = amplitude * np.exp(-elapsed / tau)
        if bump:
            height, after = bump
            tail += np.where(np.abs(time - step - after) < 0.25e-9, height, 0.0)
        plates = np.where(time > step, 0.3 + tail, 0.3 + all_settle[index][0])
        columns["xdut.topp"] = np.where(inside, 0.9 + plates / 2, columns["xdut.topp"])
        columns["xdut.topn"] = np.where(inside, 0.9 - plates / 2, columns["xdut.topn"])
    names = ["time"] + [f"v({name})" for name in columns]
    rows = np.column_stack([time] + list(columns.values()))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")
    return path


def measure(path, count, capsys):
    status = ramp.main(["--record", str(path), "--vdd", str(VDD), "--count", str(count), "--codes", str(path) + ".csv"])
    printed = capsys.readouterr()
    values = {}
    for line in printed.out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values, printed.err


def levels(count=8):
    step = 2.36 / count
    return [-1.18 + (index + 0.5) * step for index in range(count)]


# ==============================================================================
# Known answers
# ==============================================================================

def test_ideal_quantiser(tmp_path, capsys):
    inputs = levels()
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs)), 8, capsys)
    assert status == 0
    assert values["code_err_lsb"] <= 0.6
    assert values["full_scale_v"] == pytest.approx(1.186, rel=0.01)
    assert values["slack_ns"] == pytest.approx(30.0, abs=0.2)
    assert values["conversions"] == 8


def test_one_code_three_high(tmp_path, capsys):
    inputs = levels()
    codes = ideal_codes(inputs)
    codes[3] += 3
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, codes), 8, capsys)
    assert status == 0
    assert 2.2 < values["code_err_lsb"] < 3.2


def test_full_scale_halved(tmp_path, capsys):
    inputs = [value / 2 for value in levels()]
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs, full_scale=0.593)), 8, capsys)
    assert values["full_scale_v"] == pytest.approx(0.593, rel=0.02)


@pytest.mark.parametrize("full_scale", [1.176, 1.212])
def test_full_scale_either_side_of_its_row(tmp_path, capsys, full_scale):
    inputs = [value * full_scale / 1.186 for value in levels(32)]
    codes = [code + 4 for code in ideal_codes(inputs, full_scale=full_scale)]
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, codes), 32, capsys)
    assert status == 0
    assert values["full_scale_v"] == pytest.approx(full_scale, rel=0.002)
    assert values["offset_lsb"] == pytest.approx(3.5, abs=0.6)


def test_reversed_sign_is_no_converter(tmp_path, capsys):
    inputs = levels()
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes([-value for value in inputs])), 8, capsys)
    assert status == 0
    assert math.isnan(values["code_err_lsb"])


# ==============================================================================
# Worst case in both orders
# ==============================================================================

@pytest.mark.parametrize("late", [1, 6])
def test_slack_takes_the_latest_eoc(tmp_path, capsys, late):
    inputs = levels()
    eoc = [100e-9] * 8
    eoc[late] = 140e-9
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs), eoc_after=eoc), 8, capsys)
    assert values["slack_ns"] == pytest.approx(10.0, abs=0.2)


def test_settling_known_exponential(tmp_path, capsys):
    inputs = levels()
    settle = [(0.6, 4e-9, 1e-9)] * 8
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs), settle=settle), 8, capsys)
    assert values["settle_err_lsb"] == pytest.approx(0.6 * math.exp(-3.7) / ramp.LSB, rel=0.1)


@pytest.mark.parametrize("worst", [0, 7])
def test_settling_takes_the_largest_error(tmp_path, capsys, worst):
    inputs = levels()
    settle = [(0.6, 6e-9, 0.5e-9)] * 8
    settle[worst] = (0.6, 5e-9, 1e-9)
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs), settle=settle), 8, capsys)
    assert values["settle_err_lsb"] == pytest.approx(0.6 * math.exp(-4.7) / ramp.LSB, rel=0.1)


@pytest.mark.parametrize("step", [0.6, -0.6])
def test_settled_wobble_is_taken_as_it_is(tmp_path, capsys, step):
    inputs = levels()
    wobble = -math.copysign(0.3e-3, step)
    settle = [(step, 4e-9, 0.1e-9, wobble, 2e-9)] * 8
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs), settle=settle), 8, capsys)
    assert values["settle_err_lsb"] == pytest.approx(0.3e-3 / ramp.LSB, rel=0.1)


def test_late_jump_larger_than_the_first_change_is_extrapolated(tmp_path, capsys):
    inputs = levels()
    settle = [(0.6, 4e-9, 0.03e-9, 3e-3, 3.7e-9)] * 8
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs), settle=settle), 8, capsys)
    assert values["settle_err_lsb"] == pytest.approx(9 * 3e-3 / ramp.LSB, rel=0.1)


def test_settling_window_too_short(tmp_path, capsys):
    inputs = levels()
    settle = [(0.6, 5e-9, 0.5e-9)] * 8
    settle[2] = (0.6, 1.1e-9, 0.1e-9)
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs), settle=settle), 8, capsys)
    assert math.isnan(values["settle_err_lsb"])


# ==============================================================================
# Failures
# ==============================================================================

def test_missing_eoc_gives_no_figure(tmp_path, capsys):
    inputs = levels()
    eoc = [100e-9] * 8
    eoc[4] = None
    status, values, _ = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs), eoc_after=eoc), 8, capsys)
    assert math.isnan(values["slack_ns"]) and math.isnan(values["code_err_lsb"])


def test_output_register_missed_a_bit(tmp_path, capsys):
    inputs = levels()
    codes = ideal_codes(inputs)
    loaded = list(codes)
    loaded[2] ^= 1
    status, _, error = measure(write_record(tmp_path / "r.txt", inputs, codes, q_codes=loaded), 8, capsys)
    assert status == 1 and "outreg" in error


def test_missing_record_fails(tmp_path, capsys):
    status, _, error = measure(tmp_path / "absent.txt", 8, capsys)
    assert status == 1 and "no such file" in error


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "r.txt"
    path.write_text("time v(clks)\n0 0\n1e-9 abc\n")
    status, _, error = measure(path, 8, capsys)
    assert status == 1


def test_wrong_count_fails(tmp_path, capsys):
    inputs = levels()
    status, _, error = measure(write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs)), 32, capsys)
    assert status == 1 and "expected" in error


# ==============================================================================
# CPU time
# ==============================================================================

def measure_with_log(tmp_path, capsys, text):
    inputs = levels()
    record = write_record(tmp_path / "r.txt", inputs, ideal_codes(inputs))
    log = tmp_path / "run.log"
    log.write_text(text)
    status = ramp.main(["--record", str(record), "--vdd", str(VDD), "--count", "8", "--log", str(log)])
    return status, capsys.readouterr()


def test_analysis_time_per_conversion(tmp_path, capsys):
    status, printed = measure_with_log(tmp_path, capsys, "No. of Data Rows : 10\nTotal analysis time (seconds) = 90\n")
    assert status == 0 and "cpu_s_per_conversion = 10" in printed.out


def test_log_without_analysis_time_fails(tmp_path, capsys):
    status, printed = measure_with_log(tmp_path, capsys, "No. of Data Rows : 10\n")
    assert status == 1 and "analysis time" in printed.err


def test_transient_operating_point_fails(tmp_path, capsys):
    text = "Warning: source stepping failed\nNote: Transient op started\nTotal analysis time (seconds) = 90\n"
    status, printed = measure_with_log(tmp_path, capsys, text)
    assert status == 1 and "operating point" in printed.err


def test_gmin_stepping_alone_passes(tmp_path, capsys):
    text = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nTotal analysis time (seconds) = 90\n"
    status, printed = measure_with_log(tmp_path, capsys, text)
    assert status == 0 and "cpu_s_per_conversion = 10" in printed.out
