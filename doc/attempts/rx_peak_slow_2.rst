Received peak at slow, attempt 2
================================

What changed
   The return diagonal was removed. One diagonal drives the coil for tau, then the coil idles
   through about 90 ohm a side, so its current dies within about 15 ps without a reverse pulse.
   The pulse width came from the tau tap nearest 50 ps (tap 0, 49.3 ps at slow).

Run
   ``benches/rxpeak.py ss_0p665v_95c`` on commit ec6a140 (transistors, 127 bits a phase, eight
   aggressor phases, 457 CPU s).

Figure
   31.4 mV worst bit at phase 5, 66.9 mV with the aggressor quiet. The lone first lobe was 114 mV
   and the lobe spread over PRBS7 2.44.

Why it fell short
   The idle nested Rx coil round each driven Tx coil still rang near 10 GHz. Its ring set the
   spread, so the worst quiet bit kept little more than half the lone lobe before the aggressor
   took its share.
