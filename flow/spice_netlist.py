#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_netlist.py    Yosys JSON netlist to kit-ordered SPICE
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}

# A tie cell may drive one constant only, and its other output is left open
TIE_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}

# Wire load estimate per net, before any layout exists
WIRE_BASE_FF   = 1.0
WIRE_FANOUT_FF = 0.5

# Registers of the kit, and the net name given to the clock of those that
# take the comparator's decision, which the BIT timing bench probes
REGISTERS      = ("__df", "__dl", "__edf", "__sdf", "__sedf")
SAMPLED_PORT   = "BIT"
SAMPLING_CLOCK = "bit_clock"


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


def sampling_registers(module, port):
    """Registers that the port reaches through logic alone, and their clock pins."""
    reached = {bit for bit in module["ports"][port]["bits"] if isinstance(bit, int)}
    registers = {}
    grown = True
    while grown:
        grown = False
        for name, cell in sorted(module["cells"].items()):
            inputs = [pin for pin, way in cell["port_directions"].items() if way == "input"]
            if not any(bit in reached for pin in inputs for bit in cell["connections"][pin]):
                continue
            if any(tag in cell["type"] for tag in REGISTERS):
                clock = [pin for pin in ("CLK", "CLK_N", "GATE", "GATE_N") if pin in cell["connections"]]
                registers[name] = (clock[0], cell["connections"][clock[0]][0])
                continue
            for pin, way in cell["port_directions"].items():
                for bit in cell["connections"][pin]:
                    if way == "output" and isinstance(bit, int) and bit not in reached:
                        reached.add(bit)
                        grown = True
    return registers


def liberty_capacitance(path, kind, pin):
    """Capacitance of one pin in pF, from the first capacitance entry of its group."""
    text = open(path).read()
    start = text.find(f'cell ("{kind}")')
    if start < 0:
        sys.exit(f"{kind} is not in {path}")
    start = text.find(f'pin ("{pin}")', start)
    match = re.compile(r"\bcapacitance\s*:\s*([0-9.eE+-]+)").search(text, start)
    if start < 0 or not match:
        sys.exit(f"no capacitance for {kind}/{pin} in {path}")
    return float(match.group(1))


def write_sampling(path, module, ports, names, registers, clock, liberty):
    """The clock path from CLK to the sampling clock and the registers that take BIT.

    Every other pin on the path's nets becomes its Liberty capacitance, and
    each register's data input is tied to BIT, which it takes through logic.
    """
    drivers = {}
    for name, cell in module["cells"].items():
        for pin, way in cell["port_directions"].items():
            if way == "output":
                for bit in cell["connections"][pin]:
                    drivers[bit] = name
    source = module["ports"]["CLK"]["bits"][0]
    path_cells, path_nets = [], [clock]
    while path_nets[-1] != source:
        name = drivers.get(path_nets[-1])
        cell = module["cells"].get(name)
        inputs = [pin for pin, way in cell["port_directions"].items() if way == "input"] if cell else []
        if len(inputs) != 1:
            sys.exit(f"the sampling clock does not reach CLK through buffers and inverters")
        path_cells.append(name)
        path_nets.append(cell["connections"][inputs[0]][0])

    def node(bit):
        return names.get(bit, f"n{bit}")

    lines, loads, fanout = [], {}, {}
    for name in reversed(path_cells):
        cell = module["cells"][name]
        pins = [SUPPLY.get(pin) or node(cell["connections"][pin][0]) for pin in ports[cell["type"]]]
        lines.append(f"x{len(lines) + 1} {' '.join(pins)} {cell['type']}")
    for name, cell in sorted(module["cells"].items()):
        if name in path_cells:
            continue
        for pin, way in cell["port_directions"].items():
            bit = cell["connections"][pin][0]
            if way != "input" or bit not in path_nets:
                continue
            fanout[bit] = fanout.get(bit, 0) + 1
            if name in registers:
                wiring = []
                for kit_pin in ports[cell["type"]]:
                    if kit_pin in SUPPLY:
                        wiring.append(SUPPLY[kit_pin])
                    elif kit_pin == pin:
                        wiring.append(node(bit))
                    elif cell["port_directions"].get(kit_pin) == "output":
                        wiring.append(f"n_open_{len(lines) + 1}_{kit_pin}")
                    elif kit_pin == "D":
                        wiring.append("BIT")
                    else:
                        wiring.append("VPWR")
                lines.append(f"x{len(lines) + 1} {' '.join(wiring)} {cell['type']}")
            else:
                loads[bit] = loads.get(bit, 0.0) + liberty_capacitance(liberty, cell["type"], pin)

    with open(path, "w") as f:
        f.write("* decimator clock path to the registers that take BIT, written by\n")
        f.write("* flow/spice_netlist.py from the Yosys netlist\n\n")
        f.write(".subckt decimator_sampling CLK BIT bit_clock VPWR VGND\n")
        f.write("\n".join(lines) + "\n\n")
        f.write("* Pins of the other cells on the clock path (Liberty, typical)\n")
        for index, bit in enumerate(path_nets):
            if bit in loads:
                f.write(f"cp{index} {node(bit)} VGND {loads[bit] * 1e3:.4g}f\n")
        f.write("\n")
        f.write("* Wire loads (estimates)\n")
        for index, bit in enumerate(path_nets):
            f.write(f"cw{index} {node(bit)} VGND {WIRE_BASE_FF + WIRE_FANOUT_FF * fanout.get(bit, 0):g}f\n")
        f.write(".ends decimator_sampling\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="decimator")
    parser.add_argument("--order", required=True,
                        help="subcircuit ports, spaces between, supplies last")
    parser.add_argument("--sampling", help="file for the clock path to the registers that take BIT")
    parser.add_argument("--liberty", help="typical Liberty, for the pin loads of that file")
    args = parser.parse_args()

    module = json.load(open(args.netlist))["modules"][args.top]
    ports = kit_ports(args.kit_spice)
    order = args.order.split()

    # Net names: ports first, the sampling clock, then public wires, then
    # numbered nets
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, spice_name(name, index, len(port["bits"])))
    registers = sampling_registers(module, SAMPLED_PORT) if SAMPLED_PORT in module["ports"] else {}
    clocks = set(registers.values())
    if registers:
        if len(clocks) != 1 or next(iter(clocks))[0] != "CLK":
            sys.exit(f"{SAMPLED_PORT} reaches registers on {len(clocks)} clock nets or pins, not one CLK net")
        names.setdefault(next(iter(clocks))[1], SAMPLING_CLOCK)
    if args.sampling and (len(clocks) != 1 or not args.liberty):
        sys.exit("the sampling netlist needs one sampling clock and the Liberty")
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
    if args.sampling:
        write_sampling(args.sampling, module, ports, names, registers,
                       next(iter(clocks))[1], args.liberty)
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
