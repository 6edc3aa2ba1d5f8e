import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

from drawing import (  # noqa: E402
    CONT, PAD, TRACK_PITCH, VIA_SIZE, WIRE, Canvas, active_box, bridge, build_row, centroid, chain, contacts,
    gate_middle, gate_pad, interleave, land, make_mos, mos_cell, ntap, one, ptap, ptap_column, row_centre, row_gates,
    row_tracks, run_column, series, shapes, stack_top, stub, tie_dummy, widen_inner, main,
)

TOP = "dac8"
SCHEMATICS = ["cells/dac8.spice"]
OUTPUT = "build/gds/dac8.gds"

COLUMNS = 3          # unit columns inside the dummy ring
COLUMN_GAP = 1.2     # between unit columns, a substrate tie in the middle
BUS_START = 0.8      # from a gate's edge to its first Metal3 bus
BUS_PITCH = 0.5
EDGE_GAP = 0.9       # from a dummy row to the array, room for the gate contacts
SPARE_GAP = 0.6      # around the first and last rows, so that a spare unit's gate can be cut off
FINGER_PITCH = 1.1   # output mirror fingers
LEVEL_PITCH = 2.2    # output mirror levels, three tracks between each two
SWITCH_PITCH = 3     # bit switches, in rows of the array
TOP_SHARE = 4        # a composite's levels over those of its top
TOPS_RISE = 3.1      # from the array's top vss line to the mirror tops' first row, the test steering between
END = 0.15           # a wire runs this far past the via at its end, for the endcap rules


# unit array

@dataclasses.dataclass
class Group:
    name: str
    levels: list
    count: int

    @property
    def nets(self):
        return [device.drain for device in self.levels]


def unit_groups(devices, bias):
    prefixes = sorted({name.split(".")[0] for name, device in devices.items()
                       if device.gate == bias and "." in name})
    groups = []
    for prefix in prefixes:
        levels = chain(devices, prefix, stack_top(devices, prefix))
        counts = {device.m for device in levels}
        if len(counts) != 1:
            raise SystemExit(f"{prefix}: every level of a unit stack needs the same count")
        groups.append(Group(prefix, levels, counts.pop()))
    shape = {(device.w, device.l, device.model) for group in groups for device in group.levels}
    if len(shape) != 1 or any(len(group.levels) != len(groups[0].levels) for group in groups):
        raise SystemExit("the unit stacks on " + bias + " differ, so they cannot share one array")
    return groups


def assign(groups, columns):
    """Unit slots in common centroid: each group in pairs mirrored through the centre."""
    total = sum(group.count for group in groups)
    if total % 2 == 0:
        raise SystemExit(f"{total} units leave the array without a centre unit")
    rows = -(-total // columns)
    rows += rows % 2 == 0
    spares = rows * columns - total
    if spares >= 2 * columns:
        raise SystemExit("the spare units do not fit in the array's first and last rows")
    singles = [group.name for group in groups if group.count % 2]
    pairs = {group.name: group.count // 2 for group in groups if group.count >= 2}
    centre_group = singles.pop(0)
    grid = [[None] * columns for _ in range(rows)]
    half = [(row, column) for row in range(rows) for column in range(columns)][: rows * columns // 2]

    # the remaining single units go at the top of the last column, under the steering row, and the
    # slots mirrored to them at the bottom of the first column are the spares
    if len(singles) != spares or spares > 2:
        raise SystemExit(f"{len(singles)} single units do not fit the {spares} spare slots of the array's corners")
    for index, name in enumerate(singles):
        grid[rows - 1 - index][columns - 1] = name
    spare_slots = {(index, 0) for index in range(spares)}
    free = [slot for slot in half if slot not in spare_slots]
    if len(free) != sum(pairs.values()):
        raise SystemExit("the unit pairs do not fill the array")
    for (row, column), key in zip(free, interleave(pairs)):
        grid[row][column] = key
        grid[rows - 1 - row][columns - 1 - column] = key
    grid[rows // 2][columns // 2] = centre_group
    return grid


def draw_array(canvas, groups, grid, bias, vss):
    rows, columns = len(grid), len(grid[0])
    template = one(groups[0].levels[0])
    levels = len(groups[0].levels)
    width = template.w

    # one unit, its diffusion columns and gates, relative to its lower left corner
    cell = mos_cell(canvas, template, template.w)
    active = active_box(cell, canvas)
    strips = [(box.left + box.right) / 2 - active.left for box in shapes(cell, canvas, "m1")]
    (gate_left, gate_right), = [(box.left - active.left, box.right - active.left) for box in shapes(cell, canvas, "poly")]
    step = strips[1] - strips[0]
    terminals = [strips[0] + step * level for level in range(levels + 1)]
    gate_spans = [(gate_left + step * level, gate_right + step * level) for level in range(levels)]
    length = terminals[-1] + strips[0]
    if BUS_START + BUS_PITCH * len(groups) + 1.6 > gate_spans[0][1] - gate_spans[0][0]:
        raise SystemExit("the unit gates are too short for the buses over them")

    # heights
    dummy_low = 0.0
    ys = [dummy_low + width + EDGE_GAP]
    for row in range(1, rows):
        gap = SPARE_GAP if row in (1, 2, rows - 2, rows - 1) else 0.3
        ys.append(ys[-1] + width + gap)
    dummy_high = ys[-1] + width + EDGE_GAP
    vss_low, vss_high = dummy_low - 0.35, dummy_high + width + 0.35
    bias_low, bias_high = ys[0] - 0.25, ys[-1] + width + 0.25
    boundaries = [ys[row] + width + 0.15 for row in range(1, rows - 2)]

    # widths, a dummy column at each side
    column_pitch = length + COLUMN_GAP
    xs = [column_pitch * (index + 1) for index in range(-1, columns + 1)]
    tie_xs = [xs[0] - COLUMN_GAP / 2] + [x + length + COLUMN_GAP / 2 for x in xs]

    def unit(x, y):
        for level in range(levels):
            make_mos(canvas, template, x + step * level, y, drain_first=True)

    def poly(x, level, y0, y1):
        x0, x1 = gate_spans[level]
        canvas.rect("poly", x + x0, y0, x + x1, y1)

    # dummy ring, ties and the two vss lines
    every_row = [dummy_low, *ys, dummy_high]
    for index, x in enumerate(xs):
        outer = index in (0, len(xs) - 1)
        for y in every_row if outer else (dummy_low, dummy_high):
            unit(x, y)
        for level in range(levels):
            poly(x, level, vss_low - 0.15, dummy_low)
            poly(x, level, dummy_high + width, vss_high + 0.15)
            x0, x1 = gate_spans[level]
            for line in (vss_low, vss_high):
                contacts(canvas, x + x0 + 0.3, x + x1 - 0.3, line)
            if outer:
                poly(x, level, dummy_low - 0.18, dummy_high + width + 0.18)
        for terminal in terminals[:-1]:
            if outer:
                canvas.vwire("m1", x + terminal, vss_low, vss_high)
            else:
                canvas.vwire("m1", x + terminal, vss_low, dummy_low + width)
                canvas.vwire("m1", x + terminal, dummy_high, vss_high)
        canvas.rect("m1", x + terminals[-1] - 0.08, vss_low - 0.15, tie_xs[index + 1] + 0.15, vss_high + 0.15)
    for x in tie_xs:
        ptap_column(canvas, x, vss_low - 0.15, vss_high + 0.15)
    for y in (vss_low, vss_high):
        canvas.hwire("m1", tie_xs[0] - 0.15, tie_xs[-1] + 0.15, y, 0.30)

    # units, each level tapped onto the bus of its group's net
    index_of = {group.name: index for index, group in enumerate(groups)}
    # a single unit's inner nodes are its own, so only its drain is tapped; the replica sinks share
    # the last column's top, where the upper one takes the free first bus slot and the lower one rises
    # straight from its drain, so that the two tails are alike and short
    taps = {group.name: levels if group.count > 1 else 1 for group in groups}
    straight = [group.name for group in groups if group.count == 1 and group.name == grid[-2][-1]]
    slot = dict(index_of)
    replicas = [group.name for group in groups[1:] if group.count == 1]
    slot.update(zip(replicas, (0, len(groups) - 1)))
    vias = {}
    for column in range(columns):
        x = xs[column + 1]
        for row, y in enumerate(ys):
            unit(x, y)
            name = grid[row][column]
            centre = y + width / 2
            if name is None:
                canvas.hwire("m1", x + terminals[0] - 0.08, x + terminals[-1], centre, 0.20)
                continue
            for level in range(taps[name]):
                bus = x + gate_spans[level][0] + BUS_START + BUS_PITCH * slot[name]
                if name in straight:
                    bus = x + terminals[level]
                    canvas.square("m2", bus, centre, 0.40)
                canvas.via(x + terminals[level], centre, "m1", "m2", upper_pad=WIRE)
                canvas.hwire("m2", x + terminals[level] - END, bus + END, centre)
                canvas.via(bus, centre, "m2", "m3", lower_pad=WIRE, upper_pad=WIRE)
                vias.setdefault((name, level), {}).setdefault(bus, []).append(centre)
            for level in range(taps[name], levels):
                canvas.square("m1", x + terminals[level], centre, 0.30)

        # gates: one poly sheet a level, cut off the spare units at either end of the column
        used = [row for row in range(rows) if grid[row][column] is not None]
        low, high = used[0], used[-1]
        if low > 2 or high < rows - 3:
            raise SystemExit("a column's spare units reach past the cut gaps of its second row")
        first, last = low == 0, high == rows - 1
        for level in range(levels):
            poly(x, level, ys[max(low, 1)] - 0.18, ys[min(high, rows - 2)] + width + 0.18)
            poly(x, level, *((ys[0], ys[1]) if first else (dummy_low + width, ys[low - 1] + width)))
            poly(x, level, *((ys[-2], ys[-1] + width) if last else (ys[high + 1], dummy_high)))
            x0, x1 = gate_spans[level]
            start = x + x0 + BUS_START + BUS_PITCH * len(groups) + 0.5
            for y, used in ((bias_low, first), (bias_high, last)):
                if used:
                    canvas.rect("poly", start - 0.1, y - 0.15, x + x1 - 0.3, y + 0.15)
                    contacts(canvas, start, x + x1 - 0.4, y)
                    canvas.hwire("m1", start - 0.1, x + x1 - 0.3, y, 0.30)
                    canvas.via(start + 0.4, y, "m1", "m4", upper_pad=WIRE)

    # bias lines along both edges, joined at the left, where the pin sits
    left = tie_xs[0] - 1.0
    for y in (bias_low, bias_high):
        canvas.hwire("m4", left - WIRE / 2, xs[-2] + length, y)
    canvas.vwire("m4", left, bias_low - WIRE / 2, bias_high + WIRE / 2)
    canvas.pin(bias, "m4", db.DBox(left - WIRE / 2, bias_low, left + WIRE / 2, bias_low + 0.4))
    canvas.pin(vss, "m1", db.DBox(tie_xs[0] - 0.15, vss_low - 0.15, tie_xs[0] + 0.15, vss_low + 0.15))
    return vias, boundaries, xs[-1] + length + COLUMN_GAP, vss_low, vss_high


def buses(canvas, groups, vias, lines, right_of):
    """Metal3 buses over the gates, joined across the columns by one Metal4 line a net; returns each
    drain line's height and right end."""
    ends = {}
    for group in groups:
        for level, net in enumerate(group.nets):
            if (group.name, level) not in lines:
                continue
            y = lines[group.name, level]
            for bus, heights in vias[group.name, level].items():
                canvas.vwire("m3", bus, min(*heights, y) - END, max(*heights, y) + END)
                canvas.via(bus, y, "m3", "m4", lower_pad=WIRE, upper_pad=WIRE)
            xs = sorted(vias[group.name, level])
            end = right_of + END if level == 0 else max(xs[-1] + END, xs[0] + 1.0)
            canvas.hwire("m4", xs[0] - END, end, y)
            ends[net] = y
    return ends


# output mirror

@dataclasses.dataclass
class Composite:
    """One branch of the output mirror: its bottom stack and its top, each from the top net down."""
    bottom: list
    top: list

    @property
    def inner(self):
        return self.bottom[0].drain

    @property
    def drain(self):
        return self.top[0].drain


def composites(devices, copy_net, vss):
    """The diode and the two outputs, from the schematic, each split at its inner node; the outputs keyed by
    their top nets."""
    on_copy = [d for n, d in devices.items() if "." in n and d.gate == copy_net]
    starts = [d for d in on_copy if d.source == vss]
    chains = []
    for start in starts:
        chain, net = [start], start.drain
        while net != copy_net and (found := [d for d in on_copy if d.source == net]):
            if len(found) != 1:
                raise SystemExit(f"the copy line's chain through {net} branches")
            chain.append(found[0])
            net = found[0].drain
        chains.append(chain)
    diodes = [chain for chain in chains if chain[-1].drain == copy_net]
    outputs = [chain for chain in chains if chain[-1].drain != copy_net]
    if len(diodes) != 1 or len(outputs) != 2:
        raise SystemExit("the output mirror needs one diode and two output stacks on the copy line")

    # a composite's top holds a quarter of its levels, which gives it three times the bottom's W/L
    if len({len(chain) for chain in chains}) != 1 or len(chains[0]) % TOP_SHARE:
        raise SystemExit(f"the mirror stacks need one length that splits into {TOP_SHARE} parts")
    split = len(chains[0]) // TOP_SHARE

    def composite(chain):
        down = chain[::-1]
        return Composite(down[split:], down[:split])

    diode = composite(diodes[0])
    outputs = {chain[-1].drain: composite(chain) for chain in outputs}
    levels = [device for branch in (diode, *outputs.values()) for device in (*branch.bottom, *branch.top)]
    if len({(device.w, device.l, device.model, device.ng) for device in levels}) != 1:
        raise SystemExit("the output mirror's devices differ in size, so they cannot share its rows")
    return diode, outputs


def counts(stack, name):
    per_level = {device.m for device in stack}
    if len(per_level) != 1 or per_level.pop() % 2:
        raise SystemExit(f"{name}: a mirror stack needs one even count on every level")
    return stack[0].m


def block_positions(regions, edges, x):
    """Finger starts of each region, and the x of every tie and gate pad; edges[i] holds the items left of
    region i, the last entry those at the right end."""
    starts, items = [], []
    last, at = None, x
    for index in range(len(regions) + 1):
        for item in edges[index]:
            if last is None:
                at = x
            elif last == "finger":
                at = at + 0.81 + (0.75 if item == "tie" else 0.5)
            else:
                at = at + 0.7
            items.append((index, item, at))
            last = item
        if index == len(regions):
            break
        region = []
        for _ in regions[index][1][0]:
            if last is None:
                at = x
            elif last == "finger":
                at = at + FINGER_PITCH
            else:
                at = at + (0.75 if last == "tie" else 0.5)
            region.append(at)
            last = "finger"
        starts.append(region)
    return starts, items


def drop(canvas, column, y, metal):
    """A narrow Metal1 run from a finger's strip to a track at height y, and vias up to the track's metal."""
    canvas.rect("m1", column.x - 0.08, min(column.y0, y), column.x + 0.08, max(column.y1, y))
    canvas.rect("m1", column.x - WIRE / 2, y - 0.15, column.x + WIRE / 2, y + 0.15)
    canvas.via(column.x, y, "m1", metal, lower_pad=WIRE, upper_pad=WIRE)


def merged_start(stacks, regions, starts, ys, lines, strips, index, level, side):
    """Where a row whose fingers share their strips fits in its region: as near the given side as it can be
    while its runs keep clear of the neighbouring levels' runs to other nets."""
    gate, rows = regions[index]
    keys = rows[level]
    if len(set(keys)) != 1 or len(keys) % 2:
        raise SystemExit("a row of fingers that share their strips needs one stack and an even count")
    device = stacks[keys[0]][level]
    pitch = strips[1] - strips[0]
    runs = []
    for other in (level - 1, level + 1):
        if 0 <= other < len(ys):
            for start, key in zip(starts[index], rows[other]):
                near = stacks[key][other]
                for strip, net in zip(strips, (near.source, near.drain)):
                    if net != gate:
                        runs.append((start + strip, *sorted((ys[other], lines[net][0])), net))
    low, high = starts[index][0], starts[index][-1] - pitch * (len(keys) - 1)
    candidates = [high - 0.01 * step for step in range(int((high - low) / 0.01) + 1)]
    for first in candidates if side == "right" else candidates[::-1]:
        clear = True
        for k in range(len(keys) + 1):
            at, net = first + strips[0] + pitch * k, device.drain if k % 2 else device.source
            y0, y1 = sorted((ys[level], lines[net][0]))
            clear = clear and all(abs(at - x) >= 0.45 or net == other or y1 < low_y - 0.3 or y0 > high_y + 0.3
                                  for x, low_y, high_y, other in runs)
        if clear:
            return first
    raise SystemExit("a row of fingers that share their strips finds no place clear of its neighbours' runs")


def draw_block(canvas, stacks, regions, edges, x, ys, lines, merged=None):
    """Rows of single fingers, one a level, in regions side by side that each have their own gate bar.

    stacks maps a key to its devices from the top net down; regions holds each region's gate net and its keys
    for every level, left to right; lines maps a net to its track's height, metal and form: "whole" in one
    piece, "joined" in a piece for each region joined on Metal3, "pieces" left to the caller. A finger whose
    drain is its own gate lands on the gate bar. The rows that merged names, as (region, level), are one
    diffusion whose fingers share their strips, pushed towards the side given.
    """
    if any(len({len(keys) for keys in rows}) != 1 or len(rows) != len(ys) for _, rows in regions):
        raise SystemExit("a mirror region needs as many fingers on every level")
    merged = merged or {}
    starts, items = block_positions(regions, edges, x)
    pads = [(index, item[1], at) for index, item, at in items if item != "tie"]
    sample = one(next(iter(stacks.values()))[0])
    cell = mos_cell(canvas, sample, sample.w)
    active = active_box(cell, canvas)
    strips = [(box.left + box.right) / 2 - active.left for box in shapes(cell, canvas, "m1")]
    taps, bars, runs = {}, {}, []
    for level, y in enumerate(ys):
        for index, (gate, rows) in enumerate(regions):
            gates, landed = [], []
            places = starts[index]
            if (index, level) in merged:
                origin = merged_start(stacks, regions, starts, ys, lines, strips, index, level, merged[index, level])
                places = [origin + (strips[1] - strips[0]) * k for k in range(len(places))]
            for position, (start, key) in enumerate(zip(places, rows[level])):
                device = one(stacks[key][level])
                # a landing drain takes the left strip, clear of the drains that the level above drops past
                # it on the right; in a merged row every other finger is turned, so that neighbours share a strip
                first = device.drain == gate or ((index, level) in merged and position % 2 == 1)
                finger = make_mos(canvas, device, start, y, drain_first=first)
                gates.append(finger.gates[0])
                for column in finger.columns:
                    if column.net == gate:
                        canvas.rect("m1", column.x - WIRE / 2, column.y0, column.x + WIRE / 2, y + 0.69)
                        canvas.square("cont", column.x, y + 0.54, 0.16)
                        landed.append(column.x)
                        continue
                    if column.net not in lines:
                        raise SystemExit(f"{column.net} has no track in the output mirror")
                    line_y, _, metal = lines[column.net]
                    bar = bars.get((column.net, index))
                    joins = bar is not None and bar[0] - 0.6 <= column.x <= bar[1] + 0.6
                    if joins or ((index, level) in merged and column.net == device.source):
                        canvas.rect("m1", column.x - 0.08, min(column.y0, line_y), column.x + 0.08,
                                    max(column.y1, line_y))
                        bar = bars.setdefault((column.net, index), [column.x, column.x, line_y, metal])
                        bar[0], bar[1] = min(bar[0], column.x), max(bar[1], column.x)
                        continue
                    drop(canvas, column, line_y, metal)
                    runs.append((index, column.x, *sorted((column.y0, line_y)), column.net))
                    taps.setdefault(column.net, {}).setdefault(index, set()).add(column.x)
            own = [at for side, net, at in pads if net == gate and side in (index, index + 1)]
            x0 = min([gates[0][0], *(at - 0.15 for at in own), *(at - 0.16 for at in landed)])
            x1 = max([gates[-1][1], *(at + 0.15 for at in own), *(at + 0.16 for at in landed)])
            canvas.rect("poly", x0, y + 0.38, x1, y + 0.70)
            for at in own:
                canvas.square("cont", at, y + 0.54, 0.16)
                canvas.square("m1", at, y + 0.54, 0.30)
    low, high = min(ys) + 0.54 - 0.15, max(ys) + 0.54 + 0.15
    for _, _, at in pads:
        canvas.vwire("m1", at, low, high, 0.30)

    # a merged row's sources and the drains above them meet on a Metal1 bar, which one via takes to the
    # track, since their strips fall on no common pitch
    for (net, index), (x0, x1, y, metal) in bars.items():
        if any(side == index and other != net and x0 - 0.4 < at < x1 + 0.4 and low_y < y + 0.3 and high_y > y - 0.3
               for side, at, low_y, high_y, other in runs):
            raise SystemExit(f"the Metal1 bar of {net} crosses another net's run")
        canvas.rect("m1", x0 - 0.08, y - 0.13, x1 + 0.08, y + 0.13)
        middle = (x0 + x1) / 2
        canvas.via(middle, y, "m1", metal, lower_pad=WIRE, upper_pad=WIRE)
        taps.setdefault(net, {}).setdefault(index, set()).add(middle)

    segments = {}
    for net, (y, form, metal) in lines.items():
        pieces = [(min(xs) - PAD["m2"] / 2, max(xs) + PAD["m2"] / 2) for _, xs in sorted(taps.get(net, {}).items())]
        segments[net] = pieces
        if form == "whole" and pieces:
            canvas.hwire(metal, pieces[0][0], pieces[-1][1], y)
            continue
        for x0, x1 in pieces:
            canvas.hwire(metal, x0, x1, y)
        if form == "joined":
            for (_, x1), (x0, _) in zip(pieces, pieces[1:]):
                left, right = x1 - PAD["m2"] / 2, x0 + PAD["m2"] / 2
                for at in (left, right):
                    canvas.via(at, y, metal, "m3", lower_pad=WIRE, upper_pad=WIRE)
                canvas.hwire("m3", left - END, right + END, y)
    left = min(at for _, _, at in items) if items else starts[0][0]
    right = max(at for _, _, at in items) if items else starts[-1][-1] + 0.81
    return {
        "pads": {(side, net): at for side, net, at in pads},
        "ties": [at for _, item, at in items if item == "tie"],
        "segments": segments, "left": left, "right": right,
        "taps": {net: sorted(x for xs in sides.values() for x in xs) for net, sides in taps.items()},
    }


# the cell

def draw(devices, ports):
    canvas = Canvas(TOP)
    (dac0, dac1, dac2, dac3, dac4, dac5, dac6, dac7, dac_test, vbn_dac, tail_a, tail_b, deg_bias, idac_mon,
     vdd, vss) = ports
    bits = [dac0, dac1, dac2, dac3, dac4, dac5, dac6, dac7]

    groups = unit_groups(devices, vbn_dac)
    grid = assign(groups, COLUMNS)
    switches = {}
    for name, device in devices.items():
        if device.gate in bits and "." in name:
            switches.setdefault(bits.index(device.gate), name.split(".")[0])
    if sorted(switches) != list(range(len(bits))):
        raise SystemExit("every bit needs its own switch stack")
    switch_stacks = {bit: chain(devices, prefix, stack_top(devices, prefix)) for bit, prefix in switches.items()}
    sum_net = switch_stacks[0][0].drain
    unit_nets = {stack[-1].source: bit for bit, stack in switch_stacks.items()}
    by_drain = {group.nets[0]: group for group in groups}
    if set(unit_nets) - set(by_drain):
        raise SystemExit("a bit switch reaches no unit group")

    pmos = [device for device in devices.values() if device.kind == "pmos" and "." not in device.name]
    diode = next(d for d in pmos if d.drain == d.gate == sum_net)
    copy_device = next(d for d in pmos if d.gate == sum_net and d is not diode)
    copy_net = copy_device.drain
    deg_diode = next(d for d in pmos if d.drain == d.gate and d is not diode)
    deg_copy = next(d for d in pmos if d.gate == deg_diode.gate and d is not deg_diode)
    deg_sink = deg_diode.drain
    inverter_n = next((d for d in devices.values() if "." not in d.name and d.kind == "nmos" and d.gate == dac_test
                       and d.source == vss), None)
    inverter_p = next((d for d in pmos if d.gate == dac_test), None)
    if inverter_n is None or inverter_p is None or inverter_p.drain != inverter_n.drain:
        raise SystemExit(f"the select inverter on {dac_test} is missing")
    test_b = inverter_n.drain
    diode_branch, outputs = composites(devices, copy_net, vss)
    tail_switches = {d.drain: d for d in devices.values() if "." not in d.name and d.gate == test_b}
    if sorted(tail_switches) != sorted((tail_a, tail_b)) or any(
            d.kind != "nmos" or d.source not in outputs for d in tail_switches.values()):
        raise SystemExit(f"each tail needs one switch on {test_b} from an output top's drain")
    branch_a, branch_b = (outputs[tail_switches[net].source] for net in (tail_a, tail_b))
    if branch_a is branch_b:
        raise SystemExit("the two tail switches share one output top")
    monitor_switches = {}
    for prefix in sorted({n.split(".")[0] for n, d in devices.items() if "." in n and d.gate == dac_test}):
        stack = chain(devices, prefix, stack_top(devices, prefix))
        if stack[0].drain != idac_mon or stack[-1].source not in outputs:
            raise SystemExit(f"{prefix} does not join an output top's drain to {idac_mon}")
        monitor_switches[stack[-1].source] = stack
    if sorted(monitor_switches) != sorted(outputs):
        raise SystemExit(f"each output top needs its own switch stack on {dac_test} to {idac_mon}")

    mirror_devices = [d for branch in (diode_branch, branch_a, branch_b) for d in (*branch.bottom, *branch.top)]
    placed = {d.name for g in groups for d in g.levels} | {d.name for s in switch_stacks.values() for d in s}
    placed |= {d.name for d in pmos} | {inverter_n.name} | {d.name for d in mirror_devices}
    placed |= {d.name for d in tail_switches.values()}
    placed |= {d.name for stack in monitor_switches.values() for d in stack}
    if unplaced := sorted(set(devices) - placed):
        raise SystemExit(", ".join(unplaced) + " has no place in the floor plan")

    # the array, its nets on Metal4 lines between the rows
    vias, boundaries, right, vss_low, vss_high = draw_array(canvas, groups, grid, vbn_dac, vss)
    lines, free = {}, list(range(len(boundaries)))
    drains = {}
    for bit in range(len(bits)):
        group = by_drain[switch_stacks[bit][-1].source]
        drains[group.name] = 1 + SWITCH_PITCH * bit
    # the replica sinks in the last row reach the mirror tops above the array directly
    late = [group for group in groups if group.name not in drains and group.count > 1]
    edge = [group for group in groups if group.name not in drains and group.count == 1]
    for offset, group in enumerate(late):
        drains[group.name] = len(boundaries) - 2 - 4 * offset
    if len(set(drains.values())) != len(drains):
        raise SystemExit("two drain lines of the array fall on one row boundary")
    for name, boundary in drains.items():
        lines[name, 0] = boundaries[boundary]
        free.remove(boundary)
    for group in groups:
        if group.count > 1:
            for level in range(1, len(group.levels)):
                lines[group.name, level] = boundaries[free.pop(0)]
    if {group.nets[0] for group in edge} != {tail_a, tail_b}:
        raise SystemExit("the single units of the array must be the tails' replica sinks")
    switch_x = right + 1.2
    column_x = switch_x + 4.0
    ends = buses(canvas, groups, vias, lines, switch_x + 0.15)

    # bit switches beside the array, each on its unit line
    sum_x = None
    for bit, stack in switch_stacks.items():
        y = lines[by_drain[stack[-1].source].name, 0] - 0.15
        parts, _ = series(canvas, reversed(stack), switch_x, y)
        widen_inner(canvas, parts)
        x0 = parts[0].gates[0][0]
        x1 = parts[-1].gates[0][1]
        canvas.rect("poly", x0, y + 0.38, x1, y + 0.80)
        middle = sum(parts[len(parts) // 2].gates[0]) / 2
        canvas.square("cont", middle, y + 0.65, 0.16)
        canvas.via(middle, y + 0.65, "m1", "m2")
        canvas.pin(bits[bit], "m2", db.DBox(middle - 0.13, y + 0.52, middle + 0.13, y + 0.78))
        canvas.via(parts[0].columns[0].x, y + 0.15, "m1", "m4", upper_pad=WIRE)
        sum_x = parts[-1].columns[1].x
        canvas.via(sum_x, y + 0.15, "m1", "m2", upper_pad=WIRE)
    sum_low = min(lines[by_drain[s[-1].source].name, 0] for s in switch_stacks.values())

    # pmos mirrors, diode and copy ABBA, in one well above the switches
    row_y = max(lines[by_drain[s[-1].source].name, 0] for s in switch_stacks.values()) + 3.0
    mirror_row = build_row(canvas, centroid(copy_device, diode), column_x, row_y, vdd)
    degeneration_row = build_row(canvas, centroid(deg_copy, deg_diode), mirror_row[-1].right + 3.0, row_y, vdd)
    rows = mirror_row + degeneration_row
    top = max(finger.top for finger in rows)
    tracks = {sum_net: top + 0.45, copy_net: top + 0.95, deg_sink: top + 1.45, deg_bias: top + 1.95}
    ntap_y = row_y - 0.6
    for fingers, gate_net in ((mirror_row, sum_net), (degeneration_row, deg_sink)):
        hold_y = gate_middle(fingers)[0]
        row_gates(canvas, fingers, {gate_net: hold_y})
        for finger in fingers:
            if not finger.dummy:
                stub(canvas, finger.columns[0], ntap_y, via=False)
        tie_dummy(canvas, fingers[0], "left", ntap_y)
        tie_dummy(canvas, fingers[-1], "right", ntap_y)
        centre = row_centre(fingers)
        land(canvas, centre, hold_y, "m1", tracks[gate_net], "m2")
    row_tracks(canvas, mirror_row, {sum_net: tracks[sum_net], copy_net: tracks[copy_net]},
               {sum_net: (sum_x - END, None)})
    deg_land = degeneration_row[0].left - 1.5
    row_tracks(canvas, degeneration_row, {deg_sink: tracks[deg_sink], deg_bias: tracks[deg_bias]},
               {deg_sink: (deg_land - END, None)})
    canvas.vwire("m2", sum_x, sum_low - END, tracks[sum_net] + END)
    canvas.rect("psd", rows[0].left - 0.3, row_y - 0.18, rows[-1].right + 0.3, top + 0.18)
    ntap(canvas, rows[0].left - 0.8, rows[-1].right + 0.8, ntap_y)
    # long fingers reach past the 20 um of LU.a from the lower tie, so a second tie runs above the tracks
    upper_tie_y = tracks[deg_bias] + 0.65
    ntap(canvas, rows[0].left - 0.8, rows[-1].right + 0.8, upper_tie_y)
    canvas.rect("nwell", rows[0].left - 1.1, ntap_y - 0.4, rows[-1].right + 1.1, upper_tie_y + 0.6)
    canvas.pin(vdd, "m1", db.DBox(rows[0].left - 0.8, ntap_y - 0.15, rows[0].left - 0.4, ntap_y + 0.15))
    pin_x = degeneration_row[-2].columns[1].x
    canvas.pin(deg_bias, "m2", db.DBox(pin_x - WIRE / 2, tracks[deg_bias] - WIRE / 2,
                                       pin_x + WIRE / 2, tracks[deg_bias] + WIRE / 2))
    canvas.hwire("m4", switch_x, deg_land + END, ends[deg_sink])
    land(canvas, deg_land, ends[deg_sink], "m4", tracks[deg_sink], "m2")
    column_right = rows[-1].right + 1.1

    # mirror tops above the array: the output tops in the middle, over the replica sinks' drains, and the diode's
    # top in halves on either side, all on the copy line
    replica_a, replica_b = (next(group for group in edge if group.nets[0] == net) for net in (tail_a, tail_b))
    (bus_a, (drain_a,)), = vias[replica_a.name, 0].items()
    (bus_b, (drain_b,)), = vias[replica_b.name, 0].items()
    top_a, top_b = branch_a.drain, branch_b.drain
    tops = {"diode": diode_branch.top, "a": branch_a.top, "b": branch_b.top}
    units = {key: counts(stack, stack[0].name.split(".")[0]) for key, stack in tops.items()}
    if units["a"] != units["b"]:
        raise SystemExit("the two output tops need one count, so that each drain level fills half the middle")
    levels = len(tops["a"])
    output_half = interleave({"a": units["a"] // 2, "b": units["b"] // 2})
    diode_half = ["diode"] * (units["diode"] // 2)
    near, far = ("a", "b") if bus_a < bus_b else ("b", "a")
    above_drains = [far] * (units[far] // 2) + [near] * (units[near] // 2)
    # the drain level keeps each top's drains together, in one diffusion next to its tail switch, with the
    # same stack's next level above it; the levels above those are in common centroid
    regions = [
        (copy_net, [diode_half] * levels),
        (copy_net, [[near] * units[near], above_drains] + [output_half] * (levels - 2)),
        (copy_net, [[far] * units[far], above_drains] + [output_half[::-1]] * (levels - 2)),
        (copy_net, [diode_half] * levels),
    ]
    edges = [["tie", ("pad", copy_net)], [], [("pad", copy_net)], [], [("pad", copy_net), "tie"]]
    _, items = block_positions(regions, edges, 0.0)
    middle = (bus_a + bus_b) / 2
    tops_x = middle - next(at for side, item, at in items if side == 2)

    # from the array's top vss line up: the idac_mon, dac_test and test_b lines, the switch row and the tops'
    # drain tracks; a line over the row would run beside those tracks and load the tops
    switch = one(tail_switches[tail_a])
    monitor_y = vss_high + 0.5
    select_y = monitor_y + TRACK_PITCH
    test_y = select_y + TRACK_PITCH
    switch_y = test_y + 0.35
    ys = [vss_high + TOPS_RISE + LEVEL_PITCH * level for level in range(levels)]
    drain_y = ys[0] - 0.55
    if drain_y - switch_y - switch.w < 0.35:
        raise SystemExit("the test steering does not fit under the mirror tops")
    last = ys[-1]
    slots = {"a": 0, "b": 1, "diode": 2}
    lines = {net: (drain_y, "pieces", "m2") for net in (top_a, top_b)}
    for key, stack in tops.items():
        for level, device in enumerate(stack[:-1]):
            lines[device.source] = (ys[level + 1] - 0.55 - 0.5 * slots[key], "joined" if key == "diode" else
                                    "whole", "m2")

    # over the last row the inner nodes and then the copy line, on Metal2 to Metal4 in turn, so that no two
    # long lines of one metal run side by side
    inner_nets = [branch_a.inner, diode_branch.inner, branch_b.inner]
    over = [*inner_nets, copy_net]
    above = {net: (last + 1.05 + 0.6 * index, ("m2", "m3", "m4")[index % 3]) for index, net in enumerate(over)}
    lines.update({net: (above[net][0], "whole", above[net][1]) for net in inner_nets})
    upper = draw_block(canvas, tops, regions, edges, tops_x, ys, lines, merged={(1, 0): "right", (2, 0): "left"})
    strip_y = above[over[-1]][0] + 0.6

    # ties at both ends and along the top
    left_tie, right_tie = upper["ties"]
    for tie in (left_tie, right_tie):
        # the column stops short of the strip's contacts, and its diffusion alone runs on to join the strip
        ptap_column(canvas, tie, ys[0] - 0.8, strip_y - 0.25)
        canvas.rect("activ", tie - 0.15, strip_y - 0.3, tie + 0.15, strip_y)
        canvas.rect("psd", tie - 0.25, strip_y - 0.3, tie + 0.25, strip_y)
        canvas.vwire("m1", tie, strip_y - 0.3, strip_y, 0.30)
        canvas.vwire("m1", tie, vss_high, ys[0] - 0.8, 0.30)
    ptap(canvas, left_tie - 0.15, right_tie + 0.15, strip_y)
    spines = {}
    for (_, net), at in upper["pads"].items():
        y, metal = above[net]
        canvas.vwire("m1", at, last + 0.54, y + 0.15, 0.30)
        canvas.via(at, y, "m1", metal, upper_pad=WIRE)
        spines.setdefault(net, []).append(at)

    # test steering under the tops' drain level: the tail switches with their drains right on the replica
    # buses, and outside them the monitor switches, which share each top's strip
    cell = mos_cell(canvas, switch, switch.w)
    active = active_box(cell, canvas)
    offsets = [(box.left + box.right) / 2 - active.left for box in shapes(cell, canvas, "m1")]
    (left_bus, left_tail), (right_bus, right_tail) = sorted(((bus_a, tail_a), (bus_b, tail_b)))
    left_switch = make_mos(canvas, one(tail_switches[left_tail]), left_bus - offsets[1], switch_y)
    right_switch = make_mos(canvas, one(tail_switches[right_tail]), right_bus - offsets[0], switch_y,
                            drain_first=True)
    if right_switch.left - left_switch.right < 0.3:
        raise SystemExit("the replica buses are too close for a tail switch over each")
    sample = one(monitor_switches[top_a][0])
    cell = mos_cell(canvas, sample, sample.w)
    strips = [(box.left + box.right) / 2 for box in shapes(cell, canvas, "m1")]
    length = active_box(cell, canvas).width() + (strips[1] - strips[0]) * (len(monitor_switches[top_a]) - 1)
    left_stack = monitor_switches[tail_switches[left_tail].source]
    right_stack = monitor_switches[tail_switches[right_tail].source]
    left_parts, _ = series(canvas, left_stack, left_switch.left - 0.3 - length, switch_y, drain_first=True)
    right_parts, _ = series(canvas, right_stack[::-1], right_switch.right + 0.3, switch_y)
    for parts in (left_parts, right_parts):
        widen_inner(canvas, parts)

    # tails: each replica bus up to its switch's drain
    strap = switch_y + switch.w / 2
    for net, bus, drain in ((tail_a, bus_a, drain_a), (tail_b, bus_b, drain_b)):
        canvas.vwire("m3", bus, drain - END, strap + END)
        # the Metal2 pad lies flat, 0.56 um long for M2.d, to keep clear of the test_b line under it, and
        # reaches away from the other tail
        outward = 1 if bus == right_bus else -1
        canvas.square("via1", bus, strap, VIA_SIZE["via1"])
        canvas.square("m1", bus, strap, PAD["m1"])
        canvas.hwire("m2", bus - outward * 0.16, bus + outward * 0.40, strap)
        canvas.via(bus, strap, "m2", "m3", lower_pad=WIRE, upper_pad=WIRE)
        canvas.pin(net, "m3", db.DBox(bus - WIRE / 2, strap - WIRE / 2, bus + WIRE / 2, strap + WIRE / 2))

    # tops: the two switches' shared strips joined, and up on Metal1 into the nearest drain's drop from the
    # track, since a via of their own would fall too near that drop's
    for switch_column, stack_column in ((left_switch.columns[0], left_parts[-1].columns[1]),
                                        (right_switch.columns[1], right_parts[0].columns[0])):
        left_column, right_column = sorted((stack_column, switch_column), key=lambda column: column.x)
        bridge(canvas, left_column, right_column)
        at = min(upper["taps"][switch_column.net], key=lambda x: abs(x - switch_column.x))
        if not left_column.x <= at <= right_column.x:
            raise SystemExit(f"no drain of {switch_column.net} drops over its switches' shared strips")
        canvas.rect("m1", min(at, switch_column.x) - 0.08, switch_column.y0, max(at, switch_column.x) + 0.08,
                    switch_column.y1)
        canvas.rect("m1", at - 0.08, switch_column.y0, at + 0.08, drain_y)

    # gates under the row: the tail switches on one poly bar, its contact under the right one's top strip, so
    # that the test_b line crosses no tail, and each monitor stack on a bar of its own
    for part in (left_switch, right_switch):
        (x0, x1), = part.gates
        canvas.rect("poly", x0, test_y, x1, part.bottom)
    test_x = right_switch.columns[1].x
    canvas.rect("poly", left_switch.gates[0][0], test_y - 0.15, test_x + 0.15, test_y + 0.15)
    canvas.square("cont", test_x, test_y, CONT)
    canvas.square("m1", test_x, test_y, 0.30)
    canvas.via(test_x, test_y, "m1", "m2", upper_pad=WIRE)
    select_pads = []
    for parts in (left_parts, right_parts):
        for part in parts:
            (x0, x1), = part.gates
            canvas.rect("poly", x0, select_y, x1, part.bottom)
        canvas.rect("poly", parts[0].gates[0][0], select_y - 0.15, parts[-1].gates[0][1], select_y + 0.15)
        at = sum(parts[len(parts) // 2].gates[0]) / 2
        canvas.square("cont", at, select_y, CONT)
        canvas.square("m1", at, select_y, 0.30)
        select_pads.append(at)

    # idac_mon from both stacks' outer strips to a riser outside the left tie, and up to its pin
    rise = left_tie - 0.6
    pin_y = above[over[-1]][0]
    outer = [left_parts[0].columns[0], right_parts[-1].columns[1]]
    for column in outer:
        canvas.rect("m1", column.x - 0.08, monitor_y, column.x + 0.08, column.y1)
        canvas.via(column.x, monitor_y, "m1", "m2", upper_pad=WIRE)
    canvas.hwire("m2", rise - END, outer[-1].x + END, monitor_y)
    canvas.vwire("m1", rise, monitor_y - 0.15, pin_y + 0.15, 0.16)
    for y in (monitor_y, pin_y):
        canvas.rect("m1", rise - WIRE / 2, y - 0.15, rise + WIRE / 2, y + 0.15)
        canvas.via(rise, y, "m1", "m2", lower_pad=WIRE, upper_pad=WIRE)
    canvas.hwire("m2", rise - 0.6, rise + END, pin_y)
    canvas.pin(idac_mon, "m2", db.DBox(rise - WIRE / 2, pin_y - WIRE / 2, rise + WIRE / 2, pin_y + WIRE / 2))

    # select inverter right of the tops, its gates on the dac_test line and its output on the test_b line
    steer_x = right_tie + 2.0
    inverter_y = select_y + 0.45
    inverter_nmos = make_mos(canvas, one(inverter_n), steer_x, inverter_y)
    well_left = inverter_nmos.right + 0.41
    inverter_pmos = make_mos(canvas, one(inverter_p), well_left + 0.31, inverter_y, drain_first=True)
    out_x, out_y = bridge(canvas, inverter_nmos.columns[-1], inverter_pmos.columns[0])
    canvas.rect("psd", inverter_pmos.left - 0.18, inverter_y - 0.3, inverter_pmos.right + 0.18,
                inverter_pmos.top + 0.3)
    for part in (inverter_nmos, inverter_pmos):
        x0, x1 = gate_pad(canvas, part, "bottom", select_y)
        select_pads.append((x0 + x1) / 2)
    for x in select_pads:
        canvas.via(x, select_y, "m1", "m2", upper_pad=WIRE)
    canvas.hwire("m2", min(select_pads) - END, max(select_pads) + END, select_y)
    canvas.via(out_x, out_y, "m1", "m2", upper_pad=WIRE)
    canvas.vwire("m2", out_x, min(out_y, test_y) - END, max(out_y, test_y) + END)
    canvas.hwire("m2", test_x - END, out_x + END, test_y)
    # the pin sits on the far gate pad, where the macro's via stack keeps clear of the test_b line
    pad_x = select_pads[-1]
    canvas.pin(dac_test, "m2", db.DBox(pad_x - WIRE / 2, select_y - WIRE / 2, pad_x + WIRE / 2, select_y + WIRE / 2))

    # the inverter's ties above it, the substrate's down to the array's vss line
    tie_y = inverter_y + 1.3
    tie_left = steer_x - 0.9
    ptap(canvas, tie_left, inverter_nmos.right + 0.1, tie_y)
    run_column(canvas, inverter_nmos.columns[0], tie_y)
    canvas.vwire("m1", tie_left + 0.15, vss_high, tie_y, 0.30)
    ntap(canvas, inverter_pmos.left - 0.05, inverter_pmos.right + 0.05, tie_y)
    run_column(canvas, inverter_pmos.columns[-1], tie_y)
    canvas.rect("nwell", well_left, inverter_y - 0.5, inverter_pmos.right + 0.31, tie_y + 0.45)
    vdd_x = rows[0].left - 0.4
    canvas.hwire("m1", inverter_pmos.right, vdd_x + 0.15, tie_y, 0.30)
    land(canvas, vdd_x, tie_y, "m1", ntap_y, "m1")

    # mirror bottoms on the right, their top row level with the tops' last one, so that the inner nodes
    # run straight across
    bottoms = {"diode": diode_branch.bottom, "a": branch_a.bottom, "b": branch_b.bottom}
    half = interleave({key: counts(stack, stack[0].name.split(".")[0]) // 2 for key, stack in bottoms.items()})
    depth = len(bottoms["a"])
    mirror_x = column_right + 2.0
    bottom_ys = [last - LEVEL_PITCH * level for level in range(depth)]
    vss_track = bottom_ys[-1] - 0.55
    lines = {net: (above[net][0], "whole", above[net][1]) for net in inner_nets}
    lines[vss] = (vss_track, "whole", "m2")
    for index, (key, stack) in enumerate(bottoms.items()):
        for level, device in enumerate(stack[:-1]):
            lines[device.source] = (bottom_ys[level] - 0.55 - 0.5 * index, "whole", "m2")
    lower = draw_block(canvas, bottoms, [(copy_net, [half] * depth), (copy_net, [half[::-1]] * depth)],
                       [["tie", ("pad", copy_net)], ["tie"], [("pad", copy_net), "tie"]],
                       mirror_x, bottom_ys, lines)
    for tie in lower["ties"]:
        ptap_column(canvas, tie, vss_track - 1.0, above[inner_nets[-1]][0])
        canvas.via(tie, vss_track, "m1", "m2", lower_pad=0.30, upper_pad=WIRE)
    canvas.hwire("m2", lower["left"] - END, lower["right"] + END, vss_track)
    canvas.hwire("m1", right - COLUMN_GAP / 2, lower["left"] + 0.15, vss_low, 0.30)
    canvas.vwire("m1", lower["left"], vss_low, vss_track - 1.0, 0.30)
    copy_left, copy_right = lower["pads"][0, copy_net], lower["pads"][2, copy_net]
    join_y = bottom_ys[-1] + 0.54
    for at in (copy_left, copy_right):
        canvas.via(at, join_y, "m1", "m3", upper_pad=WIRE)
    canvas.hwire("m3", copy_left - END, copy_right + END, join_y)
    copy_y, copy_metal = above[copy_net]
    canvas.vwire("m1", copy_left, last + 0.54, copy_y + 0.15, 0.30)
    canvas.via(copy_left, copy_y, "m1", copy_metal, upper_pad=WIRE)
    spines[copy_net].append(copy_left)
    for net in inner_nets:
        y, metal = above[net]
        canvas.hwire(metal, upper["segments"][net][-1][1] - END, lower["segments"][net][0][0] + END, y)
    canvas.hwire("m2", mirror_row[0].left, copy_left + END, tracks[copy_net])
    canvas.via(copy_left, tracks[copy_net], "m1", "m2", upper_pad=WIRE)
    for net, xs in spines.items():
        y, metal = above[net]
        canvas.hwire(metal, min(xs) - END, max(xs) + END, y)

    canvas.write_pins(ports)
    return canvas

if __name__ == "__main__":
    main(TOP, SCHEMATICS, OUTPUT, draw, paths=True)
