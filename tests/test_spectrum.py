# ------------------------------------------------------------------------------
# test_spectrum.py  tests of the coherent spectrum measurement
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import spectrum  # noqa: E402

COUNT  = 8192
CYCLES = 4091
AMPLITUDE = 400.0


def tone(cycles=CYCLES, amplitude=AMPLITUDE, phase=0.3, count=COUNT):
    index = np.arange(count)
    return amplitude * np.sin(2 * math.pi * cycles * index / count + phase)


# ==============================================================================
# Known answers
# ==============================================================================

def test_white_noise_gives_its_sndr():
    noise = 0.5
    record = 512 + tone() + np.random.default_rng(7).normal(0, noise, COUNT)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / noise ** 2)
    results = spectrum.analyse(record, CYCLES)
    assert results["sndr_db"] == pytest.approx(expected, abs=0.15)
    assert results["snr_db"] == pytest.approx(expected, abs=0.15)
    assert results["enob_bits"] == pytest.approx((expected - 1.76) / 6.02, abs=0.03)


def test_ideal_quantiser_of_ten_bits():
    full_scale = 512
    record = np.clip(np.floor(512 + tone(amplitude=full_scale * 10 ** (-1 / 20))), 0, 1023)
    results = spectrum.analyse(record, CYCLES)
    assert results["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_folded_third_harmonic_is_distortion():
    # 3 x 4091 = 12273 folds to bin 4081
    spur = AMPLITUDE * 10 ** (-60 / 20)
    record = 512 + tone() + tone(cycles=3 * CYCLES, amplitude=spur)
    record += np.random.default_rng(3).normal(0, 0.05, COUNT)
    results = spectrum.analyse(record, CYCLES)
    assert results["sfdr_db"] == pytest.approx(60, abs=0.1)
    assert results["spur_bin"] == 4081
    assert results["thd_db"] == pytest.approx(-60, abs=0.1)
    assert results["sndr_db"] == pytest.approx(60, abs=0.2)
    assert results["snr_db"] > results["sndr_db"] + 10


@pytest.mark.parametrize("low, high", [(1000, 2000), (2000, 1000)])
def test_largest_spur_sets_sfdr_either_order(low, high):
    sizes = {low: AMPLITUDE * 10 ** (-70 / 20), high: AMPLITUDE * 10 ** (-50 / 20)}
    record = 512 + tone() + sum(tone(cycles=bin_number, amplitude=size) for bin_number, size in sizes.items())
    results = spectrum.analyse(record, CYCLES)
    assert results["sfdr_db"] == pytest.approx(50, abs=0.05)
    assert results["spur_bin"] == high


def test_signal_twice_as_large_reads_6_db_more():
    noise = np.random.default_rng(5).normal(0, 1.0, COUNT)
    small = spectrum.analyse(512 + tone(amplitude=100) + noise, CYCLES)["sndr_db"]
    large = spectrum.analyse(512 + tone(amplitude=200) + noise, CYCLES)["sndr_db"]
    assert large - small == pytest.approx(6.02, abs=0.05)


# ==============================================================================
# Bad records
# ==============================================================================

def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.Garbled):
        spectrum.read_codes(tmp_path / "none.txt")
    assert spectrum.main([str(tmp_path / "none.txt"), "--cycles", str(CYCLES)]) == 1


@pytest.mark.parametrize("text", ["", "0.1 512\n0.2 five\n", "0.1 512\n0.2 -1\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(spectrum.Garbled):
        spectrum.read_codes(path)
    assert spectrum.main([str(path), "--cycles", "3"]) == 1


def test_record_of_wrong_cycles_fails():
    with pytest.raises(spectrum.Garbled):
        spectrum.analyse(512 + tone(), 4096)
    with pytest.raises(spectrum.Garbled):
        spectrum.analyse(np.full(COUNT, 512.0), CYCLES)


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "record.txt"
    record = np.round(512 + tone())
    path.write_text("".join(f"0.0 {int(code)}\n" for code in record))
    assert spectrum.main([str(path), "--cycles", str(CYCLES)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) > 55
