"""Fit the coil pair, couple the lane's coils and write lane_ch.sp and the loss plot."""
import argparse
import time
from pathlib import Path

import numpy as np
import skrf

from ..spice import ROOT
from .field import (RX_INNER, RX_OUTER, RX_SHAPE, TX_SHAPE, coil_inductance, coil_mutual, coil_segments,
                    dc_resistance, field_circuit, field_network, pad_capacitances)
from .fit import LumpedCoil, fit_coupling, fit_pair, pair_network
from .lane import DIES, HOP, LANE_COILS, SITE_PITCH, facing_capacitance, fitted_couplings, subckt_text

COMMAND = "PYTHONPATH=. python -m sarcoilrelay.channel"
SPICE_PATH = ROOT / "spice/channel/lane_ch.sp"
PLOT_PATH = ROOT / "doc/plots/channel_loss.png"
NETWORK_BAND = skrf.Frequency(0.1, 40, 400, "ghz")
COUPLING_BAND = skrf.Frequency(0.1, 25, 50, "ghz")

# Fit up to 25 GHz only. Above about 26 GHz the Rx coil's turns resonate one against
# another, which no single lumped section follows, and the fit traded a 3 % low M for them.
FIT_TOP = "0.1-25ghz"
BUDGETS = {"signal": 0.30, "dq": 0.35, "dqs": 0.15, "neighbour": 0.02}


def placements(distance):
    return [("tx", TX_SHAPE, (0.0, 0.0, 0.0)), ("rx", RX_SHAPE, (0.0, 0.0, distance))]


def fit_signal_pair():
    network = field_network(placements(HOP), NETWORK_BAND)
    tx_guess = LumpedCoil(coil_inductance(coil_segments(TX_SHAPE)), dc_resistance(coil_segments(TX_SHAPE)), 10e-15)
    rx_guess = LumpedCoil(coil_inductance(coil_segments(RX_SHAPE)), dc_resistance(coil_segments(RX_SHAPE)), 20e-15)
    tx, rx, k, error = fit_pair(network[FIT_TOP], tx_guess, rx_guess, 0.15)
    return network, {"tx": tx, "rx": rx}, k, error


def fit_halves():
    """The Rx coil's two halves, cut at the middle turn, as a pair of their own: (lumped, k, residual)."""
    network = field_network([("outer", RX_OUTER, (0.0, 0.0, 0.0)), ("inner", RX_INNER, (0.0, 0.0, 0.0))],
                            NETWORK_BAND)
    guesses = []
    for shape in (RX_OUTER, RX_INNER):
        segments = coil_segments(shape)
        guesses.append(LumpedCoil(coil_inductance(segments), dc_resistance(segments), 20e-15,
                                  pad_capacitances(shape)))
    outer, inner, k, error = fit_pair(network[FIT_TOP], *guesses, 0.6)
    return {"rx_outer": outer, "rx_inner": inner}, k, error


def cut_resonance(band=skrf.Frequency(4, 25, 211, "ghz")):
    """Where the voltage across the open cut of an Rx coil peaks for a current in its nested Tx coil.

    Both halves are there, ends open, so the turns that face each other across the cut close the loop.
    """
    circuit = field_circuit([("tx", TX_SHAPE, (0.0, 0.0, 0.0)), ("outer", RX_OUTER, (0.0, 0.0, 0.0)),
                             ("inner", RX_INNER, (0.0, 0.0, 0.0))])
    impedance = circuit.port_impedance(band.f, [("tx_p", "tx_n"), ("outer_n", "inner_p")])[:, 1, 0]
    return band.f[np.argmax(np.abs(impedance))]


def self_resonance(shape, band=skrf.Frequency(1, 40, 391, "ghz")):
    impedance = field_network([("coil", shape, (0.0, 0.0, 0.0))], band).z[:, 0, 0]
    return band.f[np.argmax(impedance.real)]


def stack_table(lumped):
    """Nested Tx to Rx on one site, one to four dies apart: (distance, field k, fitted k, M/L_T)."""
    rows = []
    tx_segments = coil_segments(TX_SHAPE)
    l_tx, l_rx = coil_inductance(tx_segments), coil_inductance(coil_segments(RX_SHAPE))
    for hops in range(1, 5):
        network = field_network(placements(hops * HOP), COUPLING_BAND)
        mutual = coil_mutual(tx_segments, coil_segments(RX_SHAPE, (0.0, 0.0, hops * HOP)))
        field_k = mutual / np.sqrt(l_tx * l_rx)
        k, _ = fit_coupling(network, lumped["tx"], lumped["rx"], field_k)
        ratio = k * np.sqrt(lumped["rx"].inductance / lumped["tx"].inductance)
        rows.append((hops * HOP, field_k, k, ratio))
    return rows


def neighbour_terms(coupling, lumped, receiver, excluded):
    """M/L_T from each transmitter into the receiver's whole coil, both halves summed."""
    halves = [i for i, coil in enumerate(LANE_COILS) if coil.name == receiver]
    terms = []
    for j, coil in enumerate(LANE_COILS):
        if coil.role != "tx" or coil.name in excluded:
            continue
        value = sum(coupling[i, j] * np.sqrt(lumped[LANE_COILS[i].role].inductance / lumped["tx"].inductance)
                    for i in halves)
        if abs(value) >= 1e-3:
            terms.append((coil.name, value))
    return sorted(terms, key=lambda item: -abs(item[1]))


def write_plot(network, lumped, k, aggressor, aggressor_k, path=PLOT_PATH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gigahertz = network.frequency.f / 1e9
    fitted = pair_network(lumped["tx"], lumped["rx"], k, network.frequency)
    aggressor_fit = pair_network(lumped["tx"], lumped["rx"], aggressor_k, aggressor.frequency)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(gigahertz, 20 * np.log10(np.abs(network.s[:, 1, 0])), color="C0", label="110 um, field model")
    axes.plot(gigahertz, 20 * np.log10(np.abs(fitted.s[:, 1, 0])), "--", color="C0", label="110 um, lumped fit")
    axes.plot(aggressor.frequency.f / 1e9, 20 * np.log10(np.abs(aggressor.s[:, 1, 0])), color="C3",
              label="220 um aggressor, field model")
    axes.plot(aggressor.frequency.f / 1e9, 20 * np.log10(np.abs(aggressor_fit.s[:, 1, 0])), "--", color="C3",
              label="220 um aggressor, lumped fit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB), 50 ohm ports")
    axes.set_xlim(0, 40)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def check(value, limit, above=False):
    good = value >= limit if above else abs(value) <= limit
    return "meets" if good else "OVER BUDGET"


def main():
    parser = argparse.ArgumentParser(prog="python -m sarcoilrelay.channel")
    parser.add_argument("--out", type=Path, default=None,
                        help="write lane_ch.sp and the plot here instead of into the work tree")
    args = parser.parse_args()
    spice_path = SPICE_PATH if args.out is None else args.out / SPICE_PATH.name
    plot_path = PLOT_PATH if args.out is None else args.out / PLOT_PATH.name
    started = time.perf_counter()

    # signal pair fit
    network, lumped, k, error = fit_signal_pair()
    halves, halves_k, halves_error = fit_halves()
    lumped.update(halves)
    fit_seconds = time.perf_counter() - started

    # lane couplings
    coupling, _, fits = fitted_couplings(LANE_COILS, lumped, COUPLING_BAND)

    # ngspice takes K lines that break positive definiteness and then diverges, so check here
    inductance = np.array([lumped[coil.role].inductance for coil in LANE_COILS])
    smallest = np.linalg.eigvalsh(coupling * np.sqrt(np.outer(inductance, inductance))).min()
    if smallest <= 0:
        raise RuntimeError(f"lane inductance matrix is not positive definite ({smallest:.3g} H)")
    lane_seconds = time.perf_counter() - started - fit_seconds

    # subcircuit
    header = f"* generated by `{COMMAND}` (run from the work tree root); do not edit by hand"
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.write_text(subckt_text("lane_ch", LANE_COILS, lumped, coupling, range(DIES), header))

    # report
    print("coils (field model, filaments over the turns; 2 um Cu top metal, 10 mohm/sq, skin effect)")
    for role, shape in (("tx", TX_SHAPE), ("rx", RX_SHAPE)):
        segments = coil_segments(shape)
        print(f"  {role}: {shape.outer * 1e6:.0f} um, {shape.turns} turns, width {shape.width * 1e6:.0f} um,"
              f" spacing {shape.spacing * 1e6:.0f} um, inner {shape.inner * 1e6:.0f} um;"
              f" L {coil_inductance(segments) * 1e9:.2f} nH, R dc {dc_resistance(segments):.2f} ohm,"
              f" self resonance {self_resonance(shape) / 1e9:.1f} GHz with pads")
    print("lumped fit of the 110 um pair, network 0.1 to 40 GHz, fitted 0.1 to 25 GHz"
          " (pads 1 ohm via, 15 fF each end, held)")
    for role in ("tx", "rx"):
        coil = lumped[role]
        print(f"  {role}: L {coil.inductance * 1e9:.3f} nH, R {coil.resistance:.3f} ohm,"
              f" C {coil.capacitance * 1e15:.2f} fF")
    print(f"  k {k:.4f}, rms residual {error:.4f} (S11, S22 and S21 scaled to its rms)")
    print("Rx coil cut at its middle turn, halves fitted as a pair of their own"
          f" (middle ends {pad_capacitances(RX_OUTER)[1] * 1e15:.0f} fF each, held)")
    for role, shape in (("rx_outer", RX_OUTER), ("rx_inner", RX_INNER)):
        coil = lumped[role]
        print(f"  {role}: L {coil.inductance * 1e9:.3f} nH, R {coil.resistance:.3f} ohm,"
              f" C {coil.capacitance * 1e15:.2f} fF, self resonance {self_resonance(shape) / 1e9:.1f} GHz"
              " with its ends open")
    print(f"  k between the halves {halves_k:.4f}, rms residual {halves_error:.4f}")
    print(f"  both halves with the cut open: the cut's voltage peaks at {cut_resonance() / 1e9:.1f} GHz,"
          " the turns facing each other across the cut closing the loop")

    index = {coil.label: i for i, coil in enumerate(LANE_COILS)}
    nested = facing_capacitance(LANE_COILS[index["dq0ari"]], LANE_COILS[index["dq0at"]])
    print(f"  nested Tx in the halves on one die: k {coupling[index['dq0at'], index['dq0aro']]:.4f} outer,"
          f" {coupling[index['dq0at'], index['dq0ari']]:.4f} inner;"
          f" facing C to the inner half {nested * 1e15:.0f} fF in the field model only")

    rows = stack_table(lumped)
    print("stack coupling, nested Tx below to Rx above on one site")
    print("  distance   k field   k fitted   M/L_T")
    for distance, field_k, fitted_k, ratio in rows:
        print(f"  {distance * 1e6:5.0f} um   {field_k:.4f}    {fitted_k:.4f}     {ratio:.4f}")
    signal = rows[0][3]
    dq_ratio, dqs_ratio = rows[1][3] / signal, rows[2][3] / signal
    print(f"  M/L_T at 110 um {signal:.3f} (at least {BUDGETS['signal']}: {check(signal, BUDGETS['signal'], True)})")
    print(f"  DQ crosstalk/signal, 220 um {dq_ratio:.3f} (at most {BUDGETS['dq']}: {check(dq_ratio, BUDGETS['dq'])})")
    print(f"  DQS crosstalk/signal, 330 um {dqs_ratio:.3f} (at most {BUDGETS['dqs']}: "
          f"{check(dqs_ratio, BUDGETS['dqs'])})")

    print(f"neighbours as M/L_T into the receivers (site pitch {SITE_PITCH * 1e6:.0f} um), |term| >= 0.001")
    for receiver, excluded in (("dq1ar", {"dq0at", "dq1at", "dq3at"}), ("qs1r0", {"qs0t0", "qs1t0", "qs4t0"})):
        terms = neighbour_terms(coupling, lumped, receiver, excluded)
        worst = max(abs(value) for _, value in terms)
        listing = ", ".join(f"{name} {value:+.4f}" for name, value in terms)
        print(f"  {receiver}: {listing}")
        print(f"  {receiver} worst {worst:.4f} (each at most {BUDGETS['neighbour']}: "
              f"{check(worst, BUDGETS['neighbour'])})")

    aggressor = field_network(placements(2 * HOP), NETWORK_BAND)
    write_plot(network, lumped, k, aggressor, rows[1][2], plot_path)
    couplings = int(np.count_nonzero(np.triu(coupling, 1)))
    coils = len({coil.name for coil in LANE_COILS})
    print(f"wrote {spice_path} ({coils} coils, {len(LANE_COILS)} windings, {couplings} K lines) and {plot_path}")
    print(f"time: pair fit {fit_seconds:.2f} s, lane couplings {lane_seconds:.2f} s ({fits} pair fits),"
          f" total {time.perf_counter() - started:.2f} s")
