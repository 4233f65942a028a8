#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# biquad_high_q.py   Drawn biquad_high_q, two OTAs and MIM array
# ------------------------------------------------------------------------------

import itertools
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from biquads import arrays  # noqa: E402

# ------------------------------------------------------------------------------
# Device groups (W and L in um)
# ------------------------------------------------------------------------------

TAIL_W,   TAIL_L,   TAIL_COUNT   = 3.0,  16.0, 2
PAIR_W,   PAIR_L,   PAIR_FINGERS = 10.0, 1.0,  12
LOAD_W,   LOAD_L                 = 1.25, 16.0
CASCODE_W, CASCODE_L             = 4.0,  2.0
MIRROR_W, MIRROR_L               = 5.0,  4.0
SWITCH_W, SWITCH_L               = 1.0,  0.5

# Unit order in each of the two pair strips, A on inn and B on inp. The second
# strip swaps the sides, so both share one centroid and have two units by a dummy.
PAIR_ORDER = "ABBABA"

# NMOS row between its dummies: L and R are the left and right loads, C copies
# L and D copies R. The right half is the left half mirrored with the sides
# swapped, and each copy stands exactly at the centroid of its own four loads.
LOAD_ORDER = "LRLRCDLRLR"

# Self-cascodes of the two copies, side by side in a strip of their own, with an
# off dummy at each end
CASCODE_ORDER = "CD"

# PMOS mirror fingers in one strip, D the flip diode and O the output
MIRROR_ORDER = "DOOD"

CELL = "biquad_high_q"
C1_UNITS, C2_UNITS, MIM_SIDE = arrays(CELL)

# ------------------------------------------------------------------------------
# Layers and drawn dimensions
# ------------------------------------------------------------------------------

NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
NPC, NSDM, PSDM, LVTN  = (95, 20), (93, 44), (94, 20), (125, 44)
LICON, LI, MCON, MET1  = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM       = (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET3: (70, 5)}

REGION      = 0.45   # source or drain length, contact centred
CUT         = 0.17   # licon and mcon
GATE_CUT    = 0.35   # poly contact above the diffusion
ENDCAP      = 0.13
DEVICE_GAP  = 0.6
GROUP_GAP   = 4.0
TAP_H       = 0.5
TAP_GAP     = 0.6
RISER       = 1.0    # tap riser beside a group
WIRE        = 0.26   # met1 verticals
TRACK       = 0.3    # met2 tracks
TRACK_PITCH = 0.7
LINK        = 0.4    # met3 columns
LINK_PITCH  = 1.0
NW_MARGIN   = 0.5

MIM_ENCL    = 0.14
COL_GAP     = 2.0
ROW_GAP     = 5.0
STRAP       = 1.0
SHIELD      = 0.8
MIM_SPACE   = 0.6
VIA3_PITCH  = 2.0
BAR         = 1.5

lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell(CELL)


def snap(value):
    return round(value * 200) / 200


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ------------------------------------------------------------------------------
# Transistor strip
# ------------------------------------------------------------------------------
# One diffusion with gates across it; regions[i] and gates[i] are net names.
# Every region and gate gets a met1 pin at its x, running up to the channel.

def strip(x, top_y, width, length, regions, gates):
    pitch = REGION + length
    x1 = x + len(regions) * REGION + len(gates) * length
    y0 = top_y - width
    rect(DIFF, x, y0, x1, top_y)
    pins = []

    cuts = max(1, int((width - 0.24 + CUT) // (2 * CUT)))
    span = cuts * 2 * CUT - CUT
    first = y0 + (width - span) / 2
    vias = max(1, int((span + 0.19) // 0.5))
    via_first = y0 + width / 2 - (vias - 1) * 0.25
    for index, net in enumerate(regions):
        cx = x + index * pitch + REGION / 2
        for cut in range(cuts):
            square(LICON, cx, first + CUT / 2 + cut * 2 * CUT, CUT)
        rect(LI, cx - CUT / 2, first - 0.08, cx + CUT / 2, first + span + 0.08)
        for via in range(vias):
            square(MCON, cx, via_first + via * 0.5, CUT)
        pins.append((net, cx, via_first - CUT / 2 - 0.06))

    for index, net in enumerate(gates):
        gx = x + REGION + index * pitch
        cx = gx + length / 2
        cy = top_y + GATE_CUT + CUT / 2
        rect(POLY, gx, y0 - ENDCAP, gx + length, cy + CUT / 2 + 0.08)
        square(LICON, cx, cy, CUT)
        square(NPC, cx, cy, CUT + 0.2)
        rect(LI, cx - 0.165, cy - 0.115, cx + 0.165, cy + 0.115)
        square(MCON, cx, cy, CUT)
        pins.append((net, cx, cy - CUT / 2 - 0.06))
    return x1, pins


def device(w, l, drain, gate, source):
    return (w, l, [drain, source], [gate])


def pair_strips(inn, inp):
    assert 2 * len(PAIR_ORDER) == PAIR_FINGERS
    strips = []
    for order in (PAIR_ORDER, PAIR_ORDER.translate(str.maketrans("AB", "BA"))):
        # an off dummy at each end, gate on the tail
        regions, gates = ["tail", "tail"], ["tail"]
        for letter in order:
            drain, gate = ("left", inn) if letter == "A" else ("right", inp)
            regions += [drain, "tail"]
            gates += [gate, gate]
        regions.append("tail")
        gates.append("tail")
        strips.append((PAIR_W, PAIR_L, regions, gates))
    return strips


def mirror_strip(out):
    # the fingers alternate in direction, so neighbours share a source or a drain
    drains = {"D": "flip", "O": out}
    regions = [drains[MIRROR_ORDER[0]]]
    for index, letter in enumerate(MIRROR_ORDER):
        regions.append("vdd" if index % 2 == 0 else drains[letter])
    return (MIRROR_W, MIRROR_L, regions, ["flip"] * len(MIRROR_ORDER))


# ------------------------------------------------------------------------------
# Device groups and rows
# ------------------------------------------------------------------------------

def group(kind, body, devices, x, top_y, lvt=False):
    pins = []
    start = x
    for w, l, regions, gates in devices:
        x, found = strip(x, top_y, w, l, regions, gates)
        pins += found
        x += DEVICE_GAP
    end = x - DEVICE_GAP
    bottom = top_y - max(d[0] for d in devices)

    # body tap strip with a riser at each end
    tap_top = bottom - TAP_GAP
    tap_bottom = tap_top - TAP_H
    rect(TAP, start, tap_bottom, end, tap_top)
    rect(NSDM if kind == "p" else PSDM, start - 0.125, tap_bottom - 0.125, end + 0.125, tap_top + 0.125)
    rect(LI, start, tap_bottom + 0.165, end, tap_top - 0.165)
    rect(MET1, start - RISER - WIRE / 2, tap_bottom + 0.1, end + RISER + WIRE / 2, tap_top - 0.1)
    position = start + 0.25
    while position + 0.25 <= end:
        square(LICON, position, (tap_top + tap_bottom) / 2, CUT)
        square(MCON, position, (tap_top + tap_bottom) / 2, CUT)
        position += 0.5
    pins.append((body, start - RISER, tap_bottom + 0.1))
    pins.append((body, end + RISER, tap_bottom + 0.1))

    # implants and wells
    rect(PSDM if kind == "p" else NSDM, start - 0.125, bottom - 0.125, end + 0.125, top_y + 0.125)
    if lvt:
        rect(LVTN, start - 0.2, bottom - 0.2, end + 0.2, top_y + 0.2)
    if kind == "p":
        rect(NWELL, start - NW_MARGIN, tap_bottom - NW_MARGIN, end + NW_MARGIN, top_y + NW_MARGIN)
    return end, pins, (start, tap_bottom)


def row(y0, x0, groups, tracks):
    """Places the groups left to right and routes every pin up to its track."""
    top_y = y0 + RISER + TAP_H + TAP_GAP + max(d[0] for g in groups for d in g[2])
    x = x0
    pins, corners = [], []
    for kind, body, devices, lvt in groups:
        x, found, corner = group(kind, body, devices, x + RISER + WIRE, top_y, lvt)
        pins += found
        corners.append(corner)
        x += GROUP_GAP
    track_y = {net: top_y + 1.2 + TRACK / 2 + index * TRACK_PITCH for index, net in enumerate(tracks)}

    spans = {}
    for net, px, py in pins:
        ty = track_y[net]
        rect(MET1, px - WIRE / 2, py, px + WIRE / 2, ty + 0.16)
        square(VIA1, px, ty, 0.15)
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))
    end_y = top_y + 1.2 + len(tracks) * TRACK_PITCH + 1.0
    return track_y, spans, end_y, corners


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------
# tail, left, right, flip and the copies' cascode nodes are the OTA's own nets and take
# its number.

LOCAL = ["tail", "left", "right", "flip", "cmidl", "cmidr"]


def ota(y0, number, inp, inn, out, tracks, first=()):
    """Draws one OTA row after the groups in first, with its channel above."""
    def net(name):
        return f"{name}{number}" if name in LOCAL else name

    units = {
        "L": device(LOAD_W, LOAD_L, "left", "left", "vss"),
        "R": device(LOAD_W, LOAD_L, "right", "right", "vss"),
        "C": device(LOAD_W, LOAD_L, "cmidl", "left", "vss"),
        "D": device(LOAD_W, LOAD_L, "cmidr", "right", "vss"),
    }
    tops = {
        "C": device(CASCODE_W, CASCODE_L, "flip", "left", "cmidl"),
        "D": device(CASCODE_W, CASCODE_L, out, "right", "cmidr"),
    }
    stub = device(CASCODE_W, CASCODE_L, "vss", "vss", "vss")
    cascodes = [stub] + [tops[letter] for letter in CASCODE_ORDER] + [stub]
    dummy = device(LOAD_W, LOAD_L, "vss", "vss", "vss")
    loads = [dummy] + [units[letter] for letter in LOAD_ORDER] + [dummy]
    tail = (TAIL_W, TAIL_L, ["tail", "vdd"] * (TAIL_COUNT // 2) + ["tail"], ["vtune"] * TAIL_COUNT)
    off = device(MIRROR_W, MIRROR_L, "vdd", "vdd", "vdd")
    groups = [
        ("n", "vss", loads, False),
        ("n", "vss", cascodes, False),
        ("p", "tail", pair_strips(inn, inp), True),
        ("p", "vdd", [tail], False),
        ("p", "vdd", [off, mirror_strip(out), off], False),
    ]

    named = list(first)
    for kind, body, devices, lvt in groups:
        devices = [(w, l, [net(n) for n in regions], [net(n) for n in gates])
                   for w, l, regions, gates in devices]
        named.append((kind, net(body), devices, lvt))
    return row(y0, ROW_X, named, [net(n) for n in tracks])


# ------------------------------------------------------------------------------
# OTA1 (integrator) and OTA2 (follower, hold switches)
# ------------------------------------------------------------------------------

# The switches sit first in the second row, so hold and run stay short and
# reach no c1 track. The vdd track keeps them off vcm, and the vss track
# keeps c1 off out in both channels.
LINKS = ["c1", "vss", "vcm", "vdd", "vtune", "in", "hold", "run"]
link_x = {net: 0.5 + index * LINK_PITCH for index, net in enumerate(LINKS)}
ROW_X = len(LINKS) * LINK_PITCH + 2.0

track1, span1, row1_end, corners1 = ota(0.0, 1, "in", "out", "c1",
                                        LOCAL + ["in", "vtune", "out", "vss", "c1", "vdd"])

switches = [
    ("n", "vss", [device(SWITCH_W, SWITCH_L, "c1", "hold", "vcm"),
                  device(SWITCH_W, SWITCH_L, "out", "hold", "vcm")], False),
    ("p", "vdd", [device(SWITCH_W, SWITCH_L, "c1", "run", "vcm"),
                  device(SWITCH_W, SWITCH_L, "out", "run", "vcm")], True),
]
track2, span2, row2_end, _ = ota(row1_end, 2, "c1", "out", "out",
                                 ["hold", "run", "vdd", "vcm"] + LOCAL + ["vtune", "c1", "vss", "out"],
                                 switches)

# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------
# Active units sit in three rows inside a ring of dummies. The grid has an odd
# count both ways, so C1 can take the centre unit and point-symmetric pairs. The
# spare positions become dummies chosen with a zero first moment about the
# centre, which leaves C2 on the same centroid as C1.

ROWS, COLS = 3, 11
col_pitch = MIM_SIDE + COL_GAP
row_pitch = MIM_SIDE + ROW_GAP
array_x = link_x["c1"] + 3.0
array_y = row2_end + 3.0
grid_cols, grid_rows = COLS + 2, ROWS + 2
sheet = (array_x, array_y,
         array_x + 2 * MIM_ENCL + grid_cols * col_pitch - COL_GAP,
         array_y + 2 * MIM_ENCL + grid_rows * row_pitch - ROW_GAP)


def unit_origin(column, line):
    return (array_x + MIM_ENCL + column * col_pitch, array_y + MIM_ENCL + line * row_pitch)


positions = [(r, c) for r in range(ROWS) for c in range(COLS)]
centre = ((ROWS - 1) // 2, (COLS - 1) // 2)
pairs = []
for r, c in positions:
    mate = (ROWS - 1 - r, COLS - 1 - c)
    if (r, c) < mate:
        pairs.append(((r, c), mate))
pairs.sort(key=lambda p: (p[0][1] * ROWS + (p[0][0] * 2) % ROWS, p[0][0]))
step = len(pairs) / max(1, C1_UNITS // 2)
c1_set = set()
for index in range(C1_UNITS // 2):
    c1_set.update(pairs[int(index * step + step / 2)])
if C1_UNITS % 2:
    c1_set.add(centre)


def distance(p):
    return (abs(p[0] - centre[0]) + abs(p[1] - centre[1]), p)


free = sorted((p for p in positions if p not in c1_set), key=distance)
spare_count = len(free) - C2_UNITS
spare = next(set(group) for group in itertools.combinations(free, spare_count)
             if sum(p[0] - centre[0] for p in group) == 0 and sum(p[1] - centre[1] for p in group) == 0)
c2_list = [p for p in free if p not in spare]

count = int((MIM_SIDE - 1.0) // VIA3_PITCH) + 1
offset = (MIM_SIDE - (count - 1) * VIA3_PITCH) / 2
reach = offset - 0.2
c1_reach, out_reach = {}, {}
for line in range(grid_rows):
    for column in range(grid_cols):
        x, y = unit_origin(column, line)
        rect(CAPM, x, y, x + MIM_SIDE, y + MIM_SIDE)
        rect(MET3, x - MIM_ENCL, y - MIM_ENCL, x + MIM_SIDE + MIM_ENCL, y + MIM_SIDE + MIM_ENCL)

        # Magic counts met4 over capm as overlap and fringe on the bottom plate,
        # which the top plate shields in silicon, so met4 is one cross of via3.
        centre_x = x + offset + (count // 2) * VIA3_PITCH
        centre_y = y + offset + (count // 2) * VIA3_PITCH
        rect(MET4, centre_x - 0.2, y + reach, centre_x + 0.2, y + MIM_SIDE - reach)
        rect(MET4, x + reach, centre_y - 0.2, x + MIM_SIDE - reach, centre_y + 0.2)
        for i in range(count):
            square(VIA3, centre_x, y + offset + i * VIA3_PITCH, 0.2)
            if i != count // 2:
                square(VIA3, x + offset + i * VIA3_PITCH, centre_y, 0.2)

        spot = (line - 1, column - 1)
        if spot in c1_set:
            rect(MET4, centre_x - 1.0, y + MIM_SIDE - reach, centre_x + 1.0, y + MIM_SIDE + MIM_SPACE + STRAP)
            c1_reach[line] = max(c1_reach.get(line, centre_x), centre_x + 1.0)
        elif spot in c2_list:
            rect(MET4, centre_x - 1.0, y - MIM_SPACE - STRAP, centre_x + 1.0, y + reach)
            out_reach[line] = min(out_reach.get(line, centre_x), centre_x - 1.0)
        else:
            # dummy, top plate to the vss bottom plate in the column gap
            side = -1 if column == grid_cols - 1 else 1
            edge = x + MIM_SIDE - reach if side > 0 else x + reach
            via_x = (x + MIM_SIDE if side > 0 else x) + side * COL_GAP / 2
            rect(MET4, min(edge, via_x + side * 0.2), centre_y - 0.7, max(edge, via_x + side * 0.2), centre_y + 0.7)
            for k in range(-1, 2):
                square(VIA3, via_x, centre_y + k * 0.4, 0.2)

# bottom plate bridges, kept out from under the straps
for line in range(grid_rows):
    for column in range(grid_cols - 1):
        x, y = unit_origin(column, line)
        centre_y = y + offset + (count // 2) * VIA3_PITCH
        rect(MET3, x + MIM_SIDE, centre_y - 1.0, x + MIM_SIDE + COL_GAP, centre_y + 1.0)
for column in (0, grid_cols - 2):
    x, y = unit_origin(column, 0)
    rect(MET3, x + MIM_SIDE, y, x + MIM_SIDE + COL_GAP, y + grid_rows * row_pitch - ROW_GAP)

# top plate straps, C1 out to the left, C2 out to the right
c1_bar = link_x["c1"]
out_bar = max(sheet[2], max(s[1] for s in list(span1.values()) + list(span2.values()))) + 3.0
link_x["out"] = out_bar
for line, reach in c1_reach.items():
    y = unit_origin(0, line)[1] + MIM_SIDE + MIM_SPACE
    rect(MET4, c1_bar - BAR / 2, y, reach, y + STRAP)
for line, reach in out_reach.items():
    y = unit_origin(0, line)[1] - MIM_SPACE - STRAP
    rect(MET4, reach, y, out_bar + BAR / 2, y + STRAP)

# vss shields between the C1 and C2 straps, on the bottom plate bars
shield_left = unit_origin(0, 0)[0] + MIM_SIDE + COL_GAP / 2
shield_right = unit_origin(grid_cols - 2, 0)[0] + MIM_SIDE + COL_GAP / 2
for line in range(1, ROWS):
    y = unit_origin(0, line + 1)[1] - ROW_GAP / 2
    rect(MET4, shield_left - 0.4, y - SHIELD / 2, shield_right + 0.4, y + SHIELD / 2)
    for x in (shield_left, shield_right):
        for k in (-1, 1):
            square(VIA3, x + k * 0.2, y, 0.2)

bar_top = unit_origin(0, grid_rows - 1)[1] - MIM_SPACE
for bar in (c1_bar, out_bar):
    rect(MET4, bar - BAR / 2, array_y, bar + BAR / 2, bar_top)
    for k in range(3):
        square(VIA3, bar, array_y + 0.5 + k * 0.4, 0.2)

# ------------------------------------------------------------------------------
# Tracks, links and ports
# ------------------------------------------------------------------------------
# A link is a met3 column joining a net's tracks in both channels; c1 and out
# run on up to their top plate bars. The bottom plate drops onto the vss track.

for track_y, spans in ((track1, span1), (track2, span2)):
    for net, y in track_y.items():
        low, high = spans.get(net, (link_x.get(net, 0), link_x.get(net, 0)))
        if net in link_x:
            low, high = min(low, link_x[net]), max(high, link_x[net])
        rect(MET2, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)

for net, x in link_x.items():
    ys = [t[net] for t in (track1, track2) if net in t]
    high = array_y + 1.6 if net in ("c1", "out") else max(ys) + 0.3
    rect(MET3, x - LINK / 2, min(ys) - 0.3, x + LINK / 2, high)
    for y in ys:
        square(VIA2, x, y, 0.2)
    if net not in ("c1", "vss"):
        label(MET3, net, x, min(ys))

drop_x = sheet[0] + 10.0
rect(MET3, drop_x - LINK / 2, track2["vss"] - 0.3, drop_x + LINK / 2, sheet[1] + 0.5)
square(VIA2, drop_x, track2["vss"], 0.2)

# the substrate port on the OTA1 load tap
tap_x, tap_y = corners1[0]
label(MET1, "vss", tap_x + 0.25, tap_y + 0.25)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

out_path = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds")
out_path.parent.mkdir(parents=True, exist_ok=True)
lib.write_gds(out_path)
x0, y0 = top.bounding_box()[0]
x1, y1 = top.bounding_box()[1]
print(f"wrote {out_path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
