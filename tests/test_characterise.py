# ==========================================================================
# test_characterise.py  block figures of the model characterisation
# ==========================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CAPS_NAMES = ([f"unit{k}_{side}" for k in range(4) for side in ("sp", "sn")]
              + [f"trim{b}_{side}" for b in range(5) for side in ("sp", "sn")]
              + ["cf1_sp", "cf1_sn", "cf2_sp", "cf2_sn", "cs2_sp", "cs2_sn",
                 "total1_sp", "total1_sn", "total2_sp", "total2_sn", "top1"])
OFFSET_NAMES = [f"{stem}_{read}" for read in characterise.READS for stem in ("x1", "chop")]

# capacitors behind tests/cases/characterise_caps_top.log
CS_P = [500e-15, 501e-15, 499e-15, 502e-15]
CS_N = [498e-15, 500.5e-15, 503e-15, 497e-15]
CT_P = [10e-15, 20.1e-15, 40e-15, 79.8e-15, 160.4e-15]
CT_N = [10.2e-15, 19.9e-15, 40.3e-15, 80e-15, 159.6e-15]


# leak, trim reference and chopper-state offsets behind tests/cases/characterise_offset.log,
# whose reads use nominal_caps() and a scale of 0.999 at 1.8 V
LEAK = 0.02
VT = 0.0139
OFFSET_HIGH = 300e-6
OFFSET_LOW = -250e-6
SCALE = 0.999
VDD = 1.8


def caps_case():
    return characterise.capacitors(characterise.figures((CASES / "characterise_caps_top.log").read_text(),
                                                        CAPS_NAMES))


def nominal_caps():
    return {"cs1_p": [500e-15] * 4, "cs1_n": [500e-15] * 4, "cf1_p": 2e-12, "cf1_n": 2e-12,
            "ct_p": [10e-15 * 2 ** bit for bit in range(5)], "ct_n": [10e-15 * 2 ** bit for bit in range(5)]}


def offset_case():
    text = (CASES / "characterise_offset.log").read_text()
    return (characterise.figures(text, OFFSET_NAMES), characterise.read_codes(text, characterise.READS, VDD))


def synthetic_reads(kept, vt, high, low, first_high=True, codes=(0, 0, 31, 31, 31)):
    """Reads of the offset deck from the integrator that trim_fit assumes, with nominal_caps()."""
    weights = characterise.trim_weights(nominal_caps())
    values, code_of, x1, state = {}, {}, 4.1e-3, first_high
    for read, code in zip(characterise.READS, codes):
        values[f"x1_{read}"] = x1
        values[f"chop_{read}"] = VDD if state else 0.0
        code_of[read] = code
        x1 = kept * (x1 + SCALE * ((high if state else low) + vt * np.dot(characterise.bit_signs(code), weights)))
        state = not state
    return values, code_of


# --------------------------------------------------------------------------
# Log reading
# --------------------------------------------------------------------------

def test_figures_read_known_values():
    values = characterise.figures("x1_first            =  -4.317727e-05\nvt = 1.39E-02\n", ["x1_first", "vt"])
    assert values == {"x1_first": -4.317727e-05, "vt": 0.0139}


def test_figures_ignore_lines_with_spaces_in_the_name():
    values = characterise.figures("Total iterations = 240\nvt = 0.0139\n", ["vt"])
    assert values == {"vt": 0.0139}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no figure vt"):
        characterise.figures("x1_first = 1e-5\n", ["x1_first", "vt"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="cf2_sp"):
        characterise.figures((CASES / "characterise_garbled.log").read_text(), CAPS_NAMES)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_figure_fails(word):
    with pytest.raises(ValueError, match="vt"):
        characterise.figures(f"vt = {word}\n", ["vt"])


def test_empty_echo_fails():
    with pytest.raises(ValueError, match="no figure vt"):
        characterise.figures("vt = \n", ["vt"])


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        characterise.figures("vt = 0.0139\nvt = 0.0140\n", ["vt"])


def test_error_in_log_fails():
    with pytest.raises(ValueError, match="Error"):
        characterise.check_log((CASES / "characterise_error.log").read_text(), 0, "caps.sp")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted",
                                  " meas tran x1a find x1 at=vexprint3 failed!"])
def test_aborted_analysis_fails(line):
    with pytest.raises(ValueError):
        characterise.check_log(f"vt = 0.0139\n{line}\n", 0, "offset.sp")


def test_exit_status_fails():
    with pytest.raises(ValueError, match="exit status 1"):
        characterise.check_log("vt = 0.0139\n", 1, "offset.sp")


def test_clean_log_passes():
    characterise.check_log((CASES / "characterise_caps_top.log").read_text(), 0, "caps.sp")


def test_garbled_columns_fail():
    with pytest.raises(ValueError):
        characterise.read_columns(CASES / "wrdata_garbled.dat")


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(ValueError):
        characterise.read_columns(tmp_path / "absent.dat")


# --------------------------------------------------------------------------
# Capacitors and trim
# --------------------------------------------------------------------------

def test_capacitors_of_each_unit():
    caps = caps_case()
    assert caps["cs1_p"] == pytest.approx(CS_P, rel=1e-6)
    assert caps["cs1_n"] == pytest.approx(CS_N, rel=1e-6)
    assert caps["ct_p"] == pytest.approx(CT_P, rel=1e-4)
    assert caps["ct_n"] == pytest.approx(CT_N, rel=1e-6)
    assert caps["cf1_p"] == pytest.approx(2.001e-12)
    assert caps["cf1_n"] == pytest.approx(1.998e-12)


def test_parasitics_are_the_mean_of_both_sides():
    caps = caps_case()
    assert caps["cp1"] == pytest.approx(0.63e-12, rel=1e-5)
    assert caps["cs2"] == pytest.approx(200e-15)
    assert caps["cf2"] == pytest.approx(201e-15)
    assert caps["cp2"] == pytest.approx(0.81e-12, rel=1e-5)


def test_top_plate_node():
    assert caps_case()["ctop"] == pytest.approx(2.4015e-12)


def test_negative_capacitance_fails():
    values = characterise.figures((CASES / "characterise_caps_top.log").read_text(), CAPS_NAMES)
    values["total1_sp"] = 1e-12
    with pytest.raises(ValueError, match="cp1"):
        characterise.capacitors(values)


def test_top_plate_below_cs1_fails():
    values = characterise.figures((CASES / "characterise_caps_top.log").read_text(), CAPS_NAMES)
    values["top1"] = 1.9e-12
    with pytest.raises(ValueError, match="top-plate"):
        characterise.capacitors(values)


def test_top_plate_figure_missing_fails():
    with pytest.raises(ValueError, match="no figure top1"):
        characterise.figures((CASES / "characterise_caps.log").read_text(), CAPS_NAMES)


def test_nominal_coefficients():
    caps = nominal_caps()
    caps.update({"cp1": 0.5e-12, "cs2": 200e-15, "cf2": 200e-15, "cp2": 0.6e-12})
    assert characterise.a1_of(caps) == pytest.approx(1.0)
    assert characterise.beta1_of(caps) == pytest.approx(4 / 9)


def levels_of(caps, vt=0.0139):
    return characterise.trim_levels(characterise.trim_weights(caps), vt)


def test_trim_levels_nominal():
    levels = levels_of(nominal_caps())
    half = 2 * 10e-15 / 2e-12 * 0.0139
    assert levels[16] == pytest.approx(half)
    assert levels[15] == pytest.approx(-half)
    assert levels[31] == pytest.approx(31 * half)
    assert levels[0] == pytest.approx(-31 * half)
    assert np.diff(levels) == pytest.approx([2 * half] * 31)


def test_trim_levels_follow_the_reference():
    assert levels_of(nominal_caps(), 0.007)[31] == pytest.approx(levels_of(nominal_caps(), 0.0139)[31] * 0.007 / 0.0139)


def test_larger_cs_shrinks_the_trim():
    caps = nominal_caps()
    caps["cs1_p"] = [1000e-15] * 4
    caps["cs1_n"] = [1000e-15] * 4
    assert levels_of(caps)[31] == pytest.approx(levels_of(nominal_caps())[31] / 2)


def test_one_bit_moves_its_own_codes():
    caps = nominal_caps()
    caps["ct_n"][4] *= 1.1
    levels = levels_of(caps)
    reference = levels_of(nominal_caps())
    step = 10e-15 * 16 * 0.1 / 2e-12 * 0.0139
    assert levels[16] - reference[16] == pytest.approx(step)
    assert levels[15] - reference[15] == pytest.approx(-step)


def test_bit_signs_are_lsb_first():
    assert characterise.bit_signs(1) == [1, -1, -1, -1, -1]
    assert characterise.bit_signs(16) == [-1, -1, -1, -1, 1]


# --------------------------------------------------------------------------
# Offset deck: codes, leak, trim reference and offsets
# --------------------------------------------------------------------------

def test_codes_of_the_offset_log():
    _, codes = offset_case()
    assert codes == {2: 0, 3: 0, 4: 31, 5: 31, 6: 31}


def test_offset_log_gives_its_known_answer():
    values, codes = offset_case()
    leak, vt, high, low = characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE,
                                                characterise.trim_weights(nominal_caps()))
    assert leak == pytest.approx(LEAK, abs=1e-6)
    assert vt == pytest.approx(VT, rel=1e-4)
    assert high == pytest.approx(OFFSET_HIGH, abs=0.01e-6)
    assert low == pytest.approx(OFFSET_LOW, abs=0.01e-6)


@pytest.mark.parametrize("first_high", [True, False])
@pytest.mark.parametrize("kept, vt, high, low", [(0.98, 0.0139, 300e-6, -250e-6), (1.0, 0.007, -90e-6, 40e-6)])
def test_fit_in_either_chopper_order(first_high, kept, vt, high, low):
    values, codes = synthetic_reads(kept, vt, high, low, first_high)
    leak, found, offset_high, offset_low = characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE,
                                                                 characterise.trim_weights(nominal_caps()))
    assert leak == pytest.approx(1 - kept, abs=1e-9)
    assert found == pytest.approx(vt, rel=1e-6)
    assert (offset_high, offset_low) == pytest.approx((high, low), abs=1e-10)


def test_growth_through_a_toggle_is_held_at_no_leak():
    values, codes = synthetic_reads(1.0, 0.0139, 300e-6, -250e-6)
    values["x1_6"] += 40e-6
    weights = characterise.trim_weights(nominal_caps())
    matrix_fit = characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE, weights)
    assert matrix_fit[0] == 0.0
    assert matrix_fit[1] == pytest.approx(0.0139, rel=0.02)


def test_large_growth_through_a_toggle_is_held_at_no_leak():
    values, codes = synthetic_reads(1.1, 0.0139, 300e-6, -250e-6)
    leak, vt, _, _ = characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE,
                                           characterise.trim_weights(nominal_caps()))
    assert leak == 0.0
    assert 0 < vt < 0.1


def test_heavy_leak_through_a_toggle_fails():
    values, codes = synthetic_reads(0.4, 0.0139, 300e-6, -250e-6)
    with pytest.raises(ValueError, match="keeps"):
        characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE, characterise.trim_weights(nominal_caps()))


def test_scale_divides_the_reads():
    values, codes = synthetic_reads(0.98, 0.0139, 300e-6, -250e-6)
    weights = characterise.trim_weights(nominal_caps())
    _, vt, _, _ = characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE / 2, weights)
    assert vt == pytest.approx(2 * 0.0139, rel=1e-6)


def test_missed_chopper_toggle_fails():
    values, codes = offset_case()
    values["chop_5"] = values["chop_4"]
    with pytest.raises(ValueError, match="did not toggle"):
        characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE, characterise.trim_weights(nominal_caps()))


def test_one_code_throughout_fails():
    values, codes = synthetic_reads(0.98, 0.0139, 300e-6, -250e-6, codes=(16,) * 5)
    with pytest.raises(ValueError, match="do not fix"):
        characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE, characterise.trim_weights(nominal_caps()))


def test_reversed_trim_fails():
    values, codes = synthetic_reads(0.98, -0.0139, 300e-6, -250e-6)
    with pytest.raises(ValueError, match="trim reference"):
        characterise.trim_fit(values, codes, characterise.READS, VDD, SCALE, characterise.trim_weights(nominal_caps()))


def test_code_between_levels_fails():
    text = (CASES / "characterise_offset.log").read_text().replace("code_3 = 0 0 0 0 0", "code_3 = 0 0 0.9 0 0")
    with pytest.raises(ValueError, match="between levels"):
        characterise.read_codes(text, characterise.READS, VDD)


@pytest.mark.parametrize("old, new", [("code_3 = 0 0 0 0 0", "code_3 = 0 0 0 0"),
                                      ("code_3 = 0 0 0 0 0", "code_3 = 0 0 x 0 0"),
                                      ("code_3 = 0 0 0 0 0", "")])
def test_garbled_or_missing_code_fails(old, new):
    text = (CASES / "characterise_offset.log").read_text().replace(old, new)
    with pytest.raises(ValueError, match="code_3"):
        characterise.read_codes(text, characterise.READS, VDD)


def test_code_printed_twice_fails():
    text = (CASES / "characterise_offset.log").read_text() + "code_4 = 0 0 0 0 0\n"
    with pytest.raises(ValueError, match="twice"):
        characterise.read_codes(text, characterise.READS, VDD)


# --------------------------------------------------------------------------
# Amplifiers
# --------------------------------------------------------------------------

def one_pole(corner):
    freqs = np.logspace(2, 9, 141)
    return freqs, 1 / (1 + 1j * freqs / corner)


@pytest.mark.parametrize("product", [2.4e7, 8.3e7])
def test_gain_bandwidth_of_one_pole_amplifier(product):
    freqs, transfer = one_pole(product / 2000)
    assert characterise.gain_bandwidth(freqs, -2000 * transfer) == pytest.approx(product, rel=0.01)


def test_gain_of_half_the_size_halves_the_product():
    freqs, transfer = one_pole(1e4)
    assert characterise.gain_bandwidth(freqs, 1000 * transfer) == pytest.approx(1e7, rel=0.01)


def test_gain_that_turns_up_above_crossover_is_ignored():
    freqs, transfer = one_pole(1e4)
    gain = 4000 * transfer + 6 * (freqs > 4e7)
    assert characterise.gain_bandwidth(freqs, gain) == pytest.approx(4e7, rel=0.01)


def test_gain_without_a_falling_stretch_fails():
    freqs, transfer = one_pole(1e10)
    with pytest.raises(ValueError):
        characterise.gain_bandwidth(freqs, 10 * transfer)


def test_gain_from_complex_columns():
    columns = {"real(gain1)": np.array([-1200.0, 0.0]), "imag(gain1)": np.array([1600.0, 0.0])}
    assert characterise.low_frequency_gain(columns, "1") == pytest.approx(2000)


def test_gain_below_one_fails():
    columns = {"real(gain2)": np.array([0.5]), "imag(gain2)": np.array([0.0])}
    with pytest.raises(ValueError):
        characterise.low_frequency_gain(columns, "2")


def test_folded_flicker_of_a_one_over_f_density():
    freqs = np.logspace(1, 8, 141)
    assert characterise.folded_flicker(freqs, 2e-9 / freqs) == pytest.approx(2e-9 / 512e3 * 4e3, rel=1e-3)


@pytest.mark.parametrize("high, low", [(785.0, 1840.0), (1840.0, 785.0)])
def test_swing_edge_gain_is_the_lower(high, low):
    assert characterise.swing_edge_gain({"gain1_high": high, "gain1_low": low}) == pytest.approx(785.0)


def test_saturated_swing_edge_fails():
    with pytest.raises(ValueError, match="low swing edge"):
        characterise.swing_edge_gain({"gain1_high": 785.0, "gain1_low": 3.2})


def ramps(first, second):
    """Slope first for 100 ns from 30 ns, then second for 100 ns."""
    time = np.linspace(0, 300e-9, 3001)
    signal = np.where(time < 30e-9, 0.0, first * (time - 30e-9))
    signal = np.where(time < 130e-9, signal, first * 100e-9 + second * (time - 130e-9))
    signal = np.where(time < 230e-9, signal, first * 100e-9 + second * 100e-9)
    return time, signal


@pytest.mark.parametrize("first, second", [(2e6, -2.3e7), (-2.3e7, 2e6), (2.3e7, 1e6)])
def test_largest_slope_in_either_order(first, second):
    time, signal = ramps(first, second)
    assert characterise.largest_slope(time, signal, 22e-9) == pytest.approx(2.3e7, rel=1e-3)


def test_slope_before_the_window_is_left_out():
    time = np.linspace(0, 100e-9, 1001)
    signal = np.where(time < 10e-9, 1e8 * time, 1.0)
    assert characterise.largest_slope(time, signal, 22e-9) == pytest.approx(0, abs=1)


# --------------------------------------------------------------------------
# Comparators
# --------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_comparator_crossing(offset):
    threshold = -0.125
    gain = -2.7
    w_low, w_high = threshold - 0.02, threshold + 0.02
    pre = [gain * (w - threshold - offset) for w in (w_low, w_high)]
    assert characterise.comparator_offset(w_low, w_high, *pre, threshold) == pytest.approx(offset)


def test_flat_preamplifier_fails():
    with pytest.raises(ValueError):
        characterise.comparator_offset(-0.145, -0.105, 0.05, 0.05, -0.125)


# --------------------------------------------------------------------------
# Parameter file
# --------------------------------------------------------------------------

def test_parameter_file(tmp_path):
    path = tmp_path / "model.params"
    characterise.write_params(path, {"vref": 0.999, "cp1": 6.4e-13}, "tt", "3")
    lines = path.read_text().splitlines()
    assert any("tt" in line and "seed 3" in line for line in lines if line.startswith("#"))
    assert [line.split() for line in lines if line and not line.startswith("#")] == [
        ["vref", "0.999"], ["cp1", "6.4e-13"]]


def test_nan_parameter_fails(tmp_path):
    with pytest.raises(ValueError):
        characterise.write_params(tmp_path / "model.params", {"vref": math.nan}, "tt", "")


def test_deck_takes_the_corner_files_and_parents(tmp_path):
    path = characterise.write_deck("caps", tmp_path, Path("/kit/header.spice"), Path("/run/cells.spice"))
    lines = path.read_text().splitlines()
    assert lines[1:3] == [".include /kit/header.spice", ".include /run/cells.spice"]
    parents = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
    assert parents and all(Path(name).is_absolute() and Path(name).is_file() for name in parents)
