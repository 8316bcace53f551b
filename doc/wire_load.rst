Wire loads doubled at slow
==========================

No analog block of the lane is drawn on ASAP7, so the layout step is a study. Every local net of
every leaf cell carries an estimated wire load of 0.15 fF times ``wire_scale``. We ran each bench
that holds a sampling margin at the slow corner (ss_0p665v_95c) twice, once as drawn
(``wire_scale`` 1) and once with every wire load doubled (``wire_scale`` 2), and compared the two.

All figures here come from one run of ``make wires`` on commit da477ce, its work tree clean,
started on 2026-12-22 at 23:18. The margin at 1e-12 is
the relay model's estimate. Every other figure is schematic simulation in transistors, ngspice on
the kit's BSIM-CMG models with junction areas and the estimated wire loads, nothing extracted. The
generated table, "Wire loads doubled at slow: table", holds the same figures with their limits, the
limit rows' names and the CPU time of each run.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn
     - Doubled
     - Limit at slow
     - From
   * - Second hop's window
     - 0.312 UI (codes 16 to 26)
     - 0.249 UI (codes 18 to 26)
     - at least 0.35 UI, and 0.25 UI with doubled loads (stretch row)
     - transistors
   * - Margin at 1e-12, worst of eight bits and hops
     - 0.223 UI
     - 0.237 UI
     - at least 0.15 UI
     - model
   * - Strobe re-arm margin
     - 127.1 mV
     - 142.1 mV
     - at least 30 mV (project row)
     - transistors
   * - Strobe duty added a hop, worst hop
     - 1.15 ps
     - 2.60 ps
     - at most 1 ps (project row)
     - transistors
   * - Even-to-odd clock error
     - 0.56 ps
     - 0.61 ps
     - at most 3 ps (project row)
     - transistors
   * - Delay line, largest step
     - 3.93 ps
     - 3.90 ps
     - at most 8 ps
     - transistors
   * - Delay line range
     - 242.1 ps
     - 242.2 ps
     - none (set at fast)
     - transistors
   * - First-lobe peak, worst bit and phase
     - 50.8 mV
     - 53.0 mV
     - at least 100 mV (out of reach)
     - transistors
   * - Tx current at the next bit
     - 6.95 %
     - 5.68 %
     - at most 10 % (project row)
     - transistors
   * - Sampler decision time at 10 mV
     - 34.26 ps
     - 41.28 ps
     - none
     - transistors
   * - Offset after trim, worst of 50 seeds
     - 4.98 mV
     - 4.98 mV
     - at most 8 mV
     - transistors

.. image:: plots/wire_margins.png

Every row that was met as drawn stays met with doubled loads, and no row that was missed as drawn is
met with them. Two figures move far more than the rest. The strobe's duty added a hop more than
doubles, and the second hop's window loses two delay codes and falls below its stretch row's 0.25
UI. The worst offset after trim lands in the same step of the bench's bisection at both loads (about
0.3 mV at the pins), though the doubled loads leave 61 decisions unresolved at the read instant
against 7, from the slower sampler. The re-arm margin, the received peak, the model's margin and the
Tx current at the next bit all improve. The doubled loads lengthen the transmit pulse from 48.82 to
52.07 ps at tap 0, and the larger first lobe it gives (95.3 to 101.2 mV in the model's block
benches) accounts for the peak and the model's margin. We did not trace the re-arm margin and the Tx
current further. The delay line's step, range and even-to-odd error hardly move.

The strobe's duty added a hop
-----------------------------

Measured against its limit this figure moves most, by 1.45 ps on a 1 ps limit. Nearly all of the
change is at the first hop, as the strobe bench's hop-by-hop figures show.

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn
     - Doubled
   * - Duty added, hop 1 (controller to die 1)
     - -0.92 ps
     - -2.60 ps
   * - Duty added, hop 2 (die 1 to die 2)
     - -1.15 ps
     - -1.39 ps
   * - Duty gain, hop 1 / hop 2
     - 0.891 / 0.894
     - 0.860 / 0.891
   * - ``tx_pulse`` width at tap 0 (driver bench)
     - 48.82 ps
     - 52.07 ps
   * - ``tx_pulse`` width, rising less falling clock edge
     - 0.32 ps
     - 2.61 ps
   * - ``tx_pulse`` launch delay, rising less falling clock edge
     - -0.63 ps
     - -3.02 ps

Hop 1 is the only hop fed by a ``tx_pulse``. The controller's strobe transmitter is a ``tx_pulse``
with both data inputs high, so it sends one pulse on every clock edge, and a pulse launched on a
rising edge crosses the pulse former's nets with the opposite transition from one launched on a
falling edge. Each relay die instead drives its bridge from the comparator's own one-shot in
``dqs_hyst``, which makes every pulse the same way. The comparator fires on the falling crossing
that ends the first lobe, and that crossing follows the end of the drive pulse, so a pulse that is
2.6 ps wider fires the comparator about that much later. The spacing between the pulse that opens a
high phase and the next one then follows the width difference, damped by the hop's duty gain. The
width difference grew by 2.29 ps and hop 1's added duty by 1.68 ps.

We take the width difference to come from the pulse former's small nets. Its start path (``clk_pass``,
``start_pass``), its end path (``end_pass``, ``stage5``), the XNOR's stack nodes (``xnor_n1``,
``xnor_n2``, ``xnor_p1``, ``xnor_p2``, ``xnor_foot``) and ``pulse_b`` each carry the same 0.15 fF,
but their rising and falling transitions are driven by devices of unequal strength (the
``start_pass`` inverter has two PMOS fins against three NMOS fins, the XNOR's pull-up stacks four
fins against three). The added delay of each transition scales with the load over its own drive,
so doubling the loads widens one edge's pulse more than the other's. We did not split the 2.3 ps
among these nets. The tau taps on ``stage3`` and ``stage4`` are large PMOS gates, so the wire load
changes them little.

The model's strobe duty at die 8 moved only from 48.47 to 49.22 % with the doubled loads. In the
stack only die 1 receives the controller's pulses, and every die above it takes its pulses from a
``dqs_hyst`` one-shot.

The second hop's window
-----------------------

The window bench ran six codes in two rounds as drawn and four in one round with doubled loads.
As drawn, codes 16 to 26 made no error in 127 bits, and codes 14, 15 and 27 made 102, 14 and 30.
With doubled loads code 17 made 3 errors and code 27 made 24, so the window is codes 18 to 26.

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn
     - Doubled
     - From
   * - Eye at die 2 in the quiet probe run
     - 0.416 UI
     - 0.432 UI
     - transistors
   * - Eye at die 2 in the code runs, aggressor switching
     - 0.328 UI
     - 0.304 UI
     - transistors
   * - Placed model's window, aggressor quiet
     - 0.405 UI
     - 0.374 UI
     - model
   * - Placed model's worst aggressor phase
     - 0 (0.280 UI)
     - 4 (0.249 UI)
     - model
   * - Sampler decision instant (window bench's block benches)
     - 9.9 ps
     - 11.1 ps
     - transistors
   * - Sampler aperture (sampler bench)
     - 15.37 ps
     - 17.75 ps
     - transistors
   * - Die 1's launch after its clock, even / odd
     - 158.0 / 287.8 ps
     - 212.3 / 344.2 ps
     - transistors
   * - Delay line at code 0 (delay line bench)
     - 458.0 ps
     - 487.4 ps
     - transistors

The window loses two codes, 7.9 ps, and this run's figures show no single cause. The longer pulse
widens the quiet eye at die 2's sampler inputs, but three things of 2 to 3 ps each work against
it, which together are worth the two codes.

* The aggressor two dies above now takes more of the eye. With it switching at the placed model's
  worst phase, the eye at die 2's inputs narrows by 0.024 UI (3.0 ps), and the model's worst phase
  moved from 0 to 4.
* The sampler is slower. Its integrating nodes ``trim_p`` and ``trim_n``, its outputs ``q`` and
  ``qb`` and its ``tail`` sit on devices of two to eight fins, so 0.15 fF more on each is a large
  share of the node. The nodes discharge and regenerate more slowly, the decision time at 10 mV
  rises from 34.26 to 41.28 ps and the aperture widens by 2.4 ps.
* The launch skew of ``tx_pulse`` grows by 2.4 ps (above). Die 1 launches the even and odd bits
  through it, so their eyes at die 2 slide apart while one code must pass both.

In the model the quiet window falls by the same 0.031 UI as the worst phase's, which points at the
sampler and the launch rather than the aggressor, but the model's code grid is as coarse as the
bench's. Die 1's launch moved about 55 ps later and the delay line's base delay 29 ps, yet the
passing codes hardly moved, since die 2's clock path slowed as well. Training absorbs such shifts.

What we would change
--------------------

* Match the rising and falling drive on the pulse former's small nets in ``tx_pulse`` (the
  ``start_pass`` inverter and the XNOR's stacks), so that its width and launch skew stay under
  1 ps with doubled loads. This helps the strobe's first hop and the data lane's even and odd bits
  alike.
* Give the controller's strobe the one-shot the relay dies use, so that every strobe pulse leaves
  the controller by the same path. The per-die spacing trim (``dqs_trim``, about 1 ps steps over
  +-8 ps) would also take out a static 2.6 ps, and it is planned for every die.
* Size the sampler's input pair and latch up, or lay out ``trim_p``, ``trim_n``, ``q`` and ``qb``
  first and shortest, since they carry the trim DAC's legs as well. More fins cost input
  capacitance on the front end and energy, so we would size against the window bench at doubled
  loads.
* When the cells are drawn, route these nets first. The delay line and ``clk_split`` can take
  their estimated loads as they are.

The run
-------

``make wires`` ran every bench through ``signoff sim signoff/relay.toml BENCH --corner ss_0p665v_95c
--at wire_scale=1,2``, both loads in one call, and never held more than four cores by each bench's
own count of parallel ngspice runs. The sampler bench, which is not in the sign-off configuration,
ran unchanged with the corner's header at each load handed to it through ``SIGNOFF_HEADER``, as
signoff hands a corner to a command bench. The window's stretch row at doubled loads is the same
point as the sweep's second, and signoff ran it once. The run took 1,551 s of wall time and 4,950
CPU s over all calls, of which the window took 2,428 CPU s (1,384.8 CPU s as drawn and 1,035.2 with
doubled loads, as the bench printed). Nothing else ran on the machine, and the one-minute load
average ran from 0.6 to 4.0 (mean 3.1) on 8 cores.

This run replaces an earlier one on a work tree whose trim cell changed while it ran. That run's
strobe, delay line, driver, peak, model and sampler figures were the same as these. Its window was
0.280 UI as drawn (codes 17 to 26, on the mirror trim, which the window bench had already
netlisted) and 0.249 UI with doubled loads (codes 17 to 25), and its offset bench did not run.
