# ==========================================================================
# calib.py  power-up calibration on the model, trimmed offset
# ==========================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import simulate  # noqa: E402
import spectrum  # noqa: E402

# ota2 offset at three sigma of its 1 mV budget, each sign
VOS2_CASES = {"plus": 3e-3, "minus": -3e-3}


def calibrate(binary, folder, params, name):
    """Cycles, code and the mean of a zero-input record after calibration."""
    output = simulate.run(binary, folder, params=params, seed=simulate.noise_seed(), out=folder / f"{name}.rec")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    for key in ("cal_cycles", "trim_code", "offset_model_uv"):
        if key not in figures:
            raise SystemExit(f"calib_tb printed no {key}")
    offset = spectrum.offset(spectrum.read_record(folder / f"{name}.rec"))
    return int(figures["cal_cycles"]), int(figures["trim_code"]), offset, float(figures["offset_model_uv"])


def with_vos2(params, value, path):
    lines = params.read_text().splitlines()
    changed = [f"vos_ota2 {value!r}" if line.split()[:1] == ["vos_ota2"] else line for line in lines]
    if changed == lines:
        raise SystemExit(f"{params} has no vos_ota2")
    path.write_text("\n".join(changed) + "\n")
    return path


parser = argparse.ArgumentParser()
parser.add_argument("--params", help="parameter file in place of a characterisation")
arguments = parser.parse_args()

folder = simulate.run_folder()
params = simulate.characterise(folder, arguments.params)
binary = simulate.compile_top(folder, "calib_tb", [simulate.MODEL, simulate.ENGINE, simulate.ROOT / "model" / "calib_tb.sv"])

cycles, code, offset, expected = calibrate(binary, folder, params, "calib")
print(f"cal_cycles = {cycles}")
print(f"trim_code = {code}")
print(f"offset_signed_uv = {offset * 1e6:.2f}")
print(f"offset_trimmed_uv = {abs(offset) * 1e6:.2f}")
print(f"diag_offset_model_uv = {expected:.2f}")

for name, value in VOS2_CASES.items():
    case = with_vos2(params, value, folder / f"vos2_{name}.params")
    _, _, offset, _ = calibrate(binary, folder, case, f"vos2_{name}")
    print(f"diag_offset_vos2_{name}_uv = {abs(offset) * 1e6:.2f}")
simulate.report_cpu()
