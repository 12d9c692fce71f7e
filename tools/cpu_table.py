# ==========================================================================
# cpu_table.py  run time per bench from the sign-off logs
# ==========================================================================
"""Sums the time of each run of a sign-off.

Every deck ends with `rusage all`. A run is one ngspice process on one
thread, so on a machine with a free core for each job its elapsed time is
its CPU time. A command bench prints cpu_s, the CPU time of all its
processes, which is taken in place of the ngspice figure.
"""

import argparse
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
COMMAND = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def run_seconds(folder):
    """Seconds of one run folder, or None when its logs hold no time."""
    folder = Path(folder)
    for name, pattern in (("command.log", COMMAND), ("run.log", PATTERN)):
        log = folder / name
        if log.is_file():
            found = pattern.findall(log.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def collect(spec):
    """{bench: [(run, seconds or None)]} for every run folder under spec/."""
    benches = {}
    folders = {log.parent for pattern in ("*/*/run.log", "*/*/command.log") for log in Path(spec).glob(pattern)}
    for folder in sorted(folders):
        bench, run = folder.parent.name, folder.name
        benches.setdefault(bench, []).append((run, run_seconds(folder)))
    return benches


def table(benches):
    rows = [("Bench", "Runs", "Total (s)", "Largest run (s)")]
    total = 0.0
    missing = []
    for bench, runs in sorted(benches.items()):
        seconds = [value for _, value in runs if value is not None]
        missing += [f"{bench}/{run}" for run, value in runs if value is None]
        total += sum(seconds)
        rows.append((bench, str(len(runs)), f"{sum(seconds):.0f}", f"{max(seconds, default=0):.0f}"))
    rows.append(("all", str(sum(len(runs) for runs in benches.values())), f"{total:.0f}", ""))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines), missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/lodrift/spec")
    arguments = parser.parse_args()
    benches = collect(arguments.spec)
    if not benches:
        sys.exit(f"{arguments.spec}: no run logs")
    text, missing = table(benches)
    print(text)
    if missing:
        print("no time in: " + ", ".join(missing))
        sys.exit(1)


if __name__ == "__main__":
    main()
