* repeater die: the receiving die, with DQ3 and strobe relayed to the die above

.subckt die_relay
+ rx_p rx_n rx_mp rx_mn rxt_p rxt_n tx_p tx_n txr_p txr_n txr_mp txr_mn
+ srx_p srx_n srx_mp srx_mn srxt_p srxt_n stx_p stx_n stxr_p stxr_n stxr_mp stxr_mn
+ code[5] code[4] code[3] code[2] code[1] code[0]
+ te[5] te[4] te[3] te[2] te[1] te[0] to[5] to[4] to[3] to[2] to[1] to[0]
+ tau[1] tau[0] rst vdd_rx vdd_clk vdd_tx vdd_dqs vdd_nb vdd vss strobe_trim=8

* DQ3 and strobe receive, line and sampler clocks
xreceive rx_p rx_n rx_mp rx_mn rxt_p rxt_n srx_p srx_n srx_mp srx_mn srxt_p srxt_n
+ code[5] code[4] code[3] code[2] code[1] code[0]
+ te[5] te[4] te[3] te[2] te[1] te[0] to[5] to[4] to[3] to[2] to[1] to[0]
+ tau[1] tau[0] rst inp inn clk_e clk_o d_e d_o sinp sinn spulse strobe
+ vdd_rx vdd_clk vdd_tx vdd_dqs vdd_nb vdd vss die_receive strobe_trim={strobe_trim}

* strobe relay, one pulse of the die's tau per comparator pulse
xsbridge spulse vss vdd_dqs stx_p stx_n vdd_dqs vss tx_hbridge
xsidle_rx stxr_p stxr_n stxr_mp stxr_mn vss stxr_ip stxr_in vdd_dqs vss rx_frontend

* DQ3 relay: each decision leaves on the opposite edge, one UI after it was taken
xpulse d_o d_e clk_e vdd_tx tau[1] tau[0] up dn vdd_tx vss tx_pulse
xbridge up dn vdd_tx tx_p tx_n vdd_tx vss tx_hbridge
* the transmitting site's Rx coil held in receive damping, so it cannot ring
xidle_rx txr_p txr_n txr_mp txr_mn vdd_rx txr_ip txr_in vdd_rx vss rx_frontend

* wire loads
cw_up up vss {0.15f*wire_scale}
cw_dn dn vss {0.15f*wire_scale}
cw_txr_ip txr_ip vss {0.15f*wire_scale}
cw_txr_in txr_in vss {0.15f*wire_scale}
cw_stxr_ip stxr_ip vss {0.15f*wire_scale}
cw_stxr_in stxr_in vss {0.15f*wire_scale}
.ends die_relay
