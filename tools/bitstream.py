# ==========================================================================
# bitstream.py  bitstream mean, start-up and supply power
# ==========================================================================
"""Measurements on the waveforms that the modulator benches write."""

import math
from pathlib import Path

import numpy as np

FULL_SCALE = 1.0        # V differential
LEVEL_STEP = 0.5        # V between output levels
PERIOD = 976.5625e-9    # s, 1.024 MHz
THRESHOLDS = (-0.375, -0.125, 0.125, 0.375)   # V differential at the summer output


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if rows.shape[1] != len(names):
        raise ValueError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: values that are not finite")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    _check_times(columns[names[0].lower()])
    return columns


def _check_times(times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise ValueError("a waveform needs at least two time points")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise ValueError("time points must be finite and in order")
    return times


def sample(times, values, at):
    """Values at the given times, by linear interpolation inside the record."""
    times = _check_times(times)
    values = np.asarray(values, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if values.shape != times.shape:
        raise ValueError("times and values differ in length")
    if at.size and (at.min() < times[0] or at.max() > times[-1]):
        raise ValueError("a sample time lies outside the record")
    return np.interp(at, times, values)


def output_levels(bits, vdd):
    """y in volts from the thermometer bits D0..D3, each sampled once a cycle."""
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if len(bits) != 4 or len({bit.size for bit in bits}) != 1:
        raise ValueError("four bit vectors of equal length are needed")
    ones = sum((bit > vdd / 2).astype(int) for bit in bits)
    return (ones - 2) * LEVEL_STEP


def quantize(w, thresholds=THRESHOLDS):
    """Output levels that an ideal quantizer gives for the summer outputs w (V differential)."""
    w = np.asarray(w, dtype=float)
    if not np.all(np.isfinite(w)):
        raise ValueError("summer output is not finite")
    ones = sum((w > threshold).astype(int) for threshold in thresholds)
    return (ones - 2) * LEVEL_STEP


def mean_error_pct(levels, vin):
    """|mean(y) - vin| in percent of full scale."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0:
        raise ValueError("no output levels")
    if not math.isfinite(vin):
        raise ValueError("input is not finite")
    return abs(levels.mean() - vin) / FULL_SCALE * 100


def ramp_weighted_mean(levels):
    """Input estimate of the calibration window, outputs weighted 127, 126, ..., 0 (V)."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError("a ramp needs at least two output levels")
    weights = np.arange(levels.size - 1, -1, -1, dtype=float)
    return float(np.dot(weights, levels) / weights.sum())


def settled_from(samples, target, tolerance):
    """Index of the first sample after which every sample lies within tolerance of target.

    Returns None when the last sample is still outside.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise ValueError("no samples")
    outside = np.flatnonzero(np.abs(samples - np.asarray(target, dtype=float)) > tolerance)
    if outside.size == 0:
        return 0
    if outside[-1] == samples.size - 1:
        return None
    return int(outside[-1] + 1)


def average_power(times, volts, current, start, stop):
    """Mean of -volts * current over [start, stop], the power that a source delivers."""
    times = _check_times(times)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError("the window lies outside the record")
    grid = np.union1d(times[(times > start) & (times < stop)], [start, stop])
    power = -np.interp(grid, times, volts) * np.interp(grid, times, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def startup_cycles(common_modes, reference, tolerance):
    """Cycles until every amplifier's common mode stays within tolerance of the reference.

    Each entry of common_modes holds one sample a cycle. An amplifier that never
    settles counts as the whole record.
    """
    if not common_modes:
        raise ValueError("no amplifier given")
    worst = 0
    for samples in common_modes:
        samples = np.asarray(samples, dtype=float)
        index = settled_from(samples - np.asarray(reference, dtype=float), 0.0, tolerance)
        worst = max(worst, samples.size if index is None else index)
    return worst


def rising_edges(times, values, level):
    """Times at which values rise through level, by linear interpolation."""
    times = _check_times(times)
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape:
        raise ValueError("times and values differ in length")
    index = np.flatnonzero((values[:-1] <= level) & (values[1:] > level))
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def strobe_errors(times, strobes, preamp_p, preamp_n, output, vdd, margin=2e-3):
    """Decisions that disagree with the preamplifier outputs just ahead of the strobe.

    A comparator's output is high when its preamplifier's DP lies below DN.
    Differences within margin are left out, since either decision is right there.
    """
    ahead = np.asarray(strobes, dtype=float) - 0.1e-9
    difference = sample(times, preamp_p, ahead) - sample(times, preamp_n, ahead)
    decided = sample(times, output, ahead + PERIOD / 4) > vdd / 2
    wrong = (difference < 0) != decided
    return int(np.count_nonzero(wrong & (np.abs(difference) > margin)))
