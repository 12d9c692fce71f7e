#!/usr/bin/env python3
# ==========================================================================
# gmid.py  gm/ID and switch tables from ngspice sweeps
# ==========================================================================
"""Build the sizing tables under build/tables.

gmid_DEVICE_CORNER.csv holds, for each length, a VGS sweep at VDS = 0.5 V and
VSB = 0: ID/W, gm/ID, gm/gds, fT and VTH.  switch_CORNER.csv holds the on
conductance of a 1 um wide switch of each kind over the signal level, gate at
the rail, with body effect.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH = 5.0
VDS = 0.5

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.6, -40),
    "ss_hot": ("ss", 1.6, 85),
    "ff_cold": ("ff", 2.0, -40),
}


def run_ngspice(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("reltol", ""):
        raise RuntimeError(f"ngspice failed on {path}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def instance_name(device, length):
    return f"x{device.replace('_', '')}l{str(length).replace('.', 'p')}"


def lengths_of(device):
    # pfet_01v8_lvt has no model under 0.35 um
    return [length for length in LENGTHS if not (device == "pfet_01v8_lvt" and length < 0.35)]


def sweep_deck(polarity, process, vdd, temp, output):
    sign = 1 if polarity == "n" else -1
    body, saves = [], []
    for device, kind in DEVICES.items():
        if kind != polarity:
            continue
        for length in lengths_of(device):
            name = instance_name(device, length)
            inner = f"@m.{name}.msky130_fd_pr__{device}"
            area, perimeter = WIDTH * 0.29, 2 * WIDTH + 0.58
            body.append(f"{name} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 "
                        f"ad={area} as={area} pd={perimeter} ps={perimeter}")
            saves += [f"{inner}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg", "vth")]
    lines = "\n".join(body)
    return f"""* gm/ID sweep
.lib {LIBRARY} {process}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
{lines}
.control
set num_threads=1
set wr_singlescale
save {' '.join(saves)}
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata {output} {' '.join(saves)}
.endc
.end
"""


def read_columns(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words and not words[0][0].isalpha():
            rows.append([float(word) for word in words])
    if not rows:
        raise RuntimeError(f"no data in {path}")
    return rows


def gmid_tables(polarity, corner, folder):
    process, vdd, temp = CORNERS[corner]
    output = Path(folder) / f"sweep_{polarity}.dat"
    run_ngspice(sweep_deck(polarity, process, vdd, temp, output), folder)
    rows = read_columns(output)
    tables, column = {}, 1
    for device, kind in DEVICES.items():
        if kind != polarity:
            continue
        lines = ["l_um,vgs,id_per_w_a_um,gm_id,gm_gds,ft_hz,vth"]
        for length in lengths_of(device):
            for row in rows:
                vgs = row[0]
                current, gm, gds, cgg, vth = row[column:column + 5]
                current = abs(current)
                if current < 1e-12 or gm <= 0:
                    continue
                transit = gm / (2 * math.pi * abs(cgg)) if cgg else 0.0
                lines.append(f"{length},{abs(vgs):.3f},{current / WIDTH:.4e},{gm / current:.3f},"
                             f"{gm / gds if gds > 0 else 0:.1f},{transit:.4e},{abs(vth):.4f}")
            column += 5
        tables[device] = "\n".join(lines) + "\n"
    return tables


def switch_deck(process, vdd, temp, output):
    # 1 um switches, gate at the rail, 10 mV across, swept over the signal level
    return f"""* switch conductance
.lib {LIBRARY} {process}
.temp {temp}
vs s 0 0
vn dn s 0.01
vp dp s -0.01
vhi hi 0 {vdd}
xn dn hi s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl dnl hi s 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl dnl s 0.01
xp dp 0 s hi sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl dpl 0 s hi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpl dpl s -0.01
.control
set num_threads=1
dc vs 0 {vdd} 0.02
set wr_singlescale
wrdata {output} i(vn) i(vnl) i(vp) i(vpl)
.endc
.end
"""


def switch_table(corner, folder):
    process, vdd, temp = CORNERS[corner]
    output = Path(folder) / "switch.dat"
    run_ngspice(switch_deck(process, vdd, temp, output), folder)
    lines = ["level_v,g_nfet_s,g_nfet_lvt_s,g_pfet_s,g_pfet_lvt_s"]
    for level, *currents in read_columns(output):
        currents = currents[:4]
        lines.append(f"{level:.3f}," + ",".join(f"{abs(current) / 0.01:.4e}" for current in currents))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corner or list(CORNERS):
        with tempfile.TemporaryDirectory() as folder:
            for polarity in ("n", "p"):
                for device, text in gmid_tables(polarity, corner, folder).items():
                    (out / f"gmid_{device}_{corner}.csv").write_text(text)
            (out / f"switch_{corner}.csv").write_text(switch_table(corner, folder))
        print(f"tables for {corner} written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
