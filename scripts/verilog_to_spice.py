#!/usr/bin/env python3
"""Convert a Yosys gate-level Verilog netlist into a SPICE subcircuit of kit cells."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<identifier>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]:,;.=])
    """,
    re.VERBOSE,
)


class ConversionError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.DOTALL)
    if "/*" in text:
        raise ConversionError("unterminated block comment")
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            bad = text[position:].split("\n", 1)[0]
            raise ConversionError(f"line {line}: cannot parse {bad.strip()!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
            tokens.append(Token(kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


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
            raise ConversionError("unexpected end of netlist")
        self.index += 1
        return token

    def expect(self, text):
        token = self.next()
        if token.text != text or token.kind not in ("punct", "identifier"):
            raise ConversionError(f"line {token.line}: expected {text!r}, found {token.text!r}")
        return token

    def name(self):
        token = self.next()
        if token.kind not in ("identifier", "escaped"):
            raise ConversionError(f"line {token.line}: expected a name, found {token.text!r}")
        return token

    def integer(self):
        token = self.next()
        if token.kind != "number":
            raise ConversionError(f"line {token.line}: expected a number, found {token.text!r}")
        return int(token.text)

    def range(self):
        if self.peek() is None or self.peek().text != "[":
            return None
        self.expect("[")
        high = self.integer()
        self.expect(":")
        low = self.integer()
        self.expect("]")
        return (high, low)

    def net(self):
        token = self.next()
        if token.kind == "constant":
            raise ConversionError(
                f"line {token.line}: constant {token.text} on a net, tie cells are expected instead"
            )
        if token.kind not in ("identifier", "escaped"):
            raise ConversionError(f"line {token.line}: expected a net, found {token.text!r}")
        bit = None
        if self.peek() is not None and self.peek().text == "[":
            self.expect("[")
            bit = self.integer()
            self.expect("]")
        return (token.text, bit, token.line)


def parse_netlist(text):
    parser = Parser(tokenize(strip_comments(text)))
    module = {"name": None, "ports": [], "directions": {}, "widths": {}, "cells": [], "assigns": []}

    parser.expect("module")
    module["name"] = parser.name().text
    parser.expect("(")
    if parser.peek() is not None and parser.peek().text != ")":
        while True:
            module["ports"].append(parser.name().text)
            if parser.peek() is not None and parser.peek().text == ",":
                parser.next()
                continue
            break
    parser.expect(")")
    parser.expect(";")

    while True:
        token = parser.next()
        if token.kind == "identifier" and token.text == "endmodule":
            break

        if token.kind == "identifier" and token.text in ("input", "output", "inout", "wire"):
            width = parser.range()
            while True:
                name = parser.name()
                previous = module["widths"].get(name.text)
                if previous is not None and previous != width:
                    raise ConversionError(f"line {name.line}: {name.text} declared with two widths")
                module["widths"][name.text] = width
                if token.text != "wire":
                    module["directions"][name.text] = token.text
                separator = parser.next()
                if separator.text == ";":
                    break
                if separator.text != ",":
                    raise ConversionError(f"line {separator.line}: expected ',' or ';', found {separator.text!r}")
            continue

        if token.kind == "identifier" and token.text == "assign":
            left = parser.net()
            parser.expect("=")
            right = parser.net()
            parser.expect(";")
            module["assigns"].append((left, right))
            continue

        if token.kind in ("identifier", "escaped"):
            cell = {"type": token.text, "name": parser.name().text, "line": token.line, "pins": {}}
            parser.expect("(")
            while True:
                parser.expect(".")
                pin = parser.name()
                parser.expect("(")
                if parser.peek() is not None and parser.peek().text == ")":
                    net = None
                else:
                    net = parser.net()
                parser.expect(")")
                if pin.text in cell["pins"]:
                    raise ConversionError(f"line {pin.line}: pin {pin.text} of {cell['name']} given twice")
                cell["pins"][pin.text] = net
                separator = parser.next()
                if separator.text == ")":
                    break
                if separator.text != ",":
                    raise ConversionError(f"line {separator.line}: expected ',' or ')', found {separator.text!r}")
            parser.expect(";")
            module["cells"].append(cell)
            continue

        raise ConversionError(f"line {token.line}: cannot parse statement starting {token.text!r}")

    leftover = parser.peek()
    if leftover is not None:
        raise ConversionError(f"line {leftover.line}: text after endmodule")

    for port in module["ports"]:
        if port not in module["directions"]:
            raise ConversionError(f"port {port} has no direction")
    return module


def read_cell_pins(spice_path):
    cells = {}
    logical_lines = []
    for raw in Path(spice_path).read_text().splitlines():
        if raw.startswith("+") and logical_lines:
            logical_lines[-1] += " " + raw[1:]
        else:
            logical_lines.append(raw)
    for line in logical_lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise ConversionError(f"{spice_path}: no .subckt found")
    return cells


def spice_name(name, bit=None):
    text = name if bit is None else f"{name}_{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def convert(module, cell_pins, buffers, wire_cap=None, source="netlist"):
    widths = module["widths"]

    def net_key(reference):
        name, bit, line = reference
        if name not in widths:
            raise ConversionError(f"line {line}: net {name} is not declared")
        width = widths[name]
        if width is None and bit is not None:
            raise ConversionError(f"line {line}: bit select on scalar net {name}")
        if width is not None:
            if bit is None:
                if width[0] != width[1]:
                    raise ConversionError(f"line {line}: whole bus {name} on a single pin")
                bit = width[0]
            if not min(width) <= bit <= max(width):
                raise ConversionError(f"line {line}: {name}[{bit}] is out of range")
        return (name, bit)

    inputs = [port for port in module["ports"] if module["directions"][port] == "input"]
    outputs = [port for port in module["ports"] if module["directions"][port] == "output"]
    for port in module["ports"]:
        if module["directions"][port] == "inout":
            raise ConversionError(f"inout port {port} is not supported")
        if widths[port] is not None and widths[port][0] != widths[port][1]:
            raise ConversionError(f"port {port} is a bus, only scalar ports are supported")
        if spice_name(port).lower() in SUPPLY_PINS.values():
            raise ConversionError(f"port {port} collides with a supply name")

    missing = [port for port in outputs if port not in buffers and "*" not in buffers]
    if missing:
        raise ConversionError(f"no output buffer given for {', '.join(missing)}")

    # net classes from assign statements
    nets = Nets()
    for left, right in module["assigns"]:
        nets.join(net_key(left), net_key(right))

    # instance pins
    instances = []
    pin_count = {}
    output_roots = {}
    for cell in module["cells"]:
        if cell["type"] not in cell_pins:
            raise ConversionError(f"line {cell['line']}: unknown cell {cell['type']}")
        pins = cell_pins[cell["type"]]
        for pin in cell["pins"]:
            if pin not in pins or pin in SUPPLY_PINS:
                raise ConversionError(f"line {cell['line']}: {cell['type']} has no pin {pin}")
        connections = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
                continue
            reference = cell["pins"].get(pin)
            if reference is None:
                raise ConversionError(f"line {cell['line']}: pin {pin} of {cell['name']} is unconnected")
            key = net_key(reference)
            connections.append(key)
            root = nets.find(key)
            pin_count[root] = pin_count.get(root, 0) + 1
        instances.append((cell, connections))

    # class names: an input port names its class, an output port gets a _core net
    class_name = {}
    port_keys = {port: (port, widths[port][0] if widths[port] else None) for port in module["ports"]}
    for port in inputs:
        root = nets.find(port_keys[port])
        if root in class_name:
            raise ConversionError(f"inputs {class_name[root]} and {port} are shorted")
        class_name[root] = spice_name(port)
    for port in outputs:
        root = nets.find(port_keys[port])
        if pin_count.get(root, 0) == 0 and root not in class_name:
            raise ConversionError(f"output {port} is not connected to any cell")
        class_name.setdefault(root, spice_name(port) + "_core")
        output_roots[port] = root

    reserved = list(class_name.values()) + [spice_name(port) for port in outputs] + list(SUPPLY_PINS.values())
    used = set(reserved)
    if len(used) != len(reserved):
        raise ConversionError("port and internal net names collide")
    for key in sorted(nets.parent, key=lambda item: (item[0], -1 if item[1] is None else item[1])):
        root = nets.find(key)
        if root in class_name:
            continue
        name = spice_name(*key)
        if name in used:
            raise ConversionError(f"net name {name} collides after renaming")
        used.add(name)
        class_name[root] = name

    def resolve(connection):
        if isinstance(connection, str):
            return connection
        return class_name[nets.find(connection)]

    ports = [spice_name(port) for port in module["ports"]] + ["vdd", "vss"]
    lines = [f"* generated from {source}", " ".join([".subckt", module["name"]] + ports)]

    instance_names = set()
    for cell, connections in instances:
        instance = "x" + spice_name(cell["name"])
        if instance in instance_names:
            raise ConversionError(f"instance name {instance} collides after renaming")
        instance_names.add(instance)
        lines.append(" ".join([instance] + [resolve(c) for c in connections] + [cell["type"]]))

    lines.append("")
    lines.append("* output buffers")
    for port in outputs:
        buffer = buffers.get(port, buffers.get("*"))
        if buffer not in cell_pins:
            raise ConversionError(f"unknown buffer cell {buffer}")
        pins = cell_pins[buffer]
        if sorted(pins) != ["A", "VDD", "VSS", "X"]:
            raise ConversionError(f"{buffer} is not a buffer with pins A X VDD VSS")
        root = output_roots[port]
        pin_count[root] = pin_count.get(root, 0) + 1
        wiring = {"A": resolve(root), "X": spice_name(port), "VDD": "vdd", "VSS": "vss"}
        instance = "xout_" + spice_name(port)
        if instance in instance_names:
            raise ConversionError(f"instance name {instance} collides")
        instance_names.add(instance)
        lines.append(" ".join([instance] + [wiring[pin] for pin in pins] + [buffer]))

    if wire_cap:
        lines.append("")
        lines.append("* estimated wire loads")
        for root, count in sorted(pin_count.items(), key=lambda item: class_name[item[0]]):
            if count < 2:
                continue
            name = class_name[root]
            lines.append(f"xwire_{name} {name} vss cparasitic c={wire_cap}")

    lines.append(f".ends {module['name']}")
    return "\n".join(lines) + "\n"


def parse_buffers(entries):
    buffers = {}
    for entry in entries:
        if "=" in entry:
            port, cell = entry.split("=", 1)
        else:
            port, cell = "*", entry
        if not port or not cell:
            raise ConversionError(f"bad --buffer entry {entry!r}")
        buffers[port] = cell
    return buffers


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog written by Yosys")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--buffer", action="append", default=[], metavar="[PORT=]CELL",
                        help="output buffer cell, for every output or for one port")
    parser.add_argument("--wire-cap", help="estimated load on every net with two or more pins, e.g. 3f")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.wire_cap is not None and not re.fullmatch(r"\d+(\.\d+)?[afpn]?", args.wire_cap):
            raise ConversionError(f"bad --wire-cap {args.wire_cap!r}")
        module = parse_netlist(Path(args.netlist).read_text())
        cell_pins = read_cell_pins(args.cells)
        text = convert(module, cell_pins, parse_buffers(args.buffer), args.wire_cap,
                       source=Path(args.netlist).name)
    except (ConversionError, OSError) as error:
        print(f"verilog_to_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
