Received peak at slow, attempt 1
================================

Row ``rx_peak_slow``: the smallest first-lobe peak at any Rx coil, worst PRBS7 bit, with the
transmitter two dies above switching at the worst of eight phases, at least 100 mV at slow
(``ss_0p665v_95c``).

What was built
   The first-cut transmitter: ``tx_hbridge`` with a return diagonal that drove the coil current
   back to zero inside the UI, both low-side switches closed at idle, and the idle Rx coils closed
   by their front ends' damping. Coils as today (Rx 330 um, 4 turns; Tx 260 um, 2 turns; M/L_T
   0.359 at 110 um).

Run
   ``rxpeak`` at ``ss_0p665v_95c`` in CI on commit 03cde7b (transistors, schematic netlists, 127
   bits a phase).

Figure
   -128 mV worst bit, the aggressor flipping its sign at the worst phase, and 61 mV with the
   aggressor quiet.

Why it fell short
   The return diagonal, tied to inverter delays, left a tail of the Tx current in the next UI, and
   the closed idle loops rang with the driven coil. The aggressor at 0.37 of the signal then
   overturned the smallest lobes.
