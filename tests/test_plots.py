# ==========================================================================
# test_plots.py  run folders and figures behind the datasheet curves
# ==========================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bitstream  # noqa: E402
import plots  # noqa: E402
import spectrum  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RECORD = 65536
TONE_BIN = 64
TAU = 20e-9
RISE = 300e-9
STOP = 1.5e-6


def sine(level_dbfs, length=RECORD, tone_bin=TONE_BIN):
    amplitude = math.sqrt(2.0 * spectrum.FULL_SCALE_POWER) * 10.0 ** (level_dbfs / 20.0)
    return amplitude * np.sin(2.0 * np.pi * tone_bin * np.arange(length) / length)


def runs(tmp_path, names):
    for name in names:
        (tmp_path / "bench" / name).mkdir(parents=True)
    return tmp_path / "bench"


def settle_run(folder, settle_ns):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"x1_before_v = -0.5\nsettle_ns = {settle_ns}\n")


def step(sign=1.0):
    """Two phi2 pulses, and a first-order step of 1 V from the second one on."""
    times = np.linspace(0.0, STOP, 30001)
    phase = np.where((times > 50e-9) & (times < 150e-9) | (times > RISE), 1.6, 0.0)
    rise = np.where(times < RISE, 0.0, 1.0 - np.exp(-(times - RISE) / TAU))
    return {"time": times, "vod": sign * (-0.5 + rise), "v(p2)": phase}


# spectrum scale
@pytest.mark.parametrize("level", [-6.0, -12.0])
def test_tone_peak_reads_its_level(level):
    frequencies, power = plots.spectrum_dbfs(sine(level))
    peak = int(np.argmax(power))
    assert frequencies[peak] == pytest.approx(1000.0)
    assert power[peak] == pytest.approx(level, abs=0.05)


def test_white_noise_floor_reads_density_times_bandwidth():
    generator = np.random.default_rng(3)
    noise = generator.normal(0.0, 1e-3, RECORD)
    _, power = plots.spectrum_dbfs(noise)
    expected = 10.0 * np.log10(1e-6 / (RECORD / 2) * 2.0044 / spectrum.FULL_SCALE_POWER)
    assert np.mean(power[100:RECORD // 2]) == pytest.approx(expected - 2.5, abs=0.5)


def test_noise_bandwidth_of_the_window():
    assert plots.noise_bandwidth_hz(RECORD) == pytest.approx(2.0044 * spectrum.FS / RECORD, rel=1e-3)


def test_short_record_fails():
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs(np.zeros(100))


# run folders
def test_plain_corner_folder(tmp_path):
    bench = runs(tmp_path, ["tt", "ss_cold", "ss_hot"])
    assert plots.find_run(bench, "tt").name == "tt"
    assert plots.find_run(bench, "ss_cold").name == "ss_cold"


def test_condition_folder(tmp_path):
    bench = runs(tmp_path, ["tt_vin_-0.5", "ss_cold_vin_-0.5", "ss_hot_vin_0.35_sample_4"])
    assert plots.find_run(bench, "tt").name == "tt_vin_-0.5"
    assert plots.find_run(bench, "ss_hot", 4).name == "ss_hot_vin_0.35_sample_4"


def test_sample_needs_a_seed(tmp_path):
    bench = runs(tmp_path, ["tt_sample_1", "tt_sample_2", "ss_cold_sample_1"])
    with pytest.raises(plots.PlotError, match="--seed"):
        plots.find_run(bench, "tt")
    assert plots.find_run(bench, "tt", 2).name == "tt_sample_2"
    assert plots.run_seed(plots.find_run(bench, "tt", 2)) == 2
    assert plots.run_seed(tmp_path / "tt") == 1


def test_two_conditions_are_ambiguous(tmp_path):
    bench = runs(tmp_path, ["tt_vin_0.5", "tt_vin_0.35"])
    with pytest.raises(plots.PlotError, match="2 runs"):
        plots.find_run(bench, "tt")


def test_corner_prefix_is_not_a_match(tmp_path):
    bench = runs(tmp_path, ["ss_cold"])
    with pytest.raises(plots.PlotError, match="no run"):
        plots.find_run(bench, "ss")


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.find_run(tmp_path / "settle", "tt")


# worst settling corner
@pytest.mark.parametrize("slow, fast", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_slowest_corner_in_either_order(tmp_path, slow, fast):
    settle_run(tmp_path / "settle" / slow, 213.79)
    settle_run(tmp_path / "settle" / fast, 150.5)
    corner, folder, settle_ns = plots.worst_settling(tmp_path / "settle", ["tt", "ss_hot"])
    assert (corner, folder.name, settle_ns) == (slow, slow, 213.79)


def test_missing_figure_fails(tmp_path):
    (tmp_path / "settle" / "tt").mkdir(parents=True)
    (tmp_path / "settle" / "tt" / "post.log").write_text("x1_before_v = -0.5\n")
    with pytest.raises(plots.PlotError, match="no settle_ns"):
        plots.worst_settling(tmp_path / "settle", ["tt"])


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "settle" / "tt").mkdir(parents=True)
    (tmp_path / "settle" / "tt" / "post.log").write_text((CASES / "plots_post_garbled.log").read_text())
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.worst_settling(tmp_path / "settle", ["tt"])


def test_missing_corner_fails(tmp_path):
    settle_run(tmp_path / "settle" / "tt", 150.0)
    with pytest.raises(plots.PlotError, match="ss_hot"):
        plots.worst_settling(tmp_path / "settle", ["tt", "ss_hot"])


# settling trace
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_trace_starts_at_last_phi2_rise(sign):
    trace = plots.settling_trace(step(sign))
    assert trace["time"][0] == pytest.approx(0.0, abs=1e-10)
    assert trace["output"][0] == pytest.approx(-0.5 * sign, abs=5e-3)
    assert trace["final"] == pytest.approx(0.5 * sign, abs=1e-6)
    assert trace["band"] == pytest.approx(5e-4, rel=5e-3)
    assert trace["settle"] == pytest.approx(TAU * math.log(2000.0), rel=0.01)


def test_trace_without_phase_fails():
    data = step()
    del data["v(p2)"]
    with pytest.raises(plots.PlotError, match="v\\(p2\\)"):
        plots.settling_trace(data)


def test_garbled_settle_file_fails():
    with pytest.raises(ValueError, match="unreadable number"):
        bitstream.read_wrdata(CASES / "plots_settle_garbled.dat")


# command line
def test_trim_sweep_with_a_missing_code_fails(tmp_path):
    folder = tmp_path / "trimdac" / "tt"
    folder.mkdir(parents=True)
    (folder / "trimdac.dat").write_text((CASES / "plots_trim_short.dat").read_text())
    with pytest.raises(SystemExit, match="codes 0 to 31"):
        plots.main(["--run", str(tmp_path), "--out", str(tmp_path / "png"), "--only", "trim", "--corners", "tt"])


def test_trim_sweep_at_a_missing_corner_fails(tmp_path):
    (tmp_path / "trimdac").mkdir()
    with pytest.raises(SystemExit, match="no run at ss_hot"):
        plots.main(["--run", str(tmp_path), "--out", str(tmp_path / "png"), "--only", "trim", "--corners", "ss_hot"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such record"):
        plots.main(["--only", "spectrum", "--record", str(tmp_path / "none.rec"), "--out", str(tmp_path)])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as error:
        plots.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path)])
    assert error.value.code != 0


def test_unknown_plot_fails(tmp_path):
    with pytest.raises(SystemExit) as error:
        plots.main(["--run", str(tmp_path), "--out", str(tmp_path), "--only", "bode"])
    assert error.value.code != 0


def test_limit_corners():
    assert plots.limit_corners() == ["tt", "ss_cold", "ss_hot", "ff_cold"]
