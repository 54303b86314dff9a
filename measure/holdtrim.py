#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# holdtrim.py  held-trim residuals and recalibration window
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys

LIMIT  = 1.2
CENTRE = 32

HELD    = re.compile(r"^held\s+(\S+)\s+(.*)$")
TRIMMED = re.compile(r"^trimmed at\s+(\S+)\s*$")
CODE    = re.compile(r"^code_([ab])\s*=\s*(\S+)\s*$")


class Garbled(Exception):
    """The log can't be read as a hold-trim run."""


# ==============================================================================
# Log
# ==============================================================================

def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise Garbled(f"not a number in: {line}") from None
    if not math.isfinite(value):
        raise Garbled(f"not a finite number in: {line}")
    return value


def read_log(text):
    """(trim temperature, (code A, code B), {temperature: (residual A, residual B)}) in C and mV."""
    trimmed = None
    codes = {}
    held = {}
    for line in text.splitlines():
        line = line.strip()
        match = CODE.match(line)
        if match:
            codes[match.group(1)] = number(match.group(2), line)
            continue
        match = TRIMMED.match(line)
        if match:
            trimmed = number(match.group(1), line)
            continue
        match = HELD.match(line)
        if not match:
            continue
        temperature = number(match.group(1), line)
        words = match.group(2).split()
        if words == ["clipped"]:
            raise Garbled(f"the trip-point search ran into its window edge at {temperature:g} C")
        if len(words) != 2:
            raise Garbled(f"two residuals expected in: {line}")
        if temperature in held:
            raise Garbled(f"{temperature:g} C is held twice")
        held[temperature] = tuple(number(word, line) for word in words)
    if trimmed is None:
        raise Garbled("no 'trimmed at' line")
    if set(codes) != {"a", "b"}:
        raise Garbled("the trim codes of both comparators are needed")
    if trimmed not in held:
        raise Garbled(f"no held residual at the trim temperature {trimmed:g} C")
    if min(held) >= trimmed or max(held) <= trimmed:
        raise Garbled("held residuals are needed on both sides of the trim temperature")
    return trimmed, (codes["a"], codes["b"]), held


# ==============================================================================
# Window
# ==============================================================================

def crossing(trimmed, points, limit=LIMIT):
    """First temperature away from trimmed at which |residual| reaches limit.

    points holds (temperature, residual) pairs on one side of trimmed, the
    trim temperature included. The crossing is interpolated linearly between
    the last point below the limit and the first one at or above it. None if
    every point stays below.
    """
    ordered = sorted(points, key=lambda point: abs(point[0] - trimmed))
    if abs(ordered[0][1]) >= limit:
        return trimmed
    for (near_temp, near), (far_temp, far) in zip(ordered, ordered[1:]):
        if abs(far) >= limit:
            near, far = abs(near), abs(far)
            return near_temp + (limit - near) / (far - near) * (far_temp - near_temp)
    return None


def slope(held, side):
    """Least-squares slope of one comparator's residual against temperature, mV/C."""
    temps = sorted(held)
    mean_temp = sum(temps) / len(temps)
    mean_resid = sum(held[temp][side] for temp in temps) / len(temps)
    spread = sum((temp - mean_temp) ** 2 for temp in temps)
    return sum((temp - mean_temp) * (held[temp][side] - mean_resid) for temp in temps) / spread


def figures(trimmed, codes, held, limit=LIMIT):
    """Printed figures, as a list of (name, value)."""
    coldest, hottest = min(held), max(held)
    result = []
    for side in (0, 1):
        result.append(("resid_cold_mv", abs(held[coldest][side])))
    for side in (0, 1):
        result.append(("resid_hot_mv", abs(held[hottest][side])))
    for side in (0, 1):
        drift = max(abs(held[temperature][side] - held[trimmed][side]) for temperature in held)
        result.append(("resid_drift_mv", drift))

    # The trim step grows with temperature, so the drift of a held residual
    # scales with the code's distance from the centre. Codes at the centre
    # carry no such term and give no per-code figure.
    for side in (0, 1):
        result.append(("resid_slope_uv_c", slope(held, side) * 1000))
    for side in (0, 1):
        distance = codes[side] - CENTRE
        if distance != 0:
            result.append(("slope_per_code_uv_c", slope(held, side) * 1000 / distance))

    below = [temperature for temperature in held if temperature <= trimmed]
    above = [temperature for temperature in held if temperature >= trimmed]
    windows = {"recal_below_c": [], "recal_above_c": []}
    for side in (0, 1):
        for name, group in (("recal_below_c", below), ("recal_above_c", above)):
            temperature = crossing(trimmed, [(point, held[point][side]) for point in group], limit)
            if temperature is not None:
                windows[name].append(abs(temperature - trimmed))
    for name, found in windows.items():
        if found:
            result.append((name, min(found)))
    return result


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Held-trim residuals of a holdtrim run")
    parser.add_argument("--log", default=None, help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--limit", type=float, default=LIMIT, help="residual limit in mV")
    args = parser.parse_args(argv)
    try:
        if args.log is None:
            folder = os.environ.get("SIGNOFF_DIR", "")
            if not folder:
                raise Garbled("no log given and no SIGNOFF_DIR")
            args.log = pathlib.Path(folder) / "run.log"
        path = pathlib.Path(args.log)
        if not path.is_file():
            raise Garbled(f"{path}: no such file")
        trimmed, codes, held = read_log(path.read_text())
    except Garbled as error:
        print(f"holdtrim: {error}", file=sys.stderr)
        return 1

    for temperature in sorted(held):
        print(f"held at {temperature:g} C: A {held[temperature][0]:.4f} mV, B {held[temperature][1]:.4f} mV")
    names = set()
    for name, value in figures(trimmed, codes, held, args.limit):
        names.add(name)
        print(f"{name} = {value:.4g}")
    for name, side in (("recal_below_c", "below"), ("recal_above_c", "above")):
        if name not in names:
            print(f"no residual reaches {args.limit:g} mV {side} {trimmed:g} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
