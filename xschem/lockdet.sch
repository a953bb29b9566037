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
T {Lock window: REF delayed by four inverters, each into 50 fins of gate, clocks a static master-slave latch that samples UP; ERRUP is UP as it stood at K. FB and DN the same for ERRDN} 0 -80 0 0 0.3 0.3 {}
C {pfet.sym} 0 40 0 0 {name=NPD1U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=D1_U}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 10 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=VDDL}
T {1 fin: light load on REF; into 50 fins of gate, about 30 ps a stage at tt} 90 0 0 0 0.2 0.2 {}
C {nfet.sym} 520 40 0 0 {name=NND1U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 10 0 0 {name=l5 lab=D1_U}
C {lab_pin.sym} 500 40 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 540 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 540 40 0 0 {name=l8 lab=VSS}
T {1 fin: light load on REF; into 50 fins of gate, about 30 ps a stage at tt} 610 0 0 0 0.2 0.2 {}
C {nfet.sym} 1040 40 0 0 {name=NLD1U model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 1060 10 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1020 40 0 0 {name=l10 lab=D1_U}
C {lab_pin.sym} 1060 70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 40 0 0 {name=l12 lab=VSS}
T {50 fins of gate: four stages put K 138 ps after the edge at tt, that is UP's fall 66 ps after FB, the 60 ps window and the latch's 12 ps} 1130 0 0 0 0.2 0.2 {}
C {pfet.sym} 1560 40 0 0 {name=NPD2U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 70 0 0 {name=l13 lab=D2_U}
C {lab_pin.sym} 1540 40 0 0 {name=l14 lab=D1_U}
C {lab_pin.sym} 1580 10 0 0 {name=l15 lab=VDDL}
C {lab_pin.sym} 1580 40 0 0 {name=l16 lab=VDDL}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 1650 0 0 0 0.2 0.2 {}
C {nfet.sym} 2080 40 0 0 {name=NND2U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 10 0 0 {name=l17 lab=D2_U}
C {lab_pin.sym} 2060 40 0 0 {name=l18 lab=D1_U}
C {lab_pin.sym} 2100 70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2100 40 0 0 {name=l20 lab=VSS}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 2170 0 0 0 0.2 0.2 {}
C {nfet.sym} 2600 40 0 0 {name=NLD2U model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 2620 10 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 2580 40 0 0 {name=l22 lab=D2_U}
C {lab_pin.sym} 2620 70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2620 40 0 0 {name=l24 lab=VSS}
T {50 fins of gate: four stages put K 138 ps after the edge at tt, that is UP's fall 66 ps after FB, the 60 ps window and the latch's 12 ps} 2690 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=NPD3U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=D3_U}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=D2_U}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=VDDL}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VDDL}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 90 200 0 0 0.2 0.2 {}
C {nfet.sym} 520 240 0 0 {name=NND3U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 210 0 0 {name=l29 lab=D3_U}
C {lab_pin.sym} 500 240 0 0 {name=l30 lab=D2_U}
C {lab_pin.sym} 540 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 240 0 0 {name=l32 lab=VSS}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 610 200 0 0 0.2 0.2 {}
C {nfet.sym} 1040 240 0 0 {name=NLD3U model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 1060 210 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 240 0 0 {name=l34 lab=D3_U}
C {lab_pin.sym} 1060 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1060 240 0 0 {name=l36 lab=VSS}
T {50 fins of gate: four stages put K 138 ps after the edge at tt, that is UP's fall 66 ps after FB, the 60 ps window and the latch's 12 ps} 1130 200 0 0 0.2 0.2 {}
C {pfet.sym} 1560 240 0 0 {name=NPD4U model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 270 0 0 {name=l37 lab=D4_U}
C {lab_pin.sym} 1540 240 0 0 {name=l38 lab=D3_U}
C {lab_pin.sym} 1580 210 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} 1580 240 0 0 {name=l40 lab=VDDL}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 1650 200 0 0 0.2 0.2 {}
C {nfet.sym} 2080 240 0 0 {name=NND4U model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 210 0 0 {name=l41 lab=D4_U}
C {lab_pin.sym} 2060 240 0 0 {name=l42 lab=D3_U}
C {lab_pin.sym} 2100 270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2100 240 0 0 {name=l44 lab=VSS}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 2170 200 0 0 0.2 0.2 {}
C {nfet.sym} 2600 240 0 0 {name=NLD4U model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 2620 210 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2580 240 0 0 {name=l46 lab=D4_U}
C {lab_pin.sym} 2620 270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2620 240 0 0 {name=l48 lab=VSS}
T {50 fins of gate: four stages put K 138 ps after the edge at tt, that is UP's fall 66 ps after FB, the 60 ps window and the latch's 12 ps} 2690 200 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=NPKBU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=KB_U}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=D4_U}
C {lab_pin.sym} 20 410 0 0 {name=l51 lab=VDDL}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=VDDL}
T {2 fins: sharp clock edge from the slow chain} 90 400 0 0 0.2 0.2 {}
C {nfet.sym} 520 440 0 0 {name=NNKBU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 410 0 0 {name=l53 lab=KB_U}
C {lab_pin.sym} 500 440 0 0 {name=l54 lab=D4_U}
C {lab_pin.sym} 540 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=VSS}
T {2 fins: sharp clock edge from the slow chain} 610 400 0 0 0.2 0.2 {}
C {pfet.sym} 1040 440 0 0 {name=NPKU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 470 0 0 {name=l57 lab=K_U}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=KB_U}
C {lab_pin.sym} 1060 410 0 0 {name=l59 lab=VDDL}
C {lab_pin.sym} 1060 440 0 0 {name=l60 lab=VDDL}
T {2 fins: drives both pass gates; rises with the input edge} 1130 400 0 0 0.2 0.2 {}
C {nfet.sym} 1560 440 0 0 {name=NNKU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 410 0 0 {name=l61 lab=K_U}
C {lab_pin.sym} 1540 440 0 0 {name=l62 lab=KB_U}
C {lab_pin.sym} 1580 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 440 0 0 {name=l64 lab=VSS}
T {2 fins: drives both pass gates; rises with the input edge} 1650 400 0 0 0.2 0.2 {}
C {nfet.sym} 2080 440 0 0 {name=NTMNU model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 410 0 0 {name=l65 lab=M_U}
C {lab_pin.sym} 2060 440 0 0 {name=l66 lab=KB_U}
C {lab_pin.sym} 2100 470 0 0 {name=l67 lab=UP}
C {lab_pin.sym} 2100 440 0 0 {name=l68 lab=VSS}
T {1 fin: the only load on UP, open while K is low} 2170 400 0 0 0.2 0.2 {}
C {pfet.sym} 2600 440 0 0 {name=NTMPU model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 470 0 0 {name=l69 lab=M_U}
C {lab_pin.sym} 2580 440 0 0 {name=l70 lab=K_U}
C {lab_pin.sym} 2620 410 0 0 {name=l71 lab=UP}
C {lab_pin.sym} 2620 440 0 0 {name=l72 lab=VDDL}
T {1 fin: the only load on UP, open while K is low} 2690 400 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=NPMIU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 670 0 0 {name=l73 lab=MB_U}
C {lab_pin.sym} -20 640 0 0 {name=l74 lab=M_U}
C {lab_pin.sym} 20 610 0 0 {name=l75 lab=VDDL}
C {lab_pin.sym} 20 640 0 0 {name=l76 lab=VDDL}
T {2 fins: writes the slave through its pass gate} 90 600 0 0 0.2 0.2 {}
C {nfet.sym} 520 640 0 0 {name=NNMIU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 610 0 0 {name=l77 lab=MB_U}
C {lab_pin.sym} 500 640 0 0 {name=l78 lab=M_U}
C {lab_pin.sym} 540 670 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 540 640 0 0 {name=l80 lab=VSS}
T {2 fins: writes the slave through its pass gate} 610 600 0 0 0.2 0.2 {}
C {pfet.sym} 1040 640 0 0 {name=NPMKU model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 670 0 0 {name=l81 lab=M_U}
C {lab_pin.sym} 1020 640 0 0 {name=l82 lab=MB_U}
C {lab_pin.sym} 1060 610 0 0 {name=l83 lab=VDDL}
C {lab_pin.sym} 1060 640 0 0 {name=l84 lab=VDDL}
T {1 fin, 60 nm lvt: weak keeper the pass gate overwrites} 1130 600 0 0 0.2 0.2 {}
C {nfet.sym} 1560 640 0 0 {name=NNMKU model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1580 610 0 0 {name=l85 lab=M_U}
C {lab_pin.sym} 1540 640 0 0 {name=l86 lab=MB_U}
C {lab_pin.sym} 1580 670 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1580 640 0 0 {name=l88 lab=VSS}
T {1 fin, 60 nm lvt: weak keeper the pass gate overwrites} 1650 600 0 0 0.2 0.2 {}
C {nfet.sym} 2080 640 0 0 {name=NTSNU model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 610 0 0 {name=l89 lab=S_U}
C {lab_pin.sym} 2060 640 0 0 {name=l90 lab=K_U}
C {lab_pin.sym} 2100 670 0 0 {name=l91 lab=MB_U}
C {lab_pin.sym} 2100 640 0 0 {name=l92 lab=VSS}
T {1 fin: open while K is high} 2170 600 0 0 0.2 0.2 {}
C {pfet.sym} 2600 640 0 0 {name=NTSPU model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 670 0 0 {name=l93 lab=S_U}
C {lab_pin.sym} 2580 640 0 0 {name=l94 lab=KB_U}
C {lab_pin.sym} 2620 610 0 0 {name=l95 lab=MB_U}
C {lab_pin.sym} 2620 640 0 0 {name=l96 lab=VDDL}
T {1 fin: open while K is high} 2690 600 0 0 0.2 0.2 {}
C {pfet.sym} 0 840 0 0 {name=NPOU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=ERRUP}
C {lab_pin.sym} -20 840 0 0 {name=l98 lab=S_U}
C {lab_pin.sym} 20 810 0 0 {name=l99 lab=VDDL}
C {lab_pin.sym} 20 840 0 0 {name=l100 lab=VDDL}
T {2 fins: drives ERRUP to the logic and holds the slave} 90 800 0 0 0.2 0.2 {}
C {nfet.sym} 520 840 0 0 {name=NNOU model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 810 0 0 {name=l101 lab=ERRUP}
C {lab_pin.sym} 500 840 0 0 {name=l102 lab=S_U}
C {lab_pin.sym} 540 870 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 540 840 0 0 {name=l104 lab=VSS}
T {2 fins: drives ERRUP to the logic and holds the slave} 610 800 0 0 0.2 0.2 {}
C {pfet.sym} 1040 840 0 0 {name=NPSKU model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 870 0 0 {name=l105 lab=S_U}
C {lab_pin.sym} 1020 840 0 0 {name=l106 lab=ERRUP}
C {lab_pin.sym} 1060 810 0 0 {name=l107 lab=VDDL}
C {lab_pin.sym} 1060 840 0 0 {name=l108 lab=VDDL}
T {1 fin, 60 nm lvt: weak keeper the pass gate overwrites} 1130 800 0 0 0.2 0.2 {}
C {nfet.sym} 1560 840 0 0 {name=NNSKU model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1580 810 0 0 {name=l109 lab=S_U}
C {lab_pin.sym} 1540 840 0 0 {name=l110 lab=ERRUP}
C {lab_pin.sym} 1580 870 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1580 840 0 0 {name=l112 lab=VSS}
T {1 fin, 60 nm lvt: weak keeper the pass gate overwrites} 1650 800 0 0 0.2 0.2 {}
C {pfet.sym} 2080 840 0 0 {name=NPD1D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 870 0 0 {name=l113 lab=D1_D}
C {lab_pin.sym} 2060 840 0 0 {name=l114 lab=FB}
C {lab_pin.sym} 2100 810 0 0 {name=l115 lab=VDDL}
C {lab_pin.sym} 2100 840 0 0 {name=l116 lab=VDDL}
T {1 fin: light load on FB; into 50 fins of gate, about 30 ps a stage at tt} 2170 800 0 0 0.2 0.2 {}
C {nfet.sym} 2600 840 0 0 {name=NND1D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 810 0 0 {name=l117 lab=D1_D}
C {lab_pin.sym} 2580 840 0 0 {name=l118 lab=FB}
C {lab_pin.sym} 2620 870 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2620 840 0 0 {name=l120 lab=VSS}
T {1 fin: light load on FB; into 50 fins of gate, about 30 ps a stage at tt} 2690 800 0 0 0.2 0.2 {}
C {nfet.sym} 0 1040 0 0 {name=NLD1D model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 20 1010 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l122 lab=D1_D}
C {lab_pin.sym} 20 1070 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l124 lab=VSS}
T {50 fins of gate: four stages put K 138 ps after the edge at tt, that is DN's fall 66 ps after REF, the 60 ps window and the latch's 12 ps} 90 1000 0 0 0.2 0.2 {}
C {pfet.sym} 520 1040 0 0 {name=NPD2D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 1070 0 0 {name=l125 lab=D2_D}
C {lab_pin.sym} 500 1040 0 0 {name=l126 lab=D1_D}
C {lab_pin.sym} 540 1010 0 0 {name=l127 lab=VDDL}
C {lab_pin.sym} 540 1040 0 0 {name=l128 lab=VDDL}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 610 1000 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1040 0 0 {name=NND2D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 1010 0 0 {name=l129 lab=D2_D}
C {lab_pin.sym} 1020 1040 0 0 {name=l130 lab=D1_D}
C {lab_pin.sym} 1060 1070 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1060 1040 0 0 {name=l132 lab=VSS}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 1130 1000 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1040 0 0 {name=NLD2D model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 1580 1010 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1540 1040 0 0 {name=l134 lab=D2_D}
C {lab_pin.sym} 1580 1070 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1580 1040 0 0 {name=l136 lab=VSS}
T {50 fins of gate: four stages put K 138 ps after the edge at tt, that is DN's fall 66 ps after REF, the 60 ps window and the latch's 12 ps} 1650 1000 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1040 0 0 {name=NPD3D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2100 1070 0 0 {name=l137 lab=D3_D}
C {lab_pin.sym} 2060 1040 0 0 {name=l138 lab=D2_D}
C {lab_pin.sym} 2100 1010 0 0 {name=l139 lab=VDDL}
C {lab_pin.sym} 2100 1040 0 0 {name=l140 lab=VDDL}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 2170 1000 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1040 0 0 {name=NND3D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 1010 0 0 {name=l141 lab=D3_D}
C {lab_pin.sym} 2580 1040 0 0 {name=l142 lab=D2_D}
C {lab_pin.sym} 2620 1070 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2620 1040 0 0 {name=l144 lab=VSS}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 2690 1000 0 0 0.2 0.2 {}
C {nfet.sym} 0 1240 0 0 {name=NLD3D model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 20 1210 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} -20 1240 0 0 {name=l146 lab=D3_D}
C {lab_pin.sym} 20 1270 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1240 0 0 {name=l148 lab=VSS}
T {50 fins of gate: four stages put K 138 ps after the edge at tt, that is DN's fall 66 ps after REF, the 60 ps window and the latch's 12 ps} 90 1200 0 0 0.2 0.2 {}
C {pfet.sym} 520 1240 0 0 {name=NPD4D model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 1270 0 0 {name=l149 lab=D4_D}
C {lab_pin.sym} 500 1240 0 0 {name=l150 lab=D3_D}
C {lab_pin.sym} 540 1210 0 0 {name=l151 lab=VDDL}
C {lab_pin.sym} 540 1240 0 0 {name=l152 lab=VDDL}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 610 1200 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1240 0 0 {name=NND4D model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 1210 0 0 {name=l153 lab=D4_D}
C {lab_pin.sym} 1020 1240 0 0 {name=l154 lab=D3_D}
C {lab_pin.sym} 1060 1270 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1060 1240 0 0 {name=l156 lab=VSS}
T {1 fin into 50 fins of gate: about 30 ps a stage at tt} 1130 1200 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1240 0 0 {name=NLD4D model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 1580 1210 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1540 1240 0 0 {name=l158 lab=D4_D}
C {lab_pin.sym} 1580 1270 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1580 1240 0 0 {name=l160 lab=VSS}
T {50 fins of gate: four stages put K 138 ps after the edge at tt, that is DN's fall 66 ps after REF, the 60 ps window and the latch's 12 ps} 1650 1200 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1240 0 0 {name=NPKBD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 1270 0 0 {name=l161 lab=KB_D}
C {lab_pin.sym} 2060 1240 0 0 {name=l162 lab=D4_D}
C {lab_pin.sym} 2100 1210 0 0 {name=l163 lab=VDDL}
C {lab_pin.sym} 2100 1240 0 0 {name=l164 lab=VDDL}
T {2 fins: sharp clock edge from the slow chain} 2170 1200 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1240 0 0 {name=NNKBD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 1210 0 0 {name=l165 lab=KB_D}
C {lab_pin.sym} 2580 1240 0 0 {name=l166 lab=D4_D}
C {lab_pin.sym} 2620 1270 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2620 1240 0 0 {name=l168 lab=VSS}
T {2 fins: sharp clock edge from the slow chain} 2690 1200 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=NPKD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1470 0 0 {name=l169 lab=K_D}
C {lab_pin.sym} -20 1440 0 0 {name=l170 lab=KB_D}
C {lab_pin.sym} 20 1410 0 0 {name=l171 lab=VDDL}
C {lab_pin.sym} 20 1440 0 0 {name=l172 lab=VDDL}
T {2 fins: drives both pass gates; rises with the input edge} 90 1400 0 0 0.2 0.2 {}
C {nfet.sym} 520 1440 0 0 {name=NNKD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 1410 0 0 {name=l173 lab=K_D}
C {lab_pin.sym} 500 1440 0 0 {name=l174 lab=KB_D}
C {lab_pin.sym} 540 1470 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 540 1440 0 0 {name=l176 lab=VSS}
T {2 fins: drives both pass gates; rises with the input edge} 610 1400 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1440 0 0 {name=NTMND model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 1410 0 0 {name=l177 lab=M_D}
C {lab_pin.sym} 1020 1440 0 0 {name=l178 lab=KB_D}
C {lab_pin.sym} 1060 1470 0 0 {name=l179 lab=DN}
C {lab_pin.sym} 1060 1440 0 0 {name=l180 lab=VSS}
T {1 fin: the only load on DN, open while K is low} 1130 1400 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1440 0 0 {name=NTMPD model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 1470 0 0 {name=l181 lab=M_D}
C {lab_pin.sym} 1540 1440 0 0 {name=l182 lab=K_D}
C {lab_pin.sym} 1580 1410 0 0 {name=l183 lab=DN}
C {lab_pin.sym} 1580 1440 0 0 {name=l184 lab=VDDL}
T {1 fin: the only load on DN, open while K is low} 1650 1400 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1440 0 0 {name=NPMID model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 1470 0 0 {name=l185 lab=MB_D}
C {lab_pin.sym} 2060 1440 0 0 {name=l186 lab=M_D}
C {lab_pin.sym} 2100 1410 0 0 {name=l187 lab=VDDL}
C {lab_pin.sym} 2100 1440 0 0 {name=l188 lab=VDDL}
T {2 fins: writes the slave through its pass gate} 2170 1400 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1440 0 0 {name=NNMID model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 1410 0 0 {name=l189 lab=MB_D}
C {lab_pin.sym} 2580 1440 0 0 {name=l190 lab=M_D}
C {lab_pin.sym} 2620 1470 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2620 1440 0 0 {name=l192 lab=VSS}
T {2 fins: writes the slave through its pass gate} 2690 1400 0 0 0.2 0.2 {}
C {pfet.sym} 0 1640 0 0 {name=NPMKD model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1670 0 0 {name=l193 lab=M_D}
C {lab_pin.sym} -20 1640 0 0 {name=l194 lab=MB_D}
C {lab_pin.sym} 20 1610 0 0 {name=l195 lab=VDDL}
C {lab_pin.sym} 20 1640 0 0 {name=l196 lab=VDDL}
T {1 fin, 60 nm lvt: weak keeper the pass gate overwrites} 90 1600 0 0 0.2 0.2 {}
C {nfet.sym} 520 1640 0 0 {name=NNMKD model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1610 0 0 {name=l197 lab=M_D}
C {lab_pin.sym} 500 1640 0 0 {name=l198 lab=MB_D}
C {lab_pin.sym} 540 1670 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 540 1640 0 0 {name=l200 lab=VSS}
T {1 fin, 60 nm lvt: weak keeper the pass gate overwrites} 610 1600 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1640 0 0 {name=NTSND model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 1610 0 0 {name=l201 lab=S_D}
C {lab_pin.sym} 1020 1640 0 0 {name=l202 lab=K_D}
C {lab_pin.sym} 1060 1670 0 0 {name=l203 lab=MB_D}
C {lab_pin.sym} 1060 1640 0 0 {name=l204 lab=VSS}
T {1 fin: open while K is high} 1130 1600 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1640 0 0 {name=NTSPD model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 1670 0 0 {name=l205 lab=S_D}
C {lab_pin.sym} 1540 1640 0 0 {name=l206 lab=KB_D}
C {lab_pin.sym} 1580 1610 0 0 {name=l207 lab=MB_D}
C {lab_pin.sym} 1580 1640 0 0 {name=l208 lab=VDDL}
T {1 fin: open while K is high} 1650 1600 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1640 0 0 {name=NPOD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 1670 0 0 {name=l209 lab=ERRDN}
C {lab_pin.sym} 2060 1640 0 0 {name=l210 lab=S_D}
C {lab_pin.sym} 2100 1610 0 0 {name=l211 lab=VDDL}
C {lab_pin.sym} 2100 1640 0 0 {name=l212 lab=VDDL}
T {2 fins: drives ERRDN to the logic and holds the slave} 2170 1600 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1640 0 0 {name=NNOD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2620 1610 0 0 {name=l213 lab=ERRDN}
C {lab_pin.sym} 2580 1640 0 0 {name=l214 lab=S_D}
C {lab_pin.sym} 2620 1670 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2620 1640 0 0 {name=l216 lab=VSS}
T {2 fins: drives ERRDN to the logic and holds the slave} 2690 1600 0 0 0.2 0.2 {}
C {pfet.sym} 0 1840 0 0 {name=NPSKD model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1870 0 0 {name=l217 lab=S_D}
C {lab_pin.sym} -20 1840 0 0 {name=l218 lab=ERRDN}
C {lab_pin.sym} 20 1810 0 0 {name=l219 lab=VDDL}
C {lab_pin.sym} 20 1840 0 0 {name=l220 lab=VDDL}
T {1 fin, 60 nm lvt: weak keeper the pass gate overwrites} 90 1800 0 0 0.2 0.2 {}
C {nfet.sym} 520 1840 0 0 {name=NNSKD model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1810 0 0 {name=l221 lab=S_D}
C {lab_pin.sym} 500 1840 0 0 {name=l222 lab=ERRDN}
C {lab_pin.sym} 540 1870 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 540 1840 0 0 {name=l224 lab=VSS}
T {1 fin, 60 nm lvt: weak keeper the pass gate overwrites} 610 1800 0 0 0.2 0.2 {}
