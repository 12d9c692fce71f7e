# ==========================================================================
# model_sndr.py  SNDR of a -6 dBFS 1 kHz tone on the model
# ==========================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import simulate  # noqa: E402
import spectrum  # noqa: E402

LEVEL_DBFS = -6.0

parser = argparse.ArgumentParser()
parser.add_argument("--params", help="parameter file in place of a characterisation")
arguments = parser.parse_args()

folder = simulate.run_folder()
params = simulate.characterise(folder, arguments.params)
levels = simulate.tone(folder, params, simulate.dbfs_amplitude(LEVEL_DBFS), simulate.noise_seed(), "sndr")
ratio, tone = spectrum.sndr(levels, simulate.TONE_BIN)

print(f"tone_dbfs = {tone:.3f}")
print(f"sndr_db = {ratio:.3f}")
simulate.report_cpu()
