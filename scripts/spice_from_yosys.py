#!/usr/bin/env python3
"""Write a mapped or routed netlist, read into Yosys JSON, as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

POWER_NETS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}


def kit_port_orders(spice_path):
    orders = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def instance_name(cell_name):
    # "$flatten\bias_en_gate.$abc$143$..." and the routed "bias_en_gate/_0_"
    # both become "bias_en_gate"
    match = re.match(r"\$flatten\\([A-Za-z0-9_]+)\.", cell_name)
    if match:
        return match.group(1)
    match = re.match(r"([A-Za-z0-9_]+)/[^/]+$", cell_name)
    if match:
        return match.group(1)
    return re.sub(r"[^A-Za-z0-9_]", "_", cell_name.lstrip("\\$"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("--top", default="mode_logic")
    parser.add_argument("--ports", required=True,
                        help="subcircuit ports in order, comma separated")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    orders = kit_port_orders(args.kit_spice)
    ports = args.ports.split(",")

    # net names, ports first
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            sys.exit(f"port {name} is not one bit wide")
        names[port["bits"][0]] = name
    for name, net in sorted(module["netnames"].items()):
        for index, bit in enumerate(net["bits"]):
            if bit not in names and isinstance(bit, int):
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")) + suffix
    extra = set(ports) - set(module["ports"]) - {"VDD", "VSS"}
    missing = (set(module["ports"]) | {"VDD", "VSS"}) - set(ports)
    if extra or missing:
        sys.exit(f"port list does not match the module: missing {sorted(missing)}, "
                 f"not in the module {sorted(extra)}")

    lines = [f"* {args.top}, kit cells written from {args.json_netlist}",
             "", f".subckt {args.top} {' '.join(ports)}"]
    drivers = {}
    used = set()
    for cell_name, cell in sorted(module["cells"].items(), key=lambda item: instance_name(item[0])):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {cell_name} of type {kind} is not in the kit")
        pins = []
        for pin in orders[kind]:
            if pin in POWER_NETS:
                pins.append(POWER_NETS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"cell {cell_name} pin {pin} is open or tied to a constant")
            pins.append(names[bits[0]])
            if cell["port_directions"][pin] == "output":
                drivers.setdefault(bits[0], []).append(cell_name)
        base = name = instance_name(cell_name)
        index = 1
        while name in used:
            name = f"{base}_{index}"
            index += 1
        used.add(name)
        lines.append(f"X{name} {' '.join(pins)} {kind}")

    # every output its own cell
    driver_cells = []
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        cells = drivers.get(port["bits"][0], [])
        if len(cells) != 1:
            sys.exit(f"output {name} has {len(cells)} drivers")
        driver_cells += cells
    if len(set(driver_cells)) != len(driver_cells):
        sys.exit("one cell drives two outputs")
    driven = [bit for port in module["ports"].values() if port["direction"] == "output"
              for bit in port["bits"]]
    if len(set(driven)) != len(driven):
        sys.exit("two outputs share one net")

    lines.append(f".ends {args.top}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
