# ----------------------------------------------------------------------------
# check_outputs.py    undriven output bits of a synthesised top
# ----------------------------------------------------------------------------

"""Yosys check flags only undriven wires that something reads, so an
undriven top-level output passes it. This reads the flattened netlist that
write_json leaves and fails on any output bit that no cell, input port or
constant drives."""

import json
import sys


def undriven_outputs(netlist, top):
    module = netlist["modules"][top]
    driven = set()
    for port in module["ports"].values():
        if port["direction"] == "input":
            driven.update(port["bits"])
    for cell in module["cells"].values():
        for name, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                driven.update(cell["connections"][name])
    missing = []
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            if bit in ("0", "1"):
                continue
            if bit in ("x", "z") or bit not in driven:
                missing.append(f"{name}[{index}]")
    return missing


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: check_outputs.py NETLIST.json TOP")
    with open(sys.argv[1]) as handle:
        netlist = json.load(handle)
    missing = undriven_outputs(netlist, sys.argv[2])
    for name in missing:
        print(f"Warning: undriven output {name}")
    print(f"undriven output bits = {len(missing)}")
    sys.exit(1 if missing else 0)


if __name__ == "__main__":
    main()
