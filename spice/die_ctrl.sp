* controller die: DQ3 and strobe transmitters

.subckt die_ctrl
+ tx_p tx_n txr_p txr_n txr_mp txr_mn stx_p stx_n stxr_p stxr_n stxr_mp stxr_mn
+ clk d_even d_odd tau[1] tau[0]
+ vdd_tx vdd_dqs vss

* DQ3, half-rate data from the controller's serialiser
xpulse d_even d_odd clk vdd_tx tau[1] tau[0] up dn vdd_tx vss tx_pulse
xbridge up dn vdd_tx tx_p tx_n vdd_tx vss tx_hbridge
* the transmitting site's Rx coil held in receive damping, so it cannot ring
xidle_rx txr_p txr_n txr_mp txr_mn vdd_tx txr_ip txr_in vdd_tx vss rx_frontend

* strobe: one pulse of the same polarity on every clock edge
xspulse vdd_dqs vdd_dqs clk vdd_dqs tau[1] tau[0] sup sdn vdd_dqs vss tx_pulse
xsbridge sup sdn vdd_dqs stx_p stx_n vdd_dqs vss tx_hbridge
xsidle_rx stxr_p stxr_n stxr_mp stxr_mn vss stxr_ip stxr_in vdd_dqs vss rx_frontend

* wire loads
cw_up up vss {0.15f*wire_scale}
cw_dn dn vss {0.15f*wire_scale}
cw_txr_ip txr_ip vss {0.15f*wire_scale}
cw_txr_in txr_in vss {0.15f*wire_scale}
cw_sup sup vss {0.15f*wire_scale}
cw_sdn sdn vss {0.15f*wire_scale}
cw_stxr_ip stxr_ip vss {0.15f*wire_scale}
cw_stxr_in stxr_in vss {0.15f*wire_scale}
.ends die_ctrl
