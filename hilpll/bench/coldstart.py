"""Cold start of the logic around the loop model"""

import json
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

import model
from hilpll import kit

HARNESS = "logic_harness"
CASES_MODULE = "model_harness"
INPUTS_ENV = "COLDSTART_INPUTS"
OUTCOME_ENV = "COLDSTART_OUTCOME"
BANDS = range(32)
PARAMETERS = ("icp_up", "icp_down", "r1", "c1", "c2", "r3", "c3", "varactor_port", "kvco_hz_per_v", "divide",
              "f_ref", "reset_pulse")

# VCTRL monitor's window
WINDOW_LOW, WINDOW_HIGH = 0.4, 1.4
SETTLE_BAND = 5e-12
# Run limits in reference cycles: reset to lock, then a count window held in lock
LIMIT_CYCLES = 12500
HOLD_CYCLES = 600
RESET_CYCLES = 25
# The preset point of a band is read only at the preset level itself.
PRESET_TOLERANCE = 1e-6
# The model's substep grid lands on the reference edges to within rounding, so each advance reaches
# this far past its edge to take the interval that ends there.
ROUNDING = 1e-15


class ColdStartError(RuntimeError):
    pass


class PresetPoint(model.TuningTable):
    """A band measured only at the preset, as the band search sees it with VCTRL held there."""

    def __init__(self, band, level, frequency):
        level, frequency = float(level), float(frequency)
        if not (math.isfinite(level) and math.isfinite(frequency)) or frequency <= 0:
            raise ValueError(f"band {band} at the preset: {frequency!r} Hz at {level!r} V")
        self.band = band
        self.level = level
        self.vctrl = np.array([level])
        self.frequency = np.array([frequency])

    @property
    def falling(self):
        return True

    def __call__(self, level):
        if abs(float(level) - self.level) > PRESET_TOLERANCE:
            raise ColdStartError(
                f"band {self.band} was measured at the preset {self.level:.3f} V only, and the model "
                f"asked for it at {float(level):.4f} V"
            )
        return float(self.frequency[0])


class BandCurves:
    """Each band's measured frequency at the preset and, where measured, its curve over the window."""

    def __init__(self, preset, at_preset, curves):
        self.preset = float(preset)
        if not WINDOW_LOW < self.preset < WINDOW_HIGH:
            raise ValueError(f"the preset {self.preset!r} V lies outside the VCTRL window")
        self.at_preset = {int(band): PresetPoint(int(band), self.preset, hz) for band, hz in at_preset.items()}
        self.curves = {}
        for band, table in curves.items():
            if not isinstance(table, model.TuningTable):
                table = model.TuningTable(*zip(*table))
            if not table.falling:
                raise ValueError(f"band {band}'s curve rises with VCTRL; this VCO's curves fall")
            self.curves[int(band)] = table
        for band in [*self.at_preset, *self.curves]:
            if band not in BANDS:
                raise ValueError(f"band {band} is not a band code")

    def table(self, band, preset_on):
        """The table the model takes for BAND: its preset point while the preset holds VCTRL, else its curve.

        A band with a curve but no preset point, such as one that acquire steps to, is read on its
        curve while the preset holds VCTRL.
        """
        band = int(band)
        if preset_on and band in self.at_preset:
            return self.at_preset[band]
        if band in self.curves:
            return self.curves[band]
        held = "at the preset" if preset_on else "over the VCTRL window"
        raise ColdStartError(f"band {band} was not measured {held} at this corner")


# write and read the run's inputs

def write_inputs(path, params, preset, at_preset, curves, source=""):
    """Loop parameters, preset and band measurements for the harness, as JSON."""
    data = {
        "source": source,
        "params": {name: float(getattr(params, name)) for name in PARAMETERS},
        "preset_v": float(preset),
        "at_preset_hz": {str(band): float(hz) for band, hz in sorted(at_preset.items())},
        "curves": {
            str(band): [[float(v), float(f)] for v, f in zip(table.vctrl, table.frequency)]
            for band, table in sorted(curves.items())
        },
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read_inputs(path):
    """(LoopParameters, BandCurves) from the harness's inputs; a garbled or short file raises ValueError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"the cold-start inputs {path} are not readable: {error}") from None
    try:
        values = data["params"]
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise ValueError(f"no {', '.join(missing)}")
        numbers = {name: float(values[name]) for name in PARAMETERS}
        numbers["divide"] = int(numbers["divide"])
        params = model.LoopParameters(**numbers)
        bands = BandCurves(data["preset_v"], data["at_preset_hz"], data["curves"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: {type(error).__name__} {error}") from None
    if not bands.at_preset:
        raise ValueError(f"{path} holds no band at the preset")
    return params, bands


# map the logic's outputs onto the model

class ModelDrive:
    """The edge-by-edge model stepped by the logic's outputs, read at every falling reference edge.

    The analog part retimes div_rst_n as the reference release retimer does: the PFD follows it at
    the falling reference edge and the dividers at the next rising one, where the divider's first
    edge comes with the reference edge. Pump enable, preset and band are taken at the same falling
    edge, at most half a reference period after the logic's clock changed them. A divider reset
    ends the model's run, and the dividers' release starts a new one from the filter's state.
    """

    def __init__(self, params, bands, period):
        self.params = params
        self.bands = bands
        self.period = float(period)
        if not math.isclose(self.period, params.t_ref, rel_tol=1e-9):
            raise ValueError(f"the reference period {self.period!r} s is not the model's {params.t_ref!r} s")
        self.loop = None
        self.band = None
        self.preset_on = None
        self.voltages = None
        self.origin = None
        self.runs = []

    def vctrl(self):
        if self.loop is not None:
            return self.loop.vctrl
        return None if self.voltages is None else float(self.voltages[2])

    def flags(self, bias_lp):
        """vctrl_low and vctrl_high of the monitor; it is off in low-power mode."""
        level = self.vctrl()
        if bias_lp or level is None:
            return 0, 0
        return int(level < WINDOW_LOW), int(level > WINDOW_HIGH)

    def falling_edge(self, time, outputs):
        """Take the logic's OUTPUTS at the falling reference edge TIME (s).

        Returns the feedback edges up to the next falling edge and the time at which the dividers'
        reset pulls fb_count low, or None.
        """
        time = float(time)
        running = outputs["vco_en"] and outputs["div_en"] and not outputs["bias_lp"]
        self.preset_on, was_preset = bool(outputs["vctrl_preset"]), self.preset_on
        band = int(outputs["band"])
        if self.preset_on:
            self.voltages = np.full(3, self.bands.preset)

        # stop the dividers on their reset, start them on its release
        if self.loop is not None and not running:
            raise ColdStartError(f"the VCO or dividers were turned off at {time * 1e6:.3f} us with the loop running")
        if self.loop is not None and not outputs["div_rst_n"]:
            self.loop.enable_pump(math.inf)
            stop = time + self.period / 2
            edges = self._advance(stop, inclusive=False)
            self._retire()
            return edges, stop
        if self.loop is None:
            if not (running and outputs["div_rst_n"]):
                return [], None
            self._start(time, band, bool(outputs["cp_en"]))
            return self._advance(time + self.period), None

        # apply the controls to the running loop
        if band != self.band or self.preset_on != was_preset:
            self.loop.set_table(self.bands.table(band, self.preset_on))
        if self.preset_on:
            self.loop.voltages = np.full(3, self.bands.preset)
        pump_on = math.isfinite(self.loop.pump_on)
        if outputs["cp_en"] and not pump_on:
            if self.coarse:
                raise ColdStartError(f"the pump was enabled at {time * 1e6:.3f} us on dividers started with it off")
            self.loop.enable_pump(max(time, self.loop.time))
        elif not outputs["cp_en"] and pump_on:
            self.loop.enable_pump(math.inf)
        self.band = band
        return self._advance(time + self.period), None

    def _start(self, time, band, pump):
        if self.voltages is None:
            raise ColdStartError(f"the dividers were released at {time * 1e6:.3f} us before any VCTRL was set")
        self.origin = time + self.period / 2
        origin, period = self.origin, self.period
        # With the pump off VCTRL stays put, so one substep a period is exact and far cheaper.
        self.coarse = not pump
        self.loop = model.EdgeLoop(
            self.params,
            self.bands.table(band, self.preset_on),
            lambda index: origin + index * period,
            start=time,
            vctrl_start=self.bands.preset,
            first_feedback=origin,
            pfd_release=time,
            pump_on=time if pump else math.inf,
            substeps=1 if self.coarse else model.edges.SUBSTEPS,
        )
        self.loop.voltages = self.voltages.copy()
        self.band = band
        self.taken = 0

    def _advance(self, stop, inclusive=True):
        self.loop.advance_to(stop + ROUNDING)
        edges = self.loop.feedback[self.taken:]
        if not inclusive:
            edges = [edge for edge in edges if edge < stop]
        self.taken += len(edges)
        self.voltages = self.loop.voltages.copy()
        return list(edges)

    def _retire(self):
        self.runs.append({"origin": self.origin, "feedback": list(self.loop.feedback[: self.taken]),
                          "pump": not self.coarse})
        self.loop = None

    def finish(self):
        if self.loop is not None:
            self._retire()
        return self.runs


# measure the figures

def phase_errors(origin, period, feedback):
    """Each feedback edge against the nearest reference edge of the grid from ORIGIN, in seconds."""
    edges = np.asarray(feedback, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)) or not math.isfinite(origin):
        raise ValueError("no feedback edge, or one that is not a finite number")
    if not period > 0:
        raise ValueError(f"the reference period {period!r} s is not above zero")
    return edges, (edges - origin + period / 2) % period - period / 2


def cold_start_times(release, lock, origin, period, feedback, tolerance=SETTLE_BAND):
    """Reset release to the lock flag, and to the feedback edge from which every phase error stays within TOLERANCE.

    The errors are read against the nearest reference edge, so a cycle slipped in acquire counts as
    the PFD sees it.
    """
    release, lock = float(release), float(lock)
    if not (math.isfinite(release) and math.isfinite(lock)) or lock <= release:
        raise ValueError(f"lock at {lock!r} s does not follow the reset release at {release!r} s")
    edges, errors = phase_errors(origin, period, feedback)
    if edges[0] < release:
        raise ValueError("a feedback edge comes before the reset release")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        settled = edges[0]
    elif outside[-1] + 1 >= edges.size:
        raise ValueError(f"the phase error is still {errors[-1] * 1e12:.1f} ps at the run's last edge")
    else:
        settled = edges[outside[-1] + 1]
    return lock - release, settled - release


def figures(outcome):
    """The cold start's figures from the harness's OUTCOME; a failed or short run raises ColdStartError."""
    if outcome.get("error"):
        raise ColdStartError(f"the harness stopped: {outcome['error']}")
    if outcome.get("cal_fail"):
        raise ColdStartError(
            f"the logic set cal_fail (reason {outcome.get('fail_reason')}) on band {outcome.get('band')} after "
            f"{outcome.get('cycles')} reference cycles, bands {outcome.get('bands')}"
        )
    if outcome.get("lock") is None:
        raise ColdStartError(f"no lock within {outcome.get('cycles')} reference cycles, bands {outcome.get('bands')}")
    if outcome.get("lost"):
        raise ColdStartError(f"lock was lost {outcome['lost']} s after the reset release")
    runs = [run for run in outcome["runs"] if run["pump"]]
    if not runs:
        raise ColdStartError("the dividers never ran with the pump on")
    last = runs[-1]
    to_lock, to_phase = cold_start_times(outcome["release"], outcome["lock"], last["origin"], outcome["period"],
                                         last["feedback"])
    return {
        "cold_start_us": float(to_lock) * 1e6,
        "cold_start_phase_us": float(to_phase) * 1e6,
        "cold_start_band": outcome["band"],
        "cold_start_vctrl_v": outcome["vctrl"],
        "cold_start_armings": len(runs),
        "cold_start_bands_visited": len(outcome["bands"]),
    }


# run Icarus

def run(folder, params, bands_or_inputs, root=kit.ROOT, corner="", module=CASES_MODULE):
    """Build the logic with its harness, run MODULE's test in Icarus and return the outcome.

    BANDS_OR_INPUTS is a (preset, at_preset, curves) triple or the path of an inputs file.
    """
    from hilpll.bench import logic

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(bands_or_inputs, (str, Path)):
        inputs = Path(bands_or_inputs).resolve()
    else:
        preset, at_preset, curves = bands_or_inputs
        inputs = write_inputs(folder / "inputs.json", params, preset, at_preset, curves, source=corner)
    read_inputs(inputs)
    outcome_path = folder / "outcome.json"
    outcome_path.unlink(missing_ok=True)

    root = Path(root)
    tests = root / "tests" / "logic"
    # cocotb's runner hands this sys.path to the simulator, which imports the harness from there
    for entry in (str(root), str(tests)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    runner = logic.built_harness(root, folder)
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=HARNESS,
            build_dir=folder / "build",
            test_dir=folder,
            results_xml=str(folder / "results.xml"),
            seed=1,
            extra_env={INPUTS_ENV: str(inputs), OUTCOME_ENV: str(outcome_path), "COCOTB_ANSI_OUTPUT": "0",
                       "PYTHONPATH": os.pathsep.join([str(root), str(tests), os.environ.get("PYTHONPATH", "")])},
            log_file=folder / "run.log",
        )
    except SystemExit as stop:
        print(f"{module}: cocotb runner exited with {stop.code}", flush=True)
    if not outcome_path.is_file():
        raise ColdStartError(f"the harness wrote no outcome; see {folder / 'run.log'}")
    return json.loads(outcome_path.read_text())


def worst(results):
    """The (target, figures) of RESULTS that locks last, and of those the one that settles last."""
    if not results:
        raise ColdStartError("no cold start ran")
    return max(results, key=lambda item: (item[1]["cold_start_us"], item[1]["cold_start_phase_us"]))


def measure(folder, params, measured, targets, corner=""):
    """Cold starts for each of TARGETS (Hz) on the bands the survey measured; prints them and returns the worst."""
    for name in ("preset", "centre", "curves"):
        if name not in measured:
            raise ColdStartError(f"the survey recorded no {name}")
    print(f"cold start: logic in Icarus around the model, bands measured at the preset "
          f"{sorted(measured['centre'])}, over the window {sorted(measured['curves'])}", flush=True)
    results = []
    for target in targets:
        here = replace(params, f_ref=target / params.divide)
        bands = (measured["preset"], measured["centre"], measured["curves"])
        outcome = run(Path(folder) / f"{target / 1e9:.2f}GHz", here, bands, corner=corner)
        print(f"cold start: {target / 1e9:.2f} GHz, bands visited {', '.join(map(str, outcome['bands']))}", flush=True)
        found = figures(outcome)
        print(
            f"cold start: {target / 1e9:.2f} GHz, lock flag {found['cold_start_us']:.3f} us and phase error under "
            f"5 ps {found['cold_start_phase_us']:.3f} us after the reset release, band {found['cold_start_band']} "
            f"at {found['cold_start_vctrl_v']:.3f} V, {found['cold_start_armings']} arming(s)",
            flush=True,
        )
        results.append((target, found))
    target, found = worst(results)
    print(f"cold start: the row takes the lock flag, latest at {target / 1e9:.2f} GHz", flush=True)
    return {**found, "cold_start_phase_us": max(item["cold_start_phase_us"] for _, item in results),
            "cold_start_worst_target_ghz": target / 1e9}
