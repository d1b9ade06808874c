"""Relock of the logic around the loop model after standby"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

import model
from hilpll import spice
from hilpll.bench import coldstart, sensitivity, vco

# standby times of the row, in seconds
STANDBY_TIMES = (1e-6, 10e-6, 100e-6, 1e-3)
TRIM_CODES = (0, 8, 15)
SETTLE_BAND = coldstart.SETTLE_BAND

# transistor wake runs
WAKE_EDGE = 1e-9
VCO_RUN = 400e-9
VCO_STEP = 10e-12
START_SWING = 0.2
# The run stops once the tank's swing is twice the start's, because an oscillating tank costs most
# of the run.
STOP_LEVEL = 0.4
BIAS_RUN = 4e-6
BIAS_STEP = 1e-9
RECOVERY_BAND = 0.01
# rail read after the wake: at the dividers' release, and 1 and 3 us on
RAIL_READS = (0.2e-6, 1e-6, 3e-6)
# high_po_1p41 strip, ohms a micron of length
LOAD_OHM_PER_UM = 319 / 1.41
LEAK_LOW, LEAK_HIGH, LEAK_STEP = 0.3, 1.5, 0.05

# Icarus run: cycles held in lock before standby, and watched after each wake
LOCK_LIMIT_CYCLES = 6000
HELD_CYCLES = 100
WATCH_CYCLES = 1000
# the phase error must stay inside the band over at least this many edges at the end of a watch
QUIET_EDGES = 100

CASES_MODULE = "relock_harness"


class RelockError(RuntimeError):
    pass


# transistor decks

def _edge_source(name, node, before, after, edge=WAKE_EDGE):
    """A control stepped at EDGE through a 1 kOhm kit resistor."""
    return (
        f"v{name} {name}_source 0 pwl(0 {before} {edge:g} {before} {edge + 50e-12:g} {after})\n"
        f"X{name}_drive {name}_source {node} 0 sky130_fd_pr__res_high_po_0p35 l=1.1\n"
    )


def vco_wake_deck(ctx, band, vctrl, trim):
    """The loaded VCO, its bias and rail at their standby operating point, woken at WAKE_EDGE."""
    vdd = ctx.corner.vdd
    body, _ = vco.bench_netlist(ctx.header, ctx.netlist, band, vctrl, trim, supply=f"{vdd}")
    for static, woken in (
        (vco.driven("standby", "lp", 0), _edge_source("standby", "lp", vdd, 0)),
        (vco.driven("enable", "en", f"{vdd}"), _edge_source("enable", "en", 0, vdd)),
    ):
        if static not in body:
            raise RelockError(f"the VCO bench netlist has no line {static.splitlines()[0]!r} to replace")
        body = body.replace(static, woken)
    return "\n".join([
        f"VCO wake at trim code {trim}",
        body,
        "* A probe outside the circuit carries the tank's swing, because a stop condition takes one node.",
        "btank_probe tank_probe 0 v=v(p)-v(n)",
        ".control",
        "set num_threads=1",
        f"stop when v(tank_probe) > {STOP_LEVEL}",
        f"tran {VCO_STEP:g} {VCO_RUN:g} 0 {VCO_STEP:g}",
        f"wrdata vco_wake_{trim}.txt v(p) v(n)",
        ".endc",
        ".end",
    ]) + "\n"


def read_start(path):
    """Start time after enable in seconds, or None when the tank did not reach START_SWING in the run.

    A run that stopped short without that swing raises.
    """
    time, columns = spice.read_wrdata(path, ("p", "n"))
    tank = columns["p"] - columns["n"]
    if not (np.all(np.isfinite(tank)) and np.all(np.isfinite(time))):
        raise spice.SimulationError(f"{path} holds a value that is not a number")
    above = np.flatnonzero((tank >= START_SWING) & (time > WAKE_EDGE))
    if above.size:
        return float(time[above[0]] - WAKE_EDGE)
    if time[-1] < VCO_RUN * (1 - 1e-6):
        raise spice.SimulationError(
            f"{path}: the run stopped at {time[-1] * 1e9:.1f} ns without a {START_SWING} V swing"
        )
    return None


def load_length(rail_v, current_a):
    """Length in um of the kit strip that draws CURRENT_A from a rail at RAIL_V."""
    if not (math.isfinite(rail_v) and math.isfinite(current_a) and rail_v > 0 and current_a > 0):
        raise ValueError(f"no load for {current_a!r} A at {rail_v!r} V")
    return rail_v / current_a / LOAD_OHM_PER_UM


def bias_wake_deck(ctx, core_current):
    """Bias, rail and pump reference at their standby operating point, woken at WAKE_EDGE.

    A kit resistor switched on at the wake draws the core current that the VCO bench measured at
    the grown swing, and stands in for the core on the rail.
    """
    vdd = ctx.corner.vdd
    return "".join([
        "Bias and rail wake\n",
        f'.include "{ctx.header}"\n',
        f'.include "{ctx.netlist}"\n',
        ".options method=trap\n",
        f"vsupply vdd 0 {vdd}\n",
        _edge_source("standby", "lp", vdd, 0),
        _edge_source("enable", "en", 0, vdd),
        "xbias vdd 0 lp vref nbias icp_ref bias_gen\n",
        "xldo vdd 0 vref nbias lp rail ldo\n",
        "vpump vdd pump_top 0\n",
        "Xpump_diode icp_ref icp_ref pump_top vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 "
        "ad=2.32 as=4.64 pd=16.58 ps=33.16\n",
        "Xload_switch rail en load 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.5 as=6.5 pd=50 ps=50\n",
        f"Xload load 0 0 sky130_fd_pr__res_high_po_1p41 l={load_length(1.0, core_current):.3f}\n",
        "Xrail_wire rail 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n",
        ".control\n",
        "set num_threads=1\n",
        f"tran {BIAS_STEP:g} {BIAS_RUN:g} 0 {BIAS_STEP:g}\n",
        f"meas tran rail_final avg v(rail) from={BIAS_RUN * 0.9:g} to={BIAS_RUN:g}\n",
        f"meas tran icp_final avg i(vpump) from={BIAS_RUN * 0.9:g} to={BIAS_RUN:g}\n",
        "let rail_error = abs(v(rail) / rail_final - 1)\n",
        "let icp_error = abs(i(vpump) / icp_final - 1)\n",
        f"meas tran rail_settled when rail_error={RECOVERY_BAND} cross=last from={WAKE_EDGE:g} to={BIAS_RUN:g}\n",
        f"meas tran icp_settled when icp_error={RECOVERY_BAND} cross=last from={WAKE_EDGE:g} to={BIAS_RUN:g}\n",
        f"meas tran rail_asleep find v(rail) at={WAKE_EDGE:g}\n",
        f"let rail_us = (rail_settled - {WAKE_EDGE:g}) * 1e6\n",
        f"let icp_us = (icp_settled - {WAKE_EDGE:g}) * 1e6\n",
        *[f"meas tran rail_{index} find v(rail) at={WAKE_EDGE + at:g}\n" for index, at in enumerate(RAIL_READS)],
        "echo BIAS_WAKE $&rail_us $&icp_us $&rail_asleep $&rail_final $&icp_final "
        + " ".join(f"$&rail_{index}" for index in range(len(RAIL_READS))) + "\n",
        "wrdata bias_wake.txt v(rail)\n",
        ".endc\n.end\n",
    ])


def read_bias_wake(log):
    """Rail and pump reference recovery in seconds, and the rail asleep and awake, from the bias deck."""
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["BIAS_WAKE"]:
            try:
                values = [float(value) for value in parts[1:]]
            except ValueError:
                break
            if len(values) != 5 + len(RAIL_READS) or not all(math.isfinite(value) for value in values):
                break
            rail_us, icp_us, asleep, awake, icp, *reads = values
            return {"rail_s": rail_us * 1e-6, "icp_s": icp_us * 1e-6, "rail_asleep_v": asleep,
                    "rail_awake_v": awake, "icp_ref_a": abs(icp),
                    "rail_error_v": {at: level - awake for at, level in zip(RAIL_READS, reads)}}
    raise spice.SimulationError("the bias wake run did not print its recovery times")


def rail_offset(time, rail, awake, slope, edge=WAKE_EDGE):
    """(times after the wake, Hz) of the tank's offset while the rail recovers, at SLOPE Hz/V."""
    time, rail = np.asarray(time, dtype=float), np.asarray(rail, dtype=float)
    after = time >= edge
    if after.sum() < 2 or not (np.all(np.isfinite(rail)) and math.isfinite(awake) and math.isfinite(slope)):
        raise RelockError("the rail's recovery holds no run after the wake, or a value that is not a number")
    return (time[after] - edge).tolist(), (slope * (rail[after] - awake)).tolist()


def leak_deck(ctx):
    """The pump tri-stated in standby with its bias in low-power mode, into the filter, VCTRL swept."""
    vdd = ctx.corner.vdd
    return "".join([
        "Standby leakage into VCTRL\n",
        f'.include "{ctx.header}"\n',
        f'.include "{ctx.netlist}"\n',
        f"vhigh high_src 0 {vdd}\n",
        "vlow low_src 0 0\n",
        "xhigh high_src high 0 sky130_fd_pr__res_high_po_0p35 l=1\n",
        "xlow low_src low 0 sky130_fd_pr__res_high_po_0p35 l=1\n",
        f"vdd vdd 0 {vdd}\n",
        "* bias in low-power mode, pump off with the preset open and the PFD in reset\n",
        "xbias vdd 0 high bias_vref bias_nbias icp_ref bias_gen\n",
        "xpump vdd 0 icp_ref low low low high low high vcp charge_pump\n",
        "xfilter 0 vcp vctrl loop_filter\n",
        "vhold vctrl 0 dc 0.9\n",
        ".control\n",
        "set num_threads=1\n",
        f"dc vhold {LEAK_LOW} {LEAK_HIGH + LEAK_STEP / 10:g} {LEAK_STEP}\n",
        "wrdata leak.txt -i(vhold)\n",
        ".endc\n.end\n",
    ])


def read_leak(path):
    """(VCTRL levels, current drawn from VCTRL) of the leakage sweep."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise spice.SimulationError(f"{path} is not a sweep of one current")
    levels, drawn = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(drawn)) and np.all(np.diff(levels) > 0)):
        raise spice.SimulationError(f"{path} holds a current that is not a number, or levels out of order")
    return levels, drawn


def leakage_at(levels, drawn, level):
    """Current drawn from VCTRL at LEVEL, inside the swept range only."""
    level = float(level)
    if not levels[0] <= level <= levels[-1]:
        raise RelockError(f"VCTRL {level:.3f} V lies outside the leakage sweep {levels[0]:.2f} to {levels[-1]:.2f} V")
    return float(np.interp(level, levels, drawn))


def wake_figures(ctx, band, vctrl, folder, core_current):
    """Standby leakage, VCO start at each trim code and bias recovery at the context's corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # leakage into VCTRL in standby
    print("relock: standby leakage into VCTRL, pump and filter", flush=True)
    spice.run(leak_deck(ctx), folder, "leak")
    levels, drawn = read_leak(folder / "leak.txt")
    found = {"leak_levels": levels.tolist(), "leak_drawn": drawn.tolist()}

    # bias and rail recovery
    print("relock: bias and rail wake from their standby operating point", flush=True)
    found["bias"] = read_bias_wake(spice.run(bias_wake_deck(ctx, core_current), folder, "bias_wake"))
    time, columns = spice.read_wrdata(folder / "bias_wake.txt", ("rail",))

    # rail pushing of the awake VCO at the lock point
    print(f"relock: rail pushing of the VCO at band {band}, VCTRL {vctrl:.3f} V", flush=True)
    point = vco.operating_point(ctx.header, ctx.netlist, folder, name="push_operating_point")
    pushed = sensitivity.grown_sensitivities(ctx.header, ctx.netlist, folder / "push", point, band, vctrl, ("rail",))
    found["pushing_hz_per_v"] = pushed["rail_hz_per_v"]
    found["rail_offset"] = rail_offset(time, columns["rail"], found["bias"]["rail_awake_v"], found["pushing_hz_per_v"])

    # VCO start at each trim code
    found["vco_start"] = {}
    for trim in TRIM_CODES:
        print(f"relock: VCO wake at trim code {trim}, band {band}, VCTRL {vctrl:.3f} V", flush=True)
        spice.run(vco_wake_deck(ctx, band, vctrl, trim), folder, f"vco_wake_{trim}", stops=True)
        found["vco_start"][trim] = read_start(folder / f"vco_wake_{trim}.txt")
    return found


# droop and the model's wake

def droop(params, voltages, leakage, duration):
    """The filter's three voltages after DURATION asleep with LEAKAGE (A) drawn from the pump's output.

    The leakage run holds VCTRL and reads the pump's leak through R3, so the current is drawn where
    the pump leaks; over microseconds only C2 and C3 carry it.
    """
    duration, leakage = float(duration), float(leakage)
    if not (math.isfinite(duration) and duration >= 0):
        raise RelockError(f"a standby of {duration!r} s")
    if not math.isfinite(leakage):
        raise RelockError(f"the standby leakage is {leakage!r} A, not a number")
    return model.FilterNetwork(params).advance(np.asarray(voltages, dtype=float), -leakage, duration)


class RelockDrive(coldstart.ModelDrive):
    """The model stepped by the logic as in the cold start, asleep in standby and woken by the logic.

    Standby stops the loop as a divider reset does. While asleep the filter droops by the leakage
    at the VCTRL it was left at, and at the next release the dividers start from the drooped
    filter. The tank starts START_DELAY after the VCO's enable, so a release before that moves the
    divider's first edge to the tank's start. RAIL_OFFSET, (times after the enable, Hz), is the
    tank's offset while the rail recovers from standby.
    """

    def __init__(self, params, bands, period, leak_levels, leak_drawn, start_delay, rail_offset=None):
        super().__init__(params, bands, period)
        self.rail_offset = None if rail_offset is None else [np.asarray(column, dtype=float) for column in rail_offset]
        self.leak_levels = np.asarray(leak_levels, dtype=float)
        self.leak_drawn = np.asarray(leak_drawn, dtype=float)
        self.start_delay = float(start_delay)
        if not (math.isfinite(self.start_delay) and self.start_delay >= 0):
            raise RelockError(f"a VCO start delay of {start_delay!r} s")
        self.enabled_at = None
        self.asleep = None
        self.wakes = []

    def falling_edge(self, time, outputs):
        time = float(time)
        if not outputs["vco_en"]:
            self.enabled_at = None
        elif self.enabled_at is None:
            self.enabled_at = time - self.period / 2
        running = outputs["vco_en"] and outputs["div_en"] and not outputs["bias_lp"]

        # enter standby: the loop stops as on a divider reset
        if self.loop is not None and not running:
            if outputs["div_rst_n"]:
                raise RelockError(f"the VCO was turned off at {time * 1e6:.3f} us with the dividers running")
            edges, low = super().falling_edge(time, {**outputs, "vco_en": 1, "div_en": 1, "bias_lp": 0})
            vctrl = float(self.voltages[2])
            leakage = leakage_at(self.leak_levels, self.leak_drawn, vctrl)
            self.asleep = {"from": low, "vctrl_before": vctrl, "leakage": leakage, "run": len(self.runs)}
            return edges, low

        # wake: droop over the time asleep, then start the dividers
        if self.loop is None and self.asleep is not None and running and outputs["div_rst_n"]:
            if outputs["vctrl_preset"]:
                raise RelockError(f"the preset was on at the release after standby, {time * 1e6:.3f} us")
            asleep = self.asleep
            self.voltages = droop(self.params, self.voltages, asleep["leakage"], time - asleep["from"])
            asleep.update(until=time, vctrl_after=float(self.voltages[2]))
            self.wakes.append(asleep)
            self.asleep = None
        return super().falling_edge(time, outputs)

    def _start(self, time, band, pump):
        super()._start(time, band, pump)
        if self.enabled_at is None:
            raise RelockError(f"the dividers were released at {time * 1e6:.3f} us with the VCO off")
        tank = self.enabled_at + self.start_delay
        self.tank_late = max(0.0, tank - self.origin)
        if self.tank_late > 0:
            self.loop.start_divider(self.origin + self.tank_late)
        if self.wakes and self.wakes[-1].get("tank_late") is None and self.wakes[-1]["until"] == time:
            self.wakes[-1].update(tank_late=self.tank_late, enabled=self.enabled_at, run=len(self.runs))
            if self.rail_offset is not None:
                times, offsets = self.rail_offset
                self.loop.offset = model.edges.offset_function((self.enabled_at + times, offsets))


# the relock figure

def relock_time(wake, origin, period, feedback, tolerance=SETTLE_BAND, quiet=QUIET_EDGES):
    """Wake request to the feedback edge from which every phase error stays within TOLERANCE.

    At least QUIET edges inside TOLERANCE must close the run, so that a run cut off while the error
    passes through zero is not taken as settled.
    """
    wake = float(wake)
    if not math.isfinite(wake):
        raise ValueError(f"the wake request at {wake!r} s is not a number")
    edges, errors = coldstart.phase_errors(origin, period, feedback)
    if edges[0] < wake:
        raise ValueError("a feedback edge of the relock comes before its wake request")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if edges.size - first < quiet:
        raise ValueError(f"the phase error is {errors[-1] * 1e12:.2f} ps at the run's last edge, "
                         f"{(edges[-1] - wake) * 1e6:.3f} us after the wake, and was outside "
                         f"{tolerance * 1e12:g} ps {edges.size - first} edges before")
    return float(edges[first] - wake), float(np.max(np.abs(errors)))


def worst(results):
    """The entry of RESULTS, each with relock_s, that relocks last."""
    if not results:
        raise RelockError("no relock ran")
    return max(results, key=lambda item: item["relock_s"])


def figures(outcome, standby_times=STANDBY_TIMES):
    """Relock after each standby time from the harness's OUTCOME; a failed or short run raises RelockError."""
    if outcome.get("error"):
        raise RelockError(f"the harness stopped: {outcome['error']}")
    if outcome.get("lock") is None:
        raise RelockError(f"no lock before standby within {outcome.get('cycles')} reference cycles")
    wakes, runs = outcome.get("wakes", []), outcome.get("runs", [])
    if len(wakes) != len(standby_times):
        raise RelockError(f"{len(wakes)} wakes for {len(standby_times)} standby times")
    results = []
    for standby, wake in zip(standby_times, wakes):
        if wake.get("run") is None or wake["run"] >= len(runs) or wake.get("request") is None:
            raise RelockError(f"the wake after {standby * 1e6:g} us of standby started no run")
        run = runs[wake["run"]]
        try:
            relock, peak = relock_time(wake["request"], run["origin"], outcome["period"], run["feedback"])
        except ValueError as error:
            raise RelockError(f"after {standby * 1e6:g} us of standby: {error}") from None
        results.append({**wake, "standby_s": standby, "relock_s": relock, "peak_s": peak})
    return results


# run the logic in Icarus

def read_settings(data):
    """The relock part of the harness's inputs, checked; a garbled one raises ValueError."""
    try:
        section = data["relock"]
        band = int(section["band"])
        levels = [float(value) for value in section["leak_levels"]]
        drawn = [float(value) for value in section["leak_drawn"]]
        delay = float(section["start_delay_s"])
        standby = [float(value) for value in section["standby_s"]]
        offset = [[float(value) for value in column] for column in section["rail_offset"]]
        model.edges.offset_function(offset)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"the relock inputs are garbled: {type(error).__name__} {error}") from None
    if band not in coldstart.BANDS:
        raise ValueError(f"band {band} is not a band code")
    if len(levels) != len(drawn) or len(levels) < 2:
        raise ValueError(f"{len(levels)} leakage levels for {len(drawn)} currents")
    if not all(math.isfinite(value) for value in levels + drawn) or np.any(np.diff(levels) <= 0):
        raise ValueError("the leakage sweep holds a value that is not a number, or levels out of order")
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError(f"a VCO start delay of {delay!r} s")
    if not standby or not all(math.isfinite(value) and value > 0 for value in standby):
        raise ValueError(f"standby times {standby!r}")
    return {"band": band, "leak_levels": levels, "leak_drawn": drawn, "start_delay_s": delay, "standby_s": standby,
            "rail_offset": offset}


def write_inputs(path, params, preset, lock, leak, start_delay, rail_offset, standby=STANDBY_TIMES, source=""):
    """The cold start's inputs for the lock point's band alone, with the relock's settings added.

    The logic is set to the band by hand, so the band's value at the preset, taken from its curve,
    is never read with the dividers running.
    """
    band = int(lock["band"])
    curve = model.tuning_from_lock(lock)
    path = coldstart.write_inputs(path, params, preset, {band: float(curve(preset))}, {band: curve}, source)
    data = json.loads(Path(path).read_text())
    data["relock"] = {"band": band, "leak_levels": list(leak[0]), "leak_drawn": list(leak[1]),
                      "start_delay_s": float(start_delay), "standby_s": list(standby),
                      "rail_offset": [list(column) for column in rail_offset]}
    read_settings(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return path


def start_delay(starts):
    """The latest VCO start over the trim codes; a code whose tank did not start raises RelockError."""
    if not starts:
        raise RelockError("no VCO start was run")
    missing = [str(trim) for trim, value in sorted(starts.items()) if value is None]
    if missing:
        raise RelockError(f"the VCO did not start within {VCO_RUN * 1e9:g} ns of its enable at trim code "
                          f"{', '.join(missing)}")
    return max(starts.values())


def measure(folder, params, lock, wake, preset, corner=""):
    """Relock after each standby time of the row, from the wake figures WAKE; prints them and returns the figures."""
    folder = Path(folder)
    band, vctrl = int(lock["band"]), float(lock["vctrl"])
    starts = wake["vco_start"]
    bias = wake["bias"]
    levels, drawn = np.asarray(wake["leak_levels"]), np.asarray(wake["leak_drawn"])
    leak = leakage_at(levels, drawn, vctrl)
    capacitance = params.c1 + params.c2 + params.c3_total
    print(f"relock: standby leakage {leak * 1e12:.2f} pA drawn from VCTRL at {vctrl:.3f} V "
          f"({leakage_at(levels, drawn, preset) * 1e12:.2f} pA at the preset {preset:.3f} V), "
          f"{leak / capacitance:.4f} mV/ms on {capacitance * 1e12:.2f} pF", flush=True)
    for trim, value in sorted(starts.items()):
        shown = "no start" if value is None else f"{value * 1e9:.1f} ns"
        print(f"relock: VCO start after enable at trim code {trim}: {shown} (run of {VCO_RUN * 1e9:g} ns)", flush=True)
    print(f"relock: rail {bias['rail_asleep_v']:.3f} V in standby, within 1 % of {bias['rail_awake_v']:.4f} V "
          f"{bias['rail_s'] * 1e6:.3f} us after the wake; pump reference within 1 % after "
          f"{bias['icp_s'] * 1e6:.3f} us", flush=True)
    errors = ", ".join(f"{error * 1e3:+.2f} mV at {at * 1e6:g} us" for at, error in bias["rail_error_v"].items())
    print(f"relock: rail against its awake level after the wake: {errors}", flush=True)
    times, offsets = (np.asarray(column) for column in wake["rail_offset"])
    shown = ", ".join(f"{np.interp(at, times, offsets) / 1e6:+.2f} MHz at {at * 1e6:g} us" for at in RAIL_READS)
    print(f"relock: rail pushing {wake['pushing_hz_per_v'] / 1e6:.1f} MHz/V at the lock point, so the tank runs "
          f"{shown} after the wake", flush=True)

    found = {"relock_leak_pa": leak * 1e12, "relock_rail_pushing_mhz_per_v": wake["pushing_hz_per_v"] / 1e6, "relock_rail_recovery_us": bias["rail_s"] * 1e6,
             "relock_bias_recovery_us": bias["icp_s"] * 1e6,
             "relock_rail_error_at_release_mv": bias["rail_error_v"][RAIL_READS[0]] * 1e3,
             "relock_rail_error_3us_mv": bias["rail_error_v"][RAIL_READS[-1]] * 1e3}
    for trim, value in sorted(starts.items()):
        if value is not None:
            found[f"relock_vco_start_trim{trim}_ns"] = value * 1e9
    try:
        delay = start_delay(starts)
        partial = False
    except RelockError as error:
        print(f"relock: not measured: {error}", file=sys.stderr, flush=True)
        started = [value for value in starts.values() if value is not None]
        if not started:
            return found
        delay, partial = max(started), True
        print(f"relock: run with the trim codes that started only, so relock_us is not printed", flush=True)

    # the logic around the model
    inputs = write_inputs(folder / "inputs.json", params, preset, lock, (levels, drawn), delay, wake["rail_offset"],
                          source=corner)
    outcome = coldstart.run(folder, params, inputs, corner=corner, module=CASES_MODULE)
    try:
        results = figures(outcome)
    except RelockError as error:
        print(f"relock: not measured: {error}", file=sys.stderr, flush=True)
        return found
    for item in results:
        dropped = "" if item.get("lost") is None else f", lock dropped by the logic {item['lost'] * 1e6:.3f} us in"
        print(
            f"relock: {item['standby_s'] * 1e6:g} us of standby{dropped}, VCTRL {item['vctrl_before']:.4f} to "
            f"{item['vctrl_after']:.4f} V ({(item['vctrl_before'] - item['vctrl_after']) * 1e3:.4f} mV of droop), "
            f"tank {item['tank_late'] * 1e9:.1f} ns late at the release, peak error {item['peak_s'] * 1e12:.1f} ps, "
            f"under 5 ps {item['relock_s'] * 1e6:.3f} us after the wake request",
            flush=True,
        )
    latest = worst(results)
    print("relock: applied: standby droop from the pump's and filter's leakage at the lock point's VCTRL; the "
          "VCO's latest start over trim codes 0, 8 and 15 as a later first divider edge; the rail's recovery "
          "from its standby level as a frequency offset, its error in the bias run times the rail pushing, for "
          "every standby time alike", flush=True)
    print("relock: not applied: the pump reference's recovery (the model's pump current is constant), the first "
          "edge's phase error from the release retimer, the tank's frequency while its swing grows, VCTRL's kick "
          "at the pump's enable and at standby entry, the leakage of the varactors and the VCTRL monitor, the "
          "core's own current on the rail (a resistor stands for it), and every lock point but the 4.00 GHz one",
          flush=True)
    name = "relock_started_codes_us" if partial else "relock_us"
    found.update({
        name: latest["relock_s"] * 1e6,
        "relock_worst_standby_us": latest["standby_s"] * 1e6,
        "relock_droop_1ms_mv": (results[-1]["vctrl_before"] - results[-1]["vctrl_after"]) * 1e3,
        "relock_start_delay_ns": delay * 1e9,
        "relock_band": band,
        "relock_lock_dropped": sum(item.get("lost") is not None for item in results),
    })
    return found


def judges(corner):
    """True at 105 C, the relock row's temperature."""
    return abs(corner.temp - 105) < 0.5


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def row(ctx, params, lock, preset):
    """Wake figures at the context's corner and the relock of the logic around the model, with their CPU time."""
    used = cpu_seconds()
    try:
        wake = wake_figures(ctx, int(lock["band"]), float(lock["vctrl"]), ctx.folder / "wake",
                            float(lock["core_current_a"]))
    except (spice.SimulationError, RelockError, ValueError, OSError) as error:
        print(f"relock: not measured: a wake run failed: {error}", file=sys.stderr, flush=True)
        return {"relock_cpu_s": cpu_seconds() - used}
    spent = cpu_seconds() - used
    print(f"relock: wake runs took {spent:.1f} CPU s", flush=True)
    found = measure(ctx.folder / "relock", params, lock, wake, preset, ctx.corner.name)
    found.update(relock_wake_cpu_s=spent, relock_cpu_s=cpu_seconds() - used)
    return found
