# ==========================================================================
# trim_reach_post.py  figures of the trim reach run
# ==========================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim  # noqa: E402

result = trim.reach(trim.read_sweep(Path(os.environ["SIGNOFF_DIR"]) / "trim_reach.dat"))
print(f"reach_lsb_uv = {result['lsb'] * 1e6:.2f}")
print(f"reach_untrimmed_uv = {result['untrimmed'] * 1e6:.2f}")
print(f"reach_margin_lsb = {result['margin_lsb']:.3f}")
