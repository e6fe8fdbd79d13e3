import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_runs  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "model_runs.py"


def white_noise(density, step, count, seed):
    """Gaussian samples of a one-sided density in V^2/Hz."""
    return np.random.default_rng(seed).normal(0.0, math.sqrt(density / (2 * step)), count)


def sine(time, frequency, rms):
    return rms * math.sqrt(2) * np.sin(2 * math.pi * frequency * time + 0.3)


# Band rms

def test_band_rms_of_sines_and_white_noise():
    # 10 uV of white noise and two 10 uV sines just inside the edges, with larger ones just outside
    step, count = 100e-9, 100_000
    time = np.arange(count) * step
    signal = white_noise(1e-16, step, count, seed=1)
    signal += sine(time, 1.5e3, 10e-6) + sine(time, 900e3, 10e-6)
    signal += sine(time, 700.0, 30e-6) + sine(time, 1.5e6, 30e-6) + sine(time, 50.0, 1e-3)
    frequency, density = model_runs.spectrum(signal, step)
    expected = math.sqrt(1e-16 * (1e6 - 1e3) + 2 * (10e-6) ** 2)
    assert model_runs.band_rms(frequency, density) == pytest.approx(expected, rel=0.03)
    assert model_runs.band_rms(frequency, density, (2e3, 1e6)) == pytest.approx(math.sqrt(expected ** 2 - 1e-10), rel=0.03)
    assert np.std(model_runs.band_limited(signal, step)) == pytest.approx(expected, rel=0.03)


def test_density_of_white_noise_is_one_sided():
    step, count = 100e-9, 100_000
    frequency, density = model_runs.spectrum(white_noise(3e-16, step, count, seed=2), step)
    inside = (frequency > 1e4) & (frequency < 4e6)
    assert np.mean(density[inside]) == pytest.approx(3e-16, rel=0.03)


def test_record_too_short_for_the_band_fails():
    step = 100e-9
    frequency, density = model_runs.spectrum(white_noise(1e-16, step, 3000, seed=3), step)
    with pytest.raises(model_runs.RunError, match="cannot resolve"):
        model_runs.band_rms(frequency, density)


def test_sampling_too_slow_for_the_band_fails():
    step = 1e-6
    frequency, density = model_runs.spectrum(white_noise(1e-16, step, 10_000, seed=4), step)
    with pytest.raises(model_runs.RunError, match="below the band"):
        model_runs.band_rms(frequency, density)


# Noise runs through the command line

def write_samples(path, time, rst, vpixel, vout):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("time rst vpixel vout\n")
        np.savetxt(handle, np.column_stack([time, rst, vpixel, vout]), fmt=["%.10e", "%d", "%.9e", "%.9e"])
    return path


def noise_run(folder, gain=6.0, step=100e-9, length=4.2e-3, fall=0.1, run="tt/gain8"):
    """A gain of 6, with 10 uV of white noise and a 10 uV sine from 1 kHz to 1 MHz at the input."""
    count = round(length / step)
    time = np.arange(count) * step
    rst = (time < 2e-6).astype(int)
    pixel = np.where(time < length - 60e-6, 1.1, 1.1 - fall)
    noise = white_noise(1e-16, step, count, seed=5) + sine(time, 20e3, 10e-6)
    vout = 0.451 + gain * (1.1 - pixel + noise)
    write_samples(folder / run / "samples.txt", time, rst, pixel, vout)
    (folder / run / "run.txt").write_text("seed 7\nseconds 12.5\n")
    return math.sqrt(2) * 10.0


# The op-amp's part reaches the pixel by (4 + 0.5 + 0.5) / 4 = 1.25 at gain 8 and (4 + 2 + 0.5) / 4 = 1.625 at
# gain 2.
def write_params(folder, corner="tt", noise_uvrms=14.14, white=1e-16, flicker=0.0, amp_white=0.0, amp_flicker=0.0,
                 noise_gain2_uvrms=14.14, drop=()):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner}.txt"
    values = {"cin_f": 4e-12, "cf_f": 0.5e-12, "cf_g4_f": 0.5e-12, "cf_g2_f": 1e-12, "cp_f": 0.5e-12, "cp_g4_f": 0.0,
              "cp_g2_f": 0.0, "out_high_v": 1.5, "white_v2_hz": white, "flicker_v2": flicker,
              "amp_white_v2_hz": amp_white, "amp_flicker_v2": amp_flicker, "noise_uvrms": noise_uvrms,
              "noise_gain4_uvrms": 14.14, "noise_gain2_uvrms": noise_gain2_uvrms}
    path.write_text("# test parameters\n" + "".join(f"{name} {value}\n" for name, value in values.items()
                                                     if name not in drop))
    return path


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def noise_command(tmp_path, *corners, gains=(8,)):
    return run_script("noise", *(corners or ["tt"]), "--gains", *gains, "--runs", tmp_path / "runs", "--params",
                      tmp_path / "params", "--doc", tmp_path / "doc" / "model_runs.md", "--plots",
                      tmp_path / "doc" / "plots")


def test_noise_run_is_referred_by_its_measured_gain(tmp_path):
    expected = noise_run(tmp_path / "runs")
    write_params(tmp_path / "params", noise_uvrms=expected)
    done = noise_command(tmp_path)
    assert done.returncode == 0, done.stderr
    line = done.stdout.splitlines()[0]
    assert "gain 6.000" in line and "pass" in line
    rms = float(line.split(" uVrms")[0].rsplit(" ", 1)[1])
    assert rms == pytest.approx(expected, rel=0.03)
    record = (tmp_path / "doc" / "model_runs.md").read_text()
    assert "| tt | 8 | 7 |" in record and "| met |" in record
    for name in ("model_noise_histogram.png", "model_noise_spectrum.png"):
        assert 0 < (tmp_path / "doc" / "plots" / name).stat().st_size < 100_000


@pytest.mark.parametrize("claimed", [14.14 * 2, 14.14 / 2])
def test_noise_off_by_a_factor_of_two_fails_and_is_recorded(tmp_path, claimed):
    noise_run(tmp_path / "runs")
    write_params(tmp_path / "params", noise_uvrms=claimed)
    done = noise_command(tmp_path)
    assert done.returncode != 0 and "differs from .noise" in done.stderr
    assert "| failed |" in (tmp_path / "doc" / "model_runs.md").read_text()


def test_noise_of_a_low_gain_adds_the_op_amp_by_its_noise_gain(tmp_path):
    # 10 uV at the pixel are 4e-17 V^2/Hz of the source's and 6e-17 of the op-amp's at gain 2, where it reaches
    # the pixel by 1.625: 2.2722e-17 at its input
    expected = noise_run(tmp_path / "runs", run="tt/gain2")
    write_params(tmp_path / "params", white=4e-17, amp_white=6e-17 / 1.625 ** 2, noise_gain2_uvrms=expected)
    done = noise_command(tmp_path, gains=(2,))
    assert done.returncode == 0, done.stderr
    assert "tt, gain 2:" in done.stdout and "pass" in done.stdout
    record = (tmp_path / "doc" / "model_runs.md").read_text()
    assert "| tt | 2 | 7 |" in record
    # the claimed spectrum is the white 1e-16 at the pixel, which the decades clear of the 20 kHz sine give back
    decades = [line for line in record.splitlines() if line.startswith("| tt | 2 | ") and line.count("|") == 6][0]
    ratios = [float(ratio) for ratio in decades.strip("|").split("|")[2:5]]
    assert ratios[0] == pytest.approx(1.0, abs=0.3) and ratios[2] == pytest.approx(1.0, abs=0.05)


def test_noise_of_a_low_gain_without_its_figure_fails(tmp_path):
    noise_run(tmp_path / "runs", run="tt/gain2")
    write_params(tmp_path / "params", drop=("noise_gain2_uvrms",))
    done = noise_command(tmp_path, gains=(2,))
    assert done.returncode != 0 and "lacks noise_gain2_uvrms" in done.stderr


@pytest.mark.parametrize("gain", ["3", "eight"])
def test_noise_of_an_unknown_mode_fails(tmp_path, gain):
    noise_run(tmp_path / "runs")
    write_params(tmp_path / "params")
    done = noise_command(tmp_path, gains=(gain,))
    assert done.returncode != 0


def test_noise_with_a_rising_output_for_a_fall_fails(tmp_path):
    noise_run(tmp_path / "runs", gain=-6.0)
    write_params(tmp_path / "params")
    done = noise_command(tmp_path)
    assert done.returncode != 0 and "not positive" in done.stderr


@pytest.mark.parametrize("case", ["model_samples_garbled.txt", "model_samples_no_release.txt",
                                  "model_samples_two_columns.txt", "missing.txt"])
def test_noise_bad_samples_fail(tmp_path, case):
    folder = tmp_path / "runs" / "tt" / "gain8"
    folder.mkdir(parents=True)
    if (CASES / case).exists():
        shutil.copy(CASES / case, folder / "samples.txt")
    (folder / "run.txt").write_text("seed 7\n")
    write_params(tmp_path / "params")
    done = noise_command(tmp_path)
    assert done.returncode != 0 and "Error:" in done.stderr
    assert not (tmp_path / "doc" / "model_runs.md").exists()


@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_twice.txt", "model_params_short.txt",
                                  "missing.txt"])
def test_noise_bad_parameters_fail(tmp_path, case):
    noise_run(tmp_path / "runs")
    (tmp_path / "params").mkdir()
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "params" / "tt.txt")
    done = noise_command(tmp_path)
    assert done.returncode != 0 and "Error:" in done.stderr


@pytest.mark.parametrize("ratios, text", [
    ([0.917, 0.912, 0.943], "therefore reads below .noise, here by 5.7 to 8.8 %"),
    ([0.95], "therefore reads below .noise, here by 5.0 %"),
    ([1.05, 1.1], "but here it reads 5.0 to 10.0 % above it"),
    ([0.98, 1.02], "but here it reads from 2.0 % below to 2.0 % above it"),
])
def test_departure_from_noise_over_the_corners(ratios, text):
    assert text in model_runs.departure(ratios)
    assert text in model_runs.departure(ratios[::-1])


def test_record_states_the_departure_of_its_own_runs(tmp_path):
    noise_run(tmp_path / "runs")
    write_params(tmp_path / "params", noise_uvrms=14.14 * 2)
    noise_command(tmp_path)
    record = (tmp_path / "doc" / "model_runs.md").read_text()
    ratio = float(record.split("| 6.0000 |")[1].split("|")[2])
    assert ratio == pytest.approx(0.5, rel=0.05)
    assert f"here by {(1 - ratio) * 100:.1f} %" in " ".join(record.split())


def test_noise_run_without_a_seed_fails(tmp_path):
    noise_run(tmp_path / "runs")
    (tmp_path / "runs" / "tt" / "gain8" / "run.txt").write_text("seconds 3\n")
    write_params(tmp_path / "params")
    done = noise_command(tmp_path)
    assert done.returncode != 0 and "no seed" in done.stderr


# Gain linearity

def compressive(falls, gain=8.0, knee=0.4, sign=-1):
    return [(fall, gain * fall * (1 + sign * fall / knee)) for fall in falls]


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("reverse", [False, True])
def test_ranges_of_a_gain_that_bends(sign, reverse):
    # The error from the 1 mV gain is (f - 1 mV) / (400 mV + sign 1 mV), linear, so interpolation is exact
    falls = [0.001 * index for index in range(1, 31)]
    steps = compressive(falls, sign=sign)
    figures = model_runs.linearity(steps[::-1] if reverse else steps)
    assert figures["small"] == pytest.approx(8.0 * (1 + sign * 0.001 / 0.4))
    assert figures["ranges"][0.001] * 1e3 == pytest.approx(1.0 + 0.001 * (400 + sign), rel=1e-6)
    assert figures["ranges"][0.02] * 1e3 == pytest.approx(1.0 + 0.02 * (400 + sign), rel=1e-6)
    assert list(figures["falls"]) == sorted(figures["falls"])


def clipped(falls, gain=8.0, headroom=1.049):
    return [(fall, min(gain * fall, headroom)) for fall in falls]


def test_ranges_of_a_clipped_output():
    limit = 1.049 / 8.0
    falls = [0.002, 0.01, 0.05, 0.1] + [limit * (0.97 + 0.0005 * index) for index in range(120)]
    figures = model_runs.linearity(clipped(falls))
    assert figures["small"] == pytest.approx(8.0)
    assert figures["ranges"][0.001] == pytest.approx(limit / 0.999, rel=2e-4)
    assert figures["ranges"][0.02] == pytest.approx(limit / 0.98, rel=2e-4)


def test_sweep_that_never_leaves_the_tolerance_fails():
    with pytest.raises(model_runs.RunError, match="does not show"):
        model_runs.linearity(clipped([0.001, 0.01, 0.1, 0.125]))


def test_two_reads_of_one_fall_fail():
    with pytest.raises(model_runs.RunError, match="same fall"):
        model_runs.linearity(clipped([0.001, 0.01, 0.01, 0.2]))


def sweep_waveform(path, steps, step=10e-9, unsettled=False):
    """Reads of 1 us reset, 0.6 us before the fall and 1 us after it, with the given output steps."""
    times, rst, pixel, vout = [], [], [], []
    now = 0.0
    for fall, output in steps:
        for duration, reset, pixel_level, output_level in ((1e-6, 1, 1.1, 0.451), (0.6e-6, 0, 1.1, 0.451),
                                                           (1e-6, 0, 1.1 - fall, 0.451 + output)):
            for index in range(round(duration / step)):
                times.append(now)
                rst.append(reset)
                pixel.append(pixel_level)
                ramp = output * 1e-3 * index / round(duration / step) if unsettled and reset == 0 and pixel_level < 1.1 else 0
                vout.append(output_level + ramp)
                now += step
    return write_samples(path, np.array(times), np.array(rst), np.array(pixel), np.array(vout))


def test_steps_read_from_a_waveform(tmp_path):
    steps = clipped([0.002, 0.05, 0.12, 0.13, 0.131, 0.132, 0.135, 0.14])
    samples = model_runs.read_samples(sweep_waveform(tmp_path / "sweep.txt", steps))
    found = model_runs.read_steps(samples)
    assert [fall for fall, _, _ in found] == pytest.approx([fall for fall, _ in steps], rel=1e-6)
    assert [output for _, output, _ in found] == pytest.approx([output for _, output in steps], rel=1e-6)
    assert [level for _, _, level in found] == pytest.approx([0.451] * len(steps), rel=1e-9)


def test_unsettled_read_fails(tmp_path):
    steps = clipped([0.002, 0.05, 0.14])
    samples = model_runs.read_samples(sweep_waveform(tmp_path / "sweep.txt", steps, unsettled=True))
    with pytest.raises(model_runs.RunError, match="still moves"):
        model_runs.read_steps(samples)


def linearity_command(tmp_path, *corners, gains=(8,)):
    return run_script("linearity", *corners, "--gains", *gains, "--runs", tmp_path / "runs", "--params",
                      tmp_path / "params", "--doc", tmp_path / "doc" / "model_runs.md", "--plots",
                      tmp_path / "doc" / "plots")


def test_linearity_command_records_each_corner(tmp_path):
    for corner, headroom in (("tt", 1.049), ("slow", 0.9)):
        falls = [0.002, 0.05, 0.1] + [headroom / 8 * (0.99 + 0.005 * index) for index in range(8)]
        sweep_waveform(tmp_path / "runs" / corner / "gain8" / "samples.txt", clipped(falls, headroom=headroom))
        (tmp_path / "runs" / corner / "gain8" / "run.txt").write_text("seconds 4.0\n")
        write_params(tmp_path / "params", corner)
    done = linearity_command(tmp_path, "tt", "slow")
    assert done.returncode == 0, done.stderr
    assert "tt, gain 8: small-signal gain 8.00000, within 0.1 % from 2.0 to 131.3 mV" in done.stdout
    assert "slow, gain 8: small-signal gain 8.00000, within 0.1 % from 2.0 to 112.6 mV" in done.stdout
    record = (tmp_path / "doc" / "model_runs.md").read_text()
    assert "| 11 | 0.4510 | 1.5000 | 1.5 | 8.00000 | 2 to 131.3 |" in record
    assert "| 11 | 0.4510 | 1.3510 | 1.5 | 8.00000 | 2 to 112.6 |" in record
    assert "| tt | 8 |" in record and "| slow | 8 |" in record
    assert 0 < (tmp_path / "doc" / "plots" / "model_linearity.png").stat().st_size < 100_000


@pytest.mark.parametrize("case", ["model_samples_garbled.txt", "model_samples_no_release.txt", "missing.txt"])
def test_linearity_bad_samples_fail(tmp_path, case):
    folder = tmp_path / "runs" / "tt" / "gain8"
    folder.mkdir(parents=True)
    if (CASES / case).exists():
        shutil.copy(CASES / case, folder / "samples.txt")
    (folder / "run.txt").write_text("seconds 4.0\n")
    write_params(tmp_path / "params")
    done = linearity_command(tmp_path, "tt")
    assert done.returncode != 0 and "Error:" in done.stderr


@pytest.mark.parametrize("gain", [8, 4, 2])
def test_falls_reach_past_the_output_limit(tmp_path, gain):
    path = write_params(tmp_path)
    falls = model_runs.sweep_falls(model_runs.read_parameters(path), path, 0.45, gain)
    limit = (1.5 - 0.45) / gain
    assert falls[0] == pytest.approx(1e-3)
    assert all(later > earlier for earlier, later in zip(falls, falls[1:]))
    assert falls[-1] > 1.15 * limit
    assert min(abs(fall / limit - 1) for fall in falls) < 0.002


def test_falls_need_the_output_limit():
    with pytest.raises(model_runs.RunError, match="out_high_v"):
        path = CASES / "model_params_short.txt"
        model_runs.sweep_falls(model_runs.read_parameters(path), path, 0.45, 8)


def test_falls_of_a_low_gain_need_its_units(tmp_path):
    path = write_params(tmp_path, drop=("cf_g2_f",))
    with pytest.raises(model_runs.RunError, match="cf_g2_f"):
        model_runs.sweep_falls(model_runs.read_parameters(path), path, 0.45, 2)


# Record

def test_head_of_the_record_is_written_anew(tmp_path):
    doc = tmp_path / "model_runs.md"
    doc.write_text(f"{model_runs.DOC_TITLE}\n\nAn older head.\n\n{model_runs.NOISE_HEADING}\n\nold noise\n")
    model_runs.update_record(doc, model_runs.LINEARITY_HEADING, model_runs.LINEARITY_HEADING + "\n\nsweep\n")
    text = doc.read_text()
    assert "An older head" not in text and model_runs.DOC_INTRO in text and "old noise" in text


def test_comment_lines_ahead_of_the_values_mark_the_file(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# written by the bench\n# blocks: schematic\ncin_f 4e-12\n# gain curve\n")
    assert model_runs.read_parameters(path)["source"] == "written by the bench; blocks: schematic"


def test_each_section_is_replaced_and_the_other_kept(tmp_path):
    doc = tmp_path / "model_runs.md"
    model_runs.update_record(doc, model_runs.LINEARITY_HEADING, model_runs.LINEARITY_HEADING + "\n\nfirst sweep\n")
    model_runs.update_record(doc, model_runs.NOISE_HEADING, model_runs.NOISE_HEADING + "\n\nfirst noise\n")
    model_runs.update_record(doc, model_runs.LINEARITY_HEADING, model_runs.LINEARITY_HEADING + "\n\nsecond sweep\n")
    text = doc.read_text()
    assert text.startswith(model_runs.DOC_TITLE)
    assert "first sweep" not in text and text.count("second sweep") == 1 and text.count("first noise") == 1
    assert text.index(model_runs.NOISE_HEADING) < text.index(model_runs.LINEARITY_HEADING)
