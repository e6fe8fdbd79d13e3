#!/usr/bin/env python3
"""Write a flat gate-level Verilog netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")

# Output pin names of the library, taken from its Liberty files. An output
# may be left open in the netlist (a conb used for HI only), an input never.
OUTPUT_PINS = {"COUT", "COUT_N", "GCLK", "HI", "LO", "Q", "Q_N", "SUM", "X", "Y", "Z"}

DIRECTIONS = {"input", "output", "inout"}
NET_KINDS = {"wire", "reg", "logic", "tri", "supply0", "supply1"}
UNSUPPORTED = {
    "always", "always_comb", "always_ff", "always_latch", "initial", "function", "task",
    "generate", "parameter", "localparam", "defparam", "specify", "primitive", "genvar",
    "integer", "real", "interface", "package", "import", "module",
}

TOKEN = re.compile(
    r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<directive>`[^\n]*)
    | (?P<escaped>\\\S+)
    | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+|\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{},;.:=\#@*+\-!~&|^?<>/%])
    """,
    re.S | re.X,
)


class NetlistError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"line {line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "directive" and not value.startswith(("`timescale", "`default_nettype")):
            raise NetlistError(f"line {line}: compiler directive not supported: {value.strip()}")
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind in ("name", "number", "symbol"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def parse_number(text, line):
    """Bits of a Verilog number, most significant first."""
    text = text.replace("_", "").replace(" ", "")
    if "'" not in text:
        return [c for c in format(int(text), "032b")]
    size, rest = text.split("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].lower()
    bits_per_digit = {"b": 1, "o": 3, "h": 4}
    if base == "d":
        if not digits.isdigit():
            raise NetlistError(f"line {line}: bad decimal constant {text}")
        bits = list(format(int(digits), "b"))
    else:
        bits = []
        for digit in digits:
            if digit in "xz?":
                bits += ["z" if digit == "?" else digit] * bits_per_digit[base]
            else:
                try:
                    value = int(digit, {"b": 2, "o": 8, "h": 16}[base])
                except ValueError:
                    raise NetlistError(f"line {line}: bad digit in constant {text}") from None
                bits += list(format(value, f"0{bits_per_digit[base]}b"))
    width = int(size) if size else max(len(bits), 32)
    if width < 1:
        raise NetlistError(f"line {line}: zero-width constant {text}")
    fill = bits[0] if bits and bits[0] in "xz" else "0"
    bits = [fill] * max(0, width - len(bits)) + bits
    return bits[len(bits) - width:]


class Module:
    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.declared = []
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def line(self):
        token = self.peek() or (self.tokens[-1] if self.tokens else None)
        return token.line if token else 1

    def take(self):
        token = self.peek()
        if token is None:
            raise NetlistError(f"line {self.line()}: unexpected end of file")
        self.position += 1
        return token

    def at(self, text):
        token = self.peek()
        return token is not None and token.text == text

    def accept(self, text):
        if self.at(text):
            self.position += 1
            return True
        return False

    def expect(self, text):
        token = self.take()
        if token.text != text:
            raise NetlistError(f"line {token.line}: expected '{text}', found '{token.text}'")
        return token

    def name(self, what="a name"):
        token = self.take()
        if token.kind != "name":
            raise NetlistError(f"line {token.line}: expected {what}, found '{token.text}'")
        return token.text

    def integer(self):
        token = self.take()
        if token.kind != "number" or not token.text.isdigit():
            raise NetlistError(f"line {token.line}: expected an integer, found '{token.text}'")
        return int(token.text)

    def range(self):
        if not self.accept("["):
            return None
        msb = self.integer()
        self.expect(":")
        lsb = self.integer()
        self.expect("]")
        return (msb, lsb)

    # Modules

    def modules(self):
        modules = []
        while self.peek() is not None:
            token = self.take()
            if token.text != "module":
                raise NetlistError(f"line {token.line}: expected 'module', found '{token.text}'")
            modules.append(self.module(token.line))
        if not modules:
            raise NetlistError("no module in the netlist")
        return modules

    def module(self, line):
        module = Module(self.name("a module name"), line)
        if self.at("#"):
            raise NetlistError(f"line {self.line()}: module parameters are not supported")
        if self.accept("("):
            if not self.at(")"):
                self.port_list(module)
            self.expect(")")
        self.expect(";")
        while not self.accept("endmodule"):
            self.item(module)
        for port in module.port_order:
            if port not in module.directions:
                raise NetlistError(f"line {module.line}: port '{port}' has no direction")
        return module

    def port_list(self, module):
        if self.peek().text in DIRECTIONS:
            direction = None
            port_range = None
            while True:
                if self.peek().text in DIRECTIONS:
                    direction = self.take().text
                    if self.peek().text in NET_KINDS:
                        self.take()
                    self.accept("signed")
                    port_range = self.range()
                port = self.name("a port name")
                self.declare(module, port, port_range, direction)
                module.port_order.append(port)
                if not self.accept(","):
                    break
        else:
            while True:
                module.port_order.append(self.name("a port name"))
                if not self.accept(","):
                    break

    def declare(self, module, net, net_range, direction=None):
        line = self.line()
        if net in module.ranges and module.ranges[net] != net_range:
            raise NetlistError(f"line {line}: '{net}' declared again with another width")
        if net not in module.ranges:
            module.declared.append(net)
        module.ranges[net] = net_range
        if direction:
            if net in module.directions:
                raise NetlistError(f"line {line}: direction of '{net}' declared twice")
            module.directions[net] = direction

    def item(self, module):
        token = self.peek()
        if token is None:
            raise NetlistError(f"line {self.line()}: missing 'endmodule'")
        keyword = token.text
        if keyword in DIRECTIONS:
            self.take()
            if self.peek() is not None and self.peek().text in NET_KINDS:
                self.take()
            self.accept("signed")
            net_range = self.range()
            while True:
                self.declare(module, self.name("a port name"), net_range, keyword)
                if not self.accept(","):
                    break
            self.expect(";")
        elif keyword in NET_KINDS:
            self.take()
            self.accept("signed")
            net_range = self.range()
            while True:
                line = self.line()
                net = self.name("a net name")
                self.declare(module, net, net_range)
                if keyword in ("supply0", "supply1"):
                    module.assigns.append((("net", net, line), ("const", keyword[-1]), line))
                if self.accept("="):
                    module.assigns.append((("net", net, line), self.expression(), line))
                if not self.accept(","):
                    break
            self.expect(";")
        elif keyword == "assign":
            self.take()
            while True:
                line = self.line()
                target = self.expression()
                self.expect("=")
                module.assigns.append((target, self.expression(), line))
                if not self.accept(","):
                    break
            self.expect(";")
        elif keyword in UNSUPPORTED or token.kind != "name":
            raise NetlistError(f"line {token.line}: '{keyword}' is not supported in a gate-level netlist")
        else:
            self.instance(module)

    def instance(self, module):
        cell_token = self.take()
        if self.at("#"):
            raise NetlistError(f"line {cell_token.line}: parameters on cell instances are not supported")
        while True:
            line = self.line()
            name = self.name("an instance name")
            if self.at("["):
                raise NetlistError(f"line {line}: instance arrays are not supported")
            self.expect("(")
            connections = {}
            if not self.at(")"):
                while True:
                    if not self.accept("."):
                        raise NetlistError(
                            f"line {self.line()}: instance '{name}' must connect its pins by name")
                    pin_line = self.line()
                    pin = self.name("a pin name")
                    if pin in connections:
                        raise NetlistError(f"line {pin_line}: pin '{pin}' of '{name}' connected twice")
                    self.expect("(")
                    connections[pin] = None if self.at(")") else self.expression()
                    self.expect(")")
                    if not self.accept(","):
                        break
            self.expect(")")
            module.instances.append((cell_token.text, name, connections, line))
            if not self.accept(","):
                break
        self.expect(";")

    # Expressions, kept as syntax until the declarations are complete

    def expression(self):
        token = self.take()
        if token.kind == "number":
            return ("const", parse_number(token.text, token.line))
        if token.text == "{":
            if self.peek(1) is not None and self.peek(1).text == "{":
                raise NetlistError(f"line {token.line}: replication is not supported")
            parts = [self.expression()]
            while self.accept(","):
                parts.append(self.expression())
            self.expect("}")
            return ("concat", parts)
        if token.kind != "name":
            raise NetlistError(f"line {token.line}: expected a net, found '{token.text}'")
        if self.accept("["):
            high = self.integer()
            low = high
            if self.accept(":"):
                low = self.integer()
            self.expect("]")
            return ("select", token.text, high, low, token.line)
        return ("net", token.text, token.line)


def bits_of(module, expression):
    """Bits of an expression, most significant first: (net, index) or ('const', value)."""
    kind = expression[0]
    if kind == "const":
        values = expression[1]
        return [("const", value) for value in (values if isinstance(values, list) else [values])]
    if kind == "concat":
        bits = []
        for part in expression[1]:
            bits += bits_of(module, part)
        return bits
    name = expression[1]
    if name not in module.ranges:
        module.ranges[name] = None
        module.declared.append(name)
    net_range = module.ranges[name]
    if kind == "net":
        if net_range is None:
            return [(name, None)]
        msb, lsb = net_range
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]
    _, _, high, low, line = expression
    if net_range is None:
        raise NetlistError(f"line {line}: '{name}' is a scalar and has no bit {high}")
    msb, lsb = net_range
    for index in (high, low):
        if not min(msb, lsb) <= index <= max(msb, lsb):
            raise NetlistError(f"line {line}: bit {index} is outside '{name}' [{msb}:{lsb}]")
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def read_port_orders(cell_dir):
    """Port order of every sky130_fd_sc_hd cell, from the .subckt lines of the kit."""
    cell_dir = Path(cell_dir)
    combined = cell_dir / f"{LIBRARY}.spice"
    files = sorted(cell_dir.glob(f"{LIBRARY}__*.spice"))
    if combined.is_file():
        files.append(combined)
    if not files:
        raise NetlistError(f"no {LIBRARY} SPICE files in {cell_dir}")
    orders = {}
    for path in files:
        header = None
        with open(path, encoding="utf-8", errors="replace") as handle:
            for text in handle:
                words = text.split()
                if header is not None and words and words[0] == "+":
                    header += words[1:]
                    continue
                if header is not None:
                    orders.setdefault(header[1].lower(), header[2:])
                    header = None
                if words and words[0].lower() == ".subckt" and len(words) > 1:
                    header = words
        if header is not None:
            orders.setdefault(header[1].lower(), header[2:])
    return orders


def sanitize(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not name or name[0].isdigit():
        name = "n" + name
    return name


class Names:
    """Legal SPICE names, unique without regard to case."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved} | {"0", "gnd"}

    def make(self, text):
        base = sanitize(text)
        name = base
        suffix = 1
        while name.lower() in self.taken:
            name = f"{base}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        return name


def bit_text(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def convert(module, port_orders, supply, ground):
    parent = {}

    def find(key):
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    def union(first, second):
        parent[find(first)] = find(second)

    def constant(bit, line):
        if bit[0] == "const" and bit[1] not in "01":
            raise NetlistError(f"line {line}: cannot tie a net to {bit[1]}")
        return bit

    # Aliases
    for target, source, line in module.assigns:
        if target[0] == "const":
            raise NetlistError(f"line {line}: cannot assign to a constant")
        target_bits = bits_of(module, target)
        source_bits = bits_of(module, source)
        if any(bit[0] == "const" for bit in target_bits):
            raise NetlistError(f"line {line}: cannot assign to a constant")
        if len(source_bits) != len(target_bits):
            if source[0] != "const":
                raise NetlistError(
                    f"line {line}: assignment of {len(source_bits)} bits to {len(target_bits)} bits")
            source_bits = ([("const", "0")] * len(target_bits) + source_bits)[-len(target_bits):]
        for target_bit, source_bit in zip(target_bits, source_bits):
            union(target_bit, constant(source_bit, line))

    # Cells
    cells = []
    for cell, name, connections, line in module.instances:
        if not cell.startswith(f"{LIBRARY}__") or cell.lower() not in port_orders:
            raise NetlistError(f"line {line}: unknown cell '{cell}' (instance '{name}')")
        kit_pins = port_orders[cell.lower()]
        for pin in connections:
            if pin not in kit_pins:
                raise NetlistError(f"line {line}: cell '{cell}' has no pin '{pin}' (instance '{name}')")
        # Supply pins always go to the rails, even if the netlist connects them
        pins = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS or pin in GROUND_PINS:
                pins.append(pin)
                continue
            expression = connections.get(pin)
            if expression is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(
                        f"line {line}: pin '{pin}' of '{name}' ({cell}) is not connected")
                pins.append(("open", name, pin))
                continue
            bits = bits_of(module, expression)
            if len(bits) != 1:
                if expression[0] != "const":
                    raise NetlistError(
                        f"line {line}: pin '{pin}' of '{name}' is connected to {len(bits)} bits")
                bits = bits[-1:]
            pins.append(constant(bits[0], line))
        for bit in pins:
            if isinstance(bit, tuple) and bit[0] != "open":
                find(bit)
        cells.append((cell, name, pins))

    # Node names, ports and rails first
    port_bits = []
    for port in module.port_order:
        port_bits += bits_of(module, ("net", port, module.line))
    names = Names([supply, ground])
    node = {}
    sources = []
    rails = {find(("const", "0")): ground, find(("const", "1")): supply}
    if find(("const", "0")) == find(("const", "1")):
        raise NetlistError("a net is tied to both 0 and 1")
    subckt_ports = []
    for bit in port_bits:
        root = find(bit)
        name = names.make(bit_text(bit))
        subckt_ports.append(name)
        if root in rails:
            sources.append((name, rails[root]))
        elif root in node:
            sources.append((name, node[root]))
        else:
            node[root] = name
    node.update(rails)

    order = {name: index for index, name in enumerate(module.declared)}

    def rank(key):
        name = key[0]
        generated = name.startswith(("_", "$")) or "$" in name
        return (generated, order.get(name, 0), key[1] or 0)

    members = {}
    for key in list(parent):
        if key[0] != "const":
            members.setdefault(find(key), []).append(key)
    for root in sorted(members, key=lambda root: rank(min(members[root], key=rank))):
        if root not in node:
            node[root] = names.make(bit_text(min(members[root], key=rank)))

    instance_names = Names([])
    lines = [f".subckt {module.name} " + " ".join(subckt_ports + [supply, ground])]
    for cell, name, pins in cells:
        nodes = []
        for bit in pins:
            if bit in SUPPLY_PINS:
                nodes.append(supply)
            elif bit in GROUND_PINS:
                nodes.append(ground)
            elif bit[0] == "open":
                nodes.append(names.make(f"{bit[1]}_{bit[2]}_open"))
            else:
                nodes.append(node[find(bit)])
        lines.append(f"{instance_names.make('x' + name)} {' '.join(nodes)} {cell}")
    for index, (port, net) in enumerate(sources):
        lines.append(f"{instance_names.make(f'vtie{index}')} {port} {net} 0")
    lines.append(f".ends {module.name}")
    return lines, len(cells)


def wrap(line, width=100):
    if len(line) <= width:
        return line
    out = []
    current = ""
    for word in line.split():
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog netlist (flat)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only module)")
    parser.add_argument("--cell-dir", help="folder of the kit's sky130_fd_sc_hd SPICE files "
                        "(default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice)")
    parser.add_argument("--supply", default="vddd", help="node for VPWR and VPB")
    parser.add_argument("--ground", default="vss", help="node for VGND and VNB")
    args = parser.parse_args(argv)

    try:
        cell_dir = args.cell_dir
        if cell_dir is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and no --cell-dir was given")
            cell_dir = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / LIBRARY / "spice"
        if not Path(cell_dir).is_dir():
            raise NetlistError(f"cell folder {cell_dir} does not exist")
        for name in (args.supply, args.ground):
            if sanitize(name) != name or name.lower() in ("0", "gnd"):
                raise NetlistError(f"'{name}' is not a usable rail name")

        try:
            text = Path(args.netlist).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read the netlist: {error}") from None
        try:
            modules = Parser(tokenize(text)).modules()
        except NetlistError as error:
            raise NetlistError(f"{args.netlist}: {error}") from None

        defined = {module.name for module in modules}
        if args.top:
            chosen = [module for module in modules if module.name == args.top]
            if not chosen:
                raise NetlistError(f"{args.netlist}: no module '{args.top}'")
        elif len(modules) == 1:
            chosen = modules
        else:
            raise NetlistError(f"{args.netlist}: several modules, choose one with --top")
        top = chosen[0]
        for cell, name, _, line in top.instances:
            if cell in defined:
                raise NetlistError(
                    f"{args.netlist}: line {line}: instance '{name}' of module '{cell}'; flatten first")

        try:
            lines, count = convert(top, read_port_orders(cell_dir), args.supply, args.ground)
        except NetlistError as error:
            raise NetlistError(f"{args.netlist}: {error}") from None
        if count == 0:
            raise NetlistError(f"{args.netlist}: module '{top.name}' has no cells")

        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        partial = output.with_name(output.name + ".partial")
        header = f"* {top.name}: {count} {LIBRARY} cells from {Path(args.netlist).name}"
        partial.write_text("\n".join([header] + [wrap(line) for line in lines]) + "\n")
        partial.replace(output)
    except NetlistError as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
