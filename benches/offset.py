"""Sampler offset before and after trim over 50 mismatch seeds, offset_cal's search on transistors."""
import argparse

from sarcoilrelay import deck, offset
from sarcoilrelay.spice import bench_main, cpu_seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    deck.corner_argument(parser)
    parser.add_argument("--seeds", type=int, default=len(offset.SEEDS))
    args = parser.parse_args()
    corner = deck.Corner(args.corner)
    folder = corner.folder / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    cells = offset.library(corner.cell_text())

    # progress goes to a file of its own, since every printed line must be a figure
    seeds = list(offset.SEEDS)[:args.seeds]
    with open(folder / "rounds.log", "w") as rounds:
        results, unresolved = offset.calibrate(
            corner, cells, seeds, folder, log=lambda text: print(text, file=rounds, flush=True))
    with open(folder / "seeds.csv", "w") as table:
        table.write("seed,code,out_of_range,inverted,raw_mv,trimmed_mv\n")
        for r in results:
            table.write(f"{r.seed},{r.code},{int(r.out_of_range)},{int(r.inverted)},"
                        f"{r.raw * 1e3:.3f},{r.trimmed * 1e3:.3f}\n")

    figures = offset.figures(results)
    figures["unresolved"] = unresolved
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    bench_main("offset", main)
