#!/usr/bin/env python3
"""zantank core layout: zt_pair and zt_tank, drawn with klayout.db around the kit's Magic device cells."""

import os
import subprocess
import sys

import klayout.db as db

# pair sizes (cells/zt_pair.spice), finger width in um
PAIR_FINGER_WIDTH = 5.0
NMOS_FINGER_WIDTH = 4.0
NMOS_LENGTH = 0.15
NMOS_FINGERS = 64
PMOS_LENGTH = 0.35
PMOS_FINGERS = 40
TAIL_LENGTH = 0.5
TAIL_FINGERS = 160
TAIL_ROWS = 4

# tank sizes (cells/zt_tank.spice)
VARACTOR_WIDTH = 2.0
VARACTOR_LENGTH = 0.18
VARACTOR_COUNT = 520
VARACTOR_ROW = 130
COUPLING_SIDE = 70.0
BANK_CAP_SIDE = 5.4
SWITCH_WIDTH = 4.5
SWITCH_FINGERS = 4
SWITCH_LENGTH = 0.15
BIAS_RESISTOR_LENGTH = 20.0
DRIVER_PMOS_WIDTH = 2.0
DRIVER_PMOS_LENGTH = 0.35
DRIVER_NMOS_WIDTH = 1.0
MID_CAP_SIDE = 10.0
SMALL_PMOS_WIDTH = 2.0
PRECHARGE_FINGER_WIDTH = 5.0
PRECHARGE_FINGERS = 20
PRECHARGE_LENGTH = 0.35
PRECHARGE_MID_WIDTH = 4.0
PRECHARGE_LOW_WIDTH = 4.0
FAST_HEAD_FINGER_WIDTH = 5.0
FAST_HEAD_FINGERS = 120
FAST_HEAD_LENGTH = 0.35
FAST_FOOT_FINGER_WIDTH = 5.0
FAST_FOOT_FINGERS = 6
FAST_RESISTOR_WIDTH = 2.85
FAST_RESISTOR_LENGTH = 1.5
FAST_HALF_LENGTH = 0.75
PRECHARGE_RESISTOR_LENGTH = 3.0
# high_po serpentines, their segments set by trial so that Magic's extraction reads 1000, 100
# and 50 um; the generator's bends do not add up to a fixed length a bend
GATE_RESISTOR_SEGMENTS = 40
GATE_RESISTOR_SEGMENT = 24.97
CHAIN_SEGMENTS = 4
CHAIN_SEGMENT = 25.855
CHAIN_HALF_SEGMENTS = 2
CHAIN_HALF_SEGMENT = 27.02

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
UNITS = os.path.join(OUT, "units")

# GDS layers of sky130
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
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
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
NPC = (95, 20)
PSDM = (94, 20)
PIN_PURPOSE = 16
LABEL_PURPOSE = 5

# cut size, spacing, and the enclosure kept on a narrow side and on a wide one, in nm
VIAS = {
    "mcon": (MCON, LI, MET1, 170, 190, 30, 60),
    "via1": (VIA1, MET1, MET2, 150, 170, 55, 85),
    "via2": (VIA2, MET2, MET3, 200, 200, 65, 85),
    "via3": (VIA3, MET3, MET4, 200, 200, 65, 90),
    "via4": (VIA4, MET4, MET5, 800, 800, 310, 310),
}
STACK = ["via1", "via2", "via3", "via4"]
METALS = [MET1, MET2, MET3, MET4, MET5]


def nm(value):
    """um to nm, on the 5 nm grid"""
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(spec)).insert(db.Box(x0, y0, x1, y1))
        return db.Box(x0, y0, x1, y1)

    def vias(self, kind, x0, y0, x1, y1, draw_metals=True):
        """fill a box with cuts of one kind; the box is where both metals overlap"""
        cut, lower, upper, size, space, narrow, wide = VIAS[kind]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if draw_metals:
            self.box(lower, x0, y0, x1, y1)
            self.box(upper, x0, y0, x1, y1)
        margin_x = wide if x1 - x0 >= size + 2 * wide else narrow
        margin_y = wide if y1 - y0 >= size + 2 * wide else narrow
        if min(margin_x, margin_y) < wide and max(margin_x, margin_y) < wide or \
                x1 - x0 < size + 2 * margin_x or y1 - y0 < size + 2 * margin_y:
            raise ValueError(f"{kind} box too small: {x0} {y0} {x1} {y1}")
        pitch = size + space
        columns = max(1, (x1 - x0 - 2 * margin_x + space) // pitch)
        rows = max(1, (y1 - y0 - 2 * margin_y + space) // pitch)
        start_x = (x0 + x1 - (columns * pitch - space)) // 2 // 5 * 5
        start_y = (y0 + y1 - (rows * pitch - space)) // 2 // 5 * 5
        for i in range(columns):
            for j in range(rows):
                x = start_x + i * pitch
                y = start_y + j * pitch
                self.box(cut, x, y, x + size, y + size)

    def stack(self, bottom, top, x0, y0, x1, y1):
        """vias from metal level bottom to top (1 is met1) over one box"""
        for level in range(bottom, top):
            self.vias(STACK[level - 1], x0, y0, x1, y1)

    def label(self, spec, text, x0, y0, x1, y1):
        self.box(spec, x0, y0, x1, y1)
        pin = self.layout.layer(spec[0], PIN_PURPOSE)
        self.cell.shapes(pin).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        text_layer = self.layout.layer(spec[0], LABEL_PURPOSE)
        self.cell.shapes(text_layer).insert(db.Text(text, db.Trans((x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5)))

    def place(self, unit, x, y, mirror=False, rotate=0):
        trans = db.Trans(rotate, mirror, db.Vector(x, y))
        self.cell.insert(db.CellInstArray(unit.cell_index(), trans))
        return trans


# kit device cells
class Units:
    """Magic draws every device cell once; each is read back with its terminal geometry."""

    def __init__(self, layout):
        self.layout = layout
        self.specs = {}
        self.cells = {}

    def want(self, name, device, **params):
        self.specs[name] = (device, params)
        return name

    def build(self):
        os.makedirs(UNITS, exist_ok=True)
        for name in self.specs:
            for suffix in (".mag", ".gds"):
                path = os.path.join(UNITS, name + suffix)
                if os.path.exists(path):
                    os.remove(path)
        lines = []
        for name, (device, params) in self.specs.items():
            lines.append(f"load {name} -silent")
            lines.append(f"set p [sky130::{device}_defaults]")
            for key, value in params.items():
                lines.append(f"dict set p {key} {value}")
            lines.append(f"sky130::{device}_draw $p")
            lines.append(f"save {name}")
            lines.append(f"gds write {name}.gds")
        lines.append("quit -noprompt")
        script = os.path.join(UNITS, "units.tcl")
        with open(script, "w") as handle:
            handle.write("# generated by layout/core.py\n" + "\n".join(lines) + "\n")
        rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "units.tcl"],
                                cwd=UNITS, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        for name in self.specs:
            path = os.path.join(UNITS, name + ".gds")
            if not os.path.exists(path):
                sys.stderr.write(result.stdout + result.stderr)
                raise SystemExit(f"magic wrote no {name}.gds")
            self.layout.read(path)
            self.cells[name] = self.layout.cell(name)
            if self.specs[name][0] == "sky130_fd_pr__cap_var_lvt":
                grow_varactor_wells(self.layout, self.cells[name])

    def shapes(self, name, spec):
        cell = self.cells[name]
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(spec[0], spec[1]))).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def grow_varactor_wells(layout, cell):
    """Magic's rules want 0.15 um of n-well past the varactor poly (varac.5); the generator leaves 0.015"""
    index = layout.layer(*NWELL)
    wells = db.Region(cell.shapes(index))
    cell.shapes(index).clear()
    cell.shapes(index).insert(wells.sized(0, 170, 2))


class MosRow:
    """One multi-finger kit device, its fingers shared out among devices, strapped on met2.

    Fingers go in pairs that share a drain, so every unit has sources on both sides and
    units abut on a common source. Dummies are whole units with every terminal on the source.
    """

    def __init__(self, units, name, device, width, length, pattern, nets, source, body_well=None):
        self.units = units
        self.name = name
        self.pattern = pattern
        self.nets = nets
        self.source = source
        self.width = nm(width)
        fingers = 2 * len(pattern)
        params = dict(w=width, l=length, nf=fingers, guard=1, topc=1, botc=1)
        units.want(name, device, **params)

    def draw(self, canvas, x, y, gate_nets_order, drain_nets_order):
        """place the row centred at (x, y); returns met2 bars as {net: [boxes]}"""
        units = self.units
        canvas.place(units.cells[self.name], x, y)
        half = self.width // 2
        metal1 = units.shapes(self.name, MET1)
        poly = units.shapes(self.name, POLY)
        strips = [box for box in metal1 if box.height() >= self.width - 10]
        pads = [box for box in metal1 if box.height() < self.width - 10]
        rings = units.shapes(self.name, LI)
        ring = max(rings, key=lambda box: box.area())
        fingers = [box.center().x for box in poly]
        assert len(fingers) == 2 * len(self.pattern), (self.name, len(fingers))
        assert len(strips) == len(fingers) + 1, (self.name, len(strips))

        gate_net = []
        strip_net = [self.source] * len(strips)
        for index, kind in enumerate(self.pattern):
            gate, drain = self.nets.get(kind, (self.source, self.source))
            gate_net += [gate, gate]
            strip_net[2 * index + 1] = drain

        bars = {}

        # source and drain bars over the fingers
        drains = [net for net in drain_nets_order if net in strip_net and net != self.source]
        nets = drains[:1] + [self.source] + drains[1:]
        gap = 300
        height = (self.width - 200 - gap * (len(nets) - 1)) // len(nets) // 5 * 5
        left = x + ring.left - 300
        right = x + ring.right + 300
        for order, net in enumerate(nets):
            bottom = y - half + 100 + order * (height + gap)
            top = bottom + height
            bars.setdefault(net, []).append(canvas.box(MET2, left, bottom, right, top))
            for strip, owner in zip(strips, strip_net):
                if owner != net:
                    continue
                centre = x + strip.center().x
                canvas.vias("via1", centre - 145, bottom, centre + 145, top, draw_metals=False)
                canvas.box(MET1, centre - 145, bottom, centre + 145, top)

        # guard ring contacts on both sides, tied to the source bar
        ring_top = y + ring.top
        ring_bottom = y + ring.bottom
        for side in (ring.left, ring.right - 170):
            centre = x + side + 85
            for step in range(0, self.width - 170, 380):
                canvas.box(MCON, centre - 85, y - half + step, centre + 85, y - half + step + 170)
            canvas.box(MET1, centre - 175, y - half - 60, centre + 175, y + half + 60)
            source_bar = bars[self.source][0]
            canvas.vias("via1", centre - 175, source_bar.bottom, centre + 175, source_bar.top, draw_metals=False)

        # gate bars above and below the ring
        gate_nets = [net for net in gate_nets_order if net in gate_net]
        pitch = 900
        for side in (1, -1):
            base = (ring.top if side > 0 else -ring.bottom) + 400
            for order, net in enumerate(gate_nets):
                near = base + order * pitch
                far = near + 600
                y0, y1 = (y + near, y + far) if side > 0 else (y - far, y - near)
                bars.setdefault(net, []).append(canvas.box(MET2, left, y0, right, y1))
            for pad in pads:
                if (pad.center().y > 0) != (side > 0):
                    continue
                finger = min(range(len(fingers)), key=lambda k: abs(fingers[k] - pad.center().x))
                order = gate_nets.index(gate_net[finger])
                centre = x + fingers[finger]
                near = base + order * pitch
                if side > 0:
                    canvas.box(MET1, centre - 145, y + pad.bottom, centre + 145, y + near + 600)
                    canvas.vias("via1", centre - 145, y + near, centre + 145, y + near + 600, draw_metals=False)
                else:
                    canvas.box(MET1, centre - 145, y + pad.top, centre + 145, y - near - 600)
                    canvas.vias("via1", centre - 145, y - near - 600, centre + 145, y - near, draw_metals=False)
        self.extent = (left, y - (base + len(gate_nets) * pitch), right, y + base + len(gate_nets) * pitch)
        return bars


def trunk(canvas, bars, net, x0, x1, y0, y1):
    """vertical strap on met3 from y0 to y1, with vias to every met2 bar of its net that it crosses"""
    canvas.box(MET3, x0, y0, x1, y1)
    for bar in bars.get(net, []):
        if bar.left <= x0 and bar.right >= x1 and bar.bottom >= y0 and bar.top <= y1:
            canvas.vias("via2", x0, bar.bottom, x1, bar.top, draw_metals=False)


def merge_bars(total, bars):
    for net, boxes in bars.items():
        total.setdefault(net, []).extend(boxes)


# zt_pair
def draw_pair(layout, units):
    cell = layout.create_cell("zt_pair")
    canvas = Canvas(layout, cell)

    nmos_units = NMOS_FINGERS // 2
    pmos_units = PMOS_FINGERS // 2
    tail_units = TAIL_FINGERS // TAIL_ROWS
    cross = {"A": ("AN", "AP"), "B": ("AP", "AN")}

    def quad(count, flip):
        base = "ABBA" if not flip else "BAAB"
        return "D" + (base * (count // 4)) + "D"

    assert nmos_units % 4 == 0 and pmos_units % 4 == 0 and tail_units % 4 == 0
    nmos_rows = [MosRow(units, f"zt_pair_nmos_{row}", "sky130_fd_pr__nfet_01v8_lvt", NMOS_FINGER_WIDTH,
                        NMOS_LENGTH, quad(nmos_units, row % 2), cross, "VSS") for row in range(2)]
    pmos_rows = [MosRow(units, f"zt_pair_pmos_{row}", "sky130_fd_pr__pfet_01v8_lvt", PAIR_FINGER_WIDTH,
                        PMOS_LENGTH, quad(pmos_units, row % 2), cross, "tail") for row in range(2)]
    halves = {"A": ("VBP", "tail"), "B": ("VBP", "tail")}
    tail_rows = [MosRow(units, f"zt_pair_tail_{row}", "sky130_fd_pr__pfet_01v8_lvt", PAIR_FINGER_WIDTH,
                        TAIL_LENGTH, quad(tail_units, row % 2), halves, "VDD") for row in range(TAIL_ROWS)]
    return cell, canvas, nmos_rows, pmos_rows, tail_rows


def finish_pair(canvas, nmos_rows, pmos_rows, tail_rows):
    bars = {}
    # the source net's bar always sits between the AP and AN bars
    gates = ["AP", "VSS", "tail", "VDD", "VBP", "AN"]
    drains = ["AP", "AN", "tail"]
    row_pitch = 15000
    y = 0
    extents = []
    for index, row in enumerate(nmos_rows + pmos_rows + tail_rows):
        # alternate rows take the bars in mirrored order, so AP and AN see the same neighbours
        order = 1 if index % 2 == 0 else -1
        if row is pmos_rows[0]:
            y += 2500
        if row is tail_rows[0]:
            y += 2500
        merge_bars(bars, row.draw(canvas, 0, y, gates[::order], drains[::order]))
        extents.append(row.extent)
        y += row_pitch
    left = min(extent[0] for extent in extents)
    right = max(extent[2] for extent in extents)
    bottom = min(extent[1] for extent in extents)
    top = max(extent[3] for extent in extents)

    # met3 straps, mirrored about the centre line with AP and AN exchanged
    width = 1200
    pair_top = pmos_rows[-1].extent[3]
    tail_bottom = tail_rows[0].extent[1]
    for x, net in ((-9000, "AP"), (9000, "AN")):
        trunk(canvas, bars, net, x - width // 2, x + width // 2, bottom - 3000, pair_top)
    for x, net in ((-3000, "AN"), (3000, "AP")):
        trunk(canvas, bars, net, x - width // 2, x + width // 2, bottom, pair_top)
    for x in (-6000, 6000):
        trunk(canvas, bars, "VSS", x - width // 2, x + width // 2, bottom - 3000, nmos_rows[-1].extent[3])
    for x in (-12000, 0, 12000):
        trunk(canvas, bars, "tail", x - width // 2, x + width // 2, pmos_rows[0].extent[1], tail_rows[-1].extent[3])
    for x in (-24000, -18000, 18000, 24000):
        trunk(canvas, bars, "VDD", x - width // 2, x + width // 2, tail_bottom, top + 3000)
    for x in (-28000, 28000):
        trunk(canvas, bars, "VBP", x - width // 2, x + width // 2, tail_bottom, top + 3000)
    return left, bottom - 3000, right, top + 3000


def pair_ports(canvas, frame):
    left, bottom, right, top = frame
    width = 1200

    # tank nodes leave on met4 at the bottom edge, supplies on met3
    for x, net in ((-9000, "AP"), (9000, "AN")):
        canvas.vias("via3", x - width // 2, bottom, x + width // 2, bottom + 2000)
        canvas.label(MET4, net, x - width // 2, bottom, x + width // 2, bottom + 2000)
    for x in (-6000, 6000):
        canvas.label(MET3, "VSS", x - width // 2, bottom, x + width // 2, bottom + 1000)
    for x in (-24000, 24000):
        canvas.label(MET3, "VDD", x - width // 2, top - 1000, x + width // 2, top)
    for x in (-28000, 28000):
        canvas.label(MET3, "VBP", x - width // 2, top - 1000, x + width // 2, top)


def placed(canvas, units, name, x, y, mirror_x=False, mirror_y=False):
    """place a device cell; returns its shapes by layer in the parent's coordinates"""
    if mirror_x and mirror_y:
        trans = db.Trans(db.Trans.R180, db.Vector(x, y))
    elif mirror_x:
        trans = db.Trans(db.Trans.M90, db.Vector(x, y))
    elif mirror_y:
        trans = db.Trans(db.Trans.M0, db.Vector(x, y))
    else:
        trans = db.Trans(db.Vector(x, y))
    canvas.cell.insert(db.CellInstArray(units.cells[name].cell_index(), trans))

    def shapes(spec):
        return sorted((box.transformed(trans) for box in units.shapes(name, spec)),
                      key=lambda box: (box.left, box.bottom))
    return shapes


def guard_ring(canvas, inside, implant=PSDM):
    """tap ring around a box, as the kit's generators draw theirs; returns its outer edge"""
    outer = db.Box(inside.left - 170, inside.bottom - 170, inside.right + 170, inside.top + 170)
    ring = db.Region(outer) - db.Region(inside)
    for spec in (TAP, LI):
        canvas.cell.shapes(canvas.layer(spec)).insert(ring)
    canvas.cell.shapes(canvas.layer(implant)).insert(db.Region(outer.enlarged(125, 125)) - db.Region(inside.enlarged(-125, -125)))
    for x0, x1, y0, y1 in ((outer.left, outer.right, outer.bottom, inside.bottom),
                           (outer.left, outer.right, inside.top, outer.top),
                           (outer.left, inside.left, outer.bottom, outer.top),
                           (inside.right, outer.right, outer.bottom, outer.top)):
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = (length - 600 - 170) // 340 + 1
        start = ((x0 if horizontal else y0) * 2 + length - (count - 1) * 340 - 170) // 2 // 5 * 5
        for index in range(count):
            along = start + index * 340
            if horizontal:
                canvas.box(LICON, along, y0, along + 170, y1)
            else:
                canvas.box(LICON, x0, along, x1, along + 170)
    return outer


def ring_contacts(canvas, ring, sides=("left", "right"), pitch=380):
    """mcon along the vertical sides of a li guard ring, under a met1 strip; returns the strips"""
    strips = {}
    for side in sides:
        centre = ring.left + 85 if side == "left" else ring.right - 85
        bottom = ring.bottom + 400
        top = ring.top - 400
        for step in range(bottom, top - 170, pitch):
            canvas.box(MCON, centre - 85, step, centre + 85, step + 170)
        strips[side] = canvas.box(MET1, centre - 175, bottom - 60, centre + 175, top + 60)
    return strips


def strip_via(canvas, strip, y0, y1):
    """via1 on a vertical met1 strip between y0 and y1, widened for the cut"""
    centre = strip.center().x
    canvas.box(MET1, centre - 145, y0, centre + 145, y1)
    canvas.vias("via1", centre - 145, y0, centre + 145, y1, draw_metals=False)
    canvas.box(MET2, centre - 145, y0, centre + 145, y1)


def stack_up(canvas, x, y, bottom, top, size=1600):
    """a square via stack centred at (x, y) from metal level bottom to top"""
    half = size // 2
    canvas.stack(bottom, top, x - half, y - half, x + half, y + half)


# zt_tank
# Varactor rows of one gate net each, GP rows at both ends so that both nets have their
# centroid at the middle. Every row sits in one n-well on VTUNE.
ROW_ORDER = "PPNNNNPP"
# the generator's finger pitch once the fingers share a well
FINGER_PITCH = 860
ROW_PITCH = 3300
# A GP row next to a GN row keeps its gate bar a little further away, since the coupling
# between them lands across the tank.
SIDE_GAP = 700
STRAP_PITCH = 8600
STRAPS = 13

# coupling capacitor centres and the tank's top strip, where the pair and the inductor join
COUPLER_X = 39500
COUPLER_Y = -42000
LANDING_BOTTOM = -6400
TRUNK_WIDTH = 50000
TRUNK_GAP = 2600
# the pair's AP and AN arrive on met4 at x = -9 and +9 um
PAIR_PAD = (3000, 15000)
# inductor ports on met5, clear of the pair, which is 68.3 um wide
PORT = (43000, 73000)


def row_centres(bottom_dummy):
    """centre y of the dummy row below, of the active rows top first, and of the dummy row above"""
    centres = [bottom_dummy]
    previous = None
    for kind in reversed(ROW_ORDER):
        centres.append(centres[-1] + ROW_PITCH + (SIDE_GAP if previous not in (None, kind) else 0))
        previous = kind
    above = centres[-1] + ROW_PITCH
    return bottom_dummy, centres[:0:-1], above


def strap_centres():
    return [STRAP_PITCH * index for index in range(-(STRAPS // 2), STRAPS // 2 + 1)]


def draw_varactors(canvas, units, bottom_dummy):
    """the varactor rows, their poly dummies, well and guard ring

    Returns the rows (kind, centre, gate bars, well plate), the dummy poly bars' y, the ring and
    its contact strips.
    """
    assert ROW_ORDER.count("P") * VARACTOR_ROW == ROW_ORDER.count("N") * VARACTOR_ROW == VARACTOR_COUNT
    below, centres, above = row_centres(bottom_dummy)
    half = FINGER_PITCH * (VARACTOR_ROW + 1) // 2
    fingers = [FINGER_PITCH * index - FINGER_PITCH * (VARACTOR_ROW - 1) // 2 for index in range(VARACTOR_ROW)]

    # active rows: gate bars over the pads at both ends of the fingers, the well contacts between
    rows = []
    for kind, y in zip(ROW_ORDER, centres):
        shapes = placed(canvas, units, "zt_varactor_row", 0, y)
        metal1 = shapes(MET1)
        plate = max(metal1, key=lambda box: box.area())
        pads = [box for box in metal1 if box.height() < 1000]
        assert len(pads) == 2 * VARACTOR_ROW, len(pads)
        left = min(pad.left for pad in pads)
        right = max(pad.right for pad in pads)
        bars = [canvas.box(MET1, left, y + 1130, right, y + 1430),
                canvas.box(MET1, left, y - 1430, right, y - 1130)]
        rows.append((kind, y, bars, plate))

    # Dummies are poly only, a row above, a row below and a finger past both ends of every row.
    # A dummy varactor in the shared well would sit on VTUNE and stay in the netlist, since only
    # a device with every terminal on one net counts as shorted.
    for centre, sign in ((below, -1), (above, 1)):
        for x in fingers:
            canvas.box(POLY, x - 165, centre - 1440, x + 165, centre + 1440)
        canvas.box(POLY, -half - 165, centre + sign * 1440, half + 165, centre + sign * 1840)
    bottom_bar, top_bar = below - 1840, above + 1840
    for x in (-half, half):
        canvas.box(POLY, x - 165, bottom_bar, x + 165, top_bar)

    # dummy poly to VTUNE under each VTUNE strap
    for centre in strap_centres():
        for y in (below - 1640, above + 1640):
            canvas.box(LICON, centre - 285, y - 85, centre - 115, y + 85)
            canvas.box(NPC, centre - 385, y - 185, centre - 15, y + 185)
            canvas.box(LI, centre - 365, y - 165, centre - 35, y + 165)
            canvas.box(MCON, centre - 285, y - 85, centre - 115, y + 85)
            canvas.box(MET1, centre - 450, y - 200, centre + 450, y + 200)
            canvas.box(VIA1, centre + 100, y - 75, centre + 250, y + 75)

    well = canvas.box(NWELL, -half - 465, bottom_bar - 300, half + 465, top_bar + 300)
    ring = guard_ring(canvas, well.enlarged(500, 500))
    sides = ring_contacts(canvas, ring)
    return rows, (bottom_bar, top_bar), ring, sides


def strap_set(index):
    """the straps of one column, as x extents by net

    Under each coupling capacitor its own gate gets a wide strap in every column and the other
    gate a narrow one in every other column; a strap under the other side's bottom plate puts its
    capacitance across the tank.
    """
    centre = STRAP_PITCH * index
    straps = {"VTUNE": (centre - 500, centre + 500)}
    wide = {"GP": (centre - 2800, centre - 1200), "GN": (centre + 1200, centre + 2800)}
    narrow = {"GP": (centre - 1700, centre - 1200), "GN": (centre + 1200, centre + 1700)}
    for net, side in (("GP", -1), ("GN", 1)):
        if index == 0 or index * side > 0:
            straps[net] = wide[net]
        elif index % 2 == 0:
            straps[net] = narrow[net]
    return straps


def draw_straps(canvas, rows, dummy_bars, buses):
    """met2 straps across the rows, down to a met3 bus for each net; returns the straps' extent by net"""
    bottom_bar, top_bar = dummy_bars
    tops = {"GP": rows[0][1] + 1430, "GN": rows[0][1] + 1430, "VTUNE": top_bar}
    extent = {net: [None, None] for net in buses}
    for index in range(-(STRAPS // 2), STRAPS // 2 + 1):
        straps = strap_set(index)
        for net, (x0, x1) in straps.items():
            bus = buses[net]
            canvas.box(MET2, x0, bus[0], x1, tops[net])
            canvas.vias("via2", x0, bus[0], x1, bus[1], draw_metals=False)
            extent[net][0] = x0 if extent[net][0] is None else min(extent[net][0], x0)
            extent[net][1] = x1 if extent[net][1] is None else max(extent[net][1], x1)
        for kind, y, bars, plate in rows:
            net = "GP" if kind == "P" else "GN"
            if net in straps:
                x0, x1 = straps[net]
                for bar in bars:
                    canvas.vias("via1", x0, bar.bottom, x1, bar.top, draw_metals=False)
            x0, x1 = straps["VTUNE"]
            canvas.vias("via1", x0, plate.bottom, x1, plate.top, draw_metals=False)
    return extent


def draw_couplers(canvas, units):
    """the two coupling capacitors, their tank plates up to the top strip; returns capm and top plates"""
    plates = {}
    for net, x, mirror in (("TP", -COUPLER_X, True), ("TN", COUPLER_X, False)):
        shapes = placed(canvas, units, "zt_couple_mim", x, COUPLER_Y, mirror_x=mirror)
        capm, top, bottom, _ = mim_plates(shapes)
        sign = -1 if mirror else 1

        # Bottom plate up into the top strip, where via3 lands clear of the capm, then met4 and
        # met5 over the whole strip. The pair's tank node arrives on the same met4.
        canvas.box(MET3, bottom.left, bottom.top - 200, bottom.right, -400)
        inner, outer = sign * 2400, sign * 75000
        canvas.vias("via3", bottom.left + 300, LANDING_BOTTOM, bottom.right - 300, -400)
        canvas.vias("via4", min(inner, outer), LANDING_BOTTOM, max(inner, outer), 0)
        pad = sorted((sign * PAIR_PAD[0], sign * PAIR_PAD[1]))
        canvas.label(MET4, net, pad[0], LANDING_BOTTOM, pad[1], 0)
        plates[net] = (capm, top, bottom)
    return plates


def mim_plates(shapes):
    """top plate (met4 over capm), bottom plate (met3) and the generator's met4 strip to the bottom plate"""
    capm = shapes(CAPM)[0]
    metal4 = shapes(MET4)
    top = [box for box in metal4 if box.overlaps(capm)][0]
    strip = ([box for box in metal4 if not box.overlaps(capm)] or [None])[0]
    bottom = shapes(MET3)[0]
    return capm, top, bottom, strip


def mim_without_strip(layout, units, name, new_name):
    """copy of a MIM cell with the met4 strip and its via3 to the bottom plate taken away"""
    source = units.cells[name]
    cell = layout.create_cell(new_name)
    cell.copy_shapes(source)
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*CAPM)))
    for spec in (MET4, VIA3):
        index = layout.layer(*spec)
        region = db.Region(cell.shapes(index))
        keep = region.interacting(capm) if spec == MET4 else region.inside(capm)
        cell.shapes(index).clear()
        cell.shapes(index).insert(keep)
    units.cells[new_name] = cell


# bank floor plan: bit of each unit site, two rows mirrored about the control tracks
BANK_PLAN = ["32310323",
             "323D1323"]
UNIT_PITCH = 9600
TRACK_PITCH = 800
TRACKS = ["BAND0", "BAND1", "BAND2", "BAND3", "VSS", "BANDB3", "BANDB2", "BANDB1", "BANDB0", "LOW"]


def bank_unit(canvas, units, x, y, flip, bit, tracks_y, name=None):
    """one switched unit at (x, y); flip mirrors it about y so the track bundle lies above it"""
    sign = -1 if flip else 1
    on_net, off_net = f"BAND{bit}", f"BANDB{bit}"

    # plates: P above the switch, N below, each with its bottom plate reaching the middle
    p_shapes = placed(canvas, units, "zt_bank_mim", x, y + sign * 7000, mirror_x=True)
    n_shapes = placed(canvas, units, "zt_bank_mim", x, y - sign * 7000)
    p_capm, p_top, p_bottom, _ = mim_plates(p_shapes)
    n_capm, n_top, n_bottom, _ = mim_plates(n_shapes)

    switch = placed(canvas, units, "zt_bank_switch", x, y)
    metal1 = switch(MET1)
    strips = [box for box in metal1 if box.height() >= nm(SWITCH_WIDTH) - 10]
    pads = [box for box in metal1 if box.height() < nm(SWITCH_WIDTH) - 10]
    left_resistor = placed(canvas, units, "zt_bank_resistor", x - 3350, y)
    right_resistor = placed(canvas, units, "zt_bank_resistor", x + 3350, y)
    left_ends = left_resistor(MET1)
    right_ends = right_resistor(MET1)
    ends = lambda pieces, upper: max(pieces, key=lambda b: b.center().y) if upper else min(pieces, key=lambda b: b.center().y)

    # bp: left resistor end, drain strips, P bottom plate
    bp_x0, bp_x1 = x - 3750, x - 2950
    bn_x0, bn_x1 = x + 2950, x + 3750
    near_end_l = ends(left_ends, not flip)
    near_end_r = ends(right_ends, not flip)
    far_end_l = ends(left_ends, flip)
    far_end_r = ends(right_ends, flip)
    reach = nm(SWITCH_WIDTH) // 2 - 200
    drain_y = sorted((y + sign * 300, y + sign * reach))
    source_y = sorted((y - sign * 300, y - sign * reach))
    canvas.box(MET2, bp_x0, drain_y[0], x + 1200, drain_y[1])
    canvas.box(MET2, x - 1200, source_y[0], bn_x1, source_y[1])
    for index, strip in enumerate(strips):
        band = drain_y if index % 2 == 1 else source_y
        strip_via(canvas, strip, band[0] + 100, band[1] - 100)
    bp_far = near_end_l.top if not flip else near_end_l.bottom
    canvas.box(MET2, bp_x0, min(drain_y[0], bp_far), bp_x1, max(drain_y[1], bp_far))
    bn_far = near_end_r.top if not flip else near_end_r.bottom
    n_plate_y = (n_bottom.top - 1500, n_bottom.bottom + 1500)
    canvas.box(MET2, bn_x0, min(n_plate_y + (bn_far,)), bn_x1, max(n_plate_y + (bn_far,)))
    for end in (near_end_l, near_end_r):
        centre = end.center().x
        canvas.box(MET1, centre - 145, end.bottom, centre + 145, end.top)
        canvas.vias("via1", centre - 145, end.bottom, centre + 145, end.top, draw_metals=False)
    p_plate_y = sorted((p_bottom.bottom + 1500, p_bottom.top - 1500))
    # via2 only where the bottom plate lies outside the capm, 0.6 um clear of it
    canvas.vias("via2", max(bp_x0, p_bottom.left + 100), p_plate_y[0], min(bp_x1, p_capm.left - 600),
                p_plate_y[1], draw_metals=False)
    canvas.box(MET2, bp_x0, p_plate_y[0], bp_x1, p_plate_y[1])
    n_plate_y = sorted(n_plate_y)
    canvas.vias("via2", max(bn_x0, n_capm.right + 600), n_plate_y[0], min(bn_x1, n_bottom.right - 100),
                n_plate_y[1], draw_metals=False)

    # gate: pads on both ends of the fingers, joined around the left side of the switch
    top_pads = [pad for pad in pads if pad.center().y > y]
    bottom_pads = [pad for pad in pads if pad.center().y < y]
    ring = max(switch(LI), key=lambda box: box.area())
    outer = ring.top + 300
    canvas.box(MET1, top_pads[0].left, top_pads[0].bottom, top_pads[-1].right, top_pads[0].top)
    canvas.box(MET1, bottom_pads[0].left, bottom_pads[0].bottom, bottom_pads[-1].right, bottom_pads[0].top)
    canvas.box(MET1, top_pads[0].left, top_pads[0].bottom, top_pads[0].right, ring.top + 600)
    canvas.box(MET1, bottom_pads[0].left, ring.bottom - 600, bottom_pads[0].right, bottom_pads[0].top)
    canvas.box(MET1, x - 2300, ring.top + 300, top_pads[0].right, ring.top + 600)
    canvas.box(MET1, x - 2300, ring.bottom - 600, bottom_pads[0].right, ring.bottom - 300)
    canvas.box(MET1, x - 2300, ring.bottom - 600, x - 2000, ring.top + 600)

    # drops to the control tracks
    def drop(centre, start, net, width=290):
        track = tracks_y[net]
        end = track[1] if flip else track[0]
        start = start // 5 * 5
        canvas.box(MET1, centre - width // 2, min(start, end), centre + width // 2, max(start, end))
        canvas.vias("via1", centre - width // 2, track[0], centre + width // 2, track[1], draw_metals=False)

    gate_pad = bottom_pads[0] if not flip else top_pads[0]
    drop(gate_pad.center().x, gate_pad.center().y, on_net)
    if not flip:
        drop(far_end_l.center().x, far_end_l.center().y, off_net)
        drop(far_end_r.center().x, far_end_r.center().y, off_net)
    else:
        # The upper row drops on the same x; the lower row steps 0.6 um in before it climbs.
        for end, step in ((far_end_l, 600), (far_end_r, -600)):
            centre = end.center().x
            knee = end.top + 300
            canvas.box(MET1, centre - 145, end.top - 500, centre + 145, knee + 145)
            canvas.box(MET1, min(centre, centre + step) - 145, knee - 145, max(centre, centre + step) + 145, knee + 145)
            drop(centre + step, knee, off_net)

    # switch ring, a p-tap of the isolated p-well, to the LOW track
    ring_y = ring.bottom + 85 if not flip else ring.top - 85
    canvas.box(MCON, x + 1115, ring_y - 85, x + 1285, ring_y + 85)
    drop(x + 1200, ring_y + 145 * sign, "LOW", width=350)
    # named plate nets, so that benches can probe this unit after extraction
    if name:
        canvas.cell.shapes(canvas.layout.layer(MET2[0], LABEL_PURPOSE)).insert(
            db.Text(f"{name}_bp", db.Trans((bp_x0 + bp_x1) // 2 // 5 * 5, (drain_y[0] + drain_y[1]) // 2 // 5 * 5)))
        canvas.cell.shapes(canvas.layout.layer(MET2[0], LABEL_PURPOSE)).insert(
            db.Text(f"{name}_bn", db.Trans((bn_x0 + bn_x1) // 2 // 5 * 5, (source_y[0] + source_y[1]) // 2 // 5 * 5)))
    return p_top, n_top


def dummy_mims(canvas, units, x, y, count, flip):
    """shorted dummy MIMs at a bank site: the met4 strip joined to the top plate"""
    tops = []
    sign = -1 if flip else 1
    offsets = (7000, -7000) if count == 2 else (0,)
    for offset, mirror in zip(offsets, (True, False)):
        shapes = placed(canvas, units, "zt_bank_mim_dummy", x, y + sign * offset, mirror_x=mirror)
        capm, top, bottom, strip = mim_plates(shapes)
        canvas.box(MET4, min(top.left, strip.left), top.center().y - 1000,
                   max(top.right, strip.right), top.center().y + 1000)
        tops.append(top)
    return tops


def wire(canvas, spec, points, width):
    """orthogonal path through points, square ends"""
    half = width // 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        canvas.box(spec, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def contact_li(canvas, box):
    """mcon and met1 over a li terminal"""
    canvas.box(MET1, box.left, box.bottom, box.right, box.top)
    centre = box.center().x
    for step in range(box.bottom + 100, box.top - 270, 360):
        canvas.box(MCON, centre - 85, step, centre + 85, step + 170)


def text(canvas, spec, name, x, y):
    """a net name for benches that probe it after extraction"""
    canvas.cell.shapes(canvas.layout.layer(spec[0], LABEL_PURPOSE)).insert(db.Text(name, db.Trans(x // 5 * 5, y // 5 * 5)))


def declare_tank_units(units):
    units.want("zt_varactor_row", "sky130_fd_pr__cap_var_lvt", w=VARACTOR_WIDTH, l=VARACTOR_LENGTH,
               nf=VARACTOR_ROW, guard=0, dev_sub_dist=0)
    units.want("zt_couple_mim_drawn", "sky130_fd_pr__cap_mim_m3_1", w=COUPLING_SIDE, l=COUPLING_SIDE)
    units.want("zt_bank_mim_dummy", "sky130_fd_pr__cap_mim_m3_1", w=BANK_CAP_SIDE, l=BANK_CAP_SIDE)
    units.want("zt_mid_cap", "sky130_fd_pr__cap_mim_m3_1", w=MID_CAP_SIDE, l=MID_CAP_SIDE)
    units.want("zt_bank_switch", "sky130_fd_pr__nfet_01v8", w=SWITCH_WIDTH, l=SWITCH_LENGTH,
               nf=SWITCH_FINGERS, guard=1)
    units.want("zt_bank_resistor", "sky130_fd_pr__res_high_po_0p35", w=0.35, l=BIAS_RESISTOR_LENGTH, guard=0)
    units.want("zt_driver_pmos", "sky130_fd_pr__pfet_01v8_lvt", w=DRIVER_PMOS_WIDTH, l=DRIVER_PMOS_LENGTH,
               nf=1, guard=1)
    units.want("zt_driver_nmos", "sky130_fd_pr__nfet_01v8", w=DRIVER_NMOS_WIDTH, l=0.15, nf=1, guard=1)
    units.want("zt_small_pmos", "sky130_fd_pr__pfet_01v8", w=SMALL_PMOS_WIDTH, l=0.15, nf=1, guard=1)
    units.want("zt_precharge", "sky130_fd_pr__pfet_01v8_lvt", w=PRECHARGE_FINGER_WIDTH, l=PRECHARGE_LENGTH,
               nf=PRECHARGE_FINGERS, guard=1)
    units.want("zt_precharge_mid", "sky130_fd_pr__pfet_01v8_lvt", w=PRECHARGE_MID_WIDTH, l=PRECHARGE_LENGTH,
               nf=1, guard=1)
    units.want("zt_precharge_low", "sky130_fd_pr__nfet_01v8", w=PRECHARGE_LOW_WIDTH, l=0.15, nf=1, guard=1)
    units.want("zt_fast_head", "sky130_fd_pr__pfet_01v8", w=FAST_HEAD_FINGER_WIDTH, l=FAST_HEAD_LENGTH,
               nf=FAST_HEAD_FINGERS, guard=1)
    units.want("zt_fast_foot", "sky130_fd_pr__nfet_01v8", w=FAST_FOOT_FINGER_WIDTH, l=0.15,
               nf=FAST_FOOT_FINGERS, guard=1)
    units.want("zt_fast_resistor", "sky130_fd_pr__res_high_po_2p85", w=FAST_RESISTOR_WIDTH,
               l=FAST_RESISTOR_LENGTH, guard=0)
    units.want("zt_fast_half", "sky130_fd_pr__res_high_po_2p85", w=FAST_RESISTOR_WIDTH, l=FAST_HALF_LENGTH,
               guard=0)
    units.want("zt_precharge_resistor", "sky130_fd_pr__res_high_po_0p35", w=0.35, l=PRECHARGE_RESISTOR_LENGTH,
               guard=0)
    units.want("zt_gate_resistor", "sky130_fd_pr__res_high_po_0p35", w=0.35, l=GATE_RESISTOR_SEGMENT,
               nx=GATE_RESISTOR_SEGMENTS, snake=1, guard=0)
    units.want("zt_chain_resistor", "sky130_fd_pr__res_high_po_0p35", w=0.35, l=CHAIN_SEGMENT,
               nx=CHAIN_SEGMENTS, snake=1, guard=0)
    units.want("zt_chain_half", "sky130_fd_pr__res_high_po_0p35", w=0.35, l=CHAIN_HALF_SEGMENT,
               nx=CHAIN_HALF_SEGMENTS, snake=1, guard=0)


def draw_tank(layout, units, canvas):
    mim_without_strip(layout, units, "zt_bank_mim_dummy", "zt_bank_mim")
    mim_without_strip(layout, units, "zt_couple_mim_drawn", "zt_couple_mim")
    plates = draw_couplers(canvas, units)
    capm_bottom = plates["TP"][0].bottom
    # Buses keep 1.34 um from the capm (Magic's capm.11), so via2 and via3 land outside it.
    buses = {"GP": (capm_bottom - 3400, capm_bottom - 1400),
             "VTUNE": (capm_bottom - 5700, capm_bottom - 3700),
             "GN": (capm_bottom - 8000, capm_bottom - 6000)}
    rows, dummy_bars, ring, sides = draw_varactors(canvas, units, capm_bottom + 2810)
    extent = draw_straps(canvas, rows, dummy_bars, buses)

    # buses; GP reaches its top plate on the left, where the GN bus does not run, GN on the right
    gp_top, gn_top = plates["TP"][1], plates["TN"][1]
    canvas.box(MET3, gp_top.left, buses["GP"][0], extent["GP"][1], buses["GP"][1])
    canvas.box(MET3, extent["GN"][0], buses["GN"][0], gn_top.right, buses["GN"][1])
    canvas.box(MET3, extent["VTUNE"][0], buses["VTUNE"][0], extent["VTUNE"][1], buses["VTUNE"][1])
    for top, net, x0, x1 in ((gp_top, "GP", gp_top.left, extent["GN"][0] - 1500),
                             (gn_top, "GN", extent["GP"][1] + 1500, gn_top.right)):
        canvas.box(MET4, x0, buses[net][0], x1, top.bottom + 500)
        canvas.vias("via3", x0, buses[net][0], x1, buses[net][1], draw_metals=False)
    text(canvas, MET3, "GP", extent["GP"][0], sum(buses["GP"]) // 2)
    text(canvas, MET3, "GN", extent["GN"][1], sum(buses["GN"]) // 2)
    tune = buses["VTUNE"]
    canvas.vias("via3", -1000, tune[0], 1000, tune[1])
    canvas.vias("via4", -1000, tune[0], 1000, tune[1])

    # trunks: the whole coupling capacitor on met5, then 50 um wide down to the bank
    trunks = {}
    for net, sign in (("TP", -1), ("TN", 1)):
        bottom = plates[net][2]
        outer = bottom.left if sign < 0 else bottom.right
        canvas.box(MET5, outer, bottom.bottom, sign * 800, 0)
        trunks[net] = (sorted((sign * TRUNK_GAP, sign * (TRUNK_GAP + TRUNK_WIDTH))), bottom.bottom)
        port = sorted((sign * PORT[0], sign * PORT[1]))
        canvas.label(MET5, net, port[0], -3000, port[1], 0)

    row0 = capm_bottom - 33000
    vss_strap = (sides["right"].left - 300, sides["right"].right + 300)
    canvas.vias("via1", sides["right"].left, ring.bottom + 400, sides["right"].right, ring.bottom + 1400,
                draw_metals=False)
    rails = draw_bank(canvas, units, row0, trunks, vss_strap, ring.bottom + 1400)
    bottom_edge = draw_bias(canvas, units, rails, plates)
    canvas.label(MET5, "VTUNE", -1000, bottom_edge, 1000, bottom_edge + 2000)
    canvas.box(MET5, -1000, bottom_edge, 1000, tune[1])


def draw_bank(canvas, units, row0, trunks, vss_strap, strap_top):
    # bank: two unit rows about the control tracks, dummy columns and rows around them
    bundle = row0 - 16800
    row1 = bundle - 16800
    columns = [-43200 + UNIT_PITCH * index for index in range(10)]
    tracks = {}
    for index, net in enumerate(TRACKS):
        centre = bundle + 3200 - TRACK_PITCH * index
        tracks[net] = (centre - 200, centre + 200)
    named = set()
    for row_index, (y, flip) in enumerate(((row0, False), (row1, True))):
        for column, bit in zip(columns[1:9], BANK_PLAN[row_index]):
            if bit == "D":
                dummy_mims(canvas, units, column, y, 2, flip)
            else:
                # the first unit of each bit in the upper row carries the schematic's name
                name = None
                if row_index == 0 and bit not in named:
                    named.add(bit)
                    name = f"xu{bit}_0"
                bank_unit(canvas, units, column, y, flip, int(bit), tracks, name)
        for column in (columns[0], columns[9]):
            dummy_mims(canvas, units, column, y, 2, flip)
    for y in (row0 + 20500, row1 - 20500):
        for column in columns:
            dummy_mims(canvas, units, column, y, 1, False)

    # Edge dummies are tied to VSS on met4; left floating, their plates had no DC path and
    # the operating point of the extracted tank failed.
    for y in (row0 + 20500, row1 - 20500):
        canvas.box(MET4, columns[0] - 2000, y - 1000, columns[9] + 2000, y + 1000)
    for column in (columns[0], columns[9]):
        canvas.box(MET4, column - 1000, row1 - 21500, column + 1000, row0 + 21500)
        track = tracks["VSS"]
        canvas.vias("via3", column - 1000, track[0] - 600, column + 1000, track[1] + 600)
        canvas.vias("via2", column - 1000, track[0], column + 1000, track[1], draw_metals=False)

    # tank lines on met4, each under its own trunk
    line_left = columns[1] - 4030
    line_right = columns[8] + 4030
    lines = ((row0 + 7000, "TP"), (row0 - 7000, "TN"), (row1 - 7000, "TP"), (row1 + 7000, "TN"))
    for y, net in lines:
        canvas.box(MET4, line_left, y - 2000, line_right, y + 2000)
        (x0, x1), _ = trunks[net]
        canvas.vias("via4", max(x0, line_left), y - 2000, min(x1, line_right), y + 2000, draw_metals=False)
    for net, ((x0, x1), top) in trunks.items():
        lowest = min(y for y, owner in lines if owner == net)
        canvas.box(MET5, x0, lowest - 2000, x1, top)

    # control tracks; each ends at its own riser from the drivers
    # risers keep 1.2 um from the dummy plates (capm.2b)
    risers = {f"BAND{bit}": -49000 - 700 * bit for bit in range(4)}
    risers.update({f"BANDB{bit}": -49000 - 700 * (4 + bit) for bit in range(4)})
    # The drivers' VSS rail runs between the two devices of each driver, and LOW takes the
    # rail right of them, so that both reach their bias tracks without crossing another.
    vss_rail, low_rail = -60400, -55500
    for net, (y0, y1) in tracks.items():
        left = risers[net] - 200 if net in risers else {"VSS": vss_rail, "LOW": low_rail}[net] - 500
        right = columns[9] + 3000 if net != "VSS" else vss_strap[1]
        canvas.box(MET2, left, y0, right, y1)
    canvas.box(MET2, vss_strap[0], tracks["VSS"][0], vss_strap[1], strap_top)

    # bit drivers: pull-up to the mid-rail, pull-down to LOW
    pmos_x, nmos_x = -63000, -58000
    mid_rail, vdd_rail = -71500, -74000
    edge = -76000
    # drivers stay clear of the tracks' height, where their wires would cross the track ends
    for bit in range(4):
        y = bundle + (16000, 8000, -8000, -16000)[bit]
        pmos = placed(canvas, units, "zt_driver_pmos", pmos_x, y)
        nmos = placed(canvas, units, "zt_driver_nmos", nmos_x, y, mirror_x=True)
        p_strips = [box for box in pmos(MET1) if box.height() > 1500]
        n_strips = [box for box in nmos(MET1) if box.height() > 800]
        p_pad = max((box for box in pmos(MET1) if box.height() <= 1500), key=lambda box: box.center().y)
        n_pad = max((box for box in nmos(MET1) if box.height() <= 800), key=lambda box: box.center().y)
        p_ring = max(pmos(LI), key=lambda box: box.area())
        n_ring = max(nmos(LI), key=lambda box: box.area())

        # input; the lower pads get the same patch for met1 area
        lower = [min((box for box in device(MET1) if box.height() <= limit), key=lambda box: box.center().y)
                 for device, limit in ((pmos, 1500), (nmos, 800))]
        for pad in lower:
            centre = pad.center().x
            canvas.box(MET1, centre - 160, pad.top - 290, centre + 160, pad.top)
        for pad in (p_pad, n_pad):
            centre = pad.center().x
            canvas.box(MET1, centre - 160, pad.bottom, centre + 160, pad.bottom + 290)
            canvas.vias("via1", centre - 160, pad.bottom, centre + 160, pad.bottom + 290, draw_metals=False)
        band = y + 1900
        wire(canvas, MET2, [(edge, band), (risers[f"BAND{bit}"], band)], 300)
        wire(canvas, MET2, [(pmos_x, band), (pmos_x, p_pad.bottom + 145)], 320)
        wire(canvas, MET2, [(nmos_x, band), (nmos_x, n_pad.bottom + 145)], 320)
        canvas.label(MET2, f"BAND{bit}", edge, band - 150, edge + 600, band + 150)

        # output
        p_drain = max(p_strips, key=lambda box: box.center().x)
        n_drain = min(n_strips, key=lambda box: box.center().x)
        for strip in (p_drain, n_drain):
            strip_via(canvas, strip, y - 160, y + 160)
        wire(canvas, MET2, [(p_drain.center().x, y), (risers[f"BANDB{bit}"], y)], 300)

        # pull-up source to the mid-rail, n-well ring to VDD
        p_source = min(p_strips, key=lambda box: box.center().x)
        strip_via(canvas, p_source, y - 900, y - 500)
        wire(canvas, MET2, [(p_source.center().x, y - 700), (mid_rail, y - 700)], 400)
        p_sides = ring_contacts(canvas, p_ring, sides=("left",))
        canvas.vias("via1", p_sides["left"].left, y + 200, p_sides["left"].right, y + 700, draw_metals=False)
        wire(canvas, MET2, [(p_sides["left"].center().x, y + 450), (vdd_rail, y + 450)], 500)
        for rail, level in ((mid_rail, y - 700), (vdd_rail, y + 450)):
            canvas.vias("via2", rail - 500, level - 250, rail + 500, level + 250)

        # pull-down source over the ring's bare side to LOW, p-tap ring to VSS
        # The source leaves on met1 and drops below the output wire before it climbs to the rail.
        n_source = max(n_strips, key=lambda box: box.center().x)
        canvas.box(MET1, n_source.left, y - 200, low_rail + 500, y + 200)
        canvas.box(MET1, low_rail - 500, y - 1000, low_rail + 500, y + 200)
        canvas.vias("via1", low_rail - 500, y - 1000, low_rail + 500, y - 500)
        n_sides = ring_contacts(canvas, n_ring, sides=("left",))
        canvas.vias("via1", n_sides["left"].left, y - 1000, n_sides["left"].right, y - 500, draw_metals=False)
        wire(canvas, MET2, [(n_sides["left"].center().x, y - 750), (vss_rail, y - 750)], 500)
        for rail in (vss_rail, low_rail):
            canvas.vias("via2", rail - 500, y - 1000, rail + 500, y - 500)

        # risers down to the tracks
        for net, level in ((f"BAND{bit}", band), (f"BANDB{bit}", y)):
            x = risers[net]
            track = tracks[net]
            canvas.box(MET3, x - 200, min(level, track[0]) - 200, x + 200, max(level, track[1]) + 200)
            canvas.vias("via2", x - 200, level - 185, x + 200, level + 185)
            canvas.vias("via2", x - 200, track[0], x + 200, track[1], draw_metals=False)
    for net, rail in (("VSS", vss_rail), ("LOW", low_rail)):
        canvas.vias("via2", rail - 500, tracks[net][0], rail + 500, tracks[net][1], draw_metals=False)
    isolate_switches(canvas, vdd_rail, bundle + 5300)
    top_driver = bundle + 16000
    return {"row1": row1, "edge": edge, "top_driver": top_driver,
            "VDD": (vdd_rail, top_driver + 950), "MID": (mid_rail, top_driver - 200),
            "VSS": (vss_rail, top_driver - 500), "LOW": (low_rail, top_driver - 500)}


def isolate_switches(canvas, vdd_rail, level):
    """deep n-well under the bank's switches and resistors, its n-well ring tied to VDD at level"""
    devices = db.Box()
    for instance in canvas.cell.each_inst():
        if instance.cell.name in ("zt_bank_switch", "zt_bank_resistor"):
            devices += instance.bbox()
    hole = devices.enlarged(1000, 1000)
    deep = hole.enlarged(1100, 1100)
    canvas.box(DNWELL, deep.left, deep.bottom, deep.right, deep.top)
    canvas.cell.shapes(canvas.layer(NWELL)).insert(db.Region(deep.enlarged(900, 900)) - db.Region(hole))

    # n-tap ring in the middle of the n-well ring, contacted on the left side
    ring = guard_ring(canvas, hole.enlarged(915, 915), implant=NSDM)
    side = ring_contacts(canvas, ring, sides=("left",))["left"]
    canvas.vias("via1", side.left, level - 300, side.right, level + 300, draw_metals=False)
    wire(canvas, MET2, [(vdd_rail, level), (side.center().x, level)], 600)
    canvas.vias("via2", vdd_rail - 500, level - 300, vdd_rail + 500, level + 300)


BIAS_TRACKS = ["LOW", "VSS", "MID", "VDD", "SETTLE_N", "fast_vb", "VB", "EN"]


def device_terminals(canvas, units, name, x, y, width):
    """place a kit MOS cell; returns its source and drain strips left to right, gate pads and ring"""
    shapes = placed(canvas, units, name, x, y)
    metal1 = shapes(MET1)
    limit = nm(width) - 10
    strips = sorted((box for box in metal1 if box.height() >= limit), key=lambda box: box.center().x)
    pads = [box for box in metal1 if box.height() < limit]
    ring = max(shapes(LI), key=lambda box: box.area())
    return strips, pads, ring


def finger_bars(canvas, strips, y, width, upper_span, lower_span):
    """met2 bars over the fingers, the upper one on the odd strips and the lower one on the even strips"""
    half = nm(width) // 2
    upper = canvas.box(MET2, upper_span[0], y + 300, upper_span[1], y + half - 200)
    lower = canvas.box(MET2, lower_span[0], y - half + 200, lower_span[1], y - 300)
    for index, strip in enumerate(strips):
        bar = upper if index % 2 else lower
        centre = strip.center().x
        canvas.box(MET1, centre - 145, bar.bottom, centre + 145, bar.top)
        canvas.vias("via1", centre - 145, bar.bottom, centre + 145, bar.top, draw_metals=False)
    return upper, lower


def gate_down(canvas, pads, x, y, level, over=None):
    """gate pads joined on met1 in their two rows and brought to a via1 at x, level below the device

    The generator contacts short fingers at one end only, alternately top and bottom, so the
    upper row climbs over the ring at over and comes down on met3. Fingers of 0.35 um have both
    ends contacted and leave over out.
    """
    bars = []
    for upper in (True, False):
        row = [pad for pad in pads if (pad.center().y > y) == upper]
        bars.append(canvas.box(MET1, min(pad.left for pad in row), min(pad.bottom for pad in row),
                               max(pad.right for pad in row), max(pad.top for pad in row)))
    canvas.box(MET1, x - 200, level - 300, x + 200, bars[1].top)
    if over is None:
        canvas.vias("via1", x - 200, level - 300, x + 200, level + 300, draw_metals=False)
        canvas.box(MET2, x - 200, level - 300, x + 200, level + 300)
        return
    canvas.box(MET1, x - 200, bars[0].bottom, x + 200, over + 300)
    for centre in (level, over):
        canvas.vias("via1", x - 200, centre - 300, x + 200, centre + 300, draw_metals=False)
        canvas.box(MET2, x - 200, centre - 300, x + 200, centre + 300)
        canvas.vias("via2", x - 200, centre - 300, x + 200, centre + 300, draw_metals=False)
    canvas.box(MET3, x - 200, level - 300, x + 200, over + 300)


def pad_via(canvas, pad, upward=True):
    """via1 on a gate pad of a one-finger device, with the met1 patch the via needs"""
    centre = pad.center().x
    y0, y1 = (pad.bottom, pad.bottom + 290) if upward else (pad.top - 290, pad.top)
    canvas.box(MET1, centre - 160, y0, centre + 160, y1)
    canvas.vias("via1", centre - 160, y0, centre + 160, y1, draw_metals=False)
    canvas.box(MET2, centre - 160, y0, centre + 160, y1)
    return centre, (y0 + y1) // 2


def pad_patch(canvas, pad, upward=True):
    """the same patch on an unused pad, for met1 area"""
    centre = pad.center().x
    y0, y1 = (pad.bottom, pad.bottom + 290) if upward else (pad.top - 290, pad.top)
    canvas.box(MET1, centre - 160, y0, centre + 160, y1)


def to_track(canvas, x, y, track, width=400):
    """met2 from (x, y) to a met3 track, with via2 on the track"""
    canvas.box(MET2, x - width // 2, min(y, track[0]), x + width // 2, max(y, track[1]))
    canvas.vias("via2", x - width // 2, track[0], x + width // 2, track[1], draw_metals=False)


def end_via(canvas, end, margin=300):
    """via1 over a resistor end that has met1 on it"""
    canvas.vias("via1", end.left, end.bottom + margin, end.right, end.top - margin, draw_metals=False)


def draw_bias(canvas, units, rails, plates):
    """gate bias and precharge, the bias and fast chains with their switches; returns the bottom edge"""
    row1, edge = rails["row1"], rails["edge"]
    upper = row1 - 37000
    first = upper - 5000
    tracks = {}
    for index, net in enumerate(BIAS_TRACKS):
        centre = first - 400 - 1600 * index
        tracks[net] = (centre - 400, centre + 400)
    lower = tracks["EN"][0] - 14600
    small = lower + 6000

    # tracks on met3; the drivers' rails come down onto the first four at their left ends
    spans = {"LOW": (rails["LOW"][0] - 500, 38000), "VSS": (rails["VSS"][0] - 500, 37000),
             "MID": (rails["MID"][0] - 500, 27000),
             "VDD": (rails["VDD"][0] - 500, 71000), "SETTLE_N": (edge, 71000),
             "fast_vb": (-71000, 71000), "VB": (-40500, 40500), "EN": (edge, -32500)}
    for net, (x0, x1) in spans.items():
        canvas.box(MET3, x0, tracks[net][0], x1, tracks[net][1])
    for net in ("LOW", "VSS", "MID", "VDD"):
        x, top = rails[net]
        canvas.box(MET3, x - 500, tracks[net][0], x + 500, top)
    for net in ("VDD", "VSS", "SETTLE_N", "EN"):
        x0 = spans[net][0]
        canvas.label(MET3, net, x0, tracks[net][0], x0 + 1000, tracks[net][1])
    for net in ("LOW", "MID", "VB", "fast_vb"):
        text(canvas, MET3, net, spans[net][1] - 500, sum(tracks[net]) // 2)

    # gate bias and precharge, one side for each gate, mirrored
    for sign, plate in ((-1, plates["TP"][1]), (1, plates["TN"][1])):
        x = sign * 62000
        strips, pads, ring = device_terminals(canvas, units, "zt_precharge", x, upper, PRECHARGE_FINGER_WIDTH)
        sides = ring_contacts(canvas, ring)
        inner_side = sides["right" if sign < 0 else "left"]
        outer = sign * 70255
        resistor_x = sign * 50000
        if sign < 0:
            drain_span = (strips[0].center().x - 300, resistor_x + 160)
            source_span = (outer, strips[-1].center().x + 300)
        else:
            drain_span = (resistor_x - 160, strips[-1].center().x + 300)
            source_span = (strips[0].center().x - 300, outer)
        drain, source = finger_bars(canvas, strips, upper, PRECHARGE_FINGER_WIDTH, drain_span, source_span)

        # source to fast_vb at the outer edge, gate to SETTLE_N, n-well ring to VDD
        x0, x1 = sorted((outer, outer - sign * 800))
        canvas.box(MET2, x0, tracks["fast_vb"][0], x1, source.top)
        canvas.vias("via2", x0, tracks["fast_vb"][0], x1, tracks["fast_vb"][1], draw_metals=False)
        gate_down(canvas, pads, x, upper, upper - 4300, upper + 4200)
        to_track(canvas, x, upper - 4300, tracks["SETTLE_N"])
        canvas.vias("via1", inner_side.left, upper - 3050, inner_side.right, upper - 2650, draw_metals=False)
        to_track(canvas, inner_side.center().x, upper - 2650, tracks["VDD"])

        # 3 kohm from the drain to the gate line
        shapes = placed(canvas, units, "zt_precharge_resistor", resistor_x, upper)
        low_end, high_end = sorted(shapes(MET1), key=lambda box: box.center().y)
        canvas.box(MET1, resistor_x - 160, high_end.bottom, resistor_x + 160, drain.top)
        canvas.vias("via1", resistor_x - 160, high_end.bottom, resistor_x + 160, drain.top, draw_metals=False)
        canvas.stack(1, 4, resistor_x - 175, upper - 3300, resistor_x + 175, upper - 1700)

        # 1 Mohm from VB to the gate line
        gate_x = sign * 56000
        shapes = placed(canvas, units, "zt_gate_resistor", gate_x, lower)
        ends = sorted(shapes(LI), key=lambda box: box.center().x)
        for end in ends:
            contact_li(canvas, end)
        outer_end, inner_end = (ends[0], ends[-1]) if sign < 0 else (ends[-1], ends[0])
        canvas.stack(1, 4, outer_end.left, outer_end.bottom + 300, outer_end.right, outer_end.top - 300)
        end_via(canvas, inner_end)
        to_track(canvas, inner_end.center().x, inner_end.bottom + 300, tracks["VB"])

        # the gate line on met4 down the outer edge, from the top plate's extension
        line = sorted((sign * 72575, sign * 73575))
        canvas.box(MET4, line[0], outer_end.bottom + 300, line[1], plate.bottom)
        reach = sorted((sign * 73575, resistor_x - sign * 175))
        canvas.box(MET4, reach[0], upper - 3300, reach[1], upper - 1700)
        reach = sorted((sign * 73575, outer_end.center().x - sign * 175))
        canvas.box(MET4, reach[0], outer_end.bottom + 300, reach[1], outer_end.top - 300)

    # fast head in its own row above, sources on VDD, its drain down on met3 to the chain's top end
    head_x, head_y = -29000, upper + 8500
    strips, pads, ring = device_terminals(canvas, units, "zt_fast_head", head_x, head_y, FAST_HEAD_FINGER_WIDTH)
    sides = ring_contacts(canvas, ring)
    span = (ring.left - 300, ring.right + 300)
    drain, source = finger_bars(canvas, strips, head_y, FAST_HEAD_FINGER_WIDTH, span, span)
    for side in sides.values():
        canvas.vias("via1", side.left, source.bottom, side.right, source.top, draw_metals=False)
    canvas.box(MET2, -46055, tracks["VDD"][0], -45255, source.top)
    canvas.vias("via2", -46055, tracks["VDD"][0], -45255, tracks["VDD"][1], draw_metals=False)
    canvas.vias("via2", -12055, drain.bottom, -11300, drain.top, draw_metals=False)
    canvas.vias("via2", -12055, upper + 800, -11300, upper + 2200)
    canvas.box(MET3, -12055, upper + 800, -11300, drain.top)
    gate_down(canvas, pads, head_x, head_y, head_y - 4300)
    to_track(canvas, head_x, head_y - 4300, tracks["SETTLE_N"])

    # fast foot right of the fast chain, sources on VSS, its drain bar down to the last half's lower end
    foot_x = 20300
    low_x = 35500
    gate_level = upper - 4300
    strips, pads, ring = device_terminals(canvas, units, "zt_fast_foot", foot_x, upper, FAST_FOOT_FINGER_WIDTH)
    sides = ring_contacts(canvas, ring)
    outer = ring.right + 1200
    drain, source = finger_bars(canvas, strips, upper, FAST_FOOT_FINGER_WIDTH, (14450, strips[-1].right + 300),
                                (ring.left - 300, outer))
    for side in sides.values():
        canvas.vias("via1", side.left, source.bottom, side.right, source.top, draw_metals=False)
    canvas.box(MET2, outer - 800, tracks["VSS"][0], outer, source.top)
    canvas.vias("via2", outer - 800, tracks["VSS"][0], outer, tracks["VSS"][1], draw_metals=False)
    gate_down(canvas, pads, foot_x, upper, gate_level, upper + 4200)
    canvas.vias("via1", 14450, upper - 2100, 15650, upper - 900, draw_metals=False)
    canvas.box(MET2, 14450, upper - 2100, 15650, drain.top)
    text(canvas, MET2, "fast_foot", 16500, drain.center().y)

    # settle inverter right of the foot, its output on met3 to the foot's gate
    # Its gates and sources drop to the tracks clear of the columns that rise from the mid-rail switch.
    n_strips, n_pads, n_ring = device_terminals(canvas, units, "zt_driver_nmos", 27000, upper, DRIVER_NMOS_WIDTH)
    p_strips, p_pads, p_ring = device_terminals(canvas, units, "zt_small_pmos", 31000, upper, SMALL_PMOS_WIDTH)
    for pads in (n_pads, p_pads):
        x, y = pad_via(canvas, min(pads, key=lambda box: box.center().y), upward=False)
        to_track(canvas, x, y, tracks["SETTLE_N"])
        pad_patch(canvas, max(pads, key=lambda box: box.center().y))
    for strip in (n_strips[1], p_strips[0]):
        strip_via(canvas, strip, upper - 160, upper + 160)
    wire(canvas, MET2, [(n_strips[1].center().x, upper), (p_strips[0].center().x, upper)], 320)
    wire(canvas, MET2, [(29000, upper), (29000, gate_level)], 320)
    canvas.vias("via2", 28800, gate_level - 300, 29200, gate_level + 300)
    canvas.box(MET3, foot_x - 200, gate_level - 300, low_x + 200, gate_level + 300)
    text(canvas, MET3, "settle", 23000, gate_level)
    for strips, ring, side, net in ((n_strips, n_ring, "left", "VSS"), (p_strips, p_ring, "right", "VDD")):
        contacts = ring_contacts(canvas, ring, sides=(side,))[side]
        source = strips[0] if side == "left" else strips[1]
        canvas.box(MET1, min(source.left, contacts.left), upper - 200, max(source.right, contacts.right), upper + 200)
        level = contacts.bottom + 400
        canvas.vias("via1", contacts.left, level, contacts.right, level + 400, draw_metals=False)
        to_track(canvas, contacts.center().x, level + 400, tracks[net])

    # fast chain: five 2.85 um units and the last in two halves, joined bottom and top in turn
    fast = []
    for index in range(7):
        name = "zt_fast_resistor" if index < 5 else "zt_fast_half"
        shapes = placed(canvas, units, name, -10750 + 4300 * index, upper)
        fast.append(sorted(shapes(MET1), key=lambda box: box.center().y))
    for index in range(6):
        side = 0 if index % 2 == 0 else 1
        first_end, second_end = fast[index][side], fast[index + 1][side]
        canvas.box(MET1, first_end.left, max(first_end.bottom, second_end.bottom), second_end.right,
                   min(first_end.top, second_end.top))
    canvas.vias("via1", -12055, upper + 800, -11300, upper + 2200, draw_metals=False)
    canvas.vias("via1", -4600, upper + 900, -4000, upper + 2100, draw_metals=False)
    to_track(canvas, -4300, upper + 2100, tracks["fast_vb"], width=600)
    # fast_mid goes down to the mid-rail switch, under the tracks and on met3 below them
    canvas.vias("via1", 1700, upper - 2100, 2300, upper - 900, draw_metals=False)
    jog = small - 4000
    canvas.box(MET2, 1700, jog - 300, 2300, upper - 900)

    # LOW switch right of the settle inverter: gate down to settle, source to the LOW track and
    # p-tap ring to VSS
    strips, pads, ring = device_terminals(canvas, units, "zt_precharge_low", low_x, upper, PRECHARGE_LOW_WIDTH)
    x, y = pad_via(canvas, min(pads, key=lambda box: box.center().y), upward=False)
    wire(canvas, MET2, [(x, y), (x, gate_level)], 320)
    canvas.vias("via2", x - 200, gate_level - 300, x + 200, gate_level + 300)
    pad_patch(canvas, max(pads, key=lambda box: box.center().y))
    strip_via(canvas, strips[1], upper - 1200, upper - 300)
    wire(canvas, MET2, [(strips[1].center().x, upper - 750), (low_x + 1500, upper - 750)], 400)
    to_track(canvas, low_x + 1500, upper - 750, tracks["LOW"])
    contacts = ring_contacts(canvas, ring, sides=("left",))["left"]
    level = contacts.bottom + 400
    canvas.vias("via1", contacts.left, level, contacts.right, level + 400, draw_metals=False)
    to_track(canvas, contacts.center().x, level + 400, tracks["VSS"])

    # fast_low from the top joint of the two halves to the switch's drain, on met3 over the foot
    # and the settle inverter
    fast_low = upper + 5500
    drain_x = strips[0].center().x
    canvas.vias("via1", 12600, upper + 900, 13200, upper + 2100, draw_metals=False)
    canvas.box(MET2, 12600, upper + 900, 13200, fast_low + 300)
    canvas.vias("via2", 12600, fast_low - 300, 13200, fast_low + 300)
    canvas.box(MET3, 12600, fast_low - 300, drain_x + 200, fast_low + 300)
    strip_via(canvas, strips[0], upper + 300, upper + 1500)
    canvas.box(MET2, drain_x - 200, upper + 300, drain_x + 200, fast_low + 300)
    canvas.vias("via2", drain_x - 200, fast_low - 300, drain_x + 200, fast_low + 300, draw_metals=False)
    text(canvas, MET3, "fast_low", 24000, fast_low)

    # bias chain: five 100 um units and the last in two halves for LOW, in a row, joined at their ends
    chain = []
    for index in range(7):
        name = "zt_chain_resistor" if index < 5 else "zt_chain_half"
        shapes = placed(canvas, units, name, -12000 + 4800 * index, lower)
        ends = sorted(shapes(LI), key=lambda box: box.center().x)
        for end in ends:
            contact_li(canvas, end)
        chain.append(ends)
    for index in range(6):
        first_end, second_end = chain[index][1], chain[index + 1][0]
        canvas.box(MET1, first_end.left, first_end.bottom, second_end.right, first_end.top)
    for index, net in ((1, "VB"), (2, "MID"), (5, "LOW")):
        end = chain[index][1]
        x = -12000 + 4800 * index + 2400
        canvas.vias("via1", x - 300, end.bottom + 300, x + 300, end.top - 300, draw_metals=False)
        to_track(canvas, x, end.bottom + 300, tracks[net], width=600)
    end = chain[6][1]
    end_via(canvas, end)
    to_track(canvas, end.center().x, end.bottom + 300, tracks["VSS"])
    top_end = chain[0][0]
    end_via(canvas, top_end)

    # enable inverter and the chain's head
    n_strips, n_pads, n_ring = device_terminals(canvas, units, "zt_driver_nmos", -37000, small,
                                                DRIVER_NMOS_WIDTH)
    p_strips, p_pads, p_ring = device_terminals(canvas, units, "zt_small_pmos", -33000, small, SMALL_PMOS_WIDTH)
    h_strips, h_pads, h_ring = device_terminals(canvas, units, "zt_small_pmos", -22000, small, SMALL_PMOS_WIDTH)
    for pads in (n_pads, p_pads):
        pad = max(pads, key=lambda box: box.center().y)
        x, y = pad_via(canvas, pad)
        to_track(canvas, x, y, tracks["EN"])
        pad_patch(canvas, min(pads, key=lambda box: box.center().y), upward=False)
    for strip in (n_strips[1], p_strips[0]):
        strip_via(canvas, strip, small - 160, small + 160)
    gate = min(h_pads, key=lambda box: box.center().y)
    x, y = pad_via(canvas, gate, upward=False)
    wire(canvas, MET2, [(n_strips[1].center().x, small), (-23600, small), (-23600, y), (x, y)], 320)
    pad_patch(canvas, max(h_pads, key=lambda box: box.center().y))
    strip_via(canvas, h_strips[1], small - 160, small + 160)
    wire(canvas, MET2, [(h_strips[1].center().x, small), (top_end.center().x, small),
                        (top_end.center().x, top_end.bottom + 300)], 320)
    for strips, ring, side, net in ((n_strips, n_ring, "left", "VSS"), (p_strips, p_ring, "right", "VDD"),
                                    (h_strips, h_ring, "left", "VDD")):
        contacts = ring_contacts(canvas, ring, sides=(side,))[side]
        source = strips[0] if side == "left" else strips[1]
        canvas.box(MET1, min(source.left, contacts.left), small - 200, max(source.right, contacts.right), small + 200)
        level = contacts.top - 400
        canvas.vias("via1", contacts.left, level - 400, contacts.right, level, draw_metals=False)
        to_track(canvas, contacts.center().x, level - 400, tracks[net])

    # mid-rail switch from fast_mid, and the mid-rail capacitor
    m_strips, m_pads, m_ring = device_terminals(canvas, units, "zt_precharge_mid", 22000, small,
                                                PRECHARGE_MID_WIDTH)
    canvas.box(MET3, 1700, jog - 300, m_strips[0].center().x + 300, jog + 300)
    for x in (2000, m_strips[0].center().x):
        canvas.vias("via2", x - 300, jog - 300, x + 300, jog + 300, draw_metals=False)
    strip_via(canvas, m_strips[0], small - 1200, small - 800)
    canvas.box(MET2, m_strips[0].center().x - 300, jog - 300, m_strips[0].center().x + 300, small - 800)
    strip_via(canvas, m_strips[1], small - 160, small + 160)
    wire(canvas, MET2, [(m_strips[1].center().x, small), (23200, small)], 320)
    to_track(canvas, 23200, small, tracks["MID"])
    gate = max(m_pads, key=lambda box: box.center().y)
    x, y = pad_via(canvas, gate)
    to_track(canvas, x, y, tracks["SETTLE_N"])
    pad_patch(canvas, min(m_pads, key=lambda box: box.center().y), upward=False)
    contacts = ring_contacts(canvas, m_ring, sides=("left",))["left"]
    canvas.vias("via1", contacts.left, small + 1000, contacts.right, small + 1400, draw_metals=False)
    to_track(canvas, contacts.center().x, small + 1000, tracks["VDD"])

    decap = placed(canvas, units, "zt_mid_cap", 30000, lower - 7000)
    capm, top, bottom, strip = mim_plates(decap)
    for (x0, x1), net in (((26000, 27000), "MID"), ((strip.left - 30, strip.left + 970), "VSS")):
        level = tracks[net]
        canvas.box(MET4, x0, top.center().y, x1, level[1])
        canvas.vias("via3", x0, level[0], x1, level[1], draw_metals=False)
    return lower - 15000


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    units = Units(layout)
    pair = draw_pair(layout, units)
    tank = layout.create_cell("zt_tank")
    declare_tank_units(units)
    units.build()
    cell, canvas, nmos_rows, pmos_rows, tail_rows = pair
    frame = finish_pair(canvas, nmos_rows, pmos_rows, tail_rows)
    pair_ports(canvas, frame)
    draw_tank(layout, units, Canvas(layout, tank))

    # the core as the level above places it: the pair's bottom edge on the tank's top edge
    core = layout.create_cell("zt_core")
    pair_box = layout.cell("zt_pair").bbox()
    core.insert(db.CellInstArray(layout.cell("zt_pair").cell_index(), db.Trans(db.Vector(0, -pair_box.bottom))))
    core.insert(db.CellInstArray(tank.cell_index(), db.Trans()))
    for name in ("zt_pair", "zt_tank", "zt_core"):
        path = os.path.join(OUT, name + ".gds")
        options = db.SaveLayoutOptions()
        options.add_cell(layout.cell(name).cell_index())
        layout.write(path, options)
        print("wrote", path)


if __name__ == "__main__":
    main()
