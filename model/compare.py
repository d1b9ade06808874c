"""Model against transistors, and worst cases"""

import math

import numpy as np

from model.parameters import F_REF


def _finite_vector(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return array


def model_error_pct(transistor_times, transistor_errors, model_errors, step, period=1 / F_REF):
    """Largest difference of two phase-step responses as a percentage of STEP.

    TRANSISTOR_TIMES are the reference edges of the transistor response, the first of them the first
    stepped edge, and TRANSISTOR_ERRORS its errors there. MODEL_ERRORS holds one error per reference
    cycle from the first stepped edge, and must reach the last transistor cycle. Edges are matched by
    their cycle count from the first one.
    """
    times = _finite_vector(transistor_times, "transistor_times")
    errors = _finite_vector(transistor_errors, "transistor_errors")
    model = _finite_vector(model_errors, "model_errors")
    if times.size != errors.size:
        raise ValueError(f"{times.size} transistor times against {errors.size} errors")
    if not math.isfinite(float(step)) or step == 0:
        raise ValueError(f"the step is {step!r}; it must be a nonzero number")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the transistor times must rise strictly")

    # place each transistor edge on its reference cycle
    position = (times - times[0]) / period
    cycle = np.rint(position).astype(int)
    if np.any(np.abs(position - cycle) > 0.25):
        raise ValueError("a transistor edge lies off the reference grid by more than a quarter period")
    if cycle[-1] >= model.size:
        raise ValueError(f"the model response holds {model.size} cycles, short of the transistor's {cycle[-1] + 1}")
    return float(np.max(np.abs(errors - model[cycle])) / abs(step) * 100)


def worst_in_window(values, low, high):
    """The value with the least room to LOW or HIGH, as a ratio; outside the window counts below 1."""
    array = _finite_vector(values, "values")
    if not 0 < low < high:
        raise ValueError(f"the window {low!r} to {high!r} is not an ordered pair of positive numbers")
    if np.any(array <= 0):
        raise ValueError("a value at or below zero has no ratio to the window")
    room = np.minimum(array / low, high / array)
    return float(array[int(np.argmin(room))])


def worst_low(values):
    return float(np.min(_finite_vector(values, "values")))


def settle_time(times, errors, tolerance, start=None):
    """Time from START (the first edge) after which every error stays within TOLERANCE of zero."""
    times = _finite_vector(times, "times")
    errors = _finite_vector(errors, "errors")
    if times.size != errors.size:
        raise ValueError(f"{times.size} times against {errors.size} errors")
    start = times[0] if start is None else start
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        raise ValueError("the response has not settled by its last cycle")
    return float(times[outside[-1] + 1] - start)
