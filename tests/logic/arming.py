"""Pump arming read from cp_en and div_rst_n edges."""

from dataclasses import dataclass

SIGNALS = ("div_rst_n", "cp_en")

# one clk_logic cycle and one reference period, in ns
LOGIC_CYCLE_NS = 16.0
REFERENCE_NS = 8.0
ARM_NS = 8 * LOGIC_CYCLE_NS


@dataclass
class Arming:
    """One rise of cp_en.

    reset_low_ns is how long div_rst_n had been low when cp_en rose (0 if it was high), lead_ns
    how long after the rise div_rst_n was released, and off_ns how long after it the pump went off
    again with div_rst_n still low. Both stay None while the record lasts.
    """

    time_ns: float
    reset_low_ns: float
    lead_ns: float | None = None
    off_ns: float | None = None


def armings(edges):
    """Every rise of cp_en in EDGES, a list of (time in ns, signal name, level 0 or 1).

    The first entry of each signal gives its level when the record starts. Edges at one time are
    taken reset first, so a reset that falls with the pump's rise counts as not low.
    """
    levels = {name: None for name in SIGNALS}
    reset_fell = None
    found = []
    pending = None
    ordered = []
    for entry in edges:
        if len(entry) != 3:
            raise ValueError(f"edge {entry!r} is not (time, signal, level)")
        time, name, level = entry
        if name not in SIGNALS:
            raise ValueError(f"edge of unknown signal {name!r}")
        if level not in (0, 1):
            raise ValueError(f"{name} at {time} ns has level {level!r}, not 0 or 1")
        ordered.append((float(time), SIGNALS.index(name), name, level))
    ordered.sort(key=lambda entry: entry[:2])

    for time, _, name, level in ordered:
        previous = levels[name]
        levels[name] = level
        if previous == level:
            continue

        # reset edges close an open arming on release
        if name == "div_rst_n":
            if level == 0:
                reset_fell = time
            elif pending is not None:
                pending.lead_ns = time - pending.time_ns
                pending = None
            continue

        # pump edges open an arming on a rise, abandon it on a fall
        if level == 0:
            if pending is not None:
                pending.off_ns = time - pending.time_ns
            pending = None
        elif previous is not None:
            if levels["div_rst_n"] is None:
                raise ValueError(f"div_rst_n has no level when cp_en rose at {time} ns")
            low = time - reset_fell if levels["div_rst_n"] == 0 else 0.0
            pending = Arming(time, low)
            found.append(pending)
    return found


def faults(found, least_ns=ARM_NS - LOGIC_CYCLE_NS, most_ns=ARM_NS + LOGIC_CYCLE_NS):
    """Text of each arming whose reset was not low a reference period ahead, or whose lead is outside
    LEAST_NS to MOST_NS."""
    texts = []
    for arming in found:
        where = f"cp_en rise at {arming.time_ns:.1f} ns"
        if arming.reset_low_ns < REFERENCE_NS:
            texts.append(f"{where}: div_rst_n low only {arming.reset_low_ns:.1f} ns before it")
        if arming.lead_ns is None and arming.off_ns is None:
            texts.append(f"{where}: div_rst_n never released behind it")
        elif arming.lead_ns is not None and not least_ns <= arming.lead_ns <= most_ns:
            texts.append(f"{where}: div_rst_n released {arming.lead_ns:.1f} ns later, "
                         f"{least_ns:.0f} to {most_ns:.0f} ns expected")
    return texts
