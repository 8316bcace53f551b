"""Strobe delay line and clk_split at a set of codes: decks, runs and edge timing."""
from collections import namedtuple

import numpy as np

from . import spice
from .measure import edges

LineDelay = namedtuple("LineDelay", "even_rise even_fall odd_rise odd_fall line_rise line_fall")

STAGES = 16
HALF = 8
LINES_PER_DECK = 8
STROBE_LOADS = 8
CODE_RESISTANCE = "2k"
SAMPLER_INPUTS = (0.56, 0.54)
SOURCE_EDGE = 15e-12
FIRST_EDGE = 25e-12
PULSE = 0.4
MAX_STEP = "4p"

# Delay guesses before anything is measured cover the slow corner with about 9 % to spare.
GUESS_BASE = 0.54e-9
GUESS_STEP = 4.3e-12
MARGIN = 1.03
SLACK = 20e-12
TAIL = 30e-12

# line input driver, a small inverter and then the strobe flip-flop's output stage
DRIVER = """* strobe flip-flop output
.subckt strobe_drive src in vdd vss
Npre_p pre src vdd vdd pmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6'
Npre_n pre src vss vss nmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6'
Nout_p in pre vdd vdd pmos_lvt l=20n nfin=5 asej='5 * 0.92e-15' adej='5 * 0.92e-15' psej='5 * 0.122e-6' pdej='5 * 0.122e-6'
Nout_n in pre vss vss nmos_lvt l=20n nfin=5 asej='5 * 0.92e-15' adej='5 * 0.92e-15' psej='5 * 0.122e-6' pdej='5 * 0.122e-6'
Cpre pre vss {0.15f*wire_scale}
.ends strobe_drive
"""

# The clock pins of the deserialiser's flip-flops are spice/flop_pins.sp, as in the lane; the
# clock pin of tx_pulse is the gates on it with their own loads (its first chain inverter, 3 + 3
# fins, and the even and odd pass gates, 3 fins each).
TX_CLOCK = """* tx_pulse clock pin
.subckt tx_clock clk vdd vss
Nchain_p chain clk vdd vdd pmos_lvt l=20n nfin=3 asej='3 * 0.92e-15' adej='3 * 0.92e-15' psej='3 * 0.122e-6' pdej='3 * 0.122e-6'
Nchain_n chain clk vss vss nmos_lvt l=20n nfin=3 asej='3 * 0.92e-15' adej='3 * 0.92e-15' psej='3 * 0.122e-6' pdej='3 * 0.122e-6'
Neven sel clk vss vss nmos_lvt l=20n nfin=3 asej='3 * 0.92e-15' adej='3 * 0.92e-15' psej='3 * 0.122e-6' pdej='3 * 0.122e-6'
Nodd sel clk vdd vdd pmos_lvt l=20n nfin=3 asej='3 * 0.92e-15' adej='3 * 0.92e-15' psej='3 * 0.122e-6' pdej='3 * 0.122e-6'
Cchain chain vss {0.3f*cap_scale}
Csel sel vss {0.3f*cap_scale}
.ends tx_clock
"""


def guess_delay(code, known=None):
    """Upper estimate of a line and split delay at code, from measured codes when there are two."""
    if known and len(known) >= 2:
        codes = np.array(sorted(known), dtype=float)
        delays = np.array([known[c] for c in sorted(known)])
        slope, offset = np.polyfit(codes, delays, 1)
        worst = np.max(delays - (offset + slope * codes))
        return (offset + slope * code + max(worst, 0.0)) * MARGIN + SLACK
    return GUESS_BASE + GUESS_STEP * code


def source(period, high_time, stop, edge=SOURCE_EDGE, first=FIRST_EDGE):
    """PWL text of a clock from first, high for high_time of every period, until stop."""
    points = ["0 0"]
    start = first
    while start < stop:
        for time, level in ((start, "0"), (start + edge, "{vdd}"),
                            (start + high_time, "{vdd}"), (start + high_time + edge, "0")):
            points.append(f"{time * 1e12:.2f}p {level}")
        start += period
    return f"pwl({' '.join(points)})"


def line_levels(level, vdd):
    """Node voltages of one line with its input at `level` (0 or 1)."""
    high = lambda state: vdd if state else 0.0
    nodes = {"a0": high(not level)}
    for stage in range(STAGES):
        polarity = (not level) if stage < HALF else level
        nodes[f"xstage{stage}.mid"] = high(not polarity)
        if stage < STAGES - 1:
            nodes[f"t{stage + 1}"] = high(polarity)
    nodes["h1"] = high(level)
    return nodes


def deck(corner, cells, codes, period, high_time, stop, title):
    """Lines at `codes` on one strobe driver, each through clk_split into its sampler loads."""
    vdd = corner.vdd
    positive, negative = SAMPLER_INPUTS
    lines = [f"delay line {title}", corner.header, cells, f".include {spice.ROOT / 'spice/flop_pins.sp'}",
             DRIVER, TX_CLOCK,
             "Vdd vdd 0 {vdd}",
             f"Vsrc src 0 {source(period, high_time, stop)}",
             "Xdrive src in vdd 0 strobe_drive",
             "Cin in 0 {0.15f*wire_scale}",
             f"Rp_top vdd inp {{{(vdd - positive) / vdd * 10:.3f}k*res_scale}}",
             f"Rp_bottom inp 0 {{{positive / vdd * 10:.3f}k*res_scale}}",
             f"Rn_top vdd inn {{{(vdd - negative) / vdd * 10:.3f}k*res_scale}}",
             f"Rn_bottom inn 0 {{{negative / vdd * 10:.3f}k*res_scale}}"]
    state = {"in": 0.0, "xdrive.pre": vdd, "inp": positive, "inn": negative}

    # the other lines' input inverters, as one device of m
    others = STROBE_LOADS - len(codes)
    if others > 0:
        lines += [f"Nload_p load in vdd vdd pmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' "
                  f"psej='2 * 0.122e-6' pdej='2 * 0.122e-6' m={others}",
                  f"Nload_n load in 0 0 nmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' "
                  f"psej='2 * 0.122e-6' pdej='2 * 0.122e-6' m={others}",
                  f"Cload load 0 {{0.15f*wire_scale}} m={others}"]
        state["load"] = vdd

    saves = ["v(in)"]
    for i, code in enumerate(codes):
        bits = [f"k{i}_{bit}" for bit in reversed(range(6))]
        for bit in range(6):
            on = code >> bit & 1
            lines += [f"Rk{i}_{bit} {'vdd' if on else '0'} k{i}_{bit} {{{CODE_RESISTANCE}*res_scale}}",
                      f"Ck{i}_{bit} k{i}_{bit} 0 {{0.15f*wire_scale}}"]
            state[f"k{i}_{bit}"] = vdd if on else 0.0
        lines += [f"Xline{i} in d{i} {' '.join(bits)} vdd 0 dly_line",
                  f"Cd{i} d{i} 0 {{0.15f*wire_scale}}",
                  f"Xsplit{i} d{i} e{i} o{i} vdd 0 clk_split",
                  f"Ce{i} e{i} 0 {{0.15f*wire_scale}}",
                  f"Co{i} o{i} 0 {{0.15f*wire_scale}}",
                  f"Xsample_e{i} inp inn e{i} tpe{i} tne{i} qe{i} qbe{i} vdd 0 rx_sampler",
                  f"Xsample_o{i} inp inn o{i} tpo{i} tno{i} qo{i} qbo{i} vdd 0 rx_sampler",
                  f"Xgear_e{i} e{i} 0 vdd 0 flop_pins",
                  f"Xgear_o{i} o{i} 0 vdd 0 flop_pins",
                  f"Xpulse{i} e{i} vdd 0 tx_clock"]
        state.update({f"xline{i}.{node}": value for node, value in line_levels(0, vdd).items()})
        state.update({f"d{i}": 0.0, f"xsplit{i}.n": vdd, f"xsplit{i}.e1": vdd, f"xsplit{i}.o1": 0.0,
                      f"e{i}": 0.0, f"o{i}": vdd, f"xgear_e{i}.clkn": vdd, f"xgear_o{i}.clkn": 0.0,
                      f"xgear_e{i}.dn": vdd, f"xgear_o{i}.dn": vdd,
                      f"xpulse{i}.chain": vdd, f"xpulse{i}.sel": vdd})
        # the even sampler starts in reset, the odd one decided (inp above inn)
        state.update({f"qe{i}": vdd, f"qbe{i}": vdd, f"tpe{i}": vdd, f"tne{i}": vdd,
                      f"xsample_e{i}.tail": 0.3, f"qo{i}": vdd, f"qbo{i}": 0.0, f"tpo{i}": 0.0,
                      f"tno{i}": 0.0, f"xsample_o{i}.tail": 0.0})
        saves += [f"v(d{i})", f"v(e{i})", f"v(o{i})"]

    lines += spice.settled_transient(state, saves, MAX_STEP, stop)
    return "\n".join(lines) + "\n"


def whole_ps(time):
    """time rounded up to a picosecond, so that the deck's stop time is exactly the one checked"""
    return np.ceil(time * 1e12 - 1e-6) * 1e-12


def first_after(times, start, name="edge"):
    later = np.asarray(times)[np.asarray(times) > start]
    if len(later) == 0:
        raise spice.SimulationError(f"no {name} after {start * 1e12:.1f} ps")
    return float(later[0])


def pulse_delays(time, waves, vdd, rise, fall, guard):
    """Delays of one line from an input pulse (rise, fall) to its line, even and odd edges.

    waves holds the line output, clk_e and clk_o. An output that moves before `guard` after the
    input edge (a start-up glitch, or an edge from before the pulse) fails the run.
    """
    level = vdd / 2
    found = {}
    for name in ("line", "even", "odd"):
        up = edges(time, waves[name], level, True)
        down = edges(time, waves[name], level, False)
        early = np.concatenate([up, down])
        if np.any((early > FIRST_EDGE / 2) & (early < rise + guard)):
            raise spice.SimulationError(f"{name} output moved before the strobe edge could reach it")
        found[name] = (up, down)
    return LineDelay(
        even_rise=first_after(found["even"][0], rise + guard, "clk_e rising edge") - rise,
        even_fall=first_after(found["even"][1], fall + guard, "clk_e falling edge") - fall,
        odd_rise=first_after(found["odd"][0], fall + guard, "clk_o rising edge") - fall,
        odd_fall=first_after(found["odd"][1], rise + guard, "clk_o falling edge") - rise,
        line_rise=first_after(found["line"][0], rise + guard, "line rising edge") - rise,
        line_fall=first_after(found["line"][1], fall + guard, "line falling edge") - fall)


def high_times(rising, falling, after):
    """Time from each rising edge later than `after` to the next falling edge."""
    rising = np.sort(np.asarray(rising, dtype=float))
    falling = np.sort(np.asarray(falling, dtype=float))
    highs = [falling[falling > start][0] - start for start in rising[rising > after]
             if np.any(falling > start)]
    if not highs:
        raise ValueError("no complete high phase")
    return np.array(highs)


def spacings(even, odd, after):
    """Time from each clk_e rising edge later than `after` to the next clk_o rising edge."""
    return high_times(even, odd, after)


def table_figures(rise, fall):
    """Reversals, largest and smallest step and range of a rise and a fall table over codes 0 up."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or len(rise) < 2:
        raise ValueError("rise and fall tables of at least two codes and equal length")
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    return {"reversals": int(np.sum(steps <= 0)),
            "max_step": float(steps.max()),
            "min_step": float(steps.min()),
            "range": float(min(rise[-1] - rise[0], fall[-1] - fall[0]))}


def run_pulse(corner, cells, folder, codes, known=None, name=None):
    """One deck: a single strobe pulse through lines at codes (at most eight)."""
    period = 2 * corner.ui
    worst = max(guess_delay(code, known) for code in codes)
    stop = whole_ps(FIRST_EDGE + PULSE * period + worst + TAIL)
    name = name or f"codes{codes[0]:02d}"
    raw = spice.run(deck(corner, cells, codes, 10 * stop, PULSE * period, stop, name), folder, name)
    spice.require_end(raw, stop, name)
    time = raw["time"]
    rise = first_after(edges(time, raw["v(in)"], corner.vdd / 2, True), 0, "strobe rising edge")
    fall = first_after(edges(time, raw["v(in)"], corner.vdd / 2, False), rise, "strobe falling edge")
    guard = min(0.25 * (GUESS_BASE if not known else min(known.values())), period / 2)
    result = {}
    for i, code in enumerate(codes):
        waves = {"line": raw[f"v(d{i})"], "even": raw[f"v(e{i})"], "odd": raw[f"v(o{i})"]}
        result[code] = pulse_delays(time, waves, corner.vdd, rise, fall, guard)
    return result


def run_clock(corner, cells, folder, codes, duty, known=None, periods=2.0):
    """One deck: a clock of `duty` through lines at codes; steady-state high times and spacings.

    The first cycle out of each line is left out; a cycle later its edges agree with a long run
    within 0.1 ps.
    """
    period = 2 * corner.ui
    worst = max(guess_delay(code, known) for code in codes)
    stop = whole_ps(FIRST_EDGE + worst + periods * period)
    name = f"duty{round(duty * 100):02d}"
    raw = spice.run(deck(corner, cells, codes, period, duty * period, stop, name), folder, name)
    spice.require_end(raw, stop, name)
    time, level = raw["time"], corner.vdd / 2
    strobe = high_times(edges(time, raw["v(in)"], level, True), edges(time, raw["v(in)"], level, False),
                        FIRST_EDGE)
    result = {}
    for i, code in enumerate(codes):
        line_up = edges(time, raw[f"v(d{i})"], level, True)
        if len(line_up) < 2:
            raise spice.SimulationError(f"{name}: code {code} passed fewer than two clock edges")
        settled = line_up[0] + 0.9 * period
        line = high_times(line_up, edges(time, raw[f"v(d{i})"], level, False), settled)
        spacing = spacings(edges(time, raw[f"v(e{i})"], level, True),
                           edges(time, raw[f"v(o{i})"], level, True), settled)
        result[code] = {"strobe_high": float(np.median(strobe)), "line_high": float(line[-1]),
                        "spacing": float(spacing[-1])}
    return result


def line_table(corner, cells, folder, codes):
    """Delays from the strobe's rising and falling edges to clk_e and clk_o at each code.

    cells is deck text that defines dly_line, dly_stage, clk_split and rx_sampler. Decks of up
    to eight lines run one after the other in folder, the highest codes first, so that later
    decks end soon after their last edge.
    """
    codes = sorted(set(int(code) for code in codes), reverse=True)
    if not codes or codes[-1] < 0 or codes[0] > 63:
        raise ValueError("codes must lie in 0 to 63")
    batches = [sorted(codes[k:k + LINES_PER_DECK]) for k in range(0, len(codes), LINES_PER_DECK)]
    table, known = {}, {}
    for batch in batches:
        measured = run_pulse(corner, cells, folder, batch, known or None)
        table.update(measured)
        known.update({code: max(delays) for code, delays in measured.items()})
    return table
