# ==========================================================================
# test_clock_gates.py  clock gate counts and the benches' clock load
# ==========================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import clock_gates  # noqa: E402

CASES = ROOT / "tests" / "cases"
PHASES = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "lat", "stb", "cha", "chb"]
MODULATOR = ["modulator", "int1", "int2", "summer", "quantizer", "clkgen", "bias", "ota1", "trimdac",
             "ota2", "sumamp", "comparator", "ladder"]


def small(nets=("CK", "CKB")):
    return clock_gates.gate_counts((CASES / "clock_gates_small.spice").read_text(), "top", nets)


def test_known_counts_through_leaves_and_m():
    counts = small()
    assert counts["ck"] == {
        ("sky130_fd_pr__nfet_01v8", 2.0, 0.15): 3,
        ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15): 2,
        ("sky130_fd_sc_hd__inv_1", 0): 2,
        ("sky130_fd_sc_hd__nand2_1", 1): 1,
    }
    assert counts["ckb"] == {("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.35): 2}


def test_inner_net_of_the_same_name_is_another_net():
    assert ("sky130_fd_pr__nfet_01v8", 5.0, 0.15) not in small()["ck"]


def test_net_without_gates_counts_nothing():
    assert small(["VDD"])["vdd"] == {}


@pytest.mark.parametrize("case, message", [
    ("clock_gates_unknown.spice", "unknown subcircuit"),
    ("clock_gates_no_width.spice", "without w and l"),
    ("clock_gates_ports.spice", "3 nodes on leaf of 4 ports"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(ValueError, match=message):
        clock_gates.gate_counts((CASES / case).read_text(), "top", ["CK"])


def test_missing_top_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        clock_gates.gate_counts((CASES / "clock_gates_small.spice").read_text(), "nothing", ["CK"])


def test_bench_clock_load_matches_the_modulator():
    circuits = "\n".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in MODULATOR)
    load = (ROOT / "benches" / "clock_load.spice").read_text()
    modulator = clock_gates.gate_counts(circuits, "modulator", PHASES)
    bench = clock_gates.gate_counts(load, "clock_load", PHASES)
    for phase in PHASES:
        assert modulator[phase], f"{phase} drives no gate in the modulator"
        assert bench[phase] == modulator[phase], f"{phase}: the bench load differs from the modulator"
