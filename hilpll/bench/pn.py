"""VCO phase noise bench."""

import csv
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hilpll import kit, measure, spice
from hilpll.bench import context, sensitivity, vco

OFFSET_HZ = 1e6
LIMIT_DBC = -102.0

KICKS = 32
KICK_CHARGE = 4e-15
KICK_EDGE = 5e-12
KICK_FLAT = 10e-12
KICK_CYCLES = 4
SETTLE_TIME = 15e-9
READ_CYCLES = 1
PROBE_TIME = 18e-9
PROBE_FIT_START = 8e-9
BIAS_POINTS = 16
GRID = 256
FLOOR = 1e-30

GATE = sensitivity.GATE
COLUMNS = ("p", "n", "gate", "rail")
WELLS = tuple(f"xvco.xcore.well_{side}{k}" for side in ("p", "n") for k in range(1, len(vco.WELL_LEVELS) + 1))

# Noise generators of the whole bench, by instance prefix. The first matching source takes a
# generator, so the trim diode and the trim reference's filter stand before the rest of the DAC.
# MP and MN are taken at the cycle's bias points instead, so their DC-point generators are left
# out of every sum. The trim DAC's reference is vref through its filter, so the bias generator's
# share at MN's gate counts with the trim reference, and its share on the rail with the LDO.
SOURCES = {
    "rbias": ("xvco.xcore.xbias.",),
    "trim_diode": ("xtrim.xdiode",),
    "trim_reference": ("xtrim.xfilter_res", "xtrim.xtie_"),
    "trim_dac": ("xtrim.",),
    "bank_switches": ("xvco.xcore.xswitch", "xvco.xcore.xpull_"),
    "varactor": ("xvco.xcore.xvaractor", "xvco.xcore.xwell_bias", "xvco.xcore.xtap_"),
    "coil": ("xvco.rcoil",),
    "ldo": ("xldo.", "xbias."),
}
CYCLE_DEVICES = {"mp": ("xpmos", "p"), "mn": ("xnmos", "n")}
SKIPPED = ("xvco.xcore.xpmos.", "xvco.xcore.xnmos.")
ORDER = ("mp", "mn", "rbias", "trim_diode", "trim_reference", "trim_dac", "bank_switches", "varactor", "coil", "ldo",
         "other")
REFERENCE_PREFIX = "xbias."

# Architecture's phase-noise budget at 1 MHz, ss_hot. Sources outside the rail and the gate count
# with the core and coil, so that no share is left out.
BUDGETS = {
    "rail": (("ldo",), -112.0),
    "gate": (("rbias", "trim_diode", "trim_reference", "trim_dac"), -112.0),
    "core_coil": (("mp", "mn", "bank_switches", "varactor", "coil", "other"), -110.0),
}


# measurements

def edge_times(time_axis, values):
    """Rising and falling zero crossings of VALUES, each as (times, sign)."""
    rise = measure.crossings(time_axis, values, 0.0, "rise")
    fall = measure.crossings(time_axis, values, 0.0, "fall")
    times = np.concatenate([rise, fall])
    signs = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(times)
    return times[order], signs[order]


def phase_lead(reference, test, start, stop):
    """Mean phase in rad by which TEST leads REFERENCE over [START, STOP].

    Both are (time, values) of one oscillation. Every zero crossing of the reference in the window is
    paired with the nearest crossing of the same sign in the test, and the local half period turns
    their time offset into phase.
    """
    ref_times, ref_signs = edge_times(*reference)
    test_times, test_signs = edge_times(*test)
    inside = np.flatnonzero((ref_times >= start) & (ref_times <= stop))
    inside = inside[(inside > 0) & (inside < ref_times.size - 1)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} reference crossings in [{start:.4g}, {stop:.4g}], at least 2 needed")
    leads = []
    for index in inside:
        half = 0.5 * (ref_times[index + 1] - ref_times[index - 1])
        same = test_signs == ref_signs[index]
        if not np.any(same):
            raise ValueError("test waveform has no crossing of the same edge")
        candidates = test_times[same]
        nearest = candidates[np.argmin(np.abs(candidates - ref_times[index]))]
        if abs(nearest - ref_times[index]) > 0.5 * half:
            raise ValueError(f"test crossing {nearest:.6g} s lies more than a quarter period off {ref_times[index]:.6g} s")
        leads.append(math.pi * (ref_times[index] - nearest) / half)
    return float(np.mean(leads))


def cycle_phase(reference, when):
    """Phase in rad (0 to 2 pi from the rising zero crossing) of the reference at each time WHEN."""
    rises = measure.crossings(*reference, 0.0, "rise")
    phases = []
    for moment in np.atleast_1d(when):
        after = np.searchsorted(rises, moment)
        if after == 0 or after >= rises.size:
            raise ValueError(f"time {moment:.6g} s lies outside the reference's cycles")
        before = rises[after - 1]
        phases.append(2 * math.pi * (moment - before) / (rises[after] - before))
    return np.array(phases)


def kick_response(reference, kicked, kick_times, charges, period):
    """Lasting phase shift per unit charge (rad/C) of each kick, read before the next one."""
    kick_times = np.asarray(kick_times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must be at least two and increasing")
    if charges.shape != kick_times.shape or np.any(charges == 0):
        raise ValueError("every kick needs a charge")
    ends = list(kick_times - 0.5 * period) + [reference[0][-1] - period]
    readings = [phase_lead(reference, kicked, end - READ_CYCLES * period, end) for end in ends]
    return np.diff(readings) / charges


def on_grid(phases, values, points=GRID):
    """VALUES sampled at PHASES (rad), linearly interpolated over one period onto POINTS even phases."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape:
        raise ValueError("at least four samples of one shape are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("samples hold NaN or infinite values")
    order = np.argsort(phases)
    grid = np.arange(points) * 2 * math.pi / points
    return grid, np.interp(grid, phases[order], values[order], period=2 * math.pi)


def isf_moments(phases, values):
    """Mean and rms of a periodic function sampled at PHASES."""
    _, gridded = on_grid(phases, values)
    return float(np.mean(gridded)), float(np.sqrt(np.mean(gridded**2)))


def cyclic_dbc(sensitivity, baseband, white, offset_hz=OFFSET_HZ):
    """Phase noise in dBc/Hz of one cyclostationary current source, from gridded arrays.

    SENSITIVITY is Gamma/q_max (rad/C) at the node; BASEBAND and WHITE are the source's single-sided
    current density (A^2/Hz) at each phase, read at the offset and near the carrier.
    """
    # Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC 1998:
    # L = sum of i^2/df * Gamma_rms^2 / (2 q_max^2 dw^2). The dc term of the effective ISF takes the
    # density at the offset (flicker included) and the harmonic terms take the white density.
    sensitivity = np.asarray(sensitivity, dtype=float)
    baseband, white = np.asarray(baseband, dtype=float), np.asarray(white, dtype=float)
    if np.any(baseband < 0) or np.any(white < 0):
        raise ValueError("a noise density is negative")
    omega = 2 * math.pi * offset_hz
    dc_part = np.mean(sensitivity * np.sqrt(baseband)) ** 2
    harmonic_part = np.mean(sensitivity**2 * white) - np.mean(sensitivity * np.sqrt(white)) ** 2
    return power_dbc((dc_part + harmonic_part) / (2 * omega**2))


def modulation_dbc(hz_per_v, density_v2_per_hz, offset_hz=OFFSET_HZ):
    """Phase noise in dBc/Hz of a voltage density that tunes the oscillator at HZ_PER_V.

    The density and the offset may be arrays of one shape, a spectrum.
    """
    density_v2_per_hz = np.asarray(density_v2_per_hz, dtype=float)
    if np.any(density_v2_per_hz < 0) or not np.all(np.isfinite(density_v2_per_hz)):
        raise ValueError("a noise density is negative or not a number")
    return power_dbc(hz_per_v**2 * density_v2_per_hz / (2 * np.asarray(offset_hz, dtype=float) ** 2))


def well_bound_dbc(kvco_hz_per_v, well_densities, offset_hz=OFFSET_HZ):
    """Phase noise in dBc/Hz of the varactor wells' noise, bounded by the noisiest well.

    The slices' own sensitivities are not measured, so the worst well is taken as if its slice
    carried the whole KVCO.
    """
    if not len(well_densities):
        raise ValueError("no well densities")
    return modulation_dbc(kvco_hz_per_v, np.max(np.asarray(well_densities, dtype=float), axis=0), offset_hz)


def power_dbc(linear):
    """dB of LINEAR, a number or an array, floored at FLOOR."""
    if np.ndim(linear) == 0:
        return 10 * math.log10(max(float(linear), FLOOR))
    return 10 * np.log10(np.maximum(np.asarray(linear, dtype=float), FLOOR))


def add_dbc(values):
    """Sum of phase noise figures in dBc/Hz, numbers or spectra of one shape."""
    return power_dbc(sum(10 ** (np.asarray(value, dtype=float) / 10) for value in values))


def flicker_density(low, white, offset_hz, at=OFFSET_HZ):
    """Density at OFFSET_HZ of a source read as LOW at AT and WHITE near the carrier.

    The excess over the white density is taken as flicker, falling as 1/f from AT.
    """
    low, white = np.asarray(low, dtype=float), np.asarray(white, dtype=float)
    if np.any(low < 0) or np.any(white < 0):
        raise ValueError("a noise density is negative")
    if offset_hz <= 0:
        raise ValueError(f"offset {offset_hz!r} Hz is not above zero")
    return low + np.maximum(low - white, 0) * (at / offset_hz - 1)


def cyclic_spectrum(sensitivity, low, white, offsets):
    """Phase noise in dBc/Hz at each of OFFSETS of a cyclostationary source read by cyclic_dbc.

    Its white part falls as 1/f^2 and its flicker, through the ISF's dc moment, as 1/f^3.
    """
    return np.array([cyclic_dbc(sensitivity, flicker_density(low, white, offset), white, offset)
                     for offset in np.asarray(offsets, dtype=float)])


def tank_white_dbc(sensitivity, density, offsets):
    """Phase noise in dBc/Hz at OFFSETS of a white tank current DENSITY, differential across p and n.

    Its DC-point density weighs the ISF's variance, so it falls as 1/f^2.
    """
    weight = (np.mean(sensitivity**2) - np.mean(sensitivity) ** 2) / (2 * (2 * math.pi * np.asarray(offsets, dtype=float)) ** 2)
    if density < 0:
        raise ValueError("a noise density is negative")
    return power_dbc(density * weight)


def budget_groups(figures, budgets=BUDGETS):
    """Each budget's summed phase noise and its margin, from FIGURES (source to dBc/Hz)."""
    grouped = {}
    for name, (members, limit) in budgets.items():
        missing = [member for member in members if member not in figures]
        if missing:
            raise ValueError(f"no figure for {', '.join(missing)} in the {name} budget")
        total = float(add_dbc([figures[member] for member in members]))
        grouped[name] = (total, limit - total)
    return grouped


def dominant(figures):
    """Name of the largest contribution among FIGURES (name to dBc/Hz)."""
    if not figures:
        raise ValueError("no contributions")
    return max(figures, key=lambda name: (figures[name], name))


# ngspice output

def generator_densities(vectors):
    """Output density (V^2/Hz) of each device of a noise1 plot, by device name.

    ngspice prints each device's density in V/rtHz under onoise_ (resistors, bipolars) or onoise.
    (MOS), and again split by mechanism under the device name with a suffix; the split ones are
    left out.
    """
    vector_of = {name[len("onoise") + 1:]: name for name in vectors
                 if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    names = list(vector_of)
    devices = [name for name in names if not any(name.startswith((other + "_", other + ".")) for other in names if other != name)]
    if not devices:
        raise spice.SimulationError("the noise output names no generator")
    found = {}
    for name in devices:
        value = vectors[vector_of[name]]
        if not np.all(np.isfinite(value)):
            raise spice.SimulationError(f"noise generator {name} is {value}")
        found[name] = value**2
    return found


def group_densities(densities):
    """Sum the generators' densities into the named sources, the rest into 'other'."""
    groups = {name: 0.0 for name in list(SOURCES) + ["other"]}
    for generator, density in densities.items():
        instance = re.sub(r"^[a-z]\.", "", generator.lower())
        if instance.startswith(SKIPPED):
            continue
        for name, prefixes in SOURCES.items():
            if instance.startswith(prefixes):
                groups[name] += density
                break
        else:
            groups["other"] += density
    return groups


def prefix_density(densities, prefix):
    """Summed density of the generators in DENSITIES whose instance begins with PREFIX."""
    total = 0.0
    for generator, density in densities.items():
        if re.sub(r"^[a-z]\.", "", generator.lower()).startswith(prefix):
            total = total + density
    return total


def printed_values(log, tag, count):
    """Rows of COUNT numbers that the deck echoed after TAG."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != count + 1:
                raise spice.SimulationError(f"unparsed line {line!r}")
            rows.append([float(value) for value in parts[1:]])
    return rows


def write_sources_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["source", "total_dbc", "baseband_dbc", "harmonic_dbc", "share_pct"])
        for name, values in rows.items():
            writer.writerow([name] + [f"{value:.3f}" for value in values])


def read_sources_csv(path):
    """Rows of a sources CSV as {source: (total, baseband, harmonic, share)}; a garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["source", "total_dbc", "baseband_dbc", "harmonic_dbc", "share_pct"]:
            raise ValueError(f"{path} has header {header}")
        rows = {}
        for line in reader:
            if len(line) != 5:
                raise ValueError(f"{path}: unparsed row {line}")
            try:
                rows[line[0]] = tuple(float(value) for value in line[1:])
            except ValueError as error:
                raise ValueError(f"{path}: unparsed row {line}") from error
    if not rows:
        raise ValueError(f"{path} holds no source")
    return rows


# decks

def subckt_lines(netlist, subckt):
    """Lines of subcircuit SUBCKT, from NETLIST or a file it includes, its .subckt line first."""
    texts = [Path(netlist).read_text()]
    for included in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', texts[0], re.IGNORECASE | re.MULTILINE):
        if Path(included).is_file():
            texts.append(Path(included).read_text())
    texts.append((kit.ROOT / "cells" / "vco.spice").read_text())
    for text in texts:
        body = re.search(rf"^\s*\.subckt\s+{subckt}\s.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if body:
            return body.group(0).strip().splitlines()
    raise spice.SimulationError(f"no subcircuit {subckt} in {netlist}")


def instance_line(netlist, subckt, instance):
    """The line of INSTANCE inside SUBCKT, from NETLIST or a file it includes."""
    try:
        lines = subckt_lines(netlist, subckt)
    except spice.SimulationError:
        lines = []
    for line in lines:
        if line.split() and line.split()[0].lower() == instance.lower():
            return line.split("$")[0].strip()
    raise spice.SimulationError(f"no {instance} in subcircuit {subckt}")


def coil_inductance(netlist):
    """Inductance of the coil model in henry."""
    line = instance_line(netlist, "vco", "Lcoil")
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", line.split()[3])
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    if not match or match.group(2).lower() not in scale:
        raise spice.SimulationError(f"unparsed coil line {line!r}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def kick_plan(rises):
    """Times and nodes of the kicks, placed on the reference's rising crossings RISES.

    Kicks alternate between p and n, KICK_CYCLES apart, and each node's kicks take the phases of
    its slots in a strided order, so that a slow drift of the swing does not follow the phase.
    """
    per_node = KICKS // 2
    start = int(np.searchsorted(rises, SETTLE_TIME))
    times, nodes = [], []
    for index in range(KICKS):
        slot = (index // 2 * 7) % per_node
        fraction = (slot + 0.5 * (index % 2)) / per_node
        cycle = start + index * KICK_CYCLES
        if cycle + 1 >= len(rises):
            raise ValueError("the reference run is too short for the kicks")
        times.append(rises[cycle] + fraction * (rises[cycle + 1] - rises[cycle]))
        nodes.append("p" if index % 2 == 0 else "n")
    return np.array(times), nodes


def carried_rises(rises, start, stop):
    """Rising crossings RISES, carried on past their end to STOP at their mean period after START."""
    rises = np.asarray(rises, dtype=float)
    fitted = rises[rises >= start]
    if fitted.size < 3:
        raise ValueError(f"{fitted.size} rising crossings after {start:.4g} s, at least 3 needed")
    period = (fitted[-1] - fitted[0]) / (fitted.size - 1)
    count = max(0, int(math.ceil((stop - rises[-1]) / period)))
    return np.concatenate([rises, rises[-1] + period * np.arange(1, count + 1)])


def kick_sources(times, nodes, scale):
    """Bench current pulses into the tank nodes; SCALE 0 keeps the breakpoints with no charge."""
    level = scale * KICK_CHARGE / (KICK_FLAT + KICK_EDGE)
    lines = []
    for node in ("p", "n"):
        points = [(0.0, 0.0)]
        for moment, target in zip(times, nodes):
            if target != node:
                continue
            start = moment - 0.5 * KICK_FLAT - KICK_EDGE
            points += [(start, 0.0), (start + KICK_EDGE, level), (start + KICK_EDGE + KICK_FLAT, level),
                       (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
        text = " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)
        lines.append(f"ikick_{node} 0 {node} pwl({text})")
    return "\n".join(lines)


def transient_deck(body, point, stop, name, extra):
    return "\n".join([
        f"VCO phase noise {name}",
        body,
        extra,
        f".ic v(p)={point['vp'] + vco.KICK_V:.5f} v(n)={point['vn'] - vco.KICK_V:.5f}",
        ".control",
        "set num_threads=1",
        f"tran {vco.STEP:g} {stop:g} 0 {vco.STEP:g}",
        f"wrdata {name}.txt v(p) v(n) v({GATE}) v(vdd_vco)",
        ".endc",
        ".end",
    ]) + "\n"


def noise_deck(body, f_hz, sweep=None):
    """Small-signal noise of the whole bench at its DC point: the tank and the tuning nodes.

    The tuning nodes are read at OFFSET_HZ, or over SWEEP (points a decade, lowest and highest Hz).
    """
    if sweep is None:
        offsets = f"lin 1 {OFFSET_HZ:.6e} {OFFSET_HZ:.6e} 1"
    else:
        offsets = f"dec {int(sweep[0])} {sweep[1]:.6e} {sweep[2]:.6e} 1"
    lines = [
        "VCO phase noise sources",
        body,
        "itest n p dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        f"noise v(p,n) itest lin 1 {f_hz:.6e} {f_hz:.6e} 1",
        "setplot noise1",
        "write noise_tank.raw",
        "destroy all",
    ]
    for label, node in [("gate", GATE), ("rail", "vdd_vco")] + [(f"well{k}", well) for k, well in enumerate(WELLS)]:
        lines += [
            f"noise v({node}) itest {offsets}",
            "setplot noise1",
            f"write noise_{label}.raw",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(header, instance, bias_points, f_hz, quantity="gm"):
    """Drain current noise of one device held at each of the cycle's bias points (drain, gate, source).

    A point of four levels holds the body at the fourth, else the body is tied to the source. Each
    point echoes the densities at OFFSET_HZ and F_HZ and the device's QUANTITY there.
    """
    fields = instance.split()
    with_body = any(len(point) == 4 for point in bias_points)
    if any(len(point) != (4 if with_body else 3) for point in bias_points):
        raise ValueError(f"bias points of {fields[0]} mix three and four levels")
    device = " ".join(["xdut", "drain", "gate", "source", "body" if with_body else "source"] + fields[5:])
    lines = [
        f"VCO device noise {fields[0]}",
        f'.include "{header}"',
        device,
        "vdrain drain_source 0 dc 0 ac 1",
        "vsense drain_source drain 0",
        "vgate gate 0 0",
        "vsource source 0 0",
        "hmeter meter 0 vsense 1",
    ]
    if with_body:
        lines.append("vbody body 0 0")
    lines += [
        ".control",
        "set num_threads=1",
    ]
    for index, (drain, gate, source, *body) in enumerate(bias_points):
        lines += [
            f"alter vdrain dc={drain:.6f}",
            f"alter vgate dc={gate:.6f}",
            f"alter vsource dc={source:.6f}",
        ]
        if body:
            lines.append(f"alter vbody dc={body[0]:.6f}")
        lines += [
            f"noise v(meter) vdrain lin 2 {OFFSET_HZ:.6e} {f_hz:.6e}",
            "setplot noise1",
            "let low = onoise_spectrum[0]",
            "let high = onoise_spectrum[1]",
            f"let {quantity} = @m.xdut.m{fields[5]}[{quantity}]",
            f"echo DENSITY {index} $&low $&high $&{quantity}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_runs(header, netlist, folder, body, f_hz, reference, sweep=None):
    """Jobs for the bench's noise at its DC point and for MP and MN at the cycle's bias points.

    The bias points come from one cycle of the unkicked run in the middle of the kick train.
    """
    time_axis, columns = reference
    cycle = bias_cycle(reference)
    bias_phases = np.arange(BIAS_POINTS) * 2 * math.pi / BIAS_POINTS
    moments = cycle[0] + bias_phases / (2 * math.pi) * (cycle[1] - cycle[0])
    level = {name: np.interp(moments, time_axis, values) for name, values in columns.items()}
    terminals = {
        "mp": list(zip(level["p"], level["n"], level["rail"])),
        "mn": list(zip(level["n"], level["gate"], np.zeros(BIAS_POINTS))),
    }
    jobs = [lambda: spice.run(noise_deck(body, f_hz, sweep), folder, "noise_sources")]
    for name, (instance, _) in CYCLE_DEVICES.items():
        deck = device_deck(header, instance_line(netlist, "vco_core", instance), terminals[name], f_hz)
        jobs.append(lambda name=name, deck=deck: spice.run(deck, folder, f"noise_{name}"))
    print(f"noise: bench at its DC point, MP and MN at {BIAS_POINTS} points of the cycle", flush=True)
    return jobs


def bias_cycle(reference):
    """Start and end of the reference's cycle in the middle of the kick train."""
    time_axis, columns = reference
    rises = measure.crossings(time_axis, columns["p"] - columns["n"], 0.0, "rise")
    middle = int(np.searchsorted(rises, SETTLE_TIME)) + KICKS * KICK_CYCLES // 2
    if middle + 1 >= rises.size:
        raise ValueError("the reference run is too short for its bias cycle")
    return rises[middle], rises[middle + 1]


def read_waves(folder, name):
    time_axis, columns = spice.read_wrdata(Path(folder) / f"{name}.txt", list(COLUMNS))
    return time_axis, columns


def parallel(jobs):
    with ThreadPoolExecutor(min(len(jobs), vco.PARALLEL)) as pool:
        return list(pool.map(lambda job: job(), jobs))


# bench

def main(argv=None):
    started = time.time()
    cpu_before = os.times()
    ctx = context.make("pn", argv)
    folder = Path(ctx.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(ctx.header).resolve(), Path(ctx.netlist).resolve()
    print(f"pn bench at {ctx.corner.name} in {folder}", flush=True)

    # locked point
    lock = vco.lock_point(header, netlist, folder, vco.ratio_guess(ctx.corner))
    print(f"locked point: band {lock['band']}, VCTRL {lock['vctrl']:.4f} V, {lock['f_hz'] / 1e9:.5f} GHz", flush=True)

    figures, _ = estimate(header, netlist, folder, lock)
    cpu_after = os.times()
    figures["cpu_min"] = sum(after - before for after, before in zip(cpu_after[:4], cpu_before[:4])) / 60
    figures["run_time_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


def estimate(header, netlist, folder, lock, sweep=None):
    """Phase noise figures at the locked band and VCTRL of LOCK, and the spectra of its sources.

    The figures are read at OFFSET_HZ and the sources table goes to FOLDER. The spectra are
    {source: dBc/Hz} over the offsets that SWEEP (points a decade, lowest and highest Hz) gives,
    with those offsets under "offset_hz"; without SWEEP they hold OFFSET_HZ alone.
    """
    f_hz = lock["f_hz"]
    period = 1 / f_hz
    point = vco.operating_point(header, netlist, folder, name="pn_operating_point")
    body, _ = vco.bench_netlist(header, netlist, lock["band"], lock["vctrl"], state=point["state"], through_filter=False)

    # Probe the unkicked tank first and place the kicks on its crossings carried forward, because
    # the tank at the kicks runs up to 1 % off the locked frequency and a planned comb of phases
    # would bunch up.
    stop = SETTLE_TIME + (KICKS * KICK_CYCLES + 4) * period * 1.02
    print(f"impulse sensitivity: {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC over {stop * 1e9:.1f} ns", flush=True)
    decks = {"probe": transient_deck(body, point, PROBE_TIME, "probe", "")}
    spice.run(decks["probe"], folder, "probe")
    probe_time, probe_columns = read_waves(folder, "probe")
    probe_rises = measure.crossings(probe_time, probe_columns["p"] - probe_columns["n"], 0.0, "rise")
    times, nodes = kick_plan(carried_rises(probe_rises, PROBE_FIT_START, stop))

    # Kicked and unkicked runs carry the same pulses, the unkicked ones at zero, because a
    # breakpoint that only one run has moves its phase by up to 1 mrad, a third of a kick.
    for name, scale in (("reference", 0.0), ("kicked", 1.0)):
        decks[name] = transient_deck(body, point, stop, name, kick_sources(times, nodes, scale))
    parallel([lambda name=name: spice.run(decks[name], folder, name) for name in ("reference", "kicked")])
    reference = read_waves(folder, "reference")

    # Push MN's gate and the rail at the grown swing. The rail is pushed through the LDO's filtered
    # reference, because a load current moves the regulated rail by a few tens of uV only.
    pushes = sensitivity.grown_sensitivities(header, netlist, Path(folder) / "push", point, lock["band"], lock["vctrl"],
                                             ("rail", "gate"))
    gate_hz_per_v, gate_shift = pushes["gate_hz_per_v"], pushes["gate_move_v"]
    rail_hz_per_v, rail_shift = pushes["rail_hz_per_v"], pushes["rail_move_v"]

    # noise of every source at the lock point
    noise_jobs = noise_runs(header, netlist, folder, body, f_hz, reference, sweep)
    logs = [job() for job in noise_jobs]
    waves = {name: read_waves(folder, name) for name in decks}

    # impulse sensitivity of each tank node
    tank = {name: (t, c["p"] - c["n"]) for name, (t, c) in waves.items()}
    response = kick_response(tank["reference"], tank["kicked"], times, np.full(times.size, KICK_CHARGE), period)
    phases = cycle_phase(tank["reference"], times)
    is_p = np.array([node == "p" for node in nodes])
    grid, sensitivity_p = on_grid(phases[is_p], response[is_p])
    _, sensitivity_n = on_grid(phases[~is_p], response[~is_p])
    bias_phases = np.arange(BIAS_POINTS) * 2 * math.pi / BIAS_POINTS
    sensitivity_pn = sensitivity_p - sensitivity_n

    # one cycle amid the kicks gives the charge swing
    reference_time, reference_columns = waves["reference"]
    first, last = bias_cycle(waves["reference"])
    cycle = (reference_time >= first) & (reference_time <= last)

    # normalise the ISF by the node's charge swing
    node_c = 2 / ((2 * math.pi * f_hz) ** 2 * coil_inductance(netlist))
    q_max = {side: node_c * 0.5 * np.ptp(reference_columns[side][cycle]) for side in ("p", "n")}
    isf = {}
    for side, values in (("p", sensitivity_p), ("n", sensitivity_n)):
        isf[side] = (float(np.mean(values)) * q_max[side], float(np.sqrt(np.mean(values**2))) * q_max[side])

    # white noise near the carrier as a differential tank current
    tank_vectors = spice.read_last_point(folder / "noise_tank.raw")
    gain = tank_vectors["onoise_spectrum"] / tank_vectors["inoise_spectrum"]
    harmonic = {name: density / gain**2 for name, density in group_densities(generator_densities(tank_vectors)).items()}
    offset_densities = {}
    rail_points = spice.read_points(folder / "noise_rail.raw")
    offsets = rail_points["frequency"]
    at = spot_index(offsets)
    rail_generators = generator_densities(rail_points)
    reference_density = sum(value[at] for name, value in rail_generators.items() if re.sub(r"^[a-z]\.", "", name).startswith("xbias."))
    for label in ["gate", "rail"] + [f"well{k}" for k in range(len(WELLS))]:
        points = spice.read_points(folder / f"noise_{label}.raw")
        if points["frequency"].shape != offsets.shape or not np.allclose(points["frequency"], offsets):
            raise spice.SimulationError(f"the noise of {label} was read at other offsets than the rail's")
        generators = generator_densities(points)
        offset_densities[label] = group_densities(generators)
        if label == "gate":
            offset_densities[label]["trim_reference"] = (offset_densities[label]["trim_reference"]
                                                         + prefix_density(generators, REFERENCE_PREFIX))

    spectra = {}
    for name in list(SOURCES) + ["other"]:
        white = tank_white_dbc(sensitivity_pn, harmonic[name], offsets)
        if name in ("rbias", "trim_diode", "trim_reference", "trim_dac"):
            baseband = modulation_dbc(gate_hz_per_v, offset_densities["gate"][name], offsets)
        elif name == "ldo":
            baseband = modulation_dbc(rail_hz_per_v, offset_densities["rail"]["ldo"], offsets)
        elif name == "varactor":
            wells = [offset_densities[f"well{k}"]["varactor"] for k in range(len(WELLS))]
            baseband = well_bound_dbc(lock["kvco_hz_per_v"], wells, offsets)
        else:
            baseband = power_dbc(np.zeros(offsets.size))
        spectra[name] = (add_dbc([baseband, white]), baseband, white)

    transconductance = {}
    for (name, (_, node)), log in zip(CYCLE_DEVICES.items(), logs[1:]):
        rows = printed_values(log, "DENSITY", 4)
        if len(rows) != BIAS_POINTS:
            raise spice.SimulationError(f"{name} noise printed {len(rows)} of {BIAS_POINTS} bias points")
        low = np.array([row[1] for row in rows]) ** 2
        high = np.array([row[2] for row in rows]) ** 2
        node_sensitivity = sensitivity_p if node == "p" else sensitivity_n
        _, low_grid = on_grid(bias_phases, low)
        _, high_grid = on_grid(bias_phases, high)
        total = cyclic_spectrum(node_sensitivity, low_grid, high_grid, offsets)
        baseband = cyclic_spectrum(node_sensitivity, low_grid, np.zeros(GRID), offsets)
        spectra[name] = (total, baseband, power_dbc(10 ** (total / 10) - 10 ** (baseband / 10)))
        _, transconductance[name] = on_grid(bias_phases, np.array([row[3] for row in rows]))
    contributions = {name: tuple(float(part[at]) for part in parts) for name, parts in spectra.items()}

    # figures
    total = add_dbc([values[0] for values in contributions.values()])
    shares = {name: 100 * 10 ** ((values[0] - total) / 10) for name, values in contributions.items()}
    write_sources_csv(folder / "pn_sources.csv", {name: contributions[name] + (shares[name],) for name in ORDER})
    print("The phase noise is an estimate from the impulse sensitivity and small-signal device noise, because "
          "ngspice has no periodic noise analysis and its devices are silent in transient.", flush=True)
    print(f"dominant source: {dominant({name: values[0] for name, values in contributions.items()})}", flush=True)
    groups = budget_groups({name: values[0] for name, values in contributions.items()})
    for name, (value, margin) in groups.items():
        print(f"budget {name}: {value:.1f} dBc/Hz against {BUDGETS[name][1]:g}, margin {margin:.1f} dB", flush=True)
    figures = {
        "l_1mhz_dbc": total,
        "margin_db": LIMIT_DBC - total,
        "band": lock["band"],
        "vctrl_v": lock["vctrl"],
        "frequency_ghz": f_hz / 1e9,
        "isf_p_dc": isf["p"][0],
        "isf_p_rms": isf["p"][1],
        "isf_n_dc": isf["n"][0],
        "isf_n_rms": isf["n"][1],
        "q_max_p_fc": q_max["p"] * 1e15,
        "q_max_n_fc": q_max["n"] * 1e15,
        "gate_mhz_per_v": gate_hz_per_v / 1e6,
        "gate_isf_mhz_per_v": -float(np.mean(sensitivity_n * transconductance["mn"])) / (2 * math.pi) / 1e6,
        "gate_shift_mv": gate_shift * 1e3,
        "rail_mhz_per_v": rail_hz_per_v / 1e6,
        "rail_shift_mv": rail_shift * 1e3,
        "rail_gate_follow": pushes["rail_gate_follow"],
        "kvco_mhz_per_v": lock["kvco_hz_per_v"] / 1e6,
        "gate_noise_nv": math.sqrt(sum(value[at] for value in offset_densities["gate"].values())) * 1e9,
        "rail_noise_nv": math.sqrt(sum(value[at] for value in offset_densities["rail"].values())) * 1e9,
        "rail_noise_bias_gen_nv": math.sqrt(reference_density) * 1e9,
    }
    for name, (value, margin) in groups.items():
        figures[f"l_1mhz_{name}_budget_dbc"] = value
        figures[f"{name}_budget_margin_db"] = margin
    for name in ORDER:
        figures[f"l_1mhz_{name}_dbc"] = contributions[name][0]
        figures[f"share_{name}_pct"] = shares[name]
    return figures, {"offset_hz": offsets, **{name: spectra[name][0] for name in ORDER}}


def spot_index(offsets, spot=OFFSET_HZ):
    """Index of SPOT among the noise offsets; a sweep that misses it raises."""
    offsets = np.asarray(offsets, dtype=float)
    found = np.flatnonzero(np.isclose(offsets, spot, rtol=1e-6))
    if found.size != 1:
        raise spice.SimulationError(f"the noise offsets {offsets} do not hold {spot:g} Hz once")
    return int(found[0])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"pn bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
