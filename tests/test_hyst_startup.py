import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sarcoilrelay.spice import SimulationError

SPEC = importlib.util.spec_from_file_location(
    "bench_hyst", Path(__file__).resolve().parent.parent / "benches/hyst.py")
hyst = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hyst)

PS = 1e-12
VDD = 0.7


class Corner:
    vdd = VDD


def square(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = VDD
    return wave


def raw_for(begins, extra_pulses=(), extra_clock=()):
    """Relay pulses 190 ps after each strobe pulse and a toggling clock 30 ps after each."""
    time = np.arange(0.0, 3e-9, 0.5 * PS)
    pulses = sorted(list(begins + 190 * PS) + list(extra_pulses))
    toggles = sorted(list(begins + 220 * PS) + list(extra_clock))
    clock = np.zeros_like(time)
    for index, edge in enumerate(toggles):
        clock[time >= edge] = VDD if index % 2 == 0 else 0.0
    return {"time": time, "v(pulse)": square(time, pulses, 50 * PS), "v(clk)": clock}


BEGINS = 1.4e-9 + 125 * PS * np.arange(4)


def test_a_clean_start_owns_every_edge():
    assert hyst.unowned(Corner, raw_for(BEGINS), BEGINS) == (0, 0)


def test_a_pulse_of_the_supply_ramp_is_counted():
    assert hyst.unowned(Corner, raw_for(BEGINS, extra_pulses=[80 * PS]), BEGINS) == (1, 0)


def test_a_clock_edge_of_the_supply_ramp_is_counted():
    # the extra rise at 0.36 ns flips every later level, so the clock keeps its edge count plus one
    assert hyst.unowned(Corner, raw_for(BEGINS, extra_clock=[360 * PS]), BEGINS) == (0, 1)


def test_a_dead_comparator_fails():
    raw = raw_for(BEGINS)
    raw["v(pulse)"] = np.zeros_like(raw["time"])
    with pytest.raises(SimulationError):
        hyst.unowned(Corner, raw, BEGINS)


def test_a_missing_clock_fails():
    raw = raw_for(BEGINS)
    del raw["v(clk)"]
    with pytest.raises(KeyError):
        hyst.unowned(Corner, raw, BEGINS)
