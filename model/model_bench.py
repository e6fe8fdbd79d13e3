#!/usr/bin/env python3
"""Model bench: block runs of every gain mode at one corner give the channel model its parameters, then the
model's read is compared with the transistors' read in the mode of the run (gain 8 unless SIGNOFF_GMODE is set)."""

import argparse
import math
import os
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
OPEN_LOOP_BAND = (1e5, 1e7)
OPEN_LOOP_TOLERANCE = 0.05
NOISE_TOLERANCE = 0.1
MODES = (8, 4, 2)

# parameters of the model, in the order of its parameter file
PARAMETERS = (
    "cin_f", "cf_f", "cf_g4_f", "cf_g2_f", "cp_f", "cp_g4_f", "cp_g2_f", "cvin_f", "gbw_hz", "mirror_share",
    "mirror_tau_s", "slew_v_per_s", "offset_v", "ron_ohm", "ron_fast_ohm", "clamp_tau_s", "out_low_v",
    "out_high_v", "vbp_f", "diode_s", "diode_v", "ibias_a", "white_v2_hz", "flicker_v2", "amp_white_v2_hz",
    "amp_flicker_v2", "noise_uvrms", "noise_gain4_uvrms", "noise_gain2_uvrms",
)
NOISE_NAMES = {8: "noise_uvrms", 4: "noise_gain4_uvrms", 2: "noise_gain2_uvrms"}


BenchError = measure.MeasureError


def prepare_deck(source, header, netlist, parameters=None):
    """The deck with the sign-off's header and netlist in place of its own copies of the blocks.

    The channel's subcircuit is copied in without its includes, and other includes get absolute paths. A block
    that is not in the netlist would be simulated from its schematic, so it stops the bench. Each of parameters
    replaces the value of the deck's own '.param NAME=VALUE' line, which must be there exactly once.
    """
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise BenchError(f"{source} is empty")
    parameters = dict(parameters or {})
    found = {name: 0 for name in parameters}
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        setting = re.match(r"\s*\.param\s+(\w+)\s*=\s*\S+\s*$", line, re.I)
        if setting and setting.group(1) in parameters:
            found[setting.group(1)] += 1
            deck.append(f".param {setting.group(1)}={parameters[setting.group(1)]}")
            continue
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
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise BenchError(f"{source} sets {', '.join(wrong)} in {' or '.join(str(found[name]) for name in wrong)} "
                         f"'.param' lines, not one")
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


def selects(gmode):
    """g4 and g2 of a gain mode, as the benches drive them."""
    if gmode not in MODES:
        raise BenchError(f"gain mode {gmode:g} is not one of {', '.join(map(str, MODES))}")
    return int(gmode < 6), int(gmode < 3)


def run_spice(deck_name, folder, header, netlist, names, lines=None, gmode=None):
    """Runs a deck of the bench and returns the figures it printed, and with lines also the log's lines
    that begin with that word. With gmode the deck runs in that gain mode, under its own name."""
    if gmode is None:
        deck = folder / deck_name
        deck.write_text(prepare_deck(deck_path(deck_name), header, netlist))
    else:
        deck = folder / f"{Path(deck_name).stem}_gain{gmode}.sp"
        deck.write_text(prepare_deck(deck_path(deck_name), header, netlist, {"gmode": gmode}))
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


def open_loop_error(points, dc_gain, tau):
    """Least-squares op-amp of a mirror time constant tau for fit_open_loop: (rms relative error, w_u, share)."""
    omega = 2 * math.pi * abs(points[len(points) // 2][1]) * points[len(points) // 2][0]
    for _ in range(4):
        rows = []
        for frequency, gain in points:
            s = 2j * math.pi * frequency
            target = gain * (s + omega / dc_gain)
            rows.append((target, 1 / (1 + s * tau), 1 / abs(target) ** 2))
        m11 = sum(weight for _, _, weight in rows)
        m12 = sum(weight * mirror.real for _, mirror, weight in rows)
        m22 = sum(weight * abs(mirror) ** 2 for _, mirror, weight in rows)
        r1 = sum(weight * target.real for target, _, weight in rows)
        r2 = sum(weight * (target * mirror.conjugate()).real for target, mirror, weight in rows)
        direct, through = solve([[m11, m12], [m12, m22]], [r1, r2])
        omega = direct + through
    error = math.sqrt(sum(abs((direct + through * mirror) / target - 1) ** 2 for target, mirror, _ in rows)
                      / len(rows))
    return error, omega, through / omega


def fit_open_loop(frequencies, real, imag, dc_gain, low=OPEN_LOOP_BAND[0], high=OPEN_LOOP_BAND[1]):
    """Unity-gain frequency, mirror share and mirror time constant of A(s) = w_u / (s + w_u / A0) ((1 - k) + k /
    (1 + s tau)), fitted to the op-amp's open-loop gain v(amp) / v(inn) over [low, high].

    The pair's current that passes the mirror (share k) lags by the mirror's pole, which gives A(s) a pole and a
    zero above the loop's crossover. Each point is weighted by its own gain.
    """
    points = [(frequency, -complex(re, im)) for frequency, re, im in zip(frequencies, real, imag)
              if low <= frequency <= high]
    if len(points) < 6:
        raise BenchError(f"the open-loop gain has {len(points)} points between {low:g} and {high:g} Hz")
    if dc_gain <= 1:
        raise BenchError(f"the op-amp's DC gain is {dc_gain:g}")
    # log grid of the mirror's pole from a decade below the band to a decade above, refined twice
    poles = [low / 10 * (100 * high / low) ** (index / 120) for index in range(121)]
    for _ in range(3):
        best = min(poles, key=lambda pole: open_loop_error(points, dc_gain, 1 / (2 * math.pi * pole))[0])
        step = (poles[1] / poles[0]) ** 0.1
        if best in (poles[0], poles[-1]) and len(poles) == 121:
            raise BenchError(f"the open-loop gain shows no mirror pole between {poles[0]:g} and {poles[-1]:g} Hz")
        poles = [best * step ** index for index in range(-10, 11)]
    tau = 1 / (2 * math.pi * best)
    error, omega, share = open_loop_error(points, dc_gain, tau)
    if not 0 < share < 1 or omega <= 0:
        raise BenchError(f"the open-loop fit is not physical (unity gain {omega / 2 / math.pi:.3g} Hz, mirror share "
                         f"{share:.3g})")
    if error > OPEN_LOOP_TOLERANCE:
        raise BenchError(f"the op-amp's open-loop gain departs from the fit by {error * 100:.2g} % rms between "
                         f"{low:g} and {high:g} Hz")
    return omega / (2 * math.pi), share, tau


def solve(matrix, vector):
    """Solution of a small linear system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12 * max(abs(value) for row in rows for value in row[:size]):
            raise BenchError("a fit is singular: its data do not separate its terms")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            rows[row] = [value - share * top for value, top in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


def fit_noise(spectra, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """White densities and flicker coefficients of the noise at the pixel, fitted to the input-referred spectra
    of several gain modes over [low, high].

    spectra holds (frequencies, densities in V^2/Hz, referred) of each mode, where referred = (Cin + Cf + Cp) / Cin
    carries the op-amp's input to the pixel. Each spectrum is taken as W + K/f + referred^2 (Wa + Ka/f): a part
    that is the same in every mode and the op-amp's part at its input. Each point is weighted by its own density,
    so the fit holds in relative terms across both ends of the band. A flicker term that would come out negative
    is held at zero. Returns (W, K, Wa, Ka).
    """
    rows = []
    for frequencies, density, referred in spectra:
        band = [(frequency, value) for frequency, value in zip(frequencies, density) if low <= frequency <= high]
        if len(band) < 4:
            raise BenchError(f"a spectrum has {len(band)} points between {low:g} and {high:g} Hz")
        if any(value <= 0 for frequency, value in band):
            raise BenchError("the noise density is not positive over the band")
        gain = referred ** 2
        rows += [(1 / value, 1 / (frequency * value), gain / value, gain / (frequency * value))
                 for frequency, value in band]
    if len({round(referred, 9) for _, _, referred in spectra}) < 2:
        raise BenchError("the noise fit needs spectra of at least two modes with different noise gains")

    best = None
    for free in ((0, 1, 2, 3), (0, 2, 3), (0, 1, 2), (0, 2)):
        normal = [[sum(row[i] * row[j] for row in rows) for j in free] for i in free]
        right = [sum(row[i] for row in rows) for i in free]
        terms = [0.0] * 4
        for index, value in zip(free, solve(normal, right)):
            terms[index] = value
        if min(terms) < 0:
            continue
        residue = sum((sum(row[k] * terms[k] for k in range(4)) - 1) ** 2 for row in rows)
        if best is None or residue < best[0]:
            best = residue, terms
    if best is None or best[1][0] <= 0 or best[1][2] <= 0:
        raise BenchError("the noise fit is not physical: no positive white density at the pixel and at the op-amp")
    return tuple(best[1])


def band_rms(white, flicker, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def mode_noise_rms(terms, referred, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Band rms at the pixel of the fitted noise in a mode whose op-amp reaches the pixel by referred."""
    white, flicker, amp_white, amp_flicker = terms
    return band_rms(white + referred ** 2 * amp_white, flicker + referred ** 2 * amp_flicker, low, high)


def mode_capacitances(parameters, gmode):
    """Cf and Cp of a gain mode: g4 adds its unit, g2 its two, each with its share of the summing node."""
    g4, g2 = selects(gmode)
    cf = parameters["cf_f"] + g4 * parameters["cf_g4_f"] + g2 * parameters["cf_g2_f"]
    cp = parameters["cp_f"] + g4 * parameters["cp_g4_f"] + g2 * parameters["cp_g2_f"]
    return cf, cp


def referred_gain(parameters, gmode):
    """(Cin + Cf + Cp) / Cin of a mode, by which the op-amp's input noise reaches the pixel."""
    cf, cp = mode_capacitances(parameters, gmode)
    return (parameters["cin_f"] + cf + cp) / parameters["cin_f"]


def feedback_network(blocks):
    """Cf, Cp and reset switch parameters from the block runs of each mode, by mode.

    The units and the second reset switch that g4 and g2 add are the differences between modes. Gains 4 and 2
    close the same reset switches, so their Ron must agree.
    """
    first, middle, last = (blocks[gmode] for gmode in MODES)
    parameters = {
        "cf_f": first["cf_f"], "cf_g4_f": middle["cf_f"] - first["cf_f"], "cf_g2_f": last["cf_f"] - middle["cf_f"],
        "cp_f": first["cp_f"], "cp_g4_f": middle["cp_f"] - first["cp_f"], "cp_g2_f": last["cp_f"] - middle["cp_f"],
        "ron_ohm": first["ron_ohm"],
    }
    for name, what in (("cf_g4_f", "the g4 unit"), ("cf_g2_f", "the g2 units")):
        if parameters[name] <= 0:
            raise BenchError(f"{what} add {parameters[name] * 1e15:.3g} fF to Cf")
    if middle["ron_ohm"] >= first["ron_ohm"]:
        raise BenchError(f"the reset switches of gain 4 ({middle['ron_ohm']:.4g} Ohm) conduct no better than gain "
                         f"8's alone ({first['ron_ohm']:.4g} Ohm)")
    if abs(last["ron_ohm"] / middle["ron_ohm"] - 1) > 0.02:
        raise BenchError(f"the reset switches read {middle['ron_ohm']:.4g} Ohm at gain 4 and {last['ron_ohm']:.4g} "
                         f"Ohm at gain 2")
    parameters["ron_fast_ohm"] = 1 / (1 / middle["ron_ohm"] - 1 / first["ron_ohm"])
    return parameters


def write_parameters(path, parameters, curve, corner):
    lines = [f"# Channel model parameters at {corner}, written by model/model_bench.py from block runs of gains 8, 4 "
             f"and 2"]
    lines += [f"{name} {parameters[name]:.6e}" for name in PARAMETERS]
    lines += ["# open-loop DC gain against the output level"]
    lines += [f"output_gain {level:.6e} {gain:.6e}" for level, gain in curve]
    Path(path).write_text("\n".join(lines) + "\n")


def model_read(folder, parameters_file, vdd, vref, gmode):
    program = folder / "model_read.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "colpreamp_model.sv"),
                            str(ROOT / "model" / "model_read_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    output = folder / "model_read.txt"
    g4, g2 = selects(gmode)
    run = subprocess.run(["vvp", "-n", str(program), f"+colpreamp_params={parameters_file}", f"+vdd={vdd}",
                          f"+vref={vref}", f"+fall={0.8 / gmode:.6g}", f"+g4={g4}", f"+g2={g2}", f"+out={output}"],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"the model's read failed: {(run.stdout + run.stderr).strip()}")
    return read_step(output)


def read_step(path):
    return measure.step_response(measure.read_table(path), "v(vout)", 2e-6, 100e-9, 200e-9, 1e-3)


def gain_mode():
    """The mode of the run, from SIGNOFF_GMODE (a row's at = {gmode = ...}), gain 8 without it."""
    text = os.environ.get("SIGNOFF_GMODE", "8")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_GMODE is not a number ({text!r})")
    if value != round(value):
        raise BenchError(f"SIGNOFF_GMODE is not a gain mode ({text!r})")
    selects(round(value))
    return round(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner, vdd, vref = environment("SIGNOFF_CORNER"), environment("SIGNOFF_VDD"), environment("SIGNOFF_VREF")
    gmode = gain_mode()

    # block runs in every mode; the op-amp's own figures, its slew and the clamp are taken at gain 8
    blocks, sweeps = {}, {}
    for mode in MODES:
        blocks[mode], sweeps[mode] = run_spice(
            "model_blocks.sp", folder, header, netlist,
            ["offset_v", "diode_v", "ibias_a", "cin_f", "cf_f", "cp_f", "dc_gain", "vin_total_f", "diode_s", "vbp_f",
             "ron_ohm"], lines="sweep", gmode=mode)
        (folder / "open_loop.txt").replace(folder / f"open_loop_gain{mode}.txt")
    parameters = {name: blocks[8][name] for name in ("offset_v", "diode_v", "ibias_a", "cin_f", "dc_gain", "diode_s",
                                                    "vbp_f")}
    open_loop = measure.read_table(folder / "open_loop_gain8.txt")
    parameters["gbw_hz"], parameters["mirror_share"], parameters["mirror_tau_s"] = fit_open_loop(
        measure.column(open_loop, "frequency"), measure.column(open_loop, "open_re"),
        measure.column(open_loop, "open_im"), parameters["dc_gain"])
    parameters["cvin_f"] = blocks[8]["vin_total_f"] - blocks[8]["cin_f"]
    parameters.update(feedback_network(blocks))
    curve = gain_curve(sweeps[8])
    parameters["out_low_v"], parameters["out_high_v"] = output_range(curve, float(vref) + parameters["offset_v"])
    curve = [(level, gain) for level, gain in curve
             if parameters["out_low_v"] - 0.1 <= level <= parameters["out_high_v"] + 0.1]
    parameters.update(run_spice("model_slew.sp", folder, header, netlist, ["slew_v_per_s", "clamp_tau_s"], gmode=8))

    # .noise in every mode, fitted together and scaled so that the fit gives back the .noise integrals over the
    # band, on average over the modes
    spectra, integrals = [], {}
    for mode in MODES:
        noise = run_spice("model_noise.sp", folder, header, netlist, ["noise_uvrms"], gmode=mode)
        integrals[mode] = noise["noise_uvrms"]
        spectrum_file = folder / f"input_noise_gain{mode}.txt"
        (folder / "input_noise.txt").replace(spectrum_file)
        spectrum = measure.read_table(spectrum_file)
        spectra.append((measure.column(spectrum, "frequency"), measure.column(spectrum, "density"),
                        referred_gain(parameters, mode)))
    terms = fit_noise(spectra)
    fitted = {mode: mode_noise_rms(terms, referred) * 1e6 for mode, (_, _, referred) in zip(MODES, spectra)}
    scale = math.exp(sum(math.log((integrals[mode] / fitted[mode]) ** 2) for mode in MODES) / len(MODES))
    terms = [term * scale for term in terms]
    for mode, (_, _, referred) in zip(MODES, spectra):
        rms = mode_noise_rms(terms, referred) * 1e6
        if abs(rms / integrals[mode] - 1) > NOISE_TOLERANCE:
            raise BenchError(f"the noise fit gives {rms:.4g} uVrms at gain {mode} against {integrals[mode]:.4g} "
                             f"from .noise")
    parameters.update(zip(("white_v2_hz", "flicker_v2", "amp_white_v2_hz", "amp_flicker_v2"), terms))
    parameters.update({NOISE_NAMES[mode]: integrals[mode] for mode in MODES})

    parameters_file = folder / "parameters.txt"
    write_parameters(parameters_file, parameters, curve, corner)

    # the same read on the model and on the transistors, in the mode of the run
    model_step, model_settle = model_read(folder, parameters_file, vdd, vref, gmode)
    run_spice("read.sp", folder, header, netlist, [], gmode=gmode)
    step, settle = read_step(folder / "read.txt")

    cf, cp = mode_capacitances(parameters, gmode)
    beta = cf / (parameters["cin_f"] + cf + cp)
    referred = referred_gain(parameters, gmode)
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"model_settle_us = {model_settle * 1e6:.6g}")
    print(f"settle_error_pct = {abs(model_settle - settle) / settle * 100:.6g}")
    print(f"step_v = {step:.6g}")
    print(f"model_step_v = {model_step:.6g}")
    print(f"gbw_mhz = {parameters['gbw_hz'] / 1e6:.6g}")
    print(f"mirror_pole_mhz = {1 / (2 * math.pi * parameters['mirror_tau_s']) / 1e6:.6g}")
    print(f"mirror_share = {parameters['mirror_share']:.6g}")
    print(f"loop_gain_db = {20 * math.log10(parameters['dc_gain'] * beta):.6g}")
    print(f"feedback_factor = {beta:.6g}")
    print(f"feedback_pf = {cf * 1e12:.6g}")
    print(f"summing_node_pf = {cp * 1e12:.6g}")
    print(f"reset_kohm = {1e-3 / (1 / parameters['ron_ohm'] + (gmode < 6) / parameters['ron_fast_ohm']):.6g}")
    print(f"slew_v_per_us = {parameters['slew_v_per_s'] / 1e6:.6g}")
    print(f"white_nv = {math.sqrt(terms[0] + referred ** 2 * terms[2]) * 1e9:.6g}")
    print(f"noise_uvrms = {integrals[gmode]:.6g}")
    print(f"fitted_noise_uvrms = {mode_noise_rms(terms, referred) * 1e6:.6g}")
    print(f"out_low_v = {parameters['out_low_v']:.6g}")
    print(f"out_high_v = {parameters['out_high_v']:.6g}")
    print(f"wake_tau_us = {parameters['vbp_f'] / parameters['diode_s'] * 1e6:.6g}")
    print(f"offset_mv = {parameters['offset_v'] * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"Error: {error}")
