"""Measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from hilpll import measure

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 0.25e-9
REF_PERIOD = 8e-9


def uneven_sine(frequency=4.0e9, amplitude=0.4, offset=0.9, phase=0.3, duration=10e-9, points=1200, seed=5):
    generator = np.random.default_rng(seed)
    time = np.sort(generator.uniform(0, duration, points))
    time = np.unique(np.concatenate([[0.0], time, [duration]]))
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


def linear_band(vctrl, at_vmid, slope):
    return vctrl, at_vmid + slope * (vctrl - 0.9)


def ladder(centres, slope=70e6, vctrl=np.linspace(0.3, 1.5, 7)):
    return {band: linear_band(vctrl, centre, slope) for band, centre in enumerate(centres)}


# crossings

def test_crossings_of_uneven_sine():
    time, values = uneven_sine(points=2000)
    rises = measure.crossings(time, values, 0.9, "rise")
    falls = measure.crossings(time, values, 0.9, "fall")
    first_rise = (2 * math.pi - 0.3) / (2 * math.pi * 4.0e9)
    assert rises.size == 40 and falls.size == 40
    assert np.allclose(rises, first_rise + PERIOD * np.arange(40), atol=1e-3 * PERIOD)
    assert np.allclose(falls, first_rise - PERIOD / 2 + PERIOD * np.arange(40), atol=1e-3 * PERIOD)


def test_fall_is_not_a_rise():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.8, 1.8, 0.0, 0.0])
    assert measure.crossings(time, values, 0.9, "rise").size == 0
    assert measure.crossings(time, values, 0.9, "fall") == pytest.approx([1.5])


def test_sample_at_level():
    time = np.arange(7.0)
    values = np.array([0.0, 0.9, 0.0, 0.9, 1.8, 0.9, 1.8])
    assert measure.crossings(time, values, 0.9, "rise") == pytest.approx([3.0])
    assert measure.crossings(time, values, 0.9, "fall").size == 0


@pytest.mark.parametrize(
    "time, values, edge",
    [
        ([], [], "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
        ([0.0, 1.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0], "rise"),
        ([0.0, math.nan, 2.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], "rising"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], "both"),
    ],
)
def test_crossings_rejects(time, values, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, values, 0.5, edge)


# frequency

def test_frequency_of_uneven_sine():
    time, values = uneven_sine()
    assert measure.frequency(time, values, 0.9) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_window():
    time = np.linspace(0, 20e-9, 20001)
    values = np.where(time < 10e-9, np.sin(2 * math.pi * 3.9e9 * time), np.sin(2 * math.pi * 4.1e9 * time))
    assert measure.frequency(time, values, 0.0, stop=9.9e-9) == pytest.approx(3.9e9, rel=1e-4)
    assert measure.frequency(time, values, 0.0, start=10.1e-9) == pytest.approx(4.1e9, rel=1e-4)


def test_frequency_needs_three_crossings():
    time, values = uneven_sine()
    with pytest.raises(ValueError):
        measure.frequency(time, values, 0.9, start=0.1e-9, stop=0.6e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, values, 2.0)
    with pytest.raises(ValueError):
        measure.frequency(time, values, 0.9, start=5e-9, stop=4e-9)


# zero crossing

def test_zero_crossing_unsorted():
    assert measure.zero_crossing([3.0, 1.0, 2.0], [2.0, -1.0, 1.0]) == pytest.approx(1.5)
    assert measure.zero_crossing([3.0, 1.0, 2.0], [-2.0, 1.0, -1.0]) == pytest.approx(1.5)
    assert measure.zero_crossing([0.0, 1.0, 4.0], [-1.0, -0.5, 1.0]) == pytest.approx(2.0)


@pytest.mark.parametrize(
    "x, y",
    [
        ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
        ([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0]),
        ([0.0, 1.0, 2.0], [1.0, 0.0, 1.0]),
        ([], []),
        ([0.0, 1.0], [-1.0, 0.5, 1.0]),
        ([0.0, 1.0, 2.0], [-1.0, math.nan, 1.0]),
        ([0.0, 1.0, 1.0], [-1.0, 0.5, 1.0]),
    ],
)
def test_zero_crossing_rejects(x, y):
    with pytest.raises(ValueError):
        measure.zero_crossing(x, y)


# tone amplitude

def test_tone_amplitude_on_settling_ripple():
    time, _ = uneven_sine(duration=100e-9, points=20000)
    drift = 0.9 + 2e6 * time
    ripple = 0.02 * np.sin(2 * math.pi * 125e6 * time + 1.0) + 0.01 * np.cos(2 * math.pi * 250e6 * time + 0.4)
    assert measure.tone_amplitude(time, drift + ripple, 125e6, 10e-9, 95e-9) == pytest.approx(0.02, rel=1e-3)
    assert measure.tone_amplitude(time, drift + ripple, 125e6, 50e-9, 67e-9) == pytest.approx(0.02, rel=1e-3)


def test_tone_amplitude_of_harmonic():
    time, _ = uneven_sine(duration=100e-9, points=20000)
    values = 0.9 - 1e6 * time + 0.01 * np.cos(2 * math.pi * 250e6 * time)
    assert measure.tone_amplitude(time, values, 250e6, 10e-9, 95e-9) == pytest.approx(0.01, rel=1e-3)
    assert measure.tone_amplitude(time, values, 125e6, 10e-9, 95e-9) == pytest.approx(0.0, abs=1e-5)


def test_tone_amplitude_rejects():
    time, values = uneven_sine(frequency=125e6, duration=100e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, values, 125e6, 90e-9, 97e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, values, 125e6, -1e-9, 50e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, values, 0.0, 10e-9, 50e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time[:-1], values, 125e6, 10e-9, 50e-9)


# spur

def test_spur_dbc():
    assert measure.spur_dbc(1e-3, 1e9, 125e6) == pytest.approx(20 * math.log10(4e-3))
    assert measure.spur_dbc(2e-3, 1e9, 125e6) - measure.spur_dbc(1e-3, 1e9, 125e6) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 1e9, 125e6), (1e-3, -1e9, 125e6), (1e-3, 1e9, 0.0), (math.nan, 1e9, 125e6)])
def test_spur_dbc_rejects(arguments):
    with pytest.raises(ValueError):
        measure.spur_dbc(*arguments)


# phase errors

def test_phase_error_sign():
    ref = REF_PERIOD * np.arange(12)
    assert measure.phase_errors(ref, ref + 20e-12) == pytest.approx(np.full(12, 20e-12))
    assert measure.phase_errors(ref, ref - 20e-12) == pytest.approx(np.full(12, -20e-12))


def test_phase_errors_skip_unpaired():
    ref = REF_PERIOD * np.arange(6)
    fb = np.array([ref[1] + 1e-9, ref[3] - 2e-9, ref[4] + 3.5e-9, ref[5] + 4.5e-9])
    assert measure.phase_errors(ref, fb) == pytest.approx([1e-9, -2e-9, 3.5e-9])


@pytest.mark.parametrize(
    "ref, fb",
    [
        (REF_PERIOD * np.arange(4), [100e-9]),
        (REF_PERIOD * np.arange(4), []),
        ([], [1e-9]),
        ([0.0], [1e-9]),
        (REF_PERIOD * np.arange(4), [1e-9, math.nan]),
        (REF_PERIOD * np.arange(4), [9e-9, 1e-9]),
    ],
)
def test_phase_errors_rejects(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


def test_phase_wander():
    assert measure.phase_wander_pp([50.0, 3.0, -2.0, 4.0, 1.0], count=4) == pytest.approx(6.0)
    assert measure.phase_wander_pp([50.0, 1.0, 4.0, -2.0, 3.0], count=4) == pytest.approx(6.0)
    assert measure.phase_wander_pp([3.0, -2.0, 4.0, 1.0, 50.0], count=4) == pytest.approx(52.0)
    with pytest.raises(ValueError):
        measure.phase_wander_pp([1.0, 2.0, 3.0], count=4)
    with pytest.raises(ValueError):
        measure.phase_wander_pp([], count=1)


# frequency error

def test_frequency_error_sign():
    slow = np.concatenate([REF_PERIOD * np.arange(5), 4 * REF_PERIOD + REF_PERIOD * (1 + 100e-6) * np.arange(1, 11)])
    fast = REF_PERIOD * (1 - 50e-6) * np.arange(11)
    assert measure.frequency_error_signed_ppm(slow, 125e6) == pytest.approx(1e6 / (1 + 100e-6) - 1e6)
    assert measure.frequency_error_ppm(slow, 125e6) == pytest.approx(1e6 - 1e6 / (1 + 100e-6))
    assert measure.frequency_error_signed_ppm(fast, 125e6) == pytest.approx(1e6 / (1 - 50e-6) - 1e6)
    assert measure.frequency_error_ppm(fast, 125e6) == pytest.approx(1e6 / (1 - 50e-6) - 1e6)


def test_frequency_error_rejects():
    edges = REF_PERIOD * np.arange(10)
    with pytest.raises(ValueError):
        measure.frequency_error_ppm(edges, 125e6, count=10)
    with pytest.raises(ValueError):
        measure.frequency_error_ppm(edges[::-1], 125e6, count=5)
    with pytest.raises(ValueError):
        measure.frequency_error_ppm(edges, 0.0, count=5)


# coverage

def test_coverage_of_table_case():
    result = measure.coverage(measure.read_table_csv(CASES / "tuning_table.csv"))
    assert result["cover_low_hz"] == pytest.approx(3.94e9)
    assert result["cover_high_hz"] == pytest.approx(4.10e9)
    assert result["overlaps"] == pytest.approx({0: 30 / 45, 1: 20 / 50})
    assert result["overlap_min_steps"] == pytest.approx(0.4)
    assert result["locked_band"] == 1
    assert result["locked_vctrl"] == pytest.approx(0.65)
    assert result["kvco_hz_per_v"] == pytest.approx(80e6)
    assert result["band_step_hz"] == pytest.approx(47.5e6)
    assert result["varactor_range_steps"] == pytest.approx(80 / 47.5)
    assert result["low_margin_hz"] == pytest.approx(-20e6)
    assert result["high_margin_hz"] == pytest.approx(20e6)


def test_coverage_ladder():
    result = measure.coverage(ladder(4.4e9 - 25e6 * np.arange(32)))
    assert result["locked_band"] == 16
    assert result["cover_low_hz"] == pytest.approx(3.625e9 - 35e6)
    assert result["cover_high_hz"] == pytest.approx(4.4e9 + 35e6)
    assert result["overlap_min_steps"] == pytest.approx(45 / 25)
    assert result["band_step_hz"] == pytest.approx(25e6)
    assert len(result["overlaps"]) == 31


def test_coverage_stops_at_gap():
    centres = [4.20e9, 4.14e9, 4.04e9, 4.00e9, 3.96e9]
    result = measure.coverage(ladder(centres, slope=50e6))
    assert result["cover_high_hz"] == pytest.approx(4.065e9)
    assert result["cover_low_hz"] == pytest.approx(3.935e9)
    assert result["overlaps"][1] == pytest.approx(-50 / 100)
    assert result["overlap_min_steps"] == pytest.approx(-0.5)


def test_coverage_smallest_overlap_in_either_order():
    first = measure.coverage(ladder([4.06e9, 4.03e9, 4.00e9, 3.96e9]))
    second = measure.coverage(ladder([4.04e9, 4.00e9, 3.97e9, 3.94e9]))
    assert first["overlap_min_steps"] == pytest.approx(30 / 40)
    assert second["overlap_min_steps"] == pytest.approx(30 / 40)
    assert min(first["overlaps"], key=first["overlaps"].get) == 2
    assert min(second["overlaps"], key=second["overlaps"].get) == 0


def test_coverage_nearest_band():
    assert measure.coverage(ladder([4.03e9, 3.99e9, 3.95e9]))["locked_band"] == 1
    assert measure.coverage(ladder([4.05e9, 4.01e9, 3.97e9]))["locked_band"] == 1
    assert measure.coverage(ladder([4.04e9, 4.00e9, 3.96e9]))["locked_band"] == 1


def test_coverage_tie_takes_lower_band():
    table = ladder([4.06e9, 4.02e9, 3.98e9, 3.94e9])
    reversed_table = dict(reversed(list(table.items())))
    assert measure.coverage(table)["locked_band"] == 1
    assert measure.coverage(reversed_table)["locked_band"] == 1
    assert measure.coverage(table)["locked_vctrl"] == pytest.approx(0.9 - 20 / 70)


def test_coverage_falling_tuning():
    result = measure.coverage(ladder([4.03e9, 3.99e9], slope=-60e6))
    assert result["locked_vctrl"] == pytest.approx(0.9 - 10 / 60)
    assert result["kvco_hz_per_v"] == pytest.approx(60e6)


VCTRL = np.linspace(0.3, 1.5, 7)
GOOD = ladder([4.03e9, 3.99e9, 3.95e9])
BENT = np.interp(VCTRL, [0.3, 0.9, 1.5], [3.95e9, 4.05e9, 4.3e9])


@pytest.mark.parametrize(
    "table",
    [
        pytest.param(ladder([3.5e9, 3.4e9]), id="no band holds the target"),
        pytest.param({0: GOOD[0], 2: GOOD[2]}, id="missing band"),
        pytest.param({0: GOOD[0]}, id="one band"),
        pytest.param({0: GOOD[0], 1: (VCTRL, np.full(7, math.nan))}, id="nan"),
        pytest.param({0: GOOD[0], 1: (VCTRL[:-1], GOOD[1][1])}, id="unequal lengths"),
        pytest.param({0: GOOD[0], 1: (np.linspace(0.5, 1.5, 7), GOOD[1][1])}, id="short sweep"),
        pytest.param({0: GOOD[0], 1: GOOD[0]}, id="no step"),
        pytest.param({0: linear_band(VCTRL, 3.96e9, 50e6), 1: (VCTRL, BENT)}, id="nearest band misses"),
    ],
)
def test_coverage_rejects(table):
    with pytest.raises(ValueError):
        measure.coverage(table)


# tuning table files

def test_table_round_trip(tmp_path):
    table = ladder([4.03e9 + 1 / 3, 3.99e9])
    path = tmp_path / "table.csv"
    measure.write_table_csv(path, table)
    read = measure.read_table_csv(path)
    assert sorted(read) == [0, 1]
    for band in table:
        assert np.array_equal(read[band][0], table[band][0])
        assert np.array_equal(read[band][1], table[band][1])


@pytest.mark.parametrize(
    "text",
    [
        "band,vctrl_v\n0,0.4\n",
        "band,vctrl_v,frequency_hz\n0,0.4\n",
        "band,vctrl_v,frequency_hz\nzero,0.4,4e9\n",
        "band,vctrl_v,frequency_hz\n0,0.4,nan\n",
        "band,vctrl_v,frequency_hz\n",
        "",
    ],
)
def test_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table_csv(path)


def test_table_rejects_case_files(tmp_path):
    with pytest.raises(ValueError, match="line 3"):
        measure.read_table_csv(CASES / "tuning_table_garbled.csv")
    with pytest.raises(FileNotFoundError):
        measure.read_table_csv(tmp_path / "absent.csv")


def test_window_mean_known_answer():
    # a ramp from 0 to 1 V over 1 us: its mean over [0.2, 0.6] us is 0.4 V
    time = np.linspace(0, 1e-6, 11)
    assert measure.window_mean(time, time * 1e6, 0.2e-6, 0.6e-6) == pytest.approx(0.4, rel=1e-9)
    # a whole period of a sine about 0.8 V averages to 0.8 V, with ends between samples
    time = np.linspace(0, 3e-8, 3001)
    values = 0.8 + 0.5 * np.sin(2 * np.pi * 125e6 * time)
    assert measure.window_mean(time, values, 1.03e-8, 1.83e-8) == pytest.approx(0.8, abs=1e-5)


def test_window_mean_refuses_bad_windows():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.window_mean(time, time, 0.6e-6, 0.2e-6)
    with pytest.raises(ValueError):
        measure.window_mean(time, time, 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError):
        measure.window_mean(time, time[:5], 0.1e-6, 0.2e-6)


def correction_case(errors, tuning_sign, pump_sign, step=5e-3, offset=0.0):
    """VCTRL before each edge of a pump that moves VCTRL by STEP per second of error beyond OFFSET, times the signs."""
    ref = 1e-6 + 8e-9 * np.arange(len(errors))
    beyond = np.asarray(errors[:-1]) - offset
    levels = 0.9 + np.concatenate([[0.0], np.cumsum(beyond * 1e9 * step)]) * tuning_sign * pump_sign
    return ref, levels


def test_correction_sign_lagging_and_leading():
    print("correction sign, lagging then leading feedback, both tuning slopes")
    errors = [40e-12, 30e-12, 15e-12, -10e-12, -20e-12, -25e-12]
    for tuning in (-1, 1):
        ref, levels = correction_case(errors, tuning, 1)
        signs = measure.correction_signs(ref, levels, errors, tuning, 5e-12)
        assert signs.tolist() == [1.0] * 5
        assert measure.correction_sign(signs) == 1


def test_correction_sign_reversed_pump():
    errors = [40e-12, 30e-12, 15e-12, -10e-12, -20e-12, -25e-12]
    for tuning in (-1, 1):
        ref, levels = correction_case(errors, tuning, -1)
        signs = measure.correction_signs(ref, levels, errors, tuning, 5e-12)
        assert measure.correction_sign(signs) == -1
        assert measure.correction_sign(measure.correction_signs(ref, levels, errors, -tuning, 5e-12)) == 1


@pytest.mark.parametrize("offset, errors", [
    (30e-12, [10e-12, 15e-12, 20e-12, 25e-12, 45e-12, 50e-12]),
    (-20e-12, [-5e-12, -10e-12, -12e-12, -15e-12, -35e-12, -40e-12]),
])
def test_correction_sign_against_the_pump_offset(offset, errors):
    print(f"correction sign of a pump that rests at {offset * 1e12:+.0f} ps, errors on both sides of it")
    for tuning in (-1, 1):
        ref, levels = correction_case(errors, tuning, 1, offset=offset)
        signs = measure.correction_signs(ref, levels, errors, tuning, 3e-12, offset)
        assert signs.tolist() == [1.0] * 5
        # against zero the cycles between zero and the offset read as wrong-way
        assert measure.correction_sign(measure.correction_signs(ref, levels, errors, tuning, 3e-12)) == 0
        reversed_levels = 2 * levels[0] - levels
        assert measure.correction_sign(measure.correction_signs(ref, reversed_levels, errors, tuning, 3e-12, offset)) == -1


def test_correction_sign_leaves_out_cycles_near_the_offset():
    print("cycles within the threshold of the offset are not judged")
    offset = 30e-12
    errors = [10e-12, 28e-12, 32e-12, 60e-12]
    ref, levels = correction_case(errors, -1, 1, offset=offset)
    signs = measure.correction_signs(ref, levels, errors, -1, 3e-12, offset)
    assert signs.tolist() == [1.0]
    # an offset of the other sign keeps every cycle and reads the two below the true one as wrong-way
    flipped = measure.correction_signs(ref, levels, errors, -1, 3e-12, -offset)
    assert flipped.tolist() == [-1.0, -1.0, 1.0]


def test_correction_sign_threshold_and_mixed():
    errors = [40e-12, 2e-12, 30e-12, 20e-12]
    ref, levels = correction_case(errors, -1, 1)
    signs = measure.correction_signs(ref, levels, errors, -1, 5e-12)
    assert signs.size == 2
    levels[2] = levels[1] + 1e-3
    mixed = measure.correction_signs(ref, levels, errors, -1, 1e-12)
    assert measure.correction_sign(mixed) == 0
    assert measure.correction_sign([1, 1, -1]) == 0
    assert measure.correction_sign([-1, 1, 1]) == 0


def test_correction_sign_refuses_bad_input():
    errors = [40e-12, 30e-12, 15e-12]
    ref, levels = correction_case(errors, 1, 1)
    with pytest.raises(ValueError):
        measure.correction_signs(ref, levels[:-1], errors, 1, 5e-12)
    with pytest.raises(ValueError):
        measure.correction_signs(ref, levels, errors, 0, 5e-12)
    with pytest.raises(ValueError):
        measure.correction_signs(ref, [0.9, float("nan"), 0.9], errors, 1, 5e-12)
    with pytest.raises(ValueError):
        measure.correction_sign([1, 1])
    with pytest.raises(ValueError):
        measure.correction_signs(ref, levels, errors, 1, 5e-12, float("nan"))


def test_trace_latency_known_chain():
    print("latency traced through three stages")
    source = 0.25e-9 * np.arange(40)
    middle = source[::2] + 0.1e-9
    output = middle[::2] + 0.3e-9
    stages = [(output, None), (middle, 0.5e-9), (source, 0.25e-9)]
    assert measure.trace_latency(stages, 2) == pytest.approx(0.4e-9)
    shifted = [(output, None), (middle, 0.5e-9), (source + 0.05e-9, 0.25e-9)]
    assert measure.trace_latency(shifted, 2) == pytest.approx(0.35e-9)


def test_trace_latency_refuses_missing_edges():
    output = np.array([1e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.trace_latency([(output, None), (np.array([0.2e-9]), 0.5e-9)], 1)
    with pytest.raises(ValueError):
        measure.trace_latency([(output, None)], 0)
    with pytest.raises(ValueError):
        measure.trace_latency([(output, None), (np.array([0.9e-9]), 0.5e-9)], 5)


def test_filter_charge_known_answer():
    print("filter charge, 33, 1.6 and 0.5 pF at 1, 2 and 3 V")
    charge = measure.filter_charge([np.array([1.0, 0.0]), np.array([2.0, 0.0]), np.array([3.0, 1.0])],
                                   [33e-12, 1.6e-12, 0.5e-12])
    assert charge == pytest.approx([37.7e-12, 0.5e-12], rel=1e-9)


def test_filter_charge_keeps_a_shared_pulse():
    print("a pulse shared from C2 into C1 leaves the charge, and not the pump node, unchanged")
    c1, c2 = 33e-12, 1.6e-12
    pulse = 40e-15
    shared = pulse / (c1 + c2)
    pump_node = np.array([0.9 + pulse / c2, 0.9 + shared])
    zero = np.array([0.9, 0.9 + shared])
    charge = measure.filter_charge([zero, pump_node], [c1, c2])
    assert charge[1] - charge[0] == pytest.approx(0.0, abs=1e-20)
    assert pump_node[1] - pump_node[0] < -20e-3
    # weights swapped no longer conserve it
    swapped = measure.filter_charge([zero, pump_node], [c2, c1])
    assert abs(swapped[1] - swapped[0]) > 1e-14


def test_filter_charge_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.filter_charge([np.ones(3)], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        measure.filter_charge([np.ones(3), np.ones(2)], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        measure.filter_charge([np.ones(3), np.array([1.0, np.nan, 1.0])], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        measure.filter_charge([np.ones(3), np.ones(3)], [1e-12, -2e-12])
    with pytest.raises(ValueError):
        measure.filter_charge([], [])


def tank_edges_at(frequency, start, stop):
    period = 1 / frequency
    return start + period * np.arange(int((stop - start) / period) + 1)


def test_tank_cycles_with_feedback_edges_on_tank_edges():
    print("feedback edges 2.5 ps and 1.6 ps after a tank edge: 32 cycles, where counting edges gives 33")
    tank = tank_edges_at(4.0025e9, 0.0, 40e-9)
    period = 1 / 4.0025e9
    feedback = np.array([tank[10] - 2.5e-12, tank[42] + 1.6e-12])
    assert np.count_nonzero((tank > feedback[0]) & (tank <= feedback[1])) == 33
    assert measure.tank_cycles(feedback, tank) == [32]
    assert measure.tank_cycles(feedback + period / 2, tank) == [32]


def test_tank_cycles_in_both_orders():
    tank = tank_edges_at(4e9, 0.0, 40e-9)
    period = 0.25e-9
    short_first = np.array([1e-9, 1e-9 + 31 * period, 1e-9 + 64 * period])
    long_first = np.array([1e-9, 1e-9 + 33 * period, 1e-9 + 64 * period])
    assert measure.tank_cycles(short_first + 0.1e-9, tank) == [31, 33]
    assert measure.tank_cycles(long_first + 0.1e-9, tank) == [33, 31]


@pytest.mark.parametrize("feedback, tank", [
    ([1e-9], np.arange(100) * 0.25e-9),
    ([2e-9, 1e-9], np.arange(100) * 0.25e-9),
    ([1e-9, 1.2e-9], np.arange(100) * 0.25e-9),
    ([1e-9, 1e-9 + 32.5 * 0.25e-9], np.arange(100) * 0.25e-9),
    ([1e-9, 9e-9], [np.nan, 1e-9, 2e-9]),
])
def test_tank_cycles_refuses_garbled_edges(feedback, tank):
    with pytest.raises(ValueError):
        measure.tank_cycles(feedback, tank)
