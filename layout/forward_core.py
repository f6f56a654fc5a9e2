#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# forward_core.py    Hand-drawn layout of the forward comparator core
# ----------------------------------------------------------------------------
# Writes the GDS of cells/forward_core.spice. Every device and wire is placed
# by hand here; coordinates are integers in nm (the kit's grid is 5 nm).
#
#   top right   power switch xpower in its n-tap ring (vrect) and p-tap ring
#   middle      common-gate quad (left, n-well on vdd), trim steering and pin
#               inverters (right), local buses under the quad
#   channel     seven metal2 buses, one a net of the current array
#   bottom      103 NMOS current units in 52 columns, dummies, p-tap ring
import sys
from pathlib import Path

import gdstk

from drawing import CUT, IMPLANT, LICON_GAP, MCON_GAP, NPC_MARGIN, TAP_WIDTH, Drawing, poly_contact, ring, spread, via

DEFAULT_OUTPUT = "build/layout/forward_core.gds"

# ============================================================================
# Current array: 52 columns of two W 0.5 / L 4 units sharing a middle drain
# ============================================================================
PITCH      = 830
UNIT_W     = 500
UNIT_L     = 4000
ARRAY_X    = 2500                        # left edge of column 0
COLUMNS    = 52
HALF       = 26                          # the column with one unit (bit 0)
END_BAND   = 310                         # source band at each end
MID_BAND   = 420                         # shared drain band
ISLAND_H   = 2 * END_BAND + 2 * UNIT_L + MID_BAND
HALF_H     = END_BAND + UNIT_L + 335
DUMMY_GAP  = 1320                        # dummy column to column 0, room for the gate contact

# Left half, outside in; the right half mirrors it, then bit 1 and bit 0 sit
# in the middle. R and I are the two 40-unit sinks, D the diode.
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


# ============================================================================
# Current array
# ============================================================================
def column_nets():
    right = LEFT_HALF[::-1]
    return [BRANCH_NET[b] for b in LEFT_HALF + ["1", "0"] + right]


def current_array(d, yb, bus_y):
    """103 units, two dummy columns and the p-tap ring; drains go up to the buses."""
    nets = column_nets()
    links = {net: [] for net in BUSES}          # x of each via on a bus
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
        top = bus_y[nets[k]] + 160
        d.box("m1", x + 120, d0 + 65, x + 380, top)
        via(d, x + 250, bus_y[nets[k]])
        links[nets[k]].append(x + 250)

    # dummies: both gates, both sources and the drain on vss; own poly with a side bridge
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
        poly_contact(d, bridge + 100, d0 + 125)
        d.box("li", min(bridge + 100, x + 165), d0 + 125, max(bridge + 270, x + 335), d0 + 295)

    # shared gate stripes on ibias, contacted at both ends
    for y0 in (g1, g2):
        d.box("poly", ARRAY_X - 460, y0, last + 460, y0 + UNIT_L)
        for x in (ARRAY_X - 380, last + 210):
            middle = y0 + UNIT_L // 2
            for y in (middle - 255, middle + 85):
                d.cut("licon", x, y)
            d.box("npc", x - NPC_MARGIN, middle - 355, x + CUT + NPC_MARGIN, middle + 355)
            d.box("li", x, middle - 335, x + CUT, middle + 335)
            d.cut("mcon", x, middle - 85)
    for x in (ARRAY_X - 295, last + 295):
        d.box("m1", x - 130, g1 + UNIT_L // 2 - 145, x + 130, bus_y["ibias"] + 160)
        via(d, x, bus_y["ibias"])
        links["ibias"].append(x)

    d.box("nsdm", dummies[0] - IMPLANT, yb - IMPLANT, dummies[1] + UNIT_W + IMPLANT, yb + ISLAND_H + IMPLANT)

    # sources: a li strip along each end band, out to the ring
    x0, x1 = dummies[0] - 470 - 300, dummies[1] + UNIT_W + 470 + 300
    for y in (yb + 60, yb + ISLAND_H - 230):
        d.box("li", x0 - 200, y, x1 + 200, y + CUT)
    ring(d, x0, yb - 400, x1, yb + ISLAND_H + 400, "p", metal_sides="lrb")
    return links, (x0, x1, yb - 400, yb + ISLAND_H + 400)


def gap_x(gap):
    """Centre of the gap between column gap and column gap + 1."""
    return ARRAY_X + gap * PITCH + UNIT_W + (PITCH - UNIT_W) // 2


# ============================================================================
# Trim slices: steering pair, pin inverter
# ============================================================================
def trim_slice(d, left, ya, bit, bus_y, links):
    """Row A: out | trim | tail | trim_n | gate_ref, with out and gate_ref
    exchanged on a low-active bit. Row B, C: the inverter's nfet and pfet."""
    L = left
    d.box("diff", L, ya, L + 1950, ya + 420)
    d.box("poly", L + 310, ya - 130, L + 810, ya + 3390)          # trimN through rows A, B, C
    d.box("poly", L + 1140, ya - 130, L + 1640, ya + 870)         # trimN_n, contact above row A
    outer = ("gate_ref", "out") if bit in LOW_ACTIVE else ("out", "gate_ref")
    for x, net in ((L + 60, outer[0]), (L + 890, f"tail{bit}"), (L + 1720, outer[1])):
        d.cut("licon", x, ya + 125)
        d.box("li", x, ya + 40, x + CUT, ya + 380)
        d.cut("mcon", x, ya + 125)
        cx = x + 85
        d.box("m1", cx - 130, bus_y[net] - 160, cx + 130, ya + 355)
        via(d, cx, bus_y[net])
        links[net].append(cx)

    # trimN_n: contact on its gate, li to the inverter drains
    poly_contact(d, L + 1305, ya + 620)
    d.box("li", L + 60, ya + 620, L + 1475, ya + 790)
    d.box("li", L + 60, ya + 620, L + 230, ya + 2815)

    # row B: nfet of the inverter and a p tap
    d.box("diff", L, ya + 1000, L + 1130, ya + 1420)
    d.box("tap", L + 1420, ya + 1030, L + 1830, ya + 1420)
    for x in (L + 60, L + 890, L + 1540):
        d.cut("licon", x, ya + 1125)
    d.box("li", L + 810, ya + 1125, L + 1790, ya + 1295)
    d.cut("mcon", L + 1540, ya + 1125)
    d.box("psdm", L + 1295, ya + 875, L + 1955, ya + 1545)

    # row C: pfet of the inverter and an n tap
    d.box("diff", L, ya + 2060, L + 1130, ya + 2900)
    d.box("tap", L + 1420, ya + 2060, L + 1830, ya + 2900)
    for x in (L + 60, L + 890, L + 1540):
        for y in (ya + 2225, ya + 2565):
            d.cut("licon", x, y)
    d.box("li", L + 810, ya + 2225, L + 1790, ya + 2735)
    d.cut("mcon", L + 1540, ya + 2395)
    d.box("psdm", L - IMPLANT, ya + 1935, L + 1255, ya + 3025)
    d.box("nsdm", L + 1295, ya + 1935, L + 1955, ya + 3025)

    # trim pin: contact at the top of its gate
    poly_contact(d, L + 475, ya + 3140)
    d.cut("mcon", L + 475, ya + 3140)
    d.box("m1", L + 415, ya + 3080, L + 705, ya + 3370)
    d.label("m1", f"trim{bit}", L + 560, ya + 3225)


def trim_block(d, ya, bus_y, links):
    lefts = [gap_x(FIRST_GAP + 3 * i) - 145 for i in range(len(BITS))]
    for left, bit in zip(lefts, BITS):
        trim_slice(d, left, ya, bit, bus_y, links)
    # nsdm of rows A and B in one piece, open where the p taps are
    first, end = lefts[0], lefts[-1] + 2355
    nsdm = gdstk.rectangle(((first - IMPLANT) / 1000, (ya - IMPLANT) / 1000), (end / 1000, (ya + 1545) / 1000))
    taps = [gdstk.rectangle(((x + 1295) / 1000, (ya + 875) / 1000), ((x + 1955) / 1000, (ya + 1545) / 1000)) for x in lefts]
    d.shapes["nsdm"].extend(gdstk.boolean(nsdm, taps, "not"))
    d.box("nwell", first - 300, ya + 1760, lefts[-1] + 2130, ya + 3080)
    return lefts


# ============================================================================
# Common-gate quad: dummy A1 | B1 B2 | A2 dummy, each finger W 4 / L 2
# ============================================================================
ISLAND   = 4960
QUAD_GAP = 600
REGIONS  = (60, 2395, 4730)                 # licon x of the three contact regions
GATES    = ((310, 2310), (2650, 4650))
QUAD_NETS = [("vdd", "vdd", "gate_ref"), ("in", "out", "in"), ("gate_ref", "vdd", "vdd")]


def quad(d, xq, yq, local_y):
    """The pair, its dummies and the n tap above; returns the x of each drop to a local bus."""
    drops = {"gate_ref": [], "out": [], "in": []}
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
            top = {"gate_ref": yq + 4495, "vdd": yq + 4495}.get(net, yq + 3865)
            d.box("li", x + lx, yq + 135, x + lx + CUT, top)
            if net == "vdd":
                d.box("m1", x + lx - 45, yq + 235, x + lx + 215, yq + 5150)
            else:
                bottom = local_y[net] - 160
                d.box("m1", x + lx - 45, bottom, x + lx + 215, yq + 3765)
                via(d, x + lx + 85, local_y[net])
                drops[net].append(x + lx + 85)
    # dummy gates tied to the vdd regions beside them
    d.box("li", islands[0] + 60, yq + 4165, islands[0] + 2565, yq + 4495)
    d.box("li", islands[2] + 2395, yq + 4165, islands[2] + 4900, yq + 4495)
    # gate bar of the four active fingers, contacted over the two gate_ref drains
    d.box("poly", islands[0] + 2650, yq + 4160, islands[2] + 2310, yq + 4500)
    for x in (islands[0] + 4730, islands[2] + 60):
        d.cut("licon", x, yq + 4245)
        d.box("npc", x - NPC_MARGIN, yq + 4145, x + CUT + NPC_MARGIN, yq + 4515)
    right = islands[2] + ISLAND
    d.box("psdm", xq - IMPLANT, yq - IMPLANT, right + IMPLANT, yq + 4000 + IMPLANT)
    # n tap along the top, vdd
    d.box("tap", xq, yq + 4800, right, yq + 5210)
    d.box("nsdm", xq - IMPLANT, yq + 4675, right + IMPLANT, yq + 5335)
    for x in spread(xq + 120, right - 120, CUT, LICON_GAP):
        d.cut("licon", x, yq + 4920)
    d.box("li", xq + 40, yq + 4880, right - 40, yq + 5130)
    for x in spread(xq + 120, right - 120, CUT, MCON_GAP):
        d.cut("mcon", x, yq + 4920)
    d.box("m1", xq, yq + 4860, right, yq + 5150)
    d.label("m1", "vdd", xq + 1000, yq + 5005)
    d.box("nwell", xq - 300, yq - 300, right + 300, yq + 5510)
    return drops, islands


# ============================================================================
# Power switch: W 8 / L 0.18 in two fingers, drain in the middle
# ============================================================================
FINGER_W = 4000
GATE_L   = 180


def power_switch(d, x0, y0, in_bus_y):
    """xpower with its n-tap ring (vrect) in its own well and a p-tap ring (vss) around."""
    def b(layer, a, c, e, f):
        d.box(layer, x0 + a, y0 + c, x0 + e, y0 + f)

    w = FINGER_W
    b("diff", 0, 0, w, 1260)
    b("psdm", -IMPLANT, -IMPLANT, w + IMPLANT, 1260 + IMPLANT)
    b("poly", -130, 295, w + 500, 295 + GATE_L)
    b("poly", -130, 965 - GATE_L, w + 500, 965)
    b("poly", w + 160, 295, w + 500, 965)
    for y in (60, 545, 1030):
        for x in range(135, w - 134, 340):
            d.cut("licon", x0 + x, y0 + y)
        b("li", 55, y, w - 55, y + CUT)
        for x in range(225, w - 224, 360):
            d.cut("mcon", x0 + x, y0 + y)
    b("m1", -665, 30, w - 165, 260)           # source, to the ring
    b("m1", -665, 1000, w - 165, 1230)        # source, to the ring
    b("m1", 165, 500, w - 165, 760)           # drain, in
    for x in (600, w // 2, w - 600):
        b("via", x - 75, 555, x + 75, 705)
    b("m2", -2150, 500, w - 165, 760)
    b("m2", -2150, in_bus_y - y0 - 160, -1890, 760)
    # gate: contact on the bar, up to metal2 and out to the right edge
    poly_contact(d, x0 + w + 245, y0 + 545)
    d.cut("mcon", x0 + w + 245, y0 + 545)
    b("m1", w + 170, 470, w + 490, 790)
    b("via", w + 255, 555, w + 405, 705)
    b("m2", w + 170, 470, w + 2100, 790)
    d.label("m2", "gate", x0 + w + 1800, y0 + 630)
    ring(d, x0 - 400, y0 - 400, x0 + w + 800, y0 + 1660, "n")
    d.label("m1", "vrect", x0 + 2000, y0 + 1865)
    b("nwell", -990, -990, w + 1390, 2250)
    ring(d, x0 - 1290, y0 - 1290, x0 + w + 1690, y0 + 2550, "p")


# ============================================================================
# Cell
# ============================================================================
def forward_core():
    d = Drawing("forward_core")
    yb = 810                                   # bottom of the array's islands
    channel = yb + ISLAND_H + 400 + TAP_WIDTH + 450
    bus_y = {net: channel + i * BUS_PITCH for i, net in enumerate(BUSES)}
    links, (ring_x0, ring_x1, ring_y0, ring_y1) = current_array(d, yb, bus_y)
    d.label("m1", "vss", 5000, ring_y0 - TAP_WIDTH // 2)

    ya = channel + 3300                        # steering row
    lefts = trim_block(d, ya, bus_y, links)

    local_y = {"gate_ref": channel + 3500, "out": channel + 4000, "in": channel + 4500}
    xq, yq = 3000, channel + 5040
    drops, islands = quad(d, xq, yq, local_y)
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

    # local buses under the quad; in runs on to the power switch
    x_in = ring_x1 - 7340
    for net, xs in drops.items():
        stop = x_in + 260 if net == "in" else max(xs) + 300
        d.box("m2", min(xs) - 300, local_y[net] - 160, stop, local_y[net] + 160)
    d.label("m2", "in", drops["in"][0], local_y["in"])

    # supplies: vdd from the quad to the inverter pfets, vss from the ring to the p taps
    d.box("m1", islands[2] + 4685, ya + 2335, lefts[-1] + 1770, ya + 2625)
    x_vss = ring_x1 + 60
    d.box("m1", lefts[0] + 1480, ya + 1065, x_vss + 290, ya + 1355)

    x0, y0 = x_in + 2150, ya + 5340
    power_switch(d, x0, y0, local_y["in"])
    d.box("m1", x_vss, ring_y1, x_vss + 290, y0 - 1290 - 60)
    return d.finish()


def main(output=DEFAULT_OUTPUT):
    library = gdstk.Library("forward_core", unit=1e-6, precision=1e-9)
    library.add(forward_core())
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)


if __name__ == "__main__":
    main(*sys.argv[1:2])
