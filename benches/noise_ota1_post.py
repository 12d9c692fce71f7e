# ==========================================================================
# noise_ota1_post.py  in-band ota1 noise estimates from the .noise spectra
# ==========================================================================
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import netlist  # noqa: E402

OSR = 128
BAND = 4e3              # Hz
FS = 1.024e6            # Hz
LOWEST = FS / 65536     # Hz, one bin of a model record
WHITE_AT = 100e3        # Hz, above the flicker corner, below the loop's poles

# nets between the choppers, and the chopper clocks
# Extraction renumbers ota1's devices and keeps its net names, so a device
# is placed by the nets at its terminals. The input pair has its gates on
# GA and GB, and the fold sinks and loads their channels on FA, FB, LA and
# LB, where the chopper switches sit too but with a clock on the gate.
PAIR_GATES = ("ga", "gb")
CHOPPED = ("fa", "fb", "la", "lb")
CLOCKS = ("cha", "chb", "chan", "chbn")

DEVICE = re.compile(r"onoise\.m\.xota\.([a-z0-9_]+)\.[a-z0-9_]+\.([a-z0-9]+)$")


def read_raw(path):
    """Vectors of an ASCII rawfile with real values, by name."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ASCII rawfile") from None
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    words = " ".join(lines[values:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
    table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def ota1_netlist(folder):
    """Text of the netlist in the run folder that defines ota1."""
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if path.is_file():
            text = path.read_text()
            if re.search(r"^\s*\.subckt\s+ota1\s", text, re.IGNORECASE | re.MULTILINE):
                return text
    raise ValueError(f"{folder}: no netlist defines ota1")


def touches(device, label):
    return netlist.net_is(device.gate, label) or any(netlist.net_is(net, label) for net in device.channel)


def inside_choppers(devices):
    """Names of the devices whose flicker the choppers move to fs/2."""
    inside = set()
    for device in devices:
        if netlist.on_any(device.gate, CLOCKS) or device.drain == device.source:
            continue
        if netlist.on_any(device.gate, PAIR_GATES) or any(netlist.on_any(net, CHOPPED) for net in device.channel):
            inside.add(device.name)
    chosen = [device for device in devices if device.name in inside]
    missing = [label.upper() for label in PAIR_GATES + CHOPPED
               if not any(touches(device, label) for device in chosen)]
    if missing:
        raise ValueError(f"ota1 has no device on {', '.join(missing)}")
    return inside


def read_columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: no data")
    names = [name.lower() for name in rows[0]]
    table = np.array([[float(word) for word in row] for row in rows[1:]])
    return {name: table[:, index] for index, name in enumerate(names)}


def log_interp(frequency, freqs, values):
    return float(np.exp(np.interp(math.log(frequency), np.log(freqs), np.log(values))))


def integrate(freqs, density, low, high):
    """Integral of a density over [low, high], on a fine log grid."""
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(density, 1e-300))))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def device_densities(spectra, inside):
    """Input-referred thermal, inside-chopper flicker and outside-chopper flicker densities of ota1."""
    freqs = spectra["frequency"]
    gain2 = (spectra["onoise_spectrum"] / spectra["inoise_spectrum"]) ** 2
    thermal = np.zeros_like(freqs)
    flicker_inside = np.zeros_like(freqs)
    flicker_outside = np.zeros_like(freqs)
    found = set()
    for name, density in spectra.items():
        match = DEVICE.match(name)
        if not match:
            continue
        device, part = match.groups()
        found.add(device)
        power = density ** 2 / gain2
        if part != "1overf":
            thermal += power
        elif device in inside:
            flicker_inside += power
        else:
            flicker_outside += power
    missing = inside - found
    if missing:
        raise ValueError(f"no noise of {', '.join(sorted(missing))} in the .noise spectra of xota")
    return thermal, flicker_inside, flicker_outside


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    inside = inside_choppers(netlist.subckt_mosfets(ota1_netlist(folder), "ota1"))
    spectra = read_raw(folder / "noise_spectra.raw")
    loop = read_columns(folder / "noise_loop.dat")

    freqs = spectra["frequency"]
    thermal, flicker_inside, flicker_outside = device_densities(spectra, inside)

    # closed-loop bandwidth, where the power transfer falls to one half
    # The gate capacitance couples the test source straight to the summing
    # nodes at high frequency, a floor that channel noise does not have, so
    # the transfer is not integrated. NBW = pi/2 * beta * f_u instead.
    loop_freqs = loop["frequency"]
    response = loop["h2"] / loop["h2"][0]
    below = np.flatnonzero(response < 0.5)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the phi2 loop has no -3 dB point in the sweep")
    last = below[0]
    fraction = (0.5 - response[last - 1]) / (response[last] - response[last - 1])
    corner = math.exp(math.log(loop_freqs[last - 1])
                      + fraction * (math.log(loop_freqs[last]) - math.log(loop_freqs[last - 1])))
    bandwidth = math.pi / 2 * corner

    white_density = log_interp(WHITE_AT, freqs, thermal)
    white = white_density * bandwidth / OSR
    flicker_out = integrate(freqs, flicker_outside, LOWEST, BAND)
    flicker_fs2 = log_interp(FS / 2, freqs, flicker_inside) * BAND
    total = white + flicker_out + flicker_fs2

    print(f"white_nv = {math.sqrt(white_density) * 1e9:.3f}")
    print(f"beta_fu_mhz = {corner / 1e6:.3f}")
    print(f"white_uv2 = {white * 1e12:.3f}")
    print(f"flicker_out_uv2 = {flicker_out * 1e12:.4f}")
    print(f"flicker_fs2_uv2 = {flicker_fs2 * 1e12:.4f}")
    print(f"total_uv2 = {total * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"noise_ota1_post: {error}")
