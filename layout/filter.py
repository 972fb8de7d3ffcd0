import math

import klayout.db as db

from devices import (GRID, MET1, MET2, MET3, MET4, NPC, PSDM, RES_CUT, RES_GAP, URPM, VIA2, VIA3, cap_mim, column,
                     cut_array, label, nm, place, rect, res_high_po, res_xhigh_po, square, substrate_tap)
from filter_mos import draw

# SIZES (um)
# name: width, length, segments, first end, last end. Every res_xhigh_po segment is within 5 % of
# 70.8 um, except the sense resistors' single 5 um ones.
RESISTORS = {
    "xdamping": (1, 3116, 44, "outp", "outn"),
    "xsense1p": (1, 5, 1, "sense1p", "midp"),
    "xsense2p": (1, 5, 1, "sense2p", "outp"),
    "xsense1n": (1, 5, 1, "sense1n", "midn"),
    "xsense2n": (1, 5, 1, "sense2n", "outn"),
    "xdegeneration1": (1, 1274, 18, "gm1_source_n", "gm1_source_p"),
    "xdegeneration2": (1, 1274, 18, "gm2_source_p", "gm2_source_n"),
    "xdegeneration3": (1, 1274, 18, "gm3_source_p", "gm3_source_n"),
    "xres_casc": (1, 520, 7, "ncasc", "nbias"),
    "xres_mid": (1, 340, 5, "vcmf_mid", "vcmf"),
    "xres_cm": (1, 142, 2, "vcmf_low", "vcmf"),
}
HIGH_PO = ("xres_cm_high", 0.35, 1205, 17, "vcmf_low", "vss")
DUMMY = 70.8
# name: w, l (um), top plate, bottom plate
CAPS = {
    "xcap1a": (53.5, 107, "midp", "midn"),
    "xcap1b": (53.5, 107, "midn", "midp"),
    "xcap1p": (63, 63, "midp", "vss"),
    "xcap1n": (63, 63, "midn", "vss"),
    "xcap2p": (54, 54, "outp", "vss"),
    "xcap2n": (54, 54, "outn", "vss"),
}
MIRRORED = {"xcap1a": "xcap1b", "xcap1p": "xcap1n", "xcap2p": "xcap2n"}
TOP_STRIPS = 10  # met4 pitch (um) over each top plate

# FLOORPLAN (nm)
TRACK = 400
SUPPLY_TRACK = 2000
TRACK_GAP = 400
BUS_TOP = -2000
PAD = (-1000, -400)  # met3 pad under a met2 stub, from via2 up to via3
EXTENSION = 400      # met4 below a met2 stub
COLUMN = 370
STRAP = 1500         # met4 from a cap plate up to its track
CLEAR = 300
CAP_TOP = 2500       # bus to the top of the caps, room for a strap to step aside
CAP_GAP = 1500       # capm to capm across a bottom plate's reach
AXIS_GAP = 300       # each side of the axis, between the crossed halves' bottom plates
ROW_TOP = 1500       # top of the caps to the resistor heads
TAP_GAP = 1200       # resistor implant to the substrate tap
HIGH_PO_GAP = 2000   # res_high_po poly to the res_xhigh_po row

# The bus runs from y = BUS_TOP downwards in this order. Each pair has quiet nets on both sides, so
# that its two nets couple alike, and the caps' nets lie lowest, just above vss, so that their
# straps cross no other track. The first transconductor's source nets lie apart, each between
# static nets, since their wiring loads the core's output through its input pair.
TRACKS = ["vdd", "gm1_source_p", "en", "gm1_source_n", "enb", "ibf", "control1", "control2", "ncasc",
          "gm2_source_p", "gm2_source_n", "gm3_source_p", "gm3_source_n", "nbias", "sense1p", "sense1n",
          "vcmf_mid", "sense2p", "sense2n", "vcmf", "midp", "midn", "vcmf_low", "outp", "outn", "vss"]
PAIRS = [("sense1p", "sense1n"), ("sense2p", "sense2n"), ("midp", "midn"), ("outp", "outn")]
APART = ("gm1_source_p", "gm1_source_n")  # two empty tracks' room each side
SHORT = ("ncasc", "gm1_source_p", "gm1_source_n", "gm2_source_p", "gm2_source_n", "gm3_source_p", "gm3_source_n")
LABELS = ("outp", "outn", "ibf", "en", "enb", "vdd", "vss", "midp", "midn", "sense1p", "sense1n",
          "sense2p", "sense2n", "vcmf", "vcmf_mid", "control1", "control2")

# RESISTOR ROW
# The row lies under the caps. Every res_xhigh_po segment has a slot of one pitch, numbered from the
# axis (slot k is centred k + 1/2 pitches to its right). The damping resistor is centred on the
# axis with the sense pairs mirrored beside it, and dummies fill the rest of the crossed halves'
# width, so that midp and midn cover the same devices. The other resistors stand outside them, and
# two dummies close each end. Each resistor's first end is at its left.
INNER = [("xsense1p", "xsense1n"), ("xsense2p", "xsense2n")]  # outwards from the damping resistor
LEFT = ["xdegeneration1", "xres_casc", "xres_mid", "xres_cm"]
RIGHT = ["xdegeneration2", "xdegeneration3"]
END_DUMMY = 2


def row_slots(inner):
    """First slot and segments of each resistor and dummy, the inner dummies reaching slot inner
    each side of the axis."""
    half = RESISTORS["xdamping"][2] // 2
    row = {"xdamping": (-half, 2 * half)}
    k = -half
    for left, right in INNER:
        k -= 1
        row[left] = (k, 1)
        row[right] = (-k - 1, 1)
    count = inner - (-k)
    row["dummy_inner_left"] = (k - count, count)
    row["dummy_inner_right"] = (-k, count)
    k -= count
    for name in LEFT:
        k -= RESISTORS[name][2]
        row[name] = (k, RESISTORS[name][2])
    row["dummy_left"] = (k - END_DUMMY, END_DUMMY)
    k = inner
    for name in RIGHT:
        row[name] = (k, RESISTORS[name][2])
        k += RESISTORS[name][2]
    row["dummy_right"] = (k, END_DUMMY)
    return row


def tracks(extra):
    """Track centres and widths from BUS_TOP down, with any other net of the MOS part after control2."""
    order = list(TRACKS)
    for net in extra:
        if net not in order:
            order.insert(order.index("control2") + 1, net)
    y, centre, width, previous = BUS_TOP, {}, {}, None
    for net in order:
        width[net] = SUPPLY_TRACK if net in ("vdd", "vss") else TRACK
        space = 2 * (TRACK + TRACK_GAP) if net in APART or previous in APART else 0
        centre[net] = y - space - width[net] // 2
        y -= space + width[net] + TRACK_GAP
        previous = net
    return centre, width, y + TRACK_GAP


def reach(centre, width):
    """Lowest and highest y that a net's verticals run to. Both nets of a pair run to the pair's outer
    edges, so that they carry the same length of wire."""
    low, high = {}, {}
    for net in centre:
        low[net] = centre[net] - width[net] // 2
        high[net] = centre[net] + width[net] // 2
    for first, second in PAIRS:
        for net in (first, second):
            low[net] = min(low[first], low[second])
            high[net] = max(high[first], high[second])
    return low, high


def via_row(cell, layer, box):
    cut_array(cell, layer, box, 200, 200, 60, 60)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("filter")

    # MOS PART
    stubs = draw(layout, top)
    centre, width, bus_bottom = tracks(sorted({net for net, _, _ in stubs}))
    low, high = reach(centre, width)
    stub_x = {}
    for net, layer, box in stubs:
        stub_x.setdefault(net, []).append(box.center().x)
    if "midp" in stub_x and "midn" in stub_x:
        axis = (min(stub_x["midp"]) + max(stub_x["midn"])) // 2 // GRID * GRID
    else:
        axis = top.bbox().center().x // GRID * GRID

    # STUB EXTENSIONS
    # Every stub comes down on met4, a met2 one through a met3 pad just below y = 0, so that no
    # resistor column can meet it.
    verticals = []  # (net, met4 box)
    reaches = {}  # x of every vertical on a track
    for net, layer, box in stubs:
        assert box.bottom == 0, f"{net} stub does not end on y = 0"
        x = box.center().x
        if layer == MET2:
            rect(top, MET2, box.left, PAD[0], box.right, 0)
            square(top, VIA2, x, (PAD[0] + PAD[1]) // 2 - 100, 200)
            square(top, VIA3, x, (PAD[0] + PAD[1]) // 2 - 100, 200)
            rect(top, MET3, x - 200, PAD[0], x + 200, PAD[1])
            strip = rect(top, MET4, x - EXTENSION // 2, low[net], x + EXTENSION // 2, PAD[1])
        else:
            strip = rect(top, MET4, box.left, low[net], box.right, 0)
        half = width[net] // 2
        via_row(top, VIA3, db.Box(strip.left, centre[net] - half, strip.right, centre[net] + half))
        verticals.append((net, strip))
        reaches.setdefault(net, []).extend((strip.left, strip.right))

    # CAPACITORS
    # Left of the axis xcap2p over xcap1p, then xcap1a, and their mirror images to the right. The
    # crossed halves bring their bottom plates to the axis, and every other bottom plate is vss.
    size = {name: (nm(w), nm(l)) for name, (w, l, _, _) in CAPS.items()}
    cap_top = bus_bottom - CAP_TOP
    x1a = axis - AXIS_GAP - 2000 - size["xcap1a"][0]
    x1p = x1a - CAP_GAP - 2000 - size["xcap1p"][0]
    x2p = x1p + size["xcap1p"][0] - size["xcap2p"][0]
    y2p = cap_top - size["xcap2p"][1]
    y1p = y2p - CAP_GAP - size["xcap1p"][1]
    y1a = cap_top - size["xcap1a"][1]
    plates = {}
    for left, x, y in (("xcap1a", x1a, y1a), ("xcap1p", x1p, y1p), ("xcap2p", x2p, y2p)):
        right = MIRRORED[left]
        plates[left] = place(top, cap_mim(layout, left, *CAPS[left][:2], strips=TOP_STRIPS), x, y)
        plates[right] = place(top, cap_mim(layout, right, *CAPS[right][:2], strips=TOP_STRIPS), 2 * axis - x, y,
                              reverse=True)

    def flip(box):
        return db.Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)

    # vss plates: the gap between each side's two grounded caps filled, and a met3 strap up the
    # outer edge to the vss track
    vss_bottom = centre["vss"] - width["vss"] // 2
    fill = db.Box(x2p - 200, y2p - CAP_GAP + 200, x2p + size["xcap2p"][0] + 2000, y2p - 200)
    edge = db.Box(x1p - 1200, y1p - 200, x1p - 100, vss_bottom + 500)
    for box in (fill, edge, flip(fill), flip(edge)):
        rect(top, MET3, box.left, box.bottom, box.right, box.top)

    # plates up to their tracks in met4, each strap and its mirror image at one x. A strap that would
    # meet a stub's extension in the bus steps aside just below the bus.
    def free(box, net):
        for other, strip in verticals:
            if strip.bottom < high[net] + CLEAR and strip.right + CLEAR > box.left and strip.left - CLEAR < box.right:
                return False
        return True

    jog = bus_bottom - CLEAR - STRAP // 2
    metal4 = {}
    for name, plate, lo, hi, size_x in (
            ("xcap2p", "top", None, None, STRAP),
            ("xcap1p", "top", None, x2p - 200 - CLEAR, STRAP),
            ("xcap1a", "top", None, None, STRAP),
            ("xcap1a", "bottom", None, None, plates["xcap1a"]["bottom"].width())):
        image_name = MIRRORED[name]
        net = CAPS[name][2 if plate == "top" else 3]
        image_net = CAPS[image_name][2 if plate == "top" else 3]
        area = plates[name][plate]
        lo, hi = lo or area.left, hi or area.right
        foot = min(max((lo + hi) // 2, lo + size_x // 2), hi - size_x // 2)
        for shift in range(0, 40000, 100):
            rises = [x for x in (foot + shift, foot - shift)
                     if free(db.Box(x - size_x // 2, jog, x + size_x // 2, high[net]), net)
                     and free(flip(db.Box(x - size_x // 2, jog, x + size_x // 2, high[image_net])), image_net)]
            if rises:
                break
        else:
            raise RuntimeError(f"no room for the strap of {name}")
        x = rises[0]
        boxes = [db.Box(foot - size_x // 2, area.top - 1000, foot + size_x // 2, jog + STRAP // 2),
                 db.Box(min(x, foot) - size_x // 2, jog - STRAP // 2, max(x, foot) + size_x // 2, jog + STRAP // 2)]
        rise = db.Box(x - size_x // 2, jog - STRAP // 2, x + size_x // 2, high[net])
        image_rise = flip(db.Box(x - size_x // 2, jog - STRAP // 2, x + size_x // 2, high[image_net]))
        for side, drawn in ((net, boxes + [rise]), (image_net, [flip(box) for box in boxes] + [image_rise])):
            for box in drawn:
                rect(top, MET4, box.left, box.bottom, box.right, box.top)
                metal4.setdefault(side, db.Region()).insert(box)
            half = width[side] // 2
            via_row(top, VIA3, db.Box(drawn[-1].left, centre[side] - half, drawn[-1].right, centre[side] + half))

    # the crossed halves' bottom plates under met4
    for name in ("xcap1a", "xcap1b"):
        reach_box = plates[name]["bottom"]
        via_row(top, VIA3, reach_box.enlarged(0, -200))
        rect(top, MET4, reach_box.left, reach_box.bottom, reach_box.right, reach_box.top)
        metal4.setdefault(CAPS[name][3], db.Region()).insert(reach_box)

    for net, strip in verticals:
        metal4.setdefault(net, db.Region()).insert(strip)
    names = sorted(metal4)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            clash = metal4[first].sized(CLEAR // 2) & metal4[second].sized(CLEAR // 2)
            assert clash.is_empty(), f"met4 of {first} and {second} too close at {clash.bbox()}"

    # RESISTOR ROW
    pitch = 1000 + RES_GAP
    slot = lambda k: axis + k * pitch + RES_GAP // 2  # left edge of the segment in slot k
    head = RES_CUT[1] + 80
    body = max([-(-nm(l) // (n * GRID)) * GRID for _, l, n, _, _ in RESISTORS.values()] + [nm(DUMMY)])
    origin = cap_top - ROW_TOP - head  # top of every body, heads above it
    inner = math.ceil((axis - plates["xcap1a"]["top"].left + 300) / pitch)
    row = row_slots(inner)
    ends = []
    for name, (first, segments) in row.items():
        if name.startswith("dummy"):
            w, l, start, finish = 1, DUMMY * segments, "vss", "vss"
        else:
            w, l, _, start, finish = RESISTORS[name]
        placed = place(top, res_xhigh_po(layout, name, w, l, segments), slot(first), origin, mirror=True)
        for end, net in zip(placed["ends"], (start, finish)):
            ends.append((net, end))
    row_left = slot(min(first for first, _ in row.values()))
    row_right = slot(max(first + segments for first, segments in row.values())) - RES_GAP
    row_bottom = origin - body - head

    # one implant over the row, since the short sense resistors leave notches in their own
    for layer, margin in ((PSDM, 110), (NPC, 100), (URPM, 200)):
        rect(top, layer, row_left - margin, row_bottom - margin, row_right + margin, origin + head + margin)

    # res_high_po beside the row
    name, w, l, segments, start, finish = HIGH_PO
    item = res_high_po(layout, name, w, l, segments)
    high_left = row_left - HIGH_PO_GAP - (segments - 1) * (nm(w) + RES_GAP) - nm(w)
    placed = place(top, item, high_left, origin, mirror=True)
    for end, net in zip(placed["ends"], (start, finish)):
        ends.append((net, end))

    # RESISTOR COLUMNS
    # An end at the top of the row rises from its head. An end at the bottom rises over its own
    # segment, unless that segment's top end already has a column (a single segment), in which case
    # it steps aside in met1 to the nearest slot whose top is free.
    at = lambda box: box.center().x // GRID * GRID
    top_ends = {at(end) for _, end in ends if end.center().y > origin}
    taken = {at(end) for _, end in ends}
    steps = []
    for net, end in ends:
        x, terminal = at(end), end
        if end.center().y < origin and x in top_ends:
            k = round((x - axis - pitch // 2) / pitch)
            candidates = [slot(k + step) + 500 for step in (1, -1, 2, -2, 3, -3)]
            x = next(candidate for candidate in candidates if candidate not in taken)
            y = end.center().y // GRID * GRID
            terminal = rect(top, MET1, min(at(end), x) - 130, y - 160, max(at(end), x) + 130, y + 160)
            steps.append(terminal)
            taken.add(x)
        column(top, x, [terminal], centre[net], COLUMN)
        reaches.setdefault(net, []).extend((x - COLUMN // 2, x + COLUMN // 2))
        if high[net] > centre[net] + 185:
            rect(top, MET2, x - COLUMN // 2, centre[net], x + COLUMN // 2, high[net])
    for i, step in enumerate(steps):
        assert all(not step.touches(other) for other in steps[i + 1:]), "two steps in met1 meet"

    # substrate tap under the row, tied to the vss track over two inner dummy segments
    tap_y = row_bottom - 200 - TAP_GAP - 410
    tap = substrate_tap(top, high_left - 500, row_right + 500, tap_y)
    first, segments = row["dummy_inner_left"]
    for k in (first + segments // 2, -first - segments // 2 - 1):
        x = slot(k) + 500
        assert x not in taken
        column(top, x, [tap], centre["vss"], COLUMN)

    # BUS
    # The transconductors' source tracks and ncasc run only between their own verticals, every other
    # track the whole width, so that each pair's neighbours stay alike.
    box = top.bbox()
    for net in centre:
        half = width[net] // 2
        left, right = box.left - 1000, box.right + 1000
        if net in SHORT:
            left, right = min(reaches[net]) - CLEAR, max(reaches[net]) + CLEAR
        track = rect(top, MET3, left, centre[net] - half, right, centre[net] + half)
        if net in LABELS:
            label(top, MET3, net, track)

    top.flatten(True)
    return layout


if __name__ == "__main__":
    build().write("build/gds/filter.gds")
