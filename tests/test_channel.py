"""Channel model: fitter, field model and the fitted coils in ngspice."""
import os

# before numpy loads: threaded BLAS crawls on these small systems when the machine is busy
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402
import skrf  # noqa: E402

from sarcoilrelay import spice  # noqa: E402
from sarcoilrelay.channel import LANE_COIL_NAMES, LANE_PORTS  # noqa: E402
from sarcoilrelay.channel.field import (MU0, RX_INNER, RX_OUTER, RX_SHAPE, Segments, coil_inductance,  # noqa: E402
                                        coil_mutual, coil_segments, field_network, mutual_matrix)
from sarcoilrelay.channel.fit import LumpedCoil, fit_pair, lumped_network, pair_network  # noqa: E402
from sarcoilrelay.channel.generate import (COUPLING_BAND, SPICE_PATH, fit_halves, fit_signal_pair,  # noqa: E402
                                           cut_resonance, placements, self_resonance)
from sarcoilrelay.channel.lane import HOP, LANE_COILS, Coil, fitted_couplings, subckt_text  # noqa: E402

WORK = spice.ROOT / "build/work/channel/tests"
BAND = skrf.Frequency(0.1, 40, 200, "ghz")


def close(found, known, tolerance=0.03):
    return abs(found / known - 1) <= tolerance


# fitter

def test_fit_recovers_known_pair():
    tx = LumpedCoil(2.3e-9, 4.5, 12e-15)
    rx = LumpedCoil(9.5e-9, 14.0, 25e-15)
    network = pair_network(tx, rx, 0.15, BAND)
    guess_tx, guess_rx = LumpedCoil(1.6e-9, 3.0, 20e-15), LumpedCoil(13e-9, 9.0, 15e-15)
    found_tx, found_rx, k, _ = fit_pair(network, guess_tx, guess_rx, 0.25)
    for found, known in ((found_tx, tx), (found_rx, rx)):
        assert close(found.inductance, known.inductance)
        assert close(found.resistance, known.resistance)
        assert close(found.capacitance, known.capacitance)
    assert close(k, 0.15)

    doubled = pair_network(LumpedCoil(4.6e-9, 4.5, 12e-15), rx, 0.15, BAND)
    found_tx, _, _, _ = fit_pair(doubled, guess_tx, guess_rx, 0.25)
    assert not close(found_tx.inductance, tx.inductance)


# field model

def square_loop(side, height, pieces):
    corners = np.array([(1, -1), (1, 1), (-1, 1), (-1, -1), (1, -1)]) * side / 2
    start, end = [], []
    for a, b in zip(corners[:-1], corners[1:]):
        for j in range(pieces):
            start.append([*(a + (b - a) * j / pieces), height])
            end.append([*(a + (b - a) * (j + 1) / pieces), height])
    count = len(start)
    return Segments(np.array(start), np.array(end), np.full(count, 1e-6))


def coaxial_squares(side, distance):
    # Grover, Inductance Calculations: mutual inductance of two equal parallel coaxial squares
    r1 = np.hypot(side, distance)
    r2 = np.sqrt(2 * side ** 2 + distance ** 2)
    return 2 * MU0 / np.pi * (side * np.log((side + r1) / distance * r1 / (side + r2)) + r2 - 2 * r1 + distance)


def test_neumann_coaxial_squares():
    # 300 um squares 110 um apart: 0.14122 nH from Grover's closed form
    assert coaxial_squares(300e-6, 110e-6) == pytest.approx(0.14122e-9, rel=1e-4)
    for distance in (20e-6, 110e-6, 440e-6):
        lower = square_loop(300e-6, 0.0, 1)
        upper = square_loop(300e-6, distance, 3)
        mutual = mutual_matrix(lower, upper, gmd=1e-9).sum()
        assert mutual == pytest.approx(coaxial_squares(300e-6, distance), rel=1e-9)


# fitted model against the network

PULSE_BAND = skrf.Frequency(0.1, 100, 1000, "ghz")


def fft_pulse(impedance, source, load, ports=(0, 1)):
    """Load voltage for a 1 V, 50 ps trapezoid (10 ps edges, centred at 80 ps), 0.5 ps samples."""
    step, points = 0.1e9, 20000
    frequency = PULSE_BAND.f
    width, edge, center = 50e-12, 10e-12, 80e-12
    pulse = width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * center)
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[1:len(frequency) + 1] = transfer(impedance, source, load, list(ports)) * pulse
    return np.arange(points) / (step * points), np.fft.irfft(spectrum * step * points, n=points)


def transfer(impedance, source, load, ports=(0, 1)):
    impedance = impedance[:, ports][:, :, ports]
    z11, z12, z21, z22 = impedance[:, 0, 0], impedance[:, 0, 1], impedance[:, 1, 0], impedance[:, 1, 1]
    return z21 * load / ((z11 + source) * (z22 + load) - z12 * z21)


def test_pulse_ngspice_against_fft():
    _, lumped, k, _ = fit_signal_pair()
    coils = [Coil("tx", "tx", 0, 0, 0), Coil("rx", "rx", 1, 0, 0)]
    subckt = subckt_text("pair_ch", coils, lumped, np.array([[1, k], [k, 1]]), (0, 1), "* signal pair")
    source, load = 50.0, 200.0
    deck = "\n".join([
        "signal pair pulse",
        ".param res_scale=1 cap_scale=1",
        subckt,
        "Xch txp txn rxp rxn 0 0 pair_ch",
        "Vs drive txn PULSE(0 1 50p 10p 10p 40p 10n)",
        f"Rs drive txp {source}",
        f"Rl rxp rxn {load}",
        ".tran 0.2p 1.2n 0 0.5p",
        ".save v(rxp) v(rxn)",
        ".end", ""])
    raw = spice.run(deck, WORK, "pulse")
    spice.require_end(raw, 1.2e-9)
    grid = np.arange(0, 1.2e-9, 0.1e-12)
    simulated = np.interp(grid, raw["time"].real, (raw["v(rxp)"] - raw["v(rxn)"]).real)

    computed = np.interp(grid, *fft_pulse(field_network(placements(HOP), PULSE_BAND).z, source, load))

    # the first lobe is flat topped, so time it at its edges rather than at its peak
    assert simulated.max() == pytest.approx(computed.max(), rel=0.10)
    assert simulated.min() == pytest.approx(computed.min(), rel=0.10)
    for wave in (simulated, computed):
        assert grid[np.argmax(wave)] == pytest.approx(100e-12, abs=5e-12)
    assert abs(half_rise(grid, simulated) - half_rise(grid, computed)) < 2e-12
    assert abs(first_zero(grid, simulated) - first_zero(grid, computed)) < 2e-12


SITE_COILS = [Coil("dq0at", "tx", 0, 3, 0), Coil("dq0ar", "rx", 0, 3, 0),
              Coil("dq1ar", "rx", 1, 3, 0), Coil("dq1at", "tx", 1, 3, 0)]


@pytest.fixture(scope="module")
def site_pulse():
    field = field_network([(coil.name, coil.shape, coil.center) for coil in SITE_COILS], PULSE_BAND)
    return fft_pulse(field.z, 50.0, 200.0, (0, 2))


def test_idle_nested_coils(site_pulse):
    # driven pair with both idle nested coils open, fitted couplings against the field model
    _, lumped, _, _ = fit_signal_pair()
    coupling, _, _ = fitted_couplings(SITE_COILS, lumped, COUPLING_BAND)
    lumped_model = lumped_network([(coil.name, lumped[coil.role]) for coil in SITE_COILS], coupling, PULSE_BAND)
    _, expected = site_pulse
    _, found = fft_pulse(lumped_model.z, 50.0, 200.0, (0, 2))
    assert found.max() == pytest.approx(expected.max(), rel=0.05)
    assert found.min() == pytest.approx(expected.min(), rel=0.10)
    assert abs(np.argmax(found) - np.argmax(expected)) * 0.5e-12 < 3e-12


SPLIT_SITE = [Coil("dq0at", "tx", 0, 3, 0), Coil("dq0ar", "rx_outer", 0, 3, 0), Coil("dq0ar", "rx_inner", 0, 3, 0),
              Coil("dq1ar", "rx", 1, 3, 0), Coil("dq1at", "tx", 1, 3, 0)]


def test_idle_split_coil():
    # the nested idle coil open at its middle turn and at its ends: fitted halves against the field model
    _, lumped, _, _ = fit_signal_pair()
    lumped.update(fit_halves()[0])
    coupling, _, _ = fitted_couplings(SPLIT_SITE, lumped, COUPLING_BAND)
    names = [coil.label for coil in SPLIT_SITE]
    field = field_network([(name, coil.shape, coil.center) for name, coil in zip(names, SPLIT_SITE)], PULSE_BAND)
    lumped_model = lumped_network([(name, lumped[coil.role]) for name, coil in zip(names, SPLIT_SITE)], coupling,
                                  PULSE_BAND)
    _, expected = fft_pulse(field.z, 50.0, 200.0, (0, 3))
    _, found = fft_pulse(lumped_model.z, 50.0, 200.0, (0, 3))
    assert found.max() == pytest.approx(expected.max(), rel=0.05)
    assert found.min() == pytest.approx(expected.min(), rel=0.10)
    assert abs(np.argmax(found) - np.argmax(expected)) * 0.5e-12 < 3e-12


def test_split_halves_make_the_coil():
    whole = coil_segments(RX_SHAPE, pieces=2)
    outer, inner = coil_segments(RX_OUTER, pieces=2), coil_segments(RX_INNER, pieces=2)
    assert outer.count + inner.count == whole.count
    assert np.allclose(np.concatenate([outer.start, inner.start]), whole.start)
    total = coil_inductance(outer) + coil_inductance(inner) + 2 * coil_mutual(outer, inner)
    assert total == pytest.approx(coil_inductance(whole), rel=1e-9)
    # the cut falls where the second turn steps in, so the outer half is the longer
    assert outer.length.sum() > inner.length.sum() > 0.4 * whole.length.sum()


def test_split_halves_resonate_higher():
    whole = self_resonance(RX_SHAPE)
    assert 9e9 < whole < 11e9
    for half in (RX_OUTER, RX_INNER):
        assert self_resonance(half) > 1.5 * whole


def test_cut_coil_rings_below_its_halves():
    # the halves alone resonate above 16 GHz, the pair with its cut open near 11 GHz
    assert 10e9 < cut_resonance() < 13e9


def test_halves_fit():
    halves, k, error = fit_halves()
    outer, inner = halves["rx_outer"], halves["rx_inner"]
    assert outer.inductance > inner.inductance
    assert outer.pads[0] > outer.pads[1] and inner.pads[1] > inner.pads[0]
    _, lumped, _, _ = fit_signal_pair()
    whole = outer.inductance + inner.inductance + 2 * k * np.sqrt(outer.inductance * inner.inductance)
    assert whole == pytest.approx(lumped["rx"].inductance, rel=0.03)
    assert error < 0.03


def test_lane_ch_in_ngspice(site_pulse):
    # every Rx coil closed at its middle turn, as its switch closes it, against the whole coils
    joined_ports = {port: port.replace("_mn", "_mp") for port in LANE_PORTS}
    ports = " ".join("0" if port.startswith("sub") else joined_ports[port] for port in LANE_PORTS)
    deck = "\n".join([
        "lane_ch pulse",
        ".param res_scale=1 cap_scale=1",
        f".include {SPICE_PATH}",
        f"Xch {ports} lane_ch",
        "Vs drive dq0at_n PULSE(0 1 50p 10p 10p 40p 10n)",
        "Rs drive dq0at_p 50",
        "Rl dq1ar_p dq1ar_n 200",
        ".tran 0.2p 400p 0 0.5p",
        ".save v(dq1ar_p) v(dq1ar_n)",
        ".end", ""])
    raw = spice.run(deck, WORK, "lane")
    spice.require_end(raw, 400e-12)
    received = (raw["v(dq1ar_p)"] - raw["v(dq1ar_n)"]).real
    time, expected = site_pulse
    assert received.max() == pytest.approx(expected.max(), rel=0.10)
    assert raw["time"].real[np.argmax(received)] == pytest.approx(time[np.argmax(expected)], abs=5e-12)


def half_rise(grid, wave):
    return grid[np.argmax(wave > wave.max() / 2)]


def first_zero(grid, wave):
    peak = np.argmax(wave)
    return grid[peak + np.argmax(wave[peak:] < 0)]


# generated subcircuit

def test_lane_subckt_ports():
    text = SPICE_PATH.read_text()
    assert text.startswith("* generated by")
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt lane_ch"))
    ports = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    assert ports == LANE_PORTS
    assert len(LANE_COIL_NAMES) == 63
    assert len({coil.name for coil in LANE_COILS}) == 49
    assert ports[:10] == ["dq0at_p", "dq0at_n", "dq0ar_p", "dq0ar_mp", "dq0ar_mn", "dq0ar_n",
                          "dq1ar_p", "dq1ar_mp", "dq1ar_mn", "dq1ar_n"]
    transmitters = {coil.name for coil in LANE_COILS if coil.role == "tx"}
    receivers = {coil.name for coil in LANE_COILS if coil.role.startswith("rx")}
    for name in ("dq3ar", "dq4br", "qs4r0", "qs5r1"):
        assert name in receivers
    assert len(transmitters) == 35 and len(receivers) == 14
    inductors = {line.split()[0] for line in lines if line.startswith("L")}
    for line in lines:
        if line.startswith("K"):
            name, first, second, value = line.split()
            assert first in inductors and second in inductors
            assert 1e-4 <= abs(float(value)) < 1
