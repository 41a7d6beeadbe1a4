# Boadex

Boadex is a four-channel photodiode readout macro for the detector module of a compact PET camera chip, on SKY130 at 1.8 V (1.7 to 1.9 V, 0 to 70 C). Each channel integrates the charge of one LSO-coupled photodiode in a charge-sensitive amplifier (CSA), shapes it with a CR-RC filter and amplifies it onto a baseline that every channel shares. A winner-take-all (WTA) multiplexer names the channel with the largest pulse on its hit output and routes that pulse to a shared peak-detect-and-hold (PDH). A dummy channel sits about 430 e- above the baseline, so it wins when there is no event. A power-down pin and a SystemVerilog wake-up sequencer let the host duty-cycle the macro between acquisition frames.

```
in0..3 ─► CSA ══► CR ─► RC ─► channel amp ─► out_k ─┬─► WTA cell k ─► hit_k
          │ Cf, Mf    OTA1   OTA2    restore         └─► mux ─► PDH ─► SF ─► peak_out
          │ restore                                         ▲ raw hits   │ track
          └ Mz = 15 x Mf, Cz = 15 x Cf   level shifter ─► dummy cell ─► idle
iref, en ─► bias (power-down cuts every branch)        raw hits, track, clear ─► held-channel latch ─► held[2:0]
clk, en  ─► sequencer ─► rst_csa (also clamps X), rst_amp, unmask, ready
```

The CSA resets continuously through Mf, a long PMOS that runs saturated on the detector's dark current. Its discharge is exponential in the signal, so a replica of 15 repeated copies of Mf (Mz) with 15 repeated Cf units (Cz) injects exactly 15 times the detector current into the shaper node X. The shaper never sees the nonlinear tail of the CSA output nor its slow settling after a restore.

## Results

Every figure below was printed by the clean-clone CI run of revision 38d8d65 on 2026-12-24 (`bash .ci/run`, which runs `signoff run` on both configurations, 2536 s on 8 cores), at the typical corner (tt, 1.8 V, 25 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high) and fast (ff, 1.9 V, 70 C, resistors and capacitors low). vdd_in equals vdd at each of these corners. The peaking, noise and single-event decision rows also run each corner at 0 and 70 C, and the wake-up release row at 0, 25 and 70 C, and the range is given. The wake-up rows marked own run the analog top with the sequencer's edges: from the powered-down operating point with 100 pA on every input and the CSA released 2.00, 2.02 and 2.03 us after en, on the first enable 2, 60 and 150 us after the supplies rise from 0 V in 1 us, and after a power-down of 2 ms from the awake state. The wake-up stretch time at slow counts until the last baseline is within 10 mV, 4.81 us after en. Every testbench that holds the winner-take-all core simulates its extraction, with the other blocks as schematics, and the system testbench holds the routed sequencer. Figures of the model are marked so. Rows marked open are on the pending list.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Peaking time | 190 to 330 ns | 253 to 272 | 298 to 321 | 207 to 226 | met |
| Gain under load (plan: 65 within 15%) | mV per 1000 e- | 68 to 71 | 64 to 65 | 69 to 76 | 76 at fast and 0 C is just over the plan |
| ENC, estimate from .noise | at most 300 e- | 214 to 253 | 206 to 236 | 231 to 275 | met |
| ENC at typical (stretch) | at most 200 e- | 228 | | | missed |
| Held-peak nonlinearity | at most 2% of full scale | 0.50 | 0.53 | 0.44 | met |
| Decision time, extracted core in the analog top | at most 60 ns | 45.6 | 51.9 | 39.4 | met |
| Decision time for single events of 1000 to 5000 e-, extracted core in the analog top, 0 and 70 C (own row) | at most 60 ns | 47.7 to 48.4 | 55.4 to 55.6 | 41.5 to 51.4 | met |
| Decision time, extracted core alone at 6 uA (own configuration) | at most 60 ns | 46.2 | 47.6 | 42.6 | met |
| Threshold dispersion, 30 samples | at most 5 mV sigma | 2.78 | 2.86 | 2.69 | met |
| Dummy wins at rest, 20 samples | every sample | 20 of 20 | | | met |
| Baseline 10 us after enable | at most 10 mV | 1.3 | 2.7 | 1.5 | met |
| Dummy wins 10 us after enable | yes | yes | yes | yes | met |
| 3000 e- event 10 us after enable | selects its channel | yes | yes | yes | met |
| Baseline 10 us after enable, CSA release 2.00 to 2.03 us after en, 100 pA on every input, 0 to 70 C (own row) | at most 10 mV | 0.31 to 0.46 | 0.93 to 4.10 | 0.80 to 1.51 | met |
| Baseline 10 us after enable, first enable 2, 60 and 150 us after a supply ramp from 0 V, 600 pA (own row) | at most 10 mV | 1.38 | 4.93 | 0.29 | met |
| Baseline 10 us after enable, after 2 ms of power-down, 600 and 100 pA (own row) | at most 10 mV | 1.37 | 4.77 | 1.51 | met |
| Dummy alone from 10 to 40 us after enable, and a 3000 e- event selects its channel, in each of these wake-ups (own rows) | yes | yes | yes | yes | met |
| Wake-up time (stretch) | at most 3 us | 3.67 | 4.81 | 4.12 | missed |
| Active power | at most 5 mW | 3.49 | 3.21 | 3.84 | met |
| Power-down current, routed sequencer | at most 2 uA | 0.37 | 0.47 | 1.64 (not judged) | met |
| Function at typical (misses) | 0 | 0 | | | met |
| Function at every corner (misses) | 0 | 0 | 0 | 0 | met |
| Phase margins: CSA, CSA with restore, shaper, amplifier, amplifier with restore, PDH | at least 45 deg | 96, 58, 94, 76, 57, 74 | 95, 65, 93, 78, 64, 76 | 99, 52, 95, 74, 50, 71 | met |
| Phase margins: VBL, VREF_S and gate-line buffers, level shifter, PDH reference | at least 45 deg | 78, 61, 86, 51, 64 | 80, 64, 87, 57, 66 | 76, 59, 86, 46, 63 | met |
| Held peak for 3000 e-, model against transistors | at most 3% at tt | 2.47 | 2.3 (not judged) | 1.7 (not judged) | met |
| ENC from the model's expression (own row) | at most 300 e- | 223 | 202 | 267 | met |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| Routed sequencer: violations, worst setup and hold slack at the flow's slow and fast corners, 5% derate | 0, at least 0 ns | 0; 76.7, 0.24 (slow); 78.6, 0.14 (fast) | | | met |
| WTA common node and mux output ringing at rest (own rows) | 5 mV, 2 mV | 0.007, 0.38 | 0.004, 0.14 | 0.016, 0.53 | met |
| Held channel named in six two-pulse cases (own row) | every case | yes | yes | yes | met |
| 750 e- event after a large pulse named and held (own row) | every case | yes | yes | yes | met |
| Baseline 3 us after 5000 e-, 5 us after 50000 e- (own rows) | 2 mV, 5 mV | 7.2, 7.5 | 7.0, 5.6 | 5.8, 9.1 | open |
| Hold pedestal, clear time, droop (own rows) | 5 mV, 200 ns, 1 mV | 1.8, 81, 0.14 | 1.8, 134, 0.12 | 3.3, 93, 0.17 | met |
| Multiplexer on-resistance (own row) | at most 20 kOhm | 3.9 | 7.6 | 2.7 | met |
| Bias outputs within 1 mV of final, after enable (own row) | at most 0.5 us | 0.33 | 0.48 | 0.34 | met |
| Dummy's lead through a 20 mV step on vdd, share of its lead at rest (own row) | at least 0.5 | 0.92 | 0.91 | 0.93 | met |
| Baselines and dummy 5 us after each step edge (own row) | within 2 mV | 0.63 | 1.24 | 0.24 | met |
| Ripple from vdd at out_k and on the dummy's lead, 1 kHz to 1 MHz (own rows) | 0.3, 0.1 V/V | 0.23, 0.071 | 0.21, 0.076 | 0.25, 0.070 | met |

The power-down row is judged at tt alone, as the specification states it. At fast (ff, 1.9 V, 70 C) the leakage comes to 1.64 uA, close to the 2 uA that holds at typical. The model's other figures (misidentification against the charge ratio, false wins at rest, the winner's offset spread) are in doc/model.rst and the datasheet, doc/datasheet.rst.

vdd_in is the quiet supply of the input stage. Each microvolt between vdd_in and the detectors' return puts 19 e- into each input, and a flat density of about 2.4 nV/rtHz on vdd_in adds 10% to the ENC at tt (supply testbench on revision e3629d4). The bias block now settles within 0.5 us of enable, because a second follower drives the gate-line replica after a wake-up phase of about 180 ns inside the block.

Two faster winner-take-all cores were drawn and are not in this revision (doc/design_notes.rst, Winner-take-all core). The one with each losing node clamped a threshold above the winner's level took 50.2 ns at slow and held every row of the core, but at fast it held a 750 e- event after an overload 6.67 mV above its peak and lost that row, The kept core now runs on 6 uA instead of 5 uA from the bias block, which brings single events of 1500 to 2000 e- within 55.6 ns at slow.

The system testbench names every event's channel on the hits and on held[2:0] and holds its peak at every corner, among them a 750 e- event 3 us after a 2400 e- event on the same channel. A large pulse still leaves its own channel low for microseconds (the two recovery rows), and the attempts are recorded in doc/design_notes.rst. The crossing corners are in doc/crossings.rst. At ff, 70 C and 1.9 V with resistors and capacitors high the 600 pA baselines settle from above after wake-up and pass below the dummy only about 6 us after enable, so a channel wins at rest in 14 of 20 mismatch samples at the idle testbench's instant there, and one mismatch sample loses the dummy at three ss corners (make crossings on revision c9ddf10, doc/design_notes.rst, Crossing corners of revision bf7c1fc). The dark-current source's noise agrees with 2qI (noise testbench, dark_noise_ratio = 1.00 at every corner).

## Getting started

You need the tools that the build and the sign-off call: xschem, Yosys with read_slang, Magic, ngspice, Icarus Verilog, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with pytest and NumPy, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that the project is judged by. Then, from a clone:

```
make system     # the whole macro at typical: winner, held code and held peak of each event
make test       # builds the netlists and runs the unit tests
make -j 4 crossings CROSS_JOBS=2  # each block's shortest testbench at the crossing corners, outside CI
make plots      # the datasheet's plots from fresh runs, outside CI (needs matplotlib)
make area       # the area estimate of doc/datasheet.rst
```

`make system` ends with one line for each event of the system testbench, for example `event 3: winner 3, held 3, peak_out 304 mV, hold rise 94 mV`. The winner is the channel whose hit is high 390 ns after the winning pulse starts (4 for the dummy, -1 for none and -2 for more than one), held is held[2:0] 1.5 us after that start, peak_out is the held output and the hold rise is the hold node's rise over its cleared level.

`make crossings` runs the peaking, stability, hold, switch, idle and threshold testbenches at ss and 70 C, ff and 0 C, ff at 70 C and 1.7 V, the MOS corners against the opposite resistor and capacitor corners, and vdd_in at the other end of its range from vdd (ss, 0 C, vdd 1.7 V, vdd_in 1.9 V and ff, 70 C, vdd 1.9 V, vdd_in 1.7 V), and writes doc/crossings.rst from their printouts. The bias testbench is among them.

## Ports

| Pin | Direction | Function |
|---|---|---|
| in0 to in3 | analog input | Photodiode cathode, 3 pF and 100 to 600 pA of dark current. Current flows out of the pin. |
| peak_out | analog output | Held peak through an NMOS source follower, for a 2 pF load. |
| hit0 to hit3 | digital output | Winner flag of each channel, held low until the sequencer unmasks the hits. |
| idle | digital output | The dummy holds the win (no event). Masked like the hits. |
| held0 to held2 | digital output | held[2:0], the channel (0 to 3) whose pulse set the held peak, or 4 while the hold carries only the dummy level. 4 while clear is high or the hits are masked. |
| ready | digital output | Wake-up complete. |
| en | digital input | Enable. Low powers every bias down and resets the sequencer at once. Its rise is synchronised to clk. |
| clk | digital input | Sequencer clock, 10 MHz. |
| clear | digital input | High returns the hold node to its own reference and stops the charging device. Release it at the PMT timing trigger, before the shaped pulse peaks. |
| iref | analog input | 10 uA reference current into the pin. Every bias current derives from it. Stop it while en is low. |
| vdd_in | supply | 1.8 V (1.7 to 1.9 V), quiet supply of the CSAs, the shapers, the gate-line replica and follower, the VREF_S buffer and the dividers of VBL, VREF_S and the hold's reference, about 1.3 mA. Decouple it to the detectors' return electrode, because every microvolt between the two puts 19 e- into each input. |
| vdd, vss | supply | 1.8 V (1.7 to 1.9 V) for the channel and dummy amplifiers, the WTA core, the mux, the hold, the bias mirrors and the logic, and ground. |

Sample the hits 390 ns after an event's onset, the longest peaking time allowed plus the decision time. The hits are live while the peak is held. A later pulse on another channel, even a smaller one, raises its own hit once the first pulse has decayed, so use held[2:0] to know which channel the held peak belongs to. The code follows the winner while the hold is charging and keeps it once the hold stops. Read it together with peak_out, from 200 ns after the held pulse's peak until you raise clear. A later pulse that passes the held value, even by 1% of full scale near its own peak, charges the hold again and moves the code to its own channel.

The hold amplifier's output swings to vdd while it holds and sits a Vsg below vdd while the charging mirror conducts. The hold block compares that node against the threshold of a low-threshold PMOS and gives the track flag, so track is a voltage decision and also sees the small, vanishing current of a slow overtake. The held-channel latch (`logic/boadex_held.sv`) is unclocked. It also drives the hold's own clear, which is asserted while clear is high or the hits are masked, so every wake-up leaves the hold at its reference and held[2:0] at 4, whatever clear did across power-down.

## Wake-up

After en rises, the sequencer waits for two clock edges and then counts the clock. It opens the CSA restore and the X switch after 2.0 us, the channel amplifier restore after 3.0 us, and unmasks the hits after 3.5 us. ready follows one clock later, and the count clock is gated from then on. The counts are the parameters CSA_RELEASE, AMP_RELEASE and UNMASK_AT of `logic/boadex_seq.sv`.

## Logic and its flow

The sequencer (`logic/boadex_seq.sv`) and the held-channel latch (`logic/boadex_held.sv`) are checked in Icarus against reference models in `benches/logic/reference.sv`, which follow the port rules above rather than the RTL. The sequencer's model resets every output as soon as en falls, releases the CSA restore, the amplifier restore and the unmask on the first clock edge more than 2.0, 3.0 and 3.5 us after en rises, and raises ready one clock later. The latch's model is 4 while clear is high or unmask is low, follows a single channel flag while track is high, and keeps its code while track is low, while no channel flag is high and while the dummy's flag is high. While two channel flags overlap with track high, the code is left open until a single flag decides it.

`python3 scripts/logic_bench.py` compiles the testbench (`benches/logic/logic_tb.sv`) and the reset test (`benches/logic/reset_tb.sv`) with `iverilog -g2012`, on the RTL and on the synthesised gate netlists with the kit's Verilog cell models, and prints `failures` and `reset_unknowns` added over both. Add `--views rtl,gate,routed` to run the routed sequencer too. Every random choice comes from one fixed seed. The kit's functional models give every combinational cell zero delay and every flip-flop a unit delay, so the gate-level runs show no race between gates.

| Cases | What they run |
|---|---|
| en falls | 40 wake-ups, with en falling at a random clock phase at every stage of the wake-up and after ready |
| en pulses | a 20 ns low pulse after each of the first 40 clock edges of a wake-up, some of them across a clock edge |
| latch events | every first and second winner, changed through an overlap of two flags and through a gap with every flag low, with clear between events, then 60 random events without clear and with masked stretches |
| latch walk | 3000 steps that change one input at a time |
| reset | every state and input unknown, then en low with clear low and, in a second run, high, clear toggled, a wake-up, and en falling with clear low and rising again |

Note that the walk never raises the dummy's flag while track is high, because the dummy cannot overtake a channel whose pulse is still charging the hold. An en edge is kept at least 3 ns from a rising clock edge, where the synchroniser's outcome is a matter of metastability.

`bash scripts/flow.sh`, which `make all` runs, takes the sequencer through the stock OpenROAD flow for sky130hd on one thread, with its settings in `flow/config.mk` and `flow/constraint.sdc` and its work folder under `build/flow`. The die is 60 by 60 um, the clock is 10 MHz with a 0.5 ns setup uncertainty, en is a false path and the outputs have 20 ns of output delay. The flow repairs the slow and the fast corner (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V). The clock tree is built on the gated count clock alone, so the free-running clk drives the two synchroniser flops and the clock gate without a buffer, because every buffer on it would toggle through power-down. The flow took 59 s of wall time on one thread (`bash scripts/flow.sh` on revision 351fc02). The build writes the routed netlist with its clock buffers and the wire capacitance of each net from the routed parasitics as `build/logic/boadex_seq_routed.spice`, which every testbench that holds the sequencer simulates. Fill and tap cells are left out.

The `flow` testbench (`scripts/flow_bench.py`) reads what the flow left and times it with OpenROAD's OpenSTA at the slow and then the fast corner, one corner at a time, with the routed parasitics and a 5% derate, early and late. Its violations add up the detailed router's DRC entries, antenna violations, unrouted nets and the slew, capacitance and fanout violators at both corners.

The figures below were printed on revision 4d04386 by `signoff sim signoff/boadex.toml logic --corner tt` and `signoff sim signoff/boadex.toml flow --corner tt`, after `make all`.

| Figure | Value |
|---|---|
| Cases, RTL and gate netlists | 185 and 185 |
| failures | 0 |
| reset_unknowns | 0 |
| Worst setup slack, slow and fast | 76.7 ns and 78.6 ns |
| Worst hold slack, slow and fast | 0.24 ns and 0.14 ns |
| violations | 0 |

The system testbench with the routed sequencer, run once at tt on the tree of revision ac7f61b (`signoff sim signoff/boadex.toml system --corner tt`), printed pd_ua = 0.367 uA, misses = 0, ready_us = 3.67 and active_mw = 3.46.

The logic fault (`tests/faults/seq_sync_reset.patch`) resets the first synchroniser flop to 1, so that the release of en passes one flop and every wake-up step comes one clock early. The testbench then prints 250 failures on each view.

## Layout

The winner-take-all core is the drawn block. `make layout` runs `layout/boadex_wta_core.py`, which places the kit's device generators through Magic and wires them, and writes `build/layout/boadex_wta_core.mag` with its device cells. The five V-to-I resistors alternate with their common-gate devices in one row, with a dummy resistor at each end. The WTA input devices sit in one row, and the tail and its reference form a common-centroid array between dummies. The comparator references sit in their own columns, to keep the comparator nodes short. The 2 pF damping capacitor is two MIM units beside the block.

Every bench that holds the core simulates its extraction, with the other blocks as schematics. `signoff/boadex_wta_core.toml` checks the core's DRC and LVS and holds the core alone (testbench `wta_core`, driven through a 2.8 kOhm kit resistor and 60 fF on each input, the channel amplifier's output impedance and wiring, with a 5 uA bias current) to the 60 ns decision time. Its planted layout fault wires the replica resistor to the wrong input, and LVS catches it. Note that the extraction costs about 15 ns of decision time, mostly from the wiring of the WTA nodes (see doc/design_notes.rst). `make pictures` draws doc/img/wta_core_layout.png from the build's layout.

![Winner-take-all core](doc/img/wta_core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics, netlisted by the build into build/xschem/ |
| spice/ | The levels above the leaf cells: boadex_channel, boadex_analog and boadex |
| logic/ | The sequencer, the held-channel latch and their Yosys script |
| model/ | The model of errors and noise and its command testbench |
| scripts/ | The gate-netlist converter and the loop-probe copier that the build runs, the crossings table, the layout picture, the datasheet plots and the area estimate |
| layout/ | The script that draws the winner-take-all core in Magic |
| benches/ | ngspice testbenches, one per figure group |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Unit tests of the scripts, with their inputs in tests/cases/ |
| crossings/ | The configuration of the crossing corners that `make crossings` runs outside CI |
| plots/ | The datasheet's waveform testbenches and their configuration, run by `make plots` outside CI |
| doc/ | Datasheet, design review, design notes and the crossings table |

## Sign-off

The project is judged by `signoff`, a sign-off command that the project needs and does not contain. `signoff run signoff/boadex.toml` runs every testbench at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons, and the run then ends SIGNOFF OPEN. CI (`.ci/run`) builds everything from source, runs the unit tests and runs `signoff run` on each configuration in signoff/.
