import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import fsolve

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23

NODES = ("in", "out", "tail_a", "tail_b", "deg_bias")
IN, OUT, TAIL_A, TAIL_B, DEG_BIAS = range(5)
COUNT = len(NODES)
HOLD, FOLLOWER = COUNT, COUNT + 1

# the sensor's induced current: a linear rise over the collection time and a 1 ns fall
COLLECTION_S = 8e-9
FALL_S = 1e-9


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    temperature_c: float
    pair_current: float
    leakage: float
    slope: float
    thermal_voltage: float
    mirror_ratio: float
    hold_time: float
    capacitance: list
    conductance: list
    follower_gain: float
    follower_time: float
    noise_frequency: list
    noise_in: list
    noise_out: list

    def write(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def read(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror})") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not a parameter file ({error.msg}, line {error.lineno})") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a parameter file")
        names = list(cls.__dataclass_fields__)
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ModelError(f"{path}: lacks {', '.join(missing) or 'nothing'}, "
                             f"unknown {', '.join(unknown) or 'nothing'}")
        parameters = cls(**data)
        parameters.check(path)
        return parameters

    def check(self, source="parameters"):
        positive = ["pair_current", "slope", "thermal_voltage", "mirror_ratio", "hold_time",
                    "follower_gain", "follower_time"]
        for name in positive + ["temperature_c", "leakage"]:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{source}: {name} is not a number: {value!r}")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{source}: {name} must be positive, not {getattr(self, name)!r}")
        if self.leakage < 0 or self.leakage >= 2 * self.pair_current:
            raise ModelError(f"{source}: leakage {self.leakage!r} A lies outside 0 to 2Ip")
        for name in ("capacitance", "conductance"):
            matrix = _array(getattr(self, name), name, source)
            if matrix.shape != (COUNT, COUNT):
                raise ModelError(f"{source}: {name} is {matrix.shape}, not {COUNT} by {COUNT}")
        frequency = _array(self.noise_frequency, "noise_frequency", source)
        if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise ModelError(f"{source}: noise_frequency must rise from a positive value")
        for name in ("noise_in", "noise_out"):
            density = _array(getattr(self, name), name, source)
            if density.shape != frequency.shape or np.any(density <= 0):
                raise ModelError(f"{source}: {name} must hold a positive density at every frequency")
        if np.linalg.matrix_rank(np.asarray(self.capacitance, dtype=float)) < COUNT:
            raise ModelError(f"{source}: the capacitance matrix is singular")


def _array(value, name, source):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{source}: {name} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{source}: {name} holds NaN or infinite values")
    return array


def pair_admittance(frequency, mk1, mk2, slope, thermal_voltage, mirror_ratio, hold_time):
    """Small-signal admittance of the pair and of MC through the hold, at the pair's currents."""
    hold = mirror_ratio / (1 + 2j * np.pi * frequency * hold_time)
    pair = np.zeros((COUNT, COUNT), dtype=complex)
    pair[IN, TAIL_A] = -mk1 / thermal_voltage
    pair[TAIL_A, TAIL_A] = mk1 / thermal_voltage
    pair[TAIL_B, OUT] = -mk2 / (slope * thermal_voltage)
    pair[TAIL_B, TAIL_B] = mk2 / thermal_voltage
    pair[IN, OUT] = -hold * mk2 / (slope * thermal_voltage)
    pair[IN, TAIL_B] = hold * mk2 / thermal_voltage
    return pair


def induced_current(t, charges, collection=COLLECTION_S):
    """Current the sensor sinks from the pixel for a list of (time, electrons)."""
    current = np.zeros_like(np.asarray(t, dtype=float))
    for start, electrons in charges:
        peak = 2 * electrons * ELECTRON / (collection + FALL_S)
        current = current + np.interp(t, [start, start + collection, start + collection + FALL_S],
                                      [0.0, peak, 0.0], left=0.0, right=0.0)
    return current


class Channel:
    """The channel's nodes in, out, tail_a, tail_b and deg_bias, the Krummenacher pair in weak inversion,
    the hold of MD, Ch and MC, and the follower, around the rest point of the block runs.

    Every node obeys C dv/dt = i_sensor - G (v - v0) - (i_pair - i_pair0), where G and C hold the
    amplifier and everything else that the block runs saw, and i_pair are the currents that the
    pair and the compensation device MC take out of each node.
    """

    def __init__(self, parameters, cdet=30e-15, leakage=None, collection=COLLECTION_S):
        parameters.check()
        if not collection > 0:
            raise ModelError(f"collection time {collection!r} s is not positive")
        self.parameters = parameters
        self.cdet = cdet
        self.collection = collection
        self.leakage = parameters.leakage if leakage is None else leakage
        if not 0 <= self.leakage < 2 * parameters.pair_current:
            raise ModelError(f"leakage {self.leakage:g} A lies outside 0 to 2Ip")

        self.conductance = np.asarray(parameters.conductance, dtype=float)
        self.capacitance = np.asarray(parameters.capacitance, dtype=float).copy()
        self.capacitance[IN, IN] += cdet
        self.capacitance_inverse = np.linalg.inv(self.capacitance)

        # pair at the rest of the block runs: MC carries k times MK2, which is MK1 plus the leakage
        p = parameters
        self.mk2_rest = (2 * p.pair_current + p.leakage) / (1 + p.mirror_ratio)
        self.mk1_rest = 2 * p.pair_current - self.mk2_rest
        self.rest = self._rest(self.leakage)

    def pair(self, dv):
        """Currents of MK1 and MK2: each side's gate against its own tail, in weak inversion."""
        p = self.parameters
        mk1 = self.mk1_rest * np.exp(-dv[TAIL_A] / p.thermal_voltage)
        mk2 = self.mk2_rest * np.exp((dv[OUT] - p.slope * dv[TAIL_B]) / (p.slope * p.thermal_voltage))
        return mk1, mk2

    def _leaving(self, dv, hold):
        # currents that the pair and MC take out of each node, against the rest
        mk1, mk2 = self.pair(dv)
        leaving = np.zeros(COUNT)
        leaving[IN] = (mk1 - self.mk1_rest) - hold
        leaving[TAIL_A] = -(mk1 - self.mk1_rest)
        leaving[TAIL_B] = -(mk2 - self.mk2_rest)
        return leaving

    def _drive(self, current):
        drive = np.zeros(COUNT)
        drive[IN] = current
        return drive

    def _rest(self, leakage):
        # static balance: no capacitor current, and MC at k times MK2
        drive = self._drive(-(leakage - self.parameters.leakage))
        k = self.parameters.mirror_ratio

        def balance(dv):
            _, mk2 = self.pair(dv)
            hold = k * (mk2 - self.mk2_rest)
            return (drive - self.conductance @ dv - self._leaving(dv, hold)) * 1e9

        dv, _, status, message = fsolve(balance, np.zeros(COUNT), full_output=True, xtol=1e-12)
        if status != 1 or np.max(np.abs(balance(dv))) > 1e-6:
            raise ModelError(f"no rest point at {leakage:g} A of leakage: {message}")
        _, mk2 = self.pair(dv)
        hold = k * (mk2 - self.mk2_rest)
        return np.concatenate([dv, [hold, self.parameters.follower_gain * dv[OUT]]])

    def derivative(self, t, state, charges):
        p = self.parameters
        dv, hold, follower = state[:COUNT], state[HOLD], state[FOLLOWER]
        _, mk2 = self.pair(dv)
        drive = self._drive(-(self.leakage - p.leakage) - induced_current(t, charges, self.collection))
        dv_dt = self.capacitance_inverse @ (drive - self.conductance @ dv - self._leaving(dv, hold))
        hold_dt = (p.mirror_ratio * (mk2 - self.mk2_rest) - hold) / p.hold_time
        follower_dt = (p.follower_gain * dv[OUT] - follower) / p.follower_time
        return np.concatenate([dv_dt, [hold_dt, follower_dt]])

    def jacobian(self, t, state, charges):
        p = self.parameters
        mk1, mk2 = self.pair(state[:COUNT])
        leaving = np.zeros((COUNT, COUNT + 1))
        leaving[IN, TAIL_A] = -mk1 / p.thermal_voltage
        leaving[TAIL_A, TAIL_A] = mk1 / p.thermal_voltage
        leaving[TAIL_B, OUT] = -mk2 / (p.slope * p.thermal_voltage)
        leaving[TAIL_B, TAIL_B] = mk2 / p.thermal_voltage
        leaving[IN, HOLD] = -1.0
        jacobian = np.zeros((COUNT + 2, COUNT + 2))
        network = np.hstack([self.conductance, np.zeros((COUNT, 1))])
        jacobian[:COUNT, :COUNT + 1] = -self.capacitance_inverse @ (network + leaving)
        jacobian[HOLD, OUT] = p.mirror_ratio * mk2 / (p.slope * p.thermal_voltage) / p.hold_time
        jacobian[HOLD, TAIL_B] = -p.mirror_ratio * mk2 / p.thermal_voltage / p.hold_time
        jacobian[HOLD, HOLD] = -1.0 / p.hold_time
        jacobian[FOLLOWER, OUT] = p.follower_gain / p.follower_time
        jacobian[FOLLOWER, FOLLOWER] = -1.0 / p.follower_time
        return jacobian

    def response(self, times, charges):
        """Follower output against its rest at the block runs' leakage, in V, at the given times.

        The run is cut at every edge of the induced current, so that no step skips a pulse.
        """
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0):
            raise ModelError("times must rise")
        edges = {times[0], times[-1]}
        for start, _ in charges:
            edges.update({start, start + self.collection, start + self.collection + FALL_S})
        edges = sorted(edge for edge in edges if times[0] <= edge <= times[-1])

        state = self.rest.copy()
        output = np.full_like(times, np.nan)
        output[0] = state[FOLLOWER]
        tolerance = np.array([1e-9] * COUNT + [1e-15, 1e-9])
        for begin, end in zip(edges[:-1], edges[1:]):
            inside = (times > begin) & (times < end)
            samples = np.concatenate([times[inside], [end]])
            solution = solve_ivp(self.derivative, (begin, end), state, method="Radau", args=(charges,),
                                 jac=self.jacobian, t_eval=samples, rtol=1e-7, atol=tolerance,
                                 max_step=(end - begin) / 4)
            if not solution.success:
                raise ModelError(f"integration failed from {begin:g} to {end:g} s: {solution.message}")
            output[inside] = solution.y[FOLLOWER, :-1]
            output[times == end] = solution.y[FOLLOWER, -1]
            state = solution.y[:, -1]
        return output

    def baseline(self, leakage):
        """Follower output at rest for another leakage, against the block runs' rest, in V."""
        return float(self._rest(leakage)[FOLLOWER])

    def pulse(self, electrons=1000, t0=1e-6, stop=2.5e-6, step=0.2e-9):
        """Gain, peaking and return of one charge, measured as the transistor pulse is."""
        times = np.arange(0.0, stop + step / 2, step)
        output = self.response(times, [(t0, electrons)])
        return measure.pulse(times, output, t0)

    def admittance(self, frequency):
        """Small-signal admittance of the nodes at rest, with the detector."""
        p = self.parameters
        omega = 2 * np.pi * frequency
        mk1, mk2 = self.pair(self.rest[:COUNT])
        pair = pair_admittance(frequency, mk1, mk2, p.slope, p.thermal_voltage, p.mirror_ratio, p.hold_time)
        return self.conductance + 1j * omega * self.capacitance + pair

    def feedback_transconductance(self, frequency):
        """Current that the pair and MC take out of in per volt at fb, with in and out held and
        the tails free; above the hold pole it is Ip / (2 n U) for a pair on one tail."""
        y = self.admittance(frequency)
        held, free = [IN, OUT], [TAIL_A, TAIL_B, DEG_BIAS]
        reduced = y[np.ix_(held, held)] - y[np.ix_(held, free)] @ np.linalg.solve(
            y[np.ix_(free, free)], y[np.ix_(free, held)])
        return -reduced[0, 1]

    def transfer(self, frequency, node):
        """Follower output per unit current injected into a node."""
        p = self.parameters
        drive = np.zeros(COUNT)
        drive[node] = 1.0
        voltages = np.linalg.solve(self.admittance(frequency), drive)
        return voltages[OUT] * p.follower_gain / (1 + 2j * np.pi * frequency * p.follower_time)

    def parallel_noise(self, frequency):
        """Current noise at in, A^2/Hz: the channel's own (MK1, MC and the tails, from the block
        runs), the leakage's shot noise, and the shot noise of the change in MK1 and MC."""
        p = self.parameters
        own = _log_interpolate(frequency, p.noise_frequency, p.noise_in)
        mk1, _ = self.pair(self.rest[:COUNT])
        change = (mk1 - self.mk1_rest) + self.rest[HOLD]
        return own + 2 * ELECTRON * (self.leakage + change)

    def series_noise(self, frequency):
        """Current noise at out with in held, A^2/Hz: M1, its load and the cascodes."""
        p = self.parameters
        return _log_interpolate(frequency, p.noise_frequency, p.noise_out)

    def output_noise(self, frequency):
        """Noise density at the follower output, V/sqrt(Hz)."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        parallel = self.parallel_noise(frequency)
        series = self.series_noise(frequency)
        density = np.empty_like(frequency)
        for index, f in enumerate(frequency):
            density[index] = math.sqrt(abs(self.transfer(f, IN)) ** 2 * parallel[index]
                                       + abs(self.transfer(f, OUT)) ** 2 * series[index])
        return density

    def enc(self, electrons=1000, low=1e3, high=1e9, points_per_decade=20):
        """Equivalent noise charge in electrons: output rms from low to high over the gain."""
        p = self.parameters
        if low < p.noise_frequency[0] * (1 - 1e-9) or high > p.noise_frequency[-1] * (1 + 1e-9):
            raise ModelError(f"noise is known from {p.noise_frequency[0]:g} to {p.noise_frequency[-1]:g} Hz")
        decades = math.log10(high / low)
        frequency = np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)
        rms = measure.integrated_noise(frequency, self.output_noise(frequency), low, high)
        gain = self.pulse(electrons)["gain_mv"] * 1e-3
        return measure.enc(rms, gain, electrons)["enc_e"]


def _log_interpolate(frequency, known_frequency, known_density):
    frequency = np.asarray(frequency, dtype=float)
    known_frequency = np.asarray(known_frequency, dtype=float)
    if np.any(frequency < known_frequency[0] * (1 - 1e-9)) or np.any(frequency > known_frequency[-1] * (1 + 1e-9)):
        raise ModelError("frequency outside the noise runs")
    return np.exp(np.interp(np.log(frequency), np.log(known_frequency), np.log(known_density)))
