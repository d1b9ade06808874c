"""Tests of the logic bench's plant."""

import math
import re

import numpy as np
import pytest

import plant

RUNNING = plant.Controls(vco_en=True, div_en=True, div_rst_n=True, cp_en=True)


def ladder(top=4.2e9, step=25e6, slope=60e6):
    """Bands 25 MHz apart, falling with the code and with VCTRL at 60 MHz/V."""
    vctrl = np.array([0.3, 0.9, 1.5])
    return {band: (vctrl, top - band * step - slope * (vctrl - 0.9)) for band in range(32)}


def test_frequency_from_measured_table():
    print("interpolation along VCTRL in the tt table, held at its ends")
    table = plant.corner_table("tt")
    model = plant.Plant(table)
    vctrl, frequency = table[14]
    assert model.frequency(14, vctrl[1]) == pytest.approx(frequency[1], abs=1)
    middle = (vctrl[1] + vctrl[2]) / 2
    assert model.frequency(14, middle) == pytest.approx((frequency[1] + frequency[2]) / 2, abs=1)
    assert model.frequency(14, 0.2) == pytest.approx(frequency[0], abs=1)
    assert model.frequency(14, 1.6) == pytest.approx(frequency[-1], abs=1)


def test_lock_point_and_rails():
    model = plant.Plant(ladder())
    assert model.target_hz == pytest.approx(4.0e9)
    # band 8 is 4.0 GHz at VCM; a faster band locks higher up
    assert model.lock_point(8) == pytest.approx(0.9)
    assert model.lock_point(7) == pytest.approx(0.9 + 25 / 60)
    assert model.lock_point(9) == pytest.approx(0.9 - 25 / 60)
    assert model.lock_point(0) == plant.RAIL_HIGH
    assert model.lock_point(31) == plant.RAIL_LOW


def test_reference_offset_moves_target():
    model = plant.Plant(ladder(), ppm=20000)
    assert model.target_hz == pytest.approx(4.08e9)
    assert model.lock_point(5) == pytest.approx(0.9 - 5 / 60)


def test_best_band_either_side():
    print("nearest band when the target lies just above or below a band")
    assert plant.Plant(ladder(top=4.2e9 + 10e6)).best_band() == 8
    assert plant.Plant(ladder(top=4.2e9 + 15e6)).best_band() == 9
    assert plant.Plant(ladder(top=4.2e9 - 10e6)).best_band() == 8
    assert plant.Plant(ladder(top=4.2e9 - 15e6)).best_band() == 7


def test_vctrl_settles_with_loop_time_constant():
    model = plant.Plant(ladder(), loop_tau=1e-6)
    model.advance(1e-6, 7, RUNNING)
    goal = 0.9 + 25 / 60
    assert model.vctrl == pytest.approx(goal + (0.9 - goal) * math.exp(-1), rel=1e-9)
    assert model.flags(RUNNING) == (False, False)
    model.advance(20e-6, 7, RUNNING)
    assert model.vctrl == pytest.approx(goal, abs=1e-6)


def test_vctrl_rails_and_flags():
    print("rails with one pump input, preset to VCM, hold with the pump off")
    model = plant.Plant(ladder())
    model.advance(30e-6, 31, RUNNING)
    assert model.vctrl == pytest.approx(plant.RAIL_LOW, abs=1e-6)
    assert model.flags(RUNNING) == (True, False)
    stopped = plant.Controls(vco_en=True, div_en=True, div_rst_n=True, cp_en=True, reference_running=False)
    model.advance(60e-6, 31, stopped)
    assert model.vctrl == pytest.approx(plant.RAIL_HIGH, abs=1e-6)
    assert model.flags(stopped) == (False, True)
    held = plant.Controls(vco_en=True, div_en=True, cp_en=True)
    model.advance(90e-6, 31, held)
    assert model.vctrl == pytest.approx(plant.RAIL_LOW, abs=1e-6)
    preset = plant.Controls(vctrl_preset=True)
    model.advance(91e-6, 31, preset)
    assert model.vctrl == pytest.approx(plant.VCM, abs=1e-6)
    model.vctrl = 1.2
    model.advance(100e-6, 31, plant.Controls())
    assert model.vctrl == 1.2
    asleep = plant.Controls(bias_lp=True)
    model.vctrl = 1.45
    assert model.flags(asleep) == (False, False)
    model.railed_low = True
    assert model.flags(RUNNING) == (True, False)
    model.railed_high = True
    assert model.flags(RUNNING) == (False, True)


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
    rising = ladder()
    rising[4] = (rising[4][0], rising[4][1][::-1])
    with pytest.raises(ValueError, match="band 4 does not fall with VCTRL"):
        plant.Plant(rising)
    swapped = ladder()
    swapped[10], swapped[11] = swapped[11], swapped[10]
    with pytest.raises(ValueError, match="band 11 is not below band 10"):
        plant.Plant(swapped)
    with pytest.raises(FileNotFoundError):
        plant.corner_table("nokit")


def rewritten(tmp_path, change):
    """The tt table with its table lines passed through CHANGE(lines), as a file."""
    lines = (plant.CASES / "logic_tuning_tt.csv").read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_table_reader_known_answers(tmp_path):
    print("the tt table reads back with 32 bands; short, garbled and disordered copies fail")
    table = plant.read_tuning(plant.CASES / "logic_tuning_tt.csv")
    assert sorted(table) == list(range(32))
    assert all(len(vctrl) == 5 for vctrl, _ in table.values())
    short = rewritten(tmp_path, lambda lines: [line for line in lines if not line.startswith("31,")])
    with pytest.raises(ValueError, match="not 0 to 31"):
        plant.read_tuning(short)
    single = rewritten(tmp_path, lambda lines: [line for line in lines if not line.startswith("7,")
                                                or line.startswith("7,0.4,")])
    with pytest.raises(ValueError, match="band 7 has 1 VCTRL points"):
        plant.read_tuning(single)
    garbled = rewritten(tmp_path, lambda lines: [line.replace("0.9,", "0.9x,", 1) if line.startswith("3,0.9")
                                                 else line for line in lines])
    number = next(k for k, line in enumerate(garbled.read_text().splitlines(), start=1) if "0.9x" in line)
    with pytest.raises(ValueError, match=f"line {number}: could not convert"):
        plant.read_tuning(garbled)
    headless = rewritten(tmp_path, lambda lines: [line for line in lines if not line.startswith("band")])
    with pytest.raises(ValueError, match="lacks column"):
        plant.read_tuning(headless)
    empty = rewritten(tmp_path, lambda lines: [line for line in lines if line.startswith("#")])
    with pytest.raises(ValueError, match="is empty"):
        plant.read_tuning(empty)

    def swap_codes(lines):
        return [("12," + line[3:] if line.startswith("11,") else "11," + line[3:] if line.startswith("12,")
                 else line) for line in lines]
    with pytest.raises(ValueError, match="band 12 is not below band 11"):
        plant.read_tuning(rewritten(tmp_path, swap_codes))

    def rising(lines):
        rows = [line for line in lines if line.startswith("5,")]
        values = [row.split(",")[2] for row in rows]
        flipped = {row: ",".join(row.split(",")[:2] + [value]) for row, value in zip(rows, values[::-1])}
        return [flipped.get(line, line) for line in lines]
    with pytest.raises(ValueError, match="band 5 does not fall with VCTRL"):
        plant.read_tuning(rewritten(tmp_path, rising))


def test_corner_tables_name_their_runs():
    for corner in ("tt", "ss_hot", "ff_cold"):
        notes = [line for line in (plant.CASES / f"logic_tuning_{corner}.csv").read_text().splitlines()
                 if line.startswith("#")]
        text = " ".join(notes)
        assert "Generated by tests/logic/make_tables.py" in text
        assert f"vco --full-table --corner {corner}" in text
        assert re.search(r"commit [0-9a-f]{7}, \d{4}-\d{2}-\d{2}\.", text), text


def test_corner_tables_hold_loop_figures():
    print("band step and KVCO of the per-corner tables at the locked band")
    for corner in ("tt", "ss_hot", "ff_cold"):
        model = plant.Plant(plant.corner_table(corner))
        band = model.best_band()
        step = model.frequency(band, 0.9) - model.frequency(band + 1, 0.9)
        kvco = (model.frequency(band, 0.8) - model.frequency(band, 1.0)) / 0.2
        print(f"  {corner}: band {band}, step {step / 1e6:.1f} MHz, KVCO {kvco / 1e6:.0f} MHz/V")
        assert 16e6 <= step <= 34e6
        assert 36e6 <= kvco <= 107e6
