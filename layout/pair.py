import klayout.db as db

import devices as dv
import passives as ps

TRACK = 0.33       # met2 track, as tall as a gate bar
PITCH = 0.7        # track to track
SPACE = 0.14       # met1 to met1

# TAIL ROW
TAIL_X = 2.0
TAIL_Y = 1.2
TAIL_GATES = "D" + "A" * 34 + "D"
# Drain of each pair of fingers, left to right: ib (B), vcs (T), vcs_ref (Q), pr (P). The
# three replica pairs sit at the centre and at equal distances either side, so the 24 tail
# units and the 6 replica units share one centroid.
TAIL_DRAINS = "BTTQTTTTQTTTTQTTP"
TAIL_NETS = {"B": "ib", "T": "vcs", "Q": "vcs_ref", "P": "pr"}

# PAIR ARRAY
UNIT_W = 12.5
UNIT_L = 2.0
ISLAND_GAP = 0.6
# Islands left to right: dummy, M1 M2, replica, M2 M1, dummy. Each M1 and M2 finger shares
# vcs with its neighbour, and the two halves are mirror images.
PAIR_X = 71.0
RING = 1.0         # pair diffusion to the ring of substrate taps
RING_WIDTH = 0.3

# REPLICA SOURCES
# Fingers: dummy, xmrpd, xmrs, xmrs, xmrpd, dummy, all gates on pr.
PMOS_GATES = "DAAAAD"
PMOS_NETS = ["pr", "pr", "vdd", "gr", "vdd", "pr", "pr"]
PMOS_W = 4.0
PMOS_L = 2.0
PMOS_GAP = 2.5     # ring to the PMOS diffusion

# VREF DIVIDER
TOP_LENGTH = 1160.0
TOP_FINGERS = 75
BOTTOM_LENGTH = 840.0
BOTTOM_FINGERS = 54
TOP_RIGHT = 67.0   # right edge of the xrtop poly
BOTTOM_GAP = 2.0   # PMOS well to the xrbot poly
MIM_SIDE = 10.0

# OFFSET TRIM
GATE_RISER = 12.06   # pair axis to the g1 and g2 risers
GR_RISER = 47.74     # pair axis to the gr riser, right of the right buses
GRS_RISER = 48.54    # pair axis to the grs line that comes down to the replica strip
TRIM_STRIP = (2.85, 24.38)   # res_xhigh_po width and length
STRIP_Y = 29.3       # trim strips, 0.84 um clear of the xrtop marker
REPLICA_PIECE = (2.85, 24.425)   # four in series make xrtr
REPLICA_PIECES = 4
REPLICA_PITCH = 4.61   # piece to piece, markers 0.84 um apart
BYPASS_SIDE = 20.0
BYPASS_GAP = 2.0     # capm to capm across the axis
BYPASS_Y = 31.8
TRIM_W = 1.0
TRIM_L = 8.0
TRIM_SLOTS = 16
# Pairs of unit rows, bottom to top, as (lower row, upper row). P rows feed the g1 side and
# N rows the g2 side. A pair holds one weight for both sides, and the side in the lower row
# alternates, so the two halves share nearly one centroid; the ibt, grs and gr rows stand
# outside.
TRIM_PAIRS = [("grs", "gr"), ("ibt", "ibt"), ("P6", "N6"), ("N5", "P5"), ("P6", "N6"), ("NL", "PL"),
              ("P4", "N4"), ("N6", "P6"), ("P5", "N5"), ("N6", "P6"), ("ibt", "ibt")]
SLICE_X = 1.6        # first word select slice, from the cell edge
SLICE = 4.2          # three islands of the word select
ISLAND = 1.4
LOGIC_Y = 27.0
VDD_BUS = 34.2       # left bus; the right one is its mirror image about the pair axis
IBT_BUS = 35.2
VSS_DROP = 0.5
VSS_RIGHT = 1.58     # mirrored like VDD_BUS, inside the end of the substrate rail


class Wiring:
    """Met2 tracks across the cell with met1 straps and risers dropped onto them.

    Every vertical met1 piece is kept with its net, and finish() refuses two nets whose
    pieces come closer than the met1 spacing.
    """

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.pieces = []

    def track(self, net, y):
        self.tracks[net] = {"y": y, "xs": []}

    def y(self, net):
        return self.tracks[net]["y"]

    def reach(self, net, x):
        self.tracks[net]["xs"].append(x)

    def drop(self, net, strap):
        """Stretch a met1 strap to the track of its net and put a via on it there."""
        y = self.y(net)
        rect = dv.box(self.cell, "met1", strap.left, min(strap.bottom, y - TRACK / 2), strap.right,
                      max(strap.top, y + TRACK / 2))
        self.pieces.append((net, rect))
        self.via(net, strap.center().x)
        return rect

    def via(self, net, x):
        y = self.y(net)
        pad = dv.via_stack(self.cell, x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2, "met1", "met2")
        self.pieces.append((net, pad["met1"]))
        self.tracks[net]["xs"] += [pad["met2"].left, pad["met2"].right]

    def gate(self, net, bar, x, top="met2"):
        """Contact a gate bar at x, on the track of its net when top is met2."""
        pad = dv.via_stack(self.cell, x - 0.16, bar.bottom, x + 0.16, bar.top, "li1", top)
        self.pieces.append((net, pad["met1"]))
        if top == "met2":
            self.tracks[net]["xs"] += [pad["met2"].left, pad["met2"].right]
        return pad["met1"]

    def riser(self, net, pad):
        """Run met1 from a pad to the track of its net."""
        y = self.y(net)
        x = pad.center().x
        rect = dv.box(self.cell, "met1", x - 0.16, min(pad.bottom, y - TRACK / 2), x + 0.16,
                      max(pad.top, y + TRACK / 2))
        self.pieces.append((net, rect))
        self.via(net, x)
        return rect

    def finish(self):
        # Pieces of one net that come too close are joined, as where a tail strap and a pair
        # riser land on the same track side by side.
        for i, (net, rect) in enumerate(self.pieces):
            for other, other_rect in self.pieces[i + 1:]:
                if not dv.grow(rect, SPACE - 0.001).overlaps(other_rect):
                    continue
                if net != other:
                    raise RuntimeError(f"met1 of {net} and {other} meet near {rect.center()}")
                bottom, top = max(rect.bottom, other_rect.bottom), min(rect.top, other_rect.top)
                if top <= bottom:
                    raise RuntimeError(f"met1 pieces of {net} come close end to end near {rect.center()}")
                dv.box(self.cell, "met1", min(rect.left, other_rect.left), bottom,
                       max(rect.right, other_rect.right), top)
        drawn = {}
        for net, track in self.tracks.items():
            if track["xs"]:
                y = track["y"]
                drawn[net] = dv.box(self.cell, "met2", min(track["xs"]), y - TRACK / 2, max(track["xs"]),
                                    y + TRACK / 2)
        return drawn


def bar_y(row, letter):
    return row["gate"][letter][0].center().y


def tie_dummy(cell, row, index, strips):
    """Tie the head of dummy finger index to the li1 of the given strips."""
    head = next(h for h in row["gate"]["D"] if abs(h.center().x - row["poly"][index].center().x) < 0.01)
    for strip in strips:
        dv.tie_head(cell, head, row["li"][strip])


def draw(layout):
    cell = layout.create_cell("bucor_pair")
    wiring = Wiring(cell)

    # TAIL ROW
    tail = dv.mos_row(cell, "nfet_01v8", TAIL_X, TAIL_Y, 2.0, 4.0, TAIL_GATES)
    tie_dummy(cell, tail, 0, [0])
    tie_dummy(cell, tail, len(TAIL_GATES) - 1, [len(TAIL_GATES)])

    # PAIR ARRAY
    tracks_below = ["ib", "vcs", "vcs_ref", "pr", "gr", "vref", "vss"]
    y_ib = bar_y(tail, "A")
    pair_y = dv.snap(y_ib + len(tracks_below) * PITCH + 0.505)
    islands = []
    x = PAIR_X
    for gates, down in (("D", ""), ("AB", "A"), ("R", "R"), ("BA", "A"), ("D", "")):
        row = dv.mos_row(cell, "nfet_01v8", x, pair_y, UNIT_W, UNIT_L, gates, down=down)
        islands.append((gates, row))
        x = row["diff"].right + ISLAND_GAP
    pair_left = islands[0][1]["diff"].left
    pair_right = islands[-1][1]["diff"].right
    dv.box(cell, "nsdm", pair_left - 0.125, pair_y - 0.125, pair_right + 0.125, pair_y + UNIT_W + 0.125)
    for _, row in (islands[0], islands[-1]):
        tie_dummy(cell, row, 0, [0, 1])

    # SUBSTRATE RING
    # The side strips stop short of the top and bottom strips, so that no licon arrays meet
    # at the corners, and li1 and psdm close the ring.
    left, right = pair_left - RING - RING_WIDTH, pair_right + RING + RING_WIDTH
    y_vss = pair_y - 0.505 - PITCH
    bottom, top = y_vss - TRACK / 2, pair_y + UNIT_W + RING + 0.6
    ring = [dv.tap_strip(cell, "ptap", left, bottom, right, bottom + RING_WIDTH),
            dv.tap_strip(cell, "ptap", left, top - RING_WIDTH, right, top)]
    for x1 in (left, right - RING_WIDTH):
        ring.append(dv.tap_strip(cell, "ptap", x1, bottom + RING_WIDTH + 0.4, x1 + RING_WIDTH,
                                 top - RING_WIDTH - 0.4))
        dv.box(cell, "li1", x1, bottom, x1 + RING_WIDTH, top)
        dv.box(cell, "psdm", x1 - dv.IMPLANT, bottom - dv.IMPLANT, x1 + RING_WIDTH + dv.IMPLANT, top + dv.IMPLANT)
    for (_, row), strap in ((islands[0], 0), (islands[-1], 1)):
        li = row["li"][strap]
        x1 = left if strap == 0 else li.right
        x2 = li.left if strap == 0 else right
        dv.box(cell, "li1", x1, li.center().y - 0.5, x2, li.center().y + 0.5)

    # REPLICA SOURCES
    pmos_x = right + PMOS_GAP
    pmos_y = pair_y + (UNIT_W - PMOS_W) / 2
    pmos = dv.mos_row(cell, "pfet_01v8", pmos_x, pmos_y, PMOS_W, PMOS_L, PMOS_GATES, down="A")
    pmos_right = pmos["diff"].right
    well_tap = dv.tap_strip(cell, "ntap", pmos_right + 0.5, pmos_y, pmos_right + 1.1, pmos_y + PMOS_W,
                            metal="met1")
    well = dv.box(cell, "nwell", pmos_x - 0.18, pmos_y - 0.18, pmos_right + 1.28, pmos_y + PMOS_W + 0.18)
    for index in (0, len(PMOS_GATES) - 1):
        tie_dummy(cell, pmos, index, [index, index + 1])

    # TRACKS
    for k, net in enumerate(tracks_below):
        wiring.track(net, y_ib + k * PITCH)
    wiring.track("g1", pair_y - 0.505)
    y_gn = pair_y + UNIT_W + 0.505
    for k, net in enumerate(("g2", "dp", "dn", "vdd")):
        wiring.track(net, y_gn + k * PITCH)

    # TAIL WIRING
    rail = dv.tap_strip(cell, "ptap", 0.0, 0.0, tail["diff"].right + TAIL_X + 2.0, 0.6, metal="met2")
    for strip in range(0, len(TAIL_GATES) + 1):
        strap = tail["sd"][strip]
        if strip % 2 == 1 or strip in (0, len(TAIL_GATES)):
            dv.box(cell, "met1", strap.left, rail["metal"].bottom, strap.right, strap.top)
        else:
            wiring.drop(TAIL_NETS[TAIL_DRAINS[strip // 2 - 1]], strap)
    ib_bar = tail["gate"]["A"][0]
    for index in (1, len(TAIL_GATES) // 2, len(TAIL_GATES) - 2):
        wiring.gate("ib", ib_bar, tail["poly"][index].center().x)

    # PAIR WIRING
    for gates, row in islands[1:-1]:
        for letter, net in (("A", "g1"), ("B", "g2")):
            if letter in gates:
                finger = row["poly"][gates.index(letter)]
                wiring.gate(net, row["gate"][letter][0], finger.center().x)
    # The tracks below leave no room for a via, so the replica gate runs up over its own
    # finger to a met4 line on the pair axis, which carries grs to the trim units.
    replica = islands[2][1]
    x = replica["poly"][0].center().x
    grs_pad = wiring.gate("grs", replica["gate"]["R"][0], x, top="met1")
    grs_y = pair_y + UNIT_W / 2
    wiring.pieces.append(("grs", dv.box(cell, "met1", x - 0.16, grs_pad.bottom, x + 0.16, grs_y + 0.4)))
    dv.via_stack(cell, x - 0.2, grs_y - 0.4, x + 0.2, grs_y + 0.4, "met1", "met4")
    for (gates, row), nets in ((islands[1], ("dp", "vcs", "dn")), (islands[2], ("vcs_ref", "vdd")),
                               (islands[3], ("dn", "vcs", "dp"))):
        for strap, net in zip(row["sd"], nets):
            wiring.drop(net, strap)

    # PMOS WIRING
    for strap, net in zip(pmos["sd"], PMOS_NETS):
        wiring.drop(net, strap)
    for finger in pmos["poly"][1:-1]:
        pad = wiring.gate("pr", pmos["gate"]["A"][0], finger.center().x, top="met1")
        wiring.riser("pr", pad)
    wiring.drop("vdd", well_tap["metal"])

    # RING TO VSS
    corner = ring[0]["metal"]
    wiring.reach("vss", corner.left)
    pad = dv.via_stack(cell, corner.left, corner.bottom, corner.left + 0.6, corner.top, "li1", "met2")
    wiring.reach("vss", pad["met2"].right)

    # VREF DIVIDER
    res_y = dv.snap(wiring.y("vref") + 2.3)
    upper = ps.xpoly_resistor(layout, TOP_LENGTH, TOP_FINGERS)
    cell.insert(db.DCellInstArray(upper.cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(TOP_RIGHT - 0.175,
                                                                                                   res_y))))
    lower = ps.xpoly_resistor(layout, BOTTOM_LENGTH, BOTTOM_FINGERS)
    lower_x = dv.snap(well.right + BOTTOM_GAP + 0.175 + 0.46)
    cell.insert(db.DCellInstArray(lower.cell.cell_index(), db.DTrans(db.DVector(lower_x, res_y))))

    def placed(end, mirrored, x0):
        if mirrored:
            return db.DBox(x0 - end.right, res_y + end.bottom, x0 - end.left, res_y + end.top)
        return db.DBox(x0 + end.left, res_y + end.bottom, x0 + end.right, res_y + end.top)

    upper_vref, upper_vdd = (placed(end, True, TOP_RIGHT - 0.175) for end in upper.ends)
    lower_vref, lower_vss = (placed(end, False, lower_x) for end in lower.ends)
    for net, end in (("vref", upper_vref), ("vdd", upper_vdd), ("vref", lower_vref), ("vss", lower_vss)):
        wiring.drop(net, end)

    # RAIL TO VSS
    edge = rail["metal"].right - 0.6
    riser = dv.box(cell, "met1", edge, 0.0, edge + 0.4, wiring.y("vss") + TRACK / 2)
    wiring.pieces.append(("vss", riser))
    wiring.via("vss", edge + 0.2)

    # VREF CAPACITOR
    # The bottom plate drops onto the vss track beside the top plate's stack, which lands on
    # the vref track below it, because via2 may not sit under capm.
    mim = ps.mim_unit(layout, MIM_SIDE)
    mim_x = dv.snap(lower_x + (BOTTOM_FINGERS - 1) * ps.XPOLY_PITCH - MIM_SIDE - 2.0)
    mim_y = dv.snap(pair_y + 1.0)
    cell.insert(db.DCellInstArray(mim.cell.cell_index(), db.DTrans(db.DVector(mim_x, mim_y))))
    plate = dv.box(cell, "met3", mim_x + 5.0, wiring.y("vss") - 0.3, mim_x + MIM_SIDE + 0.14, mim_y)
    drop = dv.via_stack(cell, plate.left, wiring.y("vss") - TRACK / 2, plate.right, wiring.y("vss") + TRACK / 2,
                        "met2", "met3")
    wiring.reach("vss", drop["met2"].right)
    stack = dv.via_stack(cell, mim_x + 1.0, wiring.y("vref") - TRACK / 2, mim_x + 2.0,
                         wiring.y("vref") + TRACK / 2, "met2", "met4")
    dv.box(cell, "met4", mim_x + 1.0, stack["met4"].bottom, mim_x + 2.0, mim_y + 1.0)
    wiring.reach("vref", stack["met2"].right)

    # MATCHED TRACKS
    # Each drain and gate track of the pair spans the same length as its partner.
    for first, second in (("dp", "dn"), ("g1", "g2")):
        xs = wiring.tracks[first]["xs"] + wiring.tracks[second]["xs"]
        for net in (first, second):
            wiring.reach(net, min(xs))
            wiring.reach(net, max(xs))

    # GATE AND REPLICA RISERS
    # M1's gate leaves left of the ring and M2's right of it, at mirrored places, so that
    # neither riser crosses the drain tracks. gr rises right of the bypass capacitors.
    axis = (pair_left + pair_right) / 2
    for net, x in (("g1", axis - GATE_RISER), ("g2", axis + GATE_RISER), ("gr", axis + GR_RISER)):
        wiring.reach(net, x - 0.2)
        wiring.reach(net, x + 0.2)
        dv.via_stack(cell, x - 0.2, wiring.y(net) - TRACK / 2, x + 0.2, wiring.y(net) + TRACK / 2, "met2", "met3")

    # PORTS
    tracks = wiring.finish()
    for net in ("ib", "vcs", "vcs_ref", "gr", "vref"):
        rect = tracks[net]
        dv.pin(cell, "met2", net, db.DBox(rect.left, rect.bottom, rect.left + 0.6, rect.top))
    for net in ("dp", "dn", "vdd"):
        rect = tracks[net]
        dv.pin(cell, "met2", net, db.DBox(rect.right - 0.6, rect.bottom, rect.right, rect.top))
    dv.pin(cell, "met2", "vss", rail["metal"])

    # OFFSET TRIM
    ys = {net: wiring.y(net) for net in ("g1", "g2", "gr", "vdd")}
    ys["grs"] = grs_y
    draw_trim(cell, axis, ys)
    return cell


# OFFSET TRIM

class Bus:
    """Vertical met3 lines, each landing on met2 tracks through via2 at the given heights."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = {}

    def land(self, name, x, y):
        # The line itself is the met3 landing; a via_stack pad would be widened to the met3
        # area rule and reach the next line.
        dv.box(self.cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        dv.box(self.cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.stretch(name, x, y)

    def stretch(self, name, x, y):
        self.lines.setdefault((name, x), []).append(y)

    def finish(self):
        for (name, x), ys in self.lines.items():
            dv.box(self.cell, "met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)


def channel(cell, y, order):
    """Wiring with a track for each entry of order, upward from y; the nets of an entry share it."""
    wiring = Wiring(cell)
    for index, entry in enumerate(order):
        for net in entry.split():
            wiring.track(net, y + index * PITCH)
    return wiring


def link(bus, name, x, net, channels):
    """Drop a bus onto the track of net in every channel, stretching each track to it."""
    for wiring in channels:
        wiring.reach(net, x - 0.185)
        wiring.reach(net, x + 0.185)
        bus.land(name, x, wiring.y(net))


def island(cell, device, x, y, w, down=False):
    """One minimum-length finger on its own diffusion; returns left strap, right strap, bar, row."""
    row = dv.mos_row(cell, device, x, y, w, 0.15, "A", down="A" if down else "")
    return row["sd"][0], row["sd"][1], row["gate"]["A"][0], row


def gate_x(x):
    return x + dv.SD + 0.075


def tie_li(cell, strap, y):
    """Run li1 from a strip to a tap at height y."""
    if y < strap.bottom:
        return dv.box(cell, "li1", strap.left, y, strap.right, strap.bottom + 0.1)
    return dv.box(cell, "li1", strap.left, strap.top - 0.1, strap.right, y)


def bits(prefix):
    """One track entry for a net of every bit, as the bits' slices do not overlap."""
    return " ".join(f"{prefix}{k}" for k in range(7))


def bit_slices():
    return [SLICE_X + k * SLICE for k in range(8)]


def sup_bus_x(k):
    return SLICE_X + k * SLICE + 1.065


# TRIM UNITS

def unit_row(kind):
    """Gate letters, net of every strip and dummy ties of one row of trim units."""
    if kind in ("PL", "NL"):
        prefix = "sup" if kind == "PL" else "sun"
        nets = ["vdd"] * (TRIM_SLOTS + 3)
        for strip, bit in ((2, 3), (4, 3), (6, 3), (8, 3), (10, 2), (12, 2), (14, 1), (16, 0), (17, 0), (18, 0)):
            nets[strip] = prefix + str(bit)
        # The spare slot beside the one-unit bit is a dummy on that bit's drain. Both halves
        # keep it at the right end, so a pair's two rows share one gate bar.
        gates = "D" + "A" * (TRIM_SLOTS - 1) + "DD"
        ties = [(0, [0, 1]), (16, [16, 17]), (17, [17, 18])]
        return gates, nets, ties
    if kind in ("gr", "grs", "ibt"):
        drain = kind
    else:
        drain = ("sup" if kind[0] == "P" else "sun") + kind[1]
    nets = ["vdd"] * (TRIM_SLOTS + 3)
    for strip in range(2, TRIM_SLOTS + 1, 2):
        nets[strip] = drain
    return "D" + "A" * TRIM_SLOTS + "D", nets, [(0, [0, 1]), (TRIM_SLOTS + 1, [TRIM_SLOTS + 1, TRIM_SLOTS + 2])]


def drain_nets(kind):
    if kind is None:
        return set()
    _, nets, _ = unit_row(kind)
    return {nets[s] for s in range(2, TRIM_SLOTS + 1, 2)} - {"vdd"}


def draw_units(cell, axis, y_bottom, bus, buses):
    """Rows of trim units in pairs that share one ibt gate bar; returns the top edge."""
    width = (TRIM_SLOTS + 2) * TRIM_L + (TRIM_SLOTS + 3) * dv.SD
    x0 = dv.snap(axis - width / 2)
    y_lo = y_bottom
    rows_below = None
    channels = []
    for c in range(len(TRIM_PAIRS) + 1):
        lower = TRIM_PAIRS[c - 1][1] if c > 0 else None
        upper = TRIM_PAIRS[c][0] if c < len(TRIM_PAIRS) else None
        below, above = drain_nets(lower), drain_nets(upper)
        order = sorted(below - above) + sorted(below & above) + ["vdd"] + sorted(above - below)
        if order.index("vdd") == 0:
            order.insert(0, "")
        if order[-1] == "vdd":
            order.append("")
        wiring = channel(cell, y_lo + 0.6, order)
        y_vdd = wiring.y("vdd")
        dv.tap_strip(cell, "ntap", x0, y_vdd - 0.15, x0 + width, y_vdd + 0.15)
        y_hi = y_lo + 1.2 + (len(order) - 1) * PITCH

        # Strips of the row below rise into the channel, those of the row above drop into it
        for row, kind in ((rows_below, lower), (None, upper)):
            if kind is None:
                continue
            gates, nets, ties = unit_row(kind)
            if row is None:
                row = dv.mos_row(cell, "pfet_01v8", x0, y_hi, TRIM_W, TRIM_L, gates, down="D")
                for index, strips in ties:
                    tie_dummy(cell, row, index, strips)
            for strip in range(1, TRIM_SLOTS + 2):
                net = nets[strip]
                if strip % 2 == 1 and net == "vdd":
                    tie_li(cell, row["li"][strip], y_vdd)
                    wiring.drop("vdd", row["sd"][strip])
                elif strip % 2 == 0 and net != "vdd":
                    wiring.drop(net, row["sd"][strip])
        channels.append(wiring)
        if upper is None:
            break

        # Upper row of the pair, its gate bar on the lower row's
        y_b = y_hi + TRIM_W + 2 * dv.BAR_GAP + dv.BAR
        gates, _, ties = unit_row(TRIM_PAIRS[c][1])
        row_b = dv.mos_row(cell, "pfet_01v8", x0, y_b, TRIM_W, TRIM_L, gates, down="A")
        for index, strips in ties:
            tie_dummy(cell, row_b, index, strips)
        y_bar = y_hi + TRIM_W + dv.BAR_GAP + dv.BAR / 2
        pads = []
        for finger in (3, 9, 14):
            x = x0 + dv.SD + finger * (TRIM_L + dv.SD) + TRIM_L / 2
            stack = dv.via_stack(cell, x - 0.16, y_bar - dv.BAR / 2, x + 0.16, y_bar + dv.BAR / 2, "li1", "met2")
            pads.append(stack["met2"])
        x_left, x_right = IBT_BUS, 2 * axis - IBT_BUS
        dv.box(cell, "met2", min(x_left - 0.2, pads[0].left), y_bar - TRACK / 2,
               max(x_right + 0.2, pads[-1].right), y_bar + TRACK / 2)
        bus.land("ibt", x_left, y_bar)
        bus.land("ibt_r", x_right, y_bar)
        rows_below = row_b
        y_lo = y_b + TRIM_W

    # Buses
    for wiring in channels:
        for net in wiring.tracks:
            for x in buses.get(net, []):
                link(bus, net if x < axis else net + "_r", x, net, [wiring])

    # The reference rows' drain track at the top carries the ibt pin to the left edge
    channels[-1].reach("ibt", 0.0)
    tracks = [wiring.finish() for wiring in channels]
    rect = tracks[-1]["ibt"]
    dv.pin(cell, "met2", "ibt", db.DBox(rect.left, rect.bottom, rect.left + 0.6, rect.top))
    dv.box(cell, "nwell", x0 - 0.6, y_bottom, x0 + width + 0.6, y_hi)
    return y_hi


# WORD SELECT AND STEERING

def select_bit(k):
    """Islands of one bit, as (left strip, gate, right strip), for the NMOS and PMOS rows."""
    if k == 7:
        return [("fastb", "fast", "vss")], [("fastb", "fast", "vdd")]
    fast, lp, ob, obb = f"offset_fast{k}", f"offset_lp{k}", f"ob{k}", f"obb{k}"
    nmos = [(fast, "fast", ob), (ob, "fastb", lp), (obb, ob, "vss")]
    pmos = [(fast, "fastb", ob), (ob, "fast", lp), (obb, ob, "vdd")]
    return nmos, pmos


def steering(k, side):
    """The two switches of a bit as (left strip, gate, right strip), g1 side drawn left to right."""
    if side == "p":
        return [("g1", f"obb{k}", f"sup{k}"), (f"sup{k}", f"ob{k}", "gp")]
    high, low = ("vss", "vdd") if k == 6 else ("vdd", "vss")
    return [("g2", high, f"sun{k}"), (f"sun{k}", low, "gn")]


def draw_steering(cell, axis, side, y_s, gate_channel, strip_channel):
    """Steering switches of one side; the g2 side is the mirror image of the g1 side."""
    for k in range(7):
        for i, (left, gate, right) in enumerate(steering(k, side)):
            x = bit_slices()[k] + i * ISLAND
            if side == "n":
                x = 2 * axis - x - 2 * dv.SD - 0.15
                left, right = right, left
            strap_left, strap_right, bar, _ = island(cell, "pfet_01v8", x, y_s, 0.42, down=True)
            for strap, net in ((strap_left, left), (strap_right, right)):
                strip_channel.drop(net, strap)
            gate_channel.riser(gate, gate_channel.gate(gate, bar, gate_x(x)))


def draw_select(cell, axis, bus, ys, edge):
    """Word select of the g1 side and both rows of steering switches.

    gp leaves at the left edge and gn at edge, the right edge of the cell. Returns the top
    edge and, for each of g1, gp, g2 and gn, the place where its track ends towards the
    bypass capacitors.
    """
    slices = bit_slices()

    # NMOS ROW AND ITS STRIPS
    y0 = LOGIC_Y
    ptap = dv.tap_strip(cell, "ptap", VSS_DROP - 0.3, y0, slices[7] + ISLAND, y0 + 0.3)
    dv.via_stack(cell, VSS_DROP - 0.15, y0, VSS_DROP + 0.15, y0 + 0.3, "li1", "met3")
    bus.stretch("vss", VSS_DROP, y0 + 0.15)
    bus.land("vss", VSS_DROP, 0.3)
    order0 = ([f"offset_fast{k}" for k in range(7)] + [f"offset_lp{k}" for k in range(7)]
              + [bits("ob"), bits("obb"), "fastb"])
    ch0 = channel(cell, y0 + 0.9, order0)
    y_n = y0 + 0.9 + (len(order0) - 1) * PITCH + 0.6
    y1 = y_n + 0.42 + 2 * dv.BAR_GAP + dv.BAR + 0.3
    order1 = ["fast", "fastb", bits("ob"), bits("offset_fast"), bits("offset_lp"), bits("obb")]
    ch1 = channel(cell, y1, order1)
    y_ntap = y1 + (len(order1) - 1) * PITCH + 0.165 + 0.3
    y_p = y_ntap + 0.3 + 0.45
    ntap = dv.tap_strip(cell, "ntap", slices[0] - 0.3, y_ntap, VDD_BUS + 0.35, y_ntap + 0.3)
    dv.via_stack(cell, VDD_BUS - 0.15, y_ntap, VDD_BUS + 0.15, y_ntap + 0.3, "li1", "met3")
    bus.stretch("vdd", VDD_BUS, y_ntap + 0.15)
    bus.land("vdd", VDD_BUS, ys["vdd"])
    for k, x_slice in enumerate(slices):
        nmos, _ = select_bit(k)
        for i, (left, gate, right) in enumerate(nmos):
            x = x_slice + i * ISLAND
            strap_left, strap_right, bar, row = island(cell, "nfet_01v8", x, y_n, 0.42)
            for strap, li, net in ((strap_left, row["li"][0], left), (strap_right, row["li"][1], right)):
                if net == "vss":
                    tie_li(cell, li, ptap["metal"].top - 0.1)
                else:
                    ch0.drop(net, strap)
            ch1.riser(gate, ch1.gate(gate, bar, gate_x(x)))

    # PMOS ROW
    y2 = y_p + 0.84 + 2 * dv.BAR_GAP + dv.BAR + 0.3
    order2 = ["fast", "fastb", bits("ob"), bits("obb")]
    ch2 = channel(cell, y2, order2)
    for k, x_slice in enumerate(slices):
        _, pmos = select_bit(k)
        for i, (left, gate, right) in enumerate(pmos):
            x = x_slice + ISLAND / 2 + i * ISLAND
            strap_left, strap_right, bar, row = island(cell, "pfet_01v8", x, y_p, 0.84)
            for strap, li, net in ((strap_left, row["li"][0], left), (strap_right, row["li"][1], right)):
                if net == "vdd":
                    tie_li(cell, li, ntap["metal"].bottom + 0.1)
                else:
                    ch1.drop(net, strap)
            ch2.riser(gate, ch2.gate(gate, bar, gate_x(x)))

    # STEERING SWITCHES
    # The g2 side's switch gates sit on vdd and vss tracks at the heights of the g1 side's
    # ob and obb tracks.
    y_s = y2 + (len(order2) - 1) * PITCH + 0.165 + 0.3 + dv.BAR_GAP + dv.BAR
    y3 = y_s + 0.42 + 0.6
    order3 = [bits("sup"), "g1", "gp"]
    ch3 = channel(cell, y3, order3)
    draw_steering(cell, axis, "p", y_s, ch2, ch3)
    ch2_right = channel(cell, y2, ["", "", "vss", "vdd"])
    ch3_right = channel(cell, y3, [bits("sun"), "g2", "gn"])
    draw_steering(cell, axis, "n", y_s, ch2_right, ch3_right)

    # Well tap of the g2 side's switches, under its vdd track
    right_end = 2 * axis - slices[0]
    right_start = 2 * axis - (slices[6] + ISLAND + 2 * dv.SD + 0.15)
    y_tap = y2 + 0.5 * PITCH
    dv.tap_strip(cell, "ntap", right_start - 1.6, y_tap - 0.15, right_end, y_tap + 0.15)
    pad = dv.via_stack(cell, right_start - 1.3, y_tap - 0.15, right_start - 0.98, y_tap + 0.15, "li1", "met1")
    ch2_right.riser("vdd", pad["met1"])
    dv.box(cell, "nwell", right_start - 1.9, y_tap - 0.5, right_end + 0.3, y_s + 0.42 + 0.3)

    # Well of the PMOS rows of the g1 side
    dv.box(cell, "nwell", slices[0] - 0.5, y_ntap - 0.3, VDD_BUS + 0.6, y_s + 0.42 + 0.3)

    # INTER-CHANNEL LINKS
    for k in range(7):
        x = slices[k]
        link(bus, f"offset_fast{k}", x + 0.5, f"offset_fast{k}", [ch0, ch1])
        link(bus, f"ob{k}", x + 1.5, f"ob{k}", [ch0, ch1, ch2])
        link(bus, f"offset_lp{k}", x + 2.5, f"offset_lp{k}", [ch0, ch1])
        link(bus, f"obb{k}", x + 3.5, f"obb{k}", [ch0, ch1, ch2])
        bus.land(f"sup{k}", sup_bus_x(k), ch3.y(f"sup{k}"))
        bus.land(f"sun{k}_r", 2 * axis - sup_bus_x(k), ch3_right.y(f"sun{k}"))
    link(bus, "fastb", slices[7] + 1.5, "fastb", [ch0, ch1, ch2])
    link(bus, "fast", slices[7] + 2.2, "fast", [ch1, ch2])
    link(bus, "vdd_r", 2 * axis - VDD_BUS, "vdd", [ch2_right])
    link(bus, "vss_r", 2 * axis - VSS_RIGHT, "vss", [ch2_right])
    bus.land("vss_r", 2 * axis - VSS_RIGHT, 0.3)

    # Pins at the left edge and the g1 side's bypass taps
    for net in [f"offset_fast{k}" for k in range(7)] + [f"offset_lp{k}" for k in range(7)]:
        ch0.reach(net, 0.0)
    ch1.reach("fast", 0.0)
    ch3.reach("gp", 0.0)
    ch3_right.reach("gn", edge)
    taps = {}
    for wiring, g, f, sign in ((ch3, "g1", "gp", 1), (ch3_right, "g2", "gn", -1)):
        x_g = axis - sign * (axis - 36.6)
        x_f = axis - sign * (axis - 37.0)
        wiring.reach(g, x_g + sign * 0.2)
        wiring.reach(f, x_f + sign * 0.2)
        taps[g] = (x_g, wiring.y(g))
        taps[f] = (x_f, wiring.y(f))
    tracks = [wiring.finish() for wiring in (ch0, ch1, ch2, ch3, ch2_right, ch3_right)]
    pins = [(tracks[0], f"offset_fast{k}") for k in range(7)] + [(tracks[0], f"offset_lp{k}") for k in range(7)]
    for drawn, net in pins + [(tracks[1], "fast"), (tracks[3], "gp")]:
        rect = drawn[net]
        dv.pin(cell, "met2", net, db.DBox(rect.left, rect.bottom, rect.left + 0.6, rect.top))
    rect = tracks[5]["gn"]
    dv.pin(cell, "met2", "gn", db.DBox(rect.right - 0.6, rect.bottom, rect.right, rect.top))
    top = y3 + (len(order3) - 1) * PITCH + 0.6
    return top, taps


# BYPASS AND STRIPS

def draw_bypass(cell, axis, side, ys, taps):
    """Trim strip and bypass MIM group of one side, the g2 side mirrored about the pair axis."""
    layout = cell.layout()
    sign = 1 if side == "p" else -1
    g, f = ("g1", "gp") if side == "p" else ("g2", "gn")

    def mx(x):
        return axis + sign * (x - axis)

    def rect(layer, x1, y1, x2, y2):
        return dv.box(cell, layer, mx(x1), y1, mx(x2), y2)

    # The strip runs outward from the gate riser, which lands on the middle of its inner head
    riser = axis - GATE_RISER
    width, length = TRIM_STRIP
    head = ps.XPOLY_SLOT[1]
    body = riser - head / 2 - length
    strip = ps.xpoly_bar(layout, width, length)
    left = body if side == "p" else mx(body + length)
    cell.insert(db.DCellInstArray(strip.cell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(left, STRIP_Y))))

    # Strip to the gate riser and to the bottom plate
    x1, x2 = sorted((mx(riser - 0.2), mx(riser + 0.2)))
    dv.via_stack(cell, x1, STRIP_Y - 0.175, x2, STRIP_Y + 0.175, "met1", "met4")
    rect("met3", riser - 0.2, ys[g], riser + 0.2, STRIP_Y)
    rect("met4", riser - 0.2, STRIP_Y - 0.2, riser + 0.2, BYPASS_Y + 1.0)
    x1, x2 = sorted((mx(body - head / 2 - 0.2), mx(body - head / 2 + 0.2)))
    dv.via_stack(cell, x1, STRIP_Y - 0.175, x2, STRIP_Y + 0.175, "met1", "met3")
    rect("met3", body - head / 2 - 0.2, STRIP_Y, body - head / 2 + 0.2, BYPASS_Y)

    # MIM units, bottom plates joined on met3 and top plates on met4
    unit = ps.mim_unit(layout, BYPASS_SIDE)
    inner = axis - BYPASS_GAP / 2 - BYPASS_SIDE
    columns = [inner - ps.MIM_SPACING - BYPASS_SIDE, inner]
    rows = [BYPASS_Y, BYPASS_Y + BYPASS_SIDE + ps.MIM_SPACING]
    for column in columns:
        for row in rows:
            x = column if side == "p" else mx(column + BYPASS_SIDE)
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(x, row))))
    edge = ps.MIM_M3_ENCLOSURE
    rect("met3", columns[0] - edge, rows[0] - edge, columns[1] + BYPASS_SIDE + edge, rows[1] + BYPASS_SIDE + edge)
    for row in rows:
        middle = row + BYPASS_SIDE / 2
        rect("met4", columns[0] + BYPASS_SIDE - 1.0, middle - 0.5, columns[1] + 1.0, middle + 0.5)
    for column in columns:
        middle = column + BYPASS_SIDE / 2
        rect("met4", middle - 0.5, rows[0] + BYPASS_SIDE - 1.0, middle + 0.5, rows[1] + 1.0)

    # Taps to the steering switches
    # The gate tap turns up or down to the middle of the nearer outer unit
    x, y = taps[g]
    middle = min((row + BYPASS_SIDE / 2 for row in rows), key=lambda level: abs(level - y))
    dv.via_stack(cell, x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2, "met2", "met4")
    dv.box(cell, "met4", x - 0.2, y - 0.2, x + 0.2, middle)
    dv.box(cell, "met4", x - 0.2, middle - 0.5, mx(columns[0] + 1.5), middle + 0.5)
    x, y = taps[f]
    dv.via_stack(cell, x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2, "met2", "met3")
    dv.box(cell, "met3", x - 0.2, y - 0.2, mx(columns[0] + 0.5), y + 0.2)
    return rows[1] + BYPASS_SIDE + edge


def draw_replica_strip(cell, axis, bus):
    """xrtr as pieces in series, stacked upward from the trim strips' row right of the bypass MIMs.

    The left heads lie under both the gr and the grs line. The lowest piece lands on gr and
    the highest on grs.
    """
    width, length = REPLICA_PIECE
    head = ps.XPOLY_SLOT[1]
    left = axis + GR_RISER + 1.4
    piece = ps.xpoly_bar(cell.layout(), width, length)
    levels = [STRIP_Y + k * REPLICA_PITCH for k in range(REPLICA_PIECES)]
    for y in levels:
        cell.insert(db.DCellInstArray(piece.cell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(left, y))))

    # Heads joined at the right and left ends in turn
    for k in range(REPLICA_PIECES - 1):
        x = left + length if k % 2 == 0 else left - head
        dv.box(cell, "met1", x, levels[k] - width / 2, x + head, levels[k + 1] + width / 2)

    for net, x, y in (("gr_r", axis + GR_RISER, levels[0]), ("grs_r", axis + GRS_RISER, levels[-1])):
        dv.via_stack(cell, x - 0.2, y - 0.4, x + 0.2, y + 0.4, "met1", "met3")
        bus.stretch(net, x, y)


def draw_trim(cell, axis, ys):
    bus = Bus(cell)
    select_top, taps = draw_select(cell, axis, bus, ys, cell.dbbox().right)
    bypass_top = max(draw_bypass(cell, axis, side, ys, taps) for side in ("p", "n"))
    buses = {"vdd": [VDD_BUS, 2 * axis - VDD_BUS], "ibt": [IBT_BUS, 2 * axis - IBT_BUS],
             "gr": [axis + GR_RISER], "grs": [axis, axis + GRS_RISER]}
    for k in range(7):
        buses[f"sup{k}"] = [sup_bus_x(k)]
        buses[f"sun{k}"] = [2 * axis - sup_bus_x(k)]
    bus.stretch("gr_r", axis + GR_RISER, ys["gr"])
    draw_replica_strip(cell, axis, bus)
    units = max(select_top, bypass_top) + 0.8

    # The grs line passes between the bypass MIMs on met4 and comes down to met3 only in the
    # unit array, because met3 must keep 1.34 um from a capm of another net (capm.11).
    step = units + 0.9
    dv.box(cell, "met4", axis - 0.2, ys["grs"], axis + 0.2, step)
    dv.via_stack(cell, axis - 0.2, step - 0.3, axis + 0.2, step + 0.3, "met3", "met4")
    bus.stretch("grs_r", axis, step)
    draw_units(cell, axis, units, bus, buses)
    bus.finish()
