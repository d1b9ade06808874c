"""PFD and charge pump bench."""

import math
import re
import resource
import sys

import numpy as np

from hilpll import measure, spice
from hilpll.bench import context, vco
from hilpll.bench.stimulus import EDGE_TIME, F_REF, T_REF, clock_points, pwl, step_points

FIRST_EDGE = 2e-9
MAX_STEP = 50e-12
# Between pulses the offset runs take 1.6 ns steps, the rest gain's, which moved the error by at most
# 0.051 ps against 200 ps steps (tt at 0.4 and 0.9 V, nominal and seed 7) with 11 % fewer time points;
# 200 ps steps had moved it by under 0.1 ps against 50 ps steps.
OFFSET_STEP = 1.6e-9
OFFSETS_PS = (-45.0, -15.0, 15.0, 45.0)
LEAD_CYCLES = 4
# The dump node takes several cycles to settle after each change of offset, most at the ends of
# the window where one input pair is off. One cycle of settling read 4 ps low there (seed 15).
# Three cycles read within 0.1 ps of four at every seed and corner (design notes, runs C1 to C3).
# The lead stays at four cycles, because with two the first offset read 0.6 ps off (seed 2 at
# 0.8 V), and the drift is still read over two cycles, because one cycle with one lead cycle moved
# other levels by up to 0.19 ps.
SETTLE_CYCLES = 3
SEGMENT_CYCLES = 3
# The lock window runs from 0.4 to 1.4 V (VCTRL monitor). The error dips near 0.8 to 0.9 V and peaks
# near 1.0 to 1.15 V. Both stay with the dump node held at out and the pump's bias nodes frozen
# (what-if runs), so they come from the switching at the output and not from the amplifiers. Over
# sweeps of 0.4 to 1.4 V in 0.05 V steps (own runs on fd36024) the worst fell on 1.1 V at tt
# (+23.90 ps), 0.4 V at ss_hot (+29.63 ps, 0.14 ps above its peak at 1.01 V) and 0.9 V at ff_cold
# (-20.83 ps), and these five levels meet each of them.
VCTRL_LEVELS = (0.4, 0.8, 0.9, 1.1, 1.4)
# Mismatch samples run at tt only, where the dip and the peak stay at 0.8 and 1.1 V, so they take
# those two levels, the window's ends and 0.5 V. Over the 20 seeds that the row runs (own runs on
# 7b13093), 0.5 V read up to 1.03 ps further out than 0.4 V in 14 seeds, seed 19's worst among them
# (+34.40 against +33.84 ps); the worst fell on 0.8 V in 4 seeds and 1.1 V in 5, and 1.4 V came no
# nearer than 9.5 ps to any seed's worst. The dump amplifiers' own offset from out falls from about
# +17 mV at 0.5 V to -12 mV at 1.3 V, which lifts the low end and lowers the high end. A change to the
# pump or PFD moves the dip and the peak, and the sweeps are then made again.
SAMPLE_LEVELS = (0.4, 0.5, 0.8, 1.1, 1.4)
LOCK_CYCLES = 12
TONE_CYCLES = 6
SAMPLE_PHASE = 0.5 * T_REF
SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP = 0.3, 1.5, 0.05
# The output is swept by a slow ramp in a transient rather than by a DC sweep: a DC sweep solves the
# bandgap again at every point and, under some mismatch seeds, fails there. Over 100 us the output
# node's capacitance (under 1 pF) carries under 12 nA, 0.006 % of the pump current.
SWEEP_HOLD, SWEEP_RAMP = 1e-6, 100e-6
ICP_LEVEL = 0.9
# Gain at rest: FB offsets 10 ps apart across the zero, each held for three cycles after the lead,
# with the net charge of each group's last cycle read against its offset at the PFD's inputs
REST_OFFSETS_PS = (-50.0, -40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0, 50.0)
# Where the level's zero is known from its offset run, five offsets of the same 10 ps grid around it
# serve, which halves the run.
REST_NEAR_PS = (-20.0, -10.0, 0.0, 10.0, 20.0)
REST_GRID_PS = 10.0
REST_CYCLES = 3
# The source offsets are 10 ps apart, and read at the PFD's inputs they lay 9.88 to 10.17 ps apart
# (runs RG1 and RG2), since each crossing is interpolated between time points; a pair under 10.5 ps
# passes.
REST_SPAN = 10.5e-12
# Against 50 ps steps the gain moved by at most 0.6 % with steps of 100 ps to 3.2 ns (ff_cold at 0.891
# and 1.4 V, tt at 0.4, 0.854 and 1.4 V, ss_hot at 0.917 V; runs RG2). The edges' breakpoints bound
# the steps beyond 1.6 ns: the runs took about 9000 time points at 50 ps, 5500 at 200 ps and 4700 at
# 1.6 and 3.2 ns alike.
REST_STEP = 1.6e-9
# Without a reset the flops leave the operating point either way: two of six runs at tt, 0.854 V,
# started with a 1.3 ns down pulse, whose 240 fC moved the charge of every later cycle and the gain
# by 2.8 % (runs RG1). The PFD is held in reset until halfway to the first edge.
REST_RELEASE = FIRST_EDGE / 2

# filter capacitors with the varactor load, weights of the charge sum
C1, C2, C3 = 33e-12, 1.6e-12, 0.5e-12
VARACTOR_PORT = 0.25e-12
WIRE = 10e-15


def mim_side(capacitance):
    """Side in um of a square MIM of CAPACITANCE (2 fF/um2 and 0.15 fF/um of edge)."""
    area, edge = 2.0e-15, 0.15e-15
    return (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * capacitance)) / (2 * area)


# Estimated wires of the analog top between PFD, pump and filter, length in um at 0.12 fF/um
WIRES = {"ref": 50, "fb": 50, "up": 30, "upb": 30, "dn": 30, "dnb": 30, "vcp": 30, "icp_ref": 80}
WIRE_F_PER_UM = 0.12e-15


def wire_lines():
    """Kit MIMs for WIRES, sized as the analog top's and the VCO bench's."""
    lines = "* estimated wires, as in the analog top\n"
    for node, length in WIRES.items():
        side = vco.mim_side(length * WIRE_F_PER_UM)
        lines += f"xwire_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f} $ {length} um\n"
    return lines


def includes(ctx):
    return f'.include "{ctx.header}"\n.include "{ctx.netlist}"\n'


def reference_lines(name, node):
    """The pump's 20 uA reference from bias_gen."""
    return f"x{name} vdd 0 lp {name}_vref {name}_nbias {node} bias_gen\n"


def static_drive(vdd):
    """Held levels through kit resistors."""
    return (
        f"vhigh high_src 0 {vdd}\n"
        "vlow low_src 0 0\n"
        "xhigh high_src high 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
        "xlow low_src low 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
        "xlp_drive low_src lp 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
    )


def dc_deck(ctx, vdd):
    """Up and down currents of one pump over the output range, and the R1 resistor."""
    return (
        "* pump currents\n"
        + includes(ctx)
        + f"vdd vdd 0 {vdd}\n"
        + static_drive(vdd)
        + reference_lines("bias", "icp_ref")
        + f"vup_src up_src 0 {vdd}\n"
        + "vdn_src dn_src 0 0\n"
        + "vupb_src upb_src 0 0\n"
        + f"vdnb_src dnb_src 0 {vdd}\n"
        + "xup_drive up_src up 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
        + "xupb_drive upb_src upb 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
        + "xdn_drive dn_src dn 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
        + "xdnb_drive dnb_src dnb 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
        + "xpump vdd 0 icp_ref high low up upb dn dnb pump_out charge_pump\n"
        + f"vout out 0 pwl(0 {SWEEP_LOW} {SWEEP_HOLD:.3e} {SWEEP_LOW} {SWEEP_HOLD + SWEEP_RAMP:.3e} {SWEEP_HIGH})\n"
        + "vmeter pump_out out 0\n"
        + "* R1 alone, with C1 shorted by a probe on its node\n"
        + "xr1_filter 0 r1_drive r1_vctrl loop_filter\n"
        + "vr1_drive r1_drive 0 1\n"
        + "vr1_probe xr1_filter.zero 0 0\n"
        + ".control\n"
        + "set num_threads=1\n"
        + "op\n"
        + "print i(vr1_drive)\n"
        + "* up alone, then down alone in the same pump\n"
        + f"tran {SWEEP_RAMP / 1000:.3e} {SWEEP_HOLD + SWEEP_RAMP:.3e} 0 {SWEEP_RAMP / 500:.3e}\n"
        + "wrdata pump_up.txt v(out) i(vmeter)\n"
        + "alter vup_src dc=0\n"
        + f"alter vupb_src dc={vdd}\n"
        + f"alter vdn_src dc={vdd}\n"
        + "alter vdnb_src dc=0\n"
        + f"tran {SWEEP_RAMP / 1000:.3e} {SWEEP_HOLD + SWEEP_RAMP:.3e} 0 {SWEEP_RAMP / 500:.3e}\n"
        + "wrdata pump_dn.txt v(out) i(vmeter)\n"
        + ".endc\n"
        + ".end\n"
    )


def transient_deck(ctx, vdd, fb_offsets, vctrl, name, max_step=MAX_STEP, release=None):
    """PFD, pump and filter with REF and FB edges, FB later by FB_OFFSETS seconds cycle by cycle.

    With RELEASE, the PFD's reset input is held low from the start and rises at RELEASE, through a
    kit resistor; without it the reset input is tied high and the flops start as the operating
    point leaves them.
    """
    cycles = len(fb_offsets)
    stop = FIRST_EDGE + cycles * T_REF
    ref_edges = FIRST_EDGE + T_REF * np.arange(cycles)
    fb_edges = ref_edges + np.asarray(fb_offsets)
    c3_side = mim_side(VARACTOR_PORT + WIRE)
    if release is None:
        reset = "xpfd vdd 0 ref fb high up upb dn dnb pfd\n"
    else:
        if not 0 < release < FIRST_EDGE - EDGE_TIME:
            raise ValueError(f"the PFD's release at {release!r} s must come before the first edge")
        reset = (
            f"vrst_src rst_src 0 pwl({pwl(step_points(release, vdd, stop))})\n"
            "xrst_drive rst_src rst_n 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
            "xpfd vdd 0 ref fb rst_n up upb dn dnb pfd\n"
        )
    return (
        f"* pump {name}\n"
        + includes(ctx)
        + f"vdd vdd 0 {vdd}\n"
        + static_drive(vdd)
        + reference_lines("bias", "icp_ref")
        + f"vref_src ref_src 0 pwl({pwl(clock_points(ref_edges, vdd, stop))})\n"
        + f"vfb_src fb_src 0 pwl({pwl(clock_points(fb_edges, vdd, stop))})\n"
        + "xref_drive ref_src ref 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
        + "xfb_drive fb_src fb 0 sky130_fd_pr__res_high_po_0p35 l=1\n"
        + reset
        + "* PFD up drives pump down, as in the analog top: the frequency falls as VCTRL rises\n"
        + "xpump vdd 0 icp_ref high low dn dnb up upb vcp charge_pump\n"
        + "xfilter 0 vcp vctrl loop_filter\n"
        + wire_lines()
        + "* VCO varactor port and wire\n"
        + f"xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={c3_side:.3f} l={c3_side:.3f}\n"
        + f".ic v(vcp)={vctrl} v(xfilter.zero)={vctrl} v(vctrl)={vctrl}\n"
        + ".control\n"
        + "set num_threads=1\n"
        + "option method=trap reltol=1e-4\n"
        + f"tran 10p {stop:.6e} 0 {max_step:.3e}\n"
        + f"wrdata {name}.txt v(vcp) v(xfilter.zero) v(vctrl) v(up) v(dn) v(ref) v(fb)\n"
        + ".endc\n"
        + ".end\n"
    )


def swept_current(path, level):
    """Meter current at the output levels LEVEL, from a ramp run that must cover them all."""
    time, columns = spice.read_wrdata(path, ["out", "current"])
    ramp = time >= SWEEP_HOLD
    out, current = columns["out"][ramp], columns["current"][ramp]
    if out.size < 2 or np.any(np.diff(out) < 0):
        raise spice.SimulationError(f"{path} does not hold a rising output ramp")
    if out[0] > level[0] + 1e-6 or out[-1] < level[-1] - 1e-6:
        raise spice.SimulationError(f"{path} covers {out[0]:.3f} to {out[-1]:.3f} V, short of the sweep")
    return np.interp(level, out, current)


def run_dc(ctx):
    log = spice.run(dc_deck(ctx, ctx.corner.vdd), ctx.folder, "pump_dc")
    match = re.search(r"i\(vr1_drive\)\s*=\s*(\S+)", log)
    if not match:
        raise spice.SimulationError("the R1 measurement did not run")
    r1 = -1.0 / float(match.group(1))
    level = np.arange(SWEEP_LOW, SWEEP_HIGH + SWEEP_STEP / 2, SWEEP_STEP)
    up = swept_current(ctx.folder / "pump_up.txt", level)
    dn = -swept_current(ctx.folder / "pump_dn.txt", level)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise spice.SimulationError("a pump current has the wrong sign")
    mismatch = 200 * (up - dn) / (up + dn)
    worst = int(np.argmax(np.abs(mismatch)))
    return {
        "r1_ohm": r1,
        "icp_up_ua": float(np.interp(ICP_LEVEL, level, up)) * 1e6,
        "icp_dn_ua": float(np.interp(ICP_LEVEL, level, dn)) * 1e6,
        "mismatch_pct": float(mismatch[worst]),
        "mismatch_at_v": float(level[worst]),
    }


def run_transient(ctx, fb_offsets, vctrl, name, max_step=MAX_STEP, release=None):
    deck = transient_deck(ctx, ctx.corner.vdd, fb_offsets, vctrl, name, max_step, release)
    spice.run(deck, ctx.folder, name)
    time, columns = spice.read_wrdata(ctx.folder / f"{name}.txt", ["vcp", "zero", "vctrl", "up", "dn", "ref", "fb"])
    keep = np.concatenate([[True], np.diff(time) > 0])
    time = time[keep]
    columns = {key: values[keep] for key, values in columns.items()}
    if time[-1] < FIRST_EDGE + (len(fb_offsets) - 0.01) * T_REF:
        raise spice.SimulationError(f"{name} stopped at {time[-1]:.3e} s")
    return time, columns


FILTER_CAPACITANCES = (C1, C2, C3 + VARACTOR_PORT + WIRE)


def filter_charge(columns):
    """Charge on C1, C2 and C3 with the varactor port and wire, in coulombs."""
    return measure.filter_charge([columns["zero"], columns["vcp"], columns["vctrl"]], list(FILTER_CAPACITANCES))


def filter_level(columns):
    """Charge on the filter over its capacitance, which drifts like VCTRL without the ripple of C1 charging."""
    return filter_charge(columns) / sum(FILTER_CAPACITANCES)


def drift_per_cycle(time, level, first_cycle, cycles):
    """Slope in V per reference cycle of LEVEL sampled mid-cycle over CYCLES cycles from FIRST_CYCLE."""
    samples = FIRST_EDGE + (first_cycle + np.arange(cycles + 1)) * T_REF + SAMPLE_PHASE
    values = np.interp(samples, time, level)
    return float(np.polyfit(np.arange(cycles + 1), values, 1)[0])


def pulse_widths(time, values, vdd, start):
    rises = measure.crossings(time, values, vdd / 2, "rise")
    falls = measure.crossings(time, values, vdd / 2, "fall")
    widths = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if later.size and later[0] - rise < T_REF / 2:
            widths.append(later[0] - rise)
    if not widths:
        raise spice.SimulationError("no pump pulse in the lock window")
    return np.array(widths)


def input_offset(time, ref, fb, vdd, first_cycle, cycles):
    """Mean FB less REF edge time at the PFD's inputs over CYCLES reference cycles from FIRST_CYCLE.

    Each edge is taken where it crosses half the supply, as the loop bench takes its phase error.
    """
    start = FIRST_EDGE + (first_cycle - 0.5) * T_REF
    stop = start + cycles * T_REF
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    fb_edges = fb_edges[(fb_edges > start - T_REF / 2) & (fb_edges < stop + T_REF / 2)]
    if ref_edges.size != cycles or fb_edges.size < cycles:
        raise spice.SimulationError(
            f"{ref_edges.size} reference and {fb_edges.size} feedback edges at the PFD in {cycles} cycles")
    errors = measure.phase_errors(ref_edges, fb_edges)
    if errors.size != cycles:
        raise spice.SimulationError(f"{errors.size} of {cycles} reference edges have a feedback edge at the PFD")
    return float(np.mean(errors))


def zero_drift_offset(offsets, drifts):
    """FB offset at which the filter charge stops drifting, from the drift at each offset."""
    offsets = np.asarray(offsets, dtype=float)
    drifts = np.asarray(drifts, dtype=float)
    if offsets.size < 2 or offsets.shape != drifts.shape:
        raise ValueError(f"{offsets.size} offsets against {drifts.size} drifts")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(drifts))):
        raise ValueError("an offset or a drift is not a number")
    if np.all(drifts > 0) or np.all(drifts < 0):
        # outside the swept offsets, extend the straight line
        slope, intercept = np.polyfit(offsets, drifts, 1)
        print("zero drift lies outside the swept offsets, extrapolated", file=sys.stderr, flush=True)
        return float(-intercept / slope)
    return measure.zero_crossing(offsets, drifts)


def gain_at_zero(offsets, charges, span=REST_SPAN):
    """Zero-charge offset (s) and gain (A) from each cycle's net filter charge (C) against its FB offset (s).

    The zero lies on the line through the pair of offsets that brackets it, and the gain is minus
    that pair's slope: positive for this pump, whose charge falls as FB lags. The pair must lie
    within SPAN. A charge that rises through zero (a reversed pump), no crossing or more than one
    is refused. A charge of exactly zero counts with the falling side.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise ValueError(f"{offsets.size} offsets against {charges.size} charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("an offset or a charge is not a finite number")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("the offsets do not rise strictly")

    # the one crossing, falling
    positive = charges > 0
    changes = np.flatnonzero(positive[1:] != positive[:-1])
    if changes.size == 0:
        raise ValueError(f"the charge keeps its sign from {offsets[0] * 1e12:+.1f} to {offsets[-1] * 1e12:+.1f} ps")
    if changes.size > 1:
        places = ", ".join(f"{offsets[k] * 1e12:+.1f} ps" for k in changes)
        raise ValueError(f"the charge changes sign {changes.size} times, after {places}")
    k = int(changes[0])
    if not positive[k]:
        raise ValueError(f"the charge rises through zero after {offsets[k] * 1e12:+.1f} ps: the pump is reversed")
    width = offsets[k + 1] - offsets[k]
    if width > span:
        raise ValueError(f"the offsets around the zero lie {width * 1e12:.2f} ps apart, more than {span * 1e12:.1f} ps")

    drop = charges[k] - charges[k + 1]
    return float(offsets[k] + charges[k] * width / drop), float(drop / width)


def rest_offsets_ps(centre=None):
    """FB offsets in ps of the gain at rest: the whole sweep, or five on its grid around CENTRE (s)."""
    if centre is None:
        return REST_OFFSETS_PS
    if not math.isfinite(centre):
        raise ValueError(f"the centre of the rest offsets is {centre!r}")
    base = REST_GRID_PS * round(centre * 1e12 / REST_GRID_PS)
    return tuple(base + offset for offset in REST_NEAR_PS)


def rest_stimulus(centre=None):
    """FB offsets cycle by cycle for the gain at rest, and the last cycle of each offset's group."""
    chosen = rest_offsets_ps(centre)
    offsets = [0.0] * LEAD_CYCLES
    for offset in chosen:
        offsets += [offset * 1e-12] * REST_CYCLES
    last = LEAD_CYCLES + REST_CYCLES * np.arange(1, len(chosen) + 1) - 1
    return offsets, [int(cycle) for cycle in last]


def cycle_charge(time, charge, cycle):
    """Net charge over the reference cycle CYCLE, from mid-cycle before its REF edge to mid-cycle after."""
    start = FIRST_EDGE + (cycle - 1) * T_REF + SAMPLE_PHASE
    if time[0] > start or time[-1] < start + T_REF:
        raise spice.SimulationError(f"the run covers {time[0]:.3e} to {time[-1]:.3e} s, short of cycle {cycle}")
    return float(np.interp(start + T_REF, time, charge) - np.interp(start, time, charge))


def rest_gain(ctx, vctrl, name=None, max_step=REST_STEP, centre=None):
    """Zero-charge offset (s) and gain (A) of the PFD and pump near zero offset, with the filter held near VCTRL.

    REF and FB drive the PFD through their source resistors, as in the static phase error runs. With
    CENTRE, the level's zero from its offset run, only the five offsets around it are driven.
    """
    name = name or f"pump_rest_{level_name(vctrl)}"
    offsets, last = rest_stimulus(centre)
    time, columns = run_transient(ctx, offsets, vctrl, name, max_step, REST_RELEASE)
    charge = filter_charge(columns)

    # each group's last cycle, against its offset at the PFD's inputs
    charges, measured = [], []
    for cycle in last:
        charges.append(cycle_charge(time, charge, cycle))
        measured.append(input_offset(time, columns["ref"], columns["fb"], ctx.corner.vdd, cycle - 1, 2))
    for offset, charge_c in zip(measured, charges):
        print(f"rest gain at {vctrl:.3f} V: {offset * 1e12:+.2f} ps at the PFD, {charge_c * 1e15:+.3f} fC a cycle", flush=True)
    return gain_at_zero(measured, charges)


def dc_current(folder, vctrl):
    """Mean of the up and down current magnitudes at VCTRL from the DC sweep's files in FOLDER."""
    level = np.array([float(vctrl)])
    up = float(swept_current(folder / "pump_up.txt", level)[0])
    down = -float(swept_current(folder / "pump_dn.txt", level)[0])
    if not (up > 0 and down > 0):
        raise spice.SimulationError(f"a pump current at {vctrl:.3f} V has the wrong sign or is no number")
    return 0.5 * (up + down)


def ratio_extremes(ratios):
    """(VCTRL, ratio) of the highest and of the lowest of RATIOS ({VCTRL: ratio}); the first listed wins a tie."""
    if not ratios:
        raise ValueError("no gain ratio to judge")
    for vctrl, ratio in ratios.items():
        if not (math.isfinite(float(ratio)) and float(ratio) > 0):
            raise ValueError(f"the gain ratio at {vctrl!r} V is {ratio!r}")
    items = [(float(vctrl), float(ratio)) for vctrl, ratio in ratios.items()]
    high = max(items, key=lambda item: item[1])
    low = min(items, key=lambda item: item[1])
    return high, low


def level_name(vctrl):
    """Figure suffix of a VCTRL level, 0.5 V giving 0v5 and 1.25 V giving 1v25."""
    text = f"{vctrl:.2f}"
    if text.endswith("0"):
        text = text[:-1]
    return text.replace(".", "v")


def static_phase_error(ctx, vctrl):
    """Static phase error in ps with the filter held near VCTRL, as FB less REF at the PFD's inputs."""
    # The first cycles after the start carry the flops' arbitrary initial state, so they are left out.
    offsets = [0.0] * LEAD_CYCLES
    for offset in OFFSETS_PS:
        offsets += [offset * 1e-12] * (SETTLE_CYCLES + SEGMENT_CYCLES)
    time, columns = run_transient(ctx, offsets, vctrl, f"pump_offsets_{level_name(vctrl)}", OFFSET_STEP)
    level = filter_level(columns)

    # drift of each offset, against the offset measured at the PFD's inputs
    drifts, measured = [], []
    for k, offset in enumerate(OFFSETS_PS):
        first = LEAD_CYCLES + k * (SETTLE_CYCLES + SEGMENT_CYCLES) + SETTLE_CYCLES
        drift = drift_per_cycle(time, level, first, SEGMENT_CYCLES - 1)
        at_inputs = input_offset(time, columns["ref"], columns["fb"], ctx.corner.vdd, first, SEGMENT_CYCLES) * 1e12
        drifts.append(drift)
        measured.append(at_inputs)
        print(f"offset {offset:+.0f} ps ({at_inputs:+.2f} ps at the PFD): drift {drift * 1e6:+.2f} uV a cycle", flush=True)
    return zero_drift_offset(measured, drifts)


def worst_error(errors):
    """Key and value of the largest error by magnitude, sign kept; the first listed wins a tie."""
    if not errors:
        raise ValueError("no static phase error to judge")
    worst = None
    for key, value in errors.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"static phase error at {key} is {value}")
        if worst is None or abs(value) > abs(worst[1]):
            worst = (key, value)
    return worst


def mismatch_on(header):
    """True when the model header switches device mismatch on, as in a sample run."""
    match = re.search(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError("the model header does not set MC_MM_SWITCH")
    return float(match.group(1)) != 0


def cpu_minutes():
    """CPU time of this process and of the simulators it ran, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def print_cpu(spent):
    """CPU minutes of each part from SPENT (part to running total), then the total as a figure."""
    before = 0.0
    for part, total in spent.items():
        print(f"{part}: {total - before:.2f} CPU min", flush=True)
        before = total
    print(f"cpu_minutes = {cpu_minutes():.3g}", flush=True)


def lock_ripple(ctx, vctrl, error_ps, vdd):
    """VCTRL ripple at 125 MHz and the reset pulse with FB at the static phase error."""
    offsets = [error_ps * 1e-12] * LOCK_CYCLES
    time, columns = run_transient(ctx, offsets, vctrl, "pump_lock")
    stop = min(FIRST_EDGE + LOCK_CYCLES * T_REF, time[-1])
    start = stop - TONE_CYCLES * T_REF
    amplitude = measure.tone_amplitude(time, columns["vctrl"], F_REF, start, stop)
    up = pulse_widths(time, columns["up"], vdd, start)
    dn = pulse_widths(time, columns["dn"], vdd, start)
    return amplitude, min(up.mean(), dn.mean())


def main(argv=None):
    ctx = context.make("pump", argv)
    sample = mismatch_on(ctx.header.read_text())
    print(f"pump bench at {ctx.corner.name}{' with mismatch' if sample else ''}", flush=True)
    spent = {}

    # currents and R1
    print("sweeping the pump output", flush=True)
    currents = run_dc(ctx)
    icp = 0.5 * (currents["icp_up_ua"] + currents["icp_dn_ua"]) * 1e-6
    print(
        f"R1 {currents['r1_ohm']:.0f} ohm, worst mismatch at {currents['mismatch_at_v']:.2f} V",
        flush=True,
    )
    spent["sweep"] = cpu_minutes()

    # static phase error over the lock window
    errors = {}
    for vctrl in SAMPLE_LEVELS if sample else VCTRL_LEVELS:
        print(f"driving REF and FB at {len(OFFSETS_PS)} offsets, filter at {vctrl:.2f} V", flush=True)
        errors[vctrl] = static_phase_error(ctx, vctrl)
        print(f"static phase error {errors[vctrl]:+.2f} ps at {vctrl:.2f} V", flush=True)
    worst_level, worst = worst_error(errors)
    spent["offsets"] = cpu_minutes()

    print(f"icp_up_ua = {currents['icp_up_ua']:.5g}")
    print(f"icp_dn_ua = {currents['icp_dn_ua']:.5g}")
    print(f"mismatch_pct = {currents['mismatch_pct']:.4g}")
    print(f"icp_r1_v = {icp * currents['r1_ohm']:.5g}")
    for vctrl, error in errors.items():
        print(f"static_phase_error_{level_name(vctrl)}_ps = {error:.4g}")
    print(f"static_phase_error_worst_vctrl_v = {worst_level:.3g}")
    print(f"static_phase_error_ps = {worst:.4g}", flush=True)

    # Mismatch samples judge the static phase error alone, and the spur row has no samples, so a
    # sample run skips the VCO search and the ripple run that only the spur needs.
    if sample:
        print_cpu(spent)
        return 0

    # lock point of the VCO
    print("finding VCTRL and KVCO from the VCO bench", flush=True)
    lock = vco.lock_point(ctx.header, ctx.netlist, ctx.folder / "vco", vco.ratio_guess(ctx.corner))
    vctrl = float(lock["vctrl"])
    kvco = float(lock["kvco_hz_per_v"])
    print(f"VCTRL {vctrl:.4f} V, KVCO {kvco / 1e6:.1f} MHz/V", flush=True)
    spent["lock_point"] = cpu_minutes()

    # Run the offsets at the lock point itself: the error moves by up to 25 ps in 0.05 V between the
    # levels, and at ss_hot the lock point at 1.01 V sits on a peak that no level meets.
    print(f"driving REF and FB at {len(OFFSETS_PS)} offsets, filter at the lock point", flush=True)
    lock_error = static_phase_error(ctx, vctrl)
    spent["lock_offsets"] = cpu_minutes()

    # ripple in lock, FB at the lock point's error
    print(f"running in lock at {lock_error:+.2f} ps", flush=True)
    amplitude, reset_pulse = lock_ripple(ctx, vctrl, lock_error, ctx.corner.vdd)
    spent["ripple"] = cpu_minutes()

    # gain at rest over the levels and at the lock point, against the DC current there
    rest = {}
    for level in VCTRL_LEVELS:
        print(f"driving FB through {len(REST_NEAR_PS)} offsets near rest, filter at {level:.2f} V", flush=True)
        rest[level_name(level)] = (level, *rest_gain(ctx, level, centre=errors[level] * 1e-12))
    print("driving FB through the same offsets, filter at the lock point", flush=True)
    rest["lock"] = (vctrl, *rest_gain(ctx, vctrl, "pump_rest_lock", centre=lock_error * 1e-12))
    ratios = {}
    for key, (level, zero, gain) in rest.items():
        ratio = gain / dc_current(ctx.folder, level)
        ratios[key] = ratio
        print(f"gain at rest {gain * 1e6:.1f} uA at {level:.3f} V, zero at {zero * 1e12:+.2f} ps, {ratio:.3f} times "
              "the DC current", flush=True)
    (high_at, high), (low_at, low) = ratio_extremes({rest[key][0]: ratio for key, ratio in ratios.items()})
    spent["rest_gain"] = cpu_minutes()

    print(f"static_phase_error_lock_ps = {lock_error:.4g}")
    print(f"reset_pulse_ps = {reset_pulse * 1e12:.4g}")
    print(f"vctrl_ripple_uv = {amplitude * 1e6:.4g}")
    print(f"spur_dbc = {measure.spur_dbc(amplitude, kvco, F_REF):.4g}")
    for key, (_, _, gain) in rest.items():
        print(f"rest_gain_{key}_ua = {gain * 1e6:.5g}")
    print(f"rest_zero_lock_ps = {rest['lock'][1] * 1e12:.4g}")
    for key, ratio in ratios.items():
        print(f"rest_gain_ratio_{key} = {ratio:.4g}")
    print(f"rest_gain_ratio_high = {high:.4g}")
    print(f"rest_gain_ratio_high_vctrl_v = {high_at:.4g}")
    print(f"rest_gain_ratio_low = {low:.4g}")
    print(f"rest_gain_ratio_low_vctrl_v = {low_at:.4g}", flush=True)
    print_cpu(spent)
    return 0


if __name__ == "__main__":
    sys.exit(main())
