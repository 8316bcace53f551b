* strobe comparator with its two spacing trims

* The pulse that ends the high phase passes xtrim_hi at the die's code, the other pulse passes
* xtrim_lo held at mid-code. The code is a subcircuit parameter, and a parameter cannot pick a
* net, so each code bit is tied to its rail through 1 ohm, with 1 Tohm to the other rail.
.subckt dqs_path inp inn rst tau[1] tau[0] pulse clk clkb vdd vss code=8
xhyst inp inn rst tau[1] tau[0] trimmed_hi trimmed_lo fire_hi fire_lo pulse clk clkb vdd vss
+ dqs_hyst
xtrim_hi fire_hi trim[3] trim[2] trim[1] trim[0] trimmed_hi vdd vss dqs_trim
xtrim_lo fire_lo vdd vss vss vss trimmed_lo vdd vss dqs_trim

* code ties
rtie3_h trim[3] vdd {res_scale*(1 + 1e12*(1 - floor(code/8) + 2*floor(code/16)))}
rtie3_l trim[3] vss {res_scale*(1 + 1e12*(floor(code/8) - 2*floor(code/16)))}
rtie2_h trim[2] vdd {res_scale*(1 + 1e12*(1 - floor(code/4) + 2*floor(code/8)))}
rtie2_l trim[2] vss {res_scale*(1 + 1e12*(floor(code/4) - 2*floor(code/8)))}
rtie1_h trim[1] vdd {res_scale*(1 + 1e12*(1 - floor(code/2) + 2*floor(code/4)))}
rtie1_l trim[1] vss {res_scale*(1 + 1e12*(floor(code/2) - 2*floor(code/4)))}
rtie0_h trim[0] vdd {res_scale*(1 + 1e12*(1 - code + 2*floor(code/2)))}
rtie0_l trim[0] vss {res_scale*(1 + 1e12*(code - 2*floor(code/2)))}
.ends dqs_path
