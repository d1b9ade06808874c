"""SKY130 corners and the model header for decks run outside signoff."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


# signed-off corners
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss_hot": Corner("ss_hot", "ss", 1.71, 105, "high", "high"),
    "ff_cold": Corner("ff_cold", "ff", 1.89, -40, "low", "low"),
}

# crossings run once outside CI
CROSSINGS = {
    "ss_cold": Corner("ss_cold", "ss", 1.71, -40, "high", "high"),
    "ff_hot_low": Corner("ff_hot_low", "ff", 1.71, 105, "low", "low"),
    "ff_passives_high": Corner("ff_passives_high", "ff", 1.89, -40, "high", "high"),
    "ss_passives_low": Corner("ss_passives_low", "ss", 1.71, 105, "low", "low"),
}

ALL = {**CORNERS, **CROSSINGS}


def pdk_combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise RuntimeError(f"no SKY130 models under {path}")
    return path


def header(corner, seed=None):
    """Model header for CORNER (a Corner or a name), with mismatch on when SEED is given."""
    if isinstance(corner, str):
        if corner not in ALL:
            raise KeyError(f"unknown corner {corner!r}")
        corner = ALL[corner]
    combined = pdk_combined()
    res = {"typical": "nom"}.get(corner.res, corner.res)
    cap = {"typical": "nom"}.get(corner.cap, corner.cap)
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    mismatch = 0 if seed is None else 1
    lines = [
        f"* {corner.name}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in (
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ):
        path = combined / name
        if not path.is_file():
            raise RuntimeError(f"missing model file {path}")
        lines.append(f".include {path}")
    lines.append(f".option seed={seed if seed is not None else 1} {spice_options()}")
    lines.append(f".temp {corner.temp}")
    lines.append(f".param vdd={corner.vdd}")
    return "\n".join(lines) + "\n"


def spice_options():
    """The [spice] options of the sign-off configuration, which every run of the project shares."""
    config = ROOT / "signoff" / "hilpll.toml"
    with open(config, "rb") as stream:
        options = tomllib.load(stream).get("spice", {}).get("options")
    if not options:
        raise RuntimeError(f"{config} names no [spice] options")
    return options


# ngspice start-up settings of a sign-off run on this kit
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
)


_LEVELS = {"typ": "typical", "typical": "typical", "high": "high", "low": "low"}


def from_environment():
    """Corner, header path and netlist path given by signoff, or None outside it."""
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not header_path:
        return None
    if not netlist_path:
        raise RuntimeError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
    corner = Corner(
        os.environ.get("SIGNOFF_CORNER", "tt"),
        os.environ.get("SIGNOFF_PROCESS", "tt"),
        float(os.environ["SIGNOFF_VDD"]),
        float(os.environ["SIGNOFF_TEMP"]),
        _LEVELS[os.environ.get("SIGNOFF_RES", "typ")],
        _LEVELS[os.environ.get("SIGNOFF_CAP", "typ")],
    )
    return corner, Path(header_path), Path(netlist_path)


if __name__ == "__main__":
    import sys

    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 -m hilpll.kit CORNER [SEED]")
    sys.stdout.write(header(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else None))
