# ==========================================================================
# model_dr.py  dynamic range on the model, -60 dBFS tone plus 60 dB
# ==========================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import simulate  # noqa: E402
import spectrum  # noqa: E402

LEVEL_DBFS = -60.0

parser = argparse.ArgumentParser()
parser.add_argument("--params", help="parameter file in place of a characterisation")
arguments = parser.parse_args()

folder = simulate.run_folder()
params = simulate.characterise(folder, arguments.params)
levels = simulate.tone(folder, params, simulate.dbfs_amplitude(LEVEL_DBFS), simulate.noise_seed(), "dr")
ratio, tone = spectrum.sndr(levels, simulate.TONE_BIN)

print(f"tone_dbfs = {tone:.3f}")
print(f"sndr_m60_db = {ratio:.3f}")
print(f"dr_db = {ratio - LEVEL_DBFS:.3f}")
simulate.report_cpu()
