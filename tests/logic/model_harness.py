"""Cold start of the logic around the edge-by-edge model"""

import collections
import json
import os
from dataclasses import replace

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, Timer
from cocotb.utils import get_sim_time

from hilpll.bench import coldstart

INPUTS = ("standby", "reg_wr", "reg_addr", "reg_wdata", "vctrl_low", "vctrl_high", "fb_count")
OUTPUTS = ("vco_en", "div_en", "div_rst_n", "cp_en", "vctrl_preset", "bias_lp", "band", "locked", "lock_lost",
           "cal_fail")


def seconds():
    return get_sim_time("fs") * 1e-15


class Feedback:
    """fb_count toggled at the model's feedback edges, and pulled low by the dividers' reset."""

    def __init__(self, signal):
        self.signal = signal
        self.pending = collections.deque()
        self.ready = Event()
        self.level = 0

    def add(self, edges, low_at):
        for edge in edges:
            self.pending.append((round(edge * 1e15), None))
        if low_at is not None:
            self.pending.append((round(low_at * 1e15), 0))
        self.ready.set()

    async def run(self):
        self.signal.value = 0
        while True:
            if not self.pending:
                self.ready.clear()
                await self.ready.wait()
                continue
            at, level = self.pending.popleft()
            delay = at - round(get_sim_time("fs"))
            if delay < 0:
                raise coldstart.ColdStartError(f"a feedback edge at {at} fs was due before now")
            if delay:
                await Timer(delay, "fs")
            self.level = self.level ^ 1 if level is None else level
            self.signal.value = self.level


def read_outputs(dut):
    found = {}
    for name in OUTPUTS:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            raise coldstart.ColdStartError(f"{name} is unknown at {seconds() * 1e6:.3f} us")
        found[name] = int(value)
    return found


def even_period(params):
    """The reference period in fs, even because Clock needs it, and the parameters at that period."""
    period_fs = 2 * round(0.5e15 / params.f_ref)
    return period_fs, replace(params, f_ref=1e15 / period_fs)


async def start(dut, period_fs):
    """Hold reset with the reference running, then release it; the feedback edges' driver."""
    dut.rst_n.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    Clock(dut.ref_clk, period_fs, unit="fs").start()
    feedback = Feedback(dut.fb_count)
    cocotb.start_soon(feedback.run())
    for _ in range(coldstart.RESET_CYCLES):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    return feedback


async def cold_start_run(dut, params, bands, outcome):
    period_fs, params = even_period(params)
    outcome["period"] = period_fs * 1e-15
    drive = coldstart.ModelDrive(params, bands, outcome["period"])
    feedback = await start(dut, period_fs)
    release = outcome["release"] = seconds()
    print(f"cold start: reset released at {release * 1e6:.3f} us", flush=True)

    # step the model at every falling reference edge
    held = 0
    for cycle in range(coldstart.LIMIT_CYCLES + coldstart.HOLD_CYCLES):
        await FallingEdge(dut.ref_clk)
        now = seconds()
        outputs = read_outputs(dut)
        outcome["cycles"] = cycle + 1
        outcome["band"] = outputs["band"]
        if not outcome["bands"] or outcome["bands"][-1] != outputs["band"]:
            outcome["bands"].append(outputs["band"])
        feedback.add(*drive.falling_edge(now, outputs))
        dut.vctrl_low.value, dut.vctrl_high.value = drive.flags(outputs["bias_lp"])
        outcome["vctrl"] = drive.vctrl()

        if outputs["cal_fail"]:
            outcome["cal_fail"] = True
            outcome["fail_reason"] = int(dut.dut.fail_reason.value)
            break
        if outcome["lock"] is None and outputs["locked"]:
            outcome["lock"] = now
            print(f"cold start: locked at {now * 1e6:.3f} us on band {outputs['band']}", flush=True)
        if outcome["lock"] is not None:
            if not outputs["locked"] or outputs["lock_lost"]:
                outcome["lost"] = now - release
                break
            held += 1
            if held >= coldstart.HOLD_CYCLES:
                break
        elif cycle >= coldstart.LIMIT_CYCLES:
            break
    outcome["runs"] = drive.finish()


@cocotb.test()
async def cold_start(dut):
    outcome = {"period": None, "release": None, "lock": None, "lost": None, "cal_fail": False,
               "fail_reason": 0, "bands": [], "band": None, "vctrl": None, "cycles": 0, "runs": [], "error": None}
    try:
        params, bands = coldstart.read_inputs(os.environ[coldstart.INPUTS_ENV])
        await cold_start_run(dut, params, bands, outcome)
    except (coldstart.ColdStartError, ValueError, RuntimeError, KeyError) as error:
        outcome["error"] = f"{type(error).__name__}: {error}"
        print(f"cold start: stopped: {outcome['error']}", flush=True)
    with open(os.environ[coldstart.OUTCOME_ENV], "w") as stream:
        json.dump(outcome, stream)
