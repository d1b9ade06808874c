"""Waveform and tuning measurements."""

import csv
import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")
TABLE_COLUMNS = ("band", "vctrl_v", "frequency_hz")


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _pair(time, values, time_name="time", values_name="values"):
    time = _increasing(time, time_name)
    values = _vector(values, values_name)
    if time.size != values.size:
        raise ValueError(f"{time_name} has {time.size} points, {values_name} has {values.size}")
    return time, values


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _sign_changes(offset):
    """Indices j and directions of sign changes of OFFSET between j and j + 1.

    A sample exactly at zero takes the sign of the sample before it, so a touch of the level is no crossing
    and a crossing through a sample at the level is counted once.
    """
    nonzero = np.flatnonzero(offset != 0)
    if nonzero.size < 2:
        return np.zeros(0, dtype=int), np.zeros(0)
    signs = np.sign(offset[nonzero])
    change = np.flatnonzero(signs[1:] != signs[:-1])
    return nonzero[change], signs[change + 1]


def _interpolate_crossings(x, offset, index):
    return x[index] - offset[index] * (x[index + 1] - x[index]) / (offset[index + 1] - offset[index])


def crossings(time, values, level, edge="rise"):
    """Interpolated times at which VALUES crosses LEVEL on the given edge."""
    if edge not in EDGES:
        raise ValueError(f"unknown edge {edge!r}, expected one of {EDGES}")
    time, values = _pair(time, values)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    offset = values - level
    index, direction = _sign_changes(offset)
    index = index[direction > 0] if edge == "rise" else index[direction < 0]
    return _interpolate_crossings(time, offset, index)


def frequency(time, values, level, start=None, stop=None):
    """Mean frequency in Hz from the rising crossings of LEVEL inside [START, STOP]."""
    edges = crossings(time, values, level, "rise")
    if start is not None and stop is not None and start >= stop:
        raise ValueError(f"window start {start} is not before stop {stop}")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings of {level} in the window, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def zero_crossing(x, y):
    """X at which Y changes sign, interpolated linearly. Y must change sign exactly once."""
    x, y = _vector(x, "x"), _vector(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points, y has {y.size}")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("x holds repeated values")
    index, _ = _sign_changes(y)
    if index.size != 1:
        raise ValueError(f"y changes sign {index.size} times, exactly once expected")
    return float(_interpolate_crossings(x, y, index)[0])


def tone_amplitude(time, values, frequency, start, stop):
    """Peak amplitude of the tone at FREQUENCY over whole periods of it that end at STOP.

    The window ends at STOP because the end of a run is the settled part.
    """
    time, values = _pair(time, values)
    frequency = _positive(frequency, "frequency")
    start, stop = float(start), float(stop)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] is not inside the record [{time[0]}, {time[-1]}]")
    period = 1.0 / frequency
    periods = math.floor((stop - start) / period * (1 + 1e-9))
    if periods < 1:
        raise ValueError(f"window of {stop - start} s holds less than one period of {period} s")

    # resample whole periods uniformly
    begin = stop - periods * period
    inside = np.count_nonzero((time >= begin) & (time <= stop))
    per_period = min(max(64, math.ceil(4 * inside / periods)), max(64, 4_000_000 // periods))
    count = periods * per_period
    grid = begin + (np.arange(count) + 0.5) * period / per_period
    samples = np.interp(grid, time, values)

    # Remove slow settling first. Its slope comes from the means of whole periods, which no harmonic of the
    # tone disturbs, where a straight-line fit would take up part of the second harmonic.
    if periods > 1:
        centres = begin + (np.arange(periods) + 0.5) * period
        slope = np.polyfit(centres, samples.reshape(periods, per_period).mean(axis=1), 1)[0]
        samples = samples - slope * (grid - grid.mean())

    # project on cosine and sine
    phase = 2 * math.pi * frequency * (grid - begin)
    cosine = 2 * np.mean(samples * np.cos(phase))
    sine = 2 * np.mean(samples * np.sin(phase))
    return float(math.hypot(cosine, sine))


def window_mean(time, values, start, stop):
    """Time average of VALUES over [START, STOP], trapezoidal, with the ends interpolated."""
    time, values = _pair(time, values)
    start, stop = float(start), float(stop)
    if not start < stop:
        raise ValueError(f"window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] is not inside the record [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.trapezoid(v, t) / (stop - start))


def spur_dbc(amplitude_v, kvco_hz_per_v, f_ref_hz):
    """Narrow-band FM sideband of a control ripple of peak AMPLITUDE_V at F_REF_HZ, in dBc."""
    amplitude = _positive(amplitude_v, "amplitude_v")
    kvco = _positive(kvco_hz_per_v, "kvco_hz_per_v")
    f_ref = _positive(f_ref_hz, "f_ref_hz")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time for every reference edge with a feedback edge within half a period."""
    ref = _increasing(ref_edges, "ref_edges")
    if ref.size < 2:
        raise ValueError("at least two reference edges are needed to know the period")
    fb = _increasing(fb_edges, "fb_edges")
    half = 0.5 * float(np.median(np.diff(ref)))

    # pair each reference edge with its nearest feedback edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), fb[before], fb[after])
    errors = nearest - ref
    errors = errors[np.abs(errors) < half]
    if errors.size == 0:
        raise ValueError("no feedback edge lies within half a reference period of a reference edge")
    return errors


def phase_wander_pp(errors, count=10):
    """Peak-to-peak of the last COUNT phase errors."""
    errors = _vector(errors, "errors")
    count = int(count)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    if errors.size < count:
        raise ValueError(f"{errors.size} phase errors, {count} needed")
    return float(np.ptp(errors[-count:]))


def frequency_error_signed_ppm(edges, nominal_hz, count=10):
    """Mean frequency of the last COUNT periods of EDGES against NOMINAL_HZ, in ppm with its sign."""
    edges = _increasing(edges, "edges")
    nominal = _positive(nominal_hz, "nominal_hz")
    count = int(count)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    if edges.size < count + 1:
        raise ValueError(f"{edges.size} edges, {count + 1} needed for {count} periods")
    mean_frequency = count / (edges[-1] - edges[-count - 1])
    return float((mean_frequency / nominal - 1) * 1e6)


def frequency_error_ppm(edges, nominal_hz, count=10):
    """Magnitude of the frequency error of the last COUNT periods of EDGES, in ppm."""
    return abs(frequency_error_signed_ppm(edges, nominal_hz, count))


def _band_curve(band, vctrl, freq, vmin, vmax):
    vctrl, freq = _vector(vctrl, f"band {band} vctrl"), _vector(freq, f"band {band} frequency")
    if vctrl.size != freq.size:
        raise ValueError(f"band {band} has {vctrl.size} vctrl points and {freq.size} frequencies")
    order = np.argsort(vctrl, kind="stable")
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"band {band} repeats a vctrl value")
    if vctrl[0] > vmin or vctrl[-1] < vmax:
        raise ValueError(f"band {band} spans vctrl {vctrl[0]} to {vctrl[-1]}, not {vmin} to {vmax}")

    # clip to the control window
    inside = (vctrl > vmin) & (vctrl < vmax)
    ends = np.interp([vmin, vmax], vctrl, freq)
    return (
        np.concatenate([[vmin], vctrl[inside], [vmax]]),
        np.concatenate([[ends[0]], freq[inside], [ends[1]]]),
    )


def coverage(table, target_hz=4.0e9, low_hz=3.92e9, high_hz=4.08e9, vmin=0.4, vmax=1.4, vmid=0.9):
    """Tuning coverage of a band table {band: (vctrl, frequency)} around TARGET_HZ.

    The margins are positive where the gap-free span reaches beyond LOW_HZ and HIGH_HZ. Overlaps, steps and
    ranges are keyed by band, an overlap or step by the lower band of its pair.
    """
    if not vmin < vmid < vmax:
        raise ValueError(f"vctrl window {vmin}, {vmid}, {vmax} is not in order")
    target = _positive(target_hz, "target_hz")
    bands = sorted(int(band) for band in table)
    if len(bands) < 2:
        raise ValueError("at least two bands are needed")
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"band codes are not consecutive: {bands}")

    # range and centre of each band
    curves = {band: _band_curve(band, *table[band], vmin, vmax) for band in bands}
    ranges = {band: (float(curve[1].min()), float(curve[1].max())) for band, curve in curves.items()}
    centre = {band: float(np.interp(vmid, *curves[band])) for band in bands}

    # gap-free span around the target
    if not any(low <= target <= high for low, high in ranges.values()):
        raise ValueError(f"no band covers {target} Hz")
    spans = []
    for low, high in sorted(ranges.values()):
        if spans and low <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], high)
        else:
            spans.append([low, high])
    cover_low, cover_high = next(span for span in spans if span[0] <= target <= span[1])

    # adjacent band steps and overlaps
    steps, overlaps = {}, {}
    for band in bands[:-1]:
        step = abs(centre[band] - centre[band + 1])
        if step == 0:
            raise ValueError(f"bands {band} and {band + 1} have the same frequency at {vmid} V")
        shared = min(ranges[band][1], ranges[band + 1][1]) - max(ranges[band][0], ranges[band + 1][0])
        steps[band], overlaps[band] = step, shared / step

    # locked band, lowest code on a tie
    locked = min(bands, key=lambda band: (abs(centre[band] - target), band))
    vctrl, freq = curves[locked]
    index, _ = _sign_changes(freq - target)
    if index.size != 1:
        raise ValueError(f"band {locked} reaches {target} Hz at {index.size} control voltages, one expected")
    j = int(index[0])
    locked_vctrl = float(_interpolate_crossings(vctrl, freq - target, index)[0])
    kvco = abs((freq[j + 1] - freq[j]) / (vctrl[j + 1] - vctrl[j]))
    neighbours = [steps[band] for band in (locked - 1, locked) if band in steps]
    band_step = float(np.mean(neighbours))

    return {
        "cover_low_hz": cover_low,
        "cover_high_hz": cover_high,
        "low_margin_hz": float(low_hz) - cover_low,
        "high_margin_hz": cover_high - float(high_hz),
        "overlap_min_steps": min(overlaps.values()),
        "overlaps": overlaps,
        "steps_hz": steps,
        "ranges_hz": ranges,
        "locked_band": locked,
        "locked_vctrl": locked_vctrl,
        "band_step_hz": band_step,
        "kvco_hz_per_v": float(kvco),
        "varactor_range_steps": (ranges[locked][1] - ranges[locked][0]) / band_step,
    }


def write_table_csv(path, table):
    """Write a band table {band: (vctrl, frequency)} as CSV rows of band, vctrl_v, frequency_hz."""
    path = Path(path)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for band in sorted(table):
            vctrl, freq = table[band]
            vctrl, freq = _vector(vctrl, f"band {band} vctrl"), _vector(freq, f"band {band} frequency")
            if vctrl.size != freq.size:
                raise ValueError(f"band {band} has {vctrl.size} vctrl points and {freq.size} frequencies")
            for v, f in zip(vctrl, freq):
                writer.writerow((int(band), repr(float(v)), repr(float(f))))


def read_table_csv(path):
    """Read a band table written by write_table_csv; lines that begin with '#' are notes."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing tuning table {path}")
    rows = {}
    with open(path, newline="") as handle:
        kept = [(number, line) for number, line in enumerate(handle, start=1) if not line.startswith("#")]
        reader = csv.reader(line for _, line in kept)
        header = next(reader, None)
        if header is None:
            raise ValueError(f"{path} is empty")
        header = [name.strip() for name in header]
        missing = [name for name in TABLE_COLUMNS if name not in header]
        if missing:
            raise ValueError(f"{path} lacks column {', '.join(missing)}")
        position = [header.index(name) for name in TABLE_COLUMNS]
        for row in reader:
            if not row:
                continue
            try:
                if len(row) != len(header):
                    raise ValueError(f"{len(row)} fields, {len(header)} expected")
                band, v, f = (row[k].strip() for k in position)
                value = (float(v), float(f))
                if not all(math.isfinite(x) for x in value):
                    raise ValueError("value is not finite")
                rows.setdefault(int(band), []).append(value)
            except ValueError as error:
                raise ValueError(f"{path} line {kept[reader.line_num - 1][0]}: {error}") from None
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {
        band: (np.array([v for v, _ in values]), np.array([f for _, f in values]))
        for band, values in sorted(rows.items())
    }


def correction_signs(ref_edges, vctrl_levels, errors, slope_sign, threshold, offset=0.0):
    """Sign of each reference cycle's correction against that cycle's phase error less OFFSET.

    VCTRL_LEVELS[k] is VCTRL, or the filter's charge, just before reference edge k, so its change up
    to edge k + 1 holds the pump's charge from cycle k. ERRORS[k] is feedback minus reference at edge k (positive when
    feedback lags). A lagging feedback must raise the frequency, so a cycle is right (+1) when the
    change times SLOPE_SIGN (the sign of the tuning curve's slope) has the sign of its error less
    OFFSET. OFFSET is the error at which the pump puts no net charge on the filter, since a pump with
    an offset corrects toward it rather than toward zero. Cycles whose error lies within THRESHOLD of
    OFFSET are left out. Returns the signs of the cycles kept.
    """
    ref_edges = _increasing(ref_edges, "reference edges")
    levels = _vector(vctrl_levels, "VCTRL levels")
    errors = _vector(errors, "phase errors")
    if not ref_edges.size == levels.size == errors.size:
        raise ValueError(
            f"{ref_edges.size} edges, {levels.size} VCTRL levels and {errors.size} errors do not match"
        )
    if slope_sign not in (-1, 1):
        raise ValueError(f"tuning slope sign must be -1 or +1, got {slope_sign}")
    _positive(threshold, "error threshold")
    if not np.isfinite(offset):
        raise ValueError(f"pump offset is {offset}")
    change = np.diff(levels)
    beyond = errors[:-1] - offset
    kept = np.abs(beyond) >= threshold
    return np.sign(change[kept] * slope_sign) * np.sign(beyond[kept])


def filter_charge(voltages, capacitances):
    """Charge held by the filter's capacitors, the sum of each capacitance times its voltage.

    VOLTAGES and CAPACITANCES run in the same order, one voltage vector or level per capacitor. The
    sum changes only by the pump's charge, whereas one node's voltage also moves as R1 shares a
    pulse between C2 and C1.
    """
    if len(voltages) != len(capacitances) or not voltages:
        raise ValueError(f"{len(voltages)} voltages for {len(capacitances)} capacitors")
    total = None
    for index, (level, capacitance) in enumerate(zip(voltages, capacitances)):
        _positive(capacitance, f"capacitance {index}")
        level = _vector(np.atleast_1d(level), f"voltage {index}")
        if total is not None and level.size != total.size:
            raise ValueError(f"voltage {index} holds {level.size} values, the first {total.size}")
        total = capacitance * level if total is None else total + capacitance * level
    return total


def correction_sign(signs, least=3):
    """+1 when every kept cycle corrects the right way, -1 when every one is wrong, else 0."""
    signs = np.asarray(signs, dtype=float)
    if signs.size < least:
        raise ValueError(f"only {signs.size} cycles with a phase error to correct, need {least}")
    if np.all(signs > 0):
        return 1
    if np.all(signs < 0):
        return -1
    return 0


def trace_latency(stages, start_index=0):
    """Delay from a source edge to an output edge, traced back stage by stage.

    STAGES lists (edges, window) from the output back to the source: each stage's edge is the first
    of its edges after the later stage's edge less WINDOW. The chain starts at output edge
    START_INDEX. Returns the output edge time minus the source edge time.
    """
    if len(stages) < 2:
        raise ValueError("a latency needs an output and at least one earlier stage")
    output = _increasing(stages[0][0], "output edges")
    if not 0 <= start_index < output.size:
        raise ValueError(f"output edge {start_index} does not exist ({output.size} edges)")
    moment = output[start_index]
    for number, (edges, window) in enumerate(stages[1:], start=1):
        edges = _increasing(edges, f"stage {number} edges")
        _positive(window, f"stage {number} window")
        after = edges[(edges > moment - window) & (edges <= moment)]
        if after.size == 0:
            raise ValueError(f"stage {number} has no edge within {window:.3g} s before {moment:.6g} s")
        moment = after[0]
    return float(output[start_index] - moment)


def tank_cycles(feedback_edges, tank_edges, tolerance=0.25):
    """Tank cycles in each period between successive FEEDBACK_EDGES, from the local tank period.

    Counting tank edges between two feedback edges gives one cycle too many or too few when a
    feedback edge falls within a few ps of a tank edge and the divider's delay moves by those ps,
    so each period is divided by the mean tank period inside it and rounded instead. A period
    whose ratio lies more than TOLERANCE from a whole number is refused.
    """
    feedback = _increasing(feedback_edges, "feedback edges")
    tank = _increasing(tank_edges, "tank edges")
    if feedback.size < 2:
        raise ValueError("a feedback period needs two feedback edges")
    counts = []
    for start, stop in zip(feedback[:-1], feedback[1:]):
        inside = tank[(tank > start) & (tank <= stop)]
        if inside.size < 2:
            raise ValueError(f"fewer than two tank edges between {start:.6g} and {stop:.6g} s")
        ratio = (stop - start) / float(np.mean(np.diff(inside)))
        whole = round(ratio)
        if abs(ratio - whole) > tolerance:
            raise ValueError(f"the period from {start:.6g} s holds {ratio:.3f} tank cycles, not a whole number")
        counts.append(int(whole))
    return counts
