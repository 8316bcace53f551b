* transmitting die above the lane: one pulse transmitter on the lane's site and its nested Rx coil

.subckt die_aggressor d_even d_odd clk tau[1] tau[0] tx_p tx_n txr_p txr_n txr_mp txr_mn rxen vdd vss
xpulse d_even d_odd clk vdd tau[1] tau[0] up dn vdd vss tx_pulse
xbridge up dn vdd tx_p tx_n vdd vss tx_hbridge
* nested Rx coil: damped with rxen high, cut at its middle turn with rxen low
xidle_rx txr_p txr_n txr_mp txr_mn rxen txr_ip txr_in vdd vss rx_frontend
cw_up up vss {0.15f*wire_scale}
cw_dn dn vss {0.15f*wire_scale}
cw_txr_ip txr_ip vss {0.15f*wire_scale}
cw_txr_in txr_in vss {0.15f*wire_scale}
.ends die_aggressor
