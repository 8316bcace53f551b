import re

import pytest

from sarcoilrelay import lane, window
from sarcoilrelay.spice import ROOT


def test_strobe_trims_read_the_logic_or_stay_at_mid_code():
    assert lane.strobe_trims({}) == {1: 8, 2: 8}
    assert lane.strobe_trims(None) == {1: 8, 2: 8}
    assert lane.strobe_trims({"strobe_trim": {1: 3, 2: 12}}) == {1: 3, 2: 12}
    assert lane.strobe_trims({"strobe_trim": [8, 12, 3]}) == {1: 12, 2: 3}


@pytest.mark.parametrize("codes", [{1: 16, 2: 8}, {1: -1, 2: 8}, {1: 7.0, 2: 8}, {1: 8}])
def test_strobe_trims_outside_the_codes_fail(codes):
    with pytest.raises((ValueError, KeyError)):
        lane.strobe_trims({"strobe_trim": codes})


def test_window_dies_pass_each_strobe_trim():
    setup = window.WindowSetup(strobe_trims={1: 5, 2: 11})
    text = window.dies(setup)
    launch = re.search(r"die_launch strobe_trim=(\d+)", text)
    sample = re.search(r"die_sample strobe_trim=(\d+)", text)
    assert launch and launch.group(1) == "5"
    assert sample and sample.group(1) == "11"


def test_lane_relay_die_at_mid_code_takes_no_parameter():
    text = lane.dies(lane.LaneSetup())
    assert "die_relay\n" in text and "strobe_trim" not in text


def test_dqs_path_ties_every_code_bit_to_one_rail():
    text = (ROOT / "spice/dqs_path.sp").read_text()
    ties = re.findall(r"^rtie(\d)_([hl]) \S+ \S+ \{res_scale\*\(1 \+ 1e12\*\((.*)\)\)\}$", text,
                      re.M)
    assert len(ties) == 8
    for code in range(16):
        for bit, side, expression in ties:
            scope = {"code": code, "floor": lambda value: value // 1}
            open_ = eval(expression, scope)           # 1 where the tie is open
            high = (code >> int(bit)) & 1
            assert open_ == (1 - high if side == "h" else high)
