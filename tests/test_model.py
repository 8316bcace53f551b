import pytest

from sarcoilrelay.model import LineDelays, Timing, place_codes, sampling_instants, wrap

PS = 1e-12
UI = 125 * PS
STEP = 4 * PS


def linear_line(offset=20 * PS, odd_extra=0.0):
    return {code: LineDelays(offset + STEP * code, offset + STEP * code + 1 * PS,
                             offset + STEP * code + odd_extra) for code in range(64)}


def timing(**changes):
    figures = dict(ui=UI, eye={0: (150 * PS, 60 * PS), 1: (170 * PS, 60 * PS)}, fire=100 * PS,
                   relay=150 * PS, toggle=(20 * PS, 20 * PS), line=linear_line(), decision=10 * PS)
    figures.update(changes)
    return Timing(**figures)


def test_wrap():
    assert wrap(130 * PS, UI) == pytest.approx(5 * PS)
    assert wrap(-70 * PS, UI) == pytest.approx(55 * PS)
    assert wrap(62 * PS, UI) == pytest.approx(62 * PS)


def test_die1_code_known():
    # even instant = fire + toggle + line + decision = 150 + 4 * code ps, wanted 150 ps mod 125
    codes, errors = place_codes(timing(), dies=(1,))
    assert codes[1] in (0, 31)
    instants = sampling_instants(timing(), 1, codes[1])
    assert all(abs(wrap(instant - 150 * PS, UI)) <= 2 * PS for instant in instants)
    assert errors[1] <= 2 * PS


def test_die2_follows_die1_launch():
    base = timing()
    codes, errors = place_codes(base)
    # die 2's data leaves on die 1's delayed clock: move die 1's line and die 2's code moves with it
    moved = timing(line={code: LineDelays(d.even_rise + 40 * PS, d.even_fall + 40 * PS, d.odd_rise + 40 * PS)
                         for code, d in base.line.items()})
    moved_codes, _ = place_codes(moved)
    assert errors[2] <= 2.5 * PS
    assert moved_codes[2] != codes[2]


def test_toggle_skew_moves_odd_sampler():
    skewed = timing(toggle=(20 * PS, 36 * PS))
    codes, errors = place_codes(skewed, dies=(1,))
    # the odd sampler sits 16 ps from the even one, so the best code splits the difference
    assert errors[1] == pytest.approx(8 * PS, abs=2.1 * PS)
    assert place_codes(timing(), dies=(1,))[1][1] < errors[1] / 2


def test_missing_code_fails():
    partial = timing(line={code: d for code, d in linear_line().items() if code < 10})
    codes, _ = place_codes(partial, dies=(1,))
    assert codes[1] < 10
    with pytest.raises(KeyError):
        sampling_instants(partial, 1, 20)
