Held channel
------------

Vector ports missing from the gate netlist
   The converter wrote a vector port such as raw[4:0] as one subcircuit port named raw, while the cells inside used raw_0 to raw_4, so the latch's inputs were left floating in every testbench. The sequencer has only single-bit ports and never showed it. The converter now lists one port per bit, named by its declared index, and a unit test covers plain, offset and ascending vectors.

Port order changed between tops
   With the sequencer and the latch synthesised one after the other in one Yosys run, the latch's ports came out of write_json in another order than declared (unmask first, raw last), which a positional SPICE instance would have connected wrongly. Each top is now synthesised in its own run of the same script, and its ports follow the declaration.

Forced code folded into the latch's data
   Synthesis turned "held is 4 while clear is high or unmask is low" into a plain latch whose enable and data both carry the force, and dfflibmap picked sky130_fd_sc_hd__lpflow_inputisolatch_1 for it. When clear falls with a channel still winning, the enable closing and the data leaving 4 race, and the latch could store the channel or a mix of both codes. The storage is now instantiated as kit cells in the RTL with the force on a reset of its own, and dfflibmap no longer uses the lpflow cells.

Kit D latches lost the code in the macro
   With three sky130_fd_sc_hd__dlrtp_1 latches, the system testbench named the dummy for a 750 e- event on channel 3 (tt), although the hold had followed channel 3. The latch had lost its state at the fall of its gate. A smaller testbench showed the other case, the code following the data while the gate was low. In both, a time step of 5 to 28 ns straddled an edge of the data or the gate, and the solution of that step landed on the other state of the latch, because the few fF inside a kit cell carry no weight at such steps. Lowering chgtol to 1e-16 made the system testbench run past its 20 minutes and did not cure a testbench with 20 ns steps. Each bit is now a pair of cross-coupled kit gates (a21oi with a211oi, and two nor2 for the dummy bit), set and reset through the open latch. While the latch is shut no input reaches the pair, and shutting it only lowers a set or reset input, so no node of the pair has to move.

Latch open at rest
   After a clear the hold loop charges the hold up to the dummy level and then balances there, so track stays high at rest and the first latch followed raw4. A flag overlap at the start of an event could then be stored. The latch now opens only while track is high and the dummy does not win, which leaves the code at 4 from the clear until a channel charges the hold.

Latch cost in simulation
   The first latch, 19 cells with a check that exactly one flag is high, added about 800 equations and 40% to the analysis time of the decision testbench. The check was dropped. With the latch shut while the dummy wins, an overlap of two channel flags only mixes the code while the hold still charges on the new winner.

Wrong peaks at coarse steps in the system testbench
   A copy of the decision testbench with the system testbench's settings (steps up to 20 ns, reltol 1e-3) held peaks 45 mV and 154 mV off in two of the two-pulse cases, named the wrong channels, and took up to 72 ns to a valid hit. At reltol 1e-4 with the same steps, every held code, held error and hit time agreed with the 1 ns run within 0.3 mV and 2 ns. The system testbench is now tight from 50 ns before each event's onset until its hold has stopped charging, and while the clock runs for the second wake-up. A stop when time = 11.15 us was skipped once, and the counted list of tolerances then fell out of step, so the tolerance is now chosen from the time reached at each pause.

Overtake case that did not overtake
   In the system testbench, 2400 e- on channel 3 followed 600 ns later by 2600 e- on channel 1 held channel 3's peak and named channel 3, correctly, because channel 1 gave only 163 mV for 2600 e- against 168 mV for 2400 e- on channel 3. Channel 1 had carried 5000 e- at 53 us and 4000 e- at 62.1 us, and its pulses were still low 6.5 us later (the slow baseline recovery after a large pulse). The case now puts the later, larger pulse on channel 3 and the first on channel 1.

Hit dropout when a channel overtakes a decaying winner
   With 2400 e- on channel 1 and 3000 e- on channel 0 600 ns later, hit0 rises 31 ns after the 20 mV lead, drops for about 2 ns at 50 ns and rises again, so the valid hit comes 52 to 55 ns after the lead at tt. The same dropout appears at 800 ns spacing in some runs (38 or 55 ns), and with 2 ns steps the 600 ns case read 81 ns. It comes from the WTA core's switching between two raised inputs and is not fixed here. The raw flags drop out with the hits, but the latch is shut then because the hold is not yet charging.
