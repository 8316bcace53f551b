"""Sampler decks on the front end's output, and the sampler's decision instant."""
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .measure import edges
from .spice import SimulationError, require_end
from .spice import run_stalled_again as run

PERIOD = 250e-12            # each sampler of a lane fires at 4 GHz
FIRST_RISE = 300e-12
CLOCK_EDGE = 15e-12
INPUT_EDGE = 10e-12
RETURN = 150e-12            # after a step, the input goes back in the reset half
CODE_CHANGE = -150e-12      # trim codes change after the previous decision
SOURCE_OHM = 200
TRIM_OHM = 1000
VCM_RATIO = 0.79
MAX_STEP = 2e-12
OPTIONS = ".option reltol=1e-3 abstol=1e-9 vntol=1e-5\n"
LOADED = ["inp", "inn", "clk", "trim_p", "trim_n", "q", "qb", "d", "db"]


@dataclass
class Cycle:
    """One sampler clock: the source's differential level, an optional step, the trim code."""
    before: float
    after: float = None
    step: float = 0.0
    code: int = 0


@dataclass
class Step:
    """A step at the sampler's input whose flip time marks `weight` of the sampling weight."""
    name: str
    before: float
    after: float

    @property
    def weight(self):
        return self.after / (self.after - self.before)


class Aperture(NamedTuple):
    """Decision instant after the sampler's clk pin crosses vdd/2, and the aperture width, in s."""
    center: float
    width: float


# source levels; the front end's damping halves them at the sampler's pins
STEPS = [Step("center_rise", -0.02, 0.02), Step("center_fall", 0.02, -0.02),
         Step("early_rise", -0.18, 0.02), Step("early_fall", 0.18, -0.02),
         Step("late_rise", -0.02, 0.18), Step("late_fall", 0.02, -0.18)]
BRACKET = (-40e-12, 65e-12)
ROUNDS = 5
POINTS = 2


def _pwl(changes, start, edge):
    """PWL text for a level that starts at `start` and changes at each (time, level)."""
    points, level = [(0.0, start)], start
    for time, new in changes:
        if new == level:
            continue
        if time <= points[-1][0]:
            raise ValueError(f"level change at {time * 1e12:.2f} ps is out of order")
        points += [(time, level), (time + edge, new)]
        level = new
    return " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in points)


def clock_rise(index):
    """Mid-rail time of the source clock's rise for cycle index."""
    return FIRST_RISE + index * PERIOD


def deck(corner, cells_text, cycles, flops=False, title="rx sampler"):
    """The front end's output driving a sampler with its trim and SR latch, one cycle a clock.

    The differential source drives the front end's coil ports through SOURCE_OHM a side.
    Returns the deck and its stop time.
    """
    vdd = corner.vdd
    vcm = VCM_RATIO * vdd
    stop = clock_rise(len(cycles)) + 50e-12
    for cycle in cycles:
        if cycle.after is not None and not -PERIOD + RETURN < cycle.step < RETURN - INPUT_EDGE:
            raise ValueError(f"step at {cycle.step * 1e12:.1f} ps leaves no room around the clock")

    changes = []
    for index, cycle in enumerate(cycles):
        if index:
            changes.append((clock_rise(index - 1) + RETURN, cycle.before))
        if cycle.after is not None:
            changes.append((clock_rise(index) + cycle.step, cycle.after))
    plus = _pwl([(t, vcm + v / 2) for t, v in changes], vcm + cycles[0].before / 2, INPUT_EDGE)
    minus = _pwl([(t, vcm - v / 2) for t, v in changes], vcm - cycles[0].before / 2, INPUT_EDGE)

    clock = []
    for index in range(len(cycles) + 1):
        rise = clock_rise(index) - CLOCK_EDGE / 2
        clock += [(rise, vdd), (rise + PERIOD / 2, 0.0)]

    lines = [f"{title}, {corner.name}", corner.header, cells_text, OPTIONS,
             "vdut vdut 0 {vdd}",
             "vfront vfront 0 {vdd}",
             "vaux vaux 0 {vdd}",
             "",
             "* clock through a kit buffer",
             f"vclock clock_source 0 pwl({_pwl(clock, 0.0, CLOCK_EDGE)})",
             "xclock 0 vaux clock_source clk BUFx4_ASAP7_75t_L",
             "",
             "* input through the front end",
             f"vinp source_p 0 pwl({plus})",
             f"vinn source_n 0 pwl({minus})",
             f"rinp source_p coil_p {{{SOURCE_OHM}*res_scale}}",
             f"rinn source_n coil_n {{{SOURCE_OHM}*res_scale}}",
             "xfront coil_p coil_n mid_p mid_n vfront inp inn vfront 0 rx_frontend",
             "* the source stands for the whole coil, so its middle ends need only a DC level",
             "rmid_p coil_p mid_p 100k",
             "rmid_n coil_p mid_n 100k",
             "",
             "* trim code"]
    for bit in range(6):
        levels = [(clock_rise(i) + CODE_CHANGE, vdd * ((c.code >> bit) & 1))
                  for i, c in enumerate(cycles)][1:]
        start = vdd * ((cycles[0].code >> bit) & 1)
        lines.append(f"vtrim{bit} trim_source{bit} 0 pwl({_pwl(levels, start, INPUT_EDGE)})")
        lines.append(f"rtrim{bit} trim_source{bit} trim{bit} {TRIM_OHM}")
    lines += ["",
              "xsampler inp inn clk trim_p trim_n q qb vdut 0 rx_sampler",
              "xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_p trim_n vdut 0 rx_trim",
              "xlatch q qb d db vdut 0 rx_srlatch"]
    lines += [f"cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in LOADED]
    if flops:
        lines += ["xflop_d 0 vaux clk d flop_d DFFHQNx1_ASAP7_75t_L",
                  "xflop_db 0 vaux clk db flop_db DFFHQNx1_ASAP7_75t_L"]
    lines += ["",
              ".save v(clk) v(inp) v(inn) v(q) v(qb) v(d) i(vdut)",
              f".tran 0.5p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p",
              ".end"]
    return "\n".join(lines) + "\n", stop


@dataclass
class Readout:
    """Per cycle: the sampler pin clock's rise, the step's mid-level time at the pins, the lean."""
    clock: np.ndarray
    step: np.ndarray
    lean: np.ndarray
    vdiff: np.ndarray


def read_cycles(raw, vdd, cycles):
    """Clock, step time and winning side of each cycle from a run of deck().

    The lean is +1 when q is above qb just before the clock falls, that is the side that is
    winning even if the decision is still resolving. The step time is where the pins' differential
    voltage crosses the middle of its levels just before and well after the source's step.
    """
    for name in ("time", "v(clk)", "v(inp)", "v(inn)", "v(q)", "v(qb)"):
        if name not in raw:
            raise SimulationError(f"sampler run: no {name}")
    time = np.asarray(raw["time"], dtype=float)
    if len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise SimulationError("sampler run: garbled time axis")
    clk = raw["v(clk)"]
    vdiff = raw["v(inp)"] - raw["v(inn)"]
    for wave in (clk, vdiff, raw["v(q)"], raw["v(qb)"]):
        if len(wave) != len(time) or not np.all(np.isfinite(wave)):
            raise SimulationError("sampler run: garbled waveform")

    rises = edges(time, clk, vdd / 2, rising=True)
    falls = edges(time, clk, vdd / 2, rising=False)
    count = len(cycles)
    rises = rises[rises > clock_rise(0) - PERIOD / 2]
    if len(rises) < count:
        raise SimulationError(f"sampler run: {len(rises)} clock rises for {count} cycles")
    rises = rises[:count]
    if np.any(np.abs(rises - clock_rise(np.arange(count))) > PERIOD / 4):
        raise SimulationError("sampler run: clock rises off the cycle grid")

    lean = np.zeros(count, dtype=int)
    step = np.full(count, np.nan)
    level = np.zeros(count)
    for i, cycle in enumerate(cycles):
        later = falls[falls > rises[i]]
        if len(later) == 0:
            raise SimulationError(f"sampler run: no clock fall after rise {i}")
        read = later[0] - 2e-12
        q = np.interp(read, time, raw["v(q)"])
        qb = np.interp(read, time, raw["v(qb)"])
        lean[i] = 1 if q > qb else -1
        level[i] = np.interp(rises[i], time, vdiff)
        if cycle.after is None:
            continue
        start = clock_rise(i) + cycle.step
        low, high = start - 2e-12, start + INPUT_EDGE + 25e-12
        middle = (np.interp(low, time, vdiff) + np.interp(high, time, vdiff)) / 2
        inside = (time >= low) & (time <= high)
        rising = cycle.after > cycle.before
        found = edges(time[inside], vdiff[inside], middle, rising=rising)
        if len(found) == 0:
            raise SimulationError(f"sampler run: no input step at the pins in cycle {i}")
        step[i] = found[0]
    return Readout(rises, step, lean, level)


def split(leans, early):
    """Index k such that probes before k decide `early` and the rest the opposite, and the misfits."""
    leans = np.asarray(leans)
    best = None
    for k in range(len(leans) + 1):
        misfits = int(np.sum(leans[:k] != early) + np.sum(leans[k:] != -early))
        if best is None or misfits < best[1]:
            best = (k, misfits)
    return best


def find_flips(probe, steps=STEPS, bracket=BRACKET, rounds=ROUNDS, points=POINTS):
    """Flip time of each step against the sampler's clock, by a bracketed search.

    probe takes a list of (step, source offset) and returns one (pin offset, lean) for each.
    A step long before the sampling instant must give the sign of its final level, a step long
    after it the sign of its first level; anything else fails. Returns {name: pin offset}.
    """
    known = {step.name: [] for step in steps}
    brackets = {step.name: list(bracket) for step in steps}
    for round_index in range(rounds):
        plan = []
        for step in steps:
            low, high = brackets[step.name]
            offsets = np.linspace(low, high, points + 2)
            if round_index:
                offsets = offsets[1:-1]
            plan += [(step, float(offset)) for offset in offsets]
        results = probe(plan)
        if len(results) != len(plan):
            raise SimulationError(f"{len(results)} probe results for {len(plan)} probes")
        for (step, offset), (pin, lean) in zip(plan, results):
            known[step.name].append((offset, pin, int(lean)))

        for step in steps:
            entries = sorted(known[step.name])
            leans = [entry[2] for entry in entries]
            early = int(np.sign(step.after))
            k, misfits = split(leans, early)
            if round_index == 0 and (leans[0] != early or leans[-1] != -early):
                raise SimulationError(f"{step.name}: no flip between {bracket[0] * 1e12:.0f} "
                                      f"and {bracket[1] * 1e12:.0f} ps")
            if misfits > 1 or k == 0 or k == len(entries):
                raise SimulationError(f"{step.name}: decisions do not flip once ({misfits} misfits)")
            brackets[step.name] = [entries[k - 1][0], entries[k][0]]
            known[step.name] = entries

    flips = {}
    for step in steps:
        entries = known[step.name]
        low, high = brackets[step.name]
        pins = [pin for offset, pin, _ in entries if offset in (low, high)]
        flips[step.name] = float(np.mean(pins))
    return flips


def aperture_from_flips(flips):
    """Centre (mid weight) and width (10 to 90 % of the weight) from the six flip times.

    Each figure averages a rising and a falling step, so the sampler's offset cancels to first order.
    """
    missing = [step.name for step in STEPS if step.name not in flips]
    if missing:
        raise SimulationError(f"no flip time for {', '.join(missing)}")
    if not all(np.isfinite(flips[step.name]) for step in STEPS):
        raise SimulationError("flip time is not a number")
    center = (flips["center_rise"] + flips["center_fall"]) / 2
    early = (flips["early_rise"] + flips["early_fall"]) / 2
    late = (flips["late_rise"] + flips["late_fall"]) / 2
    if not early < center < late:
        raise SimulationError(f"sampling weight out of order: 10 % at {early * 1e12:.2f} ps, "
                              f"50 % at {center * 1e12:.2f} ps, 90 % at {late * 1e12:.2f} ps")
    return center, late - early


def decision_instant(corner, cells_text, folder, tag="aperture"):
    """Aperture centre and width of the sampler, after its own clk pin crosses vdd/2.

    A step at the sampler's input is swept against the clock; where the decision flips, the
    step splits the sampling weight in the ratio of its levels (1:1 for the centre, 1:9 and
    9:1 for the width). Each of the five rounds is one transient of 14 cycles, 26 in the first.
    """
    probe = step_probe(corner, cells_text, folder, tag, 0.04, "sampler decision instant")
    return Aperture(*aperture_from_flips(find_flips(probe)))


def step_probe(corner, cells_text, folder, tag, level, title, held=None):
    """A probe for find_flips: one transient a plan, its steps after two cycles that hold +level
    and -level; each held decision, right or not, is appended to `held` when it is given."""
    runs = []

    def probe(plan):
        cycles = [Cycle(level), Cycle(-level)]
        cycles += [Cycle(step.before, step.after, offset) for step, offset in plan]
        text, stop = deck(corner, cells_text, cycles, title=title)
        name = f"{tag}{len(runs)}"
        raw = run(text, folder, name)
        require_end(raw, stop, name)
        runs.append(name)
        readout = read_cycles(raw, corner.vdd, cycles)
        if held is not None:
            held.extend([readout.lean[0] == 1, readout.lean[1] == -1])
        offsets = readout.step - readout.clock
        return list(zip(offsets[2:], readout.lean[2:]))

    return probe


# The input reversing inside the decision: the level at the clock, then a second lobe of the
# opposite sign, as the bit's own coil rings back after the first lobe. The level is 20 mV at the
# pins; the second lobe is a half to four times it. The model decides on the level at the aperture
# centre whatever the ratio, so each flip time against the centre says where the model is wrong.
REVERSAL_LEVEL = 0.04
REVERSAL_RATIOS = (0.5, 1.0, 2.0, 4.0)
REVERSAL_DELAYS = (10e-12, 20e-12, 30e-12)   # second lobe's arrival after the clk pin's crossing


def reversal_steps(level=REVERSAL_LEVEL, ratios=REVERSAL_RATIOS):
    """Both signs of each reversal as steps: before is the level at the clock, after the lobe."""
    steps = []
    for ratio in ratios:
        steps += [Step(f"reversal{ratio:g}_fall", level, -ratio * level),
                  Step(f"reversal{ratio:g}_rise", -level, ratio * level)]
    return steps


def reversal_flips(corner, cells_text, folder, tag="reversal", level=REVERSAL_LEVEL,
                   ratios=REVERSAL_RATIOS):
    """Held decisions and each ratio's flip time after the clk pin's crossing, in s.

    A reversal later than its ratio's flip time leaves the decision with the level at the clock.
    The first two cycles hold the level through the decision, one of each sign, and must decide it.
    Returns ({ratio: flip time, the mean of both signs}, held decisions right, held cycles).
    """
    held = []
    probe = step_probe(corner, cells_text, folder, tag, level, "sampler input reversal", held)
    flips = find_flips(probe, reversal_steps(level, ratios))
    found = {ratio: (flips[f"reversal{ratio:g}_fall"] + flips[f"reversal{ratio:g}_rise"]) / 2
             for ratio in ratios}
    return found, int(sum(held)), len(held)


def reversal_table(flips, center, delays=REVERSAL_DELAYS):
    """For each ratio and arrival: (the sampler keeps the level, the model keeps it)."""
    return {(ratio, delay): (delay > flip, delay > center)
            for ratio, flip in flips.items() for delay in delays}


def signed_code(code):
    """Trim code as a signed magnitude: bit 5 is the sign, set for positive."""
    magnitude = code & 31
    return magnitude if code & 32 else -magnitude


def trim_figures(trips):
    """LSB, range and steps of a full trim table {code: trip point in mV}.

    Codes are ordered -31 .. -1, -0, +0 .. +31. The two zeros sit half an LSB either side of
    zero, so the 64 codes make 63 equal steps.
    """
    if sorted(trips) != list(range(64)):
        raise ValueError("trim table needs all 64 codes")
    values = np.array([trips[code] for code in range(64)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("trim table holds a value that is not a number")
    ordered = np.array([trips[code] for code in list(range(31, -1, -1)) + list(range(32, 64))])
    steps = np.diff(ordered)
    return {"trim_lsb_mv": (trips[63] - trips[31]) / 63,
            "trim_range_mv": (trips[63] - trips[31]) / 2,
            "trim_reversals": int(np.sum(steps <= 0)),
            "trim_max_step_mv": float(np.max(steps)),
            "trim_min_step_mv": float(np.min(steps)),
            "trim_zero_mv": float(trips[0]),
            "trim_zero_signed_mv": float(trips[32])}


def resonance(freq, response):
    """Q and frequency of a coil-to-pins response at its -90 degree point.

    Q is the response there over its low-frequency value, which for a second-order low-pass is
    exactly its Q.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < 3 or len(freq) != len(response) or not np.all(np.isfinite(response)):
        raise SimulationError("front end response is missing or garbled")
    phase = np.unwrap(np.angle(response))
    below = np.nonzero(phase > -np.pi / 2)[0]
    if len(below) == 0 or below[-1] + 1 >= len(freq):
        raise SimulationError("no -90 degree point in the front end response")
    i = below[-1]
    f0 = np.interp(-np.pi / 2, [phase[i + 1], phase[i]], [freq[i + 1], freq[i]])
    return float(np.interp(f0, freq, np.abs(response)) / np.abs(response[0])), float(f0)


def settle_time(time, wave, start, tolerance):
    """Time from start until wave stays within tolerance of its last value."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) < 2 or len(wave) != len(time) or not np.all(np.isfinite(wave)):
        raise SimulationError("settling waveform is missing or garbled")
    if not time[0] <= start < time[-1]:
        raise SimulationError("settling starts outside the run")
    outside = np.nonzero((np.abs(wave - wave[-1]) > tolerance) & (time >= start))[0]
    return 0.0 if len(outside) == 0 else float(time[outside[-1]] - start)
