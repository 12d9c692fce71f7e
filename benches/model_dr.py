# ==========================================================================
# model_dr.py  dynamic range on the model, -60 dBFS tone plus 60 dB
# ==========================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import simulate  # noqa: E402

LEVEL_DBFS = -60.0

ratio, tone = simulate.tone_bench(LEVEL_DBFS, "dr")
print(f"tone_dbfs = {tone:.3f}")
print(f"sndr_m60_db = {ratio:.3f}")
print(f"dr_db = {ratio - LEVEL_DBFS:.3f}")
simulate.report_cpu()
