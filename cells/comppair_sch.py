#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comppair_sch.py  types out the comparator pair as an xschem schematic
# ------------------------------------------------------------------------------

# ==============================================================================
# Sizes (um)
# ==============================================================================

SIZE = {
    "tail":       (4,    0.15, 2),   # W, L, fingers
    "pair":       (8,    0.35, 4),
    "cross":      (2,    0.3,  1),
    "reset":      (0.84, 0.15, 1),
    "out_n":      (4,    0.15, 1),
    "out_p":      (1.1,  0.4,  1),
    "unit":       (0.5,  4,    1),
    "switch":     (0.55, 0.15, 1),
    "decap":      (8,    8,    1),
}
BIAS_LENGTH = 1350     # res_high_po, 0.35 um wide
DIODE_UNITS = 8
SWITCH_FINGERS = {0: 2, 1: 2, 2: 3, 3: 12, 4: 16}   # 2 to 6 um in 4 to 8 fingers stops the kit at ss
SIGN_SWITCH = (8.8, 0.15, 16)

JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

PINS = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clka"), ("ipin", "clkb"),
        ("opin", "outpa"), ("opin", "outna"), ("opin", "outpb"), ("opin", "outnb"),
        ("ipin", "trima[5:0]"), ("ipin", "trimb[5:0]"), ("iopin", "vdd"), ("iopin", "vss")]

lines = []


# ==============================================================================
# Drawing
# ==============================================================================

def label(x, y, net, flip):
    label.count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label.count} lab={net}}}")


label.count = 0


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def device(kind, x, y, name, drain, gate, source, body, size, mult=1, note=None):
    width, length, fingers = SIZE[size] if isinstance(size, str) else size
    lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf={fingers} mult={mult} "
                 f"{JUNCTIONS} model={kind} spiceprefix=X}}")
    upper, lower = (drain, source) if kind.startswith("nfet") else (source, drain)
    label(x + 20, y - 30, upper, 1)
    label(x - 20, y, gate, 0)
    label(x + 20, y + 30, lower, 1)
    label(x + 20, y, body, 1)
    if note:
        text(x + 60, y - 20, note)


def resistor(x, y, name, top, bottom, body, width, length, note=None):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} model=res_high_po "
                 f"spiceprefix=X mult=1}}")
    label(x, y - 30, top, 1)
    label(x, y + 30, bottom, 1)
    label(x - 20, y, body, 0)
    if note:
        text(x + 60, y - 20, note)


# ==============================================================================
# One comparator
# ==============================================================================

def comparator(side, x0):
    upper = side.upper()
    clock, tail = f"clk{side}", f"tail_{side}"
    drain_p, drain_n, latch_p, latch_n = (f"{node}_{side}" for node in ("drain_p", "drain_n", "latch_p", "latch_n"))
    bias = f"bias_{side}"
    first = side == "a"
    text(x0, -700, f"comparator {upper}")

    # latch core
    device("nfet_01v8", x0 + 300, 400, f"M{upper}tail", tail, clock, "vss", "vss", "tail",
           note="tail switch, 1.7 ns decision at ss" if first else None)
    device("nfet_01v8", x0 + 100, 250, f"M{upper}inp", drain_p, "inp", tail, "vss", "pair",
           note="W*L = 2.8 um2, 2.5 mV threshold sigma per device" if first else None)
    device("nfet_01v8", x0 + 500, 250, f"M{upper}inn", drain_n, "inn", tail, "vss", "pair")
    device("nfet_01v8", x0 + 100, 100, f"M{upper}xnp", latch_p, latch_n, drain_p, "vss", "cross",
           note="long latch devices: at minimum length their mismatch doubles the offset" if first else None)
    device("nfet_01v8", x0 + 500, 100, f"M{upper}xnn", latch_n, latch_p, drain_n, "vss", "cross")
    device("pfet_01v8", x0 + 100, -50, f"M{upper}xpp", latch_p, latch_n, "vdd", "vdd", "cross")
    device("pfet_01v8", x0 + 500, -50, f"M{upper}xpn", latch_n, latch_p, "vdd", "vdd", "cross")
    for index, node in enumerate((latch_p, latch_n, drain_p, drain_n)):
        device("pfet_01v8", x0 + 100 + 150 * index, -200, f"M{upper}rst{index}", node, clock, "vdd", "vdd", "reset")

    # output inverters
    for index, (node, output) in enumerate(((latch_p, f"outp{side}"), (latch_n, f"outn{side}"))):
        device("pfet_01v8", x0 + 800 + 200 * index, -50, f"M{upper}op{index}", output, node, "vdd", "vdd", "out_p",
               note="weak pull-up puts the trip at 0.60 to 0.64 V, so a common dip of both latch nodes does not count"
               if first and index == 0 else None)
        device("nfet_01v8", x0 + 800 + 200 * index, 100, f"M{upper}on{index}", output, node, "vss", "vss", "out_n")

    # trim reference
    resistor(x0 + 1300, -100, f"R{upper}bias", "vdd", bias, "vss", 0.35, BIAS_LENGTH,
             note="sets the unit current and so the trim step, 0.5 mV at ss" if first else None)
    device("nfet_01v8", x0 + 1300, 100, f"M{upper}diode", bias, bias, "vss", "vss", "unit", mult=DIODE_UNITS,
           note="eight trim units, so a unit carries one eighth" if first else None)
    device("nfet_01v8", x0 + 1300, 250, f"M{upper}decap", "vss", bias, "vss", "vss", "decap",
           note="holds bias against the kick of the falling drains" if first else None)

    # code inverters
    code = [f"trim{side}[{bit}]" for bit in range(6)]
    code_bar = [f"trim_bar_{side}_{bit}" for bit in range(6)]
    for bit in range(6):
        y = 600 + 250 * bit
        device("pfet_01v8", x0 + 100, y, f"M{upper}bp{bit}", code_bar[bit], code[bit], "vdd", "vdd", (0.55, 0.15, 1))
        device("nfet_01v8", x0 + 100, y + 130, f"M{upper}bn{bit}", code_bar[bit], code[bit], "vss", "vss",
               (0.55, 0.15, 1))

    # trim bank, sign and magnitude
    # Rail n sinks two units for each code above 32 and rail p two for each
    # code below, so the bank draws no trim current at code 32. Bit 5 picks the
    # rail through its sign switch, and the units return to vss, because on
    # the tail their charge swamped the trim current at ff.
    for rail, xs, drain, sign, pick in (("p", 400, drain_p, code_bar[5], code_bar),
                                         ("n", 1000, drain_n, code[5], code)):
        middle = f"trim_mid_{rail}_{side}"
        first_rail = first and rail == "p"
        device("nfet_01v8", x0 + xs, 2100, f"M{upper}g{rail}", middle, sign, "vss", "vss", SIGN_SWITCH,
               note="sign switch, shared by the rail's bits" if first_rail else None)
        for bit in range(5):
            source = f"trim_src_{rail}_{side}_{bit}"
            y = 600 + 250 * bit
            notes = {0: "units stay on both sides at every code, so the node load does not move with the code",
                     1: "two units a step through the kit's mult, whose mismatch sigma falls as 1/sqrt(mult)",
                     2: "L = 4 um for 4.5 mV threshold sigma, so the carry steps stay monotonic"}
            device("nfet_01v8", x0 + xs, y, f"M{upper}u{rail}{bit}", drain, bias, source, "vss", "unit",
                   mult=2 ** (bit + 1), note=notes.get(bit) if first_rail else None)
            device("nfet_01v8", x0 + xs, y + 130, f"M{upper}s{rail}{bit}", source, pick[bit], middle, "vss",
                   (round(0.55 * SWITCH_FINGERS[bit], 2), 0.15, SWITCH_FINGERS[bit]),
                   note="an idle unit's source floats near bias less a threshold and has no path back to bias, "
                        "because a parked source let a falling drain pull a unit current out of it"
                   if first_rail and bit == 0
                   else None)

        # two more units on each rail: switched on rail p for code 31 and below,
        # always idle on rail n so both drains carry the same load
        source = f"trim_src_{rail}_{side}_x"
        device("nfet_01v8", x0 + xs, 1850, f"M{upper}u{rail}x", drain, bias, source, "vss", "unit", mult=2)
        if rail == "p":
            device("nfet_01v8", x0 + xs, 1980, f"M{upper}s{rail}x", source, sign, "vss", "vss",
                   (1.1, 0.15, 2))


# ==============================================================================
# Schematic
# ==============================================================================

if __name__ == "__main__":
    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
              "T {comppair.sch  generated by comppair_sch.py, do not edit} -400 -900 0 0 0.3 0.3 {}"]
    for index, (kind, name) in enumerate(PINS):
        lines.append(f"C {{{kind}.sym}} -400 {-600 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    comparator("a", 0)
    comparator("b", 2600)
    print("\n".join(header + lines))
