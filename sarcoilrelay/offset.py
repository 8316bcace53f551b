"""Sampler offset over mismatch seeds: offset_cal's trim search, then trip points, on transistors."""
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import kitcells, strobe
from .sampler import LOADED, OPTIONS, PERIOD, SOURCE_OHM, TRIM_OHM, VCM_RATIO
from .spice import SimulationError, require_end, run_stalled_again

SIGMA = 0.015
SEEDS = range(1, 51)
CELLS = ["rx_frontend", "rx_sampler", "rx_trim", "rx_srlatch"]
BUFFER = "BUFx4_ASAP7_75t_L"

# run timing: the first decision after the operating point warms the latch, the second is read
FIRST_RISE = 80e-12
CLOCK_EDGE = 15e-12
READ_BEFORE_FALL = 5e-12
MAX_STEP = 2e-12

# Operating point settings, tried in turn. Newton from a flat guess failed at some codes and gmin
# stepping met singular thermal nodes of idle devices at others. Source stepping in ten steps
# failed for about a fifth of the runs at fast, where thirty steps or gmin stepping converged.
OPERATING_POINT = ["noopiter gminsteps=0", "noopiter gminsteps=0 srcsteps=30", "noopiter",
                   "gminsteps=0", "gmin=1e-12"]
WORKERS = 4

# source levels; the front end passes about half of them to the sampler's pins
RAW_BRACKET = 0.32
RAW_STEPS = 8
TRIMMED_BRACKET = 0.04
TRIMMED_STEPS = 7


# offset_cal's search

def trim_code(value):
    """offset_cal's trim code for a search value: a negative value sets the sign bit and takes
    -1 - value as its magnitude, so the 64 codes follow one another in order of trip point."""
    if not -32 <= value <= 31:
        raise ValueError(f"search value {value} outside -32 to 31")
    return 32 | (-1 - value) if value < 0 else value


class TrimSearch:
    """One sampler's trim search, step by step as offset_cal runs it.

    Steps 0 and 1 read the sampler at both ends of the range. Equal readings flag the sampler out
    of range and park it at the end that its reading points to. Otherwise a sampler that reads
    high at the low end has its trim the other way round and its readings are taken inverted.
    Six halvings then find the lowest value that reads high.
    """
    STEPS = 8

    def __init__(self):
        self.step = 0
        self.low = self.high = 0
        self.at_low_end = False
        self.inverted = False
        self.out_of_range = False

    @property
    def done(self):
        return self.step >= self.STEPS

    @property
    def value(self):
        if self.done:
            return self.high
        if self.step == 0:
            return -32
        if self.step == 1:
            return 31
        return (self.low + self.high) >> 1

    @property
    def code(self):
        return trim_code(self.value)

    def read(self, reading):
        if self.done:
            raise ValueError("the search has finished")
        reading = bool(reading)
        if self.step == 0:
            self.at_low_end = reading
        elif self.step == 1:
            self.low, self.high = -32, 31
            self.inverted = self.at_low_end
            if self.at_low_end == reading:
                self.out_of_range = True
                self.high = -32 if reading else 31
        elif not self.out_of_range:
            value = self.value
            if reading != self.inverted:
                self.high = value
            else:
                self.low = value
        self.step += 1


# trip point at the pins

class Bisection:
    """Trip point of one sampler at a fixed code, bisecting the source level.

    A level whose decision leans high moves the upper end down, and the trip point is the middle
    of the pin levels seen at the last level of each sign. A run that never saw both signs has
    its trip point outside the bracket and gives no figure.
    """

    def __init__(self, bracket, steps):
        self.low, self.high = -bracket, bracket
        self.steps = steps
        self.step = 0
        self.pins_low = self.pins_high = None

    @property
    def done(self):
        return self.step >= self.steps

    @property
    def level(self):
        return (self.low + self.high) / 2

    def read(self, lean, pins):
        if self.done:
            raise ValueError("the bisection has finished")
        if lean > 0:
            self.high, self.pins_high = self.level, pins
        else:
            self.low, self.pins_low = self.level, pins
        self.step += 1

    @property
    def trip(self):
        if not self.done:
            raise ValueError("the bisection has not finished")
        if self.pins_low is None or self.pins_high is None:
            side = "below" if self.pins_low is None else "above"
            raise SimulationError(f"trip point {side} the bracket of +-{-self.low:.3g} V")
        return (self.pins_low + self.pins_high) / 2


# decks

@dataclass
class Probe:
    """One copy of a seed's receiver at a fixed trim code and source level."""
    seed: int
    code: int
    level: float


def library(cell_text):
    """The receiver's cells and the kit buffer, the buffer added when the netlist lacks it."""
    if not re.search(rf"(?im)^\.subckt\s+{BUFFER}\s", cell_text):
        cell_text += kitcells.netlist([BUFFER])
    return cell_text


def seed_cells(cell_text, seed):
    """Copies of the receiver's cells and the clock buffer named for a seed, every device with
    its own threshold offset."""
    blocks = []
    for index, cell in enumerate(CELLS + [BUFFER]):
        block = strobe.subcircuit(cell_text, cell)
        blocks.append(strobe.mismatched(block, f"{cell}_s{seed}", [seed, index], SIGMA))
    return "".join(blocks)


def read_time(index):
    """Read instant of decision index: just before the source clock falls."""
    return FIRST_RISE + index * PERIOD + PERIOD / 2 - READ_BEFORE_FALL


def deck(corner, cell_text, probes, title="sampler offset", op=OPERATING_POINT[0]):
    """Each probe's front end, sampler, trim and SR latch, clocked twice through its own buffer.

    The source stands for the muted Rx coil at the probe's level. Codes and levels are constant,
    so the operating point starts each copy settled, trim mirror included.
    """
    vdd = corner.vdd
    vcm = VCM_RATIO * vdd
    stop = read_time(1) + 5e-12
    clock = [(0.0, 0.0)]
    for index in range(2):
        rise = FIRST_RISE + index * PERIOD - CLOCK_EDGE / 2
        clock += [(rise, 0.0), (rise + CLOCK_EDGE, vdd),
                  (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + CLOCK_EDGE, 0.0)]
    points = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in clock)

    lines = [f"{title}, {corner.name}", corner.header, cell_text]
    lines += [seed_cells(cell_text, seed) for seed in sorted({probe.seed for probe in probes})]
    lines += [OPTIONS, f".option {op}",
              "vdut vdut 0 {vdd}",
              "vfront vfront 0 {vdd}",
              "vaux vaux 0 {vdd}",
              "vbits vbits 0 {vdd}",
              f"vclock clock_source 0 pwl({points})"]
    saves = []
    for k, probe in enumerate(probes):
        s = probe.seed
        lines += ["",
                  f"* probe {k}: seed {s}, code {probe.code}, level {probe.level * 1e3:.4f} mV",
                  f"xclock_{k} 0 vaux clock_source clk_{k} {BUFFER}_s{s}",
                  f"vinp_{k} source_p_{k} 0 {vcm + probe.level / 2:.7g}",
                  f"vinn_{k} source_n_{k} 0 {vcm - probe.level / 2:.7g}",
                  f"rinp_{k} source_p_{k} coil_p_{k} {{{SOURCE_OHM}*res_scale}}",
                  f"rinn_{k} source_n_{k} coil_n_{k} {{{SOURCE_OHM}*res_scale}}",
                  f"xfront_{k} coil_p_{k} coil_n_{k} mid_p_{k} mid_n_{k} vfront inp_{k} inn_{k} "
                  f"vfront 0 rx_frontend_s{s}",
                  f"rmid_p_{k} coil_p_{k} mid_p_{k} 100k",
                  f"rmid_n_{k} coil_p_{k} mid_n_{k} 100k"]
        for bit in range(6):
            rail = "vbits" if (probe.code >> bit) & 1 else "0"
            lines.append(f"rtrim{bit}_{k} {rail} trim{bit}_{k} {TRIM_OHM}")
        lines += [f"xsampler_{k} inp_{k} inn_{k} clk_{k} trim_p_{k} trim_n_{k} q_{k} qb_{k} vdut 0 "
                  f"rx_sampler_s{s}",
                  f"xtrim_{k} " + " ".join(f"trim{bit}_{k}" for bit in range(5, -1, -1))
                  + f" trim_p_{k} trim_n_{k} vdut 0 rx_trim_s{s}",
                  f"xlatch_{k} q_{k} qb_{k} d_{k} db_{k} vdut 0 rx_srlatch_s{s}"]
        lines += [f"cw_{net}_{k} {net}_{k} 0 {{0.15f*wire_scale}}" for net in LOADED]
        saves += [f"v(inp_{k})", f"v(inn_{k})", f"v(q_{k})", f"v(qb_{k})"]
    lines += ["",
              ".save v(clk_0) " + " ".join(saves),
              f".tran 0.5p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p",
              ".end"]
    return "\n".join(lines) + "\n", stop


def read_probes(raw, vdd, count):
    """Lean (+1 when q wins) and pin level of each probe's second decision."""
    time = np.asarray(raw["time"], dtype=float)
    for name in ["v(clk_0)"] + [f"v({node}_{k})" for k in range(count)
                                for node in ("inp", "inn", "q", "qb")]:
        if name not in raw or not np.all(np.isfinite(raw[name])):
            raise SimulationError(f"offset run: no clean {name}")
    clk = raw["v(clk_0)"]
    for index in range(2):
        if np.interp(read_time(index), time, clk) < 0.8 * vdd:
            raise SimulationError(f"offset run: the sampler clock is low at read {index}")
    rise = FIRST_RISE + PERIOD
    leans, pins, unresolved = [], [], 0
    for k in range(count):
        q = np.interp(read_time(1), time, raw[f"v(q_{k})"])
        qb = np.interp(read_time(1), time, raw[f"v(qb_{k})"])
        unresolved += abs(q - qb) < vdd / 2
        leans.append(1 if q > qb else -1)
        pins.append(float(np.interp(rise, time, raw[f"v(inp_{k})"] - raw[f"v(inn_{k})"])))
    return np.array(leans), np.array(pins), unresolved


def decide(corner, cell_text, probes, folder, name, workers=WORKERS):
    """Lean and pin level of every probe, one probe a run on parallel workers.

    One probe a run, because the operating point of a run of five probes at times failed source
    stepping as well, where each probe alone converged.
    """
    def one(index):
        for attempt, op in enumerate(OPERATING_POINT):
            text, stop = deck(corner, cell_text, [probes[index]], f"sampler offset {name}", op)
            try:
                raw = run_stalled_again(text, folder / f"probe{index}", f"{name}_op{attempt}")
                require_end(raw, stop, f"offset {name}")
            except SimulationError as error:
                failure = error
                continue
            return read_probes(raw, corner.vdd, 1)
        raise failure

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, range(len(probes))))
    leans = np.concatenate([result[0] for result in results])
    pins = np.concatenate([result[1] for result in results])
    return leans, pins, sum(result[2] for result in results)


# the whole run

@dataclass
class SeedResult:
    seed: int
    code: int
    out_of_range: bool
    inverted: bool
    raw: float
    trimmed: float


def calibrate(corner, cell_text, seeds, folder, workers=WORKERS, log=None):
    """offset_cal's search on every seed with the front end muted, the trip point at the trim's
    reset code (raw) and at the code found (trimmed), all seeds side by side in each round."""
    searches = {seed: TrimSearch() for seed in seeds}
    raws = {seed: Bisection(RAW_BRACKET, RAW_STEPS) for seed in seeds}
    trims = {}
    unresolved = 0
    for round_index in range(100):
        plan = []
        for seed in seeds:
            if not searches[seed].done:
                plan.append((searches[seed], Probe(seed, searches[seed].code, 0.0)))
            if not raws[seed].done:
                plan.append((raws[seed], Probe(seed, 0, raws[seed].level)))
            if searches[seed].done:
                trim = trims.setdefault(seed, Bisection(TRIMMED_BRACKET, TRIMMED_STEPS))
                if not trim.done:
                    plan.append((trim, Probe(seed, searches[seed].code, trim.level)))
        if not plan:
            break
        leans, pins, count = decide(corner, cell_text, [probe for _, probe in plan], folder,
                                    f"round{round_index}", workers)
        unresolved += count
        for (step, _), lean, level in zip(plan, leans, pins):
            if isinstance(step, TrimSearch):
                step.read(lean > 0)
            else:
                step.read(lean, level)
        if log:
            log(f"round {round_index}: {len(plan)} probes")
    else:
        raise SimulationError("offset run: the rounds did not finish")
    results = [SeedResult(seed, searches[seed].code, searches[seed].out_of_range,
                          searches[seed].inverted, raws[seed].trip, trims[seed].trip)
               for seed in seeds]
    return results, unresolved


def figures(results):
    """The bench's figures in mV from the per-seed results."""
    if not results:
        raise ValueError("no seeds")
    raw = np.array([r.raw for r in results]) * 1e3
    trimmed = np.array([r.trimmed for r in results]) * 1e3
    if not np.all(np.isfinite(raw)) or not np.all(np.isfinite(trimmed)):
        raise ValueError("an offset is not a number")
    return {"trimmed_max_mv": float(np.max(np.abs(trimmed))),
            "samples": len(results),
            "raw_sigma_mv": float(np.std(raw, ddof=1)) if len(raw) > 1 else 0.0,
            "raw_max_mv": float(np.max(np.abs(raw))),
            "raw_mean_mv": float(np.mean(raw)),
            "trimmed_mean_mv": float(np.mean(trimmed)),
            "out_of_range": sum(r.out_of_range for r in results),
            "inverted": sum(r.inverted for r in results)}
