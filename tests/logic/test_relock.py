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
from hilpll.bench import relock, vco  # noqa: E402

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


def wake_figures(leakage, starts, offset_hz=0.0, move_v=0.0):
    levels = np.arange(0.3, 1.501, 0.05)
    wakes = [{"standby_s": standby, "offset": [[0.0, 1e-6, 2e-6], [offset_hz, offset_hz, 0.0]],
              "move_v": [move_v] * 3} for standby in relock.WAKE_STANDBY]
    return {"leak_levels": levels.tolist(), "leak_drawn": [leakage] * levels.size, "vco_start": starts,
            "wakes": wakes}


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


# wake bench

CONTROLLER_TEXT = """
module standby_ctrl #(
    parameter int ENTER_CYCLES = 8,
    parameter int WAKE_CYCLES  = 25,
    parameter int PUMP_CYCLES  = 16
) (
"""


def test_wake_timing_follows_the_controller_counts():
    print("25 cycles of wake with the pump 16 before the end: pump at 80 ns, release at 208 ns")
    assert relock.wake_timing(CONTROLLER_TEXT) == pytest.approx((80e-9, 208e-9))
    longer = CONTROLLER_TEXT.replace("= 25", "= 40")
    assert relock.wake_timing(longer) == pytest.approx((200e-9, 328e-9))


def test_wake_timing_refuses_a_missing_or_inverted_count():
    with pytest.raises(relock.RelockError, match="PUMP_CYCLES"):
        relock.wake_timing(CONTROLLER_TEXT.replace("PUMP_CYCLES", "PUMP_CYCLE"))
    with pytest.raises(relock.RelockError, match="before its end"):
        relock.wake_timing(CONTROLLER_TEXT.replace("= 16", "= 30"))


def tone(frequency, amplitude=0.6, stop=20e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_frequency_is_read_over_whole_cycles_before_the_read():
    time, tank = tone(4.0e9)
    found = relock.frequency_at(time, tank, 18e-9)
    print(f"4 GHz tone read as {found / 1e9:.6f} GHz")
    assert found == pytest.approx(4.0e9, rel=1e-6)
    assert relock.frequency_at(*tone(2.0e9), 18e-9) == pytest.approx(2.0e9, rel=1e-6)


def test_a_quiet_tank_has_no_frequency_and_a_garbled_one_fails():
    time, tank = tone(4.0e9, amplitude=0.05)
    assert relock.frequency_at(time, tank, 18e-9) is None
    with pytest.raises(spice.SimulationError):
        relock.frequency_at(time, np.append(tank[:-1], np.nan), 18e-9)
    with pytest.raises(spice.SimulationError, match="no tank frequency"):
        relock.frequency_at(time, tank, 30e-9)


def test_rail_error_is_the_largest_departure_after_the_start():
    time = np.array([0.0, 1e-7, 2e-7, 3e-7, 4e-7])
    rail = np.array([0.5, 1.010, 0.997, 1.0015, 1.0])
    assert relock.rail_error(time, rail, 1.0, 1.5e-7) == pytest.approx(3e-3)
    assert relock.rail_error(time, 2.0 - rail, 1.0, 1.5e-7) == pytest.approx(3e-3)
    assert relock.rail_error(time, rail, 1.0, 0.5e-7) == pytest.approx(10e-3)
    with pytest.raises(spice.SimulationError):
        relock.rail_error(time, np.append(rail[:-1], np.nan), 1.0, 1.5e-7)


@pytest.mark.parametrize("order", [1, -1])
def test_wake_rows_take_the_worst_magnitude_in_either_order(order):
    wakes = [{"standby_s": 1e-6, "error_at_pump": 2e-4, "rail_error_v": 1.5e-3},
             {"standby_s": 1e-3, "error_at_pump": -7e-4, "rail_error_v": 4e-3}][::order]
    rows = relock.wake_rows(wakes)
    assert rows["wake_freq_error_pct"] == pytest.approx(0.07)
    assert rows["wake_rail_error_mv"] == pytest.approx(4.0)
    assert relock.worst_magnitude([0.1, -0.3, 0.2][::order]) == -0.3


def test_wake_rows_fail_without_an_oscillating_tank():
    with pytest.raises(relock.RelockError, match="did not oscillate"):
        relock.wake_rows([{"standby_s": 1e-6, "error_at_pump": None, "rail_error_v": 1e-3}])
    with pytest.raises(relock.RelockError):
        relock.worst_magnitude([1.0, float("nan")])
    with pytest.raises(relock.RelockError):
        relock.wake_rows([])


def test_pushed_offset_adds_the_three_moves():
    pushes = {"rail_hz_per_v": -50e6, "gate_hz_per_v": 150e6, "kvco_hz_per_v": -80e6, "gate_follow": 0.0}
    print("-2 mV of rail, +1 mV of gate and +0.5 mV of VCTRL: +100 kHz, +150 kHz and -40 kHz")
    assert relock.pushed_offset(pushes, -2e-3, 1e-3, 0.5e-3) == pytest.approx(210e3)
    assert relock.pushed_offset(pushes, -2e-3, 1e-3) == pytest.approx(250e3)


def test_pushed_offset_counts_the_gate_s_share_of_the_rail_once():
    pushes = {"rail_hz_per_v": -50e6, "gate_hz_per_v": 150e6, "kvco_hz_per_v": -80e6, "gate_follow": 0.4}
    print("-2 mV of rail with vtrim 0.4 V/V behind it, and 1 mV more of vtrim: +100 kHz and +150 kHz")
    assert relock.pushed_offset(pushes, -2e-3, 0.2e-3) == pytest.approx(250e3)
    print("vtrim that only follows the rail adds nothing to the rail's push")
    assert relock.pushed_offset(pushes, -2e-3, -0.8e-3) == pytest.approx(100e3)
    assert relock.pushed_offset(pushes, 2e-3, 0.8e-3) == pytest.approx(-100e3)


def test_the_nearest_standby_time_picks_the_wake_figures():
    wakes = [{"standby_s": 1e-6}, {"standby_s": 1e-3}]
    assert relock.nearest_wake(wakes, 10e-6)["standby_s"] == 1e-6
    assert relock.nearest_wake(wakes, 100e-6)["standby_s"] == 1e-3
    with pytest.raises(relock.RelockError):
        relock.nearest_wake(wakes, float("nan"))


def test_steps_source_holds_each_level_until_its_step():
    text = relock._steps_source("enable", "en", [(0, 0), (1e-9, 1.8), (5e-9, 0)])
    assert "pwl(0 0 1e-09 0 1.05e-09 1.8 5e-09 1.8 5.05e-09 0)" in text
    assert "Xenable_drive enable_source en 0 sky130_fd_pr__res_high_po_0p35" in text


class Corner:
    vdd = 1.8


class Context:
    corner = Corner()
    header = CASES / "relock_vco_wake.txt"

    def __init__(self, netlist):
        self.netlist = netlist


def test_wake_netlist_puts_the_pump_and_pfd_on_the_filter(tmp_path):
    netlist = tmp_path / "cells.spice"
    names = (*vco.NEEDED_CELLS, "loop_filter", "pfd", "charge_pump")
    netlist.write_text("".join(f'.include "{kit.ROOT / "cells" / name}.spice"\n' for name in names))
    controls = {"lp": [(0, 0)], "en": [(0, 1.8)], "pump": [(0, 0), (81e-9, 1.8)]}
    body = relock.wake_netlist(Context(netlist), 12, 0.9, controls)
    lines = body.splitlines()
    assert sum(line.startswith("xpump ") for line in lines) == 1
    assert sum(line.startswith("xpfd ") for line in lines) == 1
    assert not any(line.startswith(("Xpump_diode", "vcontrol")) for line in lines)
    assert sum(line.startswith("xvco ") for line in lines) == 1
    stood_in = relock.wake_netlist(Context(netlist), 12, 0.9, controls, core=(12.0, 0.25e-12))
    assert not any(line.startswith("xvco ") for line in stood_in.splitlines())
    assert sum(line.startswith("Xcore_load") for line in stood_in.splitlines()) == relock.LOAD_STRIPS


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
def prompt_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("prompt")


@pytest.fixture(scope="module")
def prompt(prompt_folder):
    print("relock in Icarus with a prompt tank, no leakage and no rail offset")
    return relock.measure(prompt_folder, plan_loop(), tt_lock(), wake_figures(0.0, {8: 50e-9}), PRESET)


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


def test_a_first_edge_off_the_reference_lengthens_the_relock_of_either_sign(tmp_path, prompt, capsys):
    print("relock in Icarus from a first feedback edge 1.2 ns late and 1.2 ns early")
    starts = {"late": 1.2e-9, "early": -1.2e-9}
    found = relock.measure(tmp_path, plan_loop(), tt_lock(), wake_figures(0.0, {8: 50e-9}), PRESET, first_edges=starts)
    shown = capsys.readouterr().out
    print(shown)
    for name, first_edge in starts.items():
        outcome = json.loads((tmp_path / name / "outcome.json").read_text())
        for wake in outcome["wakes"]:
            run = outcome["runs"][wake["run"]]
            assert run["feedback"][0] - run["origin"] == pytest.approx(first_edge, abs=1e-13)
    relocks = [item["relock_s"] for name in starts
               for item in relock.figures(json.loads((tmp_path / name / "outcome.json").read_text()))]
    print(f"  relock {prompt['relock_us']:.3f} us from the reference, {found['relock_us']:.3f} us at worst")
    assert found["relock_us"] == pytest.approx(max(relocks) * 1e6)
    assert found["relock_us"] > prompt["relock_us"] + 0.3
    assert found["relock_worst_first_edge_ps"] in (pytest.approx(1200), pytest.approx(-1200))
    assert "the first feedback edge's error" in shown.split("relock: applied:")[1].split("\n")[0]
    assert "first edge's phase error" not in shown.split("relock: not applied:")[1].split("\n")[0]


def test_a_first_edge_half_a_period_off_fails():
    with pytest.raises(relock.RelockError, match="half a period"):
        relock.RelockDrive(plan_loop(), None, PERIOD, [0.3, 1.5], [0.0, 0.0], 50e-9, first_edge=4.5e-9)


def test_a_tank_that_does_not_start_gives_no_relock_figure(tmp_path, capsys, monkeypatch, prompt, prompt_folder):
    # The codes that started give the prompt tank's inputs, so the harness's outcome is the prompt
    # run's; it is taken from there once the inputs are seen to be the same.
    def same_run(folder, params, inputs, **options):
        assert Path(inputs).read_text() == (prompt_folder / "inputs.json").read_text()
        return json.loads((prompt_folder / "outcome.json").read_text())

    monkeypatch.setattr(relock.coldstart, "run", same_run)
    found = relock.measure(tmp_path, plan_loop(), tt_lock(), wake_figures(0.0, {0: None, 8: 50e-9}), PRESET)
    assert "relock_us" not in found
    assert "relock_started_codes_us" in found
    assert "did not start within 400 ns" in capsys.readouterr().err


def test_a_wake_offset_lengthens_the_relock(tmp_path, prompt):
    print("relock in Icarus with the tank 2 MHz off for 1 us after the wake")
    calm = prompt
    pushed = relock.measure(tmp_path, plan_loop(), tt_lock(), wake_figures(0.0, {8: 50e-9}, 2e6), PRESET)
    print(f"  relock {calm['relock_us']:.3f} us without the offset, {pushed['relock_us']:.3f} us with it")
    assert pushed["relock_us"] > calm["relock_us"] + 0.5


def test_core_load_draws_the_measured_current():
    print("trials of 2.0 and 0.5 mA at 5 and 50 um: 500 ohm at 5 um and 45 ohm/um, so 1 mA needs 16.1 um")
    trials = (1.0 / 500, 1.0 / (500 + 45 * 45))
    assert relock.load_length(1e-3, trials) == pytest.approx(5 + 500 / 45)
    assert relock.load_length(2e-3, trials) == pytest.approx(5.0)
    assert relock.load_length(1e-3, trials) > relock.load_length(1.5e-3, trials)
    for current in (0.0, -1e-3, float("nan")):
        with pytest.raises(ValueError, match="no load"):
            relock.load_length(current, trials)
    with pytest.raises(ValueError, match="do not fall"):
        relock.load_length(1e-3, trials[::-1])
    with pytest.raises(ValueError, match="contacts"):
        relock.load_length(5e-3, trials)


def test_load_trial_reads_its_currents():
    print("the load trial's line gives the two currents, positive; a short or garbled line fails")
    assert relock.read_load("x\nLOAD -2.0e-03 -5.0e-04\n") == pytest.approx([2e-3, 5e-4])
    for log in ("LOAD -2.0e-03\n", "LOAD -2e-3 nan\n", "LOAD -2e-3 abc\n", "nothing\n"):
        with pytest.raises(spice.SimulationError):
            relock.read_load(log)


def test_the_wake_benchs_vctrl_move_is_applied_at_the_release(tmp_path):
    print("relock in Icarus with no leakage and VCTRL 5 mV low at the release in the wake bench")
    relock.measure(tmp_path, plan_loop(), tt_lock(), wake_figures(0.0, {8: 50e-9}, move_v=-5e-3), PRESET)
    wakes = json.loads((tmp_path / "outcome.json").read_text())["wakes"]
    for wake in wakes:
        print(f"  {wake['vctrl_before']:.4f} V before, {wake['vctrl_released']:.4f} V at the release")
        assert wake["vctrl_released"] == pytest.approx(wake["vctrl_before"] - 5e-3, abs=2e-5)
        assert wake["figures_standby"] in relock.WAKE_STANDBY


def test_the_wake_bench_starts_the_tank_from_the_vco_bench_s_start_deck(tmp_path):
    print("the wake bench's start run is the VCO bench's deck at its own step, run length and stop")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in vco.NEEDED_CELLS + ("loop_filter", "vco")))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.71\n")
    ctx = type("Context", (), {"header": header, "netlist": cells, "corner": kit.CORNERS["ss_hot"]})()
    deck = relock.vco_wake_deck(ctx, 8, 0.91, 0)
    assert deck == vco.start_deck(header, cells, 8, 0.91, 0, "vco_wake_0", step=relock.VCO_STEP,
                                  stop=relock.VCO_RUN, stop_swing=relock.STOP_LEVEL)
    assert "vstandby standby_source 0 pwl(0 1.71 1e-09 1.71 1.05e-09 0)" in deck
    assert f"stop when v(tank_probe) > {relock.STOP_LEVEL}" in deck
