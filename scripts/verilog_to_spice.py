#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of sky130_fd_sc_hd cells as a SPICE subcircuit, read through Yosys's JSON."""
import argparse, json, os, re, subprocess, sys, textwrap
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
RAIL_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}


def read_json(netlist, cell_dir, top):
    script = (f"read_verilog -lib {cell_dir.parent}/verilog/{LIBRARY}__blackbox_pp.v; read_verilog {netlist}; "
              f"hierarchy -check {f'-top {top}' if top else '-auto-top'}; flatten; write_json")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if run.returncode:
        raise ValueError(([line for line in run.stderr.splitlines() if "ERROR" in line] or ["yosys failed"])[0])
    return json.loads(run.stdout)["modules"]


def convert(modules, orders, rails, order):
    top_name, top = next((name, module) for name, module in modules.items() if "top" in module["attributes"])
    node, taken, ports, ties, lines = {"0": rails["ground"], "1": rails["supply"]}, {"0", "gnd", *rails.values()}, [], [], []

    def make(text):
        base = re.sub(r"[^A-Za-z0-9_]", "_", text if re.match(r"[A-Za-z_]", text) else "n" + text)
        name = next(name for name in [base, *(f"{base}_{n}" for n in range(1, len(taken) + 2))] if name.lower() not in taken)
        taken.add(name.lower())
        return name

    def bits(name, net):
        return [(bit, f"{name}[{net.get('offset', 0) + i}]" if len(net["bits"]) > 1 else name) for i, bit in enumerate(net["bits"])][::-1]

    # Cells in source order, and the nets on their supply pins as the rails
    cells = sorted(top["cells"].items(), key=lambda item: int(re.findall(r":(\d+)", item[1]["attributes"]["src"])[0]))
    for name, cell in cells:
        node.update({net[0]: rails[RAIL_PINS[pin]] for pin, net in cell["connections"].items() if pin in RAIL_PINS and net})

    # Ports other than a rail's; one on a constant or on another port gets a zero-volt source
    on_rail = {bit for bit, rail in node.items() if rail in rails.values() and bit not in ("0", "1")}
    signals = [port for port, net in top["ports"].items() if not on_rail.issuperset(net["bits"])]
    if order and sorted(order) != sorted(signals):
        raise ValueError(f"the ports are {' '.join(signals)}, not {' '.join(order)}")
    for bit, label in [pair for port in order or signals for pair in bits(port, top["ports"][port])]:
        ports.append(make(label))
        ties += [f"{make(f'vtie{len(ties)}')} {ports[-1]} {node[bit]} 0"] if bit in node else []
        node.setdefault(bit, ports[-1])
    for net, info in sorted(top["netnames"].items(), key=lambda item: (item[1]["hide_name"], item[0])):
        for bit, label in bits(net, info):
            node[bit] = node.get(bit) or make(label)

    # Every pin in the kit's order; an output may be left open, an input never
    for name, cell in cells:
        nodes, outputs = [], {pin for pin, port in modules[cell["type"]]["ports"].items() if port["direction"] == "output"}
        for pin, net in [(pin, cell["connections"].get(pin, [])) for pin in orders[cell["type"]]]:
            if pin not in RAIL_PINS and not (len(net) == 1 and net[0] in node) and (net or pin not in outputs):
                raise ValueError(f"pin '{pin}' of '{name}' ({cell['type']}) is not connected to one net")
            nodes.append(rails[RAIL_PINS[pin]] if pin in RAIL_PINS else node[net[0]] if net else make(f"{name}_{pin}_open"))
        lines.append(f"{make('x' + name)} {' '.join(nodes)} {cell['type']}")
    return [f".subckt {top_name} {' '.join(ports + list(rails.values()))}", *lines, *ties, f".ends {top_name}"]


parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("netlist")
parser.add_argument("-o", "--output", required=True)
parser.add_argument("--top", help="module to convert (default: the netlist's top)")
parser.add_argument("--ports", default="", help="port order of the subcircuit (default: the netlist's)")
parser.add_argument("--cell-dir", help=f"the kit's {LIBRARY} SPICE folder (default: under $PDK_ROOT)")
parser.add_argument("--supply", default="vddd")
parser.add_argument("--ground", default="vss")
args = parser.parse_args()
cell_dir = Path(args.cell_dir or f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/{LIBRARY}/spice")
try:
    kit = (cell_dir / f"{LIBRARY}.spice").read_text().replace("\n+", " ")
    orders = {words[1]: words[2:] for words in map(str.split, kit.splitlines()) if words[:1] == [".subckt"]}
    rails = {"supply": args.supply, "ground": args.ground}
    lines = convert(read_json(args.netlist, cell_dir, args.top), orders, rails, args.ports.split())
except (OSError, ValueError) as error:
    sys.exit(f"verilog_to_spice: error: {args.netlist}: {error}")
text = "\n".join(textwrap.fill(line, 100, subsequent_indent="+ ", break_long_words=False) for line in lines)
Path(args.output).write_text(f"* {lines[0].split()[1]} from {Path(args.netlist).name}\n{text}\n")
