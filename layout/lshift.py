import klayout.db as db

import devices as dv
import passives as ps

# MIM ARRAY
MIM_SIDE = 19.235
MIM_PITCH = MIM_SIDE + ps.MIM_SPACING
# Row A above the channel, row B below. The P and N units form a checkerboard, so the two
# floating gates have the same neighbours, and every group is centred on the array.
MIM_ROWS = ("D Pf Nf Pi Ni Pf Nf D", "D Nf Pf Ni Pi Nf Pf D")
MIM_ROW_Y = 2.94  # capm edge from the channel centre, 1.34 um from the channel tracks
FG_TRACKS = {"fgp": (0.8, 1.6), "fgn": (-1.6, -0.8)}  # 1.6 um apart to keep fgp to fgn coupling low
STUB = 1.0
# Row A stubs sit this far from the capm left edge and row B stubs as far from the right
# edge, so the two stubs of a column that cross the channel never meet.
STUB_X = 5.0
PLATE_TRACKS = ("vfb", "inp", "inn", "vss")  # outward from each row
PLATE_TRACK_WIDTH = 0.6
PLATE_TRACK_PITCH = 1.0
TAB = 2.0

# RESISTOR ARRAY
STRIP_LENGTH = 1357.0
STRIP_FINGERS = 14
STRIPS = "D Pi Ni Pi Ni Pf Nf Nf Pf Ni Pi Ni Pi D".split()
# Each chain runs from its first node to its last through the listed strips. A strip
# entered at its left head leaves at its right head.
CHAINS = [
    ("inp", [12, 10, 1, 3], "fgp"),
    ("fgp", [5, 8], "rtp0"),
    ("inn", [11, 9, 2, 4], "fgn"),
    ("fgn", [6, 7], "rtn0"),
]
CHANNEL_PITCH = 0.8
CHANNEL_WIDTH = 0.4
BALANCED_TRACKS = [("fgp_1", "fgn_1")]
FG_CHANNEL = ("shield_low", "fgn", "fgp", "shield_high")  # upward, above the chain tracks
FG_OVERHANG = 1.2  # past the last floating gate head, beyond the fgp_1 head stub
FG_TAIL = {"fgp": 0.0, "fgn": 1.0}  # takes up the extra vss capacitance of the longer fgp riser

# FOLLOWERS AND SOURCES
FOLLOWER_W = 10.0
FOLLOWER_L = 2.0
SOURCE_W = 4.0
SOURCE_L = 4.0
WELL_GAP = 2.6  # diffusion to diffusion between separate wells
# One row of 4/4 units as wide as the MIM array, mirrored about its middle, so both sources and
# the bias diode share one centroid.
SOURCE_PAIRS = "sp sn sp sn sp sn sp sn b b sn sp sn sp sn sp sn sp".split()

# TRIMS
# Both trim columns are one drawing, the inn column a mirror image of the inp column about
# the centre of the MIM array. Local x runs outward from the inner edge of a column.
TRIM_GAP = 13.5  # inner column edge from the MIM array edge, clear of the plate verticals
TRIM_NODES = ("rtp0", "rtn0")
FGN_TAIL = (1.0, 17.5)  # width and length under the fgn riser
SLICE = 8.0  # ratio bit pitch, one gate pair between two node lines
RATIO_BITS = 6
# Strips 2.85 um wide as straight bars: length, node of the lower head, node of the upper head.
# Nodes 0 to 6 run from the trim node to vfb, and the bars of one strip meet on the named nodes.
STRIP_BARS = [
    (13.905, 0, 1), (27.874, 2, 1), (55.815, 2, 3), (111.70, 4, 3),
    (111.725, 4, "r4"), (111.725, 5, "r4"),
    (111.745, 5, "r5a"), (111.75, "r5b", "r5a"), (111.745, "r5b", "r5c"), (111.75, 6, "r5c"),
]
STRIP_WIDTH = 2.85
STRIP_PITCH = STRIP_WIDTH + 0.5
STRIP_X = 37.2
STRIP_Y = -14.0
STRIP_LANE_X = 32.2
STRIP_LANE_PITCH = 0.7
RATIO_N = (5.0, 1, 0.15)  # width, fingers and length
RATIO_P = (5.0, 2, 0.15)
CAP_N = (0.42, 1, 0.15)
# The capacitor-trim PMOS is long because at 0.15 um an off one leaks from inp to vfb at 100 C
# when inp nears VDD. It stays inside the footprint of the ratio PMOS.
CAP_P = (0.84, 1, 0.5)
INVERTER_P = 0.84
INVERTER_N = 0.42
CAP_BAND = 3.2  # one transmission gate between its input line and its bank line
CAP_BIT = 7.4
CAP_Y = 40.0
CAP_BITS = (4, 3, 2, 1, 0)  # upward, largest group beside the lowest bank rows
LINE = 0.16  # half width of a node or gate line, as wide as a via landing
GATE_OFFSET = 0.505  # gate line from the diffusion edge, through the middle of the bar
DIFF_OFFSET = 1.0  # diffusion above the lower node line

# Columns of the slices
X_VFB_LANE = (17.6, 18.2)
X_INPUT_LANE = (18.8, 19.4)
X_INNER_PTAP = (19.55, 19.85)  # keeps the switch NMOS within reach of a substrate tap
X_NMOS = 20.2
X_PMOS = 22.2
X_INVERTER_P = 24.4
X_NTAP = (25.6, 26.1)
X_INVERTER_N = 27.0
X_PTAP = (28.2, 28.7)
X_CAP_LINK = (29.1, 29.5)
X_CAPB_LINK = (29.9, 30.3)
PIN_X = (70.8, 71.6)
WELL_X = (21.8, 26.4)
LANE_Y = (-17.5, 77.0)
VSS_JUMPER_Y = -17.0
VFB_JUMPER_Y = -18.0
INPUT_JUMPER_Y = -19.0
VDD_TAP_Y = (-16.4, -15.6)

# Capacitor bank
UNIT = 2.0
UNIT_PITCH = UNIT + ps.MIM_SPACING
BANK_X = 1.0
BANK_Y = 40.9
BANK_ROWS = ("4444", "4444", "4444", "4444", "3333", "3333", "2222", "-011")
COLLECTOR = (13.58, 14.2)
JOG_X = {4: 14.8, 3: 15.4, 2: 16.0, 1: 16.6, 0: 17.2}
XCP_BUS = (39.5, 40.1)
SERIES_CAP = (1.0, 36.1, 3.8, 38.9)  # capm of the small MIM on the floating gate


# MIM ARRAY

def tie_dummies(cell, row):
    heads = row["gate"]["D"]
    dv.tie_head(cell, heads[0], row["li"][0])
    dv.tie_head(cell, heads[1], row["li"][-1])


def tap_bus(cell, tap, bus, columns):
    for x_tap in columns:
        dv.via_stack(cell, x_tap, bus.bottom, x_tap + 0.3, bus.top, "met1", "met2")
        dv.box(cell, "met1", x_tap, tap["metal"].bottom, x_tap + 0.3, bus.top)


def mim_nets(unit):
    if unit == "D":
        return "vss", "vss"
    top = "fgp" if unit[0] == "P" else "fgn"
    if unit[1] == "i":
        bottom = "inp" if unit[0] == "P" else "inn"
    else:
        bottom = "vfb"
    return top, bottom


def plate_track_y(row, net):
    """met2 track of a bottom plate net, outside row A (row 0) or row B (row 1)."""
    index = PLATE_TRACKS.index(net)
    inner = MIM_ROW_Y + MIM_SIDE + 0.425 + index * PLATE_TRACK_PITCH
    if row == 0:
        return inner, inner + PLATE_TRACK_WIDTH
    return -inner - PLATE_TRACK_WIDTH, -inner


def draw_mim_array(cell, x0):
    layout = cell.layout()
    unit = ps.mim_unit(layout, MIM_SIDE)
    columns = len(MIM_ROWS[0].split())
    width = (columns - 1) * MIM_PITCH + MIM_SIDE
    x_end = x0 + width

    # Channel tracks
    spans = {"fgp": (x0 - 2.5, x_end + 5.5), "fgn": (x0 - 5.5, x_end + 2.5)}
    for net, (y1, y2) in FG_TRACKS.items():
        dv.box(cell, "met3", spans[net][0], y1, spans[net][1], y2)

    # Plate tracks
    for row in range(2):
        for net in PLATE_TRACKS:
            y1, y2 = plate_track_y(row, net)
            dv.box(cell, "met2", x0 - 1.0, y1, x_end + 1.0, y2)

    for row, pattern in enumerate(MIM_ROWS):
        for column, name in enumerate(pattern.split()):
            left = x0 + column * MIM_PITCH
            bottom = MIM_ROW_Y if row == 0 else -MIM_ROW_Y - MIM_SIDE
            cell.insert(db.DCellInstArray(unit.cell.cell_index(),
                                          db.DTrans(db.DVector(left, bottom))))
            top_net, bottom_net = mim_nets(name)
            capm_top = bottom + MIM_SIDE

            # Bottom plate tab
            centre = left + MIM_SIDE / 2
            ty1, ty2 = plate_track_y(row, bottom_net)
            if row == 0:
                dv.box(cell, "met3", centre - TAB / 2, capm_top, centre + TAB / 2, ty2)
            else:
                dv.box(cell, "met3", centre - TAB / 2, ty1, centre + TAB / 2, bottom)
            dv.cut_array(cell, "via2", centre - TAB / 2 + 0.065, ty1 + 0.085,
                         centre + TAB / 2 - 0.065, ty2 - 0.085)

            # Top plate
            if name == "D":
                draw_dummy_tie(cell, left, bottom, column == 0)
                continue
            if row == 0:
                sx = left + STUB_X
                target = FG_TRACKS[top_net]
                dv.box(cell, "met4", sx, target[0], sx + STUB, bottom + 1.0)
            else:
                sx = left + MIM_SIDE - STUB_X - STUB
                target = FG_TRACKS[top_net]
                dv.box(cell, "met4", sx, capm_top - 1.0, sx + STUB, target[1])
            dv.cut_array(cell, "via3", sx + 0.09, target[0] + 0.09, sx + STUB - 0.09,
                         target[1] - 0.09)
    return x_end


def draw_dummy_tie(cell, left, bottom, outer_left):
    """Tie a dummy's top plate to its own bottom plate on the outer side."""
    if outer_left:
        x1, x2 = left - 1.0, left + 1.0
        via_x1, via_x2 = left - 0.9, left - 0.3
        dv.box(cell, "met3", left - 1.1, bottom + 2.0, left, bottom + MIM_SIDE - 2.0)
    else:
        x1, x2 = left + MIM_SIDE - 1.0, left + MIM_SIDE + 1.0
        via_x1, via_x2 = left + MIM_SIDE + 0.3, left + MIM_SIDE + 0.9
        dv.box(cell, "met3", left + MIM_SIDE, bottom + 2.0, left + MIM_SIDE + 1.1,
               bottom + MIM_SIDE - 2.0)
    y1, y2 = bottom + 2.0, bottom + MIM_SIDE - 2.0
    dv.box(cell, "met4", x1, y1, x2, y2)
    dv.cut_array(cell, "via3", via_x1, y1 + 0.1, via_x2, y2 - 0.1)


# RESISTOR ARRAY

def draw_resistors(cell, x0, y0):
    """Strips side by side, heads down at y0.

    Returns the met1 pads by (strip, "L" or "R") and the strip.
    """
    layout = cell.layout()
    strip = ps.xpoly_resistor(layout, STRIP_LENGTH, STRIP_FINGERS)
    pads = {}
    step = STRIP_FINGERS * ps.XPOLY_PITCH
    for index in range(len(STRIPS)):
        x = x0 + index * step
        cell.insert(db.DCellInstArray(strip.cell.cell_index(), db.DTrans(db.DVector(x, y0))))
        for side, end in zip("LR", strip.ends):
            pads[(index, side)] = end.moved(db.DVector(x, y0))
    return pads, strip


def head_nets():
    """Net of every resistor head, keyed by (strip, "L" or "R")."""
    nets = {}
    for first, strips, last in CHAINS:
        previous = first
        for position, index in enumerate(strips):
            nets[(index, "L")] = previous
            previous = last if position + 1 == len(strips) else "%s_%d" % (first, position + 1)
            nets[(index, "R")] = previous
    for index, name in enumerate(STRIPS):
        if name == "D":
            nets[(index, "L")] = nets[(index, "R")] = "vss"
    return nets


def assign_tracks(spans):
    """Interval colouring of (net, x1, x2) spans, lowest free track first."""
    ends = {}
    result = {}
    for net, x1, x2 in sorted(spans, key=lambda span: (span[1], span[2])):
        index = 0
        while ends.get(index, -1e9) + 1.0 >= x1:
            index += 1
        ends[index] = x2
        result[net] = index
    return result, max(ends) + 1


# FOLLOWERS AND SOURCES

def draw_follower(cell, x, y, fingers):
    """Follower fingers between two dummies, with sources on the odd strips and the ends.

    Returns the row, the source bus, the drain bus and the gate bar.
    """
    gates = "D" + "A" * fingers + "D"
    row = dv.mos_row(cell, "pfet_01v8_lvt", x, y, FOLLOWER_W, FOLLOWER_L, gates)
    sd = row["sd"]
    strips = len(sd)
    left, right = sd[0].left, sd[-1].right

    # Buses under the row
    drain_bus = dv.box(cell, "met2", left, y - 1.0, right, y - 0.6)
    source_bus = dv.box(cell, "met2", left, y - 1.8, right, y - 1.4)
    for index, strap in enumerate(sd):
        is_source = index % 2 == 1 or index == 0
        if index == strips - 1:
            is_source = fingers % 2 == 0
        bus = source_bus if is_source else drain_bus
        dv.box(cell, "met1", strap.left, bus.bottom, strap.right, strap.bottom + 0.2)
        dv.via_stack(cell, strap.left, bus.bottom, strap.right, bus.top, "met1", "met2")

    # Dummy heads tied to the outer strips
    tie_dummies(cell, row)

    # Well tap on the source
    tap = dv.tap_strip(cell, "ntap", left, y - 2.9, right, y - 2.5, metal="met1")
    tap_bus(cell, tap, source_bus, (left + 0.5, (left + right) / 2, right - 0.8))
    well = row["nwell"]
    dv.box(cell, "nwell", well.left, tap["nwell"].bottom, well.right, well.top)
    return row, source_bus, drain_bus, row["gate"]["A"][0]


def draw_sources(cell, x, y):
    """Current-source row: pairs of fingers share a drain, dummies on vdd at both ends.

    Returns the drain strap of each pair, the vdd bus and the gate bar.
    """
    gates = "D" + "A" * (2 * len(SOURCE_PAIRS)) + "D"
    row = dv.mos_row(cell, "pfet_01v8", x, y, SOURCE_W, SOURCE_L, gates)
    sd = row["sd"]
    left, right = sd[0].left, sd[-1].right
    vdd_bus = dv.box(cell, "met2", left, y - 1.0, right, y - 0.6)
    for index, strap in enumerate(sd):
        if index % 2 == 1 or index in (0, len(sd) - 1):
            dv.box(cell, "met1", strap.left, vdd_bus.bottom, strap.right, strap.bottom + 0.2)
            dv.via_stack(cell, strap.left, vdd_bus.bottom, strap.right, vdd_bus.top, "met1", "met2")
    tie_dummies(cell, row)

    tap = dv.tap_strip(cell, "ntap", left, y - 1.9, right, y - 1.5, metal="met1")
    tap_bus(cell, tap, vdd_bus, (left + 1.2, (left + right) / 2 + 1.2, right - 1.6))
    well = row["nwell"]
    dv.box(cell, "nwell", well.left, tap["nwell"].bottom, well.right, well.top)
    drains = [sd[2 * (index + 1)] for index in range(len(SOURCE_PAIRS))]
    return drains, vdd_bus, row["gate"]["A"][0]


# TRIMS

def hline(cell, x1, x2, y):
    return dv.box(cell, "met2", x1, y - LINE, x2, y + LINE)


def tap_line(cell, x1, x2, y, bottom="met1", top="met2"):
    dv.via_stack(cell, x1, y - LINE, x2, y + LINE, bottom, top)


def draw_gate_half(cell, device, x, low, top, size, bar_up):
    """Switch fingers between the node lines at low and top.

    Each strip goes to one of the two lines, alternating, and the strip at the far end
    runs away from the bar, so the gate contact sits beyond it. Returns the right end of
    the strips and the gate contact.
    """
    width, fingers, length = size
    y = low + DIFF_OFFSET
    row = dv.mos_row(cell, device, x, y, width, length, "A" * fingers,
                     down="" if bar_up else "A")
    straps = row["sd"]
    for index, strap in enumerate(straps):
        away = (fingers - index) % 2 == 0
        to_top = not away if bar_up else away
        if to_top:
            dv.box(cell, "met1", strap.left, strap.top - 0.1, strap.right, top + LINE)
            tap_line(cell, strap.left, strap.right, top)
        else:
            dv.box(cell, "met1", strap.left, low - LINE, strap.right, strap.bottom + 0.1)
            tap_line(cell, strap.left, strap.right, low)
    bar = row["gate"]["A"][0]
    last = straps[-1]
    dv.box(cell, "li1", bar.right - 0.05, bar.bottom, last.right + 0.45, bar.top)
    gate = dv.via_stack(cell, last.right + 0.1, bar.bottom, last.right + 0.45, bar.top,
                        "li1", "met2")
    return last.right, gate["met2"]


def draw_inverter_half(cell, device, x, width, low, high, lane_left):
    """Inverter device with its bar on the input line at high and its drain on low."""
    y = high - GATE_OFFSET - width
    row = dv.mos_row(cell, device, x, y, width, 0.15, "A")
    drain, source = row["sd"]
    bar = row["gate"]["A"][0]
    dv.via_stack(cell, bar.left, bar.bottom, bar.right, bar.top, "li1", "met2")
    dv.box(cell, "met1", drain.left, low - LINE, drain.right, drain.bottom + 0.1)
    tap_line(cell, drain.left, drain.right, low)
    dv.box(cell, "met1", source.left, source.bottom, lane_left + 0.1, source.top)



def draw_bit_inverter(cell, pins, name, input_y, output_y):
    """The inverter of one trim bit between its input line and its complement line, and its pin."""
    draw_inverter_half(cell, "pfet_01v8", X_INVERTER_P, INVERTER_P, input_y, output_y, X_NTAP[0])
    draw_inverter_half(cell, "nfet_01v8", X_INVERTER_N, INVERTER_N, input_y, output_y, X_PTAP[0])
    pins[name] = db.DBox(PIN_X[0], output_y - 0.2, PIN_X[1], output_y + 0.2)

def draw_gate_pair(cell, low, top, n_size, p_size):
    """Transmission gate between two node lines, NMOS gate line below, PMOS gate line above.

    Returns the right end of the node lines and the two gate lines' start and height.
    """
    _, n_gate = draw_gate_half(cell, "nfet_01v8", X_NMOS, low, top, n_size, False)
    end, p_gate = draw_gate_half(cell, "pfet_01v8", X_PMOS, low, top, p_size, True)
    n_line = (n_gate.left, (n_gate.bottom + n_gate.top) / 2)
    p_line = (p_gate.left, (p_gate.bottom + p_gate.top) / 2)
    return end, n_line, p_line


def tie(cell, y, net):
    lane = X_NTAP if net == "vdd" else X_PTAP
    tap_line(cell, lane[0], lane[1], y)


def draw_ratio_strips(cell, lines):
    """Trim strips as straight bars beside the slices, each node brought onto its own lane.

    Long strips are split into bars in series, so no strip is bent. Returns the lanes.
    """
    layout = cell.layout()
    y0 = STRIP_Y
    heads = {}
    outline = None
    for column, (length, bottom, top) in enumerate(STRIP_BARS):
        bar = ps.xpoly_bar(layout, STRIP_WIDTH, length)
        x = STRIP_X + STRIP_WIDTH / 2 + column * STRIP_PITCH
        cell.insert(db.DCellInstArray(bar.cell.cell_index(), db.DTrans(db.DVector(x, y0))))
        lower, upper = (end.moved(db.DVector(x, y0)) for end in bar.ends)
        heads.setdefault(bottom, []).append(lower)
        heads.setdefault(top, []).append(upper)
        box = db.DBox(x - STRIP_WIDTH / 2, y0 - ps.XPOLY_HEAD, x + STRIP_WIDTH / 2,
                      y0 + length + ps.XPOLY_HEAD)
        outline = box if outline is None else outline + box

    # Heads of one node joined, the lower pad carried up where the two differ
    landing = {}
    for net, pads in heads.items():
        pads = sorted(pads, key=lambda pad: (pad.bottom, pad.left))
        low, high = pads[0], pads[-1]
        if len(pads) > 1:
            dv.box(cell, "met1", low.left, low.bottom, low.right, high.top)
            dv.box(cell, "met1", min(low.left, high.left), high.bottom, max(low.right, high.right),
                   high.top)
        landing[net] = (low, high)

    # Each chain node onto its lane, below the bars or at the level of its upper head
    lanes = [STRIP_LANE_X + index * STRIP_LANE_PITCH for index in range(len(lines))]
    below = 0
    for node, y_line in enumerate(lines):
        low, high = landing[node]
        x = lanes[node]
        if low.bottom < y0:
            y = y0 - 2.6 - below * 1.0
            below += 1
            dv.box(cell, "met1", low.left, y - LINE, low.left + 0.4, low.bottom + 0.1)
        else:
            y = (high.bottom + high.top) / 2
        tap_line(cell, low.left, low.left + 0.4, y)
        hline(cell, x, low.left + 0.4, y)
        dv.box(cell, "met3", x, min(y, y_line) - 0.2, x + 0.33, max(y, y_line) + 0.2)
        for level in (y, y_line):
            dv.via_stack(cell, x, level - 0.4, x + 0.33, level + 0.4, "met2", "met3")

    # Implants and marker merged over the whole block
    margins = (("urpm", ps.XPOLY_URPM_MARGIN), ("psdm", ps.XPOLY_PSDM_MARGIN),
               ("npc", (ps.XPOLY_NPC_MARGIN, ps.XPOLY_NPC_MARGIN)))
    for name, (margin_x, margin_y) in margins:
        dv.draw(cell, name, dv.grow(outline, margin_x, margin_y))
    return lanes


def draw_ratio_trim(cell, side, line_top):
    """Binary strips and their gates, one gate slice a bit, from the trim node down to vfb."""
    lines = [line_top - index * SLICE for index in range(RATIO_BITS + 1)]
    lanes = draw_ratio_strips(cell, lines)
    pins = {}
    for bit in range(RATIO_BITS):
        top, low = lines[bit], lines[bit + 1]
        end, n_line, p_line = draw_gate_pair(cell, low, top, RATIO_N, RATIO_P)
        hline(cell, n_line[0], X_PTAP[1], n_line[1])
        hline(cell, p_line[0], PIN_X[1], p_line[1])
        if side == "p":
            draw_bit_inverter(cell, pins, "ratio%d" % bit, n_line[1], p_line[1])
        else:
            # Held at mid-range: only the 320 kohm strip is in
            on = bit < RATIO_BITS - 1
            tie(cell, n_line[1], "vdd" if on else "vss")
            tie(cell, p_line[1], "vss" if on else "vdd")
    for index, y in enumerate(lines):
        start = {0: 0.0, len(lines) - 1: X_VFB_LANE[0]}.get(index, X_NMOS - 0.1)
        hline(cell, start, lanes[index] + 0.33, y)

        # A line between two slices lands the straps of both, so their pads are merged
        if 0 < index < len(lines) - 1:
            for x1, x2 in ((X_NMOS - 0.015, X_NMOS + 0.745), (X_PMOS - 0.015, end + 0.015)):
                dv.box(cell, "met1", x1, y - LINE, x2, y + LINE)

    # vfb end on its lane
    dv.via_stack(cell, X_VFB_LANE[0], lines[-1] - LINE, X_VFB_LANE[1], lines[-1] + LINE,
                 "met2", "met3")
    return pins


def draw_bank(cell, fg_band, bank_lines):
    """Series MIM on the floating gate and the binary bank behind it.

    bank_lines holds the two bank lines of each bit in its slices, and each group's
    collector is jogged onto them.
    """
    layout = cell.layout()
    unit = ps.mim_unit(layout, UNIT)
    x1, y1, x2, y2 = SERIES_CAP
    series = ps.mim_unit(layout, x2 - x1)
    cell.insert(db.DCellInstArray(series.cell.cell_index(), db.DTrans(db.DVector(x1, y1))))

    # Floating gate onto the series top plate
    dv.box(cell, "met4", 0.0, fg_band[0], x1 + 0.6, fg_band[1])
    dv.box(cell, "met4", x1 + 0.195, fg_band[0], x1 + 0.6, y1 + 0.5)

    # Series bottom plate up to the top plates of the bank
    dv.box(cell, "met3", x2 + 0.14, y1 + 0.5, x2 + 1.4, y2 - 0.5)
    dv.cut_array(cell, "via3", x2 + 0.5, y1 + 0.7, x2 + 1.2, y2 - 0.7)
    dv.box(cell, "met4", x2 + 0.4, y1 + 0.6, x2 + 1.3, XCP_BUS[1])
    dv.box(cell, "met4", BANK_X, XCP_BUS[0], BANK_X + 3 * UNIT_PITCH + UNIT, XCP_BUS[1])

    rows = {}
    for row, pattern in enumerate(BANK_ROWS):
        y = BANK_Y + row * UNIT_PITCH
        for column, group in enumerate(pattern):
            if group == "-":
                continue
            x = BANK_X + column * UNIT_PITCH
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(x, y))))
            rows.setdefault(int(group), []).append((row, column))

            # Bottom plate bridges along the row and onto the collector
            right = pattern[column + 1] if column + 1 < len(pattern) else "c"
            if right in (group, "c"):
                end = COLLECTOR[0] if right == "c" else x + UNIT_PITCH - 0.14
                dv.box(cell, "met3", x + UNIT + 0.14, y + 0.5, end, y + 1.5)

    # Top plates on one strap a column
    for column in range(4):
        x = BANK_X + column * UNIT_PITCH
        used = [row for row, pattern in enumerate(BANK_ROWS) if pattern[column] != "-"]
        dv.box(cell, "met4", x + 0.7, XCP_BUS[0], x + 1.3,
               BANK_Y + max(used) * UNIT_PITCH + 1.3)

    # Collectors, jogged onto the bank lines
    for group, sites in rows.items():
        bottom = BANK_Y + min(row for row, _ in sites) * UNIT_PITCH - 0.14
        top = BANK_Y + max(row for row, _ in sites) * UNIT_PITCH + UNIT + 0.14
        jog = JOG_X[group]
        if max(column for _, column in sites) < 3:
            # A group away from the collectors leaves above the top row
            column = min(column for _, column in sites)
            x = BANK_X + column * UNIT_PITCH
            y = top + 0.9
            dv.box(cell, "met3", x + 0.6, top - 0.2, x + 1.4, y + 0.25)
            dv.via_stack(cell, x + 0.6, y - LINE, x + 1.4, y + LINE, "met2", "met3")
            start = x + 0.6
        else:
            dv.box(cell, "met3", COLLECTOR[0], bottom, COLLECTOR[1], top)
            # On a bank line where one passes the collector, else well clear of both
            inside = [y for y in bank_lines[group] if bottom + 0.4 <= y <= top - 0.4]
            count = int((top - bottom - 0.8) / 0.05) + 1
            steps = [bottom + 0.4 + 0.05 * step for step in range(count)]
            clear = [y for y in steps if all(abs(y - line) >= 0.8 for line in bank_lines[group])]
            y = inside[0] if inside else clear[0]
            dv.via_stack(cell, COLLECTOR[0] + 0.1, y - 0.4, COLLECTOR[1] - 0.1, y + 0.4,
                         "met2", "met3")
            start = COLLECTOR[0] + 0.1
        hline(cell, start, jog + 0.3, y)
        ends = sorted(set([round(y, 3)] + [round(line, 3) for line in bank_lines[group]]))
        dv.box(cell, "met1", jog, min(ends) - LINE, jog + 0.3, max(ends) + LINE)
        for y in ends:
            tap_line(cell, jog, jog + 0.3, y)


def draw_cap_trim(cell, side, fg_band):
    """Capacitor bank and its switches, two gate slices a bit (vfb below, input above)."""
    bank_lines = {}
    pins = {}
    for index, bit in enumerate(CAP_BITS):
        base = CAP_Y + index * CAP_BIT
        slices = (("vfb", base), ("input", base + CAP_BAND + 0.5))
        gate_lines = {}
        for name, low in slices:
            top = low + CAP_BAND
            bank_lines.setdefault(bit, []).append(top)
            end, n_line, p_line = draw_gate_pair(cell, low, top, CAP_N, CAP_P)
            lane = X_VFB_LANE if name == "vfb" else X_INPUT_LANE
            hline(cell, lane[0], end, low)
            dv.via_stack(cell, lane[0], low - LINE, lane[1], low + LINE, "met2", "met3")
            hline(cell, JOG_X[bit], end, top)
            gate_lines[name] = (n_line, p_line)

        # The vfb slice holds the inverter, cap on its PMOS line and capb on its NMOS line
        (n_vfb, p_vfb), (n_input, p_input) = gate_lines["vfb"], gate_lines["input"]
        hline(cell, n_vfb[0], X_CAPB_LINK[1], n_vfb[1])
        hline(cell, p_vfb[0], PIN_X[1], p_vfb[1])
        hline(cell, n_input[0], X_CAP_LINK[1], n_input[1])
        hline(cell, p_input[0], X_CAPB_LINK[1], p_input[1])
        for (x1, x2), y1, y2 in ((X_CAP_LINK, p_vfb[1], n_input[1]),
                                 (X_CAPB_LINK, n_vfb[1], p_input[1])):
            dv.box(cell, "met3", x1, y1 - LINE, x2, y2 + LINE)
            for y in (y1, y2):
                dv.via_stack(cell, x1, y - 0.3, x2, y + 0.3, "met2", "met3")
        if side == "p":
            draw_bit_inverter(cell, pins, "cap%d" % bit, n_vfb[1], p_vfb[1])
        else:
            # Held at code 16: only the largest group on the input
            largest = bit == max(CAP_BITS)
            tie(cell, p_vfb[1], "vdd" if largest else "vss")
            tie(cell, n_vfb[1], "vss" if largest else "vdd")
    draw_bank(cell, fg_band, bank_lines)
    return pins


def draw_trim(layout, side, line_top, fg_band):
    """One trim column: ratio slices below the floating gate entry, capacitor bank above it
    and the ratio strips outside both."""
    cell = layout.create_cell("bucor_lshift_trim_" + side)
    pins = draw_ratio_trim(cell, side, line_top)
    pins.update(draw_cap_trim(cell, side, fg_band))

    # Lanes and well
    dv.box(cell, "nwell", WELL_X[0], LANE_Y[0] + 0.5, WELL_X[1], LANE_Y[1])
    dv.tap_strip(cell, "ntap", X_NTAP[0], LANE_Y[0] + 1.0, X_NTAP[1], LANE_Y[1], metal="met1")
    dv.tap_strip(cell, "ptap", X_PTAP[0], LANE_Y[0], X_PTAP[1], LANE_Y[1], metal="met1")
    dv.tap_strip(cell, "ptap", X_INNER_PTAP[0], LANE_Y[0], X_INNER_PTAP[1], LANE_Y[1],
                 metal="met1")
    dv.via_stack(cell, X_INNER_PTAP[0], VSS_JUMPER_Y - 0.2, X_INNER_PTAP[1], VSS_JUMPER_Y + 0.2,
                 "met1", "met2")
    top = CAP_Y + len(CAP_BITS) * CAP_BIT
    for lane, bottom in ((X_VFB_LANE, VFB_JUMPER_Y), (X_INPUT_LANE, INPUT_JUMPER_Y)):
        dv.box(cell, "met3", lane[0], bottom - 0.3, lane[1], top)
    dv.via_stack(cell, X_NTAP[0], VDD_TAP_Y[0], X_NTAP[1], VDD_TAP_Y[1], "met1", "met3")
    dv.via_stack(cell, X_PTAP[0], VSS_JUMPER_Y - 0.2, X_PTAP[1], VSS_JUMPER_Y + 0.2,
                 "met1", "met2")
    return cell, pins


# TOP CELL

def draw(layout):
    cell = layout.create_cell("bucor_lshift")

    # MIM ARRAY
    x_end = draw_mim_array(cell, 0.0)
    fg_x = {"fgp": (-2.5, -1.5), "fgn": (-5.5, -4.5)}
    fg_x_right = {"fgp": (x_end + 4.5, x_end + 5.5), "fgn": (x_end + 1.5, x_end + 2.5)}

    # Plate nets joined at both ends
    edge_x = {"vss": 7.5, "vfb": 9.0, "inp": 10.5, "inn": 12.0}
    verticals = {}
    top_y = plate_track_y(0, "vss")[1]
    for net, offset in edge_x.items():
        for side, x in (("left", -offset), ("right", x_end + offset)):
            x1, x2 = (x - 0.8, x) if side == "left" else (x, x + 0.8)
            verticals[(net, side)] = (x1, x2)
            dv.box(cell, "met3", x1, plate_track_y(1, net)[0], x2, plate_track_y(0, net)[1])
            for row in range(2):
                y1, y2 = plate_track_y(row, net)
                if side == "left":
                    dv.box(cell, "met2", x1, y1, -1.0, y2)
                else:
                    dv.box(cell, "met2", x_end + 1.0, y1, x2, y2)
                dv.via_stack(cell, x1, y1, x2, y2, "met2", "met3")

    # RESISTOR ARRAY
    nets = head_nets()
    step = STRIP_FINGERS * ps.XPOLY_PITCH
    span_x = (len(STRIPS) - 1) * step + (STRIP_FINGERS - 1) * ps.XPOLY_PITCH
    x_res = round((x_end - span_x) / 2 / 0.005) * 0.005
    head_x = {(index, side): x_res + index * step + (0 if side == "L" else
                                                    (STRIP_FINGERS - 1) * ps.XPOLY_PITCH)
             for index in range(len(STRIPS)) for side in "LR"}

    # Channel spans of the inner chain nodes
    channel_nets = {}
    for key, net in nets.items():
        if net in PLATE_TRACKS or net in FG_TRACKS or net in TRIM_NODES:
            continue
        channel_nets.setdefault(net, []).append(head_x[key])
    track_of, track_count = assign_tracks(
        [(net, min(xs) - 0.5, max(xs) + 0.5) for net, xs in channel_nets.items()])

    # The trim nodes share one more track, rtn0 out to the left and rtp0 to the right
    trim_x = {net: head_x[key] for key, net in nets.items() if net in TRIM_NODES}
    for net in TRIM_NODES:
        track_of[net] = track_count
    track_count += 1

    # The floating gates run on top of the chain tracks between two vss shields, over
    # the same span, so every chain stub that crosses one of them crosses the other.
    fg_heads = [head_x[key] for key, net in nets.items() if net in FG_TRACKS]
    fg_span = (fg_x["fgn"][0] - 0.2, max(fg_heads) + FG_OVERHANG)

    # Every chain track lies between two vss shields, so its capacitance goes to vss in
    # proportion to its length and not to the other divider.
    for net in track_of:
        track_of[net] = 2 * track_of[net] + 1
    chain_shields = ["shield_%d" % index for index in range(track_count)]
    for index, net in enumerate(chain_shields):
        track_of[net] = 2 * index
    for offset, net in enumerate(FG_CHANNEL):
        track_of[net] = 2 * track_count + offset
    channel_bottom = top_y + 0.8
    y_res = (channel_bottom + (2 * track_count + len(FG_CHANNEL)) * CHANNEL_PITCH + 0.6
             + ps.XPOLY_SLOT[1] + 0.8)
    pads, strip = draw_resistors(cell, x_res, y_res)

    def channel_track(net):
        y1 = channel_bottom + track_of[net] * CHANNEL_PITCH
        return y1, y1 + CHANNEL_WIDTH

    # The fgn_1 heads are one strip apart and the fgp_1 heads three, so the shorter track
    # is drawn out about its centre to the length of the other, which matches their
    # capacitance to the shields.
    spans = {net: [min(xs) - 0.2, max(xs) + 0.2] for net, xs in channel_nets.items()}
    for pair in BALANCED_TRACKS:
        short, long = sorted(pair, key=lambda net: spans[net][1] - spans[net][0])
        centre = (spans[short][0] + spans[short][1]) / 2
        half = (spans[long][1] - spans[long][0]) / 2
        spans[short] = [centre - half, centre + half]
        for net, (x1, x2) in spans.items():
            if net != short and track_of[net] == track_of[short]:
                assert x2 + 0.5 < spans[short][0] or x1 - 0.5 > spans[short][1], net

    spans["rtn0"] = [-TRIM_GAP - 0.5, trim_x["rtn0"] + 0.2]
    spans["rtp0"] = [trim_x["rtp0"] - 0.2, x_end + TRIM_GAP + 0.5]
    for net, (x1, x2) in spans.items():
        y1, y2 = channel_track(net)
        dv.box(cell, "met2", x1, y1, x2, y2)
    for net in FG_TRACKS:
        y1, y2 = channel_track(net)
        dv.box(cell, "met2", fg_span[0] - FG_TAIL[net], y1, fg_span[1], y2)

    # Shields run between the vss verticals
    left_x, right_x = verticals[("vss", "left")], verticals[("vss", "right")]
    for net in chain_shields + [net for net in FG_CHANNEL if net.startswith("shield")]:
        y1, y2 = channel_track(net)
        dv.box(cell, "met2", left_x[0], y1, right_x[1], y2)
        for x1, x2 in (left_x, right_x):
            dv.via_stack(cell, x1, y1, x2, y2, "met2", "met3")

    # Head stubs
    for key, pad in pads.items():
        net = nets[key]
        if net in PLATE_TRACKS:
            y1, y2 = plate_track_y(0, net)
        else:
            y1, y2 = channel_track(net)
        dv.box(cell, "met1", pad.left, y1, pad.right, pad.top)
        dv.via_stack(cell, pad.left, y1, pad.right, y2, "met1", "met2")

    # Floating gate risers into the channel
    for net in ("fgp", "fgn"):
        x1, x2 = fg_x[net]
        y1, y2 = channel_track(net)
        track = FG_TRACKS[net]
        dv.box(cell, "met4", x1, track[0], x2, y2)
        dv.via_stack(cell, x1, track[0], x2, track[1], "met3", "met4")
        dv.via_stack(cell, x1, y1, x2, y2, "met2", "met4")

    # Substrate tap above the strips
    res_top = y_res + strip.cell.dbbox().top
    tap_y = res_top + 1.0
    dv.tap_strip(cell, "ptap", -edge_x["vss"] - 0.8, tap_y, x_end + edge_x["vss"] + 0.8,
                 tap_y + 0.5, metal="met1")
    for side in ("left", "right"):
        x1, x2 = verticals[("vss", side)]
        dv.via_stack(cell, x1, tap_y, x2, tap_y + 0.5, "met1", "met3")

    # FOLLOWERS
    y_f = plate_track_y(1, "vss")[0] - 17.8
    trunk = {"fgp": (y_f + 14.4, y_f + 15.2), "fgn": (y_f + 12.0, y_f + 12.8)}
    halves = [("P", 10), ("N", 10), ("R", 5), ("N", 10), ("P", 10)]
    x = 2.0
    followers = []
    for name, fingers in halves:
        row, source_bus, drain_bus, bar = draw_follower(cell, x, y_f, fingers)
        followers.append((name, row, source_bus, drain_bus, bar))
        x = row["diff"].right + WELL_GAP

    # Gate trunks from the droppers at the right end
    left_end = followers[0][4].left + 1.0
    for net in ("fgp", "fgn"):
        x1, x2 = fg_x_right[net]
        track = FG_TRACKS[net]
        y1, y2 = trunk[net]
        dv.box(cell, "met4", x1, y1, x2, track[1])
        dv.via_stack(cell, x1, track[0], x2, track[1], "met3", "met4")
        dv.via_stack(cell, x1, y1, x2, y2, "met3", "met4")
        # Both trunks run to the same left end, so their lengths match
        dv.box(cell, "met3", left_end, y1, x2, y2)

    for name, row, source_bus, drain_bus, bar in followers:
        centre = (bar.left + bar.right) / 2
        if name == "R":
            stack = dv.via_stack(cell, centre - 0.3, bar.bottom, centre + 0.3, bar.top, "li1", "met1")
            dv.pin(cell, "met1", "vref", stack["met1"])
            continue
        net = "fgp" if name == "P" else "fgn"
        y1, y2 = trunk[net]
        stack = dv.via_stack(cell, centre - 0.3, bar.bottom, centre + 0.3, bar.top, "li1", "met2")
        dv.box(cell, "met2", centre - 0.3, stack["met2"].bottom, centre + 0.3, y2)
        dv.via_stack(cell, centre - 0.3, y1, centre + 0.3, y2, "met2", "met3")

    # Global buses under the followers
    bus_y = {"vss": (y_f - 4.6, y_f - 4.0), "gp": (y_f - 5.6, y_f - 5.0), "gn": (y_f - 6.6, y_f - 6.0)}
    bus_left = verticals[("vss", "left")][0]
    bus_right = verticals[("vss", "right")][1]
    for net, (y1, y2) in bus_y.items():
        dv.box(cell, "met3", bus_left, y1, bus_right, y2)
    for side in ("left", "right"):
        x1, x2 = verticals[("vss", side)]
        dv.box(cell, "met3", x1, bus_y["vss"][0], x2, tap_y + 0.5)

    for position, (name, row, source_bus, drain_bus, bar) in enumerate(followers):
        if name == "R":
            dv.pin(cell, "met2", "gr", dv.box(cell, "met2", source_bus.left, source_bus.bottom,
                                              source_bus.left + 2.0, source_bus.top))
        # Source drops sit at the outer ends, clear of the current-source row below
        source_x = source_bus.right - 1.6 if position > 2 else source_bus.left + 1.8
        for bus, net, x_at in ((drain_bus, "vss", drain_bus.left + 1.0),
                               (source_bus, {"P": "gp", "N": "gn"}.get(name), source_x)):
            if net is None:
                continue
            y1, y2 = bus_y[net]
            if net == "vss":
                # The drain bus lies above the source bus, so its drop runs on met3
                dv.via_stack(cell, x_at, bus.bottom, x_at + 0.4, bus.top, "met2", "met3")
                dv.box(cell, "met3", x_at, y1, x_at + 0.4, bus.top)
            else:
                dv.box(cell, "met2", x_at, y1, x_at + 0.4, bus.top)
                dv.via_stack(cell, x_at, y1, x_at + 0.4, y2, "met2", "met3")

    # CURRENT SOURCES
    row_width = (2 * len(SOURCE_PAIRS) + 2) * (SOURCE_L + dv.SD) + dv.SD
    y_s = y_f - 13.0
    # The row sits 2 um right of the array centre, so no drain riser meets a follower's source drop.
    x_s = round((x_end - row_width) / 2 / 0.005) * 0.005 + 2.0
    drains, vdd_bus, gate_bar = draw_sources(cell, x_s, y_s)
    diode = []
    for pair, strap in zip(SOURCE_PAIRS, drains):
        if pair == "b":
            dv.via_stack(cell, strap.left, gate_bar.bottom, strap.right, gate_bar.top, "li1", "met1")
            dv.box(cell, "met1", strap.left, strap.top, strap.right, gate_bar.top)
            diode.append(strap)
            continue
        net = "gp" if pair == "sp" else "gn"
        y1, y2 = bus_y[net]
        dv.box(cell, "met1", strap.left, strap.top, strap.right, y2)
        dv.via_stack(cell, strap.left, y1, strap.right, y2, "met1", "met3")
    dv.pin(cell, "met1", "ib", dv.box(cell, "met1", diode[0].left, diode[0].bottom,
                                      diode[0].right, diode[0].top))
    dv.pin(cell, "met2", "vdd", dv.box(cell, "met2", vdd_bus.left, vdd_bus.bottom,
                                       vdd_bus.left + 2.0, vdd_bus.top))

    # Substrate tap under the MIM array
    tap_b = plate_track_y(1, "vss")[0] - 1.0
    dv.tap_strip(cell, "ptap", 0.0, tap_b - 0.4, x_end, tap_b, metal="li1")
    for x_tap in (2.0, x_end / 2, x_end - 2.5):
        stack = dv.via_stack(cell, x_tap, tap_b - 0.4, x_tap + 0.5, tap_b, "li1", "met2")
        dv.box(cell, "met2", x_tap, stack["met2"].bottom, x_tap + 0.5, plate_track_y(1, "vss")[1])
    dv.tap_strip(cell, "ptap", bus_left, y_s - 3.0, bus_right, y_s - 2.5, metal="met1")
    for side in ("left", "right"):
        x1, x2 = verticals[("vss", side)]
        dv.via_stack(cell, x1, y_s - 3.0, x2, y_s - 2.5, "met1", "met2")
        dv.box(cell, "met2", x1, y_s - 3.0, x2, bus_y["vss"][1])
        dv.via_stack(cell, x1, bus_y["vss"][0], x2, bus_y["vss"][1], "met2", "met3")

    # TRIM COLUMNS
    # The fgp dropper rises on the right as the mirror image of the fgn riser on the left,
    # and each floating gate leaves at the height of the fgn channel track.
    fg_band = channel_track("fgn")
    x1, x2 = fg_x_right["fgp"]
    dv.box(cell, "met4", x1, FG_TRACKS["fgp"][0], x2, fg_band[1])
    dv.box(cell, "met4", x1, fg_band[0], x_end + TRIM_GAP + 0.5, fg_band[1])
    x1, x2 = fg_x["fgn"]
    dv.box(cell, "met4", -TRIM_GAP - 0.5, fg_band[0], x2, fg_band[1])

    # The fgp riser has no fgn counterpart, so fgn hangs a tail over a vss plate below
    # its own riser, where the fgp dropper is on the right.
    tail_top = FG_TRACKS["fgn"][0]
    dv.box(cell, "met4", x1, tail_top - FGN_TAIL[1], x1 + FGN_TAIL[0], tail_top)
    vss_x = verticals[("vss", "left")]
    dv.box(cell, "met3", vss_x[0], tail_top - FGN_TAIL[1], x1 + FGN_TAIL[0] + 0.5, tail_top - 0.6)

    line_top = sum(channel_track("rtp0")) / 2
    origin = {"p": x_end + TRIM_GAP, "n": -TRIM_GAP}
    trims = {}
    for side in ("p", "n"):
        trim, pins = draw_trim(layout, side, line_top, fg_band)
        mirror = db.DTrans.M90 if side == "n" else db.DTrans.R0
        trans = db.DTrans(mirror, db.DVector(origin[side], 0))
        cell.insert(db.DCellInstArray(trim.cell_index(), trans))
        trims[side] = (trans, pins)

    def to_cell(side, x1, y1, x2, y2):
        return trims[side][0] * db.DBox(x1, y1, x2, y2)

    # Jumpers from the plate verticals under the outer verticals into the lanes
    input_net = {"p": "inp", "n": "inn"}
    lane_side = {"p": "right", "n": "left"}
    for side in ("p", "n"):
        for net, y, lane, top in (("vss", VSS_JUMPER_Y, X_PTAP, "met1"),
                                  ("vfb", VFB_JUMPER_Y, X_VFB_LANE, "met3"),
                                  (input_net[side], INPUT_JUMPER_Y, X_INPUT_LANE, "met3")):
            vx1, vx2 = verticals[(net, lane_side[side])]
            end = to_cell(side, lane[0], y - LINE, lane[1], y + LINE)
            dv.box(cell, "met2", min(vx1, end.left), y - LINE, max(vx2, end.right), y + LINE)
            dv.via_stack(cell, vx1, y - LINE, vx2, y + LINE, "met2", "met3")
            if top == "met3":
                dv.via_stack(cell, end.left, end.bottom, end.right, end.top, "met2", "met3")

    # vdd from the ends of the source bus along the bottom into each n-tap lane
    for side, x_bus in (("p", vdd_bus.right - 0.6), ("n", vdd_bus.left)):
        dv.via_stack(cell, x_bus, vdd_bus.bottom, x_bus + 0.6, vdd_bus.top, "met2", "met3")
        lane = to_cell(side, X_NTAP[0], vdd_bus.bottom, X_NTAP[1], VDD_TAP_Y[1])
        dv.box(cell, "met3", min(x_bus, lane.left), vdd_bus.bottom, max(x_bus + 0.6, lane.right),
               vdd_bus.top)
        dv.draw(cell, "met3", lane)

    for name, rect in trims["p"][1].items():
        dv.pin(cell, "met2", name, trims["p"][0] * rect)

    # PORTS
    for net in ("inp", "inn", "vfb"):
        x1, x2 = verticals[(net, "left")]
        y1, y2 = plate_track_y(0, net)
        dv.pin(cell, "met3", net, dv.box(cell, "met3", x1, y1, x2, y2))
    for net in ("vss", "gp", "gn"):
        y1, y2 = bus_y[net]
        dv.pin(cell, "met3", net, dv.box(cell, "met3", bus_left, y1, bus_left + 2.0, y2))
    return cell
