"""Strobe relay through two hops over mismatch seeds: toggles, duty transfer, re-arm margin, and
the duty at die 2 after line_cal's trims."""
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sarcoilrelay import blocks, deck, dqstrim, lane, measure, strobe
from sarcoilrelay.spice import ROOT, SimulationError, bench_main, cpu_seconds, require_end
from sarcoilrelay.spice import run_stalled_again as run
from sarcoilrelay.strobe import TRIM_MID as MID

# Ten runs share the CPU budget. Run k carries two comparators with their trims, die 1's on seed
# 2k+1 and die 2's on seed 2k+2, the whole duty schedule, and the aggressors from phase k/10 of a period, each
# slipping a ninth of a period over the run, so that the runs together cover every phase.
SEEDS = range(1, 21)
SIGMA = 0.015                # threshold offset per comparator device
WORKERS = 2
RUNS = len(SEEDS) // 2
CHANNEL = ROOT / "spice/channel/lane_ch.sp"
LEVELS = ["spice/flop_pins.sp", "spice/channel/lane_ch.sp"]
SETTLE = 0.45e-9             # front end within 4 mV of its common mode, after the bypass
# controller strobe as (duty, periods); the first segment settles the comparators
SCHEDULE = [(0.50, 1), (0.45, 2), (0.55, 2), (0.50, 2)]
# the trim runs: 50 % after the same settling, high times read from each die's second period on
TRIM_SCHEDULE = [(0.50, 5)]
TRIM_SEEDS = (1, 2)
AGGRESSOR_SLIP = 1 / 64      # aggressor period is this much longer than the strobe's
EDGE = 15e-12
LOADS = 8                    # delay-line first stages on each rebuilt clock
DIES = (1, 2)
HOP_DELAY = (100e-12, 450e-12)  # what a hop may take, from input to output pulse
# re-arm staircase: a first lobe, then a plateau at each level for PLATEAU
STEP_LEVELS = np.arange(0.045, -0.1051, -0.015)
STEP_SPACING = 200e-12
FIRST_LOBE = (0.185, 50e-12)
PLATEAU = 70e-12


def comparators(corner, seeds):
    text = corner.cell_text()
    return "".join(strobe.path_cells(text, f"hyst_die{die}", seed, SIGMA)
                   for die, seed in zip(DIES, seeds))


def wires(die, nets):
    return "".join(f"cw_{net} {net} vss{die} {{0.15f*wire_scale}}\n" for net in nets)


def transmitter(name, die, clock_source, tap, coil, buffered=True):
    """Clock, kit-buffered or through 1 kohm, into tx_pulse with both data inputs high, and its
    bridge."""
    taps = lane.code_nets(tap, die, 2)
    driver = (f"xbclk_{name} vss{die} vdd{die} {clock_source} clk_{name} BUFx4_ASAP7_75t_L\n"
              if buffered else f"rclk_{name} {clock_source} clk_{name} 1k\n")
    return (driver + f"xpulse_{name} vdd{die} vdd{die} clk_{name} vdd{die} {taps} up_{name}"
            f" dn_{name} vdd{die} vss{die} tx_pulse\n"
            f"xbridge_{name} up_{name} dn_{name} vdd{die} {coil} vdd{die} vss{die} tx_hbridge\n"
            + wires(die, [f"clk_{name}", f"up_{name}", f"dn_{name}"]))


def clock_loads(die):
    """Eight delay-line first stages (one inverter of eight times the size) and the divider's clock pin."""
    junctions = "asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6'"
    return (f"Nload_p{die} load{die} clk{die} vdd{die} vdd{die} pmos_lvt l=20n nfin=2 {junctions}"
            f" m={LOADS}\n"
            f"Nload_n{die} load{die} clk{die} vss{die} vss{die} nmos_lvt l=20n nfin=2 {junctions}"
            f" m={LOADS}\n"
            f"cw_load{die} load{die} vss{die} {{0.15f*wire_scale}} m={LOADS}\n"
            f"xdiv{die} clk{die} vss{die} vdd{die} vss{die} flop_pins\n")


def schedule_edges(first_rise, period, schedule=SCHEDULE):
    """Controller clock edges for a schedule, and each segment's (start, stop) of rising edges."""
    rises, falls, segments = [], [], []
    t = first_rise
    for duty, periods in schedule:
        segments.append((t, t + periods * period))
        for _ in range(periods):
            rises.append(t)
            falls.append(t + duty * period)
            t += period
    return np.array(rises), np.array(falls), segments, t


def clock_source(name, plus, minus, rises, falls, vdd):
    # Edges sit on a 0.1 ps grid: two sources' breakpoints written a femtosecond apart by
    # rounding stall the transient ("timestep too small").
    times, values = [0.0], [0.0]
    for rise, fall in zip(np.round(rises, 13), np.round(falls, 13)):
        times += [rise, rise + EDGE, fall, fall + EDGE]
        values += [0.0, vdd, vdd, 0.0]
    return deck.pwl(name, plus, minus, times, values)


def build(corner, cells, ports, run_index, seeds, tap, codes=(MID, MID), schedule=SCHEDULE):
    setup = lane.LaneSetup()
    period, vdd = 2 * corner.ui, corner.vdd
    first = setup.ramp + 0.4e-9 + SETTLE
    rises, falls, segments, end = schedule_edges(first, period, schedule)
    # die 2's last pulses come two hops, up to 5 UI with the trims, after the controller's
    stop = end + 6 * corner.ui
    text = f"strobe relay through two hops, {corner.name}, seeds {seeds[0]} and {seeds[1]}\n"
    text += corner.header + cells + lane.OPTIONS
    text += comparators(corner, seeds)
    text += lane.supplies(corner, setup)

    # controller: strobe transmitter and the idle coil nested round it
    text += clock_source("vclk0", "clks0", "vss0", rises, falls, vdd)
    text += transmitter("qs0t0", 0, "clks0", tap, lane.coil("qs0t0"))
    text += (f"xidle_qs0r0 {lane.coil('qs0r0')} {lane.nested_enable('qs0t0', 0)} idle_qs0r0_p"
             " idle_qs0r0_n vdd0 vss0 rx_frontend\n")

    # repeater dies: front end, comparator with its loads, relay bridge driven by the pulse
    for die in DIES:
        rx, rx_tx, tx, tx_rx = lane.DQS_SITES[die]
        text += (f"xfront{die} {lane.coil(rx)} vdd{die} sinp{die} sinn{die} vdd{die} vss{die}"
                 f" rx_frontend\n"
                 f"xidle_{rx_tx} vss{die} vss{die} vss{die} {lane.coil(rx_tx)} vdd{die} vss{die}"
                 f" tx_hbridge\n"
                 + strobe.path(f"d{die}_", f"hyst_die{die}",
                               [f"sinp{die}", f"sinn{die}", f"rst{die}",
                                *lane.code_nets(tap, die, 2).split(), f"pulse{die}", f"clk{die}",
                                f"clkb{die}"], codes[die - 1], f"vdd{die}", f"vss{die}")
                 + f"xbridge{die} pulse{die} vss{die} vdd{die} {lane.coil(tx)} vdd{die} vss{die}"
                 f" tx_hbridge\n"
                 f"xidle_{tx_rx} {lane.coil(tx_rx)} {lane.nested_enable(tx, die)} idle_{tx_rx}_p"
                 f" idle_{tx_rx}_n vdd{die} vss{die} rx_frontend\n")
        text += clock_loads(die)
        text += wires(die, [f"sinp{die}", f"sinn{die}", f"pulse{die}", f"clk{die}", f"clkb{die}"])
        release = setup.ramp + 150e-12
        text += deck.pwl(f"vrst{die}", f"rsts{die}", f"vss{die}", [0, release, release + EDGE],
                         [vdd, vdd, 0])
        text += f"rrst{die} rsts{die} rst{die} 1k\n"

    # strobe aggressors three dies above each receiver, slipping through every phase, their Rx
    # coils idle
    slow = period * (1 + AGGRESSOR_SLIP)
    for index, (name, die) in enumerate(lane.DQS_AGGRESSORS.items()):
        phase = (run_index / RUNS + 0.37 * index) % 1.0
        start = first - period + phase * slow
        count = int((stop - start) / slow) + 1
        agg_rises = start + slow * np.arange(count)
        text += clock_source(f"vclk_{name}", f"clks_{name}", f"vss{die}", agg_rises,
                             agg_rises + slow / 2, vdd)
        text += transmitter(name, die, f"clks_{name}", tap, lane.coil(name), buffered=False)
        nested = lane.nested_rx(name)
        text += (f"xidle_{nested} {lane.coil(nested)} {lane.nested_enable(name, die)}"
                 f" idle_{nested}_p idle_{nested}_n vdd{die} vss{die} rx_frontend\n")

    text += lane.channel_instance(ports)
    saves = ["v(up_qs0t0)", "v(clk_qs0t0)"]
    for die in DIES:
        saves += [f"v(sinp{die})", f"v(sinn{die})", f"v(pulse{die})", f"v(clk{die})",
                  f"v(xd{die}_hyst.shot)"]
    text += ".save " + " ".join(saves) + "\n"
    text += f".tran 1p {stop * 1e12:.1f}p 0 4p\n.end\n"
    return text, stop, segments, first


def staircase(corner, cells, seeds, common, tap):
    """Both comparators of a run on one source: first lobes, each followed by a plateau.

    The re-arm level is the comparator's own, so the trims are left out: their input gates load
    fire_hi and fire_lo, and the merge's inputs are held low, which leaves the relay pulse quiet.
    """
    vdd = corner.vdd
    times, values, steps = strobe.staircase(STEP_LEVELS, 400e-12, STEP_SPACING, FIRST_LOBE, PLATEAU)
    stop = times[-1] + 100e-12
    text = f"strobe comparator re-arm staircase, {corner.name}, seeds {seeds[0]} and {seeds[1]}\n"
    text += corner.header + cells + lane.OPTIONS + comparators(corner, seeds)
    trim = strobe.subcircuit(corner.cell_text(), "dqs_trim")
    text += (f"vdd1 vdd1 0 pwl(0 0 100p {vdd})\nvss1 vss1 0 0\n"
             f"vrst rst vss1 pwl(0 0 100p {vdd} 200p {vdd} 215p 0)\n")
    ramp = np.minimum(times / 100e-12, 1.0) * common
    text += deck.pwl("vsp", "srcp", "vss1", times, ramp + values / 2)
    text += deck.pwl("vsn", "srcn", "vss1", times, ramp - values / 2)
    for die in DIES:
        text += (f"rsp{die} srcp inp{die} 100\nrsn{die} srcn inn{die} 100\n"
                 f"xd{die}_hyst inp{die} inn{die} rst {lane.code_nets(tap, 1, 2)} vss1 vss1"
                 f" fire_hi{die} fire_lo{die} pulse{die} clk{die} clkb{die} vdd1 vss1 hyst_die{die}\n"
                 + "".join(strobe.input_gates(trim, "in", f"fire_{side}{die}",
                                              {"vdd": "vdd1", "vss": "vss1"}, f"{side}{die}_")
                           for side in ("hi", "lo"))
                 + f"xbridge{die} pulse{die} vss1 vdd1 cp{die} cn{die} vdd1 vss1 tx_hbridge\n"
                 f"rcoil{die} cp{die} cn{die} {{20*res_scale}}\n")
        text += wires(1, [f"inp{die}", f"inn{die}", f"pulse{die}", f"clk{die}", f"clkb{die}"])
    saves = [f"v(xd{die}_hyst.second_out)" for die in DIES]
    text += ".save " + " ".join(saves) + "\n"
    text += f".tran 1p {stop * 1e12:.1f}p 0 4p uic\n.end\n"
    return text, stop, steps


def analyse(raw, corner, segments, first):
    """Toggles, duty transfer, latency and second lobes of both hops in one run."""
    time, vdd, ui = raw["time"], corner.vdd, corner.ui
    found = {"extra": 0, "missing": 0, "gain": {}, "added": {}, "latency": [], "skew": [],
             "second": [], "to_clock": []}

    # hop 1 starts at the controller's up pulses, hop 2 at die 1's comparator pulses
    clock = np.sort(np.concatenate([measure.edges(time, raw["v(clk_qs0t0)"], vdd / 2, rising)
                                    for rising in (True, False)]))
    inputs = measure.edges(time, raw["v(up_qs0t0)"], vdd / 2, True)
    origin = strobe.latency(clock, inputs, ui)
    found["origin"] = origin
    counted = (segments[1][0], segments[-1][1])
    complete = True              # every pulse reached this hop's input
    for die in DIES:
        pulses = measure.edges(time, raw[f"v(pulse{die})"], vdd / 2, True)
        rising = measure.edges(time, raw[f"v(clk{die})"], vdd / 2, True)
        falling = measure.edges(time, raw[f"v(clk{die})"], vdd / 2, False)
        toggles = np.sort(np.concatenate([rising, falling]))
        window = (counted[0] + origin, counted[1] + origin)
        expected = np.sum((inputs >= window[0]) & (inputs < window[1]))
        try:
            # A hop with its trims takes about 2 UI, so an output also lies near a UI after the
            # input before its own: the window, a UI wide about the first pulse's delay, keeps
            # those pairs out. A comparator that misses most pulses still shows its delay on the
            # few it takes.
            delay = strobe.latency(inputs, pulses, strobe.hop_window(inputs, pulses, HOP_DELAY, ui),
                                   least=0.0)
            to_clock = strobe.latency(pulses, toggles, ui, least=0.0)
        except SimulationError:
            found["missing"] += int(expected)
            break
        # only pulses whose toggle falls within the run are counted
        last = min(window[1], time[-1] - delay - to_clock - ui / 2)
        extra, missing = strobe.toggle_errors(inputs, toggles, delay + to_clock, ui, window[0],
                                              last)
        found["extra"] += extra
        found["missing"] += missing
        found["latency"].append(delay)
        found["to_clock"].append(to_clock)
        complete = complete and missing == 0
        if complete:
            # duty: the spacing after each pulse that opens a high phase, against its inputs'
            openers = strobe.opening_pulses(pulses, rising, to_clock, ui / 4)
            spacings = strobe.high_spacings(inputs, pulses, openers, delay, ui / 4)
            windows = [(start + origin - ui / 2, end + origin - ui / 2) for start, end in segments]
            gain, added = strobe.duty_transfer(spacings, windows[1], windows[2], windows[3])
            found["gain"][die] = gain
            found["added"][die] = added
            high = strobe.high_spacings(pulses, toggles, rising, to_clock, ui / 4)
            keep = (high.start > window[0] + delay) & (high.start < window[1] + delay)
            found["skew"].append(float(np.mean(high.after[keep] - high.before[keep])))

        vdiff = raw[f"v(sinp{die})"] - raw[f"v(sinn{die})"]
        # the lobes are found from the comparator's own shot, ahead of the trims
        shots = measure.edges(time, raw[f"v(xd{die}_hyst.shot)"], vdd / 2, True)
        to_pulse = strobe.latency(shots, pulses, strobe.hop_window(shots, pulses, (0, 2 * ui), ui),
                                  least=0.0)
        fires = shots[(shots > window[0] + delay - to_pulse)
                      & (shots < window[1] + delay - to_pulse)]
        found["second"].append(float(strobe.second_lobe_minima(time, vdiff, fires).max()))
        inputs, origin = pulses, origin + delay
    return found


def one(corner, cells, ports, folder, run_index, tap):
    seeds = [SEEDS[2 * run_index], SEEDS[2 * run_index + 1]]
    where = folder / f"run{run_index}"
    text, stop, segments, first = build(corner, cells, ports, run_index, seeds, tap)
    raw = run(text, where, "strobe")
    require_end(raw, stop, f"seeds {seeds}")
    found = analyse(raw, corner, segments, first)

    # this run's re-arm levels, from a staircase on the bare comparators
    time = raw["time"]
    rest = (time > first - 100e-12) & (time < first)
    common = float(0.5 * (raw["v(sinp1)"][rest] + raw["v(sinn1)"][rest]).mean())
    text, stop, steps = staircase(corner, cells, seeds, common, tap)
    raw = run(text, where, "rearm")
    require_end(raw, stop, f"seeds {seeds} staircase")
    found["rearm"] = [strobe.rearm_level(steps, measure.edges(raw["time"],
                                         raw[f"v(xd{die}_hyst.second_out)"], corner.vdd / 2,
                                         False))
                      for die in DIES]
    return found


def trim_table(corner, cells, folder):
    """dqs_trim's delay at each code against mid-code, from its own deck at this corner."""
    table = dqstrim.measure(corner, cells, folder / "trim_steps")
    return np.array(table["delays"])


def trim_run(corner, cells, ports, folder, tap, codes):
    """High time of each die's rebuilt clock at 50 % strobe duty, the trims at `codes`."""
    name = "trim_" + "_".join(str(code) for code in codes)
    text, stop, _, _ = build(corner, cells, ports, 0, TRIM_SEEDS, tap, codes, TRIM_SCHEDULE)
    raw = run(text, folder / name, "strobe")
    require_end(raw, stop, f"trim codes {codes}")
    time, vdd, period = raw["time"], corner.vdd, 2 * corner.ui
    highs = {}
    for die in DIES:
        clock = raw[f"v(clk{die})"]
        rising = measure.edges(time, clock, vdd / 2, True)
        falling = measure.edges(time, clock, vdd / 2, False)
        if len(rising) < 2:
            raise SimulationError(f"die {die}: {len(rising)} clock rises in the trim run")
        # the first high phase follows the first pulse, which has no tail before it
        highs[die] = strobe.high_time(rising, falling, rising[1], period)
    return highs


def trim_dies(corner, cells, ports, folder, tap, steps):
    """line_cal's trims from the bottom up, each die on the transistor run with the dies below at
    their codes, then a run at the codes found. The line is taken as parked at half a period."""
    period = 2 * corner.ui
    codes, faults = [MID, MID], 0
    for die in DIES:
        highs = trim_run(corner, cells, ports, folder, tap, codes)
        code = strobe.line_cal_trim(highs[die], steps, period, period / 2)
        if code is None:
            faults += 1
            code = MID
        codes[die - 1] = code
        if die == DIES[0]:
            untrimmed = highs
    return codes, faults, untrimmed, trim_run(corner, cells, ports, folder, tap, codes)


def main():
    parser = argparse.ArgumentParser()
    deck.corner_argument(parser)
    parser.add_argument("--runs", type=int, default=RUNS, help="fewer runs for a quick look")
    args = parser.parse_args()
    corner = deck.Corner(args.corner)
    folder = corner.folder / "strobe"
    folder.mkdir(parents=True, exist_ok=True)
    cells = corner.cells(folder, levels=LEVELS)
    ports = lane.channel_ports(CHANNEL)

    tap, widths = blocks.tau_tap(corner, cells, folder)
    steps = trim_table(corner, cells, folder)
    runs = range(min(RUNS, args.runs))
    with ThreadPoolExecutor(WORKERS) as pool:
        trimming = pool.submit(trim_dies, corner, cells, ports, folder, tap, steps)
        results = list(pool.map(lambda index: one(corner, cells, ports, folder, index, tap), runs))
        codes, faults, untrimmed, trimmed = trimming.result()

    margins = [rearm - second for found in results
               for rearm, second in zip(found["rearm"], found["second"])]
    # duty figures per hop, averaged over the runs, so over every aggressor phase
    gains = [np.mean([found["gain"][die] for found in results if die in found["gain"]])
             for die in DIES]
    added = [np.mean([found["added"][die] for found in results if die in found["added"]])
             for die in DIES]
    single = np.array([gain for found in results for gain in found["gain"].values()])
    single_added = np.array([value for found in results for value in found["added"].values()])
    skews = np.array([value for found in results for value in found["skew"]])
    latencies = np.array([found["latency"] for found in results if len(found["latency"]) == 2])
    print(f"tau_tap = {tap}")
    print(f"tau_ps = {widths[tap] * 1e12:.1f}")
    print(f"extra_toggles = {sum(found['extra'] for found in results)}")
    print(f"missing_toggles = {sum(found['missing'] for found in results)}")
    print(f"samples = {len(DIES) * len(results)}")
    print(f"rearm_margin_mv = {1e3 * min(margins):.1f}")
    print(f"rearm_level_mv = {1e3 * max(r for found in results for r in found['rearm']):.1f}")
    for hop in range(len(DIES)):
        print(f"duty_gain_hop{hop + 1}_mean = {gains[hop]:.3f}")
        print(f"duty_added_hop{hop + 1}_mean_ps = {1e12 * added[hop]:.2f}")
    # the worst seed is the figure; the means over seeds and phases sit beside it
    print(f"duty_gain = {strobe.worst_gain(single):.3f}")
    print(f"duty_added_ps = {1e12 * abs(strobe.worst_added(single_added)):.2f}")
    print(f"duty_gain_mean = {single.mean():.3f}")
    print(f"duty_added_mean_ps = {1e12 * single_added.mean():.2f}")
    print(f"duty_gain_run_min = {single.min():.3f}")
    print(f"duty_gain_run_max = {single.max():.3f}")
    period = 2 * corner.ui
    for die in DIES:
        print(f"trim_code_die{die} = {codes[die - 1]}")
    print(f"trim_faults = {faults}")
    for die in DIES:
        print(f"untrimmed_duty_die{die}_pct = {100 * untrimmed[die] / period:.2f}")
    for die in DIES:
        print(f"trimmed_duty_die{die}_pct = {100 * trimmed[die] / period:.2f}")
    print(f"clock_skew_ps = {1e12 * skews[np.argmax(np.abs(skews))]:.2f}")
    print(f"latency_ps = {1e12 * latencies[:, 0].mean():.1f}")
    print(f"latency2_ps = {1e12 * latencies[:, 1].mean():.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench_main("strobe", main)
