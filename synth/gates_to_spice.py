#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gates_to_spice.py    Yosys JSON gate netlist to kit-cell SPICE
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "vin", "VPB": "vin", "VGND": "gnd", "VNB": "gnd"}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def kit_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def bit_name(name, index, width):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return f"{name}{index}" if width > 1 else name


def net_names(module):
    names = {}
    ports = []
    for port, entry in module["ports"].items():
        width = len(entry["bits"])
        for index, bit in enumerate(entry["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port}[{index}] is tied to constant {bit!r}")
            name = bit_name(port, index, width)
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            ports.append(name)

    for wire, entry in sorted(module["netnames"].items()):
        width = len(entry["bits"])
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = bit_name(wire, index, width)

    clashes = [name for bit, name in names.items() if name in SUPPLY.values()]
    if clashes:
        raise NetlistError(f"net names clash with the supplies: {clashes}")
    if len(set(names.values())) != len(names):
        raise NetlistError("two nets map to one SPICE name")
    return names, ports


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def convert(netlist, top, cells_spice, header):
    design = json.loads(Path(netlist).read_text())
    if top not in design.get("modules", {}):
        raise NetlistError(f"{netlist}: no module {top}")
    module = design["modules"][top]
    pins = kit_pins(cells_spice)
    names, ports = net_names(module)

    lines = [header, f".include {Path(cells_spice).resolve()}", "",
             f".subckt {top} {' '.join(ports)} vin gnd"]
    for instance, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"{instance}: cell {kind} is not in {cells_spice}")
        connections = cell["connections"]
        extra = set(connections) - set(pins[kind])
        if extra:
            raise NetlistError(f"{instance}: pins {sorted(extra)} are not on {kind}")

        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = connections.get(pin)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"{instance}: pin {pin} of {kind} is not connected to one net")
            if not isinstance(bits[0], int):
                raise NetlistError(f"{instance}: pin {pin} is tied to constant {bits[0]!r}")
            nodes.append(names[bits[0]])
        name = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"x{name} {' '.join(nodes)} {kind}")
    lines += [f".ends {top}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("cells_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--header", required=True)
    options = parser.parse_args()
    try:
        text = convert(options.netlist, options.top, options.cells_spice, options.header)
    except (NetlistError, OSError, KeyError, ValueError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
