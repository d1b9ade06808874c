"""Tests of the pump bench's own measurements."""

import numpy as np
import pytest

from hilpll import spice
from hilpll.bench import pump


def ramp_file(path, out, current):
    """A wrdata file of the output ramp and the meter current, time first as ngspice writes it."""
    time = np.linspace(0, pump.SWEEP_HOLD + pump.SWEEP_RAMP, out.size)
    rows = np.column_stack([time, out, time, current])
    np.savetxt(path, rows)
    return path


def test_swept_current_known_answer(tmp_path):
    # 200 uA at 0.3 V falling by 10 uA a volt: 191 uA at 1.2 V
    out = np.concatenate([np.full(5, pump.SWEEP_LOW), np.linspace(pump.SWEEP_LOW, pump.SWEEP_HIGH, 500)])
    current = 200e-6 - 10e-6 * (out - pump.SWEEP_LOW)
    path = ramp_file(tmp_path / "ramp.txt", out, current)
    found = pump.swept_current(path, np.array([0.3, 1.2]))
    assert found == pytest.approx([200e-6, 191e-6], rel=1e-6)


def test_swept_current_refuses_a_short_ramp(tmp_path):
    out = np.linspace(pump.SWEEP_LOW, 1.0, 500)
    path = ramp_file(tmp_path / "short.txt", out, np.full(out.size, 200e-6))
    with pytest.raises(spice.SimulationError):
        pump.swept_current(path, np.arange(pump.SWEEP_LOW, pump.SWEEP_HIGH + 0.01, pump.SWEEP_STEP))


def test_swept_current_refuses_a_falling_ramp(tmp_path):
    out = np.linspace(pump.SWEEP_HIGH, pump.SWEEP_LOW, 500)
    path = ramp_file(tmp_path / "falling.txt", out, np.full(out.size, 200e-6))
    with pytest.raises(spice.SimulationError):
        pump.swept_current(path, np.array([0.5]))


def test_swept_current_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.swept_current(tmp_path / "absent.txt", np.array([0.5]))


def test_zero_drift_offset_known_answer():
    # 7 uV a cycle for each ps that FB lags, balanced at FB 8 ps early
    offsets = np.array(pump.OFFSETS_PS)
    drifts = -7e-6 * (offsets + 8.0)
    assert pump.zero_drift_offset(offsets, drifts) == pytest.approx(-8.0, abs=1e-9)


def test_zero_drift_offset_follows_the_sign_of_the_drift():
    offsets = np.array(pump.OFFSETS_PS)
    assert pump.zero_drift_offset(offsets, 7e-6 * (offsets - 12.0)) == pytest.approx(12.0, abs=1e-9)


def test_zero_drift_offset_extends_the_line_past_the_sweep():
    offsets = np.array(pump.OFFSETS_PS)
    assert pump.zero_drift_offset(offsets, -7e-6 * (offsets - 60.0)) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("drifts", [[1e-6, np.nan, -1e-6, -2e-6], [1e-6, -1e-6]])
def test_zero_drift_offset_refuses_garbled_drifts(drifts):
    with pytest.raises(ValueError):
        pump.zero_drift_offset(pump.OFFSETS_PS, drifts)


def test_worst_error_keeps_the_sign_in_either_order():
    print("largest magnitude wins, listed first and last")
    assert pump.worst_error({0.5: -31.0, 0.9: 12.0, 1.3: 25.0}) == (0.5, -31.0)
    assert pump.worst_error({1.3: 25.0, 0.9: 12.0, 0.5: -31.0}) == (0.5, -31.0)
    assert pump.worst_error({0.5: 9.0, 0.9: -4.0, 1.3: 33.0}) == (1.3, 33.0)
    assert pump.worst_error({1.3: 33.0, 0.9: -4.0, 0.5: 9.0}) == (1.3, 33.0)


@pytest.mark.parametrize("errors", [{}, {0.5: -3.0, 0.9: float("nan"), 1.3: 2.0}])
def test_worst_error_refuses_a_missing_figure(errors):
    with pytest.raises(ValueError):
        pump.worst_error(errors)


def test_level_names():
    assert [pump.level_name(level) for level in (0.5, 0.9, 1.3, 1.25, 1.0)] == ["0v5", "0v9", "1v3", "1v25", "1v0"]


def test_mismatch_on_reads_the_header():
    assert pump.mismatch_on("* tt sample 3\n.param MC_MM_SWITCH=1\n.temp 27\n")
    assert not pump.mismatch_on("* tt\n.param mc_mm_switch = 0\n.temp 27\n")


def test_mismatch_on_refuses_a_header_without_the_switch():
    with pytest.raises(ValueError):
        pump.mismatch_on("* tt\n.temp 27\n")


def test_levels_span_the_monitor_window_with_the_dip_and_peak_between():
    # the VCTRL monitor lets the loop lock from 0.4 to 1.4 V
    for levels in (pump.VCTRL_LEVELS, pump.SAMPLE_LEVELS):
        assert (min(levels), max(levels)) == (0.4, 1.4)
        assert {0.8, 1.1} <= set(levels)
    # under mismatch 0.5 V reads further out than 0.4 V in most seeds
    assert 0.5 in pump.SAMPLE_LEVELS


def test_print_cpu_splits_the_running_totals(capsys, monkeypatch):
    monkeypatch.setattr(pump, "cpu_minutes", lambda: 3.5)
    pump.print_cpu({"sweep": 0.25, "offsets": 1.5, "lock_point": 3.0})
    assert capsys.readouterr().out.splitlines() == [
        "sweep: 0.25 CPU min",
        "offsets: 1.25 CPU min",
        "lock_point: 1.50 CPU min",
        "cpu_minutes = 3.5",
    ]


def pfd_inputs(fb_lag, cycles=12, skip=()):
    """REF and FB ramps at the PFD, FB later by FB_LAG, its rising edges at cycles SKIP left out."""
    time = np.arange(0, pump.FIRST_EDGE + cycles * pump.T_REF, 5e-12)
    ref = np.zeros(time.size)
    fb = np.zeros(time.size)
    for k in range(cycles):
        rise = pump.FIRST_EDGE + k * pump.T_REF
        ref = np.maximum(ref, np.clip((time - rise) / 100e-12, 0, 1) * ((time - rise) < pump.T_REF / 2))
        if k not in skip:
            fb = np.maximum(fb, np.clip((time - rise - fb_lag) / 100e-12, 0, 1) * ((time - rise - fb_lag) < pump.T_REF / 2))
    return time, 1.8 * ref, 1.8 * fb


def test_input_offset_known_answer_in_both_orders():
    time, ref, fb = pfd_inputs(12e-12)
    assert pump.input_offset(time, ref, fb, 1.8, 4, 3) == pytest.approx(12e-12, abs=0.05e-12)
    time, ref, fb = pfd_inputs(-31e-12)
    assert pump.input_offset(time, ref, fb, 1.8, 4, 3) == pytest.approx(-31e-12, abs=0.05e-12)


def test_input_offset_reads_each_edge_at_half_the_supply():
    # FB swinging to 1.35 V crosses 0.9 V two thirds up its 100 ps ramp, REF halfway up its own
    time, ref, fb = pfd_inputs(20e-12)
    assert pump.input_offset(time, ref, 0.75 * fb, 1.8, 4, 3) == pytest.approx(36.67e-12, abs=0.1e-12)


def test_input_offset_refuses_a_missing_feedback_edge():
    time, ref, fb = pfd_inputs(12e-12, skip=(5,))
    with pytest.raises(spice.SimulationError):
        pump.input_offset(time, ref, fb, 1.8, 4, 3)
