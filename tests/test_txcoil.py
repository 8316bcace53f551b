import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sarcoilrelay import txcoil

PS = 1e-12
UI = 125 * PS
VDD = 0.7
STEP = 0.25 * PS
EDGE = 4 * PS


def wave(time, spans):
    """Logic wave, high over each (start, width) with linear edges of EDGE centred on the times."""
    v = np.zeros_like(time)
    for start, width in spans:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0, 1)
        v = np.maximum(v, VDD * (rise - fall))
    return v


def pulse_train(bits, even_width=50 * PS, odd_width=48 * PS, even_delay=40 * PS,
                odd_delay=41 * PS):
    edges = UI * (np.arange(len(bits)) + 1)
    time = np.arange(0, edges[-1] + 2 * UI, STEP)
    up, dn = [], []
    for k, (edge, bit) in enumerate(zip(edges, bits)):
        even = k % 2 == 0
        span = (edge + (even_delay if even else odd_delay), even_width if even else odd_width)
        (up if bit else dn).append(span)
    clock = np.where((np.floor(time / UI) % 2) == 1, VDD, 0.0)
    return time, edges, clock, wave(time, up), wave(time, dn)


def test_clock_edges_in_order_with_kind():
    time, edges, clock, _, _ = pulse_train([1, 0, 1, 1])
    found, rising = txcoil.clock_edges(time, clock, VDD)
    assert np.allclose(found[:4], edges, atol=STEP)
    assert list(rising[:4]) == [True, False, True, False]


def test_pulses_widths_and_skews():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    time, edges, _, up, dn = pulse_train(bits)
    found = txcoil.pulses(time, up, dn, edges, VDD, UI)
    assert [int(hit[0]) for hit in found] == bits
    assert found[0][2] == pytest.approx(50 * PS, abs=0.1 * PS)
    assert found[1][2] == pytest.approx(48 * PS, abs=0.1 * PS)
    rising = np.arange(len(bits)) % 2 == 0
    width, width_skew, launch_skew = txcoil.width_figures(found, edges, rising)
    assert width == pytest.approx(49 * PS, abs=0.1 * PS)
    assert width_skew == pytest.approx(2 * PS, abs=0.1 * PS)
    assert launch_skew == pytest.approx(-1 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("fault", ["both", "none", "overlap"])
def test_pulses_rejects_a_broken_train(fault):
    time, edges, _, up, dn = pulse_train([1, 0, 1, 0])
    if fault == "both":
        dn = np.maximum(dn, wave(time, [(edges[0] + 40 * PS, 50 * PS)]))
    elif fault == "none":
        up = wave(time, [(edges[2] + 40 * PS, 50 * PS)])
    else:
        time, edges, _, up, dn = pulse_train([1, 0, 1, 0], even_width=130 * PS)
    with pytest.raises(ValueError):
        txcoil.pulses(time, up, dn, edges, VDD, UI)


def test_width_figures_need_both_edges():
    time, edges, _, up, dn = pulse_train([1, 0, 1, 0])
    found = txcoil.pulses(time, up, dn, edges, VDD, UI)
    with pytest.raises(ValueError):
        txcoil.width_figures(found, edges, np.ones(4, bool))


def test_nearest_tap():
    assert txcoil.nearest_tap(np.array([38, 47.9, 56, 64]) * PS) == 1
    assert txcoil.nearest_tap(np.array([52, 64, 75, 85]) * PS) == 0
    assert txcoil.nearest_tap(np.array([28, 37, 45, 53.5]) * PS) == 3
    with pytest.raises(ValueError):
        txcoil.nearest_tap([])
    with pytest.raises(ValueError):
        txcoil.nearest_tap([np.nan, 50 * PS])


def test_residual_of_a_decaying_current():
    time = np.arange(0, 400 * PS, STEP)
    current = -0.01 * np.exp(-time / (50 * PS))
    tenth = 50 * PS * np.log(10)
    assert txcoil.residual(time, current, [tenth], 0.01) == pytest.approx(0.1, rel=1e-3)
    assert txcoil.residual(time, current, [10 * PS, 200 * PS], 0.01) == pytest.approx(
        np.exp(-0.2), rel=1e-3)
    with pytest.raises(ValueError):
        txcoil.residual(time, current, [500 * PS], 0.01)
    with pytest.raises(ValueError):
        txcoil.residual(time, current, [], 0.01)
    with pytest.raises(ValueError):
        txcoil.residual(time, current, [10 * PS], 0.0)


def test_spread():
    assert txcoil.spread([0.18, 0.2, 0.19]) == pytest.approx(0.2 / 0.18)
    with pytest.raises(ValueError):
        txcoil.spread([0.18, -0.02])
    with pytest.raises(ValueError):
        txcoil.spread([])


def test_energy_per_bit():
    time = np.arange(0, 2e-9, STEP)
    power = np.where(time < 1e-9, 1e-3, 0.0)
    assert txcoil.energy_per_bit(time, power, 0.0, 1e-9, 8) == pytest.approx(0.125e-12, rel=1e-3)
    with pytest.raises(ValueError):
        txcoil.energy_per_bit(time, power, 0.0, 1e-9, 0)
    with pytest.raises(ValueError):
        txcoil.energy_per_bit(time, power, 1e-9, 0.0, 8)


def test_drive_starts_takes_the_first_switch():
    time = np.arange(0, 600 * PS, STEP)
    found = [(True, 100 * PS, 50 * PS), (False, 225 * PS, 50 * PS)]
    up_low = wave(time, [(130 * PS, 50 * PS)])
    up_high = VDD - wave(time, [(136 * PS, 50 * PS)])
    dn_low = wave(time, [(262 * PS, 50 * PS)])
    dn_high = VDD - wave(time, [(258 * PS, 50 * PS)])
    gates = {True: (up_low, up_high), False: (dn_low, dn_high)}
    starts = txcoil.drive_starts(time, found, gates, VDD, UI)
    assert starts == pytest.approx([130 * PS, 258 * PS], abs=0.1 * PS)
    gates[False] = (np.zeros_like(time), np.full_like(time, VDD))
    with pytest.raises(ValueError):
        txcoil.drive_starts(time, found, gates, VDD, UI)


def test_idle_swing_during_drive_and_after():
    time = np.arange(0, 800 * PS, STEP)
    drive = 0.5 * np.exp(-(((time - 240 * PS) / (15 * PS)) ** 2))
    tail = -0.08 * np.exp(-(((time - 400 * PS) / (15 * PS)) ** 2))
    peak, left = txcoil.idle_swing(time, drive + tail, 200 * PS, 700 * PS, UI)
    assert peak == pytest.approx(0.5, rel=1e-3)
    assert left == pytest.approx(0.08, rel=1e-3)
    peak, left = txcoil.idle_swing(time, -(drive + tail), 200 * PS, 700 * PS, UI)
    assert (peak, left) == pytest.approx((0.5, 0.08), rel=1e-3)
    with pytest.raises(ValueError):
        txcoil.idle_swing(time, drive, 200 * PS, 300 * PS, UI)
    garbled = drive.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        txcoil.idle_swing(time, garbled, 200 * PS, 700 * PS, UI)
    with pytest.raises(ValueError):
        txcoil.idle_swing(time, drive[:-5], 200 * PS, 700 * PS, UI)


RXSPEC = importlib.util.spec_from_file_location(
    "rxpeak", Path(__file__).resolve().parent.parent / "benches/rxpeak.py")
rxpeak = importlib.util.module_from_spec(RXSPEC)
RXSPEC.loader.exec_module(rxpeak)


class Corner:
    vdd = VDD
    ui = UI


def lobes(bits, amplitude=0.1, delay=60 * PS, half=40 * PS, step=0.5 * PS):
    """A clock whose edges start the bits, and one triangular lobe per bit at delay."""
    count = len(bits)
    time = np.arange(0, (count + 3) * UI, step)
    starts = UI * (np.arange(count) + 1)
    clock = np.where((np.floor(time / UI) % 2) == 1, VDD, 0.0)
    v = np.zeros_like(time)
    for start, bit in zip(starts, bits):
        shape = np.clip(1 - np.abs(time - start - delay) / half, 0, None)
        v += (amplitude if bit else -amplitude) * shape
    return {"time": time, "v(clk)": clock, "v(c_rx_p)": v / 2, "v(c_rx_n)": -v / 2}, starts


def test_worst_peaks_quiet_and_shifted_aggressor():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 18)
    signal, starts = lobes(bits)
    sent = {"rx": ("v(clk)", bits)}
    worst, delays = rxpeak.worst_peaks(signal, sent, Corner)
    assert worst["rx"] == pytest.approx(0.1, abs=1e-3)
    assert delays["rx"] == pytest.approx(60 * PS, abs=2 * PS)

    # a 30 mV step down, 60 ps wide, that covers a one's lobe window only when shifted by UI/2
    target = starts[rxpeak.SETTLE_BITS + 2] + 60 * PS
    time = signal["time"]
    dip = np.where(np.abs(time - (target - UI / 2)) < 30 * PS, -0.03, 0.0)
    aggressor = {"time": time, "v(c_rx_p)": dip / 2, "v(c_rx_n)": -dip / 2}
    assert bits[rxpeak.SETTLE_BITS + 2] == 1
    unshifted, _ = rxpeak.worst_peaks(signal, sent, Corner, aggressor, 0.0, delays)
    shifted, _ = rxpeak.worst_peaks(signal, sent, Corner, aggressor, UI / 2, delays)
    assert unshifted["rx"] == pytest.approx(0.1, abs=1e-3)
    assert shifted["rx"] == pytest.approx(0.07, abs=1e-3)


def test_worst_peaks_needs_the_whole_sequence():
    bits = np.array([1, 0, 1, 1] * 20)
    signal, _ = lobes(bits)
    with pytest.raises(rxpeak.SimulationError):
        rxpeak.worst_peaks(signal, {"rx": ("v(clk)", bits)}, Corner)
    long_bits = np.array([1, 0] * 80)
    signal, _ = lobes(long_bits)
    with pytest.raises(KeyError):
        rxpeak.worst_peaks(signal, {"other": ("v(clk)", long_bits)}, Corner)


def test_worst_peaks_of_an_inverted_coil_are_negative():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 18)
    signal, _ = lobes(bits, amplitude=-0.1)
    worst, delays = rxpeak.worst_peaks(signal, {"rx": ("v(clk)", bits)}, Corner)
    # the best of the wrong sign within 2 ps of the tip
    assert worst["rx"] == pytest.approx(-0.1 * (1 - 2 / 40), abs=1.5e-3)
    assert delays["rx"] == pytest.approx(60 * PS, abs=2 * PS)


def test_worst_case_over_phases_and_receivers():
    results = [{"dq1ar": 0.050, "dq2br": 0.061}, {"dq1ar": 0.043, "dq2br": 0.047},
               {"dq1ar": 0.055, "dq2br": 0.039}]
    assert rxpeak.worst_case(results) == (2, "dq2br", 0.039)
    flipped = [{rx: values[other] for rx, other in (("dq1ar", "dq2br"), ("dq2br", "dq1ar"))}
               for values in results[::-1]]
    assert rxpeak.worst_case(flipped) == (0, "dq1ar", 0.039)
    with pytest.raises(ValueError):
        rxpeak.worst_case([])
    with pytest.raises(ValueError):
        rxpeak.worst_case([{"dq1ar": 0.05}, {}])


class DeckCorner:
    name = "ss_test"
    vdd = 0.665
    ui = UI
    header = "* corner\n"

    @staticmethod
    def cell_text():
        return "".join(f".subckt {cell} a b\nN1 a b b b nmos_lvt l=20n nfin=2\nC1 a b 1f\n.ends\n"
                       for cell in ("tx_pulse", "tx_hbridge"))


def deck_lines(**parts):
    ports = rxpeak.lane.channel_ports(rxpeak.ROOT / "spice/channel/lane_ch.sp")
    text, _, _ = rxpeak.build(DeckCorner, "", ports, 1, **parts)
    return text.splitlines()


def test_neighbour_lanes_switch_with_the_signal_alone():
    driven = deck_lines(aggressor=False, neighbours=True)
    lanes = [line.split() for line in driven if line.startswith("xlanes")]
    assert [words[1:3] for words in lanes] == [[f"c_nb{die}_p", f"c_nb{die}_n"] for die in range(3)]
    assert all(words[-1] == "die_lanes" for words in lanes)
    assert [words[3:6] for words in lanes] == [[f"nbclk{die}", f"nb{die}e", f"nb{die}o"]
                                               for die in range(3)]
    assert sum(line.startswith(("vnb", "rnb")) for line in driven) == 3 * 6
    assert any(line.startswith(".subckt tx_hbridge_x7") for line in driven)

    # each die's neighbours clocked in step with its own transmitter
    clocks = {line.split()[0]: line.split(None, 3)[3] for line in driven
              if line.startswith(("vclk_", "vnbclk"))}
    assert clocks["vnbclk0"] == clocks["vclk_dq0at"]
    assert clocks["vnbclk1"] == clocks["vclk_dq1bt"]
    assert clocks["vnbclk2"] != clocks["vnbclk1"]

    for parts in (dict(aggressor=False), dict(signal=False), dict(signal=False, neighbours=True)):
        lines = deck_lines(**parts)
        lanes = [line.split() for line in lines if line.startswith("xlanes")]
        assert [words[1:4] + words[-1:] for words in lanes] == [
            [f"vss{die}", f"vss{die}", f"vdd{die}", "tx_hbridge_x7"] for die in range(3)]
        assert not any(line.startswith(("vnb", "rnb")) for line in lines)


def test_every_transmitting_site_damps_its_nested_coil():
    transmitting = {"dq0ar": 0, "dq1br": 1, "dq3ar": 3, "dq4br": 4, "dq2cr": 2}
    for parts in (dict(aggressor=False, neighbours=True), dict(signal=False), dict(phase=3)):
        fronts = {line.split()[0][len("xidle_"):]: line.split()
                  for line in deck_lines(**parts) if line.startswith("xidle_") and "rx_frontend" in line}
        assert set(fronts) == set(transmitting)
        for name, die in transmitting.items():
            assert fronts[name][1:5] == rxpeak.lane.coil(name).split()
            assert fronts[name][5] == f"vdd{die}"
