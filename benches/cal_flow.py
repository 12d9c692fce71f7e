# ==========================================================================
# cal_flow.py  calibration engine slack and routing from ORFS
# ==========================================================================
import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = Path("sky130hd") / "lodrift_cal" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA reports about 1e30 for an endpoint with no constrained path.
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


# --------------------------------------------------------------------------
# Reports
# --------------------------------------------------------------------------
def read_slack(path):
    """Worst setup and hold slack in ns over the flow's corners."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: slack report missing")

    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CHECKS or fields[1] not in CORNERS:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        check, corner, text = fields
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: slack {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: {check} at {corner} has no constrained path ({text})")
        if (check, corner) in found:
            raise ReportError(f"{path}:{number}: {check} at {corner} given twice")
        found[check, corner] = value

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return {check: min(found[check, corner] for corner in CORNERS) for check in CHECKS}


def count_drc_entries(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: router DRC report missing")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


def read_route(metrics_path, drc_path):
    """Violations left after detailed routing: DRC markers plus antenna nets."""
    metrics_path = Path(metrics_path)
    if not metrics_path.is_file():
        raise ReportError(f"{metrics_path}: routing metrics missing")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{metrics_path}: not a table of metrics")

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{metrics_path}: {key} missing or not a count ({value!r})")
        counts[key] = value

    # The router writes an empty report when it ends clean, so an empty file
    # is only trusted when the metrics agree with it.
    markers = count_drc_entries(drc_path)
    if markers != counts["detailedroute__route__drc_errors"]:
        raise ReportError(f"{drc_path}: {markers} DRC entries, but the metrics give "
                          f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


def read_figures(out):
    out = Path(out)
    return {
        "slack": read_slack(out / "reports" / STAGE / "cal_slack.rpt"),
        "route": read_route(out / "logs" / STAGE / "5_2_route.json", out / "reports" / STAGE / "5_route_drc.rpt"),
    }


# --------------------------------------------------------------------------
# Flow run
# --------------------------------------------------------------------------
def run_flow(out):
    start = time.monotonic()
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(out)], cwd=ROOT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run: {usage.ru_utime + usage.ru_stime:.1f} s CPU, {wall:.1f} s wall", file=sys.stderr)
    if result.returncode != 0:
        raise ReportError(f"the flow failed with exit code {result.returncode}, see {out}/flow.log")


def main():
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser = argparse.ArgumentParser(description="Run the calibration engine through ORFS and print its figures.")
    parser.add_argument("--out", type=Path, default=default, help="build folder of the flow")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()

    try:
        if not args.reports_only:
            run_flow(args.out.resolve())
        figures = read_figures(args.out)
    except ReportError as error:
        sys.exit(f"cal_flow: {error}")

    print(f"setup_slack_ns = {figures['slack']['setup']:.4f}")
    print(f"hold_slack_ns = {figures['slack']['hold']:.4f}")
    print(f"route_violations = {figures['route']}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


if __name__ == "__main__":
    main()
