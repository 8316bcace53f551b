import numpy as np
import pytest

from sarcoilrelay import strobe
from sarcoilrelay.spice import SimulationError

PS = 1e-12
UI = 125 * PS
CELL = """* a cell
.subckt cmp inp inn out vdd vss
NMa out inp vss vss nmos_lvt l=20n nfin=1
+ asej='1 * 0.92e-15'
NMb out inn vdd vdd pmos_lvt l=20n nfin=2
R1 out vss {1k*res_scale} m=1
C1 out vss {0.15f*wire_scale} m=1
.ends
.subckt other a b
R2 a b 1k
.ends
"""


def strobe_train(duties, first=1e-9, jitter=None):
    """Pulse times of a 4 GHz strobe, two pulses a period, high time from each duty."""
    times, t = [], first
    for duty in duties:
        times += [t, t + duty * 2 * UI]
        t += 2 * UI
    times = np.array(times)
    return times if jitter is None else times + jitter


# netlist helpers

def test_subcircuit_joins_continuations_and_stops_at_its_ends():
    block = strobe.subcircuit(CELL, "cmp")
    assert block.startswith(".subckt cmp inp inn out vdd vss")
    assert "nfin=1 asej='1 * 0.92e-15'" in block
    assert "other" not in block


def test_subcircuit_missing_name_fails():
    with pytest.raises(SimulationError):
        strobe.subcircuit(CELL, "dqs_hyst")


def test_mismatched_copy_offsets_devices_only_and_repeats_with_its_seed():
    block = strobe.subcircuit(CELL, "cmp")
    copy = strobe.mismatched(block, "cmp_seed3", 3, 0.015)
    lines = copy.splitlines()
    assert lines[0] == ".subckt cmp_seed3 inp inn out vdd vss"
    assert lines[-1] == ".ends cmp_seed3"
    offsets = [float(line.split("delvtrand=")[1]) for line in lines if "delvtrand" in line]
    assert len(offsets) == 2
    assert offsets == pytest.approx(np.random.default_rng(3).normal(0.0, 0.015, 2), abs=1e-5)
    assert not any("delvtrand" in line for line in lines if line[0] in "RC")
    assert copy == strobe.mismatched(block, "cmp_seed3", 3, 0.015)
    assert copy != strobe.mismatched(block, "cmp_seed3", 4, 0.015)


def test_staircase_places_each_plateau_after_its_lobe():
    levels = [0.03, 0.0, -0.03]
    times, values, steps = strobe.staircase(levels, 400 * PS, 250 * PS, (0.185, 50 * PS), 70 * PS)
    assert np.all(np.diff(times) > 0)
    assert [level for _, level in steps] == levels
    for (start, level), index in zip(steps, range(3)):
        assert start == pytest.approx(400 * PS + index * 250 * PS + 56 * PS)
        assert np.interp(start + 35 * PS, times, values) == pytest.approx(level)
        assert np.interp(start - 20 * PS, times, values) == pytest.approx(0.185)


# timing

def test_latency_near_the_pulse_spacing_still_pairs_right():
    inputs = strobe_train([0.45] * 6 + [0.55] * 6)
    outputs = inputs + 110 * PS          # longer than the short spacing of 112.5 ps
    assert strobe.latency(inputs, outputs, 2 * UI) == pytest.approx(110 * PS, abs=0.5 * PS)


def test_latency_without_answers_fails():
    inputs = strobe_train([0.5] * 6)
    with pytest.raises(SimulationError):
        strobe.latency(inputs, inputs[:2] + 300 * PS, UI)


def test_pair_finds_each_source_and_leaves_strangers_out():
    inputs = strobe_train([0.5] * 3)
    outputs = np.r_[inputs[:3] + 40 * PS, inputs[3] + 90 * PS]
    sources = strobe.pair(inputs, outputs, 40 * PS, 10 * PS)
    assert np.allclose(sources[:3], inputs[:3])
    assert np.isnan(sources[3])


def test_toggle_errors_counts_missing_and_extra_apart():
    pulses = strobe_train([0.5] * 8)
    toggles = pulses + 30 * PS
    assert strobe.toggle_errors(pulses, toggles, 30 * PS, UI, pulses[0], pulses[-1] + 1) == (0, 0)
    dropped = np.delete(toggles, 5)
    assert strobe.toggle_errors(pulses, dropped, 30 * PS, UI, pulses[0], pulses[-1] + 1) == (0, 1)
    doubled = np.sort(np.r_[toggles, toggles[4] + 20 * PS])
    assert strobe.toggle_errors(pulses, doubled, 30 * PS, UI, pulses[0], pulses[-1] + 1) == (1, 0)


def test_toggle_errors_with_too_few_pulses_fails():
    with pytest.raises(SimulationError):
        strobe.toggle_errors([1e-9], [1.03e-9], 30 * PS, UI, 0.0, 2e-9)


# duty

def hop(inputs, gain, added, delay=100 * PS):
    """A hop that scales each even pulse's spacing about 125 ps by `gain` and adds `added`."""
    outputs = inputs + delay
    for k in range(0, len(inputs) - 1, 2):
        high = inputs[k + 1] - inputs[k]
        outputs[k + 1] = outputs[k] + UI + gain * (high - UI) + added
    return outputs


def duty_of(inputs, outputs, delay=100 * PS):
    rising = outputs[0::2] + 30 * PS
    openers = strobe.opening_pulses(outputs, rising, 30 * PS, UI / 4)
    spacings = strobe.high_spacings(inputs, outputs, openers, delay, UI / 4)
    first = 1e-9
    segments = [(first + k * 4 * UI - UI / 2, first + (k + 1) * 4 * UI - UI / 2) for k in range(3)]
    return strobe.duty_transfer(spacings, *segments)


def test_duty_transfer_recovers_gain_and_added_time():
    inputs = strobe_train([0.45, 0.45, 0.55, 0.55, 0.50, 0.50, 0.50])
    gain, added = duty_of(inputs, hop(inputs, 0.7, 0.0))
    assert gain == pytest.approx(0.7, abs=0.01)
    assert added == pytest.approx(0.0, abs=0.05 * PS)
    gain, added = duty_of(inputs, hop(inputs, 1.0, 1.5 * PS))
    assert gain == pytest.approx(1.0, abs=0.01)
    assert added == pytest.approx(1.5 * PS, abs=0.05 * PS)


def test_duty_transfer_of_an_inverted_hop_is_negative():
    inputs = strobe_train([0.45, 0.45, 0.55, 0.55, 0.50, 0.50, 0.50])
    gain, _ = duty_of(inputs, hop(inputs, -1.0, 0.0))
    assert gain == pytest.approx(-1.0, abs=0.01)


def test_duty_transfer_without_a_segment_fails():
    inputs = strobe_train([0.45, 0.45, 0.55, 0.55])
    with pytest.raises(SimulationError):
        duty_of(inputs, hop(inputs, 1.0, 0.0))


# re-arm

def test_second_lobe_minima_takes_the_lobe_after_the_peak():
    time = np.arange(0, 600 * PS, 0.5 * PS)
    vdiff = np.zeros_like(time)
    for start, second in ((100 * PS, -0.12), (350 * PS, -0.08)):
        first = (time >= start) & (time < start + 50 * PS)
        vdiff[first] = 0.15 * np.sin(np.pi * (time[first] - start) / (50 * PS))
        after = (time >= start + 50 * PS) & (time < start + 80 * PS)
        vdiff[after] = second * np.sin(np.pi * (time[after] - start - 50 * PS) / (30 * PS))
    fires = np.array([100, 350]) * PS + 35 * PS
    assert strobe.second_lobe_minima(time, vdiff, fires) == pytest.approx([-0.12, -0.08], abs=1e-3)


def test_second_lobe_minima_with_the_fire_edge_in_the_second_lobe():
    # a comparator that fires on the falling crossing puts its edge some 80 ps after the peak
    time = np.arange(0, 600 * PS, 0.5 * PS)
    vdiff = np.zeros_like(time)
    for start, second in ((100 * PS, -0.05), (225 * PS, -0.11)):
        first = (time >= start) & (time < start + 50 * PS)
        vdiff[first] = 0.15 * np.sin(np.pi * (time[first] - start) / (50 * PS))
        after = (time >= start + 50 * PS) & (time < start + 80 * PS)
        vdiff[after] = second * np.sin(np.pi * (time[after] - start - 50 * PS) / (30 * PS))
    fires = np.array([100, 225]) * PS + 105 * PS
    assert strobe.second_lobe_minima(time, vdiff, fires) == pytest.approx([-0.05, -0.11], abs=1e-3)


def test_second_lobe_minima_without_fires_fails():
    time = np.arange(0, 100 * PS, PS)
    with pytest.raises(SimulationError):
        strobe.second_lobe_minima(time, np.zeros_like(time), [500 * PS])
    with pytest.raises(ValueError):
        strobe.second_lobe_minima(time, np.zeros(3), [50 * PS])


def test_rearm_level_brackets_between_plateaus():
    levels = np.arange(0.06, -0.121, -0.015)
    starts = 1e-9 + 250 * PS * np.arange(len(levels))
    # releases slow above -20 mV (the timer), fast below it
    delays = np.where(levels > -0.020, 80 * PS, 22 * PS)
    delays[-1] = 14 * PS
    steps = list(zip(starts, levels))
    level = strobe.rearm_level(steps, starts + delays)
    assert level == pytest.approx(-0.0225, abs=1e-4)


def test_rearm_level_that_is_not_bracketed_fails():
    levels = np.arange(0.06, -0.121, -0.015)
    starts = 1e-9 + 250 * PS * np.arange(len(levels))
    steps = list(zip(starts, levels))
    with pytest.raises(SimulationError):
        strobe.rearm_level(steps, starts + 15 * PS)
    with pytest.raises(ValueError):
        strobe.rearm_level(steps[::-1], starts + 15 * PS)
    with pytest.raises(SimulationError):
        strobe.rearm_level(steps, starts[:3] + 15 * PS)
