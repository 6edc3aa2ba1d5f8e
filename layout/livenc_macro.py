import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

from drawing import LABEL, LAYERS, METALS, PAD, PIN, ROOT, VIA_SIZE, VIAS, WIRE, Canvas, read_subcircuits  # noqa: E402

TOP = "livenc_macro"
SCHEMATIC = "cells/livenc_macro.spice"
OUTPUT = "build/gds/livenc_macro.gds"

PIN_METAL = "m3"
BOUNDARY = (189, 4)
PIN_LENGTH = 0.4
RAIL = 2.0           # supply rail width
STRAP = 1.0          # supply strap from a leaf to its rail
CORE_RISE = 8.35     # dac8's top to csa_core's bottom, for deg_bias, vref_k and vss across
TAIL_REACH = 2.0     # csa_core's tail pins to dac8's, across the gap between them
TAIL_CLEAR = 0.9     # the inner tail's riser to csa_core, clear of its lead capacitors' plates
TAIL_SPREAD = 3.0    # the outer tail's step away from the inner one
INPUT_REACH = 5.0    # the input's run out of csa_core, clear of the tails and of fb's riser
SIDE = {"vdd": 1.3, "vref_k": 2.3, "idac_mon": 3.6, "vss": 5.0}   # risers left of csa_core, from its edge
TRACK = 0.7          # bias tracks above the core
LANE = 0.8           # bias_trim's lines up the left side
MARGIN = 0.6         # leaves to the macro's edge


@dataclass
class Leaf:
    name: str
    cell: db.Cell
    transform: db.DTrans
    box: db.DBox
    pins: dict

    def pin(self, net):
        if net not in self.pins:
            raise SystemExit(f"{self.name} has no label {net}")
        return self.pins[net]

    def centre(self, net):
        return self.pin(net)[1].center()


# leaves

def leaf_pins(layout, cell):
    """Each label on a metal's label layer, with the pin shape under it on that metal."""
    pins = {}
    for metal in METALS:
        number = LAYERS[metal][0]
        labels = cell.shapes(layout.layer(number, LABEL))
        boxes = [shape.dbox for shape in cell.shapes(layout.layer(number, PIN)).each() if shape.is_box()]
        for shape in labels.each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            under = [box for box in boxes if box.contains(point)]
            if not under:
                raise SystemExit(f"{cell.name}: the label {shape.dtext.string} has no pin shape under it")
            if shape.dtext.string in pins:
                raise SystemExit(f"{cell.name}: {shape.dtext.string} is labelled twice")
            pins[shape.dtext.string] = (metal, under[0])
    return pins


def place(canvas, name, folder, transform):
    """A leaf's GDS copied in as a subcell under transform; its pins and box as placed."""
    box, pins = read_pins(name, folder)
    source = db.Layout()
    source.read(str(folder / f"{name}.gds"))
    if abs(source.dbu - canvas.layout.dbu) > 1e-9:
        raise SystemExit(f"{name}.gds is drawn on a {source.dbu} um grid")
    cell = canvas.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), transform))
    pins = {net: (metal, shape.transformed(transform)) for net, (metal, shape) in pins.items()}
    return Leaf(name, cell, transform, box.transformed(transform), pins)


def read_pins(name, folder):
    """A leaf's box and pins as drawn."""
    path = folder / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"{path} is missing: draw {name} first")
    source = db.Layout()
    source.read(str(path))
    tops = [cell for cell in source.top_cells() if cell.name == name]
    if len(tops) != 1:
        raise SystemExit(f"{path} holds no single top cell {name}")
    return tops[0].dbbox(), leaf_pins(source, tops[0])


def moved(name, folder, transform, at):
    """transform and then the shift that at(box, pins) returns for the leaf's box and pins under transform."""
    box, pins = read_pins(name, folder)
    pins = {net: (metal, shape.transformed(transform)) for net, (metal, shape) in pins.items()}
    x, y = at(box.transformed(transform), pins)
    return db.DTrans(db.DVector(x, y)) * transform


# wires

def run(canvas, metal, points, width=WIRE):
    """A Manhattan wire through points, square at its ends and corners."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
            raise SystemExit(f"a {metal} run from ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        canvas.rect(metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def stack(canvas, x, y, lower, upper):
    if lower != upper:
        low, high = sorted((lower, upper), key=METALS.index)
        canvas.via(x, y, low, high)


def crowded(canvas, name, box, gap):
    """Whether any shape drawn so far on a layer comes within gap of box."""
    dbu = canvas.layout.dbu
    probe = box.enlarged(db.DVector(gap, gap)).to_itype(dbu)
    shapes = canvas.top.begin_shapes_rec_touching(canvas.layer(name), probe)
    return not shapes.at_end()


def climb(canvas, leaf, net, upper, reach=6.0):
    """A via stack from a leaf's pin up to `upper`, at the pin or the nearest point along the leaf's wire
    under it where the pads and vias keep clear of every other shape; returns that point."""
    metal, box = leaf.pin(net)
    first, last = METALS.index(metal), METALS.index(upper)
    wires = [shape.dbox.transformed(leaf.transform) for shape in leaf.cell.shapes(canvas.layer(metal)).each()
             if shape.dbox.transformed(leaf.transform).overlaps(box)]
    centre = box.center()
    candidates = [centre]
    for step in range(1, int(reach / 0.05) + 1):
        for sign in (1, -1):
            for wire in wires:
                along_x = wire.width() >= wire.height()
                point = (db.DPoint(centre.x + sign * step * 0.05, wire.center().y) if along_x
                         else db.DPoint(wire.center().x, centre.y + sign * step * 0.05))
                inner = wire.enlarged(db.DVector(-0.1, -0.1))
                if inner.contains(point):
                    candidates.append(point)
    for point in candidates:
        pads = [(METALS[level], PAD[METALS[level]], 0.3) for level in range(first + 1, last + 1)]
        vias = [(VIAS[level], VIA_SIZE[VIAS[level]], 0.3) for level in range(first, last)]
        if not any(crowded(canvas, name, db.DBox(point.x - size / 2, point.y - size / 2, point.x + size / 2,
                                                  point.y + size / 2), gap) for name, size, gap in pads + vias):
            stack(canvas, point.x, point.y, metal, upper)
            return point
    raise SystemExit(f"{leaf.name}'s {net} has no clear place for a via stack up to {upper}")


def edge_pin(canvas, net, x, y, edge, width=WIRE):
    """A Metal3 run from (x, y) that ends on the macro's edge, with the pin at its end."""
    half = width / 2
    if edge in ("top", "bottom"):
        end, inward = (canvas.edge.top, -1) if edge == "top" else (canvas.edge.bottom, 1)
        run(canvas, PIN_METAL, [(x, y), (x, end + inward * half)], width)
        box = db.DBox(x - half, end, x + half, end + inward * PIN_LENGTH)
    else:
        end, inward = (canvas.edge.left, 1) if edge == "left" else (canvas.edge.right, -1)
        run(canvas, PIN_METAL, [(x, y), (end + inward * half, y)], width)
        box = db.DBox(end, y - half, end + inward * PIN_LENGTH, y + half)
    canvas.pin(net, PIN_METAL, box)


# the macro

def draw(canvas, ports, folder):
    identity = db.DTrans()
    dac = place(canvas, "dac8", folder, identity)
    tail_a, tail_b = dac.centre("tail_a"), dac.centre("tail_b")

    # csa_core mirrored, its input, tails and fb facing right, its tails just left of dac8's
    mirrored = db.DTrans(db.DTrans.M90, 0, 0)
    core_right = min(tail_a.x, tail_b.x) - TAIL_REACH
    core_bottom = dac.box.top + CORE_RISE
    core = place(canvas, "csa_core", folder,
                 moved("csa_core", folder, mirrored,
                       lambda box, pins: (core_right - box.right, core_bottom - box.bottom)))

    # bias_trim under dac8, across a gap with a track for each pin and the vss rail
    bias_box, bias_pins = read_pins("bias_trim", folder)
    facing = [net for net, (metal, box) in bias_pins.items() if side(box, bias_box) == "north" and net != "vss"]
    gap = 0.8 + TRACK * len(facing) + 1.0 + RAIL + 0.6
    bias = place(canvas, "bias_trim", folder,
                 moved("bias_trim", folder, identity,
                       lambda box, pins: (dac.box.left - box.left, dac.box.bottom - gap - box.top)))

    # bias tracks over the core, fb's run above them, and the follower with its input over the core's output
    tracks_low = core.box.top + 0.8
    bundle = {net: tracks_low + TRACK * index for index, net in enumerate(("vbp", "vcp", "vcn", "vbp_sf"))}
    fb_y = bundle["vbp_sf"] + TRACK
    out = core.centre("out")
    follower = place(canvas, "pmos_sf", folder,
                     moved("pmos_sf", folder, identity,
                           lambda box, pins: (out.x - pins["in"][1].center().x, fb_y + 0.8 - box.bottom)))

    # edges and rails
    lanes = {net: dac.box.left - 1.0 - LANE * index for index, net in
             enumerate(("vbn_dac", "vbp", "vcp", "vcn", "vbp_sf", "vdd"))}
    top = follower.box.top + 0.6 + RAIL + 0.4
    bottom = bias.box.bottom - MARGIN
    left = min(bias.box.left, min(lanes.values()) - 1.0) - MARGIN
    right = max(dac.box.right, bias.box.right) + MARGIN
    canvas.edge = db.DBox(left, bottom, right, top)
    vdd_y, vss_y = top - 0.4 - RAIL / 2, dac.box.bottom - 0.6 - RAIL / 2
    canvas.hwire("m5", left, right, vdd_y, RAIL)
    canvas.hwire("m5", left, right, vss_y, RAIL)

    # tails up from dac8 on Metal5 and across to the core's edge. They step apart first, since their coupling
    # bypasses the degeneration device, and the longer outer run evens out their loads.
    inner, outer = sorted(("tail_a", "tail_b"), key=lambda net: dac.centre(net).x)
    risers = {inner: core.box.right + TAIL_CLEAR, outer: dac.centre(outer).x + TAIL_SPREAD}
    for net in (inner, outer):
        start, end = climb(canvas, dac, net, "m5"), core.centre(net)
        x = risers[net]
        run(canvas, "m5", [(start.x, start.y), (x, start.y), (x, end.y)])
        stack(canvas, x, end.y, "m2", "m5")
        run(canvas, core.pin(net)[0], [(x, end.y), (end.x, end.y)])

    # input out past the tails and up to the top edge
    start = core.centre("in")
    input_x = core.box.right + INPUT_REACH
    run(canvas, "m2", [(start.x, start.y), (input_x, start.y)])
    stack(canvas, input_x, start.y, "m2", PIN_METAL)
    edge_pin(canvas, "in", input_x, start.y, "top")

    # amp_out straight up into the follower, with fb's riser joining it over the tracks
    fb, follower_in = core.centre("fb"), follower.centre("in")
    riser = core.box.right + 0.7
    run(canvas, "m2", [(out.x, out.y), (out.x, follower_in.y)])
    run(canvas, "m4", [(fb.x, fb.y), (riser, fb.y), (riser, fb_y), (out.x, fb_y)])
    stack(canvas, out.x, fb_y, "m2", "m4")

    # follower output
    pin = follower.centre("out")
    run(canvas, "m2", [(pin.x, pin.y), (pin.x, top - 1.0)])
    stack(canvas, pin.x, top - 1.0, "m2", PIN_METAL)
    edge_pin(canvas, "out", pin.x, top - 1.0, "top")

    # biases onto their tracks
    for net, leaf in (("vbp", core), ("vcp", core), ("vcn", core), ("vbp_sf", follower)):
        pin = leaf.centre(net)
        run(canvas, "m2", [(pin.x, pin.y), (pin.x, bundle[net])])
        stack(canvas, pin.x, bundle[net], "m2", "m3")
    bias_ends = {"vbp": core.centre("vbp").x, "vcp": core.centre("vcp").x, "vcn": core.centre("vcn").x,
                 "vbp_sf": follower.centre("vbp_sf").x}

    # vref_k under the core and up its left side
    pin = core.centre("vref_k")
    low_y = core.box.bottom - 3.0
    up_x = core.box.left - SIDE["vref_k"]
    run(canvas, "m3", [(pin.x, pin.y), (pin.x, low_y), (up_x, low_y)])
    stack(canvas, up_x, low_y, "m2", "m3")
    run(canvas, "m2", [(up_x, low_y), (up_x, top - 1.0)])
    stack(canvas, up_x, top - 1.0, "m2", PIN_METAL)
    edge_pin(canvas, "vref_k", up_x, top - 1.0, "top")

    # idac_mon
    pin = dac.centre("idac_mon")
    monitor_x = core.box.left - SIDE["idac_mon"]
    run(canvas, "m2", [(pin.x, pin.y), (monitor_x, pin.y), (monitor_x, top - 1.0)])
    stack(canvas, monitor_x, top - 1.0, "m2", PIN_METAL)
    edge_pin(canvas, "idac_mon", monitor_x, top - 1.0, "top")

    # deg_bias over dac8 on Metal5, under the core on Metal4
    start, end = climb(canvas, dac, "deg_bias", "m5"), core.centre("deg_bias")
    deg_y = core.box.bottom - 5.0
    run(canvas, "m5", [(start.x, start.y), (start.x, deg_y)])
    stack(canvas, start.x, deg_y, "m4", "m5")
    run(canvas, "m4", [(start.x, deg_y), (end.x, deg_y)])
    stack(canvas, end.x, deg_y, "m2", "m4")
    run(canvas, "m2", [(end.x, deg_y), (end.x, end.y)])

    # dac_test over dac8 on Metal5
    pin = climb(canvas, dac, "dac_test", "m5")
    turn = vdd_y - RAIL / 2 - 1.0
    run(canvas, "m5", [(pin.x, pin.y), (pin.x, turn)])
    stack(canvas, pin.x, turn, PIN_METAL, "m5")
    edge_pin(canvas, "dac_test", pin.x, turn, "top")

    # code bits to the right edge
    for net in dac.pins:
        if net.startswith("dac") and net[3:].isdigit():
            pin = climb(canvas, dac, net, PIN_METAL)
            edge_pin(canvas, net, pin.x, pin.y, "right")

    # supplies
    supply(canvas, core, follower, dac, vdd_y, vss_y)
    bias_routes(canvas, bias, dac, bundle, bias_ends, lanes, vdd_y, vss_y)

    # outline, with the origin at its lower left corner
    canvas.write_pins(ports)
    canvas.top.shapes(canvas.layout.layer(*BOUNDARY)).insert(canvas.edge)
    canvas.top.transform(db.DTrans(db.DVector(-canvas.edge.left, -canvas.edge.bottom)))
    return canvas


def supply(canvas, core, follower, dac, vdd_y, vss_y):
    # dac8
    pin = dac.pin("vss")[1]
    x = pin.center().x
    run(canvas, "m1", [(x, pin.center().y), (x, vss_y)], 2 * pin.width())
    stack(canvas, x, vss_y, "m1", "m5")
    x = canvas.edge.right - 1.0
    stack(canvas, x, vss_y, PIN_METAL, "m5")
    edge_pin(canvas, "vss", x, vss_y, "right", STRAP)
    tie = climb(canvas, dac, "vdd", "m5")
    run(canvas, "m5", [(tie.x, tie.y), (tie.x, vdd_y)], STRAP)

    # core and follower vss, the follower's round the core's left side
    pin = core.pin("vss")[1]
    x, line_y = pin.center().x, core.box.bottom - 1.5
    run(canvas, "m1", [(x, pin.center().y), (x, line_y)], pin.width())
    stack(canvas, x, line_y, "m1", "m5")
    run(canvas, "m5", [(x, line_y), (x, vss_y)], STRAP)
    pin = follower.pin("vss")[1].center()
    drop, side_x = follower.box.left - 1.0, core.box.left - SIDE["vss"]
    run(canvas, "m1", [(pin.x, pin.y), (drop, pin.y)], 0.30)
    stack(canvas, drop, pin.y, "m1", "m5")
    run(canvas, "m5", [(drop, pin.y), (side_x, pin.y), (side_x, line_y)], STRAP)
    stack(canvas, side_x, line_y, "m4", "m5")
    run(canvas, "m4", [(side_x, line_y), (x, line_y)], STRAP)

    # core and follower vdd, with the vdd pin
    pin = core.pin("vdd")[1].center()
    x = core.box.left - SIDE["vdd"]
    run(canvas, "m4", [(pin.x, pin.y), (x, pin.y)])
    run(canvas, "m4", [(x, pin.y), (x, vdd_y)], STRAP)
    stack(canvas, x, vdd_y, PIN_METAL, "m5")
    edge_pin(canvas, "vdd", x, vdd_y, "top", STRAP)
    pin = follower.centre("vdd")
    run(canvas, "m2", [(pin.x, pin.y), (pin.x, vdd_y)], STRAP)
    stack(canvas, pin.x, vdd_y, "m2", "m5")


# bias_trim

def side(box, outline):
    """Which side of its cell a pin lies on, or inside for one more than a micron from every side."""
    gaps = {"west": box.left - outline.left, "east": outline.right - box.right,
            "south": box.bottom - outline.bottom, "north": outline.top - box.top}
    nearest = min(gaps, key=gaps.get)
    return nearest if gaps[nearest] < 1.0 else "inside"


def bias_routes(canvas, bias, dac, bundle, bias_ends, lanes, vdd_y, vss_y):
    """bias_trim's pins, all on its side facing dac8, each up onto a track of its own under the vss rail.

    The tracks run on Metal3. iref and the trim bits run to the nearer edge, the biases left to lanes that
    climb on Metal2 beside dac8 to their tracks over the core, and vbn_dac to a lane into dac8's pin. vdd
    takes the lowest track on Metal4 and a lane up to its rail, and vss rises straight into its rail.
    """
    pins = dict(bias.pins)
    unfacing = [net for net, (metal, box) in pins.items() if side(box, bias.box) != "north"]
    if unfacing:
        raise SystemExit("bias_trim's " + ", ".join(unfacing) + " do not face dac8")
    order = ["vdd"] + sorted((net for net in pins if net not in ("vdd", "vss")), key=lambda net: pins[net][1].left)
    tracks = {net: bias.box.top + 0.8 + TRACK * index for index, net in enumerate(order)}
    for net, (metal, box) in pins.items():
        pin = box.center()
        exit_y = bias.box.top + 0.4
        run(canvas, metal, [(pin.x, pin.y), (pin.x, exit_y)])
        if net == "vss":
            stack(canvas, pin.x, exit_y, metal, "m2")
            run(canvas, "m2", [(pin.x, exit_y), (pin.x, vss_y)], STRAP)
            stack(canvas, pin.x, vss_y, "m2", "m5")
            continue
        y = tracks[net]
        riser = "m4" if net == "vdd" else "m2"
        stack(canvas, pin.x, exit_y, metal, riser)
        run(canvas, riser, [(pin.x, exit_y), (pin.x, y)], STRAP if net == "vdd" else WIRE)
        if net == "vdd":
            x = lanes[net]
            run(canvas, "m4", [(pin.x, y), (x, y), (x, vdd_y)], STRAP)
            stack(canvas, x, vdd_y, "m4", "m5")
            continue
        stack(canvas, pin.x, y, "m2", "m3")
        if net not in lanes:
            nearer = "left" if pin.x - canvas.edge.left < canvas.edge.right - pin.x else "right"
            edge_pin(canvas, net, pin.x, y, nearer)
            continue
        x = lanes[net]
        run(canvas, "m3", [(pin.x, y), (x, y)])
        stack(canvas, x, y, "m2", "m3")
        if net == "vbn_dac":
            target = dac.centre(net)
            run(canvas, "m2", [(x, y), (x, target.y)])
            stack(canvas, x, target.y, "m2", dac.pin(net)[0])
            run(canvas, dac.pin(net)[0], [(x, target.y), (target.x, target.y)])
        else:
            run(canvas, "m2", [(x, y), (x, bundle[net])])
            stack(canvas, x, bundle[net], "m2", "m3")
            run(canvas, "m3", [(x, bundle[net]), (bias_ends[net], bundle[net])])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the livenc macro from its drawn leaves.")
    parser.add_argument("--gds", default="build/gds", help="folder of the leaves' GDS files")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    subcircuits = read_subcircuits([ROOT / SCHEMATIC])
    if TOP not in subcircuits:
        raise SystemExit(f"{SCHEMATIC} holds no subcircuit {TOP}")
    ports = subcircuits[TOP][0]
    canvas = Canvas(TOP)
    draw(canvas, ports, ROOT / args.gds)
    canvas.write(ROOT / args.output)


if __name__ == "__main__":
    main()
