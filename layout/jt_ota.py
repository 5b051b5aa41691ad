import os

import klayout.db as db

# DEVICES
# As in the schematic. A unit is one drawn piece of fingers that share diffusion, and the
# pieces of a device are joined in metal, so LVS sees units x fingers parallel gates of w/(units x fingers).
# Every finger is 7 um wide or more. The kit's models are binned in W, and a finger in the
# 5 to 7 um bin carries up to twice the subthreshold current per um of one in the 7 to 100 um bin,
# which is where the schematic's devices fall.
# name, model, w, l, units, fingers per unit, drain, gate, source, bulk
DEVICES = [
    ("xbias_diode", "pfet", 50, 4, 1, 5, "ib", "ib", "vdd", "vdd"),
    *[(f"xtail{i}", "pfet", 50, 4, 1, 5, "tail", "ib", "vdd", "vdd") for i in range(1, 10)],
    ("xsource_a", "pfet_lvt", 85, 7, 2, 2, "source_a", "source_a", "tail", "tail"),
    ("xsource_b", "pfet_lvt", 85, 7, 2, 2, "source_b", "source_b", "tail", "tail"),
    ("xwell_a1", "pfet", 250, 1, 1, 10, "gate_a", "gate_a", "source_a", "inp"),
    ("xwell_a2", "pfet", 250, 1, 1, 10, "gate_a", "gate_a", "source_a", "inp"),
    ("xwell_b1", "pfet", 250, 1, 1, 10, "gate_b", "gate_b", "source_b", "inn"),
    ("xwell_b2", "pfet", 250, 1, 1, 10, "gate_b", "gate_b", "source_b", "inn"),
    ("xgate_a", "nfet_lvt", 255, 4.25, 2, 4, "gate_a", "gate_a", "vss", "vss"),
    ("xgate_b", "nfet_lvt", 255, 4.25, 2, 4, "gate_b", "gate_b", "vss", "vss"),
    *[(f"xbump_a{i}", "nfet_lvt", 255, 4.25, 2, 4, "bump_mid", "gate_a", "vss", "vss") for i in range(1, 6)],
    ("xbump_b1", "nfet_lvt", 255, 4.25, 2, 4, "tail", "gate_b", "bump_mid", "vss"),
    ("xsink_a", "nfet_lvt", 255, 4.25, 2, 4, "sink_a", "gate_a", "vss", "vss"),
    ("xcopy_b", "nfet_lvt", 255, 4.25, 2, 4, "copy_b", "gate_b", "vss", "vss"),
    ("xcascode_a", "nfet", 20, 1, 2, 1, "out", "inp", "sink_a", "vss"),
    ("xcascode_b", "nfet", 20, 1, 2, 1, "mirror", "inp", "copy_b", "vss"),
    ("xmirror_diode", "pfet", 275, 4, 2, 5, "mirror", "mirror", "vdd", "vdd"),
    ("xmirror_out", "pfet", 275, 4, 2, 5, "out", "mirror", "vdd", "vdd"),
]

# PLACEMENT
# Groups from bottom to top, each in its own p-tap ring. The lvt array is point-symmetric:
# the second row is the first reversed, so every device has its centroid at the array centre.
# The bias diode is one unit and sits mid-row, half a unit off the tails' centroid.
LVT_ROW = ["xbump_a1", "xsink_a", "xgate_a", "xbump_a2", "xbump_b1",
           "xbump_a3", "xgate_b", "xcopy_b", "xbump_a4", "xbump_a5"]
GROUPS = [
    dict(well=None, dummy=("nfet_lvt", 4, "vss"),
         rows=[["dummy", *LVT_ROW, "dummy"], ["dummy", *LVT_ROW[::-1], "dummy"]]),
    dict(well=None, dummy=("nfet", 1, "vss"),
         rows=[["dummy", "xcascode_a", "xcascode_b", "xcascode_b", "xcascode_a", "dummy"]]),
    dict(well="row", rows=[["xsource_a", "xsource_b", "xsource_b", "xsource_a"]]),
    dict(well="own", rows=[["xwell_a1", "xwell_b1", "xwell_b2", "xwell_a2"]]),
    dict(well="row", dummy=("pfet", 1, "vdd"),
         rows=[["dummy", "xmirror_diode", "xmirror_out", "xmirror_out", "xmirror_diode", "dummy"]]),
    dict(well="row", dummy=("pfet", 1, "vdd"),
         rows=[["dummy", "xtail1", "xtail2", "xtail3", "xtail4", "xbias_diode",
                "xtail5", "xtail6", "xtail7", "xtail8", "xtail9", "dummy"]]),
]
PORTS = ["vdd", "vss", "inp", "inn", "ib", "out"]

# RULES (um)
SD = 0.36            # diffusion between gates
TAP = 0.45           # tap ring width
RING_GAP = 0.6       # device or well to the next ring
WELL_OVER_TAP = 0.18
PIECE_GAP = 1.65     # room for a tap column
WELL_GAP = 2.0
ROW_GAP = 1.5        # tap columns of stacked rows meet halfway, and reach into the ring
TRACK = 0.32         # met2 track width
GATE_PITCH = 0.6
TRUNK = 0.6          # met3 trunk width
TRUNK_PITCH = 1.2

LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
              li=(67, 20), mcon=(67, 44), met1=(68, 20), via=(68, 44), met2=(69, 20),
              via2=(69, 44), met3=(70, 20), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44),
              npc=(95, 20), met3_label=(70, 5))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("jt_ota")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(x0, y0, x1, y1))


def cuts(name, size, pitch, x0, y0, x1, y1):
    """Centered array of square cuts inside the box."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(name, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# DEVICE UNIT
def mos(x0, ytop, model, wf, length, fingers, sd_nets, gate_net, gate_tracks):
    """Fingered MOSFET with its diffusion top at ytop; returns its box, columns and gate pad."""
    y0 = snap(ytop - wf)
    pitch = SD + length
    width = fingers * pitch + SD
    rect("diff", x0, y0, x0 + width, ytop)
    rect("psdm" if model.startswith("p") else "nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, ytop + 0.125)
    if model.endswith("lvt"):
        rect("lvtn", x0 - 0.18, y0 - 0.31, x0 + width + 0.18, ytop + 0.48)
    columns = []
    for i in range(fingers + 1):
        xc = x0 + i * pitch + SD / 2
        cuts("licon", 0.17, 0.34, xc - 0.085, y0 + 0.06, xc + 0.085, ytop - 0.06)
        rect("li", xc - 0.165, y0 + 0.02, xc + 0.165, ytop - 0.02)
        cuts("mcon", 0.17, 0.36, xc - 0.085, y0 + 0.1, xc + 0.085, ytop - 0.1)
        rect("met1", xc - 0.13, y0 + 0.04, xc + 0.13, ytop - 0.04)
        columns.append((sd_nets[i % 2], xc, y0 + 0.04, ytop - 0.04))
    gx0, gx1 = x0 + SD, x0 + width - SD
    for i in range(fingers):
        rect("poly", x0 + SD + i * pitch, y0 - 0.13, x0 + SD + i * pitch + length, ytop + 0.75)
    rect("poly", gx0, ytop + 0.3, gx1, ytop + 0.75)
    cuts("licon", 0.17, 0.34, gx0 + 0.1, ytop + 0.44, gx1 - 0.1, ytop + 0.61)
    rect("npc", gx0, ytop + 0.34, gx1, ytop + 0.71)
    rect("li", gx0, ytop + 0.36, gx1, ytop + 0.69)
    cuts("mcon", 0.17, 0.36, gx0 + 0.1, ytop + 0.44, gx1 - 0.1, ytop + 0.61)
    pad_top = ytop + 0.5 + GATE_PITCH * gate_tracks
    rect("met1", gx0, ytop + 0.38, gx1, pad_top)
    return (x0, y0 - 0.13, x0 + width, pad_top), columns, (gate_net, gx0, gx1)


# TAP RING
def ring(box, kind, net, targets):
    """Tap ring just outside box, contacted to met1 all round."""
    x0, y0, x1, y1 = box
    X0, Y0, X1, Y1 = x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for sx0, sy0, sx1, sy1 in [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, Y0, x0, Y1), (x1, Y0, X1, Y1)]:
        rect("tap", sx0, sy0, sx1, sy1)
        rect("li", sx0 + 0.06, sy0 + 0.06, sx1 - 0.06, sy1 - 0.06)
        rect("met1", sx0 + 0.08, sy0 + 0.08, sx1 - 0.08, sy1 - 0.08)
        rect("nsdm" if kind == "n" else "psdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cuts("licon", 0.17, 0.34, sx0 + 0.2, sy0, sx1 - 0.2, sy1)
        cuts("mcon", 0.17, 0.36, sx0 + 0.2, sy0, sx1 - 0.2, sy1)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cuts("licon", 0.17, 0.34, sx0, sy0 + 0.2, sx1, sy1 - 0.2)
        cuts("mcon", 0.17, 0.36, sx0, sy0 + 0.2, sx1, sy1 - 0.2)
    targets.append((net, (X0 + x0) / 2, Y0 + 0.08, Y1 - 0.08))
    targets.append((net, (X1 + x1) / 2, Y0 + 0.08, Y1 - 0.08))
    return (X0, Y0, X1, Y1)


def tap_column(x0, y0, y1, kind, net, targets):
    """Tap strip between two pieces, which keeps every diffusion within the latch-up distance of a tap."""
    x1 = x0 + TAP
    rect("tap", x0, y0, x1, y1)
    rect("li", x0 + 0.06, y0, x1 - 0.06, y1)
    rect("met1", x0 + 0.08, y0, x1 - 0.08, y1)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts("licon", 0.17, 0.34, x0, y0 + 0.2, x1, y1 - 0.2)
    cuts("mcon", 0.17, 0.36, x0, y0 + 0.2, x1, y1 - 0.2)
    targets.append((net, x0 + TAP / 2, y0 + 0.08, y1 - 0.08))
    return (x0, y0, x1, y1)


def well(box, net, targets):
    outer = ring(grow(box, RING_GAP), "n", net, targets)
    nwell = grow(outer, WELL_OVER_TAP)
    rect("nwell", *nwell)
    return nwell


# SCHEMATIC CHECK
root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
drawn = {d[0]: ("sky130_fd_pr__" + d[1].replace("fet", "fet_01v8"), d[2], d[3], *d[6:10]) for d in DEVICES}
schematic = {}
with open(os.path.join(root, "cells", "jt_ota.spice")) as netlist:
    for line in netlist:
        if line.startswith("x"):
            words = line.split()
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            schematic[words[0]] = (words[5], float(size["w"]), float(size["l"]), *words[1:5])
assert drawn == schematic, set(drawn.items()) ^ set(schematic.items())

# DRAWING
device = {d[0]: d for d in DEVICES}
placed = {name: 0 for name in device}
nets = sorted({n for d in DEVICES for n in d[6:10]}, key=lambda n: (n not in PORTS, n))
trunk_x = {net: 1.5 + TRUNK_PITCH * i for i, net in enumerate(nets)}
core_x0 = -1.0
x_start = trunk_x[nets[-1]] + 3.0
rows = []    # one per device row: its tracks and the shapes they can drop onto
y = 2.0

for group in GROUPS:
    content = []
    for names in group["rows"]:
        pieces = []
        for name in names:
            if name == "dummy":
                model, fingers, net = group["dummy"]
                real = device[next(n for n in names if n != "dummy")]
                wf = real[2] / (real[4] * real[5])
                pieces.append((model, wf, real[3], fingers, (net, net), net))
            else:
                _, model, w, length, units, fingers, d, g, s, b = device[name]
                placed[name] += 1
                pieces.append((model, w / (units * fingers), length, fingers, (s, d), g))
        gate_nets = sorted({p[5] for p in pieces})
        wf_max = max(p[1] for p in pieces)
        wf_min = min(p[1] for p in pieces)
        halo = RING_GAP + TAP + WELL_OVER_TAP if group["well"] else 0.0
        ytop = snap(y + halo + 0.13 + wf_max)
        x = x_start + halo
        targets, boxes, pads = [], [], []
        for index, (model, wf, length, fingers, sd_nets, gate_net) in enumerate(pieces):
            box, columns, pad = mos(x, ytop, model, snap(wf), length, fingers, sd_nets, gate_net, len(gate_nets))
            targets += columns
            pads.append(pad)
            if group["well"] == "own":
                name = names[index]
                boxes.append(well(box, device[name][9], targets))
                x = boxes[-1][2] + WELL_GAP + halo
            else:
                boxes.append(box)
                x = box[2] + PIECE_GAP
        bulk = {device[n][9] for n in names if n != "dummy"}
        assert len(bulk) == 1 or group["well"] == "own", bulk
        if group["well"] != "own":
            bottom, pad_top = min(b[1] for b in boxes), max(b[3] for b in boxes)
            for left, right in zip(boxes[:-1], boxes[1:]):
                tap_column(snap((left[2] + right[0] - TAP) / 2), bottom - ROW_GAP / 2, pad_top + ROW_GAP / 2,
                           "n" if group["well"] else "p", next(iter(bulk)), targets)
        row_box = union(boxes)
        if group["well"] == "row":
            row_box = well(union(boxes), bulk.pop(), targets)
        content.append(row_box)
        sd_zone = (ytop - wf_min + 0.3, ytop - 0.3)
        rows.append(dict(targets=targets, pads=pads, ytop=ytop, gate_nets=gate_nets, sd_zone=sd_zone))
        y = row_box[3] + ROW_GAP
    group_targets = []
    outer = ring(grow(union(content), RING_GAP), "p", "vss", group_targets)
    for row in rows[-len(group["rows"]):]:
        row["targets"] += group_targets
    y = outer[3] + 2.0

for name, spec in device.items():
    assert placed[name] == spec[4], (name, placed[name], spec[4])

# CORE RING
core = (core_x0, 0.0, max(t[1] for r in rows for t in r["targets"]) + 2.0, y - 1.0)
core_targets = []
ring(core, "p", "vss", core_targets)
core_left = core_targets[0]

# TRACKS
# Every net has a met3 trunk at the left. Each row runs a met2 track for each of its nets from
# the trunk across the row and drops a via onto every met1 column, ring side or gate pad of that
# net that the track crosses. Source and drain tracks lie where every piece of the row has
# diffusion, gate tracks over the gate pads.
# Every track runs on past its last drop to the row's far ring side. A track that ended at its
# last drop missed the gates to the right of it, and matched pieces differed in met2 over the gate.
span = {net: [] for net in nets}


def via1(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def track(net, yc, drops, row_end):
    xs = [trunk_x[net], row_end] + drops
    rect("met2", min(xs) - 0.3, yc - TRACK / 2, max(xs) + 0.3, yc + TRACK / 2)
    for x in drops:
        via1(x, yc)
    rect("via2", trunk_x[net] - 0.1, yc - 0.1, trunk_x[net] + 0.1, yc + 0.1)
    span[net].append(yc)


for row in rows:
    targets = row["targets"] + [core_left]
    row_end = max(t[1] for t in row["targets"])
    sd_nets = sorted({t[0] for t in targets if t[2] <= row["sd_zone"][0] and t[3] >= row["sd_zone"][1]})
    lo, hi = row["sd_zone"]
    step = min(2.0, (hi - lo) / max(1, len(sd_nets) - 1))
    for k, net in enumerate(sd_nets):
        yc = snap(lo + k * step)
        track(net, yc, [t[1] for t in targets if t[0] == net and t[2] + 0.16 <= yc <= t[3] - 0.16], row_end)
    for k, net in enumerate(row["gate_nets"]):
        yc = snap(row["ytop"] + 0.74 + GATE_PITCH * k)
        drops = [snap((p[1] + p[2]) / 2) for p in row["pads"] if p[0] == net]
        drops += [t[1] for t in targets if t[0] == net and t[2] + 0.16 <= yc <= t[3] - 0.16]
        track(net, yc, drops, row_end)

# TRUNKS AND LABELS
for net in nets:
    x = trunk_x[net]
    y0, y1 = min(span[net]) - 0.3, max(span[net]) + 0.3
    rect("met3", x - TRUNK / 2, y0, x + TRUNK / 2, y1)
    top.shapes(layer["met3_label"]).insert(db.DText(net, db.DTrans(x, (y0 + y1) / 2)))

os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
layout.write(os.path.join(root, "build", "gds", "jt_ota.gds"))
