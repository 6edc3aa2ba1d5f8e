import argparse
import atexit
import dataclasses
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# the kit's PCell library writes and then deletes one fixed file in the temporary folder as it loads, so two
# drawings started together race on it; each process loads it from a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="pycell-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "mim": (36, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0),
}
PIN, LABEL = 2, 25
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# via size, and the pad that each metal needs around a via of the level below or above
VIA_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
PAD = {"m1": 0.30, "m2": 0.38, "m3": 0.38, "m4": 0.38, "m5": 0.62, "tm1": 1.64}

WIRE = 0.26
TRACK_PITCH = 0.50
UNIT_GAP = 0.30      # between neighbouring upright PCells
FINGER_GAP = 0.90    # between turned fingers, room for one gate pad
SIDE_PAD = 0.33      # from a turned finger's edge to its gate contact
SPACE = 0.25         # metal to metal, with margin over M1.b and Mn.b
POLY_PAD = 0.30
CONT = 0.16


# schematic

SCALE = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    word = text.strip().lower()
    for suffix, scale in SCALE.items():
        if word.endswith(suffix):
            return float(word[: -len(suffix)]) * scale
    return float(word)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    ng: int = 1
    m: int = 1

    @property
    def kind(self):
        kinds = {"cap_cmim": "cmim", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
        if self.model not in kinds:
            raise SystemExit(f"{self.name}: no PCell is drawn for {self.model}")
        return kinds[self.model]

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]


def one(device):
    return dataclasses.replace(device, m=1)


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


def read_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Each subcircuit's ports, elements and parameter defaults."""
    found, inside = {}, None
    for path in paths:
        for line in read_lines(path):
            words = re.sub(r"\s*=\s*", "=", line).split()
            head = words[0].lower()
            if head == ".subckt":
                inside = words[1]
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                found[inside] = (ports, [], defaults)
            elif head == ".ends":
                inside = None
            elif inside and not head.startswith("."):
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                found[inside][1].append((words[0], nodes[:-1], nodes[-1], values))
    return found


def resolve(text, scope):
    """A value, with a {name} taken from the enclosing subcircuit's parameters."""
    word = text.strip()
    if word.startswith("{") and word.endswith("}"):
        name = word[1:-1].strip().lower()
        if name not in scope:
            raise SystemExit(f"the parameter {name} is not defined where {text} is used")
        return scope[name]
    return word


def flatten(subcircuits, name, nets=None, devices=None, scope=None, path=None):
    """The devices under a subcircuit, keyed by element name.

    With path set (the top's own is ""), devices and inner nets are named after their instances, as
    XU7.XA and XU7.a, which a cell that repeats one subcircuit needs.
    """
    ports, elements, defaults = subcircuits[name]
    mapping = dict(zip(ports, nets or ports))
    devices = {} if devices is None else devices
    scope = {key: resolve(value, {}) for key, value in defaults.items()} if scope is None else scope
    for element, nodes, model, values in elements:
        values = {key: resolve(value, scope) for key, value in values.items()}
        if path is None:
            local = [mapping.get(node, f"{name}.{node}") for node in nodes]
            key = element.upper()
        else:
            local = [mapping.get(node, f"{path}{node}") for node in nodes]
            key = f"{path}{element}".upper()
        if model in subcircuits:
            inner = {k: resolve(v, {}) for k, v in subcircuits[model][2].items()}
            inner.update(values)
            flatten(subcircuits, model, local, devices, inner, None if path is None else f"{path}{element}.")
            continue
        if key in devices:
            raise SystemExit(f"{key} appears twice in the schematic")
        devices[key] = Device(
            key, model, local,
            w=number(values["w"]) * 1e6, l=number(values["l"]) * 1e6,
            ng=int(number(values.get("ng", "1"))), m=int(number(values.get("m", "1"))))
    return devices


# drawing

def snap(value, grid=0.005):
    return round(value / grid) * grid


class Canvas:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.pcells = {}
        self.pins = {}

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def rect(self, name, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def square(self, name, x, y, size):
        return self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, metal, x0, x1, y, width=WIRE):
        return self.rect(metal, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, metal, x, y0, y1, width=WIRE):
        return self.rect(metal, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, lower, upper, lower_pad=None, upper_pad=None):
        """Vias from one metal up to another with a pad on each metal. A narrower end pad suits a via
        that lands on a track, which encloses it along its length."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.square(VIAS[level], x, y, VIA_SIZE[VIAS[level]])
            self.square(METALS[level], x, y, lower_pad if level == first and lower_pad else PAD[METALS[level]])
        self.square(upper, x, y, upper_pad or PAD[upper])

    def pcell(self, kind, **values):
        key = (kind, tuple(sorted(values.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", values)
        return self.pcells[key]

    def place(self, cell, transform):
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def pin(self, net, metal, box):
        self.pins[net] = (metal, box)

    def write_pins(self, ports):
        missing = [port for port in ports if port not in self.pins]
        if missing:
            raise SystemExit("no pin drawn for " + ", ".join(missing))
        for port in ports:
            metal, box = self.pins[port]
            self.top.shapes(self.layer(metal, PIN)).insert(box)
            self.top.shapes(self.layer(metal, LABEL)).insert(db.DText(port, box.center().x, box.center().y))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def shapes(cell, canvas, name):
    boxes = {shape.dbox for shape in cell.shapes(canvas.layer(name)).each() if not shape.is_text()}
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


# transistors

@dataclass
class Column:
    """A diffusion contact column on Metal1: a vertical strip, or a horizontal one in a turned finger."""

    x0: float
    y0: float
    x1: float
    y1: float
    net: str

    @property
    def x(self):
        return (self.x0 + self.x1) / 2


@dataclass
class Mos:
    device: Device
    x: float
    y: float
    width: float
    height: float
    columns: list
    gates: list
    gate_net: str
    dummy: bool = False

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return self.x + self.width

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return self.y + self.height


def active_box(cell, canvas):
    box = db.DBox()
    for one in shapes(cell, canvas, "activ"):
        box += one
    return box


def mos_cell(canvas, device, width):
    if device.kind not in ("nmos", "pmos"):
        raise SystemExit(f"{device.name} is a {device.model}, where a transistor was expected")
    return canvas.pcell(device.kind, w=f"{width:.3f}u", l=f"{device.l:.3f}u", ng=str(device.ng))


def make_mos(canvas, device, x, y, drain_first=False):
    """A PCell as drawn, gates vertical, with its active area's lower left corner at (x, y)."""
    if device.m != 1 or device.ng != 1:
        raise SystemExit(f"{device.name}: the floor plan draws it as one finger, not m={device.m} ng={device.ng}")
    cell = mos_cell(canvas, device, device.w)
    active = active_box(cell, canvas)
    dx, dy = x - active.left, y - active.bottom
    canvas.place(cell, db.DTrans(dx, dy))
    order = [device.drain, device.source] if drain_first else [device.source, device.drain]
    columns = [Column(dx + box.left, dy + box.bottom, dx + box.right, dy + box.top, order[index % 2])
               for index, box in enumerate(shapes(cell, canvas, "m1"))]
    gates = [(dx + box.left, dx + box.right) for box in shapes(cell, canvas, "poly")]
    return Mos(device, x, y, active.width(), active.height(), columns, gates, device.gate)


def make_finger(canvas, device, width, x, y, nets=None):
    """One finger of a row, turned so that its channel runs up: source at the bottom, drain on top.

    gates holds the poly's vertical span; nets gives drain, gate and source where they differ from
    the device's, as for a dummy.
    """
    if device.ng != 1:
        raise SystemExit(f"{device.name}: a row finger takes ng=1, not {device.ng}")
    cell = mos_cell(canvas, device, width)
    active = active_box(cell, canvas)
    dx, dy = x + active.top, y - active.left
    canvas.place(cell, db.DTrans(1, False, dx, dy))
    drain, gate, source = nets or device.nets[:3]
    boxes = shapes(cell, canvas, "m1")
    columns = [Column(dx - box.top, dy + box.left, dx - box.bottom, dy + box.right, net)
               for box, net in zip(boxes, [source, drain])]
    gates = [(dy + box.left, dy + box.right) for box in shapes(cell, canvas, "poly")]
    return Mos(device, x, y, active.height(), active.width(), columns, gates, gate, nets is not None)


def series(canvas, devices, x, y, drain_first=False):
    """Upright PCells left to right from (x, y), each sharing a diffusion column with the one before; returns
    them and the x at which a next one would start."""
    parts = []
    for device in devices:
        parts.append(make_mos(canvas, one(device), x, y, drain_first=drain_first))
        x = parts[-1].columns[1].x - (parts[-1].columns[0].x - parts[-1].left)
    return parts, x


def widen_inner(canvas, parts):
    """Metal1 over each shared diffusion column, which is too small for M1.d on its own."""
    for part in parts[1:]:
        column = part.columns[0]
        canvas.rect("m1", column.x - 0.15, column.y0 - 0.02, column.x + 0.15, column.y1 + 0.02)


def finger_width(device):
    """Half of a device's width, on the 10 nm grid on which the PCell draws contacts."""
    return round(device.w / 2 / 0.01) * 0.01


def gate_pad(canvas, mos, side, y):
    """A poly pad on the gate of an upright PCell at height y; returns the x range of its Metal1."""
    (x0, x1), = mos.gates
    edge = mos.bottom if side == "bottom" else mos.top
    centre = (x0 + x1) / 2
    half = max(x1 - x0, POLY_PAD) / 2
    canvas.rect("poly", x0, edge, x1, y)
    canvas.rect("poly", centre - half, y - POLY_PAD / 2, centre + half, y + POLY_PAD / 2)
    # contacts stop 0.3 um short of a long gate's ends, where a column may run past on Metal1
    count = max(1, int((x1 - x0 - 0.6 + 0.24) // 0.4))
    first = centre - (count - 1) * 0.2
    for index in range(count):
        canvas.square("cont", first + index * 0.4, y, CONT)
    left, right = first - CONT / 2 - 0.07, first + (count - 1) * 0.4 + CONT / 2 + 0.07
    canvas.rect("m1", left, y - 0.15, right, y + 0.15)
    return left, right


def side_pad(canvas, finger, side, y):
    """A poly pad beside a turned finger at height y; returns the contact's x."""
    if side == "left":
        x = finger.left - SIDE_PAD
        canvas.rect("poly", x - POLY_PAD / 2, y - POLY_PAD / 2, finger.left - 0.1, y + POLY_PAD / 2)
    else:
        x = finger.right + SIDE_PAD
        canvas.rect("poly", finger.right + 0.1, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
    canvas.square("cont", x, y, CONT)
    canvas.square("m1", x, y, 0.30)
    return x


def bridge(canvas, left, right):
    """Join two facing columns of neighbouring upright PCells over their common height."""
    y0, y1 = max(left.y0, right.y0), min(left.y1, right.y1)
    canvas.rect("m1", left.x0, y0, right.x1, y1)
    return (left.x + right.x) / 2, (y0 + y1) / 2


def run_column(canvas, column, y):
    """Metal1 from a column up or down to height y."""
    canvas.rect("m1", column.x - 0.08, min(column.y0, y), column.x + 0.08, max(column.y1, y))


def stub(canvas, column, y, via=True):
    """Metal1 from a turned finger's strip straight up or down to a track at height y."""
    reach = 0.15 if via else 0.0
    canvas.rect("m1", column.x - WIRE / 2, min(column.y0, y - reach), column.x + WIRE / 2, max(column.y1, y + reach))
    if via:
        canvas.via(column.x, y, "m1", "m2", lower_pad=WIRE, upper_pad=WIRE)


def land(canvas, x, y0, metal0, y1, metal1):
    """A Metal3 run at x from a wire on metal0 at y0 to one on metal1 at y1."""
    for y, metal in ((y0, metal0), (y1, metal1)):
        if metal != "m3":
            low, high = sorted((metal, "m3"), key=METALS.index)
            canvas.via(x, y, low, high, lower_pad=None if low == "m1" else WIRE, upper_pad=WIRE)
    # past the end vias far enough for the endcap rules
    canvas.vwire("m3", x, min(y0, y1) - 0.15, max(y0, y1) + 0.15)


# substrate and well ties

def contacts(canvas, x0, x1, y):
    count = int((x1 - x0 - 0.14 + 0.24) // 0.4)
    first = (x0 + x1) / 2 - (count - 1) * 0.2
    for index in range(count):
        canvas.square("cont", first + index * 0.4, y, CONT)


def ptap(canvas, x0, x1, y):
    """A substrate tie strip centred at height y."""
    canvas.rect("activ", x0, y - 0.15, x1, y + 0.15)
    canvas.rect("psd", x0 - 0.1, y - 0.25, x1 + 0.1, y + 0.25)
    contacts(canvas, x0, x1, y)
    canvas.hwire("m1", x0, x1, y, 0.30)


def ptap_column(canvas, x, y0, y1):
    """A substrate tie strip standing upright, centred on x."""
    canvas.rect("activ", x - 0.15, y0, x + 0.15, y1)
    canvas.rect("psd", x - 0.25, y0 - 0.1, x + 0.25, y1 + 0.1)
    count = int((y1 - y0 - 0.14 + 0.24) // 0.4)
    first = (y0 + y1) / 2 - (count - 1) * 0.2
    for index in range(count):
        canvas.square("cont", x, first + index * 0.4, CONT)
    canvas.vwire("m1", x, y0, y1, 0.30)


def ntap(canvas, x0, x1, y):
    canvas.rect("activ", x0, y - 0.15, x1, y + 0.15)
    contacts(canvas, x0, x1, y)
    canvas.hwire("m1", x0, x1, y, 0.30)


# capacitors

MIM_MARGIN = 0.6     # Metal5 around the MIM
VIA4_CLEAR = 1.0     # a Via4 keeps this far from any MIM


@dataclass
class Mim:
    device: Device
    x: float
    y: float

    @property
    def w(self):
        return self.device.w

    @property
    def l(self):
        return self.device.l

    @property
    def plate(self):
        return db.DBox(self.x - MIM_MARGIN, self.y - MIM_MARGIN, self.x + self.w + MIM_MARGIN, self.y + self.l + MIM_MARGIN)


def make_mim(canvas, device, x, y):
    """A cap_cmim with its MIM's lower left corner at (x, y)."""
    if device.kind != "cmim":
        raise SystemExit(f"{device.name} is a {device.model}, where a cap_cmim was expected")
    cell = canvas.pcell("cmim", w=f"{device.w:.3f}u", l=f"{device.l:.3f}u")
    canvas.place(cell, db.DTrans(x, y))
    return Mim(device, x, y)


def top_plate_inset(canvas, device):
    """How far the PCell keeps its TopMetal1 inside the MIM."""
    cell = canvas.pcell("cmim", w=f"{device.w:.3f}u", l=f"{device.l:.3f}u")
    return min(box.left for box in shapes(cell, canvas, "tm1"))


def landing_reach():
    return MIM_MARGIN + SPACE + PAD["m5"] / 2


def top_plate_exit(canvas, mim, y, lower):
    """TopMetal1 from the top plate out to the right, past the bottom plate, down to `lower` at height y."""
    x = mim.x + mim.w + landing_reach()
    # a small PCell's own TopMetal1 is narrower than TM1.a allows, so the exit covers all of it
    start = mim.x + 0.03 if min(mim.w, mim.l) < PAD["tm1"] + 0.6 else mim.x + mim.w / 2
    canvas.rect("tm1", start, y - PAD["tm1"] / 2, x + PAD["tm1"] / 2, y + PAD["tm1"] / 2)
    canvas.via(x, y, lower, "tm1", lower_pad=WIRE if lower == "m2" else None)
    return x


def bottom_plate_tab(canvas, mim, x, lower, side="bottom"):
    """Metal5 beyond the bottom plate, where a Via4 keeps clear of the MIM, down to `lower` at x."""
    if side == "bottom":
        y = mim.y - VIA4_CLEAR - PAD["m5"] / 2
        edge = mim.plate.bottom
    else:
        y = mim.y + mim.l + VIA4_CLEAR + PAD["m5"] / 2
        edge = mim.plate.top
    canvas.rect("m5", x - PAD["m5"] / 2, y - PAD["m5"] / 2, x + PAD["m5"] / 2, edge)
    canvas.via(x, y, lower, "m5")
    return y


# rows in common centroid

def centroid(outer, inner):
    """ABBA with a dummy at each end; the m copies of a device stand side by side."""
    if outer.l != inner.l or outer.kind != inner.kind:
        raise SystemExit(f"{outer.name} and {inner.name} share a row, so they need one type and length")
    half = [outer] * outer.m + [inner] * inner.m
    return ["dummy"] + half + half[::-1] + ["dummy"]


def build_row(canvas, pattern, x, y, bulk):
    """Fingers of half a device's width, left to right from (x, y)."""
    real = [device for device in pattern if device != "dummy"]
    width = {device.name: finger_width(device) for device in real}
    template = real[0]
    fingers, cursor = [], x
    for device in pattern:
        if device == "dummy":
            finger = make_finger(canvas, template, width[template.name], cursor, y, nets=[bulk, bulk, bulk])
        else:
            finger = make_finger(canvas, device, width[device.name], cursor, y)
        fingers.append(finger)
        cursor = finger.right + FINGER_GAP
    return fingers


def row_gates(canvas, fingers, nets):
    """Pads on the outer side of each finger in either half, one Metal1 bar for each gate net.

    nets maps a gate net to the bar's height. Each gap between fingers then holds one pad, and the
    two halves mirror each other.
    """
    middle = len(fingers) / 2
    pads = {net: [] for net in nets}
    for index, finger in enumerate(fingers):
        if finger.dummy:
            continue
        side = "left" if index < middle else "right"
        pads[finger.gate_net].append(side_pad(canvas, finger, side, nets[finger.gate_net]))
    for net, xs in pads.items():
        canvas.hwire("m1", min(xs) - 0.15, max(xs) + 0.15, nets[net])


def tie_dummy(canvas, finger, side, rail_y):
    """Short a dummy's gate, drain and source, and take them on to its tie at rail_y."""
    y = (finger.gates[0][0] + finger.gates[0][1]) / 2
    x = side_pad(canvas, finger, side, y)
    for column in finger.columns:
        canvas.rect("m1", min(x, column.x0), column.y0, max(x, column.x1), column.y1)
    canvas.vwire("m1", x, min(rail_y, finger.bottom), max(finger.top, rail_y))
    return x


def row_tracks(canvas, fingers, heights, ends):
    """Metal2 tracks for the strips' nets, each strip tapped by a stub; ends gives a track's x range."""
    for net, y in heights.items():
        strips = [column for finger in fingers if not finger.dummy for column in finger.columns
                  if column.net == net]
        for column in strips:
            stub(canvas, column, y)
        x0 = min(column.x for column in strips) - PAD["m2"] / 2
        x1 = max(column.x for column in strips) + PAD["m2"] / 2
        left, right = ends.get(net, (None, None))
        canvas.hwire("m2", x0 if left is None else min(left, x0), x1 if right is None else max(right, x1), y)


def interleave(counts):
    """A sequence holding each key counts[key] times, every key spread evenly along it."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    sequence = []
    for step in range(1, total + 1):
        key = max(counts, key=lambda name: (counts[name] * step / total - placed[name], counts[name]))
        placed[key] += 1
        sequence.append(key)
    return sequence


def row_centre(fingers):
    return (fingers[0].left + fingers[-1].right) / 2


def gate_middle(fingers):
    """Centre and half length of the gates in a row."""
    y0, y1 = fingers[1].gates[0]
    return (y0 + y1) / 2, (y1 - y0) / 2




# command line

def main(top, schematics, output, draw, argv=None, paths=False):
    """Read a cell's schematic, draw it and write its GDS; paths names devices after their instances."""
    parser = argparse.ArgumentParser(description=f"Draw {top} from its schematic.")
    parser.add_argument("--schematic", nargs="+", default=schematics)
    parser.add_argument("--output", default=output)
    args = parser.parse_args(argv)
    subcircuits = read_subcircuits([ROOT / path for path in args.schematic])
    if top not in subcircuits:
        raise SystemExit(f"the schematic holds no subcircuit {top}")
    devices = flatten(subcircuits, top, path="" if paths else None)
    canvas = draw(devices, subcircuits[top][0])
    canvas.write(ROOT / args.output)
