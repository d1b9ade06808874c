"""Closed-loop bench."""

import argparse
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass

import numpy as np

import model
from hilpll import kit, measure, spice
from hilpll.bench import context, pump, vco
from hilpll.bench import model as model_bench
from hilpll.bench.stimulus import F_REF, T_REF, clock_points, pwl, step_points

DIVIDE = 32
F_TARGET = F_REF * DIVIDE
TIME_STEP = 5e-12
# The settling run's steps are set by the edges of the dividers, PFD and pump; between them 200 ps
# moved no error by more than 1.1 ps against 100 ps, over the whole closed run at tt (313 cycles),
# with 12 % fewer time points (the closed deck of the clean-clone CI run of 5dff0c4, run again)
SETTLE_STEP = 200e-12
FIRST_EDGE = 2e-9
RELEASE_EDGE = 20
PHASE_STEP = 100e-12
FB_EDGE_TIME = 40e-12
KICK_V = 0.01
WARM_EDGE = 16
MID_VCTRL = 0.9
# The settling run locks for LOCK_TIME after the release, then takes its phase step. Its error
# settled within 0.3 us of the release and then drifted by about 1 ps in 0.4 us at every corner
# (clean-clone CI run of 5dff0c4). The sequence run on the model needs 0.8 us to come under 2 % at
# 49 MHz/V with 640 ps at the first edge (2.27 % at 0.7 us).
LOCK_TIME = 0.8e-6
# The step's error came within 5 ps in 0.88, 1.02 and 1.15 us at ff_cold, tt and ss_hot (clean-clone
# CI run CI13), so 1.3 us leaves the last ten cycles after it at every corner.
RESPONSE_TIME = 1.3e-6
# At the end of that window the reference steps SMALL_STEP further and the run goes on for
# SMALL_RESPONSE_TIME. Pulses of a few picoseconds past the reset pulse carry the pump's gain at rest,
# where the 100 ps step's first cycles carry its DC current. The response peaks about 0.3 us after the
# step and settles within 2 ps in about 0.55 us, so 0.8 us holds both.
SMALL_STEP = 10e-12
SMALL_RESPONSE_TIME = 0.8e-6
SMALL_BAND = 2e-12
LOCKED_CYCLES = 10
CHECK_CYCLES = 10
LAST_CYCLES = 10
MIM_F_PER_UM2 = 2e-15
# VREF powered up alone and inside the whole IP differ by up to 20 mV; the latched bandgap sits 0.7 V
# higher
VREF_TOLERANCE = 0.1
# VCTRL is read in the nanosecond that ends half a nanosecond before each reference edge, clear of the
# pump's pulses; cycles within SIGN_THRESHOLD of the pump's offset carry too little charge to judge
QUIET_START, QUIET_STOP = 1.5e-9, 0.5e-9
# The whole transistor run's reference edges after the releasing one come SIGN_STEP early for
# SIGN_LAG_CYCLES edges and SIGN_STEP late after them, so the feedback first lags and then leads and
# both halves of the pump are judged. Started near lock, the cycles at ss_hot sat 1 to 10 ps past
# the pump's offset and still pushed the lagging way (run CI21): near the offset a cycle's charge is
# as small as what the pump carries besides its error after the release. 250 ps keeps every judged
# cycle of the bench's reference phase over 100 ps from the offset and a leading edge's pulse out of
# the quiet window.
SIGN_STEP = 250e-12
SIGN_LAG_CYCLES = 6
# The settling run rests within 1.5 mV of the whole transistor run's preset (CI21), and the pump's
# offset moves by up to about 0.2 ps a mV along VCTRL near the lock points (pump bench, CI21), so the
# settling run's offset run stands for the whole transistor run's within 5 mV.
OFFSET_VCTRL_TOLERANCE = 5e-3
# The settling run's first feedback edge after the release must land within this of the whole
# transistor run's.
RELEASE_MATCH = 20e-12
# period of the settling run's oscillator, which runs at the 250 MHz stage
DIVIDED_PERIOD = DIVIDE / (2 * F_TARGET)
START_PHASE = 90.0
# nodes whose start the run sets itself
SET_BY_RUN = ("xtop.tank_p", "xtop.tank_n", "xtop.vcp", "xtop.vctrl")
# nodes held at the whole IP's operating point when a transistor run starts
# The trim DAC is held too: seeded only, with its filter tied to the rail, the transient's operating
# point at ss_hot failed dynamic gmin stepping and started with VREF 58 mV low 50 ns in and the tank
# 0.18 % fast; held, the same deck ran -0.019 % with VREF steady (runs VX-A and VX-D).
HELD = ("xtop.xbias.", "xtop.xldo.", "xtop.vref", "xtop.nbias", "xtop.icp_ref", "xtop.vdd_vco", "xtop.xtrim.",
        "xtop.vtrim")
# The dividers, PFD, retimers and the reference drivers are held too: seeded only, the transient's
# operating point at ss_hot (lock point 1.0103 V, commit ea763ae) failed dynamic gmin stepping and
# true gmin stepping left REF, FB and the dividers near mid-rail, drawing 166 mA, and the tank died
# within 20 ns. Held, the same deck starts from the whole IP's own levels.
LOGIC_HELD = (
    "xtop.ref_pfd", "xtop.fb_", "xtop.div", "xtop.up", "xtop.dn", "xtop.pfd_rst_q", "xtop.xdiv", "xtop.xpfd.",
    "xtop.xrefdiv.", "xtop.xretime.", "xtop.ref_retimed", "xtop.xmatch.", "xtop.xsync.", "ref_clk", "div_rst_n", "xref_drv.", "xrst_drv.",
    "clk_logic", "fb_count",
)
# The release request rises 2 ns before the falling reference edge that releases the PFD, and the
# dividers follow on the next rising edge. The pump is enabled with the PFD still in reset, 120 ns
# before the request, which is less than the sequencer's 128 ns.
REQUEST_LEAD = 0.75 * T_REF
PUMP_LEAD = 15 * T_REF
SIGN_THRESHOLD = 3e-12

DECKS = (
    "body.spice",
    "op.spice",
    "open.spice",
    "loop.spice",
    "settle.spice",
    "settle_body.spice",
    "bias_op.spice",
)
# What ngspice prints when neither gmin nor source stepping nor the transient operating point
# converges, or when its first Newton iteration met a singular matrix (the settling run at ff_cold
# and at tt, node xmonitor.sense, before gmin stepping recovered)
NO_OPERATING_POINT = re.compile(r"DC solution failed|Transient op failed|simulation\(s\) aborted|singular matrix")
# The kit poly resistor's body overflows ("out of range for ^") when gmin stepping wanders far
# from the answer; ngspice clips it and goes on, but the runner stops on it, so the run starts again
# from the 27 C levels as for a failed operating point.
OVERFLOW_IN_SEARCH = re.compile(r"out of range for \^")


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


def bias_state(ctx):
    """Bias and rail nodes after a power-up of those two blocks alone."""
    folder = ctx.folder / "bias"
    prepare(folder, ctx)
    (folder / "settings.spice").write_text(f".param vdd={ctx.corner.vdd}\n")
    spice.run((folder / "bias_op.spice").read_text(), folder, "bias_op_run")
    state = spice.read_final_state(folder / "bias_op.raw")
    kept = {}
    for node, level in state.items():
        block, _, name = node.partition(".")
        if block in ("xbias", "xldo") and name and "." not in name and "#" not in name:
            kept[node] = level
    if not any(node.startswith("xbias.") for node in kept):
        raise SystemExit("the bias start-up run wrote no bias nodes")
    print(f"bias start-up: VREF {state['vref']:.4f} V, rail {state['vdd_vco']:.4f} V", flush=True)
    kept["vref"] = state["vref"]
    return kept


def state_lines(state, prefix):
    """Hold the bias nodes at their powered-up levels through the operating point, and seed the LDO.

    The whole IP's operating point otherwise falls into a state with the bandgap amplifier at the
    supply, which the start-up circuit leaves only after a slow transient.
    """
    held = " ".join(f"v({prefix}{node})={level:.6f}" for node, level in state.items() if node.startswith("xbias."))
    seeded = " ".join(f"v({prefix}{node})={level:.6f}" for node, level in state.items() if node.startswith("xldo."))
    lines = [f".ic {held}"]
    if seeded:
        lines.append(f".nodeset {seeded}")
    return lines


def transistor_settings(corner, band, vctrl, tank, state, ref_edges, release, pump_on, stop, hold=True):
    lines = ["* run settings"] + stimulus(corner.vdd, ref_edges, release, pump_on, stop)
    if hold:
        lines += state_lines(state, "xtop.")
    for bit in range(5):
        level = corner.vdd if (band >> bit) & 1 else 0.0
        lines.append(f"vband{bit}_src band{bit}_src 0 {level:g}")

    # C1 follows vcp through R1 in the operating point, so two nodes set the whole filter
    lines.append(f".ic v(xtop.vcp)={vctrl:.6f} v(xtop.vctrl)={vctrl:.6f}")
    if tank is not None:
        lines.append(f".ic v(xtop.tank_p)={tank[0] + KICK_V:.5f} v(xtop.tank_n)={tank[1] - KICK_V:.5f}")
    return "\n".join(lines) + "\n"


def settle_settings(corner, vctrl, curve, port_f, state, ref_edges, release, pump_on, stop, ref_path_delay,
                    phase=START_PHASE):
    """Settings of the behavioural-oscillator run: the tuning curve divided down to the PFD.

    The PFD's reference edges are the source's REF_PATH_DELAY later, the whole transistor run's
    delay through the matched path, and PHASE is the oscillator's starting phase in degrees.
    """
    lines = ["* run settings"] + stimulus(corner.vdd, ref_edges, release, pump_on, stop)
    lines.append(f"vref_pfd_src ref_pfd_src 0 pwl({pwl(clock_points(np.asarray(ref_edges) + ref_path_delay, corner.vdd, stop))})")
    bias_only = {node: level for node, level in state.items() if node.startswith("xbias.")}
    lines += state_lines(bias_only, "")
    lines[2] = f".param tstep={SETTLE_STEP:.3e} tstop={stop:.6e}"
    control, frequency = curve
    side = (port_f / MIM_F_PER_UM2) ** 0.5
    lines.append(f".param varactor_side={side:.3f}")
    controls = " ".join(f"{v:.4f}" for v in control)
    divided = " ".join(f"{2 * f / DIVIDE:.6e}" for f in frequency)
    # Start a quarter cycle in, so that at lock the oscillator's edges fall between the reference's
    # rather than on them. A first half period of exactly 2 ns met the reference's first edge and
    # stopped the open run on "Timestep too small".
    lines.append(f".model vco_divided d_osc(cntl_array=[{controls}] freq_array=[{divided}]")
    lines.append(f"+ duty_cycle=0.5 init_phase={phase:.6f} rise_delay=1p fall_delay=1p)")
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


def warm_guess(folder, body, settings_text, temp=27, name="warm_guess"):
    """Node levels of BODY at TEMP, as .nodeset lines for a corner whose own operating point fails.

    At ff_cold the whole IP's Newton iteration finds no operating point from zero (gmin and source
    stepping and the transient operating point all fail), while from the 27 C levels of the same
    models it converges. A node that an .ic line also names keeps that level in a transient, where
    .ic rules over .nodeset.
    """
    header = (folder / "header.spice").read_text()
    warm, count = re.subn(r"(?mi)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", header)
    if count != 1:
        raise SystemExit(f"the corner header holds {count} .temp lines, expected one")
    (folder / f"header_{name}.spice").write_text(warm)
    (folder / "settings.spice").write_text(settings_text)
    deck = (
        f"hilpll operating point at {temp:g} C, a starting guess for the corner's own\n"
        f".include header_{name}.spice\n.include cells.spice\n.include settings.spice\n"
        f".include {body}\n.options method=trap\n"
        f".control\nset num_threads=1\nop\nset filetype=ascii\nwrite {name}.raw\n.endc\n.end\n"
    )
    spice.run(deck, folder, name)
    return nodeset_lines(spice.read_final_state(folder / f"{name}.raw"), f"the {temp:g} C operating point")


def stepped_guess(folder, body, settings_text, temp):
    """.nodeset lines for TEMP from 27 C through the temperature halfway to it.

    With the trim DAC fed from the filtered vref, the -40 C operating point failed from the 27 C
    levels too (true gmin and source stepping failed, and the transient operating point ran past
    25 CPU min), while from the levels at -6.5 C, themselves found from 27 C, it converged at once.
    """
    guess = warm_guess(folder, body, settings_text)
    middle = (27 + temp) / 2
    print(f"operating point: stepping from 27 C through {middle:g} C", flush=True)
    try:
        return warm_guess(folder, body, settings_text + guess, middle, "middle_guess")
    except spice.SimulationError:
        print(f"operating point: none at {middle:g} C; the 27 C levels stand", flush=True)
        return guess


def nodeset_lines(state, source):
    """.nodeset lines for every node of STATE, with a comment naming its SOURCE."""
    lines = [f".nodeset v({node})={level:.6f}" for node, level in state.items() if "#" not in node]
    if not lines:
        raise SystemExit(f"{source} wrote no node levels")
    return "\n".join([f"* starting guess from {source}"] + lines) + "\n"


def run_converging(folder, deck, settings_text, body, temp, timeout=3 * 3600):
    """Run DECK; where its operating point fails, rerun once from a guess.

    At 27 C the guess is the body's own operating point, found by a plain op; off 27 C it is stepped
    from the 27 C one. Returns the log and the settings the run used.
    """
    (folder / "settings.spice").write_text(settings_text)
    stem = deck.split(".")[0]
    try:
        return spice.run((folder / deck).read_text(), folder, f"{stem}_run", timeout=timeout), settings_text
    except spice.SimulationError:
        log = (folder / f"{stem}_run.log").read_text(errors="replace")
        if not (NO_OPERATING_POINT.search(log) or OVERFLOW_IN_SEARCH.search(log)):
            raise
    if temp == 27:
        # The open settling run at tt met a singular matrix at xmonitor.sense in its transient's first
        # iteration (runs CI23 and H1). A plain op of the same body converges without it, and from
        # its levels the transient starts on the same solution (supply current within 1e-11 A).
        print(f"{deck}: no clean operating point at 27 C; starting again from the body's own op", flush=True)
        settings_text += warm_guess(folder, body, settings_text)
    else:
        print(f"{deck}: no clean operating point at {temp:g} C; starting again from the 27 C one", flush=True)
        settings_text += stepped_guess(folder, body, settings_text, temp)
    (folder / "settings.spice").write_text(settings_text)
    return spice.run((folder / deck).read_text(), folder, f"{stem}_run", timeout=timeout), settings_text


def run_deck(folder, deck, settings_text, columns, body, temp, timeout=3 * 3600):
    run_converging(folder, deck, settings_text, body, temp, timeout)
    stem = deck.split(".")[0]
    return spice.read_wrdata(folder / f"{stem}.txt", columns)


def edges(time, values, vdd):
    return measure.crossings(time, values, vdd / 2)


def release_error(ref, fb, release_edge):
    """First feedback edge after RELEASE_EDGE less the reference edge that released it, at the PFD."""
    releasing = ref[ref > release_edge - T_REF / 2]
    following = fb[fb > release_edge]
    if releasing.size == 0 or following.size == 0:
        raise SystemExit(f"{releasing.size} reference and {following.size} feedback edges after the release")
    return float(following[0] - releasing[0])


def paired(ref, fb):
    """Reference edges that have a feedback edge within half a period, with the errors."""
    errors = measure.phase_errors(ref, fb)
    keep = np.array([np.min(np.abs(fb - r)) < T_REF / 2 for r in ref])
    return ref[keep][: errors.size], errors


@dataclass(frozen=True)
class SettleTiming:
    """Reference grid, release request, releasing edge, pump enable, phase step and stop of a settling run.

    From SECOND_AT on the reference takes a second step of SECOND_STEP, in the sense of the first.
    """

    grid: np.ndarray
    release: float
    release_edge: float
    pump_on: float
    step_at: float
    stop: float
    second_at: float = math.inf
    second_step: float = 0.0


def settle_timing(lock_time=LOCK_TIME, response_time=RESPONSE_TIME, small_time=0.0, small_step=SMALL_STEP):
    """Timing of the settling sequence; a SMALL_TIME above zero adds the second step after the response window."""
    release_edge = FIRST_EDGE + RELEASE_EDGE * T_REF
    release = release_edge - REQUEST_LEAD
    step_at = release_edge + lock_time
    stop = step_at + response_time
    second_at, second_step = math.inf, 0.0
    if small_time > 0:
        second_at, second_step = stop, small_step
        stop = second_at + small_time
    grid = FIRST_EDGE + T_REF * np.arange(int((stop - FIRST_EDGE) / T_REF) + 1)
    return SettleTiming(grid, release, release_edge, release - PUMP_LEAD, step_at, stop, second_at, second_step)


def locked_reference(timing, fb_edges, ref_delay, step, anchor=-1):
    """Reference edges on the grid up to the releasing edge, then on the feedback edges' grid.

    FB_EDGES follow the release, and the feedback edge ANCHOR after the releasing edge sets the grid
    of the later reference edges: the divider's first edge after its release can come late (165 ps
    at ss_hot in the settling run), so the open loop's last edge is taken. Each later reference edge
    then reaches the PFD with its feedback edge, the releasing edge keeps its own first-edge error,
    the edges from STEP_AT on come STEP earlier and those from SECOND_AT on SECOND_STEP earlier
    still. Returns the edges, the first stepped one and the first of the second step (infinite
    without it).
    """
    following = fb_edges[fb_edges > timing.release_edge]
    if following.size < 2:
        raise SystemExit(f"{following.size} feedback edges after the releasing edge, at least 2 needed")
    if following[0] - timing.release_edge - ref_delay > T_REF / 2:
        raise SystemExit(f"the first feedback edge comes {(following[0] - timing.release_edge) * 1e9:.2f} ns after the releasing edge")
    index = range(following.size)[anchor]
    base = following[index] - ref_delay - index * T_REF
    count = int((timing.stop - base) / T_REF)
    shifted = base + T_REF * np.arange(1, count + 1)
    stepped = shifted >= timing.step_at
    if not stepped.any() or stepped.all():
        raise SystemExit("the phase step falls outside the run")
    second = shifted >= timing.second_at
    if math.isfinite(timing.second_at) and not second.any():
        raise SystemExit("the second phase step falls outside the run")
    shifted = shifted - np.where(stepped, step, 0.0) - np.where(second, timing.second_step, 0.0)
    edges = np.concatenate([timing.grid[timing.grid <= timing.release_edge], shifted])
    return edges, float(shifted[stepped][0]), float(shifted[second][0]) if second.any() else math.inf


def settling_sequence(run, timing, step=PHASE_STEP, release_target=None):
    """The settling run's sequence on RUN, the transistor deck or the model in its place.

    RUN(reference, release, pump_on, stop) gives the reference edges at the PFD and the feedback
    edges; a pump_on of None keeps the pump off. An open run to just past the release finds the
    feedback edges, and the closed run follows them from the release on, then steps. With a
    RELEASE_TARGET, RUN.delay_divider(seconds) moves the divider's edges between the two runs so that
    the first feedback edge after the release follows the releasing edge at the PFD by that target.
    Returns the paired times and errors, the first stepped edge at the PFD, the feedback edges, the
    first-edge error at the release, what RUN gave besides and the first edge of the second step at
    the PFD (infinite without one).
    """
    open_stop = timing.release_edge + 4 * T_REF
    ref, fb, *_ = run(timing.grid[timing.grid < open_stop - T_REF / 2], timing.release, None, open_stop)
    releasing = ref[ref > timing.release_edge - T_REF / 2]
    if releasing.size == 0:
        raise SystemExit("no reference edge at the PFD after the release")
    ref_delay = releasing[0] - timing.release_edge

    # Move the divider onto the target release. A TSPC stage released in its clock's high half
    # toggles at once, so the open run's first edge can sit off the oscillator's grid, and the later
    # edges give its phase. The move puts a rising clock edge under the target, which leaves the
    # clock low at the release.
    if release_target is not None:
        following = fb[fb > timing.release_edge]
        if following.size < 3:
            raise SystemExit(f"{following.size} feedback edges after the release in the open run, at least 3 needed")
        first = releasing[0] + release_target
        period = (following[-1] - following[1]) / (following.size - 2)
        moved = (first - following[1] + DIVIDED_PERIOD / 2) % DIVIDED_PERIOD - DIVIDED_PERIOD / 2
        run.delay_divider(moved)
        fb = first + period * np.arange(following.size)
    reference, stepped, second = locked_reference(timing, fb, ref_delay, step)
    ref, fb, *rest = run(reference, timing.release, timing.pump_on, timing.stop)
    times, errors = paired(ref[ref > timing.release_edge - T_REF / 2], fb)
    if release_target is not None and abs(errors[0] - release_target) > RELEASE_MATCH:
        raise SystemExit(
            f"the settling run's first feedback edge came {errors[0] * 1e12:+.1f} ps from the releasing edge, "
            f"against the target of {release_target * 1e12:+.1f} ps"
        )
    return times, errors, stepped + ref_delay, fb, float(errors[0]), rest, second + ref_delay


def locked_response(times, errors, step_edge, count=LOCKED_CYCLES):
    """Times and errors from STEP_EDGE on, less the mean error of the COUNT cycles before it."""
    before = errors[times < step_edge - T_REF / 4]
    after = times >= step_edge - T_REF / 4
    if before.size < count or not after.any():
        raise SystemExit(f"{before.size} paired cycles before the step and {np.count_nonzero(after)} after it")
    locked = float(np.mean(before[-count:]))
    return times[after], errors[after] - locked, locked


def resting_level(time, values, step_edge, count=LOCKED_CYCLES):
    """Time mean of VALUES over the COUNT reference cycles that end half a cycle before STEP_EDGE."""
    stop = step_edge - T_REF / 2
    return measure.window_mean(time, values, stop - count * T_REF, stop)


def model_locked_response(params, table, step, cycles, lead, later_steps=()):
    """The model's response to STEP from its own locked error, after LEAD cycles in lock.

    LATER_STEPS holds further (cycle, step) pairs, their cycles counted from the first stepped one.
    """
    later = [(lead + cycle, size) for cycle, size in later_steps]
    response = model.simulate(params, table, lead + cycles, phase_step=step, step_cycle=lead, later_steps=later)
    errors = response.phase_error
    return errors[lead:] - float(np.mean(errors[lead - LOCKED_CYCLES : lead]))


def before_edge(times, errors, edge):
    """TIMES and ERRORS of the edges that come before EDGE, a quarter period's allowance kept."""
    keep = times < edge - T_REF / 4
    return times[keep], errors[keep]


def model_agreement(params, table, times, errors, step_edge, step=PHASE_STEP, stop=math.inf):
    """Largest difference of the model's response from the run's, both from their locked errors, in % of STEP.

    Only the edges before STOP, the second step's first edge, are compared.
    """
    times, response, locked = locked_response(*before_edge(times, errors, stop), step_edge)
    cycles = int(round((times[-1] - times[0]) * F_REF)) + 2
    modelled = model_locked_response(params, table, step, cycles, int(LOCK_TIME * F_REF))
    agreement = model.model_error_pct(times, response, modelled, step)

    # report where the two differ most
    cycle = np.rint((times - times[0]) * F_REF).astype(int)
    worst = int(np.argmax(np.abs(response - modelled[cycle])))
    print(
        f"model agreement {agreement:.2f} %: largest difference {(times[worst] - times[0]) * 1e6:.3f} us after "
        f"the step, run {response[worst] * 1e12:.1f} ps against model {modelled[cycle[worst]] * 1e12:.1f} ps",
        flush=True,
    )
    return agreement, locked


def small_step_agreement(params, table, times, errors, step_edge, second_edge, step=PHASE_STEP, small=SMALL_STEP):
    """Largest difference of the two responses to the second step, from its edge on, in % of SMALL.

    The run and the model from lock both take STEP and then, at SECOND_EDGE, SMALL more. Each
    response to the second step is its error less its mean over the cycles before that step, where
    the first step has left a tail: from the locked errors before the first step, the model's own
    sequence read 14.7 % against itself with a 640 ps first edge (83 MHz/V), the release's tail, and
    0.26 % this way. Returns the figure, and the run's times and response from the second step on.
    """
    times, response, _ = locked_response(times, errors, step_edge)
    if not math.isfinite(second_edge):
        raise SystemExit("the settling run took no second step")
    second = int(round((second_edge - times[0]) * F_REF))
    after = times >= second_edge - T_REF / 4
    if not after.any() or int(round((times[after][0] - times[0]) * F_REF)) != second:
        raise SystemExit(f"no paired edge at the second step, {second} cycles after the first")
    before = response[~after]
    if before.size < LOCKED_CYCLES or second < LOCKED_CYCLES:
        raise SystemExit(f"{before.size} paired cycles between the two steps, at least {LOCKED_CYCLES} needed")
    cycles = int(round((times[-1] - times[0]) * F_REF)) + 2
    modelled = model_locked_response(params, table, step, cycles, int(LOCK_TIME * F_REF), [(second, small)])
    resting = float(np.mean(before[-LOCKED_CYCLES:]))
    model_resting = float(np.mean(modelled[second - LOCKED_CYCLES : second]))
    run_response = response[after] - resting
    agreement = model.model_error_pct(times[after], run_response, modelled[second:] - model_resting, small)

    # report where the two differ most, and what the first step leaves at the second
    cycle = np.rint((times[after] - times[0]) * F_REF).astype(int)
    model_response = modelled[cycle] - model_resting
    worst = int(np.argmax(np.abs(run_response - model_response)))
    print(
        f"small step agreement {agreement:.2f} %: largest difference {(times[after][worst] - second_edge) * 1e6:.3f} us "
        f"after the second step, run {run_response[worst] * 1e12:.2f} ps against model "
        f"{model_response[worst] * 1e12:.2f} ps; before it the run rests {resting * 1e12:+.2f} ps and the model "
        f"{model_resting * 1e12:+.2f} ps from their locked errors",
        flush=True,
    )
    return agreement, times[after], run_response


def model_runner(params, table, first_delay, ref_delay=0.0):
    """The edge-by-edge model in place of the settling run's transistors.

    The PFD is released on the falling reference edge before the releasing edge, the reference
    reaches the PFD REF_DELAY after its source edge, and the divider gives its first edge
    FIRST_DELAY after the releasing edge reaches the PFD.
    """

    def run(reference, release, pump_on, stop):
        reference = np.asarray(reference, dtype=float)
        releasing = reference[reference > release][0]
        loop = model.EdgeLoop(
            params,
            table,
            reference + ref_delay,
            start=0.0,
            first_feedback=releasing + ref_delay + first_delay,
            pfd_release=releasing - T_REF / 2,
            pump_on=math.inf if pump_on is None else pump_on,
        )
        loop.advance_to(stop)
        return loop.reference_times(), loop.feedback_times()

    return run


def tank_levels(ctx, folder, band, vctrl, state, ref_edges, release, stop):
    """DC levels of p and n in the whole IP, so the start-up kick is centred on them.

    A kick off the operating point moves the charge on Cc, and the frequency then drifts by several
    MHz while Rbias restores it.
    """
    settings = transistor_settings(ctx.corner, band, vctrl, None, state, ref_edges, release, None, stop)
    log, _ = run_converging(folder, "op.spice", settings, "body.spice", ctx.corner.temp)
    found = spice.measures(log, ["v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.vdd_vco)", "v(xtop.vref)"])
    print(f"operating point: rail {found['v(xtop.vdd_vco)']:.4f} V, VREF {found['v(xtop.vref)']:.4f} V", flush=True)
    check_vref(found["v(xtop.vref)"], state, "the whole IP's operating point")
    # The transient's own operating point, with ngspice in HSPICE compatibility as signoff runs it,
    # fell back on gmin stepping and found the latched bandgap (VREF 1.78 V, rail 0.37 V) at tt in
    # spite of the .ic lines. Starting it from this operating point keeps the powered-up state.
    start = start_lines(spice.read_final_state(folder / "op_state.raw"), "the whole IP's operating point", SET_BY_RUN)
    return (found["v(xtop.tank_p)"], found["v(xtop.tank_n)"]), start


def start_lines(state, source, skipped):
    """Start lines for a transient from STATE: bias, rail and logic held by .ic, every other node but SKIPPED seeded.

    Under HSPICE compatibility the transient's own operating point fell back on gmin stepping and
    found the latched bandgap at tt and ss_hot when the bias was held at its levels powered up alone,
    every node held by .ic gave no first time point at ss_hot, and the bias alone held left the rail
    at 0.30 V there after gmin stepping. Bias, LDO and their output nets are held at the whole IP's
    own operating point with the logic's nets (LOGIC_HELD), and the rest is seeded from it.
    """
    nodes = {node: level for node, level in state.items() if "#" not in node and node not in skipped}
    hold = HELD + LOGIC_HELD
    held = [f".ic v({node})={level:.6f}" for node, level in nodes.items() if node.startswith(hold)]
    seeded = [f".nodeset v({node})={level:.6f}" for node, level in nodes.items() if not node.startswith(hold)]
    if not held or not seeded:
        raise SystemExit(f"{source} wrote no bias or no other node levels")
    return "\n".join([f"* start from {source}"] + held + seeded) + "\n"


def check_vref(vref, state, where):
    """Stop when VREF at WHERE is not the level the bias reached when powered up alone."""
    if abs(vref - state["vref"]) > VREF_TOLERANCE:
        raise SystemExit(
            f"VREF {vref:.4f} V in {where} against {state['vref']:.4f} V from the bias powered up "
            "alone: the bias has left its powered-up state"
        )


def correction_step(time, vctrl, start, errors):
    """Change of VCTRL, averaged over whole reference cycles, while the phase error keeps its sign.

    The first cycle after START is compared with the last cycle whose error stays within a quarter
    period. A sample at one instant would take in the drop of a pump pulse across R1, and a later cycle
    may follow a cycle slip, after which the pump corrects the other way.
    """
    errors = np.asarray(errors, dtype=float)
    outside = np.flatnonzero(np.abs(errors) >= T_REF / 4)
    last = (outside[0] if outside.size else errors.size) - 1
    if last < 1:
        raise SystemExit("the phase error leaves a quarter period within one cycle; no correction to read")
    first_mean = measure.window_mean(time, vctrl, start, start + T_REF)
    last_mean = measure.window_mean(time, vctrl, start + last * T_REF, start + (last + 1) * T_REF)
    return last_mean - first_mean


def known_error_edges(grid, release_index, step=SIGN_STEP, lag_cycles=SIGN_LAG_CYCLES):
    """GRID with the LAG_CYCLES edges after the releasing one STEP early and the later ones STEP late."""
    after = np.arange(grid.size) - release_index
    shift = np.where(after < 1, 0.0, np.where(after <= lag_cycles, -step, step))
    return np.asarray(grid, dtype=float) + shift


def transistor_check(ctx, band, vctrl, state, capacitors, cycles=CHECK_CYCLES, name="transistor", reference=None):
    """Ten reference cycles of the whole transistor loop, released in lock after the tank has grown.

    The tank is timed in the window where the VCO bench reads its grown swing, from the same kick,
    so the two see the same LDO and swing. The pump is enabled with the PFD still in reset, and PFD
    and dividers are released on a REF edge after that window. CAPACITORS holds C1, C2 and C3 with
    the VCTRL port, in farads. REFERENCE, when given, replaces the grid of reference edges after the
    releasing edge; without it the later edges carry the known error of known_error_edges. Returns
    the judged reference edges with their errors and the filter's charge before each, for
    measure.correction_signs.
    """
    vdd = ctx.corner.vdd
    folder = ctx.folder / name
    prepare(folder, ctx)
    ref_edges = FIRST_EDGE + T_REF * np.arange(WARM_EDGE + cycles + 4)
    if reference is not None:
        ref_edges = np.concatenate([ref_edges[: WARM_EDGE + 1], reference[reference > ref_edges[WARM_EDGE]]])
    else:
        ref_edges = known_error_edges(ref_edges, WARM_EDGE)
    release_edge = ref_edges[WARM_EDGE]
    release = release_edge - REQUEST_LEAD
    pump_on = release - PUMP_LEAD
    judged = release_edge + 1.5 * T_REF
    stop = judged + (cycles + 0.5) * T_REF
    if release < vco.GROWN_TIME or pump_on <= 0:
        raise SystemExit("the release must follow the VCO bench's grown-swing window, with room for the pump")
    tank, guess = tank_levels(ctx, folder, band, vctrl, state, ref_edges, release, stop)
    print(f"whole transistor loop to {stop * 1e9:.0f} ns, released at {release_edge * 1e9:.0f} ns", flush=True)
    time, data = run_deck(
        folder,
        "loop.spice",
        transistor_settings(ctx.corner, band, vctrl, tank, state, ref_edges, release, pump_on, stop, hold=False) + guess,
        ["ref", "fb", "vctrl", "supply", "tank", "vref", "prescaled", "fb_2g", "fb_1g", "fb_500m", "fb_250m",
         "vcp", "zero", "rail"],
        "body.spice",
        ctx.corner.temp,
        timeout=12 * 3600,
    )
    worst = int(np.argmax(np.abs(data["vref"] - state["vref"])))
    check_vref(float(data["vref"][worst]), state, f"the whole transistor run at {time[worst] * 1e9:.1f} ns")
    f_tank = measure.frequency(time, data["tank"], 0.0, start=vco.GROWN_START, stop=vco.GROWN_TIME)
    ref = edges(time, data["ref"], vdd)
    fb = edges(time, data["fb"], vdd)
    times, errors = paired(ref[ref > judged], fb)
    ref_delay = float(ref[ref > release_edge - T_REF / 2][0] - release_edge)
    first_edge = release_error(ref, fb, release_edge)
    tank_edges = measure.crossings(time, data["tank"], 0.0)
    released = fb[fb > release_edge]
    if released.size < 2:
        raise SystemExit("no whole feedback period in the transistor run")
    counts = measure.tank_cycles(released, tank_edges)
    swing = float(np.ptp(data["tank"][(time > vco.GROWN_START) & (time < vco.GROWN_TIME)]))
    lag_end = math.inf if reference is not None else ref_edges[WARM_EDGE + SIGN_LAG_CYCLES] + T_REF / 2
    step = correction_step(time, data["vctrl"], judged, errors[times < lag_end])
    rail = measure.window_mean(time, data["rail"], vco.GROWN_START, vco.GROWN_TIME)
    print(f"in-situ tank {f_tank / 1e9:.6f} GHz with {swing:.2f} V peak to peak, rail {rail:.4f} V", flush=True)

    # filter's charge in the quiet nanosecond before each reference edge
    charge = measure.filter_charge(
        [data["zero"], data["vcp"], data["vctrl"]], [capacitors["c1"], capacitors["c2"], capacitors["c3"]]
    )
    levels = np.array([measure.window_mean(time, charge, r - QUIET_START, r - QUIET_STOP) for r in times])
    kick = measure.window_mean(time, data["vctrl"], release - 2 * T_REF, release) - vctrl
    latency = divider_latency(time, data, vdd, release_edge)
    print(f"divider latency, tank to the 250 MHz stage: {latency * 1e12:.0f} ps", flush=True)
    return {
        "f_tank": f_tank,
        "swing": swing,
        "counts": counts,
        "first_error": errors[0],
        "last_error": errors[-1],
        "vctrl_step": step,
        "times": times,
        "errors": errors,
        "fb": fb,
        "ref_delay": ref_delay,
        "release_error": first_edge,
        "levels": levels,
        "latency": latency,
        "rail": rail,
        "enable_kick": kick,
    }


def judged_signs(check, slope_sign, offset):
    """Correction signs of the whole transistor run's cycles against the pump's OFFSET, in seconds."""
    errors = check["errors"]
    if np.any(errors[:-1] <= -QUIET_STOP):
        raise SystemExit("a leading feedback edge starts its pump pulse inside the quiet window before its reference edge")
    return measure.correction_signs(check["times"], check["levels"], errors, slope_sign, SIGN_THRESHOLD, offset)


def divider_latency(time, data, vdd, release_edge):
    """Tank edge to the 250 MHz divider edge, traced back as the divider bench traces it."""
    tank_falls = measure.crossings(time, data["tank"], 0.0, "fall")
    prescaled = measure.crossings(time, data["prescaled"], 0.0)
    chain = [measure.crossings(time, data[node], vdd / 2) for node in ("fb_250m", "fb_500m", "fb_1g", "fb_2g")]
    output = chain[0]
    later = np.flatnonzero(output > release_edge + 2 * T_REF)
    if later.size == 0:
        raise SystemExit("no 250 MHz divider edge two cycles after the release")
    stages = [(output, None), (chain[1], 1e-9), (chain[2], 0.5e-9), (chain[3], 0.25e-9), (prescaled, 0.5e-9),
              (tank_falls, 0.25e-9)]
    return measure.trace_latency(stages, int(later[0]))


def delayed_phase(phase, seconds):
    """Starting phase in degrees that puts the settling run's oscillator edges SECONDS later than PHASE.

    ngspice's d_osc gives its edges a phase of P degrees earlier by P / 360 of a period.
    """
    return (phase - seconds / DIVIDED_PERIOD * 360.0) % 360.0


class SettleRunner:
    """The settling deck as a RUN for settling_sequence, with the oscillator and divider behavioural.

    Where the first run needs the 27 C starting guess, the later runs take the same guess.
    """

    def __init__(self, ctx, vctrl, curve, port_f, state, ref_path_delay):
        self.ctx, self.vctrl, self.curve, self.port_f, self.state = ctx, vctrl, curve, port_f, state
        self.ref_path_delay = ref_path_delay
        self.phase = START_PHASE
        self.guess = []
        self.folder = ctx.folder / "settle"
        prepare(self.folder, ctx)

    def delay_divider(self, seconds):
        self.phase = delayed_phase(self.phase, seconds)

    def __call__(self, reference, release, pump_on, stop):
        ctx, vdd = self.ctx, self.ctx.corner.vdd
        settings = settle_settings(ctx.corner, self.vctrl, self.curve, self.port_f, self.state, reference, release,
                                   pump_on, stop, self.ref_path_delay, self.phase)
        settings += "".join(self.guess)
        what = "open loop" if pump_on is None else "closed loop"
        print(f"settling run, {what}, to {stop * 1e6:.3f} us, oscillator from {self.phase:.2f} degrees", flush=True)
        _, used = run_converging(self.folder, "settle.spice", settings, "settle_body.spice", ctx.corner.temp)
        if len(used) > len(settings):
            self.guess.append(used[len(settings) :])
        time, data = spice.read_wrdata(self.folder / "settle.txt", ["ref", "fb", "vctrl", "supply"])
        return edges(time, data["ref"], vdd), edges(time, data["fb"], vdd), time, data


def save_settling(folder, times, errors, time, vctrl):
    np.savetxt(
        folder / "lock_transient.csv",
        np.column_stack([times, errors]),
        delimiter=",",
        header="time_s,phase_error_s",
        comments="",
    )
    stride = max(1, time.size // 4000)
    np.savetxt(
        folder / "vctrl_transient.csv",
        np.column_stack([time[::stride], vctrl[::stride]]),
        delimiter=",",
        header="time_s,vctrl_v",
        comments="",
    )


def settle_time(times, errors, start, band=5e-12):
    """First time after which the error stays within BAND of its final mean."""
    final = np.mean(errors[-LAST_CYCLES:])
    outside = np.flatnonzero(np.abs(errors - final) > band / 2)
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        return float("inf")
    return times[outside[-1] + 1] - start


def filter_fit(ctx):
    """R1, C1, C2, R3 and C3 of the filter cell at this corner, from its AC run."""
    folder = ctx.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    print("filter AC run at this corner", flush=True)
    log = spice.run(model_bench.filter_deck(ctx), folder, "filter_ac")
    return model_bench.filter_values(model_bench.read_admittances(log))


def charge_capacitors(fitted, lock):
    """The filter's capacitors, with the varactor port on C3, for the filter's charge."""
    return {"c1": fitted["c1"], "c2": fitted["c2"], "c3": fitted["c3"] + float(lock["vctrl_port_f"])}


def model_parameters(ctx, lock, fitted):
    """Loop model parameters from the filter's AC fit and the pump's DC sweep at this corner."""
    print("model: pump DC sweep at this corner", flush=True)
    currents = pump.run_dc(ctx)
    return model.parameters_from_benches(currents, lock, {**fitted, "r1": currents["r1_ohm"]})


def locked_curve(lock, vctrl, f_tank):
    """The locked band's curve from the VCO bench, scaled so that VCTRL gives the in-situ F_TANK."""
    control = np.asarray(lock["curve_vctrl"], dtype=float)
    shape = np.asarray(lock["curve_hz"], dtype=float)
    return control, f_tank / float(np.interp(vctrl, control, shape)) * shape


def fitted_curve(lock, vctrl, f_tank):
    """Tuning curve of the band nearest 4.0 GHz at the whole IP's own swing.

    The whole IP can run off the VCO bench by the ratio R of its frequency to the bench's at the same
    band and VCTRL. The mid-VCTRL frequency of each band the bench measured is scaled by R, the
    nearest to 4.0 GHz is taken, and the locked band's curve shape is moved onto it. A pick at the
    edge of the measured bands, short of band 0 or 31, could hide a nearer band, so it stops the
    bench.
    """
    control = np.asarray(lock["curve_vctrl"], dtype=float)
    shape = np.asarray(lock["curve_hz"], dtype=float)
    ratio = f_tank / float(np.interp(vctrl, control, shape))
    measured = {int(band): float(hz) for band, hz in dict(lock["centre_hz"]).items()}
    if not measured:
        raise SystemExit("the lock point holds no band frequencies")
    bands = sorted(measured)
    band = min(bands, key=lambda b: (abs(ratio * measured[b] - F_TARGET), b))
    if (band == bands[0] and band > 0) or (band == bands[-1] and band < 31):
        raise SystemExit(f"band {band} nearest 4.0 GHz lies at the edge of the measured bands {bands}")
    frequency = ratio * measured[band] + ratio * (shape - float(np.interp(MID_VCTRL, control, shape)))
    return band, ratio, (control, frequency)


def preset_for(curve, target):
    """VCTRL at which the fitted curve gives TARGET; the curve may rise or fall."""
    control, frequency = curve
    order = np.argsort(frequency)
    return float(np.interp(target, frequency[order], control[order]))


def cpu_minutes():
    """CPU minutes of this process and of its reaped children."""
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60


def timed(ledger, part, function, *args, **options):
    """Call FUNCTION and add its CPU minutes (own and children's) to LEDGER under PART."""
    before = cpu_minutes()
    result = function(*args, **options)
    ledger[part] = ledger.get(part, 0.0) + cpu_minutes() - before
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop bench at one corner.")
    parser.add_argument("--full", action="store_true", help="run the whole transistor loop to lock, then step its phase")
    known, rest = parser.parse_known_args(argv)
    ctx = context.make("loop" if not known.full else "loop_full", rest)
    started = time.monotonic()
    ledger = {}
    print(f"loop bench at {ctx.corner.name}", flush=True)

    print("finding the band and VCTRL on the VCO bench", flush=True)
    lock = timed(ledger, "lock point", vco.lock_point, ctx.header, ctx.netlist, ctx.folder / "vco",
                 vco.ratio_guess(ctx.corner))
    band, vctrl, kvco = int(lock["band"]), float(lock["vctrl"]), float(lock["kvco_hz_per_v"])
    state = timed(ledger, "bias and filter", bias_state, ctx)
    print(f"band {band}, VCTRL {vctrl:.4f} V, KVCO {kvco / 1e6:.1f} MHz/V", flush=True)

    # the frequency falls as VCTRL rises on this varactor, so the right correction lowers VCTRL
    # when feedback lags
    slope = int(np.sign(lock["curve_hz"][-1] - lock["curve_hz"][0]))
    fitted = timed(ledger, "bias and filter", filter_fit, ctx)
    capacitors = charge_capacitors(fitted, lock)
    if known.full:
        return full_loop(ctx, lock, vctrl, state, fitted, capacitors)

    # The settling run takes the VCO bench's curve at the grown swing, which the whole IP's tank
    # meets within the start-offset row. It runs after the whole transistor run, not beside it:
    # signoff starts the loop benches beside the relock runs and the power-up and logic benches, and
    # two ngspice processes a loop bench put more processes than cores on the machine (vco.PARALLEL).
    settle_band, _, curve = fitted_curve(lock, vctrl, float(lock["f_hz"]))
    if not curve[1].min() <= F_TARGET <= curve[1].max():
        raise SystemExit(f"no fitted band reaches {F_TARGET / 1e9} GHz")
    preset = preset_for(curve, F_TARGET)
    print(f"settling band {settle_band}, VCTRL {preset:.4f} V", flush=True)
    check = timed(ledger, "transistor run", transistor_check, ctx, band, vctrl, state, capacitors)
    params = timed(ledger, "pump sweep", model_parameters, ctx, lock, fitted)

    # The settling run's reference reaches the PFD through the matched path's last stage, its source
    # timed by the whole transistor run's delay through the whole path, and its divider is moved to
    # the whole transistor run's release. Its oscillator cannot be reset, so without the move its
    # first edge fell wherever its free-running phase put it.
    run = SettleRunner(ctx, preset, curve, float(lock["vctrl_port_f"]), state, check["ref_delay"])
    timing = settle_timing(small_time=SMALL_RESPONSE_TIME)
    times, errors, step_edge, fb, first_error, (time_axis, data), second_edge = timed(
        ledger, "settling run", settling_sequence, run, timing, release_target=check["release_error"]
    )
    print(
        f"first feedback edge after the release: {first_error * 1e12:+.1f} ps in the settling run, "
        f"{check['release_error'] * 1e12:+.1f} ps in the whole transistor run; reference at the PFD "
        f"{(times[0] - timing.release_edge) * 1e9:.3f} and {check['ref_delay'] * 1e9:.3f} ns after its source edge",
        flush=True,
    )
    longer = np.count_nonzero(time_axis >= timing.second_at)
    print(f"settling run: {longer} of {time_axis.size} time points after the second step's window opens", flush=True)
    save_settling(ctx.folder, times, errors, time_axis, data["vctrl"])
    ratio = check["f_tank"] / float(lock["f_hz"])

    # model against the settling run, and against the same sequence run on the model itself
    table = model.TuningTable(*curve)
    agreement, locked = timed(ledger, "model", model_agreement, params, table, times, errors, step_edge, stop=second_edge)
    small, small_times, small_response = timed(
        ledger, "model", small_step_agreement, params, table, times, errors, step_edge, second_edge,
        small=timing.second_step,
    )
    # The matched reference path delays the releasing edge at the PFD past the fitted divider's first
    # edge, so the model takes the same delay, or its first edge would come before the release.
    floor, small_floor = timed(
        ledger, "model", sequence_floor, params, table, first_error, times[0] - timing.release_edge, timing
    )

    # the 100 ps step's figures keep its window, which ends where the second step starts
    window_times, window_errors = before_edge(times, errors, second_edge)
    window_fb = fb[fb < timing.second_at]
    step_times, response, _ = locked_response(window_times, window_errors, step_edge)
    last = (time_axis >= window_fb[-LAST_CYCLES - 1]) & (time_axis < timing.second_at)

    # pump bench's offset at the VCTRL where the run rests before its step, both read at the PFD's inputs
    resting_vctrl = resting_level(time_axis, data["vctrl"], step_edge)
    print(f"pump bench's offset at the resting VCTRL {resting_vctrl:.4f} V", flush=True)
    pump_error = timed(ledger, "pump offset", pump.static_phase_error, ctx, resting_vctrl)

    # correction of each whole transistor cycle against the pump's offset at the run's preset
    offset, offset_vctrl = pump_error, resting_vctrl
    if abs(resting_vctrl - vctrl) > OFFSET_VCTRL_TOLERANCE:
        print(f"pump bench's offset at the whole transistor run's VCTRL {vctrl:.4f} V", flush=True)
        offset = timed(ledger, "pump offset", pump.static_phase_error, ctx, vctrl)
        offset_vctrl = vctrl
    signs = judged_signs(check, slope, offset * 1e-12)
    print(
        f"correction signs by cycle against the pump's offset of {offset:+.1f} ps at {offset_vctrl:.4f} V: "
        + " ".join(f"{int(x):+d}" for x in signs),
        flush=True,
    )
    print("errors of the judged cycles (ps): " + " ".join(f"{e * 1e12:+.1f}" for e in check["errors"][:-1]), flush=True)
    supply_ma = -np.trapezoid(data["supply"][last], time_axis[last]) / (time_axis[last][-1] - time_axis[last][0]) * 1e3
    figures = {
        "phase_wander_ps": measure.phase_wander_pp(window_errors, LAST_CYCLES) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(window_fb, F_REF, LAST_CYCLES),
        "freq_error_signed_ppm": measure.frequency_error_signed_ppm(window_fb, F_REF, LAST_CYCLES),
        "model_error_pct": agreement,
        "model_sequence_error_pct": floor,
        "model_error_small_step_pct": small,
        "model_sequence_error_small_step_pct": small_floor,
        "small_step_first_error_ps": small_response[0] * 1e12,
        "settle_small_step_2ps_us": settle_time(small_times, small_response, small_times[0], SMALL_BAND) * 1e6,
        "small_step_final_error_ps": float(np.mean(errors[-LAST_CYCLES:])) * 1e12,
        "small_step_wander_ps": measure.phase_wander_pp(errors, LAST_CYCLES) * 1e12,
        "release_error_ps": first_error * 1e12,
        "locked_error_ps": locked * 1e12,
        "settle_resting_error_ps": locked * 1e12,
        "settle_resting_vctrl_v": resting_vctrl,
        "settle_pump_error_ps": pump_error,
        "step_first_error_ps": response[0] * 1e12,
        "final_phase_error_ps": float(np.mean(window_errors[-LAST_CYCLES:])) * 1e12,
        "settle_5ps_us": settle_time(step_times, response + locked, step_times[0]) * 1e6,
        "vctrl_final_v": float(np.mean(data["vctrl"][last])),
        "settle_supply_ma": supply_ma,
        "locked_band": band,
        "vctrl_preset_v": preset,
        "vctrl_bench_v": float(lock["vctrl"]),
        "settle_band": settle_band,
        "swing_ratio": ratio,
        "kvco_mhz_per_v": kvco / 1e6,
        "transistor_tank_ghz": check["f_tank"] / 1e9,
        "transistor_swing_v": check["swing"],
        "transistor_count_min": min(check["counts"]),
        "transistor_count_max": max(check["counts"]),
        "transistor_release_error_ps": check["release_error"] * 1e12,
        "transistor_first_error_ps": check["first_error"] * 1e12,
        "transistor_last_error_ps": check["last_error"] * 1e12,
        "transistor_vctrl_step_mv": check["vctrl_step"] * 1e3,
        "transistor_release_kick_mv": check["enable_kick"] * 1e3,
        "transistor_rail_v": check["rail"],
        "transistor_start_offset_pct": (check["f_tank"] / F_TARGET - 1) * 100,
        "transistor_correction_sign": measure.correction_sign(signs),
        "transistor_cycles_judged": signs.size,
        "transistor_sign_offset_ps": offset,
        "transistor_sign_margin_ps": float(np.min(np.abs(check["errors"][:-1] * 1e12 - offset))),
        "divider_latency_ps": check["latency"] * 1e12,
    }
    print(
        "lock figures (phase_wander_ps, freq_error_ppm) come from the last 10 cycles of the 100 ps step's window, "
        "before the second step; model_error_pct compares the settling run's response to its 100 ps step, from its "
        "locked error, with the model's over that window; model_error_small_step_pct compares the two responses "
        f"to the second step of {SMALL_STEP * 1e12:g} ps, each from its level over the 10 cycles before that step, "
        "as a share of it; small_step_* figures come from the last 10 cycles of the whole settling run; "
        "transistor_* figures come from the ten whole transistor cycles, a count and sign check",
        flush=True,
    )
    print(
        "settle_resting_error_ps is the settling run's mean phase error at the PFD's inputs over the 10 cycles "
        "before its step, settle_pump_error_ps the pump bench's zero-drift offset at the same VCTRL and the same "
        "points (one run of its offsets)",
        flush=True,
    )
    ledger["bench"] = cpu_minutes() - sum(ledger.values())
    print("CPU minutes by part: " + ", ".join(f"{part} {minutes:.2f}" for part, minutes in ledger.items()), flush=True)
    figures["cpu_min"] = cpu_minutes()
    figures["wall_min"] = (time.monotonic() - started) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def sequence_floor(params, table, first_error, ref_delay=0.0, timing=None):
    """The model's agreement with itself when it runs the settling run's own sequence.

    The reference reaches the PFD REF_DELAY after its source edge and the divider's first edge
    follows it by FIRST_ERROR, as in the run, so this is the part of model_error_pct that the
    sequence and the metric make without any model error. Returns that and the same for the second
    step of TIMING (None without one).
    """
    timing = settle_timing() if timing is None else timing
    run = model_runner(params, table, first_error, ref_delay)
    times, errors, step_edge, *_, second_edge = settling_sequence(run, timing)
    floor = model_agreement(params, table, times, errors, step_edge, stop=second_edge)[0]
    if not math.isfinite(second_edge):
        return floor, None
    return floor, small_step_agreement(params, table, times, errors, step_edge, second_edge, small=timing.second_step)[0]


def full_loop(ctx, lock, vctrl, state, fitted, capacitors):
    """The whole transistor loop through the settling run's sequence, against the model.

    The ten-cycle run gives the first feedback edge after the release, the long run's reference
    follows it from the releasing edge on, locks for LOCK_TIME and then steps.
    """
    band = int(lock["band"])
    check = transistor_check(ctx, band, vctrl, state, capacitors)
    release_edge = FIRST_EDGE + WARM_EDGE * T_REF
    cycles = int((LOCK_TIME + RESPONSE_TIME) / T_REF)
    grid = FIRST_EDGE + T_REF * np.arange(WARM_EDGE + cycles + 4)
    timing = SettleTiming(grid, release_edge - REQUEST_LEAD, release_edge, release_edge - REQUEST_LEAD - PUMP_LEAD,
                          release_edge + LOCK_TIME, grid[-1])
    # the ten-cycle run's pump moves its later edges, so its second edge sets the grid
    reference, stepped, _ = locked_reference(timing, check["fb"], check["ref_delay"], PHASE_STEP, anchor=1)
    full = transistor_check(ctx, band, vctrl, state, capacitors, cycles, "full", reference)
    times, errors, fb = full["times"], full["errors"], full["fb"]
    np.savetxt(
        ctx.folder / "full_transient.csv",
        np.column_stack([times, errors]),
        delimiter=",",
        header="time_s,phase_error_s",
        comments="",
    )
    step_edge = stepped + full["ref_delay"]
    step_times, response, locked = locked_response(times, errors, step_edge)
    figures = {
        "full_phase_wander_ps": measure.phase_wander_pp(errors, LAST_CYCLES) * 1e12,
        "full_freq_error_ppm": measure.frequency_error_ppm(fb, F_REF, LAST_CYCLES),
        "full_release_error_ps": (check["fb"][check["fb"] > release_edge][0] - release_edge - check["ref_delay"]) * 1e12,
        "full_locked_error_ps": locked * 1e12,
        "full_step_first_error_ps": response[0] * 1e12,
        "full_final_phase_error_ps": float(np.mean(errors[-LAST_CYCLES:])) * 1e12,
        "full_settle_5ps_us": settle_time(step_times, response + locked, step_times[0]) * 1e6,
        "full_tank_ghz": full["f_tank"] / 1e9,
    }

    # model from lock on the locked band's curve scaled to the in-situ tank, against the response
    # to the step from the run's locked error
    params = model_parameters(ctx, lock, fitted)
    table = model.TuningTable(*locked_curve(lock, vctrl, full["f_tank"]))
    figures["full_model_error_pct"] = model_agreement(params, table, times, errors, step_edge)[0]
    print(f"full_model_error_pct compares the response to the 100 ps step, taken {LOCK_TIME * 1e6:g} us after the "
          "release, from the locked error", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
