# ==========================================================================
# test_spectrum.py  SNDR, offset and record reading on known signals
# ==========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bitstream  # noqa: E402
import spectrum  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LENGTH = 65536
TIME = np.arange(LENGTH)


def tone(amplitude, bin_, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * TIME / LENGTH + phase)


# SNDR
def test_tone_and_harmonic_of_known_ratio():
    ratio, level = spectrum.sndr(tone(0.5, 64) + tone(0.005, 192, 0.3), 64)
    assert ratio == pytest.approx(40.0, abs=0.1)
    assert level == pytest.approx(-6.02, abs=0.05)


def test_tone_amplitude_factor_of_two_is_seen():
    ratio, level = spectrum.sndr(tone(1.0, 64) + tone(0.005, 192, 0.3), 64)
    assert ratio == pytest.approx(46.02, abs=0.1)
    assert level == pytest.approx(0.0, abs=0.05)


def test_spur_above_band_is_not_counted():
    ratio, _ = spectrum.sndr(tone(0.5, 64) + tone(0.005, 192) + tone(0.5, 2000), 64)
    assert ratio == pytest.approx(40.0, abs=0.1)


def test_offset_is_not_noise():
    ratio, _ = spectrum.sndr(0.01 + tone(0.5, 64) + tone(0.005, 192), 64)
    assert ratio == pytest.approx(40.0, abs=0.1)


def test_white_noise_of_known_power():
    noise = np.random.default_rng(5).normal(0.0, 0.01, LENGTH)
    ratio, _ = spectrum.sndr(tone(0.5, 64) + noise, 64)
    band = spectrum.band_bins(LENGTH) / (LENGTH / 2)
    assert ratio == pytest.approx(10 * np.log10(0.125 / (1e-4 * band)), abs=0.5)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(tone(0.5, 400), 400)


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(np.zeros(100), 64)


# offset, worst and records
def test_offset_keeps_sign():
    assert spectrum.offset([0.5, 0.0, 0.0, 0.0]) == pytest.approx(0.125)
    assert spectrum.offset([-0.5, 0.0, 0.0, 0.0]) == pytest.approx(-0.125)


@pytest.mark.parametrize("figures", [[72.5, 80.1], [80.1, 72.5]])
def test_worst_in_both_orders(figures):
    assert spectrum.worst(figures) == 72.5
    assert spectrum.worst(figures, lowest=False) == 80.1


def test_record_levels_in_volts():
    assert list(spectrum.read_record(CASES / "record_small.rec")) == [0.0, 0.5, -0.5, 1.0]


@pytest.mark.parametrize("name", ["record_garbled.rec", "record_out_of_range.rec", "no_such_record.rec"])
def test_bad_record_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        spectrum.read_record(CASES / name)


# ramp-weighted estimate of the calibration window
def test_ramp_weights_early_outputs_most():
    early = np.zeros(128)
    early[0] = 0.5
    late = early[::-1]
    assert bitstream.ramp_weighted_mean(early) == pytest.approx(0.5 * 127 / 8128)
    assert bitstream.ramp_weighted_mean(late) == pytest.approx(0.0)
    assert bitstream.ramp_weighted_mean(-early) == pytest.approx(-0.5 * 127 / 8128)


def test_ramp_of_constant_is_constant():
    assert bitstream.ramp_weighted_mean(np.full(128, 0.35)) == pytest.approx(0.35)
