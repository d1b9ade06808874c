"""Oscillator sensitivities at the grown swing."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hilpll import measure, spice
from hilpll.bench import vco

RAIL_PUSH_A = 5e-9
GATE_PUSH_A = 0.5e-6
SUPPLY_STEP_V = 0.01
LEAST_MOVE_V = 1e-3
RAIL_REFERENCE = "xldo.vref_quiet"
GATE = "xvco.xcore.gate"
TRIM_CODES = (0, 8, 15)
PUSHES = ("rail", "gate", "supply")
EARLY_START = 8e-9
EARLY_STOP = 17.5e-9
COLUMNS = ("p", "n", "current", "rail", "gate", "supply", "vref")


def push_deck(header, netlist, point, band, vctrl, trim, name, extra="", step=vco.GROWN_STEP, stop=vco.GROWN_TIME):
    """A kicked run of the loaded VCO at BAND, VCTRL and TRIM, long enough for its swing to grow."""
    body, _ = vco.bench_netlist(header, netlist, band, vctrl, trim, supply=point["supply"], state=point["state"])
    return "\n".join([
        f"VCO sensitivity {name}",
        body,
        extra,
        f".ic v(p)={point['vp'] + vco.KICK_V:.5f} v(n)={point['vn'] - vco.KICK_V:.5f}",
        ".control",
        "set num_threads=1",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"wrdata {name}.txt v(p) v(n) i(vsense) v(vdd_vco) v({GATE}) v(vdd) v(vref)",
        ".endc",
        ".end",
    ]) + "\n"


def read_waves(path):
    try:
        return spice.read_wrdata(path, list(COLUMNS))
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None


def window(time, columns, start=vco.GROWN_START, stop=vco.GROWN_TIME):
    """Frequency, swing and node means of one run over [START, STOP]."""
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise spice.SimulationError(f"the run holds no {', '.join(missing)}")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < stop:
        raise spice.SimulationError(f"the run ends before {stop * 1e9:g} ns")
    tank = np.asarray(columns["p"], dtype=float) - np.asarray(columns["n"], dtype=float)
    if not np.all(np.isfinite(tank)):
        raise spice.SimulationError("the tank holds a value that is not a number")
    # Average over whole tank cycles, because MN's gate swings some 0.7 V with the tank and a part
    # cycle left in a 20 ns window moves its mean by up to a millivolt, a fifth of a push.
    rises = measure.crossings(time, tank, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise spice.SimulationError(f"{rises.size} rising crossings of the tank in the window, at least 3 needed")
    found = {"frequency": (rises.size - 1) / (rises[-1] - rises[0])}
    try:
        for name in COLUMNS[2:]:
            found[name] = measure.window_mean(time, columns[name], rises[0], rises[-1])
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    found["swing"] = float(np.ptp(tank[(time >= start) & (time <= stop)]))
    return found


def push(base, pushed, column):
    """Hz per volt of COLUMN's move between two windows, and the move in volts."""
    moved = pushed[column] - base[column]
    if not math.isfinite(moved) or abs(moved) < LEAST_MOVE_V:
        raise spice.SimulationError(f"the push moved {column} by {moved!r} V, too little to read")
    slope = (pushed["frequency"] - base["frequency"]) / moved
    if not math.isfinite(slope):
        raise spice.SimulationError(f"no {column} push from the two runs")
    return slope, moved


def gate_follow(base, pushed):
    """MN's gate move per volt of the rail's move between the unpushed and the rail-pushed window.

    The rail push holds whatever share of the rail's move reaches MN's gate through the trim DAC
    and the core; the VCO bench prints it as vtrim's transfer from the rail.
    """
    _, rail = push(base, pushed, "rail")
    moved = pushed["gate"] - base["gate"]
    if not math.isfinite(moved):
        raise spice.SimulationError(f"MN's gate moved by {moved!r} V under the rail push")
    return moved / rail


def grown_sensitivities(header, netlist, folder, point, band, vctrl, pushes=PUSHES, trims=()):
    """Rail, gate and supply pushes and the core current at BAND and VCTRL once the swing has grown.

    Every push is the pushed run's frequency against the unpushed one over the grown window,
    divided by the pushed node's own move there. TRIMS adds the frequency and core current at
    those trim codes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    unknown = [name for name in pushes if name not in PUSHES]
    if unknown:
        raise ValueError(f"no push named {', '.join(unknown)}")
    vctrl = round(float(vctrl), 5)
    level = vco.supply_level(header)
    started = os.times()

    # lowered supply with its own bias
    points = {"base": point}
    if "supply" in pushes:
        points["supply"] = vco.operating_point(
            header, netlist, folder, supply=f"{level - SUPPLY_STEP_V:.4f}", name="operating_point_lowered")

    # one long run for each push and trim code
    extras = {"rail": f"ipush 0 {RAIL_REFERENCE} dc {RAIL_PUSH_A:g}", "gate": f"ipush 0 {GATE} dc {GATE_PUSH_A:g}",
              "supply": ""}
    jobs = {"base": (point, vco.TRIM_RESET, "")}
    jobs.update({name: (points.get(name, point), vco.TRIM_RESET, extras[name]) for name in pushes})
    jobs.update({f"trim{code}": (point, code, "") for code in trims if code != vco.TRIM_RESET})
    print(f"sensitivity: band {band}, VCTRL {vctrl:.4f} V, {len(jobs)} runs of {vco.GROWN_TIME * 1e9:.0f} ns "
          f"({', '.join(jobs)})", flush=True)

    def one(name):
        run_point, trim, extra = jobs[name]
        tag = f"grown_{name}"
        spice.run(push_deck(header, netlist, run_point, band, vctrl, trim, tag, extra), folder, tag)
        time, columns = read_waves(folder / f"{tag}.txt")
        try:
            return name, window(time, columns)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{tag}: {error}") from None

    with ThreadPoolExecutor(vco.PARALLEL) as pool:
        runs = dict(pool.map(one, jobs))

    base = runs["base"]
    factor = vco.step_factor(base["frequency"], vco.GROWN_STEP)
    found = {"core_current_a": base["current"], "swing_v": base["swing"], "step_factor": factor}
    for name in pushes:
        slope, found[f"{name}_move_v"] = push(base, runs[name], name)
        found[f"{name}_hz_per_v"] = slope * factor
    if "rail" in pushes:
        found["rail_gate_follow"] = gate_follow(base, runs["rail"])

    # trim codes read as a 5 ps run would read them
    if trims:
        found["trims"] = {}
        for code in trims:
            grown = runs["base" if code == vco.TRIM_RESET else f"trim{code}"]
            found["trims"][code] = {"f_hz": vco.at_step(grown["frequency"], vco.GROWN_STEP), "current_a": grown["current"]}
    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    print(f"sensitivity: {cpu / 60:.2f} CPU min in ngspice", flush=True)
    return found


def reread(folder, start, stop, pushes=PUSHES):
    """Pushes of the runs that grown_sensitivities left in FOLDER, read again over [START, STOP]."""
    runs = {name: window(*read_waves(Path(folder) / f"grown_{name}.txt"), start, stop) for name in ("base", *pushes)}
    factor = vco.step_factor(runs["base"]["frequency"], vco.GROWN_STEP)
    found = {"f_hz": vco.at_step(runs["base"]["frequency"], vco.GROWN_STEP), "swing_v": runs["base"]["swing"]}
    for name in pushes:
        found[f"{name}_hz_per_v"] = push(runs["base"], runs[name], name)[0] * factor
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read a VCO bench's push runs over the early and the grown window.")
    parser.add_argument("folder", type=Path, help="the sensitivity folder of a vco bench run")
    args = parser.parse_args(argv)
    windows = {"early": (EARLY_START, EARLY_STOP), "grown": (vco.GROWN_START, vco.GROWN_TIME)}
    for label, (start, stop) in windows.items():
        print(f"reading {args.folder} over {start * 1e9:g} to {stop * 1e9:g} ns", flush=True)
        found = reread(args.folder, start, stop)
        for name, value in found.items():
            if name.endswith("_hz_per_v"):
                name, value = name.replace("_hz_per_v", "_mhz_per_v"), value / 1e6
            elif name == "f_hz":
                name, value = "f_ghz", value / 1e9
            print(f"{label}_{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"sensitivity reread failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
