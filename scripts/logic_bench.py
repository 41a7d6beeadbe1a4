#!/usr/bin/env python3
"""Logic testbench runner

Compiles the self-checking testbench and the reset test with Icarus on the
RTL and on the gate netlists, runs them and prints their figures.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
TOPS = ("boadex_seq", "boadex_held")
TIMEOUT_S = 300
FIGURE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Read each named figure, printed once as "name = integer"."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} has no integer value: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def run(command, log):
    """Run one tool and keep its printout, failing on a crash or a time-out."""
    print("logic_bench: " + " ".join(str(word) for word in command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    except OSError as error:
        raise BenchError(f"{command[0]} cannot run: {error}")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def views(rtl_dir, netlist_dir, routed, cell_models):
    """Design sources and compile options of each view."""
    rtl = [rtl_dir / f"{top}.sv" for top in TOPS]
    gate = [netlist_dir / f"{top}.v" for top in TOPS]
    library = [cell_models / "primitives.v", cell_models / "sky130_fd_sc_hd.v"]
    options = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    return {
        "rtl": ([], rtl),
        "gate": (options, library + gate),
        "routed": (options, library + [routed, netlist_dir / "boadex_held.v"]),
    }


def run_view(name, options, sources, work):
    """Compile and run both testbenches on one view."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    bench = work / f"logic_{name}.vvp"
    reset = work / f"reset_{name}.vvp"
    run(["iverilog", "-g2012", *options, "-o", bench,
         *sources, BENCH / "reference.sv", BENCH / "logic_tb.sv"], work / f"logic_{name}.compile.log")
    run(["iverilog", "-g2012", *options, "-o", reset,
         *sources, BENCH / "reset_tb.sv"], work / f"reset_{name}.compile.log")

    text = run(["vvp", "-n", bench], work / f"logic_{name}.log")
    figures = parse_figures(text, ("cases", "checks", "failures"))
    unknowns = 0
    for level in (0, 1):
        text = run(["vvp", "-n", reset, f"+clear={level}"], work / f"reset_{name}_clear{level}.log")
        unknowns += parse_figures(text, ("reset_checks", "reset_unknowns"))["reset_unknowns"]
    figures["reset_unknowns"] = unknowns
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "logic")
    parser.add_argument("--netlists", type=pathlib.Path, default=ROOT / "build" / "logic")
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")))
    parser.add_argument("--routed", type=pathlib.Path,
                        default=ROOT / "build" / "flow" / "results" / "sky130hd" / "boadex_seq" / "base" / "6_final.v")
    parser.add_argument("--views", default="rtl,gate", help="rtl, gate or routed, comma separated")
    args = parser.parse_args(argv)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("logic_bench: PDK_ROOT is not set", file=sys.stderr)
        return 1
    cell_models = pathlib.Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    every_view = views(args.rtl, args.netlists, args.routed, cell_models)
    chosen = args.views.split(",")
    unknown = [name for name in chosen if name not in every_view]
    if unknown:
        print(f"logic_bench: unknown view {', '.join(unknown)}", file=sys.stderr)
        return 1

    args.work.mkdir(parents=True, exist_ok=True)
    totals = {"cases": 0, "failures": 0, "reset_unknowns": 0}
    try:
        for name in chosen:
            print(f"logic_bench: view {name}", flush=True)
            figures = run_view(name, *every_view[name], args.work)
            for key in totals:
                totals[key] += figures[key]
                print(f"{key}_{name} = {figures[key]}")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for key, value in totals.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
