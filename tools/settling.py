# ==========================================================================
# settling.py  settling time of a step response
# ==========================================================================
"""Settling time, measured as the last exit from a band around the final value."""

import math

import numpy as np


def _vector(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds values that are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def settling_time(times, values, step_start, final_window, tolerance):
    """Time from step_start until values last leave the band around the final value.

    The final value is the mean of the samples inside final_window, a
    (start, stop) pair of times. The band is +/- tolerance times the step,
    where the step runs from the value at step_start to the final value.
    Crossings are interpolated linearly between samples. A signal that is
    still outside the band when the final window opens has not settled,
    and raises ValueError, as does any missing or malformed input.
    """
    times = _vector("times", times)
    values = _vector("values", values)
    if times.size != values.size:
        raise ValueError("times and values differ in length")
    if times.size < 2:
        raise ValueError("at least two samples are needed")
    if np.any(np.diff(times) < 0):
        raise ValueError("times are not in order")

    step_start = _number("step_start", step_start)
    tolerance = _number("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    try:
        window_start, window_stop = (_number("final_window", edge) for edge in final_window)
    except TypeError:
        raise ValueError("final_window must be a (start, stop) pair") from None
    if not times[0] <= step_start < window_start < window_stop <= times[-1]:
        raise ValueError("step_start and final_window must lie in order inside the record")

    # final value and band
    in_window = (times >= window_start) & (times <= window_stop)
    if not np.any(in_window):
        raise ValueError("no samples inside the final window")
    final = float(values[in_window].mean())
    initial = float(np.interp(step_start, times, values))
    step = final - initial
    if step == 0:
        raise ValueError("the step has zero height")
    band = abs(step) * tolerance

    # last exit after the step
    after = times >= step_start
    index = np.flatnonzero(after)
    error = np.abs(values[index] - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = index[outside[-1]]
    if last == times.size - 1 or times[last] >= window_start:
        raise ValueError("the signal does not settle before the final window")

    # interpolate the exit between the last outside sample and the next one
    following = last + 1
    error_out = abs(values[last] - final)
    error_in = abs(values[following] - final)
    fraction = (error_out - band) / (error_out - error_in)
    exit_time = times[last] + fraction * (times[following] - times[last])
    return float(max(exit_time - step_start, 0.0))
