Relay logic
===========

Every die holds the same logic, clocked at 500 MHz from its rebuilt strobe divided by eight, with
a 16-bit word per DQ bit. The controller die runs it with chip ID 0 and its master enabled, which
adds the host port, the status sweep and the polling for temperature changes. The RTL is in
``rtl/``, one module a file; ``relay_die`` is the top of a die.

Modules
-------

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - ``relay_ctrl``
     - path and state (Receive, Repeat, Select, Sleep) from the bonded chip and coil IDs, the
       selected die and the direction; Txen, Rxen and the samplers' clock enable per site; a
       32-cycle guard on a turnaround
       and on a wake; a die that did not train keeps its transmitter off
   * - ``sideband``
     - the bonded open-drain line, eight cycles a bit; commands by die ID or broadcast, replies
       that start low and carry the die's ID, timed by the master on its own clock
   * - ``prbs7_gen``, ``prbs7_chk``
     - PRBS7 16 bits a cycle; a self-synchronising checker in both bit orders, which locks after
       four clean words and counts even and odd errors; a relock drops the lock, and only words
       compared while locked are marked as checked
   * - ``offset_cal``
     - sixteen samplers at once while no die transmits (``mute`` drives no circuit); both ends of
       the trim range first, then six halvings; flags a sampler whose output does not change over
       the range
   * - ``line_cal``
     - sweeps the code while flip-flops on both edges of the undelayed clock sample the line; two
       changes of the rising-edge reading give the codes per UI, a single change gives a lower
       bound that is combined with the default; the figure sets the tau tap. At the die's trim
       turn it parks the line near half a period and sets ``strobe_trim``
   * - ``deskew``
     - all 64 codes for the eight bits together, 16 cycles a code, the checkers relocking at
       each; centre of the widest passing span, a span cut by code 0 or 63 counted by its passing
       codes. The fine pass tries the nine codes around each bit's own code
   * - ``deserialiser``
     - one per bit on the bit's delayed clock: eight even and odd pairs make a word, handed to the
       500 MHz clock through four registers and a Gray-coded pointer; it feeds ``relay_die``'s
       ``rx_word``, which the bench drives directly
   * - ``gearbox``
     - slips each bit one bit at a time until the framing word shows, then delays each bit by
       whole words so that all eight land on one boundary; one alignment for writes, one for reads
   * - ``regs``, ``sequencer``
     - registers below; the training timeline, the master's status sweep and polling, and a
       retraining of the trims and of both code sets on a broadcast command

Relay path
----------

A site that transmits keeps its nested Rx coil in its own front end's receive damping, with Rxen
high and its samplers unclocked, because the cut coil still rings with the driven Tx coil. A site
that neither transmits nor receives has Rxen low, which cuts its Rx coil at the middle turn, and
only a receiving site clocks its samplers. The guard and an ID mismatch turn every site off.

.. list-table::
   :header-rows: 1

   * - site
     - ``txen``
     - ``rxen``
     - ``sample``
   * - transmits
     - 1
     - 1
     - 0
   * - receives
     - 0
     - 1
     - 1
   * - neither, guard, ID mismatch, Sleep
     - 0
     - 0
     - 0

.. list-table:: ``relay_ctrl`` ports
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``clk``, ``rst_n``
     - in
     - 1, 1
     - 500 MHz logic clock, reset (low)
   * - ``chip_id``
     - in
     - 4
     - bonded chip ID, 0 for the controller
   * - ``coil_id``
     - in
     - 2
     - bonded coil ID, the site the die transmits writes up on
   * - ``selected``
     - in
     - 4
     - the selected die
   * - ``read``
     - in
     - 1
     - direction, 1 for reads
   * - ``sleep``
     - in
     - 1
     - the die's data transceivers off
   * - ``tx_allowed``
     - in
     - 1
     - codes for this direction trained (always on the controller for writes and on die 8 for
       reads)
   * - ``state``
     - out
     - 2
     - Receive (0), Repeat (1), Select (2) or Sleep (3)
   * - ``txen``
     - out
     - 3
     - transmitter of each site on
   * - ``rxen``
     - out
     - 3
     - Rx front end of each site in receive damping; low cuts the coil at its middle turn
   * - ``sample``
     - out
     - 3
     - samplers' clock of each site on
   * - ``guard``
     - out
     - 1
     - turnaround or wake guard, every site off
   * - ``id_mismatch``
     - out
     - 1
     - the coil ID is not the chip ID modulo 3, every site off

``relay_die`` passes ``txen``, ``rxen`` and ``sample`` out unchanged.

Strobe trim
-----------

Each die trims the spacing of its strobe pulses with ``dqs_trim``, 16 codes of about 1 ps. A
larger code lengthens the high phase of the die's rebuilt clock and of the spacing it relays up.
Reset puts the trim at mid-code (8), where it adds nothing. Two flip-flops on the undelayed clock
sample the line output, one on the rising edge (``line_sample``) and a matched one on the falling
edge (``line_sample_fall``). With a line delay D within one period, the rising-edge flop reads 1
where D exceeds the clock's low time L, and the falling-edge flop reads 1 where D is less than the
high time H.

During calibration every die sweeps its line once with both flops. The code where the rising-edge
reading turns to 1 (D = L) and the code where the falling-edge reading turns to 0 (D = H) lie
either side of half a period, and their midpoint is the first estimate. If only one of them falls
inside the line, it stands alone. At the die's own turn the dies below have trimmed, so its duty
error has changed. We look for both changes again within 6 codes of the estimate and park the line
at their midpoint. The trim then steps from 0 to 15 with 8 cycles for the strobe to settle at each
code. A longer high phase turns both readings to 1, the rising-edge one where L drops to D and the
falling-edge one where H reaches D, so the midpoint of the two trim codes puts H at half a period
whatever the park delay. The kept trim leaves H within one trim step of half a period. If either
change is missing, in the line or in the trim, the trim goes back to mid-code and the die raises
its trim flag.

For example, a die at the fast corner whose high phase is 9.6 ps long at calibration and 2.5 ps
long at its turn, with a line from 267 ps in steps of 3.5 ps, parks at code 31 (375.5 ps). The
rising-edge reading turns at trim 6 and the falling-edge one at trim 7, so the die keeps trim 6 and
its high phase ends 0.5 ps long (``sim/strobe_trim_tb.sv``).

The dies trim one at a time from die 1 up. A die that trims while those below are still moving
would correct an error that is about to change. The controller sends the strobe and has no trim
turn. The codes per UI are measured again on every die once die 8 has trimmed, since the duty
moves the rising-edge reading's spacing.

.. list-table:: ``relay_die`` line and trim ports
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``line_sample``
     - in
     - 1
     - line output sampled on the rising edge of the undelayed clock
   * - ``line_sample_fall``
     - in
     - 1
     - line output sampled on the falling edge of the undelayed clock, by a matched flip-flop
   * - ``line_code``
     - out
     - 8 x 6
     - delay code of each bit's line; every bit carries the calibration's code while it runs
   * - ``tau_tap``
     - out
     - 2
     - pulse width tap of the transmitters
   * - ``strobe_trim``
     - out
     - 4
     - spacing trim of the strobe, mid-code (8) after reset

Training timeline
-----------------

Every die counts the same cycles from reset, or from a broadcast train command, so no slot waits
for another die. A die that cannot train flags itself when its slot ends, and the dies above it
flag no input in theirs.

.. list-table::
   :header-rows: 1

   * - phase
     - cycles
     - ends at
     - what happens
   * - calibration
     - 500
     - 1.0 us
     - offsets and the first line sweep on all dies at once
   * - trim turn n, n = 1 to 8
     - 256 each
     - 1.0 + 0.512n us
     - die n parks its line and sets its strobe trim
   * - line
     - 336
     - 5.77 us
     - codes per UI measured again on all dies
   * - write slot n, n = 1 to 8
     - 1040 each
     - 5.77 + 2.08n us
     - die n deskews on PRBS7 from die n-1 (the controller for die 1), the dies above only
       listening
   * - fine pass n, n = 1 to 8
     - 160 each
     - 22.41 + 0.32n us
     - the controller sends PRBS7 to die 8 through every die; die n re-centres its write codes
   * - write framing
     - 256
     - 25.48 us
     - the controller sends the framing word; dies 1 to 8 align their gearboxes
   * - turnaround
     - 32
     - 25.54 us
     - every transceiver off, then the read direction
   * - read slot k, k = 1 to 8
     - 1040 each
     - 25.54 + 2.08k us
     - die 8-k deskews its read codes on PRBS7 from the die above it (the controller last)
   * - read framing
     - 256
     - 42.70 us
     - die 8 sends the framing word; dies 7 to 0 align
   * - status sweep
     - about 4500
     - about 52 us
     - the master reads every die's flags; a die that does not answer is marked silent

The line's range is about 1.6 UI at typical and 1.5 UI at fast, so whether a second change of the
reading falls inside it depends on the line's phase against the clock. With a single change at
code c no other change lies within the c codes below it or the 64 - c codes from it on, so the
codes per UI are at least the larger of the two. We take that bound, or the default where the
default is larger. A single change is therefore never a fault, and only a line without any change
raises the line flag and keeps the default.

The logic measures one UI between a rising and a falling crossing, so the rebuilt clock's duty
error and the line's rise-fall skew move its count. With the model's parameters from the three
corners the true figures are 32.2, 39.3 and 42.1 codes per UI at slow, typical and fast, while
the dies read 32 to 34 at slow and 39 to 43 at typical, and at fast every die shows one change.
The driver-and-coil bench wants taps 0, 2 and 3 there. Tap 3 therefore starts at 44 codes, above
the highest typical reading, tap 1 covers 35 and 36 codes between slow and typical, and the default
is 44, so that a line too short for a second change takes tap 3. These bounds put every
die of the three models on its corner's tap, but the margin is thin. A typical die whose line
shows one change would take tap 3, and a fast die that shows two changes over a short low phase
of its clock could read below 44 and take tap 2. The bounds alone cannot separate typical from
fast for every phase of the line; the host can rewrite them over the sideband and retrain.

Every code of a deskew sweep takes 16 cycles. The checkers are held unlocked for the first two,
need four clean words to lock, and must then compare at least eight words without an error, which
covers the eight-word error pattern of the bench's hops. A code whose stream cannot lock fails. The
self-synchronising checker recovers from the one-bit slip that crossing a UI brings within a word,
so an eye across a UI step passes as one span.

A die's write slot sees the quiet eye, because the dies above it only listen and its aggressor,
the die two above, is silent. Once every die has its write codes the stack relays to die 8 and
each die in turn, from die 1 up, tries the four codes either side of each bit's code with its
aggressor live on that die's own codes. It takes the centre of the widest passing span among the
nine, and keeps its code where none passes. A die without trained write codes has no fine pass.

Writes are trained at 25.48 us and reads at 42.70 us (the specification's limit is 50 us). Against
the timeline without trims, the trim turns and the second line sweep add 4.77 us, the longer
slots 0.64 us on each side and the fine pass 2.56 us. After training the master
reads one die's flags every 2 us and broadcasts a retraining when a die reports that its
temperature code moved by the set step since its calibration.

Sideband
--------

.. list-table::
   :header-rows: 1

   * - frame
     - bits, in order on the line
   * - command
     - start (low), op (4), die (4, 15 for all), address (8), data (16), stop (high)
   * - reply to a read
     - two idle bits, start (low), die ID (4), data (16), stop (high)

.. list-table::
   :header-rows: 1

   * - op
     - name
     - action
   * - 1
     - write
     - register write on the addressed die
   * - 2
     - read
     - register read; the addressed die replies, the master reports silence after eight bits
       without a start bit
   * - 3
     - select
     - every die takes the die field as the selected die, data bit 0 as the direction (1 read)
   * - 4, 5
     - sleep, wake
     - data transceivers of the addressed die (or all) off and on; the strobe relay stays on
   * - 6
     - train
     - restart of the training timeline on the addressed dies; the master broadcasts it

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - contents
   * - 0x00
     - ID
     - read
     - coil ID in bits 9:8, chip ID in bits 3:0
   * - 0x01
     - STATUS
     - read
     - flags, below
   * - 0x02
     - TEMPERATURE
     - read
     - step (11:8), code at calibration (7:4), present code (3:0)
   * - 0x03
     - LINE
     - read
     - strobe trim (15:12), tau tap (9:8), codes per UI (6:0)
   * - 0x04
     - TAP_BOUNDS
     - read, write
     - codes per UI from which tap 2 (14:8) and tap 1 (6:0) apply; 37 and 35 after reset
   * - 0x05
     - TAP3_DEFAULT
     - read, write
     - codes per UI taken when the line shows no change, and their least value after a single
       change (14:8, 44); codes per UI from which tap 3 applies (6:0, 44)
   * - 0x06
     - TEMPERATURE_STEP
     - read, write
     - change of the temperature code that asks for a retraining (3:0, 2; 0 turns it off)
   * - 0x07
     - PATH
     - read
     - selected die (7:4), turnaround or wake guard (3), sleep (2), read direction (1)
   * - 0x08, 0x09
     - WRITE_CYCLES, READ_CYCLES
     - read
     - cycles from reset or the train command to the end of write and of read framing
   * - 0x0A
     - LOCK
     - read
     - checker of bits 0 to 7 taking the stream last bit first (15:8), locked (7:0)
   * - 0x10 to 0x17
     - WRITE_CODE
     - read, write
     - write delay code of bits 0 to 7
   * - 0x18 to 0x1F
     - READ_CODE
     - read, write
     - read delay code of bits 0 to 7
   * - 0x20 to 0x27
     - TRIM
     - read
     - odd sampler's trim (13:8), even sampler's (5:0), of bits 0 to 7
   * - 0x30 to 0x37
     - ERRORS
     - read; a write clears all eight
     - PRBS7 bit errors of bits 0 to 7 since the last clear, saturating
   * - 0x40 to 0x48
     - DIE_STATUS (controller)
     - read
     - each die's STATUS from the master's last read of it
   * - 0x4F
     - SILENT (controller)
     - read
     - bit n set when die n did not answer the master's last read

.. list-table::
   :header-rows: 1

   * - STATUS bit
     - flag
   * - 0
     - calibration done
   * - 1
     - a sampler's offset lies beyond the trim range
   * - 2
     - the delay line showed no change; the default codes per UI stand
   * - 3, 4, 5
     - writes: no input, no passing code, framing failed
   * - 6, 7, 8
     - reads: no input, no passing code, framing failed
   * - 9
     - the temperature code moved by the set step since calibration
   * - 10, 11
     - writes trained, reads trained
   * - 12
     - asleep
   * - 13
     - the bonded coil ID does not match the chip ID
   * - 14
     - the slot ended before deskew finished
   * - 15
     - the strobe trim found no balance and stays at mid-code

Bench
-----

``benches/logic.py`` runs the cocotb cases of ``sarcoilrelay/logicbench.py`` in Icarus around
the bit-by-bit model (``sarcoilrelay/relay.py``) at the typical corner, and the reset test
``sim/reset_tb.sv``. The bench top ``sim/relay_stack.sv`` joins the controller and eight dies on
one sideband line and passes the words from die to die. A link joins a die's transmitting site to
the receiving die's site only while that site's samplers are clocked, since Rxen is high on a
transmitting site too. The plant in Python answers each
sampler's muted output every cycle of a calibration, both line flip-flops when a code or a strobe
trim changes, and the errors of each hop from the model's ``bit_errors`` when a code or a link
changes. Each die's ``strobe_trim`` goes into the model as it changes, and moves the clocks of the
dies above. A hop's aggressor is live at its own line code while the die two past the receiver
transmits in the hop's direction, and silent otherwise; the words
carry that many flipped even and odd bits in every eight words. A hop whose launcher is sweeping
its own codes is seen by no checker, so it carries errors on every bit rather than a question to
the model. Each bit's word boundary at its
deserialiser starts at a random bit and moves by one bit for each UI later that its code samples,
taken from the model's line delay at the code over the UI from a random phase, so that the plant
needs no line samples for it.

The model has dies 1 to 8 only. The controller's samplers are taken as offset-free, its line as
die 1's, and the read hop into the controller is cut, so the controller flags read no input.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
   * - ``write_read_training``
     - every die trained for writes and dies 1 to 7 for reads; each read code is the centre that
       the deskew rule gives on the model's pass map, each write code the fine pass's choice
       around it, and every hop is without error there with its aggressor live; a read from die
       8 seen at die 1 and a write to die 8 after the turnarounds
   * - ``no_passing_code``
     - no code opens an eye at die 3: die 3 flags no pass and dies 4 to 8 no input by 17 us
   * - ``offset_out_of_range``
     - a sampler whose muted output stays high at every trim is flagged, on its die alone
   * - ``sleep_and_wake``
     - dies 4 to 8 asleep take no write, and after a wake die 8 takes one
   * - ``flags_over_sideband``
     - every die's flags read over the sideband equal its own and the controller's table
   * - ``spans_and_framing``
     - words other than PRBS7 reach dies 1, 4 and 8 on one boundary on all bits
   * - ``temperature_retraining``
     - trained at 0 C, run at 95 C: the master sees the temperature flag, the stack retrains with
       every strobe trim redone, and every hop is without error again
   * - ``strobe_stopped``
     - die 3 relays no strobe: dies 4 to 8 read as silent and the controller's silent map says so
   * - ``site_enables``
     - on the trained stack, every die's ``txen``, ``rxen`` and ``sample`` as the rule gives them in
       writes to dies 8 and 3, reads from dies 8 and 4, with dies 4 to 8 asleep and after their
       wake, and on every cycle from reset that each site transmits, receives or does neither
   * - ``wrong_copy``
     - die 6 with a copy inside the range that passes 16 codes on each sampler but 12 on both,
       and a copy cut by code 0 that passes 14 on both (set by the case): deskew takes the cut
       copy's centre
   * - ``ui_crossing``
     - die 2's bit 0 with the word boundary stepping by one UI at the centre of its eye on the
       model: the code is that centre
   * - ``fine_pass``
     - dies 3 and 4 whose live aggressor leaves only codes 3 to 8 above or below their quiet
       eye's centre (set by the case): the fine pass moves them 3 and 4 codes, and every write hop
       of the stack is without error with its aggressor live
   * - ``strobe_trim_order``
     - on the fast model: the trim turns from die 1 up, one at a time, every die's high time
       within one trim step of half a period, and die 8's duty within 50 +-3 %
   * - ``reset``
     - no unknown output on the controller or a die, and every site transmitting, receiving or
       doing neither, while reset is held and for 2000 cycles after

Three unit testbenches run in Icarus from ``tests/test_logic.py``. ``sim/line_cal_tb.sv`` checks
the codes per UI on lines with known changes. ``sim/strobe_trim_tb.sv`` gives ``line_cal`` a line
and a clock with known delays and high and low times, the high phase long or the low phase long,
9.6 ps off at calibration and 2.5 ps at the die's turn, and also 12 ps off, which no trim code
reaches. ``sim/deskew_tb.sv`` feeds eight checkers and ``deskew`` a PRBS7 stream with a one-bit
slip inside an eye, a code with one errored word in eight, a code whose noise never locks, copies
cut by either end of the range, and a fine pass on a shifted eye.

``sarcoilrelay.logic.train`` runs the ``train`` case alone on the model's parameters at any corner,
which ``benches/model.py`` uses for ``training_us``. It returns the codes, trims, strobe trims,
taps and flags of
each die whenever the case left a summary, and says for each die whether its write codes trained
without a flag, so that a stack whose upper dies fail still gives its lower dies. Its
``training_us`` is None when training did not finish or a die below die 8 raised a fault flag.

``make logic-synth`` runs a generic yosys synthesis of ``relay_die`` and of ``deserialiser`` and
fails on a latch or on a cell that is not a generic gate or flip-flop.
