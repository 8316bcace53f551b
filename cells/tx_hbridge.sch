v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {H-bridge coil driver, idling through about 70 ohm a side} -300 -480 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=dn}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=txen}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=coil_p}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=coil_n}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=Mup_nand_na model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=up_set_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=up_stack}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {16 and 12 fins, the input pair} -60 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 0 0 0 {name=Mup_nand_nb model=nmos_lvt nfin=16}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=up_stack}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=txen}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {16 fins, txen, as wide as the input} 420 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 0 0 0 {name=Mup_nand_pa model=pmos_lvt nfin=12}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=up_set_b}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
T {16 and 12 fins, the input pair} 900 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 0 0 0 {name=Mup_nand_pb model=pmos_lvt nfin=12}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=txen}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=up_set_b}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vdd}
T {12 fins, txen, as the input} 1380 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1920 0 0 0 {name=Mup_low_p model=pmos_lvt nfin=90}
C {lab_pin.sym} 1940 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=up_set_b}
C {lab_pin.sym} 1940 30 0 1 {name=l19 lab=up_low_gate}
C {lab_pin.sym} 1940 0 0 1 {name=l20 lab=vdd}
T {90 fins, turns the low side on, fanout 4} 1860 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 0 0 0 {name=Mup_low_n model=nmos_lvt nfin=60}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=up_low_gate}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=up_set_b}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vss}
T {60 fins, turns the low side off} 2340 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 560 0 0 {name=Mup_high_p model=pmos_lvt nfin=100}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l26 lab=up_low_gate}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=up_high_gate}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=vdd}
T {100 fins, turns the high side off, fanout 5} -60 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 560 0 0 {name=Mup_high_n model=nmos_lvt nfin=95}
C {lab_pin.sym} 500 530 0 1 {name=l29 lab=up_high_gate}
C {lab_pin.sym} 460 560 0 0 {name=l30 lab=up_low_gate}
C {lab_pin.sym} 500 590 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 500 560 0 1 {name=l32 lab=vss}
T {95 fins, turns the high side on, fanout 5} 420 450 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 560 0 0 {name=Mup_high model=pmos_lvt nfin=600}
C {lab_pin.sym} 980 530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 940 560 0 0 {name=l34 lab=up_high_gate}
C {lab_pin.sym} 980 590 0 1 {name=l35 lab=coil_p}
C {lab_pin.sym} 980 560 0 1 {name=l36 lab=vdd}
T {high side, 18 ohm at slow} 900 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 560 0 0 {name=Mup_low model=nmos_lvt nfin=400}
C {lab_pin.sym} 1460 530 0 1 {name=l37 lab=coil_n}
C {lab_pin.sym} 1420 560 0 0 {name=l38 lab=up_low_gate}
C {lab_pin.sym} 1460 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1460 560 0 1 {name=l40 lab=vss}
T {low side, 18 ohm at slow} 1380 450 0 0 0.2 0.2 {}
C {res.sym} 1920 560 0 0 {name=Ridle_p value="\{30*res_scale\}"}
C {lab_pin.sym} 1920 530 0 1 {name=l41 lab=coil_p}
C {lab_pin.sym} 1920 590 0 1 {name=l42 lab=idle_p_switch}
T {idle, with its switch 70 ohm a side, 90 at slow} 1860 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 560 0 0 {name=Midle_p model=nmos_lvt nfin=160}
C {lab_pin.sym} 2420 530 0 1 {name=l43 lab=idle_p_switch}
C {lab_pin.sym} 2380 560 0 0 {name=l44 lab=up_high_gate}
C {lab_pin.sym} 2420 590 0 1 {name=l45 lab=idle_common}
C {lab_pin.sym} 2420 560 0 1 {name=l46 lab=vss}
T {160 fins, 45 ohm at slow, off while its side drives} 2340 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1120 0 0 {name=Mdn_nand_na model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 1090 0 1 {name=l47 lab=dn_set_b}
C {lab_pin.sym} -20 1120 0 0 {name=l48 lab=dn}
C {lab_pin.sym} 20 1150 0 1 {name=l49 lab=dn_stack}
C {lab_pin.sym} 20 1120 0 1 {name=l50 lab=vss}
T {16 and 12 fins, the input pair} -60 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 1120 0 0 {name=Mdn_nand_nb model=nmos_lvt nfin=16}
C {lab_pin.sym} 500 1090 0 1 {name=l51 lab=dn_stack}
C {lab_pin.sym} 460 1120 0 0 {name=l52 lab=txen}
C {lab_pin.sym} 500 1150 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 500 1120 0 1 {name=l54 lab=vss}
T {16 fins, txen, as wide as the input} 420 1010 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 1120 0 0 {name=Mdn_nand_pa model=pmos_lvt nfin=12}
C {lab_pin.sym} 980 1090 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 940 1120 0 0 {name=l56 lab=dn}
C {lab_pin.sym} 980 1150 0 1 {name=l57 lab=dn_set_b}
C {lab_pin.sym} 980 1120 0 1 {name=l58 lab=vdd}
T {16 and 12 fins, the input pair} 900 1010 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1120 0 0 {name=Mdn_nand_pb model=pmos_lvt nfin=12}
C {lab_pin.sym} 1460 1090 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 1120 0 0 {name=l60 lab=txen}
C {lab_pin.sym} 1460 1150 0 1 {name=l61 lab=dn_set_b}
C {lab_pin.sym} 1460 1120 0 1 {name=l62 lab=vdd}
T {12 fins, txen, as the input} 1380 1010 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1920 1120 0 0 {name=Mdn_low_p model=pmos_lvt nfin=90}
C {lab_pin.sym} 1940 1090 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1900 1120 0 0 {name=l64 lab=dn_set_b}
C {lab_pin.sym} 1940 1150 0 1 {name=l65 lab=dn_low_gate}
C {lab_pin.sym} 1940 1120 0 1 {name=l66 lab=vdd}
T {90 fins, turns the low side on, fanout 4} 1860 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 1120 0 0 {name=Mdn_low_n model=nmos_lvt nfin=60}
C {lab_pin.sym} 2420 1090 0 1 {name=l67 lab=dn_low_gate}
C {lab_pin.sym} 2380 1120 0 0 {name=l68 lab=dn_set_b}
C {lab_pin.sym} 2420 1150 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2420 1120 0 1 {name=l70 lab=vss}
T {60 fins, turns the low side off} 2340 1010 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1680 0 0 {name=Mdn_high_p model=pmos_lvt nfin=100}
C {lab_pin.sym} 20 1650 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l72 lab=dn_low_gate}
C {lab_pin.sym} 20 1710 0 1 {name=l73 lab=dn_high_gate}
C {lab_pin.sym} 20 1680 0 1 {name=l74 lab=vdd}
T {100 fins, turns the high side off, fanout 5} -60 1570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 1680 0 0 {name=Mdn_high_n model=nmos_lvt nfin=95}
C {lab_pin.sym} 500 1650 0 1 {name=l75 lab=dn_high_gate}
C {lab_pin.sym} 460 1680 0 0 {name=l76 lab=dn_low_gate}
C {lab_pin.sym} 500 1710 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 500 1680 0 1 {name=l78 lab=vss}
T {95 fins, turns the high side on, fanout 5} 420 1570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 1680 0 0 {name=Mdn_high model=pmos_lvt nfin=600}
C {lab_pin.sym} 980 1650 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 940 1680 0 0 {name=l80 lab=dn_high_gate}
C {lab_pin.sym} 980 1710 0 1 {name=l81 lab=coil_n}
C {lab_pin.sym} 980 1680 0 1 {name=l82 lab=vdd}
T {high side, 18 ohm at slow} 900 1570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 1680 0 0 {name=Mdn_low model=nmos_lvt nfin=400}
C {lab_pin.sym} 1460 1650 0 1 {name=l83 lab=coil_p}
C {lab_pin.sym} 1420 1680 0 0 {name=l84 lab=dn_low_gate}
C {lab_pin.sym} 1460 1710 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1460 1680 0 1 {name=l86 lab=vss}
T {low side, 18 ohm at slow} 1380 1570 0 0 0.2 0.2 {}
C {res.sym} 1920 1680 0 0 {name=Ridle_n value="\{30*res_scale\}"}
C {lab_pin.sym} 1920 1650 0 1 {name=l87 lab=coil_n}
C {lab_pin.sym} 1920 1710 0 1 {name=l88 lab=idle_n_switch}
T {idle, with its switch 70 ohm a side, 90 at slow} 1860 1570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 1680 0 0 {name=Midle_n model=nmos_lvt nfin=160}
C {lab_pin.sym} 2420 1650 0 1 {name=l89 lab=idle_n_switch}
C {lab_pin.sym} 2380 1680 0 0 {name=l90 lab=dn_high_gate}
C {lab_pin.sym} 2420 1710 0 1 {name=l91 lab=idle_common}
C {lab_pin.sym} 2420 1680 0 1 {name=l92 lab=vss}
T {160 fins, 45 ohm at slow, off while its side drives} 2340 1570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2240 0 0 {name=Midle_foot model=nmos_lvt nfin=400}
C {lab_pin.sym} 20 2210 0 1 {name=l93 lab=idle_common}
C {lab_pin.sym} -20 2240 0 0 {name=l94 lab=txen}
C {lab_pin.sym} 20 2270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 2240 0 1 {name=l96 lab=vss}
T {400 fins, static, keeps the idle switches' sources at vss} -60 2130 0 0 0.2 0.2 {}
C {capa.sym} 0 3360 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3330 0 1 {name=l97 lab=dn_high_gate}
C {lab_pin.sym} 0 3390 0 1 {name=l98 lab=vss}
C {capa.sym} 120 3360 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 120 3330 0 1 {name=l99 lab=dn_low_gate}
C {lab_pin.sym} 120 3390 0 1 {name=l100 lab=vss}
C {capa.sym} 240 3360 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 3330 0 1 {name=l101 lab=dn_set_b}
C {lab_pin.sym} 240 3390 0 1 {name=l102 lab=vss}
C {capa.sym} 360 3360 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3330 0 1 {name=l103 lab=dn_stack}
C {lab_pin.sym} 360 3390 0 1 {name=l104 lab=vss}
C {capa.sym} 480 3360 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 3330 0 1 {name=l105 lab=idle_common}
C {lab_pin.sym} 480 3390 0 1 {name=l106 lab=vss}
C {capa.sym} 600 3360 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 3330 0 1 {name=l107 lab=idle_n_switch}
C {lab_pin.sym} 600 3390 0 1 {name=l108 lab=vss}
C {capa.sym} 720 3360 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3330 0 1 {name=l109 lab=idle_p_switch}
C {lab_pin.sym} 720 3390 0 1 {name=l110 lab=vss}
C {capa.sym} 840 3360 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 3330 0 1 {name=l111 lab=up_high_gate}
C {lab_pin.sym} 840 3390 0 1 {name=l112 lab=vss}
C {capa.sym} 960 3360 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 3330 0 1 {name=l113 lab=up_low_gate}
C {lab_pin.sym} 960 3390 0 1 {name=l114 lab=vss}
C {capa.sym} 1080 3360 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3330 0 1 {name=l115 lab=up_set_b}
C {lab_pin.sym} 1080 3390 0 1 {name=l116 lab=vss}
C {capa.sym} 1200 3360 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1200 3330 0 1 {name=l117 lab=up_stack}
C {lab_pin.sym} 1200 3390 0 1 {name=l118 lab=vss}
