# ------------------------------------------------------------------------------
# test_flow_figures.py  tests of the flow's slack and routing figures
# ------------------------------------------------------------------------------

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402


def write_logs(tmp_path, rows):
    paths = []
    for index, (corner, period, setup, hold) in enumerate(rows):
        path = tmp_path / f"sta_{index}.log"
        path.write_text(f"OpenROAD banner\nStartpoint: q[2]\nslack {corner} {period} {setup} {hold}\n")
        paths.append(str(path))
    return paths


def write_route(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return str(path)


def figures(tmp_path, capsys, rows, metrics):
    status = flow_figures.main(["--route", write_route(tmp_path, metrics), "--sta", *write_logs(tmp_path, rows)])
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values


CLEAN = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}

# ==============================================================================
# Known answers
# ==============================================================================

def test_worst_of_each_kind(tmp_path, capsys):
    rows = [("slow", 200, 4.1, 0.30), ("fast", 200, 4.9, 0.12), ("slow", 1000, 804.0, 0.31)]
    status, values = figures(tmp_path, capsys, rows, CLEAN)
    assert status == 0
    assert values == {"setup_slack_ns": 4.1, "hold_slack_ns": 0.12, "route_violations": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, capsys, order):
    rows = [("slow", 200, 2.0, 0.5), ("fast", 200, 8.0, 0.25)][::order]
    status, values = figures(tmp_path, capsys, rows, CLEAN)
    assert status == 0
    assert values["setup_slack_ns"] == 2.0
    assert values["hold_slack_ns"] == 0.25


def test_negative_slack_kept(tmp_path, capsys):
    rows = [("slow", 200, -0.4, -0.02), ("fast", 200, 3.0, 0.1)]
    status, values = figures(tmp_path, capsys, rows, CLEAN)
    assert status == 0
    assert values["setup_slack_ns"] == -0.4
    assert values["hold_slack_ns"] == -0.02


def test_route_counts_added(tmp_path, capsys):
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    status, values = figures(tmp_path, capsys, [("slow", 200, 1.0, 1.0)], metrics)
    assert status == 0
    assert values["route_violations"] == 5

# ==============================================================================
# Missing or garbled input
# ==============================================================================

def test_missing_log_fails(tmp_path, capsys):
    route = write_route(tmp_path, CLEAN)
    assert flow_figures.main(["--route", route, "--sta", str(tmp_path / "none.log")]) == 1
    assert " = " not in capsys.readouterr().out


def test_log_without_slack_fails(tmp_path, capsys):
    path = tmp_path / "sta.log"
    path.write_text("Error: read_db failed\n")
    assert flow_figures.main(["--route", write_route(tmp_path, CLEAN), "--sta", str(path)]) == 1


@pytest.mark.parametrize("line", ["slack slow 200 nan 0.1", "slack slow 200 4.0", "slack slow 200 4.0 x"])
def test_garbled_slack_fails(tmp_path, capsys, line):
    path = tmp_path / "sta.log"
    path.write_text(line + "\n")
    assert flow_figures.main(["--route", write_route(tmp_path, CLEAN), "--sta", str(path)]) == 1


def test_two_slack_lines_fail(tmp_path, capsys):
    path = tmp_path / "sta.log"
    path.write_text("slack slow 200 4.0 0.1\nslack fast 200 5.0 0.2\n")
    assert flow_figures.main(["--route", write_route(tmp_path, CLEAN), "--sta", str(path)]) == 1


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": 0},
                                     {"detailedroute__route__drc_errors": "0",
                                      "detailedroute__antenna__violating__nets": 0}])
def test_route_without_counts_fails(tmp_path, capsys, metrics):
    status, values = figures(tmp_path, capsys, [("slow", 200, 1.0, 1.0)], metrics)
    assert status == 1
    assert values == {}


def test_route_not_json_fails(tmp_path, capsys):
    path = tmp_path / "route.json"
    path.write_text("{truncated")
    logs = write_logs(tmp_path, [("slow", 200, 1.0, 1.0)])
    assert flow_figures.main(["--route", str(path), "--sta", *logs]) == 1
