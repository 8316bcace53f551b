* strobe delay line, 64 codes

.subckt dly_line in out code[5] code[4] code[3] code[2] code[1] code[0] vdd vss

* There is no decode. Bit k of the code drives the loads of 2^k fins on both nodes of every stage,
* so each node's switched fins equal the code and a step never takes load off any node.
* Each bit is a load net of 32 x 2^k fins of source and drain, fed from a static register.

* input inverter, 2 + 2 fins of strobe load a line
Nin_p a0 in vdd vdd pmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6'
Nin_n a0 in vss vss nmos_lvt l=20n nfin=2 asej='2 * 0.92e-15' adej='2 * 0.92e-15' psej='2 * 0.122e-6' pdej='2 * 0.122e-6'

* first eight stages, on the inverted strobe
Xstage0 a0 t1 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage1 t1 t2 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage2 t2 t3 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage3 t3 t4 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage4 t4 t5 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage5 t5 t6 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage6 t6 t7 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage7 t7 t8 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage

* Invert halfway, so that the last eight stages pass each edge of the strobe with the other
* polarity; what a stage adds to rising edges more than to falling ones then cancels in pairs.
* 4 fins load t8 like a stage input.
Nhalf_p h1 t8 vdd vdd pmos_lvt l=20n nfin=4 asej='4 * 0.92e-15' adej='4 * 0.92e-15' psej='4 * 0.122e-6' pdej='4 * 0.122e-6'
Nhalf_n h1 t8 vss vss nmos_lvt l=20n nfin=4 asej='4 * 0.92e-15' adej='4 * 0.92e-15' psej='4 * 0.122e-6' pdej='4 * 0.122e-6'

* last eight stages
Xstage8 h1 t9 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage9 t9 t10 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage10 t10 t11 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage11 t11 t12 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage12 t12 t13 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage13 t13 t14 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage14 t14 t15 code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage
Xstage15 t15 out code[5] code[4] code[3] code[2] code[1] code[0] vdd vss dly_stage

* wire loads; the stages carry those of their own outputs
Cwire_a0 a0 vss {0.15f*wire_scale}
Cwire_h1 h1 vss {0.15f*wire_scale}
.ends dly_line
