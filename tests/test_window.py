import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sarcoilrelay import lane, prbs, window
from sarcoilrelay.model import LineDelays
from sarcoilrelay.relay import Parameters, launched_eye
from sarcoilrelay.relay_benches import placed_on_window
from sarcoilrelay.spice import SimulationError

from rawfiles import write_raw

PS = 1e-12
UI = 125 * PS
STEP = 3.3 * PS
CORNER = SimpleNamespace(ui=UI, vdd=0.7)
CASE = Path(__file__).parent / "cases/relay_typical.json"


def line(step=STEP, odd_extra=1 * PS):
    return {code: LineDelays(10 * PS + step * code, 11 * PS + step * code,
                             10 * PS + step * code + odd_extra) for code in range(64)}


def at(code, step=STEP):
    return 10.5 * PS + step * code


def outcome(passing, codes):
    """Each code's pass or fail, passing codes given as a range."""
    return {code: code in passing for code in codes}


# the window between two bracketed edges

def test_window_known():
    found = window.measured_window(outcome(range(21, 34), [21, 20]), outcome(range(21, 34), [33, 34]),
                                   line(), UI)
    assert (found.low, found.high) == (21, 33)
    assert found.width == pytest.approx(12 * STEP)
    assert found.centre == pytest.approx(at(27))
    assert found.inferred == list(range(22, 33))


def test_window_of_one_code_has_no_width():
    passing = range(27, 28)
    found = window.measured_window(outcome(passing, [26, 27]), outcome(passing, [27, 28]), line(), UI)
    assert (found.low, found.high, found.width, found.inferred) == (27, 27, 0.0, [])


def test_width_follows_the_line_not_the_code_count():
    uneven = line()
    uneven[30] = LineDelays(200 * PS, 200 * PS, 200 * PS)
    found = window.measured_window(outcome(range(29, 31), [28, 29]), outcome(range(29, 31), [30, 31]),
                                   uneven, 2 * UI)
    assert found.width == pytest.approx(200 * PS - at(29))


@pytest.mark.parametrize("low, high", [
    ({21: True, 20: True}, {33: True, 34: False}),      # low edge: no failing code outward
    ({21: True, 20: False}, {33: True}),                # high edge: no failing code run
    ({21: False, 20: False}, {33: True, 34: False}),    # low edge: no passing code
    ({21: True, 19: False}, {33: True, 34: False}),     # code 20 between them never ran
])
def test_edge_not_bracketed_fails(low, high):
    with pytest.raises(ValueError, match="not bracketed"):
        window.measured_window(low, high, line(), UI)


def test_two_eyes_a_ui_apart_are_two_spans():
    # one eye at codes 10 to 21, its copy a UI (38 codes) later; each search found an edge of
    # another copy
    passing = set(range(10, 22)) | set(range(48, 60))
    with pytest.raises(ValueError, match="two copies"):
        window.measured_window(outcome(passing, [9, 10]), outcome(passing, [59, 60]), line(), UI)
    # a failing code between the copies, run by the low edge, is that edge's innermost code, so
    # the low edge lies further in and neither copy is a window
    with pytest.raises(ValueError, match="not bracketed"):
        window.measured_window(outcome(passing, [9, 10, 30]), outcome(passing, [59, 60]), line(), UI)


def test_edges_crossed_fail():
    passing = set(range(10, 22)) | set(range(48, 60))
    with pytest.raises(ValueError, match="lies above"):
        window.measured_window(outcome(passing, [47, 48]), outcome(passing, [21, 22]), line(), UI)


# bracketing an edge

def test_bracket_where_the_model_said():
    assert window.bracket({21: True, 20: False}, -1) == ("bracketed", 21, 20)
    assert window.bracket({33: True, 34: False}, 1) == ("bracketed", 33, 34)
    assert window.next_codes({33: True, 34: False}, 1, 3) == []


def test_edge_outward_of_the_model():
    assert window.next_codes({21: True, 20: True}, -1, 3) == [19, 18, 17]
    assert window.next_codes({33: True, 34: True}, 1, 2) == [35, 36]


def test_edge_inward_of_the_model():
    assert window.next_codes({21: False, 20: False}, -1, 3) == [22, 23, 24]
    assert window.next_codes({33: False, 34: False}, 1, 2) == [32, 31]


def test_gap_between_pass_and_fail():
    assert window.bracket({21: True, 20: True, 19: True, 16: False}, -1) == ("gap", 19, 16)
    assert window.next_codes({21: True, 20: True, 19: True, 16: False}, -1, 3) == [18, 17]
    assert window.next_codes({30: True, 40: False}, 1, 3) == [31, 35, 39]


def test_a_copy_beyond_the_fail_keeps_the_bracket():
    assert window.bracket({21: True, 20: True, 19: False, 18: True}, -1) == ("bracketed", 20, 19)


def test_pass_beyond_a_failing_innermost_code_looks_inward():
    # the model's last passing code failed and the one past it passed: the edge is further in
    assert window.bracket({27: False, 28: True}, 1) == ("in", 27)
    assert window.next_codes({27: False, 28: True}, 1, 2) == [26, 25]
    assert window.bracket({17: False, 16: True}, -1) == ("in", 17)


def test_pass_beyond_the_edge_is_outside_the_window():
    found = window.measured_window({16: True, 17: True, 15: False},
                                   {27: False, 28: True, 26: True, 25: True}, line(), UI)
    assert (found.low, found.high) == (16, 26)
    assert found.outside == [28]
    assert found.inferred == list(range(18, 25))


def test_edge_search_stays_on_the_line():
    assert window.next_codes({1: True, 0: True}, -1, 3) == []
    assert window.next_codes({62: True, 63: True}, 1, 3) == []
    assert window.next_codes({61: True, 62: True}, 1, 3) == [63]


def test_edge_with_no_code_fails():
    with pytest.raises(ValueError):
        window.bracket({}, 1)


# codes and reruns counted

def coderun(code, errors=0, retries=0):
    return window.CodeRun(code, errors, 127, (0.0, 0.0), (0.0, 0.0), retries)


def test_stalled_code_counts_once_with_its_retry():
    assert window.tally([coderun(20, 0, 1), coderun(21, 3, 0), coderun(22, 0, 2)]) == (3, 3)
    with pytest.raises(ValueError):
        window.tally([coderun(20, 0, 1), coderun(20, 0, 0)])


def test_run_counted_reads_its_retries(tmp_path, monkeypatch):
    def stalls_once(text, folder, name):
        (Path(folder) / f"{name}_retry1.log").write_text("ran again\n")
        return {"time": np.array([0.0, 1.0])}

    def runs_through(text, folder, name):
        return {"time": np.array([0.0, 1.0])}

    monkeypatch.setattr(window, "run", stalls_once)
    raw, retries = window.run_counted("deck", tmp_path, "code20")
    assert retries == 1 and len(raw["time"]) == 2
    # a later run in the same folder does not inherit the earlier rerun
    monkeypatch.setattr(window, "run", runs_through)
    assert window.run_counted("deck", tmp_path, "code20")[1] == 0


# the model's window

def test_model_window_nearest_mid_line():
    passed = [False] * 64
    for code in list(range(0, 11)) + list(range(27, 43)) + list(range(59, 64)):
        passed[code] = True
    span = window.predicted_span(passed, line())
    assert (span.low, span.high) == (27, 42)
    assert span.width == pytest.approx(15 * STEP)
    assert span.centre == pytest.approx(at(34.5))


def test_model_window_widest_first():
    passed = [False] * 64
    for code in list(range(5, 20)) + list(range(30, 34)):
        passed[code] = True
    assert window.predicted_span(passed, line())[:2] == (5, 19)


def test_model_with_no_open_code():
    span = window.predicted_span([False] * 64, line())
    assert span.low is None and span.width == 0.0 and math.isnan(span.centre)


def test_worst_phase_is_the_narrowest():
    spans = {0: window.Span(10, 20, 30 * PS, 0.0), 1: window.Span(12, 18, 18 * PS, 0.0),
             2: window.Span(11, 19, 24 * PS, 0.0)}
    windows = {phase: (None, span) for phase, span in spans.items()}
    assert window.worst_phase(windows) == 1
    windows[2] = (None, window.Span(None, None, 0.0, float("nan")))
    assert window.worst_phase(windows) == 2


def test_best_phase_is_the_widest():
    spans = {0: window.Span(10, 20, 30 * PS, 0.0), 1: window.Span(12, 18, 18 * PS, 0.0),
             2: window.Span(None, None, 0.0, float("nan"))}
    windows = {phase: (None, span) for phase, span in spans.items()}
    assert window.best_phase(windows) == 0
    windows[1] = (None, window.Span(9, 21, 33 * PS, 0.0))
    assert window.best_phase(windows) == 1


# coils

def test_nested_coils_of_write_transmitters_damped(monkeypatch):
    for damped in (False, True):
        monkeypatch.setattr(lane, "STROBE_SITES_DAMPED", damped)
        found = window.front_ends()
        assert found["dq1ar"] == (1, "vdd1")
        assert found["dq0ar"] == (0, "vdd0")
        assert found["dq2cr"] == (2, "vdd2")
        assert found["dq3ar"] == (3, "vdd3")
        for name, die in (("qs2r2", 2), ("qs4r0", 4), ("qs5r1", 5)):
            assert found[name] == (die, f"vdd{die}" if damped else f"vss{die}")


def test_aggressor_nested_coil_damped_quiet_or_not():
    for on in (True, False):
        text = window.aggressor(window.WindowSetup(aggressor_on=on))
        nested = f"{lane.coil('dq4br')} vdd4 "
        assert nested in text


# die 1's latch inputs

def test_latch_inputs_return_to_zero():
    rises = np.array([100, 350, 600]) * PS
    times, values = window.rz_levels([1, 0, 1], rises, 2 * UI, 0.7, 1)
    low = [t for t, v in zip(times, values) if v == 0.0]
    assert low[0] == pytest.approx(rises[0] + window.RZ_DECIDE + window.EDGE)
    assert low[1] == pytest.approx(rises[0] + UI + window.RZ_RELEASE)
    assert low[2] == pytest.approx(rises[2] + window.RZ_DECIDE + window.EDGE)
    assert len(low) == 4
    other, levels = window.rz_levels([1, 0, 1], rises, 2 * UI, 0.7, 0)
    assert [t for t, v in zip(other, levels) if v == 0.0][0] == pytest.approx(
        rises[1] + window.RZ_DECIDE + window.EDGE)


def test_latches_hold_without_a_launch():
    setup = window.WindowSetup(stop=5e-9)
    text = window.launch_data(CORNER, setup)
    assert text.count("pwl(0.000p 0.7)") == 4


# readings

def test_circular_mean_across_the_wrap():
    assert window.circular_mean(np.array([124, 1, 2]) * PS, UI) == pytest.approx(0.667 * PS, abs=0.01 * PS)
    assert window.circular_mean(np.array([60, 62, 64]) * PS + 3 * UI, UI) == pytest.approx(62 * PS)


def pulses_and_clock(time, pulses, rise_after, fall_after, flip=False):
    """Comparator pulses 20 ps wide and the clock a toggle rebuilds from them."""
    spulse = np.zeros_like(time)
    for pulse in pulses:
        spulse[(time >= pulse) & (time < pulse + 20 * PS)] = 0.7
    strobe = np.zeros_like(time)
    for index, pulse in enumerate(pulses):
        if index % 2 == int(flip) and index + 1 < len(pulses):
            strobe[(time >= pulse + rise_after) & (time < pulses[index + 1] + fall_after)] = 0.7
    return spulse, strobe


def test_strobe_timing_known():
    time = np.arange(0, 12e-9, 0.5 * PS)
    k = np.arange(90)
    controller = np.zeros_like(time)
    controller[np.mod(time - 30 * PS, 2 * UI) < UI] = 0.7
    die1 = 30 * PS + 40 * PS + k * UI + (k % 2) * 3 * PS
    die2 = die1 + 180 * PS + (k % 2) * 2 * PS
    vectors = {"time": time, "v(clk0)": controller}
    for die, pulses, flip in ((1, die1, False), (2, die2, True)):
        vectors[f"v(xdie{die}.spulse)"], vectors[f"v(xdie{die}.strobe)"] = pulses_and_clock(
            time, pulses, 20 * PS, 25 * PS, flip)
    raw = {name: np.asarray(value) for name, value in vectors.items()}
    fire, relay_delay, found = window.strobe_timing(raw, CORNER, 2e-9)
    assert fire == pytest.approx(40 * PS, abs=0.5 * PS)
    assert found[1]["spacing"] == pytest.approx(3 * PS, abs=0.3 * PS)
    assert found[1]["toggle"][0] == pytest.approx(20 * PS, abs=0.5 * PS)
    assert found[1]["toggle"][1] == pytest.approx(25 * PS, abs=0.5 * PS)
    # die 2's clock rises on the pulse relayed from die 1's falling one, a period folded away
    assert relay_delay == pytest.approx(180 * PS + UI + 3 * PS + 2 * PS - 2 * UI, abs=0.5 * PS)
    assert found[2]["spacing"] == pytest.approx(-5 * PS, abs=0.3 * PS)


def test_strobe_timing_without_pulses_fails():
    time = np.arange(0, 4e-9, 1 * PS)
    flat = np.zeros_like(time)
    raw = {"time": time, "v(clk0)": flat, "v(xdie1.spulse)": flat, "v(xdie1.strobe)": flat,
           "v(xdie2.spulse)": flat, "v(xdie2.strobe)": flat}
    with pytest.raises(SimulationError):
        window.strobe_timing(raw, CORNER, 1e-9)


# the model placed on the deck's probe

def own_probe(p, code=32, **changes):
    nominal = LineDelays(p.even_rise[code], p.even_fall[code], p.odd_rise[code])
    launch = (p.launch_rise + p.launch_fall) / 2
    centre, width = launched_eye(p.relay_hop, p.response_step, p.ui, launch, 0.010)
    probe = {"fire": p.fire, "relay": p.relay, "eye": (centre, width),
             "dies": {die: {"toggle": (p.toggle_rise, p.toggle_fall), "spacing": 0.0}
                      for die in (1, 2)},
             "line": {1: nominal, 2: nominal}}
    probe.update(changes)
    return probe


def test_placed_on_its_own_figures_moves_nothing():
    p = Parameters.load(CASE)
    placed = placed_on_window(p, own_probe(p), 0.010, 32)
    for name in ("fire", "relay", "toggle_rise", "toggle_fall", "launch_rise", "launch_fall"):
        assert getattr(placed, name) == pytest.approx(getattr(p, name), abs=0.01 * PS)
    assert placed.even_rise[10] == pytest.approx(p.even_rise[10], abs=0.01 * PS)


def test_die1_later_clock_moves_its_launch():
    p = Parameters.load(CASE)
    nominal = LineDelays(p.even_rise[32], p.even_fall[32], p.odd_rise[32])
    later = LineDelays(nominal.even_rise + 5 * PS, nominal.even_fall, nominal.odd_rise)
    placed = placed_on_window(p, own_probe(p, line={1: later, 2: nominal}), 0.010, 32)
    assert placed.launch_rise - p.launch_rise == pytest.approx(5 * PS, abs=0.01 * PS)
    assert placed.launch_fall == pytest.approx(p.launch_fall, abs=0.01 * PS)
    assert placed.even_rise[32] == pytest.approx(p.even_rise[32], abs=0.01 * PS)


def test_die2_later_line_moves_the_table_not_the_launch():
    p = Parameters.load(CASE)
    nominal = LineDelays(p.even_rise[32], p.even_fall[32], p.odd_rise[32])
    later = LineDelays(nominal.even_rise + 4 * PS, nominal.even_fall + 4 * PS, nominal.odd_rise + 4 * PS)
    placed = placed_on_window(p, own_probe(p, line={1: later, 2: later}), 0.010, 32)
    assert placed.even_rise[20] - p.even_rise[20] == pytest.approx(4 * PS, abs=0.01 * PS)
    assert placed.launch_rise == pytest.approx(p.launch_rise, abs=0.01 * PS)


def test_probe_eye_later_moves_the_launch():
    p = Parameters.load(CASE)
    probe = own_probe(p)
    probe["eye"] = (probe["eye"][0] + 6 * PS, probe["eye"][1])
    placed = placed_on_window(p, probe, 0.010, 32)
    assert placed.launch_rise - p.launch_rise == pytest.approx(6 * PS, abs=0.01 * PS)
    assert placed.launch_fall - p.launch_fall == pytest.approx(6 * PS, abs=0.01 * PS)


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
    found = window.code_run(path, 30, CORNER, stop, 10 * UI, retries=1)
    assert (found.code, found.errors, found.bits, found.retries) == (30, 0, 127, 1)
    assert found.eye[1] == pytest.approx(121 * PS, abs=2 * PS)
    assert found.sampler_window[0] == pytest.approx(121 * PS, abs=2 * PS)
    assert abs(found.sampler_window[1]) <= 2 * PS


def test_code_run_counts_errors(tmp_path):
    path = tmp_path / "code30.raw"
    stop = synthetic_run(path, wrong=(30, 31, 77))
    found = window.code_run(path, 30, CORNER, stop, 10 * UI)
    assert (found.errors, found.bits) == (3, 127)


def test_code_run_inverted_stream_fails_every_bit(tmp_path):
    path = tmp_path / "code30.raw"
    stop = synthetic_run(path, wrong=range(178))
    found = window.code_run(path, 30, CORNER, stop, 10 * UI)
    assert found.errors == 127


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


# the model's aggressor

def typical_model():
    from dataclasses import replace

    from sarcoilrelay.relay import Relay

    return Relay(replace(Parameters.load(CASE), offset_sigma=0.0, line_sigma=0.0))


def test_model_phase_matches_the_deck():
    model = typical_model()
    launches = model.hop(2, 0, 32, 32, aggressor_code=window.DECK_AGGRESSOR_CODE)["aggressor"][0]
    own = window.circular_mean(launches - np.arange(len(launches)) * model.ui, model.ui)
    same = window.model_phase(model, own, 32)
    assert min(same, 8 - same) == pytest.approx(0.0, abs=1e-6)
    later = np.mod(own + 2 * UI / 8, UI)
    assert window.model_phase(model, later, 32) == pytest.approx(2.0, abs=1e-6)
    earlier = np.mod(own - 3 * UI / 8, UI)
    assert window.model_phase(model, earlier, 32) == pytest.approx(5.0, abs=1e-6)


def test_quiet_model_silences_only_the_aggressor():
    from dataclasses import replace

    from sarcoilrelay.relay import Relay, passing_codes

    model = typical_model()
    model.deltas[2] = 6 * PS
    before = list(model.parameters.aggressor)
    quiet = window.quiet_passing(model, 32)
    assert list(model.parameters.aggressor) == before
    silent = Relay(replace(model.parameters, aggressor=[0.0] * len(before)))
    silent.deltas[2] = 6 * PS
    assert np.array_equal(quiet, passing_codes(silent, 2, 0, 32))
    silent.deltas[2] = 0.0
    assert not np.array_equal(quiet, passing_codes(silent, 2, 0, 32))
