"""Strobe comparator and its trims: fire and re-arm levels, offset over mismatch seeds, delays,
start-up."""
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sarcoilrelay import blocks, deck, lane, measure, spice, strobe
from sarcoilrelay.strobe import TRIM_MID
from sarcoilrelay.spice import SimulationError, bench_main, cpu_seconds, require_end
from sarcoilrelay.spice import run_stalled_again as run

SEEDS = range(1, 21)
SIGMA = 0.015
WORKERS = 2
LOADS = 8
SOURCE_OHMS = 100            # the front end's output, coil and route, at 4 GHz
START = 400e-12              # supply up and reset released
RAMP = (-0.040, 0.160, 4.0e-9)  # from, to, over: 0.05 mV/ps, then back down
# strobe-like pulses, each lobe as (height, width): the first, then one of the other sign
LOBE = (0.150, 60e-12)
SECOND = (-0.130, 35e-12)
PULSES = 12
# start-up: a slow supply ramp with reset held, then a short train
POWER_UP = 1.0e-9
STARTUP_RELEASE = 1.3e-9
STARTUP_PULSES = 4
OWNED = (50e-12, 350e-12)    # a strobe pulse's first lobe to its relay pulse and clock edge
# re-arm staircase: a first lobe, then a plateau at each level for PLATEAU
STEP_LEVELS = np.arange(0.060, -0.1201, -0.015)
FIRST_LOBE = (0.185, 50e-12)
STEP_SPACING = 250e-12
PLATEAU = 70e-12


def comparator(corner, seed):
    """dqs_hyst and its two trims, nominal or drawn from a seed."""
    name = "hyst_nominal" if seed is None else f"hyst_seed{seed}"
    return strobe.path_cells(corner.cell_text(), name, seed, SIGMA), name


def front_end_common(corner, cells, folder):
    """Operating point of the strobe front end with its coil at DC: the comparator's common mode."""
    text = (f"front-end common mode, {corner.name}\n{corner.header}{cells}"
            f"vdd vdd 0 {corner.vdd}\nrcoil_p cp mp {{4*res_scale}}\nrcoil_n mn cn {{4*res_scale}}\n"
            "xfront cp cn mp mn vdd inp inn vdd 0 rx_frontend\n.op\n.end\n")
    raw = spice.run(text, folder, "common")
    return float(0.5 * (raw["v(inp)"][0] + raw["v(inn)"][0]))


def bench(corner, cells, common, times, values, tap, seed=None, saves=(), power_up=100e-12,
          release=START):
    """The comparator and its trims, driven differentially through SOURCE_OHMS, with the relay
    bridge and the rebuilt clock's loads; the supply rises from 0 V over `power_up` with reset
    held, and reset ends at `release`."""
    vdd = corner.vdd
    block, name = comparator(corner, seed)
    stop = times[-1] + 100e-12
    junctions = "asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6'"
    ramp = np.minimum(times / power_up, 1.0) * common
    ties = " ".join("vdd" if (tap >> bit) & 1 else "0" for bit in (1, 0))
    text = f"strobe comparator, {corner.name}, seed {seed}\n{corner.header}{cells}{block}"
    text += lane.OPTIONS
    text += f"vdd vdd 0 pwl(0 0 {power_up * 1e12:.1f}p {vdd})\n"
    # reset follows the supply up, as the die's reset does
    text += deck.pwl("vrst", "rst_s", "0", [0, power_up, release - 50e-12, release - 35e-12],
                     [0, vdd, vdd, 0])
    text += deck.pwl("vsp", "src_p", "0", times, ramp + values / 2)
    text += deck.pwl("vsn", "src_n", "0", times, ramp - values / 2)
    text += (f"rrst rst_s rst 1k\nrsp src_p inp {SOURCE_OHMS}\nrsn src_n inn {SOURCE_OHMS}\n"
             + strobe.path("", name, ["inp", "inn", "rst", *ties.split(), "pulse", "clk", "clkb"],
                           TRIM_MID, "vdd", "0")
             + "xbridge pulse 0 vdd cp cn vdd 0 tx_hbridge\n"
             "rcp cp cl {2.13*res_scale}\nlc cl cm 2.2n\nrcn cm cn {2.13*res_scale}\n"
             f"Nload_p load clk vdd vdd pmos_lvt l=20n nfin=2 {junctions} m={LOADS}\n"
             f"Nload_n load clk 0 0 nmos_lvt l=20n nfin=2 {junctions} m={LOADS}\n"
             "xdiv clk 0 vdd 0 flop_pins\n")
    for net in ("inp", "inn", "pulse", "clk", "clkb", "cp", "cn"):
        text += f"cw_{net} {net} 0 {{0.15f*wire_scale}}\n"
    text += f"cw_load load 0 {{0.15f*wire_scale}} m={LOADS}\n"
    text += ".save " + " ".join(["v(inp)", "v(inn)", "v(pulse)", "v(clk)", *saves]) + "\n"
    text += f".tran 1p {stop * 1e12:.1f}p 0 4p uic\n.end\n"
    return text, stop


def ramp_points():
    low, high, span = RAMP
    times = np.array([0.0, START, START + 100e-12, START + 100e-12 + span,
                      START + 100e-12 + 2 * span, START + 200e-12 + 2 * span])
    values = np.array([0.0, 0.0, low, high, low, 0.0])
    return times, values


def levels(corner, raw):
    """Differential input where the slow ramp primes the comparator on the way up, and where it
    lets go, and so fires, on the way down."""
    time, vdd = raw["time"], corner.vdd
    vdiff = raw["v(inp)"] - raw["v(inn)"]
    rising = measure.edges(time, raw["v(xhyst.second_out)"], vdd / 2, True)
    falling = measure.edges(time, raw["v(xhyst.second_out)"], vdd / 2, False)
    rising, falling = rising[rising > START], falling[falling > START]
    if len(rising) != 1 or len(falling) != 1:
        raise SimulationError(f"the slow ramp gave {len(rising)} rises and {len(falling)} falls "
                              f"of the comparator, not one each")
    return float(np.interp(rising[0], time, vdiff)), float(np.interp(falling[0], time, vdiff))


def pulse_points(count=PULSES, start=START):
    """`count` strobe-like pulses 125 ps apart, raised-cosine lobes, and each pulse's start."""
    times, values = [0.0, start], [0.0, 0.0]
    grid = np.linspace(0.0, 1.0, 9)
    begins = start + 100e-12 + 125e-12 * np.arange(count)
    for begin in begins:
        for (height, width), offset in ((LOBE, 0.0), (SECOND, LOBE[1])):
            times += list(begin + offset + grid * width)
            values += list(height * 0.5 * (1 - np.cos(2 * np.pi * grid)))
    times.append(times[-1] + 100e-12)
    values.append(0.0)
    return np.array(times), np.array(values), begins


def unowned(corner, raw, begins):
    """Relay pulses and clock edges that no strobe pulse accounts for."""
    time, vdd = raw["time"], corner.vdd
    pulses = measure.edges(time, raw["v(pulse)"], vdd / 2, True)
    clock = np.concatenate([measure.edges(time, raw["v(clk)"], vdd / 2, rising)
                            for rising in (True, False)])
    return (strobe.unowned_edges(begins, pulses, OWNED),
            strobe.unowned_edges(begins, clock, OWNED))


def startup(corner, cells, common, tap):
    """A slow supply ramp with reset held, then STARTUP_PULSES strobe pulses: the relay pulses
    and clock edges that came without a strobe pulse."""
    times, values, begins = pulse_points(STARTUP_PULSES, STARTUP_RELEASE)
    text, stop = bench(corner, cells, common, times, values, tap, power_up=POWER_UP,
                       release=STARTUP_RELEASE)
    raw = run(text, corner.folder / "hyst" / "startup", "startup")
    require_end(raw, stop, "start-up")
    return unowned(corner, raw, begins)


def timing(corner, raw, begins):
    """Delay from the input falling through zero after each first lobe to the relay pulse, the
    spread over the pulses of the fire edge and of the relay pulse, pulse width, and the clock's
    skew."""
    time, vdd = raw["time"], corner.vdd
    vdiff = raw["v(inp)"] - raw["v(inn)"]
    crossings = measure.edges(time, vdiff, 0.0, False)
    crossings = crossings[crossings > START + 150e-12]
    rising = measure.edges(time, raw["v(pulse)"], vdd / 2, True)
    falling = measure.edges(time, raw["v(pulse)"], vdd / 2, False)
    rising = rising[rising > START + 150e-12]
    if len(rising) != PULSES:
        raise SimulationError(f"{len(rising)} comparator pulses for {PULSES} strobe pulses")
    # each pulse's own crossing between its lobes: near the end of the first lobe
    crossings = strobe.pair(crossings, begins, -LOBE[1], 20e-12)
    if np.any(~np.isfinite(crossings)):
        raise SimulationError(f"{int(np.sum(~np.isfinite(crossings)))} strobe pulses without an"
                              f" input zero crossing between their lobes")
    # the trims make the delay longer than the spacing, so each pulse pairs with its own crossing
    each = rising - crossings
    delay = float(np.median(each))
    fired = measure.edges(time, raw["v(xhyst.fire)"], vdd / 2, True)
    fired = fired[fired > START + 150e-12]
    if len(fired) != PULSES:
        raise SimulationError(f"{len(fired)} fire edges for {PULSES} strobe pulses")
    widths = strobe.follow(rising, falling, 125e-12)
    clock_up = measure.edges(time, raw["v(clk)"], vdd / 2, True)
    clock_down = measure.edges(time, raw["v(clk)"], vdd / 2, False)
    toggles = np.sort(np.concatenate([clock_up, clock_down]))
    if len(toggles) != PULSES:
        raise SimulationError(f"{len(toggles)} clock edges for {PULSES} pulses")
    to_up = np.nanmean(strobe.follow(rising, clock_up, 62e-12))
    to_down = np.nanmean(strobe.follow(rising, clock_down, 62e-12))
    return (delay, float(np.ptp(fired - crossings)), float(np.ptp(each)),
            float(np.nanmean(widths)), to_down - to_up)


def rearm_level(corner, cells, common, tap):
    times, values, steps = strobe.staircase(STEP_LEVELS, START + 100e-12, STEP_SPACING,
                                            FIRST_LOBE, PLATEAU)
    text, stop = bench(corner, cells, common, times, values, tap, saves=["v(xhyst.second_out)"])
    raw = run(text, corner.folder / "hyst" / "rearm", "rearm")
    require_end(raw, stop, "re-arm staircase")
    released = measure.edges(raw["time"], raw["v(xhyst.second_out)"], corner.vdd / 2, False)
    return strobe.rearm_level(steps, released)


def seed_levels(corner, cells, common, tap, seed):
    times, values = ramp_points()
    text, stop = bench(corner, cells, common, times, values, tap, seed,
                       saves=["v(xhyst.second_out)"])
    raw = run(text, corner.folder / "hyst" / f"seed{seed}", "ramp")
    require_end(raw, stop, f"seed {seed} ramp")
    return levels(corner, raw)


def main():
    parser = argparse.ArgumentParser()
    deck.corner_argument(parser)
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--startup", action="store_true",
                        help="the start-up runs alone, without the levels and the seeds")
    args = parser.parse_args()
    corner = deck.Corner(args.corner)
    folder = corner.folder / "hyst"
    cells = corner.cells(corner.folder, levels=["spice/flop_pins.sp"])
    common = front_end_common(corner, cells, folder / "common")
    print(f"common_mode_v = {common:.3f}")
    tap, widths = blocks.tau_tap(corner, cells, folder)
    print(f"tau_tap = {tap}")
    print(f"tau_ps = {widths[tap] * 1e12:.1f}")

    # start-up, slow ramp here and fast ramp in the pulse train
    slow = startup(corner, cells, common, tap)
    times, values, begins = pulse_points()
    text, stop = bench(corner, cells, common, times, values, tap, saves=["v(xhyst.fire)"])
    raw = run(text, folder / "pulses", "pulses")
    require_end(raw, stop, "pulse train")
    fast = unowned(corner, raw, begins)
    print(f"startup_relay_pulses = {slow[0] + fast[0]}")
    print(f"startup_clock_edges = {slow[1] + fast[1]}")
    print(f"startup_pulses = {sum(slow) + sum(fast)}")
    if args.startup:
        print(f"cpu_s = {cpu_seconds():.1f}")
        return
    delay, fire_spread, spread, width, skew = timing(corner, raw, begins)
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"fire_spread_ps = {fire_spread * 1e12:.2f}")
    print(f"delay_spread_ps = {spread * 1e12:.2f}")
    print(f"width_ps = {width * 1e12:.1f}")
    print(f"clock_skew_ps = {skew * 1e12:.2f}")

    times, values = ramp_points()
    text, stop = bench(corner, cells, common, times, values, tap, saves=["v(xhyst.second_out)"])
    raw = run(text, folder / "ramp", "ramp")
    require_end(raw, stop, "ramp")
    prime, release = levels(corner, raw)
    clock = raw["v(clk)"][(raw["time"] > 200e-12) & (raw["time"] < START - 50e-12)]
    print(f"prime_mv = {prime * 1e3:.1f}")
    print(f"release_mv = {release * 1e3:.1f}")
    print(f"reset_ok = {int(np.max(clock) < 0.1 * corner.vdd)}")
    print(f"rearm_mv = {rearm_level(corner, cells, common, tap) * 1e3:.1f}")

    seeds = list(SEEDS)[:args.seeds]
    with ThreadPoolExecutor(WORKERS) as pool:
        found = list(pool.map(lambda seed: seed_levels(corner, cells, common, tap, seed), seeds))
    offsets = np.array([level for level, _ in found]) - prime
    print(f"offset_sigma_mv = {offsets.std() * 1e3:.1f}")
    print(f"offset_4sigma_mv = {4 * offsets.std() * 1e3:.1f}")
    print(f"offset_max_mv = {np.max(np.abs(offsets)) * 1e3:.1f}")
    print(f"samples = {len(found)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench_main("hyst", main)
