Boadex datasheet
================

Boadex reads four LSO-coupled photodiodes for the detector module of a compact PET camera. It is a hard macro on SKY130 for a 1.8 V supply. Each channel integrates the photodiode's charge in a charge-sensitive amplifier (CSA), shapes it with a CR-RC filter that peaks about 250 ns after the onset, and amplifies it to 65 mV per 1000 electrons on a baseline near 0.90 V that every channel shares. A winner-take-all multiplexer compares the four shaped pulses with a dummy level about 430 electrons above the baseline. It raises the hit output of the largest pulse, or idle while no pulse beats the dummy, and routes the winner to a peak-detect-and-hold whose source follower drives peak_out. The code held[2:0] names the channel whose pulse set the held peak.

The CSA resets continuously through a long PMOS that runs on the detector's dark current, so you need no reset pulse between events. Its nonlinear discharge is kept out of the shaper by a replica of 15 copies of that PMOS and of the feedback capacitor. A power-down pin and a wake-up sequencer let you switch the macro off between acquisition frames.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - in0 to in3
     - analog input
     - Photodiode cathode. Dark and signal current flow out of the pin.
   * - peak_out
     - analog output
     - Held peak through an NMOS source follower, for a 2 pF load.
   * - hit0 to hit3
     - digital output
     - Live winner flag of each channel, low until the hits are unmasked.
   * - idle
     - digital output
     - The dummy holds the win (no event). Masked like the hits.
   * - held[2:0]
     - digital output
     - The channel (0 to 3) whose pulse set the held peak, or 4 while the hold carries only the dummy level.
   * - ready
     - digital output
     - Wake-up complete.
   * - en
     - digital input
     - Enable. Low powers every bias down and resets the sequencer at once. Its rise is synchronised to clk.
   * - clk
     - digital input
     - Sequencer clock, also running during power-down.
   * - clear
     - digital input
     - High returns the hold to its reference and stops its charging device.
   * - iref
     - analog input
     - Reference current into the pin. Every bias current is derived from it. The baseline VBL, the shaper reference VREF_S and the hold's reference are 0.5, 0.22 and 0.48 of vdd_in. Stop it while en is low.
   * - vdd_in
     - supply
     - Quiet supply of the CSAs, the shapers, the gate-line replica and its follower, the VREF_S buffer and the reference dividers.
   * - vdd, vss
     - supply
     - Supply of the channel and dummy amplifiers, the winner-take-all core, the multiplexer, the hold, the bias mirrors and the logic, and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Note
   * - Supply vdd
     - 1.7 to 1.9 V
     - 1.8 V nominal
   * - Supply vdd_in
     - 1.7 to 1.9 V
     - 1.8 V nominal, independent of vdd
   * - Temperature
     - 0 to 70 C
     -
   * - Detector capacitance at each input
     - 3 pF
     -
   * - Dark current at each input
     - 100 to 600 pA
     - supplied by the detector bias, not by vdd
   * - Signal charge
     - 750 to 5000 e-
     - LSO decay of 40 ns
   * - iref
     - 10 uA into the pin
     - with 1 pF on the pin
   * - clk
     - 10 MHz
     -
   * - Load on peak_out
     - 2 pF
     -
   * - Load on each digital output
     - one kit inverter and 20 fF
     -

Operation
---------

Wake-up
~~~~~~~

Raise en with clk running. The rise is synchronised by two clock edges, after which the sequencer counts clk and steps through the wake-up. The table gives the programmed times at 10 MHz and the times measured in the wake-up testbench at tt.

.. list-table::
   :header-rows: 1
   :widths: 18 14 18 50

   * - After en rises
     - Measured
     - Signal
     - Action
   * - 0
     -
     - rst_csa, rst_amp high
     - Biases start. The CSA restores and the switch at the shaper input are closed.
   * - 2.0 us
     - 2.07 us
     - rst_csa falls
     - The CSA restores and the shaper input switch open.
   * - 3.0 us
     - 3.07 us
     - rst_amp falls
     - The channel amplifier restores open.
   * - 3.5 us
     - 3.57 us
     - unmask rises
     - The hits and idle are unmasked.
   * - one clock later
     - 3.67 us
     - ready rises
     - The count clock is gated from then on.

rst_csa, rst_amp and unmask are internal. While unmask is low, the hold is cleared and held[2:0] reads 4, whatever clear does. The baselines settle within 10 mV of their final value by 10 us after en rises, at which time the dummy holds the win and a 3000 e- event selects its channel. Start acquiring events from then on. The wake, powerup and powerdown testbenches show this at every corner with the CSA release 2.00 to 2.03 us after en, with 100 and with 600 pA on every input, after a power-down of 2 ms, from the settled power-down state, and on the first enable 2, 60 or 150 us after the supplies come up.

Hold en low while vdd and vdd_in rise. If en was high during the ramp, pull it low and raise it again.

.. figure:: img/wakeup.png

   Baselines at out0 to out3, the dummy level and the sequencer's outputs after en rises, at tt, with no event. The middle traces are each level against its value 13 us after en, and the dotted lines are the 10 mV limit. Made by the wake-up testbench, which runs the whole macro with the sequencer's gate netlist and a 10 MHz clock (``signoff sim plots/boadex_plots.toml wakeup --corner tt`` at revision 38d8d65, drawn as ``make plot-wakeup`` draws it).

Reading an event
~~~~~~~~~~~~~~~~

Hold clear high between events, and release it at the timing trigger of each event, before its shaped pulse peaks. The testbenches release it 20 ns after the onset. The hit of the winning channel is valid within 60 ns of the moment when its pulse first leads every other channel by 20 mV. Sample hit0 to hit3 and idle 390 ns after the onset, which is the longest allowed peaking time plus the decision time.

The hits stay live while the peak is held. A later pulse on another channel raises its own hit once the first pulse has decayed, even if it is smaller, so use held[2:0] to know which channel the held peak belongs to. held[2:0] follows the winner while the hold is charging and keeps it once the hold stops. It is valid from 200 ns after the held pulse's peak until you raise clear, and it reads 4 while clear is high or the hits are masked. peak_out is valid from the same time, once the hold has stopped charging. The testbenches read held[2:0] and peak_out 1.5 us after the onset. A later pulse that passes the held value, even by 1% of full scale near its own peak, charges the hold again and moves the code to its own channel.

Raise clear when you have read the event. The hold returns to its reference within 200 ns, so keep clear high at least that long before the next release.

Power-down
~~~~~~~~~~

Pull en low to power down. Every bias is cut at once, the sequencer is reset, the hits and idle are masked, ready falls, held[2:0] reads 4 and the restores close. clk may keep running, and the power-down current is given with it running. While the macro is powered down nothing holds the inputs, and the dark current pulls them down. The next wake-up restores them, so run the full wake-up after every rise of en.

Stop the iref current while en is low. The power-down current counts vdd and vdd_in, and a reference left running adds its 10 uA.

Supply and decoupling
~~~~~~~~~~~~~~~~~~~~~

vdd_in feeds the CSAs, the shapers and the references, and every microvolt between vdd_in and the detectors' return electrode puts 19 e- into each input (supply testbench, vdd_in_e_per_uv). Take vdd_in from a quiet regulator of its own, keep digital supplies off it, and decouple it to the detectors' return. A flat noise density of 2.4 nV/rtHz on vdd_in adds 10% to the ENC at tt (43.5 e- for each nV/rtHz, supply testbench on revision e3629d4). Steps and ripple on vdd are rejected: a 20 mV step keeps at least 0.91 of the dummy's lead at rest and leaves every baseline and the dummy within 1.25 mV of rest 5 us later, and ripple from 1 kHz to 1 MHz reaches out_k at most 0.249 times and the dummy's lead over a channel at most 0.076 times (CI run of revision 38d8d65, at tt, slow and fast).

Electrical characteristics
--------------------------

Every figure below is from the clean-clone CI run of revision 38d8d65 (``bash .ci/run``, which runs ``signoff run`` on both sign-off configurations), at the corners tt (1.8 V, 25 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high) and fast (ff, 1.9 V, 70 C, resistors and capacitors low). Where a row gives a range, the testbench also ran each corner at 0 and 70 C (the wake-up release row at 0, 25 and 70 C). The last column says which netlists were simulated. "Extracted core" means the extracted winner-take-all layout with every other block as its schematic, and the system testbench also holds the routed sequencer with its wire capacitance. The noise figure is an estimate from .noise, because ngspice has no noise in transient.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 28

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Netlist (testbench)
   * - Peaking time, 3000 e- (ns)
     - 190 to 330
     - 253 to 272
     - 298 to 321
     - 207 to 226
     - extracted core (peaking)
   * - Gain at out_k under load (mV per 1000 e-)
     -
     - 68 to 71
     - 64 to 65
     - 69 to 76
     - extracted core (peaking)
   * - ENC, 3 pF and 600 pA, estimate from .noise (e- rms)
     - 300
     - 214 to 253
     - 206 to 236
     - 231 to 275
     - extracted core (noise)
   * - ENC at 25 C, stretch goal (e- rms)
     - 200
     - 228
     - 
     - 
     - extracted core (noise)
   * - Held-peak nonlinearity, 750 to 5000 e- (% of full scale)
     - 2
     - 0.50
     - 0.53
     - 0.44
     - extracted core (linearity)
   * - Decision time from a 20 mV lead, in the analog top (ns)
     - 60
     - 45.6
     - 51.9
     - 39.4
     - extracted core (decision)
   * - Decision time, core alone (ns)
     - 60
     - 46.2
     - 47.6
     - 42.6
     - extracted core (wta_core)
   * - Decision time for single events of 1000 to 5000 e- (ns)
     - 60
     - 47.7 to 48.4
     - 55.4 to 55.6
     - 41.5 to 51.4
     - extracted core (decision_single)
   * - Winner threshold dispersion, 30 samples (mV sigma)
     - 5
     - 2.78
     - 2.86
     - 2.69
     - extracted core (threshold)
   * - Dummy wins at rest, 20 samples
     - every sample
     - 20 of 20
     -
     -
     - extracted core (idle)
   * - Baseline error 10 us after en (mV)
     - 10
     - 1.3
     - 2.7
     - 1.5
     - extracted core (system)
   * - Dummy wins and a 3000 e- event selects its channel, 10 us after en
     - yes
     - yes
     - yes
     - yes
     - extracted core (system)
   * - Baseline error 10 us after en, CSA release 2.00 to 2.03 us after en, 100 pA on every input (mV)
     - 10
     - 0.31 to 0.46
     - 0.93 to 4.10
     - 0.80 to 1.51
     - extracted core (wake)
   * - Baseline error 10 us after en, first enable 2, 60 and 150 us after a supply ramp from 0 V, 600 pA (mV)
     - 10
     - 1.38
     - 4.93
     - 0.29
     - extracted core (powerup)
   * - Baseline error 10 us after en, after 2 ms of power-down, 600 and 100 pA (mV)
     - 10
     - 1.37
     - 4.77
     - 1.51
     - extracted core (powerdown)
   * - Dummy alone in the win from 10 to 40 us after en, and a 3000 e- event selects its channel, in each of these wake-ups
     - yes
     - yes
     - yes
     - yes
     - extracted core (wake, powerup, powerdown)
   * - ready after en, stretch goal (us)
     - 3
     - 3.67
     - 4.81
     - 4.12
     - extracted core (system)
   * - Active power (mW)
     - 5
     - 3.49
     - 3.21
     - 3.84
     - extracted core (system)
   * - Power-down current, clk running (uA)
     - 2
     - 0.37
     - 0.47
     - 1.64
     - extracted core (system)
   * - Hold pedestal (mV)
     - 5
     - 1.8
     - 1.8
     - 3.3
     - schematic (hold)
   * - Clear time from the largest held peak (ns)
     - 200
     - 81
     - 134
     - 93
     - schematic (hold)
   * - Hold droop in 10 us (mV)
     - 1
     - 0.14
     - 0.13
     - 0.17
     - schematic (hold)
   * - Multiplexer on-resistance, 0.9 to 1.3 V (kOhm)
     - 20
     - 3.9
     - 7.6
     - 2.7
     - schematic (switch)
   * - Baseline shift 3 us after 5000 e- on the same channel (mV)
     - 2
     - 7.2
     - 7.0
     - 5.8
     - extracted core (recovery)
   * - Baseline shift 5 us after 50000 e- on the same channel (mV)
     - 5
     - 7.5
     - 5.6
     - 9.1
     - extracted core (recovery)
   * - Smallest phase margin of the amplifiers in the stability testbench (degrees)
     - 45
     - 51
     - 57
     - 46
     - extracted core (stability)
   * - Every bias output within 1 mV of its final value, after en (us)
     - 0.5
     - 0.33
     - 0.48
     - 0.34
     - schematic (bias)
   * - Dummy's lead through a 20 mV step on vdd, share of its lead at rest
     - 0.5
     - 0.92
     - 0.91
     - 0.93
     - extracted core (supply)
   * - Ripple from vdd at out_k, 1 kHz to 1 MHz (V/V)
     - 0.3
     - 0.23
     - 0.21
     - 0.25
     - extracted core (supply)

The stability testbench does not include the bias block's gate-line replica amplifier (MPG1, MPG2, MNG1 and MNG2 driving the copies' gates through MSGF), so the phase-margin row does not cover it.

The gain has no limit of its own, and the design aims at 65 mV per 1000 e- within 15%. At fast and 0 C it reaches 76 mV, just over that. The ENC and wake-up stretch goals are missed. The bias settling and supply rows are the design's own limits, and they are met. The two baseline-shift rows are also the design's own limits, not the specification's, and they are missed. A small event shortly after a large one on the same channel therefore has less margin over the dummy, although the system testbench still names and holds a 750 e- event 3 us after a 2400 e- event on the same channel at every corner.

Model figures
~~~~~~~~~~~~~

The model of errors and noise takes its parameters from block simulations at each corner and runs event records that are too long for the transistors. The figures below come from ``signoff sim signoff/boadex.toml model`` at each corner on revision 709b3db. The model guide (doc/model.rst) gives its equations. The held peak for 3000 e- is compared with the transistors of the analog top as the held amplitude above the level that the hold keeps with no event.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - tt
     - slow
     - fast
     - Source
   * - ENC from the model's expression, 3 pF and 600 pA (e- rms)
     - 226
     - 202
     - 274
     - model
   * - Held amplitude for 3000 e-, model and transistors (mV)
     - 152, 152
     - 145, 140
     - 146, 148
     - model, extracted core
   * - Difference of the two (%, limit 3 at tt)
     - 0.04
     - 3.9
     - 1.1
     - model
   * - Events held on the smaller pulse, 3000 e- against 3600 e- (%)
     - 2.0
     - 1.2
     - 4.0
     - model
   * - Quiet channels rising above the dummy level at rest (per us)
     - 3.0
     - 2.4
     - 3.5
     - model
   * - Winner threshold sigma, both cells and the level shifter (mV)
     - 4.3
     - 4.5
     - 4.1
     - model

At rest the dummy sits only about 1.5 to 2.3 noise sigmas above a quiet baseline, so the quiet channels' noise rises above it a few times per microsecond. The rate is an upper estimate, because the model's shaper leaves out the CSA rise and the amplifier's pole. idle can therefore drop, and a hit can rise, for tens of ns with no event. Read the hits at the instant given under Reading an event, after a timing trigger, and not as a trigger of their own.

.. figure:: img/misid.png

   Events whose held peak and code belong to the smaller of two simultaneous pulses, against the larger pulse's excess charge over 3000 e-, from the model's records of 20000 pairs at each corner. The text gives the false wins per microsecond at rest at 100 and 600 pA of dark current. Drawn by ``scripts/datasheet_plots.py misid``, the drawing step of ``make plot-misid``, from the model runs of the table above on revision 709b3db.

Area
----

The estimate below is written by ``make area`` (``scripts/area_estimate.py``) from the netlists that the build writes at revision 49419d0. For each block it sums the gate and diffusion area of every MOS device, the area of every MIM capacitor, the body area of every poly resistor and the size of every standard cell, and multiplies each sum by the layout factor given below the table. The winner-take-all core is drawn, and its bounding box is measured from the layout. The drawn core came out at twice its own estimate, so read the estimates of the blocks that are not drawn yet as lower bounds. The macro's own wiring between the blocks is not counted.

.. list-table::
   :header-rows: 1

   * - Block
     - Copies
     - MOS (um2)
     - MIM (um2)
     - Poly resistors (um2)
     - Standard cells (um2)
     - Estimate (um2)
   * - boadex_amp
     - 5
     - 1425
     - 15091
     - 7004
     - 0
     - 46331
   * - boadex_bias
     - 1
     - 840
     - 6352
     - 436
     - 0
     - 12922
   * - boadex_csa
     - 4
     - 3443
     - 18384
     - 15120
     - 0
     - 83031
   * - boadex_held
     - 1
     - 0
     - 0
     - 0
     - 74
     - 111
   * - boadex_level_shift
     - 1
     - 2
     - 0
     - 1861
     - 0
     - 5591
   * - boadex_mux
     - 1
     - 22
     - 0
     - 0
     - 0
     - 89
   * - boadex_pdh
     - 1
     - 174
     - 884
     - 1
     - 0
     - 1846
   * - boadex_seq
     - 1
     - 0
     - 0
     - 0
     - 454
     - 681
   * - boadex_shaper
     - 4
     - 1011
     - 11936
     - 4855
     - 0
     - 34128
   * - boadex_wta_core
     - 1
     - 2139
     - 968
     - 10
     - 0
     - 9846 (drawn 290.6 x 68.2 um, 19819)
   * - Total
     - 
     - 9056
     - 53615
     - 29287
     - 528
     - 194576
   * - Total with the drawn blocks
     - 
     - 
     - 
     - 
     - 
     - 204549

Layout factors: 4 for MOS devices, 1.3 for MIM capacitors, 3 for poly resistors and 1.5 for standard cells.

The sequencer is routed by the stock OpenROAD flow on a die of 60 by 60 um (3600 um2), which the estimate above does not use. The held-channel latch is not routed.

Typical performance
-------------------

.. figure:: img/pulse.png

   Shaped pulse at out0 for 3000 e- on a 600 pA channel under the macro's load, at tt, slow and fast. The notch 100 to 128 ns after the onset comes when raw0 rises and the multiplexer hands the hold's input from the dummy level to out0, which then drops by 13 mV at tt, 11 mV at slow and 18 mV at fast. Made by the pulse testbench, which has the peaking testbench's drive and load (``make plot-pulse``, which runs ``signoff sim plots/boadex_plots.toml pulse --corner tt,slow,fast``, at revision 497770c).

.. figure:: img/held_peak.png

   Held peak at peak_out against the charge on a 600 pA and a 100 pA channel, with the nonlinearity of each. Made by the linearity testbench (``signoff sim signoff/boadex.toml linearity --corner tt,slow,fast`` at revision b6da409, drawn as ``make plot-held`` draws it).

.. figure:: img/enc.png

   ENC at 3 pF and 600 pA at each corner, at 0 and 70 C, an estimate from .noise. Made by the noise testbench (``signoff sim signoff/boadex.toml noise --corner tt,slow,fast`` at revision 03355da, drawn as ``make plot-enc`` draws it).

.. figure:: img/wta_core_layout.png

   Layout of the winner-take-all core, drawn by ``make pictures``.
