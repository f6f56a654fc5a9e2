#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# forward_core.py    Hand-drawn layout of the forward comparator core
# ----------------------------------------------------------------------------
# Writes the GDS of cells/forward_core.spice from the parts in core_parts.py
# and its own power switch; coordinates are integers in nm.
#
#   top right   power switch xpower in its n-tap ring (vrect) and p-tap ring
#   middle      common-gate quad (left, n-well on vdd), trim steering and pin
#               inverters (right), local buses under the quad
#   channel     seven metal2 buses, one a net of the current array
#   bottom      88 NMOS current units in 44 columns, 15 trim columns of
#               series pairs, dummies, p-tap ring
import sys

from core_parts import FORWARD, bus, core_body, gate_pin
from drawing import CUT, IMPLANT, Drawing, ring, write_gds

DEFAULT_OUTPUT = "build/layout/forward_core.gds"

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
    gate_pin(d, x0 + w + 245, y0 + 545, x0 + w + 2100)

    # rings: n taps on vrect in the switch's own well, p taps on vss around
    ring(d, x0 - 400, y0 - 400, x0 + w + 800, y0 + 1660, "n")
    d.label("m1", "vrect", x0 + 2000, y0 + 1865)
    b("nwell", -990, -990, w + 1390, 2250)
    ring(d, x0 - 1290, y0 - 1290, x0 + w + 1690, y0 + 2550, "p")


# ============================================================================
# Cell
# ============================================================================
def forward_core():
    d = Drawing("forward_core")
    core = core_body(d, FORWARD)
    ring_x1, ring_y1 = core.ring[1], core.ring[3]

    # in runs on from the quad to the power switch
    x_in = ring_x1 - 7340
    bus(d, core.drops["in"], core.local_y["in"], stop=x_in + 260)
    d.label("m2", "in", core.drops["in"][0], core.local_y["in"])

    # supplies: vdd from the quad to the inverter pfets, vss from the ring to the p taps
    vdd, vss = core.straps["vdd"], core.straps["vss"]
    d.box("m1", core.islands[2] + 4685, vdd - 145, core.lefts[-1] + 1770, vdd + 145)
    x_vss = ring_x1 + 60
    d.box("m1", core.lefts[0] + 1480, vss - 145, x_vss + 290, vss + 145)

    x0, y0 = x_in + 2150, core.ya + 5340
    power_switch(d, x0, y0, core.local_y["in"])
    d.box("m1", x_vss, ring_y1, x_vss + 290, y0 - 1290 - 60)
    return d.finish()


def main(output=DEFAULT_OUTPUT):
    write_gds(forward_core(), output)


if __name__ == "__main__":
    main(*sys.argv[1:2])
