#!/usr/bin/env python3
"""Writes a Yosys JSON netlist of kit cells as a SPICE subcircuit, in the port order of the kit's own cell netlists."""

import argparse
import json
import re
import sys
from pathlib import Path


def kit_ports(text):
    """{cell: [ports]} from the .subckt lines of a SPICE library."""
    return {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", text)}


def net_names(module):
    """Bit number to net name, preferring a port's name, then a public wire's."""
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = name if len(port["bits"]) == 1 else f"{name}_{index}"
    for name, wire in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(wire["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean(name) if len(wire["bits"]) == 1 else f"{clean(name)}_{index}"
    return names


def clean(name):
    return re.sub(r"[^\w]", "_", name.lstrip("\\$"))


def subcircuit(netlist, top, library, power, ground, order=None):
    module = netlist["modules"][top]
    names = net_names(module)
    ports = [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    if order:
        if sorted(order) != sorted(ports):
            raise ValueError(f"the port order {order} does not name exactly the ports {ports}")
        ports = order
    lines = [f".subckt {top} {' '.join(ports)} {power} {ground}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in library:
            raise ValueError(f"cell {instance} is {kind}, which the kit's netlist does not hold")
        nodes = []
        for pin in library[kind]:
            if pin in ("VDD", "VPWR"):
                nodes.append(power)
            elif pin in ("VSS", "VGND"):
                nodes.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    raise ValueError(f"pin {pin} of {instance} is tied to a constant {bits}; map constants to tie cells first")
                nodes.append(names[bits[0]])
            else:
                nodes.append(f"g{number}_{pin.lower()}_open")
        lines.append(f"xg{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--ports", help="the subcircuit's signal ports in order, separated by spaces")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    netlist = json.loads(Path(arguments.json).read_text())
    library = kit_ports(Path(arguments.kit_spice).read_text())
    order = arguments.ports.split() if arguments.ports else None
    lines = subcircuit(netlist, arguments.top, library, arguments.power, arguments.ground, order)
    header = [f"* {arguments.top}: kit cells from the Yosys netlist, written by tools/spice_netlist.py; generated, do not edit"]
    Path(arguments.out).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
