"""Model and transistor loop speed"""

import argparse
import os
import sys
import time

import numpy as np

import model
from hilpll import spice
from hilpll.bench import context, loop, vco
from hilpll.bench.stimulus import T_REF

MODEL_SPAN = 20e-6


def children_cpu():
    used = os.times()
    return used.children_user + used.children_system


def rate(span, cpu):
    """Simulated microseconds per CPU second; a run that took no CPU time can't be rated."""
    if not (span > 0 and cpu > 0):
        raise ValueError(f"{span:g} s simulated in {cpu:g} CPU s can't be rated")
    return span * 1e6 / cpu


def model_run(params, table, span=MODEL_SPAN):
    """CPU seconds of the edge-by-edge model over SPAN, started in lock, and its feedback edges."""
    reference = loop.FIRST_EDGE + T_REF * np.arange(int(span / T_REF) + 2)
    started = time.process_time()
    edges = model.EdgeLoop(params, table, reference, start=0.0)
    edges.advance_to(span)
    return time.process_time() - started, edges.feedback_times()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Speed of the loop model and of the whole transistor loop.")
    known, rest = parser.parse_known_args(argv)
    ctx = context.make("speed", rest)
    print(f"speed at {ctx.corner.name}", flush=True)

    # blocks at the corner, as the loop bench measures them
    lock = vco.lock_point(ctx.header, ctx.netlist, ctx.folder / "vco", vco.ratio_guess(ctx.corner))
    band, vctrl = int(lock["band"]), float(lock["vctrl"])
    state = loop.bias_state(ctx)
    fitted = loop.filter_fit(ctx)
    capacitors = loop.charge_capacitors(fitted, lock)
    params = loop.model_parameters(ctx, lock, fitted)

    # model over 20 us
    _, _, curve = loop.fitted_curve(lock, vctrl, float(lock["f_hz"]))
    table = model.TuningTable(*curve)
    print(f"model: {MODEL_SPAN * 1e6:.0f} us in lock", flush=True)
    model_cpu, _ = model_run(params, table)

    # whole transistor run of the loop bench, with its operating point and tank runs
    before = children_cpu()
    check = loop.transistor_check(ctx, band, vctrl, state, capacitors)
    transistor_cpu = children_cpu() - before
    span = float(check["fb"][-1])

    figures = {
        "model_us_per_cpu_s": rate(MODEL_SPAN, model_cpu),
        "model_cpu_s": model_cpu,
        "transistor_us_per_cpu_s": rate(span, transistor_cpu),
        "transistor_span_ns": span * 1e9,
        "transistor_cpu_s": transistor_cpu,
    }
    print(
        "the transistor figure counts the whole run up to its last feedback edge, its start-up and "
        "armed wait included, and the CPU time of every ngspice run it made",
        flush=True,
    )
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"speed bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
