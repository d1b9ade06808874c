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
