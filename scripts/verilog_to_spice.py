#!/usr/bin/env python3
"""Write a synthesised netlist of kit standard cells, from Yosys's write_json, as a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NODES = ("vdd", "vss")

DEFAULT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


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


# YOSYS JSON
def field(record, key, kind, where):
    value = record.get(key) if isinstance(record, dict) else None
    if not isinstance(value, kind):
        raise NetlistError(f"{where} has no valid {key!r}")
    return value


def read_design(text, top):
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"not a Yosys JSON netlist: {error}") from None
    modules = field(design, "modules", dict, "the netlist")
    for name, module in modules.items():
        for key in ("ports", "cells", "netnames"):
            field(module, key, dict, f"module {name}")

    designs = [name for name, module in modules.items() if "blackbox" not in module.get("attributes", {})]
    if top is None:
        if len(designs) != 1:
            raise NetlistError(f"{len(designs)} modules besides the cells in the netlist; name the top one")
        top = designs[0]
    if top not in designs:
        raise NetlistError(f"module {top} is not in the netlist")
    return modules, top


def bit_of(value, where):
    if isinstance(value, str):
        raise NetlistError(f"constant {value} on {where}; map constants to tie cells")
    if not isinstance(value, int) or isinstance(value, bool):
        raise NetlistError(f"{where} has a malformed bit {value!r}")
    return value


# NAMES
# Yosys hidden names ($abc$...) take the numbers that write_verilog gives them: hidden wires, then hidden cells,
# each in name order, after any public name of the form _N_, zero-padded to one width, so the SPICE netlist
# keeps the names of the Verilog view.
def hidden_names(module, module_name):
    wires = sorted(name for name in module["netnames"] if name.startswith("$"))
    cells = sorted(name for name in module["cells"] if name.startswith("$"))
    public = [module_name, *module["netnames"], *module["cells"]]
    public += [cell.get("type", "") for cell in module["cells"].values() if isinstance(cell, dict)]
    offset = 0
    for name in public:
        match = re.fullmatch(r"_(\d*)_?", name)
        if match and len(name) > 1:
            offset = max(offset, int(match[1] or 0) + 1)
    hidden = wires + cells
    digits = len(str(max(offset + len(hidden) - 1, 0)))
    return {name: f"_{offset + index:0{digits}d}_" for index, name in enumerate(hidden)}


def clean(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).rstrip("_").lower()


def spice_name(text):
    # _00_ and the like would read as ground in some simulators, so they get a letter.
    text = clean(text)
    if not text[:1].isalpha():
        text = "n" + text
    return text


def net_names(module, renamed):
    """The name of each bit: a port's, else a public net's, else a hidden one's, the first in name order."""
    candidates = {}
    for name in sorted(module["netnames"]):
        net = module["netnames"][name]
        bits = field(net, "bits", list, f"net {name}")
        offset = net.get("offset", 0)
        hidden = name.startswith("$")
        for index, value in enumerate(bits):
            if isinstance(value, str):
                continue
            bit = bit_of(value, f"net {name}")
            if len(bits) == 1:
                label = renamed.get(name, name)
            else:
                position = offset + (len(bits) - 1 - index if net.get("upto") else index)
                label = f"{renamed.get(name, name)}[{position}]"
            candidates.setdefault(bit, []).append((hidden, label))
    return {bit: min(labels)[1] for bit, labels in candidates.items()}


# CONVERSION
def convert(json_text, cell_text, top=None, source="netlist"):
    modules, top = read_design(json_text, top)
    module = modules[top]
    cells = read_cell_pins(cell_text)
    renamed = hidden_names(module, top)
    names = net_names(module, renamed)
    nodes, owners = {}, {}

    def claim(bit, text):
        if owners.setdefault(text, bit) != bit:
            raise NetlistError(f"two nets both become node {text}")
        nodes[bit] = text
        return text

    # ports
    port_nodes = []
    for port, record in module["ports"].items():
        bits = field(record, "bits", list, f"port {port}")
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide; split it before conversion")
        if port.lower() in SUPPLY_NODES:
            raise NetlistError(f"port {port} clashes with a supply node")
        bit = bit_of(bits[0], f"port {port}")
        if bit in nodes:
            raise NetlistError(f"ports {nodes[bit]} and {port} share a net; insert a buffer cell")
        port_nodes.append(claim(bit, spice_name(port)))

    def node(bit):
        if bit in nodes:
            return nodes[bit]
        if bit not in names:
            raise NetlistError(f"bit {bit} has no net name")
        text = spice_name(names[bit])
        if text in SUPPLY_NODES:
            raise NetlistError(f"net {names[bit]} clashes with a supply node")
        return claim(bit, text)

    # instances
    lines = []
    labels = set()
    for name in sorted(module["cells"], key=lambda cell: (not cell.startswith("$"), cell)):
        instance = module["cells"][name]
        cell = field(instance, "type", str, f"instance {name}")
        connections = field(instance, "connections", dict, f"instance {name}")
        label = "x" + clean(renamed.get(name, name))
        if cell in modules and "blackbox" not in modules[cell].get("attributes", {}):
            raise NetlistError(f"instance {label} of module {cell}; flatten first")
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the cell library")
        if cell not in modules:
            raise NetlistError(f"cell {cell} has no pin directions in the netlist")
        if label in labels:
            raise NetlistError(f"instances collide as {label}")
        labels.add(label)

        unknown = sorted(set(connections) - set(cells[cell]))
        if unknown:
            raise NetlistError(f"{label}: {cell} has no pin {unknown[0]}")
        directions = modules[cell]["ports"]
        pins = []
        for pin in cells[cell]:
            if pin in POWER_PINS:
                if pin in connections:
                    raise NetlistError(f"{label}: power pin {pin} is connected in the netlist")
                pins.append(POWER_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"{label}: pin {pin} is not one bit")
                pins.append(node(bit_of(bits[0], f"{label} pin {pin}")))
            elif directions.get(pin, {}).get("direction") == "output":
                pins.append(f"{label}_{pin.lower()}_open")
            else:
                raise NetlistError(f"{label}: input {pin} of {cell} is not connected")
        lines.append(f"{label} {' '.join(pins)} {cell}")

    header = [
        f"* Generated by scripts/verilog_to_spice.py from {source}; do not edit.",
        f"* Kit standard cells, {len(lines)} instances, supplies on VPWR VPB and VGND VNB.",
        "",
        f".subckt {top} {' '.join(SUPPLY_NODES)} {' '.join(port_nodes)}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="JSON from Yosys's write_json")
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
        text = convert(args.netlist.read_text(), cells.read_text(), args.top, source=args.netlist.name)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
