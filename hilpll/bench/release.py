"""First feedback edge after the dividers' release"""

import math
import re

from hilpll import kit, spice

RETIME_DECK = kit.ROOT / "benches" / "blocks" / "retime.spice"
# The block bench sweeps the reference over eight phases of one prescaler cycle. The signoff run takes
# all eight, because at ff_cold a reference 250 ps later can give the same first edge, so that four
# of them left the early bound 187 ps outside the eight's (retimer runs E4).
FULL_PHASES = ("0", "62p", "125p", "188p", "250p", "312p", "375p", "438p")
SIGNOFF_PHASES = FULL_PHASES
PRESCALER_CYCLE = 0.5e-9
ERROR = re.compile(r"^\s*first_edge_error_([0-9.]+p?)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SWEEP = re.compile(r"^foreach shift (.+)$", re.MULTILINE)
INCLUDES = (".include header.spice\n", ".include cells.spice\n")


def first_edge_deck(header, cell_lines, vdd, phases=SIGNOFF_PHASES, text=None):
    """The retimer block bench at HEADER's corner and supply VDD over PHASES, its cells from CELL_LINES."""
    text = RETIME_DECK.read_text() if text is None else text
    for line in INCLUDES:
        if text.count(line) != 1:
            raise spice.SimulationError(f"the retimer bench holds {text.count(line)} lines {line.strip()!r}, one expected")
    if len(SWEEP.findall(text)) != 1:
        raise spice.SimulationError("the retimer bench holds no single sweep of the tank's phase")
    if not phases:
        raise ValueError("no phase to run")
    text = text.replace(INCLUDES[0], f'.include "{header}"\n.param vdd={vdd}\n').replace(INCLUDES[1], cell_lines)
    return SWEEP.sub(lambda _: "foreach shift " + " ".join(phases), text)


def read_first_edges(log, phases):
    """Each phase's first-edge error in s, feedback later than the reference positive.

    A phase missing, printed twice or not a number raises.
    """
    found = {}
    for line in log.splitlines():
        match = ERROR.match(line)
        if match is None:
            continue
        phase, value = match.group(1).lower(), match.group(2)
        try:
            error = float(value)
        except ValueError:
            raise spice.SimulationError(f"the first-edge error at phase {phase} reads {value!r}") from None
        if not math.isfinite(error) or abs(error) > 8e-9:
            raise spice.SimulationError(f"the first-edge error at phase {phase} is {error!r} s")
        if phase in found:
            raise spice.SimulationError(f"the first-edge error at phase {phase} is printed twice")
        found[phase] = error
    missing = [phase for phase in phases if phase.lower() not in found]
    if missing:
        raise spice.SimulationError(f"no first-edge error at phase {', '.join(missing)}")
    return {phase: found[phase.lower()] for phase in phases}


def worst_first_edges(errors, cycle=PRESCALER_CYCLE):
    """Latest and earliest errors over the phases run, and the bounds over every phase.

    Every phase's error lies within one prescaler cycle above the least, so the least plus a cycle
    bounds the latest over all phases, and the largest less a cycle the earliest.
    """
    values = list(errors.values())
    if not values:
        raise ValueError("no first-edge error")
    latest, earliest = max(values), min(values)
    if latest - earliest >= cycle:
        raise ValueError(f"the errors span {(latest - earliest) * 1e12:.0f} ps, a prescaler cycle or more")
    return {"latest": latest, "earliest": earliest, "late_bound": earliest + cycle, "early_bound": latest - cycle}


def first_edge_run(ctx, folder, phases=SIGNOFF_PHASES):
    """The retimer bench at the context's corner through its header and netlist; errors and worst."""
    deck = first_edge_deck(ctx.header.resolve(), f'.include "{ctx.netlist.resolve()}"\n', ctx.corner.vdd, phases)
    log = spice.run(deck, folder, "first_edge")
    errors = read_first_edges(log, phases)
    return errors, worst_first_edges(errors)
