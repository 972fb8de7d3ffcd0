import klayout.db as db

from devices import MET3, NWELL, centre, column, label, mos, place, rect

# SIZES (um)
UNIT = (2, 20)  # a finger of the reference and of its copies, two a device, which LVS merges into its 4/20

# POWER-DOWN SWITCHES
# name, kind, finger (w, l), strips (drain first), gate, bulk. A switch whose bulk is on neither
# strip gets dummies of its own, as a 0.5 um gate leaves no room for the tap's column.
SWITCHES = [
    ("xpark_ref", "nfet", (1, 0.5), ["ref", "vss"], "enb", "vss"),
    ("xsw_n", "nfet", (2, 0.5), ["ibias", "ref"], "en", "vss"),
    ("xinv_n", "nfet", (1, 0.5), ["enb", "vss"], "en", "vss"),
    ("xinv_p", "pfet", (2, 0.5), ["enb", "vdd"], "en", "vdd"),
    ("xsw_p", "pfet", (4, 0.5), ["ibias", "ref"], "enb", "vdd"),
    ("xpark_core", "pfet", (1, 0.5), ["ibc", "vdd"], "en", "vdd"),
]

# FLOORPLAN (nm)
TRACK = 400
SUPPLY_TRACK = 1000
TRACK_GAP = 400
CHANNEL_GAP = 600   # tap to the first track
CELL_GAP = 450      # implant to implant
WELL_GAP = 1500     # nfet implant to the pfets' well
COLUMN = 280        # narrow enough for three columns over a 0.5 um gate
VIA_EDGE = 125      # via1 centre from the edge of its strip, which leaves 0.14 um of met2 to the gate column
TRACKS = ("vss", "vdd", "ref", "ibc", "ibf", "filt_mid", "ibias", "en", "enb")
LABELS = ("ibias", "ibc", "ibf", "en", "enb", "vdd", "vss", "ref")

# The reference (r), the core copy (c) and the filter's series pair (a over b) stand in the order
# a r c b b c r a, so that every device has its centroid in the middle of the row, and dummies close
# it. Every finger has its own diffusion island of the same shape, since no two neighbours share a
# net.
DEVICES = {  # strips (drain first), gate, instance
    "a": (["ibf", "filt_mid"], "ref", "xmfilt_a"),
    "r": (["ref", "vss"], "ref", "xmref"),
    "c": (["ibc", "vss"], "ref", "xmcore"),
    "b": (["filt_mid", "vss"], "ref", "xmfilt_b"),
}
ORDER = "arcbbcra"


def mirror_row():
    row = [("dummy_left", "nfet", UNIT, ["vss", "vss"], "vss", "vss")]
    count = {}
    for letter in ORDER:
        strips, gate, name = DEVICES[letter]
        count[letter] = count.get(letter, 0) + 1
        row.append((f"{name}_{count[letter]}", "nfet", UNIT, strips, gate, "vss"))
    row.append(("dummy_right", "nfet", UNIT, ["vss", "vss"], "vss", "vss"))
    return row


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")

    # MIRROR ROW
    # Every unit stands upright, its strips across the row, with its gate head and tap to its right,
    # and takes four columns: drain, source, gate and bulk.
    x, drops = 0, []
    for name, kind, (w, l), strips, gate, bulk in mirror_row():
        item = mos(layout, name, kind, w, l)
        box = item[0].bbox().transformed(db.Trans(1, False, 0, 0))
        placed = place(top, item, x - box.left, -box.bottom, upright=True)
        x += box.width() + CELL_GAP

        drain, source = placed["strips"]
        drops.append((strips[0], drain.left + COLUMN, [drain]))
        drops.append((strips[1], source.right - COLUMN, [source]))
        drops.append((gate, centre(placed["gates"][0]), [placed["gates"][0]]))
        drops.append((bulk, centre(placed["bulk"]), [placed["bulk"]]))

    # SWITCHES
    wells, kind_before = [], "nfet"
    for name, kind, (w, l), strips, gate, bulk in SWITCHES:
        item = mos(layout, name, kind, w, l, dummies=bulk not in strips, dummy_l=l)
        box = item[0].bbox()
        x += WELL_GAP if kind != kind_before else 0
        placed = place(top, item, x - box.left, -box.bottom)
        if kind == "pfet":
            wells.append(item[0].bbox_per_layer(layout.layer(*NWELL)).moved(x - box.left, -box.bottom))
        x += box.width() + CELL_GAP
        kind_before = kind

        # strips at their outer edges, so a column fits over the gate between them
        left, right = placed["strips"]
        for strip, net, at in ((left, strips[0], left.left + VIA_EDGE), (right, strips[1], right.right - VIA_EDGE)):
            terminals = [strip]
            if net == bulk:
                terminals.append(placed["bulk"])
            drops.append((net, at, terminals))
        head = placed["gates"][0]
        drops.append((gate, centre(head), [head]))
        if bulk not in strips:
            drops.append((bulk, placed["spare"][0].left, [placed["bulk"]]))

    # one well over the pfets, whose bulks are all vdd
    merged = db.Box()
    for box in wells:
        merged += box
    rect(top, NWELL, merged.left, merged.bottom, merged.right, merged.top)

    # CHANNEL
    # met3 tracks below the taps, a met2 column from every terminal
    y = min(inst.bbox().bottom for inst in top.each_inst()) - CHANNEL_GAP
    track_y, width = {}, {}
    for net in TRACKS:
        width[net] = SUPPLY_TRACK if net in ("vss", "vdd") else TRACK
        track_y[net] = y - width[net] // 2
        y -= width[net] + TRACK_GAP
    reach = {}
    for net, at, terminals in drops:
        column(top, at, terminals, track_y[net], COLUMN)
        reach.setdefault(net, []).append(at)
    tracks = {}
    for net, xs in reach.items():
        half = width[net] // 2
        tracks[net] = rect(top, MET3, min(xs) - 500, track_y[net] - half, max(xs) + 500, track_y[net] + half)

    # LABELS
    for net in LABELS:
        label(top, MET3, net, tracks[net])

    top.flatten(True)
    return layout


if __name__ == "__main__":
    build().write("build/gds/bias.gds")
