#!/usr/bin/env python3
"""Loop-probe copy of a cell

Writes a copy of a cell's subcircuit in which the gate of each named device
is moved to a new port, so that a bench can put a Tian probe in a loop that
closes inside the cell.
"""

import argparse
import sys


class ProbeError(Exception):
    pass


def join_lines(text):
    """Join SPICE continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ProbeError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def probe_copy(text, cell, name, moves, exposed):
    """Return the probe copy of subcircuit cell as SPICE text."""
    lines = join_lines(text)

    # find the cell
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            start = index
            break
    if start is None:
        raise ProbeError(f"subcircuit {cell} not found")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise ProbeError(f"subcircuit {cell} has no .ends")
    ports = lines[start].split()[2:]
    body = [line.split() for line in lines[start + 1:end]]

    # move each gate to its new port
    new_ports = []
    seen = set()
    for device, port in moves:
        if device in seen:
            raise ProbeError(f"device {device} is moved twice")
        seen.add(device)
        if port in ports or port in new_ports:
            raise ProbeError(f"port {port} already exists")
        rows = [row for row in body if row[0] == device]
        if not rows:
            raise ProbeError(f"device {device} not found in {cell}")
        if len(rows[0]) < 6 or not any("fet" in word for word in rows[0][5:7]):
            raise ProbeError(f"device {device} is not a transistor")
        rows[0][2] = port
        new_ports.append(port)

    # bring out inner nets that the probe needs
    nets = {word for row in body for word in row[1:] if "=" not in word}
    for net in exposed:
        if net in ports or net in new_ports:
            raise ProbeError(f"net {net} is already a port")
        if net not in nets:
            raise ProbeError(f"net {net} not found in {cell}")
        new_ports.append(net)

    out = [f"* {name}, loop-probe copy of {cell} written by scripts/probe_cell.py",
           " ".join([".subckt", name] + ports + new_ports)]
    out += [" ".join(row) for row in body]
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def parse_move(text):
    device, sep, port = text.partition("=")
    if not sep or not device or not port:
        raise argparse.ArgumentTypeError(f"expected DEVICE=PORT, got {text!r}")
    return device, port


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--move", type=parse_move, action="append", required=True,
                        metavar="DEVICE=PORT")
    parser.add_argument("--expose", action="append", default=[], metavar="NET")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        result = probe_copy(text, args.cell, args.name, args.move, args.expose)
    except (OSError, ProbeError) as error:
        print(f"probe_cell: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(result)
    print(f"probe_cell: {args.name} written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
