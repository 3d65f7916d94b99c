#!/usr/bin/env python3
"""Writes the series resistance of zt_tank's tank route, from the drawn met5 trunks, as the parameter route_r.

Usage: route.py GDS NGSPICE_DIR OUTPUT
"""

import glob
import os
import re
import sys

MET4 = 71
MET5 = 72
VIA4 = (71, 44)
LABEL_PURPOSE = 5
PIN_PURPOSE = 16
# the hottest corner of the specification
TEMPERATURE = 85.0

# Each tank node's trunk is taken as one series resistor over its whole length, slab by slab, plus
# the run along its top edge from the pair's pad to the inductor port and the via4 cuts under the
# pad. The capacitors hang off the trunk along its length, so the pair and the inductor see less
# than this. The sheet and via resistances are the highest of the kit's wiring corners (its r+c
# library), raised to 85 C with the kit's generic met5 resistor and via4 models.


def parameters(text):
    """name = value pairs of a SPICE parameter file, names in lower case"""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("*") or not line:
            continue
        line = re.sub(r"^(\.param|\+)\s*", "", line, flags=re.IGNORECASE)
        for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", line):
            values[name.lower()] = value
    return values


def number(values, name, where):
    if name not in values:
        raise ValueError(f"{where}: no {name}")
    try:
        return float(values[name].rstrip("u").strip("{}'\""))
    except ValueError:
        raise ValueError(f"{where}: {name} = {values[name]} is not a number") from None


def kit_resistance(folder, temperature=TEMPERATURE, corners="res_*__cap_*"):
    """met5 sheet resistance (ohm/sq) and via4 resistance (ohm a cut): the kit's highest corner at temperature"""
    corners = sorted(path for path in glob.glob(os.path.join(folder, "r+c", corners + ".spice"))
                     if not path.endswith("__lin.spice"))
    if not corners:
        raise ValueError(f"{folder}: no wiring corners in r+c")
    sheet = via = 0.0
    for path in corners:
        with open(path) as handle:
            values = parameters(handle.read())
        sheet = max(sheet, number(values, "rm5", path))
        via = max(via, number(values, "rcvia4", path))

    path = os.path.join(folder, "sky130_fd_pr__model__r+c.model.spice")
    with open(path) as handle:
        text = handle.read()
    values = parameters(text)
    factors = []
    for model, suffix in (("sky130_fd_pr__res_generic_m5", "rm5"), ("mrcvia4", "rvia4")):
        line = next((line for line in text.splitlines() if line.startswith(f".model {model} ")), None)
        if line is None:
            raise ValueError(f"{path}: no model {model}")
        nominal = number(parameters(line), "tnom", path)
        step = temperature - nominal
        factors.append(1 + number(values, f"tc1{suffix}", path) * step + number(values, f"tc2{suffix}", path) * step ** 2)
    return sheet * factors[0], via * factors[1]


def slabs(boxes):
    """(bottom, top, width) of each horizontal slab of a union of boxes (x0, y0, x1, y1), bottom up"""
    levels = sorted({y for box in boxes for y in (box[1], box[3])})
    result = []
    for bottom, top in zip(levels, levels[1:]):
        spans = sorted((box[0], box[2]) for box in boxes if box[1] <= bottom and box[3] >= top)
        width = 0
        reach = None
        for x0, x1 in spans:
            if reach is None or x0 > reach:
                width += x1 - x0
                reach = x1
            elif x1 > reach:
                width += x1 - reach
                reach = x1
        if width == 0:
            raise ValueError(f"the trunk is broken between y = {bottom} and {top}")
        result.append((bottom, top, width))
    return result


def trunk_squares(boxes, pad_x, port_x):
    """squares of a trunk over its full height, plus the run along its top slab from the pad to the port"""
    pieces = slabs(boxes)
    if not pieces:
        raise ValueError("the trunk has no area")
    length = sum((top - bottom) / width for bottom, top, width in pieces)
    bottom, top, _ = pieces[-1]
    return length + abs(port_x - pad_x) / (top - bottom)


def trunks(path):
    """for each tank node: its met5 trunk as boxes, the pad's and the port's x, and the via4 cuts under the pad"""
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def labels(layer):
        found = {}
        for shape in top.shapes(layout.layer(layer, LABEL_PURPOSE)).each():
            if shape.is_text():
                found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
        return found

    metal5 = db.Region(top.begin_shapes_rec(layout.layer(MET5, 20))).merged()
    pins = db.Region(top.begin_shapes_rec(layout.layer(MET4, PIN_PURPOSE)))
    cuts = db.Region(top.begin_shapes_rec(layout.layer(*VIA4)))
    ports, pads = labels(MET5), labels(MET4)
    result = {}
    for net in ("TP", "TN"):
        if net not in ports or net not in pads:
            raise ValueError(f"{path}: no {net} label on met5 and on met4")
        trunk = [polygon for polygon in metal5.each() if polygon.inside(ports[net])]
        pad = [box.bbox() for box in pins.each() if box.bbox().contains(pads[net])]
        if len(trunk) != 1 or len(pad) != 1:
            raise ValueError(f"{path}: {net} has no single met5 trunk and met4 pad")
        boxes = [(box.left, box.bottom, box.right, box.top)
                 for box in db.Region(trunk[0]).decompose_trapezoids_to_region().each()
                 for box in [box.bbox()]]
        count = cuts.inside(db.Region(pad[0])).count()
        if count == 0:
            raise ValueError(f"{path}: no via4 under the {net} pad")
        result[net] = (boxes, pads[net].x, ports[net].x, count)
    return result


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[2])
    gds, folder, output = sys.argv[1:]
    sheet, via = kit_resistance(folder)
    typical = kit_resistance(folder, 27.0, "res_typical__cap_typical")
    total = nominal = 0.0
    for net, (boxes, pad_x, port_x, count) in trunks(gds).items():
        squares = trunk_squares(boxes, pad_x, port_x)
        resistance = sheet * squares + via / count
        print(f"{net}: {squares:.2f} squares of met5 and {count} via4 cuts, {resistance * 1000:.1f} mohm")
        total += resistance
        nominal += typical[0] * squares + typical[1] / count
    print(f"route_r = {total:.4g} ohm ({sheet * 1000:.1f} mohm/sq, {via:.3f} ohm a cut, {TEMPERATURE:g} C); "
          f"{nominal:.4g} ohm at the typical corner and 27 C")
    with open(output, "w") as handle:
        handle.write(f"* generated by layout/route.py from {gds}\n")
        handle.write(f".param route_r = {total:.4g}\n")


if __name__ == "__main__":
    main()
