# ==========================================================================
# plots.py  datasheet curves from one sign-off run
# ==========================================================================
import argparse
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import settle_post  # noqa: E402
import settling  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402

LIMITS = ROOT / "signoff" / "lodrift.limits.toml"
PLOTS = ("spectrum", "level", "trim", "settling")
LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, 0)
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


class PlotError(Exception):
    pass


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------
def limit_corners(path=LIMITS):
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    names = [entry.get("name") for entry in entries]
    if not names or not all(names):
        raise PlotError(f"{path}: no named corners")
    return names


def find_run(bench_folder, corner, seed=None):
    """The one run folder of a bench at a corner, with any conditions, and a sample if seed is given.

    signoff names a run CORNER, then _NAME_VALUE for each condition and
    _sample_N for a mismatch sample, so ss_cold never matches a search for ss.
    """
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder}: no such run folder")
    pattern = re.compile(re.escape(corner) + r"((?:_(?!sample_)[A-Za-z][A-Za-z0-9]*_[-+0-9.eE]+[A-Za-z]*)*)(?:_sample_(\d+))?")
    found = []
    for folder in sorted(bench_folder.iterdir()):
        match = pattern.fullmatch(folder.name)
        if folder.is_dir() and match:
            sample = int(match[2]) if match[2] else None
            if seed is None or sample == seed:
                found.append(folder)
    if not found:
        wanted = corner + (f" sample {seed}" if seed is not None else "")
        raise PlotError(f"{bench_folder}: no run at {wanted}")
    if len(found) > 1:
        names = ", ".join(folder.name for folder in found)
        raise PlotError(f"{bench_folder}: {len(found)} runs at {corner} ({names}); name one with --seed")
    return found[0]


def run_seed(folder):
    """Model noise seed of a run folder: its sample, or 1 as in a nominal run."""
    match = re.search(r"_sample_(\d+)$", Path(folder).name)
    return int(match[1]) if match else 1


def printed_figure(folder, name):
    """A figure that a bench or its post script printed as 'name = number'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    for log in ("post.log", "run.log"):
        path = Path(folder) / log
        if path.is_file():
            found = pattern.findall(path.read_text(errors="replace"))
            if found:
                try:
                    return float(found[-1])
                except ValueError:
                    raise PlotError(f"{path}: {name} is not a number: {found[-1]!r}") from None
    raise PlotError(f"{folder}: no {name} in post.log or run.log")


def worst_settling(settle_folder, corners):
    """(corner, folder, settle_ns) of the slowest settling over the corners."""
    runs = []
    for corner in corners:
        folder = find_run(settle_folder, corner)
        runs.append((corner, folder, printed_figure(folder, "settle_ns")))
    return max(runs, key=lambda run: run[2])


# --------------------------------------------------------------------------
# Measurements
# --------------------------------------------------------------------------
def spectrum_dbfs(levels):
    """Frequencies (Hz) and power a bin in dBFS, scaled so that a tone's peak reads its level."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 1024:
        raise PlotError("record too short for a spectrum")
    power = spectrum.power_spectrum(levels) * window_bins(levels.size)
    frequencies = np.arange(power.size) * spectrum.FS / levels.size
    with np.errstate(divide="ignore"):
        return frequencies, 10.0 * np.log10(power / spectrum.FULL_SCALE_POWER)


def window_bins(length):
    """Noise bandwidth of the window, in bins."""
    taper = spectrum.window(length)
    return length * np.sum(taper ** 2) / np.sum(taper) ** 2


def noise_bandwidth_hz(length):
    return window_bins(length) * spectrum.FS / length


def settling_trace(data):
    """Differential output against time from the last phi2 rise, with the band that settle_post applies."""
    try:
        times, output, phase = data["time"], data["vod"], data["v(p2)"]
    except KeyError as error:
        raise PlotError(f"settling data has no column {error}") from None
    try:
        start = settle_post.last_rise(times, phase, phase.max() / 2)
        window = (times[-1] - settle_post.FINAL_WINDOW, times[-1])
        settle = settling.settling_time(times, output, start, window, settle_post.TOLERANCE)
    except ValueError as error:
        raise PlotError(f"settling data: {error}") from None
    final = float(output[times >= window[0]].mean())
    initial = float(np.interp(start, times, output))
    keep = times >= start
    return {
        "time": times[keep] - start,
        "output": output[keep],
        "final": final,
        "band": abs(final - initial) * settle_post.TOLERANCE,
        "settle": settle,
    }


def level_sweep(params, work, seed, levels=LEVELS_DBFS):
    """Model SNDR (dB) at each input level (dBFS), one fixed noise seed."""
    import simulate

    # A binary left from an earlier sweep may hold an older model, so compile afresh.
    work.mkdir(parents=True, exist_ok=True)
    (work / "tone_tb.vvp").unlink(missing_ok=True)
    ratios = []
    for level in levels:
        record = simulate.tone(work, params, simulate.dbfs_amplitude(level), seed, f"level_{level:+d}")
        ratios.append(spectrum.sndr(record, simulate.TONE_BIN)[0])
    return np.array(levels, dtype=float), np.array(ratios)


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
def figure(rows=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot, *pyplot.subplots(rows, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI)


def save(pyplot, chart, path):
    chart.tight_layout()
    chart.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(chart)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def draw_spectrum(record, path, label):
    levels = spectrum.read_record(record)
    frequencies, power = spectrum_dbfs(levels)
    from simulate import TONE_BIN

    ratio, tone = spectrum.sndr(levels, TONE_BIN)
    pyplot, chart, axes = figure()
    axes.semilogx(frequencies[1:], power[1:], linewidth=0.5, color="tab:blue")
    axes.axvspan(frequencies[1], spectrum.BAND, color="tab:green", alpha=0.08)
    axes.axvline(spectrum.BAND, color="tab:green", linewidth=1.0)
    axes.text(spectrum.BAND * 1.1, -20, "4 kHz band", color="tab:green")
    axes.text(frequencies[1] * 1.3, -20, f"SNDR {ratio:.1f} dB\ntone {tone:.2f} dBFS")
    axes.set_xlim(frequencies[1], spectrum.FS / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(f"Power (dBFS in {noise_bandwidth_hz(levels.size):.1f} Hz)")
    axes.set_title("Model output spectrum, -6 dBFS 1 kHz tone" + f", {label}" * bool(label))
    save(pyplot, chart, path)


def draw_levels(levels, ratios, path, label):
    pyplot, chart, axes = figure()
    axes.plot(levels, ratios, marker="o", markersize=3, color="tab:blue")
    axes.set_xlim(-100, 0)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 4 kHz (dB)")
    axes.set_title(f"Model SNDR against input level, 1 kHz tone, {label}")
    save(pyplot, chart, path)


def draw_trim(sweeps, path):
    pyplot, chart, axes = figure()
    for corner, offsets in sweeps.items():
        codes = sorted(offsets)
        axes.plot(codes, [offsets[code] * 1e3 for code in codes], marker=".", linewidth=0.8, label=corner)
    axes.set_xlim(0, trim.CODES - 1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Input-referred offset (mV)")
    axes.set_title("Trim DAC transfer at each corner")
    axes.legend(fontsize=8)
    save(pyplot, chart, path)


def draw_settling(trace, path, corner):
    pyplot, chart, (top, bottom) = figure(rows=2)
    time_ns = trace["time"] * 1e9
    top.plot(time_ns, trace["output"], linewidth=0.8, color="tab:blue")
    top.set_ylabel("Differential output (V)")
    top.set_title(f"int1 settling in phi2, full DAC step, {corner}")

    error_mv = (trace["output"] - trace["final"]) * 1e3
    band_mv = trace["band"] * 1e3
    bottom.plot(time_ns, error_mv, linewidth=0.8, color="tab:blue")
    bottom.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.15)
    bottom.axvline(trace["settle"] * 1e9, color="tab:red", linewidth=0.8)
    bottom.text(trace["settle"] * 1e9, 6 * band_mv, f" {trace['settle'] * 1e9:.0f} ns to 0.05%", color="tab:red")
    bottom.set_ylim(-10 * band_mv, 10 * band_mv)
    bottom.set_xlabel("Time from phi2 rise (ns)")
    bottom.set_ylabel("Error from final value (mV)")
    for axes in (top, bottom):
        axes.set_xlim(0, time_ns[-1])
    save(pyplot, chart, path)


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------
def plot_spectrum(arguments):
    if arguments.record:
        record, label = Path(arguments.record), ""
    else:
        folder = find_run(Path(arguments.run) / "model_sndr", arguments.corner, arguments.seed)
        record, label = folder / "sndr.rec", folder.name.replace("_", " ")
    if not record.is_file():
        raise PlotError(f"{record}: no such record")
    print(f"spectrum from {record}")
    try:
        draw_spectrum(record, arguments.out / "spectrum_m6dbfs.png", label)
    except ValueError as error:
        raise PlotError(str(error)) from None


def plot_levels(arguments):
    folder = find_run(Path(arguments.run) / "model_sndr", arguments.corner, arguments.seed)
    params = (folder / "model.params").resolve()
    if not params.is_file():
        raise PlotError(f"{params}: no such parameter file")
    seed = run_seed(folder)
    print(f"level sweep from {params}, noise seed {seed}")
    begin = time.monotonic()
    try:
        levels, ratios = level_sweep(params, Path(arguments.work).resolve(), seed)
    except ValueError as error:
        raise PlotError(f"level sweep: {error}") from None
    for level, ratio in zip(levels, ratios):
        print(f"  {level:6.0f} dBFS  {ratio:7.2f} dB")
    print(f"  {len(levels)} model runs in {time.monotonic() - begin:.1f} s")
    draw_levels(levels, ratios, arguments.out / "sndr_vs_level.png", folder.name.replace("_", " "))


def plot_trim(arguments):
    sweeps = {}
    for corner in arguments.corners:
        folder = find_run(Path(arguments.run) / "trimdac", corner)
        print(f"trim sweep from {folder}")
        try:
            sweeps[corner] = trim.read_sweep(folder / "trimdac.dat")
        except ValueError as error:
            raise PlotError(str(error)) from None
        if sorted(sweeps[corner]) != list(range(trim.CODES)):
            raise PlotError(f"{folder}/trimdac.dat: a sweep needs each of the codes 0 to {trim.CODES - 1}")
    draw_trim(sweeps, arguments.out / "trim_transfer.png")


def plot_settling(arguments):
    import bitstream

    corner, folder, settle_ns = worst_settling(Path(arguments.run) / "settle", arguments.corners)
    print(f"settling from {folder} (slowest of {', '.join(arguments.corners)}, settle_ns = {settle_ns:g})")
    try:
        trace = settling_trace(bitstream.read_wrdata(folder / "settle.dat"))
    except ValueError as error:
        raise PlotError(str(error)) from None
    if abs(trace["settle"] * 1e9 - settle_ns) > 0.01 * settle_ns:
        raise PlotError(f"{folder}: settle.dat gives {trace['settle'] * 1e9:.2f} ns against settle_ns = {settle_ns:g}")
    draw_settling(trace, arguments.out / "settling.png", corner)


STEPS = {"spectrum": plot_spectrum, "level": plot_levels, "trim": plot_trim, "settling": plot_settling}


def parse(argv):
    parser = argparse.ArgumentParser(description="datasheet curves from one sign-off run")
    parser.add_argument("--run", help="spec folder of a sign-off run (build/signoff/lodrift/spec)")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--only", help=f"comma list of {', '.join(PLOTS)}")
    parser.add_argument("--record", help="model record for the spectrum in place of the run's")
    parser.add_argument("--corner", default="tt", help="corner of the model plots (default tt)")
    parser.add_argument("--seed", type=int, help="mismatch sample of the model plots")
    parser.add_argument("--corners", help="comma list of corners for trim and settling (default the limits' corners)")
    parser.add_argument("--work", default=str(ROOT / "build" / "plots"), help="scratch folder of the level sweep")
    arguments = parser.parse_args(argv)

    arguments.only = arguments.only.split(",") if arguments.only else list(PLOTS)
    unknown = [name for name in arguments.only if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    if arguments.record and arguments.only != ["spectrum"]:
        parser.error("--record goes with --only spectrum")
    if not arguments.run and not arguments.record:
        parser.error("--run is needed")
    if arguments.run and not Path(arguments.run).is_dir():
        parser.error(f"{arguments.run}: no such run folder")
    return arguments


def main(argv=None):
    arguments = parse(argv)
    try:
        arguments.corners = arguments.corners.split(",") if arguments.corners else limit_corners()
        arguments.out.mkdir(parents=True, exist_ok=True)
        for name in arguments.only:
            STEPS[name](arguments)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
