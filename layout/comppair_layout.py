#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comppair_layout.py  Magic script of the comparator pair
# ------------------------------------------------------------------------------

import sys

# ==============================================================================
# Rules and pitches (nm)
# ==============================================================================
# Device geometry follows the kit's own generators: 0.17 um contacts 0.06 um
# from the gate, so a shared column is 0.29 um wide.

GRID         = 5
CONTACT      = 170
GATE_GAP     = 60
COLUMN       = 290
ENDCAP       = 130
PAD          = 330
PAD_GAP      = 220
PAD_LIFT     = 155
CONTACT_LIFT = 235
PAD_TOP      = CONTACT_LIFT + CONTACT + 30
SEGMENT_GAP  = 400
TRACK        = 500       # metal 2 track pitch
TRACK_WIDTH  = 260
MARGIN       = 600       # row edge to the nearest track
TRUNK_WIDTH  = 330
VIA1         = 260
VIA2         = 280
TAP_HEIGHT   = 410

STRIPE_WIDTH  = 500      # trim unit W, the 4 um channel along y
STRIPE_PITCH  = 800
STRIPE_LENGTH = 4000
DRAIN_EXTENT  = 290
BAR_GAP       = 1100     # stripe gap that holds a bias bar contact

RES_SEGMENTS = 20        # res_high_po: Magic adds 0.16 um to each body, so
RES_BODY     = 67340     # twenty bodies of 67.34 um give 1350 um in series
RES_WIDTH    = 350
RES_HEAD     = 2160
RES_PITCH    = 830

HALF_WIDTH   = 62000     # comparator axis to the edge of its p+ ring

shapes = []
labels = []


# ==============================================================================
# Painting
# ==============================================================================
# Every comparator is drawn about its own axis. Its left half carries the p
# nets, and the right half is the same drawing mirrored with every p net
# named n, so the two nets of each matched pair have the same shapes.

frame = {"offset": 0, "sign": 1, "swap": False, "side": "b"}


SWAP = {"drain_p": "drain_n", "latch_p": "latch_n", "outp": "outn", "inp": "inn"}
SWAP |= {v: k for k, v in SWAP.items()}
SWAP |= {"mid_p": "mid_n", "mid_n": "mid_p", "src_px": "src_nx"}
for _bit in range(6):
    SWAP |= {f"src_p{_bit}": f"src_n{_bit}", f"src_n{_bit}": f"src_p{_bit}",
             f"trim{_bit}": f"bar{_bit}", f"bar{_bit}": f"trim{_bit}"}


def net(name):
    """Cell net of a logical name in the present frame."""
    if frame["swap"]:
        name = SWAP.get(name, name)
    side = frame["side"]
    if name in ("drain_p", "drain_n", "latch_p", "latch_n", "tail", "bias"):
        return f"{name}_{side}"
    if name in ("outp", "outn", "clk"):
        return f"{name}{side}"
    if name.startswith("trim"):
        return f"trim{side}[{name[4:]}]"
    if name.startswith("bar"):
        return f"trim_bar_{side}_{name[3:]}"
    if name.startswith("src_"):
        return f"trim_src_{name[4]}_{side}_{name[5:]}"
    if name.startswith("mid_"):
        return f"trim_mid_{name[4]}_{side}"
    return name


def rect(layer, x0, y0, x1, y1):
    x0, x1 = frame["offset"] + frame["sign"] * x0, frame["offset"] + frame["sign"] * x1
    shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(name, layer, x, y):
    labels.append((net(name), layer, frame["offset"] + frame["sign"] * x, y))


def via1(x, y):
    rect("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    rect("metal1", x - VIA1 // 2, y - VIA1 // 2 - 30, x + VIA1 // 2, y + VIA1 // 2 + 30)
    rect("metal2", x - VIA1 // 2 - 30, y - VIA1 // 2, x + VIA1 // 2 + 30, y + VIA1 // 2)


def via2(x, y):
    rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    rect("metal2", x - VIA2 // 2 - 45, y - VIA2 // 2, x + VIA2 // 2 + 45, y + VIA2 // 2)
    rect("metal3", x - TRUNK_WIDTH // 2, y - TRUNK_WIDTH // 2, x + TRUNK_WIDTH // 2, y + TRUNK_WIDTH // 2)


def track(x0, x1, y, width=TRACK_WIDTH):
    rect("metal2", min(x0, x1) - 200, y - width // 2, max(x0, x1) + 200, y + width // 2)


def stub(x, y_pin, y_track):
    """Metal 1 from a pin to a metal 2 track, with its via."""
    rect("metal1", x - 115, min(y_pin, y_track), x + 115, max(y_pin, y_track))
    via1(x, y_track)


def trunk(x, y0, y1):
    """Metal 3 between two tracks of one net, with a via on each."""
    rect("metal3", x - TRUNK_WIDTH // 2, min(y0, y1) - TRUNK_WIDTH // 2, x + TRUNK_WIDTH // 2,
         max(y0, y1) + TRUNK_WIDTH // 2)
    via2(x, y0)
    via2(x, y1)


def tap_strip(kind, x0, x1, y_top, inset=120):
    """Substrate or well tap strapped in metal 1, contacts along its length."""
    tap, contact = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
    y0 = y_top - TAP_HEIGHT
    rect(tap, x0, y0, x1, y_top)
    rect(contact, x0 + inset, y0 + 120, x1 - inset, y_top - 120)
    rect("locali", x0 + inset - 80, y0 + 120, x1 - inset + 80, y_top - 120)
    rect("viali", x0 + inset, y0 + 120, x1 - inset, y_top - 120)
    rect("metal1", x0 + 90, y0 + 60, x1 - 90, y_top - 60)


def ring(kind, x0, y0, x1, y1, middle=None):
    """Tap ring on the rectangle, and a middle side at x = middle if given.

    The sides hold their contacts clear of the top and bottom strips, whose
    contacts run the full width.
    """
    tap_strip(kind, x0, x1, y1)
    tap_strip(kind, x0, x1, y0 + TAP_HEIGHT)
    tap, contact = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
    sides = [x0, x1 - TAP_HEIGHT] + ([middle - TAP_HEIGHT // 2] if middle is not None else [])
    for x in sides:
        c0, c1 = y0 + 2 * TAP_HEIGHT + 100, y1 - 2 * TAP_HEIGHT - 100
        rect(tap, x, y0, x + TAP_HEIGHT, y1)
        rect(contact, x + 120, c0, x + TAP_HEIGHT - 120, c1)
        rect("locali", x + 120, c0 - 80, x + TAP_HEIGHT - 120, c1 + 80)
        rect("viali", x + 120, c0, x + TAP_HEIGHT - 120, c1)
        rect("metal1", x + 60, y0 + 90, x + TAP_HEIGHT - 60, y1 - 90)


# ==============================================================================
# Device strips
# ==============================================================================
# A strip is one diffusion, written as columns (nets) and fingers (gate net,
# length) in turn. Fingers with one gate net in a row share a poly bar with one
# contact above the diffusion. Columns are metal 1 over the diffusion.

def groups(fingers):
    found = []
    for index, (gate, _) in enumerate(fingers):
        if found and found[-1][0] == gate:
            found[-1][1].append(index)
        else:
            found.append((gate, [index]))
    return found


def widths(items):
    fingers = items[1::2]
    result = [COLUMN] * len(items[0::2])
    for (_, left), (_, right) in zip(groups(fingers), groups(fingers)[1:]):
        reach = sum(max(0, (PAD - sum(fingers[i][1] for i in g) - COLUMN * (len(g) - 1)) // 2)
                    for g in (left, right))
        result[right[0]] = max(COLUMN, PAD_GAP + reach)
    return result


def length(items):
    return sum(widths(items)) + sum(f[1] for f in items[1::2])


def strip(kind, x, y_top, width, items):
    """Draws the strip from x with its diffusion top at y_top; returns its pins.

    Columns are (net, x, bottom of the diffusion), pads (net, x, top of pad).
    """
    diff, contact = ("ndiff", "ndiffc") if kind == "n" else ("pdiff", "pdiffc")
    y0, y1 = y_top - width, y_top
    columns, fingers = items[0::2], items[1::2]
    rect(diff, x, y0, x + length(items), y1)
    cols, gates, pads = [], [], []
    for index, (name, w) in enumerate(zip(columns, widths(items))):
        if index == 0:
            centre = x + GATE_GAP + CONTACT // 2
        elif index == len(columns) - 1:
            centre = x + w - GATE_GAP - CONTACT // 2
        else:
            centre = x + w // 2
        c0, c1 = centre - CONTACT // 2, centre + CONTACT // 2
        rect(contact, c0, y0 + GATE_GAP, c1, y1 - GATE_GAP)
        rect("locali", c0, y0 + GATE_GAP - 80, c1, y1 - GATE_GAP + 80)
        rect("viali", c0, y0 + GATE_GAP, c1, y1 - GATE_GAP)
        rect("metal1", c0 - 30, y0, c1 + 30, y1)
        cols.append((name, centre, y0))
        x += w
        if index < len(fingers):
            gates.append((x, x + fingers[index][1]))
            x += fingers[index][1]
    for gate, members in groups(fingers):
        left, right = gates[members[0]][0], gates[members[-1]][1]
        for g0, g1 in (gates[i] for i in members):
            rect("poly", g0, y0 - ENDCAP, g1, y1 + PAD_LIFT)
        reach = max(0, (PAD - (right - left)) // 2)
        centre = (left + right) // 2
        rect("poly", left - reach, y1 + PAD_LIFT, right + reach, y1 + PAD_LIFT + PAD)
        p0, p1 = y1 + CONTACT_LIFT, y1 + CONTACT_LIFT + CONTACT
        rect("polycont", centre - CONTACT // 2, p0, centre + CONTACT // 2, p1)
        rect("locali", centre - CONTACT // 2 - 80, p0, centre + CONTACT // 2 + 80, p1)
        rect("viali", centre - CONTACT // 2, p0, centre + CONTACT // 2, p1)
        rect("metal1", centre - CONTACT // 2 - 60, p0 - 30, centre + CONTACT // 2 + 60, p1 + 30)
        pads.append((gate, centre, p1 + 30))

        # a dummy pair's gate pad reaches down to the column between its fingers
        if all(items[2 * i] == gate and items[2 * i + 2] == gate for i in members):
            middle = next(c for c in cols if abs(c[1] - centre) < COLUMN)
            rect("metal1", middle[1] - 115, y1 - 100, middle[1] + 115, p0)
    return cols, pads


def pin(pins, name, index=0):
    return [p for p in pins if p[0] == name][index]


# ==============================================================================
# Comparator core
# ==============================================================================
# Rows top down: PMOS latch, resets and output pull-ups inside an n-well ring;
# NMOS latch and output pull-downs; input pair; tail. Pads face up and
# columns down, so each channel holds an upper band of tracks for the columns
# of the row above and a lower band for the pads of the row below, and a stub
# never passes a stub of the other row.

L_OUT_P, L_OUT_N, L_CROSS, L_RESET, L_PAIR, L_TAIL = 400, 150, 300, 150, 350, 150

# two real dummies at each row end, tied to the supply or to the tail
P1 = ["vdd", ("vdd", L_OUT_P), "vdd", ("vdd", L_OUT_P), "vdd", ("latch_p", L_OUT_P), "outp"]
P2 = ["drain_p", ("clk", L_RESET), "vdd", ("clk", L_RESET), "latch_p"]
P3 = ["latch_p", ("latch_n", L_CROSS), "vdd", ("latch_p", L_CROSS), "latch_n"]
N1 = ["vss", ("vss", L_OUT_N), "vss", ("vss", L_OUT_N), "vss", ("latch_p", L_OUT_N), "outp"]
N2 = ["drain_p", ("latch_n", L_CROSS), "latch_p"]
PAIR = (["tail", ("tail", L_PAIR), "tail", ("tail", L_PAIR), "tail",
         ("inp", L_PAIR), "drain_p", ("inp", L_PAIR), "tail", ("inp", L_PAIR), "drain_p", ("inp", L_PAIR), "tail",
         ("inn", L_PAIR), "drain_n", ("inn", L_PAIR), "tail", ("inn", L_PAIR), "drain_n", ("inn", L_PAIR), "tail",
         ("tail", L_PAIR), "tail", ("tail", L_PAIR), "tail"])
TAIL = ["vss", ("clk", L_TAIL), "tail", ("clk", L_TAIL), "vss"]

# trunk x in the left half, mirrored on the right. The clock owns the axis,
# the latch trunks sit nearest it because their tracks cross it, and every
# other trunk keeps 0.3 um or more of metal 3 spacing from its neighbours.
X_LATCH  = -1000
X_TAIL   = -1700
X_DRAIN  = -2600     # between the reset drain column and the pair's drains
X_INPUT  = -3400
X_OUT    = -4300     # over the output inverter columns

# y of the pair's top edge, the input buses and the supply strap
TOP       = 6000
INPUT_P   = 4200
INPUT_N   = 3000
VDD_STRAP = 1800
RING_TOP  = 1000


def mirrored(draw):
    """Runs a left-half drawing, then again mirrored with its nets swapped."""
    results = [draw()]
    frame.update(sign=-1, swap=True)
    results.append(draw())
    frame.update(sign=1, swap=False)
    return results


def core():
    """Draws the core; returns the y under its last track and the drain trunk's y."""

    # ----------------------------------------------------------------------
    # Channel A: clock, the two latch nets crossing the axis between vdd
    # shields, so that each has one shield beside it
    # ----------------------------------------------------------------------
    well_top = 0
    a_clk, a_shield, a_latch_p, a_latch_n, a_floor = (well_top - TAP_HEIGHT - MARGIN - TRACK * k for k in range(5))

    p_top = a_floor - MARGIN - PAD_TOP
    l3 = length(P3)
    cols3, pads3 = strip("p", -l3 // 2, p_top, 2000, P3)

    def pmos_half():
        x2 = -l3 // 2 - SEGMENT_GAP - length(P2)
        x1 = x2 - SEGMENT_GAP - length(P1)
        return strip("p", x2, p_top, 840, P2), strip("p", x1, p_top, 1100, P1)
    (p2, p1), _ = mirrored(pmos_half)
    p_bottom = p_top - 2000

    gate_p1 = pin(p1[1], "latch_p")
    gate_p3p, gate_p3n = pin(pads3, "latch_p"), pin(pads3, "latch_n")
    track(gate_p1[1], gate_p3p[1], a_latch_p)
    track(gate_p3n[1], -gate_p1[1], a_latch_n)
    stub(gate_p1[1], gate_p1[2], a_latch_p)
    stub(gate_p3p[1], gate_p3p[2], a_latch_p)
    stub(-gate_p1[1], gate_p1[2], a_latch_n)
    stub(gate_p3n[1], gate_p3n[2], a_latch_n)

    clock = pin(p2[1], "clk")
    track(clock[1], -clock[1], a_clk)
    stub(clock[1], clock[2], a_clk)
    stub(-clock[1], clock[2], a_clk)

    # ----------------------------------------------------------------------
    # Channel B: PMOS columns, the n-well ring, then the NMOS pads
    # ----------------------------------------------------------------------
    b_vdd, b_out, b_drain, b_latch = (p_bottom - MARGIN - TRACK * k for k in range(4))
    well_bottom = b_latch - MARGIN - TAP_HEIGHT
    guard_top = well_bottom - 500
    b_latch_n, b_latch_p = guard_top - TAP_HEIGHT - MARGIN, guard_top - TAP_HEIGHT - MARGIN - TRACK
    n_top = b_latch_p - MARGIN - PAD_TOP

    def channel_b():
        for name, x, bottom in p1[0] + p2[0]:
            if name == "vdd":
                stub(x, bottom, b_vdd)
        out, drain, latch, own = pin(p1[0], "outp"), pin(p2[0], "drain_p"), pin(p2[0], "latch_p"), pin(cols3, "latch_p")
        track(out[1], X_OUT, b_out)
        stub(out[1], out[2], b_out)
        track(drain[1], X_DRAIN, b_drain)
        stub(drain[1], drain[2], b_drain)
        track(X_LATCH, own[1], b_latch)
        stub(latch[1], latch[2], b_latch)
        stub(own[1], own[2], b_latch)
        label("drain_p", "metal2", drain[1], b_drain)
        label("latch_p", "metal2", own[1], b_latch)
    mirrored(channel_b)
    stub(0, pin(cols3, "vdd")[2], b_vdd)

    # n-well ring round the PMOS row and channel A; vdd joins it on metal 2
    well_x = pin(p1[0], "vdd")[1] - 1200
    ring("n", well_x, well_bottom, -well_x, well_top)
    rect("nwell", well_x - 200, well_bottom - 200, -well_x + 200, well_top + 200)
    track(well_x + TAP_HEIGHT // 2, -well_x - TAP_HEIGHT // 2, b_vdd)
    for y in (a_shield, a_floor):
        track(well_x + TAP_HEIGHT // 2, -well_x - TAP_HEIGHT // 2, y, 200)
    for x in (well_x + TAP_HEIGHT // 2, -well_x - TAP_HEIGHT // 2):
        via1(x, b_vdd)
        via1(x, a_shield)
        via1(x, a_floor)
        trunk(x, b_vdd, VDD_STRAP)
    label("vdd", "metal2", 0, b_vdd)

    # NMOS row, N2 under P2 so that the drain stubs stay short
    def nmos_half():
        x2 = -l3 // 2 - 1100
        x1 = x2 - SEGMENT_GAP - length(N1)
        return strip("n", x2, n_top, 2000, N2), strip("n", x1, n_top, 4000, N1)
    (n2, n1), _ = mirrored(nmos_half)
    n_bottom = n_top - 4000

    gate_n1, gate_n2 = pin(n1[1], "latch_p"), pin(n2[1], "latch_n")
    track(min(gate_n1[1], X_LATCH), -gate_n2[1], b_latch_p)
    track(gate_n2[1], max(-gate_n1[1], -X_LATCH), b_latch_n)
    stub(gate_n1[1], gate_n1[2], b_latch_p)
    stub(-gate_n2[1], gate_n2[2], b_latch_p)
    stub(gate_n2[1], gate_n2[2], b_latch_n)
    stub(-gate_n1[1], gate_n1[2], b_latch_n)

    # ----------------------------------------------------------------------
    # Channel C: NMOS columns, then the input pads
    # ----------------------------------------------------------------------
    c_vss, c_out, c_drain, c_latch, c_input = (n_bottom - MARGIN - TRACK * k for k in range(5))
    pair_top = c_input - MARGIN - PAD_TOP
    lp = length(PAIR)
    pair_cols, pair_pads = strip("n", -lp // 2, pair_top, 2000, PAIR)
    pair_bottom = pair_top - 2000
    d_drain, d_tail, d_shield, d_clk = (pair_bottom - MARGIN - TRACK * k for k in range(4))

    def channel_c():
        for name, x, bottom in n1[0]:
            if name == "vss":
                stub(x, bottom, c_vss)
        out, drain, latch = pin(n1[0], "outp"), pin(n2[0], "drain_p"), pin(n2[0], "latch_p")
        track(out[1], X_OUT, c_out)
        stub(out[1], out[2], c_out)
        track(drain[1], X_DRAIN, c_drain)
        stub(drain[1], drain[2], c_drain)
        track(latch[1], X_LATCH, c_latch)
        stub(latch[1], latch[2], c_latch)

        # latch, output and input trunks
        rect("metal3", X_LATCH - TRUNK_WIDTH // 2, c_latch - TRUNK_WIDTH // 2, X_LATCH + TRUNK_WIDTH // 2,
             a_latch_p + TRUNK_WIDTH // 2)
        for y in (a_latch_n if frame["swap"] else a_latch_p, b_latch, b_latch_n if frame["swap"] else b_latch_p, c_latch):
            via2(X_LATCH, y)
        trunk(X_OUT, b_out, c_out)
        rect("metal3", X_OUT - TRUNK_WIDTH // 2, c_out, X_OUT + TRUNK_WIDTH // 2, TOP)
        label("outp", "metal3", X_OUT, TOP - 200)

        # both input trunks reach the upper bus, so they have one length
        pad = pin(pair_pads, "inp")
        track(pad[1], X_INPUT, c_input)
        stub(pad[1], pad[2], c_input)
        rect("metal3", X_INPUT - TRUNK_WIDTH // 2, c_input - TRUNK_WIDTH // 2, X_INPUT + TRUNK_WIDTH // 2,
             INPUT_P + TRUNK_WIDTH // 2)
        via2(X_INPUT, c_input)
        via2(X_INPUT, INPUT_P if not frame["swap"] else INPUT_N)

        # drains of the pair, joined by the drain trunk
        xs = [x for name, x, _ in pair_cols if name == "drain_p"]
        track(X_DRAIN, max(xs), d_drain)
        for x in xs:
            stub(x, pair_bottom, d_drain)
        via2(X_DRAIN, c_drain)
        via2(X_DRAIN, d_drain)
    mirrored(channel_c)
    track(pin(n1[0], "vss")[1], -pin(n1[0], "vss")[1], c_vss)

    # ----------------------------------------------------------------------
    # Channel D: pair drains and tail, vss shield, clock of the tail row
    # ----------------------------------------------------------------------
    tails = [x for name, x, _ in pair_cols if name == "tail"]
    track(min(tails), max(tails), d_tail)
    for x in tails:
        stub(x, pair_bottom, d_tail)
    track(min(tails), max(tails), d_shield, 200)
    label("tail", "metal2", 0, d_tail)

    tail_top = d_clk - MARGIN - PAD_TOP
    lt = length(TAIL)
    tail_cols, tail_pads = strip("n", -lt // 2, tail_top, 2000, TAIL)
    track(-300, 300, d_clk)
    stub(0, tail_pads[0][2], d_clk)

    # clock trunk on the axis, from the top edge to the tail row
    rect("metal3", -TRUNK_WIDTH // 2, d_clk - TRUNK_WIDTH // 2, TRUNK_WIDTH // 2, TOP)
    via2(0, a_clk)
    via2(0, d_clk)
    label("clk", "metal3", 0, TOP - 200)

    # ----------------------------------------------------------------------
    # Channel E: tail row columns; the tail joins on two mirrored trunks
    # ----------------------------------------------------------------------
    tail_bottom = tail_top - 2000
    e_vss, e_tail = tail_bottom - MARGIN, tail_bottom - MARGIN - TRACK
    for name, x, bottom in tail_cols:
        stub(x, bottom, e_vss if name == "vss" else e_tail)
    track(X_TAIL, -X_TAIL, e_tail)
    mirrored(lambda: trunk(X_TAIL, d_tail, e_tail))

    # p+ ring round the NMOS rows; its bottom is the tap over the bank
    guard_x = well_x - 400
    guard_bottom = e_tail - MARGIN
    ring("p", guard_x, guard_bottom - TAP_HEIGHT, -guard_x, guard_top)
    for y in (c_vss, d_shield, e_vss):
        track(guard_x + TAP_HEIGHT // 2, -guard_x - TAP_HEIGHT // 2, y, 200 if y != c_vss else TRACK_WIDTH)
        for x in (guard_x + TAP_HEIGHT // 2, -guard_x - TAP_HEIGHT // 2):
            via1(x, y)
    return guard_bottom, b_drain


def draw_comparator(side, offset):
    frame.update(offset=offset, sign=1, swap=False, side=side)
    bottom, drain_top = core()
    return bank(bottom, drain_top)


# ==============================================================================
# Trim bank
# ==============================================================================
# One row of vertical unit stripes under one bias bar: rail p on the left,
# rail n mirrored on the right, and four diode stripes beyond each rail, so
# the mirror's diode is drawn exactly like its units. Bar contacts sit at the
# axis and at both ends, between dummy stripes whose gate, drain and source
# are all bias, which LVS drops.

FINGERS = {0: 2, 1: 2, 2: 3, 3: 12, 4: 16}    # as the schematic
SIGN_FINGERS = 16

# stripe k of a rail (1 to 64) takes its weight from the lowest set bit of k:
# bit 4 the odd places, bit 3 every fourth and so on, and the two extra units
# places 32 and 64, so every weight is spread along its rail
ORDER = [{0: 4, 1: 3, 2: 2, 3: 1, 4: 0}.get((k & -k).bit_length() - 1, 5) for k in range(1, 65)]

SOURCE_X   = {b: -HALF_WIDTH + 2400 + 700 * b for b in range(6)}
INVERTER_X = {f"{kind}{b}": -3900 + 1300 * b + (650 if kind == "bar" else 0) for b in range(6)
              for kind in ("trim", "bar")}
BIAS_X     = -30000
SUPPLY_X   = -HALF_WIDTH + 1400


def switch_items(bit):
    """Rail p's switch strip of a bit; bit 5 is the extra units."""
    if bit == 5:
        return ["vss", ("bar5", 150), "src_px", ("bar5", 150), "vss"]
    items = ["mid_p"]
    for index in range(FINGERS[bit]):
        items += [(f"bar{bit}", 150), f"src_p{bit}" if index % 2 == 0 else "mid_p"]
    return items


def sign_items():
    items = ["vss"]
    for index in range(SIGN_FINGERS):
        items += [("bar5", 150), "mid_p" if index % 2 == 0 else "vss"]
    return items


def bank(y, drain_top):
    """Draws the bank, its switches and bias under y; returns the lowest y."""
    tap_strip("p", -HALF_WIDTH, HALF_WIDTH, y, inset=600)
    y1 = y - TAP_HEIGHT - 1200
    bar_top = y1 - DRAIN_EXTENT
    bar_bottom = bar_top - STRIPE_LENGTH
    y0 = bar_bottom - DRAIN_EXTENT
    bar_y = (bar_top + bar_bottom) // 2
    drain_y = bar_top + GATE_GAP + CONTACT // 2
    source_y = bar_bottom - GATE_GAP - CONTACT // 2

    def contact(layer, x, yy, wide):
        c = CONTACT // 2
        rect(layer, x - c, yy - c, x + c, yy + c)
        if wide:
            rect("locali", x - c - 80, yy - c, x + c + 80, yy + c)
        else:
            rect("locali", x - c, yy - c - 80, x + c, yy + c + 80)
        rect("viali", x - c, yy - c, x + c, yy + c)
        rect("metal1", x - c - 30, yy - c - 60, x + c + 30, yy + c + 60)

    # stripes of the left half from the axis out: dummies, rail, diode, dummies
    first = -BAR_GAP // 2 - STRIPE_WIDTH
    xs = [first - STRIPE_PITCH * k for k in range(2 + 64 + 4 + 2)]
    inner, rail, diode, outer = xs[:2], xs[2:66], xs[66:70], xs[70:]
    end = outer[-1] - BAR_GAP // 2
    rect("poly", end - 300, bar_bottom, -end + 300, bar_top)
    contact("polycont", 0, bar_y, False)

    def half():
        for x in xs:
            rect("ndiff", x, y0, x + STRIPE_WIDTH, y1)
            contact("ndiffc", x + STRIPE_WIDTH // 2, drain_y, True)
            contact("ndiffc", x + STRIPE_WIDTH // 2, source_y, True)
        contact("polycont", end, bar_y, False)

        # dummies: drain, source and bar contact joined in metal 1
        for group, x_bar in ((inner, 0), (outer, end)):
            centres = [x + STRIPE_WIDTH // 2 for x in group] + [x_bar]
            rect("metal1", min(centres) - 115, source_y - 145, max(centres) + 115, drain_y + 145)

        # diode drains to the end contact; sources reach the p+ ring on metal 2
        centres = [x + STRIPE_WIDTH // 2 for x in diode]
        rect("metal1", end, drain_y - 145, max(centres) + 115, drain_y + 145)
        rect("metal1", min(centres) - 115, source_y - 145, max(centres) + 115, source_y + 145)

        # drain bus of the rail, joined to the drain trunk at its inner end
        centres = [x + STRIPE_WIDTH // 2 for x in rail]
        rect("metal1", min(centres) - 115, drain_y - 145, max(centres) + 115, y1)
        via1(max(centres), drain_y)
        track(max(centres), X_DRAIN, drain_y)
        rect("metal3", X_DRAIN - TRUNK_WIDTH // 2, drain_y - TRUNK_WIDTH // 2, X_DRAIN + TRUNK_WIDTH // 2,
             drain_top + TRUNK_WIDTH // 2)
        via2(X_DRAIN, drain_y)
        via2(X_DRAIN, drain_top)
        label("drain_p", "metal1", centres[30], drain_y)
    mirrored(half)
    label("bias", "metal1", 0, bar_y)

    # ----------------------------------------------------------------------
    # Source tracks under each rail
    # ----------------------------------------------------------------------
    u = [y0 - MARGIN - TRACK * k for k in range(6)]

    def sources():
        for k, bit in enumerate(ORDER):
            stub(rail[k] + STRIPE_WIDTH // 2, source_y, u[bit])
        for bit in range(6):
            xs_bit = [rail[k] + STRIPE_WIDTH // 2 for k, b in enumerate(ORDER) if b == bit]
            track(SOURCE_X[bit], max(xs_bit), u[bit])
        diode_x = diode[-1] + STRIPE_WIDTH // 2
        via1(diode_x, source_y)
        track(diode_x, -HALF_WIDTH + 100, source_y)
        via1(-HALF_WIDTH + 100, source_y)
    mirrored(sources)

    # ----------------------------------------------------------------------
    # Switch row: gate tracks above it, source and bias tracks below
    # ----------------------------------------------------------------------
    names = [f"bar{b}" for b in range(6)] + [f"trim{b}" for b in range(6)]
    g = {name: u[-1] - 2 * MARGIN - TRACK * k for k, name in enumerate(names)}
    switch_top = g[names[-1]] - MARGIN - PAD_TOP
    s = [switch_top - 550 - MARGIN - TRACK * k for k in range(8)]
    s_mid, s_bias = s[6], s[7]
    tap_top = s[-1] - MARGIN
    gate_pins = {}

    def switches():
        x = -6000
        strips = [sign_items()] + [switch_items(bit) for bit in range(6)]

        # rail n's extra units are never switched, and their sources float
        if frame["swap"]:
            strips = strips[:-1]
        columns = []
        for items in strips:
            x -= length(items)
            cols, pads = strip("n", x, switch_top, 550, items)
            x -= SEGMENT_GAP
            columns += cols
            for name, xc, top in pads:
                gate_pins.setdefault(SWAP[name] if frame["swap"] else name, []).append((frame["sign"] * xc, top))
        for name, xc, bottom in columns:
            if name == "vss":
                rect("metal1", xc - 115, tap_top - 100, xc + 115, bottom)
            elif name == "mid_p":
                stub(xc, bottom, s_mid)
            else:
                stub(xc, bottom, s[5 if name == "src_px" else int(name[5:])])
        track(min(x for n, x, _ in columns if n == "mid_p"), max(x for n, x, _ in columns if n == "mid_p"), s_mid)
        for bit in range(6):
            src = [xc for name, xc, _ in columns if name == (f"src_p{bit}" if bit < 5 else "src_px")]
            if src:
                track(SOURCE_X[bit], max(src), s[bit])
                trunk(SOURCE_X[bit], u[bit], s[bit])
    mirrored(switches)
    track(-HALF_WIDTH + 2000, HALF_WIDTH - 2000, s_bias)

    # inverters of the code bits on the axis, in the switch row
    inverter_n = [[f"bar{b}", (f"trim{b}", 150), "vss", (f"trim{b + 1}", 150), f"bar{b + 1}"] for b in (0, 2, 4)]
    x = -2155
    for items in inverter_n:
        cols, pads = strip("n", x, switch_top, 550, items)
        x += length(items) + SEGMENT_GAP
        for name, xc, bottom in cols:
            if name == "vss":
                rect("metal1", xc - 115, tap_top - 100, xc + 115, bottom)
            else:
                stub(xc, bottom, s[int(name[3:])])
                track(xc, INVERTER_X[name], s[int(name[3:])])
        for name, xc, top in pads:
            gate_pins.setdefault(name, []).append((xc, top))

    # gate tracks run the full width, drawn once without mirror
    for name in names:
        xs_pin = [x for x, _ in gate_pins[name]]
        for x, top in gate_pins[name]:
            stub(x, top, g[name])
        track(min(xs_pin + [INVERTER_X[name]]), max(xs_pin + [INVERTER_X[name]]), g[name])
        label(name, "metal2", xs_pin[0], g[name])

    # bias reaches the track under the switches at both ends of the bar
    def bias_drop():
        rect("metal1", end - 115, bar_y, end + 115, s_bias)
        via1(end, s_bias)
    mirrored(bias_drop)

    tap_strip("p", -HALF_WIDTH, HALF_WIDTH, tap_top, inset=600)
    return inverters_p(tap_top - TAP_HEIGHT, g, s, s_bias)


def inverters_p(y, g, s, s_bias):
    """PMOS halves of the code inverters in an n-well ring, then bias parts."""
    well_top = y - MARGIN
    t = {f"trim{b}": well_top - TAP_HEIGHT - MARGIN - TRACK * b for b in range(6)}
    p_top = t["trim5"] - MARGIN - PAD_TOP
    b = {f"bar{k}": p_top - 550 - MARGIN - TRACK * k for k in range(6)}
    vdd_y = b["bar5"] - TRACK
    well_bottom = vdd_y - MARGIN - TAP_HEIGHT
    ring("n", -7000, well_bottom, 7000, well_top)
    rect("nwell", -7200, well_bottom - 200, 7200, well_top + 200)

    items_all = [[f"bar{k}", (f"trim{k}", 150), "vdd", (f"trim{k + 1}", 150), f"bar{k + 1}"] for k in (0, 2, 4)]
    x = -2155
    for items in items_all:
        cols, pads = strip("p", x, p_top, 550, items)
        x += length(items) + SEGMENT_GAP
        for name, xc, bottom in cols:
            stub(xc, bottom, vdd_y if name == "vdd" else b[name])
            if name != "vdd":
                track(xc, INVERTER_X[name], b[name])
        for name, xc, top in pads:
            stub(xc, top, t[name])
            track(xc, INVERTER_X[name], t[name])
    track(-7000 + TAP_HEIGHT // 2, 7000 - TAP_HEIGHT // 2, vdd_y)
    for xx in (-7000 + TAP_HEIGHT // 2, 7000 - TAP_HEIGHT // 2):
        via1(xx, vdd_y)

    # code nets cross the bottom tap and the switch row on metal 3
    for k in range(6):
        trunk(INVERTER_X[f"trim{k}"], g[f"trim{k}"], t[f"trim{k}"])
        x_bar = INVERTER_X[f"bar{k}"]
        trunk(x_bar, g[f"bar{k}"], b[f"bar{k}"])
        via2(x_bar, s[k])

    # ----------------------------------------------------------------------
    # Bias resistor and decoupling
    # ----------------------------------------------------------------------
    res_top = well_bottom - 1500
    x0 = -(2 * RES_HEAD + RES_BODY) // 2
    for index in range(RES_SEGMENTS):
        yy = res_top - RES_PITCH * index
        b0, b1 = x0 + RES_HEAD, x0 + RES_HEAD + RES_BODY
        rect("xpolycontact", x0, yy - RES_WIDTH, b0, yy)
        rect("xpolycontact", b1, yy - RES_WIDTH, b1 + RES_HEAD, yy)
        rect("ppolyres", b0, yy - RES_WIDTH, b1, yy)
        for h0, h1 in ((x0, b0), (b1, b1 + RES_HEAD)):
            rect("viali", h0 + 85, yy - RES_WIDTH + 80, h1 - 85, yy - 80)
            rect("metal1", h0 + 25, yy - RES_WIDTH + 50, h1 - 25, yy - 50)
        if index + 1 < RES_SEGMENTS:
            h0 = b1 if index % 2 == 0 else x0
            rect("metal1", h0 + 25, yy - RES_PITCH - RES_WIDTH + 50, h0 + 525, yy - 50)
    res_bottom = res_top - RES_PITCH * (RES_SEGMENTS - 1) - RES_WIDTH

    # the first segment's free head takes vdd, the last one's gives bias
    head_x = x0 + RES_HEAD // 2
    track(head_x, SUPPLY_X, res_top - RES_WIDTH // 2)
    via1(head_x, res_top - RES_WIDTH // 2)
    bias_y = res_bottom + RES_WIDTH // 2
    track(head_x, BIAS_X, bias_y)
    via1(head_x, bias_y)
    trunk(BIAS_X, bias_y, s_bias)

    # vdd from the top strap down the outer edge to the inverters and resistor
    rect("metal3", SUPPLY_X - TRUNK_WIDTH // 2, res_top - RES_WIDTH // 2 - TRUNK_WIDTH // 2,
         SUPPLY_X + TRUNK_WIDTH // 2, VDD_STRAP + TRUNK_WIDTH // 2)
    for yy in (res_top - RES_WIDTH // 2, vdd_y, VDD_STRAP):
        via2(SUPPLY_X, yy)
    track(SUPPLY_X, -7000, vdd_y)

    # decoupling beside the resistor, gate on bias
    cap_items = ["vss", ("bias", 8000), "vss"]
    x_cap = -x0 + 3000
    cols, pads = strip("n", x_cap, res_top - 500, 8000, cap_items)
    cap_bottom = res_top - 500 - 8000
    tap_strip("p", x_cap - 200, x_cap + length(cap_items) + 200, cap_bottom - 300)
    for name, xc, bottom in cols:
        rect("metal1", xc - 115, cap_bottom - 300 - TAP_HEIGHT + 60, xc + 115, bottom)
    pad = pads[0]
    track(pad[1], BIAS_X, pad[2] + MARGIN)
    stub(pad[1], pad[2], pad[2] + MARGIN)
    via2(BIAS_X, pad[2] + MARGIN)
    rect("metal3", BIAS_X - TRUNK_WIDTH // 2, bias_y, BIAS_X + TRUNK_WIDTH // 2, pad[2] + MARGIN)
    lowest = min(res_bottom, cap_bottom - 300 - TAP_HEIGHT) - 1500
    rect("metal1", x_cap, lowest + 100, x_cap + 230, cap_bottom - 300 - 60)
    return lowest


# ==============================================================================
# Inputs and supplies shared by both comparators
# ==============================================================================

def shared(lowest):
    frame.update(offset=0, sign=1, swap=False, side="a")
    ring("p", -2 * HALF_WIDTH, lowest, 2 * HALF_WIDTH, RING_TOP, middle=0)
    label("vss", "metal1", -2 * HALF_WIDTH + TAP_HEIGHT // 2, lowest + 2000)
    reach = HALF_WIDTH + abs(X_INPUT) + 500
    for name, y in (("inp", INPUT_P), ("inn", INPUT_N)):
        track(-reach, reach, y)
        label(name, "metal2", 0, y)

    # vss over inp as far as the vdd strap is under inn, so the buses match
    shield = INPUT_P + INPUT_N - VDD_STRAP
    track(-reach, reach, shield)
    for x in (-reach, reach):
        via1(x, shield)
        rect("metal1", x - 115, RING_TOP - 300, x + 115, shield)
    track(-2 * HALF_WIDTH + 1400, 2 * HALF_WIDTH - 1400, VDD_STRAP)
    label("vdd", "metal2", 0, VDD_STRAP)


# ==============================================================================
# Magic script
# ==============================================================================

PORTS = (["inp", "inn", "clka", "clkb", "outpa", "outna", "outpb", "outnb"]
         + [f"trima[{k}]" for k in range(5, -1, -1)] + [f"trimb[{k}]" for k in range(5, -1, -1)]
         + ["vdd", "vss"])


def tcl(cell):
    out = ["drc off", "snap internal", f"file delete -force {cell}.mag", f"load {cell} -silent"]
    for layer, x0, y0, x1, y1 in shapes:
        out.append(f"box values {x0 // GRID} {y0 // GRID} {x1 // GRID} {y1 // GRID}")
        out.append(f"paint {layer}")
    done = set()
    for name, layer, x, y in labels:
        if (name, x, y) in done:
            continue
        out.append(f"box values {x // GRID} {y // GRID} {x // GRID} {y // GRID}")
        out.append(f"label {{{name}}} c {layer}")
        if name in PORTS and name not in done:
            out.append(f"port make {PORTS.index(name) + 1}")
        done |= {(name, x, y), name}
    out.append(f"save {cell}")
    out.append("quit -noprompt")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    draw_comparator("a", -HALF_WIDTH)
    lowest = draw_comparator("b", HALF_WIDTH)
    shared(lowest)
    sys.stdout.write(tcl(sys.argv[1] if len(sys.argv) > 1 else "comppair"))
