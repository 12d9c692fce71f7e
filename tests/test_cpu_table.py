# ==========================================================================
# test_cpu_table.py  run time per bench from sign-off logs
# ==========================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cpu_table  # noqa: E402


def run(spec, bench, name, logs):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    for log, text in logs.items():
        (folder / log).write_text(text)


def test_deck_and_command_runs(tmp_path):
    run(tmp_path, "settle", "tt", {"run.log": "Total elapsed time (seconds) = 12.5\n"})
    run(tmp_path, "settle", "ff_cold", {"run.log": "Total elapsed time (seconds) = 40.0\n"})
    run(tmp_path, "dcmean", "tt", {"run.log": "Total elapsed time (seconds) = 400\n", "command.log": "cpu_s = 430.0\n"})
    run(tmp_path, "calib", "tt", {"command.log": "cal_cycles = 684\ncpu_s = 20.5\n"})
    benches = cpu_table.collect(tmp_path)
    assert dict(benches["settle"]) == {"ff_cold": 40.0, "tt": 12.5}
    assert dict(benches["dcmean"]) == {"tt": 430.0}
    assert dict(benches["calib"]) == {"tt": 20.5}
    text, missing = cpu_table.table(benches)
    assert not missing
    assert text.splitlines()[-2].split()[:3] == ["all", "4", "503"]


def test_run_without_time_is_listed(tmp_path):
    run(tmp_path, "calib", "tt", {"command.log": "cal_cycles = 684\n"})
    run(tmp_path, "settle", "tt", {"run.log": "no time here\n"})
    _, missing = cpu_table.table(cpu_table.collect(tmp_path))
    assert missing == ["calib/tt", "settle/tt"]
