# ------------------------------------------------------------------------------
# test_model_params.py  reading and fitting of the model parameter runs
# ------------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_params as mp  # noqa: E402


# ==============================================================================
# Reading
# ==============================================================================

def test_values_read():
    log = "junk\nPARAM trip_a_mv -0.25\nPARAM trim_a_bit0_mv 4.5e-01\nPARAM_FAILURES 0\n"
    assert mp.read_values("x", log) == {"trip_a_mv": -0.25, "trim_a_bit0_mv": 0.45}


@pytest.mark.parametrize("line", ["PARAM trip_a_mv", "PARAM trip_a_mv 1.2.3",
                                  "PARAM trip_a_mv nan", "PARAM trip_a_mv $&trip",
                                  "PARAM trip_a_mv 1 2"])
def test_garbled_value_fails(line):
    with pytest.raises(mp.ParamError):
        mp.read_values("x", line + "\n")


def test_value_twice_fails():
    with pytest.raises(mp.ParamError):
        mp.read_values("x", "PARAM trip_a_mv 1\nPARAM trip_a_mv 2\n")


def test_raw_keys():
    raw = mp.read_raw("x", "PARAM_RAW ron_ohm 105\nPARAM_RAW clka_rise 2 4.3e-08\n")
    assert raw == {"ron_ohm": 105.0, ("clka_rise", 2.0): 4.3e-08}


@pytest.mark.parametrize("log", [
    "PARAM_FAILURES 0\nError: measure ev failed\n",
    "PARAM_FAILURES 0\ndoAnalyses: TRAN:  Timestep too small\n",
    "PARAM_FAIL search side a code 0 was not bracketed\nPARAM_FAILURES 1\n",
    "PARAM_FAILURES 2\n",
    "PARAM trip_a_mv 1\n",
])
def test_bad_log_fails(log):
    with pytest.raises(mp.ParamError):
        mp.check_log("x", log)


def test_clean_log_passes():
    mp.check_log("x", "Note: no errors\nPARAM_FAILURES 0\n")


# ==============================================================================
# Array
# ==============================================================================

def array_raw(unit=5.0, rest=40.0, tweak=None):
    raw = {"ron_ohm": 100.0}
    for side in mp.SIDES:
        switched = 0.0
        for k in mp.WEIGHTS:
            for half in "ab":
                value = unit * 2 ** (k - 2)
                raw[f"cap_{side}_{k}{half}"] = value
                switched += value
        raw[f"cap_{side}_1"] = unit
        switched += unit
        raw[f"creset_{side}"] = switched + rest
    if tweak:
        raw.update(tweak)
    return raw


def test_array_known_answer():
    values = mp.fit_array(array_raw())
    assert values["cap_p_a_9_ff"] == 640.0
    assert values["cap_n_b_2_ff"] == 5.0
    assert values["cap_p_1_ff"] == 5.0
    assert values["cap_p_rest_ff"] == pytest.approx(40.0)
    assert values["cap_n_rest_ff"] == pytest.approx(40.0)
    assert values["ron_ohm"] == 100.0


def test_array_rest_follows_one_side():
    raw = array_raw()
    raw["creset_n"] += 10.0
    values = mp.fit_array(raw)
    assert values["cap_p_rest_ff"] == pytest.approx(40.0)
    assert values["cap_n_rest_ff"] == pytest.approx(50.0)


def test_array_missing_half_fails():
    raw = array_raw()
    del raw["cap_n_5b"]
    with pytest.raises(mp.ParamError):
        mp.fit_array(raw)


def test_array_negative_rest_fails():
    with pytest.raises(mp.ParamError):
        mp.fit_array(array_raw(tweak={"creset_p": 100.0}))


# ==============================================================================
# Sampling
# ==============================================================================

def sampling_raw(gain=0.995, offset=0.1e-3, bow=0.0, levels=(-1.1, -0.55, 0.55, 1.1)):
    """Held values of a made-up switch: gain, offset in V, and a cubic bow."""
    raw = {}
    for n, level in zip(mp.SAMPLE_LEVELS, levels):
        raw[("sample_input", n)] = level
        raw[("sample_held", n)] = gain * level + offset + bow * level ** 3
        raw[("sample_wait", n)] = 2.2e-9
    return raw


def test_sampling_known_answer():
    values = mp.fit_sampling(sampling_raw())
    assert values["sample_gain"] == pytest.approx(0.995, abs=1e-9)
    assert values["sample_offset_mv"] == pytest.approx(0.1, abs=1e-6)


def test_sampling_gain_sign_and_offset_apart():
    values = mp.fit_sampling(sampling_raw(gain=1.002, offset=-0.25e-3))
    assert values["sample_gain"] == pytest.approx(1.002, abs=1e-9)
    assert values["sample_offset_mv"] == pytest.approx(-0.25, abs=1e-6)


def test_sampling_levels_in_any_order():
    values = mp.fit_sampling(sampling_raw(levels=(1.1, -0.55, 0.55, -1.1)))
    assert values["sample_gain"] == pytest.approx(0.995, abs=1e-9)


def test_sampling_bow_within_a_lsb_is_fitted():
    # a cubic bow of -2e-3 / V^2 leaves about 0.8 mV off the line
    values = mp.fit_sampling(sampling_raw(bow=-2e-3))
    expected = 0.995 - 2e-3 * sum(x ** 4 for x in (1.1, 0.55)) / sum(x ** 2 for x in (1.1, 0.55))
    assert values["sample_gain"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("raw", [
    sampling_raw(bow=-8e-3),                                  # bent by 3 mV
    sampling_raw(gain=-0.995),                                # plates swapped
    sampling_raw(gain=0.4975),                                # half the gain
    sampling_raw(levels=(0.0, 0.01, 0.02, 0.03)),       # no span
])
def test_sampling_bad_run_fails(raw):
    with pytest.raises(mp.ParamError):
        mp.fit_sampling(raw)


def test_sampling_missing_level_fails():
    raw = sampling_raw()
    del raw[("sample_held", 4)]
    with pytest.raises(mp.ParamError):
        mp.fit_sampling(raw)


def common_raw(levels=(0.8895, 0.8903, 0.8899, 0.8911)):
    return {("sample_common", n): level for n, level in zip(mp.SAMPLE_LEVELS, levels)}


def test_plate_common_is_the_mean():
    assert mp.plate_common(common_raw()) == pytest.approx(0.8902, abs=1e-9)


@pytest.mark.parametrize("levels", [(0.45, 0.45, 0.45, 0.45), (1.78, 1.78, 1.78, 1.78),
                                    (0.88, 0.90, 0.89, 0.905)])
def test_plate_common_implausible_fails(levels):
    with pytest.raises(mp.ParamError):
        mp.plate_common(common_raw(levels))


def test_plate_common_missing_level_fails():
    raw = common_raw()
    del raw[("sample_common", 2)]
    with pytest.raises(mp.ParamError):
        mp.plate_common(raw)


def test_sampling_clka_before_the_edge_fails():
    raw = sampling_raw()
    raw[("sample_wait", 3)] = -0.1e-9
    with pytest.raises(mp.ParamError):
        mp.fit_sampling(raw)


# ==============================================================================
# Noise
# ==============================================================================

def white(density, low=1e3, high=1e11, points=81):
    return [(low * (high / low) ** (i / (points - 1)), density) for i in range(points)]


def test_white_noise_through_window():
    # A white density through an integration of T has a bandwidth of 1/(2T).
    density, window = 10e-9, 1e-9
    expected = density * math.sqrt(1 / (2 * window))
    assert mp.noise_rms(white(density), window) == pytest.approx(expected, rel=0.02)


def test_noise_scales_with_window():
    short = mp.noise_rms(white(10e-9), 0.5e-9)
    long = mp.noise_rms(white(10e-9), 2e-9)
    assert short / long == pytest.approx(2.0, rel=0.03)


def test_flicker_adds_per_decade():
    # S = K/f below the window's corner gives K ln(f2/f1) in power.
    k = 1e-12
    spectrum = [(f, math.sqrt(k / f)) for f in (1e3, 1e4, 1e5, 1e6)]
    window = 1e-12
    assert mp.noise_rms(spectrum, window) == pytest.approx(math.sqrt(k * math.log(1e3)), rel=0.01)


@pytest.mark.parametrize("spectrum,window", [
    ([(1e3, 1e-8)], 1e-9),
    ([(1e4, 1e-8), (1e5, 1e-8)], 1e-9),
    ([(1e3, 1e-8), (1e5, 0.0)], 1e-9),
    (white(1e-8), 0.0),
])
def test_bad_noise_input_fails(spectrum, window):
    with pytest.raises(mp.ParamError):
        mp.noise_rms(spectrum, window)


# ==============================================================================
# Timing
# ==============================================================================

def timing_raw(clka=2.0, write=1.0, settle=5.0, decision=1.5, eoc=3.0):
    """Events in s of a made-up conversion with the given delays in ns."""
    raw = {("clks_fall", 1): 10e-9}
    t = 10.0 + clka
    for n in range(1, 6):
        raw[("clka_rise", n)] = t * 1e-9
        raw[("outpa_rise", n)] = (t + decision) * 1e-9
        raw[("written_rise", n)] = (t + decision + write) * 1e-9
        t += decision + write + settle
        raw[("clkb_rise", n)] = t * 1e-9
        raw[("outpb_rise", n)] = (t + decision) * 1e-9
        raw[("written_fall", n)] = (t + decision + write) * 1e-9
        t += decision + write + settle
    raw[("eoc_rise", 1)] = (raw[("outpb_rise", 5)] * 1e9 + eoc) * 1e-9
    raw[("clks_cal_fall", 1)] = 20e-9
    raw[("clka_cal_rise", 1)] = 47e-9
    raw[("clka_mode1_rise", 1)] = 35e-9
    raw[("written_mode1_rise", 1)] = 50e-9
    raw[("clkb_mode1_rise", 1)] = 90e-9
    return raw


def test_timing_known_answer():
    values = mp.fit_timing(timing_raw())
    assert values["t_clka_ns"] == pytest.approx(2.0)
    assert values["t_write_ns"] == pytest.approx(1.0)
    assert values["t_set_mode0_ns"] == pytest.approx(5.0)
    assert values["t_eoc_ns"] == pytest.approx(3.0)
    assert values["t_clka_cal_ns"] == pytest.approx(27.0)
    assert values["t_set_mode1_ns"] == pytest.approx(40.0)


def test_timing_write_and_settle_apart():
    values = mp.fit_timing(timing_raw(write=0.5, settle=8.0))
    assert values["t_write_ns"] == pytest.approx(0.5)
    assert values["t_set_mode0_ns"] == pytest.approx(8.0)


def test_timing_mode1_write_before_clka_fails():
    raw = timing_raw()
    raw[("clka_mode1_rise", 1)] = 55e-9
    with pytest.raises(mp.ParamError):
        mp.fit_timing(raw)


def test_timing_missing_event_fails():
    raw = timing_raw()
    del raw[("written_fall", 3)]
    with pytest.raises(mp.ParamError):
        mp.fit_timing(raw)


def test_timing_swapped_edges_fail():
    raw = timing_raw()
    raw[("written_mode1_rise", 1)], raw[("clkb_mode1_rise", 1)] = \
        raw[("clkb_mode1_rise", 1)], raw[("written_mode1_rise", 1)]
    with pytest.raises(mp.ParamError):
        mp.fit_timing(raw)


# ==============================================================================
# Netlist and file
# ==============================================================================

NETLIST = """* cells
.subckt comppair inp inn clka clkb
+ vdd vss
C0 drain_p_a vss 1f
C1 drain_n_a vss 1f
C2 latch_p_a latch_n_a 1f
C3 drain_p_b drain_n_b 1f
C4 latch_p_b latch_n_b 1f
.ends
"""


def test_probe_subckt_ports():
    text = mp.probe_subckt(NETLIST)
    first = text.splitlines()[0].split()
    assert first[:6] == [".subckt", "comppair_probe", "inp", "inn", "clka", "clkb"]
    assert first[-8:] == list(mp.PROBE_NODES)
    assert "C4 latch_p_b latch_n_b 1f" in text


def test_probe_subckt_missing_node_fails():
    with pytest.raises(mp.ParamError):
        mp.probe_subckt(NETLIST.replace("latch_n_b", "other"))


def test_core_wiring(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("cwtopp  topp  vss 10f\ncwtopn  topn  vss 12f\n")
    assert mp.core_wiring(str(core)) == {"cwtopp": "10f", "cwtopn": "12f"}
    core.write_text("cwtopp  topp  vss 10f\n")
    with pytest.raises(mp.ParamError):
        mp.core_wiring(str(core))


def test_file_round_trip(tmp_path):
    values = {name: float(i) + 0.5 for i, name in enumerate(mp.all_names())}
    path = tmp_path / "params.txt"
    path.write_text(mp.format_file(values, "tt_1v80_27C", "3"))
    assert mp.read_file(str(path)) == values


def test_contract_names():
    names = mp.all_names()
    assert len(names) == len(set(names))
    assert "cap_n_b_2_ff" in names and "cap_p_rest_ff" in names
    assert "trim_b_bit5_mv" in names and "tdec_a_100mv_ns" in names
    assert len([n for n in names if n.startswith("cap_")]) == 2 * (16 + 2)
    assert "sample_gain" in names and "sample_offset_mv" in names


# ==============================================================================
# Check against cmp
# ==============================================================================

def cmp_values(step=0.6, trip=-3.13):
    values = {}
    for c in mp.COMPARATORS:
        values[f"trip_{c}_mv"] = trip
        for n in mp.TRIM_BITS:
            values[f"trim_{c}_bit{n}_mv"] = step * 2 ** n
    return values


CMP_LOG = "pre_a_mv = -3.09375\npre_b_mv = -3.09375\ncode_a = 32\ntrim_span_mv = 38.5\n"


def test_cmp_agrees():
    figures = mp.read_cmp(CMP_LOG)
    assert figures["pre_a_mv"] == [-3.09375]
    assert len(mp.compare_cmp(figures, cmp_values(step=38.5 / 63))) == 3


@pytest.mark.parametrize("values", [
    cmp_values(step=-38.5 / 63),        # reversed trim
    cmp_values(step=2 * 38.5 / 63),     # steps twice too large
    cmp_values(step=38.5 / 63, trip=3.13),  # trip of the wrong sign
    cmp_values(step=38.5 / 63, trip=-3.5),  # trip 0.4 mV off
])
def test_cmp_disagrees(values):
    with pytest.raises(mp.ParamError):
        mp.compare_cmp(mp.read_cmp(CMP_LOG), values)


def test_cmp_missing_figure_fails():
    with pytest.raises(mp.ParamError):
        mp.compare_cmp(mp.read_cmp("pre_a_mv = 0.1\n"), cmp_values())
