"""Probe runs of the lane and the block benches that place the relay model in it."""
import numpy as np

from . import lane, measure, model, prbs, txcoil
from .spice import SimulationError, require_end
from .spice import run_stalled_again as run

THRESHOLD = 0.010           # sampler sensitivity used for the eye
EYE_BITS = 40
# Figures are read this long after the controller's first clock edge. The lane and second-hop
# decks hold their supplies on their running level until 1.6 ns after that edge
# (lane.held_start); released at start-up alone they sagged and recovered over about 5 ns once
# every transmitter started (package 1 nH into 2.5 nF of decoupling).
SUPPLY_SETTLE = 2e-9
PROBE_CODE = 32
LINE_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
TAU_SHARE = 0.4             # pulse width wanted, of a UI (50 ps at 8 Gb/s)


def settle_bits(corner):
    return int(np.ceil(SUPPLY_SETTLE / corner.ui))


def probe(corner, cells, ports, folder, tau):
    """The lane at the probe code with its aggressors quiet: every delay of the relay in place.

    It gives the eye at die 1's and die 2's sampler inputs after each launching clock edge, the
    strobe's delays from the controller's edge to die 1's comparator pulse, pulse to pulse a hop
    and pulse to rebuilt clock, the line and splitter at the probe code with their real driver,
    loads and supply, and each repeater die's mean supply.
    """
    settle = settle_bits(corner)
    setup = lane.LaneSetup(codes={1: PROBE_CODE, 2: PROBE_CODE}, tau=tau, aggressors=False,
                           bits=settle + EYE_BITS + 4)
    raw = run(lane.build(corner, setup, cells, ports), folder / "probe", "probe")
    require_end(raw, setup.stop, "probe run")
    after = setup.first_rise + settle * corner.ui
    time, vdd = raw["time"], corner.vdd

    # die 1 against the controller's edges, die 2 against die 1's own launching edges
    launches = measure.half_rate_edges(*clock_edges(raw, "v(clk0)", vdd))
    sent = prbs.prbs7(len(launches), setup.shift)
    eyes = {0: launched_eye(time, vdiff(raw, 1), launches, sent, corner, after)}
    rising, falling = clock_edges(raw, "v(xdie1.clk_e)", vdd)
    launches = measure.half_rate_edges(rising, falling)
    # clk_e rising sends the odd decision, falling the even one, as each stands on its SR latch
    relayed = [np.interp(edge, time, raw["v(xdie1.d_o)" if index % 2 == 0 else "v(xdie1.d_e)"])
               > vdd / 2 for index, edge in enumerate(launches)]
    eyes[1] = launched_eye(time, vdiff(raw, 2), launches, np.array(relayed, dtype=int), corner,
                           after)

    fire, relay, toggle = strobe_delays(raw, corner, after)
    line = {die: line_in_place(raw, die, corner, after) for die in (1, 2)}
    inside = time > after
    supplies = {die: float(np.mean(raw[f"v(vdd{die})"][inside])) for die in (1, 2)}
    return eyes, fire, relay, toggle, line, supplies


def vdiff(raw, die):
    return raw[f"v(xdie{die}.inp)"] - raw[f"v(xdie{die}.inn)"]


def clock_edges(raw, name, vdd):
    time = raw["time"]
    return (measure.edges(time, raw[name], vdd / 2, rising=True),
            measure.edges(time, raw[name], vdd / 2, rising=False))


def launched_eye(time, vdiff_, launches, bits, corner, after):
    """(centre, width) of the eye after each launching edge from `after` on; edge k sends bits[k]."""
    ui = corner.ui
    keep = (launches > after) & (launches + 2 * ui < time[-1])
    if keep.sum() < 24:
        raise SimulationError(f"only {keep.sum()} launches to read the eye from")
    offsets = np.arange(0.0, 2 * ui, ui / 125)
    window = measure.sampling_window(time, vdiff_, launches[keep], bits[:len(launches)][keep],
                                     THRESHOLD, offsets)
    if window.width <= 0:
        raise SimulationError("no open eye in the probe run")
    return window.center, window.width


def following(later, earlier, window):
    """For each time in later, its distance from the last time in earlier within `window` before it."""
    earlier = np.sort(earlier)
    gaps = []
    for time in later:
        before = earlier[(earlier < time) & (earlier > time - window)]
        if len(before):
            gaps.append(time - before[-1])
    if len(gaps) < 4:
        raise SimulationError("too few paired edges to read a delay from")
    return float(np.median(gaps))


def strobe_delays(raw, corner, after):
    """Controller edge to die 1's pulse, die 1's pulse to die 2's, pulse to rebuilt clock edges."""
    time, vdd, ui = raw["time"], corner.vdd, corner.ui
    edges = np.sort(np.concatenate(clock_edges(raw, "v(clk0)", vdd)))
    pulses = {}
    for die in (1, 2):
        found = measure.edges(time, raw[f"v(xdie{die}.spulse)"], vdd / 2, True)
        pulses[die] = found[found > after]
        if len(pulses[die]) < 8:
            raise SimulationError(f"die {die}: {len(pulses[die])} comparator pulses, too few")
    fire = following(pulses[1], edges, 2 * ui)
    relay = following(pulses[2], pulses[1], 2 * ui)
    toggles = []
    for index in range(2):
        toggles.append(np.mean([following(clock_edges(raw, f"v(xdie{die}.strobe)", vdd)[index],
                                          pulses[die], ui) for die in (1, 2)]))
    return fire, relay, tuple(toggles)


def line_in_place(raw, die, corner, after):
    """Line and splitter delays at the probe code, modulo one clock period (the line is longer)."""
    vdd = corner.vdd
    strobe_rise, strobe_fall = clock_edges(raw, f"v(xdie{die}.strobe)", vdd)
    even_rise, even_fall = clock_edges(raw, f"v(xdie{die}.clk_e)", vdd)
    odd_rise, _ = clock_edges(raw, f"v(xdie{die}.clk_o)", vdd)
    period = 2 * corner.ui
    return model.LineDelays(following(even_rise[even_rise > after], strobe_rise, period),
                            following(even_fall[even_fall > after], strobe_fall, period),
                            following(odd_rise[odd_rise > after], strobe_fall, period))


def line_delays(corner, cells, folder, codes=LINE_CODES):
    """dly_line and clk_split at a few codes, linearly filled in between (the line is near linear)."""
    from .delayline import line_table

    table = line_table(corner, cells, folder / "line", codes)
    measured = sorted(table)
    filled = {}
    for part in ("even_rise", "even_fall", "odd_rise"):
        values = np.interp(model.CODES, measured, [getattr(table[code], part) for code in measured])
        for code, value in zip(model.CODES, values):
            filled.setdefault(code, {})[part] = float(value)
    return {code: model.LineDelays(**parts) for code, parts in filled.items()}


def line_shifts(nominal, in_place, period):
    """Each part of the line in place less its nominal delay at the same code, within half a
    period: {part: shift}."""
    return {part: float(model.wrap(getattr(in_place, part) - getattr(nominal, part), period))
            for part in ("even_rise", "even_fall", "odd_rise")}


def tau_tap(corner, cells, folder):
    """The tap whose pulse width is nearest TAU_SHARE of a UI, with every tap's width.

    The logic will set the tap from the die's own delay-line calibration; until then the bench
    measures the taps at the corner.
    """
    _, widths = txcoil.tap_widths(corner, cells, folder / "taps")
    return txcoil.nearest_tap(widths, TAU_SHARE * corner.ui), widths
