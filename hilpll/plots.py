"""Datasheet plots."""

import argparse
import sys
from pathlib import Path

import numpy as np

from hilpll import kit, measure

OUT = kit.ROOT / "doc" / "plots"


def tuning_curves(table_csv, title, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = measure.read_table_csv(table_csv)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for band, (vctrl, freq) in sorted(table.items()):
        axes.plot(vctrl, np.asarray(freq) / 1e9, color=plt.cm.viridis(band / 31), linewidth=1)
    axes.axhspan(3.92, 4.08, color="0.85", zorder=0, label="locked range")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def lock_transient(phase_csv, vctrl_csv, title, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phase = np.loadtxt(phase_csv, delimiter=",", skiprows=1, ndmin=2)
    vctrl = np.loadtxt(vctrl_csv, delimiter=",", skiprows=1, ndmin=2)
    if phase.shape[0] < 2 or vctrl.shape[0] < 2:
        raise ValueError("lock transient files hold fewer than two points")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    top.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, ".-", markersize=2, linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    bottom.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("VCTRL (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def phase_noise_sources(sources_csv, title, out, limit_dbc=-102.0):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from hilpll.bench import pn

    rows = pn.read_sources_csv(sources_csv)
    names = list(rows)[::-1]
    total = pn.add_dbc([rows[name][0] for name in names])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    floor = min(-160.0, min(rows[name][0] for name in names) - 5)
    axes.barh(names, [rows[name][0] - floor for name in names], left=floor, color="tab:blue", height=0.6)
    axes.axvline(limit_dbc, color="tab:red", linewidth=1, label=f"limit {limit_dbc:g} dBc/Hz")
    axes.axvline(total, color="0.3", linestyle="--", linewidth=1, label=f"sum {total:.1f} dBc/Hz")
    axes.set_xlabel("phase noise at 1 MHz offset (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=2, fontsize=8)
    axes.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from bench results.")
    parser.add_argument("--tuning", type=Path, help="tuning table CSV of the vco bench")
    parser.add_argument("--lock", type=Path, help="folder of a loop bench run")
    parser.add_argument("--pn", type=Path, help="sources CSV of a pn bench run")
    parser.add_argument("--run", default="", help="name of the run, printed on each plot")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    if args.tuning:
        out = OUT / "tuning_curves.png"
        tuning_curves(args.tuning, f"VCO tuning, 32 bands, schematic ({args.run})", out)
        print(f"wrote {out}")
    if args.lock:
        out = OUT / "lock_transient.png"
        lock_transient(
            args.lock / "lock_transient.csv",
            args.lock / "vctrl_transient.csv",
            f"settling run, 100 ps phase step, VCO and divider fitted\n({args.run})",
            out,
        )
        print(f"wrote {out}")
    if args.pn:
        out = OUT / "phase_noise_sources.png"
        phase_noise_sources(args.pn, f"VCO phase noise by source, estimate from ISF and .noise\n({args.run})", out)
        print(f"wrote {out}")
    if not (args.tuning or args.lock or args.pn):
        parser.error("name --tuning, --lock, --pn or a mix")
    return 0


if __name__ == "__main__":
    sys.exit(main())
