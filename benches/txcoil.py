"""Transmitter into the lane's coils: pulse width per tap, the damped nested coil after a lone
pulse, then a lone pulse and PRBS7 at 8 Gb/s."""
import argparse
import sys

from sarcoilrelay import deck, prbs
from sarcoilrelay.spice import bench_main, cpu_seconds, require_end
from sarcoilrelay.spice import run_stalled_again as run
from sarcoilrelay.txcoil import (MEASURED_BITS, SETTLE_BITS, coil_figures, main_deck,
                                 ring_figures, tap_deck, tap_figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    deck.corner_argument(parser)
    args = parser.parse_args()
    corner = deck.Corner(args.corner)
    folder = corner.folder / "txcoil"
    folder.mkdir(parents=True, exist_ok=True)
    cells = corner.cells(folder, levels=[])

    text, stop = tap_deck(corner, cells)
    raw = run(text, folder, "taps")
    require_end(raw, stop, "taps")
    figures, tap = tap_figures(raw, corner, missing=True)
    figures["tau_tap"] = tap
    missed = figures[f"tau_tap{tap}_missing"]
    if missed:
        # no coil run can follow a driver that misses pulses; the pulse width is what it made
        figures["tau_ps"] = figures[f"tau_tap{tap}_ps"]
        print(f"txcoil: tap {tap} missed {missed} pulses; the coil runs were not made",
              file=sys.stderr)
    else:
        figures.update(coil_runs(corner, cells, folder, tap))
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def coil_runs(corner, cells, folder, tap):
    """A lone pulse with one bit after it, then PRBS7, at the chosen tap."""
    text, stop, _ = main_deck(corner, cells, tap, [0])
    raw = run(text, folder, "ring")
    require_end(raw, stop, "ring")
    figures = ring_figures(raw, corner)

    bits = prbs.prbs7(SETTLE_BITS + MEASURED_BITS + 1)
    text, stop, sent = main_deck(corner, cells, tap, bits)
    raw = run(text, folder, "prbs")
    require_end(raw, stop, "prbs")
    figures.update(coil_figures(raw, corner, sent))
    return figures

if __name__ == "__main__":
    bench_main("txcoil", main)
