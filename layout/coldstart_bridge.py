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
# Devices: W 40 in 8 fingers of 5 um, L 0.5 but for the switch
# ============================================================================
FINGERS    = 8
FINGER_W   = 5000
GATE_L     = 500
REGION     = 290                          # source and drain width
PITCH      = REGION + GATE_L
LENGTH     = FINGERS * PITCH + REGION     # diffusion along x
BAR        = (5250, 5600)                 # diode gate bar above the fingers
RAIL_BUS   = (5190, 6250)                 # metal1 from the bar into the inner ring
LOWER_BUS  = (-760, -260)                 # below the diode: terminal, or gated node over a switch
CENTRE     = LENGTH // 2

# switch under the forward diode, centred, its gate bar under its fingers
SWITCH_L   = 350
SWITCH_LEFT = (LENGTH - FINGERS * (REGION + SWITCH_L) - REGION) // 2
SWITCH     = (-5960, -960)                # diffusion along y
SWITCH_BAR = (SWITCH[0] - 600, SWITCH[0] - 250)
SWITCH_PIN = (SWITCH_BAR[0] - 700, SWITCH_BAR[0] - 200)
READY_PAD  = (LENGTH + 130, LENGTH + 560) # bar end: poly contact up to metal3
BAR_END    = LENGTH + 600

# rings as the box inside each tap band, in device coordinates
RING_GAP   = 1110                         # inner ring box to outer ring box
WELL_PAD   = 300                          # n-well beyond an n-tap band
RING_BAND  = 410
INNER      = {"p": (-700, SWITCH_PIN[0] - 400, LENGTH + 700, 5900),
              "n": (-700, LOWER_BUS[0] - 400, LENGTH + 700, 5900)}
OUTER      = {kind: (x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + RING_GAP)
              for kind, (x0, y0, x1, y1) in INNER.items()}
OUTER_WELL = {kind: (x0 - RING_BAND - WELL_PAD, y0 - RING_BAND - WELL_PAD, x1 + RING_BAND + WELL_PAD, y1 + RING_BAND + WELL_PAD)
              for kind, (x0, y0, x1, y1) in OUTER.items()}
PLATE_X    = (-1500, LENGTH + 1490)       # rail plate across the outer ring
STRAP_GND  = OUTER["p"][0] - RING_BAND // 2  # metal2 strap over the outer ring's left band
STRAP_RAIL = OUTER["n"][2] + RING_BAND // 2  # and over its right band

# ============================================================================
# Floor plan: a column for each terminal, PMOS above NMOS
# ============================================================================
EDGE       = 2000                         # outermost well or tap to the cell edge
SPACE      = 2000                         # outer ring to outer ring
RAIL_W     = 2000
RAIL_GAP   = 500                          # outer ring to the metal1 rail
PIN_STRAP  = 1000
SUPPLY_STRAP = 400
READY_W    = 500                          # metal3 ready bus across both columns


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
# Finger rows
# ============================================================================
class Row:
    """Eight fingers of one gate length from x left, diffusion from y bottom."""

    def __init__(self, f, left, bottom, gate):
        self.f, self.left, self.bottom, self.gate = f, left, bottom, gate
        self.pitch = REGION + gate
        self.length = FINGERS * self.pitch + REGION
        self.right = left + self.length

    def fingers(self, implant, gate_from, gate_to):
        """Diffusion, implant and poly fingers, each running from gate_from to gate_to."""
        f, x0, y0 = self.f, self.left, self.bottom
        f.box("diff", x0, y0, self.right, y0 + FINGER_W)
        f.box(implant, x0 - IMPLANT, y0 - IMPLANT, self.right + IMPLANT, y0 + FINGER_W + IMPLANT)
        for k in range(FINGERS):
            x = x0 + k * self.pitch + REGION
            f.box("poly", x, gate_from, x + self.gate, gate_to)

    def gate_bar(self, y0, y1, x_end, metal):
        """Poly bar joining the fingers, contacted along its length in li; with
        metal, also in metal1 all along."""
        f, left = self.f, self.left
        f.box("poly", left + REGION, y0, x_end, y1)
        licons = spread(left + REGION + 80, x_end - 80, CUT, LICON_GAP)
        for x in licons:
            f.cut("licon", x, y0 + 90)
        f.box("npc", licons[0] - NPC_MARGIN, y0 - 10, licons[-1] + CUT + NPC_MARGIN, y1 + 10)
        f.box("li", left + 60, y0 + 10, max(self.right - 60, x_end - 40), y1 - 10)
        if metal:
            for x in spread(left + 100, self.right - 100, CUT, MCON_GAP):
                f.cut("mcon", x, y0 + 90)

    def regions(self, nets, spans):
        """Contacts and metal1 of each region. nets gives the net of the even
        and the odd regions, spans the li and the metal1 reach of each net."""
        f, y0 = self.f, self.bottom
        for k in range(FINGERS + 1):
            x = self.left + k * self.pitch + 60
            net = nets[k % 2]
            for y in spread(y0 + 60, y0 + FINGER_W - 60, CUT, LICON_GAP):
                f.cut("licon", x, y)
            li_low, li_high, m1_low, m1_high = spans[net]
            f.box("li", x, li_low, x + CUT, li_high)
            for y in spread(y0 + 125, y0 + FINGER_W - 125, CUT, MCON_GAP):
                f.cut("mcon", x, y)
            f.box("m1", x - 30, m1_low, x + CUT + 30, m1_high)


# ============================================================================
# PMOS: forward diode on the rail, switch on the terminal
# ============================================================================
def forward_path(f):
    # diode: rail on the even regions, which face the rings, gated node on
    # the odd ones
    diode = Row(f, 0, 0, GATE_L)
    diode.fingers("psdm", -130, BAR[1])
    f.box("lvtn", -300, -300, LENGTH + 300, FINGER_W + 200)
    diode.gate_bar(*BAR, LENGTH - REGION, metal=True)
    diode.regions(("rail", "gated"), {
        "rail":  (125, BAR[1] - 10, 195, RAIL_BUS[0]),
        "gated": (125, FINGER_W - 125, LOWER_BUS[0], FINGER_W - 195),
    })
    f.box("m1", INNER["p"][0] - 350, RAIL_BUS[0], INNER["p"][2] + 350, RAIL_BUS[1])
    f.box("m1", 0, LOWER_BUS[0], LENGTH, LOWER_BUS[1])

    # switch: regular Vt, so no lvtn. The gated node takes the outer regions,
    # so the terminal still keeps to four inner regions, away from the rings.
    switch = Row(f, SWITCH_LEFT, SWITCH[0], SWITCH_L)
    switch.fingers("psdm", SWITCH_BAR[0], SWITCH[1] + 130)
    switch.gate_bar(*SWITCH_BAR, BAR_END, metal=False)
    switch.regions(("gated", "terminal"), {
        "gated":    (SWITCH[0] + 125, SWITCH[1] - 125, SWITCH[0] + 195, LOWER_BUS[1]),
        "terminal": (SWITCH[0] + 125, SWITCH[1] - 125, SWITCH_PIN[0], SWITCH[1] - 195),
    })
    f.box("m1", switch.left, SWITCH_PIN[0], switch.right, SWITCH_PIN[1])

    # ready from the bar's end up to metal3
    centre = (SWITCH_BAR[0] + SWITCH_BAR[1]) // 2
    x = (READY_PAD[0] + READY_PAD[1]) // 2
    f.cut("mcon", x - CUT // 2, centre - CUT // 2)
    f.box("m1", READY_PAD[0], centre - 200, READY_PAD[1], centre + 200)
    f.box("via", x - VIA // 2, centre - VIA // 2, x + VIA // 2, centre + VIA // 2)
    f.box("m2", READY_PAD[0], centre - 200, READY_PAD[1], centre + 200)
    f.box("via2", x - 100, centre - 100, x + 100, centre + 100)
    return f.y(centre)


# ============================================================================
# NMOS: ground diode
# ============================================================================
def ground_diode(f):
    diode = Row(f, 0, 0, GATE_L)
    diode.fingers("nsdm", -130, BAR[1])
    f.box("lvtn", -300, -300, LENGTH + 300, FINGER_W + 200)
    diode.gate_bar(*BAR, LENGTH - REGION, metal=True)

    # the terminal takes the four inner regions, so only pgnd diffusion faces
    # the rings; the schematic's junction estimates assume the reverse, which
    # LVS does not compare
    diode.regions(("rail", "terminal"), {
        "rail":     (125, BAR[1] - 10, 195, RAIL_BUS[0]),
        "terminal": (125, FINGER_W - 125, LOWER_BUS[0], FINGER_W - 195),
    })
    f.box("m1", INNER["n"][0] - 350, RAIL_BUS[0], INNER["n"][2] + 350, RAIL_BUS[1])
    f.box("m1", 0, LOWER_BUS[0], LENGTH, LOWER_BUS[1])


# ============================================================================
# Rings, plate and straps around one device
# ============================================================================
def surround(f, kind, pin_bus):
    inner, outer, well = INNER[kind], OUTER[kind], OUTER_WELL[kind]

    # guard rings; the outer ring leaves its rail side bare for the plate
    bare = "lrt" if f.flip else "lrb"
    if kind == "p":
        ring(f.d, *f.rect(*inner), "n")
        f.box("nwell", inner[0] - RING_BAND - WELL_PAD, inner[1] - RING_BAND - WELL_PAD,
              inner[2] + RING_BAND + WELL_PAD, inner[3] + RING_BAND + WELL_PAD)
        ring(f.d, *f.rect(*outer), "p", metal_sides=bare)
    else:
        ring(f.d, *f.rect(*inner), "p")
        ring(f.d, *f.rect(*outer), "n", metal_sides=bare)
        x0, y0, x1, y1 = well
        u0, v0, u1, v1 = outer[0] + WELL_PAD, outer[1] + WELL_PAD, outer[2] - WELL_PAD, outer[3] - WELL_PAD
        for a, b, c, e in ((x0, y0, x1, v0), (x0, v1, x1, y1), (x0, v0, u0, v1), (u1, v0, x1, v1)):
            f.box("nwell", a, b, c, e)

    # rail plate from the inner ring's bus out over the outer ring
    f.box("m1", PLATE_X[0], RAIL_BUS[0], PLATE_X[1], well[3] + RAIL_GAP + 100)

    # via rows on the terminal bus and down the outer ring's band
    x0, y0, x1, y1 = f.rect(CENTRE - PIN_STRAP // 2 + 30, pin_bus[0], CENTRE + PIN_STRAP // 2 - 30, pin_bus[1])
    via_field(f.d, x0, y0, x1, y1)
    strap = STRAP_GND if kind == "p" else STRAP_RAIL
    x0, y0, x1, y1 = f.rect(strap - 170, outer[1] - 200, strap + 170, outer[3] + 200)
    via_field(f.d, x0, y0, x1, y1)


# ============================================================================
# Cell
# ============================================================================
def coldstart_bridge():
    d = Drawing("coldstart_bridge")
    far = OUTER_WELL["p"][3] + RAIL_GAP                # device y of the rail's near edge
    left = min(OUTER_WELL["p"][0], OUTER_WELL["n"][0])
    column = max(OUTER_WELL["p"][2], OUTER_WELL["n"][2]) - left + SPACE
    xs = [EDGE - left, EDGE - left + column]
    y_nmos = RAIL_W + far
    y_pmos = y_nmos - OUTER_WELL["n"][1] - OUTER_WELL["p"][1] + SPACE
    top = y_pmos + far + RAIL_W
    right = xs[1] + max(OUTER_WELL["p"][2], OUTER_WELL["n"][2]) + EDGE

    # rails
    d.box("m1", 0, 0, right, RAIL_W)
    d.box("m1", 0, top - RAIL_W, right, top)
    d.label("m1", "pgnd", right // 2, RAIL_W // 2)
    d.label("m1", "vrect", right // 2, top - RAIL_W // 2)

    for x, pin in zip(xs, ("ina", "inb")):
        pmos = Frame(d, x, y_pmos, False)
        nmos = Frame(d, x, y_nmos, True)
        ready_y = forward_path(pmos)
        surround(pmos, "p", SWITCH_PIN)
        ground_diode(nmos)
        surround(nmos, "n", LOWER_BUS)

        # terminal strap between the two devices
        x0, y_low, x1, _ = nmos.rect(CENTRE - PIN_STRAP // 2, LOWER_BUS[0], CENTRE + PIN_STRAP // 2, LOWER_BUS[0])
        y_high = pmos.y(SWITCH_PIN[0])
        d.box("m2", x0, y_low, x1, y_high)
        d.label("m2", pin, x + CENTRE, (y_low + y_high) // 2)

        # supply straps: the PMOS outer ring down to pgnd, the NMOS outer ring up to vrect
        gx = x + STRAP_GND
        d.box("m2", gx - SUPPLY_STRAP // 2, 0, gx + SUPPLY_STRAP // 2, pmos.y(OUTER["p"][3] + 200))
        via_field(d, gx - 170, 200, gx + 170, RAIL_W - 200)
        rx = x + STRAP_RAIL
        d.box("m2", rx - SUPPLY_STRAP // 2, nmos.y(OUTER["n"][3] + 200), rx + SUPPLY_STRAP // 2, top)
        via_field(d, rx - 170, top - RAIL_W + 200, rx + 170, top - 200)

    # ready across both columns
    d.box("m3", 0, ready_y - READY_W // 2, right, ready_y + READY_W // 2)
    d.label("m3", "ready", right // 2, ready_y)

    cell = d.finish()
    cell.add(gdstk.rectangle((0, 0), (right / 1000, top / 1000), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return cell


def main(output=DEFAULT_OUTPUT):
    write_gds(coldstart_bridge(), output)


if __name__ == "__main__":
    main(*sys.argv[1:2])
