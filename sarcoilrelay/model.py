"""Relay timing model: where each die samples against its eye, and the delay codes that centre it.

Every time here is taken modulo one UI from the controller's launching clock edge, so a strobe
pulse and the data bit launched on the same edge share the origin. The parameters come from the
block benches of sarcoilrelay.blocks at the lane's corner.
"""
from dataclasses import dataclass

import numpy as np

CODES = range(64)


@dataclass
class Timing:
    """Block figures at one corner, in seconds."""
    ui: float
    eye: dict           # hop -> (centre, width) at the sampler input, after the launching clock edge
    fire: float         # controller clock edge -> die 1 comparator pulse
    relay: float        # comparator pulse on one die -> comparator pulse on the next
    toggle: tuple       # comparator pulse -> rebuilt clock (rising, falling)
    line: dict          # code -> line and split delays, see LineDelays
    decision: float     # sampler clock crossing -> effective sampling instant


@dataclass
class LineDelays:
    """Delays through dly_line and clk_split for one code."""
    even_rise: float    # strobe rising -> clk_e rising (even sampler fires, odd bit launched)
    even_fall: float    # strobe falling -> clk_e falling (even bit launched)
    odd_rise: float     # strobe falling -> clk_o rising (odd sampler fires)


def wrap(time, ui):
    """Time folded into (-UI/2, UI/2]."""
    return -((-np.asarray(time) + ui / 2) % ui - ui / 2)


def strobe_edges(timing, die):
    """Die's rebuilt clock edges (rising, falling) after the launching edge, modulo one UI."""
    pulse = timing.fire + (die - 1) * timing.relay
    return pulse + timing.toggle[0], pulse + timing.toggle[1]


def sampling_instants(timing, die, code):
    """Even and odd sampling instants of die at this code."""
    rise, fall = strobe_edges(timing, die)
    line = timing.line[code]
    return rise + line.even_rise + timing.decision, fall + line.odd_rise + timing.decision


def launch_instants(timing, die, code):
    """Die's own launching edges for the next hop: clk_e rising and falling."""
    rise, fall = strobe_edges(timing, die)
    line = timing.line[code]
    return rise + line.even_rise, fall + line.even_fall


def eye_centres(timing, die, codes):
    """Eye centres at die's sampler inputs; die 1 has the controller's one launch phase."""
    hop = die - 1
    if die == 1:
        return [timing.eye[hop][0]]
    return [launch + timing.eye[hop][0] for launch in launch_instants(timing, die - 1, codes[die - 1])]


def sampling_error(timing, die, codes):
    """Worst distance of either sampler from any of its eye centres, modulo one UI."""
    centres = eye_centres(timing, die, codes)
    instants = sampling_instants(timing, die, codes[die])
    return max(abs(float(wrap(instant - centre, timing.ui))) for instant in instants for centre in centres)


def place_codes(timing, dies=(1, 2)):
    """Each die's code in turn, the one whose samplers sit nearest their eye centres.

    Codes within 0.5 ps of the least error are taken as equal, and the one nearest mid-line wins,
    so that the deskew logic's later moves have room either way.
    """
    codes = {}
    errors = {}
    available = sorted(timing.line)
    for die in dies:
        error = {code: sampling_error(timing, die, {**codes, die: code}) for code in available}
        best = min(error.values())
        near = [code for code in available if error[code] <= best + 0.5e-12]
        codes[die] = min(near, key=lambda code: abs(code - 31.5))
        errors[die] = error[codes[die]]
    return codes, errors
