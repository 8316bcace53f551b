"""Seven neighbour transmitters against the one of seven that stands in for them in the lane."""
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sarcoilrelay import deck, lane, prbs
from sarcoilrelay.spice import bench_main, cpu_seconds, require_end
from sarcoilrelay.spice import run_stalled_again as run

BITS = 48
COMPARED = 32               # bits at the end of the run whose supply current is compared


def build(corner, cells, ports, shared):
    """Die 0's neighbour lanes on its package: seven drivers on seven coils, or one on all seven."""
    setup = lane.LaneSetup(bits=BITS)
    setup.stop = setup.first_rise + BITS * corner.ui + 100e-12
    period, vdd, first = 2 * corner.ui, corner.vdd, setup.first_rise
    text = f"neighbour transmitters of die 0, {'one of seven' if shared else 'seven'}, {corner.name}\n"
    text += corner.header + cells + lane.OPTIONS + lane.supplies(corner, setup)
    text += deck.clock_pwl("vclk", "clk_src", "vss0", period, first, setup.stop, vdd)
    text += "xbclk vss0 vdd0 clk_src clk0 BUFx4_ASAP7_75t_L\n"
    taps = lane.code_nets(setup.tau, 0, 2)
    if shared:
        text += lane.data_pair("nb", 0, prbs.prbs7(BITS, 16), first, period, vdd, 1e3 / lane.SHARED)
        text += f"xlanes {lane.coil('nb0')} clk0 nbe nbo {taps} vdd_nb0 vss0 die_lanes\n"
    else:
        for index, neighbour in enumerate(lane.NEIGHBOUR_LANES):
            name = f"nb0_{neighbour}"
            text += lane.data_pair(name, 0, prbs.prbs7(BITS, 16 + 18 * index), first, period, vdd, 1e3)
            # a neighbour site carries no nested Rx coil, so each is a bare transmitter, as
            # die_lanes is inside
            text += (f"xpulse_{name} {name}e {name}o clk0 vdd_nb0 {taps} up_{name} dn_{name}"
                     f" vdd_nb0 vss0 tx_pulse\n"
                     f"xbridge_{name} up_{name} dn_{name} vdd_nb0 {lane.coil(name)} vdd_nb0 vss0"
                     f" tx_hbridge\n"
                     f"cwu_{name} up_{name} vss0 {{0.15f*wire_scale}}\n"
                     f"cwd_{name} dn_{name} vss0 {{0.15f*wire_scale}}\n")
    text += channel(ports, shared)
    text += ".save i(vm_nb0) v(vdd0)\n"
    text += f".tran 1p {setup.stop * 1e12:.1f}p 0 4p\n.end\n"
    return text, setup


def channel(ports, shared):
    """The channel with die 0's neighbour coils driven and every other coil shorted to its die's ground.

    Open coils made the matrix singular in other decks; the others couple below 0.01 to these.
    """
    nets = []
    for port in ports:
        coil, _, end = port.rpartition("_")
        if port.startswith("sub"):
            nets.append(f"vss{port[3:]}")
        elif coil.startswith("nb0_"):
            nets.append(f"c_nb0_{end}" if shared else f"c_{coil}_{end}")
        else:
            nets.append(f"vss{coil[2]}")
    return "xch " + " ".join(nets) + " lane_ch\n"


def current(corner, cells, ports, folder, shared):
    text, setup = build(corner, cells, ports, shared)
    raw = run(text, folder / ("shared" if shared else "seven"), "supply")
    require_end(raw, setup.stop, "shared transmitter run")
    time = raw["time"]
    inside = time > setup.stop - COMPARED * corner.ui
    drawn = raw["i(vm_nb0)"][inside]
    uniform = np.linspace(time[inside][0], time[inside][-1], 20000)
    drawn = np.interp(uniform, time[inside], drawn)
    return float(np.mean(drawn)), float(np.sqrt(np.mean(drawn ** 2)))


def main():
    parser = argparse.ArgumentParser()
    deck.corner_argument(parser)
    args = parser.parse_args()
    corner = deck.Corner(args.corner)
    folder = corner.folder / "sharedtx"
    folder.mkdir(parents=True, exist_ok=True)
    cells, ports = lane.deck_cells(corner, folder)
    with ThreadPoolExecutor(2) as pool:
        seven, one = pool.map(lambda shared: current(corner, cells, ports, folder, shared), (False, True))
    print(f"seven_mean_ma = {seven[0] * 1e3:.3f}")
    print(f"seven_rms_ma = {seven[1] * 1e3:.3f}")
    print(f"shared_mean_ma = {one[0] * 1e3:.3f}")
    print(f"shared_rms_ma = {one[1] * 1e3:.3f}")
    print(f"mean_error_pct = {100 * (one[0] / seven[0] - 1):.2f}")
    print(f"rms_error_pct = {100 * (one[1] / seven[1] - 1):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench_main("sharedtx", main)
