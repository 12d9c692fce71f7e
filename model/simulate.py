# ==========================================================================
# simulate.py  characterise, compile and run the loop model
# ==========================================================================
import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402

MODEL = ROOT / "model" / "lodrift_model.sv"
ENGINE = ROOT / "rtl" / "lodrift_cal.sv"
RECORD = 65536
TONE_BIN = 64


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder).resolve()


def noise_seed():
    """Model noise seed: the bench's mismatch seed, or 1 at a nominal corner."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(text) if text else 1


def characterise(folder, params=None):
    """Parameter file of this corner and seed, or a given one."""
    path = folder / "model.params"
    if params:
        if Path(params).resolve() != path.resolve():
            shutil.copyfile(params, path)
        return path
    subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), str(path)], check=True)
    if not path.is_file():
        raise SystemExit("characterise.py wrote no parameter file")
    return path


def compile_top(folder, top, sources):
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(source) for source in sources],
                   check=True)
    return binary


def run(binary, folder, **arguments):
    plusargs = [f"+{name}={value}" for name, value in arguments.items()]
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stderr.upper():
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        raise SystemExit(f"vvp {binary.name} failed")
    return result.stdout


def tone(folder, params, amplitude, seed, name, samples=RECORD, dc=0.0, trim=16, skip=256, noise=1):
    """Output levels (V) of a 1 kHz tone on bin 64 of the record, after skip cycles."""
    binary = folder / "tone_tb.vvp"
    if not binary.is_file():
        binary = compile_top(folder, "tone_tb", [MODEL, ROOT / "model" / "tone_tb.sv"])
    record = folder / f"{name}.rec"
    run(binary, folder, params=params, seed=seed, amplitude=f"{amplitude:.9g}",
        frequency=f"{TONE_BIN * spectrum.FS / samples:.9g}", dc=f"{dc:.9g}", samples=samples,
        trim=trim, skip=skip, noise=noise, out=record)
    return spectrum.read_record(record)


def tone_bench(level_dbfs, name):
    """SNDR (dB) and tone level (dBFS) of a 1 kHz tone at level_dbfs, from a bench's command line."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="parameter file in place of a characterisation")
    arguments = parser.parse_args()
    folder = run_folder()
    params = characterise(folder, arguments.params)
    levels = tone(folder, params, dbfs_amplitude(level_dbfs), noise_seed(), name)
    return spectrum.sndr(levels, TONE_BIN)


def report_cpu():
    """CPU time of this command and every process it ran, as a figure."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {seconds:.1f}")


def dbfs_amplitude(level_dbfs):
    """Peak of a sine at level_dbfs, full scale being +/-1.0 V differential."""
    return float(np.sqrt(2.0 * spectrum.FULL_SCALE_POWER) * 10.0 ** (level_dbfs / 20.0))
