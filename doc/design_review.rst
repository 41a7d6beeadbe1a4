Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and again by a second reading of the plan. Each finding below is a failing case that they could show, with the fix taken into the design and the test or run that covers it. Findings R5-1 to R5-9 come from one reviewer who had only the specification and the plan as changed for vdd_in, the reference dividers and the dummy amplifier, and who worked the cases by hand. The status column says what the latest recorded run shows. "Open" means that the covering test exists and misses, or that the part is not built yet, and the item is then on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26 12

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - DR-1
     - high
     - With both shaper time constants at 215 ns, the LSO decay, the CSA rise and the amplifier pole push the peaking time to 320 to 410 ns, over the 330 ns limit at slow.
     - Shaper time constants near 150 ns, so the whole chain peaks near 250 ns at typical. PMOS-input shaper OTAs, whose gm moves less with temperature.
     - peaking bench at every corner and at 0 and 70 C, printing the CSA rise time and the amplifier bandwidth beside tpeak_ns.
     - Met: 216 to 317 ns over the corners and temperatures.
   * - DR-2
     - high
     - The kit's pfet_01v8 puts in_k at 0.5 to 0.9 V, so a shaper reference high enough for NMOS-input OTAs leaves no drain-source voltage for Mz and the pole-zero current stops.
     - VREF_S at 0.40 V, shaper OTAs with degenerated pfet_01v8_lvt pairs, Mz keeping at least 0.15 V of Vsd at slow.
     - stability bench at every corner: Vsd of Mf and Mz and I(Mz)/(N I(Mf)).
     - Met at slow: Mz keeps 0.43 V and I(Mz)/(N I(Mf)) is 1.01 with Mf and Mz at L = 8 um. in_k still reaches 0.93 V at fast.
   * - DR-3
     - high
     - A kit junction diode sized for 600 pA has hundreds of pF and a current that changes 1600 times from 0 to 70 C, so noise and the Mf operating point would be wrong.
     - A bench diode model with zero junction capacitance and IS equal to the dark current, evaluated at its nominal temperature, beside a separate 3 pF capacitor.
     - Every bench prints idark_pa of its inputs.
     - Met: every input prints 601 or 101 pA, and the noise testbench finds the source at 2qI.
   * - DR-4
     - high
     - Discharging the hold capacitor into VBL steps VBL, which every channel amplifier multiplies by its gain while the dummy moves once, so a false winner is held.
     - Clear returns the hold node to a reference buffer of its own inside the hold block, the charging device is off during clear, and the dummy is a replica of the channel amplifier on the same VBL.
     - decision bench: clear at the held peak of a 5000 e- event and a 1 us clear at rest, printing clear_step_mv, clear_hits and the hold error.
     - Partly open: no hit fires and the hold ends within 2.8 mV of its reference, but out_k moves 2.4 mV during a clear at slow, over the 2 mV target (1.6 mV at tt).
   * - DR-5
     - high
     - The Mf and Mz gate line on a nanoamp replica settles in 1 to 27 us after power-down, and the 600 pA CSA output runs out of headroom.
     - The gate line is driven by a follower of the replica, biased with a few uA and enabled with the bias.
     - system bench: settling time of each bias node and the CSA output against its input through a quiet stretch of 40 us.
     - Partly open: with Mf, Mz and the replica at L = 8 um the gate line settles in about 1.3 us at slow, not 0.5 us. The CSA outputs stay 40 to 300 mV above their inputs through the quiet stretch.
   * - DR-6
     - medium
     - With no bias, the dark current pulls in_k down, and at enable Cz passes many times a full-scale charge into X, leaving residue at out_k at 10 us.
     - A switch holds X at VREF_S while the CSA restore is closed.
     - system bench: X, Y and out_k at the amplifier release and 10 us after enable, with settle_mv.
     - Met: the baseline is within 8.6 mV at 10 us at every corner (see F2).
   * - DR-7
     - medium
     - A synchronised en masks the hits only 200 to 300 ns after en falls, and a short low pulse can be missed.
     - en is an asynchronous reset of the sequencer that masks the hits and closes the restores at once. Its release passes two flops on the free-running clock.
     - system bench: en falls at the end and hits and idle must stay low (counted in misses). The logic testbench with en falling at random clock phases and 20 ns en low pulses at each count step, and the Icarus reset test, on the RTL and the gate netlists.
     - Met in the system testbench and in the logic testbench (0 failures and 0 unknown outputs in 185 cases on each view, CI run of revision 552277a).
   * - DR-8
     - medium
     - The threshold bench holds two cells and the level shifter in each sample, so 3 mV a cell gives 4.5 to 4.9 mV against the 5 mV limit.
     - At most 2.2 mV sigma a cell and 1.5 mV for the dummy's offset source.
     - threshold bench, 30 samples at each corner, printing the cell and level-shifter parts.
     - Row met on the extracted core (3.9 to 4.4 mV sigma, CI run of revision dc02242); the level shifter part is about 2.7 to 3.0 mV, over its 1.5 mV share.
   * - DR-9
     - medium
     - Noise lets a quiet channel beat a 25 mV dummy, and an uncleared peak detector climbs to noise peaks.
     - Dummy offset set in electrons (about 430 e-), gain spread within 15%, clear released at the PMT timing trigger. The model reports the false-win rate.
     - The model's false-win and misidentification records at each corner, and the linearity bench's 750 e- point.
     - Reported, not a row. The model gives 1.1 to 3.5 false wins per us at rest over the corners, an upper estimate because its shaper leaves out the CSA rise and the amplifier's pole, and 1.2 to 3.9% of events misidentified at a charge ratio of 1.2 (model testbench on revision 8881271, doc/model.rst). The datasheet gives both to the host.
   * - DR-10
     - medium
     - Near 0.9 V at slow, an NMOS switch has almost no drive and a pfet_01v8 is off, so small switches reach megaohms and the hold's NMOS pair loses its margin.
     - pfet_01v8_lvt halves in the mux gates, the clear switch and the amplifier restore, and an nfet_01v8_lvt pair in the hold amplifier.
     - switch bench (ron_max_kohm from 0.9 to 1.3 V) and the linearity bench's held error at slow.
     - Met: at most 7.6 kOhm at slow, held error within 2.3 mV at slow.
   * - DR-11
     - medium
     - At rest the charging device carries only leakage, so a loop gain taken there reads 90 degrees whatever the design.
     - The hold loop gain is taken with 0.1, 1 and 8 uA drawn from the hold node, and the worst margin is reported.
     - stability bench (pdh_pm_deg) and the linearity bench's overshoot.
     - Met: 72 to 78 degrees, overshoot at most 6 mV.
   * - DR-12
     - medium
     - 3 uA a channel caps C2 near 0.55 pF, and the RC section alone then gives 44 to 81 e-.
     - 10 uA a channel for the shaper and C2 of at least 1 pF.
     - noise bench, printing the part of each block.
     - Fix built in (12 uA, C2 about 1 pF). The shaper part is about 90 to 118 e-, over the 40 e- share, though the ENC row is met.
   * - R2-1
     - medium
     - nl_pct divided the largest deviation by the fitted line's value at 5000 e-, which includes the DC level of peak_out and roughly halves the error.
     - Full scale is the fitted slope times 5000 e-, with no intercept.
     - linearity bench (nl_pct and full_scale_mv of each channel).
     - Fixed.
   * - R2-2
     - medium
     - The hits stay live while the peak is held, so a later, smaller pulse can raise another channel's hit beside a held peak that is not its own.
     - The held channel is a latched output, held[2:0] (see F3 and R3-1 to R3-4).
     - decision bench: held_channel_named over six two-pulse cases, a row of the project's own configuration.
     - Met at every corner in the decision testbench and in the system testbench.
   * - R2-3
     - medium
     - A final baseline taken after a 40 us quiet stretch has not settled either when the amplifier's DC feedback is slow, so settle_mv passes while the baseline is still far from its end value.
     - The final baseline is the operating point of a reference copy of the bias, a 600 pA and a 100 pA channel and the dummy, enabled with both restores open from the start.
     - system bench (settle_mv, dummy_settle_mv).
     - Fixed.
   * - R2-4
     - medium
     - The power-down current is taken from the synthesised sequencer, without the clock buffers that the layout flow inserts on the free-running clock.
     - The routed sequencer, with its clock buffers and the wire capacitance of each net, stands in the system testbench. The clock tree is built on the gated count clock alone, so the free-running clock has no buffer.
     - system bench (pd_ua) with the routed netlist.
     - Met: pd_ua = 0.37 uA at tt with the routed sequencer, and 0.47 and 1.91 uA at slow and fast (CI run of revision 552277a).
   * - F1
     - high
     - The channel amplifier drives the WTA cell's V-to-I resistor directly. Its gain was 77 mV per 1000 e- under a 0.3 pF load and about 59 in the macro, which cost linearity at slow and the 750 e- event at slow and fast.
     - The peaking and noise testbenches load out_k with a resting WTA core, the mux, the hold and wiring. The amplifier's output stage runs at 60 uA (W = 24 um), the V-to-I resistor is unchanged, and the amplifier and level shifter have 40 Cin units.
     - peaking testbench at every corner and at 0 and 70 C (gain_mv_per_ke under load), linearity and system at every corner.
     - Met: 61 to 71 mV per 1000 e- under load over the corners and temperatures (peaking testbench, CI run of revision dc02242).
   * - F2
     - high
     - 10 us after enable the baseline was 37.5 mV from its final value at slow, and the dummy lost.
     - Printed at slow: Mf carried femtoamps for more than 10 us after the CSA release while the CSA output climbed about 0.3 V at Idark/Cf, and with the output below the fold node the fold cascode was in triode. The input drifted, X drifted 2.2 mV and out_k about 30 mV. The fold node is now near 0.35 V (M12 W = 0.8 um), and Mf, Mz and the replica are L = 8 um (I(Mz)/(N I(Mf)) 1.01 instead of 1.05). The amplifier restore's injection and the filtered VBL were not the cause.
     - system testbench at every corner (settle_mv, dummy_wins, X, Y and out_k at the release and at 10 us).
     - Met: at most 8.6 mV (slow, CI run of revision dc02242), and the dummy wins 10 us after enable at every corner.
   * - F3
     - high
     - The hits are live while the peak is held, so a later, smaller pulse names another channel beside a held peak that is not its own.
     - A held-channel latch (logic/boadex_held.sv, synthesised with the sequencer) drives held[2:0] from the raw flags while the hold's track flag is high. track comes from the hold amplifier's output voltage. held is 4 while clear is high or unmask is low, and the hold is cleared while unmask is low.
     - decision testbench (hold_names_channel over six two-pulse cases) and system testbench (held code of every event, en falling with clear low).
     - Met at every corner in the decision and system testbenches. The latch stays shut while no channel flag is high, and the system testbench holds its time step to 8 ns through each event, because at coarser steps the latch's kit gate pairs changed state in the simulation with steady inputs (design notes, Held channel).
   * - F4
     - medium
     - Five feedback amplifiers had no margin shown, and the WTA core rang at fast until a 2 pF damping capacitor was added.
     - Tian's method inside a copy of the analog top, restores open and closed. The level shifter's nulling resistors are 600 um long (28 degrees before). The ringing of the core's common node and of the mux output at rest are rows of the project's own configuration.
     - stability testbench at every corner (the five locked rows) and idle testbench (wta_ringing_mv, mux_ringing_mv).
     - Met: at least 60 degrees, ringing at most 0.35 mV.
   * - F5
     - medium
     - A hit in the system testbench's quiet stretch was printed but counted as no miss.
     - quiet_hits is added to misses.
     - system testbench.
     - Fixed: no quiet hit at any corner.
   * - F6
     - medium
     - A large pulse leaves its own channel's baseline low for microseconds, which eats into a following small event's margin over the dummy.
     - The cause is the charge that the amplifier's DC element removes from Cfb during the pulse. Weaker DC elements (three tried) cut the undershoot but pass more of the slow drift of X after wake-up and break the wake-up limit. A knee circuit that cut MR off once out was about 25 mV above n met both recovery rows, but made the baselines depend on mismatch, and the dummy lost at rest in up to 12 of 20 samples at the crossing corners, so it was taken out.
     - recovery testbench at every corner: recovery_fullscale_mv, recovery_overload_mv and recovery_named, rows of the project's own configuration.
     - Open after eight recorded attempts (design notes, Baseline after a full-scale pulse). Best figures 6.3 mV after 5000 e- (fast) and 8.3 mV after 50000 e- (tt), CI run of revision dc02242. The small events after each large pulse are named and held.
   * - F7
     - low
     - The routed sequencer with its clock buffers is not simulated.
     - The build runs the stock OpenROAD flow and writes the routed netlist with its wire capacitance, which the system testbench simulates (see R2-4).
     - system testbench (pd_ua, misses) with the routed netlist.
     - Met at every corner (0 misses, pd_ua = 0.37 uA at tt, CI run of revision 552277a).
   * - R3-1
     - high
     - A latched hit waits for the mux, the hold's turn-on and the track comparator, which leaves about 5 ns of the 60 ns at slow.
     - The hits stay live, and held[2:0] names the held channel.
     - decision testbench (twta_ns at the hit pins with clear released before the 20 mV margin is reached).
     - Met: at most 57.2 ns on the extracted core (CI run of revision dc02242).
   * - R3-2
     - high
     - With 2400 e- and then 3000 e- 800 ns later on another channel, no latch rule on the hit pins passes both orders.
     - As R3-1.
     - decision testbench, the pair at 600 and 800 ns.
     - Met within 60 ns and named.
   * - R3-3
     - high
     - A later pulse that passes the hold near its own peak charges it with a current that falls to zero, which a current threshold misses.
     - track is taken from the hold amplifier's output voltage, which swings to vdd while holding.
     - decision testbench (2400 e- then 2450 e- and 2600 e-).
     - Met at every corner.
   * - R3-4
     - medium
     - With clear low across en falling and rising, a stale code is shown after wake-up.
     - held is 4 while unmask is low, and the hold is cleared while unmask is low.
     - system testbench (en falling with clear low and rising again).
     - Met at every corner: after the re-wake held is 4 and the dummy wins.
   * - F8
     - high
     - A step of +20 mV on vdd at rest moved the dummy 119 mV (tt) and 190 mV (slow) and every channel output to its rail, and the dummy lost the win.
     - The pin vdd_in supplies the CSAs and the replica and follower of the Mf and Mz gate line. VBL, VREF_S and the hold's reference come from dividers of like kit resistors on vdd_in. The shapers and the VREF_S buffer also run on vdd_in, because the wells and drain junctions of their lvt pairs coupled vdd onto Y (design notes, Supply rejection).
     - supply testbench at every corner: supply_step_lead, supply_step_settle, supply_ripple_out and supply_ripple_lead, rows of the project's own configuration.
     - Met at every corner in the CI run of revision 9969710: the dummy's lead stays at 0.9 or more of its value at rest through the step, and every output is within 1.23 mV of rest 5 us after each edge.
   * - F9
     - high
     - The decision took 58.3 ns at slow on the extracted core in the macro, and a hit dropped out for about 2 ns when a channel overtook a decaying winner.
     - Two faster cores were drawn and not kept. One with more rest current and shorter mirrors doubled the cell offset. One with each losing WTA node clamped a threshold above a replica of the winner's level took 50.2 ns at slow with the dispersion kept and no dropout, but at fast it held a 750 e- event after an overload 6.67 mV above its peak and lost recovery_named (design notes, Winner-take-all core).
     - decision and wta_core at every corner, threshold with 30 samples, recovery at fast, and the overtake cases of the decision testbench at 1 ns and 0.5 ns steps.
     - Open: the kept core takes 56.5 ns at slow in the macro (CI run of revision c9ddf10), inside the 60 ns limit but not the 45 ns aimed at. Its overtake cases at 1 ns and 0.5 ns steps agree within 0.5 ns at slow and show no dropout there (design notes, Overtake cases of the kept core at two steps). tt and fast were not run at two steps.
   * - F10
     - high
     - 4 us after a 50000 e- overload its channel sat 12 mV (tt) and 20 mV (fast) low, where a 750 e- event leads the dummy by 19 to 21 mV.
     - Three knee detectors with a built-in threshold were tried (design notes, Knee detector with a built-in threshold). The second met both rows and held the dummy in mismatch on the former amplifier, but with the grown OTA it missed the overload row at slow and took the restore margin to 41.6 degrees, so the kept element stays.
     - recovery testbench at every corner, idle with 20 samples at tt and at the crossing corners.
     - Open: 5.8 to 7.1 mV after 5000 e- and 5.7 to 9.8 mV after 50000 e- (CI run of revision 9969710). Both rows are on the pending list with eleven recorded attempts.
   * - F11
     - medium
     - The dummy sits only 1.5 to 2.3 noise sigmas above a quiet baseline, and ENC is 231 e- at tt.
     - Lower the CSA's noise. This is later work on the channel and is not part of this revision.
     - noise and model at every corner.
     - Open: ENC at typical is 233 e- against the 200 e- stretch row (noise testbench on revision e3629d4).
   * - F12
     - low
     - doc/crossings.rst was from revision bc9b64d, before the dividers.
     - make crossings run whole again, with vdd_in at the other end of its range from vdd as two further corners and the bias testbench among the crossings.
     - make crossings.
     - Run on revision c9ddf10, with the supply testbench added to the crossings (doc/crossings.rst). Six rows missed: at ff_rc_high a channel won at rest in 14 of 20 samples and the multiplexer output stepped 59.8 mV, because the 600 pA baselines settle from above and pass below the dummy only about 6 us after enable; one mismatch sample lost the dummy at ss_rc_low and ss_in_high and three at ss_hot; and the level shifter's margin is 44.7 degrees at ss_rc_low (design notes, Crossing corners of revision bf7c1fc). Open.
   * - F13
     - low
     - The bias testbench was run by no row, so CI never ran it.
     - A row of the project's own configuration, bias_settle: every bias output within 1 mV of its value 2 us later, at most 0.5 us after enable.
     - bias testbench at every corner.
     - Met: 0.336, 0.403 and 0.334 us at tt, slow and fast, and at most 0.463 us at the crossing corners (bias testbench on revision 71106b9). A second follower drives the replica copies' gates after a wake-up phase of about 180 ns inside the bias block (design notes, Bias settling to 1 mV).
   * - F14
     - low
     - make system printed its awk recipe and nothing for about seven minutes.
     - The recipe is quiet, and a first line names the testbench and its time (about 12 minutes on one core).
     - make system in a clean clone.
     - Fixed.
   * - D-1
     - high
     - With VBL at half of vdd, a 20 mV supply step moved each amplifier's filtered VBL, so out_k and the dummy moved 150 to 230 mV for tens of microseconds.
     - As F8. VBL is half of vdd_in.
     - As F8.
     - Met at every corner in the CI run of revision 9969710: the dummy's lead stays at 0.9 or more of its value at rest through the step, and every output is within 1.23 mV of rest 5 us after each edge.
   * - D-2
     - high
     - Supply ripple reached out_k 2.5 to 6 times amplified from 10 to 100 kHz, and the hold's reference moved 0.48 times.
     - As F8.
     - The ripple rows of the supply testbench.
     - Met at every corner (CI run of revision 9969710): out_k ripples at most 0.243 times and the dummy's lead 0.072 times the ripple on vdd.
   * - D-3
     - low
     - The no-event level of peak_out followed vdd at 0.5 V/V.
     - As F8. The hold's reference is 0.48 of vdd_in, and the datasheet tells you to read the no-event level each frame.
     - Datasheet.
     - Fixed: the level follows vdd_in, not vdd.
   * - R4-1
     - high
     - With the level shifter's amplifier crossing over near 2 MHz against the channel amplifier's 10 MHz, ripple at 1 MHz moved the dummy's lead 3.6 mV against 1 mV, and a falling 20 mV step took up to 13 mV of a 28 mV lead.
     - The dummy is a second instance of boadex_amp, whose reference is VBL raised by 1/33 of vdd_in - VBL through a string of like kit resistors (boadex_level_shift). The amplifier's pair and loads grew so that the copy keeps the dispersion row.
     - supply testbench at every corner, threshold (offset_amp_mv, offset_source_mv) and stability (level_shift_pm_deg).
     - Met in the supply testbench (CI run of revision 9969710, and make crossings on revision c9ddf10). The dummy amplifier's own offset is 3.3 to 3.8 mV sigma against the 1.5 mV planned (threshold testbench, revision 25638b6).
   * - F15
     - medium
     - The model testbench's pulses carried 39/40 of their charge. With 3000 e- the top held 3.6% above the model.
     - Exact charges.
     - model at tt.
     - Met: 0.04% (revision 709b3db).
   * - F16
     - high
     - Wake-ups after a supply ramp, a 2 ms power-down or at 100 pA left out_k 89 mV off at en+10 us.
     - vrf bypass until the amplifier release; CSA bias boost; cascode gate from vcp.
     - wake, powerup, powerdown.
     - Met: 4.9 mV.
   * - F17
     - medium
     - Single events of 1500 to 2000 e- took up to 62 ns to decide at slow.
     - WTA bias 6 uA instead of 5 uA.
     - decision_single at every corner, 0 and 70 C.
     - Met: 55.6 ns at slow.
   * - R5-1
     - high
     - Ripple or steps on vdd_in reach the four channels but not the dummy: 18.7 e- per microvolt into each input with the detectors returned to ground, so a step of 19 to 28 uV puts every channel level with the dummy. With the detectors' return decoupled to vdd_in, VREF_S at 0.22 of vdd_in would move Y, and so out_k, 0.22 Cin/Cfb times.
     - No change to the circuit. The input charge per microvolt is physics of the input and cannot be rejected, so vdd_in is the quiet rail that you decouple to the detectors' return. VREF_S reaches each shaper and amplifier through a local RC filter of about 57 ms, which the amplifier's DC element follows, so the VREF_S path is slow. The datasheet states the vdd_in density that adds 10% to the ENC and the input charge per microvolt.
     - supply testbench (vdd_in_e_per_uv, vdd_in_enc_per_nv) at every corner. A vdd_in step with the detectors returned to vdd_in was not run.
     - Open as a limit of the input stage, stated in the datasheet.
   * - R5-2
     - high
     - PMOS biases that come from vdd into blocks on vdd_in see Vsg change by vdd_in - vdd, up to 0.2 V, and 27 to 59% of tail current per 20 mV step.
     - Built so before the finding: the shaper makes its PMOS tail bias from its own NMOS diode and a PMOS diode on vdd_in, the CSA its loads from its own diode, and the gate-line follower and the VREF_S buffer take their tails from vdd_in diodes fed by iref copies.
     - make crossings at ss, 0 C, vdd 1.7 V, vdd_in 1.9 V and at ff, 70 C, vdd 1.9 V, vdd_in 1.7 V.
     - Partly met: every row of the crossings holds at both corners except idle_mismatch at ss_in_high, where mismatch sample 3 loses the dummy at rest (make crossings on revision c9ddf10, see F12).
   * - R5-3
     - medium
     - No corner separates vdd and vdd_in. At ss, 0 C, vdd 1.7 V and vdd_in 1.9 V, VBL is 0.95 V and out_k reaches 1.32 V, and the mux must pass 0.85 to 1.32 V.
     - Two crossing corners (ss_in_high and ff_in_low) in crossings/boadex_crossings.toml.
     - make crossings. The switch testbench still sweeps 0.9 to 1.3 V.
     - Every supply, switch and stability row holds at both corners (make crossings on revision c9ddf10). idle_mismatch misses in sample 3 at ss_in_high (see F12).
   * - R5-4
     - medium
     - The dummy's lead against the gain spread: a 750 e- event at the lowest gain leads a dummy at vdd_in 1.9 V by only 12 mV, and the static sigma of that margin is about 4.3 mV with the dummy amplifier's offset in it.
     - No change. The threshold testbench now holds the dummy amplifier (offset_amp_mv) and the 750 e- events of the recovery and system testbenches are named at every corner.
     - threshold, recovery and system at every corner, idle at the crossing corners.
     - Open as a margin: dispersion 4.33 to 4.69 mV sigma (revision 25638b6), of which 3.3 to 3.8 mV is the dummy amplifier. At the crossing corners the dummy lost at rest in 14 of 20 samples at ff_rc_high and in 1 to 3 of 20 at three ss corners (see F12).
   * - R5-5
     - medium
     - The gate-line replica charges its node with nanoamps and may not settle within 0.5 us of enable.
     - As F13.
     - bias testbench (bias_settle_us) at every corner, wake_settle in the system testbench.
     - Met: 0.334 to 0.403 us (see F13).
   * - R5-6
     - medium
     - The larger OTA pair loads n and costs closed-loop bandwidth, and with it the peaking time.
     - The pair is 20/4, the loads 4/1 and the Miller capacitor 4 um square. A 5 um capacitor pushed the peaking time at slow and 70 C to 333 ns.
     - peaking at every corner and at 0 and 70 C, stability.
     - Met: 302 to 321 ns at slow and a restore margin of 50.3 degrees at fast (peaking and stability testbenches on revision e3629d4).
   * - R5-7
     - low
     - The level-shift ratio 299/9.5 is no whole number of like units, so it follows the strips' end resistance.
     - RTOP is 32 units equal to ROFF, so the offset is 1/33 of vdd_in - VBL.
     - threshold (offset_source_mv).
     - Fixed: 0.18 to 0.20 mV sigma (revision 25638b6).
   * - R5-8
     - low
     - In power-down in_k drifts below ground while the input device's source stays on vdd_in, up to about 2.3 V of gate-source voltage, and the vdd_in headers are driven from vdd logic.
     - No change in this revision. The datasheet does not claim more than the kit's ratings.
     - bias testbench (pd_ua) at the crossing corners with vdd_in apart from vdd.
     - The bias testbench's rows hold at both corners (make crossings on revision c9ddf10). The gate-source voltage in power-down was not measured. The power-down current at tt with vdd_in counted is 0.37 uA (system testbench).
   * - R5-9
     - low
     - The plan's current sum and the gain from Y to out_k are stale, and the VREF_S buffer's margin is given with the X switches in one state only.
     - No change.
     - stability (vref_s_buffer_pm_deg, restores closed).
     - Open: the margin with the X switches open is not run.
