#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# symmetry.py  matched-net wiring of the extracted comparator pair
# ------------------------------------------------------------------------------

import re
import sys

from extract_merged import joined

# ==============================================================================
# Matched nets and limits
# ==============================================================================

WIRING_RATIO   = 1.03    # larger over smaller wiring of a matched pair
COUPLING_RATIO = 1.10    # larger over smaller clock coupling to the two sides
COUPLING_FLOOR = 0.01    # fF; couplings closer than this count as equal

SCALE = {"a": 1e-3, "f": 1, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


def matched_pairs():
    pairs = [("inp", "inn")]
    for side in "ab":
        pairs += [(f"{node}_p_{side}", f"{node}_n_{side}") for node in ("drain", "latch")]
    return pairs


def clock_pairs():
    return [(f"clk{side}", f"{node}_p_{side}", f"{node}_n_{side}")
            for side in "ab" for node in ("drain", "latch")]


# ==============================================================================
# Reading
# ==============================================================================

def femtofarads(word):
    """A capacitor value in fF: 0.296f, 1.2e-15, 2.5fF or 0.001p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    if not match or (match[2] and match[2][0] not in SCALE):
        raise ValueError(f"unreadable capacitance {word!r}")
    value = float(match[1]) * (SCALE[match[2][0]] if match[2] else 1e15)
    if value < 0:
        raise ValueError(f"negative capacitance {word!r}")
    return value


def capacitors(text):
    """(net, net, fF) of every capacitor line."""
    found = []
    for line in joined(text):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"short capacitor line: {line}")
        found.append((words[1], words[2], femtofarads(words[3])))
    if not found:
        raise ValueError("no capacitors in the netlist")
    return found


# ==============================================================================
# Check
# ==============================================================================

def ratio(first, second):
    low, high = sorted((first, second))
    if high == 0:
        return 1.0
    return high / low if low > 0 else float("inf")


def judge(text):
    """Report lines and whether every pair is within its limit."""
    caps = capacitors(text)
    wiring, coupling = {}, {}
    for a, b, value in caps:
        for net in (a, b):
            wiring[net] = wiring.get(net, 0) + value
        key = frozenset((a, b))
        coupling[key] = coupling.get(key, 0) + value

    lines, good = [], True
    for p, n in matched_pairs():
        missing = [net for net in (p, n) if net not in wiring]
        if missing:
            raise ValueError(f"no capacitance on {', '.join(missing)}")
        r = ratio(wiring[p], wiring[n])
        ok = r <= WIRING_RATIO
        good &= ok
        lines.append(f"{p:10s} {wiring[p]:8.3f} fF  {n:10s} {wiring[n]:8.3f} fF  "
                     f"ratio {r:6.4f}  {'ok' if ok else 'UNEQUAL'}")
    for clock, p, n in clock_pairs():
        if clock not in wiring:
            raise ValueError(f"no capacitance on {clock}")
        cp, cn = coupling.get(frozenset((clock, p)), 0), coupling.get(frozenset((clock, n)), 0)
        r = ratio(cp, cn)
        ok = r <= COUPLING_RATIO or abs(cp - cn) < COUPLING_FLOOR
        good &= ok
        lines.append(f"{clock} to {p:10s} {cp:6.3f} fF  to {n:10s} {cn:6.3f} fF  "
                     f"ratio {r:6.3f}  {'ok' if ok else 'UNEQUAL'}")
    return lines, good


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: symmetry.py EXTRACTED.spice")
    try:
        with open(sys.argv[1]) as f:
            lines, good = judge(f.read())
    except (OSError, ValueError) as error:
        raise SystemExit(f"symmetry: {error}")
    print("\n".join(lines))
    if not good:
        raise SystemExit("symmetry: matched nets differ")


if __name__ == "__main__":
    main()
