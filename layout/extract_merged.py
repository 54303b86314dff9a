#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extract_merged.py  capacitance-only extraction of a drawn cell, with parallel
#                    fingers and units merged into one device each
# ------------------------------------------------------------------------------
# Magic extracts the cell with no resistance and every coupling capacitance
# kept. Devices whose four terminals (drain and source in either order), model,
# width and length agree are then written as one device with m copies and the
# kit's mult, whose mismatch sigma falls as 1/sqrt(mult), as the schematics
# write a unit array; each trim bit then draws its mismatch once. Junction
# areas and perimeters are summed over the copies and divided by m, so the
# drain and source capacitance stays that of the drawn diffusion. The
# subcircuit line is written in the schematic's port order.
#
#   extract_merged.py CELL.mag SCHEMATIC.spice OUT.spice

import os
import subprocess
import sys
import tempfile

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"   # under $PDK_ROOT

# Magic judges a .mag as the GDS that it writes, where implants grow back, so
# the cell is written to GDS and read back before it is extracted.
WRITE = """\
crashbackups stop
drc off
load {cell}
select top cell
expand
gds write drawn.gds
quit -noprompt
"""

SCRIPT = """\
crashbackups stop
drc off
gds read drawn.gds
load {cell}
flatten flat
load flat
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o extracted.spice
quit -noprompt
"""

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def joined(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def schematic_ports(path, cell):
    for line in joined(open(path).read()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"extract_merged: no .subckt {cell} in {path}")


def device(words):
    """(terminals, model, parameters) of a four-terminal kit device line."""
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 5 or not {"w", "l"} <= params.keys():
        return None
    return nodes[:4], nodes[4], params


def merge(lines):
    """Lines with each group of parallel devices written once."""
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        parsed = device(words) if words and words[0][0] in "xX" else None
        if parsed is None or set(parsed[2]) - set(JUNCTION) - {"w", "l"}:
            kept.append(line)
            continue
        (d, g, s, b), model, params = parsed
        area = {k: float(params.get(k, 0)) for k in JUNCTION}
        if s < d:
            d, s = s, d
            area = {SWAPPED[k]: v for k, v in area.items()}
        key = (d, g, s, b, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = {k: 0.0 for k in JUNCTION} | {"copies": 0, "name": words[0]}
            order.append(key)
        for k in JUNCTION:
            groups[key][k] += area[k]
        groups[key]["copies"] += 1
    merged = []
    for key in order:
        d, g, s, b, model, w, l = key
        group = groups[key]
        n = group["copies"]
        sizes = " ".join(f"{k}={group[k] / n:.6g}" for k in JUNCTION)
        copies = f" m={n} mult={n}" if n > 1 else ""
        merged.append(f"{group['name']} {d} {g} {s} {b} {model} {sizes} w={w} l={l}{copies}")
    return kept, merged


def rewrite(text, cell, ports):
    lines, seen = [], False
    for line in joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line, seen = " ".join([".subckt", cell] + ports), True
        lines.append(line)
    if not seen:
        raise SystemExit("extract_merged: Magic wrote no subcircuit line")
    nodes = {w for line in lines if line[:1] in "xXcC" for w in line.split()[1:]}
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise SystemExit(f"extract_merged: no net labelled {missing} in the layout")
    kept, merged = merge(lines)
    ends = [i for i, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not ends:
        raise SystemExit("extract_merged: Magic wrote no .ends line")
    end = ends[-1]
    start = next(i for i, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    body = canonical(kept[start:end] + merged)
    return "\n".join(kept[:start] + body + kept[end:]) + "\n"


def canonical(elements):
    """Elements sorted and renumbered by their nodes and values.

    Magic writes the same cell in a different order on every run, and the order
    moves ngspice's pivots enough to change codes, so the netlist is put in one
    order.
    """
    def key(line):
        words = line.split()
        if words[0][0] in "cC":
            return ("C", *sorted(words[1:3]), *words[3:])
        return ("X", *words[1:])

    elements = [line for line in elements if line.split()]
    strange = [line for line in elements if line[0] not in "cCxX"]
    if strange:
        raise SystemExit(f"extract_merged: an unexpected line in the cell: {strange[0]}")
    ordered = sorted(elements, key=key)
    count = {"C": 0, "X": 0}
    renamed = []
    for line in ordered:
        kind = key(line)[0]
        renamed.append(f"{kind}{count[kind]} " + line.split(None, 1)[1])
        count[kind] += 1
    return renamed


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: extract_merged.py CELL.mag SCHEMATIC.spice OUT.spice")
    mag, schematic, out = (os.path.abspath(p) for p in sys.argv[1:])
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("extract_merged: PDK_ROOT is not set")
    magicrc = os.path.join(os.environ["PDK_ROOT"], MAGICRC)
    cell = os.path.splitext(os.path.basename(mag))[0]
    with tempfile.TemporaryDirectory() as work:
        subprocess.run(["cp", mag, work], check=True)
        for name, script in (("write.tcl", WRITE), ("extract.tcl", SCRIPT)):
            tcl = os.path.join(work, name)
            with open(tcl, "w") as f:
                f.write(script.format(cell=cell))
            log = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, tcl],
                                 cwd=work, capture_output=True, text=True)
            if log.returncode != 0:
                break
        raw = os.path.join(work, "extracted.spice")
        if log.returncode != 0 or not os.path.exists(raw):
            sys.stderr.write(log.stdout + log.stderr)
            raise SystemExit("extract_merged: Magic wrote no netlist")
        text = open(raw).read()
    with open(out, "w") as f:
        f.write(rewrite(text, cell, schematic_ports(schematic, cell)))


if __name__ == "__main__":
    main()
