import re
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

from sarcoilrelay import delayline
from sarcoilrelay.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
VDD = 0.7
STEP = 0.25 * PS
FakeCorner = namedtuple("FakeCorner", "header vdd ui")


def wave(time, edges, start_high=False, width=20 * PS):
    """Trapezoid logic wave: each listed time is a 50 % crossing, alternately falling and rising."""
    knots, levels = [0.0], [VDD if start_high else 0.0]
    high = start_high
    for edge in edges:
        knots += [edge - width / 2, edge + width / 2]
        levels += [VDD if high else 0.0, 0.0 if high else VDD]
        high = not high
    knots.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, knots, levels)


def pulse_waves(glitch=None, odd_edges=(535 * PS, 625 * PS)):
    time = np.arange(0, 1e-9, STEP)
    line = [500 * PS, 610 * PS] if glitch is None else [glitch, glitch + 30 * PS, 500 * PS, 610 * PS]
    waves = {"line": wave(time, line),
             "even": wave(time, [530 * PS, 640 * PS]),
             "odd": wave(time, list(odd_edges), start_high=True)}
    return time, waves


# edge timing

def test_high_times_of_a_clock():
    rising = np.array([0, 250, 500]) * PS
    falling = np.array([100, 350, 600]) * PS
    assert np.allclose(delayline.high_times(rising, falling, -1), 100 * PS)
    assert len(delayline.high_times(rising, falling, 200 * PS)) == 2


def test_high_times_with_swapped_edges_reads_the_low_phase():
    rising = np.array([0, 250, 500]) * PS
    falling = np.array([100, 350, 600]) * PS
    assert np.allclose(delayline.high_times(falling, rising, -1), 150 * PS)


def test_high_times_without_falling_edge_fails():
    with pytest.raises(ValueError):
        delayline.high_times(np.array([0, 250]) * PS, np.array([]), -1)


def test_spacing_from_even_to_next_odd():
    even = np.array([10, 260, 510]) * PS
    odd = np.array([-110, 137, 387]) * PS
    assert np.allclose(delayline.spacings(even, odd, 0), 127 * PS)


def test_pulse_delays_of_every_output():
    time, waves = pulse_waves()
    delays = delayline.pulse_delays(time, waves, VDD, 100 * PS, 200 * PS, 150 * PS)
    expected = {"even_rise": 430, "even_fall": 440, "odd_rise": 425, "odd_fall": 435,
                "line_rise": 400, "line_fall": 410}
    for name, value in expected.items():
        assert getattr(delays, name) == pytest.approx(value * PS, abs=0.05 * PS), name


def test_pulse_delays_output_moving_early_fails():
    time, waves = pulse_waves(glitch=180 * PS)
    with pytest.raises(SimulationError, match="moved before"):
        delayline.pulse_delays(time, waves, VDD, 100 * PS, 200 * PS, 150 * PS)


def test_pulse_delays_missing_odd_rise_fails():
    time, waves = pulse_waves(odd_edges=(535 * PS,))
    with pytest.raises(SimulationError, match="clk_o rising"):
        delayline.pulse_delays(time, waves, VDD, 100 * PS, 200 * PS, 150 * PS)


# table figures

def test_table_figures_of_a_linear_line():
    rise = 400 + 4.0 * np.arange(64)
    fall = 401 + 4.0 * np.arange(64)
    figures = delayline.table_figures(rise, fall)
    assert figures["reversals"] == 0
    assert figures["max_step"] == pytest.approx(4.0)
    assert figures["range"] == pytest.approx(252.0)
    assert delayline.table_figures(2 * rise, 2 * fall)["max_step"] == pytest.approx(8.0)


def test_table_figures_count_a_flat_step_and_a_reversal():
    rise = 400 + 4.0 * np.arange(64)
    fall = rise.copy()
    rise[10] = rise[9]
    fall[20] = fall[19] - 1
    assert delayline.table_figures(rise, fall)["reversals"] == 2


def test_table_figures_of_unequal_tables_fail():
    with pytest.raises(ValueError):
        delayline.table_figures(np.arange(64), np.arange(63))


# decks

def test_guess_covers_a_measured_line():
    known = {code: 450 * PS + 3.9 * PS * code for code in range(8)}
    guess = delayline.guess_delay(63, known)
    assert 696 * PS < guess < 1.1 * 696 * PS
    assert delayline.guess_delay(63) == pytest.approx(delayline.GUESS_BASE + 63 * delayline.GUESS_STEP)


def test_source_high_time():
    text = delayline.source(250 * PS, 100 * PS, 600 * PS)
    points = re.findall(r"([\d.]+)p (\S+)", text)
    times = [float(t) for t, _ in points]
    assert times[:4] == [25.0, 40.0, 125.0, 140.0]
    assert times[4] - times[0] == pytest.approx(250.0)


def test_line_levels_invert_halfway():
    levels = delayline.line_levels(1, VDD)
    assert levels["a0"] == 0 and levels["t1"] == 0 and levels["t8"] == 0
    assert levels["h1"] == VDD and levels["t9"] == VDD and levels["t15"] == VDD
    assert levels["xstage0.mid"] == VDD and levels["xstage15.mid"] == 0


def test_deck_ties_code_bits_in_order():
    corner = FakeCorner("* header", VDD, 125 * PS)
    text = delayline.deck(corner, "* cells", [37], 250 * PS, 125 * PS, 1e-9, "test")
    assert re.search(r"^Rk0_5 vdd k0_5 ", text, re.M)
    assert re.search(r"^Rk0_4 0 k0_4 ", text, re.M)
    assert re.search(r"^Rk0_1 0 k0_1 ", text, re.M)
    assert re.search(r"^Rk0_0 vdd k0_0 ", text, re.M)
    assert re.search(r"^Xline0 in d0 k0_5 k0_4 k0_3 k0_2 k0_1 k0_0 vdd 0 dly_line$", text, re.M)
    assert re.search(r"^Nload_p .* m=7$", text, re.M)
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert "v(xline0.t9)=0 " in nodeset and "v(k0_5)=0.7 " in nodeset


def test_line_table_refuses_codes_out_of_range(tmp_path):
    with pytest.raises(ValueError):
        delayline.line_table(None, "", tmp_path, [12, 64])


# netlists: every node's switched fins count the code

def devices(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split() for line in text.splitlines() if line.startswith("N")]


def test_stage_loads_are_binary_on_both_nodes():
    netlist = ROOT / "build/xschem/dly_stage.spice"
    loads = {}
    for name, drain, gate, source, bulk, model, *rest in devices(netlist):
        fins = int(re.search(r"nfin=(\d+)", " ".join(rest)).group(1))
        if drain.startswith("en["):
            assert drain == source and model == "pmos_lvt" and bulk == "vdd"
            loads[(gate, drain)] = fins
    expected = {(node, f"en[{bit}]"): 2 ** bit for node in ("mid", "out") for bit in range(6)}
    assert loads == expected


def test_line_is_sixteen_stages_on_the_same_code():
    text = (ROOT / "spice/dly_line.sp").read_text()
    stages = re.findall(r"^Xstage\d+ \S+ \S+ (.*) vdd vss dly_stage$", text, re.M)
    assert len(stages) == 16
    assert set(stages) == {"code[5] code[4] code[3] code[2] code[1] code[0]"}
    own = len(devices(ROOT / "spice/dly_line.sp"))
    per_stage = len(devices(ROOT / "build/xschem/dly_stage.spice"))
    assert own + 16 * per_stage <= 260
