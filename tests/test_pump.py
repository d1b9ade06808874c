"""Tests of the pump bench's own measurements."""

from types import SimpleNamespace

import numpy as np
import pytest

from hilpll import spice
from hilpll.bench import pump


def ramp_file(path, out, current):
    """A wrdata file of the output ramp and the meter current, time first as ngspice writes it."""
    time = np.linspace(0, pump.SWEEP_HOLD + pump.SWEEP_RAMP, out.size)
    rows = np.column_stack([time, out, time, current])
    np.savetxt(path, rows)
    return path


def test_swept_current_known_answer(tmp_path):
    # 200 uA at 0.3 V falling by 10 uA a volt: 191 uA at 1.2 V
    out = np.concatenate([np.full(5, pump.SWEEP_LOW), np.linspace(pump.SWEEP_LOW, pump.SWEEP_HIGH, 500)])
    current = 200e-6 - 10e-6 * (out - pump.SWEEP_LOW)
    path = ramp_file(tmp_path / "ramp.txt", out, current)
    found = pump.swept_current(path, np.array([0.3, 1.2]))
    assert found == pytest.approx([200e-6, 191e-6], rel=1e-6)


def test_swept_current_refuses_a_short_ramp(tmp_path):
    out = np.linspace(pump.SWEEP_LOW, 1.0, 500)
    path = ramp_file(tmp_path / "short.txt", out, np.full(out.size, 200e-6))
    with pytest.raises(spice.SimulationError):
        pump.swept_current(path, np.arange(pump.SWEEP_LOW, pump.SWEEP_HIGH + 0.01, pump.SWEEP_STEP))


def test_swept_current_refuses_a_falling_ramp(tmp_path):
    out = np.linspace(pump.SWEEP_HIGH, pump.SWEEP_LOW, 500)
    path = ramp_file(tmp_path / "falling.txt", out, np.full(out.size, 200e-6))
    with pytest.raises(spice.SimulationError):
        pump.swept_current(path, np.array([0.5]))


def test_swept_current_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.swept_current(tmp_path / "absent.txt", np.array([0.5]))


def test_zero_drift_offset_known_answer():
    # 7 uV a cycle for each ps that FB lags, balanced at FB 8 ps early
    offsets = np.array(pump.OFFSETS_PS)
    drifts = -7e-6 * (offsets + 8.0)
    assert pump.zero_drift_offset(offsets, drifts) == pytest.approx(-8.0, abs=1e-9)


def test_zero_drift_offset_follows_the_sign_of_the_drift():
    offsets = np.array(pump.OFFSETS_PS)
    assert pump.zero_drift_offset(offsets, 7e-6 * (offsets - 12.0)) == pytest.approx(12.0, abs=1e-9)


def test_zero_drift_offset_extends_the_line_past_the_sweep():
    offsets = np.array(pump.OFFSETS_PS)
    assert pump.zero_drift_offset(offsets, -7e-6 * (offsets - 60.0)) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("drifts", [[1e-6, np.nan, -1e-6, -2e-6], [1e-6, -1e-6]])
def test_zero_drift_offset_refuses_garbled_drifts(drifts):
    with pytest.raises(ValueError):
        pump.zero_drift_offset(pump.OFFSETS_PS, drifts)


def test_worst_error_keeps_the_sign_in_either_order():
    print("largest magnitude wins, listed first and last")
    assert pump.worst_error({0.5: -31.0, 0.9: 12.0, 1.3: 25.0}) == (0.5, -31.0)
    assert pump.worst_error({1.3: 25.0, 0.9: 12.0, 0.5: -31.0}) == (0.5, -31.0)
    assert pump.worst_error({0.5: 9.0, 0.9: -4.0, 1.3: 33.0}) == (1.3, 33.0)
    assert pump.worst_error({1.3: 33.0, 0.9: -4.0, 0.5: 9.0}) == (1.3, 33.0)


@pytest.mark.parametrize("errors", [{}, {0.5: -3.0, 0.9: float("nan"), 1.3: 2.0}])
def test_worst_error_refuses_a_missing_figure(errors):
    with pytest.raises(ValueError):
        pump.worst_error(errors)


def test_level_names():
    assert [pump.level_name(level) for level in (0.5, 0.9, 1.3, 1.25, 1.0)] == ["0v5", "0v9", "1v3", "1v25", "1v0"]


def test_mismatch_on_reads_the_header():
    assert pump.mismatch_on("* tt sample 3\n.param MC_MM_SWITCH=1\n.temp 27\n")
    assert not pump.mismatch_on("* tt\n.param mc_mm_switch = 0\n.temp 27\n")


def test_mismatch_on_refuses_a_header_without_the_switch():
    with pytest.raises(ValueError):
        pump.mismatch_on("* tt\n.temp 27\n")


def test_levels_span_the_monitor_window_with_the_dip_and_peak_between():
    # the VCTRL monitor lets the loop lock from 0.4 to 1.4 V
    for levels in (pump.VCTRL_LEVELS, pump.SAMPLE_LEVELS):
        assert (min(levels), max(levels)) == (0.4, 1.4)
        assert {0.8, 1.1} <= set(levels)
    # under mismatch 0.5 V reads further out than 0.4 V in most seeds
    assert 0.5 in pump.SAMPLE_LEVELS


def test_print_cpu_splits_the_running_totals(capsys, monkeypatch):
    monkeypatch.setattr(pump, "cpu_minutes", lambda: 3.5)
    pump.print_cpu({"sweep": 0.25, "offsets": 1.5, "lock_point": 3.0})
    assert capsys.readouterr().out.splitlines() == [
        "sweep: 0.25 CPU min",
        "offsets: 1.25 CPU min",
        "lock_point: 1.50 CPU min",
        "cpu_minutes = 3.5",
    ]


def pfd_inputs(fb_lag, cycles=12, skip=()):
    """REF and FB ramps at the PFD, FB later by FB_LAG, its rising edges at cycles SKIP left out."""
    time = np.arange(0, pump.FIRST_EDGE + cycles * pump.T_REF, 5e-12)
    ref = np.zeros(time.size)
    fb = np.zeros(time.size)
    for k in range(cycles):
        rise = pump.FIRST_EDGE + k * pump.T_REF
        ref = np.maximum(ref, np.clip((time - rise) / 100e-12, 0, 1) * ((time - rise) < pump.T_REF / 2))
        if k not in skip:
            fb = np.maximum(fb, np.clip((time - rise - fb_lag) / 100e-12, 0, 1) * ((time - rise - fb_lag) < pump.T_REF / 2))
    return time, 1.8 * ref, 1.8 * fb


def test_input_offset_known_answer_in_both_orders():
    time, ref, fb = pfd_inputs(12e-12)
    assert pump.input_offset(time, ref, fb, 1.8, 4, 3) == pytest.approx(12e-12, abs=0.05e-12)
    time, ref, fb = pfd_inputs(-31e-12)
    assert pump.input_offset(time, ref, fb, 1.8, 4, 3) == pytest.approx(-31e-12, abs=0.05e-12)


def test_input_offset_reads_each_edge_at_half_the_supply():
    # FB swinging to 1.35 V crosses 0.9 V two thirds up its 100 ps ramp, REF halfway up its own
    time, ref, fb = pfd_inputs(20e-12)
    assert pump.input_offset(time, ref, 0.75 * fb, 1.8, 4, 3) == pytest.approx(36.67e-12, abs=0.1e-12)


def test_input_offset_refuses_a_missing_feedback_edge():
    time, ref, fb = pfd_inputs(12e-12, skip=(5,))
    with pytest.raises(spice.SimulationError):
        pump.input_offset(time, ref, fb, 1.8, 4, 3)


# gain at rest

REST_OFFSETS = np.array(pump.REST_OFFSETS_PS) * 1e-12


def test_gain_at_zero_known_answer():
    print("charge falling 300 uA a second of offset through zero at -14 ps")
    zero, gain = pump.gain_at_zero(REST_OFFSETS, -300e-6 * (REST_OFFSETS + 14e-12))
    assert zero == pytest.approx(-14e-12, abs=1e-16)
    assert gain == pytest.approx(300e-6, rel=1e-9)


def test_gain_at_zero_takes_the_pair_around_the_zero():
    print("400 uA between -20 and -10 ps, 200 uA elsewhere, zero at -15 ps, then 1 fC higher")
    charges = np.where(REST_OFFSETS <= -20e-12, 2.0e-15 - 200e-6 * (REST_OFFSETS + 20e-12),
                       np.where(REST_OFFSETS >= -10e-12, -2.0e-15 - 200e-6 * (REST_OFFSETS + 10e-12), 0.0))
    zero, gain = pump.gain_at_zero(REST_OFFSETS, charges)
    assert gain == pytest.approx(400e-6, rel=1e-9)
    assert zero == pytest.approx(-15e-12, abs=1e-16)
    shifted = charges + 1.0e-15
    zero, gain = pump.gain_at_zero(REST_OFFSETS, shifted)
    assert gain == pytest.approx(400e-6, rel=1e-9)
    assert zero == pytest.approx(-12.5e-12, abs=1e-16)


def test_gain_at_zero_through_a_zero_sample():
    print("a charge of exactly zero at 0 ps")
    offsets = np.array([-10e-12, 0.0, 10e-12])
    zero, gain = pump.gain_at_zero(offsets, [2e-15, 0.0, -2e-15])
    assert zero == pytest.approx(0.0, abs=1e-18)
    assert gain == pytest.approx(200e-6, rel=1e-9)


def test_gain_at_zero_takes_the_offsets_read_at_the_pfd():
    print("offsets read 10.07 ps apart at the PFD pass; 20 ps apart do not")
    zero, gain = pump.gain_at_zero([-20.06e-12, -9.99e-12], [2.5e-15, -0.4e-15])
    assert gain == pytest.approx(2.9e-15 / 10.07e-12, rel=1e-9)
    assert -10e-12 > zero > -20.06e-12
    with pytest.raises(ValueError, match="apart"):
        pump.gain_at_zero([-20e-12, 0.0, 20e-12], [4e-15, 1e-15, -4e-15])


@pytest.mark.parametrize(
    "offsets, charges, reason",
    [
        (REST_OFFSETS, -300e-6 * REST_OFFSETS[:-1], "offsets against"),
        (REST_OFFSETS[:1], [1e-15], "offsets against"),
        (np.where(REST_OFFSETS == 0, np.nan, REST_OFFSETS), -300e-6 * REST_OFFSETS, "finite"),
        (REST_OFFSETS, np.where(REST_OFFSETS == 0, np.inf, -300e-6 * REST_OFFSETS), "finite"),
        (REST_OFFSETS[::-1], 300e-6 * REST_OFFSETS, "rise strictly"),
        (np.array([-10e-12, 0.0, 0.0, 10e-12]), [2e-15, 1e-15, -1e-15, -2e-15], "rise strictly"),
        (REST_OFFSETS, 1e-15 + 0 * REST_OFFSETS, "keeps its sign"),
        (REST_OFFSETS, -1e-15 + 0 * REST_OFFSETS, "keeps its sign"),
        (REST_OFFSETS, 0 * REST_OFFSETS, "keeps its sign"),
        (REST_OFFSETS, 300e-6 * (REST_OFFSETS + 14e-12), "reversed"),
        (REST_OFFSETS, 1e-15 * np.cos(REST_OFFSETS / 20e-12), "changes sign"),
    ],
    ids=["unequal", "single", "nan-offset", "inf-charge", "falling", "repeated", "positive", "negative", "zero",
         "reversed", "two-crossings"],
)
def test_gain_at_zero_refuses_garbled_input(offsets, charges, reason):
    print(f"gain at rest refused: {reason}")
    with pytest.raises(ValueError, match=reason):
        pump.gain_at_zero(offsets, charges)


def test_rest_stimulus_groups_follow_the_lead():
    print("offsets of the gain at rest: four lead cycles, then three cycles an offset")
    offsets, last = pump.rest_stimulus()
    assert len(offsets) == pump.LEAD_CYCLES + pump.REST_CYCLES * len(pump.REST_OFFSETS_PS)
    assert offsets[: pump.LEAD_CYCLES] == [0.0] * pump.LEAD_CYCLES
    assert last[0] == pump.LEAD_CYCLES + pump.REST_CYCLES - 1
    assert last[-1] == len(offsets) - 1
    for cycle, offset in zip(last, pump.REST_OFFSETS_PS):
        assert offsets[cycle - pump.REST_CYCLES + 1 : cycle + 1] == [offset * 1e-12] * pump.REST_CYCLES


@pytest.mark.parametrize("centre, expected", [(-22.6e-12, (-40, -30, -20, -10, 0)), (14.6e-12, (-10, 0, 10, 20, 30))])
def test_rest_offsets_centre_on_the_grid(centre, expected):
    print(f"five rest offsets around {centre * 1e12:+.1f} ps")
    assert pump.rest_offsets_ps(centre) == pytest.approx(expected)
    assert pump.rest_offsets_ps() == pump.REST_OFFSETS_PS


def test_rest_offsets_refuse_a_garbled_centre():
    print("rest offsets around a centre that is no number")
    with pytest.raises(ValueError, match="centre"):
        pump.rest_offsets_ps(float("nan"))


def rest_run(gain, zero, vdd=1.8, centre=None):
    """A stand-in for the rest gain's transient: edges at the PFD and filter levels cycle by cycle.

    Each group's last cycle puts -GAIN (offset - ZERO) on the filter at its REF edge, and the cycles
    before it in the group put 3 fC more, as an unsettled dump node would.
    """
    offsets, last = pump.rest_stimulus(centre)

    def run(ctx, fb_offsets, vctrl, name, max_step=pump.MAX_STEP, release=None):
        assert fb_offsets == offsets and release == pump.REST_RELEASE
        time, ref, fb = pfd_inputs(0.0, cycles=len(offsets))
        fb = np.zeros(time.size)
        for k, offset in enumerate(offsets):
            rise = pump.FIRST_EDGE + k * pump.T_REF + offset
            fb = np.maximum(fb, np.clip((time - rise) / 100e-12, 0, 1) * ((time - rise) < pump.T_REF / 2))
        charge = np.zeros(time.size)
        for k, offset in enumerate(offsets):
            step = -gain * (offset - zero) + (0.0 if k in last or k < pump.LEAD_CYCLES else 3e-15)
            charge += step * (time >= pump.FIRST_EDGE + k * pump.T_REF + 0.2e-9)
        level = vctrl + charge / sum(pump.FILTER_CAPACITANCES)
        columns = {"vcp": level, "zero": level, "vctrl": level, "up": 0 * time, "dn": 0 * time, "ref": ref,
                   "fb": vdd * fb}
        return time, columns

    return run


@pytest.mark.parametrize("gain, zero", [(390e-6, -20.6e-12), (210e-6, 14.6e-12)])
def test_rest_gain_reads_each_groups_last_cycle(monkeypatch, gain, zero):
    print(f"rest gain of a stand-in run: {gain * 1e6:.0f} uA through {zero * 1e12:+.1f} ps")
    monkeypatch.setattr(pump, "run_transient", rest_run(gain, zero))
    ctx = SimpleNamespace(corner=SimpleNamespace(vdd=1.8))
    found_zero, found_gain = pump.rest_gain(ctx, 0.9)
    assert found_gain == pytest.approx(gain, rel=0.01)
    assert found_zero == pytest.approx(zero, abs=0.1e-12)


def test_rest_gain_near_a_known_centre(monkeypatch):
    print("rest gain of a stand-in run over five offsets around its zero")
    monkeypatch.setattr(pump, "run_transient", rest_run(300e-6, -21.0e-12, centre=-19.0e-12))
    ctx = SimpleNamespace(corner=SimpleNamespace(vdd=1.8))
    found_zero, found_gain = pump.rest_gain(ctx, 0.9, centre=-19.0e-12)
    assert found_gain == pytest.approx(300e-6, rel=0.01)
    assert found_zero == pytest.approx(-21.0e-12, abs=0.1e-12)


def test_rest_gain_refuses_a_reversed_pump(monkeypatch):
    print("rest gain of a stand-in run whose charge rises with the offset")
    monkeypatch.setattr(pump, "run_transient", rest_run(-300e-6, 0.0))
    with pytest.raises(ValueError, match="reversed"):
        pump.rest_gain(SimpleNamespace(corner=SimpleNamespace(vdd=1.8)), 0.9)


def test_cycle_charge_refuses_a_short_run():
    print("charge of cycle 5 from a run of three cycles")
    time = np.linspace(0, pump.FIRST_EDGE + 3 * pump.T_REF, 100)
    with pytest.raises(spice.SimulationError):
        pump.cycle_charge(time, np.zeros(time.size), 5)


def test_transient_deck_holds_the_pfd_in_reset_through_a_resistor():
    print("the PFD's reset input driven low through a kit resistor until 1 ns, and tied high without it")
    ctx = SimpleNamespace(header="header.spice", netlist="cells.spice")
    held = pump.transient_deck(ctx, 1.8, [0.0] * 6, 0.9, "held", pump.REST_STEP, 1e-9)
    assert "xpfd vdd 0 ref fb rst_n up upb dn dnb pfd" in held
    assert "xrst_drive rst_src rst_n 0 sky130_fd_pr__res_high_po_0p35 l=1" in held
    assert "vrst_src rst_src 0 pwl(0.000000e+00 0 1.000000e-09 0 1.100000e-09 1.8 " in held
    free = pump.transient_deck(ctx, 1.8, [0.0] * 6, 0.9, "free")
    assert "xpfd vdd 0 ref fb high up upb dn dnb pfd" in free and "rst_n" not in free
    with pytest.raises(ValueError):
        pump.transient_deck(ctx, 1.8, [0.0] * 6, 0.9, "late", pump.REST_STEP, pump.FIRST_EDGE)


def sweep_files(folder, up, down):
    out = np.linspace(pump.SWEEP_LOW, pump.SWEEP_HIGH, 25)
    time = pump.SWEEP_HOLD + np.arange(out.size) * 1e-6
    np.savetxt(folder / "pump_up.txt", np.column_stack([time, out, time, up(out)]))
    np.savetxt(folder / "pump_dn.txt", np.column_stack([time, out, time, down(out)]))


def test_dc_current_is_the_mean_of_up_and_down(tmp_path):
    print("up 195 uA and down 185 uA at 0.5 V")
    sweep_files(tmp_path, lambda out: 200e-6 - 10e-6 * out, lambda out: -(180e-6 + 10e-6 * out))
    assert pump.dc_current(tmp_path, 0.5) == pytest.approx(190e-6, rel=1e-9)
    assert pump.dc_current(tmp_path, 1.2) == pytest.approx(190e-6, rel=1e-9)


def test_dc_current_refuses_a_wrong_sign_and_a_missing_sweep(tmp_path):
    print("down current of the wrong sign, and no sweep files")
    sweep_files(tmp_path, lambda out: 200e-6 - 10e-6 * out, lambda out: 180e-6 + 10e-6 * out)
    with pytest.raises(spice.SimulationError, match="wrong sign"):
        pump.dc_current(tmp_path, 0.5)
    with pytest.raises(spice.SimulationError):
        pump.dc_current(tmp_path / "absent", 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_extremes_in_both_orders(order):
    print(f"highest and lowest gain ratio, order {order}")
    ratios = dict(list({0.4: 1.04, 0.891: 1.68, 1.1: 1.31, 1.4: 0.97}.items())[::order])
    assert pump.ratio_extremes(ratios) == ((0.891, 1.68), (1.4, 0.97))


@pytest.mark.parametrize("ratios", [{}, {0.4: 1.0, 0.9: float("nan")}, {0.4: 1.0, 0.9: 0.0}, {0.4: -1.2}])
def test_ratio_extremes_refuse_a_missing_or_garbled_ratio(ratios):
    print(f"gain ratios {ratios!r}")
    with pytest.raises(ValueError):
        pump.ratio_extremes(ratios)
