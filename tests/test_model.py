import pytest

from sarcoilrelay.model import wrap

PS = 1e-12
UI = 125 * PS


def test_wrap():
    assert wrap(130 * PS, UI) == pytest.approx(5 * PS)
    assert wrap(-70 * PS, UI) == pytest.approx(55 * PS)
    assert wrap(62 * PS, UI) == pytest.approx(62 * PS)
