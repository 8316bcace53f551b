"""Bit-by-bit model of the eight-die relay, and the plant that the logic's bench trains on."""
import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from . import prbs

DIES = 8
BITS = 8
CODES = 64
STROBE_TRIMS = 16
MID_TRIM = 8                # reset code of every strobe trim, adding nothing
PHASES = 8
BER = 1e-12
SETTLE_BITS = 12            # bits sent ahead of the counted ones, so that every ISI tail is there
LOGIC_CLOCK = 2e-9          # 500 MHz, 16 bits a cycle
CODE_CYCLES = 8             # logic cycles to change a code and let the checker lock again
AGGRESSOR_SHIFT = 6         # the aggressor sends the stream three hops (two bits each) later
NEIGHBOUR_SPACING = 16


@dataclass
class Parameters:
    """Every block figure of the relay at one corner, in SI units.

    Responses are sampled every `response_step` from the instant the transmitter's bridge starts
    to drive (the launch delay after its clock edge); a one sends the response, a zero its
    negative. Line delays run from the rebuilt strobe's edge at the line input to the sampler's
    clock pin, one value per code. Times from the strobe hop are absolute, from the controller's
    clock edge.
    """
    corner: str
    ui: float
    temperature: float                  # C, of the corner
    generated_by: str

    response_step: float
    first_hop: list                     # controller to die 1, at die 1's sampler pins (V)
    relay_hop: list                     # die n-1 to die n
    aggressor: list                     # transmitter two dies above the receiver, to its pins
    neighbours: list                    # other lanes' coupling, each as a share of relay_hop
    launch_rise: float                  # clock rising edge at tx_pulse to the bridge driving
    launch_fall: float

    decision: float                     # sampler clock pin crossing to its sampling instant
    sensitivity: float                  # smallest input decided right, every time (V)
    offset: float                       # trip point untrimmed (V), before each sampler's own
    trim_lsb: float                     # trip point moved per trim step (V)
    noise: float                        # rms noise at the sampler pins (V)

    line_codes: list                    # codes the line bench measured; the others are filled in
    even_rise: list                     # strobe rising to clk_e rising, per code
    even_fall: list                     # strobe falling to clk_e falling
    odd_rise: list                      # strobe falling to clk_o rising
    line_rise: list                     # strobe rising to the line output rising
    line_fall: list

    fire: float                         # controller clock edge to die 1's comparator pulse
    relay: float                        # comparator pulse on one die to the next die's
    toggle_rise: float                  # comparator pulse to the rebuilt clock's rising edge
    toggle_fall: float                  # ... and to its falling edge
    duty_gain: float                    # a hop's change of pulse spacing over the incoming one
    duty_added: float                   # spacing a hop adds at 50 % duty (s)

    # Assumed, not simulated: the raw offset is the plan's budget; the line's mismatch is 15 mV
    # of threshold per device over the 33 inverters of line and split, each near 4 % of its
    # delay; the temperature coefficient is a kit two-inverter chain's, 16.3 ps at 0 C and
    # 17.3 ps at 95 C.
    offset_sigma: float = 0.022         # raw latch offset per sampler (V)
    line_sigma: float = 0.0075          # line delay mismatch per bit, share of its delay
    jitter: float = 1e-12               # rms random data-to-strobe jitter per hop
    tempco: float = 6.5e-4              # delay change per kelvin, share of the delay
    seed: int = 1
    # strobe trim delay at each code less its delay at mid-code; 1 ps a step until measured
    trim_delays: list = field(default_factory=lambda: [(code - MID_TRIM) * 1e-12
                                                       for code in range(STROBE_TRIMS)])
    # the controller's launches past launch_rise and launch_fall; nonzero once placed in a lane
    source_skew: float = 0.0
    sources: dict = field(default_factory=dict)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1, default=_plain) + "\n")

    @classmethod
    def load(cls, path):
        text = Path(path).read_text()
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a whole parameters file ({error})") from None
        required = [item.name for item in fields(cls)
                    if item.default is MISSING and item.default_factory is MISSING]
        missing = [name for name in required if name not in data]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        known = {item.name for item in fields(cls)}
        parameters = cls(**{name: value for name, value in data.items() if name in known})
        parameters.check()
        return parameters

    def check(self):
        """Raise ValueError on a figure that cannot be right."""
        for name in ("first_hop", "relay_hop", "aggressor"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
                raise ValueError(f"{name}: not a sampled response")
        for name in ("even_rise", "even_fall", "odd_rise", "line_rise", "line_fall"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (CODES,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name}: needs one delay for each of {CODES} codes")
        positive = ("ui", "response_step", "sensitivity", "trim_lsb", "relay", "jitter")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        for name in ("duty_gain", "duty_added", "fire", "toggle_rise", "toggle_fall"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not a number")
        trims = np.asarray(self.trim_delays, dtype=float)
        if trims.shape != (STROBE_TRIMS,) or not np.all(np.isfinite(trims)):
            raise ValueError(f"trim_delays: needs one delay for each of {STROBE_TRIMS} codes")
        if trims[MID_TRIM] != 0 or not trims[-1] > trims[0]:
            raise ValueError("trim_delays: must be zero at mid-code and grow with the code")
        if self.noise < 0 or self.offset_sigma < 0 or self.line_sigma < 0:
            raise ValueError("noise and mismatch must not be negative")


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} does not go into a parameters file")


# signal

def response_at(response, step, time):
    """A sampled response at any times, linear between samples, zero outside it."""
    response = np.asarray(response, dtype=float)
    position = np.asarray(time, dtype=float) / step
    index = np.floor(position).astype(int)
    fraction = position - index
    inside = (index >= 0) & (index < len(response) - 1)
    index = np.where(inside, index, 0)
    values = response[index] * (1 - fraction) + response[index + 1] * fraction
    return np.where(inside, values, 0.0)


def received(times, launches, bits, response, step):
    """v(t) = sum over launches j of s_j p(t - L_j), with s_j = +1 for a one and -1 for a zero."""
    return superposed(times, launches, 2.0 * np.asarray(bits, dtype=float) - 1.0, response, step)


def superposed(times, launches, weights, response, step):
    """v(t) = sum over launches j of w_j p(t - L_j), over the launches within the response's
    span before each time."""
    times = np.asarray(times, dtype=float)
    count = min(len(launches), len(weights))
    launches = np.asarray(launches, dtype=float)[:count]
    weights = np.asarray(weights, dtype=float)[:count]
    span = len(response) * step
    spacing = np.min(np.diff(launches)) if len(launches) > 1 else span
    reach = int(np.ceil(span / spacing)) + 2
    first = np.searchsorted(launches, times - span)
    index = first[..., None] + np.arange(reach)
    valid = index < len(launches)
    index = np.where(valid, index, 0)
    values = response_at(response, step, times[..., None] - launches[index]) * weights[index]
    return np.sum(np.where(valid, values, 0.0), axis=-1)


def decide(voltage, trip, sensitivity):
    """+1 above trip + sensitivity, -1 below trip - sensitivity, 0 (an error) in between."""
    margin = np.asarray(voltage) - trip
    return np.where(margin >= sensitivity, 1, np.where(margin <= -sensitivity, -1, 0))


def trim_steps(code):
    """Trim code as steps of the trip point: bit 5 is the sign, and the two zeros sit half a step
    either side of zero."""
    if not 0 <= code < 64:
        raise ValueError(f"trim code {code} outside 0 to 63")
    magnitude = (code & 31) + 0.5
    return magnitude if code & 32 else -magnitude


def trip_point(offset, lsb, code):
    return offset + lsb * trim_steps(code)


# timing

def duty_offsets(gain, added, hops, trims=None):
    """Extra spacing of the pulse after each rising-edge pulse, at the controller and dies 1..hops.

    The controller sends 50 %, and each hop passes gain times the incoming error on, adds its own
    and its trim's delay: delta_n = gain delta_(n-1) + added + trims[n-1] (zero without trims).
    """
    trims = [0.0] * hops if trims is None else list(trims)
    if len(trims) != hops:
        raise ValueError(f"{len(trims)} trim delays for {hops} hops")
    deltas = [0.0]
    for trim in trims:
        deltas.append(gain * deltas[-1] + added + trim)
    return np.array(deltas)


def strobe_edges(parameters, die, count, scale=1.0, deltas=None):
    """Die's rebuilt clock edges for controller edges 0..count-1: even k rising, odd k falling."""
    p = parameters
    if deltas is None:
        deltas = duty_offsets(p.duty_gain, p.duty_added, DIES + 1)
    k = np.arange(count)
    pulses = k * p.ui + (p.fire + (die - 1) * p.relay) * scale + (k % 2) * deltas[die]
    return pulses + np.where(k % 2 == 0, p.toggle_rise, p.toggle_fall) * scale


def launched_eye(response, step, ui, launch, threshold, bits=prbs.PERIOD, settle=20):
    """(centre, width) of a hop's quiet eye after its launching clock edge, over every bit.

    Bit k leaves on edge k * ui and reaches the sampler pins as the response `launch` later. The
    eye is where every bit is past +-threshold, searched over two UI after each edge.
    """
    count = settle + bits + 8
    sent = prbs.prbs7(count)
    launches = np.arange(count) * ui + launch
    counted = np.arange(settle, settle + bits)
    offsets = np.arange(0.0, 2 * ui, ui / 250)
    times = counted[:, None] * ui + offsets[None, :]
    voltage = received(times, launches, sent, response, step)
    polarity = 2.0 * sent[counted].astype(float) - 1.0
    first, last = window_edges(offsets, (polarity[:, None] * voltage - threshold).min(axis=0) > 0)
    if math.isnan(first):
        raise ValueError("the response opens no eye")
    return (first + last) / 2, last - first


def window_edges(times, values):
    """Widest run of True in values, as its first and last time; (nan, nan) when there is none."""
    values = np.asarray(values, dtype=bool)
    if not values.any():
        return math.nan, math.nan
    padded = np.concatenate(([False], values, [False])).astype(int)
    starts = np.nonzero(np.diff(padded) == 1)[0]
    stops = np.nonzero(np.diff(padded) == -1)[0] - 1
    widest = int(np.argmax(np.asarray(times)[stops] - np.asarray(times)[starts]))
    return float(times[starts[widest]]), float(times[stops[widest]])


def widest_span(passing):
    """First and last code of the widest run of passing codes; ties go to the lower codes."""
    codes = np.arange(len(passing))
    first, last = window_edges(codes, passing)
    if math.isnan(first):
        return None
    return int(first), int(last)


def bathtub(offsets, margins, noise, jitter):
    """Error rate at each sampling offset, from each bit's voltage margin past the dead band.

    A bit errs when Gaussian noise of rms `noise` (V) takes its margin below zero, and the
    instant moves by Gaussian jitter of rms `jitter`: its error chance Phi(-m/noise) is averaged
    over the jitter, and the rate is the mean over the bits. `margins` is (bits, offsets) on an
    even grid of offsets.
    """
    offsets = np.asarray(offsets, dtype=float)
    margins = np.atleast_2d(np.asarray(margins, dtype=float))
    step = offsets[1] - offsets[0]
    if noise > 0:
        chance = ndtr(-margins / noise)
    else:
        chance = (margins <= 0).astype(float)
    if jitter > 0:
        reach = int(np.ceil(9 * jitter / step))
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * step / jitter) ** 2)
        kernel /= kernel.sum()
        # offsets beyond the grid count as errors, so the eye never opens past its ends
        padded = np.pad(chance, ((0, 0), (reach, reach)), constant_values=1.0)
        chance = np.array([np.convolve(row, kernel, mode="valid") for row in padded])
    return chance.mean(axis=0)


def ber_width(offsets, margins, noise, jitter, ber=BER):
    """Width of the widest run of offsets whose error rate is at most `ber`, edges found on the
    logarithm of the rate. Returns (width, left edge, right edge)."""
    offsets = np.asarray(offsets, dtype=float)
    rate = np.maximum(bathtub(offsets, margins, noise, jitter), 1e-300)
    first, last = window_edges(offsets, rate <= ber)
    if math.isnan(first):
        return 0.0, math.nan, math.nan
    level = math.log10(ber)
    logs = np.log10(rate)
    i, j = np.searchsorted(offsets, first), np.searchsorted(offsets, last)
    left = crossing(offsets, logs - level, i - 1, i) if i > 0 else first
    right = crossing(offsets, logs - level, j, j + 1) if j + 1 < len(offsets) else last
    return right - left, left, right


def crossing(x, y, i, j):
    return float(x[i] + (x[j] - x[i]) * (0 - y[i]) / (y[j] - y[i]))


def worst(values):
    """Key and value of the smallest of a dict's values."""
    if not values:
        raise ValueError("nothing to pick the worst of")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


class Relay:
    """The relay at one corner: strobe, lines, samplers and hops of eight dies and eight bits."""

    dies = DIES
    bits = BITS
    codes = CODES

    def __init__(self, parameters):
        parameters.check()
        self.parameters = parameters
        self.celsius = parameters.temperature
        self.stopped = None
        self.closed = set()
        self.trims = {}
        self.strobe_trims = [MID_TRIM] * (DIES + 1)
        self.deltas = self._spacings()
        rng = np.random.default_rng(parameters.seed)
        # own offset of each sampler, and each bit's line gain, for dies 1..8 (index 0 unused)
        self.offsets = rng.normal(0.0, parameters.offset_sigma, (DIES + 1, BITS, 2))
        self.line_gain = 1.0 + rng.normal(0.0, parameters.line_sigma, (DIES + 2, BITS))
        self.noise_draws = np.random.default_rng(parameters.seed + 1)

    @classmethod
    def load(cls, path):
        return cls(Parameters.load(path))

    @property
    def ui(self):
        return self.parameters.ui

    @property
    def bits_per_code_us(self):
        """Logic time to dwell on one code: change it, let the checker lock, count 127 bits."""
        words = math.ceil(prbs.PERIOD / 16)
        return (words + CODE_CYCLES) * LOGIC_CLOCK * 1e6

    # conditions

    @property
    def scale(self):
        """Every delay moves by tempco a kelvin from the corner's temperature."""
        return 1.0 + self.parameters.tempco * (self.celsius - self.parameters.temperature)

    def set_temperature(self, celsius):
        self.celsius = float(celsius)

    def temperature_code(self, die):
        """Four bits over -10 to 110 C, 7.5 C a step."""
        self._check_die(die)
        return int(np.clip((self.celsius + 10.0) // 7.5, 0, 15))

    def stop_strobe(self, die):
        self._check_die(die)
        self.stopped = die if self.stopped is None else min(self.stopped, die)

    def strobe_running(self, die):
        self._check_die(die)
        return self.stopped is None or die < self.stopped

    def close_eye(self, die):
        self._check_die(die)
        self.closed.add(die)

    def _check_die(self, die):
        if not 1 <= die <= DIES:
            raise ValueError(f"die {die} outside 1 to {DIES}")

    # strobe spacing trims

    def set_strobe_trim(self, die, code):
        """Trim code of die's spacing cell; the spacing of that die and every die above follows."""
        self._check_die(die)
        if not 0 <= code < STROBE_TRIMS:
            raise ValueError(f"strobe trim {code} outside 0 to {STROBE_TRIMS - 1}")
        self.strobe_trims[die] = int(code)
        self.deltas = self._spacings()

    def strobe_trim(self, die):
        self._check_die(die)
        return self.strobe_trims[die]

    def _spacings(self):
        p = self.parameters
        # the read source above die 8 relays die 8's spacing untrimmed
        trims = [p.trim_delays[code] for code in self.strobe_trims[1:]] + [0.0]
        return duty_offsets(p.duty_gain, p.duty_added, DIES + 1, trims)

    # timing of one die and bit

    def line(self, name, die, bit, code):
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        return getattr(self.parameters, name)[code] * self.line_gain[die, bit] * self.scale

    def clock(self, die, count):
        return strobe_edges(self.parameters, die, count, self.scale, self.deltas)

    def sampling_instants(self, die, bit, code, count):
        """Even samplers at clk_e rising (even k), odd samplers at clk_o rising (odd k)."""
        edges = self.clock(die, count)
        k = np.arange(count)
        delay = np.where(k % 2 == 0, self.line("even_rise", die, bit, code),
                         self.line("odd_rise", die, bit, code))
        return edges + delay + self.parameters.decision * self.scale

    def launch_instants(self, die, bit, code, count):
        """clk_e edges into tx_pulse and on to the bridge: even k rising, odd k falling."""
        p = self.parameters
        edges = self.clock(die, count)
        k = np.arange(count)
        rising = self.line("even_rise", die, bit, code) + p.launch_rise * self.scale
        falling = self.line("even_fall", die, bit, code) + p.launch_fall * self.scale
        delay = np.where(k % 2 == 0, rising, falling)
        return edges + delay

    def source_instants(self, count, die=0):
        """The controller (die 0), or the read source above die 8, launching on its own clock."""
        p = self.parameters
        k = np.arange(count)
        launch = np.where(k % 2 == 0, p.launch_rise, p.launch_fall) * self.scale
        if die == 0:
            return k * p.ui + launch + p.source_skew
        return self.clock(die, count) + launch

    # one hop

    def hop(self, die, bit, code, code_below, direction="write", count=prbs.PERIOD, shift=0,
            aggressor_code=None):
        """The hop into die's sampler of one bit: launches, bits, and the sampling instants.

        Returns a dict with the launcher's instants and bits, the aggressor's launches and the
        neighbours' summed stream, and die's sampling instants, with SETTLE_BITS and a few more
        beyond `count`. The launcher is die - 1 for a write, the controller below die 1, and
        die + 1 for a read, a source on the strobe one hop above die 8 for die 8. Reads take the
        write hop's response, the coils being the same pair. The aggressor two dies past the
        receiver launches at `aggressor_code`, its own code for this bit; with None it only
        listens and the hop has no aggressor.
        """
        p = self.parameters
        total = count + SETTLE_BITS + 8
        sent = prbs.prbs7(total, shift)
        if direction == "write":
            launcher, aggressor_die = die - 1, die + 2
            launches = (self.source_instants(total) if launcher == 0
                        else self.launch_instants(launcher, bit, code_below, total))
            response = p.first_hop if launcher == 0 else p.relay_hop
        elif direction == "read":
            launcher, aggressor_die = die + 1, die - 2
            launches = (self.source_instants(total, DIES + 1) if launcher > DIES
                        else self.launch_instants(launcher, bit, code_below, total))
            response = p.relay_hop
        else:
            raise ValueError(f"direction {direction!r} is neither write nor read")

        # aggressor two dies past the receiver, sending the same stream later, at its own clock
        aggressor = None
        if 1 <= aggressor_die <= DIES and aggressor_code is not None:
            aggressor = (self.launch_instants(aggressor_die, bit, aggressor_code, total),
                         prbs.prbs7(total, shift - AGGRESSOR_SHIFT), p.aggressor)
        # the other lanes launch with this one, each on its own stream
        neighbours = sum(share * (2.0 * prbs.prbs7(total, shift + NEIGHBOUR_SPACING * lane) - 1)
                         for lane, share in enumerate(p.neighbours, start=1))

        instants = self.sampling_instants(die, bit, code, total + 4)
        return {"launches": launches, "sent": sent, "response": response,
                "neighbours": neighbours, "aggressor": aggressor, "instants": instants}

    def voltage(self, hop, times, phase=0.0, aggressor=True, signal=True):
        """Sampler input of a hop at the given times, the aggressor `phase` eighths of a UI late."""
        p = self.parameters
        v = np.zeros(np.shape(times))
        if signal:
            v = v + received(times, hop["launches"], hop["sent"], hop["response"], p.response_step)
            if p.neighbours:
                v = v + superposed(times, hop["launches"], hop["neighbours"], hop["response"],
                                   p.response_step)
        if aggressor and hop["aggressor"] is not None:
            launches, bits, response = hop["aggressor"]
            v = v + received(times, launches + phase * p.ui / PHASES, bits, response,
                             p.response_step)
        return v

    def sampled_bits(self, hop, count):
        """Each counted sampling instant and the sent bit it samples: the one whose launch puts
        it nearest the middle of the response's main lobe."""
        p = self.parameters
        response = np.abs(np.asarray(hop["response"]))
        centre = float(np.argmax(response) * p.response_step)
        instants = hop["instants"]
        launches = hop["launches"]
        # instants whose target launch is past the settling bits
        target = np.searchsorted(launches + centre, instants - p.ui / 2)
        keep = np.nonzero(target >= SETTLE_BITS)[0][:count]
        if len(keep) < count:
            raise ValueError("the run is too short for the bits asked")
        return keep, target[keep]

    def decisions(self, die, bit, code, code_below, direction="write", phase=0.0, noisy=True,
                  count=prbs.PERIOD, aggressor_code=None):
        """Die's decisions of one bit in time order (+1, -1, or 0 inside the dead band), their
        sides (0 even, 1 odd) and the stream sent."""
        p = self.parameters
        hop = self.hop(die, bit, code, code_below, direction, count=count,
                       aggressor_code=aggressor_code)
        keep, _ = self.sampled_bits(hop, count)
        times = hop["instants"][keep]
        rng = self.noise_draws
        if noisy:
            times = times + rng.normal(0.0, p.jitter, len(times))
        voltage = self.voltage(hop, times, phase)
        if noisy:
            voltage = voltage + rng.normal(0.0, p.noise, len(times))
        if self._upstream_closed(die, direction):
            # nothing but the die's own noise, or garbage relayed from a closed die below
            voltage = rng.normal(0.0, 10 * p.sensitivity, len(times)) if noisy else 0 * voltage
        sides = keep % 2
        trips = np.array([self.trip(die, bit, side) for side in sides])
        return decide(voltage, trips, p.sensitivity), sides, hop["sent"]

    def bit_errors(self, die, bit, code, code_below, count=prbs.PERIOD, direction="write",
                   aggressor_code=None):
        """Errors of die's even and odd samplers over count PRBS7 bits, with noise and jitter,
        as the logic's checker counts them: the decisions in time order, at the lag of fewest
        errors."""
        self._check_die(die)
        if not 0 <= bit < BITS:
            raise ValueError(f"bit {bit} outside 0 to {BITS - 1}")
        if not self.strobe_running(die):
            return (count + 1) // 2, count // 2
        return checker_errors(*self.decisions(die, bit, code, code_below, direction, count=count,
                                              aggressor_code=aggressor_code))

    def _upstream_closed(self, die, direction):
        if direction == "write":
            return any(closed <= die for closed in self.closed)
        return any(closed >= die for closed in self.closed)

    # samplers and lines as the logic's calibration sees them

    def trip(self, die, bit, side):
        """Trip point of one sampler (side 0 even, 1 odd) at the trim it holds."""
        code = self.trims.get((die, bit, side), 0)
        return (trip_point(self.parameters.offset, self.parameters.trim_lsb, code)
                + self.offsets[die, bit, side])

    def set_trim(self, die, bit, side, trim):
        self.trims[(die, bit, _side(side))] = int(trim)

    def sampler_output(self, die, bit, side, trim):
        """Decision with the front end muted: 1 when the trip point lies below zero.

        The trim is held as the sampler's own from then on, as its DAC holds the register's last
        value; a larger signed trim raises the trip point.
        """
        self._check_die(die)
        if not self.strobe_running(die):
            return 0
        side = _side(side)
        self.set_trim(die, bit, side, trim)
        voltage = self.noise_draws.normal(0.0, self.parameters.noise)
        return int(voltage > self.trip(die, bit, side))

    def line_sample(self, die, code, edge="rise"):
        """A flip-flop on the die's undelayed clock, at its rising or falling edge, sampling the
        line output at this code.

        With a line delay D, the rising-edge flop reads 1 where D exceeds the clock's low time
        and the falling-edge flop where D is less than its high time (D within one period).
        """
        self._check_die(die)
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge {edge!r} is neither rise nor fall")
        if not self.strobe_running(die):
            return 0
        edges = self.clock(die, 40)
        rising = edges[0::2] + self.line("line_rise", die, 0, code)
        falling = edges[1::2] + self.line("line_fall", die, 0, code)
        moment = edges[-2] if edge == "rise" else edges[-1]
        last_rise = rising[rising <= moment].max(initial=-np.inf)
        last_fall = falling[falling <= moment].max(initial=-np.inf)
        return int(last_rise > last_fall)

    # figures

    def strobe_duty(self, die):
        """High time of die's rebuilt clock over its period."""
        p = self.parameters
        high = p.ui + self.deltas[die] + (p.toggle_fall - p.toggle_rise) * self.scale
        return high / (2 * p.ui)


def _side(side):
    if side in ("e", 0):
        return 0
    if side in ("o", 1):
        return 1
    raise ValueError(f"side {side!r} is neither 'e' nor 'o'")


def checker_errors(decided, sides, sent):
    """Even and odd errors of a decision stream against the sent PRBS7 at its best lag.

    A decision of 0 (inside the dead band) is always an error; the stream is never inverted.
    """
    decided = np.asarray(decided)
    sides = np.asarray(sides)
    reference = 2 * prbs.SEQUENCE.astype(int) - 1
    period = len(reference)
    index = (np.arange(len(decided))[None, :] + np.arange(period)[:, None]) % period
    wrong = reference[index] != decided[None, :]
    lag = int(np.argmin(wrong.sum(axis=1)))
    return int(np.sum(wrong[lag] & (sides == 0))), int(np.sum(wrong[lag] & (sides == 1)))


# the model's own training and figures

PARK_REACH = 4              # codes either side of the first measure where a die parks its line again
FINE_REACH = 4              # codes either side of the quiet-eye code tried with the stack relaying


def aggressor_code(codes, die, bit, direction="write"):
    """Trained code of the die two past the receiver for this bit, None past the stack's end."""
    other = die + 2 if direction == "write" else die - 2
    return codes[other][bit] if other in codes else None


def quiet_errors(relay, die, bit, code, code_below, direction="write", phase=0.0,
                 aggressor_code=None):
    """Errors of one code with no noise or jitter: any bit inside the dead band is an error."""
    return checker_errors(*relay.decisions(die, bit, code, code_below, direction, phase,
                                           noisy=False, aggressor_code=aggressor_code))


def passing_codes(relay, die, bit, code_below, direction="write", phase=0.0, aggressor_code=None):
    return np.array([sum(quiet_errors(relay, die, bit, code, code_below, direction, phase,
                                      aggressor_code)) == 0
                     for code in range(CODES)])


def trim_samplers(relay):
    """Each sampler's trim: the code whose trip point lies nearest zero."""
    for die in range(1, DIES + 1):
        for bit in range(BITS):
            for side in (0, 1):
                trips = [abs(trip_point(relay.parameters.offset, relay.parameters.trim_lsb, code)
                             + relay.offsets[die, bit, side]) for code in range(64)]
                relay.set_trim(die, bit, side, int(np.argmin(trips)))


def park_code(relay, die, codes):
    """Line code nearest half a period among `codes` (ascending), None where it is not inside.

    The rising-edge flop turns to 1 where the line delay passes the clock's low time and the
    falling-edge flop turns to 0 where it passes the high time, so the midpoint of the two
    nearest such changes sits at half a period whatever the duty.
    """
    codes = list(codes)
    rise = [relay.line_sample(die, code, "rise") for code in codes]
    fall = [relay.line_sample(die, code, "fall") for code in codes]
    ups = [codes[i] for i in range(1, len(codes)) if rise[i - 1] == 0 and rise[i] == 1]
    downs = [codes[i] for i in range(1, len(codes)) if fall[i - 1] == 1 and fall[i] == 0]
    if not ups or not downs:
        return None
    up, down = min(((up, down) for up in ups for down in downs),
                   key=lambda pair: (abs(pair[0] - pair[1]), pair[0] + pair[1]))
    # each change lies half a code below the first code that reads it
    return (up + down) // 2


def first_one(readings):
    """First code reading 1 after a 0: 0 when all read 1, len(readings) when none does."""
    readings = list(readings)
    if readings[0] == 1:
        return 0
    for code in range(1, len(readings)):
        if readings[code - 1] == 0 and readings[code] == 1:
            return code
    return len(readings)


def trim_strobe(relay, reach=PARK_REACH):
    """Every die's spacing trim as line_cal sets it, from the bottom up.

    All dies first park their lines with every trim at mid-code. At its own turn, once the dies
    below have their trims, a die parks its line again within `reach` codes of that first park,
    then steps its trim over every code until the rising-edge flop reads the line delay longer
    than the low time and the falling-edge flop reads it no longer than the high time; the
    midpoint of those two codes balances the high and low times. A flop that never turns
    counts as turning past the end of the trim. Returns {die: dict of first, park, rise, fall,
    trim}.
    """
    first = {}
    for die in range(1, DIES + 1):
        first[die] = park_code(relay, die, range(CODES))
        if first[die] is None:
            raise ValueError(f"die {die}: no line code near half a period")
    found = {}
    for die in range(1, DIES + 1):
        near = range(max(0, first[die] - reach), min(CODES, first[die] + reach + 1))
        park = park_code(relay, die, near)
        if park is None:
            raise ValueError(f"die {die}: no line code near half a period within {reach} codes "
                             f"of code {first[die]}")
        rise, fall = [], []
        for code in range(STROBE_TRIMS):
            relay.set_strobe_trim(die, code)
            rise.append(relay.line_sample(die, park, "rise"))
            fall.append(relay.line_sample(die, park, "fall"))
        rise_code, fall_code = first_one(rise), first_one(fall)
        trim = int(np.clip((rise_code + fall_code) // 2, 0, STROBE_TRIMS - 1))
        relay.set_strobe_trim(die, trim)
        found[die] = {"first": first[die], "park": park, "rise": rise_code, "fall": fall_code,
                      "trim": trim}
    return found


def deskew(relay, direction="write", bits=range(BITS)):
    """Each die in turn, from the launcher up, on the quiet eye: every bit's code at the centre of
    its widest span of codes where the even and the odd sampler both pass.

    The dies past the receiver only listen, so its aggressor is silent. Spans one codes-per-UI
    apart are copies of one eye on the other clock edges, and they differ by the strobe's
    spacing error; the widest is taken, a span cut by code 0 or 63 counting only its passing
    codes. Returns {die: [code per bit]}, with None for a bit that no code passes.
    """
    codes = {}
    order = range(1, DIES + 1) if direction == "write" else range(DIES, 0, -1)
    for die in order:
        below = die - 1 if direction == "write" else die + 1
        codes[die] = [None] * BITS
        for bit in bits:
            code_below = codes.get(below, [CODES // 2] * BITS)[bit]
            span = widest_span(passing_codes(relay, die, bit, CODES // 2 if code_below is None
                                             else code_below, direction))
            codes[die][bit] = None if span is None else (span[0] + span[1]) // 2
    return codes


def fine_pass(relay, quiet, direction="write", reach=FINE_REACH, bits=range(BITS)):
    """Each die from the launcher up re-centred within `reach` codes of its quiet-eye code, the
    whole stack relaying: every die launches at its trained code, the aggressor's included.

    The new code is the centre of the widest passing span among the codes tried; a bit with no
    code, or none passing within reach, keeps its quiet-eye code. Returns a new {die: codes}.
    """
    codes = {die: list(row) for die, row in quiet.items()}
    order = range(1, DIES + 1) if direction == "write" else range(DIES, 0, -1)
    for die in order:
        below = die - 1 if direction == "write" else die + 1
        for bit in bits:
            code = codes[die][bit]
            code_below = codes[below][bit] if below in codes else CODES // 2
            if code is None or code_below is None:
                continue
            tried = range(max(0, code - reach), min(CODES, code + reach + 1))
            live = aggressor_code(codes, die, bit, direction)
            span = widest_span([sum(quiet_errors(relay, die, bit, near, code_below, direction,
                                                 aggressor_code=live)) == 0 for near in tried])
            if span is not None:
                codes[die][bit] = tried[0] + (span[0] + span[1]) // 2
    return codes


def chain_errors(relay, codes, bit, count=prbs.PERIOD, noisy=False, phase=0.0):
    """PRBS7 from the controller relayed bit by bit through all eight dies, each retiming on its
    own clock: errors of each die's decisions against the stream the controller sent.

    Each die decides the hop below it at its own sampling instants and launches decision k on
    its clk_e edge k+1, one UI later, so errors made below reach the dies above.
    """
    p = relay.parameters
    total = count + DIES * (SETTLE_BITS + 8) + 8
    sent = prbs.prbs7(total)
    bits, launches, response = sent, relay.source_instants(total), p.first_hop
    rng = relay.noise_draws
    errors = {}
    for die in range(1, DIES + 1):
        code = codes[die][bit]
        instants = relay.sampling_instants(die, bit, code, total)
        times = instants + (rng.normal(0.0, p.jitter, total) if noisy else 0.0)
        voltage = received(times, launches, bits, response, p.response_step)
        neighbours = sum(share * (2.0 * np.roll(bits, NEIGHBOUR_SPACING * lane) - 1)
                         for lane, share in enumerate(p.neighbours, start=1))
        if p.neighbours:
            voltage += superposed(times, launches, neighbours, response, p.response_step)
        if die + 2 <= DIES:
            aggressor = relay.launch_instants(die + 2, bit, codes[die + 2][bit], total)
            voltage += received(times, aggressor + phase * p.ui / PHASES,
                                np.roll(bits, AGGRESSOR_SHIFT), p.aggressor, p.response_step)
        if noisy:
            voltage += rng.normal(0.0, p.noise, total)
        if die in relay.closed or any(closed < die for closed in relay.closed):
            voltage = rng.normal(0.0, 10 * p.sensitivity, total) if noisy else 0 * voltage
        sides = np.arange(total) % 2
        trips = np.array([relay.trip(die, bit, side) for side in (0, 1)])[sides]
        decided = decide(voltage, trips, p.sensitivity)
        start = SETTLE_BITS * die + 8
        errors[die] = sum(checker_errors(decided[start:start + count], sides[start:start + count],
                                         sent))
        # a decision inside the dead band still leaves as some bit: the side its input leans to
        bits = (voltage > trips).astype(int)[:-1]
        launches = relay.launch_instants(die, bit, code, total)[1:]
        response = p.relay_hop
    return errors


def code_errors(relay, codes, direction="write"):
    """Errors of every die and bit at the given codes, {(die, bit): even plus odd errors}, each
    die's aggressor launching at its own code."""
    found = {}
    for die in range(1, DIES + 1):
        below = die - 1 if direction == "write" else die + 1
        for bit in range(BITS):
            code_below = codes[below][bit] if below in codes else CODES // 2
            code = codes[die][bit]
            # a bit with no code, or whose launcher has none, is counted as wrong throughout
            found[(die, bit)] = (prbs.PERIOD if code is None or code_below is None else
                                 sum(quiet_errors(relay, die, bit, code, code_below, direction,
                                                  aggressor_code=aggressor_code(
                                                      codes, die, bit, direction))))
    return found


def eye(relay, die, bit, code, code_below, direction="write", phases=(0,), step=0.5e-12,
        aggressor_code=None):
    """Each bit's margin past the dead band over sampling offsets about die's own instants.

    Each sampler's instants are matched to the bits they decide: of the launches next to the one
    whose main lobe is nearest, the one that opens the widest eye with no aggressor. Returns
    the offsets and, for each aggressor phase, the even and the odd sampler's margins (V), one
    row a bit.
    """
    p = relay.parameters
    hop = relay.hop(die, bit, code, code_below, direction, aggressor_code=aggressor_code)
    keep, target = relay.sampled_bits(hop, prbs.PERIOD)
    offsets = np.arange(-0.75 * p.ui, 0.75 * p.ui + step / 2, step)
    times = hop["instants"][keep][:, None] + offsets[None, :]
    signal = relay.voltage(hop, times, aggressor=False)
    aggressors = {phase: relay.voltage(hop, times, phase, signal=False) for phase in phases}
    found = {phase: [] for phase in phases}
    for side in (0, 1):
        mine = keep % 2 == side
        trip = relay.trip(die, bit, side)

        def margins(voltage, shift):
            polarity = 2.0 * hop["sent"][target[mine] + shift] - 1.0
            return polarity[:, None] * (voltage[mine] - trip) - p.sensitivity

        widths = {shift: np.sum(margins(signal, shift).min(axis=0) > 0) for shift in (-1, 0, 1)}
        shift = max(widths, key=lambda key: (widths[key], -abs(key)))
        for phase in phases:
            found[phase].append(margins(signal + aggressors[phase], shift))
    return offsets, found


def hop_margins(relay, die, bit, code, code_below, direction="write", phases=range(PHASES),
                aggressor_code=None):
    """Eye widths at BER 1e-12 of one hop at each aggressor phase: (both, even, odd).

    One line clocks both samplers, so a code moves their instants together; `both` is the span
    of that move over which the even and the odd sampler each stay within their own 1e-12 eye.
    """
    p = relay.parameters
    offsets, found = eye(relay, die, bit, code, code_below, direction, phases,
                         aggressor_code=aggressor_code)
    widths = {}
    for phase, margins in found.items():
        (even, even_left, even_right), (odd, odd_left, odd_right) = (
            ber_width(offsets, side, p.noise, p.jitter) for side in margins)
        both = min(even_right, odd_right) - max(even_left, odd_left) if even and odd else 0.0
        widths[phase] = (max(both, 0.0), even, odd)
    return widths


def second_hop_window(relay, codes, phase):
    """Die 2's error-free span of codes as time, the line's delay from first to last, per bit,
    with die 4 launching at its own code."""
    spans = {}
    for bit in range(BITS):
        span = widest_span(passing_codes(relay, 2, bit, codes[1][bit], phase=phase,
                                         aggressor_code=aggressor_code(codes, 2, bit)))
        if span is None:
            spans[bit] = 0.0
            continue
        first, last = span
        spans[bit] = float(relay.line("even_rise", 2, bit, last)
                           - relay.line("even_rise", 2, bit, first))
    return spans


def figures(relay):
    """The model trained as the logic trains it, and its figures.

    Sampler trims, strobe trims from the bottom up, deskew on the quiet eye and the fine pass
    with the stack relaying; then window_ui and every die's margin at the worst of eight
    aggressor phases, each aggressor at its own trained code.
    """
    p = relay.parameters
    trim_samplers(relay)
    strobe = trim_strobe(relay)
    quiet = deskew(relay)
    missing = [(die, bit) for die, row in quiet.items() for bit, code in enumerate(row)
               if code is None]
    if missing:
        raise ValueError(f"no code passes at die and bit {missing}")
    codes = fine_pass(relay, quiet)

    windows = {phase: worst(second_hop_window(relay, codes, phase)) for phase in range(PHASES)}
    window_phase, (window_bit, window) = min(windows.items(), key=lambda item: item[1][1])

    margins, samplers = {}, {}
    for die in range(1, DIES + 1):
        for bit in range(BITS):
            below = codes[die - 1][bit] if die > 1 else 0
            widths = hop_margins(relay, die, bit, codes[die][bit], below,
                                 aggressor_code=aggressor_code(codes, die, bit))
            for phase, (both, even, odd) in widths.items():
                margins[(die, bit, phase)] = both
                samplers[(die, bit, phase)] = min(even, odd)
    where, margin = worst(margins)
    by_die = {die: min(value for key, value in margins.items() if key[0] == die) / p.ui
              for die in range(1, DIES + 1)}
    return {"window_ui": window / p.ui, "window_bit": window_bit, "window_phase": window_phase,
            "margin_ui": margin / p.ui, "margin_die": where[0], "margin_bit": where[1],
            "margin_phase": where[2], "sampler_margin_ui": worst(samplers)[1] / p.ui,
            "margin_by_die_ui": by_die, "strobe_duty_die8_pct": 100 * relay.strobe_duty(DIES),
            "strobe_duty_by_die_pct": {die: 100 * relay.strobe_duty(die)
                                       for die in range(1, DIES + 1)},
            "strobe": strobe, "noise_mv": 1e3 * p.noise, "jitter_ps": 1e12 * p.jitter,
            "quiet_codes": quiet, "codes": codes}
