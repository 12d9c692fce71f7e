# ==========================================================================
# test_fingers.py  merging of parallel FET fingers
# ==========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import fingers  # noqa: E402
import netlist  # noqa: E402


def fets(text):
    """{name: Fet} of every kit FET of a netlist."""
    found = {}
    for number, line in enumerate(netlist.logical_lines(text), start=1):
        if line.lower().startswith("x"):
            fet = fingers.read_fet(line, number)
            if fet is not None:
                found[fet.name.upper()] = fet
    return found


def junction_totals(text):
    """{(net, 'area' or 'perimeter'): total} over every FET, each finger counted m times."""
    totals = {}
    for fet in fets(text).values():
        for terminal, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            for kind, key in (("area", area), ("perimeter", perimeter)):
                net = (fet.net(terminal), kind)
                totals[net] = totals.get(net, 0.0) + fet.values.get(key, 0.0) * fet.m
    return totals


# --------------------------------------------------------------------------
# Groups and dummies
# --------------------------------------------------------------------------
def test_groups_and_dummies():
    text = (CASES / "fingers_groups.spice").read_text()
    result = fingers.merge(text)
    merged = fets(result.text)
    assert (result.read, result.written, result.dummies) == (13, 5, 2)
    assert sorted(merged) == ["X0", "X12", "X4", "X6", "X8"]
    assert {name: fet.m for name, fet in merged.items()} == {"X0": 4, "X4": 2, "X6": 3, "X8": 2, "X12": 1}
    assert "m" not in merged["X12"].values


def test_junction_totals_per_net():
    text = (CASES / "fingers_groups.spice").read_text()
    before = junction_totals(text)
    after = junction_totals(fingers.merge(text).text)
    for key in set(before) | set(after):
        if key[0] not in ("vss", "vdd"):
            assert after.get(key, 0.0) == pytest.approx(before.get(key, 0.0), rel=1e-12), key
    assert after[("tail", "area")] == pytest.approx(1.74 + 0.58 + 1.4)
    assert after[("outp", "perimeter")] == pytest.approx(10.32)


def test_tail_with_m_weights_its_fingers():
    tail = fets(fingers.merge((CASES / "fingers_groups.spice").read_text()).text)["X6"]
    assert (tail.net("drain"), tail.net("source")) == ("tail", "vss")
    assert tail.values["ad"] == pytest.approx(1.4 / 3)
    assert tail.values["as"] == pytest.approx(1.0 / 3)
    assert tail.values["pd"] == pytest.approx(10 / 3)
    assert tail.values["ps"] == pytest.approx(7 / 3)


def test_project_subcircuits_and_other_lines_untouched():
    text = (CASES / "fingers_groups.spice").read_text()
    lines = fingers.merge(text).text.splitlines()
    assert "XA VDD VSS INP INN OUTP OUTN TAIL BIAS pair" in lines
    assert "XB VDD VSS INP INN OUTP OUTN TAIL BIAS pair" in lines
    assert "C0 OUTP VSS 5f" in lines
    assert not any(line.startswith("+") for line in lines)
    assert not any(line.startswith(("X10 ", "X11 ")) for line in lines)


# --------------------------------------------------------------------------
# Devices that differ
# --------------------------------------------------------------------------
def test_one_parameter_apart():
    text = (CASES / "fingers_apart.spice").read_text()
    result = fingers.merge(text)
    assert (result.read, result.written, result.dummies) == (9, 9, 0)
    assert result.text == text


def test_flipped_finger_keeps_each_net():
    merged = fets(fingers.merge((CASES / "fingers_flipped.spice").read_text()).text)
    assert list(merged) == ["X0"]
    fet = merged["X0"]
    assert (fet.net("drain"), fet.net("source"), fet.m) == ("x", "y", 2)
    assert (fet.values["ad"], fet.values["as"]) == (pytest.approx(4.5), pytest.approx(3.0))
    assert (fet.values["pd"], fet.values["ps"]) == (pytest.approx(45.0), pytest.approx(30.0))


def test_flipped_order_reversed():
    lines = (CASES / "fingers_flipped.spice").read_text().splitlines()
    text = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    fet = fets(fingers.merge(text).text)["X1"]
    assert (fet.net("drain"), fet.net("source")) == ("y", "x")
    assert (fet.values["ad"], fet.values["as"]) == (pytest.approx(3.0), pytest.approx(4.5))


# --------------------------------------------------------------------------
# Unreadable input and samples
# --------------------------------------------------------------------------
def test_garbled_line_fails():
    with pytest.raises(fingers.NetlistError, match="line 4"):
        fingers.merge((CASES / "fingers_garbled.spice").read_text())


@pytest.mark.parametrize("line", [
    "X1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=",
    "X1 D G S B sky130_fd_pr__nfet_01v8 w=1..5 l=0.15",
    "X1 D G S B sky130_fd_pr__nfet_01v8 w=1 w=2 l=0.15",
    "X1 D G S B sky130_fd_pr__nfet_01v8 w=1 extra l=0.15",
    "X1 D G S B sky130_fd_pr__nfet_01v8 w={1 l=0.15",
    "%1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15",
])
def test_unreadable_lines(line):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(f".subckt cut D G S B\n{line}\n.ends\n")


def test_unclosed_and_unopened_subcircuits():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(".subckt cut D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(fingers.NetlistError):
        fingers.merge("X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(fingers.NetlistError):
        fingers.merge("+ w=1\n")


def test_command_line_fails_on_garbled(tmp_path):
    status = subprocess.run([sys.executable, str(ROOT / "tools" / "fingers.py"), str(CASES / "fingers_garbled.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True, env={"PATH": ""})
    assert status.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_refused_with_a_seed(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(fingers.NetlistError, match="seed"):
        fingers.merge_cells(CASES / "fingers_flipped.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert fingers.merge_cells(CASES / "fingers_flipped.spice", tmp_path / "out.spice").written == 1
