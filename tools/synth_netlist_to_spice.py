#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# synth_netlist_to_spice.py  Yosys JSON netlist to a kit-cell SPICE subcircuit
# ------------------------------------------------------------------------------
"""Write the synthesized trim logic as a SPICE subcircuit of kit cells.

Cell pins follow the kit's own SPICE netlist, with VPWR and VPB on vin and
VGND and VNB on vss.
"""

import argparse
import json
import os
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY = {"VPWR": "vin", "VPB": "vin", "VGND": "vss", "VNB": "vss"}


def kit_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                orders[words[1]] = words[2:]
    return orders


def port_net_names(module):
    """Map each port bit to a SPICE name: trim3v3[3] becomes trim3v3_3."""
    names, order = {}, []
    for name, port in module["ports"].items():
        bits = port["bits"]
        base = re.sub(r"\[(\d+)\]$", r"_\1", name)
        if len(bits) == 1:
            labels = [(bits[0], base)]
        else:
            labels = [(bit, f"{base}_{index}") for index, bit in enumerate(bits)]
            labels.reverse()
        for bit, label in labels:
            if not isinstance(bit, int):
                sys.exit(f"port {label} is tied to a constant; map it to a tie cell")
            names.setdefault(bit, label)
            order.append((label, port["direction"]))
    return names, order


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--name", required=True, help="subcircuit name")
    parser.add_argument("--ports", required=True,
                        help="subcircuit ports in order; vin and vss are the supplies")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE))
    args = parser.parse_args()

    module = json.load(open(args.json))["modules"][args.top]
    orders = kit_pin_orders(args.kit)
    names, port_order = port_net_names(module)

    # Every subcircuit port must be a module port or a supply
    wanted = args.ports.split()
    known = {label for label, _ in port_order} | {"vin", "vss"}
    missing = [port for port in wanted if port not in known]
    extra = [label for label, _ in port_order if label not in wanted]
    if missing or extra:
        sys.exit(f"port list differs from the module: missing {missing}, unused {extra}")

    # Named nets of the RTL keep their names
    for name, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name"):
            continue
        base = re.sub(r"\W", "_", name.replace(".", "_")).strip("_")
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names.setdefault(bit, base if len(bits) == 1 else f"{base}_{index}")

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} on a cell pin; map it to a tie cell")
        return names.setdefault(bit, f"n{bit}")

    lines = []
    counts = {}
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {cell_name} of type {kind} is not in {args.kit}")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                pins.append(None)
        short = re.sub(r"^sky130_fd_sc_hd__", "", kind)
        counts[short] = counts.get(short, 0) + 1
        # Yosys drops unused outputs such as the spare side of a tie cell
        pins = [pin or f"open_{short}_{counts[short]}_{orders[kind][place]}"
                for place, pin in enumerate(pins)]
        lines.append(f"X{short}_{counts[short]} {' '.join(pins)} {kind}")

    with open(args.output, "w") as out:
        rule = "* " + "-" * 78
        out.write(f"{rule}\n* {os.path.basename(args.output)}  synthesized trim logic in kit cells\n{rule}\n\n")
        out.write(f".subckt {args.name} {' '.join(wanted)}\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {args.name}\n")
    print(f"{args.output}: {len(lines)} cells")


if __name__ == "__main__":
    main()
