Received peak at slow, attempt 3
================================

What changed
   Every Rx coil was cut at its middle turn. A 384-fin PMOS in ``rx_frontend`` closes the cut
   while the site receives, and 1 kohm stays across it while the coil idles. The aggressors' sites
   carry their nested Rx coils in the channel as well.

Run
   ``benches/rxpeak.py ss_0p665v_95c`` on commit c33f864 (transistors, 127 bits a phase, eight
   aggressor phases, 521 CPU s). CI on commit 3bff9f9 gave the same 31.3 mV.

Figure
   31.3 mV worst bit at phase 0, 85.8 mV with the aggressor quiet. The lone first lobe was 125 mV
   and the spread 2.40. This is the best figure of the three attempts on a design that was built
   in full.

Why the row cannot be met with this channel
   The limit comes from the coil voltage, not from the drive. The Tx coil voltage cannot exceed the
   supply, and the open-circuit voltage at the receiver is M/L_T times the Tx coil voltage, so it
   is capped at 0.359 x 0.665 V = 239 mV at slow. The bridge's overshoot took the measured
   open-circuit peak to 257 mV, and nothing more is available.

   The front end passes part of that. The Rx coil must be damped to Q 0.8 or less so that a lobe
   dies within a UI, and its resistor and the sampler's input capacitance form a divider with the
   coil. The lone lobe at the sampler input is 0.37 to 0.60 of the open-circuit voltage, depending
   on the damping and the corner (125 mV cut and about 95 mV damped, at slow).

   PRBS7 then spreads the lobes. With every ring removed, the quiet worst bit keeps at most 0.92 of
   the mean first lobe, because the receiver's own post-cursor (+16 mV at +1 UI, 13 % of the lobe)
   adds or subtracts with the previous bit.

   The aggressor two dies above shares the site, at 220 um. The channel gives it 0.132 of M/L_T
   against 0.359 for the signal, 0.368 of the lobe. At its worst phase it takes at least 0.34 of
   the mean lobe. The worst bit therefore keeps at most 0.92 - 0.34 = 0.58 of a mean lobe of 100
   to 150 mV, that is 58 to 87 mV at best, short of 100 mV before any ring.

   The obvious remedies do not help:

   - More drive does not raise the cap. A bridge of 1.5 times the fins gave 19.4 mV at slow in the
     run recorded in the design review (finding 34), because the coil voltage is already at the
     supply and the stronger bridge only grows the post-cursor.
   - More Rx turns raise M/L_T as the square root of L_R, but L_R grows with the square of the
     turns. Five turns instead of four would take L_R from 10.65 to about 16.6 nH, which with the
     same capacitance moves a resonance at 8 GHz to 6.4 GHz (an estimate; the extra turn adds
     capacitance too). That is under the bit rate, so the lobe no longer settles within a UI.
   - Fewer Tx turns raise M/L_T as one over the turns, but the Tx current must then rise as
     VDD x tau / L_T. One turn instead of two quarters L_T, so the current is four times larger
     and the coil's energy, (VDD x tau)^2 / 2 L_T, four times larger too: the coil alone would
     take about 0.7 pJ a bit at typical against the 0.6 pJ limit for the whole hop.
   - Four DQ sites would put the aggressor three dies away, at 330 um (0.163 of the lobe), for
     about 74 mV, but that is not the channel the specification describes, and it would still fall
     short.

   The row therefore stays printed as unmet with its best figure. The damped idle coils, tried
   after these three attempts, are recorded in the design failures.
