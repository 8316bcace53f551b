"""Peak, sampling-window and bit-error measurements on bench waveforms."""
from collections import namedtuple

import numpy as np

from .prbs import SEQUENCE
from .spice import SimulationError, read_raw

Window = namedtuple("Window", "width center offsets errors")
Alignment = namedtuple("Alignment", "errors bits lag")

LOBE_DETECT = 0.3
LOBE_READ = 4e-12
READ_POINTS = 41


def edges(time, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated between samples."""
    time, v = _waveform(time, v)
    shifted = v - level
    before, after = shifted[:-1], shifted[1:]
    if rising:
        hit = (before < 0) & (after >= 0)
    else:
        hit = (before > 0) & (after <= 0)
    index = np.nonzero(hit)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def half_rate_edges(rising, falling):
    """Strobe edges in bit order: rising edges decide even bits, the next falling edges odd bits."""
    rising = np.sort(np.asarray(rising, dtype=float))
    falling = np.sort(np.asarray(falling, dtype=float))
    if len(rising) == 0:
        raise ValueError("no rising strobe edge")
    falling = falling[falling > rising[0]]
    count = min(len(rising), len(falling))
    merged = np.empty(2 * count)
    merged[0::2] = rising[:count]
    merged[1::2] = falling[:count]
    if count == 0 or np.any(np.diff(merged) <= 0):
        raise ValueError("rising and falling strobe edges do not alternate")
    return merged


def flight_delay(time, vdiff, bit_starts, bits, search=None):
    """Delay from each bit start to the centre of its first lobe.

    The delay is swept over `search` (seconds, default 0 to 1 UI) and each
    point averages vdiff times the bit's expected polarity over all bits.
    """
    time, vdiff = _waveform(time, vdiff)
    starts = np.asarray(bit_starts, dtype=float)
    polarity = _polarity(bits, len(starts))
    ui = _spacing(starts)
    low, high = (0.0, ui) if search is None else search
    step = ui / 250
    delays = np.arange(low, high + step / 2, step)
    points = starts[:, None] + delays[None, :]
    _inside(time, points)
    correlation = polarity @ np.interp(points, time, vdiff) / len(starts)
    magnitude = np.abs(correlation)
    if magnitude.max() <= 0:
        raise ValueError("no lobe correlates with the bits")

    # earliest lobe, not the largest signed one
    # With an inverted coil the return lobe carries the expected sign, so the
    # first lobe is picked by time and its sign is left to the peaks.
    above = magnitude >= LOBE_DETECT * magnitude.max()
    first = int(np.argmax(above))
    if first == 0:
        raise ValueError("first lobe starts before the search range")
    if np.all(above[first:]):
        raise ValueError("first lobe runs past the search range")
    end = first + int(np.argmin(above[first:]))

    # centre at half height of that lobe
    lobe = magnitude[first:end]
    half = np.nonzero(lobe >= 0.5 * lobe.max())[0]
    return 0.5 * (delays[first + half[0]] + delays[first + half[-1]])


def first_lobe_peaks(time, vdiff, bit_starts, bits, delay=None, width=LOBE_READ, search=None):
    """Each bit's first lobe times its expected polarity, read at the lobe's own instant.

    The instant is `delay` after the bit start, by default the mean lobe's centre from
    flight_delay. Each bit reads the best signed value within `width` centred on that instant,
    so it is positive when the bit is right and negative when the lobe there has the wrong sign.
    We keep the width to a few ps: over a wider span a neighbouring lobe or its tail can stand
    in for a lobe of the wrong sign.
    """
    time, vdiff = _waveform(time, vdiff)
    starts = np.asarray(bit_starts, dtype=float)
    polarity = _polarity(bits, len(starts))
    ui = _spacing(starts)
    if not (np.isfinite(width) and 0 < width < ui):
        raise ValueError(f"read width {width:.4g} s must be positive and under one UI")
    if delay is None:
        delay = flight_delay(time, vdiff, starts, bits, search)
    if not np.isfinite(delay):
        raise ValueError("lobe delay is not finite")

    grid = delay + np.linspace(-width / 2, width / 2, READ_POINTS)
    points = starts[:, None] + grid[None, :]
    _inside(time, points)
    signed = polarity[:, None] * np.interp(points, time, vdiff)
    return signed.max(axis=1)


def worst_peak(peaks):
    """The smallest signed peak, the bit that limits the lane."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.size == 0:
        raise ValueError("no peaks")
    return float(np.min(peaks))


def sampling_window(time, vdiff, edge_times, bits, threshold, offsets=None):
    """Widest span of sampling offsets over which every bit is decided right.

    Edge i decides bits[i]: above +threshold is a one, below -threshold a zero,
    and inside the dead band an error. Offsets default to one UI centred on
    the edges in steps of UI/125.
    """
    time, vdiff = _waveform(time, vdiff)
    edge_times = np.asarray(edge_times, dtype=float)
    polarity = _polarity(bits, len(edge_times))
    ui = _spacing(edge_times)
    if offsets is None:
        step = ui / 125
        offsets = np.arange(-ui / 2, ui / 2 + step / 2, step)
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be at least two increasing values")

    points = edge_times[:, None] + offsets[None, :]
    _inside(time, points)
    sampled = np.interp(points, time, vdiff)
    decided = np.where(sampled > threshold, 1, np.where(sampled < -threshold, -1, 0))
    errors = np.sum(decided != polarity[:, None], axis=0)

    width, center = _widest(offsets, errors == 0)
    return Window(width, center, offsets, errors)


def align_bits(received, reference=None):
    """Errors of a received stream against the cyclic reference at its best lag.

    received[i] is compared with reference[(i + lag) % period]. The lag is the
    one of largest correlation magnitude and the stream is never inverted, so
    an inverted stream shows every bit in error.
    """
    received = _bits(received)
    reference = SEQUENCE if reference is None else _bits(reference)
    if len(received) == 0 or len(reference) == 0:
        raise ValueError("empty bit stream")
    period = len(reference)
    index = (np.arange(len(received))[None, :] + np.arange(period)[:, None]) % period
    mismatches = np.sum(reference[index] != received[None, :], axis=1)
    score = np.abs(len(received) - 2 * mismatches)
    lag = int(np.argmax(score))
    return Alignment(int(mismatches[lag]), len(received), lag)


def load(raw_path, names):
    """Named vectors from an ngspice raw file, keyed as asked; a missing one raises."""
    if isinstance(names, str):
        names = [names]
    raw = read_raw(raw_path)
    missing = [name for name in names if name.lower() not in raw]
    if missing:
        raise SimulationError(f"{raw_path}: no vector {', '.join(missing)} "
                              f"(has {', '.join(sorted(raw))})")
    return {name: raw[name.lower()] for name in names}


def _waveform(time, v):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape or len(time) < 2:
        raise ValueError("time and value must be equal 1-D arrays of two points or more")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(v)):
        raise ValueError("time must not decrease and values must be finite")
    return time, v


def _bits(bits):
    bits = np.asarray(bits).astype(int).ravel()
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    return bits


def _polarity(bits, count):
    bits = _bits(bits)
    if len(bits) != count:
        raise ValueError(f"{len(bits)} bits for {count} edges")
    return 2 * bits - 1


def _spacing(times):
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("need two or more increasing edge times")
    return float(np.median(np.diff(times)))


def _inside(time, points):
    if points.min() < time[0] or points.max() > time[-1]:
        raise ValueError(f"samples from {points.min():.4g} to {points.max():.4g} s fall "
                         f"outside the waveform, {time[0]:.4g} to {time[-1]:.4g} s")


def _widest(offsets, passing):
    if not np.any(passing):
        return 0.0, float("nan")
    padded = np.concatenate(([False], passing, [False])).astype(int)
    starts = np.nonzero(np.diff(padded) == 1)[0]
    stops = np.nonzero(np.diff(padded) == -1)[0] - 1
    longest = int(np.argmax(offsets[stops] - offsets[starts]))
    step = float(np.median(np.diff(offsets)))
    low, high = offsets[starts[longest]], offsets[stops[longest]]
    return float(high - low + step), float(0.5 * (low + high))
