"""Second hop's sampling window: die 2's code swept on the second-hop deck, the model beside it."""
import argparse
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sarcoilrelay import blocks, deck, lane, measure, model, window
from sarcoilrelay.sampler import decision_instant
from sarcoilrelay.spice import SimulationError, bench_main, cpu_seconds, require_end
from sarcoilrelay.spice import run_stalled_again as run

WORKERS = 2
CLOCK_BITS = 24
SWEEP_CODES = 6


def clock_run(corner, cells, ports, folder, tau, launch_code=window.LAUNCH_CODE):
    """Die 1's launching clock edges, from a short run with its flip-flops' D held still."""
    setup = window.WindowSetup(codes={1: launch_code, 2: blocks.PROBE_CODE}, tau=tau,
                               bits=CLOCK_BITS)
    name = f"clock{launch_code}"
    raw = run(window.build(corner, setup, cells, ports), folder / name, name)
    require_end(raw, setup.stop, "clock run")
    return window.launch_phase(raw, corner, setup.first_rise)


def probe(corner, cells, ports, folder, tau, launch):
    """The deck at the probe code with the aggressor quiet: strobe delays, line in place, eye."""
    settle = blocks.settle_bits(corner)
    setup = window.WindowSetup(codes={1: window.LAUNCH_CODE, 2: blocks.PROBE_CODE}, tau=tau,
                               launch=launch, aggressor_on=False, bits=settle + blocks.EYE_BITS + 4)
    raw = run(window.build(corner, setup, cells, ports), folder / "probe", "probe")
    require_end(raw, setup.stop, "probe run")
    return raw, setup


def aggressor_run(corner, cells, ports, folder, tau, stop):
    setup = window.WindowSetup(tau=tau, stop=stop)
    raw = run(window.aggressor_deck(corner, setup, cells, ports), folder / "aggressor", "aggressor")
    require_end(raw, stop, "aggressor run")
    return raw, setup


def code_run(corner, cells, ports, folder, tau, launch, phase, code, decision,
             launch_code=window.LAUNCH_CODE):
    settle = blocks.settle_bits(corner)
    setup = window.WindowSetup(codes={1: launch_code, 2: code}, tau=tau, launch=launch,
                               phase=phase, bits=settle + window.WINDOW_BITS + 12)
    name = f"code{code}" if launch_code == window.LAUNCH_CODE else f"codes{launch_code}_{code}"
    raw = run(window.build(corner, setup, cells, ports), folder / name, name)
    after = setup.first_rise + settle * corner.ui
    return window.code_result(raw, code, corner, setup.stop, after, decision=decision)


def predict(corner, quiet, setup, aggressor, table, decision):
    """The model on the probe's figures, its eye at the worst aggressor phase, and its span.

    Returns the figures to print, the timing, the predicted span and the aggressor phase.
    """
    ui = corner.ui
    after = setup.first_rise + blocks.settle_bits(corner) * ui
    edges, bits = window.launches(quiet, corner)
    figures = {"launch_errors": measure.align_bits(bits[edges > after]).errors}
    flop_setup, flop_hold = window.flop_margins(quiet, corner, after)
    figures["flop_setup_ps"] = f"{flop_setup * 1e12:.1f}"
    figures["flop_hold_ps"] = f"{flop_hold * 1e12:.1f}"

    quiet_eye = blocks.launched_eye(quiet["time"], blocks.vdiff(quiet, 2), edges, bits, corner, after)
    phase, eye, eyes = window.worst_phase(quiet, aggressor, edges, bits, corner, after,
                                          setup.first_rise - 50e-12)
    fire, relay, toggle = blocks.strobe_delays(quiet, corner, after)
    in_place = {die: blocks.line_in_place(quiet, die, corner, after) for die in (1, 2)}
    line = blocks.placed_line(table, in_place[2], 2 * ui)
    timing = model.Timing(ui, {1: eye}, fire, relay, toggle, line, decision)
    predicted = window.predicted_span(timing)

    figures["probe_eye2_ui"] = f"{quiet_eye[1] / ui:.3f}"
    figures["probe_eye2_centre_ps"] = f"{quiet_eye[0] * 1e12:.1f}"
    for index, (_, width) in enumerate(eyes):
        figures[f"model_eye2_phase{index}_ui"] = f"{width / ui:.3f}"
    figures["aggressor_phase"] = phase
    figures["model_eye2_ui"] = f"{eye[1] / ui:.3f}"
    figures["model_eye2_centre_ps"] = f"{eye[0] * 1e12:.1f}"
    figures["model_fire_ps"] = f"{fire * 1e12:.1f}"
    figures["model_relay_ps"] = f"{relay * 1e12:.1f}"
    figures["model_toggle_ps"] = f"{toggle[0] * 1e12:.1f}"
    for die in (1, 2):
        figures[f"probe_line{die}_even_ps"] = f"{in_place[die].even_rise * 1e12:.1f}"
    step = (window.line_time(line, 63) - window.line_time(line, 0)) / 63
    figures["line_step_ps"] = f"{step * 1e12:.2f}"
    if predicted.low is not None:
        figures["model_low_code"] = predicted.low
        figures["model_high_code"] = predicted.high
        figures["model_window_ui"] = f"{predicted.width / ui:.3f}"
    return figures, timing, predicted, phase


def lane_check(corner, launch_code, code):
    """One run at the codes of a lane run, its aggressor at the lane's phase, beside that lane."""
    folder = corner.folder / "window"
    folder.mkdir(parents=True, exist_ok=True)
    cells, ports = lane.deck_cells(corner, folder, window.LEVELS)
    tau, _ = blocks.tau_tap(corner, cells, folder)
    decision = decision_instant(corner, cells, folder / "sampler")[0]
    launch = clock_run(corner, cells, ports, folder, tau, launch_code)
    found = code_run(corner, cells, ports, folder, tau, launch, 0, code, decision, launch_code)
    ui = corner.ui
    print(f"tau_tap = {tau}")
    print(f"check_errors = {found.errors}")
    print(f"check_bits = {found.bits}")
    print(f"check_eye2_ui = {found.eye[1] / ui:.3f}")
    print(f"check_window2_ui = {found.sampler_window[0] / ui:.3f}")
    print(f"check_offset2_ps = {found.sampler_window[1] * 1e12:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt_0p70v_25c")
    parser.add_argument("--codes", type=int, default=SWEEP_CODES, choices=(4, 6),
                        help="codes run, half of them at each edge")
    parser.add_argument("--lane-codes", type=int, nargs=2, metavar=("DIE1", "DIE2"),
                        help="instead of the sweep, one run at the lane's codes, aggressor at phase 0")
    parser.add_argument("--model-only", action="store_true",
                        help="stop after the model's span, the runs one at a time")
    args = parser.parse_args()
    if args.lane_codes:
        return lane_check(deck.Corner(args.corner), *args.lane_codes)
    started = clock.time()
    corner = deck.Corner(args.corner)
    folder = corner.folder / "window"
    folder.mkdir(parents=True, exist_ok=True)
    cells, ports = lane.deck_cells(corner, folder, window.LEVELS)
    ui = corner.ui

    # model part: tau tap, line table and decision instant, with die 1's launch clock beside them
    tau, widths = blocks.tau_tap(corner, cells, folder)
    workers = 1 if args.model_only else WORKERS
    with ThreadPoolExecutor(workers) as pool:
        launch = pool.submit(clock_run, corner, cells, ports, folder, tau)
        table = pool.submit(blocks.line_delays, corner, cells, folder)
        decision = pool.submit(decision_instant, corner, cells, folder / "sampler")
        launch, table, decision = launch.result(), table.result(), decision.result()[0]
    print(f"tau_tap = {tau}")
    print(f"tau_ps = {widths[tau] * 1e12:.1f}")
    print(f"model_decision_ps = {decision * 1e12:.1f}")
    print(f"launch_even_ps = {launch[0] * 1e12:.1f}")
    print(f"launch_odd_ps = {launch[1] * 1e12:.1f}")
    model_cpu = cpu_seconds()

    # probe at the mid code with the aggressor quiet, and the aggressor alone beside it
    settle = blocks.settle_bits(corner)
    with ThreadPoolExecutor(workers) as pool:
        probed = pool.submit(probe, corner, cells, ports, folder, tau, launch)
        stop = window.WindowSetup().first_rise + (settle + blocks.EYE_BITS + 4) * ui + 200e-12
        alone = pool.submit(aggressor_run, corner, cells, ports, folder, tau, stop)
        (quiet, setup), (aggressor, _) = probed.result(), alone.result()
    figures, timing, predicted, phase = predict(corner, quiet, setup, aggressor, table, decision)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if predicted.low is None:
        raise SimulationError("the model predicts no passing code")
    line = timing.line
    probe_cpu = cpu_seconds()
    if args.model_only:
        print(f"cpu_s = {probe_cpu:.1f}")
        return 0

    # each edge searched on its own worker, from the model's edge code
    def search(start, outward):
        tried, found = [], []
        code = window.next_code(start, outward, tried, args.codes // 2)
        while code is not None:
            found.append(code_run(corner, cells, ports, folder, tau, launch, phase, code, decision))
            tried.append((code, found[-1].errors == 0))
            code = window.next_code(start, outward, tried, args.codes // 2)
        return found

    with ThreadPoolExecutor(WORKERS) as pool:
        edges = [pool.submit(search, predicted.low, -1), pool.submit(search, predicted.high, 1)]
        runs = sorted((found for edge in edges for found in edge.result()), key=lambda run: run.code)
    for found in runs:
        print(f"code{found.code}_errors = {found.errors}")
        print(f"code{found.code}_eye2_ui = {found.eye[1] / ui:.3f}")
        print(f"code{found.code}_window2_ui = {found.sampler_window[0] / ui:.3f}")
        print(f"code{found.code}_offset2_ps = {found.sampler_window[1] * 1e12:.1f}")
    measured = window.passing_span({found.code: found.errors for found in runs}, line)
    print(f"bits = {min(found.bits for found in runs)}")
    print(f"hop2_ui = {measured.width / ui:.3f}")
    cpu = cpu_seconds()
    # every bit time a code run simulates, settling included
    run_setup = window.WindowSetup(bits=settle + window.WINDOW_BITS + 12)
    simulated = len(runs) * (run_setup.first_rise + run_setup.bits * ui + 200e-12) / ui
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"probe_cpu_s = {probe_cpu - model_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"sweep_cpu_s = {cpu - probe_cpu:.1f}")
    print(f"cpu_per_bit_s = {(cpu - probe_cpu) / simulated:.2f}")
    print(f"wall_s = {clock.time() - started:.1f}")
    if measured.low is None:
        raise SimulationError("no code of the sweep passed, so the window has no centre")
    print(f"low_code = {measured.low}")
    print(f"high_code = {measured.high}")
    print(f"center_error_ui = {abs(predicted.centre - measured.centre) / ui:.3f}")
    if measured.width <= 0:
        raise SimulationError("one code passed alone, so the window has no width to compare")
    print(f"error_pct = {abs(predicted.width - measured.width) / measured.width * 100:.1f}")
    return 0


if __name__ == "__main__":
    bench_main("window", main)
