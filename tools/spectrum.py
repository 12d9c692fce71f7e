# ==========================================================================
# spectrum.py  FFT, SNDR and offset of a modulator record
# ==========================================================================
"""Spectral figures of a bitstream record sampled at fs.

The record length puts the test tone exactly on a bin. A four-term
Blackman-Harris window keeps the shaped quantization noise above the band
from leaking into it. The tone's power is the sum over its main lobe, and
the noise and distortion are the rest of the band apart from the lobe at
DC, which holds the offset. The noise under the tone's own lobe is not
counted, which reads about 0.15 dB high on white noise.
"""

from pathlib import Path

import numpy as np

FS = 1.024e6
BAND = 4000.0
STEP = 0.5
FULL_SCALE_POWER = 0.5          # a +/-1.0 V sine
LOBE = 4                        # bins each side of a tone, Blackman-Harris
WEIGHTS = (0.35875, 0.48829, 0.14128, 0.01168)


def read_record(path):
    """Output levels of a record, one integer (sum of D - 2) a line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no record {path}")
    levels = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        try:
            level = int(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: not an output level: {text!r}") from None
        if not -2 <= level <= 2:
            raise ValueError(f"{path}:{number}: level {level} outside -2..2")
        levels.append(level)
    if not levels:
        raise ValueError(f"{path}: empty record")
    return np.array(levels) * STEP


def window(length):
    phase = 2.0 * np.pi * np.arange(length) / length
    return sum((-1) ** index * weight * np.cos(index * phase) for index, weight in enumerate(WEIGHTS))


def power_spectrum(signal):
    """One-sided power a bin, scaled so that a sine of amplitude A sums to A^2/2."""
    signal = np.asarray(signal, dtype=float)
    taper = window(len(signal))
    spectrum = np.abs(np.fft.rfft(signal * taper)) ** 2
    return 2.0 * spectrum / (len(signal) * np.sum(taper ** 2))


def band_bins(length, fs=FS, band=BAND):
    return int(np.floor(band * length / fs))


def sndr(signal, tone_bin, fs=FS, band=BAND):
    """SNDR in dB of a tone on bin tone_bin, and the tone's power in dBFS."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or len(signal) < 1024:
        raise ValueError("record too short for a spectrum")
    power = power_spectrum(signal)
    top = band_bins(len(signal), fs, band)
    if not (LOBE < tone_bin - LOBE and tone_bin + LOBE <= top):
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {top} bins")
    tone = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    noise_bins = [index for index in range(LOBE + 1, top + 1) if abs(index - tone_bin) > LOBE]
    noise = power[noise_bins].sum()
    if tone <= 0.0 or noise <= 0.0:
        raise ValueError("no tone or no noise in the band")
    return 10.0 * np.log10(tone / noise), 10.0 * np.log10(tone / FULL_SCALE_POWER)


def offset(signal):
    """Plain mean of the output levels, in volts."""
    signal = np.asarray(signal, dtype=float)
    if signal.size == 0:
        raise ValueError("empty record")
    return float(signal.mean())


def worst(figures, lowest=True):
    """Lowest (or highest) of several figures."""
    figures = list(figures)
    if not figures:
        raise ValueError("no figures")
    return min(figures) if lowest else max(figures)
