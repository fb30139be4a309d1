# Geometry of a drawn DAC column for nascent-sizer layout-check: slots, traced D pins, guard ring
import argparse
import collections
import fnmatch
import os
import sys

import klayout.db as db

# sky130 GDS layers
DRAWING = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CUTS = [("li", "mcon", (67, 44), "met1"), ("met1", "via", (68, 44), "met2"),
        ("met2", "via2", (69, 44), "met3"), ("met3", "via3", (70, 44), "met4")]
TAP = (65, 44)
PSDM = (94, 20)
DEVICES = {"diff": (65, 20), "poly": (66, 20), "nwell": (64, 20)}

# slack on slot positions and on the row (um)
TOLERANCE = 0.01


class Refused(Exception):
    pass


def um(value):
    return f"{value:.3f}"


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(db.RecursiveShapeIterator(layout, cell, index))


def read(path, top_name):
    layout = db.Layout()
    if not os.path.isfile(path):
        raise Refused(f"no layout at {path}")
    try:
        layout.read(path)
    except Exception as error:
        raise Refused(f"{path} is not a readable layout: {str(error).splitlines()[0]}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Refused(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Refused(f"{path} has {len(tops)} top cells; name one with --top")
        top = tops[0]
    return layout, top


def connectivity(layout, top):
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, pair in DRAWING.items():
        layers[name] = netlist.make_layer(layout.layer(*pair), name)
        netlist.connect(layers[name])
    for lower, cut, pair, upper in CUTS:
        layers[cut] = netlist.make_layer(layout.layer(*pair), cut)
        netlist.connect(layers[cut])
        netlist.connect(layers[lower], layers[cut])
        netlist.connect(layers[cut], layers[upper])
    for name, pair in LABELS.items():
        text = netlist.make_text_layer(layout.layer(*pair), name + "_label")
        netlist.connect(layers[name], text)
    netlist.extract_netlist()
    return netlist, layers


def texts(layout, cell):
    """(name, layer, point) for every label drawn in CELL itself"""
    found = []
    for name, pair in LABELS.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            position = shape.text_pos
            found.append((shape.text_string, name, db.Point(position.x, position.y)))
    return found


def net_key(net):
    return (net.circuit().name, net.cluster_id)


def port_names(layout, top, netlist, layers):
    """the top cell's labels on each net it reaches"""
    names = collections.defaultdict(list)
    for text, layer, point in texts(layout, top):
        net = netlist.probe_net(layers[layer], point)
        if net is not None:
            names[net_key(net)].append(text)
    return names


def trace(netlist, layers, top, names, layer, point):
    """the top cell's labels on the net at POINT: '!' for no shape, '-' for no label, a+b for more"""
    net = netlist.probe_net(layers[layer], point)
    if net is None:
        return "!"
    if net.circuit().name != top.name:
        return "-"
    found = sorted(set(names.get(net_key(net), [])))
    return "+".join(found) if found else "-"


def pin(layout, cell, name):
    for text, layer, point in texts(layout, cell):
        if text == name:
            return layer, point
    raise Refused(f"cell {cell.name} has no label {name}")


def column(layout, top, unit_pattern, reference_name, netlist, layers, emit):
    names = port_names(layout, top, netlist, layers)
    pins = {}
    cells = []
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name == reference_name:
            kind = "reference"
        elif fnmatch.fnmatchcase(cell.name, unit_pattern):
            kind = "unit"
        else:
            continue
        box = instance.dbbox()
        label = instance.property(61) or "-"
        entry = {"kind": kind, "box": box, "label": str(label).replace(" ", "_"),
                 "x": box.center().x, "y": box.center().y}
        if kind == "unit":
            if cell.name not in pins:
                pins[cell.name] = {name: pin(layout, cell, name) for name in ("D", "VBN")}
            for port, (layer, point) in pins[cell.name].items():
                entry[port] = trace(netlist, layers, top, names, layer, instance.cplx_trans * point)
        cells.append(entry)
    if not any(entry["kind"] == "unit" for entry in cells):
        raise Refused(f"{top.name} holds no unit cell ({unit_pattern})")

    # the row: the line through the middle of the most unit cells
    heights = collections.Counter(round(entry["y"], 3) for entry in cells if entry["kind"] == "unit")
    row = heights.most_common(1)[0][0]
    placed = []
    for entry in cells:
        if entry["box"].bottom - TOLERANCE <= row <= entry["box"].top + TOLERANCE:
            placed.append(entry)
        else:
            emit("unplaced", um(entry["x"]), um(entry["y"]), entry["kind"], entry["label"],
                 "off the row at y " + um(row))
    placed.sort(key=lambda entry: entry["x"])

    # the pitch: the commonest step between neighbours
    steps = collections.Counter(round(b["x"] - a["x"], 3) for a, b in zip(placed, placed[1:]))
    if not steps:
        raise Refused("the column holds fewer than two cells")
    pitch = steps.most_common(1)[0][0]
    if pitch < TOLERANCE:
        raise Refused("cells of the column overlap")
    emit("pitch", um(pitch))

    # slots counted from the westmost cell of the largest set on one pitch
    def off_pitch(entry, origin):
        offset = (entry["x"] - origin) / pitch
        return abs(offset - round(offset)) * pitch > TOLERANCE

    origin = max((entry["x"] for entry in placed),
                 key=lambda origin: sum(not off_pitch(entry, origin) for entry in placed))
    origin = min(entry["x"] for entry in placed if not off_pitch(entry, origin))
    taken = {}
    for entry in placed:
        slot = round((entry["x"] - origin) / pitch)
        if off_pitch(entry, origin):
            emit("unplaced", um(entry["x"]), um(entry["y"]), entry["kind"], entry["label"],
                 "off the pitch of " + um(pitch))
            continue
        if slot in taken:
            emit("unplaced", um(entry["x"]), um(entry["y"]), entry["kind"], entry["label"],
                 f"on slot {slot} with another cell")
            continue
        taken[slot] = entry
    for slot in sorted(taken):
        entry = taken[slot]
        emit("cell", slot, um(entry["x"]), entry["kind"], entry.get("D", "-"), entry.get("VBN", "-"),
             entry["label"])


def side(gap, frame):
    centre = gap.center()
    distances = {"west": centre.x - frame.left, "east": frame.right - centre.x,
                 "south": centre.y - frame.bottom, "north": frame.top - centre.y}
    return min(distances, key=distances.get)


def ring(layout, top, netlist, layers, emit):
    taps = (region(layout, top, TAP) & region(layout, top, PSDM)).merged()
    if taps.is_empty():
        for name in ("tap", "li", "met1"):
            emit("ring", name, "missing")
        emit("devices", 0)
        return
    candidate = max(taps.each(), key=lambda polygon: polygon.bbox().area())
    frame = candidate.bbox()
    if candidate.holes():
        footprint = db.Region(candidate)
        inside = db.Region()
        for hole in range(candidate.holes()):
            inside.insert(db.Polygon(list(candidate.each_point_hole(hole))))
    else:
        # the band that a closed ring of the same width would fill
        width = max(1, round(2 * candidate.area() / candidate.perimeter()))
        footprint = db.Region(frame) - db.Region(frame.enlarged(-width, -width))
        inside = db.Region()
    dbu = layout.dbu

    def gaps(layer_region):
        missing = (footprint - layer_region).merged()
        return [(missing_box, side(missing_box, frame)) for missing_box in
                (polygon.bbox() for polygon in missing.each())]

    for name, layer_region in (("tap", db.Region(candidate)), ("li", region(layout, top, DRAWING["li"])),
                               ("met1", region(layout, top, DRAWING["met1"]))):
        found = gaps(layer_region)
        if not found:
            emit("ring", name, "closed")
        for box, where in found:
            emit("ring", name, "open", where, *(um(value * dbu) for value in (box.left, box.bottom, box.right, box.top)))

    # every device shape within the ring's hole
    devices = db.Region()
    for pair in DEVICES.values():
        devices += region(layout, top, pair)
    devices += taps - db.Region(candidate)
    outside = (devices - inside).merged() if candidate.holes() else db.Region()
    for polygon in outside.each():
        box = polygon.bbox()
        emit("outside", *(um(value * dbu) for value in (box.left, box.bottom, box.right, box.top)))
    emit("devices", devices.count())

    # the ring's net, from a point on its met1
    names = port_names(layout, top, netlist, layers)
    metal = region(layout, top, DRAWING["met1"]) & db.Region(candidate)
    if metal.is_empty():
        emit("ring", "net", "!")
        return
    # the middle of a trapezoid lies on the metal, which a ring's middle does not
    point = next(metal.decompose_trapezoids_to_region().each()).bbox().center()
    emit("ring", "net", trace(netlist, layers, top, names, "met1", point))


def main():
    parser = argparse.ArgumentParser(
        description="Print the slots, traced D and VBN pins and guard ring of a drawn DAC column, "
                    "one fact a line, for nascent-sizer layout-check.")
    parser.add_argument("gds", help="the layout")
    parser.add_argument("--top", help="top cell (default: the file's only top cell)")
    parser.add_argument("--unit", default="dac_unit*",
                        help="unit cells, a glob pattern (default dac_unit*, which takes in a unit with its own sizes)")
    parser.add_argument("--reference", default="dac_ref", help="reference cell (default dac_ref)")
    arguments = parser.parse_args()

    def emit(*words):
        print(" ".join(str(word) for word in words))

    try:
        layout, top = read(arguments.gds, arguments.top)
        netlist, layers = connectivity(layout, top)
        column(layout, top, arguments.unit, arguments.reference, netlist, layers, emit)
        ring(layout, top, netlist, layers, emit)
    except Refused as error:
        sys.exit(f"layout-check: {error}")
    emit("end")


if __name__ == "__main__":
    main()
