"""Power-up bench of the whole IP."""

import re
import resource
import shutil
import sys
from dataclasses import dataclass, replace

import numpy as np

from hilpll import kit, spice
from hilpll.bench import context

VREF_NOMINAL = 1.0
RAIL_NOMINAL = 1.0
SETTLE_BAND = 0.01
COLUMNS = ["vdd", "vref", "rail"]


@dataclass(frozen=True)
class Ramp:
    name: str
    rise: float
    stop: float
    max_step: float
    kick: tuple = None


# Each run goes on well past its ramp, so a level still moving at the end fails the bench rather
# than passing on a level taken too early.
# At ff_cold a 50 ns step let a Newton step drive the varactor model's cosh out of range 6.9 us into
# the 10 us ramp, after the analog top's wire loads were resized; 20 ns runs through.
# The kick comes once the 10 us ramp has settled, and the run is read up to the kick and again at
# its end. At tt its levels at 40 us lie 1.5 uV from those of a run without the kick switch.
RAMPS = (
    Ramp("10us", 10e-6, 70e-6, 20e-9, (40e-6, 42e-6)),
    # At ss_hot a 2 us step gave no next time point 444 us into the ramp, with the cells of the
    # buffered dividers and the early PFD release.
    Ramp("1ms", 1e-3, 1.04e-3, 0.5e-6),
)
# Where a Newton step drives the varactor model's cosh out of range moves with every change of the
# cells (ff_cold 6.9 us into the 10 us ramp, ss_hot 444 us and tt 516 us into the 1 ms ramp), so a
# run that meets it is taken again at half its largest step, at most twice.
STEP_OVERFLOW = re.compile(r"out of range for cosh")
STEP_RETRIES = 2
QUIET_TIME = 10e-6
# a level this far from its nominal is wrong, settled or not
WRONG_LEVEL = 0.1

# The kick must lift VREF this far, or it has not reached the latched state.
KICKED_VREF = 1.4

# sequencer's bias wait
# The wait is taken to start when the supply reaches its level, the earliest that the logic can be
# enabled, so the rail is judged 375 logic cycles after the ramp's end.
SEQUENCER = kit.ROOT / "rtl" / "sequencer.sv"
LOGIC_CLOCK_HZ = 62.5e6
BIAS_CYCLES = re.compile(r"\bparameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)\s*[,;)]")


def settling(time, values, band=SETTLE_BAND):
    """Final level and the time after which VALUES stays within BAND of it, as a share of the level."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise spice.SimulationError("a settling trace needs two or more points of time and value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise spice.SimulationError("a settling trace holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise spice.SimulationError("a settling trace's time does not rise")
    final = values[-1]
    if final <= 0:
        raise spice.SimulationError(f"the trace ends at {final:.4g} V, with nothing to settle to")

    # find the last point outside the band and interpolate its exit
    limit = band * final
    outside = np.flatnonzero(np.abs(values - final) > limit)
    if outside.size == 0:
        return final, float(time[0])
    last = outside[-1]
    error_out = abs(values[last] - final)
    error_in = abs(values[last + 1] - final)
    share = (error_out - limit) / (error_out - error_in)
    return final, float(time[last] + share * (time[last + 1] - time[last]))


def worst_error_pct(levels, nominal):
    """Largest deviation of LEVELS from NOMINAL, in percent of NOMINAL."""
    levels = np.asarray(list(levels), dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise spice.SimulationError("no finite level to judge")
    return float(np.max(np.abs(levels - nominal)) / nominal * 100)


def read_run(path, ramp):
    """Time, VREF and rail of one power-up run, which must reach its stop time."""
    try:
        time, columns = spice.read_wrdata(path, COLUMNS)
    except ValueError as error:
        raise spice.SimulationError(f"{path} is not a wrdata table: {error}") from error
    if time[-1] < ramp.stop * (1 - 1e-6):
        raise spice.SimulationError(f"{path} stops at {time[-1]:.4g} s, short of {ramp.stop:.4g} s")
    return time, columns


def settled_levels(time, columns, ramp, stop=None):
    """Final VREF and rail up to STOP (the run's end by default) with their settling times.

    A level that still moves within QUIET_TIME of STOP fails, unless its point farthest from its
    nominal in that time lies more than WRONG_LEVEL from it: that level is wrong whether or not it
    would settle, so it is judged at that point and its settling time is STOP.
    """
    stop = ramp.stop if stop is None else stop
    time = np.asarray(time)
    inside = time <= stop * (1 + 1e-9)
    found = {}
    for name, nominal in (("vref", VREF_NOMINAL), ("rail", RAIL_NOMINAL)):
        final, settle = settling(time[inside], columns[name][inside])
        if settle > stop - QUIET_TIME:
            quiet = inside & (time >= stop - QUIET_TIME)
            window = np.asarray(columns[name])[quiet]
            farthest = float(window[np.argmax(np.abs(window - nominal))])
            if abs(farthest / nominal - 1) <= WRONG_LEVEL:
                raise spice.SimulationError(
                    f"{name} still moves at {settle * 1e6:.1f} us in the {ramp.name} ramp, "
                    f"less than {QUIET_TIME * 1e6:.0f} us before {stop * 1e6:.0f} us"
                )
            final = farthest
            print(f"{name} still moves at {settle * 1e6:.1f} us in the {ramp.name} ramp, less than "
                  f"{QUIET_TIME * 1e6:.0f} us before {stop * 1e6:.0f} us, so its farthest level in that "
                  f"time, {final:.4f} V, is judged", flush=True)
            settle = stop
        found[name] = (final, settle)
    return found


def bias_wait(text):
    """Length in seconds of the sequencer's bias wait, from the BIAS_CYCLES parameter in TEXT."""
    found = BIAS_CYCLES.findall(text)
    if len(found) != 1 or int(found[0]) <= 0:
        raise spice.SimulationError("the sequencer holds no single positive BIAS_CYCLES parameter")
    return int(found[0]) / LOGIC_CLOCK_HZ


def error_at_pct(time, values, at, final):
    """Error of VALUES at time AT from FINAL, in percent of FINAL."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or not (time[0] <= at <= time[-1]):
        raise spice.SimulationError(f"the trace does not cover {at * 1e6:.3g} us")
    if not (np.all(np.isfinite(values)) and np.isfinite(final) and final > 0):
        raise spice.SimulationError("a level to judge is not a positive number")
    return float(abs(np.interp(at, time, values) - final) / final * 100)


def kick_lines(ramp):
    """A kit switch that pulls the bandgap's mirror gates to ground through the kick, then lets go."""
    start, end = ramp.kick
    return (
        "* full-current kick\n"
        f"vkick kick_drive 0 pwl(0 0 {start:.6e} 0 {start + 10e-9:.6e} {{vdd}} "
        f"{end:.6e} {{vdd}} {end + 10e-9:.6e} 0)\n"
        "xkick_source kick_drive kick vss sky130_fd_pr__res_high_po_1p41 l=7.5\n"
        "xkick xtop.xbias.gap_gate kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
    )


def kicked_level(time, columns, ramp):
    """VREF at the end of the kick, which must show the latched state."""
    level = float(np.interp(ramp.kick[1], time, columns["vref"]))
    if level < KICKED_VREF:
        raise spice.SimulationError(f"the kick lifted VREF to {level:.3f} V only, short of the latched state")
    return level


def cpu_minutes():
    """CPU time of this process and of the simulators it ran, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def simulate(folder, ramp, vdd, run=None):
    """Run the power-up deck on RAMP in FOLDER, halving the step after a cosh overflow; return the ramp run."""
    run = run or spice.run
    deck = (kit.ROOT / "benches" / "powerup" / "powerup.spice").read_text()
    for attempt in range(STEP_RETRIES + 1):
        settings = (
            f".param vdd={vdd} ramp={ramp.rise:.6e}\n"
            f".param tstep={ramp.max_step / 10:.3e} tstop={ramp.stop:.6e} tmax={ramp.max_step:.3e}\n"
        )
        if ramp.kick:
            settings += kick_lines(ramp)
        (folder / "settings.spice").write_text(settings)
        try:
            run(deck, folder, "powerup")
            return ramp
        except spice.SimulationError as error:
            if attempt == STEP_RETRIES or not STEP_OVERFLOW.search(str(error)):
                raise
            print(f"{ramp.name}: varactor model out of range at a {ramp.max_step * 1e9:g} ns step; again at half", flush=True)
            ramp = replace(ramp, max_step=ramp.max_step / 2)


def run_ramp(ctx, ramp, wait):
    folder = ctx.folder / f"ramp_{ramp.name}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ctx.header, folder / "header.spice")
    (folder / "cells.spice").write_text(ctx.cell_lines())
    ramp = simulate(folder, ramp, ctx.corner.vdd)
    time, columns = read_run(folder / "powerup.txt", ramp)
    if not ramp.kick:
        levels = settled_levels(time, columns, ramp)
        levels["wait_pct"] = error_at_pct(time, columns["rail"], ramp.rise + wait, levels["rail"][0])
        return {ramp.name: levels}
    kick = settled_levels(time, columns, ramp)
    kick["kicked"] = kicked_level(time, columns, ramp)
    levels = settled_levels(time, columns, ramp, ramp.kick[0])
    levels["wait_pct"] = error_at_pct(time, columns["rail"], ramp.rise + wait, levels["rail"][0])
    return {ramp.name: levels, "kick": kick}


def main(argv=None):
    ctx = context.make("powerup", argv)
    print(f"powerup bench at {ctx.corner.name}", flush=True)

    # bias wait from the sequencer
    wait = bias_wait(SEQUENCER.read_text())
    print(f"bias wait {wait * 1e6:.2f} us after the supply reaches its level", flush=True)

    # one run for each ramp
    results = {}
    spent = 0.0
    for ramp in RAMPS:
        print(f"ramping the supply to {ctx.corner.vdd} V in {ramp.name}", flush=True)
        if ramp.kick:
            print(f"pulling the bandgap to full current at {ramp.kick[0] * 1e6:.0f} us", flush=True)
        found = run_ramp(ctx, ramp, wait)
        for name, levels in found.items():
            vref, rail = levels["vref"], levels["rail"]
            print(
                f"{name}: VREF {vref[0]:.4f} V at {vref[1] * 1e6:.2f} us, rail {rail[0]:.4f} V at {rail[1] * 1e6:.2f} us",
                flush=True,
            )
        print(f"{cpu_minutes() - spent:.2f} CPU min", flush=True)
        spent = cpu_minutes()
        results.update(found)

    # print figures
    release = next(ramp.kick[1] for ramp in RAMPS if ramp.kick)
    for name, levels in results.items():
        if name == "kick":
            print(f"vref_in_kick_v = {levels['kicked']:.4g}")
            print(f"vref_after_kick_v = {levels['vref'][0]:.5g}")
            print(f"rail_after_kick_v = {levels['rail'][0]:.5g}")
            print(f"vref_kick_recover_us = {(levels['vref'][1] - release) * 1e6:.4g}")
            print(f"rail_kick_recover_us = {(levels['rail'][1] - release) * 1e6:.4g}")
        else:
            print(f"vref_{name}_v = {levels['vref'][0]:.5g}")
            print(f"rail_{name}_v = {levels['rail'][0]:.5g}")
            print(f"vref_{name}_settle_us = {levels['vref'][1] * 1e6:.4g}")
            print(f"rail_{name}_settle_us = {levels['rail'][1] * 1e6:.4g}")
            print(f"rail_{name}_bias_wait_error_pct = {levels['wait_pct']:.4g}")
    vref_error = worst_error_pct((levels["vref"][0] for levels in results.values()), VREF_NOMINAL)
    rail_error = worst_error_pct((levels["rail"][0] for levels in results.values()), RAIL_NOMINAL)
    print(f"powerup_vref_error_pct = {vref_error:.4g}")
    print(f"powerup_rail_error_pct = {rail_error:.4g}")
    wait_error = max(levels["wait_pct"] for name, levels in results.items() if name != "kick")
    print(f"powerup_rail_bias_wait_error_pct = {wait_error:.4g}")
    print(f"cpu_minutes = {cpu_minutes():.3g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
