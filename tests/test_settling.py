# ==========================================================================
# test_settling.py  settling time on steps with known answers
# ==========================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import settling  # noqa: E402

TAU = 20e-9
START = 100e-9
STOP = 2e-6
WINDOW = (1.9e-6, 2e-6)
TOLERANCE = 5e-4


def first_order(sign=1.0, initial=-0.5, step=1.0, tau=TAU):
    times = np.linspace(0, STOP, 200001)
    rise = np.where(times < START, 0.0, 1 - np.exp(-(times - START) / tau))
    return times, initial * sign + sign * step * rise


# known answers
def test_first_order_settles_at_tau_ln_2000():
    times, values = first_order()
    result = settling.settling_time(times, values, START, WINDOW, TOLERANCE)
    assert result == pytest.approx(TAU * math.log(2000), rel=0.01)


def test_falling_step_gives_the_same_time():
    rising = settling.settling_time(*first_order(), START, WINDOW, TOLERANCE)
    falling = settling.settling_time(*first_order(sign=-1.0), START, WINDOW, TOLERANCE)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_scales_with_tau_not_step_height():
    small = settling.settling_time(*first_order(step=0.01), START, WINDOW, TOLERANCE)
    assert small == pytest.approx(TAU * math.log(2000), rel=0.01)


def test_ringing_counts_the_last_exit():
    times = np.linspace(0, STOP, 200001)
    after = np.clip(times - START, 0, None)
    period = 100e-9
    decay = 80e-9
    values = np.where(times < START, 0.0,
                      1 - np.exp(-after / decay) * np.cos(2 * math.pi * after / period))
    result = settling.settling_time(times, values, START, WINDOW, TOLERANCE)

    # first entry into the band comes far earlier than the answer
    inside = np.abs(values - 1) <= TOLERANCE
    first_entry = times[np.argmax(inside & (times > START))] - START
    assert first_entry < 0.3 * result

    # the envelope reaches the band near decay * ln(2000), and the last
    # exit is at most a half period before that
    envelope = decay * math.log(1 / TOLERANCE)
    assert envelope - period / 2 <= result <= envelope
    outside = np.abs(values - 1) > TOLERANCE
    assert not np.any(outside & (times > START + result + 1e-10))


def test_already_settled_is_zero():
    times = np.linspace(0, STOP, 1001)
    values = np.where(times < START, 0.0, 1.0)
    assert settling.settling_time(times, values, START, WINDOW, TOLERANCE) == 0.0


# bad input
def test_never_settling_raises():
    times = np.linspace(0, STOP, 10001)
    values = np.where(times < START, 0.0, 1.0 + 0.01 * np.sin(2 * math.pi * times / 50e-9))
    with pytest.raises(ValueError):
        settling.settling_time(times, values, START, WINDOW, TOLERANCE)


def test_slow_signal_raises():
    times, values = first_order(tau=1e-6)
    with pytest.raises(ValueError):
        settling.settling_time(times, values, START, WINDOW, TOLERANCE)


@pytest.mark.parametrize("times, values", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0]),
    ([0.0, 1.0, float("nan")], [0.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 1.0]),
    ([0.0, 1.0, 2.0], ["a", "b", "c"]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [1.0, 1.0]]),
])
def test_garbled_vectors_raise(times, values):
    with pytest.raises(ValueError):
        settling.settling_time(times, values, 0.5, (1.5, 2.0), TOLERANCE)


@pytest.mark.parametrize("start, window, tolerance", [
    (None, WINDOW, TOLERANCE),
    (START, None, TOLERANCE),
    (START, (1.9e-6,), TOLERANCE),
    (START, WINDOW, 0.0),
    (START, WINDOW, -1e-3),
    (START, WINDOW, float("nan")),
    (-1e-6, WINDOW, TOLERANCE),
    (START, (2e-6, 1.9e-6), TOLERANCE),
    (START, (1.9e-6, 3e-6), TOLERANCE),
    (1.95e-6, WINDOW, TOLERANCE),
])
def test_bad_limits_raise(start, window, tolerance):
    times, values = first_order()
    with pytest.raises(ValueError):
        settling.settling_time(times, values, start, window, tolerance)


def test_flat_record_raises():
    times = np.linspace(0, STOP, 101)
    with pytest.raises(ValueError):
        settling.settling_time(times, np.zeros_like(times), START, WINDOW, TOLERANCE)
