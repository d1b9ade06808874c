"""Closed-loop transistor bench."""

import shutil
import sys

import numpy as np

from hilpll import measure, spice
from hilpll.bench import context, vco

F_REF = 125e6
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
T_REF = 1 / F_REF
TIME_STEP = 5e-12
FIRST_EDGE = 2e-9
RELEASE_EDGE = 5
OPEN_STOP = 90e-9
CLOSED_TIME = 3e-6
PHASE_STEP = 100e-12
EDGE_TIME = 100e-12
PRESET_TOLERANCE_HZ = 20e3
PRESET_RUNS = 3
LAST_CYCLES = 10

DECKS = ("body.spice", "open.spice", "loop.spice")


def pwl(points):
    """PWL source text from (time, level) pairs."""
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def clock_points(edges, vdd, stop):
    """Square wave of 50 % duty rising at EDGES and held until STOP."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + EDGE_TIME, vdd)]
        fall = rise + T_REF / 2
        points += [(fall, vdd), (fall + EDGE_TIME, 0.0)]
    points.append((stop, 0.0))
    return points


def step_points(time, vdd, stop, rising=True):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, low), (time, low), (time + EDGE_TIME, high), (stop, high)]


def settings(corner, band, vctrl, ref_edges, release, pump_on, stop):
    """Parameters, stimuli and initial conditions of one run."""
    vdd = corner.vdd
    # bench drivers invert twice, so sources carry the wanted level
    lines = [
        "* run settings",
        f".param vdd={vdd}",
        f".param tstep={TIME_STEP:.3e} tstop={stop:.6e}",
        f"vref_src ref_src 0 pwl({pwl(clock_points(ref_edges, vdd, stop))})",
        f"vrst_src rst_src 0 pwl({pwl(step_points(release, vdd, stop))})",
    ]
    if pump_on is None:
        lines.append("vcp_src cp_src 0 0")
    else:
        lines.append(f"vcp_src cp_src 0 pwl({pwl(step_points(pump_on, vdd, stop))})")
    for bit in range(5):
        level = vdd if (band >> bit) & 1 else 0.0
        lines.append(f"vband{bit}_src band{bit}_src 0 {level:g}")

    # filter preset and a tank kick to start the oscillator
    # C1 follows vcp through R1 in the operating point, so two nodes set the whole filter
    lines.append(f".ic v(xtop.vcp)={vctrl:.6f} v(xtop.vctrl)={vctrl:.6f}")
    lines.append(".ic v(xtop.tank_p)=0.65 v(xtop.tank_n)=0.35")
    return "\n".join(lines) + "\n"


def prepare(folder, ctx):
    folder.mkdir(parents=True, exist_ok=True)
    for name in DECKS:
        shutil.copy(context.kit.ROOT / "benches" / "loop" / name, folder / name)
    shutil.copy(context.kit.ROOT / "benches" / "common" / "driver.spice", folder / "driver.spice")
    shutil.copy(ctx.header, folder / "header.spice")
    (folder / "cells.spice").write_text(ctx.cell_lines())


def run_open(ctx, folder, band, vctrl, ref_edges, release):
    """Pump held off: tank frequency and the edges at the PFD inputs."""
    (folder / "settings.spice").write_text(
        settings(ctx.corner, band, vctrl, ref_edges, release, None, OPEN_STOP)
    )
    spice.run((folder / "open.spice").read_text(), folder, "open_run")
    time, data = spice.read_wrdata(folder / "open.txt", ["ref", "fb", "tank", "vctrl"])
    settle = OPEN_STOP - 40e-9
    f_tank = measure.frequency(time, data["tank"], 0.0, start=settle)
    half = ctx.corner.vdd / 2
    return {
        "f_tank": f_tank,
        "ref": measure.crossings(time, data["ref"], half),
        "fb": measure.crossings(time, data["fb"], half),
    }


def main(argv=None):
    ctx = context.make("loop", argv)
    print(f"loop bench at {ctx.corner.name}", flush=True)

    # lock point from the loaded VCO at the loop's step
    print("finding the band and VCTRL from the VCO bench", flush=True)
    lock = vco.lock_point(ctx.header, ctx.netlist, ctx.folder / "vco")
    band = int(lock["band"])
    vctrl = float(lock["vctrl"])
    kvco = float(lock["kvco_hz_per_v"])
    print(f"band {band}, VCTRL {vctrl:.4f} V, KVCO {kvco / 1e6:.1f} MHz/V", flush=True)

    # refine VCTRL in the whole IP with the pump off
    ref_edges = FIRST_EDGE + T_REF * np.arange(int(OPEN_STOP / T_REF) + 1)
    release = ref_edges[RELEASE_EDGE] - T_REF / 2
    folder = ctx.folder / "open"
    prepare(folder, ctx)
    for run in range(PRESET_RUNS):
        opened = run_open(ctx, folder, band, vctrl, ref_edges, release)
        error = opened["f_tank"] - F_TARGET
        print(f"open loop run {run + 1}: {opened['f_tank'] / 1e9:.6f} GHz at VCTRL {vctrl:.5f} V", flush=True)
        if abs(error) < PRESET_TOLERANCE_HZ:
            break
        vctrl -= error / kvco
        if not 0.3 < vctrl < 1.5:
            raise SystemExit(f"VCTRL preset {vctrl:.3f} V is outside the pump's range")
    else:
        opened = run_open(ctx, folder, band, vctrl, ref_edges, release)

    # shift later REF edges so the first pumped edge leads feedback by the step
    release_edge = ref_edges[RELEASE_EDGE]
    pump_on = release_edge + 1.5 * T_REF
    fb_after = opened["fb"][opened["fb"] > pump_on]
    ref_seen = opened["ref"][opened["ref"] > release_edge - T_REF / 2]
    if len(fb_after) < 2 or len(ref_seen) < 1:
        raise SystemExit("the open-loop run shows no feedback edges after release")
    ref_delay = ref_seen[0] - release_edge
    fb_period = DIVIDE / opened["f_tank"]
    stop = pump_on + CLOSED_TIME
    first = fb_after[0] - PHASE_STEP - ref_delay
    shifted = first + fb_period * np.arange(int((stop - first) / T_REF) + 1)
    kept = ref_edges[ref_edges < pump_on]
    edges = np.concatenate([kept, shifted])

    # closed loop
    folder = ctx.folder / "closed"
    prepare(folder, ctx)
    (folder / "settings.spice").write_text(
        settings(ctx.corner, band, vctrl, edges, release, pump_on, stop)
    )
    print(f"closed loop run to {stop * 1e6:.2f} us", flush=True)
    spice.run((folder / "loop.spice").read_text(), folder, "loop_run", timeout=3 * 3600)
    time, data = spice.read_wrdata(folder / "loop.txt", ["ref", "fb", "vctrl", "supply"])
    half = ctx.corner.vdd / 2
    ref = measure.crossings(time, data["ref"], half)
    fb = measure.crossings(time, data["fb"], half)
    ref = ref[ref > pump_on]
    errors = measure.phase_errors(ref, fb)
    paired_ref = np.array([r for r in ref if np.min(np.abs(fb - r)) < T_REF / 2])

    # lock transient for the datasheet plot
    np.savetxt(
        ctx.folder / "lock_transient.csv",
        np.column_stack([paired_ref[: len(errors)], errors]),
        delimiter=",",
        header="time_s,phase_error_s",
        comments="",
    )
    vctrl_trace = np.column_stack([time[::200], data["vctrl"][::200]])
    np.savetxt(ctx.folder / "vctrl_transient.csv", vctrl_trace, delimiter=",", header="time_s,vctrl_v", comments="")

    last = time >= fb[-LAST_CYCLES - 1]
    supply_ma = -np.trapezoid(data["supply"][last], time[last]) / (time[last][-1] - time[last][0]) * 1e3
    figures = {
        "phase_wander_ps": measure.phase_wander_pp(errors, LAST_CYCLES) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(fb, F_REF, LAST_CYCLES),
        "freq_error_signed_ppm": measure.frequency_error_signed_ppm(fb, F_REF, LAST_CYCLES),
        "initial_phase_error_ps": errors[0] * 1e12,
        "final_phase_error_ps": float(np.mean(errors[-LAST_CYCLES:])) * 1e12,
        "locked_band": band,
        "vctrl_preset_v": vctrl,
        "vctrl_final_v": float(np.mean(data["vctrl"][last])),
        "open_loop_ghz": opened["f_tank"] / 1e9,
        "supply_current_ma": supply_ma,
        "closed_loop_us": CLOSED_TIME * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
