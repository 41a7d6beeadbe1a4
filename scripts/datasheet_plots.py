#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
SUPPLY_CORNERS = {1800: "tt", 1700: "slow", 1900: "fast"}
CHARGES = (750, 1500, 2250, 3000, 3750, 4500, 5000)
RATIOS = (102, 105, 110, 120, 150, 200)
DARK_CURRENTS = (100, 600)
WAKEUP_SIGNALS = ("out0", "out1", "out2", "out3", "dummy", "rst_csa", "rst_amp", "unmask", "ready")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)\s*$")
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
MAX_BYTES = 100_000


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def read_figures(path):
    """Every `name = value` line of a run log, the last one of each name winning."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found["name"]] = found["value"]
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return number(figures[name], f"{path}: {name}")


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file with count vectors, as (scale, [values])."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such waveform file")
    scale, columns = [], [[] for _ in range(count)]
    for index, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise PlotError(f"{path}:{index}: {len(words)} columns, expected {2 * count}")
        values = [number(word, f"{path}:{index}") for word in words]
        if any(values[2 * k] != values[0] for k in range(count)):
            raise PlotError(f"{path}:{index}: the vectors do not share one scale")
        scale.append(values[0])
        for k in range(count):
            columns[k].append(values[2 * k + 1])
    if len(scale) < 10:
        raise PlotError(f"{path}: only {len(scale)} points")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: the scale does not rise")
    return scale, columns


# Readers

def read_pulses(folder):
    """Shaped pulses written by the pulse deck, by corner, as (time in s, mV over baseline)."""
    pulses = {}
    for path in sorted(Path(folder).glob("pulse_*.dat")):
        found = re.fullmatch(r"pulse_(\d+)\.dat", path.name)
        supply = int(found[1]) if found else None
        if supply not in SUPPLY_CORNERS:
            raise PlotError(f"{path}: no corner has this supply")
        time, (millivolts,) = read_wrdata(path, 1)
        pulses[SUPPLY_CORNERS[supply]] = (time, millivolts)
    missing = [corner for corner in CORNERS if corner not in pulses]
    if missing:
        raise PlotError(f"{folder}: no pulse at {', '.join(missing)}")
    return pulses


def read_held(logs):
    """Held peak_out in mV at each charge and the nonlinearity in %, by corner and channel."""
    held = {}
    for path in logs:
        path = Path(path)
        corner = path.parent.name
        if corner not in CORNERS:
            raise PlotError(f"{path}: the folder does not name a corner")
        figures = read_figures(path)
        channels, nonlinearity = {}, {}
        for channel in (0, 1):
            channels[channel] = [figure(figures, f"held_mv_ch{channel}_q{charge}", path) for charge in CHARGES]
            nonlinearity[channel] = figure(figures, f"nl_pct_ch{channel}", path)
        held[corner] = (channels, nonlinearity)
    missing = [corner for corner in CORNERS if corner not in held]
    if missing:
        raise PlotError(f"linearity logs lack {', '.join(missing)}")
    return held


def read_enc(path):
    """ENC by corner and temperature from a values.csv of the noise bench."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    enc = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: expected the columns row, where and value")
        for line in reader:
            if line["row"] != "enc":
                continue
            found = re.fullmatch(r"(?P<corner>\w+)(?:,? (?:at )?temp ?= ?(?P<temp>-?[0-9.]+))?", line["where"].strip())
            if not found or found["temp"] is None:
                raise PlotError(f"{path}: unreadable place {line['where']!r}")
            temp = number(found["temp"], f"{path}: {line['where']}")
            enc.setdefault(found["corner"], {})[temp] = number(line["value"], f"{path}: enc at {line['where']}")
    for corner in CORNERS:
        if sorted(enc.get(corner, {})) != [0.0, 70.0]:
            raise PlotError(f"{path}: enc at {corner} needs 0 and 70 C, found {sorted(enc.get(corner, {}))}")
    return enc


def read_misid(path):
    """Misidentification in % by charge ratio, and false wins per us by dark current, from the model's log."""
    figures = read_figures(path)
    misid = {ratio / 100: figure(figures, f"misid_pct_r{ratio}", path) for ratio in RATIOS}
    false_wins = {current: figure(figures, f"false_wins_per_us_{current}pa", path) for current in DARK_CURRENTS}
    for ratio, percent in misid.items():
        if not 0 <= percent <= 100:
            raise PlotError(f"{path}: misidentification of {percent} % at ratio {ratio}")
    return misid, false_wins


def read_misid_corners(logs):
    """Model records by corner, each from a log in a folder named after its corner."""
    records = {}
    for path in logs:
        path = Path(path)
        corner = path.parent.name
        if corner not in CORNERS:
            raise PlotError(f"{path}: the folder does not name a corner")
        records[corner] = read_misid(path)
    return records


def read_wakeup(path):
    """Wake-up waveforms, time in us from en."""
    time, columns = read_wrdata(path, len(WAKEUP_SIGNALS))
    return time, dict(zip(WAKEUP_SIGNALS, columns))


# Drawing

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, fig, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    size = out.stat().st_size
    print(f"datasheet_plots: wrote {out} ({size // 1000} kB)")
    if size > MAX_BYTES:
        raise PlotError(f"{out}: {size} bytes, more than {MAX_BYTES}")


def draw_pulses(pulses, onset, out):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        time, millivolts = pulses[corner]
        shown = [(1e9 * (t - onset), v) for t, v in zip(time, millivolts) if -100e-9 <= t - onset <= 800e-9]
        axes.plot(*zip(*shown), color=COLORS[corner], label=corner)
    axes.set_xlabel("time after onset (ns)")
    axes.set_ylabel("out_k over baseline (mV)")
    axes.set_title("Shaped pulse, 3000 e-")
    axes.legend()
    save(plt, fig, out)


def draw_held(held, out):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        channels, nonlinearity = held[corner]
        axes.plot(CHARGES, channels[0], "o-", color=COLORS[corner],
                  label=f"{corner}, 600 pA, {nonlinearity[0]:.2f}%")
        axes.plot(CHARGES, channels[1], "s--", color=COLORS[corner], markerfacecolor="none",
                  label=f"{corner}, 100 pA, {nonlinearity[1]:.2f}%")
    axes.set_xlabel("charge (e-)")
    axes.set_ylabel("peak_out (mV)")
    axes.set_title("Held peak and nonlinearity")
    axes.legend(fontsize=6, ncol=2)
    save(plt, fig, out)


def draw_enc(enc, out):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(5, 3))
    width = 0.35
    for offset, temp in ((-width / 2, 0.0), (width / 2, 70.0)):
        values = [enc[corner][temp] for corner in CORNERS]
        bars = axes.bar([k + offset for k in range(len(CORNERS))], values, width, label=f"{temp:.0f} C")
        axes.bar_label(bars, fmt="%.0f", fontsize=7)
    axes.axhline(300, color="tab:red", linestyle="-", label="limit")
    axes.axhline(200, color="tab:red", linestyle=":", label="stretch (tt)")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("ENC (e- rms)")
    axes.set_ylim(0, 340)
    axes.set_title("ENC, estimate from .noise, 3 pF and 600 pA")
    axes.legend(fontsize=7, loc="lower right")
    save(plt, fig, out)


def draw_misid(records, out):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(5, 3))
    lines = []
    for corner in CORNERS:
        if corner not in records:
            continue
        misid, false_wins = records[corner]
        ratios = sorted(misid)
        excess = [round(100 * (ratio - 1)) for ratio in ratios]
        axes.plot(excess, [misid[ratio] for ratio in ratios], "o-", color=COLORS[corner], label=corner)
        rates = ", ".join(f"{false_wins[current]:.2g}" for current in DARK_CURRENTS)
        lines.append(f"{corner}: {rates}")
    axes.set_xscale("log")
    axes.set_xticks(excess, [f"{value}" for value in excess])
    axes.minorticks_off()
    axes.set_xlabel("larger pulse over the smaller 3000 e- (% more charge)")
    axes.set_ylabel("misidentified events (%)")
    axes.set_title("Misidentification, model")
    currents = " and ".join(f"{current}" for current in DARK_CURRENTS)
    text = f"false wins per us at {currents} pA\n" + "\n".join(lines)
    axes.text(0.97, 0.95, text, transform=axes.transAxes, ha="right", va="top", fontsize=7)
    axes.legend(fontsize=7, loc="lower left")
    save(plt, fig, out)


def draw_wakeup(time, signals, out):
    plt = pyplot()
    fig, (analog, settling, digital) = plt.subplots(3, 1, figsize=(5, 5), sharex=True, height_ratios=(2, 2, 2))
    for name in ("out0", "out1", "out2", "out3", "dummy"):
        analog.plot(time, signals[name], label=name, linewidth=1)
        final = signals[name][-1]
        settling.plot(time, [1000 * (v - final) for v in signals[name]], linewidth=1)
    analog.set_ylabel("level (V)")
    analog.set_title("Wake-up at tt")
    analog.legend(fontsize=6, ncol=5, loc="upper right")
    settling.axhline(10, color="tab:red", linestyle=":")
    settling.axhline(-10, color="tab:red", linestyle=":")
    settling.set_ylim(-25, 25)
    settling.set_ylabel("from final (mV)")
    names = ("ready", "unmask", "rst_amp", "rst_csa")
    for level, name in enumerate(names):
        swing = max(signals[name]) or 1.0
        digital.plot(time, [1.5 * level + v / swing for v in signals[name]], color="black", linewidth=1)
    digital.set_yticks([1.5 * level + 0.5 for level in range(len(names))], names)
    digital.set_xlabel("time after en rises (us)")
    save(plt, fig, out)


# Commands

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    pulse = commands.add_parser("pulse", help="shaped pulses from the pulse deck's files")
    pulse.add_argument("folder")
    pulse.add_argument("--onset", type=float, default=12e-6)
    held = commands.add_parser("held", help="held peak from the linearity bench's logs")
    held.add_argument("logs", nargs="+")
    enc = commands.add_parser("enc", help="ENC from the noise bench's values.csv")
    enc.add_argument("table")
    misid = commands.add_parser("misid", help="misidentification from the model's logs")
    misid.add_argument("logs", nargs="+")
    wakeup = commands.add_parser("wakeup", help="wake-up from the wake-up deck's file")
    wakeup.add_argument("file")
    for command in (pulse, held, enc, misid, wakeup):
        command.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        # read, then draw
        if args.plot == "pulse":
            pulses = read_pulses(args.folder)
            print(f"datasheet_plots: read pulses at {', '.join(pulses)}")
            draw_pulses(pulses, args.onset, args.out)
        elif args.plot == "held":
            data = read_held(args.logs)
            print(f"datasheet_plots: read held peaks at {', '.join(data)}")
            draw_held(data, args.out)
        elif args.plot == "enc":
            data = read_enc(args.table)
            print(f"datasheet_plots: read ENC at {', '.join(data)}")
            draw_enc(data, args.out)
        elif args.plot == "misid":
            records = read_misid_corners(args.logs)
            print(f"datasheet_plots: read the model's records at {', '.join(records)}")
            draw_misid(records, args.out)
        else:
            time, signals = read_wakeup(args.file)
            print(f"datasheet_plots: read {len(time)} wake-up points")
            draw_wakeup(time, signals, args.out)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
