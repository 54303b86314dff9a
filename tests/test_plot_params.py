# ------------------------------------------------------------------------------
# test_plot_params.py  reading of the comparator sweep logs
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))
import plot_params as pp  # noqa: E402


DECISION = """Circuit: sweep
overdrive_mv = 1
tdec_ns = 2.4
overdrive_mv = 10
tdec_ns = 2.1
overdrive_mv = 100
tdec_ns = 1.8
"""


def test_decision_pairs():
    assert pp.decision_curve(DECISION) == [(1.0, 2.4), (10.0, 2.1), (100.0, 1.8)]


@pytest.mark.parametrize("text", [
    DECISION.replace("tdec_ns = 2.1\n", ""),
    DECISION + "overdrive_mv = 200\n",
    "tdec_ns = 2.0\n" + DECISION,
    DECISION.replace("2.4", "x"),
    "overdrive_mv = 1\ntdec_ns = 2\n",
])
def test_decision_garbled_fails(text):
    with pytest.raises(pp.PlotError):
        pp.decision_curve(text)


def test_model_decision_extends_below_1mv():
    pairs = pp.decision_curve(DECISION)
    assert pp.model_decision(pairs, 1.0) == pytest.approx(2.4)
    assert pp.model_decision(pairs, 0.1) == pytest.approx(2.7)
    assert pp.model_decision(pairs, 31.6227766) == pytest.approx(1.95)
    assert pp.model_decision(pairs, 1000.0) == pytest.approx(1.8)


def trim_text(step_a=0.6, step_b=0.5, skip=None):
    lines = []
    for side, step in (("a", step_a), ("b", step_b)):
        for code in range(64):
            lines.append(f"trim_code_{side} = {code}")
            if (side, code) != skip:
                lines.append(f"trip_{side}_mv = {(code - 32) * step}")
    return "\n".join(lines) + "\n"


def test_trim_curves():
    curves = pp.trim_curves(trim_text())
    assert curves["a"][0] == (0.0, pytest.approx(-19.2))
    assert curves["b"][63] == (63.0, pytest.approx(15.5))


def test_trim_missing_code_fails():
    with pytest.raises(pp.PlotError):
        pp.trim_curves(trim_text(skip=("b", 10)))
