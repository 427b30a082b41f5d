"""Model of the differential eye, the common-mode ripple and the random jitter of lvds_tx."""

import json
import math
from dataclasses import dataclass

import numpy as np

from . import eye

# the eye measurement's phase grid, so that it samples the model on its own points
STEPS_PER_BIT = 96


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or out of its physical range."""


# name: (unit, sign), where sign is "positive" or "any"
SCALARS = {
    "bridge_current_high": ("A", "positive"),
    "bridge_current_low": ("A", "positive"),
    "switch_drop_p": ("V", "positive"),
    "switch_drop_n": ("V", "positive"),
    "divider_resistance": ("ohm", "positive"),
    "load_resistance": ("ohm", "positive"),
    "pad_capacitance": ("F", "positive"),
    "trace_capacitance": ("F", "positive"),
    "output_capacitance": ("F", "positive"),
    "gate_edge": ("s", "positive"),
    "skew_rise": ("s", "any"),
    "skew_fall": ("s", "any"),
    "delay_rise": ("s", "positive"),
    "delay_fall": ("s", "positive"),
    "loop_gain": ("1", "positive"),
    "unity_gain_frequency": ("Hz", "positive"),
    "phase_margin": ("deg", "positive"),
    "output_noise": ("V", "positive"),
    "edge_slope": ("V/s", "positive"),
    "charge_step": ("s", "positive"),
    "reference_voltage": ("V", "positive"),
    "control_voltage": ("V", "positive"),
    "balanced_voltage": ("V", "positive"),
    "amplifier_gain": ("1", "positive"),
}
WAVES = {"charge_rise": "C", "charge_fall": "C"}


@dataclass(frozen=True)
class Parameters:
    bridge_current_high: float
    bridge_current_low: float
    switch_drop_p: float
    switch_drop_n: float
    divider_resistance: float
    load_resistance: float
    pad_capacitance: float
    trace_capacitance: float
    output_capacitance: float
    gate_edge: float
    skew_rise: float
    skew_fall: float
    delay_rise: float
    delay_fall: float
    loop_gain: float
    unity_gain_frequency: float
    phase_margin: float
    output_noise: float
    edge_slope: float
    charge_step: float
    reference_voltage: float
    control_voltage: float
    balanced_voltage: float
    amplifier_gain: float
    charge_rise: tuple
    charge_fall: tuple


def _number(name, value, sign):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {name} is not a finite number: {value!r}")
    if sign == "positive" and value <= 0:
        raise ParameterError(f"parameter {name} must be positive, not {value!r}")
    return float(value)


def parameters(values):
    """Parameters from a mapping, each checked for presence, type and sign."""
    if not isinstance(values, dict):
        raise ParameterError("the parameters are not a mapping of names to values")
    missing = sorted((set(SCALARS) | set(WAVES)) - set(values))
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    unknown = sorted(set(values) - set(SCALARS) - set(WAVES))
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    checked = {name: _number(name, values[name], sign) for name, (_, sign) in SCALARS.items()}
    for name in WAVES:
        wave = values[name]
        if not isinstance(wave, list) or len(wave) < 2:
            raise ParameterError(f"parameter {name} must be a list of at least two samples")
        checked[name] = tuple(_number(f"{name}[{index}]", value, "any") for index, value in enumerate(wave))
    return Parameters(**checked)


def load(path):
    """Parameters from a JSON file written by the model bench."""
    try:
        with open(path) as handle:
            values = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file: {error}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a JSON parameter file: {error}") from None
    return parameters(values)


def save(path, values):
    """Writes a mapping of parameters after checking it, so that a bad file is never left."""
    parameters(values)
    with open(path, "w") as handle:
        json.dump(values, handle, indent=1, sort_keys=True)


# static levels

def parallel_resistance(p):
    """R_P = R_L R_D / (R_L + R_D), the load in parallel with the divider."""
    return p.load_resistance * p.divider_resistance / (p.load_resistance + p.divider_resistance)


def swing(p, state):
    """V_S = I_B R_P in one data state. The switch drops set TOP and BOT, not the swing,
    because a current source feeds each end of the bridge."""
    current = p.bridge_current_high if state else p.bridge_current_low
    return current * parallel_resistance(p)


def top_and_bottom(p, vcm):
    """V_TOP = V_CM + V_S/2 + V_DP and V_BOT = V_CM - V_S/2 - V_DN, data high."""
    half = swing(p, 1) / 2
    return vcm + half + p.switch_drop_p, vcm - half - p.switch_drop_n


def static_common_mode(p):
    """V_CM = V_REF + (V_CTRL - V_M) / A_OTA. V_CTRL is the top-source gate voltage at which the
    top current matches the tail, V_M the amplifier's output at zero input, so the difference
    is the top and tail current mismatch that the loop must null, and A_OTA times the plant
    gain is the loop gain A_0. The amplifier's random offset is not in this figure."""
    return p.reference_voltage + (p.control_voltage - p.balanced_voltage) / p.amplifier_gain


# time constants

def load_capacitance(p):
    """C_O = C_PAD + C_TRACE + C_X on each output."""
    return p.pad_capacitance + p.trace_capacitance + p.output_capacitance


def time_constant(p):
    """tau_O = R_P C_O / 2, the differential output pole."""
    return parallel_resistance(p) * load_capacitance(p) / 2


def steering_time(p, rising):
    """t_S = t_G + |delta|: the gate edge, widened by the skew between A and B."""
    return p.gate_edge + abs(p.skew_rise if rising else p.skew_fall)


def loop_poles(p):
    """(omega_1, omega_2) of L(s) = A_0 / ((1 + s/omega_1)(1 + s/omega_2)) with |L| = 1 at
    omega_U and a phase of PM - 180 degrees there."""
    omega_u = 2 * math.pi * p.unity_gain_frequency
    phi = math.radians(180 - p.phase_margin)
    low, high = max(0.0, phi - math.pi / 2), phi / 2

    def excess(theta):
        return (1 + math.tan(phi - theta) ** 2) * (1 + math.tan(theta) ** 2) - p.loop_gain ** 2

    if not 0 < phi < math.pi or excess(high) >= 0 or (low > 0 and excess(low + 1e-12) <= 0):
        raise ParameterError(f"no two-pole loop has a gain of {p.loop_gain:.4g}, a unity-gain "
                             f"frequency of {p.unity_gain_frequency:.4g} Hz and {p.phase_margin:.4g} degrees of margin")
    low += 1e-12
    for _ in range(200):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    theta = (low + high) / 2
    return omega_u / math.tan(phi - theta), omega_u / math.tan(theta)


def closed_loop_response(p, step, duration):
    """Samples of h_T(t) dt, the impulse response of T(s) = L / (1 + L)."""
    omega_1, omega_2 = loop_poles(p)
    gain = p.loop_gain * omega_1 * omega_2
    poles = np.roots([1.0, omega_1 + omega_2, omega_1 * omega_2 * (1 + p.loop_gain)])
    time = np.arange(int(duration / step)) * step
    if abs(poles[0] - poles[1]) < 1e-9 * abs(poles[0]):
        response = gain * time * np.exp(poles[0] * time)
    else:
        response = gain * (np.exp(poles[0] * time) - np.exp(poles[1] * time)) / (poles[0] - poles[1])
    return np.real(response) * step


def _convolve(signal, kernel):
    size = len(signal) + len(kernel) - 1
    length = 1 << (size - 1).bit_length()
    product = np.fft.irfft(np.fft.rfft(signal, length) * np.fft.rfft(kernel, length), length)
    return product[:len(signal)]


# waveforms

def _grid(bits, step):
    """Sample times of a stream, with four bits after it for the driver's latency."""
    return np.arange((len(bits) + 4) * STEPS_PER_BIT) * step


def _edges(bits):
    """Indices of the bits that differ from the one before."""
    return np.flatnonzero(bits[1:] != bits[:-1]) + 1


def edge_response(time, width, tau):
    """r(t): a unit step ramped over width, centred at t = 0, through the pole tau."""
    time = np.asarray(time, dtype=float)
    ramp = np.clip(time + width / 2, 0.0, width)
    inside = (ramp - tau * (1 - np.exp(-ramp / tau))) / width
    spread = 2 * tau / width * math.sinh(width / (2 * tau))
    after = 1 - spread * np.exp(-np.maximum(time, width / 2) / tau)
    return np.where(time <= width / 2, inside, after)


def differential(p, bits, period, step):
    """v_D(t) = V_D0 + sum of dV_k r(t - t_k), each edge a step from -V_S0 to V_S1 or back,
    at t_k = k T + t_D, ramped over t_S and shaped by tau_O."""
    bits = np.asarray(bits, dtype=bool)
    time = _grid(bits, step)
    levels = np.where(bits, swing(p, 1), -swing(p, 0))
    tau = time_constant(p)
    window = int(25 * tau / step) + 2
    vdiff = np.full(len(time), levels[0])
    settled = np.zeros(len(time) + 1)
    last = -np.inf
    for index in _edges(bits):
        rising = bool(bits[index])
        centre = index * period + (p.delay_rise if rising else p.delay_fall)
        width = steering_time(p, rising)
        if width >= period or centre - width / 2 <= last:
            raise ParameterError(f"edges of {width * 1e12:.0f} ps overlap at a bit period of {period * 1e12:.0f} ps")
        last = centre + width / 2
        change = levels[index] - levels[index - 1]
        first = max(0, int((centre - width / 2) / step))
        stop = min(len(time), first + window)
        vdiff[first:stop] += change * edge_response(time[first:stop] - centre, width, tau)
        settled[stop] += change
    return time, vdiff + np.cumsum(settled)[:-1]


def edge_charge(p, rising, step):
    """q_E(t) on the outputs after one data edge, from the single-edge run, with an
    exponential tail of tau_O after the measured window."""
    wave = np.asarray(p.charge_rise if rising else p.charge_fall)
    measured = np.arange(len(wave)) * p.charge_step
    tau = time_constant(p)
    time = np.arange(int((measured[-1] + 25 * tau) / step) + 1) * step
    inside = np.interp(time, measured, wave)
    tail = wave[-1] * np.exp(-(time - measured[-1]) / tau)
    return np.where(time <= measured[-1], inside, tail)


def common_mode(p, bits, period, step):
    """v_CM(t) - V_CM0: the charge q_E that each edge puts on 2 C_O, less the loop's
    answer h_T, so that the output sees d(t) / (1 + L)."""
    bits = np.asarray(bits, dtype=bool)
    time = _grid(bits, step)
    disturbance = np.zeros_like(time)
    kernels = {rising: edge_charge(p, rising, step) / (2 * load_capacitance(p)) for rising in (True, False)}
    for index in _edges(bits):
        kernel = kernels[bool(bits[index])]
        start = int(round(index * period / step))
        stop = min(len(time), start + len(kernel))
        disturbance[start:stop] += kernel[:stop - start]
    loop = closed_loop_response(p, step, 40 / (2 * math.pi * p.unity_gain_frequency))
    return time, disturbance - _convolve(disturbance, loop)


@dataclass
class Prediction:
    eye_height: float
    ripple: float
    errors: int
    time: np.ndarray
    differential: np.ndarray
    common_mode: np.ndarray


def predict(p, bits, first, judged, period):
    """Eye height and common-mode ripple over the judged bits, which start at index first
    of the played stream bits."""
    step = period / STEPS_PER_BIT
    time, vdiff = differential(p, bits, period, step)
    _, vcm = common_mode(p, bits, period, step)
    result = eye.eye(time, vdiff, judged, first, period)
    start, stop = first * period, (first + len(judged)) * period
    return Prediction(result.height, eye.ripple(time, vcm, start, stop), result.errors, time, vdiff, vcm)


def random_jitter(p):
    """sigma_T = sigma_V / S: the output noise of .noise over the receiver's band, divided
    by the slope of v_D at its crossing. An estimate, since ngspice has no periodic noise."""
    return p.output_noise / p.edge_slope
