#!/usr/bin/env python3
"""Model bench: block runs at one corner give the channel model its parameters, then the model's read is
compared with the transistors' read."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
BLOCKS = {"preamp_core.spice", "preamp_bias.spice", "preamp_clamp.spice"}
CHANNEL = "colpreamp.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NOISE_BAND = (1e3, 1e6)

# parameters of the model, in the order of its parameter file
PARAMETERS = (
    "cin_f", "cf_f", "cp_f", "cvin_f", "gbw_hz", "slew_v_per_s", "offset_v", "ron_ohm",
    "clamp_tau_s", "out_low_v", "out_high_v", "vbp_f", "diode_s", "diode_v", "ibias_a", "white_v2_hz",
    "flicker_v2", "noise_uvrms",
)


BenchError = measure.MeasureError


def prepare_deck(source, header, netlist):
    """The deck with the sign-off's header and netlist in place of its own copies of the blocks.

    The channel's subcircuit is copied in without its includes, and other includes get absolute paths. A block
    that is not in the netlist would be simulated from its schematic, so it stops the bench.
    """
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise BenchError(f"{source} is empty")
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            deck.append(line)
            continue
        target = (Path(source).parent / match.group(1)).resolve()
        if target.parent == CIRCUITS and target.name in BLOCKS:
            continue
        if target.parent == CIRCUITS and target.name == CHANNEL:
            deck += [text for text in target.read_text().splitlines() if not re.match(r"\s*\.include", text, re.I)]
        elif target.parent == CIRCUITS:
            raise BenchError(f"{source} includes {target.name}, which the sign-off's netlist does not hold")
        else:
            deck.append(f".include {target}")
    return "\n".join(deck) + "\n"


def read_figures(text, names):
    """Values printed as 'name = number' (the last one of each name), which must include every one of names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"cannot read the number in '{line.strip()}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{', '.join(bad)} is not finite")
    return {name: found[name] for name in names}


def deck_path(deck_name):
    """The model's own decks sit beside this script, and the channel's read in benches."""
    own = Path(__file__).resolve().parent / deck_name
    return own if own.is_file() else ROOT / "benches" / deck_name


def run_spice(deck_name, folder, header, netlist, names, lines=None):
    """Runs a deck of the bench and returns the figures it printed, and with lines also the log's lines
    that begin with that word."""
    deck = folder / deck_name
    deck.write_text(prepare_deck(deck_path(deck_name), header, netlist))
    text = measure.run_ngspice(folder, deck.name)
    if lines is None:
        return read_figures(text, names)
    return read_figures(text, names), [line.split()[1:] for line in text.splitlines() if line.startswith(lines + " ")]


def gain_curve(sweep):
    """(level, gain) points of a sweep over the output, by rising level; where the output stuck at a rail gave
    one level twice, the first is kept."""
    try:
        points = sorted((float(level), float(gain)) for level, gain in sweep)
    except (TypeError, ValueError):
        raise BenchError("an output sweep point is not a pair of numbers")
    curve = []
    for level, gain in points:
        if not curve or level > curve[-1][0] + 1e-6:
            curve.append((level, gain))
    return curve


def output_range(points, centre, share=0.1):
    """Output levels between which the op-amp's DC gain stays above share of its gain at centre.

    points are (level, gain) pairs by rising level. Each edge is interpolated where the gain, on a log scale,
    crosses the threshold; an edge that the sweep never reaches is the sweep's last level.
    """
    if len(points) < 3:
        raise BenchError(f"the output sweep has {len(points)} points")
    if any(gain <= 0 or not math.isfinite(gain) for level, gain in points):
        raise BenchError("the output sweep holds a gain that is not positive")
    levels = [level for level, gain in points]
    if not levels[0] < centre < levels[-1]:
        raise BenchError(f"the output sweep ({levels[0]:g} to {levels[-1]:g} V) misses the centre {centre:g} V")
    middle = min(range(len(points)), key=lambda index: abs(levels[index] - centre))
    threshold = share * points[middle][1]

    def edge(indices):
        previous = middle
        for index in indices:
            if points[index][1] < threshold:
                (l0, g0), (l1, g1) = points[previous], points[index]
                return l0 + (l1 - l0) * math.log(g0 / threshold) / math.log(g0 / g1)
            previous = index
        return levels[previous]

    return edge(range(middle - 1, -1, -1)), edge(range(middle + 1, len(points)))


def fit_noise(frequencies, density, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """White density and flicker coefficient of S(f) = W + K/f, fitted to a spectrum in V^2/Hz over [low, high].

    Each point is weighted by its own density, so the fit holds in relative terms across both ends of the band.
    """
    rows = [(1 / value, 1 / (frequency * value)) for frequency, value in zip(frequencies, density)
            if low <= frequency <= high]
    if len(rows) < 4:
        raise BenchError(f"the spectrum has {len(rows)} points between {low:g} and {high:g} Hz")
    if any(value <= 0 for frequency, value in zip(frequencies, density) if low <= frequency <= high):
        raise BenchError("the noise density is not positive over the band")
    saa = sum(a * a for a, b in rows)
    sab = sum(a * b for a, b in rows)
    sbb = sum(b * b for a, b in rows)
    sa = sum(a for a, b in rows)
    sb = sum(b for a, b in rows)
    determinant = saa * sbb - sab * sab
    white = (sa * sbb - sb * sab) / determinant
    flicker = (saa * sb - sab * sa) / determinant
    if white <= 0 or flicker < 0:
        raise BenchError(f"the noise fit is not physical (white {white:.3g}, flicker {flicker:.3g})")
    return white, flicker


def band_rms(white, flicker, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def write_parameters(path, parameters, curve, corner):
    lines = [f"# Channel model parameters at {corner}, written by model/model_bench.py from block runs"]
    lines += [f"{name} {parameters[name]:.6e}" for name in PARAMETERS]
    lines += ["# open-loop DC gain against the output level"]
    lines += [f"output_gain {level:.6e} {gain:.6e}" for level, gain in curve]
    Path(path).write_text("\n".join(lines) + "\n")


def model_read(folder, parameters_file, vdd, vref):
    program = folder / "model_read.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "colpreamp_model.sv"),
                            str(ROOT / "model" / "model_read_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    output = folder / "model_read.txt"
    run = subprocess.run(["vvp", "-n", str(program), f"+colpreamp_params={parameters_file}", f"+vdd={vdd}",
                          f"+vref={vref}", f"+out={output}"], capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"the model's read failed: {(run.stdout + run.stderr).strip()}")
    return read_step(output)


def read_step(path):
    return measure.step_response(measure.read_table(path), "v(vout)", 2e-6, 100e-9, 200e-9, 1e-3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner, vdd, vref = environment("SIGNOFF_CORNER"), environment("SIGNOFF_VDD"), environment("SIGNOFF_VREF")

    # block runs
    blocks, sweep = run_spice("model_blocks.sp", folder, header, netlist,
                              ["offset_v", "diode_v", "ibias_a", "cin_f", "cf_f", "cp_f", "dc_gain", "gbw_hz",
                               "vin_total_f", "diode_s", "vbp_f", "ron_ohm"], lines="sweep")
    blocks["cvin_f"] = blocks.pop("vin_total_f") - blocks["cin_f"]
    curve = gain_curve(sweep)
    blocks["out_low_v"], blocks["out_high_v"] = output_range(curve, float(vref) + blocks["offset_v"])
    curve = [(level, gain) for level, gain in curve if blocks["out_low_v"] - 0.1 <= level <= blocks["out_high_v"] + 0.1]
    slew = run_spice("model_slew.sp", folder, header, netlist, ["slew_v_per_s", "clamp_tau_s"])

    # The fit's shape is kept and scaled so that it gives back the .noise integral over the band.
    noise = run_spice("model_noise.sp", folder, header, netlist, ["noise_uvrms"])
    spectrum = measure.read_table(folder / "input_noise.txt")
    white, flicker = fit_noise(measure.column(spectrum, "frequency"), measure.column(spectrum, "density"))
    fitted = band_rms(white, flicker) * 1e6
    scale = (noise["noise_uvrms"] / fitted) ** 2
    white, flicker = white * scale, flicker * scale

    parameters = dict(blocks, **slew, white_v2_hz=white, flicker_v2=flicker, noise_uvrms=noise["noise_uvrms"])
    parameters_file = folder / "parameters.txt"
    write_parameters(parameters_file, parameters, curve, corner)

    # the same read on the model and on the transistors
    model_step, model_settle = model_read(folder, parameters_file, vdd, vref)
    run_spice("read.sp", folder, header, netlist, [])
    step, settle = read_step(folder / "read.txt")

    beta = parameters["cf_f"] / (parameters["cin_f"] + parameters["cf_f"] + parameters["cp_f"])
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"model_settle_us = {model_settle * 1e6:.6g}")
    print(f"settle_error_pct = {abs(model_settle - settle) / settle * 100:.6g}")
    print(f"step_v = {step:.6g}")
    print(f"model_step_v = {model_step:.6g}")
    print(f"gbw_mhz = {parameters['gbw_hz'] / 1e6:.6g}")
    print(f"loop_gain_db = {20 * math.log10(parameters['dc_gain'] * beta):.6g}")
    print(f"feedback_factor = {beta:.6g}")
    print(f"summing_node_pf = {parameters['cp_f'] * 1e12:.6g}")
    print(f"slew_v_per_us = {parameters['slew_v_per_s'] / 1e6:.6g}")
    print(f"white_nv = {math.sqrt(white) * 1e9:.6g}")
    print(f"fitted_noise_uvrms = {fitted:.6g}")
    print(f"out_low_v = {parameters['out_low_v']:.6g}")
    print(f"out_high_v = {parameters['out_high_v']:.6g}")
    print(f"wake_tau_us = {parameters['vbp_f'] / parameters['diode_s'] * 1e6:.6g}")
    print(f"offset_mv = {parameters['offset_v'] * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"Error: {error}")
