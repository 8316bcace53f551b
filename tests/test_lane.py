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
