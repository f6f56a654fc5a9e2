#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coldstart_bridge.py    Hand-drawn layout of the passive cold-start bridge
# ----------------------------------------------------------------------------
import sys

import gdstk

from drawing import CUT, IMPLANT, LICON_GAP, MCON_GAP, NPC_MARGIN, VIA, Drawing, ring, spread, write_gds

DEFAULT_OUTPUT = "build/layout/coldstart_bridge.gds"
BOUNDARY       = (235, 4)

# ============================================================================
# Device: W 40 / L 0.5 in 8 fingers of 5 um, rail on the outer regions
# ============================================================================
FINGERS    = 8
FINGER_W   = 5000
GATE_L     = 500
REGION     = 290                          # source and drain width
PITCH      = REGION + GATE_L
LENGTH     = FINGERS * PITCH + REGION     # diffusion along x
BAR        = (5250, 5600)                 # gate bar above the fingers
RAIL_BUS   = (5190, 6250)                 # metal1 from the bar into the inner ring
PIN_BUS    = (-760, -260)                 # terminal bus below the fingers
CENTRE     = LENGTH // 2

# rings as the box inside each tap band, in device coordinates
INNER      = (-700, -1160, LENGTH + 700, 5900)
OUTER      = (-1810, -2270, LENGTH + 1810, 7010)
WELL_PAD   = 300                          # n-well beyond an n-tap band
RING_BAND  = 410
PLATE_X    = (-1500, LENGTH + 1490)       # rail plate across the outer ring
STRAP_GND  = OUTER[0] - RING_BAND // 2    # metal2 strap over the outer ring's left band
STRAP_RAIL = OUTER[2] + RING_BAND // 2    # and over its right band

# ============================================================================
# Floor plan: a column for each terminal, PMOS above NMOS
# ============================================================================
EDGE       = 2000                         # outermost well or tap to the cell edge
SPACE      = 2000                         # outer ring to outer ring
RAIL_W     = 2000
RAIL_GAP   = 500                          # outer ring to the metal1 rail
PIN_STRAP  = 1000
SUPPLY_STRAP = 400
OUTER_WELL = (OUTER[0] - RING_BAND - WELL_PAD, OUTER[1] - RING_BAND - WELL_PAD,
              OUTER[2] + RING_BAND + WELL_PAD, OUTER[3] + RING_BAND + WELL_PAD)


class Frame:
    """Device coordinates on the cell, mirrored in y for the NMOS."""

    def __init__(self, d, ox, oy, flip):
        self.d, self.ox, self.oy, self.flip = d, ox, oy, flip

    def y(self, y):
        return self.oy - y if self.flip else self.oy + y

    def rect(self, x0, y0, x1, y1):
        ya, yb = sorted((self.y(y0), self.y(y1)))
        return self.ox + x0, ya, self.ox + x1, yb

    def box(self, layer, x0, y0, x1, y1):
        self.d.box(layer, *self.rect(x0, y0, x1, y1))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x, y, x + size, y + size)


def via_field(d, x0, y0, x1, y1):
    """Via1 cuts filling a box, with metal1 and metal2 over the whole box."""
    d.box("m1", x0, y0, x1, y1)
    d.box("m2", x0, y0, x1, y1)
    for x in spread(x0 + 90, x1 - 90, VIA, 170):
        for y in spread(y0 + 90, y1 - 90, VIA, 170):
            d.box("via", x, y, x + VIA, y + VIA)


# ============================================================================
# One diode-connected device with its two rings
# ============================================================================
def device(f, kind):
    """PMOS (kind 'p') or NMOS ('n'); the gate bar and rail bus face the rail."""
    f.box("diff", 0, 0, LENGTH, FINGER_W)
    f.box("psdm" if kind == "p" else "nsdm", -IMPLANT, -IMPLANT, LENGTH + IMPLANT, FINGER_W + IMPLANT)
    f.box("lvtn", -300, -300, LENGTH + 300, FINGER_W + 200)

    # fingers joined by a bar, contacted along its length
    for k in range(FINGERS):
        x = k * PITCH + REGION
        f.box("poly", x, -130, x + GATE_L, BAR[1])
    f.box("poly", REGION, BAR[0], LENGTH - REGION, BAR[1])
    licons = spread(REGION + 80, LENGTH - REGION - 80, CUT, LICON_GAP)
    for x in licons:
        f.cut("licon", x, BAR[0] + 90)
    f.box("npc", licons[0] - NPC_MARGIN, BAR[0] - 10, licons[-1] + CUT + NPC_MARGIN, BAR[1] + 10)
    f.box("li", 60, BAR[0] + 10, LENGTH - 60, BAR[1] - 10)
    for x in spread(100, LENGTH - 100, CUT, MCON_GAP):
        f.cut("mcon", x, BAR[0] + 90)

    # regions: even ones on the rail, odd ones on the terminal. The terminal
    # takes the four inner regions of both devices, so only rail diffusion
    # faces the rings; the NMOS's junction estimates in the schematic assume
    # the reverse, which LVS does not compare.
    for k in range(FINGERS + 1):
        x = k * PITCH + 60
        rail = k % 2 == 0
        for y in spread(60, FINGER_W - 60, CUT, LICON_GAP):
            f.cut("licon", x, y)
        f.box("li", x, 125, x + CUT, BAR[1] - 10 if rail else FINGER_W - 125)
        for y in spread(125, FINGER_W - 125, CUT, MCON_GAP):
            f.cut("mcon", x, y)
        if rail:
            f.box("m1", x - 30, 195, x + CUT + 30, RAIL_BUS[0])
        else:
            f.box("m1", x - 30, PIN_BUS[0], x + CUT + 30, FINGER_W - 195)

    f.box("m1", 0, PIN_BUS[0], LENGTH, PIN_BUS[1])
    f.box("m1", INNER[0] - 350, RAIL_BUS[0], INNER[2] + 350, RAIL_BUS[1])

    # guard rings; the outer ring leaves its rail side bare for the plate
    bare = "lrt" if f.flip else "lrb"
    if kind == "p":
        ring(f.d, *f.rect(*INNER), "n")
        f.box("nwell", INNER[0] - RING_BAND - WELL_PAD, INNER[1] - RING_BAND - WELL_PAD,
              INNER[2] + RING_BAND + WELL_PAD, INNER[3] + RING_BAND + WELL_PAD)
        ring(f.d, *f.rect(*OUTER), "p", metal_sides=bare)
    else:
        ring(f.d, *f.rect(*INNER), "p")
        ring(f.d, *f.rect(*OUTER), "n", metal_sides=bare)
        x0, y0, x1, y1 = OUTER_WELL
        u0, v0, u1, v1 = OUTER[0] + WELL_PAD, OUTER[1] + WELL_PAD, OUTER[2] - WELL_PAD, OUTER[3] - WELL_PAD
        for a, b, c, e in ((x0, y0, x1, v0), (x0, v1, x1, y1), (x0, v0, u0, v1), (u1, v0, x1, v1)):
            f.box("nwell", a, b, c, e)

    # rail plate from the inner ring's bus out over the outer ring
    f.box("m1", PLATE_X[0], RAIL_BUS[0], PLATE_X[1], OUTER_WELL[3] + RAIL_GAP + 100)

    # via rows on the terminal bus and down the outer ring's band
    x0, y0, x1, y1 = f.rect(CENTRE - PIN_STRAP // 2 + 30, PIN_BUS[0], CENTRE + PIN_STRAP // 2 - 30, PIN_BUS[1])
    via_field(f.d, x0, y0, x1, y1)
    strap = STRAP_GND if kind == "p" else STRAP_RAIL
    x0, y0, x1, y1 = f.rect(strap - 170, OUTER[1] - 200, strap + 170, OUTER[3] + 200)
    via_field(f.d, x0, y0, x1, y1)


# ============================================================================
# Cell
# ============================================================================
def coldstart_bridge():
    d = Drawing("coldstart_bridge")
    far = OUTER_WELL[3] + RAIL_GAP                     # device y of the rail's near edge
    column = OUTER_WELL[2] - OUTER_WELL[0] + SPACE
    xs = [EDGE - OUTER_WELL[0], EDGE - OUTER_WELL[0] + column]
    y_nmos = RAIL_W + far
    y_pmos = y_nmos + OUTER_WELL[1] * -2 + SPACE
    top = y_pmos + far + RAIL_W
    right = xs[1] + OUTER_WELL[2] + EDGE

    # rails
    d.box("m1", 0, 0, right, RAIL_W)
    d.box("m1", 0, top - RAIL_W, right, top)
    d.label("m1", "pgnd", right // 2, RAIL_W // 2)
    d.label("m1", "vrect", right // 2, top - RAIL_W // 2)

    for x, pin in zip(xs, ("ina", "inb")):
        pmos = Frame(d, x, y_pmos, False)
        nmos = Frame(d, x, y_nmos, True)
        device(pmos, "p")
        device(nmos, "n")

        # terminal strap between the two devices
        x0, y_low, x1, y_high = nmos.rect(CENTRE - PIN_STRAP // 2, PIN_BUS[0], CENTRE + PIN_STRAP // 2, PIN_BUS[0])
        d.box("m2", x0, y_low, x1, pmos.y(PIN_BUS[0]))
        d.label("m2", pin, x + CENTRE, (y_low + pmos.y(PIN_BUS[0])) // 2)

        # supply straps: the PMOS outer ring down to pgnd, the NMOS outer ring up to vrect
        gx = x + STRAP_GND
        d.box("m2", gx - SUPPLY_STRAP // 2, 0, gx + SUPPLY_STRAP // 2, pmos.y(OUTER[3] + 200))
        via_field(d, gx - 170, 200, gx + 170, RAIL_W - 200)
        rx = x + STRAP_RAIL
        d.box("m2", rx - SUPPLY_STRAP // 2, nmos.y(OUTER[3] + 200), rx + SUPPLY_STRAP // 2, top)
        via_field(d, rx - 170, top - RAIL_W + 200, rx + 170, top - 200)

    cell = d.finish()
    cell.add(gdstk.rectangle((0, 0), (right / 1000, top / 1000), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return cell


def main(output=DEFAULT_OUTPUT):
    write_gds(coldstart_bridge(), output)


if __name__ == "__main__":
    main(*sys.argv[1:2])
