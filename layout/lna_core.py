"""Draws lna_core: the npn13G2 array in common centroid, its cascodes and passives, from the kit's cells."""

import math
import os
import pathlib
import re
import sys

import gdstk
import numpy as np

from layout import passives

NETLIST = pathlib.Path("netlist/lna_core.sp")
GDS = pathlib.Path("build/gds/lna_core.gds")
PATHS = pathlib.Path("build/layout/lna_emitter_paths.sp")
KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

GRID = 0.005
LAYER = {"cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
         "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
         "topvia2": (133, 0), "tm2": (134, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
# size, space, space in a large array, enclosure by the lower and by the upper metal
VIA_RULES = {"via1": (0.19, 0.22, 0.29, 0.05, 0.05), "via2": (0.19, 0.22, 0.29, 0.05, 0.05),
             "via3": (0.19, 0.22, 0.29, 0.05, 0.05), "via4": (0.19, 0.22, 0.29, 0.05, 0.05),
             "topvia1": (0.42, 0.42, 0.42, 0.1, 0.42), "topvia2": (0.9, 1.06, 1.06, 0.5, 0.5)}
MIN_WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64, "tm2": 2.0}

# sheet and via resistance, typical, from the kit's parasitic technology file (sg13g2_typ.itf)
SHEET_OHM = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
VIA_OHM = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2, "topvia2": 1.1}
THICKNESS = {"m5": 0.49, "tm1": 2.0, "tm2": 3.0}

# kit npn13G2 cell, offsets from its origin
PITCH_X, PITCH_Y = 6.7, 7.11
CELL_BELOW, CELL_ABOVE = 3.33, 3.78
BASE_STRIPE = (-0.975, 0.975, -1.26, -1.02)
COLLECTOR_STRIPE = (-0.925, 0.925, 1.01, 1.25)
EMITTER_PAD = (-0.925, 0.925, -0.785, 0.77)
RING_CENTRE = (2.9, -2.88, 3.33)  # x, bottom y, top y of the substrate ring's centre line

COLUMNS, ROWS = 22, 12
HALF_W, HALF_H = COLUMNS * PITCH_X / 2, ROWS * PITCH_Y / 2
# left half of the array, outside in, with the side of each column's base track (-1 left, +1 right); the right half
# is its mirror image with the sides swapped
LEFT_HALF = "PRNNRRPPNR"
LEFT_SIGNS = (-1, -1, 1, -1, -1, -1, 1, -1, -1, -1)
SIDE_UNITS, REPLICA_UNITS, DUMMIES = 60, 80, 64
# 1 ohm of side-referred excess moves the core current by about 8.3% at ff_cold
MISMATCH_OHM = 0.03

TRACK_W = 0.36
VIA_PITCH = 0.41
# via pairs from each unit's base stripe to its track; the base track widens away from the column's centre, up to
# the column's edge where the neighbour's facing track is of the same side, and over the ring where it is a dummy
BASE_VIA_PAIRS = 3
BASE_TRACK_W, BASE_TRACK_INNER, DUMMY_REACH = 0.8, 1.92, 0.6
BASE_OFFSET, COLLECTOR_OFFSET, EMITTER_OFFSET = 2.1, 1.45, 1.67
# a side's emitter strap starts at the column's collector side and stops short of its base track; over the bus it
# widens for more TopVia2
EMITTER_EDGE, EMITTER_TRACK_W, EMITTER_VIA_W, REPLICA_STRAP_W = 2.55, 3.47, 4.0, 5.02

# distances out from the dummy ring, bottom (P side and replica) and top (N side); a TopMetal2 bus wider than 5 um
# keeps 5 um from its neighbours, which puts the emitter bus 4 um out and moves the replica's bus and everything
# beyond it out by WIDER
WIDER = 7.0
EMITTER_BAND, REPLICA_BAND = (4.0, 16.0), (14.0 + WIDER, 25.0 + WIDER)
# each side's base line is TopMetal2 over its own dummy row, inside the array's edge, so that the emitter and
# replica straps cross it on TopMetal1 and every other line lies outside it; the units' base stripes lie low in the
# kit cell, so the N side's line sits deeper in its row and both sides' tracks are equally long
BASE_BAND, TOP_BASE_BAND = (-5.0, -1.05), (-7.7, -3.75)
# each column's track rises to the line through a stack whose TopMetal1 pad lies between two emitter straps, which
# narrow to the least width across the line
STACK_W, NARROW_STRAP_W = 4.4, 2.0
REPLICA_BASE_BAND, REPLICA_COLLECTOR_BAND, MIDDLE_BAND = (2.2 + WIDER, 2.8 + WIDER), (3.4 + WIDER, 4.6 + WIDER), (5.2 + WIDER, 6.4 + WIDER)
BOTTOM_CASCODES, REPLICA_CASCODES, TOP_CASCODES = 8.0 + WIDER, 20.0 + WIDER, 8.0 + WIDER
BOTTOM_PASSIVES, TOP_PASSIVES = 32.0 + WIDER, 21.0 + WIDER
BUS_END, REPLICA_BUS_END = 71.5, 60.0
# the side's cascode rows start at the left, which leaves room for CVC at the top right; their emitter stubs
# fall on the array's column boundaries, clear of the array's collector tracks
CASCODE_LEFT, LINE_LEFT, LINE_RIGHT = -70.35, -72.5, 30.0
# space between the facing pins of two RER strips, which their shared pad spans
RER_GAP = 2.4
# tank passives: P side right of RER, N side left of CVC; each output drop lands on its first plate
P_TANK_LEFT, P_OUTPUT_X, N_TANK_LEFT, N_OUTPUT_X, CVC_LEFT, CVC_NEAR = 12.0, 26.8, -25.0, -20.1, 31.0, 14.0 + WIDER

# x of the vertical runs beside the array
GND_X, VBIAS_X, VCAS_X, BASE_DROP_X, REPB_DROP_X, VDD_X = 80.5, -78.0, -76.0, -73.5, -71.5, 76.0
# each side's port is the left end of its base line, at the cell's edge
PORT_X = -81.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def square(self, layer, x, y, size):
        """A via or contact centred on the grid point nearest (x, y), so that its size survives snapping."""
        x, y, half = snap(x), snap(y), size / 2
        self.cell.add(gdstk.rectangle((round(x - half, 4), round(y - half, 4)), (round(x + half, 4), round(y + half, 4)), *LAYER[layer]))

    def label(self, text, metal, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[metal][0], texttype=25))

    def vias(self, via, x0, y0, x1, y1, enclosure=None):
        """An array of vias filling the box less the enclosure; at least one, centred. Returns the count."""
        size, space, wide_space, low, high = VIA_RULES[via]
        inset = max(low, high) if enclosure is None else enclosure
        width, height = abs(x1 - x0) - 2 * inset, abs(y1 - y0) - 2 * inset

        def count(length, gap):
            return max(1, int((length + gap + 1e-6) // (size + gap)))

        nx, ny = count(width, space), count(height, space)
        if nx > 3 and ny > 3:
            nx, ny = count(width, wide_space), count(height, wide_space)
            space = wide_space
        # the centre on the grid, so that every via of the array snaps by the same amount
        cx, cy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        for i in range(nx):
            for j in range(ny):
                x = cx + (i - (nx - 1) / 2) * (size + space)
                y = cy + (j - (ny - 1) / 2) * (size + space)
                self.square(via, x, y, size)
        return nx * ny

    def stack(self, x, y, width, height, low, high):
        """Pads on every metal from low to high centred on (x, y), with via arrays between them. Returns via counts."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        vias = [VIAS[METALS.index(metal)] for metal in levels[:-1]]
        pads = {}
        for k, metal in enumerate(levels):
            need = MIN_WIDTH[metal]
            if k > 0:
                size, _, _, _, upper = VIA_RULES[vias[k - 1]]
                need = max(need, size + 2 * upper)
            if k < len(vias):
                size, _, _, lower, _ = VIA_RULES[vias[k]]
                need = max(need, size + 2 * lower)
            pads[metal] = (max(width, need), max(height, need))
            w, h = pads[metal]
            self.box(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        counts = {}
        for k, via in enumerate(vias):
            _, _, _, lower, upper = VIA_RULES[via]
            (w0, h0), (w1, h1) = pads[levels[k]], pads[levels[k + 1]]
            w, h = min(w0 - 2 * lower, w1 - 2 * upper), min(h0 - 2 * lower, h1 - 2 * upper)
            counts[via] = self.vias(via, x - w / 2, y - h / 2, x + w / 2, y + h / 2, 0.0)
        return counts


def read_passives(path):
    """{instance: (model, {w, l, b})} for every cap_cmim, rppd and rsil of the netlist."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if word in passives.PCELLS]
        if models:
            values = dict(re.findall(r"(\w+)=([\w.]+)", line))
            found[words[0].lower()] = (models[0], {key: values[key] for key in ("w", "l", "b") if key in values})
    return found


class Core:
    def __init__(self, netlist=NETLIST):
        self.library = gdstk.Library("lna_core_lib", unit=1e-6, precision=1e-9)
        kit = gdstk.read_gds(str(KIT_GDS))
        self.npn = kit["npn13G2"]
        for cell in [self.npn, *self.npn.dependencies(True)]:
            self.library.add(cell)
        self.top = self.library.new_cell("lna_core")
        self.draw = Drawing(self.top)
        self.passives = read_passives(netlist)
        self.placed = {}

    # kit cells

    def unit(self, x, y):
        self.top.add(gdstk.Reference(self.npn, (snap(x), snap(y))))
        self.ring_contacts(x, y)

    def ring_contacts(self, x, y):
        ring_x, bottom, top = RING_CENTRE
        for side in (-1, 1):
            for k in range(7):
                self.contact(x + side * ring_x, y + bottom + k * (top - bottom) / 6)
        for ring_y in (bottom, top):
            for k in range(5):
                self.contact(x - 2.0 + k, y + ring_y)

    def contact(self, x, y):
        self.draw.square("cont", x, y, 0.16)

    def row_mesh(self, x_left, count, origin_y):
        """M1 over the substrate rings of a row of abutted cells, with a strap at each cell boundary."""
        d = self.draw
        x_right = x_left + count * PITCH_X
        for k in range(count + 1):
            boundary = x_left + k * PITCH_X
            d.box("m1", max(boundary - 0.65, x_left), origin_y - 3.33, min(boundary + 0.65, x_right), origin_y + 3.78)
        d.box("m1", x_left, origin_y - 3.33, x_right, origin_y - 2.45)
        d.box("m1", x_left, origin_y + 2.98, x_right, origin_y + 3.78)

    def base_via(self, x, y, offset, pairs=1):
        """Base stripe of the unit at (x, y) to an M3 track at x + offset, through pairs of Via1 and Via2 stacked
        toward the emitter."""
        d = self.draw
        left, right, bottom, top = BASE_STRIPE
        d.box("m1", x + min(left, offset - 0.2), y + bottom, x + max(right, offset + 0.2), y + top)
        centre = snap(y + (bottom + top) / 2)
        for k in range(pairs):
            self._stripe_via(x + offset, centre + k * VIA_PITCH)
        if pairs > 1:
            for metal, half in (("m1", 0.2), ("m2", 0.2), ("m3", TRACK_W / 2)):
                d.box(metal, x + offset - half, centre - 0.2, x + offset + half, centre + (pairs - 1) * VIA_PITCH + 0.2)

    def collector_via(self, x, y, offset):
        d = self.draw
        left, right, bottom, top = COLLECTOR_STRIPE
        d.box("m1", x + min(left, offset - 0.2), y + bottom, x + max(right, offset + 0.2), y + top)
        self._stripe_via(x + offset, y + (bottom + top) / 2)

    def _stripe_via(self, x, y):
        d = self.draw
        d.square("via1", x, y, 0.19)
        d.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.square("via2", x, y, 0.19)
        d.box("m3", x - TRACK_W / 2, y - 0.2, x + TRACK_W / 2, y + 0.2)

    def emitter_stack(self, x, y, top_metal, offset=0.0):
        """Emitter pad up to M3, M5 or TopMetal1 (two TopVia1 at x + offset). Returns the unit's own resistance."""
        d = self.draw
        left, right, bottom, top = EMITTER_PAD
        ohms = 0.0
        levels = METALS[1:METALS.index(top_metal) + 1]
        for lower, upper in zip(levels, levels[1:]):
            via = VIAS[METALS.index(lower)]
            if via == "topvia1":
                stub_left, stub_right = min(left, offset - 0.33), max(right, offset + 0.33)
                d.box("m5", x + stub_left, y + bottom, x + stub_right, y + top)
                ohms += SHEET_OHM["m5"] * abs(offset) / (top - bottom)
                for dy in (-0.42, 0.42):
                    d.square("topvia1", x + offset, y + (bottom + top) / 2 + dy, 0.42)
                count = 2
            else:
                d.box(upper, x + left, y + bottom, x + right, y + top)
                count = d.vias(via, x + left + 0.1, y + bottom + 0.1, x + right - 0.1, y + top - 0.1, 0.05)
            ohms += VIA_OHM[via] / count
        return ohms

    def dummy(self, x, y):
        d = self.draw
        d.box("m1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
        d.box("m1", x - 2.75, y - 0.2, x + 2.75, y + 0.2)

    # passives

    def passive(self, instance):
        model, values = self.passives[instance]
        path, name = passives.draw(model, values)
        if name not in self.placed:
            cell = gdstk.read_gds(str(path))[name]
            self.library.add(cell)
            self.placed[name] = cell
        return self.placed[name]

    def place(self, instance, x, y):
        """Places a passive with its lower left corner at (x, y); returns its cell and origin."""
        cell = self.passive(instance)
        (left, bottom), _ = cell.bounding_box()
        origin = (snap(x - left), snap(y - bottom))
        self.top.add(gdstk.Reference(cell, origin))
        return cell, origin

    @staticmethod
    def size(cell):
        (left, bottom), (right, top) = cell.bounding_box()
        return right - left, top - bottom

    def terminals(self, cell, origin):
        """The M1 pins of a resistor, lowest first, as boxes in the top cell."""
        pins = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (8, 2)]
        pins.sort(key=lambda pin: (pin[0][1], pin[0][0]))
        return [(origin[0] + a[0], origin[1] + a[1], origin[0] + b[0], origin[1] + b[1]) for a, b in pins]

    def mim_plates(self, cell, origin):
        """(top plate on TopMetal1, bottom plate on Metal5, MIM) as boxes."""
        found = {}
        for polygon in cell.polygons:
            key = (polygon.layer, polygon.datatype)
            if key in ((126, 0), (67, 0), (36, 0)):
                (a, b) = polygon.bounding_box()
                found[key] = (origin[0] + a[0], origin[1] + a[1], origin[0] + b[0], origin[1] + b[1])
        return found[(126, 0)], found[(67, 0)], found[(36, 0)]

    # floorplan

    def column_x(self, column):
        return -HALF_W + (column + 0.5) * PITCH_X

    @staticmethod
    def array_y(row):
        return -HALF_H + row * PITCH_Y + CELL_BELOW

    @staticmethod
    def out(side, distance):
        return side * (HALF_H + distance)

    def build(self):
        self.tracks = {"P": [], "N": [], "REP": []}
        self.lines = {}
        self.stacks = {}
        self.cascodes = []
        self.array()
        self.ring_ties()
        self.emitter_buses()
        self.bottom_side()
        self.top_side()
        self.spines()
        return self.library

    def column_plan(self):
        """(net, base track side) of each inner column, left to right."""
        swap = {"P": "N", "N": "P", "R": "REP"}
        left = [("REP" if kind == "R" else kind, sign) for kind, sign in zip(LEFT_HALF, LEFT_SIGNS)]
        return left + [(swap[kind], -sign) for kind, sign in reversed(list(zip(LEFT_HALF, LEFT_SIGNS)))]

    def array(self):
        d = self.draw
        plan = self.plan = self.column_plan()
        for column in range(COLUMNS):
            for row in range(ROWS):
                x, y = self.column_x(column), self.array_y(row)
                self.unit(x, y)
                if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
                    self.dummy(x, y)
        for row in range(ROWS):
            self.row_mesh(-HALF_W, COLUMNS, self.array_y(row))
        d.box("m1", -HALF_W, -HALF_H, -HALF_W + 0.75, HALF_H)
        d.box("m1", HALF_W - 0.75, -HALF_H, HALF_W, HALF_H)
        counted = {"P": 0, "N": 0, "REP": 0}
        for a, (net, sign) in enumerate(plan):
            x = self.column_x(a + 1)
            for row in range(1, 11):
                counted[net] += 1
                y = self.array_y(row)
                self.base_via(x, y, sign * BASE_OFFSET, BASE_VIA_PAIRS)
                self.collector_via(x, y, -sign * COLLECTOR_OFFSET)
                stub = sign if net == "REP" else -sign
                self.unit_ohms = self.emitter_stack(x, y, "tm1", stub * EMITTER_OFFSET)
                self.tracks[net].append((a, x, sign, y))
        assert counted == {"P": SIDE_UNITS, "N": SIDE_UNITS, "REP": REPLICA_UNITS}, counted
        assert 2 * COLUMNS + 2 * (ROWS - 2) == DUMMIES

    def ring_ties(self):
        """The array's mesh to the GND straps at both sides."""
        d = self.draw
        for row in range(0, ROWS + 1, 2):
            y = -HALF_H + row * PITCH_Y
            low, high = max(y - 0.65, -HALF_H), min(y + 0.65, HALF_H)
            d.box("m1", -GND_X - 0.5, low, -HALF_W, high)
            d.box("m1", HALF_W, low, GND_X + 0.5, high)
        d.label("GND", "m1", -HALF_W + 0.3, 0.0)

    # lines and buses

    def line(self, metal, side, band, x0, x1):
        d0, d1 = band
        self.draw.box(metal, x0, self.out(side, d0), x1, self.out(side, d1))
        return self.out(side, (d0 + d1) / 2)

    def facing(self, net, a, sign):
        """What a column's base track faces across its edge: the ring's dummies, the same side's base track, or
        another column's track."""
        neighbour = a + sign
        if not 0 <= neighbour < len(self.plan):
            return "dummy"
        return "pair" if self.plan[neighbour] == (net, -sign) else "other"

    def base_track(self, net, a, x, sign):
        """Centre and width of a column's base track."""
        if net == "REP":
            return x + sign * BASE_OFFSET, TRACK_W
        outer = {"dummy": PITCH_X / 2 + DUMMY_REACH, "pair": PITCH_X / 2,
                 "other": BASE_TRACK_INNER + BASE_TRACK_W}[self.facing(net, a, sign)]
        return x + sign * (BASE_TRACK_INNER + outer) / 2, outer - BASE_TRACK_INNER

    def m3_track(self, x, y_from, y_line, rows, width=TRACK_W):
        """An M3 track from a unit's via to a line, with Via3 at its end, in two columns on a wide track."""
        d = self.draw
        toward = 1 if y_line > y_from else -1
        d.box("m3", x - width / 2, y_from - toward * 0.2, x + width / 2, y_line + toward * (0.2 + 0.205 * (rows - 1)))
        columns = 2 if width >= 2 * 0.19 + 0.22 + 0.1 else 1
        x, y_line = snap(x), snap(y_line)
        for k in range(rows):
            cy = y_line + (k - (rows - 1) / 2) * VIA_PITCH
            for j in range(columns):
                d.square("via3", x + (j - (columns - 1) / 2) * VIA_PITCH, cy, 0.19)

    def unit_lines(self, net, side, base_band, collector_band):
        """M4 lines for one net group's bases and collectors, and the M3 tracks down or up to them; a side's bases
        go to its TopMetal2 line instead."""
        by_column = {}
        for a, x, sign, y in self.tracks[net]:
            by_column.setdefault((a, x, sign), []).append(y)
        xs = [x for _, x, _ in by_column]
        left, right = min(min(xs) - 3.0, LINE_LEFT), max(max(xs) + 3.0, 66.0)
        collector_y = self.line("m4", side, collector_band, left, right)
        collector_rows = 2 if collector_band[1] - collector_band[0] >= 1.0 else 1
        if net == "REP":
            base_y = self.line("m4", side, base_band, left, right)
            base_rows = max(1, int((base_band[1] - base_band[0] - 0.4 + 0.22) // VIA_PITCH))
        else:
            base_y, base_rows = self.base_line(net, side, base_band, by_column), 0
        for (a, x, sign), ys in by_column.items():
            far = max(ys) if side < 0 else min(ys)
            if net == "REP":
                self.m3_track(x + sign * BASE_OFFSET, far + (BASE_STRIPE[2] + BASE_STRIPE[3]) / 2, base_y, base_rows)
            self.m3_track(x - sign * COLLECTOR_OFFSET, far + (COLLECTOR_STRIPE[2] + COLLECTOR_STRIPE[3]) / 2,
                          collector_y, collector_rows)
        self.lines[net] = {"columns": by_column, "base": (base_y, base_band, base_rows),
                           "collector": (collector_y, collector_band, collector_rows), "span": (left, right)}
        return base_y, collector_y

    def stack_x(self, net, a, x, sign):
        """Centre of the stack that lifts a column's base track to the line, clear of its own narrowed strap."""
        if self.facing(net, a, sign) == "pair":
            return snap(x + sign * PITCH_X / 2)
        centre, _ = self.base_track(net, a, x, sign)
        return snap(x + sign * max(abs(centre - x), NARROW_STRAP_W - EMITTER_EDGE + 1.64 + STACK_W / 2))

    def base_line(self, net, side, band, columns):
        """A side's TopMetal2 line over its dummy row, the port at its left end, and each column's track and stack."""
        d = self.draw
        low, high = sorted((self.out(side, band[0]), self.out(side, band[1])))
        line_y = (low + high) / 2
        self.stacks[net] = {}
        for (a, x, sign), ys in columns.items():
            far = max(ys) if side < 0 else min(ys)
            centre, width = self.base_track(net, a, x, sign)
            stripe = far + (BASE_STRIPE[2] + BASE_STRIPE[3]) / 2
            toward = 1 if line_y > stripe else -1
            edge = high if toward > 0 else low
            d.box("m3", centre - width / 2, stripe - toward * 0.2, centre + width / 2, edge)
            stack_x = self.stack_x(net, a, x, sign)
            if stack_x in self.stacks[net]:
                self.stacks[net][stack_x][1].append((a, x, sign))
                continue
            x0, x1 = stack_x - STACK_W / 2, stack_x + STACK_W / 2
            for metal in ("m3", "m4", "m5", "tm1"):
                d.box(metal, x0, low, x1, high)
            ohms = 0.0
            for via in ("via3", "via4", "topvia1", "topvia2"):
                enclosure = max(VIA_RULES[via][3], VIA_RULES[via][4])
                ohms += VIA_OHM[via] / d.vias(via, x0, low, x1, high, enclosure)
            self.stacks[net][stack_x] = (ohms, [(a, x, sign)])
        right = max(self.stacks[net]) + STACK_W / 2 + 0.5
        d.box("tm2", PORT_X, low, right, high)
        d.label("BP" if side < 0 else "BN", "tm2", PORT_X + 1.0, line_y)
        # the bias chain's drop lands on Metal5 under the line's left end
        d.stack(BASE_DROP_X, line_y, 2.0, 2.0, "m5", "tm2")
        return line_y

    @staticmethod
    def narrowed(net):
        """Depth into the array over which a side's straps are narrow: past the deeper of the two lines by
        TopMetal1's space, the same on both sides, and short of the first units' TopVia1."""
        return -min(BASE_BAND[0], TOP_BASE_BAND[0]) + 1.65

    def emitter_buses(self):
        """TopMetal1 tracks from each emitter group to its TopMetal2 bus, which is tapped once."""
        d = self.draw
        emitter_y = (EMITTER_PAD[2] + EMITTER_PAD[3]) / 2
        self.bus = {}
        for net, side, band in (("P", -1, EMITTER_BAND), ("N", 1, EMITTER_BAND), ("REP", -1, REPLICA_BAND)):
            by_column = {}
            for a, x, sign, y in self.tracks[net]:
                by_column.setdefault((a, x, sign), []).append(y + emitter_y)
            y_near, y_far = self.out(side, band[0]), self.out(side, band[1])
            end = REPLICA_BUS_END if net == "REP" else BUS_END
            d.box("tm2", -end, y_near, end, y_far)
            feeds = []
            for (a, x, sign), ys in by_column.items():
                far = max(ys) if side < 0 else min(ys)
                end = far - side * 1.1
                if net == "REP":
                    left, right = x - REPLICA_STRAP_W / 2, x + REPLICA_STRAP_W / 2
                    d.box("tm1", left, end, right, y_far)
                else:
                    edge = x - sign * EMITTER_EDGE
                    narrow = self.out(side, -self.narrowed(net))
                    d.box("tm1", edge, end, edge + sign * EMITTER_TRACK_W, narrow)
                    d.box("tm1", edge, narrow, edge + sign * NARROW_STRAP_W, y_near)
                    left, right = sorted((edge, edge + sign * EMITTER_VIA_W))
                    d.box("tm1", left, y_near, right, y_far)
                count = d.vias("topvia2", left, y_near, right, y_far)
                feeds.append((x, sorted(ys, key=lambda value: side * value), count, (left + right) / 2))
            self.bus[net] = (feeds, y_near, y_far)
        d.label("EMP", "tm2", 0.0, self.out(-1, sum(EMITTER_BAND) / 2))
        d.label("EMN", "tm2", 0.0, self.out(1, sum(EMITTER_BAND) / 2))

    # cascodes

    def cascode_row(self, count, side, near, emitter_line, emitter_metal, base_line, collector_line, x_left=None):
        """A row of cascode units; emitters go toward the array, bases and collectors away from it."""
        d = self.draw
        origin = self.out(side, near) + (-CELL_ABOVE if side < 0 else CELL_BELOW)
        x_left = -count * PITCH_X / 2 if x_left is None else x_left
        x_right = x_left + count * PITCH_X
        self.row_mesh(x_left, count, origin)
        for y in (origin - 2.9, origin + 3.35):
            d.box("m1", -GND_X - 0.5, y - 0.4, x_left, y + 0.4)
            d.box("m1", x_right, y - 0.4, GND_X + 0.5, y + 0.4)
        emitter_y = origin + (EMITTER_PAD[2] + EMITTER_PAD[3]) / 2
        row = {"xs": [], "origin": origin, "emitter_line": emitter_line, "collector_line": collector_line}
        self.cascodes.append(row)
        for k in range(count):
            x = x_left + (k + 0.5) * PITCH_X
            self.unit(x, origin)
            self.base_via(x, origin, -BASE_OFFSET)
            self.collector_via(x, origin, BASE_OFFSET)
            self.m3_track(x - BASE_OFFSET, origin + (BASE_STRIPE[2] + BASE_STRIPE[3]) / 2, base_line, 1)
            self.m3_track(x + BASE_OFFSET, origin + (COLLECTOR_STRIPE[2] + COLLECTOR_STRIPE[3]) / 2, collector_line, 2)
            row["unit_ohms"] = self.emitter_stack(x, origin, emitter_metal)
            half = (EMITTER_PAD[1] - EMITTER_PAD[0]) / 2
            d.box(emitter_metal, x - half, emitter_y, x + half, emitter_line - side * 0.6)
            via = "via3" if emitter_metal == "m3" else "via4"
            row["emitter_vias"] = d.vias(via, x - half, emitter_line - 0.6, x + half, emitter_line + 0.6, 0.1)
            row["xs"].append(x)
        return x_left

    # bias resistors

    def chain(self, names, x_left, y_bottom):
        """Resistor segments side by side in series; returns the first segment's lower pin and the free end."""
        d = self.draw
        pins = []
        for k, name in enumerate(names):
            cell, origin = self.place(name, x_left + 2.5 * k, y_bottom)
            pins.append(self.terminals(cell, origin))
        for k in range(len(names) - 1):
            joint = 1 if k % 2 == 0 else 0
            a, b = pins[k][joint], pins[k + 1][joint]
            d.box("m1", a[0], a[1], b[2], b[3])
        end = pins[-1][1] if len(names) % 2 == 1 else pins[-1][0]
        return pins[0][0], end

    def bias_chain(self, names, x_left, y_bottom, vbias_y):
        """A chain from VBIAS (its first pin) to a base net; returns the VBIAS pin's x and the end's centre on M4."""
        d = self.draw
        start, end = self.chain(names, x_left, y_bottom)
        cx = (start[0] + start[2]) / 2
        d.box("m1", start[0], vbias_y - 0.3, start[2], start[3])
        d.square("via1", cx, vbias_y, 0.19)
        d.box("m2", cx - 0.3, vbias_y - 0.3, cx + 0.3, vbias_y + 0.3)
        ex, ey = (end[0] + end[2]) / 2, (end[1] + end[3]) / 2
        self.draw.stack(ex, ey, 0.46, 0.46, "m1", "m4")
        return cx, (ex, ey)

    # capacitors

    def top_plate(self, cell, origin):
        """TopMetal2 over a MIM's top plate, joined by TopVia2; returns that TopMetal2 box."""
        plate, _, _ = self.mim_plates(cell, origin)
        x0, y0, x1, y1 = plate
        # TopMetal2 wider than 30 um needs slits, so a wide plate gets a comb of strips
        strips = 1 if x1 - x0 <= 28.0 else math.ceil((x1 - x0 + 3.0) / 15.0)
        pitch = (x1 - x0 + 3.0) / strips
        for k in range(strips):
            left = x0 + k * pitch
            self.draw.box("tm2", left, y0, left + pitch - 3.0, y1)
            self.draw.vias("topvia2", left, y0, left + pitch - 3.0, y1, 0.6)
        if strips > 1:
            self.draw.box("tm2", x0, y0, x1, y0 + 4.0)
        return plate

    def tank(self, side, x_left, edge, line_y, drop_x, net, feeder=None):
        """Two CT plates and RT between the output line and VDD; returns the y of their VDD feeder."""
        d = self.draw
        names = {"OUTP": ("xctp1", "xctp2", "xrtp"), "OUTN": ("xctn1", "xctn2", "xrtn")}[net]
        x = x_left
        plates = []
        for name in names[:2]:
            width, height = self.size(self.passive(name))
            y = edge - height if side < 0 else edge
            cell, origin = self.place(name, x, y)
            plates.append(self.mim_plates(cell, origin))
            self.top_plate(cell, origin)
            x += width + 0.6
        top_a, top_b = plates[0][0], plates[1][0]
        # the plates stand apart for TopMetal1 spacing, and their Metal5 is joined across the gap
        first, second = plates[0][1], plates[1][1]
        d.box("m5", first[2] - 0.1, max(first[1], second[1]), second[0] + 0.1, min(first[3], second[3]))
        middle = (max(top_a[1], top_b[1]) + min(top_a[3], top_b[3])) / 2
        d.box("tm2", top_a[2] - 1, middle - 3, top_b[0] + 1, middle + 3)
        bottom_plates = [plate[1] for plate in plates]
        far = min(p[1] for p in bottom_plates) if side < 0 else max(p[3] for p in bottom_plates)
        if feeder is None:
            feeder = far + side * 0.5
        d.box("m5", bottom_plates[0][0], far - side * 0.5, bottom_plates[1][2], feeder)
        d.box("m5", bottom_plates[0][0], feeder - side * 1.0, VDD_X + 1.0, feeder + side * 1.0)
        # the output runs on Metal5 between the replica cascodes' stubs and under the replica's bus
        join = edge - side * 2.5
        self.draw.stack(drop_x, line_y, 2.0, 1.2, "m4", "m5")
        d.box("m5", drop_x - 1.0, line_y, drop_x + 1.0, join)
        self.draw.stack(drop_x, join, 2.0, 2.0, "m5", "tm2")
        d.box("tm2", drop_x - 1.0, join, drop_x + 1.0, (top_a[1] + top_a[3]) / 2)
        d.label(net, "m4", drop_x, line_y)
        # load resistor beside the plates, output pin toward the array
        width, height = self.size(self.passive(names[2]))
        x += 2.0
        y = edge - 3.0 - height if side < 0 else edge + 3.0
        cell, origin = self.place(names[2], x, y)
        low, high = self.terminals(cell, origin)
        output, supply = (high, low) if side < 0 else (low, high)
        cx = (low[0] + low[2]) / 2
        out_y = (output[1] + output[3]) / 2 - side * 1.6
        vdd_y_pin = (supply[1] + supply[3]) / 2 + side * 1.6
        d.box("m1", cx - 0.5, min(out_y, output[1]), cx + 0.5, max(out_y, output[3]))
        d.box("m1", cx - 0.5, min(vdd_y_pin, supply[1]), cx + 0.5, max(vdd_y_pin, supply[3]))
        d.stack(cx, out_y, 2.0, 2.0, "m1", "tm2")
        d.box("tm2", top_b[2] - 1, out_y - 1.0, cx, out_y + 1.0)
        d.stack(cx, vdd_y_pin, 1.0, 1.0, "m1", "m5")
        d.box("m5", bottom_plates[1][2] - 1, vdd_y_pin - 0.5, cx, vdd_y_pin + 0.5)
        return feeder

    # sides

    def bottom_side(self):
        d = self.draw
        side = -1
        bp_y, midp_y = self.unit_lines("P", side, BASE_BAND, MIDDLE_BAND)
        repb_y, repm_y = self.unit_lines("REP", side, REPLICA_BASE_BAND, REPLICA_COLLECTOR_BAND)
        d.box("m4", REPB_DROP_X - 0.5, repb_y - 0.3, -60.0, repb_y + 0.3)

        # cascodes of the P side, then the replica's
        vcas_p = self.out(side, BOTTOM_CASCODES + 8.3)
        outp = self.out(side, BOTTOM_CASCODES + 9.8)
        self.cascode_row(15, side, BOTTOM_CASCODES, midp_y, "m3", vcas_p, outp, CASCODE_LEFT)
        vcas_r = self.out(side, REPLICA_CASCODES + 8.3)
        repc = self.out(side, REPLICA_CASCODES + 9.8)
        self.cascode_row(20, side, REPLICA_CASCODES, repm_y, "m5", vcas_r, repc)
        d.box("m4", VCAS_X - 0.5, vcas_p - 0.3, 68.0, vcas_p + 0.3)
        d.box("m4", LINE_LEFT, outp - 0.6, LINE_RIGHT, outp + 0.6)
        d.box("m4", VCAS_X - 0.5, vcas_r - 0.3, 68.0, vcas_r + 0.3)
        d.box("m4", -68.0, repc - 0.6, 68.0, repc + 0.6)
        d.label("REPC", "m4", 60.0, repc)
        self.vcas_ends = [vcas_p, vcas_r]

        # passives
        edge = self.out(side, BOTTOM_PASSIVES)
        vbias_y = edge - 7.5
        _, rbr_end = self.bias_chain(["xrbr1", "xrbr2", "xrbr3"], -66.0, edge - 6.0, vbias_y)
        rbp_start, rbp_end = self.bias_chain(["xrbp1", "xrbp2", "xrbp3", "xrbp4"], -56.0, edge - 6.0, vbias_y)
        self.vbias_ends = [vbias_y]
        d.box("m2", VBIAS_X - 0.5, vbias_y - 0.3, rbp_start + 0.3, vbias_y + 0.3)
        self.drop(REPB_DROP_X, repb_y, rbr_end)
        self.drop(BASE_DROP_X, bp_y, rbp_end, on_metal5=True)
        self.vdd_ends = [self.tank(side, P_TANK_LEFT, edge, outp, P_OUTPUT_X, "OUTP")]
        self.rer(edge)

    def top_side(self):
        d = self.draw
        side = 1
        bn_y, midn_y = self.unit_lines("N", side, TOP_BASE_BAND, MIDDLE_BAND)
        vcas_n = self.out(side, TOP_CASCODES + 8.3)
        outn = self.out(side, TOP_CASCODES + 9.8)
        self.cascode_row(15, side, TOP_CASCODES, midn_y, "m3", vcas_n, outn, CASCODE_LEFT)
        d.box("m4", VCAS_X - 0.5, vcas_n - 0.3, LINE_RIGHT, vcas_n + 0.3)
        d.box("m4", LINE_LEFT, outn - 0.6, LINE_RIGHT, outn + 0.6)
        self.vcas_ends.append(vcas_n)

        edge = self.out(side, TOP_PASSIVES)
        vbias_y = edge + 1.5
        rbn_start, rbn_end = self.bias_chain(["xrbn1", "xrbn2", "xrbn3", "xrbn4"], -56.0, edge + 3.0, vbias_y)
        self.vbias_ends.append(vbias_y)
        d.box("m2", VBIAS_X - 0.5, vbias_y - 0.3, rbn_start + 0.3, vbias_y + 0.3)
        self.drop(BASE_DROP_X, bn_y, rbn_end, on_metal5=True)
        cvc_top = self.cvc(vcas_n)
        self.vdd_ends.append(self.tank(side, N_TANK_LEFT, edge, outn, N_OUTPUT_X, "OUTN", cvc_top + 2.0))

    def drop(self, x, line_y, end, on_metal5=False):
        """M5 from a line beside the array to a resistor chain's end."""
        d = self.draw
        ex, ey = end
        if not on_metal5:
            d.stack(x, line_y, 1.0, 0.6, "m4", "m5")
        d.stack(x, ey, 1.0, 0.6, "m4", "m5")
        d.box("m5", x - 0.5, line_y, x + 0.5, ey)
        d.box("m4", x, ey - 0.3, ex, ey + 0.3)

    def cvc(self, vcas_y):
        """CVC at the top right, its top plate to the VCAS line and its bottom plate to the right GND strap."""
        d = self.draw
        cell, origin = self.place("xcvc", CVC_LEFT, self.out(1, CVC_NEAR))
        plate, bottom, mim = self.mim_plates(cell, origin)
        self.top_plate(cell, origin)
        x = bottom[0] - 2.0
        d.stack(x, vcas_y, 2.0, 0.6, "m4", "tm2")
        d.box("tm2", x - 1.0, vcas_y - 1.0, plate[0] + 2.0, vcas_y + 1.0)
        tab_y = (bottom[1] + bottom[3]) / 2
        d.box("m5", bottom[2] - 0.5, tab_y - 1.5, bottom[2] + 2.5, tab_y + 1.5)
        d.stack(bottom[2] + 1.5, tab_y, 2.0, 3.0, "m1", "m5")
        d.box("m1", bottom[2] + 1.0, tab_y - 1.0, GND_X + 0.5, tab_y + 1.0)
        self.gnd_top = tab_y + 1.0
        return bottom[3]

    def rer(self, edge):
        """RER's strips stacked below the replica's bus, every second one mirrored so that facing pins share a pad."""
        d = self.draw
        names = sorted((name for name in self.passives if re.fullmatch(r"xrer\d+", name)), key=lambda name: int(name[4:]))
        if len({repr(self.passives[name]) for name in names}) != 1 or len(names) % 2:
            raise ValueError("RER must be an even number of strips of one size")
        cell = self.passive(names[0])
        _, (_, top) = cell.bounding_box()
        far, near = self.terminals(cell, (0.0, 0.0))
        f0, f1, n0, n1 = far[1], far[3], near[1], near[3]

        # strips end short of the P side's tank plates, which the planes must not reach
        x = snap(P_TANK_LEFT - 2.0 + 0.07 - near[2])
        pin_left, pin_right = x + near[0], x + near[2]
        ys = [snap(edge - 9.0 - top)]
        for k in range(1, len(names)):
            step = 2 * f0 - RER_GAP if k % 2 else -2 * n1 - RER_GAP
            ys.append(snap(ys[-1] + step))
        for k, y in enumerate(ys):
            self.top.add(gdstk.Reference(cell, (x, y), x_reflection=k % 2 == 1))

        # near pads from the top, then far plates, as (y0, y1, strips)
        pads = [(ys[0] + n0, edge - 0.5, 1)]
        pads += [(ys[k + 1] + n0, ys[k] - n0, 2) for k in range(1, len(names) - 1, 2)]
        pads.append((ys[-1] - n1 - RER_GAP, ys[-1] - n0, 1))
        plates = [(ys[k + 1] - f1, ys[k] + f1, 2) for k in range(0, len(names), 2)]
        # planes stay under the 30 um width above which the kit's rules ask for slits
        region = (max(pin_left + 0.07, pin_right - 0.07 - 29.5), pads[-1][0], pin_right - 0.07, edge - 0.5)
        units = REPLICA_UNITS / len(names)

        # near pads and planes
        segments = []
        for y0, y1, strips in pads:
            for metal in ("m1", "m2"):
                d.box(metal, pin_left, y0, pin_right, y1)
            for via in ("via1", "via2"):
                count = d.vias(via, region[0], y0, region[2], y1)
                segments.append((VIA_OHM[via] / count, 0.0, strips * units))
        for metal, via in zip(METALS[2:], VIAS[2:]):
            d.box(metal, *region)
            count = d.vias(via, *region)
            segments.append((VIA_OHM[via] / count, 0.0, REPLICA_UNITS))
        d.box("tm2", *region)
        segments.append(wire("tm2", (region[3] - region[1]) / 2, region[2] - region[0], REPLICA_UNITS))

        # far plates on Metal1 and Metal2, in parallel, to the REPG bar
        bar_left, bar_right = pin_left - 4.5, pin_left - 0.5
        bar_bottom, bar_top = plates[-1][0], plates[0][1]
        label_y = (plates[len(plates) // 2][0] + plates[len(plates) // 2][1]) / 2
        sheet = 1 / (1 / SHEET_OHM["m1"] + 1 / SHEET_OHM["m2"])
        for metal in ("m1", "m2"):
            d.box(metal, bar_left, bar_bottom, bar_right, bar_top)
        d.vias("via1", bar_left, bar_bottom, bar_right, bar_top)
        for y0, y1, strips in plates:
            for metal in ("m1", "m2"):
                d.box(metal, bar_left, y0, pin_right, y1)
            d.vias("via1", bar_right + 0.3, y0, pin_right - 0.07, y1)
            # current enters evenly along the pin, so a third of the pin's length counts
            length = (pin_right - pin_left) / 3 + (pin_left - (bar_left + bar_right) / 2)
            segments.append((sheet * length / (y1 - y0), 0.0, strips * units))
            segments.append((sheet * abs((y0 + y1) / 2 - label_y) / (bar_right - bar_left), 0.0, strips * units))
        d.label("REPG", "m1", (bar_left + bar_right) / 2, label_y)
        self.rer_pad = region
        self.rer_segments = segments

    def spines(self):
        d = self.draw
        d.box("m5", VBIAS_X - 0.5, min(self.vbias_ends), VBIAS_X + 0.5, max(self.vbias_ends))
        for y in self.vbias_ends:
            d.stack(VBIAS_X, y, 1.0, 0.6, "m2", "m5")
        d.label("VBIAS", "m5", VBIAS_X, 0.0)
        d.box("m5", VCAS_X - 0.5, min(self.vcas_ends), VCAS_X + 0.5, max(self.vcas_ends))
        for y in self.vcas_ends:
            d.stack(VCAS_X, y, 1.0, 0.6, "m4", "m5")
        d.label("VCAS", "m5", VCAS_X, 0.0)
        low, high = min(self.vdd_ends), max(self.vdd_ends)
        d.box("m5", VDD_X - 1.0, low - 1.5, VDD_X + 1.0, high + 1.5)
        d.label("VDD", "m5", VDD_X, 0.0)
        for x in (-GND_X, GND_X):
            d.box("m1", x - 0.5, low - 2.0, x + 0.5, self.gnd_top)

    # emitter paths

    def emitter_network(self, net):
        """Segments of one emitter path as (ohms, henries, units carried), from every unit to its tap."""
        feeds, y_near, y_far = self.bus[net]
        bus_y = (y_near + y_far) / 2
        bus_width = abs(y_far - y_near)
        track_width = REPLICA_STRAP_W if net == "REP" else EMITTER_TRACK_W
        via_width = REPLICA_STRAP_W if net == "REP" else EMITTER_VIA_W
        segments = []
        injections = []
        side = 1 if y_near > 0 else -1
        narrow = y_near if net == "REP" else self.out(side, -self.narrowed(net))
        for x, ys, count, via_x in feeds:
            segments += [(self.unit_ohms, 0.0, 1)] * len(ys)
            for k in range(1, len(ys)):
                segments.append(wire("tm1", abs(ys[k] - ys[k - 1]), track_width, k))
            segments.append(wire("tm1", abs(ys[-1] - narrow), track_width, len(ys)))
            if narrow != y_near:
                segments.append(wire("tm1", abs(narrow - y_near), NARROW_STRAP_W, len(ys)))
            segments.append(wire("tm1", abs(y_near - bus_y), via_width, len(ys)))
            segments.append((VIA_OHM["topvia2"] / count, 0.0, len(ys)))
            injections.append((via_x, len(ys)))
        return segments + gather(injections, 0.0, ("tm2",), bus_width)

    def column_segments(self, columns, line, stripe, offset, pairs, sign_of, width=TRACK_W):
        """Each unit's via pairs and each column's Metal3 track and Via3 to its line, and the line's injections."""
        line_y, band, rows = line
        segments, injections = [], []
        for (a, x, sign), ys in columns.items():
            stripes = sorted((y + (stripe[2] + stripe[3]) / 2 for y in ys), key=lambda value: abs(value - line_y), reverse=True)
            segments += [((VIA_OHM["via1"] + VIA_OHM["via2"]) / pairs, 0.0, 1)] * len(ys)
            for k in range(1, len(stripes)):
                segments.append(wire("m3", abs(stripes[k] - stripes[k - 1]), width, k))
            segments.append(wire("m3", abs(stripes[-1] - line_y), width, len(ys)))
            segments.append((VIA_OHM["via3"] / (rows * (2 if width > TRACK_W else 1)), 0.0, len(ys)))
            injections.append((x + sign_of(sign) * offset, len(ys)))
        return segments, injections

    def base_network(self, net):
        """Segments of one side's base path, from the port at the line's left end through the line, the stacks and
        the tracks to every unit's base."""
        info = self.lines[net]
        line_y, band, _ = info["base"]
        segments = []
        for (a, x, sign), ys in info["columns"].items():
            _, width = self.base_track(net, a, x, sign)
            stripes = sorted((y + (BASE_STRIPE[2] + BASE_STRIPE[3]) / 2 for y in ys), key=lambda value: abs(value - line_y),
                             reverse=True)
            segments += [((VIA_OHM["via1"] + VIA_OHM["via2"]) / BASE_VIA_PAIRS, 0.0, 1)] * len(ys)
            for k in range(1, len(stripes)):
                segments.append(wire("m3", abs(stripes[k] - stripes[k - 1]), width, k))
            segments.append(wire("m3", abs(stripes[-1] - line_y), width, len(ys)))
        injections = []
        for stack_x, (ohms, members) in self.stacks[net].items():
            units = sum(len(info["columns"][member]) for member in members)
            segments.append((ohms, 0.0, units))
            injections.append((stack_x, units))
        line = line_network(injections, [(PORT_X, 1e-9)], ("tm2",), abs(band[1] - band[0]))
        return segments + [line]

    def middle_network(self, net, row):
        """Segments of one side's middle net, from the input units' collectors along the line to the cascodes'
        emitters, weighted by the side's whole current."""
        info = self.lines[net]
        line_y, band, _ = info["collector"]
        segments, injections = self.column_segments(info["columns"], info["collector"], COLLECTOR_STRIPE,
                                                    COLLECTOR_OFFSET, 1, lambda sign: -sign)
        share = SIDE_UNITS / len(row["xs"])
        emitter_y = row["origin"] + (EMITTER_PAD[2] + EMITTER_PAD[3]) / 2
        half = (EMITTER_PAD[1] - EMITTER_PAD[0]) / 2
        for x in row["xs"]:
            segments.append((row["unit_ohms"], 0.0, share))
            segments.append(wire("m3", abs(emitter_y - line_y), 2 * half, share))
            segments.append((VIA_OHM["via3"] / row["emitter_vias"], 0.0, share))
        sinks = [(x, -share) for x in row["xs"]]
        return segments + through_line(injections + sinks, ("m4",), band[1] - band[0])

    def collector_network(self, row, drop_x):
        """Segments of one side's output net, from the cascodes' collectors along the output line to its drop."""
        share = SIDE_UNITS / len(row["xs"])
        line_y = row["collector_line"]
        stripe_y = row["origin"] + (COLLECTOR_STRIPE[2] + COLLECTOR_STRIPE[3]) / 2
        segments = []
        for x in row["xs"]:
            segments.append((VIA_OHM["via1"] + VIA_OHM["via2"], 0.0, share))
            segments.append(wire("m3", abs(line_y - stripe_y), TRACK_W, share))
            segments.append((VIA_OHM["via3"] / 2, 0.0, share))
        return segments + gather([(x + BASE_OFFSET, share) for x in row["xs"]], drop_x, ("m4",), 1.2)

    def replica_tail(self, width):
        """The drop from the replica's bus to RER's planes, and RER's pads, vias and far plates."""
        x0, y0, x1, y1 = self.rer_pad
        _, y_near, y_far = self.bus["REP"]
        bus_y = (y_near + y_far) / 2
        return [wire("tm2", abs(bus_y - y1), width, REPLICA_UNITS)] + self.rer_segments

    def emitter_paths(self):
        """Sizes the replica's drop so that its path is n/m of a side's, draws it and returns the three paths."""
        side = effective(self.emitter_network("P"), SIDE_UNITS)
        other = effective(self.emitter_network("N"), SIDE_UNITS)
        rest = effective(self.emitter_network("REP"), REPLICA_UNITS)
        target = side[0] * SIDE_UNITS / REPLICA_UNITS
        x0, y0, x1, y1 = self.rer_pad
        _, y_near, y_far = self.bus["REP"]
        length = abs((y_near + y_far) / 2 - y1)
        spare = target - rest[0] - effective(self.replica_tail(1e9), REPLICA_UNITS)[0]
        width = SHEET_OHM["tm2"] * length / spare if spare > 0 else float("inf")
        width = min(max(width, MIN_WIDTH["tm2"]), x1 - x0)
        centre = (x0 + x1) / 2
        self.draw.box("tm2", centre - width / 2, y1 - 0.5, centre + width / 2, y_far)
        tail = effective(self.replica_tail(width), REPLICA_UNITS)
        replica = (rest[0] + tail[0], rest[1] + tail[1])
        return {"side": side, "other": other, "replica": replica, "drop_width": width}

    def wiring_paths(self):
        """Base, middle and output paths of each side, each R_eff and L as the emitter paths are."""
        rows = {"P": self.cascodes[0], "N": self.cascodes[2]}
        drops = {"P": P_OUTPUT_X, "N": N_OUTPUT_X}
        paths = {}
        for net in ("P", "N"):
            paths[f"base_{net.lower()}"] = effective(self.base_network(net), SIDE_UNITS)
            paths[f"middle_{net.lower()}"] = effective(self.middle_network(net, rows[net]), SIDE_UNITS)
            paths[f"output_{net.lower()}"] = effective(self.collector_network(rows[net], drops[net]), SIDE_UNITS)
        return paths


def sheet(metals):
    return 1 / sum(1 / SHEET_OHM[metal] for metal in metals)


def wire(metal, length, width, units):
    ohms = SHEET_OHM[metal] * length / width
    return ohms, partial_inductance(length, width, THICKNESS.get(metal, 0.5)), units


def gather(injections, feed_x, metals, width):
    """Segments of a straight line that collects (x, units) injections into one feed at feed_x."""
    segments = []
    for sign in (-1, 1):
        side = sorted([(abs(x - feed_x), units) for x, units in injections if (x - feed_x) * sign > 0], reverse=True)
        carried = 0
        for k, (distance, units) in enumerate(side):
            carried += units
            nearer = side[k + 1][0] if k + 1 < len(side) else 0.0
            ohms, henries, _ = wire(metals[0], distance - nearer, width, carried)
            segments.append((sheet(metals) * (distance - nearer) / width, henries, carried))
    return segments


def line_network(injections, feeds, metals, width):
    """A line that collects (x, units) injections into feeds, each (x, ohms) a resistor from the line to one
    common node, as one segment (ohms, 0, units) whose ohms is the network's R_eff: the mean drop of the units,
    each carrying one unit of current, over the whole current."""
    xs = sorted({x for x, _ in injections} | {x for x, _ in feeds})
    index = {x: k for k, x in enumerate(xs)}
    size = len(xs) + 1
    conductance = np.zeros((size, size))

    def join(a, b, ohms):
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    for left, right in zip(xs, xs[1:]):
        join(index[left], index[right], sheet(metals) * (right - left) / width)
    common = len(xs)
    for x, ohms in feeds:
        join(index[x], common, ohms)
    current = np.zeros(size)
    for x, units in injections:
        current[index[x]] += units
    # the common node is the reference
    drops = np.linalg.solve(conductance[:common, :common], current[:common])
    total = sum(units for _, units in injections)
    ohms = sum(units * drops[index[x]] for x, units in injections) / total ** 2
    return ohms, 0.0, total


def through_line(points, metals, width):
    """Segments of a straight line between sources (positive units) and sinks (negative) that balance, as
    (ohms, henries, units carried) with the current that crosses each stretch."""
    if abs(sum(units for _, units in points)) > 1e-9:
        raise ValueError("the sources and sinks on a line must balance")
    points = sorted(points)
    segments = []
    carried = 0.0
    for (x, units), (x_next, _) in zip(points, points[1:]):
        carried += units
        segments.append((sheet(metals) * (x_next - x) / width, 0.0, abs(carried)))
    return segments


def partial_inductance(length, width, thickness):
    """Partial self-inductance of a straight bar in henries (Grover's formula); nil for a stub shorter than wide."""
    if length <= width + thickness:
        return 0.0
    l, wt = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * l * (math.log(2 * l / wt) + 0.5 + 0.2235 * wt / l)


def effective(segments, units):
    """Current-weighted sums over segments: sum of R (N_s / N)^2, and the same for L."""
    ohms = sum(r * (n / units) ** 2 for r, _, n in segments)
    henries = sum(h * (n / units) ** 2 for _, h, n in segments)
    return ohms, henries


def write_paths(paths, wiring, path=PATHS):
    side_r, side_l = paths["side"]
    replica_r, _ = paths["replica"]
    lines = ["* generated by layout/lna_core.py from the drawn emitter, base, middle and output paths of lna_core",
             f"* side-referred mismatch of the replica path: {replica_r * REPLICA_UNITS / SIDE_UNITS - side_r:+.4f} ohm",
             f".param r_emitter_side={side_r:.4f} l_emitter_side={side_l * 1e12:.1f}p r_emitter_replica={replica_r:.4f}"]
    lines.append(".param " + " ".join(f"r_{name}={ohms:.4f}" for name, (ohms, _) in wiring.items()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    core = Core()
    library = core.build()
    paths = core.emitter_paths()
    wiring = core.wiring_paths()
    for name, (ohms, _) in wiring.items():
        print(f"{name} path: R_eff {ohms:.4f} ohm")
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(GDS))
    write_paths(paths, wiring)
    (left, bottom), (right, top) = core.top.bounding_box()
    print(f"lna_core: {right - left:.1f} x {top - bottom:.1f} um, written to {GDS}")
    for name in ("side", "other", "replica"):
        ohms, henries = paths[name]
        print(f"emitter path {name}: R_eff {ohms:.4f} ohm, L {henries * 1e12:.1f} pH")
    mismatch = paths["replica"][0] * REPLICA_UNITS / SIDE_UNITS - paths["side"][0]
    print(f"replica drop width {paths['drop_width']:.2f} um, side-referred mismatch {mismatch:+.4f} ohm")
    if abs(mismatch) > MISMATCH_OHM:
        print(f"the replica's wiring is off n/m of a side's by more than {MISMATCH_OHM} ohm side-referred, "
              f"so RER must differ from n/m of LE's resistance by {-mismatch * SIDE_UNITS / REPLICA_UNITS:+.4f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
