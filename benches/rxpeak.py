"""Received first-lobe peak at both Rx coils of the lane, PRBS7, aggressor at eight phases.

The signal transmitters and the aggressors are simulated in two runs, each with the other side's
bridges idling, and the aggressor's waveform at each Rx coil is added at eight shifts of UI/8.
The channel and the idle terminations are linear, so this is the aggressor run eight times over
at a quarter of the cost; --direct PHASE simulates one phase whole as a check.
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
LEVELS = ["spice/channel/lane_ch.sp"]
# transmitter, its die; receiver coil, its die; aggressor coil, its die
HOPS = [("dq0at", 0, "dq1ar", 1, "dq3at", 3), ("dq1bt", 1, "dq2br", 2, "dq4bt", 4)]
IDLE_TX = [("dq1at", 1), ("dq2bt", 2)]
# the Rx coils nested round the signal transmitters and round the aggressors
IDLE_RX = [("dq0ar", 0), ("dq1br", 1), ("dq3ar", 3), ("dq4br", 4)]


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


def build(corner, cells, ports, tap, signal=True, aggressor=True, phase=0, probes=False):
    """A deck with the signal transmitters, the aggressors, or both at one phase.

    With probes, the sampler pins and every driving transmitter's clock and bridge inputs are
    saved too, for the relay model's pulse responses.
    """
    setup = lane.LaneSetup(bits=SETTLE_BITS + 127 + 8)
    start = setup.ramp + 300e-12
    stop = start + setup.bits * corner.ui + 300e-12
    setup.stop = stop
    parts = [name for name, on in (("signal", signal), ("aggressor", aggressor)) if on]
    text = f"received peak, {corner.name}, {' and '.join(parts)}, phase {phase} of {PHASES}\n"
    text += corner.header + cells + lane.OPTIONS + lane.supplies(corner, setup)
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
    for name, die in IDLE_TX:
        text += (f"xidle_{name} vss{die} vss{die} vss{die} {lane.coil(name)} vdd{die} vss{die}"
                 f" tx_hbridge\n")
    for name, die in IDLE_RX:
        text += (f"xidle_{name} {lane.coil(name)} vss{die} ip_{name} in_{name} vdd{die} vss{die}"
                 f" rx_frontend\n")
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


def worst_peaks(signal, sent, corner, aggressor=None, shift=0.0, delays=None):
    """Worst signed first-lobe peak at each receiver, and the lobe delay found for each."""
    time = signal["time"]
    worst, found = {}, {}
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
        worst[rx] = measure.worst_peak(
            measure.first_lobe_peaks(time, vdiff, starts, expected, delay=delay))
    return worst, found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="ss_0p665v_95c")
    parser.add_argument("--direct", type=int, metavar="PHASE",
                        help="also simulate this phase whole and print its peak beside the sum")
    args = parser.parse_args()
    corner = deck.Corner(args.corner)
    folder = corner.folder / "rxpeak"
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
                                      aggressor=False),
                "aggressor": pool.submit(simulate, corner, cells, ports, folder, tap, "aggressor",
                                         signal=False)}
        (signal, sent), (aggressor, _) = (jobs[name].result() for name in ("signal", "aggressor"))

    # the sampler's lobe position comes from the signal alone, as calibration would set it
    quiet, delays = worst_peaks(signal, sent, corner)
    results = [worst_peaks(signal, sent, corner, aggressor, phase * corner.ui / PHASES, delays)[0]
               for phase in range(PHASES)]
    print(f"tau_tap = {tap}")
    for phase, worst in enumerate(results):
        print(f"phase{phase}_mv = {1e3 * min(worst.values()):.1f}")
    for rx in results[0]:
        print(f"{rx}_min_mv = {1e3 * min(result[rx] for result in results):.1f}")
    print(f"quiet_mv = {1e3 * min(quiet.values()):.1f}")
    print(f"min_mv = {1e3 * min(min(result.values()) for result in results):.1f}")
    if args.direct is not None:
        whole, sent_whole = simulate(corner, cells, ports, folder, tap, f"direct{args.direct}",
                                     phase=args.direct)
        worst, _ = worst_peaks(whole, sent_whole, corner, delays=delays)
        print(f"direct_phase{args.direct}_mv = {1e3 * min(worst.values()):.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench_main("rxpeak", main)
