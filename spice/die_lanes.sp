* the seven other DQ transmitters of a die, as one transmitter of seven

* An H-bridge draws the same supply current for either polarity, so the seven share one data
* stream and one driver of seven times the size (tx_pulse_x7 and tx_hbridge_x7, made from the
* cells with m=7 on every element by the bench). The lane deck hangs the seven coils in parallel
* on its output.
.subckt die_lanes coil_p coil_n nbclk nbe nbo tau[1] tau[0] vdd vss
xpulse nbe nbo nbclk vdd tau[1] tau[0] up dn vdd vss tx_pulse_x7
xbridge up dn vdd coil_p coil_n vdd vss tx_hbridge_x7

* wire loads
cw_up up vss {0.15f*wire_scale} m=7
cw_dn dn vss {0.15f*wire_scale} m=7
.ends die_lanes
