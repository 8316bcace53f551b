# sarcoilrelay

An inductive-coupling relay PHY for a stacked SSD. DQ[7:0] and a forwarded 4 GHz strobe (DQS) go
from the controller die up through eight thinned NAND dies at 8 Gb/s per bit, through planar coils
and no through-silicon vias. Every die receives, retimes on the relayed strobe and transmits again to
the die above. The design is on ASAP7 LVT FinFETs at 0.70 V +-5 %, 0 to 95 C, pre-layout, on the
kit's predictive models.

It carries the three-coil relay channel and the pulse repeater of the published 0.18 um, 2 Gb/s
design (Inductive-Coupling Interface between Multi-Stacked Memory Chips, Saito, chapter 2) to 8 Gb/s.
Two things set it apart from that asynchronous relay. Every die retimes its data on the strobe at
every hop, so data-to-strobe jitter is that of one hop only. And the strobe is relayed pulse by
pulse: the controller sends one same-polarity pulse on each edge of its 4 GHz clock, each die's
comparator primes on the first lobe and fires on the falling crossing that follows it, and a
one-shot of the data transmitters' pulse width on that firing drives the die's strobe transmitter,
while a toggle on the same die rebuilds the 4 GHz clock from the pulses. The clock is
rebuilt on every die, so a comparator's rise and fall delays never shape the duty cycle that the
next die receives. The pulse spacing still drifts a little every hop, so every die trims its own:
the pulse that ends the high phase passes a trim cell at the die's code and the other an identical
cell at mid-code, and the logic sets the codes from the bottom die up.

The datasheet, `doc/datasheet.rst`, gives the ports, registers, modes and every figure with its run.

## Block diagram

```
 die n-1, site s                 die n                                          die n+1
 tx_pulse - tx_hbridge ))((  rx_frontend - rx_sampler x2 - rx_srlatch x2 - tx_pulse - tx_hbridge ))((
                                            even/odd, rx_trim              clock from dly_line
 DQS: tx_pulse - tx_hbridge ))((  rx_frontend - dqs_hyst - dqs_trim x2 -+- pulse of tau: tx_hbridge ))((  (relayed pulse by pulse)
                                                          +- toggle: 4 GHz clock - dly_line - clk_split
                                                          |          one per DQ bit, even/odd sampler clocks
                                                          +- toggle: divide by 8 - 500 MHz logic clock
```

Die n transmits DQ up on coil site n mod 3 and receives on site (n-1) mod 3, so the transmitter that
shares a receiver's site is two dies above it, at 220 um. The strobe has four sites, so its aggressor
is three dies up. Each site nests a Tx coil (260 um, 2 turns) inside an Rx coil (330 um, 4 turns).
The lane is half rate: the delayed strobe clocks the even sampler on one edge and the odd one on the
other, at the first lobe of each received pulse, and each decision leaves for the next die on the
opposite edge, one UI after it was taken.

While a DQ site transmits, the Rx coil nested round its Tx coil is held in its own front end's
receive damping with its samplers unclocked, so it cannot ring; a site that neither transmits nor
receives has its Rx coil cut at the middle turn. The strobe's transmitting sites stay cut, because
damped they lost strobe pulses at slow.

## Results

"Transistors" means the xschem cells and the hand-written SPICE above them, simulated in ngspice on
the kit's BSIM-CMG models with junction areas and 0.15 fF on every local net; nothing here is
extracted from a layout. "Model" is the project's own Python: the coil field model or the
bit-by-bit relay model (`sarcoilrelay/relay.py`), whose parameters come from block benches run in
the same command (`benches/model.py`, and the lane and window benches). Its error counts are
estimates over the bits it runs, with 1 ps rms random jitter a hop and the sampler's input noise
from `.noise`.

The lane runs on the logic's codes. Its bench measures the model's block figures at the corner,
places the model's absolute timing against a quiet run of the lane at code 32 (the strobe's fire,
hop and toggle delays, the line at that code, and each hop's eye after its launching edge; the
pulse responses and the line's code-to-code steps stay the model's), and trains the logic on the
placed model in Icarus. Die 1's and die 2's write codes, trims and tau tap from that training go
into the transistor lane. The window bench places the same model on its own deck's probe run in
the same way and sweeps die 2's code at each edge of the model's window.

Rows that name 3290b80 come from `.ci/run` on a clean clone of that commit on 2026-12-23 (8 cores, empty HOME, the machine otherwise idle but for three sampler bench runs of about 50 CPU s each): the spec phase ended SIGNOFF OPEN with 41 of 45 rows met (window_slow, rx_peak_slow, strobe_duty_gain and strobe_duty_added open, each in `signoff/pending`) after 3,227 s; the faults ended 4 of 6 caught, with flow_one_corner listed and damping_decade_high not counted as caught, since its rerun of the model bench stopped with an error instead of giving margin_slow a failing value, so that run's verdict was SIGNOFF FAIL (the fault is listed since, below); 431 tests passed; 4,719 s of wall and 32,604 CPU s with the faults' reruns, the load near 13 to 26 while the benches ran. Commit 3290b80 carries the same circuits, benches and logic as an earlier run with the strobe's spacing trims on a commit that did not land; the rows' values, codes, trims, windows and the strobe and model figures quoted below are the same in both runs, and CPU and wall times are 3290b80's. The clean-clone CI run on 7cba459 (2026-12-24, the machine otherwise idle), which added the damping patch's entry on `strobe_missing` and the window and sampler benches' outside-CI cases, ended SIGNOFF OPEN with exit 0: spec 41 of 45 (the same four open), faults 5 of 7 caught (flow_one_corner and damping_decade_high listed), 434 tests passed, 4,341 s of wall and 30,031 CPU s with the faults' reruns (spec phase 2,875 s, faults 1,327 s), the load near 20 to 24 while the benches ran; every figure printed in both runs agrees, CPU and wall aside. Every row that rests on the strobe path (lane, window, strobe, model) and names an older commit comes from the earlier strobe path and is kept for comparison only.

"In CI" is `.ci/run` on a clean clone of commit fd2b42a on 2026-12-22 (8 cores, empty HOME,
the machine otherwise idle), which ran every bench of `signoff/relay.toml` at every corner:
SIGNOFF OPEN with 25 of 32 rows met, both planted faults caught, 301 tests passed, 2,320 s of wall
time and 15,110 CPU s over the bench runs, with 982 CPU s more in the faults' reruns. Two later
clean-clone CI runs gave every circuit and model figure the same: on commit d7652f4 (2,162 s and
14,900 CPU s with the faults' reruns), and on commit dc0d340 on 2026-12-23, which added the flow
bench and the logic and flow faults: SIGNOFF OPEN with 28 of 32 rows met (the three flow rows
newly met), three of four planted faults caught, 319 tests passed, 3,393 s of wall time and 23,053
CPU s with the faults' reruns (17,812 s over the bench runs, 5,241 s over the reruns; the flow
4,876 CPU s and its fault's rerun 4,243 s). In that run the load average stood near 16 to 22
while the lanes, windows and flow ran together and fell to 2.5 at the end; the flow started 19
minutes in, as the last bench of the configuration, and ran 22 minutes; the faults' reruns took the
last 15 minutes, the flow's the longest of them.
In it the window at fast took 2,421 CPU s and 1,587 s of wall time, the longest wall of any bench,
and the lane's transistor runs 3.92, 2.80 and 4.94 CPU s a bit at typical, slow and fast. The trim cell changed in fd2b42a (`doc/failures.rst`, "Trim steps
over mismatch"), so the figures of every bench that holds a sampler come from these runs or name
their own; "in CI" below means any of the three, whose figures agree. CPU and wall times differ
from run to run with the load: in the table they are those of the run on fd2b42a unless a row
names another.

| figure | typical | slow | fast | run | from |
|---|---|---|---|---|---|
| PRBS7 through two hops on the logic's codes, errors / bits compared at die 2 | 0 / 127 | 0 / 127 | 0 / 127 | `lane` in CI on 3290b80 | transistors |
| PRBS7 at 10 Gb/s through two hops (stretch row) | 0 / 127 on the logic's codes 31 / 17, tap 0 (34.9 ps); 889 CPU s. The strobe bench at 10 Gb/s missed 17 toggles over its 20 seeds (an earlier run, in doc/failures.rst) | | | `lane` in CI at rate_gbps=10 | transistors |
| delay codes die 1 / die 2, sampler trims, strobe trims, tau tap, from the logic's training | 14 / 15, trims 0/0 and 0/0, strobe 6 / 8, tap 2 (51.4 ps) | 28 / 52, trims 0/0 and 0/0, strobe 7 / 9, tap 0 (48.8 ps) | 13 / 19, trims 0/0 and 0/0, strobe 5 / 8, tap 3 (50.8 ps) | `lane` in CI on 3290b80 | logic on the model placed in the lane |
| placed model's passing codes at die 1 / die 2 | 30 to 45 / 16 to 31 | 16 to 28 / 33 to 45 | 26 to 39 / 12 to 25 | `lane` in CI on 77d56ed, the earlier strobe path (not rerun) | model |
| eye at die 1 / die 2 sampler inputs against their own instants; samplers from its centre | 0.280 / 0.288 UI; -6.5 / -2.0 ps | 0.264 / 0.304 UI; -4.0 / +2.5 ps | 0.232 / 0.224 UI; -9.5 / -5.0 ps | `lane` in CI on 3290b80 | transistors |
| energy per hop (die 1, strobe path over 8) | 0.438 pJ/bit: Tx 0.345, samplers and trims 0.019, delay line 0.026, strobe 0.047 | 0.322 pJ/bit: Tx 0.245, samplers and trims 0.015, delay line 0.024, strobe 0.038 | 0.540 pJ/bit: Tx 0.423, samplers and trims 0.026, delay line 0.032, strobe 0.060 | `lane` in CI on 3290b80 | transistors |
| lane bench CPU time; the two transistor runs; per bit compared; wall | 1,261 s; 662 s; 5.21 s; 26 min | 1,067 s; 527 s; 4.15 s; 21 min | 1,540 s; 820 s; 6.46 s; 32 min | `lane` in CI on 3290b80, the load near 13 to 26 | |
| second hop's window, delay code swept, 127 bits a code | 0.255 UI (codes 30 to 40) | 0.187 UI (codes 24 to 30) | 0.236 UI (codes 36 to 46) | `window` in CI on 3290b80 | transistors |
| codes run (errors) and inferred; aggressor phase | on fd2b42a, before the strobe trims: 13 (6), 14, 26, 27 (22); 15 to 25 inferred; phase 6 | on fd2b42a: 14 (102), 15 (14), 16, 17, 26, 27 (30); 18 to 25 inferred; phase 0 | on fd2b42a: 11 (5), 12, 13, 14, 23, 24, 25 (1), 26 (9); 15 to 22 inferred; phase 0 | `window` in CI on fd2b42a | transistors |
| placed model's window; against the transistors' | 0.255 UI (30 to 40); 0.0 % | 0.218 UI (24 to 31); 16.7 %, centre 0.016 UI | 10.0 % | `window` in CI on 3290b80 | model |
| window bench CPU; a simulated bit; wall; rounds | 1,976 s; 2.24 s; 25 min; one | 2,340 s; 1.91 s; 32 min; two | 3,288 s; 2.78 s; 41 min; two | `window` in CI on 3290b80, the load near 13 to 26 | |
| window at slow with the aggressor quiet / at the model's best phase (outside CI) | | 0.343 UI (codes 20 to 31; model 0.343 UI) / 0.280 UI (codes 21 to 30, phase 0; model 0.311 UI); 2,503 and 2,047 CPU s | | `make -j2 window-aggressor` on the sources of 3290b80 | transistors |
| window with every wire load doubled (stretch row) | | 0.280 UI against 0.25 (codes 52 to 61, the copy one codes-per-UI above the drawn run's); model 11.1 %; 2,384 CPU s | | `window` in CI on 3290b80 at wire_scale=2 | transistors |
| window, worst bit and phase | 0.305 UI | 0.310 UI | 0.258 UI | `model` in CI on 3290b80 | model |
| margin at 1e-12, worst of eight bits, dies and aggressor phases, every aggressor at its own trained code | 0.235 UI (die 6; dies 1 to 8 from 0.235 to 0.353) | 0.250 UI (die 2; dies 1 to 8 from 0.250 to 0.358) | 0.187 UI (die 2; dies 1 to 8 from 0.187 to 0.331) | `model` in CI on 3290b80 | model |
| strobe duty at die 8, every die trimmed from the bottom up; trim codes of dies 1 to 8 | 50.13 %; 7, then 8 | 50.12 %; 8, then 9 | 50.18 %; 6, then 7 | `model` in CI on 3290b80 | model |
| training from reset, all eight hops deskewed (writes, with the strobe trims and the fine pass) | 25.48 us | 25.48 us | 25.48 us | `model` in CI on 3290b80 (the logic in Icarus on the model) | model and logic |
| trained at 0 C, run at 95 C: write / read errors in 8,128 bits | 504 / 0 | 504 / 306 | 451 / 0 | `model` in CI on 3290b80 (the model's own training; the write errors are die 1's, whose launch the controller's clock does not follow) | model |
| logic bench: failures / cases | 0 / 14 (thirteen cocotb cases and the reset test) | | | `logic` in CI on 3290b80 (266 CPU s) | logic on the typical model |
| sampler offset after offset_cal's trim, worst of 50 seeds (15 mV threshold offset on every device) | 3.43 mV | 4.98 mV | 3.41 mV | `offset` in CI | transistors |
| offset at the trim's reset code: sigma; largest; samplers out of range / taken inverted | 22.8 mV; 43.4 mV; 0 / 0 | 23.1 mV; 43.9 mV; 0 / 0 | 22.9 mV; 43.2 mV; 0 / 0 | `offset` in CI (260, 227 and 389 CPU s) | transistors |
| Tx pulse width tau | 51.4 ps (tap 2) | 49.3 ps (tap 0) | 50.7 ps (tap 3) | `txcoil` in CI | transistors |
| Tx current left at the next bit, worst over PRBS7 | 4.06 % | 6.95 % | 4.44 % | `txcoil` in CI | transistors |
| lone first lobe; lobe spread over PRBS7 | 106.8 mV; 1.32 | 95.0 mV; 1.38 | 102.9 mV; 1.57 | `txcoil` in CI | transistors |
| damped nested Rx coil: swing during the lone pulse; largest from one UI after the drive starts | 540 mV; 150 mV | 512 mV; 82 mV | 488 mV; 179 mV | `txcoil` in CI | transistors |
| first-lobe peak, worst bit, worst of eight aggressor phases, neighbour lanes driven / quiet | 49.6 / 89.1 mV | 50.8 / 84.7 mV (phase 0, die 2) | 32.4 / 72.0 mV | `rxpeak` in CI at slow; `benches/rxpeak.py CORNER` at typical and fast on the sources of 1a5c983 | transistors |
| strobe over 20 seeds: extra / missing toggles | 0 / 0 | 0 / 0 | 0 / 0 | `strobe` in CI on 3290b80 | transistors |
| strobe re-arm margin | 110.1 mV | 104.6 mV | 60.4 mV | `strobe` in CI on 3290b80 | transistors |
| strobe duty gain, worst seed (mean over seeds); duty added a hop, worst seed (mean) | 1.241 (1.103); 7.30 ps (1.48 ps) | 0.755 (0.892); 10.91 ps (-0.25 ps) | 1.376 (1.169); 6.99 ps (2.09 ps) | `strobe` in CI on 3290b80 | transistors |
| strobe duty at die 1 / die 2 untrimmed; trimmed by line_cal's method (codes die 1 / die 2) | 51.87 / 51.91 %; 50.12 / 50.07 % (4 / 8) | 52.74 / 52.69 %; 50.18 / 50.38 % (3 / 8) | 51.27 / 51.33 %; 49.92 / 50.38 % (5 / 9) | `strobe` in CI on 3290b80 | transistors |
| strobe hop latency | 242.2 ps | 288.1 ps | 213.2 ps | `strobe` in CI on 3290b80 | transistors |
| comparator prime / let-go level; offset at 4 sigma over 20 seeds | 39.8 / 25.6 mV; 33.3 mV | 43.7 / 28.7 mV; 35.3 mV | 38.8 / 25.4 mV; 32.8 mV | `benches/hyst.py CORNER` on the present comparator | transistors |
| strobe comparator from the supply ramp through reset: pulses with no strobe pulse behind them | 0 | 0 | 0 | `startup` in CI on 3290b80 | transistors |
| delay line: largest step; range (code 63 less 0) | 3.30 ps; 198 ps | 3.93 ps; 242 ps | 3.51 ps; 185 ps | `delayline` in CI | transistors |
| delay line skew at code 63; duty error at 40 and 60 %; even-to-odd error | 0.77; 0.95; 1.12 ps | 0.40; 0.66; 0.56 ps | 0.81; 0.85; 1.35 ps | as above | transistors |
| sampler decision instant; decision time at 10 mV | 7.4; 24.8 ps | 9.9; 34.3 ps | 5.5; 19.2 ps | `benches/sampler.py CORNER` on the sources of fd2b42a | transistors |
| sampler under a reversing input: flip time of a second lobe 0.5 / 1 / 2 / 4 times the level, after the clk pin; cases where the model keeps the level and the sampler does not, of 12 (lobes at 10, 20 and 30 ps) | 5.2 / 7.2 / 9.3 / 11.5 ps; 1 (4x at 10 ps) | 7.1 / 9.7 / 12.3 / 14.9 ps; 2 (2x and 4x at 10 ps) | 3.8 / 5.5 / 7.2 / 9.0 ps; 0 | `benches/sampler.py CORNER --no-trim` on the sources of 3290b80 with the reversal case (the machine loaded by a CI run) | transistors |
| trim LSB and range (nominal devices) | 4.0 mV, +-127 mV | 4.6 mV, +-143 mV | 4.2 mV, +-132 mV | `benches/sampler.py CORNER` on the sources of fd2b42a | transistors |

The lane deck has 1,861 transistor instances and the second-hop deck 1,347, which the benches merge to 1,543 and 1,031 (parallel transistors on the same nets); the shared transmitter
of seven draws its supply current within 0.15 % (mean) and 0.46 % (rms) of seven separate ones
(`benches/sharedtx.py` at typical, on an earlier design). The logic synthesises (`make
logic-synth`, yosys generic cells, commit 0dd4f6e) to 18,377 cells with 3,080 flip-flops and no
latch for `relay_die` (the flow's own synthesis below gives more cells, as it maps to the kit's
cells). The channel's M/L_T at 110 um is 0.359, and crosstalk over signal is 0.368
for DQ at 220 um and 0.163 for the strobe at 330 um (`python -m sarcoilrelay.channel`, model).

Where a budget of the plan is missed, and why:

| budget of the plan | measured | why |
|---|---|---|
| crosstalk over signal 0.35 (DQ) and 0.15 (DQS) | 0.368 and 0.163 | the ratio is set by coil size at the 110 um hop; 0.9 times smaller coils give 0.340 and 0.144 in the field model but were not carried into the design |
| first-lobe peak 100 mV at slow, worst bit with the aggressor | 95 mV lone lobe, 50.8 mV worst bit | out of reach with three DQ sites at a 110 um hop: the received voltage is capped at M/L_T x VDD, and the aggressor two dies above takes a third of the lobe (`doc/attempts/`) |
| strobe duty gain 0.9 to 1.1, at most 1 ps added a hop (worst seed) | 1.241, 0.755 and 1.376; 7.30, 10.91 and 6.99 ps at typical, slow and fast (`strobe` in CI on 3290b80) | the falling crossing between the lobes, where the comparator fires, follows the incoming spacing change only in part, and a seed's static mismatch sets its added duty; no attempt at the comparator is recorded yet. The spacing trim on every die removes both from the stack's duty: 50.07 to 50.38 % at die 2 on the transistors |
| strobe duty at die 8, 50 +-3 % (model) | met: 50.13, 50.12 and 50.18 % (`model` in CI on 3290b80) | every die trims its own spacing from the bottom up |
| second hop's window 0.40 UI at slow | 0.187 UI (`window` in CI on 3290b80; 0.312 UI before the strobe trims, on fd2b42a) | not separated yet: the window deck runs its strobe trims at mid-code, and the strobe hop's 60 to 90 ps of added latency moves the deck's aggressor, which runs on the controller's clock, against die 2's sampling; with the aggressor quiet the deck's window is 0.343 UI and at the model's best phase 0.280 UI (`make window-aggressor` on the sources of 3290b80), so the aggressor takes 0.156 UI at its worst phase and the quiet eye also narrowed (0.405 UI before the trims); before, the aggressor two dies above took about 0.12 UI of the coil-side eye at every pulse width (`doc/failures.rst`) |
| one lane run at 8 CPU s a bit | 5.21 s at typical, 4.15 s at slow, 6.46 s at fast, the two transistor runs of `lane` in CI on 3290b80 (the load near 13 to 26) | met; the strobe path's trim cells and steering add about 17 % to a lane deck: a 30-bit lane deck at typical took 109 CPU s against 93 CPU s on the sources of ef21607, and 96 CPU s with the two trim cells cut to two inverters (scratch decks, the machine otherwise idle); an earlier run of the same design read 8.36, 6.66 and 10.71 s a bit beside a heavier load, so a CPU figure here moves with the load as much as with the deck |
| window deck at 4 CPU s a bit, a window in at most two rounds | 2.24, 1.91 and 2.78 s a simulated bit at typical, slow and fast, 1.78 s at slow with doubled loads; one round at typical, two at slow, fast and slow with doubled loads (`window` in CI on 3290b80) | met |
| CI within 60 minutes on 8 cores (aim 30), 200 CPU minutes in all | not met: 4,341 s (72 minutes) and 30,031 CPU s (501 CPU minutes) with the faults' reruns on 7cba459 (spec phase 2,875 s, faults 1,327 s, the flow 3,487 CPU s and its two faults' reruns 6,507 CPU s); 4,719 s (79 minutes) and 32,604 CPU s (543 CPU minutes) on 3290b80: the spec phase 3,227 s, the faults 1,368 s; the lanes 4,881 CPU s, the four windows 9,987 CPU s, the flow 3,940 CPU s and its two faults' reruns 7,454 CPU s | the flow and its two faults' reruns take 11,394 CPU s, and the faults' phase, which waits for the spec phase, is as long as one flow; the four windows take a third of the rest; the model's block benches run again in each lane, window and model run; on two cores CI would take over four hours, past the hard limit of 120 minutes |

Every locked row that is not met, and every part not built yet, stands in `signoff/pending` with its
reason.

## Logic through the OpenROAD flow

`benches/flow.py` (the `flow` bench, `make flow`) takes two designs from the same SystemVerilog as
the logic bench through the stock OpenROAD-flow-scripts flow on its ASAP7 platform: `relay_die`
(`flow/config.mk`) and one bit's `deserialiser` (`flow/deserialiser.mk`), the only logic on the
4 GHz clock. Each is synthesised with read_slang at the slow library, placed with one site of cell
padding at a placement density of 0.60, clock-tree synthesised and routed, with repair at the slow
and fast libraries and a hold margin of 10 ps. `relay_die` runs at 500 MHz (`flow/relay_die.sdc`:
20 ps setup and 5 ps hold uncertainty, 400 ps of input and output delay on every port but the
clock, rst_n included). The deserialiser (`flow/deserialiser.sdc`) has its bit clock at 250 ps and
the logic clock at 2,000 ps. Its odd input changes 170 ps after the rising edge (the odd SR latch at
slow) and its even input 45 ps after it, since the even sampler decides on the falling edge half a
period earlier. The crossing of the held words into the logic clock is bounded by a maximum delay
of two logic cycles and the Gray pointer's by one, and nothing is cut. `flow/timing.tcl` then times
each routed database with its SPEF in OpenSTA at each library corner alone, with the 5 % derate
(late 1.05, early 0.95). It counts slew and capacitance violators, unconstrained endpoints,
unclocked register pins and combinational loops, and the bench fails where that report is missing
or disagrees with `check_setup`'s own. The flow's metrics give the router's DRC count, the antenna
nets and the cell area. The kit's Liberty corners lie outside the specification's 0.665 to 0.735 V
on both sides (0.63 and 0.77 V), and its fast library is at 25 C, not at the specification's 0 C.

| figure | slow (SS library, 0.63 V, 100 C) | fast (FF library, 0.77 V, 25 C) | run |
|---|---|---|---|
| `relay_die` worst setup slack | +230.3 ps | +802.0 ps | `make flow` on the sources of 9cd8824 |
| `relay_die` worst hold slack | +30.4 ps | +13.1 ps | as above |
| `relay_die` violating endpoints, slew and capacitance violators, unconstrained endpoints, unclocked registers, loops | 0 | 0 | as above |
| `relay_die` routing DRC violations; antenna nets | 0; 0 | | as above |
| `relay_die` cells; standard-cell area; utilisation | 24,536; 3,132.7 um2; 42.4 % | | as above |
| deserialiser worst setup slack | +14.6 ps | +79.0 ps | as above |
| deserialiser worst hold slack | +17.5 ps | +15.2 ps | as above |
| deserialiser violations of every kind above | 0 | 0 | as above |
| deserialiser cells; standard-cell area; utilisation | 551; 79.1 um2; 44.7 % | | as above |

The bench's CPU time, alone with the machine otherwise idle: 3,477 s and 14.9 minutes for both
designs on 8 threads (`make flow` on the sources of 9cd8824), of which the deserialiser took about
190 CPU s and 2.5 minutes. Before the data path lost its reset, `relay_die` alone took 3,866 CPU s
and 13 minutes (`make flow` on e6a4be2, the machine otherwise idle), and 4,562 CPU s in CI on
11ff160 beside the other benches.

| `relay_die`, routed | reset on every register (e6a4be2) | control state only (9cd8824) |
|---|---|---|
| flip-flops with asynchronous reset (`DFFASRHQNx1`); without (`DFFHQx4`) | 3,068; 0 | 1,286; 1,803 |
| tie cells | 3,068 | 1,287 |
| hold buffers | 24 | 20 |
| router violations after its first pass; passes to none | 5,252; 7 | 5,069; 7 |
| standard-cell area | 3,265.6 um2 | 3,132.7 um2 |
| detailed router's CPU time | 3,124 s of 3,976 (a trial run beside a second flow) | 2,668 s of about 3,290 |

The router's violations after its passes on 9cd8824's sources are 5,069, 459, 195, 6, 1, 1 and 0.
Cell padding did not shorten the route, so the time saved comes from the reset and tie nets that
went. The registers left without reset (the gearbox's history and previous words, deskew's span
starts and lengths, the checkers' previous words and counts, offset_cal's reads, the sideband's
shift registers, and the deserialiser's shift register, held words and output word) are each
written before they are read after a start, or read only under a valid, and the Icarus reset test
still finds no unknown output (0 in 2,004 cycles, `make logic` on 9cd8824's RTL).
`doc/plots/routed_logic.png` is the flow's own image of the routed `relay_die`, cut down by
`python -m sarcoilrelay.flow` (the second step of `make flow` on the sources of 9cd8824).

## Planted faults

Each fault is a patch under `faults/` that `signoff run` applies to a copy of the project, rebuilds
with `make netlist` where it touches a cell, and reruns the row that must catch it at every corner
that row holds. In the clean-clone CI run on commit 3290b80 four of the six were caught: the one-corner flow
fault left a correct design, and the damping fault stopped the model bench instead of failing
`margin_slow`, which signoff does not count as caught; both are listed in `signoff/pending`. The same
damping patch is now also planted on the strobe's own row (`damping_decade_high_strobe`), caught in the
CI run on 7cba459, whose verdict was SIGNOFF OPEN with five of the seven caught.

| fault | must fail | figure under the fault | clean figure |
|---|---|---|---|
| the pulse-width delay of `tx_pulse` two stages short (`faults/tx_pulse_short.patch`) | `tx_tau` | no tap launches a pulse at any corner, so the width reads 0 ps | 51.4, 49.3 and 50.7 ps |
| the sign of `rx_trim` swapped (`faults/rx_trim_sign.patch`) | `offset_sense` | all 50 samplers taken inverted at every corner | none inverted |
| `rx_frontend`'s two damping resistors typed as 1.65 kohm, not 165 ohm (`faults/rx_damp_decade.patch`) | `margin_slow` (model) | **not caught**: the model bench at slow stops, no strobe run reaching die 2 on every pulse, so the row has no value (the fault's rerun in CI on 3290b80); 0.000 UI on 77d56ed, before the strobe trims | 0.250 UI |
| the same patch (`damping_decade_high_strobe`) | `strobe_missing` | 84, 84 and 49 untoggled pulses at typical, slow and fast (the fault's rerun in CI on 7cba459, 1,175 CPU s) | 0 |
| deskew keeps the first passing code of the widest span, not its centre (`faults/deskew_first_code.patch`) | `logic_bench` | 7 failures in 14 cases (the fault's rerun in CI on 3290b80, 413 CPU s) | 0 of 14 |
| the detailed router stopped after three passes (`faults/flow_router_cut.patch`) | `flow_violations` | 241 router DRC violations, so `violations = 241` (the fault's rerun in CI on 3290b80, 3,728 CPU s) | 0 |
| the flow synthesises and repairs at the slow library only (`faults/flow_one_corner.patch`) | `flow_hold_slack` | **not caught**: +3.1 ps of hold slack, no violation (the fault's rerun in CI on 3290b80, 3,726 CPU s; +7.9 ps at fast on 77d56ed) | +10.7 ps (CI on 3290b80) |

The damping fault is the circuit fault that moves a row of the model. With the damping a decade
high, the receiving coil rings and the pulse of the transmitter two dies above reaches the samplers
about five times larger in the model's block bench (160.5 mV against 32.4 mV at slow). The model's
margin at 1e-12 then falls to 0 UI at dies 1 to 6, its window to 0.031 UI and its eight-die chain
makes 11 errors, while training still ends at 17.5 us (`benches/model.py` at slow through `signoff
sim` on a copy of 11ff160 with the patch, 232 CPU s; the same patch file on a fresh copy gave the
same figures). The margin cannot fall further than to nothing, so no later margin work can hide
it, and the fault costs CI one model run at slow. We also ran the two older circuit faults through
the model bench at slow on copies of 11ff160. Neither moves a model figure, because each stops the
bench before it prints one: under the short pulse-width delay the first block bench launches no
pulse, and under the swapped trim sign the trim table reads a negative step. A sampler clock
driver of `clk_split` one size small (1 fin for 4) was tried as well and only moved the margin at
slow from 0.223 to 0.178 UI, so it was not kept.

The router fault rests on the clean route's own figures: its passes leave 5,069, 459, 195, 6, 1, 1
and 0 violations, and with the same inputs the router repeats them exactly. A trial that stopped
the router after four passes gave 6 violations and `violations = 6` on a copy of 9cd8824's sources
(3,486 CPU s, 14.8 minutes, the machine otherwise idle), the clean route's fourth-pass figure, so
the planted three passes leave the third-pass figure of 195. The output delay written as the
time the outputs are due (1,600 ps for 400) was the other candidate. It was not planted. Both
cost nearly a whole flow, and the router cut saves the route's last four passes (about 200 CPU s
of the clean route), while the output delay leaves every step to run and sets repair on the
outputs' paths, whose cost was not measured.

The one-corner flow fault leaves a correct design, so no check could catch it here. Without the
fast library the flow finds no hold violation at slow, even with its 10 ps margin, and inserts no
hold buffer for the fast corner, and the routed logic still holds positive hold slack there. The
fault stays planted and is listed in `signoff/pending` as not caught.

The trim-sign fault cannot fail `offset_trimmed`. offset_cal reads each sampler at both ends of
the trim range before it searches, and takes a sampler whose trim runs the other way as inverted,
so a swapped sign still trims every offset: 3.72, 4.08 and 3.41 mV at most at typical, slow and
fast with the fault planted (the fault's reruns in CI on fd2b42a). We kept that polarity
read. The project row `offset_sense` holds the count of inverted samplers at zero instead, because
the registers and the model read a larger signed code as a higher trip point.

## Release check

`signoff run signoff/relay.toml --release` on a clean clone of commit dc0d340 (2026-12-23, 8 cores,
empty HOME, after `make venv netlist`; about 59 minutes) ended **SIGNOFF FAIL**: spec 28 of 32 rows
passed and faults 3 of 4 caught. It lists the rows `window_slow` (0.312 UI against 0.35),
`rx_peak_slow` (50.8 mV against 100; it notes the row as unmet and recorded as out of reach in
`doc/attempts/rx_peak_slow_1` to `_3`), `strobe_duty_gain` (1.195 at fast against 0.9 to 1.1) and
`strobe_duty_added` (1.81 ps at fast against 1 ps), and the fault `flow_one_corner` (not caught).
Only `rx_peak_slow` carries three recorded attempts: `window_slow` has two (`doc/failures.rst`),
the two strobe rows waited for the spacing trim (built since, on 3290b80, which leaves them unmet on the worst seed), and the flow fault leaves a correct design. Every
figure that run printed, CPU and wall times aside, equals the CI run's on the same commit. The
project's own pending rows without a colon are not judged at a release and stand in
`signoff/pending`.

## Wire loads doubled

On ASAP7 no analog block is drawn, so the layout step is a study of every sampling margin at slow
with each estimated wire load doubled, beside the same margin as drawn (`make wires`,
`doc/wire_load.rst` with its generated table `doc/wire_load_table.rst` and
`doc/plots/wire_margins.png`). On commit da477ce (1,551 s, 4,950 CPU s, the machine otherwise
idle) every row met as drawn stayed met. The strobe's duty added at the first hop moved most
against its limit, 1.15 to 2.60 ps, because the pulse former in the controller's strobe
transmitter gives rising- and falling-edge pulses 2.6 ps apart with doubled loads (0.3 ps as
drawn). The second hop's window lost two codes, 0.312 to 0.249 UI. The offset after trim stayed at
4.98 mV and the sampler's decision time at 10 mV rose from 34.3 to 41.3 ps (transistors).

## Crossed corners

Each block's shortest bench ran once at the crossings of the specification's ranges (`make
crossed`, logs in `build/crossed/`, not kept): slow and cold (ss, 0.665 V, 0 C, R and C +20 %), fast
and hot at low supply (ff, 0.665 V, 95 C, -20 %), and the passives against the transistors (ss at 95
C with R and C -20 %, ff at 0 C with +20 %). These corners are not in the lock; the locked corners
stay as they are. The runs were made on the design with the idle coils cut (commit 3bff9f9) and were
not repeated on the damped design, so the `txcoil` line is of the older design, and the `sampler`
line is of the mirror trim that the resistor trim replaced (commit fd2b42a).

| bench | ss, 0 C | ff, 0.665 V, 95 C | ss, RC -20 % | ff, RC +20 % |
|---|---|---|---|---|
| `txcoil`: tau; current at the next bit | 44.8 ps; 10.6 % (both missed) | 50.3 ps; 6.6 % | 49.3 ps; 6.4 % | 50.7 ps; 10.6 % (missed) |
| `sampler`: trim LSB and range; front-end Q | 2.9 mV, 90 mV; 0.71 | 5.1 mV, 159 mV; 0.40 | 5.8 mV, 184 mV; 0.44 | 2.9 mV, 90 mV; 0.67 |
| `delayline`: largest step; range; even-to-odd error | 3.41 ps; 205 ps; 0.95 ps | 3.82 ps; 222 ps; 1.13 ps | 3.93 ps; 242 ps; 0.57 ps | 3.52 ps; 185 ps; 1.31 ps |
| `hyst`: prime level; offset at 4 sigma | 37.0 mV; 33.2 mV | 41.5 mV; 35.5 mV | 40.2 mV; stopped (only 12 of 31 edges answered within 65 ps) | 43.0 mV; 36.3 mV |

Before the Rx coils were cut, the sampler bench's front-end decks found no operating point at slow
and cold and at slow with RC -20 % (the idle NMOS damping switch left the coil ends floating); with
the present front end both run. At slow and cold no tap gives a pulse inside 45 to 55 ps (the
bench's nearest is 44.8 ps), and the current left at the next bit is 10.6 % there and at fast with
RC +20 %. At slow with RC -20 % the comparator bench stopped because the comparator answered only
12 of 31 test edges within its 65 ps window (at slow and cold it took 63.4 ps); whether the
comparator or the bench's window is at fault was not found.

## Blocks

| block | kind | ports | file |
|---|---|---|---|
| `tx_pulse` | 2:1 serialiser and pulse timing: one inverter chain with four taps, a mirrored XNOR bounds each pulse | `d_even d_odd clk txen tau[1] tau[0] up dn vdd vss` | `cells/tx_pulse.sch` |
| `tx_hbridge` | H-bridge coil driver with predrive, no return diagonal; idle through about 70 ohm a side | `up dn txen coil_p coil_n vdd vss` | `cells/tx_hbridge.sch` |
| `rx_frontend` | Rx coil bias at 0.79 vdd and resistor damping, switched by Rxen; Rxen is high on a site that receives or transmits (a transmitting site's samplers stay unclocked), and low on a site that does neither, where a 384-fin PMOS opens the coil at its middle turn, with 1 kohm across the cut | `coil_p coil_n mid_p mid_n rxen inp inn vdd vss` | `cells/rx_frontend.sch` |
| `rx_sampler` | StrongARM latch; trim_p and trim_n are its integrating nodes | `inp inn clk trim_p trim_n q qb vdd vss` | `cells/rx_sampler.sch` |
| `rx_trim` | offset trim: each integrating node has binary legs of ideal resistors (500 kohm for the LSB, a 1 Mohm half leg) to a foot switched to ground by the sign bit; sign and five magnitude bits | `trim[5:0] trim_p trim_n vdd vss` | `cells/rx_trim.sch` |
| `rx_srlatch` | NAND SR latch, RZ to NRZ | `q qb d db vdd vss` | `cells/rx_srlatch.sch` |
| `dly_stage` | two inverters, PMOS-gate loads of 2^k fins for code bit k on both nodes | `in out en[5:0] vdd vss` | `cells/dly_stage.sch` |
| `clk_split` | even and odd sampler clocks with matched delays | `in clk_e clk_o vdd vss` | `cells/clk_split.sch` |
| `dly_line` | sixteen stages and an inverter halfway, code bits drive the loads directly (no decode) | `in out code[5:0] vdd vss` | `spice/dly_line.sp` |
| `dqs_hyst` | strobe comparator priming on the first lobe and firing on the falling crossing between the lobes; a one-shot on the tx_pulse taps, steered by a toggle of its own into `fire_hi` (the pulse that ends the high phase) or `fire_lo`; the two trimmed pulses merged into the relay pulse and the master-slave toggle rebuilding the clock; reset holds the fire gate and both latches, so no pulse leaves during reset or the supply ramp | `inp inn rst tau[1] tau[0] trimmed_hi trimmed_lo fire_hi fire_lo pulse clk clkb vdd vss` | `cells/dqs_hyst.sch` |
| `dqs_trim` | strobe spacing trim: six inverters, NMOS and PMOS gate-pair loads on four nodes switched by the code, about 1.1 ps a step; the pulse keeps its width within 0.6 ps over the codes | `in trim[3:0] out vdd vss` | `cells/dqs_trim.sch` |
| `dqs_path` | `dqs_hyst` with its two `dqs_trim` cells, `fire_hi` at the die's code and `fire_lo` at mid-code | `inp inn rst tau[1] tau[0] pulse clk clkb vdd vss`, code as a parameter | `spice/dqs_path.sp` |
| `flop_pins` | the kit flip-flop's clock and D pin gates, standing in for the lane's flip-flops | `clk d vdd vss` | `spice/flop_pins.sp` |
| `lane_ch` | coils, pads and couplings of the two-hop lane (generated), each Rx coil as two halves | coil ends `_p _n`, the Rx coils' middle-turn ends `_mp _mn`, `sub0` to `sub5` | `spice/channel/lane_ch.sp` |
| `die_receive` | a receiving die's DQ3 and strobe receive sites, samplers with trims and SR latches, line and sampler clocks; shared by the lane's repeater dies and the second-hop deck's die 2 | see the file | `spice/die_receive.sp` |
| `die_launch` | the second-hop deck's die 1: strobe relay and clock rebuild, line, and SR latches driven through a source resistance launching PRBS7 | see the file | `spice/die_launch.sp` |
| `die_ctrl`, `die_relay`, `die_lanes`, `die_aggressor` | controller die, repeater die (`die_receive` and the relay transmitters), the other seven transmitters of a die as one of seven times the size, a transmitting die above the lane with its nested Rx coil damped or cut by its `rxen` | see each file | `spice/` |

Ports that differ from the plan, and why: `tx_pulse` has `tau[1:0]`, the pulse-width tap; `dly_stage`
takes the code bits `en[5:0]` directly, since the line has binary-weighted loads instead of a
thermometer decode (the decode alone took more than 250 devices); `dqs_hyst` has `pulse`, its firing
pulse, which drives the strobe relay's bridge pulse by pulse, and `rst`, which sets the toggle's
state; `clk_split` is a cell of its own; `rx_frontend` has `mid_p` and `mid_n`, the ends of the coil's cut,
because its split switch sits inside the coil; `dqs_hyst` has `tau[1:0]`, so that the tap the logic
sets for the die's transmitters also sets the relayed strobe pulse; `dqs_hyst` sends its steered
pulses out on `fire_hi` and `fire_lo` and takes them back trimmed on `trimmed_hi` and `trimmed_lo`,
because the trims are leaf cells of their own. R and C are ideal, scaled by `res_scale` and `cap_scale`,
since the kit has no such devices.

## Channel

`python -m sarcoilrelay.channel` computes the coils with Neumann's formula over filament segments
of the turns (2 um copper top metal at 10 mohm/sq, with skin effect), builds each coil pair's
network from 0.1 to 40 GHz as a scikit-rf `Network`, fits a lumped L, R (split either side of L), C
and k to it, and writes `spice/channel/lane_ch.sp` and `doc/plots/channel_loss.png`. It prints the
coupling table; the figures below are from that run (model, not transistors).

| Tx below to Rx above, same site | k | M/L_T |
|---|---|---|
| 110 um (signal) | 0.163 | 0.359 |
| 220 um (DQ aggressor) | 0.060 | 0.132 |
| 330 um (DQS aggressor) | 0.027 | 0.059 |
| 440 um | 0.014 | 0.030 |

Neighbour terms at the 660 um site pitch are at most 0.0068 of M/L_T into either receiver. The fitted
pair is Tx 2.20 nH, 2.26 ohm, 21 fF and Rx 10.65 nH, 8.13 ohm, 18 fF; nested Tx and Rx on one die
couple with k = 0.52.

## Benches

| bench | what it runs | run by |
|---|---|---|
| `benches/lane.py` | the two-hop lane: controller die, repeater dies 1 and 2, the transmitters two and three dies up, the other seven transmitters of each lane die switching as one of seven times the size, seven delay-line loads on each strobe, package and decoupling. The model's block benches and a quiet probe run of the lane come first, in the same command; the logic trains on the model placed against the probe, and its codes, trims and tau tap go into two lane runs that compare 127 bits at die 2's SR latches; the deck's sources set no breakpoints and its step is at most 3.5 ps | `signoff` (`lane`), `make lane` |
| `benches/model.py` | the model's block benches at the corner (driver taps, the received pulse and the aggressor's fitted from PRBS7 runs of 64 bits, sampler with `.noise`, line table, two strobe runs), the eight-die model at eight aggressor phases, and the logic's training on it | `signoff` (`model`) |
| `benches/logic.py` | the logic's thirteen cocotb cases in Icarus on the typical model, and the reset test | `signoff` (`logic`), `make logic` |
| `benches/window.py` | the model's block benches and a probe run of the second-hop deck, the bit-by-bit model placed on the probe, then die 2's code swept: at each edge of the model's window its last passing and first failing codes run in parallel, and an edge not yet bracketed by a passing and a failing run gets two more codes, in at most two rounds, the aggressor at the model's worst phase (`--aggressor best` or `quiet` outside signoff); the deck's sources set no breakpoints and its step is at most 3 ps | `signoff` (`window`, at every corner and at slow with doubled wire loads), `make window`, `make window-aggressor` |
| `benches/txcoil.py` | driver and coil: every tau tap and its missing pulses, current left at each bit start, lobe spread, energy, the swing of the damped nested Rx coil | `signoff` (`txcoil`), `make txcoil` |
| `benches/rxpeak.py` | first-lobe peak at both Rx coils over PRBS7, read at the lobe's own instant, aggressor at eight phases and quiet, the neighbour lanes' transmitters driven | `signoff` (`rxpeak`) |
| `benches/strobe.py` | strobe transmitter, channel and comparator over one and two hops with their loads, 20 mismatch seeds (15 mV per device), incoming duty 45, 50 and 55 %, the aggressor's clock 1/64 off frequency | `signoff` (`strobe`) |
| `benches/delayline.py` | all 64 codes, rising and falling edges; a 4 GHz clock at 40 and 60 % duty through codes 0, 16, 48, 63 and `clk_split` | `signoff` (`delayline`), `make delayline` |
| `benches/offset.py` | front end, sampler, trim, SR latch and clock buffer over 50 mismatch seeds (15 mV per device, on every device): offset_cal's search step by step with the front end muted, then the trip point at the trim's reset code (raw) and at the code found (trimmed), by bisection of the source level, read at the sampler's pins; one probe a run, four workers | `signoff` (`offset`), `make offset` |
| `benches/flow.py` | `relay_die` through the stock OpenROAD flow on ASAP7 (`flow/config.mk`, `flow/relay_die.sdc`), then `flow/timing.tcl` on the routed database at the slow and fast library corners, one at a time: worst setup and hold slack with the 5 % derate, violating endpoints, slew and capacitance violators, routing DRC and antenna counts, cell area | `signoff` (`flow`, no corners), `make flow` |
| `benches/sampler.py` | decision instant and aperture, sensitivity, decision time, trim table, front-end Q, and the input reversing inside the decision: the flip time of a second lobe 0.5 to 4 times the level at the clock, against the model's decision at the aperture centre | `make sampler` |
| `benches/hyst.py` | comparator firing level, offset over 20 seeds, delay | `make hyst` |
| `benches/sharedtx.py` | die supply current of seven separate transmitters against the shared one of seven times the size | `make sharedtx` |

Each bench prints `name = value` lines, its CPU time among them (`cpu_s`). `CORNER=ss_0p665v_95c make
txcoil` picks the corner of a block bench.

## Commands

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (and KLayout, which that
flow calls) and Python 3.11, and the ASAP7 kit under `$PDK_ROOT` (`$PDK_ROOT/asap7`). Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending
list.

    make venv            # the Python venv with the pinned packages of requirements.txt, about 1 minute
    make test            # netlists and every pytest test, about 3 minutes once the venv exists
    make channel-check   # regenerates the channel and compares it with the committed one, about 20 s
    make lane            # the two-hop lane at 8 Gb/s through signoff, about 40 minutes
    make logic           # the logic's cocotb cases and reset test on the typical model, about 9 minutes
    make logic-synth     # generic yosys synthesis of the RTL, under a minute
    make flow            # relay_die through the OpenROAD flow, timed at slow and fast, and its picture, about 15 minutes on 8 cores
    make plots           # the datasheet's eyes (lane through signoff), margin scan and training trace at typical, about 10 minutes
    make window          # the second hop's window at one corner through signoff, 5 to 10 minutes alone
    make -j2 window-aggressor  # the window at slow with the aggressor quiet and at its best phase, outside signoff
    make crossed         # each block's shortest bench at the four crossed corners, about 40 minutes
    make wires           # every sampling margin at slow with the wire loads doubled, about 30 minutes
    make offset          # the offset bench at one corner outside signoff, 4 to 7 minutes of CPU
    make check           # channel-check, test, then signoff run on each configuration in signoff/

`make check` runs every bench at every corner, eight at a time; `.ci/run` installs what is missing,
runs it, prints `signoff/pending`, each bench's CPU time, their total with the load average, and
its own wall time (aimed at 60 minutes on 8 cores). `CORNER=ss_0p665v_95c make lane` picks another corner.

## Files

| path | contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols |
| `xschem/` | device symbols for the kit's LVT FinFETs (with junction areas from nfin) and the xschemrc |
| `spice/` | hand-written levels above the cells, and the generated channel |
| `rtl/` | the relay logic, SystemVerilog, one module a file (`doc/logic.rst`) |
| `sim/` | the logic's bench top and its Icarus tests |
| `sarcoilrelay/` | channel model and fit, PRBS7, the window and peak extractors, deck helpers, the bit-by-bit relay model and its block benches, its placement on a probe run, the logic's cocotb bench and plant, the flow's runner and the datasheet's plots |
| `benches/` | the benches above |
| `tests/` | pytest: extractors, PRBS7, channel fit against known RLC and against an FFT of S21, the model's equations, the logic's tests; `tests/cases/relay_typical.json` holds the model's parameters at typical, written by `benches/model.py tt_0p70v_25c --save`, and `tests/cases/relay_fast.json` those at fast, written by `benches/model.py ff_0p735v_0c` in CI |
| `signoff/` | the locked limits (a copy), the configuration and the pending list |
| `flow/` | the flow's configuration for `relay_die`, its SDC and the timing script at each library corner |
| `faults/` | planted faults, each a patch that `signoff run` applies to a copy of the project |
| `doc/` | the datasheet (`doc/datasheet.rst`), design review table, design failures, the logic, the wire-load study, plots (channel loss from `sarcoilrelay/channel.py`, wire margins from `make wires`, eyes, margin scan and training trace from `sarcoilrelay/plots.py`, the routed logic from `sarcoilrelay/flow.py`) |
