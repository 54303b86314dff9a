#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_table.py  run time of every bench of a sign-off run
# ------------------------------------------------------------------------------

import argparse
import collections
import pathlib
import sys


class Garbled(Exception):
    """The run folder can't be read as a sign-off run."""


# ==============================================================================
# Runs
# ==============================================================================
# Each ngspice run of a deck leaves run.sp before it starts and run.log when it
# ends, in its own folder under spec/BENCH. The time between the two is the run's time, which
# for a single-thread run is close to its CPU time.

def run_times(folder):
    """{bench: [seconds of each run]} under folder/spec."""
    folder = pathlib.Path(folder)
    decks = sorted(folder.glob("spec/*/**/run.sp"))
    if not decks:
        raise Garbled(f"{folder}: no run.sp under spec/BENCH")
    times = collections.defaultdict(list)
    for deck in decks:
        log = deck.with_name("run.log")
        if not log.is_file():
            raise Garbled(f"{deck.parent}: run.sp without run.log")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise Garbled(f"{deck.parent}: run.log is older than run.sp")
        times[deck.relative_to(folder / "spec").parts[0]].append(seconds)
    return dict(times)


def table(times):
    lines = ["| Bench | Runs | Longest run, s | CPU minutes |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(times, key=lambda name: -sum(times[name])):
        minutes = sum(times[bench]) / 60
        total += minutes
        lines.append(f"| {bench} | {len(times[bench])} | {max(times[bench]):.0f} | {minutes:.1f} |")
    lines.append(f"| Total | {sum(len(value) for value in times.values())} | | {total:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of every bench of a sign-off run.")
    parser.add_argument("folder", nargs="?", default="build/signoff/beisar", help="run folder of signoff run")
    args = parser.parse_args(argv)
    try:
        times = run_times(args.folder)
    except Garbled as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
