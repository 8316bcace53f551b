import pytest

from sarcoilrelay import lane

PORTS = ["dq0at_p", "dq0at_n", "nb1_0_p", "nb1_0_n", "nb1_7_p", "nb1_7_n", "qs4t0_p", "qs4t0_n",
         "sub0", "sub4"]


def test_neighbour_coils_share_one_pair():
    nets = lane.channel_instance(PORTS).split()[1:-1]
    assert nets == ["c_dq0at_p", "c_dq0at_n", "c_nb1_p", "c_nb1_n", "c_nb1_p", "c_nb1_n",
                    "c_qs4t0_p", "c_qs4t0_n", "vss0", "vss4"]


def test_code_nets_msb_first():
    assert lane.code_nets(0b100110, 1) == "vdd1 vss1 vss1 vdd1 vdd1 vss1"
    assert lane.code_nets(2, 0, 2) == "vdd0 vss0"


def test_strobe_aggressors_pulse_every_edge():
    text = lane.dies(lane.LaneSetup())
    strobe = [line for line in text.splitlines() if line.startswith("xagg_qs")]
    data = [line for line in text.splitlines() if line.startswith("xagg_dq")]
    assert len(strobe) == 2 and len(data) == 2
    for line in strobe:
        words = line.split()
        assert words[1] == words[2] and words[1].startswith("vdd")
    for line in data:
        assert line.split()[1].startswith("ag")


def test_shared_transmitter_of_seven():
    text = lane.dies(lane.LaneSetup())
    shared = [line for line in text.splitlines() if line.startswith("xlanes")]
    assert [line.split()[1:3] for line in shared] == [["c_nb0_p", "c_nb0_n"], ["c_nb1_p", "c_nb1_n"],
                                                      ["c_nb2_p", "c_nb2_n"]]


def test_rx_coils_bring_out_their_middle_ends():
    assert lane.coil("dq1ar") == "c_dq1ar_p c_dq1ar_n c_dq1ar_mp c_dq1ar_mn"
    assert lane.coil("qs2r1") == "c_qs2r1_p c_qs2r1_n c_qs2r1_mp c_qs2r1_mn"
    assert lane.coil("dq1at") == "c_dq1at_p c_dq1at_n"
    assert lane.coil("qs4t0") == "c_qs4t0_p c_qs4t0_n"
    assert lane.coil("nb1") == "c_nb1_p c_nb1_n"


def test_nested_rx_of_a_transmitter():
    assert lane.nested_rx("dq3at") == "dq3ar"
    assert lane.nested_rx("dq4bt") == "dq4br"
    assert lane.nested_rx("qs5t1") == "qs5r1"
    with pytest.raises(ValueError):
        lane.nested_rx("dq3ar")


def test_every_aggressor_idles_its_rx_coil():
    for aggressors in (True, False):
        text = lane.dies(lane.LaneSetup(aggressors=aggressors))
        for name in ("dq3ar", "dq4br", "qs4r0", "qs5r1"):
            assert lane.coil(name) in text
