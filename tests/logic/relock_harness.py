"""Relock of the logic around the edge-by-edge model after standby"""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge, Timer

from hilpll.bench import coldstart, relock
from model_harness import even_period, read_outputs, seconds, start

CTRL, BAND, STATUS = 0, 1, 3
CLEAR_LOST = 0b10
# CTRL: enable and manual band, with auto_recal and standby clear
MANUAL = 0b1001


class Stepper:
    """The model stepped by the logic at every falling reference edge."""

    def __init__(self, dut, drive, feedback, outcome):
        self.dut = dut
        self.drive = drive
        self.feedback = feedback
        self.outcome = outcome

    async def step(self):
        await FallingEdge(self.dut.ref_clk)
        return self.take()

    def take(self):
        outputs = read_outputs(self.dut)
        self.outcome["cycles"] += 1
        self.feedback.add(*self.drive.falling_edge(seconds(), outputs))
        self.dut.vctrl_low.value, self.dut.vctrl_high.value = self.drive.flags(outputs["bias_lp"])
        if outputs["cal_fail"]:
            raise relock.RelockError(f"the logic set cal_fail at {seconds() * 1e6:.3f} us")
        return outputs

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value, dut.reg_wdata.value, dut.reg_wr.value = address, data, 1
        await self.step()
        dut.reg_wr.value = 0


async def relock_run(dut, params, bands, settings, outcome):
    period_fs, params = even_period(params)
    period = outcome["period"] = period_fs * 1e-15
    drive = relock.RelockDrive(params, bands, period, settings["leak_levels"], settings["leak_drawn"],
                               settings["start_delay_s"], settings["wakes"], settings["first_edge_s"])
    feedback = await start(dut, period_fs)
    stepper = Stepper(dut, drive, feedback, outcome)
    try:
        # lock on the band of the lock point, set by hand
        for _ in range(3):
            await stepper.step()
        await stepper.write(BAND, settings["band"])
        await stepper.write(CTRL, MANUAL)
        for _ in range(relock.LOCK_LIMIT_CYCLES):
            if (await stepper.step())["locked"]:
                outcome["lock"] = seconds()
                break
        else:
            return
        print(f"relock: locked at {outcome['lock'] * 1e6:.3f} us on band {settings['band']}, "
              f"VCTRL {drive.vctrl():.4f} V", flush=True)

        for standby in settings["standby_s"]:
            # hold lock, then ask for standby on the pin
            for _ in range(relock.HELD_CYCLES):
                outputs = await stepper.step()
                if not outputs["locked"]:
                    raise relock.RelockError(f"lock dropped at {seconds() * 1e6:.3f} us before standby")
            dut.standby.value = 1
            request = seconds()
            taken = 0
            while drive.loop is not None or read_outputs(dut)["vco_en"]:
                await stepper.step()
                taken += 1
                if taken > 50:
                    raise relock.RelockError(f"still awake {taken} cycles after the standby request")

            # asleep for the rest of the standby time, without stepping the model
            cycles = round(standby / period)
            if cycles - taken < 2:
                raise relock.RelockError(f"a standby of {standby * 1e6:g} us is shorter than the entry")
            await Timer((cycles - taken - 1) * period_fs + period_fs // 4, "fs")
            await FallingEdge(dut.ref_clk)
            stepper.take()

            # wake on the pin and watch the relock
            dut.standby.value = 0
            wake = seconds()
            print(f"relock: {standby * 1e6:g} us of standby, wake requested at {wake * 1e6:.3f} us", flush=True)
            # The logic clears locked at standby entry without a loss, so only lock_lost counts as one.
            lost = None
            relocked = None
            for _ in range(relock.WATCH_CYCLES):
                outputs = await stepper.step()
                if lost is None and outputs["lock_lost"]:
                    lost = seconds() - wake
                if relocked is None and outputs["locked"]:
                    relocked = seconds() - wake
            entry = drive.wakes[-1] if drive.wakes else None
            if entry is None or entry.get("request") is not None:
                raise relock.RelockError(f"the wake after {standby * 1e6:g} us of standby released no dividers")
            entry.update(request=wake, asleep_request=request, lost=lost)
            if lost is not None:
                print(f"relock: the logic raised lock_lost {lost * 1e6:.3f} us after the wake", flush=True)

            # wait for the lock flag before the next standby
            for _ in range(relock.LOCK_LIMIT_CYCLES):
                if relocked is not None:
                    break
                if (await stepper.step())["locked"]:
                    relocked = seconds() - wake
            if relocked is None:
                raise relock.RelockError(f"no lock again within {relock.LOCK_LIMIT_CYCLES} cycles of the watch")
            print(f"relock: the logic set locked again {relocked * 1e6:.3f} us after the wake", flush=True)
            if lost is not None:
                await stepper.write(STATUS, CLEAR_LOST)
    finally:
        outcome["runs"] = drive.finish()
        outcome["wakes"] = drive.wakes


@cocotb.test()
async def relock_after_standby(dut):
    outcome = {"period": None, "lock": None, "cycles": 0, "runs": [], "wakes": [], "error": None}
    try:
        inputs = os.environ[coldstart.INPUTS_ENV]
        params, bands = coldstart.read_inputs(inputs)
        with open(inputs) as stream:
            settings = relock.read_settings(json.load(stream))
        await relock_run(dut, params, bands, settings, outcome)
    except (relock.RelockError, coldstart.ColdStartError, ValueError, RuntimeError, KeyError) as error:
        outcome["error"] = f"{type(error).__name__}: {error}"
        print(f"relock: stopped: {outcome['error']}", flush=True)
    with open(os.environ[coldstart.OUTCOME_ENV], "w") as stream:
        json.dump(outcome, stream)
