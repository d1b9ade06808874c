"""Tests of the loop model and the model bench's own measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

import model
from hilpll import spice
from hilpll.bench import model as bench

CASES = Path(__file__).parent / "cases"
T_REF = 1 / 125e6


def plan_loop(**changes):
    values = dict(
        icp_up=200e-6, icp_down=200e-6, r1=15e3, c1=33e-12, c2=1.6e-12, r3=8e3,
        c3=0.25e-12, varactor_port=0.25e-12, kvco_hz_per_v=75e6,
    )
    values.update(changes)
    return model.LoopParameters(**values)


def second_order(**changes):
    return plan_loop(c2=0.0, c3=0.0, varactor_port=0.0, sampling_delay=False, **changes)


def linear_table(kvco=-75e6):
    vctrl = np.array([0.4, 0.65, 0.9, 1.15, 1.4])
    return model.TuningTable(vctrl, 4.0e9 + kvco * (vctrl - 0.9))


# linear part against closed forms

def test_second_order_bandwidth_and_margin_match_the_textbook():
    print("second-order loop against its closed forms")
    params = second_order()
    wn = math.sqrt(params.icp * params.kvco_hz_per_v / (params.divide * params.c1))
    tau = params.r1 * params.c1
    zeta = tau * wn / 2
    a = 1 + 2 * zeta**2
    bandwidth = wn * math.sqrt(a + math.sqrt(a**2 + 1)) / (2 * math.pi)
    crossover = math.sqrt((wn**4 * tau**2 + math.sqrt(wn**8 * tau**4 + 4 * wn**4)) / 2)
    assert model.bandwidth_hz(params) == pytest.approx(bandwidth, rel=0.01)
    assert model.crossover_hz(params) == pytest.approx(crossover / (2 * math.pi), rel=0.01)
    assert model.phase_margin_deg(params) == pytest.approx(math.degrees(math.atan(crossover * tau)), abs=0.5)


def test_half_period_delay_lowers_the_margin_by_its_phase():
    print("sampling delay against the same loop without it")
    plain = plan_loop(sampling_delay=False)
    delayed = plan_loop()
    crossover = model.crossover_hz(plain)
    assert model.crossover_hz(delayed) == pytest.approx(crossover, rel=1e-6)
    lost = 360 * crossover * T_REF / 2
    assert model.phase_margin_deg(plain) - model.phase_margin_deg(delayed) == pytest.approx(lost, abs=0.01)


def test_plan_loop_figures():
    # the plan's linear model: fc 1.08 MHz, bandwidth 1.71 MHz, 59 degrees with the delay
    print("third-order loop at the plan's values")
    params = plan_loop()
    assert model.crossover_hz(params) / 1e6 == pytest.approx(1.08, rel=0.02)
    assert model.bandwidth_hz(params) / 1e6 == pytest.approx(1.71, rel=0.02)
    assert model.phase_margin_deg(params) == pytest.approx(59, abs=1)


def test_larger_c3_loads_c2_and_costs_margin():
    print("C3 beyond C2/3")
    assert model.phase_margin_deg(plan_loop(c3=1.5e-12)) < model.phase_margin_deg(plan_loop()) - 3


# integrated jitter

def test_jitter_of_a_flat_spectrum_with_no_loop():
    # -120 dBc/Hz flat over 10 kHz to 62.5 MHz at 4 GHz is 0.4448 ps
    print("flat oscillator spectrum, loop gain negligible")
    params = plan_loop(kvco_hz_per_v=1e-6)
    spectrum = ([1e3, 1e9], [-120.0, -120.0])
    jitter = model.integrated_jitter_s(params, spectrum)
    assert jitter == pytest.approx(math.sqrt(2e-12 * (62.5e6 - 10e3)) / (2 * math.pi * 4e9), rel=1e-3)
    assert jitter * 1e12 == pytest.approx(0.4448, rel=1e-3)


def test_jitter_of_an_input_spectrum_is_low_passed_and_multiplied_by_n_squared():
    print("flat input spectrum through the closed loop")
    params = plan_loop()
    quiet = ([1e3, 1e9], [-250.0, -250.0])
    flat = ([1e3, 1e9], [-150.0, -150.0])
    jitter = model.integrated_jitter_s(params, quiet, [flat])

    # closed loop written out again from the element values
    frequency = np.logspace(4, math.log10(62.5e6), 20000)
    s = 2j * math.pi * frequency
    c3 = params.c3_total
    shunt = s * params.c2 + s * params.c1 / (1 + s * params.r1 * params.c1) + s * c3 / (1 + s * params.r3 * c3)
    gain = params.icp * params.kvco_hz_per_v / (32 * s * shunt * (1 + s * params.r3 * c3)) * np.exp(-s * T_REF / 2)
    density = 32**2 * 2e-15 * np.abs(gain / (1 + gain)) ** 2
    expected = math.sqrt(np.trapezoid(density, frequency)) / (2 * math.pi * 4e9)
    assert jitter == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize(
    "spectrum",
    [
        ([1e5, 1e9], [-120.0, -120.0]),
        ([1e3, 1e7], [-120.0, -120.0]),
        ([1e3, 1e9], [-120.0, float("nan")]),
        ([1e9, 1e3], [-120.0, -120.0]),
        ([1e3], [-120.0]),
    ],
    ids=["starts-late", "ends-early", "nan", "falling-offsets", "one-point"],
)
def test_jitter_refuses_a_bad_spectrum(spectrum):
    print("bad spectrum")
    with pytest.raises(ValueError):
        model.integrated_jitter_s(plan_loop(), spectrum)


# the pump's gain at rest in the linear part

def test_gain_at_rest_sets_the_linear_loop_in_place_of_the_dc_current():
    print("gain at rest of 400 uA against DC currents of 200 uA")
    rested = plan_loop(rest_gain=400e-6)
    doubled = plan_loop(icp_up=400e-6, icp_down=400e-6)
    assert rested.pump_gain == 400e-6 and rested.icp == pytest.approx(200e-6)
    assert plan_loop().pump_gain == pytest.approx(200e-6)
    assert model.bandwidth_hz(rested) == pytest.approx(model.bandwidth_hz(doubled), rel=1e-9)
    assert model.phase_margin_deg(rested) == pytest.approx(model.phase_margin_deg(doubled), rel=1e-9)
    assert model.crossover_hz(rested) == pytest.approx(model.crossover_hz(doubled), rel=1e-9)
    assert model.bandwidth_hz(rested) > 1.3 * model.bandwidth_hz(plan_loop())
    assert model.step_error(rested, 10e-12, 50) == pytest.approx(model.step_error(doubled, 10e-12, 50), abs=1e-18)
    frequency = np.logspace(4, 7, 20)
    assert np.abs(model.closed_loop(rested, frequency)) == pytest.approx(np.abs(model.closed_loop(doubled, frequency)))


def test_gain_at_rest_leaves_the_edge_by_edge_part_and_the_overlap_offset():
    print("edge-by-edge response and overlap offset with and without a gain at rest")
    plain = plan_loop(icp_up=205e-6, icp_down=195e-6, reset_pulse=250e-12)
    rested = plan_loop(icp_up=205e-6, icp_down=195e-6, reset_pulse=250e-12, rest_gain=400e-6)
    one = model.phase_step_response(plain, linear_table(), 10e-12, 100)
    other = model.phase_step_response(rested, linear_table(), 10e-12, 100)
    assert np.array_equal(one.phase_error, other.phase_error)
    assert model.reset_offset_s(rested) == model.reset_offset_s(plain)


@pytest.mark.parametrize("value", [0.0, -300e-6, float("nan"), float("inf")])
def test_gain_at_rest_must_be_above_zero(value):
    print(f"rest_gain = {value}")
    with pytest.raises(ValueError, match="rest_gain"):
        plan_loop(rest_gain=value)


# edge-by-edge part

def test_small_phase_step_settles_as_the_linear_model():
    print("edge-by-edge model against the sampled linear model, 10 ps step")
    params = plan_loop()
    response = model.phase_step_response(params, linear_table(), 10e-12, 300)
    linear = model.step_error(params, 10e-12, 300)
    assert response.phase_error[0] == pytest.approx(10e-12, rel=1e-3)
    assert np.max(np.abs(response.phase_error - linear)) < 0.01 * 10e-12
    settled = model.settle_time(response.time, response.phase_error, 1e-12)
    assert settled == pytest.approx(model.settle_time(response.time, linear, 1e-12), abs=2 * T_REF)
    assert 0.3e-6 < settled < 2e-6


def test_frequency_step_moves_vctrl_to_the_new_frequency():
    print("2 MHz frequency step on a falling tuning curve")
    table = linear_table()
    response = model.frequency_step_response(plan_loop(), table, 2e6, 500)
    assert response.vctrl[-1] == pytest.approx(table.control_for(4.002e9), abs=1e-3)
    assert table.control_for(4.002e9) < table.control_for(4.0e9)
    assert abs(response.phase_error[-1]) < 1e-12
    assert response.frequency[-1] == pytest.approx(4.002e9, rel=1e-6)


@pytest.mark.parametrize("up, down", [(210e-6, 190e-6), (190e-6, 210e-6)])
def test_unequal_pump_currents_give_the_static_error_of_zero_charge(up, down):
    # zero net charge: the leading side's pulse carries (up - down) times the reset pulse
    print(f"static error with {up * 1e6:.0f} uA up and {down * 1e6:.0f} uA down")
    reset = 200e-12
    params = plan_loop(icp_up=up, icp_down=down, reset_pulse=reset)
    response = model.simulate(params, linear_table(), 500)
    expected = (up - down) * reset / (down if up > down else up)
    assert np.mean(response.phase_error[-20:]) == pytest.approx(expected, abs=0.3e-12)


def test_rising_curve_with_a_direct_pump_settles():
    print("rising tuning curve, leading reference sources current")
    response = model.phase_step_response(plan_loop(), linear_table(kvco=75e6), 10e-12, 300)
    assert response.phase_error[-1] == pytest.approx(0, abs=0.1e-12)


@pytest.mark.parametrize("kvco, inverted", [(-75e6, False), (75e6, True)])
def test_reversed_pump_diverges(kvco, inverted):
    print("pump wired against the tuning curve")
    response = model.phase_step_response(plan_loop(), linear_table(kvco), 10e-12, 200, pump_inverted=inverted)
    assert np.max(np.abs(response.phase_error)) > 100 * 10e-12


def test_step_response_starts_at_the_step():
    print("first stepped edge carries the whole step")
    response = model.phase_step_response(plan_loop(), linear_table(), -50e-12, 5)
    assert response.phase_error[0] == pytest.approx(-50e-12, rel=1e-3)
    assert response.time[1] - response.time[0] == pytest.approx(T_REF, rel=1e-9)


def test_second_step_moves_the_reference_from_its_cycle():
    print("100 ps at cycle 3, then 10 ps more at cycle 40")
    params = plan_loop()
    edges = model.edges.reference_edges(params, 60, 100e-12, step_cycle=3, later_steps=[(40, 10e-12)])
    plain = T_REF * np.arange(60)
    assert np.array_equal(edges[:3], plain[:3])
    assert edges[3:40] == pytest.approx(plain[3:40] - 100e-12, abs=1e-18)
    assert edges[40:] == pytest.approx(plain[40:] - 110e-12, abs=1e-18)


def test_second_step_adds_its_size_to_the_error_at_its_cycle():
    print("the same run with and without 10 ps more at cycle 150, in both senses")
    params, table = plan_loop(), linear_table()
    one = model.simulate(params, table, 300, phase_step=100e-12, step_cycle=20)
    for size in (10e-12, -10e-12):
        two = model.simulate(params, table, 300, phase_step=100e-12, step_cycle=20, later_steps=[(150, size)])
        assert np.array_equal(two.phase_error[:150], one.phase_error[:150])
        assert two.phase_error[150] - one.phase_error[150] == pytest.approx(size, abs=1e-15)
        assert abs(two.phase_error[-1]) < 0.1 * abs(size)


@pytest.mark.parametrize(
    "steps",
    [[(10, float("nan"))], [(10, math.inf)], [(2, 10e-12)], [(10.5, 10e-12)], [(30, 1e-12), (20, 1e-12)],
     [(20, 1e-12), (20, 1e-12)], [(10,)], [10], [("x", 1e-12)]],
    ids=["nan", "inf", "before-the-step", "half-cycle", "falling", "repeated", "short-pair", "bare", "text"],
)
def test_second_steps_that_must_fail(steps):
    print(f"later steps {steps!r}")
    with pytest.raises(ValueError):
        model.simulate(plan_loop(), linear_table(), 50, phase_step=100e-12, step_cycle=5, later_steps=steps)


# edge-by-edge part: stepwise loop with offsets, leakage and enable timing

def grid(cycles, first=0.0):
    return first + T_REF * np.arange(cycles)


def test_open_loop_frequency_offset_gives_a_phase_ramp():
    print("loop open, 2 MHz offset: each feedback period short by N / f")
    table = linear_table()
    offset = 2e6
    loop = model.EdgeLoop(plan_loop(), table, grid(60), pump_on=math.inf, frequency_offset=lambda time: offset)
    loop.advance_cycles(60)
    loop.advance_feedback(60)
    response = loop.response(60)
    cycles = np.arange(60)
    expected = cycles * (32 / (4.0e9 + offset) - T_REF)
    assert np.allclose(response.phase_error, expected, rtol=0, atol=1e-16)
    assert response.phase_error[-1] == pytest.approx(-59 * T_REF * offset / (4.0e9 + offset), rel=1e-9)
    assert loop.vctrl == pytest.approx(table.control_for(4.0e9), abs=1e-11)


def test_open_loop_offset_table_ramps_the_frequency():
    print("loop open, offset rising 10 MHz a microsecond from a table")
    rate = 10e6 / 1e-6
    table = linear_table()
    loop = model.EdgeLoop(plan_loop(), table, grid(100), pump_on=math.inf, frequency_offset=([0.0, 2e-6], [0.0, 2e-6 * rate]))
    loop.advance_cycles(100)
    loop.advance_feedback(100)
    # f0 t + rate t^2 / 2 = 32 k oscillator cycles
    k = np.arange(100)
    expected = (-4.0e9 + np.sqrt(4.0e9**2 + 2 * rate * 32 * k)) / rate
    assert np.allclose(loop.feedback_times()[:100], expected, rtol=0, atol=1e-16)
    same = model.EdgeLoop(plan_loop(), table, grid(100), pump_on=math.inf, frequency_offset=lambda t: rate * max(t, 0.0))
    same.advance_cycles(100)
    same.advance_feedback(100)
    assert np.allclose(same.feedback_times()[:100], expected, rtol=0, atol=1e-16)


def test_leakage_gives_the_vctrl_droop_of_the_filter_charge():
    print("100 nA drawn from VCTRL for 20 us, pump off")
    params = plan_loop()
    leak = 100e-9
    loop = model.EdgeLoop(params, linear_table(), grid(3000), pump_on=math.inf, leakage=leak)
    start = loop.vctrl
    loop.advance_to(20e-6)
    elapsed = loop.time - loop.start
    c1, c2, c3 = params.c1, params.c2, params.c3_total
    total = c1 + c2 + c3
    charge = c1 * loop.voltages[0] + c2 * loop.voltages[1] + c3 * loop.voltages[2]
    assert charge == pytest.approx(total * start - leak * elapsed, rel=1e-12)

    # in the steady ramp each resistor carries the current of the capacitors behind it
    across_r3 = params.r3 * leak * (1 - c3 / total)
    across_r1 = params.r1 * leak * c1 / total
    expected = start - leak * elapsed / total - (c1 * (across_r1 + across_r3) + c2 * across_r3) / total
    assert loop.vctrl == pytest.approx(expected, abs=1e-9)
    assert start - loop.vctrl == pytest.approx(0.0591, abs=0.0005)


def stepwise_case():
    params = plan_loop(icp_up=205e-6, icp_down=195e-6, reset_pulse=250e-12)
    references = grid(400, 20e-9) - np.where(grid(400) >= 1e-6, 100e-12, 0.0)
    return model.EdgeLoop(
        params,
        linear_table(),
        references,
        start=0.0,
        first_feedback=20.64e-9,
        pfd_release=16e-9,
        pump_on=5e-9,
        frequency_offset=([0.0, 1e-6, 2e-6], [0.0, 1e6, -0.5e6]),
        leakage=2e-9,
    )


def test_stepping_in_pieces_equals_one_long_run():
    print("one run of 400 cycles against pieces of cycles and of time")
    whole = stepwise_case()
    whole.advance_cycles(400)
    pieces = stepwise_case()
    pieces.advance_cycles(1)
    pieces.advance_to(0.1e-6)
    pieces.advance_to(0.1e-6)
    pieces.advance_cycles(37)
    pieces.advance_to(1.0e-6 + 3.1e-9)
    pieces.advance_cycles(400 - pieces.reference_index)
    assert pieces.time == whole.time
    assert np.array_equal(pieces.voltages, whole.voltages)
    assert np.array_equal(pieces.feedback_times(), whole.feedback_times())
    first, second = whole.response(), pieces.response()
    assert np.array_equal(first.phase_error, second.phase_error)
    assert np.array_equal(first.vctrl, second.vctrl)


def test_pump_acts_from_its_enable_and_the_pfd_from_its_release():
    print("reference leading by 200 ps; PFD released at 40 ns, pump at 80 ns")
    table = linear_table()
    params = plan_loop()
    references = grid(40) - 200e-12
    held = model.EdgeLoop(params, table, references, pfd_release=40e-9, pump_on=80e-9)
    held.advance_to(79.9e-9)
    assert held.vctrl == pytest.approx(table.control_for(4.0e9), abs=1e-11)
    assert held.up and not held.down

    # the first pulse after the enable moves VCTRL the way that speeds a falling-curve oscillator up
    held.advance_to(82e-9)
    assert held.vctrl < table.control_for(4.0e9)
    free = model.EdgeLoop(params, table, references, pump_on=80e-9)
    free.advance_to(82e-9)
    assert free.vctrl == pytest.approx(held.vctrl, abs=1e-11)

    # feedback edges come at the first edge's time and every 32 cycles after it
    late = model.EdgeLoop(params, table, grid(10), first_feedback=3.3e-9, pump_on=math.inf)
    late.advance_cycles(10)
    assert late.feedback_times()[0] == 3.3e-9
    assert np.allclose(np.diff(late.feedback_times()), T_REF, rtol=1e-9)


def test_controls_set_between_advances_equal_the_same_timing_given_at_the_start():
    print("pump enable, PFD release and divider start set while stepping")
    table = linear_table()
    references = grid(60) - 150e-12
    given = model.EdgeLoop(plan_loop(), table, references, first_feedback=40e-9, pfd_release=36e-9, pump_on=20e-9)
    given.advance_cycles(60)
    driven = model.EdgeLoop(plan_loop(), table, references, first_feedback=math.inf, pfd_release=math.inf, pump_on=math.inf)
    driven.advance_to(19e-9)
    driven.enable_pump(20e-9)
    driven.release_pfd(36e-9)
    driven.start_divider(40e-9)
    driven.advance_cycles(60 - driven.reference_index)
    assert np.array_equal(driven.feedback_times(), given.feedback_times())
    assert np.array_equal(driven.voltages, given.voltages)
    with pytest.raises(ValueError):
        driven.start_divider(600e-9)
    with pytest.raises(ValueError):
        driven.enable_pump(1e-9)

    # a band change moves the frequency at once
    faster = model.TuningTable(table.vctrl, table.frequency + 25e6)
    driven.set_table(faster)
    assert driven.frequency(driven.time, driven.voltages) == pytest.approx(float(table(driven.vctrl)) + 25e6)


@pytest.mark.parametrize(
    "option, value",
    [
        ("leakage", -1e-9),
        ("leakage", float("nan")),
        ("frequency_offset", ([0.0], [1e6])),
        ("frequency_offset", ([0.0, 2e-6, 1e-6], [0.0, 1e6, 2e6])),
        ("frequency_offset", ([0.0, 1e-6], [0.0, float("nan")])),
        ("frequency_offset", ([0.0, 1e-6], [0.0])),
        ("frequency_offset", "fast"),
        ("reference", [0.0, 8e-9, 8e-9]),
        ("reference", []),
        ("first_feedback", -1e-6),
    ],
    ids=["negative-leak", "nan-leak", "short-table", "unordered-table", "nan-table", "uneven-table",
         "not-a-table", "repeated-edge", "no-edge", "feedback-before-start"],
)
def test_edge_loop_refuses_bad_input(option, value):
    print(f"edge-by-edge model with {option} = {value!r}")
    options = {"reference": grid(10)}
    options[option] = value
    reference = options.pop("reference")
    with pytest.raises(ValueError):
        model.EdgeLoop(plan_loop(), linear_table(), reference, **options)


def test_edge_loop_refuses_a_nan_offset_and_a_pump_of_the_wrong_sign():
    print("offset that turns NaN at 50 ns; a pump current below zero")
    loop = model.EdgeLoop(plan_loop(), linear_table(), grid(20), frequency_offset=lambda t: math.nan if t > 50e-9 else 0.0)
    with pytest.raises(ValueError, match="not a finite number"):
        loop.advance_cycles(20)
    with pytest.raises(ValueError, match="above zero"):
        plan_loop(icp_down=-200e-6)
    loop = model.EdgeLoop(plan_loop(), linear_table(), grid(20))
    with pytest.raises(ValueError):
        loop.advance_to(-1e-6)


# bad inputs

@pytest.mark.parametrize("name", ["icp_up", "icp_down"])
@pytest.mark.parametrize("value", [0.0, -200e-6, float("nan")])
def test_pump_current_must_be_above_zero(name, value):
    print(f"{name} = {value}")
    with pytest.raises(ValueError):
        plan_loop(**{name: value})


@pytest.mark.parametrize(
    "vctrl, frequency",
    [
        (None, None),
        ([0.9], [4.0e9]),
        ([0.4, 0.9, 0.9], [4.04e9, 4.0e9, 3.97e9]),
        ([0.4, 1.4, 0.9], [4.04e9, 3.97e9, 4.0e9]),
        ([0.4, 0.9, 1.4], [4.04e9, 4.05e9, 3.97e9]),
        ([0.4, 0.9, 1.4], [4.04e9, float("nan"), 3.97e9]),
        ([0.4, 0.9], [4.04e9, 4.0e9, 3.97e9]),
    ],
    ids=["missing", "one-point", "repeated-level", "unordered-levels", "bent", "nan", "uneven"],
)
def test_tuning_table_refuses_bad_input(vctrl, frequency):
    print("bad tuning table")
    with pytest.raises(ValueError):
        model.TuningTable(vctrl, frequency)


@pytest.mark.parametrize("name", ["model_tuning_short.csv", "model_tuning_bent.csv", "model_tuning_garbled.csv", "absent.csv"])
def test_tuning_table_files_that_must_fail(name):
    print(f"tuning table {name}")
    with pytest.raises(ValueError):
        model.TuningTable.from_csv(CASES / name)


def test_tuning_table_file_reads():
    print("tuning table from its file")
    table = model.TuningTable.from_csv(CASES / "model_tuning_falling.csv")
    assert table.falling
    assert table.control_for(4.0e9) == pytest.approx(0.9)
    assert table.slopes()[0] == pytest.approx(-84e6)
    assert table.gain(1.3) == pytest.approx(-64e6)


def test_simulation_refuses_a_missing_table():
    print("no tuning table")
    with pytest.raises(ValueError):
        model.phase_step_response(plan_loop(), None, 10e-12, 10)


def bench_values():
    pump = {"icp_up_ua": 201.0, "icp_dn_ua": 199.0}
    lock = {"kvco_hz_per_v": -75e6, "vctrl_port_f": 0.25e-12}
    filter_values = {"r1": 15e3, "c1": 33e-12, "c2": 1.6e-12, "r3": 8e3, "c3": 0.25e-12}
    return pump, lock, filter_values


def test_parameters_from_benches():
    print("parameters from bench figures")
    params = model.parameters_from_benches(*bench_values())
    assert params.icp_up == pytest.approx(201e-6)
    assert params.icp_down == pytest.approx(199e-6)
    assert params.kvco_hz_per_v == pytest.approx(75e6)
    assert params.c3_total == pytest.approx(0.5e-12)


@pytest.mark.parametrize("part, key", [(0, "icp_up_ua"), (0, "icp_dn_ua"), (1, "kvco_hz_per_v"), (1, "vctrl_port_f"), (2, "c2"), (2, "r3")])
@pytest.mark.parametrize("value", [float("nan"), None])
def test_parameters_refuse_a_nan_or_missing_fit(part, key, value):
    print(f"{key} = {value}")
    values = bench_values()
    if value is None:
        del values[part][key]
    else:
        values[part][key] = value
    with pytest.raises(ValueError):
        model.parameters_from_benches(*values)


# agreement with the transistors

def test_model_error_known_answer_in_both_signs():
    print("model error: 10 ps apart at one cycle of a 100 ps step")
    step = 100e-12
    model_errors = step * np.exp(-np.arange(300) / 60)
    times = 5e-9 + T_REF * np.arange(300)
    for bump in (10e-12, -10e-12):
        transistor = model_errors.copy()
        transistor[40] += bump
        transistor[41] += bump / 2
        assert model.model_error_pct(times, transistor, model_errors, step) == pytest.approx(10.0, rel=1e-9)


def test_model_error_aligns_by_reference_cycle():
    # the transistor run lost cycles 3 and 4, and its edges jitter by a few ps
    print("model error with missing transistor cycles")
    step = 100e-12
    model_errors = step * (1 - np.arange(50) / 100)
    cycles = np.delete(np.arange(50), [3, 4])
    times = 2e-9 + T_REF * cycles + 3e-12 * np.sin(cycles)
    transistor = model_errors[cycles].copy()
    transistor[-1] += 5e-12
    assert model.model_error_pct(times, transistor, model_errors, step) == pytest.approx(5.0, rel=1e-9)
    shifted = model.model_error_pct(times, transistor, np.append(model_errors[1:], 0.5 * step), step)
    assert shifted > 0.9


@pytest.mark.parametrize(
    "case",
    ["short-model", "off-grid", "nan", "zero-step", "uneven", "falling-times", "missing"],
)
def test_model_error_refuses_bad_input(case):
    print(f"model error, {case}")
    step = 100e-12
    times = T_REF * np.arange(20)
    transistor = np.full(20, 50e-12)
    model_errors = np.full(20, 50e-12)
    if case == "short-model":
        model_errors = model_errors[:10]
    elif case == "off-grid":
        times = times.copy()
        times[5] += 0.4 * T_REF
    elif case == "nan":
        transistor = transistor.copy()
        transistor[3] = float("nan")
    elif case == "zero-step":
        step = 0.0
    elif case == "uneven":
        transistor = transistor[:15]
    elif case == "falling-times":
        times = times[::-1]
    elif case == "missing":
        model_errors = None
    with pytest.raises(ValueError):
        model.model_error_pct(times, transistor, model_errors, step)


# worst cases

@pytest.mark.parametrize("values, worst", [([1.1e6, 2.1e6], 2.1e6), ([2.1e6, 1.1e6], 2.1e6), ([1.02e6, 2.0e6], 1.02e6), ([2.0e6, 1.02e6], 1.02e6), ([2.0e6, 0.9e6], 0.9e6)])
def test_worst_bandwidth_has_the_least_room(values, worst):
    print(f"worst of {values}")
    assert model.worst_in_window(values, 1.0e6, 2.2e6) == worst


@pytest.mark.parametrize("values", [[58.0, 52.0, 61.0], [61.0, 52.0, 58.0]])
def test_worst_margin_is_the_lowest(values):
    print(f"worst of {values}")
    assert model.worst_low(values) == 52.0


def test_worst_refuses_nan():
    print("worst of a NaN")
    with pytest.raises(ValueError):
        model.worst_low([55.0, float("nan")])
    with pytest.raises(ValueError):
        model.worst_in_window([1.5e6, float("nan")], 1.0e6, 2.2e6)


def test_settle_time_refuses_an_unsettled_response():
    print("settle time of a response still outside its band")
    with pytest.raises(ValueError):
        model.settle_time(np.arange(5.0), [5, 4, 3, 2, 1], 0.5)


# model bench measurements

def admittances(r1, c1, c2, r3, c3, low=bench.LOW_HZ, mid=bench.MID_HZ):
    values = {}
    for tag, frequency in (("low", low), ("mid", mid)):
        s = 2j * math.pi * frequency
        shunt = s * c2 + s * c1 / (1 + s * r1 * c1)
        values[f"{tag}11"] = shunt + 1 / r3
        values[f"{tag}21"] = -1 / r3 + 0j
        values[f"{tag}22"] = 1 / r3 + s * c3
    del values["low22"]
    return values


@pytest.mark.parametrize("r1, c1, c2", [(15e3, 33e-12, 1.6e-12), (12e3, 3.0e-12, 30e-12)])
def test_filter_fit_recovers_the_elements(r1, c1, c2):
    print(f"filter fit, C1 {c1 * 1e12:g} pF and C2 {c2 * 1e12:g} pF")
    fitted = bench.filter_values(admittances(r1, c1, c2, 8e3, 0.26e-12))
    expected = {"r1": r1, "c1": c1, "c2": c2, "r3": 8e3, "c3": 0.26e-12}
    for name, value in expected.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name


def test_filter_fit_of_a_run_log():
    # one tt run of the filter cell (R1 15 kOhm, C1 33 pF, C2 1.6 pF, R3 8 kOhm, 0.25 pF and a 10 fF wire)
    print("filter fit from a logged AC run")
    fitted = bench.filter_values(bench.read_admittances((CASES / "model_filter_ac.txt").read_text()))
    assert fitted["r1"] == pytest.approx(15e3, rel=0.01)
    assert fitted["c1"] == pytest.approx(33e-12, rel=0.01)
    assert fitted["c2"] == pytest.approx(1.6e-12, rel=0.02)
    assert fitted["r3"] == pytest.approx(8e3, rel=0.01)
    assert fitted["c3"] == pytest.approx(0.26e-12, rel=0.03)


@pytest.mark.parametrize("name", ["model_filter_ac_short.txt", "model_filter_ac_garbled.txt"])
def test_filter_logs_that_must_fail(name):
    print(f"filter log {name}")
    with pytest.raises(spice.SimulationError):
        bench.read_admittances((CASES / name).read_text())


def test_filter_fit_refuses_a_missing_r3():
    print("filter fit with no transfer conductance")
    values = admittances(15e3, 33e-12, 1.6e-12, 8e3, 0.26e-12)
    values["mid21"] = 0j
    with pytest.raises(ValueError):
        bench.filter_values(values)


def test_bandwidth_window_from_the_limits():
    print("bandwidth window")
    assert bench.bandwidth_window(CASES / "model_limits.toml") == (1.0e6, 2.2e6)
    with pytest.raises(ValueError):
        bench.bandwidth_window(CASES / "model_limits_no_bandwidth.toml")
    with pytest.raises(OSError):
        bench.bandwidth_window(CASES / "absent.toml")


def test_lock_points_cover_every_segment():
    print("lock points of a bent curve")
    lock = {"curve_vctrl": [0.4, 0.65, 0.9, 1.15, 1.4], "curve_hz": [4.040e9, 4.019e9, 4.000e9, 3.982e9, 3.966e9]}
    points = bench.lock_points(lock)
    assert [v for v, _ in points] == pytest.approx([0.525, 0.775, 1.025, 1.275])
    assert [k for _, k in points] == pytest.approx([84e6, 76e6, 72e6, 64e6])


def test_sweep_takes_each_lock_points_gain():
    print("bandwidth rises with KVCO")
    rows = bench.sweep(plan_loop(), [(0.5, 36e6), (1.2, 107e6)])
    assert rows[0]["bandwidth"] < rows[1]["bandwidth"]
    assert rows[1]["bandwidth"] / 1e6 > 2.0
    assert rows[0]["kvco"] == 36e6
