import os
import sys

import numpy as np


def read_complex(path, columns):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a wrdata table ({error})") from None
    if data.shape[0] < 3 or data.shape[1] < 3 * columns:
        raise ValueError(f"{path}: expected {columns} complex vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    frequency = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return frequency, vectors


def return_ratio(voltage_forward, voltage_return, current_forward, current_return):
    # both injections of the general feedback theorem; each ratio is positive for negative feedback
    tv = -voltage_return / voltage_forward
    ti = -current_return / current_forward
    return (tv * ti - 1) / (2 + tv + ti)


def wrapped(degrees):
    return 180 - np.mod(180 - degrees, 360)


def phase_margins(frequency, loop):
    magnitude = np.abs(loop)
    # where the unwrapped phase starts depends on the first sample, so a margin read from it can
    # be a turn away and is wrapped to (-180, 180]
    phase = np.unwrap(np.angle(loop))
    margins = []
    for k in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossing = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
        at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((crossing, float(wrapped(180 + np.degrees(at_crossing)))))
    if not margins:
        raise ValueError("the loop gain never falls through 1 in the swept range")
    return margins


def worst_margin(frequency, loop):
    return min(phase_margins(frequency, loop), key=lambda pair: pair[1])


def main(folder):
    frequency, (driver_side, load_side) = read_complex(os.path.join(folder, "loop_voltage.txt"), 2)
    frequency_i, (through_probe,) = read_complex(os.path.join(folder, "loop_current.txt"), 1)
    if len(frequency_i) != len(frequency) or not np.allclose(frequency_i, frequency):
        raise ValueError("the two injections were swept over different frequencies")

    # the probe source runs from the load side to the driver side, so its current is the return
    current_forward = -through_probe
    current_return = -(1 - current_forward)
    loop = return_ratio(load_side, driver_side, current_forward, current_return)

    crossing, margin = worst_margin(frequency, loop)
    print(f"loop_gain_db = {20 * np.log10(np.abs(loop[0])):.2f}")
    print(f"unity_mhz = {crossing / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        sys.exit(f"loopgain: {error}")
