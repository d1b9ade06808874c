"""Tests of the model bench's lock survey and its inputs"""

import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

import model
from hilpll import kit, spice
from hilpll.bench import model as bench
from hilpll.bench import vco


def plan_loop(**changes):
    values = dict(
        icp_up=200e-6, icp_down=200e-6, r1=15e3, c1=33e-12, c2=1.6e-12, r3=8e3,
        c3=0.25e-12, varactor_port=0.25e-12, kvco_hz_per_v=75e6,
    )
    values.update(changes)
    return model.LoopParameters(**values)


def ladder(first=4.4e9, step=25e6):
    """Frequency at the preset of each band, falling as the code rises."""
    return {band: first - step * band for band in vco.BANDS}


class Asked:
    """Answers band lists from a table and records each batch."""

    def __init__(self, table):
        self.table = table
        self.batches = []

    def __call__(self, bands):
        self.batches.append(list(bands))
        return {band: self.table[band] for band in bands if band in self.table}


def falling(top, kvco=80e6):
    """A straight curve over the window from TOP Hz at 0.4 V."""
    levels = np.array(vco.VCTRL_POINTS)
    return model.TuningTable(levels, top - kvco * (levels - levels[0]))


# counts and calls of one search step

def test_counts_on_the_target_and_between_counts():
    print("counts of a window on the target and half a count above it")
    assert list(bench.possible_counts(4.0e9, 4.0e9)) == [255, 256, 257]
    assert list(bench.possible_counts(4.0e9 * 256.5 / 256, 4.0e9)) == [255, 256, 257, 258]
    # a factor of 2 in the frequency must show
    assert min(bench.possible_counts(8.0e9, 4.0e9)) == 511


@pytest.mark.parametrize(
    "exact, kept, cleared",
    [
        (256.0, {False, True}, {False, True}),
        (257.0, {True}, {False, True}),
        (255.0, {False, True}, {False}),
        (258.0, {True}, {True}),
        (254.0, {False}, {False}),
        (258.5, {True}, {True}),
        (253.5, {False}, {False}),
    ],
)
def test_calls_follow_the_tie_direction(exact, kept, cleared):
    print(f"calls of a window at {exact} counts, both tie directions")
    frequency = 4.0e9 * exact / 256
    assert bench.calls(frequency, 4.0e9, True) == kept
    assert bench.calls(frequency, 4.0e9, False) == cleared


@pytest.mark.parametrize("frequency", [float("nan"), 0.0, -4.0e9])
def test_counts_refuse_a_frequency_that_is_no_number(frequency):
    print(f"count of {frequency}")
    with pytest.raises(ValueError):
        bench.possible_counts(frequency, 4.0e9)


# band search

# On a 25 MHz ladder a window of 256 counts reads 1.6 counts a band, so bands within about two
# counts of the target can go either way.

def test_search_mid_way_between_bands():
    print("search with the target mid-way between bands 15 and 16")
    table = ladder()
    target = 0.5 * (table[15] + table[16])
    asked = Asked(table)
    found = bench.search_outcomes(asked, [target])
    # bands 15 and 16 read 0.8 counts off and go either way, 14 reads fast and 17 slow
    assert found[(target, True)] == [14, 15, 16]
    assert found[(target, False)] == [14, 15, 16]
    assert asked.batches == [[16], [8, 24], [12, 20], [14, 18], [15, 17]]


def test_search_on_a_band_follows_the_tie():
    print("search with the target on band 12's frequency")
    table = ladder()
    target = table[12]
    # band 11 reads 257.6 and band 13 254.4 counts, so each can read 256, which the tie decides
    found = bench.search_outcomes(Asked(table), [target])
    assert found[(target, True)] == [11, 12, 13]
    assert found[(target, False)] == [10, 11, 12]


def test_search_between_counts_follows_the_tie():
    print("search with band 12 at 257.2 counts")
    table = ladder()
    target = table[12] * 256 / 257.2
    found = bench.search_outcomes(Asked(table), [target])
    assert found[(target, True)] == [12, 13, 14]
    assert found[(target, False)] == [11, 12, 13]


def test_search_batches_every_target_together():
    print("three targets share one batch a step")
    table = ladder()
    asked = Asked(table)
    targets = [table[9], table[12], table[15] - 12e6]
    found = bench.search_outcomes(asked, targets)
    assert len(asked.batches) == bench.SEARCH_BITS
    assert sorted(found) == sorted((target, tie) for target in targets for tie in (True, False))


def test_search_refuses_a_missing_band():
    print("search with band 8 not measured")
    table = ladder()
    del table[8]
    with pytest.raises(ValueError, match="band 8"):
        bench.search_outcomes(Asked(table), [table[5]])


def test_search_refuses_a_nan():
    print("search with a NaN at band 16")
    table = ladder()
    table[16] = float("nan")
    with pytest.raises(ValueError):
        bench.search_outcomes(Asked(table), [4.0e9])


# acquire and the window

def test_window_lock_inside_and_railed():
    print("lock inside the window, and the band steps of railed VCTRL")
    table = falling(4.04e9)
    vctrl, step = bench.window_lock(table, 4.0e9)
    assert step == 0
    assert vctrl == pytest.approx(0.9)
    assert bench.window_lock(table, 4.05e9) == (None, -1)
    assert bench.window_lock(table, 3.95e9) == (None, 1)


def test_window_lock_takes_the_window_not_the_table():
    print("a table wider than the window")
    levels = np.array([0.3, 0.4, 0.9, 1.4, 1.5])
    table = model.TuningTable(levels, 4.05e9 - 80e6 * (levels - 0.3))
    assert bench.window_lock(table, 4.045e9) == (None, -1)
    vctrl, step = bench.window_lock(table, 4.0e9)
    assert (step, vctrl) == (0, pytest.approx(0.925))


def test_window_lock_refuses_a_rising_curve():
    print("a rising curve")
    levels = np.array(vco.VCTRL_POINTS)
    with pytest.raises(ValueError):
        bench.window_lock(model.TuningTable(levels, 4.0e9 + 80e6 * (levels - 0.9)), 4.0e9)


def curves_from(tops):
    def curve_of(bands):
        return {band: falling(tops[band]) for band in bands}
    return curve_of


def test_acquire_steps_toward_the_target():
    print("acquire from a band too slow and from one too fast")
    tops = {band: 4.4e9 - 25e6 * band for band in vco.BANDS}
    target = tops[10] - 40e6
    # band 8 runs 4.12 to 4.20 GHz over the window and band 12 4.02 to 4.10 GHz
    outcomes = {(target, True): [8], (target, False): [12]}
    locks, misses = bench.acquire(curves_from(tops), outcomes)
    assert misses == []
    assert sorted(locks) == [(9, target), (11, target)]
    assert locks[(9, target)] == pytest.approx(1.2125)
    assert locks[(11, target)] == pytest.approx(0.5875)


def test_acquire_gives_up_after_two_steps():
    print("acquire three bands from the target")
    tops = {band: 4.4e9 - 100e6 * band for band in range(4)}
    target = tops[3] - 40e6
    locks, misses = bench.acquire(curves_from(tops), {(target, True): [0]}, bands=range(4))
    assert locks == {}
    assert misses == [(target, True, 2, "no lock")]


def test_acquire_stops_at_the_last_band():
    print("acquire past band 31")
    tops = {band: 4.4e9 - 25e6 * band for band in vco.BANDS}
    target = tops[31] - 200e6
    locks, misses = bench.acquire(curves_from(tops), {(target, False): [31]})
    assert misses == [(target, False, 31, "no band")]


# local slope, worst points and pump currents

@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    print(f"worst of unequal rows, order {order}")
    rows = [
        {"band": 14, "bandwidth": 1.9e6, "margin": 58.0},
        {"band": 15, "bandwidth": 2.3e6, "margin": 57.0},
        {"band": 10, "bandwidth": 1.1e6, "margin": 59.0},
    ][::order]
    assert bench.worst_point(rows, "bandwidth", 1.0e6, 2.2e6)["band"] == 15
    assert bench.worst_point(rows, "margin")["band"] == 15
    assert bench.worst_point(rows, "bandwidth")["band"] == 10


def test_pump_currents_refuse_a_wrong_sign_or_nan():
    print("pump currents of the wrong sign, and a NaN")
    levels = np.array([0.5, 1.0])
    assert bench.pump_currents(levels, [200e-6, 198e-6], [199e-6, 201e-6]) == [(200e-6, 199e-6), (198e-6, 201e-6)]
    with pytest.raises(ValueError, match="wrong sign"):
        bench.pump_currents(levels, [200e-6, 198e-6], [199e-6, -201e-6])
    with pytest.raises(ValueError, match="not a number"):
        bench.pump_currents(levels, [float("nan"), 198e-6], [199e-6, 201e-6])
    with pytest.raises(ValueError):
        bench.pump_currents(levels, [200e-6], [199e-6, 201e-6])


def test_swept_currents_read_at_each_level(tmp_path):
    print("currents of a written sweep at unsorted levels")
    out = np.linspace(0.3, 1.5, 25)
    time = 1e-6 + np.arange(out.size) * 1e-6
    np.savetxt(tmp_path / "pump_up.txt", np.column_stack([time, out, time, 200e-6 - 10e-6 * out]))
    np.savetxt(tmp_path / "pump_dn.txt", np.column_stack([time, out, time, -(190e-6 + 10e-6 * out)]))
    found = bench.swept_currents(tmp_path, [1.2, 0.5])
    assert found[0] == pytest.approx((188e-6, 202e-6))
    assert found[1] == pytest.approx((195e-6, 195e-6))


def test_swept_currents_refuse_a_missing_sweep(tmp_path):
    print("no sweep files")
    with pytest.raises(spice.SimulationError):
        bench.swept_currents(tmp_path, [0.9])


def test_sweep_takes_each_points_currents():
    print("sweep with the pump's currents at each point")
    params = plan_loop()
    rows = bench.sweep(params, [(0.5, 75e6, {"icp_up": 100e-6, "icp_down": 100e-6}), (1.0, 75e6)])
    assert rows[0]["params"].icp == pytest.approx(100e-6)
    assert rows[1]["params"].icp == pytest.approx(200e-6)
    assert rows[0]["bandwidth"] < rows[1]["bandwidth"]


def test_sweep_refuses_a_nan_current():
    print("sweep with a NaN pump current")
    with pytest.raises(ValueError):
        bench.sweep(plan_loop(), [(0.5, 75e6, {"icp_up": float("nan"), "icp_down": 100e-6})])


@pytest.mark.parametrize("up, down", [(202e-6, 198e-6), (198e-6, 202e-6)])
def test_reset_offset_known_answer(up, down):
    print(f"overlap offset, up {up * 1e6:.0f} uA, down {down * 1e6:.0f} uA")
    params = plan_loop(icp_up=up, icp_down=down, reset_pulse=250e-12)
    assert model.reset_offset_s(params) == pytest.approx(math.copysign(5e-12, up - down))
    assert model.bandwidth_hz(params) == pytest.approx(model.bandwidth_hz(plan_loop(icp_up=up, icp_down=down)))


@pytest.mark.parametrize("text", ["PRESET 0.912\n", "note\nPRESET   1.05\n"])
def test_preset_read(text):
    print("preset level from a log")
    assert 0.9 < bench.read_preset(text) < 1.1


@pytest.mark.parametrize("text", ["", "PRESET nan\n", "PRESET 1.8\n", "PRESET x\n"])
def test_preset_read_refuses(text):
    print(f"preset log {text!r}")
    with pytest.raises(spice.SimulationError):
        bench.read_preset(text)


def test_parameters_refuse_a_pump_current_of_the_wrong_sign():
    print("parameters from a pump bench with a negative down current")
    lock = {"kvco_hz_per_v": -80e6, "vctrl_port_f": 0.25e-12}
    fitted = {"r1": 15e3, "c1": 33e-12, "c2": 1.6e-12, "r3": 8e3, "c3": 0.26e-12}
    with pytest.raises(ValueError, match="icp_down"):
        model.parameters_from_benches({"icp_up_ua": 200.0, "icp_dn_ua": -200.0}, lock, fitted)


def test_slope_runs_place_the_lock_point_inside_the_window():
    print("a bent curve's lock point placed by its slope runs")
    # ends and preset put the crossing at 0.42 V, the slope runs at 0.37 and 0.47 V at 0.41 V
    table = model.TuningTable([0.4, 0.9, 1.4], [4.0084e9, 3.9684e9, 3.9284e9])
    assert bench.window_lock(table, 4.0068e9)[0] == pytest.approx(0.42)
    pair = ((0.37, 4.0098e9), (0.47, 4.0058e9))
    merged = bench.with_points(table, pair)
    assert merged.vctrl.tolist() == [0.4, 0.47, 0.9, 1.4]
    vctrl, step = bench.window_lock(merged, 4.0068e9)
    assert step == 0
    assert 0.4 <= vctrl == pytest.approx(0.4 + 0.07 * 1.6 / 2.6)


def test_pair_places_the_lock_point_on_its_line():
    print("grown pair 0.58 and 0.68 V, 4.0023 and 3.9977 GHz")
    pair = ((0.58, 4.0023e9), (0.68, 3.9977e9))
    assert bench.pair_lock(pair, 4.0e9) == pytest.approx(0.63)
    assert bench.pair_lock(pair, 4.0046e9) == pytest.approx(0.53)
    rising = ((0.58, 3.9977e9), (0.68, 4.0023e9))
    assert bench.pair_lock(rising, 4.0046e9) == pytest.approx(0.73)
    print("kept inside the window")
    assert bench.pair_lock(((0.38, 4.01e9), (0.48, 4.005e9)), 4.02e9) == bench.WINDOW_LOW
    assert bench.pair_lock(((1.32, 4.01e9), (1.42, 4.005e9)), 3.9e9) == bench.WINDOW_HIGH
    for broken in (((0.68, 4.0e9), (0.58, 3.99e9)), ((0.58, 4.0e9), (0.68, 4.0e9)), ((0.58, float("nan")), (0.68, 4.0e9))):
        with pytest.raises(ValueError):
            bench.pair_lock(broken, 4.0e9)


def test_added_points_keep_the_tables_own_levels():
    print("a slope run on a measured level")
    table = model.TuningTable([0.4, 0.9, 1.4], [4.04e9, 4.0e9, 3.96e9])
    merged = bench.with_points(table, ((0.9, 3.9e9), (1.0, 3.992e9)))
    assert merged(0.9) == 4.0e9
    assert merged.vctrl.tolist() == [0.4, 0.9, 1.0, 1.4]
    with pytest.raises(ValueError):
        bench.with_points(table, ((1.0, 4.1e9),))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_offset_keeps_its_sign_in_both_orders(order):
    print(f"largest of unequal offsets, order {order}")
    assert bench.largest([0.5e-12, -1.1e-12, 0.7e-12][::order]) == -1.1e-12
    with pytest.raises(ValueError):
        bench.largest([])
    with pytest.raises(ValueError):
        bench.largest([0.5e-12, float("nan")])


# tuning curve of the lock point

def test_tuning_from_lock_known_answer():
    print("locked band's table from a lock point")
    table = model.tuning_from_lock({"curve_vctrl": [0.4, 0.9, 1.4], "curve_hz": [4.04e9, 4.0e9, 3.96e9]})
    assert table.falling
    assert table.slopes() == pytest.approx([-80e6, -80e6])


@pytest.mark.parametrize(
    "lock",
    [
        {},
        None,
        {"curve_vctrl": [0.4, 0.9, 1.4]},
        {"curve_vctrl": None, "curve_hz": None},
        {"curve_vctrl": [0.9], "curve_hz": [4.0e9]},
        {"curve_vctrl": [0.4, 0.9, 1.4], "curve_hz": [4.04e9, 4.05e9, 3.96e9]},
        {"curve_vctrl": [0.4, 1.4, 0.9], "curve_hz": [4.04e9, 3.96e9, 4.0e9]},
        {"curve_vctrl": [0.4, 0.9, 1.4], "curve_hz": [4.04e9, float("nan"), 3.96e9]},
        {"curve_vctrl": [0.4, 0.9, 1.4], "curve_hz": [4.04e9, 4.0e9]},
    ],
    ids=["empty", "none", "no-frequency", "nulls", "short", "bump", "unordered", "nan", "unequal"],
)
def test_tuning_from_lock_refuses_bad_input(lock):
    print(f"lock point {lock!r}")
    with pytest.raises(ValueError):
        model.tuning_from_lock(lock)


def test_lock_points_refuse_a_lock_without_a_curve():
    print("chords of a lock point with no curve")
    with pytest.raises(ValueError, match="no tuning curve"):
        bench.lock_points({"band": 14, "vctrl": 0.76})


def test_filter_fit_refuses_a_nan():
    print("filter fit of a NaN admittance")
    values = {"low11": 1e-7j, "low21": -1.25e-4 + 0j, "mid11": complex("nan"), "mid21": -1.25e-4 + 0j,
              "mid22": 1.25e-4 + 1e-6j}
    with pytest.raises(ValueError, match="finite"):
        bench.filter_values(values)


def test_settling_at_the_windows_end_matches_the_middle():
    print("1 ns step at 0.9 V and at 1.4 V on the same straight curve")
    lock = {"curve_vctrl": [0.4, 0.9, 1.4], "curve_hz": [4.04e9, 4.0e9, 3.96e9]}
    params = plan_loop(kvco_hz_per_v=80e6)
    rows = [{"params": params, "vctrl": 0.9, "kvco": 80e6}, {"params": params, "vctrl": 1.4, "kvco": 80e6}]
    middle, end = bench.settle_from_step(rows, lock)
    assert 0.5e-6 < middle < 4e-6
    assert end == pytest.approx(middle, rel=0.02)


def test_window_sweep_runs_at_each_corners_own_temperature():
    assert bench.judges_window(kit.CORNERS["tt"])
    assert bench.judges_window(kit.CORNERS["ff_cold"])
    # the relock row's run at 105 C: ss_hot is at its own temperature, tt and ff_cold are not
    assert bench.judges_window(dataclasses.replace(kit.CORNERS["ss_hot"], temp=105))
    assert not bench.judges_window(dataclasses.replace(kit.CORNERS["tt"], temp=105))
    assert not bench.judges_window(dataclasses.replace(kit.CORNERS["ff_cold"], temp=105))
    # a corner that is not signed off, run by hand
    assert bench.judges_window(kit.ALL["ss_cold"])


def test_relock_run_at_ss_hot_is_known_by_its_header_title(tmp_path):
    print("ss_hot at 105 C is its own corner, so only the header's title tells the relock row's run")
    ss_hot = kit.CORNERS["ss_hot"]
    assert bench.judges_window(ss_hot, "* ss_hot")
    assert not bench.judges_window(ss_hot, "* ss_hot temp=105")
    assert not bench.judges_window(kit.CORNERS["tt"], "* tt temp=105")
    assert bench.judges_window(kit.CORNERS["tt"], "* tt, hand run with temperature notes")
    header = tmp_path / "header.spice"
    header.write_text("* ff_cold temp=105\n.lib x\n")
    assert bench.header_title(header) == "* ff_cold temp=105"
    with pytest.raises(FileNotFoundError):
        bench.header_title(tmp_path / "absent.spice")


class BandedVco:
    """Short and long runs of 32 falling bands whose grown-to-early ratio moves with band and VCTRL."""

    def __init__(self):
        self.long_runs = []
        self.short_runs = []

    def short(self, band, vctrl):
        return 4.33e9 - 25e6 * band - 60e6 * vctrl

    def ratio(self, band, vctrl):
        return 0.993 - 0.0004 * (band - 10) - 0.003 * (vctrl - 0.6)

    def grown(self, band, vctrl):
        return self.short(band, vctrl) * self.ratio(band, vctrl)

    def __call__(self, header, netlist, folder, point, runs, stop=vco.RUN_TIME, start=vco.WINDOW_START,
                 name="tuning", kick=vco.KICK_V, step=vco.STEP):
        found = {}
        for run in runs:
            if start > vco.RUN_TIME:
                self.long_runs.append(run)
                early = math.atan(math.pi * self.short(run.band, run.vctrl) * step) / (math.pi * step)
                grown = math.atan(math.pi * self.grown(run.band, run.vctrl) * step) / (math.pi * step)
                found[run] = {"frequency": grown, "swing": 1.3, "rail": 0.99, "current": 1.7e-3,
                              "early": {"frequency": early, "swing": 1.1, "rail": 1.0, "current": 1.4e-3}}
            else:
                self.short_runs.append(run)
                found[run] = {"frequency": math.atan(math.pi * self.short(run.band, run.vctrl) * step) / (math.pi * step)}
        return found


def banded_survey(monkeypatch, tmp_path, band=10):
    """A BandedVco in place of the runs, and the lock point and context a survey starts from."""
    fake = BandedVco()
    monkeypatch.setattr(vco, "run_points", fake)
    levels = np.array(vco.VCTRL_POINTS)
    short = np.array([fake(None, None, None, None, [vco.Run(band, v)])[vco.Run(band, v)]["frequency"] for v in levels])
    grown = vco.grown_point("header", "netlist", tmp_path, {}, band, levels, short, guess=0.995)
    lock = {"band": band, "vctrl": grown["vctrl"], "kvco_hz_per_v": grown["kvco_hz_per_v"], "pair": grown["pair"],
            "swing_ratio": grown["swing_ratio"], "operating_point": {}, "curve_vctrl": levels.tolist(),
            "curve_hz": (grown["swing_ratio"] * short).tolist()}
    ctx = SimpleNamespace(header=tmp_path / "header", netlist=tmp_path / "netlist", folder=tmp_path)
    return fake, lock, ctx


def test_survey_takes_grown_slopes_and_places_on_the_grown_curve(monkeypatch, tmp_path):
    print("survey of a ladder whose swing ratio falls 0.04 % a band and 0.3 % a volt")
    fake, lock, ctx = banded_survey(monkeypatch, tmp_path)
    measured = {}
    points, misses = bench.survey(ctx, lock, 0.9, measured)
    assert points and not misses
    for point in points:
        print(f"{point.target / 1e9:.2f} GHz on band {point.band} at {point.vctrl:.4f} V, {point.kvco / 1e6:.2f} MHz/V")
        read = math.atan(math.pi * fake.grown(point.band, point.vctrl) * vco.STEP) / (math.pi * vco.STEP)
        if point.vctrl in (bench.WINDOW_LOW, bench.WINDOW_HIGH):
            assert (read < point.target) == (point.vctrl == bench.WINDOW_LOW)
        else:
            assert read == pytest.approx(point.target, rel=2e-5)
        exact = abs(-60e6 * fake.ratio(point.band, point.vctrl) - 0.003 * fake.short(point.band, point.vctrl))
        assert point.kvco == pytest.approx(exact, rel=2e-3)
    assert all(table.falling for table in measured["curves"].values())


def test_screened_survey_grows_only_the_points_that_set_a_worst(monkeypatch, tmp_path):
    print("screened survey: long runs only where the lowest KVCO lies, confirmed until it is grown")
    fake, lock, ctx = banded_survey(monkeypatch, tmp_path)
    fake.long_runs.clear()
    fake.short_runs.clear()
    asked = []

    def lowest(points):
        asked.append([point.grown for point in points])
        return [min(points, key=lambda point: point.kvco)[:2]]

    points, misses = bench.survey(ctx, lock, 0.9, {}, lowest)
    assert points and not misses
    assert len(asked) >= 2
    weakest = min(points, key=lambda point: point.kvco)
    assert weakest.grown
    exact = abs(-60e6 * fake.ratio(weakest.band, weakest.vctrl) - 0.003 * fake.short(weakest.band, weakest.vctrl))
    assert weakest.kvco == pytest.approx(exact, rel=2e-3)
    assert sum(point.grown for point in points) < len(points)
    assert len(fake.long_runs) < 2 * len(points)
    repeated = sorted({run for run in fake.short_runs if fake.short_runs.count(run) > 1})
    print(f"{len(fake.short_runs)} short runs, {len(fake.long_runs)} long runs, {len(repeated)} short runs repeated")
    assert not repeated, f"short runs made twice: {repeated}"
    for point in points:
        exact = abs(-60e6 * fake.ratio(point.band, point.vctrl) - 0.003 * fake.short(point.band, point.vctrl))
        assert point.kvco == pytest.approx(exact, rel=0.02)


def test_screen_factor_and_slope_known_answer():
    print("grown slope 72 MHz/V over a short slope of 80 MHz/V: factor 0.9")
    lock = {"pair": [(0.85, 4.004e9, 4.01e9), (0.95, 3.9968e9, 4.002e9)], "kvco_hz_per_v": 72e6}
    factor = bench.screen_factor(lock)
    assert factor == pytest.approx(0.9)
    runs = (vco.Run(12, 0.6), vco.Run(12, 0.7))
    assert bench.screen_slope(4.05e9, 4.04e9, runs, factor) == pytest.approx(90e6)
    assert bench.screen_slope(4.04e9, 4.05e9, runs, factor) == pytest.approx(90e6)


def test_screen_refuses_garbled_runs():
    with pytest.raises(ValueError, match="order"):
        bench.screen_slope(4.05e9, 4.04e9, (vco.Run(12, 0.7), vco.Run(12, 0.6)), 0.9)
    with pytest.raises(ValueError, match="slope"):
        bench.screen_slope(float("nan"), 4.04e9, (vco.Run(12, 0.6), vco.Run(12, 0.7)), 0.9)
    with pytest.raises(ValueError, match="factor"):
        bench.screen_factor({"pair": [(0.85, 4.0e9, 4.01e9), (0.95, 4.0e9, 4.01e9)], "kvco_hz_per_v": 72e6})


# gain at rest at the lock points

class FakeRest:
    """Gain at rest of 1.6 times 200 uA at 0.9 V, falling by 100 uA a volt above it, zero at -20 ps; records each run."""

    def __init__(self):
        self.runs = []

    def __call__(self, ctx, vctrl, name):
        self.runs.append((vctrl, name))
        return -20e-12, 320e-6 - 100e-6 * (vctrl - 0.9)


def test_rest_gains_run_once_a_millivolt():
    print("gain at rest asked at 0.8912, 0.8914, 0.895 and 0.8912 V")
    fake = FakeRest()
    gains = bench.RestGains(SimpleNamespace(), fake)
    assert gains(0.8912) == (-20e-12, pytest.approx(320e-6 - 100e-6 * (0.891 - 0.9)))
    gains(0.8914)
    gains(0.895)
    gains(0.8912)
    assert fake.runs == [(0.891, "rest_gain_0"), (0.895, "rest_gain_1")]
    assert sorted(gains.found) == [0.891, 0.895]


@pytest.mark.parametrize("answer", [(-20e-12, float("nan")), (-20e-12, 0.0), (-20e-12, -300e-6), (float("nan"), 300e-6)])
def test_rest_gains_refuse_a_garbled_run(answer):
    print(f"gain at rest run giving {answer!r}")
    gains = bench.RestGains(SimpleNamespace(), lambda ctx, vctrl, name: answer)
    with pytest.raises(ValueError):
        gains(0.9)


def sweep_files(folder):
    out = np.linspace(0.3, 1.5, 25)
    time = 1e-6 + np.arange(out.size) * 1e-6
    np.savetxt(folder / "pump_up.txt", np.column_stack([time, out, time, np.full(out.size, 205e-6)]))
    np.savetxt(folder / "pump_dn.txt", np.column_stack([time, out, time, np.full(out.size, -195e-6)]))


def test_point_rows_take_the_gain_at_rest_at_each_point(tmp_path):
    print("two lock points, gain at rest 320 and 270 uA against 200 uA DC")
    sweep_files(tmp_path)
    fake = FakeRest()
    gains = bench.RestGains(SimpleNamespace(), fake)
    points = [bench.LockPoint(14, 4.0e9, 0.9, 80e6), bench.LockPoint(10, 3.92e9, 1.4, 60e6, False)]
    rows = bench.point_rows(SimpleNamespace(folder=tmp_path), plan_loop(), points, gains)
    assert [row["params"].pump_gain for row in rows] == [pytest.approx(320e-6), pytest.approx(270e-6)]
    assert [row["params"].icp for row in rows] == [pytest.approx(200e-6)] * 2
    for row, gain in zip(rows, (320e-6, 270e-6)):
        doubled = plan_loop(icp_up=gain, icp_down=gain, kvco_hz_per_v=row["kvco"], f_ref=row["params"].f_ref)
        dc = plan_loop(icp_up=205e-6, icp_down=195e-6, kvco_hz_per_v=row["kvco"], f_ref=row["params"].f_ref)
        assert row["bandwidth"] == pytest.approx(model.bandwidth_hz(doubled), rel=1e-9)
        assert row["margin"] == pytest.approx(model.phase_margin_deg(doubled), rel=1e-9)
        assert row["bandwidth_dc"] == pytest.approx(model.bandwidth_hz(dc), rel=1e-9)
        assert row["bandwidth"] > row["bandwidth_dc"]
    print("asked again, as the survey's confirm step does: no further run")
    bench.point_rows(SimpleNamespace(folder=tmp_path), plan_loop(), points, gains)
    assert len(fake.runs) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_gain_figures_in_both_orders(order):
    print(f"gain at rest over unequal rows, order {order}")
    rows = [
        {"params": plan_loop(icp_up=234e-6, icp_down=234e-6, rest_gain=393e-6)},
        {"params": plan_loop(icp_up=197e-6, icp_down=197e-6, rest_gain=283e-6)},
        {"params": plan_loop(icp_up=253e-6, icp_down=253e-6, rest_gain=267e-6)},
    ][::order]
    figures = bench.gain_figures(rows)
    assert figures["pump_gain_low_ua"] == pytest.approx(267)
    assert figures["pump_gain_high_ua"] == pytest.approx(393)
    assert figures["pump_gain_ratio_high"] == pytest.approx(393 / 234)


def test_gain_figures_refuse_no_rows():
    print("gain figures of no rows")
    with pytest.raises(ValueError):
        bench.gain_figures([])


def test_locked_figures_take_the_gain_at_rest_or_leave_the_loop_out():
    print("locked figures with a gain at rest of 390 uA, and with none as at 105 C")
    lock = {"band": 14, "vctrl": 0.891, "kvco_hz_per_v": 80e6}
    fitted = {"r1": 15e3}
    rested = bench.locked_figures(plan_loop(kvco_hz_per_v=80e6, rest_gain=390e-6), lock, fitted)
    doubled = plan_loop(kvco_hz_per_v=80e6, icp_up=390e-6, icp_down=390e-6)
    assert rested["locked_bandwidth_mhz"] == pytest.approx(model.bandwidth_hz(doubled) / 1e6, rel=1e-9)
    assert rested["locked_phase_margin_deg"] == pytest.approx(model.phase_margin_deg(doubled), rel=1e-9)
    assert rested["locked_pump_gain_ua"] == pytest.approx(390)
    assert rested["icp_up_ua"] == pytest.approx(200)
    bare = bench.locked_figures(plan_loop(kvco_hz_per_v=80e6), lock, fitted)
    assert not {"locked_bandwidth_mhz", "locked_phase_margin_deg", "locked_pump_gain_ua"} & set(bare)
    assert bare["locked_vctrl_v"] == 0.891
