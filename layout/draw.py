"""Drawing helpers shared by the block scripts: the kit's layers, rectangles and wires, cut rows,
contacts and via stacks, a transistor strip, a tap strip and a MIM unit.

Each script draws one block: it calls begin() with the block's name, draws with the helpers, and
calls finish() with the GDS path. Sizes are in um.
"""

import os

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC, LVTN, BOUNDARY = (89, 44), (93, 44), (94, 20), (95, 20), (125, 44), (235, 4)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

SD = 0.46  # source/drain length along a strip
GAP = 0.25  # diffusion edge to the licon of a gate contact

layout = db.Layout()
layout.dbu = 0.001
CELL = [None]  # the cell being drawn


def begin(name):
    """Start drawing the block's top cell."""
    CELL[0] = layout.create_cell(name)
    return CELL[0]


def finish(path, shift_x=0.0, shift_y=0.0):
    """Move the block by (shift_x, shift_y) um, so that its origin is its lower left, and write it."""
    CELL[0].transform(db.Trans(round(shift_x * 1000), round(shift_y * 1000)))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def rect(layer, x1, y1, x2, y2):
    box = db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000), round(max(x1, x2) * 1000), round(max(y1, y2) * 1000))
    CELL[0].shapes(layout.layer(*layer)).insert(box)


def around(layer, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def wire(layer, points, width):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(layer, text, x, y):
    CELL[0].shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, round(x * 1000), round(y * 1000)))


def cuts(low, high, size=0.17, space=0.17, margin=0.04):
    """Centres of a row of cuts filling low..high."""
    count = max(1, int((high - low - 2 * margin - size) / (size + space) + 1e-6) + 1)
    first = (low + high) / 2 - (count - 1) * (size + space) / 2
    return [round(first * 200) / 200 + n * (size + space) for n in range(count)]


def mcon(x, y):
    around(MCON, x, y, 0.085)
    around(LI, x, y, 0.085, 0.175)
    around(MET1, x, y, 0.145, 0.16)


def via1(x, y):
    around(VIA1, x, y, 0.075)
    around(MET1, x, y, 0.16)
    around(MET2, x, y, 0.16)


def via2(x, y):
    around(VIA2, x, y, 0.1)
    around(MET2, x, y, 0.185)
    around(MET3, x, y, 0.25)


def via3(x, y):
    around(VIA3, x, y, 0.1)
    around(MET3, x, y, 0.25)
    around(MET4, x, y, 0.25)


def stack(x, y, top):
    """li up to metal1, 2 or 3 at one point."""
    mcon(x, y)
    if top >= 2:
        via1(x, y)
    if top >= 3:
        via2(x, y)


def gate_contact(x, y):
    around(POLY, x, y, 0.165)
    around(LICON, x, y, 0.085)
    around(NPC, x, y, 0.185)
    around(LI, x, y, 0.085, 0.165)


def contact_column(x, y1, y2):
    """Licons up a source/drain region under a strip of li; returns the li's bottom and top."""
    rows = cuts(y1, y2)
    for y in rows:
        around(LICON, x, y, 0.085)
    rect(LI, x - 0.085, rows[0] - 0.165, x + 0.085, rows[-1] + 0.165)
    return rows[0] - 0.165, rows[-1] + 0.165


def contact_row(x1, x2, y):
    columns = cuts(x1, x2)
    for x in columns:
        around(LICON, x, y, 0.085)
    rect(LI, columns[0] - 0.165, y - 0.085, columns[-1] + 0.165, y + 0.085)


def mcon_column(x, y1, y2):
    rows = cuts(y1, y2, space=0.19, margin=0.0)
    for y in rows:
        around(MCON, x, y, 0.085)
    rect(MET1, x - 0.115, rows[0] - 0.145, x + 0.115, rows[-1] + 0.145)


def strip(x, y, gates, align="top", bare=(), implant=None):
    """A row of gates [(L, W)] on shared diffusion; returns gate spans and (x, li bottom, li top) of each contact.
    An implant, where given, covers the whole strip by 0.125 um.

    Where two neighbouring gates differ in width the region between them steps down 0.14 um short of
    the narrower gate, and its contacts sit on the wide side.
    """
    spans, contacts, cursor = [], [], x

    def height(w):
        return (y - w, y) if align == "top" else (y, y + w)

    for index in range(len(gates) + 1):
        start, end = cursor, cursor + SD
        left = gates[index - 1][1] if index else None
        right = gates[index][1] if index < len(gates) else None
        wide = max(w for w in (left, right) if w)
        if not left or not right or left == right:
            rect(DIFF, start, height(wide)[0], end, height(wide)[1])
            middle_x = (start + end) / 2
        elif left > right:
            rect(DIFF, start, height(left)[0], start + 0.32, height(left)[1])
            rect(DIFF, start + 0.32, height(right)[0], end, height(right)[1])
            middle_x = start + 0.165
        else:
            rect(DIFF, start, height(left)[0], end - 0.32, height(left)[1])
            rect(DIFF, end - 0.32, height(right)[0], end, height(right)[1])
            middle_x = end - 0.165
        contacts.append(None if index in bare else (middle_x, *contact_column(middle_x, *height(wide))))
        cursor = end
        if index < len(gates):
            length, width = gates[index]
            bottom, top = height(width)
            rect(DIFF, cursor, bottom, cursor + length, top)
            rect(POLY, cursor, bottom - 0.13, cursor + length, top + 0.13)
            spans.append((cursor, cursor + length, bottom, top))
            cursor += length
    if implant:
        bottom, top = height(max(width for _, width in gates))
        rect(implant, x - 0.125, bottom - 0.125, cursor + 0.125, top + 0.125)
    return spans, contacts


def column(x, top, width, length):
    """A vertical device from top down with a contact row at each end."""
    bottom = top - length - 2 * SD
    rect(DIFF, x, bottom, x + width, top)
    contact_row(x, x + width, top - SD / 2)
    contact_row(x, x + width, bottom + SD / 2)


def tap_strip(x1, x2, y, implant):
    """A 0.41 um tap along y, contacted under li; returns its licon centres."""
    rect(TAP, x1, y - 0.205, x2, y + 0.205)
    rect(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    contact_row(x1 + 0.08, x2 - 0.08, y)
    return cuts(x1 + 0.08, x2 - 0.08)


def middle(span):
    return (span[0] + span[1]) / 2


def mim(x, y, width, height, contact=None):
    """A cap_mim_m3_1 unit with its capm's lower left at (x, y): the metal3 bottom plate 0.14 um
    around it, and via3 cuts over the top plate (all of it, or a contact x contact corner square at
    its lower left) under a metal4 pad. Returns the metal4 pad's centre."""
    rect(MET3, x - 0.14, y - 0.14, x + width + 0.14, y + height + 0.14)
    rect(CAPM, x, y, x + width, y + height)
    cut_w = width if contact is None else min(contact, width)
    cut_h = height if contact is None else min(contact, height)
    for cx in cuts(x, x + cut_w, size=0.2, space=0.2, margin=0.14):
        for cy in cuts(y, y + cut_h, size=0.2, space=0.2, margin=0.14):
            around(VIA3, cx, cy, 0.1)
    rect(MET4, x, y, x + cut_w, y + cut_h)
    return x + cut_w / 2, y + cut_h / 2
