"""Second hop's sampling window: die 2's code swept on the second-hop deck, the relay model beside it."""
import os

# One BLAS thread: the model runs beside ngspice, within the bench's cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse  # noqa: E402
import time as clock  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402

import numpy as np  # noqa: E402

from sarcoilrelay import blocks, deck, lane, window  # noqa: E402
from sarcoilrelay.relay import launched_eye  # noqa: E402
from sarcoilrelay.relay_benches import measure_parameters  # noqa: E402
from sarcoilrelay.spice import SimulationError, bench_main, cpu_seconds, require_end  # noqa: E402

WORKERS = 4
MODEL_WORKERS = WORKERS - 1     # the block benches, beside the deck's clock and probe runs
CLOCK_BITS = 24
AGGRESSOR_CASES = ("worst", "best", "quiet")


def clock_run(corner, cells, ports, folder, tau, launch_code=window.LAUNCH_CODE):
    """Die 1's launching clock edges and the aggressor's launch at phase 0, from a short run with
    die 1's latches holding."""
    setup = window.WindowSetup(codes={1: launch_code, 2: blocks.PROBE_CODE}, tau=tau,
                               bits=CLOCK_BITS)
    text = window.build(corner, setup, cells, ports)
    raw, retries = window.run_counted(text, folder, f"clock{launch_code}")
    require_end(raw, setup.stop, "clock run")
    return (window.launch_phase(raw, corner, setup.first_rise),
            window.aggressor_launch(raw, corner, setup.stop / 2), retries)


def probe(corner, cells, ports, folder, tau):
    """The clock run, then the deck at the probe code with the aggressor quiet."""
    launch, aggressor, clock_retries = clock_run(corner, cells, ports, folder, tau)
    settle = blocks.settle_bits(corner)
    setup = window.WindowSetup(codes={1: window.LAUNCH_CODE, 2: blocks.PROBE_CODE}, tau=tau,
                               launch=launch, aggressor_on=False, bits=settle + blocks.EYE_BITS + 4)
    raw, retries = window.run_counted(window.build(corner, setup, cells, ports), folder, "probe")
    require_end(raw, setup.stop, "probe run")
    found = window.probe_figures(raw, corner, setup.first_rise + settle * corner.ui)
    return launch, aggressor, found, {"clock": clock_retries, "probe": retries}


def code_run(corner, cells, ports, folder, tau, launch, phase, code, decision,
             launch_code=window.LAUNCH_CODE, aggressor_on=True):
    settle = blocks.settle_bits(corner)
    setup = window.WindowSetup(codes={1: launch_code, 2: code}, tau=tau, launch=launch,
                               phase=phase, aggressor_on=aggressor_on,
                               bits=settle + window.WINDOW_BITS + window.TRAILING_BITS)
    name = f"code{code}" if launch_code == window.LAUNCH_CODE else f"codes{launch_code}_{code}"
    raw, retries = window.run_counted(window.build(corner, setup, cells, ports), folder, name)
    after = setup.first_rise + settle * corner.ui
    found = window.code_result(raw, code, corner, setup.stop, after, decision=decision,
                               retries=retries)
    return found, setup.stop / corner.ui


def lane_check(corner, launch_code, code):
    """One run at the codes of a lane run, its aggressor at phase 0, beside that lane."""
    from sarcoilrelay.sampler import decision_instant

    folder = corner.folder / "window"
    folder.mkdir(parents=True, exist_ok=True)
    cells, ports = lane.deck_cells(corner, folder, window.LEVELS)
    tau, _ = blocks.tau_tap(corner, cells, folder)
    decision = decision_instant(corner, cells, folder / "sampler").center
    launch, _, _ = clock_run(corner, cells, ports, folder, tau, launch_code)
    found, _ = code_run(corner, cells, ports, folder, tau, launch, 0, code, decision, launch_code)
    ui = corner.ui
    print(f"tau_tap = {tau}")
    print(f"check_errors = {found.errors}")
    print(f"check_bits = {found.bits}")
    print(f"check_retries = {found.retries}")
    print(f"check_eye2_ui = {found.eye[1] / ui:.3f}")
    print(f"check_window2_ui = {found.sampler_window[0] / ui:.3f}")
    print(f"check_offset2_ps = {found.sampler_window[1] * 1e12:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    deck.corner_argument(parser)
    parser.add_argument("--lane-codes", type=int, nargs=2, metavar=("DIE1", "DIE2"),
                        help="instead of the sweep, one run at the lane's codes, aggressor at phase 0")
    parser.add_argument("--model-only", action="store_true", help="stop after the model's window")
    parser.add_argument("--wire-scale", type=float, default=None,
                        help="every estimated wire load scaled so, runs kept apart from the plain ones")
    parser.add_argument("--aggressor", choices=AGGRESSOR_CASES, default="worst",
                        help="the aggressor at the model's worst phase (the sign-off case), at its "
                             "best phase, or quiet; runs other than the worst kept apart")
    args = parser.parse_args()
    if args.lane_codes:
        return lane_check(deck.Corner(args.corner), *args.lane_codes)
    started = clock.time()
    if args.wire_scale is None:
        corner, folder_name = deck.Corner(args.corner), "window"
    else:
        corner = deck.Corner(args.corner, wire_scale=args.wire_scale)
        folder_name = f"window_wires{args.wire_scale:g}"
    if args.aggressor != "worst":
        folder_name += f"_{args.aggressor}"
    folder = corner.folder / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    cells, ports = lane.deck_cells(corner, folder, window.LEVELS)
    ui = corner.ui

    # the model's block benches at this corner, beside the deck's clock and probe runs
    tau, widths = blocks.tau_tap(corner, cells, folder)
    command = f"PYTHONPATH=. build/venv/bin/python benches/window.py {corner.name}"
    if args.wire_scale is not None:
        command += f" --wire-scale {args.wire_scale:g}"
    if args.aggressor != "worst":
        command += f" --aggressor {args.aggressor}"
    with ThreadPoolExecutor(2) as pool:
        measured = pool.submit(measure_parameters, corner, folder / "model",
                               f"{command} (block benches at the corner)", MODEL_WORKERS,
                               (tau, widths))
        probed = pool.submit(probe, corner, cells, ports, folder, tau)
        parameters, (launch, aggressor, found, retries) = measured.result(), probed.result()
    print(f"tau_tap = {tau}")
    print(f"tau_ps = {widths[tau] * 1e12:.1f}")
    print(f"launch_even_ps = {launch[0] * 1e12:.1f}")
    print(f"launch_odd_ps = {launch[1] * 1e12:.1f}")
    print(f"probe_launch_errors = {found['launch_errors']}")
    print(f"probe_eye2_ui = {found['eye'][1] / ui:.3f}")
    print(f"probe_eye2_centre_ps = {found['eye'][0] * 1e12:.1f}")
    for die in (1, 2):
        print(f"probe_spacing{die}_ps = {found['dies'][die]['spacing'] * 1e12:.2f}")
    for name, count in retries.items():
        print(f"{name}_retries = {count}")

    # the relay model placed on the probe, its window at the deck's eight aggressor phases
    model = window.placed_relay(parameters, found, blocks.THRESHOLD, blocks.PROBE_CODE)
    model.parameters.save(folder / "relay_window.json")
    for name, shift in model.parameters.sources["placed_on_window_ps"].items():
        print(f"placed_{name}_ps = {shift:.1f}")
    placed = model.parameters
    _, modelled = launched_eye(placed.relay_hop, placed.response_step, ui,
                               (placed.launch_rise + placed.launch_fall) / 2, blocks.THRESHOLD)
    print(f"model_eye2_ui = {modelled / ui:.3f}")
    print(f"model_sensitivity_mv = {model.parameters.sensitivity * 1e3:.2f}")
    print(f"model_decision_ps = {model.parameters.decision * 1e12:.1f}")
    line = window.model_line(model)
    quiet = window.predicted_span(window.quiet_passing(model, window.LAUNCH_CODE), line)
    print(f"model_window_quiet_ui = {quiet.width / ui:.3f}")
    offset = window.model_phase(model, aggressor, window.LAUNCH_CODE)
    windows = window.model_windows(model, window.LAUNCH_CODE, offset, line)
    phase = window.worst_phase(windows) if args.aggressor == "worst" else window.best_phase(windows)
    print(f"model_phase_offset = {offset:.2f}")
    for index, (_, span) in windows.items():
        print(f"model_window_phase{index}_ui = {span.width / ui:.3f}")
    if args.aggressor == "quiet":
        # the deck's aggressor bridge stays idle; the model's prediction is its quiet window
        phase = 0
        passed = window.quiet_passing(model, window.LAUNCH_CODE)
        predicted = window.predicted_span(passed, line)
    else:
        print(f"aggressor_phase = {phase}")
        passed, predicted = windows[phase]
    print(f"model_passing_codes = {' '.join(str(code) for code in np.nonzero(passed)[0]) or 'none'}")
    if predicted.low is None:
        raise SimulationError("the model predicts no passing code")
    print(f"model_low_code = {predicted.low}")
    print(f"model_high_code = {predicted.high}")
    print(f"model_window_ui = {predicted.width / ui:.3f}")
    model_cpu = cpu_seconds()
    if args.model_only:
        print(f"cpu_s = {model_cpu:.1f}")
        return 0

    # each edge from the model's last passing and first failing codes, then at most one more round
    edges = {-1: {}, 1: {}}
    runs, simulated = {}, 0.0

    def run_round(wanted):
        nonlocal simulated
        codes = sorted({code for listed in wanted.values() for code in listed} - set(runs))
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {code: pool.submit(code_run, corner, cells, ports, folder, tau, launch, phase, code,
                                      parameters.decision,
                                      aggressor_on=args.aggressor != "quiet") for code in codes}
            for code, job in jobs.items():
                runs[code], bits = job.result()
                simulated += bits
        for outward, listed in wanted.items():
            edges[outward].update({code: runs[code].errors == 0 for code in listed})

    first = {-1: [predicted.low, predicted.low - 1], 1: [predicted.high, predicted.high + 1]}
    run_round({outward: [code for code in codes if 0 <= code <= 63] for outward, codes in first.items()})
    open_edges = [outward for outward in edges
                  if window.bracket(edges[outward], outward)[0] != "bracketed"]
    if open_edges:
        run_round({outward: window.next_codes(edges[outward], outward, 2) for outward in open_edges})
    rounds = 2 if open_edges else 1

    for code in sorted(runs):
        found_run = runs[code]
        print(f"code{code}_errors = {found_run.errors}")
        print(f"code{code}_bits = {found_run.bits}")
        print(f"code{code}_retries = {found_run.retries}")
        print(f"code{code}_eye2_ui = {found_run.eye[1] / ui:.3f}")
        print(f"code{code}_window2_ui = {found_run.sampler_window[0] / ui:.3f}")
        print(f"code{code}_offset2_ps = {found_run.sampler_window[1] * 1e12:.1f}")
    codes_run, reruns = window.tally(runs.values())
    print(f"rounds = {rounds}")
    print(f"codes_run = {codes_run}")
    print(f"retries = {reruns}")
    cpu = cpu_seconds()
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"sweep_cpu_s = {cpu - model_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_per_bit_s = {(cpu - model_cpu) / simulated:.2f}")
    print(f"wall_s = {clock.time() - started:.1f}")

    measured = window.measured_window(edges[-1], edges[1], line, ui)
    print(f"codes_inferred = {' '.join(str(code) for code in measured.inferred) or 'none'}")
    print(f"codes_passing_outside = {' '.join(str(code) for code in measured.outside) or 'none'}")
    passing = [runs[code].bits for code in runs if runs[code].errors == 0]
    print(f"bits = {min(passing)}")
    print(f"low_code = {measured.low}")
    print(f"high_code = {measured.high}")
    print(f"hop2_ui = {measured.width / ui:.3f}")
    print(f"center_error_ui = {abs(predicted.centre - measured.centre) / ui:.3f}")
    if measured.width <= 0:
        raise SimulationError("one code passed alone, so the window has no width to compare")
    print(f"error_pct = {abs(predicted.width - measured.width) / measured.width * 100:.1f}")
    return 0


if __name__ == "__main__":
    bench_main("window", main)
