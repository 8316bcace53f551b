import re
from collections import namedtuple

import numpy as np
import pytest

from sarcoilrelay import dqstrim
from sarcoilrelay.spice import SimulationError

PS = 1e-12
VDD = 0.7
STEP = 0.25 * PS
FakeCorner = namedtuple("FakeCorner", "header vdd")


def pulse(time, rise, fall, edge=12 * PS):
    """A positive trapezoid pulse with its half-level crossings at rise and fall."""
    knots = [0.0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, time[-1]]
    return np.interp(time, knots, [0, 0, VDD, VDD, 0, 0])


def waves(rise_delays, fall_delays, start=20 * PS, width=50 * PS):
    time = np.arange(0, 300 * PS, STEP)
    inputs = [pulse(time, start, start + width) for _ in rise_delays]
    outputs = [pulse(time, start + rise, start + width + fall)
               for rise, fall in zip(rise_delays, fall_delays)]
    return time, inputs, outputs


def linear(step=1 * PS, mid=60 * PS):
    return mid + step * (np.arange(16) - 8)


# edge delays

def test_code_delays_of_known_edges():
    rise = linear()
    fall = rise + 0.3 * PS
    time, inputs, outputs = waves(rise, fall)
    found_rise, found_fall = dqstrim.code_delays(time, inputs, outputs, VDD / 2)
    assert np.allclose(found_rise, rise, atol=0.01 * PS)
    assert np.allclose(found_fall, fall, atol=0.01 * PS)


def test_code_delays_keep_rise_and_fall_apart():
    rise = linear()
    fall = linear(step=2 * PS)
    time, inputs, outputs = waves(rise, fall)
    found_rise, found_fall = dqstrim.code_delays(time, inputs, outputs, VDD / 2)
    assert found_rise[15] - found_rise[0] == pytest.approx(15 * PS, abs=0.02 * PS)
    assert found_fall[15] - found_fall[0] == pytest.approx(30 * PS, abs=0.02 * PS)


def test_output_without_a_pulse_fails():
    time, inputs, outputs = waves(linear(), linear())
    outputs[3] = np.zeros_like(time)
    with pytest.raises(SimulationError, match="code 3 output"):
        dqstrim.code_delays(time, inputs, outputs, VDD / 2)


def test_output_cut_off_before_it_falls_fails():
    time, inputs, outputs = waves(linear(), linear())
    keep = time < 100 * PS
    with pytest.raises(SimulationError, match="not one pulse"):
        dqstrim.code_delays(time[keep], [wave[keep] for wave in inputs],
                            [wave[keep] for wave in outputs], VDD / 2)


def test_a_second_output_pulse_fails():
    time, inputs, outputs = waves(linear(), linear())
    outputs[15] = outputs[15] + pulse(time, 200 * PS, 230 * PS)
    with pytest.raises(SimulationError, match="code 15 output"):
        dqstrim.code_delays(time, inputs, outputs, VDD / 2)


def test_an_inverted_output_fails():
    time, inputs, outputs = waves(linear(), linear())
    outputs[8] = VDD - outputs[8]
    with pytest.raises(SimulationError, match="code 8 output"):
        dqstrim.code_delays(time, inputs, outputs, VDD / 2)


def test_unequal_wave_counts_fail():
    time, inputs, outputs = waves(linear(), linear())
    with pytest.raises(ValueError):
        dqstrim.code_delays(time, inputs, outputs[:15], VDD / 2)


# step table

def test_figures_of_an_even_step():
    figures = dqstrim.step_figures(linear(), linear())
    assert figures["step"] == pytest.approx(1 * PS)
    assert figures["max_step"] == pytest.approx(1 * PS)
    assert figures["min_step"] == pytest.approx(1 * PS)
    assert figures["reversals"] == 0
    assert figures["below"] == pytest.approx(8 * PS)
    assert figures["above"] == pytest.approx(7 * PS)
    assert figures["range"] == pytest.approx(15 * PS)
    assert figures["mid_delay"] == pytest.approx(60 * PS)
    assert figures["width_change"] == pytest.approx(0, abs=1e-18)
    assert figures["delays"][0] == pytest.approx(-8 * PS)
    assert figures["delays"][8] == 0
    assert len(figures["delays"]) == 16


@pytest.mark.parametrize("code", [2, 12])
def test_a_reversal_is_counted_wherever_it_sits(code):
    rise = linear()
    rise[code] = rise[code + 1] + 0.2 * PS
    figures = dqstrim.step_figures(rise, linear())
    assert figures["reversals"] == 1
    assert figures["min_step"] == pytest.approx(-0.2 * PS)
    assert figures["max_step"] == pytest.approx(2.2 * PS)


def test_a_flat_step_is_a_reversal():
    rise = linear()
    rise[9] = rise[8]
    assert dqstrim.step_figures(rise, rise)["reversals"] == 1


@pytest.mark.parametrize("low, high", [(3 * PS, 1.5 * PS), (1.5 * PS, 3 * PS)])
def test_largest_and_smallest_steps_in_both_orders(low, high):
    steps = np.full(15, 1 * PS)
    steps[1], steps[13] = low, high
    rise = 50 * PS + np.concatenate([[0], np.cumsum(steps)])
    figures = dqstrim.step_figures(rise, rise)
    assert figures["max_step"] == pytest.approx(3 * PS)
    assert figures["min_step"] == pytest.approx(1 * PS)


def test_below_and_above_are_taken_from_mid_code():
    rise = linear()
    rise[0] -= 2 * PS
    rise[15] += 1 * PS
    figures = dqstrim.step_figures(rise, rise)
    assert figures["below"] == pytest.approx(10 * PS)
    assert figures["above"] == pytest.approx(8 * PS)
    assert figures["range"] == pytest.approx(18 * PS)


@pytest.mark.parametrize("code, change", [(0, -3 * PS), (15, 3 * PS), (0, 3 * PS), (15, -3 * PS)])
def test_width_change_is_the_worst_code_either_side(code, change):
    rise = linear()
    fall = rise.copy()
    fall[code] += change
    fall[15 - code] += change / 2
    figures = dqstrim.step_figures(rise, fall)
    assert figures["width_change"] == pytest.approx(3 * PS)
    assert figures["width_change_code"] == code


def test_width_change_is_against_mid_code_not_the_input():
    rise = linear()
    figures = dqstrim.step_figures(rise, rise + 4 * PS)
    assert figures["width_change"] == pytest.approx(0, abs=1e-18)


def test_short_or_broken_tables_fail():
    with pytest.raises(ValueError):
        dqstrim.step_figures(linear()[:8], linear()[:8])
    with pytest.raises(ValueError):
        dqstrim.step_figures(linear(), linear()[:15])
    broken = linear()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        dqstrim.step_figures(broken, linear())


# energy

def test_energy_of_a_known_current():
    time = np.arange(0, 100 * PS, STEP)
    current = np.where((time >= 20 * PS) & (time < 30 * PS), -1e-3, 0.0)
    assert dqstrim.supply_energy(time, current, VDD) == pytest.approx(7e-15, rel=0.03)


def test_energy_sign_follows_the_source_current():
    time = np.arange(0, 100 * PS, STEP)
    current = np.full_like(time, 1e-6)
    assert dqstrim.supply_energy(time, current, VDD) < 0


def test_energy_without_a_current_fails():
    time = np.arange(0, 100 * PS, STEP)
    with pytest.raises(ValueError):
        dqstrim.supply_energy(time, np.zeros(3), VDD)


# deck

def source_width(text):
    body = re.search(r"pwl\(([^)]*)\)", text).group(1).replace("{vdd}", str(VDD)).split()
    times = np.array([float(word.rstrip("p")) for word in body[0::2]]) * PS
    levels = np.array([float(word) for word in body[1::2]])
    time = np.arange(0, times[-1] + 50 * PS, STEP)
    wave = np.interp(time, times, levels)
    up = time[np.argmax(wave >= VDD / 2)]
    down = time[len(wave) - np.argmax(wave[::-1] >= VDD / 2) - 1]
    return down - up


def test_source_pulse_has_the_set_width():
    assert source_width(dqstrim.source(50 * PS)) == pytest.approx(50 * PS, abs=0.5 * PS)
    assert source_width(dqstrim.source(45 * PS)) == pytest.approx(45 * PS, abs=0.5 * PS)


def test_deck_sets_each_code_on_its_own_cell():
    text = dqstrim.deck(FakeCorner("* header\n", VDD), "* cells\n")
    cells = re.findall(r"^Xtrim(\d+) in\1 (k\1_3) (k\1_2) (k\1_1) (k\1_0) out\1 (\S+) 0 dqs_trim$",
                       text, re.M)
    assert [int(cell[0]) for cell in cells] == list(range(16))
    assert [cell[5] for cell in cells].count("vdd_cell") == 1
    assert cells[8][5] == "vdd_cell"
    for code, bit in ((5, 0), (5, 2), (8, 3), (15, 1)):
        assert re.search(rf"^Rk{code}_{bit} vdd k{code}_{bit} ", text, re.M)
    for code, bit in ((5, 1), (5, 3), (8, 0), (0, 3)):
        assert re.search(rf"^Rk{code}_{bit} 0 k{code}_{bit} ", text, re.M)
    assert "Xload15 out15 vdd 0 trim_load" in text
