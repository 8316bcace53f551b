"""Lane floorplan, coupling of every coil pair and the generated lane_ch subcircuit."""
from dataclasses import dataclass

import numpy as np

from .field import (PAD_LEAK, RX_INNER, RX_OUTER, RX_SHAPE, TX_SHAPE, VIA_RESISTANCE, coil_segments,
                    facing_capacitances, field_network, joined, mutual_matrix)
from .fit import fit_coupling

HOP = 110e-6
SITE_PITCH = 660e-6
DQ_LANE = 3
DQS_COLUMN = 8
NEIGHBOUR_LANES = (0, 1, 2, 4, 5, 6, 7)
DIES = 6
COUPLING_FLOOR = 1e-4


# An Rx coil is cut where its middle turn steps in, so it is two windings: the outer half from
# the p end to the cut (mp), the inner half from the cut (mn) to the n end.
SHAPES = {"tx": TX_SHAPE, "rx": RX_SHAPE, "rx_outer": RX_OUTER, "rx_inner": RX_INNER}
ENDS = {"tx": ("p", "n"), "rx": ("p", "n"), "rx_outer": ("p", "mp"), "rx_inner": ("mn", "n")}
SUFFIXES = {"tx": "", "rx": "", "rx_outer": "o", "rx_inner": "i"}


@dataclass(frozen=True)
class Coil:
    name: str
    role: str
    die: int
    column: int
    site: int

    @property
    def shape(self):
        return SHAPES[self.role]

    @property
    def ends(self):
        return ENDS[self.role]

    @property
    def label(self):
        return self.name + SUFFIXES[self.role]

    @property
    def ports(self):
        return [f"{self.name}_{end}" for end in self.ends]

    @property
    def center(self):
        return (self.column * SITE_PITCH, self.site * SITE_PITCH, self.die * HOP)


def windings(name, role, die, column, site):
    if role == "rx":
        return [Coil(name, half, die, column, site) for half in ("rx_outer", "rx_inner")]
    return [Coil(name, role, die, column, site)]


def _dq(name):
    die, site, role = int(name[2]), "abc".index(name[3]), {"t": "tx", "r": "rx"}[name[4]]
    return windings(name, role, die, DQ_LANE, site)


def _dqs(name):
    die, role, site = int(name[2]), {"t": "tx", "r": "rx"}[name[3]], int(name[4])
    return windings(name, role, die, DQS_COLUMN, site)


# Every transmitting site of the lane carries its nested Rx coil, the aggressors' included. The
# neighbour lanes' sites do not: their Rx coils would add 1,770 K lines of median k 5e-4, which
# took the driver-and-coil ring deck from 18 to 164 CPU s at slow and moved none of its figures.
DQ_NAMES = ["dq0at", "dq0ar", "dq1ar", "dq1at", "dq1bt", "dq1br", "dq2br", "dq2bt", "dq2ct", "dq2cr",
            "dq3at", "dq3ar", "dq4bt", "dq4br"]
DQS_NAMES = ["qs0t0", "qs0r0", "qs1r0", "qs1t0", "qs1t1", "qs1r1", "qs2r1", "qs2t1", "qs2t2", "qs2r2",
             "qs4t0", "qs4r0", "qs5t1", "qs5r1"]

LANE_COILS = ([coil for name in DQ_NAMES for coil in _dq(name)]
              + [Coil(f"nb{die}_{lane}", "tx", die, lane, die) for die in range(3) for lane in NEIGHBOUR_LANES]
              + [coil for name in DQS_NAMES for coil in _dqs(name)])
LANE_COIL_NAMES = [coil.label for coil in LANE_COILS]
LANE_PORTS = [port for coil in LANE_COILS for port in coil.ports] + [f"sub{die}" for die in range(DIES)]


def field_mutuals(coils):
    """Coil self and mutual inductances from the filament model, in henry."""
    parts = [coil_segments(coil.shape, coil.center) for coil in coils]
    owner = np.concatenate([[i] * part.count for i, part in enumerate(parts)])
    every = joined(parts)
    partial = mutual_matrix(every, every)
    selector = np.zeros((len(coils), len(owner)))
    selector[owner, np.arange(len(owner))] = 1
    return selector @ partial @ selector.T


def facing_capacitance(outer, inner):
    """Capacitance between a coil and the one nested inside it on the same plane.

    The field model carries it turn by turn. The lumped model leaves it out: one capacitor
    between the coils fitted to zero, and fixed at this value it doubled the nested-pair residual.
    """
    first = coil_segments(outer.shape, outer.center, 1)
    second = coil_segments(inner.shape, inner.center, 1)
    return sum(farads for i, j, farads, _ in facing_capacitances(joined([first, second]))
               if (i < first.count) != (j < first.count))


def pair_key(first, second):
    offset = np.round(np.subtract(second.center, first.center) * 1e9).astype(int)
    return (first.role, second.role, tuple(offset))


def fitted_couplings(coils, lumped, frequency):
    """k of every pair above the floor, each fitted to its own two-port from the field model.

    lumped maps role to LumpedCoil. Pairs with the same roles and offset share one fit.
    """
    mutual = field_mutuals(coils)
    self_inductance = np.diag(mutual)
    field_k = mutual / np.sqrt(np.outer(self_inductance, self_inductance))
    coupling = np.eye(len(coils))
    cache = {}
    for i in range(len(coils)):
        for j in range(i + 1, len(coils)):
            # a field k just under the floor can fit just over it, so screen at half the floor
            if abs(field_k[i, j]) < COUPLING_FLOOR / 2:
                continue
            first, second = coils[i], coils[j]
            key = pair_key(first, second)
            if key not in cache:
                placements = [("first", first.shape, (0.0, 0.0, 0.0)),
                              ("second", second.shape, tuple(np.subtract(second.center, first.center)))]
                network = field_network(placements, frequency)
                k, _ = fit_coupling(network, lumped[first.role], lumped[second.role], field_k[i, j])
                cache[key] = k
            coupling[i, j] = coupling[j, i] = cache[key]
    coupling[np.abs(coupling) < COUPLING_FLOOR] = 0.0
    return coupling, field_k, len(cache)


def _value(number, unit=""):
    return f"{number:.5g}{unit}"


def subckt_text(name, coils, lumped, coupling, dies, header):
    """One flat subcircuit: pads, via R, trace R split about L, turn C and K lines."""
    ports = [port for coil in coils for port in coil.ports] + [f"sub{die}" for die in dies]
    lines = [header, f".subckt {name}"]
    for start in range(0, len(ports), 8):
        lines.append("+ " + " ".join(ports[start:start + 8]))

    for coil in coils:
        model = lumped[coil.role]
        site = "abc"[coil.site] if coil.column < DQS_COLUMN else str(coil.site)
        label = coil.label
        plus, minus = coil.ports
        sub = f"sub{coil.die}"
        lines += ["", f"* {label}, die {coil.die} column {coil.column} site {site} {coil.role}",
                  f"R{label}_vp {plus} {label}_a {{{_value(VIA_RESISTANCE)}*res_scale}}",
                  f"R{label}_sa {label}_a {label}_b {{{_value(model.resistance / 2)}*res_scale}}",
                  f"L{label} {label}_b {label}_c {_value(model.inductance)}",
                  f"R{label}_sc {label}_c {label}_e {{{_value(model.resistance / 2)}*res_scale}}",
                  f"R{label}_vn {label}_e {minus} {{{_value(VIA_RESISTANCE)}*res_scale}}",
                  f"C{label}_t {label}_a {label}_e {{{_value(model.capacitance * 1e15, 'f')}*cap_scale}}",
                  f"C{label}_pp {plus} {sub} {{{_value(model.pads[0] * 1e15, 'f')}*cap_scale}}",
                  f"C{label}_pn {minus} {sub} {{{_value(model.pads[1] * 1e15, 'f')}*cap_scale}}",
                  f"R{label}_lp {plus} {sub} {{{_value(PAD_LEAK)}*res_scale}}",
                  f"R{label}_ln {minus} {sub} {{{_value(PAD_LEAK)}*res_scale}}"]

    lines += ["", "* couplings"]
    count = 0
    for i in range(len(coils)):
        for j in range(i + 1, len(coils)):
            if abs(coupling[i, j]) >= COUPLING_FLOOR:
                count += 1
                lines.append(f"K{count} L{coils[i].label} L{coils[j].label} {coupling[i, j]:.5f}")
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)
