"""Tests of the power-up bench's own measurements."""

from pathlib import Path

import numpy as np
import pytest

from hilpll import spice
from hilpll.bench import powerup

CASES = Path(__file__).parent / "cases"
SHORT_RAMP = powerup.Ramp("10us", 10e-6, 40e-6, 20e-9)


def exponential(level, start, step, tau, stop=40e-6, points=40001):
    """LEVEL reached from LEVEL + STEP with time constant TAU after START."""
    time = np.linspace(0, stop, points)
    values = np.where(time < start, level + step, level + step * np.exp(-(time - start) / tau))
    return time, values


def run_file(path, time, vdd, vref, rail):
    """A wrdata file of the bench's three vectors, time first for each as ngspice writes it."""
    np.savetxt(path, np.column_stack([time, vdd, time, vref, time, rail]))
    return path


def test_settling_known_answer_from_above():
    # 0.5 V above 1.0 V decays with 1 us: inside 1 % after 1 us * ln 50 = 3.912 us
    time, values = exponential(1.0, 10e-6, 0.5, 1e-6)
    final, settle = powerup.settling(time, values)
    assert final == pytest.approx(1.0, abs=1e-9)
    assert settle == pytest.approx(10e-6 + np.log(50) * 1e-6, abs=5e-9)


def test_settling_known_answer_from_below():
    time, values = exponential(1.0, 10e-6, -0.5, 2e-6)
    _, settle = powerup.settling(time, values)
    assert settle == pytest.approx(10e-6 + np.log(50) * 2e-6, abs=5e-9)


def test_settling_takes_the_last_exit_of_a_ringing_trace():
    time = np.linspace(0, 40e-6, 40001)
    values = 1.0 + 0.1 * np.exp(-time / 5e-6) * np.cos(2 * np.pi * time / 2e-6)
    _, settle = powerup.settling(time, values)
    outside = time[np.abs(values - values[-1]) > 0.01 * values[-1]]
    assert settle == pytest.approx(outside[-1], abs=2e-9)
    assert settle > 10e-6


def test_settling_refuses_a_dead_trace():
    time = np.linspace(0, 40e-6, 101)
    with pytest.raises(spice.SimulationError):
        powerup.settling(time, np.zeros_like(time))


def test_settling_refuses_a_trace_with_nan():
    time, values = exponential(1.0, 10e-6, 0.5, 1e-6)
    values[100] = np.nan
    with pytest.raises(spice.SimulationError):
        powerup.settling(time, values)


def test_settling_refuses_time_that_does_not_rise():
    time, values = exponential(1.0, 10e-6, 0.5, 1e-6)
    with pytest.raises(spice.SimulationError):
        powerup.settling(time[::-1], values)


def test_worst_error_in_both_orders():
    assert powerup.worst_error_pct([1.02, 0.97], 1.0) == pytest.approx(3.0)
    assert powerup.worst_error_pct([0.97, 1.02], 1.0) == pytest.approx(3.0)
    assert powerup.worst_error_pct([1.03, 0.98], 1.0) == pytest.approx(3.0)
    assert powerup.worst_error_pct([0.98, 1.03], 1.0) == pytest.approx(3.0)


def test_worst_error_catches_a_latched_level():
    assert powerup.worst_error_pct([1.005, 1.72], 1.0) == pytest.approx(72.0)
    assert powerup.worst_error_pct([1.72, 1.005], 1.0) == pytest.approx(72.0)


def test_worst_error_refuses_no_level():
    with pytest.raises(spice.SimulationError):
        powerup.worst_error_pct([], 1.0)
    with pytest.raises(spice.SimulationError):
        powerup.worst_error_pct([1.0, float("nan")], 1.0)


def test_run_levels_known_answer(tmp_path):
    time, vref = exponential(1.005, 8e-6, -1.005, 0.5e-6)
    _, rail = exponential(1.007, 9e-6, -1.007, 1e-6)
    vdd = np.minimum(time / SHORT_RAMP.rise, 1) * 1.8
    path = run_file(tmp_path / "powerup.txt", time, vdd, vref, rail)
    time, columns = powerup.read_run(path, SHORT_RAMP)
    found = powerup.settled_levels(time, columns, SHORT_RAMP)
    assert found["vref"][0] == pytest.approx(1.005, abs=1e-6)
    assert found["rail"][0] == pytest.approx(1.007, abs=1e-6)
    assert found["vref"][1] == pytest.approx(8e-6 + 0.5e-6 * np.log(100), abs=5e-9)
    assert found["rail"][1] == pytest.approx(9e-6 + 1e-6 * np.log(100), abs=5e-9)


def test_run_levels_refuse_a_level_still_moving_near_its_nominal(tmp_path):
    print("VREF creeping from 1.0 to 1.05 V over the run: still moving and within 10 %, so the bench stops")
    time = np.linspace(0, SHORT_RAMP.stop, 4001)
    vref = 1.0 + 0.05 * time / SHORT_RAMP.stop
    path = run_file(tmp_path / "powerup.txt", time, np.full(time.size, 1.8), vref, np.full(time.size, 1.0))
    time, columns = powerup.read_run(path, SHORT_RAMP)
    with pytest.raises(spice.SimulationError):
        powerup.settled_levels(time, columns, SHORT_RAMP)


def test_run_levels_judge_a_wrong_level_still_moving_by_its_farthest_point(tmp_path):
    print("VREF wandering between 0.74 and 0.78 V to the run's end: judged at 0.74 V, its farthest point")
    time = np.linspace(0, SHORT_RAMP.stop, 4001)
    vref = 0.76 + 0.02 * np.sin(2 * np.pi * time / (SHORT_RAMP.stop / 7))
    path = run_file(tmp_path / "powerup.txt", time, np.full(time.size, 1.8), vref, np.full(time.size, 1.0))
    time, columns = powerup.read_run(path, SHORT_RAMP)
    found = powerup.settled_levels(time, columns, SHORT_RAMP)
    assert found["vref"][0] == pytest.approx(0.74, abs=2e-4)
    assert found["vref"][1] == pytest.approx(SHORT_RAMP.stop)
    assert found["rail"][0] == pytest.approx(1.0)


def test_read_run_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        powerup.read_run(tmp_path / "absent.txt", SHORT_RAMP)


def test_read_run_refuses_a_garbled_file():
    with pytest.raises(spice.SimulationError):
        powerup.read_run(CASES / "powerup_garbled.txt", SHORT_RAMP)


def test_read_run_refuses_a_run_that_stopped_early():
    with pytest.raises(spice.SimulationError):
        powerup.read_run(CASES / "powerup_short.txt", SHORT_RAMP)


KICK_RUN = next(ramp for ramp in powerup.RAMPS if ramp.kick)


def kick_trace(kicked):
    """VREF at 1.005 V, lifted to KICKED during the kick and back within 0.5 us after it."""
    time = np.linspace(0, KICK_RUN.stop, round(KICK_RUN.stop / 1e-9) + 1)
    start, end = KICK_RUN.kick
    vref = np.where((time > start + 0.5e-9) & (time <= end), kicked, 1.005)
    after = time > end
    vref[after] = 1.005 + (kicked - 1.005) * np.exp(-(time[after] - end) / 0.1e-6)
    return time, {"vref": vref, "rail": np.full(time.size, 1.007)}


def test_kick_known_answer():
    time, columns = kick_trace(1.74)
    assert powerup.kicked_level(time, columns, KICK_RUN) == pytest.approx(1.74)
    found = powerup.settled_levels(time, columns, KICK_RUN)
    recover = found["vref"][1] - KICK_RUN.kick[1]
    assert recover == pytest.approx(0.1e-6 * np.log(0.735 / (0.01 * 1.005)), abs=5e-9)


def test_kick_refuses_a_kick_that_missed_the_latched_state():
    time, columns = kick_trace(1.2)
    with pytest.raises(spice.SimulationError):
        powerup.kicked_level(time, columns, KICK_RUN)


def test_kick_run_reads_the_ramp_before_the_kick():
    time, columns = kick_trace(1.74)
    settle = 0.7 * KICK_RUN.kick[0] - 10e-6
    columns["rail"] = np.where(time < settle, 0.5, 1.007)
    found = powerup.settled_levels(time, columns, KICK_RUN, KICK_RUN.kick[0])
    assert found["vref"][0] == pytest.approx(1.005)
    assert found["rail"][0] == pytest.approx(1.007)
    assert found["rail"][1] == pytest.approx(settle, abs=2 * (time[1] - time[0]))


def test_kick_run_refuses_a_ramp_still_moving_at_the_kick():
    time, columns = kick_trace(1.74)
    columns["rail"] = np.where(time < KICK_RUN.kick[0] - 5e-6, 0.96, 1.007)
    with pytest.raises(spice.SimulationError):
        powerup.settled_levels(time, columns, KICK_RUN, KICK_RUN.kick[0])


def test_kick_run_judges_a_wrong_ramp_still_moving_at_the_kick_by_its_farthest_point():
    time, columns = kick_trace(1.74)
    columns["rail"] = np.where(time < KICK_RUN.kick[0] - 5e-6, 0.5, 1.007)
    found = powerup.settled_levels(time, columns, KICK_RUN, KICK_RUN.kick[0])
    assert found["rail"][0] == pytest.approx(0.5)
    assert found["rail"][1] == pytest.approx(KICK_RUN.kick[0])


def test_bias_wait_known_answer():
    text = "module sequencer #(\n    parameter int BIAS_CYCLES    = 375,\n    parameter int VCO_CYCLES = 13\n)"
    assert powerup.bias_wait(text) == pytest.approx(6.0e-6, rel=1e-9)


def test_bias_wait_reads_the_project_sequencer():
    assert powerup.bias_wait(powerup.SEQUENCER.read_text()) == pytest.approx(375 / 62.5e6, rel=1e-9)


@pytest.mark.parametrize("text", ["parameter int BIAS_CYCLE = 375,", "parameter int BIAS_CYCLES = 0,", ""])
def test_bias_wait_refuses_a_garbled_sequencer(text):
    with pytest.raises(spice.SimulationError):
        powerup.bias_wait(text)


def test_error_at_known_answer():
    # 0.5 V above 1.0 V decaying with 2 us, read 2 us after the start: 0.5 / e of 1.0 V
    time, values = exponential(1.0, 10e-6, 0.5, 2e-6)
    error = powerup.error_at_pct(time, values, 12e-6, 1.0)
    assert error == pytest.approx(50 * np.exp(-1), rel=1e-4)


def test_error_at_a_low_level_is_positive():
    time, values = exponential(1.0, 10e-6, -0.2, 1e-6)
    assert powerup.error_at_pct(time, values, 10e-6, 1.0) == pytest.approx(20, rel=1e-6)


def test_error_at_refuses_a_time_outside_the_run():
    time, values = exponential(1.0, 10e-6, 0.5, 1e-6)
    with pytest.raises(spice.SimulationError):
        powerup.error_at_pct(time, values, 50e-6, 1.0)


def test_error_at_refuses_a_dead_level():
    time, values = exponential(1.0, 10e-6, 0.5, 1e-6)
    with pytest.raises(spice.SimulationError):
        powerup.error_at_pct(time, values, 20e-6, 0.0)


def fake_runs(outcomes, steps):
    """A stand-in for spice.run that records each deck's largest step and then fails or passes."""
    def run(deck, folder, name):
        settings = (Path(folder) / "settings.spice").read_text()
        steps.append(float(settings.split("tmax=")[1].split()[0]))
        outcome = outcomes.pop(0)
        if outcome:
            raise spice.SimulationError(outcome)
    return run


def test_overflow_halves_the_step(tmp_path):
    print("a cosh overflow takes the run again at half the step")
    steps = []
    run = fake_runs(["Error: -4632.92 out of range for cosh", None], steps)
    ramp = powerup.simulate(tmp_path, powerup.Ramp("1ms", 1e-3, 1.04e-3, 0.5e-6), 1.8, run)
    assert steps == pytest.approx([0.5e-6, 0.25e-6])
    assert ramp.max_step == pytest.approx(0.25e-6)


def test_overflow_gives_up_after_two_retries(tmp_path):
    print("a third overflow stops the bench")
    steps = []
    run = fake_runs(["out of range for cosh"] * 3, steps)
    with pytest.raises(spice.SimulationError):
        powerup.simulate(tmp_path, SHORT_RAMP, 1.8, run)
    assert steps == pytest.approx([20e-9, 10e-9, 5e-9])


def test_other_failures_are_not_retried(tmp_path):
    print("a failure other than the overflow stops the bench at once")
    steps = []
    run = fake_runs(["Timestep too small; singular matrix", None], steps)
    with pytest.raises(spice.SimulationError):
        powerup.simulate(tmp_path, SHORT_RAMP, 1.8, run)
    assert steps == pytest.approx([20e-9])
