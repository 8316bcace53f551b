"""Delay line at one corner: all 64 codes, and 4 GHz clocks of uneven duty through it and clk_split."""
import argparse
import queue
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sarcoilrelay import delayline, spice
from sarcoilrelay.deck import Corner, corner_argument, leaf_includes

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["dly_stage", "clk_split", "rx_sampler"]
DUTY_CODES = [0, 16, 48, 63]
SPACING_CODES = [16, 48, 63]
DUTIES = [0.4, 0.5, 0.6]
WORKERS = 2


def cells(corner):
    """Include lines for the cells the decks use; signoff's netlist must hold all of them."""
    try:
        lines = leaf_includes(corner, LEAF_CELLS)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(str(error)) from None
    lines.append(f".include {ROOT / 'spice/dly_line.sp'}")
    return "\n".join(lines) + "\n"


class Workers:
    """Two ngspice runs at a time, each in a folder of its own."""

    def __init__(self, base):
        self.folders = queue.Queue()
        for k in range(WORKERS):
            self.folders.put(base / f"worker{k}")
        self.pool = ThreadPoolExecutor(WORKERS)

    def submit(self, function, *args, **kwargs):
        def task():
            folder = self.folders.get()
            try:
                return function(*args, folder=folder, **kwargs)
            finally:
                self.folders.put(folder)
        return self.pool.submit(task)


def pulse(corner, text, codes, known, folder):
    return delayline.run_pulse(corner, text, folder, codes, known)


def clock(corner, text, codes, duty, known, folder):
    return delayline.run_clock(corner, text, folder, codes, duty, known)


def main():
    parser = argparse.ArgumentParser()
    corner_argument(parser)
    args = parser.parse_args()
    corner = Corner(args.corner)
    base = corner.folder / "delayline"
    base.mkdir(parents=True, exist_ok=True)

    workers = Workers(base)
    try:
        text = cells(corner)

        # The lowest codes first, with a generous stop time; the rest then stop soon after
        # their last edge.
        batches = [list(range(start, start + 8)) for start in range(0, 64, 8)]
        table = workers.submit(pulse, corner, text, batches[0], None).result()
        known = {code: max(delays) for code, delays in table.items()}
        pending = [workers.submit(pulse, corner, text, batch, known) for batch in batches[1:]]
        clocks = {duty: workers.submit(clock, corner, text, SPACING_CODES if duty == 0.5 else DUTY_CODES,
                                       duty, known) for duty in DUTIES}
        for future in pending:
            table.update(future.result())
        duty = {key: future.result() for key, future in clocks.items()}
    except (spice.SimulationError, ValueError) as error:
        workers.pool.shutdown(cancel_futures=True)
        print(f"error = {error}", file=sys.stderr)
        return 1

    ps = 1e12
    codes = range(64)
    rise = np.array([table[code].line_rise for code in codes]) * ps
    fall = np.array([table[code].line_fall for code in codes]) * ps
    figures = delayline.table_figures(rise, fall)
    even = delayline.table_figures(np.array([table[code].even_rise for code in codes]) * ps,
                                   np.array([table[code].odd_rise for code in codes]) * ps)
    duty_errors = [(duty[d][code]["line_high"] - duty[d][code]["strobe_high"]) * ps
                   for d in (0.4, 0.6) for code in DUTY_CODES]
    spacing_errors = [(duty[0.5][code]["spacing"] - duty[0.5][code]["strobe_high"]) * ps
                      for code in SPACING_CODES]
    cpu = spice.cpu_seconds()

    print(f"reversals = {figures['reversals']}")
    print(f"max_step_ps = {figures['max_step']:.2f}")
    print(f"min_step_ps = {figures['min_step']:.2f}")
    print(f"range_ps = {figures['range']:.1f}")
    print(f"skew_ps = {rise[63] - fall[63]:.2f}")
    print(f"duty_error_ps = {max(abs(e) for e in duty_errors):.2f}")
    print(f"even_odd_error_ps = {max(abs(e) for e in spacing_errors):.2f}")
    print(f"clock_reversals = {even['reversals']}")
    print(f"code0_rise_ps = {rise[0]:.1f}")
    print(f"code0_fall_ps = {fall[0]:.1f}")
    for share, errors in ((40, duty_errors[:len(DUTY_CODES)]), (60, duty_errors[len(DUTY_CODES):])):
        print(f"duty{share}_errors_ps = " + " ".join(f"{error:+.2f}" for error in errors))
    print("spacing_errors_ps = " + " ".join(f"{error:+.2f}" for error in spacing_errors))
    print(f"strobe_high_ps = {duty[0.5][SPACING_CODES[0]]['strobe_high'] * ps:.2f}")
    print(f"cpu_s = {cpu:.1f}")

    columns = delayline.LineDelay._fields
    rows = [",".join(["code"] + [f"{name}_ps" for name in columns])]
    rows += [",".join([str(code)] + [f"{value * ps:.2f}" for value in table[code]]) for code in codes]
    (base / "delay_table.csv").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
