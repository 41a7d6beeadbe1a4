Model of errors and noise
=========================

The model (``model/boadex_model.py``) describes one channel, the winner-take-all and the hold with a few parameters, and runs event records that are far too long for the transistors. Every parameter comes from a block simulation at the corner that is being judged. The command testbench ``model`` (``model/model_bench.py``) writes those simulations, runs them in ngspice, fits the parameters, runs the records and prints the figures. You run it like any other testbench::

    signoff sim signoff/boadex.toml model --corner tt --out build/model_tt

The printout is in ``build/model_tt/spec/model/tt/command.log``, and the decks, logs and data files of the block simulations are beside it. The testbench needs Python 3 with NumPy.

Block simulations
-----------------

Each deck includes the models, corner and seed from signoff, the cells from signoff and the project's levels above them. Four decks are run, two at a time, each on one ngspice thread. Every detector pulse rises in 1 ns and decays with the 40 ns of LSO, and its peak current is its charge over 39 ns, which is the area of that shape.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters taken
   * - model_channel
     - Channel 0 with its bias block under the load of benches/channel_load.inc, 3 pF and 600 pA. A transient with 750 e- at 12 us and 5000 e- at 15 us, then .noise from 100 Hz to 1 GHz with the restores open.
     - Pulse amplitudes, the shaper time constant and onset delay, the baseline against VBL, and the input-referred noise densities of each group of devices
   * - model_wta
     - Winner-take-all core and level shifter with the bias block, channel 0 held on the dummy level and the other channels at VBL. Operating points only.
     - Dummy offset against VBL, and the threshold sensitivity to the threshold voltage of each device of the two cells and of the level shifter
   * - model_pdh
     - Hold with the bias block, fed through the multiplexer with the model's own pulse shape on the dummy level, clear released once with no event and then 20 ns after each of three onsets
     - Pedestal, and the held rise at peak_out for the amplitudes of 750, 3000 and 5000 e-
   * - model_top
     - Analog top of benches/analog_top.inc, woken as in the linearity testbench, one event of 3000 e- on channel 0 at 6 us
     - The transistor reference held3000_tran_mv. It is not used by the model.

Equations
---------

Gain and shape
   The pulse amplitude is taken as A(Q) = a Q + b Q\ :sup:`2`, through the amplitudes of the 750 e- and 5000 e- events, so that the gain per electron varies linearly with the charge. The shape is a CR-RC response with one time constant tau to the detector current with its 40 ns decay, delayed by the onset delay. tau and the delay are fitted to the 5000 e- pulse by least squares (tau_ns, delay_ns, and the rms residual shape_residual_pct).

Noise
   The .noise analysis gives each device's output noise, split into its 1/f part and the rest. Each part is referred to the input by the transimpedance from the detector current source to out0, and the devices are grouped:

   * series: every CSA device that does not conduct from the input or from node X, the input device among them
   * parallel: the detector, Mf and Mz (these carry the dark current), the restore switches and the shaper's first OTA, whose noise reaches X like the signal current
   * later: everything else, what remains of the total

   A series voltage density e on the total input capacitance C gives an input current density (2 pi f C e)\ :sup:`2`. Each group is reduced to the density that a flat spectrum of its kind would need to give the same integral under the CR-RC weighting of its own term. This gives e\ :sub:`w`\ :sup:`2` C\ :sup:`2` (white series), K\ :sub:`f` C\ :sup:`2` (series 1/f, e\ :sup:`2` = K\ :sub:`f`/f) and i\ :sub:`p`\ :sup:`2` (parallel). The ENC follows with the CR-RC form factors F\ :sub:`v` = F\ :sub:`i` = e\ :sup:`2`/8 and F\ :sub:`vf` = e\ :sup:`2`/2 (e is Euler's number):

   .. math::

      ENC^2 q^2 = F_v \frac{e_w^2 C^2}{\tau} + F_{vf} K_f C^2 + F_i i_p^2 \tau

   enc_e holds these three terms (enc_white_e, enc_flicker_e, enc_parallel_e). The stages after the CSA do not see the model's shaper, so their part is taken at the output instead and printed as enc_later_e, outside enc_e. C is 3 pF plus the input device's gate capacitance at its operating point (c_total_pf). The product e\ :sub:`w`\ :sup:`2` C\ :sup:`2` does not depend on that estimate, so neither does enc_e.

Hold
   The model_pdh simulation gives the rise of peak_out above its idle level for three rises of the winner above the level that the hold idled on. A quadratic through the three points is the hold transfer T, and it contains the pedestal, the tracking error and the follower's gain. The held amplitude of an event of charge Q is T(A(Q) + V\ :sub:`base` - V\ :sub:`dummy`), where V\ :sub:`base` and V\ :sub:`dummy` are the channel baseline and the dummy level against VBL. held3000_model_mv is this value at 3000 e-, and model_nl_pct is the nonlinearity of the same expression from 750 to 5000 e- in steps of 25 e-, defined as in the linearity testbench.

Winner dispersion
   Mismatch is not switched on in this testbench, so the spread is built from sensitivities. Every transistor of the two cells that decide channel 0 against the dummy (drain or source on s, n, v, d or c of cell 0 or 4, with its fingers joined) is moved by 0.1 mV of threshold in an operating point, and the move of V(c0) - V(c4) is referred to the input by that node's slope against the input. The level shifter's devices are moved by 1 mV and read at its output. The kit's own coefficients, read at run time from the model files that the header includes, give each device's threshold sigma as A/sqrt(W L). A series resistor of a V-to-I input moves the threshold by V\ :sub:`R` dR/R, and the level shifter's offset resistor does the same to the dummy level, with the kit's body and head mismatch coefficients. wta_offset_sigma_mv is the worse of the two cells, and threshold_sigma_mv adds both cells and the level shifter, as the threshold testbench measures them. The comparator devices are included because they sit on node c. The kit's statistical models move only the threshold of these devices, so no current-factor term is added.

Event records
   The shaped noise of a channel is a stationary Gaussian process whose spectrum follows from the three densities and the CR-RC shaper. Every record uses the fixed seed of the testbench (SIGNOFF_SEED, or 20261223 where signoff gives none).

   * Misidentification: 20000 pairs of events of 3000 e- and r times 3000 e- on two channels, each with its own noise at 64 instants across the pulse and its own cell offset. The channel whose largest sample is higher sets the held peak. misid_pct_r102 to misid_pct_r200 give the per cent of pairs in which the smaller pulse wins.
   * False wins: four quiet channels against the dummy level for 48 sets of offsets, 100 us each at 4 ns steps. A win is a rise of any channel above the dummy level after at least 60 ns below it. The part of the parallel density that comes from the detector, Mf and Mz is scaled to 100 pA and to 600 pA, and both currents see the same draws.

Results
-------

The figures below are from ``signoff sim signoff/boadex.toml model --corner CORNER`` on revision 709b3db, the three corners at once. Every figure is from the model, except held3000_tran_mv, which is from the transistors of the analog top (schematics, with the extracted winner-take-all core). The CPU time counts the four ngspice runs of one corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - held3000_model_mv
     - 152
     - 145
     - 146
   * - held3000_tran_mv
     - 152
     - 140
     - 148
   * - agree_pct
     - 0.04
     - 3.92
     - 1.14
   * - enc_e
     - 226
     - 202
     - 274
   * - enc_white_e
     - 204
     - 174
     - 256
   * - enc_flicker_e
     - 50.2
     - 49.5
     - 52.6
   * - enc_parallel_e
     - 85.6
     - 89.6
     - 82.9
   * - enc_later_e
     - 67.4
     - 61.8
     - 80.4
   * - gain_mv_per_ke
     - 68.2
     - 65.1
     - 67.7
   * - tau_ns
     - 180
     - 227
     - 140
   * - tpeak_model_ns
     - 257
     - 300
     - 220
   * - wta_offset_sigma_mv
     - 1.95
     - 1.98
     - 1.93
   * - level_shift_sigma_mv
     - 3.28
     - 3.48
     - 3.07
   * - threshold_sigma_mv
     - 4.28
     - 4.47
     - 4.10
   * - dummy_offset_mv
     - 27.9
     - 26.1
     - 30.1
   * - baseline_offset_mv
     - 3.56
     - 4.70
     - 1.68
   * - pedestal_mv
     - 2.00
     - 1.99
     - 3.66
   * - model_nl_pct
     - 1.00
     - 0.61
     - 1.43
   * - misid_pct_r102
     - 41.9
     - 41.4
     - 43.1
   * - misid_pct_r105
     - 30.5
     - 28.7
     - 33.7
   * - misid_pct_r110
     - 15.4
     - 13.0
     - 19.4
   * - misid_pct_r120
     - 1.96
     - 1.16
     - 4.01
   * - misid_pct_r150
     - 0.00
     - 0.00
     - 0.00
   * - misid_pct_r200
     - 0.00
     - 0.00
     - 0.00
   * - false_wins_per_us_100pa
     - 2.97
     - 2.43
     - 3.49
   * - false_wins_per_us_600pa
     - 2.95
     - 2.42
     - 3.46
   * - ngspice CPU time (s)
     - 103
     - 118
     - 100

The noise testbench gives 218 to 251, 206 to 236 and 230 to 270 e- at tt, slow and fast over 0 to 70 C (CI run of revision c9ddf10), against enc_e of 226, 202 and 274 e-. The model's enc_e leaves out the stages after the CSA (enc_later_e) but takes the parallel and series spectra through the model's CR-RC shaper, so the two agree only to within several per cent. threshold_sigma_mv (4.3, 4.5 and 4.1 mV) is 13 to 15% above the sigma of the threshold testbench's 30 mismatch samples (3.77, 3.88 and 3.62 mV in the CI run of revision c9ddf10). Thirty samples give a sigma only to about 13%, and that testbench reads the crossing of the two hits, while the model reads the balance of the two comparator nodes.

Quiet channels rise above the dummy level 2.4 to 3.5 times a microsecond. The dummy sits only 1.5 (fast) to 2.3 (slow) noise sigmas above a quiet baseline, and the white series noise, which the CR-RC shaper does not band-limit above its peak, gives the shaped noise many crossings in each microsecond. The rate hardly depends on the dark current, because the parallel noise is the smallest term. The real channel has further poles (the CSA rise and the amplifier's bandwidth) that the model leaves out, so the rate is an upper estimate. The idle testbench cannot show this, because ngspice devices are silent in transient. Misidentification falls from 42% at a ratio of 1.02 to 2% at 1.2 and none at 1.5 and above.

Agreement with the transistors
------------------------------

The row model_agreement compares held3000_model_mv with held3000_tran_mv at typical. The analog top reads its event 3 us after the amplifier restore opens, while the block simulations are settled. The top's own levels are printed as top_baseline_offset_mv, top_dummy_offset_mv, top_amplitude_mv and top_hold_rise_mv, so that each part of the difference can be seen. At slow the model's amplitude for 3000 e- is 195.4 mV against 192.5 mV in the top, and its baseline and dummy level sit 4.7 and 26.1 mV above VBL against the top's 4.1 and 27.9 mV. Together they give the larger difference there (agree_pct of 3.9, a figure that the row does not judge at slow).

The gain model matters at the level of the limit. A straight line with an offset through the same two amplitudes predicts 208.8 mV for 3000 e- at typical, against 204.7 mV from the quadratic through the origin and 208.0 mV in the analog top. Computed from the same typical run, it would give a held peak of 155.3 mV and agree_pct of 2.3, and a model_nl_pct of 0.22. The quadratic is the testbench's model, and model_nl_pct from it (1.0) reads higher than the transistors' 0.45% at typical for the same reason.

Planted fault
-------------

tests/faults/csa_input_width.patch draws the CSA input device at a tenth of its width (W = 24 um). The model's ENC must then exceed the 300 e- of the row model_enc. The fault is listed in signoff/boadex.toml and runs through ``signoff run signoff/boadex.toml --only faults``.

``signoff run signoff/boadex.toml --only faults -j 1``, on revision 0cf93df with this patch and its fault entry added, ran both planted circuit faults. With this fault the model testbench ran at every corner without a simulation error and gave enc_e of 425, 384 and 486 e- at tt, slow and fast, so model_enc failed at all three (161 s for the three corners of the row). The two faults took about 8.5 minutes together. The faults check then began the whole specification on a clean copy, and that run was stopped, so the check as a whole gave no verdict here.
