#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit of kit standard cells."""

import argparse
import re
import sys
from pathlib import Path

OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "COUT", "SUM", "HI", "LO", "GCLK"}
KEYWORDS = {
    "always", "always_comb", "always_ff", "always_latch", "initial", "final", "reg", "logic",
    "integer", "real", "parameter", "localparam", "defparam", "function", "task", "generate",
    "genvar", "specify", "supply0", "supply1", "tri", "wand", "wor", "begin", "end", "if",
    "case", "for", "primitive", "interface", "package",
}
POWER_PINS = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}
SUPPLY_PORTS = ["vccd", "vssd"]

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<number>\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{},.:;=@#<>!~&|^+\-*/?%])
    )""",
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value, text.count("\n", 0, position) + 1))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None, self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("unexpected end of netlist")
        if value is not None and token[1] != value:
            raise NetlistError(f"line {token[2]}: expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] != kind:
            raise NetlistError(f"line {token[2]}: expected a {kind}, found {token[1]!r}")
        self.index += 1
        return token

    def at(self, value):
        if self.done():
            raise NetlistError("unexpected end of netlist")
        return self.peek()[1] == value

    def done(self):
        return self.index >= len(self.tokens)


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.declared = set()
        self.assigns = []
        self.instances = []


def parse_range(parser):
    parser.take("[")
    high = int(parser.take(kind="number")[1])
    parser.take(":")
    low = int(parser.take(kind="number")[1])
    parser.take("]")
    return high, low


def parse_expression(parser):
    """Return the bits of an expression, most significant first."""
    if parser.at("{"):
        parser.take("{")
        bits = []
        while True:
            bits.extend(parse_expression(parser))
            if parser.at(","):
                parser.take(",")
                continue
            parser.take("}")
            return bits
    kind, value, line = parser.take()
    if kind == "number":
        return constant_bits(value, line)
    if kind != "name":
        raise NetlistError(f"line {line}: unexpected {value!r} in an expression")
    if parser.at("["):
        parser.take("[")
        high = int(parser.take(kind="number")[1])
        low = high
        if parser.at(":"):
            parser.take(":")
            low = int(parser.take(kind="number")[1])
        parser.take("]")
        step = -1 if high >= low else 1
        return [("bit", value, i) for i in range(high, low + step, step)]
    return [("whole", value, line)]


def constant_bits(text, line):
    if "'" not in text:
        raise NetlistError(f"line {line}: unsized constant {text}")
    size, literal = text.split("'")
    base = {"b": 2, "h": 16, "o": 8, "d": 10}[literal[0].lower()]
    digits = literal[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"line {line}: undefined constant {text}")
    value = int(digits, base)
    width = int(size)
    return [("const", (value >> i) & 1, line) for i in range(width - 1, -1, -1)]


def parse_module(parser):
    parser.take("module")
    module = Module(parser.take(kind="name")[1])
    if parser.at("("):
        parser.take("(")
        while not parser.at(")"):
            module.port_order.append(parser.take(kind="name")[1])
            if parser.at(","):
                parser.take(",")
        parser.take(")")
    parser.take(";")

    while True:
        kind, value, line = parser.peek()
        if value == "endmodule":
            parser.take()
            return module
        if value in ("input", "output", "inout", "wire"):
            parser.take()
            width = parse_range(parser) if parser.at("[") else None
            while True:
                name = parser.take(kind="name")[1]
                module.declared.add(name)
                if value != "wire":
                    module.directions[name] = value
                if width is not None:
                    module.ranges[name] = width
                if parser.at(","):
                    parser.take(",")
                    continue
                break
            parser.take(";")
        elif value == "assign":
            parser.take()
            left = parse_expression(parser)
            parser.take("=")
            right = parse_expression(parser)
            parser.take(";")
            module.assigns.append((left, right, line))
        elif kind == "name" and value not in KEYWORDS:
            cell = parser.take()[1]
            if parser.at("#"):
                raise NetlistError(f"line {line}: parameters on instance of {cell}")
            instance = parser.take(kind="name")[1]
            parser.take("(")
            pins = {}
            while not parser.at(")"):
                if not parser.at("."):
                    raise NetlistError(f"line {line}: positional connection on {instance}")
                parser.take(".")
                pin = parser.take(kind="name")[1]
                parser.take("(")
                bits = [] if parser.at(")") else parse_expression(parser)
                parser.take(")")
                if pin in pins:
                    raise NetlistError(f"line {line}: pin {pin} of {instance} connected twice")
                pins[pin] = (bits, line)
                if parser.at(","):
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module.instances.append((cell, instance, pins, line))
        else:
            raise NetlistError(f"line {line}: unsupported construct {value!r}")


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = {}
    while not parser.done():
        if not parser.at("module"):
            token = parser.peek()
            raise NetlistError(f"line {token[2]}: unsupported construct {token[1]!r}")
        module = parse_module(parser)
        modules[module.name] = module
    if not modules:
        raise NetlistError("no module in the netlist")
    return modules


def expand(module, bits):
    """Turn whole-vector references into single bits, most significant first."""
    result = []
    for kind, name, index in bits:
        if kind == "const":
            result.append(("1'b%d" % name, None))
            continue
        if name not in module.declared:
            raise NetlistError(f"net {name} is not declared")
        if kind == "bit":
            high, low = module.ranges.get(name, (None, None))
            if high is None or not min(high, low) <= index <= max(high, low):
                raise NetlistError(f"bit {index} of {name} is outside its declaration")
            result.append((name, index))
        elif name in module.ranges:
            high, low = module.ranges[name]
            step = -1 if high >= low else 1
            result.extend((name, i) for i in range(high, low + step, step))
        else:
            result.append((name, None))
    return result


def read_cell_pins(spice_path):
    pins = {}
    lines = Path(spice_path).read_text().splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()
            following = number + 1
            while following < len(lines) and lines[following].startswith("+"):
                words.extend(lines[following][1:].split())
                following += 1
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"{spice_path}: no .subckt found")
    return pins


def is_constant(bit):
    return bit[0].startswith("1'b")


def flat_port_name(name, index):
    if index is None:
        return name
    return f"{name}_{index}" if name[-1].isdigit() else f"{name}{index}"


def node_name(name, index):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not base[0].isalpha():
        base = "n" + base
    return base if index is None else f"{base}_{index}"


def convert(verilog_text, cell_pins, top, subckt, source_name, cells_name):
    modules = parse_verilog(verilog_text)
    if top not in modules:
        raise NetlistError(f"top module {top} not in the netlist")
    if len(modules) > 1:
        others = ", ".join(sorted(set(modules) - {top}))
        raise NetlistError(f"netlist is not flat: modules {others} besides {top}")
    module = modules[top]

    for name in module.port_order:
        if name not in module.directions:
            raise NetlistError(f"port {name} has no direction")

    # Join nets tied by assign statements
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    def join(a, b, line):
        a, b = find(a), find(b)
        if a == b:
            return
        if is_constant(a) and is_constant(b):
            raise NetlistError(f"line {line}: constants {a[0]} and {b[0]} joined")
        if is_constant(a):
            a, b = b, a
        parent[a] = b

    for left, right, line in module.assigns:
        left_bits = expand(module, left)
        right_bits = expand(module, right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"line {line}: assign of {len(right_bits)} bits to {len(left_bits)}")
        for a, b in zip(left_bits, right_bits):
            if is_constant(a):
                raise NetlistError(f"line {line}: assign to a constant")
            join(a, b, line)

    # Name each net, after its port where it has one
    port_bits = []
    for name in module.port_order:
        bits = expand(module, [("whole", name, 0)])
        port_bits.extend(reversed(bits))
    names = {}
    for bit in port_bits:
        root = find(bit)
        if is_constant(root):
            raise NetlistError(f"port {flat_port_name(*bit)} is tied to constant {root[0]}")
        if root in names:
            raise NetlistError(
                f"ports {names[root]} and {flat_port_name(*bit)} are the same net")
        names[root] = flat_port_name(*bit)
    for supply in SUPPLY_PORTS:
        if supply in names.values():
            raise NetlistError(f"port name {supply} clashes with a supply")

    used = set(names.values()) | set(SUPPLY_PORTS)

    def net(bit, where):
        root = find(bit)
        if is_constant(root):
            raise NetlistError(f"{where} is tied to constant {root[0]}; tie it with a cell")
        if root not in names:
            candidate = node_name(*root)
            while candidate in used:
                candidate += "_"
            used.add(candidate)
            names[root] = candidate
        return names[root]

    # Instantiate the cells
    body = []
    counts = {}
    spare = 0
    drivers = {}
    loads = {}
    for cell, instance, pins, line in module.instances:
        if cell not in cell_pins:
            raise NetlistError(f"line {line}: cell {cell} ({instance}) is not in {cells_name}")
        order = cell_pins[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"line {line}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                if pin in pins:
                    raise NetlistError(f"line {line}: power pin {pin} of {instance} is connected")
                nodes.append(POWER_PINS[pin])
                continue
            bits, pin_line = pins.get(pin, ([], line))
            bits = expand(module, bits)
            if len(bits) > 1:
                raise NetlistError(f"line {pin_line}: pin {pin} of {instance} has {len(bits)} bits")
            if not bits:
                if pin in OUTPUT_PINS:
                    spare += 1
                    nodes.append(f"open_{spare}")
                    continue
                raise NetlistError(f"line {pin_line}: input pin {pin} of {instance} is unconnected")
            node = net(bits[0], f"line {pin_line}: pin {pin} of {instance}")
            if pin in OUTPUT_PINS:
                if node in drivers:
                    raise NetlistError(
                        f"line {pin_line}: {node} is driven by {drivers[node]} and {instance}")
                drivers[node] = instance
            else:
                loads.setdefault(node, instance)
            nodes.append(node)
        body.append(f"X{node_name(instance, None)} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    if not body:
        raise NetlistError(f"module {top} instantiates no cell")

    # Check every net has exactly one source
    inputs = {flat_port_name(*bit) for bit in port_bits if module.directions[bit[0]] == "input"}
    outputs = [flat_port_name(*bit) for bit in port_bits if module.directions[bit[0]] == "output"]
    for node in sorted(inputs & set(drivers)):
        raise NetlistError(f"input port {node} is driven by {drivers[node]}")
    for node in outputs:
        if node not in drivers:
            raise NetlistError(f"output port {node} has no driver")
    for node, instance in sorted(loads.items()):
        if node not in drivers and node not in inputs and node not in outputs:
            raise NetlistError(f"net {node} at {instance} has no driver")

    ports = SUPPLY_PORTS + [flat_port_name(*bit) for bit in port_bits]
    header = [
        f"* {subckt}: generated by tools/verilog_to_spice.py from {source_name}; do not edit",
        f"* Instantiates the kit cells of {cells_name}, {len(body)} cells",
        "* Bus ports are flattened least significant bit first: a[0] becomes a0, and b1[0]",
        "* becomes b1_0 after a name that ends in a digit",
        "",
    ]
    lines = header + wrap(f".subckt {subckt} " + " ".join(ports))
    lines += body
    lines += [f".ends {subckt}", ""]
    return "\n".join(lines), counts


def wrap(line, width=100):
    words = line.split()
    lines = []
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    lines.append(current)
    return lines


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("netlist", help="flat gate-level Verilog from yosys")
    arguments.add_argument("--cells", required=True, help="kit cell SPICE file")
    arguments.add_argument("--top", required=True, help="top module")
    arguments.add_argument("--subckt", required=True, help="name of the subcircuit")
    arguments.add_argument("-o", "--output", required=True, help="SPICE file to write")
    options = arguments.parse_args(argv)

    try:
        print(f"verilog_to_spice: reading {options.cells}")
        cell_pins = read_cell_pins(options.cells)
        print(f"verilog_to_spice: converting {options.netlist}")
        text, counts = convert(Path(options.netlist).read_text(), cell_pins, options.top,
                               options.subckt, options.netlist, Path(options.cells).name)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text(text)
    for cell in sorted(counts):
        print(f"verilog_to_spice: {counts[cell]:4d} {cell}")
    print(f"verilog_to_spice: wrote {options.output}, {sum(counts.values())} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
