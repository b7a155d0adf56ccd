#!/usr/bin/env python3
"""dufband control SPICE writer

Turns the mapped yosys JSON netlist of the control logic into a SPICE
subcircuit that instantiates the sg13g2 standard cells by their kit
subcircuit names. Bus bits become plain names (rf_sw[2] is rf_sw2), and the
cells' VDD and VSS pins join the subcircuit's vdd and vss ports.

The script refuses a netlist in which an output is not driven by its own
cell of drive strength 2 or more, or in which a constant appears.
"""

import argparse
import json
import re
import sys

SUPPLY_PORTS = {"VDD": "vdd", "VSS": "vss"}
MINIMUM_DRIVE = 2


def fail(message):
    """Stop with an error."""
    sys.exit(f"write_ctrl_spice: error: {message}")


def read_cell_pins(path):
    """Return the pin order of every subcircuit in the kit's cell SPICE."""
    pins = {}
    with open(path, encoding="utf-8") as cell_file:
        for line in cell_file:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def bit_names(port_name, port):
    """Return the flattened names of a port's bits, least significant first."""
    width = len(port["bits"])
    if width == 1:
        return [port_name]
    offset = port.get("offset", 0)
    indices = range(offset, offset + width)
    if port.get("upto", 0):
        indices = reversed(indices)
    return [f"{port_name}{index}" for index in indices]


def drive_strength(cell_type):
    """Return the drive strength that ends a kit cell name, or 0."""
    match = re.search(r"_(\d+)$", cell_type)
    return int(match.group(1)) if match else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--json", required=True, help="yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    arguments = parser.parse_args()

    # read netlist and cell pins
    with open(arguments.json, encoding="utf-8") as json_file:
        design = json.load(json_file)
    if arguments.top not in design["modules"]:
        fail(f"module {arguments.top} is not in {arguments.json}")
    module = design["modules"][arguments.top]
    cell_pins = read_cell_pins(arguments.cells)

    # name port nets
    net_names = {}
    port_order = []
    input_nets = set()
    output_bits = []
    for port_name, port in module["ports"].items():
        names = bit_names(port_name, port)
        for name, net in zip(names, port["bits"]):
            if not isinstance(net, int):
                fail(f"port bit {name} is tied to constant {net}")
            if net in net_names:
                fail(f"port bits {net_names[net]} and {name} share one net")
            net_names[net] = name
            port_order.append(name)
            if port["direction"] == "input":
                input_nets.add(net)
            else:
                output_bits.append((name, net))
    taken = set(port_order) | set(SUPPLY_PORTS.values())
    if len(taken) != len(port_order) + len(SUPPLY_PORTS):
        fail("a port name clashes with vdd or vss")

    # name internal nets after their public wires
    for wire_name, wire in sorted(module["netnames"].items()):
        if wire.get("hide_name", 0) or wire_name in module["ports"]:
            continue
        for name, net in zip(bit_names(wire_name, wire), wire["bits"]):
            if isinstance(net, int) and net not in net_names and name not in taken:
                net_names[net] = name
                taken.add(name)

    # name remaining nets by number
    def unique_name(base):
        name = base
        while name in taken:
            name = f"_{name}"
        taken.add(name)
        return name

    def net_name(net):
        if not isinstance(net, int):
            fail(f"constant {net} reaches a cell pin; map it to a tie cell")
        if net not in net_names:
            net_names[net] = unique_name(f"net{net}")
        return net_names[net]

    # write cell instances
    instances = []
    instance_names = set()
    drivers = {}
    unconnected = 0
    for cell_name, cell in sorted(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in cell_pins:
            fail(f"cell {cell_name} of type {cell_type} is not a kit cell")
        directions = cell.get("port_directions", {})
        connections = cell["connections"]
        for pin in connections:
            if pin not in cell_pins[cell_type]:
                fail(f"pin {pin} of {cell_name} is not on {cell_type}")
        nodes = []
        for pin in cell_pins[cell_type]:
            if pin in SUPPLY_PORTS:
                nodes.append(SUPPLY_PORTS[pin])
                continue
            bits = connections.get(pin, [])
            if bits:
                nodes.append(net_name(bits[0]))
                if directions.get(pin) == "output":
                    drivers.setdefault(bits[0], []).append((cell_name, cell_type))
            elif directions.get(pin) == "output":
                # Leave an unused output on a net of its own.
                unconnected += 1
                nodes.append(unique_name(f"unconnected{unconnected}"))
            else:
                fail(f"input {pin} of {cell_name} is not connected")
        instance_name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", cell_name).strip("_")
        if instance_name in instance_names:
            fail(f"two cells map to instance name {instance_name}")
        instance_names.add(instance_name)
        instances.append(f"{instance_name} {' '.join(nodes)} {cell_type}")

    # check output drivers
    for name, net in output_bits:
        if net in input_nets:
            fail(f"output {name} is wired straight to an input")
        cells = drivers.get(net, [])
        if len(cells) != 1:
            fail(f"output {name} has {len(cells)} drivers")
        cell_name, cell_type = cells[0]
        if drive_strength(cell_type) < MINIMUM_DRIVE:
            fail(f"output {name} is driven by {cell_type}, weaker than drive {MINIMUM_DRIVE}")

    # write subcircuit
    ports = port_order + list(SUPPLY_PORTS.values())
    lines = [
        f"* {arguments.top}: sg13g2 standard-cell netlist written by rtl/write_ctrl_spice.py",
        "* The including deck loads the kit's standard-cell SPICE.",
        "",
        f".subckt {arguments.top} {' '.join(ports)}",
        *instances,
        f".ends {arguments.top}",
        "",
    ]
    with open(arguments.output, "w", encoding="utf-8") as spice_file:
        spice_file.write("\n".join(lines))
    print(f"write_ctrl_spice: wrote {arguments.output} with {len(instances)} cells")
    print(f"write_ctrl_spice: ports {' '.join(ports)}")


if __name__ == "__main__":
    main()
