import json
from dataclasses import replace

import numpy as np
import pytest

from sarcoilrelay import prbs, relay
from sarcoilrelay.relay import Parameters, Relay
from sarcoilrelay.model import LineDelays
from sarcoilrelay.relay_benches import neighbour_shares, pin_noise, placed_in_lane, pulse_response
from sarcoilrelay.spice import SimulationError

UI = 125e-12
STEP = 1e-12
Q = 7.0345               # one-sided Gaussian tail of 1e-12


def triangle(height=0.1, centre=60e-12, half=50e-12, span=400e-12):
    time = np.arange(0, span, STEP)
    return list(height * np.clip(1 - np.abs(time - centre) / half, 0, None))


def known(**changes):
    """A relay with no ISI, crosstalk, mismatch or noise: triangle pulses 100 ps at the base."""
    codes = np.arange(relay.CODES)
    line = list(400e-12 + 3e-12 * codes)
    parameters = Parameters(
        corner="test", ui=UI, temperature=25.0, generated_by="tests/test_relay.py",
        response_step=STEP, first_hop=triangle(), relay_hop=triangle(), aggressor=[0.0] * 16,
        neighbours=[], launch_rise=20e-12, launch_fall=20e-12,
        decision=5e-12, sensitivity=0.010, offset=0.0, trim_lsb=0.004, noise=0.0,
        line_codes=[int(code) for code in codes], even_rise=line, even_fall=line, odd_rise=line,
        line_rise=line, line_fall=line, fire=30e-12, relay=100e-12, toggle_rise=35e-12, toggle_fall=35e-12,
        duty_gain=1.0, duty_added=0.0, offset_sigma=0.0, line_sigma=0.0, jitter=1e-12)
    return replace(parameters, **changes)


def trimmed(parameters):
    model = Relay(parameters)
    relay.trim_samplers(model)
    return model


# equations

def test_received_sums_signed_responses():
    response = [0.0, 1.0, 0.5, 0.0]
    v = relay.received([1e-12, 2e-12, 3e-12], [0.0, 1e-12], [1, 0], response, 1e-12)
    assert np.allclose(v, [1.0, 0.5 - 1.0, -0.5])


def test_trim_steps_put_the_zeros_half_a_step_off():
    assert relay.trim_steps(0) == -0.5
    assert relay.trim_steps(32) == 0.5
    assert relay.trim_steps(63) == 31.5
    assert relay.trim_steps(31) == -31.5
    with pytest.raises(ValueError):
        relay.trim_steps(64)


def test_duty_offsets_follow_gain_and_added():
    assert np.allclose(relay.duty_offsets(0.5, 1e-12, 3), [0, 1e-12, 1.5e-12, 1.75e-12])
    with_trims = relay.duty_offsets(0.5, 1e-12, 3, [0.0, 4e-12, -2e-12])
    assert np.allclose(with_trims, [0, 1e-12, 5.5e-12, 1.75e-12])
    with pytest.raises(ValueError):
        relay.duty_offsets(0.5, 1e-12, 3, [0.0])


def test_strobe_trim_chain_at_die_8():
    # gain 0.5, 1 ps added a hop, die 3 at code 12 (+4 ps): 1, 1.5, 5.75, 3.875 ... 2.1171875 ps
    model = Relay(known(duty_gain=0.5, duty_added=1e-12))
    assert [model.strobe_trim(die) for die in range(1, 9)] == [relay.MID_TRIM] * 8
    assert model.deltas[8] == pytest.approx(1.9921875e-12)
    model.set_strobe_trim(3, 12)
    assert model.strobe_trim(3) == 12
    assert model.deltas[3] == pytest.approx(5.75e-12)
    assert model.deltas[8] == pytest.approx(2.1171875e-12)
    assert model.strobe_duty(8) == pytest.approx((UI + 2.1171875e-12) / (2 * UI))
    # the die's own clock follows its trim
    rising, falling = model.clock(3, 2)
    assert falling - rising == pytest.approx(UI + 5.75e-12)
    model.set_strobe_trim(3, relay.MID_TRIM)
    assert model.deltas[8] == pytest.approx(1.9921875e-12)
    for code in (-1, 16):
        with pytest.raises(ValueError):
            model.set_strobe_trim(3, code)


def test_trim_uses_the_measured_table():
    table = [0.0] * 16
    table[0], table[15] = -9e-12, 6e-12
    model = Relay(known(trim_delays=table))
    model.set_strobe_trim(1, 15)
    assert model.deltas[1] == pytest.approx(6e-12)
    model.set_strobe_trim(1, 0)
    assert model.deltas[1] == pytest.approx(-9e-12)
    assert model.deltas[2] == pytest.approx(-9e-12)


def test_triangle_gives_its_eye():
    # |v| > 10 mV over 2 x 50 ps x 0.9 = 90 ps; the 1e-12 edges move in by Q sigma, sigma 1 ps
    model = trimmed(known(trim_lsb=1e-6))
    offsets, found = relay.eye(model, 2, 0, 32, 32, phases=(0,))
    for margins in found[0]:
        first, last = relay.window_edges(offsets, margins.min(axis=0) > 0)
        assert last - first == pytest.approx(90e-12, abs=0.6e-12)
        width, left, right = relay.ber_width(offsets, margins, 0.0, 1e-12)
        assert width == pytest.approx(90e-12 - 2 * Q * 1e-12, abs=0.6e-12)


def test_margin_from_a_gaussian_tail():
    # margin rises and falls at 2 mV/ps; 1 mV rms over that slope is 0.5 ps, with 1 ps jitter
    offsets = np.arange(-60e-12, 60.1e-12, 0.25e-12)
    margins = 0.002 / 1e-12 * (40e-12 - np.abs(offsets))
    width, left, right = relay.ber_width(offsets, margins, 0.001, 1e-12)
    sigma = np.hypot(1e-12, 0.5e-12)
    assert left == pytest.approx(-40e-12 + Q * sigma, abs=0.1e-12)
    assert right == pytest.approx(40e-12 - Q * sigma, abs=0.1e-12)
    assert width == pytest.approx(80e-12 - 2 * Q * sigma, abs=0.2e-12)


def test_bathtub_averages_the_bits():
    offsets = np.arange(-20e-12, 20.1e-12, 1e-12)
    margins = np.array([np.full(len(offsets), -1.0), np.full(len(offsets), 1.0)])
    assert np.allclose(relay.bathtub(offsets, margins, 0.0, 0.0), 0.5)
    assert np.allclose(relay.bathtub(offsets, margins[::-1], 0.0, 0.0), 0.5)
    assert relay.bathtub(offsets, [np.zeros(len(offsets))], 0.001, 0.0) == pytest.approx(0.5)


def test_closed_eye_has_no_width():
    offsets = np.arange(0, 10e-12, 1e-12)
    assert relay.ber_width(offsets, -np.ones((3, 10)), 0.001, 1e-12)[0] == 0.0


def test_inverted_coil_sign_is_caught():
    inverted = [-v for v in triangle()]
    model = trimmed(known(relay_hop=inverted))
    # the checker never inverts: an inverted PRBS7 agrees with a shifted one on 64 bits at most
    for code in range(0, 64, 8):
        assert sum(relay.quiet_errors(model, 2, 0, code, 32)) >= 60
    offsets, found = relay.eye(model, 2, 0, 32, 32)
    assert [relay.ber_width(offsets, side, 0.0, 1e-12)[0] for side in found[0]] == [0.0, 0.0]
    assert all((side.min(axis=0) <= 0).all() for side in found[0])


def test_even_samplers_follow_the_rising_edge():
    # a swapped edge would put the 30 ps toggle on the even samplers
    model = Relay(known(toggle_rise=10e-12, toggle_fall=40e-12))
    instants = model.sampling_instants(1, 0, 0, 4)
    expected = np.array([0, UI, 2 * UI, 3 * UI]) + 30e-12 + 400e-12 + 5e-12
    expected += np.array([10e-12, 40e-12, 10e-12, 40e-12])
    assert np.allclose(instants, expected)


def test_strobe_duty_has_the_sign_of_its_skew():
    assert Relay(known(toggle_rise=30e-12, toggle_fall=35e-12)).strobe_duty(8) == pytest.approx(
        (UI + 5e-12) / (2 * UI))
    assert Relay(known(toggle_rise=35e-12, toggle_fall=30e-12)).strobe_duty(8) == pytest.approx(
        (UI - 5e-12) / (2 * UI))
    assert Relay(known(duty_added=1e-12, duty_gain=0.5)).strobe_duty(8) > 0.5


# worst-of picking

def test_worst_in_both_orders():
    assert relay.worst({"a": 1.0, "b": 2.0}) == ("a", 1.0)
    assert relay.worst({"a": 2.0, "b": 1.0}) == ("b", 1.0)
    with pytest.raises(ValueError):
        relay.worst({})


def test_widest_span_in_both_orders():
    assert relay.widest_span([1, 1, 0, 1, 1, 1, 0]) == (3, 5)
    assert relay.widest_span([1, 1, 1, 0, 1, 1, 0]) == (0, 2)
    assert relay.widest_span([0, 0]) is None


def test_model_picks_the_worst_aggressor_phase():
    parameters = known(aggressor=[0.05 * v for v in triangle(half=20e-12)])
    model = trimmed(parameters)
    widths = relay.hop_margins(model, 2, 0, 32, 32, aggressor_code=32)
    quiet = relay.hop_margins(model, 2, 0, 32, 32, phases=(0,))[0]
    assert min(min(pair) for pair in widths.values()) < min(quiet)
    assert len({round(min(pair) * 1e15) for pair in widths.values()}) > 1


# plant

def test_training_finds_error_free_codes():
    model = trimmed(known())
    codes = relay.deskew(model, bits=[0, 5])
    assert all(row[0] is not None and row[5] is not None for row in codes.values())
    codes = {die: [row[0]] * relay.BITS for die, row in codes.items()}
    assert sum(relay.code_errors(model, codes).values()) == 0


def test_a_die_without_a_code_fails_itself_and_the_die_above():
    model = trimmed(known())
    codes = relay.deskew(model, bits=[0])
    codes = {die: [row[0]] * relay.BITS for die, row in codes.items()}
    codes[3][2] = None
    found = relay.code_errors(model, codes)
    assert found[(3, 2)] == relay.prbs.PERIOD and found[(4, 2)] == relay.prbs.PERIOD
    assert found[(5, 2)] == 0 and found[(4, 1)] == 0


def test_sampler_output_follows_offset_and_trim():
    model = Relay(known(offset=0.020))
    assert model.sampler_output(1, 0, "e", 0) == 0
    # trim -7.5 steps of 4 mV brings the trip point to -10 mV
    assert model.sampler_output(1, 0, "e", 7) == 1
    assert model.trip(1, 0, 0) == pytest.approx(0.020 - 0.030)


def line_clock(high=141e-12, **changes):
    """known() with the die-1 clock high for `high` and a line of 300 ps plus 3 ps a code."""
    line = list(300e-12 + 3e-12 * np.arange(relay.CODES))
    return known(duty_added=high - UI, line_rise=line, line_fall=line, **changes)


def test_line_sample_rise_and_fall_flip_at_low_and_high_time():
    # the delay modulo 250 ps is 50 + 3 code ps: past the 109 ps low time from code 20, under
    # the 141 ps high time up to code 30
    model = Relay(line_clock())
    rise = [model.line_sample(1, code, "rise") for code in range(40)]
    fall = [model.line_sample(1, code, "fall") for code in range(40)]
    assert rise == [0] * 20 + [1] * 20
    assert fall == [1] * 31 + [0] * 9
    assert model.line_sample(1, 25) == model.line_sample(1, 25, "rise")
    with pytest.raises(ValueError):
        model.line_sample(1, 25, "both")


def test_line_sample_toggles_once_a_ui():
    model = Relay(known())
    samples = [model.line_sample(1, code) for code in range(relay.CODES)]
    changes = np.nonzero(np.diff(samples))[0]
    assert len(changes) >= 1
    assert np.all(np.diff(changes) == pytest.approx(UI / 3e-12, abs=1))


def test_aggressor_launches_at_its_own_code():
    model = Relay(known())
    assert model.hop(2, 0, 32, 32)["aggressor"] is None
    at_32 = model.hop(2, 0, 32, 32, aggressor_code=32)["aggressor"][0]
    at_40 = model.hop(2, 0, 32, 32, aggressor_code=40)["aggressor"][0]
    assert np.allclose(at_40 - at_32, 8 * 3e-12)
    assert np.allclose(at_32, model.launch_instants(4, 0, 32, len(at_32)))
    # no die above 8
    assert model.hop(7, 0, 32, 32, aggressor_code=32)["aggressor"] is None
    assert model.hop(3, 0, 32, 32, "read", aggressor_code=32)["aggressor"] is not None


def test_heat_makes_delays_longer():
    model = Relay(known())
    cold = model.sampling_instants(3, 0, 32, 2)
    model.set_temperature(95)
    assert np.all(model.sampling_instants(3, 0, 32, 2) > cold)
    assert model.temperature_code(1) > 0


def test_stopped_strobe_and_closed_eye():
    model = trimmed(known())
    model.stop_strobe(5)
    assert model.strobe_running(4) and not model.strobe_running(5)
    assert sum(model.bit_errors(6, 0, 32, 32)) == prbs.PERIOD
    model.close_eye(2)
    assert all(sum(relay.quiet_errors(model, 2, 0, code, 32)) > 0 for code in range(0, 64, 4))


# parameters files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "relay.json"
    known().save(path)
    assert Parameters.load(path).even_rise == known().even_rise


def test_missing_parameters_file_raises(tmp_path):
    with pytest.raises(OSError):
        Parameters.load(tmp_path / "none.json")


def test_truncated_parameters_file_raises(tmp_path):
    path = tmp_path / "relay.json"
    known().save(path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ValueError):
        Relay.load(path)


def test_parameters_without_a_figure_raise(tmp_path):
    path = tmp_path / "relay.json"
    data = json.loads(json.dumps(known().__dict__))
    del data["sensitivity"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(path)
    data["sensitivity"] = 0.01
    data["even_rise"] = data["even_rise"][:10]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(path)


def test_typical_case_loads():
    model = Relay.load("tests/cases/relay_typical.json")
    assert model.ui == pytest.approx(125e-12)
    assert (model.dies, model.bits, model.codes) == (8, 8, 64)
    # a file from before the strobe trim takes 1 ps a step
    assert model.parameters.trim_delays[0] == pytest.approx(-8e-12)
    assert model.parameters.trim_delays[15] == pytest.approx(7e-12)


@pytest.mark.parametrize("table", [[0.0] * 15, [1e-12] * 16, [(8 - code) * 1e-12 for code in range(16)],
                                   [0.0] * 15 + [float("nan")], "garbled"])
def test_garbled_trim_table_raises(tmp_path, table):
    path = tmp_path / "relay.json"
    data = json.loads(json.dumps(known().__dict__))
    data["trim_delays"] = table
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(path)


# block-bench readers

def test_pulse_response_recovers_a_known_pulse():
    bits = prbs.prbs7(127)
    launches = 50e-12 + np.arange(127) * UI
    time = np.arange(0, 127 * UI + 200e-12, 0.5e-12)
    shape = np.array(triangle(0.08, 80e-12, 40e-12, 1e-9)) - np.array(
        triangle(0.04, 160e-12, 40e-12, 1e-9))
    voltage = relay.received(time, launches, bits, list(shape), STEP) + 0.003
    response, constant, residual = pulse_response(time, voltage, launches, bits, 2e-12, 1e-9)
    grid = np.arange(len(response)) * 2e-12
    assert np.max(np.abs(response - np.interp(grid, np.arange(len(shape)) * STEP, shape))) < 1e-3
    assert constant == pytest.approx(0.003, abs=1e-4)
    assert residual < 1e-3
    inverted, _, _ = pulse_response(time, -voltage, launches, bits, 2e-12, 1e-9)
    assert inverted[40] == pytest.approx(-response[40])


def test_pulse_response_needs_enough_launches():
    with pytest.raises(ValueError):
        pulse_response(np.arange(10) * 1e-12, np.zeros(10), [0.0, 1e-12], [1, 0])


def test_pin_noise_of_a_flat_density():
    frequency = np.linspace(0, 1e9, 101)
    assert pin_noise(frequency, np.full(101, 1e-9)) == pytest.approx(np.sqrt(1e9) * 1e-9)
    with pytest.raises(Exception):
        pin_noise(frequency[:3], np.ones(3))


def test_neighbour_shares_from_the_channel(tmp_path):
    channel = tmp_path / "ch.sp"
    channel.write_text("Ldq1bt a b 2e-9\nLnb1_2 c d 2e-9\nLnb1_4 e f 2e-9\nLdq2br g h 8e-9\nLdq4bt i j 2e-9\n"
                       "K1 Ldq1bt Ldq2br 0.2\nK2 Lnb1_2 Ldq2br -0.004\nK3 Lnb1_4 Ldq2br 0.0001\n"
                       "K4 Ldq2br Ldq4bt 0.05\n")
    assert neighbour_shares(channel, "dq2br", "dq1bt") == pytest.approx([-0.02])


def test_neighbour_shares_of_a_cut_receiver(tmp_path):
    # outer winding 4 nH, inner 1 nH: the signal induces 0.2*2 + 0.1*1 = 0.5 (times sqrt of 1 nH),
    # the neighbour 0.01*2 - 0.02*1 = 0 in the outer and inner together, the second 0.01*2 = 0.02
    channel = tmp_path / "ch.sp"
    channel.write_text("Ldq1bt a b 1e-9\nLnb1_2 c d 1e-9\nLnb1_3 e f 1e-9\nLdq2bro g h 4e-9\n"
                       "Ldq2bri h k 1e-9\nK1 Ldq1bt Ldq2bro 0.2\nK2 Ldq1bt Ldq2bri 0.1\n"
                       "K3 Lnb1_2 Ldq2bro 0.01\nK4 Lnb1_2 Ldq2bri -0.02\nK5 Lnb1_3 Ldq2bro 0.01\n")
    assert neighbour_shares(channel, "dq2br", "dq1bt") == pytest.approx([0.04])


def test_neighbour_shares_need_the_receiver(tmp_path):
    channel = tmp_path / "ch.sp"
    channel.write_text("Ldq1bt a b 1e-9\nK1 Ldq1bt Ldq2br 0.2\n")
    with pytest.raises(SimulationError):
        neighbour_shares(channel, "dq2br", "dq1bt")


def test_chain_carries_an_error_up_the_stack():
    model = trimmed(known())
    codes = relay.deskew(model, bits=[0])
    assert sum(relay.chain_errors(model, codes, 0).values()) == 0
    # between the pulses: the decision of a dead band edge still leans the right way, this does not
    failing = [code for code in range(relay.CODES)
               if sum(relay.quiet_errors(model, 4, 0, code, codes[3][0])) > 120]
    codes[4][0] = failing[len(failing) // 2]
    errors = relay.chain_errors(model, codes, 0)
    assert errors[3] == 0
    assert all(errors[die] > 20 for die in range(4, 9))


@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_one_code_for_both_samplers_narrows_the_margin(skew):
    # the odd sampler 20 ps off its eye centre: each eye keeps 90 - 2Q ps, both together lose 20
    line = np.array(known().odd_rise)
    model = trimmed(known(trim_lsb=1e-6, odd_rise=list(line + skew)))
    both, even, odd = relay.hop_margins(model, 2, 0, 32, 32, phases=(0,))[0]
    assert even == pytest.approx(90e-12 - 2 * Q * 1e-12, abs=0.6e-12)
    assert odd == pytest.approx(even, abs=0.6e-12)
    assert both == pytest.approx(even - 20e-12, abs=0.6e-12)


# the model placed in the lane

def test_launched_eye_of_a_triangle():
    # the triangle is above 10 mV within 45 ps of its peak, 60 ps after a launch 20 ps after the edge
    centre, width = relay.launched_eye(triangle(), STEP, UI, 20e-12, 0.010)
    assert centre == pytest.approx(80e-12, abs=0.6e-12)
    # each end is the last grid point inside, half a step in
    assert width == pytest.approx(90e-12, abs=1.1e-12)
    later, _ = relay.launched_eye(triangle(), STEP, UI, 27e-12, 0.010)
    assert later - centre == pytest.approx(7e-12, abs=0.6e-12)
    with pytest.raises(ValueError):
        relay.launched_eye(triangle(height=0.005), STEP, UI, 20e-12, 0.010)


def probe_run(parameters, fire, relay_, toggle, line, eyes):
    """What sarcoilrelay.blocks.probe returns, with die 1's line at the probe code."""
    return {0: (eyes[0], 90e-12), 1: (eyes[1], 90e-12)}, fire, relay_, toggle, {1: line}, {1: 0.7}


@pytest.mark.parametrize("first, second", [(4e-12, -2e-12), (-2e-12, 4e-12)])
def test_placing_moves_the_model_to_the_probe(first, second):
    p = known()
    code = 32
    line = LineDelays(p.even_rise[code] + 5e-12 - 2 * UI, p.even_fall[code] + 6e-12,
                      p.odd_rise[code] - 3e-12)
    # the lane gives fire and relay modulo a UI, the line modulo a period
    probe = probe_run(p, p.fire + 7e-12 - UI, p.relay - 3e-12 + UI,
                      (p.toggle_rise + 1e-12, p.toggle_fall - 1e-12), line,
                      (80e-12 + first, 80e-12 + second))
    q = placed_in_lane(p, probe, 0.010, code)
    assert q.fire - p.fire == pytest.approx(7e-12)
    assert q.relay - p.relay == pytest.approx(-3e-12)
    assert q.toggle_rise - p.toggle_rise == pytest.approx(1e-12)
    assert q.toggle_fall - p.toggle_fall == pytest.approx(-1e-12)
    assert q.even_rise[0] - p.even_rise[0] == pytest.approx(5e-12)
    assert q.line_rise[63] - p.line_rise[63] == pytest.approx(5e-12)
    assert q.even_fall[10] - p.even_fall[10] == pytest.approx(6e-12)
    assert q.odd_rise[20] - p.odd_rise[20] == pytest.approx(-3e-12)

    # each hop's eye now sits where the probe found it
    model = Relay(q)
    sources = model.source_instants(4)
    assert sources[1] - UI - p.launch_rise == pytest.approx(first, abs=0.6e-12)
    assert q.launch_rise - p.launch_rise == pytest.approx(second, abs=0.6e-12)
    relayed, _ = relay.launched_eye(q.relay_hop, STEP, UI, q.launch_rise, 0.010)
    assert relayed == pytest.approx(80e-12 + second, abs=0.6e-12)


# strobe trims

@pytest.mark.parametrize("added, trim", [(3.3e-12, 5), (-3.3e-12, 12)])
def test_trim_strobe_balances_every_die(added, trim):
    # die 1 arrives 3.3 ps long (or short); the line parks at code 25, 125 ps past a period, and
    # both flops turn at the first code that takes back more than 3.3 ps (3 ps, or 4 ps the other
    # way, since it is the first code reading 1 either way)
    model = Relay(line_clock(high=UI + added))
    assert model.deltas[8] == pytest.approx(8 * added)
    found = relay.trim_strobe(model)
    assert found[1] == {"first": 25, "park": 25, "rise": trim, "fall": trim, "trim": trim}
    assert model.deltas[1] == pytest.approx(added + 1e-12 * (trim - relay.MID_TRIM))
    assert [model.strobe_trim(die) for die in range(1, 9)] == [found[die]["trim"]
                                                               for die in range(1, 9)]
    assert all(abs(model.deltas[die]) < 1e-12 for die in range(1, 9))
    assert abs(model.strobe_duty(8) - 0.5) < 1e-12 / (2 * UI)


def test_trim_strobe_stops_at_the_end_of_its_range():
    # every hop 12 ps long whatever comes in: both flops read 1 from code 0, which takes 8 ps;
    # the flops turn 4 codes either side of the park, so the park search reaches 5
    model = Relay(line_clock(high=UI + 12e-12, duty_gain=0.0))
    with pytest.raises(ValueError):
        relay.trim_strobe(Relay(line_clock(high=UI + 12e-12, duty_gain=0.0)), reach=3)
    found = relay.trim_strobe(model, reach=5)
    assert all(found[die]["rise"] == 0 and found[die]["fall"] == 0 and found[die]["trim"] == 0
               for die in range(1, 9))
    assert np.allclose(model.deltas[1:9], 4e-12)


def test_trim_strobe_needs_a_half_period_code():
    line = list(300e-12 + 0.1e-12 * np.arange(relay.CODES))
    model = Relay(known(line_rise=line, line_fall=line))
    with pytest.raises(ValueError):
        relay.trim_strobe(model)


# deskew and fine pass on given passing codes

def fake_passing(monkeypatch, passing):
    monkeypatch.setattr(relay, "passing_codes", lambda *args, **kwargs: np.array(passing, bool))


@pytest.mark.parametrize("passing, code", [
    ([0] * 10 + [1] * 12 + [0] * 20 + [1] * 8 + [0] * 14, 15),       # wider copy low
    ([0] * 10 + [1] * 8 + [0] * 20 + [1] * 12 + [0] * 14, 43),       # wider copy high
    ([1] * 7 + [0] * 35 + [1] * 6 + [0] * 16, 3),                    # cut at 0, 7 codes pass
    ([1] * 5 + [0] * 35 + [1] * 6 + [0] * 18, 42),                   # cut at 0, 5 codes pass
    ([0] * 20 + [1] * 6 + [0] * 31 + [1] * 7, 60),                   # cut at 63, 7 codes pass
])
def test_deskew_takes_the_widest_copy(monkeypatch, passing, code):
    assert len(passing) == relay.CODES
    fake_passing(monkeypatch, passing)
    codes = relay.deskew(Relay(known()), bits=[0])
    assert all(row[0] == code for row in codes.values())


def test_fine_pass_recentres_against_the_live_aggressor(monkeypatch):
    calls = []

    def errors(model, die, bit, code, code_below, direction="write", phase=0.0,
               aggressor_code=None):
        calls.append((die, code_below, aggressor_code))
        # die 3's live eye is codes 22 to 30, every other die passes everywhere
        return (0, 0) if die != 3 or 22 <= code <= 30 else (1, 0)

    monkeypatch.setattr(relay, "quiet_errors", errors)
    quiet = {die: [20 + die] + [None] * 7 for die in range(1, 9)}
    codes = relay.fine_pass(Relay(known()), quiet, bits=[0])
    # codes 19 to 27 tried at die 3, 22 to 27 pass
    assert codes[3][0] == 24
    assert [codes[die][0] for die in (1, 2, 4, 5)] == [21, 22, 24, 25]
    assert quiet[3][0] == 23
    assert {call[2] for call in calls if call[0] == 3} == {25}
    assert {call[2] for call in calls if call[0] in (7, 8)} == {None}
    assert {call[1] for call in calls if call[0] == 4} == {24}
    # none passes within reach: the quiet code stays
    monkeypatch.setattr(relay, "quiet_errors", lambda *args, **kwargs: (1, 1))
    assert relay.fine_pass(Relay(known()), quiet, bits=[0])[3][0] == 23


@pytest.mark.parametrize("name", ["duty_gain", "duty_added"])
def test_parameters_without_a_duty_figure_raise(tmp_path, name):
    path = tmp_path / "relay.json"
    data = json.loads(json.dumps(known().__dict__))
    del data[name]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(path)
    with pytest.raises(ValueError):
        Relay(known(**{name: float("nan")}))
