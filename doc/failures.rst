Design failures
===============

Each failure met while building the lane, with its cause and what was done about it. Where nothing
was done yet, the entry says so and the item stands in ``signoff/pending`` or in the README's list
of missed budgets. Figures come from transistor runs on the schematic netlists (nothing here is
extracted from a layout) unless an entry says otherwise. Where an entry names no bench or run, its
figures come from the block's own bench or a scratch deck on the netlist of that time, while the
block was designed; those runs were not kept and the figures are not those of the present cells.

Channel
-------

Fit chasing turn resonances
   Fitting the lumped coil pair over the whole 0.1 to 40 GHz band put M 3 % low, because the fit
   traded it for the Rx coil's turn-to-turn resonances at 26 to 35 GHz, which no single lumped
   section follows. The fit now stops at 25 GHz (residual 0.099 to 0.008).

Facing capacitance between nested coils
   A capacitor between each Tx coil and the Rx coil round it (94 fF in the field model) made the
   lumped model worse, and a free fit drove it to zero. The generated subcircuit leaves it out;
   only the field model carries it.

Crosstalk over budget
   With the first-cut coils (Rx 330 um, 4 turns; Tx 260 um, 2 turns) the field model gives DQ
   crosstalk over signal 0.368 at 220 um against a budget of 0.35, and 0.163 for the strobe at
   330 um against 0.15. Trace width and spacing do not move these ratios; coil size does (0.9
   times the size gave 0.340 and 0.144 with M/L_T 0.32 in a filament-only sweep). Not changed in
   the first cut: the received-peak row, which these ratios feed, is measured instead.

Open idle Rx coil ringing
   An idle Rx coil, left open as the plan asks, resonates with its own capacitance near 10 GHz
   with a Q near 80. Nested round a driven Tx coil (k = 0.52) it rang at 1.5 V and reradiated
   into the receiver one die up, whose signal then rang for several UI (0.7 V against a 0.2 V
   first lobe, in a scratch single-pulse deck at typical on the schematic cells, not kept). The Tx driver's own bench saw the same ringing
   as 49 % of the peak current left at the next bit. ``rx_frontend`` now closes about 1.1 kohm
   across an idle coil (NMOS switch on while Rxen is low): the ring dies within two cycles, and a
   loop of that resistance takes a few per cent of the field at 4 GHz, against 10 to 25 % for the
   active damping that the review removed. That damping switch later proved to sit between two
   floating coil ends with about 15 mV of drive; the nested idle coil still rang (see the
   transmitter's residual current below). The coil is now cut at its middle turn (next entry).

Cut idle coil still rings (fixed by damping)
   Every Rx coil is now two halves, cut where the second turn steps in, and ``rx_frontend`` closes
   the cut with a 384-fin PMOS while Rxen is high. Each half alone resonates at 16.1 and 18.3 GHz
   in the field model, but the two halves together do not: with the cut open and no switch, the
   voltage across the cut still peaks at 11.4 GHz (9.1 GHz for the whole open coil), because the
   second and third turns face each other along a whole turn, one gap apart, and close the loop
   across the cut (the channel generator prints this peak). With the switch's capacitance the ring
   is at 10.6 GHz with a Q near 1.9 at slow, 0.87 V across the cut, and one UI after the first lobe
   it puts a third lobe of half the first into the receiver above. A resistor across the cut
   (``Rcut``, 1 kohm, shorted by the switch when the site receives) takes that to 0.3 of the lobe;
   the driver-and-coil bench then reads the ring at 12.0 / 10.9 / 12.9 GHz with a Q of 1.6 / 1.8 /
   1.2 and 0.71 / 0.60 / 0.68 V across the cut at typical, slow and fast. The table compares the idle configurations on a
   lone pulse at slow: the first lobe at the receiver, the cursor one UI later, the first lobe less
   every cursor from -2 to +4 UI (a peak-distortion worst case) and the Tx current one UI after the
   drive starts. The runs were scratch copies of the driver-and-coil bench's ring deck with the
   front end changed, not kept.

   .. list-table::
      :header-rows: 1

      * - idle nested Rx coil
        - first lobe (mV)
        - cursor at +1 UI (mV)
        - peak-distortion worst (mV)
        - Tx current at +1 UI
      * - cut, switch open
        - 132.9
        - 59.2
        - 64.4
        - 8.0 %
      * - cut, 1 kohm across the cut (built)
        - 124.4
        - 39.7
        - 79.1
        - 5.4 %
      * - whole, 1.1 kohm across its ends (previous cell)
        - 114.9
        - 33.5
        - 77.0
        - 8.2 %
      * - whole, front end held active (Q 0.77)
        - 96.5
        - 6.0
        - 87.8
        - 5.1 %
      * - no nested coil
        - 122.1
        - 13.1
        - 104.1
        - 4.5 %

   A 192 or 768-fin switch with the same resistor gave 80.2 and 70.7 mV, and a gap damped by 400
   to 1,000 ohm in series with 40 to 150 fF gave 74 to 78 mV. Opening the idle loop at the ends
   as well gave 48.6 mV. Of these, only the front end held active damps the ring, at a fifth of
   the lobe, and it sends no third lobe.

Idle coils damped
   A transmitting DQ site now holds its nested Rx coil in its own front end's receive damping, its
   samplers unclocked, and the cut stays for a site that neither transmits nor receives. In the
   driver-and-coil bench at slow (``benches/txcoil.py ss_0p665v_95c`` on commit 6255333 with the
   swing measured from the bridge's start, 128 CPU s, other benches running beside it) the Tx
   current left at the next bit is 6.95 % (11.4 % cut), the lone first lobe 95.1 mV (125 mV cut),
   the lobe spread over PRBS7 1.378 (2.40 cut) and the damped coil swings 511 mV while the pulse
   drives it and 82 mV from one UI after the drive starts. The row ``tx_residual`` no longer rests
   on the ring.

Damped coil's swing read inside the drive
   The first version of the driver-and-coil bench's swing figure counted "left over" from one UI
   after the ``up`` input rose, but the bridge starts driving about 45 ps later, so the window still
   held the drive's own falling lobe and read 511 mV, the same as the peak. The window now opens one
   UI after the bridge's first gate moves and reads 82 mV at slow (``benches/txcoil.py`` on the same
   raw file).

Damped strobe sites miss pulses
   The strobe shares the DQ coils and driver, so damping its transmitting sites' nested Rx coils
   costs its lobe a quarter as well, against a comparator whose offset cannot be trimmed. The
   strobe bench at slow with every strobe transmitting site damped (a scratch copy of commit
   6255333 with ``STROBE_SITES_DAMPED`` set, ``benches/strobe.py ss_0p665v_95c``, 20 seeds, 247 CPU
   s) counted 13 missing toggles, a re-arm margin of 70.0 mV and a worst duty gain of 1.102 with
   1.61 ps added a hop. With the sites cut the same bench misses none. The strobe's transmitting
   sites therefore stay cut.

Rx coils at the neighbour lanes' sites
   Nesting an Rx coil in each of the 21 neighbour transmitter sites added 1,770 couplings (median
   k 5e-4) to the channel, which took the driver-and-coil ring deck from 18 to 164 CPU s at slow
   and changed none of its figures in the fourth digit. The lane channel nests Rx coils at the
   lane's own and the aggressors' transmitting sites only.

Transmitter
-----------

The first-cut transmitter (two delay chains, a return diagonal, both low sides closed at idle) is
replaced. Its failures, kept for the record:

One delay chain for both clock edges (first cut)
   A single chain put the falling-edge windows one stage late and at another width: odd bits left
   12 ps late and pulse pairs merged. The first cut used two chains; the present ``tx_pulse`` has
   one chain again, with a mirrored XNOR bounding each pulse and complementary pass gates picking
   the bit, so both edges see the same stages.

Return diagonal tied to inverter delays (first cut)
   The return window was an inverter chain two stages shorter than tau, so the current left at its
   end drifted with the coil loop's L/R: 8 % slow, 32 % typical, 53 % fast. After the return both
   low sides closed a loop of about 20 ohm (97 ps), so 18 % remained at the next bit. The present
   bridge has no return diagonal: after tau the coil idles through about 70 ohm a side at typical
   (90 ohm at slow), an L/R of about 15 ps.

Pulse-width taps too weak off
   The tap loads at 3:1 on to off gave a shortest tap of 57.7 ps at slow, above the 45 to 55 ps
   target. Three 3-fin stages with PMOS gate loads of 35 to 59 fins per tap now span 47 to 82 ps at
   slow and 26 to 51 ps at fast. Switch-plus-MOS-capacitor loads were tried first and kept their
   capacitance when off.

Launch skew over the corners
   The rising output came through a pass gate and the falling one through an inverter: -0.65 ps at
   typical, -2.2 ps at slow. An inverter now follows the pass gate, and the pick is a 3-fin mux.

Pulse width skew growing with the tap
   The width of even and odd pulses drifted 0.55 ps a tap step apart. The first loaded node's
   loads are 1.2 times the second's. Width minus launch skew is now -0.13 / +0.32 / +0.61 ps at
   typical, slow and fast.

Long taps overrunning the next edge at slow
   The 82 ps tap at slow overran the next clock edge of a 4 GHz clock, so the tap table is measured
   on a 2 GHz clock.

Weak predrive
   A 24-fin predrive into the 600-fin low-side switch slowed the ramp; the predrive is now tapered,
   and the lone first lobe at typical rose from 102 to 133 mV.

Starved idle switches
   A 40-fin footer under the idle switches left the coil's common mode between 0.2 and 0.5 V and a
   ring with Q near 3. The footer is 400 fins; the residual at slow fell from 23 to 17 %.

Residual read too late
   The current left at the next bit was first read after the next bit's bridge had switched. It is
   read now where the next bit's first bridge gate switches.

Energy split
   Half of L I^2 left in the coil after each pulse (0.10 to 0.16 pJ) burns in the idle path. The
   coil's share is the energy into the coil terminals; the switches' share is the rest of the
   transmitter supply's energy.

Whole-deck peak run stalled at slow
   ``rxpeak`` as one deck (signal and aggressors together) stalled at bw0 under all four solver
   settings at slow. The bench now runs the signal and the aggressors in two runs and adds the
   received voltages at eight shifts of the aggressor; at typical, phase 5, the whole deck gave
   74.5 mV against the sum's figure of the same run.

Current left at the next bit (fixed by damping)
   The Tx current at the start of the next bit, worst over PRBS7, was 13.2 % of its peak at
   typical, 17.0 % at slow and 9.7 % at fast, against 10 %, from the idle nested Rx coil's ring.
   With that coil cut at its middle turn and 1 kohm across the cut it is 6.1 / 11.4 / 8.6 % at
   typical, slow and fast (``benches/txcoil.py`` at each corner, taps 2, 0 and 3; a lone pulse
   leaves 1.9 / 5.4 / 5.5 % one UI after its drive starts). The lobe spread over PRBS7 is 1.31 /
   2.40 / 1.51 and the lone first lobe 145 / 125 / 142 mV. At slow the cut coil's ring (10.95 GHz,
   Q 1.8, 0.60 V across the cut) still leaves the row open; with the front end held active at
   slow an earlier run gave 8.5 %. With the idle coils damped it is 6.95 % at slow (entry "Idle
   coils damped").

Energy over budget (not fixed)
   The transmitter takes 0.348 pJ a bit at typical (coil 0.146, switches and predrive 0.202) against
   0.30 pJ; most of the switch share is gate and switch-node charge of the 600-fin switches.

Driver bench on a driver that makes no pulse
   With the pulse-width delay planted two stages short, no tap launched a pulse and the driver
   bench stopped with an error, which the sign-off counts as a crash and not as a catch. The bench
   now gives each tap its count of missing pulses and the mean width of the pulses it launched
   (0 ps if none), and makes no coil run after a tap that misses pulses.

Receiver
--------

Trim capacitors with tied drain and source
   MOS capacitors whose drain and source shared one control node gave a singular matrix at the
   operating point. Each capacitor's drain and source sat on separate copies of its control.

Trim decoder too slow
   Codes that flipped several bits at once read up to 8 mV off, because the 1-fin decoder took more
   than half a cycle to settle. The decoder gates were made 2 fins.

Trim range short of switched capacitance
   Switched capacitance on the integrating nodes levelled off near 76 mV (1, 2 and 4 fin units and
   a larger input pair tried), against 124 mV, and it slowed the decision to 55 ps at typical. The
   trim became current injection into the integrating nodes through a mirror (14 devices): LSB
   4.0 / 4.5 / 4.2 mV and range +-126 / +-141 / +-133 mV at typical, slow and fast, code 0 trips at
   -2.7 / -3.7 / -2.7 mV (``benches/sampler.py`` on that design). The mirror gave way to resistor
   legs later (below, "Trim steps over mismatch").

Trim by pull-up resistors
   Resistor pull-ups on the integrating nodes left nodes floating between codes, with zeros 36 mV
   apart and a range of only +-28 to 56 mV. Dropped.

Trim by a PMOS mirror
   A PMOS pull-up mirror reversed codes 15 and 16 and made the first step three times the others.
   The sinks became NMOS, 1:1 on a 3-fin reference.

Trim mirror memory
   A 1:4 sink mirror with decoupling carried 3 to 4 mV from one decision to the next. The mirror
   became 1:1 without decoupling.

Shared trim node on the integrating node
   A DAC node shared by both integrating nodes added 1 fF and 19 mV of offset (about 30 mV per fF
   of imbalance). Each side has its own.

Trim steps over mismatch
   The current-injection trim mirrored its reference 1:1 into one of two 3-fin sinks. At the low
   codes the mirror's gate sat near 0.18 V, in weak inversion, where a 15 mV threshold offset on a
   sink changes its current by tens of percent. Over the offset bench's 50 seeds the steps varied
   up to three times: seed 4 stepped 19 mV between the two zero codes and about 7 mV a code above
   them, against a nominal LSB of 4.0 mV, and after offset_cal's search it kept 16.8 mV
   (``benches/offset.py tt_0p70v_25c`` on the mirror trim of commit c4a74c4, with the search
   mended as below). Each integrating node now has its own binary legs of ideal resistors
   (500 kohm for the LSB, a 1 Mohm half leg) to ground through a bit switch and one sign switch a
   side, 14 devices. The steps follow the resistors, and the same run gave 3.4 mV at most.

Trim legs on one node
   A first resistor trim hung every leg on one node and switched that node onto trim_p or trim_n
   through a PMOS. The legs' switch capacitance then loaded only the selected integrating node, and
   codes 0 and 32 tripped at +69.8 and -70.5 mV, so the trim ran the wrong way (scratch trip-point
   runs at typical, no mismatch). With legs of their own, both nodes carry the same capacitance
   whatever the sign.

Trim step against range
   The current a code draws also lowers its node's precharge, so the resistor trim's step grows
   with the code. With 390 kohm legs the step went from 4.8 mV at zero to 8.6 mV at full scale,
   and 700 kohm gave 3.0 to 3.4 mV but only +-85 mV of range at typical, under four sigma of the
   raw offset. At 500 kohm the range is +-130 mV at typical, +-149 mV at slow and +-134 mV at fast
   (scratch trip-point runs, no mismatch).

Trim memory and code changes
   A leg whose side is not selected floats with its foot node, and its charge follows the
   integrating node's swing, so a decision leans on the one before. With the previous decision
   driven by +-150 mV at the pins, the trip point moved by 0.5 mV at the zero codes (the sampler's
   own share) and by 1.6 to 2.0 mV at full scale (scratch runs of the offset deck at typical, no
   mismatch). It was left as it is: it stays a quarter of the 8 mV budget. The same floating nodes
   settle slowly after a code change. The receiver bench, which changes the code every two
   sampler cycles, shows steps of 10.7, 16.6 and 8.3 mV next to its first code at typical, slow
   and fast (``benches/sampler.py CORNER`` on the resistor trim), where the offset bench, whose
   probes start settled, sees 4.8 mV. offset_cal holds each code 16 sampler cycles before it
   reads; how long the trim takes to settle after a change was not measured.

Offset bench output unreadable
   The offset bench printed a progress line a round, and the wire-load generator, which reads every
   line of a bench's log as a figure, stopped on it at its first run on a clean commit. The
   progress goes to a file in the bench's folder now, and the study was run again.

Search skipped a code
   offset_cal searched values -31 to 31 in sign and magnitude, so code 32 (+0) was never tried and
   values -1 and 0 lay two LSBs apart. On a seed whose offset fell in that gap the search could
   leave up to two steps. It now searches -32 to 31 over all 64 codes in order of trip point (a
   negative value takes -1 - v as its magnitude), and a test runs offset_cal in Icarus against the
   offset bench's copy of the search.

Offset deck operating point
   A deck of 25 probes of the offset bench took 1,338 Newton iterations to its operating point, in
   gmin stepping, against 681 for its transient (15.9 CPU s), and decks of five probes at times
   failed source stepping as well. Each probe now runs alone, straight into source stepping, with
   four other settings tried in turn where one fails. At fast about a fifth of the runs needed the
   second.

Damping switch sets Q
   The damping switch, not the resistor, set Q: 227 ohm at 48 fins in the linear region, then 14
   kohm a fin at slow with 32 fins (Q 1.02 typical, 1.43 slow). The damping is now the resistor's,
   with a 256-fin switch between the resistor-damped ends and the common mode at 0.79 vdd: Q 0.57 /
   0.77 / 0.41 at typical, slow and fast, within the 0.8 of the design review.

Bias divider drop
   A 4 to 16 fin switch in the bias divider dropped 0.13 V. It is 32 fins, with 1.5 kohm on top.

Split switch in the coil
   The split switch sits in series inside the receiving coil (about 13.7 ohm of its own). At 384
   fins it adds 24 / 36 / 17 ohm at typical, slow and fast, and the front end's Q on the lane's
   coil is 0.54 / 0.73 / 0.39 (it was 0.57 / 0.77 / 0.41). The 1-fin Rxen inverter could not turn
   its gate round in time: 2.3 ns after Rxen rose the common mode was still 2.6 mV low at slow. The
   inverter is 6 fins and the common mode settles within 5 mV in 1.49 / 1.23 / 1.00 ns (scratch
   runs of the receiver bench's front-end part).

Delay line
----------

The first-cut line (four loads on each stage output, a segmented thermometer decode) is replaced:

Decode over budget
   A thermometer decode took more than 250 devices on its own. The line has no decode now: bit k
   of the code drives loads of 2^k fins on both nodes of every stage, so each node's switched fins
   equal the code and no step takes load off any node. The line is 260 devices.

Partly-on loads
   A PMOS-only decode left loads partly on (steps of 1.2 ps), and transmission gates with shared
   enables bounced them by +-45 mV, with -9 ps of skew at code 60. Loads now switch their source
   and drain on the code bit itself.

Rise and fall skew
   With the loads on one output, one load added 4.9 ps to the rising edge and 3.7 ps to the falling
   one at slow, 29 ps of skew at code 63. Loads on both nodes of each stage, and an inverter
   halfway along the line, cancel it: 0.40 / 0.77 / 0.81 ps at code 63 (slow, typical, fast).

Short phases lost
   With 16 loaded nodes a 40 % clock's short phase came out 35 ps short at code 48 and was lost at
   63. The line has 32 loaded nodes of half the load each; duty error is now 0.66 / 0.95 / 0.85 ps
   at 40 and 60 % duty.

Splitter through a pass gate
   A pass gate on the line output skewed the odd clock 5 to 7 ps early and the duty by -3 ps at
   code 63. ``clk_split`` now starts with an inverter of 5 P and 4 N fins: even-to-odd error 0.56
   / 1.12 / 1.35 ps.

Operating point
   gmin stepping reported singular drain nodes, and the kit flip-flop's latches defeated the
   operating point; ngspice did not honour ``.ic`` with ``uic``. The bench gives node guesses and
   stands the flip-flop's clock inverter in for the flip-flop.

Fine print step
   A 0.5 ps print step crawled (130 s against 20 s); the bench prints at 4 ps and interpolates.

Large delay at code 0 (not fixed)
   Code 0 takes 458 ps at slow (342 typical, 267 fast): the fixed fringe of each load is close to
   its switched part. The range (code 63 less code 0) is what the lane needs, and it is met.

Strobe comparator
-----------------

Level shifter too weak
   A cross-coupled NMOS level shifter lost its ratioed fight against the 0.24 to 0.66 V swing of
   the first stage. Plain inverters replaced it.

Duty error multiplied over a hop
   With the strobe relayed as a clock, each lobe spanned most of a phase and the previous edge's
   tail moved the trip crossing: incoming high times of 109, 128 and 153 ps gave die 1 high times
   of 160, 109 and 62 ps, and at slow die 2 lost its short phase. The strobe is now one
   same-polarity pulse per edge; ``dqs_hyst`` fires on the first lobe, re-arms by itself about
   60 ps later, and a master-slave toggle rebuilds the 4 GHz clock on every die, its state set by
   reset.

Re-arm through the return lobe
   With same-polarity pulses only the second lobe would re-arm the comparator, and it reaches
   about 0.85 of the first. The comparator now re-arms on a timer, not on the input.

Trip points above the received strobe
   The strobe reaches die 1 with peaks near 140 mV at typical, and +-133 mV trip points let the
   comparator toggle only while the front end's common mode settled. The comparator now fires at
   about 80 mV (``benches/hyst.py``: 80 / 85 / 79 mV at typical, slow and fast; input offset 48 to
   51 mV at four sigma over 20 seeds).

Missing toggles: comparator offset against the received peak
   The 20 missing toggles at typical in CI matched the sample count by chance. They were real
   misses of two comparators, not one per seed and not a start-up miss (the pulses fired during the
   supply ramp fall before reset releases): seed 8 (die 2 of run 3) missed 8 of 12 pulses, seed 17
   (die 1 of run 8) missed 5 of 12 with peaks of 123 to 137 mV against its fire level near 130 mV,
   and die 2 of run 8, fed by those pulses, found no hop delay, so the bench counted its 7 pulses
   missing (probe of the raw files of ``benches/strobe.py`` at tt_0p70v_25c). The fire level of
   80 mV plus an offset of 48 mV at four sigma sat above the received peaks, which reach only 92 to
   150 mV at die 2 at fast with the aggressor at its worst phase. Sixteen one-fin input units
   against 40 fins of ``inn`` put the level near 40 mV (``benches/hyst.py``: prime level 39.9,
   43.6 and 38.7 mV at typical, slow and fast; offset 33.3 and 32.7 mV at four sigma at typical
   and fast), and four of the ten ``inn`` units stay on while primed, so the let-go level stays
   near -22.5 mV at every corner.

Pulses during the supply ramp (not fixed)
   At slow the comparator fires three times, about 100 ps apart, while its supply ramps up. The
   comparator's own bench releases reset at 365 ps, while the third of these pulses is still high,
   so the clock toggles once at start-up and the pulse train counts 13 clock edges for 12 pulses
   (``benches/hyst.py`` at ss_0p665v_95c). The strobe bench and the lane release reset later,
   after these pulses. Holding the fire gate low during reset is the next step.

Strobe relay at fast
   In the lane at fast, die 2's rebuilt strobe missed toggles (probe run: rising edges 376, 254
   and 622 ps apart against 250) and the lane stopped with 47 of 64 decisions at die 2 (run
   ``lane_ff_1``). Die 1's comparator pulse, which drove its strobe bridge directly, lasted 44 ps
   at fast against 58 ps at typical and 67 ps at slow (and 30 to 60 ps over the seeds at fast), so
   the strobe it relayed peaked near 100 mV at die 2. The pulse's length followed the comparator's
   re-arm timer and its offset. The relayed pulse now comes from a one-shot on the tx_pulse taps:
   the same stages and tap capacitors, set by the same ``tau[1:0]``, so the tap the logic sets for
   the die sets the strobe pulse as well. The bridge now gets 51.9, 53.4 and 49.7 ps at typical,
   slow and fast (taps 2, 0 and 3) against the transmitters' 51.4, 48.8 and 50.8 ps (``dqs_hyst``
   on its own bench's pulse train). With the comparator of the entries below, the lane at fast
   made no error in 127 bits (``benches/lane.py`` at ff_0p735v_0c, 2,924 CPU s, 31 minutes of
   wall time, codes 34 and 19), and again with the Rx coils cut (2,541 CPU s, codes 34 and 61).

One-shot longer than the taps
   The first one-shot, clocked from its own output, gave 55.9 to 73.8 ps over the four taps at
   typical against 34.9 to 61.7 ps: its loop ran through the relay gate and the bridge driver.
   It now starts at the relay gate's output, its fourth stage is a NAND whose pulse input resets
   it, and the gate's pull-up that ends the pulse has 10 fins: 39.7, 48.4, 51.9 and 59.4 ps.

Duty lost to the previous pulse's tail
   Each received pulse lasts about 150 ps, first and second lobe, and the next one starts while
   the second lobe is still coming back. Its rising crossing at 42 mV therefore moved only 0.42 of
   the incoming spacing change at typical (0.29 at slow, 0.56 to 0.80 at fast), which is where the
   duty gain of 0.62 to 0.67 came from; the old comparator's delay, 27 ps after a short spacing and
   31 ps after a long one, had hidden part of it. The falling crossing between the two lobes marks
   the peak of the coil current, the end of the sending pulse, and it moved 0.96 of the change at
   typical, 0.79 at slow and 1.09 at fast (measured on the comparator's input in the strobe
   bench's runs). ``dqs_hyst`` now primes on the first lobe and fires when the input falls back
   through its let-go level, about -20 mV.

Re-arm held through the relay pulse
   With the latch held until the relay pulse ended, the comparator re-armed about 105 ps after
   the falling crossing, after the next lobe had started: one toggle went missing and three relay
   pulses were cut to 22 ps at fast. The latch now clears as soon as the relay pulse starts, and
   the relay gate holds the pulse itself until the one-shot ends.

Second lobe looked for before a late fire edge
   Firing on the falling crossing puts the pulse edge some 80 ps after the first lobe's peak, where
   the strobe bench looked for that peak in the 40 ps before the edge: the re-arm margin read
   -23.6 mV at fast. The peak is now looked for in the 110 ps before the edge, still short of the
   previous pulse's peak; the same runs read 50.3 mV.

Hop delay window of the strobe bench
   Firing on the falling crossing makes a hop take 157 ps at fast and 173 ps at typical from the
   input pulse to the output pulse, and about 200 ps at slow, beyond the 200 ps that the strobe
   bench allowed a hop. At slow the bench then paired outputs with the wrong inputs and read duty
   gains of -0.92 to -0.75 in four of the twenty hops, 0.57 and 0.37 on average. The bench now
   looks for the hop delay between 100 and 240 ps, which keeps out the pairs a pulse spacing off
   at every corner; the same runs give 0.90 and 0.88.

Duty gain and duty added (partly fixed)
   On the falling crossing the strobe bench gives a duty gain of 1.007 and 1.034 over the first
   and second hop at typical, 0.90 and 0.88 at slow and 1.104 and 1.163 at fast, and 0.65, 0.69
   and 1.26 ps added a hop (``benches/strobe.py`` at each corner). Slow and fast stay outside the
   0.9 to 1.1 window: the falling crossing itself moves 0.79 of the spacing change at slow and
   1.09 at fast, so the rest is the channel's and the front end's, and the corners pull it in
   opposite directions.
   With the Rx coils cut at the middle turn the same bench gives 1.121, 0.891 and 1.195 at
   typical, slow and fast for the worse hop, and 1.12, 1.15 and 1.81 ps added, with no missing
   toggle and re-arm margins of 104.5, 127.1 and 73.5 mV (``benches/strobe.py`` standalone at each
   corner): the rows stand open at every corner.

Strobe at 10 Gb/s (strobe bench not fixed)
   At 10 Gb/s (the stretch row) the strobe runs at 5 GHz, one pulse every 100 ps, and the lane's
   probe run found no rising edge of the rebuilt strobe with the old comparator (``lane`` in CI at
   rate_gbps=10). With the comparator that fires on the falling crossing, the strobe bench at
   typical with rate_gbps set to 10 takes tap 0 (34.9 ps) and counts 17 missing toggles over 20
   samples, a re-arm margin of 0.3 mV and a duty gain of 1.55 (374.8 CPU s). The shorter pulse
   gives first lobes of only 74 to 101 mV at die 1 against 140 to 165 mV at 8 Gb/s, and weaker
   second lobes. The falling crossing still follows the incoming spacing one to one, but the
   comparator fires 49 ps after it following a 90 ps spacing and 54 ps after a 110 ps one: it has
   not settled from the previous pulse. The latch already clears as the relay pulse starts, so the
   re-arm follows the rate; what runs out at 100 ps is the lobe and the comparator's recovery.
   Even so, the two-hop lane at 10 Gb/s made no error in 127 bits (``lane`` in CI at
   rate_gbps=10, codes 33 and 51): its strobe sites see the lane's own tap and supplies, not the
   strobe bench's 20 mismatch seeds. The strobe bench at 10 Gb/s was not rerun.

Strobe comparator firing during the supply ramp (fixed)
   With reset held, the comparator and the trim cells could still pulse while the supply ramped:
   at slow the hysteresis bench counted 13 rebuilt clock edges for 12 strobe pulses. ``rst`` now
   holds the fire gate's ``armed`` node high, clears the primed and one-shot latches and blocks
   the merge of the trimmed pulses, so ``startup_pulses`` is 0 at the three corners
   (``benches/hyst.py --startup`` at each corner, transistors).

Steering raced the next pulse
   The first steering of the comparator's shot into the two trim cells took the clock toggle's
   state. The trims add about 59 ps before the toggle flips, so the state changed while the next
   shot could already be on its way. A small steering toggle of its own now flips as each shot
   ends and resets to the clock toggle's state.

Merge order skewed the two pulses
   A single series PMOS pair merging the two trimmed pulses made the low-phase path about 5 ps
   slower than the high-phase one (22 against 17 ps), a 2 % duty error at mid-code. Two stacks
   in swapped order balance them (125 and 124 ps spacing at typical).

Steering settling at slow
   With 2-fin steering devices, a shot 112 ps after the previous one (45 % duty) left the relay
   pulse 4.5 ps late at slow, which pulled the slow hop gain down to 0.81. A 4-fin slave and a
   6/4-fin inverter in the steering toggle give the same delay at 45, 50 and 55 % duty
   (97.7 +-0.2 ps), and the slow mean gain came back to 0.892.

Strobe bench read the wrong lobe, and its runs ended early
   The strobe bench looked for the first lobe 110 ps before the relay pulse. The trims moved the
   pulse about 75 ps later, so it read the second lobe and a re-arm margin of -15.2 mV at
   typical. It now searches from the comparator's own shot. With the trims, die 2's last pulses
   also fell past the end of the run at slow (the model bench's strobe runs raised there), so
   the runs now stop 6 UI after the schedule instead of 2.

Window fell with the strobe trims (not fixed)
   With the spacing trims in the strobe path, the second hop's window fell from 0.312 to 0.187 UI
   at slow and from 0.306 to 0.255 UI at typical (``window`` in CI on 3290b80 against fd2b42a),
   and the placed model's quiet window at slow from 0.405 to 0.343 UI, while the lane on the
   logic's strobe trims carried PRBS7 with no error at the three corners and kept eyes of 0.264
   and 0.304 UI at slow. The window deck runs both dies' strobe trims at mid-code, and each hop
   of the strobe now takes 60 to 90 ps longer, which moves the deck's aggressor (on the
   controller's clock) against die 2's sampling. With the aggressor quiet the deck's window at
   slow is 0.343 UI (``make window-aggressor`` on the sources of 3290b80), against 0.405 UI quiet
   before the trims, so the trims narrowed the quiet eye too, not only the aggressor's phase. One
   cause that fits and is not yet tested: at mid-code the trims leave the strobe's untrimmed duty
   error (52.7 % at die 2 at slow in the strobe bench), which parts the even and odd samplers'
   eyes by about 7 ps (0.05 UI); the lane runs the logic's strobe trims and the window deck does
   not. Nothing is changed yet, and the window row stands open with this figure.

Spacing trim's shot eroded in a short chain
   The first ``dqs_trim`` had two inverters, with switched gate loads on the middle node and the
   output. Its 50 ps shot could not finish its swing at the higher codes: with PMOS gate loads the
   output width fell 4.2 ps at code 15 at typical, and with four inverters and loads on three
   nodes the falling edge's range at slow was 8.9 ps against 21.1 ps for the rising edge. A
   150 ps shot through the same loads gave equal edges, so the swing, not unequal loads, was the
   cause. The cell now spreads its code over four nodes of a six-inverter chain, with NMOS and
   PMOS gate pairs as loads, and the width changes by at most 0.61 ps over the codes at the three
   corners (``benches/dqstrim.py`` at each corner; the first cuts in scratch decks, single runs).

Kick on the trim's code lines
   With the trim's code lines driven through 2 kohm, bit 3 stepped 0.09 ps instead of about
   0.6 ps: the load gates' channels kick the line at every edge and the line follows. Each code
   line is now driven by two inverters inside the cell, and the steps came out even.

Lane deck and simulation
------------------------

No operating point for the repeater die
   ngspice's gmin and source stepping did not converge for the full lane (and a transient start
   from the ``uic`` state stalled at the first step). The supplies now rise from 0 V, so the
   operating point is the trivial one, and the bond wires and the damping resistor are bypassed
   while they rise.

Package ringing at start-up
   The package (1 nH each way into 500 pF) rings near 160 MHz with a Q near 3. A 1.5 ns supply
   ramp left the die supplies swinging between 0.45 and 0.93 V for 10 ns. The die decoupling now
   has a damping branch (2 nF in series with 2 ohm) and the package is bypassed during the ramp.

Supply sag when the transmitters start
   When the nine transmitters of a die start, its supply sags about 14 mV and takes about 5 ns to
   recover through the package and the damping branch. The probe run and both halves of the PRBS
   run let 5 ns of data pass before any bit was read (2 ns now, with the supplies held: below).

Supply held on its running level at start-up (fixed)
   Released at the end of the ramp, the bond wires kept the current they took while the
   decoupling charged (about 15 mA: 2.5 nF charged in 0.5 ns draws 3.5 A through the bypass, and
   the wires share a little of it), and then took the die's running current only through the LC of
   2 nH and 2.5 nF. In a second-hop code run at typical (``benches/window.py`` deck of commit
   106c3c5, 10 ns, saves added) die 1's mean supply sagged to 686.4 mV at 3 ns and was still 1.6 mV
   under its running 693.2 mV at 5 ns; dies with no load rang with the trapped current alone. A
   dummy load equal to the running current did not help while the bypass held the wires' current
   fixed. The lane and second-hop decks now hold each die's supply on its running level until
   1.6 ns after the first clock edge (``lane.held_start``): an estimate of the die's load current
   (the supply current less the decoupling's, over 0.3 ns) sets a stiff clamp at the supply less
   the bond wires' drop at that current, and a drive in series with each bond wire brings its
   current to the estimate. On a one-die supply model the first version drove the wires to
   hundreds of mA, because the estimate took in the 3.5 A that charges the decoupling; the
   estimate now starts after the ramp and leaves out the decoupling's current, and holds its value
   from the release. In the same code run held to 1.8 ns after the edge, each die's supply stayed
   within 0.3 mV of its level at 6 to 8 ns from 1.3 ns after the edge on. Figures are now read
   from 2 ns after the first edge, not 5 ns: a code run of the window simulates 147 UI, not 179.
   The estimate's expression with its three ``pwl()`` gates written out failed ngspice's parse-tree
   check, so the gates are two nodes. The rxpeak, strobe, driver-and-coil and block-bench decks keep
   the release at start-up with their own short settling.

Parallel transistors evaluated one by one (fixed)
   The decks spend most of their time evaluating transistors (in a window code run, 53 of 63 CPU
   s loading the matrix), and a quarter of them only stand side by side: the delay lines' load
   fins, whose code bits the deck ties to the die's supply or ground, and the comparator's input
   fingers. The lane and second-hop decks now merge them (``parallel.reduced``): every subcircuit
   an instance reaches is copied with the ports that meet one net made one, and transistors with
   the same nets, model and length become one of their summed fins; a transistor with any other
   parameter (a mismatch shift, a multiplier) stays. The window deck fell from 1,347 transistors to
   1,031 and the lane deck from 1,861 to 1,543. Over 4 ns of a window code run at typical the
   merged deck took the same 5,688 Newton iterations and 1,417 time points, every saved node
   within 0.1 mV, in 56 CPU s against 63; the delay line alone at codes 14 and 49 delays an edge
   within 0.05 ps of the drawn one (``tests/test_parallel.py``). A 4 ps maximum step instead of
   3 ps saved 3 % of the iterations, a 2e-3 reltol 9 %, gear integration cost more and KLU stalled;
   none of those is used.

Time step collapse
   At the default abstol and vntol the lane, the delay-line bench and the strobe bench stalled in
   femtosecond steps. They run with abstol 1e-9 and vntol 1e-5. A run that still stalls is
   repeated under up to three other solver settings, each a separate counted run.

KLU stalled the lane
   With ``.options klu`` the lane's transient stalled at the first Tx pulses ("trouble at bw0")
   where the default solver ran on; the 1.3 times that KLU gave in short runs did not survive.
   The lane runs on the default solver. ``xmu=0.4`` was tried as well and gave nothing.

Kit flip-flop collapses the time step
   A strobe deck at fast stalled whenever the kit's DFFHQNx1 (its extracted RC netlist) toggled;
   without the flip-flops the same deck ran and took 29 s against 44 s. The lane's flip-flops (the
   deserialiser's first bits and the divide-by-eight) feed nothing that the lane reads, so their
   pin gates stand in for them (``spice/flop_pins.sp``), in the lane and the strobe bench. The same
   change removed a wiring slip: the lane's divide-by-eight fed its D from its own QN through an
   inverter, so it held instead of toggling.

Bond-wire node without capacitance
   The lane's probe run at slow stalled at 6.95 ns ("timestep too small", trouble with node bw2,
   the node between die 2's bond-wire inductance and its resistance) and, under the gear method,
   at 7.6 ns on the same node of die 0; the third solver setting ran, more slowly. With the bond
   wire's own capacitance, 50 fF at its die end, on every supply and ground wire, the same probe
   deck ran through at once in 400 s. It is in the lane deck.

Open aggressor coils
   Coils of the aggressor dies left open (their bridges absent) made the matrix singular. Quiet
   aggressors are now their bridges, enabled and idle.

Seven transmitters as one
   The other seven transmitters of a die are one transmitter of seven times the size (``m=7`` on
   every N, C and R line, since ngspice ignores m on an X line for OSDI devices), with the seven
   coils in parallel. ``benches/sharedtx.py`` at typical compared the die supply current of seven
   separate transmitters on one data stream with the shared one: mean 23.021 against 23.057 mA
   (0.15 %), rms 29.397 against 29.532 mA (0.46 %), 80 CPU s.

Lane run time (met in CI on 3290b80)
   The first full lane deck (about 7,000 devices) took 45 CPU seconds a bit. With the shared
   transmitters, the strobe loads as first inverters and leaner cells it had about 1,890
   transistor instances, 1,771 once the kit flip-flops became their pin gates. The
   lane bench at typical then took 3,628 CPU s for 127 bits, 28.6 s a bit, of which 811 s were the
   block benches of the timing model and 1,351 s a half that stalled once and ran again under the
   gear method (run ``lane_tt_3``, ``benches/lane.py`` at tt_0p70v_25c). With the kit flip-flops
   replaced by their pin gates no half stalled: 2,659 CPU s, 20.9 s a bit, 691 s of it the timing
   model's block benches, 27 minutes of wall time (run ``lane_tt_4``). With the bond wires' own
   capacitance as well, the lane in CI took 1,855 CPU s at typical (14.6 s a bit) and 1,473 s at
   slow (11.6 s a bit). Still against 8. With the idle coils damped and the shared receiving die
   the lane at slow made no error in 127 bits and took 2,501 CPU s, 1,202 s of it the two
   transistor runs (9.47 s a bit), with the machine loaded near 20 on eight cores (``make lane
   CORNER=ss_0p665v_95c`` on commit 5048c90). Its samplers' eyes were 0.312 UI at die 1 and 0.336
   UI at die 2, against 0.192 and 0.160 UI with the coils cut. With the lane deck's sources set as
   B sources at a 3.5 ps step (see the window deck's time points, below), the two transistor runs
   took 8.8, 7.1 and 10.2 CPU s a bit at typical, slow and fast in CI on commit 5fa46ad, against 9.6,
   7.3 and 11.9 on ae2434a; unchanged benches took 10 to 25 % more CPU in the later run, so the
   gain is larger than these figures show. Still against 8 at typical and fast.

   The strobe's spacing trims (two ``dqs_trim`` cells a die) and the comparator's steering add
   about 17 % to a lane deck: a 30-bit lane deck at typical took 109 CPU s on the trimmed design,
   96 CPU s with both trim cells cut to two inverters and 93 CPU s on the sources of ef21607
   (scratch decks, the machine otherwise idle). A first clean-clone CI run of the trimmed design,
   on a commit that did not land, read 8.36, 6.66 and 10.71 CPU s a bit with another bench
   beside it and had not finished after 140 minutes, its flow alone at 7,794 CPU s. With the
   flow's threads sleeping at barriers (``OMP_WAIT_POLICY=PASSIVE``) the run on 3290b80 read
   5.21, 4.15 and 6.46 CPU s a bit, the flow 3,940 CPU s, and ended in 79 minutes; the other
   benches fell by 20 to 40 % too, so the earlier run's load, not measured apart, is part of the
   difference. The lane row is met in that run; CI's own time is not (``ci_cpu``).

Codes placed off the eye
   The first lane made 64 errors in 127 bits at die 2 with 0.2 UI eyes open at both samplers: the
   probe run read the eye against the even sampler's buffered clock and assumed a 5 ps decision
   delay, while the odd sampler's clock came through an inverter and decided 55 ps after its edge.
   The lane now takes its codes from the timing model (``sarcoilrelay/model.py``), which uses each
   sampler's measured decision instant, the measured delay-line table and ``clk_split``, and the
   hop delays measured in a quiet probe run at the die's own settled supply.

Block benches on an ideal supply
   Codes placed from block benches alone, on an ideal 0.70 V supply, put both samplers 15 and 9 ps
   late in the lane, whose die supplies settle about 7 mV lower. The probe run now measures the
   strobe and data arrival in the lane itself, and the model takes the delay line and the sampler
   at the die's settled supply.

Behavioural stand-ins
   The lane deck was first assembled on behavioural stand-ins (B sources and ideal delays). The
   stand-ins stalled ngspice's time step within the first picoseconds of the lane run, in every
   form tried, so the deck was closed on the transistor cells directly and the stand-ins were
   dropped.

Window sweep at fixed codes
   Six codes fixed at the model's edge codes and one either side could not find an edge that the
   model misplaced by more than a code. At typical the model put the edges at codes 32 and 44;
   code 32 made 96 errors in 127 bits, its samplers 25 ps ahead of the eye centre, and the span
   ran from 33 to 46, so the fixed codes 31 to 33 and 43 to 45 would have read 33 to 45 and
   missed code 46 (``benches/window.py`` at tt_0p70v_25c, first run and the run after it). The
   bench now searches each edge from the model's code, two codes then one, each edge on its own
   worker.

Window bench out of CI (fixed)
   The second-hop deck now launches from die 1's SR latch inputs through a source resistance,
   shares its receiving die with the lane, and brackets each edge of the window with a passing and
   a failing code run in parallel. At slow and typical the placed relay model found both edges in
   one round of four codes, and at fast the low edge took a second round. A code run simulates
   about 191 UI, 40 of them settling, and every code compares 127 bits, the failing ones too,
   because no clean way was found to stop a run at its first error. One window cost 4,790 CPU s at
   slow and 5,033 CPU s at typical (``benches/window.py`` on commit 5048c90, with the machine loaded
   near 20 on eight cores), of which about 1,350 s were the model's block benches.

Window deck's time points at source corners (fixed)
   Half of the window deck's time points were shorter than 1 ps: ngspice sets a breakpoint at every
   corner of a PWL source and restarts its step small there, and die 1's return-to-zero latch
   inputs, the clocks and the neighbours' and aggressor's data put about 12 corners in every UI
   (81.5 points a UI against 44 to 48 in the lane's decks). The deck's PWL sources are now B
   sources through the same points (``deck.without_breakpoints``), which set no breakpoints, at a
   3 ps maximum step. Over the first 4 ns of a slow code run (scratch copies of the code 16 deck of
   commit 5048c90), against a reference at a 0.5 ps step, die 2's clock edges came 3.1 ps late
   with the PWL sources at 4 ps (120 CPU s), 3.2 ps with B sources at 3 ps (63 CPU s), 2.2 ps at
   2.5 ps and 5.4 ps at 4 ps; the offset was the same on every edge. The same check over the first
   3 ns of a slow lane deck (a copy of the lane's run at code 0 of commit 5048c90) gave 3.4 to
   4.2 ps with its PWL sources at 4 ps (1,046 time points), 4.2 to 5.3 ps with B sources at 4 ps
   (789), 3.5 to 4.4 ps at 3.5 ps (879) and 2.6 to 3.3 ps at 3 ps (1,012). The lane's deck has
   fewer corners, so it gains less; it now uses B sources at 3.5 ps. Standalone (``benches/lane.py
   CORNER`` on commit 226f6aa, two lane benches sharing the cores) it made no error on the same
   codes as before, 38 / 24 at typical and 33 / 18 at fast, and its two transistor runs took
   8.07 and 9.42 CPU s a bit against 9.61 and 11.88 in the CI run on ae2434a. The model's pulse-response runs send 64 bits after settling,
   not 127: refitting the lane bench's 127-bit runs at slow over their first 64 bits moved each
   response by at most 1.9 mV, inside the fit's rms residual. With both, the window at slow took
   2,778 CPU s (2.64 CPU s a simulated bit, 772 s of it the block benches, clock and probe runs)
   and gave the same codes and errors as before: 16 to 26 error-free, code 15 with 3 errors and
   code 27 with 111 (``benches/window.py ss_0p665v_95c`` on commit 106c3c5, the machine loaded
   near 8). The same commit took 3,373 CPU s at typical (one round), 5,509 CPU s at fast (two
   rounds, seven codes) and 4,449 CPU s at slow with the wire loads doubled (two rounds, eight
   codes), with two or three such benches sharing the eight cores. The four windows that
   ``signoff/relay.toml`` would run come to about 16,000 CPU s; CI without them took 12,845 CPU s
   and 1,973 s on commit ae2434a (13,364 CPU s and 2,004 s on 5fa46ad), so with them it would take
   60 to 70 minutes on eight cores, and the bench stays out of the configuration.

   With the supplies held at start-up and the parallel transistors merged (both above), four
   trailing bits instead of twelve and two codes an open edge in the second round, the window at
   slow took 2,451 CPU s (753 s the block benches, clock and probe runs, 1,698 s four codes, 13
   minutes wall with the machine otherwise idle) on the sources of commit b43fc9e, against 2,778
   on 106c3c5: a code run costs about 425 CPU s, not 500. Scaled from those, the four windows come
   to about 11,000 CPU s, and CI would take about 22,000 CPU s, 50 to 55 minutes on eight cores
   with the load seen in CI; that is still too near the hour, so the bench stays out. Stopping a
   failing code at its first error would save little: the failing codes next to an edge made 2 to
   4 errors, at bits 66 to 115 of the 127 on commit 106c3c5 (83 and 96 at fast, 85, 97 and 103 at
   typical), so a failing run finds its first error past the middle.

   Those CPU figures were read with other benches sharing the cores, and they overstated the cost
   by more than two times. Alone on the idle machine, ``signoff sim signoff/relay.toml window
   --corner ss_0p665v_95c`` on the sources of commit 277d539 ran the window at slow in 1,028 CPU s
   (317 s the block benches, clock and probe runs, 711 s four codes, 1.12 CPU s a simulated bit)
   and 319 s of wall time, and the point with every wire load doubled beside it in 1,750 CPU s
   (two rounds, eight codes, 1.13 CPU s a bit) and 505 s. The bench is now in
   ``signoff/relay.toml`` at every corner, and CI prints its rows.

Window split by one code with the wire loads doubled (fixed)
   At slow with every estimated wire load doubled (``benches/window.py ss_0p665v_95c --wire-scale
   2`` on commit 106c3c5) codes 16, 17, 28 and 29 made no error in 127 bits, code 27 made 4 and
   codes 14, 15 and 30 made 101, 13 and 26. The edge search walked outward from the innermost
   passing code, so the high edge went on from 28 past the failing 27, and the bench stopped on a
   failing code between passing edges ("two spans"). The placed model also had a hole (its passing
   codes were 17 to 27 and 29). The delay-line bench at slow with doubled loads (``signoff sim
   signoff/relay.toml delayline --corner ss_0p665v_95c --at wire_scale=2`` on commit 9c6b44b, 153
   CPU s) found no reversal and steps of 3.8 to 3.9 ps; what makes code 27 fail while 28 passes
   was not found. An edge whose innermost code fails now lies further in, whatever passed beyond
   it, and a code that passes beyond a failing edge code is printed as outside the window. On the
   sources of commit 4f66516 (the same command, the machine loaded near 4) the second round ran
   codes 25 and 26 (both error-free) and 14 and 15, and the window is codes 16 to 26, 0.312 UI
   against 0.25, with code 28 outside it; the model gave 17 to 27, 0.0 % off, centre 0.031 UI. It
   took 3,270 CPU s (eight codes, 1.88 CPU s a simulated bit) and 15 minutes.

   With the supplies held at start-up, the stretch row reads 0.249 UI against its 0.25 in CI on
   commit a27a3ff: codes 17 to 25 error-free, code 16 with 11 errors, code 26 with 2, codes 15 and
   27 with 98 and 30, two rounds of eight codes and no code passing outside; the placed model put
   its worst phase at 3 (at 0 without the doubled loads) and gave codes 18 to 26, 0.0 % off and
   0.031 UI off centre. Die 1's launching edges sat 212 and 344 ps after the clock against 158 and
   288 ps with the plain loads. The row is a stretch row and is printed as a miss; why the doubled
   loads cost a code was not separated.

Window at slow: attempts
   The specification asks for 0.35 UI at slow. The plan budgets 0.40 UI, and the coil-side eye at
   the worst aggressor phase is near 0.31 UI, so the lobe's edges must sharpen as well as the lobe
   widen. A superposition of the lone received pulse over PRBS7 with the aggressor at 0.368 of it
   (a scratch estimate on the driver-and-coil bench's lone-pulse run, not kept) gave a coil-side
   eye at the worst of eight phases of 0.304, 0.340, 0.348 and 0.344 UI for pulses of 48.8, 63.7,
   69.1 and 81.7 ps at slow, with the quiet eye 0.424 to 0.472 UI. The aggressor takes about
   0.12 UI at every width. The same estimate found no gain from the Tx current's decay path (the
   bridge's 30 ohm idle resistors at 1 and 60 ohm gave 0.312 and 0.304 UI at tap 0, and 15 and
   60 ohm gave 0.340 UI at tap 1, as 30 ohm does), from the front end's 165 ohm damping resistors
   (120 and 220 ohm gave 0.300 and 0.268 UI at tap 0, 140 and 190 ohm gave 0.344 and 0.336 UI at
   tap 1) or from its 10 ohm route resistors (2 ohm gave 0.340 UI at tap 1).

   1. The idle coils damped, tau tap 0 (48.8 ps): 0.312 UI at slow, codes 16 to 26 error-free in
      127 bits each, code 15 with 3 errors and code 27 with 110 (``benches/window.py
      ss_0p665v_95c`` on commit 5048c90, 4,790 CPU s, 76 minutes wall at a load near 20). The
      placed model predicted the same codes, so the agreement is 0.0 % and the centre error 0.000
      UI. The energy at typical is the lane's in CI.
   2. Tau tap 1 (63.7 ps at slow) by the bench's target width (a scratch copy of commit 5048c90
      with the wanted pulse at 0.51 UI): 0.280 UI, codes 17 to 26, codes 16 and 27 failing with 4
      and 3 errors (7,106 CPU s, two rounds, eight codes). The model predicted codes 18 to 28
      (0.311 UI), 11.1 % off. The wider coil-side eye of the estimate did not reach the
      samplers; the design review found 28 % of the Tx current left at the next bit at this tap,
      and the cause of the narrower window was not separated further. The design keeps tap 0.
   3. Tau tap 1 with the front end's damping resistors at 140 ohm was started beside the second
      and stopped unfinished for time; the estimate above gave it 0.344 UI against 0.340 UI, no
      real gain.

   The row stays pending with two recorded attempts. In CI on commit a27a3ff, with the window
   bench in the configuration, the window at slow is 0.280 UI, codes 17 to 26, code 16 failing
   with 3 errors and code 27 with 29, the model the same (0.0 %, centre 0.000 UI); the placed
   model gives 0.280 UI at its phases 0, 3 and 4, 0.373 UI at phase 1, and 0.405 UI with the
   aggressor quiet. No third attempt was run: the estimate above gives the front end's damping
   nothing on top of the longer pulse, and the aggressor's phase and the crosstalk ratio, which
   the model favours, are new circuits of their own. With the supplies held at start-up (above)
   the same design reads 0.280 UI at slow, codes 17 to 26, code 16 failing with 3 errors and code
   27 with 29 (``benches/window.py ss_0p665v_95c`` on the sources of commit b43fc9e, 2,451 CPU s);
   the placed model predicted the same codes (0.0 %, centre 0.000 UI). The 0.312 UI above were read
   from 5 ns after the first clock edge with die 1's supply still 1.6 mV under its running level.

   The aggressor's share, on the present design with the strobe's spacing trims (``make -j2
   window-aggressor`` on the sources of 3290b80 with the bench's ``--aggressor`` choice, which
   only picks the deck's aggressor case; the sign-off run at the worst phase is ``window`` in CI on
   3290b80; all three at slow, tau tap 0, 127 bits a code):

   ==========================  ===========  ============  ==================  ===================
   aggressor                   window       codes         placed model        run
   ==========================  ===========  ============  ==================  ===================
   quiet                       0.343 UI     20 to 31      0.343 UI, 21 to 32  2,503 CPU s, 2 rounds
   model's best phase (0)      0.280 UI     21 to 30      0.311 UI, 21 to 31  2,047 CPU s, 2 rounds
   model's worst phase (2)     0.187 UI     24 to 30      0.218 UI, 24 to 31  CI, 2,340 CPU s
   ==========================  ===========  ============  ==================  ===================

   So the aggressor takes 0.156 UI at its worst phase and 0.063 UI at its best, and the quiet
   window itself is 0.343 UI, under the 0.35 UI row: no aggressor lever alone can meet the row on
   this design (0.405 UI quiet in one run on 11ff160's sources, before the trims). The two runs
   ran side by side, each on four workers, the machine otherwise idle but for one strobe bench
   run; 12.5 minutes of wall each.

Sampler while its input reverses (the model kept as it is)
   The window is closed from the right by the bit's own second lobe, which reaches the samplers
   shortly after their clock. The sampler bench's reversal case holds a level of 20 mV at the pins
   through the clock and then reverses it to a lobe of the opposite sign, 0.5, 1, 2 and 4 times
   the level, and finds by a bracketed search where the decision flips (both signs averaged, so the
   offset cancels); ten held cycles beside it decide their level every time. The flip times after
   the clk pin's crossing, against the aperture centre on which the model decides:

   ===========  ========  =======  =======  =======  =======  ===========================
   corner       centre    0.5      1        2        4        model keeps, sampler does not
   ===========  ========  =======  =======  =======  =======  ===========================
   typical      7.4 ps    5.2 ps   7.2 ps   9.3 ps   11.5 ps  4x at 10 ps
   slow         9.9 ps    7.1 ps   9.7 ps   12.3 ps  14.9 ps  2x and 4x at 10 ps
   fast         5.5 ps    3.8 ps   5.5 ps   7.2 ps   9.0 ps   none
   ===========  ========  =======  =======  =======  =======  ===========================

   So a lobe arriving 20 or 30 ps after the clock never moves a decision at any corner, and one at
   10 ps moves it only when it is twice the level or more at slow (four times at typical); the
   model, deciding on the level at the centre, is wrong by at most 5 ps of arrival, in those cases
   only, and never pessimistic (``benches/sampler.py CORNER --no-trim`` at each corner on the
   sources of commit 3290b80 with the reversal case added, 12.5 CPU s a corner for the case, the
   machine loaded by a CI run). The model's point sample is kept; whether the lane's own second
   lobes reach twice the level within 10 ps of the clock at slow was not read from the decks.

Crossed corners
---------------

Each block's shortest bench ran once at four crossings of the specification's ranges (``make
crossed``; the README has the table). What failed there is listed, not yet mended.

Front end with no operating point (fixed)
   Before the Rx coils were cut, the sampler bench's front-end decks found no operating point at
   slow and cold (ss, 0.665 V, 0 C) and at slow with R and C 20 % low: the idle NMOS damping switch
   sat between two floating coil ends. The cut-coil front end, whose PMOS switch and 1 kohm tie the
   halves, runs at all four crossings.

Pulse width and residual at the crossings (not fixed)
   At slow and cold the driver-and-coil bench finds no tau tap inside 45 to 55 ps (its nearest is
   44.8 ps, tap 0), and 10.6 % of the Tx current is left at the next bit; at fast with R and C 20 %
   high the residual is 10.6 % too. At slow and cold the four taps give 44.8, 57.5, 62.1 and
   72.8 ps, so the range 45 to 55 ps falls between the first two taps. A tap between them is the
   next step; it is not built.

Comparator bench at slow with fast passives (not fixed)
   At slow with R and C 20 % low the comparator bench stopped: only 12 of 31 test edges were
   answered within its 65 ps window (63.4 ps of delay at slow and cold). Whether the comparator or
   the bench's window is at fault was not found.

Received peak at slow: attempts
-------------------------------

The specification asks for a first-lobe peak of 100 mV at slow, worst PRBS7 bit with the aggressor
at the worst of eight phases (``rxpeak``). The analysis in the design review gives about 107 mV at
best for the three-site channel (185 mV isolated, 0.368 aggressor, +-4 % spread).

1. First cut, return diagonal and closed idle coils: -128 mV worst (sign flipped by the
   aggressor), 61 mV with the aggressor quiet (``rxpeak`` at ss_0p665v_95c in CI).
2. No return diagonal, idle through about 90 ohm a side, tau tap 0 (49.3 ps): 31.4 mV worst at
   phase 5, 66.9 mV quiet (``benches/rxpeak.py`` at ss_0p665v_95c, 457 CPU s). The lone lobe is 114
   mV at slow and the lobe spread 2.44, both from the idle nested Rx coil's ring.
3. Idle nested Rx coils cut at the middle turn by a 384-fin PMOS with 1 kohm across the cut, and
   nested Rx coils at the aggressors' sites as well: 31.3 mV worst at phase 0, 85.8 mV quiet
   (``benches/rxpeak.py`` at ss_0p665v_95c, 521 CPU s). The cut raised the quiet worst bit from
   66.9 to 85.8 mV, but the aggressor now carries its own ringing nested coil and takes 54 mV off
   it at the worst phase. The lone first lobe is 125 mV at slow and the spread 2.40 against the
   185 mV and 1.08 that the budget of 107 mV assumes. The peak is now taken in the expected
   direction, so a larger opposite excursion in the lobe window no longer reads as a flipped bit;
   this run and the driver-and-coil runs above use that extractor. The row stays open at 31.3 mV.
   A scratch copy of the same bench with every nested idle front end held active instead (Rxen
   high, the coil whole and damped to Q 0.73, aggressors' included) gave 56.0 mV worst at phase 0
   and 88.6 mV quiet (503 CPU s): damping the idle coils costs the lone lobe about a fifth but
   removes their ring, in the signal's coil and in the aggressor's.
4. Every transmitting DQ site's nested Rx coil held in its front end's receive damping, the
   neighbour lanes' transmitters driven as in the lane, and the peak read at the lobe's own
   instant (within 2 ps) instead of as the largest value over 0.4 UI: 50.8 mV worst at phase 0 on
   the second hop's receiver, 84.7 mV quiet and a mean lobe of 95.1 mV (``benches/rxpeak.py
   ss_0p665v_95c`` on commit 7ba6727, 619 CPU s with a whole-deck check at phase 0 that gave 50.4
   mV; load average 4 to 6 on eight cores). With the neighbours idle the same code gives 55.5 mV,
   so they take 4.7 mV. Typical gives 49.6 mV and fast 32.2 mV with the neighbours driven. The
   records of the first three attempts (``doc/attempts/``) give the analysis: the received
   voltage is capped at M/L_T x VDD and the aggressor two dies above takes a third of the lobe, so
   the row stays open with 50.8 mV as its best figure.

Logic
-----

Unknown transmit words from a port expression
   The PRBS7 generator's enable was written as ``source == SOURCE_PRBS`` in the instance's port
   list. Icarus drives X into a port whose expression names a package constant, so the generator's
   state went unknown in the first write slot and die 1 saw no PRBS7: every die flagged no input
   in the first training on the model, and the reset test counted unknown transmit words on every
   cycle after 2 us. The register write enable had the same form. Both are now assigned to a wire
   first, and the reset test stays at zero unknown outputs.

Framing window too short
   Write framing lasted 128 cycles, while a bit may need 16 slips of nine cycles each before its
   framing word shows, and then two frames to measure and check the word delays. Seven dies failed
   write framing in the first training on the model. The window is 256 cycles, which ends write
   training at 17.5 us.

Bench slower than the budget
   The first bench took 10 ms a cycle: nine dies read one 1152-bit word net, which Icarus
   re-evaluates for every reader on any change, and the checker looped over bits inside its
   clocked block, 160 us a checker a cycle. Each die now keeps its words in its own block, and the
   checker counts bits with whole-word sums (24 times faster on its own).

Training at fast with a single line change (fixed)
   On the model's parameters from ``benches/model.py`` at ff_0p735v_0c, the logic bench's plant
   stopped the ``train`` case before training began. It took the codes per UI for its word
   boundaries from die 1's line samples, and there the line changes only once, at code 37 (2.97 ps a
   code against a 125 ps UI, 187 ps in all). The plant now takes each bit's word boundary from the
   model's line delay at the code over the UI, from a random phase. Training then finished at 17.5
   us (the ``train`` case alone on those parameters), but ``line_cal`` needed two changes. Every die
   raised the line flag and took tau tap 2 from the default of 40 codes per UI where the driver
   wants tap 3, and its deskew had no codes per UI to join an eye cut by the range ends. A single
   change at code c now bounds the codes per UI from below by the larger of c and 64 - c, the
   default applies where it is larger, and only a line without any change raises the flag.

Tau taps moved by the clock's duty (fixed)
   The logic counts one UI between a rising and a falling crossing, so the rebuilt clock's duty
   and the line's rise-fall skew move its count. On the model's parameters from the three corners
   die 8 reads 34 codes at slow and 43 at typical (true figures 32.2 and 39.3), which the bounds
   of 34, 36 and 42 put on taps 1 and 3 instead of 0 and 2. The bounds are now 35, 37 and 44 with
   a default of 44, and every die of the three models takes the tap that the driver-and-coil
   bench wants at its corner. The margin is thin, as the section on the training timeline in the
   relay logic's description explains.


Flow of the logic
   A first trial of ``relay_die`` through the OpenROAD flow (an earlier configuration at 50 %
   utilisation, 20 ps of hold uncertainty and a 20 ps hold margin) inserted 2,656 hold buffers for
   1,543 endpoints and took 4,822 CPU s, the detailed router 990 s of wall time; it routed clean
   with +16.5 ps of hold slack at fast (routed logic). One edge launches and captures a hold path,
   so the strobe's jitter cancels there: the SDC now takes 5 ps of hold uncertainty beside the
   5 % derate, the flow a 10 ps margin and 40 % utilisation. The flow then inserts 24 hold
   buffers, all for the fast corner, and takes 3,866 CPU s alone (``make flow`` on e6a4be2).

One-corner flow fault not caught (not fixed)
   With the flow synthesising and repairing at the slow library only
   (``faults/flow_one_corner.patch``), no hold violation is found at slow and the routed logic
   holds +3.9 ps of hold slack at fast and +20.0 ps at slow (the fault's rerun in CI on dc0d340;
   a trial that also dropped the hold margin gave the same design). The fault leaves a correct
   design, so ``flow_hold_slack`` passes under it; it stays planted and in ``signoff/pending``.

Damping fault lost on the model's row (listed; planted again on the strobe's row)
   With the front end's damping a decade high (``faults/rx_damp_decade.patch``), the model bench
   at slow took ``margin_slow`` to 0.000 UI before the strobe trims (CI on 77d56ed). On the
   trimmed strobe path its rerun stops with an error, no strobe run of the model's block benches
   reaching die 2 on every pulse, and signoff counts a row with no value as not caught, so the CI
   run on 3290b80 ended SIGNOFF FAIL on the faults. The entry stays and is listed in
   ``signoff/pending``. The ringing strobe front end is what the patch breaks first, so the same
   patch is planted again on ``strobe_missing``: a run of the strobe bench at slow on the patched
   sources of 3290b80 left 84 pulses untoggled (none on the clean sources), and the fault's rerun
   in CI on 7cba459 left 84, 84 and 49 at typical, slow and fast, caught.

Deserialiser short of the bit clock at slow (fixed)
   Through the flow at a 250 ps bit clock, the deserialiser's pair-count decode fanned out to the
   64 load muxes of its four word registers, and setup failed by 81.4 ps on 66 endpoints at the
   slow library (+40.1 ps at fast; the flow on the uncommitted tree on top of 11ff160, 716
   cells). The even and odd inputs now feed a 16-bit shift register only, a one-hot write enable
   registers ``pair == 7`` with the pointer's index, and the held word is copied from the shift
   register one bit-clock edge later. The flow then gives +14.6 ps at slow and +79.0 ps at fast
   (``make flow`` on the same tree, 551 cells). The worst path is now the decode into that enable.

Crossing bound ignored by the timer (fixed)
   A first ``set_max_delay`` on the deserialiser's Gray pointer named flip-flop output pins as
   its start. OpenSTA takes no pin of that kind as a startpoint and dropped the bound, which left
   two synchroniser inputs unconstrained. The flow bench's new count of unconstrained endpoints
   read 2, and the bound now starts from the pointer's cells.

Router passes after cell padding
   One site of cell padding in placement, at a placement density of 0.60, left the router with
   5,069 violations after its first pass (5,252 before) and none after its seventh, as before;
   the detailed router took 2,668 of the flow's CPU s (``make flow`` on the tree of the reset-less
   data path). Padding did not cut the router's passes, so the cost saved comes from the 1,803
   flip-flops that lost their reset and tie cell.

Relay model
-----------

Even and odd eyes apart at slow
   The bit-by-bit model at slow (``benches/model.py`` at ss_0p665v_95c) gives a 1e-12 eye of
   0.129 UI for the worst single sampler, but at dies 4 and 6 no span of one delay code keeps
   both samplers of a bit within their own 1e-12 eyes for some aggressor phases, so
   ``margin_ui`` is 0 against 0.15 UI (die 1 0.125, die 2 0.113, die 3 0.041, dies 7 and 8,
   with no aggressor above them, 0.25 UI). Two strobe runs of the block benches give a hop duty
   gain of 0.72 and -2.4 ps added a hop, so the high phase of the rebuilt clock is 6 to 7 ps
   short by die 4. Each die launches on both edges of its clk_e and samples on clk_e and clk_o,
   so the bits it launches alternate long and short while the next die's samplers alternate too,
   and at die 4 (bit 0, phase 4) the even eye runs from -14.5 to 5.9 ps and the odd one from 9.3
   to 30.1 ps about their own instants. With the duty error set to zero in the same parameters
   both eyes sit within a picosecond of each other and the shared span returns. The aggressor
   two dies up takes about 10 ps more from each eye. Not repaired: the fix is the strobe hop's
   duty transfer (``strobe_duty_gain`` and ``strobe_duty_added`` stand open in
   ``signoff/pending``). At typical the same figure is 0.180 UI.

Pulse fits on a shared machine
   The least-squares pulse fits of the model bench took 26 s each instead of 0.9 s with numpy's
   threaded BLAS on eight busy cores, and used more cores than the bench may. The model bench and
   the tests now set one BLAS thread before numpy loads.

Model bench on the cut Rx coils
   Once the Rx coils were cut at the middle turn, the model bench stopped twice at typical. Its
   ``.noise`` named the coil's induced source ``vemf_p``, which now exists once for each half, and
   its neighbour shares looked for one coupling into the whole receiver, which now couples through
   two windings. The noise input is one half's source (only the output noise is read), and each
   transmitter's share is the sum over both windings of k sqrt(L_T L_w), with a test on a cut
   receiver of known couplings.

No code at fast
   At fast (``benches/model.py`` at ff_0p735v_0c, after the comparator was moved to the falling
   crossing) two strobe runs give a hop duty gain of 1.26 and 1.75 ps added, the rebuilt clock's
   duty reaches 64.9 % at die 8, and ``margin_ui`` is 0: some bits of the upper dies have no code
   that passes both samplers. The bench then stopped on a die whose launcher had no code. Such a
   die now counts as wrong throughout, and a stack that the logic cannot train prints no
   ``training_us``. The duty transfer itself stands open with the strobe rows.

Model's codes off the lane's
   The bit-by-bit model, trained on its own block benches, put die 1's code at 7 and die 2's at
   28 at typical (``model`` in CI), where the lane passed at 38 and 23. Measured against a quiet
   run of the lane at code 32 (scratch comparison of the CI figures), the model's comparator
   fired 5 to 12 ps early, its line at code 32 was 4 to 14 ps short, and each hop's eye arrived
   4.5 to 9.5 ps early at typical, slow and fast. The block benches each have their own supply,
   loads and comparator seeds, while the lane has the package, the die's droop and nominal
   comparators. The lane bench now places the model against its own probe run (fire, hop,
   toggle, the line at the probe code and each hop's eye after its launching edge; the responses
   and the line's code-to-code steps stay the model's), and the logic trains on the placed model.
   At typical and slow the logic's codes were then within one code of the timing model's, and the
   lane made no error (``benches/lane.py``).
