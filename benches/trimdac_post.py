# ==========================================================================
# trimdac_post.py  figures of the trim DAC sweep
# ==========================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])

# chopper check
wrong = trim.unchopped(trim.read_chopper(run / "trimdac_chop.dat"))
if wrong:
    sys.exit(f"the chopper did not toggle between the reads of codes {wrong}, so their offsets are not chopped")

result = trim.figures(trim.read_sweep(run / "trimdac.dat"))
print(f"trim_step_min_uv = {result['step_min'] * 1e6:.2f}")
print(f"trim_step_max_uv = {result['step_max'] * 1e6:.2f}")
print(f"trim_span_mv = {result['span'] * 1e3:.4f}")
print(f"offset_untrimmed_uv = {result['untrimmed'] * 1e6:.2f}")
