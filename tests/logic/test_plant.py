"""Tests of the logic bench's plant."""

import math

import numpy as np
import pytest

import plant
from hilpll import measure

RUNNING = plant.Controls(vco_en=True, div_en=True, div_rst_n=True, cp_en=True)


def ladder(top=4.2e9, step=25e6, slope=60e6):
    vctrl = np.array([0.3, 0.9, 1.5])
    return {band: (vctrl, top - band * step + slope * (vctrl - 0.9)) for band in range(32)}


def test_frequency_from_first_table():
    print("interpolation along VCTRL in the first tuning table")
    first = measure.read_table_csv(plant.CASES / "tuning_table.csv")
    table = dict(first)
    for band in range(3, 32):
        table[band] = (first[2][0], first[2][1] - 50e6 * (band - 2))
    model = plant.Plant(table)
    assert model.frequency(1, 0.65) == pytest.approx(4.000e9, abs=1)
    assert model.frequency(2, 1.15) == pytest.approx(3.985e9, abs=1)
    assert model.frequency(0, 0.2) == pytest.approx(4.030e9, abs=1)


def test_lock_point_and_rails():
    model = plant.Plant(ladder())
    assert model.target_hz == pytest.approx(4.0e9)
    # band 8 is 4.0 GHz at VCM
    assert model.lock_point(8) == pytest.approx(0.9)
    assert model.lock_point(7) == pytest.approx(0.9 - 25 / 60)
    assert model.lock_point(9) == pytest.approx(0.9 + 25 / 60)
    assert model.lock_point(0) == plant.RAIL_LOW
    assert model.lock_point(31) == plant.RAIL_HIGH


def test_reference_offset_moves_target():
    model = plant.Plant(ladder(), ppm=20000)
    assert model.target_hz == pytest.approx(4.08e9)
    assert model.lock_point(5) == pytest.approx(0.9 + 5 / 60)


def test_best_band_either_side():
    print("nearest band when the target lies just above or below a band")
    assert plant.Plant(ladder(top=4.2e9 + 10e6)).best_band() == 8
    assert plant.Plant(ladder(top=4.2e9 + 15e6)).best_band() == 9
    assert plant.Plant(ladder(top=4.2e9 - 10e6)).best_band() == 8
    assert plant.Plant(ladder(top=4.2e9 - 15e6)).best_band() == 7


def test_vctrl_settles_with_loop_time_constant():
    model = plant.Plant(ladder(), loop_tau=1e-6)
    model.advance(1e-6, 7, RUNNING)
    goal = 0.9 - 25 / 60
    assert model.vctrl == pytest.approx(goal + (0.9 - goal) * math.exp(-1), rel=1e-9)
    assert model.flags(RUNNING) == (False, False)
    model.advance(20e-6, 7, RUNNING)
    assert model.vctrl == pytest.approx(goal, abs=1e-6)


def test_vctrl_rails_and_flags():
    print("rails with one pump input, preset to VCM, hold with the pump off")
    model = plant.Plant(ladder())
    model.advance(30e-6, 31, RUNNING)
    assert model.vctrl == pytest.approx(plant.RAIL_HIGH, abs=1e-6)
    assert model.flags(RUNNING) == (False, True)
    stopped = plant.Controls(vco_en=True, div_en=True, div_rst_n=True, cp_en=True, reference_running=False)
    model.advance(60e-6, 31, stopped)
    assert model.vctrl == pytest.approx(plant.RAIL_LOW, abs=1e-6)
    assert model.flags(stopped) == (True, False)
    preset = plant.Controls(vctrl_preset=True)
    model.advance(61e-6, 31, preset)
    assert model.vctrl == pytest.approx(plant.VCM, abs=1e-6)
    model.vctrl = 1.2
    model.advance(70e-6, 31, plant.Controls())
    assert model.vctrl == 1.2
    asleep = plant.Controls(bias_lp=True)
    model.vctrl = 1.45
    assert model.flags(asleep) == (False, False)


def test_feedback_period_and_drift():
    model = plant.Plant(ladder())
    assert model.half_period(8) == pytest.approx(8e-9)
    model.drift(-5e12, 10e-6)
    model.advance(20e-6, 8, plant.Controls())
    assert model.offset_hz == pytest.approx(-50e6)
    assert model.frequency(8, 0.9) == pytest.approx(3.95e9)


def test_jitter_stays_inside_its_share():
    model = plant.Plant(ladder(), jitter=0.45, seed=3)
    offsets = [model.edge_offset(8e-9) for _ in range(2000)]
    assert max(offsets) <= 0.45 * 8e-9 and min(offsets) >= -0.45 * 8e-9
    assert max(offsets) > 0.4 * 8e-9 and min(offsets) < -0.4 * 8e-9
    assert plant.Plant(ladder()).edge_offset(8e-9) == 0.0


def test_bad_tables_fail():
    table = ladder()
    del table[17]
    with pytest.raises(ValueError, match="bands"):
        plant.Plant(table)
    falling = ladder()
    falling[4] = (falling[4][0], falling[4][1][::-1])
    with pytest.raises(ValueError, match="band 4"):
        plant.Plant(falling)
    with pytest.raises(ValueError):
        measure.read_table_csv(plant.CASES / "tuning_table_garbled.csv")
    with pytest.raises(FileNotFoundError):
        plant.corner_table("nokit")


def test_corner_tables_hold_loop_figures():
    print("band step and KVCO of the per-corner tables at the locked band")
    for corner in ("tt", "ss_hot", "ff_cold"):
        model = plant.Plant(plant.corner_table(corner))
        band = model.best_band()
        step = model.frequency(band, 0.9) - model.frequency(band + 1, 0.9)
        kvco = (model.frequency(band, 1.0) - model.frequency(band, 0.8)) / 0.2
        print(f"  {corner}: band {band}, step {step / 1e6:.1f} MHz, KVCO {kvco / 1e6:.0f} MHz/V")
        assert 16e6 <= step <= 34e6
        assert 36e6 <= kvco <= 107e6
