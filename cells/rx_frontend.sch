v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=coil_p}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=coil_n}
C {iopin.sym} -200 -360 0 0 {name=p8 lab=mid_p}
C {iopin.sym} -200 -340 0 0 {name=p9 lab=mid_n}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=rxen}
C {opin.sym} -200 -300 0 0 {name=p4 lab=inp}
C {opin.sym} -200 -280 0 0 {name=p5 lab=inn}
C {iopin.sym} -200 -260 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p7 lab=vss}
T {mid_p and mid_n are the coil's two ends at its middle-turn cut.} -400 -480 0 0 0.2 0.2 {}
T {The split switch sits in series inside the coil, which coil_p and coil_n cannot reach.} -400 -460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -300 0 0 {name=Menable_p model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=rxen_b}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=rxen}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {6 fins: at 1 fin the split switch's gate held the common mode 2.6 mV low 2.3 ns after Rxen} 60 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -150 0 0 {name=Menable_n model=nmos_lvt nfin=6}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=rxen_b}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=rxen}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {drives the split switch, damping switch and divider gates} 60 -160 0 0 0.2 0.2 {}
C {res.sym} 300 -300 0 0 {name=Rroute_p value="\{10*res_scale\}"}
C {lab_pin.sym} 300 -330 0 1 {name=l9 lab=coil_p}
C {lab_pin.sym} 300 -270 0 1 {name=l10 lab=inp}
T {route to samplers} 320 -310 0 0 0.2 0.2 {}
C {res.sym} 500 -300 0 0 {name=Rroute_n value="\{10*res_scale\}"}
C {lab_pin.sym} 500 -330 0 1 {name=l11 lab=coil_n}
C {lab_pin.sym} 500 -270 0 1 {name=l12 lab=inn}
C {res.sym} 300 0 0 0 {name=Rdamp_p value="\{165*res_scale\}"}
C {lab_pin.sym} 300 -30 0 1 {name=l13 lab=coil_p}
C {lab_pin.sym} 300 30 0 1 {name=l14 lab=damp_p}
T {sets Q, the switch adds about a tenth} 320 -10 0 0 0.2 0.2 {}
C {res.sym} 700 0 0 0 {name=Rdamp_n value="\{165*res_scale\}"}
C {lab_pin.sym} 700 -30 0 1 {name=l15 lab=coil_n}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=damp_n}
C {asap7/pfet.sym} 500 150 0 0 {name=Mdamp model=pmos_lvt nfin=256}
C {lab_pin.sym} 520 180 0 1 {name=l17 lab=damp_n}
C {lab_pin.sym} 480 150 0 0 {name=l18 lab=rxen_b}
C {lab_pin.sym} 520 120 0 1 {name=l19 lab=damp_p}
C {lab_pin.sym} 520 150 0 1 {name=l20 lab=vdd}
T {40 ohm typical, 55 slow, one switch at the virtual ground} 560 140 0 0 0.2 0.2 {}
C {res.sym} 300 300 0 0 {name=Rbias_p value="\{385*res_scale\}"}
C {lab_pin.sym} 300 270 0 1 {name=l21 lab=damp_p}
C {lab_pin.sym} 300 330 0 1 {name=l22 lab=vcm}
T {idle loop with Rdamp, 1.1k in all} 320 290 0 0 0.2 0.2 {}
C {res.sym} 700 300 0 0 {name=Rbias_n value="\{385*res_scale\}"}
C {lab_pin.sym} 700 270 0 1 {name=l23 lab=damp_n}
C {lab_pin.sym} 700 330 0 1 {name=l24 lab=vcm}
C {asap7/pfet.sym} 1100 -300 0 0 {name=Mdivider model=pmos_lvt nfin=32}
C {lab_pin.sym} 1120 -270 0 1 {name=l25 lab=divider_top}
C {lab_pin.sym} 1080 -300 0 0 {name=l26 lab=rxen_b}
C {lab_pin.sym} 1120 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l28 lab=vdd}
T {full drive, a tenth of Rdivider_top} 1160 -310 0 0 0.2 0.2 {}
C {res.sym} 1100 -150 0 0 {name=Rdivider_top value="\{1.5k*res_scale\}"}
C {lab_pin.sym} 1100 -180 0 1 {name=l29 lab=divider_top}
C {lab_pin.sym} 1100 -120 0 1 {name=l30 lab=vcm}
T {vcm 0.79 vdd, 80 uA, settles within 1 ns} 1120 -160 0 0 0.2 0.2 {}
C {res.sym} 1100 50 0 0 {name=Rdivider_bottom value="\{6.6k*res_scale\}"}
C {lab_pin.sym} 1100 20 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 1100 80 0 1 {name=l32 lab=vss}
T {idle, pulls the coil to 0 V} 1120 40 0 0 0.2 0.2 {}
C {capa.sym} 1600 100 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1600 70 0 1 {name=l39 lab=rxen_b}
C {lab_pin.sym} 1600 130 0 1 {name=l40 lab=vss}
C {capa.sym} 1680 100 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 70 0 1 {name=l41 lab=damp_p}
C {lab_pin.sym} 1680 130 0 1 {name=l42 lab=vss}
C {capa.sym} 1760 100 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 70 0 1 {name=l43 lab=damp_n}
C {lab_pin.sym} 1760 130 0 1 {name=l44 lab=vss}
C {capa.sym} 1840 100 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1840 70 0 1 {name=l45 lab=vcm}
C {lab_pin.sym} 1840 130 0 1 {name=l46 lab=vss}
C {capa.sym} 1920 100 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1920 70 0 1 {name=l47 lab=divider_top}
C {lab_pin.sym} 1920 130 0 1 {name=l48 lab=vss}
C {capa.sym} 2080 100 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2080 70 0 1 {name=l51 lab=inp}
C {lab_pin.sym} 2080 130 0 1 {name=l52 lab=vss}
C {capa.sym} 2160 100 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2160 70 0 1 {name=l53 lab=inn}
C {lab_pin.sym} 2160 130 0 1 {name=l54 lab=vss}
C {asap7/pfet.sym} 1400 -300 0 0 {name=Msplit model=pmos_lvt nfin=384}
C {lab_pin.sym} 1420 -270 0 1 {name=l55 lab=mid_n}
C {lab_pin.sym} 1380 -300 0 0 {name=l56 lab=rxen_b}
C {lab_pin.sym} 1420 -330 0 1 {name=l57 lab=mid_p}
C {lab_pin.sym} 1420 -300 0 1 {name=l58 lab=vdd}
T {24 ohm typical, 36 slow, 17 fast; its capacitance lowers the idle halves' ring} 1460 -310 0 0 0.2 0.2 {}
C {res.sym} 1400 -150 0 0 {name=Rcut value="\{1k*res_scale\}"}
C {lab_pin.sym} 1400 -180 0 1 {name=l59 lab=mid_p}
C {lab_pin.sym} 1400 -120 0 1 {name=l60 lab=mid_n}
T {damps the split coil's ring, shorted by Msplit when receiving} 1420 -160 0 0 0.2 0.2 {}
T {Idle, Msplit cuts the coil at its middle turn. Whole and open, the coil rings near 10 GHz with a} 300 450 0 0 0.2 0.2 {}
T {Q near 80 and reradiates into the receivers nearby. Cut, it still rings near 10.4 GHz (Q 1.7 at} 300 470 0 0 0.2 0.2 {}
T {slow), since the turns facing each other across the cut and the switch close the loop; Rcut} 300 490 0 0 0.2 0.2 {}
T {damps that ring. A PMOS, since an NMOS gets about 0.1 V of drive at the 0.55 V common mode at} 300 510 0 0 0.2 0.2 {}
T {slow, and a middle end ringing below ground would turn an NMOS on through its gate at 0 V.} 300 530 0 0 0.2 0.2 {}
