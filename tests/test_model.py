# ==========================================================================
# test_model.py  loop model on the design values
# ==========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402
import spectrum  # noqa: E402

NOMINAL = ROOT / "model" / "nominal.params"


def changed(folder, name, value):
    lines = [f"{name} {value}" if line.split()[:1] == [name] else line
             for line in NOMINAL.read_text().splitlines()]
    path = folder / f"{name}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_dc_input_is_followed(tmp_path):
    levels = simulate.tone(tmp_path, NOMINAL, 0.0, 1, "dc", samples=4096, dc=0.35, noise=0)
    assert levels.mean() == pytest.approx(0.35 + 0.125e-3, abs=0.5 / 4096)


def test_negative_input_keeps_its_sign(tmp_path):
    levels = simulate.tone(tmp_path, NOMINAL, 0.0, 1, "dc", samples=4096, dc=-0.5, noise=0)
    assert levels.mean() == pytest.approx(-0.5 + 0.125e-3, abs=0.5 / 4096)


def test_trim_code_moves_the_output(tmp_path):
    low = simulate.tone(tmp_path, NOMINAL, 0.0, 1, "low", samples=65536, trim=0, noise=0).mean()
    high = simulate.tone(tmp_path, NOMINAL, 0.0, 1, "high", samples=65536, trim=31, noise=0).mean()
    assert low == pytest.approx(-3.875e-3, abs=20e-6)
    assert high == pytest.approx(3.875e-3, abs=20e-6)


def test_tone_on_design_values(tmp_path):
    levels = simulate.tone(tmp_path, NOMINAL, simulate.dbfs_amplitude(-6), 1, "tone")
    ratio, level = spectrum.sndr(levels, simulate.TONE_BIN)
    assert level == pytest.approx(-6.0, abs=0.05)
    assert ratio > 85


def test_short_sampling_unit_distorts(tmp_path):
    params = changed(tmp_path, "cs1_p0", "50e-15")
    levels = simulate.tone(tmp_path, params, simulate.dbfs_amplitude(-6), 1, "tone")
    ratio, _ = spectrum.sndr(levels, simulate.TONE_BIN)
    assert ratio < 60


def test_missing_parameter_fails(tmp_path):
    lines = [line for line in NOMINAL.read_text().splitlines() if not line.startswith("gain_ota1")]
    path = tmp_path / "short.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        simulate.tone(tmp_path, path, 0.0, 1, "dc", samples=128)
