#!/usr/bin/env python3
"""Write a SPICE netlist from a flat Yosys gate-level Verilog netlist.

The instances are bound to the subcircuits of the standard-cell SPICE library,
whose definitions are copied into the output. The cell supplies VDD and VSS
are tied to the subcircuit ports vddd and gnd.
"""

import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field

SUPPLY_MAP = {"VDD": "vddd", "VSS": "gnd"}
RESERVED_NODES = {"vddd", "gnd", "0"}
UNSUPPORTED = {"reg", "always", "initial", "parameter", "localparam", "defparam", "generate",
               "function", "task", "supply0", "supply1", "tri", "wand", "wor", "specify"}


class NetlistError(Exception):
    pass


# verilog tokens

TOKEN_PATTERN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<identifier>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.=\#])
    """,
    re.VERBOSE | re.DOTALL,
)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"line {line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "block_comment" and "*/" not in value:
            raise NetlistError(f"line {line}: unterminated comment")
        if kind not in ("space", "line_comment", "block_comment", "attribute"):
            if kind == "escaped":
                kind, value = "identifier", value[1:]
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


# verilog netlist

@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return None

    def next(self):
        token = self.peek()
        if token is None:
            raise NetlistError("unexpected end of netlist")
        self.index += 1
        return token

    def expect(self, text):
        token = self.next()
        if token.text != text:
            raise NetlistError(f"line {token.line}: expected '{text}', found '{token.text}'")
        return token

    def identifier(self):
        token = self.next()
        if token.kind != "identifier":
            raise NetlistError(f"line {token.line}: expected a name, found '{token.text}'")
        return token.text

    def integer(self):
        token = self.next()
        if token.kind != "number":
            raise NetlistError(f"line {token.line}: expected a number, found '{token.text}'")
        return int(token.text)

    def modules(self):
        modules = []
        while self.peek() is not None:
            token = self.next()
            if token.text != "module":
                raise NetlistError(f"line {token.line}: expected 'module', found '{token.text}'")
            modules.append(self.module())
        return modules

    def module(self):
        module = Module(self.identifier())
        if self.peek() is not None and self.peek().text == "(":
            self.next()
            if self.peek().text != ")":
                module.ports.append(self.identifier())
                while self.peek().text == ",":
                    self.next()
                    module.ports.append(self.identifier())
            self.expect(")")
        self.expect(";")

        while True:
            token = self.next()
            if token.text == "endmodule":
                break
            if token.text in ("input", "output", "inout"):
                self.declaration(module, token.text)
            elif token.text == "wire":
                self.declaration(module, None)
            elif token.text == "assign":
                left = self.expression()
                self.expect("=")
                right = self.expression()
                self.expect(";")
                module.assigns.append((left, right, token.line))
            elif token.text in UNSUPPORTED:
                raise NetlistError(f"line {token.line}: '{token.text}' is not a gate-level construct")
            elif token.kind == "identifier":
                self.instance(module, token)
            else:
                raise NetlistError(f"line {token.line}: unexpected '{token.text}'")

        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"module {module.name}: port '{port}' has no direction")
        return module

    def declaration(self, module, direction):
        line = self.peek().line
        if direction and self.peek().text == "wire":
            self.next()
        bounds = None
        if self.peek().text == "[":
            self.next()
            msb = self.integer()
            self.expect(":")
            lsb = self.integer()
            self.expect("]")
            bounds = (msb, lsb)
        names = [self.identifier()]
        while self.peek().text == ",":
            self.next()
            names.append(self.identifier())
        self.expect(";")

        for name in names:
            if name in module.ranges and module.ranges[name] != bounds:
                raise NetlistError(f"line {line}: '{name}' declared again with another width")
            module.ranges[name] = bounds
            if direction:
                if name not in module.ports:
                    raise NetlistError(f"line {line}: '{name}' is not in the port list")
                module.directions[name] = direction

    def instance(self, module, cell_token):
        if self.peek().text == "#":
            raise NetlistError(f"line {cell_token.line}: parameters on cell '{cell_token.text}' are not supported")
        instance = Instance(cell_token.text, self.identifier(), cell_token.line)
        self.expect("(")
        if self.peek().text != ")":
            while True:
                token = self.next()
                if token.text != ".":
                    raise NetlistError(f"line {token.line}: instance '{instance.name}' must connect pins by name")
                pin = self.identifier()
                self.expect("(")
                bits = []
                if self.peek().text != ")":
                    bits = self.expression()
                self.expect(")")
                if pin in instance.pins:
                    raise NetlistError(f"line {token.line}: pin '{pin}' of '{instance.name}' connected twice")
                instance.pins[pin] = (bits, token.line)
                if self.peek().text != ",":
                    break
                self.next()
        self.expect(")")
        self.expect(";")
        module.instances.append(instance)

    def expression(self):
        token = self.next()
        if token.text == "{":
            bits = self.expression()
            while self.peek().text == ",":
                self.next()
                bits += self.expression()
            self.expect("}")
            return bits
        if token.kind == "constant":
            return constant_bits(token)
        if token.kind == "identifier":
            if self.peek() is not None and self.peek().text == "[":
                self.next()
                msb = self.integer()
                lsb = msb
                if self.peek().text == ":":
                    self.next()
                    lsb = self.integer()
                self.expect("]")
                return [("select", token.text, msb, lsb, token.line)]
            return [("whole", token.text, token.line)]
        raise NetlistError(f"line {token.line}: unexpected '{token.text}' in an expression")


def constant_bits(token):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", token.text)
    if not match or not match.group(1):
        raise NetlistError(f"line {token.line}: unsized constant '{token.text}'")
    width = int(match.group(1))
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "")
    if base != "b":
        try:
            value = int(digits, {"o": 8, "d": 10, "h": 16}[base])
        except ValueError:
            raise NetlistError(f"line {token.line}: constant '{token.text}' has unknown bits") from None
        digits = format(value, "b")
    digits = digits.rjust(width, digits[0] if digits[0] in "xXzZ" else "0")[-width:]
    return [("constant", digit.lower(), token.line) for digit in digits]


def expand(module, bits):
    """Resolve parsed expression bits into (name, index) keys or constants."""
    result = []
    for bit in bits:
        if bit[0] == "constant":
            result.append(("constant", bit[1]))
            continue
        name, line = bit[1], bit[-1]
        if name not in module.ranges:
            raise NetlistError(f"line {line}: unknown net '{name}'")
        bounds = module.ranges[name]
        if bit[0] == "whole":
            if bounds is None:
                result.append((name, None))
            else:
                result += [(name, index) for index in span(*bounds)]
            continue
        if bounds is None:
            raise NetlistError(f"line {line}: '{name}' is not a bus")
        low, high = sorted(bounds)
        for index in span(bit[2], bit[3]):
            if not low <= index <= high:
                raise NetlistError(f"line {line}: index {index} outside '{name}'")
            result.append((name, index))
    return result


def span(first, last):
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


# cell library

def read_cells(path):
    cells = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    current = None
    for line in lines:
        stripped = line.strip()
        lowered = stripped.lower()
        if current is None:
            if lowered.startswith(".subckt"):
                words = stripped.split()
                if len(words) < 2:
                    raise NetlistError(f"{path}: .subckt without a name")
                current = {"name": words[1], "ports": [w for w in words[2:] if "=" not in w],
                           "text": [line], "header": True}
            continue
        current["text"].append(line)
        if current["header"] and stripped.startswith("+"):
            current["ports"] += [w for w in stripped[1:].split() if "=" not in w]
            continue
        current["header"] = False
        if lowered.startswith(".ends"):
            if current["name"] in cells:
                raise NetlistError(f"{path}: cell '{current['name']}' defined twice")
            cells[current["name"]] = (current["ports"], "\n".join(current["text"]))
            current = None
    if current is not None:
        raise NetlistError(f"{path}: cell '{current['name']}' has no .ends")
    return cells


# spice writer

def node_name(key):
    name, index = key
    text = name if index is None else f"{name}{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def verilog_name(key):
    name, index = key
    return name if index is None else f"{name}[{index}]"


class Nets:
    """Union of net bits joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def build(module, cells):
    nets = Nets()
    port_bits = []
    for port in module.ports:
        bits = expand(module, [("whole", port, 0)])
        port_bits += bits
        for bit in bits:
            nets.find(bit)
    for name in module.ranges:
        for bit in expand(module, [("whole", name, 0)]):
            nets.find(bit)

    for left, right, line in module.assigns:
        left_bits = expand(module, left)
        right_bits = expand(module, right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"line {line}: assign joins {len(left_bits)} bits to {len(right_bits)}")
        for target, source in zip(left_bits, right_bits):
            if target[0] == "constant":
                raise NetlistError(f"line {line}: assign to a constant")
            nets.join(target, source)

    # a name for every group of joined bits
    groups = {}
    for key in list(nets.parent):
        groups.setdefault(nets.find(key), []).append(key)
    port_set = set(port_bits)
    names = {}
    used = {}
    for root, members in groups.items():
        constants = [m for m in members if m[0] == "constant"]
        wires = [m for m in members if m[0] != "constant"]
        if constants:
            shown = ", ".join(node_name(m) for m in wires) or "an instance pin"
            raise NetlistError(f"constant 1'b{constants[0][1]} drives {shown}; "
                               "constants must be tie cells before conversion")
        ports = [m for m in wires if m in port_set]
        if len(ports) > 1:
            shown = ", ".join(node_name(m) for m in ports)
            raise NetlistError(f"ports {shown} are joined by assign statements")
        if ports:
            chosen = ports[0]
        else:
            chosen = min(wires, key=lambda m: (m[0].startswith("_"), node_name(m)))
        text = node_name(chosen)
        if text.lower() in RESERVED_NODES:
            raise NetlistError(f"net '{text}' would take a reserved node name")
        if text.lower() in used:
            raise NetlistError(f"nets '{used[text.lower()]}' and '{verilog_name(chosen)}' "
                               f"both map to node '{text}'")
        used[text.lower()] = verilog_name(chosen)
        for member in members:
            names[member] = text

    lines = []
    seen_instances = {}
    cell_count = {}
    for instance in module.instances:
        if instance.cell not in cells:
            raise NetlistError(f"line {instance.line}: cell '{instance.cell}' of '{instance.name}' "
                               "is not in the cell library")
        ports = cells[instance.cell][0]
        instance_node = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.name)
        if instance_node.lower() in seen_instances:
            raise NetlistError(f"line {instance.line}: instance '{instance.name}' clashes with "
                               f"'{seen_instances[instance_node.lower()]}'")
        seen_instances[instance_node.lower()] = instance.name

        for pin in instance.pins:
            if pin in SUPPLY_MAP:
                raise NetlistError(f"line {instance.line}: supply pin {pin} of '{instance.name}' "
                                   "is connected in the netlist")
            if pin not in ports:
                raise NetlistError(f"line {instance.line}: '{instance.cell}' has no pin '{pin}' "
                                   f"(instance '{instance.name}')")
        nodes = []
        for port in ports:
            if port in SUPPLY_MAP:
                nodes.append(SUPPLY_MAP[port])
                continue
            if port not in instance.pins or not instance.pins[port][0]:
                raise NetlistError(f"line {instance.line}: pin '{port}' of '{instance.name}' "
                                   "is unconnected")
            bits, line = instance.pins[port]
            bits = expand(module, bits)
            if len(bits) != 1:
                raise NetlistError(f"line {line}: pin '{port}' of '{instance.name}' "
                                   f"is connected to {len(bits)} bits")
            if bits[0][0] == "constant":
                raise NetlistError(f"line {line}: pin '{port}' of '{instance.name}' is tied to "
                                   f"constant 1'b{bits[0][1]}; constants must be tie cells")
            nodes.append(names[bits[0]])
        lines.append(" ".join([instance_node] + nodes + [instance.cell]))
        cell_count[instance.cell] = cell_count.get(instance.cell, 0) + 1

    header = [node_name(key) for key in port_bits] + ["vddd", "gnd"]
    return header, lines, cell_count


def convert(verilog_text, cells, top):
    modules = Parser(tokenize(verilog_text)).modules()
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    module = modules[0]
    if top and module.name != top:
        raise NetlistError(f"module is '{module.name}', expected '{top}'")
    header, lines, cell_count = build(module, cells)

    output = [f"* {module.name}, converted from a gate-level netlist", ""]
    for cell in sorted(cell_count):
        output += [cells[cell][1], ""]
    output.append(" ".join([".subckt", module.name] + header))
    output += lines
    output += [".ends", ""]
    return "\n".join(output), cell_count


def write_atomically(path, text):
    # a failed run must leave no partial netlist for make to pick up
    folder = os.path.dirname(os.path.abspath(path))
    with tempfile.NamedTemporaryFile("w", dir=folder, delete=False, suffix=".tmp") as handle:
        handle.write(text)
    os.replace(handle.name, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="flat gate-level netlist from Yosys")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cells", required=True, help="standard-cell SPICE library")
    parser.add_argument("--top", help="expected module name")
    arguments = parser.parse_args()

    try:
        with open(arguments.verilog) as handle:
            verilog_text = handle.read()
        cells = read_cells(arguments.cells)
        text, cell_count = convert(verilog_text, cells, arguments.top)
        write_atomically(arguments.spice, text)
    except (NetlistError, OSError) as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1

    total = sum(cell_count.values())
    summary = ", ".join(f"{cell} {count}" for cell, count in sorted(cell_count.items()))
    print(f"spice_netlist: {total} instances ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
