"""Clocks that run in standby and the logic's standby power."""

import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hilpll import kit, spice

LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CLOCK_MHZ = {"ref_clk": 125.0, "clk_logic": 62.5}
STOPPED_CLOCKS = {"fb_count": "the feedback dividers are held in reset"}
GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"
CLOCK_PIN = "CLK"
CLOCK_SLEW_NS = 0.1
FLOP_PREFIXES = ("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__edf", "sky130_fd_sc_hd__sdf")
GATE_PREFIX = "sky130_fd_sc_hd__dlclkp"
LATCH_PREFIXES = ("sky130_fd_sc_hd__dlx", "sky130_fd_sc_hd__dlr", "$_DLATCH")

# REF stages of the analog top in standby
ANALOG_CORNER = "tt"
REFERENCE_PERIOD = 8e-9
ANALOG_CYCLE = 2 * REFERENCE_PERIOD
ANALOG_SETTLE = 3 * ANALOG_CYCLE
ANALOG_CYCLES = 8
ANALOG_STEP = 5e-12
ANALOG_CELLS = ("tspc_div2", "ref_retime", "ref_match", "pfd", "release_sync")


class StandbyError(RuntimeError):
    pass


@dataclass
class Clocking:
    """Flops and clock gates on each free-running clock of the design."""
    ungated: dict
    gated: dict
    gates: dict
    cells: dict


def liberty_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StandbyError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = Path(root) / LIBERTY
    if not path.is_file():
        raise StandbyError(f"missing Liberty {path}")
    return path


def synthesise(sources, top, folder, liberty):
    """Synthesise with read_slang, map the flops to the kit and return the netlist as JSON."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "standby_netlist.json"
    script = (f"read_liberty -lib {liberty}; read_slang {' '.join(map(str, sources))} --top {top}; "
              f"synth -flatten -top {top}; "
              f"dfflibmap -liberty {liberty}; opt_clean; write_json {netlist}")
    ran = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    (folder / "standby_yosys.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or not netlist.is_file():
        raise StandbyError(f"yosys failed on {top}:\n{ran.stderr[-2000:]}")
    return json.loads(netlist.read_text())


def classify(netlist, top, clocks=tuple(CLOCK_MHZ) + tuple(STOPPED_CLOCKS)):
    """Count the flops on each clock port, directly and through a kit clock gate cell."""
    module = netlist["modules"].get(top)
    if module is None:
        raise StandbyError(f"no module {top} in the netlist")
    ports = {}
    for name in clocks:
        if name not in module["ports"]:
            raise StandbyError(f"no clock port {name} on {top}")
        bits = module["ports"][name]["bits"]
        if len(bits) != 1:
            raise StandbyError(f"clock port {name} is {len(bits)} bits wide")
        ports[bits[0]] = name

    ungated = dict.fromkeys(ports.values(), 0)
    gated = dict.fromkeys(ports.values(), 0)
    gates = dict.fromkeys(ports.values(), 0)
    gate_outputs = {}
    cells = {}
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind.startswith(GATE_PREFIX):
            clock = cell["connections"].get("CLK", [None])[0]
            if clock not in ports:
                raise StandbyError(f"clock gate {name} is not on a clock port")
            gate_outputs[cell["connections"]["GCLK"][0]] = ports[clock]
        elif kind.startswith(LATCH_PREFIXES):
            raise StandbyError(f"latch {name} ({kind}) is not the kit's clock gate cell")
    for clock in gate_outputs.values():
        gates[clock] += 1

    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind.startswith("$_DFF") or kind.startswith("$_SDFF") or kind.startswith("$_ALDFF"):
            raise StandbyError(f"flop {name} ({kind}) was not mapped to a kit cell")
        if not kind.startswith(FLOP_PREFIXES):
            continue
        bit = cell["connections"][CLOCK_PIN][0]
        if bit in ports:
            clock, route, counts = ports[bit], "ungated", ungated
        elif bit in gate_outputs:
            clock, route, counts = gate_outputs[bit], "gated", gated
        else:
            raise StandbyError(f"flop {name} is clocked by a net that is neither a clock port nor a gate")
        counts[clock] += 1
        kinds = cells.setdefault(clock, {}).setdefault(route, {})
        kinds[kind] = kinds.get(kind, 0) + 1
    return Clocking(ungated=ungated, gated=gated, gates=gates, cells=cells)


def liberty_block(text, opening, start=0, end=None):
    """Text between the braces of the first group that OPENING (a regex) begins."""
    found = re.compile(opening).search(text, start, len(text) if end is None else end)
    if found is None:
        return None
    depth = 1
    for position in range(found.end(), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[found.end():position]
    raise StandbyError(f"unbalanced braces after '{found.group(0)}'")


def numbers(text):
    try:
        return np.array([float(value) for value in text.replace("\\", "").replace('"', "").split(",")])
    except ValueError as error:
        raise StandbyError(f"unreadable Liberty table '{text[:60]}': {error}") from None


def clock_energy_pj(text, cell, slew_ns=CLOCK_SLEW_NS):
    """Energy of one clock cycle at CELL's clock pin: internal rise and fall energy plus C V^2."""
    units = {
        "voltage": re.search(r'voltage_unit\s*:\s*"1V"', text),
        "capacitance": re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)', text),
    }
    missing = [name for name, found in units.items() if found is None]
    if missing:
        raise StandbyError(f"Liberty {' and '.join(missing)} unit is not V and pF")
    voltage = re.search(r"nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", text)
    if voltage is None:
        raise StandbyError("Liberty has no nom_voltage")
    body = liberty_block(text, rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{')
    if body is None:
        raise StandbyError(f"no cell {cell} in the Liberty")
    pin = liberty_block(body, rf'pin\s*\(\s*"?{CLOCK_PIN}"?\s*\)\s*{{')
    if pin is None:
        raise StandbyError(f"cell {cell} has no pin {CLOCK_PIN}")
    capacitance = re.search(r"(?<![a-z_])capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin)
    power = liberty_block(pin, r"internal_power\s*\(\s*\)\s*{")
    if capacitance is None or power is None:
        raise StandbyError(f"pin {CLOCK_PIN} of {cell} lacks its capacitance or internal power")
    energy = 0.0
    for edge in ("rise_power", "fall_power"):
        table = liberty_block(power, rf"{edge}\s*\([^)]*\)\s*{{")
        index = table and re.search(r'index_1\s*\(\s*"([^"]*)"\s*\)', table)
        values = table and re.search(r'values\s*\(\s*"([^"]*)"\s*\)', table)
        if not index or not values:
            raise StandbyError(f"pin {CLOCK_PIN} of {cell} lacks its {edge} table")
        slews, energies = numbers(index.group(1)), numbers(values.group(1))
        if slews.size != energies.size or slews.size < 2 or np.any(np.diff(slews) <= 0):
            raise StandbyError(f"{edge} table of {cell} has {slews.size} slews and {energies.size} values")
        energy += float(np.interp(slew_ns, slews, energies))
    return energy + float(capacitance.group(1)) * float(voltage.group(1)) ** 2


def standby_power_uw(clocking, text, clock_mhz=CLOCK_MHZ, gate_cell=GATE_CELL):
    """Power of the flops and clock gates that stay clocked in standby, in uW."""
    total = 0.0
    for clock, mhz in clock_mhz.items():
        for kind, count in clocking.cells.get(clock, {}).get("ungated", {}).items():
            total += count * clock_energy_pj(text, kind) * mhz
        if clocking.gates.get(clock):
            total += clocking.gates[clock] * clock_energy_pj(text, gate_cell) * mhz
    return total


def report(sources, top, folder):
    """Synthesise, count and estimate; return the figures by name."""
    liberty = liberty_path()
    clocking = classify(synthesise(sources, top, folder, liberty), top)
    for clock in clocking.ungated:
        print(f"  {clock}: {clocking.ungated[clock]} flops direct, {clocking.gated[clock]} through "
              f"{clocking.gates[clock]} clock gates", flush=True)
    for clock, why in STOPPED_CLOCKS.items():
        print(f"  {clock} stops in standby because {why}", flush=True)
    power = standby_power_uw(clocking, liberty.read_text())
    figures = {
        "standby_flops": sum(clocking.ungated[clock] for clock in CLOCK_MHZ),
        "standby_gates": sum(clocking.gates[clock] for clock in CLOCK_MHZ),
        "standby_ref_flops": clocking.ungated["ref_clk"],
        "standby_ref_clock_mhz": CLOCK_MHZ["ref_clk"],
        "standby_logic_clock_flops": clocking.ungated["clk_logic"],
        "standby_logic_clock_mhz": CLOCK_MHZ["clk_logic"],
        "standby_logic_uw": round(power, 2),
    }
    return figures


# REF stages that run in standby, on transistors

REFERENCE_LINES = """\
* reference with real edges through a source resistance
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
xrref ref_source ref 0 sky130_fd_pr__res_high_po_0p35 l=1
"""

# The logic's clock input and wire, as the loop and power-up decks load clk_logic.
REFDIV_LINES = """\
* REF divide by 2 with its reset tied high, as placed in the analog top
xrefdiv vdd_cell 0 ref vdd_cell clk_logic tspc_div2
xlogic_clk clk_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
"""

# The retimer drives the PFD, through the matched reference path, and the feedback dividers of the
# analog top, which sit in reset in standby with their clocks low. They are on their own supply, so
# the current of the retimer and the matched path is their own.
RETIME_LINES = """\
* release request and divider enable held low, as in standby
vrequest request_source 0 0
xrrequest request_source rst_req_n 0 sky130_fd_pr__res_high_po_0p35 l=1
venable enable_source 0 0
xrenable enable_source div_en 0 sky130_fd_pr__res_high_po_0p35 l=1
xretime vdd_cell 0 div_en ref rst_req_n ref_retimed div_rst_q pfd_rst_q ref_retime
xmatch vdd_cell 0 ref_retimed ref_pfd ref_match

* next stages and wires of the analog top
vfb_2g fb_2g 0 0
xpfd vdd_load 0 ref_pfd fb_125m pfd_rst_q up upb dn dnb pfd
xsync vdd_load 0 fb_2g div_rst_q div1_rst_n release_sync
xdiv1 vdd_load 0 fb_2g div1_rst_n fb_1g tspc_div2
xdiv2 vdd_load 0 fb_1g div_rst_q fb_500m tspc_div2
xdiv3 vdd_load 0 fb_500m div_rst_q fb_250m tspc_div2
xdiv4 vdd_load 0 fb_250m div_rst_q fb_125m tspc_div2_pfd
xdiv5 vdd_load 0 fb_125m div_rst_q fb_count tspc_div2
xwire_ref_retimed ref_retimed 0 sky130_fd_pr__cap_mim_m3_1 w=0.95 l=0.95
xwire_ref_pfd ref_pfd 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwire_div_rst_q div_rst_q 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30
xwire_pfd_rst_q pfd_rst_q 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwire_fb_125m fb_125m 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
"""

# deck name: (cell lines, net that must toggle, outputs that must stay low, its rising edges a cycle)
ANALOG_STAGES = {
    "refdiv": (REFDIV_LINES, "clk_logic", (), 1),
    "retime": (RETIME_LINES, "ref", ("ref_pfd", "div_rst_q", "pfd_rst_q"), 2),
}


def analog_deck(name, header):
    """Deck of one REF stage in standby at the corner of HEADER."""
    lines, toggling, held, _ = ANALOG_STAGES[name]
    stop = ANALOG_SETTLE + (ANALOG_CYCLES + 1) * ANALOG_CYCLE
    includes = "".join(f'.include "{kit.ROOT / "cells" / f"{cell}.spice"}"\n' for cell in ANALOG_CELLS)
    vectors = " ".join(["i(vcell)", f"v({toggling})", *(f"v({each})" for each in held)])
    return (
        f"{name} in standby\n"
        f'.include "{header}"\n'
        f"{includes}\n"
        "* supplies\n"
        "vcell vdd_cell 0 {vdd}\n"
        "vload vdd_load 0 {vdd}\n\n"
        f"{REFERENCE_LINES}\n{lines}\n"
        ".control\n"
        f"tran {ANALOG_STEP:g} {stop:g} 0 {ANALOG_STEP:g}\n"
        f"wrdata {name}.txt {vectors}\n"
        ".endc\n"
        ".end\n"
    )


def cycle_power_uw(time, current, vdd, period, start, cycles):
    """Power drawn from a supply of VDD volts, its current averaged over CYCLES whole periods from START, in uW.

    CURRENT is the supply source's current as ngspice gives it, negative while the supply delivers.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise StandbyError(f"{time.size} times for {current.size} currents")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise StandbyError("the supply current trace is garbled")
    if not (vdd > 0 and period > 0 and cycles >= 1):
        raise StandbyError(f"supply {vdd} V, period {period} s and {cycles} cycles")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise StandbyError(f"the trace covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")

    # integrate the charge over the window, ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = -float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))
    if charge <= 0:
        raise StandbyError(f"the supply took {-charge:.3g} C back over {cycles} cycles")
    return charge / (stop - start) * vdd * 1e6


def edge_count(time, values, level, start, stop):
    """Rising crossings of LEVEL between START and STOP."""
    above = np.asarray(values) > level
    rising = np.flatnonzero(~above[:-1] & above[1:]) + 1
    times = np.asarray(time)[rising]
    return int(np.sum((times >= start) & (times < stop)))


def analog_stage_power(name, folder, header):
    """Standby power of one REF stage from its transistor run, in uW."""
    _, toggling, held, edges = ANALOG_STAGES[name]
    folder = Path(folder)
    spice.run(analog_deck(name, header), folder, name)
    path = folder / f"{name}.txt"
    if not path.is_file():
        raise StandbyError(f"the {name} run wrote no {path.name}")
    columns = ["i(vcell)", toggling, *held]
    time, data = spice.read_wrdata(path, columns)
    vdd = kit.ALL[ANALOG_CORNER].vdd
    start, stop = ANALOG_SETTLE, ANALOG_SETTLE + ANALOG_CYCLES * ANALOG_CYCLE

    # check that the stage toggles and holds as in standby
    found = edge_count(time, data[toggling], vdd / 2, start, stop)
    if found != edges * ANALOG_CYCLES:
        raise StandbyError(f"{toggling} rose {found} times in {ANALOG_CYCLES} cycles of the {name} run, "
                           f"{edges * ANALOG_CYCLES} expected")
    for each in held:
        if np.max(data[each][time >= start]) > vdd / 4:
            raise StandbyError(f"{each} left its standby level in the {name} run")
    return cycle_power_uw(time, data["i(vcell)"], vdd, ANALOG_CYCLE, start, ANALOG_CYCLES)


def analog_report(folder):
    """Standby power of the REF divider and the release retimer at tt, and their sum."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(ANALOG_CORNER))
    figures = {}
    for name in ANALOG_STAGES:
        print(f"  {name}: transistor run at {ANALOG_CORNER}, {ANALOG_CYCLES} cycles of {ANALOG_CYCLE * 1e9:g} ns",
              flush=True)
        figures[f"standby_{name}_uw"] = round(analog_stage_power(name, folder, header), 2)
    figures["standby_ref_stages_uw"] = round(sum(figures.values()), 2)
    return figures
