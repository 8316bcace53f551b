import json
import math

import numpy as np
import pytest

from sarcoilrelay import plots, relay
from sarcoilrelay.spice import SimulationError


def test_fold_reads_each_instant_plus_offsets():
    time = np.linspace(0.0, 10e-9, 10001)
    ramp = time * 1e9
    instants = np.array([2e-9, 5e-9, 7.5e-9])
    offsets = np.array([-0.5e-9, 0.0, 0.25e-9])
    folded = plots.fold(time, ramp, instants, offsets)
    assert folded.shape == (3, 3)
    assert np.allclose(folded, (instants[:, None] + offsets[None, :]) * 1e9)


def test_fold_refuses_a_span_past_the_waveform():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError):
        plots.fold(time, time, [0.95e-9], [0.0, 0.1e-9])


def test_fold_stacks_a_square_wave_into_one_eye():
    ui = 125e-12
    time = np.arange(0.0, 40 * ui, 0.5e-12)
    bits = np.arange(40) % 3 == 0
    wave = np.where(bits[(time // ui).astype(int)], 0.05, -0.05)
    instants = (np.arange(2, 38) + 0.5) * ui
    folded = plots.fold(time, wave, instants, np.linspace(-0.4 * ui, 0.4 * ui, 9))
    assert np.all(np.abs(folded) == 0.05)
    assert np.all(np.sign(folded) == np.sign(folded[:, :1]))


def test_common_window_is_the_overlap():
    first, last = plots.common_window([(40e-12, 0.0), (30e-12, 5e-12)])
    assert first == pytest.approx(-10e-12)
    assert last == pytest.approx(20e-12)
    first, last = plots.common_window([(10e-12, -20e-12), (10e-12, 20e-12)])
    assert math.isnan(first) and math.isnan(last)


def test_worst_rate_takes_the_worse_sampler():
    ui = 125e-12
    offsets = np.arange(-0.5 * ui, 0.5 * ui + 0.25e-12, 0.5e-12)
    # margins fall off linearly from each sampler's own centre, 1 mV a ps
    even = np.atleast_2d(0.02 - np.abs(offsets + 3e-12) * 1e9)
    odd = np.atleast_2d(0.02 - np.abs(offsets - 3e-12) * 1e9)
    rate = plots.worst_rate(offsets, [even, odd], 0.5e-3, 1e-12)
    each = [relay.bathtub(offsets, side, 0.5e-3, 1e-12) for side in (even, odd)]
    assert np.allclose(rate, np.maximum(*each))
    assert rate[np.argmin(np.abs(offsets))] < 1e-12
    assert rate[0] > 0.4 and rate[-1] > 0.4
    passing = offsets[rate <= 1e-12]
    _, even_left, even_right = relay.ber_width(offsets, even, 0.5e-3, 1e-12)
    _, odd_left, odd_right = relay.ber_width(offsets, odd, 0.5e-3, 1e-12)
    assert passing[0] == pytest.approx(max(even_left, odd_left), abs=0.5e-12)
    assert passing[-1] == pytest.approx(min(even_right, odd_right), abs=0.5e-12)


def hop(ns, die, code, errors, sweeping=True, direction="write"):
    return {"kind": "hop", "ns": ns, "die": die, "direction": direction, "sweeping": sweeping,
            "codes": [code] * 8, "errors": errors}


def test_sweeps_count_bits_passing_at_each_code():
    entries = [hop(1000, 1, 0, [5] * 8), hop(1024, 1, 1, [0] * 4 + [3] * 4),
               hop(1048, 1, 2, [0] * 8), hop(1100, 2, 33, [2] * 8, sweeping=False),
               hop(3000, 2, 0, [0] + [1] * 7), {"kind": "trained", "ns": 5000, "done": True},
               hop(20000, 7, 5, [0] * 8, direction="read")]
    found = plots.sweeps(entries)
    assert sorted(found) == [("read", 7), ("write", 1), ("write", 2)]
    assert np.allclose(found[("write", 1)]["us"], [1.0, 1.024, 1.048])
    assert list(found[("write", 1)]["code"]) == [0, 1, 2]
    assert list(found[("write", 1)]["passing"]) == [0, 4, 8]
    assert list(found[("write", 2)]["passing"]) == [1]


def test_sweeps_refuse_bits_on_different_codes():
    entry = hop(1000, 1, 0, [0] * 8)
    entry["codes"] = [0] * 7 + [1]
    with pytest.raises(ValueError):
        plots.sweeps([entry])


def test_name_values_reads_bench_lines():
    text = "lane: a stage\nerrors = 0\nwindow1_ui = 0.272\nnot a figure\ncode1 = 37\n"
    assert plots.name_values(text) == {"errors": "0", "window1_ui": "0.272", "code1": "37"}


def test_lane_raw_takes_the_last_attempt(tmp_path):
    with pytest.raises(SimulationError):
        plots.lane_raw(tmp_path)
    for name in ("main.raw", "main_retry1.raw", "main_retry2.raw"):
        (tmp_path / name).write_bytes(b"")
    assert plots.lane_raw(tmp_path).name == "main_retry2.raw"


def test_training_plot_is_small(tmp_path):
    entries = [hop(1000 + 24 * code, 1, code, [0 if 20 <= code <= 40 else 4] * 8)
               for code in range(64)]
    summary = {"codes": {"1": [30] * 8}, "read_codes": {}}
    path = tmp_path / "training.png"
    kilobytes = plots.plot_training(plots.sweeps(entries), summary, 3.0, 4.0, path)
    assert path.exists() and kilobytes < plots.PNG_LIMIT_KB


def test_logic_trace_only_when_named(tmp_path, monkeypatch):
    from sarcoilrelay.logicbench import trace

    monkeypatch.delenv("LOGIC_TRACE", raising=False)
    trace(kind="trained", ns=1.0, done=True)
    path = tmp_path / "trace.jsonl"
    monkeypatch.setenv("LOGIC_TRACE", str(path))
    trace(kind="hop", ns=2.0, die=1, direction="write", sweeping=True, codes=[3] * 8,
          errors=[0] * 8)
    trace(kind="trained", ns=3.0, done=True)
    lines = path.read_text().splitlines()
    assert len(lines) == 2
    assert plots.sweeps([json.loads(line) for line in lines])[("write", 1)]["code"][0] == 3


def test_eye_density_counts_every_fine_point_once():
    offsets = np.linspace(-1.0, 1.0, 21)
    traces = np.vstack([offsets, -offsets, np.full_like(offsets, 0.05)])
    counts, times, volts = plots.eye_density(offsets, traces, upsample=4, bins=(8, 10))
    assert counts.sum() == 3 * (20 * 4 + 1)
    assert times[0] == pytest.approx(-1.0) and times[-1] == pytest.approx(1.0)
    flat = counts.sum(axis=0)
    # the flat trace's 81 points all land in the cell that holds 0.05 V
    row = np.searchsorted(volts, 0.05) - 1
    assert flat[row] >= 81
    assert np.all(counts[:, row] >= 81 // 8)
