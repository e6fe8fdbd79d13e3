#!/usr/bin/env python3
"""Resistance from each bottom pin of vdda, vss and vref to the devices it feeds inside one column, by Magic's
resistance extraction of the flattened macro and a DC ngspice run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import row_drop

ROOT = Path(__file__).resolve().parents[1]
NETS = ("vdda", "vss", "vref")
CURRENT = 1e-3
CELL = "colpreamp"
LAMBDA_UM = 0.01
LABEL = re.compile(r"^(rlabel|flabel)\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$")
RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s')
# Magic exits 0 after a failed command, so its log is searched instead.
FAILURES = re.compile(r"^error|couldn't find|cannot open|not found|segmentation", re.I | re.M)
# The taps of MOSFET and resistor bodies pass only junction leakage, so they are not sinks of a net's current.
# Gates and capacitor plates are, because vref's current at wake-up charges them.
BODY = {"fet": 3, "res": 2}
TIMEOUT = 1800

FLATTEN = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
save {cell}_flat
quit -noprompt
"""

EXTRACT = """crashbackups stop
drc off
load {cell}_flat
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o {cell}_flat.spice
quit -noprompt
"""


class PinError(Exception):
    pass


# Magic

def magic(folder, name, script, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.tcl").write_text(script)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise PinError(f"{rcfile} does not exist")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{name}.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise PinError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise PinError(f"magic did not finish {name}.tcl in {TIMEOUT} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failure = FAILURES.search(log)
    if result.returncode != 0 or failure:
        detail = failure.group(0) if failure else f"exit {result.returncode}"
        raise PinError(f"magic failed on {name}.tcl: {detail} (see {folder / name}.log)")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise PinError(f"magic wrote no {missing[0]} (see {folder / name}.log)")
    return log


def keep_bottom_pins(text, nets):
    """Drops every port label of each net but its lowest ones, the pins at the bottom edge, so that the
    extraction drives the net from there alone. Returns the edited cell, each net's kept labels as a layer and a
    rectangle in um, and the cell's unit in um."""
    lines = text.splitlines()
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)\s*$", text, re.M)
    if not scale:
        raise PinError("the flattened cell gives no magscale")
    unit = LAMBDA_UM * int(scale.group(1)) / int(scale.group(2))
    found = defaultdict(list)
    for index, line in enumerate(lines):
        match = LABEL.match(line.strip())
        if match and match.group(7) in nets and index + 1 < len(lines) and lines[index + 1].startswith("port "):
            x1, y1, x2, y2 = map(int, match.group(3, 4, 5, 6))
            found[match.group(7)].append((y1, index,
                                          (match.group(2), *(round(value * unit, 4) for value in (x1, y1, x2, y2)))))
    dropped = set()
    kept = {}
    for net in nets:
        if not found[net]:
            raise PinError(f"the flattened cell has no port label of {net}")
        bottom = min(y1 for y1, _, _ in found[net])
        kept[net] = [rect for y1, _, rect in found[net] if y1 == bottom]
        dropped.update(line for y1, index, _ in found[net] if y1 != bottom for line in (index, index + 1))
    edited = [line for index, line in enumerate(lines) if index not in dropped]
    return "\n".join(edited) + "\n", kept, unit


def drive_points(text, kept):
    """The places each net is driven from in the resistance extraction, one a kept label, in the cell's units."""
    found = defaultdict(list)
    for line in text.splitlines():
        if line.startswith("rnode"):
            match = RNODE.match(line)
            if not match:
                raise PinError(f"the resistance extraction has a node that cannot be read: {line.strip()}")
            found[match.group(1)].append((int(match.group(2)), int(match.group(3))))
    for net, labels in kept.items():
        if len(found[net]) != len(labels):
            raise PinError(f"the resistance extraction has {len(found[net])} drive points named {net}, not "
                           f"{len(labels)}")
    return {net: found[net] for net in kept}


# The extracted netlist

def read_netlist(text):
    """Resistors and devices of an ext2spice netlist, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    resistors, devices = [], []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            try:
                if len(words) < 4:
                    raise ValueError
                resistors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise PinError(f"the netlist has a resistor that cannot be read: {line.strip()}") from None
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 3:
                raise PinError(f"the netlist has a device that cannot be read: {line.strip()}")
            devices.append((words[0], nodes[:-1], nodes[-1]))
        elif kind != "C":
            raise PinError(f"the netlist has a line that cannot be read: {line.strip()}")
    if not resistors:
        raise PinError("the netlist holds no resistor, so the resistance extraction did not run")
    return resistors, devices


def on_net(node, net):
    return node == net or re.fullmatch(rf"{re.escape(net)}\.[nt]\d+", node) is not None


def terminals(devices, net):
    """The nodes of a net where a device's current enters, its bodies left out."""
    found = set()
    for _, nodes, model in devices:
        body = next((position for key, position in BODY.items() if key in model), None)
        for position, node in enumerate(nodes):
            if position != body and on_net(node, net):
                found.add(node)
    return found


def network(resistors, net, pin, sinks):
    """The net's resistors reachable from the pin, with every device terminal merged into one sink."""
    def name(node):
        return "sink" if node in sinks else node

    links = defaultdict(list)
    for first, second, ohms in resistors:
        if on_net(first, net) != on_net(second, net):
            raise PinError(f"a resistor joins {first} of {net} to {second} of another net")
        if on_net(first, net):
            links[name(first)].append((name(second), ohms))
            links[name(second)].append((name(first), ohms))
    if name(pin) not in links:
        raise PinError(f"the pin {pin} joins no resistor of its net")
    reached, queue = {name(pin)}, [name(pin)]
    while queue:
        for other, _ in links[queue.pop()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if "sink" not in reached:
        raise PinError(f"no device terminal of {net} is reached from its pin")
    kept = []
    for first, second, ohms in resistors:
        if on_net(first, net) and name(first) in reached and name(first) != name(second):
            kept.append((name(first), name(second), ohms))
    return kept


def deck(resistors, pin):
    names = {"sink": "sink"}

    def node(original):
        return names.setdefault(original, f"n{len(names)}")

    lines = [f"* Resistance from {pin} to its devices, 1 mA in", "vsink sink 0 0", f"ipin 0 {node(pin)} dc {CURRENT}"]
    for index, (first, second, ohms) in enumerate(resistors):
        if ohms <= 0:
            raise PinError(f"a resistor of {ohms} Ohm between {first} and {second} cannot be simulated")
        lines.append(f"r{index} {node(first)} {node(second)} {ohms:.9g}")
    lines += [".control", "set num_threads=1", "set numdgt=10", "op", f"print v({node(pin)})", ".endc", ".end", ""]
    return "\n".join(lines), node(pin)


def resistance(resistors, devices, net, folder):
    sinks = terminals(devices, net)
    if not sinks:
        raise PinError(f"no device terminal is on {net}")
    text, pin = deck(network(resistors, net, net, sinks), net)
    try:
        voltage = row_drop.run_deck(text, folder, f"{net}_pin", [pin])[pin]
    except row_drop.RowDropError as error:
        raise PinError(str(error)) from error
    if voltage < 0:
        raise PinError(f"{net}'s pin sits below its devices with current flowing in")
    return voltage / CURRENT, len(sinks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / f"{CELL}.gds"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "pin_resistance"), help="where Magic runs")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if not Path(args.gds).is_file():
            raise PinError(f"{args.gds} does not exist (make layout)")
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(args.gds, folder / f"{CELL}.gds")
        magic(folder, "flatten", FLATTEN.format(gds=f"{CELL}.gds", cell=CELL), [f"{CELL}_flat.mag"])
        flat = folder / f"{CELL}_flat.mag"
        edited, kept, unit = keep_bottom_pins(flat.read_text(), NETS)
        flat.write_text(edited)
        magic(folder, "extract", EXTRACT.format(cell=CELL),
              [f"{CELL}_flat.ext", f"{CELL}_flat.sim", f"{CELL}_flat.res.ext", f"{CELL}_flat.spice"])
        points = drive_points((folder / f"{CELL}_flat.res.ext").read_text(), kept)
        resistors, devices = read_netlist((folder / f"{CELL}_flat.spice").read_text())
        figures = {net: resistance(resistors, devices, net, folder) for net in NETS}
    except PinError as error:
        sys.exit(f"Error: {error}")
    for net, (ohms, count) in figures.items():
        pins = ", ".join(f"{layer} x {x1:g} to {x2:g} um, y {y1:g} to {y2:g} um" for layer, x1, y1, x2, y2 in kept[net])
        places = ", ".join(f"x {x * unit:.4g} um, y {y * unit:.4g} um" for x, y in points[net])
        print(f"* {net}: pin {pins}, driven at {places}, into {count} device terminals tied together")
        print(f"{net}_pin_ohm = {ohms:.6g}")


if __name__ == "__main__":
    main()
