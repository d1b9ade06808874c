"""Per-corner tuning tables of the logic bench."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hilpll import measure  # noqa: E402

COIL = 2.0e-9
TARGET = 4.0e9
MID = 0.9
LOW = 0.3
VCTRL = np.round(np.arange(0.3, 1.5001, 0.1), 2)

# The tank is the 2.0 nH coil on a binary bank and a varactor whose capacitance falls
# exponentially with VCTRL, so the step and KVCO fall with band and KVCO falls with VCTRL.
# Each corner gives the band at VCM where 4.0 GHz falls, the step and KVCO there (MHz, MHz/V)
# and the varactor's roll-off (V).
CORNERS = {
    "tt": (16.0, 24.0, 60.0, 2.4),
    "ss_hot": (11.3, 21.0, 47.0, 2.2),
    "ff_cold": (20.2, 22.0, 68.0, 3.4),
}


def table(band_at_mid, step_mhz, kvco_mhz_per_v, rolloff):
    """Frequency of every band over VCTRL, {band: (vctrl, frequency)}."""
    total = 1 / ((2 * math.pi * TARGET) ** 2 * COIL)
    per_code = 2 * total * step_mhz / (TARGET / 1e6)
    slope = 2 * total * kvco_mhz_per_v / (TARGET / 1e6)
    swing = slope * rolloff * math.exp((MID - LOW) / rolloff)

    def varactor(v):
        return -swing * (1 - np.exp(-(v - LOW) / rolloff))

    fixed = total - band_at_mid * per_code - varactor(MID)
    return {
        band: (VCTRL, 1 / (2 * math.pi * np.sqrt(COIL * (fixed + band * per_code + varactor(VCTRL)))))
        for band in range(32)
    }


def main():
    for corner, parameters in CORNERS.items():
        path = ROOT / "tests" / "cases" / f"logic_tuning_{corner}.csv"
        measure.write_table_csv(path, table(*parameters))
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
