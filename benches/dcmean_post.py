# ==========================================================================
# dcmean_post.py  figures of the whole-modulator DC run
# ==========================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bitstream  # noqa: E402
import netlist  # noqa: E402

RAMP = 2e-6
STARTUP = 32
RESET = 1
WINDOW = 128
CM_TOLERANCE = 0.05
MOSFET = re.compile(r"sky130_fd_pr__[np]fet\w*")


def mosfet_count(deck):
    """MOSFET instances of the flattened netlist, counted through every subcircuit from the top."""
    deck = Path(deck)
    lines = []
    for line in netlist.logical_lines(deck.read_text()):
        words = line.split()
        if words[0].lower() == ".include" and not words[1].startswith("/"):
            lines += netlist.logical_lines((deck.parent / words[1].strip("'\"")).read_text())
        else:
            lines.append(line)

    # ngspice keeps the first definition of a subcircuit and ignores the rest
    cells = {}
    top = []
    body = top
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            body = [] if words[1] in cells else cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            body = top
        elif words[0] in (".control", ".end"):
            break
        elif words[0].startswith("x"):
            body.append([word for word in words if "=" not in word][-1])

    def count(instances):
        return sum(1 if MOSFET.fullmatch(cell) else count(cells.get(cell, [])) for cell in instances)

    return count(top)


folder = Path(os.environ["SIGNOFF_DIR"])
data = bitstream.read_wrdata(folder / "dcmean.dat")
times = data["time"]
vdd = float(data["v(vdd)"][-1])
vin = float(data["v(vinref)"][-1])
cycles = np.arange(STARTUP + RESET + WINDOW)
window = cycles[STARTUP + RESET:]

# bits in the middle of phi2, after the latch
decisions = RAMP + (window + 0.75) * bitstream.PERIOD
bits = [bitstream.sample(times, data[f"v(d{index})"], decisions) for index in range(4)]
levels = bitstream.output_levels(bits, vdd)

# amplifier output common modes at the end of phi1
holds = RAMP + (cycles + 0.45) * bitstream.PERIOD
vcm = bitstream.sample(times, data["v(xdut.vcm)"], holds)
commons = []
for positive, negative in (("x1p", "x1n"), ("x2p", "x2n"), ("wp", "wn")):
    commons.append((bitstream.sample(times, data[f"v(xdut.{positive})"], holds)
                    + bitstream.sample(times, data[f"v(xdut.{negative})"], holds)) / 2)
startup = bitstream.startup_cycles(commons, vcm, CM_TOLERANCE)

# decisions against an ideal quantizer on the summer output at the strobe
strobes = RAMP + (window + 0.49) * bitstream.PERIOD
summer = (bitstream.sample(times, data["v(xdut.wp)"], strobes)
          - bitstream.sample(times, data["v(xdut.wn)"], strobes))
slips = int(np.count_nonzero(levels != bitstream.quantize(summer)))

# latch decisions against the preamplifier outputs at each strobe
start = RAMP + window[0] * bitstream.PERIOD
edges = bitstream.rising_edges(times, data["v(xdut.lat)"], vdd / 2)
edges = edges[(edges > start) & (edges < times[-1] - bitstream.PERIOD / 2)]
wrong = sum(bitstream.strobe_errors(times, edges, data[f"v(xdut.xq.xc{index}.dp)"],
                                    data[f"v(xdut.xq.xc{index}.dn)"], data[f"v(d{index})"], vdd)
            for index in range(4))

# chopper state in the middle of each phi2, which must change every cycle
chopper = bitstream.sample(times, data["v(xdut.cha)"], RAMP + (cycles + 0.75) * bitstream.PERIOD) > vdd / 2
misses = int(np.count_nonzero(chopper[1:] == chopper[:-1]))

power = bitstream.average_power(times, data["v(vdd)"], data["i(vdd)"], start, start + WINDOW * bitstream.PERIOD)

# transistor record for the model comparison, one level a line as the model writes it
with open(folder / "transistor.rec", "w") as record:
    record.writelines(f"{int(round(level / bitstream.LEVEL_STEP))}\n" for level in levels)

print(f"mean_y = {levels.mean():.6f}")
print(f"mean_err_pct = {bitstream.mean_error_pct(levels, vin):.4f}")
print(f"supply_mw = {power * 1e3:.5f}")
print(f"startup_cycles = {startup}")
print(f"diag_decision_slips = {slips}")
print(f"diag_strobe_errors = {wrong}")
print(f"diag_chopper_misses = {misses}")
print(f"mosfets_drawn = {mosfet_count(folder / 'drawn.sp')}")
print(f"mosfets = {mosfet_count(folder / 'run.sp')}")
