#!/usr/bin/env python3
"""Loop-probe copy of a cell

Writes a copy of a cell's subcircuit in which the gate of each named device
is moved to a new port, so that a bench can put a Tian probe in a loop that
closes inside the cell. A copy of a parent can swap one of its instances for
the probe copy of the child, and a deck fragment can do the same at its top
level, so that a loop deep in the macro reaches the bench.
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


def split_words(line):
    """Split a statement into words, keeping quoted and braced expressions whole."""
    words = []
    word = ""
    depth = 0
    quoted = False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        if char.isspace() and not quoted and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if quoted or depth:
        raise ProbeError(f"unbalanced quote or brace in: {line[:60]}")
    if word:
        words.append(word)
    return words


def keyword(line):
    return line.split()[0].lower()


def subckt_header(text):
    """Return the name and ports of the first subcircuit in text."""
    for line in join_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ProbeError(".subckt line without a name")
            return words[1], words[2:]
    raise ProbeError("no subcircuit found")


def swap_instance(rows, instance, subckt, ports, taken):
    """Point one instance at a probe copy and wire its new ports to new nets.

    ports is the copy's whole port list. Each new net is named after the
    instance and the port, so that the nets of two swapped instances never
    meet. Returns the new nets.
    """
    matches = [row for row in rows if row[0].lower() == instance.lower()]
    if not matches:
        raise ProbeError(f"instance {instance} not found")
    row = matches[0]
    if row[0][0] not in "xX":
        raise ProbeError(f"{instance} is not a subcircuit instance")
    target = max(index for index, word in enumerate(row) if "=" not in word)
    if target < 2:
        raise ProbeError(f"instance {instance} has no connections")
    extra = ports[target - 1:]
    if not extra:
        raise ProbeError(f"{subckt} has no new ports for {instance}")
    nets = [f"{row[0].lower()}_{port}" for port in extra]
    for net in nets:
        if net in taken:
            raise ProbeError(f"net {net} already exists")
    row[target:target + 1] = nets + [subckt]
    taken.update(nets)
    return nets


def probe_copy(text, cell, name, moves, exposed, swaps=()):
    """Return the probe copy of subcircuit cell as SPICE text.

    swaps holds (instance, subckt, ports) for each instance to point at a
    probe copy with the given ports.
    """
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
                if keyword(lines[index]) == ".ends"), None)
    if end is None:
        raise ProbeError(f"subcircuit {cell} has no .ends")
    ports = lines[start].split()[2:]
    body = [split_words(line) for line in lines[start + 1:end]]
    nets = {word for row in body for word in row[1:] if "=" not in word}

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

    # point instances at probe copies of their cells
    taken = nets | set(ports) | set(new_ports)
    for instance, subckt, probe_ports in swaps:
        new_ports += swap_instance(body, instance, subckt, probe_ports, taken)

    # bring out inner nets that the probe needs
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


def probe_deck(text, swaps):
    """Return a deck fragment with top-level instances pointed at probe copies."""
    if not swaps:
        raise ProbeError("a deck copy needs at least one swap")
    rows = [split_words(line) for line in join_lines(text)]

    # keep subcircuit bodies as they are
    top = []
    depth = 0
    for row in rows:
        word = row[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            top.append(row)
    if depth != 0:
        raise ProbeError("unbalanced .subckt and .ends")

    taken = {word for row in rows for word in row[1:] if "=" not in word}
    for instance, subckt, probe_ports in swaps:
        swap_instance(top, instance, subckt, probe_ports, taken)
    out = ["* loop-probe copy of a deck fragment written by scripts/probe_cell.py"]
    out += [" ".join(row) for row in rows]
    return "\n".join(out) + "\n"


def read_swap(instance, path):
    """Return (instance, subckt, ports) for the probe copy in path."""
    with open(path) as handle:
        subckt, ports = subckt_header(handle.read())
    return instance, subckt, ports


def parse_pair(text):
    left, sep, right = text.partition("=")
    if not sep or not left or not right:
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}")
    return left, right


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cell", help="subcircuit to copy; without it the top level of a deck")
    parser.add_argument("--name")
    parser.add_argument("--move", type=parse_pair, action="append", default=[],
                        metavar="DEVICE=PORT")
    parser.add_argument("--expose", action="append", default=[], metavar="NET")
    parser.add_argument("--swap", type=parse_pair, action="append", default=[],
                        metavar="INSTANCE=PROBE_FILE")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        swaps = [read_swap(instance, path) for instance, path in args.swap]
        if args.cell:
            if not args.name:
                raise ProbeError("a cell copy needs --name")
            if not args.move and not swaps:
                raise ProbeError("nothing to move or swap")
            result = probe_copy(text, args.cell, args.name, args.move, args.expose, swaps)
        else:
            if args.move or args.expose:
                raise ProbeError("--move and --expose need --cell")
            result = probe_deck(text, swaps)
    except (OSError, ProbeError) as error:
        print(f"probe_cell: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(result)
    print(f"probe_cell: {args.name or 'deck copy'} written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
