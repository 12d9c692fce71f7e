# ==========================================================================
# trimdac.py  trim DAC sweep on the merged cell netlist
# ==========================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import fingers  # noqa: E402
import netlist  # noqa: E402
import simulate  # noqa: E402

DECK = ROOT / "benches" / "trimdac.sp"
CELLS = "cells_merged.spice"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def deck(folder):
    """The sweep deck at this corner: kit header, merged cells, parents written in place and merged."""
    title, *body = DECK.read_text().splitlines()
    lines = [title, ".include header.spice", f".include {CELLS}"]
    for line in body:
        match = INCLUDE.match(line.strip())
        target = match.group(1).strip("'\"") if match else ""
        if match and not target.startswith("/"):
            lines += netlist.flattened(DECK.parent / target)
        else:
            lines.append(line)
    path = folder / "run.sp"
    path.write_text(fingers.merge("\n".join(lines) + "\n").text)
    return path


folder = simulate.run_folder()
for name, target in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
    source = Path(os.environ[name])
    if source.resolve() != (folder / target).resolve():
        (folder / target).write_text(source.read_text())

# merged fingers share one mismatch draw, so a seeded run is refused
try:
    fingers.merge_cells(folder / "cells.spice", folder / CELLS)
except fingers.NetlistError as error:
    raise SystemExit(f"merging fingers: {error}")

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
deck(folder)
with open(folder / "run.log", "w") as log:
    status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
text = (folder / "run.log").read_text()
if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
    sys.stdout.write(text[-3000:])
    raise SystemExit("ngspice failed on run.sp")

iterations = re.search(r"^Transient iterations = (\d+)", text, re.MULTILINE)
points = re.search(r"^Accepted timepoints = (\d+)", text, re.MULTILINE)
if not (iterations and points):
    raise SystemExit("run.log holds no iteration or time-point count")
print(f"diag_newton_iterations = {iterations[1]}")
print(f"diag_accepted_points = {points[1]}")

post = subprocess.run([sys.executable, str(ROOT / "benches" / "trimdac_post.py")], capture_output=True, text=True)
sys.stdout.write(post.stdout)
if post.returncode != 0:
    sys.stderr.write(post.stderr)
    raise SystemExit("trimdac_post.py failed")
simulate.report_cpu()
