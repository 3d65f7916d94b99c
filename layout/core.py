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
VARACTOR_COUNT = 400
VARACTOR_ROW = 40
VARACTOR_ROW_PITCH = 4700
# everything below the varactors moves with their height
DROP = 9000
BANK_CAP_SIDE = 5.4
SWITCH_WIDTH = 4.5
SWITCH_FINGERS = 4
SWITCH_LENGTH = 0.15
BIAS_RESISTOR_LENGTH = 20.0
DRIVER_PMOS_WIDTH = 2.0
DRIVER_PMOS_LENGTH = 0.35
DRIVER_NMOS_WIDTH = 1.0
MID_CAP_SIDE = 10.0
# 250 um of high_po in ten bends; Magic takes about 0.3 um off for every bend
MID_SEGMENTS = 10
MID_SEGMENT_LENGTH = 25.3

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
UNITS = os.path.join(OUT, "units")

# GDS layers of sky130
NWELL = (64, 20)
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


def guard_ring(canvas, inside):
    """p-tap ring around a box, as the kit's generators draw theirs; returns its outer edge"""
    outer = db.Box(inside.left - 170, inside.bottom - 170, inside.right + 170, inside.top + 170)
    ring = db.Region(outer) - db.Region(inside)
    for spec in (TAP, LI):
        canvas.cell.shapes(canvas.layer(spec)).insert(ring)
    canvas.cell.shapes(canvas.layer(PSDM)).insert(db.Region(outer.enlarged(125, 125)) - db.Region(inside.enlarged(-125, -125)))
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
class VaractorRow:
    """One kit varactor cell with one n-well a finger; wells are strapped to TP or TN on met2."""

    def __init__(self, units, name, pattern):
        self.name = name
        self.pattern = pattern
        units.want(name, "sky130_fd_pr__cap_var_lvt", w=VARACTOR_WIDTH, l=VARACTOR_LENGTH,
                   nf=len(pattern), guard=1)

    def draw(self, canvas, units, y, flip):
        shapes = placed(canvas, units, self.name, 0, y)
        metal1 = shapes(MET1)
        plates = [box for box in metal1 if box.height() > 1000]
        pads = [box for box in metal1 if box.height() <= 1000]
        wells = shapes(NWELL)
        inside = db.Box(wells[0].left - 200, wells[0].bottom - 200, wells[-1].right + 200, wells[0].top + 200)
        ring = guard_ring(canvas, inside)
        assert len(plates) == len(self.pattern), (len(plates), len(self.pattern))
        sides = ring_contacts(canvas, ring)

        nets = {"P": "TP", "N": "TN", "D": "VSS"}
        wells = [nets[kind] for kind in self.pattern]
        lines = {}
        order = [nets[self.pattern[1]]]
        bands = [(y - 375, y + 375)]
        active = [plate for plate, kind in zip(plates, self.pattern) if kind != "D"]
        for net, (y0, y1) in zip(order, bands):
            members = [plate for plate, owner in zip(plates, wells) if owner == net]
            x0 = min(plate.left for plate in members)
            x1 = max(plate.right for plate in members)
            if net == "VSS":
                x0, x1 = sides["left"].left, sides["right"].right
            lines[net] = canvas.box(MET2, x0, y0, x1, y1)
            for plate in members:
                canvas.vias("via1", plate.left + 100, y0, plate.right - 100, y1, draw_metals=False)

        # dummy wells at the row ends go to the ring
        for plate, kind in zip(plates, self.pattern):
            if kind != "D" or order == ["VSS"]:
                continue
            side = sides["left"] if plate.center().x < 0 else sides["right"]
            canvas.box(MET1, min(side.left, plate.left), y - 400, max(side.right, plate.right), y + 400)

        # gate bars: VTUNE over the active fingers, VSS on the dummies
        top_pads = [pad for pad in pads if pad.center().y > y]
        bottom_pads = [pad for pad in pads if pad.center().y < y]
        vtune = []
        for group, sign in ((top_pads, 1), (bottom_pads, -1)):
            y0, y1 = (y + 1130, y + 1430) if sign > 0 else (y - 1430, y - 1130)
            live = [pad for pad, kind in zip(group, self.pattern) if kind != "D"]
            if live:
                vtune.append((canvas.box(MET1, live[0].left, y0, live[-1].right, y1), sign))
            for pad, kind in zip(group, self.pattern):
                if kind != "D":
                    continue
                side = sides["left"] if pad.center().x < 0 else sides["right"]
                canvas.box(MET1, min(side.left, pad.left), y0, max(side.right, pad.right), y1)
        self.ring = ring
        self.sides = sides
        return lines, vtune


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
TRACKS = ["BAND0", "BAND1", "BAND2", "BAND3", "VSS", "BANDB3", "BANDB2", "BANDB1", "BANDB0"]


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

    # switch ring to the VSS track
    ring_y = ring.bottom + 85 if not flip else ring.top - 85
    canvas.box(MCON, x + 1115, ring_y - 85, x + 1285, ring_y + 85)
    drop(x + 1200, ring_y + 145 * sign, "VSS", width=350)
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


def draw_tank_cells(layout, units):
    cell = layout.create_cell("zt_tank")
    canvas = Canvas(layout, cell)
    # Whole rows of one node, in PNNP order: interleaving within a row put the TP and TN
    # straps side by side and added about 0.4 pF between the tank nodes.
    count = 2 * VARACTOR_COUNT // VARACTOR_ROW
    assert count % 4 == 0
    order = "PNNP" * (count // 4)
    rows = ["D" * (VARACTOR_ROW + 2)]
    rows += ["D" + kind * VARACTOR_ROW + "D" for kind in order]
    rows.append("D" * (VARACTOR_ROW + 2))
    for pattern in sorted(set(rows)):
        units.want(f"zt_varactor_{pattern[1:3]}", "sky130_fd_pr__cap_var_lvt", w=VARACTOR_WIDTH,
                   l=VARACTOR_LENGTH, nf=len(pattern), guard=0)
    units.want("zt_bank_mim_dummy", "sky130_fd_pr__cap_mim_m3_1", w=BANK_CAP_SIDE, l=BANK_CAP_SIDE)
    units.want("zt_mid_cap", "sky130_fd_pr__cap_mim_m3_1", w=MID_CAP_SIDE, l=MID_CAP_SIDE)
    units.want("zt_bank_switch", "sky130_fd_pr__nfet_01v8", w=SWITCH_WIDTH, l=SWITCH_LENGTH,
               nf=SWITCH_FINGERS, guard=1)
    units.want("zt_bank_resistor", "sky130_fd_pr__res_high_po_0p35", w=0.35, l=BIAS_RESISTOR_LENGTH, guard=0)
    units.want("zt_mid_resistor", "sky130_fd_pr__res_high_po_0p35", w=0.35, l=MID_SEGMENT_LENGTH,
               nx=MID_SEGMENTS, snake=1, guard=0)
    units.want("zt_driver_pmos", "sky130_fd_pr__pfet_01v8_lvt", w=DRIVER_PMOS_WIDTH, l=DRIVER_PMOS_LENGTH,
               nf=1, guard=1)
    units.want("zt_driver_nmos", "sky130_fd_pr__nfet_01v8", w=DRIVER_NMOS_WIDTH, l=0.15, nf=1, guard=1)
    return cell, canvas, rows


def draw_tank(layout, units, cell, canvas, rows):
    mim_without_strip(layout, units, "zt_bank_mim_dummy", "zt_bank_mim")
    varactors = [VaractorRow.__new__(VaractorRow) for _ in rows]
    top_edge = 0
    row_pitch = VARACTOR_ROW_PITCH
    lines = {"TP": [], "TN": [], "VSS": []}
    vtune_bars = []
    left_straps, right_straps = [], []
    for index, (row, pattern) in enumerate(zip(varactors, rows)):
        row.name = f"zt_varactor_{pattern[1:3]}"
        row.pattern = pattern
        y = top_edge - 3000 - index * row_pitch
        row_lines, bars = row.draw(canvas, units, y, index % 2 == 0)
        for net, box in row_lines.items():
            lines[net].append(box)
        vtune_bars += bars
        left_straps.append(row.sides["left"])
        right_straps.append(row.sides["right"])
    varactor_bottom = top_edge - 3000 - (len(rows) - 1) * row_pitch - 2200

    # varactor rings to VSS on met2 straps down both sides
    strap_left = (left_straps[0].left - 300, left_straps[0].right)
    strap_right = (right_straps[0].left, right_straps[0].right + 300)
    for strap, strips in ((strap_left, left_straps), (strap_right, right_straps)):
        canvas.box(MET2, strap[0], strips[-1].bottom, strap[1], strips[0].top)
        for strip in strips:
            canvas.vias("via1", strip.left, strip.bottom + 200, strip.right, strip.top - 200, draw_metals=False)

    # tank and tuning trunks on met5
    bottom_edge = -192000 - DROP
    trunk_width = 3000
    tp_x, tn_x = -9000, 9000
    canvas.box(MET5, tp_x - trunk_width // 2, bottom_edge, tp_x + trunk_width // 2, top_edge)
    canvas.box(MET5, tn_x - trunk_width // 2, bottom_edge, tn_x + trunk_width // 2, top_edge)
    canvas.box(MET5, -1000, bottom_edge, 1000, top_edge - 1500)
    for net, x in (("TP", tp_x), ("TN", tn_x)):
        for line in lines[net]:
            y = line.center().y
            canvas.vias("via2", x - 800, line.bottom, x + 800, line.top, draw_metals=False)
            canvas.box(MET3, x - 800, y - 800, x + 800, y + 800)
            canvas.stack(3, 5, x - 800, y - 800, x + 800, y + 800)
    # the bottom bar reaches VTUNE through the gates
    for bar, sign in vtune_bars:
        if sign < 0:
            continue
        y0, y1 = bar.bottom, bar.top + 170
        canvas.box(MET2, -400, y0, 400, y1)
        canvas.vias("via1", -400, bar.bottom, 400, bar.top, draw_metals=False)
        canvas.vias("via2", -400, y0, 400, y1, draw_metals=False)
        centre = (y0 + y1) // 2
        canvas.stack(3, 5, -800, centre - 800, 800, centre + 800)
    return canvas, lines, varactor_bottom, bottom_edge, (strap_left, strap_right, left_straps)


def draw_bank_and_bias(layout, units, canvas, lines, varactor_bottom, bottom_edge, straps):
    strap_left, strap_right, _ = straps
    tp_x, tn_x = -9000, 9000

    # bank: two unit rows about the control tracks, dummy columns and rows around them
    row0 = -128000 - DROP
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
    line_left = columns[1] - 4030
    line_right = columns[8] + 4030
    for y, net, x in ((row0 + 7000, "TP", tp_x), (row0 - 7000, "TN", tn_x),
                      (row1 - 7000, "TP", tp_x), (row1 + 7000, "TN", tn_x)):
        canvas.box(MET4, line_left, y - 2000, line_right, y + 2000)
        canvas.vias("via4", x - 1500, y - 2000, x + 1500, y + 2000, draw_metals=False)

    # control tracks; each ends at its own riser from the drivers
    # risers keep 1.2 um from the dummy plates (capm.2b)
    risers = {f"BAND{bit}": -49000 - 700 * bit for bit in range(4)}
    risers.update({f"BANDB{bit}": -49000 - 700 * (4 + bit) for bit in range(4)})
    vss_rail = -55500
    for net, (y0, y1) in tracks.items():
        left = risers[net] - 200 if net in risers else vss_rail - 500
        right = columns[9] + 3000 if net != "VSS" else strap_right[1]
        canvas.box(MET2, left, y0, right, y1)
    canvas.box(MET2, strap_right[0], tracks["VSS"][0], strap_right[1], varactor_bottom + 2500)

    # bit drivers: pull-up to the mid-rail, pull-down to VSS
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

        # pull-down source and p-tap ring to VSS
        n_source = max(n_strips, key=lambda box: box.center().x)
        n_sides = ring_contacts(canvas, n_ring, sides=("right",))
        canvas.box(MET1, n_source.left, y - 200, n_sides["right"].right, y + 200)
        canvas.vias("via1", n_sides["right"].left, y - 1000, n_sides["right"].right, y - 500, draw_metals=False)
        wire(canvas, MET2, [(n_sides["right"].center().x, y - 750), (vss_rail, y - 750)], 500)
        canvas.vias("via2", vss_rail - 500, y - 1000, vss_rail + 500, y - 500)

        # risers down to the tracks
        for net, level in ((f"BAND{bit}", band), (f"BANDB{bit}", y)):
            x = risers[net]
            track = tracks[net]
            canvas.box(MET3, x - 200, min(level, track[0]) - 200, x + 200, max(level, track[1]) + 200)
            canvas.vias("via2", x - 200, level - 185, x + 200, level + 185)
            canvas.vias("via2", x - 200, track[0], x + 200, track[1], draw_metals=False)

    # mid-rail divider, its enable switch and decoupling capacitor
    resistor_y = -112000 - DROP
    top_resistor = placed(canvas, units, "zt_mid_resistor", -64000, resistor_y, mirror_y=True)
    bottom_resistor = placed(canvas, units, "zt_mid_resistor", -54000, resistor_y, mirror_y=True)
    top_ends = sorted(top_resistor(LI), key=lambda box: box.center().x)
    bottom_ends = sorted(bottom_resistor(LI), key=lambda box: box.center().x)
    for end in top_ends + bottom_ends:
        contact_li(canvas, end)
    vdd_end, mid_end = top_ends
    mid_end_2, foot_end = bottom_ends
    for end, level in ((vdd_end, vdd_end.top - 300), (mid_end, mid_end.bottom + 300),
                       (mid_end_2, mid_end_2.bottom + 300)):
        x = end.center().x
        canvas.vias("via1", x - 175, level - 200, x + 175, level + 200)
    vdd_level = vdd_end.top + 700
    x = vdd_end.center().x
    wire(canvas, MET2, [(x, vdd_end.top - 300), (x, vdd_level), (vdd_rail, vdd_level)], 400)
    canvas.vias("via2", vdd_rail - 500, vdd_level - 300, vdd_rail + 500, vdd_level + 300)
    mid_level = mid_end.bottom + 300
    wire(canvas, MET2, [(mid_end_2.center().x, mid_level), (mid_rail, mid_level)], 400)
    canvas.vias("via2", mid_rail - 500, mid_level - 300, mid_rail + 500, mid_level + 300)

    switch_y = -97100 - DROP
    switch = placed(canvas, units, "zt_driver_nmos", foot_end.center().x - 220, switch_y)
    s_strips = sorted((box for box in switch(MET1) if box.height() > 800), key=lambda box: box.center().x)
    s_pads = sorted((box for box in switch(MET1) if box.height() <= 800), key=lambda box: box.center().y)
    s_ring = max(switch(LI), key=lambda box: box.area())
    source, drain = s_strips
    strip_via(canvas, drain, drain.bottom, drain.bottom + 330)
    x = foot_end.center().x
    canvas.vias("via1", x - 175, foot_end.top - 500, x + 175, foot_end.top - 100)
    wire(canvas, MET2, [(x, foot_end.top - 300), (x, drain.bottom + 165)], 290)
    low_pad, s_pad = s_pads
    centre = low_pad.center().x
    canvas.box(MET1, centre - 160, low_pad.top - 290, centre + 160, low_pad.top)
    centre = s_pad.center().x
    canvas.box(MET1, centre - 160, s_pad.bottom, centre + 160, s_pad.bottom + 290)
    canvas.vias("via1", centre - 160, s_pad.bottom, centre + 160, s_pad.bottom + 290)
    enable_level = s_pad.bottom + 145
    wire(canvas, MET2, [(centre, enable_level), (edge, enable_level)], 300)
    canvas.label(MET2, "EN", edge, enable_level - 150, edge + 600, enable_level + 150)
    s_sides = ring_contacts(canvas, s_ring)
    canvas.box(MET1, s_sides["left"].left, switch_y - 200, source.right, switch_y + 200)
    canvas.vias("via1", s_sides["left"].left, switch_y - 900, s_sides["left"].right, switch_y - 500)
    wire(canvas, MET2, [(s_sides["left"].center().x, switch_y - 700), (vss_rail, switch_y - 700)], 400)
    canvas.vias("via2", vss_rail - 500, switch_y - 1000, vss_rail + 500, switch_y - 400)

    decap = placed(canvas, units, "zt_mid_cap", -63500, -172000 - DROP)
    capm, top, bottom, strip = mim_plates(decap)
    canvas.box(MET4, mid_rail - 500, top.center().y - 1000, top.left + 500, top.center().y + 1000)
    canvas.vias("via3", mid_rail - 500, top.center().y - 1000, mid_rail + 500, top.center().y + 1000)
    canvas.box(MET4, strip.left, strip.center().y - 1000, vss_rail + 500, strip.center().y + 1000)
    canvas.vias("via3", vss_rail - 500, strip.center().y - 1000, vss_rail + 500, strip.center().y + 1000)

    # supply rails on met3
    canvas.box(MET3, vdd_rail - 500, bundle - 20000, vdd_rail + 500, vdd_level + 300)
    canvas.box(MET3, mid_rail - 500, -175000 - DROP, mid_rail + 500, mid_end.bottom + 600)
    canvas.box(MET3, vss_rail - 500, -175000 - DROP, vss_rail + 500, switch_y - 400)
    canvas.vias("via2", vss_rail - 500, tracks["VSS"][0], vss_rail + 500, tracks["VSS"][1], draw_metals=False)
    canvas.label(MET3, "VDD", vdd_rail - 500, bundle - 20000, vdd_rail + 500, bundle - 19000)
    canvas.label(MET3, "VSS", vss_rail - 500, -175000 - DROP, vss_rail + 500, -174000 - DROP)

    # tank, tuning and port labels on met5
    for net, x in (("TP", tp_x), ("TN", tn_x)):
        canvas.label(MET5, net, x - 1500, bottom_edge, x + 1500, bottom_edge + 2000)
    canvas.label(MET5, "VTUNE", -1000, bottom_edge, 1000, bottom_edge + 2000)


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    units = Units(layout)
    pair = draw_pair(layout, units)
    tank = draw_tank_cells(layout, units)
    units.build()
    cell, canvas, nmos_rows, pmos_rows, tail_rows = pair
    frame = finish_pair(canvas, nmos_rows, pmos_rows, tail_rows)
    pair_ports(canvas, frame)
    tank_cell, tank_canvas, rows = tank
    drawn = draw_tank(layout, units, tank_cell, tank_canvas, rows)
    draw_bank_and_bias(layout, units, *drawn)

    # the core as the level above places it: the pair's bottom edge on the tank's top edge
    core = layout.create_cell("zt_core")
    pair_box = layout.cell("zt_pair").bbox()
    core.insert(db.CellInstArray(layout.cell("zt_pair").cell_index(), db.Trans(db.Vector(0, -pair_box.bottom))))
    core.insert(db.CellInstArray(tank_cell.cell_index(), db.Trans()))
    for name in ("zt_pair", "zt_tank", "zt_core"):
        path = os.path.join(OUT, name + ".gds")
        options = db.SaveLayoutOptions()
        options.add_cell(layout.cell(name).cell_index())
        layout.write(path, options)
        print("wrote", path)


if __name__ == "__main__":
    main()
