"""Pieces shared by the transistor benches: corner header, cell netlists, sources."""
import copy
import math
import os
import re
from pathlib import Path

from . import corners, kitcells
from .spice import ROOT

KIT_CELLS = ["BUFx4_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L"]
LEAF_CELLS = ["tx_pulse", "tx_hbridge", "rx_frontend", "rx_sampler", "rx_trim",
              "rx_srlatch", "dly_stage", "clk_split", "dqs_hyst", "dqs_trim"]
DEFAULT_CORNER = "tt_0p70v_25c"
LEVELS = ["spice/flop_pins.sp", "spice/dly_line.sp", "spice/die_ctrl.sp", "spice/die_receive.sp",
          "spice/die_relay.sp", "spice/die_lanes.sp", "spice/die_aggressor.sp",
          "spice/channel/lane_ch.sp"]


class Corner:
    """The corner a bench runs at: signoff's, or one named from the lock."""

    def __init__(self, name=None, **overrides):
        if os.environ.get("SIGNOFF_HEADER"):
            env = corners.from_environment()
            self.name = env["corner"]
            self.vdd = float(env["vdd"])
            self.temp = float(env["temp"])
            self.rate_gbps = float(env["rate_gbps"] or 8)
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        else:
            known = corners.corners()
            if name not in known:
                raise ValueError(f"unknown corner {name!r}; the corners are {', '.join(known)}")
            corner = known[name]
            self.name = name
            self.vdd = corner["vdd"]
            self.temp = corner["temp"]
            self.rate_gbps = float(overrides.get("rate_gbps", corner["params"]["rate_gbps"]))
            self.header = corners.header(name, **overrides)
            self.netlist = None
            self.folder = ROOT / "build/work" / name
        self.folder.mkdir(parents=True, exist_ok=True)

    @property
    def ui(self):
        return 1e-9 / self.rate_gbps

    def at_supply(self, volts):
        """This corner with its supply parameter set to volts, as a die's own supply sits."""
        found = copy.copy(self)
        header, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={volts:.5g}",
                                self.header)
        if count != 1:
            raise ValueError(f"the corner header sets vdd {count} times, not once")
        found.header, found.vdd = header, volts
        return found

    def cell_text(self):
        """The leaf cells' netlists as one text: signoff's netlist, or the xschem netlists."""
        if self.netlist is not None:
            return self.netlist.read_text()
        return "".join((ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in LEAF_CELLS)

    def cells(self, folder, channel=None, levels=LEVELS):
        """.include lines for the leaf cells, kit cells and the levels above them."""
        levels = [ROOT / level for level in levels]
        if channel is not None:
            levels = [Path(channel).resolve() if level.name == "lane_ch.sp" else level
                      for level in levels]
        if self.netlist is not None:
            lines = [f".include {self.netlist}"]
        else:
            kit = Path(folder) / "kit_cells.sp"
            kit.write_text(kitcells.netlist(KIT_CELLS))
            lines = [f".include {ROOT / 'build/xschem' / cell}.spice" for cell in LEAF_CELLS]
            lines.append(f".include {kit}")
        lines += [f".include {level}" for level in levels]
        return "\n".join(lines) + "\n"


def leaf_includes(corner, names):
    """.include lines for the named leaf cells, from signoff's netlist when a bench runs under it,
    else from the xschem netlists; a cell missing from either is an error."""
    if corner.netlist is not None:
        text = corner.netlist.read_text()
        lines = [f".include {corner.netlist.resolve()}"]
    else:
        paths = [ROOT / "build/xschem" / f"{cell}.spice" for cell in names]
        missing = [str(path) for path in paths if not path.exists()]
        if missing:
            raise FileNotFoundError(f"no netlist {', '.join(missing)}: run make netlist")
        text = "".join(path.read_text() for path in paths)
        lines = [f".include {path}" for path in paths]
    missing = [cell for cell in names
               if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I)]
    if missing:
        raise ValueError(f"the netlist lacks {', '.join(missing)}")
    return lines


def corner_argument(parser):
    """The bench's corner argument: a locked or crossed corner, typical by default."""
    names = list(corners.corners())
    parser.add_argument("corner", nargs="?", default=DEFAULT_CORNER, choices=names,
                        metavar="CORNER", help=f"one of {', '.join(names)}")


def pwl(name, plus, minus, times, values):
    points = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in zip(times, values))
    return f"{name} {plus} {minus} pwl({points})\n"


NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}
PWL_SOURCE = re.compile(r"(?im)^v(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+pwl[ \t]*\(([^)]*)\)[ \t]*$")


def spice_number(word):
    match = NUMBER.match(word.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def without_breakpoints(text):
    """Every PWL voltage source of a deck as a behavioural source through the same points.

    ngspice sets a breakpoint at each corner of a PWL source and restarts its step small there.
    The second-hop deck has about 12 corners a UI (die 1's latch inputs, the clocks, the
    neighbours' and the aggressor's data), and half of its time points fell below 1 ps; the lane
    deck has fewer. pwl() in a B source sets none, so the step follows the circuit up to the
    deck's maximum, which each deck sets for its own accuracy. pwl() extrapolates past its last
    point, so the last value is held to 1 s. A source whose current is read must stay a V source.
    """
    def behavioural(match):
        name, plus, minus, body = match.groups()
        values = [spice_number(word) for word in body.split()]
        if len(values) < 2 or len(values) % 2:
            raise ValueError(f"v{name}: a PWL needs time and value pairs")
        values += [1.0, values[-1]]
        points = ", ".join(f"{value:.6g}" for value in values)
        return f"bv{name} {plus} {minus} v=pwl(time, {points})"

    return PWL_SOURCE.sub(behavioural, text)


def bit_pwl(name, plus, minus, bits, first_change, period, high, edge=15e-12):
    """A bit stream whose value k holds from first_change + (k-1) * period, with real edges."""
    times, values = [0.0], [high * bits[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = first_change + (k - 1) * period
            times += [start, start + edge]
            values += [high * bits[k - 1], high * bits[k]]
    return pwl(name, plus, minus, times, values)


def clock_pwl(name, plus, minus, period, first_rise, stop, high, edge=15e-12):
    times, values = [0.0], [0.0]
    t = first_rise
    while t < stop:
        times += [t, t + edge, t + period / 2, t + period / 2 + edge]
        values += [0.0, high, high, 0.0]
        t += period
    return pwl(name, plus, minus, times, values)


def supply_ramp(name, plus, minus, vdd, ramp, points=20):
    """A raised-cosine start-up from 0 V.

    The operating point of the whole lane is then the trivial one at zero supply; gmin and
    source stepping from full supply did not converge in the repeater die. A raised cosine over
    a few ns rings the package (1 nH into the die's decoupling) far less than a linear ramp.
    """
    times = [ramp * k / points for k in range(points + 1)]
    values = [vdd * 0.5 * (1 - math.cos(math.pi * k / points)) for k in range(points + 1)]
    return pwl(name, plus, minus, times, values)


def scaled_cell(netlist, name, factor):
    """A copy of cell `name` as one cell of `factor` times the size, named NAME_xFACTOR.

    ngspice ignores m on an X line for OSDI devices, so m goes on every device, resistor and
    capacitor line of the copy. A cell that calls other subcircuits cannot be scaled so.
    """
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", netlist,
                      re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no .subckt {name} in the netlist")
    lines = re.sub(r"\n\+", " ", match.group(0)).splitlines()
    scaled_name = f"{name}_x{factor}"
    out = []
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            line = re.sub(rf"(?i)^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{scaled_name}", line)
        elif word.startswith(".ends"):
            line = f".ends {scaled_name}"
        elif word[:1] in ("n", "c", "r"):
            line = re.sub(r"\s+m\s*=\s*\S+", "", line) + f" m={factor}"
        elif word[:1] == "x":
            raise ValueError(f"{name} calls a subcircuit ({line.split()[0]}), which m cannot reach")
        out.append(line)
    return "\n".join(out) + "\n"
