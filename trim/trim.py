import math
import sys

FIXED_UNITS = 52
MID_UNITS = 68
CODES = 255
LSB_NA = 1.0
TRIM_MAX = 31

USAGE = """\
usage: python3 -m trim.trim READING

READING is the DAC full scale in nA, measured at idac_mon with code 255 and
trim 16, or the path of a text file with one such reading a line, one line
per pixel. Blank lines and lines starting with '#' in the file are skipped
as comments.

A single reading prints its 5-bit trim code. A file prints one line per
reading with the line number, the reading in nA and the trim code. A code
that falls outside 0 to 31 is clamped and flagged with the word "clamped",
beside the code for a file and on stderr for a single reading.

Each bad line of a file is reported on stderr with its line number, and the
good lines are still printed. The exit status is 1 if the file or any reading
is bad and 2 for a wrong number of arguments.
"""


def parse_reading(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"unreadable full-scale reading: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"full-scale reading must be a positive number of nA: {text!r}")
    return value


def code_with_clamp(full_scale_na):
    # the reading was taken at mid-range, so the unit count that restores 255 nA
    # is 68 * 255 / reading, of which 52 are fixed
    full_scale = parse_reading(full_scale_na)
    units = MID_UNITS * CODES * LSB_NA / full_scale

    # cap the unit count before rounding, because a subnormal reading gives
    # infinite units and round() would overflow
    units = min(units, FIXED_UNITS + TRIM_MAX + 1)
    code = round(units) - FIXED_UNITS
    clamped_code = min(max(code, 0), TRIM_MAX)
    return clamped_code, clamped_code != code


def code_for(full_scale_na):
    return code_with_clamp(full_scale_na)[0]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def trim_reading(text):
    try:
        code, clamped = code_with_clamp(text)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1

    print(code)
    if clamped:
        print(f"clamped: {text} nA is outside the trim range", file=sys.stderr)
    return 0


def trim_file(path):
    # decode with replacement so that a stray byte shows up as one bad line
    try:
        with open(path, encoding="utf-8", errors="replace") as file:
            lines = list(file)
    except OSError as error:
        print(f"cannot read readings file {path}: {error.strerror or error}", file=sys.stderr)
        return 1

    status = 0
    readings = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        readings += 1
        try:
            full_scale = parse_reading(text)
        except ValueError as error:
            print(f"{path}:{number}: {error}", file=sys.stderr)
            status = 1
            continue
        code, clamped = code_with_clamp(full_scale)
        flag = " clamped" if clamped else ""
        print(f"{number:5d} {full_scale:10.6g} {code:3d}{flag}")

    if readings == 0:
        print(f"{path}: no readings", file=sys.stderr)
        return 1
    return status


def main(argv):
    if argv in (["-h"], ["--help"]):
        print(USAGE, end="")
        return 0
    if len(argv) != 1:
        print(USAGE, end="", file=sys.stderr)
        return 2

    if is_number(argv[0]):
        return trim_reading(argv[0])
    return trim_file(argv[0])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
