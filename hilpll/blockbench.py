"""Block bench runner."""

import argparse
import re
import sys
from pathlib import Path

from hilpll import kit, spice

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


LEVELS_ABOVE = ("vco.spice", "hilpll_analog.spice")


def cells_include(root=kit.ROOT, leaf_only=False):
    """Include lines for every cell netlist, and the levels above them unless LEAF_ONLY."""
    paths = sorted((root / "cells").glob("*.spice"))
    if leaf_only:
        paths = [path for path in paths if path.name not in LEVELS_ABOVE]
    if not paths:
        raise RuntimeError(f"no cells under {root / 'cells'}")
    return "".join(f'.include "{path}"\n' for path in paths)


def run(deck, corner, seed=None, folder=None):
    """Run DECK at CORNER in its own folder beside the header and cells; return printed figures."""
    deck = Path(deck)
    if not deck.is_file():
        raise FileNotFoundError(deck)
    folder = Path(folder or kit.ROOT / "build" / "blocks" / deck.stem / (corner if seed is None else f"{corner}_s{seed}"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(corner, seed))
    (folder / "cells.spice").write_text(cells_include())
    log = spice.run(deck.read_text(), folder, deck.stem)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block bench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("corner", nargs="+")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    for corner in args.corner:
        print(f"running {args.deck} at {corner}", flush=True)
        figures, folder = run(args.deck, corner, args.seed)
        for name, value in figures.items():
            print(f"{corner} {name} = {value:.6g}")
        print(f"{corner} log in {folder}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
