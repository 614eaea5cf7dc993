# Preamplifier core layout: kit PCells and hand-placed wires. Run with `make layout`.
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "preamp.gds")
PNG = os.path.join(ROOT, "doc", "plots", "preamp_layout.png")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("preamp")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# cut size, half width of the pad below and of the pad above
CUT = {"Via1": (0.19, 0.2, 0.2), "Via2": (0.19, 0.2, 0.2), "Via3": (0.19, 0.2, 0.2), "Via4": (0.19, 0.2, 0.31),
       "TopVia1": (0.42, 0.31, 0.82), "TopVia2": (0.9, 0.95, 1.0)}


# drawing primitives
def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def wire(name, points, width=0.2):
    """Horizontal and vertical segments through points, with square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, (name, points)
        box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, lower, upper):
    x, y = snap(x, 0.01), snap(y, 0.01)
    for index in range(METALS.index(lower), METALS.index(upper)):
        size, below, above = CUT[CUTS[index]]
        box(CUTS[index], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        box(METALS[index], x - below, y - below, x + below, y + below)
        box(METALS[index + 1], x - above, y - above, x + above, y + above)


def poly_contact(x, y):
    x, y = snap(x, 0.01), snap(y, 0.01)
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def label(name, metal, x, y):
    pin = ly.layer(LAYERS[metal][0], 2)
    top.shapes(pin).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    top.shapes(pin).insert(pya.DText(name, x, y))


def tap(kind, x1, y1, x2, y2):
    """A well (n) or substrate (p) tie: Activ with a contact array under Metal1. The kit's ntap1
    also draws nBuLay, whose 3.2 um spacings we cannot afford between wells."""
    box("Activ", x1, y1, x2, y2)
    if kind == "p":
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    columns, rows = int((x2 - x1 - 0.14 + 0.18) // 0.34), int((y2 - y1 - 0.14 + 0.18) // 0.34)
    left = snap((x1 + x2) / 2 - (columns * 0.34 - 0.18) / 2)
    bottom = snap((y1 + y2) / 2 - (rows * 0.34 - 0.18) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + 0.34 * column, bottom + 0.34 * row
            box("Cont", x, y, x + 0.16, y + 0.16)
    box("Metal1", left - 0.05, bottom - 0.05, left + columns * 0.34 - 0.13, bottom + rows * 0.34 - 0.13)


class Placed:
    """A PCell instance, with its Metal1 strips and gate fingers sorted left to right."""

    def __init__(self, cell, trans):
        self.box = trans * cell.dbbox()
        self.strips = sorted((trans * s.dbbox() for s in cell.shapes(layer["Metal1"]).each()), key=lambda b: (b.left, b.bottom))
        self.gates = sorted((trans * s.dbbox() for s in cell.shapes(layer["GatPoly"]).each()), key=lambda b: (b.left, b.bottom))
        self.x = [snap(s.center().x, 0.01) for s in self.strips]


cells = {}


def device(kind, x, y, mirror=False, rotation=0, **params):
    """Place a kit PCell with its origin at (x, y), turned by rotation degrees; mirror flips it about the x axis."""
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = cells[key]
    trans = pya.DCplxTrans(1, rotation, mirror, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Placed(cell, trans)


# capacitor array
# 13 x 7 units at a 12 um pitch. The outer ring and the four inner corners are dummies on vss,
# CF sits at the centre and CI's 50 units fill the rest, so both centroids fall on unit (6, 3).
PITCH = 12.0
COLUMNS, ROWS = 13, 7


def unit_kind(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "dummy"
    if column in (1, COLUMNS - 2) and row in (1, ROWS - 2):
        return "dummy"
    return "cf" if (column, row) == (6, 3) else "ci"


for column in range(COLUMNS):
    for row in range(ROWS):
        device("cmim", column * PITCH, row * PITCH, w="10u", l="10u")

# Join neighbours of one net on Metal5 (bottom plates) and TopMetal1 (top plates). CI and CF share
# vx on Metal5, so the bottom plates of the 51 working units form one sheet inside the dummy ring.
bottom_net = {"ci": "vx", "cf": "vx", "dummy": "vss"}
for column in range(COLUMNS):
    for row in range(ROWS):
        kind, x, y = unit_kind(column, row), column * PITCH, row * PITCH
        if column + 1 < COLUMNS:
            right = unit_kind(column + 1, row)
            if bottom_net[right] == bottom_net[kind]:
                box("Metal5", x + 10.6, y - 0.6, x + PITCH - 0.6, y + 10.6)
            if right == kind != "cf":
                box("TopMetal1", x + 10.04, y - 0.04, x + PITCH - 0.04, y + 10.04)
        if row + 1 < ROWS:
            above = unit_kind(column, row + 1)
            if bottom_net[above] == bottom_net[kind]:
                box("Metal5", x - 0.6, y + 10.6, x + 10.6, y + PITCH - 0.6)
            if above == kind != "cf":
                box("TopMetal1", x - 0.04, y + 10.04, x + 10.04, y + PITCH - 0.04)

WIDTH, HEIGHT = (COLUMNS - 1) * PITCH + 10, (ROWS - 1) * PITCH + 10

# Dummy frame: Metal5 and TopMetal1 around the ring, tied together and down to the shield.
FRAME = 3.0
for name, margin in (("Metal5", 0.6), ("TopMetal1", 0.04)):
    box(name, -FRAME, -FRAME, -margin, HEIGHT + FRAME)
    box(name, WIDTH + margin, -FRAME, WIDTH + FRAME, HEIGHT + FRAME)
    box(name, -FRAME, -FRAME, WIDTH + FRAME, -margin)
    box(name, -FRAME, HEIGHT + margin, WIDTH + FRAME, HEIGHT + FRAME)
frame_points = [(-1.9, y * PITCH + 5) for y in range(ROWS)] + [(WIDTH + 1.9, y * PITCH + 5) for y in range(ROWS)] + \
               [(x * PITCH + 5, HEIGHT + 1.9) for x in range(COLUMNS)]
for x, y in frame_points:
    via(x, y, "Metal5", "TopMetal1")
    via(x, y, "Metal1", "Metal5")

# Shield: Metal1 on vss under the whole array, so no bottom plate faces the substrate. It is cut
# into strips of two units, with the slits under the gaps between plates, to stay within Slt.c.
edges = [-FRAME] + [column * PITCH + 11 for column in range(1, COLUMNS - 1, 2)] + [WIDTH + FRAME]
for left, right in zip(edges, edges[1:]):
    box("Metal1", left + (0.5 if left > 0 else 0), -FRAME, right - (0.5 if right < WIDTH else 0), HEIGHT + FRAME)
for y in (-FRAME, HEIGHT + FRAME - 1.0):
    box("Metal1", -FRAME, y, WIDTH + FRAME, y + 1.0)

# vx leaves on Metal4 from the margin of unit (6, 1), under the dummy below it.
VX_X = 6 * PITCH + 7.0
via(VX_X, PITCH - 0.3, "Metal4", "Metal5")
wire("Metal4", [(VX_X, PITCH - 0.3), (VX_X, -FRAME - 1.0)], 0.3)

# CF's top plate (vout) and CI's (elec) leave on TopMetal2.
VOUT_X = 6 * PITCH + 3.0
via(VOUT_X, 3 * PITCH + 5, "TopMetal1", "TopMetal2")
wire("TopMetal2", [(VOUT_X, 3 * PITCH + 5), (VOUT_X, -FRAME - 3.0)], 2.0)
ELEC_Y = 3 * PITCH + 5
via(PITCH + 5, ELEC_Y, "TopMetal1", "TopMetal2")
wire("TopMetal2", [(PITCH + 5, ELEC_Y), (-FRAME - 4.0, ELEC_Y)], 2.0)

# stacked arrays
def stack_block(kind, x0, y0, width, length, pattern, nets, bar, rail):
    """Rows of ng-finger devices whose fingers are in series: row kind K joins its diffusions to
    nets[K] (left to right, None for a node that stays inside the row). Every gate column is one
    poly strip on bar, and a dummy row with its own gate on rail closes the array at each end.
    Each diffusion reaches a vertical Metal2 line keyed (diffusion, net); rail has a Metal1 line
    on the left."""
    fingers = len(next(iter(nets.values()))) - 1
    finger = snap(width / fingers)
    pitch = finger + 0.6
    rows, y = [], y0
    dummy = dict(w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    mos = "nmosHV" if kind == "n" else "pmosHV"
    rows.append(("dummy", device(mos, x0, y, **dummy)))
    for name in pattern:
        y += pitch
        rows.append((name, device(mos, x0, y, **dummy)))
    top_active = y + finger
    bar_y = top_active + 0.38
    y = top_active + 1.02
    rows.append(("dummy", device(mos, x0, y, **dummy)))
    first, last = rows[0][1], rows[-1][1]
    xs, gates = first.x, first.gates

    # gate columns across the working rows, with the bar above the top one
    low = rows[1][1].gates[0].bottom
    for gate in gates:
        box("GatPoly", gate.left, low, gate.right, bar_y + 0.25)
        for step in range(int((gate.width() - 0.6) // 2) + 1):
            poly_contact(gate.left + 0.5 + 2 * step, bar_y)
    lines = {}
    for index in range(fingers + 1):
        used = dict.fromkeys(nets[name][index] for name in dict.fromkeys(pattern))
        used = [net for net in used if net is not None and not (index == 0 and net == rail)]
        for number, net in enumerate(used):
            lines[index, net] = snap(xs[index] + 0.7 + 0.6 * number, 0.01)
    bar_line = next((x for (index, net), x in lines.items() if net == bar), None)
    if bar_line is None:
        bar_line = max(lines.values()) + 0.6
    lines["bar", bar] = bar_line
    box("Metal1", gates[0].left + 0.35, bar_y - 0.15, bar_line + 0.2, bar_y + 0.15)

    # dummy gates on the rail, and the rail line down the left side
    for placed, side in ((first, -1), (last, 1)):
        edge = placed.strips[0].bottom if side < 0 else placed.strips[0].top
        line_y = edge + 0.33 * side
        for gate in placed.gates:
            box("GatPoly", gate.left, edge + 0.1 * side, gate.right, line_y + 0.15 * side)
            for step in range(int((gate.width() - 0.6) // 2) + 1):
                poly_contact(gate.left + 0.5 + 2 * step, line_y)
        for x in placed.x:
            box("Metal1", x - 0.08, edge, x + 0.08, line_y)
        box("Metal1", xs[0] - 2.0, line_y - 0.15, xs[-1] + 0.08, line_y + 0.15)
    rail_line = xs[0] - 1.0
    wire("Metal1", [(rail_line, first.strips[0].bottom - 0.33), (rail_line, last.strips[0].top + 0.33)], 0.3)

    # diffusions to their lines
    spans = {}
    for name, placed in rows[1:-1]:
        centre = snap((placed.strips[0].bottom + placed.strips[0].top) / 2, 0.01)
        for index in range(fingers + 1):
            net = nets[name][index]
            if net is None:
                box("Metal1", xs[index] - 0.1, placed.strips[index].bottom, xs[index] + 0.1, placed.strips[index].top)
                continue
            if index == 0 and net == rail:
                wire("Metal1", [(rail_line, centre), (xs[0], centre)], 0.3)
                continue
            line = lines[index, net]
            wire("Metal1", [(xs[index], centre), (line, centre)], 0.3)
            via(line, centre, "Metal1", "Metal2")
            spans.setdefault((index, net), []).append(centre)
    bar_key = next((key for key, x in lines.items() if x == bar_line and key[0] != "bar"), ("bar", bar))
    spans.setdefault(bar_key, []).append(bar_y)
    via(bar_line, bar_y, "Metal1", "Metal2")
    for key, ys in spans.items():
        if len(ys) > 1:
            wire("Metal2", [(lines[key], min(ys)), (lines[key], max(ys))], 0.3)

    outline = pya.DBox(xs[0] - 2.0, first.strips[0].bottom - 0.5, max(lines.values()) + 0.2, last.strips[0].top + 0.5)
    box("ThickGateOx", xs[0] - 0.5, first.box.bottom, xs[-1] + 0.5, last.box.top)
    return {"lines": lines, "spans": spans, "rail_x": xs[0], "right_x": xs[-1], "rail_line": rail_line, "bar_y": bar_y,
            "bottom_line": first.strips[0].bottom - 0.33, "top_line": last.strips[0].top + 0.33, "outline": outline}


# ota_fc
# current sinks and the bias leg: four devices in series in each row, rows ABBABAA-n-BABBABA
SINK = {"A": ["vss", "s3a", "s3b", "s3c", "fold_l"], "B": ["vss", "s4a", "s4b", "s4c", "fold_r"],
        "n": ["vss", None, None, None, "vbn"]}
sinks = stack_block("n", 3.0, -34.0, 3.42, 10, "ABBABAAnBABBABA", SINK, "vbn", "vss")
x = sinks["rail_x"] - 1.6
tap("p", x - 0.25, sinks["bottom_line"], x + 0.25, sinks["top_line"])
# The rows are 42 um long, and latch-up allows 20 um from any part of an N+ diffusion to a substrate
# tie, so ties also run the length of the array below and above it, each joined on Metal1 to the
# dummy gates' line on vss. They sit 0.76 um outside the thick oxide (TGO.b asks 0.27 um); the
# array is 25 um tall, so every row is within 20 um of one of them.
SINK_RIGHT = sinks["right_x"] + 0.33
for line, tie in ((sinks["bottom_line"], sinks["bottom_line"] - 1.45), (sinks["top_line"], sinks["top_line"] + 0.95)):
    tap("p", x - 0.3, tie, SINK_RIGHT, tie + 0.5)
    box("Metal1", x - 0.3, min(line, tie), SINK_RIGHT, max(line, tie + 0.5))

# input pair: 15 units of 2 x 10u/1u a side, in two rows of alternating units that share their
# sources, with a shorted dummy at each end; the rows mirror each other so the centroids match
PAIR_X, PAIR_Y = 56.0, -33.6
UPPER = PAIR_Y + 12.6
UNIT = 2.76
pair = {"fold_l": [], "fold_r": []}
for row, y in enumerate((PAIR_Y, UPPER)):
    for position in range(17):
        x = PAIR_X + UNIT * position
        unit = device("pmosHV", x, y, w="20u", l="1u", ng=2)
        side = "dummy" if position in (0, 16) else "AB"[(position - 1 + row + 1) % 2]
        left, right = unit.gates
        if row == 1:
            bar_y, contact_x = y - 0.33, left.center().x
        else:
            bar_y, contact_x = y + 10.33, right.center().x
        box("GatPoly", left.left, bar_y - 0.15, right.right, bar_y + 0.15)
        poly_contact(contact_x, bar_y)
        tap_y = y + 10.9 if row == 1 else y - 0.9
        if side == "dummy":
            # gate and drain on tail, through the source strip beside it
            source = unit.x[0] if position == 0 else unit.x[2]
            wire("Metal1", [(contact_x, bar_y), (source, bar_y)], 0.3)
            box("Metal1", source - 0.08, min(bar_y, y), source + 0.08, max(bar_y, y + 10))
            box("Metal1", unit.x[1] - 0.08, min(tap_y, y), unit.x[1] + 0.08, max(tap_y, y + 10))
        else:
            track = UPPER - 1.0 if side == "A" else UPPER - 1.6
            wire("Metal1", [(contact_x, bar_y), (contact_x, track)], 0.3)
            via(contact_x, track, "Metal1", "Metal2")
            drain = {"A": ("fold_l", y + 6.5), "B": ("fold_r", y + 3.5)}[side]
            via(unit.x[1], drain[1], "Metal1", "Metal2")
            pair[drain[0]].append(drain[1])
        for source in (unit.x[0], unit.x[2]):
            box("Metal1", source - 0.08, min(tap_y, y), source + 0.08, max(tap_y, y + 10))
PAIR_RIGHT = PAIR_X + UNIT * 17 + 0.3
for y in (PAIR_Y, UPPER):
    wire("Metal2", [(PAIR_X - 2.0, y + 6.5), (PAIR_RIGHT - 1.0, y + 6.5)], 0.4)
    wire("Metal2", [(PAIR_X - 3.0, y + 3.5), (PAIR_RIGHT - 1.0, y + 3.5)], 0.4)
for track in (UPPER - 1.0, UPPER - 1.6):
    wire("Metal2", [(PAIR_X - 1.0, track), (PAIR_RIGHT + 1.0, track)], 0.3)
for x, y in ((PAIR_X - 2.0, 6.5), (PAIR_X - 3.0, 3.5)):
    via(x, PAIR_Y + y, "Metal2", "Metal3")
    via(x, UPPER + y, "Metal2", "Metal3")
    wire("Metal3", [(x, PAIR_Y + y), (x, UPPER + y)], 0.3)

# taps on tail above and below, joined at the left end
tap("n", PAIR_X - 0.5, UPPER + 10.8, PAIR_RIGHT + 0.5, UPPER + 11.8)
tap("n", PAIR_X - 0.5, PAIR_Y - 1.8, PAIR_RIGHT + 0.5, PAIR_Y - 0.8)
wire("Metal1", [(PAIR_X - 0.35, PAIR_Y - 1.3), (PAIR_X - 0.35, UPPER + 11.3)], 0.3)
box("NWell", PAIR_X - 1.2, PAIR_Y - 2.5, PAIR_RIGHT + 1.2, UPPER + 12.5)
box("pSD", PAIR_X - 0.18, PAIR_Y - 0.4, PAIR_RIGHT + 0.18, UPPER + 10.4)
box("ThickGateOx", PAIR_X - 1.2, PAIR_Y - 2.5, PAIR_RIGHT + 1.2, UPPER + 12.5)

# PMOS load: XM7 and XM8 as two-device stacks in rows ABBA, gates on pg
LOAD = {"A": ["vdd", "p7a", "p7b"], "B": ["vdd", "p8a", "p8b"]}
load = stack_block("p", 110.0, -29.0, 4, 10, "ABBA", LOAD, "pg", "vdd")
outline = load["outline"]
for y in (load["bottom_line"] - 1.45, load["top_line"] + 0.45):
    tap("n", outline.left, y, outline.right, y + 1.0)
box("Metal1", outline.left, load["bottom_line"] - 0.95, outline.right, load["bottom_line"])
box("Metal1", outline.left, load["top_line"], outline.right, load["top_line"] + 0.95)
LOAD_BOX = pya.DBox(outline.left - 0.62, load["bottom_line"] - 2.07, outline.right + 0.62, load["top_line"] + 2.07)
box("NWell", LOAD_BOX.left, LOAD_BOX.bottom, LOAD_BOX.right, LOAD_BOX.top)
box("ThickGateOx", LOAD_BOX.left, LOAD_BOX.bottom, LOAD_BOX.right, LOAD_BOX.top)
box("pSD", load["rail_x"] - 0.33, load["bottom_line"] - 0.07, load["rail_x"] + 21.09, load["top_line"] + 0.07)

# cascode halves XM9 and XM10, each in its own well on its source
cascode = {}
for name, x, source, drain in (("XM9", 140.0, "p7b", "pg"), ("XM10", 148.5, "p8b", "out")):
    y = -27.0
    unit = device("pmosHV", x, y, w="20u", l="1u", ng=2)
    left, right = unit.gates
    box("GatPoly", left.left, y + 10.1, right.right, y + 10.48)
    poly_contact(left.center().x, y + 10.33)
    poly_contact(right.center().x, y + 10.33)
    wire("Metal1", [(left.center().x, y + 10.33), (right.center().x, y + 10.33)], 0.3)
    tap_x = x - 1.6 if name == "XM9" else x + 3.66
    tap("n", tap_x, y, tap_x + 1.0, y + 10.0)
    for strip in (unit.x[0], unit.x[2]):
        box("Metal1", strip - 0.08, y - 0.8, strip + 0.08, y)
    box("Metal1", min(tap_x, unit.x[0]), y - 0.95, max(tap_x + 1.0, unit.x[2] + 0.08), y - 0.65)
    box("Metal1", tap_x + 0.15, y - 0.95, tap_x + 0.85, y + 0.2)
    box("NWell", min(tap_x, x) - 0.62, y - 1.6, max(tap_x + 1.0, x + 3.06) + 0.62, y + 11.1)
    box("ThickGateOx", min(tap_x, x) - 0.62, y - 1.6, max(tap_x + 1.0, x + 3.06) + 0.62, y + 11.1)
    cascode[name] = unit

# tail and bias mirror: 16 fingers of 2u/4u in pairs around a shared source, dummies at the ends
# and beside the leg, tails split evenly about the reference
MIRROR_X, MIRROR_Y = 58.0, -41.0
PLAN = "XTTTTTRLXRTTTTTX"
FINGER_NET = {"T": "tail", "R": "vbp", "L": "vcn", "X": "vdd"}
TRACK = {"tail": MIRROR_Y + 0.5, "vcn": MIRROR_Y + 1.3}
mirror = {"tail": [], "vcn": [], "vbp": []}
RAIL = MIRROR_Y - 1.3
for pair_index in range(8):
    unit = device("pmosHV", MIRROR_X + 9.66 * pair_index, MIRROR_Y, w="4u", l="4u", ng=2)
    box("Metal1", unit.x[1] - 0.08, RAIL, unit.x[1] + 0.08, MIRROR_Y)
    for side in (0, 1):
        kind = PLAN[2 * pair_index + side]
        gate, strip = unit.gates[side], unit.x[2 * side]
        centre = gate.center().x
        if kind == "X":
            box("GatPoly", gate.left, MIRROR_Y - 0.48, gate.right, MIRROR_Y - 0.1)
            poly_contact(centre, MIRROR_Y - 0.33)
            box("Metal1", centre - 0.15, RAIL, centre + 0.15, MIRROR_Y - 0.33)
            box("Metal1", strip - 0.08, RAIL, strip + 0.08, MIRROR_Y)
            continue
        box("GatPoly", gate.left, MIRROR_Y + 2.1, gate.right, MIRROR_Y + 2.48)
        poly_contact(centre, MIRROR_Y + 2.33)
        net = FINGER_NET[kind]
        if kind == "R":
            box("Metal1", strip - 0.08, MIRROR_Y + 2.0, strip + 0.08, MIRROR_Y + 2.33)
        else:
            via(strip, TRACK[net], "Metal1", "Metal2")
        mirror[net].append(strip)
MIRROR_RIGHT = MIRROR_X + 9.66 * 7 + 9.06
box("Metal1", MIRROR_X + 0.3, MIRROR_Y + 2.18, MIRROR_RIGHT - 0.3, MIRROR_Y + 2.48)
wire("Metal2", [(min(mirror["tail"]), TRACK["tail"]), (max(mirror["tail"]), TRACK["tail"])], 0.4)
tap("n", MIRROR_X - 0.3, MIRROR_Y - 1.8, MIRROR_RIGHT + 0.3, MIRROR_Y - 0.8)

# enable switches beside the mirror, in its well
SWITCH_Y = MIRROR_Y
switch = {}
for name, x, width, gate_net in (("XMsw", 137.0, "2u", "en_n"), ("XMpu_bp", 140.0, "1u", "en"), ("XMpu_pg", 143.0, "1u", "en")):
    unit = device("pmosHV", x, SWITCH_Y, w=width, l="0.4u", ng=1)
    gate = unit.gates[0]
    box("GatPoly", gate.left - 0.1, gate.top - 0.05, gate.right + 0.1, SWITCH_Y + float(width[:-1]) + 0.63)
    poly_contact(gate.center().x, SWITCH_Y + float(width[:-1]) + 0.48)
    switch[name] = unit
tap("n", 136.7, MIRROR_Y - 1.8, 145.0, MIRROR_Y - 0.8)
box("NWell", MIRROR_X - 0.92, MIRROR_Y - 2.42, 145.62, MIRROR_Y + 3.02)
box("ThickGateOx", MIRROR_X - 0.92, MIRROR_Y - 2.42, 145.62, MIRROR_Y + 3.02)
box("pSD", MIRROR_X - 0.18, MIRROR_Y - 0.4, 144.26, MIRROR_Y + 2.4)

# NMOS cascodes XM5 and XM6 as 10u/1u halves in the order A B B A, dummies outside
CASC_X, CASC_Y = 3.0, -53.0
CASC_NET = {"A": ("fold_l", "pg"), "B": ("fold_r", "out")}
CASC_TRACK = {"fold_l": CASC_Y + 8.5, "fold_r": CASC_Y + 6.5, "pg": CASC_Y + 4.0, "out": CASC_Y + 1.5}
casc = {net: [] for net in CASC_TRACK}
for index, kind in enumerate("DABBAD"):
    unit = device("nmosHV", CASC_X + 2.28 * index, CASC_Y, w="10u", l="1u", ng=1)
    gate = unit.gates[0]
    if kind == "D":
        box("GatPoly", gate.left, CASC_Y - 0.48, gate.right, CASC_Y - 0.1)
        poly_contact(gate.center().x, CASC_Y - 0.33)
        for x in unit.x + [gate.center().x]:
            box("Metal1", x - 0.08, CASC_Y - 1.0, x + 0.08, min(CASC_Y, CASC_Y - 0.33 if x == gate.center().x else CASC_Y))
        continue
    box("GatPoly", gate.left, CASC_Y + 10.1, gate.right, CASC_Y + 10.48)
    poly_contact(gate.center().x, CASC_Y + 10.33)
    for strip, net in zip(unit.x, CASC_NET[kind]):
        via(strip, CASC_TRACK[net], "Metal1", "Metal2")
        casc[net].append(strip)
CASC_RIGHT = CASC_X + 2.28 * 5 + 1.68
box("Metal1", CASC_X + 2.28 + 0.34, CASC_Y + 10.18, CASC_X + 2.28 * 4 + 1.34, CASC_Y + 10.48)
for net, track in CASC_TRACK.items():
    wire("Metal2", [(CASC_X + 1.5, track), (CASC_RIGHT + 0.9, track)], 0.4)
tap("p", CASC_X - 0.3, CASC_Y - 1.8, CASC_RIGHT + 0.3, CASC_Y - 0.8)
box("ThickGateOx", CASC_X - 0.6, CASC_Y - 2.1, 18.9, -38.8)

# level shift: XRlev as 11 series segments of 35 um, across
RES_X, RES_Y, RES_PITCH = 20.0, -54.0, 1.4
segments = []
for index in range(11):
    segments.append(device("rppd", RES_X + 35.0, RES_Y + RES_PITCH * index, rotation=90, w="0.5u", l="35u", b=0))
for index in range(10):
    end = 0 if index % 2 else 1
    a, b = segments[index].strips[end], segments[index + 1].strips[end]
    box("Metal1", a.left, a.center().y, a.right, b.center().y)

# vbn pull-down beside the resistor
pull_down = device("nmosHV", 17.2, -42.0, w="1u", l="0.45u", ng=1)
tap("p", 17.0, -40.1, 18.3, -39.3)

# INIT T-switch between the array and the pair: the series pair as one two-finger device on
# vout, init_mid and vx, the shunt from init_mid to vref beside it, and a substrate tie to the shield
INIT_Y = -6.1
series = device("nmosHV", 66.0, INIT_Y, w="1.2u", l="0.45u", ng=2)
shunt = device("nmosHV", 63.5, INIT_Y, w="0.3u", l="0.45u", ng=1)
GATE_Y = INIT_Y - 0.48
for unit in (series, shunt):
    for gate in unit.gates:
        box("GatPoly", gate.left, gate.bottom + 0.05, gate.right, GATE_Y - 0.15)
    box("GatPoly", unit.gates[0].left, GATE_Y - 0.15, unit.gates[-1].right, GATE_Y + 0.15)
    poly_contact(unit.gates[0].center().x, GATE_Y)
tap("p", 60.5, INIT_Y, 61.5, INIT_Y + 0.6)
box("Metal1", 60.8, INIT_Y + 0.3, 61.2, -FRAME + 0.5)
box("ThickGateOx", 60.0, GATE_Y - 0.5, series.box.right + 0.3, INIT_Y + 1.1)

INIT_MID_Y = -3.9
for x in (shunt.x[1], series.x[1]):
    box("Metal1", x - 0.08, INIT_Y, x + 0.08, INIT_MID_Y)
    via(x, INIT_MID_Y, "Metal1", "Metal2")
wire("Metal2", [(shunt.x[1], INIT_MID_Y), (series.x[1], INIT_MID_Y)], 0.3)

# ota_fc wiring
SINK_LINES = {net: sinks["lines"][4, net] for net in ("fold_l", "fold_r", "vbn")}
CASC_END = CASC_RIGHT + 0.9

# vx: array, INIT source, inverting gates of the pair
VX_Y = -4.6
via(VX_X, VX_Y, "Metal2", "Metal4")
wire("Metal4", [(VX_X, -FRAME - 1.0), (VX_X, UPPER - 1.6)], 0.3)
via(VX_X, UPPER - 1.6, "Metal2", "Metal4")
box("Metal1", series.x[2] - 0.08, INIT_Y, series.x[2] + 0.08, VX_Y)
via(series.x[2], VX_Y, "Metal1", "Metal2")
wire("Metal2", [(series.x[2], VX_Y), (VX_X, VX_Y)], 0.3)

# vout: CF's plate, INIT drain, XM10, XM6
VOUT_Y = -5.8
via(VOUT_X, VOUT_Y, "Metal2", "TopMetal2")
via(series.x[0], VOUT_Y, "Metal1", "Metal2")
wire("Metal2", [(series.x[0], VOUT_Y), (VOUT_X, VOUT_Y)], 0.3)
OUT_X = 152.6
wire("Metal3", [(VOUT_X, VOUT_Y), (OUT_X, VOUT_Y)], 0.4)
via(OUT_X, VOUT_Y, "Metal3", "Metal4")
wire("Metal4", [(OUT_X, VOUT_Y), (OUT_X, CASC_TRACK["out"])], 0.4)
xm10 = cascode["XM10"]
via(xm10.x[1], -24.0, "Metal1", "Metal2")
wire("Metal2", [(xm10.x[1], -24.0), (OUT_X, -24.0)], 0.3)
via(OUT_X, -24.0, "Metal2", "Metal4")
via(CASC_END, CASC_TRACK["out"], "Metal2", "Metal3")
wire("Metal3", [(CASC_END, CASC_TRACK["out"]), (OUT_X, CASC_TRACK["out"])], 0.3)
via(OUT_X, CASC_TRACK["out"], "Metal3", "Metal4")

# vref: non-inverting gates and the shunt
VREF_X, VREF_Y = PAIR_RIGHT + 1.0, -7.3
via(VREF_X, UPPER - 1.0, "Metal2", "Metal3")
shunt_ref = (shunt.x[0], INIT_Y + 0.15)
via(*shunt_ref, "Metal1", "Metal3")
wire("Metal3", [(VREF_X, UPPER - 1.0), (VREF_X, VREF_Y), (shunt_ref[0], VREF_Y), shunt_ref], 0.3)

# fold_l and fold_r: pair ends, sink drains, cascode sources
for net, y_pair, y_casc in (("fold_l", UPPER + 6.5, CASC_TRACK["fold_l"]), ("fold_r", PAIR_Y + 4.5, CASC_TRACK["fold_r"])):
    x_pair = PAIR_X - 2.0 if net == "fold_l" else PAIR_X - 3.0
    line = SINK_LINES[net]
    via(line, y_pair, "Metal2", "Metal3")
    wire("Metal3", [(line, y_pair), (x_pair, y_pair)], 0.3)
    top_span = min(sinks["spans"][4, net])
    wire("Metal2", [(line, top_span), (line, y_casc)], 0.3)
    via(line, y_casc, "Metal2", "Metal3")
    via(CASC_END, y_casc, "Metal2", "Metal3")
    wire("Metal3", [(CASC_END, y_casc), (line, y_casc)], 0.3)

# tail: mirror to the pair's lower tap
TAIL_X = 80.0
via(TAIL_X, TRACK["tail"], "Metal2", "Metal4")
wire("Metal4", [(TAIL_X, TRACK["tail"]), (TAIL_X, PAIR_Y - 1.3)], 0.3)
via(TAIL_X, PAIR_Y - 1.3, "Metal1", "Metal4")

# vcn: leg drain, resistor top end, cascode gates
leg = mirror["vcn"][0]
head = segments[10].strips[1]
VCN_Y = snap(head.center().y, 0.01)
wire("Metal2", [(leg, TRACK["vcn"]), (MIRROR_X - 1.5, TRACK["vcn"])], 0.3)
via(MIRROR_X - 1.5, TRACK["vcn"], "Metal2", "Metal3")
via(head.center().x, VCN_Y, "Metal1", "Metal3")
wire("Metal3", [(MIRROR_X - 1.5, TRACK["vcn"]), (MIRROR_X - 1.5, VCN_Y), (13.0, VCN_Y), (13.0, CASC_Y + 10.33)], 0.3)
via(13.0, CASC_Y + 10.33, "Metal1", "Metal3")

# vbn: sink bar, resistor bottom end, pull-down drain
foot = segments[0].strips[0]
VBN_Y = RES_Y - 1.5
line = SINK_LINES["vbn"]
wire("Metal2", [(line, min(sinks["spans"][4, "vbn"])), (line, VBN_Y), (pull_down.x[1], VBN_Y), (pull_down.x[1], -41.5)], 0.3)
via(pull_down.x[1], -41.5, "Metal1", "Metal2")
via(foot.center().x, snap(foot.center().y, 0.01), "Metal1", "Metal2")
wire("Metal2", [(foot.center().x, snap(foot.center().y, 0.01)), (foot.center().x, VBN_Y)], 0.3)

# pg: load bar, XM9 drain and both gates, cascode drain, pull-up
xm9 = cascode["XM9"]
bar = load["lines"]["bar", "pg"]
box("Metal1", xm9.x[1] - 0.08, -17.0, xm9.x[1] + 0.08, -16.67)
wire("Metal1", [(xm9.gates[1].center().x, -16.67), (xm10.gates[0].center().x, -16.67)], 0.3)
wire("Metal2", [(bar, load["bar_y"]), (136.0, load["bar_y"]), (136.0, -16.67), (xm9.gates[0].center().x, -16.67)], 0.3)
via(xm9.gates[0].center().x, -16.67, "Metal1", "Metal2")
PG_X = 146.0
via(PG_X, -16.67, "Metal1", "Metal4")
wire("Metal4", [(PG_X, -16.67), (PG_X, CASC_TRACK["pg"])], 0.3)
via(CASC_END, CASC_TRACK["pg"], "Metal2", "Metal3")
wire("Metal3", [(CASC_END, CASC_TRACK["pg"]), (PG_X, CASC_TRACK["pg"])], 0.3)
via(PG_X, CASC_TRACK["pg"], "Metal3", "Metal4")
pull_up = switch["XMpu_pg"]
via(pull_up.x[1], SWITCH_Y + 0.5, "Metal1", "Metal2")
wire("Metal2", [(pull_up.x[1], SWITCH_Y + 0.5), (PG_X, SWITCH_Y + 0.5)], 0.3)
via(PG_X, SWITCH_Y + 0.5, "Metal2", "Metal4")

# p7b and p8b: stack ends to the cascode sources
for net, unit, y in (("p7b", xm9, -25.4), ("p8b", xm10, -21.5)):
    wire("Metal2", [(load["lines"][2, net], y), (unit.x[2], y)], 0.3)
    via(unit.x[0], y, "Metal1", "Metal2")
    via(unit.x[2], y, "Metal1", "Metal2")

# vbp: mirror bar, XMsw source, XMpu_bp drain
VBP_X = snap(MIRROR_RIGHT - 2.72, 0.01)
via(VBP_X, MIRROR_Y + 2.33, "Metal1", "Metal2")
wire("Metal2", [(VBP_X, MIRROR_Y + 2.33), (VBP_X, SWITCH_Y + 0.8), (switch["XMpu_bp"].x[1], SWITCH_Y + 0.8)], 0.3)
via(switch["XMsw"].x[0], SWITCH_Y + 0.8, "Metal1", "Metal2")
via(switch["XMpu_bp"].x[1], SWITCH_Y + 0.8, "Metal1", "Metal2")

# vdd: mirror and switch tap, pull-up sources, load taps
VDD_Y = -37.2
for name in ("XMpu_bp", "XMpu_pg"):
    unit = switch[name]
    box("Metal1", unit.x[0] - 0.08, MIRROR_Y - 1.3, unit.x[0] + 0.08, MIRROR_Y)
wire("Metal3", [(MIRROR_X + 1.0, VDD_Y), (155.0, VDD_Y)], 0.6)
for x in (MIRROR_X + 1.0, 141.6):
    wire("Metal3", [(x, VDD_Y), (x, RAIL)], 0.6)
    via(x, RAIL, "Metal1", "Metal3")
LOAD_TAP_X = load["rail_x"] + 2.0
wire("Metal3", [(LOAD_TAP_X, VDD_Y), (LOAD_TAP_X, load["bottom_line"] - 0.95)], 0.6)
via(LOAD_TAP_X, load["bottom_line"] - 0.95, "Metal1", "Metal3")

# vss: sink tap to the shield, cascode and pull-down taps down the left edge
VSS_X = 1.4
wire("Metal1", [(VSS_X, CASC_Y - 1.3), (VSS_X, -FRAME)], 0.3)
box("Metal1", VSS_X, CASC_Y - 1.45, CASC_X, CASC_Y - 1.15)
wire("Metal1", [(VSS_X, -39.7), (pull_down.x[0], -39.7)], 0.3)
box("Metal1", pull_down.x[0] - 0.08, -41.0, pull_down.x[0] + 0.08, -39.7)
for y in (sinks["bottom_line"], sinks["top_line"]):
    box("Metal1", VSS_X, y - 0.15, sinks["rail_x"], y + 0.15)

# enables
EN_N_Y = -57.0
gate = pull_down.gates[0]
EN_N_X = snap(gate.center().x - 0.5, 0.01)
box("GatPoly", EN_N_X - 0.15, gate.bottom + 0.05, gate.right, -42.33)
box("GatPoly", EN_N_X - 0.15, -42.78, gate.right, -42.33)
poly_contact(EN_N_X, -42.48)
via(EN_N_X, -42.48, "Metal1", "Metal4")
sw_gate = switch["XMsw"].gates[0].center().x
wire("Metal4", [(EN_N_X, -42.48), (EN_N_X, EN_N_Y)], 0.3)
via(EN_N_X, EN_N_Y, "Metal3", "Metal4")
wire("Metal3", [(EN_N_X, EN_N_Y), (sw_gate, EN_N_Y)], 0.3)
via(sw_gate, EN_N_Y, "Metal3", "Metal4")
wire("Metal4", [(sw_gate, EN_N_Y), (sw_gate, SWITCH_Y + 2.48)], 0.3)
via(sw_gate, SWITCH_Y + 2.48, "Metal1", "Metal4")
pu_gates = [switch[name].gates[0].center().x for name in ("XMpu_bp", "XMpu_pg")]
wire("Metal1", [(pu_gates[0], SWITCH_Y + 1.48), (pu_gates[1], SWITCH_Y + 1.48)], 0.3)

# ota_fb
# Sizes and nets come from the schematic as it stands, so a resize or a renamed net needs only a
# rerun. The arrays take their row counts from ng, with fingers of w/ng; a device that no part of
# this section places stops the script.
def ota_fb_netlist():
    sizes, nets, inside = {}, {}, False
    for line in open(os.path.join(ROOT, "circuits", "ota_fb.sp")):
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "ota_fb"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "xX" and "sg13_hv" in line:
            values = dict(word.split("=") for word in words if "=" in word)
            name = words[0].lower()
            sizes[name] = (float(values["w"][:-1]), float(values["l"][:-1]), int(values.get("ng", 1)))
            nets[name] = dict(zip("dgsb", words[1:5]), model=words[5])
    return sizes, nets


FB, FB_NET = ota_fb_netlist()
DRAWN = ["xbias_diode", "xtail_fast", "xtail_slow", "xdegen_p", "xdegen_n", "xinput_p", "xinput_n", "xdiode_p", "xdiode_n",
         "xmirror_1", "xmirror_2", "xsplit_ref", "xsplit_out", "xsource_diode", "xsource_out", "xsource_replica",
         "xsource_match", "xlag"]
missing = [name for name in DRAWN if name not in FB]
assert not missing, f"circuits/ota_fb.sp lacks {missing}, which this section draws as arrays; redraw it for the new circuit"
placed_fb = set()


def net_of(name, terminal):
    placed_fb.add(name)
    return FB_NET[name][terminal]


def finger(name):
    w, l, ng = FB[name]
    return w / ng, l, ng


def spread(counts):
    """Kinds spread evenly and symmetrically along one line, the most numerous filling the gaps."""
    total = sum(counts.values())
    order = sorted(counts, key=lambda kind: counts[kind])
    sequence = [None] * total
    for kind in order[:-1]:
        for index in range(counts[kind]):
            place = round((index + 0.5) * total / counts[kind] - 0.5)
            while sequence[place] is not None:
                place += 1 if place < total / 2 else -1
            sequence[place] = kind
    return "".join(kind or order[-1] for kind in sequence)


CHAIN_NAMES = sorted((name for name in FB if name.startswith("xsink_") and name[6:].isdigit()), key=lambda name: int(name[6:]))
CHAIN_NODES = [FB_NET[CHAIN_NAMES[0]]["s"]] + [FB_NET[name]["d"] for name in CHAIN_NAMES]
INNER = set(CHAIN_NODES[1:-1]) | {FB_NET["xmirror_1"]["d"]}

# bus of horizontal Metal3 tracks between the upper and lower rows of ota_fb
# vx (the output) gets no track, see below.
BUS_NETS = list(dict.fromkeys(net for name in FB_NET for net in FB_NET[name].values() if net not in INNER | {FB_NET["xsplit_out"]["s"]}))
BUS_NETS += [net for net in ("fast",) if net not in BUS_NETS]
BUS_TOP = -92.5
TRACK_Y = {net: snap(BUS_TOP - 0.5 - 0.7 * index, 0.01) for index, net in enumerate(BUS_NETS)}
BUS_BOTTOM = TRACK_Y[BUS_NETS[-1]] - 0.5
bus_x = {net: [] for net in BUS_NETS}
risers = []


def to_bus(x, y, net, metal="Metal2", rising=False):
    """A drop from (x, y) to the net's track: Metal2 from above the bus, Metal4 from below it, so
    drops from the two sides never meet."""
    x = snap(x, 0.01)
    riser = "Metal4" if rising else "Metal2"
    if metal != riser:
        via(x, y, metal, riser)
    wire(riser, [(x, y), (x, TRACK_Y[net])], 0.3)
    if rising:
        risers.append(x)
    via(x, TRACK_Y[net], *sorted(("Metal3", riser), key=METALS.index))
    bus_x[net].append(x)


def single(kind, x, y, name, rail):
    """One small device whose gate contact sits above it; source and drain leave on tabs either side.
    A source on rail runs down to the tap row instead."""
    w, l, ng = FB[name]
    unit = device("nmosHV" if kind == "n" else "pmosHV", x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    gate = unit.gates[0]
    contact_y = snap(y + max(w, 0.3) + 0.48, 0.01)
    box("GatPoly", gate.left, gate.top - 0.05, gate.right, contact_y + 0.15)
    poly_contact(gate.center().x, contact_y)
    centre = snap((unit.strips[0].bottom + unit.strips[0].top) / 2, 0.01)
    ends = {"g": (gate.center().x, contact_y)}
    wire("Metal1", [(unit.x[1], centre), (unit.x[1] + 0.6, centre)], 0.3)
    ends["d"] = (unit.x[1] + 0.6, centre)
    if net_of(name, "s") == rail:
        box("Metal1", unit.x[0] - 0.08, y - 1.3, unit.x[0] + 0.08, y)
    else:
        wire("Metal1", [(unit.x[0], centre), (unit.x[0] - 0.6, centre)], 0.3)
        ends["s"] = (unit.x[0] - 0.6, centre)
    for end, point in ends.items():
        to_bus(*point, net_of(name, end), "Metal1", rising=True)
    return unit


def drops(block, keys):
    for key in keys:
        to_bus(block["lines"][key], min(block["spans"][key]), key[1])


def n_taps(block):
    """Substrate tie beside an NMOS array, on the rail."""
    x = block["rail_x"] - 1.6
    tap("p", x - 0.25, block["bottom_line"], x + 0.25, block["top_line"])
    to_bus(block["rail_line"], block["bottom_line"], "vss", "Metal1")


def p_taps(block):
    """Well ties above and below a PMOS array, on the rail."""
    outline = block["outline"]
    for y in (block["bottom_line"] - 1.45, block["top_line"] + 0.45):
        tap("n", outline.left, y, outline.right, y + 1.0)
    box("Metal1", outline.left, block["bottom_line"] - 0.95, outline.right, block["bottom_line"])
    box("Metal1", outline.left, block["top_line"], outline.right, block["top_line"] + 0.95)
    to_bus(outline.left + 0.5, block["bottom_line"] - 0.95, "vdd", "Metal1")


BLOCK_Y = -89.0

# diode and fast tail: fingers of the diode and of the fast tail in two stacks, rows spread
bias_w, bias_l, bias_ng = finger("xbias_diode")
fast_w, fast_l, fast_ng = finger("xtail_fast")
assert (fast_w, fast_l) == (bias_w, bias_l)
TAIL_ROWS = {"A": [net_of("xbias_diode", "s"), net_of("xbias_diode", "d")], "B": [net_of("xtail_fast", "s"), net_of("xtail_fast", "d")]}
BIAS = net_of("xbias_diode", "g")
tails = []
for index, x in enumerate((4.0, 10.5)):
    counts = {"A": bias_ng // 2 + (bias_ng % 2) * (1 - index), "B": fast_ng // 2 + (fast_ng % 2) * (1 - index)}
    block = stack_block("p", x, BLOCK_Y, bias_w, bias_l, spread(counts), TAIL_ROWS, BIAS, "vdd")
    drops(block, [(0, TAIL_ROWS["B"][0]), (1, TAIL_ROWS["A"][1]), (1, TAIL_ROWS["B"][1])])
    p_taps(block)
    tails.append(block)

# slow tail beside them, in the same well
w, l, ng = FB["xtail_slow"]
slow = device("pmosHV", 19.5, BLOCK_Y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
gate = slow.gates[0]
box("GatPoly", gate.left, gate.top - 0.05, gate.left + 0.6, gate.top + 0.45)
poly_contact(gate.left + 0.3, gate.top + 0.3)
wire("Metal1", [(gate.left + 0.3, gate.top + 0.3), (18.6, gate.top + 0.3)], 0.3)
to_bus(18.6, gate.top + 0.3, net_of("xtail_slow", "g"), "Metal1")
assert net_of("xtail_slow", "s") == "vdd"
box("Metal1", slow.x[0] - 0.08, BLOCK_Y - 1.3, slow.x[0] + 0.08, BLOCK_Y)
wire("Metal1", [(slow.x[1], BLOCK_Y + w / 2), (slow.x[1] + 0.6, BLOCK_Y + w / 2)], 0.3)
to_bus(slow.x[1] + 0.6, BLOCK_Y + w / 2, net_of("xtail_slow", "d"), "Metal1")
tail_top = max(block["top_line"] for block in tails)
tap("n", 19.2, BLOCK_Y - 1.78, 30.3, BLOCK_Y - 0.78)
box("NWell", 1.38, BLOCK_Y - 2.4, 31.0, tail_top + 2.07)
box("ThickGateOx", 1.38, BLOCK_Y - 2.4, 31.0, tail_top + 2.07)
box("pSD", 3.8, BLOCK_Y - 0.4, 30.36, tail_top)
to_bus(21.0, BLOCK_Y - 1.28, "vdd", "Metal1")

# degenerated pair: the degeneration halves interdigitated in the tail well (dummies at the
# ends), each input device in its own well on its source
degen_w, degen_l, degen_ng = finger("xdegen_p")
TAIL = net_of("xdegen_p", "s")
assert net_of("xdegen_n", "s") == TAIL and net_of("xdegen_p", "g") == net_of("xdegen_p", "d")
DEGEN_X = 44.0
assert FB["xdegen_n"] == FB["xdegen_p"]
half = ("PN" * degen_ng)[:degen_ng // 2]
DEGEN_PLAN = "X" + half + half[::-1] + "X"
degen = {"P": [], "N": []}
bar_y = BLOCK_Y + degen_w + 0.33
for position, kind in enumerate(DEGEN_PLAN):
    x = DEGEN_X + 2 * (degen_l + 0.38) * position
    unit = device("pmosHV", x, BLOCK_Y, w=f"{2 * degen_w:g}u", l=f"{degen_l:g}u", ng=2)
    left, right = unit.gates
    box("GatPoly", left.left, bar_y - 0.15, right.right, bar_y + 0.15)
    poly_contact(left.center().x, bar_y)
    poly_contact(right.center().x, bar_y)
    wire("Metal1", [(left.center().x, bar_y), (right.center().x, bar_y)], 0.3)
    drain_top = bar_y if kind != "X" else BLOCK_Y + degen_w
    box("Metal1", unit.x[1] - 0.08, BLOCK_Y if kind != "X" else BLOCK_Y - 1.3, unit.x[1] + 0.08, drain_top)
    if kind == "X":
        source = unit.x[0] if position == 0 else unit.x[2]
        box("Metal1", source - 0.08, BLOCK_Y, source + 0.08, bar_y + 0.15)
        wire("Metal1", [(source, bar_y), (left.center().x if position == 0 else right.center().x, bar_y)], 0.3)
    else:
        degen[kind].append(unit)
    for source in (unit.x[0], unit.x[2]):
        box("Metal1", source - 0.08, BLOCK_Y - 1.3, source + 0.08, BLOCK_Y)
DEGEN_RIGHT = DEGEN_X + 2 * (degen_l + 0.38) * len(DEGEN_PLAN) + 0.3
SRC_P_Y = BLOCK_Y + degen_w + 0.9
for unit in degen["P"]:
    via(unit.gates[0].center().x, bar_y, "Metal1", "Metal2")
    wire("Metal2", [(unit.gates[0].center().x, bar_y), (unit.gates[0].center().x, SRC_P_Y)], 0.3)
wire("Metal2", [(DEGEN_X - 0.8, SRC_P_Y), (max(u.gates[0].center().x for u in degen["P"]), SRC_P_Y)], 0.3)
wire("Metal2", [(DEGEN_X - 0.8, SRC_P_Y), (DEGEN_X - 0.8, BLOCK_Y - 0.5)], 0.3)
to_bus(DEGEN_X - 0.8, BLOCK_Y - 0.5, net_of("xdegen_p", "d"))
for unit in degen["N"]:
    to_bus(unit.gates[0].center().x, bar_y, net_of("xdegen_n", "d"), "Metal1")
tap("n", DEGEN_X - 0.5, BLOCK_Y - 1.8, DEGEN_RIGHT + 0.5, BLOCK_Y - 0.8)
to_bus(DEGEN_X + 1.0, BLOCK_Y - 1.3, TAIL, "Metal1")
box("NWell", DEGEN_X - 1.12, BLOCK_Y - 2.42, DEGEN_RIGHT + 1.12, BLOCK_Y + degen_w + 1.3)
box("ThickGateOx", DEGEN_X - 1.12, BLOCK_Y - 2.42, DEGEN_RIGHT + 1.12, BLOCK_Y + degen_w + 1.3)
box("pSD", DEGEN_X - 0.18, BLOCK_Y - 0.4, DEGEN_RIGHT + 0.18, BLOCK_Y + degen_w + 0.4)

for name, x in (("xinput_p", DEGEN_X - 10.0), ("xinput_n", DEGEN_RIGHT + 4.4)):
    w, l, ng = FB[name]
    source, drain = net_of(name, "s"), net_of(name, "d")
    assert net_of(name, "b") == source
    unit = device("pmosHV", x, BLOCK_Y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    gate_y = BLOCK_Y + w / ng + 0.33
    box("GatPoly", unit.gates[0].left, gate_y - 0.15, unit.gates[-1].right, gate_y + 0.15)
    for gate in unit.gates:
        poly_contact(gate.center().x, gate_y)
    right = unit.box.right - 0.62
    wire("Metal1", [(x - 0.6, gate_y), (unit.gates[-1].center().x, gate_y)], 0.3)
    to_bus(x - 0.6, gate_y, net_of(name, "g"), "Metal1")
    drain_y = BLOCK_Y + w / ng / 2
    for strip in unit.x[1::2]:
        via(strip, drain_y, "Metal1", "Metal2")
    wire("Metal2", [(unit.x[1], drain_y), (right + 0.6, drain_y)], 0.3)
    to_bus(right + 0.6, drain_y, drain)
    for strip in unit.x[0::2]:
        box("Metal1", strip - 0.08, BLOCK_Y - 1.3, strip + 0.08, BLOCK_Y)
    tap("n", x - 0.3, BLOCK_Y - 1.8, right + 0.3, BLOCK_Y - 0.8)
    to_bus(unit.x[-1], BLOCK_Y - 1.3, source, "Metal1")
    box("NWell", x - 0.92, BLOCK_Y - 2.42, right + 0.92, gate_y + 0.8)
    box("ThickGateOx", x - 0.92, BLOCK_Y - 2.42, right + 0.92, gate_y + 0.8)

# diode_p with the sink chain: two-finger rows, the chain folded into rows in the middle
dp_w, dp_l, dp_ng = finger("xdiode_p")
DIODE_P = net_of("xdiode_p", "d")
CHAIN = {"D": [net_of("xdiode_p", "s"), DIODE_P, net_of("xdiode_p", "s")]}
for row in range(len(CHAIN_NAMES) // 2):
    first, middle, last = CHAIN_NODES[2 * row:2 * row + 3]
    CHAIN[str(row)] = [last, None, first] if row % 2 else [first, None, last]
    for name in CHAIN_NAMES[2 * row:2 * row + 2]:
        assert net_of(name, "g") == DIODE_P and FB[name][:2] == (dp_w, dp_l)
half = "D" * (dp_ng // 4)
chain_rows = "".join(str(row) for row in range(len(CHAIN_NAMES) // 2))
sink_block = stack_block("n", 80.0, BLOCK_Y, 2 * dp_w, dp_l, half + chain_rows + half, CHAIN, DIODE_P, "vss")
# The chain's top end is vx. It must sit on the right of the last row, where its line runs clear of
# the gates, so an odd number of chain rows needs this section redrawn.
VX_NET = CHAIN_NODES[-1]
assert (len(CHAIN_NAMES) // 2 - 1) % 2 == 0, "the sink chain would end on the left, over the gates"
drops(sink_block, sorted({(0, CHAIN_NODES[0]), (1, DIODE_P), (2, "vss")}, key=str))

# diode_n with the two-device mirror stack, rows alternating
dn_w, dn_l, dn_ng = finger("xdiode_n")
DIODE_N = net_of("xdiode_n", "d")
MIRROR = {"D": ["vss", DIODE_N, "vss"], "M": [net_of("xmirror_1", "s"), net_of("xmirror_1", "d"), net_of("xmirror_2", "d")]}
assert net_of("xmirror_2", "s") == MIRROR["M"][1] and FB["xmirror_1"][2] == FB["xmirror_2"][2]
mirror_block = stack_block("n", 104.0, BLOCK_Y, 2 * dn_w, dn_l, spread({"D": dn_ng // 2, "M": FB["xmirror_1"][2]}), MIRROR, DIODE_N, "vss")
drops(mirror_block, [(1, DIODE_N), (2, "vss"), (2, MIRROR["M"][2])])

# splitter: xsplit_out's finger in the middle of xsplit_ref's
sp_w, sp_l, sp_ng = finger("xsplit_ref")
SPLIT_NET, REF, OUT = net_of("xsplit_ref", "d"), net_of("xsplit_ref", "s"), net_of("xsplit_out", "s")
# xsplit_out takes the right finger of its row, so that its line on vx runs beside the inn line and
# not over the gates on split.
assert OUT == VX_NET
SPLIT = {"R": [REF, SPLIT_NET, REF], "S": [REF, SPLIT_NET, OUT]}
rows = (sp_ng + 1) // 2
split_block = stack_block("n", 92.0, BLOCK_Y, 2 * sp_w, sp_l, "R" * (rows // 2) + "S" + "R" * (rows - rows // 2 - 1), SPLIT, SPLIT_NET, "vss")
drops(split_block, [(0, REF), (1, SPLIT_NET), (2, REF)])
for block in (sink_block, mirror_block, split_block):
    n_taps(block)

# vx: the two output devices join the drop from the array above the blocks, never through the bus
# Every bus track and control line swings at the fast and hold edges, and 0.1 fC on vx is 1 mV at
# VOUT, so vx leaves both arrays upwards and crosses the splitter on Metal4 over a Metal3 sheet on vss.
VX_JOIN_Y = -71.0
vx_ends = [(sink_block["lines"][2, VX_NET], min(sink_block["spans"][2, VX_NET])),
           (split_block["lines"][2, VX_NET], min(split_block["spans"][2, VX_NET]))]
for x, y in vx_ends:
    assert y < VX_JOIN_Y - 1.0
    wire("Metal2", [(x, y), (x, VX_JOIN_Y)], 0.3)
    via(x, VX_JOIN_Y, "Metal2", "Metal4")
wire("Metal4", [(VX_X, VX_JOIN_Y), (vx_ends[-1][0], VX_JOIN_Y)], 0.3)
guard = split_block["outline"]
box("Metal3", guard.left - 0.5, VX_JOIN_Y - 0.7, vx_ends[-1][0] - 0.45, VX_JOIN_Y + 0.7)
via(split_block["rail_line"], VX_JOIN_Y, "Metal1", "Metal3")

# PMOS source side: stacks on source_diode and on source_replica, in one well
sd_w, sd_l, sd_ng = finger("xsource_diode")
SOURCE = {"A": [net_of("xsource_diode", "s"), net_of("xsource_diode", "d")], "B": [net_of("xsource_out", "s"), net_of("xsource_out", "d")]}
REPLICA = {"A": [net_of("xsource_replica", "s"), net_of("xsource_replica", "d")], "B": [net_of("xsource_match", "s"), net_of("xsource_match", "d")]}
plan = spread({"A": sd_ng, "B": FB["xsource_out"][2]})
source_block = stack_block("p", 116.0, BLOCK_Y, sd_w, sd_l, plan, SOURCE, net_of("xsource_diode", "g"), "vdd")
replica_block = stack_block("p", 124.0, BLOCK_Y, sd_w, sd_l, plan, REPLICA, net_of("xsource_replica", "g"), "vdd")
drops(source_block, [(0, SOURCE["B"][0]), (1, SOURCE["A"][1]), (1, SOURCE["B"][1])])
drops(replica_block, [(0, REPLICA["A"][0]), (0, REPLICA["B"][0]), (1, REPLICA["A"][1]), (1, REPLICA["B"][1])])
for block in (source_block, replica_block):
    p_taps(block)
    box("pSD", block["rail_x"] - 0.33, block["bottom_line"] - 0.07, block["rail_x"] + 2 * sd_l + 1.0, block["top_line"] + 0.07)
left, right = source_block["outline"], replica_block["outline"]
box("NWell", left.left - 0.62, source_block["bottom_line"] - 2.07, right.right + 0.62, source_block["top_line"] + 2.07)
box("ThickGateOx", left.left - 0.62, source_block["bottom_line"] - 2.07, right.right + 0.62, source_block["top_line"] + 2.07)

# small devices under the bus: PMOS on the left in one well, NMOS on the right
ROW_Y = BUS_BOTTOM - 4.0
small = [name for name in FB if name not in placed_fb and name != "xlag" and FB[name][2] == 1]
P_SMALL = [name for name in small if FB_NET[name]["model"] == "sg13_hv_pmos"]
N_SMALL = [name for name in small if name not in P_SMALL]
x = 4.0
for name in P_SMALL:
    single("p", x, ROW_Y, name, "vdd")
    x += FB[name][1] + 3.2
P_RIGHT = x - 2.0
tap("n", 3.0, ROW_Y - 1.8, P_RIGHT, ROW_Y - 0.8)
to_bus(3.5, ROW_Y - 1.3, "vdd", "Metal1", rising=True)
box("NWell", 2.38, ROW_Y - 2.42, P_RIGHT + 0.62, ROW_Y + 3.4)
box("ThickGateOx", 2.38, ROW_Y - 2.42, P_RIGHT + 0.62, ROW_Y + 3.4)
box("pSD", 3.8, ROW_Y - 0.4, P_RIGHT - 0.3, ROW_Y + 2.4)
x = P_RIGHT + 6.0
N_LEFT = x
# The row passes under the Metal4 drop on vref, so a device whose tabs would rise near it moves past it.
for name in N_SMALL:
    span = (x - 1.0, x + FB[name][1] + 1.6)
    for drop in (VREF_X, OUT_X):
        if span[0] - 0.8 < drop < span[1] + 0.8:
            x = snap(drop + 1.8, 0.01)
    single("n", x, ROW_Y, name, "vss")
    x += FB[name][1] + 3.2
N_RIGHT = x - 2.0
tap("p", N_LEFT - 1.0, ROW_Y - 1.8, N_RIGHT, ROW_Y - 0.8)
to_bus(N_LEFT - 0.5, ROW_Y - 1.3, "vss", "Metal1", rising=True)
box("ThickGateOx", N_LEFT - 1.3, ROW_Y - 2.1, N_RIGHT + 0.3, ROW_Y + 3.1)

# xlag, a gate capacitor, in two halves under the rows of small devices
# Its risers cross those rows on Metal4, so each takes a place clear of every other drop to the bus
# and of the drops on vref and vout.
def clear_of_risers(low, high):
    candidates = [snap(low + 0.1 * step, 0.01) for step in range(int((high - low) / 0.1) + 1)]
    taken = risers + [VREF_X, OUT_X] + [x for xs in bus_x.values() for x in xs]
    free = [x for x in candidates if all(abs(x - other) > 1.0 for other in taken)]
    assert free, f"no place for a riser from {low} to {high}"
    return free[-1]


w, l, ng = FB["xlag"]
assert net_of("xlag", "d") == net_of("xlag", "s") == "vss"
LAG_Y = snap(ROW_Y - 5.0 - w / ng, 0.01)
x = 4.0
for fingers in (ng - ng // 2, ng // 2):
    unit = device("nmosHV", x, LAG_Y, w=f"{w / ng * fingers:g}u", l=f"{l:g}u", ng=fingers)
    lag_bar = snap(unit.gates[0].top + 0.15, 0.01)
    box("GatPoly", unit.gates[0].left, unit.gates[0].top - 0.05, unit.gates[-1].right, lag_bar + 0.15)
    for gate in unit.gates:
        poly_contact(gate.center().x, lag_bar)
    wire("Metal1", [(unit.gates[0].center().x, lag_bar), (unit.gates[-1].center().x, lag_bar)], 0.3)
    rise = clear_of_risers(unit.gates[0].center().x, unit.gates[-1].center().x)
    to_bus(rise, lag_bar, net_of("xlag", "g"), "Metal1", rising=True)
    for strip in unit.x:
        box("Metal1", strip - 0.08, LAG_Y - 1.3, strip + 0.08, LAG_Y)
    tap("p", x - 0.3, LAG_Y - 1.8, unit.box.right, LAG_Y - 0.8)
    to_bus(clear_of_risers(x, unit.box.right - 0.5), LAG_Y - 1.3, "vss", "Metal1", rising=True)
    box("ThickGateOx", x - 0.6, LAG_Y - 2.1, unit.box.right + 0.3, lag_bar + 0.6)
    x = unit.box.right + 3.0
unplaced = set(FB) - placed_fb
assert not unplaced, f"ota_fb devices with no place in the layout: {sorted(unplaced)}"

# the bus, and its ties to ota_fc, the array and the ports
FB_PORTS = {"ibias": "ib_fb", "en": "en_fb", "en_n": "en_fb_n", "hold": "hold", "hold_n": "hold_n", "fast": "fast", "fast_n": "fast_n"}
EDGE = 156.0
for net, x in (("inn", VREF_X), ("inp", OUT_X)):
    bus_x[net].append(x)
for net, xs in bus_x.items():
    if net in FB_PORTS:
        xs = xs + [EDGE - 2.0, EDGE]
    if xs:
        wire("Metal3", [(min(xs), TRACK_Y[net]), (max(xs), TRACK_Y[net])], 0.3)
wire("Metal4", [(VX_X, UPPER - 1.6), (VX_X, VX_JOIN_Y)], 0.3)
for net, x, y in (("inn", VREF_X, UPPER - 1.0), ("inp", OUT_X, CASC_TRACK["out"])):
    via(x, TRACK_Y[net], "Metal3", "Metal4")
    wire("Metal4", [(x, y), (x, TRACK_Y[net])], 0.4)
via(VREF_X, UPPER - 1.0, "Metal3", "Metal4")
# The Metal4 drops from ota_fc and the array cross the bus, so no riser from below may come near them.
VDD_X = 154.4
crossing = [x for x in risers for fixed in (VREF_X, OUT_X, VDD_X) if abs(x - fixed) < 0.8]
assert not crossing, f"risers under the Metal4 drops at {crossing}"
wire("Metal1", [(VSS_X, CASC_Y - 1.3), (VSS_X, TRACK_Y["vss"])], 0.3)
via(VSS_X, TRACK_Y["vss"], "Metal1", "Metal3")
wire("Metal3", [(VSS_X, TRACK_Y["vss"]), (min(bus_x["vss"]), TRACK_Y["vss"])], 0.3)
via(VDD_X, TRACK_Y["vdd"], "Metal3", "Metal4")
via(VDD_X, VDD_Y, "Metal3", "Metal4")
wire("Metal4", [(VDD_X, VDD_Y), (VDD_X, TRACK_Y["vdd"])], 0.4)
wire("Metal3", [(max(bus_x["vdd"]), TRACK_Y["vdd"]), (VDD_X, TRACK_Y["vdd"])], 0.3)
for net, port in FB_PORTS.items():
    label(port, "Metal3", EDGE, TRACK_Y[net])

# ports
ELEC_X = -FRAME - 3.0
via(ELEC_X, ELEC_Y, "Metal3", "TopMetal2")
label("elec", "Metal3", ELEC_X, ELEC_Y)
label("vout", "Metal3", OUT_X, VOUT_Y)
label("vref", "Metal3", VREF_X, VREF_Y)
label("vdd", "Metal3", 155.0, VDD_Y)
label("vss", "Metal1", VSS_X, -20.0)
label("ib_fc", "Metal1", switch["XMsw"].x[1], SWITCH_Y + 1.0)
label("en_amp", "Metal1", pu_gates[0], SWITCH_Y + 1.48)
label("en_amp_n", "Metal3", 100.0, EN_N_Y)
label("init", "Metal1", series.gates[0].center().x, GATE_Y)
label("init_n", "Metal1", shunt.gates[0].center().x, GATE_Y)

# output
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
bounds = top.dbbox()
view.save_image(PNG, 700, int(700 * bounds.height() / bounds.width()))
