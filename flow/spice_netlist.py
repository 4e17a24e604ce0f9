#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_netlist.py    Yosys JSON netlist to kit-ordered SPICE
# ----------------------------------------------------------------------------

import argparse
import json
import sys

SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}

# A tie cell may drive one constant only, and its other output is left open
TIE_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}

# Wire load estimate per net, before any layout exists
WIRE_BASE_FF   = 1.0
WIRE_FANOUT_FF = 0.5


def kit_ports(path):
    ports = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if words and words[0].lower() == ".subckt":
            name, pins = words[1], words[2:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                pins += lines[i][1:].split()
            ports[name] = [p for p in pins if "=" not in p]
        i += 1
    return ports


def spice_name(name, index, width, separator=""):
    name = name.lstrip("\\")
    if width > 1:
        name = f"{name}{separator}{index}"
    return "".join(c if c.isalnum() or c == "_" else "_" for c in name)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="decimator")
    parser.add_argument("--order", required=True,
                        help="subcircuit ports, spaces between, supplies last")
    args = parser.parse_args()

    module = json.load(open(args.netlist))["modules"][args.top]
    ports = kit_ports(args.kit_spice)
    order = args.order.split()

    # Net names: ports first, then public wires, then numbered nets
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, spice_name(name, index, len(port["bits"])))
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, "n_" + spice_name(name, index, len(net["bits"]), "_"))

    def net(bit):
        if bit == "0":
            return "VGND"
        if bit == "1":
            return "VPWR"
        if bit in ("x", "z"):
            sys.exit(f"undriven bit {bit} in the netlist")
        return names.setdefault(bit, f"n{bit}")

    missing = [p for p in order if p not in names.values() and p not in SUPPLY]
    if missing:
        sys.exit(f"ports not in the netlist: {' '.join(missing)}")

    lines = []
    fanout = {}
    transistors = 0
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"{kind} is not a kit subcircuit")
        pins = []
        for pin in ports[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
                continue
            if pin not in cell["connections"] and pin in TIE_OUTPUTS.get(kind, ()):
                pins.append(f"n_open_{len(lines) + 1}_{pin}")
                continue
            if pin not in cell["connections"]:
                sys.exit(f"{cell_name}: pin {pin} of {kind} is not connected")
            node = net(cell["connections"][pin][0])
            pins.append(node)
            if cell["port_directions"].get(pin) == "input":
                fanout[node] = fanout.get(node, 0) + 1
            else:
                fanout.setdefault(node, 0)
        lines.append(f"x{len(lines) + 1} {' '.join(pins)} {kind}")
        transistors += sum(1 for text in open_cell(args.kit_spice, kind))

    with open(args.output, "w") as f:
        f.write(f"* {args.top} on sky130_fd_sc_hd, written from the Yosys netlist\n")
        f.write(f"* {len(lines)} cells, {transistors} transistors\n\n")
        f.write(f".subckt {args.top} {' '.join(order)}\n")
        f.write("\n".join(lines) + "\n\n")
        f.write("* Wire loads (estimates)\n")
        for index, (node, count) in enumerate(sorted(fanout.items())):
            if node in SUPPLY:
                continue
            load = WIRE_BASE_FF + WIRE_FANOUT_FF * count
            f.write(f"cw{index} {node} VGND {load:g}f\n")
        f.write(f".ends {args.top}\n")
    print(f"cells = {len(lines)}")
    print(f"transistors = {transistors}")


_cell_cache = {}


def open_cell(path, kind):
    if not _cell_cache:
        current = None
        for line in open(path):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                _cell_cache[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xXmM" and any("fet" in w for w in words[1:]):
                _cell_cache[current].append(line)
    return _cell_cache.get(kind, [])


if __name__ == "__main__":
    main()
