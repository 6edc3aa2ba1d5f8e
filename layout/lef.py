import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DRAWING, PIN, FILLER, LABEL = 0, 2, 22, 25
BOUNDARY = [(189, 0), (189, 4)]

# layer number, and the least gap in which a wire or via of minimum width keeps minimum spacing;
# narrower gaps between shapes are filled in the obstructions
ROUTING = {
    "Metal1": (8, 0.52), "Metal2": (10, 0.62), "Metal3": (30, 0.62), "Metal4": (50, 0.62),
    "Metal5": (67, 0.62), "TopMetal1": (126, 4.92), "TopMetal2": (134, 6.00),
}
CUTS = {
    "Via1": (19, 0.63), "Via2": (29, 0.63), "Via3": (49, 0.63), "Via4": (66, 0.63),
    "TopVia1": (125, 1.26), "TopVia2": (133, 3.02),
}

# the macro's pins by name, as the datasheet gives them
ROLES = {
    "in": ("INPUT", "ANALOG"),
    "out": ("OUTPUT", "ANALOG"),
    "vref_k": ("INPUT", "ANALOG"),
    "iref": ("INPUT", "ANALOG"),
    "idac_mon": ("OUTPUT", "ANALOG"),
    "dac_test": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    **{f"dac{bit}": ("INPUT", "SIGNAL") for bit in range(8)},
    **{f"trim{bit}": ("INPUT", "SIGNAL") for bit in range(5)},
}

# a pin this close to an edge faces it, since wells and implants may reach past the pins
EDGE_REACH = 2.0
EDGES = ["left", "top", "right", "bottom", "inside"]


class LefError(Exception):
    pass


@dataclass
class Port:
    net: str
    metal: str
    shapes: list

    @property
    def box(self):
        box = db.Box()
        for shape in self.shapes:
            box += shape
        return box


@dataclass
class Abstract:
    name: str
    layout: db.Layout
    boundary: db.Box
    ports: list
    obstructions: dict


def open_cell(gds, name):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} holds no cell {name}")
    return layout, cell


def top_shapes(layout, cell, number, datatype, texts=False):
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [shape for shape in cell.shapes(index).each() if shape.is_text() == texts]


def flat_region(layout, cell, number, datatypes):
    region = db.Region()
    for datatype in datatypes:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def boundary_of(layout, cell):
    box = db.Box()
    for number, datatype in BOUNDARY:
        for shape in top_shapes(layout, cell, number, datatype):
            box += shape.bbox()
    if box.empty():
        box = cell.bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise LefError(f"{cell.name} is empty")
    return box


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def stray_pins(layout, cell):
    """Labels and pin shapes in the top cell on a layer that no router reaches."""
    metals = {number for number, _ in ROUTING.values()}
    stray = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (PIN, LABEL) or info.layer in metals:
            continue
        for shape in cell.shapes(index).each():
            what = f"label {shape.text_string}" if shape.is_text() else f"pin shape at {shape.dbbox()}"
            stray.append(f"{what} on {info.layer}/{info.datatype}, not a routing metal")
    return stray


def read_ports(layout, cell):
    problems = stray_pins(layout, cell)
    pins = {}
    for metal, (number, _) in ROUTING.items():
        shapes = top_shapes(layout, cell, number, PIN)
        problems += [f"pin shape {shape.dbbox()} on {metal} is not a rectangle" for shape in shapes
                     if not shape.polygon.is_box()]
        pins[metal] = [shape.bbox() for shape in shapes if shape.polygon.is_box()]
    ports, claimed = [], {}

    for metal, (number, _) in ROUTING.items():
        drawn = flat_region(layout, cell, number, [DRAWING, FILLER])
        for label in top_shapes(layout, cell, number, LABEL, texts=True):
            net = label.text_string
            point = label.text_trans.disp
            shapes = [box for box in pins[metal] if box.contains(point)]
            if not shapes:
                elsewhere = [other for other, boxes in pins.items() if any(box.contains(point) for box in boxes)]
                where = f", its pin shape is on {' and '.join(elsewhere)}" if elsewhere else ""
                problems.append(f"label {net} on {metal} at {point.to_dtype(layout.dbu)} has no pin shape "
                                f"on {metal}{where}")
                continue
            for box in shapes:
                owner = claimed.setdefault((metal, box), net)
                if owner != net:
                    problems.append(f"pin shape {box.to_dtype(layout.dbu)} on {metal} is labelled both "
                                    f"{owner} and {net}")
                if not (db.Region(box) - drawn).is_empty():
                    problems.append(f"pin {net} at {box.to_dtype(layout.dbu)} lies off the drawn {metal}")
            ports.append(Port(net, metal, shapes))

    for metal, boxes in pins.items():
        for box in boxes:
            if (metal, box) not in claimed:
                problems.append(f"pin shape {box.to_dtype(layout.dbu)} on {metal} has no label")
    if problems:
        raise LefError(f"{cell.name}: " + "; ".join(problems))
    if not ports:
        raise LefError(f"{cell.name} has no labelled pin in its top cell")
    return ports


def rectangles(region):
    boxes = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise LefError(f"an obstruction {piece} is not Manhattan")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def obstructions(layout, cell, ports):
    """Every routing and cut layer's metal less the pins, with the gaps that no wire or via passes closed."""
    found = {}
    pins = {}
    for port in ports:
        for box in port.shapes:
            pins.setdefault(port.metal, db.Region()).insert(box)
    for name, (number, gap) in {**ROUTING, **CUTS}.items():
        region = flat_region(layout, cell, number, [DRAWING, FILLER])
        if region.is_empty():
            continue
        half = int(round(gap / layout.dbu)) // 2 - 1
        closed = region.sized(half).sized(-half) | region
        closed -= pins.get(name, db.Region())
        if not closed.is_empty():
            found[name] = rectangles(closed)
    return found


def read_abstract(gds, name):
    layout, cell = open_cell(gds, name)
    boundary = boundary_of(layout, cell)
    ports = read_ports(layout, cell)
    return Abstract(name, layout, boundary, ports, obstructions(layout, cell, ports))


def rect(layout, box):
    return f"RECT {um(layout, box.left)} {um(layout, box.bottom)} {um(layout, box.right)} {um(layout, box.top)} ;"


def lef_text(abstract, source):
    layout, boundary = abstract.layout, abstract.boundary
    lines = [
        f"# written by layout/lef.py from {source}, cell {abstract.name}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {abstract.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(layout, -boundary.left)} {um(layout, -boundary.bottom)} ;",
        f"  FOREIGN {abstract.name} ;",
        f"  SIZE {um(layout, boundary.width())} BY {um(layout, boundary.height())} ;",
    ]

    nets = []
    for port in abstract.ports:
        if port.net not in nets:
            nets.append(port.net)
    for net in nets:
        lines.append(f"  PIN {net}")
        if net in ROLES:
            direction, use = ROLES[net]
            lines += [f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for port in abstract.ports:
            if port.net != net:
                continue
            lines += ["    PORT", f"      LAYER {port.metal} ;"]
            lines += [f"        {rect(layout, box)}" for box in port.shapes]
            lines.append("    END")
        lines.append(f"  END {net}")

    if abstract.obstructions:
        lines.append("  OBS")
        for name, boxes in abstract.obstructions.items():
            lines.append(f"    LAYER {name} ;")
            lines += [f"      {rect(layout, box)}" for box in boxes]
        lines.append("  END")
    lines += [f"END {abstract.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# pin map

def edge_of(box, boundary, reach):
    gaps = {"left": box.left - boundary.left, "top": boundary.top - box.top,
            "right": boundary.right - box.right, "bottom": box.bottom - boundary.bottom}
    edge = min(gaps, key=gaps.get)
    return edge if gaps[edge] <= reach else "inside"


def pin_map(abstract):
    """Each port's edge, metal and centre in um from the macro's lower left corner, in the order
    met going round the macro clockwise from its lower left corner."""
    layout, boundary = abstract.layout, abstract.boundary
    rows = []
    for port in abstract.ports:
        box = port.box
        edge = edge_of(box, boundary, round(EDGE_REACH / layout.dbu))
        x = (box.center().x - boundary.left) * layout.dbu
        y = (box.center().y - boundary.bottom) * layout.dbu
        along = {"left": y, "top": x, "right": -y, "bottom": -x, "inside": x}[edge]
        rows.append((EDGES.index(edge), along, port.net, edge, port.metal, x, y))
    return [row[2:] for row in sorted(rows)]


def pin_map_rst(abstract):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 15 15 25 25",
        "",
        "   * - Pin",
        "     - Edge",
        "     - Metal",
        "     - x (um)",
        "     - y (um)",
    ]
    for net, edge, metal, x, y in pin_map(abstract):
        lines += [f"   * - {net}", f"     - {edge}", f"     - {metal}", f"     - {x:.2f}", f"     - {y:.2f}"]
    return "\n".join(lines) + "\n"


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a LEF abstract of a GDS cell, or print its pin map.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("output", nargs="?", help="the LEF file to write")
    parser.add_argument("--pin-map", action="store_true", help="print the pin map as an RST table instead")
    args = parser.parse_args(argv)
    if args.pin_map == (args.output is not None):
        parser.error("give either an output file or --pin-map")

    try:
        abstract = read_abstract(args.gds, args.cell)
    except LefError as error:
        print(f"lef.py: {error}", file=sys.stderr)
        return 1

    if args.pin_map:
        sys.stdout.write(pin_map_rst(abstract))
        return 0
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(lef_text(abstract, args.gds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
