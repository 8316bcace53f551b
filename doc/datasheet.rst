Inductive-coupling relay PHY: datasheet
=======================================

sarcoilrelay carries DQ[7:0] and a forwarded strobe (DQS) from an SSD controller die up through
eight stacked NAND dies, through planar coils and without through-silicon vias. Each die is 100 um
thick and sits on 10 um of adhesive, so every hop is 110 um from coil to coil. Each DQ bit runs at
8 Gb/s and the strobe at 4 GHz. The IP is designed in ASAP7 LVT FinFETs at 0.70 V +-5 % over 0 to
95 C. It is pre-layout, on the kit's predictive models, and no analog block is drawn.

In a write, the controller sends the data up. Every die between the controller and the selected
die receives the data, retimes it on its own copy of the strobe and sends it on to the die above.
A read comes down on the same coils with transmitter and receiver swapped, retimed on every die by
the same up-going strobe. The strobe always runs up and needs no training.

A hop works as follows. The transmitter drives one current pulse of about 50 ps per bit into its
Tx coil, with its polarity set by the bit. The Rx coil on the die above sees a doublet, and its
first lobe carries the bit. The lane is half rate. An even and an odd StrongARM sampler read that
first lobe, one on each edge of the die's delayed strobe, and SR latches hold each decision for
two UI. The same delayed clock launches each decision into the die's own transmitter on the
opposite edge, one UI after it was sampled.

The strobe is relayed pulse by pulse. The controller sends one pulse of the same polarity on every
edge of its 4 GHz clock. On each die the comparator ``dqs_hyst`` primes on the first lobe and fires
on the falling crossing that follows it. Its firing starts a one-shot of the transmitters' pulse
width. The shots take turns between two outputs, one for the pulses that will end the high phase
of the rebuilt clock and one for those that will end the low phase. Each passes a spacing trim
(``dqs_trim``) and comes back to ``dqs_hyst``, which merges the two into the pulse that drives the
strobe transmitter to the die above and into the clock of the toggle that rebuilds the 4 GHz
clock. Because the clock is rebuilt on every die, a comparator's rise and fall delays never shape
the duty cycle that the next die receives. The comparator still passes part of the incoming
spacing error on, so every die trims its own spacing. The high-phase trim takes the die's code and
the low-phase trim stays at mid-code, and the logic sets the codes one die at a time from die 1
up. The rebuilt clock passes one 64-code delay line per DQ bit to that bit's samplers, and divided
by eight it clocks the die's 500 MHz logic.

Every die holds the same logic, ``relay_die``. After reset it trims the samplers' offsets and
measures its delay lines. It then trims its strobe spacing in its own turn and deskews every bit of
every hop on PRBS7, first for writes and then for reads. The controller runs the same logic with
chip ID 0 and its master enabled. Commands, register access and status travel on one bonded
open-drain sideband line shared by all dies.

Block diagram
-------------

::

   die n-1, site s                 die n                                          die n+1
   tx_pulse - tx_hbridge ))((  rx_frontend - rx_sampler x2 - rx_srlatch x2 - tx_pulse - tx_hbridge ))((
                                              even/odd, rx_trim              clock from dly_line
   DQS: tx_pulse - tx_hbridge ))((  rx_frontend - dqs_hyst - dqs_trim x2 -+- pulse of tau: tx_hbridge ))((  (relayed pulse by pulse)
                                                                         +- toggle: 4 GHz clock - dly_line - clk_split
                                                                         |          one per DQ bit, even/odd sampler clocks
                                                                         +- toggle: divide by 8 - 500 MHz logic clock

   relay_die (500 MHz): rx_trim codes, dly_line codes, tau tap, strobe trim, txen/rxen/sample per site,
                        deserialised words in, words to launch out, sideband line to every die

Coil sites
~~~~~~~~~~

Each DQ bit has three coil sites on every die. Die n transmits up on site n mod 3 and receives
from below on site (n-1) mod 3, so the transmitter that shares a receiver's site is two dies above
it, at 220 um. That transmitter is the vertical crosstalk (the aggressor). The strobe has four
sites, so its aggressor is three dies above. Each site nests a Tx coil (260 um, 2 turns) inside an
Rx coil (330 um, 4 turns), and sites sit two coil diameters apart.

While a DQ site transmits, the Rx coil nested round its Tx coil is held in its own front end's
receive damping with its samplers unclocked, so it cannot ring. A site that neither transmits nor
receives has its Rx coil cut at the middle turn. The strobe's transmitting sites stay cut, because
damped they lost strobe pulses at slow.

Channel
~~~~~~~

The channel is the project's own field model (``python -m sarcoilrelay.channel``). It computes the
coils with Neumann's formula over the turns, builds each coil pair's network from 0.1 to 40 GHz in
scikit-rf and fits a lumped L, R, C and k to it. The fitted pair is Tx 2.20 nH, 2.26 ohm, 21 fF and
Rx 10.65 nH, 8.13 ohm, 18 fF, and the nested Tx and Rx coils on one die couple with k = 0.52. The
couplings below are from that run (model).

.. list-table::
   :header-rows: 1

   * - Tx below to Rx above, same site
     - k
     - M/L_T
   * - 110 um (signal)
     - 0.163
     - 0.359
   * - 220 um (DQ aggressor)
     - 0.060
     - 0.132
   * - 330 um (DQS aggressor)
     - 0.027
     - 0.059
   * - 440 um
     - 0.014
     - 0.030

Neighbour lanes at the 660 um site pitch add at most 0.0068 of M/L_T into either receiver.

.. image:: plots/channel_loss.png

Insertion loss of the coil pairs from the field model and its lumped fit (``python -m
sarcoilrelay.channel``, which writes the channel netlist and this plot together, on commit c900c11;
``make channel-check`` regenerates both in CI and compares the netlist with the committed one).

Blocks
~~~~~~

Leaf cells are xschem schematics, and the levels above them are hand-written SPICE. Resistors and
capacitors are ideal, scaled by ``res_scale`` and ``cap_scale`` over the corners, since the kit has
no such devices.

Each die places ``dqs_hyst`` with two ``dqs_trim`` cells (``spice/dqs_path.sp``). The high-phase
pulse passes one at the die's code, and the low-phase pulse passes the other at mid-code, so both
pulses see the same cell and the spacing moves only by the difference of the codes. The code is a
subcircuit parameter there.

.. list-table::
   :header-rows: 1

   * - block
     - function
     - ports
   * - ``tx_pulse``
     - 2:1 serialiser and pulse timing: one inverter chain with four taps, a mirrored XNOR bounding
       each pulse
     - ``d_even d_odd clk txen tau[1] tau[0] up dn vdd vss``
   * - ``tx_hbridge``
     - H-bridge coil driver with predrive and no return diagonal; idles through about 70 ohm a side
     - ``up dn txen coil_p coil_n vdd vss``
   * - ``rx_frontend``
     - Rx coil bias at 0.79 vdd and resistor damping, switched by Rxen; Rxen low opens the coil at
       its middle turn (384-fin PMOS, 1 kohm across the cut)
     - ``coil_p coil_n mid_p mid_n rxen inp inn vdd vss``
   * - ``rx_sampler``
     - StrongARM latch; ``trim_p`` and ``trim_n`` are its integrating nodes
     - ``inp inn clk trim_p trim_n q qb vdd vss``
   * - ``rx_trim``
     - offset trim: binary legs of resistors on each integrating node, sign and five magnitude bits
     - ``trim[5:0] trim_p trim_n vdd vss``
   * - ``rx_srlatch``
     - NAND SR latch, RZ to NRZ
     - ``q qb d db vdd vss``
   * - ``dly_stage``
     - two inverters with PMOS-gate loads of 2^k fins for code bit k on both nodes
     - ``in out en[5:0] vdd vss``
   * - ``dly_line``
     - sixteen stages and an inverter halfway; the code bits drive the loads directly
     - ``in out code[5:0] vdd vss``
   * - ``clk_split``
     - even and odd sampler clocks with matched delays
     - ``in clk_e clk_o vdd vss``
   * - ``dqs_hyst``
     - strobe comparator with a one-shot on the ``tx_pulse`` taps (126 devices). A small toggle of
       its own flips as each shot ends and steers the next shot to ``fire_hi`` (the pulse that ends
       the clock's high phase) or ``fire_lo``. A NOR pair merges the trimmed returns into the
       relayed pulse and the clock of the master-slave toggle that rebuilds the clock. ``rst``
       holds the fire gate's armed node, clears the primed and one-shot latches and blocks the
       merge.
     - ``inp inn rst tau[1] tau[0] trimmed_hi trimmed_lo fire_hi fire_lo pulse clk clkb vdd vss``
   * - ``dqs_trim``
     - strobe spacing trim: six inverters with NMOS and PMOS gate-pair loads on four nodes,
       switched by the code. 16 codes of about 1.1 ps, mid-code 8, a larger code a longer delay
     - ``in trim[3:0] out vdd vss``

Pins and ports
--------------

Analog pins of a die
~~~~~~~~~~~~~~~~~~~~

A die's supply and ground come through a bond wire and package (1 nH and 0.2 ohm each way) to
on-die decoupling. The sideband line, the chip ID and the coil ID are bonded. The coils are on the
die and have no pins, so the analog interface of a die is its coil ends, the codes from the logic
and its supplies. The table gives the ports of the repeater die as the benches simulate it
(``spice/die_relay.sp``), with one DQ bit (DQ3) and the strobe. A full die repeats the DQ part for
each of its eight bits.

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - ``rx_p``, ``rx_n``
     - DQ receive site: Rx coil ends, into ``rx_frontend``
   * - ``rx_mp``, ``rx_mn``
     - DQ receive site: the ends of the Rx coil's cut at its middle turn
   * - ``rxt_p``, ``rxt_n``
     - DQ receive site: the nested Tx coil, its bridge idle
   * - ``tx_p``, ``tx_n``
     - DQ transmit site: Tx coil, driven by ``tx_hbridge``
   * - ``txr_p``, ``txr_n``, ``txr_mp``, ``txr_mn``
     - DQ transmit site: the nested Rx coil and its cut, held in receive damping
   * - ``srx_*``, ``srxt_*``, ``stx_*``, ``stxr_*``
     - the same four groups for the strobe's receive and transmit sites
   * - ``code[5:0]``
     - delay-line code of the bit (``line_code`` of ``relay_die``)
   * - ``te[5:0]``, ``to[5:0]``
     - even and odd sampler trims (``trim_even``, ``trim_odd``), bit 5 the sign
   * - ``tau[1:0]``
     - pulse-width tap of the die's transmitters and strobe one-shot (``tau_tap``)
   * - ``rst``
     - reset of ``dqs_hyst``: sets its toggle's state, and no relay pulse or clock edge leaves
       while it is held, the supply ramp included
   * - ``strobe_trim``
     - a subcircuit parameter, not a pin: the code of the die's high-phase ``dqs_trim``
       (``strobe_trim`` of ``relay_die``), 8 unless set
   * - ``vdd_rx``, ``vdd_clk``, ``vdd_tx``, ``vdd_dqs``, ``vdd_nb``
     - branches of the die supply for the front ends, samplers and trims, the delay line and
       sampler clocks, the DQ transmitter, the strobe, and the other seven bits' line inputs; the
       benches meter them apart for the energy figures
   * - ``vdd``, ``vss``
     - die supply (deserialiser and divider inputs) and ground

Logic top
~~~~~~~~~

``relay_die`` (``rtl/relay_die.sv``) is the logic of one die. Widths written 8 x 6 are one field of
six bits for each DQ bit.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``clk``
     - in
     - 1
     - 500 MHz logic clock, the rebuilt strobe divided by eight
   * - ``rst_n``
     - in
     - 1
     - reset, active low
   * - ``chip_id``
     - in
     - 4
     - bonded chip ID, 0 for the controller and 1 to 8 for the NAND dies
   * - ``coil_id``
     - in
     - 2
     - bonded coil ID, the site the die transmits writes up on; it must equal the chip ID mod 3
   * - ``master``
     - in
     - 1
     - high on the controller: host port, status sweep and polling
   * - ``temperature``
     - in
     - 4
     - the die's temperature code
   * - ``sideband_line``
     - in
     - 1
     - level of the bonded open-drain sideband line
   * - ``sideband_pull``
     - out
     - 1
     - pulls the sideband line low
   * - ``host_valid``
     - in
     - 1
     - host request on the controller
   * - ``host_op``
     - in
     - 4
     - sideband op of the request
   * - ``host_die``
     - in
     - 4
     - addressed die, 15 for all
   * - ``host_address``
     - in
     - 8
     - register address
   * - ``host_data``
     - in
     - 16
     - write data; bit 0 is the direction of a select (1 for reads)
   * - ``host_ready``
     - out
     - 1
     - request taken (controller only)
   * - ``host_answer_valid``
     - out
     - 1
     - answer to the host's read
   * - ``host_answer_silent``
     - out
     - 1
     - the addressed die did not answer
   * - ``host_answer_data``
     - out
     - 16
     - read data
   * - ``sampler_even``, ``sampler_odd``
     - in
     - 8, 8
     - sampler outputs of each bit, read by ``offset_cal``
   * - ``trim_even``, ``trim_odd``
     - out
     - 8 x 6, 8 x 6
     - ``rx_trim`` codes, bit 5 the sign and bits 4:0 the magnitude
   * - ``mute``
     - out
     - 1
     - high while ``offset_cal`` runs; it drives no circuit. The DQ coils are quiet then because no
       die transmits
   * - ``line_sample``
     - in
     - 1
     - the line's output sampled by a flip-flop on the rising edge of the undelayed clock, for
       ``line_cal``
   * - ``line_sample_fall``
     - in
     - 1
     - the line's output sampled by a matched flip-flop on the falling edge of the undelayed clock,
       for ``line_cal``'s strobe trim
   * - ``line_code``
     - out
     - 8 x 6
     - delay-line code of each bit, set by ``line_cal`` while it sweeps or parks the line, by
       deskew during its sweeps and fine pass, and otherwise the trained write or read code
   * - ``tau_tap``
     - out
     - 2
     - pulse-width tap for ``tx_pulse`` and ``dqs_hyst``
   * - ``strobe_trim``
     - out
     - 4
     - code of the die's high-phase ``dqs_trim``, 8 (mid-code) after reset
   * - ``rx_word``
     - in
     - 8 x 16
     - received words of each bit from its deserialiser
   * - ``tx_word``
     - out
     - 8 x 16
     - words the die launches itself (PRBS7, framing or core data)
   * - ``tx_local``
     - out
     - 1
     - the transmitters take ``tx_word`` instead of relaying the SR latches
   * - ``core_in``
     - in
     - 8 x 16
     - words from the memory core to send
   * - ``core_out``
     - out
     - 8 x 16
     - received words, aligned on one boundary over the eight bits
   * - ``core_valid``
     - out
     - 1
     - ``core_out`` is framed and training has ended
   * - ``txen``
     - out
     - 3
     - transmitter of each site on
   * - ``rxen``
     - out
     - 3
     - front end of each site in receive damping; low cuts the Rx coil at its middle turn
   * - ``sample``
     - out
     - 3
     - samplers of each site clocked
   * - ``state``
     - out
     - 2
     - Receive (0), Repeat (1), Select (2) or Sleep (3)
   * - ``flags``
     - out
     - 16
     - the STATUS register
   * - ``training``
     - out
     - 1
     - the training timeline is running

Registers
---------

Registers are read and written over the sideband by die ID. A write takes effect only on the
addressed die, never on a broadcast. A read's data is captured when its command is decoded, two
bits before the reply starts. Addresses not listed read 0.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - fields
     - reset
   * - 0x00
     - ID
     - read
     - coil ID (9:8), chip ID (3:0)
     - the bonded IDs
   * - 0x01
     - STATUS
     - read
     - flags, below
     - 0 (bit 13 set if the IDs do not match)
   * - 0x02
     - TEMPERATURE
     - read
     - step (11:8), code at the last calibration (7:4), present code (3:0)
     - step 2, calibration code 0
   * - 0x03
     - LINE
     - read
     - strobe trim (15:12), tau tap (9:8), codes per UI (6:0)
     - trim 8, tap 3, 44 codes until the first calibration
   * - 0x04
     - TAP_BOUNDS
     - read, write
     - codes per UI from which tap 2 (14:8) and tap 1 (6:0) apply
     - 37, 35
   * - 0x05
     - TAP3_DEFAULT
     - read, write
     - codes per UI taken when the line shows no change, and their least value after a single
       change (14:8); codes per UI from which tap 3 applies (6:0)
     - 44, 44
   * - 0x06
     - TEMPERATURE_STEP
     - read, write
     - change of the temperature code that asks for a retraining (3:0); 0 turns it off
     - 2
   * - 0x07
     - PATH
     - read
     - selected die (7:4), turnaround or wake guard (3), sleep (2), read direction (1)
     - live
   * - 0x08
     - WRITE_CYCLES
     - read
     - cycles from reset or the train command to the end of write framing
     - 0
   * - 0x09
     - READ_CYCLES
     - read
     - cycles from reset or the train command to the end of read framing
     - 0
   * - 0x0A
     - LOCK
     - read
     - checker of bits 0 to 7 taking the stream last bit first (15:8), locked (7:0)
     - 0
   * - 0x10 to 0x17
     - WRITE_CODE
     - read, write
     - write delay code of bits 0 to 7 (5:0)
     - 32
   * - 0x18 to 0x1F
     - READ_CODE
     - read, write
     - read delay code of bits 0 to 7 (5:0)
     - 32
   * - 0x20 to 0x27
     - TRIM
     - read
     - odd sampler's trim (13:8), even sampler's trim (5:0), of bits 0 to 7
     - 0
   * - 0x30 to 0x37
     - ERRORS
     - read; a write to any of them clears all eight
     - PRBS7 bit errors of bits 0 to 7 since the last clear, saturating
     - 0
   * - 0x40 to 0x48
     - DIE_STATUS
     - read, controller only
     - STATUS of die n at 0x40 + n from the master's last read of it; the master never polls
       itself, so 0x40 reads 0
     - 0
   * - 0x4F
     - SILENT
     - read, controller only
     - bit n set when die n did not answer the master's last read (8:0)
     - 0

Write training loads the trained codes into both WRITE_CODE and READ_CODE. The fine pass then
replaces WRITE_CODE, and read training replaces READ_CODE. Die 8 is never read-trained, so it sends
reads on its write codes.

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

The sideband line runs at eight logic cycles a bit. A command is a low start bit, op (4 bits), die
(4 bits, 15 for all), address (8 bits), data (16 bits) and a high stop bit. A read is answered by
the addressed die after two idle bits, with a low start bit, its own ID, the data and a stop bit.
The master reports a die as silent when no start bit comes within eight bit times, so a die
without a clock never reads as all ones.

.. list-table::
   :header-rows: 1

   * - op
     - command
     - action
   * - 1
     - write
     - register write on the addressed die
   * - 2
     - read
     - register read; the addressed die replies
   * - 3
     - select
     - every die takes the die field as the selected die and data bit 0 as the direction
   * - 4, 5
     - sleep, wake
     - data transceivers of the addressed die, or of all, off and on
   * - 6
     - train
     - restarts the training timeline on the addressed dies

Modes
-----

A die's state follows from the selected die and the direction (``relay_ctrl``). Dies between the
controller and the selected die repeat, the selected die takes a write or launches a read, and dies
beyond it only listen. The site enables follow from the state.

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

Write
~~~~~

The host selects die S for writes. The controller transmits up on its site, and dies 1 to S-1 are
in Repeat. Each of them samples its receive site on its write codes and relaunches every bit up on
its own transmit site one UI later. Die S is in Select and receives only, and its gearbox hands the
aligned words to the core on ``core_out``. Dies above S are in Receive with their transmitters off.

Read
~~~~

The host selects die S with the read direction. Die S is in Select and transmits down on its
receive site, which now carries the data the other way. Dies S-1 to 1 are in Repeat, sampling the
site above on their read codes and transmitting down on the site below. The controller receives.
Dies above S listen only. The strobe keeps running up throughout, so a turnaround never stops a
clock. Every change of direction turns all sites off for a guard of 32 cycles (64 ns) first, so
that no two dies drive one site. A die whose codes for the direction did not train keeps its
transmitter off, so the die beyond it sees no input rather than errors.

Sleep
~~~~~

A sleep command turns off a die's data transceivers. All its sites have ``txen``, ``rxen`` and
``sample`` low, so its Rx coils are cut at the middle turn. The strobe relay, the logic clock and
the sideband stay on, so a sleeping die still relays the strobe to the dies above and can be woken.
A wake starts the same 32-cycle guard as a turnaround. A die in the data path that sleeps stops the
data for every die beyond it. Sleep does not apply while the training timeline runs.

Training
~~~~~~~~

Every die counts the same cycles from reset, or from a train command, so no slot waits for another
die. Each slot ends by time whatever its die did. A die that cannot train flags itself when its slot
ends, and the dies above it flag no input in theirs.

.. list-table::
   :header-rows: 1

   * - phase
     - cycles
     - ends at
     - what each die does
   * - calibration
     - 500
     - 1.0 us
     - All dies at once. ``offset_cal`` trims all sixteen samplers. Die 0 is selected for a write,
       so the controller's transmitter is off, every die above only receives and the DQ coils are
       quiet; ``mute`` drives no circuit.
       ``line_cal`` sweeps the line's 64 codes with both line flip-flops, counts the codes per UI,
       sets the tau tap and estimates the code of half a period.
   * - trim turn n, n = 1 to 8
     - 256 each
     - 1.0 + 0.512n us
     - Die n parks its line near half a period and sets its strobe trim. The other dies hold
       their trims.
   * - line
     - 336
     - 5.77 us
     - all dies measure the codes per UI again on the trimmed strobe
   * - write slot n, n = 1 to 8
     - 1040 each
     - 5.77 + 2.08n us
     - Die n-1 (the controller for die 1) sends PRBS7. Die n sweeps all 64 codes on its eight
       bits, 16 cycles a code, and keeps the centre of each bit's widest passing span. Dies above
       n listen.
   * - fine pass n, n = 1 to 8
     - 160 each
     - 22.41 + 0.32n us
     - The controller sends PRBS7 to die 8 through every die. Die n re-centres its write codes
       within 4 codes of their own.
   * - write framing
     - 256
     - 25.48 us
     - the controller sends the framing word, and dies 1 to 8 align their gearboxes
   * - turnaround
     - 32
     - 25.54 us
     - every transceiver off, then the read direction
   * - read slot k, k = 1 to 8
     - 1040 each
     - 25.54 + 2.08k us
     - die 8-k deskews its read codes on PRBS7 from the die above it, the controller last
   * - read framing
     - 256
     - 42.70 us
     - die 8 sends the framing word, and dies 7 to 0 align
   * - status sweep
     - about 4500
     - about 52 us
     - the master reads every die's STATUS and marks a die that does not answer as silent

Writes are trained at 25.48 us, within the specification's 50 us, and reads at 42.70 us. Against
the timeline before the strobe trims (17.5 and 34.1 us), the trim turns and the second line sweep
add 4.77 us, the longer slots 0.64 us on each side and the fine pass 2.56 us.

The strobe is trimmed before any deskew, because each die samples on its rebuilt strobe. Two
flip-flops on the undelayed clock sample the line's output, one on each edge. With a line delay D
within one period, the rising-edge flop reads 1 where D exceeds the clock's low time, and the
falling-edge flop reads 1 where D is less than its high time. In calibration the two codes where
the readings change lie either side of half a period, and their midpoint is the die's first
estimate. The trims below a die move its duty, so at its own turn the die looks for both changes
again within 6 codes of the estimate and parks the line between them. The trim then steps from 0
to 15, 8 cycles a code for the strobe to settle. A longer high phase turns both readings to 1, so
the midpoint of the two trim codes where they turn leaves the high phase within one trim step of
half a period, whatever the park delay. If a change is missing, in the line or in the trim, the
trim goes back to 8 and the die raises STATUS bit 15. The dies take their turns from die 1 up,
because a die that trims while the dies below it still move would correct an error that is about
to change. The controller sends the strobe and has no turn. The duty also moves the spacing of the
rising-edge reading's changes, so every die measures its codes per UI again after die 8 has
trimmed. Relay logic, section "Strobe trim", works an example through.

In a deskew sweep the checkers relock after every code change and count only the bits they
compare while locked. A code whose stream cannot lock fails. The self-synchronising checker
follows the one-bit slip that crossing a UI brings, so an eye across a UI step passes as one span.
The line covers more than one UI, so a bit's eye can show twice in the sweep. Deskew takes the
copy whose even and odd bits pass together over the widest span, and a span cut by code 0 or 63
counts by its passing part.

Note that the dies above the one in training only listen, so the aggressor two dies above a
receiver is quiet while that receiver trains, and each write slot finds the quiet eye. The fine
pass follows once every die has its write codes. With the whole stack relaying to die 8, each die
from die 1 up sees its aggressor live on that die's own trained codes. It tries the four codes
either side of each bit's code and takes the centre of the widest passing span among the nine,
keeping its code where none passes. A die without trained write codes has no fine pass.

The tau tap follows the line's codes per UI through the bounds in TAP_BOUNDS and TAP3_DEFAULT,
because the pulse cell's inverters track the line's. The reset bounds put every die of the three
corner models on its corner's tap, but the margin is thin, and the host can rewrite the bounds and
retrain.

.. image:: plots/training_trace.png

A training trace from the logic bench's training case on the earlier logic, before the strobe
trims, the longer slots and the fine pass (the logic in Icarus on the typical model,
``tests/cases/relay_typical.json``; model and logic). It shows each die's deskew sweep, coloured
by the bits without error at each code, and the code each bit took. It was made by ``make plots``
on commit e6a4be2, where writes were trained at 17.51 us and the training flag fell at 34.21 us.
The trace has not been made again on the present logic.

Retraining
~~~~~~~~~~

After training the master reads one die's STATUS every 1000 cycles (2 us), dies 1 to 8 in turn.
When a die reports that its temperature code has moved by TEMPERATURE_STEP since its calibration,
the master broadcasts a train command and every die runs the whole timeline again, calibration
and strobe trims included. The host can send the same command. The data path carries no core data
until the new timeline ends. The controller flags its own temperature code too, but it does not
poll itself, so a change at the controller alone starts no retraining. Retraining on the
controller's own flag is not built yet.

Results
-------

Every figure below names its run and says where it comes from. "Transistors" means the xschem
cells and the SPICE above them, simulated in ngspice on the kit's BSIM-CMG models with junction
areas and 0.15 fF on every local net. Nothing is extracted from a layout. "Model" means the
bit-by-bit relay model (``sarcoilrelay/relay.py``), which takes its parameters from block benches
run at the same corner in the same command. Its error counts and margins are estimates that assume
1 ps rms random jitter a hop and the sampler's input noise from ``.noise``. ngspice's devices are
silent in transient, so a transistor run of 127 bits shows the eye and the codes, not a low error
rate.

"``BENCH`` in CI on commit d7652f4" is that bench in the clean-clone CI run (``.ci/run``, 8 cores,
the machine otherwise idle), which ran every bench of ``signoff/relay.toml`` at every corner and
ended SIGNOFF OPEN with 25 of 32 rows met. Its figures equal those of the clean-clone CI run on
commit fd2b42a, which caught both planted circuit faults, and of the clean-clone CI run on commit
dc0d340 (2026-12-23), which added the logic's flow and ended SIGNOFF OPEN with 28 of 32 rows met.
"``flow`` in CI on commit dc0d340" is the flow bench in that run. A row that names another run
comes from that run.

These CI runs, and every run named by an earlier commit, predate the strobe's spacing trim and the
comparator's reset hold. Their figures from benches that pass the strobe through ``dqs_hyst``
(``lane``, ``window``, ``strobe`` and ``model``) are from the earlier design. "In CI on commit
3290b80" is the clean-clone CI run of the present design (2026-12-23, 8 cores, the machine otherwise
idle but for three sampler bench runs of about 50 CPU s): its spec phase ended with 41 of 45 rows
met, and its faults with 4 of 6 caught (the damping fault is listed as not caught; see the README).
The clean-clone CI run on commit 7cba459, which plants the damping patch on ``strobe_missing`` as
well, printed the same figures and ended SIGNOFF OPEN with 5 of 7 faults caught.
The README's tables give the lane, window and strobe figures of that run; the model's are below.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - R and C
   * - typical
     - tt
     - 0.70 V
     - 25 C
     - nominal
   * - slow
     - ss
     - 0.665 V
     - 95 C
     - +20 %
   * - fast
     - ff
     - 0.735 V
     - 0 C
     - -20 %

Two hops in transistors
~~~~~~~~~~~~~~~~~~~~~~~

The lane simulates the controller die, repeater dies 1 and 2, the transmitters two and three dies
up, and the other seven transmitters of each lane die as one of seven times the size, with package
and decoupling. The logic trains on the model placed against a quiet run of the lane, and its codes,
trims and tau tap go into the lane. Bits are compared at die 2's SR latches. Every figure in this
section is from the earlier design, without the strobe's spacing trims. The lane has not been run
on the present design.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - limit
     - run, from
   * - PRBS7 at 8 Gb/s on the logic's codes, errors / bits compared at die 2
     - 0 / 127
     - 0 / 127
     - 0 / 127
     - no error in at least 127 bits at every corner: met
     - ``lane`` in CI on commit d7652f4, transistors
   * - delay codes die 1 / die 2, trims, tau tap, from the logic's training
     - 37 / 23, trims 0/0 and 0/0, tap 2 (51.4 ps)
     - 21 / 39, trims 0/0 and 0/0, tap 0 (48.8 ps)
     - 33 / 18, trims 0/0 and 0/0, tap 3 (50.8 ps)
     -
     - ``lane`` in CI on commit d7652f4, logic on the model placed in the lane
   * - placed model's passing codes at die 1 / die 2
     - 30 to 45 / 16 to 31
     - 16 to 28 / 33 to 45
     - 26 to 39 / 12 to 25
     -
     - ``lane`` in CI on commit d7652f4, model
   * - eye at die 1 / die 2 sampler inputs against their own instants; samplers from its centre
     - 0.272 / 0.304 UI; -7.0 / +1.0 ps
     - 0.304 / 0.336 UI; -6.5 / +4.0 ps
     - 0.256 / 0.248 UI; -9.0 / -8.5 ps
     -
     - ``lane`` in CI on commit d7652f4, transistors, 127 bits
   * - energy per hop (die 1, strobe path over 8), pJ/bit
     - 0.437: Tx 0.344, samplers and trims 0.019, delay line 0.031, strobe 0.043
     - 0.318: Tx 0.246, samplers and trims 0.015, delay line 0.023, strobe 0.034
     - 0.540: Tx 0.422, samplers and trims 0.026, delay line 0.037, strobe 0.055
     - at most 0.6 pJ/bit at typical: met
     - ``lane`` in CI on commit d7652f4, transistors, over the 127 compared bits

.. image:: plots/eyes.png

The received eye at die 1's and die 2's sampler inputs, from the transistor lane at typical on the
logic's codes, both lane runs folded (153 bits a die, 127 of them compared; transistors). Made by
``make plots`` (``sarcoilrelay/plots.py``) on commit e6a4be2, which runs the ``lane`` bench through
``signoff sim`` and folds its raw files; it gave the same codes (37 / 23) and windows (0.272 / 0.304
UI) as ``lane`` in CI on commit d7652f4.

Second hop's window
~~~~~~~~~~~~~~~~~~~

The window bench sweeps die 2's delay code on its own second-hop deck, with the aggressor two dies
above at the placed model's worst phase. A passing code compares 127 bits, and codes between two
passing runs are inferred. The model is placed on the same deck's probe run and compared with it.
Every figure in this section is ``window`` in CI on commit 3290b80, the present design with the
strobe's spacing trims (the deck runs both dies' strobe trims at mid-code). On the earlier design,
without the trims, the window was 0.306, 0.312 and 0.283 UI at typical, slow and fast (``window`` in
CI on commit d7652f4).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - limit
     - run, from
   * - window, delay code swept, 127 bits a code
     - 0.255 UI (codes 30 to 40)
     - 0.187 UI (codes 24 to 30)
     - 0.236 UI (codes 36 to 46)
     - at least 0.35 UI at slow: **not met**
     - transistors
   * - codes run (errors) and inferred; aggressor phase
     - 29 (7), 30, 40, 41 (23); 31 to 39 inferred; phase 3
     - 23 (1), 24, 29, 30, 31 (17), 32 (97); 25 to 28 inferred; phase 2
     - 35 (2), 36, 45, 46, 47 (1), 48 (14); 37 to 44 inferred; phase 2
     -
     - transistors
   * - placed model's window; against the transistors'
     - 0.255 UI (30 to 40); 0.0 %, centre 0.000 UI
     - 0.218 UI (24 to 31); 16.7 %, centre 0.016 UI
     - 0.260 UI (36 to 47); 10.0 %, centre 0.012 UI
     - within 20 % and 0.1 UI at every corner: met
     - model

Eight dies on the model
~~~~~~~~~~~~~~~~~~~~~~~

The model runs the eight-die relay bit by bit with the aggressor at the worst of eight phases and
every aggressor at its own trained code. Every die trims its strobe spacing from die 1 up by
``line_cal``'s method before the codes are trained. The model draws the raw sampler offset at 22 mV
sigma, and it assumes the line's mismatch (0.75 % of its delay) and the temperature coefficient
(6.5e-4 per kelvin) rather than simulating them. Every row is an estimate with 1 ps rms random
jitter a hop and the sampler's input noise from ``.noise``. Every figure below is ``model`` in CI on
commit 3290b80.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - limit
     - run, from
   * - window, worst bit and phase
     - 0.305 UI
     - 0.310 UI
     - 0.258 UI
     -
     - model
   * - margin at 1e-12, worst of eight bits, dies and aggressor phases
     - 0.235 UI (die 6)
     - 0.250 UI (die 2)
     - 0.187 UI (die 2)
     - at least 0.15 UI at slow (``margin_slow``) and 0.05 UI at every corner
       (``margin_every_corner``): met
     - model
   * - margin at 1e-12 at dies 1 to 8
     - 0.238, 0.237, 0.236, 0.237, 0.236, 0.235, 0.353, 0.350 UI
     - 0.250, 0.250, 0.251, 0.252, 0.251, 0.250, 0.358, 0.355 UI
     - 0.201, 0.187, 0.190, 0.191, 0.191, 0.193, 0.331, 0.331 UI
     -
     - model
   * - strobe trim codes at dies 1 to 8
     - 7, 8, 8, 8, 8, 8, 8, 8
     - 8, 9, 9, 9, 9, 9, 9, 9
     - 6, 7, 7, 7, 7, 7, 7, 7
     -
     - model
   * - strobe duty at die 8
     - 50.13 %
     - 50.12 %
     - 50.18 %
     - 47 to 53 % (``strobe_duty_die8``): met
     - model
   * - training from reset, all eight hops deskewed (writes)
     - 25.48 us
     - 25.48 us
     - 25.48 us
     - within 50 us: met
     - the logic in Icarus on the model
   * - trained at 0 C, run at 95 C: write / read errors in 8,128 bits
     - 504 / 0
     - 504 / 306
     - 451 / 0
     -
     - the model's own deskew and fine pass (not the logic), model

With the spacing trims the strobe's duty at die 8 stays within 0.2 % of 50 % at every corner,
where the earlier design reached 53.3 and 64.9 % (``model`` in CI on commit d7652f4). The margin at
fast was 0 at dies 6 and 7 in that run and is now at least 0.187 UI at every die. After one
training at 0 C the stack does not carry writes error-free at 95 C. All the hot write errors fall
at die 1, the hop that the controller launches. Retraining on the controller's own temperature
flag, which would cover that hop, is not built yet. The model's read figures count a hop that
does not exist. It trains die 8 for reads from above and then charges die 7, whose launcher has no
code, so the read counts are not those of the logic's stack (Design review, finding 42, not mended
yet).

.. image:: plots/margin_scan.png

Margin scan of the relay model at typical on the earlier design, without the spacing trims (1 ps
rms random jitter a hop, the sampler's input noise of 0.459 mV rms from ``.noise``). It shows each
die's worst bit and aggressor phase at its trained code (model). It was made by ``make plots`` on
commit e6a4be2, which runs the model's block benches at typical in the same command, and gave
0.200 UI at die 6, as ``model`` in CI on commit d7652f4. The scan has not been made again on the
present design.

Blocks in transistors
~~~~~~~~~~~~~~~~~~~~~

The driver-and-coil and peak benches run 127 bits of PRBS7 after their settling bits. The strobe
bench runs two hops over 20 mismatch seeds (15 mV threshold offset per device) with incoming duty
of 45, 50 and 55 % and the aggressor's clock 1/64 off frequency, each comparator with its two
trims. It then trims dies 1 and 2 by ``line_cal``'s method on the transistors and reads the duty
at die 2. The trim bench runs all 16 codes side by side on the comparator's own shot and loads. The
offset bench runs 50 mismatch seeds with a 15 mV threshold offset on every device. The strobe,
comparator and trim rows below are from the present design, one run at each corner. The other
rows come from benches that do not pass the strobe comparator.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - limit
     - run
   * - Tx pulse width tau
     - 51.4 ps (tap 2)
     - 49.3 ps (tap 0)
     - 50.7 ps (tap 3)
     - 45 to 55 ps: met
     - ``txcoil`` in CI on commit d7652f4
   * - Tx current left at the next bit, worst over PRBS7
     - 4.06 %
     - 6.95 %
     - 4.44 %
     - at most 10 %: met
     - ``txcoil`` in CI on commit d7652f4
   * - lone first lobe; lobe spread over PRBS7
     - 106.8 mV; 1.32
     - 95.0 mV; 1.38
     - 102.9 mV; 1.57
     -
     - ``txcoil`` in CI on commit d7652f4
   * - damped nested Rx coil: swing during the lone pulse; largest from one UI after the drive
       starts
     - 540 mV; 150 mV
     - 512 mV; 82 mV
     - 488 mV; 179 mV
     -
     - ``txcoil`` in CI on commit d7652f4
   * - first-lobe peak, worst bit, worst of eight aggressor phases, neighbour lanes driven / quiet
     - 49.6 / 89.1 mV
     - 50.8 / 84.7 mV (phase 0, die 2)
     - 32.4 / 72.0 mV
     - at least 100 mV at slow: **not met**
     - ``rxpeak`` in CI on commit d7652f4 at slow; ``benches/rxpeak.py CORNER`` on the sources of
       commit 1a5c983 at typical and fast
   * - strobe: extra / missing toggles over 20 seeds
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - none: met
     - ``strobe`` in CI on commit 3290b80
   * - strobe re-arm margin
     - 110.1 mV
     - 104.6 mV
     - 60.4 mV
     - at least 30 mV: met
     - ``strobe`` in CI on commit 3290b80
   * - strobe duty gain a hop, worst seed (mean over seeds)
     - 1.241 (1.103)
     - 0.755 (0.892)
     - 1.376 (1.169)
     - 0.9 to 1.1: **not met**
     - ``strobe`` in CI on commit 3290b80
   * - strobe duty added a hop, worst seed (mean over seeds)
     - 7.30 ps (1.48 ps)
     - 10.91 ps (-0.25 ps)
     - 6.99 ps (2.09 ps)
     - at most 1 ps: **not met**
     - ``strobe`` in CI on commit 3290b80
   * - strobe duty at die 2, untrimmed; trimmed on the codes the logic's method finds (die 1, die 2)
     - 51.91 %; 50.07 % (4, 8)
     - 52.69 %; 50.38 % (3, 8)
     - 51.33 %; 50.38 % (5, 9)
     -
     - ``strobe`` in CI on commit 3290b80
   * - strobe hop latency
     - 242 ps
     - 288 ps
     - 213 ps
     -
     - ``strobe`` in CI on commit 3290b80
   * - strobe start-up: relay pulses and clock edges with no strobe pulse behind them, supply ramp
       and reset
     - 0
     - 0
     - 0
     - none (``strobe_startup_pulses``): met
     - ``startup`` in CI on commit 3290b80
   * - comparator prime / let-go / re-arm level
     - 39.8 / 25.6 / -22.5 mV
     - 43.7 / 28.7 / -22.5 mV
     - 38.8 / 25.4 / -22.5 mV
     -
     - ``benches/hyst.py`` at each corner on the present design
   * - comparator offset at 4 sigma over 20 seeds
     - 33.3 mV
     - 35.3 mV
     - 32.8 mV
     -
     - ``benches/hyst.py`` at each corner on the present design
   * - comparator crossing to relay pulse; relay pulse width
     - 128.2 ps; 54.8 ps
     - 166.2 ps; 56.5 ps
     - 104.8 ps; 52.0 ps
     -
     - ``benches/hyst.py`` at each corner on the present design
   * - spacing trim: typical step (least to largest)
     - 1.079 ps (1.060 to 1.094)
     - 1.259 ps (1.235 to 1.283)
     - 1.031 ps (1.005 to 1.051)
     - largest step at most 1.5 ps (``dqs_trim_step``): met
     - ``benches/dqstrim.py`` at each corner on the present design
   * - spacing trim: range, code 15 against code 0 (code 0 / code 15 against mid-code)
     - 16.19 ps (-8.68 / +7.51 ps)
     - 18.89 ps (-10.07 / +8.82 ps)
     - 15.47 ps (-8.31 / +7.16 ps)
     - at least 14 ps (``dqs_trim_range``): met
     - ``benches/dqstrim.py`` at each corner on the present design
   * - spacing trim: codes whose delay does not exceed the code below's
     - 0
     - 0
     - 0
     - none (``dqs_trim_monotonic``): met
     - ``benches/dqstrim.py`` at each corner on the present design
   * - spacing trim: delay at mid-code; largest change of the pulse width over the codes
     - 55.3 ps; 0.08 ps
     - 72.9 ps; 0.61 ps
     - 44.6 ps; 0.10 ps
     -
     - ``benches/dqstrim.py`` at each corner on the present design
   * - spacing trim: energy a shot
     - 7.05 fJ
     - 5.88 fJ
     - 8.72 fJ
     -
     - ``benches/dqstrim.py`` at each corner on the present design
   * - delay line: largest step; range (code 63 less code 0)
     - 3.30 ps; 198 ps
     - 3.93 ps; 242 ps
     - 3.51 ps; 185 ps
     - monotonic, step at most 8 ps at slow, range at least 150 ps at fast: met
     - ``delayline`` in CI on commit d7652f4
   * - delay line skew at code 63; duty error at 40 and 60 %; even-to-odd error
     - 0.77; 0.95; 1.12 ps
     - 0.40; 0.66; 0.56 ps
     - 0.81; 0.85; 1.35 ps
     - duty and even-to-odd error at most 3 ps: met
     - ``delayline`` in CI on commit d7652f4
   * - sampler decision instant; decision time at 10 mV
     - 7.4; 24.8 ps
     - 9.9; 34.3 ps
     - 5.5; 19.2 ps
     -
     - ``benches/sampler.py CORNER`` on the sources of commit fd2b42a
   * - trim LSB and range (nominal devices). The steps grow with the code and are largest at the
       carries into the upper bits, so ``offset_cal``, which stops at the lowest code that reads
       high, can leave a whole such step
     - 4.0 mV, +-127 mV
     - 4.6 mV, +-143 mV
     - 4.2 mV, +-132 mV
     -
     - ``benches/sampler.py CORNER`` on the sources of commit fd2b42a
   * - sampler offset after ``offset_cal``'s trim, worst of 50 seeds
     - 3.43 mV
     - 4.98 mV
     - 3.41 mV
     - at most 8 mV: met
     - ``offset`` in CI on commit d7652f4
   * - offset at the trim's reset code: sigma; largest; samplers out of range / taken inverted
     - 22.8 mV; 43.4 mV; 0 / 0
     - 23.1 mV; 43.9 mV; 0 / 0
     - 22.9 mV; 43.2 mV; 0 / 0
     - none taken inverted: met
     - ``offset`` in CI on commit d7652f4

Every row of this table comes from transistors. The limits on the pulse width, the current left at
the next bit, missing strobe toggles, the strobe's re-arm margin, duty gain and duty added, the
start-up pulses, the spacing trim's steps, range and order, the line's duty and even-to-odd error,
and the count of inverted samplers are the project's own rows. The others are the specification's.

The duty gain and duty added are the worst of the 20 seeds. The worst seed's added duty comes from
its static mismatch, which the die's own spacing trim removes. Trimmed on the codes that the
logic's method finds, die 2's duty lies within 0.4 % of 50 % at every corner, against 1.3 to 2.7 %
off untrimmed. The trim adds 60 to 90 ps to a hop's latency over the earlier design (167.5,
190.6 and 152.5 ps at typical, slow and fast in CI on commit d7652f4). At the earlier design the
comparator fired during the supply ramp at slow (13 clock edges for 12 pulses), which the reset
hold now prevents.

Logic bench and stretch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - result
     - limit
     - run, from
   * - logic bench: failures / cases
     - 0 / 14 (thirteen cocotb cases and the reset test)
     - no failure, at least four cases: met
     - ``make logic`` on the present sources, the logic on the typical model
   * - strobe trim order (``strobe_trim_order``), dies 1 to 8 on the fast model
     - trim codes 6, 6, 7, 6, 6, 7, 6, 6, each die's high time within one trim step of half a
       period, duty at die 8 50.13 %
     - die 8 within 50 +-3 %: met
     - ``make logic`` on the present sources, the logic on the fast model
   * - PRBS7 at 10 Gb/s through two hops at typical (stretch row), earlier design
     - 0 / 127 on the logic's codes 31 / 17, tap 0 (34.9 ps). The strobe bench at 10 Gb/s missed
       17 toggles over its 20 seeds (an earlier run, Design failures, "Strobe at 10 Gb/s")
     - no error: met (stretch)
     - ``lane`` in CI on commit d7652f4 at rate_gbps=10, transistors
   * - window at slow with every wire load doubled (stretch row), earlier design
     - 0.249 UI (codes 18 to 26; 17 (3) and 27 (24) failing; 19 to 25 inferred; phase 4); model
       18 to 26, 0.0 %, centre 0.000 UI
     - at least 0.25 UI: **not met** (stretch, printed as a miss)
     - ``window`` in CI on commit d7652f4 at wire_scale=2, transistors

The logic bench's four new cases cover the present training. In ``wrong_copy`` deskew takes the
copy of an eye cut by code 0 over a copy inside the range whose samplers pass together over fewer
codes. In ``ui_crossing`` a bit whose word boundary steps by one UI at the centre of its eye keeps
that centre. In ``fine_pass`` two dies whose live aggressor closes part of their quiet eye move by
3 and 4 codes, and every write hop is then without error with its aggressor live.
``strobe_trim_order`` is the row above. The stretch rows have not been run on the present design.

The planted faults ran in the clean-clone CI run on commit 77d56ed. With the pulse-width delay of
``tx_pulse`` two stages short no tap launches a pulse (0 ps at every corner), and with the sign of
``rx_trim`` swapped all 50 samplers are taken inverted at every corner. With the damping resistors
of ``rx_frontend`` a decade high the model's margin at slow falls from 0.223 to 0.000 UI. With
``deskew`` keeping the first passing code of the widest span instead of its centre, the logic bench
of the earlier logic fails 2 of its 10 cases. The faults have not been run on the present design.
With the detailed router stopped after three passes the routed logic keeps 195 violations. With the
flow synthesising and repairing at the slow library only the routed logic still holds +7.9 ps of
hold slack at fast, a correct design, so the hold row cannot catch it; it stays planted and listed
as not caught (README, "Planted faults").

Wire loads doubled
~~~~~~~~~~~~~~~~~~

Since no analog block is drawn, we ran every sampling margin at slow with each estimated wire load
doubled beside the same margin as drawn (``make wires`` on commit da477ce, the earlier design,
reported in Wire loads doubled at slow). Every row met as drawn stayed met. The strobe's duty added
at the first hop moved most against its limit, from 1.15 to 2.60 ps, because the controller's strobe
pulse former gives rising- and falling-edge pulses 2.6 ps apart with doubled loads. The second hop's
window lost two codes, from 0.312 to 0.249 UI, and the sampler's decision time at 10 mV rose from
34.3 to 41.3 ps (transistors).

Outside the three corners
~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench ran once at the crossings of the specification's ranges (``make
crossed``, on commit 3bff9f9, the design with the idle coils cut). These corners are not locked.
At slow and cold (ss, 0.665 V, 0 C, R and C +20 %) no tau tap falls inside 45 to 55 ps (the
nearest is 44.8 ps), and 10.6 % of the Tx current is left at the next bit, as at fast with R and C
+20 %. At slow with R and C -20 % the comparator bench stopped with 12 of 31 test edges answered
within its 65 ps window. The lane, strobe and peak benches were not run there.

Limits not met
--------------

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - reason
   * - received peak at slow (``rx_peak_slow``)
     - 50.8 mV
     - at least 100 mV
     - Out of reach with three DQ sites at a 110 um hop, because the received voltage is capped at
       M/L_T x VDD (239 mV at slow) and the aggressor two dies above takes at least a third of the
       lobe (three recorded attempts, ``doc/attempts/``).
   * - second hop's window at slow (``window_slow``)
     - 0.187 UI (``window`` in CI on commit 3290b80; 0.312 UI on the earlier design)
     - at least 0.35 UI
     - At the relay's own timing the aggressor two dies above lands at the model's worst phase and
       takes about 0.12 UI of the coil-side eye (two recorded attempts, Design failures, "Window
       at slow: attempts"). The window fell from 0.312 UI when the strobe path gained its spacing
       trims, for a cause not yet separated (Design failures, "Window fell with the strobe trims").
   * - strobe duty gain a hop (project row)
     - worst seed 1.241, 0.755, 1.376 at typical, slow, fast (means 1.103, 0.892, 1.169;
       ``strobe`` in CI on commit 3290b80)
     - 0.9 to 1.1
     - The comparator fires on the falling crossing between the lobes, which follows the incoming
       spacing change only in part. No attempt at the comparator itself is recorded yet. The
       spacing trim on every die now holds the stack's duty (``strobe_duty_die8``), so this row
       no longer sets it.
   * - strobe duty added a hop (project row)
     - worst seed 7.30, 10.91, 6.99 ps at typical, slow, fast (means 1.48, -0.25, 2.09 ps; the
       same run)
     - at most 1 ps
     - A seed's static mismatch sets the worst seed, and the die's own spacing trim removes it. No
       attempt at the comparator is recorded yet.

Each of these stands in ``signoff/pending`` with its full reason, beside the parts that are not
built yet. ``signoff run --release`` on a clean clone of commit dc0d340 ended SIGNOFF FAIL and
listed the first four rows of this table and the one-corner flow fault, which is not caught; of the
rows only the received peak carries its three recorded attempts. The release does not judge the
stretch row. That release run predates the spacing trim, and no release run of the present design
is recorded.

Logic implementation
--------------------

The die's logic top ``relay_die`` goes at 500 MHz (a 2 ns period) through the kit's stock OpenROAD
flow, from synthesis to routing, and so does one bit's deserialiser, whose bit clock runs at
4 GHz (250 ps). Each routed design is timed at the slow and fast library corners with a 5 % derate,
late paths by 1.05 and early paths by 0.95. The specification asks for no violation after routing
and no negative slack at either corner, and the project holds the deserialiser to the same.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - run
   * - ``relay_die`` violations after routing: router DRC, antenna nets, slew and capacitance violators, unconstrained endpoints, unclocked registers, loops at both corners
     - 0
     - 0: met
     - ``make flow`` on the present sources, routed logic
   * - ``relay_die`` worst setup slack, slow (SS library, 0.63 V, 100 C); fast (FF library, 0.77 V, 25 C)
     - +0.2490 ns; +0.8387 ns
     - at least 0 ns: met
     - ``make flow`` on the present sources, routed logic
   * - ``relay_die`` worst hold slack, slow; fast
     - +0.0279 ns; +0.0108 ns
     - at least 0 ns: met
     - ``make flow`` on the present sources, routed logic
   * - ``relay_die`` cells; standard-cell area; utilisation of the core
     - 23,945; 3,081.6 um2; 42.5 %
     - none
     - ``make flow`` on the present sources, routed logic
   * - deserialiser violations of every kind above
     - 0
     - 0: met
     - ``make flow`` on the present sources, routed logic
   * - deserialiser worst setup slack, slow; fast (bit clock 250 ps)
     - +0.0146 ns; +0.0790 ns
     - at least 0 ns: met
     - ``make flow`` on the present sources, routed logic
   * - deserialiser worst hold slack, slow; fast
     - +0.0175 ns; +0.0152 ns
     - at least 0 ns: met
     - ``make flow`` on the present sources, routed logic
   * - deserialiser cells; standard-cell area
     - 551; 79.1 um2
     - none
     - ``make flow`` on the present sources, routed logic
   * - flow bench CPU time; wall time (both designs)
     - 4,024 s in CI beside the other benches; alone on 8 threads 3,477 s and 14.9 minutes
     - none
     - ``flow`` in CI on commit 77d56ed; alone, ``make flow`` on the sources of 9cd8824

.. image:: plots/routed_logic.png

``relay_die`` after routing: the flow's own image, cut down to 500 pixels by ``python -m
sarcoilrelay.flow``, the second step of ``make flow`` on the present sources.

The flow is the stock OpenROAD-flow-scripts flow on its ASAP7 platform, driven by ``flow/config.mk``
and ``flow/deserialiser.mk``: synthesis with read_slang at the slow library, 40 % core utilisation,
one site of cell padding at a placement density of 0.60, repair at the slow and fast libraries with
a 10 ps hold margin. ``flow/timing.tcl`` times each routed database with its SPEF in OpenSTA at one
library corner at a time. The kit's Liberty corners lie outside the specification's 0.665 to 0.735 V
on both sides (0.63 and 0.77 V), and its fast library is at 25 C, not at the specification's 0 C.
Only control state has a reset. The routed ``relay_die`` holds 1,286 flip-flops with an asynchronous
reset, the kit's only such cell, each with a tie cell on its unused set pin, and 1,803 without. Hold
repair inserted 20 buffers (``make flow`` on the sources of 9cd8824, the earlier logic, before the
strobe trim and the fine pass). The deserialiser's inputs take the SR latches' timing at slow: the
odd latch changes 170 ps after the rising edge and the even latch, set on the falling edge, 45 ps
after it. Its words cross into the logic clock under a maximum delay of two logic cycles and its
Gray pointer under one.

The same RTL also goes through a generic yosys synthesis (``make logic-synth``), which gives 18,082
cells with 3,089 flip-flops, 1,803 of them without reset, and no latch for ``relay_die`` (on the
sources of 9cd8824, the earlier logic; not counted on the present sources).

What changed from the published design
--------------------------------------

The design takes the three-coil relay channel and the inductive-coupling repeater of the published
0.18 um CMOS design (Inductive-Coupling Interface between Multi-Stacked Memory Chips, Saito,
section 2.2). There, a repeater nests its Tx coil inside its Rx coil, Txen and Rxen turn either one
on, and the transmitter sharing a receiver's coil axis sits at twice the hop. Its interface runs at
2 Gb/s (same thesis, sections 2.5 and 4.3.3), and its three-coil relay reached 1.6 Gb/s through
four chips (section 2.6.3). We carry it to 8 Gb/s at 0.70 V. Three things had to change: the coils,
the pulse width and the way a die passes the data on.

.. list-table::
   :header-rows: 1

   * - quantity
     - published, 0.18 um CMOS
     - this design, ASAP7 at 0.70 V
   * - rate
     - 2 Gb/s; 1.6 Gb/s on the three-coil relay (Saito, sections 2.5 and 2.6.3)
     - 8 Gb/s a bit, 0 errors in 127 bits through two hops at every corner (``lane`` in CI on
       commit d7652f4, earlier design, transistors)
   * - hop
     - 120 um (Saito, section 2.6)
     - 110 um
   * - coils
     - 200 um diameter (Saito, section 2.6 and Table 3.1); at a 110 um hop the thesis's example is
       400 um with 4 turns (section 4.3.2)
     - Rx 330 um, 4 turns; Tx 260 um, 2 turns, nested inside
   * - coupling
     - k = 0.35 at a diameter of twice the hop, crosstalk at twice the distance 26 % of it (Saito,
       section 2.2.3)
     - k = 0.163 and M/L_T = 0.359 at 110 um, crosstalk over signal 0.368 at 220 um (field model)
   * - pulse width
     - 130 ps, the shortest for a bit error rate below 1e-12 (Saito, section 3.4 and Table 3.1)
     - 51.4, 49.3 and 50.7 ps at typical, slow and fast (``txcoil`` in CI on commit d7652f4,
       transistors)
   * - receiver and relay
     - hysteresis comparator with no clock; asynchronous relay (Saito, sections 1.5, 3.1 and 3.6)
     - clocked StrongARM samplers, retimed on the relayed strobe at every die
   * - energy
     - 11 pJ/b a repeater at 2 Gb/s: Tx 4.4, Rx 4.6, control 2.0 (Saito, section 5.2 and Table 5.1)
     - 0.437 pJ/bit a hop at typical, Tx 0.344, logic not counted (``lane`` in CI on commit
       d7652f4, earlier design, transistors)

Coil turns
~~~~~~~~~~

The published coils are sized against the hop. For the relay channel the thesis takes a diameter
of twice the hop, which its on-axis formula puts at k = 0.35 with the crosstalk coil at 26 % of
that (Saito, section 2.2.3). For its coil design method it takes a diameter of usually three times
the hop, and at a 110 um hop its example coil is 400 um across with 4 turns (section 4.3.2), with L
growing as D n^2 (section 4.3.1).

We split the turns between the two coils. The received voltage is close to M/L_T times the Tx
coil's voltage, and M/L_T = k (L_R/L_T)^0.5, so an Rx coil with more turns than its Tx coil gains
signal for the same drive. The Rx coil has 4 turns at 330 um and the Tx coil 2 turns at 260 um,
which gives M/L_T = 0.359 at 110 um. The coils were sized for an M/L_T of at least 0.30, which
put the Rx coil at about three times the hop, because our filament model gives these coils k =
0.163, well below the on-axis formula's 0.35. Fewer Tx turns would need more current than the
energy limit allows, and more Rx turns would pull the coil's resonance below the bit rate.

The larger coils cost crosstalk. The aggressor two dies above reaches 0.368 of the signal, not the
published 26 %. At 0.70 V the coil voltage cannot exceed the supply, so the open-circuit received
voltage is capped at 0.359 x 0.665 V = 239 mV at slow, and the worst received peak is 50.8 mV at
slow against its limit of 100 mV (``rxpeak`` in CI on commit d7652f4, transistors). That row is
out of reach with three DQ sites at a 110 um hop.

The idle coils changed too. The published transceivers leave an idle coil open, which about doubles
the received voltage (Wireless Interconnection Using Inductor Pair for 3D Integration, Iwata,
section 2.4). Here an open Rx coil nested round a driven Tx coil (k = 0.52) rings near 10 GHz and
couples into the receiver above more strongly than the signal does. So a transmitting site holds
its nested Rx coil in receive damping, and at slow the current left at the next bit is 6.95 % with
a lone first lobe of 95.0 mV (``txcoil`` in CI on commit d7652f4, transistors). The front end damps
the receiving coil as well. The thesis keeps its coils' Q at 2 to 3 to limit ringing (Saito,
section 4.2.1), while at 125 ps a bit we design the front end for a Q of at most 0.8 at slow.

Pulse width
~~~~~~~~~~~

The published transmitter drives its H-bridge with the data and the data delayed by tau, so a
current pulse of width tau flows at each data transition. The receiver is a hysteresis comparator
that resolves the second lobe of the received doublet, and tau must be long enough for it to
recover from the first. The shortest tau that kept the bit error rate below 1e-12 was 130 ps,
measured and simulated (Saito, sections 3.2 and 3.4, Table 3.1). Transmit power grows with tau.

At 8 Gb/s a UI is 125 ps, shorter than that pulse. Our transmitter sends one pulse every bit, with
its polarity set by the data, and a clocked sampler reads the first lobe, so no comparator has to
recover within the bit. The pulse must instead end with the coil current gone before the next bit.
The bridge has no return diagonal, and after tau the coil idles through about 70 ohm a side, an
L/R of about 15 ps. Tau is held at 45 to 55 ps at each of the three corners through a tap that the
logic sets from its own delay-line calibration, since the pulse cell's inverters track the line's.
The pulse measured 51.4, 49.3 and 50.7 ps at typical, slow and fast, with 4.06, 6.95 and 4.44 % of
the current left at the next bit (``txcoil`` in CI on commit d7652f4, transistors).

A longer pulse did not help. At tap 1 (63.7 ps at slow) the second hop's window fell from 0.312 to
0.280 UI (``benches/window.py`` at slow on a copy of commit 5048c90, Design failures, "Window at
slow: attempts"), so the design keeps tap 0 at slow.

Retiming at 0.7 V
~~~~~~~~~~~~~~~~~

The published repeater is asynchronous. Its hysteresis comparator toggles on the received pulse
and drives the next transmitter with no clock (Saito, sections 1.5 and 3.1). Its pulse relay ran at
up to 400 Mb/s with 500 ps a chip (section 3.6 and Table 3.1), and a clock for the deserialiser
travels on a link of its own (section 2.5). In such a chain each hop passes its delay variation and
jitter on to the next, so they add up over the stack.

Here every die samples the data on its own rebuilt strobe and launches it one UI later on the
opposite edge. The data-to-strobe jitter at a die is then that of one hop only, which is what the
model assumes (1 ps rms a hop). This matters at 8 Gb/s because one strobe hop takes 213 to 288 ps
over the corners (``strobe`` in CI on commit 3290b80,
transistors), about two UI, so
even a small difference between the data's and the strobe's hop delays would grow to a large part
of a UI over eight unretimed hops.

At 0.70 V a clocked sampler is also the better receiver. The StrongARM sampler decides a 10 mV
input in 24.8, 34.3 and 19.2 ps at typical, slow and fast (``benches/sampler.py`` on the sources of
commit fd2b42a, transistors). Its offset can be trimmed while the stack calibrates, from 22.8 to
23.1 mV sigma at the trim's reset code to at most 3.43, 4.98 and 3.41 mV after trim over 50 seeds
(``offset`` in CI on commit d7652f4, transistors). The strobe comparator cannot be trimmed that
way, since its output makes the clock that calibration runs on. It primes at 38.8 to 43.7 mV with
32.8 to 35.3 mV of offset at 4 sigma over the corners (``benches/hyst.py`` at each corner on the
present design, transistors), against a lone first lobe of 95.0 mV at slow.

The strobe is the one path still relayed without retiming, pulse by pulse, and it shows the cost.
A hop passes on part of the incoming duty change and adds a duty error of its own. Without trims,
the earlier design compounded this at fast to a duty of 64.9 % at die 8, and dies 6 and 7 had no
margin there (``model`` in CI on commit d7652f4). Each die now trims its own pulse spacing from the
bottom up, which holds each hop to its own error and keeps die 8 near 50 % on the model (Results,
"Eight dies on the model").

Open items
----------

These parts are not built or not run yet:

* ``clk_loss``, which releases the sideband when a die's rebuilt clock stops
* retraining on the controller's own temperature flag, since the model's hot write errors all fall
  at die 1
* a clean-clone CI run of the present design, which will give the lane, window and model figures
  with the spacing trims, the model at slow and the planted faults
* a planted fault that the flow's hold row can catch: the one-corner flow fault leaves a correct
  design (README, "Planted faults")
* the crossed corners' misses, and the lane, strobe and peak benches at those corners

The logic bench has limits of its own. The model has no die 0, so the bench takes the controller's
samplers as offset-free and its line as die 1's, and cuts the read hop into the controller.
``line_cal`` measures one line per die, not one per bit. ``offset_cal`` starts from reset while
every site's sample enable is still low from the reset guard, so with the samplers' clock gated by
that enable it would read unclocked samplers. The plant answers muted samplers whatever the enables,
so no case sees it. In the lane, the transmitters of dies 3 to 5 and the other seven transmitters of
each die run at the controller clock's phase, not at the relay's own timing.

References
----------

* Inductive-Coupling Interface between Multi-Stacked Memory Chips, Mitsuko Saito, doctoral thesis,
  Keio University, 2014 (in Japanese).
* Wireless Interconnection Using Inductor Pair for 3D Integration, Atsushi Iwata, Journal of the
  IEICE, 2007 (in Japanese).
