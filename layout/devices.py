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
URPM = (79, 20)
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


# POLY RESISTORS
def serpentine(layout, name, w, l, segments, marker):
    """A poly resistor of width w and total body length l (um), as straight parallel segments joined
    head to head in li1. Magic counts each segment's length on the poly resistor marker (66/13),
    which ends at the contact slots, so the segments' markers add up to l. The implant marker
    (rpm or urpm) sets the kind. Returns the cell and its ends in nm (met1 over the two free heads)."""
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
    for layer, margin in ((PSDM, 110), (NPC, 100), (marker, 200)):
        grown = poly.enlarged(margin, margin)
        rect(cell, layer, grown.left, grown.bottom, grown.right, grown.top)

    return cell, {"ends": ends}


def res_high_po(layout, name, w, l, segments):
    return serpentine(layout, name, w, l, segments, RPM)


# res_xhigh_po takes the same slots and spacings as res_high_po, under urpm in place of rpm
def res_xhigh_po(layout, name, w, l, segments):
    return serpentine(layout, name, w, l, segments, URPM)


def substrate_tap(cell, x0, x1, y0):
    """A p tap row 0.41 um high from y0, contacted to met1."""
    tap = rect(cell, TAP, x0, y0, x1, y0 + 410)
    rect(cell, PSDM, x0 - 125, y0 - 125, x1 + 125, y0 + 535)
    mcons = contacted(cell, tap, cut_margin=120)
    return rect(cell, MET1, mcons.left - 60, y0 + 45, mcons.right + 60, y0 + 365)


# CAP_MIM_M3_1
def cap_mim(layout, name, w, l, strips=None):
    """A cap_mim_m3_1 of w by l um: capm over a met3 bottom plate that reaches out to the right,
    and via3 to a met4 top plate. With strips (um), the top plate is a met4 strip every strips um
    from the top down, each over a row of via3, joined at both sides. Returns the cell and its
    terminals in nm: top (met4), bottom (met3)."""
    cell = layout.create_cell(name)
    width, length = nm(w), nm(l)
    rect(cell, CAPM, 0, 0, width, length)
    rect(cell, MET3, -200, -200, width + 2000, length + 200)
    bottom = db.Box(width + 1340, -200, width + 2000, length + 200)
    field = db.Box(200, 200, width - 200, length - 200)
    if strips is None:
        vias = cut_array(cell, VIA3, field, 200, 200, 0, 0)
        top = rect(cell, MET4, vias.left - 100, vias.bottom - 100, vias.right + 100, vias.top + 100)
        return cell, {"top": top, "bottom": bottom}

    # Magic counts met3 to met4 overlap and fringe across the capm area, though capm lies between
    # them, so the strips cover only what their vias need.
    xs = cuts(field.left, field.right, 200, 200, 0)
    ys = cuts(field.bottom, field.top, 200, 200, 0)[::-max(1, nm(strips) // 400)]
    for y in ys:
        for x in xs:
            rect(cell, VIA3, x, y, x + 200, y + 200)
        rect(cell, MET4, xs[0] - 100, y - 100, xs[-1] + 300, y + 300)
    for x in (xs[0], xs[-1]):
        rect(cell, MET4, x - 100, ys[-1] - 100, x + 300, ys[0] + 300)
    top = db.Box(xs[0] - 100, ys[-1] - 100, xs[-1] + 300, ys[0] + 300)
    return cell, {"top": top, "bottom": bottom}


# PLACEMENT
def square(cell, layer, x, y, size):
    return rect(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def centre(box):
    return box.center().x // GRID * GRID


def column(cell, x, terminals, target, width):
    """A met2 column at x from met1 terminals to a met3 track at y = target, with a via1 on every
    terminal at its end nearest the track and a via2 on the track."""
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
    rect(cell, MET2, x - width // 2, min(ys) - 185, x + width // 2, max(ys) + 185)


def place(cell, item, x, y, mirror=False, reverse=False, upright=False):
    """An instance of a device at x, y and its terminals moved with it. upright turns it a quarter
    turn anticlockwise, so that a MOS has its gates across the row and its heads to the right."""
    device, terminals = item
    if upright:
        trans = db.Trans(1, mirror, x, y)
    else:
        trans = db.Trans(2, not mirror, x, y) if reverse else db.Trans(0, mirror, x, y)
    cell.insert(db.CellInstArray(device.cell_index(), trans))
    moved = {}
    for key, value in terminals.items():
        if isinstance(value, list):
            moved[key] = [box.transformed(trans) for box in value]
        elif value is not None:
            moved[key] = value.transformed(trans)
    return moved
