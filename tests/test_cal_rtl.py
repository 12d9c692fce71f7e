# ==========================================================================
# test_cal_rtl.py  figures of the calibration engine benches
# ==========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cal_rtl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ("failures", "cal_cycles")


# ------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------
def test_known_log():
    result = cal_rtl.figures((CASES / "cal_rtl_log.txt").read_text(), NAMES)
    assert result == {"failures": 1, "cal_cycles": 682}


def test_names_in_either_order():
    assert cal_rtl.figures("cal_cycles = 700\nfailures = 3\n", NAMES) == {"failures": 3, "cal_cycles": 700}
    assert cal_rtl.figures("failures = 700\ncal_cycles = 3\n", NAMES) == {"failures": 700, "cal_cycles": 3}


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="no whole number"):
        cal_rtl.figures((CASES / "cal_rtl_log_garbled.txt").read_text(), NAMES)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no cal_cycles"):
        cal_rtl.figures("failures = 0\n", NAMES)
    with pytest.raises(ValueError):
        cal_rtl.figures("", NAMES)


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        cal_rtl.figures("failures = 0\nfailures = 2\ncal_cycles = 682\n", NAMES)


# ------------------------------------------------------------------------
# Benches on a broken parameter file
# ------------------------------------------------------------------------
@pytest.mark.parametrize("damage", ["drop", "garble"])
def test_broken_parameter_file_fails(tmp_path, damage):
    nominal = (ROOT / "model" / "nominal.params").read_text().splitlines()
    lines = []
    for line in nominal:
        if line.startswith("vos_ota2"):
            if damage == "drop":
                continue
            line = "vos_ota2 abc"
        lines.append(line)
    params = tmp_path / "broken.params"
    params.write_text("\n".join(lines) + "\n")

    sources = [ROOT / "rtl" / "lodrift_cal.sv", ROOT / "model" / "lodrift_model.sv", ROOT / "tb" / "lodrift_cal_tb.sv"]
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "lodrift_cal_tb", "-o", str(binary)] + [str(path) for path in sources],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
