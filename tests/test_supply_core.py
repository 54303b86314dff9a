# ------------------------------------------------------------------------------
# test_supply_core.py  tests of the block supply netlist
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import supply_core  # noqa: E402

CORE = """.subckt core a b vdd vss
xone a b vdd vss  inv
xtwo b a
+ vdd vss  inv
xpar vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw a vss 1f
.ends core
"""


def test_every_instance_gets_its_cell_supply():
    text, cells = supply_core.probed(CORE)
    assert cells == ["inv"]
    assert "xone a b vdd_inv vss  inv" in text
    assert "+ vdd_inv vss  inv" in text
    assert "vsup_inv vdd vdd_inv 0" in text
    assert text.index("vsup_inv") < text.index(".ends core")


def test_supply_name_is_not_matched_inside_other_nets():
    text, _ = supply_core.probed(CORE.replace("xone a b vdd", "xone vdda b vdd"))
    assert "xone vdda b vdd_inv" in text


def test_core_without_supply_fails():
    with pytest.raises(SystemExit):
        supply_core.probed(".subckt core a vss\nxone a vss  inv\n.ends core\n")
