import klayout.db as db

import devices as dv

TRACK = 0.33       # met2 track, as tall as a gate bar
SPINE = 0.4        # met1 riser beside the rows
X0 = 4.0           # left edge of the rows, right of the four left risers
MIM_SIDE = 38.58   # xcvfb, 3.0 pF


class Router:
    """Met2 tracks in the channels between rows and met1 risers at the sides.

    Every source/drain strap that a net needs is stretched in met1 to the net's track
    and dropped onto it with a via. The straps of one channel are checked against each
    other, because a strap from the row below and one from the row above can meet.
    """

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.straps = []

    def track(self, name, net, y):
        self.tracks[name] = {"net": net, "y": y, "xs": [], "pads": []}

    def strap(self, name, strap):
        track = self.tracks[name]
        y = track["y"]
        rect = dv.box(self.cell, "met1", strap.left, min(strap.bottom, y - TRACK / 2),
                      strap.right, max(strap.top, y + TRACK / 2))
        self.straps.append((track["net"], dv.grow(rect, 0.045, 0)))
        centre = strap.center().x
        track["pads"].append((centre - 0.16, centre + 0.16))

    def gate(self, name, bar, polys):
        track = self.tracks[name]
        for poly in polys:
            if bar.left <= poly.center().x <= bar.right:
                x = poly.center().x
                pad = dv.via_stack(self.cell, x - 0.16, bar.bottom, x + 0.16, bar.top, "li1",
                                   "met2")
                track["xs"] += [pad["met2"].left, pad["met2"].right]

    def riser(self, x, names):
        ys = [self.tracks[name]["y"] for name in names]
        rect = dv.box(self.cell, "met1", x - SPINE / 2, min(ys) - TRACK / 2, x + SPINE / 2,
                      max(ys) + TRACK / 2)
        for name in names:
            self.tracks[name]["pads"].append((x - SPINE / 2, x + SPINE / 2))
        return rect

    def extend(self, name, x):
        self.tracks[name]["xs"].append(x)

    def finish(self):
        # Pads closer than a via pitch are merged into one stack, so that neighbouring
        # straps of one net never leave a sliver of met1 or two overlapping cuts.
        drawn = {}
        for name, track in self.tracks.items():
            y = track["y"]
            merged = []
            for left, right in sorted(track["pads"]):
                if merged and left < merged[-1][1] + 0.3:
                    merged[-1][1] = max(merged[-1][1], right)
                else:
                    merged.append([left, right])
            for left, right in merged:
                pad = dv.via_stack(self.cell, left, y - TRACK / 2, right, y + TRACK / 2,
                                   "met1", "met2")
                track["xs"] += [pad["met2"].left, pad["met2"].right]
            drawn[name] = dv.box(self.cell, "met2", min(track["xs"]), y - TRACK / 2,
                                 max(track["xs"]), y + TRACK / 2)
        for i, (net, rect) in enumerate(self.straps):
            for other, other_rect in self.straps[i + 1:]:
                if net != other and dv.grow(rect, 0.14).overlaps(other_rect):
                    raise RuntimeError(f"straps of {net} and {other} meet at {rect}")
        return drawn


def fingers(row, gates, letter):
    return [poly for poly, name in zip(row["poly"], gates) if name == letter]


def tie_dummies(cell, row, gates):
    for head in row["gate"].get("D", []):
        index = next(i for i, poly in enumerate(row["poly"]) if poly.center().x == head.center().x)
        strip = index if index == 0 else index + 1
        dv.tie_head(cell, head, row["li"][strip])


def bar_y(row, letter, index=0):
    return row["gate"][letter][index].center().y


def draw(layout):
    cell = layout.create_cell("bucor_fbota")
    route = Router(cell)

    # SUBSTRATE RAIL
    xr = X0 + 42.2
    vss_x = xr + 4.2
    rail_vss = dv.tap_strip(cell, "ptap", X0, 0.0, vss_x + 0.2, 0.6, metal="met2")

    # NMOS MIRRORS
    # Units of two fingers share their vss strips: ao ao b a bo ao ao, so a and the four
    # ao share a centroid and b and bo sit either side of it.
    y2 = 1.6
    nbias = dv.mos_row(cell, "nfet_01v8", X0, y2, 1.0, 4.0, "A")
    xm = X0 + 5.2
    mirror_gates = "DAAAABBAABBAAAAD"
    mirror = dv.mos_row(cell, "nfet_01v8", xm, y2, 4.0, 2.0, mirror_gates, down="B")
    tie_dummies(cell, mirror, mirror_gates)
    dv.box(cell, "nsdm", X0 - 0.125, y2 - 0.125, mirror["diff"].right + 0.125, y2 + 4.125)

    # NMOS CASCODES
    # Sources sit over the mirror drains of their own nets, so the straps in the channel
    # below stay apart.
    y3 = 9.4
    x3 = xm - 4.91
    cascode = {}
    for name, offset, gates in (("ao", 0.0, "AAAA"), ("b", 18.05, "A"), ("a", 23.23, "A"),
                                ("bo", 28.41, "A")):
        cascode[name] = dv.mos_row(cell, "nfet_01v8_lvt", x3 + offset, y3, 16.0, 4.0, gates)
    right3 = cascode["bo"]["diff"].right
    dv.box(cell, "nsdm", x3 - 0.125, y3 - 0.125, right3 + 0.125, y3 + 16.125)
    dv.box(cell, "lvtn", x3 - 0.18, y3 - 0.18, right3 + 0.18, y3 + 16.18)

    # Substrate tap above the cascodes, which are too tall for the rail alone to hold
    # every n diffusion within the latch-up distance. It runs under the tracks and is
    # tied to the rail by a riser at the right edge.
    tap_top = y3 + 16.0 + 1.1
    dv.tap_strip(cell, "ptap", X0 + 0.3, tap_top, vss_x + 0.2, tap_top + 0.3)
    dv.via_stack(cell, vss_x - SPINE / 2, tap_top, vss_x + SPINE / 2, tap_top + 0.3, "li1", "met1")
    dv.box(cell, "met1", vss_x - SPINE / 2, rail_vss["metal"].bottom, vss_x + SPINE / 2,
           tap_top + 0.3)

    # INPUT PAIR
    # AABBBBAA keeps both devices on one centroid with tail on the outer strips, and each
    # dummy is tied to its own tail strip.
    y4 = 29.95
    x4 = X0 + 1.6
    pair_gates = "DAABBBBAAD"
    pair = dv.mos_row(cell, "pfet_01v8_lvt", x4, y4, 8.0, 2.0, pair_gates, down="B")
    tie_dummies(cell, pair, pair_gates)
    tail_taps = [dv.tap_strip(cell, "ntap", x, y4, x + 0.6, y4 + 8.0, metal="met1")
                 for x in (X0 + 0.5, pair["diff"].right + 0.5)]
    dv.box(cell, "nwell", X0 + 0.32, y4 - 0.18, pair["diff"].right + 1.28, y4 + 8.18)

    # PMOS CASCODES
    y5 = 41.1
    x5 = X0 + 1.0
    cascode_out = dv.mos_row(cell, "pfet_01v8", x5, y5, 8.0, 1.0, "AAAAAAAA")
    cascode_c = dv.mos_row(cell, "pfet_01v8", x5 + 11.21, y5, 8.0, 1.0, "AA")
    dv.box(cell, "psdm", x5 - 0.125, y5 - 0.125, cascode_c["diff"].right + 0.125, y5 + 8.125)
    well_vdd = dv.tap_strip(cell, "ntap", X0 + 0.2, y5, X0 + 0.6, y5 + 8.0, metal="met1")

    # PMOS MIRRORS
    # Units pco pco pc pco pco, two fingers each with vdd strips between them.
    y6 = 51.5
    x6 = x5
    pmirror_gates = "DAAAAAAAAAAD"
    pmirror = dv.mos_row(cell, "pfet_01v8", x6, y6, 4.0, 2.0, pmirror_gates)
    tie_dummies(cell, pmirror, pmirror_gates)

    # PMOS BIAS
    y7 = 58.6
    x7 = X0 + 0.5
    pbias = dv.mos_row(cell, "pfet_01v8", x7, y7, 2.0, 4.0, "AAAAA")
    vbn_source = dv.mos_row(cell, "pfet_01v8", x7 + 22.34, y7, 2.0, 16.0, "A")
    dv.box(cell, "psdm", x7 - 0.125, y7 - 0.125, vbn_source["diff"].right + 0.125, y7 + 2.125)

    # SUPPLY RAIL AND WELL
    rail_vdd = dv.tap_strip(cell, "ntap", X0, 61.65, xr, 62.25, metal="met2")
    dv.box(cell, "nwell", X0 - 0.5, y5 - 0.3, xr + 0.5, 62.25 + 0.3)

    # TRACKS
    # C0 below the mirrors, C1 to C6 between the rows upward.
    route.track("c0_db", "db", bar_y(mirror, "B"))
    route.track("nbias_vbn", "vbn", bar_y(nbias, "A"))
    route.track("c1_da", "da", bar_y(mirror, "A"))
    for k, net in enumerate(("sa", "sb", "so", "sbo")):
        route.track("c1_" + net, net, bar_y(mirror, "A") + 0.7 * (k + 1))
    route.track("c2_vbn", "vbn", bar_y(cascode["ao"], "A"))
    for k, net in enumerate(("da", "db", "vfb", "dc")):
        route.track("c2_" + net, net, bar_y(cascode["ao"], "A") + 0.7 * (k + 1))
    route.track("c2_vcs", "vcs", bar_y(pair, "B"))
    route.track("c3_vcs_ref", "vcs_ref", bar_y(pair, "A"))
    for k, net in enumerate(("tail", "vfb", "dc")):
        route.track("c3_" + net, net, bar_y(pair, "A") + 0.7 * (k + 1))
    route.track("c4_ib", "ib", bar_y(cascode_out, "A"))
    for k, net in enumerate(("sc", "sco")):
        route.track("c4_" + net, net, bar_y(cascode_out, "A") + 0.7 * (k + 1))
    route.track("c5_dc", "dc", bar_y(pmirror, "A"))
    for k, net in enumerate(("vdd", "tail", "vbn")):
        route.track("c5_" + net, net, bar_y(pmirror, "A") + 0.7 * (k + 1))
    route.track("c6_ib", "ib", bar_y(pbias, "A"))

    # MIRROR WIRING
    route.gate("c0_db", mirror["gate"]["B"][0], fingers(mirror, mirror_gates, "B"))
    route.gate("c1_da", mirror["gate"]["A"][0], fingers(mirror, mirror_gates, "A"))
    route.gate("nbias_vbn", nbias["gate"]["A"][0], nbias["poly"])
    route.strap("nbias_vbn", nbias["sd"][1])
    vss_straps = [nbias["sd"][0]] + [mirror["sd"][i] for i in (0, 1, 3, 5, 7, 9, 11, 13, 15, 16)]
    for strap in vss_straps:
        dv.box(cell, "met1", strap.left, rail_vss["metal"].bottom, strap.right, strap.top)
    for strip, net in ((2, "so"), (4, "so"), (6, "sb"), (8, "sa"), (10, "sbo"), (12, "so"),
                       (14, "so")):
        route.strap("c1_" + net, mirror["sd"][strip])

    # CASCODE WIRING
    for name, row in cascode.items():
        route.gate("c2_vbn", row["gate"]["A"][0], row["poly"])
    for strip in (0, 2, 4):
        route.strap("c1_so", cascode["ao"]["sd"][strip])
    for strip in (1, 3):
        route.strap("c2_vfb", cascode["ao"]["sd"][strip])
    for name, source, drain in (("a", "sa", "da"), ("b", "sb", "db"), ("bo", "sbo", "dc")):
        route.strap("c1_" + source, cascode[name]["sd"][0])
        route.strap("c2_" + drain, cascode[name]["sd"][1])

    # PAIR WIRING
    route.gate("c2_vcs", pair["gate"]["B"][0], fingers(pair, pair_gates, "B"))
    route.gate("c3_vcs_ref", pair["gate"]["A"][0], fingers(pair, pair_gates, "A"))
    for strip in (2, 8):
        route.strap("c2_da", pair["sd"][strip])
    for strip in (4, 6):
        route.strap("c2_db", pair["sd"][strip])
    for strip in (0, 1, 3, 5, 7, 9, 10):
        route.strap("c3_tail", pair["sd"][strip])
    for tap in tail_taps:
        route.strap("c3_tail", tap["metal"])

    # PMOS CASCODE WIRING
    for row in (cascode_out, cascode_c):
        route.gate("c4_ib", row["gate"]["A"][0], row["poly"])
    for strip in range(0, 9, 2):
        route.strap("c4_sco", cascode_out["sd"][strip])
    for strip in range(1, 9, 2):
        route.strap("c3_vfb", cascode_out["sd"][strip])
    route.strap("c4_sc", cascode_c["sd"][0])
    route.strap("c4_sc", cascode_c["sd"][2])
    route.strap("c3_dc", cascode_c["sd"][1])

    # PMOS MIRROR WIRING
    route.gate("c5_dc", pmirror["gate"]["A"][0], fingers(pmirror, pmirror_gates, "A"))
    for strip in (2, 4, 8, 10):
        route.strap("c4_sco", pmirror["sd"][strip])
    route.strap("c4_sc", pmirror["sd"][6])
    for strip in (0, 1, 3, 5, 7, 9, 11, 12):
        route.strap("c5_vdd", pmirror["sd"][strip])
    route.strap("c5_vdd", well_vdd["metal"])

    # BIAS WIRING
    route.gate("c6_ib", pbias["gate"]["A"][0], pbias["poly"])
    route.gate("c6_ib", vbn_source["gate"]["A"][0], vbn_source["poly"])
    for strip in (1, 3, 5):
        route.strap("c5_vdd", pbias["sd"][strip])
    route.strap("c5_vdd", vbn_source["sd"][0])
    for strip in (0, 2):
        route.strap("c5_tail", pbias["sd"][strip])
    route.strap("c6_ib", pbias["sd"][4])
    route.strap("c5_vbn", vbn_source["sd"][1])

    # RISERS
    ib_riser = route.riser(0.6, ["c4_ib", "c6_ib"])
    route.riser(1.4, ["c3_tail", "c5_tail"])
    route.riser(2.2, ["nbias_vbn", "c2_vbn", "c5_vbn"])
    route.riser(3.0, ["c0_db", "c2_db"])
    route.riser(xr + 1.0, ["c1_da", "c2_da"])
    route.riser(xr + 1.8, ["c2_dc", "c3_dc", "c5_dc"])
    vfb_riser = route.riser(xr + 2.6, ["c2_vfb", "c3_vfb"])
    vdd_x = xr + 3.4
    route.riser(vdd_x, ["c5_vdd"])
    dv.box(cell, "met1", vdd_x - SPINE / 2, route.tracks["c5_vdd"]["y"], vdd_x + SPINE / 2,
           rail_vdd["metal"].top)
    dv.box(cell, "met2", xr, rail_vdd["metal"].bottom, vdd_x + SPINE / 2, rail_vdd["metal"].top)
    dv.via_stack(cell, vdd_x - SPINE / 2, rail_vdd["metal"].bottom, vdd_x + SPINE / 2,
                 rail_vdd["metal"].top, "met1", "met2")
    route.extend("c2_vcs", 0.0)
    route.extend("c3_vcs_ref", xr + 4.0)
    tracks = route.finish()

    # VFB CAPACITOR
    # The MIM lies over the rows with its met3 plate on vss, dropped onto the substrate rail
    # outside the top plate because via2 may not sit under capm.
    mim_left = dv.snap(X0 + (42.2 - MIM_SIDE) / 2)
    mim_bottom = 0.85
    capm = dv.box(cell, "capm", mim_left, mim_bottom, mim_left + MIM_SIDE, mim_bottom + MIM_SIDE)
    dv.box(cell, "met3", capm.left - 0.14, 0.0, capm.right + 0.14, capm.top + 0.14)
    dv.cut_array(cell, "via2", capm.left, 0.085, capm.right, 0.515)
    top_plate = dv.draw(cell, "met4", capm)
    y = capm.bottom + 1.0
    while y + 0.6 < capm.top - 0.3:
        dv.cut_array(cell, "via3", capm.left + 0.3, y, capm.right - 0.3, y + 0.6)
        y += 4.0
    stack_y = (route.tracks["c2_vfb"]["y"] + route.tracks["c3_vfb"]["y"]) / 2
    stack = dv.via_stack(cell, vfb_riser.left - 0.1, stack_y - 0.3, vfb_riser.right + 0.1,
                         stack_y + 0.3, "met1", "met4")
    dv.box(cell, "met4", top_plate.right - 1.0, stack_y - 0.3, stack["met4"].right, stack_y + 0.3)

    # PORTS
    dv.pin(cell, "met2", "vss", rail_vss["metal"])
    dv.pin(cell, "met2", "vdd", rail_vdd["metal"])
    dv.pin(cell, "met1", "ib", ib_riser)
    vcs = tracks["c2_vcs"]
    dv.pin(cell, "met2", "vcs", db.DBox(0.0, vcs.bottom, 0.6, vcs.top))
    vcs_ref = tracks["c3_vcs_ref"]
    dv.pin(cell, "met2", "vcs_ref", db.DBox(vcs_ref.right - 0.6, vcs_ref.bottom, vcs_ref.right,
                                             vcs_ref.top))
    dv.pin(cell, "met4", "vfb", stack["met4"])
    return cell
