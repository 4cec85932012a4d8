#!/usr/bin/env python3
import argparse
import json
import re
import sys


def kit_pins(path):
    pins = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def port_names(module):
    names = {}
    outputs = set()
    for port, data in module["ports"].items():
        base = {"rst_n": "RSTB"}.get(port, port.upper())
        offset = module["netnames"][port].get("offset", 0)
        for index, bit in enumerate(data["bits"]):
            name = f"{base}{index + offset}" if len(data["bits"]) > 1 else base
            if isinstance(bit, str):
                sys.exit(f"port {name} is tied to a constant")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            if data["direction"] == "output":
                outputs.add(bit)
    return names, outputs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--top", default="encoder")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    cells = kit_pins(args.cells)
    names, outputs = port_names(module)

    # nets and instances
    lines = [f".subckt {args.top} {' '.join(names.values())} VDD VSS"]
    driven = set()
    for number, cell in enumerate(module["cells"].values(), start=1):
        kind = cell["type"]
        if kind not in cells:
            sys.exit(f"cell {kind} is not in the kit's SPICE")
        unknown = set(cell["connections"]) - set(cells[kind])
        if unknown:
            sys.exit(f"{kind} has no pin {' '.join(sorted(unknown))} in the kit's SPICE")
        nodes = []
        for pin in cells[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                nodes.append(f"open_{number}_{pin.lower()}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"pin {pin} of {kind} is tied to a constant")
            nodes.append(names.get(bit, f"n{bit}"))
            if cell["port_directions"].get(pin) == "output":
                driven.add(bit)
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    undriven = [names[bit] for bit in outputs if bit not in driven]
    if undriven:
        sys.exit(f"no cell drives {' '.join(undriven)}")
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
