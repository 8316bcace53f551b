"""Two-hop transistor lane on the logic's codes: PRBS7 from the controller die, compared at die 2's SR latches."""
import os

# One BLAS thread: the pulse fits run beside ngspice, within the bench's cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse  # noqa: E402
import sys  # noqa: E402
import time as clock  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402
from dataclasses import replace  # noqa: E402

import numpy as np  # noqa: E402

from sarcoilrelay import blocks, deck, lane, measure, prbs, relay  # noqa: E402
from sarcoilrelay.lane import decisions, sampler_edges  # noqa: E402
from sarcoilrelay.logic import train  # noqa: E402
from sarcoilrelay.relay import launched_eye  # noqa: E402
from sarcoilrelay.relay_benches import measure_parameters, placed_in_lane  # noqa: E402
from sarcoilrelay.spice import SimulationError, bench_main, cpu_seconds, require_end  # noqa: E402
from sarcoilrelay.spice import run_stalled_again as run  # noqa: E402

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


def stage(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser()
    deck.corner_argument(parser)
    parser.add_argument("--rate", type=float, default=None)
    args = parser.parse_args()
    started = clock.time()
    overrides = {} if args.rate is None else {"rate_gbps": args.rate}
    corner = deck.Corner(args.corner, **overrides)
    folder = corner.folder / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    cells, ports = lane.deck_cells(corner, folder)

    # the model at this corner, placed against a quiet run of the lane, trained by the logic
    stage(f"lane at {corner.name}: driver taps, work folder {folder}")
    bench_tau, widths = blocks.tau_tap(corner, cells, folder)
    command = f"PYTHONPATH=. build/venv/bin/python benches/lane.py {corner.name}"
    if args.rate is not None:
        command += f" --rate {args.rate:g}"
    stage("model's block benches beside a quiet probe run of the lane")
    with ThreadPoolExecutor(2) as pool:
        measured = pool.submit(measure_parameters, corner, folder / "model",
                               f"{command} (block benches at the corner)", 2, (bench_tau, widths))
        probed = pool.submit(blocks.probe, corner, cells, ports, folder, bench_tau)
        parameters, probe = measured.result(), probed.result()
    placed = placed_in_lane(parameters, probe, blocks.THRESHOLD, blocks.PROBE_CODE)
    # the lane's samplers and lines are nominal devices, with no mismatch to train out
    placed = replace(placed, offset_sigma=0.0, line_sigma=0.0)
    path = folder / "relay_lane.json"
    placed.save(path)
    stage("the logic trains on the placed model in Icarus")
    trained = train(str(path), str(folder / "logic"))
    untrained = [die for die in (1, 2) if not trained["write_trained"][die]]
    if untrained:
        raise SimulationError(f"the logic did not train die {untrained} on the placed model: "
                              f"{trained['faults']}")
    codes = {die: trained["codes"][die][0] for die in (1, 2)}
    trims = {die: tuple(trained["trims"][die][0]) for die in (1, 2)}
    strobe_trims = lane.strobe_trims(trained)
    tau = trained["tau_tap"][1]
    if trained["tau_tap"][2] != tau:
        raise SimulationError(f"the logic set tau taps {trained['tau_tap'][1]} and "
                              f"{trained['tau_tap'][2]} on dies 1 and 2; the lane has one")

    if trained["training_us"] is not None:
        print(f"training_us = {trained['training_us']:.2f}")
    print(f"tau_tap = {tau}")
    print(f"bench_tau_tap = {bench_tau}")
    print(f"tau_ps = {widths[tau] * 1e12:.1f}")
    for name, shift in placed.sources["placed_in_lane_ps"].items():
        print(f"placed_{name}_ps = {shift:.1f}")
    for hop, (_, width) in probe[0].items():
        response = placed.first_hop if hop == 0 else placed.relay_hop
        _, modelled = launched_eye(response, placed.response_step, corner.ui,
                                   placed.launch_rise, blocks.THRESHOLD)
        print(f"probe_eye{hop + 1}_ui = {width / corner.ui:.3f}")
        print(f"model_eye{hop + 1}_ui = {modelled / corner.ui:.3f}")
    model = relay.Relay(placed)
    for die in (1, 2):
        model.set_strobe_trim(die, strobe_trims[die])
        for side in (0, 1):
            model.set_trim(die, 0, side, trims[die][side])
    for die, below in ((1, 0), (2, codes[1])):
        # the deck's aggressors run on the controller's clock, so the model's is placed at mid-code
        span = relay.widest_span(relay.passing_codes(model, die, 0, below,
                                                     aggressor_code=relay.CODES // 2))
        print(f"code{die} = {codes[die]}")
        print(f"trim{die}_even = {trims[die][0]}")
        print(f"trim{die}_odd = {trims[die][1]}")
        print(f"strobe_trim{die} = {strobe_trims[die]}")
        print(f"model_span{die}_first = {span[0] if span else -1}")
        print(f"model_span{die}_last = {span[1] if span else -1}")
    model_cpu = cpu_seconds()

    # the 127 bits of the period in two runs side by side, from PRBS7 index 0 and 64
    setup_args = {"codes": codes, "trims": trims, "tau": tau, "strobe_trims": strobe_trims}
    stage(f"two transistor runs of the lane at codes {codes[1]} and {codes[2]}, tap {tau}")
    with ThreadPoolExecutor(len(HALVES)) as pool:
        jobs = [pool.submit(compare_half, corner, cells, ports, folder, setup_args, shift, count,
                            placed.decision)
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
    # the two transistor runs alone, without the model's block benches and probe
    print(f"lane_cpu_s = {cpu - model_cpu:.1f}")
    print(f"lane_cpu_per_bit_s = {(cpu - model_cpu) / bits:.2f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    bench_main("lane", main)
