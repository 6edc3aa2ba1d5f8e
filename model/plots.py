import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 90


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(SIZE[0], SIZE[1] * (1 if rows == 1 else 0.75 * rows)),
                             sharex=rows > 1)
    return fig, axes


def save(fig, folder, name):
    path = Path(folder) / name
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def enc_cdet(curves, folder):
    fig, axis = figure()
    for corner in CORNERS:
        axis.plot(curves["cdet_ff"], curves["model"][corner], color=COLORS[corner], label=f"model {corner}")
    axis.plot(curves["transistors_cdet_ff"], curves["transistors_tt"], "o", color=COLORS["tt"],
              label="transistors tt")
    axis.set_xlabel("detector capacitance (fF)")
    axis.set_ylabel("ENC (e rms)")
    axis.set_title("ENC, 1 kHz to 1 GHz, code 20")
    axis.grid(alpha=0.3)
    axis.legend()
    save(fig, folder, "enc_cdet.png")


def pulse_train(curves, folder):
    fig, axis = figure()
    axis.plot(curves["t_us"], curves["out_mv"], color=COLORS["tt"], linewidth=0.8)
    axis.plot(curves["arrivals_us"], [0] * len(curves["arrivals_us"]), "|", color="k", markersize=10,
              label="arrivals")
    axis.axhline(curves["single_gain_mv"], color="gray", linestyle="--", linewidth=0.8, label="single-pulse gain")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out against rest (mV)")
    axis.set_title("Model at tt, 1000 electrons at 1 MHz mean rate, a 10 us stretch")
    axis.set_ylim(top=max(curves["out_mv"]) * 1.3)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", ncol=2)
    save(fig, folder, "pulse_train.png")


def linearity(curves, folder):
    fig, (gain, deviation) = figure(2)
    gain.plot(curves["model_electrons"], [v / e * 1e3 for v, e in zip(curves["model_mv"], curves["model_electrons"])],
              "-", color=COLORS["tt"], label="model tt")
    gain.plot(curves["transistor_electrons"],
              [v / e * 1e3 for v, e in zip(curves["transistor_mv"], curves["transistor_electrons"])],
              "o", color=COLORS["tt"], label="transistors tt")
    gain.set_ylabel("gain (mV per 1000 e)")
    gain.set_title("Linearity at tt, 30 fF, code 20")
    deviation.plot(curves["model_electrons"], curves["model_deviation_pct"], "-", color=COLORS["tt"])
    deviation.plot(curves["transistor_electrons"], curves["transistor_deviation_pct"], "o", color=COLORS["tt"])
    deviation.set_ylabel("from 1000-4000 e line (%)")
    deviation.set_xlabel("charge (electrons)")
    if curves["trusted_e"]:
        for axis in (gain, deviation):
            axis.axvline(curves["trusted_e"], color="gray", linestyle=":", linewidth=1,
                         label=f"model trusted to {curves['trusted_e']} e")
    gain.legend()
    for axis in (gain, deviation):
        axis.grid(alpha=0.3)
    save(fig, folder, "linearity.png")


def gain_return_code(curves, folder):
    fig, (gain, back) = figure(2)
    gain.plot(curves["code"], curves["model_gain_mv"], "x-", color=COLORS["tt"], label="model tt")
    gain.plot(curves["code"], curves["transistors_gain_mv"], "o", color=COLORS["tt"], label="transistors tt")
    gain.set_ylabel("gain (mV)")
    gain.set_title("1000 electrons at 30 fF against the DAC code")
    gain.legend()
    back.plot(curves["code"], curves["model_return_ns"], "x-", color=COLORS["tt"])
    back.plot(curves["code"], curves["transistors_return_ns"], "o", color=COLORS["tt"])
    back.set_ylabel("return to 1 mV (ns)")
    back.set_xlabel("DAC code")
    for axis in (gain, back):
        axis.grid(alpha=0.3)
    save(fig, folder, "gain_return_code.png")


def baseline_leakage(curves, folder):
    fig, axis = figure()
    axis.plot(curves["leakage_na"], curves["model_mv"], color=COLORS["tt"], label="model tt")
    axis.plot(curves["transistors_na"], curves["transistors_mv"], "o", color=COLORS["tt"], label="transistors tt")
    axis.axvline(curves["limit_na"], color="gray", linestyle=":", linewidth=1, label="2Ip")
    axis.set_xlabel("leakage (nA)")
    axis.set_ylabel("baseline against 1 nA (mV)")
    axis.set_title("Baseline against leakage, code 20, 30 fF")
    axis.grid(alpha=0.3)
    axis.legend()
    save(fig, folder, "baseline_leakage.png")


def gain_collection(curves, folder):
    fig, axis = figure()
    axis.plot(curves["collection_ns"], curves["gain_mv"], "o-", color=COLORS["tt"], markersize=4)
    axis.set_xlabel("charge collection time (ns)")
    axis.set_ylabel("gain for 1000 e (mV)")
    axis.set_title("Model at tt, 30 fF, code 20")
    axis.grid(alpha=0.3)
    save(fig, folder, "gain_collection.png")


def pulse_corners(curves, folder):
    fig, axis = figure()
    for corner in CORNERS:
        trace = curves[corner]
        axis.plot(trace["t_ns"], trace["transistors_mv"], color=COLORS[corner], label=f"transistors {corner}")
        axis.plot(trace["t_ns"], trace["model_mv"], color=COLORS[corner], linestyle="--", linewidth=0.8,
                  label=f"model {corner}")
    axis.set_xlabel("time after the charge (ns)")
    axis.set_ylabel("out against baseline (mV)")
    axis.set_title("1000 electrons at 30 fF, code 20")
    axis.grid(alpha=0.3)
    axis.legend(ncol=2, fontsize="small")
    save(fig, folder, "pulse_corners.png")


def dac_transfer(curves, folder):
    fig, (current, deviation) = figure(2)
    codes = curves["code"]
    colors = ["tab:blue", "tab:orange", "tab:purple", "tab:brown", "tab:olive"]
    for color, (seed, sample) in zip(colors, curves["samples"].items()):
        for key, style, label in (("untrimmed_na", "--", "trim 16"), ("trimmed_na", "-", f"trim {sample['trim']}")):
            values = sample[key]
            current.plot(codes, values, style, marker="o", markersize=3, color=color,
                         label=f"sample {seed}, {label}")
            deviation.plot(codes, [(v / c - 1) * 100 for v, c in zip(values, codes)], style, marker="o",
                           markersize=3, color=color)
    current.plot(codes, codes, ":", color="gray", label="1 nA a code")
    current.set_ylabel("idac_mon (nA)")
    current.set_title("DAC transfer at tt, mismatch samples")
    current.legend(fontsize="x-small", ncol=2)
    deviation.set_ylabel("from 1 nA a code (%)")
    deviation.set_xlabel("DAC code")
    for axis in (current, deviation):
        axis.grid(alpha=0.3)
    save(fig, folder, "dac_transfer.png")


PLOTS = {"enc_cdet": enc_cdet, "pulse_train": pulse_train, "linearity": linearity,
         "gain_return_code": gain_return_code, "baseline_leakage": baseline_leakage,
         "gain_collection": gain_collection, "pulse_corners": pulse_corners, "dac_transfer": dac_transfer}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots",
                                     description="Plots of the records that model.records wrote.")
    parser.add_argument("curves", nargs="?", default=str(ROOT / "build" / "records" / "curves.json"))
    parser.add_argument("folder", nargs="?", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    try:
        curves = json.loads(Path(args.curves).read_text())
    except OSError as error:
        print(f"plots: {args.curves}: cannot read ({error.strerror}); run make records first", file=sys.stderr)
        return 1
    except json.JSONDecodeError as error:
        print(f"plots: {args.curves}: not a curve file ({error.msg}, line {error.lineno})", file=sys.stderr)
        return 1
    missing = [name for name in PLOTS if name not in curves]
    if missing:
        print(f"plots: {args.curves} lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS.items():
        plot(curves[name], args.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
