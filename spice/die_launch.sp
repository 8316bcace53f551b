* launching die of the second-hop deck: strobe receive, relay and clock rebuild, PRBS7 from its SR latches

* The SR latches take the samplers' RZ outputs from the bench through a source resistance, timed on
* this die's own clk_e and clk_o. srxen enables the front end on the strobe relay's nested Rx coil.
.subckt die_launch
+ tx_p tx_n txr_p txr_n txr_mp txr_mn
+ srx_p srx_n srx_mp srx_mn srxt_p srxt_n stx_p stx_n stxr_p stxr_n stxr_mp stxr_mn
+ code[5] code[4] code[3] code[2] code[1] code[0]
+ tau[1] tau[0] rst q_e qb_e q_o qb_o srxen vdd_rx vdd_clk vdd_tx vdd_dqs vdd_nb vdd vss
+ strobe_trim=8

* strobe receive site, comparator with its spacing trims, and clock rebuild
xsfront srx_p srx_n srx_mp srx_mn vdd_dqs sinp sinn vdd_dqs vss rx_frontend
xsidle_tx vss vss vss srxt_p srxt_n vdd_dqs vss tx_hbridge
xdqs sinp sinn rst tau[1] tau[0] spulse strobe strobeb vdd_dqs vss dqs_path code={strobe_trim}

* strobe relay, pulse by pulse from the comparator
xsbridge spulse vss vdd_dqs stx_p stx_n vdd_dqs vss tx_hbridge
xsidle_rx stxr_p stxr_n stxr_mp stxr_mn srxen stxr_ip stxr_in vdd_dqs vss rx_frontend

* DQ3 delay line and sampler clocks
xline strobe dclk code[5] code[4] code[3] code[2] code[1] code[0] vdd_clk vss dly_line
xsplit dclk clk_e clk_o vdd_clk vss clk_split

* the samplers' clock pins: tail gate and the four reset gates of each, drain and source tied
Nsclk_e_n vss clk_e vss vss nmos_lvt l=20n nfin=8 asej='8 * 0.92e-15' adej='8 * 0.92e-15' psej='8 * 0.122e-6' pdej='8 * 0.122e-6'
Nsclk_e_p vdd_rx clk_e vdd_rx vdd_rx pmos_lvt l=20n nfin=10 asej='10 * 0.92e-15' adej='10 * 0.92e-15' psej='10 * 0.122e-6' pdej='10 * 0.122e-6'
Nsclk_o_n vss clk_o vss vss nmos_lvt l=20n nfin=8 asej='8 * 0.92e-15' adej='8 * 0.92e-15' psej='8 * 0.122e-6' pdej='8 * 0.122e-6'
Nsclk_o_p vdd_rx clk_o vdd_rx vdd_rx pmos_lvt l=20n nfin=10 asej='10 * 0.92e-15' adej='10 * 0.92e-15' psej='10 * 0.122e-6' pdej='10 * 0.122e-6'

* SR latches, RZ to NRZ, and the deserialiser inputs they drive
xsr_e q_e qb_e d_e db_e vdd_rx vss rx_srlatch
xsr_o q_o qb_o d_o db_o vdd_rx vss rx_srlatch
xgear_e clk_e d_e vdd vss flop_pins
xgear_o clk_o d_o vdd vss flop_pins

* first stages of the other seven delay lines, one inverter of seven
Nload_p load strobe vdd_nb vdd_nb pmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6' m=7
Nload_n load strobe vss vss nmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6' m=7

* divide-by-eight first stage: only its clock pin loads the strobe; its D pin is held low here
xdiv strobe vss vdd vss flop_pins

* DQ3 launch: each bit leaves on the opposite edge, one UI after its latch took it
xpulse d_o d_e clk_e vdd_tx tau[1] tau[0] up dn vdd_tx vss tx_pulse
xbridge up dn vdd_tx tx_p tx_n vdd_tx vss tx_hbridge
* the transmitting site's Rx coil held in receive damping, so it cannot ring
xidle_rx txr_p txr_n txr_mp txr_mn vdd_rx txr_ip txr_in vdd_rx vss rx_frontend

* wire loads
cw_clk_e clk_e vss {0.15f*wire_scale}
cw_clk_o clk_o vss {0.15f*wire_scale}
cw_q_e q_e vss {0.15f*wire_scale}
cw_qb_e qb_e vss {0.15f*wire_scale}
cw_q_o q_o vss {0.15f*wire_scale}
cw_qb_o qb_o vss {0.15f*wire_scale}
cw_d_e d_e vss {0.15f*wire_scale}
cw_db_e db_e vss {0.15f*wire_scale}
cw_d_o d_o vss {0.15f*wire_scale}
cw_db_o db_o vss {0.15f*wire_scale}
cw_sinp sinp vss {0.15f*wire_scale}
cw_sinn sinn vss {0.15f*wire_scale}
cw_spulse spulse vss {0.15f*wire_scale}
cw_strobe strobe vss {0.15f*wire_scale}
cw_strobeb strobeb vss {0.15f*wire_scale}
cw_dclk dclk vss {0.15f*wire_scale}
cw_load load vss {0.15f*wire_scale} m=7
cw_up up vss {0.15f*wire_scale}
cw_dn dn vss {0.15f*wire_scale}
cw_txr_ip txr_ip vss {0.15f*wire_scale}
cw_txr_in txr_in vss {0.15f*wire_scale}
cw_stxr_ip stxr_ip vss {0.15f*wire_scale}
cw_stxr_in stxr_in vss {0.15f*wire_scale}
.ends die_launch
