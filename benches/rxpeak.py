"""Received first-lobe peak at both Rx coils of the lane, PRBS7, aggressor at eight phases.

The signal transmitters, with the neighbour lanes of their dies, and the aggressors are simulated
in two runs, each with the other side's bridges idling, and the aggressor's waveform at each Rx
coil is added at eight shifts of UI/8. The channel and the idle terminations are linear, so this
is the aggressor run eight times over at a quarter of the cost; --direct PHASE simulates one
phase whole as a check.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sarcoilrelay import deck, lane, measure, prbs
from sarcoilrelay.spice import ROOT, SimulationError, bench_main, cpu_seconds, require_end
from sarcoilrelay.spice import run_stalled_again as run

sys.path.insert(0, str(Path(__file__).resolve().parent))
import txcoil  # noqa: E402  the tap is measured as the driver-and-coil bench does

PHASES = 8
SETTLE_BITS = 8
LEVELS = ["spice/die_lanes.sp", "spice/channel/lane_ch.sp"]
# transmitter, its die; receiver coil, its die; aggressor coil, its die
HOPS = [("dq0at", 0, "dq1ar", 1, "dq3at", 3), ("dq1bt", 1, "dq2br", 2, "dq4bt", 4)]
# Tx coils nested inside the receivers, disabled
IDLE_TX = [("dq1at", 1), ("dq2bt", 2)]
# die 2 relays on site c, which this deck does not drive
RELAY_SITES = [("dq2ct", 2)]
LANE_DIES = (0, 1, 2)
NEIGHBOUR_SHIFT = 64            # PRBS7 shift of die 0's neighbour lanes, 21 more a die above


def transmitter(name, die, shift, first_rise, corner, stop, tap, active):
    """Kit-buffered clock and half-rate PRBS7 into tx_pulse and tx_hbridge on the die's supply.

    An inactive transmitter is its bridge alone, idling with txen high as between pulses.
    """
    vss, vdd = f"vss{die}", f"vdd{die}"
    if not active:
        return f"xbridge_{name} {vss} {vss} {vdd} {lane.coil(name)} {vdd} {vss} tx_hbridge\n", None
    period = 2 * corner.ui
    bits = prbs.prbs7(int(stop / corner.ui) + 4, shift)
    text = deck.clock_pwl(f"vclk_{name}", f"clks_{name}", vss, period, first_rise, stop, corner.vdd)
    text += deck.bit_pwl(f"vde_{name}", f"des_{name}", vss, bits[0::2],
                         first_rise + period / 2 + 30e-12, period, corner.vdd)
    text += deck.bit_pwl(f"vdo_{name}", f"dos_{name}", vss, bits[1::2],
                         first_rise + period + 30e-12, period, corner.vdd)
    text += (f"xbclk_{name} {vss} {vdd} clks_{name} clk_{name} BUFx4_ASAP7_75t_L\n"
             f"xbde_{name} {vss} {vdd} des_{name} de_{name} BUFx4_ASAP7_75t_L\n"
             f"xbdo_{name} {vss} {vdd} dos_{name} do_{name} BUFx4_ASAP7_75t_L\n")
    ties = " ".join(vdd if (tap >> bit) & 1 else vss for bit in (1, 0))
    text += (f"xpulse_{name} de_{name} do_{name} clk_{name} {vdd} {ties} up_{name} dn_{name}"
             f" {vdd} {vss} tx_pulse\n"
             f"xbridge_{name} up_{name} dn_{name} {vdd} {lane.coil(name)} {vdd} {vss} tx_hbridge\n")
    return text, bits


def neighbour_lanes(die, first, corner, stop, tap, active):
    """The other seven DQ transmitters of a lane die as one of seven, clocked with the die's own
    transmitter, on shifted PRBS7 through a source resistance; inactive, the shared bridge idles."""
    vss, vdd = f"vss{die}", f"vdd{die}"
    coil = lane.coil(f"nb{die}")
    if not active:
        return f"xlanes{die} {vss} {vss} {vdd} {coil} {vdd} {vss} tx_hbridge_x{lane.SHARED}\n"
    period, resistance = 2 * corner.ui, 1e3 / lane.SHARED
    bits = prbs.prbs7(int(stop / corner.ui) + 4, NEIGHBOUR_SHIFT + 21 * die)
    text = deck.clock_pwl(f"vnbclk{die}", f"nbclk{die}_s", vss, period, first, stop, corner.vdd)
    text += f"rnbclk{die} nbclk{die}_s nbclk{die} {resistance:g}\n"
    text += lane.data_pair(f"nb{die}", die, bits, first, period, corner.vdd, resistance)
    ties = " ".join(vdd if (tap >> bit) & 1 else vss for bit in (1, 0))
    return text + f"xlanes{die} {coil} nbclk{die} nb{die}e nb{die}o {ties} {vdd} {vss} die_lanes\n"


def receiver(name, die, corner, stop, start, clocked):
    """Front end and both samplers with their trims; unclocked samplers only load the front end."""
    vss, vdd = f"vss{die}", f"vdd{die}"
    if clocked:
        text = deck.clock_pwl(f"vsclk_{name}", f"sclks_{name}", vss, 2 * corner.ui, start + 60e-12,
                              stop, corner.vdd)
    else:
        text = f"vsclk_{name} sclks_{name} {vss} 0\n"
    text += (f"xsb_{name} {vss} {vdd} sclks_{name} sclk_{name} BUFx4_ASAP7_75t_L\n"
             f"xsi_{name} {vss} {vdd} sclk_{name} sclkb_{name} INVx4_ASAP7_75t_L\n"
             f"xfront_{name} {lane.coil(name)} {vdd} inp_{name} inn_{name} {vdd} {vss}"
             f" rx_frontend\n")
    zero = " ".join([vss] * 6)
    for side, clock in (("e", f"sclk_{name}"), ("o", f"sclkb_{name}")):
        text += (f"xsamp{side}_{name} inp_{name} inn_{name} {clock} tp{side}_{name} tn{side}_{name}"
                 f" q{side}_{name} qb{side}_{name} {vdd} {vss} rx_sampler\n"
                 f"xtrim{side}_{name} {zero} tp{side}_{name} tn{side}_{name} {vdd} {vss} rx_trim\n")
    return text


def build(corner, cells, ports, tap, signal=True, aggressor=True, phase=0, probes=False,
          neighbours=False, bits=127):
    """A deck with the signal transmitters, the aggressors, or both at one phase.

    With neighbours, the neighbour lanes of dies 0 to 2 switch with the signal; otherwise their
    shared bridges idle. The relay model adds the neighbours from the channel's couplings, so its
    pulse-response runs keep them idle. With probes, the sampler pins and every driving
    transmitter's clock and bridge inputs are saved too, for the relay model's pulse responses.
    `bits` follow the settling bits: the 127 of PRBS7 for the peak, fewer for a pulse response.
    """
    setup = lane.LaneSetup(bits=SETTLE_BITS + bits + 8)
    start = setup.ramp + 300e-12
    stop = start + setup.bits * corner.ui + 300e-12
    setup.stop = stop
    parts = [name for name, on in (("signal", signal), ("aggressor", aggressor)) if on]
    if signal and neighbours:
        parts.append("neighbour lanes")
    text = f"received peak, {corner.name}, {', '.join(parts)}, phase {phase} of {PHASES}\n"
    text += corner.header + cells + lane.scaled_cells(corner.cell_text()) + lane.OPTIONS
    text += lane.supplies(corner, setup)
    sent = {}
    for index, (tx, tx_die, rx, rx_die, other, other_die) in enumerate(HOPS):
        first = start + index * 2 * corner.ui
        part, bits = transmitter(tx, tx_die, 0, first, corner, stop, tap, signal)
        text += part
        sent[rx] = (f"v(clk_{tx})", bits)
        text += receiver(rx, rx_die, corner, stop, start, signal)
        # two dies above the receiver, at the relay's three-hop latency plus the phase
        delay = first + 3 * corner.ui + phase * corner.ui / PHASES
        text += transmitter(other, other_die, 37, delay, corner, stop, tap, aggressor)[0]

    # each lane die's neighbours in step with its own transmitter, two UI a hop
    for die in LANE_DIES:
        text += neighbour_lanes(die, start + die * 2 * corner.ui, corner, stop, tap,
                           signal and neighbours)

    for name, die in IDLE_TX:
        text += (f"xidle_{name} vss{die} vss{die} vss{die} {lane.coil(name)} vdd{die} vss{die}"
                 f" tx_hbridge\n")
    for name, die in RELAY_SITES:
        text += f"xidle_{name} vss{die} vss{die} vdd{die} {lane.coil(name)} vdd{die} vss{die} tx_hbridge\n"
    # every transmitting site's nested Rx coil, driven here or not, as the lane sets it
    transmitting = ([(hop[0], hop[1]) for hop in HOPS] + [(hop[4], hop[5]) for hop in HOPS]
                    + RELAY_SITES)
    for name, die in transmitting:
        nested = lane.nested_rx(name)
        text += (f"xidle_{nested} {lane.coil(nested)} {lane.nested_enable(name, die)}"
                 f" ip_{nested} in_{nested} vdd{die} vss{die} rx_frontend\n")
    text += lane.channel_instance(ports)
    saves = [f"v(c_{rx}_p) v(c_{rx}_n)" for rx in sent]
    if signal:
        saves += [clock for clock, _ in sent.values()]
    if probes:
        saves += [f"v(inp_{rx}) v(inn_{rx})" for _, _, rx, _, _, _ in HOPS]
        driving = [hop[0] for hop in HOPS if signal] + [hop[4] for hop in HOPS if aggressor]
        saves += [f"v(clk_{name}) v(up_{name}) v(dn_{name})" for name in driving]
    text += ".save " + " ".join(dict.fromkeys(" ".join(saves).split())) + "\n"
    text += f".tran 1p {stop * 1e12:.1f}p 0 4p\n.end\n"
    return text, sent, stop


def simulate(corner, cells, ports, folder, tap, name, **parts):
    text, sent, stop = build(corner, cells, ports, tap, **parts)
    raw = run(text, folder / name, name)
    require_end(raw, stop, name)
    return raw, sent


def bit_starts(raw, clock, corner):
    time = raw["time"]
    rising, falling = (measure.edges(time, raw[clock], corner.vdd / 2, rising=edge)
                       for edge in (True, False))
    starts = measure.half_rate_edges(rising, falling)[SETTLE_BITS:SETTLE_BITS + 127]
    if len(starts) < 127:
        raise SimulationError(f"{clock}: {len(starts)} bits sent after settling")
    return starts


def lobe_peaks(signal, sent, corner, aggressor=None, shift=0.0, delays=None):
    """Every bit's signed first-lobe peak at each receiver, and the lobe delay used for each.

    Without delays, each receiver's comes from its own waveform: the mean lobe's centre.
    """
    time = signal["time"]
    peaks, found = {}, {}
    for rx, (clock, bits) in sent.items():
        starts = bit_starts(signal, clock, corner)
        expected = bits[SETTLE_BITS:SETTLE_BITS + 127]
        vdiff = signal[f"v(c_{rx}_p)"] - signal[f"v(c_{rx}_n)"]
        if aggressor is not None:
            other = aggressor[f"v(c_{rx}_p)"] - aggressor[f"v(c_{rx}_n)"]
            vdiff = vdiff + np.interp(time - shift, aggressor["time"], other, left=0.0)
        # the lobe ends more than one UI after the clock edge that launched it
        delay = (measure.flight_delay(time, vdiff, starts, expected, search=(0.0, 2 * corner.ui))
                 if delays is None else delays[rx])
        found[rx] = delay
        peaks[rx] = measure.first_lobe_peaks(time, vdiff, starts, expected, delay=delay)
    return peaks, found


def worst_peaks(signal, sent, corner, aggressor=None, shift=0.0, delays=None):
    """Worst signed first-lobe peak at each receiver, and the lobe delay used for each."""
    peaks, found = lobe_peaks(signal, sent, corner, aggressor, shift, delays)
    return {rx: measure.worst_peak(values) for rx, values in peaks.items()}, found


def worst_case(results):
    """Phase index, receiver and value of the smallest peak over phases of {receiver: worst}."""
    if not results or not all(results):
        raise ValueError("no peaks to choose from")
    return min(((phase, rx, value) for phase, worst in enumerate(results)
                for rx, value in worst.items()), key=lambda item: item[2])


def main():
    parser = argparse.ArgumentParser()
    deck.corner_argument(parser)
    parser.add_argument("--direct", type=int, metavar="PHASE",
                        help="also simulate this phase whole and print its peak beside the sum")
    parser.add_argument("--idle-neighbours", action="store_true",
                        help="keep the neighbour lanes idle, for their share of the figure")
    args = parser.parse_args()
    driven = not args.idle_neighbours
    corner = deck.Corner(args.corner)
    folder = corner.folder / ("rxpeak" if driven else "rxpeak_idle_neighbours")
    folder.mkdir(parents=True, exist_ok=True)
    cells = corner.cells(folder, levels=LEVELS)
    ports = lane.channel_ports(ROOT / "spice/channel/lane_ch.sp")

    (folder / "taps").mkdir(exist_ok=True)
    text, stop = txcoil.tap_deck(corner, corner.cells(folder / "taps", levels=[]))
    raw = run(text, folder / "taps", "taps")
    require_end(raw, stop, "taps")
    _, tap = txcoil.tap_figures(raw, corner)

    with ThreadPoolExecutor(2) as pool:
        jobs = {"signal": pool.submit(simulate, corner, cells, ports, folder, tap, "signal",
                                      aggressor=False, neighbours=driven),
                "aggressor": pool.submit(simulate, corner, cells, ports, folder, tap, "aggressor",
                                         signal=False)}
        (signal, sent), (aggressor, _) = (jobs[name].result() for name in ("signal", "aggressor"))

    # the sampler's lobe position comes from the signal alone, as calibration would set it
    quiet, delays = lobe_peaks(signal, sent, corner)
    results = [worst_peaks(signal, sent, corner, aggressor, phase * corner.ui / PHASES, delays)[0]
               for phase in range(PHASES)]
    phase, receiver_name, worst = worst_case(results)
    print(f"tau_tap = {tap}")
    print(f"neighbours_driven = {int(driven)}")
    for rx in sent:
        print(f"{rx}_delay_ps = {1e12 * delays[rx]:.1f}")
        print(f"{rx}_mean_mv = {1e3 * float(np.mean(quiet[rx])):.1f}")
        print(f"{rx}_quiet_mv = {1e3 * measure.worst_peak(quiet[rx]):.1f}")
    for index, found in enumerate(results):
        print(f"phase{index}_mv = {1e3 * min(found.values()):.1f}")
    for rx in sent:
        print(f"{rx}_min_mv = {1e3 * min(found[rx] for found in results):.1f}")
    print(f"quiet_mv = {1e3 * min(measure.worst_peak(values) for values in quiet.values()):.1f}")
    print(f"worst_phase = {phase}")
    print(f"worst_hop = {[hop[2] for hop in HOPS].index(receiver_name) + 1}")
    print(f"min_mv = {1e3 * worst:.1f}")
    if args.direct is not None:
        whole, sent_whole = simulate(corner, cells, ports, folder, tap, f"direct{args.direct}",
                                     phase=args.direct, neighbours=driven)
        found, _ = worst_peaks(whole, sent_whole, corner, delays=delays)
        print(f"direct_phase{args.direct}_mv = {1e3 * min(found.values()):.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench_main("rxpeak", main)
