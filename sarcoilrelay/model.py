"""Line delays of one code and times folded into one UI, shared by the relay model's benches."""
from dataclasses import dataclass

import numpy as np

CODES = range(64)


@dataclass
class LineDelays:
    """Delays through dly_line and clk_split for one code."""
    even_rise: float    # strobe rising -> clk_e rising (even sampler fires, odd bit launched)
    even_fall: float    # strobe falling -> clk_e falling (even bit launched)
    odd_rise: float     # strobe falling -> clk_o rising (odd sampler fires)


def wrap(time, ui):
    """Time folded into (-UI/2, UI/2]."""
    return -((-np.asarray(time) + ui / 2) % ui - ui / 2)
