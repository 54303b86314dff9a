# ------------------------------------------------------------------------------
# test_model_prefix.py  building order, drawn parameters and the search check
# ------------------------------------------------------------------------------

import glob
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_params as mp  # noqa: E402

FULL = list(mp.PREFIX)


# ==============================================================================
# Building order
# ==============================================================================

def test_core_opens_with_the_prefix():
    assert tuple(mp.core_instances()[:len(mp.PREFIX)]) == mp.PREFIX


@pytest.mark.parametrize("deck", sorted(glob.glob(os.path.join(ROOT, "model", "params", "*.sp"))))
def test_parameter_decks_follow_the_core(deck):
    with open(deck) as handle:
        mp.check_prefix(mp.instances(handle.read()), deck)


@pytest.mark.parametrize("cells", [FULL, FULL + ["clkgen", "sarreg"], ["comppair"], ["comppair_probe"],
                                   FULL[:3], ["clkgen", "clkgen"], [], ["comppair", "gate_inv4", "gate_inv4"],
                                   FULL + ["bootsw"]])
def test_prefix_accepted(cells):
    mp.check_prefix(cells, "x")


@pytest.mark.parametrize("cells", [["cdac", "comppair"], FULL[::-1], ["comppair", "clkgen", "cdac"],
                                   ["comppair", "cdac", "bootsw"], ["sky130_fd_pr__cap_mim_m3_1"] + FULL,
                                   ["bootsw"] + FULL, ["gate_inv4", "comppair"]])
def test_prefix_refused(cells):
    with pytest.raises(mp.ParamError):
        mp.check_prefix(cells, "x")


def test_instances_skip_subcircuits_and_control():
    text = ("title\n.subckt inner a b\nxin a b cdac\n.ends\n"
            "xone a b\n+ c comppair w=1\n.control\nx = 1\n.endc\nxtwo a sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n")
    assert mp.instances(text) == ["comppair", "sky130_fd_pr__cap_mim_m3_1"]


def top_instances(path, seen=()):
    """Top-level instances of a deck with its includes read in place; the
    core's own file stands as one entry."""
    cells = []
    with open(path) as handle:
        text = handle.read()
    for line in mp.joined_lines(text):
        fields = line.split()
        if fields[0].lower() == ".include":
            name = fields[1].strip('"')
            if "beisar_core" in name:
                continue
            target = os.path.normpath(os.path.join(os.path.dirname(path), name))
            assert os.path.isfile(target), f"{path}: include {name} not found"
            assert target not in seen
            cells += top_instances(target, seen + (target,))
        elif fields[0].lower().startswith("x"):
            cells += mp.instances(line)
    return cells


def core_decks():
    decks = []
    for path in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))):
        with open(path) as handle:
            if re.search(r"beisar_core", handle.read()):
                decks.append(path)
    return decks


def test_every_converter_deck_found():
    names = {os.path.basename(path) for path in core_decks()}
    assert {"ramp5.sp", "ramp1.sp", "ramp5mm.sp", "ramp4.sp", "calcosim.sp", "supply5.sp"} <= names


@pytest.mark.parametrize("deck", core_decks())
def test_converter_decks_build_the_core_first(deck):
    cells = top_instances(deck)
    assert cells and cells[0] == "beisar_core", f"{deck}: {cells[:3]} come first"


# ==============================================================================
# Drawn parameters
# ==============================================================================

NETLIST = """.subckt comppair inp inn vdd vss
C0 inp vss 1f
X0 a b vss sky130_fd_pr__res_high_po_0p35 l=67.5
X7 a inp b vss sky130_fd_pr__nfet_01v8 w=1 l=1
X8 a inn b vss sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt cdac top bottom
XC9A[3] top bottom sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
XC2A top bottom sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
.ends
"""


def test_probes_take_the_first_fet_and_plain_unit():
    probes = mp.drawn_probes(NETLIST)
    assert probes["comppair"].format(path="xdut") == "m.xdut.x7.msky130_fd_pr__nfet_01v8[delvto]"
    assert probes["cdac"].format(path="xarrp") == "c.xarrp.xc2a.c1[capacitance]"


@pytest.mark.parametrize("cut", ["X7 a inp b vss sky130_fd_pr__nfet_01v8 w=1 l=1\nX8 a inn b vss sky130_fd_pr__pfet_01v8 w=1 l=1\n",
                                 "XC2A top bottom sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5\n"])
def test_probes_without_a_device_fail(cut):
    with pytest.raises(mp.ParamError):
        mp.drawn_probes(NETLIST.replace(cut, ""))


def test_drawn_read_back():
    probes = mp.drawn_probes(NETLIST)
    paths = {"comppair": "xdut.xcmp", "cdac": "xdut.xdacp"}
    log = ("@m.xdut.xcmp.x7.msky130_fd_pr__nfet_01v8[delvto] = 2.364870512787e-02\n"
           "@c.xdut.xdacp.xc2a.c1[capacitance] = 6.789878876578e-15\n")
    assert mp.read_drawn(log, probes, paths, "x") == {"comppair": 2.364870512787e-02, "cdac": 6.789878876578e-15}


@pytest.mark.parametrize("log", ["@m.xdut.xcmp.x7.msky130_fd_pr__nfet_01v8[delvto] = 1e-2\n",
                                 "@m.xdut.xcmp.x7.msky130_fd_pr__nfet_01v8[delvto] = 1e-2\n"
                                 "@c.xdut.xdacp.xc2a.c1[capacitance] = garbled\n",
                                 "@m.xdut.xcmp.x7.msky130_fd_pr__nfet_01v8[delvto] = 1e-2\n" * 2
                                 + "@c.xdut.xdacp.xc2a.c1[capacitance] = 7e-15\n"])
def test_drawn_bad_log_fails(log):
    probes = mp.drawn_probes(NETLIST)
    with pytest.raises(mp.ParamError):
        mp.read_drawn(log, probes, {"comppair": "xdut.xcmp", "cdac": "xdut.xdacp"}, "x")


def test_drawn_equal_passes():
    values = {"comppair": 0.0236487051279, "cdac": 6.78987887658e-15}
    assert len(mp.compare_drawn(dict(values), values)) == 2


@pytest.mark.parametrize("left, right", [(0.0236, 0.0231), (0.0231, 0.0236), (6.79e-15, 6.80e-15), (6.80e-15, 6.79e-15)])
def test_drawn_differ_fails_both_ways(left, right):
    block = "cdac" if left < 1e-9 else "comppair"
    with pytest.raises(mp.ParamError):
        mp.compare_drawn({block: left}, {block: right})


def test_drawn_missing_from_converter_fails():
    with pytest.raises(mp.ParamError):
        mp.compare_drawn({}, {"cdac": 6.8e-15})


def test_drawn_file_round_trip(tmp_path):
    path = tmp_path / "params_drawn.txt"
    mp.write_drawn(path, {"comppair": -0.0123456789012, "cdac": 6.8e-15})
    assert mp.read_drawn_file(path) == {"comppair": -0.0123456789012, "cdac": 6.8e-15}
    assert mp.drawn_path("run/params.txt") == "run/params_drawn.txt"


def test_drawn_file_garbled_fails(tmp_path):
    path = tmp_path / "params_drawn.txt"
    path.write_text("comppair\n")
    with pytest.raises(mp.ParamError):
        mp.read_drawn_file(path)


# ==============================================================================
# Search check
# ==============================================================================

def trims(trip_a, trip_b, step=1.0):
    values = {"trip_a_mv": trip_a, "trip_b_mv": trip_b}
    for c in mp.COMPARATORS:
        for n in mp.TRIM_BITS:
            values[f"trim_{c}_bit{n}_mv"] = step * 2 ** n
    return values


def test_trip_at_code():
    values = trims(-4.5, 2.0)
    assert mp.trip_at(values, "a", 32) == -4.5
    assert mp.trip_at(values, "a", 33) == pytest.approx(-3.5)
    assert mp.trip_at(values, "b", 0) == pytest.approx(-30.0)
    assert mp.trip_at(values, "b", 63) == pytest.approx(33.0)


def test_crossing_known_answer():
    values = trims(-4.5, 2.0)
    assert mp.crossing(values, "a") == pytest.approx(36.5)
    assert mp.crossing(values, "b") == pytest.approx(30.0)


def test_crossing_past_the_ends():
    assert mp.crossing(trims(40.0, -40.0), "a") == 0.0
    assert mp.crossing(trims(40.0, -40.0), "b") == 63.0


def test_search_agrees():
    lines = mp.compare_search({"code_a": [36.0], "code_b": [29.0]}, trims(-4.5, 2.0))
    assert len(lines) == 2


@pytest.mark.parametrize("codes", [{"code_a": [38.0], "code_b": [29.0]}, {"code_a": [34.0], "code_b": [29.0]},
                                   {"code_a": [36.0], "code_b": [31.0]}, {"code_a": [36.0], "code_b": [28.0]}])
def test_search_off_by_more_than_a_tenth_fails(codes):
    with pytest.raises(mp.ParamError):
        mp.compare_search(codes, trims(-4.5, 2.0))


@pytest.mark.parametrize("codes", [{"code_a": [36.0]}, {"code_a": [36.0, 36.0], "code_b": [29.0]},
                                   {"code_a": [36.5], "code_b": [29.0]}, {"code_a": [64.0], "code_b": [29.0]}])
def test_search_garbled_codes_fail(codes):
    with pytest.raises(mp.ParamError):
        mp.compare_search(codes, trims(-4.5, 2.0))
