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
    wiring.track("gp", pair_y - 0.505)
    y_gn = pair_y + UNIT_W + 0.505
    for k, net in enumerate(("gn", "dp", "dn", "vdd")):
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
        for letter, net in (("A", "gp"), ("B", "gn")):
            if letter in gates:
                finger = row["poly"][gates.index(letter)]
                wiring.gate(net, row["gate"][letter][0], finger.center().x)
    replica = islands[2][1]
    gr_pad = wiring.gate("gr", replica["gate"]["R"][0], replica["poly"][0].center().x, top="met1")
    wiring.riser("gr", gr_pad)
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
    for first, second in (("dp", "dn"), ("gp", "gn")):
        xs = wiring.tracks[first]["xs"] + wiring.tracks[second]["xs"]
        for net in (first, second):
            wiring.reach(net, min(xs))
            wiring.reach(net, max(xs))

    # PORTS
    tracks = wiring.finish()
    for net in ("ib", "vcs", "vcs_ref", "gp", "gr", "vref"):
        rect = tracks[net]
        dv.pin(cell, "met2", net, db.DBox(rect.left, rect.bottom, rect.left + 0.6, rect.top))
    for net in ("gn", "dp", "dn", "vdd"):
        rect = tracks[net]
        dv.pin(cell, "met2", net, db.DBox(rect.right - 0.6, rect.bottom, rect.right, rect.top))
    dv.pin(cell, "met2", "vss", rail["metal"])
    return cell
