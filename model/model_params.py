#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py  block runs that give beisar_model its parameters
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS   = os.path.join(ROOT, "model", "params")
CORE    = os.path.join(ROOT, "cells", "beisar_core.spice")
GROUPS  = ("array", "sampling", "comparators", "timing")

SIDES       = ("p", "n")
COMPARATORS = ("a", "b")
WEIGHTS     = tuple(range(9, 1, -1))
TRIM_BITS   = tuple(range(6))
LEVELS      = ("1mv", "10mv", "100mv")

# The noise density is integrated from here, because slower noise is offset
# over a record of the model.
NOISE_LOW_HZ = 1e3

# Counted samples of sampling.sp, and the largest departure of a held value
# from the fitted line, one LSB
SAMPLE_LEVELS       = (2, 3, 4, 5)
SAMPLE_LINEARITY_MV = 2.34

# The blocks that beisar_core builds first, in its order. A deck that builds
# any of them opens with the same instances up to the last one it builds, so
# that ngspice, which draws mismatch in building order, gives each the core's
# draw.
PREFIX = ("comppair", "cdac", "cdac", "bootsw", "bootsw", "calshort")

CENTRE_CODE = 32

TIMING_NAMES = ("t_clka_ns", "t_clka_cal_ns", "t_write_ns", "t_set_mode0_ns",
                "t_set_mode1_ns", "t_eoc_ns")

# Figures that --print reports to signoff
PRINTED = ("cap_p_a_9_ff", "cap_p_rest_ff", "ron_ohm", "sample_gain", "sample_offset_mv", "trip_a_mv", "trip_b_mv",
           "trim_a_bit0_mv", "noise_a_uv", "tdec_a_1mv_ns", "t_set_mode0_ns",
           "t_set_mode1_ns", "t_eoc_ns")


class ParamError(Exception):
    pass


# ==============================================================================
# Names
# ==============================================================================

def group_names(group):
    names = []
    if group == "array":
        for side in SIDES:
            for k in WEIGHTS:
                names += [f"cap_{side}_a_{k}_ff", f"cap_{side}_b_{k}_ff"]
            names += [f"cap_{side}_1_ff", f"cap_{side}_rest_ff"]
        names.append("ron_ohm")
    elif group == "sampling":
        names += ["sample_gain", "sample_offset_mv"]
    elif group == "comparators":
        for c in COMPARATORS:
            names.append(f"trip_{c}_mv")
            names += [f"trim_{c}_bit{n}_mv" for n in TRIM_BITS]
            names.append(f"noise_{c}_uv")
            names += [f"tdec_{c}_{level}_ns" for level in LEVELS]
    elif group == "timing":
        names += list(TIMING_NAMES)
    else:
        raise ParamError(f"unknown group {group}")
    return names


def all_names():
    return ["temp_k", "vdd_v"] + [n for g in GROUPS for n in group_names(g)]


# ==============================================================================
# Reading a run
# ==============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise ParamError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ParamError(f"{where}: '{text}' is not finite")
    return value


def check_log(name, log):
    """Fail a run whose log shows an error, an abort or a failed search."""
    for line in log.splitlines():
        if line.startswith("PARAM_FAIL "):
            raise ParamError(f"{name}: {line[len('PARAM_FAIL '):]}")
        if re.match(r"\s*(Error|ERROR)\b", line) or "fatal error" in line:
            raise ParamError(f"{name}: ngspice: {line.strip()}")
        if "simulation(s) aborted" in line or "Timestep too small" in line:
            raise ParamError(f"{name}: ngspice: {line.strip()}")
    counts = re.findall(r"^PARAM_FAILURES (\S+)", log, re.M)
    if len(counts) != 1:
        raise ParamError(f"{name}: the deck did not finish (no failure count)")
    if number(counts[0], name) != 0:
        raise ParamError(f"{name}: {counts[0]} searches or decisions failed")


def read_values(name, log):
    """Lines 'PARAM name value', each name once."""
    values = {}
    for line in log.splitlines():
        if not line.startswith("PARAM "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ParamError(f"{name}: unreadable line '{line}'")
        if fields[1] in values:
            raise ParamError(f"{name}: {fields[1]} printed twice")
        values[fields[1]] = number(fields[2], f"{name} {fields[1]}")
    return values


def read_raw(name, log):
    """Lines 'PARAM_RAW key [index] value' as {key: value} or {(key, index): value}."""
    raw = {}
    for line in log.splitlines():
        if not line.startswith("PARAM_RAW "):
            continue
        fields = line.split()
        if len(fields) == 3:
            key = fields[1]
        elif len(fields) == 4:
            key = (fields[1], number(fields[2], f"{name} {fields[1]}"))
        else:
            raise ParamError(f"{name}: unreadable line '{line}'")
        if key in raw:
            raise ParamError(f"{name}: {key} printed twice")
        raw[key] = number(fields[-1], f"{name} {fields[1]}")
    return raw


def need(raw, key, name):
    if key not in raw:
        raise ParamError(f"{name}: {key} missing")
    return raw[key]


# ==============================================================================
# Fitting
# ==============================================================================

def fit_array(raw):
    """Weights in fF, and the rest of each plate: its whole capacitance
    during a DAC step, less the switched units."""
    values = {}
    for side in SIDES:
        switched = 0.0
        for k in WEIGHTS:
            for half in "ab":
                value = need(raw, f"cap_{side}_{k}{half}", "array")
                if value <= 0:
                    raise ParamError(f"array: cap_{side}_{k}{half} is {value}")
                values[f"cap_{side}_{half}_{k}_ff"] = value
                switched += value
        unit = need(raw, f"cap_{side}_1", "array")
        values[f"cap_{side}_1_ff"] = unit
        switched += unit
        total = need(raw, f"creset_{side}", "array")
        rest = total - switched
        if rest <= 0:
            raise ParamError(f"array: side {side} rest {rest:.3f} fF is not positive")
        values[f"cap_{side}_rest_ff"] = rest
    values["ron_ohm"] = need(raw, "ron_ohm", "array")
    return values


def fit_sampling(raw):
    """Gain and offset of the held plate difference against the input, by least
    squares through the sampled levels."""
    inputs, held = [], []
    for n in SAMPLE_LEVELS:
        inputs.append(need(raw, ("sample_input", n), "sampling"))
        held.append(need(raw, ("sample_held", n), "sampling"))
        wait = need(raw, ("sample_wait", n), "sampling")
        if wait <= 0:
            raise ParamError(f"sampling: clka started {wait * 1e9:.3g} ns after clks fell")
    count = len(inputs)
    mean_in, mean_held = sum(inputs) / count, sum(held) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread < 0.25:
        raise ParamError(f"sampling: the inputs {inputs} span too little for a gain")
    gain = sum((x - mean_in) * (y - mean_held) for x, y in zip(inputs, held)) / spread
    offset = mean_held - gain * mean_in
    if not 0.9 < gain < 1.1:
        raise ParamError(f"sampling: gain {gain:.5f} is implausible")
    worst = max(abs(y - gain * x - offset) for x, y in zip(inputs, held)) * 1e3
    if worst > SAMPLE_LINEARITY_MV:
        raise ParamError(f"sampling: a held value lies {worst:.3f} mV off the fitted line")
    return {"sample_gain": gain, "sample_offset_mv": offset * 1e3}


def plate_common(raw):
    """Mean common mode of the held plates in V, the level of the comparator
    run. It is not a model parameter."""
    levels = [need(raw, ("sample_common", n), "sampling") for n in SAMPLE_LEVELS]
    mean = sum(levels) / len(levels)
    if not 0.8 < mean < 1.0 or max(levels) - min(levels) > 0.01:
        raise ParamError(f"sampling: held common modes {levels} are implausible")
    return mean


def noise_rms(spectrum, window):
    """Input-referred rms voltage of a density spectrum (V/rtHz against Hz)
    seen through an integration of length window: the integral of
    S(f) sinc^2(pi f window) from NOISE_LOW_HZ up."""
    if window <= 0:
        raise ParamError(f"noise: integration window {window} s")
    points = sorted((f, d) for f, d in spectrum if f >= NOISE_LOW_HZ)
    if len(points) < 2:
        raise ParamError("noise: fewer than two points in the spectrum")
    if points[0][0] > NOISE_LOW_HZ * 1.01:
        raise ParamError("noise: the spectrum starts above the lower limit")

    def weighted(f, d):
        x = math.pi * f * window
        sinc = 1.0 if x == 0 else math.sin(x) / x
        return d * d * sinc * sinc

    # Between points the density is taken as a power law and the window
    # weight is evaluated on a fine log grid, so lobes of sinc^2 are followed.
    total = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        if d0 <= 0 or d1 <= 0:
            raise ParamError("noise: density not positive")
        slope = math.log(d1 / d0) / math.log(f1 / f0)
        steps = 64
        previous = None
        for i in range(steps + 1):
            f = f0 * (f1 / f0) ** (i / steps)
            value = weighted(f, d0 * (f / f0) ** slope)
            if previous is not None:
                total += 0.5 * (value + previous[1]) * (f - previous[0])
            previous = (f, value)
    return math.sqrt(total)


def fit_comparators(values, raw):
    out = {}
    for c in COMPARATORS:
        out[f"trip_{c}_mv"] = need(values, f"trip_{c}_mv", "comparators")
        for n in TRIM_BITS:
            out[f"trim_{c}_bit{n}_mv"] = need(values, f"trim_{c}_bit{n}_mv", "comparators")
        for level in LEVELS:
            value = need(values, f"tdec_{c}_{level}_ns", "comparators")
            if value <= 0:
                raise ParamError(f"comparators: tdec_{c}_{level}_ns is {value}")
            out[f"tdec_{c}_{level}_ns"] = value
        window = need(raw, f"tint_{c}", "comparators")
        spectrum = [(key[1], value) for key, value in raw.items()
                    if isinstance(key, tuple) and key[0] == f"noise_{c}"]
        out[f"noise_{c}_uv"] = noise_rms(spectrum, window) * 1e6
    return out


def fit_timing(raw):
    """Delays in ns from the event times of one conversion."""
    def event(kind, n):
        return need(raw, (kind, n), "timing") * 1e9

    clks = event("clks_fall", 1)

    # A decides bits 9, 7, 5, 3, 1 and B bits 8, 6, 4, 2, 0, all as 1
    write, settle = [], []
    for n in range(1, 6):
        write.append(event("written_rise", n) - event("outpa_rise", n))
        write.append(event("written_fall", n) - event("outpb_rise", n))
        settle.append(event("clkb_rise", n) - event("written_rise", n))
        if n < 5:
            settle.append(event("clka_rise", n + 1) - event("written_fall", n))

    out = {
        "t_clka_ns":      event("clka_rise", 1) - clks,
        "t_clka_cal_ns":  event("clka_cal_rise", 1) - event("clks_cal_fall", 1),
        "t_write_ns":     sum(write) / len(write),
        "t_set_mode0_ns": sum(settle) / len(settle),
        "t_set_mode1_ns": event("clkb_mode1_rise", 1) - event("written_mode1_rise", 1),
        "t_eoc_ns":       event("eoc_rise", 1) - event("outpb_rise", 5),
    }
    # The mode-1 write must follow that generator's first clka, as in a conversion
    if event("written_mode1_rise", 1) <= event("clka_mode1_rise", 1):
        raise ParamError("timing: the mode-1 write came before its first clka")
    for name, value in list(out.items()) + [("write", min(write)), ("settle", min(settle))]:
        if value <= 0:
            raise ParamError(f"timing: {name} is {value:.4g} ns, events out of order")
    return out


# ==============================================================================
# Decks
# ==============================================================================

def core_wiring(path=CORE):
    """Top-plate wiring estimates of the core, in F."""
    wiring = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0].lower() in ("cwtopp", "cwtopn"):
                wiring[fields[0].lower()] = fields[3]
    if set(wiring) != {"cwtopp", "cwtopn"}:
        raise ParamError(f"{path}: top-plate wiring estimates not found")
    return wiring


PROBE_NODES = ("drain_p_a", "drain_n_a", "latch_p_a", "latch_n_a",
               "drain_p_b", "drain_n_b", "latch_p_b", "latch_n_b")


def probe_subckt(netlist):
    """comppair_probe: the comppair of the netlist with its drain and latch
    nodes brought out as ports, for the noise deck."""
    match = re.search(r"^\.subckt\s+comppair\s+(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise ParamError("netlist: no .subckt comppair")
    lines = match.group(1).split("\n")
    ports = lines.pop(0)
    while lines and lines[0].startswith("+"):
        ports += " " + lines.pop(0)[1:]
    body = "\n".join(lines)
    for node in PROBE_NODES:
        if not re.search(rf"(?<![\w#.]){node}(?![\w#])", body):
            raise ParamError(f"netlist: comppair has no node {node}")
    return (f".subckt comppair_probe {ports.strip()} {' '.join(PROBE_NODES)}\n"
            f"{body}.ends comppair_probe\n")


def write_deck(path, block, lines):
    with open(os.path.join(DECKS, block)) as handle:
        text = handle.read()
    check_prefix(instances(text), block)
    text = text.split("\n", 1)
    with open(path, "w") as handle:
        handle.write(text[0] + "\n")
        for line in lines:
            handle.write(line + "\n")
        handle.write(text[1])


def run_deck(directory, name, block, lines):
    deck = os.path.join(directory, f"params_{name}.sp")
    log = os.path.join(directory, f"params_{name}.log")
    write_deck(deck, block, lines)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.call(["ngspice", "-b", deck], cwd=directory,
                                 stdout=handle, stderr=subprocess.STDOUT,
                                 env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if status != 0:
        raise ParamError(f"{name}: ngspice exited with {status} (see {log})")
    check_log(name, text)
    return text, cpu


# ==============================================================================
# Building order
# ==============================================================================

def joined_lines(text):
    """Lines of a netlist with their + continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instances(text):
    """Cell of every subcircuit call of the top level, in order."""
    cells, depth, control = [], 0, False
    for line in joined_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and word.startswith("x"):
            nodes = [field for field in line.split()[1:] if "=" not in field]
            if not nodes:
                raise ParamError(f"instance without a cell: {line}")
            cells.append(nodes[-1].lower())
    return cells


def core_instances(path=CORE):
    """Cell of every instance inside .subckt beisar_core, in order."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+beisar_core\b.*?\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise ParamError(f"{path}: no .subckt beisar_core")
    return instances(match.group(1))


def check_prefix(cells, where):
    """Every block of the prefix that a deck builds must come after the same
    instances as in the core: the deck opens with the core's prefix up to its
    last such block, or with the whole prefix."""
    cells = ["comppair" if cell == "comppair_probe" else cell for cell in cells]
    built = [index for index, cell in enumerate(cells) if cell in PREFIX]
    if not built:
        return
    length = min(built[-1] + 1, len(PREFIX))
    if tuple(cells[:length]) != PREFIX[:length]:
        raise ParamError(f"{where}: instances open with {cells[:length]}, not {list(PREFIX[:length])} "
                         "as in beisar_core")


# ==============================================================================
# Drawn device parameters
# ==============================================================================
# One device of the pair and one MIM unit of the array are read back with @
# in a parameter deck and in a converter deck of the same seed. Equal values
# show that both decks drew the block's mismatch alike.

FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM  = "sky130_fd_pr__cap_mim_m3_1"


def subckt_body(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?\n(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise ParamError(f"netlist: no .subckt {name}")
    return joined_lines(match.group(1))


def drawn_probes(netlist):
    """{block: device path inside the block, with its @ parameter}."""
    probes = {}
    for line in subckt_body(netlist, "comppair"):
        fields = line.split()
        cell = [field for field in fields[1:] if "=" not in field][-1].lower()
        if fields[0].lower().startswith("x") and cell in FETS:
            probes["comppair"] = f"m.{{path}}.{fields[0].lower()}.m{cell}[delvto]"
            break
    for line in subckt_body(netlist, "cdac"):
        fields = line.split()
        cell = [field for field in fields[1:] if "=" not in field][-1].lower()
        if fields[0].lower().startswith("x") and cell == MIM and "[" not in fields[0]:
            probes["cdac"] = f"c.{{path}}.{fields[0].lower()}.c1[capacitance]"
            break
    for block in ("comppair", "cdac"):
        if block not in probes:
            raise ParamError(f"netlist: no device of {block} to read back")
    return probes


def probe_lines(probes, paths):
    """A .control block that prints the probed parameters, paths being the
    instance path of each block in the deck."""
    lines = [".control", "set numdgt=12"]
    for block, path in paths.items():
        lines.append(f"print @{probes[block].format(path=path)}")
    return lines + [".endc"]


def read_drawn(log, probes, paths, where):
    values = {}
    for block, path in paths.items():
        name = re.escape("@" + probes[block].format(path=path))
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M | re.I)
        if len(found) != 1:
            raise ParamError(f"{where}: the drawn parameter of {block} was not printed once")
        values[block] = number(found[0], f"{where} drawn {block}")
    return values


def compare_drawn(converter, blocks, tolerance=1e-9):
    """Lines comparing drawn values; raises when a block differs."""
    lines = []
    for block in sorted(blocks):
        if block not in converter:
            raise ParamError(f"drawn parameter of {block} missing from the converter deck")
        left, right = converter[block], blocks[block]
        lines.append(f"drawn {block}: converter {left:.10g}, parameter deck {right:.10g}")
        if abs(left - right) > tolerance * max(abs(left), abs(right), 1e-30):
            raise ParamError(f"{block} drew {right:.10g} in its parameter deck but {left:.10g} "
                             "in the converter, so the decks build in different orders")
    return lines


def drawn_path(params):
    """The drawn values are kept beside their parameter file."""
    return os.path.splitext(params)[0] + "_drawn.txt"


def write_drawn(path, values):
    with open(path, "w") as handle:
        for block in sorted(values):
            handle.write(f"{block} {values[block]:.12g}\n")


def read_drawn_file(path):
    values = {}
    with open(path) as handle:
        for number_, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2 or fields[0] in values:
                raise ParamError(f"{path}:{number_}: unreadable line")
            values[fields[0]] = number(fields[1], f"{path}:{number_}")
    return values


# ==============================================================================
# Parameter file
# ==============================================================================

def format_file(values, corner, seed):
    lines = ["# ------------------------------------------------------------------------------",
             "# BEISAR model parameters from block runs (model/model_params.py)",
             "# ------------------------------------------------------------------------------",
             f"# corner {corner}, sample {seed or 'nominal'}; noise_c_uv is an estimate from",
             "# .noise in the integration phase, since ngspice has no periodic noise analysis",
             ""]
    width = max(len(n) for n in values)
    for name in all_names():
        if name in values:
            lines.append(f"{name:<{width}}  {values[name]:.6g}")
    return "\n".join(lines) + "\n"


def parse_file(text, where):
    """The text of a parameter file as {name: value}, in the file's order."""
    values = {}
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParamError(f"{where}:{number_}: unreadable line")
        if fields[0] in values:
            raise ParamError(f"{where}:{number_}: {fields[0]} twice")
        values[fields[0]] = number(fields[1], f"{where}:{number_}")
    return values


def read_file(path):
    """The parameter file as {name: value}; for tests and other scripts."""
    with open(path) as handle:
        return parse_file(handle.read(), path)


# ==============================================================================
# Check against the cmp bench
# ==============================================================================
# The contract's decision is 1 when the plate difference less the trip,
# trip_c_mv plus the signed steps of the bits that differ from code 32, is
# positive. cmp finds its trip at code 32 and the move from code 0 to 63 on
# the same transistors, so both must agree with the file. cmp reads its
# outputs 2.7 ns after the clock, when a decision within about 0.2 mV of the
# trip has not finished at ss_1v62_m40C, so its trip sits up to 0.2 mV above
# the latch's and the trips are held to 0.25 mV.

def read_cmp(log):
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(number(match.group(2), "cmp"))
    return figures


def compare_cmp(figures, values, trip_tolerance_mv=0.25, span_tolerance=0.03):
    """Differences from the cmp bench's figures; raises on a mismatch."""
    lines = []
    for c in COMPARATORS:
        key = f"pre_{c}_mv"
        if key not in figures:
            raise ParamError(f"cmp: {key} missing")
        difference = values[f"trip_{c}_mv"] - figures[key][0]
        lines.append(f"trip_{c}: file {values[f'trip_{c}_mv']:.4f} mV, cmp {figures[key][0]:.4f} mV")
        if abs(difference) > trip_tolerance_mv:
            raise ParamError(f"trip_{c} differs from cmp by {difference:.4f} mV")
    if "trim_span_mv" not in figures:
        raise ParamError("cmp: trim_span_mv missing")
    measured = figures["trim_span_mv"][0]
    predicted = min(sum(values[f"trim_{c}_bit{n}_mv"] for n in TRIM_BITS) for c in COMPARATORS)
    lines.append(f"span 0 to 63: file {predicted:.3f} mV, cmp {measured:.3f} mV")
    if predicted * measured <= 0 or abs(predicted / measured - 1) > span_tolerance:
        raise ParamError(f"trim span {predicted:.3f} mV against cmp's {measured:.3f} mV")
    return lines


# ==============================================================================
# Check against the converter's trim search
# ==============================================================================
# ramp5mm searches each trim from the top bit down on cal-mode conversions,
# where the plates are shorted, and keeps a trial code while the comparator
# still reads high, that is while its trip lies below zero. The search thus
# ends at the code c below the zero crossing of the trip, and the file's own
# crossing must lie between c and c + 1, widened by a tenth of a step.

def trip_at(values, comparator, code):
    """Trip in mV of a comparator at a trim code, from the file."""
    trip = values[f"trip_{comparator}_mv"]
    for n in TRIM_BITS:
        difference = ((code >> n) & 1) - ((CENTRE_CODE >> n) & 1)
        trip += difference * values[f"trim_{comparator}_bit{n}_mv"]
    return trip


def crossing(values, comparator):
    """Fractional trim code where the file's trip crosses zero, or the end
    code when it never does."""
    trips = [trip_at(values, comparator, code) for code in range(64)]
    if trips[0] >= 0:
        return 0.0
    for code in range(63):
        if trips[code] < 0 <= trips[code + 1]:
            return code + -trips[code] / (trips[code + 1] - trips[code])
    return 63.0


def compare_search(figures, values, margin=0.1):
    """Lines comparing the converter's trim codes with the file; raises when
    a crossing lies outside its code's step."""
    lines = []
    for c in COMPARATORS:
        key = f"code_{c}"
        if key not in figures or len(figures[key]) != 1:
            raise ParamError(f"ramp: {key} missing or printed twice")
        code = figures[key][0]
        if code != int(code) or not 0 <= code <= 63:
            raise ParamError(f"ramp: {key} = {code} is no trim code")
        code = int(code)
        predicted = crossing(values, c)
        low, high = code - margin, code + 1 + margin
        lines.append(f"trim {c}: converter {code}, file crosses zero at {predicted:.3f}")
        if not low <= predicted <= high:
            raise ParamError(f"trim {c}: the file's trip crosses zero at code {predicted:.3f}, "
                             f"outside {low:.1f} to {high:.1f} where the converter's search ended")
    return lines


# ==============================================================================
# Main
# ==============================================================================

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise ParamError("not run by signoff: " + ", ".join(missing) + " unset")
    return {n: os.environ[n] for n in names}


def run_check(paths, compare, agreed):
    """Compare a log of cmp figures with a parameter file; 0 when they agree."""
    try:
        with open(paths[0]) as handle:
            figures = read_cmp(handle.read())
        for line in compare(figures, read_file(paths[1])):
            print(line)
    except (ParamError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(agreed)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs for the BEISAR model's parameters")
    parser.add_argument("--out", help="parameter file to write")
    parser.add_argument("--check-cmp", nargs=2, metavar=("CMP_LOG", "PARAMS"),
                        help="compare a parameter file with a cmp run at the same corner")
    parser.add_argument("--check-search", nargs=2, metavar=("RAMP_LOG", "PARAMS"),
                        help="compare a parameter file with ramp5mm's trim codes of the same sample")
    parser.add_argument("--only", default=",".join(GROUPS),
                        help="comma-separated groups: " + ", ".join(GROUPS))
    parser.add_argument("--print", action="store_true", dest="report",
                        help="print a few parameters as signoff figures")
    args = parser.parse_args(argv)

    checks = ((args.check_cmp, compare_cmp, "trip and trim steps agree with cmp"),
              (args.check_search, compare_search, "trim codes agree with the converter's search"))
    for paths, compare, agreed in checks:
        if paths:
            return run_check(paths, compare, agreed)
    if not args.out:
        parser.error("--out is needed")

    try:
        groups = [g for g in args.only.split(",") if g]
        for group in groups:
            if group not in GROUPS:
                raise ParamError(f"unknown group {group}")
        if "comparators" in groups and "sampling" not in groups:
            raise ParamError("the comparator run needs the common mode of the sampling run")
        env = environment()
        directory = env["SIGNOFF_DIR"]
        header = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
        with open(env["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()

        values = {"temp_k": number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP") + 273.15,
                  "vdd_v": number(env["SIGNOFF_VDD"], "SIGNOFF_VDD")}
        times = []

        check_prefix(core_instances(), "beisar_core")
        probes = drawn_probes(netlist)
        drawn = {}

        if "array" in groups:
            wiring = core_wiring()
            lines = header + [f".param cwire_topp={wiring['cwtopp']} cwire_topn={wiring['cwtopn']}"]
            paths = {"cdac": "xarrp"}
            log, cpu = run_deck(directory, "array", "array.sp", lines + probe_lines(probes, paths))
            times.append(("array", cpu))
            values.update(fit_array(read_raw("array", log)))
            drawn.update(read_drawn(log, probes, paths, "array"))

        if "sampling" in groups:
            wiring = core_wiring()
            lines = header + [f".param cwire_topp={wiring['cwtopp']} cwire_topn={wiring['cwtopn']}"]
            log, cpu = run_deck(directory, "sampling", "sampling.sp", lines)
            times.append(("sampling", cpu))
            raw = read_raw("sampling", log)
            values.update(fit_sampling(raw))
            common = plate_common(raw)

        if "comparators" in groups:
            paths = {"comppair": "xdut"}
            lines = header + [f".param plate_common={common:.6f}"] + probe_lines(probes, paths)
            log, cpu = run_deck(directory, "comparators", "comparators.sp", lines)
            drawn.update(read_drawn(log, probes, paths, "comparators"))
            times.append(("comparators", cpu))
            probe = os.path.join(directory, "comppair_probe.spice")
            with open(probe, "w") as handle:
                handle.write(probe_subckt(netlist))
            noise_log, noise_cpu = run_deck(directory, "noise", "noise.sp",
                                            header + [f".include {probe}"])
            times.append(("noise", noise_cpu))
            raw = read_raw("comparators", log)
            raw.update(read_raw("noise", noise_log))
            values.update(fit_comparators(read_values("comparators", log), raw))

        if "timing" in groups:
            log, cpu = run_deck(directory, "timing", "timing.sp", header)
            times.append(("timing", cpu))
            alone_log, alone_cpu = run_deck(directory, "clkgen", "clkgen.sp", header)
            times.append(("clkgen", alone_cpu))
            raw = read_raw("timing", log)
            for key, value in read_raw("clkgen", alone_log).items():
                if key in raw:
                    raise ParamError(f"clkgen: {key} also in the timing run")
                raw[key] = value
            values.update(fit_timing(raw))

        expected = ["temp_k", "vdd_v"] + [n for g in groups for n in group_names(g)]
        missing = [n for n in expected if n not in values]
        if missing:
            raise ParamError("no value for " + ", ".join(missing))

        with open(args.out, "w") as handle:
            handle.write(format_file(values, os.environ.get("SIGNOFF_CORNER", "?"),
                                     os.environ.get("SIGNOFF_SEED", "")))
        write_drawn(drawn_path(args.out), drawn)
    except (ParamError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    summary = ", ".join(f"{name} {cpu:.1f} s" for name, cpu in times)
    print(f"model_params: CPU time {summary}, total {sum(c for _, c in times):.1f} s",
          file=sys.stderr)
    if args.report:
        for name in PRINTED:
            if name in values:
                print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
