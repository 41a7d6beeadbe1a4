#!/usr/bin/env python3
"""Area estimate"""

import argparse
import re
import sys
from pathlib import Path

# Diffusion length beside each gate finger, as the kit's xschem symbols take it for ad and as.
DIFFUSION_UM = 0.29
RESISTOR_WIDTHS_UM = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_0p69": 0.69,
                      "sky130_fd_pr__res_high_po_1p41": 1.41, "sky130_fd_pr__res_high_po_2p85": 2.85,
                      "sky130_fd_pr__res_high_po_5p73": 5.73}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]")
STANDARD_CELL = re.compile(r"sky130_fd_sc_hd__\w+")
KINDS = ("mos", "mim", "resistor", "cells")
# Magic's internal unit in sky130A with magscale 1 2.
MAGIC_UNIT_UM = 0.005


TOKEN = re.compile(r"[^\s=]+=(?:'[^']*'|\{[^}]*\}|\S+)|\S+")


class AreaError(Exception):
    pass


def spice_lines(path):
    """Lines of a netlist with continuations joined and comments left out."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    values = {}
    for word in words:
        key, _, text = word.partition("=")
        values[key.lower()] = text.strip("'{}")
    return values


def value(values, key, where):
    try:
        result = float(values[key])
    except KeyError:
        raise AreaError(f"{where}: no {key}") from None
    except ValueError:
        raise AreaError(f"{where}: {key}={values[key]!r} is no number") from None
    if result <= 0:
        raise AreaError(f"{where}: {key}={values[key]} is not positive")
    return result


def copies(values, where):
    """The instance's multiplier. xschem writes both m and mult from one attribute."""
    counts = {key: value(values, key, where) for key in ("m", "mult") if key in values}
    if len(set(counts.values())) > 1:
        raise AreaError(f"{where}: m and mult differ")
    return next(iter(counts.values()), 1.0)


def device_area(model, values, where, cell_areas):
    """(kind, um2) of one instance."""
    if MOS.fullmatch(model):
        width, length = value(values, "w", where), value(values, "l", where)
        fingers = value(values, "nf", where) if "nf" in values else 1.0
        return "mos", (width * length + (fingers + 1) * width / fingers * DIFFUSION_UM) * copies(values, where)
    if MIM.fullmatch(model):
        units = value(values, "mf", where) if "mf" in values else 1.0
        return "mim", value(values, "w", where) * value(values, "l", where) * units * copies(values, where)
    if model in RESISTOR_WIDTHS_UM:
        return "resistor", RESISTOR_WIDTHS_UM[model] * value(values, "l", where) * copies(values, where)
    if STANDARD_CELL.fullmatch(model):
        if model not in cell_areas:
            raise AreaError(f"{where}: no size for {model}")
        return "cells", cell_areas[model]
    raise AreaError(f"{where}: no area rule for {model}")


def read_cell(path, cell_areas):
    """Device areas by kind of the one subcircuit in a leaf netlist, as (name, areas).

    Plain capacitors are the schematics' wire load estimates and take no area.
    """
    name, areas = None, dict.fromkeys(KINDS, 0.0)
    for line in spice_lines(path):
        words = TOKEN.findall(line)
        first = words[0].lower()
        if first == ".subckt":
            if name:
                raise AreaError(f"{path}: more than one subcircuit")
            name = words[1]
        elif first[0] == "x":
            where = f"{path}: {words[0]}"
            if name is None:
                raise AreaError(f"{where} stands outside a subcircuit")
            plain = [word for word in words if "=" not in word]
            kind, area = device_area(plain[-1], parameters(words[len(plain):]), where, cell_areas)
            areas[kind] += area
        elif first[0] not in ".c":
            raise AreaError(f"{path}: {words[0]} is no kit device instance")
    if name is None:
        raise AreaError(f"{path}: no subcircuit")
    return name, areas


def read_levels(paths):
    """Subcircuit instances of the hand-written levels, as {parent: [child, ...]}."""
    children, inside = {}, None
    for path in paths:
        for line in spice_lines(path):
            words = TOKEN.findall(line)
            first = words[0].lower()
            if first == ".subckt":
                inside = words[1]
                children[inside] = []
            elif first == ".ends":
                inside = None
            elif first[0] == "x" and inside:
                children[inside].append([word for word in words if "=" not in word][-1])
    return children


def count_instances(top, children, leaves):
    """How often each leaf cell is placed under top."""
    counts = {}

    def walk(name, depth):
        if depth > 20:
            raise AreaError(f"{name}: the hierarchy loops")
        if name in leaves:
            counts[name] = counts.get(name, 0) + 1
        elif name in children:
            for child in children[name]:
                walk(child, depth + 1)
        else:
            raise AreaError(f"{name}: neither a level nor a leaf cell")

    walk(top, 0)
    return counts


def read_lef_sizes(path):
    """Standard cell areas in um2 from a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such LEF file")
    sizes = {name: float(width) * float(height) for name, width, height in
             re.findall(r"(?ms)^MACRO (\S+)\s.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", path.read_text())}
    if not sizes:
        raise AreaError(f"{path}: no macro sizes")
    return sizes


def magic_bounding_box(path):
    """(width, height) in um of a Magic cell: its own paint and the boxes of the cells it places."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such layout")
    text = path.read_text().splitlines()
    if not text or text[0] != "magic" or "magscale 1 2" not in text[:4]:
        raise AreaError(f"{path}: not a sky130A Magic cell with magscale 1 2")
    xs, ys, section, transform = [], [], None, None
    for index, line in enumerate(text, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "<<":
            section = words[1]
        elif words[0] == "rect" and section not in ("checkpaint", "labels", "properties"):
            if len(words) != 5:
                raise AreaError(f"{path}:{index}: unreadable rect")
            left, bottom, right, top = (int(word) for word in words[1:])
            xs += [left, right]
            ys += [bottom, top]
        elif words[0] == "use":
            transform = None
        elif words[0] == "transform":
            transform = [int(word) for word in words[1:]]
        elif words[0] == "box":
            if transform is None or len(transform) != 6 or len(words) != 5:
                raise AreaError(f"{path}:{index}: a placed cell's box without its transform")
            a, b, c, d, e, f = transform
            left, bottom, right, top = (int(word) for word in words[1:])
            for x, y in ((left, bottom), (left, top), (right, bottom), (right, top)):
                xs.append(a * x + b * y + c)
                ys.append(d * x + e * y + f)
            transform = None
    if not xs:
        raise AreaError(f"{path}: nothing drawn")
    return (max(xs) - min(xs)) * MAGIC_UNIT_UM, (max(ys) - min(ys)) * MAGIC_UNIT_UM


def estimate(cells, counts, factors):
    """Rows of (cell, count, areas by kind, laid-out estimate) for every placed cell, by cell name."""
    rows = []
    for name in sorted(counts):
        areas = {kind: cells[name][kind] * counts[name] for kind in KINDS}
        total = sum(areas[kind] * factors[kind] for kind in KINDS)
        rows.append((name, counts[name], areas, total))
    return rows


def table(rows, factors, drawn):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Block", "     - Copies", "     - MOS (um2)", "     - MIM (um2)",
             "     - Poly resistors (um2)", "     - Standard cells (um2)", "     - Estimate (um2)"]
    for name, count, areas, total in rows:
        shown = f"{total:.0f}"
        if name in drawn:
            shown += f" (drawn {drawn[name][0]:.1f} x {drawn[name][1]:.1f} um, {drawn[name][0] * drawn[name][1]:.0f})"
        lines += [f"   * - {name}", f"     - {count}"] + [f"     - {areas[kind]:.0f}" for kind in KINDS] + [f"     - {shown}"]
    totals = {kind: sum(areas[kind] for _, _, areas, _ in rows) for kind in KINDS}
    estimated = sum(total for _, _, _, total in rows)
    with_drawn = sum(drawn[name][0] * drawn[name][1] if name in drawn else total for name, _, _, total in rows)
    lines += ["   * - Total", "     - "] + [f"     - {totals[kind]:.0f}" for kind in KINDS] + [f"     - {estimated:.0f}"]
    if drawn:
        lines += ["   * - Total with the drawn blocks", "     - ", "     - ", "     - ", "     - ", "     - ",
                  f"     - {with_drawn:.0f}"]
    return "\n".join(lines) + (f"\n\nLayout factors: {factors['mos']:g} for MOS devices, {factors['mim']:g} for MIM "
                                f"capacitors, {factors['resistor']:g} for poly resistors and {factors['cells']:g} for "
                                "standard cells.\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="boadex")
    parser.add_argument("--levels", nargs="+", required=True, help="hand-written levels above the leaf cells")
    parser.add_argument("--cells", nargs="+", required=True, help="leaf netlists (xschem and gate netlists)")
    parser.add_argument("--lef", required=True, help="standard cell LEF for the gate netlists")
    parser.add_argument("--layout", nargs="*", default=[], help="CELL=FILE.mag of the drawn blocks")
    parser.add_argument("--mos-factor", type=float, default=4.0)
    parser.add_argument("--mim-factor", type=float, default=1.3)
    parser.add_argument("--resistor-factor", type=float, default=3.0)
    parser.add_argument("--cells-factor", type=float, default=1.5)
    args = parser.parse_args()
    factors = {"mos": args.mos_factor, "mim": args.mim_factor, "resistor": args.resistor_factor, "cells": args.cells_factor}

    try:
        # read the leaf cells and the standard cell sizes
        sizes = read_lef_sizes(args.lef)
        cells = dict(read_cell(path, sizes) for path in args.cells)
        print(f"area_estimate: read {len(cells)} leaf cells", file=sys.stderr)

        # count the placed copies
        counts = count_instances(args.top, read_levels(args.levels), cells)
        print(f"area_estimate: {sum(counts.values())} placed leaf cells under {args.top}", file=sys.stderr)

        # measure the drawn blocks
        drawn = {}
        for entry in args.layout:
            name, _, path = entry.partition("=")
            if name not in counts:
                raise AreaError(f"{entry}: {name} is not placed under {args.top}")
            drawn[name] = magic_bounding_box(path)
            print(f"area_estimate: {name} drawn {drawn[name][0]:.1f} x {drawn[name][1]:.1f} um", file=sys.stderr)

        print(table(estimate(cells, counts, factors), factors, drawn))
    except AreaError as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
