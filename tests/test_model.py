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
CASES = ROOT / "tests" / "cases"


def changed(folder, name, value, **others):
    values = {name: value, **others}
    lines = [f"{line.split()[0]} {values[line.split()[0]]}" if line.split()[:1] and line.split()[0] in values else line
             for line in NOMINAL.read_text().splitlines()]
    path = folder / ("_".join(values) + "_" + "_".join(str(value) for value in values.values()) + ".params")
    path.write_text("\n".join(lines) + "\n")
    return path


def sndr_m60(folder, params, name):
    levels = simulate.tone(folder, params, simulate.dbfs_amplitude(-60), 1, name)
    return spectrum.sndr(levels, simulate.TONE_BIN)[0]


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


@pytest.mark.parametrize("name", ["gain_ota1", "ctop", "chop_leak", "noise_flicker_fs2"])
def test_missing_parameter_fails(tmp_path, name):
    lines = [line for line in NOMINAL.read_text().splitlines() if line.split()[:1] != [name]]
    path = tmp_path / "short.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        simulate.tone(tmp_path, path, 0.0, 1, "dc", samples=128)


def test_top_plate_raises_kt_noise(tmp_path):
    quiet = {"noise_white_ota1": 0, "noise_flicker_inband": 0}
    alone = sndr_m60(tmp_path, changed(tmp_path, "ctop", "2e-12", noise_flicker_fs2=0, **quiet), "alone")
    doubled = sndr_m60(tmp_path, changed(tmp_path, "ctop", "4e-12", noise_flicker_fs2=0, **quiet), "doubled")

    # kT/C of 6.5e-11 V^2 in band, about 40% of the noise at -60 dBFS,
    # doubles with the top plate, a drop of about 1.9 dB
    assert 1.4 < alone - doubled < 2.6


def test_top_plate_raises_ota1_white_noise_squared(tmp_path):
    loud = {"temperature_k": 1e-3, "noise_white_ota1": 2e-15, "noise_flicker_inband": 0, "noise_flicker_fs2": 0}
    alone = sndr_m60(tmp_path, changed(tmp_path, "ctop", "2e-12", **loud), "alone")
    wider = sndr_m60(tmp_path, changed(tmp_path, "ctop", "2.828e-12", **loud), "wider")

    # 3.3e-10 V^2 of white noise doubles with a top plate of sqrt(2) Cs1
    assert 2.4 < alone - wider < 3.2


def test_fs2_flicker_adds_noise(tmp_path):
    quiet = {"noise_white_ota1": 0, "noise_flicker_inband": 0, "temperature_k": 1e-3}
    without = sndr_m60(tmp_path, changed(tmp_path, "noise_flicker_fs2", "0", ctop="2e-12", **quiet), "without")
    folded = sndr_m60(tmp_path, changed(tmp_path, "noise_flicker_fs2", "1.2e-10", ctop="2e-12", **quiet), "folded")

    # 1.2e-10 V^2 in band over about 1.6e-11 V^2 of quantization noise
    assert 8 < without - folded < 11


def open_loop_x1(folder, leak, cycles):
    """x1 of the model after some cycles with the DAC off, from tests/cases/model_x1_tb.sv."""
    binary = simulate.compile_top(folder, "model_x1_tb", [simulate.MODEL, CASES / "model_x1_tb.sv"])
    params = changed(folder, "chop_leak", leak, vref=0)
    output = simulate.run(binary, folder, params=params, cycles=cycles, noise=0)
    return float(output.split("x1 = ")[1].split()[0])


@pytest.mark.parametrize("leak", [0.0, 0.03])
def test_chopper_leak_on_x1(tmp_path, leak):
    # design values: a1 = 1, beta1 = 4 / 8.8, gain 2000, input 1 mV plus
    # the 125 uV of code 16
    beta = 4 / 8.8
    hold = (1 + 1 / 2000) / (1 + 1 / (2000 * beta))
    step = 1.125e-3 / (1 + 1 / (2000 * beta))
    x1 = 0.0
    for _ in range(10):
        x1 = (1 - leak) * (hold * x1 + step)
    assert open_loop_x1(tmp_path, leak, 10) == pytest.approx(x1, rel=1e-6)


def test_leak_keeps_the_dc_input(tmp_path):
    leaky = changed(tmp_path, "chop_leak", "0.05")
    levels = simulate.tone(tmp_path, leaky, 0.0, 1, "dc", samples=4096, dc=0.35, noise=0)
    assert levels.mean() == pytest.approx(0.35 + 0.125e-3, abs=0.5 / 4096)
