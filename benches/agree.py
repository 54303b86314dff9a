#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agree.py  one ramp on the transistors and on the model
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))
import model         # noqa: E402
import model_params  # noqa: E402
import ramp          # noqa: E402

# The 16-level ramp of ramp5mm: centres of 16 equal segments of +-1.18 V at
# 5 MS/s, from the generator of every ramp bench. Without mismatch the deck
# leaves both trims at code 32. At a mismatch sample it first runs the trim
# search of ramp5mm, and the model takes the codes that it found.
STIMULUS = ROOT / "tests" / "cases" / "ramp5mm_input.spice"
COUNT    = 16
CENTRE   = 32

# Instance path of each read-back block in beisar_core
CORE_PATHS = {"comppair": "xdut.xcmp", "cdac": "xdut.xdacp"}

DECK = """BEISAR agreement ramp, 16 conversions at 5 MS/s
.include "{header}"
.include "{netlist}"
{probes}
.include "{root}/cells/beisar_core.spice"
.include "{stimulus}"
.param mode=0
.include "{root}/benches/ramp_body.inc"
{run}
.end
"""

PLAIN  = '.include "{root}/benches/ramp_run.inc"'
SEARCH = '.include "{root}/benches/ramp_steps.inc"\n.include "{root}/benches/ramp_search.inc"'


# ==============================================================================
# Transistors
# ==============================================================================

def mismatch_sample():
    return os.environ.get("SIGNOFF_SEED", "").strip() not in ("", "0")


def search_codes(text):
    """Trim codes that the deck's search printed."""
    codes = {}
    for name in ("code_a", "code_b"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise model.Failed(f"the transistor search printed {name} {len(found)} times")
        value = float(found[0])
        if value != int(value) or not 0 <= value <= 63:
            raise model.Failed(f"the transistor search ended at {name} = {found[0]}")
        codes[name] = int(value)
    return codes["code_a"], codes["code_b"]


def transistor_ramp(folder, vdd, probes, search):
    """Sampled input and code of each counted conversion of beisar_core, the
    trims it used and the drawn parameters it read back."""
    deck = folder / "agree.sp"
    run = (SEARCH if search else PLAIN).format(root=ROOT)
    probe_block = "\n".join(model_params.probe_lines(probes, CORE_PATHS))
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                probes=probe_block, root=ROOT, stimulus=STIMULUS, run=run))
    log = folder / "agree_spice.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or any(word in text for word in ("Error", "ERROR", "aborted")):
        raise model.Failed(f"ngspice failed on {deck}, see {log}")
    trims = search_codes(text) if search else (CENTRE, CENTRE)
    try:
        drawn = model_params.read_drawn(text, probes, CORE_PATHS, "agree")
        ramp.analysis_seconds(log)
        entries = ramp.conversions(ramp.read_record(folder / "ramp.txt"), vdd, 1, COUNT)
    except model_params.ParamError as error:
        raise model.Failed(str(error)) from None
    except (ramp.Garbled, ramp.MissedLoad) as error:
        raise model.Failed(str(error)) from None
    missed = [index for index, entry in enumerate(entries) if np.isnan(entry["code"])]
    if missed:
        raise model.Failed(f"conversions {missed} of the transistor ramp raised no eoc")
    return [entry["input"] for entry in entries], [int(entry["code"]) for entry in entries], trims, drawn


def check_drawn(params, converter):
    """The parameter decks must have drawn what the converter drew."""
    try:
        blocks = model_params.read_drawn_file(model_params.drawn_path(str(params)))
        return model_params.compare_drawn(converter, blocks)
    except (model_params.ParamError, OSError) as error:
        raise model.Failed(str(error)) from None


# ==============================================================================
# Model
# ==============================================================================

def model_ramp(folder, params, inputs, trims):
    """Codes of the noiseless model for the same sampled inputs and trims."""
    levels = folder / "levels.txt"
    levels.write_text("".join(f"{value:.6f}\n" for value in inputs))
    record = folder / "model_codes.txt"
    bench = model.compile_bench(folder)
    model.simulate(bench, params, 1, "model_ramp", "+run_list", "+noiseless", f"+inputs={levels}",
                   f"+record={record}", f"+trima={trims[0]}", f"+trimb={trims[1]}")
    _, codes = model.read_pairs(record)
    if len(codes) != len(inputs):
        raise model.Failed(f"the model converted {len(codes)} of {len(inputs)} levels")
    return [int(code) for code in codes]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Codes of the transistors and of the model on one ramp.")
    parser.add_argument("--params", default=None, help="parameter file to use in place of the block runs")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
    if not os.environ.get("SIGNOFF_DIR") or not vdd > 0 or "SIGNOFF_HEADER" not in os.environ:
        print("error: SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_HEADER must be set", file=sys.stderr)
        return 1
    try:
        params = pathlib.Path(args.params).resolve() if args.params else model.block_parameters(folder)
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        probes = model_params.drawn_probes(netlist)
        inputs, transistor, trims, drawn = transistor_ramp(folder, vdd, probes, mismatch_sample())
        for line in check_drawn(params, drawn):
            print(line)
        modelled = model_ramp(folder, params, inputs, trims)
    except model_params.ParamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except model.Failed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(folder / "codes.csv", "w") as stream:
        stream.write("input_v,transistor,model\n")
        stream.writelines(f"{value:.6f},{left},{right}\n" for value, left, right in zip(inputs, transistor, modelled))
    differences = [abs(left - right) for left, right in zip(transistor, modelled)]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("model run noiseless (+noiseless: no kT/C, no comparator noise), as ngspice's devices are in transient")
    print(f"code_diff_lsb = {max(differences)}")
    print(f"conversions = {len(differences)}")
    print(f"trim_a = {trims[0]}")
    print(f"trim_b = {trims[1]}")
    print(f"drawn_delvto_mv = {drawn['comppair'] * 1e3:.9g}")
    print(f"drawn_unit_ff = {drawn['cdac'] * 1e15:.9g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
