import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# round numbers, so that the answers follow by hand: Cin/Cf = 8, beta = 0.5 / (4 + 0.5 + 0.5) = 0.1
BASE = {
    "cin_f": 4e-12, "cf_f": 0.5e-12, "cp_f": 0.5e-12, "cvin_f": 0.0, "gbw_hz": 1e9, "slew_v_per_s": 1e10,
    "offset_v": 0.0, "ron_ohm": 100e3, "clamp_tau_s": 100e-9, "out_low_v": 0.1, "out_high_v": 1.7,
    "vbp_f": 3e-12, "diode_s": 1e-4, "diode_v": 1.0, "ibias_a": 1e-5, "white_v2_hz": 1e-16, "flicker_v2": 1e-12,
    "noise_uvrms": 10.33,
}


def write_parameters(path, gain=1e6, **changes):
    values = dict(BASE, **changes)
    lines = [f"{name} {value:.6e}" for name, value in values.items() if value is not None]
    lines += [f"output_gain {level} {gain}" for level in (0.0, 0.9, 1.8)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read(tmp_path, parameters):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not on PATH"
    program = tmp_path / "read.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "colpreamp_model.sv"),
                            str(ROOT / "model" / "model_read_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    output = tmp_path / "read.txt"
    return subprocess.run(["vvp", "-n", str(program), f"+colpreamp_params={parameters}", "+vdd=1.8",
                           "+vref=0.45", f"+out={output}"], capture_output=True, text=True, timeout=120), output


def step_response(output):
    return measure.step_response(measure.read_table(output), "v(vout)", 2e-6, 100e-9, 200e-9, 1e-3)


def test_fast_op_amp_leaves_the_line_pole(tmp_path):
    # A virtual ground at the summing node leaves 10 kOhm into 2 + 4 pF, 60 ns, and 0.1 % takes 6.9 of those.
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt"))
    assert result.returncode == 0, result.stdout + result.stderr
    step, settle = step_response(output)
    assert step == pytest.approx(0.8, rel=1e-3)
    assert settle == pytest.approx(60e-9 * 6.91 + 10e-9, rel=0.05)


def test_finite_gain_lowers_the_step(tmp_path):
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", gain=100))
    assert result.returncode == 0, result.stdout + result.stderr
    step, settle = step_response(output)
    assert step == pytest.approx(0.8 / (1 + 1 / (100 * 0.1)), rel=2e-3)


def test_slow_op_amp_settles_later(tmp_path):
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", gbw_hz=20e6))
    assert result.returncode == 0, result.stdout + result.stderr
    step, settle = step_response(output)
    assert settle > 0.6e-6


def test_missing_parameter_stops_the_model(tmp_path):
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", gbw_hz=None))
    assert result.returncode != 0
    assert "lacks some of the" in result.stdout + result.stderr


def test_unknown_parameter_stops_the_model(tmp_path):
    parameters = write_parameters(tmp_path / "p.txt")
    parameters.write_text(parameters.read_text() + "gain_db 60\n")
    result, output = read(tmp_path, parameters)
    assert result.returncode != 0
    assert "unknown or given twice" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_model(tmp_path):
    result, output = read(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read the parameter file" in result.stdout + result.stderr


def test_noise_fit_far_from_the_integral_stops_the_model(tmp_path):
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", noise_uvrms=25.0))
    assert result.returncode != 0
    assert "noise fit" in result.stdout + result.stderr
