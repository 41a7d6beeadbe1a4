Design notes
============

Each design failure met so far, with its cause and fix. Figures name the testbench and corner that showed them.

Channel
-------

Gain four times too low
   The first channel gave a quarter of the planned gain, because X is not a virtual ground and Cz (0.37 pF) adds to the capacitance of X. The separate X capacitor was removed and the OTA transconductances and the amplifier gain were set again.

No model for a 40 um pfet_01v8_lvt
   The kit's pfet_01v8_lvt has no model beyond L = 20 um. The amplifier's DC feedback device is L = 20 um, with a wider replica setting its gate.

Restores unstable with a low-resistance switch
   The switch resistance with the input capacitance formed a lag-lead in the feedback path, and the closed restore lost its margin. A series poly resistor of 0.8 MOhm (CSA) and 2 MOhm (amplifier) gives at least 52 degrees with the restore closed.

ENC of 1176 e-
   The first noise run gave 1176 e-, because the noise of the ib reference was multiplied 28 times in the fold sink, and M2 at L = 0.5 um had a high 1/f corner. The sink gate now has an RC filter, bypassed during the restore, and M2 is an L = 4 um lvt device.

OTA mirror and tail noise
   The shaper's undegenerated mirror had five times the OTA's gm, and split tails put their noise at the output. The mirrors are degenerated, and each OTA has one tail at the midpoint of its degeneration resistor.

Noise from VREF_S and VBL
   Both references reach out_k amplified about 35 times. Each shaper and amplifier filters its reference locally with an RC that is bypassed while its restore is closed.

Peaking time over temperature
   tpeak moved from 227 to 311 ns between 0 and 70 C, because the OTA degeneration was too small against 1/gm. The pairs are now wide and in weak inversion, with a degeneration resistor 1.5 to 3 times 1/gm.

Negative saturation margins at fast
   The shaper pair's mirror side and the fold sink left saturation at fast. The mirrors are lvt nfets and the cascode bias diode is L = 4 um. At L = 8 um the cascode starved while the CSA restore holds the output at in_k.

CSA hung after restore release
   With a diode-only restore, in_k could be left above its balance point, Mf then conducted backwards and only the dark current moved the input. The restore has a resistor in parallel with the diode.

Gain lower in the macro
   In the analog top the channel gave about 54 mV per 1000 e- at out_k at tt (linearity testbench, full scale at peak_out over the follower gain of 0.87), against 65 mV in the peaking testbench, whose out_k carries only a 0.3 pF wire estimate. The WTA cell draws its input current from out_k, and the amplifier's loop gain at the pulse frequencies is too low to hold its output against it. In the system testbench a 750 e- event 3 us after a 2400 e- event on the same channel then led the dummy by only 4 mV at its peak and lost to it. The amplifier and the level shifter now have 42 Cin units instead of 34, which gives about 59 mV per 1000 e- in the macro and 77 mV in the peaking testbench. The peaking testbench does not yet load out_k with the WTA core.

Gain under the macro's load
   With out_k loaded by a WTA input, a mux switch and the hold (peaking testbench), the amplifier with a 20 uA output stage gave 58 to 69 mV per 1000 e- over the corners, against 77 mV with a 0.3 pF load. The 9 kOhm V-to-I resistor left the second stage a gain of about 4, so the loop gain at the pulse frequencies was only a few. The output stage now runs at 60 uA (M7 W = 24 um, M8 at 12 x ib, RZ L = 2 um for the higher gm7), and the amplifier and level shifter have 40 Cin units. The peaking testbench gives 64 to 75 mV per 1000 e- with 42 units, which is why two units were removed.

Baseline drift after wake-up at slow
   At slow the baseline was 37.5 mV off its final value 10 us after enable. Printing X and I(Mz)/(N I(Mf)) after the CSA release showed that Mf carried only femtoamps for more than 10 us: the CSA output must climb about 0.3 V at Idark/Cf (about 20 mV/us at 600 pA) before Mf conducts. During that climb the CSA output sat below the fold node (0.53 V against an output near 0.58 V), so the fold cascode M3 was in triode and the CSA gain low. The input then drifted, part of the dark current charged the 3 pF detector instead of Cf, and Cz passed less than N Idark into X, which drifted 2.2 mV and moved out_k by about 30 mV. The fold cascode bias diode M12 is now W = 0.8 um, which puts the fold node near 0.35 V, and X drifts 0.24 mV. Mf, Mz and the replica are now L = 8 um, which brings I(Mz)/(N I(Mf)) from 1.05 to 1.01 at slow. The system testbench at slow gives 3.3 mV.

Nonlinearity at slow
   The held-peak nonlinearity at slow fell from 2.7% to 0.73% of full scale with the longer Mf and Mz, because the ratio error had made X receive a share of Mf's nonlinear discharge.

ENC with the real load
   With out_k under its real load, the noise testbench gave 304 e- at fast and 70 C. The CSA's bias filter resistors (RPB, RIB, RVC) contributed 105, 86 and 53 e-, because their corners (0.2 to 0.5 MHz) sat close to the pulse band. Above its corner a filter resistor's noise at the gate falls as 1/(sqrt(R) C). CIB is now 60 x 60 um, and RPB and RVC are 4000 um long (3.6 MOhm).

CSA hung at wake-up with larger filter capacitors
   The first try gave CPB and CVC 40 x 40 um. In the whole macro at slow, the CSA output then stayed 0.9 V below its input after the restore opened, and every event was lost. The load and cascode gates charge through their bypass switches during the restore, and with four times the capacitance they were not settled when it opened. Wider bypass switches (4 um) did not help. CPB and CVC are back at 20 x 20 um, and the noise is taken down by the longer resistors instead.

Baseline after a full-scale pulse
   At slow, a 5000 e- pulse on a 100 pA channel leaves out_k 6.2 mV low 3 us later (peaking testbench with the event moved to 30 us), against 2 mV planned. X and Y are back within 0.05 mV after 2 us, so the undershoot is the charge that the amplifier's DC element MR removes from Cfb while the pulse holds its drain 0.15 to 0.3 V from its source. Three weaker DC elements were tried first, each at slow with the same two runs (the baseline 3 us after the pulse and the baseline 10 us after enable against the reference copy of the system testbench). A weaker DC element passes more of the slow drift of X after the CSA release, so every weaker choice broke the wake-up limit.

   In the linear picture MR has a conductance g = I0/Vt at rest and saturates at I0 in the direction of the pulse. A pulse that holds out above n for a time T removes I0 T from Cfb, and the baseline returns with tau = Cfb Vt/I0, so the shift t after the pulse is Vt (T/tau) exp(-t/tau). Over every tau this is at most Vt T/(e t), 3.2 mV for T = 1 us and t = 3 us, so no setting of MG meets 2 mV even before the wake-up is counted. The shift scales with the knee voltage I0/g, so an element with the same conductance at rest and a knee well below Vt meets both limits.

   A knee circuit was therefore tried in the amplifier and the level shifter, to set the gate of MR. Followers MFA and MFB copy n and out to nf and of, and a standard-Vt pfet pair (MKA, MKB) on a tail of 9 replica units (MGT, MTD, MTT) compares them. MKA feeds g against a sink of 6 units (MG). At rest the pair splits its tail evenly, MRR carries the 1.5 units that are left, and MR has about 1.5 times the former conductance. Once out is about 25 mV above n, MKA delivers more than MG sinks, MRR is cut off and g is pulled up to out, so MR carries almost nothing for the rest of the pulse. The current that MR can draw after the knee is the only thing that changed, because MR's current at zero Vsd does not depend on its gate and the loop through the knee circuit has no gain at rest. Note that the offset of the pair moves the conductance at rest, not the baseline.

   The knee circuit was reached in the steps below. Rows marked (copy) come from a one-channel copy of the peaking testbench, run outside the project at slow, with the restores released as the sequencer does, a 5000 e- event at 24 us on a 600 pA channel and a reference channel of its own that carries a 50000 e- event. That copy gives -6.6 and -8.5 mV for the kept element. The other new rows are the worst channel of the recovery testbench and the system testbench at slow.

   ===============================================  ==================  ===================  ===================
   DC element                                       after 5000 e- (mV)  after 50000 e- (mV)  after enable (mV)
   ===============================================  ==================  ===================  ===================
   MG L = 2.5 um (kept)                             -6.2                not run              8.6
   MG L = 5 um                                      -4.1                not run              11.1
   MG L = 10 um                                     -2.4                not run              12.1
   MG L = 10 um, MRN W = 1 um                       not run             not run              16.5
   Knee pair on n and out, 4/1 (copy)               -0.7                -0.3                 not run
   Knee pair on n and out, 0.42/0.15 (copy)         -1.2                -1.0                 not run
   Knee pair behind followers, lvt                  -1.1                +2.3                 8.6
   Standard-Vt pair and MRP, 1 unit at rest         -0.6                +3.3                 9.2
   Standard-Vt pair and MRP, 1.5 units              -1.1                +1.5                 6.8
   ===============================================  ==================  ===================  ===================

   The pair on n and out directly (4/1) loaded n through its gate capacitance, because its source follows out, and the gain fell from 54 to 41 mV per 1000 e- at full scale. A minimum-size pair on n kept the gain within 2%, but with the pull-up of g its offset (about 28 mV sigma) turned MR off at one sigma, so the followers were added. Behind the followers, an lvt pair let out pull its own gate down at the rail: at fast the overload still left 7.6 mV, because MKB conducted again once the tail node rose with g and left g 0.2 V below out, and the lvt restore switch MRP leaked into n through RRST with out at the rail. Both devices are now standard-Vt. The last step raised the conductance at rest by half for the wake-up margin.

   The last knee circuit gave these figures (recovery, system and peaking testbenches):

   =====================================================  ============  ============  ============
   Figure                                                 tt            slow          fast
   =====================================================  ============  ============  ============
   Shift 3 us after 5000 e- (mV), worst channel           -1.1          -1.1          -1.4
   Shift 5 us after 50000 e- (mV), worst channel          -1.4          +1.5          -1.8
   750 e- event after 5000 e- on a 600 pA channel (mV)    46.6          45.3          41.6
   Baseline 10 us after enable (mV)                       2.0           6.8           1.7
   Peaking time at 0 and 70 C (ns)                        257, 267      306, 317      217, 231
   Gain under load at 0 and 70 C (mV per 1000 e-)         65.3, 63.4    61.3, 59.5    70.6, 62.9
   =====================================================  ============  ============  ============

   The knee circuit had a price. MR drew no current near the top of a pulse, so the pulse peaked 4 to 15 ns later than with the kept element (peaking testbench). At fast the higher conductance at rest took more of a small pulse, which stays near the knee, and a 750 e- event gave 41.6 mV against 46.0 mV (recovery testbench). The held-peak nonlinearity at fast rose from 0.36% to 0.87% of full scale (linearity testbench). The phase margin of the amplifier at fast fell from 87 to 76 degrees (stability testbench), because the followers load n and out. At fast the baselines came within 10 mV of their final value 4.5 us after enable instead of 3.85 us. An error above the knee is removed slowly, which is the likely cause.

   The knee circuit also moved the baselines with mismatch. In the idle testbench the smallest lead of the dummy over the highest channel baseline in 20 mismatch samples at tt fell from 14.6 mV to 6.3 mV (CI runs before and after the change). At the crossing corners (make crossings) the dummy lost at rest in 2 of 20 samples at ss and 70 C, 1 at ff and 0 C, 4 at ss with resistors and capacitors low, and 12 at ff and 70 C with resistors and capacitors high, where the worst sample gave -64.8 mV. Without the knee circuit the same idle testbench at ff and 70 C with resistors and capacitors high gives a 29.2 mV lead (nominal sample). With MR nearly off at rest, the leakage into n at 70 C has only the knee pair's offset-dependent conductance to return through, which is the likely cause. A dummy that loses at rest raises false hits, which costs more than a slow baseline after a large pulse, so the knee circuit was taken out again. The recovery rows stay open with the kept element, and the next step is a knee circuit whose conductance at rest does not depend on the pair's offset.

Knee detector with a built-in threshold
   Three more attempts followed, each with MR, MRR and MG of the kept element, so that MR alone sets the conductance at rest. Followers copy n and out, and a standard-Vt pair whose out side is twice as wide as its n side compares them. At rest the pair leaves its output low by a built-in threshold, and once out is about 50 mV above n (mean of 20 samples 48 to 59 mV, sigma 4.7 to 5.0 mV over the corners, from a DC sweep of the detector alone outside the project) it pulls the gate of MR to out, so MR carries nothing for the rest of the pulse. A 0.3 pF capacitor keeps MR off through the pulse's tail, and the restore pfet MRP is standard-Vt, because the lvt device leaked from out into n with out at the rail during an overload.

   The first cut met both recovery rows on the former amplifier (pair 10/1), but at ff, 1.9 V and 70 C with resistors and capacitors high the dummy lost at rest in 7 of 20 mismatch samples. In the worst sample one channel's output rose 48 mV above n while its restore was still closed, the detector fired and held MR off after the restore opened. The second cut holds the detector off until 3.7 to 4.3 us after the restore opens, through a timer of its own (0.5 pF charged from the detector's mirror and reset while the restore is closed). On the former amplifier it gave -1.03, -1.36 and -1.69 mV 3 us after 5000 e- and -1.71, +2.10 and -2.38 mV 5 us after 50000 e- at tt, slow and fast (recovery testbench on revision 515bc21), and the dummy held the win in every one of 20 samples at the two crossing corners where the first cut lost.

   The third attempt put the second cut into the amplifier with the grown pair and loads (see Offset of the dummy's amplifier). The recovery testbench gave 0.95 to 1.46 mV after 5000 e- but 6.57 mV after 50000 e- at slow, and the margin with the restore closed fell to 41.6 degrees at fast and that of the dummy to 42.3 degrees (stability testbench), because the followers load n and out and the standard-Vt MRP adds resistance to the restore path. A 5 um Miller capacitor would restore the margin but took the peaking time at slow and 70 C to 333 ns. The knee detector is therefore not in this revision, the kept element stays, and recovery_fullscale and recovery_overload stay on the pending list. The next step is the detector's followers on the grown amplifier with less load on n, and the margin checked with the restore closed before the recovery rows.

Winner-take-all
---------------

Operating point lost in transient
   The first core left its operating point within 0.3 us, and all cells lost with the hits toggling, because long WTA devices loaded the common node. The cells were resized (WTA device 64/2, V-to-I resistor about 9 kOhm, larger mirrors).

Core oscillated at fast
   At ff, 1.9 V and 70 C the core rang at rest: the loser node v0 swung 258 mV and the common node vc 60 mV, the mux output followed by 33 mV, the decision took 169 ns and the system testbench ran past its time limit. The winner's loop (v_k through MW_k to vc and back through the MA gates) had too little damping there. A 2 pF MIM capacitor from vc to vdd (CC) damps it, and the decision at fast takes 33 ns. A 200 fF capacitor on each v_k also stopped the ringing but slowed the decision to 75 to 96 ns, because the winner's v_k swings about 0.65 V on about 2 uA.

Dummy 160 mV above VBL
   The first level shifter set its level by junction leakage against a pseudo-resistor with its restore open. It is now a replica of the channel amplifier with a real DC feedback path.

Level shifter offset
   An exact copy of the amplifier gave 4.98 mV sigma of dummy offset. The pair (20/2) and loads (8/2) are larger than the amplifier's, with a four-unit Miller capacitor for the slower mirror pole. Loads of 4/4 oscillated at slow. The spread is 2.2 to 2.8 mV, over the 1.5 mV planned.

Mismatch depends on the netlist order
   The same core gave 2.5 mV of offset sigma in a small testbench and 4.3 to 4.6 mV once other cells were placed before it, because each sample draws its mismatch in netlist order. Only figures from the full threshold testbench are quoted.

Slow threshold sweep
   A DC sweep through the bias block falls back to a transient operating point at every step, about 0.4 s a point. The threshold testbench ramps channel 0 in a transient instead, at 2 to 3 s a sample.

Wake-up
-------

Channels ran to the rail after power-down
   In the whole macro, out_k and the dummy ran to the supply after the amplifier restore opened. VBL was loaded through the filter bypasses by about 25 pF and was still 70 mV low at the release, and the amplifier's weak-inversion DC feedback could not slew its input node after the filtered VBL. The bias now buffers VBL and VREF_S with current-mirror amplifiers whose output current grows with the error, and the amplifier's bypass pfet is four times wider.

Channel lost after a 0.5 us CSA release
   With the CSA restore opened 0.5 us after enable, as first planned, the bias chain and the input were not settled, and after the release the CSA output fell below in_k and stayed there, moved only by the dark current. The sequencer now opens the CSA restore and the X switch at 2.0 us, the amplifier restore at 3.0 us and unmasks the hits at 3.5 us. The 3 us wake-up stretch goal is then missed.

VREF_S offset of 22 mV
   The first VREF_S buffer's output mirrors (L = 0.5 um) ran at a different Vds from their diodes. L = 1 um pfet and L = 2 um nfet mirrors left 8 mV, and the reference resistor was trimmed.

VREF_S disturbed by the CSA at wake-up
   The CSA wakes late and its output overshoots to 1.5 V, so Mz drives tens of uA into X and through the shaper's clamp into VREF_S, which rises 35 to 50 mV. It recovers before the CSA restore opens at 2 us.

Baseline off after a power-down or a supply ramp
   The wake, powerup and powerdown testbenches wake the analog top with the sequencer's edges: from the powered-down operating point with 100 pA on every input and the CSA release 2.00, 2.02 or 2.03 us after en, after a ramp of the supplies from 0 V with en raised 2, 60 or 150 us later, and after a power-down of 2 ms from the awake state. On the circuit of revision 713f1dd the wake testbench at slow gave 31.2 mV at en+10 us with the release at 2.00 us, and the dummy lost the win (``signoff sim signoff/boadex.toml wake --corner slow``, first case). There were two causes.

   VREF_S was still about 5 mV high from the CSA's wake-up when the CSA restore opened (see VREF_S disturbed by the CSA at wake-up), and the shaper's filtered reference vrf kept that value and relaxed behind its 12 us filter. X and Y followed it, and the amplifier carried the drift of Y to out_k about 40 times over. The filter bypass MSVR now closes on rst_amp through a new shaper port, rst_ref, so vrf follows VREF_S until the amplifier restore opens. With this alone the same runs gave 9.8, 6.6 and 5.5 mV.

   The CSA was also not settled when its restore opened. Its bias wakes in series: the 7 pF filter on the fold sink's gate charged at the 10 uA of ib, then the load gate pbf fell at 5 uA, and only then did the cascode gate vcnf rise, because M11 was fed from pbf. Until then the load M4 pulled the output to the rail with the cascode M3 off, the diode MRD pumped in_k above its balance, and in_k could return only through the 0.8 MOhm restore resistor. After a supply ramp in_k starts below 0 V and vcnf at 0 V, and at the release the CSA output was still 0.2 V below in_k. It then climbed on the dark current alone, and out_k was 88.6 mV off at en+10 us (powerup testbench at slow with the vrf change and the boost below). The bias block now adds 40 uA to each CSA bias line during its wake-up phase of about 180 ns (MPBC_k and MSBC_k, switched by p1b), so the sink filter is charged 0.2 us after en. M11 now copies the vcp diode M10 (W = 0.63 um against 0.42 um, which keeps vcnf at 1.05 V at slow), so the cascode gate rises with the sink's gate, before the load. The CSA now settles about 1.5 us after en from each of these states.

   On revision d49295a the three testbenches meet every wake-up row at tt, slow and fast, and the wake testbench also at 0, 25 and 70 C at each corner: at most 4.1 mV at slow (70 C), 4.9 mV after a supply ramp and 4.8 mV after 2 ms with 600 pA (``signoff sim signoff/boadex.toml wake,powerup,powerdown``, run outside CI). Held until the amplifier restore opens, vrf is settled when a pulse arrives, and the gain in the peaking testbench at tt and 0 C rose from 70.8 to 71.4 mV per 1000 e- with the vrf change (copies of that testbench run outside CI). The bias testbench now gives 0.476 us at slow against 0.40 us, for vgmf, which the CSAs' faster wake-up disturbs through their Mf and Mz gates.

   With en held high while the supplies ramp, the sequencer can finish before the supplies are up. This case is not run, and the datasheet asks for en low through the ramp.

   In the clean-clone CI run of revision 38d8d65 every wake-up row holds: at most 4.10 mV in the wake testbench (slow, 70 C), 4.93 mV after a supply ramp and 4.77 mV after 2 ms of power-down (slow), and 2.7 mV in the system testbench at slow. The wake-up stretch goal moved from 3.67 to 4.81 us at slow and from 3.91 to 4.12 us at fast: the system testbench's 100 pA channels are now last within 10 mV of their final value 4.81 us after en at slow, after the amplifier release, where before they settled before ready. The same figure, 4.81 us, comes from the system testbench at slow on revision f1b46ba, before the core's bias change (``signoff sim``, run outside CI), so it belongs to this change. The row is a stretch goal and was missed before.

Peak-detect-and-hold
--------------------

Hold crept above the input
   The hold bench showed a pedestal of +16 mV. The low-threshold charging mirror kept conducting below threshold because its gate node never rose firmly to vdd. The charging devices are now standard-threshold (MA, MC1, MC2). A low-threshold retry drooped 39 mV at ff and 70 C.

Offset moved over the corners
   The tracking offset ran from -11 to +4 mV over the corners, because the cancelling current came from a separate PMOS reference whose mirrors saw a different Vds than the tail. It is now taken from the input pair's own branch (MBD to MOFF), with MOFF 4% wider. The offset is now 0.2 to 4.2 mV.

Error at the top of the range at slow
   At 1.35 V input the standard-threshold charging devices at L = 0.5 um needed about 1 V of Vsg and pushed M1 into triode, for -10 mV of error. They are now W = 4 um, L = 0.35 um, and the error is -4.5 mV.

Slow clear with an offset
   Clear took 271 ns and the reference buffer sat 7.8 mV off at fast, with minimum switches, a 10 uA tail and a short-channel pair. The switches are now 2 um wide, the tail 15 uA, the pair L = 2 um and the mirror L = 4 um.

Bias
----

Leakage in power-down
   The bias drew 0.168 uA powered down at fast, through low-threshold PMOS mirrors at Vgs = 0. A standard-threshold header switch (MHDR) now cuts them, and the block draws 0.015 uA.

Slow gate line at slow
   vgmf took 0.93 us to settle at slow, because at enable the follower's source coupled the replica gate upward and the 20 nA sink slewed it back. The replica clamp is now released about 60 ns after enable, so that the gate approaches from below, and vgmf settles in 0.40 us.

Replica current against settling
   At 0.8 nA a replica copy, vgmf took 1.8 us to settle at slow, because the settling time follows the current per copy over the gate capacitance. The replica runs at 1.7 nA a copy, above the 0.6 to 1 nA first planned.

Larger replica no faster
   With 36 copies at 60 nA instead of 12 at 20 nA, the same current per copy, vgmf settled in 0.84 us at tt and 1.48 us at slow against 0.86 and 1.27 us (bias testbench on a trial netlist after revision ffb1e84). The copies make about two thirds of the replica gate's capacitance, so the node's time constant, the gate capacitance of a copy times n·UT over its current (about 0.18 us), hardly changes with their number. The three times larger current also drops 26 mV more across the enable switch MSMF at slow and moved vgmf_op_v from 0.192 to 0.166 V. The replica keeps 12 copies.

Driven replica gates overshooting at enable
   A second follower was made to drive the copies' gates from their drains, so that the 20 nA charges only the drain node (tens of fF). At tt the drain node rose to 1.44 V within 80 ns of the clamp release, because the copies carry microamps while their gates are low and the follower slews their gates at about 10 V/us. Once the gates caught up, only the 20 nA sink could pull the drain back, and vgmf swung by 30 mV with a period of about 1.5 us for 7 us. With less than about 10 fF on the drain node the loop also oscillated at fast. The copies' drain charge follows their gate (about 1 fF a copy at fast), which works against the drain capacitance, so the loop is stable only with more capacitance on the drain than that coupling.

Follower offset pumping the replica
   With the copies diode-connected through a switch for about the first 100 ns and the second follower on, the follower's own offset (up to 38 mV at slow) drove current through the switch and lifted the node above its final value. vgmf then settled in 0.62 us at slow and 0.53 us at fast. The follower's output is now kept off the copies' gates during that phase.

Sequencer and benches
---------------------

Wrong counts in the gate netlist
   The synthesised sequencer counted wrongly in ngspice at the default tolerance. With the whole macro, the CSA restore opened 0.4 us late at slow, and in one run at tt ready never rose and every hit stayed masked. At reltol = 1e-4 the release times are right at every corner. The system testbench runs at that tolerance until the clock source stops at 9 us and relaxes it afterwards, and it prints the release times of rst_csa, rst_amp and unmask, so that a wrong count shows.

System testbench over its time share
   The system testbench took more than 8 minutes at tt, with about 270 time points a microsecond even in quiet stretches. Each edge of the clock source is a breakpoint after which ngspice restarts with small steps, and the source kept running after the clock was gated in the macro. The clock source now stops after a pulse count (60 periods, 6 us), more than a microsecond after ready.

Noise parts of a changed block
   The noise testbench adds up each block's part from a list of the block's device names. While the knee circuit was in the amplifier, its new devices were missing from the list and the restore switch MRP was listed under its former lvt model, so ngspice stopped at every corner in a CI run. The list must follow every change of a channel schematic.

Run time of the macro testbenches
   The system testbench took 17 minutes at tt on the default sparse solver. With KLU it takes about 9 minutes, and the decision, linearity and recovery testbenches also run on KLU. The idle testbench, 8 us long, is no faster on KLU and keeps the default.

Hits sampled before the peak at slow
   The system testbench sampled the hits 280 ns after each event's onset, which is before the pulse's peak at slow (291 to 313 ns in the peaking testbench). A 750 e- event leads the dummy by 13 mV at most, at its peak, and at slow its hit was still low at 280 ns although the hold and the code named the channel. The hits are now sampled 390 ns after the onset, the longest peaking time allowed plus the decision time, which is also the instant from which a host can read them.

Held code lost after the second wake-up at slow
   With the loser clamp in the core and the bias block's wake-up phase, the system testbench at slow read held[2:0] as 0 instead of 4 at 84 us, 10 us after en rose again with clear low, and counted a miss. A copy of the testbench with the hits, raw flags and held bits measured from 77.5 us showed no hit and no raw flag other than the dummy's, and held2 falling at 78.8 us, 0.6 us after the tolerance had relaxed to 1e-3. With the tolerance tight from the second wake-up to the end, the same corner gave the right code and no miss (``signoff sim signoff/boadex.toml system --corner slow`` on revision bf7c1fc with each change, run outside CI). This is the flip of Latch pairs flipped with steady inputs, and the testbench now stays tight to the end.

Model figure split after its name
   In the clean-clone CI run of revision 099dc36 the model testbench failed at slow with ls_2 missing, although the level-shifter simulation had printed it. ngspice wrote the notes of a gmin-stepped operating point on stderr between the figure's name and its equals sign, where the earlier repair only looked after the equals sign. The model now drops every note line before it reads the figures, and a unit test holds a printout split in both places.

Sign-off run over 30 minutes
   The clean-clone CI run of revision ffb1e84 took 1980 s on 8 cores. signoff starts the testbench runs in the order of the rows, so the system testbench starts only after the peaking, noise, linearity, decision and threshold runs and the 20 idle samples, about 500 to 650 s into the run, and it ends last. Time points counted in the system testbench at tt (revision ffb1e84 with rusage and point counts added to a copy, run outside CI) show where its 16 minutes go. The two wake-ups with the clock running take about 300 and 290 s, at 60 points per clock period even while powered down and up to 180 during a release, against 25 points per 0.5 us once the clock has stopped. The eight event windows take 20 to 35 s each, and the 40 us quiet stretch 58 s. Clock edges of 5 ns instead of 1 ns gave as many points and 18% more iterations, and Gear's method 42% more points, so neither is used. The small configuration of the drawn core (46 s) now runs beside the macro's in CI.

Model pulses short of their charge
   The model testbench gave each detector pulse a peak current of its charge over 40 ns. A pulse of 1 ns rise and 40 ns decay has the area of its peak current times 39 ns, so every pulse carried 39/40 of its charge, in the channel run that gives the model its gain and in the analog-top run that it was compared with. Both were 2.5% low and agreed within 0.6%. With exactly 3000 e- on the analog top, it held 151.8 mV against the model's 146.4 mV, 3.58% at tt (revision 36d6246). With the channel run's charges exact too, the model holds 151.8 mV, 0.04% from the top (revision 709b3db). The pulses now come from one function, and a unit test integrates them.

Comparisons in control scripts
   A comparison written with > in an ngspice let command is taken as output redirection and writes a file instead of a value. The benches use gt and lt in let commands.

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
   At slow the idle testbench found the dummy 7.7 mV below the highest channel baseline at 8 us, so the winner changed and the mux output moved 8.5 mV within 250 ns. With the former level-shifter compensation the margin was -7.4 mV, so the cause was the slow settling of the channel baselines after wake-up, not the level shifter. With the CSA's fold node lowered (see Baseline drift after wake-up at slow) the dummy leads by 29 mV at slow and the mux output rings by 0.23 mV.

Channel output step when the multiplexer switches
   The pulse testbench of the datasheet plots (peaking testbench's drive and load) shows out0 dropping by 13 mV at tt, 11 mV at slow and 18 mV at fast within about 10 ns of raw0 rising, when the multiplexer hands the hold's input from the dummy level to channel 0. By then out0 is about 70 mV above the dummy, and the hold's input node (its wiring, the hold amplifier's input pair and the switches' diffusion) is still at the dummy level, so the two share charge. The channel amplifier restores out0 within about 10 ns. The winner has led by more than the step when the switch closes, and the decision and system testbenches name every winner at every corner with it. At a change between two channels near their crossing the two levels are nearly equal, so the step should be small there, although that case was not measured. The multiplexer is not changed.

Dummy losing in one sample at two crossing corners
   make crossings on revision bc9b64d found one mismatch sample of 20 (sample 11) in which a channel wins at rest, at ss, 1.7 V and 0 C with resistors and capacitors low, and at ff, 1.9 V and 70 C with resistors and capacitors high. At the first corner the dummy sat only 11.5 mV above the baselines in the nominal sample, against 23 to 30 mV at the CI corners. An operating point of that corner (idle testbench, 8 us) showed the cause. VBL was 20 uA from iref through a kit resistor, so it fell with the resistor corner to 0.727 V, and the channel amplifiers and the level shifter, both referenced to it, lost headroom at ss and 0 C. The dummy sat 24 mV above VBL and channel 0 13 mV above it. At the second corner the dummy was 8.7 mV above the highest baseline in that sample, and the cell offsets of the winner-take-all core made up the rest.

   VBL now comes from a divider of two equal kit resistors (90 kOhm each) on the switched supply, and the hold's reference from a divider at 0.48 of the supply, so both follow the supply and no resistor corner, and they draw 15 uA where the current sources drew 25 uA. At the first corner VBL is 0.835 V and the dummy 15.2 mV above the highest baseline in the nominal sample. The idle testbench with 20 mismatch samples then held the dummy in every sample at both corners, with smallest margins of 1.2 mV and 11.6 mV (signoff sim runs of the crossings configuration). The draws differ from those of the earlier run, because the mismatch of a sample follows the netlist order (see Mismatch depends on the netlist order), so the two runs are not compared sample by sample. At ss and 0 C the channel baselines are still settling 8 us after enable, which takes part of the margin there. The other crossing testbenches were not run again after this change, so doc/crossings.rst is still that of revision bc9b64d. In the CI run of revision 552277a every row held at the CI corners, and the power-down current at fast (not judged, the row holds at tt) rose from 1.40 to 1.91 uA.

Crossing corners of revision bf7c1fc
   make crossings on revision bf7c1fc (doc/crossings.rst) met every row at the seven crossing corners but four. Every supply row holds at both corners with vdd_in apart from vdd.

   At ff, 70 C and 1.9 V with resistors and capacitors high (ff_rc_high), the idle testbench gave 35.4 mV of multiplexer ringing in the nominal sample, and a channel won at rest in 12 of 20 mismatch samples. Node voltages of the nominal sample (a copy of the idle testbench run with ngspice, core nodes saved) show the cause. After the restores open, the baselines of the two 600 pA channels settle from above, and at their V-to-I inputs they stand 13 mV above the dummy at 3.4 us and cross below it only at about 6 us. Until then the two equal channels share the tail, no raw flag is set, and the multiplexer output stays at 1.009 V. It steps to the dummy's level at 6.53 us, which the ringing figure counts. The same corner with the winner-take-all core of revision ffb1e84 gave 59.8 mV, and with the bias block of that revision 35.4 mV, so neither change of this revision is the cause. At revision bc9b64d the corner gave 0.55 mV. The baseline settling after wake-up at 70 C is slower since the amplifier and the supply changes of the revisions between, and the idle testbench judges it 4 to 5 us after the amplifier restore opens.

   At ss, 70 C and 1.7 V (ss_hot) the dummy lost at rest in mismatch sample 3, which also loses at slow (see Bias settling to 1 mV). In that sample the dummy sits 17.7 mV lower than in sample 1, and the four baselines spread over 32 mV, so one channel stands 4.5 mV above it. At ss, 0 C and 1.7 V with resistors and capacitors low (ss_rc_low) the level shifter's margin is 44.7 degrees against 45.

   make crossings was run again on revision c9ddf10, whose core has no loser clamp (doc/crossings.rst). Six rows missed there. At ff_rc_high a channel won at rest in 14 of 20 samples and the multiplexer output stepped 59.8 mV, for the cause above. Mismatch sample 3 lost the dummy at ss_rc_low and ss_in_high, and samples 3 and two others at ss_hot. The level shifter's margin at ss_rc_low is 44.7 degrees. The dispersion is 3.62 to 3.90 mV, bias_settle at most 0.463 us (ss_in_high), and every supply row holds at every crossing corner.

   None of these corners is run in CI, and the rows are not changed. The next step is the baseline settling after wake-up at 70 C, together with the recovery rows (see Baseline recovery).

Supply rejection
----------------

The supply testbench (``signoff sim signoff/boadex.toml supply``) starts from the operating point at rest with the restores open and vdd_in steady. It steps vdd by 20 mV up at 2 us and down at 8 us with 100 ns edges, and takes the ripple transfers from an ac analysis of the same operating point. The figures below are at tt unless a corner is named.

Every channel on its rail after a vdd step
   With VBL and the hold's reference from dividers on vdd (revision bd54605 with the supply testbench added), the step moved every channel up 87 mV and the dummy 98 mV, still there 5 us after the edge, and the dummy's lead fell from 28.3 to 13.1 mV. Ripple reached out_k at 3.46 times and the dummy's lead at 1.26 times the ripple on vdd. Each amplifier multiplies a change of VBL by 1 + Cin/Cfb until its slow DC element catches up. VBL and the hold's reference now come from their dividers on vdd_in, behind a header of their own, and the step then left every output within 1.6 mV of rest 5 us after each edge. The channels still swung by 17 to 19 mV and the dummy by 9 to 10 mV.

Level shifter slower than the channels
   The former level shifter crossed over near 2 MHz against the channel amplifier's 13 MHz, so ripple on vdd moved the dummy 0.53 times and the channels 1.5 times, in different phase. The dummy is now an instance of boadex_amp with its input capacitors returned to vss, and boadex_level_shift only makes its reference. VBL drives a 9.5 kOhm resistor (ROFF) in series with 299 kOhm (RTOP) to a switched vdd_in, so the dummy's reference sits 0.031 of vdd_in - VBL above VBL (27.4 mV at tt). The offset is a ratio of like resistors and follows vdd_in alone, by 5.5% over its range. The dummy alone then rippled 0.19 times, like the amplifier, but the channels did not follow yet.

VREF_S and the gate line on vdd
   The ac analysis showed VREF_S moving 17 mV per volt of vdd and vgmf 5.4% at 1 MHz, with Y moving 1 to 4% from 1 kHz to 1 MHz, and every change of Y reaches out_k 40 times over. VREF_S was 5 uA from a vdd mirror into 78 kOhm. The mirror's reference sink sees the whole step on its drain, so every bias current from it moves by about 2% per volt. VREF_S now comes from a divider on the switched vdd_in (283 kOhm over 78 kOhm), and the gate-line follower runs on vdd_in with its tail from a vdd_in diode fed by an iref copy. vgmf then moved 0.06% at 1 MHz, but VREF_S still moved 11.5 mV per volt through its buffer, which rejects vdd by only 39 dB.

Shaper on vdd
   The shaper's lvt pairs have their wells on the supply, and the drain junctions of the OTA2 pair alone put about 20 fF from vdd onto Y, where C2 and the OTA2b load leave about 100 kOhm at 1 MHz. The shaper (spice/boadex_channel.spice) and the VREF_S buffer, behind its own header so that its wake-up surge leaves VBL alone, now run on vdd_in. The rows then held (revision dbeeda7): out_k rippled at most 0.136 times, the dummy's lead 0.068 times, the dummy's lead stayed at 0.92 of its value at rest through the step and every output was within 0.32 mV of rest 5 us after each edge. vdd_in now carries the CSAs, the shapers, the gate-line follower, VREF_S and the dividers, about 1.3 mA in all.

Offset of the dummy's amplifier
   With the dummy an exact copy of the amplifier, the threshold testbench with 30 samples gave 4.94 mV sigma for the amplifier part and 5.44 mV of dispersion at tt (revision dbeeda7), over the 5 mV limit. The pair grew from 10/1 to 40/2 and the mirror loads from 2/0.5 to 8/2, which gave 1.27 and 2.80 mV (revision 9f09db7). With the 5 um Miller capacitor the amplifier then peaked at 305 to 325 ns at slow (peaking testbench), and with a 4 um capacitor its margin with the restore closed fell to 42 degrees at fast (stability testbench), because the mirror pole came down 16 times. Widening the nulling resistor from 2 to 5 um moved it by less than a degree. With loads of 4/1 and a 4 um Miller capacitor the amplifier part was 2.22 mV, the dispersion 3.26 mV at tt, the peaking time 291 to 310 ns at slow and the margin with the restore closed 49.5 degrees at fast (revision 1ec2837).

   That amplifier failed the supply rows, with out_k rippling 0.33 to 0.42 times at 1 MHz and the baselines 2.03 mV off rest 5 us after the step at slow (revision e85faab). The 40 um pair's gate-drain overlap couples the mirror diode node, which follows vdd, into n, and n carries about 1.05 pF, so about 1% of the ripple reached n and 41 times that reached out_k. The pair is now 20/4, with the same area and half the overlap. out_k then ripples at most 0.24 times and the baselines are within 1.25 mV of rest, while the amplifier part of the offset is 2.89 mV and the dispersion 3.71 mV at tt, the peaking time 302 to 321 ns at slow and the margin with the restore closed 50.3 degrees at fast. The amplifier part stays over the 1.5 mV planned. A cascode on the pair would shield n from the mirror and let the pair grow again.

Offset ratio of unlike resistors
   With RTOP one 1298 um resistor against a 40 um ROFF, the ratio 31.5 was no whole number of units, so the end resistance of each strip, which has a corner of its own, moved the offset. RTOP is now 32 units equal to ROFF, and the dummy's reference sits exactly 1/33 of vdd_in - VBL above VBL (27.3 mV at tt). The new units change the order of the mismatch draws, so the threshold testbench draws other samples (see Mismatch depends on the netlist order). With 30 samples it gives 4.53, 4.69 and 4.33 mV of dispersion at tt, slow and fast, of which the dummy amplifier's own offset is 3.55, 3.76 and 3.32 mV sigma and the offset resistors' 0.19 mV (``signoff sim signoff/boadex.toml threshold --samples 30`` on revision 25638b6). The row holds, but the amplifier's part is twice the 1.5 mV planned for the dummy and takes most of the margin.

Gain up with the larger pair
   The peaking testbench on revision e3629d4 gives 67.7 to 69.8 mV per 1000 e- at tt, 63.9 to 65.0 at slow and 70.1 to 75.8 at fast, about 5% above the former amplifier, and the supply testbench shows the same step (67.8 to 71.3 mV at tt). The longer pair and loads raise the first stage's gain, and the loop gain at the pulse frequencies under the WTA input's load is only a few, so the closed-loop gain moves toward Cin/Cfb. At fast and 0 C the gain is 75.8 mV against 74.75 mV, 15% over the planned 65. The 40 Cin units were chosen against the former loop gain, and 38 units would bring every corner back inside, and gave 61.7 to 62.8 mV per 1000 e- at slow and 67.6 to 73.3 at fast (``signoff sim signoff/boadex.toml peaking --corner slow,fast`` on revision 84009be). In the clean-clone CI run of revision 9969710, however, a 750 e- event 5 us after an overload at fast was named but not held (recovery_named), and in the decision testbench at tt 2450 e- passing a held 2400 e- by 1% near its peak read code 2 (hold_names_channel). With 40 units both rows held again (``signoff sim`` of recovery at fast and decision at tt on the working tree after 9969710), so the amplifier keeps 40 units, and the gain at fast and 0 C stays up to 75.8 mV per 1000 e-, just over the planned 15%.

Bias settling to 1 mV
   The bias testbench gives the time by which every bias output stays within 1 mV of its value 2 us later. In the CI run of revision 9969710, vgmf took 0.86 us at tt and 1.27 us at slow, and VBL 0.52 and 0.68 us, so the bias_settle row missed. The replica's gate settled with the gate capacitance of a copy times n·UT over its current (about 0.18 us at tt), whatever the number of copies (see Larger replica no faster). VBL was slewed by its buffer at about 90 uA into the 30 pF of CBLO and the five filters behind their bypasses, and then followed its input divider, whose filter had a time constant of 45 ns.

   The copies' gates are now driven from their drains by a second follower (MPT3, MPG1, MPG2, MNG1, MNG2), so the 20 nA charges only the drain node d_rep and CDR. A wake-up phase of about 180 ns after enable (RDLY2 and CDLY2, buffered to p1) comes first. During the phase the copies are diode-connected through MSDG as before, the follower's output is held off their gates by MSGF, and MBY1 and MBY2 bypass the enable switch MSMF, so the gate rises from below as fast as the copies can charge it. At the end of the phase the follower takes the gates over and MSMF alone carries the copies' current, as before. The same phase adds 40 uA to the VBL buffer's tail (MBLB, MSB1, MSB2), and CBL is halved, so its input filter settles in 22 ns. The follower on vgmf and its probe are unchanged.

   With this, ``signoff sim signoff/boadex.toml bias --corner tt,slow,fast`` on revision 71106b9 gives the figures below. The CSA currents (settle_ib) now take longer than before (0.08 us), because the boost's removal moves the iref node, but they stay below vgmf.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - bias_settle_us
        - 0.336
        - 0.403
        - 0.334
      * - settle_vgmf_us
        - 0.336
        - 0.403
        - 0.334
      * - settle_vbl_us
        - 0.253
        - 0.389
        - 0.225
      * - settle_vref_s_us
        - 0.319
        - 0.363
        - 0.302
      * - settle_vref_pdh_us
        - 0.184
        - 0.218
        - 0.153
      * - Slowest settle_ib
        - 0.265
        - 0.300
        - 0.256
      * - vgmf_op_v, before 0.45492, 0.19199, 0.79350
        - 0.45515
        - 0.19308
        - 0.79336
      * - out_in_600pa_mv, before 243.05, 290.66, 188.59
        - 243.24
        - 291.58
        - 188.47
      * - own_ua, before 175.6, 165.9, 187.3
        - 180.0
        - 170.1
        - 191.7
      * - pd_ua, before 0.0014, 0.0001, 0.217
        - 0.0018
        - 0.0001
        - 0.252

   in600_v, in100_v, VBL, VREF_S and the hold's reference are unchanged. vgmf rose by 1.1 mV at slow, because the second follower's offset (38 mV at slow) sits between the copies' gates and drains. The block draws 4.3 uA more (the second follower), and it drew about three times the 60 uA of the plan already. At the crossing corners (``signoff sim crossings/boadex_crossings.toml bias`` on the same revision) the worst figure is 0.463 us at ss_in_high (vgmf), followed by 0.436 us at ss_hot and 0.408 us at ff_rc_high.

   ``signoff sim`` of the stability, supply, noise and idle testbenches at tt, slow and fast on revision 71106b9 shows the stability, supply and noise rows holding. The bias part of the ENC at the three corners is 30.0, 28.6 and 36.1 e- (30.1, 28.6 and 36.0 e- before), and enc_e is 233.0, 205.7 and 270.0 e-, as before. The idle testbench's ringing rows hold, but with 20 mismatch samples the dummy loses in sample 3 at slow (dummy_margin_mv 4.3). The nominal margin at slow is 21.80 mV, as before. The 19 new devices of the bias block come ahead of the channels in the netlist and change the draws of every later device (see Mismatch depends on the netlist order). Sample 1 at slow now gives 20.26 mV, close to the 20.27 mV that sample 3 gave before, so the draws have moved, but the row misses.

Baseline recovery
-----------------

Wake-up settling in the recovery figures
   After the restores open, every 600 pA channel keeps moving for about 20 us, by up to 2.4 mV in 3 us at tt and 3.5 mV at slow, which is as large as the recovery limit. The recovery testbench starts its cases at 24 us, puts each case on its own channel, and prints the drift of a quiet channel of equal dark current over each full-scale case. At slow the drift is still 3.5 mV at 24 us.

Baseline low after a large pulse
   With the kept DC element, a 5000 e- pulse leaves its channel 4.4 to 7.8 mV low 3 us later, and a 50000 e- overload 4.0 to 13.7 mV low 5 us later, over the corners (recovery testbench), against 2 and 5 mV. Every 750 e- event that followed was still named and held, but at fast after an overload it led the dummy by only about 7 mV. A knee circuit cut the shifts to at most 1.4 and 1.8 mV but was taken out again (see Baseline after a full-scale pulse).

Winner-take-all core
--------------------

Gate contacts on both sides
   The first extraction had four hit and mask gates tied to vdd. For two fingers at L = 0.15 um the kit's generator puts one gate contact below the fingers even when only top contacts are asked for, and the downward stubs of the strips ran through it. The mask gates are now single-finger devices, and the layout script stops if a generated gate contact lies below the strips.

Damping capacitor over the generator's size
   The 31 um square MIM capacitor of the first schematic is larger than the 30 um that the kit's generator draws. The schematic now has two 22 um units in parallel (1.97 pF against 1.95 pF).

MIM spacing to third metal
   Magic's full rules flagged the vc vertical 0.7 um from the capacitor (capm.11 asks for 1.34 um). The vertical now stands 1.5 um from it.

Comparator node on long wires
   With the comparator references in the common-centroid array beside the tail, c0 ran about 130 um to the shared column and carried 38 fF, 8 fF of it to c1. The references now sit in their own columns, and c0 carries 13.5 fF. Only the tail and its reference share a common-centroid array (dummy, tail, reference, tail, dummy). The track packer also keeps comparator nodes off neighbouring tracks.

Decision slower after extraction
   The decision testbench gave 59.7 ns at tt on the first extraction, against 36.7 ns on the schematic. With every wire capacitor stripped from the extracted netlist it gave 36.9 ns, and with only those of v0 to v4 stripped 40.4 ns, so the loss is the wiring of the WTA node v_k, which swings about 0.8 V on a few uA. The mirror row now sits next to the WTA row, the drains of both rows are joined by second-metal straps over the devices, one vertical joins the two straps and the WTA output gate comes down to the strap. v_k went from 32 to 16.8 fF, of which about 8 fF is inside the generated devices (drain contacts beside the gates and metal over the well). The decision testbench now gives 50.5 ns at tt, 26.6 ns at slow and 44.8 ns at fast.

Small event late at tt
   In the system testbench at tt, the 750 e- event that follows a 2400 e- event on channel 3 leads the dummy by only 11 mV at its peak. On the schematic its hit rises before the sampling instant, 280 ns after onset. On the first extraction it rose 12 ns after it, and the event was counted as a miss. Stripping v_k's wire capacitors from that extraction moved the hit 40 ns earlier, so the loss is again the WTA node. With the layout changes above the hit is still in transition at the sampling instant. The event needs more lead over the dummy (the channel gain under load is 59 mV per 1000 e- against the planned 65) or a faster core, and function_typical is on the pending list until then.

Winner loop rings with a stiff input
   Driven from ideal sources (wta_core testbench), the winner's loop rings at about 33 MHz for some 200 ns after a decision, and on the schematic the hits toggled before they settled (87 ns at tt). With v_k's wire capacitance stripped from the extraction, the pair case of the decision testbench took 121 ns. The wire load of the drawn core damps the loop, and the drawn core gives one clean edge. The core alone takes 53.9 ns at tt, 59.6 ns at slow and 47.6 ns at fast, which leaves 0.4 ns at slow. The core testbench now drives each input through a 2.8 kOhm kit resistor and 60 fF, which stand for the channel amplifier's output impedance (2 to 3 kOhm from 0.1 to 10 MHz, measured at out_k with its load) and the wiring. The leads are taken at the pins, and the core alone takes 51.4 ns at tt, 53.9 ns at slow and 46.4 ns at fast.

Decision time over the limit at slow
   With the stronger channel amplifier and the new two-pulse cases, the decision testbench gave 60.1 ns at slow on the extracted core (43.6 ns on the schematic core), against 60 ns. The V-to-I resistors and their replica are now 5 um long instead of 8 um (about 5.5 kOhm), so a 20 mV lead gives about 60% more difference current, and the decision at slow takes 57.2 ns. The mirror part of each cell's offset, referred to the input through the resistor, falls with it.

Faster core with more rest current
   A core whose common-gate devices run at 10 uA at rest from a replica at a quarter of a cell's current (four replica resistor units at a quarter of the current), with shorter mirrors and the WTA output devices' well on the common node, was drawn again by the layout script (revision 3e01a28 of a trial branch). In the threshold testbench at the crossing corners (make crossings with that core, stopped part-way) the cell part of the offset rose from 2.6 mV to 4.8 to 5.1 mV sigma, because the shorter mirrors give more current error for the same lead, and the dispersion was 6.8, 6.9 and 7.4 mV at ff and 70 C with 1.7 V, ff and 0 C, and ss and 70 C, over the 5 mV limit. That core was not kept. The core before the loser clamp below took 57.3 ns at slow in the macro (CI run of revision 9969710).

Where the decision time goes
   With the core nodes saved in a copy of the decision testbench (revision ffb1e84, slow, run outside CI), the event alone against the dummy reached its 20 mV lead at 6075.6 ns. The losing cell's v0 sat at 1.53 V and the dummy's v4 at 0.29 V, because MA sources the winner's current into a cell that sinks less and runs into its triode region. At the 20 mV lead the mirror gate n0 was only 3 mV above n4, since about 0.75 pF of mirror gate on 1.35 uA lags by 10 to 20 ns. v0 then took 44 ns to come down to the dummy's level. Only then did MW0 take the tail, vc fall and v4 rise. hit0 rose 48.8 ns and idle fell 56.5 ns after the 20 mV lead was reached, so the comparator and the inverters take about 2 ns and the time is in the swing of the losing WTA node. The same swing is 1.02 V at tt and 0.68 V at fast, where the winner's node sits at 0.67 V and 1.12 V.

Loser clamp
   A clamp MK_k (lvt PMOS, 0.42/2, well on vc) from v_k to vss, with its gate on vwr. vwr is set by MWR, a copy of the WTA output device at the same current density, diode-connected from vc and biased at 1.25 uA from ib (MWS). vwr sits at the winner's level, so a losing node is held about a threshold voltage above it and MK_k is off at the winner. The WTA output devices MW_k and the new devices share one well on vc, which lifts the winner's level at slow from 0.29 V to 0.40 V. The losing node at slow now swings about 0.7 V instead of 1.24 V. The core takes 1.25 uA more. The input devices, mirrors, common-gate devices and V-to-I resistors are unchanged, so the gain under load is not affected.

Wide clamp lost the dummy at fast
   A clamp of W = 2 um (L = 0.5 um) with the damping capacitor halved to 1 pF, added by hand to the extraction of revision ffb1e84, gave 41.5 ns at slow in the decision testbench. At fast the losing nodes stood only 0.14 V above the winner's, the four losers shared the tail, and the dummy's current fell below half the tail, so idle stayed low at rest for the whole run. The clamp is 0.42 um wide. Halving the capacitor (1.4 ns at slow) and a 15 uA tail (0.3 ns) gave too little to keep.

Short clamp raised the offset
   The drawn clamp of L = 0.5 um gave 47.2 ns at slow in the decision testbench and 41.6, 47.3 and 31.6 ns for the core alone, but the threshold testbench at ff and 70 C with 1.7 V (`signoff sim crossings/boadex_crossings.toml threshold --corner ff_hot_low --samples 30`) gave a dispersion of 5.63 mV with 4.33 mV in the cell part, against 4.59 and 3.04 mV for the core of revision ffb1e84. The same 30 draws with the clamps' gates tied to vc gave 2.9 mV in the cell part, so the clamps conducted at the crossing. Drain-induced barrier lowering gives the short clamp at about 1 V of drain voltage a lower threshold than its diode-connected replica. At L = 2 um the cell part was 2.7 mV in the 22 of those draws that were run, and the long clamp is kept. It costs about 3 ns at slow.

Core with the loser clamp
   The figures below are from revision 55fa3fb. The decision rows come from `signoff sim signoff/boadex.toml decision --corner tt,slow,fast`, the core alone from `signoff run signoff/boadex_wta_core.toml` (DRC, LVS and the planted fault met), and the dispersion from `signoff sim signoff/boadex.toml threshold --samples 30` and `signoff sim crossings/boadex_crossings.toml threshold --samples 30`.

   ===================================== ======= ======= =======
   Figure                                tt      slow    fast
   ===================================== ======= ======= =======
   Decision in the macro, worst case     44.9    50.2    40.3
   Event alone against the dummy         44.9    50.2    39.2
   3000 e- against 2400 e- at once       17.4    26.3    16.5
   Overtaking pulse                      36.7    40.6    33.1
   Larger pulse 600 ns later             42.3    43.1    32.6
   Larger pulse 800 ns later             36.4    49.6    40.3
   Core alone (own configuration)        46.8    50.2    42.4
   Dispersion, 30 samples (mV)           4.32    4.47    4.13
   Cell part of the offset (mV)          2.70    2.68    2.69
   ===================================== ======= ======= =======

   Times are in ns from the 20 mV lead to a valid hit. held_channel_named is 1 at every corner. The idle testbench (`signoff sim signoff/boadex.toml idle`) gives 0.004, 0.002 and 0.015 mV of common-node ringing and 0.35, 0.14 and 0.41 mV at the multiplexer output at tt, slow and fast, and the dummy wins at rest in 20 of 20 mismatch samples at tt. At the crossing corners the dispersion is 4.14 mV at ff and 70 C with 1.7 V, 4.15 mV at ff and 0 C, and 4.50 mV at ss and 70 C (cell part 2.68, 2.70 and 2.72 mV). The core of revision ffb1e84 gave 4.59, 4.60 and 4.89 mV there (cell part 3.04, 3.08 and 3.06 mV).

   The overtake cases were run at slow with 1 ns and with 0.5 ns of maximum step, in copies of the decision testbench that signoff wrote for revision 55fa3fb, with the step changed and the hits written out, run outside CI with ngspice. The two agree within 0.5 ns, so the 1 ns step of the testbench is kept.

   ============================== ======== ========
   Case (ns)                      1 ns     0.5 ns
   ============================== ======== ========
   Overtaking pulse               40.58    40.51
   Larger pulse 600 ns later      43.06    43.49
   Larger pulse 800 ns later      49.57    49.50
   ============================== ======== ========

   At both steps every hit rises once and falls once in each case, so the 2 ns dropout of the core before the clamp, seen when a channel overtakes a decaying winner, is gone at slow. A copy at fast with the 1 ns step shows the same. Hit waveforms were not written out at tt for this core.

   The decision takes 50.2 ns at slow, so the 45 ns aimed at is not reached. What is left is the mirror's lag and the remaining swing of about 0.7 V on the losing node.

Loser clamp lost a held event after an overload
   In the clean-clone CI run of revision a0f876b (1428 s on 8 cores) every row of the core held, but at fast the 750 e- event 5 us after a 50000 e- overload on channel 3 was named and held 6.67 mV above its own peak, over the 5 mV of recovery_named. The same testbench at fast on that revision with the core of revision ffb1e84 gave 3.34 mV and met the row, and with the bias block of revision ffb1e84 and the clamped core 7.03 mV (``signoff sim signoff/boadex.toml recovery --corner fast``, run outside CI). The event peaks only a few mV above the dummy there, because its baseline is still about 10 mV low, so a small disturbance of the multiplexer input during the decision is enough. The cause inside the core was not found in the time left, and the core without the clamp is back in this revision, at 56.5 ns at slow in the macro (CI run of revision c9ddf10).

Overtake cases of the kept core at two steps
   The decision testbench that the CI run of revision c9ddf10 wrote for slow was run again with ngspice outside CI, once as written (1 ns) and once with a 0.5 ns step, with the first valid rise of each hit measured beside the last. The overtaking pulse took 44.53 and 44.95 ns, the larger pulse 600 ns later 48.72 ns at both steps, and the one 800 ns later 54.56 and 55.02 ns, so the two steps agree within 0.5 ns. In each case the first and the last valid rise fell together at both steps, so no dropout was seen at slow. The earlier dropout of about 2 ns was seen with 2 ns steps.

Late decision for single events of 1500 to 2000 e-
   A pulse of 1500 to 2000 e- passes the dummy by 20 mV late on its rising edge, where its margin grows slowly, so the core answers a small, nearly steady overdrive. The decision_single testbench (single events of 1000 to 5000 e- on a 100 pA and a 600 pA channel, 0.5 ns steps, at 0 and 70 C at each corner) gave 61.84 and 61.98 ns at slow at 0 and 70 C on the circuit of revision 1d73bad, the worst for 1750 e- on the 100 pA channel, and 50 to 55 ns for 1000 and 5000 e-.

   Shorter V-to-I resistors (4 um instead of 5 um), set by hand in the extraction, gave 60.87 ns at slow and 70 C, because the common gate's 1/gm (about 11 kOhm at rest) is twice the resistor and sets most of the input resistance. That change was not kept. The bias block now feeds the core 6 uA instead of 5 uA (MPWTA and MCWTA), which raises the common gates' rest current, their transconductance and the tail together: 55.58 ns on the same copy, and 55.43 and 55.58 ns at 0 and 70 C in the testbench (``signoff sim signoff/boadex.toml decision_single --corner slow``, run outside CI). The dispersion at slow with 30 samples is 2.86 mV against 2.80 mV (threshold testbench, run outside CI, and the CI run of revision 1d73bad). The core itself is not changed, so its layout and extraction stay, and the core's own testbench now feeds it 6 uA as the bias block does.

   In the clean-clone CI run of revision 38d8d65 the single events take at most 48.4, 55.6 and 51.4 ns at tt, slow and fast, the decision testbench 45.6, 51.9 and 39.4 ns, the core alone 46.2, 47.6 and 42.6 ns, and the dispersion is 2.78, 2.86 and 2.69 mV. The recovery rows, which stay open, read 7.2, 7.0 and 5.8 mV and 7.5, 5.6 and 9.1 mV against 7.3, 7.1 and 6.0 mV and 8.0, 6.1 and 9.8 mV in the CI run of revision c9ddf10, and the ENC at typical is 228 e- against 233 e-, so no listed miss grew.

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

Latch pairs flipped with steady inputs
   With the latch above, the system testbench at tt still gave one to three wrong codes, in different events under different solver settings. Saving the latch's nodes showed a bit of a cross-coupled pair changing state within one time step of 0.3 to 2 ns while its set, reset and force inputs were steady, 50 to 500 ns after an event's onset (for example the dummy bit at 11.31 us and 59.26 us and bit 0 at 59.52 us). The same latch netlist, driven alone by the recorded inputs, kept its state. The charge on a kit cell's node is a few fC, below the solver's default charge tolerance of 10 fC, which is the likely reason why the step control accepts such a step. KLU, Gear's method, a transient iteration limit of 40 or 100, and a charge tolerance of 1e-16 C inside the event windows each left at least one flip. With breakpoint sources that hold the time step to 1 ns from 50 ns before each event to 0.8 us after it, no flip was seen. Breakpoints every 4 ns from 50 ns before each event until its code is read gave every winner and code right at tt, slow and fast (about 15 minutes a corner with six runs sharing the machine). Breakpoints every 8 ns with a clock burst of 60 periods did too, first with the knee circuit in the amplifier (see Baseline after a full-scale pulse) and then on the kept amplifier (``signoff sim signoff/boadex.toml system --corner tt,slow,fast -j 3`` on revision 03355da with the change applied, 0 misses at each corner, 10 minutes for the three corners side by side). The system testbench now uses the 8 ns pacing.

Edge-triggered code register
   A register of kit flip-flops that takes the code when track falls, at the hold's peak, was tried in place of the latch. In the decision testbench at tt it named channel 2 for 2400 e- on channel 1 followed by 2450 e- on channel 3, where the second pulse passes the hold only near its own peak, so the level latch was kept.

No channel flag between two winners
   At a change of winner every raw flag can be low for a few ns while track is high, and the latch then read code 0. It now also stays shut while no channel flag is high.

Hit dropout when a channel overtakes a decaying winner
   With 2400 e- on channel 1 and 3000 e- on channel 0 600 ns later, hit0 rises 31 ns after the 20 mV margin, drops for about 2 ns at 50 ns and rises again, so the valid hit comes 52 to 55 ns after that instant at tt. The same dropout appears at 800 ns spacing in some runs (38 or 55 ns), and with 2 ns steps the 600 ns case read 81 ns. It comes from the WTA core's switching between two raised inputs and is not fixed here. The raw flags drop out with the hits, but the latch is shut then because the hold is not yet charging.
