# ------------------------------------------------------------------------------
# test_symmetry.py  tests of the matched-net wiring check
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "symmetry.py"

sys.path.insert(0, str(ROOT / "layout"))
import symmetry  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# ==============================================================================
# Hand-written netlists
# ==============================================================================

def test_equal_wiring_passes():
    result = run(CASES / "symmetry_even.spice")
    assert result.returncode == 0, result.stderr
    assert "UNEQUAL" not in result.stdout


@pytest.mark.parametrize("case, net", [("symmetry_drain_p", "drain_p_a"), ("symmetry_drain_n", "drain_p_a")])
def test_heavier_drain_fails_either_way(case, net):
    result = run(CASES / f"{case}.spice")
    assert result.returncode != 0
    line = next(line for line in result.stdout.splitlines() if line.startswith(net))
    assert "UNEQUAL" in line
    assert float(line.split("ratio")[1].split()[0]) == pytest.approx(9.87 / 9.47, rel=1e-3)


@pytest.mark.parametrize("case", ["symmetry_clock_p", "symmetry_clock_n"])
def test_clock_nearer_one_drain_fails_either_way(case):
    result = run(CASES / f"{case}.spice")
    assert result.returncode != 0
    unequal = [line for line in result.stdout.splitlines() if "UNEQUAL" in line]
    assert len(unequal) == 2 and all("to drain_p" in line and "ratio  2.000" in line for line in unequal)


def test_garbled_value_fails():
    result = run(CASES / "symmetry_garbled.spice")
    assert result.returncode != 0
    assert "unreadable capacitance" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0


def test_missing_net_fails():
    text = (CASES / "symmetry_even.spice").read_text().replace("latch_n_b", "latch_x_b")
    with pytest.raises(ValueError, match="latch_n_b"):
        symmetry.judge(text)


def test_units_are_read():
    assert symmetry.femtofarads("0.29654f") == pytest.approx(0.29654)
    assert symmetry.femtofarads("1.2e-15") == pytest.approx(1.2)
    assert symmetry.femtofarads("0.002p") == pytest.approx(2)
    with pytest.raises(ValueError):
        symmetry.femtofarads("1.2.3f")


# ==============================================================================
# Drawn pair
# ==============================================================================

def test_drawn_pair_is_symmetric():
    netlist = ROOT / "build" / "layout" / "comppair_merged.spice"
    assert netlist.exists(), "no extracted pair: run make layout"
    result = run(netlist)
    assert result.returncode == 0, result.stdout + result.stderr
