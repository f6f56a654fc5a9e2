#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clamp_core.py    Hand-drawn layout of the ground-clamp comparator core
# ----------------------------------------------------------------------------
import sys

import gdstk

from core_parts import CLAMP, ISLAND, WELL_MARGIN, bus, core_body, gate_pin, rectangle
from drawing import CUT, IMPLANT, LICON_GAP, MCON_GAP, TAP_WIDTH, VIA, Drawing, ring, spread, write_gds

DEFAULT_OUTPUT = "build/layout/clamp_core.gds"

# ============================================================================
# Power switch: W 1.9 / L 0.15 in one finger, drain below the gate
# ============================================================================
SWITCH_W    = 1900
SOURCE_Y    = 605                            # centre of the source strip above the diffusion's base
SWITCH_RISE = 1950                           # diffusion's base above the steering row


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
    gate_pin(d, x0 + w + 245, y0 + 290, x0 + w + 2350)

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
    core = core_body(d, CLAMP, source_bus=SWITCH_RISE + SOURCE_Y)
    ring_x1, ring_y1 = core.ring[1], core.ring[3]

    # power switch right of the trim block, its outer ring on the array ring's metal
    x0, y0 = ring_x1 - 1725 - SWITCH_W, core.ya + SWITCH_RISE
    x_in = x0 + SWITCH_W // 2
    outer_left, inner_left = power_switch(d, x0, y0, x_in, core.local_y["in"])

    # in and pgnd run on from the quad to the power switch
    bus(d, core.drops["in"], core.local_y["in"], stop=x_in + 130)
    d.label("m2", "in", core.drops["in"][0], core.local_y["in"])
    bus(d, core.drops["pgnd"], core.local_y["pgnd"], stop=x0 + SWITCH_W - 85)
    d.label("m2", "pgnd", core.drops["pgnd"][0], core.local_y["pgnd"])

    # supplies: vdd from the inverter pfets to the switch's n-well ring and
    # down to the array ring; vss from the quad's tap through the inverter
    # nfets to the switch's p-tap ring
    vdd, vss = core.straps["vdd"], core.straps["vss"]
    quad_right = core.islands[2] + ISLAND
    d.box("m1", core.lefts[0] + 1480, vdd - 145, outer_left + 350, vdd + 145)
    d.box("m1", ring_x1 + 60, ring_y1, ring_x1 + 350, y0 - 1325)
    d.box("m1", quad_right, core.yq + 4860, quad_right + 450, core.yq + 5150)
    d.box("m1", quad_right + 160, vss - 145, quad_right + 450, core.yq + 5150)
    d.box("m1", quad_right + 160, vss - 145, inner_left + 350, vss + 145)
    return d.finish()


def main(output=DEFAULT_OUTPUT):
    write_gds(clamp_core(), output)


if __name__ == "__main__":
    main(*sys.argv[1:2])
