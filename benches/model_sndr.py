# ==========================================================================
# model_sndr.py  SNDR of a -6 dBFS 1 kHz tone on the model
# ==========================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import simulate  # noqa: E402

ratio, tone = simulate.tone_bench(-6.0, "sndr")
print(f"tone_dbfs = {tone:.3f}")
print(f"sndr_db = {ratio:.3f}")
simulate.report_cpu()
