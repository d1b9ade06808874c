"""Tests of the VCO bench's own measurements."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from hilpll import kit, measure, spice
from hilpll.bench import vco

CASES = Path(__file__).resolve().parent / "cases"


def ladder(first=4.4e9, step=25e6, count=32):
    return {band: first - step * band for band in range(count)}


class Counter:
    """Answers band lists from a table and counts the bands asked for."""

    def __init__(self, table):
        self.table = table
        self.asked = []

    def __call__(self, bands):
        self.asked += bands
        return {band: self.table[band] for band in bands if band in self.table}


def test_search_finds_the_exact_band_in_seven_runs():
    print("bisecting a 25 MHz ladder")
    measure = Counter(ladder())
    band, centre = vco.search_band(measure, vco.BANDS, 4.0e9)
    assert band == 16
    assert centre[16] == 4.0e9
    assert measure.asked[:2] == [0, 31]
    assert len(measure.asked) <= 7
    assert len(set(measure.asked)) == len(measure.asked)


@pytest.mark.parametrize("offset, expected", [(5e6, 10), (20e6, 11)])
def test_search_takes_the_nearer_of_unequal_neighbours(offset, expected):
    print(f"target {offset / 1e6:.0f} MHz under band 10")
    table = ladder()
    band, _ = vco.search_band(Counter(table), vco.BANDS, table[10] - offset)
    assert band == expected


def test_search_takes_the_nearer_band_on_an_uneven_ladder():
    print("steps of 16 to 34 MHz")
    steps = np.linspace(34e6, 16e6, 31)
    table = {0: 4.6e9}
    for band, step in enumerate(steps, start=1):
        table[band] = table[band - 1] - step
    frequency = np.array([table[b] for b in vco.BANDS])
    expected = int(np.argmin(np.abs(frequency - 4.0e9)))
    band, centre = vco.search_band(Counter(table), vco.BANDS, 4.0e9)
    assert band == expected
    assert abs(centre[band] - 4.0e9) < 17e6


def test_search_ties_go_to_the_lower_band():
    print("target halfway between bands 20 and 21")
    table = ladder()
    band, _ = vco.search_band(Counter(table), vco.BANDS, 0.5 * (table[20] + table[21]))
    assert band == 20


@pytest.mark.parametrize("target", [4.5e9, 3.5e9])
def test_search_refuses_a_target_outside_the_span(target):
    print(f"target {target / 1e9} GHz")
    with pytest.raises(spice.SimulationError, match="outside"):
        vco.search_band(Counter(ladder()), vco.BANDS, target)


def test_search_refuses_a_rising_ladder():
    print("rising frequencies")
    table = {band: 3.6e9 + 25e6 * band for band in vco.BANDS}
    with pytest.raises(spice.SimulationError, match="does not fall"):
        vco.search_band(Counter(table), vco.BANDS, 4.0e9)


def test_search_refuses_a_bump_on_its_path():
    print("band 15 above band 0")
    table = ladder()
    table[15] = 4.5e9
    with pytest.raises(spice.SimulationError, match="does not fall"):
        vco.search_band(Counter(table), vco.BANDS, 4.0e9)


def test_search_refuses_a_missing_band():
    print("band 15 gives no frequency")
    table = ladder()
    del table[15]
    with pytest.raises(spice.SimulationError, match="band 15"):
        vco.search_band(Counter(table), vco.BANDS, 4.0e9)


def test_search_refuses_a_nan():
    print("band 23 gives NaN")
    table = ladder()
    table[23] = math.nan
    with pytest.raises(spice.SimulationError, match="band 23"):
        vco.search_band(Counter(table), vco.BANDS, 4.0e9)


def test_falling_check_names_the_pair():
    print("equal neighbours")
    with pytest.raises(spice.SimulationError, match="band 3"):
        vco.check_falling({2: 4.1e9, 3: 4.1e9, 4: 4.0e9})
    vco.check_falling({2: 4.1e9, 4: 4.0e9, 3: 4.05e9})


def run_file(path, frequency=4.0e9, vref=1.0, stop=6e-9, points=6000):
    """A wrdata file of one tuning run, time before every column as ngspice writes it."""
    time = np.linspace(0, stop, points)
    tank = 0.4 * np.sin(2 * math.pi * frequency * time)
    columns = [0.45 + tank, 0.45 - tank, np.full(points, 2e-3), np.full(points, 1.0), np.full(points, vref),
               np.full(points, 0.84)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_read_run_known_answer(tmp_path):
    print("a 4.1 GHz tank over the run window")
    run_file(tmp_path / "tuning0_0.txt", 4.1e9)
    found = vco.read_run(tmp_path, "tuning0", 0, vco.WINDOW_START, vco.RUN_TIME, vref=1.0)
    assert found["frequency"] == pytest.approx(4.1e9, rel=1e-5)
    assert found["swing"] == pytest.approx(1.6, rel=1e-3)
    assert found["vtrim"] == pytest.approx(0.84)


def test_read_run_refuses_a_latched_bias(tmp_path):
    print("VREF 0.7 V above the operating point")
    run_file(tmp_path / "tuning0_0.txt", vref=1.7)
    with pytest.raises(spice.SimulationError, match="powered-up"):
        vco.read_run(tmp_path, "tuning0", 0, vco.WINDOW_START, vco.RUN_TIME, vref=1.0)


def test_read_run_refuses_a_missing_or_garbled_file(tmp_path):
    print("no file, then a short row")
    with pytest.raises(spice.SimulationError):
        vco.read_run(tmp_path, "tuning0", 0, vco.WINDOW_START, vco.RUN_TIME)
    with pytest.raises((spice.SimulationError, ValueError)):
        vco.read_run(CASES, "vco_run", "garbled", vco.WINDOW_START, vco.RUN_TIME)


def test_run_points_maps_a_short_run_and_keeps_a_long_one(tmp_path, monkeypatch):
    print("4.1 GHz read at 10 ps: a short run reads as at 5 ps, a long run stays as read, early alike")
    point = {"vref_v": 1.0, "supply": "{vdd}", "state": {}, "vp": 0.45, "vn": 0.45}
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")

    def fake_run(deck, folder, tag):
        run_file(Path(folder) / f"{tag}_0.txt", 4.1e9, stop=12e-9, points=24000)
        return ""

    monkeypatch.setattr(vco, "tuning_deck", lambda *args, **kwargs: "tran\n")
    monkeypatch.setattr(vco.spice, "run", fake_run)
    runs = [vco.Run(8, 0.9)]
    short = vco.run_points(header, "cells.spice", tmp_path, point, runs, step=10e-12)[runs[0]]
    assert short["frequency"] == pytest.approx(vco.at_step(4.1e9, 10e-12), rel=1e-6)
    assert short["frequency"] > 4.1e9 * 1.002
    long = vco.run_points(header, "cells.spice", tmp_path, point, runs, stop=10e-9, start=8e-9, name="long",
                          step=10e-12)[runs[0]]
    assert long["frequency"] == pytest.approx(4.1e9, rel=1e-5)
    assert long["early"]["frequency"] == pytest.approx(4.1e9, rel=1e-5)


def test_interpolate_on_a_falling_curve():
    print("80 MHz/V falling through 4.0 GHz at 0.75 V")
    vctrl = np.array(vco.VCTRL_POINTS)
    frequency = 4.0e9 - 80e6 * (vctrl - 0.75)
    found, kvco = vco.interpolate(vctrl, frequency, 4.0e9)
    assert found == pytest.approx(0.75)
    assert kvco == pytest.approx(80e6)
    with pytest.raises(spice.SimulationError):
        vco.interpolate(vctrl, frequency, 4.2e9)


def test_scaled_point_moves_down_the_curve():
    print("a 0.4 % slower grown swing on a 100 MHz/V curve")
    vctrl = np.array(vco.VCTRL_POINTS)
    short = 4.0e9 - 100e6 * (vctrl - 0.9)
    found, kvco = vco.scaled_point(vctrl, short, 0.996)
    assert found == pytest.approx(0.9 - 0.004 * 4.0e9 / (0.996 * 100e6), rel=1e-6)
    assert found < 0.9
    assert kvco == pytest.approx(99.6e6)


def test_wire_loads_match_their_estimates():
    print("every wire as length times capacitance per um")
    lines = vco.wire_lines()
    assert len(lines) == len(vco.WIRES)
    for line, (node, (length, per_um)) in zip(lines, vco.WIRES.items()):
        fields = line.split()
        assert fields[1] == node
        side = float(fields[4].removeprefix("w="))
        assert 2e-15 * (side + 0.15) ** 2 == pytest.approx(length * per_um * 1e-15, rel=0.01)
        assert f"{length} um at {per_um} fF/um" in line


def test_block_deck_carries_the_same_wires():
    print("wire loads of the start-up deck")
    deck = (Path(__file__).resolve().parent.parent / "benches" / "blocks" / "vco.spice").read_text()
    found = {line.split()[1]: line.split()[:6] for line in deck.splitlines() if line.startswith("Xwire_")}
    for line in vco.wire_lines():
        fields = line.split()
        assert found[fields[1]] == fields[:6]


@pytest.mark.parametrize("vref", [1.75, 0.85])
def test_reference_check_refuses_a_latched_or_sagging_bandgap(vref):
    print(f"VREF {vref} V")
    with pytest.raises(spice.SimulationError, match="bandgap"):
        vco.check_reference(vref)
    vco.check_reference(1.005)


def cell_file(folder, names):
    """A netlist of empty subcircuits NAMES."""
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in names))
    return path


def test_bench_drives_vctrl_through_the_filter(tmp_path):
    print("VCO bench: VCTRL through the loop filter cell, the bare port only for its admittance")
    cells = cell_file(tmp_path, vco.NEEDED_CELLS + ("loop_filter", "vco"))
    body, _ = vco.bench_netlist("header.spice", cells, 14, 0.8)
    assert "xfilter 0 filter_in vctrl loop_filter" in body
    assert "Xcontrol_drive control_source filter_in" in body
    port, _ = vco.bench_netlist("header.spice", cells, 14, 0.8, ac_control=True)
    assert "xfilter" not in port
    assert "Xcontrol_drive control_source vctrl" in port


def test_bench_refuses_a_netlist_without_the_filter(tmp_path):
    print("VCO bench without the loop filter")
    cells = cell_file(tmp_path, vco.NEEDED_CELLS + ("vco",))
    with pytest.raises(spice.SimulationError, match="loop_filter"):
        vco.bench_netlist("header.spice", cells, 14, 0.8)


@pytest.mark.parametrize("missing", vco.NEEDED_CELLS)
def test_bench_refuses_a_netlist_without_a_cell(tmp_path, missing):
    print(f"VCO bench without {missing}")
    cells = cell_file(tmp_path, [name for name in vco.NEEDED_CELLS + ("loop_filter",) if name != missing])
    for options in ({}, {"ac_control": True}):
        with pytest.raises(spice.SimulationError, match=f"defines no {missing};"):
            vco.bench_netlist("header.spice", cells, 14, 0.8, **options)


def test_bench_holds_no_stand_in_for_a_cell(tmp_path):
    print("VCO bench deck: bias, rail and loads from their cells")
    cells = cell_file(tmp_path, vco.NEEDED_CELLS + ("loop_filter",))
    body, _ = vco.bench_netlist("header.spice", cells, 14, 0.8)
    for line in ("xbias vdd 0 lp vref nbias icp_ref bias_gen", "xldo vdd 0 vref nbias lp rail ldo",
                 "xtrim vdd 0 vref vdd_vco en", "vsense rail vdd_vco 0", "cml_buf", "cml_div2"):
        assert line in body
    sources = [line.split()[0].lower() for line in body.splitlines() if line[:1].lower() in ("v", "i")]
    assert all(name.startswith("v") for name in sources)
    assert "vrail" not in sources and "vreference" not in sources


@pytest.mark.parametrize("fast, expected", [(True, 15), (False, 13)])
def test_out_of_reach_steps_toward_the_target(fast, expected):
    print(f"curve {'above' if fast else 'below'} the target")
    levels = np.array(vco.VCTRL_POINTS)
    offset = 70e6 if fast else -10e6
    curve = 4.0e9 + offset - 60e6 * (levels - 0.4)
    with pytest.raises(vco.OutOfReach) as caught:
        vco.interpolate(levels, curve, 4.0e9)
    assert caught.value.fast is fast
    assert vco.next_band(14, caught.value.fast) == expected


def test_ratio_guess_by_process_and_temperature():
    assert vco.ratio_guess(kit.CORNERS["tt"]) == pytest.approx(0.9996)
    assert vco.ratio_guess(kit.CORNERS["ss_hot"]) == pytest.approx(0.9999)
    assert vco.ratio_guess(kit.CORNERS["ff_cold"]) == pytest.approx(0.9990)
    # the relock row's 105 C runs, and a condition never measured
    assert vco.ratio_guess(dataclasses.replace(kit.CORNERS["tt"], temp=105)) == pytest.approx(0.9986)
    assert vco.ratio_guess(dataclasses.replace(kit.CORNERS["ff_cold"], temp=105)) == pytest.approx(0.9984)
    assert vco.ratio_guess(kit.ALL["ss_cold"]) == vco.TYPICAL_RATIO


def test_row_points_give_the_rows_of_the_full_table():
    # bands falling 40 MHz a step, each bent along VCTRL
    def frequency(band, level):
        return 4.4e9 - 40e6 * band - 150e6 * level + 40e6 * (level - 0.9) ** 2

    full = {band: (np.array(vco.VCTRL_POINTS), np.array([frequency(band, v) for v in vco.VCTRL_POINTS]))
            for band in vco.BANDS}
    rows = {band: (np.array(vco.ROW_POINTS), np.array([frequency(band, v) for v in vco.ROW_POINTS]))
            for band in vco.BANDS}
    whole, cut = measure.coverage(full), measure.coverage(rows)
    for name in ("cover_low_hz", "cover_high_hz", "overlap_min_steps", "varactor_range_steps", "locked_band"):
        assert cut[name] == pytest.approx(whole[name], rel=1e-12), name


def test_table_of_known_answer_and_missing_run():
    points = {vco.Run(band, v): {"frequency": 4e9 - band * 1e6 - v * 1e8} for band in (3, 4) for v in vco.ROW_POINTS}
    table = vco.table_of(points, [4, 3], vco.ROW_POINTS)
    assert list(table[4][0]) == list(vco.ROW_POINTS)
    assert table[4][1][0] == pytest.approx(4e9 - 4e6 - 0.4e8)
    assert table[3][1][2] == pytest.approx(4e9 - 3e6 - 1.4e8)
    with pytest.raises(spice.SimulationError, match="band 4 at 0.65 V"):
        vco.table_of(points, [4], vco.VCTRL_POINTS)


class GrowingVco:
    """Short and long runs of a band whose grown-to-early ratio falls with VCTRL, at their steps."""

    def __init__(self):
        self.long_runs = []

    def short(self, vctrl):
        return 4.07e9 - 60e6 * vctrl

    def grown(self, vctrl):
        return self.short(vctrl) * (0.993 - 0.003 * (vctrl - 0.6))

    def __call__(self, header, netlist, folder, point, runs, stop=vco.RUN_TIME, start=vco.WINDOW_START,
                 name="tuning", kick=vco.KICK_V, step=vco.STEP):
        found = {}
        for run in runs:
            if start > vco.RUN_TIME:
                self.long_runs.append(run)
                early = {"frequency": math.atan(math.pi * self.short(run.vctrl) * step) / (math.pi * step),
                         "swing": 1.1, "rail": 1.0, "current": 1.7e-3}
                found[run] = {"frequency": math.atan(math.pi * self.grown(run.vctrl) * step) / (math.pi * step),
                              "early": early, "swing": 1.3, "rail": 0.99, "current": 1.7e-3}
            else:
                found[run] = {"frequency": math.atan(math.pi * self.short(run.vctrl) * step) / (math.pi * step)}
        return found


def test_grown_point_places_the_lock_and_its_slope_on_the_grown_curve(monkeypatch):
    print("band whose ratio falls 0.3 % a volt, slope from the grown pair")
    fake = GrowingVco()
    monkeypatch.setattr(vco, "run_points", fake)
    levels = np.array(vco.VCTRL_POINTS)
    short = np.array([fake(None, None, None, None, [vco.Run(10, v)])[vco.Run(10, v)]["frequency"] for v in levels])
    found = vco.grown_point("header", "netlist", "folder", {}, 10, levels, short, guess=0.995)
    read = math.atan(math.pi * fake.grown(found["vctrl"]) * vco.STEP) / (math.pi * vco.STEP)
    assert read == pytest.approx(4.0e9, rel=vco.TOLERANCE)
    assert found["pair"][0][1] > 4.0e9 > found["pair"][1][1]
    exact = abs(-60e6 * (0.993 - 0.003 * (found["vctrl"] - 0.6)) - 0.003 * fake.short(found["vctrl"]))
    assert found["kvco_hz_per_v"] == pytest.approx(exact, rel=2e-3)
    scaled = 60e6 * found["swing_ratio"]
    assert abs(found["kvco_hz_per_v"] - scaled) > 0.15 * scaled
    assert all(abs(run.vctrl - found["vctrl"]) <= vco.SLOPE_HALF_SPAN + vco.RATIO_SPAN for run in fake.long_runs[-2:])
    assert [each[0] for each in found["pair"]] == pytest.approx([run.vctrl for run in fake.long_runs[-2:]])


def growing_tank(start_ns, stop_ns=300, step=20e-12, rate=0.1e9):
    """A 4 GHz tank whose envelope grows from 1 uV and crosses 0.2 V near START_NS after the edge."""
    time = np.arange(0, stop_ns * 1e-9, step)
    crossing = vco.START_EDGE + start_ns * 1e-9
    envelope = 0.2 * np.exp(rate * (time - crossing))
    return time, np.minimum(envelope, 0.5) * np.sin(2 * math.pi * 4e9 * time)


@pytest.mark.parametrize("start_ns", [60.0, 120.0])
def test_start_time_known_answer(start_ns):
    print(f"tank crossing 0.2 V about {start_ns} ns after the edge")
    time, tank = growing_tank(start_ns)
    found = vco.start_time(time, tank)
    assert found * 1e9 == pytest.approx(start_ns, abs=0.3)


def test_start_time_ignores_the_negative_half_and_the_time_before_the_edge():
    print("a kick before the edge and a falling half wave do not count")
    time, tank = growing_tank(120.0)
    tank = -tank
    tank[time < 0.5e-9] = 0.3
    found = vco.start_time(time, tank)
    assert 119.8 < found * 1e9 < 120.3


def test_start_time_of_a_tank_that_never_starts():
    print("a quiet tank over the whole run")
    time = np.arange(0, vco.START_RUN + 1e-12, 20e-12)
    assert vco.start_time(time, 1e-6 * np.sin(2 * math.pi * 4e9 * time)) is None


@pytest.mark.parametrize("garble", ["short", "nan", "shape"])
def test_start_time_refuses_a_short_or_garbled_run(garble):
    print(f"start-up run: {garble}")
    time, tank = growing_tank(120.0)
    if garble == "short":
        time, tank = time[time < 100e-9], tank[time < 100e-9]
    elif garble == "nan":
        tank[len(tank) // 2] = float("nan")
    else:
        tank = tank[:-1]
    with pytest.raises(spice.SimulationError):
        vco.start_time(time, tank)


@pytest.mark.parametrize("order", [(0, 8, 15), (15, 8, 0)])
def test_start_figures_take_the_slowest_in_either_order(order):
    print(f"start times in the order {order}")
    times = {0: 240e-9, 8: 180e-9, 15: 150e-9}
    figures = vco.start_figures({(12, code): times[code] for code in order} | {(5, 0): 200e-9})
    assert figures["start_slowest_ns"] == pytest.approx(240.0)
    assert figures["start_band12_trim15_ns"] == pytest.approx(150.0)
    assert figures["start_band5_trim0_ns"] == pytest.approx(200.0)


def test_start_figures_leave_out_the_slowest_when_a_code_does_not_start():
    print("code 0 never starts at band 12")
    figures = vco.start_figures({(12, 0): None, (12, 8): 180e-9, (12, 15): 150e-9})
    assert "start_slowest_ns" not in figures
    assert "start_band12_trim0_ns" not in figures
    assert figures["start_band12_trim8_ns"] == pytest.approx(180.0)


@pytest.mark.parametrize("order", [(5, 12), (12, 5)])
def test_slowest_band_in_either_order(order):
    print(f"bands in the order {order}, band 12 slower")
    times = {5: 150e-9, 12: 210e-9}
    assert vco.slowest_band({(band, 0): times[band] for band in order}) == 12
    print("a band where the tank did not start counts slowest")
    assert vco.slowest_band({(band, 0): None if band == 5 else times[band] for band in order}) == 5
    with pytest.raises(spice.SimulationError):
        vco.slowest_band({})


def test_start_up_runs_the_weakest_code_at_both_bands_and_the_rest_at_the_slower(tmp_path, monkeypatch):
    print("code 0 at bands 6 and 11, band 11 slower, then codes 8 and 15 there")
    ran = []
    times = {(6, 0): 150.0, (11, 0): 200.0, (11, 8): 160.0, (11, 15): 140.0}
    monkeypatch.setattr(vco, "start_deck", lambda header, netlist, band, vctrl, code, name, step: name)

    def fake_run(deck, folder, name, stops=False):
        ran.append(name)
        band, code = (int(part) for part in name.removeprefix("start_band").split("_trim"))
        time = np.arange(0, vco.START_RUN, 20e-12)
        crossing = vco.START_EDGE + times[(band, code)] * 1e-9
        tank = 0.2 * np.exp(0.1e9 * (time - crossing))
        np.savetxt(Path(folder) / f"{name}.txt", np.column_stack([time, np.minimum(tank, 0.5), time, 0 * time]))
        return ""

    monkeypatch.setattr(vco.spice, "run", fake_run)
    found = vco.start_up("header", "netlist", tmp_path, (6, 11))
    assert ran == ["start_band6_trim0", "start_band11_trim0", "start_band11_trim8", "start_band11_trim15"]
    assert found[(11, 0)] * 1e9 == pytest.approx(200.0, abs=0.1)
    assert found[(6, 0)] * 1e9 == pytest.approx(150.0, abs=0.1)


def test_start_bands_are_the_ends_of_the_search():
    print("a curve falling 25 MHz a band through 4.0 GHz at band 15")
    table = {band: ((0.4, 0.9, 1.4), tuple(4.375e9 - 25e6 * band + d for d in (40e6, 0.0, -40e6))) for band in vco.BANDS}
    low, high = vco.start_bands(table)
    assert low < 15 < high
    # 3.92 to 4.08 GHz at 25 MHz a band spans about 6.4 bands, and the counts add one either side
    assert 5 <= high - low <= 10
    print("a band with no frequency at the preset must fail")
    garbled = dict(table)
    garbled[16] = ((0.4, 0.9, 1.4), (float("nan"),) * 3)
    with pytest.raises(ValueError):
        vco.start_bands(garbled)


def test_start_deck_wakes_the_vco_from_standby_without_a_kick(tmp_path):
    print("start-up deck: standby and enable edges, stop condition, no kick")
    cells = cell_file(tmp_path, vco.NEEDED_CELLS + ("loop_filter", "vco"))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = vco.start_deck(header, cells, 16, 0.9, 0, "start0")
    assert "venable enable_source 0 pwl(0 0 1e-09 0 1.05e-09 1.8)" in deck
    assert "vstandby standby_source 0 pwl(0 1.8 1e-09 1.8 1.05e-09 0)" in deck
    assert vco.driven("enable", "en", "1.8") not in deck
    assert vco.driven("standby", "lp", 0) not in deck
    assert f"stop when v(tank_probe) > {vco.STOP_SWING}" in deck
    assert ".ic" not in deck
    assert "alter" not in deck
    assert f"tran {vco.START_STEP:g} {vco.START_RUN:g}" in deck
    for k in range(4):
        assert f"vtrim{k} trim{k}_source 0 0\n" in deck
