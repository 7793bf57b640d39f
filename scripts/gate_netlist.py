#!/usr/bin/env python3
"""Turn a Yosys gate-level Verilog netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
POWER_NET = "vdd"
GROUND_NET = "vss"
DEFAULT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# Cell library

def read_cell_pins(path):
    """Return {cell name (lower case): [pin, ...]} from the .subckt lines of a SPICE file."""
    if not os.path.isfile(path):
        raise NetlistError(f"cell SPICE file not found: {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        raw_lines = handle.read().splitlines()

    # Join continuation lines
    lines = []
    for text in raw_lines:
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    cells = {}
    for text in lines:
        fields = text.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        pins = [field for field in fields[2:] if "=" not in field]
        cells[fields[1].lower()] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# Verilog tokens

TOKEN_PATTERN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+\s*'\s*[bBhHdDoO]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=#])
    """,
    re.VERBOSE,
)


def strip_comments(text):
    """Blank out comments and attributes, keeping line breaks for error messages."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", blank, text)


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if not match:
            snippet = text[position:].split("\n", 1)[0].strip()
            raise NetlistError(f"{path}:{line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        if kind != "space":
            tokens.append((kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


class TokenStream:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def take(self):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError(f"{self.path}: unexpected end of file")
        self.index += 1
        return token

    def expect(self, value):
        token = self.take()
        if token[1] != value:
            self.fail(token, f"expected '{value}'")
        return token

    def expect_kind(self, kind):
        token = self.take()
        if token[0] != kind:
            self.fail(token, f"expected a {kind}")
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def fail(self, token, message):
        raise NetlistError(f"{self.path}:{token[2]}: {message}, found '{token[1]}'")


# Verilog module

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []


def parse_range(stream):
    """Parse an optional [msb:lsb] and return the bit indices, most significant first."""
    if not stream.accept("["):
        return None
    msb = int(stream.expect_kind("number")[1])
    stream.expect(":")
    lsb = int(stream.expect_kind("number")[1])
    stream.expect("]")
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def constant_bits(token, stream):
    text = re.sub(r"\s|_", "", token[1])
    width_text, value_text = text.split("'")
    width = int(width_text)
    base = {"b": 2, "h": 16, "d": 10, "o": 8}[value_text[0].lower()]
    digits = value_text[1:]
    if re.search(r"[xXzZ?]", digits):
        stream.fail(token, "undefined constant")
    value = int(digits, base)
    if width < 1 or value >= 1 << width:
        stream.fail(token, "constant does not fit its width")
    return ["1'b1" if (value >> bit) & 1 else "1'b0" for bit in reversed(range(width))]


def parse_expression(stream, module):
    """Return the bits of a net expression, most significant first."""
    token = stream.peek()
    if token[1] == "{" and token[0] == "symbol":
        stream.take()
        bits = parse_expression(stream, module)
        while stream.accept(","):
            bits += parse_expression(stream, module)
        stream.expect("}")
        return bits
    if token[0] == "constant":
        stream.take()
        return constant_bits(token, stream)
    if token[0] != "name":
        stream.fail(token, "expected a net")
    stream.take()
    name = token[1]
    if name not in module.widths:
        stream.fail(token, "net is not declared")
    indices = module.widths[name]
    if not stream.accept("["):
        if indices is None:
            return [name]
        return [f"{name}[{index}]" for index in indices]
    if indices is None:
        stream.fail(token, "bit select on a scalar net")
    msb = int(stream.expect_kind("number")[1])
    lsb = msb
    if stream.accept(":"):
        lsb = int(stream.expect_kind("number")[1])
    stream.expect("]")
    step = -1 if msb >= lsb else 1
    selected = list(range(msb, lsb + step, step))
    if any(index not in indices for index in selected):
        stream.fail(token, "bit select out of range")
    return [f"{name}[{index}]" for index in selected]


def parse_declaration(stream, module, keyword):
    indices = parse_range(stream)
    while True:
        token = stream.expect_kind("name")
        name = token[1]
        known = module.widths.get(name, "undeclared")
        if known != "undeclared" and known != indices:
            stream.fail(token, "net declared twice with different widths")
        module.widths[name] = indices
        if keyword in ("input", "output", "inout"):
            if name not in module.ports:
                stream.fail(token, "direction given for a name that is not a port")
            module.directions[name] = keyword
        if not stream.accept(","):
            break
    stream.expect(";")


def parse_instance(stream, module, cell_token):
    if stream.peek()[1] == "#":
        stream.fail(stream.peek(), "parameter overrides are not supported")
    instance_token = stream.expect_kind("name")
    stream.expect("(")
    pins = {}
    if not stream.accept(")"):
        while True:
            stream.expect(".")
            pin_token = stream.expect_kind("name")
            stream.expect("(")
            if stream.accept(")"):
                raise NetlistError(
                    f"{stream.path}:{pin_token[2]}: pin {pin_token[1]} of {instance_token[1]} "
                    "is unconnected")
            bits = parse_expression(stream, module)
            stream.expect(")")
            if len(bits) != 1:
                stream.fail(pin_token, f"pin connects {len(bits)} bits")
            if pin_token[1].upper() in pins:
                stream.fail(pin_token, "pin connected twice")
            pins[pin_token[1].upper()] = bits[0]
            if not stream.accept(","):
                break
        stream.expect(")")
    stream.expect(";")
    module.instances.append((cell_token[1], instance_token[1], pins, cell_token[2]))


def parse_module(stream):
    stream.expect("module")
    module = Module(stream.expect_kind("name")[1])
    stream.expect("(")
    if not stream.accept(")"):
        while True:
            module.ports.append(stream.expect_kind("name")[1])
            if not stream.accept(","):
                break
        stream.expect(")")
    stream.expect(";")

    while True:
        token = stream.take()
        keyword = token[1]
        if token[0] != "name":
            stream.fail(token, "expected a statement")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            parse_declaration(stream, module, keyword)
        elif keyword == "assign":
            left = parse_expression(stream, module)
            stream.expect("=")
            right = parse_expression(stream, module)
            stream.expect(";")
            if len(left) != len(right):
                stream.fail(token, f"assign of {len(right)} bits to {len(left)} bits")
            module.assigns.extend(zip(left, right))
        elif keyword in ("reg", "always", "initial", "module", "function", "generate"):
            stream.fail(token, "not a gate-level statement")
        else:
            parse_instance(stream, module, token)

    missing = [port for port in module.ports if port not in module.directions]
    if missing:
        raise NetlistError(f"{stream.path}: module {module.name} has no direction for "
                           f"port {', '.join(missing)}")
    return module


def read_verilog(path):
    if not os.path.isfile(path):
        raise NetlistError(f"gate netlist not found: {path}")
    with open(path, encoding="utf-8") as handle:
        text = strip_comments(handle.read())
    stream = TokenStream(tokenize(text, path), path)
    modules = []
    while stream.peek()[0] != "end":
        modules.append(parse_module(stream))
    if not modules:
        raise NetlistError(f"{path}: no module found")
    return modules


# Net naming

class NetMap:
    """Merge nets joined by assign statements and give each one a SPICE name."""

    def __init__(self, module):
        self.parent = {}
        self.module = module
        for left, right in module.assigns:
            self.union(left, right)

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        root = bit
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[bit] != root:
            self.parent[bit], bit = root, self.parent[bit]
        return root

    def union(self, first, second):
        first_root = self.find(first)
        second_root = self.find(second)
        if first_root != second_root:
            self.parent[second_root] = first_root

    def build_names(self):
        """Pick one SPICE name per merged net, preferring supplies, then ports."""
        port_bits = []
        for port in self.module.ports:
            indices = self.module.widths[port]
            if indices is None:
                port_bits.append(port)
            else:
                port_bits.extend(f"{port}[{index}]" for index in indices)
        self.port_bits = port_bits

        groups = {}
        for bit in list(self.parent) + port_bits + ["1'b0", "1'b1"]:
            groups.setdefault(self.find(bit), set()).add(bit)

        self.names = {}
        self.links = []
        used = {}
        for members in groups.values():
            constants = [bit for bit in members if bit in ("1'b0", "1'b1")]
            if len(constants) > 1:
                raise NetlistError("a net is tied to both 1'b0 and 1'b1")
            ports = [bit for bit in port_bits if bit in members]
            if constants:
                name = POWER_NET if constants[0] == "1'b1" else GROUND_NET
                links = ports
            elif ports:
                name = spice_name(ports[0])
                links = ports[1:]
            else:
                name = spice_name(sorted(members)[0])
                links = []
            key = name.lower()
            if key in used and used[key] is not members:
                raise NetlistError(f"net names collide in SPICE: {name}")
            used[key] = members
            for bit in members:
                self.names[bit] = name
            # Ports merged with a constant or with another port keep their own node.
            for port_bit in links:
                self.links.append((spice_name(port_bit), name))
                key = spice_name(port_bit).lower()
                if key in used and used[key] is not members:
                    raise NetlistError(f"net names collide in SPICE: {port_bit}")
                used[key] = members
        return self

    def name(self, bit):
        return self.names[bit]


def spice_name(bit):
    if bit == "1'b1":
        return POWER_NET
    if bit == "1'b0":
        return GROUND_NET
    return re.sub(r"[^A-Za-z0-9_]", "_", bit)


# SPICE output

def convert(module, cells, cells_path, source_path, script_name):
    for bit in module.ports:
        if spice_name(bit).lower() in (POWER_NET, GROUND_NET):
            raise NetlistError(f"port {bit} clashes with the supply names")

    nets = NetMap(module)
    for _cell, _instance, pins, _line in module.instances:
        for bit in pins.values():
            nets.find(bit)
    nets.build_names()

    port_names = [spice_name(bit) for bit in nets.port_bits]
    lines = [
        f"* {module.name} gate-level netlist, generated by {script_name}",
        f"* from {source_path}",
        f".include {os.path.abspath(cells_path)}",
        "",
        f".subckt {module.name} {' '.join(port_names)} {POWER_NET} {GROUND_NET}",
    ]

    instance_names = set()
    for cell, instance, pins, line in module.instances:
        cell_pins = cells.get(cell.lower())
        if cell_pins is None:
            raise NetlistError(f"{source_path}:{line}: unknown cell {cell} (instance {instance})")
        upper_pins = [pin.upper() for pin in cell_pins]
        extra = sorted(set(pins) - set(upper_pins))
        if extra:
            raise NetlistError(f"{source_path}:{line}: cell {cell} has no pin {', '.join(extra)}")
        nodes = []
        for pin in upper_pins:
            if pin in SUPPLY_PINS:
                if pin in pins:
                    raise NetlistError(f"{source_path}:{line}: supply pin {pin} of {instance} "
                                       "is connected in the netlist")
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(nets.name(pins[pin]))
            else:
                raise NetlistError(f"{source_path}:{line}: pin {pin} of {instance} ({cell}) "
                                   "is unconnected")
        element = "X" + spice_name(instance)
        if element.lower() in instance_names:
            raise NetlistError(f"{source_path}:{line}: instance names collide in SPICE: {element}")
        instance_names.add(element.lower())
        lines.append(f"{element} {' '.join(nodes)} {cell}")

    # A zero-volt source joins a port to a constant or to another port.
    for index, (port, node) in enumerate(nets.links):
        lines.append(f"Vlink{index} {port} {node} 0")

    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level Verilog written by Yosys")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="cell SPICE file (default: the kit's under $PDK_ROOT)")
    parser.add_argument("--top", help="module to convert when the file holds several")
    args = parser.parse_args(argv)

    try:
        cells_path = args.cells
        if cells_path is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise NetlistError("PDK_ROOT is not set and --cells is not given")
            cells_path = os.path.join(pdk_root, DEFAULT_CELLS)
        cells = read_cell_pins(cells_path)
        modules = read_verilog(args.verilog)
        if args.top:
            chosen = [module for module in modules if module.name == args.top]
            if not chosen:
                raise NetlistError(f"{args.verilog}: no module {args.top}")
        elif len(modules) > 1:
            raise NetlistError(f"{args.verilog}: several modules, choose one with --top")
        else:
            chosen = modules
        text = convert(chosen[0], cells, cells_path, args.verilog, "scripts/gate_netlist.py")
    except NetlistError as error:
        print(f"gate_netlist: error: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
