#!/usr/bin/env python3
"""Gate netlist to SPICE

Writes a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit
whose instances list their pins in the order of the kit's own subcircuits.
With a SPEF file, each net's wire capacitance is added as a capacitor to vss.
"""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PHYSICAL_CELLS = re.compile(r"sky130_(fd|ef)_sc_hd__(fill|tapvpwrvgnd|decap|fakediode)_")
CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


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


def read_spef(text):
    """Total capacitance in farads of each net of a SPEF file, by net name."""
    unit = None
    names = {}
    caps = {}
    section = None
    net = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAP_UNITS:
                raise NetlistError(f"SPEF line {number}: unreadable capacitance unit")
            unit = float(words[1]) * CAP_UNITS[words[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword in ("*PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE"):
            section = keyword
        elif keyword == "*D_NET":
            if unit is None:
                raise NetlistError(f"SPEF line {number}: net before *C_UNIT")
            if net is not None:
                raise NetlistError(f"SPEF line {number}: net {net} has no *END")
            try:
                total = float(words[2])
            except (IndexError, ValueError):
                raise NetlistError(f"SPEF line {number}: unreadable net capacitance")
            net = names.get(words[1], words[1]).replace("\\", "")
            if net in caps:
                raise NetlistError(f"SPEF line {number}: net {net} appears twice")
            if total < 0:
                raise NetlistError(f"SPEF line {number}: negative capacitance on {net}")
            caps[net] = total * unit
            section = "net"
        elif keyword == "*END":
            if net is None:
                raise NetlistError(f"SPEF line {number}: *END outside a net")
            net = None
        elif section == "names" and keyword.startswith("*") and len(words) == 2:
            names[keyword] = words[1]
        elif section == "names" and keyword.startswith("*") and keyword[1:].isdigit():
            raise NetlistError(f"SPEF line {number}: unreadable name map entry")
    if net is not None:
        raise NetlistError(f"SPEF net {net} has no *END")
    if not caps:
        raise NetlistError("no *D_NET found in the SPEF file")
    return caps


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


def net_bits(module, name):
    """Bit of a module net named as in a SPEF file (a scalar or one bit of a vector)."""
    info = module["netnames"].get(name)
    if info is not None and len(info["bits"]) == 1:
        return info["bits"][0]
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match and match.group(1) in module["netnames"]:
        info = module["netnames"][match.group(1)]
        for position, bit in enumerate(info["bits"]):
            if bit_index(info, position) == int(match.group(2)):
                return bit
    raise NetlistError(f"SPEF net {name} is not in the netlist")


def convert(netlist, cell_pins, top, wire_caps=None, port_order=None):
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
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"ports {sorted(ports)} do not match the order {port_order}")
        ports = list(port_order)

    lines = [f"* {top}, gate netlist written by scripts/netlist_spice.py from the Yosys netlist",
             f".subckt {top} {' '.join(ports)} vdd vss"]

    # write each cell with its pins in kit order
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if PHYSICAL_CELLS.match(kind):
            continue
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

    # add each routed net's wire capacitance to ground
    if wire_caps is not None:
        lines.append("* wire capacitance of each net, from the routed parasitics")
        nodes = {}
        for net, farads in sorted(wire_caps.items()):
            node = names[net_bits(module, net)]
            nodes[node] = nodes.get(node, 0.0) + farads
        for index, (node, farads) in enumerate(sorted(nodes.items())):
            if farads > 0:
                lines.append(f"cw{index} {node} vss {farads * 1e15:.4g}f")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("library", help="kit SPICE library of the cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--spef", help="routed parasitics whose net capacitances are added")
    parser.add_argument("--ports", help="subcircuit port order, comma separated (vdd vss follow)")
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        with open(args.library) as handle:
            cell_pins = read_cell_pins(handle.read())
        wire_caps = None
        if args.spef:
            with open(args.spef) as handle:
                wire_caps = read_spef(handle.read())
        port_order = args.ports.split(",") if args.ports else None
        text = convert(netlist, cell_pins, args.top, wire_caps, port_order)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"netlist_spice: {args.top} written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
