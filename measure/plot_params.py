#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_params.py  comparator decision time and trim transfer plots
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import sys

CORNERS = ("ss_1v62_m40C", "tt_1v80_27C", "ff_1v98_125C")


class PlotError(Exception):
    pass


# ==============================================================================
# Reading
# ==============================================================================

def figures(text):
    """Every 'name = value' line of a run log, in order."""
    found = []
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise PlotError(f"'{line.strip()}' is not a number")
            if not math.isfinite(value):
                raise PlotError(f"'{line.strip()}' is not finite")
            found.append((match.group(1), value))
    return found


def decision_curve(text):
    """(overdrive in mV, decision time in ns) pairs of a decision_sweep log."""
    pairs, overdrive = [], None
    for name, value in figures(text):
        if name == "overdrive_mv":
            if overdrive is not None:
                raise PlotError(f"no decision time at {overdrive} mV")
            overdrive = value
        elif name == "tdec_ns":
            if overdrive is None:
                raise PlotError("decision time without an overdrive")
            pairs.append((overdrive, value))
            overdrive = None
    if overdrive is not None:
        raise PlotError(f"no decision time at {overdrive} mV")
    if len(pairs) < 2:
        raise PlotError("fewer than two decision times")
    return pairs


def trim_curves(text):
    """{comparator: [(code, trip in mV)]} of a trim_sweep log."""
    curves, code = {}, {}
    for name, value in figures(text):
        match = re.fullmatch(r"(trim_code|trip)_([ab])(_mv)?", name)
        if not match:
            continue
        side = match.group(2)
        if match.group(1) == "trim_code":
            if side in code:
                raise PlotError(f"no trip at code {code[side]:g} of {side}")
            code[side] = value
        else:
            if side not in code:
                raise PlotError(f"trip of {side} without a code")
            curves.setdefault(side, []).append((code.pop(side), value))
    if code:
        raise PlotError("a code without its trip")
    for side in "ab":
        if len(curves.get(side, [])) != 64:
            raise PlotError(f"comparator {side}: {len(curves.get(side, []))} of 64 codes")
    return curves


def model_decision(pairs, overdrive):
    """The model's decision time: interpolated in ln(overdrive) through 1, 10
    and 100 mV, extended below 1 mV with the 1 to 10 mV slope, held above."""
    points = {round(v, 6): t for v, t in pairs}
    t1, t10, t100 = points[1.0], points[10.0], points[100.0]
    x = math.log10(overdrive)
    if x <= 1:
        return t1 + (t10 - t1) * x
    if x <= 2:
        return t10 + (t100 - t10) * (x - 1)
    return t100


# ==============================================================================
# Plots
# ==============================================================================

def run_log(root, bench, corner):
    path = pathlib.Path(root) / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise PlotError(f"{path} missing")
    return path.read_text(errors="replace")


def plot_decision(root, output, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in corners:
        pairs = decision_curve(run_log(root, "decision_sweep", corner))
        overdrive = [v for v, _ in pairs]
        line, = axis.semilogx(overdrive, [t for _, t in pairs], "o-", markersize=3, label=corner)
        axis.semilogx(overdrive, [model_decision(pairs, v) for v in overdrive], "--",
                      linewidth=0.8, color=line.get_color(), label=f"{corner}, model")
    axis.axhline(2.5, color="red", linewidth=0.6)
    axis.set_xlabel("input beyond the trip point (mV)")
    axis.set_ylabel("decision time (ns)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.suptitle("decision_sweep, comparator A at code 32, extracted pair, no mismatch", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_trim(root, output, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (axis, steps) = plt.subplots(2, 1, figsize=(5.5, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner in corners:
        curves = trim_curves(run_log(root, "trim_sweep", corner))
        for side, style in (("a", "-"), ("b", ":")):
            codes = [c for c, _ in curves[side]]
            trips = [t for _, t in curves[side]]
            line, = axis.plot(codes, trips, style, linewidth=1, label=f"{side.upper()}, {corner}")
            steps.plot(codes[1:], [b - a for a, b in zip(trips, trips[1:])], style,
                       linewidth=1, color=line.get_color())
    axis.set_ylabel("trip point (mV)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    steps.set_xlabel("trim code")
    steps.set_ylabel("step (mV)")
    steps.set_xlim(0, 63)
    steps.grid(alpha=0.3)
    figure.suptitle("trim_sweep, extracted pair, no mismatch", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 4 or sys.argv[1] not in ("decision", "trim"):
        raise SystemExit("usage: plot_params.py decision|trim RUN_ROOT OUTPUT.png [CORNER ...]")
    try:
        plot = plot_decision if sys.argv[1] == "decision" else plot_trim
        plot(sys.argv[2], sys.argv[3], sys.argv[4:] or CORNERS)
    except PlotError as error:
        raise SystemExit(f"plot_params: {error}")
