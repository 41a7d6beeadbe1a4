#!/usr/bin/env python3
"""Crossings results table"""

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (?P<name>\w+), (?P<verdict>met|missed|not measured)(?: on the (?P<netlist>schematic|extracted layout|layout))?: (?P<rest>.*)$")
VALUE = re.compile(r"^(?P<value>-?[0-9.]+(?:e[-+]?[0-9]+)?) (?P<unit>[^(]*?)\s*\(")


class CrossingError(Exception):
    pass


def read_log(path):
    """Return (corner, bench, rows) from one signoff sim printout."""
    text = Path(path).read_text()
    match = re.fullmatch(r"(?P<bench>\w+)@(?P<corner>\w+)\.log", Path(path).name)
    if not match:
        raise CrossingError(f"{path}: name must be BENCH@CORNER.log")
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        found = ROW.match(line)
        if not found:
            raise CrossingError(f"{path}: unreadable row line: {line}")
        value, unit = "", ""
        if found["verdict"] != "not measured":
            number = VALUE.match(found["rest"])
            if not number:
                raise CrossingError(f"{path}: no value in: {line}")
            value, unit = number["value"], number["unit"].strip()
        rows.append((found["name"], found["verdict"], value, unit))
    if not rows:
        raise CrossingError(f"{path}: no row lines")
    return match["corner"], match["bench"], rows


def table(logs, title, run):
    lines = [title, "=" * len(title), "",
             f"Written by scripts/crossings_table.py from the printouts of {run}. Each row is judged "
             "against its limit in the sign-off configuration at a corner that CI does not run.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Bench", "     - Row", "     - Value", "     - Verdict"]
    for corner, bench, rows in sorted(logs):
        for name, verdict, value, unit in rows:
            shown = f"{value} {unit}".strip() if value else "none"
            lines += [f"   * - {corner}", f"     - {bench}", f"     - {name}", f"     - {shown}", f"     - {verdict}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="BENCH@CORNER.log printouts of signoff sim")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Crossing corners")
    parser.add_argument("--run", required=True, help="the run that made the printouts, named in the table")
    args = parser.parse_args()

    # read every printout
    try:
        logs = [read_log(path) for path in args.logs]
    except (OSError, CrossingError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    # write the table
    Path(args.out).write_text(table(logs, args.title, args.run))
    missed = sum(verdict != "met" for _, _, rows in logs for _, verdict, _, _ in rows)
    print(f"crossings_table: {len(logs)} runs, {missed} rows not met, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
