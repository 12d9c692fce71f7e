# ==========================================================================
# test_trim_pair_offset.py  trim sweep against an ota1 pair offset
# ==========================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("trim_step_min_uv", "trim_step_max_uv", "trim_span_mv", "offset_untrimmed_uv")
SCALE = {"trim_step_min_uv": 1.0, "trim_step_max_uv": 1.0, "trim_span_mv": 1e3, "offset_untrimmed_uv": 1.0}
LIMIT_UV = 10.0
TIMEOUT_S = 1200


def project_copy(destination, offset_mv):
    """Copy of the project whose ota1 has a source in series with side A's pair gates."""
    shutil.copytree(ROOT, destination, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    netlist = destination / "circuits" / "ota1.spice"
    lines = netlist.read_text().split("\n")
    moved = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and re.fullmatch(r"XMIA\d+", words[0]):
            words[2] = "GA_PLANTED"
            lines[index] = " ".join(words)
            moved.append(index)
    assert moved, "no side A pair device found in ota1"
    end = next(index for index in range(moved[-1], len(lines)) if lines[index].startswith(".ends"))
    lines.insert(end, f"VPLANTED GA_PLANTED GA {offset_mv}m")
    netlist.write_text("\n".join(lines))
    return destination


def start(project):
    return subprocess.Popen(
        ["signoff", "sim", "signoff/lodrift.toml", "trimdac", "--corner", "tt", "--schematic",
         "--out", str(project / "build" / "sim"), "-j", "1"],
        cwd=project, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def figures(process):
    output, _ = process.communicate(timeout=TIMEOUT_S)
    assert process.returncode == 0, output
    found = {}
    for name in FIGURES:
        match = re.search(rf"\b{name}=(-?[0-9.eE+-]+)", output)
        assert match, f"no {name} in:\n{output}"
        found[name] = float(match.group(1)) * SCALE[name]
    return found


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    runs = {}
    for offset_mv in (0, 1, -1):
        project = project_copy(tmp_path_factory.mktemp(f"offset{offset_mv}") / "lodrift", offset_mv)
        runs[offset_mv] = start(project)
    return {offset_mv: figures(process) for offset_mv, process in runs.items()}


@pytest.mark.parametrize("offset_mv", [1, -1])
@pytest.mark.parametrize("name", FIGURES)
def test_pair_offset_moves_no_trim_figure(sweeps, offset_mv, name):
    assert abs(sweeps[offset_mv][name] - sweeps[0][name]) < LIMIT_UV
