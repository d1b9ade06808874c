"""Noise inputs of the linear model"""

import math

import numpy as np

from model.linear import closed_loop, error_transfer, shunt_admittance, third_pole
from model.parameters import LoopParameters

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FLOOR = 1e-30


def _dbc(linear):
    return 10 * np.log10(np.maximum(np.asarray(linear, dtype=float), FLOOR))


def _offsets(offsets):
    offsets = np.asarray(offsets, dtype=float).ravel()
    if offsets.size < 2 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise ValueError("the offsets must be at least two finite values above zero, rising strictly")
    return offsets


def _density(frequency, density, name):
    """A measured density (frequency, A^2/Hz), checked."""
    frequency = np.asarray(frequency, dtype=float).ravel()
    density = np.asarray(density, dtype=float).ravel()
    if frequency.size < 2 or frequency.size != density.size:
        raise ValueError(f"the {name} density needs at least 2 points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError(f"the {name} density holds a value that is not a finite number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"the {name} density's frequencies must be above zero and rise strictly")
    if np.any(density < 0):
        raise ValueError(f"the {name} density is negative")
    return frequency, density


def pulsed_density(frequency, density, pulse, f_ref, offsets):
    """Average current density (A^2/Hz) at OFFSETS of a source that conducts PULSE seconds a period.

    Each reference period passes the source's current for the pulse and averages it, so the sum
    runs over every alias of the offset, weighed by the pulse's sinc^2. White noise then enters at
    the pulse's share of the period and noise slower than the reference at the square of that share.
    Beyond the measured FREQUENCY range the last density is taken as white.
    """
    frequency, density = _density(frequency, density, "pump")
    offsets = _offsets(offsets)
    if not (pulse > 0 and f_ref > 0 and pulse * f_ref < 1):
        raise ValueError(f"a pulse of {pulse!r} s is not a share of a {f_ref!r} Hz period")
    if frequency[0] > offsets[0] * (1 + 1e-9) or frequency[-1] < 5 / pulse:
        raise ValueError(
            f"the pump density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, short of "
            f"{offsets[0]:.3g} Hz or of five times the pulse's rate ({5 / pulse:.3g} Hz)"
        )
    share = pulse * f_ref
    top = frequency[-1]
    count = int(top // f_ref)
    aliases = offsets[:, None] + f_ref * np.arange(-count, count + 1)[None, :]
    reach = np.abs(aliases)
    inside = (reach >= frequency[0]) & (reach <= top)
    level = np.interp(np.log(np.clip(reach, frequency[0], top)), np.log(frequency), np.log(np.maximum(density, FLOOR)))
    weight = np.sinc(aliases * pulse) ** 2
    total = np.sum(np.where(inside, np.exp(level) * weight, 0.0), axis=1)

    # white tail past the sweep, both sides: the mean of sinc^2 is 1 / (2 (pi x pulse)^2)
    total = total + density[-1] / (math.pi**2 * pulse**2 * f_ref * top)
    return share**2 * total


def pump_input_dbc(frequency, density, pulse, icp, f_ref, offsets):
    """Pump noise referred to the PFD input as dBc/Hz at OFFSETS.

    DENSITY is the output current density (A^2/Hz) with both sources on; the PFD and pump turn
    Icp / (2 pi) of current into one radian of error.
    """
    if not icp > 0:
        raise ValueError(f"the pump current {icp!r} A must be above zero")
    averaged = pulsed_density(frequency, density, pulse, f_ref, offsets)
    return _dbc(0.5 * averaged * (2 * math.pi / icp) ** 2)


def edge_jitter(white, flicker, current, slew, swing, offsets, at=1e6):
    """Timing noise of one switching node: (rms jitter of an edge in s^2, slow part in s^2/Hz at OFFSETS).

    WHITE is the drain current density (A^2/Hz) of the node's devices near the carrier and FLICKER
    their excess over it at AT Hz, falling as 1/f. CURRENT is the current that switches the node and
    SLEW its edge rate (V/s) through the threshold; SWING over SLEW is the time the edge takes. The
    white noise integrates over the edge on the node's charge, current times edge time, and the slow
    noise moves the current and so the time to reach the threshold, half the edge time.
    """
    offsets = _offsets(offsets)
    for name, value in (("current", current), ("slew", slew), ("swing", swing)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the edge's {name} is {value!r}; it must be above zero")
    if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0:
        raise ValueError("an edge's noise density is negative or not a number")
    edge = swing / slew
    variance = white * edge / (2 * current**2)
    slow = (0.5 * edge / current) ** 2 * flicker * at / offsets
    return variance, slow


def edge_input_dbc(variance, slow, f_ref):
    """Divider edge noise referred to the PFD input as dBc/Hz.

    VARIANCE (s^2) is the jitter of each edge, independent from edge to edge, so it is white over the
    reference's Nyquist band. SLOW (s^2/Hz) is the timing noise that moves slower than the edges.
    """
    if not (variance >= 0 and f_ref > 0):
        raise ValueError("an edge variance is negative or the reference rate is not above zero")
    slow = np.asarray(slow, dtype=float)
    if np.any(slow < 0) or not np.all(np.isfinite(slow)):
        raise ValueError("a slow timing density is negative or not a number")
    omega = 2 * math.pi * f_ref
    return _dbc(omega**2 * variance / f_ref + 0.5 * omega**2 * slow)


def filter_vctrl_density(params: LoopParameters, offsets, temperature_c):
    """Thermal noise of R1 and R3 at VCTRL (V^2/Hz) with the pump's output open."""
    offsets = _offsets(offsets)
    s = 2j * math.pi * offsets
    thermal = 4 * BOLTZMANN * (temperature_c + KELVIN)

    # R1 in series with C1 drives the pump node, which reaches VCTRL through R3 and C3
    branch = params.r1 + 1 / (s * params.c1)
    from_r1 = (1 / branch) / shunt_admittance(params, offsets) * third_pole(params, offsets)

    # R3 drives C3 against the pump node's own impedance
    pump_node = 1 / (s * params.c2 + s * params.c1 / (1 + s * params.r1 * params.c1))
    c3 = 1 / (s * params.c3_total)
    from_r3 = c3 / (pump_node + params.r3 + c3)
    return thermal * (params.r1 * np.abs(from_r1) ** 2 + params.r3 * np.abs(from_r3) ** 2)



def supply_jitter_s(params: LoopParameters, vco_hz_per_v, divider_s_per_v, ripple_v, ripple_hz):
    """RMS jitter of the output from a supply ripple: (oscillator part, feedback edge part, sum), seconds.

    VCO_HZ_PER_V (complex) frequency-modulates the oscillator, whose phase the loop suppresses by its
    error transfer; DIVIDER_S_PER_V moves the feedback edge, which the output follows through the
    closed loop. The two parts are added as if in phase, the worst case.
    """
    for name, value in (("ripple", ripple_v), ("ripple frequency", ripple_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} is {value!r}; it must be above zero")
    if not (np.isfinite(vco_hz_per_v) and math.isfinite(divider_s_per_v)):
        raise ValueError("a supply sensitivity is not a finite number")
    f_out = params.divide * params.f_ref
    phase = abs(vco_hz_per_v) * ripple_v / ripple_hz * abs(complex(error_transfer(params, ripple_hz)))
    oscillator = phase / (2 * math.pi * f_out) / math.sqrt(2)
    edge = abs(divider_s_per_v) * ripple_v * abs(complex(closed_loop(params, ripple_hz))) / math.sqrt(2)
    return oscillator, edge, oscillator + edge
