"""Eight-die relay model at a corner: block benches, the model's figures, the logic's training."""
import os

# One BLAS thread: the pulse fits run beside ngspice, within the bench's two cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse  # noqa: E402
import sys  # noqa: E402
import time as clock  # noqa: E402

from sarcoilrelay import deck, relay  # noqa: E402
from sarcoilrelay.logic import train  # noqa: E402
from sarcoilrelay.relay_benches import measure_parameters  # noqa: E402
from sarcoilrelay.spice import bench_main, cpu_seconds, own_cpu_seconds  # noqa: E402

COLD, HOT = 0.0, 95.0


def hot_errors(parameters, direction):
    """Errors over every die and bit with the stack trained at COLD, strobe trims included, run
    at COLD and at HOT."""
    model = relay.Relay(parameters)
    relay.trim_samplers(model)
    model.set_temperature(COLD)
    relay.trim_strobe(model)
    codes = relay.fine_pass(model, relay.deskew(model, direction), direction)
    found = []
    for celsius in (COLD, HOT):
        model.set_temperature(celsius)
        found.append(sum(relay.code_errors(model, codes, direction).values()))
    return found


def training(path, folder):
    """training_us from the logic on the model, or None with the reason on stderr."""
    try:
        result = train(str(path), str(folder))
    except ValueError as error:
        print(f"model: no training_us, the logic did not train the stack ({error})", file=sys.stderr)
        return None
    for die, names in result["faults"].items():
        print(f"model: logic flags on die {die}: {', '.join(names)}", file=sys.stderr)
    if result["training_us"] is None:
        below_top = any(die < relay.DIES for die in result["faults"])
        reason = "a die below the top one raised a fault" if below_top else result["detail"]
        print(f"model: no training_us ({reason})", file=sys.stderr)
        return None
    return float(result["training_us"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    deck.corner_argument(parser)
    parser.add_argument("--save", help="also write the parameters here")
    args = parser.parse_args()
    started = clock.time()
    corner = deck.Corner(args.corner)
    folder = corner.folder / "model"
    command = f"PYTHONPATH=. build/venv/bin/python benches/model.py {corner.name}"
    if args.save:
        command += f" --save {args.save}"
    parameters = measure_parameters(corner, folder, f"{command} (block benches at the corner)")
    blocks_cpu = cpu_seconds()
    path = folder / "relay.json"
    parameters.save(path)
    if args.save:
        parameters.save(args.save)

    model = relay.Relay(parameters)
    found = relay.figures(model)
    chained = [relay.chain_errors(model, found["codes"], bit, noisy=True,
                                  phase=found["margin_phase"]) for bit in range(relay.BITS)]
    print(f"tau_tap = {parameters.sources['tau_tap']}")
    print(f"window_ui = {found['window_ui']:.3f}")
    print(f"window_bit = {found['window_bit']}")
    print(f"window_phase = {found['window_phase']}")
    print(f"margin_ui = {found['margin_ui']:.3f}")
    print(f"margin_die = {found['margin_die']}")
    print(f"margin_bit = {found['margin_bit']}")
    print(f"margin_phase = {found['margin_phase']}")
    print(f"sampler_margin_ui = {found['sampler_margin_ui']:.3f}")
    for die, margin in found["margin_by_die_ui"].items():
        print(f"margin_die{die}_ui = {margin:.3f}")
    print(f"strobe_duty_die8_pct = {found['strobe_duty_die8_pct']:.2f}")
    for die, duty in found["strobe_duty_by_die_pct"].items():
        print(f"strobe_trim_die{die} = {model.strobe_trim(die)}")
        print(f"strobe_duty_die{die}_pct = {duty:.2f}")
    steps = parameters.trim_delays
    print(f"trim_step_ps = {(steps[-1] - steps[0]) / (len(steps) - 1) * 1e12:.3f}")
    moved = [abs(found["codes"][die][bit] - found["quiet_codes"][die][bit])
             for die in found["codes"] for bit in range(relay.BITS)]
    print(f"fine_pass_moved = {sum(1 for shift in moved if shift)}")
    print(f"fine_pass_largest_move = {max(moved)}")
    print(f"noise_mv = {found['noise_mv']:.3f}")
    print(f"jitter_ps = {found['jitter_ps']:.2f}")
    print(f"sensitivity_mv = {parameters.sensitivity * 1e3:.2f}")
    print(f"decision_ps = {parameters.decision * 1e12:.2f}")
    print(f"first_lobe_mv = {max(parameters.relay_hop) * 1e3:.1f}")
    residual = max(parameters.sources["fit_residual"].values())
    print(f"fit_residual_mv = {residual * 1e3:.2f}")
    print(f"aggressor_mv = {max(map(abs, parameters.aggressor)) * 1e3:.1f}")
    print(f"fire_ps = {parameters.fire * 1e12:.1f}")
    print(f"relay_ps = {parameters.relay * 1e12:.1f}")
    print(f"launch_ps = {parameters.launch_rise * 1e12:.1f}")
    print(f"duty_gain = {parameters.duty_gain:.3f}")
    print(f"duty_added_ps = {parameters.duty_added * 1e12:.2f}")
    for die in (1, 2):
        print(f"code{die} = {found['codes'][die][0]}")
    # PRBS7 relayed through all eight dies at the trained codes, with noise and jitter
    print(f"chain_errors_die8 = {sum(errors[relay.DIES] for errors in chained)}")
    print(f"chain_bits_die8 = {relay.BITS * relay.prbs.PERIOD}")
    for direction in ("write", "read"):
        cold, hot = hot_errors(parameters, direction)
        print(f"cold_{direction}_errors = {cold}")
        print(f"hot_{direction}_errors = {hot}")

    training_us = training(path, folder / "logic")
    if training_us is not None:
        print(f"training_us = {training_us:.2f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds() + own_cpu_seconds():.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    bench_main("model", main)
