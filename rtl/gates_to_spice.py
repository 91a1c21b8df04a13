#!/usr/bin/env python3
"""Gate-level SPICE from the Yosys JSON netlist of the sequencer."""

import json
import re
import sys

SUPPLY = {"VDD": "VDDL", "VSS": "VSS"}


def read_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                orders[words[1]] = words[2:]
    return orders


def net_names(module):
    names = {}

    # Name port bits after the port, in upper case
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            suffix = f"_{index}" if len(info["bits"]) > 1 else ""
            names[bit] = port.upper() + suffix

    # Name the rest after a public wire where there is one
    for wire, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", wire)
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = clean + suffix
    return names


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: gates_to_spice.py NETLIST.json KIT_CELLS.spice OUT.spice")
    netlist, kit, out = sys.argv[1:]
    design = json.load(open(netlist))
    module = design["modules"]["sequencer"]
    orders = read_pin_orders(kit)
    names = net_names(module)
    errors = []

    def net(bit):
        if not isinstance(bit, int):
            errors.append(f"constant {bit!r} left on a cell pin")
            return "VSS"
        return names.setdefault(bit, f"n{bit}")

    ports = [name.upper() for name in module["ports"]] + ["VDDL", "VSS"]
    lines = [f".subckt sequencer {' '.join(ports)}"]
    driven = {}

    # Write every instance with the kit pin order
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            errors.append(f"{name}: {kind} is not a kit cell")
            continue
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                pins.append(net(bits[0]))
                if cell["port_directions"].get(pin) == "output":
                    driven[bits[0]] = cell
            else:
                errors.append(f"{name}: pin {pin} of {kind} is open")
        label = name if cell.get("hide_name") == 0 else f"U{number}"
        lines.append(f"X{label} {' '.join(pins)} {kind}")
    lines.append(".ends sequencer")

    # Check that every output comes from a flop through inverters or buffers only
    for port, info in module["ports"].items():
        if info["direction"] != "output":
            continue
        for bit in info["bits"]:
            cell = driven.get(bit)
            while cell and not cell["type"].startswith("sg13g2_df"):
                inputs = [bits[0] for pin, bits in cell["connections"].items()
                          if cell["port_directions"][pin] == "input"]
                is_follower = re.match(r"sg13g2_(inv|buf)_", cell["type"])
                cell = driven.get(inputs[0]) if is_follower and len(inputs) == 1 else None
            if cell is None:
                errors.append(f"output {port} is not a registered output")

    if errors:
        for error in errors:
            print("gates_to_spice: " + error, file=sys.stderr)
        sys.exit(1)

    with open(out, "w") as spice:
        spice.write("* Sequencer gate-level netlist on sg13g2 cells\n")
        spice.write("\n".join(lines) + "\n")
    print(f"gates_to_spice: {len(module['cells'])} cells written to {out}")


if __name__ == "__main__":
    main()
