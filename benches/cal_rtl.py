# ==========================================================================
# cal_rtl.py  calibration engine benches in Icarus
# ==========================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import simulate  # noqa: E402

BENCHES = {
    "lodrift_cal_tb":       ("failures", "cal_cycles"),
    "lodrift_cal_reset_tb": ("reset_unknown",),
}


def figures(text, names):
    """Integer figures of a bench log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2].strip()
        if name in found:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise ValueError(f"{name} = {value} is no whole number")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    return found


def main():
    folder = simulate.run_folder()

    # The logic is judged on the design values. The model rows characterise
    # the blocks at their own corner and seed.
    params = simulate.characterise(folder, simulate.ROOT / "model" / "nominal.params")

    for top, names in BENCHES.items():
        sources = [simulate.ENGINE, simulate.MODEL, simulate.ROOT / "tb" / f"{top}.sv"]
        binary = simulate.compile_top(folder, top, sources)
        output = simulate.run(binary, folder, params=params)
        (folder / f"{top}.log").write_text(output)

        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(line)
        try:
            result = figures(output, names)
        except ValueError as error:
            raise SystemExit(f"{top}: {error}")
        for name in names:
            print(f"{name} = {result[name]}")

    simulate.report_cpu()


if __name__ == "__main__":
    main()
