"""VCO bench."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from hilpll import kit, measure, spice
from hilpll.bench import context

# STEP is the reference: every frequency is given as a run at 5 ps, 50 steps a cycle, would read it.
STEP = 5e-12
# Short runs take a 10 ps step, and their frequency is mapped to STEP (at_step). Over 1 to 3 ns the
# mapped reading stays within 18 ppm of a 5 ps run at ss_hot and reads 65 to 177 ppm high at
# ff_cold, over bands 0 to 31 at 0.4, 0.9 and 1.4 V (runs S14), against the 500 ppm to which a lock
# point is confirmed; at half the cost of a 5 ps run.
SHORT_STEP = 10e-12
RUN_TIME = 3.0e-9
WINDOW_START = 1.0e-9
# Long runs take a 10 ps step. A run's own grown frequency is read against its first nanoseconds,
# which cancels the step's error to 0.005 % (240 ns runs at 5 and 10 ps at tt). Pushes and slopes
# are differences of long runs, scaled by the step's dispersion (step_factor). A 20 ps step stops
# on the varactor model at ff_cold. Read over 100 to 110 ns, the rail and gate pushes of 10 ps runs
# stay within 1 % of 5 ps runs read over 100 to 120 ns at ss_hot and ff_cold (runs S14).
GROWN_STEP = 10e-12
GROWN_TIME = 110e-9
GROWN_START = 100e-9
# The slope pairs, which set KVCO and place the lock point, take a 12.5 ps step: their KVCO stays
# within 0.12 % of 5 ps runs read over 100 to 120 ns and their grown-to-early ratio within 70 ppm, at
# ss_hot and ff_cold, and the runs at 105 C on every corner complete (runs S14).
SLOPE_STEP = 12.5e-12
# The grown-to-early ratio falls with VCTRL where the swing is still growing (0.3 % a volt at ss_hot), so
# a long run counts only within RATIO_SPAN of the VCTRL it finds. The first one is placed by the ratio
# that the lock point found at the same process and temperature, so that one long run does: a guess
# 0.2 % off moves the VCTRL of the first run by 0.08 V at ff_cold and 0.14 V at ss_hot, and a second
# long run follows. Ratios from the lock points of the VCO bench runs of 532f4c7 at tt, ss_hot and
# ff_cold (signoff sim, 2026-12-24), and at 105 C on tt and ff from the relock row's runs of CI13
# (69e9a04). ff_cold's is from run T11 (2026-12-25) on the DAC fed from the filtered vref, where
# 1.0010 cost a second long pair. Other conditions start from TYPICAL_RATIO, the ss_hot figure.
TYPICAL_RATIO = 0.9999
RATIO_GUESS = {
    ("tt", 27): 0.9996,
    ("ss", 105): 0.9999,
    ("ff", -40): 0.9990,
    ("tt", 105): 0.9986,
    ("ff", 105): 0.9984,
}
RATIO_SPAN = 0.03
LONG_RUNS = 2
SLOPE_HALF_SPAN = 0.05
CONFIRM_RUNS = 3
TOLERANCE = 5e-4
VCTRL_POINTS = (0.4, 0.65, 0.9, 1.15, 1.4)
VCTRL_MID = 0.9
# The range and overlap rows read each band at the window's ends and its middle only, so a sign-off
# run takes those three points on every band and all five on the locked band, which sets KVCO.
ROW_POINTS = (0.4, 0.9, 1.4)
TARGET_HZ = 4.0e9
BANDS = tuple(range(32))
NEIGHBOURS = 2
TRIM_RESET = 8
KICK_V = 0.01
# Start-up from standby: the tank has started when its differential swing first reaches
# START_SWING after the enable's edge. The run stops at STOP_SWING or at START_RUN. A 20 ps step
# reads the start 2.5 to 2.8 % later than 5 and 10 ps runs, which agree within 0.2 %, at half the
# cost of 10 ps (code 0 at ss_hot and ff_cold, runs T0). The wake lands on the locked band, so the
# runs take the lowest and highest band that the search can end on; code 0, the weakest bias,
# runs at both and the other codes at the slower of the two.
START_CODES = (0, 8, 15)
START_SWING = 0.2
STOP_SWING = 0.25
START_EDGE = 1e-9
START_RUN = 300e-9
START_STEP = 20e-12
# ngspice processes a bench runs at once. signoff runs eight benches at once on eight cores, and
# with two each the 30 ns deck of the VCO bench took 24 CPU s a copy at 16 copies against 16 CPU s at
# 8 (runs S15), and 49 s of wall time for 16 copies against 19 s for 8, so each bench runs one.
PARALLEL = 1
# VREF powered up alone and under a running tank differ by a few mV; a latched bandgap sits 0.7 V higher
VREF_V = 1.0
VREF_TOLERANCE = 0.1
CONVERTER_INPUT = 25e-15
# cells the loaded VCO runs between; the VCO level itself comes from cells/vco.spice when absent
NEEDED_CELLS = ("bias_gen", "ldo", "vco_core", "vco_trim", "cml_buf", "cml_div2")

# Estimated wires between the blocks, as length in um and fF per um. The tank runs on wide top metal
# to the buffer and prescaler, the rail on a wide strap, the rest on minimum-width met3 or met4.
WIRES = {
    "p": (60, 0.12),
    "n": (60, 0.12),
    "vctrl": (250, 0.08),
    "vtrim": (80, 0.08),
    "vdd_vco": (120, 0.3),
    "nbias": (400, 0.08),
    "vref": (300, 0.08),
    "icp_ref": (200, 0.08),
    "lp": (150, 0.08),
    "en": (150, 0.08),
    "trim3": (150, 0.08),
    "trim2": (150, 0.08),
    "trim1": (150, 0.08),
    "trim0": (150, 0.08),
    "band4": (150, 0.08),
    "band3": (150, 0.08),
    "band2": (150, 0.08),
    "band1": (150, 0.08),
    "band0": (150, 0.08),
}

NMOS = "m.xvco.xcore.xnmos.msky130_fd_pr__nfet_01v8"
WELL_LEVELS = (0.0, 0.375, 0.375, 0.375, 1.0, 1.0, 1.0)
COLUMNS = ("p", "n", "current", "rail", "vref", "vtrim")


class OutOfReach(spice.SimulationError):
    """A band's curve that misses the target; FAST when it runs above the target all along.

    RATIO is the swing ratio that scaled the curve, once a long run has measured it.
    """

    def __init__(self, message, fast, ratio=None):
        super().__init__(message)
        self.fast = fast
        self.ratio = ratio


class Run(NamedTuple):
    band: int
    vctrl: float
    trim: int = TRIM_RESET


def mim_side(capacitance):
    """Side in um of a square kit MIM of CAPACITANCE (2 fF/um2, 0.15 um edge growth)."""
    return math.sqrt(capacitance / 2e-15) - 0.15


def defines(netlist, name):
    """True when NETLIST or a file it includes defines subcircuit NAME."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE | re.MULTILINE)
    text = Path(netlist).read_text()
    if pattern.search(text):
        return True
    for included in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.IGNORECASE | re.MULTILINE):
        path = Path(included)
        if path.is_file() and pattern.search(path.read_text()):
            return True
    return False


def cell_lines(netlist):
    """Includes of the listed cells and of the VCO level above them."""
    lines = f'.include "{netlist}"\n'
    if not defines(netlist, "vco"):
        lines += f'.include "{kit.ROOT / "cells" / "vco.spice"}"\n'
    return lines


def driven(name, node, level, ac=False):
    """A static control input driven through a 1 kOhm kit resistor."""
    return (
        f"v{name} {name}_source 0 {level}{' ac 1' if ac else ''}\n"
        f"X{name}_drive {name}_source {node} 0 sky130_fd_pr__res_high_po_0p35 l=1.1\n"
    )


def wire_lines():
    """Kit MIM capacitors to ground standing for the estimated wires of WIRES."""
    lines = []
    for node, (length, per_um) in WIRES.items():
        side = mim_side(length * per_um * 1e-15)
        lines.append(
            f"Xwire_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f} "
            f"$ {length} um at {per_um} fF/um"
        )
    return lines


def kept_state(state):
    """Node levels of an operating point that the band code and VCTRL leave unchanged."""
    skipped = ("plate", "band", "vctrl", "control", "#")
    return {node: level for node, level in state.items() if not any(word in node for word in skipped)}


def bench_netlist(header, netlist, band, vctrl, trim=TRIM_RESET, ac_control=False, supply="{vdd}", state=None,
                  through_filter=True):
    """The loaded VCO between its bias, its rail and its real loads, with estimated wires between them.

    STATE, an operating point of the same bench, seeds every node and holds the bias through the
    operating point of a transient. THROUGH_FILTER drives VCTRL through the loop filter cell, as the
    analog top does, except where the VCTRL port's own admittance is measured (AC_CONTROL).
    """
    cells = {name: defines(netlist, name) for name in NEEDED_CELLS + ("loop_filter",)}
    filtered = through_filter and not ac_control
    missing = [name for name in NEEDED_CELLS if not cells[name]]
    if filtered and not cells["loop_filter"]:
        missing.append("loop_filter")
    if missing:
        raise spice.SimulationError(
            f"{netlist} defines no {', '.join(missing)}; the VCO bench runs only between its real bias, rail, "
            "loads and filter"
        )
    lines = [f'.include "{header}"', cell_lines(netlist), ".options method=trap", f"vsupply vdd 0 {supply}"]

    # Seed the operating point, because a wild Newton step drives the varactor model's cosh out of
    # range and ngspice reports an error before gmin stepping recovers. The wells and the model's
    # inner node start at their tap levels.
    seeds = {"p": 0.47, "n": 0.47, "vdd_vco": 1, "vtrim": 0.85}
    for side in ("p", "n"):
        for slice_index, level in enumerate(WELL_LEVELS, start=1):
            seeds[f"xvco.xcore.well_{side}{slice_index}"] = level
            seeds[f"xvco.xcore.xvaractor_{side}{slice_index}.p2"] = level
    if state:
        seeds.update(kept_state(state))
    lines.append(".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in seeds.items()))

    # Hold the bias at its own operating point, because the transient's operating point otherwise
    # falls back on gmin stepping, where the bandgap can latch.
    if state:
        held = {node: level for node, level in kept_state(state).items() if node.startswith("xbias.")}
        lines.append(".ic " + " ".join(f"v({node})={level:.6f}" for node, level in held.items()))

    # bias
    lines.append(driven("standby", "lp", 0))
    lines.append("xbias vdd 0 lp vref nbias icp_ref bias_gen")
    lines.append(
        "Xpump_diode icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 "
        "ad=2.32 as=4.64 pd=16.58 ps=33.16"
    )

    # rail, sensed by a zero-volt source
    lines.append("xldo vdd 0 vref nbias lp rail ldo")
    lines.append("vsense rail vdd_vco 0")

    # controls
    lines.append(driven("enable", "en", supply))
    for k in range(4):
        lines.append(driven(f"trim{k}", f"trim{k}", supply if trim >> k & 1 else 0))
    for k in range(5):
        lines.append(driven(f"band{k}", f"band{k}", supply if band >> k & 1 else 0))
    # The filter's C3 holds the varactors' control node at the tank's second harmonic; through a bare
    # resistor the node follows it, and the tank ran 0.04 to 0.08 % faster than in the analog top.
    if filtered:
        lines.append(driven("control", "filter_in", vctrl))
        lines.append("xfilter 0 filter_in vctrl loop_filter")
    else:
        lines.append(driven("control", "vctrl", vctrl, ac_control))

    # oscillator
    lines.append("xtrim vdd 0 vref vdd_vco en trim3 trim2 trim1 trim0 vtrim vco_trim")
    lines.append("xvco vdd_vco 0 p n vctrl vtrim en band4 band3 band2 band1 band0 vco")

    # Tank loads. The CML outputs see a MIM of the converter's input and wire, because the converters'
    # fast edges would triple the cost of every tuning run without touching the tank.
    side = mim_side(CONVERTER_INPUT)
    lines.append("xbuffer vdd 0 nbias en p n buffer_p buffer_n cml_buf")
    lines.append("xprescaler vdd 0 nbias en p n prescale_p prescale_n cml_div2")
    for node in ("buffer_p", "buffer_n", "prescale_p", "prescale_n"):
        lines.append(f"X{node}_load {node} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}")

    # wires
    lines += wire_lines()
    return "\n".join(lines) + "\n", cells


def operating_point(header, netlist, folder, supply="{vdd}", name="operating_point"):
    """DC levels of the tank and bias, the small-signal capacitance of the VCTRL port, and every node."""
    folder = Path(folder)
    body, _ = bench_netlist(header, netlist, 16, VCTRL_MID, ac_control=True, supply=supply)
    deck = (
        "VCO operating point\n" + body +
        ".control\nset num_threads=1\nop\n"
        "let vgs_p = v(vdd_vco) - v(n)\n"
        f"let vdsat_n = @{NMOS}[vdsat]\n"
        "echo OP $&v(p) $&v(n) $&vgs_p $&vdsat_n $&v(vref) $&v(vdd_vco) $&i(vsense)\n"
        f"set filetype=ascii\nwrite {name}.raw\n"
        "ac lin 1 1e6 1e6\n"
        "let port = imag(i(vcontrol)) / (2 * pi * 1e6)\n"
        "echo PORT $&port\n"
        "alter vcontrol acmag=0\n"
        "alter vsupply acmag=1\n"
        "ac lin 1 1e6 1e6\n"
        "let transfer = mag(v(vtrim))\n"
        "echo SUPPLY $&transfer\n"
        ".endc\n.end\n"
    )
    log = spice.run(deck, folder, name)
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] in ("OP", "PORT", "SUPPLY"):
            found[parts[0]] = [float(x) for x in parts[1:]]
    if any(tag not in found for tag in ("OP", "PORT", "SUPPLY")) or len(found["OP"]) != 7:
        raise spice.SimulationError(f"operating point did not print its values, see {folder}")
    vp, vn, vgs_p, vdsat_n, vref, rail, current = found["OP"]
    check_reference(vref)
    return {
        "vp": vp,
        "vn": vn,
        "tank_dc_v": 0.5 * (vp + vn),
        "headroom_v": abs(vgs_p) + vdsat_n,
        "vref_v": vref,
        "rail_dc_v": rail,
        "vctrl_port_ff": abs(found["PORT"][0]) * 1e15,
        "vtrim_supply_v_per_v": abs(found["SUPPLY"][0]),
        "state": spice.read_final_state(folder / f"{name}.raw"),
        "supply": supply,
    }


def check_reference(vref):
    """Stop when VREF is not near its design level, as when the bandgap has latched."""
    if abs(vref - VREF_V) > VREF_TOLERANCE:
        raise spice.SimulationError(
            f"VREF {vref:.4f} V at the operating point against {VREF_V:.2f} V: the bandgap has not powered up"
        )


def start_deck(header, netlist, band, vctrl, trim, name, step=START_STEP, stop=START_RUN, stop_swing=STOP_SWING):
    """The loaded VCO, its bias and rail at their standby operating point, woken at START_EDGE, no kick.

    The standby control falls and the VCO's enable rises on the same edge, as the wake sequence
    drives them, so the run starts from the state the whole standby leaves and not from awake bias.
    """
    level = supply_level(header)
    body, _ = bench_netlist(header, netlist, band, vctrl, trim, supply=f"{level:g}")
    for static, woken in (
        (driven("standby", "lp", 0), stepped("standby", "lp", level, 0)),
        (driven("enable", "en", f"{level:g}"), stepped("enable", "en", 0, level)),
    ):
        if static not in body:
            raise spice.SimulationError(f"the VCO bench netlist has no line {static.splitlines()[0]!r} to replace")
        body = body.replace(static, woken)
    return "\n".join([
        f"VCO start {name}",
        body,
        "* A probe outside the circuit carries the tank's swing, because a stop condition takes one node.",
        "btank_probe tank_probe 0 v=v(p)-v(n)",
        ".control",
        "set num_threads=1",
        f"stop when v(tank_probe) > {stop_swing}",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"wrdata {name}.txt v(p) v(n)",
        ".endc",
        ".end",
    ]) + "\n"


def stepped(name, node, before, after, edge=START_EDGE):
    """A control stepped in 50 ps at EDGE, through a 1 kOhm kit resistor."""
    return (
        f"v{name} {name}_source 0 pwl(0 {before:g} {edge:g} {before:g} {edge + 50e-12:g} {after:g})\n"
        f"X{name}_drive {name}_source {node} 0 sky130_fd_pr__res_high_po_0p35 l=1.1\n"
    )


def start_time(time, tank, edge=START_EDGE, swing=START_SWING, stop=START_RUN):
    """Seconds from EDGE until TANK first rises through SWING, or None when a run to STOP never does.

    A run that ends before STOP without reaching SWING raises, as does a value that is not a number.
    """
    time, tank = np.asarray(time, dtype=float), np.asarray(tank, dtype=float)
    if time.size < 2 or time.shape != tank.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(tank))):
        raise spice.SimulationError("the start-up run holds no usable waveform")
    rises = measure.crossings(time, tank, swing, "rise")
    rises = rises[rises > edge]
    if rises.size:
        return float(rises[0] - edge)
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"the start-up run stopped at {time[-1] * 1e9:.1f} ns without a {swing} V swing")
    return None


def start_bands(table, preset=VCTRL_MID):
    """Lowest and highest band that the search can end on, from TABLE {band: (VCTRL, Hz)} at PRESET."""
    from hilpll.bench import model

    def at_preset(bands):
        found = {}
        for band in bands:
            vctrl, freq = (np.asarray(values, dtype=float) for values in table[band])
            found[band] = float(np.interp(preset, vctrl, freq))
        return found

    reached = {band for bands in model.search_outcomes(at_preset).values() for band in bands}
    if not reached:
        raise spice.SimulationError("the band search ends on no band")
    return min(reached), max(reached)


def start_up(header, netlist, folder, bands, vctrl=VCTRL_MID, codes=START_CODES, step=START_STEP):
    """Start times {(band, code): seconds, or None where the tank does not start} after the enable.

    The lowest code runs at every band of BANDS, and the other codes at the band where it started
    latest, or first failed to start.
    """
    folder = Path(folder)
    found = {}

    def run(band, code):
        name = f"start_band{band}_trim{code}"
        print(f"start-up: trim code {code}, band {band}, VCTRL {vctrl:g} V, from standby", flush=True)
        spice.run(start_deck(header, netlist, band, vctrl, code, name, step), folder, name, stops=True)
        time, columns = spice.read_wrdata(folder / f"{name}.txt", ["p", "n"])
        found[(band, code)] = start_time(time, columns["p"] - columns["n"])
        if found[(band, code)] is None:
            print(f"start-up: trim code {code} at band {band} did not start within {START_RUN * 1e9:.0f} ns",
                  flush=True)
        else:
            print(f"start-up: trim code {code} at band {band} reaches {START_SWING} V "
                  f"{found[(band, code)] * 1e9:.2f} ns after the enable", flush=True)

    weakest = min(codes)
    for band in dict.fromkeys(bands):
        run(band, weakest)
    slow = slowest_band({key: value for key, value in found.items() if key[1] == weakest})
    for code in codes:
        if code != weakest:
            run(slow, code)
    return found


def slowest_band(starts):
    """The band of STARTS {(band, code): seconds or None} that started latest; a tank that did not start counts latest."""
    if not starts:
        raise spice.SimulationError("no start-up run to compare")
    return max(starts, key=lambda key: math.inf if starts[key] is None else starts[key])[0]


def start_figures(starts):
    """Printed start-up figures in ns from {(band, code): seconds or None}; the slowest only when every run started."""
    figures = {f"start_band{band}_trim{code}_ns": value * 1e9
               for (band, code), value in sorted(starts.items()) if value is not None}
    if starts and all(value is not None for value in starts.values()):
        figures["start_slowest_ns"] = max(starts.values()) * 1e9
    return figures


def tuning_deck(header, netlist, runs, point, stop, name, kick=KICK_V, step=STEP):
    """One deck that runs every Run of RUNS from a kicked tank and writes its waveforms."""
    supply = point["supply"]
    first = runs[0]
    body, _ = bench_netlist(header, netlist, first.band, first.vctrl, first.trim, supply=supply, state=point["state"])
    level = supply_level(header) if supply == "{vdd}" else float(supply)
    lines = [
        f"VCO tuning {name}",
        body,
        f".ic v(p)={point['vp'] + kick:.5f} v(n)={point['vn'] - kick:.5f}",
        ".control",
        "set num_threads=1",
    ]
    for index, run in enumerate(runs):
        for k in range(5):
            lines.append(f"alter vband{k} dc={level if run.band >> k & 1 else 0}")
        for k in range(4):
            lines.append(f"alter vtrim{k} dc={level if run.trim >> k & 1 else 0}")
        lines.append(f"alter vcontrol dc={run.vctrl}")
        lines.append(f"echo run {index + 1} of {len(runs)}, band {run.band}, vctrl {run.vctrl}, trim {run.trim}")
        lines.append(f"tran {step:g} {stop:g} 0 {step:g}")
        lines.append(f"wrdata {name}_{index}.txt v(p) v(n) i(vsense) v(vdd_vco) v(vref) v(vtrim)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(folder, name, index, start, stop, vref=None):
    """Frequency, swing, rail current and levels of one run over [START, STOP].

    A run whose VREF leaves VREF (the operating point's) by more than VREF_TOLERANCE fails, because
    its bias has left the powered-up state.
    """
    time_axis, columns = spice.read_wrdata(Path(folder) / f"{name}_{index}.txt", list(COLUMNS))
    window = (time_axis >= start) & (time_axis <= stop)
    tank = columns["p"] - columns["n"]
    try:
        frequency = measure.frequency(time_axis, tank, 0.0, start, stop)
    except ValueError as error:
        raise spice.SimulationError(f"{name} run {index}: {error}") from error
    found = {
        "frequency": frequency,
        "swing": float(np.ptp(tank[window])),
        "current": float(np.mean(columns["current"][window])),
        "rail": float(np.mean(columns["rail"][window])),
        "vref": float(np.mean(columns["vref"][window])),
        "vtrim": float(np.mean(columns["vtrim"][window])),
    }
    if vref is not None and abs(found["vref"] - vref) > VREF_TOLERANCE:
        raise spice.SimulationError(
            f"{name} run {index}: VREF {found['vref']:.4f} V against {vref:.4f} V at the operating point, "
            "so the bias has left its powered-up state"
        )
    return found


def run_points(header, netlist, folder, point, runs, stop=RUN_TIME, start=WINDOW_START, name="tuning", kick=KICK_V,
               step=SHORT_STEP):
    """Measured Runs of RUNS, split over PARALLEL ngspice processes.

    Every run takes its bias from bias_gen, held at the operating point of POINT until the transient
    starts. A long run is also read over its first nanoseconds, as "early", and both its readings
    stay as read at STEP; a short run's frequency is mapped to what a run at the reference step reads.
    """
    runs = [run if isinstance(run, Run) else Run(*run) for run in runs]
    groups = [runs[k::PARALLEL] for k in range(PARALLEL)]
    groups = [group for group in groups if group]

    def one(indexed):
        k, group = indexed
        tag = f"{name}{k}"
        spice.run(tuning_deck(header, netlist, group, point, stop, tag, kick, step), folder, tag)
        results = []
        for i, run in enumerate(group):
            result = read_run(folder, tag, i, start, stop, point["vref_v"])
            if start > RUN_TIME:
                result["early"] = read_run(folder, tag, i, WINDOW_START, RUN_TIME)
            else:
                result["frequency"] = at_step(result["frequency"], step)
            results.append((run, result))
        return results

    with ThreadPoolExecutor(len(groups)) as pool:
        results = [item for part in pool.map(one, enumerate(groups)) for item in part]
    return dict(results)


def supply_level(header):
    """The corner's vdd from the header's .param line."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"no vdd in {header}")
    return float(match.group(1))


def check_falling(centre):
    """Stop unless the mid-VCTRL frequencies of CENTRE {band: Hz} fall as the band code rises."""
    codes = sorted(centre)
    for lower, higher in zip(codes, codes[1:]):
        if not centre[higher] < centre[lower]:
            raise spice.SimulationError(
                f"the mid-VCTRL frequency does not fall from band {lower} ({centre[lower] / 1e9:.4f} GHz) "
                f"to band {higher} ({centre[higher] / 1e9:.4f} GHz)"
            )


def search_band(measure_bands, bands, target):
    """Band whose mid-VCTRL frequency is nearest TARGET, found by bisection; ties go to the lower code.

    MEASURE_BANDS takes a list of band codes and returns {band: Hz}. The frequency must fall as the
    code rises. Returns the band and every frequency measured on the way.
    """
    centre = {}

    def take(codes):
        found = measure_bands(list(codes))
        for code in codes:
            value = found.get(code) if found else None
            if value is None or not np.isfinite(value):
                raise spice.SimulationError(f"no mid-VCTRL frequency for band {code}")
            centre[code] = float(value)
        check_falling(centre)

    # measure the end bands
    low, high = min(bands), max(bands)
    take([low, high])
    if not centre[high] <= target <= centre[low]:
        raise spice.SimulationError(
            f"{target / 1e9:.4f} GHz lies outside the bands' span at mid VCTRL, "
            f"{centre[high] / 1e9:.4f} to {centre[low] / 1e9:.4f} GHz"
        )

    # halve the bracket
    while high - low > 1:
        middle = (low + high) // 2
        take([middle])
        if centre[middle] >= target:
            low = middle
        else:
            high = middle

    # take the nearer end
    band = low if abs(centre[low] - target) <= abs(centre[high] - target) else high
    return band, centre


def ratio_guess(corner):
    """Grown-to-early ratio to place the first long run at CORNER's process and temperature."""
    return RATIO_GUESS.get((corner.process, round(corner.temp)), TYPICAL_RATIO)


def lock_point(header, netlist, folder, guess=TYPICAL_RATIO):
    """Band and VCTRL that give 4.000 GHz on the loaded VCO at its grown swing at this corner, and KVCO there.

    GUESS places the first long run; the ratio that scales the curve is always the one measured.
    """
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = os.times()
    point = operating_point(header, netlist, folder)

    # bisect over the bands at mid VCTRL
    steps = iter(range(len(BANDS)))

    def centre_of(bands):
        name = f"search{next(steps)}"
        print(f"lock point: bands {', '.join(map(str, bands))} at mid VCTRL", flush=True)
        found = run_points(header, netlist, folder, point, [Run(band, VCTRL_MID) for band in bands], name=name)
        return {run.band: result["frequency"] for run, result in found.items()}

    band, centre = search_band(centre_of, BANDS, TARGET_HZ)
    print(f"lock point: band {band} at {centre[band] / 1e9:.4f} GHz after {len(centre)} runs", flush=True)

    # measure the neighbours and the band's curve
    near = [b for b in range(band - NEIGHBOURS, band + NEIGHBOURS + 1) if b in BANDS and b not in centre]
    runs = [Run(b, VCTRL_MID) for b in near] + [Run(band, v) for v in VCTRL_POINTS if v != VCTRL_MID]
    print(f"lock point: neighbours {near} and band {band} over VCTRL", flush=True)
    found = run_points(header, netlist, folder, point, runs, name="curve")
    centre.update({run.band: result["frequency"] for run, result in found.items() if run.vctrl == VCTRL_MID})
    check_falling(centre)
    vctrl = np.array(VCTRL_POINTS)
    short = np.array([centre[band] if v == VCTRL_MID else found[Run(band, v)]["frequency"] for v in VCTRL_POINTS])

    # Step to the neighbour where the band nearest at mid VCTRL falls short over its whole curve, as
    # at 105 C, where the varactor's range narrows.
    ratio = guess
    for step in range(NEIGHBOURS + 1):
        try:
            grown = grown_point(header, netlist, folder, point, band, vctrl, short, ratio)
            break
        except OutOfReach as error:
            following = next_band(band, error.fast)
            if step == NEIGHBOURS or following not in BANDS:
                raise
            print(f"lock point: {error}; band {following} next", flush=True)
            ratio = error.ratio or ratio
            band = following
            runs = [Run(band, v) for v in VCTRL_POINTS if v != VCTRL_MID or band not in centre]
            found = run_points(header, netlist, folder, point, runs, name=f"step{step}")
            centre.update({run.band: result["frequency"] for run, result in found.items() if run.vctrl == VCTRL_MID})
            check_falling(centre)
            short = np.array([centre[band] if v == VCTRL_MID else found[Run(band, v)]["frequency"] for v in VCTRL_POINTS])
    finished = os.times()
    cpu = (finished.children_user + finished.children_system - started.children_user - started.children_system) / 60
    print(f"lock point: {cpu:.2f} CPU min in ngspice", flush=True)
    ratio = grown["swing_ratio"]
    return dict(
        band=int(band),
        vctrl=grown["vctrl"],
        kvco_hz_per_v=grown["kvco_hz_per_v"],
        f_hz=grown["f_hz"],
        curve_vctrl=vctrl.tolist(),
        curve_hz=(ratio * short).tolist(),
        tank_dc_v=float(point["tank_dc_v"]),
        centre_hz={int(b): ratio * f for b, f in sorted(centre.items()) if abs(b - band) <= NEIGHBOURS},
        vctrl_port_f=float(point["vctrl_port_ff"]) * 1e-15,
        swing_ratio=ratio,
        core_current_a=float(grown["long"]["current"]),
        pair=grown["pair"],
        operating_point=point,
    )


def next_band(band, fast):
    """The neighbouring band toward the target: a higher code slows the VCO."""
    return band + 1 if fast else band - 1


def scaled_point(vctrl, short, ratio, target=TARGET_HZ):
    """VCTRL and KVCO at which the short-run curve SHORT, scaled by RATIO, reaches TARGET."""
    return interpolate(np.asarray(vctrl, dtype=float), ratio * np.asarray(short, dtype=float), target)


def grown_point(header, netlist, folder, point, band, vctrl, short, guess=TYPICAL_RATIO):
    """VCTRL at which BAND runs at TARGET_HZ once the swing has grown, from its short-run curve SHORT, and KVCO there.

    Two long runs SLOPE_HALF_SPAN either side of where the curve scaled by GUESS lands give the
    grown slope and the ratio of the grown frequency to the early one of the same run, which scales
    the curve between them. The pair is run again where the scaled curve lands more than RATIO_SPAN
    from its centre. Short runs at the scaled curve's VCTRL, scaled alike, confirm it; a miss adds
    that point to the curve.
    """
    started = os.times()
    vctrl, short = np.asarray(vctrl, dtype=float), np.asarray(short, dtype=float)
    points = dict(zip(vctrl.tolist(), short.tolist()))
    at, _ = scaled_point(vctrl, short, guess)
    for attempt in range(LONG_RUNS):
        centre = round(at, 5)
        pair = slope_pair(band, centre)
        print(f"grown swing: band {band}, VCTRL {pair[0].vctrl:.4f} and {pair[1].vctrl:.4f} V, "
              f"{GROWN_TIME * 1e9:.0f} ns", flush=True)
        found = grown_pair(header, netlist, folder, point, pair, f"grown{attempt}")
        for run in pair:
            long = found[run]
            points[run.vctrl] = long["short"]
            print(
                f"grown swing: VCTRL {run.vctrl:.4f} V, {long['f_hz'] / 1e9:.6f} GHz at {GROWN_START * 1e9:.0f}-"
                f"{GROWN_TIME * 1e9:.0f} ns, ratio {long['ratio']:.5f}; swing {long['swing']:.3f} against "
                f"{long['early']['swing']:.3f} V, rail {long['rail']:.4f} against {long['early']['rail']:.4f} V, core "
                f"{long['current'] * 1e3:.3f} against {long['early']['current'] * 1e3:.3f} mA",
                flush=True,
            )
        kvco = pair_slope(found[pair[0]], found[pair[1]], pair)
        ratios = [found[run]["ratio"] for run in pair]
        levels = [run.vctrl for run in pair]
        order = np.array(sorted(points))
        try:
            at, _ = interpolate(order, np.interp(order, levels, ratios) * np.array([points[v] for v in order]), TARGET_HZ)
        except OutOfReach as error:
            error.ratio = float(np.mean(ratios))
            raise
        if abs(at - centre) <= RATIO_SPAN:
            break

    # confirm at the scaled curve's VCTRL
    for attempt in range(CONFIRM_RUNS):
        order = np.array(sorted(points))
        found_vctrl, _ = interpolate(order, np.interp(order, levels, ratios) * np.array([points[v] for v in order]),
                                     TARGET_HZ)
        run = Run(band, round(found_vctrl, 5))
        ratio = float(np.interp(run.vctrl, levels, ratios))
        confirm = run_points(header, netlist, folder, point, [run], name=f"confirm{attempt}")[run]
        f_hz = ratio * confirm["frequency"]
        print(f"grown swing: VCTRL {run.vctrl:.5f} V gives {f_hz / 1e9:.6f} GHz", flush=True)
        if abs(f_hz / TARGET_HZ - 1) <= TOLERANCE:
            break
        points[run.vctrl] = confirm["frequency"]
    else:
        raise spice.SimulationError(
            f"band {band} does not come within {TOLERANCE:.2%} of {TARGET_HZ / 1e9:.3f} GHz at the grown swing "
            f"after {CONFIRM_RUNS} runs"
        )
    nearest = min(pair, key=lambda each: abs(each.vctrl - run.vctrl))
    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    print(f"grown swing: {cpu / 60:.2f} CPU min in ngspice", flush=True)
    return {
        "vctrl": float(run.vctrl),
        "f_hz": float(f_hz),
        "kvco_hz_per_v": float(kvco),
        "swing_ratio": ratio,
        "long": found[nearest],
        "long_vctrl": float(centre),
        "pair": [(each.vctrl, found[each]["f_hz"], found[each]["short"]) for each in pair],
    }


def slope_pair(band, centre, half_span=SLOPE_HALF_SPAN):
    """The two Runs of BAND either side of CENTRE that give the grown slope there."""
    return Run(band, round(centre - half_span, 5)), Run(band, round(centre + half_span, 5))


def grown_pair(header, netlist, folder, point, runs, name, step=SLOPE_STEP):
    """Long runs of RUNS at STEP, each with a short run at the same point.

    "frequency" is the long run's own reading, "f_hz" the grown frequency that a run at STEP
    would read (at_step), and "short" the short run's.
    """
    long = grown_runs(header, netlist, folder, point, runs, name, step=step)
    short = run_points(header, netlist, folder, point, runs, name=f"{name}_short")
    for run, result in long.items():
        result["short"] = short[run]["frequency"]
        result["f_hz"] = at_step(result["frequency"], step)
    return long


def pair_slope(low, high, runs):
    """Grown KVCO magnitude from two long runs LOW and HIGH at the VCTRL of RUNS.

    The long runs' own frequencies are differenced, and the difference is scaled by the step's
    dispersion at their mean frequency.
    """
    span = runs[1].vctrl - runs[0].vctrl
    if not span > 0:
        raise spice.SimulationError(f"slope runs at {runs[0].vctrl!r} and {runs[1].vctrl!r} V are not in rising order")
    factor = step_factor(0.5 * (low["frequency"] + high["frequency"]), low["step"])
    slope = abs(high["frequency"] - low["frequency"]) * factor / span
    if not (math.isfinite(slope) and slope > 0):
        raise spice.SimulationError(f"no grown slope between {low['frequency']!r} and {high['frequency']!r} Hz")
    return slope


def at_step(frequency, step, reference=STEP):
    """The frequency that a run at REFERENCE would read for a tone read as FREQUENCY at STEP.

    Trapezoidal integration maps a tone f to atan(pi f h) / (pi h). Mapped from 10 ps to 5 ps, the
    grown tank reads within 0.005 % of a 5 ps run of 120 ns at tt and ss_hot.
    """
    angle = math.pi * float(frequency) * float(step)
    if not (math.isfinite(angle) and 0 < angle < 0.5 * math.pi and reference > 0):
        raise spice.SimulationError(f"no frequency at a {reference!r} s step from {frequency!r} Hz at {step!r} s")
    tone = math.tan(angle) / (math.pi * step)
    return math.atan(math.pi * tone * reference) / (math.pi * reference)


def step_factor(frequency, step):
    """Factor that restores a frequency difference read from runs at STEP near FREQUENCY.

    Trapezoidal integration maps a tone f to atan(pi f h) / (pi h), so a difference between two
    runs shrinks by 1 / (1 + (pi f h)^2), three times the frequency's own error: 1.6 % at 10 ps and
    4 GHz, where the pushes agree with 5 ps runs to 0.5 % once scaled (ss_hot).
    """
    angle = math.pi * float(frequency) * float(step)
    if not (math.isfinite(angle) and 0 < angle < 0.5 * math.pi):
        raise spice.SimulationError(f"no step factor for {frequency!r} Hz at a {step!r} s step")
    return 1 + math.tan(angle) ** 2


def grown_runs(header, netlist, folder, point, runs, name, stop=GROWN_TIME, start=GROWN_START, step=GROWN_STEP):
    """Long runs of RUNS with the ratio of the frequency over [START, STOP] to the early one."""
    found = run_points(header, netlist, folder, point, runs, stop, start, name, step=step)
    for result in found.values():
        result["ratio"] = result["frequency"] / result["early"]["frequency"]
        result["step"] = step
    return found


def table_of(points, bands, levels):
    """Band table {band: (vctrl, frequency)} of BANDS at LEVELS from POINTS {Run: result}."""
    missing = [Run(band, v) for band in bands for v in levels if Run(band, v) not in points]
    if missing:
        raise spice.SimulationError(f"no tuning run for {', '.join(f'band {r.band} at {r.vctrl:g} V' for r in missing)}")
    vctrl = np.array(levels, dtype=float)
    return {band: (vctrl, np.array([points[Run(band, v)]["frequency"] for v in levels])) for band in bands}


def interpolate(vctrl, freq, target):
    """VCTRL at which FREQ reaches TARGET, by linear interpolation, and the slope there."""
    offset = freq - target
    for j in range(len(vctrl) - 1):
        if offset[j] == 0 or offset[j] * offset[j + 1] < 0:
            slope = (freq[j + 1] - freq[j]) / (vctrl[j + 1] - vctrl[j])
            return float(vctrl[j] - offset[j] / slope), float(abs(slope))
    raise OutOfReach(
        f"band does not reach {target / 1e9:.3f} GHz between {freq.min() / 1e9:.4f} and {freq.max() / 1e9:.4f} GHz",
        fast=bool(freq.min() > target),
    )


def start_only(ctx, folder, point, short, supply_figures, started):
    """Print the start-up figures and the grown core current at codes 8 and 15 on the short table's locked band."""
    from hilpll.bench import sensitivity

    band = measure.coverage(short, TARGET_HZ)["locked_band"]
    starts = start_up(ctx.header, ctx.netlist, folder / "start", start_bands(short))
    grown = sensitivity.grown_sensitivities(ctx.header, ctx.netlist, folder / "sensitivity", point, band,
                                            VCTRL_MID, pushes=(), trims=(TRIM_RESET, 15))
    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    figures = {**supply_figures, **start_figures(starts), "locked_band": band}
    for code, found in grown["trims"].items():
        figures[f"trim{code}_core_ma"] = found["current_a"] * 1e3
    figures["cpu_min"] = cpu / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


def main(argv=None):
    from hilpll.bench import sensitivity

    started = os.times()
    parser = argparse.ArgumentParser(description="VCO bench at one corner.")
    parser.add_argument(
        "--full-table", action="store_true",
        help="take every band at all five VCTRL points, for the plots and the logic's tables",
    )
    parser.add_argument(
        "--start-only", action="store_true",
        help="take only the short table, the start-up from standby and the core current at codes 8 and 15, as at a crossing",
    )
    known, rest = parser.parse_known_args(argv)
    ctx = context.make("vco", rest)
    folder = Path(ctx.folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"vco bench at {ctx.corner.name} in {folder}", flush=True)

    # operating point and vtrim's supply transfer
    point = operating_point(ctx.header, ctx.netlist, folder)
    print(f"operating point: tank {point['tank_dc_v']:.3f} V, headroom {point['headroom_v']:.3f} V", flush=True)
    transfer = point["vtrim_supply_v_per_v"]
    supply_figures = {"vtrim_supply_v_per_v": transfer,
                      "vtrim_supply_db": 20 * math.log10(transfer) if transfer > 0 else -math.inf}

    # short-run tuning table
    levels = VCTRL_POINTS if known.full_table else ROW_POINTS
    runs = [Run(band, v) for band in BANDS for v in levels]
    print(f"tuning table: {len(runs)} runs at VCTRL {', '.join(f'{v:g}' for v in levels)} V", flush=True)
    points = run_points(ctx.header, ctx.netlist, folder, point, runs)
    short = table_of(points, BANDS, levels)
    if known.start_only:
        return start_only(ctx, folder, point, short, supply_figures, started)
    band = measure.coverage(short, TARGET_HZ)["locked_band"]

    # locked band at every point
    missing = [Run(band, v) for v in VCTRL_POINTS if v not in levels]
    if missing:
        print(f"tuning table: band {band} at VCTRL {', '.join(f'{run.vctrl:g}' for run in missing)} V", flush=True)
        points.update(run_points(ctx.header, ctx.netlist, folder, point, missing, name="tuning_locked"))
    short[band] = table_of(points, [band], VCTRL_POINTS)[band]
    measure.write_table_csv(folder / "tuning_short.csv", short)
    vctrl = np.array(VCTRL_POINTS)

    # scale the table to the grown swing
    grown = grown_point(ctx.header, ctx.netlist, folder, point, band, vctrl, short[band][1], ratio_guess(ctx.corner))
    ratio = grown["swing_ratio"]
    table = {b: (v, ratio * f) for b, (v, f) in short.items()}
    measure.write_table_csv(folder / "tuning.csv", table)
    cover = measure.coverage(table, TARGET_HZ)

    # start-up from standby at the ends of the search
    low, high = start_bands(table)
    print(f"start-up: the search ends on bands {low} to {high}", flush=True)
    starts = start_up(ctx.header, ctx.netlist, folder / "start", (low, high))

    # pushes and trim codes at the lock point
    pushes = sensitivity.grown_sensitivities(ctx.header, ctx.netlist, folder / "sensitivity", point, band,
                                             grown["vctrl"], trims=sensitivity.TRIM_CODES)

    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    long = grown["long"]
    figures = {
        "cover_low_ghz": cover["cover_low_hz"] / 1e9,
        "cover_high_ghz": cover["cover_high_hz"] / 1e9,
        "overlap_min_steps": cover["overlap_min_steps"],
        "band_step_mhz": cover["band_step_hz"] / 1e6,
        "kvco_mhz_per_v": grown["kvco_hz_per_v"] / 1e6,
        "locked_band": band,
        "locked_vctrl_v": grown["vctrl"],
        "locked_frequency_ghz": grown["f_hz"] / 1e9,
        "long_run_vctrl_v": grown["long_vctrl"],
        "swing_ratio": ratio,
        "grown_swing_v": long["swing"],
        "early_swing_v": long["early"]["swing"],
        "varactor_range_steps": cover["varactor_range_steps"],
        "span_low_ghz": min(low for low, _ in cover["ranges_hz"].values()) / 1e9,
        "span_high_ghz": max(high for _, high in cover["ranges_hz"].values()) / 1e9,
        "core_current_ma": pushes["core_current_a"] * 1e3,
        "rail_push_mhz_per_v": pushes["rail_hz_per_v"] / 1e6,
        "gate_push_mhz_per_v": pushes["gate_hz_per_v"] / 1e6,
        "supply_push_mhz_per_v": pushes["supply_hz_per_v"] / 1e6,
        "rail_push_move_mv": pushes["rail_move_v"] * 1e3,
        "gate_push_move_mv": pushes["gate_move_v"] * 1e3,
        "gate_rail_follow_v_per_v": pushes["rail_gate_follow"],
        "headroom_v": point["headroom_v"],
        "tank_dc_v": point["tank_dc_v"],
        "vref_v": point["vref_v"],
        "rail_v": long["rail"],
        "vctrl_port_ff": point["vctrl_port_ff"],
        **supply_figures,
        "start_band_low": low,
        "start_band_high": high,
        **start_figures(starts),
        "cpu_min": cpu / 60,
    }
    for code, found in pushes["trims"].items():
        figures[f"trim{code}_ghz"] = found["f_hz"] / 1e9
        figures[f"trim{code}_core_ma"] = found["current_a"] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
