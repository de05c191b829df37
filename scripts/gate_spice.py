#!/usr/bin/env python3
import re
import sys

SUPPLY = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}


def node(name):
    name = name.strip().lstrip("\\")
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bit:
        return bit.group(1) + bit.group(2)
    if re.fullmatch(r"\d+'[bh][0-9a-fx]+", name):
        sys.exit(f"gate_spice: constant {name} left in the netlist")
    return re.sub(r"\W", "_", name)


def cell_pins(spice_path, wanted):
    pins = {}
    with open(spice_path) as library:
        for line in library:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] in wanted:
                pins[fields[1]] = fields[2:]
    return pins


def main():
    netlist_path, spice_path = sys.argv[1], sys.argv[2]
    text = open(netlist_path).read()

    header = re.search(r"module\s+sacra_ctrl\s*\((.*?)\);", text, re.S)
    ports = [node(port) for port in header.group(1).split(",")]

    if re.search(r"^\s*assign\s", text, re.M):
        sys.exit("gate_spice: the netlist still has assign statements")

    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text, re.S | re.M)
    pins = cell_pins(spice_path, {cell for cell, _, _ in instances})

    lines = [".subckt sacra_ctrl_gates " + " ".join(ports + ["vccd", "vssd"])]
    for cell, name, body in instances:
        if cell not in pins:
            sys.exit(f"gate_spice: no SPICE subcircuit for {cell}")
        connections = {pin: node(net) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif connections.get(pin):
                nodes.append(connections[pin])
            else:
                # an unused output gets a node of its own
                nodes.append(f"{node(name)}_{pin.lower()}")
        lines.append(f"x{node(name)} {' '.join(nodes)} {cell}")
    lines.append(".ends sacra_ctrl_gates")

    print("\n".join(lines))


if __name__ == "__main__":
    main()
