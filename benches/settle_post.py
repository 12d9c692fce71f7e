# ==========================================================================
# settle_post.py  settling time of the int1 full-step run
# ==========================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bitstream  # noqa: E402
import settling  # noqa: E402

TOLERANCE = 5e-4        # of the step
FINAL_WINDOW = 100e-9   # s, at the end of the long phi2


def read_columns(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} names")
    return {name: rows[:, index] for index, name in enumerate(names)}


def last_rise(times, values, level):
    rises = bitstream.rising_edges(times, values, level)
    if rises.size == 0:
        raise ValueError("phi2 never rises")
    return rises[-1]


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "settle.dat"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    data = read_columns(path)
    times = data["time"]
    output = data["vod"]
    phase = data["v(p2)"]

    # step starts at the 50% point of the last phi2 edge
    start = last_rise(times, phase, phase.max() / 2)
    window = (times[-1] - FINAL_WINDOW, times[-1])
    result = settling.settling_time(times, output, start, window, TOLERANCE)

    before = float(np.interp(start, times, output))
    after = float(output[times >= window[0]].mean())
    print(f"x1_before_v = {before:.6f}")
    print(f"x1_after_v = {after:.6f}")
    print(f"settle_ns = {result * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"settle_post: {error}")
