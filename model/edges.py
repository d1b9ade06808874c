"""Edge-by-edge loop model"""

import math
from dataclasses import dataclass

import numpy as np

from model.parameters import LoopParameters, TuningTable

SUBSTEPS = 32
STEP_ALLOWANCE = 40
NEWTON_STEPS = 4


class FilterNetwork:
    """The three capacitor voltages (zero, pump node, VCTRL) under constant currents.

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
        self.drain = self.modes.T @ (np.array([0.0, 0.0, -1.0]) / self.root)

    def _factors(self, duration):
        decay = np.exp(-self.rates * duration)
        product = self.rates * duration
        # (1 - exp(-r t)) / r, with its limit t where r t vanishes
        safe = np.where(product > 1e-9, self.rates, 1.0)
        ramp = np.where(product > 1e-9, -np.expm1(-product) / safe, duration * (1 - product / 2))
        return decay, ramp

    def advance(self, voltages, current, duration, leakage=0.0):
        """Voltages after DURATION with CURRENT into the pump node and LEAKAGE drawn from VCTRL."""
        decay, ramp = self._factors(duration)
        modal = self.modes.T @ (self.root * voltages)
        modal = decay * modal + ramp * (self.injection * current + self.drain * leakage)
        return (self.modes @ modal) / self.root


@dataclass
class Response:
    """One entry per reference edge: its time, the phase error, VCTRL and the oscillator frequency."""

    time: np.ndarray
    phase_error: np.ndarray
    vctrl: np.ndarray
    frequency: np.ndarray


def _current(value, name):
    """A current in amperes that must be a finite number of zero or more."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is {value!r}, not a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    if number < 0:
        raise ValueError(f"{name} is {number!r} A; it must not be negative")
    return number


def _time(value, name):
    number = float(value)
    if math.isnan(number):
        raise ValueError(f"{name} is not a number")
    return number


def offset_function(offset):
    """Frequency offset in Hz against time, from a callable, a (times, offsets) table or None.

    A table is linear between its points and holds its end values beyond them.
    """
    if offset is None:
        return lambda time: 0.0
    if callable(offset):
        return offset
    try:
        times, values = (np.asarray(column, dtype=float).ravel() for column in offset)
    except (TypeError, ValueError) as error:
        raise ValueError("the frequency offset is neither a callable nor a (times, offsets) table") from error
    if times.size != values.size:
        raise ValueError(f"the frequency offset table has {times.size} times and {values.size} offsets")
    if times.size < 2:
        raise ValueError(f"the frequency offset table holds {times.size} points; at least 2 are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("the frequency offset table holds a value that is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the frequency offset table's times must rise strictly")
    return lambda time: float(np.interp(time, times, values))


class EdgeLoop:
    """The loop advanced edge by edge, with state that can be resumed.

    REFERENCE holds the reference edge times at the PFD, rising strictly, or is a callable that
    gives the edge of each index (math.inf when there is none). The divider gives its first edge at
    FIRST_FEEDBACK and one edge every DIVIDE oscillator cycles after it. The PFD ignores both inputs
    before PFD_RELEASE, and the pump drives no current before PUMP_ON. FREQUENCY_OFFSET (a callable
    of time or a table) adds to the tuning table's frequency, and LEAKAGE is a current drawn from
    VCTRL. PUMP_INVERTED says that a leading reference sinks current; by default it follows the
    table.

    The run is cut into substeps on a fixed grid from START, and at every edge and PFD reset, so
    advancing in pieces gives exactly the result of one long advance.
    """

    def __init__(
        self,
        params: LoopParameters,
        table: TuningTable,
        reference,
        *,
        start=None,
        vctrl_start=None,
        first_feedback=None,
        pfd_release=-math.inf,
        pump_on=-math.inf,
        frequency_offset=None,
        leakage=0.0,
        pump_inverted=None,
        substeps=SUBSTEPS,
    ):
        if not isinstance(params, LoopParameters):
            raise ValueError("the loop parameters are missing")
        if not isinstance(table, TuningTable):
            raise ValueError("the tuning table is missing")
        for name in ("icp_up", "icp_down"):
            _current(getattr(params, name), name)
            if getattr(params, name) <= 0:
                raise ValueError(f"pump current {name} is {getattr(params, name)!r} A; it must be above zero")
        self.params = params
        self.table = table
        self.network = FilterNetwork(params)
        self.leakage = _current(leakage, "leakage")
        self.offset = offset_function(frequency_offset)
        self.pump_inverted = table.falling if pump_inverted is None else bool(pump_inverted)
        if int(substeps) < 1:
            raise ValueError(f"substeps is {substeps!r}; at least 1 is needed")
        self.largest = params.t_ref / int(substeps)

        # reference edges
        if callable(reference):
            self._reference = reference
        else:
            edges = np.asarray(reference, dtype=float).ravel()
            if edges.size == 0:
                raise ValueError("no reference edge")
            if not np.all(np.isfinite(edges)):
                raise ValueError("a reference edge is not a finite number")
            if np.any(np.diff(edges) <= 0):
                raise ValueError("the reference edges must rise strictly")
            self._reference = lambda index: float(edges[index]) if index < edges.size else math.inf
        first_reference = self._reference(0)
        if not math.isfinite(first_reference):
            raise ValueError("no reference edge")

        # start half a period ahead of the first reference edge unless told
        self.start = first_reference - params.t_ref / 2 if start is None else _time(start, "start")
        self.first_feedback = first_reference if first_feedback is None else _time(first_feedback, "first_feedback")
        if self.first_feedback < self.start:
            raise ValueError("the divider's first edge comes before the start")
        self.pfd_release = _time(pfd_release, "pfd_release")
        self.pump_on = _time(pump_on, "pump_on")
        if vctrl_start is None:
            vctrl_start = table.control_for(params.divide * params.f_ref)
        vctrl_start = float(vctrl_start)
        if not math.isfinite(vctrl_start):
            raise ValueError(f"vctrl_start is {vctrl_start!r}, not a finite number")

        self.time = self.start
        self.voltages = np.full(3, vctrl_start)
        self.phase = 0.0
        self.next_divider = math.inf
        self.divider_running = False
        self.up = self.down = False
        self.reset_at = math.inf
        self.grid = 1
        self.reference_index = 0
        self.next_reference = first_reference
        self.feedback = []
        self.recorded = []

    # oscillator and pump
    def frequency(self, time, voltages):
        value = float(self.table(voltages[2])) + float(self.offset(time))
        if not math.isfinite(value):
            raise ValueError(f"the frequency offset at {time:.6e} s is not a finite number")
        if value <= 0:
            raise ValueError(f"the oscillator frequency at {time:.6e} s is {value!r} Hz")
        return value

    def pump_current(self):
        if self.time < self.pump_on:
            return 0.0
        source, sink = (self.down, self.up) if self.pump_inverted else (self.up, self.down)
        return (self.params.icp_up if source else 0.0) - (self.params.icp_down if sink else 0.0)

    def _run(self, voltages, current, duration):
        """Voltages after DURATION and the oscillator cycles gained, by Simpson's rule."""
        middle = self.network.advance(voltages, current, duration / 2, self.leakage)
        end = self.network.advance(voltages, current, duration, self.leakage)
        gained = duration / 6 * (
            self.frequency(self.time, voltages)
            + 4 * self.frequency(self.time + duration / 2, middle)
            + self.frequency(self.time + duration, end)
        )
        return end, gained

    def _pfd_edge(self, reference):
        if self.time < self.pfd_release:
            return
        if reference:
            self.up = True
        else:
            self.down = True
        if self.up and self.down and self.reset_at == math.inf:
            self.reset_at = self.time + self.params.reset_pulse

    # one interval
    def _next_stop(self):
        """End of the next interval, unless a divider edge comes first."""
        pending = self.first_feedback if not self.divider_running else math.inf
        stop = min(self.next_reference, self.reset_at, self.start + self.grid * self.largest, pending)
        for event in (self.pfd_release, self.pump_on):
            if self.time < event < stop:
                stop = event
        return stop

    def _step(self):
        stop = self._next_stop()
        current = self.pump_current()
        end, gained = self._run(self.voltages, current, stop - self.time)

        # a divider edge inside the interval, found by Newton steps on the phase
        if self.divider_running and self.phase + gained >= self.next_divider:
            duration = (self.next_divider - self.phase) / self.frequency(self.time, self.voltages)
            for _ in range(NEWTON_STEPS):
                duration = min(max(duration, 0.0), stop - self.time)
                at, partial = self._run(self.voltages, current, duration)
                duration -= (self.phase + partial - self.next_divider) / self.frequency(self.time + duration, at)
            duration = min(max(duration, 0.0), stop - self.time)
            self.voltages, _ = self._run(self.voltages, current, duration)
            self.time += duration
            self.phase = self.next_divider
            self._feedback_edge()
            self._advance_grid()
            return

        self.voltages, self.phase, self.time = end, self.phase + gained, stop
        self._advance_grid()

        # clear the PFD, start the divider, then take the reference edge
        if self.time >= self.reset_at:
            self.up = self.down = False
            self.reset_at = math.inf
        if not self.divider_running and self.time >= self.first_feedback:
            self.divider_running = True
            self._feedback_edge()
        if self.time >= self.next_reference:
            self.recorded.append((self.time, self.voltages[2], self.frequency(self.time, self.voltages)))
            self.reference_index += 1
            edge = float(self._reference(self.reference_index))
            if math.isnan(edge) or edge <= self.next_reference:
                raise ValueError(f"reference edge {self.reference_index} at {edge!r} s does not follow the last")
            self.next_reference = edge
            self._pfd_edge(True)

    def _feedback_edge(self):
        self.next_divider = self.phase + self.params.divide
        self.feedback.append(self.time)
        self._pfd_edge(False)

    def _advance_grid(self):
        while self.start + self.grid * self.largest <= self.time:
            self.grid += 1

    def _advance(self, done, span):
        allowance = STEP_ALLOWANCE * (span / self.largest + 1)
        while not done():
            allowance -= 1
            if allowance < 0:
                raise RuntimeError("the edge-by-edge model took more steps than its allowance")
            self._step()

    # stepwise advance
    def advance_cycles(self, count):
        """Advance until COUNT more reference edges have been taken."""
        count = int(count)
        if count < 0:
            raise ValueError(f"cannot advance by {count} reference cycles")
        target = self.reference_index + count
        self._advance(lambda: self.reference_index >= target, count * self.params.t_ref)

    def advance_to(self, time):
        """Advance through every interval that ends at or before TIME; the state stops at its last edge or substep."""
        time = _time(time, "time")
        if time < self.time:
            raise ValueError(f"the model stands at {self.time:.6e} s, past {time:.6e} s")
        self._advance(lambda: self._next_stop() > time, time - self.time)

    def advance_feedback(self, count):
        """Advance until the divider has given COUNT edges in all."""
        self._advance(lambda: len(self.feedback) >= count, max(count - len(self.feedback), 0) * self.params.t_ref)

    # controls that logic driving the model can change between advances
    def _later(self, time, name):
        time = _time(self.time if time is None else time, name)
        if time < self.time:
            raise ValueError(f"{name} at {time:.6e} s lies before the model's time {self.time:.6e} s")
        return time

    def set_table(self, table):
        """Tuning table from now on, as after a band change."""
        if not isinstance(table, TuningTable):
            raise ValueError("the tuning table is missing")
        self.table = table

    def enable_pump(self, time=None):
        self.pump_on = self._later(time, "pump_on")

    def release_pfd(self, time=None):
        self.pfd_release = self._later(time, "pfd_release")

    def start_divider(self, time=None):
        """The divider's first edge at TIME (now by default), when it is not running yet."""
        if self.divider_running:
            raise ValueError("the divider is running already")
        self.first_feedback = self._later(time, "first_feedback")

    # results
    @property
    def vctrl(self):
        return float(self.voltages[2])

    def reference_times(self):
        return np.array([entry[0] for entry in self.recorded])

    def feedback_times(self):
        return np.array(self.feedback)

    def response(self, cycles=None):
        """Edges paired by count from the first of each, as a Response of CYCLES entries."""
        count = min(len(self.recorded), len(self.feedback)) if cycles is None else int(cycles)
        if count > len(self.recorded) or count > len(self.feedback):
            raise ValueError(f"{count} cycles asked, {len(self.recorded)} reference and {len(self.feedback)} feedback edges taken")
        edges, vctrl, frequency = (np.array(column) for column in zip(*self.recorded[:count]))
        return Response(edges, np.array(self.feedback[:count]) - edges, vctrl, frequency)


def reference_edges(params: LoopParameters, cycles, phase_step=0.0, frequency_step_hz=0.0, step_cycle=0,
                    later_steps=()):
    """Reference edge times. From STEP_CYCLE on the edges come PHASE_STEP earlier and at the stepped frequency.

    LATER_STEPS holds (cycle, step) pairs: from each cycle on the edges come that step earlier still.
    """
    period = params.t_ref
    stepped = 1.0 / (params.f_ref + frequency_step_hz / params.divide)
    index = np.arange(cycles)
    before = index * period
    after = step_cycle * period + (index - step_cycle) * stepped - phase_step
    edges = np.where(index < step_cycle, before, after)
    for cycle, step in later_steps:
        edges = edges - np.where(index >= cycle, step, 0.0)
    return edges


def _later_steps(steps, step_cycle):
    """(cycle, step) pairs as whole cycles at or after STEP_CYCLE with finite steps, in rising order."""
    checked = []
    for pair in steps:
        try:
            cycle, step = pair
            step = float(step)
        except (TypeError, ValueError) as error:
            raise ValueError(f"a later step {pair!r} is not a (cycle, step) pair") from error
        if not math.isfinite(step):
            raise ValueError(f"the later step at cycle {cycle!r} is {step!r}, not a finite number")
        if isinstance(cycle, bool) or int(cycle) != cycle or cycle < step_cycle:
            raise ValueError(f"a later step's cycle {cycle!r} is not a whole cycle at or after cycle {step_cycle}")
        if checked and cycle <= checked[-1][0]:
            raise ValueError("the later steps' cycles must rise strictly")
        checked.append((int(cycle), step))
    return checked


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
    frequency_offset=None,
    leakage=0.0,
    later_steps=(),
):
    """Run the loop for CYCLES reference edges from lock.

    A phase step makes the reference lead (feedback minus reference error of +PHASE_STEP); a
    frequency step moves the target output frequency by FREQUENCY_STEP_HZ. LATER_STEPS adds phase
    steps of the same sense, each a (cycle, step) pair from STEP_CYCLE on. The divider gives its
    first edge at time zero, where the first reference edge is due without a step.
    """
    if not isinstance(table, TuningTable):
        raise ValueError("the tuning table is missing")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("at least one reference cycle is needed")
    for name, value in (("phase_step", phase_step), ("frequency_step_hz", frequency_step_hz)):
        if not math.isfinite(float(value)):
            raise ValueError(f"{name} is {value!r}, not a finite number")
    later = _later_steps(later_steps, step_cycle)
    references = reference_edges(params, cycles, phase_step, frequency_step_hz, step_cycle, later)
    loop = EdgeLoop(
        params,
        table,
        references,
        start=-params.t_ref / 2,
        vctrl_start=vctrl_start,
        first_feedback=0.0,
        frequency_offset=frequency_offset,
        leakage=leakage,
        pump_inverted=pump_inverted,
        substeps=substeps,
    )
    loop.advance_cycles(cycles)
    loop.advance_feedback(cycles)
    return loop.response(cycles)


def phase_step_response(params: LoopParameters, table: TuningTable, step, cycles, **options):
    """Phase error per reference cycle from the first stepped edge on."""
    return simulate(params, table, cycles, phase_step=step, step_cycle=0, **options)


def frequency_step_response(params: LoopParameters, table: TuningTable, step_hz, cycles, **options):
    return simulate(params, table, cycles, frequency_step_hz=step_hz, step_cycle=0, **options)
