# ==========================================================================
# dcmean_post.py  figures of the whole-modulator DC run
# ==========================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bitstream  # noqa: E402

RAMP = 2e-6
STARTUP = 32
WINDOW = 128
CM_TOLERANCE = 0.05

data = bitstream.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "dcmean.dat")
times = data["time"]
vdd = float(data["v(vdd)"][-1])
vin = float(data["v(vinref)"][-1])
cycles = np.arange(STARTUP + WINDOW)

# bits in the middle of phi2, after the latch
decisions = RAMP + (cycles + 0.75) * bitstream.PERIOD
bits = [bitstream.sample(times, data[f"v(d{index})"], decisions) for index in range(4)]
levels = bitstream.output_levels(bits, vdd)[STARTUP:]

# amplifier output common modes at the end of phi1
holds = RAMP + (cycles + 0.45) * bitstream.PERIOD
vcm = bitstream.sample(times, data["v(xdut.vcm)"], holds)
commons = []
for positive, negative in (("x1p", "x1n"), ("x2p", "x2n"), ("wp", "wn")):
    commons.append((bitstream.sample(times, data[f"v(xdut.{positive})"], holds)
                    + bitstream.sample(times, data[f"v(xdut.{negative})"], holds)) / 2)
startup = bitstream.startup_cycles(commons, vcm, CM_TOLERANCE)

# decisions against an ideal quantizer on the summer output at the strobe
strobes = RAMP + (cycles[STARTUP:] + 0.49) * bitstream.PERIOD
summer = (bitstream.sample(times, data["v(xdut.wp)"], strobes)
          - bitstream.sample(times, data["v(xdut.wn)"], strobes))
slips = int(np.count_nonzero(levels != bitstream.quantize(summer)))

start = RAMP + STARTUP * bitstream.PERIOD
power = bitstream.average_power(times, data["v(vdd)"], data["i(vdd)"], start, start + WINDOW * bitstream.PERIOD)

print(f"mean_y = {levels.mean():.6f}")
print(f"mean_err_pct = {bitstream.mean_error_pct(levels, vin):.4f}")
print(f"supply_mw = {power * 1e3:.5f}")
print(f"startup_cycles = {startup}")
print(f"diag_decision_slips = {slips}")
