"""Tests of the cold start around the edge-by-edge model"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import model  # noqa: E402
from hilpll import kit  # noqa: E402
from hilpll.bench import coldstart  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plant  # noqa: E402
from plan_loop import PERIOD, PRESET, TARGET, plan_loop  # noqa: E402

CASES = kit.ROOT / "tests" / "cases"


def committed_bands(corner="tt", reversed_codes=False):
    """Preset points and curves of every band from a corner's committed tuning table."""
    table = plant.corner_table(corner)
    curves = {}
    for band, (vctrl, frequency) in table.items():
        order = np.argsort(vctrl)
        code = 31 - band if reversed_codes else band
        curves[code] = model.TuningTable(vctrl[order], frequency[order])
    centre = {band: float(curve(PRESET)) for band, curve in curves.items()}
    return PRESET, centre, curves


def search_band(centre):
    """The last band of the search: the highest code that still counts 256 or more at the preset."""
    band = 0
    for bit in range(4, -1, -1):
        trial = band | 1 << bit
        if 256 * centre[trial] / TARGET >= 256:
            band = trial
    return band


def search_ends(centre):
    """Bands the search can end on when each window reads its exact count rounded down or up."""
    states = {0}
    for bit in range(4, -1, -1):
        following = set()
        for band in states:
            trial = band | 1 << bit
            exact = 256 * centre[trial] / TARGET
            for count in {math.floor(exact), math.ceil(exact)}:
                following.add(trial if count >= 256 else band)
        states = following
    return states


def outputs(**changes):
    found = dict(vco_en=1, div_en=1, div_rst_n=0, cp_en=0, vctrl_preset=1, bias_lp=0, band=16)
    found.update(changes)
    return found


def drive(centre=None, curves=None):
    preset, at_preset, measured = committed_bands()
    bands = coldstart.BandCurves(preset, at_preset if centre is None else centre,
                                 measured if curves is None else curves)
    return coldstart.ModelDrive(plan_loop(), bands, PERIOD)


# run the logic in Icarus around the model

def test_cold_start_locks_on_the_search_band(tmp_path):
    print("cold start in Icarus on the committed tt table")
    preset, centre, curves = committed_bands()
    outcome = coldstart.run(tmp_path, plan_loop(), (preset, centre, curves), corner="tt")
    found = coldstart.figures(outcome)
    print(f"  bands {outcome['bands']}, figures {found}")
    # Band 15 counts 255.74 at the preset on the tt table, so a window that reads 256 keeps the
    # last bit; every earlier call is more than a count from 256.
    ends = search_ends(centre)
    print(f"  the exact counts end on band {search_band(centre)}, the window's resolution allows {sorted(ends)}")
    assert search_band(centre) in ends and len(ends) <= 2
    band = found["cold_start_band"]
    assert outcome["bands"][0] == 16
    assert band in ends
    assert found["cold_start_vctrl_v"] == pytest.approx(curves[band].control_for(TARGET), abs=0.005)
    assert found["cold_start_armings"] == 1
    assert found["cold_start_phase_us"] < found["cold_start_us"] < 60


def test_cold_start_with_the_band_codes_reversed_fails(tmp_path):
    print("cold start in Icarus with the frequency rising along the band code")
    with pytest.raises(coldstart.ColdStartError, match="cal_fail"):
        coldstart.figures(coldstart.run(tmp_path, plan_loop(), committed_bands(reversed_codes=True)))


def test_cold_start_with_every_band_fast_flags_no_band(tmp_path):
    print("cold start in Icarus with every band 20 % above the target")
    preset, centre, curves = committed_bands()
    fast = {band: model.TuningTable(curve.vctrl, 1.2 * curve.frequency) for band, curve in curves.items()}
    outcome = coldstart.run(tmp_path, plan_loop(), (preset, {band: 1.2 * hz for band, hz in centre.items()}, fast))
    print(f"  bands {outcome['bands']}, fail reason {outcome['fail_reason']}")
    assert outcome["cal_fail"] and outcome["fail_reason"] == 1
    assert outcome["bands"][-1] == 31
    with pytest.raises(coldstart.ColdStartError, match="reason 1"):
        coldstart.figures(outcome)


def test_garbled_inputs_fail_before_the_run(tmp_path):
    print("garbled inputs file")
    with pytest.raises(ValueError, match="not readable"):
        coldstart.run(tmp_path, plan_loop(), CASES / "coldstart_inputs_garbled.json")


@pytest.mark.parametrize("change", [
    lambda data: data["params"].pop("c1"),
    lambda data: data["params"].update(icp_up=-200e-6),
    lambda data: data.update(preset_v=1.6),
    lambda data: data["at_preset_hz"].update({"7": float("nan")}),
    lambda data: data["curves"].update({"7": [[0.4, 3.9e9], [1.4, 4.1e9]]}),
    lambda data: data["curves"].update({"40": [[0.4, 4.1e9], [1.4, 3.9e9]]}),
])
def test_inputs_refuse_a_bad_value(tmp_path, change):
    path = coldstart.write_inputs(tmp_path / "inputs.json", plan_loop(), *committed_bands())
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        coldstart.read_inputs(path)


def test_inputs_read_back_as_written(tmp_path):
    preset, centre, curves = committed_bands()
    params, bands = coldstart.read_inputs(coldstart.write_inputs(tmp_path / "inputs.json", plan_loop(), preset,
                                                                 centre, curves))
    assert params == plan_loop()
    assert bands.table(13, True)(PRESET) == centre[13]
    assert bands.table(13, False)(1.15) == pytest.approx(curves[13](1.15))


# check the mapping of the logic's outputs

def test_release_gives_the_first_edge_on_the_next_rising_reference_edge():
    loop = drive()
    assert loop.falling_edge(100e-9, outputs()) == ([], None)
    edges, low = loop.falling_edge(108e-9, outputs(div_rst_n=1))
    assert low is None
    assert edges == [pytest.approx(112e-9, abs=1e-15)]
    edges, _ = loop.falling_edge(116e-9, outputs(div_rst_n=1))
    following = 112e-9 + 32 / loop.bands.at_preset[16](PRESET)
    assert edges == [pytest.approx(following, abs=1e-15)]


def test_band_change_moves_the_feedback_period():
    loop = drive()
    loop.falling_edge(108e-9, outputs(div_rst_n=1))
    loop.falling_edge(116e-9, outputs(div_rst_n=1))
    first, _ = loop.falling_edge(124e-9, outputs(div_rst_n=1, band=8))
    second, _ = loop.falling_edge(132e-9, outputs(div_rst_n=1, band=8))
    assert second[0] - first[0] == pytest.approx(32 / loop.bands.at_preset[8](PRESET), rel=1e-9)


def test_divider_reset_stops_the_edges_on_the_rising_reference_edge():
    loop = drive()
    loop.falling_edge(108e-9, outputs(div_rst_n=1))
    edges, low = loop.falling_edge(116e-9, outputs())
    assert low == pytest.approx(120e-9)
    assert all(edge < 120e-9 for edge in edges)
    assert loop.falling_edge(124e-9, outputs()) == ([], None)
    assert len(loop.finish()) == 1


def test_pump_on_dividers_started_without_it_fails():
    loop = drive()
    loop.falling_edge(108e-9, outputs(div_rst_n=1))
    with pytest.raises(coldstart.ColdStartError, match="pump was enabled"):
        loop.falling_edge(116e-9, outputs(div_rst_n=1, cp_en=1))


def test_band_not_measured_fails():
    preset, centre, curves = committed_bands()
    loop = drive(centre={band: hz for band, hz in centre.items() if band != 8},
                 curves={band: curve for band, curve in curves.items() if band != 8})
    loop.falling_edge(108e-9, outputs(div_rst_n=1))
    with pytest.raises(coldstart.ColdStartError, match="band 8 was not measured at the preset"):
        loop.falling_edge(116e-9, outputs(div_rst_n=1, band=8))
    loop = drive(curves={})
    loop.falling_edge(100e-9, outputs(cp_en=1))
    with pytest.raises(coldstart.ColdStartError, match="band 16 was not measured over the VCTRL window"):
        loop.falling_edge(108e-9, outputs(div_rst_n=1, cp_en=1, vctrl_preset=0))


def test_preset_point_refuses_another_level():
    point = coldstart.PresetPoint(3, PRESET, 4.0e9)
    assert point(PRESET) == 4.0e9
    with pytest.raises(coldstart.ColdStartError, match="only"):
        point(PRESET + 0.01)


@pytest.mark.parametrize("level, bias_lp, flags", [
    (0.39, 0, (1, 0)), (0.41, 0, (0, 0)), (1.39, 0, (0, 0)), (1.41, 0, (0, 1)), (0.2, 1, (0, 0)),
])
def test_monitor_flags(level, bias_lp, flags):
    loop = drive()
    loop.voltages = np.full(3, level)
    assert loop.flags(bias_lp) == flags


def test_acquire_pulls_toward_the_target():
    """With the pump on, a band fast at the preset pulls VCTRL up, as the falling curves ask."""
    loop = drive()
    loop.falling_edge(100e-9, outputs(cp_en=1))
    time = 108e-9
    for _ in range(400):
        loop.falling_edge(time, outputs(div_rst_n=1, cp_en=1, vctrl_preset=0, band=13))
        time += PERIOD
    assert loop.vctrl() > PRESET + 0.05


# check the cold-start time measure

def test_cold_start_times_known_answer():
    origin = 30e-6
    errors = 100e-12 * 0.5 ** np.arange(12)
    errors[1] = -(PERIOD - 3e-12)
    errors[2] = -60e-12
    feedback = origin + PERIOD * np.arange(12) + errors
    to_lock, to_phase = coldstart.cold_start_times(0.2e-6, 37.2e-6, origin, PERIOD, feedback)
    assert to_lock == pytest.approx(37.0e-6)
    # 100 ps halved reaches 3.1 ps at the sixth edge
    assert to_phase == pytest.approx(origin + 5 * PERIOD + errors[5] - 0.2e-6)


def test_phase_errors_wrap_to_the_nearest_reference_edge():
    _, errors = coldstart.phase_errors(0.0, PERIOD, [PERIOD - 2e-12, 2 * PERIOD + 3e-12, 3.4 * PERIOD])
    assert errors == pytest.approx([-2e-12, 3e-12, 0.4 * PERIOD])


@pytest.mark.parametrize("release, lock, feedback", [
    (0.2e-6, 0.1e-6, [1e-6, 1.008e-6]),
    (0.2e-6, math.nan, [1e-6, 1.008e-6]),
    (0.2e-6, 37e-6, [1e-6, math.nan]),
    (0.2e-6, 37e-6, []),
    (0.2e-6, 37e-6, [1e-6, 1.008e-6 + 20e-12]),
    (2e-6, 37e-6, [1e-6, 1.008e-6]),
])
def test_cold_start_times_refuse(release, lock, feedback):
    with pytest.raises(ValueError):
        coldstart.cold_start_times(release, lock, 1e-6, PERIOD, feedback)


def outcome(**changes):
    found = {"period": PERIOD, "release": 0.2e-6, "lock": 37.2e-6, "lost": None, "cal_fail": False,
             "fail_reason": 0, "bands": [16, 8, 12, 14, 13], "band": 13, "vctrl": 1.04, "cycles": 5800,
             "error": None,
             "runs": [{"origin": 6e-6, "feedback": [6e-6], "pump": False},
                      {"origin": 30e-6, "feedback": list(30e-6 + PERIOD * np.arange(4)), "pump": True}]}
    found.update(changes)
    return found


def test_figures_known_answer():
    found = coldstart.figures(outcome())
    assert found["cold_start_us"] == pytest.approx(37.0)
    assert found["cold_start_phase_us"] == pytest.approx(29.8)
    assert found["cold_start_band"] == 13
    assert found["cold_start_armings"] == 1


@pytest.mark.parametrize("changes, message", [
    ({"cal_fail": True, "fail_reason": 1}, "cal_fail"),
    ({"lock": None}, "no lock within 5800 reference cycles"),
    ({"lost": 40e-6}, "lost"),
    ({"error": "ColdStartError: band 8"}, "stopped"),
    ({"runs": []}, "never ran"),
])
def test_figures_fail_loudly(changes, message):
    with pytest.raises(coldstart.ColdStartError, match=message):
        coldstart.figures(outcome(**changes))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_start_in_both_orders(order):
    results = [
        (3.92e9, {"cold_start_us": 36.864, "cold_start_phase_us": 30.1}),
        (4.08e9, {"cold_start_us": 41.2, "cold_start_phase_us": 33.0}),
        (4.00e9, {"cold_start_us": 36.864, "cold_start_phase_us": 31.5}),
    ][::order]
    assert coldstart.worst(results)[0] == 4.08e9
    assert coldstart.worst([item for item in results if item[0] != 4.08e9])[0] == 4.00e9
    with pytest.raises(coldstart.ColdStartError):
        coldstart.worst([])


def test_survey_records_the_bands_it_measured(tmp_path, monkeypatch):
    print("survey on a straight ladder of bands, with its measurements recorded")
    from types import SimpleNamespace

    from hilpll.bench import model as bench

    def frequency(band, level):
        return 4.4e9 - 25e6 * band - 80e6 * (level - 0.4)

    def run_points(header, netlist, folder, point, runs, stop=None, start=None, name="", step=None):
        found = {run: {"frequency": frequency(run.band, run.vctrl)} for run in runs}
        if start is not None and start > bench.vco.RUN_TIME:
            # a long run reads at its own step the tone that a 5 ps run reads as FREQUENCY
            for result in found.values():
                tone = math.tan(math.pi * result["frequency"] * bench.vco.STEP) / (math.pi * bench.vco.STEP)
                result.update(frequency=math.atan(math.pi * tone * step) / (math.pi * step), swing=1.3, rail=0.99,
                              current=1.7e-3, early=dict(result))
        return found

    monkeypatch.setattr(bench.vco, "run_points", run_points)
    levels = [0.4, 0.65, 0.9, 1.15, 1.4]
    pair = [(level, frequency(16, level), frequency(16, level)) for level in (0.35, 0.45)]
    lock = {"operating_point": {}, "swing_ratio": 1.0, "band": 16, "curve_vctrl": levels,
            "curve_hz": [frequency(16, level) for level in levels], "pair": pair, "kvco_hz_per_v": 80e6}
    context = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "netlist.spice", folder=tmp_path)
    measured = {}
    points, _ = bench.survey(context, lock, 0.8887, measured)
    assert measured["preset"] == 0.889
    assert measured["centre"][16] == pytest.approx(frequency(16, 0.889))
    assert {point.band for point in points} <= set(measured["curves"])
    for band, curve in measured["curves"].items():
        assert curve.vctrl[0] == 0.4 and curve.vctrl[-1] == 1.4
        assert curve.frequency == pytest.approx([frequency(band, level) for level in curve.vctrl])
    for point in points:
        sloped = measured["curves"][point.band].vctrl
        for level in (point.vctrl - 0.05, point.vctrl + 0.05):
            if 0.4 <= level <= 1.4:
                assert any(math.isclose(level, known, abs_tol=1e-4) for known in sloped)


def test_search_ends_known_answers():
    print("exact counts far from 256 end on one band; a last call within a count of 256 allows two")
    centre = {band: TARGET * (1 + 0.01 * (15.5 - band)) for band in range(32)}
    assert search_ends(centre) == {search_band(centre)} == {15}
    centre[15] = TARGET * 255.74 / 256
    assert search_ends(centre) == {14, 15}
    assert search_band(centre) == 14
