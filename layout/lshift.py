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
    ("fgp", [5, 8], "vfb"),
    ("inn", [11, 9, 2, 4], "fgn"),
    ("fgn", [6, 7], "vfb"),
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
SOURCE_L = 2.0
WELL_GAP = 2.6  # diffusion to diffusion between separate wells
SOURCE_PAIRS = "sp sn sp sn b sn sp sn sp".split()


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
        if net in PLATE_TRACKS or net in FG_TRACKS:
            continue
        channel_nets.setdefault(net, []).append(head_x[key])
    track_of, track_count = assign_tracks(
        [(net, min(xs) - 0.5, max(xs) + 0.5) for net, xs in channel_nets.items()])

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
    centre_x = (followers[2][1]["diff"].left + followers[2][1]["diff"].right) / 2
    row_width = (2 * len(SOURCE_PAIRS) + 2) * (SOURCE_L + dv.SD) + dv.SD
    y_s = y_f - 13.0
    drains, vdd_bus, gate_bar = draw_sources(cell, centre_x - row_width / 2, y_s)
    for pair, strap in zip(SOURCE_PAIRS, drains):
        if pair == "b":
            dv.via_stack(cell, strap.left, gate_bar.bottom, strap.right, gate_bar.top, "li1", "met1")
            dv.box(cell, "met1", strap.left, strap.top, strap.right, gate_bar.top)
            dv.pin(cell, "met1", "ib", dv.box(cell, "met1", strap.left, strap.bottom,
                                              strap.right, strap.top))
            continue
        net = "gp" if pair == "sp" else "gn"
        y1, y2 = bus_y[net]
        dv.box(cell, "met1", strap.left, strap.top, strap.right, y2)
        dv.via_stack(cell, strap.left, y1, strap.right, y2, "met1", "met3")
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

    # PORTS
    for net in ("inp", "inn", "vfb"):
        x1, x2 = verticals[(net, "left")]
        y1, y2 = plate_track_y(0, net)
        dv.pin(cell, "met3", net, dv.box(cell, "met3", x1, y1, x2, y2))
    for net in ("vss", "gp", "gn"):
        y1, y2 = bus_y[net]
        dv.pin(cell, "met3", net, dv.box(cell, "met3", bus_left, y1, bus_left + 2.0, y2))
    return cell
