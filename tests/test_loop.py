"""Tests of the loop bench's own measurements."""

import math

import numpy as np
import pytest

from hilpll.bench import loop


def decaying(tau=0.4e-6, final=4e-12, step=100e-12, cycles=400):
    times = 1e-6 + loop.T_REF * np.arange(cycles)
    return times, final + step * np.exp(-(times - times[0]) / tau)


def test_settle_time_known_answer():
    print("settling of an exponential into a 5 ps band")
    times, errors = decaying()
    expected = 0.4e-6 * math.log(100 / 2.5)
    found = loop.settle_time(times, errors, times[0])
    assert found == pytest.approx(expected, abs=loop.T_REF)


def test_settle_time_never_settles():
    times, errors = decaying()
    errors[-3] += 20e-12
    assert loop.settle_time(times, errors, times[0]) == pytest.approx(times[-2] - times[0])
    errors[-1] += 40e-12
    assert math.isinf(loop.settle_time(times, errors, times[0]))


def test_paired_sign_and_times():
    ref = 1e-6 + loop.T_REF * np.arange(5)
    fb = ref + 30e-12
    times, errors = loop.paired(ref, fb)
    assert np.allclose(errors, 30e-12)
    assert np.allclose(times, ref)
    times, errors = loop.paired(ref, ref - 30e-12)
    assert np.allclose(errors, -30e-12)


def test_paired_refuses_empty():
    with pytest.raises(ValueError):
        loop.paired(np.array([]), np.array([1e-6]))


def test_reference_shift_leads_feedback_by_the_step():
    fb = 10e-9 + loop.T_REF * np.arange(6)
    ref = 2e-9 + loop.T_REF * np.arange(8)
    pump_on = 12e-9
    edges = loop.shifted_reference(ref, fb, pump_on, 0.2e-9, loop.T_REF, 50e-9, loop.PHASE_STEP)
    after = edges[edges > pump_on]
    assert after[0] == pytest.approx(fb[1] - loop.PHASE_STEP - 0.2e-9)
    assert np.all(np.diff(edges) > 0)


def test_clock_points_refuse_crowded_edges():
    with pytest.raises(ValueError):
        loop.clock_points([1e-9, 1.05e-9], 1.8, 20e-9)


def test_fitted_curve_moves_to_the_band_nearest_the_target():
    print("fitting the behavioural oscillator to a swing ratio")
    lock = {
        "curve_vctrl": [0.4, 0.65, 0.9, 1.15, 1.4],
        "curve_hz": [3.96e9, 3.98e9, 4.0e9, 4.02e9, 4.04e9],
        "centre_hz": {band: 4.0e9 + 25e6 * (15 - band) for band in range(32)},
    }
    band, ratio, (control, frequency) = loop.fitted_curve(lock, 0.9, 3.86e9)
    assert ratio == pytest.approx(0.965)
    assert band == 9
    assert np.interp(0.9, control, frequency) == pytest.approx(0.965 * (4.0e9 + 6 * 25e6))
    band, ratio, _ = loop.fitted_curve(lock, 0.9, 4.0e9)
    assert (band, ratio) == (15, 1.0)


def test_preset_for_a_falling_curve():
    control = np.array([0.4, 0.9, 1.4])
    falling = np.array([4.05e9, 4.0e9, 3.95e9])
    assert loop.preset_for((control, falling), 4.02e9) == pytest.approx(0.7)
    assert loop.preset_for((control, falling[::-1]), 4.02e9) == pytest.approx(1.1)


def test_correction_step_stops_at_a_quarter_period():
    # VCTRL falls 10 mV a cycle; the error passes a quarter period (2 ns) in the fourth cycle, where
    # VCTRL is made to jump up as it would after a cycle slip, so the first and third cycles count
    period = loop.T_REF
    time = np.linspace(0, 12 * period, 12001)
    vctrl = 0.9 - 0.01 * time / period
    vctrl[time > 3 * period] += 0.5
    errors = np.array([1.0, 1.4, 1.8, 2.2, 2.6, 3.0]) * 1e-9
    step = loop.correction_step(time, vctrl, 0.0, errors)
    assert step == pytest.approx(-0.02, abs=1e-6)
    # an error that shrinks keeps every cycle
    shrinking = np.array([1.9, 1.5, 1.1, 0.7, 0.3, -0.1]) * 1e-9
    step = loop.correction_step(time, 0.9 + 0.01 * time / period, 0.0, shrinking)
    assert step == pytest.approx(0.05, abs=1e-6)


def test_correction_step_refuses_a_slip_in_the_first_cycle():
    time = np.linspace(0, 4 * loop.T_REF, 401)
    with pytest.raises(SystemExit):
        loop.correction_step(time, np.ones(time.size), 0.0, np.array([1e-9, 2.5e-9]))


def test_fitted_curve_refuses_a_band_at_the_edge_of_the_measured_set():
    lock = {
        "curve_vctrl": [0.4, 0.9, 1.4],
        "curve_hz": [4.02e9, 4.0e9, 3.98e9],
        "centre_hz": {band: 4.0e9 + 25e6 * (15 - band) for band in range(13, 18)},
    }
    assert loop.fitted_curve(lock, 0.9, 4.0e9)[0] == 15
    assert loop.fitted_curve(lock, 0.9, 4.0e9 * 1.005)[0] == 16
    with pytest.raises(SystemExit):
        loop.fitted_curve(lock, 0.9, 4.0e9 * 1.03)
    with pytest.raises(SystemExit):
        loop.fitted_curve({**lock, "centre_hz": {}}, 0.9, 4.0e9)


def test_start_lines_skip_the_nodes_the_run_sets():
    state = {"xtop.xbias.vref": 1.0, "xtop.vctrl_low": 0.0, "xtop.tank_p": 0.5, "xtop.x1#dbody": 0.2}
    text = loop.start_lines(state, "a test", loop.SET_BY_RUN)
    assert ".ic v(xtop.xbias.vref)=1.000000" in text
    assert ".nodeset v(xtop.vctrl_low)=0.000000" in text
    assert "tank_p" not in text and "#" not in text
    with pytest.raises(SystemExit):
        loop.start_lines({"xtop.tank_p": 0.5, "xtop.vref": 1.0}, "a test", loop.SET_BY_RUN)


def test_locked_curve_scales_to_the_in_situ_tank():
    print("locked band's curve scaled so the preset gives the whole IP's tank frequency")
    lock = {"curve_vctrl": [0.4, 0.9, 1.4], "curve_hz": [4.04e9, 4.00e9, 3.96e9]}
    control, frequency = loop.locked_curve(lock, 0.9, 3.996e9)
    assert np.interp(0.9, control, frequency) == pytest.approx(3.996e9, rel=1e-12)
    assert frequency[0] > frequency[-1]
    assert frequency[0] == pytest.approx(4.04e9 * 0.999, rel=1e-12)
    control, frequency = loop.locked_curve(lock, 0.4, 4.08e9)
    assert frequency[1] == pytest.approx(4.00e9 * 4.08 / 4.04, rel=1e-12)
