#!/usr/bin/env python3
"""Boadex model testbench"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import boadex_model as model  # noqa: E402
from boadex_model import ModelError  # noqa: E402

QE_PC = 1.602176634e-19
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3b_1"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
DEFAULT_SEED = 20261223
Q_SMALL = 750
Q_LARGE = 5000
Q_MAIN = 3000
RATIOS = [1.02, 1.05, 1.10, 1.20, 1.50, 2.00]
MAX_RUNS = 2
RISE_S = 1e-9
DECAY_S = 40e-9


def log(message):
    print(f"model: {message}", flush=True)


# Netlist reading

def subckt_lines(netlist, name):
    """Device lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == name
            continue
        if not inside:
            continue
        if lowered.startswith(".ends"):
            break
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise ModelError(f"subcircuit {name} not found in the netlist")
    return lines


def devices(netlist, name):
    """(instance, nets, model, parameters) of each kit device of a subcircuit."""
    found = []
    for line in subckt_lines(netlist, name):
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        model_index = next((i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
        if model_index is None:
            continue
        parameters = {}
        for token in tokens[model_index + 1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
        found.append((tokens[0].lower(), [net.lower() for net in tokens[1:model_index]],
                      tokens[model_index], parameters))
    return found


def number(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text.strip("'{}"))
    if not match:
        raise ModelError(f"unreadable size: {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def mos_groups(device_list, keep):
    """Parallel fingers joined: (model, [instances], total W um, L um, nets)."""
    groups = {}
    for instance, nets, kind, parameters in device_list:
        if "fet" not in kind or len(nets) != 4:
            continue
        drain, gate, source, bulk = nets
        if not keep(nets):
            continue
        width = number(parameters["w"])
        length = number(parameters["l"])
        # extracted sizes are in um already, and the kit's own 'u' suffix means um here
        if width < 1e-3:
            width, length = width * 1e6, length * 1e6
        key = (kind, frozenset((drain, source)), gate, bulk, round(length, 4))
        entry = groups.setdefault(key, [kind, [], 0.0, length, nets])
        entry[1].append(instance)
        entry[2] += width
    return list(groups.values())


# Kit data read at run time

def kit_parameters(header):
    """Mismatch coefficients of the kit, from the model files that the header includes."""
    wanted = {}
    pattern = re.compile(r"^\+?\s*(sw_mm_[A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)")
    for include in re.findall(r"^\.include\s+(\S+)", header, re.M):
        path = Path(include.strip("'\""))
        if not path.is_file() or "global" not in path.name:
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = pattern.match(line.strip())
            if match:
                wanted[match.group(1)] = float(match.group(2))
    needed = ["sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
              "sw_mm_vth0_sky130_fd_pr__pfet_01v8", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
              "sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head"]
    missing = [name for name in needed if name not in wanted]
    if missing:
        raise ModelError("kit mismatch coefficients not found: " + ", ".join(missing))
    return wanted


def kit_cells(netlist):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    cells = []
    for name in KIT_CELLS:
        if re.search(rf"^\.subckt\s+{name}\s", netlist, re.M | re.I):
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not match:
            raise ModelError(f"kit cell {name} not found")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


# Decks

def detector_pulse(charge, onset_us):
    """exp() source arguments of an LSO pulse of a given charge in electrons.

    The pulse is the difference of the 40 ns decay and the 1 ns rise, so its area
    is the peak current times 39 ns, not 40 ns."""
    peak = charge * QE_PC / (DECAY_S - RISE_S)
    return f"exp(0 {peak:.6e} {onset_us}u {RISE_S * 1e9:g}n {onset_us}u {DECAY_S * 1e9:g}n)"


def deck_head(title, setup):
    return (f"{title}\n.include {setup['header']}\n.include {setup['netlist']}\n"
            f".include {setup['kit']}\n")


BIAS = """* reference current into the bias block
iiref 0 iref dc 10u
ciref iref 0 1p
xbias iref en vref_s vbl vref_pdh vgmf ib_csa0 ib_csa1 ib_csa2 ib_csa3
+ ib_shp0 ib_shp1 ib_shp2 ib_shp3 ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh vdd_in vdd 0 boadex_bias
"""

BIAS_LOADS = """* unused bias outputs end in their own diodes
xd_csa0 ib_csa0 ib_csa0 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xd_csa1 ib_csa1 ib_csa1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xd_csa2 ib_csa2 ib_csa2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xd_csa3 ib_csa3 ib_csa3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xd_shp0 ib_shp0 ib_shp0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_shp1 ib_shp1 ib_shp1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_shp2 ib_shp2 ib_shp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_shp3 ib_shp3 ib_shp3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_amp0 ib_amp0 ib_amp0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xd_amp1 ib_amp1 ib_amp1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xd_amp2 ib_amp2 ib_amp2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xd_amp3 ib_amp3 ib_amp3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
cvref_s vref_s 0 1p
cvgmf vgmf 0 0.25p
"""


def noise_names(netlist):
    """Output-noise vector names of the series and parallel groups of the channel.

    Parallel: the detector, Mf and Mz, which carry the dark current, and the other
    devices that conduct from the input or node X (restore switches, the shaper's
    first OTA). Series: the rest of the CSA. The later stages are what remains."""
    series, dark, other = [], [], []
    for cell, path in (("boadex_csa", "xch.x1"), ("boadex_shaper", "xch.x2")):
        for instance, nets, kind, _ in devices(netlist, cell):
            if "cap_" in kind:
                continue
            if "fet" in kind:
                base = f"onoise.m.{path}.{instance}.m{kind}"
                names = [(base, base + ".1overf")]
                conducting = {nets[0], nets[2]}
            elif "res_" in kind:
                names = [(f"onoise_r.{path}.{instance}.x0.{part}", f"onoise_r.{path}.{instance}.x0.{part}_1overf")
                         for part in ("rbody", "rhead")]
                conducting = set(nets[:2])
            else:
                raise ModelError(f"unknown device {instance} ({kind}) in {cell}")
            if cell == "boadex_csa" and re.fullmatch(r"xm[fz]\d*", instance):
                group = dark
            elif cell == "boadex_csa":
                group = other if conducting & {"in", "x"} else series
            else:
                group = other if re.fullmatch(r"x(mt|mi|r|mn|rn)1[ab]?", instance) else series
            group.extend(names)
    dark.append(("onoise_ddark0", "onoise_ddark0_1overf"))
    return series, dark, other


def channel_deck(setup, netlist):
    series, dark, other = noise_names(netlist)
    sums = []
    for label, names in (("ser", series), ("dark", dark), ("oth", other)):
        sums.append(f"let {label}_all = 0*frequency")
        sums.append(f"let {label}_flk = 0*frequency")
        for total, flicker in names:
            sums.append(f"let {label}_all = {label}_all + {total}^2")
            sums.append(f"let {label}_flk = {label}_flk + {flicker}^2")
    return deck_head("Boadex model: channel transient and noise", setup) + f"""
.include {ROOT}/spice/boadex_channel.spice

* supplies
vdd vdd 0 {{vdd}}
vsup_in vdd_in 0 {{vdd_in}}
vdrv vdrv 0 {{vdd}}

* enable and restores through kit inverters
ven_n en_n 0 dc 0
xen en_n 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
vrc_n rc_n 0 pwl(0 0 0.5u 0 0.502u {{vdd}})
xrc rc_n 0 0 vdrv vdrv rst_csa sky130_fd_sc_hd__inv_1
vra_n ra_n 0 pwl(0 0 2u 0 2.002u {{vdd}})
xra ra_n 0 0 vdrv vdrv rst_amp sky130_fd_sc_hd__inv_1

{BIAS}
.include {ROOT}/benches/channel_load.inc

* detector 0: 3 pF, 600 pA, a small event at 12 us and a large one at 15 us
.model ddark600 d(is=600p cjo=0 n=1 tnom=27)
vdet vdet 0 -1
ddark0 vdet kd0 ddark600 temp=27
vdk0 in0 kd0 0
cdet0 in0 0 3p
isig0 in0 0 dc 0 {detector_pulse(Q_SMALL, 12)} ac 1
isig1 in0 0 dc 0 {detector_pulse(Q_LARGE, 15)}

xch in0 out0 rst_csa rst_amp vref_s vbl vgmf ib_csa0 ib_shp0 ib_amp0 vdd_in vdd 0 boadex_channel

.control
save out0 vbl dummy vdk0#branch
op
let idark_pa = 1e12*i(vdk0)
let cin_input_pf = 1e12*@m.xch.x1.xm1.msky130_fd_pr__pfet_01v8[cgg]
echo "idark_pa = $&idark_pa"
echo "cin_input_pf = $&cin_input_pf"

* events under the channel's load
tran 1n 15.9u 0 4n
meas tran base_small find v(out0) at=11.99u
meas tran base_large find v(out0) at=14.99u
meas tran vbl_v find v(vbl) at=11.99u
meas tran dummy_v find v(dummy) at=11.99u
let baseline_offset_mv = 1000*(base_small - vbl_v)
let dummy_channel_mv = 1000*(dummy_v - vbl_v)
echo "base_small = $&base_small"
echo "base_large = $&base_large"
echo "baseline_offset_mv = $&baseline_offset_mv"
echo "dummy_channel_mv = $&dummy_channel_mv"
wrdata model_channel_tran.txt v(out0)

* noise with the restores open
alter @vrc_n[pwl] = [ 0 1.8 1 1.8 ]
alter @vra_n[pwl] = [ 0 1.8 1 1.8 ]
save all
noise v(out0) isig0 dec 20 100 1g 1
setplot noise1
let zt = onoise_spectrum/inoise_spectrum
{chr(10).join(sums)}
let ser_i_all = ser_all/zt^2
let ser_i_flk = ser_flk/zt^2
let dark_i = dark_all/zt^2
let oth_i = oth_all/zt^2
let tot_i = inoise_spectrum^2
let zt2 = zt^2
wrdata model_channel_noise.txt tot_i ser_i_all ser_i_flk dark_i oth_i zt2
let noise_points = length(frequency)
echo "noise_points = $&noise_points"
.endc
.end
"""


def wta_deck(setup, netlist, cell_groups, ls_groups, delta_cell, delta_ls):
    """Threshold sensitivities of the two deciding cells and of the level shifter.

    Mismatch is off in a row without samples, so each device's threshold is moved in
    turn in an operating point, and the sigma follows from the kit's own coefficients.
    The balance of the two comparator nodes, V(c0) - V(c4), is the observable, because
    it holds every device from the V-to-I resistor to the comparator."""
    # Every op makes a plot of its own, so results are carried in string variables.
    lines = ["op", "let obs = v(xwta.c0) - v(xwta.c4)", "set obs_nom = $&obs",
             "let ls = v(in4)", "set ls_nom = $&ls"]
    for name in ["vbl_v = v(vbl)", "dummy_v = v(in4)", "vr0 = v(in0) - v(xwta.s0)",
                 "vr4 = v(in4) - v(xwta.s4)", "vrls = v(vbl_dummy) - v(vbl)", "obs_nom = obs"]:
        label = name.split(" = ")[0]
        lines.append(f"let {name}")
        lines.append(f'echo "{label} = $&{label}"')
    resistor = resistor_instance(netlist, "in0", "s0")
    for label, path in (("rls_body", "xls.xroff.x0.rbody"), ("rls_head", "xls.xroff.x0.rhead"),
                        ("rtop_body", "xls.xrtop1.x0.rbody"), ("rtop_head", "xls.xrtop1.x0.rhead"),
                        ("rwta_body", f"xwta.{resistor}.x0.rbody"), ("rwta_head", f"xwta.{resistor}.x0.rhead")):
        lines.append(f"let {label} = @r.{path}[resistance]")
        lines.append(f'echo "{label} = $&{label}"')

    # input slope of the balance observable
    for sign, label in ((1, "up"), (-1, "down")):
        lines.append(f"alter vdelta dc = {sign * 10e-6:.1e}")
        lines.append("op")
        lines.append("let obs = v(xwta.c0) - v(xwta.c4)")
        lines.append(f"set obs_{label} = $&obs")
    lines.append("alter vdelta dc = 0")
    lines.append("let slope_in = ($obs_up - $obs_down)/20e-6")
    lines.append('echo "slope_in = $&slope_in"')

    def perturb(index, path_prefix, group, delta, observable, label):
        kind, instances = group[0], group[1]
        paths = [f"@m.{path_prefix}.{instance}.m{kind}[delvto]" for instance in instances]
        for number_, path in enumerate(paths):
            lines.append(f"let keep = {path}")
            lines.append(f"set keep{number_} = $&keep")
            lines.append(f"let shifted = keep + {delta}")
            lines.append(f"alter {path} = $&shifted")
        lines.append("op")
        lines.append(f"let {label}{index} = ({observable} - ${label}nom)/{delta}")
        lines.append(f'echo "{label}{index} = $&{label}{index}"')
        for number_, path in enumerate(paths):
            lines.append(f"alter {path} = $keep{number_}")

    for index, group in enumerate(cell_groups):
        perturb(index, "xwta", group, delta_cell, "(v(xwta.c0) - v(xwta.c4))", "obs_")
    for index, group in enumerate(ls_groups):
        perturb(index, "xdummy", group, delta_ls, "v(in4)", "ls_")

    control = "\n".join(lines)
    return deck_head("Boadex model: winner-take-all offsets", setup) + f"""
* supply
vdd vdd 0 {{vdd}}
vsup_in vdd_in 0 {{vdd_in}}

* enable, unmask and restore released through kit inverters
vlow low 0 0
vhigh high 0 {{vdd}}
xinv_en low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xinv_unmask low 0 0 vdd vdd unmask sky130_fd_sc_hd__inv_1
xinv_rst high 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

{BIAS}
{BIAS_LOADS}
xd_pdh ib_pdh ib_pdh 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
cvref_pdh vref_pdh 0 0.1p

* dummy level from its offset and amplifier, channel 0 on the dummy level, the rest at VBL
xls vbl vbl_dummy en vdd_in vdd 0 boadex_level_shift
xdummy 0 in4 rst vbl_dummy ib_ls vdd 0 boadex_amp
e1 in1 0 vbl 0 1
e2 in2 0 vbl 0 1
e3 in3 0 vbl 0 1
e0 base0 0 in4 0 1
vdelta in0 base0 dc 0

xwta in0 in1 in2 in3 in4 unmask ib_wta hit0 hit1 hit2 hit3 hit4 raw0 raw1 raw2 raw3 raw4 vdd 0 boadex_wta_core

* hit loads: a kit inverter and 20 fF each
xl0 hit0 0 0 vdd vdd nc0 sky130_fd_sc_hd__inv_1
xl4 hit4 0 0 vdd vdd nc4 sky130_fd_sc_hd__inv_1
cl0 hit0 0 20f
cl4 hit4 0 20f

.control
{control}
.endc
.end
"""


def resistor_size(netlist, cell, instance):
    """W and L in um of a kit poly resistor, W from its model name (res_high_po_0p35)."""
    for name, _, kind, parameters in devices(netlist, cell):
        if name == instance:
            match = re.search(r"_(\d+)p(\d+)$", kind)
            if not match:
                raise ModelError(f"no width in {kind}")
            return float(f"{match.group(1)}.{match.group(2)}"), number(parameters["l"])
    raise ModelError(f"{instance} not found in {cell}")


def resistor_instance(netlist, first, second):
    for instance, nets, kind, _ in devices(netlist, "boadex_wta_core"):
        if "res_high_po" in kind and set(nets[:2]) == {first, second}:
            return instance
    raise ModelError(f"no resistor between {first} and {second} in the WTA core")


def pdh_deck(setup, shape_points, rises):
    """Hold fed through the multiplexer with the model's pulse shape on the dummy level."""
    onsets = [3.0e-6, 5.0e-6, 7.0e-6]
    pwl = ["0 0"]
    times, shape = shape_points
    for onset, rise in zip(onsets, rises):
        pwl.append(f"{onset - 1e-9:.6e} 0")
        for t, value in zip(times, shape):
            pwl.append(f"{onset + t:.6e} {rise * value:.6e}")
        pwl.append(f"{onset + times[-1] + 1e-9:.6e} 0")
    pwl_text = "\n+ ".join(" ".join(pwl[i:i + 6]) for i in range(0, len(pwl), 6))
    clear = ("0 0 1.5u 0 1.501u {vdd} 2.65u {vdd} 2.651u 0 3.02u 0 3.021u {vdd} "
             "4.65u {vdd} 4.651u 0 5.02u 0 5.021u {vdd} 6.65u {vdd} 6.651u 0 7.02u 0 7.021u {vdd}")
    measures = []
    for number_, onset in enumerate(onsets):
        read = onset + 1.5e-6
        measures.append(f"meas tran peak{number_} find v(peak) at={read:.4e}")
        measures.append(f"meas tran hold{number_} find v(hold) at={read:.4e}")
        measures.append(f"meas tran win{number_} max v(win) from={onset:.4e} to={read:.4e}")
        for label in ("peak", "hold", "win"):
            measures.append(f'echo "{label}{number_} = ${label}{number_}"'.replace("$", "$&"))
    return deck_head("Boadex model: hold pedestal and transfer", setup) + f"""
* supplies
vdd vdd 0 {{vdd}}
vsup_in vdd_in 0 {{vdd_in}}
xen 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

{BIAS}
{BIAS_LOADS}

* winner: the model's pulse on the dummy level
vpulse pulse 0 pwl({pwl_text})
bwin win 0 v = v(vbl) + 0.028 + v(pulse)
erest rest 0 vbl 0 1
cwin win 0 60f

* multiplexer with channel 0 selected
xs0 0 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xs1 vdd 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_1
xmux win rest rest rest rest sel0 sel1 sel1 sel1 sel1 pdh_in vdd 0 boadex_mux
cw_pdh pdh_in 0 40f

* clear released with no event, then 20 ns after each onset
vclear_b clear_b 0 pwl({clear})
xclr clear_b 0 0 vdd vdd clear sky130_fd_sc_hd__inv_1

xpdh pdh_in clear vref_pdh ib_pdh hold peak track vdd 0 boadex_pdh
cpeak peak 0 2p
xld_track track 0 0 vdd vdd track_b sky130_fd_sc_hd__inv_1
cld_track track 0 20f

.control
save win hold peak
tran 1n 8.52u 0 4n
meas tran peak_idle find v(peak) at=2.6u
meas tran hold_idle find v(hold) at=2.6u
meas tran win_idle find v(win) at=2.6u
echo "peak_idle = $&peak_idle"
echo "hold_idle = $&hold_idle"
echo "win_idle = $&win_idle"
{chr(10).join(measures)}
.endc
.end
"""


def top_deck(setup):
    return deck_head("Boadex model: held peak of 3000 e- on the analog top", setup) + f"""
.include {ROOT}/spice/boadex_channel.spice
.include {ROOT}/spice/boadex_analog.spice
.include {ROOT}/benches/analog_top.inc

* wake-up as the sequencer runs it
ven_b en_b 0 0
vrst_csa_b rst_csa_b 0 pwl(0 0 2u 0 2.001u {{vdd}})
vrst_amp_b rst_amp_b 0 pwl(0 0 3u 0 3.001u {{vdd}})
vunmask_b unmask_b 0 pwl(0 {{vdd}} 3.5u {{vdd}} 3.501u 0)

* clear released with no event, then 20 ns after the onset
vclear_b clear_b 0 pwl(0 0 4u 0 4.001u {{vdd}} 5.7u {{vdd}} 5.701u 0 6.02u 0 6.021u {{vdd}})

* 3000 e- on the 600 pA channel
iev0 in0 0 {detector_pulse(Q_MAIN, 6.0)}

.save v(peak_out) v(xdut.out0) v(xdut.dummy) v(xdut.vbl) v(xdut.hold)
.option klu
.tran 2n 7.55u

.control
run
meas tran rest find v(peak_out) at=5.5u
meas tran held find v(peak_out) at=7.5u
let held3000_tran_mv = (held - rest)*1e3
echo "rest = $&rest"
echo "held3000_tran_mv = $&held3000_tran_mv"

* levels of the analog top, for comparison with the block parameters
meas tran top_base find v(xdut.out0) at=5.99u
meas tran top_vbl find v(xdut.vbl) at=5.99u
meas tran top_dummy find v(xdut.dummy) at=5.99u
meas tran top_peak max v(xdut.out0) from=6u to=7.5u
meas tran top_hold_rest find v(xdut.hold) at=5.5u
meas tran top_hold find v(xdut.hold) at=7.5u
let top_baseline_offset_mv = 1000*(top_base - top_vbl)
let top_dummy_offset_mv = 1000*(top_dummy - top_vbl)
let top_amplitude_mv = 1000*(top_peak - top_base)
let top_hold_rise_mv = 1000*(top_hold - top_hold_rest)
echo "top_baseline_offset_mv = $&top_baseline_offset_mv"
echo "top_dummy_offset_mv = $&top_dummy_offset_mv"
echo "top_amplitude_mv = $&top_amplitude_mv"
echo "top_hold_rise_mv = $&top_hold_rise_mv"
.endc
.end
"""


# Runs

def check_log(path, names):
    text = Path(path).read_text(errors="replace")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if (lowered.startswith("error") or "error:" in lowered or "no such vector" in lowered
                or "timestep too small" in lowered or "aborted" in lowered
                or ("meas" in lowered and "fail" in lowered)):
            raise ModelError(f"{Path(path).name}: {line.strip()}")
    # Drop the notes of a gmin-stepped op, which ngspice writes on stderr into
    # the middle of an echoed figure, after its name or its equals sign.
    text = re.sub(r"Note: [^\n]*\n", "", text)
    return model.read_figures(text, names)


class Runner:
    def __init__(self, directory):
        self.directory = directory
        self.running = {}
        self.cpu = {}

    def start(self, name, deck):
        while len(self.running) >= MAX_RUNS:
            self.wait_any()
        path = self.directory / f"{name}.sp"
        path.write_text(deck)
        log(f"starting {name}")
        handle = open(self.directory / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.directory,
                                   stdout=handle, stderr=subprocess.STDOUT)
        self.running[name] = (process, handle, time.time())

    def wait_any(self):
        while True:
            for name, (process, handle, start) in list(self.running.items()):
                if process.poll() is not None:
                    self.finish(name)
                    return name
            time.sleep(0.2)

    def finish(self, name):
        process, handle, start = self.running.pop(name)
        handle.close()
        self.cpu[name] = time.time() - start
        log(f"{name} done in {self.cpu[name]:.0f} s")
        if process.returncode != 0:
            raise ModelError(f"ngspice ended with {process.returncode} on {name}")

    def wait(self, name):
        while name in self.running:
            self.wait_any()


def read_wrdata(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise ModelError(f"{path.name}: expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set")
    directory = Path(os.environ["SIGNOFF_DIR"])
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_text) if seed_text.strip() else DEFAULT_SEED
    corner = os.environ["SIGNOFF_CORNER"]
    log(f"corner {corner}, {os.environ.get('SIGNOFF_VDD')} V, {os.environ.get('SIGNOFF_TEMP')} C, seed {seed}")

    netlist = netlist_path.read_text()
    header = header_path.read_text()
    kit_path = directory / "model_kit_cells.spice"
    kit_path.write_text(kit_cells(netlist))
    (directory / ".spiceinit").write_text(SPICEINIT)
    setup = {"header": header_path, "netlist": netlist_path, "kit": kit_path}
    mismatch = kit_parameters(header)

    # device groups whose mismatch sets the threshold of channel 0 against the dummy
    cell_nets = {f"{prefix}{k}" for prefix in ("s", "n", "v", "d", "c") for k in (0, 4)}
    cell_groups = mos_groups(devices(netlist, "boadex_wta_core"),
                             lambda nets: (nets[0] in cell_nets or nets[2] in cell_nets)
                             and len({nets[0], nets[1], nets[2]}) > 1)
    ls_groups = mos_groups(devices(netlist, "boadex_amp"),
                           lambda nets: nets[1] not in ("rst", "rstb") and len({nets[0], nets[1], nets[2]}) > 1)
    log(f"{len(cell_groups)} device groups in the two WTA cells, {len(ls_groups)} in the dummy's amplifier")

    runner = Runner(directory)
    runner.start("model_top", top_deck(setup))
    runner.start("model_channel", channel_deck(setup, netlist))
    runner.wait("model_channel")
    runner.start("model_wta", wta_deck(setup, netlist, cell_groups, ls_groups, 1e-4, 1e-3))

    # channel: gain, shape and noise densities
    channel = check_log(directory / "model_channel.log",
                        ["idark_pa", "cin_input_pf", "base_small", "base_large", "baseline_offset_mv",
                         "dummy_channel_mv", "noise_points"])
    times, (out0,) = read_wrdata(directory / "model_channel_tran.txt", 1)
    pulses = {}
    for charge, onset, base in ((Q_SMALL, 12e-6, channel["base_small"]), (Q_LARGE, 15e-6, channel["base_large"])):
        window = (times >= onset) & (times <= onset + 0.9e-6)
        pulses[charge] = (times[window] - onset, out0[window] - base)
    tau, delay, _, residual = model.fit_shape(*pulses[Q_LARGE])
    amplitudes = {charge: float(np.max(v)) for charge, (_, v) in pulses.items()}
    gain = model.gain_curve(Q_SMALL, amplitudes[Q_SMALL], Q_LARGE, amplitudes[Q_LARGE])
    tpeak = model.peaking_time(tau, delay)
    log(f"shape: tau {tau * 1e9:.1f} ns, delay {delay * 1e9:.1f} ns, fit residual {100 * residual:.2f}%")

    frequency, (total_i, series_all, series_flicker, dark_i, other_i, transimpedance2) = \
        read_wrdata(directory / "model_channel_noise.txt", 6)
    series_white = series_all - series_flicker
    later = total_i - series_all - dark_i - other_i
    white_c2, flicker_c2, parallel = model.effective_densities(
        frequency, series_white, series_flicker, dark_i + other_i, tau)
    dark_density = model.effective_densities(frequency, series_white, series_flicker, dark_i, tau)[2]
    c_total = 3e-12 + channel["cin_input_pf"] * 1e-12
    terms = model.enc_terms(white_c2 / c_total**2, flicker_c2 / c_total**2, parallel, c_total, tau)
    enc = model.enc_total(terms)
    # The stages after the CSA see the real shaper, not the model's, so their part is
    # taken at the output and divided by the peak per electron.
    later_output = model._integrate(np.clip(later, 0, None) * transimpedance2, frequency)
    enc_later = math.sqrt(later_output) / (float(model.amplitude(Q_MAIN, gain)) / Q_MAIN)

    # hold: transfer for the model's own pulse at three charges
    charges = [Q_SMALL, Q_MAIN, Q_LARGE]
    rises = [max(float(model.amplitude(q, gain)) - 0.028, 0.005) for q in charges]
    shape_times = np.linspace(0, delay + 6 * tau, 300)
    runner.start("model_pdh", pdh_deck(setup, (shape_times, model.pulse_shape(shape_times, tau, delay)), rises))
    runner.wait("model_pdh")
    hold = check_log(directory / "model_pdh.log",
                     ["peak_idle", "hold_idle", "win_idle"] + [f"{label}{i}" for i in range(3)
                                                               for label in ("peak", "hold", "win")])
    pedestal = hold["hold_idle"] - hold["win_idle"]
    measured_rise = [hold[f"win{i}"] - hold["win_idle"] for i in range(3)]
    measured_held = [hold[f"peak{i}"] - hold["peak_idle"] for i in range(3)]
    transfer = model.hold_transfer(measured_rise, measured_held)

    # winner-take-all: sensitivities and the kit's mismatch coefficients
    runner.wait("model_wta")
    names = ["vbl_v", "dummy_v", "vr0", "vr4", "vrls", "obs_nom", "slope_in", "rwta_body", "rwta_head",
             "rls_body", "rls_head", "rtop_body", "rtop_head"]
    names += [f"obs_{i}" for i in range(len(cell_groups))] + [f"ls_{i}" for i in range(len(ls_groups))]
    wta = check_log(directory / "model_wta.log", names)
    if abs(wta["slope_in"]) < 1:
        raise ModelError(f"WTA balance observable does not follow the input (slope {wta['slope_in']:.3g})")

    def vth_sigma(group):
        kind, _, width, length, _ = group
        return model.pelgrom_sigma(mismatch[f"sw_mm_vth0_{kind}"], width, length)

    def resistor_sigma(body, head, width, length):
        relative_body = mismatch["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(width * length)
        relative_head = mismatch["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(width)
        return math.hypot(body * relative_body, head * relative_head) / (body + head)

    # A resistor in series with a V-to-I input moves the threshold by V_R dR/R.
    cell_parts = {0: [], 4: []}
    for index, group in enumerate(cell_groups):
        cell = 0 if {group[4][0], group[4][2]} & {f"{p}0" for p in "snvdc"} else 4
        cell_parts[cell].append((wta[f"obs_{index}"] / wta["slope_in"], vth_sigma(group)))
    r_sigma = resistor_sigma(wta["rwta_body"], wta["rwta_head"],
                             *resistor_size(netlist, "boadex_wta_core", resistor_instance(netlist, "in0", "s0")))
    cell_parts[0].append((wta["vr0"], r_sigma))
    cell_parts[4].append((wta["vr4"], r_sigma))
    ls_parts = [(wta[f"ls_{i}"], vth_sigma(group)) for i, group in enumerate(ls_groups)]
    # The offset is V(ROFF) = V ROFF/(ROFF + RTOP), so each resistor moves it by about V(ROFF) dR/R.
    ls_parts.append((wta["vrls"], resistor_sigma(wta["rls_body"], wta["rls_head"],
                                                  *resistor_size(netlist, "boadex_level_shift", "xroff"))))
    # RTOP is a string of units like ROFF, whose errors add in power.
    rtop_units = sum(1 for name, *_ in devices(netlist, "boadex_level_shift") if name.startswith("xrtop"))
    if rtop_units == 0:
        raise ModelError("no RTOP units in boadex_level_shift")
    rtop_sigma = resistor_sigma(wta["rtop_body"], wta["rtop_head"],
                                *resistor_size(netlist, "boadex_level_shift", "xrtop1")) / math.sqrt(rtop_units)
    ls_parts.append((wta["vrls"], rtop_sigma))
    sigma_cell, sigma_threshold, sigma_ls = model.threshold_spread(cell_parts[0], cell_parts[4], ls_parts)
    dummy_offset = wta["dummy_v"] - wta["vbl_v"]

    # held peak of 3000 e- and the linearity sweep through the model
    baseline_offset = channel["baseline_offset_mv"] * 1e-3
    held_model = float(model.held_peak(Q_MAIN, gain, transfer, baseline_offset, dummy_offset))
    sweep = np.arange(750, 5001, 25)
    held_sweep = model.held_peak(sweep, gain, transfer, baseline_offset, dummy_offset)
    nl = model.nonlinearity_pct(sweep, held_sweep)

    # event records
    volt_per_e = float(model.amplitude(Q_MAIN, gain)) / Q_MAIN
    noise = (white_c2, flicker_c2, parallel)
    rng = np.random.default_rng(seed)
    offset_e = sigma_cell / volt_per_e
    log("running the two-channel records")
    misid = {ratio: model.misidentification_pct(rng, ratio, Q_MAIN, offset_e, noise, tau, delay)
             for ratio in RATIOS}

    # Quiet channels at each dark current: the parallel density of the detector, Mf and Mz
    # follows the dark current, and that of the restore switches and the first OTA does not.
    log("running the quiet records")
    threshold_e = (dummy_offset - baseline_offset) / volt_per_e
    idark = channel["idark_pa"] * 1e-12
    false_wins = {}
    # Both dark currents see the same chips and noise draws, so that they compare.
    for label, current in (("100pa", 100e-12), ("600pa", 600e-12)):
        scaled = parallel + dark_density * (current / idark - 1)
        false_wins[label] = model.false_wins_per_us(
            np.random.default_rng(seed + 1), threshold_e, offset_e, math.hypot(offset_e, sigma_ls / volt_per_e),
            (white_c2, flicker_c2, scaled), tau)

    runner.wait("model_top")
    top = check_log(directory / "model_top.log", ["rest", "held3000_tran_mv", "top_baseline_offset_mv",
                                                  "top_dummy_offset_mv", "top_amplitude_mv", "top_hold_rise_mv"])
    held_tran = top["held3000_tran_mv"] * 1e-3
    if held_tran <= 0:
        raise ModelError("the analog top held nothing for 3000 e-")
    agree = 100 * abs(held_model - held_tran) / held_tran

    figures = [
        ("held3000_model_mv", 1000 * held_model),
        ("held3000_tran_mv", 1000 * held_tran),
        ("agree_pct", agree),
        ("enc_e", enc),
        ("enc_white_e", terms[0]),
        ("enc_flicker_e", terms[1]),
        ("enc_parallel_e", terms[2]),
        ("enc_later_e", enc_later),
        ("gain_mv_per_ke", 1000 * float(model.amplitude(Q_MAIN, gain)) / 3),
        ("tau_ns", 1e9 * tau),
        ("delay_ns", 1e9 * delay),
        ("tpeak_model_ns", 1e9 * tpeak),
        ("shape_residual_pct", 100 * residual),
        ("white_nv_rthz", 1e9 * math.sqrt(white_c2) / c_total),
        ("flicker_kf_v2", flicker_c2 / c_total**2),
        ("parallel_fa_rthz", 1e15 * math.sqrt(parallel)),
        ("c_total_pf", 1e12 * c_total),
        ("wta_offset_sigma_mv", 1000 * sigma_cell),
        ("level_shift_sigma_mv", 1000 * sigma_ls),
        ("threshold_sigma_mv", 1000 * sigma_threshold),
        ("dummy_offset_mv", 1000 * dummy_offset),
        ("baseline_offset_mv", 1000 * baseline_offset),
        ("pedestal_mv", 1000 * pedestal),
        ("hold_gain", float(np.polyval(np.polyder(transfer), rises[1]))),
        ("model_nl_pct", nl),
        ("amplitude3000_model_mv", 1000 * float(model.amplitude(Q_MAIN, gain))),
    ]
    figures += [(name, top[name]) for name in ("top_baseline_offset_mv", "top_dummy_offset_mv",
                                               "top_amplitude_mv", "top_hold_rise_mv")]
    figures += [(f"misid_pct_r{int(round(100 * ratio))}", value) for ratio, value in misid.items()]
    figures += [(f"false_wins_per_us_{label}", value) for label, value in false_wins.items()]
    for name, value in figures:
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s, wall times " +
        ", ".join(f"{name} {seconds:.0f} s" for name, seconds in runner.cpu.items()))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
