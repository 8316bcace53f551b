"""Datasheet plots at typical: the lane's eyes, the model's bathtubs and the logic's training."""
import os

# one BLAS thread, beside the ngspice runs
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

from . import blocks, deck, lane, logic, prbs, relay, wires  # noqa: E402
from .relay_benches import bench, measure_parameters  # noqa: E402
from .spice import ROOT, SimulationError, cpu_seconds, own_cpu_seconds, read_raw  # noqa: E402

CORNER = "tt_0p70v_25c"
RATE_GBPS = 8
OUT = ROOT / "build/plots"
PLOTS = ROOT / "doc/plots"
DPI = 100
PNG_LIMIT_KB = 120
# the logic bench's own model, as benches/logic.py runs it
TRAINING_PARAMETERS = ROOT / "tests/cases/relay_typical.json"
COMMAND = "PYTHONPATH=. build/venv/bin/python -m sarcoilrelay.plots"
NAMES = ("eyes", "margin", "training")
RATE_FLOOR = 1e-20


def stage(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


def used_cpu():
    return own_cpu_seconds() + cpu_seconds()


def head_commit():
    """Short commit and whether any tracked file differs from it, the plots this command writes
    and untracked files aside."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":(exclude)doc/plots"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
    return head, bool(changed)


def name_values(text):
    """The `name = value` lines of a bench's output, as strings."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name and " " not in name.strip():
            found[name.strip()] = value.strip()
    return found


def png_kilobytes(path):
    size = path.stat().st_size / 1024
    if size > PNG_LIMIT_KB:
        stage(f"{path.name} is {size:.0f} kB, over {PNG_LIMIT_KB} kB")
    return size


def figure_axes(columns=1, size=(7.5, 4.0)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, columns, figsize=size, dpi=DPI, squeeze=False)
    return plt, figure, axes[0]


def saved(plt, figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return png_kilobytes(path)


# eyes: the transistor lane, run through signoff

def fold(time_points, values, instants, offsets):
    """A waveform read at every instant plus each offset: one row an instant."""
    time_points, values = np.asarray(time_points, dtype=float), np.asarray(values, dtype=float)
    points = np.asarray(instants, dtype=float)[:, None] + np.asarray(offsets, dtype=float)[None, :]
    if points.size and (points.min() < time_points[0] or points.max() > time_points[-1]):
        raise ValueError("the folded span runs past the waveform")
    return np.interp(points, time_points, values)


def common_window(windows):
    """Span of offsets that lies inside every (width, centre) window, as (first, last)."""
    first = max(centre - width / 2 for width, centre in windows)
    last = min(centre + width / 2 for width, centre in windows)
    if last < first:
        return math.nan, math.nan
    return first, last


def lane_raw(folder):
    """The raw file of a lane run's last attempt: the first run, or its last solver fallback."""
    attempts = sorted(folder.glob("main_retry*.raw"), key=lambda path: int(path.stem[10:]))
    path = attempts[-1] if attempts else folder / "main.raw"
    if not path.exists():
        raise SimulationError(f"{folder}: the lane left no raw file")
    return path


def lane_eyes(work, corner, started):
    """Each die's folded eye over both lane runs, with the windows the lane bench measures."""
    lane_bench = bench("lane")
    decision = relay.Parameters.load(work / "relay_lane.json").decision
    settle = math.ceil(blocks.SUPPLY_SETTLE / corner.ui)
    after = lane.LaneSetup().first_rise + settle * corner.ui
    offsets = np.arange(-corner.ui, corner.ui + 0.25e-12, 0.5e-12)
    eyes = {die: {"traces": [], "windows": []} for die in (1, 2)}
    for shift, _ in lane_bench.HALVES:
        path = lane_raw(work / f"main{shift}")
        if path.stat().st_mtime < started:
            raise SimulationError(f"{path} is older than this run")
        raw = read_raw(path)
        for die in (1, 2):
            eyes[die]["windows"].append(lane_bench.sampling_margin(
                raw, die, corner, after, decision, prbs.SEQUENCE))
            edges = lane.sampler_edges(raw, die, corner.vdd, after)
            instants = np.array([edge for edge, _ in edges]) + decision
            instants = instants[instants + corner.ui < raw["time"][-1]]
            vdiff = raw[f"v(xdie{die}.inp)"] - raw[f"v(xdie{die}.inn)"]
            eyes[die]["traces"].append(fold(raw["time"], vdiff, instants, offsets))
    for eye in eyes.values():
        eye["traces"] = np.vstack(eye["traces"])
        # the bench reports the samplers' offset from the eye centre, so the centre is at -offset
        eye["first"], eye["last"] = common_window([(width, -offset)
                                                   for width, offset in eye["windows"]])
    return offsets, eyes, decision


def eye_density(offsets, traces, upsample=5, bins=(250, 130)):
    """Crossings of the folded traces per (time, voltage) cell: counts, time edges, voltage edges.

    Each trace is read `upsample` times finer first, so that a steep edge leaves no empty cells.
    """
    offsets, traces = np.asarray(offsets, dtype=float), np.atleast_2d(traces)
    fine = np.linspace(offsets[0], offsets[-1], (len(offsets) - 1) * upsample + 1)
    dense = np.array([np.interp(fine, offsets, row) for row in traces])
    times = np.broadcast_to(fine, dense.shape)
    return np.histogram2d(times.ravel(), dense.ravel(), bins=bins)


def plot_eyes(offsets, eyes, figures, corner, path):
    plt, figure, axes = figure_axes(2, (9.0, 3.8))
    # a few shades keep the PNG small: 153 antialiased traces a panel took 320 kB
    shades = plt.get_cmap("Blues", 6)
    for column, die in enumerate((1, 2)):
        eye, plot = eyes[die], axes[column]
        counts, times, volts = eye_density(offsets, eye["traces"])
        top = np.percentile(counts[counts > 0], 95)
        plot.imshow(np.where(counts.T > 0, np.minimum(counts.T, top), np.nan), origin="lower",
                    extent=(times[0] * 1e12, times[-1] * 1e12, volts[0] * 1e3, volts[-1] * 1e3),
                    aspect="auto", interpolation="nearest", cmap=shades, vmin=0, vmax=top)
        if not math.isnan(eye["first"]):
            for edge, label in ((eye["first"], "error-free window, both runs"),
                                (eye["last"], None)):
                plot.axvline(edge * 1e12, color="#2e7d32", linewidth=1.2, linestyle="--",
                             label=label)
        plot.axvline(0.0, color="black", linewidth=1.0, label="sampling instant")
        for level in (-blocks.THRESHOLD, blocks.THRESHOLD):
            plot.axhline(level * 1e3, color="#b22222", linewidth=0.7, linestyle=":")
        width = min(width for width, _ in eye["windows"]) / corner.ui
        plot.set_title(f"die {die}, code {figures[f'code{die}']}: window {width:.3f} UI, "
                       f"{len(eye['traces'])} bits", fontsize=9)
        plot.set_xlabel("time from the die's own sampling instant (ps)")
        plot.set_xlim(offsets[0] * 1e12, offsets[-1] * 1e12)
        plot.grid(linewidth=0.3)
    axes[0].set_ylabel("v(inp) - v(inn) at the sampler (mV)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Two-hop lane in transistors, {corner.name}, {corner.rate_gbps:g} Gb/s, "
                    f"PRBS7, both runs folded; dotted: +-{blocks.THRESHOLD * 1e3:g} mV dead band",
                    fontsize=9)
    figure.tight_layout()
    return saved(plt, figure, path)


def run_eyes(folder, report):
    corner = deck.Corner(CORNER, rate_gbps=RATE_GBPS)
    out = folder / "lane"
    argv = ["signoff", "sim", "signoff/relay.toml", "lane", "--corner", CORNER, "--at",
            f"rate_gbps={RATE_GBPS}", "-j", "1", "--out", str(out.relative_to(ROOT))]
    started = time.time()
    stage(f"lane through signoff into {out}, about 1,000 CPU s on up to three cores")
    status, _, lane_cpu = wires.measured(argv, folder / "signoff.log")
    logs = sorted(out.glob("spec/lane/*/command.log"))
    if len(logs) != 1:
        raise SimulationError(f"{out}: {len(logs)} lane logs, not one (see {folder / 'signoff.log'})")
    figures = name_values(logs[0].read_text(errors="replace"))
    wanted = ["errors", "bits", "code1", "code2", "window1_ui", "window2_ui", "offset1_ps",
              "offset2_ps", "cpu_s"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SimulationError(f"{logs[0]}: the lane printed no {', '.join(missing)}")

    offsets, eyes, decision = lane_eyes(logs[0].parent / "lane", corner, started)
    for die in (1, 2):
        width = min(width for width, _ in eyes[die]["windows"]) / corner.ui
        if abs(width - float(figures[f"window{die}_ui"])) > 0.0015:
            raise SimulationError(f"die {die}: the raw files give a {width:.3f} UI window, the "
                                  f"lane printed {figures[f'window{die}_ui']}")
    kilobytes = plot_eyes(offsets, eyes, figures, corner, PLOTS / "eyes.png")

    report("lane_exit", status)
    report("errors", figures["errors"])
    report("bits_compared", figures["bits"])
    for die in (1, 2):
        report(f"code{die}", figures[f"code{die}"])
        report(f"bits_die{die}", len(eyes[die]["traces"]))
        report(f"window{die}_ui", figures[f"window{die}_ui"])
        report(f"offset{die}_ps", figures[f"offset{die}_ps"])
        first, last = eyes[die]["first"], eyes[die]["last"]
        report(f"window{die}_both_runs_ui", f"{(last - first) / corner.ui:.3f}")
    report("decision_ps", f"{decision * 1e12:.2f}")
    report("lane_bench_cpu_s", figures["cpu_s"])
    report("signoff_cpu_s", f"{lane_cpu:.1f}")
    report("png_kb", f"{kilobytes:.0f}")
    return status


# margin: the bit-by-bit model on block benches run now

def worst_rate(offsets, sides, noise, jitter):
    """Error rate over sampling offsets of the worse of a bit's even and odd samplers."""
    return np.max([relay.bathtub(offsets, margins, noise, jitter) for margins in sides], axis=0)


def die_bathtubs(model, codes):
    """Each die's worst bit and aggressor phase at the trained codes, and its error rate."""
    parameters = model.parameters
    found = {}
    for die in range(1, relay.DIES + 1):
        worst = None
        for bit in range(relay.BITS):
            below = codes[die - 1][bit] if die > 1 else 0
            aggressor = relay.aggressor_code(codes, die, bit)
            widths = relay.hop_margins(model, die, bit, codes[die][bit], below,
                                       aggressor_code=aggressor)
            for phase, (both, _, _) in widths.items():
                if worst is None or both < worst[0]:
                    worst = (both, bit, phase, below, aggressor)
        both, bit, phase, below, aggressor = worst
        offsets, margins = relay.eye(model, die, bit, codes[die][bit], below, phases=(phase,),
                                     aggressor_code=aggressor)
        found[die] = {"margin": both, "bit": bit, "phase": phase, "offsets": offsets,
                      "rate": worst_rate(offsets, margins[phase], parameters.noise,
                                         parameters.jitter)}
    return found


def plot_margin(bathtubs, parameters, path):
    plt, figure, axes = figure_axes(1, (7.5, 4.6))
    plot = axes[0]
    colours = plt.get_cmap("tab10")
    for die, tub in bathtubs.items():
        plot.semilogy(tub["offsets"] / parameters.ui, np.maximum(tub["rate"], RATE_FLOOR),
                      color=colours(die - 1), linewidth=1.1,
                      label=f"die {die}, bit {tub['bit']}, phase {tub['phase']}: "
                            f"{tub['margin'] / parameters.ui:.3f} UI")
    plot.axhline(relay.BER, color="black", linewidth=0.8, linestyle="--")
    plot.axvline(0.0, color="gray", linewidth=0.6)
    plot.set_ylim(RATE_FLOOR, 1.0)
    plot.set_xlim(-0.75, 0.75)
    plot.set_xlabel("sampling offset from the die's own instant at its trained code (UI)")
    plot.set_ylabel("error rate, worse of even and odd sampler")
    plot.set_title(f"Relay model at {parameters.corner}: worst bit and aggressor phase of each "
                   f"die, margin at {relay.BER:g}\nsampler noise {parameters.noise * 1e3:.3f} mV "
                   f"rms (.noise), random jitter {parameters.jitter * 1e12:.1f} ps rms a hop",
                   fontsize=9)
    plot.legend(fontsize=7, loc="center left")
    plot.grid(linewidth=0.3, which="major")
    figure.tight_layout()
    return saved(plt, figure, path)


def run_margin(folder, report):
    corner = deck.Corner(CORNER)
    stage(f"the model's block benches at {CORNER} into {folder}, about 400 CPU s on two cores")
    started = used_cpu()
    parameters = measure_parameters(corner, folder / "model",
                                    f"{COMMAND} margin (block benches at the corner)")
    parameters.save(folder / "relay.json")
    blocks_cpu = used_cpu() - started

    stage("the model's figures and each die's worst bathtub")
    model = relay.Relay(parameters)
    found = relay.figures(model)
    bathtubs = die_bathtubs(model, found["codes"])
    for die, tub in bathtubs.items():
        if abs(tub["margin"] / parameters.ui - found["margin_by_die_ui"][die]) > 1e-9:
            raise ValueError(f"die {die}: {tub['margin'] / parameters.ui:.4f} UI against the "
                             f"model's own {found['margin_by_die_ui'][die]:.4f} UI")
    kilobytes = plot_margin(bathtubs, parameters, PLOTS / "margin_scan.png")

    report("noise_mv", f"{parameters.noise * 1e3:.3f}")
    report("jitter_ps", f"{parameters.jitter * 1e12:.2f}")
    report("tau_tap", parameters.sources["tau_tap"])
    report("margin_ui", f"{found['margin_ui']:.3f}")
    report("margin_die", found["margin_die"])
    for die, tub in bathtubs.items():
        report(f"margin_die{die}_ui", f"{tub['margin'] / parameters.ui:.3f}")
        report(f"worst_bit_die{die}", tub["bit"])
        report(f"worst_phase_die{die}", tub["phase"])
    report("codes_bit0", " ".join(str(found["codes"][die][0]) for die in range(1, relay.DIES + 1)))
    report("bits_per_point", prbs.PERIOD)
    report("blocks_cpu_s", f"{blocks_cpu:.1f}")
    report("png_kb", f"{kilobytes:.0f}")
    return 0


# training: the logic's train case in Icarus

def sweeps(entries):
    """Every deskew sweep in the trace, by (direction, die): times in us, codes, bits passing."""
    found = {}
    for entry in entries:
        if entry.get("kind") != "hop" or not entry["sweeping"]:
            continue
        codes = set(entry["codes"])
        if len(codes) != 1:
            raise ValueError(f"die {entry['die']} swept its bits apart: {entry['codes']}")
        sweep = found.setdefault((entry["direction"], entry["die"]),
                                 {"us": [], "code": [], "passing": []})
        sweep["us"].append(entry["ns"] / 1e3)
        sweep["code"].append(codes.pop())
        sweep["passing"].append(sum(errors == 0 for errors in entry["errors"]))
    return {key: {name: np.array(values) for name, values in sweep.items()}
            for key, sweep in found.items()}


def plot_training(found, summary, training_us, trained_us, path):
    plt, figure, axes = figure_axes(1, (9.0, 4.4))
    plot = axes[0]
    colours = plt.get_cmap("RdYlGn", relay.BITS + 1)
    shown = None
    for (direction, die), sweep in sorted(found.items()):
        shown = plot.scatter(sweep["us"], sweep["code"], c=sweep["passing"], cmap=colours,
                             vmin=-0.5, vmax=relay.BITS + 0.5, s=5, linewidths=0)
        chosen = summary["codes" if direction == "write" else "read_codes"][str(die)]
        plot.scatter([sweep["us"][-1] + 0.12] * len(chosen), chosen, marker="<", s=14,
                     color="black", linewidths=0)
        plot.text(sweep["us"].mean(), 65, f"{direction[0].upper()}{die}", ha="center",
                  fontsize=7)
    if shown is None:
        raise ValueError("the trace holds no deskew sweep")
    plot.axvline(training_us, color="#2b5d9c", linewidth=0.9, linestyle="--",
                 label=f"writes trained, {training_us:.2f} us")
    plot.axvline(trained_us, color="gray", linewidth=0.9, linestyle=":",
                 label=f"training flag low, {trained_us:.2f} us")
    plot.set_ylim(-2, 69)
    plot.set_xlim(0, trained_us + 1)
    plot.set_xlabel("time from reset (us)")
    plot.set_ylabel("delay code")
    plot.set_title("Logic training on the typical model in Icarus: each die's deskew sweep "
                   "(W writes, R reads)\nblack marks: the code each of its eight bits took",
                   fontsize=9)
    bar = figure.colorbar(shown, ax=plot, ticks=range(relay.BITS + 1), pad=0.01)
    bar.set_label("bits without error at the code")
    plot.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    return saved(plt, figure, path)


def run_training(folder, report):
    trace_path = folder / "trace.jsonl"
    trace_path.unlink(missing_ok=True)
    stage(f"the logic's train case on {TRAINING_PARAMETERS.relative_to(ROOT)} in Icarus")
    os.environ["LOGIC_TRACE"] = str(trace_path)
    try:
        record = logic.run_cases(TRAINING_PARAMETERS, folder, ["train"])[0]
    finally:
        del os.environ["LOGIC_TRACE"]
    if not record["passed"] or not record.get("summary"):
        raise SimulationError(f"the train case failed: {record['detail']}")
    if not trace_path.exists():
        raise SimulationError(f"{trace_path}: the train case left no trace")
    entries = [json.loads(line) for line in trace_path.read_text().splitlines()]
    ends = [entry for entry in entries if entry.get("kind") == "trained"]
    if len(ends) != 1 or not ends[0]["done"]:
        raise SimulationError(f"{trace_path}: no single finished training in the trace")
    found = sweeps(entries)
    trained_us = ends[0]["ns"] / 1e3
    summary = record["summary"]
    kilobytes = plot_training(found, summary, record["training_us"], trained_us,
                              PLOTS / "training_trace.png")

    report("parameters", TRAINING_PARAMETERS.relative_to(ROOT))
    report("training_us", f"{record['training_us']:.2f}")
    report("training_flag_low_us", f"{trained_us:.2f}")
    report("sweeps", len(found))
    report("trace_entries", len(entries))
    report("bits_per_code", prbs.PERIOD)
    report("model_calls", record.get("model_calls"))
    for (direction, die), sweep in sorted(found.items()):
        codes = summary["codes" if direction == "write" else "read_codes"][str(die)]
        report(f"{direction}{die}_sweep_us", f"{sweep['us'][0]:.2f} to {sweep['us'][-1]:.2f}")
        report(f"{direction}{die}_codes", " ".join(map(str, codes)))
    report("png_kb", f"{kilobytes:.0f}")
    return 0


RUNS = {"eyes": run_eyes, "margin": run_margin, "training": run_training}


def run_one(name):
    """One plot's run and its `name = value` lines; its exit status."""
    head, dirty = head_commit()
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    lines = []

    def report(key, value):
        lines.append(f"{name}_{key} = {value}")

    watch = wires.LoadWatch()
    watch.start()
    cpu, started = used_cpu(), time.time()
    try:
        status = RUNS[name](folder, report)
    finally:
        watch.stopped.set()
        watch.join()
    load = [sample[0] for sample in watch.samples]
    print(f"{name}_corner = {CORNER}")
    print(f"{name}_commit = {head}")
    print(f"{name}_dirty = {int(dirty)}")
    print("\n".join(lines))
    print(f"{name}_cpu_s = {used_cpu() - cpu:.1f}")
    print(f"{name}_wall_s = {time.time() - started:.1f}")
    print(f"{name}_load_mean = {np.mean(load):.1f}")
    print(f"{name}_load_max = {np.max(load):.1f}", flush=True)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", metavar="NAME",
                        help=f"some of {', '.join(NAMES)}; all three by default")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in NAMES]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(NAMES)}")
    status = 0
    # one after another, so that no two plots' simulations share the cores
    for name in [name for name in NAMES if name in (args.names or NAMES)]:
        try:
            status |= 1 if run_one(name) else 0
        except (SimulationError, ValueError, OSError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
