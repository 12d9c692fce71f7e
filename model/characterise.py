# ==========================================================================
# characterise.py  block figures and parameter file of the loop model
# ==========================================================================
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import netlist  # noqa: E402
import noise_ota1_post as noise  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)

KELVIN = 273.15
UNITS = 4
TRIM_BITS = 5
CODES = 32
SLEW_FROM = 22e-9       # s, 2 ns after the test step starts
READS = range(2, 7)     # x1 read at the end of phi1 of cycles 2 to 6

# --------------------------------------------------------------------------
# Decks and ngspice
# --------------------------------------------------------------------------


def write_deck(name, folder, header, cells):
    """The deck of model/decks at this corner: kit header, leaf cells, parents."""
    title, *body = (DECKS / f"{name}.sp").read_text().splitlines()
    lines = [title, f".include {header}", f".include {cells}"]
    for line in body:
        match = INCLUDE.match(line.strip())
        target = match.group(1).strip("'\"") if match else ""
        if match and not target.startswith("/"):
            lines.append(f".include {(DECKS / target).resolve()}")
        else:
            lines.append(line)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(name, folder, header, cells):
    """Log of one ngspice run, with its CPU time on stderr."""
    deck = write_deck(name, folder, header, cells)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / f"{name}.log").read_text()
    print(f"characterise: {name} took {cpu:.1f} s of CPU", file=sys.stderr)
    check_log(text, status, deck)
    return text


def check_log(text, status, deck):
    """Raise ValueError when the run exited badly or its log reports a failure."""
    failure = FAILURE.search(text)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise ValueError(f"ngspice failed on {deck} ({reason})")


def figures(text, names):
    """{name: value} of the named "name = number" lines; each must appear once and be finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name}: unreadable value {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    return found


def read_columns(path):
    """Columns of a wrdata file with vector names, by name."""
    try:
        return noise.read_columns(path)
    except (OSError, ValueError, IndexError) as error:
        raise ValueError(f"{path}: {error}") from None


# --------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------


def capacitors(values):
    """Capacitors of both integrators from the currents of the caps deck, F.

    D(k) high puts positive unit k and the three other negative units on
    VREFP. TRIM bit b set puts its negative caps and the other bits'
    positive caps on VTP. ctop is the mean of the two top-plate nodes.
    """
    negative_sum = sum(values[f"unit{k}_sn"] for k in range(UNITS)) / (UNITS - 1)
    positive_trim = sum(values[f"trim{b}_sp"] for b in range(TRIM_BITS)) / (TRIM_BITS - 1)
    caps = {
        "cs1_p": [values[f"unit{k}_sp"] for k in range(UNITS)],
        "cs1_n": [negative_sum - values[f"unit{k}_sn"] for k in range(UNITS)],
        "ct_p": [positive_trim - values[f"trim{b}_sp"] for b in range(TRIM_BITS)],
        "ct_n": [values[f"trim{b}_sn"] for b in range(TRIM_BITS)],
        "cf1_p": values["cf1_sp"],
        "cf1_n": values["cf1_sn"],
        "ctop": values["top1"],
    }
    parasitic_p = values["total1_sp"] - sum(caps["cs1_p"]) - caps["cf1_p"]
    parasitic_n = values["total1_sn"] - sum(caps["cs1_n"]) - caps["cf1_n"]
    caps["cp1"] = (parasitic_p + parasitic_n) / 2
    caps["cs2"] = (values["cs2_sp"] + values["cs2_sn"]) / 2
    caps["cf2"] = (values["cf2_sp"] + values["cf2_sn"]) / 2
    caps["cp2"] = (values["total2_sp"] + values["total2_sn"]) / 2 - caps["cs2"] - caps["cf2"]
    for name, value in caps.items():
        if min(np.atleast_1d(value)) <= 0:
            raise ValueError(f"capacitance {name} is not positive: {value}")
    cs1 = (sum(caps["cs1_p"]) + sum(caps["cs1_n"])) / 2
    if caps["ctop"] < cs1:
        raise ValueError(f"the top-plate node reads {caps['ctop']:.4g} F, less than Cs1 ({cs1:.4g} F)")
    return caps


def a1_of(caps):
    return sum(p / caps["cf1_p"] + n / caps["cf1_n"] for p, n in zip(caps["cs1_p"], caps["cs1_n"])) / 2


def beta1_of(caps):
    feedback = caps["cf1_p"] + caps["cf1_n"]
    return feedback / (feedback + sum(caps["cs1_p"]) + sum(caps["cs1_n"]) + 2 * caps["cp1"])


# --------------------------------------------------------------------------
# Offset and trim
# --------------------------------------------------------------------------


def bit_signs(code):
    """+1 for each set bit of a trim code, -1 for each clear one, LSB first."""
    return [2 * ((code >> bit) & 1) - 1 for bit in range(TRIM_BITS)]


def trim_weights(caps):
    """Input-referred weight of each trim bit for 1 V between VTP and VCM, LSB first."""
    a1 = a1_of(caps)
    return [(p / caps["cf1_p"] + n / caps["cf1_n"]) / a1 for p, n in zip(caps["ct_p"], caps["ct_n"])]


def trim_levels(weights, vt):
    """Input-referred trim contribution of each code, V. A set bit adds its weight, a clear one subtracts it."""
    return [vt * float(np.dot(bit_signs(code), weights)) for code in range(CODES)]


def read_codes(text, reads, vdd):
    """{read: trim code} from the "code_N = b0 b1 b2 b3 b4" lines of the offset deck, levels in V."""
    codes = {}
    for line in text.splitlines():
        match = re.match(r"^\s*code_(\d+)\s*=(.*)$", line)
        if not match or int(match.group(1)) not in reads:
            continue
        read = int(match.group(1))
        if read in codes:
            raise ValueError(f"code_{read} printed twice")
        try:
            levels = [float(word) for word in match.group(2).split()]
        except ValueError:
            raise ValueError(f"code_{read}: unreadable levels {match.group(2).strip()!r}") from None
        if len(levels) != TRIM_BITS:
            raise ValueError(f"code_{read}: {len(levels)} bit levels")
        if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
            raise ValueError(f"code_{read}: a trim bit is between levels ({levels})")
        codes[read] = sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)
    missing = [f"code_{read}" for read in reads if read not in codes]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    return codes


def trim_fit(values, codes, reads, vdd, scale, weights):
    """Integrator leak, trim reference (V) and the offset of each chopper state (V) from single integrations.

    x1 is read once a cycle, and each read is h (x1 + scale (offset +
    vt level)) of the one before. h is what x1 keeps through a chopper
    toggle, scale turns the input into one step of x1, the offset is that
    of the chopper state read with x1, and the level that of the cycle's
    code with the bit weights given for 1 V. The reads must fix all four.
    """
    states = [values[f"chop_{read}"] > vdd / 2 for read in reads]
    for read, state, following in zip(reads, states, states[1:]):
        if state == following:
            raise ValueError(f"the chopper did not toggle between the reads of cycles {read} and {read + 1}")
    rows = [[values[f"x1_{read}"], float(np.dot(bit_signs(codes[read]), weights)),
             1.0 if high else 0.0, 0.0 if high else 1.0] for read, high in zip(reads[:-1], states)]
    matrix = np.array(rows, dtype=float)
    if np.linalg.matrix_rank(matrix) < 4:
        raise ValueError("the trim reads do not fix the leak, the trim reference and both chopper states")
    following = np.array([values[f"x1_{read}"] for read in reads[1:]])
    solution, *_ = np.linalg.lstsq(matrix, following, rcond=None)
    kept = float(solution[0])
    if not kept > 0.5:
        raise ValueError(f"x1 keeps {kept:.4g} of itself through a chopper toggle")

    # x1 cannot grow through a toggle. Where the reads put h above one (a
    # few uV of read error on a core with little leak, or x1 stepping by
    # 0.1 V a cycle on a DAC of unequal units), h is held at one and the
    # other three are fitted again.
    if kept > 1:
        kept = 1.0
        rest, *_ = np.linalg.lstsq(matrix[:, 1:], following - matrix[:, 0], rcond=None)
        solution = np.concatenate(([kept], rest))
    per_input = kept * scale
    vt = float(solution[1]) / per_input
    if not 0 < vt < 0.1:
        raise ValueError(f"the trim reference reads {vt:.4g} V")
    return 1.0 - kept, vt, float(solution[2]) / per_input, float(solution[3]) / per_input


# --------------------------------------------------------------------------
# Amplifiers
# --------------------------------------------------------------------------


def low_frequency_gain(columns, stem):
    gain = columns[f"real(gain{stem})"][0] + 1j * columns[f"imag(gain{stem})"][0]
    if not abs(gain) > 1:
        raise ValueError(f"amplifier {stem} has a gain of {abs(gain):.3g}")
    return abs(gain)


def gain_bandwidth(freqs, gain):
    """Gain-bandwidth product of an amplifier from its -20 dB/decade stretch, Hz.

    The median of |A| f is taken where |A| lies between 10 and 100, above
    the dominant pole and below the second one.
    """
    magnitude = np.abs(np.asarray(gain))
    freqs = np.asarray(freqs, dtype=float)
    stretch = (magnitude >= 10) & (magnitude <= 100)
    if np.count_nonzero(stretch) < 3:
        raise ValueError("the amplifier's gain has no stretch between 10 and 100 in the sweep")
    return float(np.median(magnitude[stretch] * freqs[stretch]))


# The gain is read at the amplifier's pins inside its own closed network, so
# the product carries the real load. Neither the closed loop's -3 dB point
# nor the unity crossing is used: int2's transfer has a capacitive floor
# near 0.8 above 50 MHz, and the gain read at ota2's pins turns up again
# above 40 MHz, so with some mismatch seeds neither crossing exists.
def unity_gain_bandwidth(columns, stem):
    gain = columns[f"real(gain{stem})"] + 1j * columns[f"imag(gain{stem})"]
    return gain_bandwidth(columns["frequency"], gain)


def largest_slope(time, signal, start):
    """Largest |dV/dt| after start, over 1 ns differences on a 0.25 ns grid, V/s."""
    grid = np.arange(start, time[-1], 0.25e-9)
    if grid.size < 10:
        raise ValueError("the step record is too short")
    values = np.interp(grid, time, signal)
    slopes = (values[4:] - values[:-4]) / (grid[4:] - grid[:-4])
    return float(np.max(np.abs(slopes)))


def folded_flicker(freqs, density):
    """In-band power that a chopper at fs/2 brings down from a flicker density, V^2."""
    return noise.log_interp(noise.FS / 2, freqs, density) * noise.BAND


def ota1_noise(folder, cells_text):
    """ota1 noise at its input, estimates from .noise as the noise bench forms them.

    White density (V^2/Hz), in-band flicker of the devices outside the
    choppers (V^2), and the flicker density of those inside at fs/2 times
    the band (V^2), which the chopper brings into band.
    """
    inside = noise.inside_choppers(netlist.subckt_mosfets(cells_text, "ota1"))
    spectra = noise.read_raw(folder / "loops_noise.raw")
    freqs = spectra["frequency"]
    thermal, flicker_inside, flicker_outside = noise.device_densities(spectra, inside)
    white = noise.log_interp(noise.WHITE_AT, freqs, thermal)
    flicker = noise.integrate(freqs, flicker_outside, noise.LOWEST, noise.BAND)
    folded = folded_flicker(freqs, flicker_inside)
    if not (white > 0 and flicker > 0 and folded > 0):
        raise ValueError(f"ota1 noise is not positive: white {white}, flicker {flicker}, flicker at fs/2 {folded}")
    return white, flicker, folded


def swing_edge_gain(values):
    """Lower of ota1's gains with its output held +0.5 and -0.5 V apart.

    The deck reads no operating point at the holds, to save two solves. A
    hold that the output cannot reach leaves ota1 in saturation, where its
    gain falls below ten.
    """
    for side in ("high", "low"):
        if not values[f"gain1_{side}"] > 10:
            raise ValueError(f"ota1 has a gain of {values[f'gain1_{side}']:.3g} at the {side} swing edge")
    return min(values["gain1_high"], values["gain1_low"])


# --------------------------------------------------------------------------
# Comparators
# --------------------------------------------------------------------------


def comparator_offset(w_low, w_high, pre_low, pre_high, threshold):
    """w at which the preamplifier outputs cross zero, less the threshold, V."""
    if abs(pre_high - pre_low) < 1e-4:
        raise ValueError("the preamplifier outputs do not move with w")
    crossing = w_low - pre_low * (w_high - w_low) / (pre_high - pre_low)
    return crossing - threshold


# --------------------------------------------------------------------------
# Parameter file
# --------------------------------------------------------------------------


def write_params(path, params, corner, seed):
    sample = f"mismatch seed {seed}" if seed else "no mismatch"
    lines = [
        "# " + "=" * 74,
        f"# {path.name}  loop model parameters, {corner}, {sample}",
        "# " + "=" * 74,
        "# Generated by model/characterise.py from the modulator's blocks at this",
        "# corner. noise_white_ota1, noise_flicker_inband and noise_flicker_fs2",
        "# are estimates from .noise with ota1's choppers held still.",
        "",
    ]
    for name, value in params.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        lines.append(f"{name:<22}{value:.9g}")
    path.write_text("\n".join(lines) + "\n")


def characterise(target):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "characterise"
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + KELVIN
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()

    # capacitors
    names = ([f"unit{k}_{side}" for k in range(UNITS) for side in ("sp", "sn")]
             + [f"trim{b}_{side}" for b in range(TRIM_BITS) for side in ("sp", "sn")]
             + ["cf1_sp", "cf1_sn", "cf2_sp", "cf2_sn", "cs2_sp", "cs2_sn",
                "total1_sp", "total1_sn", "total2_sp", "total2_sn", "top1"])
    caps = capacitors(figures(run_deck("caps", folder, header, cells), names))
    a1 = a1_of(caps)

    # amplifiers
    names = ["vod1_op", "vod2_op", "vod3_op", "gain1_high", "gain1_low"]
    loops = figures(run_deck("loops", folder, header, cells), names)
    columns = read_columns(folder / "loops_ac.dat")
    gain1, gain2, gain3 = (low_frequency_gain(columns, stem) for stem in "123")
    step = read_columns(folder / "loops_step.dat")
    white, flicker, folded = ota1_noise(folder, cells.read_text())
    (folder / "loops_noise.raw").unlink()

    # comparators and ladder
    names = (["vref"] + [f"threshold_{k}" for k in range(UNITS)]
             + [f"cmp{k}_{part}" for k in range(UNITS) for part in ("w_low", "w_high", "pre_low", "pre_high")])
    quantizer = figures(run_deck("quantizer", folder, header, cells), names)

    # offset, trim reference and leak, with x1 near balance
    names = [f"{stem}_{read}" for read in READS for stem in ("x1", "chop")]
    text = run_deck("offset", folder, header, cells)
    settled1 = 1 / (1 + 1 / (gain1 * beta1_of(caps)))
    bits = trim_weights(caps)
    leak, vt, offset_high, offset_low = trim_fit(figures(text, names), read_codes(text, READS, vdd), READS, vdd,
                                                 a1 * settled1, bits)
    levels = trim_levels(bits, vt)

    params = {"temperature_k": temperature, "vref": quantizer["vref"]}
    for side in ("p", "n"):
        for k in range(UNITS):
            params[f"cs1_{side}{k}"] = caps[f"cs1_{side}"][k]
    params.update({"cf1_p": caps["cf1_p"], "cf1_n": caps["cf1_n"], "cp1": caps["cp1"],
                   "cs2": caps["cs2"], "cf2": caps["cf2"], "cp2": caps["cp2"]})
    params.update({
        "gain_ota1": swing_edge_gain(loops),
        "chop_leak": leak,
        "gain_ota1_balance": gain1,
        "gbw_ota1": unity_gain_bandwidth(columns, "1"),
        "slew_ota1": largest_slope(step["time"], step["slew1"], SLEW_FROM),
        "gain_ota2": gain2,
        "gbw_ota2": unity_gain_bandwidth(columns, "2"),
        "slew_ota2": largest_slope(step["time"], step["slew2"], SLEW_FROM),
        "gain_sum": gain3,
        "noise_white_ota1": white,
        "noise_flicker_inband": flicker,
        "noise_flicker_fs2": folded,
        "ctop": caps["ctop"],
        "vos_ota1": loops["vod1_op"] * (1 + 1 / gain1),
        "vos_ota2": loops["vod2_op"] * (1 + 1 / gain2),
        "vos_sum": loops["vod3_op"] * (1 + 1 / gain3),
    })
    for k in range(UNITS):
        threshold = quantizer[f"threshold_{k}"]
        params[f"vos_cmp{k}"] = comparator_offset(*(quantizer[f"cmp{k}_{part}"] for part in
                                                    ("w_low", "w_high", "pre_low", "pre_high")), threshold)
    for k in range(UNITS):
        params[f"threshold_{k}"] = quantizer[f"threshold_{k}"]
    params["trim_reference"] = vt
    for code, level in enumerate(levels):
        params[f"trim_level_{code:02d}"] = level

    # The offset deck holds y = 0 with units 0 and 1 on VREFP, so the read
    # carries the DAC's own mid-level error, which the model adds from the
    # unit weights. It is taken out here to be counted once.
    weights = [(p / caps["cf1_p"] + n / caps["cf1_n"]) / 2 for p, n in zip(caps["cs1_p"], caps["cs1_n"])]
    mid_level = -quantizer["vref"] * (weights[0] + weights[1] - weights[2] - weights[3]) / a1
    params["offset_untrimmed"] = (offset_high + offset_low) / 2 - mid_level
    write_params(target, params, corner, seed)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: characterise.py PARAMS_FILE")
    try:
        characterise(Path(sys.argv[1]).resolve())
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"characterise: {error}")
