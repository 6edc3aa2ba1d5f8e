import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402


def main(data, picture, t0=1e-6):
    t, (out, vin, *tails) = measure._vectors(data, (4,))
    figures = measure.pulse(t, out, t0, vin, tails)
    for name in ("gain_mv", "peaking_ns", "return_ns"):
        print(f"{name} = {figures[name]:.4g}")

    shown = (t > t0 - 50e-9) & (t < t0 + 600e-9)
    time_ns = (t[shown] - t0) * 1e9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time_ns, (out[shown] - figures["baseline_mv"] * 1e-3) * 1e3)
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlabel("time after the charge arrives (ns)")
    axes.set_ylabel("out minus baseline (mV)")
    axes.set_title("1000 electrons at 30 fF, code 20, tt (extracted core)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except measure.MeasureError as error:
        sys.exit(f"plot_pulse: {error}")
