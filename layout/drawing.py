# ----------------------------------------------------------------------------
# drawing.py    Boxes, contacts and tap rings for the layout scripts
# ----------------------------------------------------------------------------
# Coordinates are integers in nm; the kit's grid is 5 nm.
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "urpm": (79, 20), "polyres": (66, 13),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# ============================================================================
# Rules used below (nm)
# ============================================================================
CUT        = 170   # licon and mcon
LICON_GAP  = 170
MCON_GAP   = 190
VIA        = 150
TAP_WIDTH  = 410   # a ring's tap band; licon enclosed by 120 across it
IMPLANT    = 125   # nsdm and psdm around diffusion
NPC_MARGIN = 100   # npc around a poly contact


# ============================================================================
# Drawing
# ============================================================================
class Drawing:
    """One gdstk cell with boxes in nm."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = {layer: [] for layer in LAYERS}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.shapes[layer].append(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)))

    def cut(self, layer, x, y, size=CUT):
        """A square cut with its lower-left corner at x, y."""
        self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=kind))

    def finish(self):
        for layer, shapes in self.shapes.items():
            number, kind = LAYERS[layer]
            for polygon in gdstk.boolean(shapes, [], "or", layer=number, datatype=kind):
                self.cell.add(polygon)
        return self.cell


def spread(start, stop, size, gap):
    """Lower edges of as many cuts as fit between start and stop, centred, on the 5 nm grid."""
    count = (stop - start + gap) // (size + gap)
    used = count * size + (count - 1) * gap
    first = start + (stop - start - used) // 2 // 5 * 5
    return [first + i * (size + gap) for i in range(count)]


# ============================================================================
# Helpers: contacts, vias, rings
# ============================================================================
def poly_contact(d, x, y):
    """Licon on poly at x, y (lower left) with npc and a li pad reaching 80 above and below."""
    d.cut("licon", x, y)
    d.box("npc", x - NPC_MARGIN, y - NPC_MARGIN, x + CUT + NPC_MARGIN, y + CUT + NPC_MARGIN)
    d.box("li", x, y - 80, x + CUT, y + CUT + 80)


def via(d, cx, cy):
    """Via1 centred at cx, cy with its metal1 pad (55 across, 85 along y)."""
    d.box("via", cx - VIA // 2, cy - VIA // 2, cx + VIA // 2, cy + VIA // 2)
    d.box("m1", cx - 130, cy - 160, cx + 130, cy + 160)


def ring(d, x0, y0, x1, y1, kind, metal_sides="lrbt"):
    """A tap ring outside the box x0..x1, y0..y1: p taps (kind 'p') or n taps ('n')."""
    w = TAP_WIDTH
    for a, b, c, e in [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]:
        d.box("tap", a, b, c, e)
    implant = "psdm" if kind == "p" else "nsdm"
    m = IMPLANT
    for a, b, c, e in [(x0 - w - m, y0 - w - m, x1 + w + m, y0 + m), (x0 - w - m, y1 - m, x1 + w + m, y1 + w + m),
                       (x0 - w - m, y0 - w - m, x0 + m, y1 + w + m), (x1 - m, y0 - w - m, x1 + w + m, y1 + w + m)]:
        d.box(implant, a, b, c, e)
    # li band 40 inside the tap on each side; metal1 band 290 wide in the middle
    for a, b, c, e in [(x0 - w + 40, y0 - w + 40, x1 + w - 40, y0 - 40), (x0 - w + 40, y1 + 40, x1 + w - 40, y1 + w - 40),
                       (x0 - w + 40, y0 - w + 40, x0 - 40, y1 + w - 40), (x1 + 40, y0 - w + 40, x1 + w - 40, y1 + w - 40)]:
        d.box("li", a, b, c, e)
    mid = (w - CUT) // 2
    for x in spread(x0 - w + 120, x1 + w - 120, CUT, LICON_GAP):
        d.cut("licon", x, y0 - w + mid)
        d.cut("licon", x, y1 + mid)
    for y in spread(y0 + 50, y1 - 50, CUT, LICON_GAP):
        d.cut("licon", x0 - w + mid, y)
        d.cut("licon", x1 + mid, y)
    band = (w - 290) // 2
    if "b" in metal_sides:
        d.box("m1", x0 - w + band, y0 - w + band, x1 + w - band, y0 - band)
        for x in spread(x0 - w + 120, x1 + w - 120, CUT, MCON_GAP):
            d.cut("mcon", x, y0 - w + mid)
    if "t" in metal_sides:
        d.box("m1", x0 - w + band, y1 + band, x1 + w - band, y1 + w - band)
        for x in spread(x0 - w + 120, x1 + w - 120, CUT, MCON_GAP):
            d.cut("mcon", x, y1 + mid)
    for side, x in (("l", x0 - w), ("r", x1)):
        if side in metal_sides:
            d.box("m1", x + band, y0 - w + band, x + w - band, y1 + w - band)
            for y in spread(y0 + 80, y1 - 80, CUT, MCON_GAP):
                d.cut("mcon", x + mid, y)


def write_gds(cell, output):
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
