import math

import klayout.db as db

GRID = 0.005

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "capm": (89, 44),
    "urpm": (79, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
}

METALS = ["li1", "met1", "met2", "met3", "met4"]
MIN_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# CUTS
# Each cut is placed with the larger of its one-side enclosures on every side, which
# satisfies both decks without tracking which direction gets the wide enclosure.
CUT_BELOW = {"li1": "licon", "met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}
CUT_SIZE = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.2, "via3": 0.2}
ENCLOSURE = {
    ("diff", "licon"): 0.06,
    ("tap", "licon"): 0.06,
    ("poly", "licon"): 0.08,
    ("li1", "licon"): 0.08,
    ("li1", "mcon"): 0.0,
    ("met1", "mcon"): 0.06,
    ("met1", "via"): 0.085,
    ("met2", "via"): 0.085,
    ("met2", "via2"): 0.085,
    ("met3", "via2"): 0.065,
    ("met3", "via3"): 0.09,
    ("met4", "via3"): 0.065,
}

# MOS RULES
SD = 0.29          # contacted source/drain strip between gates
ENDCAP = 0.13      # poly past diffusion
BAR_GAP = 0.34     # diffusion to gate bar, so a bar clears the endcaps of other fingers
BAR = 0.33         # gate bar height, one licon with its poly enclosure
IMPLANT = 0.125    # nsdm/psdm past diffusion
LVTN = 0.18        # lvtn past gate
NWELL = 0.18       # nwell past p+ diffusion and n tap
NWELL_MIN = 0.84
NPC = 0.1          # npc past poly licon

FLAVOURS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer, snapped to the grid, and return it."""
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    rect = db.DBox(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(rect)
    return rect


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(rect.left - dx, rect.bottom - dy, rect.right + dx, rect.top + dy)


def draw(cell, name, rect):
    return box(cell, name, rect.left, rect.bottom, rect.right, rect.top)


# CONTACTS AND VIAS

def _count(span, size, space):
    if span + 1e-6 < size:
        return 0
    return int(math.floor((span - size) / (size + space) + 1e-6)) + 1


def cut_array(cell, cut, x1, y1, x2, y2):
    """Fill a region with cuts, each wholly inside it, centred; return the cut boxes."""
    size, space = CUT_SIZE[cut], CUT_SPACE[cut]
    nx, ny = _count(x2 - x1, size, space), _count(y2 - y1, size, space)
    if nx == 0 or ny == 0:
        raise ValueError(f"no room for a {cut} in ({x1}, {y1}, {x2}, {y2})")
    used_x = nx * size + (nx - 1) * space
    used_y = ny * size + (ny - 1) * space
    left = snap(x1) + snap_down((x2 - x1 - used_x) / 2)
    bottom = snap(y1) + snap_down((y2 - y1 - used_y) / 2)
    cuts = []
    for i in range(nx):
        for j in range(ny):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            cuts.append(box(cell, cut, x, y, x + size, y + size))
    return cuts


def _fit(rect, need):
    """Grow a rectangle about its centre until each side is at least need."""
    left, bottom, right, top = rect.left, rect.bottom, rect.right, rect.top
    if rect.width() < need:
        grow_x = (need - rect.width()) / 2
        left, right = snap_down(left - grow_x), snap_up(right + grow_x)
    if rect.height() < need:
        grow_y = (need - rect.height()) / 2
        bottom, top = snap_down(bottom - grow_y), snap_up(top + grow_y)
    return db.DBox(left, bottom, right, top)


def _min_area(rect, metal):
    """Stretch the longer side of a small landing pad until it meets the metal's area rule."""
    area = rect.width() * rect.height()
    if area >= MIN_AREA[metal]:
        return rect
    if rect.width() >= rect.height():
        extra = MIN_AREA[metal] / rect.height() - rect.width()
        return db.DBox(snap_down(rect.left - extra / 2), rect.bottom,
                       snap_up(rect.right + extra / 2), rect.top)
    extra = MIN_AREA[metal] / rect.width() - rect.height()
    return db.DBox(rect.left, snap_down(rect.bottom - extra / 2),
                   rect.right, snap_up(rect.top + extra / 2))


def via_stack(cell, x1, y1, x2, y2, bottom, top):
    """Connect bottom (diff, tap, poly or a metal) to top (a metal) over a rectangle.

    Every metal from the first one above bottom up to top covers the rectangle, grown
    about its centre where a single cut and its enclosures would not fit. Diffusion and
    tap are not drawn here. Poly is, with its npc. Returns a dict of the drawn rectangle
    on each layer.
    """
    start = 0 if bottom in ("diff", "tap", "poly") else METALS.index(bottom) + 1
    stop = METALS.index(top)
    rect = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    drawn = {}
    lower = bottom
    for level in range(start, stop + 1):
        metal = METALS[level]
        cut = CUT_BELOW[metal]
        enclosure = max(ENCLOSURE[(lower, cut)], ENCLOSURE[(metal, cut)])
        region = _fit(rect, CUT_SIZE[cut] + 2 * enclosure)
        region = _fit(region, MIN_WIDTH[metal])
        if lower == "poly":
            drawn["poly"] = draw(cell, "poly", region)
        elif lower in METALS:
            drawn[lower] = draw(cell, lower, _min_area(region, lower) if lower not in drawn
                                else region)
        cuts = cut_array(cell, cut, region.left + enclosure, region.bottom + enclosure,
                         region.right - enclosure, region.top - enclosure)
        if lower == "poly":
            span = cuts[0].dup()
            for c in cuts[1:]:
                span += c
            drawn["npc"] = draw(cell, "npc", _fit(grow(span, NPC), 0.27))
        drawn[metal] = draw(cell, metal, _min_area(region, metal))
        rect = region
        lower = metal
    return drawn


# MOSFET ROW

def mos_row(cell, device, x, y, w, l, gates, down="", dummy="D", sd=SD, metal="met1",
            well=NWELL):
    """Draw a row of fingers on one diffusion, lower-left corner of the diffusion at (x, y).

    gates holds one letter a finger, left to right (e.g. "DABBAD"). The fingers of one
    letter share a contacted poly bar above the diffusion, or below it for letters in
    down. Each finger of the dummy letter gets its own contacted head instead. Strip i
    lies left of finger i, so finger i sits between strips i and i + 1, and every strip
    carries li1 and, with metal="met1", a met1 strap.

    Returns a dict: "sd" the strap on the top metal of each strip, "li" its li1 strap,
    "gate" a letter's list of li1 bars or heads, "diff", "poly" the finger rectangles,
    "bbox" the extent of every drawn layer but nwell, and "nwell" for a PMOS row.
    """
    kind, lvt = FLAVOURS[device]
    fingers = len(gates)
    pitch = sd + l
    width = fingers * l + (fingers + 1) * sd
    diff = box(cell, "diff", x, y, x + width, y + w)
    result = {"sd": [], "li": [], "gate": {}, "poly": [], "diff": diff}
    extent = db.DBox(diff)

    # SOURCE AND DRAIN STRIPS
    for i in range(fingers + 1):
        left = x + i * pitch
        centre = left + sd / 2
        licon_half = CUT_SIZE["licon"] / 2
        cut_array(cell, "licon", centre - licon_half, y + ENCLOSURE[("diff", "licon")],
                  centre + licon_half, y + w - ENCLOSURE[("diff", "licon")])
        li_bottom = y + ENCLOSURE[("diff", "licon")] - ENCLOSURE[("li1", "licon")]
        li_top = y + w - ENCLOSURE[("diff", "licon")] + ENCLOSURE[("li1", "licon")]
        strap = box(cell, "li1", centre - licon_half, li_bottom, centre + licon_half, li_top)
        result["li"].append(strap)
        if metal == "met1":
            inset = ENCLOSURE[("met1", "mcon")]
            cut_array(cell, "mcon", strap.left, strap.bottom + inset, strap.right,
                      strap.top - inset)
            strap = box(cell, "met1", strap.left - 0.03, strap.bottom, strap.right + 0.03,
                        strap.top)
        result["sd"].append(strap)

    # GATES
    sides = {}
    for i, letter in enumerate(gates):
        side = "down" if letter in down else "up"
        left = x + sd + i * pitch
        if side == "up":
            poly = box(cell, "poly", left, y - ENDCAP, left + l, y + w + BAR_GAP)
        else:
            poly = box(cell, "poly", left, y - BAR_GAP, left + l, y + w + ENDCAP)
        result["poly"].append(poly)
        key = (letter, side) if letter != dummy else (letter, side, i)
        sides.setdefault(key, []).append(poly)
    for key, polys in sides.items():
        letter, side = key[0], key[1]
        left = min(p.left for p in polys)
        right = max(p.right for p in polys)
        if side == "up":
            bar_bottom, bar_top = y + w + BAR_GAP, y + w + BAR_GAP + BAR
        else:
            bar_bottom, bar_top = y - BAR_GAP - BAR, y - BAR_GAP
        drawn = via_stack(cell, left, bar_bottom, right, bar_top, "poly", "li1")
        result["gate"].setdefault(letter, []).append(drawn["li1"])
        for shape in drawn.values():
            extent += shape

    # IMPLANTS AND WELL
    implant = draw(cell, "nsdm" if kind == "n" else "psdm", grow(diff, IMPLANT))
    extent += implant
    if lvt:
        extent += draw(cell, "lvtn", grow(diff, LVTN))
    if kind == "p":
        nwell = grow(diff, well)
        result["nwell"] = draw(cell, "nwell", _fit(nwell, NWELL_MIN))
    for strap in result["sd"]:
        extent += strap
    result["bbox"] = extent
    return result


def tie_head(cell, head, strap):
    """Join a gate head or bar to the li1 strap of a strip beside it, as for a dummy finger."""
    if head.bottom > strap.top:
        box(cell, "li1", strap.left, strap.top - 0.1, strap.right, head.top)
    else:
        box(cell, "li1", strap.left, head.bottom, strap.right, strap.bottom + 0.1)
    return box(cell, "li1", min(strap.left, head.left), head.bottom, max(strap.right, head.right),
               head.top)


# TAPS

def tap_strip(cell, kind, x1, y1, x2, y2, metal="li1", well=NWELL):
    """Draw a substrate tap (kind "ptap") or an n-well tap ("ntap") over a rectangle.

    The tap is contacted to li1 and, through via_stack, up to metal. An ntap gets its
    own nwell, which the caller merges with the well of its PMOS rows. Returns a dict
    with "tap", the top metal under "metal", "nwell" for an ntap and "bbox".
    """
    tap = box(cell, "tap", x1, y1, x2, y2)
    long_inset = 0.12
    short_inset = ENCLOSURE[("tap", "licon")]
    if tap.width() >= tap.height():
        inset_x, inset_y = long_inset, short_inset
    else:
        inset_x, inset_y = short_inset, long_inset
    cut_array(cell, "licon", tap.left + inset_x, tap.bottom + inset_y, tap.right - inset_x,
              tap.top - inset_y)
    li = draw(cell, "li1", tap)
    result = {"tap": tap, "metal": li}
    if metal != "li1":
        drawn = via_stack(cell, tap.left, tap.bottom, tap.right, tap.top, "li1", metal)
        result["metal"] = drawn[metal]
    implant = draw(cell, "psdm" if kind == "ptap" else "nsdm", grow(tap, IMPLANT))
    result["bbox"] = db.DBox(implant)
    if kind == "ntap":
        result["nwell"] = draw(cell, "nwell", _fit(grow(tap, well), NWELL_MIN))
        result["bbox"] += result["nwell"]
    return result


# PORTS

def pin(cell, metal, name, rect):
    """Label a port on a metal rectangle: drawing, pin purpose and a text at its centre."""
    draw(cell, metal, rect)
    draw(cell, metal + ".pin", rect)
    centre = rect.center()
    text = db.DText(name, db.DTrans(snap(centre.x), snap(centre.y)))
    cell.shapes(layer(cell.layout(), metal + ".label")).insert(text)
    return rect
