#!/usr/bin/env python3
# babreg trim logic as kit cells in SPICE

import argparse
import os
import re
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
DEFAULT_CELLS = PDK / "spice" / "sky130_fd_sc_hd.spice"
DEFAULT_LIBERTY = PDK / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

SUPPLIES = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VIN"}

# ngspice takes 0 and gnd as ground and folds case
RESERVED = {"0", "gnd", "vin", "vss"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<directive>`[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.S | re.X)


class NetlistError(Exception):
    pass


def tokens(text, path):
    """Tokens of a Verilog netlist as (kind, text, line), escaped names without the backslash."""
    result, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "escaped":
            result.append(("escaped", value[1:], line))
        elif kind == "constant":
            result.append(("constant", re.sub(r"\s", "", value), line))
        elif kind == "directive" and not re.match(r"`(timescale|default_nettype|celldefine|endcelldefine)\b", value):
            raise NetlistError(f"{path}:{line}: compiler directive {value.split()[0]} is not supported")
        elif kind not in ("space", "comment", "directive"):
            result.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return result


def constant_bits(text):
    """Bits of a sized binary, octal, hex or decimal constant, MSB first."""
    size, rest = text.split("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise NetlistError(f"constant {text} is not a number")
        bits = bin(int(digits))[2:]
    else:
        width = {"b": 1, "o": 3, "h": 4}[base]
        if re.search(r"[xz?]", digits):
            raise NetlistError(f"constant {text} holds x or z bits")
        bits = "".join(format(int(digit, 16), f"0{width}b") for digit in digits)
    if size:
        size = int(size)
        bits = bits[-size:] if len(bits) >= size else bits.rjust(size, "0")
    return list(bits)


class Parser:
    def __init__(self, text, path):
        self.tokens = tokens(text, path)
        self.path = path
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "end of file", self.tokens[-1][2] if self.tokens else 1)

    def fail(self, message):
        raise NetlistError(f"{self.path}:{self.peek()[2]}: {message}")

    def take(self, text=None, kind=None):
        token = self.peek()
        found = "name" if token[0] == "escaped" else token[0]
        if (text is not None and token[1] != text) or (kind is not None and found != kind):
            wanted = repr(text) if text is not None else f"a {kind}"
            self.fail(f"expected {wanted}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def next_is(self, text):
        return self.peek()[1] == text and self.peek()[0] in ("symbol", "name")

    def number(self):
        return int(self.take(kind="number"))


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        """Indices of a declared net, MSB first, or [None] for a scalar."""
        if name not in self.ranges:
            raise NetlistError(f"net {name} is not declared in module {self.name}")
        span = self.ranges[name]
        if span is None:
            return [None]
        left, right = span
        step = -1 if left >= right else 1
        return list(range(left, right + step, step))


def parse_range(parser):
    if not parser.next_is("["):
        return None
    parser.take("[")
    left = parser.number()
    parser.take(":")
    right = parser.number()
    parser.take("]")
    return left, right


def declare(parser, module, name, span):
    if name in module.ranges and module.ranges[name] != span:
        parser.fail(f"{name} is declared twice with different widths")
    module.ranges[name] = span


def parse_declaration(parser, module, keyword):
    span = parse_range(parser)
    while True:
        name = parser.take(kind="name")
        declare(parser, module, name, span)
        if keyword != "wire":
            if name in module.directions and module.directions[name] != keyword:
                parser.fail(f"port {name} is declared both {module.directions[name]} and {keyword}")
            module.directions[name] = keyword
        if parser.next_is(","):
            parser.take(",")
            continue
        parser.take(";")
        return


def parse_expression(parser, module):
    """Bits of a connection or assign side as ("net", name, index) or ("constant", bit), MSB first."""
    kind, text, _ = parser.peek()
    if kind == "constant":
        parser.take()
        return [("constant", bit) for bit in constant_bits(text)]
    if text == "{" and kind == "symbol":
        parser.take("{")
        if parser.peek()[0] == "number":
            parser.fail("replication in a concatenation is not supported")
        bits = parse_expression(parser, module)
        while parser.next_is(","):
            parser.take(",")
            bits += parse_expression(parser, module)
        parser.take("}")
        return bits
    name = parser.take(kind="name")
    if name not in module.ranges:
        parser.fail(f"net {name} is not declared")
    declared = module.bits(name)
    if not parser.next_is("["):
        return [("net", name, index) for index in declared]
    parser.take("[")
    left = parser.number()
    right = left
    if parser.next_is(":"):
        parser.take(":")
        right = parser.number()
    parser.take("]")
    if declared == [None]:
        parser.fail(f"scalar net {name} is indexed")
    for index in (left, right):
        if index not in declared:
            parser.fail(f"bit {index} of {name} is outside its declared range")
    step = -1 if left >= right else 1
    return [("net", name, index) for index in range(left, right + step, step)]


def parse_instance(parser, module, cell):
    line = parser.peek()[2]
    name = parser.take(kind="name")
    parser.take("(")
    pins = {}
    while not parser.next_is(")"):
        if not parser.next_is("."):
            parser.fail(f"instance {name} connects by position, which is not supported")
        parser.take(".")
        pin = parser.take(kind="name")
        if pin in pins:
            parser.fail(f"pin {pin} of instance {name} is connected twice")
        parser.take("(")
        pins[pin] = [] if parser.next_is(")") else parse_expression(parser, module)
        parser.take(")")
        if not parser.next_is(")"):
            parser.take(",")
    parser.take(")")
    parser.take(";")
    module.instances.append((name, cell, pins, line))


def parse_module(parser):
    parser.take("module")
    module = Module(parser.take(kind="name"))

    # read the header, plain names or declarations with a direction
    if parser.next_is("("):
        parser.take("(")
        direction, span = None, None
        while not parser.next_is(")"):
            if parser.peek()[1] in ("input", "output", "inout"):
                direction = parser.take()
                if parser.next_is("wire") or parser.next_is("logic"):
                    parser.take()
                span = parse_range(parser)
            name = parser.take(kind="name")
            module.port_order.append(name)
            if direction:
                declare(parser, module, name, span)
                module.directions[name] = direction
            if not parser.next_is(")"):
                parser.take(",")
        parser.take(")")
    parser.take(";")

    # read declarations, assigns and cell instances
    while not parser.next_is("endmodule"):
        kind, text, line = parser.peek()
        if kind == "end":
            parser.fail(f"module {module.name} has no endmodule")
        if kind not in ("name", "escaped"):
            parser.fail(f"unexpected {text!r}")
        parser.take()
        if kind == "escaped":
            parse_instance(parser, module, text)
        elif text in ("input", "output", "inout", "wire"):
            parse_declaration(parser, module, text)
        elif text == "assign":
            left = parse_expression(parser, module)
            parser.take("=")
            right = parse_expression(parser, module)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"{parser.path}:{line}: assign of {len(right)} bits to {len(left)}")
            module.assigns.append((left, right, line))
        else:
            parse_instance(parser, module, text)
    parser.take("endmodule")

    for name in module.port_order:
        if name not in module.directions:
            raise NetlistError(f"{parser.path}: port {name} of {module.name} has no direction")
    undeclared = [name for name in module.directions if name not in module.port_order]
    if undeclared:
        raise NetlistError(f"{parser.path}: {', '.join(undeclared)} declared as ports but not in the header")
    return module


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    parser = Parser(text, path)
    modules = []
    while parser.peek()[0] != "end":
        modules.append(parse_module(parser))
    if len(modules) != 1:
        raise NetlistError(f"{path} holds {len(modules)} modules, the converter takes one flat module")
    return modules[0]


def rtl_port_order(path, name):
    """Port names of a module as its SystemVerilog header declares them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    header = re.search(rf"\bmodule\s+{re.escape(name)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not header:
        raise NetlistError(f"{path} has no module {name} with a port list")
    names = []
    for entry in header.group(1).split(","):
        match = re.fullmatch(r"\s*(?:(?:input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?(?:\[[^]]*\]\s*)?(\w+)\s*", entry)
        if not match:
            raise NetlistError(f"{path}: cannot read the port {entry.strip()!r} of {name}")
        names.append(match.group(1))
    return names


def cell_definitions(path, wanted):
    """Text of the .subckt blocks of the named cells, in the library's order."""
    blocks, current = [], None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1:
            current = [line] if fields[1] in wanted else None
        elif current is not None:
            current.append(line)
            if fields and fields[0].lower() == ".ends":
                blocks.append("\n".join(current))
                current = None
    return blocks


def read_cells(path):
    """Pin order of every .subckt in the cell library, None for a cell defined twice differently."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins if cells.get(fields[1], pins) == pins else None
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


def read_directions(path):
    """Direction of every signal pin in a Liberty file, by cell and pin."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the Liberty file {path}: {error.strerror}")
    directions, cell, pin = {}, None, None
    pattern = r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)|\bpin\s*\(\s*"?([^")\s]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?'
    for match in re.finditer(pattern, text):
        if match.group(1):
            cell, pin = match.group(1), None
            directions[cell] = {}
        elif match.group(2):
            pin = match.group(2)
        elif cell and pin and pin not in directions[cell]:
            directions[cell][pin] = match.group(3)
    return directions


def legal(name):
    """A node or instance name of letters, digits and underscores."""
    name = re.sub(r"[^A-Za-z0-9_]+", "_", re.sub(r"[^A-Za-z0-9_]+$", "", name)) or "net"
    return "n" + name if name[0].isdigit() else name


class Nodes:
    """Unique SPICE names, compared without case as ngspice does."""

    def __init__(self):
        self.taken = set(RESERVED)

    def claim(self, wanted):
        name, count = wanted, 1
        while name.lower() in self.taken:
            name, count = f"{wanted}_{count}", count + 1
        self.taken.add(name.lower())
        return name


def bit_name(name, index):
    return legal(name) if index is None else f"{legal(name)}{index}"


def resolve_nets(module):
    """SPICE node of every net bit after the assigns are merged, and the port line."""
    parent = {}

    def root(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    # merge the two sides of every assign, constants with the supplies
    for left, right, line in module.assigns:
        for one, other in zip(left, right):
            keys = [("supply", CONSTANTS.get(bit[1])) if bit[0] == "constant" else bit[1:]
                    for bit in (one, other)]
            if ("supply", None) in keys:
                raise NetlistError(f"line {line}: assign of a constant bit that is neither 0 nor 1")
            first, second = root(keys[0]), root(keys[1])
            if first != second:
                parent[second] = first

    # name ports first, then supplies and internal nets in declaration order
    nodes = Nodes()
    names, ports = {}, []
    for port in module.port_order:
        for index in module.bits(port):
            group = root((port, index))
            if group in names:
                raise NetlistError(f"assigns join port bits {names[group]} and {bit_name(port, index)}, "
                                   "which one node cannot carry")
            wanted = bit_name(port, index)
            if wanted.lower() in nodes.taken:
                raise NetlistError(f"port {port} gives node {wanted}, which another port or a supply holds")
            names[group] = nodes.claim(wanted)
            ports.append(names[group])
    for supply in ("VIN", "VSS"):
        group = root(("supply", supply))
        if group in names:
            raise NetlistError(f"an assign ties {names[group]} to {supply}, which a subcircuit cannot carry")
        names[group] = supply
    for net in module.ranges:
        for index in module.bits(net):
            group = root((net, index))
            if group not in names:
                names[group] = nodes.claim(bit_name(net, index))
    return (lambda key: names[root(key)]), nodes, ports


def convert(module, cells, directions, source):
    node, nodes, ports = resolve_nets(module)
    instances = Nodes()
    lines = [f"* Generated by flow/netlist.py from {source}. Do not edit.",
             f".subckt {module.name} VIN VSS {' '.join(ports)}"]
    for name, cell, pins, line in module.instances:
        where = f"instance {name} ({cell}, line {line})"
        if cell not in cells:
            raise NetlistError(f"{where}: the cell library has no {cell}")
        order = cells[cell]
        if order is None:
            raise NetlistError(f"{where}: the cell library defines {cell} twice with different pins")
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise NetlistError(f"{where}: {cell} has no pin {', '.join(unknown)} (its pins are {' '.join(order)})")

        # tie supplies, connect signals, and give an open output its own net
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                if pin in pins:
                    raise NetlistError(f"{where}: supply pin {pin} is connected in the netlist, "
                                       "but the converter ties supplies itself")
                connections.append(SUPPLIES[pin])
                continue
            bits = pins.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"{where}: pin {pin} is given {len(bits)} bits")
            if bits:
                bit = bits[0]
                if bit[0] == "constant":
                    connections.append(CONSTANTS.get(bit[1]) or "")
                    if not connections[-1]:
                        raise NetlistError(f"{where}: pin {pin} is tied to a constant that is neither 0 nor 1")
                else:
                    connections.append(node(bit[1:]))
                continue
            direction = directions.get(cell, {}).get(pin)
            if direction != "output":
                state = f"is an {direction}" if direction else "has no direction in the Liberty file"
                raise NetlistError(f"{where}: pin {pin} is left open and {state}")
            connections.append(nodes.claim(f"{legal(name)}_{pin}"))
        lines.append(f"{instances.claim('X' + legal(name))} {' '.join(connections)} {cell}")
    lines.append(f".ends {module.name}")
    return lines


def main():
    arguments = argparse.ArgumentParser(description="Write a flat Verilog netlist of kit cells as a SPICE subcircuit.")
    arguments.add_argument("netlist", help="flat Verilog netlist, for example 6_final.v")
    arguments.add_argument("output", help="SPICE file to write")
    arguments.add_argument("--cells", default=str(DEFAULT_CELLS), help="cell library in SPICE")
    arguments.add_argument("--liberty", default=str(DEFAULT_LIBERTY), help="Liberty file for pin directions")
    arguments.add_argument("--order", help="RTL whose module header sets the subcircuit's port order")
    options = arguments.parse_args()

    try:
        module = read_netlist(options.netlist)

        # The flow writes the ports in an order of its own, so take the RTL's,
        # which the instance in the macro's netlist follows.
        if options.order:
            order = rtl_port_order(options.order, module.name)
            if sorted(order) != sorted(module.port_order):
                raise NetlistError(f"the ports of {module.name} in {options.netlist} "
                                   f"({' '.join(module.port_order)}) differ from {options.order} ({' '.join(order)})")
            module.port_order = order

        lines = convert(module, read_cells(options.cells), read_directions(options.liberty), options.netlist)

        # Append the cells' own definitions, so the file stands alone.
        used = {cell for _, cell, _, _ in module.instances}
        lines += [""] + cell_definitions(options.cells, used)
    except NetlistError as error:
        sys.exit(f"netlist.py: {error}")

    # write the subcircuit
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text("\n".join(lines) + "\n")
    print(lines[1])

    # count the cells by type
    counts = {}
    for _, cell, _, _ in module.instances:
        counts[cell] = counts.get(cell, 0) + 1
    print(f"wrote {options.output}: {len(module.instances)} cells, {len(counts)} cell types")
    for cell, count in sorted(counts.items()):
        print(f"  {count:4d} {cell}")


if __name__ == "__main__":
    main()
