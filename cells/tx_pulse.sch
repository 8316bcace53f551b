v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 serialiser, one pulse of tau on up or dn at every clock edge} -300 -480 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=d_even}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=d_odd}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=txen}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=tau[1:0]}
C {opin.sym} -300 -300 0 0 {name=p6 lab=up}
C {opin.sym} -300 -280 0 0 {name=p7 lab=dn}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Mchain1p model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=stage1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins, also the mux's clk_b} -60 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 0 0 0 {name=Mchain1n model=nmos_lvt nfin=3}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {3 fins, also the mux's clk_b} 420 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 0 0 0 {name=Mchain2p model=pmos_lvt nfin=3}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=stage2}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
T {3 fins, all stages alike} 900 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 0 0 0 {name=Mchain2n model=nmos_lvt nfin=3}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
T {3 fins, all stages alike} 1380 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1920 0 0 0 {name=Mchain3p model=pmos_lvt nfin=3}
C {lab_pin.sym} 1940 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 1940 30 0 1 {name=l19 lab=stage3}
C {lab_pin.sym} 1940 0 0 1 {name=l20 lab=vdd}
T {3 fins, all stages alike} 1860 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 0 0 0 {name=Mchain3n model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=stage3}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vss}
T {3 fins, all stages alike} 2340 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 560 0 0 {name=Mchain4p model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=stage4}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=vdd}
T {3 fins, all stages alike} -60 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 560 0 0 {name=Mchain4n model=nmos_lvt nfin=3}
C {lab_pin.sym} 500 530 0 1 {name=l29 lab=stage4}
C {lab_pin.sym} 460 560 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 500 590 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 500 560 0 1 {name=l32 lab=vss}
T {3 fins, all stages alike} 420 450 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 560 0 0 {name=Mchain5p model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 940 560 0 0 {name=l34 lab=stage4}
C {lab_pin.sym} 980 590 0 1 {name=l35 lab=stage5}
C {lab_pin.sym} 980 560 0 1 {name=l36 lab=vdd}
T {p4 n4 evens the two widths} 900 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 560 0 0 {name=Mchain5n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1460 530 0 1 {name=l37 lab=stage5}
C {lab_pin.sym} 1420 560 0 0 {name=l38 lab=stage4}
C {lab_pin.sym} 1460 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1460 560 0 1 {name=l40 lab=vss}
T {p4 n4 evens the two widths} 1380 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1920 560 0 0 {name=Mstart_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1940 530 0 1 {name=l41 lab=clk}
C {lab_pin.sym} 1900 560 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1940 590 0 1 {name=l43 lab=clk_pass}
C {lab_pin.sym} 1940 560 0 1 {name=l44 lab=vss}
T {1 fin, slow so both edges launch together} 1860 450 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 560 0 0 {name=Mstart_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 530 0 1 {name=l45 lab=clk_pass}
C {lab_pin.sym} 2380 560 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2420 590 0 1 {name=l47 lab=clk}
C {lab_pin.sym} 2420 560 0 1 {name=l48 lab=vdd}
T {1 fin, slow so both edges launch together} 2340 450 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1120 0 0 {name=Mstartp model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1090 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l50 lab=clk_pass}
C {lab_pin.sym} 20 1150 0 1 {name=l51 lab=start_pass}
C {lab_pin.sym} 20 1120 0 1 {name=l52 lab=vdd}
T {p2 n3, rise matches chain2's} -60 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 1120 0 0 {name=Mstartn model=nmos_lvt nfin=3}
C {lab_pin.sym} 500 1090 0 1 {name=l53 lab=start_pass}
C {lab_pin.sym} 460 1120 0 0 {name=l54 lab=clk_pass}
C {lab_pin.sym} 500 1150 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 500 1120 0 1 {name=l56 lab=vss}
T {p2 n3, rise matches chain2's} 420 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 960 1120 0 0 {name=Mend_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 1090 0 1 {name=l57 lab=stage4}
C {lab_pin.sym} 940 1120 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 980 1150 0 1 {name=l59 lab=end_pass}
C {lab_pin.sym} 980 1120 0 1 {name=l60 lab=vss}
T {1 fin, late enough to even the widths} 900 1010 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1120 0 0 {name=Mend_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 1090 0 1 {name=l61 lab=end_pass}
C {lab_pin.sym} 1420 1120 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1460 1150 0 1 {name=l63 lab=stage4}
C {lab_pin.sym} 1460 1120 0 1 {name=l64 lab=vdd}
T {1 fin, late enough to even the widths} 1380 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1920 1120 0 0 {name=Mxa_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 1940 1090 0 1 {name=l65 lab=pulse_b}
C {lab_pin.sym} 1900 1120 0 0 {name=l66 lab=stage2}
C {lab_pin.sym} 1940 1150 0 1 {name=l67 lab=xnor_n1}
C {lab_pin.sym} 1940 1120 0 1 {name=l68 lab=vss}
T {3 fins, rising edge starts here} 1860 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 1120 0 0 {name=Mxbb_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 1090 0 1 {name=l69 lab=xnor_n1}
C {lab_pin.sym} 2380 1120 0 0 {name=l70 lab=stage5}
C {lab_pin.sym} 2420 1150 0 1 {name=l71 lab=xnor_foot}
C {lab_pin.sym} 2420 1120 0 1 {name=l72 lab=vss}
T {3 fins, mirror of the other stack} 2340 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1680 0 0 {name=Mxab_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 1650 0 1 {name=l73 lab=pulse_b}
C {lab_pin.sym} -20 1680 0 0 {name=l74 lab=start_pass}
C {lab_pin.sym} 20 1710 0 1 {name=l75 lab=xnor_n2}
C {lab_pin.sym} 20 1680 0 1 {name=l76 lab=vss}
T {3 fins, falling edge starts here} -60 1570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 1680 0 0 {name=Mxb_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 500 1650 0 1 {name=l77 lab=xnor_n2}
C {lab_pin.sym} 460 1680 0 0 {name=l78 lab=end_pass}
C {lab_pin.sym} 500 1710 0 1 {name=l79 lab=xnor_foot}
C {lab_pin.sym} 500 1680 0 1 {name=l80 lab=vss}
T {3 fins, mirror of the other stack} 420 1570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 1680 0 0 {name=Mxa_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 1650 0 1 {name=l81 lab=xnor_p1}
C {lab_pin.sym} 940 1680 0 0 {name=l82 lab=stage2}
C {lab_pin.sym} 980 1710 0 1 {name=l83 lab=pulse_b}
C {lab_pin.sym} 980 1680 0 1 {name=l84 lab=vdd}
T {4 fins, mirror of the other stack} 900 1570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1680 0 0 {name=Mxb_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1460 1650 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1420 1680 0 0 {name=l86 lab=end_pass}
C {lab_pin.sym} 1460 1710 0 1 {name=l87 lab=xnor_p1}
C {lab_pin.sym} 1460 1680 0 1 {name=l88 lab=vdd}
T {4 fins, falling edge ends here} 1380 1570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1920 1680 0 0 {name=Mxab_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1940 1650 0 1 {name=l89 lab=xnor_p2}
C {lab_pin.sym} 1900 1680 0 0 {name=l90 lab=start_pass}
C {lab_pin.sym} 1940 1710 0 1 {name=l91 lab=pulse_b}
C {lab_pin.sym} 1940 1680 0 1 {name=l92 lab=vdd}
T {4 fins, mirror of the other stack} 1860 1570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 1680 0 0 {name=Mxbb_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 2420 1650 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2380 1680 0 0 {name=l94 lab=stage5}
C {lab_pin.sym} 2420 1710 0 1 {name=l95 lab=xnor_p2}
C {lab_pin.sym} 2420 1680 0 1 {name=l96 lab=vdd}
T {4 fins, rising edge ends here} 2340 1570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2240 0 0 {name=Mfoot model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 2210 0 1 {name=l97 lab=xnor_foot}
C {lab_pin.sym} -20 2240 0 0 {name=l98 lab=txen}
C {lab_pin.sym} 20 2270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 2240 0 1 {name=l100 lab=vss}
T {16 fins, in series with both stacks} -60 2130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 2240 0 0 {name=Mhold model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 2210 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 460 2240 0 0 {name=l102 lab=txen}
C {lab_pin.sym} 500 2270 0 1 {name=l103 lab=pulse_b}
C {lab_pin.sym} 500 2240 0 1 {name=l104 lab=vdd}
T {static, holds pulse_b high while txen is low} 420 2130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 960 2240 0 0 {name=Meven_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 980 2210 0 1 {name=l105 lab=d_even}
C {lab_pin.sym} 940 2240 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 980 2270 0 1 {name=l107 lab=sel}
C {lab_pin.sym} 980 2240 0 1 {name=l108 lab=vss}
T {3 fins, its load on clk evens the launch} 900 2130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 2240 0 0 {name=Meven_p model=pmos_lvt nfin=3}
C {lab_pin.sym} 1460 2210 0 1 {name=l109 lab=sel}
C {lab_pin.sym} 1420 2240 0 0 {name=l110 lab=stage1}
C {lab_pin.sym} 1460 2270 0 1 {name=l111 lab=d_even}
C {lab_pin.sym} 1460 2240 0 1 {name=l112 lab=vdd}
T {3 fins, its load on stage1 evens the launch} 1380 2130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1920 2240 0 0 {name=Modd_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 1940 2210 0 1 {name=l113 lab=d_odd}
C {lab_pin.sym} 1900 2240 0 0 {name=l114 lab=stage1}
C {lab_pin.sym} 1940 2270 0 1 {name=l115 lab=sel}
C {lab_pin.sym} 1940 2240 0 1 {name=l116 lab=vss}
T {3 fins, its load on stage1 evens the launch} 1860 2130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 2240 0 0 {name=Modd_p model=pmos_lvt nfin=3}
C {lab_pin.sym} 2420 2210 0 1 {name=l117 lab=sel}
C {lab_pin.sym} 2380 2240 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 2420 2270 0 1 {name=l119 lab=d_odd}
C {lab_pin.sym} 2420 2240 0 1 {name=l120 lab=vdd}
T {3 fins, its load on clk evens the launch} 2340 2130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2800 0 0 {name=Mselbp model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2770 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l122 lab=sel}
C {lab_pin.sym} 20 2830 0 1 {name=l123 lab=sel_b}
C {lab_pin.sym} 20 2800 0 1 {name=l124 lab=vdd}
T {2 fins, settles before pulse_b falls} -60 2690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 2800 0 0 {name=Mselbn model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 2770 0 1 {name=l125 lab=sel_b}
C {lab_pin.sym} 460 2800 0 0 {name=l126 lab=sel}
C {lab_pin.sym} 500 2830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 500 2800 0 1 {name=l128 lab=vss}
T {2 fins, settles before pulse_b falls} 420 2690 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 2800 0 0 {name=Mup_pp model=pmos_lvt nfin=6}
C {lab_pin.sym} 980 2770 0 1 {name=l129 lab=up_mid}
C {lab_pin.sym} 940 2800 0 0 {name=l130 lab=pulse_b}
C {lab_pin.sym} 980 2830 0 1 {name=l131 lab=up}
C {lab_pin.sym} 980 2800 0 1 {name=l132 lab=vdd}
T {6 fins, drives the bridge input} 900 2690 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 2800 0 0 {name=Mup_ps model=pmos_lvt nfin=6}
C {lab_pin.sym} 1460 2770 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1420 2800 0 0 {name=l134 lab=sel_b}
C {lab_pin.sym} 1460 2830 0 1 {name=l135 lab=up_mid}
C {lab_pin.sym} 1460 2800 0 1 {name=l136 lab=vdd}
T {6 fins, as its series partner} 1380 2690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1920 2800 0 0 {name=Mup_np model=nmos_lvt nfin=3}
C {lab_pin.sym} 1940 2770 0 1 {name=l137 lab=up}
C {lab_pin.sym} 1900 2800 0 0 {name=l138 lab=pulse_b}
C {lab_pin.sym} 1940 2830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1940 2800 0 1 {name=l140 lab=vss}
T {3 fins, ends the pulse} 1860 2690 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 2800 0 0 {name=Mup_ns model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 2770 0 1 {name=l141 lab=up}
C {lab_pin.sym} 2380 2800 0 0 {name=l142 lab=sel_b}
C {lab_pin.sym} 2420 2830 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2420 2800 0 1 {name=l144 lab=vss}
T {3 fins, holds the output low} 2340 2690 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3360 0 0 {name=Mdn_pp model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 3330 0 1 {name=l145 lab=dn_mid}
C {lab_pin.sym} -20 3360 0 0 {name=l146 lab=pulse_b}
C {lab_pin.sym} 20 3390 0 1 {name=l147 lab=dn}
C {lab_pin.sym} 20 3360 0 1 {name=l148 lab=vdd}
T {6 fins, drives the bridge input} -60 3250 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 3360 0 0 {name=Mdn_ps model=pmos_lvt nfin=6}
C {lab_pin.sym} 500 3330 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 460 3360 0 0 {name=l150 lab=sel}
C {lab_pin.sym} 500 3390 0 1 {name=l151 lab=dn_mid}
C {lab_pin.sym} 500 3360 0 1 {name=l152 lab=vdd}
T {6 fins, as its series partner} 420 3250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 960 3360 0 0 {name=Mdn_np model=nmos_lvt nfin=3}
C {lab_pin.sym} 980 3330 0 1 {name=l153 lab=dn}
C {lab_pin.sym} 940 3360 0 0 {name=l154 lab=pulse_b}
C {lab_pin.sym} 980 3390 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 980 3360 0 1 {name=l156 lab=vss}
T {3 fins, ends the pulse} 900 3250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 3360 0 0 {name=Mdn_ns model=nmos_lvt nfin=3}
C {lab_pin.sym} 1460 3330 0 1 {name=l157 lab=dn}
C {lab_pin.sym} 1420 3360 0 0 {name=l158 lab=sel}
C {lab_pin.sym} 1460 3390 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1460 3360 0 1 {name=l160 lab=vss}
T {3 fins, holds the output low} 1380 3250 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1920 3360 0 0 {name=Mtau0a model=pmos_lvt nfin=42}
C {lab_pin.sym} 1940 3330 0 1 {name=l161 lab=tau[0]}
C {lab_pin.sym} 1900 3360 0 0 {name=l162 lab=stage3}
C {lab_pin.sym} 1940 3390 0 1 {name=l163 lab=tau[0]}
C {lab_pin.sym} 1940 3360 0 1 {name=l164 lab=vdd}
T {tap bit 0, +12 ps typical while tau[0] is high} 1860 3250 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 3360 0 0 {name=Mtau0b model=pmos_lvt nfin=35}
C {lab_pin.sym} 2420 3330 0 1 {name=l165 lab=tau[0]}
C {lab_pin.sym} 2380 3360 0 0 {name=l166 lab=stage4}
C {lab_pin.sym} 2420 3390 0 1 {name=l167 lab=tau[0]}
C {lab_pin.sym} 2420 3360 0 1 {name=l168 lab=vdd}
T {tap bit 0, smaller so both widths agree} 2340 3250 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3920 0 0 {name=Mtau1a model=pmos_lvt nfin=59}
C {lab_pin.sym} 20 3890 0 1 {name=l169 lab=tau[1]}
C {lab_pin.sym} -20 3920 0 0 {name=l170 lab=stage3}
C {lab_pin.sym} 20 3950 0 1 {name=l171 lab=tau[1]}
C {lab_pin.sym} 20 3920 0 1 {name=l172 lab=vdd}
T {tap bit 1, +16 ps typical while tau[1] is high} -60 3810 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 3920 0 0 {name=Mtau1b model=pmos_lvt nfin=49}
C {lab_pin.sym} 500 3890 0 1 {name=l173 lab=tau[1]}
C {lab_pin.sym} 460 3920 0 0 {name=l174 lab=stage4}
C {lab_pin.sym} 500 3950 0 1 {name=l175 lab=tau[1]}
C {lab_pin.sym} 500 3920 0 1 {name=l176 lab=vdd}
T {tap bit 1, smaller so both widths agree} 420 3810 0 0 0.2 0.2 {}
C {capa.sym} 0 5040 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5010 0 1 {name=l177 lab=clk_pass}
C {lab_pin.sym} 0 5070 0 1 {name=l178 lab=vss}
C {capa.sym} 120 5040 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 120 5010 0 1 {name=l179 lab=dn_mid}
C {lab_pin.sym} 120 5070 0 1 {name=l180 lab=vss}
C {capa.sym} 240 5040 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 5010 0 1 {name=l181 lab=end_pass}
C {lab_pin.sym} 240 5070 0 1 {name=l182 lab=vss}
C {capa.sym} 360 5040 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 5010 0 1 {name=l183 lab=pulse_b}
C {lab_pin.sym} 360 5070 0 1 {name=l184 lab=vss}
C {capa.sym} 480 5040 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5010 0 1 {name=l185 lab=sel}
C {lab_pin.sym} 480 5070 0 1 {name=l186 lab=vss}
C {capa.sym} 600 5040 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 5010 0 1 {name=l187 lab=sel_b}
C {lab_pin.sym} 600 5070 0 1 {name=l188 lab=vss}
C {capa.sym} 720 5040 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 5010 0 1 {name=l189 lab=stage1}
C {lab_pin.sym} 720 5070 0 1 {name=l190 lab=vss}
C {capa.sym} 840 5040 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 5010 0 1 {name=l191 lab=stage2}
C {lab_pin.sym} 840 5070 0 1 {name=l192 lab=vss}
C {capa.sym} 960 5040 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 5010 0 1 {name=l193 lab=stage3}
C {lab_pin.sym} 960 5070 0 1 {name=l194 lab=vss}
C {capa.sym} 1080 5040 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 5010 0 1 {name=l195 lab=stage4}
C {lab_pin.sym} 1080 5070 0 1 {name=l196 lab=vss}
C {capa.sym} 1200 5040 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1200 5010 0 1 {name=l197 lab=stage5}
C {lab_pin.sym} 1200 5070 0 1 {name=l198 lab=vss}
C {capa.sym} 1320 5040 0 0 {name=C12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1320 5010 0 1 {name=l199 lab=start_pass}
C {lab_pin.sym} 1320 5070 0 1 {name=l200 lab=vss}
C {capa.sym} 0 5200 0 0 {name=C13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5170 0 1 {name=l201 lab=up_mid}
C {lab_pin.sym} 0 5230 0 1 {name=l202 lab=vss}
C {capa.sym} 120 5200 0 0 {name=C14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 120 5170 0 1 {name=l203 lab=xnor_foot}
C {lab_pin.sym} 120 5230 0 1 {name=l204 lab=vss}
C {capa.sym} 240 5200 0 0 {name=C15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 5170 0 1 {name=l205 lab=xnor_n1}
C {lab_pin.sym} 240 5230 0 1 {name=l206 lab=vss}
C {capa.sym} 360 5200 0 0 {name=C16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 5170 0 1 {name=l207 lab=xnor_n2}
C {lab_pin.sym} 360 5230 0 1 {name=l208 lab=vss}
C {capa.sym} 480 5200 0 0 {name=C17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5170 0 1 {name=l209 lab=xnor_p1}
C {lab_pin.sym} 480 5230 0 1 {name=l210 lab=vss}
C {capa.sym} 600 5200 0 0 {name=C18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 5170 0 1 {name=l211 lab=xnor_p2}
C {lab_pin.sym} 600 5230 0 1 {name=l212 lab=vss}
