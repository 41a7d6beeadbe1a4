#!/usr/bin/env python3
"""Routed sequencer check

Times the routed sequencer that the build left with OpenROAD at the slow and
then the fast corner, one corner at a time, with the routed parasitics and a
5% derate, and adds up its routing and electrical violations.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = "sky130hd/boadex_seq/base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
RESULT_FILES = ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v")
TIMEOUT_S = 300
NO_PATH_NS = 1e6


class CheckError(Exception):
    pass


def number(text, name):
    """The value printed once as "name = value"."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise CheckError(f"{name} is printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise CheckError(f"{name} has no number: {values[0]!r}")


def electrical_violations(text):
    """Slew, capacitance and fanout violators between the report's markers."""
    match = re.search(r"^== electrical$(.*?)^== end$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise CheckError("no electrical check in the printout")
    counts = {"slew": 0, "capacitance": 0, "fanout": 0}
    section = None
    for line in match.group(1).splitlines():
        heading = re.match(r"^max (slew|capacitance|fanout)\b", line.strip())
        if heading:
            section = heading.group(1)
        elif "VIOLATED" in line:
            if section is None:
                raise CheckError(f"violation outside a section: {line.strip()}")
            counts[section] += 1
    return counts


def corner_figures(text):
    """Slacks and violations of one corner's printout."""
    figures = {"setup_ns": number(text, "setup_ns"), "hold_ns": number(text, "hold_ns")}
    for name in ("setup_ns", "hold_ns"):
        if abs(figures[name]) >= NO_PATH_NS:
            raise CheckError(f"{name} has no constrained path")
    figures["antenna_violations"] = int(number(text, "antenna_violations"))
    figures["unrouted_nets"] = int(number(text, "unrouted_nets"))
    figures.update({f"{key}_violations": value for key, value in electrical_violations(text).items()})
    return figures


def drc_violations(text):
    """Violations in a detailed router's DRC report (empty when clean)."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise CheckError("the DRC report has content but no violation entries")
    return count


def layout_figures(drc, figures):
    """Routing figures of the layout, which every corner shares."""
    return {"drc_violations": drc,
            "antenna_violations": figures["slow"]["antenna_violations"],
            "unrouted_nets": figures["slow"]["unrouted_nets"]}


def total_violations(drc, figures):
    """Layout violations once, and each corner's electrical violations."""
    total = sum(layout_figures(drc, figures).values())
    for values in figures.values():
        total += sum(values[f"{key}_violations"] for key in ("slew", "capacitance", "fanout"))
    return total


def run_corner(corner, liberty, results, work):
    script = ROOT / "scripts" / "flow_check.tcl"
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(script)]
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=str(liberty))
    print(f"flow_bench: {corner} corner with {liberty.name}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                cwd=work, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"openroad timed out at the {corner} corner")
    except OSError as error:
        raise CheckError(f"openroad cannot run: {error}")
    text = result.stdout + result.stderr
    (work / f"flow_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise CheckError(f"openroad exited with {result.returncode} at the {corner} corner")
    return corner_figures(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--flow", type=pathlib.Path, default=ROOT / "build" / "flow")
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")))
    args = parser.parse_args(argv)

    results = args.flow / "results" / DESIGN
    drc_report = args.flow / "reports" / DESIGN / "5_route_drc.rpt"
    pdk = os.environ.get("PDK_ROOT")
    try:
        if not pdk:
            raise CheckError("PDK_ROOT is not set")
        libraries = pathlib.Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        missing = [str(path) for path in [results / name for name in RESULT_FILES] + [drc_report]
                   if not path.is_file()]
        missing += [str(libraries / name) for name in CORNERS.values() if not (libraries / name).is_file()]
        if missing:
            raise CheckError("missing " + ", ".join(missing))
        args.work.mkdir(parents=True, exist_ok=True)

        # time each corner alone
        figures = {corner: run_corner(corner, libraries / name, results, args.work)
                   for corner, name in CORNERS.items()}
        drc = drc_violations(drc_report.read_text())
    except CheckError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    # add up the layout's violations and each corner's electrical ones
    for key, value in layout_figures(drc, figures).items():
        print(f"{key} = {value}")
    for corner, values in figures.items():
        for key in ("slew", "capacitance", "fanout"):
            print(f"{key}_violations_{corner} = {values[key + '_violations']}")
    for corner, values in figures.items():
        print(f"setup_{corner}_ns = {values['setup_ns']:.4f}")
        print(f"hold_{corner}_ns = {values['hold_ns']:.4f}")
    print(f"violations = {total_violations(drc, figures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
