import numpy as np
import pytest

from sarcoilrelay.measure import (align_bits, edges, first_lobe_peaks, flight_delay,
                                  half_rate_edges, load, sampling_window, worst_peak)
from sarcoilrelay.prbs import PERIOD, prbs7
from sarcoilrelay.spice import SimulationError

from rawfiles import write_raw

UI = 125e-12
PS = 1e-12
AMPLITUDE = 0.15
THRESHOLD = 0.03
RISE = 10 * PS
FLAT = 30 * PS
RETURN_START = 60 * PS
STROBE_DELAY = 20 * PS
STEP = 0.25 * PS


def trapezoid(time, start, height, flat):
    return height * np.clip(np.minimum((time - start) / RISE, (start + 2 * RISE + flat - time) / RISE),
                            0, 1)


def doublet(bits, amplitudes=None, flats=None, return_start=RETURN_START):
    """Trapezoid first lobe of the bit's sign, then a return lobe of the other sign, one per UI."""
    count = len(bits)
    amplitudes = np.full(count, AMPLITUDE) if amplitudes is None else np.asarray(amplitudes)
    flats = np.full(count, FLAT) if flats is None else np.asarray(flats)
    time = np.arange(0.0, UI * (count + 2) + STEP / 2, STEP)
    v = np.zeros_like(time)
    for k, bit in enumerate(bits):
        start = UI * (k + 1)
        peak = amplitudes[k] if bit else -amplitudes[k]
        v += trapezoid(time, start, peak, flats[k]) + trapezoid(time, start + return_start, -peak,
                                                                 flats[k])
    return time, v, UI * (np.arange(count) + 1)


def strobe(time, count):
    """Half-rate strobe: rising after each even bit start, falling after each odd one."""
    knots = [0.0]
    levels = [0.0]
    for k in range(count + 1):
        edge = UI * (k + 1) + STROBE_DELAY
        knots += [edge - 2.5 * PS, edge + 2.5 * PS]
        levels += [0.0, 0.7] if k % 2 == 0 else [0.7, 0.0]
    return np.interp(time, knots, levels)


def expected_width(flat, amplitude=AMPLITUDE):
    return flat + 2 * RISE * (1 - THRESHOLD / amplitude)


def lane_window(bits, vdiff_sign=1.0, swap=False, **shape):
    time, vdiff, _ = doublet(bits, **shape)
    dqs = strobe(time, len(bits))
    rising = edges(time, dqs, 0.35, rising=True)
    falling = edges(time, dqs, 0.35, rising=False)
    sampling = half_rate_edges(falling, rising) if swap else half_rate_edges(rising, falling)
    sampling = sampling[:len(bits)]
    return sampling_window(time, vdiff_sign * vdiff, sampling,
                           bits[:len(sampling)], THRESHOLD)


# edges

def test_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(edges(time, v, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(edges(time, v, 0.25, rising=False), [1.75, 3.75])


# sampling window

def test_eye_width_known():
    window = lane_window(prbs7())
    assert abs(window.width - expected_width(FLAT)) < 1.5 * PS
    assert abs(window.center - (RISE + FLAT / 2 - STROBE_DELAY)) < 1 * PS
    assert window.errors.min() == 0 and window.errors.max() == PERIOD


def test_eye_width_half():
    narrow = 7 * PS
    assert expected_width(narrow) == pytest.approx(expected_width(FLAT) / 2)
    window = lane_window(prbs7(), flats=np.full(PERIOD, narrow))
    assert abs(window.width - expected_width(narrow)) < 1.5 * PS
    assert abs(window.width / lane_window(prbs7()).width - 0.5) < 0.05


def test_swapped_strobe_edges():
    window = lane_window(prbs7(), swap=True)
    assert window.width == 0
    assert window.errors.min() > 30


def test_inverted_coil_window():
    bits = prbs7()
    right = lane_window(bits)
    inverted = lane_window(bits, vdiff_sign=-1.0)
    centre = np.argmin(np.abs(inverted.offsets - right.center))
    assert inverted.errors[centre] == PERIOD
    assert inverted.width < right.width / 2
    if inverted.width > 0:
        assert inverted.center - right.center > 0.3 * UI


def test_unequal_widths_both_orders():
    bits = prbs7()
    flats = np.full(PERIOD, FLAT)
    flats[40] = 10 * PS
    forward = lane_window(bits, flats=flats)
    backward = lane_window(bits[::-1].copy(), flats=flats[::-1].copy())
    assert abs(forward.width - expected_width(10 * PS)) < 1.5 * PS
    assert forward.width == pytest.approx(backward.width)


def test_window_outside_waveform_fails():
    bits = prbs7()
    time, vdiff, starts = doublet(bits)
    with pytest.raises(ValueError):
        sampling_window(time, vdiff, starts + 10 * UI, bits, THRESHOLD)


# first-lobe peaks

def test_peaks_known():
    bits = prbs7()
    amplitudes = np.linspace(0.10, 0.20, PERIOD)
    time, vdiff, starts = doublet(bits, amplitudes=amplitudes)
    assert flight_delay(time, vdiff, starts, bits) == pytest.approx(RISE + FLAT / 2, abs=1 * PS)
    peaks = first_lobe_peaks(time, vdiff, starts, bits)
    assert np.allclose(peaks, amplitudes, rtol=0.005)
    given = first_lobe_peaks(time, vdiff, starts, bits, delay=RISE + FLAT / 2)
    assert np.allclose(given, peaks)


def test_unequal_peaks_both_orders():
    bits = prbs7()
    amplitudes = np.full(PERIOD, AMPLITUDE)
    amplitudes[[12, 40, 90]] = [0.12, 0.08, 0.11]
    time, vdiff, starts = doublet(bits, amplitudes=amplitudes)
    forward = first_lobe_peaks(time, vdiff, starts, bits)

    time, vdiff, starts = doublet(bits[::-1].copy(), amplitudes=amplitudes[::-1].copy())
    backward = first_lobe_peaks(time, vdiff, starts, bits[::-1].copy())

    assert worst_peak(forward) == pytest.approx(0.08, rel=0.005)
    assert worst_peak(backward) == pytest.approx(worst_peak(forward))
    assert np.argmin(forward) == 40 and np.argmin(backward) == PERIOD - 1 - 40


def test_inverted_coil_peaks():
    bits = prbs7()
    time, vdiff, starts = doublet(bits)
    delay = flight_delay(time, vdiff, starts, bits)
    assert flight_delay(time, -vdiff, starts, bits) == pytest.approx(delay)
    peaks = first_lobe_peaks(time, -vdiff, starts, bits)
    assert np.all(peaks < 0)
    assert worst_peak(peaks) == pytest.approx(-AMPLITUDE, rel=0.005)


def spiked(bits, amplitudes):
    """doublet() with a spike of the other sign on each lobe's falling edge, twice the lobe at its tip."""
    time, vdiff, starts = doublet(bits, amplitudes=amplitudes)
    polarity = np.where(bits > 0, 1.0, -1.0)
    knots, levels = [0.0], [0.0]
    for start, sign, amplitude in zip(starts, polarity, amplitudes):
        spike = start + RISE + FLAT + 1 * PS
        knots += [spike, spike + 4 * PS, spike + 8 * PS]
        levels += [0.0, -2.5 * amplitude * sign, 0.0]
    return time, vdiff + np.interp(time, knots + [time[-1]], levels + [0.0]), starts


def test_lobe_beside_larger_opposite_excursion():
    bits = prbs7()
    amplitudes = np.linspace(0.10, 0.20, PERIOD)
    time, vdiff, starts = spiked(bits, amplitudes)
    polarity = np.where(bits > 0, 1.0, -1.0)
    window = starts[:, None] + np.linspace(0, 50 * PS, 201)
    assert np.min(polarity[:, None] * np.interp(window, time, vdiff)) < -1.9 * amplitudes.max()
    forward = first_lobe_peaks(time, vdiff, starts, bits, delay=RISE + FLAT / 2)
    assert np.allclose(forward, amplitudes, rtol=0.005)

    time, vdiff, starts = spiked(bits[::-1].copy(), amplitudes[::-1].copy())
    backward = first_lobe_peaks(time, vdiff, starts, bits[::-1].copy(), delay=RISE + FLAT / 2)
    assert worst_peak(forward) == pytest.approx(0.10, rel=0.005)
    assert worst_peak(backward) == pytest.approx(worst_peak(forward))
    assert np.argmin(forward) == 0 and np.argmin(backward) == PERIOD - 1


def test_wrong_bits_give_negative_peaks():
    bits = prbs7()
    time, vdiff, starts = doublet(bits)
    sent = bits.copy()
    sent[[7, 70]] ^= 1
    peaks = first_lobe_peaks(time, vdiff, starts, sent, delay=RISE + FLAT / 2)
    assert np.nonzero(peaks < 0)[0].tolist() == [7, 70]


def test_inverted_coil_with_return_lobe_in_the_old_window():
    # the return lobe starts 20 ps after the instant, inside the old 0.4 UI window
    bits = prbs7()
    amplitudes = np.full(PERIOD, AMPLITUDE)
    amplitudes[33] = 0.09
    time, vdiff, starts = doublet(bits, amplitudes=amplitudes, return_start=45 * PS)
    delay = flight_delay(time, -vdiff, starts, bits)
    assert delay == pytest.approx(RISE + FLAT / 2, abs=1 * PS)
    polarity = np.where(bits > 0, 1.0, -1.0)
    old_window = starts[:, None] + delay + np.linspace(-0.2 * UI, 0.2 * UI, 101)
    assert np.all(np.max(-polarity[:, None] * np.interp(old_window, time, vdiff), axis=1) > 0.03)

    forward = first_lobe_peaks(time, -vdiff, starts, bits, delay=delay)
    assert np.all(forward < 0)
    assert np.allclose(forward, -amplitudes, rtol=0.005)

    time, vdiff, starts = doublet(bits[::-1].copy(), amplitudes=amplitudes[::-1].copy(),
                                  return_start=45 * PS)
    backward = first_lobe_peaks(time, -vdiff, starts, bits[::-1].copy())
    assert worst_peak(forward) == pytest.approx(-AMPLITUDE, rel=0.005)
    assert worst_peak(backward) == pytest.approx(worst_peak(forward))
    assert np.max(forward) == pytest.approx(-0.09, rel=0.005)
    assert np.argmax(backward) == PERIOD - 1 - 33


def test_right_sign_spike_beside_the_instant_is_not_the_peak():
    bits = prbs7()
    amplitudes = np.full(PERIOD, AMPLITUDE)
    amplitudes[71] = 0.06
    time, vdiff, starts = doublet(bits, amplitudes=amplitudes)
    polarity = np.where(bits > 0, 1.0, -1.0)
    knots, levels = [0.0], [0.0]
    for start, sign in zip(starts, polarity):
        spike = start + RISE + FLAT / 2 + 12 * PS
        knots += [spike - 3 * PS, spike, spike + 3 * PS]
        levels += [0.0, 0.2 * sign, 0.0]
    vdiff = vdiff + np.interp(time, knots + [time[-1]], levels + [0.0])
    peaks = first_lobe_peaks(time, vdiff, starts, bits, delay=RISE + FLAT / 2)
    assert np.allclose(peaks, amplitudes, rtol=0.005)
    assert worst_peak(peaks) == pytest.approx(0.06, rel=0.005)
    wide = first_lobe_peaks(time, vdiff, starts, bits, delay=RISE + FLAT / 2, width=0.4 * UI)
    assert worst_peak(wide) > 0.2


def test_twice_the_lobe_reads_twice_the_peak():
    bits = prbs7()
    time, vdiff, starts = doublet(bits)
    single = first_lobe_peaks(time, vdiff, starts, bits)
    double = first_lobe_peaks(time, 2 * vdiff, starts, bits)
    assert np.allclose(single, AMPLITUDE, rtol=0.005)
    assert np.allclose(double, 2 * single)


def test_swapped_strobe_edges_read_the_next_lobe():
    bits = prbs7()
    time, vdiff, _ = doublet(bits)
    dqs = strobe(time, len(bits))
    rising = edges(time, dqs, 0.35, rising=True)
    falling = edges(time, dqs, 0.35, rising=False)
    right = half_rate_edges(rising, falling)[:PERIOD - 1] - STROBE_DELAY
    swapped = half_rate_edges(falling, rising)[:PERIOD - 1] - STROBE_DELAY
    delay = RISE + FLAT / 2
    assert np.allclose(first_lobe_peaks(time, vdiff, right, bits[:-1], delay=delay), AMPLITUDE,
                       rtol=0.005)
    peaks = first_lobe_peaks(time, vdiff, swapped, bits[:-1], delay=delay)
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    assert np.nonzero(peaks < 0)[0].tolist() == changes.tolist()
    assert worst_peak(peaks) == pytest.approx(-AMPLITUDE, rel=0.005)


@pytest.mark.parametrize("fault", ["nan", "short_bits", "bad_bit", "no_width", "wide",
                                   "nan_delay", "late", "flat_starts"])
def test_garbled_peak_input_fails(fault):
    bits = prbs7()
    time, vdiff, starts = doublet(bits)
    arguments = dict(delay=RISE + FLAT / 2)
    if fault == "nan":
        vdiff = vdiff.copy()
        vdiff[1000] = np.nan
    elif fault == "short_bits":
        bits = bits[:-1]
    elif fault == "bad_bit":
        bits = bits.copy()
        bits[5] = 2
    elif fault == "no_width":
        arguments["width"] = 0.0
    elif fault == "wide":
        arguments["width"] = 1.5 * UI
    elif fault == "nan_delay":
        arguments["delay"] = float("nan")
    elif fault == "late":
        arguments["delay"] = 3 * UI
    elif fault == "flat_starts":
        starts = np.full_like(starts, starts[0])
    with pytest.raises(ValueError):
        first_lobe_peaks(time, vdiff, starts, bits, **arguments)


def test_no_lobe_has_no_delay():
    bits = prbs7()
    time, _, starts = doublet(bits)
    with pytest.raises(ValueError):
        flight_delay(time, np.zeros_like(time), starts, bits)
    with pytest.raises(ValueError):
        first_lobe_peaks(time, np.zeros_like(time), starts, bits)


def test_worst_of_no_peaks_fails():
    with pytest.raises(ValueError):
        worst_peak([])


# bit alignment

def test_align_injected_errors():
    received = prbs7(PERIOD, shift=37)
    received[[3, 50, 51, 100, 126]] ^= 1
    assert tuple(align_bits(received)) == (5, PERIOD, 37)


def test_align_longer_stream():
    received = prbs7(300, shift=90)
    received[200] ^= 1
    assert tuple(align_bits(received)) == (1, 300, 90)


def test_align_inverted_stream():
    received = 1 - prbs7(PERIOD, shift=11)
    assert tuple(align_bits(received)) == (PERIOD, PERIOD, 11)


# raw files

def test_load_round_trip(tmp_path):
    path = tmp_path / "good.raw"
    time = np.linspace(0, 1e-9, 11)
    write_raw(path, {"time": time, "v(rxp)": np.sin(time * 1e9)})
    vectors = load(path, ["time", "V(RXP)"])
    assert np.array_equal(vectors["time"], time)
    assert np.allclose(vectors["V(RXP)"], np.sin(time * 1e9))
    with pytest.raises(SimulationError):
        load(path, ["time", "v(rxn)"])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimulationError):
        load(tmp_path / "absent.raw", ["time"])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "truncated.raw"
    time = np.linspace(0, 1e-9, 11)
    write_raw(path, {"time": time, "v(rxp)": time})
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(SimulationError):
        load(path, ["time", "v(rxp)"])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: measure test\nNo. Variables: 2\n\x00\x01\x02")
    with pytest.raises(SimulationError):
        load(path, ["time"])


def two_span_eye(first, second, gap=20 * PS):
    """Every bit passes over two spans of offsets, first then second wide, split by a closed gap."""
    bits = prbs7()
    starts = UI * (np.arange(PERIOD) + 1)
    span_edges = np.cumsum([-40 * PS, first, gap, second])
    knots, levels = [0.0], [0.0]
    for start, bit in zip(starts, bits):
        sign = 1.0 if bit else -1.0
        knots.append(start + span_edges[0] - 0.1 * PS)
        levels.append(0.0)
        for low, high, level in ((span_edges[0], span_edges[1], sign),
                                 (span_edges[1], span_edges[2], -sign),
                                 (span_edges[2], span_edges[3], sign)):
            knots += [start + low + 0.1 * PS, start + high - 0.1 * PS]
            levels += [level * AMPLITUDE] * 2
        knots.append(start + span_edges[3] + 0.1 * PS)
        levels.append(0.0)
    knots.append(UI * (PERIOD + 2))
    levels.append(0.0)
    time = np.arange(0.0, knots[-1], STEP)
    return time, np.interp(time, knots, levels), starts, bits


def test_two_spans_widest_both_orders():
    offsets = np.arange(-60 * PS, 60 * PS, 0.5 * PS)
    time, vdiff, starts, bits = two_span_eye(10 * PS, 30 * PS)
    wide_last = sampling_window(time, vdiff, starts, bits, THRESHOLD, offsets)
    time, vdiff, starts, bits = two_span_eye(30 * PS, 10 * PS)
    wide_first = sampling_window(time, vdiff, starts, bits, THRESHOLD, offsets)

    assert wide_last.width == pytest.approx(30 * PS, abs=2 * PS)
    assert wide_first.width == pytest.approx(30 * PS, abs=2 * PS)
    assert wide_last.center == pytest.approx(-40 * PS + 10 * PS + 20 * PS + 15 * PS, abs=1.5 * PS)
    assert wide_first.center == pytest.approx(-40 * PS + 15 * PS, abs=1.5 * PS)
