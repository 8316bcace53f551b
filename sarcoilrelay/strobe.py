"""Strobe relay figures: toggles per pulse, hop latency, duty transfer and re-arm margin."""
import re
from collections import namedtuple

import numpy as np

from .spice import SimulationError

Spacings = namedtuple("Spacings", "start before after")

LOBE_SEARCH = 110e-12        # first-lobe peak, before the comparator's pulse edge
SECOND_LOBE = 60e-12         # second lobe, after the first-lobe peak
TRIM_MID = 8                 # dqs_trim code that reset sets, and the code of the untrimmed cell
TRIM_CODES = 16


def subcircuit(text, name):
    """The .subckt block of `name` from a netlist, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?", text,
                      re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no .subckt {name} in the netlist")
    return re.sub(r"\n\+\s*", " ", match.group(0))


def mismatched(block, name, seed, sigma):
    """A copy of a subcircuit under a new name, each N device with its own threshold offset."""
    rng = np.random.default_rng(seed)
    lines = []
    for line in block.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            line = f".subckt {name} " + " ".join(words[2:])
        elif word.startswith(".ends"):
            line = f".ends {name}"
        elif word.startswith("n"):
            # the kit's netlists end device lines with a $ comment, which would swallow the shift
            line = line.split("$")[0].rstrip() + f" delvtrand={rng.normal(0.0, sigma):.5f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def trim_ties(code, high, low):
    """The four code nets of a dqs_trim, most significant first, tied to `high` or `low`."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
            or not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code {code!r} is not 0 to {TRIM_CODES - 1}")
    return " ".join(high if (code >> bit) & 1 else low for bit in (3, 2, 1, 0))


def path_cells(text, name, seed=None, sigma=0.0):
    """The comparator and its two trims as subcircuits `name`, `name`_hi and `name`_lo.

    Without a seed the copies are nominal; with one, every device of all three draws its own
    threshold offset, the trims from streams of their own so that the comparator's draw stays
    that of the seed.
    """
    hyst = subcircuit(text, "dqs_hyst")
    trim = subcircuit(text, "dqs_trim")
    if seed is None:
        return (mismatched(hyst, name, 0, 0.0) + mismatched(trim, f"{name}_hi", 0, 0.0)
                + mismatched(trim, f"{name}_lo", 0, 0.0))
    return (mismatched(hyst, name, seed, sigma) + mismatched(trim, f"{name}_hi", [seed, 1], sigma)
            + mismatched(trim, f"{name}_lo", [seed, 2], sigma))


def path(prefix, cell, nets, code, vdd, vss):
    """Instances of a comparator and its trims: the pulse that ends the high phase through the
    trim at `code`, the other through the one at mid-code.

    `nets` are the comparator's inp, inn, rst, tau[1], tau[0], pulse, clk and clkb.
    """
    inp, inn, rst, tau1, tau0, pulse, clk, clkb = nets
    hi, lo = f"{prefix}fire_hi", f"{prefix}fire_lo"
    return (f"x{prefix}hyst {inp} {inn} {rst} {tau1} {tau0} {prefix}trimmed_hi {prefix}trimmed_lo"
            f" {hi} {lo} {pulse} {clk} {clkb} {vdd} {vss} {cell}\n"
            f"x{prefix}trim_hi {hi} {trim_ties(code, vdd, vss)} {prefix}trimmed_hi {vdd} {vss}"
            f" {cell}_hi\n"
            f"x{prefix}trim_lo {lo} {trim_ties(TRIM_MID, vdd, vss)} {prefix}trimmed_lo {vdd} {vss}"
            f" {cell}_lo\n")


def input_gates(block, pin, net, rails, prefix):
    """The gates that `pin` of a subcircuit drives, as loads on `net`: each device whose gate is
    the pin, its drain and source tied to its body. `rails` maps the cell's supply pins to nets."""
    lines = []
    for line in block.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("n") or words[2] != pin:
            continue
        body = rails.get(words[4])
        if body is None:
            raise ValueError(f"{words[0]}: body {words[4]} is not one of {sorted(rails)}")
        lines.append(" ".join([f"N{prefix}{words[0][1:]}", body, net, body, body, *words[5:]]))
    if not lines:
        raise SimulationError(f"no gate on pin {pin} in the subcircuit")
    return "\n".join(lines) + "\n"


def unowned_edges(strobes, edges, window):
    """Output edges that no strobe pulse accounts for, such as those of a start-up.

    Each strobe pulse owns the first edge not yet owned from window[0] to window[1] after it.
    Fails if a strobe pulse owns none, since a dead output would otherwise count as clean.
    """
    strobes, edges = _times(strobes, "strobes"), _times(edges, "edges")
    low, high = window
    if len(strobes) == 0:
        raise SimulationError("no strobe pulses to own the output edges")
    owned = np.zeros(len(edges), dtype=bool)
    for time in strobes:
        near = np.nonzero(~owned & (edges - time >= low) & (edges - time <= high))[0]
        if len(near) == 0:
            raise SimulationError(f"no output edge {low * 1e12:.0f} to {high * 1e12:.0f} ps after"
                                  f" the strobe pulse at {time * 1e12:.0f} ps")
        owned[near[0]] = True
    return int(np.sum(~owned))


def staircase(levels, start, spacing, lobe, plateau):
    """PWL points of first lobes, each followed by a plateau at one of `levels`.

    `lobe` is (height, width); each lobe rises over 12 ps and falls to its plateau over 6 ps.
    Returns the times, the values and the (start, level) of every plateau.
    """
    height, width = lobe
    times, values, steps = [0.0], [0.0], []
    for index, level in enumerate(levels):
        begin = start + index * spacing
        edge = begin + width + 6e-12
        times += [begin, begin + 12e-12, begin + width, edge, edge + plateau,
                  edge + plateau + 10e-12]
        values += [0.0, height, height, level, level, 0.0]
        steps.append((edge, level))
    return np.array(times), np.array(values), steps


def _times(values, name):
    times = np.sort(np.asarray(values, dtype=float))
    if times.ndim != 1 or np.any(~np.isfinite(times)):
        raise ValueError(f"{name}: not a list of finite times")
    return times


def follow(inputs, outputs, window):
    """Delay from each input to the first output within `window` after it (nan if none)."""
    inputs, outputs = _times(inputs, "inputs"), _times(outputs, "outputs")
    delays = np.full(len(inputs), np.nan)
    index = np.searchsorted(outputs, inputs, side="right")
    for k, (time, found) in enumerate(zip(inputs, index)):
        if found < len(outputs) and outputs[found] - time <= window:
            delays[k] = outputs[found] - time
    return delays


def latency(inputs, outputs, window, cluster=3e-12, least=0.5):
    """The delay from input to output edges, as the densest cluster of their differences.

    `window` is the (shortest, longest) delay to consider, or the longest alone. Every
    difference inside it is a candidate; the one with the most others within `cluster` of it
    wins and the median of its cluster is returned. When the delay comes near the pulse spacing,
    outputs also follow the next input by a nearly fixed time, so the window must start well
    above zero. Fails unless the fraction `least` of the inputs, and at least two, take part.
    """
    inputs, outputs = _times(inputs, "inputs"), _times(outputs, "outputs")
    low, high = (0.0, window) if np.isscalar(window) else window
    differences = (outputs[None, :] - inputs[:, None]).ravel()
    differences = differences[(differences > low) & (differences < high)]
    if len(differences) == 0:
        raise SimulationError(f"no output edge {low * 1e12:.0f} to {high * 1e12:.0f} ps after "
                              f"any input")
    counts = np.array([np.sum(np.abs(differences - value) <= cluster) for value in differences])
    best = differences[np.argmax(counts)]
    members = differences[np.abs(differences - best) <= cluster]
    if len(members) < max(2, least * len(inputs)):
        raise SimulationError(f"only {len(members)} of {len(inputs)} edges answered "
                              f"{best * 1e12:.0f} ps later")
    return float(np.median(members))


def hop_window(inputs, outputs, bounds, ui):
    """The span of delays, one UI wide, about the delay from the first input to the first output
    after it.

    A hop with its trims takes longer than a UI, so every output also lies a UI after the input
    before its own, as densely. The first pulse of a run has no input before it, so its delay
    picks the right one. `bounds` is what a hop may take at all.
    """
    inputs, outputs = _times(inputs, "inputs"), _times(outputs, "outputs")
    if len(inputs) == 0:
        raise SimulationError("no input pulses")
    after = outputs[outputs > inputs[0]]
    if len(after) == 0 or not bounds[0] <= after[0] - inputs[0] <= bounds[1]:
        raise SimulationError(f"no output pulse {bounds[0] * 1e12:.0f} to "
                              f"{bounds[1] * 1e12:.0f} ps after the first input")
    first = after[0] - inputs[0]
    return first - ui / 2, first + ui / 2


def pair(inputs, outputs, delay, tolerance):
    """For each output, the input closest to `delay` before it (nan beyond `tolerance`)."""
    inputs, outputs = _times(inputs, "inputs"), _times(outputs, "outputs")
    sources = np.full(len(outputs), np.nan)
    if len(inputs) == 0:
        return sources
    for k, out in enumerate(outputs):
        nearest = inputs[np.argmin(np.abs(inputs + delay - out))]
        if abs(nearest + delay - out) <= tolerance:
            sources[k] = nearest
    return sources


def toggle_errors(pulses, toggles, delay, ui, start, stop):
    """Extra and missing toggles of a rebuilt clock against the pulses that should toggle it.

    Every pulse in [start, stop) expects exactly one clock edge within half a UI of `delay`
    after it. A pulse with none counts as missing, and every further edge, or an edge in that
    span that no pulse expects, counts as extra.
    """
    pulses, toggles = _times(pulses, "pulses"), _times(toggles, "toggles")
    owned = pulses[(pulses >= start) & (pulses < stop)]
    if len(owned) < 2:
        raise SimulationError(f"{len(owned)} pulses to count toggles against")
    expected = owned + delay
    span = toggles[(toggles >= expected[0] - ui / 2) & (toggles < expected[-1] + ui / 2)]
    claimed = np.zeros(len(span), dtype=bool)
    missing = 0
    for time in expected:
        near = np.nonzero(~claimed & (np.abs(span - time) < ui / 2))[0]
        if len(near) == 0:
            missing += 1
            continue
        claimed[near[np.argmin(np.abs(span[near] - time))]] = True
    return int(np.sum(~claimed)), missing


def opening_pulses(pulses, rising, delay, tolerance):
    """The pulses that a rising edge of the rebuilt clock answers, `delay` later."""
    sources = pair(pulses, rising, delay, tolerance)
    return np.unique(sources[np.isfinite(sources)])


def high_spacings(inputs, outputs, openers, delay, tolerance):
    """Spacing after each opening output pulse, beside the spacing of the inputs behind the pair.

    A hop passes the strobe's duty on as the spacing of consecutive pulses. For every output
    pulse that opens a high phase of the rebuilt clock, the next output pulse is taken, each
    is paired with its input `delay` earlier, and both spacings are returned.
    """
    inputs, outputs = _times(inputs, "inputs"), _times(outputs, "outputs")
    starts, before, after = [], [], []
    for opener in _times(openers, "openers"):
        following = outputs[outputs > opener]
        if len(following) == 0:
            continue
        pair_out = np.array([opener, following[0]])
        sources = pair(inputs, pair_out, delay, tolerance)
        if np.all(np.isfinite(sources)) and sources[1] > sources[0]:
            starts.append(sources[0])
            before.append(sources[1] - sources[0])
            after.append(pair_out[1] - pair_out[0])
    return Spacings(np.array(starts), np.array(before), np.array(after))


def duty_transfer(spacings, low, high, nominal):
    """Gain of the high time from the `low` to the `high` duty segment, and the time added at
    `nominal`.

    Each argument after the spacings is a (start, stop) window on the input pulse times.
    """
    means = []
    for start, stop in (low, high, nominal):
        keep = (spacings.start >= start) & (spacings.start < stop)
        if np.sum(keep) < 1:
            raise SimulationError(f"no high phase starts in {start * 1e9:.3f} to "
                                  f"{stop * 1e9:.3f} ns")
        means.append((spacings.before[keep].mean(), spacings.after[keep].mean()))
    (in_low, out_low), (in_high, out_high), (in_nominal, out_nominal) = means
    if abs(in_high - in_low) < 1e-12:
        raise SimulationError("the input high time does not change between the duty segments")
    return (out_high - out_low) / (in_high - in_low), out_nominal - in_nominal


def second_lobe_minima(time, vdiff, fires):
    """Most negative input in the second lobe of each pulse that the comparator fired on.

    The first lobe's peak is looked for in the LOBE_SEARCH before the fire edge, and the second
    lobe in the SECOND_LOBE after that peak.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if time.ndim != 1 or time.shape != vdiff.shape or len(time) < 2:
        raise ValueError("time and vdiff must be 1-D and of one length")
    minima = []
    for fire in _times(fires, "fires"):
        lobe = (time >= fire - LOBE_SEARCH) & (time <= fire)
        if not np.any(lobe):
            continue
        peak = time[lobe][np.argmax(vdiff[lobe])]
        second = (time > peak) & (time <= peak + SECOND_LOBE)
        if np.any(second):
            minima.append(vdiff[second].min())
    if not minima:
        raise SimulationError("no second lobe found after any fire edge")
    return np.array(minima)


def rearm_level(steps, released, slack=2.0):
    """Re-arm level from a staircase of plateaus, each after a first lobe that fired the comparator.

    `steps` lists (start, level) from the highest level down, the last far below any re-arm
    level. The comparator lets go of a plateau the sooner the deeper it lies, and the timer
    lets it go anyway, so a plateau counts as re-arming it when `released` (its internal output
    falling) comes within `slack` times the delay at the deepest plateau. Returns the mean of
    the highest level that re-armed and the lowest that did not.
    """
    released = _times(released, "released")
    levels = np.array([level for _, level in steps], dtype=float)
    if len(levels) < 3 or np.any(np.diff(levels) >= 0):
        raise ValueError("the staircase must fall, from its highest plateau down")
    delays = []
    for start, level in steps:
        after = released[released >= start]
        if len(after) == 0:
            raise SimulationError(f"the comparator never let go after the "
                                  f"{level * 1e3:.0f} mV plateau")
        delays.append(after[0] - start)
    delays = np.array(delays)
    rearmed = delays <= slack * delays[-1]
    if rearmed.all() or not rearmed.any():
        raise SimulationError(f"the staircase does not bracket the re-arm level "
                              f"({int(rearmed.sum())} of {len(rearmed)} plateaus re-armed)")
    top, bottom = levels[rearmed].max(), levels[~rearmed].min()
    if top >= bottom:
        raise SimulationError("a plateau re-armed the comparator above one that did not")
    return 0.5 * (top + bottom)


def worst_gain(gains):
    """The gain farthest from one."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or len(gains) == 0 or np.any(~np.isfinite(gains)):
        raise ValueError("gains: not a list of finite values")
    return float(gains[np.argmax(np.abs(gains - 1.0))])


def worst_added(added):
    """The added time of largest size, with its sign."""
    added = np.asarray(added, dtype=float)
    if added.ndim != 1 or len(added) == 0 or np.any(~np.isfinite(added)):
        raise ValueError("added: not a list of finite values")
    return float(added[np.argmax(np.abs(added))])


def high_time(rising, falling, start, period):
    """Mean high time of a clock over its rising edges from `start` on, each to the next fall."""
    rising = _times(rising, "rising")
    highs = follow(rising[rising >= start], falling, period)
    highs = highs[np.isfinite(highs)]
    if len(highs) == 0:
        raise SimulationError(f"no complete high phase after {start * 1e9:.3f} ns")
    return float(highs.mean())


def line_cal_trim(high, steps, period, line_delay):
    """The trim code that the logic's line_cal finds, on a die whose high time at mid-code is
    `high`, with the delay line parked at `line_delay`.

    `steps` is dqs_trim's delay at each of the 16 codes. The trim lengthens the high phase by its
    delay over mid-code's. As the code steps from 0, a flop on the clock's rising edge reads the
    line's output high once the low time is shorter than the line delay, and a flop on its falling
    edge once the high time is longer. The first turn of each to high past code 0 is kept, and the
    code is their midpoint, rounded down. Returns None when either turn is missing, where the
    logic flags a fault and keeps mid-code.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (TRIM_CODES,) or np.any(~np.isfinite(steps)):
        raise ValueError(f"steps: needs one finite delay for each of {TRIM_CODES} codes")
    if not (np.isfinite(high) and 0 < high < period and 0 < line_delay < period):
        raise ValueError("high time and line delay must lie inside the period")
    highs = high + steps - steps[TRIM_MID]
    rise = (period - highs) < line_delay
    fall = highs > line_delay
    turns = []
    for reading in (rise, fall):
        found = np.nonzero(~reading[:-1] & reading[1:])[0]
        if len(found) == 0:
            return None
        turns.append(int(found[0]) + 1)
    return (turns[0] + turns[1]) >> 1
