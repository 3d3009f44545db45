#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bgr_core.py    klayout.db layout of the bandgap core
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GDS   = BUILD / "bgr_core.gds"
PLOT  = ROOT / "doc" / "plots" / "bgr_core_layout.png"
PDK   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

# ------------------------------------------------------------------------------
# Device units, drawn once by Magic's own generator
# ------------------------------------------------------------------------------

# name         generator                       w      l
UNITS = {
    "res_core":  ("res_high_po_1p41",            1.41,  8),
    "res_deg":   ("res_high_po_0p35",            0.35,  110),
    "res_pull":  ("res_high_po_0p35",            0.35,  107),
    "res_eq":    ("res_high_po_0p35",            0.35,  35),
    "mirror":    ("pfet_01v8_lvt",               3.5,   13.3),
    "p_ibias":   ("pfet_01v8_lvt",               2.1,   4),
    "p_a1_leg":  ("pfet_01v8_lvt",               1.4,   4),
    "p_a1_load": ("pfet_01v8_lvt",               1.1,   9.5),
    "p_switch":  ("pfet_01v8",                   0.42,  0.5),
    "p_weak":    ("pfet_01v8",                   0.42,  8),
    "p_latch":   ("pfet_01v8",                   0.42,  1),
    "p_pd":      ("pfet_01v8",                   1,     0.15),
    "p_pd_min":  ("pfet_01v8",                   0.42,  0.15),
    "n_a1_pair": ("nfet_01v8_lvt",               20,    5),
    "n_a1_dio":  ("nfet_01v8",                   2,     1),
    "n_a1_tail": ("nfet_01v8",                   4,     1),
    "n_det":     ("nfet_01v8_lvt",               8,     1),
    "n_latch":   ("nfet_01v8",                   0.42,  1),
    "n_ho_det":  ("nfet_01v8_lvt",               0.42,  2),
    "n_pull":    ("nfet_01v8",                   1,     0.15),
    "n_track":   ("nfet_01v8",                   0.42,  0.5),
    "n_pd":      ("nfet_01v8",                   0.42,  0.15),
    "cap_bal":   ("cap_mim_m3_1",                10,    10),
}

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_GDS  = PDK / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

# Every string is a series chain of res_core units, in the order the array
# rows are read (top to bottom, runs alternating in direction).
# key   name        top net    bottom net  units
STRINGS = {
    "a": ("r2a",     "node_a",  "gnd",      130),
    "b": ("r2b",     "node_b",  "gnd",      130),
    "1": ("r1",      "node_b",  "node_q2",  13),
    "3": ("r3",      "r3_top",  "r3_16",    79),
    "4": ("r3_one",  "r3_16",   "gnd",      1),
    "6": ("r3_six",  "r3_16",   "gnd",      6),
}

# One character a unit; '.' is a dummy. A ring of dummies is added around
# the table. Rows of r2a, r2b and r3 alternate so that each centroid falls
# within half a row of the centre row, which holds r1 and the end of r3.
ARRAY = [
    "..........................",
    "aaaaaaaaaaaaaaaaaaaaaaaaaa",
    "bbbbbbbbbbbbbbbbbbbbbbbbbb",
    "33333333333333333333333333",
    "bbbbbbbbbbbbbbbbbbbbbbbbbb",
    "aaaaaaaaaaaaaaaaaaaaaaaaaa",
    "bbbbbbbbbbbbbbbbbbbbbbbbbb",
    "...111111111111134666666..",
    "aaaaaaaaaaaaaaaaaaaaaaaaaa",
    "33333333333333333333333333",
    "aaaaaaaaaaaaaaaaaaaaaaaaaa",
    "bbbbbbbbbbbbbbbbbbbbbbbbbb",
    "33333333333333333333333333",
    "aaaaaaaaaaaaaaaaaaaaaaaaaa",
    "bbbbbbbbbbbbbbbbbbbbbbbbbb",
]

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# PMOS above the routing channel, bulk vin; placed left to right. Split
# devices repeat their name: the mirror is A B C C B A, the A1 pair A B B A.
# instance      unit         drain       gate        source
PMOS = [
    ("xm_pd_gate",  "p_pd",      "gate",      "en_a",    "vin"),
    ("xm_pd_amp",   "p_pd",      "amp_out",   "en_a",    "vin"),
    ("xm_su_en",    "p_switch",  "su_pu",     "en_n",    "vin"),
    ("xm_su_pu",    "p_weak",    "ctrl",      "r3_top",  "su_pu"),
    ("xm_ho_en",    "p_switch",  "ho_pu",     "hold_n",  "vin"),
    ("xm_ho_pu",    "p_weak",    "hold",      "node_b",  "ho_pu"),
    ("xm_ho_ip",    "p_latch",   "hold_n",    "hold",    "vin"),
    ("xm_pd_hold",  "p_pd_min",  "hold",      "en_a",    "vin"),
    ("xm_a1_leg",   "p_a1_leg",  "a1_bias",   "gate",    "a1_deg"),
    ("xm_ibias",    "p_ibias",   "ibias",     "gate",    "vin"),
    ("xm_a",        "mirror",    "node_a_d",  "gate",    "vin"),
    ("xm_b",        "mirror",    "node_b_d",  "gate",    "vin"),
    ("xm_out",      "mirror",    "i_out",     "gate",    "vin"),
    ("xm_out",      "mirror",    "i_out",     "gate",    "vin"),
    ("xm_b",        "mirror",    "node_b_d",  "gate",    "vin"),
    ("xm_a",        "mirror",    "node_a_d",  "gate",    "vin"),
    ("xm_a1_ld",    "p_a1_load", "a1_mirror", "a1_mirror", "vin"),
    ("xm_a1_lo",    "p_a1_load", "amp_out",   "a1_mirror", "vin"),
]

# NMOS, poly resistors and the MIM capacitor below the channel, right of
# the resistor and PNP arrays; NMOS bulk gnd. Resistors list top then
# bottom terminal, the capacitor its top plate then bottom plate.
# instance      unit         drain/top   gate        source/bottom
BOTTOM = [
    ("xm_a1_inp",   "n_a1_pair", "a1_mirror", "node_b",  "a1_tail"),
    ("xm_a1_inn",   "n_a1_pair", "amp_out",   "node_a",  "a1_tail"),
    ("xm_a1_inn",   "n_a1_pair", "amp_out",   "node_a",  "a1_tail"),
    ("xm_a1_inp",   "n_a1_pair", "a1_mirror", "node_b",  "a1_tail"),
    ("xm_a1_tail",  "n_a1_tail", "a1_tail",   "a1_bias", "gnd"),
    ("xm_a1_diode", "n_a1_dio",  "a1_bias",   "a1_bias", "gnd"),
    ("xm_su_det",   "n_det",     "ctrl",      "r3_top",  "gnd"),
    ("xm_su_pull",  "n_pull",    "su_pull",   "ctrl",    "gnd"),
    ("xm_su_track", "n_track",   "a1_mirror", "hold",    "gate"),
    ("xm_ho_det",   "n_ho_det",  "hold",      "node_b",  "gnd"),
    ("xm_ho_lat",   "n_latch",   "hold",      "hold_n",  "gnd"),
    ("xm_ho_in",    "n_latch",   "hold_n",    "hold",    "gnd"),
    ("xm_pd_ctrl",  "n_pd",      "ctrl",      "en_n",    "gnd"),
    ("xm_pd_holdn", "n_pd",      "hold_n",    "en_n",    "gnd"),
    ("xr_su_pull0", "res_pull",  "gate",      None,      "su_pull1"),
    ("xr_su_pull1", "res_pull",  "su_pull1",  None,      "su_pull2"),
    ("xr_su_pull2", "res_pull",  "su_pull2",  None,      "su_pull"),
    ("xr_eq_a",     "res_eq",    "node_a_d",  None,      "node_a"),
    ("xr_eq_b",     "res_eq",    "node_b_d",  None,      "node_b"),
    ("xr_a1_deg0",  "res_deg",   "vin",       None,      "a1_deg1"),
    ("xr_a1_deg1",  "res_deg",   "a1_deg1",   None,      "a1_deg"),
    ("xc_bal",      "cap_bal",   "node_a",    None,      "gnd"),
]

PORTS = ["vin", "gnd", "en_a", "en_n", "amp_out", "gate", "i_out", "r3_top",
         "ibias"]
PROBED = ["node_a", "node_b", "node_q2"]

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "met3_label": (70, 5),
}

ARRAY_PITCH_X  = 3.21     # res_core units side by side
ARRAY_PITCH_Y  = 14.0     # rows of res_core units
ARRAY_LANES    = (4.45, 5.55)   # stub heights inside a unit's head
SIDE_PITCH     = 1.0      # vertical met3 tracks beside the array
TRACK_PITCH    = 1.0      # horizontal met3 tracks of the channel
PNP_PITCH      = 8.7
RISER_OFFSET   = 0.5      # S and D risers outside a device cell
RISER_PITCH    = 1.0      # drain riser to the next source riser
BLOCK_GAP      = 6.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bgr_core")
canvas = top
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    canvas.shapes(layer_index[layer]).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    x, y = snap(x), snap(y)
    rect(layer, x - half, y - half, x + half, y + half)


def via1(x, y, pad=(0.32, 0.32)):
    x, y = snap(x), snap(y)
    square("via1", x, y, 0.075)
    rect("met1", x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)
    rect("met2", x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def via2(x, y):
    x, y = snap(x), snap(y)
    square("via2", x, y, 0.1)
    square("met2", x, y, 0.2)
    square("met3", x, y, 0.2)


def via3(x, y):
    x, y = snap(x), snap(y)
    square("via3", x, y, 0.1)
    square("met3", x, y, 0.2)
    square("met4", x, y, 0.2)


def wire(layer, x0, y0, x1, y1, width):
    """Horizontal or vertical wire between two centre points."""
    half = width / 2
    rect(layer, min(x0, x1) - half, min(y0, y1) - half,
         max(x0, x1) + half, max(y0, y1) + half)


def place(cell, x, y):
    canvas.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def boxes(cell, name):
    """Merged shapes of one layer of a unit cell, as DBoxes."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS.get(name, name))))
    region.merge()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------

def generate_units():
    """Draws every unit with Magic's generator, unless its GDS is current."""
    units = BUILD / "units"
    units.mkdir(parents=True, exist_ok=True)
    lines = [
        "proc make {cell device params} {",
        "    load $cell",
        "    set p [sky130::sky130_fd_pr__${device}_defaults]",
        "    foreach {key value} $params { dict set p $key $value }",
        "    sky130::sky130_fd_pr__${device}_draw $p",
        "    gds write $cell.gds",
        "}",
    ]
    for name, (device, width, length) in UNITS.items():
        if device.startswith("res"):
            params = f"w {width} l {length} guard 0"
        elif device.startswith("cap"):
            params = f"w {width} l {length}"
        else:
            # bulk contact on the ring side that faces the channel
            side = "viagb" if device.startswith("p") else "viagt"
            params = f"w {width} l {length} guard 1 {side} 100"
        lines.append(f"make bgr_{name} {device} {{{params}}}")
    lines.append("quit -noprompt")
    script = "\n".join(lines) + "\n"
    tcl = units / "units.tcl"
    missing = any(not (units / f"bgr_{name}.gds").exists() for name in UNITS)
    if missing or not tcl.exists() or tcl.read_text() != script:
        tcl.write_text(script)
        subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile",
             str(PDK / "libs.tech" / "magic" / "sky130A.magicrc"), "units.tcl"],
            cwd=units, check=True, stdout=subprocess.DEVNULL,
            stderr=subprocess.DEVNULL)
    cells = {}
    for name in UNITS:
        source = db.Layout()
        source.read(str(units / f"bgr_{name}.gds"))
        cell = layout.create_cell(f"bgr_{name}")
        cell.copy_tree(source.cell(f"bgr_{name}"))
        # the generator's boundary layer, which Magic reports as redefined once flattened
        cell.clear(layout.layer(235, 4))
        cells[name] = cell
    return cells


def load_pnp():
    source = db.Layout()
    source.read(str(PNP_GDS))
    cell = layout.create_cell(PNP_CELL)
    cell.copy_tree(source.cell(PNP_CELL))
    return cell


class Mos:
    """Terminal geometry of a generated MOSFET cell."""

    def __init__(self, cell, pmos):
        self.cell = cell
        self.box = cell.dbbox()
        metal = boxes(cell, "met1")
        vertical = sorted((b for b in metal if b.height() > b.width()),
                          key=lambda b: b.center().x)
        horizontal = sorted((b for b in metal if b.width() >= b.height()),
                            key=lambda b: b.center().y)
        if not pmos:
            horizontal.reverse()
        self.source, self.drain = vertical[0], vertical[-1]
        self.ring, self.gate = horizontal[0], horizontal[1]
        self.far_gate = horizontal[2]


class Resistor:
    def __init__(self, cell):
        self.cell = cell
        self.box = cell.dbbox()
        heads = sorted(boxes(cell, "met1"), key=lambda b: b.center().y)
        self.bottom, self.top = heads[0], heads[-1]


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

def string_order():
    """Units of every string in series order, with the net at each end."""
    columns = len(ARRAY[0]) + 2
    grid = ["." * columns] + ["." + row + "." for row in ARRAY] + ["." * columns]
    ends = {}
    for row, line in enumerate(grid):
        for column, key in enumerate(line):
            if key == ".":
                ends[row, column, "t"] = ends[row, column, "b"] = "gnd"

    for key, (name, first, last, count) in STRINGS.items():
        runs = []
        for row, line in enumerate(grid):
            column = 0
            while column < columns:
                if line[column] == key:
                    start = column
                    while column < columns and line[column] == key:
                        column += 1
                    runs.append((row, start, column - 1))
                else:
                    column += 1
        units = sum(end - start + 1 for _, start, end in runs)
        if units != count:
            sys.exit(f"array: {name} has {units} units, the table says {count}")

        net, placed = first, 0
        for index, (row, start, end) in enumerate(runs):
            span = range(start, end + 1) if index % 2 == 0 else range(end, start - 1, -1)
            span = list(span)

            # enter a run on the side where a neighbour already carries its net
            entry = "t"
            for neighbour in (span[0] - 1, span[0] + 1):
                for side in ("t", "b"):
                    if ends.get((row, neighbour, side)) == net and not (start <= neighbour <= end):
                        entry = side
            for column in span:
                exit_side = "b" if entry == "t" else "t"
                placed += 1
                following = last if placed == count else f"{name}.{placed}"
                ends[row, column, entry] = net
                ends[row, column, exit_side] = following
                net, entry = following, exit_side
    return grid, ends


def draw_array(unit, x_left, y_top):
    """Draws the array with its top edge at y_top; returns its pins."""
    grid, ends = string_order()
    rows, columns = len(grid), len(grid[0])
    half_x = unit.box.width() / 2
    head_top = unit.top
    y_first = y_top - 8.0 - unit.box.top

    def centre(row, column):
        return x_left + half_x + column * ARRAY_PITCH_X, y_first - row * ARRAY_PITCH_Y

    def head(row, column, side):
        x, y = centre(row, column)
        sign = 1 if side == "t" else -1
        low, high = sorted((y + sign * head_top.bottom, y + sign * head_top.top))
        return x, low, high

    for row in range(rows):
        for column in range(columns):
            place(unit.cell, *centre(row, column))

    # Straps between neighbours whose facing ends share a net
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    for row in range(rows):
        for column in range(columns - 1):
            for side in ("t", "b"):
                if ends[row, column, side] == ends[row, column + 1, side]:
                    join((row, column, side), (row, column + 1, side))
                    x, low, high = head(row, column, side)
                    rect("met1", x, low, x + ARRAY_PITCH_X, high)

    # Dummies are shorted end to end, and the outer columns form one ring
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] == ".":
                join((row, column, "t"), (row, column, "b"))
                x, _, high = head(row, column, "t")
                _, low, _ = head(row, column, "b")
                rect("met1", x - 0.25, low, x + 0.25, high)
    for column in (0, columns - 1):
        for row in range(rows - 1):
            join((row, column, "b"), (row + 1, column, "t"))
        x, _, high = head(0, column, "t")
        _, low, _ = head(rows - 1, column, "b")
        rect("met1", x - 0.25, low, x + 0.25, high)

    # Pieces of each net that still need a wire
    pieces = defaultdict(lambda: defaultdict(list))
    for node, net in ends.items():
        pieces[net][find(node)].append(node)
    inner = {f"{STRINGS[k][0]}.{i}" for k in STRINGS for i in range(1, STRINGS[k][3])}
    inner |= {last for _, _, last, _ in STRINGS.values()} - outer_nets()

    left_edge = x_left - 0.6
    right_edge = x_left + 2 * half_x + (columns - 1) * ARRAY_PITCH_X + 0.6
    lanes = defaultdict(list)
    stubs = []

    def try_stub(node, side, net):
        row, column, end = node
        x, _, _ = head(row, column, end)
        span = (left_edge, x + 0.5) if side == "l" else (x - 0.5, right_edge)
        for lane, offset in enumerate(ARRAY_LANES):
            taken = lanes[row, end, lane]
            if all(span[1] < a or span[0] > b for a, b in taken):
                taken.append(span)
                _, y = centre(row, column)
                y += offset if end == "t" else -offset
                stubs.append((side, net, x, y))
                return True
        return False

    def distance(node, side):
        x = head(*node)[0]
        return x - left_edge if side == "l" else right_edge - x

    for net, groups in sorted(pieces.items()):
        groups = list(groups.values())
        if net in inner and len(groups) == 1:
            continue
        if net in inner:
            sides = sorted("lr", key=lambda s: sum(min(distance(n, s) for n in g) for g in groups))
            for side in sides:
                saved = {key: list(value) for key, value in lanes.items()}
                count = len(stubs)
                if all(any(try_stub(n, side, net) for n in sorted(g, key=lambda n: distance(n, side)))
                       for g in groups):
                    break
                lanes.clear()
                lanes.update(saved)
                del stubs[count:]
            else:
                sys.exit(f"array: no free lane for {net}")
            continue
        for group in groups:
            options = sorted(((distance(n, s), n, s) for n in group for s in "lr"))
            if not any(try_stub(n, s, net) for _, n, s in options):
                sys.exit(f"array: no free lane for {net}")

    # Tracks beside the array: outer nets run up to the top edge
    pins = []
    segments = defaultdict(list)
    for side, net, x, y in stubs:
        segments[side, net].append((x, y))
    for side in "lr":
        spans = []
        for (where, net), points in segments.items():
            if where != side:
                continue
            low = min(y for _, y in points)
            high = y_top if net not in inner else max(y for _, y in points)
            spans.append((high, low, net, points))
        spans.sort(key=lambda s: -s[0])
        tracks = []
        for high, low, net, points in spans:
            for index, bottom in enumerate(tracks):
                if high < bottom - SIDE_PITCH:
                    tracks[index] = low
                    break
            else:
                index = len(tracks)
                tracks.append(low)
            x_track = (left_edge - 0.6 - index * SIDE_PITCH if side == "l"
                       else right_edge + 0.6 + index * SIDE_PITCH)
            wire("met3", x_track, low, x_track, high, 0.4)
            for x, y in points:
                wire("met2", x, y, x_track, y, 0.32)
                via1(x, y, (0.32, 0.32))
                via2(x_track, y)
            if net not in inner:
                via2(x_track, y_top)
                pins.append((x_track, y_top, net))
    return pins


def outer_nets():
    nets = set(PORTS)
    for _, _, *terminals in PMOS + BOTTOM:
        nets |= {t for t in terminals if t}
    nets |= {"node_a", "node_q2"}
    return nets


# ------------------------------------------------------------------------------
# PNP array
# ------------------------------------------------------------------------------

def draw_pnp(cell):
    """3 by 3 array, Q1 at the centre; pins at its top edge, y = 0."""
    size = cell.dbbox().width()
    base = -1.0 - size - 2 * PNP_PITCH
    centres = {}
    for i in range(3):
        for j in range(3):
            ox, oy = i * PNP_PITCH, base + j * PNP_PITCH
            place(cell, ox, oy)
            centres[i, j] = (ox + size / 2, oy + size / 2)

            # ground frame over the collector and base rings
            rect("met1", ox + 0.13, oy + 0.13, ox + 6.57, oy + 1.305)
            rect("met1", ox + 0.13, oy + 5.395, ox + 6.57, oy + 6.57)
            rect("met1", ox + 0.13, oy + 1.305, ox + 1.305, oy + 5.395)
            rect("met1", ox + 5.395, oy + 1.305, ox + 6.57, oy + 5.395)
            for offset, first, last in ((0.3775, 0.6, 6.1), (1.125, 1.35, 5.35)):
                steps = int(round((last - first) / 0.5))
                for k in range(steps + 1):
                    t = first + k * 0.5
                    for x, y in ((ox + t, oy + offset), (ox + t, oy + size - offset)):
                        square("mcon", x, y, 0.085)
                    if first + 0.5 <= t <= last - 0.5:
                        for x, y in ((ox + offset, oy + t), (ox + size - offset, oy + t)):
                            square("mcon", x, y, 0.085)

            # emitter contacts
            cx, cy = centres[i, j]
            for dx in (-0.8, 0, 0.8):
                for dy in (-0.8, 0, 0.8):
                    via1(cx + dx, cy + dy)
            square("met2", cx, cy, 1.1)

    # gaps between frames filled, so the grounds form one mesh
    span = 2 * PNP_PITCH + size
    for k in range(2):
        gap = k * PNP_PITCH + 6.57
        rect("met1", gap, base + 0.13, gap + PNP_PITCH - 6.44, base + span - 0.13)
        rect("met1", 0.13, base + gap, span - 0.13, base + gap + PNP_PITCH - 6.44)

    # Q2 emitters on a met2 loop, Q1 out on met3 over the top unit
    corners = [centres[0, 0], centres[2, 0], centres[2, 2], centres[0, 2], centres[0, 0]]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        wire("met2", x0, y0, x1, y1, 1.0)
    cx, cy = centres[1, 1]
    for dx in (-0.4, 0.4):
        for dy in (-0.4, 0.4):
            via2(cx + dx, cy + dy)
    square("met3", cx, cy, 0.8)
    wire("met3", cx, cy, cx, -0.5, 1.0)
    via2(cx, -0.5)
    wire("met2", cx, -0.5, cx, 0, 0.3)

    x_q2, y_q2 = centres[0, 2]
    wire("met2", x_q2, y_q2, x_q2, 0, 0.6)

    x_gnd = 6.57 + (PNP_PITCH - 6.44) / 2
    y_gnd = base + 2 * PNP_PITCH + 6.0
    via1(x_gnd, y_gnd)
    wire("met2", x_gnd, y_gnd, x_gnd, 0, 0.3)
    return [(cx, 0, "node_a"), (x_q2, 0, "node_q2"), (x_gnd, 0, "gnd")]


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

def draw_row(entries, cells, pmos):
    """One row of devices; pins end at y = 0, the row lies above (PMOS) or below."""
    sign = 1 if pmos else -1
    rail = sign * 1.0
    pins = []
    x = 0.0
    rail_ends = []
    for name, unit_name, first, gate, second in entries:
        cell = cells[unit_name]
        kind = UNITS[unit_name][0]

        if kind.startswith("res"):
            unit = Resistor(cell)
            ox = x - unit.box.left
            oy = -1.5 - unit.box.top
            place(cell, ox, oy)
            top_x, top_y = ox, oy + unit.top.center().y
            low_y = oy + unit.bottom.center().y
            riser = ox + unit.box.right + 0.6
            via1(top_x, top_y)
            wire("met2", top_x, top_y, top_x, 0, 0.3)
            via1(top_x, low_y)
            rect("met2", top_x - 0.16, low_y - 0.15, riser + 0.15, low_y + 0.15)
            wire("met2", riser, low_y, riser, 0, 0.3)
            pins += [(top_x, 0, first), (riser, 0, second)]
            x = riser + 1.2
            continue

        if kind.startswith("cap"):
            box = cell.dbbox()
            ox = x - box.left
            oy = -8.0 - box.top
            place(cell, ox, oy)
            plate_top = oy + box.top
            top_x, bottom_x = ox + box.left + 2.5, ox + box.right - 3.0
            # top plate up on metal4, clear of the plate's own metal3
            rect("met4", top_x - 0.3, plate_top - 1.0, top_x + 0.3, plate_top + 2.1)
            via3(top_x, plate_top + 1.9)
            rect("met3", top_x - 0.2, plate_top + 1.7, top_x + 0.2, plate_top + 2.8)
            via2(top_x, plate_top + 2.6)
            wire("met2", top_x, plate_top + 2.6, top_x, 0, 0.3)
            rect("met3", bottom_x - 0.3, plate_top - 0.5, bottom_x + 0.3, plate_top + 2.8)
            via2(bottom_x, plate_top + 2.6)
            wire("met2", bottom_x, plate_top + 2.6, bottom_x, 0, 0.3)
            pins += [(top_x, 0, first), (bottom_x, 0, second)]
            x = ox + box.right + 1.5
            continue

        mos = Mos(cell, pmos)
        source_x = x
        ox = source_x + RISER_OFFSET - mos.box.left
        oy = rail - mos.ring.center().y
        place(cell, ox, oy)
        drain_x = ox + mos.box.right + RISER_OFFSET
        rail_ends += [ox + mos.ring.left, ox + mos.ring.right]

        # source and drain risers step out beside the cell
        for strip, riser, direction in ((mos.source, source_x, -1), (mos.drain, drain_x, 1)):
            sx, sy = ox + strip.center().x, oy + strip.center().y
            via1(sx, sy, (0.26, 0.32))
            rect("met2", riser - direction * 0.15, sy - 0.15, sx, sy + 0.15)
            wire("met2", riser, sy, riser, 0, 0.3)
        gx, gy = ox + mos.gate.center().x, oy + mos.gate.center().y
        via1(gx, gy, (0.32, 0.26))

        # the generator's far gate strip is below the metal1 minimum area on
        # short channels
        far = mos.far_gate
        if far.width() * far.height() < 0.09:
            x, y = ox + far.center().x, oy + far.center().y
            rect("met1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
        wire("met2", gx, gy, gx, 0, 0.3)
        pins += [(source_x, 0, second), (gx, 0, gate), (drain_x, 0, first)]
        x = drain_x + RISER_PITCH

    # bulk rail along the rings, tied to the channel at its left end
    bulk = "vin" if pmos else "gnd"
    tie = -1.0
    rect("met1", tie - 0.2, rail - 0.115, max(rail_ends), rail + 0.115)
    via1(tie, rail)
    wire("met2", tie, rail, tie, 0, 0.3)
    pins.append((tie, 0, bulk))
    return pins


# ------------------------------------------------------------------------------
# Channel between the rows
# ------------------------------------------------------------------------------

def plan_tracks(pins):
    """Left-edge assignment of one horizontal track to each net."""
    spans = defaultdict(list)
    for x, _, net in pins:
        spans[net].append(x)
    for net in PORTS:
        if len(spans[net]) == 1:
            spans[net].append(spans[net][0] + 4.0)
    order = sorted(spans, key=lambda net: min(spans[net]))
    track_of, ends = {}, []
    for net in order:
        low, high = min(spans[net]), max(spans[net])
        for index, end in enumerate(ends):
            if low > end + 1.2:
                ends[index] = high
                break
        else:
            index = len(ends)
            ends.append(high)
        track_of[net] = index
    return spans, track_of, 2.0 + len(ends) * TRACK_PITCH + 1.0


def route_channel(top_pins, bottom_pins):
    """One met3 track a net; met2 drops from above, met4 risers from below."""
    for pins, spacing in ((top_pins, 0.6), (bottom_pins, 0.75)):
        xs = sorted(x for x, _, _ in pins)
        for a, b in zip(xs, xs[1:]):
            if b - a < spacing:
                sys.exit(f"channel: pins {a:.2f} and {b:.2f} too close")
    spans, track_of, _ = plan_tracks(top_pins + bottom_pins)
    order = sorted(spans)

    def track_y(net):
        return 2.0 + track_of[net] * TRACK_PITCH

    for net in order:
        wire("met3", min(spans[net]), track_y(net), max(spans[net]), track_y(net), 0.4)
    for x, y, net in top_pins:
        wire("met2", x, y, x, track_y(net), 0.3)
        via2(x, track_y(net))
    for x, y, net in bottom_pins:
        wire("met2", x, y, x, 0.3, 0.3)
        via2(x, 0.3)
        rect("met3", x - 0.2, 0.1, x + 0.2, 1.0)
        via3(x, 0.8)
        wire("met4", x, 0.8, x, track_y(net), 0.3)
        via3(x, track_y(net))

    # Port labels on the tracks, and labels on the diode nodes so that an
    # extraction that does not match still names them for the benches
    for net in PORTS + PROBED:
        text = db.DText(net, db.DTrans(db.DVector(min(spans[net]) + 0.5, track_y(net))))
        top.shapes(layer_index["met3_label"]).insert(text)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def block(name, draw, *args):
    global canvas
    canvas = layout.create_cell(name)
    pins = draw(*args)
    cell, canvas = canvas, top
    return cell, pins


def shifted(pins, dx, dy):
    return [(x + dx, y + dy, net) for x, y, net in pins]


def main():
    cells = generate_units()

    # Resistor array and NMOS row below the channel
    bottom_pins, x = [], 0.0
    for cell, pins in (
        block("bgr_core_resistors", draw_array, Resistor(cells["res_core"]), 0.0, 0.0),
        block("bgr_core_nmos", draw_row, BOTTOM, cells, False),
    ):
        dx = x - cell.dbbox().left
        place(cell, dx, -1.0)
        bottom_pins += shifted(pins, dx, -1.0)
        x = dx + cell.dbbox().right + BLOCK_GAP
    width = x - BLOCK_GAP

    # PMOS row above the channel, and the PNP array above the row at its left.
    # Magic's resistance extraction left one PNP collector unconnected while
    # the array shared a horizontal band with other substrate taps, so the
    # array stands in a band of its own.
    pnp, pnp_pins = block("bgr_core_pnp", draw_pnp, load_pnp())
    pmos, pmos_pins = block("bgr_core_pmos", draw_row, PMOS, cells, True)
    pnp_dx = -pnp.dbbox().left
    pmos_dx = max(width - pmos.dbbox().right - 2.0,
                  pnp_dx + pnp.dbbox().right + BLOCK_GAP - pmos.dbbox().left)
    flipped = [(x + pnp_dx, 0, net) for x, _, net in pnp_pins]
    _, _, height = plan_tracks(shifted(pmos_pins, pmos_dx, 0) + flipped + bottom_pins)
    place(pmos, pmos_dx, height)
    pnp_dy = height + pmos.dbbox().top + BLOCK_GAP
    canvas.insert(db.DCellInstArray(pnp.cell_index(),
                                    db.DTrans(db.DTrans.M0, db.DVector(pnp_dx, pnp_dy))))
    pnp_pins = [(x + pnp_dx, pnp_dy - y, net) for x, y, net in pnp_pins]
    route_channel(shifted(pmos_pins, pmos_dx, height) + pnp_pins, bottom_pins)

    BUILD.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    box = top.dbbox()
    print(f"bgr_core: {box.width():.1f} x {box.height():.1f} um, {GDS.relative_to(ROOT)}")
    plot()


def plot():
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PDK / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PLOT), 800, 860)


if __name__ == "__main__":
    main()
