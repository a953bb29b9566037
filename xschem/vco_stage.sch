v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -310 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=B0}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=B1}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=B2}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=B3}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=B4}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=START}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VRING}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_slvt l=20n nfin=204}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VRING}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VRING}
T {204 fins: 3 mW ring at 4 GHz, white noise share} 60 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=NN1 model=nmos_slvt l=20n nfin=136}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {136 fins: edges match the pmos, duty 50 %} 60 140 0 0 0.2 0.2 {}
C {pfet.sym} 500 0 0 0 {name=NP2 model=pmos_slvt l=20n nfin=204}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=VRING}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=OUTP}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VRING}
T {204 fins: 3 mW ring at 4 GHz, white noise share} 560 -10 0 0 0.2 0.2 {}
C {nfet.sym} 500 150 0 0 {name=NN2 model=nmos_slvt l=20n nfin=136}
C {lab_pin.sym} 520 120 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 520 180 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 480 150 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 520 150 0 0 {name=l16 lab=VSS}
T {136 fins: edges match the pmos, duty 50 %} 560 140 0 0 0.2 0.2 {}
C {pfet.sym} 0 350 0 0 {name=NP3 model=pmos_slvt l=20n nfin=136}
C {lab_pin.sym} 20 320 0 0 {name=l17 lab=VRING}
C {lab_pin.sym} 20 380 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} -20 350 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 20 350 0 0 {name=l20 lab=VRING}
T {136 fins: even state, both low, cannot hold} 60 340 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=NN3 model=nmos_slvt l=20n nfin=136}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 20 530 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=VSS}
T {136 fins: even state, both high, cannot hold} 60 490 0 0 0.2 0.2 {}
C {pfet.sym} 500 350 0 0 {name=NP4 model=pmos_slvt l=20n nfin=136}
C {lab_pin.sym} 520 320 0 0 {name=l25 lab=VRING}
C {lab_pin.sym} 520 380 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 480 350 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 520 350 0 0 {name=l28 lab=VRING}
T {136 fins: even state, both low, cannot hold} 560 340 0 0 0.2 0.2 {}
C {nfet.sym} 500 500 0 0 {name=NN4 model=nmos_slvt l=20n nfin=136}
C {lab_pin.sym} 520 470 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 520 530 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 480 500 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 520 500 0 0 {name=l32 lab=VSS}
T {136 fins: even state, both high, cannot hold} 560 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=NS1 model=nmos_slvt l=20n nfin=544}
C {lab_pin.sym} 20 670 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 20 730 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l35 lab=START}
C {lab_pin.sym} 20 700 0 0 {name=l36 lab=VSS}
T {544 fins: holds the node low against its driver} 60 690 0 0 0.2 0.2 {}
C {nfet.sym} 500 700 0 0 {name=NS2 model=nmos_slvt l=20n nfin=544}
C {lab_pin.sym} 520 670 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 520 730 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l39 lab=START}
C {lab_pin.sym} 520 700 0 0 {name=l40 lab=VSS}
T {544 fins: holds the node low against its driver} 560 690 0 0 0.2 0.2 {}
C {nfet.sym} 0 850 0 0 {name=NS3 model=nmos_slvt l=20n nfin=544}
C {lab_pin.sym} 20 820 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 20 880 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -20 850 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 850 0 0 {name=l44 lab=VSS}
T {544 fins, off: loads OUTP and INP as START loads OUTN and INN} 60 840 0 0 0.2 0.2 {}
C {nfet.sym} 500 850 0 0 {name=NS4 model=nmos_slvt l=20n nfin=544}
C {lab_pin.sym} 520 820 0 0 {name=l45 lab=INP}
C {lab_pin.sym} 520 880 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 480 850 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 520 850 0 0 {name=l48 lab=VSS}
T {544 fins, off: loads OUTP and INP as START loads OUTN and INN} 560 840 0 0 0.2 0.2 {}
C {cap.sym} 0 1050 0 0 {name=CP0 value="\{11.9f*cfac\}"}
C {lab_pin.sym} 0 1020 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 0 1080 0 0 {name=l50 lab=XP0}
T {11.9 fF unit: 3.6-4.4 GHz from ss 125 C to ff -40 C} 40 1040 0 0 0.2 0.2 {}
C {nfet.sym} 20 1160 0 0 {name=NBP0 model=nmos_slvt l=20n nfin=68}
C {lab_pin.sym} 40 1130 0 0 {name=l51 lab=XP0}
C {lab_pin.sym} 40 1190 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 0 1160 0 0 {name=l53 lab=B0}
C {lab_pin.sym} 40 1160 0 0 {name=l54 lab=VSS}
T {68 fins: Ron*C 1.4 ps at ss} 80 1150 0 0 0.2 0.2 {}
C {cap.sym} 1000 1050 0 0 {name=CN0 value="\{11.9f*cfac\}"}
C {lab_pin.sym} 1000 1020 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 1000 1080 0 0 {name=l56 lab=XN0}
T {11.9 fF unit: 3.6-4.4 GHz from ss 125 C to ff -40 C} 1040 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1160 0 0 {name=NBN0 model=nmos_slvt l=20n nfin=68}
C {lab_pin.sym} 1040 1130 0 0 {name=l57 lab=XN0}
C {lab_pin.sym} 1040 1190 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1000 1160 0 0 {name=l59 lab=B0}
C {lab_pin.sym} 1040 1160 0 0 {name=l60 lab=VSS}
T {68 fins: Ron*C 1.4 ps at ss} 1080 1150 0 0 0.2 0.2 {}
C {cap.sym} 0 1300 0 0 {name=CP1 value="\{23.8f*cfac\}"}
C {lab_pin.sym} 0 1270 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 0 1330 0 0 {name=l62 lab=XP1}
T {2 units: bit 1} 40 1290 0 0 0.2 0.2 {}
C {nfet.sym} 20 1410 0 0 {name=NBP1 model=nmos_slvt l=20n nfin=136}
C {lab_pin.sym} 40 1380 0 0 {name=l63 lab=XP1}
C {lab_pin.sym} 40 1440 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 0 1410 0 0 {name=l65 lab=B1}
C {lab_pin.sym} 40 1410 0 0 {name=l66 lab=VSS}
T {136 fins: Ron*C 1.4 ps at ss} 80 1400 0 0 0.2 0.2 {}
C {cap.sym} 1000 1300 0 0 {name=CN1 value="\{23.8f*cfac\}"}
C {lab_pin.sym} 1000 1270 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 1000 1330 0 0 {name=l68 lab=XN1}
T {2 units: bit 1} 1040 1290 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1410 0 0 {name=NBN1 model=nmos_slvt l=20n nfin=136}
C {lab_pin.sym} 1040 1380 0 0 {name=l69 lab=XN1}
C {lab_pin.sym} 1040 1440 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1000 1410 0 0 {name=l71 lab=B1}
C {lab_pin.sym} 1040 1410 0 0 {name=l72 lab=VSS}
T {136 fins: Ron*C 1.4 ps at ss} 1080 1400 0 0 0.2 0.2 {}
C {cap.sym} 0 1550 0 0 {name=CP2 value="\{47.6f*cfac\}"}
C {lab_pin.sym} 0 1520 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 0 1580 0 0 {name=l74 lab=XP2}
T {4 units: bit 2} 40 1540 0 0 0.2 0.2 {}
C {nfet.sym} 20 1660 0 0 {name=NBP2 model=nmos_slvt l=20n nfin=272}
C {lab_pin.sym} 40 1630 0 0 {name=l75 lab=XP2}
C {lab_pin.sym} 40 1690 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 0 1660 0 0 {name=l77 lab=B2}
C {lab_pin.sym} 40 1660 0 0 {name=l78 lab=VSS}
T {272 fins: Ron*C 1.4 ps at ss} 80 1650 0 0 0.2 0.2 {}
C {cap.sym} 1000 1550 0 0 {name=CN2 value="\{47.6f*cfac\}"}
C {lab_pin.sym} 1000 1520 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 1000 1580 0 0 {name=l80 lab=XN2}
T {4 units: bit 2} 1040 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1660 0 0 {name=NBN2 model=nmos_slvt l=20n nfin=272}
C {lab_pin.sym} 1040 1630 0 0 {name=l81 lab=XN2}
C {lab_pin.sym} 1040 1690 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1000 1660 0 0 {name=l83 lab=B2}
C {lab_pin.sym} 1040 1660 0 0 {name=l84 lab=VSS}
T {272 fins: Ron*C 1.4 ps at ss} 1080 1650 0 0 0.2 0.2 {}
C {cap.sym} 0 1800 0 0 {name=CP3 value="\{95.2f*cfac\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 0 1830 0 0 {name=l86 lab=XP3}
T {8 units: bit 3} 40 1790 0 0 0.2 0.2 {}
C {nfet.sym} 20 1910 0 0 {name=NBP3 model=nmos_slvt l=20n nfin=544}
C {lab_pin.sym} 40 1880 0 0 {name=l87 lab=XP3}
C {lab_pin.sym} 40 1940 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 0 1910 0 0 {name=l89 lab=B3}
C {lab_pin.sym} 40 1910 0 0 {name=l90 lab=VSS}
T {544 fins: Ron*C 1.4 ps at ss} 80 1900 0 0 0.2 0.2 {}
C {cap.sym} 1000 1800 0 0 {name=CN3 value="\{95.2f*cfac\}"}
C {lab_pin.sym} 1000 1770 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 1000 1830 0 0 {name=l92 lab=XN3}
T {8 units: bit 3} 1040 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1910 0 0 {name=NBN3 model=nmos_slvt l=20n nfin=544}
C {lab_pin.sym} 1040 1880 0 0 {name=l93 lab=XN3}
C {lab_pin.sym} 1040 1940 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1000 1910 0 0 {name=l95 lab=B3}
C {lab_pin.sym} 1040 1910 0 0 {name=l96 lab=VSS}
T {544 fins: Ron*C 1.4 ps at ss} 1080 1900 0 0 0.2 0.2 {}
C {cap.sym} 0 2050 0 0 {name=CP4 value="\{190.4f*cfac\}"}
C {lab_pin.sym} 0 2020 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 0 2080 0 0 {name=l98 lab=XP4}
T {16 units: bit 4} 40 2040 0 0 0.2 0.2 {}
C {nfet.sym} 20 2160 0 0 {name=NBP4 model=nmos_slvt l=20n nfin=1088}
C {lab_pin.sym} 40 2130 0 0 {name=l99 lab=XP4}
C {lab_pin.sym} 40 2190 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 0 2160 0 0 {name=l101 lab=B4}
C {lab_pin.sym} 40 2160 0 0 {name=l102 lab=VSS}
T {1088 fins: Ron*C 1.4 ps at ss} 80 2150 0 0 0.2 0.2 {}
C {cap.sym} 1000 2050 0 0 {name=CN4 value="\{190.4f*cfac\}"}
C {lab_pin.sym} 1000 2020 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1000 2080 0 0 {name=l104 lab=XN4}
T {16 units: bit 4} 1040 2040 0 0 0.2 0.2 {}
C {nfet.sym} 1020 2160 0 0 {name=NBN4 model=nmos_slvt l=20n nfin=1088}
C {lab_pin.sym} 1040 2130 0 0 {name=l105 lab=XN4}
C {lab_pin.sym} 1040 2190 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1000 2160 0 0 {name=l107 lab=B4}
C {lab_pin.sym} 1040 2160 0 0 {name=l108 lab=VSS}
T {1088 fins: Ron*C 1.4 ps at ss} 1080 2150 0 0 0.2 0.2 {}
C {cap.sym} 0 2400 0 0 {name=CFP value="\{65f*cfac\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 0 2430 0 0 {name=l110 lab=VSS}
T {fixed load: fastest band about 10 GHz at ff, as the divider was benched} 40 2390 0 0 0.2 0.2 {}
C {cap.sym} 1000 2400 0 0 {name=CFN value="\{65f*cfac\}"}
C {lab_pin.sym} 1000 2370 0 0 {name=l111 lab=OUTN}
C {lab_pin.sym} 1000 2430 0 0 {name=l112 lab=VSS}
T {fixed load: fastest band about 10 GHz at ff, as the divider was benched} 1040 2390 0 0 0.2 0.2 {}
