Stability and recovery notes
============================

Each design failure met while closing the margins of the bias buffers, the level shifter and the hold reference, and while adding the ringing and recovery figures, with its cause and fix. Figures name the testbench and corner that showed them.

Feedback amplifiers
-------------------

Level shifter unstable with its restore closed
   The level shifter had 28 degrees of phase margin at tt, 31 at slow and 24 at fast with its restore closed (stability testbench). The restore resistor and the input capacitance put a lag network in the feedback path, between about 70 kHz and 3 MHz. The channel amplifier crosses over near 10 MHz, well above it, but the level shifter's four-unit Miller capacitor and its offset resistor in the pair's source slow it to a crossover near 2 MHz, inside the lag. The two nulling resistors are now 600 um instead of 5 um long (0.27 MOhm together instead of 2.3 kOhm), which puts a left-half-plane zero near 3 MHz. The margin with the restore closed is now 75 degrees at tt, 83 at slow and 65 at fast, with about 22 dB of gain margin. Nothing else in the cell changed.

Buffers loaded as in the macro
   A buffer probed on its own bias block sees neither the filter bypasses nor the hold capacitor. The stability testbench therefore probes the VBL, VREF_S and gate-line buffers, the level shifter and the hold reference inside a copy of the analog top in its testbench environment. The build writes that copy with scripts/probe_cell.py, which moves one gate of each loop to a new port and carries the port up through the analog top and the testbench fragment. Each loop is measured with the restores open and clear low, and with the restores closed and clear high, when the five 5 pF filter capacitors hang on VBL and the hold capacitor on the hold reference. The worse of the two is the figure.

Slow operating point of the analog top
   Every ac analysis repeats the operating point, and with the amplifier restores open Newton's method fails on the analog top and gmin stepping takes about 9 s. The stability testbench uses KLU, which halves that, and takes 1.5 to 2.2 minutes a corner.

Winner-take-all and multiplexer at rest
---------------------------------------

Settling read as ringing
   At tt the mux output falls 2.2 mV from 5.5 to 8 us in the idle testbench, because the dummy level is still settling after the restores opened. A peak-to-peak figure over that window would count the settling as ringing. The ringing figures are the largest peak to peak within any 250 ns of the window, and the whole-window figures are printed beside them (vc_drift_mv, mux_drift_mv). The common node rings by less than 0.01 mV at tt and fast.

Dummy losing at rest at slow
   At slow the idle testbench finds the dummy 7.7 mV below the highest channel baseline at 8 us, so the winner changes and the mux output moves 8.5 mV within 250 ns. With the former level-shifter compensation the margin is -7.4 mV, so the cause is the slow settling of the channel baselines after wake-up, not the level shifter. It stays open with the wake-up settling at slow.

Baseline recovery
-----------------

Wake-up settling in the recovery figures
   After the restores open, every 600 pA channel keeps moving for about 20 us, by up to 2.4 mV in 3 us at tt and 3.5 mV at slow, which is as large as the recovery limit. The recovery testbench starts its cases at 24 us, puts each case on its own channel, and prints the drift of a quiet channel of equal dark current over each full-scale case. At slow the drift is still 3.5 mV at 24 us.

Baseline low after a large pulse
   A 5000 e- pulse leaves its channel 4.4 to 7.8 mV low 3 us later, and a 50000 e- overload 4.0 to 13.7 mV low 5 us later, over the corners (recovery testbench), against 2 and 5 mV. Every 750 e- event that follows is still named and held, but at fast after an overload it leads the dummy by only about 7 mV, and its hit rises about 50 ns after the channel's peak. The channel cells were not changed, so the recovery rows stay open.
