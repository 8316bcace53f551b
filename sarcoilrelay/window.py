"""Second-hop deck: die 1 launches PRBS7 on its own delayed strobe, die 2 samples at a swept code."""
from collections import namedtuple
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import blocks, deck, lane, measure, parallel, prbs, relay
from .model import LineDelays
from .spice import SimulationError, read_raw, require_end
from .spice import run_stalled_again as run

LEVELS = deck.LEVELS + ["spice/die_launch.sp"]
LAUNCH_CODE = blocks.PROBE_CODE     # die 1's code, held through the sweep
AGGRESSOR = ("dq4bt", 4)            # the transmitter two dies above die 2's receiver
PHASES = 8
# the deck's aggressor runs on the controller's clock, not at a code; the model places it
# against its launch at mid-code
DECK_AGGRESSOR_CODE = relay.CODES // 2
SOURCE_OHM = 1e3
IDLE_OHM = 70                       # the idle bridge's path, a side
WINDOW_BITS = 127
# bits run past the settling and the bits compared: with 12, every code run on commit 106c3c5 gave
# 139 or 140 decisions at die 2 against the 127 compared, so 4 still leave a few to spare
TRAILING_BITS = 4
# die 1's SR latch inputs: a sampler output falls this long after its clock rises and is
# precharged high again this long after the clock falls
RZ_DECIDE = 20e-12
RZ_RELEASE = 10e-12
EDGE = 15e-12
# Sources without breakpoints let the step grow to its maximum between edges, so the maximum is
# 3 ps, not the 4 ps the deck had with PWL sources: over 4 ns at slow, die 2's clock edges then sat
# 3.2 ps after those of a 0.5 ps reference run, as they did with PWL sources at 4 ps (3.1 ps), for
# 0.52 of the CPU.
MAX_STEP = 3e-12

# Coils outside the hop. Die 1's DQ receive coil ends in a front end that is on, as in the lane.
# The Rx coil nested round a coil that transmits in a write is damped or cut as the lane decides.
# Transmit coils end in resistors of the idle bridge's path, since a bridge that never fires
# costs as much to evaluate as one that does.
RECEIVING = {"dq1ar": 1}
WRITE_TRANSMITTERS = {"dq0at": 0, "dq2ct": 2, "dq3at": 3, "qs2t2": 2, "qs4t0": 4, "qs5t1": 5}
IDLE_COILS = {"dq0at": 0, "dq1at": 1, "dq2ct": 2, "dq3at": 3, "qs2t2": 2, "qs4t0": 4, "qs5t1": 5}
LAUNCH_SITES = ("dq1bt", "dq1br", "qs1r0", "qs1t0", "qs1t1", "qs1r1")
SAMPLE_SITES = ("dq2br", "dq2bt", "qs2r1", "qs2t1")

Span = namedtuple("Span", "low high width centre")
CodeRun = namedtuple("CodeRun", "code errors bits eye sampler_window retries")
Window = namedtuple("Window", "low high width centre inferred outside")


@dataclass
class WindowSetup(lane.LaneSetup):
    launch: tuple = None             # die 1's clk_e and clk_o rising edges, each in [0, 2 UI)
    phase: int = 0                   # aggressor clock, in UI/8 after the controller's
    aggressor_on: bool = True
    first_bit: int = 0               # PRBS7 index die 1 launches first


def front_ends():
    """Every front end outside the hop: {Rx coil: (die, rxen net)}."""
    found = {name: (die, f"vdd{die}") for name, die in RECEIVING.items()}
    for name, die in WRITE_TRANSMITTERS.items():
        found[lane.nested_rx(name)] = (die, lane.nested_enable(name, die))
    return found


def strobe_transmitter(setup):
    """The controller's strobe transmitter, one pulse of the same polarity on every clock edge."""
    tau = lane.code_nets(setup.tau, 0, 2)
    return ("* controller die: strobe transmitter only\n"
            "xbclk vss0 vdd0 clk_src clk0 BUFx4_ASAP7_75t_L\n"
            f"xstrobe0 vdd_dqs0 vdd_dqs0 clk0 {tau} {lane.coil('qs0t0')} {lane.coil('qs0r0')}"
            f" {lane.nested_enable('qs0t0', 0)} vdd_dqs0 vss0 die_aggressor\n")


def rz_levels(bits, rises, period, vdd, one):
    """One sampler output as die 1's SR latch sees it: low for a clock's high phase after each rise
    whose bit is `one`, precharged high otherwise. Returns the PWL's times and values."""
    times, values = [0.0], [vdd]
    for bit, rise in zip(bits, rises):
        if bit != one or rise <= 0:
            continue
        fall = rise + RZ_DECIDE
        release = rise + period / 2 + RZ_RELEASE
        times += [fall, fall + EDGE, release, release + EDGE]
        values += [vdd, 0.0, 0.0, vdd]
    return times, values


def launch_data(corner, setup):
    """PRBS7 into die 1's SR latches through a source R, as its samplers would hand it over.

    The even latch takes bit 2k on clk_e's rise k and the odd latch bit 2k + 1 on the clk_o rise
    that follows, and each bit leaves on the opposite clk_e edge. A one pulls qb low, a zero q.
    Without a launch phase both inputs stay high and the latches hold.
    """
    vdd, period = corner.vdd, 2 * corner.ui
    text = ""
    for side in ("e", "o"):
        if setup.launch is None:
            pair = (([0.0], [vdd]), ([0.0], [vdd]))
        else:
            count = int(np.ceil(setup.stop / period)) + 2
            bits = prbs.prbs7(2 * count, setup.first_bit)[0 if side == "e" else 1::2]
            first = setup.launch[0 if side == "e" else 1]
            rises = first + period * np.arange(count)
            pair = (rz_levels(bits, rises, period, vdd, 0), rz_levels(bits, rises, period, vdd, 1))
        for net, (times, values) in zip((f"q_{side}", f"qb_{side}"), pair):
            text += deck.pwl(f"vl{net}", f"l{net}_s", "vss1", times, values)
            text += f"rl{net} l{net}_s l{net} {SOURCE_OHM:g}\n"
    return text


def sources(corner, setup):
    ui, period, vdd, stop = corner.ui, 2 * corner.ui, corner.vdd, setup.stop
    text = "* controller clock through a kit buffer\n"
    text += deck.clock_pwl("vclk", "clk_src", "vss0", period, setup.first_rise, stop, vdd)

    # die 1's neighbours send on die 1's own launching edges once they are known
    text += "* neighbour lanes of dies 1 and 2, and the aggressor: data and clocks through a source R\n"
    aggressor_die = AGGRESSOR[1]
    for die in (1, 2, aggressor_die):
        first = setup.first_rise
        if die == 1 and setup.launch is not None:
            first = setup.launch[0] + period * np.ceil((setup.first_rise - setup.launch[0]) / period)
        if die == aggressor_die:
            first += setup.phase * ui / PHASES
        resistance = SOURCE_OHM if die == aggressor_die else SOURCE_OHM / lane.SHARED
        text += deck.clock_pwl(f"vnbclk{die}", f"nbclk{die}_s", f"vss{die}", period, first, stop, vdd)
        text += f"rnbclk{die} nbclk{die}_s nbclk{die} {resistance:g}\n"
        if die == aggressor_die:
            if setup.aggressor_on:
                text += lane.data_pair(f"ag{die}", die, prbs.prbs7(setup.bits, 40 + 11 * die), first,
                                       period, vdd, resistance)
        elif setup.neighbours:
            text += lane.data_pair(f"nb{die}", die, prbs.prbs7(setup.bits, 16 + 21 * die), first,
                                   period, vdd, resistance)

    text += "* die 1's SR latch inputs\n" + launch_data(corner, setup)
    return text + lane.resets(corner, setup)


def idle_coils():
    text = "* coils outside the hop\n"
    for name, (die, enable) in front_ends().items():
        text += (f"xidle_{name} {lane.coil(name)} {enable} ip_{name} in_{name} vdd{die} vss{die}"
                 f" rx_frontend\n"
                 f"cw_ip_{name} ip_{name} vss{die} {{0.15f*wire_scale}}\n"
                 f"cw_in_{name} in_{name} vss{die} {{0.15f*wire_scale}}\n")
    for name, die in IDLE_COILS.items():
        text += (f"ridle_{name}_p c_{name}_p vss{die} {{{IDLE_OHM}*res_scale}}\n"
                 f"ridle_{name}_n c_{name}_n vss{die} {{{IDLE_OHM}*res_scale}}\n")
    # the controller's seven other coils, in parallel on one pair
    text += (f"ridle_nb0_p c_nb0_p vss0 {{{IDLE_OHM / lane.SHARED:g}*res_scale}}\n"
             f"ridle_nb0_n c_nb0_n vss0 {{{IDLE_OHM / lane.SHARED:g}*res_scale}}\n")
    return text


def aggressor(setup):
    name, die = AGGRESSOR
    tau = lane.code_nets(setup.tau, die, 2)
    nested = f"{lane.coil(lane.nested_rx(name))} {lane.nested_enable(name, die)}"
    if setup.aggressor_on:
        return (f"* aggressor\nxagg_{name} ag{die}e ag{die}o nbclk{die} {tau} {lane.coil(name)}"
                f" {nested} vdd{die} vss{die} die_aggressor\n")
    return (f"* aggressor, quiet\nxagg_{name} vss{die} vss{die} vdd{die} {lane.coil(name)}"
            f" vdd{die} vss{die} tx_hbridge\n"
            f"xaggrx_{name} {nested} agrx_{name}_p agrx_{name}_n vdd{die} vss{die} rx_frontend\n")


def dies(setup):
    tau = {die: lane.code_nets(setup.tau, die, 2) for die in (1, 2)}
    text = strobe_transmitter(setup)
    text += ("* die 1: strobe relay and clock rebuild, PRBS7 launch\n"
             f"xdie1 {' '.join(lane.coil(name) for name in LAUNCH_SITES)}\n"
             f"+ {lane.code_nets(setup.codes[1], 1)} {tau[1]} rst1 lq_e lqb_e lq_o lqb_o"
             f" {lane.nested_enable('qs1t1', 1)}\n"
             f"+ vdd_rx1 vdd_clk1 vdd_tx1 vdd_dqs1 vdd_nb1 vdd1 vss1 die_launch"
             f"{lane.strobe_trim_parameter(setup, 1, 'die_launch')}\n")
    trim_even, trim_odd = setup.trims[2]
    text += ("* die 2: DQ3 and strobe receive at the swept code\n"
             f"xdie2 {' '.join(lane.coil(name) for name in SAMPLE_SITES)}\n"
             f"+ {lane.code_nets(setup.codes[2], 2)}\n"
             f"+ {lane.code_nets(trim_even, 2)} {lane.code_nets(trim_odd, 2)}\n"
             f"+ {tau[2]} rst2 vdd_rx2 vdd_clk2 vdd_tx2 vdd_dqs2 vdd_nb2 vdd2 vss2 die_sample"
             f"{lane.strobe_trim_parameter(setup, 2, 'die_sample')}\n")
    if setup.neighbours:
        text += "* the other seven DQ transmitters of dies 1 and 2\n"
        for die in (1, 2):
            text += (f"xlanes{die} {lane.coil(f'nb{die}')} nbclk{die} nb{die}e nb{die}o {tau[die]}"
                     f" vdd_nb{die} vss{die} die_lanes\n")
    return text + aggressor(setup) + idle_coils()


SAVES = (["v(clk0)", "v(vdd1)", "v(vdd2)", f"v(xagg_{AGGRESSOR[0]}.up)", f"v(xagg_{AGGRESSOR[0]}.dn)"]
         + [f"v(xdie1.{net})" for net in ("clk_e", "clk_o", "d_e", "d_o", "strobe", "spulse")]
         + [f"v(xdie2.{net})" for net in ("inp", "inn", "clk_e", "clk_o", "d_e", "d_o", "strobe",
                                          "spulse")])


def build(corner, setup, cells_text, channel_ports):
    if setup.stop is None:
        setup.stop = setup.first_rise + setup.bits * corner.ui + 200e-12
    text = (f"second-hop window deck, {corner.name}, {corner.rate_gbps:g} Gb/s, codes "
            f"{setup.codes[1]} and {setup.codes[2]}, aggressor phase {setup.phase}\n")
    text += corner.header + cells_text + lane.OPTIONS
    if setup.held is None:
        setup.held = setup.first_rise + lane.HELD_AFTER
    text += lane.supplies(corner, setup) + sources(corner, setup) + dies(setup)
    text += lane.channel_instance(channel_ports)
    saves = SAVES if setup.aggressor_on else [name for name in SAVES if "xagg" not in name]
    text += ".save " + " ".join(saves) + "\n"
    text += f".tran 1p {setup.stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p\n.end\n"
    # nominal devices, so parallel ones merge: 1,347 transistors become 1,031, and a code's run
    # over 4 ns at typical took 56 CPU s instead of 63 with every saved node within 0.1 mV
    return parallel.reduced(deck.without_breakpoints(text))


def run_counted(text, folder, name):
    """One deck run, rerun under the fallback solver settings while its time step collapses.

    Returns the raw file and the reruns it took. Reruns left in the folder by an earlier bench are
    removed first.
    """
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"{name}_retry*"):
        old.unlink()
    raw = run(text, folder, name)
    return raw, len(list(folder.glob(f"{name}_retry*.log")))


# readings

def launch_phase(raw, corner, after):
    """Die 1's clk_e and clk_o rising edges folded into one clock period, from a run's last edges."""
    time, period = raw["time"], 2 * corner.ui
    found = []
    for side in ("e", "o"):
        rising = measure.edges(time, raw[f"v(xdie1.clk_{side})"], corner.vdd / 2, rising=True)
        rising = rising[rising > after]
        if len(rising) < 4:
            raise SimulationError(f"die 1's clk_{side} rose {len(rising)} times after the start")
        folded = np.mod(rising[-4:] - rising[-1], period)
        folded = np.where(folded > period / 2, folded - period, folded)
        found.append(float(np.mod(rising[-1] + np.mean(folded), period)))
    even, odd = found
    return even, even + float(np.mod(odd - even, period))


def aggressor_launch(raw, corner, after):
    """Where the aggressor's bridge starts to drive, modulo a UI from the controller's clock edges.

    The pulses count from `after` on, each against the last clk0 edge before it.
    """
    time, vdd, ui = raw["time"], corner.vdd, corner.ui
    name = AGGRESSOR[0]
    starts = np.sort(np.concatenate([measure.edges(time, raw[f"v(xagg_{name}.{net})"], vdd / 2, True)
                                     for net in ("up", "dn")]))
    starts = starts[starts > after]
    clock = np.sort(np.concatenate(blocks.clock_edges(raw, "v(clk0)", vdd)))
    if len(starts) < 4 or len(clock) < 4:
        raise SimulationError(f"the aggressor drove {len(starts)} pulses against {len(clock)} clock edges")
    return circular_mean(starts - clock[0], ui)


def circular_mean(times, period):
    """Mean of times taken modulo period, in [0, period)."""
    angles = 2 * np.pi * np.asarray(times, dtype=float) / period
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(np.mod(mean * period / (2 * np.pi), period))


def launches(raw, corner):
    """Die 1's launching edges in time order and the bit each one sends."""
    time, vdd = raw["time"], corner.vdd
    rising, falling = blocks.clock_edges(raw, "v(xdie1.clk_e)", vdd)
    edges = measure.half_rate_edges(rising, falling)
    # clk_e rising sends the odd latch's bit, falling the even one's
    bits = [int(np.interp(edge, time, raw["v(xdie1.d_o)" if index % 2 == 0 else "v(xdie1.d_e)"])
                > vdd / 2) for index, edge in enumerate(edges)]
    return edges, np.array(bits, dtype=int)


def strobe_timing(raw, corner, after):
    """The strobe as the relay model counts it, from a run's comparator pulses and rebuilt clocks.

    A die's rising pulse is the one its rebuilt clock rises on. Returns the controller's rising
    clk0 edge to die 1's rising pulse and die 1's to die 2's, both within one clock period, and
    for each die its spacing (falling pulse less rising pulse, less a UI) and toggle delays
    (rising pulse to clock rise, falling pulse to clock fall).
    """
    time, vdd, ui = raw["time"], corner.vdd, corner.ui
    period = 2 * ui
    found = {}
    for die in (1, 2):
        pulses = measure.edges(time, raw[f"v(xdie{die}.spulse)"], vdd / 2, True)
        pulses = pulses[pulses > after]
        if len(pulses) < 16:
            raise SimulationError(f"die {die}: {len(pulses)} comparator pulses, too few")
        rises, falls = blocks.clock_edges(raw, f"v(xdie{die}.strobe)", vdd)
        rising = np.array([pulses[pulses < edge][-1] for edge in rises[rises > pulses[0]]
                           if np.any((pulses < edge) & (pulses > edge - ui))])
        rising = rising[rising < pulses[-1]]
        if len(rising) < 8:
            raise SimulationError(f"die {die}: {len(rising)} comparator pulses start a clock rise")
        falling = np.array([pulses[pulses > pulse][0] for pulse in rising])
        found[die] = {"rising": rising, "spacing": float(np.median(falling - rising)) - ui,
                      "toggle": (blocks.following(rises[rises > after], rising, ui),
                                 blocks.following(falls[falls > after], falling, ui))}
    controller = measure.edges(time, raw["v(clk0)"], vdd / 2, True)
    fire = blocks.following(found[1]["rising"], controller, period)
    relay_delay = circular_mean(found[2]["rising"] - found[1]["rising"][0], period)
    return fire, relay_delay, found


def probe_figures(raw, corner, after):
    """Everything the relay model is placed on, from the quiet probe run at the probe code."""
    fire, relay_delay, dies_ = strobe_timing(raw, corner, after)
    edges, bits = launches(raw, corner)
    eye = blocks.launched_eye(raw["time"], blocks.vdiff(raw, 2), edges, bits, corner, after)
    line = {die: blocks.line_in_place(raw, die, corner, after) for die in (1, 2)}
    return {"eye": eye, "fire": fire, "relay": relay_delay, "dies": dies_, "line": line,
            "launch_errors": measure.align_bits(bits[edges > after]).errors}


def sampler_window(raw, corner, after, decision, sent, centre):
    """Eye at die 2's sampler inputs against its samplers' own instants, as the lane reads it.

    Each instant is held to the bit whose eye centre lies nearest it.
    """
    time = raw["time"]
    edges, bits = sent
    instants = np.array([edge for edge, _ in lane.sampler_edges(raw, 2, corner.vdd, after)])
    instants = instants + decision
    instants = instants[(instants + corner.ui < time[-1]) & (instants - corner.ui > time[0])]
    nearest = np.abs(instants[:, None] - (edges[None, :] + centre)).argmin(axis=1)
    offsets = np.arange(-corner.ui / 2, corner.ui / 2, corner.ui / 125)
    vdiff = blocks.vdiff(raw, 2)
    window = measure.sampling_window(time, vdiff, instants, bits[nearest], blocks.THRESHOLD, offsets)
    return window.width, -window.center


def code_run(raw_path, code, corner, stop, after, count=WINDOW_BITS, decision=0.0, retries=0):
    """One code's run read from its raw file; a missing or short file raises."""
    return code_result(read_raw(raw_path), code, corner, stop, after, count, decision, retries)


def code_result(raw, code, corner, stop, after, count=WINDOW_BITS, decision=0.0, retries=0):
    """Errors over count bits at die 2 from one code's run, with the eye at die 2.

    A run that stopped early, or fewer than count decisions, raises. An eye closed at die 2's
    pins reads as zero width, and the errors decide the code either way.
    """
    require_end(raw, stop, f"code {code}")
    bits, _ = lane.decisions(raw, 2, corner, after)
    if len(bits) < count:
        raise SimulationError(f"code {code}: only {len(bits)} decisions at die 2")
    found = measure.align_bits(bits[:count])
    sent = launches(raw, corner)
    try:
        eye = blocks.launched_eye(raw["time"], blocks.vdiff(raw, 2), sent[0], sent[1], corner, after)
        window = sampler_window(raw, corner, after, decision, sent, eye[0])
    except SimulationError:
        eye, window = (float("nan"), 0.0), (0.0, float("nan"))
    return CodeRun(code, found.errors, found.bits, eye, window, retries)


def tally(runs):
    """Codes run and the reruns they took. A code that stalled and ran again counts once."""
    codes = {}
    for found in runs:
        if found.code in codes:
            raise ValueError(f"code {found.code} was run twice")
        codes[found.code] = found.retries
    return len(codes), sum(codes.values())


# window from the codes

def line_time(line, code):
    """Delay of the line and splitter at a code, the mean of the even and odd sampler clocks."""
    return 0.5 * (line[code].even_rise + line[code].odd_rise)


def passing_spans(passed):
    """Runs of consecutive passing codes, [(first, last)], from a list of 64 booleans."""
    spans = []
    for code, ok in enumerate(passed):
        if ok and spans and spans[-1][1] == code - 1:
            spans[-1][1] = code
        elif ok:
            spans.append([code, code])
    return [tuple(span) for span in spans]


def predicted_span(passed, line):
    """The model's window among its passing codes: of the widest spans (within one code), the one
    nearest mid-line, so that both edges have codes to search."""
    spans = passing_spans(passed)
    if not spans:
        return Span(None, None, 0.0, float("nan"))
    longest = max(last - first for first, last in spans)
    first, last = min((span for span in spans if span[1] - span[0] >= longest - 1),
                      key=lambda span: abs(0.5 * (span[0] + span[1]) - 31.5))
    low, high = line_time(line, first), line_time(line, last)
    return Span(first, last, high - low, 0.5 * (low + high))


def bracket(tried, outward):
    """One edge's search so far: ('bracketed', pass, fail), ('gap', pass, fail), ('out', pass) or
    ('in', fail).

    tried maps each code this edge ran to whether it passed, and outward is -1 for the low edge
    and +1 for the high one. The search walks outward from the innermost code it ran: when that
    one failed the edge lies further in, whatever passed beyond it, and otherwise the edge is the
    first failing code past it. A code that passes beyond a failing one is not in the window.
    """
    if not tried:
        raise ValueError("an edge with no code run")
    order = sorted(tried, key=lambda code: code * outward)
    if not tried[order[0]]:
        return ("in", order[0])
    last = order[0]
    for code in order[1:]:
        if not tried[code]:
            kind = "bracketed" if code == last + outward else "gap"
            return (kind, last, code)
        last = code
    return ("out", last)


def next_codes(tried, outward, count):
    """The next codes of an edge not bracketed yet, at most count, none already run, all on the
    line; empty for a bracketed edge."""
    state = bracket(tried, outward)
    if state[0] == "bracketed":
        return []
    if state[0] == "gap":
        _, passed, failed = state
        between = list(range(passed + outward, failed, outward))
        if len(between) > count:
            between = [between[int(round(k * (len(between) - 1) / (count - 1)))] for k in range(count)]
        codes = between
    elif state[0] == "out":
        codes = [state[1] + outward * k for k in range(1, count + 1)]
    else:
        codes = [state[1] - outward * k for k in range(1, count + 1)]
    return [code for code in dict.fromkeys(codes) if 0 <= code <= 63 and code not in tried]


def measured_window(low_tried, high_tried, line, ui):
    """The error-free window between the two bracketed edges, with the codes inferred inside it
    and the codes that passed outside it, beyond a failing code of an edge.

    Raises ValueError when an edge is not bracketed, when a failing code lies between the edges,
    or when the edges lie a UI or more apart (two copies of the eye, not one window).
    """
    low, high = bracket(low_tried, -1), bracket(high_tried, 1)
    for name, state in (("low", low), ("high", high)):
        if state[0] != "bracketed":
            raise ValueError(f"the window's {name} edge is not bracketed by a passing and a "
                             f"failing code ({state[0]} at {state[1:]})")
    first, last = low[1], high[1]
    if first > last:
        raise ValueError(f"the low edge's passing code {first} lies above the high edge's {last}")
    results = {**low_tried, **high_tried}
    for code in set(low_tried) & set(high_tried):
        if low_tried[code] != high_tried[code]:
            raise ValueError(f"code {code} read both ways")
    failing = [code for code in range(first, last + 1) if results.get(code) is False]
    if failing:
        raise ValueError(f"codes {failing} fail between the edges at {first} and {last}: two spans")
    width = line_time(line, last) - line_time(line, first)
    if width >= ui:
        raise ValueError(f"codes {first} to {last} span {width / ui:.2f} UI: two copies of the eye")
    inferred = [code for code in range(first, last + 1) if code not in results]
    centre = 0.5 * (line_time(line, first) + line_time(line, last))
    outside = [code for code in sorted(results) if results[code] and not first <= code <= last]
    return Window(first, last, width, centre, inferred, outside)


# the relay model on this deck

def placed_relay(parameters, probed, threshold, probe_code):
    """The relay model placed on the deck's probe, with the probe's pulse spacing at each die."""
    from .relay_benches import placed_on_window

    # the deck's samplers and lines are nominal devices, with no mismatch to draw
    placed = replace(placed_on_window(parameters, probed, threshold, probe_code), offset_sigma=0.0,
                     line_sigma=0.0)
    model = relay.Relay(placed)
    for die in (1, 2):
        model.deltas[die] = probed["dies"][die]["spacing"]
    return model


def model_phase(model, deck_launch, code_below):
    """The model's aggressor phase, in eighths of a UI, that matches the deck's at phase 0.

    deck_launch is the aggressor's bridge start modulo a UI from the controller's clock edges.
    """
    hop = model.hop(2, 0, code_below, code_below, aggressor_code=DECK_AGGRESSOR_CODE)
    launches = hop["aggressor"][0]
    model_launch = circular_mean(launches - np.arange(len(launches)) * model.ui, model.ui)
    shift = np.mod(deck_launch - model_launch, model.ui)
    return float(shift / model.ui * PHASES)


def quiet_passing(model, code_below):
    """The model's passing codes with the aggressor silent."""
    parameters = replace(model.parameters, aggressor=[0.0] * len(model.parameters.aggressor))
    silent = relay.Relay(parameters)
    silent.deltas = model.deltas
    return relay.passing_codes(silent, 2, 0, code_below)


def model_windows(model, code_below, offset, line):
    """The model's passing codes and window at each of the deck's eight aggressor phases."""
    found = {}
    for phase in range(PHASES):
        passed = relay.passing_codes(model, 2, 0, code_below, phase=phase + offset,
                                     aggressor_code=DECK_AGGRESSOR_CODE)
        found[phase] = (passed, predicted_span(passed, line))
    return found


def worst_phase(windows):
    """The deck phase whose model window is narrowest; a phase with no window is the worst."""
    return min(windows, key=lambda phase: (windows[phase][1].width if windows[phase][1].low is not None
                                           else -1.0, phase))


def best_phase(windows):
    """The deck phase whose model window is widest."""
    return max(windows, key=lambda phase: (windows[phase][1].width if windows[phase][1].low is not None
                                           else -1.0, -phase))


def model_line(model, die=2, bit=0):
    """The placed model's line as LineDelays per code, for the window's widths and centres."""
    return {code: LineDelays(model.line("even_rise", die, bit, code),
                             model.line("even_fall", die, bit, code),
                             model.line("odd_rise", die, bit, code)) for code in range(64)}
