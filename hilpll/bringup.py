"""Behavioural bring-up of the loop."""

import argparse
import shutil
import sys

from hilpll import blockbench, kit, measure, spice

F_REF = 125e6
LAST_CYCLES = 10

# blocks that become cells, in the order they are swapped in
SWAPS = ("filter", "pump", "pfd")


def blocks_text(stage):
    folder = kit.ROOT / "benches" / "bringup"
    lines = [f'.include "{kit.ROOT / "benches" / "common" / "driver.spice"}"']
    for index, block in enumerate(SWAPS):
        kind = "cell" if index < stage else "model"
        lines.append(f'.include "{folder / f"{block}_{kind}.spice"}"')
    return "\n".join(lines) + "\n"


def run_stage(stage, corner):
    folder = kit.ROOT / "build" / "bringup" / f"stage{stage}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(corner))
    cells = blockbench.cells_include(leaf_only=True) if stage else "* behavioural blocks only\n"
    (folder / "cells.spice").write_text(cells)
    (folder / "blocks.spice").write_text(blocks_text(stage))
    deck = kit.ROOT / "benches" / "bringup" / "bringup.spice"
    shutil.copy(deck, folder / deck.name)
    spice.run(deck.read_text(), folder, "bringup")
    time, data = spice.read_wrdata(folder / "bringup.txt", ["ref", "fb", "vctrl"])
    half = kit.ALL[corner].vdd / 2
    ref = measure.crossings(time, data["ref"], half)
    fb = measure.crossings(time, data["fb"], half)
    errors = measure.phase_errors(ref, fb)
    return {
        "phase_wander_ps": measure.phase_wander_pp(errors, LAST_CYCLES) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(fb, F_REF, LAST_CYCLES),
        "final_phase_error_ps": float(errors[-LAST_CYCLES:].mean()) * 1e12,
        "vctrl_final_v": float(data["vctrl"][-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Close the loop on behavioural blocks, then swap in cells.")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.ALL))
    parser.add_argument("--stages", type=int, nargs="*", default=list(range(len(SWAPS) + 1)))
    args = parser.parse_args(argv)
    for stage in args.stages:
        cells = ", ".join(SWAPS[:stage]) or "none"
        print(f"bring-up stage {stage} at {args.corner}, cells: {cells}", flush=True)
        for name, value in run_stage(stage, args.corner).items():
            print(f"stage{stage} {name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
