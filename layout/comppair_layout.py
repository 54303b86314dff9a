#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comppair_layout.py  types the Magic script of the comparator pair
# ------------------------------------------------------------------------------

import sys

# ==============================================================================
# Rules and pitches (nm)
# ==============================================================================
# Device geometry follows the kit's own generators: 0.17 um contacts 0.06 um
# from the gate, so a shared column is 0.29 um wide.

GRID          = 5        # Magic internal unit
CONTACT       = 170
GATE_GAP      = 60
COLUMN        = 290
ENDCAP        = 130
PAD           = 330      # poly pad around a 0.17 um poly contact
PAD_GAP       = 220      # poly spacing 0.21 um
PAD_LIFT      = 155      # diffusion top to poly pad
CONTACT_LIFT  = 235      # diffusion top to poly contact, pfet rule
SEGMENT_GAP   = 400
DUMMY_GAP     = 100
TAP_GAP       = 300
TAP_HEIGHT    = 410
TRACK_PITCH   = 500
TRACK_WIDTH   = 260
TRACK_MARGIN  = 600
TRUNK_PITCH   = 800
QUIET_GAP     = 1500     # extra room each side of an integrating node
QUIET_WIDTH   = 140
TRUNK_WIDTH   = 330
VIA1          = 260
VIA2          = 280
WELL_MARGIN   = 400

# trim unit stripes: W = 0.5 um across x, the 4 um channel along y
STRIPE_WIDTH  = 500
STRIPE_PITCH  = 800      # diffusion spacing 0.3 um
STRIPE_LENGTH = 4000
DRAIN_EXTENT  = 290      # 0.29 um past the gate, as in the schematic's ad
BAR_END       = 350      # dummy edge to the bias contact, clear of licon.14
BANK_GAP      = 2000

# res_high_po bias resistor: Magic extracts l as the body plus 0.16 um, so
# twenty bodies of 67.34 um give the schematic's 1350 um in series
RES_SEGMENTS  = 20
RES_BODY      = 67340
RES_WIDTH     = 350
RES_HEAD      = 2160
RES_PITCH     = 830

shapes = []
labels = []


# ==============================================================================
# Painting
# ==============================================================================

class Mirror:
    sign = 1


def rect(layer, x0, y0, x1, y1):
    if Mirror.sign < 0:
        x0, x1 = -x1, -x0
    shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(net, layer, x, y, port=False):
    if Mirror.sign < 0:
        x = -x
    labels.append((net, layer, x, y, port))


def via1(x, y):
    rect("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    rect("metal1", x - VIA1 // 2, y - VIA1 // 2 - 30, x + VIA1 // 2, y + VIA1 // 2 + 30)
    rect("metal2", x - VIA1 // 2 - 30, y - VIA1 // 2, x + VIA1 // 2 + 30, y + VIA1 // 2)


def via2(x, y):
    rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    rect("metal2", x - VIA2 // 2 - 45, y - VIA2 // 2, x + VIA2 // 2 + 45, y + VIA2 // 2)
    rect("metal3", x - TRUNK_WIDTH // 2, y - TRUNK_WIDTH // 2, x + TRUNK_WIDTH // 2, y + TRUNK_WIDTH // 2)


# ==============================================================================
# Device rows
# ==============================================================================
# A segment is one diffusion strip, written as columns (net names) and fingers
# (gate net, length) in turn. Consecutive fingers with one gate net share a
# poly bar above the strip. Every source and drain column is wired down to
# the channel below the row, every gate bar up to the channel above.

class Segment:
    def __init__(self, width, items, dummy=None):
        self.width = width
        self.items = items
        self.columns = items[0::2]
        self.fingers = items[1::2]
        self.dummy = dummy       # gate net of poly-only dummies at both ends


class Row:
    def __init__(self, kind, segments, name):
        self.kind = kind
        self.segments = segments
        self.name = name
        self.pins_above = []     # (net, x, y)
        self.pins_below = []


def group_fingers(fingers):
    groups = []
    for index, (gate, _) in enumerate(fingers):
        if groups and groups[-1][0] == gate:
            groups[-1][1].append(index)
        else:
            groups.append((gate, [index]))
    return groups


def pad_reach(lengths):
    return max(0, (PAD - sum(lengths) - COLUMN * (len(lengths) - 1)) // 2)


def column_widths(segment):
    widths = [COLUMN] * len(segment.columns)
    groups = group_fingers(segment.fingers)
    for (_, left), (_, right) in zip(groups, groups[1:]):
        reach = (pad_reach([segment.fingers[i][1] for i in left])
                 + pad_reach([segment.fingers[i][1] for i in right]))
        widths[right[0]] = max(COLUMN, PAD_GAP + reach)
    return widths


def dummy_length(segment):
    return segment.fingers[0][1] + DUMMY_GAP if segment.dummy else 0


def segment_length(segment):
    return (sum(column_widths(segment)) + sum(length for _, length in segment.fingers)
            + 2 * dummy_length(segment))


def gate_contact(row, gate, left, right, y1):
    reach = max(0, (PAD - (right - left)) // 2)
    centre = (left + right) // 2
    rect("poly", left - reach, y1 + PAD_LIFT, right + reach, y1 + PAD_LIFT + PAD)
    p0, p1 = y1 + CONTACT_LIFT, y1 + CONTACT_LIFT + CONTACT
    rect("polycont", centre - CONTACT // 2, p0, centre + CONTACT // 2, p1)
    rect("locali", centre - CONTACT // 2 - 80, p0, centre + CONTACT // 2 + 80, p1)
    rect("viali", centre - CONTACT // 2, p0, centre + CONTACT // 2, p1)
    rect("metal1", centre - CONTACT // 2 - 60, p0 - 30, centre + CONTACT // 2 + 60, p1 + 30)
    row.pins_above.append((gate, centre, p1 + 30))


def row_length(row):
    return sum(segment_length(s) for s in row.segments) + SEGMENT_GAP * (len(row.segments) - 1)


def draw_segment(row, segment, x, y0):
    diff, contact = ("ndiff", "ndiffc") if row.kind == "n" else ("pdiff", "pdiffc")
    y1 = y0 + segment.width
    widths = column_widths(segment)

    # poly-only dummies, so the end fingers see the same poly as the inner ones
    if segment.dummy:
        length = segment.fingers[0][1]
        right = x + segment_length(segment)
        for g0 in (x, right - length):
            rect("poly", g0, y0 - ENDCAP, g0 + length, y1 + PAD_LIFT)
            gate_contact(row, segment.dummy, g0, g0 + length, y1)
        x += dummy_length(segment)
    rect(diff, x, y0, x + segment_length(segment) - 2 * dummy_length(segment), y1)

    # source and drain columns
    gates = []
    for index, net in enumerate(segment.columns):
        width = widths[index]
        if index == 0:
            centre = x + GATE_GAP + CONTACT // 2
        elif index == len(segment.columns) - 1:
            centre = x + width - GATE_GAP - CONTACT // 2
        else:
            centre = x + width // 2
        c0, c1 = centre - CONTACT // 2, centre + CONTACT // 2
        rect(contact, c0, y0 + GATE_GAP, c1, y1 - GATE_GAP)
        rect("locali", c0, y0 + GATE_GAP - 80, c1, y1 - GATE_GAP + 80)
        rect("viali", c0, y0 + GATE_GAP, c1, y1 - GATE_GAP)
        rect("metal1", c0 - 30, y0, c1 + 30, y1)
        row.pins_below.append((net, centre, y1))
        x += width
        if index < len(segment.fingers):
            gate, length = segment.fingers[index]
            gates.append((gate, x, x + length))
            x += length

    # gate bars and contacts
    for gate, members in group_fingers(segment.fingers):
        left, right = gates[members[0]][1], gates[members[-1]][2]
        for _, g0, g1 in (gates[i] for i in members):
            rect("poly", g0, y0 - ENDCAP, g1, y1 + PAD_LIFT)
        gate_contact(row, gate, left, right, y1)


def draw_row(row, x0, y_top, body_net):
    """Draws the row with its pads ending at y_top; returns the bottom of its tap."""
    tallest = max(s.width for s in row.segments)
    y0 = y_top - (CONTACT_LIFT + CONTACT + 30) - tallest
    x = x0
    for segment in row.segments:
        draw_segment(row, segment, x, y0)
        x += segment_length(segment) + SEGMENT_GAP
    x1 = x - SEGMENT_GAP

    # body tap strip under the row, reached at its right end
    tap, tap_contact = ("psubdiff", "psubdiffcont") if row.kind == "n" else ("nsubdiff", "nsubdiffcont")
    t1 = y0 - TAP_GAP
    t0 = t1 - TAP_HEIGHT
    rect(tap, x0 - 300, t0, x1 + 1000, t1)
    rect(tap_contact, x0 - 180, t0 + 120, x1 + 880, t1 - 120)
    rect("locali", x0 - 260, t0 + 120, x1 + 960, t1 - 120)
    tap_x = x1 + 600
    rect("viali", tap_x - 85, t0 + 120, tap_x + 85, t1 - 120)
    rect("metal1", tap_x - 115, t0 + 60, tap_x + 115, t1 - 60)
    row.pins_below.append((body_net, tap_x, t0 + 60))
    if row.kind == "p":
        rect("nwell", x0 - 300 - WELL_MARGIN, t0 - WELL_MARGIN, x1 + 1000 + WELL_MARGIN, y0 + tallest + 200)
    row.x0, row.x1 = x0, x1 + 1000
    return t0


# ==============================================================================
# Trim unit banks
# ==============================================================================
# Each rail is one row of vertical stripes under a shared bias bar, with the
# drains joined along the top edge by one metal 1 bus and every source
# dropped to its bit's track below. A dummy stripe at each end has its gate,
# drain and source on bias, so LVS drops it.

class Bank:
    def __init__(self, rails, gate, name):
        self.rails = rails       # (drain net, [source net of each stripe]) per rail, left to right
        self.gate = gate
        self.name = name
        self.pins_above = []
        self.pins_below = []

    def rail_length(self, sources):
        return BAR_END * 2 + 2 * PAD + STRIPE_PITCH * (len(sources) + 1) + STRIPE_WIDTH

    def length(self):
        return sum(self.rail_length(s) for _, s in self.rails) + BANK_GAP * (len(self.rails) - 1)


def stripe_contact(x, y, row, net, above):
    """Diffusion contact of a stripe centred at (x, y), with its metal 1 pad."""
    c0, c1 = x - CONTACT // 2, x + CONTACT // 2
    rect("ndiffc", c0, y - CONTACT // 2, c1, y + CONTACT // 2)
    rect("locali", c0 - 80, y - CONTACT // 2, c1 + 80, y + CONTACT // 2)
    rect("viali", c0, y - CONTACT // 2, c1, y + CONTACT // 2)
    rect("metal1", c0 - 30, y - CONTACT // 2 - 60, c1 + 30, y + CONTACT // 2 + 60)
    if net is not None:
        pins = row.pins_above if above else row.pins_below
        pins.append((net, x, y + CONTACT // 2 + 60 if above else y - CONTACT // 2 - 60))


def bar_contact(x, y):
    rect("polycont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    rect("locali", x - CONTACT // 2, y - CONTACT // 2 - 80, x + CONTACT // 2, y + CONTACT // 2 + 80)
    rect("viali", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    rect("metal1", x - CONTACT // 2 - 30, y - CONTACT // 2 - 60, x + CONTACT // 2 + 30, y + CONTACT // 2 + 60)


def draw_bank(bank, x0, y_top):
    """Draws the bank with its drain buses ending at y_top; returns the bottom of its tap."""
    y1 = y_top
    bar_top = y1 - DRAIN_EXTENT
    bar_bottom = bar_top - STRIPE_LENGTH
    y0 = bar_bottom - DRAIN_EXTENT
    drain_y = bar_top + GATE_GAP + CONTACT // 2
    source_y = bar_bottom - GATE_GAP - CONTACT // 2
    x = x0
    for index, (drain, sources) in enumerate(bank.rails):
        left, right = x, x + bank.rail_length(sources)
        rect("poly", left, bar_bottom, right, bar_top)
        ends = (left + PAD // 2, right - PAD // 2)
        first = left + PAD + BAR_END
        stripes = [first + STRIPE_PITCH * k for k in range(len(sources) + 2)]
        for k, s0 in enumerate(stripes):
            centre = s0 + STRIPE_WIDTH // 2
            rect("ndiff", s0, y0, s0 + STRIPE_WIDTH, y1)
            dummy = k in (0, len(stripes) - 1)
            stripe_contact(centre, drain_y, bank, None, True)
            stripe_contact(centre, source_y, bank, None if dummy else sources[k - 1], False)

        # dummies join the bias contact at each end of the bar
        for end, stripe in zip(ends, (stripes[0], stripes[-1])):
            bar_contact(end, (bar_top + bar_bottom) // 2)
            lo, hi = min(end, stripe + STRIPE_WIDTH // 2), max(end, stripe + STRIPE_WIDTH // 2)
            rect("metal1", lo - CONTACT // 2 - 30, y0, hi + CONTACT // 2 + 30, y1)
            bank.pins_below.append((bank.gate, end, y0))

        # drain bus over the active stripes, reached at its end nearest the core
        bus0 = stripes[1] + STRIPE_WIDTH // 2 - CONTACT // 2 - 30
        bus1 = stripes[-2] + STRIPE_WIDTH // 2 + CONTACT // 2 + 30
        rect("metal1", bus0, drain_y - CONTACT // 2 - 60, bus1, y1)
        inner = stripes[-2] if index == 0 else stripes[1]
        bank.pins_above.append((drain, inner + STRIPE_WIDTH // 2, y1))
        x = right + BANK_GAP
    x1 = x - BANK_GAP

    # body tap strip under the bank, reached at its right end
    t1 = y0 - TAP_GAP
    t0 = t1 - TAP_HEIGHT
    rect("psubdiff", x0 - 300, t0, x1 + 1000, t1)
    rect("psubdiffcont", x0 - 180, t0 + 120, x1 + 880, t1 - 120)
    rect("locali", x0 - 260, t0 + 120, x1 + 960, t1 - 120)
    tap_x = x1 + 600
    rect("viali", tap_x - 85, t0 + 120, tap_x + 85, t1 - 120)
    rect("metal1", tap_x - 115, t0 + 60, tap_x + 115, t1 - 60)
    bank.pins_below.append(("vss", tap_x, t0 + 60))
    bank.x0, bank.x1 = x0, x1 + 1000
    return t0


# ==============================================================================
# Channels, tracks and trunks
# ==============================================================================

class Channel:
    def __init__(self):
        self.pins = []           # (net, x, y_from)
        self.tracks = {}         # net -> y


def quiet(net):
    return net.startswith("drain_")


def isolated(net):
    """Quiet nets and the inputs, which run the length of the pair side by side."""
    return quiet(net) or net in ("inp", "inn")


def spread(nets, pitch):
    """Offsets of tracks or trunks in order, with room kept around quiet nets."""
    offsets, position = {}, 0
    for index, net in enumerate(nets):
        if index and (isolated(net) or isolated(nets[index - 1])):
            position += QUIET_GAP
        offsets[net] = position
        position += pitch
    return offsets, max(0, position - pitch)


def draw_channel(channel, reach, trunks, axis):
    for net, y in channel.tracks.items():
        xs = [x for n, x, _ in channel.pins if n == net]
        if net in trunks:
            xs.append(trunks[net])
        if net in reach:
            xs.append(reach[net])
        lo, hi = min(xs) - 200, max(xs) + 200

        # a clock track is drawn as far left of the core's axis as right of it,
        # so that it crosses both drain trunks and its kick stays common mode
        if net.startswith("clk"):
            lo = min(lo, 2 * axis - hi)
        width = QUIET_WIDTH if isolated(net) else TRACK_WIDTH
        rect("metal2", lo, y - width // 2, hi, y + width // 2)
        if net in trunks:
            via2(trunks[net], y)

            # a pin pad close to the trunk's pad is joined to it, to avoid a notch
            for n, x, _ in channel.pins:
                if n == net and abs(x - trunks[net]) < 700:
                    rect("metal2", min(x, trunks[net]) - 185, y - VIA1 // 2, max(x, trunks[net]) + 185, y + VIA1 // 2)
    for net, x, y_from in channel.pins:
        y = channel.tracks[net]
        rect("metal1", x - 115, min(y, y_from), x + 115, max(y, y_from))
        via1(x, y)


# ==============================================================================
# Comparator contents
# ==============================================================================

def comparator(side):
    def n(name):
        return f"{name}_{side}"

    clock = f"clk{side}"
    outp, outn = f"outp{side}", f"outn{side}"
    latch_p, latch_n = n("latch_p"), n("latch_n")
    drain_p, drain_n, tail, bias = n("drain_p"), n("drain_n"), n("tail"), n("bias")

    def trim(bit):
        return f"trim{side}[{bit}]"

    def bar(bit):
        return f"trim_bar_{side}_{bit}"

    def source(rail):
        return lambda bit: f"trim_src_{rail}_{side}_{bit}"

    # latch, resets and output inverters, mirrored about the comparator axis
    pmos = Row("p", [
        Segment(1100, [outp, (latch_p, 400), "vdd"]),
        Segment(840,  [drain_p, (clock, 150), "vdd", (clock, 150), latch_p]),
        Segment(2000, [latch_p, (latch_n, 300), "vdd", (latch_p, 300), latch_n], "vdd"),
        Segment(840,  [latch_n, (clock, 150), "vdd", (clock, 150), drain_n]),
        Segment(1100, ["vdd", (latch_n, 400), outn]),
    ], "latch_p")
    nmos = Row("n", [
        Segment(4000, [outp, (latch_p, 150), "vss"]),
        Segment(2000, [drain_p, (latch_n, 300), latch_p], "vss"),
        Segment(2000, [latch_n, (latch_p, 300), drain_n], "vss"),
        Segment(4000, ["vss", (latch_n, 150), outn]),
    ], "latch_n")

    # input pair in common centroid (A B B A in finger pairs) between dummies
    # tied to the tail, which LVS drops as shorted devices
    a = [("inp", 350), drain_p, ("inp", 350)]
    b = [("inn", 350), drain_n, ("inn", 350)]
    pair = Row("n", [Segment(2000, [tail, (tail, 350), tail] + a + [tail] + b + [tail] + b
                             + [tail] + a + [tail, (tail, 350), tail])], "pair")
    tail_row = Row("n", [Segment(2000, ["vss", (clock, 150), tail, (clock, 150), "vss"])], "tail")

    # trim code inverters
    inverter_p = Row("p", [Segment(550, [bar(k), (trim(k), 150), "vdd", (trim(k + 1), 150), bar(k + 1)])
                           for k in (0, 2, 4)], "inverter_p")
    inverter_n = Row("n", [Segment(550, [bar(k), (trim(k), 150), "vss", (trim(k + 1), 150), bar(k + 1)])
                           for k in (0, 2, 4)], "inverter_n")

    # source switches, fingers of 0.55 um as in the schematic, and park devices
    fingers = {0: 1, 1: 2, 2: 4, 3: 16, 4: 16, 5: 32}

    def switches(rail, gate, park):
        segments = []
        for bit in range(6):
            items = ["vss"]
            for index in range(fingers[bit]):
                items += [(gate(bit), 150), source(rail)(bit) if index % 2 == 0 else "vss"]
            segments.append(Segment(550, items))
            segments.append(Segment(550, [source(rail)(bit), (park(bit), 150), bias]))
        return Row("n", segments, f"switch_{rail}")

    switch_p = switches("p", bar, trim)
    switch_n = switches("n", trim, bar)

    # ----------------------------------------------------------------------
    # Trim bank wiring
    # ----------------------------------------------------------------------
    # Units of rail p sink drain_p and are switched on by trim_bar, units of
    # rail n sink drain_n and are switched on by trim, so a higher code pulls
    # drain_n harder. This table is the one place that ties the bank to the
    # integrating nodes.
    TRIM_DRAIN = {"p": drain_p, "n": drain_n}

    # stripe k + 1 belongs to the bit of its lowest set bit, so every bit is
    # centred on the bank and bit 0 is the middle stripe
    order = [5 - ((k & -k).bit_length() - 1) for k in range(1, 64)]
    bank = Bank([(TRIM_DRAIN[rail], [source(rail)(bit) for bit in order]) for rail in ("p", "n")], bias, "bank")

    diode = Row("n", [
        Segment(500, sum([["vss", (bias, 4000), bias, (bias, 4000)] for _ in range(4)], []) + ["vss"], "vss"),
        Segment(8000, ["vss", (bias, 8000), "vss"]),
    ], "diode")
    return [pmos, nmos, pair, tail_row], [bank, diode, switch_p, switch_n, inverter_n, inverter_p]


# ==============================================================================
# Placement and wiring of one comparator
# ==============================================================================
# Comparator B is drawn right of the centre line and A is its mirror image.
# Nets of both halves (inputs and supplies) run to the centre line, where the
# two halves meet, so both comparators see the same input routes. Each net in
# more than one channel gets a metal 3 trunk near the middle of its pins.

SHARED = {"vdd", "vss", "inp", "inn"}


def net_of(item):
    return item if isinstance(item, str) else item[0]


def place(side):
    core, trim = comparator(side)
    rows = core + trim
    bank = next(r for r in trim if isinstance(r, Bank))
    width = max(bank.length(), max(row_length(r) for r in rows if r is not bank)) + 1000
    x_rows = 1000 + TRUNK_PITCH * 2 + 1500
    x_res = x_rows + width + 2000

    # the core sits over the gap between the two rails, so both drain routes match
    centre = x_rows + bank.rail_length(bank.rails[0][1]) + BANK_GAP // 2

    # rows top down, each between its gate channel and its diffusion channel
    channels = []
    y = 0
    for row in rows:
        if row is bank:
            gates = {drain for drain, _ in bank.rails}
        else:
            gates = {g for s in row.segments for g, _ in s.fingers} | {s.dummy for s in row.segments if s.dummy}
        offsets, span = spread(sorted(gates), TRACK_PITCH)
        top = y - TRACK_MARGIN * 2 - span
        if row is bank:
            bottom = draw_bank(bank, x_rows, top)
        else:
            bottom = draw_row(row, centre - row_length(row) // 2, top, "vss" if row.kind == "n" else "vdd")

        above = Channel()
        above.pins = list(row.pins_above)
        above.tracks = {net: top + TRACK_MARGIN + offset for net, offset in offsets.items()}

        below = Channel()
        below.pins = list(row.pins_below)
        if row.name == "diode":
            draw_resistor(x_res, bottom)
            below.pins.append(("vdd", x_res + RES_WIDTH // 2, bottom + 600))
            below.pins.append((f"bias_{side}", x_res + RES_PITCH * (RES_SEGMENTS - 1) + RES_WIDTH // 2, bottom + 600))
        names = sorted({net for net, _, _ in below.pins},
                       key=lambda net: (not net.startswith("tail"), not quiet(net), net))
        offsets, span = spread(names, TRACK_PITCH)
        below.tracks = {net: bottom - TRACK_MARGIN - offset for net, offset in offsets.items()}
        y = bottom - TRACK_MARGIN * 2 - span
        channels += [above, below]

    counts = {}
    for channel in channels:
        for net in channel.tracks:
            counts[net] = counts.get(net, 0) + 1
    trunk_nets = [net for net, count in counts.items()
                  if (count > 1 or is_port(net)) and net not in ("inp", "inn")]
    used = place_trunks(trunk_nets, channels, centre, max(row.x1 for row in core))
    reach = {net: 0 for net in SHARED}
    for channel in channels:
        draw_channel(channel, reach, used, centre)

    # trunks and labels
    for net, x in used.items():
        ys = [c.tracks[net] for c in channels if net in c.tracks]
        rect("metal3", x - TRUNK_WIDTH // 2, min(ys) - TRUNK_WIDTH // 2, x + TRUNK_WIDTH // 2,
             max(ys) + TRUNK_WIDTH // 2)
        label(net, "metal3", x, max(ys) + VIA2 // 2 + 10, is_port(net))
    for channel in channels:
        for net, y in channel.tracks.items():
            if net in ("inp", "inn"):
                label(net, "metal2", 0, y, True)
            elif net not in used:
                label(net, "metal2", next(x for n, x, _ in channel.pins if n == net), y)
    return y


def place_trunks(nets, channels, centre, core_right):
    """Puts each trunk near the middle of its pins, clear of the trunks beside it."""
    placed = []
    result = {}
    spans = {net: [c.tracks[net] for c in channels if net in c.tracks] for net in nets}
    pins = {net: sorted(x for c in channels for n, x, _ in c.pins if n == net) for net in nets}

    # supplies at the centre line, clocks beyond the core's right end, away
    # from the inputs. The tail takes the core's axis first, so that the two
    # drain trunks land at equal distances either side of it.
    def wanted(net):
        if net in SHARED:
            return 1000
        if net.startswith("tail"):
            return centre
        if net.startswith("clk"):
            return core_right + 3000
        return pins[net][len(pins[net]) // 2]

    order = sorted(nets, key=lambda net: (net not in SHARED, not net.startswith("tail"), not quiet(net),
                                          not net.startswith("clk"), net))
    for net in order:
        low, high = min(spans[net]) - TRUNK_PITCH, max(spans[net]) + TRUNK_PITCH
        for step in range(0, 4000):
            x = wanted(net) + (step + 1) // 2 * 100 * (1 if step % 2 else -1)
            if x < 1000:
                continue
            if all(abs(x - other) >= TRUNK_PITCH + (QUIET_GAP if quiet(net) or quiet(name) else 0)
                   or hi < low or lo > high for name, other, lo, hi in placed):
                break
        placed.append((net, x, low, high))
        result[net] = x
    return result


def draw_resistor(x0, y0):
    """Straight res_high_po segments joined in metal 1 at alternate ends."""
    for index in range(RES_SEGMENTS):
        x = x0 + RES_PITCH * index
        b0, b1 = y0 + RES_HEAD, y0 + RES_HEAD + RES_BODY
        rect("xpolycontact", x, y0, x + RES_WIDTH, b0)
        rect("xpolycontact", x, b1, x + RES_WIDTH, b1 + RES_HEAD)
        rect("ppolyres", x, b0, x + RES_WIDTH, b1)
        for h0, h1 in ((y0, b0), (b1, b1 + RES_HEAD)):
            rect("viali", x + 80, h0 + 85, x + RES_WIDTH - 80, h1 - 85)
            rect("metal1", x + 50, h0 + 25, x + RES_WIDTH - 50, h1 - 25)
        if index + 1 < RES_SEGMENTS:
            h0, h1 = (b1, b1 + RES_HEAD) if index % 2 == 0 else (y0, b0)
            rect("metal1", x + 50, h0 + 25, x + RES_PITCH + RES_WIDTH - 50, h0 + 525)


def is_port(net):
    return net in PORTS


# ==============================================================================
# Magic script
# ==============================================================================

PORTS = (["inp", "inn", "clka", "clkb", "outpa", "outna", "outpb", "outnb"]
         + [f"trima[{k}]" for k in range(5, -1, -1)] + [f"trimb[{k}]" for k in range(5, -1, -1)]
         + ["vdd", "vss"])


def tcl(path):
    out = ["drc off", "snap internal", f"file delete -force {path}.mag", f"load {path} -silent"]
    for layer, x0, y0, x1, y1 in shapes:
        out.append(f"box values {x0 // GRID} {y0 // GRID} {x1 // GRID} {y1 // GRID}")
        out.append(f"paint {layer}")
    done = set()
    for net, layer, x, y, port in labels:
        if (net, x, y) in done:
            continue
        out.append(f"box values {x // GRID} {y // GRID} {x // GRID} {y // GRID}")
        out.append(f"label {{{net}}} c {layer}")
        if port and net not in done:
            out.append(f"port make {PORTS.index(net) + 1}")
        done |= {(net, x, y), net}
    out.append(f"save {path}")
    out.append("quit -noprompt")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Mirror.sign = 1
    place("b")
    Mirror.sign = -1
    place("a")
    sys.stdout.write(tcl(sys.argv[1] if len(sys.argv) > 1 else "comppair"))
