import klayout.db as db

from devices import GRID, MET3, MET4, NWELL, VIA3, centre, column, cut_array, label, mos, place, rect

# SIZES (um)
# A finger's width and length. Matched devices are split over two rows whose orders mirror each
# other, so that each pair shares one centroid over both rows.
TAIL = (12, 12)        # every PMOS of 12 um: tails, bias diode and copies, CMFB tails, within LU.3 reach of one tap
SINK = (9.6, 12)       # sinks, a sixth of xsink1p and half of xsink2p in each finger
TRIM = (6, 12)         # trims and CMFB diodes, two fingers of each device in each row
CASCODE = (6.4, 8)     # half the 12.8/8 unit
PAIR = (10, 1)         # transconductor and CMFB pairs
PARK = (1, 0.5)
CLAMP = (0.42, 1)

# FLOORPLAN (nm)
TRACK = 400
SUPPLY_TRACK = 1000
TRACK_GAP = 400
ROW_GAP = 600       # device to the first track
GROUP_GAP = 2000    # between the rows of two channels, wells and implants apart
CELL_GAP = 450      # implant to implant
WELL_GAP = 1300     # between wells of two nets
COLUMN = 280
TRUNK = 600
SUPPLY_TRUNK = 2000
TRUNK_PITCH = 1300
FLOOR = 1500        # lowest implant above y = 0
SHIFT = 3000        # the upper row of a pair, so that its columns pass between those of the lower row
SUPPLIES = ("vss", "vdd")
SUPPLY_SPREAD = 40000  # more supply trunks each side of the middle, within the narrowest rows

# STUBS
# Trunks stand from the middle outwards, each p net to the left and its n net to the right.
PAIRS = [("inp", "inn"), ("midp", "midn"), ("outp", "outn"), ("sense1p", "sense1n"), ("sense2p", "sense2n"),
         ("gm1_source_p", "gm1_source_n"), ("gm2_source_p", "gm2_source_n"), ("gm3_source_p", "gm3_source_n"),
         ("low1p", "low1n"), ("lowtrim1p", "lowtrim1n"), ("cmfb1_tail_a", "cmfb1_tail_b"),
         ("cmfb2_tail_a", "cmfb2_tail_b"), ("cmfb1_spill", "cmfb2_spill"), ("control1", "control2"),
         ("vcmf_mid", "vcmf"), ("ncasc", "nbias"), ("ibf", "xref"), ("en", "enb"), ("vss", "vdd")]
# The first transconductor's source nets load the core's output, so their trunks keep free slots each
# side and their tracks an empty track's room.
APART = ("gm1_source_p", "gm1_source_n")
SPARE_SLOTS = 4
# Tracks from the bottom up, each pair side by side and, where the channel holds one, a quieter net
# between two pairs, so that no wire of a pair runs beside only one wire of another pair.
ORDER = ["vss", "vdd", "en", "enb", "nbias", "midp", "midn", "ncasc", "vcmf",
         "outp", "outn", "control1", "sense1p", "sense1n", "vcmf_mid", "control2", "sense2p", "sense2n",
         "cmfb2_spill", "gm2_source_p", "gm2_source_n", "xref",
         "gm3_source_p", "gm3_source_n", "low1p", "low1n", "lowtrim1p", "lowtrim1n",
         "cmfb1_tail_a", "cmfb1_tail_b", "cmfb2_tail_a", "cmfb2_tail_b",
         "gm1_source_p", "ibf", "cmfb1_spill", "gm1_source_n", "inn", "inp"]
LEAVING = {"outp", "outn", "ibf", "en", "enb", "vdd", "vss", "midp", "midn", "sense1p", "sense1n",
           "sense2p", "sense2n", "vcmf_mid", "vcmf", "control1", "control2", "ncasc", "nbias",
           "gm1_source_p", "gm1_source_n", "gm2_source_p", "gm2_source_n", "gm3_source_p", "gm3_source_n"}

INPUTS = ("inp", "inn")

# ROWS
# Each string names the strips of one diffusion from the left, "." being the row's source.
# A finger takes the gate of its drain.

# cascodes under ncasc, p and n halves swapped between the rows about casc_ref
CASCODES = {"P": "low1p", "Q": "lowtrim1p", "M": "midp", "N": "low1n", "R": "lowtrim1n", "O": "midn",
            "X": "xref", "B": "nbias"}
CASCODE_ROWS = [["PMPMQ", "XBX", "RONON"], ["NONOR", "XBX", "QMPMP"]]

# sinks under nbias
SINKS = {"p": "outp", "n": "outn", "P": "low1p", "N": "low1n", "X": "xref"}
SINK_ROWS = [["p.n", ".X.", "P.N.P.N"], ["n.p", ".X.", "N.P.N.P"]]

# trims and CMFB diodes, a unit of each device in each row, all four of each loop about one centroid
TRIMS = {"P": "lowtrim1p", "N": "lowtrim1n", "C": "control1", "S": "cmfb1_spill",
         "p": "outp", "n": "outn", "c": "control2", "s": "cmfb2_spill"}
TRIM_GATES = {"lowtrim1p": "control1", "lowtrim1n": "control1", "control1": "control1",
              "cmfb1_spill": "cmfb1_spill", "outp": "control2", "outn": "control2", "control2": "control2",
              "cmfb2_spill": "cmfb2_spill"}
TRIM_ROWS = [".P.C.S.N.p.c.s.n.", ".N.S.C.P.n.s.c.p."]

# transconductor tails under ibf, the first CMFB's tails at the ends swapped between the rows. The
# first transconductor's tails stand in the middle, next to its trunks.
TAILS = {"A": "gm1_source_p", "B": "gm1_source_n", "C": "gm2_source_p", "D": "gm2_source_n",
         "E": "gm3_source_p", "F": "gm3_source_n", "a": "cmfb1_tail_a", "b": "cmfb1_tail_b"}
TAIL_ROWS = ["a.E.C.A.B.D.F.b", "b.F.D.B.A.C.E.a"]

# bias diode (D) and its copies under ibf, the second CMFB's tails at the ends
BIAS = {"D": "ibf", "M": "vcmf_mid", "C": "ncasc", "a": "cmfb2_tail_a", "b": "cmfb2_tail_b"}
BIAS_ROWS = ["a.D.M.D.C.D.b", "b.D.C.D.M.D.a"]

# input pairs, ABBA in three wells: a half of A, both halves of B, a half of A
# gm2 has its n side outside, so that midp and midn each drain one split pair.
TRANSCONDUCTORS = [  # source, drain, gate of the outer device, then of the inner one
    ("gm1", ("gm1_source_p", "midn", "inp"), ("gm1_source_n", "midp", "inn")),
    ("gm2", ("gm2_source_n", "midp", "outp"), ("gm2_source_p", "midn", "outn")),
    ("gm3", ("gm3_source_p", "outn", "midp"), ("gm3_source_n", "outp", "midn")),
]
HALF = "SDSDSDS"
WHOLE = HALF + HALF[1:]

# CMFB pairs, sense (S) about reference (R) in the well of each tail
AMPLIFIERS = [("cmfb1", "sense1p", "sense1n", "vcmf_mid", "control1"),
              ("cmfb2", "sense2p", "sense2n", "vcmf", "control2")]
SENSE_PAIR = ".S.R.R.S."


def spell(text, nets, source):
    return [source if letter == "." else nets[letter] for letter in text]


def fingers(strips, source):
    """The drain of each finger."""
    return [b if a == source else a for a, b in zip(strips, strips[1:])]


class Channel:
    """Horizontal met3 tracks, one a net, from the bottom up."""

    def __init__(self, nets, bottom):
        self.y, self.width, self.reach, self.columns = {}, {}, {}, []
        previous = None
        for net in nets:
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            bottom += TRACK + TRACK_GAP if net in APART or previous in APART else 0
            self.y[net] = bottom + width // 2
            self.width[net] = width
            bottom += width + TRACK_GAP
            previous = net
        self.top = bottom - TRACK_GAP

    def touch(self, net, x):
        self.reach.setdefault(net, []).append(x)

    def track(self, net):
        half = self.width[net] // 2
        return db.Box(min(self.reach[net]) - 500, self.y[net] - half, max(self.reach[net]) + 500, self.y[net] + half)

    def draw(self, cell, layer):
        for net in self.reach:
            box = self.track(net)
            rect(cell, layer, box.left, box.bottom, box.right, box.top)


class Plan:
    """Rows from the bottom up, each pair of rows facing one channel between them, the lower row
    turned over. Met4 trunks join a net's tracks and come down to y = 0."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.y = FLOOR
        self.channels = []

    def island(self, name, kind, size, strips, gates, bulk, dummies=False):
        w, l = size
        pattern = gates if len(set(gates)) > 1 else None
        item = mos(self.layout, f"filter_{name}", kind, w, l, fingers=len(strips) - 1, pattern=pattern,
                   dummies=dummies, dummy_l=l)
        return item, {"strips": strips, "gates": gates if pattern else gates[:1], "bulk": bulk}

    def well(self, item):
        return item[0].bbox_per_layer(self.layout.layer(*NWELL))

    def dummy(self, name, kind, size, rail):
        return self.island(name, kind, size, [rail, rail], [rail], rail)

    def row(self, islands, flip, shift):
        """Islands left to right about x = shift, their bounding boxes from self.y up, one well over
        each run of pfet islands on one net. Returns the drops (net, x, terminals)."""
        turn = db.Trans(0, flip, 0, 0)
        boxes = [item[0].bbox().transformed(turn) for item, _ in islands]
        gaps = []
        for (item, nets), (after, next_nets) in zip(islands, islands[1:]):
            pfets = not self.well(item).empty() and not self.well(after).empty()
            gaps.append(WELL_GAP if pfets and nets["bulk"] != next_nets["bulk"] else CELL_GAP)
        width = sum(box.width() for box in boxes) + sum(gaps)
        x = (shift - width // 2) // GRID * GRID
        y = self.y - min(box.bottom for box in boxes)
        drops, wells = [], []
        for (item, nets), box, gap in zip(islands, boxes, gaps + [0]):
            placed = place(self.cell, item, x - box.left, y, mirror=flip)
            nwell = self.well(item)
            if not nwell.empty():
                wells.append((nets["bulk"], nwell.transformed(db.Trans(0, flip, x - box.left, y))))
            x += box.width() + gap
            # A single 0.5 um gate leaves room for its column only with the strips' columns at their
            # outer edges.
            strips = placed["strips"]
            narrow = len(strips) == 2 and strips[1].left - strips[0].right < 800
            for i, (strip, net) in enumerate(zip(strips, nets["strips"])):
                at = centre(strip)
                if narrow:
                    at = strip.left + 125 if i == 0 else strip.right - 125
                drops.append([net, at, [strip]])
            heads = placed["gates"]
            for i, (head, net) in enumerate(zip(heads, nets["gates"])):
                gate = db.Box(strips[i].right, head.bottom, strips[i + 1].left, head.top)
                drops.append([net, centre(gate) if len(heads) > 1 else centre(head), [head]])
            shared = next((d for d in drops if d[0] == nets["bulk"] and d[2][0] in strips), None)
            if shared:
                shared[2].append(placed["bulk"])
            else:  # in the last finger, which has no gate column
                last = db.Box(strips[-2].right, 0, strips[-1].left, 0)
                drops.append([nets["bulk"], centre(last), [placed["bulk"]]])
        self.y = y + max(box.top for box in boxes)

        merged = []
        for net, box in wells:
            if merged and merged[-1][0] == net:
                merged[-1][1] += box
            else:
                merged.append([net, db.Box(box)])
        for _, box in merged:
            rect(self.cell, NWELL, box.left, box.bottom, box.right, box.top)
        return drops

    def group(self, lower, upper, shift=0):
        """A row turned over, a channel, and a row above it. Tracks of the lower row's own nets lie
        lowest, those of the upper row's highest, so their columns do not meet."""
        below = self.row(lower, True, 0) if lower else []
        self.y += ROW_GAP
        nets_below = list(dict.fromkeys(d[0] for d in below))
        nets_above = [net for _, nets in upper or [] for net in nets["strips"] + nets["gates"] + [nets["bulk"]]]
        ranked = sorted(set(nets_below + nets_above), key=ORDER.index)
        order = [net for net in ranked if net not in nets_above]
        order += [net for net in ranked if net in nets_above and net in nets_below]
        order += [net for net in ranked if net not in nets_below]
        channel = Channel(order, self.y)
        self.y = channel.top + ROW_GAP
        above = self.row(upper, False, shift) if upper else []
        for net, x, terminals in below + above:
            column(self.cell, x, terminals, channel.y[net], COLUMN)
            channel.touch(net, x)
            ys = [channel.y[net]] + [box.center().y for box in terminals]
            channel.columns.append((net, x, min(ys), max(ys)))
        self.check(channel)
        self.channels.append(channel)
        self.y += GROUP_GAP
        return channel

    @staticmethod
    def check(channel):
        """Columns of two nets must not touch in met2, counting their via ends."""
        margin = COLUMN + 140 + 2 * 185
        for i, (net, x, low, high) in enumerate(channel.columns):
            for other, other_x, other_low, other_high in channel.columns[i + 1:]:
                near = abs(x - other_x) < COLUMN + 140
                if net != other and near and low < other_high + margin and other_low < high + margin:
                    raise ValueError(f"columns of {net} and {other} meet at x = {x}")

    def trunks(self):
        """Met4 trunks for every net in two channels or leaving the part, mirrored pairs from the
        middle, and two more of each supply further out. Returns the stubs."""
        needed = {net for channel in self.channels for net in channel.y}
        needed = {net for net in needed if net in LEAVING or sum(net in c.y for c in self.channels) > 1}
        slots, x = [], TRUNK_PITCH // 2
        for left, right in PAIRS:
            if left not in needed and right not in needed:
                continue
            wide = left in SUPPLIES
            step = (SUPPLY_TRUNK + TRUNK) // 2 + TRUNK_PITCH - TRUNK if wide else 0
            spare = SPARE_SLOTS * TRUNK_PITCH if left in APART else 0
            x += spare
            slots += [(net, at) for net, at in ((left, -(x + step)), (right, x + step)) if net in needed]
            x += TRUNK_PITCH + spare
        missing = needed - {net for net, _ in slots}
        assert not missing, missing
        slots += [("vss", -SUPPLY_SPREAD), ("vdd", -SUPPLY_SPREAD - 4000),
                  ("vss", SUPPLY_SPREAD), ("vdd", SUPPLY_SPREAD + 4000)]
        stubs = []
        for net, at in slots:
            ys = [channel.y[net] for channel in self.channels if net in channel.y]
            half = (SUPPLY_TRUNK if net in SUPPLIES else TRUNK) // 2
            bottom = 0 if net in LEAVING else min(ys) - 400
            trunk = rect(self.cell, MET4, at - half, bottom, at + half, max(ys) + 400)
            for channel in self.channels:
                if net in channel.y:
                    crossing = db.Box(at - half, channel.y[net] - channel.width[net] // 2,
                                      at + half, channel.y[net] + channel.width[net] // 2)
                    cut_array(self.cell, VIA3, crossing.enlarged(-100, -100), 200, 200, 0, 0)
                    channel.touch(net, at - half)
                    channel.touch(net, at + half)
            if net in LEAVING:
                stubs.append((net, MET4, trunk))
        return stubs


def draw(layout, top):
    """Every MOS device of the filter with its wiring, drawn into top above y = 0. Returns the
    stubs: a list of (net, layer, box), each a met4 trunk whose bottom edge lies on y = 0."""
    part = layout.create_cell("filter_mos")
    plan = Plan(layout, part)

    def matched(name, kind, size, rows, nets, source, gates, bulk):
        drawn = []
        for index, row in enumerate(rows):
            islands = [plan.dummy(f"{name}_{index}_dummy_left", kind, size, bulk)]
            for part_index, text in enumerate(row if isinstance(row, list) else [row]):
                strips = spell(text, nets, source)
                islands.append(plan.island(f"{name}_{index}_{part_index}", kind, size, strips,
                                           [gates(drain) for drain in fingers(strips, source)], bulk))
            islands.append(plan.dummy(f"{name}_{index}_dummy_right", kind, size, bulk))
            drawn.append(islands)
        return drawn

    # SINKS AND CASCODES
    # side by side in one pair of rows, each block between its own dummies
    sinks = matched("sink", "nfet", SINK, SINK_ROWS, SINKS, "vss", lambda drain: "nbias", "vss")
    cascodes = matched("cascode", "nfet", CASCODE, CASCODE_ROWS, CASCODES, None, lambda drain: "ncasc", "vss")
    plan.group(sinks[0] + cascodes[0], sinks[1] + cascodes[1], shift=SHIFT)

    # TRIMS, CMFB DIODES AND CLAMPS
    trims = matched("trim", "nfet", TRIM, TRIM_ROWS, TRIMS, "vss", TRIM_GATES.get, "vss")
    trims[0].append(plan.island("clamp_p", "nfet", CLAMP, ["outp", "vss"], ["enb"], "vss"))
    trims[1].append(plan.island("clamp_n", "nfet", CLAMP, ["outn", "vss"], ["enb"], "vss"))
    plan.group(*trims, shift=SHIFT)

    # TAILS
    tails = matched("tail", "pfet", TAIL, TAIL_ROWS, TAILS, "vdd", lambda drain: "ibf", "vdd")
    plan.group(*tails, shift=SHIFT)

    # BIAS
    bias = matched("bias", "pfet", TAIL, BIAS_ROWS, BIAS, "vdd", lambda drain: "ibf", "vdd")
    bias[0].append(plan.island("park", "pfet", PARK, ["ibf", "vdd"], ["en"], "vdd"))
    plan.group(*bias, shift=SHIFT)

    # INPUT PAIRS AND CMFB PAIRS
    # The first transconductor stands in the middle of the row, over its own trunks, with the others
    # beside it and the CMFB pairs at the ends.
    transconductors, pairs = {}, []
    for name, outer, inner in TRANSCONDUCTORS:
        for half, (source, drain, gate), text in (("a", outer, HALF), ("b", inner, WHOLE), ("c", outer, HALF)):
            strips = spell(text, {"D": drain, "S": source}, None)
            transconductors.setdefault(name, []).append(plan.island(f"{name}_pair_{half}", "pfet", PAIR, strips, [gate], source, dummies=True))
    for name, sense_p, sense_n, reference, control in AMPLIFIERS:
        for side, sense in (("a", sense_p), ("b", sense_n)):
            tail = f"{name}_tail_{side}"
            strips = spell(SENSE_PAIR, {"S": f"{name}_spill", "R": control}, tail)
            gates = [sense if drain == f"{name}_spill" else reference for drain in fingers(strips, tail)]
            pairs.append(plan.island(f"{name}_pair_{side}", "pfet", PAIR, strips, gates, tail, dummies=True))
    middle = [island for name in ("gm2", "gm1", "gm3") for island in transconductors[name]]
    plan.group(None, pairs[:2] + middle + pairs[2:])

    stubs = plan.trunks()
    for channel in plan.channels:
        channel.draw(part, MET3)

    # The inputs load the core's output, whose pole sets the channel's bandwidth, so they stay on
    # their short tracks under the input pairs, labelled there, with no trunk or bus track.
    for net in INPUTS:
        label(part, MET3, net, plan.channels[-1].track(net))

    # into top, moved right of x = 0
    box = part.bbox()
    move = db.Trans(-box.left // GRID * GRID, 0)
    for layer in layout.layer_indexes():
        top.shapes(layer).insert(part.begin_shapes_rec(layer), move)
    layout.prune_cell(part.cell_index(), -1)
    return [(net, layer, trunk.transformed(move)) for net, layer, trunk in stubs]
