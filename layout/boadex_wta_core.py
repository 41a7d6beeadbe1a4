#!/usr/bin/env python3
# Winner-take-all core layout

import argparse
import os
import re
import subprocess
import sys

# Magic's internal unit with magscale 1 2 is 5 nm
UM = 200

CELL = "boadex_wta_core"
PORTS = ["in0", "in1", "in2", "in3", "in4", "unmask", "ib",
         "hit0", "hit1", "hit2", "hit3", "hit4",
         "raw0", "raw1", "raw2", "raw3", "raw4", "vdd", "vss"]
PORT_CLASS = {"ib": "bidirectional", "vdd": "bidirectional", "vss": "bidirectional"}
QUIET = {f"c{k}" for k in range(5)}
TOP_PORTS = {"vdd"} | {f"hit{k}" for k in range(5)} | {f"raw{k}" for k in range(5)}

# Wire rules, in internal units
TRACK_WIDTH = 60
TRACK_PITCH = 100
TRACK_MARGIN = 60
M3_WIDTH = 68
SLOT_PITCH = 140
VIA1 = 52
VIA2 = 56
VIA3 = 64
ROW_GAP = 300
# neighbouring wells of one net overlap, so their tap rings sit 0.3 um apart
DEVICE_GAP = -12
WELL_GAP = 300
COLUMN_GAP = 300

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def mos(kind, w, l, nf):
    return (kind, {"w": w, "l": l, "nf": nf, "topc": 1, "botc": 0, "viagl": 100})


# Kit generator calls, one cell each, with the schematic's sizes per finger
VARIANTS = {
    "wta_res": (RES, {"l": 5, "viagl": 100}),
    "wta_cg": mos(PFET_LVT, 4, 2, 8),
    "wta_mirror": mos(NFET, 4, 4, 10),
    "wta_nmin": mos(NFET, 0.42, 0.15, 1),
    "wta_ncomp": mos(NFET, 2, 0.5, 2),
    "wta_ndrive": mos(NFET, 1, 0.15, 1),
    "wta_nmask": mos(NFET, 0.84, 0.15, 1),
    "wta_hold": mos(PFET, 0.42, 16, 1),
    "wta_pmin": mos(PFET, 0.84, 0.15, 1),
    "wta_pdrive": mos(PFET, 2, 0.15, 1),
    "wta_pbias": mos(PFET, 4, 1, 8),
    "wta_pref": mos(PFET, 4, 1, 2),
    "wta_input": mos(PFET_LVT, 4, 2, 16),
    "wta_output": mos(PFET_LVT, 4, 0.5, 1),
    "wta_nbias": mos(NFET, 4, 1, 2),
    "wta_nrep": mos(NFET, 4, 1, 1),
    "wta_npd": mos(NFET, 4, 0.5, 1),
    "wta_ppd": mos(PFET, 0.42, 20, 1),
    "wta_damp": (MIM, {"w": 22, "l": 22}),
}


class Inst:
    def __init__(self, name, variant, strips, gates, body):
        self.name = name
        self.variant = variant
        self.strips = strips
        self.gates = gates
        self.body = body
        self.strap = None
        self.landing = False
        self.gate_strap = None
        self.x = 0
        self.y = 0


def fet(name, variant, drain, gate, source, body, nf=1):
    strips = [source if i % 2 == 0 else drain for i in range(nf + 1)]
    return Inst(name, variant, strips, [gate] * nf, body)


def resistor(name, top, bottom):
    return Inst(name, "wta_res", [top, bottom], [], "vss")


def cell_rows(k):
    """Devices of WTA cell k, by row."""
    n, v, d, c = f"n{k}", f"v{k}", f"d{k}", f"c{k}"
    w, wb, hb, x = f"w{k}", f"wb{k}", f"hb{k}", f"x{k}"
    raw, hit = f"raw{k}", f"hit{k}"

    # mirror fingers in ABBA order between dummies
    mirror = Inst(f"MNO{k}", "wta_mirror",
                  ["vss", "vss", n, "vss", v, "vss", v, "vss", n, "vss", "vss"],
                  ["vss"] + [n] * 8 + ["vss"], "vss")

    # The WTA node's drains are joined over the devices, the WTA output gate comes
    # down to that strap and one vertical joins the straps of the two rows. Every
    # femtofarad there slows the decision, because the node swings about 0.8 V on a
    # few uA.
    wta_input = fet(f"MA{k}", "wta_input", v, "vc", "vdd", "vdd", 16)
    wta_output = fet(f"MW{k}", "wta_output", d, v, "vc", "vdd")
    wta_output.gate_strap = wta_input
    for inst in (mirror, wta_input):
        inst.strap = v
        inst.landing = True
    return {
        "vtoi": [resistor(f"R{k}", f"in{k}", f"s{k}"),
                 fet(f"MCG{k}", "wta_cg", n, "vg", f"s{k}", f"s{k}", 8)],
        "mirror": [mirror],
        "compn": [fet(f"MPD{k}", "wta_nmin", n, "pd", "vss", "vss"),
                  Inst(f"MDC{k}", "wta_ncomp", [d, "vss", c], [d, d], "vss"),
                  fet(f"MI1N{k}", "wta_nmin", w, c, "vss", "vss"),
                  fet(f"MI2N{k}", "wta_nmin", wb, w, "vss", "vss"),
                  fet(f"MI3N{k}", "wta_ndrive", raw, wb, "vss", "vss"),
                  fet(f"MNAN{k}", "wta_nmask", hb, w, x, "vss"),
                  fet(f"MNBN{k}", "wta_nmask", x, "unmask", "vss", "vss"),
                  fet(f"MI4N{k}", "wta_ndrive", hit, hb, "vss", "vss")],
        "compp": [fet(f"MR{k}", "wta_pref", c, "pb", "vdd", "vdd", 2),
                  fet(f"ML{k}", "wta_hold", c, "vss", "vdd", "vdd"),
                  fet(f"MI1P{k}", "wta_pmin", w, c, "vdd", "vdd"),
                  fet(f"MI2P{k}", "wta_pmin", wb, w, "vdd", "vdd"),
                  fet(f"MI3P{k}", "wta_pdrive", raw, wb, "vdd", "vdd"),
                  fet(f"MNAP{k}", "wta_pmin", hb, w, "vdd", "vdd"),
                  fet(f"MNBP{k}", "wta_pmin", hb, "unmask", "vdd", "vdd"),
                  fet(f"MI4P{k}", "wta_pdrive", hit, hb, "vdd", "vdd")],
        "wta": [wta_input, wta_output],
    }


def shared_rows():
    """Bias, replica and power-down devices."""
    # tail halves on both sides of their reference, between dummies
    strips = ["vdd", "vdd", "vc", "vdd", "pb", "vdd", "vc", "vdd", "vdd"]
    gates = ["vdd"] + ["pb"] * 6 + ["vdd"]
    return {
        "vtoi": [resistor("RREP", "in4", "srep"),
                 fet("MCGR", "wta_cg", "vg", "vg", "srep", "srep", 8)],
        "mirror": [fet("MB", "wta_nbias", "ib", "ib", "vss", "vss", 2),
                   fet("MBP", "wta_nbias", "pb", "ib", "vss", "vss", 2),
                   fet("MREP", "wta_nrep", "vg", "ib", "vss", "vss")],
        "compn": [fet("MPDN", "wta_npd", "pd", "ib", "vss", "vss")],
        "compp": [Inst("MPBIAS", "wta_pbias", strips, gates, "vdd")],
        "wta": [fet("MPDP", "wta_ppd", "pd", "vss", "vdd", "vdd")],
    }


ROWS = ["vtoi", "mirror", "wta", "compn", "compp"]
COLUMNS = ["left", 0, 1, 2, "shared", 3, 4, "right"]


# Magic runs

def run_magic(script, workdir):
    """Run a Tcl script in headless Magic and stop on any error."""
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    home = os.path.abspath(os.path.join(workdir, "home"))
    os.makedirs(home, exist_ok=True)
    path = os.path.abspath(os.path.join(workdir, "script.tcl"))
    with open(path, "w") as handle:
        handle.write(script)
    env = dict(os.environ, HOME=home)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, path],
                            cwd=workdir, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "magic.log"), "a") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log or "must be <=" in log:
        sys.exit(f"magic failed, see {workdir}/magic.log")
    return log


def generate_devices(workdir):
    """Generate one cell for each device variant with the kit's generators."""
    lines = ["proc device {name type params} {",
             "    load scratch",
             "    set p [sky130::${type}_defaults]",
             "    foreach {k v} $params { dict set p $k $v }",
             "    box 0 0 0 0",
             "    set before [cellname list children scratch]",
             "    magic::gencell sky130::$type i_$name {*}$p",
             "    foreach c [cellname list children scratch] {",
             "        if {[lsearch $before $c] < 0} { set made $c }",
             "    }",
             "    cellname rename $made $name",
             "    load $name",
             "    save $name",
             "}"]
    for name, (kind, params) in VARIANTS.items():
        flat = " ".join(f"{key} {value}" for key, value in params.items())
        lines.append(f"device {name} {kind} {{{flat}}}")
    lines.append("quit -noprompt")
    run_magic("\n".join(lines) + "\n", workdir)


def read_mag(path):
    """Rectangles of a .mag file by layer."""
    layers = {}
    layer = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("<< "):
                layer = line.split()[1]
            elif line.startswith("rect ") and layer:
                x0, y0, x1, y1 = map(int, line.split()[1:5])
                layers.setdefault(layer, []).append((x0, y0, x1, y1))
    return layers


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def clusters(rects):
    """Bounding boxes of groups of touching rectangles."""
    groups = [list(r) for r in rects]
    merged = True
    while merged:
        merged = False
        for i in range(len(groups)):
            for j in range(i + 1, len(groups)):
                if touches(groups[i], groups[j]):
                    a, b = groups[i], groups[j]
                    groups[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del groups[j]
                    merged = True
                    break
            if merged:
                break
    return [tuple(g) for g in groups]


class Device:
    """Terminals of one generated cell, in its own coordinates."""

    def __init__(self, name, kind, params, path):
        layers = read_mag(path)
        self.name = name
        self.kind = kind
        drawn = [r for layer, rects in layers.items() if layer != "checkpaint" for r in rects]
        self.bbox = (min(r[0] for r in drawn), min(r[1] for r in drawn),
                     max(r[2] for r in drawn), max(r[3] for r in drawn))
        self.layers = layers
        if kind == MIM:
            return

        # sort the first-metal shapes by the contact under them
        kinds = {"sd": [], "gate": [], "guard": [], "res": []}
        under = {"ndiffc": "sd", "pdiffc": "sd", "polycont": "gate",
                 "psubdiffcont": "guard", "nsubdiffcont": "guard", "xpolycontact": "res"}
        for shape in clusters(layers.get("metal1", [])):
            found = None
            for via in layers.get("viali", []):
                if not overlaps(via, shape):
                    continue
                for layer, kind_name in under.items():
                    if any(overlaps(via, r) for r in layers.get(layer, [])):
                        found = kind_name
            if found is None:
                sys.exit(f"{name}: metal shape {shape} has no contact under it")
            kinds[found].append(shape)
        for shapes in kinds.values():
            shapes.sort()
        self.sd = kinds["sd"]
        self.gate = kinds["gate"]
        self.guard = kinds["guard"][0]
        if kind == RES:
            self.top = max(kinds["res"], key=lambda r: r[1])
            self.bottom = min(kinds["res"], key=lambda r: r[1])
        else:
            nf = params["nf"]
            if len(self.sd) != nf + 1 or len(self.gate) != nf:
                sys.exit(f"{name}: found {len(self.sd)} strips and {len(self.gate)} gates for nf={nf}")

            # the routing takes every gate from above the strips
            if min(g[1] for g in self.gate) < max(s[3] for s in self.sd):
                sys.exit(f"{name}: the generator put a gate contact below the strips")
        self.well = "n" if kind in (PFET, PFET_LVT) else "p"

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


# Placement

def well_of(inst, devices):
    device = devices[inst.variant]
    return (device.well, inst.body if device.well == "n" else "vss")


def place_columns(groups, devices):
    """Set the x of every device, column by column, and return the block's right edge."""
    widths = {}
    for (row, column), insts in groups.items():
        width = 0
        for i, inst in enumerate(insts):
            if i:
                same = well_of(inst, devices) == well_of(insts[i - 1], devices)
                width += DEVICE_GAP if same else WELL_GAP
            width += devices[inst.variant].width
        widths[column] = max(widths.get(column, 0), width)

    x = 0
    for column in COLUMNS:
        for row in ROWS:
            left = x
            insts = groups.get((row, column), [])
            for i, inst in enumerate(insts):
                if i:
                    same = well_of(inst, devices) == well_of(insts[i - 1], devices)
                    left += DEVICE_GAP if same else WELL_GAP
                device = devices[inst.variant]
                inst.x = left - device.bbox[0]
                left += device.width
        x += widths.get(column, 0) + COLUMN_GAP
    return x - COLUMN_GAP


# Routing

class Terminal:
    def __init__(self, channel, net, xc, width, reach, inst):
        self.channel = channel
        self.net = net
        self.xc = xc
        self.width = width
        self.reach = reach
        self.inst = inst


def terminals_of(inst, row_index, devices):
    """Stubs of one device: gates and top resistor heads go up, the rest goes down."""
    device = devices[inst.variant]
    down, up = 2 * row_index, 2 * row_index + 1
    result = []

    def add(channel, net, rect, upward, bar=None):
        xc = (rect[0] + rect[2]) // 2 + inst.x
        width = max(rect[2] - rect[0], VIA1) if bar is None else VIA1
        edge = rect[3] if upward else rect[1]
        result.append(Terminal(channel, net, xc, width, (edge, upward, bar), inst))

    if device.kind == RES:
        add(up, inst.strips[0], device.top, True)
        add(down, inst.strips[1], device.bottom, False)
    else:
        strapped = [i for i, net in enumerate(inst.strips) if net == inst.strap]
        for i, (net, rect) in enumerate(zip(inst.strips, device.sd)):
            if net != inst.strap or (i == strapped[len(strapped) // 2] and not inst.landing):
                add(down, net, rect, False)

        # one stub for each run of fingers on one net
        run = []
        for i, net in enumerate(inst.gates + [None]):
            if inst.gate_strap is not None:
                break
            if run and net != inst.gates[run[0]]:
                first, last = device.gate[run[0]], device.gate[run[-1]]
                bar = (first[0], first[1], last[2], last[3])
                add(up, inst.gates[run[0]], bar, True, bar)
                run = []
            run.append(i)
    add(down, inst.body, device.guard, False)
    return result


def strap_line(inst, devices):
    """Height and x span of the second-metal strap of one device, in the block."""
    rects = [rect for net, rect in zip(inst.strips, devices[inst.variant].sd) if net == inst.strap]
    y = (rects[0][1] + rects[0][3]) // 2 + inst.y
    xs = [(rect[0] + rect[2]) // 2 + inst.x for rect in rects]
    return y, xs


def strap_paint(inst, devices, paint, reach=None):
    """First-metal pads, first vias and a second-metal bar across the strapped strips."""
    y, xs = strap_line(inst, devices)
    for xc in xs:
        paint["metal1"].append((xc - VIA1 // 2, y - 32, xc + VIA1 // 2, y + 32))
        paint["via1"].append((xc - VIA1 // 2, y - VIA1 // 2, xc + VIA1 // 2, y + VIA1 // 2))
    right = max(xs + ([reach] if reach is not None else []))
    paint["metal2"].append((xs[0] - 40, y - TRACK_WIDTH // 2, right + 40, y + TRACK_WIDTH // 2))


def gate_to_strap(inst, devices, paint):
    """Take a single-finger gate down to the strap of its neighbour in second metal."""
    pad = devices[inst.variant].gate[0]
    xc = (pad[0] + pad[2]) // 2 + inst.x
    yc = (pad[1] + pad[3]) // 2 + inst.y
    y, _ = strap_line(inst.gate_strap, devices)
    paint["metal1"].append((xc - 32, yc - VIA1 // 2, xc + 32, yc + VIA1 // 2))
    paint["via1"].append((xc - VIA1 // 2, yc - VIA1 // 2, xc + VIA1 // 2, yc + VIA1 // 2))
    paint["metal2"].append((xc - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2, xc + TRACK_WIDTH // 2, yc + 32))
    return xc


class Vertical:
    def __init__(self, net, x_want, low, high, fixed_x=None):
        self.net = net
        self.x_want = x_want
        self.low = low
        self.high = high
        self.x = fixed_x
        self.x_range = None
        self.straps = []


def allocate(verticals, slots_taken, last_slot):
    """Give each vertical the free slot nearest to where it is wanted."""
    for vertical in sorted(verticals, key=lambda v: v.low - v.high):
        if vertical.x is not None:
            continue
        base = round(vertical.x_want / SLOT_PITCH)
        for step in range(0, 4000):
            for slot in (base + step, base - step):
                busy = slots_taken.setdefault(slot, [])
                if slot < 1 or slot > last_slot:
                    continue
                if vertical.x_range and not vertical.x_range[0] <= slot * SLOT_PITCH <= vertical.x_range[1]:
                    continue
                if all(vertical.high < low or vertical.low > high for low, high in busy):
                    busy.append((vertical.low, vertical.high))
                    vertical.x = slot * SLOT_PITCH
                    break
            if vertical.x is not None:
                break


def assign_tracks(spans):
    """Left-edge packing of the nets of one channel onto tracks."""
    tracks = []
    result = {}
    power = [n for n in spans if n in ("vdd", "vss")]
    others = sorted((n for n in spans if n not in ("vdd", "vss")), key=lambda n: spans[n][0])

    def clash(net, index):
        low, high = spans[net]
        if any(low <= h + 40 and l <= high + 40 for l, h, _ in tracks[index]):
            return True

        # comparator nodes swing rail to rail, so keep them off neighbouring tracks
        if net in QUIET:
            for side in (index - 1, index + 1):
                if 0 <= side < len(tracks) and any(
                        other in QUIET and low <= h and l <= high for l, h, other in tracks[side]):
                    return True
        return False

    for net in power + others:
        index = 0
        while True:
            if index == len(tracks):
                tracks.append([])
            if not clash(net, index):
                break
            index += 1
        tracks[index].append((*spans[net], net))
        result[net] = index
    return result, len(tracks)


def build(workdir):
    generate_devices(workdir)
    devices = {name: Device(name, kind, params, os.path.join(workdir, f"{name}.mag"))
               for name, (kind, params) in VARIANTS.items()}

    # group the devices by row and column
    groups = {}
    for k in range(5):
        for row, insts in cell_rows(k).items():
            groups[(row, k)] = insts
    for row, insts in shared_rows().items():
        groups[(row, "shared")] = insts
    groups[("vtoi", "left")] = [resistor("RDUML", "vss", "vss")]
    groups[("vtoi", "right")] = [resistor("RDUMR", "vss", "vss")]
    right = place_columns(groups, devices)
    insts = [inst for key in sorted(groups, key=str) for inst in groups[key]]
    column_of = {inst.name: column for (row, column), group in groups.items() for inst in group}

    # collect the stubs of every row
    terminals = []
    for row_index, row in enumerate(ROWS):
        for column in COLUMNS:
            for inst in groups.get((row, column), []):
                terminals += terminals_of(inst, row_index, devices)
    channels = 2 * len(ROWS)
    bottom_edge, top_edge = -1, channels

    # damping capacitors beside the block, 1.5 um from unrelated third metal (capm.11)
    cap = devices["wta_damp"]
    vc_x = right + 600
    cap_x = vc_x + M3_WIDTH // 2 + 300 - cap.bbox[0]
    vdd_x = cap_x + cap.bbox[2] + 140 + M3_WIDTH // 2

    # verticals: each net joins its channels, supplies once a column
    by_net = {}
    for t in terminals:
        by_net.setdefault(t.net, []).append(t)
    verticals = []
    for net, items in sorted(by_net.items()):
        used = sorted({t.channel for t in items})
        if net in ("vdd", "vss"):
            for column in COLUMNS:
                own = [t for t in items if column_of[t.inst.name] == column]
                if not own:
                    continue
                xs = sorted(t.xc for t in own)
                chans = sorted({t.channel for t in own})
                verticals.append(Vertical(net, xs[len(xs) // 2], chans[0], chans[-1]))
        elif len(used) > 1:
            xs = sorted(t.xc for t in items)
            verticals.append(Vertical(net, xs[len(xs) // 2], used[0], used[-1]))
    for net in PORTS:
        items = by_net[net]
        if net in TOP_PORTS:
            channel = max(t.channel for t in items)
            xs = sorted(t.xc for t in items if t.channel == channel)
            verticals.append(Vertical(net, xs[len(xs) // 2], channel, top_edge))
        else:
            channel = min(t.channel for t in items)
            xs = sorted(t.xc for t in items if t.channel == channel)
            verticals.append(Vertical(net, xs[len(xs) // 2], bottom_edge, channel))
    landings = {}
    for row_index, row in enumerate(ROWS):
        for inst in (i for c in COLUMNS for i in groups.get((row, c), [])):
            if inst.landing:
                landings.setdefault(inst.strap, []).append((row_index, inst))
    for net, lands in landings.items():
        chans = [2 * row_index for row_index, _ in lands] + [t.channel for t in by_net.get(net, [])]
        spans = []
        for _, inst in lands:
            xs = [(r[0] + r[2]) // 2 + inst.x
                  for name, r in zip(inst.strips, devices[inst.variant].sd) if name == net]
            spans.append((xs[0] + 40, xs[-1] - 40))
        low = max(span[0] for span in spans)
        high = min(span[1] for span in spans)
        if low > high:
            sys.exit(f"the straps of {net} do not overlap")
        vertical = Vertical(net, (low + high) // 2, min(chans), max(chans))
        vertical.x_range = (low, high)
        vertical.straps = [inst for _, inst in lands]
        verticals.append(vertical)
    vc_used = sorted({t.channel for t in by_net["vc"]})
    vdd_used = sorted({t.channel for t in by_net["vdd"]})
    cap_vc = Vertical("vc", vc_x, vc_used[0], vc_used[-1], fixed_x=vc_x)
    cap_vdd = Vertical("vdd", vdd_x, vdd_used[0], vdd_used[-1], fixed_x=vdd_x)
    verticals += [cap_vc, cap_vdd]
    allocate(verticals, {}, right // SLOT_PITCH)

    # tracks: each net spans its stubs and the verticals landing on it
    spans = [dict() for _ in range(channels)]
    for t in terminals:
        low, high = spans[t.channel].get(t.net, (t.xc, t.xc))
        spans[t.channel][t.net] = (min(low, t.xc), max(high, t.xc))
    for vertical in verticals:
        for channel in range(max(vertical.low, 0), min(vertical.high, channels - 1) + 1):
            if vertical.net in spans[channel]:
                low, high = spans[channel][vertical.net]
                spans[channel][vertical.net] = (min(low, vertical.x), max(high, vertical.x))
    for channel in spans:
        for net, (low, high) in channel.items():
            channel[net] = (low - 60, high + 60)
    track_of, counts = [], []
    for channel in spans:
        assigned, count = assign_tracks(channel)
        track_of.append(assigned)
        counts.append(count)

    # stack channels and rows from the bottom edge
    y = 0
    channel_y = [0] * channels
    previous_top = None
    for row_index, row in enumerate(ROWS):
        members = [i for (r, c), group in groups.items() if r == row for i in group]
        below, above = 2 * row_index, 2 * row_index + 1
        channel_y[below] = y
        size = counts[below] * TRACK_PITCH + 2 * TRACK_MARGIN
        if previous_top is not None:
            # keep unrelated wells of neighbouring rows apart
            size = max(size, ROW_GAP - (y - previous_top))
        y += size
        for inst in members:
            inst.y = y - devices[inst.variant].bbox[1]
        y += max(devices[i.variant].height for i in members)
        previous_top = y
        channel_y[above] = y
        y += counts[above] * TRACK_PITCH + 2 * TRACK_MARGIN
    top = y + 100

    def track_y(channel, net):
        return channel_y[channel] + TRACK_MARGIN + track_of[channel][net] * TRACK_PITCH + TRACK_PITCH // 2

    paint = {"metal1": [], "metal2": [], "metal3": [], "metal4": [], "via1": [], "via2": [], "via3": []}

    # straps over devices, stubs, gate bars and first vias
    reach = {}
    for inst in insts:
        if inst.gate_strap is not None:
            reach[inst.gate_strap.name] = gate_to_strap(inst, devices, paint)
    for inst in insts:
        if inst.strap is not None:
            strap_paint(inst, devices, paint, reach.get(inst.name))
    for t in terminals:
        edge, upward, bar = t.reach
        ty = track_y(t.channel, t.net)
        half = t.width // 2
        y_edge = edge + t.inst.y
        if upward:
            paint["metal1"].append((t.xc - half, y_edge - 10, t.xc + half, ty + 32))
        else:
            paint["metal1"].append((t.xc - half, ty - 32, t.xc + half, y_edge + 10))
        paint["metal1"].append((t.xc - VIA1 // 2, ty - 32, t.xc + VIA1 // 2, ty + 32))
        paint["via1"].append((t.xc - VIA1 // 2, ty - VIA1 // 2, t.xc + VIA1 // 2, ty + VIA1 // 2))
        if bar is not None:
            x0, y0, x1, y1 = bar
            paint["metal1"].append((x0 + t.inst.x, y0 + t.inst.y, x1 + t.inst.x, y1 + t.inst.y))

    # tracks
    for channel, nets in enumerate(spans):
        for net, (low, high) in nets.items():
            ty = track_y(channel, net)
            paint["metal2"].append((low, ty - TRACK_WIDTH // 2, high, ty + TRACK_WIDTH // 2))

    # verticals and their second vias
    edge_y = {bottom_edge: 0, top_edge: top}
    labels = []
    for vertical in verticals:
        ys = []
        for channel in range(max(vertical.low, 0), min(vertical.high, channels - 1) + 1):
            if vertical.net in track_of[channel]:
                ty = track_y(channel, vertical.net)
                ys.append(ty)
                paint["via2"].append((vertical.x - VIA2 // 2, ty - VIA2 // 2,
                                      vertical.x + VIA2 // 2, ty + VIA2 // 2))
        for inst in vertical.straps:
            ty, _ = strap_line(inst, devices)
            ys.append(ty)
            paint["via2"].append((vertical.x - VIA2 // 2, ty - VIA2 // 2,
                                  vertical.x + VIA2 // 2, ty + VIA2 // 2))
        for end in (vertical.low, vertical.high):
            if end in edge_y:
                ys.append(edge_y[end])
                span = (edge_y[end], edge_y[end] + M3_WIDTH) if end == bottom_edge \
                    else (edge_y[end] - M3_WIDTH, edge_y[end])
                labels.append((vertical.net, (vertical.x - M3_WIDTH // 2, span[0],
                                              vertical.x + M3_WIDTH // 2, span[1])))
        vertical.y_low, vertical.y_high = min(ys), max(ys)

    # capacitors: top plates to vc, bottom plates to vdd
    cap_height = cap.height
    cap_y = [top // 2 - cap_height // 2 - 100 - cap.bbox[3], top // 2 + cap_height // 2 + 100 - cap.bbox[1]]
    plate = clusters(cap.layers["mimcapcontact"])[0]
    bottom_plate = clusters(cap.layers["metal3"])[0]
    cap_insts = []
    for index, cy in enumerate(cap_y):
        inst = Inst(f"CC{index}", "wta_damp", [], [], "vdd")
        inst.x, inst.y = cap_x, cy
        cap_insts.append(inst)
        mid = cy + (plate[1] + plate[3]) // 2
        paint["metal4"].append((vc_x - 40, mid - 80, cap_x + plate[0] + 200, mid + 80))
        paint["via3"].append((vc_x - VIA3 // 2, mid - VIA3 // 2, vc_x + VIA3 // 2, mid + VIA3 // 2))
        cap_vc.y_low = min(cap_vc.y_low, mid - 80)
        cap_vc.y_high = max(cap_vc.y_high, mid + 80)
        mid = cy + (bottom_plate[1] + bottom_plate[3]) // 2
        paint["metal3"].append((cap_x + bottom_plate[2] - 10, mid - 300, vdd_x, mid + 300))
        cap_vdd.y_low = min(cap_vdd.y_low, mid - 300)
        cap_vdd.y_high = max(cap_vdd.y_high, mid + 300)
    for vertical in verticals:
        paint["metal3"].append((vertical.x - M3_WIDTH // 2, vertical.y_low - 36,
                                vertical.x + M3_WIDTH // 2, vertical.y_high + 36))
    for index in range(len(paint["metal3"])):
        x0, y0, x1, y1 = paint["metal3"][index]
        paint["metal3"][index] = (x0, max(y0, 0), x1, min(y1, top))

    # Magic script for the top cell
    lines = ["snap internal", f"load {CELL}"]
    for inst in insts + cap_insts:
        lines.append(f"getcell {inst.variant} child 0 0 parent {inst.x} {inst.y}")
        lines.append(f"identify {inst.name}")
    for layer in ["metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3"]:
        for x0, y0, x1, y1 in paint[layer]:
            lines.append(f"box {x0} {y0} {x1} {y1}")
            lines.append(f"paint {layer}")
    for index, net in enumerate(PORTS):
        for name, rect in labels:
            if name != net:
                continue
            lines.append(f"box {rect[0]} {rect[1]} {rect[2]} {rect[3]}")
            lines.append(f"label {net} FreeSans 200 0 0 0 c metal3")
            lines.append(f"port make {index + 1}")
            direction = PORT_CLASS.get(net, "input" if net.startswith(("in", "un")) else "output")
            lines.append(f"port {net} class {direction}")
            if net in ("vdd", "vss"):
                lines.append(f"port {net} use {'power' if net == 'vdd' else 'ground'}")
            break
        else:
            sys.exit(f"port {net} has no pin")
    lines += [f"save {CELL}", "select top cell", "puts \"bounding box [box values]\"", "quit -noprompt"]
    log = run_magic("\n".join(lines) + "\n", workdir)

    # report the size of the whole cell, capacitors included
    found = re.search(r"^bounding box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", log, re.M)
    if not found:
        sys.exit(f"magic gave no bounding box, see {workdir}/magic.log")
    x0, y0, x1, y1 = (int(word) for word in found.groups())
    print(f"{CELL}: {len(insts) + len(cap_insts)} devices, "
          f"{(x1 - x0) / UM:.1f} x {(y1 - y0) / UM:.1f} um")


def main():
    parser = argparse.ArgumentParser(description="Draw the winner-take-all core with the kit's generators")
    parser.add_argument("outdir")
    args = parser.parse_args()
    os.makedirs(args.outdir, exist_ok=True)
    for name in os.listdir(args.outdir):
        if name.endswith(".mag") or name == "magic.log":
            os.remove(os.path.join(args.outdir, name))
    build(args.outdir)


if __name__ == "__main__":
    main()
