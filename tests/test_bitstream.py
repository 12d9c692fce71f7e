# ==========================================================================
# test_bitstream.py  bitstream measurements on signals with known answers
# ==========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bitstream  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# reading
def test_reads_named_columns():
    data = bitstream.read_wrdata(CASES / "wrdata_small.dat")
    assert list(data) == ["time", "v(d0)", "i(vdd)"]
    assert data["i(vdd)"][2] == pytest.approx(-2e-4)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "no_such_file.dat"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        bitstream.read_wrdata(CASES / name)


# levels and mean
def test_levels_follow_thermometer_count():
    vdd = 1.8
    high, low = [vdd, vdd, vdd, vdd], [0.0, 0.0, 0.0, 0.0]
    bits = [high, [vdd, vdd, vdd, 0.0], [vdd, vdd, 0.0, 0.0], [vdd, 0.0, 0.0, 0.0]]
    levels = bitstream.output_levels(bits, vdd)
    assert levels.tolist() == [1.0, 0.5, 0.0, -0.5]
    assert bitstream.output_levels([low] * 4, vdd).tolist() == [-1.0] * 4


def test_mean_error_is_absolute_and_in_percent():
    levels = np.array([0.5, 0.5, 0.0, 0.5])      # mean 0.375
    assert bitstream.mean_error_pct(levels, 0.375) == pytest.approx(0.0)
    assert bitstream.mean_error_pct(levels, 0.25) == pytest.approx(12.5)
    assert bitstream.mean_error_pct(-levels, -0.25) == pytest.approx(12.5)
    assert bitstream.mean_error_pct(levels, -0.375) == pytest.approx(75.0)


def test_mean_of_nothing_fails():
    with pytest.raises(ValueError):
        bitstream.mean_error_pct([], 0.0)


# start-up
def test_settled_counts_the_last_exit():
    assert bitstream.settled_from([0.3, 0.2, 0.01, 0.1, 0.0, 0.02], 0.0, 0.05) == 4
    assert bitstream.settled_from([0.0, 0.01], 0.0, 0.05) == 0
    assert bitstream.settled_from([0.0, 0.2], 0.0, 0.05) is None


def test_startup_takes_the_slowest_amplifier_in_either_order():
    fast = [0.2, 0.0, 0.0, 0.0, 0.0, 0.0]
    slow = [0.2, 0.2, 0.2, -0.1, 0.0, 0.0]
    assert bitstream.startup_cycles([fast, slow], 0.0, 0.05) == 4
    assert bitstream.startup_cycles([slow, fast], 0.0, 0.05) == 4
    assert bitstream.startup_cycles([fast, [0.0] * 5 + [0.3]], 0.0, 0.05) == 6


def test_startup_needs_an_amplifier():
    with pytest.raises(ValueError):
        bitstream.startup_cycles([], 0.0, 0.05)


# sampling and power
def test_sample_interpolates_and_refuses_outside():
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]
    assert bitstream.sample(times, values, [0.5, 1.5]).tolist() == [1.0, 1.0]
    with pytest.raises(ValueError):
        bitstream.sample(times, values, [2.5])
    with pytest.raises(ValueError):
        bitstream.sample([0.0, 2.0, 1.0], values, [0.5])


def test_power_has_the_source_sign_and_window():
    times = np.linspace(0, 10e-6, 101)
    volts = np.full_like(times, 1.8)
    current = np.where(times < 5e-6, -1e-3, -3e-3)
    assert bitstream.average_power(times, volts, current, 0.0, 4e-6) == pytest.approx(1.8e-3)
    assert bitstream.average_power(times, volts, current, 6e-6, 10e-6) == pytest.approx(5.4e-3)
    assert bitstream.average_power(times, volts, -current, 0.0, 4e-6) == pytest.approx(-1.8e-3)
    with pytest.raises(ValueError):
        bitstream.average_power(times, volts, current, 0.0, 11e-6)


def test_quantize_known_levels():
    w = [-0.5, -0.3, -0.1, 0.0, 0.1, 0.2, 0.4]
    assert list(bitstream.quantize(w)) == [-1.0, -0.5, 0.0, 0.0, 0.0, 0.5, 1.0]


def test_quantize_is_odd():
    w = np.array([0.13, 0.38, 0.3])
    assert list(bitstream.quantize(-w)) == list(-bitstream.quantize(w))


def test_quantize_rejects_nan():
    with pytest.raises(ValueError):
        bitstream.quantize([0.1, float("nan")])


def test_rising_edges_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 0.0, 2.0])
    assert np.allclose(bitstream.rising_edges(times, values, 1.0), [0.5, 3.5])


def test_strobe_errors_count_wrong_side_only():
    times = np.linspace(0, 4e-6, 4001)
    strobes = np.array([1e-6, 2e-6])
    dp = np.where(times < 1.5e-6, 0.30, 0.40)
    dn = np.full_like(times, 0.35)
    right = np.where(times < 1.5e-6, 1.8, 0.0)
    assert bitstream.strobe_errors(times, strobes, dp, dn, right, 1.8) == 0
    assert bitstream.strobe_errors(times, strobes, dp, dn, 1.8 - right, 1.8) == 2
    assert bitstream.strobe_errors(times, strobes, dn + 1e-3, dn, right, 1.8) == 0
