"""The die's logic through the stock OpenROAD flow, timed at the slow and fast library corners."""
import argparse
from pathlib import Path

from sarcoilrelay import flow
from sarcoilrelay.spice import bench_main, cpu_seconds, own_cpu_seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt_0p70v_25c",
                        help="names the work folder only; the flow times its own corners")
    args = parser.parse_args()
    work = Path("build/work") / args.corner / "flow"

    flow.run_flow(work)
    timing = {corner: flow.time_corner(work, corner) for corner in flow.CORNERS}
    routed = flow.routed_figures(work)

    for corner, figures in timing.items():
        for name, value in figures.items():
            print(f"{corner}_{name} = {value:.4g}")
    electrical = sum(figures[name] for figures in timing.values()
                     for name in ("slew_violations", "capacitance_violations"))
    print(f"drc_violations = {routed['drc_violations']}")
    print(f"antenna_nets = {routed['antenna_nets']}")
    print(f"violations = {routed['drc_violations'] + routed['antenna_nets'] + int(electrical)}")
    print(f"setup_slack_ns = {min(figures['setup_slack_ps'] for figures in timing.values()) / 1e3:.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ps'] for figures in timing.values()) / 1e3:.4f}")
    print(f"cell_area_um2 = {routed['cell_area_um2']:.1f}")
    print(f"utilisation_pct = {100 * routed['cell_area_um2'] / routed['core_area_um2']:.1f}")
    print(f"cpu_s = {cpu_seconds() + own_cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    bench_main("flow", main)
