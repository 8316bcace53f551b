"""Receiver bench at one corner: front end, sampler, trim and SR latch."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sarcoilrelay import deck, kitcells, measure, sampler, spice
from sarcoilrelay.sampler import Cycle, resonance, settle_time, signed_code, trim_figures

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rx_frontend", "rx_sampler", "rx_trim", "rx_srlatch"]
KIT_CELLS = ["BUFx4_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L"]
RX_COIL = "dq1ar"
AMPLITUDES_MV = [20, 10, 5, 2, 1, 0.5, 0.2]
REPEATS = 3
ENERGY_CYCLES = 8
TRIM_BRACKET_MV = 250
TRIM_STEPS = 10
SETTLE_MV = 5


def cell_includes(folder):
    targets = [f"build/xschem/{cell}.spice" for cell in CELLS]
    subprocess.run(["make", "-s", "-C", str(ROOT)] + targets, check=True)
    kit = Path(folder) / "kit_cells.sp"
    kit.write_text(kitcells.netlist(KIT_CELLS))
    lines = [f".include {ROOT / target}" for target in targets] + [f".include {kit}"]
    return "\n".join(lines) + "\n"


def run_cycles(corner, cells, cycles, folder, name, flops=True):
    text, stop = sampler.deck(corner, cells, cycles, flops=flops, title=f"rx {name}")
    raw = spice.run_stalled_again(text, folder, name)
    spice.require_end(raw, stop, name)
    return raw, sampler.read_cycles(raw, corner.vdd, cycles)


def source_gain(corner, cells, folder):
    """Differential gain from the source to the sampler's pins, from the operating point."""
    text, _ = sampler.deck(corner, cells, [Cycle(0.04)], title="rx source gain")
    text = re.sub(r"^\.tran .*$", ".op", text, flags=re.M)
    raw = spice.run(text, folder, "gain")
    return float((raw["v(inp)"][0] - raw["v(inn)"][0]).real) / 0.04


# decisions, sensitivity and energy

def measure_decisions(corner, cells, gain, trip, folder):
    """Decisions at overdrives from the trip point of code 0, which sits half an LSB off zero."""
    vdd = corner.vdd
    overdrives = [(-1) ** i * 0.010 for i in range(ENERGY_CYCLES)]
    for amplitude in AMPLITUDES_MV:
        overdrives += [amplitude * 1e-3] * REPEATS + [-amplitude * 1e-3] * REPEATS
    cycles = [Cycle((trip + overdrive) / gain) for overdrive in overdrives]
    raw, readout = run_cycles(corner, cells, cycles, folder, "decisions")
    time = raw["time"]
    want = np.sign(overdrives)

    # a decision counts once its low output has fallen and the SR latch holds it a cycle later
    right, delay = [], []
    for i, rise in enumerate(readout.clock):
        low = "v(qb)" if want[i] > 0 else "v(q)"
        window = (time > rise) & (time < rise + sampler.PERIOD / 2)
        fall = measure.edges(time[window], raw[low][window], vdd / 2, rising=False)
        latch = np.interp(rise + sampler.PERIOD - 2e-12, time, raw["v(d)"])
        held = latch > 0.8 * vdd if want[i] > 0 else latch < 0.2 * vdd
        right.append(bool(len(fall)) and held and readout.lean[i] == want[i])
        delay.append(fall[0] - rise if len(fall) else np.nan)
    right, delay = np.array(right), np.array(delay)

    window = (time >= readout.clock[0]) & (time <= readout.clock[ENERGY_CYCLES])
    energy = -vdd * np.trapezoid(raw["i(vdut)"][window], time[window]) / ENERGY_CYCLES

    passing = {}
    for k, amplitude in enumerate(AMPLITUDES_MV):
        start = ENERGY_CYCLES + 2 * REPEATS * k
        passing[amplitude] = bool(np.all(right[start:start + 2 * REPEATS]))
    sensitivity = None
    for amplitude in AMPLITUDES_MV:
        if not passing[amplitude]:
            break
        sensitivity = amplitude
    ten = ENERGY_CYCLES + 2 * REPEATS * AMPLITUDES_MV.index(10) + np.arange(2 * REPEATS)
    ten = np.concatenate([np.arange(ENERGY_CYCLES), ten])
    if not np.all(right[ten]):
        raise spice.SimulationError("wrong or late decision at 10 mV")
    return {"sensitivity_mv": sensitivity,
            "decision_ps": float(np.mean(delay[ten]) * 1e12),
            "decision_max_ps": float(np.max(delay[ten]) * 1e12),
            "energy_fj": energy * 1e15,
            "passing": passing}


# trim table

def measure_trim(corner, cells, gain, folder, codes=range(64)):
    """Trip point of every code at the pins, by bisection, all codes side by side in each run.

    Each code gets a settling cycle before the one that is read, and neighbouring codes run
    side by side, because the trim's mirror gate settles slowly at the lowest codes.
    """
    codes = sorted(codes, key=lambda code: (signed_code(code), code >> 5))
    low = np.full(len(codes), -TRIM_BRACKET_MV * 1e-3)
    high = np.full(len(codes), TRIM_BRACKET_MV * 1e-3)
    for step in range(TRIM_STEPS):
        middle = (low + high) / 2
        cycles = []
        for level, code in zip(middle, codes):
            cycles += [Cycle(level / gain, code=code)] * 2
        _, readout = run_cycles(corner, cells, cycles, folder, f"trim{step}", flops=False)
        lean = readout.lean[1::2]
        high = np.where(lean > 0, middle, high)
        low = np.where(lean < 0, middle, low)
    trip = (low + high) / 2 * 1e3
    if np.any(np.abs(trip) > TRIM_BRACKET_MV - 2):
        raise spice.SimulationError("a trip point sits at the bisection bracket")
    return dict(zip(codes, trip))


# front end on the lane's Rx coil

def rx_coil(emf=True):
    """The lane's Rx coil from the channel netlist: both halves, their coupling, and in each half
    an induced source in series, a quarter volt on either side of its inductor."""
    text = (ROOT / "spice/channel/lane_ch.sp").read_text()
    halves = {f"{RX_COIL}o", f"{RX_COIL}i"}
    lines = []
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0][0].lower() == "k":
            if {parts[1][1:], parts[2][1:]} == halves:
                lines.append(line)
            continue
        if parts[0][1:].split("_")[0] not in halves:
            continue
        parts = [re.sub(rf"^{RX_COIL}_([pn])$", r"coil_\1", part) for part in parts]
        parts = [re.sub(rf"^{RX_COIL}_m([pn])$", r"mid_\1", part) for part in parts]
        parts = [re.sub(r"^sub\d+$", "0", part) for part in parts]
        name = parts[0]
        if name[0].lower() == "l" and emf:
            lines += [f"vemf_p{name} {parts[1]} emf_a{name} dc 0 ac 0.25",
                      f"{name} emf_a{name} emf_b{name} {parts[3]}",
                      f"vemf_n{name} emf_b{name} {parts[2]} dc 0 ac 0.25"]
        else:
            lines.append(" ".join(parts))
    if sum(line.lower().startswith("l") for line in lines) != 2 or not any(
            line.lower().startswith("k") for line in lines):
        raise spice.SimulationError(f"no two coupled halves of {RX_COIL} in lane_ch.sp")
    return "\n".join(lines) + "\n"


def frontend_deck(corner, cells, rxen, analysis, extra=""):
    lines = [f"rx_frontend bench, {corner.name}", corner.header, cells, sampler.OPTIONS,
             "vdd vdd 0 {vdd}",
             extra or ("vrxen rxen 0 {vdd}" if rxen else "vrxen rxen 0 0"),
             rx_coil(),
             "xfront coil_p coil_n mid_p mid_n rxen inp inn vdd 0 rx_frontend",
             "",
             "* even sampler evaluating, odd one in reset",
             "vclock_even clock_even 0 {vdd}",
             "vclock_odd clock_odd 0 0",
             "xeven inp inn clock_even trim_even_p trim_even_n q_even qb_even vdd 0 rx_sampler",
             "xodd inp inn clock_odd trim_odd_p trim_odd_n q_odd qb_odd vdd 0 rx_sampler",
             "xtrim_even 0 0 0 0 0 0 trim_even_p trim_even_n vdd 0 rx_trim",
             "xtrim_odd 0 0 0 0 0 0 trim_odd_p trim_odd_n vdd 0 rx_trim",
             "xlatch_even q_even qb_even d_even db_even vdd 0 rx_srlatch",
             "xlatch_odd q_odd qb_odd d_odd db_odd vdd 0 rx_srlatch",
             f".nodeset v(qb_even)=0 v(q_even)={corner.vdd}",
             ".save v(inp) v(inn) v(rxen)",
             analysis,
             ".end"]
    return "\n".join(lines) + "\n"


def measure_frontend(corner, cells, folder):
    figures = {}
    for rxen, tag in [(True, ""), (False, "_idle")]:
        raw = spice.run(frontend_deck(corner, cells, rxen, ".ac dec 200 0.1g 40g"),
                        folder, f"front{tag}")
        q, f0 = resonance(raw["frequency"].real, raw["v(inp)"] - raw["v(inn)"])
        figures[f"front_q{tag}"] = q
        figures[f"front_f_ghz{tag}"] = f0 / 1e9
    raw = spice.run(frontend_deck(corner, cells, True, ".op"), folder, "front_op")
    figures["front_vcm_v"] = float(raw["v(inp)"][0].real)

    # common mode from Rxen rising through a kit buffer
    start, stop = 200e-12, 2.5e-9
    enable = (f"vrxen_source rxen_source 0 pwl(0 0 {start * 1e12:.0f}p 0 "
              f"{start * 1e12 + 15:.0f}p {{vdd}})\n"
              "xrxen 0 vdd rxen_source rxen BUFx4_ASAP7_75t_L")
    text = frontend_deck(corner, cells, True, f".tran 1p {stop * 1e12:.0f}p 0 4p", enable)
    raw = spice.run_stalled_again(text, folder, "front_settle")
    spice.require_end(raw, stop, "front_settle")
    time = raw["time"]
    rising = measure.edges(time, raw["v(rxen)"], corner.vdd / 2, rising=True)
    if len(rising) != 1:
        raise spice.SimulationError(f"front_settle: {len(rising)} rxen edges")
    common = (raw["v(inp)"] + raw["v(inn)"]) / 2
    if abs(common[-1] - figures["front_vcm_v"]) > 2e-3:
        raise spice.SimulationError("front_settle: common mode still moving at the end")
    figures["front_settle_ps"] = settle_time(time, common, rising[0], SETTLE_MV * 1e-3) * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    deck.corner_argument(parser)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--no-trim", action="store_true", help="skip the 64-code trim table")
    args = parser.parse_args()
    corner = deck.Corner(args.corner)
    folder = args.folder or ROOT / "build/work/rx" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    cells = cell_includes(folder)

    figures = {}
    gain = source_gain(corner, cells, folder)
    trips = measure_trim(corner, cells, gain, folder, [0] if args.no_trim else range(64))
    figures["trip_code0_mv"] = trips[0]
    figures.update(measure_decisions(corner, cells, gain, trips[0] * 1e-3, folder))
    start = spice.cpu_seconds()
    instant = sampler.decision_instant(corner, cells, folder)
    figures["decision_instant_ps"] = instant.center * 1e12
    figures["aperture_ps"] = instant.width * 1e12
    figures["instant_cpu_s"] = spice.cpu_seconds() - start
    start = spice.cpu_seconds()
    flips, held, cycles = sampler.reversal_flips(corner, cells, folder)
    figures["reversal_held_right"] = held
    figures["reversal_held_cycles"] = cycles
    for ratio, flip in flips.items():
        figures[f"reversal_flip_ps[{ratio:g}]"] = flip * 1e12
    table = sampler.reversal_table(flips, instant.center)
    for (ratio, delay), (kept, modelled) in table.items():
        figures[f"reversal_kept[{ratio:g},{delay * 1e12:.0f}ps]"] = int(kept)
        figures[f"reversal_model_kept[{ratio:g},{delay * 1e12:.0f}ps]"] = int(modelled)
    # the cases where the model keeps the level and the sampler does not
    figures["reversal_model_optimistic"] = sum(modelled and not kept
                                               for kept, modelled in table.values())
    figures["reversal_model_pessimistic"] = sum(kept and not modelled
                                                for kept, modelled in table.values())
    figures["reversal_cpu_s"] = spice.cpu_seconds() - start
    figures.update(measure_frontend(corner, cells, folder))
    if not args.no_trim:
        figures.update(trim_figures(trips))
    figures["cpu_s"] = spice.cpu_seconds()

    print(f"corner = {corner.name}")
    for name, value in figures.items():
        if name == "passing":
            for amplitude, ok in value.items():
                print(f"decision_{amplitude:g}mv = {'pass' if ok else 'fail'}")
        elif value is None:
            print(f"{name} = none")
        else:
            print(f"{name} = {value:.4g}")
    if not args.no_trim:
        for code in range(64):
            print(f"trim_trip_mv[{code}] = {trips[code]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
