import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KEPT_MODELS = {"cap_cmim", "cap_rfcmim"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    value, suffix = match.groups()
    return float(value) * SCALE.get((suffix or "").lower(), 1.0)


def read_lines(path):
    """Logical lines with their first line number, '+' continuations joined."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise MergeError(f"{path}: the file is empty")
    lines, last = [], None
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if last is None:
                raise MergeError(f"{path}:{index}: a continuation with no line to continue")
            lines[last][1] += " " + line[1:].strip()
        elif line:
            if not line.startswith("*"):
                last = len(lines)
            lines.append([index, line])
    return lines


class Group:
    def __init__(self, words, params):
        self.words = words
        self.members = [params]

    def render(self, where):
        if len(self.members) == 1:
            return " ".join(self.words)
        counts = [number(params.get("m", "1"), where) for params in self.members]
        total = sum(counts)
        words, seen_m = [], False
        for word in self.words:
            if "=" not in word:
                words.append(word)
                continue
            name, value = word.split("=", 1)
            key = name.lower()
            if key in JUNCTIONS:
                # weighted by m, so that the set's total junction area and perimeter stay as drawn
                value = sum(count * number(params[key], where) for count, params in zip(counts, self.members))
                value = f"{value / total:.6g}"
            elif key == "m":
                value, seen_m = f"{total:.12g}", True
            words.append(f"{name}={value}")
        if not seen_m:
            words.append(f"m={total:.12g}")
        return " ".join(words)


class Grounded:
    """One net's capacitance to ground: its capacitors to ground and its small couplings, added up."""

    def __init__(self, name, net, ground):
        self.name, self.net, self.ground, self.value = name, net, ground, 0.0

    def render(self, where):
        return f"{self.name} {self.net} {self.ground} {self.value:.6g}"


def device(words, where):
    """The merge key and parameters of a MOS line, or None for a device that is kept as it is."""
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assigned = words[1:count], words[count:]
    if len(positional) < 2:
        raise MergeError(f"{where}: a device needs nets and a model")
    if any("=" not in word or word.startswith("=") or word.endswith("=") for word in assigned):
        raise MergeError(f"{where}: parameters must be name=value")
    params = {}
    for word in assigned:
        name, value = word.split("=", 1)
        if name.lower() in params:
            raise MergeError(f"{where}: {name} is given twice")
        params[name.lower()] = value
    model, nets = positional[-1].lower(), [net.lower() for net in positional[:-1]]
    if model in KEPT_MODELS:
        return None, params
    if model not in MOS_MODELS:
        raise MergeError(f"{where}: unknown device model {positional[-1]}")
    if len(nets) != 4:
        raise MergeError(f"{where}: a MOS device needs four nets, not {len(nets)}")
    for name in ("w", "l"):
        if name not in params:
            raise MergeError(f"{where}: a MOS device without {name}")
    for name in (*JUNCTIONS, "m"):
        if name in params:
            number(params[name], where)
    size = tuple(round(number(params[name], where) * 1e12) for name in ("w", "l"))
    others = tuple(sorted((name, value.lower()) for name, value in params.items()
                          if name not in (*JUNCTIONS, "m", "w", "l")))
    junctions = tuple(name for name in JUNCTIONS if name in params)
    return (tuple(nets), model, size, others, junctions), params


def merge(path, lump=None, ground=None):
    """Magic's netlist with every set of exactly parallel MOS devices as one instance.

    With lump, a coupling capacitor below lump farads leaves its place and adds its value to ground at both
    its nets, so that each net keeps its total capacitance, and each net's capacitors to ground become one.
    """
    if (lump is None) != (ground is None):
        raise MergeError("lumping needs both a threshold and a ground net")
    output, inside, groups, subcircuits, grounded, names = [], None, {}, 0, {}, set()
    for index, line in read_lines(path):
        where = f"{path}:{index}"
        if line.startswith("*"):
            output.append(line)
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise MergeError(f"{where}: a .subckt inside {inside}")
            if len(words) < 2:
                raise MergeError(f"{where}: a .subckt with no name")
            if ground is not None and ground not in [word.lower() for word in words[2:]]:
                raise MergeError(f"{where}: {ground} is no port of {words[1]}")
            inside, groups, subcircuits = words[1], {}, subcircuits + 1
            output.append(" ".join(words))
        elif head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends with no .subckt open")
            inside = None
            output.append(" ".join(words))
        elif head.startswith("."):
            output.append(" ".join(words))
        elif not inside:
            raise MergeError(f"{where}: {words[0]} stands outside a subcircuit")
        elif head[0] == "c":
            if len(words) < 4 or "=" in "".join(words[:3]):
                raise MergeError(f"{where}: a capacitor needs two nets and a value")
            value = number(words[3], where)
            names.add(head)
            nets = [net.lower() for net in words[1:3]]
            if lump is None or nets[0] == nets[1] or (ground not in nets and value >= lump):
                output.append(" ".join(words))
                continue
            for net in [net for net in nets if net != ground] or nets[:1]:
                if (inside, net) not in grounded:
                    grounded[inside, net] = Grounded(f"Cground{len(grounded)}", net, ground)
                    output.append((grounded[inside, net], where))
                grounded[inside, net].value += value
        elif head[0] in "xm":
            names.add(head)
            key, params = device(words, where)
            if key is None:
                output.append(" ".join(words))
            elif (inside, key) in groups:
                groups[inside, key].members.append(params)
            else:
                groups[inside, key] = Group(words, params)
                output.append((groups[inside, key], where))
        else:
            raise MergeError(f"{where}: unknown element letter {words[0][0]!r} in {words[0]}")
    if inside:
        raise MergeError(f"{path}: subcircuit {inside} is never closed by .ends")
    if not subcircuits:
        raise MergeError(f"{path}: no subcircuit")
    if clash := sorted(names & {item.name.lower() for item in grounded.values()}):
        raise MergeError(f"{path}: {clash[0]} is already an element's name")
    return "\n".join(item if isinstance(item, str) else item[0].render(item[1]) for item in output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/merge.py", description="Merge exactly parallel devices.")
    parser.add_argument("source", metavar="INPUT")
    parser.add_argument("target", metavar="OUTPUT")
    parser.add_argument("--lump", metavar="FARADS", help="lay couplings below this on ground, such as 0.1f")
    parser.add_argument("--ground", metavar="NET", help="the ground net for --lump")
    args = parser.parse_args(argv)
    source, target = args.source, args.target
    try:
        lump = None if args.lump is None else number(args.lump, "--lump")
        text = merge(source, lump, None if args.ground is None else args.ground.lower())
    except MergeError as error:
        Path(target).unlink(missing_ok=True)
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
