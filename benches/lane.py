"""Two-hop transistor lane: PRBS7 from the controller die, compared at die 2's SR latches."""
import argparse
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sarcoilrelay import blocks, deck, lane, measure, model, prbs
from sarcoilrelay.lane import decisions, sampler_edges
from sarcoilrelay.spice import SimulationError, bench_main, cpu_seconds, require_end
from sarcoilrelay.spice import run_stalled_again as run

HALVES = [(0, 64), (64, 63)]    # PRBS7 index of the first bit sent, bits compared


def sampling_margin(raw, die, corner, after, decision, sent):
    """Eye at die's sampler inputs against its samplers' own instants: (width, offset) in s.

    The offset is where the samplers sit from the eye centre, so a good code gives a small one.
    Die 1's bits are the PRBS7 sent, die 2's are die 1's own decisions, so that an error made on
    die 1 does not close die 2's eye.
    """
    time = raw["time"]
    instants = np.array([edge for edge, _ in sampler_edges(raw, die, corner.vdd, after)]) + decision
    instants = instants[instants + corner.ui < time[-1]]
    vdiff = raw[f"v(xdie{die}.inp)"] - raw[f"v(xdie{die}.inn)"]
    decided = (np.interp(instants, time, vdiff) > 0).astype(int)
    if die == 1:
        found = measure.align_bits(decided, sent)
        bits = prbs.prbs7(len(instants), found.lag)
    else:
        reference, _ = decisions(raw, 1, corner, after - 4 * corner.ui)
        lag = best_lag(decided, reference)
        index = np.arange(len(instants)) + lag
        inside = (index >= 0) & (index < len(reference))
        instants, bits = instants[inside], reference[index[inside]]
    offsets = np.arange(-corner.ui / 2, corner.ui / 2, corner.ui / 125)
    window = measure.sampling_window(time, vdiff, instants, bits, blocks.THRESHOLD, offsets)
    return window.width, -window.center


def best_lag(decided, reference):
    """Lag of a finite reference stream against the decisions, the one with fewest errors."""
    best = None
    for lag in range(-16, 32):
        index = np.arange(len(decided)) + lag
        inside = (index >= 0) & (index < len(reference))
        if inside.sum() < len(decided) // 2:
            continue
        errors = int(np.sum(decided[inside] != reference[index[inside]]))
        if best is None or errors < best[1]:
            best = (lag, errors)
    if best is None:
        raise SimulationError("die 1 made too few decisions to align die 2's")
    return best[0]


def compare_half(corner, cells, ports, folder, setup_args, shift, count, decision):
    """One run from PRBS7 index shift: errors over count bits at die 2, die 1's energy, margins.

    Bits are compared once the die supplies have recovered from the transmitters' start.
    """
    settle = int(np.ceil(blocks.SUPPLY_SETTLE / corner.ui))
    setup = lane.LaneSetup(bits=settle + count + 12, shift=shift, **setup_args)
    raw = run(lane.build(corner, setup, cells, ports), folder / f"main{shift}", "main")
    require_end(raw, setup.stop, f"lane run from bit {shift}")
    after = setup.first_rise + settle * corner.ui
    bits, taken = decisions(raw, 2, corner, after)
    if len(bits) < count:
        raise SimulationError(f"only {len(bits)} decisions at die 2 in the run from bit {shift}")
    found = measure.align_bits(bits[:count])
    start, stop = taken[0] - corner.ui, taken[count - 1] - corner.ui
    energies = {group: energy(raw, group, 1, start, stop) for group in lane.GROUPS}
    margins = {die: sampling_margin(raw, die, corner, after, decision, prbs.SEQUENCE)
               for die in (1, 2)}
    return found, energies, (stop - start) / corner.ui, margins


def energy(raw, group, die, start, stop):
    time = raw["time"]
    inside = (time >= start) & (time <= stop)
    power = raw[f"v(vdd_{group}{die})"] * raw[f"i(vm_{group}{die})"]
    return float(np.trapezoid(power[inside], time[inside]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt_0p70v_25c")
    parser.add_argument("--rate", type=float, default=None)
    args = parser.parse_args()
    started = clock.time()
    overrides = {} if args.rate is None else {"rate_gbps": args.rate}
    corner = deck.Corner(args.corner, **overrides)
    folder = corner.folder / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    cells, ports = lane.deck_cells(corner, folder)

    # codes from the timing model on this corner's block benches
    tau, widths = blocks.tau_tap(corner, cells, folder)
    timing, supply, in_place = blocks.timing(corner, cells, ports, folder, tau)
    codes, predicted = model.place_codes(timing)
    print(f"tau_tap = {tau}")
    print(f"tau_ps = {widths[tau] * 1e12:.1f}")
    print(f"model_supply_v = {supply:.4f}")
    for hop, (centre, width) in timing.eye.items():
        print(f"model_eye{hop + 1}_ui = {width / corner.ui:.3f}")
        print(f"model_eye{hop + 1}_centre_ps = {centre * 1e12:.1f}")
    print(f"model_fire_ps = {timing.fire * 1e12:.1f}")
    print(f"model_relay_ps = {timing.relay * 1e12:.1f}")
    print(f"model_toggle_ps = {timing.toggle[0] * 1e12:.1f}")
    print(f"model_decision_ps = {timing.decision * 1e12:.1f}")
    for die, line in in_place.items():
        print(f"probe_line{die}_even_ps = {line.even_rise * 1e12:.1f}")
        print(f"probe_line{die}_odd_ps = {line.odd_rise * 1e12:.1f}")
    for die in (1, 2):
        print(f"code{die} = {codes[die]}")
        print(f"model_offset{die}_ps = {predicted[die] * 1e12:.1f}")
    model_cpu = cpu_seconds()

    # the 127 bits of the period in two runs side by side, from PRBS7 index 0 and 64
    setup_args = {"codes": codes, "tau": tau}
    with ThreadPoolExecutor(len(HALVES)) as pool:
        jobs = [pool.submit(compare_half, corner, cells, ports, folder, setup_args, shift, count,
                            timing.decision)
                for shift, count in HALVES]
        halves = [job.result() for job in jobs]
    errors = sum(found.errors for found, _, _, _ in halves)
    bits = sum(found.bits for found, _, _, _ in halves)
    lags = [found.lag for found, _, _, _ in halves]
    covered = (lags[1] - lags[0]) % prbs.PERIOD == HALVES[1][0]
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"period_covered = {int(covered)}")

    # die 1's energy over the compared bit times of both runs
    span = sum(span for _, _, span, _ in halves)
    parts = {group: sum(energies[group] for _, energies, _, _ in halves) / span
             for group in lane.GROUPS}
    total = parts["rx"] + parts["clk"] + parts["tx"] + parts["dqs"] / 8
    print(f"energy_pj = {total * 1e12:.4f}")
    print(f"energy_rx_pj = {parts['rx'] * 1e12:.4f}")
    print(f"energy_delay_pj = {parts['clk'] * 1e12:.4f}")
    print(f"energy_tx_pj = {parts['tx'] * 1e12:.4f}")
    print(f"energy_strobe_share_pj = {parts['dqs'] / 8 * 1e12:.4f}")
    # offset: where the samplers sit from the eye centre, positive when late
    for die in (1, 2):
        width = min(margins[die][0] for _, _, _, margins in halves)
        offset = max((margins[die][1] for _, _, _, margins in halves), key=abs)
        print(f"window{die}_ui = {width / corner.ui:.3f}")
        print(f"offset{die}_ps = {offset * 1e12:.1f}")
    cpu = cpu_seconds()
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_per_bit_s = {cpu / bits:.2f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    bench_main("lane", main)
