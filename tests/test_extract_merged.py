# ------------------------------------------------------------------------------
# test_extract_merged.py  tests of the merge of parallel extracted devices
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import extract_merged  # noqa: E402

PORTS = ["d", "g", "vss"]
NFET = "sky130_fd_pr__nfet_01v8"

# Three units in parallel, the second drawn with drain and source exchanged,
# one device on another gate, one of another length and a resistor.
EXTRACTED = f"""\
* extracted
.subckt flat
X0 d g x vss {NFET} ad=0.1 pd=1 as=0.3 ps=3 w=0.5 l=4
X1 x g d vss {NFET} ad=0.3 pd=3 as=0.1 ps=1
+ w=0.5 l=4
X2 d g x vss {NFET} ad=0.2 pd=2 as=0.3 ps=3 w=0.5 l=4
X3 d x vss vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=4
X4 d g x vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=2
X5 x vss vss sky130_fd_pr__res_high_po_0p35 l=67.5
C0 d vss 1.5f
.ends
"""


def devices(text):
    """Device lines by their terminals and length, as (name, parameters) lists."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            found.setdefault((*words[1:5], params.get("l")), []).append((words[0], params))
    return found


def test_parallel_units_become_one_device_with_summed_junctions():
    found = devices(extract_merged.rewrite(EXTRACTED, "unit", PORTS))
    units = found[("d", "g", "x", "vss", "4")]
    assert len(units) == 1
    params = units[0][1]
    assert params["m"] == "3" and params["mult"] == "3"
    # drain: 0.1 + 0.1 (X1's source side) + 0.2, source: 0.3 each
    assert float(params["ad"]) == pytest.approx(0.4 / 3, rel=1e-5)
    assert float(params["as"]) == pytest.approx(0.3)
    assert float(params["pd"]) == pytest.approx(4 / 3, rel=1e-5)
    assert ("x", "g", "d", "vss", "4") not in found


def test_devices_that_differ_stay_apart():
    found = devices(extract_merged.rewrite(EXTRACTED, "unit", PORTS))
    other_gate = found[("d", "x", "vss", "vss", "4")]
    other_length = found[("d", "g", "x", "vss", "2")]
    assert len(other_gate) == 1 and "m" not in other_gate[0][1]
    assert len(other_length) == 1 and "m" not in other_length[0][1]
    assert found[("x", "vss", "vss", "sky130_fd_pr__res_high_po_0p35", "67.5")]


def test_the_netlist_does_not_depend_on_magics_order():
    lines = extract_merged.joined(EXTRACTED)
    body = lines[2:-1]
    reordered = "\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n"
    renamed = reordered.replace("X0 ", "X9 ").replace("C0 ", "C7 ")
    assert extract_merged.rewrite(renamed, "unit", PORTS) == extract_merged.rewrite(EXTRACTED, "unit", PORTS)


def test_subcircuit_line_takes_the_schematic_port_order():
    text = extract_merged.rewrite(EXTRACTED, "unit", ["vss", "g", "d"])
    assert ".subckt unit vss g d" in text.splitlines()
    assert text.splitlines()[-1] == ".ends"


def test_a_port_with_no_net_fails():
    with pytest.raises(SystemExit, match="no net labelled"):
        extract_merged.rewrite(EXTRACTED, "unit", PORTS + ["clk"])


@pytest.mark.parametrize("broken", [EXTRACTED.replace(".subckt flat\n", ""),
                                    EXTRACTED.replace(".ends\n", "")])
def test_a_netlist_without_its_subcircuit_lines_fails(broken):
    with pytest.raises(SystemExit):
        extract_merged.rewrite(broken, "unit", PORTS)
