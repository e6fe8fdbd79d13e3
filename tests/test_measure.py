import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def exponential_step(tau, step, edge=2e-6, end=6e-6, points=6000, base=0.47):
    times = [end * index / points for index in range(points + 1)]
    values = [base + (step * (1 - math.exp(-(time - edge) / tau)) if time > edge else 0) for time in times]
    return times, values


def test_settle_of_an_exponential_step():
    tau = 80e-9
    times, values = exponential_step(tau, 0.8)
    table = {"time": times, "v(vout)": values}
    step, settle = measure.step_response(table, "v(vout)", 2e-6, 100e-9, 200e-9, 1e-3)
    assert step == pytest.approx(0.8, rel=1e-4)
    assert settle == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settle_of_a_falling_step_is_the_same():
    tau = 80e-9
    times, values = exponential_step(tau, -0.8, base=1.3)
    step, settle = measure.step_response({"time": times, "v": values}, "v", 2e-6, 100e-9, 200e-9, 1e-3)
    assert step == pytest.approx(-0.8, rel=1e-4)
    assert settle == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settle_takes_the_last_excursion():
    times = [index * 1e-8 for index in range(401)]
    values = [1.0] * 401
    values[50] = 1.1
    values[250] = 0.9
    assert measure.settle_time(times, values, 0.0, 1.0, 0.01) == pytest.approx(2.509e-6, rel=1e-4)
    values[250], values[50] = 1.0, 1.0
    values[100] = 1.1
    assert measure.settle_time(times, values, 0.0, 1.0, 0.01) == pytest.approx(1.009e-6, rel=1e-4)


def test_settle_is_zero_inside_the_band():
    assert measure.settle_time([0, 1, 2], [1.0, 1.0005, 1.0], 0, 1.0, 0.001) == 0.0


def test_not_settled_at_the_end_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [0.0, 0.5, 0.9], 0, 1.0, 0.001)


def test_average_of_a_ramp():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 2.0, 4.0]
    assert measure.average(times, values, 0.5, 3.0) == pytest.approx(1.75)


def test_average_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def test_wake_from_the_release():
    times = [index * 1e-8 for index in range(1001)]
    values = [0.45 if time < 3e-6 else 0.45 + 0.01 * math.exp(-(time - 3e-6) / 1e-7) for time in times]
    final, settle = measure.wake_time({"time": times, "v(vout)": values}, "v(vout)", 1e-6, 200e-9, 1e-3)
    assert final == pytest.approx(0.45, abs=1e-6)
    assert settle == pytest.approx(2e-6 + 1e-7 * math.log(0.01 / 0.45e-3), rel=0.01)


def test_corner_of_a_one_over_f_spectrum():
    frequencies = [100 * 10 ** (index / 20) for index in range(101)]
    ratio = [20e3 / frequency for frequency in frequencies]
    assert measure.crossing_down(frequencies, ratio) == pytest.approx(20e3, rel=1e-6)
    ratio = [40e3 / frequency for frequency in frequencies]
    assert measure.crossing_down(frequencies, ratio) == pytest.approx(40e3, rel=1e-6)


def own_spectrum(corner, floor=1e-16, rise=0.0):
    frequencies = [100 * 10 ** (index / 20) for index in range(101)]
    return frequencies, [floor * (1 + corner / f + (f / rise) ** 2 if rise else 1 + corner / f) for f in frequencies]


def test_flicker_corner_of_an_own_spectrum():
    frequencies, density = own_spectrum(20e3)
    assert measure.flicker_corner(frequencies, density) == pytest.approx(20e3, rel=0.01)
    frequencies, density = own_spectrum(75e3, floor=3e-16)
    assert measure.flicker_corner(frequencies, density) == pytest.approx(75e3, rel=0.02)


def test_flicker_corner_floor_is_the_minimum_when_the_density_rises_again():
    frequencies, density = own_spectrum(20e3, rise=30e6)
    assert min(density) > density[-1] / 2
    assert measure.flicker_corner(frequencies, density) == pytest.approx(20e3, rel=0.04)


def test_flicker_corner_of_a_negative_density_fails():
    frequencies, density = own_spectrum(20e3)
    density[50] = -1e-18
    with pytest.raises(measure.MeasureError):
        measure.flicker_corner(frequencies, density)


def test_corner_outside_the_band_fails():
    frequencies = [1e3, 1e4, 1e5]
    with pytest.raises(measure.MeasureError):
        measure.crossing_down(frequencies, [0.5, 0.1, 0.01])


def single_pole_loop(gain, pole, second):
    frequencies = [10 ** (3 + index / 40) for index in range(241)]
    loop = [gain / ((1 + 1j * f / pole) * (1 + 1j * f / second)) for f in frequencies]
    return frequencies, [value.real for value in loop], [value.imag for value in loop]


def test_phase_margin_of_a_two_pole_loop():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)) with p2 at the crossover gives close to 45 degrees
    frequencies, real, imag = single_pole_loop(1000, 1e4, 1e7)
    crossover, margin = measure.phase_margins(frequencies, real, imag)[0]
    expected = 180 - math.degrees(math.atan(crossover / 1e4)) - math.degrees(math.atan(crossover / 1e7))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 40 < margin < 55


def polar(points):
    return [gain * math.cos(math.radians(phase)) for gain, phase in points], [gain * math.sin(math.radians(phase)) for gain, phase in points]


def test_phase_margin_picks_the_worst_crossing_in_both_orders(tmp_path):
    frequencies = [1e3, 2e3, 4e3, 8e3]
    for points, worst_at in (([(2, 0), (0.5, -30), (2, -100), (0.5, -150)], 4e3 * 2 ** 0.5),
                             ([(2, 0), (0.5, -150), (2, -100), (0.5, -30)], 2e3 * 2 ** 0.5)):
        real, imag = polar(points)
        found = measure.phase_margins(frequencies, real, imag)
        assert len(found) == 3
        path = write_table(tmp_path / "loop.txt", ["frequency", "loop_re", "loop_im"], zip(frequencies, real, imag))
        figures = run_cli("margin", str(path))
        assert figures["pm_deg"] == pytest.approx(55, abs=1e-3)
        assert figures["pm_crossover_mhz"] == pytest.approx(worst_at / 1e6, rel=1e-4)


def test_unstable_loop_gives_a_negative_margin():
    frequencies = [1e3, 1e4]
    real = [2.0, -0.5]
    imag = [-0.1, 0.1]
    _, margin = measure.phase_margins(frequencies, real, imag)[0]
    assert margin < 0


def run_cli(*args):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "--folder", "/", *args],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}


def test_read_from_a_wrdata_file(tmp_path):
    times, values = exponential_step(100e-9, 0.8)
    path = write_table(tmp_path / "read.txt", ["time", "v(vout)"], zip(times, values))
    figures = run_cli("read", str(path), "--edge", "2e-6")
    assert figures["step_v"] == pytest.approx(0.8, rel=1e-4)
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(1000), rel=0.01)


@pytest.mark.parametrize("case", ["garbled_table.txt", "short_row.txt", "missing.txt"])
def test_bad_input_fails(case):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "--folder", str(CASES), "read", case, "--edge", "1e-6"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "Error:" in done.stderr


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "spectrum.txt", ["frequency", "white2"], [(1e3, 1.0), (1e4, 0.1)])
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "corner", str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and "own2" in done.stderr


def sequence_table(path, enable_at, clamp_at, ready_at, clamp_falls=True):
    times = [index * 1e-9 for index in range(4001)]

    def edge(at, rising):
        return [(1.8 if (time >= at) == rising else 0.0) for time in times]

    columns = [[1.8] * len(times), edge(enable_at, True), edge(clamp_at, not clamp_falls), edge(ready_at, True)]
    return write_table(path, ["time", "v(vddd)", "v(en)", "v(clamp)", "v(ready)"], zip(times, *columns))


def test_sequence_counts_clocks_from_en(tmp_path):
    path = sequence_table(tmp_path / "sequence.txt", 0.15e-6, 1.35e-6, 1.75e-6)
    figures = run_cli("sequence", str(path))
    assert figures["clamp_clocks"] == pytest.approx(12, abs=0.02)
    assert figures["reset_clocks"] == pytest.approx(16, abs=0.02)


@pytest.mark.parametrize("times", [(0.15e-6, 0.75e-6, 1.75e-6), (0.15e-6, 1.35e-6, 3.35e-6)])
def test_sequence_with_a_wrong_count_fails(tmp_path, times):
    path = sequence_table(tmp_path / "sequence.txt", *times)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "sequence", str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and "not 1" in done.stderr


def test_sequence_with_a_rising_clamp_fails(tmp_path):
    path = sequence_table(tmp_path / "sequence.txt", 0.15e-6, 1.35e-6, 1.75e-6, clamp_falls=False)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "sequence", str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and "falling" in done.stderr


def test_sequence_without_ready_fails(tmp_path):
    path = write_table(tmp_path / "sequence.txt", ["time", "v(vddd)", "v(en)", "v(clamp)"], [(0, 1.8, 0, 1.8), (1e-6, 1.8, 1.8, 0)])
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "sequence", str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and "v(ready)" in done.stderr


def triangle(peak, start, width, step=1e-9, end=1e-6):
    """A current pulse rising linearly to peak over half its width and back, zero elsewhere."""
    times = [index * step for index in range(round(end / step) + 1)]
    middle = start + width / 2
    return times, [peak * max(0.0, 1 - abs(time - middle) / (width / 2)) for time in times]


def reference_table(path, times, current, enable_at):
    enable = [1.8 if time >= enable_at else 0.0 for time in times]
    return write_table(path, ["time", "i(vref)", "v(en)"], zip(times, current, enable))


def test_charge_of_a_triangular_pulse():
    times, current = triangle(-30e-6, 200e-9, 100e-9)
    peak, charge = measure.charge_event(times, current, 100e-9)
    assert peak == pytest.approx(30e-6, rel=1e-6)
    assert charge == pytest.approx(1.5e-12, rel=1e-6)


def test_charge_counts_both_signs_in_either_order():
    for first, second in ((20e-6, -40e-6), (-40e-6, 20e-6)):
        times, one = triangle(first, 200e-9, 100e-9)
        _, two = triangle(second, 400e-9, 50e-9)
        peak, charge = measure.charge_event(times, [a + b for a, b in zip(one, two)], 0.0)
        assert peak == pytest.approx(40e-6, rel=1e-6)
        assert charge == pytest.approx(1.0e-12 + 1.0e-12, rel=1e-6)


def test_charge_splits_a_segment_at_its_zero():
    # +1 A to -1 A over 2 s: two triangles of 0.5 C each, where a plain trapezoid would give 0
    peak, charge = measure.charge_event([0.0, 2.0], [1.0, -1.0], 0.0)
    assert (peak, charge) == (1.0, pytest.approx(1.0))


def test_charge_in_a_window_that_cuts_the_pulse():
    times, current = triangle(30e-6, 200e-9, 100e-9)
    peak, charge = measure.charge_event(times, current, 100e-9, 250e-9)
    assert peak == pytest.approx(30e-6, rel=1e-6)
    assert charge == pytest.approx(0.75e-12, rel=1e-6)
    peak, charge = measure.charge_event(times, current, 225e-9, 300e-9)
    assert peak == pytest.approx(30e-6, rel=1e-6)
    assert charge == pytest.approx(0.75e-12 - 0.5 * 15e-6 * 25e-9, rel=1e-6)


def test_charge_window_outside_the_run_fails():
    times, current = triangle(30e-6, 200e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge_event(times, current, 500e-9, 2e-6)


def test_reference_from_a_wrdata_file(tmp_path):
    times, current = triangle(-30e-6, 200e-9, 100e-9)
    path = reference_table(tmp_path / "reference.txt", times, current, 150e-9)
    figures = run_cli("reference", str(path), "--start", "100e-9", "--event", "v(en)")
    assert figures["vref_peak_ua"] == pytest.approx(30, rel=1e-6)
    assert figures["vref_charge_pc"] == pytest.approx(1.5, rel=1e-6)
    path = reference_table(tmp_path / "reference.txt", times, [-value for value in current], 150e-9)
    assert run_cli("reference", str(path), "--start", "100e-9", "--event", "v(en)") == figures


def test_reference_with_a_prefix_and_a_window_around_the_event(tmp_path):
    # a second pulse after the window must not count
    times, first = triangle(-30e-6, 200e-9, 100e-9)
    _, second = triangle(45e-6, 600e-9, 100e-9)
    path = reference_table(tmp_path / "reference.txt", times, [a + b for a, b in zip(first, second)], 150e-9)
    figures = run_cli("reference", str(path), "--start", "100e-9", "--stop", "400e-9", "--event", "v(en)", "--prefix", "release_")
    assert figures == {"release_vref_peak_ua": pytest.approx(30, rel=1e-6), "release_vref_charge_pc": pytest.approx(1.5, rel=1e-6)}
    figures = run_cli("reference", str(path), "--start", "100e-9", "--event", "v(en)")
    assert figures == {"vref_peak_ua": pytest.approx(45, rel=1e-6), "vref_charge_pc": pytest.approx(3.75, rel=1e-6)}


def test_reference_window_that_misses_the_event_fails(tmp_path):
    times, current = triangle(-30e-6, 200e-9, 100e-9)
    path = reference_table(tmp_path / "reference.txt", times, current, 150e-9)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "reference", str(path),
                           "--start", "400e-9", "--event", "v(en)"], capture_output=True, text=True)
    assert done.returncode != 0 and "misses the event" in done.stderr


@pytest.mark.parametrize("case", ["reference_no_current.txt", "reference_time_backwards.txt", "garbled_table.txt", "missing.txt"])
def test_reference_bad_input_fails(case):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "--folder", str(CASES), "reference", case,
                           "--start", "0", "--event", "v(en)"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "Error:" in done.stderr


def test_read_ends_its_final_window_before_a_power_down(tmp_path):
    times, values = exponential_step(100e-9, 0.8, end=6e-6)
    values = [value if time <= 4.01e-6 else 0.47 for time, value in zip(times, values)]
    path = write_table(tmp_path / "read.txt", ["time", "v(vout)"], zip(times, values))
    figures = run_cli("read", str(path), "--edge", "2e-6", "--end", "4e-6")
    assert figures["step_v"] == pytest.approx(0.8, rel=1e-4)
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(1000), rel=0.01)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "read", str(path), "--edge", "2e-6"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_read_with_its_window_end_before_the_edge_fails(tmp_path):
    times, values = exponential_step(100e-9, 0.8)
    path = write_table(tmp_path / "read.txt", ["time", "v(vout)"], zip(times, values))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "read", str(path), "--edge", "2e-6", "--end", "1.5e-6"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "Error:" in done.stderr


def reset_release(pedestal, release=1e-6, edge=3e-6, creep=2e-3, end=6e-6, points=6000, base=0.45):
    """Reset level at base, a pedestal that settles in 20 ns after the release and then creeps by creep a
    microsecond, and a read's step of 0.8 V from the edge."""
    times = [end * index / points for index in range(points + 1)]

    def level(time):
        if time <= release:
            return base
        value = base + pedestal * (1 - math.exp(-(time - release) / 20e-9)) + creep * (min(time, edge) - release) / 1e-6
        return value + (0.8 * (1 - math.exp(-(time - edge) / 100e-9)) if time > edge else 0)

    return times, [level(time) for time in times]


@pytest.mark.parametrize("size", [21.7e-3, -13.8e-3])
def test_pedestal_one_microsecond_after_the_release(size):
    times, values = reset_release(size)
    found = measure.pedestal({"time": times, "v(vout)": values}, "v(vout)", 1e-6, 100e-9, 1e-6)
    assert found == pytest.approx(size + 2e-3, abs=1e-6)


def test_pedestal_from_a_wrdata_file(tmp_path):
    times, values = reset_release(21.7e-3)
    path = write_table(tmp_path / "read.txt", ["time", "v(vout)"], zip(times, values))
    figures = run_cli("read", str(path), "--edge", "3e-6", "--release", "1e-6")
    # 1 us after the release, not at the edge (25.7 mV) nor 1 us after it
    assert figures["pedestal_mv"] == pytest.approx(23.7, abs=1e-3)
    assert figures["step_v"] == pytest.approx(0.8, abs=1e-3)
    assert "pedestal_mv" not in run_cli("read", str(path), "--edge", "3e-6")


def test_pedestal_past_the_edge_fails(tmp_path):
    times, values = reset_release(21.7e-3)
    path = write_table(tmp_path / "read.txt", ["time", "v(vout)"], zip(times, values))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "read", str(path), "--edge", "3e-6", "--release", "2.5e-6"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "past the edge" in done.stderr and "pedestal_mv" not in done.stdout


def test_pedestal_outside_the_run_fails():
    times, values = reset_release(21.7e-3, end=1.5e-6, points=1500)
    table = {"time": times, "v(vout)": values}
    with pytest.raises(measure.MeasureError):
        measure.pedestal(table, "v(vout)", 1e-6, 100e-9, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.pedestal(table, "v(vout)", 50e-9, 100e-9, 1e-6)


@pytest.mark.parametrize("case", ["garbled_table.txt", "short_row.txt", "missing.txt"])
def test_pedestal_bad_input_fails(case):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "--folder", str(CASES), "read", case,
                           "--edge", "2e-6", "--release", "1e-6"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "Error:" in done.stderr


def run_range(folder, case, *options):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "--folder", str(folder), "range", case,
                           "--start", "2e-6", "--hold", "1e-6", *options], capture_output=True, text=True)


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}


def test_range_of_a_clipping_staircase():
    # gains 8.016, 8.000, then 8.008 up to 100 mV, 7.98 at 110 mV and 7.94 at 120 mV: against the 20 mV
    # gain the error goes from -0.25 % to -0.75 %, so the 0.5 % edge lies halfway, at 115 mV
    figures = figures_of(run_range(CASES, "range_clipping.txt"))
    assert figures["rest_v"] == pytest.approx(0.47, abs=1e-9)
    assert figures["gain_small"] == pytest.approx(8.0, rel=1e-7)
    assert figures["range_mv"] == pytest.approx(115.0, abs=1e-3)


def test_range_against_the_first_step_instead():
    # 8.016 as the reference puts the errors at -0.449 % and -0.948 %
    figures = figures_of(run_range(CASES, "range_clipping.txt", "--reference", "10e-3"))
    assert figures["gain_small"] == pytest.approx(8.016, rel=1e-7)
    assert figures["range_mv"] == pytest.approx(110 + 10 * (0.5 - 0.44910) / (0.94810 - 0.44910), abs=2e-3)


def test_range_reference_by_step():
    # the second step falls 20 mV and the first 10 mV, so each matches the reference given as a fall
    second = figures_of(run_range(CASES, "range_clipping.txt", "--reference-step", "2"))
    first = figures_of(run_range(CASES, "range_clipping.txt", "--reference-step", "1"))
    assert second["gain_small"] == pytest.approx(8.0, rel=1e-7)
    assert second["range_mv"] == pytest.approx(115.0, abs=1e-3)
    assert first["gain_small"] == pytest.approx(8.016, rel=1e-7)


@pytest.mark.parametrize("step", ["0", "99"])
def test_range_reference_step_outside_the_staircase_fails(step):
    done = run_range(CASES, "range_clipping.txt", "--reference-step", step)
    assert done.returncode != 0 and "no step" in done.stderr
    assert "range_mv" not in done.stdout


@pytest.mark.parametrize("case, message", [("range_in_band.txt", "too short"), ("range_flat_output.txt", "does not follow"),
                                           ("range_no_output.txt", "v(vout)"), ("range_garbled.txt", "not a number"),
                                           ("missing.txt", "cannot read")])
def test_range_bad_input_fails(case, message):
    done = run_range(CASES, case)
    assert done.returncode != 0 and message in done.stderr
    assert "range_mv" not in done.stdout


def staircase_table(path, gains, rest=0.47, pixel=1.1, step=10e-3):
    rows = [(0.0, pixel, rest), (2e-6, pixel, rest)]
    for index, gain in enumerate(gains):
        fall = (index + 1) * step
        rows += [(2.02e-6 + index * 1e-6, pixel - fall, rest + gain * fall), (3e-6 + index * 1e-6, pixel - fall, rest + gain * fall)]
    return write_table(path, ["time", "v(pixel)", "v(vout)"], rows)


@pytest.mark.parametrize("gains, expected", [([8.0, 8.0, 8.0, 8.06, 8.0, 8.0, 8.0, 7.88], 30 + 10 * 0.5 / 0.75),
                                             ([8.0, 8.0, 8.0, 7.92, 8.0, 8.0, 8.0, 8.12], 30 + 10 * 0.5 / 1.0)])
def test_range_ends_at_the_first_exit_on_either_side(tmp_path, gains, expected):
    staircase_table(tmp_path / "range.txt", gains)
    assert figures_of(run_range(tmp_path, "range.txt"))["range_mv"] == pytest.approx(expected, abs=1e-3)


def test_range_of_a_falling_output_fails(tmp_path):
    staircase_table(tmp_path / "range.txt", [-8.0] * 6 + [-7.0, -6.0])
    done = run_range(tmp_path, "range.txt")
    assert done.returncode != 0 and "does not follow" in done.stderr


def test_range_of_a_rising_input_fails(tmp_path):
    staircase_table(tmp_path / "range.txt", [8.0] * 6 + [7.0, 6.0], step=-10e-3)
    done = run_range(tmp_path, "range.txt")
    assert done.returncode != 0 and "does not fall" in done.stderr


def test_range_out_of_band_at_the_first_step_fails(tmp_path):
    staircase_table(tmp_path / "range.txt", [8.1] + [8.0] * 5 + [7.0, 6.0])
    done = run_range(tmp_path, "range.txt")
    assert done.returncode != 0 and "first step" in done.stderr


@pytest.mark.parametrize("deck, message", [("pins_unknown_cell.sp", "unknown subckt"),
                                           ("pins_no_dc_path.sp", "singular matrix|transient op")])
def test_a_failed_simulation_stops_the_bench(tmp_path, deck, message):
    shutil.copy(CASES / deck, tmp_path)
    with pytest.raises(measure.MeasureError, match=message):
        measure.run_ngspice(tmp_path, deck)


def test_a_missing_ngspice_stops_the_bench(tmp_path, monkeypatch):
    shutil.copy(CASES / "pins_unknown_cell.sp", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not on PATH"):
        measure.run_ngspice(tmp_path, "pins_unknown_cell.sp")


def test_a_missing_setting_of_the_sign_off_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_CORNER"):
        measure.environment("SIGNOFF_CORNER")
