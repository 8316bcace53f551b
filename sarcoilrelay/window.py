"""Second-hop deck: die 1 launches PRBS7 on its own delayed strobe, die 2 samples at a swept code."""
from collections import namedtuple
from dataclasses import dataclass

import numpy as np

from . import blocks, deck, lane, measure, model, prbs
from .spice import SimulationError, read_raw, require_end

LEVELS = deck.LEVELS + ["spice/die_launch.sp", "spice/die_sample.sp"]
LAUNCH_CODE = blocks.PROBE_CODE     # die 1's code, held through the sweep
AGGRESSOR = ("dq4bt", 4)            # the transmitter two dies above die 2's receiver
PHASES = 8
FLOP_OHM = 1e3
IDLE_OHM = 70                       # the idle bridge's path, a side
WINDOW_BITS = 127

# Coils outside the hop. Receive coils end in a front end, on at die 1's receive site as in the
# lane and off elsewhere; transmit coils end in resistors of the idle bridge's path, since a
# bridge that never fires costs as much to evaluate as one that does.
FRONT_ENDS = {"dq1ar": (1, True), "dq0ar": (0, False), "dq2cr": (2, False), "qs2r2": (2, False),
              "dq3ar": (3, False), "qs4r0": (4, False), "qs5r1": (5, False)}
IDLE_COILS = {"dq0at": 0, "dq1at": 1, "dq2ct": 2, "dq3at": 3, "qs2t2": 2, "qs4t0": 4, "qs5t1": 5}
LAUNCH_SITES = ("dq1bt", "dq1br", "qs1r0", "qs1t0", "qs1t1", "qs1r1")
SAMPLE_SITES = ("dq2br", "dq2bt", "qs2r1", "qs2t1")

Span = namedtuple("Span", "low high width centre")
CodeRun = namedtuple("CodeRun", "code errors bits eye sampler_window")


@dataclass
class WindowSetup(lane.LaneSetup):
    launch: tuple = None             # die 1's clk_e and clk_o rising edges, each in [0, 2 UI)
    phase: int = 0                   # aggressor clock, in UI/8 after the controller's
    aggressor_on: bool = True
    first_bit: int = 0               # PRBS7 index die 1 launches first


def strobe_transmitter(setup):
    """The controller's strobe transmitter, one pulse of the same polarity on every clock edge."""
    tau = lane.code_nets(setup.tau, 0, 2)
    return ("* controller die: strobe transmitter only\n"
            "xbclk vss0 vdd0 clk_src clk0 BUFx4_ASAP7_75t_L\n"
            f"xstrobe0 vdd_dqs0 vdd_dqs0 clk0 {tau} {lane.coil('qs0t0')} {lane.coil('qs0r0')}"
            f" {'vdd_dqs0' if lane.STROBE_SITES_DAMPED else 'vss0'} vdd_dqs0 vss0 die_aggressor\n")


def launch_data(corner, setup):
    """PRBS7 into die 1's flip-flops through a source R, each D changing a UI from its clock edge.

    Flip-flop e takes bit 2k on clk_e rising and flip-flop o bit 2k + 1 on the clk_o rising that
    follows; each bit then leaves on the opposite edge. The kit cell's QN inverts, so D carries
    the inverted bit. Without a launch phase D holds still.
    """
    vdd, ui = corner.vdd, corner.ui
    if setup.launch is None:
        return ("vle le_s vss1 0\nvlo lo_s vss1 0\n"
                f"rle le_s launch_e {FLOP_OHM:g}\nrlo lo_s launch_o {FLOP_OHM:g}\n")
    even_rise, odd_rise = setup.launch
    count = int(np.ceil(setup.stop / ui)) + 4
    bits = 1 - prbs.prbs7(count, setup.first_bit)
    text = deck.bit_pwl("vle", "le_s", "vss1", bits[0::2], even_rise + ui, 2 * ui, vdd)
    text += deck.bit_pwl("vlo", "lo_s", "vss1", bits[1::2], odd_rise + ui, 2 * ui, vdd)
    return text + f"rle le_s launch_e {FLOP_OHM:g}\nrlo lo_s launch_o {FLOP_OHM:g}\n"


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
        resistance = 1e3 if die == aggressor_die else 1e3 / lane.SHARED
        text += deck.clock_pwl(f"vnbclk{die}", f"nbclk{die}_s", f"vss{die}", period, first, stop, vdd)
        text += f"rnbclk{die} nbclk{die}_s nbclk{die} {resistance:g}\n"
        if die == aggressor_die:
            if setup.aggressor_on:
                text += lane.data_pair(f"ag{die}", die, prbs.prbs7(setup.bits, 40 + 11 * die), first,
                                       period, vdd, resistance)
        elif setup.neighbours:
            text += lane.data_pair(f"nb{die}", die, prbs.prbs7(setup.bits, 16 + 21 * die), first,
                                   period, vdd, resistance)

    text += "* die 1's launch flip-flops\n" + launch_data(corner, setup)
    return text + lane.resets(corner, setup)


def idle_coils():
    text = "* coils outside the hop\n"
    for name, (die, on) in FRONT_ENDS.items():
        enable = f"vdd{die}" if on else f"vss{die}"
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


def dies(setup):
    tau = {die: lane.code_nets(setup.tau, die, 2) for die in (1, 2, AGGRESSOR[1])}
    text = strobe_transmitter(setup)
    text += ("* die 1: strobe relay and clock rebuild, PRBS7 launch\n"
             f"xdie1 {' '.join(lane.coil(name) for name in LAUNCH_SITES)}\n"
             f"+ {lane.code_nets(setup.codes[1], 1)} {tau[1]} rst1 launch_e launch_o\n"
             f"+ vdd_clk1 vdd_tx1 vdd_dqs1 vdd_nb1 vdd1 vss1 die_launch\n")
    trim_even, trim_odd = setup.trims[2]
    text += ("* die 2: DQ3 and strobe receive at the swept code\n"
             f"xdie2 {' '.join(lane.coil(name) for name in SAMPLE_SITES)}\n"
             f"+ {lane.code_nets(setup.codes[2], 2)}\n"
             f"+ {lane.code_nets(trim_even, 2)} {lane.code_nets(trim_odd, 2)}\n"
             f"+ {tau[2]} rst2 vdd_rx2 vdd_clk2 vdd_dqs2 vdd_nb2 vdd2 vss2 die_sample\n")
    if setup.neighbours:
        text += "* the other seven DQ transmitters of dies 1 and 2\n"
        for die in (1, 2):
            text += (f"xlanes{die} {lane.coil(f'nb{die}')} nbclk{die} nb{die}e nb{die}o {tau[die]}"
                     f" vdd_nb{die} vss{die} die_lanes\n")
    name, die = AGGRESSOR
    if setup.aggressor_on:
        text += (f"* aggressor\nxagg_{name} ag{die}e ag{die}o nbclk{die} {tau[die]} {lane.coil(name)}"
                 f" {lane.coil(lane.nested_rx(name))} {lane.nested_enable(name, die)} vdd{die} vss{die}"
                 " die_aggressor\n")
    else:
        text += (f"* aggressor, quiet\nxagg_{name} vss{die} vss{die} vdd{die} {lane.coil(name)}"
                 f" vdd{die} vss{die} tx_hbridge\n"
                 f"xaggrx_{name} {lane.coil(lane.nested_rx(name))} {lane.nested_enable(name, die)}"
                 f" agrx_{name}_p"
                 f" agrx_{name}_n vdd{die} vss{die} rx_frontend\n")
    return text + idle_coils()


SAVES = (["v(clk0)", "v(vdd1)", "v(vdd2)"]
         + [f"v(xdie1.{net})" for net in ("clk_e", "clk_o", "d_e", "d_o", "strobe", "spulse")]
         + ["v(launch_e)", "v(launch_o)"]
         + [f"v(xdie2.{net})" for net in ("inp", "inn", "clk_e", "clk_o", "d_e", "d_o", "strobe",
                                          "spulse")])


def build(corner, setup, cells_text, channel_ports):
    if setup.stop is None:
        setup.stop = setup.first_rise + setup.bits * corner.ui + 200e-12
    text = (f"second-hop window deck, {corner.name}, {corner.rate_gbps:g} Gb/s, codes "
            f"{setup.codes[1]} and {setup.codes[2]}, aggressor phase {setup.phase}\n")
    text += corner.header + cells_text + lane.OPTIONS
    text += lane.supplies(corner, setup) + sources(corner, setup) + dies(setup)
    text += lane.channel_instance(channel_ports)
    text += ".save " + " ".join(SAVES) + "\n"
    text += f".tran 1p {setup.stop * 1e12:.1f}p 0 4p\n.end\n"
    return text


def aggressor_deck(corner, setup, cells_text, channel_ports):
    """The aggressor alone at phase 0 into die 2's front end, every other coil idle.

    The channel and the idle terminations are linear, so its waveform at die 2's front end,
    shifted by each phase, adds to a quiet run's.
    """
    die, name = AGGRESSOR[1], AGGRESSOR[0]
    tau = lane.code_nets(setup.tau, die, 2)
    period, vdd = 2 * corner.ui, corner.vdd
    text = f"aggressor into die 2's front end, {corner.name}\n"
    text += corner.header + cells_text + lane.OPTIONS + lane.supplies(corner, setup)
    text += deck.clock_pwl("vagclk", "agclk_s", f"vss{die}", period, setup.first_rise, setup.stop, vdd)
    text += "ragclk agclk_s agclk 1k\n"
    text += lane.data_pair(f"ag{die}", die, prbs.prbs7(setup.bits, 40 + 11 * die), setup.first_rise,
                           period, vdd, 1e3)
    text += (f"xagg_{name} ag{die}e ag{die}o agclk {tau} {lane.coil(name)}"
             f" {lane.coil(lane.nested_rx(name))} {lane.nested_enable(name, die)} vdd{die} vss{die}"
             " die_aggressor\n")
    text += (f"xfront2 {lane.coil('dq2br')} vdd2 inp2 inn2 vdd2 vss2 rx_frontend\n"
             "cw_inp2 inp2 vss2 {0.15f*wire_scale}\ncw_inn2 inn2 vss2 {0.15f*wire_scale}\n")

    # the hop's coils as they idle in the full deck: transmitters between pulses, nested
    # transmit coils on bridges that are off, receive coils on their front ends
    for coil_name, coil_die, ohms in (("dq1bt", 1, IDLE_OHM), ("qs0t0", 0, IDLE_OHM),
                                      ("qs1t1", 1, IDLE_OHM), ("nb1", 1, IDLE_OHM / lane.SHARED),
                                      ("nb2", 2, IDLE_OHM / lane.SHARED)):
        text += (f"ridle_{coil_name}_p c_{coil_name}_p vss{coil_die} {{{ohms:g}*res_scale}}\n"
                 f"ridle_{coil_name}_n c_{coil_name}_n vss{coil_die} {{{ohms:g}*res_scale}}\n")
    for coil_name, coil_die in (("dq2bt", 2), ("qs1t0", 1), ("qs2t1", 2)):
        text += (f"xidle_{coil_name} vss{coil_die} vss{coil_die} vss{coil_die} {lane.coil(coil_name)}"
                 f" vdd{coil_die} vss{coil_die} tx_hbridge\n")
    for coil_name, coil_die, on in (("dq1br", 1, False), ("qs1r1", 1, False), ("qs1r0", 1, True),
                                    ("qs2r1", 2, True), ("qs0r0", 0, False)):
        enable = f"vdd{coil_die}" if on else f"vss{coil_die}"
        text += (f"xidle_{coil_name} {lane.coil(coil_name)} {enable} ip_{coil_name}"
                 f" in_{coil_name} vdd{coil_die} vss{coil_die} rx_frontend\n")
    text += idle_coils()
    text += lane.channel_instance(channel_ports)
    text += ".save v(inp2) v(inn2)\n"
    text += f".tran 1p {setup.stop * 1e12:.1f}p 0 4p\n.end\n"
    return text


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


def launches(raw, corner):
    """Die 1's launching edges in time order and the bit each one sends."""
    time, vdd = raw["time"], corner.vdd
    rising, falling = blocks.clock_edges(raw, "v(xdie1.clk_e)", vdd)
    edges = measure.half_rate_edges(rising, falling)
    # clk_e rising sends flip-flop o's bit, falling flip-flop e's
    bits = [int(np.interp(edge, time, raw["v(xdie1.d_o)" if index % 2 == 0 else "v(xdie1.d_e)"])
                > vdd / 2) for index, edge in enumerate(edges)]
    return edges, np.array(bits, dtype=int)


def flop_margins(raw, corner, after):
    """Least setup and hold of die 1's flip-flops: D's crossings against their clock's rises."""
    time, vdd = raw["time"], corner.vdd
    setup, hold = [], []
    for side in ("e", "o"):
        clocks = measure.edges(time, raw[f"v(xdie1.clk_{side})"], vdd / 2, rising=True)
        clocks = clocks[clocks > after]
        data = np.sort(np.concatenate(blocks.clock_edges(raw, f"v(launch_{side})", vdd)))
        for edge in clocks:
            before, later = data[data <= edge], data[data > edge]
            if len(before):
                setup.append(edge - before[-1])
            if len(later):
                hold.append(later[0] - edge)
    if not setup or not hold:
        raise SimulationError("die 1's flip-flops saw no data edge to time")
    return min(setup), min(hold)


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


def code_run(raw_path, code, corner, stop, after, count=WINDOW_BITS, decision=0.0):
    """One code's run read from its raw file; a missing or short file raises."""
    return code_result(read_raw(raw_path), code, corner, stop, after, count, decision)


def code_result(raw, code, corner, stop, after, count=WINDOW_BITS, decision=0.0):
    """Errors over count bits at die 2 from one code's run, with the eye at die 2.

    A run that stopped early, or fewer than count decisions, raises.
    """
    require_end(raw, stop, f"code {code}")
    bits, _ = lane.decisions(raw, 2, corner, after)
    if len(bits) < count:
        raise SimulationError(f"code {code}: only {len(bits)} decisions at die 2")
    found = measure.align_bits(bits[:count])
    sent = launches(raw, corner)
    eye = blocks.launched_eye(raw["time"], blocks.vdiff(raw, 2), sent[0], sent[1], corner, after)
    window = sampler_window(raw, corner, after, decision, sent, eye[0])
    return CodeRun(code, found.errors, found.bits, eye, window)


# window from the codes

def line_time(line, code):
    """Delay of the line and splitter at a code, the mean of the even and odd sampler clocks."""
    return 0.5 * (line[code].even_rise + line[code].odd_rise)


def passing_span(errors, line):
    """The widest run of passing codes among those tried, as the line's delay between its ends.

    errors maps each code tried to its bit errors; codes not tried count neither way, so two
    passing codes with no failing code tried between them belong to one span. With no passing
    code the span has zero width and no centre.
    """
    if not errors:
        raise ValueError("no code was run")
    codes = sorted(errors)
    if any(code not in line for code in codes):
        raise ValueError("a code tried is outside the line table")
    spans, current = [], []
    for code in codes:
        if errors[code] == 0:
            current.append(code)
        elif current:
            spans.append(current)
            current = []
    if current:
        spans.append(current)
    if not spans:
        return Span(None, None, 0.0, float("nan"))
    widths = [line_time(line, span[-1]) - line_time(line, span[0]) for span in spans]
    best = spans[int(np.argmax(widths))]
    low, high = line_time(line, best[0]), line_time(line, best[-1])
    return Span(best[0], best[-1], high - low, 0.5 * (low + high))


def predicted_span(timing, launch_code=LAUNCH_CODE):
    """The model's passing span of die 2's codes, nearest mid-line if it has more than one.

    A code passes when both samplers sit within half the eye of every centre.
    """
    half = timing.eye[1][1] / 2
    errors = {code: int(model.sampling_error(timing, 2, {1: launch_code, 2: code}) > half)
              for code in timing.line}
    spans = []
    for code in sorted(errors):
        if errors[code] == 0 and spans and spans[-1][-1] == code - 1:
            spans[-1].append(code)
        elif errors[code] == 0:
            spans.append([code])
    if not spans:
        return Span(None, None, 0.0, float("nan"))
    longest = max(len(span) for span in spans)
    best = min((span for span in spans if len(span) >= longest - 1),
               key=lambda span: abs(0.5 * (span[0] + span[-1]) - 31.5))
    low, high = line_time(timing.line, best[0]), line_time(timing.line, best[-1])
    return Span(best[0], best[-1], high - low, 0.5 * (low + high))


def next_code(start, outward, tried, runs=3):
    """The next code of a search for one edge of the passing span, or None when it is done.

    The search starts at the model's edge code and steps outward (+1 for the high edge, -1 for
    the low one) after a pass and inward after a fail: two codes, then one. When both runs so far
    agree it steps two codes on the same way, never past either end of the line. tried lists
    (code, passed) in the order run.
    """
    if not tried:
        code = start
    elif len(tried) >= runs:
        return None
    elif len(tried) == 1:
        step = 2 if runs >= 3 else 1
        code = start + (outward if tried[0][1] else -outward) * step
    else:
        (first, first_passed), (last, last_passed) = tried[-2], tried[-1]
        way = 1 if last > first else -1
        code = last - way if first_passed != last_passed else last + 2 * way
    code = min(max(code, 0), 63)
    return None if code in dict(tried) else code


def worst_phase(quiet, aggressor, edges, bits, corner, after, before):
    """Aggressor phase of the narrowest eye at die 2, with that eye, by adding shifted waveforms.

    The aggressor's waveform is taken from its level at `before`, ahead of its first pulse.
    """
    time = quiet["time"]
    base = blocks.vdiff(quiet, 2)
    other = aggressor["v(inp2)"] - aggressor["v(inn2)"]
    other = other - np.interp(before, aggressor["time"], other)
    eyes = []
    for phase in range(PHASES):
        shifted = np.interp(time - phase * corner.ui / PHASES, aggressor["time"], other, left=0.0)
        eyes.append(blocks.launched_eye(time, base + shifted, edges, bits, corner, after))
    phase = int(np.argmin([width for _, width in eyes]))
    return phase, eyes[phase], eyes
