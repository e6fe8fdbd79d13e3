import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# Round numbers, so that the answers follow by hand: Cin/Cf = 8, 4 and 2 with Cf 0.5, 1 and 2 pF, and
# beta = 0.5 / (4 + 0.5 + 0.5) = 0.1 at gain 8. The op-amp's noise reaches the pixel by (Cin + Cf + Cp) / Cin,
# 1.25, 1.375 and 1.625.
BASE = {
    "cin_f": 4e-12, "cf_f": 0.5e-12, "cf_g4_f": 0.5e-12, "cf_g2_f": 1e-12, "cp_f": 0.5e-12, "cp_g4_f": 0.0,
    "cp_g2_f": 0.0, "cvin_f": 0.0, "gbw_hz": 1e9, "mirror_share": 0.0, "mirror_tau_s": 1e-9, "slew_v_per_s": 1e10,
    "offset_v": 0.0, "ron_ohm": 100e3, "ron_fast_ohm": 100e3, "clamp_tau_s": 100e-9, "out_low_v": 0.1,
    "out_high_v": 1.7, "vbp_f": 3e-12, "diode_s": 1e-4, "diode_v": 1.0, "ibias_a": 1e-5, "white_v2_hz": 1e-16,
    "flicker_v2": 1e-12, "amp_white_v2_hz": 1e-16, "amp_flicker_v2": 0.0,
}
REFERRED = {8: 1.25, 4: 1.375, 2: 1.625}
NOISE = {gain: 1e6 * math.sqrt((1e-16 + REFERRED[gain] ** 2 * 1e-16) * 999e3 + 1e-12 * math.log(1000))
         for gain in REFERRED}
BASE.update(noise_uvrms=NOISE[8], noise_gain4_uvrms=NOISE[4], noise_gain2_uvrms=NOISE[2])
SELECTS = {8: (0, 0), 4: (1, 0), 2: (1, 1)}


def write_parameters(path, gain=1e6, **changes):
    values = dict(BASE, **changes)
    lines = [f"{name} {value:.6e}" for name, value in values.items() if value is not None]
    lines += [f"output_gain {level} {gain}" for level in (0.0, 0.9, 1.8)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read(tmp_path, parameters, selects=(0, 0), fall=0.1):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not on PATH"
    program = tmp_path / "read.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "colpreamp_model.sv"),
                            str(ROOT / "model" / "model_read_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    output = tmp_path / "read.txt"
    g4, g2 = selects
    return subprocess.run(["vvp", "-n", str(program), f"+colpreamp_params={parameters}", "+vdd=1.8",
                           "+vref=0.45", f"+fall={fall}", f"+g4={g4}", f"+g2={g2}", f"+out={output}"],
                          capture_output=True, text=True, timeout=120), output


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


@pytest.mark.parametrize("name", ["cf_g4_f", "cp_g2_f", "ron_fast_ohm", "noise_gain4_uvrms", "amp_white_v2_hz"])
def test_missing_parameter_of_a_mode_stops_the_model(tmp_path, name):
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", **{name: None}))
    assert result.returncode != 0
    assert "lacks some of the" in result.stdout + result.stderr


def test_parameter_file_of_one_mode_only_stops_the_model(tmp_path):
    # the format before the gain modes: the same names without those of the switched units and the second switch
    older = {name: value for name, value in BASE.items()
             if name in ("cin_f", "cf_f", "cp_f", "cvin_f", "gbw_hz", "slew_v_per_s", "offset_v", "ron_ohm",
                         "clamp_tau_s", "out_low_v", "out_high_v", "vbp_f", "diode_s", "diode_v", "ibias_a",
                         "white_v2_hz", "flicker_v2", "noise_uvrms")}
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", **{name: None for name in BASE
                                                                            if name not in older}))
    assert result.returncode != 0
    assert "lacks some of the" in result.stdout + result.stderr


@pytest.mark.parametrize("line", ["cf_g4_f 5.0e-13x", "cf_g2_f 1.0.0e-12", "ron_fast_ohm fifty", "cp_g4_f",
                                  "output_gain 0.5 100 7"])
def test_garbled_line_stops_the_model(tmp_path, line):
    parameters = write_parameters(tmp_path / "p.txt")
    name = line.split()[0]
    kept = [text for text in parameters.read_text().splitlines() if text.split()[0] != name]
    parameters.write_text("\n".join(kept + [line]) + "\n")
    result, output = read(tmp_path, parameters)
    assert result.returncode != 0
    assert "cannot parse" in result.stdout + result.stderr or "bad or unordered" in result.stdout + result.stderr


def test_parameter_given_twice_stops_the_model(tmp_path):
    parameters = write_parameters(tmp_path / "p.txt")
    parameters.write_text(parameters.read_text() + "cf_g4_f 5e-13\n")
    result, output = read(tmp_path, parameters)
    assert result.returncode != 0
    assert "unknown or given twice" in result.stdout + result.stderr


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


@pytest.mark.parametrize("name, gain, factor", [("noise_gain4_uvrms", 4, 2.0), ("noise_gain2_uvrms", 2, 0.5)])
def test_noise_fit_of_a_mode_far_from_its_integral_stops_the_model(tmp_path, name, gain, factor):
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", **{name: NOISE[gain] * factor}))
    assert result.returncode != 0
    assert f"at gain {gain} against .noise" in result.stdout + result.stderr


def test_noise_fit_without_the_noise_gain_stops_the_model(tmp_path):
    # the op-amp's part taken at the pixel in every mode gives gain 8's figure at gain 2, 15 % under its own
    flat = 1e6 * math.sqrt((1e-16 + 1.25 ** 2 * 1e-16) * 999e3 + 1e-12 * math.log(1000))
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", noise_gain2_uvrms=flat))
    assert result.returncode != 0
    assert "at gain 2 against .noise" in result.stdout + result.stderr


# Gain modes

@pytest.mark.parametrize("gain", [8, 4, 2])
def test_step_of_each_mode(tmp_path, gain):
    # a fast op-amp: the step is the fall times Cin / Cf, 0.8 V for a fall of 0.8 V over the gain
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt"), SELECTS[gain], 0.8 / gain)
    assert result.returncode == 0, result.stdout + result.stderr
    step, settle = step_response(output)
    assert step == pytest.approx(0.8, rel=1e-3)


def test_g2_without_g4_gives_the_circuit_gain(tmp_path):
    # Cf 1.5 pF: gain 8/3
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt"), (0, 1), 0.3)
    assert result.returncode == 0, result.stdout + result.stderr
    step, settle = step_response(output)
    assert step == pytest.approx(0.3 * 4 / 1.5, rel=1e-3)


def test_summing_node_of_the_selected_units_lowers_the_step(tmp_path):
    # gain 100 with beta = 1 / (4 + 1 + 0.5 + 0.5) at gain 4: the step is 0.8 / (1 + 6 / 100)
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", gain=100, cp_g4_f=0.5e-12), (1, 0), 0.2)
    assert result.returncode == 0, result.stdout + result.stderr
    step, settle = step_response(output)
    assert step == pytest.approx(0.8 / (1 + 6 / 100), rel=2e-3)


def closed_loop_pole(cin, cf, cp, gbw, source=10e3, line=2e-12):
    """Slower root of (a d - b^2) s^2 + (a Cf w + d / R) s + Cf w / R, the line and the loop of an integrator."""
    a, b, d, omega = line + cin, cin, cin + cf + cp, 2 * math.pi * gbw
    quadratic, linear, constant = a * d - b * b, a * cf * omega + d / source, cf * omega / source
    return (linear - math.sqrt(linear ** 2 - 4 * quadratic * constant)) / (2 * quadratic)


def decay_rate(output, start, spacing):
    """Rate of an exponential approach to an unknown level, from three samples of the output spacing apart."""
    table = measure.read_table(output)
    times, values = measure.column(table, "time"), measure.column(table, "v(vout)")
    first, second, third = (measure.level_at(times, values, start + index * spacing) for index in range(3))
    return math.log((second - first) / (third - second)) / spacing


@pytest.mark.parametrize("gain, cf", [(8, 0.5e-12), (2, 2e-12)])
def test_loop_rate_follows_the_mode(tmp_path, gain, cf):
    # A 5 MHz op-amp: the read's tail decays at the slower pole of the line and the loop, 2.8 and 7.3 per us
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", gbw_hz=5e6), SELECTS[gain], 0.8 / gain)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = closed_loop_pole(4e-12, cf, 0.5e-12, 5e6)
    start = 2.02e-6 + 2 / expected
    assert decay_rate(output, start, 0.5 / expected) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("tau, rate_gbw", [(1.0, 2.5e6), (2e-9, 5e6)])
def test_mirror_share_lags_by_its_time_constant(tmp_path, tau, rate_gbw):
    # Half the drive through a mirror far slower than the read leaves the loop half its rate; through a fast
    # one, all of it.
    parameters = write_parameters(tmp_path / "p.txt", gbw_hz=5e6, mirror_share=0.5, mirror_tau_s=tau)
    result, output = read(tmp_path, parameters)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = closed_loop_pole(4e-12, 0.5e-12, 0.5e-12, rate_gbw)
    start = 2.02e-6 + 2 / expected
    assert decay_rate(output, start, 0.5 / expected) == pytest.approx(expected, rel=0.03)


def reset_rate(tmp_path, selects, **changes):
    """Rate at which the output falls back to the summing node in reset.

    With an offset the op-amp first lifts the output until the summing node sits at vref + Vos, and the output
    then falls back through the reset switches with Ron Cf. The samples start at 400 ns, once the line's own
    60 ns has died away.
    """
    result, output = read(tmp_path, write_parameters(tmp_path / "p.txt", offset_v=0.01, **changes), selects)
    assert result.returncode == 0, result.stdout + result.stderr
    return decay_rate(output, 400e-9, 150e-9)


def test_reset_switch_of_gain_8_alone(tmp_path):
    rate = reset_rate(tmp_path, (0, 0), ron_ohm=400e3, ron_fast_ohm=400e3)
    assert rate == pytest.approx(1 / (400e3 * 0.5e-12), rel=0.05)


@pytest.mark.parametrize("selects, cf", [((1, 0), 1e-12), ((1, 1), 2e-12), ((0, 1), 1.5e-12)])
def test_second_reset_switch_closes_with_either_select(tmp_path, selects, cf):
    rate = reset_rate(tmp_path, selects, ron_ohm=400e3, ron_fast_ohm=400e3)
    assert rate == pytest.approx(1 / (200e3 * cf), rel=0.05)
