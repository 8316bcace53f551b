"""The two-hop transistor lane: controller die, repeater dies 1 and 2, the dies above."""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck, measure, parallel, prbs
from .spice import ROOT, SimulationError

NEIGHBOUR_LANES = [0, 1, 2, 4, 5, 6, 7]
DQ_SITES = {0: ("dq0at", "dq0ar"), 1: ("dq1ar", "dq1at", "dq1bt", "dq1br"),
            2: ("dq2br", "dq2bt", "dq2ct", "dq2cr")}
DQS_SITES = {0: ("qs0t0", "qs0r0"), 1: ("qs1r0", "qs1t0", "qs1t1", "qs1r1"),
             2: ("qs2r1", "qs2t1", "qs2t2", "qs2r2")}
# transmitters two dies above each DQ receiver and three above each strobe receiver
DQ_AGGRESSORS = {"dq3at": 3, "dq4bt": 4}
DQS_AGGRESSORS = {"qs4t0": 4, "qs5t1": 5}
DIES = range(6)
# A transmitting DQ site damps its nested Rx coil. The strobe's sites stay cut: damped, the
# strobe bench at slow missed 13 pulses over its seeds against none cut.
STROBE_SITES_DAMPED = False
GROUPS = ["rx", "clk", "tx", "dqs", "nb"]
SHARED = 7                      # transmitters of the neighbour lanes, as one
# At the default abstol and vntol the transient stalls in femtosecond steps (at a bond-wire node
# once the transmitters start). With these looser ones the delay line's code-0 delay moved 0.05 ps.
# No KLU: it stalled the lane at the controller's bond wire on the first clock edge, where the
# default solver runs through.
OPTIONS = ".option reltol=1e-3 abstol=1e-9 vntol=1e-5\n"
# The lane deck's sources set no breakpoints (deck.without_breakpoints), so the step grows to its
# maximum between edges; at 3.5 ps the rebuilt clocks' edges sat 3.5 to 4.4 ps after a 0.5 ps
# reference over the first 3 ns at slow, as with the PWL sources at 4 ps (3.4 to 4.2 ps), on
# 0.84 of the time points.
MAX_STEP = 3.5e-12
STROBE_MID = 8                   # dqs_trim's mid-code, where reset leaves it


@dataclass
class LaneSetup:
    codes: dict = field(default_factory=lambda: {1: 32, 2: 32})
    trims: dict = field(default_factory=lambda: {1: (0, 0), 2: (0, 0)})
    strobe_trims: dict = field(default_factory=lambda: {1: STROBE_MID, 2: STROBE_MID})
    tau: int = 1                     # pulse-width tap of every transmitter
    bits: int = 170                  # bits sent, settling included
    ramp: float = 0.5e-9             # supply start-up, package bypassed
    first_rise: float = 1.2e-9       # controller clock's first rising edge
    # clock phase, against the controller's, of the other transmitters of each die; they all
    # share the controller's phase so that the run resolves one set of edges, not six
    die_phase: dict = field(default_factory=lambda: {die: 0.0 for die in range(1, 6)})
    shift: int = 0                   # PRBS7 index of the first bit sent
    stop: float = None
    decoupling: float = 500e-12
    damping: float = 2e-9            # series 2 ohm, near the package's sqrt(L/C)
    neighbours: bool = True          # the seven other transmitters of dies 0 to 2
    aggressors: bool = True          # the transmitters of dies 3 to 5
    held: float = None               # supplies held on their running level until then (held_start)


# Rx coils are cut at the middle turn, so they have four ends: DQ dq1ar, strobe qs1r0
RX_COIL = re.compile(r"dq\d[abc]r|qs\dr\d")


def coil(name):
    """A coil's ends on the lane's nets: p and n, then the middle-turn ends of an Rx coil."""
    if RX_COIL.fullmatch(name):
        return f"c_{name}_p c_{name}_n c_{name}_mp c_{name}_mn"
    return f"c_{name}_p c_{name}_n"


def channel_instance(ports):
    """The channel with its coil ends on the lane's nets; a die's neighbour coils share one pair."""
    nets = []
    for port in ports:
        if port.startswith("sub"):
            nets.append(f"vss{port[3:]}")
            continue
        coil_name, _, end = port.rpartition("_")
        shared = re.fullmatch(r"nb(\d)_\d", coil_name)
        nets.append(f"c_nb{shared.group(1)}_{end}" if shared else f"c_{coil_name}_{end}")
    return "xch " + " ".join(nets) + " lane_ch\n"


def scaled_cells(netlist_text):
    """The shared neighbour transmitter: tx_pulse and tx_hbridge at SHARED times the size."""
    return "".join(deck.scaled_cell(netlist_text, name, SHARED) for name in ("tx_pulse", "tx_hbridge"))


def deck_cells(corner, folder, levels=deck.LEVELS):
    """The lane deck's .include lines, with the shared transmitter written into folder, and the
    channel's ports."""
    shared = Path(folder) / "shared_transmitter.sp"
    shared.write_text(scaled_cells(corner.cell_text()))
    cells = (corner.cells(folder, levels=levels) + f".include {shared}\n"
             + f".include {ROOT / 'spice/dqs_path.sp'}\n")
    return cells, channel_ports(ROOT / "spice/channel/lane_ch.sp")


def group_meters(die):
    """Zero-volt meters from a die's supply to each group's supply net."""
    groups = GROUPS if die in (1, 2) else ("tx", "dqs", "nb") if die == 0 else ()
    return "".join(f"vm_{group}{die} vdd{die} vdd_{group}{die} 0\n" for group in groups)


def supplies(corner, setup):
    if setup.held is not None:
        return held_start(corner, setup)
    text = "* supplies: bond wire and package, on-die decoupling with a damping branch\n"
    for die in DIES:
        text += deck.supply_ramp(f"vpk{die}", f"pk{die}", "0", corner.vdd, setup.ramp)
        # each bond wire carries its own capacitance, about 50 fF, at its die end: a node between
        # an inductor and a resistor with none collapsed ngspice's time step at slow
        text += (f"lbw{die} pk{die} bw{die} 1n\n"
                 f"rbw{die} bw{die} vdd{die} {{0.2*res_scale}}\n"
                 f"cbw{die} bw{die} 0 {{0.05p*cap_scale}}\n"
                 f"lgw{die} vss{die} gw{die} 1n\n"
                 f"rgw{die} gw{die} 0 {{0.2*res_scale}}\n"
                 f"cgw{die} gw{die} 0 {{0.05p*cap_scale}}\n"
                 f"cdec{die} vdd{die} dc{die} {{{setup.decoupling}*cap_scale}}\n"
                 f"rdec{die} dc{die} vss{die} {{0.05*res_scale}}\n"
                 f"cdamp{die} vdd{die} dd{die} {{{setup.damping}*cap_scale}}\n"
                 f"rdamp{die} dd{die} vss{die} {{2*res_scale}}\n")
        # Start-up only: the bond wires and the damping resistor are bypassed while the supplies
        # come up, so the package does not ring, nor the damping branch charge, for tens of ns
        # before the first bit. The bypass is gone before any clock starts.
        release = setup.ramp + 0.4e-9
        gate = f"50*(1-tanh((time-{release * 1e12:.0f}p)/50p))"
        text += (f"bby{die} pk{die} vdd{die} i=v(pk{die},vdd{die})*{gate}\n"
                 f"bbg{die} vss{die} 0 i=v(vss{die})*{gate}\n"
                 f"bbd{die} dd{die} vss{die} i=v(dd{die},vss{die})*{gate}\n")
        text += group_meters(die)
    return text


# Held start-up. Released at start-up alone, the package rings for about 5 ns: the bond wires
# keep the current they took while the decoupling charged, and then take the die's running
# current only through the LC of 2 nH and 2.5 nF. Here each die's supply is held at its running
# level until setup.held instead: the die's load current less that of its decoupling, filtered
# over 0.3 ns, is the estimate; a stiff clamp holds the die's pins at the supply less that
# estimate's drop across the bond wires' resistance, and a voltage in series with each bond wire
# drives its current to the estimate within about 0.25 ns (4 ohm on 1 nH). At the release the
# wires carry the running current and the decoupling sits at the running voltage, so the clamp
# and the drives let go with nothing left to ring. The estimate holds its value from the release
# (a gain of 0.999999, not 1, so that the operating point has one estimate, zero).
HELD_CLAMP = 5000               # S, the clamps' conductance, stiff against the 3.5 A that
                                # charges the decoupling during the ramp
HELD_DRIVE = 4.0                # ohm, the bond wires' drive per ampere of error
HELD_FILTER = (1e3, 0.3e-12)    # the estimate's RC
HELD_EDGE = 200e-12             # width of the release
# The lane and second-hop decks release 1.6 ns after the controller's first clock edge. In a
# second-hop code run at typical held to 1.8 ns after that edge, each repeater die's mean supply
# over 0.5 ns stayed within 0.3 mV of its level at 6 to 8 ns from 1.3 ns after the edge on,
# where released at start-up alone die 1's sagged 6.8 mV and was still 1.6 mV low at 5 ns.
HELD_AFTER = 1.6e-9


def held_start(corner, setup):
    bond = "0.2*res_scale"
    start, end = setup.ramp + 100e-12, setup.held + HELD_EDGE / 2
    r, c = HELD_FILTER
    # straight-line gates, exactly 0 or 1 away from their edges, as nodes: the estimate's
    # expression with its three pwl() calls written out failed ngspice's parse-tree check
    text = ("* supplies: bond wire and package, on-die decoupling with a damping branch, held on\n"
            "* their running level until the release (held_start)\n"
            f"bheld_on held_on 0 v=pwl(time,0,0,{start:.4g},0,{start + 40e-12:.4g},1,"
            f"{end - HELD_EDGE:.4g},1,{end:.4g},0,1,0)\n"
            f"bheld_clamp held_clamp 0 v=pwl(time,0,1,{end - HELD_EDGE:.4g},1,{end:.4g},0,1,0)\n")
    active, clamp = "v(held_on)", f"{HELD_CLAMP}*v(held_clamp)"
    for die in DIES:
        supply, ground, est = f"v(pk{die},vdd{die})-{bond}*v(est{die})", \
            f"v(vss{die})-{bond}*v(est{die})", f"v(est{die})"
        text += deck.supply_ramp(f"vpk{die}", f"pk{die}", "0", corner.vdd, setup.ramp)
        text += (f"bdrb{die} pkl{die} pk{die} v={HELD_DRIVE}*{active}*({est}-i(vmb{die}))\n"
                 f"lbw{die} pkl{die} bw{die} 1n\n"
                 f"vmb{die} bw{die} bwm{die} 0\n"
                 f"rbw{die} bwm{die} vdd{die} {{{bond}}}\n"
                 f"cbw{die} bw{die} 0 {{0.05p*cap_scale}}\n"
                 f"lgw{die} vss{die} gwl{die} 1n\n"
                 f"bdrg{die} gw{die} gwl{die} v={HELD_DRIVE}*{active}*({est}-i(vmg{die}))\n"
                 f"vmg{die} gw{die} gwm{die} 0\n"
                 f"rgw{die} gwm{die} 0 {{{bond}}}\n"
                 f"cgw{die} gw{die} 0 {{0.05p*cap_scale}}\n"
                 f"vmd{die} vdd{die} decn{die} 0\n"
                 f"cdec{die} decn{die} dc{die} {{{setup.decoupling}*cap_scale}}\n"
                 f"rdec{die} dc{die} vss{die} {{0.05*res_scale}}\n"
                 f"vmp{die} vdd{die} dampn{die} 0\n"
                 f"cdamp{die} dampn{die} dd{die} {{{setup.damping}*cap_scale}}\n"
                 f"rdamp{die} dd{die} vss{die} {{2*res_scale}}\n"
                 f"bby{die} pk{die} vdd{die} i={clamp}*({supply})\n"
                 f"bbg{die} vss{die} 0 i={clamp}*({ground})\n"
                 f"bbd{die} dd{die} vss{die} i={clamp}*v(dd{die},vss{die})\n"
                 f"best{die} esti{die} 0 v={active}*(i(vmb{die})+{clamp}*({supply})"
                 f"-i(vmd{die})-i(vmp{die}))+(1-{active})*0.999999*{est}\n"
                 f"rest{die} esti{die} est{die} {r:g}\n"
                 f"cest{die} est{die} 0 {c:g}\n")
        text += group_meters(die)
    return text


def data_pair(name, die, bits, first, period, vdd, resistance):
    """Half-rate even and odd streams for a transmitter clocked from `first`, through a source R."""
    text = deck.bit_pwl(f"v{name}e", f"{name}e_s", f"vss{die}", bits[0::2],
                        first + period / 2 + 30e-12, period, vdd)
    text += deck.bit_pwl(f"v{name}o", f"{name}o_s", f"vss{die}", bits[1::2],
                         first + period + 30e-12, period, vdd)
    return text + (f"r{name}e {name}e_s {name}e {resistance:g}\n"
                   f"r{name}o {name}o_s {name}o {resistance:g}\n")


def sources(corner, setup):
    """Clocks and data with real edges: kit buffers for the controller, a source R elsewhere."""
    ui, period, vdd = corner.ui, 2 * corner.ui, corner.vdd
    stop = setup.stop
    sequence = prbs.prbs7(setup.bits, setup.shift)
    text = "* controller serialiser outputs through kit buffers\n"
    text += deck.clock_pwl("vclk", "clk_src", "vss0", period, setup.first_rise, stop, vdd)
    even, odd = sequence[0::2], sequence[1::2]
    # even bits leave on rising edges, so they change half a period earlier
    text += deck.bit_pwl("vde", "de_src", "vss0", even, setup.first_rise + period / 2 + 30e-12,
                         period, vdd)
    text += deck.bit_pwl("vdo", "do_src", "vss0", odd, setup.first_rise + period + 30e-12,
                         period, vdd)
    text += ("xbclk vss0 vdd0 clk_src clk0 BUFx4_ASAP7_75t_L\n"
             "xbde vss0 vdd0 de_src de0 BUFx4_ASAP7_75t_L\n"
             "xbdo vss0 vdd0 do_src do0 BUFx4_ASAP7_75t_L\n")

    # seven 1 kohm sources in parallel for the shared neighbour transmitter
    text += "* neighbour lanes and the dies above: data and clocks through a source R\n"
    for die in DIES:
        first = setup.first_rise + (setup.die_phase[die] if die else 0.0)
        if die:
            text += deck.clock_pwl(f"vnbclk{die}", f"nbclk{die}_s", f"vss{die}", period, first,
                                   stop, vdd)
            text += f"rnbclk{die} nbclk{die}_s nbclk{die} {1e3 / SHARED:g}\n"
        if die <= 2 and setup.neighbours:
            shifted = prbs.prbs7(setup.bits, 16 + 21 * die)
            text += data_pair(f"nb{die}", die, shifted, first, period, vdd, 1e3 / SHARED)
        if die >= 3 and setup.aggressors:
            shifted = prbs.prbs7(setup.bits, 40 + 11 * die)
            text += data_pair(f"ag{die}", die, shifted, first, period, vdd, 1e3)

    return text + resets(corner, setup)


def resets(corner, setup):
    """Reset of dies 1 and 2, released after the supply ramp through 1 kohm."""
    text = "* strobe comparators start at a known polarity\n"
    release = setup.ramp + 150e-12
    for die in (1, 2):
        text += deck.pwl(f"vrst{die}", f"rst{die}_s", f"vss{die}", [0, release, release + 15e-12],
                         [corner.vdd, corner.vdd, 0])
        text += f"rrst{die} rst{die}_s rst{die} 1k\n"
    return text


def tie(bit, die):
    return f"vdd{die}" if bit else f"vss{die}"


def strobe_trims(trained):
    """Dies 1 and 2's strobe trim codes from the logic's result (`strobe_trim`, a mapping or a
    list by die), or mid-code where it carries none."""
    found = (trained or {}).get("strobe_trim")
    if found is None:
        return {1: STROBE_MID, 2: STROBE_MID}
    codes = {}
    for die in (1, 2):
        code = found[die]
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code <= 15:
            raise ValueError(f"die {die}: strobe trim {code!r} is not a code 0 to 15")
        codes[die] = int(code)
    return codes


def strobe_trim_parameter(setup, die, cell):
    """The strobe trim as an instance parameter of `cell`; die_relay passes none on at mid-code
    until it takes the parameter."""
    code = setup.strobe_trims[die]
    if not 0 <= code <= 15:
        raise ValueError(f"die {die}: strobe trim {code} is not a code 0 to 15")
    if cell == "die_relay" and code == STROBE_MID:
        return ""
    if cell == "die_relay" and "strobe_trim" not in (ROOT / "spice/die_relay.sp").read_text():
        raise ValueError(f"die {die}: strobe trim {code}, but die_relay takes no strobe_trim")
    return f" strobe_trim={code}"


def code_nets(code, die, width=6):
    return " ".join(tie((code >> k) & 1, die) for k in range(width - 1, -1, -1))


def dies(setup):
    tau = {die: code_nets(setup.tau, die, 2) for die in DIES}
    text = "* controller die\n"
    text += (f"xdie0 {coil('dq0at')} {coil('dq0ar')} {coil('qs0t0')} {coil('qs0r0')}\n"
             f"+ clk0 de0 do0 {tau[0]} vdd_tx0 vdd_dqs0 vss0 die_ctrl\n")
    for die in (1, 2):
        dq, dqs = DQ_SITES[die], DQS_SITES[die]
        trim_even, trim_odd = setup.trims[die]
        supplies_ = " ".join(f"vdd_{group}{die}" for group in GROUPS)
        text += (f"* repeater die {die}\n"
                 f"xdie{die} {' '.join(coil(name) for name in dq)}\n"
                 f"+ {' '.join(coil(name) for name in dqs)}\n"
                 f"+ {code_nets(setup.codes[die], die)}\n"
                 f"+ {code_nets(trim_even, die)} {code_nets(trim_odd, die)}\n"
                 f"+ {tau[die]} rst{die} {supplies_} vdd{die} vss{die} die_relay"
                 f"{strobe_trim_parameter(setup, die, 'die_relay')}\n")
    if setup.neighbours:
        text += "* the other seven DQ transmitters of each lane die\n"
        for die in (0, 1, 2):
            clock = "clk0" if die == 0 else f"nbclk{die}"
            text += (f"xlanes{die} {coil(f'nb{die}')} {clock} nb{die}e nb{die}o {tau[die]}"
                     f" vdd_nb{die} vss{die} die_lanes\n")
    if setup.aggressors:
        text += "* transmitters of the dies above: data on the DQ sites, strobe pulses on the DQS sites\n"
        for name, die in DQ_AGGRESSORS.items():
            text += (f"xagg_{name} ag{die}e ag{die}o nbclk{die} {tau[die]} {coil(name)}"
                     f" {coil(nested_rx(name))} {nested_enable(name, die)} vdd{die} vss{die}"
                     " die_aggressor\n")
        for name, die in DQS_AGGRESSORS.items():
            text += (f"xagg_{name} vdd{die} vdd{die} nbclk{die} {tau[die]} {coil(name)}"
                     f" {coil(nested_rx(name))} {nested_enable(name, die)} vdd{die} vss{die}"
                     " die_aggressor\n")
    else:
        # quiet: enabled and sending nothing, so the coils idle through the bridges (left open,
        # they made the matrix singular)
        text += "* transmitters of the dies above, quiet, their Rx coils idle\n"
        for name, die in {**DQ_AGGRESSORS, **DQS_AGGRESSORS}.items():
            text += (f"xagg_{name} vss{die} vss{die} vdd{die} {coil(name)} vdd{die} vss{die} tx_hbridge\n"
                     f"xaggrx_{name} {coil(nested_rx(name))} {nested_enable(name, die)}"
                     f" agrx_{name}_p agrx_{name}_n"
                     f" vdd{die} vss{die} rx_frontend\n")
    return text


def nested_enable(name, die):
    """Rxen of the front end on the Rx coil nested round transmitting coil `name`: high holds the
    coil in receive damping, low cuts it at its middle turn."""
    damped = STROBE_SITES_DAMPED if name.startswith("qs") else True
    return f"vdd{die}" if damped else f"vss{die}"


def nested_rx(name):
    """The Rx coil nested round Tx coil `name` on the same die and site: dq3at to dq3ar, qs4t0 to qs4r0."""
    if re.fullmatch(r"dq\d[abc]t", name):
        return name[:4] + "r"
    if re.fullmatch(r"qs\dt\d", name):
        return name[:3] + "r" + name[4]
    raise ValueError(f"{name} is not a Tx coil of the lane")


def saves(setup):
    names = ["v(clk0)"]
    for die in (1, 2):
        names += [f"v(xdie{die}.inp)", f"v(xdie{die}.inn)", f"v(xdie{die}.clk_e)",
                  f"v(xdie{die}.clk_o)", f"v(xdie{die}.d_e)", f"v(xdie{die}.d_o)",
                  f"v(xdie{die}.strobe)", f"v(xdie{die}.spulse)",
                  f"v(xdie{die}.sinp)", f"v(xdie{die}.sinn)"]
        names += [f"v(vdd_{group}{die})" for group in GROUPS] + [f"i(vm_{group}{die})" for group in GROUPS]
        names += [f"v(vdd{die})"]
    return ".save " + " ".join(names) + "\n"


def build(corner, setup, cells_text, channel_ports, extra_saves=""):
    if setup.stop is None:
        setup.stop = setup.first_rise + setup.bits * corner.ui + 200e-12
    text = f"two-hop relay lane, {corner.name}, {corner.rate_gbps:g} Gb/s\n"
    text += corner.header + cells_text
    text += OPTIONS
    if setup.held is None:
        setup.held = setup.first_rise + HELD_AFTER
    text += supplies(corner, setup) + sources(corner, setup) + dies(setup)
    text += channel_instance(channel_ports)
    text += saves(setup) + extra_saves
    text += f".tran 1p {setup.stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p\n.end\n"
    # the lane's devices are nominal, so parallel ones merge: 1,861 transistors become 1,543
    return parallel.reduced(deck.without_breakpoints(text))


def channel_ports(path):
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        if line.lower().startswith(".subckt lane_ch "):
            return line.split()[2:]
    raise SimulationError(f"{path}: no .subckt lane_ch")


def sampler_edges(raw, die, vdd, after):
    """Each sampler's own clock edges: (time, which) in time order, which is 'e' or 'o'."""
    time = raw["time"]
    found = []
    for side in ("e", "o"):
        rising = measure.edges(time, raw[f"v(xdie{die}.clk_{side})"], vdd / 2, rising=True)
        found += [(edge, side) for edge in rising[rising > after]]
    found.sort()
    sides = "".join(side for _, side in found)
    if len(found) < 8 or "ee" in sides or "oo" in sides:
        raise SimulationError(f"die {die}: the even and odd sampler clocks do not alternate")
    return found


def decisions(raw, die, corner, after):
    """Die's decisions in time order, each read from its SR latch one UI after it was taken."""
    time = raw["time"]
    samples = [(edge, side) for edge, side in sampler_edges(raw, die, corner.vdd, after)
               if edge + corner.ui < time[-1]]
    bits = [int(np.interp(edge + corner.ui, time, raw[f"v(xdie{die}.d_{side})"]) > corner.vdd / 2)
            for edge, side in samples]
    return np.array(bits), np.array([edge for edge, _ in samples])
