"""Tests of the oscillator's sensitivities at the grown swing."""

import math
from pathlib import Path

import numpy as np
import pytest

from hilpll import spice
from hilpll.bench import sensitivity, vco

CASES = Path(__file__).resolve().parent / "cases"
STEP = 2e-12


def waves(early_hz, grown_hz, early_level, grown_level, node="rail", stop=vco.GROWN_TIME + 2e-9):
    """A tank at EARLY_HZ before GROWN_START and GROWN_HZ after it, with NODE stepping alike."""
    time = np.arange(0.0, stop, STEP)
    grown = time >= vco.GROWN_START
    phase = np.where(grown, 2 * math.pi * grown_hz * (time - vco.GROWN_START), 2 * math.pi * early_hz * time)
    columns = {name: np.full(time.size, 1.0) for name in sensitivity.COLUMNS}
    columns["p"] = 0.5 + 0.4 * np.sin(phase)
    columns["n"] = 0.5 - 0.4 * np.sin(phase)
    columns[node] = np.where(grown, grown_level, early_level)
    return time, columns


def read(*args, **keywords):
    return sensitivity.window(*waves(*args, **keywords))


def test_window_reads_the_grown_swing_only():
    print("tank at 4.1 GHz early and 4.0 GHz grown")
    found = read(4.1e9, 4.0e9, 0.9, 1.0)
    assert found["frequency"] == pytest.approx(4.0e9, rel=1e-5)
    assert found["rail"] == pytest.approx(1.0)
    assert found["swing"] == pytest.approx(1.6, rel=1e-3)


def test_rail_push_known_answer():
    print("2 MHz down for 4 mV of rail up: -500 MHz/V")
    base = read(4.0e9, 4.000e9, 1.0, 1.000)
    pushed = read(4.1e9, 3.998e9, 1.1, 1.004)
    slope, moved = sensitivity.push(base, pushed, "rail")
    assert slope == pytest.approx(-500e6, rel=1e-3)
    assert moved == pytest.approx(4e-3)


def test_push_sign_follows_the_node_and_the_order_of_the_runs():
    print("3 MHz up for 10 mV of supply down: -300 MHz/V, either order")
    base = read(4.0e9, 4.000e9, 1.80, 1.80, node="supply")
    lowered = read(4.0e9, 4.003e9, 1.80, 1.79, node="supply")
    assert sensitivity.push(base, lowered, "supply")[0] == pytest.approx(-300e6, rel=1e-3)
    assert sensitivity.push(lowered, base, "supply")[0] == pytest.approx(-300e6, rel=1e-3)
    print("1 MHz up for 5 mV of gate up: +200 MHz/V")
    gate = sensitivity.push(read(4.0e9, 4.0e9, 0.6, 0.6, node="gate"), read(4.0e9, 4.001e9, 0.6, 0.605, node="gate"), "gate")
    assert gate[0] == pytest.approx(200e6, rel=1e-3)


def test_push_refuses_a_node_that_did_not_move():
    print("rail moved by 0.1 mV")
    base = read(4.0e9, 4.0e9, 1.0, 1.0)
    with pytest.raises(spice.SimulationError, match="too little"):
        sensitivity.push(base, read(4.0e9, 3.999e9, 1.0, 1.0001), "rail")


def test_window_refuses_a_missing_column_or_a_short_run():
    print("run without its gate column, and a run that ends at 110 ns")
    time, columns = waves(4.0e9, 4.0e9, 1.0, 1.0)
    del columns["gate"]
    with pytest.raises(spice.SimulationError, match="gate"):
        sensitivity.window(time, columns)
    with pytest.raises(spice.SimulationError, match="ends before"):
        sensitivity.window(*waves(4.0e9, 4.0e9, 1.0, 1.0, stop=110e-9))


def test_window_refuses_a_tank_that_is_not_a_number():
    time, columns = waves(4.0e9, 4.0e9, 1.0, 1.0)
    columns["p"][-100] = float("nan")
    with pytest.raises(spice.SimulationError, match="not a number"):
        sensitivity.window(time, columns)


def test_read_waves_refuses_a_garbled_or_missing_file(tmp_path):
    print("garbled wrdata file")
    with pytest.raises(spice.SimulationError):
        sensitivity.read_waves(CASES / "sensitivity_run_garbled.txt")
    with pytest.raises(spice.SimulationError, match="missing"):
        sensitivity.read_waves(tmp_path / "absent.txt")


def trapezoidal(frequency, step):
    """Frequency that trapezoidal integration at STEP gives a tone of FREQUENCY."""
    return math.atan(math.pi * frequency * step) / (math.pi * step)


@pytest.mark.parametrize("step", [5e-12, 10e-12, 20e-12])
def test_step_factor_undoes_the_trapezoidal_map(step):
    print(f"1 MHz apart near 4 GHz at a {step * 1e12:g} ps step")
    low, high = trapezoidal(4.0e9, step), trapezoidal(4.001e9, step)
    factor = vco.step_factor(0.5 * (low + high), step)
    assert (high - low) * factor == pytest.approx(1e6, rel=1e-4)
    assert vco.step_factor(4.0e9, 20e-12) == pytest.approx(1.065924, rel=1e-5)
    assert vco.step_factor(4.0e9, 1e-15) == pytest.approx(1.0)


@pytest.mark.parametrize("step", [10e-12, 20e-12])
def test_at_step_reads_a_tone_as_a_5_ps_run_would(step):
    print(f"4.0 GHz read at {step * 1e12:g} ps, then as at 5 ps")
    assert vco.at_step(trapezoidal(4.0e9, step), step) == pytest.approx(trapezoidal(4.0e9, 5e-12), rel=1e-9)
    assert vco.at_step(trapezoidal(4.0e9, step), step, step) == pytest.approx(trapezoidal(4.0e9, step), rel=1e-9)
    assert trapezoidal(4.0e9, step) < vco.at_step(trapezoidal(4.0e9, step), step) < 4.0e9
    for frequency in (float("nan"), 0.0, 60e9):
        with pytest.raises(spice.SimulationError):
            vco.at_step(frequency, step)


def test_step_factor_refuses_a_step_past_the_tone():
    for frequency, step in ((4.0e9, 130e-12), (float("nan"), 20e-12), (0.0, 20e-12)):
        with pytest.raises(spice.SimulationError):
            vco.step_factor(frequency, step)


def test_pair_slope_known_answer():
    print("46 MHz/V from two long runs 0.1 V apart at a 10 ps step")
    pair = vco.slope_pair(10, 0.63)
    assert [run.vctrl for run in pair] == pytest.approx([0.58, 0.68])
    low = {"frequency": trapezoidal(4.0023e9, 10e-12), "step": 10e-12}
    high = {"frequency": trapezoidal(3.9977e9, 10e-12), "step": 10e-12}
    assert vco.pair_slope(low, high, pair) == pytest.approx(46e6, rel=1e-4)
    assert vco.pair_slope(high, low, pair) == pytest.approx(46e6, rel=1e-4)
    with pytest.raises(spice.SimulationError, match="rising"):
        vco.pair_slope(low, high, pair[::-1])
    with pytest.raises(spice.SimulationError, match="no grown slope"):
        vco.pair_slope(low, dict(low), pair)


def write_run(path, time, columns):
    data = np.column_stack([part for name in sensitivity.COLUMNS for part in (time, columns[name])])
    np.savetxt(path, data)


def test_reread_gives_the_early_and_the_grown_push(tmp_path):
    print("rail push of -500 MHz/V early and -250 MHz/V grown, from the same two runs")
    step = vco.GROWN_STEP
    base = waves(4.000e9, 4.000e9, 1.000, 1.000)
    pushed = waves(3.998e9, 3.999e9, 1.004, 1.004)
    for name, run in (("base", base), ("rail", pushed)):
        write_run(tmp_path / f"grown_{name}.txt", *run)
    factor = vco.step_factor(4.0e9, step)
    early = sensitivity.reread(tmp_path, sensitivity.EARLY_START, sensitivity.EARLY_STOP, ("rail",))
    grown = sensitivity.reread(tmp_path, vco.GROWN_START, vco.GROWN_TIME, ("rail",))
    assert early["rail_hz_per_v"] == pytest.approx(-500e6 * factor, rel=2e-3)
    assert grown["rail_hz_per_v"] == pytest.approx(-250e6 * factor, rel=2e-3)


def test_reread_refuses_a_missing_push_run(tmp_path):
    print("rail run absent")
    write_run(tmp_path / "grown_base.txt", *waves(4.0e9, 4.0e9, 1.0, 1.0))
    with pytest.raises(spice.SimulationError, match="missing"):
        sensitivity.reread(tmp_path, vco.GROWN_START, vco.GROWN_TIME, ("rail",))


def test_gate_follow_known_answer_and_a_rail_that_did_not_move():
    print("rail up 4 mV with MN's gate up 1.6 mV: 0.4 V/V")
    base = {"frequency": 4.0e9, "rail": 1.000, "gate": 0.850}
    pushed = {"frequency": 3.9995e9, "rail": 1.004, "gate": 0.8516}
    assert sensitivity.gate_follow(base, pushed) == pytest.approx(0.4)
    falling = {"frequency": 4.0005e9, "rail": 0.996, "gate": 0.8484}
    assert sensitivity.gate_follow(base, falling) == pytest.approx(0.4)
    with pytest.raises(spice.SimulationError, match="too little"):
        sensitivity.gate_follow(base, {**pushed, "rail": 1.0001})
    with pytest.raises(spice.SimulationError):
        sensitivity.gate_follow(base, {**pushed, "gate": float("nan")})
