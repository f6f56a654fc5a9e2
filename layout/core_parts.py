# ----------------------------------------------------------------------------
# core_parts.py    Drawing parts shared by the two comparator cores
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import gdstk

from drawing import CUT, IMPLANT, LICON_GAP, MCON_GAP, NPC_MARGIN, TAP_WIDTH, poly_contact, ring, spread, via

IMPLANTS    = {"n": "nsdm", "p": "psdm"}
OPPOSITE    = {"n": "p", "p": "n"}
TAP_NET     = {"p": "vss", "n": "vdd"}       # net of each tap kind in these parts
WELL_MARGIN = 215                            # n-well past an n-tap ring (a well band of 0.84 um)


# ============================================================================
# Polarity: the array and steering type, the quad is the other type
# ============================================================================
@dataclass(frozen=True)
class Polarity:
    device:   str                            # current units, steering switches, first inverter row
    source:   str                            # outer regions of the quad
    steering: tuple                          # outer steering contacts of a high-active bit, left to right

    @property
    def other(self):
        return OPPOSITE[self.device]

    @property
    def margin(self):
        """Offset of the whole core, the n-well band a PMOS array needs outside its ring."""
        return WELL_MARGIN if self.device == "p" else 0


#                  device  source  steering
FORWARD = Polarity("n",    "vdd",  ("out", "gate_ref"))
CLAMP   = Polarity("p",    "pgnd", ("gate_ref", "out"))


def rectangle(x0, y0, x1, y1):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))


def bus(d, xs, y, stop=None):
    """A metal2 bus through the vias at xs, 300 past the outer ones or on to stop."""
    d.box("m2", min(xs) - 300, y - 160, max(xs) + 300 if stop is None else stop, y + 160)


# ============================================================================
# Current array: 44 columns of two W 0.5 / L 4 units sharing a middle drain,
# and 15 trim columns of two W 0.74 / L 4 units in series
# ============================================================================
PITCH      = 830
UNIT_W     = 500
TRIM_W     = 740                         # series pair: 0.70 of a unit (0.54 pfet) on 3 units of area
GAP        = PITCH - UNIT_W
UNIT_L     = 4000
ARRAY_X    = 2500                        # left edge of column 0, before the margin
END_BAND   = 310                         # source band at each end
MID_BAND   = 420                         # shared drain band
ISLAND_H   = 2 * END_BAND + 2 * UNIT_L + MID_BAND
DUMMY_GAP  = 1320                        # dummy column to column 0, room for the gate contact

# Left half, outside in; the right half mirrors it about bit 0 in the middle.
# R and I are the two 40-unit branch currents, D the diode, digits the trim
# columns of each bit. Columns 15 to 27 and 31 to 43 hold no trim column, so
# the trim slices above them drop to the buses between columns at the unit
# pitch.
LEFT_HALF  = "R I 3 D R 2 I 3 R I 3 R 2 I 3 I R D I R I R I R I R I R 1".split()
BRANCH_NET = {"R": "gate_ref", "I": "out", "D": "ibias", "3": "tail3",
              "2": "tail2", "1": "tail1", "0": "tail0"}
TRIM       = {"3", "2", "1", "0"}
BUSES      = ["ibias", "tail0", "tail1", "tail2", "tail3", "gate_ref", "out"]
BUS_PITCH  = 500


def column_kinds():
    return LEFT_HALF + ["0"] + LEFT_HALF[::-1]


def column_nets():
    return [BRANCH_NET[kind] for kind in column_kinds()]


def column_edges(kind):
    """Left edge and width of each column."""
    edges = []
    x = ARRAY_X + kind.margin
    for column in column_kinds():
        width = TRIM_W if column in TRIM else UNIT_W
        edges.append((x, width))
        x += width + GAP
    return edges


def gap_x(kind, gap):
    """Centre of the gap between column gap and column gap + 1."""
    x, width = column_edges(kind)[gap]
    return x + width + GAP // 2


def current_array(d, kind, yb, bus_y):
    """88 units, 15 trim pairs, two dummy columns and the tap ring (in an
    n-well for PMOS); drains go up to the buses."""
    kinds = column_kinds()
    nets = column_nets()
    edges = column_edges(kind)
    links = {net: [] for net in BUSES}          # x of each via on a bus
    first = edges[0][0]
    last = edges[-1][0] + edges[-1][1]
    dummies = [first - DUMMY_GAP, last + DUMMY_GAP - UNIT_W]
    g1, d0, g2 = yb + END_BAND, yb + END_BAND + UNIT_L, yb + END_BAND + UNIT_L + MID_BAND
    top = yb + ISLAND_H - 230                  # licon row of the upper source band
    gaps = []                                  # li gaps of the upper source strip

    for (x, width), column, net in zip(edges, kinds, nets):
        centre = x + width // 2
        xc = centre - CUT // 2
        d.box("diff", x, yb, x + width, yb + ISLAND_H)
        d.cut("licon", xc, yb + 60)
        if column in TRIM:
            # series pair: the middle band floats, the upper band is the drain
            d.cut("licon", xc, top)
            d.box("li", xc, top - 80, xc + CUT, top + CUT + 80)
            d.cut("mcon", xc, top)
            d.box("m1", centre - 130, top - 60, centre + 130, bus_y[net] + 160)
            gaps.append((xc - LICON_GAP, xc + CUT + LICON_GAP))
        else:
            d.cut("licon", xc, d0 + 125)
            d.cut("licon", xc, top)
            d.box("li", xc, top, xc + CUT, yb + ISLAND_H + 500)   # up to the ring, past the trim gaps
            d.box("li", xc, d0 + 35, xc + CUT, d0 + 385)
            d.cut("mcon", xc, d0 + 125)
            d.box("m1", centre - 130, d0 + 65, centre + 130, bus_y[net] + 160)
        via(d, centre, bus_y[net])
        links[net].append(centre)

    # Dummies: both gates, both sources and the drain on the ring's net, with
    # their own poly and a side bridge. Every poly contact of the array stands
    # 235 from diffusion, the spacing that P diffusion needs.
    for side, x in zip((-1, 1), dummies):
        d.box("diff", x, yb, x + UNIT_W, yb + ISLAND_H)
        for y in (yb + 60, d0 + 125, yb + ISLAND_H - 230):
            d.cut("licon", x + 165, y)
        d.box("li", x + 165, yb + 60, x + 335, yb + ISLAND_H - 60)
        bridge = x - 470 if side < 0 else x + UNIT_W + 100
        inner, outer = (x + UNIT_W + 130, bridge) if side < 0 else (x - 130, bridge + 370)
        for y0, y1 in ((g1, g1 + UNIT_L), (g2, g2 + UNIT_L)):
            d.box("poly", inner, y0, outer, y1)
        d.box("poly", bridge, g1, bridge + 370, g2 + UNIT_L)
        contact = bridge + 65 if side < 0 else bridge + 135
        poly_contact(d, contact, d0 + 125)
        d.box("li", min(contact, x + 165), d0 + 125, max(contact + CUT, x + 335), d0 + 295)

    # shared gate stripes on ibias, contacted at both ends
    for y0 in (g1, g2):
        d.box("poly", first - 460, y0, last + 460, y0 + UNIT_L)
        for x in (first - 405, last + 235):
            middle = y0 + UNIT_L // 2
            for y in (middle - 255, middle + 85):
                d.cut("licon", x, y)
            d.box("npc", x - NPC_MARGIN, middle - 355, x + CUT + NPC_MARGIN, middle + 355)
            d.box("li", x, middle - 335, x + CUT, middle + 335)
            d.cut("mcon", x, middle - 85)
    for x in (first - 320, last + 320):
        d.box("m1", x - 130, g1 + UNIT_L // 2 - 145, x + 130, bus_y["ibias"] + 160)
        via(d, x, bus_y["ibias"])
        links["ibias"].append(x)

    d.box(IMPLANTS[kind.device], dummies[0] - IMPLANT, yb - IMPLANT, dummies[1] + UNIT_W + IMPLANT,
          yb + ISLAND_H + IMPLANT)

    # sources: a li strip along each end band, out to the ring
    x0, x1 = dummies[0] - 470 - 300, dummies[1] + UNIT_W + 470 + 300
    y0, y1 = yb - 400, yb + ISLAND_H + 400
    d.box("li", x0 - 200, yb + 60, x1 + 200, yb + 60 + CUT)
    start = x0 - 200
    for left, right in gaps:
        d.box("li", start, top, left, top + CUT)
        start = right
    d.box("li", start, top, x1 + 200, top + CUT)
    ring(d, x0, y0, x1, y1, kind.other, metal_sides="lrb")
    if kind.device == "p":
        edge = TAP_WIDTH + WELL_MARGIN
        d.box("nwell", x0 - edge, y0 - edge, x1 + edge, y1 + edge)
    d.label("m1", TAP_NET[kind.other], 5000, y0 - TAP_WIDTH // 2)
    return links, (x0, x1, y0, y1)


# ============================================================================
# Trim slices: steering pair in row A, pin inverter in rows B and C
# ============================================================================
FIRST_GAP  = 31                          # gap under bit 3's left contact
BITS       = [3, 2, 1, 0]                # left to right
LOW_ACTIVE = {3}                         # bits that steer to out with the pin low
INVERTER_W = {"n": 420, "p": 840}
ROW_B      = 1060                        # row B above the base of row A
ROW_GAP    = 640                         # rows B to C, across the well edge
WELL_EDGE  = 260                         # n-well past P diffusion toward the N row


def inverter_rows(kind, ya):
    """Base, height and device type of rows B (the steering type) and C."""
    b = (ya + ROW_B, INVERTER_W[kind.device], kind.device)
    c = (b[0] + b[1] + ROW_GAP, INVERTER_W[kind.other], kind.other)
    return b, c


def row_licons(y, height):
    return spread(y + 125, y + height - 125, CUT, LICON_GAP)


def trim_slice(d, kind, left, ya, bit, bus_y, links):
    """Row A: the outer steering contacts, trim, tail, trim_n; the outer two
    exchanged on a low-active bit. Rows B and C: the inverter and its taps."""
    L = left
    d.box("diff", L, ya, L + 1950, ya + 420)
    d.box("poly", L + 310, ya - 130, L + 810, ya + 3450)          # trimN through rows A, B, C
    d.box("poly", L + 1140, ya - 130, L + 1640, ya + 905)         # trimN_n, contact above row A
    outer = kind.steering[::-1] if bit in LOW_ACTIVE else kind.steering
    for x, net in ((L + 60, outer[0]), (L + 890, f"tail{bit}"), (L + 1720, outer[1])):
        d.cut("licon", x, ya + 125)
        d.box("li", x, ya + 40, x + CUT, ya + 380)
        d.cut("mcon", x, ya + 125)
        cx = x + 85
        d.box("m1", cx - 130, bus_y[net] - 160, cx + 130, ya + 355)
        via(d, cx, bus_y[net])
        links[net].append(cx)

    # trimN_n: contact on its gate, 235 from the diffusion of rows A and B
    poly_contact(d, L + 1305, ya + 655)
    d.box("li", L + 60, ya + 655, L + 1475, ya + 825)

    # rows B and C: inverter device, its source to a tap beside it
    for y, height, _ in inverter_rows(kind, ya):
        d.box("diff", L, y, L + 1130, y + height)
        d.box("tap", L + 1420, y, L + 1830, y + height)
        licons = row_licons(y, height)
        for x in (L + 60, L + 890, L + 1540):
            for yc in licons:
                d.cut("licon", x, yc)
        d.box("li", L + 810, licons[0], L + 1790, licons[-1] + CUT)
        d.cut("mcon", L + 1540, (licons[0] + licons[-1]) // 2)
    d.box("li", L + 60, ya + 655, L + 230, licons[-1] + CUT + 80)

    # trim pin: contact at the top of its gate
    poly_contact(d, L + 475, ya + 3200)
    d.cut("mcon", L + 475, ya + 3200)
    d.box("m1", L + 415, ya + 3140, L + 705, ya + 3430)
    d.label("m1", f"trim{bit}", L + 560, ya + 3285)


def trim_block(d, kind, ya, bus_y, links):
    """The four slices with their implants and well; returns their left edges
    and the centre of the metal1 strap over each supply's taps."""
    lefts = [gap_x(kind, FIRST_GAP + 3 * i) - 145 for i in range(len(BITS))]
    for left, bit in zip(lefts, BITS):
        trim_slice(d, kind, left, ya, bit, bus_y, links)
    first, end = lefts[0], lefts[-1]

    # Each inverter row's implant is one piece across the slices, open where
    # the other implant covers a tap, because pieces a slice would sit closer
    # than the implant spacing. The trimN_n contacts lie in the gap between
    # rows A and B, 110 clear of psdm.
    d.box(IMPLANTS[kind.device], first - IMPLANT, ya - IMPLANT, end + 1950 + IMPLANT, ya + 420 + IMPLANT)
    straps = {}
    for y, height, device in inverter_rows(kind, ya):
        taps = [rectangle(x + 1295, y - IMPLANT, x + 1955, y + height + IMPLANT) for x in lefts]
        piece = rectangle(first - IMPLANT, y - IMPLANT, end + 1295, y + height + IMPLANT)
        d.shapes[IMPLANTS[device]].extend(gdstk.boolean(piece, taps, "not"))
        d.shapes[IMPLANTS[OPPOSITE[device]]].extend(taps)
        licons = row_licons(y, height)
        straps[TAP_NET[OPPOSITE[device]]] = (licons[0] + licons[-1]) // 2 + CUT // 2

    # n-well over the P rows: A and B, or C alone
    b, c = inverter_rows(kind, ya)
    if kind.device == "p":
        d.box("nwell", first - 300, ya - 300, end + 1950 + 300, b[0] + b[1] + WELL_EDGE)
    else:
        d.box("nwell", first - 300, c[0] - WELL_EDGE, end + 1830 + 300, c[0] + c[1] + 300)
    return lefts, straps


# ============================================================================
# Common-gate quad: dummy A1 | B1 B2 | A2 dummy, each finger W 4 / L 2
# ============================================================================
ISLAND   = 4960
QUAD_GAP = 600
REGIONS  = (60, 2395, 4730)                 # licon x of the three contact regions
GATES    = ((310, 2310), (2650, 4650))


def quad(d, kind, xq, yq, local_y):
    """The pair, its dummies and the tap above; returns the x of each drop to a local bus."""
    drops = {net: [] for net in local_y}
    tap_net = TAP_NET[kind.device]
    s = kind.source
    nets = [(s, s, "gate_ref"), ("in", "out", "in"), ("gate_ref", s, s)]
    islands = [xq + i * (ISLAND + QUAD_GAP) for i in range(3)]
    for i, x in enumerate(islands):
        d.box("diff", x, yq, x + ISLAND, yq + 4000)
        for gate, (g0, g1) in enumerate(GATES):
            dummy = (i, gate) in ((0, 0), (2, 1))
            d.box("poly", x + g0, yq - 130, x + g1, yq + 4500)
            if dummy:
                centre = x + (g0 + g1) // 2
                poly_contact(d, centre - 85, yq + 4245)
        for region, lx in enumerate(REGIONS):
            net = nets[i][region]
            for y in spread(yq + 215, yq + 3785, CUT, LICON_GAP):
                d.cut("licon", x + lx, y)
            for y in spread(yq + 295, yq + 3705, CUT, MCON_GAP):
                d.cut("mcon", x + lx, y)
            top = yq + 4495 if net in ("gate_ref", s) else yq + 3865
            d.box("li", x + lx, yq + 135, x + lx + CUT, top)
            if net == tap_net:
                d.box("m1", x + lx - 45, yq + 235, x + lx + 215, yq + 5150)
            else:
                d.box("m1", x + lx - 45, min(local_y[net] - 160, yq + 235), x + lx + 215, yq + 3765)
                via(d, x + lx + 85, local_y[net])
                drops[net].append(x + lx + 85)

    # dummy gates tied to the source regions beside them
    d.box("li", islands[0] + 60, yq + 4165, islands[0] + 2565, yq + 4495)
    d.box("li", islands[2] + 2395, yq + 4165, islands[2] + 4900, yq + 4495)

    # gate bar of the four active fingers, contacted over the two gate_ref drains
    d.box("poly", islands[0] + 2650, yq + 4160, islands[2] + 2310, yq + 4500)
    for x in (islands[0] + 4730, islands[2] + 60):
        d.cut("licon", x, yq + 4245)
        d.box("npc", x - NPC_MARGIN, yq + 4145, x + CUT + NPC_MARGIN, yq + 4515)
    right = islands[2] + ISLAND
    d.box(IMPLANTS[kind.other], xq - IMPLANT, yq - IMPLANT, right + IMPLANT, yq + 4000 + IMPLANT)

    # Tap along the top. A source on another net than the tap gets no tap of
    # its own, because a second substrate tap would short pgnd to vss.
    d.box("tap", xq, yq + 4800, right, yq + 5210)
    d.box(IMPLANTS[kind.device], xq - IMPLANT, yq + 4675, right + IMPLANT, yq + 5335)
    for x in spread(xq + 120, right - 120, CUT, LICON_GAP):
        d.cut("licon", x, yq + 4920)
    d.box("li", xq + 40, yq + 4880, right - 40, yq + 5130)
    for x in spread(xq + 120, right - 120, CUT, MCON_GAP):
        d.cut("mcon", x, yq + 4920)
    d.box("m1", xq, yq + 4860, right, yq + 5150)
    d.label("m1", tap_net, xq + 1000, yq + 5005)
    if kind.other == "p":
        d.box("nwell", xq - 300, yq - 300, right + 300, yq + 5510)
    return drops, islands


# ============================================================================
# Core without its power switch
# ============================================================================
@dataclass
class Core:
    ring:    tuple                           # x0, x1, y0, y1 inside the array's tap ring
    ya:      int                             # base of the steering row
    yq:      int                             # base of the quad
    lefts:   list                            # left edge of each trim slice
    islands: list                            # left edge of each quad island
    drops:   dict                            # x of each via on a local bus
    local_y: dict                            # y of each local bus
    straps:  dict                            # centre of each supply's strap over the trim taps


def core_body(d, kind, source_bus=None):
    """Array, channel buses, trim block, quad and the local gate_ref and out
    buses. A quad source apart from the tap net gets a local bus source_bus
    above the steering row."""
    yb = 810 + kind.margin                     # bottom of the array's islands
    channel = yb + ISLAND_H + 400 + TAP_WIDTH + 450
    bus_y = {net: channel + i * BUS_PITCH for i, net in enumerate(BUSES)}
    links, ring_box = current_array(d, kind, yb, bus_y)

    ya = channel + 3300                        # steering row
    lefts, straps = trim_block(d, kind, ya, bus_y, links)

    local_y = {"gate_ref": channel + 3500, "out": channel + 4000, "in": channel + 4500}
    if kind.source != TAP_NET[kind.device]:
        local_y[kind.source] = ya + source_bus
    yq = channel + 5040
    drops, islands = quad(d, kind, 3000 + kind.margin, yq, local_y)
    for gap, net in ((9, "gate_ref"), (10, "out")):
        x = gap_x(kind, gap)
        d.box("m1", x - 130, bus_y[net] - 160, x + 130, local_y[net] + 160)
        via(d, x, bus_y[net])
        via(d, x, local_y[net])
        links[net].append(x)
        drops[net].append(x)

    # channel buses and the local buses under the quad
    for net, xs in links.items():
        bus(d, xs, bus_y[net])
    d.label("m2", "ibias", links["ibias"][0], bus_y["ibias"])
    d.label("m2", "out", links["out"][0], bus_y["out"])
    for net in ("gate_ref", "out"):
        bus(d, drops[net], local_y[net])
    return Core(ring_box, ya, yq, lefts, islands, drops, local_y, straps)


def gate_pin(d, x, y, stop):
    """The power switch's gate: poly contact at x, y, up to metal2 and out to stop."""
    poly_contact(d, x, y)
    d.cut("mcon", x, y)
    d.box("m1", x - 75, y - 75, x + 245, y + 245)
    d.box("via", x + 10, y + 10, x + 160, y + 160)
    d.box("m2", x - 75, y - 75, stop, y + 245)
    d.label("m2", "gate", stop - 350, y + 85)
