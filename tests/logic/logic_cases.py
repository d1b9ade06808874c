"""Self-checking cases of the logic around the plant."""

import functools
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import arming
import plant as plant_model

CASE_NAMES = []

# register map
CTRL, BAND, TRIM, STATUS, COUNT_LOW, COUNT_HIGH = range(6)
ENABLE, STANDBY, AUTO_RECAL, MANUAL_BAND = 1, 2, 4, 8
NO_BAND, NO_LOCK = 1, 2

# sequencer states
STATES = ("OFF", "BIAS_WAIT", "VCO_START", "SEARCH", "END_CHECK", "ARM", "ACQUIRE", "RESTART", "LOCKED",
          "FAILED")

COLD_START_US = 60
WINDOW_US = 256 * 16e-3
STANDBY_US = 5
BLANK_US = 188 * 16e-3
RELEASE_LEAD_US = 0.2
# wake: the pump's enable and the dividers' release after vco_en rises
WAKE_PUMP_NS = 304
WAKE_RELEASE_NS = 432
TARGET_COUNT = 256
START_BAND = 16
CORNERS = ("tt", "ss_hot", "ff_cold")
LOCK_WINDOW_V = (0.6, 1.2)


def case(function):
    """Register a case and report it as one pass or fail line."""
    name = function.__name__
    CASE_NAMES.append(name)

    @functools.wraps(function)
    async def run(dut):
        bench = Bench(dut)
        try:
            await function(bench)
            bench.check_armings()
            bench.check_search()
        except Exception as error:
            bench.fail(f"{type(error).__name__}: {error}")
        if bench.misses:
            print(f"case {name}: fail: {'; '.join(bench.misses)}", flush=True)
            raise AssertionError("; ".join(bench.misses))
        print(f"case {name}: pass", flush=True)

    return cocotb.test()(run)


def now_us():
    return get_sim_time("fs") * 1e-9


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.misses = []
        self.plant = None
        self.clock = None
        self.reference_running = True
        self.feedback = None
        self.edges = []
        self.arming_most_ns = arming.ARM_NS + arming.LOGIC_CYCLE_NS
        self.feedback_anchor = None
        self.windows = []
        self.enabled_at = None

    # checks

    def fail(self, text):
        self.misses.append(text)

    def expect(self, condition, text):
        if not condition:
            self.fail(text)
        return condition

    def level(self, name):
        """Value of an output, or None while any bit is x or z."""
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    def state(self):
        value = self.dut.dut.sequence_control.state.value
        return STATES[int(value)] if value.is_resolvable else "unknown"

    def armings(self):
        return arming.armings(self.edges)

    def check_armings(self):
        """Every rise of cp_en must come with the PFD and dividers held in reset."""
        if not self.edges:
            return
        found = self.armings()
        for text in arming.faults(found, most_ns=self.arming_most_ns):
            self.fail(text)

    def check_search(self):
        """Every search window must keep its trial bit on a count of 256 or more, else clear it."""
        for band, bit, count, after in self.windows:
            kept = after >> bit & 1
            if kept != (count >= TARGET_COUNT):
                self.fail(f"search window on band {band} counted {count} and "
                          f"{'kept' if kept else 'cleared'} bit {bit}")

    def expect_armings(self, count, what):
        """Print the armings and expect COUNT of them."""
        found = self.armings()
        for each in found:
            if each.lead_ns is not None:
                after = f"div_rst_n released {each.lead_ns:.1f} ns later"
            elif each.off_ns is not None:
                after = f"pump off {each.off_ns:.1f} ns later with div_rst_n still low"
            else:
                after = "div_rst_n never released"
            print(f"  cp_en rose at {each.time_ns * 1e-3:.3f} us with div_rst_n low {each.reset_low_ns:.1f} ns, "
                  f"{after}", flush=True)
        self.expect(len(found) == count, f"{len(found)} pump armings in {what}, {count} expected")
        return found

    # set-up

    async def start(self, table="tt", ppm=0.0, offset_hz=0.0, jitter=0.0, seed=1, reset_us=0.2):
        """Reset the logic and run the reference and the plant, the VCO OFFSET_HZ off its table."""
        if isinstance(table, str):
            table = plant_model.corner_table(table)
        self.plant = plant_model.Plant(table, ppm=ppm, jitter=jitter, seed=seed)
        self.plant.offset_hz = offset_hz
        dut = self.dut
        dut.rst_n.value = 0
        dut.standby.value = 0
        dut.reg_wr.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.fb_count.value = 0
        dut.vctrl_low.value = 0
        dut.vctrl_high.value = 0
        self.start_reference()
        self.plant.time = get_sim_time("fs") * 1e-15
        self.feedback = cocotb.start_soon(self.run_plant())
        await Timer(reset_us, "us")
        for name in arming.SIGNALS:
            cocotb.start_soon(self.record_edges(name))
        cocotb.start_soon(self.track_enable())
        cocotb.start_soon(self.check_releases())
        cocotb.start_soon(self.watch_search())
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1

        # writes are taken only after the register file's reset release
        for _ in range(3):
            await FallingEdge(dut.ref_clk)

    def start_reference(self):
        # Clock needs an even period
        period_fs = 2 * round(0.5e15 / self.plant.reference_hz)
        self.plant.reference_hz = 1e15 / period_fs
        self.clock = Clock(self.dut.ref_clk, period_fs, unit="fs")
        self.clock.start()
        self.reference_running = True

    def stop_reference(self):
        self.clock.stop()
        self.reference_running = False

    def controls(self):
        # an unknown enable counts as off
        high = {name: self.level(name) == 1
                for name in ("vco_en", "div_en", "div_rst_n", "cp_en", "vctrl_preset", "bias_lp")}
        return plant_model.Controls(**high, reference_running=self.reference_running)

    async def record_edges(self, name):
        """Log the level of NAME now and at every change, in ns."""
        signal = getattr(self.dut, name)
        while True:
            self.edges.append((get_sim_time("fs") * 1e-6, name, self.level(name)))
            await signal.value_change

    async def track_enable(self):
        while True:
            self.enabled_at = (self.enabled_at or now_us()) if self.level("div_en") == 1 else None
            await self.dut.div_en.value_change

    async def check_releases(self):
        """The release retimer runs only while div_en is high, so every release must come well after it."""
        while True:
            await RisingEdge(self.dut.div_rst_n)
            if self.enabled_at is None:
                self.fail(f"div_rst_n rose at {now_us():.3f} us with div_en low")
            elif now_us() - self.enabled_at < RELEASE_LEAD_US:
                self.fail(f"div_rst_n rose at {now_us():.3f} us, {(now_us() - self.enabled_at) * 1e3:.0f} ns "
                          f"after div_en, {RELEASE_LEAD_US * 1e3:.0f} ns or more expected")

    async def watch_search(self):
        """Log each search window's band, trial bit, count and the band that follows it."""
        control = self.dut.dut.sequence_control
        while True:
            await RisingEdge(control.window_done)
            await ReadOnly()
            taken = (self.state() == "SEARCH" and self.resolved(control.enable) == 1
                     and self.resolved(control.manual_band) == 0 and self.resolved(control.freeze) == 0
                     and self.resolved(control.wake) == 0)
            before = [self.resolved(control.band), self.resolved(control.sar_bit), self.resolved(control.count)]
            await FallingEdge(control.window_done)
            await ReadOnly()
            after = self.resolved(control.band)
            if taken and None not in before and after is not None:
                self.windows.append((*before, after))

    @staticmethod
    def resolved(signal):
        value = signal.value
        return int(value) if value.is_resolvable else None

    async def run_plant(self):
        """Move the plant along and drive fb_count, vctrl_low and vctrl_high."""
        dut, plant = self.dut, self.plant
        level = 0
        ideal = None
        flags = (False, False)
        while True:
            time = get_sim_time("fs") * 1e-15
            controls = self.controls()
            band_value = dut.band.value
            band = int(band_value) if band_value.is_resolvable else 16
            plant.advance(time, band, controls)

            # drive the monitor
            new_flags = plant.flags(controls)
            if new_flags != flags:
                dut.vctrl_low.value, dut.vctrl_high.value = int(new_flags[0]), int(new_flags[1])
                flags = new_flags

            # step to the next feedback edge, or poll while the divider is held
            if plant.feedback_running(controls):
                half = plant.half_period(band)
                ideal = (time if ideal is None else ideal) + half
                if self.feedback_anchor is not None and self.counter_idle():
                    ideal = self.anchored_edge(time, half, rising=not level)
                    self.feedback_anchor = None
                edge = max(ideal + plant.edge_offset(half), time + 1e-12)
                await Timer(round((edge - time) * 1e15), "fs")
                level ^= 1
                dut.fb_count.value = level
            else:
                ideal = None
                if level:
                    level = 0
                    dut.fb_count.value = 0
                await Timer(32, "ns")

    def counter_idle(self):
        top = self.dut.dut
        return int(top.count_enable.value) == 0 and int(top.counter_running.value) == 0

    def anchored_edge(self, time, half, rising):
        """First feedback edge after TIME on the anchor's grid, rising edges on the anchor."""
        steps = math.floor((time - self.feedback_anchor) / half) + 1
        if steps % 2 != (0 if rising else 1):
            steps += 1
        return self.feedback_anchor + steps * half

    async def align_feedback(self, limit_us=10):
        """Move the feedback's rising edges onto clk_logic's between two count windows."""
        await RisingEdge(self.dut.clk_logic)
        self.feedback_anchor = get_sim_time("fs") * 1e-15
        taken = await self.wait_until(lambda: self.feedback_anchor is None, limit_us, step_ns=20)
        return self.expect(taken is not None, f"feedback not aligned within {limit_us} us")

    # register bus on the reference clock

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_wr.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_wr.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, "ns")
        value = self.dut.reg_rdata.value
        return int(value) if value.is_resolvable else None

    async def status(self):
        value = await self.read(STATUS)
        if value is None:
            return None
        return {
            "locked": value & 1, "lock_lost": value >> 1 & 1, "cal_done": value >> 2 & 1,
            "cal_fail": value >> 3 & 1, "reason": value >> 4 & 3,
        }

    async def count(self):
        low, high = await self.read(COUNT_LOW), await self.read(COUNT_HIGH)
        return None if low is None or high is None else high << 8 | low

    # waits

    async def wait_until(self, predicate, limit_us, step_ns=100):
        """Poll PREDICATE until it holds; return the time it took in us, or None."""
        started = now_us()
        while now_us() - started <= limit_us:
            if predicate():
                return now_us() - started
            await Timer(step_ns, "ns")
        return None

    async def wait_state(self, name, limit_us, step_ns=20):
        return await self.wait_until(lambda: self.state() == name, limit_us, step_ns=step_ns)

    async def lock(self, limit_us=COLD_START_US, what="cold start"):
        taken = await self.wait_until(lambda: self.level("locked") == 1, limit_us)
        self.expect(taken is not None, f"no lock within {limit_us} us of {what}")
        return taken

    async def hold_lock(self, windows, what):
        """Lock must hold without lock_lost for WINDOWS count windows."""
        lost = await self.wait_until(
            lambda: self.level("locked") != 1 or self.level("lock_lost") != 0, windows * WINDOW_US
        )
        if lost is not None:
            self.fail(f"lock dropped {lost:.2f} us into {what}")

    async def standby_pin(self, level):
        await FallingEdge(self.dut.ref_clk)
        self.dut.standby.value = level

    def check_asleep(self, band, trim):
        expected = {"vco_en": 0, "div_en": 0, "div_rst_n": 0, "cp_en": 0, "vctrl_preset": 0, "bias_lp": 1,
                    "locked": 0}
        for name, value in expected.items():
            self.expect(self.level(name) == value, f"{name} = {self.level(name)} in standby")
        self.expect(self.level("band") == band, f"band moved to {self.level('band')} in standby")
        self.expect(self.level("trim") == trim, f"trim moved to {self.level('trim')} in standby")

    # gated clocks

    def clocks(self):
        """Free-running and gated clocks of the logic, by name."""
        top = self.dut.dut
        return {"ref_clk": self.dut.ref_clk, "clk_logic": self.dut.clk_logic,
                "ref_gated": top.ref_gated, "logic_gated": top.logic_gated}

    async def count_edges(self, time_us):
        """Rising edges of every clock in the next TIME_US."""
        counts = dict.fromkeys(self.clocks(), 0)

        async def count(name, signal):
            while True:
                await RisingEdge(signal)
                counts[name] += 1

        tasks = [cocotb.start_soon(count(name, signal)) for name, signal in self.clocks().items()]
        await Timer(time_us, "us")
        for task in tasks:
            task.cancel()
        return counts

    async def expect_clocks_stopped(self, time_us=1.0):
        counts = await self.count_edges(time_us)
        print(f"  clock edges in {time_us} us of standby: {counts}", flush=True)
        self.expect(counts["ref_gated"] == 0 and counts["logic_gated"] == 0,
                    f"gated clocks ran in standby ({counts['ref_gated']} and {counts['logic_gated']} edges)")
        self.expect(counts["ref_clk"] > 0 and counts["clk_logic"] > 0,
                    "the free-running clocks stopped in standby")
        return counts

    def record_pulses(self):
        """Start logging the high and low times of the gated clocks; return the log."""
        pulses = {name: [] for name in ("ref_gated", "logic_gated")}

        async def record(name, signal):
            last = None
            while True:
                await signal.value_change
                time = get_sim_time("fs")
                level = self.resolved(signal)
                if last is not None:
                    pulses[name].append((1 - level if level is not None else None, time - last, time))
                last = time

        for name in pulses:
            cocotb.start_soon(record(name, self.clocks()[name]))
        return pulses

    def check_pulses(self, pulses):
        """Every high and low time of a gated clock must be at least its source's half period."""
        half_fs = {"ref_gated": 0.5e15 / self.plant.reference_hz, "logic_gated": 1e15 / self.plant.reference_hz}
        for name, log in pulses.items():
            short = [(level, width, time) for level, width, time in log if width < 0.999 * half_fs[name]]
            self.expect(bool(log), f"{name} never moved")
            for level, width, time in short[:3]:
                self.fail(f"{name} {'high' if level else 'low'} for {width * 1e-6:.3f} ns "
                          f"at {time * 1e-9:.3f} us, a runt pulse")


# lock at each corner and over the reference range

def expect_lock_point(bench, what):
    """The band must be the nearest one, or VCTRL at lock inside the lock window."""
    best = bench.plant.best_band()
    band = bench.level("band")
    vctrl = bench.plant.vctrl
    print(f"  {what}: band {band}, nearest band {best}, VCTRL {vctrl:.3f} V", flush=True)
    bench.expect(band == best or LOCK_WINDOW_V[0] <= vctrl <= LOCK_WINDOW_V[1],
                 f"band {band} is not the nearest ({best}) and VCTRL {vctrl:.3f} V is outside "
                 f"{LOCK_WINDOW_V[0]} to {LOCK_WINDOW_V[1]} V after {what}")
    return band


async def cold_start_lock(bench, table, ppm=0.0, jitter=0.0):
    await bench.start(table, ppm=ppm, jitter=jitter)
    taken = await bench.lock()
    if taken is not None:
        print(f"  locked in {taken:.1f} us", flush=True)
        expect_lock_point(bench, "cold start")
        bench.expect(bench.level("cal_fail") == 0, "cal_fail with lock")
        bench.expect_armings(1, "a cold start")
        await bench.hold_lock(3, "lock")
        count = await bench.count()
        bench.expect(count is not None and abs(count - 256) <= 1, f"COUNT reads {count} in lock")


@case
async def lock_tt(bench):
    await cold_start_lock(bench, "tt")


@case
async def lock_ss_hot(bench):
    await cold_start_lock(bench, "ss_hot")


@case
async def lock_ff_cold(bench):
    await cold_start_lock(bench, "ff_cold")


@case
async def lock_3g92_ss_hot(bench):
    await cold_start_lock(bench, "ss_hot", ppm=-20000)


@case
async def lock_4g08_ff_cold(bench):
    await cold_start_lock(bench, "ff_cold", ppm=20000)


# ties: the first trial band counts exactly 256 with the VCO a fraction of a count fast or slow

async def tie(bench, corner, excess):
    model = plant_model.Plant(plant_model.corner_table(corner))
    first_hz = model.frequency(START_BAND, plant_model.VCM)
    reference_hz = first_hz * 8 / (TARGET_COUNT + excess)
    ppm = (reference_hz / plant_model.REFERENCE_HZ - 1) * 1e6
    await bench.start(corner, ppm=ppm)
    taken = await bench.lock()
    if not bench.windows:
        bench.fail("no search window")
        return
    band, bit, count, after = bench.windows[0]
    print(f"  first window on band {band} counted {count} at {ppm:.0f} ppm, next band {after}", flush=True)
    if bench.expect(count == TARGET_COUNT, f"first window counted {count}, the tie needs {TARGET_COUNT}"):
        bench.expect(after >> bit & 1, f"the tie cleared bit {bit}, a count of {TARGET_COUNT} keeps it")
    if taken is not None:
        best = bench.plant.best_band()
        bench.expect(bench.level("band") == best, f"band {bench.level('band')} after a tie, nearest {best}")
        bench.expect_armings(1, "a cold start")


@case
async def tie_fast(bench):
    await tie(bench, "tt", 0.02)


@case
async def tie_slow(bench):
    await tie(bench, "tt", -0.02)


@case
async def synchroniser_error(bench):
    """fb_count edges moved by up to 45 % of a half period read one count either way."""
    await bench.start("tt", jitter=0.45, seed=7)
    if await bench.lock() is None:
        return

    # A locked loop holds the feedback edges on the reference edges, but the plant's lock phase
    # follows from its settling, so the case puts the edges where the synchronisers sample.
    if not await bench.align_feedback():
        return

    # each window moves the count with odds of one half, so read a dozen
    counts = set()
    for _ in range(12):
        await Timer(WINDOW_US, "us")
        counts.add(await bench.count())
        bench.expect(bench.level("lock_lost") == 0 and bench.level("locked") == 1,
                     "lock lost under synchroniser error")
    print(f"  counts in lock: {sorted(counts)}", flush=True)
    bench.expect(len(counts) >= 2, f"the jitter never moved the count ({sorted(counts)})")
    bench.expect(all(c is not None and abs(c - 256) <= 1 for c in counts), f"counts {sorted(counts)}")


# calibration failures

def parametrised(name, function, *args, **keywords):
    """Register FUNCTION(bench, *ARGS, **KEYWORDS) as a case called NAME."""
    async def run(bench):
        await function(bench, *args, **keywords)
    run.__name__ = run.__qualname__ = name
    return case(run)


async def expect_failure(bench, reason, limit_us=COLD_START_US + 40):
    taken = await bench.wait_until(lambda: bench.level("cal_fail") == 1, limit_us)
    if not bench.expect(taken is not None, f"no cal_fail within {limit_us} us"):
        return
    status = await bench.status()
    print(f"  cal_fail after {taken:.1f} us, band {bench.level('band')}, STATUS {status}", flush=True)
    bench.expect(status["reason"] == reason, f"reason {status['reason']}, {reason} expected")
    bench.expect(bench.level("locked") == 0, "locked with cal_fail")


async def no_band_in_search(bench, corner, end):
    """The VCO 700 MHz off its table: the search ends on END and reports no band."""
    await bench.start(corner, offset_hz=-700e6 if end == 0 else 700e6)
    await expect_failure(bench, NO_BAND)
    bench.expect(bench.level("band") == end, f"band {bench.level('band')} at no band, {end} expected")


no_band_above_band_0 = parametrised("no_band_above_band_0", no_band_in_search, "tt", 0)
no_band_below_band_31 = parametrised("no_band_below_band_31", no_band_in_search, "tt", 31)
no_band_above_band_0_ss_hot = parametrised("no_band_above_band_0_ss_hot", no_band_in_search, "ss_hot", 0)
no_band_below_band_31_ss_hot = parametrised("no_band_below_band_31_ss_hot", no_band_in_search, "ss_hot", 31)
no_band_above_band_0_ff_cold = parametrised("no_band_above_band_0_ff_cold", no_band_in_search, "ff_cold", 0)
no_band_below_band_31_ff_cold = parametrised("no_band_below_band_31_ff_cold", no_band_in_search, "ff_cold", 31)


async def no_band_in_acquire(bench, corner, end):
    """The search ends on END a fraction of a count off, then the VCO drifts 100 MHz past it.

    VCTRL rails toward the missing band, so acquire reports no band without a step.
    """
    model = plant_model.Plant(plant_model.corner_table(corner))
    side = 1 if end == 31 else -1
    offset = model.target_hz + side * 8e6 - model.frequency(end, plant_model.VCM)
    await bench.start(corner, offset_hz=offset)
    if await bench.wait_state("ACQUIRE", COLD_START_US + 10) is None:
        bench.fail(f"never reached ACQUIRE (band {bench.level('band')}, state {bench.state()})")
        return
    bench.expect(bench.level("band") == end, f"search ended on band {bench.level('band')}, {end} expected")
    bench.plant.drift(side * 50e12, get_sim_time("fs") * 1e-15 + 2e-6)
    bands = [bench.level("band")]

    def track():
        if bench.level("band") != bands[-1]:
            bands.append(bench.level("band"))
        return bench.level("cal_fail") == 1 or bench.level("locked") == 1

    await bench.wait_until(track, 20, step_ns=50)
    print(f"  bands in acquire: {bands}, VCTRL {bench.plant.vctrl:.3f} V", flush=True)
    bench.expect(bands == [end], f"band steps {bands} at the end of the range")
    await expect_failure(bench, NO_BAND, limit_us=1)


for _corner in CORNERS:
    for _end in (0, 31):
        _name = f"no_band_in_acquire_at_{_end}_{_corner}"
        globals()[_name] = parametrised(_name, no_band_in_acquire, _corner, _end)


async def railed_in_acquire(bench, corner="tt", high=True):
    """Cold start, then VCTRL held at one rail from acquire on; False if acquire never comes."""
    await bench.start(corner)
    if await bench.wait_state("ACQUIRE", COLD_START_US) is None:
        bench.fail("never reached ACQUIRE")
        return False
    if high:
        bench.plant.railed_high = True
    else:
        bench.plant.railed_low = True
    return True


async def no_lock(bench, corner, high):
    """VCTRL held at a rail with the count on target: two steps away from it, then no lock.

    The frequency falls as VCTRL rises, so VCTRL at the top steps the code up.
    """
    if not await railed_in_acquire(bench, corner, high):
        return
    first = bench.level("band")
    bands = [first]

    def track():
        band = bench.level("band")
        if band != bands[-1]:
            bands.append(band)
        return bench.level("cal_fail") == 1 or bench.level("locked") == 1

    await bench.wait_until(track, 20, step_ns=50)
    print(f"  bands in acquire: {bands}", flush=True)
    step = 1 if high else -1
    bench.expect(bench.level("locked") == 0, "locked with VCTRL railed")
    bench.expect(bands == [first, first + step, first + 2 * step],
                 f"band steps {bands}, two steps {'up' if high else 'down'} expected")
    await expect_failure(bench, NO_LOCK, limit_us=1)
    bench.expect_armings(3, "a cold start and two restarts")


no_lock_railed = parametrised("no_lock_railed", no_lock, "tt", True)
no_lock_railed_low = parametrised("no_lock_railed_low", no_lock, "tt", False)
no_lock_railed_ss_hot = parametrised("no_lock_railed_ss_hot", no_lock, "ss_hot", True)
no_lock_railed_low_ss_hot = parametrised("no_lock_railed_low_ss_hot", no_lock, "ss_hot", False)
no_lock_railed_ff_cold = parametrised("no_lock_railed_ff_cold", no_lock, "ff_cold", True)
no_lock_railed_low_ff_cold = parametrised("no_lock_railed_low_ff_cold", no_lock, "ff_cold", False)


@case
async def restart_arms_pump(bench):
    """VCTRL railed in acquire: the restart goes through ARM with the preset held, then locks."""
    if not await railed_in_acquire(bench):
        return
    if await bench.wait_state("RESTART", 5, step_ns=4) is None:
        bench.fail("no restart with VCTRL railed")
        return
    bench.plant.railed_high = False

    # follow the states to acquire and sample the preset in the arming
    states = ["RESTART"]
    presets = set()

    def track():
        state = bench.state()
        if state != states[-1]:
            states.append(state)
        if state == "ARM":
            presets.add(bench.level("vctrl_preset"))
        return state == "ACQUIRE"

    await bench.wait_until(track, 1, step_ns=4)
    print(f"  states after the band step: {' '.join(states)}", flush=True)
    bench.expect(states == ["RESTART", "ARM", "ACQUIRE"], f"states {states} after the band step")
    bench.expect(presets == {1}, f"vctrl_preset {sorted(presets, key=str)} in the arming, 1 expected")
    await bench.lock(COLD_START_US, "the restart")
    found = bench.expect_armings(2, "a cold start and a restart")
    if found:
        bench.expect(round(found[-1].reset_low_ns) >= arming.LOGIC_CYCLE_NS,
                     "the restart's arming did not reset the dividers a clk_logic cycle ahead")


# standby in every sequencer state

async def standby_in(bench, state):
    offset = 700e6 if state in ("END_CHECK", "FAILED") else 0.0
    await bench.start("tt", offset_hz=offset)
    if state == "RESTART":
        if await bench.wait_state("ACQUIRE", COLD_START_US) is None:
            bench.fail("never reached ACQUIRE")
            return
        bench.plant.railed_high = True
    if state == "OFF":
        await bench.write(CTRL, 0)

    # Poll the nine-cycle arming finely. After a wake in it the pump leads the release by more than
    # 128 ns, because the sequencer finishes its count only once the dividers may run.
    if state == "ARM":
        bench.arming_most_ns = math.inf
    step_ns = 4 if state == "ARM" else 20
    reached = await bench.wait_state(state, COLD_START_US + 20, step_ns=step_ns)
    if not bench.expect(reached is not None, f"never reached {state}"):
        return
    if state == "SEARCH":
        # move on to the third trial band
        await Timer(2.2 * WINDOW_US, "us")
    bench.plant.railed_high = False
    status = await bench.status()
    band, trim = bench.level("band"), bench.level("trim")

    # enter standby by the pin and hold it
    await bench.standby_pin(1)
    await Timer(0.5, "us")
    bench.check_asleep(band, trim)
    frozen = bench.state()
    bench.expect(frozen == state, f"standby froze the sequencer in {frozen}, not {state}")
    await bench.expect_clocks_stopped()
    await Timer(STANDBY_US - 1, "us")
    bench.expect(bench.state() == frozen, f"sequencer moved from {frozen} to {bench.state()} in standby")
    await bench.standby_pin(0)
    await Timer(1, "us")
    after = await bench.status()
    print(f"  {state}: band {band}, STATUS {status} before, {after} 1 us after wake, in {bench.state()}",
          flush=True)

    if state in ("VCO_START", "SEARCH", "END_CHECK"):
        bench.expect(after["cal_done"] == 0 and bench.state() in ("VCO_START", "SEARCH"),
                     f"search not restarted ({bench.state()})")
    if state in ("ARM", "ACQUIRE", "RESTART", "LOCKED"):
        bench.expect(bench.state() in ("ARM", "ACQUIRE", "RESTART", "LOCKED"),
                     f"calibrated loop searched again ({bench.state()})")
    if state == "LOCKED":
        bench.expect(after["locked"] == 0 and after["lock_lost"] == 0,
                     f"STATUS {after} inside the wake's blanking, locked and lock_lost low expected")
    if state in ("OFF", "FAILED"):
        bench.expect(bench.state() == state, f"left {state} on wake")
        return
    if state in ("END_CHECK",):
        await expect_failure(bench, NO_BAND)
        return
    await bench.lock(COLD_START_US, "wake")
    if state == "ARM":
        found = bench.expect_armings(2, "an arming cut by standby and its wake")
        if len(found) == 2:
            bench.expect(found[0].off_ns is not None, "the pump stayed on in standby")


def standby_case(state):
    async def run(bench):
        await standby_in(bench, state)
    run.__name__ = run.__qualname__ = f"standby_in_{state.lower()}"
    return case(run)


standby_in_off = standby_case("OFF")
standby_in_bias_wait = standby_case("BIAS_WAIT")
standby_in_vco_start = standby_case("VCO_START")
standby_in_search = standby_case("SEARCH")
standby_in_end_check = standby_case("END_CHECK")
standby_in_arm = standby_case("ARM")
standby_in_acquire = standby_case("ACQUIRE")
standby_in_restart = standby_case("RESTART")
standby_in_locked = standby_case("LOCKED")
standby_in_failed = standby_case("FAILED")


@case
async def standby_by_register(bench):
    """Standby entered and left by CTRL writes alone; the gated clocks stop between, codes held."""
    await bench.start("tt")
    await bench.write(TRIM, 5)
    if await bench.lock() is None:
        return
    dut = bench.dut
    band = bench.level("band")
    await bench.write(CTRL, ENABLE | STANDBY)
    await Timer(0.5, "us")
    bench.check_asleep(band, 5)
    await bench.expect_clocks_stopped()
    edges = []

    async def mark(signal, name):
        await RisingEdge(signal)
        edges.append((name, get_sim_time("fs")))

    cocotb.start_soon(mark(dut.vco_en, "vco_en"))
    cocotb.start_soon(mark(dut.cp_en, "cp_en"))
    cocotb.start_soon(mark(dut.div_rst_n, "div_rst_n"))
    await Timer(STANDBY_US - 1, "us")
    bench.check_asleep(band, 5)
    await bench.write(CTRL, ENABLE)
    await Timer(1, "us")
    times = dict(edges)
    if bench.expect(len(times) == 3, f"wake raised only {sorted(times)}"):
        lead = (times["div_rst_n"] - times["cp_en"]) * 1e-6
        pump, release = ((times[name] - times["vco_en"]) * 1e-6 for name in ("cp_en", "div_rst_n"))
        print(f"  cp_en rose {pump:.2f} ns and div_rst_n {release:.2f} ns after vco_en, {lead:.2f} ns apart",
              flush=True)
        bench.expect(abs(lead - arming.ARM_NS) < arming.LOGIC_CYCLE_NS,
                     f"cp_en led div_rst_n by {lead:.2f} ns on wake, {arming.ARM_NS:.0f} expected")
        bench.expect(abs(pump - WAKE_PUMP_NS) < arming.REFERENCE_NS / 2,
                     f"cp_en rose {pump:.2f} ns after vco_en on wake, {WAKE_PUMP_NS} expected")
        bench.expect(abs(release - WAKE_RELEASE_NS) < arming.REFERENCE_NS,
                     f"div_rst_n rose {release:.2f} ns after vco_en on wake, {WAKE_RELEASE_NS} expected")
    bench.expect_armings(2, "a cold start and a wake")
    bench.expect(bench.level("locked") == 0, "locked 1 us after a wake by register, inside the blanking")
    if await bench.lock(BLANK_US + 2 * WINDOW_US, "wake by register") is None:
        return
    await bench.hold_lock(3, "wake by register")
    bench.expect(bench.level("band") == band, "band moved through standby")
    bench.expect(bench.level("trim") == 5, f"trim {bench.level('trim')} after standby, 5 written")
    bench.expect(await bench.read(CTRL) == ENABLE, f"CTRL reads {await bench.read(CTRL)} after wake")


@case
async def standby_drops_lock(bench):
    """locked falls at standby entry with no loss or search and rises on the first good window after the blanking."""
    await bench.start("tt")
    if await bench.lock() is None:
        return
    await bench.write(CTRL, ENABLE | AUTO_RECAL)
    dut = bench.dut
    band = bench.level("band")
    changes = []
    states = set()

    async def watch(name):
        signal = getattr(dut, name)
        while True:
            await signal.value_change
            changes.append((now_us(), name, bench.level(name)))

    async def watch_state():
        while True:
            await dut.dut.sequence_control.state.value_change
            states.add(bench.state())

    def first(name, level, after):
        return next((time for time, each, value in changes if each == name and value == level and time >= after),
                    None)

    for name in ("locked", "lock_lost", "cal_fail", "vco_en", "div_rst_n"):
        cocotb.start_soon(watch(name))
    cocotb.start_soon(watch_state())

    # enter standby on the pin
    await bench.standby_pin(1)
    request = now_us()
    await Timer(0.5, "us")
    fall, off = first("locked", 0, request), first("vco_en", 0, request)
    if bench.expect(fall is not None and off is not None,
                    f"{'locked' if fall is None else 'vco_en'} did not fall within 0.5 us of the standby request"):
        print(f"  locked fell {(fall - request) * 1e3:.1f} ns and vco_en {(off - request) * 1e3:.1f} ns "
              f"after the standby request", flush=True)
        bench.expect(fall <= off, f"locked fell {(fall - off) * 1e3:.1f} ns after the VCO was turned off")

    # stay asleep
    await Timer(STANDBY_US - 0.5, "us")
    status = await bench.status()
    print(f"  STATUS in standby {status}", flush=True)
    bench.expect(status["locked"] == 0 and status["lock_lost"] == 0 and status["cal_done"] == 1,
                 f"STATUS {status} in standby, locked 0, lock_lost 0 and cal_done 1 expected")

    # wake and wait for the first good window after the blanking
    await bench.standby_pin(0)
    await RisingEdge(dut.div_rst_n)
    release = now_us()
    limit = BLANK_US + 2 * WINDOW_US
    if await bench.lock(limit, "the wake") is None:
        return
    rise = first("locked", 1, request)
    if not bench.expect(rise is not None, "locked did not rise after the wake, because it never fell"):
        return
    print(f"  locked rose {rise - release:.2f} us after the dividers' release, blanking {BLANK_US:.2f} us, "
          f"window {WINDOW_US:.2f} us", flush=True)
    bench.expect(BLANK_US <= rise - release <= BLANK_US + WINDOW_US + 1.0,
                 f"locked rose {rise - release:.2f} us after the release, on the first window after "
                 f"{BLANK_US:.2f} us of blanking expected")
    await bench.hold_lock(3, "the relock after standby")

    # no loss, failure or search at any point
    for name in ("lock_lost", "cal_fail"):
        raised = first(name, 1, request)
        if raised is not None:
            bench.fail(f"{name} rose {raised - request:.2f} us after the standby request")
    bench.expect(states <= {"LOCKED"}, f"sequencer went through {sorted(states)} in standby and wake")
    bench.expect(bench.level("band") == band, f"band {bench.level('band')} after the wake, {band} before")
    bench.expect_armings(2, "a cold start and a wake")


@case
async def standby_gated_clocks(bench):
    """The gated clocks stop in standby by pin and by register and restart with no runt pulse."""
    await bench.start("tt")
    if await bench.lock() is None:
        return
    pulses = bench.record_pulses()
    band, trim = bench.level("band"), bench.level("trim")
    for enter, leave, what in ((bench.standby_pin, bench.standby_pin, "pin"),
                               (None, None, "register")):
        if enter is None:
            await bench.write(CTRL, ENABLE | STANDBY)
        else:
            await enter(1)
        await Timer(0.5, "us")
        bench.check_asleep(band, trim)
        stopped = await bench.expect_clocks_stopped(2.0)
        if leave is None:
            await bench.write(CTRL, ENABLE)
        else:
            await leave(0)
        await Timer(1, "us")
        running = await bench.count_edges(1.0)
        print(f"  standby by {what}: edges in 1 us after wake {running}", flush=True)
        bench.expect(running["ref_gated"] == running["ref_clk"] and running["logic_gated"] == running["clk_logic"],
                     f"gated clocks not running with their sources after a wake by {what}")
        bench.expect(stopped["clk_logic"] >= 120, f"clk_logic gave {stopped['clk_logic']} edges in 2 us of standby")
        await bench.lock(COLD_START_US, f"wake by {what}")
    bench.check_pulses(pulses)
    print(f"  {len(pulses['ref_gated'])} and {len(pulses['logic_gated'])} gated clock pulses checked", flush=True)


# wake transients near the window edge

async def wake_transient(bench, flag_us, loss_expected):
    await bench.start("tt")
    if await bench.lock() is None:
        return
    await bench.standby_pin(1)
    await Timer(STANDBY_US, "us")
    await bench.standby_pin(0)
    await RisingEdge(bench.dut.div_rst_n)
    bench.plant.flag_forced_until = get_sim_time("fs") * 1e-15 + flag_us * 1e-6
    lost = await bench.wait_until(lambda: bench.level("lock_lost") == 1, flag_us + 3 * WINDOW_US)
    if loss_expected:
        bench.expect(lost is not None, f"no lock_lost with the flag held {flag_us} us after wake")
        if lost is not None:
            print(f"  lock_lost {lost:.2f} us after wake", flush=True)
            bench.expect(lost > 5.0, f"lock_lost {lost:.2f} us after wake, inside blanking and hold")
    else:
        bench.expect(lost is None, f"lock_lost {lost} us after wake with the flag held {flag_us} us")
        bench.expect(bench.level("locked") == 1, "no lock again after the wake transient")


@case
async def wake_transient_in_blanking(bench):
    await wake_transient(bench, 2.9, loss_expected=False)


@case
async def wake_transient_in_hold(bench):
    await wake_transient(bench, 4.9, loss_expected=False)


@case
async def wake_transient_past_hold(bench):
    await wake_transient(bench, 6.5, loss_expected=True)


# loss of lock

@case
async def drift_recalibrates(bench):
    await bench.start("tt")
    if await bench.lock() is None:
        return
    await bench.write(CTRL, ENABLE | AUTO_RECAL)
    band = bench.level("band")
    start = get_sim_time("fs") * 1e-15
    bench.plant.drift(-5e12, start + 20e-6)
    lost = await bench.wait_until(lambda: bench.level("lock_lost") == 1, 40)
    if not bench.expect(lost is not None, "no lock_lost under a 100 MHz drift"):
        return
    print(f"  lock_lost {lost:.1f} us into the drift, VCTRL {bench.plant.vctrl:.3f} V", flush=True)
    await bench.wait_until(lambda: bench.level("locked") == 0, 1)
    if await bench.lock(COLD_START_US, "recalibration") is None:
        return
    new_band = bench.level("band")
    print(f"  relocked on band {new_band} from {band}, nearest {bench.plant.best_band()}", flush=True)
    bench.expect(new_band < band, f"band {new_band} after a drift down from {band}")
    bench.expect(abs(new_band - bench.plant.best_band()) <= 1, "recalibrated band not the nearest")
    await bench.write(STATUS, 2)
    bench.expect(bench.level("lock_lost") == 0, "lock_lost not cleared by writing 1")


async def drift(bench, corner, drift_mhz, auto_recal):
    """Lock, then drift the VCO DRIFT_MHZ in 5 us: the logic must step toward the target and relock."""
    await bench.start(corner)
    if await bench.lock() is None:
        return
    if auto_recal:
        await bench.write(CTRL, ENABLE | AUTO_RECAL)
    band = bench.level("band")
    vctrl = bench.plant.vctrl
    bench.plant.drift(drift_mhz * 1e6 / 5e-6, get_sim_time("fs") * 1e-15 + 5e-6)
    bands = [band]

    def track():
        if bench.level("band") is not None and bench.level("band") != bands[-1]:
            bands.append(bench.level("band"))
        return bench.level("lock_lost") == 1

    lost = await bench.wait_until(track, 40, step_ns=50)
    if not bench.expect(lost is not None, f"no lock_lost under a {drift_mhz} MHz drift"):
        return
    await bench.wait_until(lambda: bench.level("locked") == 0, 1)

    def relocked():
        track()
        return bench.level("locked") == 1 or bench.level("cal_fail") == 1

    await bench.wait_until(relocked, COLD_START_US, step_ns=50)
    print(f"  locked on band {band} at {vctrl:.3f} V, lock_lost {lost:.1f} us into the drift, "
          f"bands {bands}", flush=True)
    bench.expect(bench.level("cal_fail") == 0, f"cal_fail after a {drift_mhz} MHz drift")
    if not bench.expect(bench.level("locked") == 1, f"no relock within {COLD_START_US} us of the loss"):
        return
    # Acquire steps only until VCTRL leaves the rail, so without a new search the band need not
    # be the nearest one.
    if auto_recal:
        new_band = expect_lock_point(bench, "the relock")
    else:
        new_band = bench.level("band")
        vctrl = bench.plant.vctrl
        print(f"  relocked on band {new_band} at {vctrl:.3f} V", flush=True)
        bench.expect(plant_model.FLAG_LOW < vctrl < plant_model.FLAG_HIGH, f"VCTRL {vctrl:.3f} V in lock")
        way = 1 if drift_mhz > 0 else -1
        bench.expect(all(b - a == way for a, b in zip(bands, bands[1:])),
                     f"acquire stepped {bands}, one band at a time toward the target expected")
    toward = new_band < band if drift_mhz < 0 else new_band > band
    bench.expect(toward, f"band {new_band} after a {drift_mhz} MHz drift from band {band}")


for _corner in CORNERS:
    for _mhz in (-60, 60):
        for _recal in (False, True):
            _name = f"drift_{'up' if _mhz > 0 else 'down'}_{'recal_' if _recal else ''}{_corner}"
            globals()[_name] = parametrised(_name, drift, _corner, _mhz, _recal)


@case
async def manual_band(bench):
    await bench.start("tt")
    await bench.write(BAND, 15)
    await bench.write(CTRL, ENABLE | MANUAL_BAND)
    seen = set()

    def track():
        if bench.state() not in ("OFF", "BIAS_WAIT"):
            seen.add(bench.level("band"))
        return bench.level("locked") == 1

    taken = await bench.wait_until(track, COLD_START_US, step_ns=50)
    seen.discard(None)
    print(f"  bands seen {sorted(seen)}, locked after {taken} us", flush=True)
    bench.expect(taken is not None, "no lock on a manual band")
    bench.expect(seen == {15}, f"bands {sorted(seen)} with manual band 15")
    bench.expect_armings(1, "a manual-band start")
    status = await bench.status()
    bench.expect(status["cal_done"] == 0, "cal_done with a manual band")
    bench.expect(await bench.read(BAND) == 15, "BAND does not read the manual band")


@case
async def manual_band_out_of_reach(bench):
    await bench.start("tt")
    await bench.write(BAND, 26)
    await bench.write(CTRL, ENABLE | MANUAL_BAND)
    changed = await bench.wait_until(
        lambda: bench.level("band") != 26 and bench.state() not in ("OFF", "BIAS_WAIT")
        or bench.level("locked") == 1 or bench.level("cal_fail") == 1, COLD_START_US, step_ns=50
    )
    bench.expect(changed is None, f"band {bench.level('band')}, locked {bench.level('locked')}, "
                                  f"cal_fail {bench.level('cal_fail')} on an unreachable manual band")


@case
async def reset_in_lock(bench):
    await bench.start("tt")
    if await bench.lock() is None:
        return
    await bench.write(TRIM, 3)
    bench.dut.rst_n.value = 0
    await Timer(20, "ns")
    expected = {"locked": 0, "lock_lost": 0, "cal_fail": 0, "band": 16, "trim": 8, "vco_en": 0,
                "div_en": 0, "div_rst_n": 0, "cp_en": 0, "bias_lp": 0}
    for name, value in expected.items():
        bench.expect(bench.level(name) == value, f"{name} = {bench.level(name)} in reset")
    await Timer(1, "us")
    await FallingEdge(bench.dut.ref_clk)
    bench.dut.rst_n.value = 1
    await bench.lock(COLD_START_US, "reset")


@case
async def reset_in_standby(bench):
    """Reset while asleep restarts the gated clocks and gives a cold start."""
    await bench.start("tt")
    await bench.write(TRIM, 3)
    if await bench.lock() is None:
        return
    await bench.write(CTRL, ENABLE | STANDBY)
    await Timer(0.5, "us")
    await bench.expect_clocks_stopped()
    bench.dut.rst_n.value = 0
    await Timer(1, "us")
    counts = await bench.count_edges(0.5)
    print(f"  clock edges in 0.5 us of reset: {counts}", flush=True)
    bench.expect(counts["ref_gated"] > 0 and counts["logic_gated"] > 0, "gated clocks stopped in reset")
    await FallingEdge(bench.dut.ref_clk)
    bench.dut.rst_n.value = 1
    await Timer(0.1, "us")
    bench.expect(bench.level("trim") == 8 and bench.level("bias_lp") == 0,
                 f"trim {bench.level('trim')}, bias_lp {bench.level('bias_lp')} after reset")
    await bench.lock(COLD_START_US, "reset in standby")


@case
async def reference_stopped(bench):
    await bench.start("tt")
    if await bench.lock() is None:
        return
    # stop it in the middle of a window
    await Timer(0.5 * WINDOW_US, "us")
    bench.stop_reference()
    await Timer(10, "us")
    outputs = ("locked", "lock_lost", "cal_fail", "band", "trim", "vco_en", "div_en", "div_rst_n",
               "cp_en", "vctrl_preset", "bias_lp", "reg_rdata")
    unknown = [name for name in outputs if bench.level(name) is None]
    bench.expect(not unknown, f"unknown outputs with the reference stopped: {unknown}")
    print(f"  VCTRL {bench.plant.vctrl:.3f} V after 10 us without reference", flush=True)
    bench.start_reference()
    lost = await bench.wait_until(lambda: bench.level("lock_lost") == 1, 10)
    bench.expect(lost is not None, "no lock_lost after the reference stopped")
    await bench.lock(COLD_START_US, "the reference's return")
    bench.expect(bench.level("cal_fail") == 0, "cal_fail after the reference's return")
