# ------------------------------------------------------------------------------
# test_model.py  known-answer tests of beisar_model in Icarus
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
IDEAL  = ROOT / "tests" / "cases" / "model_params_ideal.txt"
LSB    = 1.2 / 512
TRIP_A = 0.3e-3
KELVIN = 300.15


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "unit.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "model" / "beisar_model.sv"),
                    str(ROOT / "tests" / "cases" / "model_unit_tb.sv")], check=True)
    return target


def convert(bench, tmp_path, levels, params=IDEAL, *plusargs):
    """(level, code, eoc time or q) of each conversion; code is -1 where no eoc rose."""
    inputs, record = tmp_path / "levels.txt", tmp_path / "record.txt"
    inputs.write_text("".join(f"{level:.9f}\n" for level in levels))
    done = subprocess.run(["vvp", "-n", str(bench), f"+params={params}", f"+inputs={inputs}", f"+record={record}",
                           *plusargs], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [(float(level), int(code), float(last)) for level, code, last in
            (line.split() for line in record.read_text().splitlines())]


# ==============================================================================
# Transfer
# ==============================================================================

@pytest.mark.parametrize("bins", [42, -43, 200, -300, 0, -1, 511, -512])
def test_mid_bin_inputs_give_their_codes(bench, tmp_path, bins):
    level = (bins + 0.5) * LSB
    [(_, code, _)] = convert(bench, tmp_path, [level], IDEAL, "+noiseless")
    assert code == 512 + bins


@pytest.mark.parametrize("level, code", [(1.3, 1023), (-1.3, 0)])
def test_inputs_past_full_scale_clip(bench, tmp_path, level, code):
    assert convert(bench, tmp_path, [level], IDEAL, "+noiseless")[0][1] == code


def test_slow_tracking_follows_ron(bench, tmp_path, tmp_path_factory):
    # ron 1 Mohm into 2560 fF: each 50 ns track phase closes 1.93 % of the gap
    text = IDEAL.read_text().replace("ron_ohm              1500", "ron_ohm              1e6")
    assert "1e6" in text
    params = tmp_path_factory.mktemp("slow") / "params.txt"
    params.write_text(text)
    share = 1 - math.exp(-50 / (1e6 * 2560e-15 * 1e9))
    first = 1.0 * share
    second = first + (1.0 - first) * share
    codes = [code for _, code, _ in convert(bench, tmp_path, [1.0, 1.0], params, "+noiseless")]
    assert codes == [512 + math.floor(first / LSB), 512 + math.floor(second / LSB)]


def sampled(tmp_path_factory, gain, offset_mv):
    text = IDEAL.read_text()
    for name, value in (("sample_gain", gain), ("sample_offset_mv", offset_mv)):
        text, count = re.subn(rf"(?m)^{name}\s+\S+$", f"{name}  {value}", text)
        assert count == 1
    params = tmp_path_factory.mktemp("sampled") / "params.txt"
    params.write_text(text)
    return params


@pytest.mark.parametrize("gain, level, code", [(0.5, 201 * LSB, 612), (0.5, -201 * LSB, 411),
                                               (1.0, 100.5 * LSB, 612), (0.98, 300.5 * LSB, 806)])
def test_sampling_gain_scales_the_held_input(bench, tmp_path, tmp_path_factory, gain, level, code):
    # held = gain * input: 0.5 * 201 LSB is 100.5 LSB, and 0.98 * 300.5 LSB is 294.49 LSB
    params = sampled(tmp_path_factory, gain, 0.0)
    assert convert(bench, tmp_path, [level], params, "+noiseless")[0][1] == code


@pytest.mark.parametrize("offset_lsb, code", [(20.5, 532), (-20.5, 491)])
def test_sampling_offset_shifts_the_held_input(bench, tmp_path, tmp_path_factory, offset_lsb, code):
    params = sampled(tmp_path_factory, 1.0, offset_lsb * LSB * 1e3)
    assert convert(bench, tmp_path, [0.0], params, "+noiseless")[0][1] == code


# ==============================================================================
# Calibration mode and trims
# ==============================================================================

@pytest.mark.parametrize("trims, code", [((32, 32), 0b0101010101), ((31, 32), 0b1111111111),
                                         ((31, 33), 0b1010101010), ((32, 33), 0b0000000000)])
def test_cal_mode_gives_offset_signs(bench, tmp_path, trims, code):
    # trip A is +0.3 mV and trip B -0.2 mV at 32; one step of 0.8 mV changes either sign
    found = convert(bench, tmp_path, [0.8], IDEAL, "+noiseless", "+cal", f"+trima={trims[0]}", f"+trimb={trims[1]}")
    assert found[0][1] == code


# ==============================================================================
# Timing
# ==============================================================================

def test_eoc_follows_the_timing_parameters(bench, tmp_path):
    # 2 ns to clka, nine times 1 + 4 ns, 2 ns to eoc, ten decisions of 0.6 to 1.7 ns
    found = convert(bench, tmp_path, [42.5 * LSB, -127.5 * LSB], IDEAL, "+noiseless")
    for _, code, eoc_ns in found:
        assert code >= 0
        assert 49 + 10 * 0.6 <= eoc_ns <= 49 + 10 * 1.7


def test_mode1_delay_in_a_5_msps_period_cuts_the_conversion(bench, tmp_path):
    found = convert(bench, tmp_path, [0.1, 0.2], IDEAL, "+noiseless", "+mode1")
    assert [(code, q) for _, code, q in found] == [(-1, 0), (-1, 0)]
    # about 385 ns of conversion: each one ends in the next one's hold phase, and must still be cut off
    overlapped = convert(bench, tmp_path, [0.1, 0.2, 0.3], IDEAL, "+noiseless", "+mode1", "+period_ns=300")
    assert [code for _, code, _ in overlapped] == [-1, -1, -1]
    slow = convert(bench, tmp_path, [42.5 * LSB], IDEAL, "+noiseless", "+mode1", "+period_ns=1000")
    assert slow[0][1] == 512 + 42
    assert 2 + 9 * 41 + 2 + 10 * 0.6 <= slow[0][2] <= 2 + 9 * 41 + 2 + 10 * 1.7


# ==============================================================================
# Noise
# ==============================================================================

def test_noise_spread_at_the_msb_decision(bench, tmp_path):
    # kT/C of both 2560 fF sides and 100 uV of comparator A
    sigma = math.sqrt(2 * 1.380649e-23 * KELVIN / 2560e-15 + 100e-6 ** 2)
    found = convert(bench, tmp_path, [TRIP_A + sigma], IDEAL, "+repeats=4000", "+seed=7")
    share = sum(code >= 512 for _, code, _ in found) / len(found)
    assert share == pytest.approx(0.5 * (1 + math.erf(1 / math.sqrt(2))), abs=0.025)


def test_seed_sets_the_noise(bench, tmp_path):
    runs = [[code for _, code, _ in convert(bench, tmp_path, [TRIP_A] * 50, IDEAL, f"+seed={seed}")]
            for seed in (3, 3, 4)]
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


# ==============================================================================
# Parameter file
# ==============================================================================

def edited(tmp_path, change):
    path = tmp_path / "params.txt"
    path.write_text(change(IDEAL.read_text()))
    return path


@pytest.mark.parametrize("change", [
    lambda text: text.replace("temp_k ", "# temp_k "),
    lambda text: text + "extra_ff 3\n",
    lambda text: text.replace("ron_ohm              1500", "ron_ohm              fast"),
    lambda text: text.replace("ron_ohm              1500", "ron_ohm              1500 1600"),
    lambda text: text + "ron_ohm 1500\n",
], ids=["missing", "unknown", "not a number", "two values", "twice"])
def test_bad_parameter_file_stops(bench, tmp_path, change):
    path = edited(tmp_path, change)
    assert path.read_text() != IDEAL.read_text()
    done = subprocess.run(["vvp", "-n", str(bench), f"+params={path}", "+inputs=/dev/null",
                           f"+record={tmp_path / 'record.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr


def test_missing_parameter_file_stops(bench, tmp_path):
    done = subprocess.run(["vvp", "-n", str(bench), f"+params={tmp_path / 'none.txt'}", "+inputs=/dev/null",
                           f"+record={tmp_path / 'record.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0
