import klayout.db as db

from devices import (MET1, MET3, NPC, PSDM, RES_CUT, RES_GAP, RPM, centre, column, label, nm, place, rect,
                     res_high_po, substrate_tap)

# SIZES (um)
RESISTOR = (1, 300, 5)  # 300 squares at 1 um, in five 60 um segments

# FLOORPLAN (nm)
TRACK = 400
TRACK_GAP = 400
COLUMN = 370
CHANNEL_GAP = 1000  # resistor head to the first track
TAP_GAP = 1200      # last track to the substrate tap

# The row holds every pair symmetrically about its middle, so each output's two resistors share
# one centroid. The x resistor of sp and dp stands to the left and that of sn and dn to the right,
# which gives s and d the same gain from Vx, and from Vy, under a linear gradient along the row, so
# neither input alone leaves a square term.
ROW = [("rsxp", "xp", "sp"), ("rsyn", "yn", "sn"), ("rdxp", "xp", "dp"), ("rdyp", "yp", "dn"),
       ("rdxn", "xn", "dn"), ("rdyn", "yn", "dp"), ("rsxn", "xn", "sn"), ("rsyp", "yp", "sp")]
OUTPUTS = ("sp", "sn", "dp", "dn")
INPUTS = ("xp", "xn", "yp", "yn")


def tracks(nets, top):
    """Horizontal met3 tracks from top downwards, one a net, as (net, y)."""
    ys = []
    for net in nets:
        ys.append((net, top - TRACK // 2))
        top -= TRACK + TRACK_GAP
    return ys


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sumnet")
    w, l, segments = RESISTOR
    pitch = nm(w) + RES_GAP
    segment = nm(l) // segments
    head = RES_CUT[1] + 80

    # RESISTOR ROW
    # one pitch throughout, dummies of one segment at both ends
    dummies = [place(top, res_high_po(layout, "dummy_left", w, segment / 1000, 1), 0, 0)]
    x = pitch
    ends = {}
    for name, start, finish in ROW:
        placed = place(top, res_high_po(layout, name, w, l, segments), x, 0)
        ends[name] = placed["ends"]
        x += segments * pitch
    dummies.append(place(top, res_high_po(layout, "dummy_right", w, segment / 1000, 1), x, 0))
    right = x + nm(w)

    # one implant over the row, since the resistors' own leave gaps under the rpm and psdm spacings
    for layer, margin in ((PSDM, 110), (NPC, 100), (RPM, 200)):
        rect(top, layer, -margin, -head - margin, right + margin, segment + head + margin)

    # CHANNELS
    # Outputs above the row and inputs below it, every track across the whole row, so that the four
    # outputs, and the four inputs, carry the same wiring. A vss track closes each channel at both
    # ends, since an outer track with one neighbour reads 3 fF less than an inner one.
    output_channel = ("vss",) + OUTPUTS + ("vss",)
    input_channel = ("vss",) + INPUTS + ("vss",)
    output_top = segment + head + CHANNEL_GAP + len(output_channel) * (TRACK + TRACK_GAP) - TRACK_GAP
    channel = tracks(output_channel, output_top) + tracks(input_channel, -head - CHANNEL_GAP)
    drawn, shields = {}, []
    for net, y in channel:
        track = rect(top, MET3, -500, y - TRACK // 2, right + 500, y + TRACK // 2)
        if net == "vss":
            shields.append(y)
        else:
            drawn[net] = track
    track_y = {net: y for net, y in channel if net != "vss"}
    for name, start, finish in ROW:
        first, last = ends[name]
        column(top, centre(first), [first], track_y[start], COLUMN)
        column(top, centre(last), [last], track_y[finish], COLUMN)

    # SUBSTRATE TAP
    # below the inputs, each dummy tied to it by a met1 bar down its segment, which also takes the
    # vss tracks
    tap_y = min(y for _, y in channel) - TRACK // 2 - TAP_GAP - 410
    tap = substrate_tap(top, -500, right + 500, tap_y)
    for placed in dummies:
        middle = centre(placed["ends"][0])
        bar = rect(top, MET1, middle - 200, tap.top - 100, middle + 200, output_top)
        for y in shields:
            column(top, middle, [bar], y, COLUMN)

    # LABELS
    for net in OUTPUTS + INPUTS:
        label(top, MET3, net, drawn[net])
    label(top, MET1, "vss", tap)

    top.flatten(True)
    return layout


if __name__ == "__main__":
    build().write("build/gds/sumnet.gds")
