from types import SimpleNamespace

import numpy as np
import pytest

from sarcoilrelay import sampler
from sarcoilrelay.sampler import (Cycle, STEPS, aperture_from_flips, clock_rise, deck, find_flips,
                                  read_cycles, resonance, settle_time, signed_code, trim_figures)
from sarcoilrelay.spice import SimulationError

PS = 1e-12
VDD = 0.7
CLOCK_DELAY = 12 * PS      # source clock to the start of the pin's rising edge
PIN_DELAY = 3 * PS         # source step to the start of the pins' edge
EDGE = 10 * PS


def ramp(time, start, low, high, edge=EDGE):
    return low + (high - low) * np.clip((time - start) / edge, 0.0, 1.0)


def synthetic_run(cycles, leans, swap=False):
    """Pin waveforms of a run of deck(): clock, input steps and outputs leaning as given."""
    stop = clock_rise(len(cycles)) + 50 * PS
    time = np.arange(0.0, stop, 0.25 * PS)
    clk = np.zeros_like(time)
    vdiff = np.full_like(time, cycles[0].before)
    q = np.full_like(time, VDD)
    qb = np.full_like(time, VDD)
    for i, cycle in enumerate(cycles):
        rise = clock_rise(i) + CLOCK_DELAY
        clk += ramp(time, rise, 0, VDD) - ramp(time, rise + sampler.PERIOD / 2, 0, VDD)
        if i:
            start = clock_rise(i - 1) + sampler.RETURN + PIN_DELAY
            vdiff = np.where(time >= start, ramp(time, start, vdiff[np.searchsorted(time, start)],
                                                 cycle.before), vdiff)
        if cycle.after is not None:
            start = clock_rise(i) + cycle.step + PIN_DELAY
            vdiff = np.where(time >= start, ramp(time, start, cycle.before, cycle.after), vdiff)
        evaluate = (time > rise + 20 * PS) & (time < rise + sampler.PERIOD / 2 + EDGE)
        low = qb if leans[i] > 0 else q
        low[evaluate] = 0.05
    if swap:
        q, qb = qb, q
    return {"time": time, "v(clk)": clk, "v(inp)": 0.55 + vdiff / 2, "v(inn)": 0.55 - vdiff / 2,
            "v(q)": q, "v(qb)": qb}


CYCLES = [Cycle(0.02), Cycle(-0.02, 0.02, 10 * PS), Cycle(0.02, -0.02, -30 * PS),
          Cycle(-0.18, 0.02, 45 * PS)]
LEANS = [1, -1, -1, 1]


# pin readout

def test_readout_known_offsets_and_leans():
    readout = read_cycles(synthetic_run(CYCLES, LEANS), VDD, CYCLES)
    want_clock = clock_rise(np.arange(4)) + CLOCK_DELAY + EDGE / 2
    np.testing.assert_allclose(readout.clock, want_clock, atol=0.05 * PS)
    offsets = readout.step - readout.clock
    assert np.isnan(offsets[0])
    # the step's mid level is EDGE/2 into its ramp, the clock's too
    want = np.array([10, -30, 45]) * PS + PIN_DELAY - CLOCK_DELAY
    np.testing.assert_allclose(offsets[1:], want, atol=0.1 * PS)
    assert list(readout.lean) == LEANS


def test_readout_uses_rising_clock_edge():
    readout = read_cycles(synthetic_run(CYCLES, LEANS), VDD, CYCLES)
    offsets = readout.step - readout.clock
    # the falling edge would put every offset half a period early
    assert abs(offsets[1] - (10 * PS + PIN_DELAY - CLOCK_DELAY)) < 1 * PS


def test_readout_swapped_outputs_flip_the_lean():
    readout = read_cycles(synthetic_run(CYCLES, LEANS, swap=True), VDD, CYCLES)
    assert list(readout.lean) == [-lean for lean in LEANS]


def test_readout_missing_vector_fails():
    raw = synthetic_run(CYCLES, LEANS)
    del raw["v(qb)"]
    with pytest.raises(SimulationError, match="v\\(qb\\)"):
        read_cycles(raw, VDD, CYCLES)


def test_readout_garbled_inputs_fail():
    raw = synthetic_run(CYCLES, LEANS)
    raw["v(inp)"] = raw["v(inp)"].copy()
    raw["v(inp)"][100] = np.nan
    with pytest.raises(SimulationError):
        read_cycles(raw, VDD, CYCLES)
    raw = synthetic_run(CYCLES, LEANS)
    short = {name: wave[: len(wave) // 2] for name, wave in raw.items()}
    with pytest.raises(SimulationError, match="clock rises"):
        read_cycles(short, VDD, CYCLES)
    raw = synthetic_run(CYCLES, LEANS)
    raw["v(q)"] = raw["v(q)"][:-10]
    with pytest.raises(SimulationError):
        read_cycles(raw, VDD, CYCLES)


def test_readout_step_missing_at_pins_fails():
    flat = [Cycle(0.02), Cycle(0.02, 0.02 + 1e-9, 10 * PS)]
    raw = synthetic_run([Cycle(0.02), Cycle(0.02)], [1, 1])
    with pytest.raises(SimulationError, match="no input step"):
        read_cycles(raw, VDD, flat)


# flip search on a linear sampler with a flat sampling weight

def flat_weight_probe(start, stop, offset=0.0, invert=False, delay=PIN_DELAY - CLOCK_DELAY):
    """A sampler that weighs its input evenly from start to stop after its clock, plus an offset."""
    def probe(plan):
        results = []
        for step, source in plan:
            pin = source + delay
            before = np.clip((pin - start) / (stop - start), 0.0, 1.0)
            value = step.before * before + step.after * (1 - before) + offset
            lean = 1 if value > 0 else -1
            results.append((pin, -lean if invert else lean))
        return results
    return probe


def test_flip_search_known_aperture():
    flips = find_flips(flat_weight_probe(3 * PS, 23 * PS))
    for step in STEPS:
        assert flips[step.name] == pytest.approx(3 * PS + step.weight * 20 * PS, abs=0.3 * PS)
    center, width = aperture_from_flips(flips)
    assert center == pytest.approx(13 * PS, abs=0.3 * PS)
    assert width == pytest.approx(16 * PS, abs=0.5 * PS)


def test_flip_search_offset_cancels():
    flips = find_flips(flat_weight_probe(3 * PS, 23 * PS, offset=0.004))
    assert flips["center_rise"] != pytest.approx(flips["center_fall"], abs=1 * PS)
    center, width = aperture_from_flips(flips)
    assert center == pytest.approx(13 * PS, abs=0.3 * PS)
    assert width == pytest.approx(16 * PS, abs=0.5 * PS)


def test_flip_search_swapped_sign_fails():
    with pytest.raises(SimulationError, match="no flip"):
        find_flips(flat_weight_probe(3 * PS, 23 * PS, invert=True))


def test_flip_search_outside_bracket_fails():
    with pytest.raises(SimulationError, match="no flip"):
        find_flips(flat_weight_probe(150 * PS, 170 * PS))


def test_flip_search_erratic_decisions_fail():
    def erratic(plan):
        return [(source, 1 if k % 2 else -1) for k, (_, source) in enumerate(plan)]
    with pytest.raises(SimulationError):
        find_flips(erratic)


def test_flip_search_short_answer_fails():
    probe = flat_weight_probe(3 * PS, 23 * PS)
    with pytest.raises(SimulationError, match="probe results"):
        find_flips(lambda plan: probe(plan)[:-1])


# aperture from flip times

FLIPS = {"center_rise": 8e-12, "center_fall": 6e-12, "early_rise": 2e-12, "early_fall": 1e-12,
         "late_rise": 14e-12, "late_fall": 13e-12}


def test_aperture_known_answer():
    center, width = aperture_from_flips(FLIPS)
    assert center == pytest.approx(7e-12)
    assert width == pytest.approx(12e-12)


def test_aperture_swapped_weights_fail():
    swapped = dict(FLIPS, early_rise=FLIPS["late_rise"], early_fall=FLIPS["late_fall"],
                   late_rise=FLIPS["early_rise"], late_fall=FLIPS["early_fall"])
    with pytest.raises(SimulationError, match="out of order"):
        aperture_from_flips(swapped)


def test_aperture_missing_or_garbled_fails():
    with pytest.raises(SimulationError, match="late_fall"):
        aperture_from_flips({k: v for k, v in FLIPS.items() if k != "late_fall"})
    with pytest.raises(SimulationError):
        aperture_from_flips(dict(FLIPS, center_rise=np.nan))


# deck

CORNER = SimpleNamespace(name="tt_test", vdd=VDD, header="* header\n")


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    values = line[line.index("pwl(") + 4: line.rindex(")")].split()
    return [(float(t[:-1]) * PS, float(v)) for t, v in zip(values[::2], values[1::2])]


def test_deck_places_steps_and_codes():
    cycles = [Cycle(0.02), Cycle(0.02, -0.04, 10 * PS, code=33), Cycle(-0.04, code=33)]
    text, stop = deck(CORNER, "* cells\n", cycles)
    assert stop == pytest.approx(clock_rise(3) + 50 * PS)
    points = pwl_points(text, "vinp")
    vcm = sampler.VCM_RATIO * VDD
    assert points[0] == (0.0, pytest.approx(vcm + 0.01))
    assert points[1][0] == pytest.approx(clock_rise(1) + 10 * PS)
    assert points[2] == (pytest.approx(clock_rise(1) + 10 * PS + sampler.INPUT_EDGE),
                         pytest.approx(vcm - 0.02))
    trim0 = pwl_points(text, "vtrim0")
    assert trim0[-1] == (pytest.approx(clock_rise(1) + sampler.CODE_CHANGE + sampler.INPUT_EDGE),
                         pytest.approx(VDD))
    assert pwl_points(text, "vtrim1")[-1][1] == 0.0
    assert "xfront coil_p coil_n mid_p mid_n vfront inp inn vfront 0 rx_frontend" in text
    assert "BUFx4_ASAP7_75t_L" in text


def test_deck_rejects_a_step_outside_the_cycle():
    with pytest.raises(ValueError):
        deck(CORNER, "", [Cycle(0.02, -0.02, sampler.RETURN)])


# trim table

def linear_table(lsb=4.0, sign=1):
    return {code: sign * lsb * (signed_code(code) + (0.5 if code & 32 else -0.5))
            for code in range(64)}


def test_trim_figures_known_table():
    figures = trim_figures(linear_table())
    assert figures["trim_lsb_mv"] == pytest.approx(4.0)
    assert figures["trim_range_mv"] == pytest.approx(126.0)
    assert figures["trim_reversals"] == 0
    assert figures["trim_max_step_mv"] == pytest.approx(4.0)
    assert figures["trim_zero_mv"] == pytest.approx(-2.0)
    assert figures["trim_zero_signed_mv"] == pytest.approx(2.0)


def test_trim_figures_swapped_sign_shows():
    figures = trim_figures(linear_table(sign=-1))
    assert figures["trim_lsb_mv"] == pytest.approx(-4.0)
    assert figures["trim_reversals"] == 63


def test_trim_figures_one_reversal():
    table = linear_table()
    table[40], table[41] = table[41], table[40]
    assert trim_figures(table)["trim_reversals"] == 1


def test_trim_figures_incomplete_or_garbled_fails():
    table = linear_table()
    del table[17]
    with pytest.raises(ValueError):
        trim_figures(table)
    with pytest.raises(ValueError):
        trim_figures({**linear_table(), 5: np.nan})


def test_signed_code():
    assert [signed_code(c) for c in (0, 1, 31, 32, 33, 63)] == [0, -1, -31, 0, 1, 31]


# front end

def second_order(q, f0):
    freq = np.logspace(8, np.log10(40e9), 801)
    s = 1j * freq / f0
    return freq, 1 / (1 + s / q + s * s)


@pytest.mark.parametrize("q", [0.4, 0.8, 1.6])
def test_resonance_known_q(q):
    freq, response = second_order(q, 9e9)
    found_q, found_f = resonance(freq, 0.48 * response)
    assert found_q == pytest.approx(q, rel=0.01)
    assert found_f == pytest.approx(9e9, rel=0.005)


def test_resonance_without_quarter_turn_fails():
    freq = np.logspace(8, 10, 201)
    with pytest.raises(SimulationError, match="-90"):
        resonance(freq, 1 / (1 + 1j * freq / 1e9))
    with pytest.raises(SimulationError):
        resonance(freq[:2], np.ones(2))


def test_settle_time_known_answer():
    time = np.arange(0, 3e-9, 1e-12)
    start = 0.2e-9
    wave = 0.55 * (1 - np.exp(-np.clip(time - start, 0, None) / 100e-12))
    # within 5 mV once 0.55 exp(-t / 100 ps) falls to 5 mV
    assert settle_time(time, wave, start, 5e-3) == pytest.approx(100e-12 * np.log(110), abs=2e-12)


def test_settle_time_garbled_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(SimulationError):
        settle_time(time, np.full(len(time), np.nan), 0.1e-9, 5e-3)
    with pytest.raises(SimulationError):
        settle_time(time, np.zeros(len(time)), 2e-9, 5e-3)


# the input reversing inside the decision

def test_reversal_flips_follow_the_lobe_ratio():
    """On a flat weight from 3 to 23 ps, the lobe's flip is where the level's weight balances it."""
    steps = sampler.reversal_steps(0.04, (0.5, 1.0, 4.0))
    flips = find_flips(flat_weight_probe(3 * PS, 23 * PS), steps)
    for ratio in (0.5, 1.0, 4.0):
        # the level keeps the decision once its weight w meets the lobe's: w = ratio / (1 + ratio)
        expected = 3 * PS + 20 * PS * ratio / (1 + ratio)
        for side in ("fall", "rise"):
            assert flips[f"reversal{ratio:g}_{side}"] == pytest.approx(expected, abs=0.3 * PS)


def test_reversal_table_counts_against_the_centre():
    table = sampler.reversal_table({1.0: 8 * PS, 4.0: 15 * PS}, 9 * PS, (10 * PS, 20 * PS))
    assert table[(1.0, 10 * PS)] == (True, True)
    assert table[(4.0, 10 * PS)] == (False, True)
    assert table[(4.0, 20 * PS)] == (True, True)
