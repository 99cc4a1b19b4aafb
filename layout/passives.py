from collections import namedtuple

import klayout.db as db

from devices import box, layer, snap as grid

# MIM RULES
MIM_M3_ENCLOSURE = 0.14  # capm.3
MIM_VIA_SIZE = 0.2
MIM_VIA_PITCH = 0.4
MIM_VIA_MARGIN = 0.32  # from the capm edge to the via array
MIM_M4_INSET = 0.195  # top plate metal stays inside capm
MIM_SPACING = 1.48  # capm.2b between bottom plates of different nets, plus both enclosures

# XPOLY RULES
XPOLY_WIDTH = 0.35
XPOLY_GAP = 0.48  # between fingers of one serpentine
XPOLY_PITCH = XPOLY_WIDTH + XPOLY_GAP
XPOLY_SLOT = (0.19, 2.0)  # licon.1b, licon.1c
XPOLY_SLOT_END = 0.08  # poly and li beyond the slot
XPOLY_HEAD = XPOLY_SLOT[1] + XPOLY_SLOT_END  # poly past the resistor marker
XPOLY_NPC_MARGIN = 0.095
XPOLY_PSDM_MARGIN = (0.245, 0.11)  # wide enough in x to merge with the next strip (psdm.1)
XPOLY_URPM_MARGIN = (0.46, 0.2)
MCON_SIZE = 0.17
MCON_PITCH = 0.36

Mim = namedtuple("Mim", "cell bottom top")
Resistor = namedtuple("Resistor", "cell ends length fingers")


def _xpoly_markers(cell, layout):
    """Implants and markers around all the poly of an xhigh_po cell."""
    poly_box = cell.dbbox_per_layer(layer(layout, "poly"))
    for layer_name, margin_x, margin_y in (
            ("npc", XPOLY_NPC_MARGIN, XPOLY_NPC_MARGIN),
            ("psdm",) + XPOLY_PSDM_MARGIN,
            ("urpm",) + XPOLY_URPM_MARGIN):
        box(cell, layer_name, poly_box.left - margin_x, poly_box.bottom - margin_y,
            poly_box.right + margin_x, poly_box.top + margin_y)


def _cut_array(cell, name, left, bottom, right, top, size, pitch):
    columns = int((right - left - size) / pitch + 1e-6) + 1
    rows = int((top - bottom - size) / pitch + 1e-6) + 1
    x0 = grid((left + right - (columns - 1) * pitch - size) / 2)
    y0 = grid((bottom + top - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            box(cell, name, x, y, x + size, y + size)


# MIM UNIT

def mim_unit(layout, side):
    """Square cap_mim_m3_1 of the given side, capm lower left at the origin.

    Returns the cell, the met3 bottom plate box and the met4 top plate box.
    The top plate contact stays inside capm, so a met4 strap crossing the
    capm edge is the only top plate metal over the bottom plate rim.
    """
    side = grid(side)
    name = "mim_unit_%s" % ("%g" % side).replace(".", "p")
    existing = layout.cell(name)
    if existing is not None:
        return Mim(existing, _mim_bottom(side), _mim_top(side))

    cell = layout.create_cell(name)
    box(cell, "capm", 0, 0, side, side)
    bottom = _mim_bottom(side)
    box(cell, "met3", bottom.left, bottom.bottom, bottom.right, bottom.top)
    top = _mim_top(side)
    box(cell, "met4", top.left, top.bottom, top.right, top.top)
    margin = MIM_VIA_MARGIN
    _cut_array(cell, "via3", margin, margin, side - margin, side - margin,
               MIM_VIA_SIZE, MIM_VIA_PITCH)
    return Mim(cell, bottom, top)


def _mim_bottom(side):
    return db.DBox(-MIM_M3_ENCLOSURE, -MIM_M3_ENCLOSURE,
                   side + MIM_M3_ENCLOSURE, side + MIM_M3_ENCLOSURE)


def _mim_top(side):
    return db.DBox(MIM_M4_INSET, MIM_M4_INSET, side - MIM_M4_INSET, side - MIM_M4_INSET)


# XPOLY RESISTOR

def xpoly_finger_length(length, fingers):
    """Straight marker length of each finger for a given extracted length.

    Magic counts a U-turn as the gap plus one width, so the straight
    parts make up the rest.
    """
    turns = fingers - 1
    return grid((length - turns * (XPOLY_GAP + XPOLY_WIDTH)) / fingers)


def xpoly_resistor(layout, length, fingers=1, name=None):
    """res_xhigh_po of width 0.35 um folded into vertical fingers.

    length is the l that Magic extracts. Fingers run from y = 0 to the
    finger length, U-turns sit above and below, and both heads point down
    for an even number of fingers. Returns the cell, the met1 pads of the
    two heads (first finger, last finger), the length and the fingers.
    """
    finger = xpoly_finger_length(length, fingers)
    drawn = grid(finger * fingers + (fingers - 1) * (XPOLY_GAP + XPOLY_WIDTH))
    if name is None:
        name = "xpoly_%s_%d" % (("%g" % drawn).replace(".", "p"), fingers)
    existing = layout.cell(name)
    if existing is not None:
        return Resistor(existing, _xpoly_ends(finger, fingers), drawn, fingers)

    cell = layout.create_cell(name)
    half = XPOLY_WIDTH / 2

    # Fingers and U-turns
    for index in range(fingers):
        x = index * XPOLY_PITCH
        for layer_name in ("poly", "poly_res"):
            box(cell, layer_name, x - half, 0, x + half, finger)
        if index + 1 < fingers:
            if index % 2 == 0:
                y0, y1 = finger, finger + XPOLY_WIDTH
            else:
                y0, y1 = -XPOLY_WIDTH, 0
            for layer_name in ("poly", "poly_res"):
                box(cell, layer_name, x - half, y0, x + XPOLY_PITCH + half, y1)

    # Heads
    for index, downward in _xpoly_heads(fingers):
        x = index * XPOLY_PITCH
        if downward:
            y0, y1 = -XPOLY_HEAD, 0
            slot0, slot1 = -XPOLY_SLOT[1], 0
        else:
            y0, y1 = finger, finger + XPOLY_HEAD
            slot0, slot1 = finger, finger + XPOLY_SLOT[1]
        box(cell, "poly", x - half, y0, x + half, y1)
        box(cell, "licon", x - XPOLY_SLOT[0] / 2, slot0, x + XPOLY_SLOT[0] / 2, slot1)
        box(cell, "li1", x - half, slot0 - XPOLY_SLOT_END, x + half, slot1 + XPOLY_SLOT_END)
        _cut_array(cell, "mcon", x - half, slot0 + 0.06, x + half, slot1 - 0.06,
                   MCON_SIZE, MCON_PITCH)
        box(cell, "met1", x - half, slot0, x + half, slot1)

    # Implants and markers
    _xpoly_markers(cell, layout)

    return Resistor(cell, _xpoly_ends(finger, fingers), drawn, fingers)


def _xpoly_heads(fingers):
    if fingers == 1:
        return [(0, True), (0, False)]
    return [(0, True), (fingers - 1, fingers % 2 == 0)]


def _xpoly_ends(finger, fingers):
    half = XPOLY_WIDTH / 2
    ends = []
    for index, downward in _xpoly_heads(fingers):
        x = index * XPOLY_PITCH
        if downward:
            ends.append(db.DBox(grid(x - half), -XPOLY_SLOT[1], grid(x + half), 0))
        else:
            ends.append(db.DBox(grid(x - half), finger, grid(x + half),
                                grid(finger + XPOLY_SLOT[1])))
    return tuple(ends)


def xpoly_outline(length, fingers):
    """Box of every layer of xpoly_resistor, URPM included, without drawing it."""
    finger = xpoly_finger_length(length, fingers)
    half = XPOLY_WIDTH / 2
    right = (fingers - 1) * XPOLY_PITCH + half
    heads = _xpoly_heads(fingers)
    top = finger + (XPOLY_HEAD if any(not down for _, down in heads) else
                    (XPOLY_WIDTH if fingers > 1 else 0))
    bottom = -XPOLY_HEAD
    margin_x, margin_y = XPOLY_URPM_MARGIN
    return db.DBox(grid(-half - margin_x), grid(bottom - margin_y),
                   grid(right + margin_x), grid(top + margin_y))


def xpoly_bar(layout, width, length):
    """Straight res_xhigh_po of the given width, heads at both ends.

    The body runs from y = 0 to length, centred on x = 0. Each head holds as many
    slot contacts as fit across the width. Returns the cell and the met1 pads of the
    lower and upper heads.
    """
    width, length = grid(width), grid(length)
    name = "xpoly_bar_%s_%s" % tuple(("%g" % value).replace(".", "p") for value in (width, length))
    half = width / 2
    ends = (db.DBox(-half, -XPOLY_SLOT[1], half, 0),
            db.DBox(-half, length, half, grid(length + XPOLY_SLOT[1])))
    existing = layout.cell(name)
    if existing is not None:
        return Resistor(existing, ends, length, 1)

    cell = layout.create_cell(name)
    for layer_name in ("poly", "poly_res"):
        box(cell, layer_name, -half, 0, half, length)
    slot_pitch = XPOLY_SLOT[0] + 0.17
    slots = int((width - 2 * XPOLY_SLOT_END - XPOLY_SLOT[0]) / slot_pitch + 1e-6) + 1
    first = grid(-(slots - 1) * slot_pitch / 2 - XPOLY_SLOT[0] / 2)
    for y0, y1, slot0, slot1 in ((-XPOLY_HEAD, 0, -XPOLY_SLOT[1], 0),
                                 (length, length + XPOLY_HEAD, length, length + XPOLY_SLOT[1])):
        box(cell, "poly", -half, y0, half, y1)
        for index in range(slots):
            x = first + index * slot_pitch
            box(cell, "licon", x, slot0, x + XPOLY_SLOT[0], slot1)
        box(cell, "li1", -half, slot0 - XPOLY_SLOT_END, half, slot1 + XPOLY_SLOT_END)
        _cut_array(cell, "mcon", -half, slot0 + 0.06, half, slot1 - 0.06, MCON_SIZE, MCON_PITCH)
        box(cell, "met1", -half, slot0, half, slot1)
    _xpoly_markers(cell, layout)
    return Resistor(cell, ends, length, 1)
