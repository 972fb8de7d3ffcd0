import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = 5  # purpose of a net label on its metal

# RULES (nm)
GRID = 5
CUT = 170  # licon and mcon
LICON_SPACE = 170
MCON_SPACE = 190
VIA = 150
STRIP = 330  # contacted source or drain, gate to licon 80
GATE_CONTACT = 1000  # contacted length of a gate head
RES_CUT = (190, 2000)  # licon slot in a res_high_po head
RES_GAP = 480  # resistor poly to any poly (poly.9)


def nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(cell.layout().layer(*layer)).insert(shape)
    return shape


def label(cell, metal, text, where):
    centre = where.center()
    cell.shapes(cell.layout().layer(metal[0], LABEL)).insert(db.Text(text, centre.x, centre.y))


def cuts(start, stop, size, space, margin):
    """Starts of the most cuts that fit in [start, stop], centred on the grid."""
    count = max(1, (stop - start - 2 * margin + space) // (size + space))
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2 // GRID * GRID
    return [first + i * (size + space) for i in range(count)]


def cut_array(cell, layer, area, size, space, margin_x, margin_y):
    xs = cuts(area.left, area.right, size, space, margin_x)
    ys = cuts(area.bottom, area.top, size, space, margin_y)
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)
    return db.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def contacted(cell, area, cut_margin=0):
    """licon, li and mcon over a row of tap, diffusion or poly. Returns the mcons' extent."""
    licons = cut_array(cell, LICON, area, CUT, LICON_SPACE, cut_margin, cut_margin)
    li = licons.enlarged(80, 0) if licons.width() >= licons.height() else licons.enlarged(0, 80)
    rect(cell, LI, li.left, li.bottom, li.right, li.top)
    return cut_array(cell, MCON, li, CUT, MCON_SPACE, 0, 0)


# MOS
def mos(layout, name, kind, w, l, fingers=1, pattern=None, dummies=False, dummy_l=None):
    """An nfet_01v8 or pfet_01v8 with fingers of width w and length l (um) side by side, gate
    contacts below and a tap below them. With a pattern naming the gate of each finger, every gate
    is contacted on its own, else one head joins them. Terminals are in nm: gates and strips
    (met1, from the left), bulk (met1 over the tap) and spare, an x free for the tap's column."""
    assert kind in ("nfet", "pfet")
    cell = layout.create_cell(name)
    width, length = nm(w), nm(l)
    pattern = list(pattern or ["m"] * fingers)
    fingers = len(pattern)
    single = len(set(pattern)) == 1
    assert length >= 370 or single, "a gate contacted on its own needs l of 0.37 um"
    pitch = STRIP + length

    # diffusion and gates
    right = (fingers + 1) * STRIP + fingers * length
    rect(cell, DIFF, 0, 0, right, width)
    gates = [(i * pitch + STRIP, (i + 1) * pitch) for i in range(fingers)]
    for x0, x1 in gates:
        rect(cell, POLY, x0, -600, x1, width + 150)

    # source and drain strips
    strips = []
    for i in range(fingers + 1):
        area = db.Box(i * pitch, 0, i * pitch + STRIP, width)
        licons = cut_array(cell, LICON, area.enlarged(-80, 0), CUT, LICON_SPACE, 0, 100)
        li = licons.enlarged(0, 80)
        rect(cell, LI, li.left, li.bottom, li.right, li.top)
        cut_array(cell, MCON, li, CUT, MCON_SPACE, 0, 60)
        strips.append(rect(cell, MET1, li.left - 45, li.bottom, li.right + 45, li.top))

    # gate contacts
    # A head is contacted only where its drop lands, over the first finger of a joined head, since a
    # contact bar along the whole gate adds fringe to the well or the substrate.
    heads = []
    for x0, x1 in [(gates[0][0], gates[-1][1])] if single else gates:
        rect(cell, POLY, x0, -600, x1, -230)
        middle = (x0 + (gates[0][1] if single else x1)) // 2 // GRID * GRID
        window = db.Box(max(x0, middle - GATE_CONTACT // 2), -500, min(x1, middle + GATE_CONTACT // 2), -330)
        licons = cut_array(cell, LICON, window, CUT, LICON_SPACE, 100, 0)
        rect(cell, NPC, licons.left - 100, -600, licons.right + 100, -230)
        li = licons.enlarged(80, 0)
        rect(cell, LI, li.left, li.bottom, li.right, li.top)
        mcons = cut_array(cell, MCON, li, CUT, MCON_SPACE, 0, 0)
        heads.append(rect(cell, MET1, mcons.left - 60, -560, mcons.right + 60, -270))

    # dummies
    left, far_right = 0, right
    spare = []
    if dummies:
        size = nm(dummy_l) if dummy_l else length
        island = 2 * STRIP + size
        for x0 in (-270 - island, right + 270):
            rect(cell, DIFF, x0, 0, x0 + island, width)
            rect(cell, POLY, x0 + STRIP, -600, x0 + STRIP + size, width + 150)
            for strip in (x0, x0 + STRIP + size):
                cut_array(cell, LICON, db.Box(strip + 80, 0, strip + STRIP - 80, width), CUT, LICON_SPACE, 0, 100)
            licons = cut_array(cell, LICON, db.Box(x0 + STRIP, -500, x0 + STRIP + size, -330), CUT, LICON_SPACE, 100, 0)
            rect(cell, NPC, licons.left - 100, -600, licons.right + 100, -230)
            rect(cell, LI, x0 + 80, -1190, x0 + island - 80, strips[0].top)
            spare.append(x0 + island // 2 // GRID * GRID)
        left, far_right = -270 - island, right + 270 + island

    # implants, tap and well
    diffusion = db.Box(left, 0, far_right, width)
    tap = rect(cell, TAP, left, -1310, far_right, -900)
    mcons = contacted(cell, tap, cut_margin=120)
    tap_met1 = rect(cell, MET1, mcons.left - 60, -1265, mcons.right + 60, -945)
    device_implant, tap_implant = (NSDM, PSDM) if kind == "nfet" else (PSDM, NSDM)
    for area, implant in ((diffusion, device_implant), (tap, tap_implant)):
        rect(cell, implant, area.left - 125, area.bottom - 125, area.right + 125, area.top + 125)
    if kind == "pfet":
        rect(cell, NWELL, left - 200, -1510, far_right + 200, width + 200)

    return cell, {"gates": heads, "strips": strips, "bulk": tap_met1,
                  "spare": [db.Box(x, -1265, x, -945) for x in spare]}


# RES_HIGH_PO
def res_high_po(layout, name, w, l, segments):
    """A res_high_po of width w and total body length l (um), as straight parallel segments joined
    head to head in li1. Magic counts each segment's length on the poly resistor marker (66/13),
    which ends at the contact slots, so the segments' markers add up to l.
    Returns the cell and its ends in nm (met1 over the two free heads)."""
    cell = layout.create_cell(name)
    width, total = nm(w), nm(l)
    pitch = width + RES_GAP
    base, extra = divmod(total // GRID, segments)
    lengths = [(base + (i < extra)) * GRID for i in range(segments)]
    body = max(lengths)
    slot_x = (width - RES_CUT[0]) // 2 // GRID * GRID

    # segments, all from y = 0, their shorter ones ending lower
    heads = []
    for i, length in enumerate(lengths):
        x0 = i * pitch
        rect(cell, POLY, x0, -RES_CUT[1] - 80, x0 + width, length + RES_CUT[1] + 80)
        rect(cell, POLY_RES, x0, 0, x0 + width, length)
        pair = []
        for y0 in (-RES_CUT[1], length):
            rect(cell, LICON, x0 + slot_x, y0, x0 + slot_x + RES_CUT[0], y0 + RES_CUT[1])
            pair.append(db.Box(x0 + slot_x - 80, y0, x0 + slot_x + RES_CUT[0] + 80, y0 + RES_CUT[1]))
        heads.append(pair)

    # joints in li1, alternately at the top and the bottom
    for i in range(segments):
        for end in (0, 1):
            rect(cell, LI, heads[i][end].left, heads[i][end].bottom, heads[i][end].right, heads[i][end].top)
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0
        near, far = heads[i][end], heads[i + 1][end]
        rect(cell, LI, near.left, max(near.bottom, far.bottom), far.right, min(near.top, far.top))

    # free ends to met1
    ends = []
    for head in (heads[0][0], heads[-1][segments % 2]):
        mcons = cut_array(cell, MCON, head, CUT, MCON_SPACE, 0, 0)
        ends.append(rect(cell, MET1, mcons.left - 30, mcons.bottom - 60, mcons.right + 30, mcons.top + 60))

    # implants over the whole serpentine
    poly = db.Box(0, -RES_CUT[1] - 80, (segments - 1) * pitch + width, body + RES_CUT[1] + 80)
    for layer, margin in ((PSDM, 110), (NPC, 100), (RPM, 200)):
        grown = poly.enlarged(margin, margin)
        rect(cell, layer, grown.left, grown.bottom, grown.right, grown.top)

    return cell, {"ends": ends}


def substrate_tap(cell, x0, x1, y0):
    """A p tap row 0.41 um high from y0, contacted to met1."""
    tap = rect(cell, TAP, x0, y0, x1, y0 + 410)
    rect(cell, PSDM, x0 - 125, y0 - 125, x1 + 125, y0 + 535)
    mcons = contacted(cell, tap, cut_margin=120)
    return rect(cell, MET1, mcons.left - 60, y0 + 45, mcons.right + 60, y0 + 365)


# CAP_MIM_M3_1
def cap_mim(layout, name, w, l):
    """A cap_mim_m3_1 of w by l um: capm over a met3 bottom plate that reaches out to the right,
    and via3 to a met4 top plate. Returns the cell and its terminals in nm: top (met4), bottom (met3)."""
    cell = layout.create_cell(name)
    width, length = nm(w), nm(l)
    rect(cell, CAPM, 0, 0, width, length)
    rect(cell, MET3, -200, -200, width + 2000, length + 200)
    bottom = db.Box(width + 1340, -200, width + 2000, length + 200)
    vias = cut_array(cell, VIA3, db.Box(200, 200, width - 200, length - 200), 200, 200, 0, 0)
    top = rect(cell, MET4, vias.left - 100, vias.bottom - 100, vias.right + 100, vias.top + 100)
    return cell, {"top": top, "bottom": bottom}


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
LABELS = ("sp", "sn", "dp", "dn", "op", "on", "ibc", "vdd", "vss", "s", "xa", "xb", "ga", "gb",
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


def square(cell, layer, x, y, size):
    return rect(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def centre(box):
    return box.center().x // GRID * GRID


def drop(cell, net, x, terminals, channel):
    """A met2 column at x from met1 terminals to the net's track, with a via1 on every terminal
    at its end nearest the track and a via2 on the track."""
    target = channel.y[net]
    ys = [target]
    for box in terminals:
        if box.height() >= 2 * 160:
            y = min(max(target, box.bottom + 160), box.top - 160)
        else:
            y = box.center().y
        y = y // GRID * GRID
        square(cell, VIA1, x, y, VIA)
        rect(cell, MET1, x - 130, y - 160, x + 130, y + 160)
        ys.append(y)
    square(cell, VIA2, x, target, 200)
    channel.touch(net, x)
    rect(cell, MET2, x - COLUMN // 2, min(ys) - 185, x + COLUMN // 2, max(ys) + 185)


def place(cell, item, x, y, mirror=False, reverse=False):
    device, terminals = item
    trans = db.Trans(2, not mirror, x, y) if reverse else db.Trans(0, mirror, x, y)
    cell.insert(db.CellInstArray(device.cell_index(), trans))
    moved = {}
    for key, value in terminals.items():
        if isinstance(value, list):
            moved[key] = [box.transformed(trans) for box in value]
        elif value is not None:
            moved[key] = value.transformed(trans)
    return moved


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
    # beside them in its own island, its two series devices in common centroid about s
    plan.band([island("squarer_top", "nfet", SQUARER, ["s", "xa", "s", "xb", "s"],
                      ["gpa", "gna", "gpb", "gnb"], "vss"),
               island("squarer_replica", "nfet", SQUARER_REPLICA, ["vctl", "sq_rep_mid", "s", "sq_rep_mid", "vctl"],
                      ["gcm"], "vss"),
               island("vcr", "nfet", VCR, ["vss", "s", "vss"], ["vctl"], "vss")], flip=True)
    plan.band([island("squarer_bottom", "nfet", SQUARER, ["s", "xb", "s", "xa", "s"],
                      ["gnb", "gpb", "gna", "gpa"], "vss"),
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
