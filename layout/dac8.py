import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

from drawing import (  # noqa: E402
    UNIT_GAP, WIRE, Canvas, active_box, bridge, build_row, centroid, contacts, gate_middle, gate_pad, interleave, land,
    make_mos, mos_cell, ntap, ptap, ptap_column, row_centre, row_gates, row_tracks, run_column, shapes, stub,
    tie_dummy, main,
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
TOP_PITCH = 1.0      # output mirror tracks above its first level
SWITCH_PITCH = 3     # bit switches, in rows of the array
TAIL_RISE = 0.9      # from the array's top vss line to the tails' Metal4 run
STEER_RISE = 1.5     # from the tails' run to the steering row
OUT_RISE = 1.2       # from the steering row's ties to the first output line
OUT_APART = 8.5      # between the two output lines, beyond Magic's coupling halo
END = 0.15           # a wire runs this far past the via at its end, for the endcap rules


def chain(devices, prefix, top_net):
    """The devices of a series stack from the top net down."""
    members = {name: device for name, device in devices.items() if name.split(".")[0] == prefix}
    ordered, net = [], top_net
    while members:
        found = [name for name, device in members.items() if device.drain == net]
        if len(found) != 1:
            raise SystemExit(f"{prefix} is no single series stack below {top_net}")
        device = members.pop(found[0])
        ordered.append(device)
        net = device.source
    return ordered


def stack_top(devices, prefix):
    members = [device for name, device in devices.items() if name.split(".")[0] == prefix]
    heads = {device.drain for device in members} - {device.source for device in members}
    if len(heads) != 1:
        raise SystemExit(f"{prefix} has no single top net")
    return heads.pop()


def one(device):
    return dataclasses.replace(device, m=1)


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
    # the last column's top and take the first and last bus slots there, far apart
    taps = {group.name: levels if group.count > 1 else 1 for group in groups}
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

def draw_mirror(canvas, stacks, x, y_bottom):
    """Each level of the three stacks in one row, left and right halves mirrored, with tracks between."""
    levels = len(stacks[0][1])
    if any(len(levels_of) != levels for _, levels_of in stacks):
        raise SystemExit("the output mirror's stacks differ in length")
    counts = {}
    for key, levels_of in stacks:
        per_level = {device.m for device in levels_of}
        if len(per_level) != 1 or per_level.pop() % 2:
            raise SystemExit(f"{key}: an output stack needs one even count on every level")
        counts[key] = levels_of[0].m // 2
    half = interleave(counts)
    pattern = half + half[::-1]
    by_key = dict(stacks)

    tie_left = x
    copy_left = x + 0.7
    first = x + 1.2
    half_width = FINGER_PITCH * (len(half) - 1) + 0.81
    tie_middle = first + half_width + 0.75
    second = tie_middle + 0.75
    copy_right = second + half_width + 0.5
    tie_right = second + half_width + 1.2
    starts = [first + FINGER_PITCH * index for index in range(len(half))]
    starts += [second + FINGER_PITCH * index for index in range(len(half))]

    ys = [y_bottom + 1.2 + LEVEL_PITCH * (levels - 1 - level) for level in range(levels)]
    # the diode's top drains land on their own gate bar, so the outputs' tracks run above it alone;
    # the outputs sit on different metals, since their coupling would bypass the degeneration
    top_net = stacks[0][0]
    top_tracks = {stacks[1][0]: ys[0] + 1.0, stacks[2][0]: ys[0] + 1.0 + TOP_PITCH}
    top_metals = {stacks[1][0]: "m2", stacks[2][0]: "m4"}
    vss_track = ys[-1] - 0.55
    for level, y in enumerate(ys):
        below = {key: y - 0.55 - 0.5 * index for index, (key, _) in enumerate(stacks)}
        above = top_tracks if level == 0 else {key: ys[level - 1] - 0.55 - 0.5 * index
                                               for index, (key, _) in enumerate(stacks)}
        for half_start, half_end, pad_x in ((0, len(half), copy_left), (len(half), len(pattern), copy_right)):
            gates = []
            for index in range(half_start, half_end):
                key = pattern[index]
                finger = make_mos(canvas, one(by_key[key][level]), starts[index], y)
                stub(canvas, finger.columns[0], vss_track if level == levels - 1 else below[key])
                drain = finger.columns[1]
                if level == 0 and key == top_net:
                    stub(canvas, drain, y + 0.69, via=False)
                    canvas.square("cont", drain.x, y + 0.54, 0.16)
                elif level == 0 and top_metals[key] != "m2":
                    canvas.rect("m1", drain.x - WIRE / 2, drain.y0, drain.x + WIRE / 2, above[key] + 0.15)
                    canvas.via(drain.x, above[key], "m1", top_metals[key], lower_pad=WIRE, upper_pad=WIRE)
                else:
                    stub(canvas, drain, above[key])
                gates.append(finger.gates[0])
                last_drain = drain.x
            x0 = min(pad_x - 0.15, gates[0][0])
            x1 = max(pad_x + 0.15, gates[-1][1], last_drain + 0.16)
            canvas.rect("poly", x0, y + 0.38, x1, y + 0.70)
            canvas.square("cont", pad_x, y + 0.54, 0.16)
            canvas.square("m1", pad_x, y + 0.54, 0.30)
        for index, (key, _) in enumerate(stacks):
            if level < levels - 1:
                canvas.hwire("m2", starts[0], starts[-1] + 0.81, below[key])

    # gate lines at both ends, joined below the lowest level, away from the outputs
    low = ys[-1] + 0.54 - 0.15
    for key, y in top_tracks.items():
        canvas.hwire(top_metals[key], starts[0] - 0.2, starts[-1] + 0.81, y)
    for pad_x in (copy_left, copy_right):
        canvas.vwire("m1", pad_x, low, ys[0] + 0.54 + 0.15, 0.30)
        canvas.via(pad_x, low + 0.15, "m1", "m3", upper_pad=WIRE)
    canvas.hwire("m3", copy_left - END, copy_right + END, low + 0.15)
    for tie in (tie_left, tie_middle, tie_right):
        ptap_column(canvas, tie, vss_track - 1.0, top_tracks[stacks[-1][0]])
        canvas.via(tie, vss_track, "m1", "m2", lower_pad=0.30, upper_pad=WIRE)
    canvas.hwire("m2", tie_left - END, tie_right + END, vss_track)
    return {
        "tracks": dict(top_tracks), "metals": top_metals,
        "copy": copy_left, "left": tie_left, "right": tie_right, "vss_y": vss_track - 1.0,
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
    mirror_prefixes = sorted({n.split(".")[0] for n, d in devices.items() if d.gate == copy_net and "." in n})
    steering = {d.name: d for d in devices.values() if "." not in d.name and d.kind == "nmos"}
    inverter_n = next(d for d in steering.values() if d.gate == dac_test and d.source == vss)
    inverter_p = next(d for d in pmos if d.gate == dac_test)
    test_b = inverter_n.drain
    steer = {(d.gate, d.drain, d.source): d for d in steering.values() if d is not inverter_n}

    placed = {d.name for g in groups for d in g.levels} | {d.name for s in switch_stacks.values() for d in s}
    placed |= {d.name for d in pmos} | set(steering)
    placed |= {n for n in devices if n.split(".")[0] in mirror_prefixes}
    if unplaced := sorted(set(devices) - placed):
        raise SystemExit(", ".join(unplaced) + " has no place in the floor plan")

    # the array, its nets on Metal4 lines between the rows
    vias, boundaries, right, vss_low, vss_high = draw_array(canvas, groups, grid, vbn_dac, vss)
    lines, free = {}, list(range(len(boundaries)))
    drains = {}
    for bit in range(len(bits)):
        group = by_drain[switch_stacks[bit][-1].source]
        drains[group.name] = 1 + SWITCH_PITCH * bit
    # the replica sinks in the last row reach the steering row above the array directly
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
        cursor, parts = switch_x, []
        for device in reversed(stack):
            parts.append(make_mos(canvas, one(device), cursor, y))
            cursor = parts[-1].columns[1].x - (parts[-1].columns[0].x - parts[-1].left)
        # the inner diffusion columns are too small for M1.d on their own
        for part in parts[1:]:
            column = part.columns[0]
            canvas.rect("m1", column.x - 0.15, column.y0 - 0.02, column.x + 0.15, column.y1 + 0.02)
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

    # output mirror on the right, its gates on the copy line
    stacks = []
    outputs = [d for n, d in devices.items() if n.split(".")[0] in mirror_prefixes]
    heads = sorted({d.drain for d in outputs} - {d.source for d in outputs}, key=lambda net: (net != copy_net, net))
    for head in heads:
        levels, net = [], head
        while net != vss:
            found = [d for d in outputs if d.drain == net]
            if len(found) != 1:
                raise SystemExit(f"the output stack from {head} is no single series chain")
            levels.append(found[0])
            net = found[0].source
        stacks.append((head, levels))
    if [head for head, _ in stacks] != [copy_net, *sorted(heads[1:])] or len(stacks) != 3:
        raise SystemExit("the output mirror needs a diode stack and two output stacks")
    mirror_x = column_right + 2.0
    mirror = draw_mirror(canvas, stacks, mirror_x, vss_low)
    canvas.hwire("m2", mirror_row[0].left, mirror["copy"] + END, tracks[copy_net])
    canvas.via(mirror["copy"], tracks[copy_net], "m1", "m2", upper_pad=WIRE)
    canvas.hwire("m1", right - COLUMN_GAP / 2, mirror["left"], vss_low, 0.30)

    # test steering and its inverter in one row above the array, between the replica sinks' drains
    replica_a, replica_b = (next(group for group in edge if group.nets[0] == net) for net in (tail_a, tail_b))
    (bus_a, (drain_a,)), = vias[replica_a.name, 0].items()
    (bus_b, (drain_b,)), = vias[replica_b.name, 0].items()
    tail_y = vss_high + TAIL_RISE
    steer_y = tail_y + STEER_RISE
    steer_x = bus_a - 0.85
    out_a, out_b = stacks[1][0], stacks[2][0]
    chain_devices = [steer[test_b, tail_a, out_a], steer[dac_test, idac_mon, out_a],
                     steer[dac_test, idac_mon, out_b], steer[test_b, tail_b, out_b]]
    cursor, steering_parts = steer_x, []
    for index, device in enumerate(chain_devices):
        part = make_mos(canvas, one(device), cursor, steer_y, drain_first=index in (0, 2))
        steering_parts.append(part)
        cursor = part.right + UNIT_GAP
    joins = [bridge(canvas, steering_parts[i].columns[-1], steering_parts[i + 1].columns[0]) for i in range(3)]
    inverter_nmos = make_mos(canvas, one(inverter_n), cursor + 0.7, steer_y)
    well_left = inverter_nmos.right + 0.41
    inverter_pmos = make_mos(canvas, one(inverter_p), well_left + 0.31, steer_y, drain_first=True)
    out_x, out_y = bridge(canvas, inverter_nmos.columns[-1], inverter_pmos.columns[0])
    canvas.rect("psd", inverter_pmos.left - 0.18, steer_y - 0.3, inverter_pmos.right + 0.18, inverter_pmos.top + 0.3)

    high, low = steer_y + 0.75, steer_y - 0.45
    top_pads, bottom_pads = [], []
    for part in steering_parts:
        if part.gate_net == test_b:
            x0, x1 = gate_pad(canvas, part, "top", high)
            top_pads.append((x0 + x1) / 2)
        else:
            x0, x1 = gate_pad(canvas, part, "bottom", low)
            bottom_pads.append((x0 + x1) / 2)
    for part in (inverter_nmos, inverter_pmos):
        x0, x1 = gate_pad(canvas, part, "bottom", low)
        bottom_pads.append((x0 + x1) / 2)
    for xs, y in ((top_pads, high), (bottom_pads, low)):
        for x in xs:
            canvas.via(x, y, "m1", "m2", upper_pad=WIRE)
        canvas.hwire("m2", min(xs) - END, max(xs) + END, y)
    canvas.via(out_x, out_y, "m1", "m2", upper_pad=WIRE)
    canvas.vwire("m2", out_x, out_y - END, high + END)
    canvas.hwire("m2", max(top_pads), out_x + END, high)
    canvas.pin(dac_test, "m2", db.DBox(min(bottom_pads) - WIRE / 2, low - WIRE / 2, min(bottom_pads) + 0.3, low + WIRE / 2))
    canvas.via(joins[1][0], joins[1][1], "m1", "m2")
    canvas.pin(idac_mon, "m2", db.DBox(joins[1][0] - WIRE / 2, joins[1][1] - WIRE / 2,
                                       joins[1][0] + WIRE / 2, joins[1][1] + WIRE / 2))

    # ties of the steering row: substrate above it, down to the array's vss line, well tie for the inverter's pmos
    tie_y = steer_y + 1.3
    tie_left = steer_x - 1.2
    ptap(canvas, tie_left, inverter_nmos.right + 0.1, tie_y)
    run_column(canvas, inverter_nmos.columns[0], tie_y)
    canvas.vwire("m1", tie_left + 0.15, vss_high, tie_y, 0.30)
    ntap(canvas, inverter_pmos.left - 0.05, inverter_pmos.right + 0.05, tie_y)
    run_column(canvas, inverter_pmos.columns[-1], tie_y)
    canvas.rect("nwell", well_left, steer_y - 0.5, inverter_pmos.right + 0.31, tie_y + 0.45)

    # tails from the replica sinks up to the steering row
    for bus, drain, (x, y) in ((bus_a, drain_a, (steering_parts[0].columns[0].x, steer_y + 0.15)),
                               (bus_b, drain_b, (steering_parts[3].columns[-1].x, steer_y + 0.15))):
        canvas.vwire("m3", bus, drain - END, tail_y + END)
        canvas.via(bus, tail_y, "m3", "m4", lower_pad=WIRE, upper_pad=WIRE)
        canvas.hwire("m4", min(bus, x) - END, max(bus, x) + END, tail_y)
        land(canvas, x, tail_y, "m4", y, "m1")
    for net, bus in ((tail_a, bus_a), (tail_b, bus_b)):
        canvas.pin(net, "m4", db.DBox(bus - WIRE / 2, tail_y - WIRE / 2, bus + WIRE / 2, tail_y + WIRE / 2))

    # output lines east to the mirror's top tracks, far apart; vdd between them
    out_low = tie_y + OUT_RISE
    heights = {out_a: out_low, out_b: out_low + OUT_APART}
    for index, ((net, _), (x, y)) in enumerate(zip(stacks[1:], (joins[0], joins[2]))):
        line_y, track_y = heights[net], mirror["tracks"][net]
        drop = mirror["left"] + 1.5 + 4.0 * index
        land(canvas, x, y, "m1", line_y, "m4")
        canvas.hwire("m4", x - END, drop + END, line_y)
        metal = mirror["metals"][net]
        land(canvas, drop, line_y, "m4", track_y, metal)
        canvas.hwire(metal, mirror["left"] + 1.0, drop + END, track_y)
    vdd_y = out_low + OUT_APART / 2
    vdd_x = inverter_pmos.columns[-1].x + 0.6
    vdd_drop = rows[-1].right + 0.5
    canvas.hwire("m1", inverter_pmos.columns[-1].x, vdd_x + 0.15, tie_y, 0.30)
    land(canvas, vdd_x, tie_y, "m1", vdd_y, "m2")
    canvas.hwire("m2", vdd_x - END, vdd_drop + END, vdd_y)
    land(canvas, vdd_drop, vdd_y, "m2", ntap_y, "m1")

    canvas.write_pins(ports)
    return canvas


if __name__ == "__main__":
    main(TOP, SCHEMATICS, OUTPUT, draw, paths=True)
