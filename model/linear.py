"""Linear loop model"""

import math

import numpy as np

from model.parameters import LoopParameters

JITTER_LOW = 10e3
JITTER_HIGH = 62.5e6
HALF_POWER = 1 / math.sqrt(2)


def _s(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


def shunt_admittance(params: LoopParameters, frequency):
    """Admittance from the pump node to ground: C2, R1 into C1 and R3 into C3."""
    s = _s(frequency)
    c3 = params.c3_total
    return s * params.c2 + s * params.c1 / (1 + s * params.r1 * params.c1) + s * c3 / (1 + s * params.r3 * c3)


def third_pole(params: LoopParameters, frequency):
    """VCTRL over the pump node voltage."""
    return 1 / (1 + _s(frequency) * params.r3 * params.c3_total)


def transimpedance(params: LoopParameters, frequency):
    """Z(s): VCTRL over the pump current."""
    return third_pole(params, frequency) / shunt_admittance(params, frequency)


def delay(params: LoopParameters, frequency):
    """The PFD samples once a reference period, which costs half a period on average."""
    if not params.sampling_delay:
        return np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
    return np.exp(-_s(frequency) * params.t_ref / 2)


def open_loop(params: LoopParameters, frequency):
    """G(s) = K Z(s) KVCO / (N s), with the sampling delay.

    K is the pump's gain at rest where measured, else its DC current (LoopParameters.pump_gain).
    KVCO is in Hz/V, so the 2 pi of the PFD gain K / (2 pi) and that of the oscillator cancel.
    """
    s = _s(frequency)
    return params.pump_gain * transimpedance(params, frequency) * params.kvco_hz_per_v / (params.divide * s) * delay(params, frequency)


def open_loop_phase_deg(params: LoopParameters, frequency):
    """Phase of G without wrapping: each factor's angle lies within its own quadrant."""
    frequency = np.asarray(frequency, dtype=float)
    angle = np.angle(1 / shunt_admittance(params, frequency)) + np.angle(third_pole(params, frequency)) - math.pi / 2
    if params.sampling_delay:
        angle = angle - 2 * math.pi * frequency * params.t_ref / 2
    return np.degrees(angle)


def closed_loop(params: LoopParameters, frequency):
    """Output phase over N times the reference phase: G / (1 + G)."""
    gain = open_loop(params, frequency)
    return gain / (1 + gain)


def error_transfer(params: LoopParameters, frequency):
    """1 / (1 + G), which shapes the oscillator's own noise."""
    return 1 / (1 + open_loop(params, frequency))


def _grid(params, points=4000):
    return np.logspace(math.log10(params.f_ref * 1e-6), math.log10(params.f_ref / 2), points)


def _refine(function, low, high, iterations=80):
    """Bisect in log frequency for the sign change of FUNCTION between LOW and HIGH."""
    sign_low = function(low) > 0
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == sign_low:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover_hz(params: LoopParameters):
    """Lowest frequency at which |G| falls through 1."""
    grid = _grid(params)
    above = np.abs(open_loop(params, grid)) >= 1
    if not above[0]:
        raise ValueError("the open-loop gain is below 1 at the lowest frequency")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise ValueError("the open-loop gain never falls below 1 under half the reference frequency")
    k = falls[0]
    return _refine(lambda f: abs(open_loop(params, f)) - 1, grid[k], grid[k + 1])


def phase_margin_deg(params: LoopParameters):
    return float(180 + open_loop_phase_deg(params, crossover_hz(params)))


def bandwidth_hz(params: LoopParameters):
    """Closed-loop -3 dB frequency of the phase transfer, past any peaking."""
    grid = _grid(params)
    magnitude = np.abs(closed_loop(params, grid))
    if magnitude[0] < HALF_POWER:
        raise ValueError("the closed-loop gain is under -3 dB at the lowest frequency")
    below = magnitude < HALF_POWER
    falls = np.flatnonzero(~below[:-1] & below[1:])
    if falls.size == 0:
        raise ValueError("the closed-loop gain never falls 3 dB under half the reference frequency")
    k = falls[-1]
    return _refine(lambda f: abs(closed_loop(params, f)) - HALF_POWER, grid[k], grid[k + 1])


def reset_offset_s(params: LoopParameters):
    """Static phase offset from the pump's mismatch over the PFD's reset pulse, in seconds.

    Both currents flow for the reset pulse every cycle, so the loop settles where the error's charge
    cancels (Icp up - Icp down) times the pulse; the sign is that of the up current's excess. The
    overlap adds the same charge at every error, so it moves neither the loop gain nor bandwidth and
    phase margin.
    """
    return params.reset_pulse * (params.icp_up - params.icp_down) / params.icp


def _spectrum(offset_hz, dbc_hz, name, frequency):
    """Single-sideband dBc/Hz at FREQUENCY, log-linear between points, as rad^2/Hz."""
    offset = np.asarray(offset_hz, dtype=float).ravel()
    level = np.asarray(dbc_hz, dtype=float).ravel()
    if offset.size < 2 or offset.size != level.size:
        raise ValueError(f"the {name} spectrum needs at least 2 points of offset and level")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(level))):
        raise ValueError(f"the {name} spectrum holds a value that is not a finite number")
    if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        raise ValueError(f"the {name} spectrum's offsets must be positive and rise strictly")
    if offset[0] > frequency[0] * (1 + 1e-9) or offset[-1] < frequency[-1] * (1 - 1e-9):
        raise ValueError(
            f"the {name} spectrum covers {offset[0]:.3g} to {offset[-1]:.3g} Hz, short of "
            f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz"
        )
    return 2 * 10 ** (np.interp(np.log10(frequency), np.log10(offset), level) / 10)


def integrated_jitter_s(params: LoopParameters, vco, inputs=(), low=JITTER_LOW, high=JITTER_HIGH, points=4000):
    """RMS jitter of the output from LOW to HIGH Hz.

    VCO is (offset_hz, dbc_hz) of the free-running oscillator at the output, or None to leave it
    out. INPUTS holds (offset_hz, dbc_hz) spectra referred to the PFD input at the reference
    frequency (reference, pump, divider); each is multiplied by N^2 and shaped by the closed loop.
    """
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    total = np.zeros(points)
    if vco is not None:
        total = _spectrum(*vco, "VCO", frequency) * np.abs(error_transfer(params, frequency)) ** 2
    in_band = np.abs(closed_loop(params, frequency)) ** 2 * params.divide**2
    for index, source in enumerate(inputs):
        total = total + _spectrum(*source, f"input {index}", frequency) * in_band
    variance = np.sum(0.5 * (total[1:] + total[:-1]) * np.diff(frequency))
    return math.sqrt(variance) / (2 * math.pi * params.divide * params.f_ref)


def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0)
    scaled = matrix / 2**squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_error(params: LoopParameters, step, cycles):
    """Phase error (feedback minus reference, seconds) at each reference edge after a phase step.

    The sampled linear loop: each reference edge dumps the charge K e onto C2 at once, K the pump's
    gain (LoopParameters.pump_gain), and the filter and oscillator then run freely for a period. A leading reference (e above zero) pulls
    VCTRL down, for a tuning curve that falls.
    """
    if params.c2 <= 0:
        raise ValueError("the sampled linear model needs C2 above zero")
    c3 = params.c3_total
    g1, g3 = 1 / params.r1, 1 / params.r3
    gain = abs(params.kvco_hz_per_v) / (params.divide * params.f_ref)

    # states: v_zero, v_pump, v_ctrl, error
    a = np.zeros((4, 4))
    a[0, :2] = [-g1 / params.c1, g1 / params.c1]
    a[1, :3] = [g1 / params.c2, -(g1 + g3) / params.c2, g3 / params.c2]
    a[2, 1:3] = [g3 / c3, -g3 / c3]
    a[3, 2] = gain
    period = expm(a * params.t_ref)

    # dump each edge's charge, then run a period
    state = np.array([0.0, 0.0, 0.0, float(step)])
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = state[3]
        state[1] -= params.pump_gain * state[3] / params.c2
        state = period @ state
    return errors
