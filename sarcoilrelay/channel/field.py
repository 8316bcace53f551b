"""Coil geometry and Neumann's formula over straight filaments."""
from dataclasses import dataclass

import numpy as np
import skrf

from .circuit import Circuit

MU0 = 4e-7 * np.pi
EPS_OXIDE = 3.9 * 8.854e-12

# Thick top metal, assumed: 2 um copper at 2.0e-8 ohm m, 10 mohm/sq at DC
METAL_THICKNESS = 2e-6
METAL_RESISTIVITY = 2.0e-8
UNDERPASS_DROP = 1.5e-6

# Terminal pads, assumed
VIA_RESISTANCE = 1.0
PAD_CAPACITANCE = 15e-15
PAD_LEAK = 1e9
# The middle-turn ends drop by a via stack straight to the split switch under the cut, assumed
MID_CAPACITANCE = 5e-15
NEIGHBOUR_GAP = 6e-6


@dataclass(frozen=True)
class CoilShape:
    outer: float
    turns: int
    width: float
    spacing: float

    @property
    def inner(self):
        return self.outer - 2 * (self.turns * self.width + (self.turns - 1) * self.spacing)


# The Rx coil's inner edge clears the nested Tx coil by 2 um on each side. Narrower Rx
# turns would bring L_R down to 9.5 nH only by running the two coils over each other.
RX_SHAPE = CoilShape(outer=330e-6, turns=4, width=6e-6, spacing=3e-6)
TX_SHAPE = CoilShape(outer=260e-6, turns=2, width=10e-6, spacing=3e-6)


@dataclass(frozen=True)
class CoilHalf:
    """One half of a coil cut where its middle turn steps in: part 0 runs from the outer end
    to the cut, part 1 from the cut through the inner turns and the underpass."""
    coil: CoilShape
    part: int

    @property
    def width(self):
        return self.coil.width


RX_OUTER = CoilHalf(RX_SHAPE, 0)
RX_INNER = CoilHalf(RX_SHAPE, 1)


def pad_capacitances(shape):
    """Capacitance to the substrate at the p and n ends of a coil or coil half."""
    if isinstance(shape, CoilHalf):
        return (PAD_CAPACITANCE, MID_CAPACITANCE) if shape.part == 0 else (MID_CAPACITANCE, PAD_CAPACITANCE)
    return PAD_CAPACITANCE, PAD_CAPACITANCE


@dataclass
class Segments:
    start: np.ndarray
    end: np.ndarray
    width: np.ndarray

    @property
    def count(self):
        return len(self.start)

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)

    @property
    def direction(self):
        return (self.end - self.start) / self.length[:, None]


def joined(parts):
    return Segments(np.concatenate([p.start for p in parts]), np.concatenate([p.end for p in parts]),
                    np.concatenate([p.width for p in parts]))


def spiral_path(shape, center=(0.0, 0.0, 0.0)):
    """Centreline corners of a square spiral, outer end first, then the underpass out.

    Current entering the outer end circulates counterclockwise seen from above, so a
    positive current gives a field along +z for every coil.
    """
    cx, cy, cz = center
    pitch = shape.width + shape.spacing
    first = shape.outer / 2 - shape.width / 2
    points = [(first, -first)]
    for turn in range(shape.turns):
        half = first - turn * pitch
        step_in = pitch if turn < shape.turns - 1 else 0.0
        points += [(half, half), (-half, half), (-half, -half), (half - step_in, -half)]

    # underpass from the inner end back out across the turns, one level down
    inner_x, inner_y = points[-1]
    outside = -shape.outer / 2 - 2 * shape.width
    path = [(x + cx, y + cy, cz) for x, y in points]
    path.append((inner_x + cx, inner_y + cy, cz - UNDERPASS_DROP))
    path.append((inner_x + cx, outside + cy, cz - UNDERPASS_DROP))
    return np.array(path)


def coil_segments(shape, center=(0.0, 0.0, 0.0), pieces=1):
    """Straight segments of a coil or coil half; each side of a turn is cut into pieces, the via is not."""
    if isinstance(shape, CoilHalf):
        path = spiral_path(shape.coil, center)
        cut = 4 * (shape.coil.turns // 2)
        path = path[:cut + 1] if shape.part == 0 else path[cut:]
    else:
        path = spiral_path(shape, center)
    starts, ends = [], []
    for a, b in zip(path[:-1], path[1:]):
        count = 1 if a[2] != b[2] else pieces
        for j in range(count):
            starts.append(a + (b - a) * j / count)
            ends.append(a + (b - a) * (j + 1) / count)
    return Segments(np.array(starts), np.array(ends), np.full(len(starts), shape.width))


def _primitive(u, d):
    root = np.sqrt(u * u + d * d)
    return u * np.arcsinh(u / d) - root


def mutual_matrix(first, second, gmd=None):
    """Partial mutual inductances between two segment sets, in henry.

    Only parallel segments couple; orthogonal ones give exactly zero. Any pair closer
    than the trace's geometric mean distance is taken at that distance, which also
    gives the self partial inductance of a rectangular bar within 0.2 % of its closed form.
    """
    d1, d2 = first.direction, second.direction
    cosine = d1 @ d2.T
    parallel = np.abs(np.abs(cosine) - 1) < 1e-9
    result = np.zeros(cosine.shape)
    i_index, j_index = np.nonzero(parallel)
    if len(i_index) == 0:
        return result

    axis = d1[i_index]
    a1 = np.einsum("ij,ij->i", first.start[i_index], axis)
    a2 = np.einsum("ij,ij->i", first.end[i_index], axis)
    b_start = np.einsum("ij,ij->i", second.start[j_index], axis)
    b_end = np.einsum("ij,ij->i", second.end[j_index], axis)
    b1 = np.minimum(b_start, b_end)
    b2 = np.maximum(b_start, b_end)
    offset = second.start[j_index] - first.start[i_index]
    offset -= np.einsum("ij,ij->i", offset, axis)[:, None] * axis
    distance = np.linalg.norm(offset, axis=1)
    if gmd is None:
        gmd = 0.2235 * (np.maximum(first.width[i_index], second.width[j_index]) + METAL_THICKNESS)
    distance = np.maximum(distance, gmd)

    value = (_primitive(b2 - a1, distance) - _primitive(b2 - a2, distance)
             - _primitive(b1 - a1, distance) + _primitive(b1 - a2, distance))
    result[i_index, j_index] = MU0 / (4 * np.pi) * value * np.sign(cosine[i_index, j_index])
    return result


def coil_inductance(segments):
    return mutual_matrix(segments, segments).sum()


def coil_mutual(first, second):
    return mutual_matrix(first, second).sum()


def dc_resistance(segments):
    return float(np.sum(METAL_RESISTIVITY * segments.length / (segments.width * METAL_THICKNESS)))


def skin_depth(omega):
    return np.sqrt(2 * METAL_RESISTIVITY / (np.maximum(omega, 1.0) * MU0))


def segment_resistance(segments):
    """Series resistance of each segment against omega, DC and skin limits joined in quadrature."""
    dc = METAL_RESISTIVITY * segments.length / (segments.width * METAL_THICKNESS)
    perimeter = 2 * (segments.width + METAL_THICKNESS)

    def resistance(omega):
        skin = METAL_RESISTIVITY * segments.length[None] / (perimeter[None] * skin_depth(omega)[:, None])
        return np.sqrt(dc[None] ** 2 + skin ** 2)

    return resistance


def side_capacitance(gap, width):
    # parallel plate across the gap plus fringe from the top and bottom faces
    return EPS_OXIDE * (METAL_THICKNESS / gap + 4 / np.pi * np.log1p(width / gap))


def facing_capacitances(segments):
    """Capacitors between coplanar parallel traces one gap apart: (i, j, farads, flip)."""
    result = []
    direction = segments.direction
    for i in range(segments.count):
        for j in range(i + 1, segments.count):
            if abs(abs(direction[i] @ direction[j]) - 1) > 1e-9:
                continue
            if abs(segments.start[i, 2] - segments.start[j, 2]) > 1e-7 or abs(direction[i, 2]) > 0.5:
                continue
            axis = direction[i]
            offset = segments.start[j] - segments.start[i]
            offset = offset - (offset @ axis) * axis
            gap = np.linalg.norm(offset) - (segments.width[i] + segments.width[j]) / 2
            if gap <= 0 or gap > NEIGHBOUR_GAP:
                continue
            a = sorted([segments.start[i] @ axis, segments.end[i] @ axis])
            b = sorted([segments.start[j] @ axis, segments.end[j] @ axis])
            overlap = min(a[1], b[1]) - max(a[0], b[0])
            if overlap <= 0:
                continue
            width = min(segments.width[i], segments.width[j])
            flip = direction[i] @ direction[j] < 0
            result.append((i, j, side_capacitance(gap, width) * overlap, flip))
    return result


def field_circuit(placements, pieces=2):
    """Filament network of coils placed as (name, shape, centre), with pads to ground."""
    circuit = Circuit()
    parts = []
    for name, shape, center in placements:
        parts.append((name, coil_segments(shape, center, pieces), shape))
    every = joined([segments for _, segments, _ in parts])

    ends = []
    for name, segments, shape in parts:
        for k in range(segments.count):
            ends.append((f"{name}.{k}", f"{name}.{k + 1}"))
        last = f"{name}.{segments.count}"
        circuit.resistor(f"{name}_p", f"{name}.0", VIA_RESISTANCE)
        circuit.resistor(last, f"{name}_n", VIA_RESISTANCE)
        for pad, farads in zip((f"{name}_p", f"{name}_n"), pad_capacitances(shape)):
            circuit.capacitor(pad, "0", farads)
            circuit.resistor(pad, "0", PAD_LEAK)
    circuit.inductors(ends, mutual_matrix(every, every), segment_resistance(every))

    for i, j, farads, flip in facing_capacitances(every):
        start_i, end_i = ends[i]
        start_j, end_j = ends[j]
        if flip:
            start_j, end_j = end_j, start_j
        circuit.capacitor(start_i, start_j, farads / 2)
        circuit.capacitor(end_i, end_j, farads / 2)
    return circuit


def field_network(placements, frequency, pieces=2, z0=50.0):
    circuit = field_circuit(placements, pieces)
    ports = [(f"{name}_p", f"{name}_n") for name, _, _ in placements]
    impedance = circuit.port_impedance(frequency.f, ports)
    return skrf.Network(frequency=frequency, s=skrf.network.z2s(impedance, z0), z0=z0,
                        name="+".join(name for name, _, _ in placements))
