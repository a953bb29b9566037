v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CK}
C {opin.sym} -300 -250 0 0 {name=p2 lab=Q}
C {opin.sym} -300 -200 0 0 {name=p3 lab=QB}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=RSTB}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VSS}
C {pfet.sym} -300 0 0 0 {name=NPD1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -280 30 0 0 {name=l7 lab=D}
C {lab_pin.sym} -320 0 0 0 {name=l8 lab=QB}
C {lab_pin.sym} -280 -30 0 0 {name=l9 lab=VDDL}
C {lab_pin.sym} -280 0 0 0 {name=l10 lab=VDDL}
T {nand: feedback D = Z, held high in reset} -270 40 0 0 0.2 0.2 {}
C {pfet.sym} -300 200 0 0 {name=NPD2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -280 230 0 0 {name=l11 lab=D}
C {lab_pin.sym} -320 200 0 0 {name=l12 lab=RSTB}
C {lab_pin.sym} -280 170 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} -280 200 0 0 {name=l14 lab=VDDL}
T {1 fin: reset pull-up of D} -270 240 0 0 0.2 0.2 {}
C {nfet.sym} -300 400 0 0 {name=NND1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -280 370 0 0 {name=l15 lab=D}
C {lab_pin.sym} -320 400 0 0 {name=l16 lab=QB}
C {lab_pin.sym} -280 430 0 0 {name=l17 lab=DS}
C {lab_pin.sym} -280 400 0 0 {name=l18 lab=VSS}
T {2 fins: series pair, D falls in time} -270 440 0 0 0.2 0.2 {}
C {nfet.sym} -300 550 0 0 {name=NND2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -280 520 0 0 {name=l19 lab=DS}
C {lab_pin.sym} -320 550 0 0 {name=l20 lab=RSTB}
C {lab_pin.sym} -280 580 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -280 550 0 0 {name=l22 lab=VSS}
T {2 fins: series pair} -270 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 -200 0 0 {name=NP1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=PS}
C {lab_pin.sym} -20 -200 0 0 {name=l24 lab=D}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=VDDL}
C {lab_pin.sym} 20 -200 0 0 {name=l26 lab=VDDL}
T {2 fins: stacked pull-up charges A} 30 -160 0 0 0.2 0.2 {}
C {pfet.sym} 0 -50 0 0 {name=NP2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -20 0 0 {name=l27 lab=A}
C {lab_pin.sym} -20 -50 0 0 {name=l28 lab=CK}
C {lab_pin.sym} 20 -80 0 0 {name=l29 lab=PS}
C {lab_pin.sym} 20 -50 0 0 {name=l30 lab=VDDL}
T {2 fins: clock gate of stage 1} 30 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=NN1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 120 0 0 {name=l31 lab=A}
C {lab_pin.sym} -20 150 0 0 {name=l32 lab=D}
C {lab_pin.sym} 20 180 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l34 lab=VSS}
T {2 fins: discharges A} 30 190 0 0 0.2 0.2 {}
C {pfet.sym} 300 -200 0 0 {name=NP3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 -170 0 0 {name=l35 lab=B}
C {lab_pin.sym} 280 -200 0 0 {name=l36 lab=CK}
C {lab_pin.sym} 320 -230 0 0 {name=l37 lab=VDDL}
C {lab_pin.sym} 320 -200 0 0 {name=l38 lab=VDDL}
T {2 fins: precharges B in half a cycle} 330 -160 0 0 0.2 0.2 {}
C {pfet.sym} 300 -400 0 0 {name=NPR model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 -370 0 0 {name=l39 lab=B}
C {lab_pin.sym} 280 -400 0 0 {name=l40 lab=RSTB}
C {lab_pin.sym} 320 -430 0 0 {name=l41 lab=VDDL}
C {lab_pin.sym} 320 -400 0 0 {name=l42 lab=VDDL}
T {1 fin: holds B high in reset} 330 -360 0 0 0.2 0.2 {}
C {pfet.sym} 500 -400 0 0 {name=NPK model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -370 0 0 {name=l43 lab=B}
C {lab_pin.sym} 480 -400 0 0 {name=l44 lab=Z}
C {lab_pin.sym} 520 -430 0 0 {name=l45 lab=VDDL}
C {lab_pin.sym} 520 -400 0 0 {name=l46 lab=VDDL}
T {lvt keeper: holds B high} 530 -360 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NN2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l47 lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l48 lab=A}
C {lab_pin.sym} 320 30 0 0 {name=l49 lab=NS}
C {lab_pin.sym} 320 0 0 0 {name=l50 lab=VSS}
T {2 fins: evaluates B over the keeper} 330 40 0 0 0.2 0.2 {}
C {nfet.sym} 300 150 0 0 {name=NN3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 120 0 0 {name=l51 lab=NS}
C {lab_pin.sym} 280 150 0 0 {name=l52 lab=CK}
C {lab_pin.sym} 320 180 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l54 lab=VSS}
T {2 fins: clock foot of stage 2} 330 190 0 0 0.2 0.2 {}
C {pfet.sym} 600 -200 0 0 {name=NP4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 620 -170 0 0 {name=l55 lab=Z}
C {lab_pin.sym} 580 -200 0 0 {name=l56 lab=B}
C {lab_pin.sym} 620 -230 0 0 {name=l57 lab=VDDL}
C {lab_pin.sym} 620 -200 0 0 {name=l58 lab=VDDL}
T {3 fins: Z rises past its keeper} 630 -160 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=NN4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 620 -30 0 0 {name=l59 lab=Z}
C {lab_pin.sym} 580 0 0 0 {name=l60 lab=CK}
C {lab_pin.sym} 620 30 0 0 {name=l61 lab=ZS}
C {lab_pin.sym} 620 0 0 0 {name=l62 lab=VSS}
T {3 fins: Z falls past its keeper} 630 40 0 0 0.2 0.2 {}
C {nfet.sym} 600 150 0 0 {name=NN5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 620 120 0 0 {name=l63 lab=ZS}
C {lab_pin.sym} 580 150 0 0 {name=l64 lab=B}
C {lab_pin.sym} 620 180 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l66 lab=VSS}
T {3 fins: stacked pull-down of Z} 630 190 0 0 0.2 0.2 {}
C {pfet.sym} 900 -200 0 0 {name=NPQB model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 920 -170 0 0 {name=l67 lab=QB}
C {lab_pin.sym} 880 -200 0 0 {name=l68 lab=Z}
C {lab_pin.sym} 920 -230 0 0 {name=l69 lab=VDDL}
C {lab_pin.sym} 920 -200 0 0 {name=l70 lab=VDDL}
T {4 fins: drives the next clock, 10 fins} 930 -160 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=NNQB model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l71 lab=QB}
C {lab_pin.sym} 880 0 0 0 {name=l72 lab=Z}
C {lab_pin.sym} 920 30 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l74 lab=VSS}
T {2 fins: with PQB, edges alike} 930 40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -200 0 0 {name=NPQ model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 -170 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 1180 -200 0 0 {name=l76 lab=QB}
C {lab_pin.sym} 1220 -230 0 0 {name=l77 lab=VDDL}
C {lab_pin.sym} 1220 -200 0 0 {name=l78 lab=VDDL}
T {2 fins: Q to the detector} 1230 -160 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=NNQ model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l79 lab=Q}
C {lab_pin.sym} 1180 0 0 0 {name=l80 lab=QB}
C {lab_pin.sym} 1220 30 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l82 lab=VSS}
T {2 fins: Q to the detector} 1230 40 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=NKZN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 30 0 0 {name=l100 lab=ZS}
C {lab_pin.sym} 1480 0 0 0 {name=l101 lab=QB}
C {lab_pin.sym} 1520 -30 0 0 {name=l102 lab=Z}
C {lab_pin.sym} 1520 0 0 0 {name=l103 lab=VSS}
T {1 fin rvt: holds Z low, lets go as B falls} 1530 40 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -200 0 0 {name=NKZP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 -170 0 0 {name=l104 lab=Z}
C {lab_pin.sym} 1480 -200 0 0 {name=l105 lab=QB}
C {lab_pin.sym} 1520 -230 0 0 {name=l106 lab=KZ}
C {lab_pin.sym} 1520 -200 0 0 {name=l107 lab=VDDL}
T {1 fin rvt: holds Z high} 1530 -160 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -400 0 0 {name=NKZL model=pmos_rvt l=80n nfin=1}
C {lab_pin.sym} 1520 -370 0 0 {name=l108 lab=KZ}
C {lab_pin.sym} 1480 -400 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1520 -430 0 0 {name=l110 lab=VDDL}
C {lab_pin.sym} 1520 -400 0 0 {name=l111 lab=VDDL}
T {80n limiter: 5-15 uA, 140x the leak} 1530 -360 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=NKA model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 30 0 0 {name=l112 lab=KA}
C {lab_pin.sym} 1780 0 0 0 {name=l113 lab=B}
C {lab_pin.sym} 1820 -30 0 0 {name=l114 lab=A}
C {lab_pin.sym} 1820 0 0 0 {name=l115 lab=VSS}
T {1 fin rvt: holds A low, off as B falls} 1830 40 0 0 0.2 0.2 {}
C {nfet.sym} 1800 200 0 0 {name=NKAC model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 230 0 0 {name=l116 lab=KA2}
C {lab_pin.sym} 1780 200 0 0 {name=l117 lab=CK}
C {lab_pin.sym} 1820 170 0 0 {name=l118 lab=KA}
C {lab_pin.sym} 1820 200 0 0 {name=l119 lab=VSS}
T {clocked: A free while CK low} 1830 240 0 0 0.2 0.2 {}
C {nfet.sym} 1800 400 0 0 {name=NKAL model=nmos_rvt l=80n nfin=1}
C {lab_pin.sym} 1820 430 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l121 lab=VDDL}
C {lab_pin.sym} 1820 370 0 0 {name=l122 lab=KA2}
C {lab_pin.sym} 1820 400 0 0 {name=l123 lab=VSS}
T {80n limiter: 6-16 uA, 110x the leak} 1830 440 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=NKB model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 30 0 0 {name=l124 lab=KB}
C {lab_pin.sym} 2080 0 0 0 {name=l125 lab=Q}
C {lab_pin.sym} 2120 -30 0 0 {name=l126 lab=B}
C {lab_pin.sym} 2120 0 0 0 {name=l127 lab=VSS}
T {1 fin rvt: holds B low; Q keeps it off Z} 2130 40 0 0 0.2 0.2 {}
C {nfet.sym} 2100 200 0 0 {name=NKBL model=nmos_rvt l=80n nfin=1}
C {lab_pin.sym} 2120 230 0 0 {name=l128 lab=NS}
C {lab_pin.sym} 2080 200 0 0 {name=l129 lab=VDDL}
C {lab_pin.sym} 2120 170 0 0 {name=l130 lab=KB}
C {lab_pin.sym} 2120 200 0 0 {name=l131 lab=VSS}
T {80n limiter: 7-18 uA, 80x the leak} 2130 240 0 0 0.2 0.2 {}
