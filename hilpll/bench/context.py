"""Where a bench runs: under signoff or by hand at a named corner."""

import argparse
import os
from dataclasses import dataclass
from pathlib import Path

from hilpll import blockbench, kit


@dataclass
class Context:
    corner: kit.Corner
    header: Path
    netlist: Path
    folder: Path

    def cell_lines(self):
        """The listed cells and the levels above them, by absolute path."""
        return (
            f'.include "{self.netlist}"\n'
            f'.include "{kit.ROOT / "cells" / "vco.spice"}"\n'
            f'.include "{kit.ROOT / "cells" / "hilpll_analog.spice"}"\n'
        )

    def include_lines(self):
        """Header, the listed cells and the levels above them."""
        return f'.include "{self.header}"\n' + self.cell_lines()


def make(bench_name, argv=None):
    """Context from signoff's environment, else from --corner and --seed."""
    given = kit.from_environment()
    if given is not None:
        corner, header, netlist = given
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        return Context(corner, header, netlist, folder)
    parser = argparse.ArgumentParser(description=f"Run the {bench_name} bench at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.ALL))
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    name = args.corner if args.seed is None else f"{args.corner}_s{args.seed}"
    folder = kit.ROOT / "build" / "work" / bench_name / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(args.corner, args.seed))
    netlist = folder / "netlist.spice"
    netlist.write_text(blockbench.cells_include(leaf_only=True))
    return Context(kit.ALL[args.corner], header, netlist, folder)
