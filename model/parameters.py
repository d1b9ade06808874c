"""Loop parameters and tuning table"""

import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

F_REF = 125e6
DIVIDE = 32


def _finite(value, name):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return number


@dataclass(frozen=True)
class LoopParameters:
    """Charge pump, filter and oscillator of the loop, in SI units.

    The pump currents are magnitudes. c3 is the filter cell's own capacitor and varactor_port the
    capacitance that the VCO and its wire add on VCTRL. kvco_hz_per_v is a magnitude for the linear
    part; the edge-by-edge part takes its sign from the tuning table.

    rest_gain is the charge that the PFD and pump put on the filter per second of phase offset near
    zero offset, in amperes, as the pump bench measures it. Near rest the pulses last about the
    PFD's reset pulse and end while the pump's current is still switching, so it can differ from the
    DC currents. The linear part takes it as the pump's gain (pump_gain); where it is None the mean
    of the DC currents stands. The edge-by-edge part keeps the DC up and down currents.
    """

    icp_up: float
    icp_down: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    varactor_port: float
    kvco_hz_per_v: float
    divide: int = DIVIDE
    f_ref: float = F_REF
    reset_pulse: float = 0.0
    sampling_delay: bool = True
    rest_gain: float | None = None

    def __post_init__(self):
        for field in fields(self):
            if field.name != "sampling_delay" and not (field.name == "rest_gain" and self.rest_gain is None):
                _finite(getattr(self, field.name), field.name)
        if self.rest_gain is not None and self.rest_gain <= 0:
            raise ValueError(f"rest_gain is {self.rest_gain!r} A; it must be above zero")
        for name in ("icp_up", "icp_down"):
            if getattr(self, name) <= 0:
                raise ValueError(f"pump current {name} is {getattr(self, name)!r} A; it must be above zero")
        for name in ("r1", "c1", "r3", "kvco_hz_per_v", "f_ref"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} is {getattr(self, name)!r}; it must be above zero")
        for name in ("c2", "c3", "varactor_port", "reset_pulse"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} is {getattr(self, name)!r}; it must not be negative")
        if self.divide < 1 or int(self.divide) != self.divide:
            raise ValueError(f"divide is {self.divide!r}; it must be a whole number of 1 or more")

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_down)

    @property
    def pump_gain(self):
        """The pump's gain in the linear loop, in amperes: rest_gain where measured, else the DC mean."""
        return self.icp if self.rest_gain is None else self.rest_gain

    @property
    def c3_total(self):
        return self.c3 + self.varactor_port

    @property
    def t_ref(self):
        return 1.0 / self.f_ref


class TuningTable:
    """Oscillator frequency against VCTRL, linear between points.

    Beyond the ends the end frequencies hold, as a varactor does once it saturates.
    """

    def __init__(self, vctrl, frequency):
        if vctrl is None or frequency is None:
            raise ValueError("the tuning table is missing")
        vctrl = np.asarray(vctrl, dtype=float).ravel()
        frequency = np.asarray(frequency, dtype=float).ravel()
        if vctrl.size != frequency.size:
            raise ValueError(f"the tuning table has {vctrl.size} VCTRL levels and {frequency.size} frequencies")
        if vctrl.size < 2:
            raise ValueError(f"the tuning table holds {vctrl.size} points; at least 2 are needed")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
            raise ValueError("the tuning table holds a value that is not a finite number")
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("the tuning table's VCTRL levels must rise strictly")
        step = np.diff(frequency)
        if not (np.all(step > 0) or np.all(step < 0)):
            raise ValueError("the tuning table's frequency must rise or fall strictly along VCTRL")
        if np.any(frequency <= 0):
            raise ValueError("the tuning table holds a frequency at or below zero")
        self.vctrl = vctrl
        self.frequency = frequency

    @classmethod
    def from_csv(cls, path):
        """Table from a CSV file with the header vctrl_v,frequency_hz."""
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"the tuning table {path} is missing")
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        if not lines or lines[0].replace(" ", "") != "vctrl_v,frequency_hz":
            raise ValueError(f"{path} does not start with the header vctrl_v,frequency_hz")
        vctrl, frequency = [], []
        for line in lines[1:]:
            fields = line.split(",")
            try:
                if len(fields) != 2:
                    raise ValueError
                vctrl.append(float(fields[0]))
                frequency.append(float(fields[1]))
            except ValueError as error:
                raise ValueError(f"{path}: unparsed line {line!r}") from error
        return cls(vctrl, frequency)

    @property
    def falling(self):
        return self.frequency[-1] < self.frequency[0]

    def __call__(self, level):
        return np.interp(level, self.vctrl, self.frequency)

    def slopes(self):
        """Gain of each segment in Hz/V, signed."""
        return np.diff(self.frequency) / np.diff(self.vctrl)

    def gain(self, level):
        """Signed gain in Hz/V of the segment that holds LEVEL."""
        index = int(np.clip(np.searchsorted(self.vctrl, level, side="right") - 1, 0, self.vctrl.size - 2))
        return float(self.slopes()[index])

    def control_for(self, target):
        """VCTRL at which the table gives TARGET Hz."""
        order = np.argsort(self.frequency)
        low, high = self.frequency[order[0]], self.frequency[order[-1]]
        if not low <= target <= high:
            raise ValueError(f"{target / 1e9:.4f} GHz lies outside the table's {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        return float(np.interp(target, self.frequency[order], self.vctrl[order]))


def tuning_from_lock(lock):
    """The locked band's tuning table from a VCO lock point's curve_vctrl and curve_hz."""
    try:
        vctrl, frequency = lock["curve_vctrl"], lock["curve_hz"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"the lock point holds no tuning curve: {error!r} is missing") from error
    return TuningTable(vctrl, frequency)


def parameters_from_benches(pump, lock, filter_values, reset_pulse=0.0, divide=DIVIDE, f_ref=F_REF):
    """LoopParameters from the pump bench's DC figures, the VCO lock point and the filter fit.

    PUMP holds icp_up_ua and icp_down_ua (or icp_dn_ua), LOCK kvco_hz_per_v and vctrl_port_f,
    FILTER_VALUES r1, c1, c2, r3 and c3. Every value must be a finite number.
    """
    try:
        icp_up = _finite(pump["icp_up_ua"], "icp_up_ua") * 1e-6
        icp_down = _finite(pump.get("icp_down_ua", pump.get("icp_dn_ua")), "icp_dn_ua") * 1e-6
        kvco = abs(_finite(lock["kvco_hz_per_v"], "kvco_hz_per_v"))
        port = _finite(lock["vctrl_port_f"], "vctrl_port_f")
        values = {name: _finite(filter_values[name], name) for name in ("r1", "c1", "c2", "r3", "c3")}
    except (KeyError, TypeError) as error:
        raise ValueError(f"a fitted value is missing: {error}") from error
    return LoopParameters(
        icp_up=icp_up,
        icp_down=icp_down,
        varactor_port=port,
        kvco_hz_per_v=kvco,
        reset_pulse=reset_pulse,
        divide=divide,
        f_ref=f_ref,
        **values,
    )
