"""Tests of the loop bench's own measurements."""

import dataclasses
import math

import numpy as np
import pytest

import model
from hilpll import measure
from hilpll.bench import loop


def decaying(tau=0.4e-6, final=4e-12, step=100e-12, cycles=400):
    times = 1e-6 + loop.T_REF * np.arange(cycles)
    return times, final + step * np.exp(-(times - times[0]) / tau)


def test_settle_time_known_answer():
    print("settling of an exponential into a 5 ps band")
    times, errors = decaying()
    expected = 0.4e-6 * math.log(100 / 2.5)
    found = loop.settle_time(times, errors, times[0])
    assert found == pytest.approx(expected, abs=loop.T_REF)


def test_settle_time_never_settles():
    times, errors = decaying()
    errors[-3] += 20e-12
    assert loop.settle_time(times, errors, times[0]) == pytest.approx(times[-2] - times[0])
    errors[-1] += 40e-12
    assert math.isinf(loop.settle_time(times, errors, times[0]))


def test_paired_sign_and_times():
    ref = 1e-6 + loop.T_REF * np.arange(5)
    fb = ref + 30e-12
    times, errors = loop.paired(ref, fb)
    assert np.allclose(errors, 30e-12)
    assert np.allclose(times, ref)
    times, errors = loop.paired(ref, ref - 30e-12)
    assert np.allclose(errors, -30e-12)


def test_release_error_takes_the_first_feedback_edge():
    print("first feedback edge 0.9 ns after the releasing reference edge at the PFD")
    release_edge = 130e-9
    ref = release_edge + 85e-12 + loop.T_REF * np.arange(-3, 4)
    fb = release_edge + 985e-12 + loop.T_REF * np.arange(4)
    assert loop.release_error(ref, fb, release_edge) == pytest.approx(0.9e-9, abs=1e-18)
    early = release_edge - 40e-12 + loop.T_REF * np.arange(-3, 4)
    assert loop.release_error(early, fb, release_edge) == pytest.approx(1.025e-9, abs=1e-18)
    with pytest.raises(SystemExit):
        loop.release_error(ref, fb[fb < release_edge], release_edge)
    with pytest.raises(SystemExit):
        loop.release_error(ref[ref < release_edge - loop.T_REF], fb, release_edge)


def test_paired_refuses_empty():
    with pytest.raises(ValueError):
        loop.paired(np.array([]), np.array([1e-6]))


def test_locked_reference_follows_feedback_after_the_release():
    print("reference on its grid to the releasing edge, then on the feedback edges, then stepped")
    timing = loop.settle_timing(0.2e-6, 0.1e-6)
    fb = timing.release_edge + 0.64e-9 + loop.T_REF * np.arange(50)
    edges, stepped, second = loop.locked_reference(timing, fb, 0.2e-9, loop.PHASE_STEP)
    assert math.isinf(second)
    assert np.array_equal(edges[edges <= timing.release_edge], timing.grid[timing.grid <= timing.release_edge])
    after = edges[edges > timing.release_edge]
    assert after[0] == pytest.approx(fb[1] - 0.2e-9, abs=1e-18)
    assert stepped == pytest.approx(fb[25] - 0.2e-9 - loop.PHASE_STEP, abs=1e-18)
    lead = fb[1 : after.size + 1] - 0.2e-9 - after
    assert np.allclose(lead[after < stepped], 0.0, atol=1e-18)
    assert np.allclose(lead[after >= stepped], loop.PHASE_STEP, atol=1e-18)
    assert np.all(np.diff(edges) > 0)
    with pytest.raises(SystemExit):
        loop.locked_reference(timing, fb + 5e-9, 0.2e-9, loop.PHASE_STEP)


def test_locked_reference_skips_a_late_first_feedback_edge():
    print("first feedback edge 165 ps late, the rest on their grid")
    timing = loop.settle_timing(0.2e-6, 0.1e-6)
    fb = timing.release_edge + 0.5e-9 + loop.T_REF * np.arange(4)
    fb[0] += 165e-12
    for anchor in (-1, 1):
        edges, *_ = loop.locked_reference(timing, fb, 0.0, loop.PHASE_STEP, anchor)
        after = edges[edges > timing.release_edge]
        assert after[:2] == pytest.approx(fb[1:3], abs=1e-18)
    edges, *_ = loop.locked_reference(timing, fb, 0.0, loop.PHASE_STEP, anchor=0)
    assert edges[edges > timing.release_edge][0] == pytest.approx(fb[1] + 165e-12, abs=1e-18)
    with pytest.raises(SystemExit):
        loop.locked_reference(timing, fb[:1], 0.0, loop.PHASE_STEP)


def test_locked_response_takes_the_error_before_the_step():
    print("response from a locked error of -30 ps")
    times = 1e-6 + loop.T_REF * np.arange(40)
    errors = np.full(40, -30e-12)
    errors[20:] += 100e-12 * 0.9 ** np.arange(20)
    errors[:10] = 500e-12
    after, response, locked = loop.locked_response(times, errors, times[20])
    assert locked == pytest.approx(-30e-12)
    assert after[0] == times[20]
    assert response[0] == pytest.approx(100e-12)
    assert response[5] == pytest.approx(100e-12 * 0.9**5)
    with pytest.raises(SystemExit):
        loop.locked_response(times, errors, times[5])


def model_loop(kvco=-83e6):
    control = np.array([0.4, 0.65, 0.9, 1.15, 1.4])
    table = model.TuningTable(control, 4.0e9 + kvco * (control - 0.9))
    params = model.LoopParameters(
        icp_up=197e-6, icp_down=197e-6, r1=15e3, c1=33e-12, c2=1.6e-12, r3=8e3, c3=0.25e-12,
        varactor_port=0.25e-12, kvco_hz_per_v=abs(kvco),
    )
    return params, table


@pytest.mark.parametrize("kvco, first", [(-83e6, 640e-12), (-49e6, 640e-12), (-102e6, 250e-12)])
def test_settling_sequence_on_the_model_agrees_with_the_model(kvco, first):
    print(f"the settling run's sequence with the model in place of the transistors, {kvco / 1e6:.0f} MHz/V")
    params, table = model_loop(kvco)
    run = loop.model_runner(params, table, first)
    times, errors, step_edge, fb, first_error, *_ = loop.settling_sequence(run, loop.settle_timing())
    assert first_error == pytest.approx(first, abs=1e-15)
    agreement, locked = loop.model_agreement(params, table, times, errors, step_edge)
    print(f"agreement {agreement:.3f} %, locked error {locked * 1e12:.3f} ps")
    assert agreement < 2
    assert abs(locked) < 2e-12
    assert measure.phase_wander_pp(errors, loop.LAST_CYCLES) < 5e-12


def test_settling_sequence_on_the_model_takes_a_delayed_reference_and_an_early_first_edge():
    print("the reference 1.3 ns late at the PFD, as through the matched path, and the first edge 1.06 ns before it")
    params, table = model_loop()
    run = loop.model_runner(params, table, -1.06e-9, 1.3e-9)
    times, errors, step_edge, fb, first_error, *_ = loop.settling_sequence(run, loop.settle_timing())
    assert first_error == pytest.approx(-1.06e-9, abs=1e-15)
    assert times[0] - loop.settle_timing().release_edge == pytest.approx(1.3e-9, abs=1e-15)
    agreement, _ = loop.model_agreement(params, table, times, errors, step_edge)
    print(f"agreement {agreement:.3f} % (2.38 % when written: the first edge's kick still moves the run at the step)")
    assert agreement < 5
    with pytest.raises(SystemExit, match="after the releasing edge"):
        loop.settling_sequence(loop.model_runner(params, table, -1.06e-9), loop.settle_timing())


class FreeDivider:
    """The settling deck's divider in outline, with no loop: a free-running 250 MHz clock into a TSPC stage.

    The release comes RETIME after the releasing source edge. Released while its clock is high the
    stage rises at once, else on the next rising clock edge, and then on every second one, LATENCY
    later. The reference reaches the PFD REF_DELAY after its source edge. delay_divider moves the clock
    by MOVES times what it is asked.
    """

    def __init__(self, clock_edge, moves=1.0, ref_delay=1.2e-9, latency=0.15e-9, retime=0.05e-9):
        self.clock_edge, self.moves = clock_edge, moves
        self.ref_delay, self.latency, self.retime = ref_delay, latency, retime

    def delay_divider(self, seconds):
        self.clock_edge += self.moves * seconds

    def __call__(self, reference, release, pump_on, stop):
        reference = np.asarray(reference, dtype=float)
        released = reference[reference > release][0] + self.retime
        clock = self.clock_edge + loop.DIVIDED_PERIOD * np.arange(-200, 1000)
        clock = clock[(clock > 0) & (clock < stop)]
        later = clock[clock > released]
        if released - clock[clock <= released][-1] < loop.DIVIDED_PERIOD / 2:
            rises = np.concatenate([[released], later[1::2]])
        else:
            rises = later[0::2]
        return reference + self.ref_delay, rises + self.latency


@pytest.mark.parametrize("clock_edge, target", [(1.0e-9, -93e-12), (3.5e-9, -93e-12), (0.2e-9, 93e-12), (2.9e-9, 6e-12)])
def test_settling_sequence_moves_its_divider_to_the_circuits_release(clock_edge, target):
    print(f"free-running clock edge at {clock_edge * 1e9:.1f} ns, the first feedback edge moved to {target * 1e12:+.0f} ps")
    runner = FreeDivider(clock_edge)
    times, errors, step_edge, fb, first_error, *_ = loop.settling_sequence(runner, loop.settle_timing(), release_target=target)
    assert first_error == pytest.approx(target, abs=1e-15)
    # the later reference edges follow the feedback edges, and the step moves them by 100 ps
    assert np.allclose(errors[1:10], 0.0, atol=1e-15)
    assert errors[times >= step_edge - 1e-12][0] == pytest.approx(loop.PHASE_STEP, abs=1e-15)


def test_settling_sequence_stops_when_its_divider_misses_the_release():
    print("a divider that moves half as far as asked, and a target before the divider's release, stop the bench")
    with pytest.raises(SystemExit, match="against the target"):
        loop.settling_sequence(FreeDivider(1.0e-9, moves=0.5), loop.settle_timing(), release_target=-93e-12)
    with pytest.raises(SystemExit):
        loop.settling_sequence(FreeDivider(1.0e-9), loop.settle_timing(), release_target=-1.3e-9)


def test_delayed_phase_moves_the_edges_later():
    print("starting phase for edges 1 ns later, 1 ns earlier and a whole period later, from 90 degrees")
    period = loop.DIVIDED_PERIOD
    assert period == pytest.approx(4e-9, rel=1e-12)
    # ngspice's d_osc at 250 MHz rose first at 1.0 ns from 90 degrees and at 2.0 ns from 0
    assert loop.delayed_phase(90.0, 1e-9) == pytest.approx(0.0, abs=1e-9)
    assert loop.delayed_phase(90.0, -1e-9) == pytest.approx(180.0, abs=1e-9)
    assert loop.delayed_phase(90.0, 3e-9) == pytest.approx(180.0, abs=1e-9)
    assert loop.delayed_phase(90.0, period) == pytest.approx(90.0, abs=1e-9)


def test_known_error_edges_lag_then_lead():
    print("reference edges 250 ps early for six edges after the release, then 250 ps late")
    grid = 2e-9 + loop.T_REF * np.arange(30)
    moved = loop.known_error_edges(grid, 16)
    shift = moved - grid
    assert np.all(shift[:17] == 0.0)
    assert np.allclose(shift[17:23], -250e-12, atol=1e-18)
    assert np.allclose(shift[23:], 250e-12, atol=1e-18)
    assert np.all(np.diff(moved) > 0)


def test_judged_signs_against_the_offset_and_a_reversed_pump():
    print("whole transistor cycles lagging then leading, judged from a pump offset of +30 ps")
    offset = 30e-12
    errors = np.array([280e-12, 270e-12, 255e-12, -240e-12, -230e-12, -220e-12])
    times = 150e-9 + loop.T_REF * np.arange(errors.size)
    # a falling tuning curve: the right correction lowers the charge when feedback lags beyond the offset
    levels = np.concatenate([[1e-12], 1e-12 - np.cumsum(errors[:-1] - offset) * 1e-4])
    check = {"times": times, "errors": errors, "levels": levels}
    assert loop.judged_signs(check, -1, offset).tolist() == [1.0] * 5
    assert measure.correction_sign(loop.judged_signs({**check, "levels": 2e-12 - levels}, -1, offset)) == -1
    with pytest.raises(SystemExit, match="quiet window"):
        loop.judged_signs({**check, "errors": errors - 300e-12}, -1, offset)


def test_settling_sequence_sees_a_wrong_pump_current():
    print("the model in place of the transistors with 30 % more pump current than the model compared")
    params, table = model_loop()
    stronger = dataclasses.replace(params, icp_up=1.3 * params.icp_up, icp_down=1.3 * params.icp_down)
    run = loop.model_runner(stronger, table, 640e-12)
    times, errors, step_edge, *_ = loop.settling_sequence(run, loop.settle_timing())
    agreement, _ = loop.model_agreement(params, table, times, errors, step_edge)
    assert agreement > 5


def test_clock_points_refuse_crowded_edges():
    with pytest.raises(ValueError):
        loop.clock_points([1e-9, 1.05e-9], 1.8, 20e-9)


def test_fitted_curve_moves_to_the_band_nearest_the_target():
    print("fitting the behavioural oscillator to a swing ratio")
    lock = {
        "curve_vctrl": [0.4, 0.65, 0.9, 1.15, 1.4],
        "curve_hz": [3.96e9, 3.98e9, 4.0e9, 4.02e9, 4.04e9],
        "centre_hz": {band: 4.0e9 + 25e6 * (15 - band) for band in range(32)},
    }
    band, ratio, (control, frequency) = loop.fitted_curve(lock, 0.9, 3.86e9)
    assert ratio == pytest.approx(0.965)
    assert band == 9
    assert np.interp(0.9, control, frequency) == pytest.approx(0.965 * (4.0e9 + 6 * 25e6))
    band, ratio, _ = loop.fitted_curve(lock, 0.9, 4.0e9)
    assert (band, ratio) == (15, 1.0)


def test_preset_for_a_falling_curve():
    control = np.array([0.4, 0.9, 1.4])
    falling = np.array([4.05e9, 4.0e9, 3.95e9])
    assert loop.preset_for((control, falling), 4.02e9) == pytest.approx(0.7)
    assert loop.preset_for((control, falling[::-1]), 4.02e9) == pytest.approx(1.1)


def test_correction_step_stops_at_a_quarter_period():
    # VCTRL falls 10 mV a cycle; the error passes a quarter period (2 ns) in the fourth cycle, where
    # VCTRL is made to jump up as it would after a cycle slip, so the first and third cycles count
    period = loop.T_REF
    time = np.linspace(0, 12 * period, 12001)
    vctrl = 0.9 - 0.01 * time / period
    vctrl[time > 3 * period] += 0.5
    errors = np.array([1.0, 1.4, 1.8, 2.2, 2.6, 3.0]) * 1e-9
    step = loop.correction_step(time, vctrl, 0.0, errors)
    assert step == pytest.approx(-0.02, abs=1e-6)
    # an error that shrinks keeps every cycle
    shrinking = np.array([1.9, 1.5, 1.1, 0.7, 0.3, -0.1]) * 1e-9
    step = loop.correction_step(time, 0.9 + 0.01 * time / period, 0.0, shrinking)
    assert step == pytest.approx(0.05, abs=1e-6)


def test_correction_step_refuses_a_slip_in_the_first_cycle():
    time = np.linspace(0, 4 * loop.T_REF, 401)
    with pytest.raises(SystemExit):
        loop.correction_step(time, np.ones(time.size), 0.0, np.array([1e-9, 2.5e-9]))


def test_fitted_curve_refuses_a_band_at_the_edge_of_the_measured_set():
    lock = {
        "curve_vctrl": [0.4, 0.9, 1.4],
        "curve_hz": [4.02e9, 4.0e9, 3.98e9],
        "centre_hz": {band: 4.0e9 + 25e6 * (15 - band) for band in range(13, 18)},
    }
    assert loop.fitted_curve(lock, 0.9, 4.0e9)[0] == 15
    assert loop.fitted_curve(lock, 0.9, 4.0e9 * 1.005)[0] == 16
    with pytest.raises(SystemExit):
        loop.fitted_curve(lock, 0.9, 4.0e9 * 1.03)
    with pytest.raises(SystemExit):
        loop.fitted_curve({**lock, "centre_hz": {}}, 0.9, 4.0e9)


def test_start_lines_skip_the_nodes_the_run_sets():
    state = {"xtop.xbias.vref": 1.0, "xtop.vctrl_low": 0.0, "xtop.tank_p": 0.5, "xtop.x1#dbody": 0.2,
             "xtop.fb_250m": 0.0}
    text = loop.start_lines(state, "a test", loop.SET_BY_RUN)
    assert ".ic v(xtop.xbias.vref)=1.000000" in text
    assert ".ic v(xtop.fb_250m)=0.000000" in text
    assert ".nodeset v(xtop.vctrl_low)=0.000000" in text
    held = loop.start_lines({**state, "xtop.xtrim.reference": 1.0, "xtop.vtrim": 0.85},
                            "a test", loop.SET_BY_RUN)
    assert ".ic v(xtop.xtrim.reference)=1.000000" in held and ".ic v(xtop.vtrim)=0.850000" in held
    assert "tank_p" not in text and "#" not in text
    with pytest.raises(SystemExit):
        loop.start_lines({"xtop.tank_p": 0.5, "xtop.vref": 1.0}, "a test", loop.SET_BY_RUN)


def test_locked_curve_scales_to_the_in_situ_tank():
    print("locked band's curve scaled so the preset gives the whole IP's tank frequency")
    lock = {"curve_vctrl": [0.4, 0.9, 1.4], "curve_hz": [4.04e9, 4.00e9, 3.96e9]}
    control, frequency = loop.locked_curve(lock, 0.9, 3.996e9)
    assert np.interp(0.9, control, frequency) == pytest.approx(3.996e9, rel=1e-12)
    assert frequency[0] > frequency[-1]
    assert frequency[0] == pytest.approx(4.04e9 * 0.999, rel=1e-12)
    control, frequency = loop.locked_curve(lock, 0.4, 4.08e9)
    assert frequency[1] == pytest.approx(4.00e9 * 4.08 / 4.04, rel=1e-12)


def test_cpu_ledger_adds_a_part_each_call():
    print("CPU ledger of two calls of one part")
    ledger = {}
    assert loop.timed(ledger, "sum", sum, range(200000)) == sum(range(200000))
    first = ledger["sum"]
    loop.timed(ledger, "sum", sum, range(200000))
    assert ledger["sum"] >= first >= 0
    assert list(ledger) == ["sum"]


def test_full_path_on_the_model_agrees_with_the_model(monkeypatch, tmp_path, capsys):
    print("the full path's sequence with the model in place of the whole transistor runs")
    params, table = model_loop()

    def check(ctx, band, vctrl, state, capacitors, cycles=loop.CHECK_CYCLES, name="transistor", reference=None):
        grid = loop.FIRST_EDGE + loop.T_REF * np.arange(loop.WARM_EDGE + cycles + 4)
        release_edge = grid[loop.WARM_EDGE]
        if reference is not None:
            grid = np.concatenate([grid[: loop.WARM_EDGE + 1], reference[reference > release_edge]])
        run = model.EdgeLoop(params, table, grid, start=0.0, first_feedback=release_edge + 467e-12,
                             pfd_release=release_edge - loop.T_REF / 2, pump_on=release_edge - 0.126e-6)
        run.advance_to(grid[-2])
        ref, fb = run.reference_times(), run.feedback_times()
        times, errors = loop.paired(ref[ref > release_edge + 1.5 * loop.T_REF], fb)
        return {"times": times, "errors": errors, "fb": fb, "ref_delay": 0.0, "f_tank": 4.0e9}

    monkeypatch.setattr(loop, "transistor_check", check)
    monkeypatch.setattr(loop, "model_parameters", lambda ctx, lock, fitted: params)
    monkeypatch.setattr(loop, "locked_curve", lambda lock, vctrl, f_tank: (table.vctrl, table.frequency))
    context = type("Context", (), {"folder": tmp_path})()
    loop.full_loop(context, {"band": 14}, 0.9, {}, {}, {})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["full_release_error_ps"]) == pytest.approx(467, abs=0.01)
    assert float(printed["full_step_first_error_ps"]) == pytest.approx(100, abs=1)
    assert float(printed["full_model_error_pct"]) < 2


def test_resting_level_takes_the_cycles_before_the_step():
    # VCTRL at 0.86 V for the ten cycles before the step and 0.90 V from half a cycle before it
    step_edge = 2e-6
    time = np.linspace(0.0, 2.2e-6, 22001)
    vctrl = np.where(time < step_edge - loop.T_REF / 2, 0.86, 0.90)
    vctrl = np.where(time < step_edge - 10.5 * loop.T_REF, 0.70, vctrl)
    assert loop.resting_level(time, vctrl, step_edge) == pytest.approx(0.86, abs=2e-4)


def test_resting_level_refuses_a_run_that_ends_before_the_step():
    time = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(ValueError):
        loop.resting_level(time, np.full(time.size, 0.86), 2e-6)


def test_a_resistor_overflow_in_the_search_restarts_from_the_27_c_levels():
    # the message as ngspice 45 printed it in the settling run's operating point at ss_hot
    log = "Error: 3.01978e+195, 2 out of range for ^\n    in line b.xmonitor.xreference.x0.brbody\n"
    assert loop.OVERFLOW_IN_SEARCH.search(log)
    assert not loop.OVERFLOW_IN_SEARCH.search("Error: 1e+300 out of range for cosh\n")
    assert not loop.NO_OPERATING_POINT.search(log)


def stepped_folder(tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n.temp -40\n")
    return tmp_path


def fake_op(temps, failing=()):
    """A stand-in for spice.run that records each deck's temperature and writes one node's level."""
    def run(deck, folder, name, **options):
        header = (folder / f"header_{name}.spice").read_text()
        temp = float(header.split(".temp")[1].split()[0])
        temps.append(temp)
        if temp in failing:
            raise loop.spice.SimulationError("Warning: source stepping failed")
        (folder / f"{name}.raw").write_text(str(temp))
    return run


def test_stepped_guess_goes_through_the_middle(tmp_path, monkeypatch):
    print("the -40 C guess comes from 27 C, then from -6.5 C")
    temps = []
    monkeypatch.setattr(loop.spice, "run", fake_op(temps))
    monkeypatch.setattr(loop.spice, "read_final_state", lambda path: {"xtop.vref": float(path.read_text())})
    guess = loop.stepped_guess(stepped_folder(tmp_path), "body.spice", "* settings\n", -40)
    assert temps == [27, -6.5]
    assert ".nodeset v(xtop.vref)=-6.500000" in guess
    assert "the -6.5 C operating point" in guess
    assert "v(xtop.vref)=27" not in guess


def test_stepped_guess_seeds_the_middle_with_the_warm_levels(tmp_path, monkeypatch):
    print("the middle run reads the 27 C levels as its own guess")
    temps = []
    monkeypatch.setattr(loop.spice, "run", fake_op(temps))
    monkeypatch.setattr(loop.spice, "read_final_state", lambda path: {"xtop.vref": float(path.read_text())})
    folder = stepped_folder(tmp_path)
    loop.stepped_guess(folder, "body.spice", "* settings\n", 105)
    assert temps == [27, 66]
    assert ".nodeset v(xtop.vref)=27.000000" in (folder / "settings.spice").read_text()


def test_stepped_guess_keeps_the_warm_levels_when_the_middle_fails(tmp_path, monkeypatch):
    print("no operating point halfway leaves the 27 C guess")
    temps = []
    monkeypatch.setattr(loop.spice, "run", fake_op(temps, failing=(-6.5,)))
    monkeypatch.setattr(loop.spice, "read_final_state", lambda path: {"xtop.vref": float(path.read_text())})
    guess = loop.stepped_guess(stepped_folder(tmp_path), "body.spice", "* settings\n", -40)
    assert temps == [27, -6.5]
    assert ".nodeset v(xtop.vref)=27.000000" in guess


def test_stepped_guess_refuses_a_header_without_one_temperature(tmp_path, monkeypatch):
    print("a header with no .temp line stops the bench")
    (tmp_path / "header.spice").write_text("* corner\n")
    monkeypatch.setattr(loop.spice, "run", fake_op([]))
    with pytest.raises(SystemExit):
        loop.stepped_guess(tmp_path, "body.spice", "* settings\n", -40)


# second step of the settling run

def test_settle_timing_adds_the_second_step_after_the_window():
    print("settling timing with and without 1 us after a second step")
    plain = loop.settle_timing()
    stepped = loop.settle_timing(small_time=1e-6)
    assert math.isinf(plain.second_at) and plain.second_step == 0.0
    assert stepped.second_at == pytest.approx(plain.stop, abs=1e-18)
    assert stepped.stop == pytest.approx(plain.stop + 1e-6, abs=1e-18)
    assert stepped.second_step == loop.SMALL_STEP == 10e-12
    assert stepped.step_at == plain.step_at


def test_locked_reference_takes_the_second_step():
    print("reference stepped 100 ps, then 10 ps more from the end of the window")
    timing = loop.settle_timing(0.2e-6, 0.1e-6, 0.1e-6)
    fb = timing.release_edge + 0.64e-9 + loop.T_REF * np.arange(80)
    edges, stepped, second = loop.locked_reference(timing, fb, 0.2e-9, loop.PHASE_STEP)
    after = edges[edges > timing.release_edge]
    lead = fb[1 : after.size + 1] - 0.2e-9 - after
    assert np.allclose(lead[after < stepped], 0.0, atol=1e-18)
    assert np.allclose(lead[(after >= stepped) & (after < second)], loop.PHASE_STEP, atol=1e-18)
    assert np.allclose(lead[after >= second], loop.PHASE_STEP + loop.SMALL_STEP, atol=1e-18)
    assert second + loop.PHASE_STEP + loop.SMALL_STEP >= timing.second_at > second + loop.PHASE_STEP + loop.SMALL_STEP - loop.T_REF
    assert np.all(np.diff(edges) > 0)
    short = dataclasses.replace(timing, second_at=timing.stop + loop.T_REF)
    with pytest.raises(SystemExit, match="second phase step"):
        loop.locked_reference(short, fb, 0.2e-9, loop.PHASE_STEP)


def test_second_step_keeps_the_first_steps_window_and_figure():
    print("the model's own sequence with and without the second step")
    params, table = model_loop()
    run = loop.model_runner(params, table, 640e-12)
    times, errors, step_edge, *_ = loop.settling_sequence(run, loop.settle_timing())
    alone, locked = loop.model_agreement(params, table, times, errors, step_edge)
    timing = loop.settle_timing(small_time=loop.SMALL_RESPONSE_TIME)
    times, errors, step_edge, fb, first_error, _, second_edge = loop.settling_sequence(run, timing)
    assert math.isfinite(second_edge)
    assert errors[times >= second_edge - 1e-12][0] - errors[times < second_edge - 1e-12][-1] == pytest.approx(
        loop.SMALL_STEP, abs=0.5e-12)
    kept, kept_locked = loop.model_agreement(params, table, times, errors, step_edge, stop=second_edge)
    assert kept == pytest.approx(alone, rel=1e-9)
    assert kept_locked == pytest.approx(locked, abs=1e-18)
    print(f"100 ps agreement {kept:.3f} % either way")
    small, small_times, small_response = loop.small_step_agreement(params, table, times, errors, step_edge, second_edge)
    print(f"small step agreement {small:.3f} % (0.255 % when written)")
    assert small < 2
    assert small_times[0] == pytest.approx(second_edge, abs=1e-15)
    assert small_response[0] == pytest.approx(loop.SMALL_STEP, abs=0.5e-12)
    floor, small_floor = loop.sequence_floor(params, table, first_error, 0.0, timing)
    assert floor == pytest.approx(kept, rel=1e-9)
    assert small_floor == pytest.approx(small, rel=1e-9)
    assert loop.sequence_floor(params, table, first_error)[1] is None


def test_small_step_agreement_sees_a_stronger_pump():
    print("the model in place of the transistors with 40 % more pump gain than the model compared")
    params, table = model_loop()
    stronger = dataclasses.replace(params, icp_up=1.4 * params.icp_up, icp_down=1.4 * params.icp_down)
    timing = loop.settle_timing(small_time=loop.SMALL_RESPONSE_TIME)
    run = loop.model_runner(stronger, table, 640e-12)
    times, errors, step_edge, *_, second_edge = loop.settling_sequence(run, timing)
    honest, *_ = loop.small_step_agreement(stronger, table, times, errors, step_edge, second_edge)
    weaker, *_ = loop.small_step_agreement(params, table, times, errors, step_edge, second_edge)
    print(f"agreement {honest:.2f} % with the run's own gain, {weaker:.2f} % with the weaker one")
    assert weaker > 2 * honest
    assert weaker > 10


def test_small_step_agreement_refuses_a_misplaced_second_edge():
    print("second step's edge half a period off, and no cycles between the two steps")
    params, table = model_loop()
    timing = loop.settle_timing(small_time=loop.SMALL_RESPONSE_TIME)
    run = loop.model_runner(params, table, 640e-12)
    times, errors, step_edge, *_, second_edge = loop.settling_sequence(run, timing)
    with pytest.raises(SystemExit, match="no paired edge"):
        loop.small_step_agreement(params, table, times, errors, step_edge, second_edge + loop.T_REF / 2)
    with pytest.raises(SystemExit, match="between the two steps"):
        loop.small_step_agreement(params, table, times, errors, step_edge, step_edge + 3 * loop.T_REF)
    with pytest.raises(SystemExit):
        loop.small_step_agreement(params, table, times, errors, step_edge, math.inf)


def stand_in_runs(monkeypatch, first_log):
    """spice.run that fails once with FIRST_LOG in the run's log, and a warm guess that names its temperature."""
    calls = []

    def run(text, folder, name, timeout=None, stops=False):
        calls.append((folder / "settings.spice").read_text())
        if len(calls) == 1:
            (folder / f"{name}.log").write_text(first_log)
            raise loop.spice.SimulationError("first run failed")
        return "log"

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "warm_guess", lambda folder, body, settings, temp=27, name="": f"* guess at {temp:g} C\n")
    return calls


def test_run_converging_retries_at_27_c_from_the_body_op(tmp_path, monkeypatch):
    print("settling deck at 27 C whose first iteration met a singular matrix")
    (tmp_path / "settle.spice").write_text("deck")
    calls = stand_in_runs(monkeypatch, "Warning: singular matrix:  check node xmonitor.sense\n")
    _, used = loop.run_converging(tmp_path, "settle.spice", "* settings\n", "settle_body.spice", 27)
    assert len(calls) == 2
    assert used == "* settings\n* guess at 27 C\n"
    assert calls[1] == used


def test_run_converging_raises_on_another_error(tmp_path, monkeypatch):
    print("settling deck at 27 C that stops for a reason other than its operating point")
    (tmp_path / "settle.spice").write_text("deck")
    stand_in_runs(monkeypatch, "Error: unknown subckt\n")
    with pytest.raises(loop.spice.SimulationError):
        loop.run_converging(tmp_path, "settle.spice", "* settings\n", "settle_body.spice", 27)
