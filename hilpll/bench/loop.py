"""Closed-loop bench."""

import argparse
import shutil
import sys

import numpy as np

from hilpll import kit, measure, spice
from hilpll.bench import context, vco

F_REF = 125e6
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
T_REF = 1 / F_REF
TIME_STEP = 5e-12
SETTLE_STEP = 100e-12
FIRST_EDGE = 2e-9
RELEASE_EDGE = 3
PHASE_STEP = 100e-12
EDGE_TIME = 100e-12
FB_EDGE_TIME = 40e-12
KICK_V = 0.01
SETTLE_TIME = 3e-6
FULL_TIME = 3e-6
CHECK_CYCLES = 10
LAST_CYCLES = 10
MIM_F_PER_UM2 = 2e-15

DECKS = ("body.spice", "open.spice", "loop.spice", "settle.spice")


def pwl(points):
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def clock_points(edges, vdd, stop):
    """Square wave of 50 % duty rising at EDGES."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE_TIME, vdd), (fall, vdd), (fall + EDGE_TIME, 0.0)]
    points.append((stop, 0.0))
    return points


def step_points(time, vdd, stop):
    return [(0.0, 0.0), (time, 0.0), (time + EDGE_TIME, vdd), (stop, vdd)]


def stimulus(vdd, ref_edges, release, pump_on, stop):
    """Reference, release and pump enable sources; the bench drivers invert twice."""
    lines = [
        f".param vdd={vdd}",
        f".param tstep={TIME_STEP:.3e} tstop={stop:.6e}",
        f"vref_src ref_src 0 pwl({pwl(clock_points(ref_edges, vdd, stop))})",
        f"vrst_src rst_src 0 pwl({pwl(step_points(release, vdd, stop))})",
    ]
    if pump_on is None:
        lines.append("vcp_src cp_src 0 0")
    else:
        lines.append(f"vcp_src cp_src 0 pwl({pwl(step_points(pump_on, vdd, stop))})")
    return lines


def transistor_settings(corner, band, vctrl, tank_dc, ref_edges, release, pump_on, stop):
    lines = ["* run settings"] + stimulus(corner.vdd, ref_edges, release, pump_on, stop)
    for bit in range(5):
        level = corner.vdd if (band >> bit) & 1 else 0.0
        lines.append(f"vband{bit}_src band{bit}_src 0 {level:g}")

    # C1 follows vcp through R1 in the operating point, so two nodes set the whole filter
    lines.append(f".ic v(xtop.vcp)={vctrl:.6f} v(xtop.vctrl)={vctrl:.6f}")
    lines.append(f".ic v(xtop.tank_p)={tank_dc + KICK_V:.4f} v(xtop.tank_n)={tank_dc - KICK_V:.4f}")
    return "\n".join(lines) + "\n"


def settle_settings(corner, vctrl, curve, port_f, ref_edges, release, pump_on, stop):
    """Settings of the behavioural-oscillator run: the tuning curve divided down to the PFD."""
    lines = ["* run settings"] + stimulus(corner.vdd, ref_edges, release, pump_on, stop)
    lines[2] = f".param tstep={SETTLE_STEP:.3e} tstop={stop:.6e}"
    control, frequency = curve
    side = (port_f / MIM_F_PER_UM2) ** 0.5
    lines.append(f".param varactor_side={side:.3f}")
    controls = " ".join(f"{v:.4f}" for v in control)
    divided = " ".join(f"{f / DIVIDE:.6e}" for f in frequency)
    lines.append(f".model vco_divided d_osc(cntl_array=[{controls}] freq_array=[{divided}]")
    lines.append("+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)")
    lines.append(
        f".model fb_edge dac_bridge(out_low=0 out_high={corner.vdd} "
        f"t_rise={FB_EDGE_TIME:.3e} t_fall={FB_EDGE_TIME:.3e})"
    )
    lines.append(f".ic v(vcp)={vctrl:.6f} v(vctrl)={vctrl:.6f}")
    return "\n".join(lines) + "\n"


def prepare(folder, ctx):
    folder.mkdir(parents=True, exist_ok=True)
    for name in DECKS:
        shutil.copy(kit.ROOT / "benches" / "loop" / name, folder / name)
    shutil.copy(kit.ROOT / "benches" / "common" / "driver.spice", folder / "driver.spice")
    shutil.copy(ctx.header, folder / "header.spice")
    (folder / "cells.spice").write_text(ctx.cell_lines())


def run_deck(folder, deck, settings_text, columns, timeout=3 * 3600):
    (folder / "settings.spice").write_text(settings_text)
    stem = deck.split(".")[0]
    spice.run((folder / deck).read_text(), folder, f"{stem}_run", timeout=timeout)
    return spice.read_wrdata(folder / f"{stem}.txt", columns)


def edges(time, values, vdd):
    return measure.crossings(time, values, vdd / 2)


def shifted_reference(ref_edges, fb_edges, pump_on, ref_delay, fb_period, stop, error):
    """Reference edges that keep their phase up to PUMP_ON, then lead feedback by ERROR."""
    following = fb_edges[fb_edges > pump_on]
    if following.size == 0:
        raise SystemExit("no feedback edge after the pump turns on")
    first = following[0] - error - ref_delay
    shifted = first + fb_period * np.arange(int((stop - first) / T_REF) + 1)
    return np.concatenate([ref_edges[ref_edges < pump_on], shifted])


def paired(ref, fb):
    """Reference edges that have a feedback edge within half a period, with the errors."""
    errors = measure.phase_errors(ref, fb)
    keep = np.array([np.min(np.abs(fb - r)) < T_REF / 2 for r in ref])
    return ref[keep][: errors.size], errors


def timing(stop_cycles):
    ref_edges = FIRST_EDGE + T_REF * np.arange(stop_cycles)
    release_edge = ref_edges[RELEASE_EDGE]
    return ref_edges, release_edge - T_REF / 2, release_edge, release_edge + 1.5 * T_REF


def transistor_check(ctx, band, vctrl, tank_dc):
    """Ten reference cycles of the whole transistor loop started in lock, in both error signs."""
    vdd = ctx.corner.vdd
    folder = ctx.folder / "transistor"
    prepare(folder, ctx)
    ref_edges, release, release_edge, pump_on = timing(RELEASE_EDGE + 4)
    open_stop = pump_on + T_REF
    print(f"transistor loop, pump off, to {open_stop * 1e9:.0f} ns", flush=True)
    time, data = run_deck(
        folder,
        "open.spice",
        transistor_settings(ctx.corner, band, vctrl, tank_dc, ref_edges, release, None, open_stop),
        ["ref", "fb", "tank", "vctrl"],
    )
    f_tank = measure.frequency(time, data["tank"], 0.0, start=release_edge)
    ref = edges(time, data["ref"], vdd)
    fb = edges(time, data["fb"], vdd)
    ref_delay = ref[ref > release_edge - T_REF / 2][0] - release_edge
    fb_period = DIVIDE / f_tank
    print(f"in-situ tank {f_tank / 1e9:.6f} GHz, REF delay {ref_delay * 1e12:.0f} ps", flush=True)

    # lead by the step for half the cycles, then lag by it
    stop = pump_on + (CHECK_CYCLES + 0.5) * T_REF
    ref_all = FIRST_EDGE + T_REF * np.arange(int(stop / T_REF) + 2)
    lead = shifted_reference(ref_all, fb, pump_on, ref_delay, fb_period, stop, PHASE_STEP)
    turn = pump_on + (CHECK_CYCLES // 2) * T_REF
    reference = np.where(lead > turn, lead + 2 * PHASE_STEP, lead)
    print(f"transistor loop, {CHECK_CYCLES} reference cycles from lock", flush=True)
    time, data = run_deck(
        folder,
        "loop.spice",
        transistor_settings(ctx.corner, band, vctrl, tank_dc, reference, release, pump_on, stop),
        ["ref", "fb", "vctrl", "supply", "tank"],
    )
    ref = edges(time, data["ref"], vdd)
    fb = edges(time, data["fb"], vdd)
    times, errors = paired(ref[ref > pump_on], fb)
    tank = measure.crossings(time, data["tank"], 0.0)
    counts = [np.count_nonzero((tank > a) & (tank <= b)) for a, b in zip(fb[:-1], fb[1:]) if a > release_edge]
    if not counts:
        raise SystemExit("no whole feedback period in the transistor run")
    vctrl_at = lambda t: float(np.interp(t, time, data["vctrl"]))
    return {
        "f_tank": f_tank,
        "ref_delay": ref_delay,
        "counts": counts,
        "first_error": errors[0],
        "vctrl_rise": vctrl_at(turn) - vctrl_at(pump_on),
        "vctrl_fall": vctrl_at(stop) - vctrl_at(turn + 0.5 * T_REF),
        "errors": errors,
    }


def settling_run(ctx, vctrl, curve, port_f):
    """Phase-step settling with the oscillator and divider behavioural, the rest transistors."""
    vdd = ctx.corner.vdd
    folder = ctx.folder / "settle"
    prepare(folder, ctx)
    ref_edges, release, release_edge, pump_on = timing(RELEASE_EDGE + 4)
    open_stop = pump_on + 2 * T_REF
    time, data = run_deck(
        folder,
        "settle.spice",
        settle_settings(ctx.corner, vctrl, curve, port_f, ref_edges, release, None, open_stop),
        ["ref", "fb", "vctrl", "supply"],
    )
    ref = edges(time, data["ref"], vdd)
    fb = edges(time, data["fb"], vdd)
    ref_delay = ref[ref > release_edge - T_REF / 2][0] - release_edge
    fb_period = float(np.median(np.diff(fb)))

    stop = pump_on + SETTLE_TIME
    ref_all = FIRST_EDGE + T_REF * np.arange(int(stop / T_REF) + 2)
    reference = shifted_reference(ref_all, fb, pump_on, ref_delay, fb_period, stop, PHASE_STEP)
    print(f"settling run to {stop * 1e6:.2f} us", flush=True)
    time, data = run_deck(
        folder,
        "settle.spice",
        settle_settings(ctx.corner, vctrl, curve, port_f, reference, release, pump_on, stop),
        ["ref", "fb", "vctrl", "supply"],
    )
    ref = edges(time, data["ref"], vdd)
    fb = edges(time, data["fb"], vdd)
    times, errors = paired(ref[ref > pump_on], fb)
    np.savetxt(
        ctx.folder / "lock_transient.csv",
        np.column_stack([times, errors]),
        delimiter=",",
        header="time_s,phase_error_s",
        comments="",
    )
    stride = max(1, time.size // 4000)
    np.savetxt(
        ctx.folder / "vctrl_transient.csv",
        np.column_stack([time[::stride], data["vctrl"][::stride]]),
        delimiter=",",
        header="time_s,vctrl_v",
        comments="",
    )
    return times, errors, fb, time, data


def settle_time(times, errors, start, band=5e-12):
    """First time after which the error stays within BAND of its final mean."""
    final = np.mean(errors[-LAST_CYCLES:])
    outside = np.flatnonzero(np.abs(errors - final) > band / 2)
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        return float("inf")
    return times[outside[-1] + 1] - start


def fitted_curve(lock, f_tank):
    """The VCO bench's curve of the locked band, moved by the in-situ offset at the preset."""
    control = np.asarray(lock["curve_vctrl"], dtype=float)
    frequency = np.asarray(lock["curve_hz"], dtype=float)
    offset = f_tank - float(np.interp(lock["vctrl"], control, frequency))
    return control, frequency + offset


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop bench at one corner.")
    parser.add_argument("--full", action="store_true", help="run the whole transistor loop for 3 us")
    known, rest = parser.parse_known_args(argv)
    ctx = context.make("loop" if not known.full else "loop_full", rest)
    print(f"loop bench at {ctx.corner.name}", flush=True)

    print("finding the band and VCTRL on the VCO bench", flush=True)
    lock = vco.lock_point(ctx.header, ctx.netlist, ctx.folder / "vco")
    band, vctrl, kvco = int(lock["band"]), float(lock["vctrl"]), float(lock["kvco_hz_per_v"])
    tank_dc = float(lock["tank_dc_v"])
    print(f"band {band}, VCTRL {vctrl:.4f} V, KVCO {kvco / 1e6:.1f} MHz/V", flush=True)
    if known.full:
        return full_loop(ctx, band, vctrl, tank_dc)

    check = transistor_check(ctx, band, vctrl, tank_dc)
    curve = fitted_curve(lock, check["f_tank"])
    times, errors, fb, time, data = settling_run(ctx, vctrl, curve, float(lock["vctrl_port_f"]))

    start = times[0]
    last = time >= fb[-LAST_CYCLES - 1]
    supply_ma = -np.trapezoid(data["supply"][last], time[last]) / (time[last][-1] - time[last][0]) * 1e3
    figures = {
        "phase_wander_ps": measure.phase_wander_pp(errors, LAST_CYCLES) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(fb, F_REF, LAST_CYCLES),
        "freq_error_signed_ppm": measure.frequency_error_signed_ppm(fb, F_REF, LAST_CYCLES),
        "initial_phase_error_ps": errors[0] * 1e12,
        "final_phase_error_ps": float(np.mean(errors[-LAST_CYCLES:])) * 1e12,
        "settle_5ps_us": settle_time(times, errors, start) * 1e6,
        "vctrl_final_v": float(np.mean(data["vctrl"][last])),
        "settle_supply_ma": supply_ma,
        "locked_band": band,
        "vctrl_preset_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "transistor_tank_ghz": check["f_tank"] / 1e9,
        "transistor_count_min": min(check["counts"]),
        "transistor_count_max": max(check["counts"]),
        "transistor_first_error_ps": check["first_error"] * 1e12,
        "transistor_vctrl_lead_mv": check["vctrl_rise"] * 1e3,
        "transistor_vctrl_lag_mv": check["vctrl_fall"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def full_loop(ctx, band, vctrl, tank_dc):
    """The whole transistor loop from a phase step, for the length of the settling run."""
    vdd = ctx.corner.vdd
    folder = ctx.folder / "full"
    prepare(folder, ctx)
    ref_edges, release, release_edge, pump_on = timing(RELEASE_EDGE + 4)
    open_stop = pump_on + T_REF
    time, data = run_deck(
        folder,
        "open.spice",
        transistor_settings(ctx.corner, band, vctrl, tank_dc, ref_edges, release, None, open_stop),
        ["ref", "fb", "tank", "vctrl"],
    )
    f_tank = measure.frequency(time, data["tank"], 0.0, start=release_edge)
    ref = edges(time, data["ref"], vdd)
    fb = edges(time, data["fb"], vdd)
    ref_delay = ref[ref > release_edge - T_REF / 2][0] - release_edge
    print(f"in-situ tank {f_tank / 1e9:.6f} GHz", flush=True)

    stop = pump_on + FULL_TIME
    ref_all = FIRST_EDGE + T_REF * np.arange(int(stop / T_REF) + 2)
    reference = shifted_reference(ref_all, fb, pump_on, ref_delay, DIVIDE / f_tank, stop, PHASE_STEP)
    print(f"whole transistor loop to {stop * 1e6:.2f} us", flush=True)
    time, data = run_deck(
        folder,
        "loop.spice",
        transistor_settings(ctx.corner, band, vctrl, tank_dc, reference, release, pump_on, stop),
        ["ref", "fb", "vctrl", "supply", "tank"],
        timeout=10 * 3600,
    )
    ref = edges(time, data["ref"], vdd)
    fb = edges(time, data["fb"], vdd)
    times, errors = paired(ref[ref > pump_on], fb)
    np.savetxt(folder / "lock_transient.csv", np.column_stack([times, errors]), delimiter=",",
               header="time_s,phase_error_s", comments="")
    figures = {
        "full_phase_wander_ps": measure.phase_wander_pp(errors, LAST_CYCLES) * 1e12,
        "full_freq_error_ppm": measure.frequency_error_ppm(fb, F_REF, LAST_CYCLES),
        "full_initial_phase_error_ps": errors[0] * 1e12,
        "full_final_phase_error_ps": float(np.mean(errors[-LAST_CYCLES:])) * 1e12,
        "full_settle_5ps_us": settle_time(times, errors, times[0]) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
