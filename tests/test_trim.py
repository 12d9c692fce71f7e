# ==========================================================================
# test_trim.py  trim DAC sweep figures on sweeps with known answers
# ==========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 250e-6


def ideal(offset=1e-3, lsb=LSB):
    return {code: offset + (code - 15.5) * lsb for code in range(32)}


def write(path, offsets):
    path.write_text("code offset_v\n" + "".join(f"{code} {value!r}\n" for code, value in offsets.items()))
    return path


def test_ideal_sweep(tmp_path):
    result = trim.figures(trim.read_sweep(write(tmp_path / "sweep.dat", ideal())))
    assert result["step_min"] == pytest.approx(LSB)
    assert result["step_max"] == pytest.approx(LSB)
    assert result["span"] == pytest.approx(15.5 * LSB)
    assert result["untrimmed"] == pytest.approx(1e-3)


def test_double_lsb_doubles_span():
    assert trim.figures(ideal(lsb=2 * LSB))["span"] == pytest.approx(31 * LSB)


def test_reversed_polarity_is_negative_step():
    result = trim.figures(ideal(lsb=-LSB))
    assert result["step_min"] == pytest.approx(-LSB)
    assert result["span"] == pytest.approx(-15.5 * LSB)


@pytest.mark.parametrize("low, high", [(3, 20), (20, 3)])
def test_worst_steps_found_in_either_order(low, high):
    offsets = ideal()
    for code in range(low + 1, 32):
        offsets[code] -= 0.8 * LSB          # step into low is 0.2 LSB
    for code in range(high + 1, 32):
        offsets[code] += 0.9 * LSB          # step into high is 1.9 LSB
    result = trim.figures(offsets)
    assert result["step_min"] == pytest.approx(0.2 * LSB)
    assert result["step_max"] == pytest.approx(1.9 * LSB)


def test_span_is_the_smaller_side():
    offsets = ideal(offset=0.0)
    offsets[0] = offsets[1] - 0.1 * LSB
    assert trim.figures(offsets)["span"] == pytest.approx(14.6 * LSB)


def test_missing_code_fails():
    offsets = ideal()
    del offsets[7]
    with pytest.raises(ValueError):
        trim.figures(offsets)


@pytest.mark.parametrize("name", ["trim_garbled.dat", "trim_no_header.dat", "no_such_file.dat"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        trim.read_sweep(CASES / name)


def ends(offset, lsb=LSB):
    return {code: offset + (code - 15.5) * lsb for code in (16, 0, 31)}


def test_reach_of_centred_offset():
    result = trim.reach(ends(0.0))
    assert result["lsb"] == pytest.approx(LSB)
    assert result["untrimmed"] == pytest.approx(0.0, abs=1e-12)
    assert result["margin_lsb"] == pytest.approx(15.5)


def test_reach_shrinks_with_offset():
    assert trim.reach(ends(10 * LSB))["margin_lsb"] == pytest.approx(5.5)
    assert trim.reach(ends(-10 * LSB))["margin_lsb"] == pytest.approx(5.5)


def test_offset_outside_range_is_negative_margin():
    assert trim.reach(ends(20 * LSB))["margin_lsb"] == pytest.approx(-4.5)


def test_reach_refuses_reversed_ends():
    with pytest.raises(ValueError):
        trim.reach(ends(0.0, lsb=-LSB))


def test_reach_refuses_full_sweep():
    with pytest.raises(ValueError):
        trim.reach(ideal())


def chopped(codes=32, high=1.6):
    """Chopper levels of codes three cycles long under a divider that toggles every cycle."""
    levels, state = {}, True
    for code in range(codes):
        first = high if state else 0.0
        second = 0.0 if state else high
        levels[code] = (first, second, first)
        state = not state
    return levels


def write_chopper(path, levels):
    path.write_text("code chop_first chop_second chop_third\n"
                    + "".join(f"{code} {' '.join(map(repr, values))}\n" for code, values in levels.items()))
    return path


def test_chopper_read_back(tmp_path):
    levels = chopped()
    assert trim.read_chopper(write_chopper(tmp_path / "chop.dat", levels)) == levels


def test_toggling_chopper_passes():
    assert trim.unchopped(chopped()) == []


def test_missed_toggle_between_reads_is_found():
    levels = chopped()
    levels[5] = (1.6, 1.6, 0.0)             # divider held over the first integration
    levels[9] = (0.0, 1.6, 1.6)             # divider held over the second
    assert trim.unchopped(levels) == [5, 9]


def test_missed_toggle_in_reset_is_accepted():
    levels = chopped()
    for code in range(12, 32):
        levels[code] = tuple(1.6 - value for value in levels[code])
    assert trim.unchopped(levels) == []


def test_chopper_file_needs_its_header(tmp_path):
    path = tmp_path / "chop.dat"
    path.write_text("code offset_v\n0 1e-3\n")
    with pytest.raises(ValueError):
        trim.read_chopper(path)
