* Input pins of the kit flip-flop DFFHQNx1_ASAP7_75t_L, as the gates that load them.
* The lane's flip-flops (the deserialiser's first bits and the divide-by-eight) load the
* sampler clocks, the latch outputs and the strobe; nothing in the lane reads their outputs.
* The kit cell's extracted latches collapse ngspice's time step when they toggle (a strobe deck
* at the fast corner stalled with them and ran 34 % faster without them), so its pin gates stand in.

.subckt flop_pins clk d vdd vss
* CLK: the cell's first clock inverter, 2 + 2 fins (M0, M12 of the kit netlist)
Nclk_p clkn clk vdd vdd pmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6'
Nclk_n clkn clk vss vss nmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6'
* D: the cell's input gates, 3 + 3 fins (M2, M14), drawn as an inverter of the same gate area
Nd_p dn d vdd vdd pmos_lvt l=20n nfin=3 asej='3 * 0.92e-15' adej='3 * 0.92e-15' psej='3 * 0.122e-6' pdej='3 * 0.122e-6'
Nd_n dn d vss vss nmos_lvt l=20n nfin=3 asej='3 * 0.92e-15' adej='3 * 0.92e-15' psej='3 * 0.122e-6' pdej='3 * 0.122e-6'
* the inner nodes carry the cell's own wiring, about 0.6 fF each
Cclkn clkn vss {0.6f*cap_scale}
Cdn dn vss {0.6f*cap_scale}
.ends flop_pins
