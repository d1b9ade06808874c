"""VCO, divider and loop plant for the logic bench."""

import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from hilpll import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
REFERENCE_HZ = 125e6
DIVIDE = 64
FEEDBACK_RATIO = 32
VCM = 0.9
RAIL_LOW, RAIL_HIGH = 0.3, 1.5
FLAG_LOW, FLAG_HIGH = 0.4, 1.4
BANDS = 32
TABLE_COLUMNS = ("band", "vctrl_v", "frequency_hz")


def corner_table(corner):
    return read_tuning(CASES / f"logic_tuning_{corner}.csv")


def read_tuning(path):
    """Band table {band: (vctrl, frequency)} from a tuning CSV as the VCO bench writes it.

    Lines that begin with '#' are notes. Every band from 0 to 31 must be present with at least
    two VCTRL points, and the frequency must fall as VCTRL rises and as the code rises.
    """
    table = measure.read_table_csv(path)
    try:
        check_table(table)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return table


def check_table(table):
    """Raise ValueError unless TABLE holds 32 bands that fall with VCTRL and with the code."""
    if sorted(table) != list(range(BANDS)):
        raise ValueError(f"tuning table holds bands {sorted(table)}, not 0 to {BANDS - 1}")
    for band, (vctrl, frequency) in table.items():
        if len(vctrl) < 2 or len(vctrl) != len(frequency):
            raise ValueError(f"band {band} has {len(vctrl)} VCTRL points, at least two expected")
        order = np.argsort(vctrl)
        if np.any(np.diff(vctrl[order]) <= 0):
            raise ValueError(f"band {band} repeats a VCTRL point")
        if np.any(np.diff(frequency[order]) >= 0):
            raise ValueError(f"band {band} does not fall with VCTRL")
    for band in range(BANDS - 1):
        vctrl, frequency = table[band]
        above_vctrl, above_frequency = table[band + 1]
        order = np.argsort(above_vctrl)
        inside = (vctrl >= above_vctrl.min()) & (vctrl <= above_vctrl.max())
        if not np.any(inside):
            raise ValueError(f"bands {band} and {band + 1} share no VCTRL range")
        above = np.interp(vctrl[inside], above_vctrl[order], above_frequency[order])
        if np.any(above >= frequency[inside]):
            raise ValueError(f"band {band + 1} is not below band {band} at every VCTRL point")


@dataclass
class Controls:
    vco_en: bool = False
    div_en: bool = False
    div_rst_n: bool = False
    cp_en: bool = False
    vctrl_preset: bool = False
    bias_lp: bool = False
    reference_running: bool = True


class Plant:
    """Tuning table, VCTRL and vctrl_mon as the logic sees them.

    VCTRL moves exponentially toward a goal: VCM while preset, the level that puts the VCO on
    32 times the reference while the pump runs, a rail when the pump sees one input only, and it
    holds otherwise. Frequencies come from the table by linear interpolation along VCTRL and
    hold their end values outside it. The frequency falls as VCTRL rises, so a reference with no
    feedback pulls VCTRL to the low rail.
    """

    def __init__(self, table, ppm=0.0, loop_tau=1.0e-6, preset_tau=50e-9, jitter=0.0, seed=1):
        table = {band: (np.asarray(vctrl, float), np.asarray(frequency, float))
                 for band, (vctrl, frequency) in table.items()}
        check_table(table)
        self.table = {}
        for band, (vctrl, frequency) in table.items():
            order = np.argsort(vctrl)
            self.table[band] = (vctrl[order], frequency[order])
        self.reference_hz = REFERENCE_HZ * (1 + ppm * 1e-6)
        self.loop_tau = loop_tau
        self.preset_tau = preset_tau
        self.jitter = jitter
        self.random = random.Random(seed)
        self.vctrl = VCM
        self.time = 0.0
        self.offset_hz = 0.0
        self.drift_hz_per_s = 0.0
        self.drift_stop = 0.0
        self.flag_forced_until = -1.0
        self.railed_high = False
        self.railed_low = False

    @property
    def target_hz(self):
        return FEEDBACK_RATIO * self.reference_hz

    def frequency(self, band, vctrl=None):
        vctrl = self.vctrl if vctrl is None else vctrl
        points, frequency = self.table[int(band)]
        return float(np.interp(vctrl, points, frequency)) + self.offset_hz

    def lock_point(self, band):
        """VCTRL that puts BAND on the target, or the rail it runs to."""
        points, frequency = self.table[int(band)]
        wanted = self.target_hz - self.offset_hz
        if wanted >= frequency[0]:
            return RAIL_LOW
        if wanted <= frequency[-1]:
            return RAIL_HIGH
        return float(np.interp(wanted, frequency[::-1], points[::-1]))

    def best_band(self):
        """Band nearest the target at VCM."""
        return min(range(BANDS), key=lambda band: abs(self.frequency(band, VCM) - self.target_hz))

    def feedback_running(self, controls):
        return controls.vco_en and controls.div_en and controls.div_rst_n and not controls.bias_lp

    def goal(self, band, controls):
        if controls.bias_lp:
            return None
        if controls.vctrl_preset:
            return VCM
        if not controls.cp_en:
            return None
        feedback = self.feedback_running(controls)
        if controls.reference_running and feedback:
            return self.lock_point(band)
        if controls.reference_running:
            return RAIL_LOW
        if feedback:
            return RAIL_HIGH
        return None

    def advance(self, time, band, controls):
        """Move VCTRL and the drift on to TIME (seconds)."""
        step = time - self.time
        if step < 0:
            raise ValueError(f"time runs back from {self.time} to {time}")
        if self.drift_hz_per_s:
            drifting = max(0.0, min(time, self.drift_stop) - self.time)
            self.offset_hz += self.drift_hz_per_s * drifting
        goal = self.goal(band, controls)
        if goal is not None:
            tau = self.preset_tau if controls.vctrl_preset else self.loop_tau
            self.vctrl = goal + (self.vctrl - goal) * math.exp(-step / tau)
        self.time = time

    def flags(self, controls):
        """vctrl_low and vctrl_high; the monitor is off in standby."""
        if controls.bias_lp:
            return False, False
        if self.time < self.flag_forced_until or self.railed_high:
            return False, True
        if self.railed_low:
            return True, False
        return self.vctrl < FLAG_LOW, self.vctrl > FLAG_HIGH

    def half_period(self, band):
        """Time to the next fb_count edge, with the divider's synchroniser jitter if asked."""
        return DIVIDE / 2 / self.frequency(band)

    def edge_offset(self, half_period):
        if not self.jitter:
            return 0.0
        return self.jitter * half_period * self.random.uniform(-1.0, 1.0)

    def drift(self, hz_per_s, until):
        self.drift_hz_per_s = hz_per_s
        self.drift_stop = until
