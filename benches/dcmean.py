# ==========================================================================
# dcmean.py  whole modulator on transistors against the model
# ==========================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import bitstream  # noqa: E402
import characterise  # noqa: E402
import fingers  # noqa: E402
import netlist  # noqa: E402
import simulate  # noqa: E402
import spectrum  # noqa: E402

DECK = ROOT / "benches" / "dcmean.sp"
STROBE = ROOT / "benches" / "dcmean_strobe.sp"
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
CELLS = "cells_merged.spice"


def bench_lines(source, cells=CELLS):
    """A bench deck with the kit header, the cells and its own includes written in place."""
    title, *body = source.read_text().splitlines()
    lines = [title, ".include header.spice", f".include {cells}"]
    for line in body:
        match = INCLUDE.match(line.strip())
        lines += netlist.flattened(source.parent / match.group(1).strip("'\"")) if match else [line]
    return lines


def deck(folder, vin, timing):
    """The bench deck at this corner: kit header, leaf cells, parents, bench.

    drawn.sp holds every finger as drawn, and run.sp, which ngspice runs,
    the merged cells and the parents' fingers merged in place.
    """
    texts = {}
    for name, cells in (("drawn.sp", "cells.spice"), ("run.sp", CELLS)):
        lines = []
        for line in bench_lines(DECK, cells):
            if re.match(r"^\.param\s+vin\s*=", line, re.IGNORECASE):
                line = f".param vin={vin}"
            for parameter, value in timing.items():
                if re.match(rf"^\.param\s+{parameter}\s*=", line, re.IGNORECASE):
                    line = f".param {parameter}={value:.3f}n"
            lines.append(line)
        texts[name] = "\n".join(lines) + "\n"
    texts["run.sp"] = fingers.merge(texts["run.sp"]).text
    for name, text in texts.items():
        (folder / name).write_text(text)
    return folder / "run.sp"


def ngspice(folder, name):
    """Log of one batch run, which must end without an error."""
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        sys.stdout.write(text[-3000:])
        raise SystemExit(f"ngspice failed on {name}.sp")
    return text


def clock_timing(folder):
    """Rise of LAT and phi2 after the falling clock edge and of phi1 after the rising one (ns),
    from clkgen alone at this corner."""
    (folder / "strobe.sp").write_text("\n".join(bench_lines(STROBE)) + "\n")
    names = {"tlat": "lat_after_ns", "tp2": "p2_after_ns", "tp2d": "p2d_after_ns",
             "tp1": "p1_after_ns", "tp1d": "p1d_after_ns"}
    found = characterise.figures(ngspice(folder, "strobe"), list(names.values()))
    timing = {name: found[figure] for name, figure in names.items()}

    # the deck's breakpoints stay in order only in these ranges
    if not 3 < timing["tlat"] < 40:
        raise SystemExit(f"LAT rise of the clkgen run out of range: {timing['tlat']} ns")
    for name, delayed in (("tp2", "tp2d"), ("tp1", "tp1d")):
        if not (timing["tlat"] + 6 < timing[name] and timing[name] + 1 < timing[delayed] < 200):
            raise SystemExit(f"phase rise of the clkgen run out of range: {name} = {timing[name]} ns, "
                             f"{delayed} = {timing[delayed]} ns")
    return timing


parser = argparse.ArgumentParser()
parser.add_argument("--params", help="parameter file in place of a characterisation")
arguments = parser.parse_args()

folder = simulate.run_folder()
vin = float(os.environ.get("SIGNOFF_VIN", "0"))
for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
    source = Path(os.environ[name])
    target = folder / ("header.spice" if name == "SIGNOFF_HEADER" else "cells.spice")
    if source.resolve() != target.resolve():
        target.write_text(source.read_text())

# merged fingers
# The characterisation reads the netlist that SIGNOFF_NETLIST names, so it
# takes the merged one too. The merge refuses a run with a mismatch seed.
try:
    fingers.merge_cells(folder / "cells.spice", folder / CELLS)
except fingers.NetlistError as error:
    raise SystemExit(f"merging fingers: {error}")
os.environ["SIGNOFF_NETLIST"] = str(folder / CELLS)

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
timing = clock_timing(folder)
print(f"diag_lat_after_ns = {timing['tlat']:.3f}")
for name in ("tp2", "tp2d", "tp1", "tp1d"):
    print(f"diag_{name[1:]}_after_ns = {timing[name]:.3f}")
deck(folder, vin, timing)
text = ngspice(folder, "run")
for line in text.splitlines():
    if line.startswith("tran_points"):
        print(line.strip())
iterations = re.search(r"^Transient iterations = (\d+)", text, re.MULTILINE)
if not iterations:
    raise SystemExit("run.log holds no transient iteration count")
print(f"diag_newton_iterations = {iterations[1]}")

post = subprocess.run([sys.executable, str(ROOT / "benches" / "dcmean_post.py")], capture_output=True, text=True)
sys.stdout.write(post.stdout)
if post.returncode != 0:
    sys.stderr.write(post.stderr)
    raise SystemExit("dcmean_post.py failed")

# ----------------------------------------------------------------------------
# Model from the same reset, noise off as in the transient
# ----------------------------------------------------------------------------
params = simulate.characterise(folder, arguments.params)
model = simulate.tone(folder, params, 0.0, 1, "model", samples=128, dc=vin, skip=0, noise=0)
transistors = spectrum.read_record(folder / "transistor.rec")
if transistors.size != model.size:
    raise SystemExit(f"{transistors.size} transistor outputs against {model.size} of the model")

print(f"model_mean_y = {model.mean():.6f}")
print(f"model_diff_pct = {abs(model.mean() - transistors.mean()) / bitstream.FULL_SCALE * 100:.4f}")
ramp = bitstream.ramp_weighted_mean(model) - bitstream.ramp_weighted_mean(transistors)
print(f"diag_ramp_diff_pct = {abs(ramp) / bitstream.FULL_SCALE * 100:.4f}")
simulate.report_cpu()
