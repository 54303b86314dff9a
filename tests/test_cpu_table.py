# ------------------------------------------------------------------------------
# test_cpu_table.py  tests of the bench run-time table
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import cpu_table  # noqa: E402

START = 1_700_000_000


def make_run(folder, bench, run, seconds, log=True, command=False):
    place = folder / "spec" / bench / run
    place.mkdir(parents=True)
    start, end = ("command.log.cmd", "command.log") if command else ("run.sp", "run.log")
    deck = place / start
    deck.write_text("* deck\n")
    os.utime(deck, (START, START))
    if log:
        (place / end).write_text("log\n")
        os.utime(place / end, (START + seconds, START + seconds))


def rows(printed):
    found = {}
    for line in printed.split("\n")[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = cells[1:]
    return found


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("order", [(600, 120), (120, 600)])
def test_sums_and_longest(tmp_path, capsys, order):
    make_run(tmp_path, "ramp5", "tt_1v80_27C", order[0])
    make_run(tmp_path, "ramp5", "ss_1v62_m40C", order[1])
    make_run(tmp_path, "ron", "tt_1v80_27C", 20)
    make_run(tmp_path, "ron", "ss_1v62_m40C/sample_2", 10)
    assert cpu_table.main([str(tmp_path)]) == 0
    found = rows(capsys.readouterr().out)
    assert found["ramp5"] == ["2", "600", "12.0"]
    assert found["ron"] == ["2", "20", "0.5"]
    assert found["Total"] == ["4", "", "12.5"]


def test_command_benches_are_counted(tmp_path, capsys):
    make_run(tmp_path, "ramp5", "tt_1v80_27C", 300)
    make_run(tmp_path, "model", "tt_1v80_27C_sample_1", 40, command=True)
    make_run(tmp_path, "model", "ss_1v62_m40C_sample_1", 80, command=True)
    assert cpu_table.main([str(tmp_path)]) == 0
    found = rows(capsys.readouterr().out)
    assert found["model"] == ["2", "80", "2.0"]
    assert found["Total"] == ["3", "", "7.0"]


# ==============================================================================
# Failures
# ==============================================================================

def test_run_without_log_fails(tmp_path, capsys):
    make_run(tmp_path, "ramp5", "tt_1v80_27C", 60)
    make_run(tmp_path, "ramp1", "tt_1v80_27C", 60, log=False)
    assert cpu_table.main([str(tmp_path)]) == 1
    assert "without run.log" in capsys.readouterr().err


def test_log_older_than_deck_fails(tmp_path, capsys):
    make_run(tmp_path, "ramp5", "tt_1v80_27C", -5)
    assert cpu_table.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path / "absent")]) == 1
    assert "no run.sp or command.log.cmd" in capsys.readouterr().err


def test_command_without_log_fails(tmp_path, capsys):
    make_run(tmp_path, "ramp5", "tt_1v80_27C", 60)
    make_run(tmp_path, "agree", "tt_1v80_27C", 60, log=False, command=True)
    assert cpu_table.main([str(tmp_path)]) == 1
    assert "command.log.cmd without command.log" in capsys.readouterr().err


# ==============================================================================
# Several folders and the whole run
# ==============================================================================

def test_second_folder_is_prefixed(tmp_path, capsys):
    make_run(tmp_path / "beisar", "cmp", "tt_1v80_27C", 90)
    make_run(tmp_path / "comppair", "cmp", "tt_1v80_27C", 30)
    assert cpu_table.main([str(tmp_path / "beisar"), str(tmp_path / "comppair")]) == 0
    found = rows(capsys.readouterr().out.split("\n\n")[0])
    assert found["cmp"] == ["1", "90", "1.5"]
    assert found["comppair/cmp"] == ["1", "30", "0.5"]
    assert found["Total"] == ["2", "", "2.0"]


@pytest.mark.parametrize("lines, minutes", [
    ("0m1.500s 0m0.500s\n60m30.000s 1m30.000s\n", 62.0),
    ("0m0.000s 0m0.000s\n0m30.000s 2m0.000s\n", 2.5),
])
def test_whole_run_adds_user_and_system(tmp_path, capsys, lines, minutes):
    make_run(tmp_path, "ron", "tt_1v80_27C", 60)
    (tmp_path / "times.txt").write_text(lines)
    assert cpu_table.main([str(tmp_path), "--times", str(tmp_path / "times.txt")]) == 0
    assert f"{minutes:.1f} CPU minutes" in capsys.readouterr().out


@pytest.mark.parametrize("lines", ["", "0m1.5s\n", "0m1.5s 0m2.0s\nsixty 0m1s\n", "1:02 0:03\n0m1s 0m1s\n"])
def test_garbled_times_fail(tmp_path, capsys, lines):
    make_run(tmp_path, "ron", "tt_1v80_27C", 60)
    (tmp_path / "times.txt").write_text(lines)
    assert cpu_table.main([str(tmp_path), "--times", str(tmp_path / "times.txt")]) == 1


def test_missing_times_fails(tmp_path, capsys):
    make_run(tmp_path, "ron", "tt_1v80_27C", 60)
    assert cpu_table.main([str(tmp_path), "--times", str(tmp_path / "absent.txt")]) == 1
