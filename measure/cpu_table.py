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
# ends, in its own folder under spec/BENCH, and a command bench leaves
# command.log.cmd and command.log. The time between the two is the run's time,
# which for a single-thread run is close to its CPU time.

STARTS = {"run.sp": "run.log", "command.log.cmd": "command.log"}

def run_times(folder):
    """{bench: [seconds of each run]} under folder/spec."""
    folder = pathlib.Path(folder)
    decks = sorted(deck for start in STARTS for deck in folder.glob(f"spec/*/**/{start}"))
    if not decks:
        raise Garbled(f"{folder}: no run.sp or command.log.cmd under spec/BENCH")
    times = collections.defaultdict(list)
    for deck in decks:
        log = deck.with_name(STARTS[deck.name])
        if not log.is_file():
            raise Garbled(f"{deck.parent}: {deck.name} without {log.name}")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise Garbled(f"{deck.parent}: {log.name} is older than {deck.name}")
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


# ==============================================================================
# Whole run
# ==============================================================================
# The shell's own 'times' prints two lines, the shell's user and system time
# and then those of every child it waited for, as 12m3.456s 0m7.890s.

def clock(text):
    minutes, _, seconds = text.partition("m")
    if not seconds.endswith("s"):
        raise Garbled(f"'{text}' is not a time of the form 1m2.345s")
    try:
        return float(minutes) * 60 + float(seconds[:-1])
    except ValueError:
        raise Garbled(f"'{text}' is not a time of the form 1m2.345s") from None


def whole_run(path):
    """CPU minutes, user and system, of the shell and every child it waited for."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no output of times")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or any(len(line) != 2 for line in lines):
        raise Garbled(f"{path}: expected two lines of user and system time")
    return sum(clock(value) for line in lines for value in line) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of every bench of a sign-off run.")
    parser.add_argument("folders", nargs="*", default=["build/signoff/beisar"],
                        help="run folders of signoff run; benches of the second and later are named FOLDER/BENCH")
    parser.add_argument("--times", help="output of the shell's times at the end of the whole run")
    args = parser.parse_args(argv)
    try:
        times = {}
        for index, folder in enumerate(args.folders):
            prefix = "" if index == 0 else pathlib.Path(folder).name + "/"
            times.update({prefix + bench: runs for bench, runs in run_times(folder).items()})
        whole = whole_run(args.times) if args.times else None
    except Garbled as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(times))
    if whole is not None:
        print(f"\nWhole run, every process that it waited for: {whole:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
