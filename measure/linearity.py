#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  DNL and INL from a sine histogram
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spectrum import Garbled, read_codes  # noqa: E402

CODES = 1024


# ==============================================================================
# Histogram
# ==============================================================================

def transitions(codes, count=CODES):
    """Transition levels T[k] (code k-1 to k, k = 1..count-1) in units of the sine's amplitude.

    A sine with uniform phase spends the share arccos(-x)/pi of its time below x, so the cumulative histogram gives
    each transition directly. The sine must overdrive both end codes, since their edges are unknown.
    """
    codes = np.asarray(codes, dtype=int)
    if len(codes) < 16 * count or codes.min() < 0 or codes.max() >= count:
        raise Garbled(f"{len(codes)} codes from {codes.min()} to {codes.max()} make no histogram of {count} codes")
    hits = np.bincount(codes, minlength=count)
    if hits[0] == 0 or hits[-1] == 0:
        raise Garbled("the sine does not reach both end codes")
    below = np.cumsum(hits)[:-1] / len(codes)
    return -np.cos(np.pi * below), hits


def analyse(codes, count=CODES):
    """DNL of codes 1..count-2 and INL of transitions 1..count-1, in LSB of the end-point line."""
    levels, hits = transitions(codes, count)
    lsb = (levels[-1] - levels[0]) / (count - 2)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(count - 1)
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return {"dnl": dnl, "inl": inl, "hits": hits,
            "dnl_lsb": float(dnl[worst_dnl]), "dnl_code": worst_dnl + 1,
            "inl_lsb": float(inl[worst_inl]), "inl_code": worst_inl + 1,
            "missing_codes": int(np.sum(hits[1:-1] == 0))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL from a sine histogram.")
    parser.add_argument("record", help="one conversion a line, the code last")
    args = parser.parse_args(argv)
    try:
        results = analyse(read_codes(args.record))
    except Garbled as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "missing_codes"):
        print(f"{name} = {results[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
