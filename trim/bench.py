import os
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

from trim.trim import code_for

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from command import (METERED, BenchError, channel_instances, environment, fixture,  # noqa: E402,F401
                     print_figures, run_ngspice)

LSB_NA = 1.0
CODES = 255
MID_TRIM = 16
HOLD_V = 0.15
STOP_S = 100e-6
LONG_STOP_S = 2e-3
STEP_S = 0.5e-6
SETTLE_TOLERANCE = 2e-3
TEST_AT_S = 1e-6
TEST_STEP_S = 1e-7
TYPICAL_VDD = 1.2
CDET = "30f"
LEAKAGE = "1n"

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


class Unsettled(BenchError):
    pass


class NoCurrent(BenchError):
    pass


def deck(header_path, netlist_path, cases, trim, vdd, stop=STOP_S, from_rest=False):
    """The channel at rest, one transient a case. A case (name, code, None) reads the net current
    that dac8 sinks from the tails in normal mode; the current that dac8 sources on deg_bias reaches
    the tails through the degeneration replicas and is sunk again, so it is taken out. A case
    (name, code, level) reads idac_mon held at that level in test mode, from an operating point in
    test mode, or with from_rest from the rest point through a step of dac_test. Each trace is
    written as the negative current that read_current_na takes."""
    meters = " + ".join(f"i(vmeter_{net})" for net in METERED)
    runs = []
    for name, code, level in cases:
        test = level is not None
        runs += [f"alterparam code = {code}", f"alterparam vmon = {level if test else HOLD_V}",
                 f"alterparam dac_test = {int(test and not from_rest)}", "reset"]
        if not test:
            # a step of dac_test altered for an earlier case outlives the reset
            runs += ["alter @vtest[pwl] = [ 0 0 1 0 ]"] if from_rest else []
            runs += [f"tran {STEP_S} {stop}", f"let sink = -({meters})", f"wrdata {name}.txt sink"]
        elif not from_rest:
            runs += [f"tran {STEP_S} {stop}", f"wrdata {name}.txt i(vmon)"]
        else:
            # the step is taken on a fine time step, since a coarse one over the edge can fail
            # to converge as well
            runs += [f"alter @vtest[pwl] = [ 0 0 {TEST_AT_S:g} 0 {2 * TEST_AT_S:g} {vdd:g} ]",
                     f"tran {TEST_STEP_S:g} {stop}", f"wrdata {name}.txt i(vmon)"]

    body = [
        "* trim bench",
        f".include {header_path}",
        f".include {netlist_path}",
        ".option method=gear reltol=1e-4",
        fixture(CODES, trim),
        *channel_instances(),
        *(f"vmeter_{net} {net} dac_{net} 0" for net in METERED),
        f"csensor in 0 {CDET}",
        f"ileak in 0 {LEAKAGE}",
        # a guess for the operating point: where it fails, ngspice's transient fallback leaves the
        # dac reference's filter node near 0 V, and the 4 nA branch needs far longer than the record
        # to charge it
        ".nodeset v(tail_a)=0.2 v(tail_b)=0.2 v(amp_out)=0.35 v(in)=0.6 v(vbn_dac)=0.3",
        ".save i(vmon) " + " ".join(f"i(vmeter_{net})" for net in METERED),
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


def run_cases(build, cases, stop, name, workdir):
    """Run the cases with test mode from its own operating point, and where ngspice fails, as it
    can at ss_cold, from the rest point, which is slower."""
    try:
        run_ngspice(build(cases, stop=stop), name, workdir)
    except BenchError:
        run_ngspice(build(cases, stop=stop, from_rest=True), f"{name}_from_rest", workdir)


def read_cases(build, cases, name, workdir):
    """The settled sink current of each case in nA, from the decks that build(cases, stop=...,
    from_rest=...) writes. A case that has not settled, or that sinks nothing, is run again on a
    record twenty times as long, since a lost operating point leaves the DAC reference's filter
    node to charge from its 4 nA branch, which takes longer than the normal record and keeps the
    DAC off meanwhile."""
    run_cases(build, cases, STOP_S, name, workdir)
    readings, slow = {}, []
    for case in cases:
        try:
            readings[case[0]] = read_current_na(workdir / f"{case[0]}.txt")
        except (Unsettled, NoCurrent):
            slow.append(case)
    if slow:
        run_cases(build, slow, LONG_STOP_S, f"{name}_long", workdir)
        for case in slow:
            readings[case[0]] = read_current_na(workdir / f"{case[0]}.txt", LONG_STOP_S)
    return readings


def lsb_error_pct(full_scale_na):
    return abs(full_scale_na / CODES - LSB_NA) / LSB_NA * 100


def main():
    header, netlist, workdir = environment()

    # trim at typical with the sample's own seed, from the reading at idac_mon; every deck holds
    # the same channel, so that each sample keeps its draws in all of them
    typical = workdir / "trim_typical_header.sp"
    typical.write_text(rewrite_header(header.read_text(),
                                      need_res=bool(os.environ.get("SIGNOFF_RES")),
                                      need_cap=bool(os.environ.get("SIGNOFF_CAP"))))
    cases = [("typical_monitor", CODES, HOLD_V), ("typical_tails", CODES, None)]
    readings = read_cases(partial(deck, typical, netlist, trim=MID_TRIM, vdd=TYPICAL_VDD), cases,
                          "trim_typical", workdir)
    code = code_for(readings["typical_monitor"])
    untrimmed_na = readings["typical_tails"]

    # held code at the corner
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise BenchError("SIGNOFF_VDD gives no supply voltage")
    cases = [("corner_tails", CODES, None), ("corner_monitor", CODES, HOLD_V), ("corner_code1", 1, HOLD_V),
             ("corner_code20", 20, HOLD_V), ("corner_low", CODES, 0.15), ("corner_high", CODES, 0.35)]
    readings = read_cases(partial(deck, header, netlist, trim=code, vdd=vdd), cases, "trim_corner", workdir)

    full_scale = readings["corner_tails"]
    monitor = readings["corner_monitor"]
    results = {
        "lsb_error_pct": lsb_error_pct(full_scale),
        "lsb_error_untrimmed_pct": lsb_error_pct(untrimmed_na),
        "code": code,
        "full_scale_na": full_scale,
        "monitor_full_scale_na": monitor,
        "monitor_lsb_error_pct": lsb_error_pct(monitor),
        "code1_na": readings["corner_code1"],
        "code20_na": readings["corner_code20"],
        "rout_error_pct": 100 * (readings["corner_high"] - readings["corner_low"]) / monitor,
    }
    print_figures(results)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
