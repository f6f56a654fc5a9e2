#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clamp_core.py    Hand-drawn layout of the ground-clamp comparator core
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

from drawing import CUT, IMPLANT, LICON_GAP, MCON_GAP, NPC_MARGIN, TAP_WIDTH, VIA, Drawing, poly_contact, ring, spread, via

DEFAULT_OUTPUT = "build/layout/clamp_core.gds"
WELL_MARGIN    = 215                     # n-well past an n-tap ring (a well band of 0.84 um)

# ============================================================================
# Current array: 52 columns of two W 0.5 / L 4 units sharing a middle drain
# ============================================================================
PITCH      = 830
UNIT_W     = 500
UNIT_L     = 4000
ARRAY_X    = 2715                        # left edge of column 0
COLUMNS    = 52
HALF       = 26                          # the column with one unit (bit 0)
END_BAND   = 310                         # source band at each end
MID_BAND   = 420                         # shared drain band
ISLAND_H   = 2 * END_BAND + 2 * UNIT_L + MID_BAND
HALF_H     = END_BAND + UNIT_L + 335
DUMMY_GAP  = 1320                        # dummy column to column 0, room for the gate contact

# Left half, outside in; the right half mirrors it, then bit 1 and bit 0 sit
# in the middle. R and I are the two 40-unit sources, D the diode.
LEFT_HALF  = "R I D R I R I 3 R I R I 2 I R I R 3 I R I R D I R".split()
BRANCH_NET = {"R": "gate_ref", "I": "out", "D": "ibias", "3": "tail3",
              "2": "tail2", "1": "tail1", "0": "tail0"}
BUSES      = ["ibias", "tail0", "tail1", "tail2", "tail3", "gate_ref", "out"]
BUS_PITCH  = 500

# ============================================================================
# Trim steering and inverters, one slice a bit on the column grid
# ============================================================================
FIRST_GAP  = 23                          # gap under bit 3's left contact
BITS       = [3, 2, 1, 0]                # left to right
LOW_ACTIVE = {3}                         # bits that steer to out with the pin low


def rectangle(x0, y0, x1, y1):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))


# ============================================================================
# Current array
# ============================================================================
def column_nets():
    right = LEFT_HALF[::-1]
    return [BRANCH_NET[b] for b in LEFT_HALF + ["1", "0"] + right]


def current_array(d, yb, bus_y):
    """103 PMOS units, two dummy columns, the n-tap ring and its well; drains go up to the buses."""
    nets = column_nets()
    links = {net: [] for net in BUSES}
    last = ARRAY_X + (COLUMNS - 1) * PITCH + UNIT_W
    dummies = [ARRAY_X - DUMMY_GAP, last + DUMMY_GAP - UNIT_W]
    g1, d0, g2 = yb + END_BAND, yb + END_BAND + UNIT_L, yb + END_BAND + UNIT_L + MID_BAND

    for k in range(COLUMNS):
        x = ARRAY_X + k * PITCH
        d.box("diff", x, yb, x + UNIT_W, yb + (HALF_H if k == HALF else ISLAND_H))
        d.cut("licon", x + 165, yb + 60)
        d.cut("licon", x + 165, d0 + 125)
        if k != HALF:
            d.cut("licon", x + 165, yb + ISLAND_H - 230)
        d.box("li", x + 165, d0 + 35, x + 335, d0 + 385)
        d.cut("mcon", x + 165, d0 + 125)
        d.box("m1", x + 120, d0 + 65, x + 380, bus_y[nets[k]] + 160)
        via(d, x + 250, bus_y[nets[k]])
        links[nets[k]].append(x + 250)

    # dummies: both gates, both sources and the drain on vdd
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
        d.box("poly", ARRAY_X - 460, y0, last + 460, y0 + UNIT_L)
        for x in (ARRAY_X - 405, last + 235):
            middle = y0 + UNIT_L // 2
            for y in (middle - 255, middle + 85):
                d.cut("licon", x, y)
            d.box("npc", x - NPC_MARGIN, middle - 355, x + CUT + NPC_MARGIN, middle + 355)
            d.box("li", x, middle - 335, x + CUT, middle + 335)
            d.cut("mcon", x, middle - 85)
    for x in (ARRAY_X - 320, last + 320):
        d.box("m1", x - 130, g1 + UNIT_L // 2 - 145, x + 130, bus_y["ibias"] + 160)
        via(d, x, bus_y["ibias"])
        links["ibias"].append(x)

    d.box("psdm", dummies[0] - IMPLANT, yb - IMPLANT, dummies[1] + UNIT_W + IMPLANT, yb + ISLAND_H + IMPLANT)

    # sources: a li strip along each end band, out to the ring
    x0, x1 = dummies[0] - 470 - 300, dummies[1] + UNIT_W + 470 + 300
    y0, y1 = yb - 400, yb + ISLAND_H + 400
    for y in (yb + 60, yb + ISLAND_H - 230):
        d.box("li", x0 - 200, y, x1 + 200, y + CUT)
    ring(d, x0, y0, x1, y1, "n", metal_sides="lrb")
    edge = TAP_WIDTH + WELL_MARGIN
    d.box("nwell", x0 - edge, y0 - edge, x1 + edge, y1 + edge)
    return links, (x0, x1, y0, y1)


def gap_x(gap):
    """Centre of the gap between column gap and column gap + 1."""
    return ARRAY_X + gap * PITCH + UNIT_W + (PITCH - UNIT_W) // 2


# ============================================================================
# Trim slices: steering pair, pin inverter
# ============================================================================
def trim_slice(d, left, ya, bit, bus_y, links):
    """Row A: gate_ref | trim | tail | trim_n | out, with out and gate_ref
    exchanged on a low-active bit. Row B, C: the inverter's pfet and nfet."""
    L = left
    d.box("diff", L, ya, L + 1950, ya + 420)
    d.box("poly", L + 310, ya - 130, L + 810, ya + 3450)          # trimN through rows A, B, C
    d.box("poly", L + 1140, ya - 130, L + 1640, ya + 905)         # trimN_n, contact above row A
    outer = ("out", "gate_ref") if bit in LOW_ACTIVE else ("gate_ref", "out")
    for x, net in ((L + 60, outer[0]), (L + 890, f"tail{bit}"), (L + 1720, outer[1])):
        d.cut("licon", x, ya + 125)
        d.box("li", x, ya + 40, x + CUT, ya + 380)
        d.cut("mcon", x, ya + 125)
        cx = x + 85
        d.box("m1", cx - 130, bus_y[net] - 160, cx + 130, ya + 355)
        via(d, cx, bus_y[net])
        links[net].append(cx)

    # trimN_n: contact on its gate, li to the inverter drains
    poly_contact(d, L + 1305, ya + 655)
    d.box("li", L + 60, ya + 655, L + 1475, ya + 825)
    d.box("li", L + 60, ya + 655, L + 230, ya + 2915)

    # row B: pfet of the inverter and an n tap
    d.box("diff", L, ya + 1060, L + 1130, ya + 1900)
    d.box("tap", L + 1420, ya + 1060, L + 1830, ya + 1900)
    for x in (L + 60, L + 890, L + 1540):
        for y in (ya + 1225, ya + 1565):
            d.cut("licon", x, y)
    d.box("li", L + 810, ya + 1225, L + 1790, ya + 1735)
    d.cut("mcon", L + 1540, ya + 1395)

    # row C: nfet of the inverter and a p tap
    d.box("diff", L, ya + 2540, L + 1130, ya + 2960)
    d.box("tap", L + 1420, ya + 2540, L + 1830, ya + 2960)
    for x in (L + 60, L + 890, L + 1540):
        d.cut("licon", x, ya + 2665)
    d.box("li", L + 810, ya + 2665, L + 1790, ya + 2835)
    d.cut("mcon", L + 1540, ya + 2665)

    # trim pin: contact at the top of its gate
    poly_contact(d, L + 475, ya + 3200)
    d.cut("mcon", L + 475, ya + 3200)
    d.box("m1", L + 415, ya + 3140, L + 705, ya + 3430)
    d.label("m1", f"trim{bit}", L + 560, ya + 3285)


def trim_block(d, ya, bus_y, links):
    lefts = [gap_x(FIRST_GAP + 3 * i) - 145 for i in range(len(BITS))]
    for left, bit in zip(lefts, BITS):
        trim_slice(d, left, ya, bit, bus_y, links)
    first, end = lefts[0], lefts[-1]

    # Each row's implant is one piece across the slices, open where the other
    # implant covers a tap, because pieces a slice would sit closer than the
    # implant spacing. The trimN_n contacts lie in the gap between rows A and
    # B, 110 clear of psdm.
    n_taps = [rectangle(x + 1295, ya + 935, x + 1955, ya + 2025) for x in lefts]
    p_taps = [rectangle(x + 1295, ya + 2415, x + 1955, ya + 3085) for x in lefts]
    d.box("psdm", first - IMPLANT, ya - IMPLANT, end + 1950 + IMPLANT, ya + 420 + IMPLANT)
    psdm = rectangle(first - IMPLANT, ya + 935, end + 1295, ya + 2025)
    d.shapes["psdm"].extend(gdstk.boolean(psdm, n_taps, "not"))
    d.shapes["psdm"].extend(p_taps)
    nsdm = rectangle(first - IMPLANT, ya + 2415, end + 1295, ya + 3085)
    d.shapes["nsdm"].extend(gdstk.boolean(nsdm, p_taps, "not"))
    d.shapes["nsdm"].extend(n_taps)
    d.box("nwell", first - 300, ya - 300, end + 2250, ya + 2160)
    return lefts


# ============================================================================
# Common-gate quad: dummy A1 | B1 B2 | A2 dummy, each finger W 4 / L 2
# ============================================================================
ISLAND    = 4960
QUAD_GAP  = 600
REGIONS   = (60, 2395, 4730)                # licon x of the three contact regions
GATES     = ((310, 2310), (2650, 4650))
QUAD_NETS = [("pgnd", "pgnd", "gate_ref"), ("in", "out", "in"), ("gate_ref", "pgnd", "pgnd")]


def quad(d, xq, yq, local_y, pgnd_y):
    """The pair, its dummies and the p tap above; returns the x of each drop to a local bus."""
    drops = {"gate_ref": [], "out": [], "in": [], "pgnd": []}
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
            net = QUAD_NETS[i][region]
            for y in spread(yq + 215, yq + 3785, CUT, LICON_GAP):
                d.cut("licon", x + lx, y)
            for y in spread(yq + 295, yq + 3705, CUT, MCON_GAP):
                d.cut("mcon", x + lx, y)
            top = yq + 4495 if net in ("gate_ref", "pgnd") else yq + 3865
            d.box("li", x + lx, yq + 135, x + lx + CUT, top)
            if net == "pgnd":
                d.box("m1", x + lx - 45, yq + 235, x + lx + 215, yq + 3765)
                via(d, x + lx + 85, pgnd_y)
            else:
                d.box("m1", x + lx - 45, local_y[net] - 160, x + lx + 215, yq + 3765)
                via(d, x + lx + 85, local_y[net])
            drops[net].append(x + lx + 85)

    # dummy gates tied to the pgnd regions beside them
    d.box("li", islands[0] + 60, yq + 4165, islands[0] + 2565, yq + 4495)
    d.box("li", islands[2] + 2395, yq + 4165, islands[2] + 4900, yq + 4495)

    # gate bar of the four active fingers, contacted over the two gate_ref drains
    d.box("poly", islands[0] + 2650, yq + 4160, islands[2] + 2310, yq + 4500)
    for x in (islands[0] + 4730, islands[2] + 60):
        d.cut("licon", x, yq + 4245)
        d.box("npc", x - NPC_MARGIN, yq + 4145, x + CUT + NPC_MARGIN, yq + 4515)
    right = islands[2] + ISLAND
    d.box("nsdm", xq - IMPLANT, yq - IMPLANT, right + IMPLANT, yq + 4000 + IMPLANT)

    # p tap along the top, on vss. pgnd gets no tap of its own, because a
    # second substrate tap would short it to vss.
    d.box("tap", xq, yq + 4800, right, yq + 5210)
    d.box("psdm", xq - IMPLANT, yq + 4675, right + IMPLANT, yq + 5335)
    for x in spread(xq + 120, right - 120, CUT, LICON_GAP):
        d.cut("licon", x, yq + 4920)
    d.box("li", xq + 40, yq + 4880, right - 40, yq + 5130)
    for x in spread(xq + 120, right - 120, CUT, MCON_GAP):
        d.cut("mcon", x, yq + 4920)
    d.box("m1", xq, yq + 4860, right + 450, yq + 5150)
    d.label("m1", "vss", xq + 1000, yq + 5005)
    return drops, right


# ============================================================================
# Power switch: W 1.9 / L 0.15 in one finger, drain below the gate
# ============================================================================
SWITCH_W = 1900
SOURCE_Y = 605                               # centre of the source strip above the diffusion's base


def power_switch(d, x0, y0, in_x, in_bus_y):
    """xpower in a p-tap ring (vss) and an n-well ring (vdd) around that."""
    def b(layer, a, c, e, f):
        d.box(layer, x0 + a, y0 + c, x0 + e, y0 + f)

    w = SWITCH_W
    b("diff", 0, 0, w, 750)
    b("nsdm", -IMPLANT, -IMPLANT, w + IMPLANT, 750 + IMPLANT)
    b("poly", -130, 300, w + 500, 450)
    b("poly", w + 160, 210, w + 500, 540)
    for y in (60, 520):
        for x in spread(60, w - 60, CUT, LICON_GAP):
            d.cut("licon", x0 + x, y0 + y)
        b("li", 55, y, w - 55, y + CUT)
        for x in spread(100, w - 100, CUT, MCON_GAP):
            d.cut("mcon", x0 + x, y0 + y)

    # drain (in) and source (pgnd) strips, each up to metal2
    for y in (145, SOURCE_Y):
        b("m1", 85, y - 130, w - 85, y + 130)
        b("m2", 85, y - 130, w - 85, y + 130)
        for x in spread(300, w - 300, VIA, 400):
            d.cut("via", x0 + x, y0 + y - VIA // 2, VIA)
    d.box("m2", in_x - 130, in_bus_y - 160, in_x + 130, y0 + 275)

    # gate: contact on the pad, up to metal2 and out to the right edge
    poly_contact(d, x0 + w + 245, y0 + 290)
    d.cut("mcon", x0 + w + 245, y0 + 290)
    b("m1", w + 170, 215, w + 490, 535)
    b("via", w + 255, 300, w + 405, 450)
    b("m2", w + 170, 215, w + 2350, 535)
    d.label("m2", "gate", x0 + w + 2000, y0 + 375)

    # Guard rings: p taps on vss and, outside them, an n-well ring on vdd that
    # collects the electrons injected while in sits below pgnd. The n-well
    # ring has no metal1 on its upper left side, where vss crosses to the
    # p-tap ring.
    ring(d, x0 - 400, y0 - 400, x0 + w + 800, y0 + 1150, "p")
    inner = (-1325, -1325, w + 1725, 2075)
    ring(d, x0 + inner[0], y0 + inner[1], x0 + inner[2], y0 + inner[3], "n", metal_sides="rbt")
    band = (TAP_WIDTH - 290) // 2
    side = inner[0] - TAP_WIDTH
    b("m1", side + band, inner[1] - TAP_WIDTH + band, inner[0] - band, 300)
    for y in spread(y0 + inner[1] + 80, y0 + 220, CUT, MCON_GAP):
        d.cut("mcon", x0 + side + (TAP_WIDTH - CUT) // 2, y)
    hole = rectangle(x0 + inner[0] + WELL_MARGIN, y0 + inner[1] + WELL_MARGIN,
                     x0 + inner[2] - WELL_MARGIN, y0 + inner[3] - WELL_MARGIN)
    edge = TAP_WIDTH + WELL_MARGIN
    well = rectangle(x0 + inner[0] - edge, y0 + inner[1] - edge, x0 + inner[2] + edge, y0 + inner[3] + edge)
    d.shapes["nwell"].extend(gdstk.boolean(well, hole, "not"))
    return x0 + inner[0] - TAP_WIDTH, x0 - 400 - TAP_WIDTH


# ============================================================================
# Cell
# ============================================================================
def clamp_core():
    d = Drawing("clamp_core")
    yb = 1025                                  # bottom of the array's islands
    channel = yb + ISLAND_H + 400 + TAP_WIDTH + 450
    bus_y = {net: channel + i * BUS_PITCH for i, net in enumerate(BUSES)}
    links, (ring_x0, ring_x1, ring_y0, ring_y1) = current_array(d, yb, bus_y)
    d.label("m1", "vdd", 5000, ring_y0 - TAP_WIDTH // 2)

    ya = channel + 3300                        # steering row
    lefts = trim_block(d, ya, bus_y, links)

    local_y = {"gate_ref": channel + 3500, "out": channel + 4000, "in": channel + 4500}
    xq, yq = 3215, channel + 5040
    pgnd_y = ya + 1950 + SOURCE_Y
    drops, quad_right = quad(d, xq, yq, local_y, pgnd_y)
    for gap, net in ((9, "gate_ref"), (10, "out")):
        x = gap_x(gap)
        d.box("m1", x - 130, bus_y[net] - 160, x + 130, local_y[net] + 160)
        via(d, x, bus_y[net])
        via(d, x, local_y[net])
        links[net].append(x)
        drops[net].append(x)

    # channel buses
    for net, xs in links.items():
        d.box("m2", min(xs) - 300, bus_y[net] - 160, max(xs) + 300, bus_y[net] + 160)
    d.label("m2", "ibias", links["ibias"][0], bus_y["ibias"])
    d.label("m2", "out", links["out"][0], bus_y["out"])

    # power switch right of the trim block, its outer ring on the array ring's metal
    x0, y0 = ring_x1 - 1725 - SWITCH_W, ya + 1950
    x_in = x0 + SWITCH_W // 2
    outer_left, inner_left = power_switch(d, x0, y0, x_in, local_y["in"])

    # local buses under the quad; in and pgnd run on to the power switch
    for net in ("gate_ref", "out"):
        xs = drops[net]
        d.box("m2", min(xs) - 300, local_y[net] - 160, max(xs) + 300, local_y[net] + 160)
    d.box("m2", min(drops["in"]) - 300, local_y["in"] - 160, x_in + 130, local_y["in"] + 160)
    d.label("m2", "in", drops["in"][0], local_y["in"])
    d.box("m2", min(drops["pgnd"]) - 300, pgnd_y - 160, x0 + SWITCH_W - 85, pgnd_y + 160)
    d.label("m2", "pgnd", drops["pgnd"][0], pgnd_y)

    # supplies: vdd from the inverter pfets to the switch's n-well ring and
    # down to the array ring; vss from the quad's tap through the inverter
    # nfets to the switch's p-tap ring
    d.box("m1", lefts[0] + 1480, ya + 1335, outer_left + 350, ya + 1625)
    d.box("m1", ring_x1 + 60, ring_y1, ring_x1 + 350, y0 - 1325)
    d.box("m1", quad_right + 160, ya + 2605, quad_right + 450, yq + 5150)
    d.box("m1", quad_right + 160, ya + 2605, inner_left + 350, ya + 2895)
    return d.finish()


def main(output=DEFAULT_OUTPUT):
    library = gdstk.Library("clamp_core", unit=1e-6, precision=1e-9)
    library.add(clamp_core())
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)


if __name__ == "__main__":
    main(*sys.argv[1:2])
