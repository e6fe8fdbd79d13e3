#!/usr/bin/env python3
"""Figures that the benches take from waveforms and spectra written by ngspice's wrdata, and the ngspice run
that the Python benches share."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


# An operating point that fails falls back on a transient one without an error, so its notes stop a bench too.
NGSPICE_FAILURES = re.compile(
    r"^\s*(error|fatal)|no such vector|simulation\(s\) aborted|transient op started|singular matrix", re.I)


def run_ngspice(folder, deck_name, timeout=3600):
    """Runs a deck in folder and returns its log. Any error or failed operating point stops the bench."""
    log = Path(folder) / (Path(deck_name).stem + ".log")
    if log.exists():
        log.unlink()
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck_name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice did not finish {deck_name} in {timeout} s")
    text = log.read_text() if log.exists() else ""
    problems = [line.strip() for line in text.splitlines() if NGSPICE_FAILURES.search(line)]
    if result.returncode != 0 or problems or not text:
        detail = (problems or [result.stderr.strip() or f"exit {result.returncode}, no log"])[0]
        raise MeasureError(f"ngspice failed on {deck_name}: {detail}")
    return text


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the bench runs under signoff")
    return value


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no table")
    names, rows = lines[0], lines[1:]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number}: {len(row)} values under {len(names)} names")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} does not rise")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}")
    return table[name]


def average(times, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    start, stop = window_bounds(times, start, stop)
    area = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        low, high = max(t0, start), min(t1, stop)
        if high > low:
            slope = (v1 - v0) / (t1 - t0)
            area += (high - low) * (v0 + slope * ((low + high) / 2 - t0))
    return area / (stop - start)


def settle_time(times, values, start, final, band):
    """Time after start at which the signal enters the band around final for good (0 if it never leaves)."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    outside = [index for index, (time, value) in enumerate(zip(times, values)) if time >= start and abs(value - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"the signal is still outside the band of {band:g} at the end of the run")
    (t0, v0), (t1, v1) = (times[last], values[last]), (times[last + 1], values[last + 1])
    edge = final + math.copysign(band, v0 - final)
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return max(crossing, start) - start


def step_response(table, node, edge, before, after, tolerance, end=None):
    """Step from the level just before the edge to the final level, taken over the time after that ends at end
    (the end of the run by default), and its settling time to tolerance of the step, up to end."""
    times, values = column(table, column_name(table, 0)), column(table, node)
    end = times[-1] if end is None else end
    if not edge < end <= times[-1]:
        raise MeasureError(f"the final level's window must end after the edge and within the run, not at {end:g} s")
    reset = average(times, values, edge - before, edge)
    final = average(times, values, end - after, end)
    step = final - reset
    if step == 0:
        raise MeasureError("the output did not move")
    kept = sum(1 for time in times if time <= end)
    return step, settle_time(times[:kept], values[:kept], edge, final, tolerance * abs(step))


def level_at(times, values, time):
    """Value at a time within the run, interpolated between the simulator's points."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return values[-1]


def pedestal(table, node, release, before, after):
    """Output level a time after the reset's release, less its average level in reset over the time before."""
    times, values = column(table, column_name(table, 0)), column(table, node)
    reset = average(times, values, release - before, release)
    return level_at(times, values, release + after) - reset


def window_bounds(times, start, stop):
    stop = times[-1] if stop is None else stop
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    return start, stop


def edges(times, values):
    """Times at which a logic signal crosses halfway between its lowest and highest values, interpolated."""
    low, high = min(values), max(values)
    if high - low <= 0:
        return []
    half = (low + high) / 2
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 - half) * (v1 - half) < 0 or (v1 == half and v0 != half):
            found.append(t0 + (t1 - t0) * (half - v0) / (v1 - v0))
    return found


def charge_event(times, current, start, stop=None):
    """Peak magnitude and charge of a current over [start, stop] (stop defaults to the end of the run).

    The charge is the integral of |i| over the window, so that current drawn from the reference and current
    pushed back into it both count. Each segment is taken as linear between the simulator's points and split where
    it changes sign. The wake bench's window runs from the release of pd, and the chain bench's from its
    assertion, to the end of the run.
    """
    start, stop = window_bounds(times, start, stop)
    peak, charge = 0.0, 0.0
    for (t0, i0), (t1, i1) in zip(zip(times, current), zip(times[1:], current[1:])):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (i1 - i0) / (t1 - t0)
        a, b = i0 + slope * (low - t0), i0 + slope * (high - t0)
        peak = max(peak, abs(a), abs(b))
        if a * b < 0:
            zero = low + (high - low) * a / (a - b)
            charge += (abs(a) * (zero - low) + abs(b) * (high - zero)) / 2
        else:
            charge += abs(a + b) * (high - low) / 2
    return peak, charge


def wake_time(table, node, release, after, tolerance):
    """Time from release until the node stays within tolerance of its final value."""
    times, values = column(table, column_name(table, 0)), column(table, node)
    final = average(times, values, times[-1] - after, times[-1])
    return final, settle_time(times, values, release, final, tolerance * abs(final))


def first_crossing(times, values, level, rising):
    """Time of the first crossing of level in the given direction, interpolated."""
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def sequence_clocks(table, period):
    """Clocks from the rise of en to the fall of clamp and to the rise of ready, at half the digital supply."""
    times = column(table, column_name(table, 0))
    half = column(table, "v(vddd)")[0] / 2
    enable = first_crossing(times, column(table, "v(en)"), half, True)
    clamp = first_crossing(times, column(table, "v(clamp)"), half, False)
    ready = first_crossing(times, column(table, "v(ready)"), half, True)
    return (clamp - enable) / period, (ready - enable) / period


def staircase_levels(table, node, source, start, hold, window=50e-9):
    """Resting output before the first step, and each step's fall of the source with the output it settled to,
    from averages over the window that ends each level."""
    times = column(table, column_name(table, 0))
    output, pixel = column(table, node), column(table, source)
    if not 0 < window < hold:
        raise MeasureError(f"each step must be held longer than the {window:g} s window, not {hold:g} s")
    rest_out = average(times, output, start - 2 * window, start)
    rest_in = average(times, pixel, start - 2 * window, start)
    # a step that ends within a picosecond of the run's end still counts, despite rounding
    count = math.floor((times[-1] - start + 1e-12) / hold)
    levels = []
    for step in range(1, count + 1):
        stop = min(start + step * hold, times[-1])
        levels.append((rest_in - average(times, pixel, stop - window, stop), average(times, output, stop - window, stop)))
    if len(levels) < 2:
        raise MeasureError(f"the run holds {len(levels)} whole steps after {start:g} s, not two or more")
    falls = [fall for fall, _ in levels]
    if falls[0] <= 0 or any(later <= earlier for earlier, later in zip(falls, falls[1:])):
        raise MeasureError("the input does not fall further at every step")
    return rest_out, levels


def input_range(rest, levels, reference, band):
    """Secant gain at the reference fall, interpolated between steps, and the fall at which the secant gain first
    leaves the band around it, interpolated between the last step inside and the first outside."""
    falls = [fall for fall, _ in levels]
    gains = [(level - rest) / fall for fall, level in levels]
    # 1 uV of slack, so that a reference on the first or last step passes despite rounding
    if not falls[0] - 1e-6 <= reference <= falls[-1] + 1e-6:
        raise MeasureError(f"the reference fall of {reference * 1e3:g} mV lies outside the staircase "
                           f"({falls[0] * 1e3:g} to {falls[-1] * 1e3:g} mV)")
    reference = min(max(reference, falls[0]), falls[-1])
    for (f0, g0), (f1, g1) in zip(zip(falls, gains), zip(falls[1:], gains[1:])):
        if f0 <= reference <= f1:
            small = g0 + (g1 - g0) * (reference - f0) / (f1 - f0)
            break
    if small < 1:
        raise MeasureError(f"the output moves by {small:.3g} times the fall at {reference * 1e3:g} mV, so it does not follow the input")
    errors = [gain / small - 1 for gain in gains]
    if abs(errors[0]) > band:
        raise MeasureError(f"the gain at the first step is {errors[0] * 100:+.3g} % off the reference already")
    for (f0, e0), (f1, e1) in zip(zip(falls, errors), zip(falls[1:], errors[1:])):
        if abs(e1) > band:
            edge = math.copysign(band, e1)
            return small, f0 + (f1 - f0) * (edge - e0) / (e1 - e0)
    raise MeasureError(f"the gain stays within {band * 100:g} % up to the last fall of {falls[-1] * 1e3:g} mV, so the staircase is too short")


def column_name(table, index):
    return list(table)[index]


def crossing_down(frequencies, ratio, level=1.0):
    """Lowest frequency at which ratio falls through level, interpolated on log scales."""
    if len(frequencies) != len(ratio) or len(ratio) < 2:
        raise MeasureError("a spectrum needs two or more points")
    if any(value <= 0 for value in ratio) or any(value <= 0 for value in frequencies):
        raise MeasureError("a spectrum's ratio and frequency must be positive")
    for (f0, r0), (f1, r1) in zip(zip(frequencies, ratio), zip(frequencies[1:], ratio[1:])):
        if r0 >= level > r1:
            share = math.log(r0 / level) / math.log(r0 / r1)
            return f0 * (f1 / f0) ** share
    raise MeasureError(f"the ratio never falls through {level:g} between {frequencies[0]:g} and {frequencies[-1]:g} Hz")


def flicker_corner(frequencies, density):
    """Lowest frequency at which a noise density (V^2/Hz) falls to twice its floor, the minimum over the band.

    Where flicker noise and a white floor add, that is where the flicker part equals the floor. The floor is taken
    as the minimum because the input-referred density rises again above the closed-loop bandwidth.
    """
    floor = min(density)
    if floor <= 0:
        raise MeasureError("the noise density is not positive over the band")
    return crossing_down(frequencies, [value / floor for value in density], 2.0)


def phase_margins(frequencies, real, imag):
    """Phase margin at each unity-gain crossing of the loop gain T (negative feedback, so T is near +A at low frequency)."""
    gains = [math.hypot(re, im) for re, im in zip(real, imag)]
    if gains[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    margins = []
    for index in range(len(gains) - 1):
        g0, g1 = gains[index], gains[index + 1]
        if (g0 - 1) * (g1 - 1) < 0 or g0 == 1:
            share = math.log(g0) / math.log(g0 / g1)
            phases = [math.degrees(math.atan2(imag[i], real[i])) for i in (index, index + 1)]
            if phases[1] - phases[0] > 180:
                phases[1] -= 360
            elif phases[0] - phases[1] > 180:
                phases[1] += 360
            phase = phases[0] + share * (phases[1] - phases[0])
            margins.append((frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share, 180 + phase))
    if not margins:
        raise MeasureError("the loop gain never crosses 1")
    return [(frequency, (margin + 180) % 360 - 180) for frequency, margin in margins]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    commands = parser.add_subparsers(dest="command", required=True)
    read = commands.add_parser("read", help="step_v and settle_us of a read")
    read.add_argument("file")
    read.add_argument("--node", default="v(vout)")
    read.add_argument("--edge", type=float, required=True)
    read.add_argument("--prefix", default="")
    read.add_argument("--end", type=float, help="end of the final level's window (default: the end of the run)")
    read.add_argument("--release", type=float, help="release of the reset, for pedestal_mv 1 us later")
    wake = commands.add_parser("wake", help="wake_us from the release of pd")
    wake.add_argument("file")
    wake.add_argument("--node", default="v(vout)")
    wake.add_argument("--release", type=float, required=True)
    wake.add_argument("--name", default="wake_us")
    reference = commands.add_parser("reference", help="vref_peak_ua and vref_charge_pc of one event on the reference")
    reference.add_argument("file")
    reference.add_argument("--current", default="i(vref)")
    reference.add_argument("--start", type=float, required=True)
    reference.add_argument("--stop", type=float, help="end of the window (default: the end of the run)")
    reference.add_argument("--event", required=True, help="logic signal that must switch inside the window")
    reference.add_argument("--prefix", default="")
    linear = commands.add_parser("range", help="range_mv, the largest fall of a staircase whose gain stays within 0.5 % of the small-fall gain")
    linear.add_argument("file")
    linear.add_argument("--node", default="v(vout)")
    linear.add_argument("--source", default="v(pixel)")
    linear.add_argument("--start", type=float, required=True, help="time of the first step")
    linear.add_argument("--hold", type=float, required=True, help="time each level is held")
    reference = linear.add_mutually_exclusive_group()
    reference.add_argument("--reference", type=float, default=20e-3, help="fall of the reference gain (default 20 mV)")
    reference.add_argument("--reference-step", type=int, help="take the reference gain at this step's fall instead, "
                           "1 for the first, so that it follows a staircase scaled to the gain")
    corner = commands.add_parser("corner", help="corner_khz, where the own noise density falls to twice its floor")
    corner.add_argument("file")
    sequence = commands.add_parser("sequence", help="clamp_clocks and reset_clocks of the sequencer, which must be 12 and 16")
    sequence.add_argument("file")
    sequence.add_argument("--period", type=float, default=100e-9)
    margin = commands.add_parser("margin", help="the worst phase margin of a Tian-probe loop gain")
    margin.add_argument("file")
    margin.add_argument("--name", default="pm_deg")
    args = parser.parse_args(argv)
    table = read_table(os.path.join(args.folder, args.file))

    if args.command == "read":
        step, settle = step_response(table, args.node, args.edge, 100e-9, 200e-9, 1e-3, args.end)
        if args.release is not None:
            # 1 ps of slack, so that a release exactly 1 us before the edge passes despite rounding
            if args.release + 1e-6 > args.edge + 1e-12:
                raise MeasureError(f"the pedestal is read 1 us after the release at {args.release:g} s, past the edge at {args.edge:g} s")
            level = pedestal(table, args.node, args.release, 100e-9, 1e-6)
        print(f"{args.prefix}step_v = {step:.6g}")
        print(f"{args.prefix}settle_us = {settle * 1e6:.6g}")
        if args.release is not None:
            print(f"{args.prefix}pedestal_mv = {level * 1e3:.6g}")
    elif args.command == "wake":
        final, settle = wake_time(table, args.node, args.release, 200e-9, 1e-3)
        print(f"final_v = {final:.6g}")
        print(f"{args.name} = {settle * 1e6:.6g}")
    elif args.command == "reference":
        times = column(table, column_name(table, 0))
        start, stop = window_bounds(times, args.start, args.stop)
        if not any(start <= time <= stop for time in edges(times, column(table, args.event))):
            raise MeasureError(f"{args.event} does not switch between {start:g} and {stop:g} s, so the window misses the event")
        peak, charge = charge_event(times, column(table, args.current), start, stop)
        print(f"{args.prefix}vref_peak_ua = {peak * 1e6:.6g}")
        print(f"{args.prefix}vref_charge_pc = {charge * 1e12:.6g}")
    elif args.command == "range":
        rest, levels = staircase_levels(table, args.node, args.source, args.start, args.hold)
        reference = args.reference
        if args.reference_step is not None:
            if not 1 <= args.reference_step <= len(levels):
                raise MeasureError(f"the staircase has {len(levels)} steps, so it has no step {args.reference_step}")
            reference = levels[args.reference_step - 1][0]
        small, fall = input_range(rest, levels, reference, 5e-3)
        print(f"rest_v = {rest:.6g}")
        print(f"gain_small = {small:.6g}")
        print(f"range_mv = {fall * 1e3:.6g}")
    elif args.command == "corner":
        frequencies = column(table, column_name(table, 0))
        print(f"corner_khz = {flicker_corner(frequencies, column(table, 'own2')) / 1e3:.6g}")
    elif args.command == "sequence":
        clamp, reset = sequence_clocks(table, args.period)
        print(f"clamp_clocks = {clamp:.4g}")
        print(f"reset_clocks = {reset:.4g}")
        for name, found, wanted in (("the clamp was released", clamp, 12), ("ready rose", reset, 16)):
            if abs(found - wanted) > 0.1:
                raise MeasureError(f"{name} {found:.3g} clocks after en, not {wanted}")
    elif args.command == "margin":
        frequencies = column(table, column_name(table, 0))
        found = phase_margins(frequencies, column(table, "loop_re"), column(table, "loop_im"))
        frequency, worst = min(found, key=lambda pair: pair[1])
        print(f"{args.name.replace('_deg', '_crossover_mhz')} = {frequency / 1e6:.6g}")
        print(f"{args.name} = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"Error: {error}")
