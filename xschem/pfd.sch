v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 60 0 0 {name=p9 lab=CP_EN}
C {opin.sym} -400 80 0 0 {name=p3 lab=UP}
C {opin.sym} -400 120 0 0 {name=p4 lab=UPB}
C {opin.sym} -400 160 0 0 {name=p5 lab=DN}
C {opin.sym} -400 200 0 0 {name=p6 lab=DNB}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDDL}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {up flip-flop} 0 -80 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NP1U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A_U}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {rearms n1 while the clock is low} 90 -40 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=NP2U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=A_U}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=N1_U}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=VDDL}
T {no rearm while reset is high} 610 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=NN1U model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=N1_U}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=VSS}
T {2 fins: beats the n1 keeper} 1130 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=NP3U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=N1_U}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=N2_U}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=VDDL}
T {2 fins: lifts n2 when n1 falls} 1650 -40 0 0 0.2 0.2 {}
C {nfet.sym} 2080 0 0 0 {name=NN3U model=nmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2100 -30 0 0 {name=l17 lab=N2_U}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 2100 30 0 0 {name=l19 lab=B_U}
C {lab_pin.sym} 2100 0 0 0 {name=l20 lab=VSS}
T {5 fins: REF to UP as fast as FB to DN} 2170 -40 0 0 0.2 0.2 {}
C {nfet.sym} 2600 0 0 0 {name=NN4U model=nmos_slvt l=20n nfin=5}
C {lab_pin.sym} 2620 -30 0 0 {name=l21 lab=B_U}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=N1_U}
C {lab_pin.sym} 2620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2620 0 0 0 {name=l24 lab=VSS}
T {5 fins: REF to UP as fast as FB to DN} 2690 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=NPK1U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDDL}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=N1_U}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=K1_U}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDDL}
T {1 fin: senses n1} 90 160 0 0 0.2 0.2 {}
C {nfet.sym} 520 200 0 0 {name=NNK1U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=K1_U}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=N1_U}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=VSS}
T {1 fin: senses n1} 610 160 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=NPK2U model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l33 lab=VDDL}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=K1_U}
C {lab_pin.sym} 1060 230 0 0 {name=l35 lab=N1_U}
C {lab_pin.sym} 1060 200 0 0 {name=l36 lab=VDDL}
T {60 nm lvt: weak keeper for n1} 1130 160 0 0 0.2 0.2 {}
C {nfet.sym} 1560 200 0 0 {name=NNK2U model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1580 170 0 0 {name=l37 lab=N1_U}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=K1_U}
C {lab_pin.sym} 1580 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l40 lab=VSS}
T {60 nm lvt: weak keeper for n1} 1650 160 0 0 0.2 0.2 {}
C {pfet.sym} 2080 200 0 0 {name=NPU1U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 170 0 0 {name=l41 lab=VDDL}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=N2_U}
C {lab_pin.sym} 2100 230 0 0 {name=l43 lab=U1_U}
C {lab_pin.sym} 2100 200 0 0 {name=l44 lab=VDDL}
T {2 fins: output chain} 2170 160 0 0 0.2 0.2 {}
C {nfet.sym} 2600 200 0 0 {name=NNU1U model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 170 0 0 {name=l45 lab=U1_U}
C {lab_pin.sym} 2580 200 0 0 {name=l46 lab=N2_U}
C {lab_pin.sym} 2620 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l48 lab=VSS}
T {2 fins: output chain} 2690 160 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=NPK3U model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=VDDL}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=U1_U}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=N2_U}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VDDL}
T {60 nm lvt: weak keeper for n2} 90 360 0 0 0.2 0.2 {}
C {nfet.sym} 520 400 0 0 {name=NNK3U model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=N2_U}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=U1_U}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=VSS}
T {60 nm lvt: weak keeper for n2} 610 360 0 0 0.2 0.2 {}
C {pfet.sym} 1040 400 0 0 {name=NPU2U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l57 lab=VDDL}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=U1_U}
C {lab_pin.sym} 1060 430 0 0 {name=l59 lab=U2_U}
C {lab_pin.sym} 1060 400 0 0 {name=l60 lab=VDDL}
T {2 fins: output chain} 1130 360 0 0 0.2 0.2 {}
C {nfet.sym} 1560 400 0 0 {name=NNU2U model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 370 0 0 {name=l61 lab=U2_U}
C {lab_pin.sym} 1540 400 0 0 {name=l62 lab=U1_U}
C {lab_pin.sym} 1580 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l64 lab=VSS}
T {2 fins: output chain} 1650 360 0 0 0.2 0.2 {}
C {pfet.sym} 2080 400 0 0 {name=NPU3U model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2100 370 0 0 {name=l65 lab=VDDL}
C {lab_pin.sym} 2060 400 0 0 {name=l66 lab=U2_U}
C {lab_pin.sym} 2100 430 0 0 {name=l67 lab=UP}
C {lab_pin.sym} 2100 400 0 0 {name=l68 lab=VDDL}
T {4 fins: switch gate and reset gate} 2170 360 0 0 0.2 0.2 {}
C {nfet.sym} 2600 400 0 0 {name=NNU3U model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2620 370 0 0 {name=l69 lab=UP}
C {lab_pin.sym} 2580 400 0 0 {name=l70 lab=U2_U}
C {lab_pin.sym} 2620 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2620 400 0 0 {name=l72 lab=VSS}
T {4 fins: switch gate and reset gate} 2690 360 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=NPB1U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=VDDL}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=N2_U}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=B1_U}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VDDL}
T {sized so the complement falls with UP} 90 560 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=NNB1U model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=B1_U}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=N2_U}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=VSS}
T {sized so the complement rises as UP falls} 610 560 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=NPB2U model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1060 570 0 0 {name=l81 lab=VDDL}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=B1_U}
C {lab_pin.sym} 1060 630 0 0 {name=l83 lab=UPB}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=VDDL}
T {4 fins: same driver as the true output} 1130 560 0 0 0.2 0.2 {}
C {nfet.sym} 1560 600 0 0 {name=NNB2U model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1580 570 0 0 {name=l85 lab=UPB}
C {lab_pin.sym} 1540 600 0 0 {name=l86 lab=B1_U}
C {lab_pin.sym} 1580 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=l88 lab=VSS}
T {4 fins: same driver as the true output} 1650 560 0 0 0.2 0.2 {}
C {pfet.sym} 2080 600 0 0 {name=NPX1U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 570 0 0 {name=l89 lab=VDDL}
C {lab_pin.sym} 2060 600 0 0 {name=l90 lab=U2_U}
C {lab_pin.sym} 2100 630 0 0 {name=l91 lab=B1_U}
C {lab_pin.sym} 2100 600 0 0 {name=l92 lab=VDDL}
T {1 fin: latch pulls the complements together} 2170 560 0 0 0.2 0.2 {}
C {nfet.sym} 2600 600 0 0 {name=NNX1U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 570 0 0 {name=l93 lab=B1_U}
C {lab_pin.sym} 2580 600 0 0 {name=l94 lab=U2_U}
C {lab_pin.sym} 2620 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2620 600 0 0 {name=l96 lab=VSS}
T {1 fin: latch pulls the complements together} 2690 560 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=NPX2U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=VDDL}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=B1_U}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=U2_U}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=VDDL}
T {1 fin: latch pulls the complements together} 90 760 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=NNX2U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 770 0 0 {name=l101 lab=U2_U}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=B1_U}
C {lab_pin.sym} 540 830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=VSS}
T {1 fin: latch pulls the complements together} 610 760 0 0 0.2 0.2 {}
T {down flip-flop} 0 1120 0 0 0.3 0.3 {}
C {pfet.sym} 0 1200 0 0 {name=NP1D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l105 lab=VDDL}
C {lab_pin.sym} -20 1200 0 0 {name=l106 lab=FB}
C {lab_pin.sym} 20 1230 0 0 {name=l107 lab=A_D}
C {lab_pin.sym} 20 1200 0 0 {name=l108 lab=VDDL}
T {rearms n1 while the clock is low} 90 1160 0 0 0.2 0.2 {}
C {pfet.sym} 520 1200 0 0 {name=NP2D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 1170 0 0 {name=l109 lab=A_D}
C {lab_pin.sym} 500 1200 0 0 {name=l110 lab=RST}
C {lab_pin.sym} 540 1230 0 0 {name=l111 lab=N1_D}
C {lab_pin.sym} 540 1200 0 0 {name=l112 lab=VDDL}
T {no rearm while reset is high} 610 1160 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1200 0 0 {name=NN1D model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 1170 0 0 {name=l113 lab=N1_D}
C {lab_pin.sym} 1020 1200 0 0 {name=l114 lab=RST}
C {lab_pin.sym} 1060 1230 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1060 1200 0 0 {name=l116 lab=VSS}
T {2 fins: beats the n1 keeper} 1130 1160 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1200 0 0 {name=NP3D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 1170 0 0 {name=l117 lab=VDDL}
C {lab_pin.sym} 1540 1200 0 0 {name=l118 lab=N1_D}
C {lab_pin.sym} 1580 1230 0 0 {name=l119 lab=N2_D}
C {lab_pin.sym} 1580 1200 0 0 {name=l120 lab=VDDL}
T {2 fins: lifts n2 when n1 falls} 1650 1160 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1200 0 0 {name=NN3D model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2100 1170 0 0 {name=l121 lab=N2_D}
C {lab_pin.sym} 2060 1200 0 0 {name=l122 lab=FB}
C {lab_pin.sym} 2100 1230 0 0 {name=l123 lab=B_D}
C {lab_pin.sym} 2100 1200 0 0 {name=l124 lab=VSS}
T {3 fins: stack fires n2 on the edge} 2170 1160 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1200 0 0 {name=NN4D model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2620 1170 0 0 {name=l125 lab=B_D}
C {lab_pin.sym} 2580 1200 0 0 {name=l126 lab=N1_D}
C {lab_pin.sym} 2620 1230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2620 1200 0 0 {name=l128 lab=VSS}
T {3 fins: stack fires n2 on the edge} 2690 1160 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=NPK1D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l129 lab=VDDL}
C {lab_pin.sym} -20 1400 0 0 {name=l130 lab=N1_D}
C {lab_pin.sym} 20 1430 0 0 {name=l131 lab=K1_D}
C {lab_pin.sym} 20 1400 0 0 {name=l132 lab=VDDL}
T {1 fin: senses n1} 90 1360 0 0 0.2 0.2 {}
C {nfet.sym} 520 1400 0 0 {name=NNK1D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 1370 0 0 {name=l133 lab=K1_D}
C {lab_pin.sym} 500 1400 0 0 {name=l134 lab=N1_D}
C {lab_pin.sym} 540 1430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 540 1400 0 0 {name=l136 lab=VSS}
T {1 fin: senses n1} 610 1360 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1400 0 0 {name=NPK2D model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l137 lab=VDDL}
C {lab_pin.sym} 1020 1400 0 0 {name=l138 lab=K1_D}
C {lab_pin.sym} 1060 1430 0 0 {name=l139 lab=N1_D}
C {lab_pin.sym} 1060 1400 0 0 {name=l140 lab=VDDL}
T {60 nm lvt: weak keeper for n1} 1130 1360 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1400 0 0 {name=NNK2D model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1580 1370 0 0 {name=l141 lab=N1_D}
C {lab_pin.sym} 1540 1400 0 0 {name=l142 lab=K1_D}
C {lab_pin.sym} 1580 1430 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1580 1400 0 0 {name=l144 lab=VSS}
T {60 nm lvt: weak keeper for n1} 1650 1360 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1400 0 0 {name=NPU1D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 1370 0 0 {name=l145 lab=VDDL}
C {lab_pin.sym} 2060 1400 0 0 {name=l146 lab=N2_D}
C {lab_pin.sym} 2100 1430 0 0 {name=l147 lab=U1_D}
C {lab_pin.sym} 2100 1400 0 0 {name=l148 lab=VDDL}
T {2 fins: output chain} 2170 1360 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1400 0 0 {name=NNU1D model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 1370 0 0 {name=l149 lab=U1_D}
C {lab_pin.sym} 2580 1400 0 0 {name=l150 lab=N2_D}
C {lab_pin.sym} 2620 1430 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2620 1400 0 0 {name=l152 lab=VSS}
T {2 fins: output chain} 2690 1360 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=NPK3D model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l153 lab=VDDL}
C {lab_pin.sym} -20 1600 0 0 {name=l154 lab=U1_D}
C {lab_pin.sym} 20 1630 0 0 {name=l155 lab=N2_D}
C {lab_pin.sym} 20 1600 0 0 {name=l156 lab=VDDL}
T {60 nm lvt: weak keeper for n2} 90 1560 0 0 0.2 0.2 {}
C {nfet.sym} 520 1600 0 0 {name=NNK3D model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1570 0 0 {name=l157 lab=N2_D}
C {lab_pin.sym} 500 1600 0 0 {name=l158 lab=U1_D}
C {lab_pin.sym} 540 1630 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 540 1600 0 0 {name=l160 lab=VSS}
T {60 nm lvt: weak keeper for n2} 610 1560 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1600 0 0 {name=NPU2D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 1570 0 0 {name=l161 lab=VDDL}
C {lab_pin.sym} 1020 1600 0 0 {name=l162 lab=U1_D}
C {lab_pin.sym} 1060 1630 0 0 {name=l163 lab=U2_D}
C {lab_pin.sym} 1060 1600 0 0 {name=l164 lab=VDDL}
T {2 fins: output chain} 1130 1560 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1600 0 0 {name=NNU2D model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 1570 0 0 {name=l165 lab=U2_D}
C {lab_pin.sym} 1540 1600 0 0 {name=l166 lab=U1_D}
C {lab_pin.sym} 1580 1630 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1580 1600 0 0 {name=l168 lab=VSS}
T {2 fins: output chain} 1650 1560 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1600 0 0 {name=NPU3D model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2100 1570 0 0 {name=l169 lab=VDDL}
C {lab_pin.sym} 2060 1600 0 0 {name=l170 lab=U2_D}
C {lab_pin.sym} 2100 1630 0 0 {name=l171 lab=DN}
C {lab_pin.sym} 2100 1600 0 0 {name=l172 lab=VDDL}
T {4 fins: switch gate and reset gate} 2170 1560 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1600 0 0 {name=NNU3D model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2620 1570 0 0 {name=l173 lab=DN}
C {lab_pin.sym} 2580 1600 0 0 {name=l174 lab=U2_D}
C {lab_pin.sym} 2620 1630 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2620 1600 0 0 {name=l176 lab=VSS}
T {4 fins: switch gate and reset gate} 2690 1560 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=NPB1D model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l177 lab=VDDL}
C {lab_pin.sym} -20 1800 0 0 {name=l178 lab=N2_D}
C {lab_pin.sym} 20 1830 0 0 {name=l179 lab=B1_D}
C {lab_pin.sym} 20 1800 0 0 {name=l180 lab=VDDL}
T {sized so the complement falls with DN} 90 1760 0 0 0.2 0.2 {}
C {nfet.sym} 520 1800 0 0 {name=NNB1D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 1770 0 0 {name=l181 lab=B1_D}
C {lab_pin.sym} 500 1800 0 0 {name=l182 lab=N2_D}
C {lab_pin.sym} 540 1830 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 540 1800 0 0 {name=l184 lab=VSS}
T {sized so the complement rises as DN falls} 610 1760 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1800 0 0 {name=NPB2D model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1060 1770 0 0 {name=l185 lab=VDDL}
C {lab_pin.sym} 1020 1800 0 0 {name=l186 lab=B1_D}
C {lab_pin.sym} 1060 1830 0 0 {name=l187 lab=DNB}
C {lab_pin.sym} 1060 1800 0 0 {name=l188 lab=VDDL}
T {4 fins: same driver as the true output} 1130 1760 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1800 0 0 {name=NNB2D model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1580 1770 0 0 {name=l189 lab=DNB}
C {lab_pin.sym} 1540 1800 0 0 {name=l190 lab=B1_D}
C {lab_pin.sym} 1580 1830 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1580 1800 0 0 {name=l192 lab=VSS}
T {4 fins: same driver as the true output} 1650 1760 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1800 0 0 {name=NPX1D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 1770 0 0 {name=l193 lab=VDDL}
C {lab_pin.sym} 2060 1800 0 0 {name=l194 lab=U2_D}
C {lab_pin.sym} 2100 1830 0 0 {name=l195 lab=B1_D}
C {lab_pin.sym} 2100 1800 0 0 {name=l196 lab=VDDL}
T {1 fin: latch pulls the complements together} 2170 1760 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1800 0 0 {name=NNX1D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 1770 0 0 {name=l197 lab=B1_D}
C {lab_pin.sym} 2580 1800 0 0 {name=l198 lab=U2_D}
C {lab_pin.sym} 2620 1830 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2620 1800 0 0 {name=l200 lab=VSS}
T {1 fin: latch pulls the complements together} 2690 1760 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=NPX2D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l201 lab=VDDL}
C {lab_pin.sym} -20 2000 0 0 {name=l202 lab=B1_D}
C {lab_pin.sym} 20 2030 0 0 {name=l203 lab=U2_D}
C {lab_pin.sym} 20 2000 0 0 {name=l204 lab=VDDL}
T {1 fin: latch pulls the complements together} 90 1960 0 0 0.2 0.2 {}
C {nfet.sym} 520 2000 0 0 {name=NNX2D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 1970 0 0 {name=l205 lab=U2_D}
C {lab_pin.sym} 500 2000 0 0 {name=l206 lab=B1_D}
C {lab_pin.sym} 540 2030 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 540 2000 0 0 {name=l208 lab=VSS}
T {1 fin: latch pulls the complements together} 610 1960 0 0 0.2 0.2 {}
T {reset} 0 2320 0 0 0.3 0.3 {}
C {pfet.sym} 0 2400 0 0 {name=NPRA model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l209 lab=VDDL}
C {lab_pin.sym} -20 2400 0 0 {name=l210 lab=UP}
C {lab_pin.sym} 20 2430 0 0 {name=l211 lab=ND}
C {lab_pin.sym} 20 2400 0 0 {name=l212 lab=VDDL}
T {and of UP and DN: reset after both switches are on} 90 2360 0 0 0.2 0.2 {}
C {pfet.sym} 520 2400 0 0 {name=NPRB model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 2370 0 0 {name=l213 lab=VDDL}
C {lab_pin.sym} 500 2400 0 0 {name=l214 lab=DN}
C {lab_pin.sym} 540 2430 0 0 {name=l215 lab=ND}
C {lab_pin.sym} 540 2400 0 0 {name=l216 lab=VDDL}
T {and of UP and DN: reset after both switches are on} 610 2360 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2400 0 0 {name=NNRA model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 2370 0 0 {name=l217 lab=ND}
C {lab_pin.sym} 1020 2400 0 0 {name=l218 lab=UP}
C {lab_pin.sym} 1060 2430 0 0 {name=l219 lab=RS}
C {lab_pin.sym} 1060 2400 0 0 {name=l220 lab=VSS}
T {and of UP and DN: reset after both switches are on} 1130 2360 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2400 0 0 {name=NNRB model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 2370 0 0 {name=l221 lab=RS}
C {lab_pin.sym} 1540 2400 0 0 {name=l222 lab=DN}
C {lab_pin.sym} 1580 2430 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1580 2400 0 0 {name=l224 lab=VSS}
T {and of UP and DN: reset after both switches are on} 1650 2360 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2400 0 0 {name=NPRD1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 2370 0 0 {name=l225 lab=VDDL}
C {lab_pin.sym} 2060 2400 0 0 {name=l226 lab=ND}
C {lab_pin.sym} 2100 2430 0 0 {name=l227 lab=R1}
C {lab_pin.sym} 2100 2400 0 0 {name=l228 lab=VDDL}
T {2 fins: reset delay} 2170 2360 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2400 0 0 {name=NNRD1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 2370 0 0 {name=l229 lab=R1}
C {lab_pin.sym} 2580 2400 0 0 {name=l230 lab=ND}
C {lab_pin.sym} 2620 2430 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 2620 2400 0 0 {name=l232 lab=VSS}
T {2 fins: reset delay} 2690 2360 0 0 0.2 0.2 {}
C {pfet.sym} 0 2600 0 0 {name=NPRD2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2570 0 0 {name=l233 lab=VDDL}
C {lab_pin.sym} -20 2600 0 0 {name=l234 lab=R1}
C {lab_pin.sym} 20 2630 0 0 {name=l235 lab=R2}
C {lab_pin.sym} 20 2600 0 0 {name=l236 lab=VDDL}
T {2 fins: reset delay} 90 2560 0 0 0.2 0.2 {}
C {nfet.sym} 520 2600 0 0 {name=NNRD2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 2570 0 0 {name=l237 lab=R2}
C {lab_pin.sym} 500 2600 0 0 {name=l238 lab=R1}
C {lab_pin.sym} 540 2630 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 540 2600 0 0 {name=l240 lab=VSS}
T {2 fins: reset delay} 610 2560 0 0 0.2 0.2 {}
T {last reset driver: nand of R2 and CP_EN, so CP_EN low holds the reset} 1040 2480 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2600 0 0 {name=NPRD3 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1060 2570 0 0 {name=l241 lab=VDDL}
C {lab_pin.sym} 1020 2600 0 0 {name=l242 lab=R2}
C {lab_pin.sym} 1060 2630 0 0 {name=l243 lab=RST}
C {lab_pin.sym} 1060 2600 0 0 {name=l244 lab=VDDL}
T {3 fins: drives the four reset gates} 1130 2560 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2600 0 0 {name=NNRD3 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1580 2570 0 0 {name=l245 lab=RST}
C {lab_pin.sym} 1540 2600 0 0 {name=l246 lab=R2}
C {lab_pin.sym} 1580 2630 0 0 {name=l247 lab=RE}
C {lab_pin.sym} 1580 2600 0 0 {name=l248 lab=VSS}
T {6 fins: a stack of two releases as fast as 3 fins} 1650 2560 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2600 0 0 {name=NPRE model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l249 lab=VDDL}
C {lab_pin.sym} 2060 2600 0 0 {name=l250 lab=CP_EN}
C {lab_pin.sym} 2100 2630 0 0 {name=l251 lab=RST}
C {lab_pin.sym} 2100 2600 0 0 {name=l252 lab=VDDL}
T {1 fin: static hold, little load on RST} 2170 2560 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2600 0 0 {name=NNRE model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2620 2570 0 0 {name=l253 lab=RE}
C {lab_pin.sym} 2580 2600 0 0 {name=l254 lab=CP_EN}
C {lab_pin.sym} 2620 2630 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2620 2600 0 0 {name=l256 lab=VSS}
T {6 fins: a stack of two releases as fast as 3 fins} 2690 2560 0 0 0.2 0.2 {}
