"""Transmitter into the lane's coils: pulse width per tap, the damped nested coil after a lone
pulse, then a lone pulse and PRBS7 at 8 Gb/s."""
import argparse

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
    figures, tap = tap_figures(raw, corner)
    figures["tau_tap"] = tap

    # the lone pulse and one bit after it
    text, stop, _ = main_deck(corner, cells, tap, [0])
    raw = run(text, folder, "ring")
    require_end(raw, stop, "ring")
    figures.update(ring_figures(raw, corner))

    bits = prbs.prbs7(SETTLE_BITS + MEASURED_BITS + 1)
    text, stop, sent = main_deck(corner, cells, tap, bits)
    raw = run(text, folder, "prbs")
    require_end(raw, stop, "prbs")
    figures.update(coil_figures(raw, corner, sent))
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    bench_main("txcoil", main)
