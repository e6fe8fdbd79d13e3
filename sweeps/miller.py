#!/usr/bin/env python3
"""Schematic copies of the channel with another Miller capacitor, and the table of their bench figures."""

import argparse
import csv
import math
import os
import re
import shutil
import sys
from pathlib import Path

# cap_mim_m3_1 at the typical corner, per um2 and per um of edge
AREA_FF_UM2 = 2.00
PERIMETER_FF_UM = 0.19
GRID_UM = 0.005
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
OPAMP = "preamp_opamp.spice"
INSTANCE_PREFIX = "xcomp"

BENCHES = ("read", "noise", "loop", "wake")
CORNER = "fast"

# CSV column and bench figure
FIGURES = (
    ("noise_wide_uvrms", "noise.noise_wide_uvrms"),
    ("noise_uvrms", "noise.noise_uvrms"),
    ("settle_us", "read.settle_us"),
    ("pm_deg", "loop.pm_deg"),
    ("pm_reset_deg", "loop.pm_reset_deg"),
    ("vref_charge_pc", "wake.vref_charge_pc"),
)
COLUMNS = ("cc_pf", "side_um") + tuple(column for column, _ in FIGURES)
UNITS = ("pF", "um", "uV", "uV", "us", "deg", "deg", "pC")


class MillerError(Exception):
    pass


def mim_pf(side_um):
    """Drawn capacitance of a square cap_mim_m3_1 at the typical density."""
    return (AREA_FF_UM2 * side_um ** 2 + PERIMETER_FF_UM * 4 * side_um) / 1e3


def mim_side(cc_pf):
    """Side of the square cap_mim_m3_1 that draws cc_pf at the typical density, on the kit's 5 nm grid."""
    if not cc_pf > 0:
        raise MillerError(f"Miller capacitance must be positive, not {cc_pf}")
    linear = 4 * PERIMETER_FF_UM
    exact = (-linear + math.sqrt(linear ** 2 + 4 * AREA_FF_UM2 * cc_pf * 1e3)) / (2 * AREA_FF_UM2)
    return round(round(exact / GRID_UM) * GRID_UM, 3)


def point_name(cc_pf):
    """Folder name of a sweep point, such as c7p8 for 7.8 pF."""
    return "c" + f"{cc_pf:g}".replace(".", "p")


def format_side(side_um):
    return f"{side_um:.3f}".rstrip("0").rstrip(".")


def statements(lines):
    """Group a netlist's lines into statements, each a list of line indices with its continuation lines."""
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def statement_words(lines, group):
    return " ".join(lines[index].lstrip("+").strip() for index in group).split()


def replace_miller(text, side_um):
    """Replace every xcomp instance by one cap_mim_m3_1 of the given side between the same two nets."""
    lines = text.splitlines(keepends=True)
    kept = []
    nets = None
    placed = False
    for group in statements(lines):
        words = statement_words(lines, group)
        if not words or not words[0].lower().startswith(INSTANCE_PREFIX):
            kept.extend(lines[index] for index in group)
            continue
        if len(words) < 4:
            raise MillerError(f"line {group[0] + 1}: {words[0]} has too few fields")
        if nets is None:
            nets = (words[1], words[2])
        elif {words[1].lower(), words[2].lower()} != {net.lower() for net in nets}:
            raise MillerError(f"line {group[0] + 1}: {words[0]} joins {words[1]} and {words[2]}, "
                              f"not {nets[0]} and {nets[1]} as the first Miller capacitor does")
        if not placed:
            size = format_side(side_um)
            ending = "\r\n" if lines[group[-1]].endswith("\r\n") else "\n"
            kept.append(f"{INSTANCE_PREFIX} {nets[0]} {nets[1]} {MIM_MODEL} w={size} l={size}{ending}")
            placed = True
    if not placed:
        raise MillerError(f"no instance named {INSTANCE_PREFIX}*")
    return "".join(kept)


def write_copy(circuits, output, cc_pf):
    """Copy the circuit folder to output with the Miller capacitor drawn for cc_pf, and return the side."""
    circuits, output = Path(circuits), Path(output)
    source = circuits / OPAMP
    if not source.is_file():
        raise MillerError(f"{source}: no such file")
    side = mim_side(cc_pf)
    edited = replace_miller(source.read_text(), side)
    if output.exists():
        shutil.rmtree(output)
    shutil.copytree(circuits, output)
    (output / OPAMP).write_text(edited)
    return side


def deck_texts(deck, kit, depth=0):
    """A deck and every file it includes outside the kit, as (path, text)."""
    if depth > 8:
        raise MillerError(f"{deck}: includes nested too deep")
    try:
        text = deck.read_text()
    except OSError as error:
        raise MillerError(f"{deck}: {error.strerror}") from None
    texts = [(deck, text)]
    for match in re.finditer(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", text, re.I | re.M):
        path = (deck.parent / match.group(1)).resolve()
        if path.is_relative_to(kit):
            continue
        texts.extend(deck_texts(path, kit, depth + 1))
    return texts


def check_deck(deck, side_um, kit_root=None):
    """Fail unless every Miller capacitor in a deck that signoff ran, includes and all, is the copy's."""
    kit = Path(kit_root or os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    size = re.escape(format_side(side_um))
    expected = re.compile(rf"{INSTANCE_PREFIX}\s+\S+\s+\S+\s+{MIM_MODEL}\s+w={size}\s+l={size}", re.I)
    found = 0
    for name, text in deck_texts(Path(deck), kit):
        lines = text.splitlines()
        for group in statements(lines):
            statement = " ".join(statement_words(lines, group))
            if not statement.lower().startswith(INSTANCE_PREFIX):
                continue
            if not expected.fullmatch(statement):
                raise MillerError(f"{name}:{group[0] + 1}: {statement!r} is not the copy's Miller capacitor "
                                  f"of side {format_side(side_um)} um")
            found += 1
    if not found:
        raise MillerError(f"{deck}: no Miller capacitor in the deck or its includes")
    return found


def read_figures(log, benches=BENCHES, corner=CORNER):
    """Figures that signoff sim printed for each bench at the corner, by BENCH.NAME, as text."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise MillerError(f"{log}: {error.strerror}") from None
    figures = {}
    seen = set()
    for line in text.splitlines():
        if re.match(r"row \w+, not measured", line):
            raise MillerError(f"{log}: {line.strip()}")
        match = re.fullmatch(r"(\w+) (\w+): (.*)", line.strip())
        if not match or match.group(1) not in benches or match.group(2) != corner:
            continue
        bench = match.group(1)
        if bench in seen:
            raise MillerError(f"{log}: {bench} printed twice at {corner}")
        seen.add(bench)
        for item in match.group(3).split(", "):
            figure = re.fullmatch(r"(\w+)=(\S+)", item)
            if not figure:
                raise MillerError(f"{log}: {bench} at {corner}: unreadable figure {item!r}")
            figures[f"{bench}.{figure.group(1)}"] = figure.group(2)
    missing = [bench for bench in benches if bench not in seen]
    if missing:
        raise MillerError(f"{log}: no figures of {', '.join(missing)} at {corner}")
    return figures


def point_row(folder, cc_pf):
    """The CSV row of one sweep point: its drawn value, its side and the figures, checked against its decks."""
    folder = Path(folder)
    log = folder / "signoff.log"
    side = mim_side(cc_pf)
    for bench in BENCHES:
        check_deck(folder / "signoff" / "spec" / bench / CORNER / "run.sp", side)
    figures = read_figures(log)
    row = {"cc_pf": cc_pf, "side_um": side}
    for column, figure in FIGURES:
        if figure not in figures:
            raise MillerError(f"{log}: no {figure}")
        try:
            value = float(figures[figure])
        except ValueError:
            raise MillerError(f"{log}: {figure} is not a number ({figures[figure]!r})") from None
        if not math.isfinite(value):
            raise MillerError(f"{log}: {figure} is not finite")
        row[column] = value
    return row


def collect(output, sweep, values_pf):
    """Write the table of every point under sweep to output, in order of capacitance, and return its rows."""
    rows = sorted((point_row(Path(sweep) / point_name(cc_pf), cc_pf) for cc_pf in values_pf),
                  key=lambda row: row["cc_pf"])
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: f"{row[column]:g}" for column in COLUMNS})
    return rows


def print_table(rows, stream=sys.stdout):
    headers = [f"{column} ({unit})" for column, unit in zip(COLUMNS, UNITS)]
    cells = [[f"{row['cc_pf']:g}", format_side(row["side_um"])]
             + [f"{row[column]:.3f}" for column in COLUMNS[2:]] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(headers, *cells)]
    for line in [headers] + cells:
        print("  ".join(text.rjust(width) for text, width in zip(line, widths)), file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    copy = commands.add_parser("copy", help="write a copy of circuits/ with another Miller capacitor")
    copy.add_argument("circuits")
    copy.add_argument("output")
    copy.add_argument("cc_pf", type=float)
    check = commands.add_parser("check", help="check one point's decks and figures")
    check.add_argument("folder")
    check.add_argument("cc_pf", type=float)
    table = commands.add_parser("collect", help="check each point's decks and write the table of its figures")
    table.add_argument("output")
    table.add_argument("sweep")
    table.add_argument("values_pf", nargs="+", type=float)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "copy":
            side = write_copy(arguments.circuits, arguments.output, arguments.cc_pf)
            print(f"{arguments.output}: {MIM_MODEL} w=l={format_side(side)} um, {mim_pf(side):.4f} pF")
        elif arguments.command == "check":
            print_table([point_row(arguments.folder, arguments.cc_pf)])
        else:
            print_table(collect(arguments.output, arguments.sweep, arguments.values_pf))
    except MillerError as error:
        print(f"miller.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
