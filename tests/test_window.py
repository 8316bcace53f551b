import math
from types import SimpleNamespace

import numpy as np
import pytest

from sarcoilrelay import prbs, window
from sarcoilrelay.model import LineDelays, Timing
from sarcoilrelay.spice import SimulationError

from rawfiles import write_raw

PS = 1e-12
UI = 125 * PS
STEP = 3.3 * PS
CORNER = SimpleNamespace(ui=UI, vdd=0.7)


def line(step=STEP, odd_extra=1 * PS):
    return {code: LineDelays(10 * PS + step * code, 11 * PS + step * code,
                             10 * PS + step * code + odd_extra) for code in range(64)}


def at(code, step=STEP):
    return 10.5 * PS + step * code


# window from the codes tried

def test_two_spans_wider_second():
    errors = {10: 1, 11: 0, 12: 0, 13: 3, 20: 0, 21: 0, 22: 0, 23: 0, 24: 2}
    span = window.passing_span(errors, line())
    assert (span.low, span.high) == (20, 23)
    assert span.width == pytest.approx(3 * STEP)
    assert span.centre == pytest.approx(at(21.5))


def test_two_spans_wider_first():
    errors = {10: 1, 11: 0, 12: 0, 13: 0, 14: 0, 15: 2, 20: 0, 21: 0, 22: 1}
    span = window.passing_span(errors, line())
    assert (span.low, span.high) == (11, 14)
    assert span.width == pytest.approx(3 * STEP)
    assert span.centre == pytest.approx(at(12.5))


def test_codes_not_tried_join_a_span():
    # the sweep runs the edges only; codes between two passing ones are not run
    span = window.passing_span({25: 2, 26: 0, 27: 0, 40: 0, 41: 0, 42: 1}, line())
    assert (span.low, span.high) == (26, 41)
    assert span.width == pytest.approx(15 * STEP)
    assert span.centre == pytest.approx(at(33.5))


def test_width_follows_the_line_not_the_code_count():
    uneven = line()
    uneven[30] = LineDelays(200 * PS, 200 * PS, 200 * PS)
    span = window.passing_span({10: 0, 11: 0, 12: 0, 13: 1, 29: 0, 30: 0, 31: 1}, uneven)
    assert (span.low, span.high) == (29, 30)
    assert span.width == pytest.approx(200 * PS - at(29))


def test_no_passing_code():
    span = window.passing_span({26: 3, 27: 1, 41: 2, 42: 9}, line())
    assert span.low is None and span.high is None
    assert span.width == 0.0
    assert math.isnan(span.centre)


def test_one_passing_code_has_no_width():
    span = window.passing_span({26: 3, 27: 0, 28: 2}, line())
    assert (span.low, span.high, span.width) == (27, 27, 0.0)


def test_no_code_or_unknown_code_fails():
    with pytest.raises(ValueError):
        window.passing_span({}, line())
    with pytest.raises(ValueError):
        window.passing_span({64: 0}, line())


# the model's span and the codes around it

def model_timing(eye_width=62 * PS):
    # die 2's instants sit (4 ps x (code - 32) - 10 ps) from the eye centres, modulo a UI
    flat = {code: LineDelays(20 * PS + 4 * PS * code, 20 * PS + 4 * PS * code,
                             20 * PS + 4 * PS * code) for code in range(64)}
    return Timing(UI, {1: (170 * PS, eye_width)}, 100 * PS, 150 * PS, (20 * PS, 20 * PS), flat,
                  10 * PS)


def test_model_span_known():
    # passing spans 0 to 10, 27 to 42 and 59 to 63; the one nearest mid-line is taken
    span = window.predicted_span(model_timing(), launch_code=32)
    assert (span.low, span.high) == (27, 42)
    assert span.width == pytest.approx(60 * PS)
    assert span.centre == pytest.approx(20 * PS + 4 * PS * 34.5)


def test_model_span_moves_with_die1_code():
    span = window.predicted_span(model_timing(), launch_code=30)
    assert (span.low, span.high) == (25, 40)


def test_model_with_no_open_code():
    span = window.predicted_span(model_timing(eye_width=2 * PS), launch_code=32)
    assert span.low is None and span.width == 0.0


def search(start, outward, edge, runs=3):
    """The codes an edge search runs when every code up to `edge` passes (outward of it fails)."""
    tried = []
    code = window.next_code(start, outward, tried, runs)
    while code is not None:
        tried.append((code, (code - edge) * outward <= 0))
        code = window.next_code(start, outward, tried, runs)
    return [code for code, _ in tried]


def test_edge_search_steps_out_then_back():
    assert search(44, 1, 45) == [44, 46, 45]
    assert search(32, -1, 31) == [32, 30, 31]


def test_edge_search_steps_in_then_back():
    # the high edge two codes inside the model's, and the low edge two outside it
    assert search(44, 1, 42) == [44, 42, 43]
    assert search(32, -1, 34) == [32, 34, 33]


def test_edge_search_keeps_going_when_the_edge_is_far():
    assert search(44, 1, 50) == [44, 46, 48]
    assert search(32, -1, 40) == [32, 34, 36]
    assert search(32, -1, 20) == [32, 30, 28]


def test_edge_search_of_two_runs():
    assert search(44, 1, 44, runs=2) == [44, 45]
    assert search(32, -1, 33, runs=2) == [32, 33]


def test_edge_search_stays_on_the_line():
    assert search(63, 1, 63) == [63]
    assert search(1, -1, 0) == [1, 0]
    assert search(1, -1, -5) == [1, 0]
    assert search(62, 1, 60) == [62, 60, 61]


def test_edge_search_found_span():
    # both edges searched, then read as one span
    low, high = search(32, -1, 34), search(44, 1, 46)
    errors = {code: 0 if 34 <= code <= 46 else 5 for code in low + high}
    span = window.passing_span(errors, line())
    assert (span.low, span.high) == (34, 46)


# one code's run


def held(time, starts, values, hold):
    """Logic level 0.7 V or 0 holding values[k] from starts[k] for hold."""
    wave = np.zeros_like(time)
    for start, value in zip(starts, values):
        wave[(time >= start) & (time < start + hold)] = 0.7 * value
    return wave


def clock(time, first, high):
    phase = np.mod(time - first, 2 * UI)
    return np.where((time >= first) & (phase < high), 0.7, 0.0)


def synthetic_run(path, wrong=(), count=170, flight=50 * PS):
    """Die 1 launches PRBS7 a UI apart, die 2's eye and samplers are ideal, given bits decided wrong.

    The eye at die 2 swings 50 mV either way with 20 ps transitions, so a 10 mV dead band leaves
    121 ps of it open.
    """
    time = np.arange(0, (count + 4) * UI, 0.5 * PS)
    sent = prbs.prbs7(count + 8).astype(int)
    launch = 10 * PS + UI * np.arange(count + 8)
    vectors = {"time": time,
               "v(xdie1.clk_e)": clock(time, 10 * PS, UI),
               "v(xdie1.d_o)": held(time, launch[0::2] - UI, sent[0::2], 2 * UI),
               "v(xdie1.d_e)": held(time, launch[1::2] - UI, sent[1::2], 2 * UI)}
    level = 0.05 * (2 * sent - 1)
    arrive = launch + flight
    vdiff = np.interp(time, np.column_stack([arrive, arrive + 20 * PS]).ravel(),
                      np.column_stack([np.r_[level[0], level[:-1]], level]).ravel())
    vectors["v(xdie2.inp)"] = 0.35 + vdiff / 2
    vectors["v(xdie2.inn)"] = 0.35 - vdiff / 2
    instants = arrive + 20 * PS + (UI - 20 * PS) / 2
    decided = sent.copy()
    decided[list(wrong)] ^= 1
    vectors["v(xdie2.clk_e)"] = clock(time, instants[0], UI)
    vectors["v(xdie2.clk_o)"] = clock(time, instants[1], UI)
    vectors["v(xdie2.d_e)"] = held(time, instants[0::2] + UI / 2, decided[0::2], 2 * UI)
    vectors["v(xdie2.d_o)"] = held(time, instants[1::2] + UI / 2, decided[1::2], 2 * UI)
    write_raw(path, vectors)
    return time[-1]


def test_code_run_known(tmp_path):
    path = tmp_path / "code30.raw"
    stop = synthetic_run(path)
    found = window.code_run(path, 30, CORNER, stop, 10 * UI)
    assert (found.code, found.errors, found.bits) == (30, 0, 127)
    assert found.eye[1] == pytest.approx(121 * PS, abs=2 * PS)
    assert found.sampler_window[0] == pytest.approx(121 * PS, abs=2 * PS)
    assert abs(found.sampler_window[1]) <= 2 * PS


def test_code_run_counts_errors(tmp_path):
    path = tmp_path / "code30.raw"
    stop = synthetic_run(path, wrong=(30, 31, 77))
    found = window.code_run(path, 30, CORNER, stop, 10 * UI)
    assert (found.errors, found.bits) == (3, 127)


def test_code_run_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        window.code_run(tmp_path / "absent.raw", 30, CORNER, 20e-9, 10 * UI)


def test_code_run_truncated_file_fails(tmp_path):
    path = tmp_path / "code30.raw"
    stop = synthetic_run(path)
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(SimulationError):
        window.code_run(path, 30, CORNER, stop, 10 * UI)


def test_code_run_stopped_early_fails(tmp_path):
    path = tmp_path / "code30.raw"
    stop = synthetic_run(path)
    with pytest.raises(SimulationError):
        window.code_run(path, 30, CORNER, stop + 1e-9, 10 * UI)


def test_code_run_too_few_decisions_fails(tmp_path):
    path = tmp_path / "code30.raw"
    stop = synthetic_run(path, count=120)
    with pytest.raises(SimulationError):
        window.code_run(path, 30, CORNER, stop, 10 * UI)
