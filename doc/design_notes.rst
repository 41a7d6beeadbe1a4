Design notes
============

Each design failure met on the way to the first cut, with its cause and fix. Figures name the bench and corner that showed them.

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

Sequencer and benches
---------------------

Wrong counts in the gate netlist
   The synthesised sequencer counted wrongly in ngspice with a 1 ns step ceiling at the default tolerance. At a 20 ns ceiling, or with reltol = 1e-4, the release times are right. The system bench prints the release times of rst_csa, rst_amp and unmask, so that a wrong count shows.

Comparisons in control scripts
   A comparison written with > in an ngspice let command is taken as output redirection and writes a file instead of a value. The benches use gt and lt in let commands.
