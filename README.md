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
comparator fires on the first lobe and its firing pulse drives that die's strobe transmitter
directly, while a toggle on the same die rebuilds the 4 GHz clock from the pulses. The clock is
rebuilt on every die, so a comparator's rise and fall delays never shape the duty cycle that the
next die receives.

## Block diagram

```
 die n-1, site s                 die n                                          die n+1
 tx_pulse - tx_hbridge ))((  rx_frontend - rx_sampler x2 - rx_srlatch x2 - tx_pulse - tx_hbridge ))((
                                            even/odd, rx_trim              clock from dly_line
 DQS: tx_pulse - tx_hbridge ))((  rx_frontend - dqs_hyst -+- pulse: tx_hbridge ))((  (relayed pulse by pulse)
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

## Results

"Transistors" means the xschem cells and the hand-written SPICE above them, simulated in ngspice on
the kit's BSIM-CMG models with junction areas and 0.15 fF on every local net; nothing here is
extracted from a layout. "Model" is the project's own Python: the coil field model, or the lane's
timing model (`sarcoilrelay/model.py`), which places the delay codes from block benches run in the
same command. The bit-by-bit relay model of the specification is not built yet. "In CI" is
`.ci/run` on a clean clone of this tree on 2026-12-21 (8 cores), which ran every bench at every
corner. Runs named `lane_CORNER_N` are `benches/lane.py` at that corner on this machine, outside CI;
`lane_tt_4` ran before the bond wires carried their own 50 fF (`doc/failures.rst`).

| figure | value | run | from |
|---|---|---|---|
| PRBS7 through two hops at typical, errors / bits compared at die 2 | 0 / 127 (halves of 64 and 63 bits from PRBS7 index 0 and 64, each after 5 ns of data) | `lane` in CI, and `lane_tt_4` | transistors |
| energy per hop at typical: all of die 1's supplies, strobe path over 8 | 0.429 pJ/bit: Tx 0.340, samplers and trims 0.010, delay line and clocks 0.035, strobe 0.043 | `lane` in CI | transistors |
| eye at die 1 / die 2 sampler inputs against their own decision instants, and where the samplers sit from its centre (+ late) | 0.304 UI, +5.0 ps / 0.344 UI, -2.5 ps | `lane` in CI | transistors |
| delay codes die 1 / die 2, tau tap | 59 / 27, tap 2 (51.4 ps) | `lane` in CI, placed by the timing model | model on transistor block benches |
| CPU time of one lane bench at typical, of which the timing model's benches; per bit | 1,855 s, 567 s; 14.6 s a bit (1,347 s wall, beside the other benches); `lane_tt_4`, before the bond wires' 50 fF: 2,659 s, 20.9 s a bit | `lane` in CI; `lane_tt_4` | |
| PRBS7 through two hops at slow, errors / bits; eyes at die 1 / die 2, samplers from their centre | 0 / 127; 0.016 UI, +20.5 ps / 0.224 UI, -4.0 ps (codes 41 / 46, tap 0, 48.8 ps) | `lane` in CI, and `lane_ss_2` | transistors |
| CPU time of the lane bench at slow; per bit | 1,473 s; 11.6 s a bit (1,087 s wall) | `lane` in CI | |
| PRBS7 through two hops at fast | stopped: die 2's rebuilt strobe misses toggles, 47 of 64 decisions in the first half (see `signoff/pending`) | `lane` in CI, and `lane_ff_1` | transistors |
| PRBS7 at 10 Gb/s, typical (stretch row) | stopped: no rising strobe edge in the probe run (the strobe at 5 GHz) | `lane` in CI at rate_gbps=10 | transistors |
| lane transistors (instances; a shared transmitter of seven counts once, with m=7) | 1,771 | the lane deck's subcircuits expanded and their N and M lines counted | |
| shared transmitter against seven: die supply current, mean / rms | 0.15 % / 0.46 % | `benches/sharedtx.py` at tt_0p70v_25c | transistors |
| Tx pulse width tau at the tap chosen, typical / slow / fast | 51.4 / 49.3 / 50.7 ps (taps 2, 0, 3) | `txcoil` in CI | transistors |
| Tx current left at the next bit, worst over PRBS7, typical / slow / fast | 13.2 / 17.0 / 9.7 % | `txcoil` in CI | transistors |
| lone first lobe and lobe spread over PRBS7 (largest over smallest), typical / slow / fast | 134 / 114 / 132 mV; 1.24 / 2.44 / 1.24 | `benches/txcoil.py` at each corner | transistors |
| Tx energy a bit at typical: into the coil / switches and predrive | 0.146 / 0.202 pJ | `benches/txcoil.py` at tt_0p70v_25c | transistors |
| first-lobe peak at slow, worst bit of PRBS7, worst of eight aggressor phases / quiet | 31.4 / 66.9 mV | `rxpeak` in CI, and `benches/rxpeak.py` at ss_0p665v_95c | transistors |
| sampler decision instant after its clock edge, typical / slow / fast | 6.9 / 9.7 / 5.1 ps | `benches/sampler.py` at each corner | transistors |
| sampler decision time at 10 mV, typical / slow / fast | 22.6 / 31.1 / 17.3 ps | `benches/sampler.py` | transistors |
| trim LSB and range, typical / slow / fast | 4.0 / 4.5 / 4.2 mV; +-126 / +-141 / +-133 mV | `benches/sampler.py` | transistors |
| Rx front-end Q active, typical / slow / fast | 0.57 / 0.77 / 0.41 | `benches/sampler.py` | transistors |
| delay line: reversals, largest step, range (code 63 less code 0), slow / typical / fast | 0; 3.93 / 3.30 / 3.51 ps; 242 / 198 / 185 ps | `delayline` in CI | transistors |
| delay line rise-fall skew at code 63; duty error at 40 and 60 %; even-to-odd error, slow / typical / fast | 0.40 / 0.77 / 0.81 ps; 0.66 / 0.95 / 0.85 ps; 0.56 / 1.12 / 1.35 ps | `delayline` in CI | transistors |
| strobe comparator firing level, typical / slow / fast | 80 / 85 / 79 mV | `benches/hyst.py` at each corner, run while the divider that loads the comparator's clock was still the kit flip-flop (now its pin gates) | transistors |
| strobe over 20 mismatch seeds, aggressor slipping 1/64: extra / missing toggles, typical / slow / fast | 0 / 20, 0 / 14, 0 / 64 | `strobe` in CI (`signoff run`) | transistors |
| strobe re-arm margin, typical / slow / fast | 71.8 / 85.2 / 29.2 mV (31.1 mV at fast in a standalone run of `benches/strobe.py`, whose deck includes the cells in another order) | as above | transistors |
| strobe duty gain over the second hop / duty added a hop at 50 %, typical / slow / fast | 0.67 / 0.13 / 0.67; 1.62 / 1.25 / 0.65 ps | as above | transistors |
| M/L_T at 110 um; crosstalk over signal, DQ at 220 um / DQS at 330 um | 0.359; 0.368 / 0.163 | `python -m sarcoilrelay.channel` | model (field and fit) |
| CI wall time; CPU time of the bench runs that printed it (the lanes at fast and at 10 Gb/s stopped first) | 1,677 s; 6,110 s | `.ci/run` on a clean clone, 8 cores | |

The lane's slow and fast corners, the 10 Gb/s stretch row and every bench's rows at every corner
are run by CI (`signoff run signoff/relay.toml`), which prints the figures of record and the
pending list.

Where a budget of the plan is missed, and why:

| budget of the plan | measured | why |
|---|---|---|
| crosstalk over signal 0.35 (DQ) and 0.15 (DQS) | 0.368 and 0.163 | the ratio is set by coil size at the 110 um hop; 0.9 times smaller coils give 0.340 and 0.144 in the field model but were not carried into the design |
| Rx coil about 9.5 nH | 10.7 nH | four turns of 6 um at 330 um; 9.5 nH needs the inner turn over the Tx coil |
| first-lobe peak 165 mV quiet, 107 mV with the aggressor, at slow | 66.9 and 31.4 mV (worst bit) | the idle nested Rx coil rings and spreads the lobes 2.44 times over PRBS7; its split is not built yet |
| Tx current left at the next bit at most 10 % | 13.2 % typical, 17.0 % slow | the same ring of the idle nested Rx coil |
| Tx switches and predrive 0.13 pJ per bit | 0.202 pJ at typical | gate and switch-node charge of the 600-fin switches |
| strobe peak 250 mV | 139 to 145 mV at die 1 (typical, probe run of `lane_tt_4`) | the same coils and drive as DQ; the comparator fires at about 80 mV to suit |
| one lane run in 3 CPU minutes (8 CPU s a bit) | 14.6 s a bit at typical, 11.6 at slow (CI) | 1,771 BSIM-CMG devices through OSDI at about 50 time points a UI; see `doc/failures.rst` |

Every locked row that is not met, and every part not built yet, stands in `signoff/pending` with its
reason.

## Blocks

| block | kind | ports | file |
|---|---|---|---|
| `tx_pulse` | 2:1 serialiser and pulse timing: one inverter chain with four taps, a mirrored XNOR bounds each pulse | `d_even d_odd clk txen tau[1] tau[0] up dn vdd vss` | `cells/tx_pulse.sch` |
| `tx_hbridge` | H-bridge coil driver with predrive, no return diagonal; idle through about 70 ohm a side | `up dn txen coil_p coil_n vdd vss` | `cells/tx_hbridge.sch` |
| `rx_frontend` | Rx coil bias at 0.79 vdd and resistor damping, switched by Rxen; light damping while idle | `coil_p coil_n rxen inp inn vdd vss` | `cells/rx_frontend.sch` |
| `rx_sampler` | StrongARM latch; trim_p and trim_n are its integrating nodes | `inp inn clk trim_p trim_n q qb vdd vss` | `cells/rx_sampler.sch` |
| `rx_trim` | offset trim by current injection, sign and five magnitude bits | `trim[5:0] trim_p trim_n vdd vss` | `cells/rx_trim.sch` |
| `rx_srlatch` | NAND SR latch, RZ to NRZ | `q qb d db vdd vss` | `cells/rx_srlatch.sch` |
| `dly_stage` | two inverters, PMOS-gate loads of 2^k fins for code bit k on both nodes | `in out en[5:0] vdd vss` | `cells/dly_stage.sch` |
| `clk_split` | even and odd sampler clocks with matched delays | `in clk_e clk_o vdd vss` | `cells/clk_split.sch` |
| `dly_line` | sixteen stages and an inverter halfway, code bits drive the loads directly (no decode) | `in out code[5:0] vdd vss` | `spice/dly_line.sp` |
| `dqs_hyst` | strobe comparator firing on the first lobe, timed re-arm, master-slave toggle rebuilding the clock | `inp inn rst pulse clk clkb vdd vss` | `cells/dqs_hyst.sch` |
| `flop_pins` | the kit flip-flop's clock and D pin gates, standing in for the lane's flip-flops | `clk d vdd vss` | `spice/flop_pins.sp` |
| `lane_ch` | coils, pads and couplings of the two-hop lane (generated) | coil terminals, `sub0` to `sub5` | `spice/channel/lane_ch.sp` |
| `die_ctrl`, `die_relay`, `die_lanes`, `die_aggressor` | controller die, repeater die, the other seven transmitters of a die as one of seven times the size, a transmitting die above the lane | see each file | `spice/` |

Ports that differ from the plan, and why: `tx_pulse` has `tau[1:0]`, the pulse-width tap; `dly_stage`
takes the code bits `en[5:0]` directly, since the line has binary-weighted loads instead of a
thermometer decode (the decode alone took more than 250 devices); `dqs_hyst` has `pulse`, its firing
pulse, which drives the strobe relay's bridge pulse by pulse, and `rst`, which sets the toggle's
state; `clk_split` is a cell of its own. R and C are ideal, scaled by `res_scale` and `cap_scale`,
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
| `benches/lane.py` | the two-hop lane: controller die, repeater dies 1 and 2, the transmitters two and three dies up, the other seven transmitters of each lane die switching as one of seven times the size, seven delay-line loads on each strobe, package and decoupling. The timing model places the tau tap and the delay codes from short block benches and a quiet probe run in the same command; then 127 bits are compared at die 2's SR latches | `signoff` (`lane`), `make lane` |
| `benches/txcoil.py` | driver and coil: every tau tap, current left at each bit start, lobe spread, energy | `signoff` (`txcoil`), `make txcoil` |
| `benches/rxpeak.py` | first-lobe peak at both Rx coils over PRBS7, aggressor at eight phases and quiet | `signoff` (`rxpeak`) |
| `benches/strobe.py` | strobe transmitter, channel and comparator over one and two hops with their loads, 20 mismatch seeds (15 mV per device), incoming duty 45, 50 and 55 %, the aggressor's clock 1/64 off frequency | `signoff` (`strobe`) |
| `benches/delayline.py` | all 64 codes, rising and falling edges; a 4 GHz clock at 40 and 60 % duty through codes 0, 16, 48, 63 and `clk_split` | `signoff` (`delayline`), `make delayline` |
| `benches/sampler.py` | decision instant and aperture, sensitivity, decision time, trim table, front-end Q | `make sampler` |
| `benches/hyst.py` | comparator firing level, offset over 20 seeds, delay | `make hyst` |
| `benches/sharedtx.py` | die supply current of seven separate transmitters against the shared one of seven times the size | `make sharedtx` |

Each bench prints `name = value` lines, its CPU time among them (`cpu_s`). `CORNER=ss_0p665v_95c make
txcoil` picks the corner of a block bench.

## Commands

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem
and Python 3.11, and the ASAP7 kit under `$PDK_ROOT` (`$PDK_ROOT/asap7`). Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending
list.

    make venv            # the Python venv with the pinned packages of requirements.txt, about 1 minute
    make test            # netlists and every pytest test, about 20 seconds once the venv exists
    make channel-check   # regenerates the channel and compares it with the committed one, about 20 s
    make lane            # the two-hop lane at the typical corner through signoff, about 40 minutes
    make check           # channel-check, test, then signoff run on each configuration in signoff/

`make check` runs every bench at every corner, eight at a time; `.ci/run` installs what is missing,
runs it, prints `signoff/pending` and each bench's CPU time and its own wall time (aimed at 60
minutes on 8 cores). `CORNER=ss_0p665v_95c make lane` picks another corner.

## Files

| path | contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols |
| `xschem/` | device symbols for the kit's LVT FinFETs (with junction areas from nfin) and the xschemrc |
| `spice/` | hand-written levels above the cells, and the generated channel |
| `sarcoilrelay/` | channel model and fit, PRBS7, the window and peak extractors, deck helpers, the lane's timing model and its block benches |
| `benches/` | the benches above |
| `tests/` | pytest: extractors, PRBS7, channel fit against known RLC and against an FFT of S21 |
| `signoff/` | the locked limits (a copy), the configuration and the pending list |
| `doc/` | design review table, design failures, plots |
