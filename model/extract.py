import numpy as np
from scipy.optimize import least_squares

from model.channel import COUNT, IN, OUT, TAIL_A, TAIL_B, ModelError, Parameters, pair_admittance

# the conductances and capacitances are read near the pulse's rise, which sets the gain
BAND_HZ = 10e6

# the hold pole lies near 35 kHz; above this the fb-to-in path is the pair alone
HOLD_FIT_HZ = 200e3

# a pair whose gate transconductance strays this far from I/(nU) is not in weak inversion
WEAK_INVERSION_TOLERANCE = 0.25


def _nearest(frequency, target, name):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(np.log(frequency[index] / target)) > np.log(1.3):
        raise ModelError(f"the {name} runs hold no point near {target:g} Hz")
    return index


def _check_admittance(frequency, admittance, follower):
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    follower = np.asarray(follower, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("admittance frequencies must rise from a positive value, at least 10 points")
    if admittance.shape != (frequency.size, COUNT, COUNT) or follower.shape != frequency.shape:
        raise ModelError("admittance runs do not cover in, out, tail_a, tail_b and deg_bias at every frequency")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(follower))):
        raise ModelError("admittance runs hold NaN or infinite values")
    if frequency[0] > HOLD_FIT_HZ / 100 or frequency[-1] < BAND_HZ * 10:
        raise ModelError(f"admittance runs must span {HOLD_FIT_HZ / 100:g} to {BAND_HZ * 10:g} Hz")
    return frequency, admittance, follower


def hold_path(frequency, admittance):
    """Transconductance from fb to in through MD, Ch and MC, and its time constant.

    Above the hold pole only the feedback capacitance couples out to in; below it MC follows MK2.
    """
    omega = 2 * np.pi * frequency
    coupling = -admittance[-1, IN, OUT].imag / omega[-1]
    low = frequency <= HOLD_FIT_HZ
    path = admittance[low, IN, OUT] + 1j * omega[low] * coupling
    scale = abs(path[0])
    if not scale > 0 or path[0].real >= 0:
        raise ModelError("no transconductance from fb to in through the hold")

    def error(values):
        transconductance, time = values
        residual = (-transconductance / (1 + 1j * omega[low] * time) - path) / scale
        return np.concatenate([residual.real, residual.imag])

    first_guess = [-path[0].real, 1 / (2 * np.pi * HOLD_FIT_HZ / 10)]
    fit = least_squares(error, first_guess, x_scale=first_guess, bounds=([0, 0], [np.inf, np.inf]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise ModelError("the hold path is not a single pole")
    return float(fit.x[0]), float(fit.x[1])


def follower_response(frequency, follower):
    """Low-frequency gain and time constant of the follower into its load."""
    gain = float(follower[0].real)
    if not 0 < gain < 1.05:
        raise ModelError(f"follower gain {gain:g} is not that of a follower")
    phase = -np.angle(follower / gain)
    above = np.nonzero(phase > np.radians(10))[0]
    if above.size == 0:
        raise ModelError("the follower's pole lies above the admittance runs")
    index = int(above[0])
    omega = 2 * np.pi * frequency[index]
    return gain, float(np.tan(phase[index]) / omega)


def parameters(frequency, admittance, follower, dac_tail_sink, dac_deg_source, leakage, corner,
               temperature_c, noise_frequency, noise_in, noise_out):
    """Model parameters from pin-level runs of the channel around csa_core.

    admittance[f, i, j] is the current into the network at pin i per volt at pin j, with in, out,
    tail_a, tail_b and deg_bias held; follower[f] is the follower's output per volt at out; dac_tail_sink is
    what dac8 sinks from both tails at code 20 and dac_deg_source what it sends into deg_bias.
    """
    frequency, admittance, follower = _check_admittance(frequency, admittance, follower)
    for name, value in (("DAC tail current", dac_tail_sink), ("degeneration bias current", dac_deg_source),
                        ("leakage", leakage)):
        if not np.isfinite(value) or value < 0:
            raise ModelError(f"{name} {value!r} is not a current")

    # Ip, the pair's share of the DAC's reading
    pair_current = (dac_tail_sink - dac_deg_source) / 2
    if not pair_current > leakage / 2:
        raise ModelError(f"pair current {pair_current:g} A does not carry the leakage")

    # n, from the tail_b and fb transconductances through the same hold
    slope = admittance[0, IN, TAIL_B].real / -admittance[0, IN, OUT].real
    band = _nearest(frequency, BAND_HZ, "admittance")
    gate_transconductance = -admittance[band, TAIL_B, OUT].real
    hold_transconductance, hold_time = hold_path(frequency, admittance)
    if not (1 < slope < 2.5 and gate_transconductance > 0):
        raise ModelError(f"slope factor {slope:g} or gate transconductance {gate_transconductance:g} S "
                         "is not that of a pair in weak inversion")
    mirror_ratio = hold_transconductance / gate_transconductance

    # U, from MK1's source transconductance at its rest current
    mk2 = (2 * pair_current + leakage) / (1 + mirror_ratio)
    mk1 = 2 * pair_current - mk2
    source_transconductance = -admittance[band, IN, TAIL_A].real
    if not (mk1 > 0 and source_transconductance > 0):
        raise ModelError("MK1 carries no current")
    thermal_voltage = mk1 / source_transconductance
    predicted = mk2 / (slope * thermal_voltage)
    if abs(predicted / gate_transconductance - 1) > WEAK_INVERSION_TOLERANCE:
        raise ModelError(f"MK2's transconductance {gate_transconductance:.4g} S strays from "
                         f"I/(nU) = {predicted:.4g} S")

    # the network without the pair and MC, at the band frequency
    omega = 2 * np.pi * frequency[band]
    pair = pair_admittance(frequency[band], mk1, mk2, slope, thermal_voltage, mirror_ratio, hold_time)
    rest = admittance[band] - pair

    follower_gain, follower_time = follower_response(frequency, follower)
    result = Parameters(
        corner=corner, temperature_c=float(temperature_c), pair_current=float(pair_current),
        leakage=float(leakage), slope=float(slope), thermal_voltage=float(thermal_voltage),
        mirror_ratio=float(mirror_ratio), hold_time=hold_time,
        capacitance=(rest.imag / omega).tolist(), conductance=rest.real.tolist(),
        follower_gain=follower_gain, follower_time=follower_time,
        noise_frequency=[float(f) for f in noise_frequency], noise_in=[float(s) for s in noise_in],
        noise_out=[float(s) for s in noise_out])
    result.check()
    return result
