"""Edge-by-edge loop model"""

import math
from dataclasses import dataclass

import numpy as np

from model.parameters import LoopParameters, TuningTable

SUBSTEPS = 32
STEP_ALLOWANCE = 40


class FilterNetwork:
    """The three capacitor voltages (zero, pump node, VCTRL) under a constant pump current.

    The network is solved in the scaled coordinates u = sqrt(C) v, where its matrix is symmetric,
    so its eigenvalues are real and each interval is advanced exactly.
    """

    def __init__(self, params: LoopParameters):
        if params.c2 <= 0 or params.c3_total <= 0:
            raise ValueError("the edge-by-edge model needs C2 and C3 above zero")
        g1, g3 = 1 / params.r1, 1 / params.r3
        conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
        self.root = np.sqrt([params.c1, params.c2, params.c3_total])
        symmetric = conductance / np.outer(self.root, self.root)
        self.rates, self.modes = np.linalg.eigh(symmetric)
        self.rates = np.clip(self.rates, 0.0, None)
        self.injection = self.modes.T @ (np.array([0.0, 1.0, 0.0]) / self.root)

    def _factors(self, duration):
        decay = np.exp(-self.rates * duration)
        product = self.rates * duration
        # (1 - exp(-r t)) / r, with its limit t where r t vanishes
        safe = np.where(product > 1e-9, self.rates, 1.0)
        ramp = np.where(product > 1e-9, -np.expm1(-product) / safe, duration * (1 - product / 2))
        return decay, ramp

    def advance(self, voltages, current, duration):
        decay, ramp = self._factors(duration)
        modal = self.modes.T @ (self.root * voltages)
        modal = decay * modal + ramp * self.injection * current
        return (self.modes @ modal) / self.root


@dataclass
class Response:
    """One entry per reference edge: its time, the phase error, VCTRL and the oscillator frequency."""

    time: np.ndarray
    phase_error: np.ndarray
    vctrl: np.ndarray
    frequency: np.ndarray


def reference_edges(params: LoopParameters, cycles, phase_step=0.0, frequency_step_hz=0.0, step_cycle=0):
    """Reference edge times. From STEP_CYCLE on the edges come PHASE_STEP earlier and at the stepped frequency."""
    period = params.t_ref
    stepped = 1.0 / (params.f_ref + frequency_step_hz / params.divide)
    index = np.arange(cycles)
    before = index * period
    after = step_cycle * period + (index - step_cycle) * stepped - phase_step
    return np.where(index < step_cycle, before, after)


def simulate(
    params: LoopParameters,
    table: TuningTable,
    cycles,
    phase_step=0.0,
    frequency_step_hz=0.0,
    step_cycle=0,
    vctrl_start=None,
    pump_inverted=None,
    substeps=SUBSTEPS,
):
    """Run the loop for CYCLES reference edges from lock.

    A phase step makes the reference lead (feedback minus reference error of +PHASE_STEP); a
    frequency step moves the target output frequency by FREQUENCY_STEP_HZ. PUMP_INVERTED says that a
    leading reference sinks current, as the analog top is wired for a falling tuning curve; by
    default it follows the table.
    """
    if not isinstance(table, TuningTable):
        raise ValueError("the tuning table is missing")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("at least one reference cycle is needed")
    for name, value in (("phase_step", phase_step), ("frequency_step_hz", frequency_step_hz)):
        if not math.isfinite(float(value)):
            raise ValueError(f"{name} is {value!r}, not a finite number")
    if pump_inverted is None:
        pump_inverted = table.falling
    network = FilterNetwork(params)
    target = params.divide * params.f_ref
    if vctrl_start is None:
        vctrl_start = table.control_for(target)
    references = reference_edges(params, cycles, phase_step, frequency_step_hz, step_cycle)
    largest = params.t_ref / substeps

    # start half a period ahead of the first edge, with the divider due exactly on it
    time = -params.t_ref / 2
    voltages = np.full(3, float(vctrl_start))
    phase = -float(table(vctrl_start)) * params.t_ref / 2
    next_divider = 0.0
    up = down = False
    reset_at = math.inf
    ref_index = 0
    feedback = []
    recorded = []

    def pump_current():
        source, sink = (down, up) if pump_inverted else (up, down)
        return (params.icp_up if source else 0.0) - (params.icp_down if sink else 0.0)

    def run(start_voltages, current, duration):
        """Voltages after DURATION and the oscillator cycles gained, by Simpson's rule."""
        middle = network.advance(start_voltages, current, duration / 2)
        end = network.advance(start_voltages, current, duration)
        cycles_gained = duration / 6 * (table(start_voltages[2]) + 4 * table(middle[2]) + table(end[2]))
        return end, float(cycles_gained)

    def release():
        nonlocal reset_at
        if up and down and reset_at == math.inf:
            reset_at = time + params.reset_pulse

    steps_left = STEP_ALLOWANCE * substeps * cycles
    while ref_index < cycles or len(feedback) < cycles:
        steps_left -= 1
        if steps_left < 0:
            raise RuntimeError("the edge-by-edge model took more steps than its allowance")
        # advance to the next edge, reset or substep
        next_reference = references[ref_index] if ref_index < cycles else math.inf
        stop = min(next_reference, reset_at, time + largest)
        current = pump_current()
        end, gained = run(voltages, current, stop - time)

        # find a divider edge inside the interval by Newton steps on the phase
        if phase + gained >= next_divider:
            duration = (next_divider - phase) / float(table(voltages[2]))
            for _ in range(4):
                duration = min(max(duration, 0.0), stop - time)
                at, partial = run(voltages, current, duration)
                duration -= (phase + partial - next_divider) / float(table(at[2]))
            duration = min(max(duration, 0.0), stop - time)
            voltages, _ = run(voltages, current, duration)
            time += duration
            phase = next_divider
            next_divider += params.divide
            feedback.append(time)
            if not down:
                down = True
                release()
            continue

        voltages, phase, time = end, phase + gained, stop

        # clear the PFD, then take the reference edge
        if time >= reset_at:
            up = down = False
            reset_at = math.inf
        if time >= next_reference:
            recorded.append((time, voltages[2], float(table(voltages[2]))))
            ref_index += 1
            if not up:
                up = True
                release()

    # pair edges by count
    feedback = np.array(feedback[:cycles])
    edges, vctrl, frequency = (np.array(column) for column in zip(*recorded))
    return Response(edges, feedback - edges, vctrl, frequency)


def phase_step_response(params: LoopParameters, table: TuningTable, step, cycles, **options):
    """Phase error per reference cycle from the first stepped edge on."""
    return simulate(params, table, cycles, phase_step=step, step_cycle=0, **options)


def frequency_step_response(params: LoopParameters, table: TuningTable, step_hz, cycles, **options):
    return simulate(params, table, cycles, frequency_step_hz=step_hz, step_cycle=0, **options)
