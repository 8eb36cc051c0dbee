"""Drawing primitives of the analog cells"""
import gdstk

DIFF, TAP = (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
RPM, NSDM, PSDM, NPC, LVTN = (86, 20), (93, 44), (94, 20), (95, 20), (125, 44)
TEXT, PIN = 5, 16

# Resistor unit, res_high_po_1p41
RES_WIDTH, RES_BODY, RES_HEAD = 1.41, 45.0, 2.08
RES_LENGTH = RES_BODY + 2 * RES_HEAD
RES_PAD = 1.4

# Cut sizes, spacings and the enclosure kept on both metals
VIA1_CUT, VIA1_SPACE = 0.15, 0.17
VIA2_CUT, VIA2_SPACE = 0.2, 0.2
VIA_ENCLOSURE = 0.085


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Fill a rectangle with square cuts, centred on it"""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, round(x, 3), round(y, 3), round(x + size, 3), round(y + size, 3))


def via_array(cell, lower, cut, upper, size, space, x0, y0, x1, y1):
    """Two metals joined over a rectangle, as many cuts as fit"""
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    box(cell, lower, x0, y0, x1, y1)
    box(cell, upper, x0, y0, x1, y1)
    edge = VIA_ENCLOSURE
    cuts(cell, cut, x0 + edge, y0 + edge, x1 - edge, y1 - edge, size, size + space)


def via1(cell, x0, y0, x1, y1):
    """met1 to met2 over a rectangle"""
    via_array(cell, MET1, VIA1, MET2, VIA1_CUT, VIA1_SPACE, x0, y0, x1, y1)


def via1_cut(cell, x, y):
    """One met1 to met2 cut with square pads"""
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x0, y0, x1, y1):
    """met2 to met3 over a rectangle"""
    via_array(cell, MET2, VIA2, MET3, VIA2_CUT, VIA2_SPACE, x0, y0, x1, y1)


def label(cell, text, layer, x, y, pin=False):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=PIN if pin else TEXT))


def pin(cell, text, layer, x0, y0, x1, y1):
    box(cell, (layer[0], PIN), x0, y0, x1, y1)
    label(cell, text, layer, (x0 + x1) / 2, (y0 + y1) / 2, pin=True)


def tap_strip(cell, x0, y0, x1, y1, contacts=True):
    """p-tap with li, contacted unless it joins a contacted strip"""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, PSDM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(cell, LI, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    if contacts:
        cuts(cell, LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.68)


def resistor(cell, x, y):
    """One res_high_po_1p41 segment, poly from (x, y), with a met1 pad on each head"""
    box(cell, POLY, x, y, x + RES_WIDTH, y + RES_LENGTH)
    box(cell, POLYRES, x, y + RES_HEAD, x + RES_WIDTH, y + RES_HEAD + RES_BODY)
    box(cell, RPM, x - 0.2, y - 0.2, x + RES_WIDTH + 0.2, y + RES_LENGTH + 0.2)
    box(cell, PSDM, x - 0.11, y - 0.11, x + RES_WIDTH + 0.11, y + RES_LENGTH + 0.11)
    centre = x + RES_WIDTH / 2
    for head in (y, y + RES_HEAD + RES_BODY):
        for slot in (0.255, 0.965):
            box(cell, LICON, x + slot, head + 0.04, x + slot + 0.19, head + 2.04)
        box(cell, LI, x, head - 0.04, x + RES_WIDTH, head + 2.12)
        cuts(cell, MCON, centre - 0.445, head + 0.2, centre + 0.445, head + 1.88, 0.17, 0.36)
        box(cell, MET1, centre - RES_PAD / 2, head + 0.14, centre + RES_PAD / 2, head + 1.94)
