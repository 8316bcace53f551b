"""Strobe spacing trim: all sixteen codes in one deck, their edge delays, step table and energy."""
import numpy as np

from . import spice
from .measure import edges

CODES = 16
MID_CODE = 8
BITS = 4
CODE_RESISTANCE = "2k"

# The comparator's pulse at the design value of tau; the taps hold 45 to 55 ps at every corner.
PULSE_WIDTH = 50e-12
SOURCE_EDGE = 15e-12
FIRST_EDGE = 20e-12
STOP = 340e-12
MAX_STEP = "1p"


def fet(name, drain, gate, source, bulk, model, fins):
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"asej='{fins} * 0.92e-15' adej='{fins} * 0.92e-15' "
            f"psej='{fins} * 0.122e-6' pdej='{fins} * 0.122e-6'")


# dqs_hyst's fire gate: a NOR of the one-shot's active-low relay_b and the steering, steered on
DRIVER = "\n".join([
    "* comparator fire gate",
    ".subckt trim_drive src fire vdd vss",
    fet("relay_p", "relay_b", "src", "vdd", "vdd", "pmos_lvt", 8),
    fet("relay_n", "relay_b", "src", "vss", "vss", "nmos_lvt", 6),
    fet("steer_p", "stack", "vss", "vdd", "vdd", "pmos_lvt", 8),
    fet("fire_p", "fire", "relay_b", "stack", "vdd", "pmos_lvt", 8),
    fet("fire_n", "fire", "relay_b", "vss", "vss", "nmos_lvt", 3),
    fet("steer_n", "fire", "vss", "vss", "vss", "nmos_lvt", 3),
    "Crelay_b relay_b vss {0.15f*wire_scale}",
    "Cstack stack vss {0.15f*wire_scale}",
    "Cfire fire vss {0.15f*wire_scale}",
    ".ends trim_drive", ""])

# what the trimmed shot drives: dqs_hyst's merge NOR (its other input idle), the pulse inverter,
# and on the pulse tx_hbridge's up NAND with its next inverter and the toggle's clock pins
LOAD = "\n".join([
    "* merge gate, pulse inverter, bridge input and toggle clock",
    ".subckt trim_load trimmed vdd vss",
    fet("merge_pa", "merge_stack", "vss", "vdd", "vdd", "pmos_lvt", 8),
    fet("merge_pb", "pulse_b", "trimmed", "merge_stack", "vdd", "pmos_lvt", 8),
    fet("merge_nhi", "pulse_b", "trimmed", "vss", "vss", "nmos_lvt", 4),
    fet("merge_nlo", "pulse_b", "vss", "vss", "vss", "nmos_lvt", 4),
    fet("pulse_p", "pulse", "pulse_b", "vdd", "vdd", "pmos_lvt", 8),
    fet("pulse_n", "pulse", "pulse_b", "vss", "vss", "nmos_lvt", 6),
    fet("nand_na", "set_b", "pulse", "stack", "vss", "nmos_lvt", 16),
    fet("nand_nb", "stack", "vdd", "vss", "vss", "nmos_lvt", 16),
    fet("nand_pa", "set_b", "pulse", "vdd", "vdd", "pmos_lvt", 12),
    fet("nand_pb", "set_b", "vdd", "vdd", "vdd", "pmos_lvt", 12),
    fet("low_p", "low_gate", "set_b", "vdd", "vdd", "pmos_lvt", 90),
    fet("low_n", "low_gate", "set_b", "vss", "vss", "nmos_lvt", 60),
    fet("ended_p", "ended", "pulse", "vdd", "vdd", "pmos_lvt", 6),
    fet("ended_n", "ended", "pulse", "vss", "vss", "nmos_lvt", 4),
    fet("master", "vdd", "pulse", "vdd", "vdd", "pmos_lvt", 2),
    fet("slave", "vss", "pulse", "vss", "vss", "nmos_lvt", 2),
    "Cmerge_stack merge_stack vss {0.15f*wire_scale}",
    "Cpulse_b pulse_b vss {0.15f*wire_scale}",
    "Cpulse pulse vss {0.15f*wire_scale}",
    "Cset_b set_b vss {0.15f*wire_scale}",
    "Cstack stack vss {0.15f*wire_scale}",
    "Clow low_gate vss {0.15f*wire_scale}",
    "Cended ended vss {0.15f*wire_scale}",
    "Ctrimmed trimmed vss {0.15f*wire_scale}",
    ".ends trim_load", ""])


def source(width=PULSE_WIDTH, edge=SOURCE_EDGE, first=FIRST_EDGE):
    """PWL text of one positive pulse, `width` between its half-level crossings."""
    points = [(0, "0"), (first, "0"), (first + edge, "{vdd}"), (first + width, "{vdd}"),
              (first + width + edge, "0")]
    return "pwl(" + " ".join(f"{time * 1e12:.2f}p {level}" for time, level in points) + ")"


def deck(corner, cells, width=PULSE_WIDTH, stop=STOP, title="dqs_trim codes"):
    """One comparator shot through sixteen trim cells, one at each code, each on its own driver and load.

    The mid-code cell runs on a supply of its own, so its energy can be read.
    """
    vdd = corner.vdd
    lines = [title, corner.header, cells, DRIVER, LOAD,
             "Vdd vdd 0 {vdd}",
             "Vcell vdd_cell 0 {vdd}",
             f"Vsrc src 0 {source(width)}"]
    state = {}
    saves = ["i(vcell)", "v(src)"]
    for code in range(CODES):
        pins = []
        for bit in reversed(range(BITS)):
            on = code >> bit & 1
            lines += [f"Rk{code}_{bit} {'vdd' if on else '0'} k{code}_{bit} {{{CODE_RESISTANCE}*res_scale}}",
                      f"Ck{code}_{bit} k{code}_{bit} 0 {{0.15f*wire_scale}}"]
            pins.append(f"k{code}_{bit}")
            state[f"k{code}_{bit}"] = vdd if on else 0.0
            state[f"xtrim{code}.en_b[{bit}]"] = 0.0 if on else vdd
            state[f"xtrim{code}.en[{bit}]"] = vdd if on else 0.0
        supply = "vdd_cell" if code == MID_CODE else "vdd"
        lines += [f"Xdrive{code} src in{code} vdd 0 trim_drive",
                  f"Xtrim{code} in{code} {' '.join(pins)} out{code} {supply} 0 dqs_trim",
                  f"Xload{code} out{code} vdd 0 trim_load"]
        state.update({f"in{code}": 0.0, f"out{code}": 0.0,
                      f"xdrive{code}.relay_b": vdd, f"xdrive{code}.stack": vdd,
                      f"xload{code}.merge_stack": vdd, f"xload{code}.pulse_b": vdd,
                      f"xload{code}.pulse": 0.0, f"xload{code}.set_b": vdd,
                      f"xload{code}.stack": 0.0, f"xload{code}.low_gate": 0.0,
                      f"xload{code}.ended": vdd})
        state.update({f"xtrim{code}.m{node}": vdd if node % 2 else 0.0 for node in range(1, 6)})
        saves += [f"v(in{code})", f"v(out{code})"]

    lines += spice.settled_transient(state, saves, MAX_STEP, stop)
    return "\n".join(lines) + "\n"


def pulse_edges(time, wave, level, name):
    """The rising and the falling edge of exactly one positive pulse in wave."""
    up = edges(time, wave, level, True)
    down = edges(time, wave, level, False)
    if len(up) != 1 or len(down) != 1:
        raise spice.SimulationError(f"{name}: {len(up)} rising and {len(down)} falling edges, "
                                    "not one pulse")
    if down[0] <= up[0]:
        raise spice.SimulationError(f"{name}: falls before it rises")
    return float(up[0]), float(down[0])


def code_delays(time, inputs, outputs, level):
    """Rising and falling edge delays, input to output, of each code's cell (arrays over codes)."""
    if len(inputs) != len(outputs) or not inputs:
        raise ValueError("one input and one output wave a code")
    rise, fall = [], []
    for code, (wave_in, wave_out) in enumerate(zip(inputs, outputs)):
        in_up, in_down = pulse_edges(time, wave_in, level, f"code {code} input")
        out_up, out_down = pulse_edges(time, wave_out, level, f"code {code} output")
        if out_up <= in_up or out_down <= in_down:
            raise spice.SimulationError(f"code {code}: output edge ahead of its input edge")
        rise.append(out_up - in_up)
        fall.append(out_down - in_down)
    return np.array(rise), np.array(fall)


def step_figures(rise, fall, mid=MID_CODE):
    """Figures of the step table; the rising edge sets the pulse spacing, the falling one the width end."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or len(rise) <= mid:
        raise ValueError(f"rise and fall tables of equal length beyond code {mid}")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("a delay is missing")
    steps = np.diff(rise)
    width = fall - rise
    worst = int(np.argmax(np.abs(width - width[mid])))
    return {"delays": list(rise - rise[mid]),
            "fall_delays": list(fall - fall[mid]),
            "step": float((rise[-1] - rise[0]) / (len(rise) - 1)),
            "max_step": float(steps.max()),
            "min_step": float(steps.min()),
            "reversals": int(np.sum(steps <= 0)),
            "fall_reversals": int(np.sum(np.diff(fall) <= 0)),
            "below": float(rise[mid] - rise[0]),
            "above": float(rise[-1] - rise[mid]),
            "range": float(rise[-1] - rise[0]),
            "width_change": float(abs(width[worst] - width[mid])),
            "width_change_code": worst,
            "mid_delay": float(rise[mid]),
            "mid_fall_delay": float(fall[mid])}


def supply_energy(time, current, vdd):
    """Energy drawn from a supply over the run; ngspice gives a source's current into its plus node."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(time) < 2 or current.shape != time.shape:
        raise ValueError("no supply current over the run")
    drawn = -current
    return float(vdd * np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(time)))


def measure(corner, cells, folder, width=PULSE_WIDTH):
    """The trim's delays at every code against mid-code (seconds), with the table's figures.

    cells is deck text that defines dqs_trim. One deck, sixteen cells, each behind its own copy
    of the comparator's fire gate and loaded with the merge gate and what follows it.
    """
    raw = spice.run(deck(corner, cells, width), folder, "dqstrim")
    spice.require_end(raw, STOP, "dqstrim")
    time, level = raw["time"], corner.vdd / 2
    for name in ["v(src)", "i(vcell)"] + [f"v({kind}{code})" for kind in ("in", "out")
                                          for code in range(CODES)]:
        if name not in raw:
            raise spice.SimulationError(f"dqstrim: no {name} in the raw file")
    inputs = [raw[f"v(in{code})"] for code in range(CODES)]
    outputs = [raw[f"v(out{code})"] for code in range(CODES)]
    rise, fall = code_delays(time, inputs, outputs, level)
    result = step_figures(rise, fall)
    in_up, in_down = pulse_edges(time, inputs[MID_CODE], level, "mid-code input")
    result["input_width"] = in_down - in_up
    result["energy"] = supply_energy(time, raw["i(vcell)"], corner.vdd)
    result["rise"] = list(rise)
    result["fall"] = list(fall)
    return result
