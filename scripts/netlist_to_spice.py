#!/usr/bin/env python3
"""Write a Yosys JSON netlist on sky130_fd_sc_hd cells as a SPICE subcircuit.

Usage: netlist_to_spice.py NETLIST.json CELLS.spice TOP OUT.spice

Cell ports follow the kit's SPICE subcircuits. Supply pins VPWR and VPB go to
vdd, VGND and VNB to vss. Bus bits are flattened (code[5] becomes code5).
"""
import json
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def main(netlist_path, cells_path, top, out_path):
    with open(netlist_path) as handle:
        design = json.load(handle)
    module = design["modules"][top]
    ports = kit_ports(cells_path)

    names = {}
    order = []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            name = f"{port}{index}" if width > 1 else port
            if bit in names or bit in ("0", "1"):
                raise SystemExit(f"port {name} shares its net with another port or a constant; buffer it in synthesis")
            names[bit] = name
            order.append(name)

    def net(bit):
        if bit in ("0", "1"):
            raise SystemExit(f"constant {bit} left in the netlist; map it to a tie cell first")
        return names.get(bit, f"n{bit}")

    lines = [f"* {top} on sky130_fd_sc_hd, written by scripts/netlist_to_spice.py from a Yosys netlist",
             f".subckt {top} {' '.join(order)} vdd vss"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"cell {cell_name}: {kind} is not a kit cell")
        pins = []
        for pin in ports[kind]:
            if pin in POWER:
                pins.append(POWER[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"cell {cell_name}: pin {pin} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                pins.append(f"nc_{index}_{pin}")
        lines.append(f"x{index} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
