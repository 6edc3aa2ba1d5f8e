import os
import re
import sys
from pathlib import Path

import numpy as np

from trim.trim import code_for

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from command import BenchError, environment, print_figures, run_ngspice  # noqa: E402,F401

LSB_NA = 1.0
CODES = 255
MID_TRIM = 16
HOLD_V = 0.23
TAIL_V = 0.23
DEG_BIAS_V = 0.36
STOP_S = 100e-6
LONG_STOP_S = 2e-3
STEP_S = 0.5e-6
SETTLE_TOLERANCE = 2e-3

MOS_LINE = re.compile(r"^(\s*\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+)mos_(tt|ss|ff|sf|fs)(_mismatch|_stat)?\s*$", re.I)
LIBRARY_LINES = [
    ("res", re.compile(r"^(\s*\.lib\s+\S*cornerRES\.lib\s+)res_(typ|bcs|wcs)(_mismatch|_stat)?\s*$", re.I), "res_typ"),
    ("cap", re.compile(r"^(\s*\.lib\s+\S*cornerCAP\.lib\s+)cap_(typ|bcs|wcs)(_mismatch|_stat)?\s*$", re.I), "cap_typ"),
    ("hbt", re.compile(r"^(\s*\.lib\s+\S*cornerHBT\.lib\s+)hbt_(typ|bcs|wcs)(_mismatch|_stat)?\s*$", re.I), "hbt_typ"),
    ("dio", re.compile(r"^(\s*\.lib\s+\S*cornerDIO\.lib\s+)dio_(tt|ss|ff)(_stat)?\s*$", re.I), "dio_tt"),
]
TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.I)
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", re.I)


def rewrite_header(text, need_res=True, need_cap=True):
    found = dict.fromkeys(["mos lv", "res", "cap", "hbt", "dio", "temp", "vdd"], False)
    lines = []
    for line in text.splitlines():
        match = MOS_LINE.match(line)
        if match:
            if match.group(2).lower() == "lv":
                found["mos lv"] = True
            line = f"{match.group(1)}mos_tt{match.group(4) or ''}"
        elif TEMP_LINE.match(line):
            found["temp"] = True
            line = ".temp 27"
        elif VDD_LINE.match(line):
            found["vdd"] = True
            line = ".param vdd=1.2"
        else:
            # the mismatch suffix stays, since a library without it draws no numbers for its devices
            # and every later device would then take other draws than the sample held at the corner
            for name, pattern, typical in LIBRARY_LINES:
                match = pattern.match(line)
                if match:
                    found[name] = True
                    line = match.group(1) + typical + (match.group(3) or "")
                    break
        lines.append(line)
    required = {"mos lv": True, "res": need_res, "cap": need_cap, "temp": True, "vdd": True}
    missing = [name for name, needed in required.items() if needed and not found[name]]
    if missing:
        raise BenchError("header lacks the line(s) to rewrite: " + ", ".join(missing))
    return "\n".join(lines) + "\n"


def code_bits(code):
    return {f"b{k}": (code >> k) & 1 for k in range(8)}


def trim_bits(trim):
    return {f"t{k}": (trim >> k) & 1 for k in range(5)}


class Unsettled(BenchError):
    pass


class NoCurrent(BenchError):
    pass


def deck(header_path, netlist_path, cases, trim, stop=STOP_S):
    sources = []
    for k in range(8):
        sources.append(f"vdac{k} dac{k}_in 0 {{vdd*b{k}}}")
        sources.append(f"rdac{k} dac{k}_in dac{k} 1k")
    for k in range(5):
        sources.append(f"vtrim{k} trim{k}_in 0 {{vdd*t{k}}}")
        sources.append(f"rtrim{k} trim{k}_in trim{k} 1k")
    params = {**code_bits(CODES), **trim_bits(trim), "vhold": HOLD_V}
    param_line = ".param " + " ".join(f"{name}={value}" for name, value in params.items())

    runs = []
    for index, (name, code, hold) in enumerate(cases):
        settings = {**code_bits(code), "vhold": hold}
        runs += [f"alterparam {key} = {value}" for key, value in settings.items()]
        runs += ["reset", f"tran {STEP_S} {stop}", f"wrdata {name}.txt i(vhold)"]

    body = [
        "* trim bench",
        f".include {header_path}",
        f".include {netlist_path}",
        ".option method=gear reltol=1e-4",
        param_line,
        "vdd vdd 0 {vdd}",
        "iref 0 iref 1u",
        "rref iref 0 100meg",
        "cref iref 0 1p",
        *sources,
        "vtest test_in 0 {vdd}",
        "rtest test_in dac_test 1k",
        "vhold hold 0 {vhold}",
        "rhold idac_mon hold 1k",
        f"vtail_a tail_a_hold 0 {TAIL_V}",
        "rtail_a tail_a tail_a_hold 1k",
        f"vtail_b tail_b_hold 0 {TAIL_V}",
        "rtail_b tail_b tail_b_hold 1k",
        f"vdeg deg_hold 0 {DEG_BIAS_V}",
        "rdeg deg_bias deg_hold 1k",
        "Xbias iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd 0 bias_trim",
        "Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias idac_mon",
        "+ vdd 0 dac8",
        ".save i(vhold)",
        # a guess for the operating point: where it fails, ngspice's transient fallback leaves the
        # dac reference's filter node near 0 V, and the 4 nA branch needs far longer than the record
        # to charge it
        ".nodeset v(vbn_dac)=0.3",
        ".control",
        "set num_threads=1",
        *runs,
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def read_current_na(path, stop=STOP_S):
    # the hold source sees the sink as a negative current; the reading is the mean
    # over the last quarter, and it must agree with the quarter before it
    name = Path(path).name
    try:
        time, vectors = measure.read_wrdata(str(path), minimum_rows=20)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if len(vectors) != 1:
        raise BenchError(f"{name}: {len(vectors)} vectors, expected the hold current alone")
    current = -vectors[0] * 1e9
    if time[-1] < 0.99 * stop:
        raise BenchError(f"{name}: transient did not reach {stop} s")
    late = time >= 0.75 * time[-1]
    early = (time >= 0.5 * time[-1]) & ~late
    if late.sum() < 5 or early.sum() < 5:
        raise BenchError(f"{name}: too few points to judge settling")
    late_mean = float(np.mean(current[late]))
    early_mean = float(np.mean(current[early]))
    if late_mean <= 0:
        raise NoCurrent(f"{name}: no sink current ({late_mean:.4g} nA)")
    if abs(late_mean - early_mean) > SETTLE_TOLERANCE * late_mean:
        raise Unsettled(f"{name}: not settled ({early_mean:.4g} then {late_mean:.4g} nA)")
    return late_mean


def read_cases(header, netlist, cases, trim, name, workdir):
    """The settled sink current of each case in nA. A case that has not settled, or that sinks
    nothing, is run again on a record twenty times as long, since a lost operating point leaves the
    DAC reference's filter node to charge from its 4 nA branch, which takes longer than the normal
    record and keeps the DAC off meanwhile."""
    run_ngspice(deck(header, netlist, cases, trim), name, workdir)
    readings, slow = {}, []
    for case in cases:
        try:
            readings[case[0]] = read_current_na(workdir / f"{case[0]}.txt")
        except (Unsettled, NoCurrent):
            slow.append(case)
    if slow:
        run_ngspice(deck(header, netlist, slow, trim, LONG_STOP_S), f"{name}_long", workdir)
        for case in slow:
            readings[case[0]] = read_current_na(workdir / f"{case[0]}.txt", LONG_STOP_S)
    return readings


def main():
    header, netlist, workdir = environment()

    # trim at typical with the sample's own seed
    typical = workdir / "trim_typical_header.sp"
    typical.write_text(rewrite_header(header.read_text(),
                                      need_res=bool(os.environ.get("SIGNOFF_RES")),
                                      need_cap=bool(os.environ.get("SIGNOFF_CAP"))))
    untrimmed_na = read_cases(typical, netlist, [("typical_fs", CODES, HOLD_V)], MID_TRIM, "trim_typical",
                              workdir)["typical_fs"]
    code = code_for(untrimmed_na)

    # held code at the corner
    cases = [("corner_fs", CODES, HOLD_V), ("corner_code1", 1, HOLD_V), ("corner_code20", 20, HOLD_V),
             ("corner_low", CODES, 0.15), ("corner_high", CODES, 0.35)]
    readings = read_cases(header, netlist, cases, code, "trim_corner", workdir)

    full_scale = readings["corner_fs"]
    results = {
        "lsb_error_pct": abs(full_scale / CODES - LSB_NA) / LSB_NA * 100,
        "lsb_error_untrimmed_pct": abs(untrimmed_na / CODES - LSB_NA) / LSB_NA * 100,
        "code": code,
        "code1_na": readings["corner_code1"],
        "code20_na": readings["corner_code20"],
        "rout_error_pct": 100 * (readings["corner_high"] - readings["corner_low"]) / full_scale,
        "full_scale_na": full_scale,
    }
    print_figures(results)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
