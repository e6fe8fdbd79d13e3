#!/usr/bin/env python3
"""Noise and gain-linearity figures of the channel model's long runs, with their plots and their record."""

import argparse
import hashlib
import math
import sys
import textwrap
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND_HZ = (1.0e3, 1.0e6)
NOISE_TOLERANCE = 0.15
GAIN_TOLERANCES = (0.001, 0.02)
COLUMNS = ("time", "rst", "vpixel", "vout")
CORNER_COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
CORNER_STYLES = {"tt": ("-", "o"), "slow": ("--", "x"), "fast": (":", "+")}
GAIN_STYLES = {8: "-", 4: "-.", 2: "--"}
NOISE_NAMES = {8: "noise_uvrms", 4: "noise_gain4_uvrms", 2: "noise_gain2_uvrms"}
FIGURE_DPI = 100

DOC_TITLE = "# Long runs of the channel model"
RECORD_WIDTH = 115
DOC_INTRO = """\
These runs exercise the real-number model of the channel (`model/colpreamp_model.sv`) in Icarus at the corners
tt, slow and fast, in gain 8 and a lower gain, over far longer times than a transistor bench can cover. Every
figure below comes from the model, not from transistors, with its parameters read from `model/params` at the time
of the run. The SHA-256 prefix of each parameter file identifies the set that was used. Both targets were run
with `make -j2`, which runs two corners at once, and the raw samples stay in `build/model`."""
NOISE_HEADING = "## Noise in the amplify phase"
LINEARITY_HEADING = "## Gain linearity"


class RunError(Exception):
    pass


# Inputs

def read_parameters(path):
    """Read a model parameter file into a dict of floats, with its comment lines ahead of the values as 'source'.

    The open-loop gain curve (output_gain lines) is the model's alone and is skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    values = {}
    source = ""
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if not values:
                source = f"{source}; {text.lstrip('# ')}" if source else text.lstrip("# ")
            continue
        fields = text.split()
        if fields[0] == "output_gain" and len(fields) == 3:
            continue
        if len(fields) != 2:
            raise RunError(f"{path}:{number}: expected a name and a value, got {text!r}")
        name, value = fields
        try:
            number_value = float(value)
        except ValueError:
            raise RunError(f"{path}:{number}: {name} is not a number ({value!r})") from None
        if not math.isfinite(number_value):
            raise RunError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise RunError(f"{path}:{number}: {name} is given twice")
        values[name] = number_value
    values["source"] = source
    values["sha256"] = hashlib.sha256(Path(path).read_bytes()).hexdigest()[:8]
    return values


def need(parameters, path, *names):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise RunError(f"{path}: lacks {', '.join(missing)}")
    return [parameters[name] for name in names]


def selects(gain):
    """g4 and g2 of a gain mode."""
    if gain not in NOISE_NAMES:
        raise RunError(f"gain {gain} is not one of {', '.join(map(str, NOISE_NAMES))}")
    return int(gain < 6), int(gain < 3)


def feedback(parameters, path, gain):
    """Cin, Cf and Cp of a mode: g4 adds its unit to Cf, and g2 its two, each with its share of the summing node."""
    cin, cf, cf4, cf2, cp, cp4, cp2 = need(parameters, path, "cin_f", "cf_f", "cf_g4_f", "cf_g2_f", "cp_f",
                                           "cp_g4_f", "cp_g2_f")
    g4, g2 = selects(gain)
    return cin, cf + g4 * cf4 + g2 * cf2, cp + g4 * cp4 + g2 * cp2


def mode_noise(parameters, path, gain):
    """White density, flicker coefficient and .noise rms at the pixel in a mode.

    The op-amp's part reaches the pixel by (Cin + Cf + Cp) / Cin, and the rest is the same in every mode."""
    white, flicker, amp_white, amp_flicker, expected = need(parameters, path, "white_v2_hz", "flicker_v2",
                                                            "amp_white_v2_hz", "amp_flicker_v2", NOISE_NAMES[gain])
    cin, cf, cp = feedback(parameters, path, gain)
    referred = (cin + cf + cp) / cin
    return white + referred ** 2 * amp_white, flicker + referred ** 2 * amp_flicker, expected


def read_samples(path):
    """Read a bench's table (time rst vpixel vout) into arrays, checking that time rises."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if tuple(header) != COLUMNS:
                raise RunError(f"{path}: header {' '.join(header) or '(empty)'} is not {' '.join(COLUMNS)}")
            try:
                table = np.loadtxt(handle, ndmin=2)
            except ValueError as error:
                raise RunError(f"{path}: {error}") from None
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    if table.shape[0] < 16 or table.shape[1] != len(COLUMNS):
        raise RunError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {len(COLUMNS)} columns")
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path}: time does not rise")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def read_run(path):
    """Read a run's note (seed, wall-clock seconds) written by make."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    run = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 2:
            run[fields[0]] = fields[1]
    return run


def releases(rst):
    """Indices of the samples where the reset has just opened."""
    high = rst > 0.5
    return np.flatnonzero(high[:-1] & ~high[1:]) + 1


def average(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise RunError(f"no samples from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return float(np.mean(values[inside]))


def step_of(samples, release, end, window):
    """Pixel fall after a release and the output step it gives, from averages before the fall and at the end."""
    time, vpixel, vout = samples["time"], samples["vpixel"], samples["vout"]
    level = vpixel[release]
    moved = np.flatnonzero(np.abs(vpixel[release:end + 1] - level) > 1e-9)
    if moved.size == 0:
        raise RunError(f"no pixel fall after the release at {time[release] * 1e6:.3f} us")
    edge = release + moved[0]
    fall = level - vpixel[end]
    if fall <= 0:
        raise RunError(f"the pixel rises after the release at {time[release] * 1e6:.3f} us")
    last = time[end]
    if time[edge] - window < time[release] or last - window < time[edge]:
        raise RunError(f"the read after {time[release] * 1e6:.3f} us is shorter than its two {window * 1e6:g} us windows")
    before = average(time, vout, time[edge] - window, time[edge - 1])
    after = average(time, vout, last - window, last)
    return edge, fall, after - before, before


# Noise

def uniform_step(time):
    steps = np.diff(time)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise RunError("the samples are not evenly spaced")
    return step


def spectrum(values, step):
    """One-sided power density of a record, detrended and under a Hann window."""
    count = values.size
    index = np.linspace(-1.0, 1.0, count)
    trend = np.polyval(np.polyfit(index, values, 1), index)
    window = np.hanning(count)
    transform = np.fft.rfft((values - trend) * window)
    density = 2.0 * np.abs(transform) ** 2 * step / np.sum(window ** 2)
    density[0] /= 2.0
    if count % 2 == 0:
        density[-1] /= 2.0
    return np.fft.rfftfreq(count, step), density


def band_rms(frequency, density, band=BAND_HZ):
    low, high = band
    if frequency[-1] < high:
        raise RunError(f"the samples reach {frequency[-1] / 1e6:.3g} MHz, below the band's {high / 1e6:g} MHz")
    resolution = frequency[1] - frequency[0]
    if resolution > low / 2:
        raise RunError(f"a record of {1e3 / resolution:.3g} ms cannot resolve {low / 1e3:g} kHz")
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(float(np.sum(density[inside])) * resolution)


def band_limited(values, step, band=BAND_HZ, trim=0.1):
    """The record with everything outside the band removed, less its ends, for the histogram."""
    # A brick-wall filter rings at the ends of a finite record, where the flicker noise below the band leaks in,
    # so a cubic trend is removed first and a tenth of the record is dropped at each end.
    index = np.linspace(-1.0, 1.0, values.size)
    detrended = values - np.polyval(np.polyfit(index, values, 3), index)
    transform = np.fft.rfft(detrended)
    frequency = np.fft.rfftfreq(values.size, step)
    transform[(frequency < band[0]) | (frequency > band[1])] = 0.0
    margin = int(trim * values.size)
    return np.fft.irfft(transform, values.size)[margin:values.size - margin]


def noise_figures(samples, skip=10e-6, guard=1e-6, window=20e-6):
    """Input-referred band rms of the amplify phase after the first release, and the gain that refers it."""
    time, vout = samples["time"], samples["vout"]
    opened = releases(samples["rst"])
    if opened.size == 0:
        raise RunError("the reset is never released")
    release = opened[0]
    if np.any(samples["rst"][release:] > 0.5):
        raise RunError("the reset closes again after its release")
    edge, fall, output_step, _ = step_of(samples, release, time.size - 1, window)
    gain = output_step / fall
    if gain <= 0:
        raise RunError(f"the output falls by {-output_step * 1e3:.3g} mV for a pixel fall, so the gain is not positive")

    record = (time >= time[release] + skip) & (time <= time[edge] - guard)
    if np.count_nonzero(record) < 16:
        raise RunError("no amplify phase between the release and the gain step")
    step = uniform_step(time[record])
    referred = vout[record] / gain
    frequency, density = spectrum(referred, step)
    return {
        "gain": gain,
        "fall_v": fall,
        "record_s": time[record][-1] - time[record][0],
        "step_s": step,
        "rms_v": band_rms(frequency, density),
        "frequency": frequency,
        "density": density,
        "band_limited": band_limited(referred, step),
    }


def decade_ratios(frequency, density, white, flicker):
    """Mean density of the run over the claimed white + flicker/f in each decade of the band."""
    ratios = []
    low = BAND_HZ[0]
    while low < BAND_HZ[1] * 0.999:
        inside = (frequency >= low) & (frequency < low * 10)
        claimed = white + flicker / frequency[inside]
        ratios.append((low, float(np.mean(density[inside]) / np.mean(claimed)), int(np.count_nonzero(inside))))
        low *= 10
    return ratios


def hertz(value):
    return f"{value / 1e6:g} MHz" if value >= 1e6 else f"{value / 1e3:g} kHz"


def run_folder(runs, corner, gain):
    return Path(runs) / corner / f"gain{gain}"


def label(result):
    return f"{result['corner']}, gain {result['gain_mode']}"


def run_noise(corners, gains, runs, params, doc, plots):
    results = []
    for corner, gain in ((corner, gain) for gain in gains for corner in corners):
        params_path = Path(params) / f"{corner}.txt"
        parameters = read_parameters(params_path)
        white, flicker, expected_uv = mode_noise(parameters, params_path, gain)
        folder = run_folder(runs, corner, gain)
        run = read_run(folder / "run.txt")
        if "seed" not in run:
            raise RunError(f"{folder / 'run.txt'}: no seed")
        samples_path = folder / "samples.txt"
        try:
            figures = noise_figures(read_samples(samples_path))
        except RunError as error:
            raise RunError(f"{samples_path}: {error}") from None
        figures.update(corner=corner, gain_mode=gain, run=run, parameters=parameters, white=white, flicker=flicker,
                       expected_v=expected_uv * 1e-6)
        figures["ratio"] = figures["rms_v"] / figures["expected_v"]
        figures["passed"] = abs(figures["ratio"] - 1.0) <= NOISE_TOLERANCE
        figures["decades"] = decade_ratios(figures["frequency"], figures["density"], white, flicker)
        results.append(figures)

        decades = ", ".join(f"{hertz(low)} up {ratio:.2f}" for low, ratio, _ in figures["decades"])
        print(f"{label(figures)}: seed {run['seed']}, {figures['record_s'] * 1e3:.2f} ms at "
              f"{figures['step_s'] * 1e9:g} ns, gain {figures['gain']:.4f}, {figures['rms_v'] * 1e6:.2f} uVrms from "
              f"1 kHz to 1 MHz against {expected_uv:.2f} from .noise, ratio {figures['ratio']:.3f}, "
              f"{'pass' if figures['passed'] else 'FAIL'}")
        print(f"{label(figures)}: density over white + flicker/f by decade: {decades}")

    Path(plots).mkdir(parents=True, exist_ok=True)
    histogram = Path(plots) / "model_noise_histogram.png"
    density = Path(plots) / "model_noise_spectrum.png"
    plot_histogram(results, histogram)
    plot_spectrum(results, density)
    update_record(doc, NOISE_HEADING, noise_section(results, histogram, density, doc))
    failed = [label(result) for result in results if not result["passed"]]
    if failed:
        print(f"Error: the model's noise differs from .noise by more than {NOISE_TOLERANCE * 100:g} % at "
              f"{', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


# Gain linearity

def sweep_falls(parameters, path, vref, gain):
    """Pixel falls from a few mV to a little past the fall that takes the output to out_high_v in a mode."""
    (high,) = need(parameters, path, "out_high_v")
    cin, cf, _ = feedback(parameters, path, gain)
    if cf <= 0 or high <= vref:
        raise RunError(f"{path}: no output range above vref {vref:g} V")
    limit = (high - vref) / (cin / cf)
    falls = [fall for fall in (1e-3, 2e-3, 5e-3, 10e-3, 20e-3) if fall < 0.2 * limit]
    shares = [0.1 * step for step in range(2, 10)]
    shares += [0.95 + 0.0025 * step for step in range(40)]
    shares += [1.05 + 0.025 * step for step in range(7)]
    falls += [limit * share for share in shares]
    return falls


def read_steps(samples, window=0.5e-6, moving=1e-5):
    """Fall, output step and reset level of every read in a sweep, checking that each has settled."""
    time, rst, vout = samples["time"], samples["rst"], samples["vout"]
    opened = releases(rst)
    if opened.size == 0:
        raise RunError("the reset is never released")
    closed = np.flatnonzero((rst[:-1] <= 0.5) & (rst[1:] > 0.5))
    steps = []
    for release in opened:
        later = closed[closed >= release]
        end = later[0] if later.size else time.size - 1
        edge, fall, output_step, level = step_of(samples, release, end, window)
        late = average(time, vout, time[end] - window / 2, time[end])
        earlier = average(time, vout, time[end] - window, time[end] - window / 2)
        if abs(late - earlier) > moving * abs(output_step):
            raise RunError(f"the output still moves {abs(late - earlier) * 1e6:.3g} uV at the end of the read at "
                           f"{time[release] * 1e6:.3f} us")
        steps.append((fall, output_step, level))
    if len(steps) < 3:
        raise RunError(f"{len(steps)} reads, too few for a sweep")
    return steps


def linearity(steps):
    """Gains, deviations from the small-signal gain (the smallest fall's) and the ranges within each tolerance."""
    ordered = sorted(steps)
    falls = np.array([step[0] for step in ordered])
    if np.any(np.diff(falls) <= 0):
        raise RunError("two reads have the same fall")
    gains = np.array([step[1] / step[0] for step in ordered])
    small = gains[0]
    if small <= 0:
        raise RunError(f"the small-signal gain {small:.4g} is not positive")
    deviations = gains / small - 1.0
    ranges = {}
    for tolerance in GAIN_TOLERANCES:
        outside = np.flatnonzero(np.abs(deviations) > tolerance)
        if outside.size == 0:
            raise RunError(f"the sweep ends at {falls[-1] * 1e3:.1f} mV still within {tolerance:.1%}, so the "
                           f"limit does not show")
        first = outside[0]
        if first == 0:
            ranges[tolerance] = falls[0]
            continue
        inside, beyond = abs(deviations[first - 1]), abs(deviations[first])
        share = (tolerance - inside) / (beyond - inside)
        ranges[tolerance] = falls[first - 1] + share * (falls[first] - falls[first - 1])
    return {"falls": falls, "gains": gains, "small": small, "deviations": deviations, "ranges": ranges}


def run_linearity(corners, gains, runs, params, doc, plots):
    results = []
    for corner, gain in ((corner, gain) for gain in gains for corner in corners):
        params_path = Path(params) / f"{corner}.txt"
        parameters = read_parameters(params_path)
        (high,) = need(parameters, params_path, "out_high_v")
        samples_path = run_folder(runs, corner, gain) / "samples.txt"
        try:
            steps = read_steps(read_samples(samples_path))
            figures = linearity(steps)
        except RunError as error:
            raise RunError(f"{samples_path}: {error}") from None
        figures["reset_v"] = float(np.mean([level for _, _, level in steps]))
        figures["highest_v"] = max(level + output for _, output, level in steps)
        figures.update(corner=corner, gain_mode=gain, run=read_run(run_folder(runs, corner, gain) / "run.txt"),
                       parameters=parameters, out_high_v=high)
        results.append(figures)

        name = label(figures)
        print(f"{name}: fall (mV), gain, deviation from the small-signal gain (%)")
        for fall, value, deviation in zip(figures["falls"], figures["gains"], figures["deviations"]):
            print(f"{name}: {fall * 1e3:8.3f}  {value:.5f}  {deviation * 100:+.4f}")
        low = figures["falls"][0] * 1e3
        print(f"{name}: small-signal gain {figures['small']:.5f}, within 0.1 % from {low:.1f} to "
              f"{figures['ranges'][0.001] * 1e3:.1f} mV, within 2 % from {low:.1f} to "
              f"{figures['ranges'][0.02] * 1e3:.1f} mV")

    Path(plots).mkdir(parents=True, exist_ok=True)
    output = Path(plots) / "model_linearity.png"
    plot_linearity(results, output)
    update_record(doc, LINEARITY_HEADING, linearity_section(results, output, doc))
    return 0


# Plots

def plot_histogram(results, output):
    gains = list(dict.fromkeys(result["gain_mode"] for result in results))
    corners = list(dict.fromkeys(result["corner"] for result in results))
    figure, axes = plt.subplots(len(gains), len(corners), figsize=(7.5, 2.6 * len(gains) + 0.3), dpi=FIGURE_DPI,
                                sharey=True, squeeze=False)
    for result in results:
        axis = axes[gains.index(result["gain_mode"])][corners.index(result["corner"])]
        sigma = result["expected_v"] * 1e6
        values = result["band_limited"] * 1e6
        edges = np.linspace(-5 * sigma, 5 * sigma, 61)
        axis.hist(values, bins=edges, density=True, color=CORNER_COLORS.get(result["corner"], "grey"), alpha=0.55,
                  label=f"model, {result['rms_v'] * 1e6:.1f} uVrms")
        grid = np.linspace(edges[0], edges[-1], 300)
        axis.plot(grid, np.exp(-0.5 * (grid / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)), "k-", lw=1.0,
                  label=f".noise, {sigma:.1f} uVrms")
        axis.set_title(label(result), fontsize=9)
        axis.set_xlabel("input-referred (uV)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6.5, loc="upper right")
    for row in axes:
        row[0].set_ylabel("density (1/uV)", fontsize=8)
    figure.suptitle("Model noise from 1 kHz to 1 MHz against a Gaussian of the .noise rms", fontsize=9)
    figure.text(0.01, 0.01, "make model-noise: model/model_noise_tb.sv, FFT band limit", fontsize=6.5,
                color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output)


def binned(frequency, density, low=300.0, per_decade=12):
    """Averages of a periodogram in logarithmic bins, for plotting."""
    edges = low * 10 ** (np.arange(0, per_decade * math.log10(frequency[-1] / low) + 1) / per_decade)
    centres, means = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (frequency >= start) & (frequency < stop)
        if np.any(inside):
            centres.append(math.sqrt(start * stop))
            means.append(float(np.mean(density[inside])))
    return np.array(centres), np.array(means)


def plot_spectrum(results, output):
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=FIGURE_DPI)
    for result in results:
        color = CORNER_COLORS.get(result["corner"], "grey")
        style = GAIN_STYLES.get(result["gain_mode"], "-")
        centres, means = binned(result["frequency"], result["density"])
        axis.loglog(centres, np.sqrt(means) * 1e9, style, color=color, lw=1.3, label=f"{label(result)}, model run")
        claimed = np.sqrt(result["white"] + result["flicker"] / centres) * 1e9
        axis.loglog(centres, claimed, style, color=color, lw=0.6, alpha=0.6, label=f"{label(result)}, claimed")
    for edge in BAND_HZ:
        axis.axvline(edge, color="grey", lw=0.8, ls=":")
    axis.set_xlim(300.0, 1.0e7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Spectrum of the model's noise runs, referred by the measured gain", fontsize=9.5)
    axis.grid(True, which="both", lw=0.3, alpha=0.6)
    axis.legend(fontsize=6, ncol=3, loc="upper right")
    figure.text(0.01, 0.01, "make model-noise: Hann window, 12 bins a decade, dotted band edges; thin lines: "
                "white + flicker/f of the parameter file", fontsize=6.5,
                color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


def plot_linearity(results, output):
    # against the output's swing, so that every mode shares one axis
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=FIGURE_DPI)
    for result in results:
        color = CORNER_COLORS.get(result["corner"], "grey")
        _, marker = CORNER_STYLES.get(result["corner"], ("-", "."))
        swing = result["falls"] * result["small"]
        error = result["deviations"] * 100
        for axis in (whole, zoom):
            axis.plot(swing, error, ls=GAIN_STYLES.get(result["gain_mode"], "-"), marker=marker, color=color, lw=1.0,
                      ms=3.5, mfc="none", label=label(result))
    for tolerance, style in zip(GAIN_TOLERANCES, (":", "--")):
        whole.axhline(-tolerance * 100, color="grey", lw=0.8, ls=style)
        zoom.axhline(-tolerance * 100, color="grey", lw=0.8, ls=style)
        zoom.axhline(tolerance * 100, color="grey", lw=0.8, ls=style)
    zoom.set_ylim(-0.25, 0.05)
    zoom.set_xlim(0.85 * min(result["ranges"][0.001] * result["small"] for result in results),
                  1.05 * max(result["ranges"][0.02] * result["small"] for result in results))
    for axis in (whole, zoom):
        axis.set_xlabel("output swing, fall times small-signal gain (V)", fontsize=8)
        axis.grid(True, lw=0.3, alpha=0.6)
        axis.tick_params(labelsize=7)
    whole.set_ylabel("gain error from the small-signal gain (%)", fontsize=8)
    whole.legend(fontsize=6.5, loc="lower left")
    zoom.set_title("near the output limit", fontsize=8)
    figure.suptitle("Gain error of the channel model against the output swing (grey: 0.1 % dotted, 2 % dashed)",
                    fontsize=9)
    figure.text(0.01, 0.01, "make model-linearity: model/model_linearity_tb.sv, one reset, release and fall a read",
                fontsize=6.5, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output)


def save(figure, output):
    figure.savefig(output, dpi=FIGURE_DPI)
    plt.close(figure)


# Record

def relative(path, doc):
    return Path(path).resolve().relative_to(Path(doc).resolve().parent).as_posix()


def paragraph(text):
    return textwrap.fill(text, RECORD_WIDTH, break_on_hyphens=False)


def seconds(run):
    return f"{float(run['seconds']):.0f}" if "seconds" in run else "not recorded"


def departure(ratios):
    """How far the model's noise lies from .noise over the runs, for the record."""
    low, high = min(ratios), max(ratios)

    def span(first, second):
        first, second = f"{first * 100:.1f}", f"{second * 100:.1f}"
        return f"{first} %" if first == second else f"{first} to {second} %"

    if high <= 1.0:
        return f"therefore reads below .noise, here by {span(1.0 - high, 1.0 - low)}"
    if low >= 1.0:
        return f"should therefore read below .noise, but here it reads {span(low - 1.0, high - 1.0)} above it"
    return (f"should therefore read below .noise, but here it reads from {(1.0 - low) * 100:.1f} % below to "
            f"{(high - 1.0) * 100:.1f} % above it")


def noise_section(results, histogram, density, doc):
    first = results[0]
    lines = [
        NOISE_HEADING,
        "",
        paragraph(f"`make model-noise` runs `model/model_noise_tb.sv` once at each corner and gain mode with the model's "
        f"noise on. The channel is enabled with the clamp open, the reset is released once and the pixel is held "
        f"constant. The "
        f"output is sampled every {first['step_s'] * 1e9:g} ns for {first['record_s'] * 1e3:.2f} ms from 10 us "
        f"after the release. A pixel fall of {first['fall_v'] * 1e3:.0f} mV at the end of the run measures the "
        f"gain, which refers the output to the input. The record is detrended, put under a Hann window and "
        f"integrated from 1 kHz to 1 MHz, and its rms is compared with the mode's .noise figure in the corner's "
        f"parameter file. A run fails when the two differ by more than {NOISE_TOLERANCE * 100:g} %. The model adds the "
        f"part of the noise that is the same in every mode at the pixel source, where the line and the loop roll it "
        f"off towards 1 MHz as they roll off a signal, and the op-amp's own part at its input, where only the loop "
        f"rolls it off, while .noise refers the output noise back through the signal's roll-off. Referred by the "
        f"gain at DC, the model {departure([result['ratio'] for result in results])}."),
        "",
        "| Corner | Gain mode | Seed | Parameters (SHA-256) | Run time (s) | Measured gain | Model (uVrms) "
        "| .noise (uVrms) | Ratio | Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(f"| {result['corner']} | {result['gain_mode']} | {result['run']['seed']} | "
                     f"{result['parameters']['sha256']} | "
                     f"{seconds(result['run'])} | {result['gain']:.4f} | {result['rms_v'] * 1e6:.2f} | "
                     f"{result['expected_v'] * 1e6:.2f} | {result['ratio']:.3f} | "
                     f"{'met' if result['passed'] else 'failed'} |")
    lines += [
        "",
        paragraph("The run's mean density over the claimed spectrum in each decade of the band shows whether the "
                  "model's generators give the spectrum they claim. The claimed spectrum is white_v2_hz + "
                  "flicker_v2/f with the op-amp's amp_white_v2_hz + amp_flicker_v2/f added by the square of "
                  "(Cin + Cf + Cp) / Cin of the mode. The lowest decade "
                  f"holds only {first['decades'][0][2]} frequency bins of a run, so its ratio scatters by about "
                  f"{100 * math.sqrt(1.5 / first['decades'][0][2]):.0f} % from one seed to another."),
        "",
        "| Corner | Gain mode | " + " | ".join(f"{hertz(low)} to {hertz(low * 10)}" for low, _, _ in first["decades"])
        + " |",
        "|---|---|" + "---|" * len(first["decades"]),
    ]
    for result in results:
        lines.append(f"| {result['corner']} | {result['gain_mode']} | "
                     + " | ".join(f"{ratio:.2f}" for _, ratio, _ in result["decades"]) + " |")
    sources = sorted({result["parameters"]["source"] for result in results if result["parameters"]["source"]})
    if sources:
        lines += ["", paragraph("The parameter files read at the run were marked: "
                                + "; ".join(f"\"{source}\"" for source in sources) + ".")]
    lines += [
        "",
        f"![Histogram of the model's noise]({relative(histogram, doc)})",
        "",
        f"![Spectrum of the model's noise]({relative(density, doc)})",
        "",
    ]
    return "\n".join(lines)


def linearity_section(results, output, doc):
    lines = [
        LINEARITY_HEADING,
        "",
        paragraph("`make model-linearity` runs `model/model_linearity_tb.sv` at each corner and gain mode with the "
        "model's noise off. "
        "Every read is a reset of 5 us with the pixel at its level, a release, and 1 us later a pixel fall over "
        "20 ns, as in the read bench. The falls run from a few mV to a little past the fall that takes the output "
        "from its reset level to out_high_v. The gain is the output step over the fall, from 0.5 us averages "
        "before the fall and at the end of the read. The small-signal gain is that of the smallest fall, and the "
        "ranges end where the gain error crosses its tolerance, interpolated between two reads."),
        "",
        "| Corner | Gain mode | Parameters (SHA-256) | Run time (s) | Reads | Reset level (V) | Highest output (V) "
        "| out_high_v (V) | Small-signal gain | Within 0.1 % (mV) | Within 2 % (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        low = result["falls"][0] * 1e3
        lines.append(f"| {result['corner']} | {result['gain_mode']} | {result['parameters']['sha256']} | "
                     f"{seconds(result['run'])} | "
                     f"{len(result['falls'])} | {result['reset_v']:.4f} | {result['highest_v']:.4f} | "
                     f"{result['out_high_v']:g} | {result['small']:.5f} | "
                     f"{low:g} to {result['ranges'][0.001] * 1e3:.1f} | {low:g} to {result['ranges'][0.02] * 1e3:.1f} |")
    lines += ["", f"![Gain error of the model]({relative(output, doc)})", ""]
    return "\n".join(lines)


def update_record(doc, heading, section):
    """Replace one section of the record and its head, keeping the other section, or start the record."""
    path = Path(doc)
    text = path.read_text() if path.exists() else ""
    parts = text.split("\n## ")
    head, sections = f"{DOC_TITLE}\n\n{DOC_INTRO}", ["## " + part.rstrip("\n") for part in parts[1:]]
    replaced = False
    for index, old in enumerate(sections):
        if old.splitlines()[0] == heading:
            sections[index] = section.rstrip("\n")
            replaced = True
    if not replaced:
        sections.append(section.rstrip("\n"))
    order = {NOISE_HEADING: 0, LINEARITY_HEADING: 1}
    sections.sort(key=lambda part: order.get(part.splitlines()[0], 2))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join([head] + sections) + "\n")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    falls = commands.add_parser("falls", help="write the pixel falls of a linearity sweep")
    falls.add_argument("params")
    falls.add_argument("output")
    falls.add_argument("--vref", type=float, required=True)
    falls.add_argument("--gain", type=int, required=True, help="gain mode, 8, 4 or 2")
    for name, about in (("noise", "band rms of the noise runs against .noise"),
                        ("linearity", "gain against pixel fall")):
        command = commands.add_parser(name, help=about)
        command.add_argument("corners", nargs="+")
        command.add_argument("--gains", type=int, nargs="+", required=True, help="gain modes, 8, 4 or 2")
        command.add_argument("--runs", required=True,
                             help="folder with a CORNER/gainGAIN/samples.txt and run.txt for each run")
        command.add_argument("--params", required=True, help="folder of the model's CORNER.txt parameter files")
        command.add_argument("--doc", required=True)
        command.add_argument("--plots", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "falls":
            values = sweep_falls(read_parameters(arguments.params), arguments.params, arguments.vref, arguments.gain)
            Path(arguments.output).write_text("".join(f"{fall:.6e}\n" for fall in values))
            return 0
        run = run_noise if arguments.command == "noise" else run_linearity
        for gain in arguments.gains:
            selects(gain)
        return run(arguments.corners, arguments.gains, arguments.runs, arguments.params, arguments.doc,
                   arguments.plots)
    except RunError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
