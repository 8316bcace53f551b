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


# comparator path with its trims

TRIM = """.subckt dqs_trim in trim[3] trim[2] trim[1] trim[0] out vdd vss
NMa mid in vss vss nmos_lvt l=20n nfin=2
NMb out mid vdd vdd pmos_lvt l=20n nfin=2
.ends
"""
HYST = """.subckt dqs_hyst inp inn rst tau[1] tau[0] trimmed_hi trimmed_lo fire_hi fire_lo pulse clk clkb vdd vss
NMc fire_hi inp vss vss nmos_lvt l=20n nfin=1
.ends
"""


def test_trim_ties_put_the_most_significant_bit_first():
    assert strobe.trim_ties(8, "hi", "lo") == "hi lo lo lo"
    assert strobe.trim_ties(1, "hi", "lo") == "lo lo lo hi"
    assert strobe.trim_ties(11, "hi", "lo") == "hi lo hi hi"


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, None])
def test_trim_ties_outside_the_codes_fail(code):
    with pytest.raises(ValueError):
        strobe.trim_ties(code, "hi", "lo")


def test_path_steers_the_trimmed_code_to_the_pulse_that_ends_the_high_phase():
    nets = ["sp", "sn", "rst", "t1", "t0", "pulse", "clk", "clkb"]
    lines = strobe.path("d1_", "hyst_die1", nets, 3, "vdd1", "vss1").splitlines()
    assert lines[0].split() == ["xd1_hyst", "sp", "sn", "rst", "t1", "t0", "d1_trimmed_hi",
                                "d1_trimmed_lo", "d1_fire_hi", "d1_fire_lo", "pulse", "clk",
                                "clkb", "vdd1", "vss1", "hyst_die1"]
    assert lines[1].split() == ["xd1_trim_hi", "d1_fire_hi", "vss1", "vss1", "vdd1", "vdd1",
                                "d1_trimmed_hi", "vdd1", "vss1", "hyst_die1_hi"]
    assert lines[2].split() == ["xd1_trim_lo", "d1_fire_lo", "vdd1", "vss1", "vss1", "vss1",
                                "d1_trimmed_lo", "vdd1", "vss1", "hyst_die1_lo"]


def test_path_cells_draw_the_trims_apart_and_keep_the_comparator_draw():
    text = strobe.path_cells(HYST + TRIM, "hyst_die1", 5, 0.015)
    for name in ("hyst_die1", "hyst_die1_hi", "hyst_die1_lo"):
        assert f".subckt {name} " in text and f".ends {name}" in text
    offsets = [float(line.split("delvtrand=")[1]) for line in text.splitlines()
               if "delvtrand" in line]
    assert len(offsets) == 5
    assert offsets[0] == pytest.approx(np.random.default_rng(5).normal(0.0, 0.015), abs=1e-5)
    assert offsets[1:3] != offsets[3:5]


def test_path_cells_without_a_trim_fail():
    with pytest.raises(SimulationError):
        strobe.path_cells(HYST, "hyst_die1", 5, 0.015)


# start-up count

def test_unowned_edges_counts_an_edge_of_the_supply_ramp():
    strobes = 1e-9 + UI * np.arange(6)
    clean = strobes + 190 * PS
    assert strobe.unowned_edges(strobes, clean, (50 * PS, 350 * PS)) == 0
    ramp = np.concatenate([[80 * PS], clean])
    assert strobe.unowned_edges(strobes, ramp, (50 * PS, 350 * PS)) == 1
    doubled = np.sort(np.concatenate([clean, [clean[2] + 40 * PS]]))
    assert strobe.unowned_edges(strobes, doubled, (50 * PS, 350 * PS)) == 1


def test_unowned_edges_with_a_dead_output_fails():
    strobes = 1e-9 + UI * np.arange(6)
    with pytest.raises(SimulationError):
        strobe.unowned_edges(strobes, [], (50 * PS, 350 * PS))
    with pytest.raises(SimulationError):
        strobe.unowned_edges(strobes, strobes[:-1] + 190 * PS, (50 * PS, 350 * PS))


def test_unowned_edges_with_garbled_times_fails():
    with pytest.raises(ValueError):
        strobe.unowned_edges([1e-9, np.nan], [1.2e-9], (0.0, 300 * PS))


# worst seed and trims

def test_worst_gain_is_farthest_from_one_in_either_order():
    assert strobe.worst_gain([0.95, 1.20, 0.85]) == pytest.approx(1.20)
    assert strobe.worst_gain([1.20, 0.75, 0.95]) == pytest.approx(0.75)
    assert strobe.worst_gain([0.75, 1.20]) == pytest.approx(0.75)


def test_worst_added_keeps_its_sign_in_either_order():
    assert strobe.worst_added([0.3 * PS, -1.5 * PS, 1.2 * PS]) == pytest.approx(-1.5 * PS)
    assert strobe.worst_added([1.6 * PS, -1.5 * PS]) == pytest.approx(1.6 * PS)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 1.1]]])
def test_worst_picks_of_garbled_lists_fail(values):
    with pytest.raises(ValueError):
        strobe.worst_gain(values)
    with pytest.raises(ValueError):
        strobe.worst_added(values)


def test_high_time_follows_each_rise_to_its_fall():
    rising = 1e-9 + 2 * UI * np.arange(4)
    falling = rising + 130 * PS
    assert strobe.high_time(rising, falling, 0.0, 2 * UI) == pytest.approx(130 * PS)
    assert strobe.high_time(rising, falling[:-1], 0.0, 2 * UI) == pytest.approx(130 * PS)
    with pytest.raises(SimulationError):
        strobe.high_time(rising, falling, 3e-9, 2 * UI)


STEPS = (np.arange(16) - 8) * 1.0 * PS      # 1 ps a code, mid-code at 0


@pytest.mark.parametrize("error, code", [(0.4, 8), (-3.4, 12), (2.6, 6), (-6.6, 15),
                                         (5.6, 3)])
def test_line_cal_trim_balances_high_and_low(error, code):
    # a line parked at exactly half a period flips both flops at the first code past balance
    period = 2 * UI
    found = strobe.line_cal_trim(period / 2 + error * PS, STEPS, period, period / 2)
    assert found == code


def test_line_cal_trim_is_indifferent_to_a_park_error():
    period = 2 * UI
    for park in (-1.7, 1.7):
        found = strobe.line_cal_trim(period / 2 - 3.4 * PS, STEPS, period,
                                     period / 2 + park * PS)
        assert found == 12


def test_line_cal_trim_out_of_reach_gives_none():
    period = 2 * UI
    assert strobe.line_cal_trim(period / 2 - 12 * PS, STEPS, period, period / 2) is None
    assert strobe.line_cal_trim(period / 2 + 12 * PS, STEPS, period, period / 2) is None


@pytest.mark.parametrize("steps", [STEPS[:15], np.append(STEPS[:15], np.nan)])
def test_line_cal_trim_of_a_garbled_table_fails(steps):
    with pytest.raises(ValueError):
        strobe.line_cal_trim(UI, steps, 2 * UI, UI)


def test_hop_window_follows_the_first_pulse_past_a_ui():
    inputs = 1e-9 + UI * np.arange(8)
    outputs = inputs + 230 * PS
    low, high = strobe.hop_window(inputs, outputs, (100 * PS, 450 * PS), UI)
    assert low < 230 * PS < high
    assert not low < 105 * PS < high and not low < 355 * PS < high
    assert strobe.latency(inputs, outputs, (low, high)) == pytest.approx(230 * PS)


def test_hop_window_without_an_answer_in_bounds_fails():
    inputs = 1e-9 + UI * np.arange(8)
    with pytest.raises(SimulationError):
        strobe.hop_window(inputs, inputs + 500 * PS, (100 * PS, 450 * PS), UI)
    with pytest.raises(SimulationError):
        strobe.hop_window(inputs, inputs - 50 * PS, (100 * PS, 450 * PS), UI)


def test_input_gates_load_the_net_with_the_pin_gates_only():
    block = strobe.subcircuit(TRIM, "dqs_trim")
    text = strobe.input_gates(block, "in", "fire1", {"vdd": "vdd1", "vss": "vss1"}, "hi1_")
    assert text.split() == ["Nhi1_Ma", "vss1", "fire1", "vss1", "vss1", "nmos_lvt", "l=20n",
                            "nfin=2"]


def test_input_gates_of_a_missing_pin_or_rail_fail():
    block = strobe.subcircuit(TRIM, "dqs_trim")
    with pytest.raises(SimulationError):
        strobe.input_gates(block, "nopin", "fire1", {"vdd": "vdd1", "vss": "vss1"}, "x_")
    with pytest.raises(ValueError):
        strobe.input_gates(block, "in", "fire1", {"vdd": "vdd1"}, "x_")
