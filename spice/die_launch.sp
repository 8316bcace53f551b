* launching die of the second-hop deck: strobe receive, relay and clock rebuild, PRBS7 from flip-flops

.subckt die_launch
+ tx_p tx_n txr_p txr_n txr_mp txr_mn
+ srx_p srx_n srx_mp srx_mn srxt_p srxt_n stx_p stx_n stxr_p stxr_n stxr_mp stxr_mn
+ code[5] code[4] code[3] code[2] code[1] code[0]
+ tau[1] tau[0] rst launch_e launch_o vdd_clk vdd_tx vdd_dqs vdd_nb vdd vss

* strobe receive site, comparator and clock rebuild
xsfront srx_p srx_n srx_mp srx_mn vdd_dqs sinp sinn vdd_dqs vss rx_frontend
xsidle_tx vss vss vss srxt_p srxt_n vdd_dqs vss tx_hbridge
xhyst sinp sinn rst tau[1] tau[0] spulse strobe strobeb vdd_dqs vss dqs_hyst

* strobe relay, pulse by pulse from the comparator
xsbridge spulse vss vdd_dqs stx_p stx_n vdd_dqs vss tx_hbridge
xsidle_rx stxr_p stxr_n stxr_mp stxr_mn vss stxr_ip stxr_in vdd_dqs vss rx_frontend

* DQ3 delay line and launch clocks
xline strobe dclk code[5] code[4] code[3] code[2] code[1] code[0] vdd_clk vss dly_line
xsplit dclk clk_e clk_o vdd_clk vss clk_split

* first stages of the other seven delay lines, one inverter of seven
Nload_p load strobe vdd_nb vdd_nb pmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6' m=7
Nload_n load strobe vss vss nmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6' m=7

* divide-by-eight first stage: only its clock pin loads the strobe; its D pin is held low here
xdiv strobe vss vdd vss flop_pins

* PRBS7 launch flip-flops in place of the samplers' SR latches, clocked as the samplers are.
* The kit cell gives QN, so its D carries the inverted bit and d_e, d_o carry the bit itself.
xflop_e vss vdd_tx clk_e launch_e d_e DFFHQNx1_ASAP7_75t_L
xflop_o vss vdd_tx clk_o launch_o d_o DFFHQNx1_ASAP7_75t_L

* DQ3 launch: each bit leaves on the opposite edge, one UI after its flip-flop took it
xpulse d_o d_e clk_e vdd_tx tau[1] tau[0] up dn vdd_tx vss tx_pulse
xbridge up dn vdd_tx tx_p tx_n vdd_tx vss tx_hbridge
* the transmitting site's Rx coil held in receive damping, so it cannot ring
xidle_rx txr_p txr_n txr_mp txr_mn vdd_tx txr_ip txr_in vdd_tx vss rx_frontend

* wire loads
cw_clk_e clk_e vss {0.15f*wire_scale}
cw_clk_o clk_o vss {0.15f*wire_scale}
cw_launch_e launch_e vss {0.15f*wire_scale}
cw_launch_o launch_o vss {0.15f*wire_scale}
cw_d_e d_e vss {0.15f*wire_scale}
cw_d_o d_o vss {0.15f*wire_scale}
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
