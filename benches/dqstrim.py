"""Strobe spacing trim at one corner: the sixteen codes' delays, the pulse width and the energy."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sarcoilrelay import dqstrim, spice  # noqa: E402
from sarcoilrelay.deck import Corner, corner_argument, leaf_includes  # noqa: E402
from sarcoilrelay.spice import bench_main, cpu_seconds  # noqa: E402
LEAF_CELLS = ["dqs_trim"]


def cells(corner):
    """Include lines for the trim cell; signoff's netlist must hold it."""
    try:
        return "\n".join(leaf_includes(corner, LEAF_CELLS)) + "\n"
    except (OSError, ValueError) as error:
        raise spice.SimulationError(str(error)) from None


def main():
    parser = argparse.ArgumentParser()
    corner_argument(parser)
    args = parser.parse_args()
    corner = Corner(args.corner)
    folder = corner.folder / "dqstrim"
    found = dqstrim.measure(corner, cells(corner), folder)
    cpu = cpu_seconds()

    ps = 1e12
    print(f"step_ps = {found['step'] * ps:.3f}")
    print(f"max_step_ps = {found['max_step'] * ps:.3f}")
    print(f"min_step_ps = {found['min_step'] * ps:.3f}")
    print(f"reversals = {found['reversals']}")
    print(f"fall_reversals = {found['fall_reversals']}")
    print(f"below_ps = {found['below'] * ps:.2f}")
    print(f"above_ps = {found['above'] * ps:.2f}")
    print(f"range_ps = {found['range'] * ps:.2f}")
    print(f"width_change_ps = {found['width_change'] * ps:.2f}")
    print(f"width_change_code = {found['width_change_code']}")
    print(f"input_width_ps = {found['input_width'] * ps:.2f}")
    print(f"mid_delay_ps = {found['mid_delay'] * ps:.2f}")
    print(f"mid_fall_delay_ps = {found['mid_fall_delay'] * ps:.2f}")
    print(f"energy_fj = {found['energy'] * 1e15:.2f}")
    print("rise_ps = " + " ".join(f"{delay * ps:+.2f}" for delay in found["delays"]))
    print("fall_ps = " + " ".join(f"{delay * ps:+.2f}" for delay in found["fall_delays"]))
    print(f"cpu_s = {cpu:.1f}")

    rows = ["code,rise_ps,fall_ps"]
    rows += [f"{code},{rise * ps:.3f},{fall * ps:.3f}"
             for code, (rise, fall) in enumerate(zip(found["rise"], found["fall"]))]
    (folder / "step_table.csv").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    bench_main("dqstrim", main)
