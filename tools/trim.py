# ==========================================================================
# trim.py  input-referred figures of the trim DAC sweep
# ==========================================================================
"""Steps, span and untrimmed offset from the offset measured at each code."""

import math
from pathlib import Path

CODES = 32
MIDDLE = 15.5


def _read_codes(path, names):
    """{code: values} from a file whose header is names and whose first column is the code."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != names:
        raise ValueError(f"{path}: the header is not {' '.join(names)!r}")
    rows = {}
    for line in filter(str.strip, lines[1:]):
        words = line.split()
        try:
            code, values = int(words[0]), tuple(float(word) for word in words[1:])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: unreadable line {line!r}") from None
        if len(words) != len(names) or not all(map(math.isfinite, values)) or code in rows:
            raise ValueError(f"{path}: bad line {line!r}")
        rows[code] = values
    return rows


def read_sweep(path):
    """{code: offset in volts} from the two-column file that the trimdac bench writes."""
    return {code: values[0] for code, values in _read_codes(path, ["code", "offset_v"]).items()}


def read_chopper(path):
    """{code: (first, second, third)} chopper levels at the three phi1 reads of each code."""
    return _read_codes(path, ["code", "chop_first", "chop_second", "chop_third"])


def unchopped(levels):
    """Codes whose two integrations did not fall in opposite chopper states.

    The chopper must change state once between the first and second reads
    and once more before the third, or the chopped ota1 offset stays in the
    difference of the first and third reads.
    """
    highest = max(max(values) for values in levels.values())
    if highest <= 0:
        raise ValueError("the chopper clock never went high")
    wrong = []
    for code, values in sorted(levels.items()):
        first, second, third = (value > highest / 2 for value in values)
        if first == second or third != first:
            wrong.append(code)
    return wrong


def figures(offsets):
    """Input-referred figures of a full sweep, in volts.

    A higher code must raise the offset, so a negative step is a
    non-monotonic one. The untrimmed offset lies half-way between the two
    middle codes, where the trim adds nothing.
    """
    if sorted(offsets) != list(range(CODES)):
        raise ValueError(f"a sweep needs each of the codes 0 to {CODES - 1} once")
    values = [offsets[code] for code in range(CODES)]
    steps = [upper - lower for lower, upper in zip(values, values[1:])]
    untrimmed = (offsets[math.floor(MIDDLE)] + offsets[math.ceil(MIDDLE)]) / 2
    return {
        "step_min": min(steps),
        "step_max": max(steps),
        "span": min(values[-1] - untrimmed, untrimmed - values[0]),
        "untrimmed": untrimmed,
    }


def reach(offsets):
    """Trim reach of a run at codes 16, 0 and 31, in volts and LSB.

    The margin is how far, in LSB, the end codes still bracket zero. A
    negative margin means the offset lies outside the trim range.
    """
    if sorted(offsets) != [0, 16, CODES - 1]:
        raise ValueError(f"a reach run needs the codes 0, 16 and {CODES - 1} once")
    lsb = (offsets[CODES - 1] - offsets[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the end codes are not in order, so the trim has no reach")
    return {
        "lsb": lsb,
        "untrimmed": offsets[16] - (16 - MIDDLE) * lsb,
        "margin_lsb": min(offsets[CODES - 1], -offsets[0]) / lsb,
    }
