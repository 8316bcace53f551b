Design review
=============

This table follows the design review of the plan. Its first findings (1 to 13) came before any
design work, from the specification and the plan alone; a second pass added the cases R1 to R5,
the review of the first transistor lane and of the revised plan added findings 14 to 32, and the
review of the lane at three corners added findings 33 to 59.
Each finding below has the case that fails, its severity, what the design does about it and the run
that covers it. A finding whose run does not exist yet says so, and its part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At slow, k = 0.11 with 5 nH and 1.7 nH coils gives at most 125 mV loss-free, 95 to 109 mV
       once a 0.30 to 0.34 aggressor is subtracted, below the 100 mV row after switch drop and
       bounce.
     - high
     - Coils re-cut to Rx 330 um, 4 turns, and Tx 260 um, 2 turns, for M/L_T of at least 0.30.
       Peaks are judged on the worst PRBS7 bit with the aggressor at the worst of eight phases.
     - ``rxpeak`` at slow (row ``rx_peak_slow``); the channel generator's k table
   * - 2
     - A damping resistor closes the Rx coil nested round a driven Tx coil (nested k near 0.5), and
       that loop takes 10 to 25 % of the field above 8 GHz.
     - high
     - ``rx_frontend`` switches its damping and bias out with Rxen, so idle Rx coils are open.
     - ``rxpeak`` and ``lane``: every nested idle coil is in the deck with its front end or
       H-bridge switched off
   * - 3
     - About 20 mA in a 1.7 nH coil needs 52 ohm to fall to 10 % in the 75 ps gap, while the drive
       loop must stay below 34 ohm, so current carries into the next bit and the first lobe spreads
       0.51 to 1.20 over PRBS7.
     - high
     - First cut: a return diagonal. Replaced (findings 14 and 18): no return diagonal, the coil
       idles through about 70 ohm a side.
     - ``txcoil`` at every corner (row ``tx_residual``: 13.2 / 17.0 / 9.7 % at typical, slow,
       fast, open at typical and slow); lobe spread 1.24 / 2.44 / 1.24
   * - 4
     - The strobe aggressor couples 60 mV against +-30 to 45 mV trip points, with 27 % undershoot
       and an untrimmed 21 mV offset sigma: 4 to 17 % of dies toggle falsely.
     - high
     - DQS on four sites (aggressor 330 um away), 250 mV strobe peak, +-120 mV trip points, a
       comparator whose matched devices are built of parallel instances, Rx Q near 0.7.
     - ``strobe`` over 20 seeds and eight aggressor phases at every corner (rows
       ``strobe_toggles``, ``strobe_samples``)
   * - 5
     - A read turnaround drops Rxen on the selected die's strobe site, stopping its strobe and
       logic clock and those of every die below.
     - high
     - The strobe always runs up; reads come down the DQ sites, retimed by the up-going strobe
       with a second set of codes. Sleep never stops the strobe relay.
     - ``logic`` case ``write_read_training``: writes trained, then reads from die 8 down after
       the turnaround, both error-free on the typical model
   * - 6
     - Deskew waits for PRBS with no time-out and keeps the first passing code, so a die with no
       open code hangs every die above it unflagged.
     - high
     - Fixed 2 us slots from the end of calibration, a full 64-code sweep, the centre of the widest
       span, a "no input" flag at the slot end.
     - ``logic`` case ``no_passing_code`` at die 3 (die 3 flags no pass, dies 4 to 8 no input,
       all by 17.0 us); no case at die 8 yet
   * - 7
     - The line covers up to 3 UI at slow, so several spans pass; centring between the first and
       last pass lands on a closed code in 42 % of phases at slow and 94 % at fast.
     - medium
     - Centre of the widest span; codes per UI from the line calibration: the spacing of two
       changes of its reading, or with one change a lower bound combined with the default.
     - ``logic`` cases ``write_read_training`` and ``spans_and_framing``, whose check takes the
       centre of the widest passing span from the model, on the typical model; the ``train``
       case on the fast model in ``tests/test_logic.py``, whose line changes once
   * - 8
     - Loads on one inverter output skew rising against falling edges by 1.47 ps per code, 31 ps
       by code 21, so even and odd sampling drift apart.
     - high
     - Loads on both nodes of every stage, binary-weighted per code bit, and an inverter halfway.
     - ``delayline`` rise and fall tables: skew at code 63 0.40 / 0.77 / 0.81 ps at slow,
       typical, fast; row ``line_even_odd``
   * - 9
     - The model is checked on window width alone; a 25 ps centre error passes while the lane
       fails on the logic's codes.
     - medium
     - Model delays from benches with the lane's supply model; the centre is held too.
     - ``window`` in CI on commit a27a3ff, the relay model placed on the deck's own probe: centre
       error 0.000, 0.000 and 0.024 UI, windows 0.0 % apart at typical, slow and fast
   * - 10
     - A one-bit lane understates supply bounce (nine H-bridges a die) and own-die and neighbour
       coupling.
     - medium
     - The other seven transmitters of each lane die switch on shifted PRBS7 through the package
       model; neighbour terms are in the channel model; sites two diameters apart.
     - ``lane`` at typical (the other transmitters share the controller clock's phase, to keep
       the run short); at slow with the corners
   * - 11
     - The window target was one step above its row, reading it from passing codes loses up to a
       step each side, and ideal capacitor loads spread the step 2.5 times over corners.
     - medium
     - Window target 0.45 UI; MOS-gate loads; slow step 4.5 ps, fast range 170 ps.
     - ``benches/delayline.py`` at slow and fast; ``benches/window.py`` at typical (0.332 UI);
       at slow the samplers' window was 0.160 UI at two codes run outside the bench
   * - 12
     - Switches near 5 ohm need 150 to 300 fF of gate each, 0.15 to 0.3 pJ a bit on top of the
       coil current.
     - medium
     - Switches near 10 ohm; part of the coil energy returns through the ramp down.
     - ``lane`` energy at typical (row ``energy_typical``): 0.415 pJ per bit, of which the Tx
       takes 0.330 pJ (``lane`` in CI)
   * - 13
     - 40 lane runs at 5 CPU minutes, before block benches and faults, does not fit the CI budget.
     - medium
     - One lane run timed first; sweeps in parallel batches seeded by the model; each bench prints
       its CPU time and CI prints them all.
     - CI log: ``cpu_s`` of every bench run and the wall time; see finding 25

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Codes trained at 0 C drift at 95 C: one hop's latency moves about 42 ps, and a read is
       sampled on the earlier strobe, so the drift adds instead of cancelling and leaves less than
       the 28 ps on each side of a centred 0.45 UI window.
     - high
     - Retrain both code sets on command and after a set temperature change; model cases that
       train cold and run hot, reads and writes.
     - ``model``: trained at 0 C and run at 95 C, 499 write errors and no read error in 8,128
       bits at typical (model estimate); ``logic`` case ``temperature_retraining`` retrains and
       runs clean afterwards
   * - R2
     - A die in Sleep only sees the strobe, which carries no command, so it can never be woken;
       a die's training flags never reach the controller.
     - high
     - A low-speed command and status path that stays on in Sleep; the logic bench selects,
       wakes and reads flags only through it.
     - ``logic`` cases ``sleep_and_wake`` and ``flags_over_sideband``
   * - R3
     - Bits that train on different passing spans land on different word boundaries; the PRBS
       checker locks to any phase and hides it.
     - medium
     - A framing word after deskew, each gearbox slipping until all eight bits align; a bench
       case comparing non-PRBS words across DQ[7:0].
     - ``logic`` case ``spans_and_framing``
   * - R4
     - Withdrawn as wrong (finding 17): at slow the comparator toggles on the first lobe, not on
       the return lobe.
     - none
     - With the strobe rebuilt by a toggle on every die, the relay's sense no longer matters.
     - ``strobe`` at every corner
   * - R5
     - The window bench uses one aggressor phase, possibly a mild one; a 30 ps aggressor shift
       takes a 0.44 UI window to 0.35 UI.
     - medium
     - The model picks the worst of eight aggressor phases for the second hop, and the transistor
       sweep runs there; margin too.
     - The model runs every hop at eight aggressor phases and reports the worst (phase 7 for the
       window at typical). The window bench sweeps its codes at the worst of the eight phases of
       the bit-by-bit model placed on its own probe run.
     - ``model`` and ``window`` in CI at every corner (commit a27a3ff: the window at phases 6, 0
       and 0 at typical, slow and fast, and 3 at slow with doubled wire loads)

Found in the first lane
-----------------------

These came out of the first transistor runs, not out of a review; they change the plan, so they are
kept here with the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - An idle Rx coil left open resonates near 10 GHz with Q near 80. Nested round a driven Tx coil
       it rang at 1.5 V and reradiated into the receiver one die up (0.7 V of ringing on a 0.2 V
       lobe), and it left 49 % of the Tx current at the next bit.
     - high
     - ``rx_frontend`` closes about 1.1 kohm across an idle coil. The ring dies in two cycles; the
       loop takes a few per cent of the field, where the active damping took 10 to 25 %.
     - ``lane`` and ``rxpeak`` (every idle Rx coil has its front end)
   * - L2
     - The Rx front end's common mode came up through a 20 kohm divider into several hundred fF of
       pads and gates, about 10 ns. The strobe comparator worked only while its input common mode
       passed through part of that range, and the sampler's eye moved over the run.
     - medium
     - Divider 2.9 and 6.8 kohm (70 uA), about 1 ns. The same settling applies after every Rxen
       change, such as a read turnaround.
     - ``lane`` probe run; the settling after a read turnaround is not run in transistors yet
   * - L3
     - The strobe arrives at die 1 with about 140 mV peaks at typical, not the plan's 250 mV, against
       comparator trip points of +-133 mV: the comparator stopped toggling once the front end had
       settled.
     - high
     - The comparator now fires at about 80 mV on the first lobe and re-arms on a timer (80 / 85 /
       79 mV at typical, slow, fast). The strobe peak itself is short of the plan.
     - ``strobe`` at every corner; ``benches/hyst.py``; ``lane``

Review of the first transistor lane
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - The idle Rx coil nested round the driving Tx coil rings near 10 GHz, couples 0.52 to the Tx
       coil and 0.199 to the receiver above, and leaves 44 % of the Tx current at +110 ps.
     - high
     - The idle coil is cut at its middle turn by a 384-fin PMOS with 1 kohm across the cut, and
       the driver no longer closes a low loop (finding 18). The cut coil still rings at 10.9 GHz
       with Q 1.8 at slow, because its second and third turns face each other along a whole turn
       and close the loop across the cut.
     - ``txcoil`` at every corner, which also fits the ring across the cut (``tx_residual``: 6.1 /
       11.4 / 8.6 % at typical, slow, fast, ``benches/txcoil.py`` standalone; open at slow)
   * - 15
     - The idle damping switch sits between two floating coil ends with 15 mV of drive.
     - medium
     - Replaced by the split switch of finding 14, a PMOS whose gate swings the full supply.
     - as 14
   * - 16
     - The strobe hop multiplies duty error; at slow die 2 loses its short phase.
     - high
     - One same-polarity pulse per edge and a toggle rebuilding the clock on every die.
       ``dqs_hyst`` primes on the first lobe and fires on the falling crossing between the lobes,
       which moves with the incoming spacing far more closely than the rising crossing, since the
       rising one rides on the previous pulse's tail.
     - ``strobe`` at every corner, incoming duty 45, 50 and 55 %: gain 1.121 / 0.891 / 1.195 and
       1.12 / 1.15 / 1.81 ps added a hop at typical, slow, fast (``benches/strobe.py``
       standalone); ``strobe_duty_gain`` and ``strobe_duty_added`` open
   * - 17
     - R4 is wrong: the comparator toggles on the first lobe.
     - high
     - R4 withdrawn.
     - ``strobe``
   * - 18
     - Pulse width and return drift against the coil loop's L/R; 18 % left at the next bit through
       the closed low sides.
     - high
     - No return diagonal; idle through about 70 ohm a side; tau from a tap ``tau[1:0]``, 45 to 55
       ps at every corner (51.4 / 49.3 / 50.7 ps at taps 2, 0, 3).
     - ``txcoil`` rows ``tx_tau`` (met) and ``tx_residual`` (open at typical and slow)
   * - 19
     - The delay line loses short phases and skews rise against fall.
     - high
     - Loads on both nodes of every stage, switched at their source and drain by the code bit, 32
       loaded nodes.
     - ``delayline`` with a 4 GHz clock at 40 and 60 % duty: row ``line_duty`` (0.66 / 0.95 /
       0.85 ps)
   * - 20
     - The odd sampler fires 32 ps early through an inverter against the even one's buffer.
     - high
     - ``clk_split`` with matched even and odd paths.
     - ``delayline``: row ``line_even_odd`` (0.56 / 1.12 / 1.35 ps)
   * - 21
     - The lane placed its codes with an assumed 5 ps decision delay: 64 errors in 127 bits.
     - high
     - The logic's codes: the lane bench trains the logic on the bit-by-bit model, with each
       sampler's measured decision instant, placed against a quiet run of the lane (strobe
       delays, the line at code 32 and each hop's eye).
     - ``benches/lane.py``: 0 errors in 127 bits at typical, slow and fast on the logic's codes
       (37 / 22, 23 / 13, 34 / 19); ``lane`` in CI
   * - 22
     - The Rx damping switch, not the resistor, sets Q (1.06 at slow).
     - medium
     - Resistor-dominated damping with a 256-fin switch, common mode 0.79 vdd.
     - ``benches/sampler.py``: Q 0.57 / 0.77 / 0.41 at typical, slow, fast
   * - 23
     - No nested Rx coils at the aggressors' sites; the peak extractor signs the largest
       excursion.
     - medium
     - The peak is taken in the expected direction, and the aggressors' sites carry their nested
       Rx coils. The neighbour lanes' sites do not: they cost nine times the CPU of the ring deck
       and moved no figure in its fourth digit.
     - ``tests/test_measure.py`` (a lobe beside a spike twice its size, both bit orders);
       ``rxpeak``
   * - 24
     - With three DQ sites the peak row has almost no room.
     - high
     - The return diagonal's gate energy went into the drive. Still short: see the attempts in
       ``doc/failures.rst``.
     - ``rxpeak`` at slow (``rx_peak_slow`` open after three recorded attempts: 31.4 mV best,
       31.3 mV with the cut coils)
   * - 25
     - The lane cost 45 CPU s a bit and CI about 105 minutes.
     - high
     - The other seven transmitters as one of seven times the size (supply current within 0.15 %
       mean and 0.46 % rms of seven, ``benches/sharedtx.py``); strobe loads as first inverters;
       leaner trim, comparator and pulse cells; kit flip-flops as their pin gates. KLU stalled the
       lane and is not used. 1,771 transistor instances.
     - ``lane`` prints ``cpu_per_bit_s``: 13.1, 10.2 and 16.7 s at typical, slow and fast in CI
       against 8: not met; CI took 1,853 s
   * - 26
     - The strobe and delay-line benches could not see 16, 19 or 20.
     - medium
     - Duty, gain, missing toggles and even-to-odd figures added.
     - ``strobe`` and ``delayline``
   * - 27
     - The checks that a simulation failed were untested.
     - medium
     - Tests for ``require_end`` on half a run, ``check_log`` on a non-zero exit and a collapsed
       step, the raw reader on a missing file, two unequal passing spans in both orders.
     - ``tests/test_spice.py``, ``tests/test_measure.py``

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - Damping the idle nested coil to Q 0.8 costs about 23 % of the first lobe.
     - high
     - Split the idle coil only, with a PMOS switch. Built, but the cut coil still rings (finding
       14). A scratch copy of ``rxpeak`` at slow with every idle nested front end held active gave
       56.0 mV worst and 88.6 mV quiet, against 31.3 and 85.8 mV with the cut coils: the damping
       costs a fifth of the lone lobe, as found, but removes the ring.
     - ``rxpeak`` at slow (31.3 mV, ``benches/rxpeak.py`` standalone); the damped alternative
       was a scratch run, not kept
   * - 29
     - With same-polarity pulses only the second lobe re-arms the comparator, and it falls short.
     - high
     - The comparator's latch clears as the relay pulse starts, so it is ready for the next
       first lobe one pulse width after it fires; an expiry network fires it by itself some 70 ps
       after priming if no falling crossing comes.
     - ``strobe``: re-arm margin 104.5 / 127.1 / 73.5 mV and no missing toggle at any corner
       (``benches/strobe.py`` standalone)
   * - 30
     - Lanes at three corners, the 10 Gb/s row and the sweeps put 60 minutes of CI at risk.
     - medium
     - The strobe aggressor's clock runs 1/64 off frequency, one run a seed. The window deck's
       sources set no breakpoints (half its time points had been under 1 ps) and the model's
       pulse-response runs send 64 bits; the lane and second-hop decks now merge their parallel
       transistors and hold the supplies at start-up, so figures are read from 2 ns, not 5 ns.
       The window bench is in CI at every corner and at doubled wire loads (finding 60).
     - CI's CPU time of every bench, their total and the load, and its wall time (15,374 CPU s,
       2,137 s on commit a27a3ff, the four windows 7,994 CPU s of it); over the 200 CPU minutes
       aimed at, so ``ci_cpu`` stands in ``signoff/pending``
   * - 31
     - With the coil idling through about 100 ohm a tau two stages short fails no residual row.
     - medium
     - ``txcoil`` holds tau itself (row ``tx_tau``).
     - the planted pulse-width fault is not built yet
   * - 32
     - A stopped strobe at die 3 leaves dies 4 to 8 silent, read as all ones.
     - medium
     - Replies on the sideband line start low and carry the die's ID, and the controller times
       each reply on its own clock.
     - ``logic`` case ``strobe_stopped``: dies 4 to 8 read as silent

Review of the lane at three corners
-----------------------------------

This review read the netlists, benches, logic and documents of the lane that passed PRBS7 at three
corners on the logic's codes, with short runs of its own. Findings 54 to 59 came from a further
reading of the plan revised after it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 33
     - The idle Rx coil cut at its middle turn still rings: at slow the worst peak was 31.3 mV cut
       against 55.9 mV damped, and 11.4 against 7.0 % of the Tx current was left at the next bit.
     - high
     - A transmitting DQ site holds its nested Rx coil in its own front end's receive damping,
       its samplers unclocked (``relay_ctrl`` gives each site a sample enable and Rxen is high
       on a site that transmits or receives). The cut stays for a site that does neither. The
       strobe's sites stay cut, because damped they missed 13 pulses at slow.
     - ``txcoil`` at every corner (6.95 % left at slow, 4.06 % at typical, 4.44 % at fast,
       standalone); ``rxpeak`` at slow; the strobe bench at slow with damped sites (scratch
       copy, in ``doc/failures.rst``); the logic case ``site_enables`` and the reset test's rule
       check
   * - 34
     - The peak row cannot be met with three DQ sites at 110 um: the received voltage is capped at
       M/L_T x VDD = 239 mV at slow and the aggressor takes a third of the lobe.
     - high
     - Recorded as out of reach in three attempt records with the analysis
       (``doc/attempts/rx_peak_slow_1.rst`` to ``_3.rst``); the damped design is the fourth
       attempt in ``doc/failures.rst``. The row stays pending with its best figure.
     - ``rxpeak`` at slow: 50.8 mV worst bit
   * - 35
     - The peak bench left the neighbour lanes' transmitters out.
     - medium
     - ``rxpeak`` drives the other seven lanes of dies 0 to 2 as one transmitter of seven times
       the size, as the lane does.
     - ``rxpeak`` at slow: 50.8 mV driven against 55.5 mV idle
   * - 36
     - Half the quiet pattern loss is the receiver's own post-cursor, and a longer pulse widens the
       coil-side eye only from 0.312 to 0.336 UI.
     - medium
     - The window at slow is measured on the damped circuits (0.312 UI) and a longer pulse was
       tried (0.280 UI); a third attempt was stopped unfinished (``doc/failures.rst``, "Window at
       slow: attempts").
     - ``benches/window.py`` at slow
   * - 37
     - The typical window figures were of an older design.
     - high
     - Every window figure names its run and commit. The window bench runs in CI at every corner
       on the damped design.
     - ``window`` in CI on commit a27a3ff: 0.306, 0.280 and 0.260 UI at typical, slow and fast
   * - 38
     - The window deck's kit flip-flops collapsed the time step and reruns doubled a code's cost.
     - high
     - Die 1 launches PRBS7 from its SR latches' inputs through a source resistance; no kit
       flip-flop is left in the deck, and every rerun is printed and counted.
     - ``window`` in CI on commit a27a3ff: no rerun at any corner, 1.36 to 1.96 CPU s a simulated
       bit with the load near 21 to 25 on eight cores
   * - 39
     - The window verdict took codes that never ran as passing, and two eyes one UI apart could
       merge into one window.
     - high
     - Each edge must be bracketed by a passing and a failing run, or the bench fails; codes run
       and inferred are printed.
     - window tests: an unbracketed edge, two eyes one UI apart, a rerun counted once, a pass
       beyond a failing innermost code looks inward and lies outside the window
   * - 40
     - The agreement rows compared the transistors with the old timing model.
     - medium
     - The bit-by-bit relay model is placed on the window deck's probe, with its own sensitivity,
       even-odd pairing and the probe's pulse spacing.
     - ``window`` in CI on commit a27a3ff: 0.0 % at every corner, centre 0.000, 0.000 and
       0.024 UI at typical, slow and fast
   * - 41
     - Deskew trains on the wrong copy of the eye at fast, as the strobe's spacing error grows
       every hop.
     - high
     - Every die trims its own pulse spacing (``dqs_trim`` from ``line_cal``, bottom up); deskew
       takes the copy whose even and odd bits pass together over the widest span, a span cut by
       code 0 or 63 counted by its passing part; the model checks every hop at eight aggressor
       phases with every aggressor at its own trained code.
     - ``model`` at fast: margin at every die above 0 (``model`` in CI on 3290b80: dies 6 and 7
       at 0.193 and 0.331 UI, worst 0.187 UI at die 2); logic case ``wrong_copy``
   * - 42
     - The model's read figures count a hop that does not exist.
     - medium
     - Not built yet.
     - not covered yet
   * - 43
     - The controller never acts on its own temperature flag.
     - medium
     - Not built yet.
     - not covered yet
   * - 44
     - A strobe that stops while a die replies holds the sideband line low.
     - high
     - Not built yet (``clk_loss``).
     - not covered yet
   * - 45
     - The PRBS7 checker counts three errors per flipped bit and cannot tell even from odd.
     - medium
     - Not built yet.
     - not covered yet
   * - 46
     - Smaller logic points: slot time-out, settle time, reset synchronisers, the read hop, the
       retraining case.
     - medium
     - Not built yet.
     - not covered yet
   * - 47
     - The logic bench trains on a parameter file of an older design.
     - medium
     - Not built yet.
     - not covered yet
   * - 48
     - Figures that do not reproduce, fault rows that say "caught by" with no patch, a machine
       path as the default kit root.
     - medium
     - README figures come from one named run with its commit and load; pending fault rows say
       the patch is not written; an unset ``PDK_ROOT`` is an error, with no default.
     - tests of the kit path and the corner names; README against the CI log
   * - 49
     - The strobe's worst-hop duty gain was a mean over seeds.
     - medium
     - The strobe bench prints the worst seed's gain and added duty as its figures, and the means
       beside them under names of their own.
     - ``strobe`` at every corner
   * - 50
     - ``make lane`` started the 10 Gb/s lane too and said nothing for half an hour; a wrong corner
       ended in a KeyError; make and the benches defaulted to different corners.
     - low
     - ``make lane`` runs the 8 Gb/s lane, says what it runs and where its logs land, and the bench
       prints a line per stage; a wrong corner lists the valid ones; every bench and ``make``
       default to typical.
     - test of the corner names; ``make lane`` at slow
   * - 51
     - The second-hop deck's receiving die was a copy of the lane's and had drifted.
     - medium
     - One receiving-die subcircuit (``spice/die_receive.sp``) serves the lane's repeater dies
       and the window deck.
     - the lane deck built before and after the change gave the same waveforms within 1 uV over
       700 ps; ``lane`` in CI and ``benches/window.py``
   * - 52
     - The peak extractor read the largest value over 0.4 UI, so an inverted coil's second lobe
       read as a right bit.
     - medium
     - The peak is read at the lobe's own instant, within 2 ps.
     - extractor test: an inverted coil whose return lobe reaches into the old window reads
       negative
   * - 53
     - The 10 Gb/s lane's pass stood without the strobe bench's missed toggles at 10 Gb/s, and the
       training figure covered writes only.
     - medium
     - The 10 Gb/s row names the strobe bench's 17 missed toggles beside it. The training figure
       for reads is not built yet.
     - README
   * - 54
     - Damping the strobe's transmitting site cuts its lobe to about 95 mV against an untrimmable
       offset.
     - high
     - Chosen by the strobe bench at slow over its seeds: damped, 13 missing toggles; the strobe's
       sites stay cut.
     - strobe bench at slow, both ways
   * - 55
     - One flip-flop on the rising edge cannot balance the strobe's duty.
     - high
     - A matched flip-flop on the falling edge; the line parked near half a period while the trim
       steps, and the midpoint of the two flipping trim codes kept.
     - ``sim/strobe_trim_tb.sv`` through ``tests/test_logic.py``: the high phase long and the low
       phase long, at line steps of 2.8 and 3.5 ps, each high time within 0.5 ps of half a period;
       ``dqstrim`` bench at every corner; ``strobe`` (the trimmed duty at die 2)
   * - 56
     - All dies trimming at once make the trimmed error grow.
     - high
     - Both pulses through identical ``dqs_trim`` cells, the other held at mid-code, reset at
       mid-code; one trim turn a die from die 1 up, codes per UI measured again afterwards, trims
       redone on every retraining (about 4.8 us more training).
     - logic case ``strobe_trim_order`` on the fast model (die 8 at 50.13 %); ``model`` at every
       corner (``strobe_duty_die8``)
   * - 57
     - Nothing releases the sideband line when the strobe stops.
     - high
     - Not built yet (``clk_loss``).
     - not covered yet
   * - 58
     - A checker that locks once loses the stream during the deskew sweep.
     - high
     - The checker relocks after every code change and counts only locked bits; a code that
       cannot lock fails.
     - logic case ``ui_crossing``; ``sim/deskew_tb.sv`` and ``sim/prbs_tb.sv`` through
       ``tests/test_logic.py``
   * - 59
     - Adding one code a round to an unbracketed edge can take four rounds at slow.
     - medium
     - Two codes of each unbracketed edge run together, at most two rounds; an edge whose
       innermost code fails searches inward.
     - ``window`` in CI on commit a27a3ff: one round at typical and slow, two at fast and at slow
       with doubled wire loads (eight codes each); the window at fast took 30 minutes of wall
       time

Review of the damped lane and the window bench
----------------------------------------------

This review read a clean-clone CI of the damped lane, the window attempts and the pending list,
and scanned the relay model over the aggressor's phase at slow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 60
     - The window bench stayed out of the configuration on a cost read from loaded runs; alone on
       an idle machine the window at slow took about 1,000 CPU s.
     - high
     - The window bench is in ``signoff/relay.toml`` at every corner and at doubled wire loads,
       and CI prints its rows.
     - ``window`` in CI on commit a27a3ff: 2,137 s of CI wall time, 15,374 CPU s, the window
       benches 7,994 CPU s of it; alone, the window at slow took 1,028 CPU s and 319 s
   * - 61
     - At the relay's own timing the aggressor two dies above lands at the model's worst phase,
       so the window at slow is short.
     - high
     - A per-die launch delay or a smaller crosstalk ratio, model first, then transistors.
     - not covered yet: the levers are not built; the placed model in CI prints the window at all
       eight phases (0.280 UI at phase 0, 0.373 UI at phase 1 at slow)
   * - 62
     - The third window attempt was stopped unfinished and gives no figure.
     - medium
     - An attempt is a finished run with its window, energy at typical and run.
     - not covered yet: the row has two finished attempts (``doc/failures.rst``)
   * - 63
     - Trained at 0 C and run at 95 C, the model makes hundreds of write errors in 8,128 bits, and
       at fast dies 6 and 7 have no margin.
     - high
     - Spacing trim on every die and retraining on the controller's own temperature flag.
     - the spacing trim is built (finding 41); retraining on the controller's own flag is not
       built yet (step 10 of the plan). The model bench prints the hot errors: 504, 504 and 451 at
       typical, slow and fast in 8,128 write bits, all at die 1, whose launch the controller's
       clock does not follow (``model`` in CI on 3290b80)
   * - 64
     - At the crossed corners no tau tap falls in 45 to 55 ps at slow and cold, and the
       comparator bench at slow with R and C 20 % low answered 12 of 31 edges.
     - medium
     - A tap between the first two; the comparator or its bench mended; the lane and strobe run at
       each crossing.
     - not covered yet: ``crossed_corners`` in ``signoff/pending``

Findings of the offset bench
----------------------------

These came out of building the offset bench and its two circuit faults. They are numbered O1 to O3
so that the numbers of the later review stay those of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - The trim's 1:1 mirror sat in weak inversion at the low codes, so one seed's step between the
       two zero codes was 19 mV and its offset after trim 16.8 mV at typical.
     - high
     - Each integrating node draws through its own binary legs of ideal resistors, switched to
       ground (``doc/failures.rst``).
     - ``offset`` in CI at every corner (``offset_trimmed``)
   * - O2
     - offset_cal never tried code 32 (+0), leaving two LSBs between values -1 and 0.
     - high
     - The search walks all 64 codes in order of trip point.
     - ``tests/test_offset.py`` runs offset_cal in Icarus against the bench's search
   * - O3
     - offset_cal reads each sampler's trim polarity at both ends of the range, so a trim with its
       sign swapped still trims every offset, and ``offset_trimmed`` cannot catch it.
     - medium
     - Kept, since a polarity read costs nothing and trims a sampler whatever its wiring. The
       bench counts the samplers that offset_cal took inverted, and the project row
       ``offset_sense`` holds that count at zero, because the registers and the model read a
       larger signed code as a higher trip point.
     - the ``trim_sign_swapped`` fault, caught by ``offset_sense``

Review of the specification as built
------------------------------------

This review read a clean-clone CI of the commit that added the flow, the faults and the datasheet,
the flow's configuration and the platform's scripts, the logic's RTL against the datasheet's modes,
and the sampler, front end, window bench, relay model and eye plot. Where a line says "not covered
yet", its part stands in ``signoff/pending`` and the step of the plan's order of work that builds it
is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 65
     - The one-corner flow fault leaves a correct design (+3.9 ps of hold at fast with no hold
       buffer), so no layout fault is caught, and neither circuit fault had been run against a
       model row.
     - high
     - The one-corner fault stays as a listed miss. A layout slip that a flow row must catch, and
       a circuit fault that fails a model row by a wide and lasting amount, are planted.
     - the faults' reruns in CI on 77d56ed: the router cut fails ``flow_violations`` (195), the damping fault ``margin_slow`` (0.000 UI), the one-corner fault listed as not caught
   * - 66
     - A clock on a misnamed port passes the flow bench, since read_sdc makes a virtual clock and
       ``check_setup`` only writes its log.
     - medium
     - The flow bench counts unconstrained endpoints and unclocked registers at each library
       corner, and project rows hold both at zero. A missing report section fails the bench.
     - ``flow`` in CI on 77d56ed (0 and 0 for both designs); ``tests/test_flow.py`` on a report with an unclocked register and one with the section missing
   * - 67
     - The flow and its fault's rerun took about 9,000 CPU s, the router most of it, while about
       1,800 of the 3,068 flip-flops hold data path and every one carries a tie cell.
     - medium
     - Only control state has a reset. Placement pads each cell by one site for pin access, at a
       placement density of 0.60.
     - ``make flow`` on the sources of 9cd8824: 1,286 flip-flops with reset and 1,803 without, 1,287 tie cells, 3,477 CPU s for both designs against 3,866 s for ``relay_die`` alone before; the router still needs seven passes
   * - 68
     - The deserialiser, the only logic at 4 GHz, was never timed.
     - high
     - It goes through the flow as a design of its own, with its slack at slow and fast as project
       rows.
     - ``flow`` in CI on 77d56ed: +14.6 and +79.0 ps of setup, +17.5 and +15.2 ps of hold at slow and fast, no violation, after the repair in ``doc/failures.rst``
   * - 69
     - The model places the aggressor die at code 32, not at its trained code, and the window was
       never run in transistors with the aggressor quiet or at its best phase.
     - high
     - Every die launched at its trained code; the window at slow run quiet and at the best phase.
     - not covered yet: step 8 of the plan (the window against the aggressor)
   * - 70
     - The window is set before the sampler, by the second lobes, and the sampler was measured only
       with a held input.
     - high
     - A replica pulse on the receiving site's idle Tx coil, evaluated on the model first; a
       sampler case with its input reversing during regeneration.
     - not covered yet: step 8 of the plan
   * - 71
     - The eye plot clips its shades at the 95th percentile, so steep crossings draw almost white.
     - low
     - Every crossed cell drawn dark, beside the lane's errors against the sampling offset.
     - not covered yet: step 8 of the plan
   * - 72
     - Reads from dies 1 to 7 land on the wrong word boundary and are marked valid.
     - high
     - Reads framed from each die in turn, slip and delays kept per source die.
     - not covered yet: step 9 of the plan (reads from every die)
   * - 73
     - Read samplers are never trimmed.
     - high
     - Samplers and trims at both receive sites, all 32 trimmed with each site clocked.
     - not covered yet: step 9 of the plan
   * - 74
     - An untrained die stops read training for every die below it.
     - medium
     - Only Repeat waits on a direction's trained flag.
     - not covered yet: step 9 of the plan
   * - 75
     - A train command to one die cuts off every die above it.
     - high
     - A train command is a broadcast only.
     - not covered yet: step 10 of the plan (retraining and control)
   * - 76
     - core_valid follows whichever framing ran last.
     - high
     - One framed flag a direction; core_valid from the present direction, the selected die and
       the guard.
     - not covered yet: step 9 of the plan
   * - 77
     - The controller's offset_cal reads unclocked samplers at every calibration.
     - high
     - Sample enables held on at every site offset_cal reads, while it reads.
     - not covered yet: step 9 of the plan
   * - 78
     - Training never sees the aggressor as it runs.
     - high
     - Deskew on the quiet eye, then a fine pass of four codes either side with the whole stack
       relaying and every aggressor at its own trained code (about 2.6 us).
     - logic case ``fine_pass`` (dies 3 and 4 moved by +3 and -4 codes); the training figure of
       ``model`` and ``logic`` includes it
   * - 79
     - A replica left on where no aggressor runs is itself an aggressor.
     - high
     - The replica's enable high only while die n+2 transmits in the present direction.
     - not covered yet: step 8 of the plan
   * - 80
     - The replica's idle loop takes signal from the receiving coil.
     - high
     - Every deck with the receiving site carries the replica's idle loop.
     - not covered yet: step 8 of the plan
   * - 81
     - The strobe trim cannot park its line at fast, since the first park code carries the
       untrimmed duty error.
     - high
     - Each die finds its park code again at its own turn, six codes either side of its first
       measure.
     - ``sim/strobe_trim_tb.sv``: 9.6 ps long at calibration and 2.5 ps at the die's turn, both
       orders
   * - 82
     - A model-moving fault planted now can be hidden by the margin work that follows.
     - medium
     - The fault's effect on its model row is at least twice the slack that the margin work can
       leave, and every fault is rerun in every CI.
     - the ``damping_decade_high`` fault in CI on 77d56ed took ``margin_slow`` from 0.223 to 0.000 UI, all it can fall;
       on the trimmed strobe path (CI on 3290b80) it stops the model bench instead and is listed as
       not caught, while the same patch fails ``strobe_missing`` with 84 untoggled pulses at slow
       (``damping_decade_high_strobe``, caught in CI on 7cba459 with 84, 84 and 49 untoggled
       pulses at typical, slow and fast)
   * - 83
     - ``offset_cal`` can leave a whole trim step, and the steps are not uniform.
     - medium
     - None; the datasheet's trim row says where the steps are largest.
     - ``offset`` in CI on commit d7652f4: worst of 50 seeds 4.98 mV at slow, against 8 mV
