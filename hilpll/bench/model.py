"""Loop model bench"""

import itertools
import math
import os
import re
import sys
import tomllib
from dataclasses import replace
from typing import NamedTuple

import numpy as np

import model
from hilpll import kit, spice
from hilpll.bench import coldstart, context, jitter, pump, relock, vco
from hilpll.bench.stimulus import T_REF

STEP = 1e-9
SETTLE_BAND = 5e-12
SETTLE_CYCLES = 1000
LINE_HALF_SPAN = 0.5
LOW_HZ = 1e3
MID_HZ = 1e6
BIAS_V = 0.9

# band search and acquire of the logic, and the VCTRL monitor's window
TARGETS_HZ = (3.92e9, 4.00e9, 4.08e9)
SEARCH_START = 16
SEARCH_BITS = 5
WINDOW_COUNT = 256
SYNC_COUNTS = 1
ACQUIRE_STEPS = 2
WINDOW_LOW, WINDOW_HIGH = 0.4, 1.4

# PFD reset pulse at zero offset, read after the flops' start-up cycles
RESET_CYCLES = 8
RESET_LEAD = 4
# VCTRL wire to the VCO and the monitor, about 100 um at 0.1 fF/um
VCTRL_WIRE = 10e-15


def parts(name, *entries):
    """Control lines that echo the real and imaginary admittance of each (index, source) under NAME."""
    lines, shown = [], []
    for index, source in entries:
        lines.append(f"let {name}{index}_re = real(-i({source}))")
        lines.append(f"let {name}{index}_im = imag(-i({source}))")
        shown += [f"$&{name}{index}_re", f"$&{name}{index}_im"]
    lines.append(f"echo {name.upper()} " + " ".join(shown))
    return lines


def filter_deck(ctx):
    """The filter cell driven at one port with the other held, to read its admittance matrix."""
    side = vco.mim_side(VCTRL_WIRE)
    lines = [
        "* loop filter admittances",
        f'.include "{ctx.header}"',
        f'.include "{ctx.netlist}"',
        "* pump node driven, VCTRL held",
        "xdrive_pump 0 a_vcp a_vctrl loop_filter",
        f"va_drive a_vcp 0 dc {BIAS_V} ac 1",
        f"va_hold a_vctrl 0 dc {BIAS_V}",
        f"xa_wire a_vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
        "* VCTRL driven, pump node held",
        "xdrive_vctrl 0 b_vcp b_vctrl loop_filter",
        f"vb_hold b_vcp 0 dc {BIAS_V}",
        f"vb_drive b_vctrl 0 dc {BIAS_V} ac 1",
        f"xb_wire b_vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
        *parts("low", ("11", "va_drive"), ("21", "va_hold")),
        f"ac lin 1 {MID_HZ:g} {MID_HZ:g}",
        *parts("mid", ("11", "va_drive"), ("21", "va_hold"), ("22", "vb_drive")),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_admittances(log):
    """Y11 and Y21 at LOW_HZ, Y11, Y21 and Y22 at MID_HZ from the deck's echo lines."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] in ("LOW", "MID"):
            try:
                found[parts[0]] = [float(value) for value in parts[1:]]
            except ValueError as error:
                raise spice.SimulationError(f"unparsed admittance line {line!r}") from error
    if len(found.get("LOW", [])) != 4 or len(found.get("MID", [])) != 6:
        raise spice.SimulationError("the filter AC run did not print its admittances")
    low, mid = found["LOW"], found["MID"]
    return {
        "low11": complex(low[0], low[1]),
        "low21": complex(low[2], low[3]),
        "mid11": complex(mid[0], mid[1]),
        "mid21": complex(mid[2], mid[3]),
        "mid22": complex(mid[4], mid[5]),
    }


def filter_values(admittance, low_hz=LOW_HZ, mid_hz=MID_HZ):
    """R1, C1, C2, R3 and C3 of the network from its admittance matrix.

    R3 is the transfer conductance, C3 what VCTRL adds beyond it, and C1 + C2 the pump node's shunt
    capacitance at LOW_HZ. At MID_HZ the shunt left after C1 + C2 is A = w^2 tau C1 / (1 + j w tau)
    with tau = R1 C1, which gives tau and C1 in closed form.
    """
    values = {key: complex(value) for key, value in admittance.items()}
    if any(not (math.isfinite(v.real) and math.isfinite(v.imag)) for v in values.values()):
        raise ValueError("an admittance is not a finite number")
    low = 2 * math.pi * low_hz
    omega = 2 * math.pi * mid_hz
    if values["mid21"].real >= 0:
        raise ValueError("the transfer admittance has no negative conductance, so R3 is not there")
    r3 = -1 / values["mid21"].real
    c3 = (values["mid22"] - 1 / r3).imag / omega
    c12 = (values["low11"] + values["low21"]).imag / low
    shunt = values["mid11"] + values["mid21"] - 1j * omega * c12
    if shunt.real <= 0 or shunt.imag >= 0:
        raise ValueError(f"the pump node's shunt {shunt:.4g} S does not fit R1 in series with C1")
    tau = -shunt.imag / (omega * shunt.real)
    c1 = (shunt.real - omega * tau * shunt.imag) / (omega**2 * tau)
    fitted = {"r1": tau / c1, "c1": c1, "c2": c12 - c1, "r3": r3, "c3": c3}
    for name, value in fitted.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"the filter fit gives {name} = {value!r}")
    return fitted


def bandwidth_window(path=None):
    """The bandwidth row's limits in Hz, from the project's copy of the locked limits."""
    path = path or kit.ROOT / "signoff" / "hilpll.limits.toml"
    with open(path, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    for row in rows:
        if row.get("figure") == "model.bandwidth_mhz" and "min" in row and "max" in row:
            return float(row["min"]) * 1e6, float(row["max"]) * 1e6
    raise ValueError(f"{path} holds no bandwidth row with both limits")


def lock_points(lock):
    """Lock points of the band's curve, one per table segment, as (VCTRL, KVCO magnitude).

    The search can leave the loop anywhere in the VCTRL monitor's window, so every segment of the
    locked band's table (0.4 to 1.4 V in 0.25 V steps) is a lock point, at its centre and with its
    slope as KVCO.
    """
    table = model.tuning_from_lock(lock)
    centres = 0.5 * (table.vctrl[1:] + table.vctrl[:-1])
    return [(float(v), float(abs(k))) for v, k in zip(centres, table.slopes())]


class LockPoint(NamedTuple):
    band: int
    target: float
    vctrl: float
    kvco: float
    grown: bool = True


def possible_counts(frequency, target):
    """Counts that a search window can read for FREQUENCY against TARGET.

    The window reads either side of its exact count, and the synchroniser adds one count either way.
    """
    exact = WINDOW_COUNT * float(frequency) / float(target)
    if not math.isfinite(exact) or exact <= 0:
        raise ValueError(f"no count for {frequency!r} Hz against a target of {target!r} Hz")
    return range(math.floor(exact) - SYNC_COUNTS, math.ceil(exact) + SYNC_COUNTS + 1)


def calls(frequency, target, tie_fast):
    """Calls that a search step can make at FREQUENCY: True keeps the trial bit, for a fast VCO.

    A count exactly on the target goes the way TIE_FAST says.
    """
    return {tie_fast if count == WINDOW_COUNT else count > WINDOW_COUNT for count in possible_counts(frequency, target)}


def search_outcomes(measure_bands, targets=TARGETS_HZ):
    """Bands that the search can end on, as {(target, tie_fast): [bands]}.

    MEASURE_BANDS takes a list of band codes and returns {band: Hz at the preset}. Every call that a
    count allows is followed, one search step at a time for every target and tie direction, so each
    step measures its new trial bands in one batch.
    """
    branches = {(target, tie): {(SEARCH_START, SEARCH_BITS - 1)} for target in targets for tie in (True, False)}
    for _ in range(SEARCH_BITS):
        trials = sorted({band for states in branches.values() for band, _ in states})
        centre = measure_bands(trials)
        missing = [band for band in trials if band not in centre or not math.isfinite(centre[band])]
        if missing:
            raise ValueError(f"no frequency at the preset for band {', '.join(map(str, missing))}")
        following = {}
        for (target, tie), states in branches.items():
            reached = set()
            for band, bit in states:
                for fast in calls(centre[band], target, tie):
                    kept = band if fast else band & ~(1 << bit)
                    reached.add((kept | 1 << (bit - 1), bit - 1) if bit else (kept, -1))
            following[(target, tie)] = reached
        branches = following
    return {key: sorted(band for band, _ in states) for key, states in branches.items()}


def window_lock(table, target, low=WINDOW_LOW, high=WINDOW_HIGH):
    """Where a band locks on TARGET: (VCTRL, 0) inside the window, else (None, band step).

    A curve above the target all along the window rails VCTRL high, which asks for a higher code
    (slower); one below it rails VCTRL low and asks for a lower code.
    """
    if not table.falling:
        raise ValueError("the band's curve rises with VCTRL; this VCO's curves fall")
    at_low, at_high = float(table(low)), float(table(high))
    if at_high > target:
        return None, 1
    if at_low < target:
        return None, -1
    inside = table.vctrl[(table.vctrl > low) & (table.vctrl < high)]
    levels = np.concatenate([[low], inside, [high]])
    return model.TuningTable(levels, table(levels)).control_for(target), 0


def acquire(curve_of, outcomes, steps=ACQUIRE_STEPS, bands=vco.BANDS):
    """Lock points {(band, target): VCTRL} that acquire reaches from the search's OUTCOMES, and the misses.

    CURVE_OF takes a set of bands and returns {band: TuningTable}. Acquire steps the band toward
    the target while VCTRL rails, STEPS times at most. A miss is (target, tie_fast, band, reason).
    """
    pending = {(target, tie, band, 0) for (target, tie), found in outcomes.items() for band in found}
    locks, misses = {}, []
    while pending:
        curves = curve_of({band for _, _, band, _ in pending})
        following = set()
        for target, tie, band, taken in sorted(pending):
            vctrl, step = window_lock(curves[band], target)
            if step == 0:
                locks[(band, target)] = vctrl
            elif band + step not in bands:
                misses.append((target, tie, band, "no band"))
            elif taken == steps:
                misses.append((target, tie, band, "no lock"))
            else:
                following.add((target, tie, band + step, taken + 1))
        pending = following
    return locks, misses


def worst_point(rows, key, low=None, high=None):
    """The row whose KEY is worst: least room to the window LOW to HIGH, or else the lowest."""
    values = [row[key] for row in rows]
    worst = model.worst_low(values) if low is None else model.worst_in_window(values, low, high)
    return rows[values.index(worst)]


def largest(values):
    """The value of largest magnitude, its sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"no largest of {values!r}")
    return max(values, key=abs)


def pump_currents(levels, up, down):
    """Up and down current magnitudes at each level, refused when one has the wrong sign or is no number."""
    for name, values in (("up", up), ("down", down)):
        values = np.asarray(values, dtype=float)
        if values.shape != np.shape(levels):
            raise ValueError(f"{values.size} {name} currents for {np.size(levels)} levels")
        for level, value in zip(np.ravel(levels), values.ravel()):
            if not math.isfinite(value):
                raise ValueError(f"the pump's {name} current at {level:.3f} V is {value!r}, not a number")
            if value <= 0:
                raise ValueError(f"the pump's {name} current at {level:.3f} V is {value:.4g} A, the wrong sign")
    return [(float(u), float(d)) for u, d in zip(up, down)]


def swept_currents(folder, levels):
    """Pump currents at LEVELS from the files of the pump's DC sweep in FOLDER."""
    order = np.argsort(levels)
    ordered = np.asarray(levels, dtype=float)[order]
    up = pump.swept_current(folder / "pump_up.txt", ordered)
    down = -pump.swept_current(folder / "pump_dn.txt", ordered)
    found = pump_currents(ordered, up, down)
    result = [None] * len(found)
    for place, pair in zip(order, found):
        result[place] = pair
    return result


def preset_deck(ctx):
    """The pump holding VCTRL at its preset through the filter, as through the band search."""
    vdd = ctx.corner.vdd
    return (
        "* VCTRL preset\n"
        + pump.includes(ctx)
        + f"vdd vdd 0 {vdd}\n"
        + pump.static_drive(vdd)
        + pump.reference_lines("bias", "icp_ref")
        + "* pump off with both switches open, preset on\n"
        + "xpump vdd 0 icp_ref low high low high low high pump_out charge_pump\n"
        + "xfilter 0 pump_out vctrl loop_filter\n"
        + ".control\nset num_threads=1\nop\necho PRESET $&v(vctrl)\n.endc\n.end\n"
    )


def read_preset(log):
    match = re.search(r"^PRESET\s+(\S+)", log, re.MULTILINE)
    try:
        level = float(match.group(1)) if match else float("nan")
    except ValueError:
        level = float("nan")
    if not WINDOW_LOW < level < WINDOW_HIGH:
        raise spice.SimulationError(f"the preset run gave no VCTRL inside the window ({level!r} V)")
    return level


def reset_pulse(ctx, vctrl):
    """The PFD's reset pulse with REF and FB in step, driven through its source resistors into the pump."""
    offsets = [0.0] * RESET_CYCLES
    time, columns = pump.run_transient(ctx, offsets, vctrl, "pfd_reset")
    start = pump.FIRST_EDGE + RESET_LEAD * T_REF
    up = pump.pulse_widths(time, columns["up"], ctx.corner.vdd, start)
    down = pump.pulse_widths(time, columns["dn"], ctx.corner.vdd, start)
    return float(min(up.mean(), down.mean()))


def survey(ctx, lock, preset, measured=None, confirm=None):
    """Every lock point that the search and acquire reach for TARGETS_HZ, with KVCO from grown runs.

    MEASURED, when given, receives the preset, each band's frequency there and each band's curve
    over the window with its slope runs. With CONFIRM, a function from the lock points to the keys
    (band, target) of those that set a worst figure, only those points take long runs and the rest
    keep a screened slope (screen_slope); the points it names are confirmed until all are grown.
    """
    header, netlist = ctx.header.resolve(), ctx.netlist.resolve()
    folder = (ctx.folder / "vco").resolve()
    point, ratio = lock["operating_point"], float(lock["swing_ratio"])
    preset = round(preset, 3)
    batches = itertools.count()

    # trial bands at the preset
    centre = {}

    def at_preset(bands):
        missing = [band for band in bands if band not in centre]
        if missing:
            print(f"survey: bands {', '.join(map(str, missing))} at the preset {preset:.3f} V", flush=True)
            runs = [vco.Run(band, preset) for band in missing]
            found = vco.run_points(header, netlist, folder, point, runs, name=f"preset{next(batches)}")
            centre.update({run.band: ratio * result["frequency"] for run, result in found.items()})
            vco.check_falling(centre)
        return centre

    outcomes = search_outcomes(at_preset)
    for (target, tie), bands in outcomes.items():
        print(f"survey: {target / 1e9:.2f} GHz, ties {'kept' if tie else 'cleared'}: search ends on {bands}", flush=True)

    # Each band's ends, with its preset run, place the lock; the locked band has its whole curve.
    curves = {int(lock["band"]): model.tuning_from_lock(lock)}

    def curve_of(bands):
        missing = sorted(set(bands) - curves.keys())
        if missing:
            print(f"survey: bands {', '.join(map(str, missing))} at the window's ends", flush=True)
            runs = [vco.Run(band, level) for band in missing for level in (WINDOW_LOW, WINDOW_HIGH)]
            found = vco.run_points(header, netlist, folder, point, runs, name=f"ends{next(batches)}")
            for band in missing:
                levels = {run.vctrl: ratio * result["frequency"] for run, result in found.items() if run.band == band}
                if band in centre:
                    levels[preset] = centre[band]
                order = sorted(levels)
                curves[band] = model.TuningTable(order, [levels[level] for level in order])
        return curves

    locks, misses = acquire(curve_of, outcomes)
    for target, tie, band, reason in misses:
        print(f"survey: {target / 1e9:.2f} GHz, ties {'kept' if tie else 'cleared'}: {reason} from band {band}",
              file=sys.stderr, flush=True)
    if not locks:
        raise spice.SimulationError("no search outcome locks inside the VCTRL window")

    # Grown slope at each lock point, whose pair of long runs also places it. The lock point's own
    # pair serves the point of 4.00 GHz on its band where it lies within RATIO_SPAN of it.
    pairs = {key: vco.slope_pair(key[0], vctrl) for key, vctrl in locks.items()}
    own = (int(lock["band"]), vco.TARGET_HZ)
    reused = own in locks and abs(locks[own] - float(np.mean([each[0] for each in lock["pair"]]))) <= vco.RATIO_SPAN
    placed = {}
    screened = {}
    if reused:
        placed[own] = ([(vctrl, f_hz) for vctrl, f_hz, _ in lock["pair"]], float(lock["kvco_hz_per_v"]),
                       [(vctrl, ratio * f_short) for vctrl, _, f_short in lock["pair"]], True)

    # screened slopes from short runs at every pair
    if confirm is not None:
        factor = screen_factor(lock)
        keys = [key for key in pairs if key not in placed]
        runs = sorted({run for key in keys for run in pairs[key]})
        print(f"survey: {len(runs)} short runs screen {len(keys)} lock points", flush=True)
        shorts = vco.run_points(header, netlist, folder, point, runs, name=f"screen{next(batches)}") if runs else {}
        screened.update(shorts)
        for key in keys:
            low, high = pairs[key]
            short = [(run.vctrl, ratio * shorts[run]["frequency"]) for run in (low, high)]
            kvco = screen_slope(shorts[low]["frequency"], shorts[high]["frequency"], (low, high), factor)
            placed[key] = (short, kvco, short, False)

    # A short run gives the same waveform in any batch, so a pair that the screen ran takes its
    # short runs from there rather than running them again.
    def grown_pair(runs, name):
        long = vco.grown_runs(header, netlist, folder, point, runs, name, step=vco.SLOPE_STEP)
        missing = [run for run in runs if run not in screened]
        if missing:
            screened.update(vco.run_points(header, netlist, folder, point, missing, name=f"{name}_short"))
        for run, result in long.items():
            result["short"] = screened[run]["frequency"]
            result["f_hz"] = vco.at_step(result["frequency"], vco.SLOPE_STEP)
        return long

    def lock_points_of(table):
        found, curves_now = [], dict(curves)
        for (band, target), (pair, kvco, short, grown) in sorted(table.items()):
            curves_now[band] = with_points(curves_now[band], short)
            found.append(LockPoint(band, target, pair_lock(pair, target), kvco, grown))
        return found, curves_now

    # long runs where a worst figure needs them
    waiting = [key for key in pairs if key not in placed]
    total_cpu = 0.0
    while True:
        runs = sorted({run for key in waiting for run in pairs[key]})
        if runs:
            print(f"survey: {len(locks)} lock points, {len(runs)} grown slope runs", flush=True)
            started = os.times()
            found = grown_pair(runs, f"slopes{next(batches)}")
            finished = os.times()
            total_cpu += finished.children_user + finished.children_system - started.children_user - started.children_system
            for key in waiting:
                low, high = pairs[key]
                pair = [(run.vctrl, found[run]["f_hz"]) for run in (low, high)]
                kvco = vco.pair_slope(found[low], found[high], (low, high))
                short = [(run.vctrl, ratio * found[run]["short"]) for run in (low, high)]
                placed[key] = (pair, kvco, short, True)
        points, sloped = lock_points_of(placed)
        if confirm is None:
            break
        waiting = sorted({key for key in confirm(points) if not placed[key][3]})
        if not waiting:
            break
    print(f"survey: {sum(point.grown for point in points)} of {len(points)} lock points grown, "
          f"grown slope runs took {total_cpu / 60:.2f} CPU min in ngspice", flush=True)
    if measured is not None:
        measured.update(preset=preset, centre=dict(centre), curves=sloped)
    return points, misses


def screen_factor(lock):
    """Grown slope over the short runs' slope at the lock point's own pair."""
    (v_low, _, short_low), (v_high, _, short_high) = lock["pair"]
    slope = abs(short_high - short_low) / (v_high - v_low)
    factor = float(lock["kvco_hz_per_v"]) / slope if slope > 0 else float("nan")
    if not (math.isfinite(factor) and factor > 0):
        raise ValueError(f"no screen factor from the lock point's pair {lock['pair']!r}")
    return factor


def screen_slope(short_low, short_high, runs, factor):
    """Screened KVCO magnitude: the slope of two short runs at the VCTRL of RUNS, times FACTOR."""
    span = runs[1].vctrl - runs[0].vctrl
    if not span > 0:
        raise ValueError(f"screen runs at {runs[0].vctrl!r} and {runs[1].vctrl!r} V are not in rising order")
    slope = abs(short_high - short_low) * factor / span
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError(f"no screened slope between {short_low!r} and {short_high!r} Hz")
    return slope


def pair_lock(pair, target, low=WINDOW_LOW, high=WINDOW_HIGH):
    """VCTRL at which the line through the grown PAIR ((VCTRL, Hz), (VCTRL, Hz)) reaches TARGET, kept in the window."""
    (v_low, f_low), (v_high, f_high) = pair
    if not (v_high > v_low and all(math.isfinite(value) for value in (f_low, f_high)) and f_high != f_low):
        raise ValueError(f"no lock point from the pair {pair!r}")
    vctrl = v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)
    return float(min(max(vctrl, low), high))


def with_points(table, points, low=WINDOW_LOW, high=WINDOW_HIGH):
    """TABLE with the (VCTRL, Hz) POINTS inside the window added; its own levels are kept.

    The window's ends are measured levels of every table, so added points move a lock point only
    between them and never out of the window.
    """
    levels = dict(zip(table.vctrl.tolist(), table.frequency.tolist()))
    for level, frequency in points:
        if low <= level <= high and not any(math.isclose(level, known, abs_tol=1e-6) for known in levels):
            levels[level] = frequency
    order = sorted(levels)
    return model.TuningTable(order, [levels[level] for level in order])


def sweep(params, points):
    """Bandwidth, crossover and phase margin at each lock point.

    A point is (VCTRL, KVCO) or (VCTRL, KVCO, overrides), where the overrides are fields of
    LoopParameters for that point alone, such as its pump currents.
    """
    rows = []
    for vctrl, kvco, *overrides in points:
        here = replace(params, kvco_hz_per_v=kvco, **(overrides[0] if overrides else {}))
        rows.append(
            {
                "vctrl": vctrl,
                "kvco": kvco,
                "params": here,
                "bandwidth": model.bandwidth_hz(here),
                "crossover": model.crossover_hz(here),
                "margin": model.phase_margin_deg(here),
                "reset_offset": model.reset_offset_s(here),
            }
        )
    return rows


class RestGains:
    """The pump's gain at rest by VCTRL, one pump run for each level, kept for the rest of the bench run.

    Levels are taken to the millivolt, which the lock points' placement does not beat, so that the
    survey's later calls reuse the runs. MEASURE(ctx, vctrl, name) gives the zero (s) and gain (A).
    """

    def __init__(self, ctx, measure=pump.rest_gain):
        self.ctx = ctx
        self.measure = measure
        self.found = {}
        self.cpu_s = 0.0

    def __call__(self, vctrl):
        level = round(float(vctrl), 3)
        if not math.isfinite(level):
            raise ValueError(f"no gain at rest for VCTRL {vctrl!r}")
        if level not in self.found:
            print(f"pump: gain at rest at {level:.3f} V", flush=True)
            started = cpu_seconds()
            zero, gain = self.measure(self.ctx, level, f"rest_gain_{len(self.found)}")
            self.cpu_s += cpu_seconds() - started
            if not (math.isfinite(gain) and gain > 0 and math.isfinite(zero)):
                raise ValueError(f"the pump's gain at rest at {level:.3f} V is {gain!r} A at {zero!r} s")
            print(f"pump: gain at rest {gain * 1e6:.1f} uA, zero at {zero * 1e12:+.2f} ps, at {level:.3f} V", flush=True)
            self.found[level] = (zero, gain)
        return self.found[level]


def point_rows(ctx, params, points, gains):
    """Sweep rows of POINTS, each with the pump's currents and gain at rest at its VCTRL and its own reference.

    GAINS gives (zero, gain at rest) by VCTRL. Each row keeps the bandwidth from the DC currents too.
    """
    currents = swept_currents(ctx.folder, [point.vctrl for point in points])
    overrides = [
        {"icp_up": up, "icp_down": down, "f_ref": point.target / params.divide, "rest_gain": gains(point.vctrl)[1]}
        for point, (up, down) in zip(points, currents)
    ]
    rows = sweep(params, [(point.vctrl, point.kvco, extra) for point, extra in zip(points, overrides)])
    for point, row in zip(points, rows):
        dc = replace(row["params"], rest_gain=None)
        row.update(band=point.band, target=point.target, grown=point.grown, bandwidth_dc=model.bandwidth_hz(dc))
    return rows


def gain_figures(rows):
    """Lowest and highest gain at rest over ROWS, and the highest ratio of it to the DC current."""
    gains = [row["params"].pump_gain for row in rows]
    ratios = [row["params"].pump_gain / row["params"].icp for row in rows]
    if not rows or not all(math.isfinite(value) and value > 0 for value in gains + ratios):
        raise ValueError(f"no gain at rest to judge in {len(rows)} rows")
    return {
        "pump_gain_low_ua": min(gains) * 1e6,
        "pump_gain_high_ua": max(gains) * 1e6,
        "pump_gain_ratio_high": max(ratios),
    }


def settle_from_step(rows, lock):
    """Time for a 1 ns phase step to fall under 5 ps at each swept lock point, by the edge-by-edge model.

    Each point runs with its own parameters on a straight curve of its own KVCO through its target
    at its VCTRL. The line reaches LINE_HALF_SPAN either side, so that a point at the window's end
    can still be corrected both ways.
    """
    table = model.tuning_from_lock(lock)
    sign = -1.0 if table.falling else 1.0
    times = []
    for row in rows:
        here, vctrl, kvco = row["params"], row["vctrl"], row["kvco"]
        target = here.divide * here.f_ref
        levels = vctrl + np.array([-LINE_HALF_SPAN, LINE_HALF_SPAN])
        line = model.TuningTable(levels, target + sign * kvco * (levels - vctrl))
        response = model.phase_step_response(here, line, STEP, SETTLE_CYCLES)
        try:
            times.append(model.settle_time(response.time, response.phase_error, SETTLE_BAND))
        except ValueError:
            print(f"lock point {vctrl:.3f} V: still outside 5 ps after {SETTLE_CYCLES} cycles", file=sys.stderr, flush=True)
            times.append(float(response.time[-1] - response.time[0]))
    return times


def cpu_seconds():
    """CPU time of this process and the ngspice runs it waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def measure_blocks(ctx):
    """Loop parameters at the context's corner, with the VCO lock point and the filter fit."""
    # filter cell at the corner
    print("filter: AC run of the cell", flush=True)
    log = spice.run(filter_deck(ctx), ctx.folder, "filter_ac")
    fitted = filter_values(read_admittances(log))

    # pump currents and R1
    print("pump: DC sweep of the output", flush=True)
    currents = pump.run_dc(ctx)

    # oscillator lock point and tuning curve
    print("vco: lock point", flush=True)
    lock = vco.lock_point(ctx.header, ctx.netlist, ctx.folder / "vco", vco.ratio_guess(ctx.corner))

    # pump currents at the lock point
    ((up, down),) = swept_currents(ctx.folder, [lock["vctrl"]])
    pumped = {"icp_up_ua": up * 1e6, "icp_dn_ua": down * 1e6}
    params = model.parameters_from_benches(pumped, lock, {**fitted, "r1": currents["r1_ohm"]})
    return params, lock, fitted


def main(argv=None):
    ctx = context.make("model", argv)
    print(f"model bench at {ctx.corner.name} in {ctx.folder}", flush=True)

    params, lock, fitted = measure_blocks(ctx)
    used = cpu_seconds()

    # PFD reset pulse at the lock point
    print("pfd: reset pulse with the pump as its load", flush=True)
    params = replace(params, reset_pulse=reset_pulse(ctx, lock["vctrl"]))

    # The relock row's run at 105 C takes no gain at rest: none of its rows reads the linear loop,
    # and leaving the locked bandwidth and margin out costs nothing where a pump run costs CPU.
    title = header_title(ctx.header)
    if not judges_window(ctx.corner, title):
        print(
            f"sweep, jitter and cold start: not run; this is the relock row's run at {ctx.corner.temp:g} C "
            f"({title!r}), where no bandwidth, phase margin, jitter or cold-start row judges the bench; "
            "the pump's gain at rest is not measured, so the locked bandwidth and phase margin are not printed",
            flush=True,
        )
        woken = {}
        if relock.judges(ctx.corner):
            preset = read_preset(spice.run(preset_deck(ctx), ctx.folder, "preset_op"))
            woken = relock.row(ctx, params, lock, preset)
        print_figures({**locked_figures(params, lock, fitted), **woken, "cpu_s": cpu_seconds()})
        return 0

    # gain at rest at the lock point of 4.00 GHz
    gains = RestGains(ctx)
    params = replace(params, rest_gain=gains(lock["vctrl"])[1])

    # lock points that the search can reach
    print("preset: VCTRL held by the pump for the band search", flush=True)
    preset = read_preset(spice.run(preset_deck(ctx), ctx.folder, "preset_op"))
    measured = {}
    low, high = bandwidth_window()

    # The rows' picks are grown; the lowest and highest bandwidth and KVCO printed beside them may
    # come from screened points, as each lock point's line says.
    def setting_worst(points):
        rows = point_rows(ctx, params, points, gains)
        picks = (worst_point(rows, "bandwidth", low, high), worst_point(rows, "margin"))
        return [(row["band"], row["target"]) for row in picks]

    points, misses = survey(ctx, lock, preset, measured, setting_worst)
    added_cpu = cpu_seconds() - used

    # sweep them with the pump's currents and gain at rest there
    rows = point_rows(ctx, params, points, gains)
    for point, row in zip(points, rows):
        print(
            f"lock point: {point.target / 1e9:.2f} GHz on band {point.band} at {row['vctrl']:.3f} V, "
            f"KVCO {row['kvco'] / 1e6:.1f} MHz/V ({'grown' if point.grown else 'screened'}), "
            f"Icp {row['params'].icp * 1e6:.1f} uA, gain at rest {row['params'].pump_gain * 1e6:.1f} uA, "
            f"bandwidth {row['bandwidth'] / 1e6:.3f} MHz ({row['bandwidth_dc'] / 1e6:.3f} MHz from the DC current), "
            f"margin {row['margin']:.1f} deg",
            flush=True,
        )
    print(f"pump: {len(gains.found)} gain at rest runs took {gains.cpu_s / 60:.2f} CPU min", flush=True)
    settling = settle_from_step(rows, lock)

    # run the logic's cold start in Icarus around the edge-by-edge model
    used = cpu_seconds()
    cold = coldstart.measure(ctx.folder / "coldstart", params, measured, TARGETS_HZ, ctx.corner.name)
    cold["cold_start_cpu_s"] = cpu_seconds() - used

    # random jitter at the lock point of 4.00 GHz
    before = cpu_seconds()
    noise_figures = jitter.run(ctx, params, lock)
    noise_figures["jitter_cpu_s"] = cpu_seconds() - before

    # pick the worst and print
    narrowest = worst_point(rows, "bandwidth", low, high)
    least = worst_point(rows, "margin")
    chords = lock_points(lock)
    bandwidths = [row["bandwidth"] for row in rows]
    offsets = [row["reset_offset"] for row in rows]

    figures = {
        "bandwidth_mhz": narrowest["bandwidth"] / 1e6,
        "bandwidth_worst_band": narrowest["band"],
        "bandwidth_worst_target_ghz": narrowest["target"] / 1e9,
        "bandwidth_worst_vctrl_v": narrowest["vctrl"],
        "bandwidth_worst_kvco_mhz_per_v": narrowest["kvco"] / 1e6,
        "phase_margin_deg": least["margin"],
        "phase_margin_worst_band": least["band"],
        "phase_margin_worst_target_ghz": least["target"] / 1e9,
        "phase_margin_worst_vctrl_v": least["vctrl"],
        "phase_margin_worst_kvco_mhz_per_v": least["kvco"] / 1e6,
        "bandwidth_low_mhz": min(bandwidths) / 1e6,
        "bandwidth_high_mhz": max(bandwidths) / 1e6,
        "crossover_mhz_at_worst_margin": least["crossover"] / 1e6,
        "lock_points": len(rows),
        "lock_points_grown": sum(point.grown for point in points),
        "search_misses": len(misses),
        "kvco_low_mhz_per_v": min(row["kvco"] for row in rows) / 1e6,
        "kvco_high_mhz_per_v": max(row["kvco"] for row in rows) / 1e6,
        "locked_band_chord_low_mhz_per_v": min(kvco for _, kvco in chords) / 1e6,
        "locked_band_chord_high_mhz_per_v": max(kvco for _, kvco in chords) / 1e6,
        "preset_v": preset,
        "icp_low_ua": min(row["params"].icp for row in rows) * 1e6,
        "icp_high_ua": max(row["params"].icp for row in rows) * 1e6,
        **gain_figures(rows),
        "reset_offset_worst_ps": largest(offsets) * 1e12,
        "settle_1ns_worst_us": max(settling) * 1e6,
        **locked_figures(params, lock, fitted),
        **cold,
        **noise_figures,
        "rest_gain_runs": len(gains.found),
        "rest_gain_cpu_s": gains.cpu_s,
        "added_cpu_s": added_cpu,
        "cpu_s": cpu_seconds(),
    }
    print_figures(figures)
    return 0


def judges_window(corner, header_title=""):
    """True where the bandwidth, phase margin, jitter and cold-start rows judge the run.

    They judge a signed-off corner at its own temperature. The relock row runs this bench again at
    105 C at every corner, and signoff's header titles that run with its setting ("* ss_hot
    temp=105"), which at ss_hot is the only sign of it. A corner not signed off, run by hand, is
    swept too.
    """
    if re.search(r"\btemp\s*=", header_title):
        return False
    own = kit.CORNERS.get(corner.name)
    return own is None or abs(corner.temp - own.temp) < 0.5


def header_title(path):
    """First line of the header that signoff or the bench wrote."""
    with open(path) as handle:
        return handle.readline().strip()


def locked_figures(params, lock, fitted):
    """Figures of the loop at the lock point of 4.00 GHz, with the block values the model takes.

    The locked bandwidth and phase margin come from the pump's gain at rest, and are left out where
    PARAMS holds none rather than taken from the DC current.
    """
    loop = {}
    if params.rest_gain is not None:
        loop = {
            "locked_bandwidth_mhz": model.bandwidth_hz(params) / 1e6,
            "locked_phase_margin_deg": model.phase_margin_deg(params),
            "locked_pump_gain_ua": params.rest_gain * 1e6,
        }
    return {
        "locked_band": lock["band"],
        "locked_vctrl_v": lock["vctrl"],
        "locked_kvco_mhz_per_v": lock["kvco_hz_per_v"] / 1e6,
        **loop,
        "icp_up_ua": params.icp_up * 1e6,
        "icp_dn_ua": params.icp_down * 1e6,
        "reset_pulse_ps": params.reset_pulse * 1e12,
        "r1_kohm": params.r1 / 1e3,
        "r1_ac_kohm": fitted["r1"] / 1e3,
        "c1_pf": params.c1 * 1e12,
        "c2_pf": params.c2 * 1e12,
        "r3_kohm": params.r3 / 1e3,
        "c3_pf": params.c3 * 1e12,
        "varactor_port_pf": params.varactor_port * 1e12,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
