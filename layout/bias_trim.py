import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

from drawing import (  # noqa: E402
    CONT, PAD, PIN, WIRE, Canvas, active_box, chain, interleave, make_mim, main, mos_cell, one, ptap_column, shapes,
    stack_top,
)

TOP = "bias_trim"
SCHEMATICS = ["cells/bias_trim.spice"]
OUTPUT = "build/gds/bias_trim.gds"
TEXT = (63, 0)

ROW_GAP = 0.22       # active to active between rows of a column, over Act.b
TIE_GAP = 1.20       # active to active between columns, a tie in the middle
FINGERS = 8          # cascode fingers in a row, as long as a sink unit
TRACK = 0.50         # Metal2 line pitch over the array and in the channel
END = 0.15           # a wire runs this far past the via at its end, for the endcap rules
SIDE_PITCH = 0.60    # Metal3 risers beside the array
WELL_GAP = 3.00      # from the n-well's blocks to the next substrate block
CHANNEL = 40         # Metal2 tracks between the array and the blocks above it, at most


# geometry of a row of shared-diffusion gates

@dataclasses.dataclass
class Unit:
    cell: object
    stride: float
    strip: float         # first diffusion column's centre from the active area's left edge
    strip_low: float     # Metal1 of a column, from the active area's bottom
    strip_high: float
    height: float
    gate: tuple          # first gate's poly span in x
    poly_low: float
    poly_high: float
    levels: int

    def terminal(self, k):
        return self.strip + self.stride * k

    def gate_span(self, k):
        return self.gate[0] + self.stride * k, self.gate[1] + self.stride * k

    @property
    def length(self):
        return self.terminal(self.levels) + self.strip


def unit(canvas, device, levels):
    """A cell of levels gates in a row, each PCell sharing a diffusion column with the one before."""
    key = ("unit", device.model, device.w, device.l, levels)
    if key in canvas.pcells:
        return canvas.pcells[key]
    pcell = mos_cell(canvas, one(device), device.w)
    active = active_box(pcell, canvas)
    strips = shapes(pcell, canvas, "m1")
    (poly,) = shapes(pcell, canvas, "poly")
    stride = (strips[1].left + strips[1].right - strips[0].left - strips[0].right) / 2
    # Magic takes every text and pin shape of thirteen thousand PCells for a label, which nearly doubles its
    # extraction time, so the units place a copy without them
    pcell = canvas.layout.cell(canvas.layout.convert_cell_to_static(pcell.cell_index()))
    for layer in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(layer)
        if info.datatype == PIN or (info.layer, info.datatype) == TEXT:
            pcell.shapes(layer).clear()
    name = f"unit_{device.kind}_{device.w:.2f}_{device.l:.2f}_{levels}".replace(".", "p")
    cell = canvas.layout.create_cell(name)
    for k in range(levels):
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(stride * k - active.left, -active.bottom)))
    made = Unit(cell, stride, (strips[0].left + strips[0].right) / 2 - active.left, strips[0].bottom - active.bottom,
                strips[0].top - active.bottom, active.height(), (poly.left - active.left, poly.right - active.left),
                poly.bottom - active.bottom, poly.top - active.bottom, levels)
    canvas.pcells[key] = made
    return made


# columns of rows whose diffusion columns are joined by vertical Metal1 straps

class Gap(list):
    """A row with no unit, over which the straps run on with the nets given."""

@dataclasses.dataclass
class Segment:
    net: str
    x: float
    y0: float
    y1: float
    low: int             # first and last row
    high: int
    terminal: int
    joined: list = None  # the segments that row bars join to this one, itself included


@dataclasses.dataclass
class Column:
    x: float
    y: float
    geometry: Unit
    rows: list           # the nets at each terminal, bottom row first
    pitch: float
    segments: list
    bars: dict           # "top" or "bottom": (Metal1 bar's centre y, contact xs)

    @property
    def right(self):
        return self.x + self.geometry.length

    edge: float = 0.0    # the top row's upper active edge

    @property
    def top(self):
        return self.edge

    def row_y(self, row):
        return self.y + row * self.pitch


def draw_column(canvas, device, rows, x, y, gate, bars=("top",), tie=None, ties=(None, None), pitch=None,
                sizes=None):
    """Rows of units whose terminals carry the nets given, None for an empty row, with the gates of every row
    joined; sizes gives a row's own device where it differs from device's width.

    A strap joins a terminal over consecutive rows on one net, and a bar joins the terminals of a row that are
    on one net, which makes the devices between them shorted dummies. Terminals on the tie net at either end
    reach the ties at ties[0] and ties[1]. The gates end in a poly bar with contacts on the sides given.
    """
    used = [nets for nets in rows if nets is not None]
    drawn = [nets is not None and not isinstance(nets, Gap) for nets in rows]
    levels = len(used[0]) - 1
    if any(len(nets) != levels + 1 for nets in used):
        raise SystemExit(f"the rows of {gate}'s column differ in length")
    geometry = unit(canvas, device, levels)
    each = [unit(canvas, size or device, levels) for size in (sizes or [None] * len(rows))]
    if any((g.stride, g.strip, g.gate) != (geometry.stride, geometry.strip, geometry.gate) for g in each):
        raise SystemExit(f"the rows of {gate}'s column differ in more than their width")
    pitch = pitch or round(max(g.height for g in each) + ROW_GAP, 2)
    column = Column(x, y, geometry, rows, pitch, [], {})
    column.edge = column.row_y(len(rows) - 1) + each[-1].height
    row = 0
    while row < len(rows):
        last = row
        while drawn[row] and last + 1 < len(rows) and drawn[last + 1] and each[last + 1] is each[row]:
            last += 1
        if drawn[row]:
            canvas.top.insert(db.DCellInstArray(each[row].cell.cell_index(), db.DTrans(x, column.row_y(row)),
                                                db.DVector(0, pitch), db.DVector(0, 0), last - row + 1, 1))
        row = last + 1
    for k in range(levels):
        x0, x1 = geometry.gate_span(k)
        canvas.rect("poly", x + x0, y + each[0].poly_low, x + x1, column.row_y(len(rows) - 1) + each[-1].poly_high)

    # straps, and bars across a row's terminals on one net
    for k in range(levels + 1):
        at = x + geometry.terminal(k)
        row = 0
        while row < len(rows):
            if rows[row] is None:
                row += 1
                continue
            net = rows[row][k]
            last = row
            while last + 1 < len(rows) and rows[last + 1] is not None and rows[last + 1][k] == net:
                last += 1
            y0, y1 = column.row_y(row) + each[row].strip_low, column.row_y(last) + each[last].strip_high
            canvas.rect("m1", at - 0.08, y0, at + 0.08, y1)
            if (y1 - y0) * 0.16 < 0.09 and not (0 < k and rows[row][k - 1] == net or
                                               k < levels and rows[row][k + 1] == net):
                # a short strip alone is under M1.d, so it grows sideways, clear of the rows above and below
                canvas.rect("m1", at - 0.18, y0 - 0.02, at + 0.18, y1 + 0.02)
            column.segments.append(Segment(net, at, y0, y1, row, last, k))
            if tie and net == tie and k in (0, levels):
                edge = ties[0] if k == 0 else ties[1]
                if edge is not None:
                    canvas.rect("m1", min(at, edge), y0, max(at, edge), y1)
            row = last + 1
    for segment in column.segments:
        segment.joined = [segment]
    for row, nets in enumerate(rows):
        k = 0
        while drawn[row] and k < levels:
            last = k
            while last < levels and nets[last + 1] == nets[k]:
                last += 1
            if last > k:
                canvas.rect("m1", x + geometry.terminal(k) - 0.08, column.row_y(row) + each[row].strip_low,
                            x + geometry.terminal(last) + 0.08, column.row_y(row) + each[row].strip_high)
                members = [s for s in column.segments if k <= s.terminal <= last and s.low <= row <= s.high]
                group = list({id(s): s for member in members for s in member.joined}.values())
                for member in group:
                    member.joined = group
            k = last + 1

    for side in bars:
        edge_row = len(rows) - 1 if side == "top" else 0
        sign = 1 if side == "top" else -1
        edge = column.row_y(edge_row) + (each[edge_row].height if side == "top" else 0.0)
        # poly bar off the active area by Gat.d, its contacts past Cnt.e and their Metal1 past M1.b
        middle = edge + sign * 0.33
        centres = [x + sum(geometry.gate_span(k)) / 2 for k in range(levels)]
        canvas.rect("poly", min(x + geometry.gate[0], centres[0] - 0.15), edge + sign * 0.08,
                    max(x + geometry.gate_span(levels - 1)[1], centres[-1] + 0.15), edge + sign * 0.48)
        for at in centres:
            canvas.square("cont", at, middle, CONT)
        left, right = centres[0] - 0.13, centres[-1] + 0.13
        # a diode's end terminal rises into the bar
        for k in (0, levels):
            if drawn[edge_row] and rows[edge_row][k] == gate:
                at = x + geometry.terminal(k)
                canvas.rect("m1", at - 0.08, min(edge, middle), at + 0.08, max(edge, middle))
                left, right = min(left, at - 0.08), max(right, at + 0.08)
        if right - left < 0.6:
            left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
        canvas.rect("m1", left, middle - 0.08, right, middle + 0.08)
        column.bars[side] = (middle, centres)
    return column


def end_dummy(canvas, device, levels, x, edge, side):
    """A dummy row beyond a column's gate bar, its gates, diffusion and bulk all on vss: its poly bar lies on
    the far side, and one Metal1 sheet covers the row and the bar's contacts. Returns the sheet's far edge."""
    geometry = unit(canvas, device, levels)
    sign = 1 if side == "top" else -1
    # the gap keeps the dummy's poly off the gate bar by Gat.b
    near = edge + sign * 0.84
    y = near if side == "top" else near - geometry.height
    canvas.top.insert(db.DCellInstArray(geometry.cell.cell_index(), db.DTrans(x, y)))
    far = y + geometry.height if side == "top" else y
    centres = [x + sum(geometry.gate_span(k)) / 2 for k in range(levels)]
    canvas.rect("poly", min(x + geometry.gate[0], centres[0] - 0.15), far + sign * 0.08,
                max(x + geometry.gate_span(levels - 1)[1], centres[-1] + 0.15), far + sign * 0.48)
    for at in centres:
        canvas.square("cont", at, far + sign * 0.33, CONT)
    return near, far + sign * 0.45


def bar_via(canvas, column, side, at, metal):
    """Vias from a column's gate bar up to metal at x, on a Metal1 pad grown away from the rows."""
    middle, _ = column.bars[side]
    sign = 1 if side == "top" else -1
    y = middle + sign * 0.065
    reach = y + sign * 0.145
    canvas.rect("m1", at - 0.145, min(middle - 0.08, reach), at + 0.145, max(middle + 0.08, reach))
    canvas.via(at, y, "m1", metal, lower_pad=0.29, upper_pad=WIRE if metal == "m2" else None)
    return y


def strap_via(canvas, x, y, metal="m2"):
    """A via on a strap, its Metal1 grown to the via's endcaps along the strap."""
    canvas.rect("m1", x - 0.11, y - 0.15, x + 0.11, y + 0.15)
    canvas.square("via1", x, y, 0.19)
    if metal == "m2":
        canvas.square("m2", x, y, WIRE)
    else:
        canvas.via(x, y, "m2", metal, lower_pad=PAD["m2"], upper_pad=WIRE)


def ntap_column(canvas, x, y0, y1):
    """A well tie strip standing upright, centred on x."""
    canvas.rect("activ", x - 0.15, y0, x + 0.15, y1)
    count = int((y1 - y0 - 0.14 + 0.24) // 0.4)
    first = (y0 + y1) / 2 - (count - 1) * 0.2
    for index in range(count):
        canvas.square("cont", x, first + index * 0.4, CONT)
    canvas.vwire("m1", x, y0, y1, 0.30)


# lines on tracks

def assign(lines, tracks, spacing=0.5):
    """Tracks for lines given as key: (x0, x1, lowest y, highest y); the narrowest range goes first, each on the
    free track nearest the middle of its range."""
    taken = {y: [] for y in tracks}
    found = {}
    for key, (x0, x1, low, high) in sorted(lines.items(), key=lambda item: (item[1][3] - item[1][2], str(item[0]))):
        middle = (low + high) / 2
        for y in sorted((y for y in tracks if low - 1e-6 <= y <= high + 1e-6), key=lambda y: (abs(y - middle), y)):
            if all(x1 + spacing < a or x0 - spacing > b for a, b in taken[y]):
                taken[y].append((x0, x1))
                found[key] = y
                break
        else:
            raise SystemExit(f"no free track for {key} between {low:.2f} and {high:.2f} um")
    return found


def line_groups(net, found):
    """The straps of a net in groups that one line at a common height can join, each group holding the
    tallest strap, through which the lines meet; returns (group, lowest, highest) for each."""
    anchor = max(found, key=lambda segment: (segment.y1 - segment.y0, -segment.x))
    groups, group, low, high = [], [anchor], anchor.y0, anchor.y1
    for segment in sorted((s for s in found if s is not anchor), key=lambda s: (s.y0 + s.y1, s.x)):
        if min(high, segment.y1) - max(low, segment.y0) < 0.6:
            groups.append((group, low, high))
            group, low, high = [anchor], anchor.y0, anchor.y1
        if min(high, segment.y1) - max(low, segment.y0) < 0.6:
            raise SystemExit(f"the straps of {net} at x = {anchor.x:.2f} and {segment.x:.2f} um share no height")
        group.append(segment)
        low, high = max(low, segment.y0), min(high, segment.y1)
    return groups + [(group, low, high)]


class Risers:
    """Metal3 runs, kept apart by their Metal3 spacing."""

    def __init__(self):
        self.runs = []

    def free(self, x, y0, y1, width=0.38):
        return all(abs(x - at) >= (width + other) / 2 + 0.25 or y1 < low - 0.5 or y0 > high + 0.5
                   for at, low, high, other in self.runs)

    def take(self, x, y0, y1, width=0.38):
        self.runs.append((x, min(y0, y1), max(y0, y1), width))

    def near(self, x, y0, y1, step=0.1, width=0.38):
        for offset in range(400):
            for at in (round((x + offset * step) / 0.005) * 0.005, round((x - offset * step) / 0.005) * 0.005):
                if self.free(at, min(y0, y1), max(y0, y1), width):
                    self.take(at, y0, y1, width)
                    return at
        raise SystemExit(f"no room for a Metal3 run near x = {x:.2f} um")


# the schematic's parts

@dataclasses.dataclass
class Stack:
    name: str
    devices: list        # top net first

    @property
    def units(self):
        return self.devices[0].m

    @property
    def top(self):
        return self.devices[0].drain

    @property
    def bottom(self):
        return self.devices[-1].source

    def nets(self, flipped=False):
        nets = [self.top] + [device.source for device in self.devices]
        return nets[::-1] if flipped else nets


def stacks_of(devices):
    found = {}
    for prefix in sorted({name.split(".")[0] for name in devices if "." in name}):
        levels = chain(devices, prefix, stack_top(devices, prefix))
        if len({(device.w, device.l, device.model, device.m, device.gate) for device in levels}) != 1:
            raise SystemExit(f"{prefix}: the levels of a stack need one size, count and gate")
        found[prefix] = Stack(prefix, levels)
    return found


def series_of(devices, names):
    """Single devices that form a series chain in the order named, top net first."""
    members = [devices[name] for name in names]
    for upper, lower in zip(members, members[1:]):
        if upper.source != lower.drain:
            raise SystemExit(f"{upper.name} and {lower.name} are not in series")
    return Stack(names[0], members)


def split(total, parts):
    return [total // parts + (index < total % parts) for index in range(parts)]


# the matched array

@dataclasses.dataclass
class Slot:
    device: object       # the unit's size
    rows: list           # nets for each array row, None for an empty one
    gate: str = None
    sizes: list = None   # a row's own device where another group's units fill it

    def __post_init__(self):
        self.sizes = self.sizes or [None] * len(self.rows)


def centred(pieces, size):
    """A column of size rows with pieces of (nets, rows) one after another in its middle, empty rows around."""
    used = sum(rows for _, rows in pieces)
    if used > size:
        raise SystemExit(f"{used} rows do not fit a column of {size}")
    column = [None] * ((size - used) // 2)
    for nets, rows in pieces:
        column += [nets] * rows
    return column + [None] * (size - len(column))


def spread(nets, count, rows):
    """A piece of count units over at least rows rows, the units evenly apart and the straps running on between."""
    if count >= rows:
        return [(nets, count)]
    at = {round(index * (rows - 1) / max(1, count - 1)) for index in range(count)}
    return [(nets if row in at else Gap(nets), 1) for row in range(rows)]


def plain_columns(stack, size):
    """A stack in pairs of columns on either side of the centre, each piece in the middle of its column and at
    least twice as tall as its terminals are many, so that its lines find tracks."""
    pairs = max(1, math.ceil(stack.units / (2 * size)))
    left, right = split((stack.units + 1) // 2, pairs), split(stack.units // 2, pairs)
    nets, device = stack.nets(), stack.devices[0]
    tall = 2 * len(nets)
    return [(Slot(device, centred(spread(nets, a, tall), size)),
             Slot(device, centred(spread(nets, b, tall), size))) for a, b in zip(left, right)]


def fill(stack, groups, centre, size):
    """The diode's units in the free rows at the ends of the other groups' columns, each free end of a pair
    filled as far as its mirror image through the centre is, and the rest in pairs of full columns. A filled
    end holds at least as many rows as the stack has terminals, so that its lines find tracks."""
    def free(slot, side):
        rows = slot.rows if side == "bottom" else slot.rows[::-1]
        return next((index for index, nets in enumerate(rows) if nets is not None), len(rows))

    ends = [((a, "top"), (b, "bottom")) for pairs in groups.values() for a, b in pairs]
    ends += [((a, "bottom"), (b, "top")) for pairs in groups.values() for a, b in pairs]
    ends.append(((centre, "top"), (centre, "bottom")))
    least = len(stack.nets())
    room = sorted(((min(free(*one), free(*other)), one, other) for one, other in ends), key=lambda item: -item[0])
    room = [item for item in room if item[0] >= least]
    pairs = max(1, math.ceil((stack.units - 2 * sum(rows for rows, _, _ in room)) / (2 * size)))
    left = stack.units - 2 * pairs * size
    if left < 0 or left % 2:
        raise SystemExit(f"{stack.name}: {stack.units} units do not fill pairs of columns and even ends")
    half, nets = left // 2, stack.nets()
    for rows, one, other in room:
        take = min(rows, half)
        if 0 < half - take < least:
            take = half - least
        if take < least:
            continue
        for slot, side in (one, other):
            span = range(size - take, size) if side == "top" else range(take)
            for row in span:
                slot.rows[row], slot.sizes[row] = nets, stack.devices[0]
        half -= take
    if half:
        raise SystemExit(f"{stack.name}: {half * 2} units find no free rows")
    return [(Slot(stack.devices[0], [nets] * size), Slot(stack.devices[0], [nets] * size))
            for _ in range(pairs)]


def string_columns(string, size, centre):
    """A trim string with whole stacks one above the other, turned from stack to stack so that each junction
    stays on one strap: one centre column, or pairs of columns about the centre."""
    name, device = string[0].name, string[0].devices[0]
    units = {stack.units for stack in string}
    if len(units) != 1:
        raise SystemExit(f"{name}: the stacks of a trim string need one count")
    units = units.pop()
    if units > size:
        raise SystemExit(f"{name}: a stack of {units} units is taller than the array")
    pieces = [(stack.nets(flipped=index % 2 == 1), units) for index, stack in enumerate(string)]
    if centre:
        return Slot(device, centred(pieces, size))
    per = min(len(string) // 2, size // units)
    if per == 0 or len(string) % (2 * per):
        raise SystemExit(f"{name}: {len(string)} stacks of {units} units do not split into pairs of columns")
    columns = [pieces[start:start + per] for start in range(0, len(pieces), per)]
    half = len(columns) // 2
    # the right half runs bottom up, so that the junction across the centre meets at one height
    left = [Slot(device, centred(column, size)) for column in columns[:half]]
    right = [Slot(device, centred(column[::-1], size)) for column in columns[half:]]
    return list(zip(left[::-1], right))


def levels_of(slot):
    return len(next(nets for nets in slot.rows if nets is not None)) - 1


def finger_rows(device):
    """A device's fingers in rows of as many as divide its count, up to FINGERS, drain and source in turn."""
    count = max(f for f in range(1, FINGERS + 1) if device.m % f == 0)
    nets = [device.drain if k % 2 == 0 else device.source for k in range(count + 1)]
    return [nets] * (device.m // count)


def cascode_columns(device, size):
    """A cascode's rows in as few columns as hold them, each piece in the middle of its column."""
    rows = finger_rows(device)
    parts = split(len(rows), math.ceil(len(rows) / size))
    return [centred([(rows[0], count)], size) for count in parts]


# blocks above the array

@dataclasses.dataclass
class Block:
    label: str
    device: object
    rows: list           # nets for each row, bottom row first
    gate: str
    members: list
    column: Column = None


def folded(stack, top_first):
    """A stack's rows when it is folded in two at its middle net, which stays on one strap: the top net's half
    in the lower row, or the bottom net's."""
    nets = stack.nets()
    if len(nets) % 2 == 0:
        raise SystemExit(f"{stack.name}: an odd number of levels has no middle net to fold at")
    middle = len(nets) // 2
    upper, lower = nets[:middle + 1], nets[middle:][::-1]
    return [upper, lower] if top_first else [lower, upper]


def block(label, stacks, rows=None):
    """Stacks of one size on one gate, one a row, the first at the bottom, or in the rows given."""
    rows = rows or [stack.nets() for stack in stacks for _ in range(stack.units)]
    sizes = {(device.w, device.l, device.model) for stack in stacks for device in stack.devices}
    gates = {device.gate for stack in stacks for device in stack.devices}
    if len(sizes) != 1 or len(gates) != 1:
        raise SystemExit(f"{label}: the rows of a block need one size and one gate")
    return Block(label, stacks[0].devices[0], rows, gates.pop(), [d for stack in stacks for d in stack.devices])


def second_stage(diode, output, vdd, fingers=3):
    """The diode's fingers in rows of drain, vdd, drain and so on, neighbours sharing their drain, with the
    output's single finger first in the bottom row on a drain of its own; the top row's spare fingers are
    shorted onto its last drain."""
    if output.m != 1 or output.gate != diode.gate or (output.w, output.l) != (diode.w, diode.l):
        raise SystemExit(f"{output.name} must be one finger of {diode.name}'s size on its gate")
    if diode.source != vdd or output.source != vdd:
        raise SystemExit("the second stage's sources must be on vdd")
    rows, left = [], diode.m
    while left > 0 or not rows:
        first = output.drain if not rows else diode.drain
        count = min(fingers - (not rows), left)
        used = count + (not rows)
        nets = [first if k == 0 else diode.drain if k % 2 == 0 else vdd for k in range(used + 1)]
        rows.append(nets + [nets[-1]] * (fingers - used))
        left -= count
    return rows


# the cell

def draw(devices, ports):
    """The cell, drawn once to learn how many channel tracks it uses and again with that many."""
    _, used = build(devices, ports, CHANNEL)
    canvas, _ = build(devices, ports, used)
    canvas.layout.cleanup()
    return canvas


def build(devices, ports, channel_tracks):
    canvas = Canvas(TOP)
    trims, vdd, vss = ports[1:6], ports[-2], ports[-1]
    stacks = stacks_of(devices)
    singles = {name: device for name, device in devices.items() if "." not in name}

    # the sinks on the diode's gate, in strings joined bottom to top
    diode = max((stack for stack in stacks.values() if stack.top == stack.devices[0].gate),
                key=lambda stack: stack.units)
    bias = diode.devices[0].gate
    sinks = {name: stack for name, stack in stacks.items() if stack.devices[0].gate == bias}
    below = {stack.top: stack for stack in sinks.values()}
    strings = []
    for stack in sinks.values():
        if stack.top in {other.bottom for other in sinks.values()}:
            continue
        string = [stack]
        while string[-1].bottom != vss:
            if string[-1].bottom not in below:
                raise SystemExit(f"{string[-1].name} ends on {string[-1].bottom}, which is neither vss nor a sink")
            string.append(below[string[-1].bottom])
        strings.append(string)
    plain = sorted((string[0] for string in strings if len(string) == 1), key=lambda stack: (-stack.units, stack.name))
    trim_strings = sorted((string for string in strings if len(string) > 1), key=lambda string: string[0].units)
    if len({(d.l, d.model, len(s.devices)) for s in sinks.values() for d in s.devices}) != 1 or not trim_strings:
        raise SystemExit("the sinks on " + bias + " differ in length or levels, so they cannot share one array")

    # cascodes on the plain sinks' tops, switches on the trim strings' tops
    tops = {stack.top for stack in plain}
    cascodes = sorted((device for device in singles.values() if device.kind == "nmos" and device.source in tops),
                      key=lambda device: (device.source != diode.top, device.name))
    if len({device.gate for device in cascodes}) != 1 or len({device.source for device in cascodes}) != len(plain):
        raise SystemExit("every plain sink needs one cascode above it, and the cascodes one gate line")
    if len({(device.w, device.l, device.ng) for device in cascodes}) != 1:
        raise SystemExit("the cascodes need one size, so that they share their columns")
    cascode_gate = cascodes[0].gate
    switches = {stack.bottom: stack for stack in stacks.values() if stack.devices[0].gate in trims}
    if sorted(switches) != sorted(string[0].top for string in trim_strings):
        raise SystemExit("every trim string needs its own switch stack")
    if len({stack.top for stack in switches.values()}) != 1:
        raise SystemExit("the trim switches need one common drain")
    lsb = next(iter(switches.values())).top

    # columns: the smallest string in the centre, pairs of every other group spread outwards from it
    size = max(string[0].units for string in trim_strings)
    centre = string_columns(trim_strings[0], size, True)
    groups = {stack.name: plain_columns(stack, size) for stack in plain if stack is not diode}
    groups.update({string[0].name: string_columns(string, size, False) for string in trim_strings[1:]})
    groups[diode.name] = fill(diode, groups, centre, size)
    left, right, taken = [], [], dict.fromkeys(groups, 0)
    for name in interleave({name: len(pairs) for name, pairs in groups.items()}):
        a, b = groups[name][taken[name]]
        taken[name] += 1
        left.insert(0, a)
        right.append(b)
    cascade = [Slot(device, rows, cascode_gate) for device in cascodes
               for rows in cascode_columns(device, size)]
    dummy = [[vss] * (FINGERS + 1)] * size
    slots = [Slot(diode.devices[0], dummy, vss)] + cascade + left + [centre] + right
    slots.append(Slot(diode.devices[0], dummy, vss))

    # the array, its columns between substrate ties, a dummy row beyond the gate bars at either end
    heights = {active_box(mos_cell(canvas, slot.device, slot.device.w), canvas).height() for slot in slots}
    pitch = round(max(heights) + ROW_GAP, 2)
    columns, ties, x = [], [-TIE_GAP / 2], 0.0
    bands = {"top": [], "bottom": []}
    for slot in slots:
        column = draw_column(canvas, slot.device, slot.rows, x, 0.0, slot.gate or bias, bars=("top", "bottom"),
                             tie=vss, ties=(x - TIE_GAP / 2, x + unit(canvas, slot.device, levels_of(slot)).length
                                            + TIE_GAP / 2), pitch=pitch, sizes=slot.sizes)
        columns.append(column)
        for side, edge in (("top", column.top), ("bottom", column.y)):
            bands[side].append(end_dummy(canvas, slot.device, levels_of(slot), x, edge, side))
        x = column.right + TIE_GAP
        ties.append(x - TIE_GAP / 2)
    array_top = max(column.top for column in columns)
    vss_lines = {}
    for side, found in bands.items():
        near = max(a for a, _ in found) if side == "top" else min(a for a, _ in found)
        far = max(b for _, b in found) if side == "top" else min(b for _, b in found)
        canvas.rect("m1", ties[0] - 0.15, near, ties[-1] + 0.15, far)
        vss_lines[side] = (near + far) / 2
    floor, ceiling = min(vss_lines.values()) - 0.6, max(vss_lines.values()) + 0.6
    for at in ties:
        ptap_column(canvas, at, floor, ceiling)

    # risers beside the array: the cascode gate line and the cascodes' drains on the left, the bias and the
    # trim strings' tops on the right
    drains = [device.drain for device in cascodes if device.drain != cascode_gate]
    left_nets = [vss, cascode_gate] + sorted(set(drains))
    right_nets = [bias, lsb] + sorted(switches)
    risers = {net: ties[0] - 1.2 - SIDE_PITCH * index for index, net in enumerate(left_nets)}
    risers.update({net: ties[-1] + 1.2 + SIDE_PITCH * index for index, net in enumerate(right_nets)})

    # gate bars at both ends, on Metal2 gate lines; the dummy columns' bars are on vss through their straps
    gate_lines = {}
    for column, slot in zip(columns, slots):
        for side in ("top", "bottom") if slot.gate != vss else ():
            _, centres = column.bars[side]
            at = centres[len(centres) // 2]
            y = bar_via(canvas, column, side, at, "m2")
            gate_lines.setdefault((side, slot.gate or bias), [y, []])[1].append(at)
    for (side, net), (y, xs) in gate_lines.items():
        canvas.hwire("m2", min(*xs, risers[net]) - END, max(*xs, risers[net]) + END, y)

    # lines joining the straps of a net across the columns, on Metal2 over the rows
    segments = {}
    for column in columns:
        for segment in column.segments:
            if segment.net != vss and segment is max(segment.joined, key=lambda s: (s.y1 - s.y0, -s.terminal)):
                segments.setdefault(segment.net, []).append(segment)
    wanted, members = {}, {}
    for net, found in segments.items():
        if len(found) > 1 or net in risers:
            for index, (group, low, high) in enumerate(line_groups(net, found)):
                xs = [segment.x for segment in group] + ([risers[net]] if net in risers and index == 0 else [])
                wanted[net, index] = (min(xs) - END, max(xs) + END, low + 0.2, high - 0.2)
                members[net, index] = group
    tracks = [pitch + 0.25 + TRACK * index for index in range(int((size * pitch - 0.25) / TRACK))]
    heights = assign(wanted, tracks)
    lines = {}
    for (net, index), y in heights.items():
        x0, x1, _, _ = wanted[net, index]
        canvas.hwire("m2", x0, x1, y)
        for segment in members[net, index]:
            strap_via(canvas, segment.x, y)
        if index == 0:
            lines[net] = y

    # the risers: the bias's joins its gate lines and its line only, the others go on up to the channel
    metal3 = Risers()
    risen = {}
    for net, x in risers.items():
        if net == vss:
            canvas.hwire("m1", x - END, ties[0], vss_lines["top"], 0.30)
            canvas.via(x, vss_lines["top"], "m1", "m3", lower_pad=0.30)
            ys = [vss_lines["top"]]
        else:
            ys = [lines[net]] if net in lines else []
            ys += [y for (_, gate), (y, _) in gate_lines.items() if gate == net]
            for y in ys:
                canvas.via(x, y, "m2", "m3", lower_pad=WIRE, upper_pad=WIRE)
        risen[net] = (x, min(ys))
    bias_x, bias_low = risen.pop(bias)
    bias_high = max(y for (_, gate), (y, _) in gate_lines.items() if gate == bias)
    canvas.vwire("m3", bias_x, bias_low - END, bias_high + END)

    # the blocks above the channel, n-well first
    channel = ceiling + 0.8
    tracks = [channel + TRACK * index for index in range(channel_tracks)]
    base = tracks[-1] + 1.2
    pins, checks, cursor, tops = {}, [], ties[0], []
    pmos, nmos, switches_row = periphery(devices, stacks, switches, vdd)
    owned = {device.name for stack in sinks.values() for device in stack.devices} | {d.name for d in cascodes}
    owned |= {device.name for stack in switches.values() for device in stack.devices}
    owned |= {device.name for item in pmos + nmos + switches_row for device in item.members}
    owned |= {device.name for device in singles.values() if device.kind == "cmim"}
    if unowned := sorted(set(devices) - owned):
        raise SystemExit(", ".join(unowned) + " has no place in the floor plan")
    for well, items in (("n", pmos), ("p", nmos + switches_row)):
        tie_net = vdd if well == "n" else vss
        edges = [cursor]
        for item in items:
            geometry = unit(canvas, item.device, len(item.rows[0]) - 1)
            x = edges[-1] + TIE_GAP / 2
            item.column = draw_column(canvas, item.device, item.rows, x, base, item.gate, tie=tie_net,
                                      ties=(edges[-1], x + geometry.length + TIE_GAP / 2))
            edges.append(x + geometry.length + TIE_GAP / 2)
        heights = [item.column.top for item in items]
        for index, at in enumerate(edges):
            top = max(heights[max(0, index - 1):index + 1])
            # at least as tall as Act.d needs
            if well == "n":
                ntap_column(canvas, at, base - 0.25, max(top, base + 0.6))
            else:
                ptap_column(canvas, at, base - 0.25, max(top, base + 0.6))
            pins.setdefault(tie_net, []).append((at, "m1", base))
        if well == "n":
            canvas.rect("nwell", edges[0] - 0.6, base - 0.6, edges[-1] + 0.6, max(heights) + 0.9)
        tops += heights
        cursor = edges[-1] + WELL_GAP

        # a net reaches the channel from a strap on the bottom row; a diode's gate line meets its strap in
        # the gate bar; a net on one strap alone stays inside
        for item in items:
            found = {}
            for segment in item.column.segments:
                found.setdefault(segment.net, []).append(segment)
            for net, segments in found.items():
                if net == tie_net and all(s.terminal in (0, len(item.rows[0]) - 1) for s in segments):
                    continue
                bottom = [s for s in segments if s.low == 0]
                for segment in bottom:
                    pins.setdefault(net, []).append((segment.x, "m1", segment.y0))
                if not bottom:
                    checks.append((item.label, net, len(segments), net == item.gate))
    switch_gates = {item.gate for item in switches_row}
    for item in pmos + nmos:
        _, centres = item.column.bars["top"]
        at = metal3.near(centres[len(centres) // 2], channel - 0.5, item.column.bars["top"][0] + 0.5)
        y = bar_via(canvas, item.column, "top", at, "m3")
        pins.setdefault(item.gate, []).append((at, "m3", y))
    inside = [label for label, net, count, gate in checks
              if not gate and (count > 1 or net in pins or net in risen or net in ports)]
    if inside:
        raise SystemExit("no strap of " + ", ".join(inside) + " reaches the channel")
    for net, (x, low) in risen.items():
        metal3.take(x, low, tracks[-1])
        pins.setdefault(net, []).append((x, "riser", low))

    # the filter capacitor over the array, its plates reaching the channel through Metal5 and TopMetal1
    capacitor = next(device for device in singles.values() if device.kind == "cmim")
    centre_x = (ties[0] + ties[-1]) / 2
    mim = make_mim(canvas, capacitor, centre_x - capacitor.w / 2, array_top - 2.0 - capacitor.l)
    plate_x, exit_x = centre_x - capacitor.w / 4, centre_x + capacitor.w / 4
    for x in (plate_x, exit_x):
        metal3.take(x, channel - 0.5, tracks[-1] + 0.5)
    pins.setdefault(capacitor.nets[1], []).append((plate_x, "plate", mim))
    pins.setdefault(capacitor.nets[0], []).append((exit_x, "exit", mim))

    # the channel: a Metal2 line for every net that meets more than once or leaves as a port, which rises from
    # the middle of its pins to the top edge
    channel_ports = [net for net in ports if net not in switch_gates]
    cell_top = max(tops) + 2.0
    for net in channel_ports:
        xs = [x for x, _, _ in pins.get(net, [])]
        if not xs:
            raise SystemExit(f"no pin reaches the channel for {net}")
        at = metal3.near(sum(xs) / len(xs), channel - 0.5, cell_top)
        pins[net].append((at, "port", cell_top))
    wanted = {}
    for net, found in pins.items():
        if len(found) > 1 or net in channel_ports:
            xs = [x for x, _, _ in found]
            wanted[net] = (min(xs) - END, max(xs) + END, tracks[0], tracks[-1])
    placed = pack(wanted, tracks)
    for net, y in placed.items():
        x0, x1, _, _ = wanted[net]
        canvas.hwire("m2", x0, x1, y)
        for x, kind, source in pins[net]:
            if kind == "m1":
                canvas.rect("m1", x - 0.08, y, x + 0.08, source)
                strap_via(canvas, x, y)
            elif kind == "m3":
                canvas.vwire("m3", x, y - END, source + END)
                canvas.via(x, y, "m2", "m3", lower_pad=WIRE, upper_pad=WIRE)
            elif kind == "riser":
                canvas.vwire("m3", x, source - END, y + END)
                canvas.via(x, y, "m2", "m3", lower_pad=WIRE, upper_pad=WIRE)
            elif kind == "port":
                canvas.via(x, y, "m2", "m3", lower_pad=WIRE, upper_pad=WIRE)
                canvas.vwire("m3", x, y - END, source)
                canvas.pin(net, "m3", db.DBox(x - WIRE / 2, source - 0.5, x + WIRE / 2, source))
            elif kind == "plate":
                top = source.plate.top
                canvas.rect("m5", x - PAD["m5"] / 2, top - 0.3, x + PAD["m5"] / 2, y + PAD["m5"] / 2)
                canvas.via(x, y, "m2", "m5", lower_pad=WIRE)
            elif kind == "exit":
                inset = source.y + source.l - 2.0
                canvas.rect("tm1", x - PAD["tm1"] / 2, inset, x + PAD["tm1"] / 2, y + PAD["tm1"] / 2)
                canvas.via(x, y, "m2", "tm1", lower_pad=WIRE)

    # trim inputs straight up from their switches' gate bars
    for item in switches_row:
        _, centres = item.column.bars["top"]
        at = metal3.near(centres[len(centres) // 2], item.column.bars["top"][0], cell_top)
        y = bar_via(canvas, item.column, "top", at, "m3")
        canvas.vwire("m3", at, y - END, cell_top)
        canvas.pin(item.gate, "m3", db.DBox(at - WIRE / 2, cell_top - 0.5, at + WIRE / 2, cell_top))

    canvas.write_pins(ports)
    return canvas, len(set(placed.values()))


def pack(lines, tracks, spacing=0.5):
    """Lines given as key: (x0, x1, ...) on the lowest track free over their span, leftmost first."""
    taken = {y: [] for y in tracks}
    found = {}
    for key, (x0, x1, _, _) in sorted(lines.items(), key=lambda item: (item[1][0], str(item[0]))):
        for y in tracks:
            if all(x1 + spacing < a or x0 - spacing > b for a, b in taken[y]):
                taken[y].append((x0, x1))
                found[key] = y
                break
        else:
            raise SystemExit(f"the channel's {len(tracks)} tracks are full at {key}")
    return found


def periphery(devices, stacks, switches, vdd):
    """The blocks above the channel: the n-well's, the substrate's, and the trim switches."""
    def named(*names):
        if missing := [name for name in names if name not in stacks and name not in devices]:
            raise SystemExit("the floor plan places " + ", ".join(missing) + ", which the schematic lacks")
        return [stacks[name] if name in stacks else Stack(name, [devices[name]]) for name in names]

    diode, output = devices["XP2D"], devices["XP2O"]
    triodes = series_of(devices, ["XCPTA", "XCPTB"])
    pmos = [
        block("follower replica", named("XRSF")),
        block("load and cascode replicas", named("XSCN", "XRBP"),
              folded(stacks["XSCN"], False) + folded(stacks["XRBP"], True)),
        block("pmos cascode bias", named("XRCP")),
        block("pmos cascode triodes", [triodes], folded(triodes, True)),
        Block("second stage", diode, second_stage(diode, output, vdd), diode.gate, [diode, output]),
        block("second stage cascode", named("XP2OC")),
    ]
    nmos = [
        block("nmos cascode bias", named("XRCN")),
        block("nmos cascode triodes", [series_of(devices, ["XCNBA", "XCNBB"])]),
        block("reference cascode", [series_of(devices, ["XRC", "XRCB", "XRCC"])]),
        block("follower", [series_of(devices, ["XFOLA", "XFOLB", "XFOLC", "XFOLD"])]),
        block("reference and follower load", [series_of(devices, ["XREFA", "XREFB", "XREFC"]),
                                              series_of(devices, ["XFLDA", "XFLDB", "XFLDC"])]),
    ]
    trims = [block(f"switch on {net}", [switches[net]]) for net in sorted(switches)]
    return pmos, nmos, trims


if __name__ == "__main__":
    main(TOP, SCHEMATICS, OUTPUT, draw, paths=True)
