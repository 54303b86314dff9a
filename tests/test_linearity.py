# ------------------------------------------------------------------------------
# test_linearity.py  tests of the sine-histogram DNL and INL
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import linearity  # noqa: E402
import spectrum   # noqa: E402

COUNT  = 1 << 18
CYCLES = 65537


def quantise(edges, amplitude=1.02):
    """Codes of a coherent sine of the given amplitude through the given transition levels (in LSB from centre)."""
    index = np.arange(COUNT)
    signal = amplitude * 512 * np.sin(2 * math.pi * CYCLES * index / COUNT + 0.1)
    return np.searchsorted(edges, signal, side="right")


def ideal_edges():
    return np.arange(1, 1024) - 512.0


def test_ideal_quantiser_is_linear():
    results = linearity.analyse(quantise(ideal_edges()))
    assert abs(results["dnl_lsb"]) < 0.05
    assert abs(results["inl_lsb"]) < 0.05
    assert results["missing_codes"] == 0


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_worst_dnl_either_order(wide, narrow):
    edges = ideal_edges()
    edges[wide:] += 0.8           # code `wide` is 1.8 LSB wide
    edges[narrow:] -= 0.4         # code `narrow` is 0.6 LSB wide
    results = linearity.analyse(quantise(edges))
    assert results["dnl_lsb"] == pytest.approx(0.8, abs=0.05)
    assert results["dnl_code"] == wide
    assert results["dnl"][narrow - 1] == pytest.approx(-0.4, abs=0.05)


def test_missing_code_and_inl_step():
    edges = ideal_edges()
    edges[400] = edges[399]      # code 400 never appears, and code 401 is two LSB wide
    results = linearity.analyse(quantise(edges))
    assert results["missing_codes"] == 1
    assert results["dnl"][399] == pytest.approx(-1, abs=0.02)
    assert results["dnl"][400] == pytest.approx(1, abs=0.05)
    assert results["inl_lsb"] == pytest.approx(-1, abs=0.05)
    assert results["inl_code"] == 401


def test_sine_that_misses_an_end_fails():
    with pytest.raises(spectrum.Garbled):
        linearity.analyse(quantise(ideal_edges(), amplitude=0.9))


def test_short_or_garbled_record_fails(tmp_path):
    with pytest.raises(spectrum.Garbled):
        linearity.analyse(np.arange(100) % 1024)
    path = tmp_path / "record.txt"
    path.write_text("0.1 12\n0.2 x\n")
    assert linearity.main([str(path)]) == 1
    assert linearity.main([str(tmp_path / "none.txt")]) == 1
