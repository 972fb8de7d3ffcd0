import klayout.db as db

from devices import (MET1, MET2, MET3, MET4, NWELL, RES_CUT, RES_GAP, VIA, VIA1, VIA2, VIA3, cap_mim,
                     centre, column, cut_array, label, mos, nm, place, rect, res_high_po, square, substrate_tap)


# SIZES (um)
# A MOS entry is a finger's width and length, a resistor's width, length and segments.
LEVEL_SHIFT = (8, 2)          # xmlsp and xmlsn 32/2, two fingers in each of two wells
SOURCE_UNIT = (4, 2)          # the level shifters' 8/2 current units, two fingers about a drain each
UNIT = (4, 2)                 # the other 8/2 units, two fingers about a drain each
SQUARER = (1.95, 8.5)         # xmsqp and xmsqn 3.9/8.5, a finger in each of two rows
SQUARER_REPLICA = (2.25, 8.5) # xmsq_rep_a and xmsq_rep_b 4.5/8.5, two fingers each
MIRROR = (2.75, 5.5)          # xmmin and each xmmout two fingers
MIRROR_REPLICA = (2.75, 11)   # xmmrep of each half, one finger
FOLLOWER = (4, 2)             # xmfol 8/2 as two fingers
SINK = (4, 4)                 # the follower sinks and xmbn, a finger each
VFS_DIODE = (4, 4)
GT_DIODE = (5, 2)             # xmgt 20/2 as four fingers
LOAD = (0.74, 6.6)
LOAD_REPLICA = (0.5, 6.6)     # xmtrep_a and xmtrep_b in series
VCR = (0.42, 7.2)             # a finger for each core_vcr
VCR_FOLLOWER = (0.42, 15)
PULL_DOWN = (0.42, 1)         # the squarer gates' power-down switches, a finger each, long enough to part the met2 columns
TAP_RES = (0.35, 1200, 12)    # each of the four gcm taps
RB = (0.35, 1000, 10)
RCOMP = (0.35, 109.5, 12)     # 110 um within 1 %, in short segments to stand beside its cap
CCOMP = (9.5, 9.5)
CSERVO = (8, 8)
DUMMY_L = 1

# FLOORPLAN (nm)
TRACK = 400
SUPPLY_TRACK = 1000
TRACK_GAP = 400
ROW_GAP = 600
CELL_GAP = 450      # implant to implant, so that diffusions stand 0.7 um apart
WELL_GAP = 1300     # between the level shifters' own wells
RES_GAP_WIDE = 1500
CAP_GAP = 1200      # cap bottom plate to resistor implant, so that the ncomp via stack clears the plate
COLUMN = 370
TRUNK = 400
TRUNK_PITCH = 1000
SUPPLY_TRUNK = 2000
SUPPLIES = ("vss", "vdd")
SHIELDED = ("gpa", "gna", "gpb", "gnb")  # squarer gates
LOOP = ("xa", "xb", "ga", "gb", "op", "on")  # mirror loop and outputs, kept clear of every other track
QUIET = ("ibc", "gcm", "vgt", "ngt", "nbias", "vctl", "vfs_mid", "sq_rep_mid", "rep_mid")
# ports, then the nets that benches probe
LABELS = ("sp", "sn", "dp", "dn", "op", "on", "ibc", "enb", "vdd", "vss", "s", "xa", "xb", "ga", "gb",
          "gpa", "gna", "gpb", "gnb", "vctl", "gcm", "rep", "vgt", "nbias", "vfs")


class Channel:
    """Horizontal met3 tracks, one a net, from top downwards: the supplies first, then the loop
    nets each between empty tracks, then the shielded nets each between bias tracks or empty ones,
    then the rest."""

    def __init__(self, nets, top):
        self.y, self.width, self.reach = {}, {}, {}
        loop = [net for net in nets if net in LOOP]
        shielded = [net for net in nets if net in SHIELDED]
        others = [net for net in nets if net not in SHIELDED + LOOP + SUPPLIES]
        quiet = [net for net in others if net in QUIET]
        order = [net for net in SUPPLIES if net in nets]
        for net in loop:
            order += [None, net]
        if loop:
            order.append(None)

        def spacer():
            net = quiet.pop(0) if quiet else None
            if net:
                others.remove(net)
            return net

        for net in shielded:
            order += [spacer(), net]
        if shielded:
            order.append(spacer())
        for net in order + others:
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            if net:
                self.width[net] = width
                self.y[net] = top - width // 2
            top -= width + TRACK_GAP
        self.bottom = top + TRACK_GAP

    def touch(self, net, x):
        self.reach.setdefault(net, []).append(x)

    def draw(self, cell):
        self.tracks = {}
        for net, xs in self.reach.items():
            half = self.width[net] // 2
            self.tracks[net] = rect(cell, MET3, min(xs) - 500, self.y[net] - half, max(xs) + 500, self.y[net] + half)


def drop(cell, net, x, terminals, channel):
    column(cell, x, terminals, channel.y[net], COLUMN)
    channel.touch(net, x)


class Floorplan:
    """Bands of devices from the top down, each dropping its terminals into a channel of met3
    tracks below it (or above it, turned over); met4 trunks join a net's tracks across channels."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("mult_core")
        self.top = 0
        self.right = 0
        self.wells = []
        self.channels = []
        self.columns = {}
        self.spots = {}

    def band(self, islands, gap=CELL_GAP, well=False, height=0, extra=(), flip=False, channel=None, space=ROW_GAP,
             low=False):
        """Place (device, nets) islands left to right, diffusions on one line, and route them.
        nets names each strip, each gate head (or the one head) and the bulk. A flipped band is
        turned over and routes into the given channel or a new one above it, so that it can face
        the band below. The band stands space below the band above and is at least height tall,
        and its channel also holds the extra nets. A low band sets its devices on its bottom edge.
        Returns the channel and the band's free x."""
        turn = db.Trans(0, flip, 0, 0)
        boxes = [item[0].bbox().transformed(turn) for item, _ in islands]
        if flip and channel is None:
            nets = [net for _, named in islands for net in named["strips"] + named["gates"] + [named["bulk"]]]
            channel = self.open(list(dict.fromkeys(nets + list(extra))), self.top - ROW_GAP)
        y = self.top - space - max(box.top for box in boxes)
        if low:
            y = min(y, self.top - height - min(box.bottom for box in boxes))
        x, drops, wells = 0, [], []
        for (item, nets), box in zip(islands, boxes):
            placed = place(self.cell, item, x - box.left, y, mirror=flip)
            self.spots[item[0].name] = box.moved(x - box.left, y)
            nwell = item[0].bbox_per_layer(self.layout.layer(*NWELL))
            if not nwell.empty():
                wells.append(nwell.transformed(db.Trans(0, flip, x - box.left, y)))
            x += box.width() + nets.get("gap", gap)
            self.right = max(self.right, x)
            for strip, net in zip(placed["strips"], nets["strips"]):
                drops.append([net, centre(strip), [strip]])
            strips = placed["strips"]
            for i, (head, net) in enumerate(zip(placed["gates"], nets["gates"])):
                gate = db.Box(strips[i].right, head.bottom, strips[i + 1].left, head.top)
                drops.append([net, centre(gate), [head]])
            if placed["spare"]:
                drops.append([nets["bulk"], placed["spare"][0].left, [placed["bulk"]]])
            else:
                shared = next(d for d in drops if d[0] == nets["bulk"] and d[2][0] in placed["strips"])
                shared[2].append(placed["bulk"])

        # vdd wells of facing bands join, as two wells closer than 1.27 um may not stand
        if well:
            merged = db.Box(min(box.left for box in wells), min(box.bottom for box in wells),
                            max(box.right for box in wells), max(box.top for box in wells))
            rect(self.cell, NWELL, merged.left, merged.bottom, merged.right, merged.top)
            for above in self.wells:
                left, right = max(above.left, merged.left), min(above.right, merged.right)
                if left < right and above.bottom - merged.top < 1270:
                    rect(self.cell, NWELL, left, merged.top, right, above.bottom)
            self.wells = [merged]
        else:
            self.wells = []

        bottom = min(y + min(box.bottom for box in boxes), self.top - height)
        if flip:
            self.drops(drops, channel)
            self.top = bottom
            return channel, x
        return self.route(drops, bottom, extra), x

    def route(self, drops, bottom, extra=()):
        nets = [d[0] for d in drops] + list(extra)
        channel = self.open(list(dict.fromkeys(nets)), bottom - ROW_GAP)
        self.drops(drops, channel)
        return channel

    def open(self, nets, top):
        channel = Channel(nets, top)
        self.channels.append(channel)
        self.top = channel.bottom
        return channel

    def drops(self, drops, channel):
        for net, x, terminals in drops:
            drop(self.cell, net, x, terminals, channel)
            self.columns.setdefault(net, []).append(x)

    def trunk(self, net, x):
        """A met4 column at x joining the net's tracks, with via3 at each."""
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
        reached = [channel for channel in self.channels if net in channel.y]
        ys = [channel.y[net] for channel in reached]
        half = width // 2
        rect(self.cell, MET4, x - half, min(ys) - 400, x + half, max(ys) + 400)
        for channel in reached:
            track = db.Box(x - half, channel.y[net] - channel.width[net] // 2,
                           x + half, channel.y[net] + channel.width[net] // 2)
            cut_array(self.cell, VIA3, track.enlarged(-100, -100), 200, 200, 0, 0)
            channel.touch(net, x - half)
            channel.touch(net, x + half)

    def trunks(self, keep_out):
        """Trunks for every net in more than one channel, each where its tracks are shortest.
        A shielded or loop net's trunk keeps twice the pitch from the trunks beside it, three times from
        another such trunk, and trunks whose heights do not overlap may share a column."""
        goals = {}
        for net in self.columns:
            spans = [(min(channel.reach[net]), max(channel.reach[net]))
                     for channel in self.channels if net in channel.reach]
            if net in SUPPLIES or len(spans) < 2:
                continue
            middle = sum(self.columns[net]) / len(self.columns[net])
            candidates = [x for span in spans for x in span]
            goals[net] = min(candidates, key=lambda x: (
                sum(max(high, x) - min(low, x) for low, high in spans), abs(x - middle)))
        placed = []
        for net in sorted(goals, key=goals.get):
            ys = [channel.y[net] for channel in self.channels if net in channel.y]
            low, high = min(ys) - TRUNK_PITCH, max(ys) + TRUNK_PITCH
            x, moved = goals[net], True
            while moved:
                moved = False
                for other, other_low, other_high, other_x in placed:
                    pitch = TRUNK_PITCH * (1 + (net in SHIELDED + LOOP) + (other in SHIELDED + LOOP))
                    if low < other_high and other_low < high and abs(x - other_x) < pitch:
                        x, moved = other_x + pitch, True
                for left, right in keep_out:
                    if left - TRUNK_PITCH < x < right + TRUNK_PITCH:
                        x, moved = right + TRUNK_PITCH, True
            self.trunk(net, x)
            placed.append((net, low, high, x))

    def supplies(self):
        """Wide vdd and vss trunks down the left side."""
        left = min(min(channel.reach[net]) for channel in self.channels for net in channel.reach)
        for offset, net in ((3000, "vss"), (6000, "vdd")):
            self.trunk(net, left - offset)


def unit_strips(drains, source):
    """Strips of a row of two-finger units about their drains."""
    strips = [source]
    for net in drains:
        strips += [net, source]
    return strips


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    plan = Floorplan(layout)
    top = plan.cell

    def island(name, kind, size, strips, gates, bulk, dummies=True, gap=None):
        w, l = size
        fingers = len(strips) - 1
        pattern = gates if len(set(gates)) > 1 else None
        item = mos(layout, name, kind, w, l, fingers=fingers, pattern=pattern, dummies=dummies, dummy_l=DUMMY_L)
        nets = {"strips": strips, "gates": gates if pattern else gates[:1], "bulk": bulk}
        if gap is not None:
            nets["gap"] = gap
        return item, nets

    # TOP CHANNEL
    # The resistors hang from it at the right of the device bands, and the level-shift sources
    # are turned over to route into it beside them.
    resistors = [("rcm_pa", TAP_RES, "gpa", "gcm"), ("rcm_na", TAP_RES, "gna", "gcm"),
                 ("rcm_pb", TAP_RES, "gpb", "gcm"), ("rcm_nb", TAP_RES, "gnb", "gcm"), ("rb", RB, "vgt", "ngt")]
    bias = unit_strips(["ibc", "ibc", "nbias", "vctl", "vgt"], "vdd") + ["vfs_mid", "vfs", "vfs_mid", "vdd"]
    nets = ["vss", "vdd", "ibc"] + [net for _, _, first, last in resistors for net in (first, last)] + bias
    top_channel = plan.open(list(dict.fromkeys(nets)), 0)

    # BIAS UNITS AND LEVEL-SHIFT SOURCES
    # 0.5 uA units of two fingers, the level shifters' in common centroid over both halves, nearest the taps
    order = ["gpa", "gna", "gpb", "gnb", "gnb", "gpb", "gna", "gpa"] * 2
    plan.band([island("bias_units", "pfet", UNIT, bias, ["ibc"], "vdd"),
               island("shift_sources", "pfet", SOURCE_UNIT, unit_strips(order, "vdd"), ["ibc"], "vdd")],
              well=True, flip=True, channel=top_channel)

    # LEVEL SHIFTERS AND CAPS
    # A well holds two fingers with the body on their source, and each device has two wells in
    # common centroid. A cap's bottom plate lies on the vss track, and its top plate reaches down
    # to its own track.
    inputs = {"gpa": "sp", "gna": "sn", "gpb": "dp", "gnb": "dn"}
    order = ["gpa", "gna", "gpb", "gnb", "gnb", "gpb", "gna", "gpa"]
    shifters = [island(f"shift_{i}", "pfet", LEVEL_SHIFT, [gate, "vss", gate], [inputs[gate]], gate, dummies=False)
                for i, gate in enumerate(order)]
    caps = [("cservo", CSERVO, "vctl")]
    channel, x = plan.band(shifters, gap=WELL_GAP, space=WELL_GAP, height=nm(CSERVO[1]) + 1000,
                           extra=[net for _, _, net in caps])
    keep_out = []
    for name, size, net in caps:
        cap = place(top, cap_mim(layout, name, *size), x + 1000, channel.y["vss"] + SUPPLY_TRACK // 2 + 200)
        bottom, plate = cap["bottom"], cap["top"]
        channel.touch("vss", bottom.right)
        column = centre(plate)
        rect(top, MET4, column - 400, channel.y[net] - 300, column + 400, plate.top)
        square(top, VIA3, column, channel.y[net], 200)
        channel.touch(net, column)
        plan.columns.setdefault(net, []).append(column)
        keep_out.append((plate.left - 1000, bottom.right + 1000))
        x = bottom.right + 2000
    plan.right = max(plan.right, x)

    # SQUARERS, SERVO REPLICA AND VCR
    # pA nA pB nB over nB pB nA pA, dummies at both ends of each row, and the servo's replica
    # beside them in its own island, its two series devices in common centroid about s.
    # The gates' pull-downs stand right beside the bottom row, so that the gate tracks grow least.
    plan.band([island("squarer_top", "nfet", SQUARER, ["s", "xa", "s", "xb", "s"],
                      ["gpa", "gna", "gpb", "gnb"], "vss"),
               island("squarer_replica", "nfet", SQUARER_REPLICA, ["vctl", "sq_rep_mid", "s", "sq_rep_mid", "vctl"],
                      ["gcm"], "vss"),
               island("vcr", "nfet", VCR, ["vss", "s", "vss"], ["vctl"], "vss")], flip=True)
    plan.band([island("squarer_bottom", "nfet", SQUARER, ["s", "xb", "s", "xa", "s"],
                      ["gnb", "gpb", "gna", "gpa"], "vss"),
               island("pull_down_a", "nfet", PULL_DOWN, ["gpa", "vss", "gna"], ["enb"], "vss", dummies=False),
               island("pull_down_b", "nfet", PULL_DOWN, ["gpb", "vss", "gnb"], ["enb"], "vss", dummies=False),
               island("vcr_follower", "nfet", VCR_FOLLOWER, ["vss", "s", "vss"], ["vfs"], "vss")])

    # MIRRORS AND LOADS
    # Both halves' mirrors are in two rows, each the other turned half round with a and b swapped.
    # The longer replica outputs of the two halves stand together at the end of the top row.
    plan.band([island("mirror_top", "pfet", MIRROR, ["vdd", "op", "vdd", "xb", "vdd", "on", "vdd"],
                      ["ga", "ga", "gb", "gb", "gb", "gb"], "vdd"),
               island("mirror_replica", "pfet", MIRROR_REPLICA, ["rep", "vdd", "rep"], ["ga", "gb"], "vdd")],
              well=True, flip=True)
    plan.band([island("mirror_bottom", "pfet", MIRROR, ["vdd", "on", "vdd", "xa", "vdd", "op", "vdd"],
                      ["gb", "gb", "ga", "ga", "ga", "ga"], "vdd", gap=WELL_GAP),
               island("loads", "nfet", LOAD, ["op", "vss", "on"], ["vgt"], "vss"),
               island("load_replica", "nfet", LOAD_REPLICA, ["vss", "rep_mid", "rep"], ["vgt"], "vss")], well=True)

    # FOLLOWERS, SINKS AND COMPENSATION
    # Each half's rcomp and ccomp stand beside the followers on the vss track, half a turned round,
    # so that the x ends meet in the middle and each rcomp reaches its top plate in a short met4 stub.
    compensation = [(cap_mim(layout, "ccomp_a", *CCOMP), res_high_po(layout, "rcomp_a", *RCOMP), "xa"),
                    (cap_mim(layout, "ccomp_b", *CCOMP), res_high_po(layout, "rcomp_b", *RCOMP), "xb")]
    cap_width = compensation[0][0][0].bbox().width()
    res_width = compensation[0][1][0].bbox().width()
    group = 2 * (cap_width + CAP_GAP + res_width) + RES_GAP_WIDE
    channel, _ = plan.band(
        [island("follower_sinks", "nfet", SINK, ["vss", "ga", "vss", "gb", "vss", "gb", "vss", "ga", "vss", "nbias"],
                ["nbias"], "vss"),
         island("followers", "nfet", FOLLOWER, ["gb", "vdd", "ga", "vdd", "gb"], ["xb", "xa", "xa", "xb"], "vss",
                gap=group + 2 * CELL_GAP),
         island("vfs_diode", "nfet", VFS_DIODE, ["s", "vfs"], ["vfs"], "vss"),
         island("gt_diode", "nfet", GT_DIODE, ["rep", "ngt", "rep", "ngt", "rep"], ["ngt"], "vss")],
        height=nm(RCOMP[1] / RCOMP[2]) + 5200, low=True)  # rcomp, its heads and its lift off the vss track
    vss_top = channel.y["vss"] + SUPPLY_TRACK // 2
    x = plan.spots["followers"].right + CELL_GAP
    for (cap, res, node), reverse in zip(compensation, (True, False)):
        cap_box, res_box = cap[0].bbox(), res[0].bbox()
        if reverse:
            cap_x = x + cap_box.right
            res_x = x + cap_width + CAP_GAP + res_box.right
        else:
            res_x = x - res_box.left
            cap_x = x + res_width + CAP_GAP - cap_box.left
        plate = place(top, cap, cap_x, vss_top + 200, reverse=reverse)["top"]
        node_end, plate_end = place(top, res, res_x, vss_top + 2300, reverse=reverse)["ends"]
        plan.drops([[node, centre(node_end), [node_end]]], channel)
        x += cap_width + CAP_GAP + res_width + RES_GAP_WIDE

        # ncomp from the resistor's head up to the top plate
        stack, y = centre(plate_end), vss_top + 800
        square(top, VIA1, stack, y, VIA)
        rect(top, MET1, stack - 130, y - 160, stack + 130, y + 160)
        square(top, MET2, stack, y, 500)
        square(top, VIA2, stack, y, 200)
        square(top, MET3, stack, y, 500)
        square(top, VIA3, stack, y, 200)
        rect(top, MET4, min(stack - 250, plate.right - 100), y - 250, max(stack + 250, plate.left + 100), y + 250)
    x -= RES_GAP_WIDE
    channel.touch("vss", plan.spots["followers"].right)
    channel.touch("vss", x)
    keep_out.append((plan.spots["followers"].right, x))

    # RESISTORS
    # serpentines turned over so that their ends and their tap face the channel
    body = top_channel.bottom - ROW_GAP - 3615
    x, drops = plan.right + 3000, []
    left = x - 2000
    for name, (w, l, segments), first, last in resistors:
        item = res_high_po(layout, name, w, l, segments)
        placed = place(top, item, x, body, mirror=True)
        for end, net in zip(placed["ends"], (first, last)):
            drops.append([net, centre(end), [end]])
        x += (segments - 1) * (nm(w) + RES_GAP) + nm(w) + RES_GAP_WIDE
    bulk = substrate_tap(top, left, x - RES_GAP_WIDE, body + RES_CUT[1] + 80 + 1000)
    drops.append(["vss", left + 500, [bulk]])
    plan.drops(drops, top_channel)

    # TRUNKS AND LABELS
    plan.trunks(keep_out)
    plan.supplies()
    for channel in plan.channels:
        channel.draw(top)
    for net in LABELS:
        channel = next(channel for channel in plan.channels if net in channel.tracks)
        label(top, MET3, net, channel.tracks[net])

    top.flatten(True)
    return layout


if __name__ == "__main__":
    build().write("build/gds/mult_core.gds")
