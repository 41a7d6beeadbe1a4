# Boadex

Boadex is a four-channel photodiode readout macro for the detector module of a compact PET camera chip, on SKY130 at 1.8 V (1.7 to 1.9 V, 0 to 70 C). Each channel integrates the charge of one LSO-coupled photodiode in a charge-sensitive amplifier (CSA), shapes it with a CR-RC filter and amplifies it onto a baseline that every channel shares. A winner-take-all (WTA) multiplexer names the channel with the largest pulse on its hit output and routes that pulse to a shared peak-detect-and-hold (PDH). A dummy channel sits about 430 e- above the baseline, so it wins when there is no event. A power-down pin and a SystemVerilog wake-up sequencer let the host duty-cycle the macro between acquisition frames.

```
in0..3 ─► CSA ══► CR ─► RC ─► channel amp ─► out_k ─┬─► WTA cell k ─► hit_k
          │ Cf, Mf    OTA1   OTA2    restore         └─► mux ─► PDH ─► SF ─► peak_out
          │ restore                                         ▲ raw hits   ▲ clear
          └ Mz = 15 x Mf, Cz = 15 x Cf   level shifter ─► dummy cell ─► idle
iref, en ─► bias (power-down cuts every branch)
clk, en  ─► sequencer ─► rst_csa (also clamps X), rst_amp, unmask, ready
```

The CSA resets continuously through Mf, a long PMOS that runs saturated on the detector's dark current. Its discharge is exponential in the signal, so a replica of 15 repeated copies of Mf (Mz) with 15 repeated Cf units (Cz) injects exactly 15 times the detector current into the shaper node X. The shaper never sees the nonlinear tail of the CSA output nor its slow settling after a restore.

## Results

RESULTS_TABLE

## Getting started

You need the tools that the build and the sign-off call: xschem, Yosys with read_slang, ngspice, Python 3 with pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that the project is judged by. Then, from a clone:

```
make system    # the whole macro at typical: winner and held peak of each event
make test      # builds the netlists and runs the unit tests
```

`make system` prints, for each of the six events of the system testbench, `winner_eventN` (the channel number, 4 for the dummy, -1 for none and -2 for more than one), `peak_out_mv_eventN` (the held peak_out) and `hold_rise_mv_eventN` (the hold node's rise over its cleared level).

## Ports

| Pin | Direction | Function |
|---|---|---|
| in0 to in3 | analog input | Photodiode cathode, 3 pF and 100 to 600 pA of dark current. Current flows out of the pin. |
| peak_out | analog output | Held peak through an NMOS source follower, for a 2 pF load. |
| hit0 to hit3 | digital output | Winner flag of each channel, held low until the sequencer unmasks the hits. |
| idle | digital output | The dummy holds the win (no event). Masked like the hits. |
| ready | digital output | Wake-up complete. |
| en | digital input | Enable. Low powers every bias down and resets the sequencer at once. Its rise is synchronised to clk. |
| clk | digital input | Sequencer clock, 10 MHz. |
| clear | digital input | High returns the hold node to its own reference and stops the charging device. Release it at the PMT timing trigger, before the shaped pulse peaks. |
| iref | analog input | 10 uA reference current into the pin. |
| vdd, vss | supply | 1.8 V and ground. |

The hits are live while the peak is held. A later pulse on another channel, even a smaller one, raises its own hit once the first pulse has decayed, so you must sample the hits near the peak of the event, within about 300 ns of the trigger. Latching the winner with the held peak is planned.

## Wake-up

After en rises, the sequencer waits for two clock edges and then counts the clock. It opens the CSA restore and the X switch after 2.0 us, the channel amplifier restore after 3.0 us, and unmasks the hits after 3.5 us. ready follows one clock later, and the count clock is gated from then on. The counts are the parameters CSA_RELEASE, AMP_RELEASE and UNMASK_AT of `logic/boadex_seq.sv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics, netlisted by the build into build/xschem/ |
| spice/ | The levels above the leaf cells: boadex_channel, boadex_analog and boadex |
| logic/ | The sequencer and its Yosys script |
| scripts/ | The gate-netlist converter and the loop-probe copier that the build runs |
| benches/ | ngspice testbenches, one per figure group |
| signoff/ | The sign-off configuration, its locked limits and the pending list |
| tests/ | Unit tests of the scripts, with their inputs in tests/cases/ |
| doc/ | Design review and design notes |

## Sign-off

The project is judged by `signoff`, a sign-off command that the project needs and does not contain. `signoff run signoff/boadex.toml` runs every testbench at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons, and the run then ends SIGNOFF OPEN. CI (`.ci/run`) builds everything from source, runs the unit tests and runs `signoff run` on each configuration in signoff/.
