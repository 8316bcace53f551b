* receiving die: DQ3 and strobe receive, line and sampler clocks, shared by the lane and the second-hop deck

* The nets the benches read (inp, clk_e, d_e, strobe, spulse, sinp and their pairs) are ports, so
* they keep their names one level up. vdd_tx feeds the DQ receive site's nested idle Tx bridge.
.subckt die_receive
+ rx_p rx_n rx_mp rx_mn rxt_p rxt_n srx_p srx_n srx_mp srx_mn srxt_p srxt_n
+ code[5] code[4] code[3] code[2] code[1] code[0]
+ te[5] te[4] te[3] te[2] te[1] te[0] to[5] to[4] to[3] to[2] to[1] to[0]
+ tau[1] tau[0] rst inp inn clk_e clk_o d_e d_o sinp sinn spulse strobe
+ vdd_rx vdd_clk vdd_tx vdd_dqs vdd_nb vdd vss strobe_trim=8

* DQ receive site: front end on, nested Tx coil idle
xfront rx_p rx_n rx_mp rx_mn vdd_rx inp inn vdd_rx vss rx_frontend
xidle_tx vss vss vss rxt_p rxt_n vdd_tx vss tx_hbridge

* even and odd samplers with their trims
xsamp_e inp inn clk_e trim_ep trim_en q_e qb_e vdd_rx vss rx_sampler
xtrim_e te[5] te[4] te[3] te[2] te[1] te[0] trim_ep trim_en vdd_rx vss rx_trim
xsr_e q_e qb_e d_e db_e vdd_rx vss rx_srlatch
xsamp_o inp inn clk_o trim_op trim_on q_o qb_o vdd_rx vss rx_sampler
xtrim_o to[5] to[4] to[3] to[2] to[1] to[0] trim_op trim_on vdd_rx vss rx_trim
xsr_o q_o qb_o d_o db_o vdd_rx vss rx_srlatch

* deserialiser inputs: the first flip-flops' pin gates (spice/flop_pins.sp says why)
xgear_e clk_e d_e vdd vss flop_pins
xgear_o clk_o d_o vdd vss flop_pins

* strobe receive site, comparator with its spacing trims, and clock rebuild
xsfront srx_p srx_n srx_mp srx_mn vdd_dqs sinp sinn vdd_dqs vss rx_frontend
xsidle_tx vss vss vss srxt_p srxt_n vdd_dqs vss tx_hbridge
xdqs sinp sinn rst tau[1] tau[0] spulse strobe strobeb vdd_dqs vss dqs_path code={strobe_trim}

* DQ3 delay line and sampler clocks
xline strobe dclk code[5] code[4] code[3] code[2] code[1] code[0] vdd_clk vss dly_line
xsplit dclk clk_e clk_o vdd_clk vss clk_split

* first stages of the other seven delay lines, one inverter of seven
Nload_p load strobe vdd_nb vdd_nb pmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6' m=7
Nload_n load strobe vss vss nmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6' m=7

* divide-by-eight first stage: only its clock pin loads the strobe; its D pin is held low here
xdiv strobe vss vdd vss flop_pins

* wire loads
cw_inp inp vss {0.15f*wire_scale}
cw_inn inn vss {0.15f*wire_scale}
cw_clk_e clk_e vss {0.15f*wire_scale}
cw_clk_o clk_o vss {0.15f*wire_scale}
cw_trim_ep trim_ep vss {0.15f*wire_scale}
cw_trim_en trim_en vss {0.15f*wire_scale}
cw_q_e q_e vss {0.15f*wire_scale}
cw_qb_e qb_e vss {0.15f*wire_scale}
cw_d_e d_e vss {0.15f*wire_scale}
cw_db_e db_e vss {0.15f*wire_scale}
cw_trim_op trim_op vss {0.15f*wire_scale}
cw_trim_on trim_on vss {0.15f*wire_scale}
cw_q_o q_o vss {0.15f*wire_scale}
cw_qb_o qb_o vss {0.15f*wire_scale}
cw_d_o d_o vss {0.15f*wire_scale}
cw_db_o db_o vss {0.15f*wire_scale}
cw_sinp sinp vss {0.15f*wire_scale}
cw_sinn sinn vss {0.15f*wire_scale}
cw_spulse spulse vss {0.15f*wire_scale}
cw_strobe strobe vss {0.15f*wire_scale}
cw_strobeb strobeb vss {0.15f*wire_scale}
cw_dclk dclk vss {0.15f*wire_scale}
cw_load load vss {0.15f*wire_scale} m=7
.ends die_receive

* sampling die of the second-hop deck: the receiving die alone, its nets named as in die_relay
.subckt die_sample
+ rx_p rx_n rx_mp rx_mn rxt_p rxt_n srx_p srx_n srx_mp srx_mn srxt_p srxt_n
+ code[5] code[4] code[3] code[2] code[1] code[0]
+ te[5] te[4] te[3] te[2] te[1] te[0] to[5] to[4] to[3] to[2] to[1] to[0]
+ tau[1] tau[0] rst vdd_rx vdd_clk vdd_tx vdd_dqs vdd_nb vdd vss strobe_trim=8
xreceive rx_p rx_n rx_mp rx_mn rxt_p rxt_n srx_p srx_n srx_mp srx_mn srxt_p srxt_n
+ code[5] code[4] code[3] code[2] code[1] code[0]
+ te[5] te[4] te[3] te[2] te[1] te[0] to[5] to[4] to[3] to[2] to[1] to[0]
+ tau[1] tau[0] rst inp inn clk_e clk_o d_e d_o sinp sinn spulse strobe
+ vdd_rx vdd_clk vdd_tx vdd_dqs vdd_nb vdd vss die_receive strobe_trim={strobe_trim}
.ends die_sample
