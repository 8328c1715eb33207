#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NODES = ("vdd", "vss")

# Kit output pin names; only these may be left open (a tie cell's unused side).
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "Z", "GCLK"}

DEFAULT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|'[01xXzZ]|[0-9]+)
  | (?P<symbol>[()\[\]{};,.:=\#])
    """,
    re.VERBOSE | re.DOTALL,
)


class NetlistError(Exception):
    pass


# TOKENS
def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index]

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"unexpected end of netlist, expected {expected or 'more'}")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected an integer, found {value!r}")
        return int(value)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = self.integer()
        self.take(":")
        low = self.integer()
        self.take("]")
        return high, low

    def net(self):
        kind, value = self.peek()
        if kind == "number":
            raise NetlistError(f"constant {value} in a connection; map constants to tie cells")
        if value == "{":
            raise NetlistError("concatenation in a connection is not supported")
        name = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.integer()
            if self.peek()[1] == ":":
                raise NetlistError(f"part select of {name} is not supported")
            self.take("]")
            return (name, bit)
        return (name, None)

    def module(self):
        self.take("module")
        module = {"name": self.name(), "ports": [], "directions": {}, "widths": {},
                  "instances": [], "assigns": []}
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                module["ports"].append(self.name())
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")

        while True:
            kind, value = self.peek()
            if kind is None:
                raise NetlistError(f"unexpected end of netlist in module {module['name']}")
            if value == "endmodule":
                self.take()
                return module
            if value in ("input", "output", "inout", "wire", "reg"):
                self.declaration(module)
            elif value == "assign":
                self.take()
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                module["assigns"].append((left, right))
            elif kind == "name":
                module["instances"].append(self.instance())
            else:
                raise NetlistError(f"unexpected {value!r} in module {module['name']}")

    def declaration(self, module):
        _, keyword = self.take()
        width = self.range()
        while True:
            name = self.name()
            if keyword in ("input", "output", "inout"):
                module["directions"][name] = keyword
            if width is not None:
                module["widths"][name] = width
            _, value = self.take()
            if value == ";":
                return
            if value != ",":
                raise NetlistError(f"expected ',' or ';' in a declaration, found {value!r}")

    def instance(self):
        cell = self.name()
        if self.peek()[1] == "#":
            raise NetlistError(f"parameters on cell {cell} are not supported")
        name = self.name()
        pins = {}
        self.take("(")
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            pins[pin] = None if self.peek()[1] == ")" else self.net()
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return {"cell": cell, "name": name, "pins": pins}


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] is not None:
        module = parser.module()
        modules[module["name"]] = module
    if not modules:
        raise NetlistError("no module in the netlist")
    return modules


# KIT CELLS
def read_cell_pins(text):
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError("no .subckt in the cell library")
    return cells


# NETS
def clean(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).rstrip("_").lower()


def spice_name(name, bit):
    # Yosys names such as _00_ would read as ground in some simulators, so they get a letter.
    text = clean(name if bit is None else f"{name}_{bit}")
    if not text[:1].isalpha():
        text = "n" + text
    return text


class Nets:
    """Union of nets joined by assign, with ports taking precedence over wires."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.ports and second in self.ports:
            raise NetlistError(f"ports {first[0]} and {second[0]} are joined by an assign; "
                               "insert a buffer cell")
        if second in self.ports:
            first, second = second, first
        self.parent[second] = first


def convert(verilog_text, cell_text, top=None, source="netlist"):
    modules = parse_verilog(verilog_text)
    if top is None:
        if len(modules) != 1:
            raise NetlistError("several modules in the netlist; name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    cells = read_cell_pins(cell_text)

    # ports
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
        if port in module["widths"]:
            raise NetlistError(f"port {port} is a vector; split it before conversion")
        if port.lower() in SUPPLY_NODES:
            raise NetlistError(f"port {port} clashes with a supply node")
    port_nets = [(port, None) for port in module["ports"]]
    nets = Nets(port_nets)
    for left, right in module["assigns"]:
        nets.join(left, right)

    names = {}

    def node(net):
        net = nets.find(net)
        name, bit = net
        width = module["widths"].get(name)
        if bit is not None and (width is None or not min(width) <= bit <= max(width)):
            raise NetlistError(f"{name}[{bit}] is outside its declaration")
        if bit is None and width is not None:
            raise NetlistError(f"vector {name} connected whole to a one-bit pin")
        text = spice_name(name, bit)
        if text in SUPPLY_NODES and net not in port_nets:
            raise NetlistError(f"net {name} clashes with a supply node")
        owner = names.setdefault(text, net)
        if owner != net:
            raise NetlistError(f"nets {owner} and {net} both become node {text}")
        return text

    # instances
    lines = []
    instance_names = set()
    for instance in module["instances"]:
        cell = instance["cell"]
        if cell in modules:
            raise NetlistError(f"instance {instance['name']} of module {cell}; flatten first")
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the cell library")
        unknown = set(instance["pins"]) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{instance['name']}: {cell} has no pin {sorted(unknown)[0]}")
        label = "x" + clean(instance["name"])
        if label in instance_names:
            raise NetlistError(f"instances collide as {label}")
        instance_names.add(label)

        nodes = []
        for pin in cells[cell]:
            if pin in POWER_PINS:
                if pin in instance["pins"]:
                    raise NetlistError(f"{instance['name']}: power pin {pin} is connected in Verilog")
                nodes.append(POWER_PINS[pin])
            elif instance["pins"].get(pin) is not None:
                nodes.append(node(instance["pins"][pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"{label}_{pin.lower()}_open")
            else:
                raise NetlistError(f"{instance['name']}: input {pin} of {cell} is not connected")
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    header = [
        f"* Generated by scripts/verilog_to_spice.py from {source}; do not edit.",
        f"* Kit standard cells, {len(lines)} instances, supplies on VPWR VPB and VGND VNB.",
        "",
        f".subckt {top} {' '.join(SUPPLY_NODES)} {' '.join(node(port) for port in port_nets)}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--top")
    parser.add_argument("--cells", type=Path,
                        help="kit standard-cell SPICE (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)

    cells = args.cells
    if cells is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --cells is not given")
        cells = Path(os.environ["PDK_ROOT"]) / DEFAULT_CELLS
    try:
        text = convert(args.verilog.read_text(), cells.read_text(), args.top,
                       source=args.verilog.name)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
