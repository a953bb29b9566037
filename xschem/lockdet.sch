v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DN}
C {opin.sym} -400 160 0 0 {name=p5 lab=ERRUP}
C {opin.sym} -400 200 0 0 {name=p6 lab=ERRDN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDDL}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {REF delay: built like the reset path} 0 -40 0 0 0.3 0.3 {}
C {pfet.sym} 0 40 0 0 {name=NPIU model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=C0_U}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=VDDL}
T {1 fin: light load on the clock} 90 0 0 0 0.2 0.2 {}
C {nfet.sym} 520 40 0 0 {name=NNIU model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 10 0 0 {name=l5 lab=C0_U}
C {lab_pin.sym} 500 40 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 540 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 540 40 0 0 {name=l8 lab=VSS}
T {1 fin: light load on the clock} 610 0 0 0 0.2 0.2 {}
C {pfet.sym} 1040 40 0 0 {name=NPRAUA model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 10 0 0 {name=l9 lab=VDDL}
C {lab_pin.sym} 1020 40 0 0 {name=l10 lab=C0_U}
C {lab_pin.sym} 1060 70 0 0 {name=l11 lab=C1_U}
C {lab_pin.sym} 1060 40 0 0 {name=l12 lab=VDDL}
T {as the and of UP and DN} 1130 0 0 0 0.2 0.2 {}
C {pfet.sym} 1560 40 0 0 {name=NPRAUB model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 10 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 1540 40 0 0 {name=l14 lab=VDDL}
C {lab_pin.sym} 1580 70 0 0 {name=l15 lab=C1_U}
C {lab_pin.sym} 1580 40 0 0 {name=l16 lab=VDDL}
T {as the and of UP and DN} 1650 0 0 0 0.2 0.2 {}
C {nfet.sym} 2080 40 0 0 {name=NNRAUA model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 10 0 0 {name=l17 lab=C1_U}
C {lab_pin.sym} 2060 40 0 0 {name=l18 lab=C0_U}
C {lab_pin.sym} 2100 70 0 0 {name=l19 lab=M1_U}
C {lab_pin.sym} 2100 40 0 0 {name=l20 lab=VSS}
T {as the and of UP and DN} 2170 0 0 0 0.2 0.2 {}
C {nfet.sym} 2600 40 0 0 {name=NNRAUB model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 10 0 0 {name=l21 lab=M1_U}
C {lab_pin.sym} 2580 40 0 0 {name=l22 lab=VDDL}
C {lab_pin.sym} 2620 70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2620 40 0 0 {name=l24 lab=VSS}
T {as the and of UP and DN} 2690 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=NPRBU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=VDDL}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=C1_U}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=C2_U}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VDDL}
T {as the reset delay} 90 200 0 0 0.2 0.2 {}
C {nfet.sym} 520 240 0 0 {name=NNRBU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 210 0 0 {name=l29 lab=C2_U}
C {lab_pin.sym} 500 240 0 0 {name=l30 lab=C1_U}
C {lab_pin.sym} 540 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 240 0 0 {name=l32 lab=VSS}
T {as the reset delay} 610 200 0 0 0.2 0.2 {}
C {pfet.sym} 1040 240 0 0 {name=NPRCU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 210 0 0 {name=l33 lab=VDDL}
C {lab_pin.sym} 1020 240 0 0 {name=l34 lab=C2_U}
C {lab_pin.sym} 1060 270 0 0 {name=l35 lab=C3_U}
C {lab_pin.sym} 1060 240 0 0 {name=l36 lab=VDDL}
T {as the reset delay} 1130 200 0 0 0.2 0.2 {}
C {nfet.sym} 1560 240 0 0 {name=NNRCU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 210 0 0 {name=l37 lab=C3_U}
C {lab_pin.sym} 1540 240 0 0 {name=l38 lab=C2_U}
C {lab_pin.sym} 1580 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1580 240 0 0 {name=l40 lab=VSS}
T {as the reset delay} 1650 200 0 0 0.2 0.2 {}
C {pfet.sym} 2080 240 0 0 {name=NPRDUA model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2100 210 0 0 {name=l41 lab=VDDL}
C {lab_pin.sym} 2060 240 0 0 {name=l42 lab=C3_U}
C {lab_pin.sym} 2100 270 0 0 {name=l43 lab=C4_U}
C {lab_pin.sym} 2100 240 0 0 {name=l44 lab=VDDL}
T {as the last reset driver} 2170 200 0 0 0.2 0.2 {}
C {pfet.sym} 2600 240 0 0 {name=NPRDUB model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2620 210 0 0 {name=l45 lab=VDDL}
C {lab_pin.sym} 2580 240 0 0 {name=l46 lab=VDDL}
C {lab_pin.sym} 2620 270 0 0 {name=l47 lab=C4_U}
C {lab_pin.sym} 2620 240 0 0 {name=l48 lab=VDDL}
T {as the last reset driver} 2690 200 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=NNRDUA model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=C4_U}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=C3_U}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=M4_U}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=VSS}
T {as the last reset driver} 90 400 0 0 0.2 0.2 {}
C {nfet.sym} 520 440 0 0 {name=NNRDUB model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 540 410 0 0 {name=l53 lab=M4_U}
C {lab_pin.sym} 500 440 0 0 {name=l54 lab=VDDL}
C {lab_pin.sym} 540 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=VSS}
T {as the last reset driver} 610 400 0 0 0.2 0.2 {}
C {pfet.sym} 1040 440 0 0 {name=NPREU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 410 0 0 {name=l57 lab=VDDL}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=C4_U}
C {lab_pin.sym} 1060 470 0 0 {name=l59 lab=C5_U}
C {lab_pin.sym} 1060 440 0 0 {name=l60 lab=VDDL}
T {as the flip-flop's reset device} 1130 400 0 0 0.2 0.2 {}
C {nfet.sym} 1560 440 0 0 {name=NNREU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 410 0 0 {name=l61 lab=C5_U}
C {lab_pin.sym} 1540 440 0 0 {name=l62 lab=C4_U}
C {lab_pin.sym} 1580 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 440 0 0 {name=l64 lab=VSS}
T {as the flip-flop's reset device} 1650 400 0 0 0.2 0.2 {}
C {pfet.sym} 2080 440 0 0 {name=NPRFU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 410 0 0 {name=l65 lab=VDDL}
C {lab_pin.sym} 2060 440 0 0 {name=l66 lab=C5_U}
C {lab_pin.sym} 2100 470 0 0 {name=l67 lab=C6_U}
C {lab_pin.sym} 2100 440 0 0 {name=l68 lab=VDDL}
T {as the flip-flop's output chain} 2170 400 0 0 0.2 0.2 {}
C {nfet.sym} 2600 440 0 0 {name=NNRFU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 410 0 0 {name=l69 lab=C6_U}
C {lab_pin.sym} 2580 440 0 0 {name=l70 lab=C5_U}
C {lab_pin.sym} 2620 470 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2620 440 0 0 {name=l72 lab=VSS}
T {as the flip-flop's output chain} 2690 400 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=NPW1U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 610 0 0 {name=l73 lab=VDDL}
C {lab_pin.sym} -20 640 0 0 {name=l74 lab=C6_U}
C {lab_pin.sym} 20 670 0 0 {name=l75 lab=W1_U}
C {lab_pin.sym} 20 640 0 0 {name=l76 lab=VDDL}
T {window stage} 90 600 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=NNW1U model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 610 0 0 {name=l77 lab=W1_U}
C {lab_pin.sym} 500 640 0 0 {name=l78 lab=C6_U}
C {lab_pin.sym} 540 670 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 540 640 0 0 {name=l80 lab=VSS}
T {window stage} 610 600 0 0 0.2 0.2 {}
C {pfet.sym} 1040 640 0 0 {name=NPW2U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 610 0 0 {name=l81 lab=VDDL}
C {lab_pin.sym} 1020 640 0 0 {name=l82 lab=W1_U}
C {lab_pin.sym} 1060 670 0 0 {name=l83 lab=W2_U}
C {lab_pin.sym} 1060 640 0 0 {name=l84 lab=VDDL}
T {window stage} 1130 600 0 0 0.2 0.2 {}
C {nfet.sym} 1560 640 0 0 {name=NNW2U model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 610 0 0 {name=l85 lab=W2_U}
C {lab_pin.sym} 1540 640 0 0 {name=l86 lab=W1_U}
C {lab_pin.sym} 1580 670 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1580 640 0 0 {name=l88 lab=VSS}
T {window stage} 1650 600 0 0 0.2 0.2 {}
C {pfet.sym} 2080 640 0 0 {name=NPW3U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 610 0 0 {name=l89 lab=VDDL}
C {lab_pin.sym} 2060 640 0 0 {name=l90 lab=W2_U}
C {lab_pin.sym} 2100 670 0 0 {name=l91 lab=W3_U}
C {lab_pin.sym} 2100 640 0 0 {name=l92 lab=VDDL}
T {window stage} 2170 600 0 0 0.2 0.2 {}
C {nfet.sym} 2600 640 0 0 {name=NNW3U model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 610 0 0 {name=l93 lab=W3_U}
C {lab_pin.sym} 2580 640 0 0 {name=l94 lab=W2_U}
C {lab_pin.sym} 2620 670 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2620 640 0 0 {name=l96 lab=VSS}
T {window stage} 2690 600 0 0 0.2 0.2 {}
T {sampler of UP: static master-slave flip-flop} 0 880 0 0 0.3 0.3 {}
C {pfet.sym} 0 960 0 0 {name=NPK1U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=VDDL}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=W3_U}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=KB_U}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=VDDL}
T {local clock} 90 920 0 0 0.2 0.2 {}
C {nfet.sym} 520 960 0 0 {name=NNK1U model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 930 0 0 {name=l101 lab=KB_U}
C {lab_pin.sym} 500 960 0 0 {name=l102 lab=W3_U}
C {lab_pin.sym} 540 990 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 540 960 0 0 {name=l104 lab=VSS}
T {local clock} 610 920 0 0 0.2 0.2 {}
C {pfet.sym} 1040 960 0 0 {name=NPK2U model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 930 0 0 {name=l105 lab=VDDL}
C {lab_pin.sym} 1020 960 0 0 {name=l106 lab=KB_U}
C {lab_pin.sym} 1060 990 0 0 {name=l107 lab=KD_U}
C {lab_pin.sym} 1060 960 0 0 {name=l108 lab=VDDL}
T {local clock} 1130 920 0 0 0.2 0.2 {}
C {nfet.sym} 1560 960 0 0 {name=NNK2U model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 930 0 0 {name=l109 lab=KD_U}
C {lab_pin.sym} 1540 960 0 0 {name=l110 lab=KB_U}
C {lab_pin.sym} 1580 990 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1580 960 0 0 {name=l112 lab=VSS}
T {local clock} 1650 920 0 0 0.2 0.2 {}
C {nfet.sym} 2080 960 0 0 {name=NTMU model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 930 0 0 {name=l113 lab=M_U}
C {lab_pin.sym} 2060 960 0 0 {name=l114 lab=KB_U}
C {lab_pin.sym} 2100 990 0 0 {name=l115 lab=UP}
C {lab_pin.sym} 2100 960 0 0 {name=l116 lab=VSS}
T {master gate: 1 fin, light load on the pump switch drive} 2170 920 0 0 0.2 0.2 {}
C {pfet.sym} 2600 960 0 0 {name=NTMPU model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 930 0 0 {name=l117 lab=UP}
C {lab_pin.sym} 2580 960 0 0 {name=l118 lab=KD_U}
C {lab_pin.sym} 2620 990 0 0 {name=l119 lab=M_U}
C {lab_pin.sym} 2620 960 0 0 {name=l120 lab=VDDL}
T {master gate: 1 fin, light load on the pump switch drive} 2690 920 0 0 0.2 0.2 {}
C {pfet.sym} 0 1160 0 0 {name=NPMIU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1130 0 0 {name=l121 lab=VDDL}
C {lab_pin.sym} -20 1160 0 0 {name=l122 lab=M_U}
C {lab_pin.sym} 20 1190 0 0 {name=l123 lab=MB_U}
C {lab_pin.sym} 20 1160 0 0 {name=l124 lab=VDDL}
T {master} 90 1120 0 0 0.2 0.2 {}
C {nfet.sym} 520 1160 0 0 {name=NNMIU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 1130 0 0 {name=l125 lab=MB_U}
C {lab_pin.sym} 500 1160 0 0 {name=l126 lab=M_U}
C {lab_pin.sym} 540 1190 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 540 1160 0 0 {name=l128 lab=VSS}
T {master} 610 1120 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1160 0 0 {name=NFMP1U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 1130 0 0 {name=l129 lab=VDDL}
C {lab_pin.sym} 1020 1160 0 0 {name=l130 lab=MB_U}
C {lab_pin.sym} 1060 1190 0 0 {name=l131 lab=FM1_U}
C {lab_pin.sym} 1060 1160 0 0 {name=l132 lab=VDDL}
T {master keeper, on while the clock is high} 1130 1120 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1160 0 0 {name=NFMP2U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 1130 0 0 {name=l133 lab=FM1_U}
C {lab_pin.sym} 1540 1160 0 0 {name=l134 lab=KB_U}
C {lab_pin.sym} 1580 1190 0 0 {name=l135 lab=M_U}
C {lab_pin.sym} 1580 1160 0 0 {name=l136 lab=VDDL}
T {master keeper, on while the clock is high} 1650 1120 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1160 0 0 {name=NFMN2U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 1130 0 0 {name=l137 lab=M_U}
C {lab_pin.sym} 2060 1160 0 0 {name=l138 lab=KD_U}
C {lab_pin.sym} 2100 1190 0 0 {name=l139 lab=FM2_U}
C {lab_pin.sym} 2100 1160 0 0 {name=l140 lab=VSS}
T {master keeper, on while the clock is high} 2170 1120 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1160 0 0 {name=NFMN1U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 1130 0 0 {name=l141 lab=FM2_U}
C {lab_pin.sym} 2580 1160 0 0 {name=l142 lab=MB_U}
C {lab_pin.sym} 2620 1190 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2620 1160 0 0 {name=l144 lab=VSS}
T {master keeper, on while the clock is high} 2690 1120 0 0 0.2 0.2 {}
C {nfet.sym} 0 1360 0 0 {name=NTSU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1330 0 0 {name=l145 lab=S_U}
C {lab_pin.sym} -20 1360 0 0 {name=l146 lab=KD_U}
C {lab_pin.sym} 20 1390 0 0 {name=l147 lab=MB_U}
C {lab_pin.sym} 20 1360 0 0 {name=l148 lab=VSS}
T {slave gate} 90 1320 0 0 0.2 0.2 {}
C {pfet.sym} 520 1360 0 0 {name=NTSPU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 1330 0 0 {name=l149 lab=MB_U}
C {lab_pin.sym} 500 1360 0 0 {name=l150 lab=KB_U}
C {lab_pin.sym} 540 1390 0 0 {name=l151 lab=S_U}
C {lab_pin.sym} 540 1360 0 0 {name=l152 lab=VDDL}
T {slave gate} 610 1320 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1360 0 0 {name=NPSIU model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 1330 0 0 {name=l153 lab=VDDL}
C {lab_pin.sym} 1020 1360 0 0 {name=l154 lab=S_U}
C {lab_pin.sym} 1060 1390 0 0 {name=l155 lab=SB_U}
C {lab_pin.sym} 1060 1360 0 0 {name=l156 lab=VDDL}
T {slave} 1130 1320 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1360 0 0 {name=NNSIU model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 1330 0 0 {name=l157 lab=SB_U}
C {lab_pin.sym} 1540 1360 0 0 {name=l158 lab=S_U}
C {lab_pin.sym} 1580 1390 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1580 1360 0 0 {name=l160 lab=VSS}
T {slave} 1650 1320 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1360 0 0 {name=NFSP1U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 1330 0 0 {name=l161 lab=VDDL}
C {lab_pin.sym} 2060 1360 0 0 {name=l162 lab=SB_U}
C {lab_pin.sym} 2100 1390 0 0 {name=l163 lab=FS1_U}
C {lab_pin.sym} 2100 1360 0 0 {name=l164 lab=VDDL}
T {slave keeper, on while the clock is low} 2170 1320 0 0 0.2 0.2 {}
C {pfet.sym} 2600 1360 0 0 {name=NFSP2U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 1330 0 0 {name=l165 lab=FS1_U}
C {lab_pin.sym} 2580 1360 0 0 {name=l166 lab=KD_U}
C {lab_pin.sym} 2620 1390 0 0 {name=l167 lab=S_U}
C {lab_pin.sym} 2620 1360 0 0 {name=l168 lab=VDDL}
T {slave keeper, on while the clock is low} 2690 1320 0 0 0.2 0.2 {}
C {nfet.sym} 0 1560 0 0 {name=NFSN2U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1530 0 0 {name=l169 lab=S_U}
C {lab_pin.sym} -20 1560 0 0 {name=l170 lab=KB_U}
C {lab_pin.sym} 20 1590 0 0 {name=l171 lab=FS2_U}
C {lab_pin.sym} 20 1560 0 0 {name=l172 lab=VSS}
T {slave keeper, on while the clock is low} 90 1520 0 0 0.2 0.2 {}
C {nfet.sym} 520 1560 0 0 {name=NFSN1U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 1530 0 0 {name=l173 lab=FS2_U}
C {lab_pin.sym} 500 1560 0 0 {name=l174 lab=SB_U}
C {lab_pin.sym} 540 1590 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 540 1560 0 0 {name=l176 lab=VSS}
T {slave keeper, on while the clock is low} 610 1520 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1560 0 0 {name=NPOU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 1530 0 0 {name=l177 lab=VDDL}
C {lab_pin.sym} 1020 1560 0 0 {name=l178 lab=S_U}
C {lab_pin.sym} 1060 1590 0 0 {name=l179 lab=ERRUP}
C {lab_pin.sym} 1060 1560 0 0 {name=l180 lab=VDDL}
T {output to the logic} 1130 1520 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1560 0 0 {name=NNOU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 1530 0 0 {name=l181 lab=ERRUP}
C {lab_pin.sym} 1540 1560 0 0 {name=l182 lab=S_U}
C {lab_pin.sym} 1580 1590 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1580 1560 0 0 {name=l184 lab=VSS}
T {output to the logic} 1650 1520 0 0 0.2 0.2 {}
T {FB delay: built like the reset path} 0 1800 0 0 0.3 0.3 {}
C {pfet.sym} 0 1880 0 0 {name=NPID model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1850 0 0 {name=l185 lab=VDDL}
C {lab_pin.sym} -20 1880 0 0 {name=l186 lab=FB}
C {lab_pin.sym} 20 1910 0 0 {name=l187 lab=C0_D}
C {lab_pin.sym} 20 1880 0 0 {name=l188 lab=VDDL}
T {1 fin: light load on the clock} 90 1840 0 0 0.2 0.2 {}
C {nfet.sym} 520 1880 0 0 {name=NNID model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 1850 0 0 {name=l189 lab=C0_D}
C {lab_pin.sym} 500 1880 0 0 {name=l190 lab=FB}
C {lab_pin.sym} 540 1910 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 540 1880 0 0 {name=l192 lab=VSS}
T {1 fin: light load on the clock} 610 1840 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1880 0 0 {name=NPRADA model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 1850 0 0 {name=l193 lab=VDDL}
C {lab_pin.sym} 1020 1880 0 0 {name=l194 lab=C0_D}
C {lab_pin.sym} 1060 1910 0 0 {name=l195 lab=C1_D}
C {lab_pin.sym} 1060 1880 0 0 {name=l196 lab=VDDL}
T {as the and of UP and DN} 1130 1840 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1880 0 0 {name=NPRADB model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 1850 0 0 {name=l197 lab=VDDL}
C {lab_pin.sym} 1540 1880 0 0 {name=l198 lab=VDDL}
C {lab_pin.sym} 1580 1910 0 0 {name=l199 lab=C1_D}
C {lab_pin.sym} 1580 1880 0 0 {name=l200 lab=VDDL}
T {as the and of UP and DN} 1650 1840 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1880 0 0 {name=NNRADA model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 1850 0 0 {name=l201 lab=C1_D}
C {lab_pin.sym} 2060 1880 0 0 {name=l202 lab=C0_D}
C {lab_pin.sym} 2100 1910 0 0 {name=l203 lab=M1_D}
C {lab_pin.sym} 2100 1880 0 0 {name=l204 lab=VSS}
T {as the and of UP and DN} 2170 1840 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1880 0 0 {name=NNRADB model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 1850 0 0 {name=l205 lab=M1_D}
C {lab_pin.sym} 2580 1880 0 0 {name=l206 lab=VDDL}
C {lab_pin.sym} 2620 1910 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2620 1880 0 0 {name=l208 lab=VSS}
T {as the and of UP and DN} 2690 1840 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=NPRBD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2050 0 0 {name=l209 lab=VDDL}
C {lab_pin.sym} -20 2080 0 0 {name=l210 lab=C1_D}
C {lab_pin.sym} 20 2110 0 0 {name=l211 lab=C2_D}
C {lab_pin.sym} 20 2080 0 0 {name=l212 lab=VDDL}
T {as the reset delay} 90 2040 0 0 0.2 0.2 {}
C {nfet.sym} 520 2080 0 0 {name=NNRBD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 2050 0 0 {name=l213 lab=C2_D}
C {lab_pin.sym} 500 2080 0 0 {name=l214 lab=C1_D}
C {lab_pin.sym} 540 2110 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 540 2080 0 0 {name=l216 lab=VSS}
T {as the reset delay} 610 2040 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2080 0 0 {name=NPRCD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 2050 0 0 {name=l217 lab=VDDL}
C {lab_pin.sym} 1020 2080 0 0 {name=l218 lab=C2_D}
C {lab_pin.sym} 1060 2110 0 0 {name=l219 lab=C3_D}
C {lab_pin.sym} 1060 2080 0 0 {name=l220 lab=VDDL}
T {as the reset delay} 1130 2040 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2080 0 0 {name=NNRCD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 2050 0 0 {name=l221 lab=C3_D}
C {lab_pin.sym} 1540 2080 0 0 {name=l222 lab=C2_D}
C {lab_pin.sym} 1580 2110 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1580 2080 0 0 {name=l224 lab=VSS}
T {as the reset delay} 1650 2040 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2080 0 0 {name=NPRDDA model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2100 2050 0 0 {name=l225 lab=VDDL}
C {lab_pin.sym} 2060 2080 0 0 {name=l226 lab=C3_D}
C {lab_pin.sym} 2100 2110 0 0 {name=l227 lab=C4_D}
C {lab_pin.sym} 2100 2080 0 0 {name=l228 lab=VDDL}
T {as the last reset driver} 2170 2040 0 0 0.2 0.2 {}
C {pfet.sym} 2600 2080 0 0 {name=NPRDDB model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2620 2050 0 0 {name=l229 lab=VDDL}
C {lab_pin.sym} 2580 2080 0 0 {name=l230 lab=VDDL}
C {lab_pin.sym} 2620 2110 0 0 {name=l231 lab=C4_D}
C {lab_pin.sym} 2620 2080 0 0 {name=l232 lab=VDDL}
T {as the last reset driver} 2690 2040 0 0 0.2 0.2 {}
C {nfet.sym} 0 2280 0 0 {name=NNRDDA model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 2250 0 0 {name=l233 lab=C4_D}
C {lab_pin.sym} -20 2280 0 0 {name=l234 lab=C3_D}
C {lab_pin.sym} 20 2310 0 0 {name=l235 lab=M4_D}
C {lab_pin.sym} 20 2280 0 0 {name=l236 lab=VSS}
T {as the last reset driver} 90 2240 0 0 0.2 0.2 {}
C {nfet.sym} 520 2280 0 0 {name=NNRDDB model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 540 2250 0 0 {name=l237 lab=M4_D}
C {lab_pin.sym} 500 2280 0 0 {name=l238 lab=VDDL}
C {lab_pin.sym} 540 2310 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 540 2280 0 0 {name=l240 lab=VSS}
T {as the last reset driver} 610 2240 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2280 0 0 {name=NPRED model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 2250 0 0 {name=l241 lab=VDDL}
C {lab_pin.sym} 1020 2280 0 0 {name=l242 lab=C4_D}
C {lab_pin.sym} 1060 2310 0 0 {name=l243 lab=C5_D}
C {lab_pin.sym} 1060 2280 0 0 {name=l244 lab=VDDL}
T {as the flip-flop's reset device} 1130 2240 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2280 0 0 {name=NNRED model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 2250 0 0 {name=l245 lab=C5_D}
C {lab_pin.sym} 1540 2280 0 0 {name=l246 lab=C4_D}
C {lab_pin.sym} 1580 2310 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1580 2280 0 0 {name=l248 lab=VSS}
T {as the flip-flop's reset device} 1650 2240 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2280 0 0 {name=NPRFD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 2250 0 0 {name=l249 lab=VDDL}
C {lab_pin.sym} 2060 2280 0 0 {name=l250 lab=C5_D}
C {lab_pin.sym} 2100 2310 0 0 {name=l251 lab=C6_D}
C {lab_pin.sym} 2100 2280 0 0 {name=l252 lab=VDDL}
T {as the flip-flop's output chain} 2170 2240 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2280 0 0 {name=NNRFD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 2250 0 0 {name=l253 lab=C6_D}
C {lab_pin.sym} 2580 2280 0 0 {name=l254 lab=C5_D}
C {lab_pin.sym} 2620 2310 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2620 2280 0 0 {name=l256 lab=VSS}
T {as the flip-flop's output chain} 2690 2240 0 0 0.2 0.2 {}
C {pfet.sym} 0 2480 0 0 {name=NPW1D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2450 0 0 {name=l257 lab=VDDL}
C {lab_pin.sym} -20 2480 0 0 {name=l258 lab=C6_D}
C {lab_pin.sym} 20 2510 0 0 {name=l259 lab=W1_D}
C {lab_pin.sym} 20 2480 0 0 {name=l260 lab=VDDL}
T {window stage} 90 2440 0 0 0.2 0.2 {}
C {nfet.sym} 520 2480 0 0 {name=NNW1D model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 2450 0 0 {name=l261 lab=W1_D}
C {lab_pin.sym} 500 2480 0 0 {name=l262 lab=C6_D}
C {lab_pin.sym} 540 2510 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 540 2480 0 0 {name=l264 lab=VSS}
T {window stage} 610 2440 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2480 0 0 {name=NPW2D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 2450 0 0 {name=l265 lab=VDDL}
C {lab_pin.sym} 1020 2480 0 0 {name=l266 lab=W1_D}
C {lab_pin.sym} 1060 2510 0 0 {name=l267 lab=W2_D}
C {lab_pin.sym} 1060 2480 0 0 {name=l268 lab=VDDL}
T {window stage} 1130 2440 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2480 0 0 {name=NNW2D model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 2450 0 0 {name=l269 lab=W2_D}
C {lab_pin.sym} 1540 2480 0 0 {name=l270 lab=W1_D}
C {lab_pin.sym} 1580 2510 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1580 2480 0 0 {name=l272 lab=VSS}
T {window stage} 1650 2440 0 0 0.2 0.2 {}
C {pfet.sym} 2080 2480 0 0 {name=NPW3D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 2450 0 0 {name=l273 lab=VDDL}
C {lab_pin.sym} 2060 2480 0 0 {name=l274 lab=W2_D}
C {lab_pin.sym} 2100 2510 0 0 {name=l275 lab=W3_D}
C {lab_pin.sym} 2100 2480 0 0 {name=l276 lab=VDDL}
T {window stage} 2170 2440 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2480 0 0 {name=NNW3D model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 2450 0 0 {name=l277 lab=W3_D}
C {lab_pin.sym} 2580 2480 0 0 {name=l278 lab=W2_D}
C {lab_pin.sym} 2620 2510 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2620 2480 0 0 {name=l280 lab=VSS}
T {window stage} 2690 2440 0 0 0.2 0.2 {}
T {sampler of DN: static master-slave flip-flop} 0 2720 0 0 0.3 0.3 {}
C {pfet.sym} 0 2800 0 0 {name=NPK1D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2770 0 0 {name=l281 lab=VDDL}
C {lab_pin.sym} -20 2800 0 0 {name=l282 lab=W3_D}
C {lab_pin.sym} 20 2830 0 0 {name=l283 lab=KB_D}
C {lab_pin.sym} 20 2800 0 0 {name=l284 lab=VDDL}
T {local clock} 90 2760 0 0 0.2 0.2 {}
C {nfet.sym} 520 2800 0 0 {name=NNK1D model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 2770 0 0 {name=l285 lab=KB_D}
C {lab_pin.sym} 500 2800 0 0 {name=l286 lab=W3_D}
C {lab_pin.sym} 540 2830 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 540 2800 0 0 {name=l288 lab=VSS}
T {local clock} 610 2760 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2800 0 0 {name=NPK2D model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 2770 0 0 {name=l289 lab=VDDL}
C {lab_pin.sym} 1020 2800 0 0 {name=l290 lab=KB_D}
C {lab_pin.sym} 1060 2830 0 0 {name=l291 lab=KD_D}
C {lab_pin.sym} 1060 2800 0 0 {name=l292 lab=VDDL}
T {local clock} 1130 2760 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2800 0 0 {name=NNK2D model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 2770 0 0 {name=l293 lab=KD_D}
C {lab_pin.sym} 1540 2800 0 0 {name=l294 lab=KB_D}
C {lab_pin.sym} 1580 2830 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 1580 2800 0 0 {name=l296 lab=VSS}
T {local clock} 1650 2760 0 0 0.2 0.2 {}
C {nfet.sym} 2080 2800 0 0 {name=NTMD model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 2770 0 0 {name=l297 lab=M_D}
C {lab_pin.sym} 2060 2800 0 0 {name=l298 lab=KB_D}
C {lab_pin.sym} 2100 2830 0 0 {name=l299 lab=DN}
C {lab_pin.sym} 2100 2800 0 0 {name=l300 lab=VSS}
T {master gate: 1 fin, light load on the pump switch drive} 2170 2760 0 0 0.2 0.2 {}
C {pfet.sym} 2600 2800 0 0 {name=NTMPD model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 2770 0 0 {name=l301 lab=DN}
C {lab_pin.sym} 2580 2800 0 0 {name=l302 lab=KD_D}
C {lab_pin.sym} 2620 2830 0 0 {name=l303 lab=M_D}
C {lab_pin.sym} 2620 2800 0 0 {name=l304 lab=VDDL}
T {master gate: 1 fin, light load on the pump switch drive} 2690 2760 0 0 0.2 0.2 {}
C {pfet.sym} 0 3000 0 0 {name=NPMID model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2970 0 0 {name=l305 lab=VDDL}
C {lab_pin.sym} -20 3000 0 0 {name=l306 lab=M_D}
C {lab_pin.sym} 20 3030 0 0 {name=l307 lab=MB_D}
C {lab_pin.sym} 20 3000 0 0 {name=l308 lab=VDDL}
T {master} 90 2960 0 0 0.2 0.2 {}
C {nfet.sym} 520 3000 0 0 {name=NNMID model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 2970 0 0 {name=l309 lab=MB_D}
C {lab_pin.sym} 500 3000 0 0 {name=l310 lab=M_D}
C {lab_pin.sym} 540 3030 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 540 3000 0 0 {name=l312 lab=VSS}
T {master} 610 2960 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3000 0 0 {name=NFMP1D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 2970 0 0 {name=l313 lab=VDDL}
C {lab_pin.sym} 1020 3000 0 0 {name=l314 lab=MB_D}
C {lab_pin.sym} 1060 3030 0 0 {name=l315 lab=FM1_D}
C {lab_pin.sym} 1060 3000 0 0 {name=l316 lab=VDDL}
T {master keeper, on while the clock is high} 1130 2960 0 0 0.2 0.2 {}
C {pfet.sym} 1560 3000 0 0 {name=NFMP2D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 2970 0 0 {name=l317 lab=FM1_D}
C {lab_pin.sym} 1540 3000 0 0 {name=l318 lab=KB_D}
C {lab_pin.sym} 1580 3030 0 0 {name=l319 lab=M_D}
C {lab_pin.sym} 1580 3000 0 0 {name=l320 lab=VDDL}
T {master keeper, on while the clock is high} 1650 2960 0 0 0.2 0.2 {}
C {nfet.sym} 2080 3000 0 0 {name=NFMN2D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 2970 0 0 {name=l321 lab=M_D}
C {lab_pin.sym} 2060 3000 0 0 {name=l322 lab=KD_D}
C {lab_pin.sym} 2100 3030 0 0 {name=l323 lab=FM2_D}
C {lab_pin.sym} 2100 3000 0 0 {name=l324 lab=VSS}
T {master keeper, on while the clock is high} 2170 2960 0 0 0.2 0.2 {}
C {nfet.sym} 2600 3000 0 0 {name=NFMN1D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 2970 0 0 {name=l325 lab=FM2_D}
C {lab_pin.sym} 2580 3000 0 0 {name=l326 lab=MB_D}
C {lab_pin.sym} 2620 3030 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 2620 3000 0 0 {name=l328 lab=VSS}
T {master keeper, on while the clock is high} 2690 2960 0 0 0.2 0.2 {}
C {nfet.sym} 0 3200 0 0 {name=NTSD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 3170 0 0 {name=l329 lab=S_D}
C {lab_pin.sym} -20 3200 0 0 {name=l330 lab=KD_D}
C {lab_pin.sym} 20 3230 0 0 {name=l331 lab=MB_D}
C {lab_pin.sym} 20 3200 0 0 {name=l332 lab=VSS}
T {slave gate} 90 3160 0 0 0.2 0.2 {}
C {pfet.sym} 520 3200 0 0 {name=NTSPD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 3170 0 0 {name=l333 lab=MB_D}
C {lab_pin.sym} 500 3200 0 0 {name=l334 lab=KB_D}
C {lab_pin.sym} 540 3230 0 0 {name=l335 lab=S_D}
C {lab_pin.sym} 540 3200 0 0 {name=l336 lab=VDDL}
T {slave gate} 610 3160 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3200 0 0 {name=NPSID model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 3170 0 0 {name=l337 lab=VDDL}
C {lab_pin.sym} 1020 3200 0 0 {name=l338 lab=S_D}
C {lab_pin.sym} 1060 3230 0 0 {name=l339 lab=SB_D}
C {lab_pin.sym} 1060 3200 0 0 {name=l340 lab=VDDL}
T {slave} 1130 3160 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3200 0 0 {name=NNSID model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 3170 0 0 {name=l341 lab=SB_D}
C {lab_pin.sym} 1540 3200 0 0 {name=l342 lab=S_D}
C {lab_pin.sym} 1580 3230 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1580 3200 0 0 {name=l344 lab=VSS}
T {slave} 1650 3160 0 0 0.2 0.2 {}
C {pfet.sym} 2080 3200 0 0 {name=NFSP1D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 3170 0 0 {name=l345 lab=VDDL}
C {lab_pin.sym} 2060 3200 0 0 {name=l346 lab=SB_D}
C {lab_pin.sym} 2100 3230 0 0 {name=l347 lab=FS1_D}
C {lab_pin.sym} 2100 3200 0 0 {name=l348 lab=VDDL}
T {slave keeper, on while the clock is low} 2170 3160 0 0 0.2 0.2 {}
C {pfet.sym} 2600 3200 0 0 {name=NFSP2D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 3170 0 0 {name=l349 lab=FS1_D}
C {lab_pin.sym} 2580 3200 0 0 {name=l350 lab=KD_D}
C {lab_pin.sym} 2620 3230 0 0 {name=l351 lab=S_D}
C {lab_pin.sym} 2620 3200 0 0 {name=l352 lab=VDDL}
T {slave keeper, on while the clock is low} 2690 3160 0 0 0.2 0.2 {}
C {nfet.sym} 0 3400 0 0 {name=NFSN2D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 3370 0 0 {name=l353 lab=S_D}
C {lab_pin.sym} -20 3400 0 0 {name=l354 lab=KB_D}
C {lab_pin.sym} 20 3430 0 0 {name=l355 lab=FS2_D}
C {lab_pin.sym} 20 3400 0 0 {name=l356 lab=VSS}
T {slave keeper, on while the clock is low} 90 3360 0 0 0.2 0.2 {}
C {nfet.sym} 520 3400 0 0 {name=NFSN1D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 3370 0 0 {name=l357 lab=FS2_D}
C {lab_pin.sym} 500 3400 0 0 {name=l358 lab=SB_D}
C {lab_pin.sym} 540 3430 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 540 3400 0 0 {name=l360 lab=VSS}
T {slave keeper, on while the clock is low} 610 3360 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3400 0 0 {name=NPOD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 3370 0 0 {name=l361 lab=VDDL}
C {lab_pin.sym} 1020 3400 0 0 {name=l362 lab=S_D}
C {lab_pin.sym} 1060 3430 0 0 {name=l363 lab=ERRDN}
C {lab_pin.sym} 1060 3400 0 0 {name=l364 lab=VDDL}
T {output to the logic} 1130 3360 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3400 0 0 {name=NNOD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 3370 0 0 {name=l365 lab=ERRDN}
C {lab_pin.sym} 1540 3400 0 0 {name=l366 lab=S_D}
C {lab_pin.sym} 1580 3430 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 1580 3400 0 0 {name=l368 lab=VSS}
T {output to the logic} 1650 3360 0 0 0.2 0.2 {}
