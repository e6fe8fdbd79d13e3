#!/usr/bin/env python3
"""Plots of the input pair sizing and polarity sweeps and of the Miller capacitor sweep."""

import argparse
import csv
import io
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

SIZING_COLUMNS = ("corner", "w_um", "l_um", "nf", "vsg_v", "vsd_tail_v", "gm_ms", "cp_pf", "noise_gain",
                  "amp_uv", "pair_uv", "mirror_uv", "source_uv", "total_uv")
SPECTRUM_COLUMNS = ("polarity", "frequency_hz", "density_nv", "flicker_nv", "white_nv")
SUMMARY_COLUMNS = ("polarity", "w_um", "l_um", "nf", "id_ua", "vin_v", "noise_uv", "corner_khz")
MILLER_COLUMNS = ("cc_pf", "side_um", "noise_wide_uvrms", "noise_uvrms", "settle_us", "pm_deg", "pm_reset_deg",
                  "vref_charge_pc")
TEXT_COLUMNS = ("corner", "polarity")

MIN_TAIL_V = 0.2
MAX_CP_PF = 2.0
# The pair in circuits/preamp_opamp.spice. It sits on the sweep's flat floor, narrower than the minimum, because
# the bias noise on the tail reaches the summing node through the pair's gate capacitance, which this sweep leaves out.
DESIGN = (600.0, 0.25)
FIGURE_SIZE = (6.4, 4.2)
MILLER_FIGURE_SIZE = (7.2, 5.4)
# The drawn Miller capacitance of the stacked pair, and the rows that the sweep is read against
MILLER_DESIGN_PF = 7.73
NOISE_ROW_UV = 40.0
SETTLE_ROW_US = 1.5
MARGIN_ROW_DEG = 60.0
MARGIN_RESET_ROW_DEG = 45.0
CHARGE_ROW_PC = 5.0
DPI = 100


class TableError(Exception):
    pass


def read_table(path, columns):
    """Read a sweep CSV into dicts, with every listed column other than a name as a float."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None:
                raise TableError(f"{path}: empty file")
            header = [name.strip() for name in header]
            missing = [name for name in columns if name not in header]
            if missing:
                raise TableError(f"{path}: missing columns {', '.join(missing)}")
            rows = []
            for number, fields in enumerate(reader, start=2):
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
                row = dict(zip(header, (field.strip() for field in fields)))
                for name in columns:
                    if name in TEXT_COLUMNS:
                        continue
                    try:
                        value = float(row[name])
                    except ValueError:
                        raise TableError(f"{path}:{number}: {name} is not a number ({row[name]!r})") from None
                    if not math.isfinite(value):
                        raise TableError(f"{path}:{number}: {name} is not finite")
                    row[name] = value
                rows.append(row)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not rows:
        raise TableError(f"{path}: no data rows")
    return rows


def choose_pair(rows, min_tail=MIN_TAIL_V, max_cp=MAX_CP_PF):
    """Return the pair size with the lowest worst-corner noise that keeps the slow tail and Cp in limits."""
    sizes = {}
    for row in rows:
        sizes.setdefault((row["w_um"], row["l_um"]), {})[row["corner"]] = row
    best = None
    for size, corners in sizes.items():
        if "tt" not in corners or "slow" not in corners:
            continue
        if corners["slow"]["vsd_tail_v"] < min_tail:
            continue
        if max(row["cp_pf"] for row in corners.values()) > max_cp:
            continue
        worst = max(row["total_uv"] for row in corners.values())
        if best is None or worst < best[0]:
            best = (worst, size, corners)
    if best is None:
        raise TableError("no pair size meets the tail and Cp limits at both corners")
    return best[2]


def save_small(figure, output):
    """Save as a PNG with a 64-colour palette, which keeps a line plot around 20 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(output, optimize=True)


def plot_sizing(output, paths):
    rows = [row for path in paths for row in read_table(path, SIZING_COLUMNS)]
    chosen = choose_pair(rows)
    lengths = sorted({row["l_um"] for row in rows})
    colors = plt.cm.viridis([index / max(1, len(lengths) - 1) * 0.9 for index in range(len(lengths))])

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for length, color in zip(lengths, colors):
        for corner, style in (("tt", "-"), ("slow", "--")):
            points = sorted((row["cp_pf"], row["total_uv"], row["vsd_tail_v"]) for row in rows
                            if row["l_um"] == length and row["corner"] == corner)
            if not points:
                continue
            label = f"L = {length:g} um" if corner == "tt" else None
            axes.plot([p[0] for p in points], [p[1] for p in points], style, color=color, lw=1.2, label=label)
            if corner == "slow":
                short = [p for p in points if p[2] < MIN_TAIL_V]
                axes.plot([p[0] for p in short], [p[1] for p in short], "x", color=color, ms=4)

    for row in chosen.values():
        axes.plot(row["cp_pf"], row["total_uv"], "*", color="crimson", ms=12, zorder=5)
    tt = chosen["tt"]
    axes.annotate(f"sweep minimum: W {tt['w_um']:g} um, L {tt['l_um']:g} um, nf {tt['nf']:g}\n"
                  f"{chosen['tt']['total_uv']:.1f} uV tt, {chosen['slow']['total_uv']:.1f} uV slow",
                  (tt["cp_pf"], tt["total_uv"]), xytext=(25, 35), textcoords="offset points",
                  fontsize=7.5, arrowprops={"arrowstyle": "-", "color": "crimson", "lw": 0.8})
    design = [row for row in rows if (row["w_um"], row["l_um"]) == DESIGN]
    for row in design:
        axes.plot(row["cp_pf"], row["total_uv"], "D", color="black", ms=6, mfc="none", zorder=6)
    for row in design[:1]:
        axes.annotate(f"design: W {row['w_um']:g} um, L {row['l_um']:g} um", (row["cp_pf"], row["total_uv"]),
                      xytext=(60, -12), textcoords="offset points", fontsize=7.5, ha="left",
                      arrowprops={"arrowstyle": "-", "color": "black", "lw": 0.8})
    axes.axvline(MAX_CP_PF, color="grey", lw=0.8, ls=":")

    totals = [row["total_uv"] for row in rows if row["cp_pf"] <= 4.5]
    low = min(totals)
    axes.set_xlim(0, 4.5)
    axes.set_ylim(math.floor(low) - 1, low + 14)
    axes.set_xlabel("Cp at the summing node (pF)")
    axes.set_ylabel("input-referred noise, 1 kHz to 1 MHz (uVrms)")
    axes.set_title("Input pair sizing at 75 uA a side (solid tt, dashed slow)", fontsize=9.5)
    axes.grid(True, which="both", lw=0.3, alpha=0.6)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.text(0.01, 0.01, "make sizing: sweeps/sizing.sp, ngspice .noise and .op, x = slow tail below 0.2 V",
                fontsize=6.5, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_small(figure, output)

    for corner in ("tt", "slow"):
        row = chosen[corner]
        gain = row["noise_gain"]
        print(f"{corner}: W {row['w_um']:g} um, L {row['l_um']:g} um, nf {row['nf']:g}, "
              f"Cp {row['cp_pf']:.3f} pF, gm {row['gm_ms']:.3f} mS, Vsg {row['vsg_v']:.3f} V, "
              f"tail {row['vsd_tail_v']:.3f} V, total {row['total_uv']:.2f} uV "
              f"(source {row['source_uv']:.2f}, pair {row['pair_uv'] * gain:.2f}, "
              f"mirror {row['mirror_uv'] * gain:.2f} uV at the channel input)")
    return chosen


def plot_polarity(output, spectrum_path, summary_path):
    spectra = read_table(spectrum_path, SPECTRUM_COLUMNS)
    summary = {row["polarity"]: row for row in read_table(summary_path, SUMMARY_COLUMNS)}

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for polarity, color in (("pfet", "tab:blue"), ("nfet", "tab:red")):
        points = sorted((row["frequency_hz"], row["density_nv"], row["flicker_nv"], row["white_nv"])
                        for row in spectra if row["polarity"] == polarity)
        if not points:
            raise TableError(f"{spectrum_path}: no {polarity} rows")
        if polarity not in summary:
            raise TableError(f"{summary_path}: no {polarity} row")
        figures = summary[polarity]
        frequency = [p[0] for p in points]
        axes.loglog(frequency, [p[1] for p in points], color=color, lw=1.5,
                    label=f"{polarity}_01v8 at {figures['vin_v']:g} V: {figures['noise_uv']:.2f} uVrms, "
                          f"corner {figures['corner_khz']:.0f} kHz")
        axes.loglog(frequency, [p[2] for p in points], ":", color=color, lw=0.9)
        axes.loglog(frequency, [p[3] for p in points], "--", color=color, lw=0.9)
        corner_hz = figures["corner_khz"] * 1e3
        if frequency[0] <= corner_hz <= frequency[-1]:
            white = min(points, key=lambda p: abs(math.log(p[0] / corner_hz)))[3]
            axes.plot(corner_hz, white * math.sqrt(2), "o", color=color, ms=5)

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gate-referred noise of the pair (nV/rtHz)")
    size = summary["pfet"]
    axes.set_title(f"Pair polarity at W {size['w_um']:g} um, L {size['l_um']:g} um, nf {size['nf']:g}, "
                   f"{size['id_ua']:.0f} uA a device, tt", fontsize=9.5)
    axes.grid(True, which="both", lw=0.3, alpha=0.6)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, "make polarity: sweeps/polarity.sp, ngspice .noise, dotted flicker, dashed the rest",
                fontsize=6.5, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_small(figure, output)


def miller_points(path):
    """Rows of the Miller sweep's CSV in order of capacitance, each capacitance once."""
    rows = sorted(read_table(path, MILLER_COLUMNS), key=lambda row: row["cc_pf"])
    values = [row["cc_pf"] for row in rows]
    if len(set(values)) != len(values):
        raise TableError(f"{path}: a Miller capacitance appears twice")
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two points")
    return rows


def plot_miller(output, path):
    rows = miller_points(path)
    cc = [row["cc_pf"] for row in rows]

    figure, axes = plt.subplots(2, 2, figsize=MILLER_FIGURE_SIZE, dpi=DPI, sharex=True)
    panels = (
        (axes[0][0], "input-referred noise (uVrms)", [
            ("noise_wide_uvrms", "1 kHz to 100 MHz", "-", "tab:blue"),
            ("noise_uvrms", "1 kHz to 1 MHz", "--", "tab:blue")], [(NOISE_ROW_UV, "40 uV")]),
        (axes[0][1], "read settling to 0.1 % (us)", [
            ("settle_us", None, "-", "tab:green")], [(SETTLE_ROW_US, "1.5 us")]),
        (axes[1][0], "phase margin (deg)", [
            ("pm_deg", "amplify", "-", "tab:purple"),
            ("pm_reset_deg", "reset", "--", "tab:purple")], [(MARGIN_ROW_DEG, "60 deg, amplify"),
                                                            (MARGIN_RESET_ROW_DEG, "45 deg, reset")]),
        (axes[1][1], "vref charge at wake-up (pC)", [
            ("vref_charge_pc", None, "-", "tab:orange")], [(CHARGE_ROW_PC, "5 pC")]),
    )
    for panel, label, curves, limits in panels:
        for column, name, style, color in curves:
            panel.plot(cc, [row[column] for row in rows], style, marker="o", ms=3.5, color=color, lw=1.3,
                       label=name)
        for value, name in limits:
            panel.axhline(value, color="crimson", lw=0.9, ls=":")
            panel.annotate(name, (cc[-1], value), xytext=(-2, 2), textcoords="offset points", fontsize=7,
                           color="crimson", ha="right")
        panel.axvline(MILLER_DESIGN_PF, color="black", lw=0.8, ls="-.")
        low, high = panel.get_ylim()
        panel.set_ylim(min(low, min(value for value, _ in limits) * 0.95),
                       max(high, max(value for value, _ in limits) * 1.05))
        panel.set_ylabel(label, fontsize=8)
        panel.tick_params(labelsize=7.5)
        panel.grid(True, lw=0.3, alpha=0.6)
        if any(name for _, name, _, _ in curves):
            panel.legend(fontsize=7, loc="upper right" if panel is axes[0][0] else "center right")
    for panel in axes[1]:
        panel.set_xlabel("drawn Miller capacitance (pF)", fontsize=8)
    axes[0][1].text(MILLER_DESIGN_PF, 0.8, f"design {MILLER_DESIGN_PF:g} pF ", fontsize=7, ha="right",
                    transform=axes[0][1].get_xaxis_transform())

    figure.suptitle("Miller capacitor at the fast corner (ff, 1.98 V, 85 C, cap low), on the schematic",
                    fontsize=9.5)
    figure.text(0.01, 0.01, "make miller: sweeps/miller.toml, the read, noise, loop and wake benches through "
                "signoff sim, red dotted the rows", fontsize=6.5, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 0.97))
    save_small(figure, output)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("sizing", help="noise against Cp, one curve per L")
    sizing.add_argument("output")
    sizing.add_argument("tables", nargs="+")
    polarity = commands.add_parser("polarity", help="pfet and nfet pair noise densities")
    polarity.add_argument("output")
    polarity.add_argument("spectra")
    polarity.add_argument("summary")
    miller = commands.add_parser("miller", help="noise, settling, margins and vref charge against Cc")
    miller.add_argument("output")
    miller.add_argument("table")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sizing":
            plot_sizing(arguments.output, arguments.tables)
        elif arguments.command == "miller":
            plot_miller(arguments.output, arguments.table)
        else:
            plot_polarity(arguments.output, arguments.spectra, arguments.summary)
    except TableError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
