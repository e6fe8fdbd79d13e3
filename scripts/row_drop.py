#!/usr/bin/env python3
"""Static drops of vdda, vss and vref along a row of abutted columns fed from below, by an ngspice deck built
from the macro's LEF and the kit's technology LEF."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

COLUMNS = 640
LIMIT_MV = 10.0
NETS = ("vdda", "vss", "vref")
# vss takes the column's current back, the others give it
RETURNS = {"vdda": False, "vss": True, "vref": False}
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^v\((\w+)\)\s*=\s*({NUMBER})\s*$")
# A deck of resistors and sources has no model to warn about, so any warning stops it as well as an error.
STRICTER = re.compile(r"error|warning|not available|not found", re.I)
PRINT_GROUP = 8
TIMEOUT = 120


class RowDropError(Exception):
    pass


# The kit's technology LEF

def read_tech(path):
    """Routing and cut layers in their order from the substrate up: the sheet resistance of a routing layer, and
    the size, spacing, largest enclosure and resistance of a cut."""
    if not Path(path).is_file():
        raise RowDropError(f"{path} does not exist")
    text = re.sub(r"#.*", "", Path(path).read_text())
    layers = []
    for match in re.finditer(r"^\s*LAYER\s+(\w+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        kind = re.search(r"^\s*TYPE\s+(\w+)\s*;", body, re.M)
        if not kind or kind.group(1) not in ("ROUTING", "CUT"):
            continue

        def value(pattern):
            found = re.search(pattern, body, re.M)
            return float(found.group(1)) if found else None

        if kind.group(1) == "ROUTING":
            layers.append({"name": name, "type": "routing", "rpersq": value(rf"RESISTANCE\s+RPERSQ\s+({NUMBER})")})
            continue
        enclosures = [float(number) for line in re.findall(r"^\s*ENCLOSURE\s+(?:BELOW|ABOVE)\s+([^;]*);", body, re.M)
                      for number in line.split()]
        layers.append({"name": name, "type": "cut", "width": value(rf"^\s*WIDTH\s+({NUMBER})\s*;"),
                       "spacing": value(rf"^\s*SPACING\s+({NUMBER})\s*;"), "enclosure": max(enclosures, default=0.0),
                       "resistance": value(rf"^\s*RESISTANCE\s+({NUMBER})\s*;")})
    if not any(layer["type"] == "routing" and layer["rpersq"] for layer in layers):
        raise RowDropError(f"{path} gives no sheet resistance of a routing layer")
    return layers


def routing(tech, name):
    for layer in tech:
        if layer["name"] == name and layer["type"] == "routing":
            if not layer["rpersq"]:
                raise RowDropError(f"the technology LEF gives no sheet resistance of {name}")
            return layer
    raise RowDropError(f"the technology LEF has no routing layer {name}")


def cuts_between(tech, lower, upper):
    names = [layer["name"] for layer in tech]
    low, high = sorted((names.index(routing(tech, lower)["name"]), names.index(routing(tech, upper)["name"])))
    return [layer for layer in tech[low + 1:high] if layer["type"] == "cut"]


def cut_count(cut, width, height):
    """Cuts of one via array filling an overlap at the cut's own width, spacing and enclosure."""
    if cut["width"] is None or cut["spacing"] is None:
        raise RowDropError(f"the technology LEF gives no width or spacing of {cut['name']}")
    pitch = cut["width"] + cut["spacing"]
    along = [math.floor((extent - 2 * cut["enclosure"] + cut["spacing"]) / pitch + 1e-9) for extent in (width, height)]
    # An overlap too small for an array still holds at least one cut.
    return max(1, along[0]) * max(1, along[1])


# One column of the macro

@dataclass
class Stub:
    layer: str
    width: float
    length: float
    metal: float
    vias: float
    cuts: list = field(default_factory=list)

    @property
    def resistance(self):
        return self.metal + self.vias

    def describe(self):
        text = f"{self.layer}, {self.width:g} by {self.length:g} um"
        if self.cuts:
            text += ", its overlap with the strap taken as full of cuts (" + \
                ", ".join(f"{count} {name}" for name, count in self.cuts) + ")"
        return text


@dataclass
class Net:
    name: str
    segment: float
    stub: float
    current: float
    returns: bool = False
    stubs: list = field(default_factory=list)


def column_net(lef, tech, name, current):
    """A net's strap resistance between neighbouring columns and its feed resistance through the bottom stubs."""
    if name not in lef["pins"]:
        raise RowDropError(f"the LEF has no pin {name}")
    if not (current > 0 and math.isfinite(current)):
        raise RowDropError(f"the current of {name} a column must be positive, not {current!r}")
    width, height = lef["width"], lef["height"]
    rects = lef["pins"][name]["rects"]
    for layer, x1, y1, x2, y2 in rects:
        if not (x2 > x1 and y2 > y1):
            raise RowDropError(f"{name} has a {layer} rectangle of no area")

    # bottom straps in parallel, the top ones left out
    straps = [rect for rect in rects if rect[1] <= 0 and rect[3] >= width and rect[2] < height / 2]
    if not straps:
        raise RowDropError(f"{name} has no strap across the macro's width at the bottom in the LEF")
    segment = 1 / sum((y2 - y1) / (routing(tech, layer)["rpersq"] * width) for layer, x1, y1, x2, y2 in straps)

    # stubs from the bottom edge up to the straps
    stubs = []
    for layer, x1, y1, x2, y2 in rects:
        if y1 > 0 or x2 - x1 >= width:
            continue
        # A LEF writer can cut one stub into stacked rectangles where other metal touches it.
        above = [rect for rect in rects if rect[0] == layer and rect[1] == x1 and rect[3] == x2]
        while any(abs(rect[2] - y2) < 1e-6 for rect in above):
            y2 = max(rect[4] for rect in above if abs(rect[2] - y2) < 1e-6)
        metal = routing(tech, layer)["rpersq"] * (y2 - y1) / (x2 - x1)
        paths = []
        cuts = []
        for strap_layer, _, strap_y1, _, strap_y2 in straps:
            overlap = min(y2, strap_y2) - max(y1, strap_y1)
            if overlap <= 0:
                continue
            resistance = 0.0
            for cut in cuts_between(tech, layer, strap_layer):
                if cut["resistance"] is None:
                    continue
                count = cut_count(cut, x2 - x1, overlap)
                cuts.append((cut["name"], count))
                resistance += cut["resistance"] / count
            paths.append(resistance)
        if not paths:
            raise RowDropError(f"{name}'s {layer} stub at x {x1:g} to {x2:g} reaches no strap of its own")
        vias = 0.0 if min(paths) == 0 else 1 / sum(1 / path for path in paths)
        stubs.append(Stub(layer, x2 - x1, y2 - y1, metal, vias, cuts))
    if not stubs:
        raise RowDropError(f"{name} has no bottom stub in the LEF")
    stub = 1 / sum(1 / item.resistance for item in stubs)
    return Net(name, segment, stub, current, RETURNS.get(name, False), stubs)


# The row's deck

def feeds_every(columns, spacing):
    """Columns 0, K, 2K ... and the last one."""
    if columns < 2:
        raise RowDropError(f"a row needs at least 2 columns, not {columns}")
    if spacing < 1:
        raise RowDropError(f"a feed spacing must be 1 column or more, not {spacing}")
    return sorted(set(range(0, columns, spacing)) | {columns - 1})


def node(net, column):
    return f"{net.name}_{column}"


def deck(nets, columns, feeds):
    """A plain ngspice deck of the row. Every net's bus below the bank is an ideal source at 0 V, so a node's
    voltage is its drop (or rise) from the bus."""
    lines = [f"* Row of {columns} columns fed from below at {len(feeds)} of them, static drops", "",
             "* The straps at the top edge are left out, so every drop is overstated.", ""]
    for net in nets:
        if not (net.segment > 0 and net.stub > 0):
            raise RowDropError(f"{net.name} needs a positive strap and stub resistance")
        lines.append(f"* {net.name}: {net.segment:.6g} Ohm a column along the straps, {net.stub:.6g} Ohm a feed, "
                     f"{net.current:.6g} A a column")
        lines.append(f"v{net.name} {net.name}_bus 0 0")
        for column in range(columns - 1):
            lines.append(f"r{net.name}_strap{column} {node(net, column)} {node(net, column + 1)} {net.segment:.9g}")
        for column in feeds:
            lines.append(f"r{net.name}_feed{column} {net.name}_bus {node(net, column)} {net.stub:.9g}")
        for column in range(columns):
            ends = f"0 {node(net, column)}" if net.returns else f"{node(net, column)} 0"
            lines.append(f"i{net.name}_{column} {ends} dc {net.current:.9g}")
        lines.append("")
    names = [node(net, column) for net in nets for column in range(columns)]
    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    for start in range(0, len(names), PRINT_GROUP):
        lines.append("print " + " ".join(f"v({name})" for name in names[start:start + PRINT_GROUP]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def run_deck(text, folder, name, expected):
    """Runs a deck and returns the voltage of every expected node, which each must print exactly once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        output = measure.run_ngspice(folder, f"{name}.sp", timeout=TIMEOUT)
    except measure.MeasureError as error:
        raise RowDropError(f"{folder / name}.sp: {error}") from error
    problems = [line.strip() for line in output.splitlines() if STRICTER.search(line)]
    if problems:
        raise RowDropError(f"ngspice failed on {folder / name}.sp: {problems[0]}")
    voltages = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        if match.group(1) in voltages:
            raise RowDropError(f"{name}.log prints v({match.group(1)}) twice")
        voltages[match.group(1)] = float(match.group(2))
    missing = [node for node in expected if node.lower() not in voltages]
    if missing:
        raise RowDropError(f"{name}.log prints no v({missing[0]})" + (f" nor {len(missing) - 1} more"
                                                                        if len(missing) > 1 else ""))
    return {node: voltages[node.lower()] for node in expected}


def largest(nets, columns, feeds, folder, name):
    """Each net's largest drop (or, for a returning net, rise) along the row, in V."""
    text, names = deck(nets, columns, feeds)
    voltages = run_deck(text, folder, name, names)
    worst = {}
    for net in nets:
        values = [voltages[node(net, column)] * (1 if net.returns else -1) for column in range(columns)]
        worst[net.name] = max(values)
    return worst


def widest_spacing(net, columns, limit, folder):
    """The largest feed spacing K that keeps the net's drop under limit, with the drops at K and K + 1.

    The drop is taken to grow with K, since the widest gap between feeds is K, and the search halves the
    interval between a spacing that passes and one that fails."""
    def drop(spacing):
        return largest([net], columns, feeds_every(columns, spacing), folder, f"{net.name}_spacing")[net.name]

    low, high = 1, columns - 1
    drops = {low: drop(low)}
    if drops[low] >= limit:
        raise RowDropError(f"{net.name} drops {drops[low] * 1e3:.3g} mV with a feed at every column, over the "
                           f"{limit * 1e3:g} mV allowed")
    drops[high] = drop(high)
    if drops[high] < limit:
        return high, drops[high], None
    while high - low > 1:
        middle = (low + high) // 2
        drops[middle] = drop(middle)
        if drops[middle] < limit:
            low = middle
        else:
            high = middle
    return low, drops[low], drops[high]


def row_figures(lef, tech, currents, columns=COLUMNS, limit=LIMIT_MV * 1e-3, folder=ROOT / "build" / "row_drop"):
    """The row's figures from currents a column in A: vdda and vss awake, vref at its wake-up peak."""
    nets, problems = {}, []
    for name in NETS:
        try:
            nets[name] = column_net(lef, tech, name, currents[name])
        except RowDropError as error:
            problems.append(str(error))
    if problems:
        raise RowDropError("; ".join(problems) + " (a stub is a pin rectangle from the bottom edge, narrower than the "
                           "macro, by which a row is fed from below)")
    every = largest(list(nets.values()), columns, feeds_every(columns, 1), folder, "row_every")
    figures = {"vdda_drop_mv": every["vdda"] * 1e3, "vss_rise_mv": every["vss"] * 1e3,
               "vref_wake_drop_mv": every["vref"] * 1e3}
    for name in ("vdda", "vss"):
        spacing, passed, failed = widest_spacing(nets[name], columns, limit, folder)
        figures[f"{name}_spacing"] = spacing
        figures[f"{name}_spacing_mv"] = passed * 1e3
        if failed is not None:
            figures[f"{name}_next_spacing_mv"] = failed * 1e3
    for name, net in nets.items():
        figures[f"{name}_strap_ohm"] = net.segment
        figures[f"{name}_stub_ohm"] = net.stub
    return figures, nets


def main(argv=None):
    from datasheet import DatasheetError, read_lef

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", default=str(ROOT / "build" / "layout" / "colpreamp.lef"))
    parser.add_argument("--tech-lef", default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH_LEF))
    parser.add_argument("--vdda-ua", type=float, required=True, help="vdda current a column, awake")
    parser.add_argument("--vss-ua", type=float, help="vss current a column, awake (default: that of vdda)")
    parser.add_argument("--vref-ua", type=float, required=True, help="peak vref current a column at wake-up")
    parser.add_argument("--columns", type=int, default=COLUMNS)
    parser.add_argument("--limit-mv", type=float, default=LIMIT_MV, help="drop allowed on vdda for the spacing")
    parser.add_argument("--folder", default=str(ROOT / "build" / "row_drop"), help="where the decks run")
    args = parser.parse_args(argv)
    try:
        vss = args.vdda_ua if args.vss_ua is None else args.vss_ua
        currents = {"vdda": args.vdda_ua * 1e-6, "vss": vss * 1e-6, "vref": args.vref_ua * 1e-6}
        figures, nets = row_figures(read_lef(args.lef), read_tech(args.tech_lef), currents, args.columns,
                                    args.limit_mv * 1e-3, args.folder)
    except (RowDropError, DatasheetError) as error:
        sys.exit(f"Error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for net in nets.values():
        for stub in net.stubs:
            print(f"* {net.name} stub: {stub.describe()}, {stub.metal:.4g} Ohm of metal and {stub.vias:.4g} Ohm of vias")


if __name__ == "__main__":
    main()
