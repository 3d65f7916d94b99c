#!/usr/bin/env python3
"""zantank core layout: zt_pair and zt_tank, drawn with klayout.db around the kit's Magic device cells."""

import os
import subprocess
import sys

import klayout.db as db

# pair sizes (cells/zt_pair.spice), finger width in um
PAIR_FINGER_WIDTH = 5.0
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
VARACTOR_COUNT = 320
VARACTOR_FINGERS = 16
FIXED_CAP_SIDE = 4.0
BANK_CAP_SIDE = 6.2
SWITCH_WIDTH = 6.0
SWITCH_FINGERS = 4
SWITCH_LENGTH = 0.15
BIAS_RESISTOR_LENGTH = 20.0
DRIVER_PMOS_WIDTH = 2.0
DRIVER_NMOS_WIDTH = 1.0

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

    def shapes(self, name, spec):
        cell = self.cells[name]
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(spec[0], spec[1]))).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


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


def trunk(canvas, bars, net, x0, x1, y0, y1, level=3):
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
    nmos_rows = [MosRow(units, f"zt_pair_nmos_{row}", "sky130_fd_pr__nfet_01v8_lvt", PAIR_FINGER_WIDTH,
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
    tank_top = pmos_rows[-1].extent[3]
    tail_bottom = tail_rows[0].extent[1]
    nmos_left = nmos_rows[0].extent[0]
    for x, net in ((-9000, "AP"), (9000, "AN")):
        trunk(canvas, bars, net, x - width // 2, x + width // 2, bottom - 3000, tank_top)
    for x, net in ((-3000, "AN"), (3000, "AP")):
        trunk(canvas, bars, net, x - width // 2, x + width // 2, bottom, tank_top)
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


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    units = Units(layout)
    pair = draw_pair(layout, units)
    units.build()
    cell, canvas, nmos_rows, pmos_rows, tail_rows = pair
    frame = finish_pair(canvas, nmos_rows, pmos_rows, tail_rows)
    pair_ports(canvas, frame)
    path = os.path.join(OUT, "zt_pair.gds")
    layout.write(path)
    print("wrote", path)


if __name__ == "__main__":
    main()
