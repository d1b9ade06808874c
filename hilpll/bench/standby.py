"""Clocks that run in standby and the logic's standby power."""

import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CLOCK_MHZ = {"ref_clk": 125.0, "clk_logic": 62.5}
STOPPED_CLOCKS = {"fb_count": "the feedback dividers are held in reset"}
GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"
CLOCK_PIN = "CLK"
CLOCK_SLEW_NS = 0.1
FLOP_PREFIXES = ("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__edf", "sky130_fd_sc_hd__sdf")
LATCH_PREFIX = "sky130_fd_sc_hd__dlx"
AND_TYPES = ("$_AND_",)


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
    script = (f"read_slang {' '.join(map(str, sources))} --top {top}; synth -flatten -top {top}; "
              f"dfflibmap -liberty {liberty}; opt_clean; write_json {netlist}")
    ran = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    (folder / "standby_yosys.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or not netlist.is_file():
        raise StandbyError(f"yosys failed on {top}:\n{ran.stderr[-2000:]}")
    return json.loads(netlist.read_text())


def classify(netlist, top, clocks=tuple(CLOCK_MHZ) + tuple(STOPPED_CLOCKS)):
    """Count the flops on each clock port, directly and through a clock gate.

    A clock gate is a latch open while its clock is low, whose output is ANDed with that clock,
    as the integrated gate cell is built.
    """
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

    latches = {}
    drivers = {}
    cells = {}
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind.startswith(LATCH_PREFIX):
            if cell["connections"].get("GATE_N", [None])[0] not in ports:
                raise StandbyError(f"latch {name} is not opened by a clock port")
            latches[cell["connections"]["Q"][0]] = ports[cell["connections"]["GATE_N"][0]]
        for pin in ("Y", "Q", "X"):
            for bit in cell["connections"].get(pin, []):
                drivers[bit] = cell

    ungated = dict.fromkeys(ports.values(), 0)
    gated = dict.fromkeys(ports.values(), 0)
    gates = dict.fromkeys(ports.values(), 0)
    gate_outputs = {}
    for bit, cell in drivers.items():
        if cell["type"] in AND_TYPES:
            inputs = [cell["connections"]["A"][0], cell["connections"]["B"][0]]
            clock = [ports[b] for b in inputs if b in ports]
            enable = [latches[b] for b in inputs if b in latches]
            if len(clock) == 1 and enable == clock:
                gate_outputs[bit] = clock[0]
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
