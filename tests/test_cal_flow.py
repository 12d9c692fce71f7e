# ==========================================================================
# test_cal_flow.py  flow report readers on known reports
# ==========================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cal_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------
def test_routed_engine_slack():
    slack = cal_flow.read_slack(CASES / "cal_flow_slack.rpt")
    assert slack["setup"] == pytest.approx(97.7594, abs=1e-6)
    assert slack["hold"] == pytest.approx(0.2351, abs=1e-6)


@pytest.mark.parametrize("name", ["cal_flow_slack_slow_setup.rpt", "cal_flow_slack_fast_setup.rpt"])
def test_worst_corner_in_either_order(name):
    slack = cal_flow.read_slack(CASES / name)
    assert slack["setup"] == pytest.approx(-1.25, abs=1e-6)
    assert slack["hold"] == pytest.approx(0.12, abs=1e-6)


@pytest.mark.parametrize("name", [
    "cal_flow_slack_garbled.rpt",
    "cal_flow_slack_no_fast.rpt",
    "cal_flow_slack_unconstrained.rpt",
    "cal_flow_slack_twice.rpt",
    "cal_flow_route_clean.rpt",
    "cal_flow_slack_absent.rpt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(cal_flow.ReportError):
        cal_flow.read_slack(CASES / name)


# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------
def test_clean_route():
    assert cal_flow.read_route(CASES / "cal_flow_route_clean.json", CASES / "cal_flow_route_clean.rpt") == 0


def test_violations_and_antennas_add_up():
    assert cal_flow.read_route(CASES / "cal_flow_route_dirty.json", CASES / "cal_flow_route_dirty.rpt") == 5


@pytest.mark.parametrize("metrics, markers", [
    ("cal_flow_route_dirty.json", "cal_flow_route_clean.rpt"),
    ("cal_flow_route_clean.json", "cal_flow_route_dirty.rpt"),
    ("cal_flow_route_no_drc.json", "cal_flow_route_clean.rpt"),
    ("cal_flow_route_garbled.json", "cal_flow_route_clean.rpt"),
    ("cal_flow_route_absent.json", "cal_flow_route_clean.rpt"),
    ("cal_flow_route_clean.json", "cal_flow_route_absent.rpt"),
])
def test_bad_route_report_fails(metrics, markers):
    with pytest.raises(cal_flow.ReportError):
        cal_flow.read_route(CASES / metrics, CASES / markers)


# --------------------------------------------------------------------------
# Build folder
# --------------------------------------------------------------------------
def build(tmp_path, slack, metrics, markers):
    reports = tmp_path / "reports" / cal_flow.STAGE
    logs = tmp_path / "logs" / cal_flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "cal_slack.rpt")
    shutil.copy(CASES / metrics, logs / "5_2_route.json")
    shutil.copy(CASES / markers, reports / "5_route_drc.rpt")
    return tmp_path


def test_figures_from_build_folder(tmp_path):
    out = build(tmp_path, "cal_flow_slack_slow_setup.rpt", "cal_flow_route_dirty.json", "cal_flow_route_dirty.rpt")
    figures = cal_flow.read_figures(out)
    assert figures["slack"]["setup"] == pytest.approx(-1.25, abs=1e-6)
    assert figures["route"] == 5


def test_empty_build_folder_fails(tmp_path):
    with pytest.raises(cal_flow.ReportError):
        cal_flow.read_figures(tmp_path)
