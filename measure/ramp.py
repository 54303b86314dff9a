#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ramp.py  codes, slack and settling from a converter ramp
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

REFERENCE = 1.2
LSB       = REFERENCE / 512
BITS      = range(9, -1, -1)


class Garbled(Exception):
    """The record can't be read as a ramp run."""


class MissedLoad(Exception):
    """outreg loaded another code than sarreg held."""


# ==============================================================================
# Waveforms
# ==============================================================================

def read_record(path):
    """{name: array} of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise Garbled(f"{path}: the first line is not a header starting with 'time'")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise Garbled(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise Garbled(f"{path}: {len(names)} names in the header, rows of another width or too few rows")
    if np.any(np.diff(rows[:, 0]) < 0) or not np.all(np.isfinite(rows)):
        raise Garbled(f"{path}: time runs backwards or a value is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def first_after(times, start, stop=math.inf):
    later = times[(times > start) & (times <= stop)]
    return float(later[0]) if len(later) else math.nan


# ==============================================================================
# Conversions
# ==============================================================================

def signal(record, name):
    for key in (f"v({name})", f"v(xdut.{name})"):
        if key in record:
            return record[key]
    raise Garbled(f"the record has no {name}")


def conversions(record, vdd, skip, count):
    """One dict per counted conversion: sampled input, code, eoc and next sample edge, settling error."""
    time, half = record["time"], vdd / 2
    clock = signal(record, "clks")
    falls = crossings(time, clock, half, rising=False)
    rises = crossings(time, clock, half, rising=True)
    starts = [fall for fall in falls if len(rises[rises > fall])]
    if len(starts) != skip + count:
        raise Garbled(f"{len(starts)} complete conversions in the record, {skip + count} expected")
    eocs = crossings(time, signal(record, "eoc"), half, rising=True)
    # the settling read ends as clkb starts to rise, before the comparator kicks back onto the plates
    clkb = crossings(time, signal(record, "clkb"), 0.1 * vdd, rising=True)
    written_rises = crossings(time, signal(record, "written"), half, rising=True)
    plates = signal(record, "topp") - signal(record, "topn")
    found = []
    for start in starts[skip:]:
        next_sample = float(rises[rises > start][0])
        eoc = first_after(eocs, start, next_sample)
        entry = {"input": value_at(time, signal(record, "vip") - signal(record, "vin"), start),
                 "eoc": eoc, "slack": next_sample - eoc, "code": math.nan, "settle": math.nan}
        if not math.isnan(eoc):
            q = [value_at(time, signal(record, f"q{bit}"), eoc) > half for bit in BITS]
            d = [value_at(time, signal(record, f"d{bit}"), eoc) > half for bit in BITS]
            if q != d:
                raise MissedLoad(f"at the eoc of {eoc * 1e9:.2f} ns outreg holds {bits_text(q)} and sarreg {bits_text(d)}")
            entry["code"] = sum(bit << position for bit, position in zip(q, BITS))
        decide = first_after(clkb, start, next_sample)
        step = first_after(written_rises, start, decide)
        entry["settle"] = settling_error(time, plates, step, decide) / LSB
        found.append(entry)
    return found


def settling_error(time, plates, step, decide):
    """What is left of the MSB step just before the bit-8 clock, extrapolated as one exponential.

    Three reads split the window from 0.3 ns after the bit-9 write to 0.3 ns before clkb starts to rise (the
    comparator's tail already pulls on the plates then) into two equal spans. A window under 1.2 ns gives nan.
    A last change under 50 uV is the simulator's interpolation noise, and is taken as it is.

    A last change against the step, and no larger than the first, is settled plates wobbling within the
    simulator's tolerance (a few hundred uV at the default reltol) or a decaying ringing. What is left is then at
    most that change, so it is taken as it is, where the clamp below would report nine times the wobble.
    """
    if math.isnan(step) or math.isnan(decide) or decide - step < 1.2e-9:
        return math.nan
    span = (decide - step - 0.6e-9) / 2
    early, middle, late = (value_at(time, plates, decide - 0.3e-9 - count * span) for count in (2, 1, 0))
    first, last = middle - early, late - middle
    if abs(last) < 50e-6:
        return abs(last)
    ratio = last / first if first else 0.0
    if first and -1 <= ratio < 0:
        return abs(last)
    if not 0 < ratio < 0.9:
        ratio = 0.9
    return abs(last) * ratio / (1 - ratio)


def bits_text(bits):
    return "".join("1" if bit else "0" for bit in bits)


# ==============================================================================
# Figures
# ==============================================================================

def best_fit(inputs, codes):
    """Gain (codes per volt) and offset of the least-squares line, and the largest distance of a code from it."""
    gain, offset = np.polyfit(inputs, codes, 1)
    return gain, offset, float(np.max(np.abs(codes - (gain * inputs + offset))))


def figures(entries):
    inputs = np.array([entry["input"] for entry in entries])
    codes = np.array([entry["code"] for entry in entries], dtype=float)
    result = {"conversions": len(entries), "slack_ns": min(entry["slack"] for entry in entries) * 1e9,
              "settle_err_lsb": max(entry["settle"] for entry in entries)}
    if any(math.isnan(entry["slack"]) for entry in entries):
        result["slack_ns"] = math.nan
    if any(math.isnan(entry["settle"]) for entry in entries):
        result["settle_err_lsb"] = math.nan
    result.update(code_err_lsb=math.nan, full_scale_v=math.nan, offset_lsb=math.nan)
    if np.all(np.isfinite(codes)) and len(set(codes)) > 1:
        gain, offset, error = best_fit(inputs, codes)
        if gain > 0:
            result.update(code_err_lsb=error, full_scale_v=512 / gain, offset_lsb=offset - 512)
    return result


def analysis_seconds(path):
    """ngspice's 'Total analysis time' from a run log, for the CPU budget of a conversion.

    A run whose operating point fell back to a transient one fails, because that fallback can leave a latch
    metastable at time zero.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if re.search(r"Transient op started|source stepping failed", text):
        raise Garbled(f"{path}: an operating point fell back to the transient one")
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise Garbled(f"{path}: no 'Total analysis time' line")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Codes, slack and settling of a converter ramp.")
    parser.add_argument("--record", default=None, help="wrdata file (default: ramp.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--skip", type=int, default=1, help="uncounted conversions at the start")
    parser.add_argument("--count", type=int, required=True, help="counted conversions")
    parser.add_argument("--codes", default=None, help="write input and code of each conversion here")
    parser.add_argument("--log", default=None, help="ngspice log with the analysis time (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", "")
    record_path = args.record or (folder and os.path.join(folder, "ramp.txt"))
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not record_path:
            raise Garbled("no record given and no SIGNOFF_DIR")
        if not vdd > 0:
            raise Garbled("no supply given and no SIGNOFF_VDD")
        entries = conversions(read_record(record_path), vdd, args.skip, args.count)
        log_path = args.log or (folder and os.path.join(folder, "run.log"))
        seconds = analysis_seconds(log_path) if log_path else None
    except (Garbled, MissedLoad) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    codes_path = args.codes or (folder and os.path.join(folder, "codes.csv"))
    if codes_path:
        with open(codes_path, "w") as stream:
            stream.write("input_v,code,eoc_ns,slack_ns\n")
            stream.writelines(f"{entry['input']:.6f},{entry['code']},{entry['eoc'] * 1e9:.3f},{entry['slack'] * 1e9:.3f}\n" for entry in entries)
    results = figures(entries)
    if seconds is not None:
        results["cpu_s_per_conversion"] = seconds / (args.skip + args.count)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
