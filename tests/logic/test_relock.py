"""Tests of the relock after standby around the edge-by-edge model"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import model  # noqa: E402
from hilpll import kit, spice  # noqa: E402
from hilpll.bench import relock  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plant  # noqa: E402
from plan_loop import PERIOD, PRESET, TARGET, plan_loop  # noqa: E402

CASES = kit.ROOT / "tests" / "cases"


def plan_capacitance():
    params = plan_loop()
    return params.c1 + params.c2 + params.c3_total


def tt_lock():
    """The tt table's band that holds 4.00 GHz nearest mid-window, as a lock point."""
    table = plant.corner_table("tt")
    best = None
    for band, (vctrl, frequency) in table.items():
        order = np.argsort(vctrl)
        curve = model.TuningTable(vctrl[order], frequency[order])
        if curve(1.4) < TARGET < curve(0.4):
            level = curve.control_for(TARGET)
            if best is None or abs(level - 0.9) < abs(best["vctrl"] - 0.9):
                best = {"band": band, "vctrl": level, "curve_vctrl": vctrl[order].tolist(),
                        "curve_hz": frequency[order].tolist()}
    return best


def wake_figures(leakage, starts, offset_hz=0.0):
    levels = np.arange(0.3, 1.501, 0.05)
    return {
        "leak_levels": levels.tolist(), "leak_drawn": [leakage] * levels.size, "vco_start": starts,
        "pushing_hz_per_v": -500e6, "rail_offset": [[0.0, 1e-6, 2e-6], [offset_hz, offset_hz, 0.0]],
        "bias": {"rail_s": 1.5e-6, "icp_s": 0.2e-6, "rail_asleep_v": 0.0, "rail_awake_v": 1.0,
                 "icp_ref_a": 20e-6, "rail_error_v": {at: 0.0 for at in relock.RAIL_READS}},
    }


def grid_edges(origin, errors):
    return origin + PERIOD * np.arange(len(errors)) + np.asarray(errors)


# droop

def test_droop_is_leakage_times_time_over_the_filter_capacitance():
    params = plan_loop()
    start = np.full(3, 0.8)
    after = relock.droop(params, start, 1e-9, 1e-3)
    expected = 1e-9 * 1e-3 / plan_capacitance()
    print(f"droop of 1 nA over 1 ms: {(0.8 - after[2]) * 1e3:.3f} mV against {expected * 1e3:.3f} mV")
    assert 0.8 - after[2] == pytest.approx(expected, rel=0.01)
    assert relock.droop(params, start, -1e-9, 1e-3)[2] - 0.8 == pytest.approx(expected, rel=0.01)


def test_droop_over_a_microsecond_stays_on_c2_and_c3():
    params = plan_loop()
    after = relock.droop(params, np.full(3, 0.8), 1e-9, 1e-6)
    spread = 1e-9 * 1e-6 / plan_capacitance()
    print(f"droop of 1 nA over 1 us: {(0.8 - after[2]) * 1e6:.2f} uV against {spread * 1e6:.2f} uV spread on every C")
    assert spread < 0.8 - after[2] < 1e-9 * 1e-6 / (params.c2 + params.c3_total)


def test_droop_refuses_a_garbled_leakage_or_time():
    with pytest.raises(relock.RelockError):
        relock.droop(plan_loop(), np.full(3, 0.8), float("nan"), 1e-3)
    with pytest.raises(relock.RelockError):
        relock.droop(plan_loop(), np.full(3, 0.8), 1e-12, -1e-6)


def test_leakage_is_read_inside_the_sweep_only():
    levels, drawn = np.array([0.3, 0.5, 0.7]), np.array([10e-12, 20e-12, 40e-12])
    assert relock.leakage_at(levels, drawn, 0.6) == pytest.approx(30e-12)
    with pytest.raises(relock.RelockError, match="outside"):
        relock.leakage_at(levels, drawn, 0.8)


def test_garbled_leakage_sweep_fails():
    with pytest.raises(spice.SimulationError):
        relock.read_leak(CASES / "relock_leak_garbled.txt")


# VCO start

def test_start_is_read_where_the_swing_first_reaches_its_level():
    start = relock.read_start(CASES / "relock_vco_wake.txt")
    print(f"start of the ramped tank: {start * 1e9:.2f} ns")
    assert start == pytest.approx(50e-9, abs=0.15e-9)


def test_run_stopped_without_a_swing_fails():
    with pytest.raises(spice.SimulationError, match="without a 0.2 V swing"):
        relock.read_start(CASES / "relock_vco_wake_stopped.txt")


def test_a_code_that_does_not_start_fails():
    assert relock.start_delay({0: 63e-9, 8: 58e-9, 15: 70e-9}) == 70e-9
    with pytest.raises(relock.RelockError, match="trim code 0"):
        relock.start_delay({0: None, 8: 58e-9, 15: 70e-9})


# rail recovery

def test_rail_offset_is_pushing_times_the_rail_error_after_the_wake():
    time = np.array([0.0, 0.5e-9, 1e-9, 201e-9, 1001e-9])
    rail = np.array([0.0, 0.0, 0.0, 1.142, 1.0])
    times, offsets = relock.rail_offset(time, rail, 1.0, -500e6)
    assert times == pytest.approx([0.0, 200e-9, 1000e-9])
    assert offsets == pytest.approx([500e6, -71e6, 0.0])
    with pytest.raises(relock.RelockError):
        relock.rail_offset(time, np.append(rail[:-1], np.nan), 1.0, -500e6)


# relock measure

def test_relock_time_is_from_the_wake_to_the_first_edge_that_stays_inside():
    errors = [100e-12] * 10 + [-6e-12] + [1e-12] * 200
    wake = -0.2e-6
    edges = grid_edges(0.0, errors)
    relock_s, peak = relock.relock_time(wake, 0.0, PERIOD, edges)
    assert relock_s == pytest.approx(edges[11] - wake)
    assert relock_s == pytest.approx(0.2e-6 + 11 * PERIOD, abs=2e-12)
    assert peak == pytest.approx(100e-12)


def test_relock_time_takes_late_and_early_edges_alike():
    late = relock.relock_time(0.0, 0.0, PERIOD, grid_edges(0.0, [0, 0, 7e-12] + [0] * 200))[0]
    early = relock.relock_time(0.0, 0.0, PERIOD, grid_edges(0.0, [0, 0, -7e-12] + [0] * 200))[0]
    assert late == early == pytest.approx(3 * PERIOD)


def test_relock_time_refuses_a_run_that_ends_outside_the_band():
    with pytest.raises(ValueError, match="last edge"):
        relock.relock_time(0.0, 0.0, PERIOD, grid_edges(0.0, [0] * 200 + [6e-12] * 50))
    with pytest.raises(ValueError):
        relock.relock_time(0.0, 0.0, PERIOD, [0.0, float("nan")] + list(grid_edges(PERIOD * 2, [0] * 200)))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_latest_relock_in_either_order(order):
    results = [{"standby_s": 1e-6, "relock_s": 0.4e-6}, {"standby_s": 1e-3, "relock_s": 2.6e-6},
               {"standby_s": 1e-4, "relock_s": 1.1e-6}][::order]
    assert relock.worst(results)["standby_s"] == 1e-3
    with pytest.raises(relock.RelockError):
        relock.worst([])


def test_garbled_settings_fail():
    with pytest.raises(ValueError, match="garbled"):
        relock.read_settings(json.loads((CASES / "relock_settings_garbled.json").read_text()))


def test_outcome_without_every_wake_fails():
    outcome = {"error": None, "lock": 1e-5, "period": PERIOD, "runs": [], "wakes": [], "cycles": 10}
    with pytest.raises(relock.RelockError, match="0 wakes"):
        relock.figures(outcome)


# the logic in Icarus around the model

def test_relock_droops_by_the_leakage_and_settles(tmp_path, capsys):
    print("relock in Icarus on the committed tt table, 1 nA of leakage")
    lock = tt_lock()
    found = relock.measure(tmp_path, plan_loop(), lock, wake_figures(1e-9, {0: 60e-9, 8: 50e-9, 15: 40e-9}),
                           PRESET, "tt")
    shown = capsys.readouterr().out
    print(shown)
    outcome = json.loads((tmp_path / "outcome.json").read_text())
    results = relock.figures(outcome)
    for item in results:
        expected = relock.droop(plan_loop(), np.full(3, item["vctrl_before"]), 1e-9, item["until"] - item["from"])[2]
        assert item["vctrl_after"] == pytest.approx(expected, abs=1e-7)
        assert item["tank_late"] == 0
    assert found["relock_droop_1ms_mv"] == pytest.approx(1e-9 * 1e-3 / plan_capacitance() * 1e3, rel=0.02)
    assert 0.2e-6 < found["relock_us"] * 1e-6 < 3e-6
    assert found["relock_us"] == pytest.approx(max(item["relock_s"] for item in results) * 1e6)
    assert "relock: not applied:" in shown


@pytest.fixture(scope="module")
def prompt(tmp_path_factory):
    print("relock in Icarus with a prompt tank, no leakage and no rail offset")
    return relock.measure(tmp_path_factory.mktemp("prompt"), plan_loop(), tt_lock(), wake_figures(0.0, {8: 50e-9}),
                          PRESET)


def test_a_late_tank_moves_the_first_edge_and_the_relock(tmp_path, prompt):
    print("relock in Icarus with the tank starting 500 ns after its enable")
    lock = tt_lock()
    late = relock.measure(tmp_path / "late", plan_loop(), lock, wake_figures(0.0, {8: 500e-9}), PRESET)
    wakes = json.loads((tmp_path / "late" / "outcome.json").read_text())["wakes"]
    for wake in wakes:
        assert wake["tank_late"] == pytest.approx(wake["enabled"] + 500e-9 - (wake["until"] + PERIOD / 2), abs=1e-12)
    print(f"  relock {prompt['relock_us']:.3f} us with a prompt tank, {late['relock_us']:.3f} us with a late one")
    assert late["relock_us"] > prompt["relock_us"] + 0.25
    assert not math.isclose(late["relock_us"], prompt["relock_us"])


def test_a_tank_that_does_not_start_gives_no_relock_figure(tmp_path, capsys):
    found = relock.measure(tmp_path, plan_loop(), tt_lock(), wake_figures(0.0, {0: None, 8: 50e-9}), PRESET)
    assert "relock_us" not in found
    assert "relock_started_codes_us" in found
    assert "did not start within 400 ns" in capsys.readouterr().err


def test_a_rail_offset_after_the_wake_lengthens_the_relock(tmp_path, prompt):
    print("relock in Icarus with the tank 2 MHz off for 1 us after the wake")
    calm = prompt
    pushed = relock.measure(tmp_path, plan_loop(), tt_lock(), wake_figures(0.0, {8: 50e-9}, 2e6), PRESET)
    print(f"  relock {calm['relock_us']:.3f} us without the offset, {pushed['relock_us']:.3f} us with it")
    assert pushed["relock_us"] > calm["relock_us"] + 0.5


def test_core_load_draws_the_measured_current():
    print("1 V over 2 mA is 500 ohm, 2.21 um of the 1.41 um strip; twice the current halves it")
    assert relock.load_length(1.0, 2e-3) == pytest.approx(500 / (319 / 1.41))
    assert relock.load_length(1.0, 4e-3) == pytest.approx(relock.load_length(1.0, 2e-3) / 2)
    for current in (0.0, -1e-3, float("nan")):
        with pytest.raises(ValueError, match="no load"):
            relock.load_length(1.0, current)
