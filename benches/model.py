#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  block runs, then calibration, ramp and sines on the model
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import linearity  # noqa: E402
import spectrum   # noqa: E402

SOURCES = ["model/beisar_model.sv", "rtl/beisar_cal.sv", "benches/model_tb.sv"]

# Ramp of the full-scale fit: past both ends, so the fit takes the codes inside
RAMP_COUNT = 1024
RAMP_LIMIT = 1.25
FIT_CODES  = (4, 1019)

# Coherent near-Nyquist sines: 4091 periods in 8192 samples, 2.497 MHz at
# 5 MS/s, and 2045 in 4096 at 1 MS/s, which has no row of its own
SAMPLES       = 8192
CYCLES        = 4091
SAMPLES_SLOW  = 4096
CYCLES_SLOW   = 2045
BACKOFF_DB    = 1.0

# Histogram test, outside CI: a sine 3 % past full scale reaches both end codes
HISTOGRAM_CYCLES    = 13107
HISTOGRAM_OVERDRIVE = 1.03


class Failed(Exception):
    """A simulation or a measure of the bench failed."""


# ==============================================================================
# Simulations
# ==============================================================================

def run(command, folder, name, cwd=None):
    """Run a command in folder (or cwd), keep its output in folder/NAME.log and return it.

    A non-zero exit or a fatal line fails.
    """
    done = subprocess.run(command, cwd=cwd or folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?im)^\s*(FATAL|ERROR)\b|\$fatal", output):
        raise Failed(f"{name} failed (exit {done.returncode}), see {folder / (name + '.log')}")
    return output


def block_parameters(folder):
    """The parameter file of this corner and sample, from the block runs of model/model_params.py."""
    script = ROOT / "model" / "model_params.py"
    if not script.is_file():
        raise Failed(f"{script} does not exist, so there are no block runs")
    path = folder / "params.txt"
    output = run([sys.executable, str(script), "--out", str(path)], folder, "model_params", cwd=ROOT)
    sys.stdout.write("".join(line + "\n" for line in output.splitlines() if re.match(r"\s*\w+\s*=", line)))
    if not path.is_file():
        raise Failed(f"model_params.py wrote no {path}")
    return path


def compile_bench(folder):
    for source in SOURCES:
        if not (ROOT / source).is_file():
            raise Failed(f"{source} does not exist")
    target = folder / "model_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(target), *(str(ROOT / source) for source in SOURCES)], folder, "iverilog")
    return target


def simulate(bench, params, seed, name, *plusargs):
    """One vvp run of the testbench. Returns its output."""
    folder = bench.parent
    return run(["vvp", "-n", str(bench), f"+params={params}", f"+seed={seed}", *plusargs], folder, name)


def calibrate(bench, params, seed):
    """beisar_cal's search on the model with its noise: trims, true residuals and conversions."""
    output = simulate(bench, params, seed, "cal", "+run_cal")
    trims = re.search(r"^search trims (\d+) (\d+)$", output, re.M)
    residuals = re.search(r"^search residuals (\S+) (\S+)$", output, re.M)
    conversions = re.search(r"^search conversions (\d+)$", output, re.M)
    if not (trims and residuals and conversions):
        raise Failed("the calibration run printed no trims, residuals or count")
    return {"trim_a": int(trims[1]), "trim_b": int(trims[2]), "resid_a_mv": float(residuals[1]),
            "resid_b_mv": float(residuals[2]), "cal_conversions": int(conversions[1])}


def full_scale(bench, params, seed, trims):
    """Full scale of the best-fit line through the ramp's unsaturated codes, in volts."""
    record = bench.parent / "ramp.txt"
    simulate(bench, params, seed, "ramp", "+run_ramp", f"+count={RAMP_COUNT}", f"+low={-RAMP_LIMIT}",
             f"+high={RAMP_LIMIT}", f"+record={record}", *trims)
    inputs, codes = read_pairs(record)
    inside = (codes >= FIT_CODES[0]) & (codes <= FIT_CODES[1])
    if inside.sum() < RAMP_COUNT / 2:
        raise Failed(f"only {inside.sum()} of {RAMP_COUNT} ramp codes lie inside {FIT_CODES}")
    gain, _ = np.polyfit(inputs[inside], codes[inside], 1)
    if not gain > 0:
        raise Failed("the ramp's codes fall with its input")
    return 512 / gain


def read_pairs(path):
    if not path.is_file() or not path.read_text().strip():
        raise Failed(f"{path}: missing or empty")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failed(f"{path}: {error}") from None
    if rows.shape[1] != 2 or len(rows) == 0:
        raise Failed(f"{path}: not one input and one code a line")
    if np.any(rows[:, 1] < 0):
        raise Failed(f"{path}: a conversion raised no eoc")
    return rows[:, 0], rows[:, 1]


def sine(bench, params, seed, trims, amplitude, name, *plusargs, count=SAMPLES, cycles=CYCLES):
    record = bench.parent / f"{name}.txt"
    simulate(bench, params, seed, name, "+run_sine", f"+count={count}", f"+cycles={cycles}",
             f"+amplitude={amplitude:.6f}", f"+record={record}", *trims, *plusargs)
    try:
        codes = spectrum.read_codes(record)
        return linearity.analyse(codes) if name == "histogram" else spectrum.analyse(codes, cycles)
    except spectrum.Garbled as error:
        raise Failed(str(error)) from None


# ==============================================================================
# Bench
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs, calibration, full-scale ramp and sines of the model.")
    parser.add_argument("--params", default=None, help="parameter file to use in place of the block runs")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, default=None, help="noise seed (default: $SIGNOFF_SEED, else 1)")
    parser.add_argument("--histogram", type=int, default=0, help="also run a sine histogram of this many samples")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no --folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    seed = args.seed if args.seed is not None else int(os.environ.get("SIGNOFF_SEED") or 1)

    # One seed a run and five a sample, so no two runs share their noise
    seeds = [5 * seed + offset for offset in range(5)]
    try:
        params = pathlib.Path(args.params).resolve() if args.params else block_parameters(folder)
        bench = compile_bench(folder)
        found = calibrate(bench, params, seeds[0])
        trims = [f"+trima={found['trim_a']}", f"+trimb={found['trim_b']}"]
        scale = full_scale(bench, params, seeds[1], trims)
        amplitude = scale * 10 ** (-BACKOFF_DB / 20)
        fast = sine(bench, params, seeds[2], trims, amplitude, "sine5")
        slow = sine(bench, params, seeds[3], trims, amplitude, "sine1", "+mode1", count=SAMPLES_SLOW,
                    cycles=CYCLES_SLOW)
        if args.histogram:
            histogram = sine(bench, params, seeds[4], trims, scale * HISTOGRAM_OVERDRIVE, "histogram",
                             count=args.histogram, cycles=HISTOGRAM_CYCLES)
    except Failed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {name: fast[name] for name in ("sndr_db", "snr_db", "sfdr_db", "thd_db", "enob_bits")}
    figures |= {"sndr_1msps_db": slow["sndr_db"], "full_scale_v": scale, "amplitude_v": amplitude}
    figures |= found
    figures["resid_diff_mv"] = abs(found["resid_a_mv"] - found["resid_b_mv"])
    if args.histogram:
        figures |= {name: histogram[name] for name in ("dnl_lsb", "inl_lsb", "missing_codes")}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    # A record without harmonics has no THD, which is no failure
    if not math.isfinite(figures["thd_db"]):
        del figures["thd_db"]
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
