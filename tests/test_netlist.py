# ==========================================================================
# test_netlist.py  MOSFETs by terminal nets, schematic and extracted
# ==========================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import netlist  # noqa: E402

spec = importlib.util.spec_from_file_location("noise_ota1_post", ROOT / "benches" / "noise_ota1_post.py")
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)

SCHEMATIC = (ROOT / "circuits" / "ota1.spice").read_text()
CHOPPED_BY_NAME = ({f"xmia{index}" for index in range(1, 6)} | {f"xmib{index}" for index in range(1, 6)}
                   | {f"xmns{side}{index}" for side in "ab" for index in range(1, 9)}
                   | {f"xmpl{side}{index}" for side in "np" for index in range(1, 9)})

# renumbered, split, flipped and prefixed as an extraction may leave it
EXTRACTED = """\
* ota1, extracted
.subckt ota1 VDD VSS IBN INP INN OUTP OUTN VCM P1 P1B P2 P2B CHA CHB CMO LG
X0 tail x1_ga x1_fa tail sky130_fd_pr__pfet_01v8_lvt ad=0.675 pd=3.45
+ as=0.675 ps=3.45 w=3 l=1
X1 x1_fa x1_ga tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X2 tail x1_gb x1_fb tail sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X3 VSS x1_vbn x1_fa VSS sky130_fd_pr__nfet_01v8 w=3 l=4
X4 x1_fb x1_vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4
X5 x1_fa CHA x1_sl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 x1_la x1_chan x1_dl x1_la sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X7 VDD LG x1_la VDD sky130_fd_pr__pfet_01v8 w=5 l=2
X8 x1_lb LG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2
X9 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X10 x1_ga CHA INP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X11 OUTN x1_vcn x1_sl VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5   $ cascode
X12 x1_fa x1_fa x1_fa VSS sky130_fd_pr__nfet_01v8 w=3 l=4
C0 OUTP VSS 1f
X13 x1_ap x1_bp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
.ends
"""


# reading
def test_schematic_gives_every_mosfet():
    devices = netlist.subckt_mosfets(SCHEMATIC, "ota1")
    assert len(devices) == 207
    pair = next(device for device in devices if device.name == "xmia1")
    assert (pair.drain, pair.gate, pair.source, pair.bulk) == ("fa", "ga", "tail", "tail")


def test_continuations_comments_and_capacitors():
    devices = netlist.subckt_mosfets(EXTRACTED, "OTA1")
    assert [device.name for device in devices] == [f"x{index}" for index in range(13)]
    assert devices[0].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert devices[11].source == "x1_sl"


def test_missing_subcircuit_raises():
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.subckt_mosfets(SCHEMATIC, "ota2")


def test_net_names_behind_a_prefix():
    assert netlist.net_is("x1_fa", "FA")
    assert netlist.net_is("xota/fa", "fa")
    assert netlist.net_is("FA", "fa")
    assert not netlist.net_is("xfa", "fa")
    assert not netlist.net_is("fa1", "fa")


# devices inside the choppers
def test_schematic_classes_match_the_names():
    devices = netlist.subckt_mosfets(SCHEMATIC, "ota1")
    assert noise_post.inside_choppers(devices) == CHOPPED_BY_NAME


def test_extracted_classes_follow_the_nets():
    devices = netlist.subckt_mosfets(EXTRACTED, "ota1")
    assert noise_post.inside_choppers(devices) == {"x0", "x1", "x2", "x3", "x4", "x7", "x8"}


def test_a_lost_net_is_reported():
    lines = [line for line in EXTRACTED.splitlines() if not line.startswith("X2 ")]
    devices = netlist.subckt_mosfets("\n".join(lines), "ota1")
    with pytest.raises(ValueError, match="GB"):
        noise_post.inside_choppers(devices)


# includes written in place
def test_relative_includes_are_written_in_place():
    lines = netlist.flattened(ROOT / "tests" / "cases" / "flatten" / "top.spice")
    assert [line for line in lines if not line.startswith("*")] == [
        ".subckt leaf A B", "R1 A B 1k", ".ends leaf", "C1 a 0 1f",
        ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice",
        "x1 a b leaf", ".end"]


def test_a_missing_include_fails():
    with pytest.raises(FileNotFoundError):
        netlist.flattened(ROOT / "tests" / "cases" / "flatten" / "missing.spice")
