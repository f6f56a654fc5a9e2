#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py    Hand-drawn layout of the beta-multiplier bias
# ----------------------------------------------------------------------------
import sys

from drawing import CUT, IMPLANT, LICON_GAP, TAP_WIDTH, Drawing, poly_contact, ring, spread, via, write_gds

DEFAULT_OUTPUT = "build/layout/bias.gds"

# ============================================================================
# Channel: one metal2 track a net, bottom up
# ============================================================================
TRACKS = ["vss", "ica", "icb", "cam", "cbm", "vgn", "e", "s", "x", "xb", "enb", "en", "rdy",
          "readyb", "ready", "xr", "x1", "vgp", "fam", "fbm", "ifa", "ifb", "vdd"]
TRACK_PITCH = 500
TRACK_Y     = {net: i * TRACK_PITCH for i, net in enumerate(TRACKS)}

# ============================================================================
# Rows (nm)
# ============================================================================
REGION     = 360                  # contacted source or drain
INNER      = 300                  # uncontacted node inside a stack
UNIT_W     = 1200
UNIT_L     = 10000
UNIT_H     = 2 * REGION + UNIT_L
PITCH      = 1900                 # 700 between islands holds a gate contact 0.235 from p diffusion
DUMMY_ROOM = 1300                 # dummy island to the ring, room for its own gate contact
W_MIN      = 420
KN_L       = 12000

P_BOTTOM   = 11900                # inside edge of the PMOS ring
P_UNITS    = P_BOTTOM + 700
P_SMALL    = P_BOTTOM + 1200      # bottom of the small PMOS diffusions
P_TOP      = P_UNITS + UNIT_H + 700

N_TOP      = -900                 # inside edge of the NMOS ring
N_UNITS    = N_TOP - 700          # top of the NMOS islands
N_SMALL    = N_TOP - 1200         # top of the small NMOS diffusions
N_BOTTOM   = N_UNITS - (2 * REGION + KN_L) - 700
RIGHT      = 137200               # inside right edge of every ring

# ============================================================================
# Mirror arrays, left to right: device names and their drain nets
# ============================================================================
# The PMOS order puts XM3 at -9 -6 -4 1 3 7 8 units from XKP and XM4 at the
# mirror image, so both centroids fall on XKP. Every output is a symmetric pair.
# In the NMOS row the single XDN unit leaves XM1's centroid 0.07 pitch off centre.
P_ORDER     = "dummy DR M3 M4 M4 M3 FB M3 M4 FA M4 KP M3 FA M3 M4 FB M4 M3 M3 M4 DR dummy".split()
P_DRAIN     = {"M3": "vgn", "M4": "vgp", "FA": "fam", "FB": "fbm", "DR": "xr", "KP": "e"}
P_GATE_GAPS = (3, 10, 11, 18)     # gaps after these islands hold the vgp contacts

N_ORDER     = "dummy M1 CA M1 CB M1 M1 DN M1 CB M1 CA M1 dummy".split()
N_DRAIN     = {"M1": "vgn", "CA": "cam", "CB": "cbm", "DN": "x"}
N_GATE_GAPS = (2, 6, 10)
N_SHIFT     = 475                 # NMOS straps fall between the PMOS ones

# ============================================================================
# Small devices: chains of regions and gates (length, gate net)
# ============================================================================
START_CHAIN = ["vdd", (3000, "enb"), None, (3000, "rdy"), None, (18000, "vgn"), None,
               (18000, "vgn"), None, (18000, "vgn"), "s"]
WAKE_CHAIN  = ["xr", (1500, "vss"), "x1", (1500, "vss"), None, (1500, "vss"), None,
               (1500, "vss"), "x", (500, "readyb"), "x1"]
P_CHAINS = [  # x of the left end, chain, width, lvt
    (46400,  START_CHAIN, W_MIN, True),
    (109400, WAKE_CHAIN, W_MIN, False),
    (118900, ["ifa", (450, "readyb"), "fam"], W_MIN, True),
    (121300, ["fbm", (450, "readyb"), "ifb"], W_MIN, True),
    (123400, ["e", (500, "en"), "vdd", (500, "en"), "enb"], W_MIN, False),
    (126400, ["vgp", (500, "en"), "vdd", (500, "x"), "xb"], W_MIN, False),
    (129500, ["readyb", (500, "rdy"), "vdd", (500, "xb"), None, (500, "s"), None,
              (500, "e"), None, (500, "enb"), "rdy"], W_MIN, False),
    (135000, ["ready", (500, "readyb"), "vdd"], 1000, False),
]
N_CHAINS = [
    (41500, ["vgn", (1000, "s"), "vdd"], W_MIN, True),
    (45000, ["enb", (500, "en"), "vss", (500, "enb"), "vgn"], W_MIN, False),
    (48100, ["s", (500, "enb"), "vss", (500, "s"), "x", (500, "enb"), "vss", (500, "x"), "xb"], W_MIN, False),
    (52900, ["readyb", (500, "rdy"), "vss", (500, "xb"), "rdy", (500, "s"), "vss", (500, "e"),
             "rdy", (500, "enb"), "vss", (500, "readyb"), "ready"], W_MIN, False),
    (64500, ["cam", (500, "ready"), "ica"], W_MIN, False),
    (67000, ["icb", (500, "ready"), "cbm"], W_MIN, False),
]

# ============================================================================
# Resistor string: eight W 0.35 segments, a dummy at each end
# ============================================================================
# Magic takes l as the length of the poly.res marker, so the marker is drawn
# exactly 120 um. It reads each terminal as 80 nm longer than the poly beyond
# the marker, and wants 2.16 um there for the 2 um licon slot.
RES_W      = 350
RES_L      = 120000
RES_PITCH  = 850
HEAD       = 2080
RES_X      = 1000 + HEAD          # left end of the marker
RES_TOP    = N_BOTTOM - TAP_WIDTH - 1000
RES_BOTTOM = RES_TOP - 7 * RES_PITCH - RES_W - 1000

# ============================================================================
# MIM capacitors: top plate net, lower-left corner, side; plates by net
# ============================================================================
CAPS = {
    "XCX": ("x", (62000, -14000), 12000),
    "XCS": ("s", (78000, -6000), 4000),
    "XCR": ("readyb", (84000, -6000), 4000),
}
PLATES = {"vss": (["XCX"], 62800), "vdd": (["XCS", "XCR"], 83000)}


# ============================================================================
# Wiring
# ============================================================================
class Wires:
    """Metal1 drops from contacts to the channel tracks, and the tracks themselves."""

    def __init__(self, d):
        self.d = d
        self.links = {net: [] for net in TRACKS}

    def strap(self, x, y0, y1):
        self.d.box("m1", x - 130, min(y0, y1), x + 130, max(y0, y1))

    def drop(self, net, x, y):
        """From the mcon at x, y (its centre) to the track of net."""
        track = TRACK_Y[net]
        up = track > y
        self.strap(x, y - 145 if up else y + 145, track + 160 if up else track - 160)
        via(self.d, x, track)
        self.links[net].append(x)

    def tracks(self):
        for net, xs in self.links.items():
            if xs:
                y = TRACK_Y[net]
                self.d.box("m2", min(xs) - 300, y - 160, max(xs) + 300, y + 160)


def contact_row(d, x0, x1, y, mcon_x=None):
    """Licons across x0..x1 with their lower edge at y, li over them, one mcon at mcon_x."""
    xs = spread(x0 + 100, x1 - 100, CUT, LICON_GAP)
    for x in xs:
        d.cut("licon", x, y)
    d.box("li", xs[0] - 80, y, xs[-1] + CUT + 80, y + CUT)
    if mcon_x is not None:
        d.cut("mcon", mcon_x - 85, y)


# ============================================================================
# Unit islands: gate along y, source and drain rows at the ends
# ============================================================================
def island(d, x0, y0, width, length):
    """Diffusion x0..x0+width from y0 up; returns the y centres of the bottom and top contact rows."""
    d.box("diff", x0, y0, x0 + width, y0 + 2 * REGION + length)
    bottom, top = y0 + 80, y0 + REGION + length + 110
    for y in (bottom, top):
        contact_row(d, x0, x0 + width, y, x0 + width // 2)
    return bottom + 85, top + 85


def gate_sheet(d, x0, x1, y0, y1, gaps, wires, net):
    """One poly over every active island; contacts at the gap centres drop to the track of net.

    The sheet is contacted between islands because its ends face the dummies."""
    d.box("poly", x0, y0, x1, y1)
    middle = (y0 + y1) // 2
    for x in gaps:
        poly_contact(d, x - 85, middle - 85)
        d.cut("mcon", x - 85, middle - 85)
        wires.drop(net, x, middle)


def dummy(d, x0, y0, tie_y, outward):
    """A dummy island with gate, source and drain joined on li and tied to the supply at tie_y.

    All three terminals sit on one net, so LVS drops the device."""
    bottom, top = island(d, x0, y0, UNIT_W, UNIT_L)
    gate0, gate1 = y0 + REGION, y0 + REGION + UNIT_L
    if outward < 0:
        d.box("poly", x0 - 600, gate0, x0 + UNIT_W + 130, gate1)
        column, inner = x0 - 435, x0 + 200
    else:
        d.box("poly", x0 - 130, gate0, x0 + UNIT_W + 600, gate1)
        column, inner = x0 + UNIT_W + 265, x0 + UNIT_W - 200
    poly_contact(d, column, (gate0 + gate1) // 2 - 85)
    d.box("li", column, bottom - 85, column + CUT, top + 85)
    for y in (bottom, top):
        d.box("li", min(column, inner), y - 85, max(column + CUT, inner), y + 85)
    xc = x0 + UNIT_W // 2
    tie, other = (top, bottom) if tie_y > top else (bottom, top)
    d.box("m1", xc - 130, min(tie_y, tie - 145), xc + 130, max(tie_y, tie + 145))
    d.box("m1", xc - 130, other - 170, xc + 130, other + 170)


# ============================================================================
# PMOS mirror: 21 units and two dummies in the n-well
# ============================================================================
def pmos_array(d, wires):
    lefts = [DUMMY_ROOM + i * PITCH for i in range(len(P_ORDER))]
    gate0, gate1 = P_UNITS + REGION, P_UNITS + REGION + UNIT_L
    vdd_y = P_TOP + 200
    for x, name in zip(lefts, P_ORDER):
        if name == "dummy":
            dummy(d, x, P_UNITS, vdd_y, -1 if x == lefts[0] else 1)
            continue
        bottom, top = island(d, x, P_UNITS, UNIT_W, UNIT_L)
        xc = x + UNIT_W // 2
        wires.drop(P_DRAIN[name], xc, bottom)
        d.box("m1", xc - 130, top - 145, xc + 130, vdd_y)
    gaps = [lefts[i] + (UNIT_W + PITCH) // 2 for i in P_GATE_GAPS]
    gate_sheet(d, lefts[1] - 130, lefts[-2] + UNIT_W + 130, gate0, gate1, gaps, wires, "vgp")
    d.box("lvtn", lefts[0] - 300, P_UNITS - 300, lefts[-1] + UNIT_W + 300, P_UNITS + UNIT_H + 300)


# ============================================================================
# NMOS mirror: 12 units and two dummies
# ============================================================================
def nmos_array(d, wires):
    lefts = [DUMMY_ROOM + N_SHIFT + i * PITCH for i in range(len(N_ORDER))]
    y0 = N_UNITS - UNIT_H
    gate0, gate1 = y0 + REGION, y0 + REGION + UNIT_L
    vss_y = N_BOTTOM - 200
    for x, name in zip(lefts, N_ORDER):
        if name == "dummy":
            dummy(d, x, y0, vss_y, -1 if x == lefts[0] else 1)
            continue
        bottom, top = island(d, x, y0, UNIT_W, UNIT_L)
        xc = x + UNIT_W // 2
        wires.drop(N_DRAIN[name], xc, top)
        d.box("m1", xc - 130, vss_y, xc + 130, bottom + 145)
    gaps = [lefts[i] + (UNIT_W + PITCH) // 2 for i in N_GATE_GAPS]
    gate_sheet(d, lefts[1] - 130, lefts[-2] + UNIT_W + 130, gate0, gate1, gaps, wires, "vgn")
    return lefts[-1] + UNIT_W


# ============================================================================
# LVT NMOS beside the array: XM2, XSN (two islands), XKN
# ============================================================================
def lvt_group(d, wires, x0):
    y0 = N_UNITS - UNIT_H
    gate0, gate1 = y0 + REGION, y0 + REGION + UNIT_L
    vss_y = N_BOTTOM - 200
    wide = 2400
    m2_x, sn_x = x0, [x0 + wide + 700, x0 + 2 * (wide + 700)]

    # XM2: drain vgp up, source vr down to the resistor on metal2
    bottom, top = island(d, m2_x, y0, wide, UNIT_L)
    xc = m2_x + wide // 2
    wires.drop("vgp", xc, top)
    vr = (xc + 400, bottom)
    d.box("m1", xc - 130, bottom - 160, xc + 560, bottom + 160)
    d.box("via", vr[0] - 75, bottom - 75, vr[0] + 75, bottom + 75)

    # XSN: drains s up, sources down
    for x in sn_x:
        bottom, top = island(d, x, y0, wide, UNIT_L)
        xs = x + wide // 2
        wires.drop("s", xs, top)
        d.box("m1", xs - 130, vss_y, xs + 130, bottom + 145)
    gaps = [m2_x + wide + 350, sn_x[0] + wide + 350]
    gate_sheet(d, m2_x - 130, sn_x[1] + wide + 130, gate0, gate1, gaps, wires, "vgn")

    # XKN: drain e up, source down, gate contact on its right
    kn_x = sn_x[1] + wide + 1200
    ky0 = N_UNITS - (2 * REGION + KN_L)
    bottom, top = island(d, kn_x, ky0, W_MIN, KN_L)
    xk = kn_x + W_MIN // 2
    wires.drop("e", xk, top)
    d.box("m1", xk - 130, vss_y, xk + 130, bottom + 145)
    kg0, kg1 = ky0 + REGION, ky0 + REGION + KN_L
    d.box("poly", kn_x - 130, kg0, kn_x + W_MIN + 600, kg1)
    gx = kn_x + W_MIN + 265
    poly_contact(d, gx, (kg0 + kg1) // 2 - 85)
    d.cut("mcon", gx, (kg0 + kg1) // 2 - 85)
    wires.drop("vgn", gx + 85, (kg0 + kg1) // 2)
    d.box("lvtn", x0 - 300, ky0 - 300, kn_x + W_MIN + 300, N_UNITS + 300)
    return vr


# ============================================================================
# Chains: regions and gates along x, gate contacts on the channel side
# ============================================================================
def chain(d, wires, x0, y0, width, items, side, supply_y):
    """side -1: PMOS above the channel (contacts below); +1: NMOS below it."""
    x = x0
    yc = y0 + width // 2
    for item in items:
        if isinstance(item, tuple):
            length, net = item
            if side < 0:
                d.box("poly", x, y0 - 500, x + length, y0 + width + 130)
                contact_y = y0 - 420
            else:
                d.box("poly", x, y0 - 130, x + length, y0 + width + 500)
                contact_y = y0 + width + 250
            gx = x + length // 2
            poly_contact(d, gx - 85, contact_y)
            d.cut("mcon", gx - 85, contact_y)
            wires.drop(net, gx, contact_y + 85)
            x += length
            continue
        size = INNER if item is None else REGION
        if item is not None:
            rx = x + size // 2
            d.cut("licon", rx - 85, yc - 85)
            d.box("li", rx - 85, yc - 175, rx + 85, yc + 175)
            d.cut("mcon", rx - 85, yc - 85)
            if item == ("vdd" if side < 0 else "vss"):
                d.box("m1", rx - 130, min(yc - 145, supply_y), rx + 130, max(yc + 145, supply_y))
            else:
                wires.drop(item, rx, yc)
        x += size
    d.box("diff", x0, y0, x, y0 + width)
    return x


# ============================================================================
# Resistor string
# ============================================================================
def resistor(d, ring_x1, vr):
    """Segment 0 at the top and 7 at the bottom are dummies; XR1..XR6 run as a serpentine."""
    ys = [RES_TOP - RES_W - k * RES_PITCH for k in range(8)]
    x_left, x_right = RES_X - HEAD, RES_X + RES_L + HEAD
    for y in ys:
        d.box("poly", x_left, y, x_right, y + RES_W)
        d.box("polyres", RES_X, y, RES_X + RES_L, y + RES_W)
        for x in (x_left + 80, RES_X + RES_L):
            d.box("licon", x, y + 80, x + 2000, y + 270)
        d.box("li", x_left, y, RES_X, y + RES_W)
        d.box("li", RES_X + RES_L, y, x_right, y + RES_W)
    d.box("rpm", x_left - 200, ys[-1] - 200, x_right + 200, ys[0] + RES_W + 200)
    d.box("npc", x_left - 95, ys[-1] - 95, x_right + 95, ys[0] + RES_W + 95)
    d.box("psdm", x_left - 110, ys[-1] - 110, x_right + 110, ys[0] + RES_W + 110)

    # series joins: right ends of 1-2, 3-4, 5-6, left ends of 2-3, 4-5
    for k in (1, 3, 5):
        d.box("li", RES_X + RES_L, ys[k + 1], x_right, ys[k] + RES_W)
    for k in (2, 4):
        d.box("li", x_left, ys[k + 1], RES_X, ys[k] + RES_W)

    # dummies and the low end of XR6 to the ring
    for k in (0, 6, 7):
        d.box("li", -200, ys[k], x_left + 200, ys[k] + RES_W)
    for k in (0, 7):
        d.box("li", x_right - 200, ys[k], ring_x1 + 200, ys[k] + RES_W)

    # vr: top end of XR1 up to the source of XM2 on metal2
    y = ys[1]
    d.cut("mcon", x_left + 300, y + 90)
    d.box("m1", x_left + 200, y, x_left + 1300, y + RES_W)
    d.box("via", x_left + 1000, y + 100, x_left + 1150, y + 250)
    d.box("m2", x_left + 915, y + 15, vr[0] + 160, y + 335)
    d.box("m2", vr[0] - 160, y + 15, vr[0] + 160, vr[1] + 160)


# ============================================================================
# MIM capacitors
# ============================================================================
def capacitor(d, wires, top_net, corner, side):
    """capm with via3 and a metal4 top plate, which runs up to a metal3 pad on its track.

    The pad lies over the channel, clear of the 1.34 um that Magic keeps between
    capm and unrelated metal3."""
    x0, y0 = corner
    x1, y1 = x0 + side, y0 + side
    d.box("capm", x0, y0, x1, y1)
    for x in range(x0 + 500, x1 - 499, 1000):
        for y in range(y0 + 500, y1 - 499, 1000):
            d.cut("via3", x - 100, y - 100, 200)
    d.box("m4", x0 + 300, y0 + 300, x1 - 300, y1 - 300)
    tx, ty = x1 - 1000, TRACK_Y[top_net]
    d.box("m4", tx - 500, y1 - 300, tx + 500, ty + 1000)
    d.box("m3", tx - 400, ty - 300, tx + 400, ty + 1200)
    d.cut("via3", tx - 100, ty + 700, 200)
    d.cut("via2", tx - 100, ty - 100, 200)
    wires.links[top_net].append(tx)


def capacitors(d, wires):
    """The metal3 bottom plates, each with a strap up to its supply track."""
    for net, (names, strap_x) in PLATES.items():
        for name in names:
            capacitor(d, wires, *CAPS[name])
        x0 = min(CAPS[name][1][0] for name in names) - 140
        y0 = min(CAPS[name][1][1] for name in names) - 140
        x1 = max(CAPS[name][1][0] + CAPS[name][2] for name in names) + 140
        y1 = max(CAPS[name][1][1] + CAPS[name][2] for name in names) + 140
        d.box("m3", x0, y0, x1, y1)
        track = TRACK_Y[net]
        d.box("m3", strap_x - 400, y1 - 200, strap_x + 400, track + 300)
        d.cut("via2", strap_x - 100, track - 100, 200)
        wires.links[net].append(strap_x)


# ============================================================================
# Cell
# ============================================================================
def bias():
    d = Drawing("bias")
    wires = Wires(d)

    # rings: n taps on vdd around the PMOS, p taps on vss around the NMOS and the resistor
    ring(d, 0, P_BOTTOM, RIGHT, P_TOP, "n", metal_sides="lrt")
    d.box("nwell", -TAP_WIDTH - 300, P_BOTTOM - TAP_WIDTH - 300, RIGHT + TAP_WIDTH + 300, P_TOP + TAP_WIDTH + 300)
    d.box("psdm", IMPLANT, P_BOTTOM + IMPLANT, RIGHT - IMPLANT, P_TOP - IMPLANT)
    ring(d, 0, N_BOTTOM, RIGHT, N_TOP, "p", metal_sides="lrb")
    d.box("nsdm", IMPLANT, N_BOTTOM + IMPLANT, RIGHT - IMPLANT, N_TOP - IMPLANT)
    ring(d, 0, RES_BOTTOM, RIGHT, N_BOTTOM - TAP_WIDTH, "p", metal_sides="lrb")

    # supplies into the channel
    d.box("m1", -335, TRACK_Y["vdd"] - 160, -75, P_BOTTOM)
    via(d, -205, TRACK_Y["vdd"])
    wires.links["vdd"].append(-205)
    d.box("m1", RIGHT + 75, N_TOP, RIGHT + 335, TRACK_Y["vss"] + 160)
    via(d, RIGHT + 205, TRACK_Y["vss"])
    wires.links["vss"].append(RIGHT + 205)
    d.label("m1", "vdd", 20000, P_TOP + TAP_WIDTH // 2)
    d.label("m1", "vss", 20000, N_BOTTOM - TAP_WIDTH // 2)

    # matched devices
    pmos_array(d, wires)
    right = nmos_array(d, wires)
    vr = lvt_group(d, wires, right + 2150)

    # small devices
    vdd_y, vss_y = P_TOP + 200, N_BOTTOM - 200
    for x, items, width, lvt in P_CHAINS:
        end = chain(d, wires, x, P_SMALL, width, items, -1, vdd_y)
        if lvt:
            d.box("lvtn", x - 300, P_SMALL - 300, end + 300, P_SMALL + width + 300)
    for x, items, width, lvt in N_CHAINS:
        end = chain(d, wires, x, N_SMALL - width, width, items, +1, vss_y)
        if lvt:
            d.box("lvtn", x - 300, N_SMALL - width - 300, end + 300, N_SMALL + 300)

    resistor(d, RIGHT, vr)
    capacitors(d, wires)
    wires.tracks()
    for net in ("en", "ready", "ifa", "ifb", "ica", "icb"):
        d.label("m2", net, min(wires.links[net]) + 200, TRACK_Y[net])
    return d.finish()


def main(output=DEFAULT_OUTPUT):
    write_gds(bias(), output)


if __name__ == "__main__":
    main(*sys.argv[1:2])
