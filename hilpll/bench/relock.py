"""Relock of the logic around the loop model after standby"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import model
from hilpll import kit, spice
from hilpll.measure import crossings, window_mean
from hilpll.bench import coldstart, release, sensitivity, vco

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
BIAS_STEP = 1e-9
# The core's load: strips of high_po_1p41 in parallel behind a switch, sized from two trial lengths
# at the corner, because each strip's contacts add several hundred ohms to its length's share.
LOAD_STRIPS = 4
LOAD_TRIALS_UM = (5.0, 50.0)
LOAD_RAIL_V = 1.0
LOAD_SWITCH = "sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.5 as=6.5 pd=50 ps=50"
LEAK_LOW, LEAK_HIGH, LEAK_STEP = 0.3, 1.5, 0.05

# wake bench: standby times run on transistors, and the reads after the wake
WAKE_STANDBY = (1e-6, 1e-3)
READS = (0.2e-6, 1e-6, 3e-6)
ENTRY_EDGE = 1e-9
STANDBY_STEP = 1e-9
RAIL_RUN = READS[-1] + 20e-9
FREQUENCY_WINDOW = 4e-9
OFFSET_STEP = 2e-9
REFERENCE_PERIOD = 8e-9
CONTROLLER = kit.ROOT / "rtl" / "standby_ctrl.sv"
FILTER_NODES = ("xfilter.zero", "filter_in", "vctrl")
TANK_COLUMNS = ("p", "n", "vdd_vco", "vctrl", "vtrim")
RAIL_COLUMNS = ("vdd_vco", "vtrim", "vctrl", "filter_in", "xfilter.zero")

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

def _steps_source(name, node, steps, edge=50e-12):
    """A control through a 1 kOhm kit resistor, at the levels of STEPS, (time, level) pairs from time 0."""
    points = [f"0 {steps[0][1]}"]
    for (time, level), (_, before) in zip(steps[1:], steps):
        points += [f"{time:g} {before}", f"{time + edge:g} {level}"]
    return (
        f"v{name} {name}_source 0 pwl({' '.join(points)})\n"
        f"X{name}_drive {name}_source {node} 0 sky130_fd_pr__res_high_po_0p35 l=1.1\n"
    )


def vco_wake_deck(ctx, band, vctrl, trim):
    """The VCO bench's start deck, woken from standby at WAKE_EDGE, at this bench's step and stop."""
    if WAKE_EDGE != vco.START_EDGE:
        raise RelockError(f"the wake edge at {WAKE_EDGE!r} s is not the start deck's {vco.START_EDGE!r} s")
    return vco.start_deck(ctx.header, ctx.netlist, band, vctrl, trim, f"vco_wake_{trim}", step=VCO_STEP, stop=VCO_RUN,
                          stop_swing=STOP_LEVEL)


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


def load_deck(ctx, lengths=LOAD_TRIALS_UM):
    """The switch and LOAD_STRIPS strips of each trial length across LOAD_RAIL_V, at the corner."""
    lines = [
        "Core load trial",
        f'.include "{ctx.header}"',
        f'.include "{ctx.netlist}"',
        f"vgate gate 0 {ctx.corner.vdd}",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"vrail{index} rail{index} 0 {LOAD_RAIL_V}")
        lines.append(f"Xswitch{index} rail{index} gate foot{index} 0 {LOAD_SWITCH}")
        lines += [f"Xstrip{index}_{strip} foot{index} 0 0 sky130_fd_pr__res_high_po_1p41 l={length:g}"
                  for strip in range(LOAD_STRIPS)]
    lines += [".control", "set num_threads=1", "op",
              "echo LOAD " + " ".join(f"$&i(vrail{index})" for index in range(len(lengths))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_load(log):
    """Currents in A drawn by each trial of the load deck."""
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["LOAD"]:
            try:
                currents = [-float(value) for value in parts[1:]]
            except ValueError:
                break
            if len(currents) == len(LOAD_TRIALS_UM) and all(math.isfinite(c) and c > 0 for c in currents):
                return currents
            break
    raise spice.SimulationError("the load trial printed no currents")


def load_length(current_a, trial_currents, lengths=LOAD_TRIALS_UM, rail_v=LOAD_RAIL_V):
    """Strip length in um at which the load draws CURRENT_A, from the trials' resistance against length."""
    if not (math.isfinite(current_a) and current_a > 0):
        raise ValueError(f"no load for {current_a!r} A")
    (short, long), (high, low) = lengths, trial_currents
    if not (long > short and high > low > 0):
        raise ValueError(f"trial currents {trial_currents!r} do not fall with length {lengths!r}")
    slope = (rail_v / low - rail_v / high) / (long - short)
    length = short + (rail_v / current_a - rail_v / high) / slope
    if length <= 0:
        raise ValueError(f"{current_a!r} A is more than the load's contacts and switch let through")
    return length


# the wake bench

def wake_timing(text=None):
    """Pump enable and dividers' release after vco_en rises, in seconds, from the standby controller."""
    text = CONTROLLER.read_text() if text is None else text
    cycles = {}
    for name in ("WAKE_CYCLES", "PUMP_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)\n]", text)
        if match is None:
            raise RelockError(f"the standby controller sets no {name}")
        cycles[name] = int(match.group(1))
    wake, pump = cycles["WAKE_CYCLES"], cycles["PUMP_CYCLES"]
    if not 0 < pump < wake:
        raise RelockError(f"a wake of {wake} cycles with the pump enabled {pump} cycles before its end")
    # The controller counts WAKE_CYCLES - 1 down to zero and releases on the cycle after, and the pump
    # comes on at the edge that sees the count under PUMP_CYCLES.
    return (wake - pump + 1) * REFERENCE_PERIOD, (wake + 1) * REFERENCE_PERIOD


def _replace(body, pattern, lines, what):
    """BODY with the one line matching PATTERN replaced by LINES."""
    found = re.findall(pattern, body, re.MULTILINE)
    if len(found) != 1:
        raise RelockError(f"the VCO bench netlist has {len(found)} lines of {what}, one expected")
    return re.sub(pattern, lambda _: lines.rstrip("\n"), body, count=1, flags=re.MULTILINE)


def pump_lines(pump_steps):
    """The charge pump into the filter, its enable stepped by PUMP_STEPS, and the PFD held in reset."""
    return "".join([
        _steps_source("pump_enable", "pump_en", pump_steps),
        vco.driven("preset", "preset", 0),
        vco.driven("pfd_reset", "pfd_rst_n", 0),
        vco.driven("pfd_reference", "pfd_ref", 0),
        vco.driven("pfd_feedback", "pfd_fb", 0),
        "xpfd vdd 0 pfd_ref pfd_fb pfd_rst_n up upb dn dnb pfd\n",
        "xpump vdd 0 icp_ref pump_en preset up upb dn dnb filter_in charge_pump\n",
    ])


def core_lines(length_um, port_f):
    """The core's grown current drawn from the rail while enabled, and the varactors' control port."""
    side = vco.mim_side(port_f)
    return "".join([
        f"Xcore_switch vdd_vco en core_load 0 {LOAD_SWITCH}\n",
        *[f"Xcore_load{strip} core_load 0 0 sky130_fd_pr__res_high_po_1p41 l={length_um:.3f}\n"
          for strip in range(LOAD_STRIPS)],
        f"Xvaractor_port vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}\n",
        # The buffer and prescaler take the tank through capacitors, so a resistor gives their inputs a
        # DC level once the coil is gone.
        "Xtank_p p 0 0 sky130_fd_pr__res_high_po_1p41 l=100\n",
        "Xtank_n n 0 0 sky130_fd_pr__res_high_po_1p41 l=100\n",
    ])


def wake_netlist(ctx, band, vctrl, controls, state=None, core=None):
    """The VCO bench's blocks with the charge pump and PFD on the filter, the controls stepped by CONTROLS.

    CONTROLS gives (time, level) steps for lp, en and the pump's enable. CORE, (strip length in um,
    port capacitance), stands the core's load and a capacitor in for the VCO.
    """
    body, _ = vco.bench_netlist(ctx.header, ctx.netlist, band, vctrl, vco.TRIM_RESET,
                                supply=f"{ctx.corner.vdd}", state=state)
    body = _replace(body, r"^vstandby standby_source 0 .*\n^Xstandby_drive .*$",
                    _steps_source("standby", "lp", controls["lp"]), "the standby control")
    body = _replace(body, r"^venable enable_source 0 .*\n^Xenable_drive .*$",
                    _steps_source("enable", "en", controls["en"]), "the enable control")
    body = _replace(body, r"^vcontrol control_source 0 .*\n^Xcontrol_drive .*$",
                    pump_lines(controls["pump"]), "the VCTRL control")
    body = _replace(body, r"^Xpump_diode .*$", "", "the pump reference's diode")
    if core is not None:
        body = _replace(body, r"^xvco .* vco$", core_lines(*core), "the VCO")
    return body


def held_state(state, core=True):
    """Lines that start a run from a standby run's final levels STATE.

    The nodes that store charge over standby (the filter, the rail and tank, vtrim and the LDO's
    and trim's inner nodes) are held by .ic, and the rest only guide the operating point, because a
    held bandgap node stalls the first time step at ss_hot. The varactor model's inner nodes are
    left out, because held they drive its cosh out of range.
    """
    skipped = ("#", "_source", "xvaractor")
    kept = {node: level for node, level in state.items()
            if node != "vdd" and not any(word in node for word in skipped) and (core or not node.startswith("xvco."))}
    stored = set(FILTER_NODES) | {"rail", "vdd_vco", "p", "n", "vtrim"}
    held = {node: level for node, level in kept.items() if node in stored or node.startswith(("xldo.", "xtrim."))}
    guided = {node: level for node, level in kept.items() if node not in held}
    return "\n".join([
        ".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in sorted(guided.items())),
        ic_line(held),
    ])


def ic_line(levels):
    return ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in sorted(levels.items()))


def standby_deck(ctx, lock, standby, name):
    """The blocks awake at the lock point's VCTRL, put to standby at ENTRY_EDGE and left asleep for STANDBY.

    The transient starts from the awake operating point, where the tank does not oscillate. Only
    the run's last microsecond is kept, for its final levels.
    """
    vdd, vctrl = ctx.corner.vdd, float(lock["vctrl"])
    controls = {"lp": [(0, 0), (ENTRY_EDGE, vdd)], "en": [(0, vdd), (ENTRY_EDGE, 0)],
                "pump": [(0, vdd), (ENTRY_EDGE, 0)]}
    body = wake_netlist(ctx, int(lock["band"]), vctrl, controls, state=lock["operating_point"]["state"])
    stop = ENTRY_EDGE + standby
    longest = max(STANDBY_STEP, standby / 1000)
    return "\n".join([
        f"Standby of {standby * 1e6:g} us",
        body,
        ic_line({node: vctrl for node in FILTER_NODES}),
        ".control",
        "set num_threads=1",
        f"tran {STANDBY_STEP:g} {stop:g} {stop - min(standby / 2, 1e-6):g} {longest:g}",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]) + "\n"


def woken_controls(vdd, pump_after):
    return {"lp": [(0, vdd), (WAKE_EDGE, 0)], "en": [(0, 0), (WAKE_EDGE, vdd)],
            "pump": [(0, 0), (WAKE_EDGE + pump_after, vdd)]}


def tank_deck(ctx, lock, asleep, pump_after, stop, name):
    """Every transistor woken at WAKE_EDGE from the standby run's final levels ASLEEP, at the VCO bench's step."""
    vdd = ctx.corner.vdd
    body = wake_netlist(ctx, int(lock["band"]), float(lock["vctrl"]), woken_controls(vdd, pump_after))
    return "\n".join([
        "Wake of every transistor",
        body,
        held_state(asleep),
        ".control",
        "set num_threads=1",
        f"tran {VCO_STEP:g} {stop:g} 0 {VCO_STEP:g}",
        f"wrdata {name}.txt " + " ".join(f"v({node})" for node in TANK_COLUMNS),
        ".endc",
        ".end",
    ]) + "\n"


def rail_deck(ctx, lock, asleep, pump_after, name):
    """The wake to 3 us with a resistor drawing the core's grown current, and the awake levels of the same deck."""
    vdd = ctx.corner.vdd
    core = (float(lock["load_um"]), float(lock["vctrl_port_f"]))
    body = wake_netlist(ctx, int(lock["band"]), float(lock["vctrl"]), woken_controls(vdd, pump_after), core=core)
    stop = WAKE_EDGE + RAIL_RUN
    return "\n".join([
        "Wake of the rail, bias and VCTRL",
        body,
        held_state(asleep, core=False),
        ".control",
        "set num_threads=1",
        f"tran {BIAS_STEP:g} {stop:g} 0 {BIAS_STEP:g}",
        f"wrdata {name}.txt " + " ".join(f"v({node})" for node in RAIL_COLUMNS),
        ".endc",
        ".end",
    ]) + "\n"


def awake_deck(ctx, lock, name):
    """The rail deck's operating point awake, with the pump enabled and the filter at the lock point."""
    vdd, vctrl = ctx.corner.vdd, float(lock["vctrl"])
    controls = {"lp": [(0, 0)], "en": [(0, vdd)], "pump": [(0, vdd)]}
    core = (float(lock["load_um"]), float(lock["vctrl_port_f"]))
    body = wake_netlist(ctx, int(lock["band"]), vctrl, controls, state=lock["operating_point"]["state"], core=core)
    return "\n".join([
        "Rail and bias awake",
        body,
        ".nodeset " + " ".join(f"v({node})={vctrl:.6g}" for node in FILTER_NODES),
        ".control",
        "set num_threads=1",
        "op",
        "echo AWAKE " + " ".join(f"$&v({node})" for node in RAIL_COLUMNS[:2]),
        ".endc",
        ".end",
    ]) + "\n"


def read_awake(log):
    """(rail, vtrim) of the awake deck."""
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["AWAKE"]:
            try:
                values = [float(value) for value in parts[1:]]
            except ValueError:
                break
            if len(values) == 2 and all(math.isfinite(value) for value in values):
                return values
            break
    raise spice.SimulationError("the awake deck did not print its rail and vtrim")


# wake measurements

def frequency_at(time, tank, at, window=FREQUENCY_WINDOW):
    """The tank's frequency over whole cycles in the WINDOW before AT, or None before it oscillates."""
    time, tank = np.asarray(time, dtype=float), np.asarray(tank, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tank))):
        raise spice.SimulationError("the tank holds a value that is not a number")
    if at > time[-1] * (1 + 1e-9) or at - window < time[0]:
        raise spice.SimulationError(f"no tank frequency at {at * 1e9:.1f} ns in a run of {time[-1] * 1e9:.1f} ns")
    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[(rises >= at - window) & (rises <= at)]
    if rises.size < 3 or np.ptp(tank[(time >= at - window) & (time <= at)]) < START_SWING:
        return None
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def rail_error(time, rail, level, start):
    """Largest |RAIL - LEVEL| in volts from START to the run's end."""
    time, rail = np.asarray(time, dtype=float), np.asarray(rail, dtype=float)
    after = time >= start
    if after.sum() < 2 or not (np.all(np.isfinite(rail[after])) and math.isfinite(level)):
        raise spice.SimulationError("the rail holds no run after the pump's enable, or a value that is not a number")
    return float(np.max(np.abs(rail[after] - level)))


def worst_magnitude(values):
    """The value of VALUES with the largest magnitude, sign kept; a missing or garbled one raises."""
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise RelockError(f"no worst of {values!r}")
    return max(values, key=abs)


def pushed_offset(pushes, rail, vtrim, vctrl=None):
    """Hz from the rail, gate and VCTRL moves (V) times their pushes; the gate follows vtrim through Rbias.

    The rail push already holds MN's gate's share of the rail's move, so the gate push takes only
    vtrim's move beyond that share.
    """
    rail = np.asarray(rail)
    own = np.asarray(vtrim) - pushes["gate_follow"] * rail
    offset = pushes["rail_hz_per_v"] * rail + pushes["gate_hz_per_v"] * own
    if vctrl is not None:
        offset = offset + pushes["kvco_hz_per_v"] * np.asarray(vctrl)
    return offset


def wake_run(ctx, lock, standby, pushes, reference_hz, folder):
    """Standby of STANDBY, then the wake of every transistor and of the rail; the figures of that wake."""
    tag = f"{standby * 1e6:g}us"
    pump_after, release_after = wake_timing()
    vctrl_lock = float(lock["vctrl"])

    # standby from the awake operating point
    print(f"wake: {standby * 1e6:g} us of standby from the lock point", flush=True)
    spice.run(standby_deck(ctx, lock, standby, f"standby_{tag}"), folder, f"standby_{tag}")
    asleep = spice.read_final_state(folder / f"standby_{tag}.raw")
    missing = [node for node in ("vctrl", "vdd_vco", *FILTER_NODES) if node not in asleep]
    if missing:
        raise spice.SimulationError(f"the standby run kept no level of {', '.join(missing)}")

    # every transistor through the pump's enable
    stop = WAKE_EDGE + max(pump_after, READS[0]) + 2 * VCO_STEP
    print(f"wake: every transistor for {stop * 1e9:.0f} ns after {standby * 1e6:g} us of standby", flush=True)
    spice.run(tank_deck(ctx, lock, asleep, pump_after, stop, f"tank_{tag}"), folder, f"tank_{tag}")
    time, columns = spice.read_wrdata(folder / f"tank_{tag}.txt", TANK_COLUMNS)
    tank = columns["p"] - columns["n"]
    above = np.flatnonzero((tank >= START_SWING) & (time > WAKE_EDGE))
    start = None if above.size == 0 else float(time[above[0]] - WAKE_EDGE)

    def error_at(at):
        found = frequency_at(time, tank, WAKE_EDGE + at)
        return None if found is None else vco.at_step(found, VCO_STEP) / reference_hz - 1

    # VCTRL carries the tank's second harmonic, so it is read as its mean over the frequency's window.
    def mean_at(node, at):
        return window_mean(time, columns[node], WAKE_EDGE + at - FREQUENCY_WINDOW, WAKE_EDGE + at)

    # rail, bias and VCTRL to 3 us
    print(f"wake: rail, bias and VCTRL for {RAIL_RUN * 1e6:g} us, a resistor drawing the core's current", flush=True)
    spice.run(rail_deck(ctx, lock, asleep, pump_after, f"rail_{tag}"), folder, f"rail_{tag}")
    slow_time, slow = spice.read_wrdata(folder / f"rail_{tag}.txt", RAIL_COLUMNS)

    def level(node, at):
        return float(np.interp(WAKE_EDGE + at, slow_time, slow[node]))

    awake_rail, awake_trim = pushes["awake"]
    moves = {at: {"rail": level("vdd_vco", at) - awake_rail, "vtrim": level("vtrim", at) - awake_trim,
                  "vctrl": level("vctrl", at) - vctrl_lock} for at in READS}
    found = {
        "standby_s": standby, "start_s": start, "pump_after_s": pump_after, "release_after_s": release_after,
        "rail_asleep_v": float(asleep["vdd_vco"]), "vctrl_asleep_v": float(asleep["vctrl"]),
        "error_at_pump": error_at(pump_after), "error_transistor": {READS[0]: error_at(READS[0])},
        "rail_error_v": rail_error(slow_time, slow["vdd_vco"], awake_rail, WAKE_EDGE + pump_after),
        "moves": moves,
        "error_pushed": {at: float(pushed_offset(pushes, move["rail"], move["vtrim"], move["vctrl"])) / reference_hz
                         for at, move in moves.items()},
    }

    # The model's offset leaves VCTRL out, because the model moves VCTRL itself: from the tank run while
    # it lasts, then from the slow run through the pushes.
    times = []
    offsets = []
    for at in np.arange(FREQUENCY_WINDOW, time[-1] - WAKE_EDGE + 1e-12, OFFSET_STEP):
        frequency = frequency_at(time, tank, WAKE_EDGE + at)
        if frequency is None:
            continue
        vctrl = mean_at("vctrl", at)
        times.append(float(at))
        offsets.append(vco.at_step(frequency, VCO_STEP) - reference_hz - pushes["kvco_hz_per_v"] * (vctrl - vctrl_lock))
    later = slow_time[slow_time > WAKE_EDGE + (times[-1] if times else 0) + 1e-12] - WAKE_EDGE
    later = later[:: max(1, later.size // 200)]
    times += later.tolist()
    offsets += pushed_offset(pushes, np.interp(WAKE_EDGE + later, slow_time, slow["vdd_vco"]) - awake_rail,
                             np.interp(WAKE_EDGE + later, slow_time, slow["vtrim"]) - awake_trim).tolist()
    found["offset"] = [times, offsets]
    found["move_v"] = [float(np.interp(WAKE_EDGE + release_after, slow_time, slow[node])) - vctrl_lock
                       for node in FILTER_NODES]
    return found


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


def wake_figures(ctx, lock, folder):
    """Standby leakage, the wake bench after each standby time and the VCO start at each trim code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band, vctrl = int(lock["band"]), float(lock["vctrl"])

    # leakage into VCTRL in standby
    print("relock: standby leakage into VCTRL, pump and filter", flush=True)
    spice.run(leak_deck(ctx), folder, "leak")
    levels, drawn = read_leak(folder / "leak.txt")
    found = {"leak_levels": levels.tolist(), "leak_drawn": drawn.tolist()}

    # the core's load, sized at the corner
    load = read_load(spice.run(load_deck(ctx), folder, "load"))
    lock = {**lock, "load_um": load_length(float(lock["core_current_a"]), load)}
    print(f"relock: core load of {LOAD_STRIPS} strips of {lock['load_um']:.3f} um for "
          f"{float(lock['core_current_a']) * 1e3:.3f} mA", flush=True)

    # pushes and the locked frequency at the grown swing
    print(f"relock: rail and gate pushes and the locked frequency at band {band}, VCTRL {vctrl:.3f} V", flush=True)
    grown = sensitivity.grown_sensitivities(ctx.header, ctx.netlist, folder / "push", lock["operating_point"], band,
                                            vctrl, ("rail", "gate"), trims=(vco.TRIM_RESET,))
    awake = read_awake(spice.run(awake_deck(ctx, lock, "awake"), folder, "awake"))
    pushes = {"rail_hz_per_v": grown["rail_hz_per_v"], "gate_hz_per_v": grown["gate_hz_per_v"],
              "gate_follow": grown["rail_gate_follow"],
              "kvco_hz_per_v": -abs(float(lock["kvco_hz_per_v"])), "awake": awake}
    found.update(pushes=pushes, locked_hz=grown["trims"][vco.TRIM_RESET]["f_hz"])

    # the wake bench
    found["wakes"] = [wake_run(ctx, lock, standby, pushes, found["locked_hz"], folder) for standby in WAKE_STANDBY]

    # VCO start: the reset code's from the wake bench, the others from the standby operating point
    starts = [wake["start_s"] for wake in found["wakes"]]
    found["vco_start"] = {vco.TRIM_RESET: None if None in starts else max(starts)}
    for trim in TRIM_CODES:
        if trim == vco.TRIM_RESET:
            continue
        print(f"relock: VCO wake at trim code {trim}, band {band}, VCTRL {vctrl:.3f} V", flush=True)
        spice.run(vco_wake_deck(ctx, band, vctrl, trim), folder, f"vco_wake_{trim}", stops=True)
        found["vco_start"][trim] = read_start(folder / f"vco_wake_{trim}.txt")
    return found


def wake_rows(wakes):
    """The two wake rows: the worst frequency error at the pump's enable (%) and rail error after it (mV)."""
    if not wakes:
        raise RelockError("no wake ran")
    for wake in wakes:
        if wake.get("error_at_pump") is None:
            raise RelockError(f"the tank did not oscillate at the pump's enable after {wake['standby_s'] * 1e6:g} us "
                              "of standby")
    error = worst_magnitude(wake["error_at_pump"] for wake in wakes)
    rail = worst_magnitude(wake["rail_error_v"] for wake in wakes)
    return {"wake_freq_error_pct": abs(error) * 100, "wake_rail_error_mv": abs(rail) * 1e3}


def nearest_wake(wakes, standby):
    """The entry of WAKES whose standby time is nearest STANDBY on a log scale."""
    if not wakes or not (math.isfinite(standby) and standby > 0):
        raise RelockError(f"no wake figures for a standby of {standby!r} s")
    return min(wakes, key=lambda wake: abs(math.log(wake["standby_s"] / standby)))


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
    divider's first edge to the tank's start. WAKES holds the wake bench's figures for each of its
    standby times: the tank's offset, (times after the enable, Hz), while the rail and bias recover,
    and the filter's move (V) from its lock level to the release. The standby time nearest the one
    asleep picks them, and the leakage's droop over that time is taken out of the move, so that a
    standby time of its own keeps the difference of the droops. FIRST_EDGE (s) moves the dividers'
    first edge after every release against the reference edge that released them, later when
    positive, as the release retimer and the feedback chain's latency do on transistors.
    """

    def __init__(self, params, bands, period, leak_levels, leak_drawn, start_delay, wakes=(), first_edge=0.0):
        super().__init__(params, bands, period)
        self.first_edge = float(first_edge)
        if not (math.isfinite(self.first_edge) and abs(self.first_edge) < self.period / 2):
            raise RelockError(f"a first feedback edge {first_edge!r} s off the reference, half a period or more")
        self.wake_figures = list(wakes)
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
            self.asleep = {"from": low, "vctrl_before": vctrl, "leakage": leakage, "run": len(self.runs),
                           "entry": self.voltages.copy()}
            return edges, low

        # wake: droop over the time asleep, then start the dividers
        if self.loop is None and self.asleep is not None and running and outputs["div_rst_n"]:
            if outputs["vctrl_preset"]:
                raise RelockError(f"the preset was on at the release after standby, {time * 1e6:.3f} us")
            asleep = self.asleep
            self.voltages = droop(self.params, self.voltages, asleep["leakage"], time - asleep["from"])
            asleep.update(until=time, vctrl_after=float(self.voltages[2]))
            if self.wake_figures:
                figures = nearest_wake(self.wake_figures, time - asleep["from"])
                entry = np.asarray(asleep.pop("entry"), dtype=float)
                modelled = droop(self.params, entry, asleep["leakage"], figures["standby_s"]) - entry
                self.voltages = self.voltages + np.asarray(figures["move_v"], dtype=float) - modelled
                asleep.update(figures_standby=figures["standby_s"], vctrl_released=float(self.voltages[2]))
            else:
                asleep.pop("entry")
            self.wakes.append(asleep)
            self.asleep = None
        return super().falling_edge(time, outputs)

    def _start(self, time, band, pump):
        super()._start(time, band, pump)
        if self.enabled_at is None:
            raise RelockError(f"the dividers were released at {time * 1e6:.3f} us with the VCO off")
        tank = self.enabled_at + self.start_delay
        self.tank_late = max(0.0, tank - self.origin)
        if self.tank_late > 0 or self.first_edge != 0:
            self.loop.start_divider(self.origin + self.tank_late + self.first_edge)
        if self.wakes and self.wakes[-1].get("tank_late") is None and self.wakes[-1]["until"] == time:
            self.wakes[-1].update(tank_late=self.tank_late, enabled=self.enabled_at, run=len(self.runs))
            if self.wake_figures:
                times, offsets = nearest_wake(self.wake_figures, self.wakes[-1]["until"] - self.wakes[-1]["from"])["offset"]
                self.loop.offset = model.edges.offset_function((self.enabled_at + np.asarray(times), offsets))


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
        first_edge = float(section["first_edge_s"])
        standby = [float(value) for value in section["standby_s"]]
        wakes = [{"standby_s": float(wake["standby_s"]),
                  "offset": [[float(value) for value in column] for column in wake["offset"]],
                  "move_v": [float(value) for value in wake["move_v"]]} for wake in section["wakes"]]
        for wake in wakes:
            model.edges.offset_function(wake["offset"])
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
    if not (math.isfinite(first_edge) and abs(first_edge) < 4e-9):
        raise ValueError(f"a first-edge error of {first_edge!r} s")
    if not standby or not all(math.isfinite(value) and value > 0 for value in standby):
        raise ValueError(f"standby times {standby!r}")
    for wake in wakes:
        if len(wake["move_v"]) != 3 or not all(math.isfinite(value) for value in wake["move_v"] + [wake["standby_s"]]):
            raise ValueError(f"the wake figures after {wake['standby_s']!r} s hold no three filter moves")
    return {"band": band, "leak_levels": levels, "leak_drawn": drawn, "start_delay_s": delay, "first_edge_s": first_edge,
            "standby_s": standby, "wakes": wakes}


def write_inputs(path, params, preset, lock, leak, start_delay, wakes, standby=STANDBY_TIMES, source="", first_edge=0.0):
    """The cold start's inputs for the lock point's band alone, with the relock's settings added.

    The logic is set to the band by hand, so the band's value at the preset, taken from its curve,
    is never read with the dividers running.
    """
    band = int(lock["band"])
    curve = model.tuning_from_lock(lock)
    path = coldstart.write_inputs(path, params, preset, {band: float(curve(preset))}, {band: curve}, source)
    data = json.loads(Path(path).read_text())
    data["relock"] = {"band": band, "leak_levels": list(leak[0]), "leak_drawn": list(leak[1]),
                      "start_delay_s": float(start_delay), "first_edge_s": float(first_edge), "standby_s": list(standby),
                      "wakes": [{"standby_s": wake["standby_s"], "offset": [list(column) for column in wake["offset"]],
                                 "move_v": list(wake["move_v"])} for wake in wakes]}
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


def show_wakes(wake):
    """Print the wake bench's figures; return them by name, with the two rows' when they can be read."""
    pushes = wake["pushes"]
    print(f"wake: locked frequency {wake['locked_hz'] / 1e9:.5f} GHz at the grown swing; pushes at the lock point: "
          f"rail {pushes['rail_hz_per_v'] / 1e6:.1f} MHz/V, gate {pushes['gate_hz_per_v'] / 1e6:.1f} MHz/V, "
          f"VCTRL {pushes['kvco_hz_per_v'] / 1e6:.1f} MHz/V; MN's gate follows the rail at "
          f"{pushes['gate_follow']:.3f} V/V", flush=True)
    found = {"wake_rail_push_mhz_per_v": pushes["rail_hz_per_v"] / 1e6,
             "wake_gate_push_mhz_per_v": pushes["gate_hz_per_v"] / 1e6,
             "wake_gate_follow_v_per_v": pushes["gate_follow"]}
    for item in wake["wakes"]:
        tag = f"{item['standby_s'] * 1e6:g}us"
        start = "no start" if item["start_s"] is None else f"tank started {item['start_s'] * 1e9:.1f} ns"
        at_pump = item["error_at_pump"]
        shown = "no oscillation" if at_pump is None else f"{at_pump * 100:+.4f} %"
        print(f"wake: {item['standby_s'] * 1e6:g} us of standby, rail {item['rail_asleep_v']:.3f} V and VCTRL "
              f"{item['vctrl_asleep_v']:.4f} V at its end; {start} after the wake; frequency error {shown} at the "
              f"pump's enable {item['pump_after_s'] * 1e9:.0f} ns after the wake (transistor frequency); rail "
              f"within {item['rail_error_v'] * 1e3:.2f} mV of its awake level from then on", flush=True)
        for at in READS:
            move = item["moves"][at]
            transistor = item["error_transistor"].get(at)
            read = "" if transistor is None else f"{transistor * 100:+.4f} % transistor frequency, "
            print(f"wake: {item['standby_s'] * 1e6:g} us of standby, {at * 1e6:g} us after the wake: rail "
                  f"{move['rail'] * 1e3:+.2f} mV, vtrim {move['vtrim'] * 1e3:+.2f} mV, VCTRL {move['vctrl'] * 1e3:+.3f} mV, "
                  f"frequency error {read}{item['error_pushed'][at] * 100:+.4f} % through the pushes", flush=True)
            read = f"{at * 1e9:.0f}ns"
            found[f"wake_{tag}_rail_{read}_mv"] = move["rail"] * 1e3
            found[f"wake_{tag}_vctrl_{read}_mv"] = move["vctrl"] * 1e3
            found[f"wake_{tag}_pushed_freq_{read}_pct"] = item["error_pushed"][at] * 100
            if transistor is not None:
                found[f"wake_{tag}_freq_{read}_pct"] = transistor * 100
        if at_pump is not None:
            found[f"wake_{tag}_freq_at_pump_pct"] = at_pump * 100
    try:
        found.update(wake_rows(wake["wakes"]))
    except RelockError as error:
        print(f"wake: not measured: {error}", file=sys.stderr, flush=True)
    print("wake: transistor frequency is the tank's own, over whole cycles in the 4 ns before each read, with every "
          "transistor on; the figures through the pushes are the rail, vtrim and VCTRL moves of a run where a "
          "resistor draws the core's current, times the grown-swing rail, gate and VCTRL pushes", flush=True)
    return found


def measure(folder, params, lock, wake, preset, corner="", first_edges=None):
    """Relock after each standby time of the row, from the wake figures WAKE; prints them and returns the figures.

    FIRST_EDGES names the first feedback edge's errors against the reference after the release
    (s, later positive) to start the relock from, one run of the logic each, and the latest relock
    of them is the figure; without them the first edge lands on the reference.
    """
    folder = Path(folder)
    band, vctrl = int(lock["band"]), float(lock["vctrl"])
    starts = wake["vco_start"]
    levels, drawn = np.asarray(wake["leak_levels"]), np.asarray(wake["leak_drawn"])
    leak = leakage_at(levels, drawn, vctrl)
    capacitance = params.c1 + params.c2 + params.c3_total
    print(f"relock: standby leakage {leak * 1e12:.2f} pA drawn from VCTRL at {vctrl:.3f} V "
          f"({leakage_at(levels, drawn, preset) * 1e12:.2f} pA at the preset {preset:.3f} V), "
          f"{leak / capacitance:.4f} mV/ms on {capacitance * 1e12:.2f} pF", flush=True)
    for trim, value in sorted(starts.items()):
        shown = "no start" if value is None else f"{value * 1e9:.1f} ns"
        print(f"relock: VCO start after enable at trim code {trim}: {shown}", flush=True)
    found = {"relock_leak_pa": leak * 1e12}
    for item in wake["wakes"]:
        print(f"relock: VCTRL {item['move_v'][2] * 1e3:+.3f} mV from its lock level at the release after "
              f"{item['standby_s'] * 1e6:g} us of standby (wake bench), against "
              f"{-leak * item['standby_s'] / capacitance * 1e3:+.4f} mV from the leakage alone", flush=True)
        found[f"relock_vctrl_move_{item['standby_s'] * 1e6:g}us_mv"] = item["move_v"][2] * 1e3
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

    # the logic around the model, once for each first edge
    edges = {"on the reference": 0.0} if first_edges is None else dict(first_edges)
    if not edges:
        raise RelockError("no first feedback edge to start the relock from")
    results = []
    for name, first_edge in edges.items():
        print(f"relock: first feedback edge {first_edge * 1e12:+.1f} ps from the reference at the release ({name})",
              flush=True)
        run_folder = folder if len(edges) == 1 else folder / re.sub(r"\W+", "_", name).strip("_")
        inputs = write_inputs(run_folder / "inputs.json", params, preset, lock, (levels, drawn), delay, wake["wakes"],
                              source=corner, first_edge=first_edge)
        outcome = coldstart.run(run_folder, params, inputs, corner=corner, module=CASES_MODULE)
        try:
            taken = figures(outcome)
        except RelockError as error:
            print(f"relock: not measured: {error}", file=sys.stderr, flush=True)
            return found
        results += [{**item, "first_edge_s": first_edge, "first_edge_name": name} for item in taken]
    for item in results:
        dropped = "" if item.get("lost") is None else f", lock dropped by the logic {item['lost'] * 1e6:.3f} us in"
        print(
            f"relock: {item['standby_s'] * 1e6:g} us of standby{dropped}, VCTRL {item['vctrl_before']:.4f} to "
            f"{item['vctrl_after']:.4f} V ({(item['vctrl_before'] - item['vctrl_after']) * 1e3:.4f} mV of droop), "
            f"tank {item['tank_late'] * 1e9:.1f} ns late at the release, first edge {item['first_edge_s'] * 1e12:+.1f} ps, "
            f"peak error {item['peak_s'] * 1e12:.1f} ps, "
            f"under 5 ps {item['relock_s'] * 1e6:.3f} us after the wake request",
            flush=True,
        )
    latest = worst(results)
    first = ("" if first_edges is None else
             "; the first feedback edge's error against the reference after the release, from the retimer "
             "bench at the corner, at its late and early bounds over the prescaler's phases")
    print("relock: applied: standby droop from the pump's and filter's leakage at the lock point's VCTRL; the "
          "VCO's latest start over trim codes 0, 8 and 15 as a later first divider edge; from the wake bench of "
          "the nearest standby time (1 us for 1 and 10 us, 1 ms for 100 us and 1 ms), the filter's move from "
          "its lock level to the release less the leakage's droop over that time, and the tank's offset "
          "against time (transistor frequency while the all-transistor run lasts, then the rail and vtrim moves "
          f"times their pushes){first}", flush=True)
    missing = "" if first_edges is not None else "the first edge's phase error from the release retimer, "
    print("relock: not applied: the pump reference's recovery (the model's pump current is constant), "
          f"{missing}the VCTRL monitor's leakage, and every lock point but the 4.00 GHz one",
          flush=True)
    name = "relock_started_codes_us" if partial else "relock_us"
    found.update({
        name: latest["relock_s"] * 1e6,
        "relock_worst_standby_us": latest["standby_s"] * 1e6,
        "relock_droop_1ms_mv": (results[-1]["vctrl_before"] - results[-1]["vctrl_after"]) * 1e3,
        "relock_start_delay_ns": delay * 1e9,
        "relock_worst_first_edge_ps": latest["first_edge_s"] * 1e12,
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
        wake = wake_figures(ctx, lock, ctx.folder / "wake")
    except (spice.SimulationError, RelockError, ValueError, OSError) as error:
        print(f"relock: not measured: a wake run failed: {error}", file=sys.stderr, flush=True)
        return {"relock_cpu_s": cpu_seconds() - used}
    spent = cpu_seconds() - used
    print(f"relock: wake runs took {spent:.1f} CPU s", flush=True)
    found = show_wakes(wake)

    # first feedback edge after the release, on transistors
    before = cpu_seconds()
    try:
        errors, bounds = release.first_edge_run(ctx, ctx.folder / "first_edge")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"relock: not measured: the first-edge run failed: {error}", file=sys.stderr, flush=True)
        return {**found, "relock_cpu_s": cpu_seconds() - used}
    found.update(first_edge_figures(errors, bounds, cpu_seconds() - before))
    starts = {"late bound": bounds["late_bound"], "early bound": bounds["early_bound"]}
    found.update(measure(ctx.folder / "relock", params, lock, wake, preset, ctx.corner.name, starts))
    found.update(relock_wake_cpu_s=spent, relock_cpu_s=cpu_seconds() - used)
    return found


def first_edge_figures(errors, bounds, cpu_s):
    """Print the first-edge errors by phase and their bounds; return them as figures in ps."""
    shown = ", ".join(f"{phase} {value * 1e12:+.1f}" for phase, value in errors.items())
    print(f"relock: first feedback edge against the reference at the PFD by the reference's phase, ps: {shown}; latest "
          f"{bounds['latest'] * 1e12:+.1f}, earliest {bounds['earliest'] * 1e12:+.1f}, bounds over every phase "
          f"{bounds['late_bound'] * 1e12:+.1f} and {bounds['early_bound'] * 1e12:+.1f} (retimer bench, "
          f"{cpu_s:.1f} CPU s)", flush=True)
    return {
        "relock_first_edge_error_ps": max(abs(bounds["late_bound"]), abs(bounds["early_bound"])) * 1e12,
        "relock_first_edge_late_ps": bounds["late_bound"] * 1e12,
        "relock_first_edge_early_ps": bounds["early_bound"] * 1e12,
        "relock_first_edge_latest_ps": bounds["latest"] * 1e12,
        "relock_first_edge_earliest_ps": bounds["earliest"] * 1e12,
        "relock_first_edge_cpu_s": cpu_s,
    }
