Layout notes
============

Each failure met while drawing the winner-take-all core, with its cause and fix. Figures name the testbench and corner that showed them, on the extracted core unless the schematic is named.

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
   Driven from ideal sources (wta_core testbench), the winner's loop rings at about 33 MHz for some 200 ns after a decision, and on the schematic the hits toggled before they settled (87 ns at tt). With v_k's wire capacitance stripped from the extraction, the pair case of the decision testbench took 121 ns. The wire load of the drawn core damps the loop, and the drawn core gives one clean edge. The core alone takes 53.9 ns at tt, 59.6 ns at slow and 47.6 ns at fast, which leaves 0.4 ns at slow.
