#!/usr/bin/env python3
"""Gate netlist to SPICE

Writes a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit
whose instances list their pins in the order of the kit's own subcircuits.
"""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_text):
    """Map each kit subcircuit name to its pin list, in order."""
    pins = {}
    lines = []

    # join continuation lines
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def spice_name(name):
    """Turn a Verilog net name into a SPICE node name."""
    name = name.lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def bit_index(info, position):
    """Declared index of the bit at a position of a Yosys bit list (LSB first)."""
    width = len(info["bits"])
    offset = info.get("offset", 0)
    if info.get("upto"):
        return offset + width - 1 - position
    return offset + position


def net_names(module):
    """Map each bit of the module to one node name, ports first."""
    names = {}
    for port, info in module["ports"].items():
        for position, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {port} share one net")
            names[bit] = port if len(info["bits"]) == 1 else f"{port}_{bit_index(info, position)}"

    # prefer visible names for inner nets
    for name, info in sorted(module["netnames"].items(),
                             key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(name) if not info.get("hide_name") else f"n{bit}"
            names[bit] = base if len(info["bits"]) == 1 or info.get("hide_name") else f"{base}_{index}"

    used = {}
    for bit, name in names.items():
        if name in used and used[name] != bit:
            names[bit] = f"{name}_n{bit}"
        used[names[bit]] = bit
    return names


def pin_direction(modules, kind, pin):
    """Direction of a cell pin, from the cell's own module in the netlist."""
    return modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction")


def convert(netlist, cell_pins, top):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    names = net_names(module)
    for rail in ("vdd", "vss"):
        if rail in module["ports"]:
            raise NetlistError(f"port name {rail} is kept for the supply")

    # list each bit of a vector port, lowest index first
    ports = []
    for info in module["ports"].values():
        ports.extend(names[bit] for bit in info["bits"])

    lines = [f"* {top}, gate netlist written by scripts/netlist_spice.py from the Yosys netlist",
             f".subckt {top} {' '.join(ports)} vdd vss"]

    # write each cell with its pins in kit order
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} of {instance} is not in the kit library")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and pin_direction(modules, kind, pin) == "output":
                nodes.append(f"open_{index}_{pin}")
                continue
            if bits is None:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is not connected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of {instance} is tied to constant {bit}")
            nodes.append(names[bit])
        extra = set(cell["connections"]) - set(cell_pins[kind])
        if extra:
            raise NetlistError(f"{instance} ({kind}) has pins {sorted(extra)} unknown to the kit")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("library", help="kit SPICE library of the cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        with open(args.library) as handle:
            cell_pins = read_cell_pins(handle.read())
        text = convert(netlist, cell_pins, args.top)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"netlist_spice: {args.top} written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
