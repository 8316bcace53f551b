"""Block benches that give the relay model its parameters at one corner."""
import functools
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import delayline, dqstrim, kitcells, lane, sampler, spice, txcoil
from .blocks import line_shifts
from .model import LineDelays, wrap
from .relay import CODES, Parameters, launched_eye
from .spice import ROOT, SimulationError, require_end
from .spice import run_stalled_again as run

RESPONSE_STEP = 2e-12
RESPONSE_SPAN = 1.0e-9          # a pulse's ring is below a millivolt after eight UI
# PRBS7 bits a pulse-response run sends after settling. Refitting the 127-bit runs of the lane
# bench at slow (make lane on commit 5048c90) over their first 64 bits moved each response by at
# most 1.9 mV (peaks 96.1 and 32.4 mV), inside the fit's own rms residual of 0.8 to 2.7 mV; the
# runs are 80 bits, not 143.
RESPONSE_BITS = 64
LINE_CODES = [0, 9, 18, 27, 36, 45, 54, 63]
TRIM_CODES = [0, 31, 63]
# the output noise is what is read, so any of the coil's induced sources serves as the input
NOISE_BAND = ".noise v(inp,inn) vemf_pL{coil}o dec 20 10meg 100g"
STROBE_RUNS = (0, 1)            # the strobe bench's first two runs: comparator seeds 1 to 4
KIT_EXTRA = ["DFFHQNx1_ASAP7_75t_L"]
NEIGHBOUR_FLOOR = 1e-3          # neighbour couplings below this share of the signal are left out
CHANNEL = ROOT / "spice/channel/lane_ch.sp"


@functools.lru_cache
def bench(name):
    """A bench script's module, for its deck builders and readers."""
    folder = str(ROOT / "benches")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# pulse responses

def pulse_response(time, voltage, launches, bits, step=RESPONSE_STEP, span=RESPONSE_SPAN):
    """Least-squares pulse response p and offset c with v(t) = sum_j s_j p(t - L_j) + c.

    p is linear between grid points `step` apart over `span` from the launch, s_j is +1 for a one
    and -1 for a zero. Samples are taken every `step` from one span after the first launch to
    the last launch, so that each has every launch that reaches it. Returns (p, c, rms residual).
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    launches = np.asarray(launches, dtype=float)
    signs = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if len(launches) != len(signs) or len(launches) < 16:
        raise ValueError(f"{len(launches)} launches and {len(signs)} bits: need 16 or more of each")
    if np.any(np.diff(launches) <= 0):
        raise ValueError("launches must increase")
    samples = np.arange(launches[0] + span, launches[-1], step)
    if len(samples) < 4 * span / step or samples[-1] > time[-1] or samples[0] < time[0]:
        raise ValueError("the waveform does not cover enough launches for the response")
    columns = int(round(span / step)) + 1
    matrix = np.zeros((len(samples), columns + 1))
    matrix[:, -1] = 1.0
    rows = np.arange(len(samples))
    for launch, sign in zip(launches, signs):
        position = (samples - launch) / step
        index = np.floor(position).astype(int)
        fraction = position - index
        inside = (index >= 0) & (index < columns - 1)
        # one launch touches each row once, so plain fancy-index adds are exact here
        matrix[rows[inside], index[inside]] += sign * (1 - fraction[inside])
        matrix[rows[inside], index[inside] + 1] += sign * fraction[inside]
    target = np.interp(samples, time, voltage)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution[:-1], float(solution[-1]), float(np.sqrt(np.mean(residual ** 2)))


def launched(raw, name, corner):
    """Bridge launches of one transmitter: start of each up or dn pulse, its bit, and the launch
    delays from the rising and falling clock edges at tx_pulse."""
    time, vdd = raw["time"], corner.vdd
    edges, rising = txcoil.clock_edges(time, raw[f"v(clk_{name})"], vdd)
    edges, rising = edges[2:-3], rising[2:-3]
    found = txcoil.pulses(time, raw[f"v(up_{name})"], raw[f"v(dn_{name})"], edges, vdd, corner.ui)
    starts = np.array([start for _, start, _ in found])
    bits = np.array([int(up) for up, _, _ in found])
    delays = starts - edges
    return starts, bits, float(np.median(delays[rising])), float(np.median(delays[~rising]))


def hop_run(corner, cells, ports, folder, tap, part):
    """The rxpeak deck with its signal or its aggressor transmitters alone, probes saved."""
    quiet = {"signal": "aggressor", "aggressor": "signal"}[part]
    return bench("rxpeak").simulate(corner, cells, ports, folder, tap, part, probes=True,
                                    bits=RESPONSE_BITS, **{quiet: False})[0]


def hop_responses(runs, corner):
    """Pulse responses at the sampler pins of both hops of the rxpeak deck, and the aggressors'."""
    found = {}
    for tx, _, rx, _, other, _ in bench("rxpeak").HOPS:
        for part, name in (("signal", tx), ("aggressor", other)):
            raw = runs[part]
            starts, bits, rise, fall = launched(raw, name, corner)
            vdiff = raw[f"v(inp_{rx})"] - raw[f"v(inn_{rx})"]
            response, _, residual = pulse_response(raw["time"], vdiff, starts, bits)
            found[(part, rx)] = {"response": response, "residual": residual, "launch": (rise, fall)}
    return found


def neighbour_shares(channel, receiver, transmitter):
    """Voltage each neighbour lane's transmitter induces in the receiver, over the signal's.

    A receiver cut at its middle turn is two windings in series, so a transmitter T induces in it
    the sum over the windings w of k(T, w) sqrt(L_T L_w).
    """
    couplings, inductances = {}, {}
    for line in Path(channel).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("K"):
            couplings[frozenset(word.lower() for word in words[1:3])] = float(words[3])
        elif len(words) == 4 and words[0].upper().startswith("L"):
            inductances[words[0].lower()] = float(words[3])
    windings = [name for name in inductances if re.fullmatch(rf"l{receiver}[oi]?", name)]
    if not windings:
        raise SimulationError(f"{channel}: no winding of {receiver}")

    def induced(source):
        if source not in inductances:
            raise SimulationError(f"{channel}: no inductor {source}")
        return sum(couplings.get(frozenset((source, winding)), 0.0)
                   * np.sqrt(inductances[source] * inductances[winding]) for winding in windings)

    signal = induced(f"l{transmitter}")
    if not signal:
        raise SimulationError(f"{channel}: no coupling from {transmitter} to {receiver}")
    shares = []
    for source in sorted(inductances):
        if re.fullmatch(r"lnb\d_\d", source):
            share = induced(source) / signal
            if abs(share) >= NEIGHBOUR_FLOOR:
                shares.append(float(share))
    return shares


# sampler

def sampler_figures(corner, cells, folder):
    """Decision instant, trip point at trim code 0, trim step, sensitivity and pin noise."""
    bench_sampler = bench("sampler")
    instant = sampler.decision_instant(corner, cells, folder)
    gain = bench_sampler.source_gain(corner, cells, folder)
    trips = bench_sampler.measure_trim(corner, cells, gain, folder, TRIM_CODES)
    decisions = bench_sampler.measure_decisions(corner, cells, gain, trips[0] * 1e-3, folder)
    if decisions["sensitivity_mv"] is None:
        raise SimulationError("the sampler missed a decision at its largest test amplitude")
    lsb = (trips[63] - trips[31]) / 63 * 1e-3
    text = bench_sampler.frontend_deck(corner, cells, True,
                                       NOISE_BAND.format(coil=bench_sampler.RX_COIL))
    text = re.sub(r"(?m)^\.save .*\n", "", text)
    raw = spice.run(text, folder, "noise")
    noise = pin_noise(raw["frequency"].real, raw["onoise_spectrum"].real)
    return {"decision": instant.center, "offset": trips[0] * 1e-3 + 0.5 * lsb, "trim_lsb": lsb,
            "sensitivity": decisions["sensitivity_mv"] * 1e-3, "noise": noise}


def pin_noise(frequency, spectrum):
    """rms voltage of a noise density (V/sqrt(Hz)) over its band."""
    frequency, spectrum = np.asarray(frequency, dtype=float), np.asarray(spectrum, dtype=float)
    if len(frequency) < 8 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(spectrum)):
        raise SimulationError("noise spectrum missing or garbled")
    return float(np.sqrt(np.trapezoid(spectrum ** 2, frequency)))


# line and strobe

def line_tables(corner, cells, folder):
    """Every delay of dly_line and clk_split over the 64 codes, linear between the codes run."""
    table = delayline.line_table(corner, cells, folder, LINE_CODES)
    measured = sorted(table)
    filled = {}
    for name in ("even_rise", "even_fall", "odd_rise", "line_rise", "line_fall"):
        values = [getattr(table[code], name) for code in measured]
        filled[name] = [float(value) for value in np.interp(range(CODES), measured, values)]
    return filled


def strobe_run(corner, cells, ports, folder, tap, run_index):
    """One run of the strobe bench's deck: two comparators of their own seeds through two hops."""
    strobe = bench("strobe")
    seeds = [strobe.SEEDS[2 * run_index], strobe.SEEDS[2 * run_index + 1]]
    text, stop, segments, first = strobe.build(corner, cells, ports, run_index, seeds, tap)
    raw = run(text, Path(folder) / f"run{run_index}", "strobe")
    require_end(raw, stop, f"strobe run {run_index}")
    return strobe.analyse(raw, corner, segments, first)


def strobe_hop(runs):
    """Fire, hop latency, toggle delays and duty transfer, averaged over strobe runs.

    The duty transfer is the second hop's, which has a repeater die on either side. Its gain and
    added spacing are the means over the runs' comparator seeds, so the model's hop is a typical
    one; single seeds spread either side of it, and the strobe bench reports the worst.
    """
    complete = [found for found in runs if len(found["latency"]) == 2 and 2 in found["gain"]]
    if not complete:
        raise SimulationError("no strobe run reached die 2 on every pulse")
    mean = lambda values: float(np.mean(values))
    skew = mean([value for found in complete for value in found["skew"]])
    to_clock = mean([value for found in complete for value in found["to_clock"]])
    return {"fire": mean([found["origin"] + found["latency"][0] for found in complete]),
            "relay": mean([found["latency"][1] for found in complete]),
            "toggle_rise": to_clock - skew / 2, "toggle_fall": to_clock + skew / 2,
            "duty_gain": mean([found["gain"][2] for found in complete]),
            "duty_added": mean([found["added"][2] for found in complete])}


# all of them

def measure_parameters(corner, folder, generated_by, workers=2, tap=None):
    """Every block figure of the relay model at this corner, simulated now, `workers` at once.

    The driver's tap is the one nearest 0.4 UI unless `tap` is given with its widths as
    (tap, widths)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = corner.cells(folder)
    sampler_cells = cells
    if corner.netlist is None:
        kit = folder / "kit_extra.sp"
        kit.write_text(kitcells.netlist(KIT_EXTRA))
        sampler_cells += f".include {kit}\n"
    ports = lane.channel_ports(CHANNEL)

    with ThreadPoolExecutor(workers) as pool:
        if tap is None:
            tap = pool.submit(txcoil.tap_widths, corner, cells, folder / "taps").result()
        tap, widths = tap
        samplers = pool.submit(sampler_figures, corner, sampler_cells, folder / "sampler")
        runs = {part: pool.submit(hop_run, corner, cells, ports, folder / "hops", tap, part)
                for part in ("signal", "aggressor")}
        lines = pool.submit(line_tables, corner, cells, folder / "line")
        strobes = [pool.submit(strobe_run, corner, cells, ports, folder / "strobe", tap, index)
                   for index in STROBE_RUNS]
        trim = pool.submit(dqstrim.measure, corner, cells, folder / "trim")
        responses = hop_responses({part: job.result() for part, job in runs.items()}, corner)
        samplers, lines = samplers.result(), lines.result()
        strobe = strobe_hop([job.result() for job in strobes])
        trim = trim.result()

    hops = bench("rxpeak").HOPS
    first_rx, (relay_tx, relay_rx) = hops[0][2], (hops[1][0], hops[1][2])
    signal = [responses[("signal", hop[2])] for hop in hops]
    parameters = Parameters(
        corner=corner.name, ui=corner.ui, temperature=corner.temp, generated_by=generated_by,
        response_step=RESPONSE_STEP,
        first_hop=[float(v) for v in responses[("signal", first_rx)]["response"]],
        relay_hop=[float(v) for v in responses[("signal", relay_rx)]["response"]],
        aggressor=[float(v) for v in responses[("aggressor", relay_rx)]["response"]],
        neighbours=neighbour_shares(CHANNEL, relay_rx, relay_tx),
        launch_rise=float(np.mean([item["launch"][0] for item in signal])),
        launch_fall=float(np.mean([item["launch"][1] for item in signal])),
        line_codes=LINE_CODES, **samplers, **lines, **strobe,
        trim_delays=[float(delay) for delay in trim["delays"]],
        sources={"tau_tap": tap, "tau": widths[tap], "trim_delays": "dqs_trim bench, rising edge",
                 "trim_step": trim["step"],
                 "fit_residual": {f"{part} {rx}": item["residual"]
                                  for (part, rx), item in responses.items()}})
    parameters.check()
    return parameters


# the model in the lane

def placed_in_lane(parameters, probe, threshold, probe_code):
    """The model's delays moved to agree with a quiet run of the transistor lane.

    The block benches each have their own supply, loads and comparators of their own seeds, so the
    model's absolute timing is taken from the lane's probe run at `probe_code`: the strobe's fire,
    hop and toggle delays, the line at that code (the table keeps its code-to-code steps) and each
    hop's eye after its launching edge (the responses keep their shape). Everything the lane gives
    modulo a UI, or a period for the line, is placed within half of one of the model's own figure.
    `probe` is what sarcoilrelay.blocks.probe returns; die 1's line stands for both dies.
    """
    p = parameters
    ui, period = p.ui, 2 * p.ui
    eyes, fire, relay, toggle, line, _ = probe
    moved = {"fire": p.fire + float(wrap(fire - p.fire, ui)),
             "relay": p.relay + float(wrap(relay - p.relay, ui)),
             "toggle_rise": p.toggle_rise + float(wrap(toggle[0] - p.toggle_rise, ui)),
             "toggle_fall": p.toggle_fall + float(wrap(toggle[1] - p.toggle_fall, ui))}

    # line: rising parts follow clk_e rising, falling ones clk_e falling
    in_place = line[1]
    follows = {"even_rise": "even_rise", "line_rise": "even_rise", "even_fall": "even_fall",
               "line_fall": "even_fall", "odd_rise": "odd_rise"}
    nominal = LineDelays(p.even_rise[probe_code], p.even_fall[probe_code], p.odd_rise[probe_code])
    shifts = line_shifts(nominal, in_place, period)
    for name, part in follows.items():
        moved[name] = [delay + shifts[part] for delay in getattr(p, name)]

    # data: each hop's eye centre after its launching edge
    launch = (p.launch_rise + p.launch_fall) / 2
    skews = []
    for hop, response in enumerate((p.first_hop, p.relay_hop)):
        centre, _ = launched_eye(response, p.response_step, ui, launch, threshold)
        skews.append(float(wrap(eyes[hop][0] - centre, ui)))
    moved["launch_rise"] = p.launch_rise + skews[1]
    moved["launch_fall"] = p.launch_fall + skews[1]
    moved["source_skew"] = p.source_skew + skews[0] - skews[1]

    sources = dict(p.sources)
    sources["placed_in_lane_ps"] = {
        "fire": (moved["fire"] - p.fire) * 1e12, "relay": (moved["relay"] - p.relay) * 1e12,
        "toggle_rise": (moved["toggle_rise"] - p.toggle_rise) * 1e12,
        "toggle_fall": (moved["toggle_fall"] - p.toggle_fall) * 1e12,
        **{f"line_{part}": shift * 1e12 for part, shift in shifts.items()},
        "first_hop_data": skews[0] * 1e12, "relay_hop_data": skews[1] * 1e12}
    placed = replace(p, **moved, sources=sources)
    placed.check()
    return placed


def placed_on_window(parameters, probe, threshold, probe_code):
    """The model's delays moved to agree with a quiet run of the second-hop deck at `probe_code`.

    The deck's one data hop runs from die 1 to die 2, so the strobe's fire and hop delays, the
    toggle delays and the line at the probe code are die 2's, and the relay hop's eye is placed
    after die 1's own launching edges. Die 1 launches on its own clock and line, which differ
    from die 2's by a few ps, so that difference goes into the launch delays. `probe` is what
    sarcoilrelay.window.probe_figures returns.
    """
    p = parameters
    ui, period = p.ui, 2 * p.ui
    dies, line = probe["dies"], probe["line"]
    moved = {"fire": p.fire + float(wrap(probe["fire"] - p.fire, period)),
             "relay": p.relay + float(wrap(probe["relay"] - p.relay, period)),
             "toggle_rise": p.toggle_rise + float(wrap(dies[2]["toggle"][0] - p.toggle_rise, ui)),
             "toggle_fall": p.toggle_fall + float(wrap(dies[2]["toggle"][1] - p.toggle_fall, ui))}

    # line: rising parts follow clk_e rising, falling ones clk_e falling
    follows = {"even_rise": "even_rise", "line_rise": "even_rise", "even_fall": "even_fall",
               "line_fall": "even_fall", "odd_rise": "odd_rise"}
    nominal = LineDelays(p.even_rise[probe_code], p.even_fall[probe_code], p.odd_rise[probe_code])
    shifts = line_shifts(nominal, line[2], period)
    for name, part in follows.items():
        moved[name] = [delay + shifts[part] for delay in getattr(p, name)]

    # die 1's clk_e edges after its own pulses, less die 2's
    own = {die: (dies[die]["toggle"][0] + line[die].even_rise,
                 dies[die]["toggle"][1] + line[die].even_fall) for die in (1, 2)}
    apart = [float(wrap(own[1][k] - own[2][k], period)) for k in (0, 1)]

    # data: the relay hop's eye centre after die 1's launching edge
    launch = (p.launch_rise + p.launch_fall) / 2
    centre, _ = launched_eye(p.relay_hop, p.response_step, ui, launch, threshold)
    skew = float(wrap(probe["eye"][0] - centre, ui))
    moved["launch_rise"] = p.launch_rise + skew + apart[0]
    moved["launch_fall"] = p.launch_fall + skew + apart[1]

    sources = dict(p.sources)
    sources["placed_on_window_ps"] = {
        "fire": (moved["fire"] - p.fire) * 1e12, "relay": (moved["relay"] - p.relay) * 1e12,
        "toggle_rise": (moved["toggle_rise"] - p.toggle_rise) * 1e12,
        "toggle_fall": (moved["toggle_fall"] - p.toggle_fall) * 1e12,
        **{f"line_{part}": shift * 1e12 for part, shift in shifts.items()},
        "relay_hop_data": skew * 1e12, "die1_clock_rise": apart[0] * 1e12,
        "die1_clock_fall": apart[1] * 1e12}
    placed = replace(p, **moved, sources=sources)
    placed.check()
    return placed
