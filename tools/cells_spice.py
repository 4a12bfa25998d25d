#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of sg13g2 standard cells as one SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLY_PINS = ("VDD", "VSS")
RESERVED = {"0", "gnd"}

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=\#])
""", re.VERBOSE)


class ConversionError(Exception):
    """A netlist that cannot be written as SPICE."""


# KIT VIEWS

def read_subcircuits(path):
    """{cell: [pin, ...]} in the order of each .subckt line of the kit's SPICE."""
    pins = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise ConversionError(f"{path}: no .subckt found")
    return pins


def read_outputs(path):
    """{cell: {output pin, ...}} from the kit's Verilog models."""
    outputs, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").replace(",", " ").split()
        if not words:
            continue
        if words[0] == "module" and len(words) > 1:
            current = words[1].split("(")[0]
            outputs[current] = set()
        elif words[0] == "endmodule":
            current = None
        elif words[0] == "output" and current:
            outputs[current].update(word for word in words[1:] if not word.startswith("["))
    return outputs


# VERILOG

def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found, position = [], 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return found
        match = TOKEN.match(text, position)
        if not match:
            raise ConversionError(f"cannot read the Verilog at '{text[position:position + 30].strip()}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
        position = match.end()


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None)

    def take(self, value=None):
        kind, found = self.peek()
        if found is None:
            raise ConversionError("the Verilog ends early")
        if value is not None and found != value:
            raise ConversionError(f"expected '{value}' in the Verilog, found '{found}'")
        self.index += 1
        return kind, found

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise ConversionError(f"expected a name in the Verilog, found '{value}'")
        return value

    def until(self, stop):
        taken = []
        while self.peek()[1] != stop:
            taken.append(self.take())
        self.take(stop)
        return taken


def parse_range(parser):
    """(msb, lsb) of a declaration, or None for a single bit."""
    if parser.peek()[1] != "[":
        return None
    parser.take("[")
    msb = int(parser.take()[1])
    parser.take(":")
    lsb = int(parser.take()[1])
    parser.take("]")
    return msb, lsb


def bit_indices(width_range):
    msb, lsb = width_range
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def constant_bits(text):
    """'1'b0' as ['0'], '2'b10' as ['1', '0']: most significant first."""
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", text)
    if not match:
        raise ConversionError(f"cannot read the constant {text}")
    width, base, digits = match.groups()
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise ConversionError(f"the constant {text} is not a logic level")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base.lower()])
    width = int(width) if width else max(value.bit_length(), 1)
    if value >= 1 << width:
        raise ConversionError(f"the constant {text} does not fit its width")
    return [str((value >> shift) & 1) for shift in range(width - 1, -1, -1)]


class Module:
    def __init__(self):
        self.name = None
        self.ports = []           # port names in header order
        self.directions = {}      # port name: input, output or inout
        self.ranges = {}          # name: (msb, lsb) or None
        self.instances = []       # (cell, instance, {pin: bit or None})
        self.assigns = []         # (bit, bit), left and right

    def bits(self, name):
        if name not in self.ranges:
            raise ConversionError(f"{name} is not declared")
        width = self.ranges[name]
        return [("net", name)] if width is None else [("net", f"{name}[{index}]") for index in bit_indices(width)]

    def expression(self, parser):
        """The bits of an expression, most significant first; a bit is ('net', name) or ('const', '0'/'1')."""
        kind, value = parser.take()
        if value == "{":
            bits = []
            while True:
                bits += self.expression(parser)
                if parser.peek()[1] == ",":
                    parser.take(",")
                    continue
                parser.take("}")
                return bits
        if kind == "number":
            if "'" not in value:
                raise ConversionError(f"the unsized number {value} is not a logic level")
            return [("const", bit) for bit in constant_bits(value)]
        if kind != "name":
            raise ConversionError(f"cannot read the expression at '{value}'")
        if parser.peek()[1] != "[":
            return self.bits(value)
        parser.take("[")
        high = int(parser.take()[1])
        low = high
        if parser.peek()[1] == ":":
            parser.take(":")
            low = int(parser.take()[1])
        parser.take("]")
        width = self.ranges.get(value, "undeclared")
        if width == "undeclared":
            raise ConversionError(f"{value} is not declared")
        if width is None:
            raise ConversionError(f"{value} is a single bit, not a bus")
        declared = bit_indices(width)
        wanted = bit_indices((high, low))
        if any(index not in declared for index in wanted):
            raise ConversionError(f"{value}[{high}:{low}] lies outside {value}[{width[0]}:{width[1]}]")
        return [("net", f"{value}[{index}]") for index in wanted]


def parse(text):
    parser = Parser(text)
    modules = []
    while parser.peek()[1] is not None:
        if parser.peek()[1] != "module":
            raise ConversionError(f"expected a module, found '{parser.peek()[1]}'")
        modules.append(parse_module(parser))
    if len(modules) != 1:
        raise ConversionError(f"the netlist holds {len(modules)} modules, and one flat module is needed")
    return modules[0]


def parse_module(parser):
    module = Module()
    parser.take("module")
    module.name = parser.name()
    if parser.peek()[1] == "#":
        raise ConversionError(f"module {module.name} has parameters")
    if parser.peek()[1] == "(":
        parser.take("(")
        while parser.peek()[1] != ")":
            kind, value = parser.take()
            if kind == "name" and value not in ("input", "output", "inout", "wire"):
                module.ports.append(value)
            elif value not in (",",):
                raise ConversionError(f"module {module.name}: declarations in the port list are not read")
        parser.take(")")
    parser.take(";")

    while True:
        kind, value = parser.peek()
        if value == "endmodule":
            parser.take()
            break
        if value in ("input", "output", "inout", "wire", "supply0", "supply1", "reg", "tri"):
            parser.take()
            if value in ("supply0", "supply1", "reg", "tri"):
                raise ConversionError(f"module {module.name}: {value} declarations are not read")
            width = parse_range(parser)
            while True:
                net = parser.name()
                if value != "wire":
                    module.directions[net] = value
                if value != "wire" or net not in module.ranges:
                    module.ranges[net] = width
                elif module.ranges[net] != width:
                    raise ConversionError(f"{net} is declared with two widths")
                if parser.peek()[1] == ",":
                    parser.take(",")
                    continue
                parser.take(";")
                break
        elif value == "assign":
            parser.take()
            while True:
                left = module.expression(parser)
                parser.take("=")
                right = module.expression(parser)
                if len(left) != len(right):
                    raise ConversionError(f"an assign joins {len(left)} bits to {len(right)}")
                if any(kind == "const" for kind, _ in left):
                    raise ConversionError("an assign has a constant on its left")
                module.assigns += list(zip(left, right))
                if parser.peek()[1] == ",":
                    parser.take(",")
                    continue
                parser.take(";")
                break
        elif kind == "name":
            module.instances.append(parse_instance(parser, module))
        else:
            raise ConversionError(f"module {module.name}: cannot read '{value}'")

    missing = [port for port in module.ports if port not in module.directions]
    if missing:
        raise ConversionError(f"module {module.name}: ports without a direction: {', '.join(missing)}")
    return module


def parse_instance(parser, module):
    cell = parser.name()
    if parser.peek()[1] == "#":
        raise ConversionError(f"{cell}: instances with parameters are not read")
    instance = parser.name()
    if parser.peek()[1] == "[":
        raise ConversionError(f"{instance}: instance arrays are not read")
    parser.take("(")
    pins = {}
    while parser.peek()[1] != ")":
        if parser.peek()[1] != ".":
            raise ConversionError(f"{instance}: connections by position are not read")
        parser.take(".")
        pin = parser.name()
        parser.take("(")
        if parser.peek()[1] == ")":
            bits = [None]
        else:
            bits = module.expression(parser)
        parser.take(")")
        if len(bits) != 1:
            raise ConversionError(f"{instance}: pin {pin} takes {len(bits)} bits")
        if pin in pins:
            raise ConversionError(f"{instance}: pin {pin} is connected twice")
        pins[pin] = bits[0]
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    return cell, instance, pins


# SPICE

def spice_name(name):
    """A node or instance name that ngspice reads as one word: a[3] becomes a_3_, other marks become _."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Nets joined by assigns; each group takes the name of its port or supply where it has one."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        found = {}
        for bit in list(self.parent):
            found.setdefault(self.find(bit), []).append(bit)
        return found.values()


def convert(module, subcircuits, outputs, power="vdd_core", ground="vss", port_order=None, name=None):
    """(SPICE lines, converted count, dropped count)."""
    port_bits = []
    for port in module.ports:
        port_bits += [bit for _, bit in module.bits(port)]
    if port_order is not None:
        if sorted(port_order) != sorted(port_bits):
            raise ConversionError(f"the ports {' '.join(port_order)} are not the module's {' '.join(port_bits)}")
        port_bits = list(port_order)
    supplies = {"const:1": power, "const:0": ground}

    # NET GROUPS
    nets = Nets()
    for bit in port_bits:
        nets.find(("net", bit))
    for left, right in module.assigns:
        nets.join(left, right)
    for _, _, pins in module.instances:
        for bit in pins.values():
            if bit is not None:
                nets.find(bit)

    node_of, joins, owners = {}, [], {}
    reserved = RESERVED | {power.lower(), ground.lower()}
    for group in nets.groups():
        anchors = [supplies[f"const:{value}"] for kind, value in group if kind == "const"]
        anchors += [spice_name(value) for kind, value in group if kind == "net" and value in port_bits]
        anchors = list(dict.fromkeys(anchors))
        if power in anchors and ground in anchors:
            raise ConversionError("an assign ties 1'b1 to 1'b0")
        if anchors:
            node = anchors[0]
            joins += [(node, other) for other in anchors[1:]]
        else:
            node = spice_name(min(value for _, value in group))
        if not any(kind == "const" for kind, _ in group):
            # ngspice lowers the case of every name, so two nets must differ in more than case.
            if node.lower() in reserved:
                raise ConversionError(f"the net {node} takes the name of a supply or of ground")
            if node.lower() in owners:
                raise ConversionError(f"the nets {owners[node.lower()]} and {node} are one node in SPICE")
            owners[node.lower()] = node
        for bit in group:
            node_of[bit] = node

    # INSTANCES
    lines, converted, dropped, instance_names = [], 0, 0, set()
    for cell, instance, pins in module.instances:
        if cell not in subcircuits:
            raise ConversionError(f"{instance}: the cell {cell} is not in the kit's SPICE")
        order = subcircuits[cell]
        logic = [pin for pin in order if pin not in SUPPLY_PINS]
        for pin in pins:
            if pin in SUPPLY_PINS:
                raise ConversionError(f"{instance}: the supply pin {pin} is connected in the netlist")
            if pin not in order:
                raise ConversionError(f"{instance}: {cell} has no pin {pin}")
        if not logic:
            dropped += 1
            continue
        if cell not in outputs:
            raise ConversionError(f"{instance}: the cell {cell} is not in the kit's Verilog")
        spice_instance = "x" + spice_name(instance)
        if spice_instance.lower() in instance_names:
            raise ConversionError(f"the instance {instance} takes the name of another in SPICE")
        instance_names.add(spice_instance.lower())
        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pins.get(pin) is not None:
                nodes.append(node_of[pins[pin]])
            elif pin in outputs[cell]:
                node = f"open_{spice_instance[1:]}_{pin}"
                if node.lower() in owners or node.lower() in reserved:
                    raise ConversionError(f"the open output {instance}.{pin} takes the name of a net")
                owners[node.lower()] = node
                nodes.append(node)
            else:
                raise ConversionError(f"{instance}: the input {pin} of {cell} is left open")
        lines.append(f"{spice_instance} {' '.join(nodes)} {cell}")
        converted += 1

    spice_ports = [spice_name(bit) for bit in port_bits]
    if len({port.lower() for port in spice_ports}) != len(spice_ports):
        raise ConversionError("two ports become one SPICE name")
    body = [f".subckt {name or module.name} {power} {ground} {' '.join(spice_ports)}"]
    # Ports joined by an assign keep their own names, so a 0 V source joins them.
    body += [f"vassign{index} {first} {second} 0" for index, (first, second) in enumerate(joins)]
    body += lines
    body.append(f".ends {name or module.name}")
    return body, converted, dropped


def kit_file(relative):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT_CELLS / relative
    if not path.is_file():
        raise ConversionError(f"{path}: no such file")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist, one flat module")
    parser.add_argument("--output", required=True)
    parser.add_argument("--name", help="name of the subcircuit (default: the module's)")
    parser.add_argument("--ports", nargs="+", help="order of the signal ports (default: the module's)")
    parser.add_argument("--power", default="vdd_core")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--spice", help="the kit's standard-cell SPICE")
    parser.add_argument("--cell-verilog", help="the kit's standard-cell Verilog, for the output pins")
    args = parser.parse_args(argv)
    try:
        spice_path = Path(args.spice) if args.spice else kit_file("spice/sg13g2_stdcell.spice")
        verilog_path = Path(args.cell_verilog) if args.cell_verilog else kit_file("verilog/sg13g2_stdcell.v")
        module = parse(Path(args.verilog).read_text())
        body, converted, dropped = convert(module, read_subcircuits(spice_path), read_outputs(verilog_path),
                                           args.power, args.ground, args.ports, args.name)
    except (ConversionError, OSError) as error:
        print(f"cells_spice: {args.verilog}: {error}", file=sys.stderr)
        return 1
    head = [
        f"* Generated by tools/cells_spice.py from {args.verilog}; edit the generator, not this file.",
        f"* {converted} cells of {spice_path.name}, {dropped} without logic pins (fill, decap) dropped.",
    ]
    Path(args.output).write_text("\n".join(head + body) + "\n")
    print(f"cells_spice: {converted} cells converted, {dropped} dropped, into {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
