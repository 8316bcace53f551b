"""The die's logic and one bit's deserialiser through the stock OpenROAD flow, timed at the slow
and fast library corners."""
import argparse
from pathlib import Path

from sarcoilrelay import flow
from sarcoilrelay.spice import bench_main, cpu_seconds, own_cpu_seconds

# work folder and figure prefix of each design; relay_die's names stay bare
DESIGNS = {"relay_die": ("flow", ""), "deserialiser": ("flow_deserialiser", "deser_")}


def report(design, work, prefix):
    timing = {corner: flow.time_corner(work, corner, design) for corner in flow.CORNERS}
    routed = flow.routed_figures(work, design)

    for corner, figures in timing.items():
        for name, value in figures.items():
            print(f"{prefix}{corner}_{name} = {value:.4g}")
    worst = {name: int(max(figures[name] for figures in timing.values())) for name in flow.CHECKS}
    for name, value in worst.items():
        print(f"{prefix}{name} = {value}")

    # unconstrained or unclocked logic counts as violations, since no slack speaks for it
    electrical = sum(figures[name] for figures in timing.values()
                     for name in ("slew_violations", "capacitance_violations"))
    violations = (routed["drc_violations"] + routed["antenna_nets"] + int(electrical)
                  + sum(worst.values()))
    print(f"{prefix}drc_violations = {routed['drc_violations']}")
    print(f"{prefix}antenna_nets = {routed['antenna_nets']}")
    print(f"{prefix}violations = {violations}")
    print(f"{prefix}setup_slack_ns = "
          f"{min(figures['setup_slack_ps'] for figures in timing.values()) / 1e3:.4f}")
    print(f"{prefix}hold_slack_ns = "
          f"{min(figures['hold_slack_ps'] for figures in timing.values()) / 1e3:.4f}")
    print(f"{prefix}cells = {routed['cells']}")
    print(f"{prefix}cell_area_um2 = {routed['cell_area_um2']:.1f}")
    print(f"{prefix}utilisation_pct = {100 * routed['cell_area_um2'] / routed['core_area_um2']:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt_0p70v_25c",
                        help="names the work folder only; the flow times its own corners")
    args = parser.parse_args()

    for design, (folder, prefix) in DESIGNS.items():
        work = Path("build/work") / args.corner / folder
        flow.run_flow(work, design)
        report(design, work, prefix)
    print(f"cpu_s = {cpu_seconds() + own_cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    bench_main("flow", main)
