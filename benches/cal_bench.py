#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cal_bench.py  beisar_cal on the model, and its reset test
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import random
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "model"))
import model_params  # noqa: E402

# ==============================================================================
# Cases
# ==============================================================================
# Offsets are drawn for each seed with a sigma above the pre-trim spread of the
# drawn pair (3.4 and 3.9 mV at ss_1v62_m40C), and the edge seeds put both
# comparators 15 mV apart, about four sigma. Seeds 104 and 105 need about 31
# steps of the tt trim, so the search ends at code 62 or 63 and 0 or 1, where
# the rounding step must not wrap. Seeds 106 and 107 lie beyond the trim
# range of every corner and variant, so the search must end at an end code
# and raise range_limit. Seed 0 keeps the trip points of the parameter run
# itself. The parameter runs of the slow and fast corners get the plain
# variant alone, which keeps their own steps and noise.

OFFSET_SIGMA_MV = 4.5
DRAWN_SEEDS     = range(1, 21)
EDGE_SEEDS      = {101: (15.0, -15.0), 102: (-15.0, 15.0), 103: (0.0, 0.0),
                   104: (-18.5, 18.5), 105: (18.5, -18.5), 106: (40.0, -40.0), 107: (-40.0, 40.0)}
RATES           = (5, 1)
STEP_BOUND_MV   = 1.0      # largest trim step that the specification allows
NOISE_BOUND_UV  = 500.0    # comparator noise bound at the hot corner

VARIANTS = {
    "run":        (False, False),
    "step1mv":    (True, False),
    "noise500":   (False, True),
    "step1mv_noise500": (True, True),
}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class Garbled(Exception):
    """A file can't be read as expected."""


def offsets(seed):
    """Trip points of A and B in mV at code 32 for a seed, or None to keep the run's."""
    if seed == 0:
        return None
    if seed in EDGE_SEEDS:
        return EDGE_SEEDS[seed]
    draw = random.Random(seed)
    return (draw.gauss(0.0, OFFSET_SIGMA_MV), draw.gauss(0.0, OFFSET_SIGMA_MV))


FULL_CORNER = "tt_1v80_27C"


def case_list(corner=FULL_CORNER):
    seeds = [0, *DRAWN_SEEDS, *EDGE_SEEDS]
    variants = VARIANTS if corner == FULL_CORNER else ["run"]
    return [(variant, seed, rate) for variant in variants for seed in seeds for rate in RATES]


def beyond_range(text):
    """True when a case's offsets put either trip's zero crossing outside
    codes 0 to 63."""
    try:
        values = model_params.parse_file(text, "case")
        return any(model_params.crossing(values, c) in (0.0, 63.0) for c in model_params.COMPARATORS)
    except (model_params.ParamError, KeyError) as error:
        raise Garbled(f"case file: {error}") from None


# ==============================================================================
# Parameter files
# ==============================================================================

def read_params(text):
    """Ordered (name, value text) pairs of a parameter file."""
    try:
        values = model_params.parse_file(text, "parameter file")
    except model_params.ParamError as error:
        raise Garbled(str(error)) from None
    return [(name, repr(value)) for name, value in values.items()]


def case_params(pairs, variant, seed):
    """The parameter file of one case: the run's values with the case's changes."""
    big_step, big_noise = VARIANTS[variant]
    changes = {}
    trips = offsets(seed)
    for index, side in enumerate("ab"):
        if trips is not None:
            changes[f"trip_{side}_mv"] = f"{trips[index]:.6f}"
        if big_step:
            for bit in range(6):
                changes[f"trim_{side}_bit{bit}_mv"] = f"{STEP_BOUND_MV * 2 ** bit:.6f}"
        if big_noise:
            changes[f"noise_{side}_uv"] = f"{NOISE_BOUND_UV:.1f}"

    names = {name for name, _ in pairs}
    missing = sorted(set(changes) - names)
    if missing:
        raise Garbled(f"parameter file lacks {', '.join(missing)}")
    lines = [f"# case {variant} seed {seed}, written by cal_bench.py from the parameter run"]
    lines += [f"{name} {changes.get(name, value)}" for name, value in pairs]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Logs
# ==============================================================================

def figures(text, names):
    """The named figures of a testbench log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise Garbled(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise Garbled(f"not a number: {line!r}") from None
            if not math.isfinite(value):
                raise Garbled(f"not finite: {line!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise Garbled(f"no {', '.join(missing)} in the log")
    return found


def combine(results):
    """Total failures, worst residual and failing cases of (name, figures) pairs."""
    failures = sum(int(found["failures"]) for _, found in results)
    worst = max((found["worst_resid_mv"] for _, found in results), default=math.nan)
    missed = [name for name, found in results if found["failures"] > 0]
    return failures, worst, missed


def run(command, log, cwd=ROOT):
    """Run a command with its output in a log; True when it exits cleanly."""
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode == 0


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="folder of the runs")
    parser.add_argument("--params", help="parameter file to use in place of a parameter run")
    parser.add_argument("--model", default="model/beisar_model.sv", help="converter model")
    args = parser.parse_args(argv)
    if not args.work:
        print("error: no --work folder and no SIGNOFF_DIR")
        return 1
    work = pathlib.Path(args.work).resolve()
    (work / "cal_tb").mkdir(parents=True, exist_ok=True)
    rtl = "rtl/beisar_cal.sv"
    model = str((ROOT / args.model).resolve())

    # parameter run at signoff's corner
    params = work / "params.txt"
    if args.params:
        params = pathlib.Path(args.params).resolve()
    elif not run([sys.executable, "model/model_params.py", "--out", str(params)], work / "model_params.log"):
        print(f"error: the parameter run failed, log in {work / 'model_params.log'}")
        return 1
    try:
        pairs = read_params(params.read_text())
    except (OSError, Garbled) as error:
        print(f"error: {params}: {error}")
        return 1

    # compile both testbenches
    reset_image = work / "cal_reset_tb.vvp"
    bench_image = work / "cal_tb.vvp"
    compiles = [
        (["iverilog", "-g2012", "-o", str(reset_image), rtl, "benches/cal_reset_tb.sv"], "cal_reset_tb_compile.log"),
        (["iverilog", "-g2012", "-o", str(bench_image), rtl, model, "benches/cal_tb.sv"],
         "cal_tb_compile.log"),
    ]
    for command, log in compiles:
        if not run(command, work / log):
            print(f"error: compile failed, log in {work / log}")
            print((work / log).read_text()[-2000:])
            return 1

    # reset test
    status = 0
    reset_log = work / "cal_reset_tb.log"
    if not run(["vvp", "-n", str(reset_image)], reset_log):
        print(f"error: the reset test stopped, log in {reset_log}")
        status = 1
    try:
        unknown = int(figures(reset_log.read_text(), ["unknown_outputs"])["unknown_outputs"])
    except (OSError, Garbled) as error:
        print(f"error: {reset_log}: {error}")
        return 1

    # self-checking runs on the model
    corner = os.environ.get("SIGNOFF_CORNER", FULL_CORNER)
    cases = case_list(corner)
    results = []
    for variant, seed, rate in cases:
        name = f"{variant}_s{seed}_r{rate}"
        case_file = work / "cal_tb" / f"{variant}_s{seed}.txt"
        text = case_params(pairs, variant, seed)
        case_file.write_text(text)
        log = work / "cal_tb" / f"{name}.log"
        model_seed = seed + (500 if rate == 1 else 0) + 1
        command = ["vvp", "-n", str(bench_image), f"+params={case_file}", f"+seed={model_seed}",
                   f"+rate={rate}", f"+case={name}"]
        try:
            if beyond_range(text):
                command.append("+beyond")
        except Garbled as error:
            print(f"error: {case_file}: {error}")
            return 1
        ran = run(command, log)
        try:
            found = figures(log.read_text(), ["failures", "worst_resid_mv"])
        except (OSError, Garbled) as error:
            print(f"error: {log}: {error}")
            return 1
        if not ran:
            print(f"error: {name} stopped, log in {log}")
            return 1
        results.append((name, found))
        if found["failures"] > 0:
            for line in log.read_text().splitlines():
                if line.startswith("FAIL"):
                    print(f"  {line}")
    failures, worst, missed = combine(results)

    print(f"cal_tb: {len(cases)} runs at {corner}, offsets of sigma {OFFSET_SIGMA_MV} mV, edge seeds "
          + ", ".join(f"{seed} ({a:+.1f}, {b:+.1f} mV)" for seed, (a, b) in EDGE_SEEDS.items()))
    print("cases with failed checks: " + (" ".join(missed) if missed else "none"))
    print(f"failures = {failures}")
    print(f"worst_resid_mv = {worst:.4f}")
    print(f"unknown_outputs = {unknown}")
    return status


if __name__ == "__main__":
    sys.exit(main())
