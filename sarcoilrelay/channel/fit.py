"""Lumped coil model (L, R split about L, turn C, pads) and its fit to a network."""
from dataclasses import dataclass, replace

import numpy as np
import skrf
from scipy.optimize import least_squares

from .circuit import Circuit
from .field import PAD_CAPACITANCE, PAD_LEAK, VIA_RESISTANCE


@dataclass(frozen=True)
class LumpedCoil:
    inductance: float
    resistance: float
    capacitance: float
    pads: tuple = (PAD_CAPACITANCE, PAD_CAPACITANCE)


def lumped_circuit(coils, coupling):
    """coils: [(name, LumpedCoil)]; coupling: k matrix."""
    circuit = Circuit()
    pairs = []
    for name, coil in coils:
        circuit.resistor(f"{name}_p", f"{name}.a", VIA_RESISTANCE)
        circuit.resistor(f"{name}.a", f"{name}.b", coil.resistance / 2)
        circuit.resistor(f"{name}.c", f"{name}.e", coil.resistance / 2)
        circuit.resistor(f"{name}.e", f"{name}_n", VIA_RESISTANCE)
        circuit.capacitor(f"{name}.a", f"{name}.e", coil.capacitance)
        for pad, farads in zip((f"{name}_p", f"{name}_n"), coil.pads):
            circuit.capacitor(pad, "0", farads)
            circuit.resistor(pad, "0", PAD_LEAK)
        pairs.append((f"{name}.b", f"{name}.c"))

    inductance = np.array([coil.inductance for _, coil in coils])
    matrix = np.asarray(coupling, dtype=float) * np.sqrt(np.outer(inductance, inductance))
    np.fill_diagonal(matrix, inductance)
    circuit.inductors(pairs, matrix)
    return circuit


def lumped_network(coils, coupling, frequency, z0=50.0):
    circuit = lumped_circuit(coils, coupling)
    ports = [(f"{name}_p", f"{name}_n") for name, _ in coils]
    impedance = circuit.port_impedance(frequency.f, ports)
    return skrf.Network(frequency=frequency, s=skrf.network.z2s(impedance, z0), z0=z0)


def pair_network(first, second, k, frequency):
    return lumped_network([("first", first), ("second", second)], [[1, k], [k, 1]], frequency)


def _residual(model, target):
    # transmission is a few percent of reflection, so weigh it up to count equally
    scale = max(np.sqrt(np.mean(np.abs(target.s[:, 1, 0]) ** 2)), 1e-6)
    parts = [model.s[:, 0, 0] - target.s[:, 0, 0], model.s[:, 1, 1] - target.s[:, 1, 1],
             (model.s[:, 1, 0] - target.s[:, 1, 0]) / scale]
    joined = np.concatenate(parts)
    return np.concatenate([joined.real, joined.imag])


def fit_pair(network, tx_guess, rx_guess, k_guess):
    """Fit L, R, C of both coils and k to a two-port; returns (tx, rx, k, rms residual)."""
    start = np.log([tx_guess.inductance, tx_guess.resistance, tx_guess.capacitance,
                    rx_guess.inductance, rx_guess.resistance, rx_guess.capacitance])

    def unpack(x):
        values = np.exp(x[:6])
        first = replace(tx_guess, inductance=values[0], resistance=values[1], capacitance=values[2])
        second = replace(rx_guess, inductance=values[3], resistance=values[4], capacitance=values[5])
        return first, second, x[6]

    def residual(x):
        tx, rx, k = unpack(x)
        return _residual(pair_network(tx, rx, k, network.frequency), network)

    solution = least_squares(residual, np.append(start, k_guess), x_scale="jac", method="lm")
    tx, rx, k = unpack(solution.x)
    return tx, rx, k, float(np.sqrt(np.mean(solution.fun ** 2)))


def fit_coupling(network, first, second, k_guess):
    """Fit k alone with both coils' L, R, C held; returns (k, rms residual)."""
    def residual(x):
        return _residual(pair_network(first, second, x[0], network.frequency), network)

    solution = least_squares(residual, [k_guess], bounds=([-0.99], [0.99]), x_scale=[max(abs(k_guess), 1e-4)])
    return float(solution.x[0]), float(np.sqrt(np.mean(solution.fun ** 2)))
