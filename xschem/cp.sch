v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DNB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDDL}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {bias} 0 -80 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NPB model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IBN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {16 fins at Ib: low density, 0.13 V headroom} 90 -40 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=NPT model=pmos_slvt l=80n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=VBT}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=VDDL}
T {2 fins: Ib/8 for the amplifier tails} 610 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=NNT model=nmos_slvt l=80n nfin=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=VBT}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=VBT}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=VSS}
T {tail bias diode} 1130 -40 0 0 0.2 0.2 {}
C {cap.sym} 1560 0 0 0 {name=CIB value="\{2p*cfac\}"}
C {lab_pin.sym} 1560 -30 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 1560 30 0 0 {name=l14 lab=IBN}
T {2 pF: holds the source gates against drain kicks} 1650 -40 0 0 0.2 0.2 {}
T {up source} 0 320 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=NPS1 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=VDDL}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=IBN}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 90 360 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=NPS2 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 540 370 0 0 {name=l19 lab=VDDL}
C {lab_pin.sym} 500 400 0 0 {name=l20 lab=IBN}
C {lab_pin.sym} 540 430 0 0 {name=l21 lab=SP}
C {lab_pin.sym} 540 400 0 0 {name=l22 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 610 360 0 0 0.2 0.2 {}
C {pfet.sym} 1040 400 0 0 {name=NPS3 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1060 370 0 0 {name=l23 lab=VDDL}
C {lab_pin.sym} 1020 400 0 0 {name=l24 lab=IBN}
C {lab_pin.sym} 1060 430 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 1060 400 0 0 {name=l26 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 1130 360 0 0 0.2 0.2 {}
C {pfet.sym} 1560 400 0 0 {name=NPS4 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1580 370 0 0 {name=l27 lab=VDDL}
C {lab_pin.sym} 1540 400 0 0 {name=l28 lab=IBN}
C {lab_pin.sym} 1580 430 0 0 {name=l29 lab=SP}
C {lab_pin.sym} 1580 400 0 0 {name=l30 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 1650 360 0 0 0.2 0.2 {}
C {pfet.sym} 2080 400 0 0 {name=NPS5 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 2100 370 0 0 {name=l31 lab=VDDL}
C {lab_pin.sym} 2060 400 0 0 {name=l32 lab=IBN}
C {lab_pin.sym} 2100 430 0 0 {name=l33 lab=SP}
C {lab_pin.sym} 2100 400 0 0 {name=l34 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 2170 360 0 0 0.2 0.2 {}
C {pfet.sym} 2600 400 0 0 {name=NPS6 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 2620 370 0 0 {name=l35 lab=VDDL}
C {lab_pin.sym} 2580 400 0 0 {name=l36 lab=IBN}
C {lab_pin.sym} 2620 430 0 0 {name=l37 lab=SP}
C {lab_pin.sym} 2620 400 0 0 {name=l38 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 2690 360 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=NPS7 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=IBN}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=SP}
C {lab_pin.sym} 20 600 0 0 {name=l42 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 90 560 0 0 0.2 0.2 {}
C {pfet.sym} 520 600 0 0 {name=NPS8 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 540 570 0 0 {name=l43 lab=VDDL}
C {lab_pin.sym} 500 600 0 0 {name=l44 lab=IBN}
C {lab_pin.sym} 540 630 0 0 {name=l45 lab=SP}
C {lab_pin.sym} 540 600 0 0 {name=l46 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 610 560 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=NPS9 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1060 570 0 0 {name=l47 lab=VDDL}
C {lab_pin.sym} 1020 600 0 0 {name=l48 lab=IBN}
C {lab_pin.sym} 1060 630 0 0 {name=l49 lab=SP}
C {lab_pin.sym} 1060 600 0 0 {name=l50 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 1130 560 0 0 0.2 0.2 {}
C {pfet.sym} 1560 600 0 0 {name=NPS10 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1580 570 0 0 {name=l51 lab=VDDL}
C {lab_pin.sym} 1540 600 0 0 {name=l52 lab=IBN}
C {lab_pin.sym} 1580 630 0 0 {name=l53 lab=SP}
C {lab_pin.sym} 1580 600 0 0 {name=l54 lab=VDDL}
T {ten copies of the diode: Icp = 10 Ib} 1650 560 0 0 0.2 0.2 {}
C {pfet.sym} 2080 600 0 0 {name=NSU model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2100 570 0 0 {name=l55 lab=SP}
C {lab_pin.sym} 2060 600 0 0 {name=l56 lab=UPB}
C {lab_pin.sym} 2100 630 0 0 {name=l57 lab=VCTRL}
C {lab_pin.sym} 2100 600 0 0 {name=l58 lab=VDDL}
T {switch drop under 50 mV at the window's end, ss} 2170 560 0 0 0.2 0.2 {}
C {pfet.sym} 2600 600 0 0 {name=NSUD model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2620 570 0 0 {name=l59 lab=SP}
C {lab_pin.sym} 2580 600 0 0 {name=l60 lab=UP}
C {lab_pin.sym} 2620 630 0 0 {name=l61 lab=DUM}
C {lab_pin.sym} 2620 600 0 0 {name=l62 lab=VDDL}
T {same as the output switch} 2690 560 0 0 0.2 0.2 {}
T {down sink} 0 920 0 0 0.3 0.3 {}
C {nfet.sym} 0 1000 0 0 {name=NSD model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 970 0 0 {name=l63 lab=VCTRL}
C {lab_pin.sym} -20 1000 0 0 {name=l64 lab=DN}
C {lab_pin.sym} 20 1030 0 0 {name=l65 lab=SN}
C {lab_pin.sym} 20 1000 0 0 {name=l66 lab=VSS}
T {switch drop under 50 mV at the window's end, ss} 90 960 0 0 0.2 0.2 {}
C {nfet.sym} 520 1000 0 0 {name=NSDD model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 540 970 0 0 {name=l67 lab=DUM}
C {lab_pin.sym} 500 1000 0 0 {name=l68 lab=DNB}
C {lab_pin.sym} 540 1030 0 0 {name=l69 lab=SN}
C {lab_pin.sym} 540 1000 0 0 {name=l70 lab=VSS}
T {same as the output switch} 610 960 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1000 0 0 {name=NNS1 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 1060 970 0 0 {name=l71 lab=SN}
C {lab_pin.sym} 1020 1000 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 1060 1030 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1060 1000 0 0 {name=l74 lab=VSS}
T {eight copies of the servo diode} 1130 960 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1000 0 0 {name=NNS2 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 1580 970 0 0 {name=l75 lab=SN}
C {lab_pin.sym} 1540 1000 0 0 {name=l76 lab=VBN}
C {lab_pin.sym} 1580 1030 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1580 1000 0 0 {name=l78 lab=VSS}
T {eight copies of the servo diode} 1650 960 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1000 0 0 {name=NNS3 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 2100 970 0 0 {name=l79 lab=SN}
C {lab_pin.sym} 2060 1000 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 2100 1030 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2100 1000 0 0 {name=l82 lab=VSS}
T {eight copies of the servo diode} 2170 960 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1000 0 0 {name=NNS4 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 2620 970 0 0 {name=l83 lab=SN}
C {lab_pin.sym} 2580 1000 0 0 {name=l84 lab=VBN}
C {lab_pin.sym} 2620 1030 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2620 1000 0 0 {name=l86 lab=VSS}
T {eight copies of the servo diode} 2690 960 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=NNS5 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 20 1170 0 0 {name=l87 lab=SN}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=VBN}
C {lab_pin.sym} 20 1230 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l90 lab=VSS}
T {eight copies of the servo diode} 90 1160 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=NNS6 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 540 1170 0 0 {name=l91 lab=SN}
C {lab_pin.sym} 500 1200 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 540 1230 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 540 1200 0 0 {name=l94 lab=VSS}
T {eight copies of the servo diode} 610 1160 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1200 0 0 {name=NNS7 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 1060 1170 0 0 {name=l95 lab=SN}
C {lab_pin.sym} 1020 1200 0 0 {name=l96 lab=VBN}
C {lab_pin.sym} 1060 1230 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1060 1200 0 0 {name=l98 lab=VSS}
T {eight copies of the servo diode} 1130 1160 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1200 0 0 {name=NNS8 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 1580 1170 0 0 {name=l99 lab=SN}
C {lab_pin.sym} 1540 1200 0 0 {name=l100 lab=VBN}
C {lab_pin.sym} 1580 1230 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l102 lab=VSS}
T {eight copies of the servo diode} 1650 1160 0 0 0.2 0.2 {}
T {replica} 0 1520 0 0 0.3 0.3 {}
C {pfet.sym} 0 1600 0 0 {name=NPR1 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 20 1570 0 0 {name=l103 lab=VDDL}
C {lab_pin.sym} -20 1600 0 0 {name=l104 lab=IBN}
C {lab_pin.sym} 20 1630 0 0 {name=l105 lab=RP}
C {lab_pin.sym} 20 1600 0 0 {name=l106 lab=VDDL}
T {equal to the up source} 90 1560 0 0 0.2 0.2 {}
C {pfet.sym} 520 1600 0 0 {name=NPR2 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 540 1570 0 0 {name=l107 lab=VDDL}
C {lab_pin.sym} 500 1600 0 0 {name=l108 lab=IBN}
C {lab_pin.sym} 540 1630 0 0 {name=l109 lab=RP}
C {lab_pin.sym} 540 1600 0 0 {name=l110 lab=VDDL}
T {equal to the up source} 610 1560 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1600 0 0 {name=NPR3 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1060 1570 0 0 {name=l111 lab=VDDL}
C {lab_pin.sym} 1020 1600 0 0 {name=l112 lab=IBN}
C {lab_pin.sym} 1060 1630 0 0 {name=l113 lab=RP}
C {lab_pin.sym} 1060 1600 0 0 {name=l114 lab=VDDL}
T {equal to the up source} 1130 1560 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1600 0 0 {name=NPR4 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1580 1570 0 0 {name=l115 lab=VDDL}
C {lab_pin.sym} 1540 1600 0 0 {name=l116 lab=IBN}
C {lab_pin.sym} 1580 1630 0 0 {name=l117 lab=RP}
C {lab_pin.sym} 1580 1600 0 0 {name=l118 lab=VDDL}
T {equal to the up source} 1650 1560 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1600 0 0 {name=NPR5 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 2100 1570 0 0 {name=l119 lab=VDDL}
C {lab_pin.sym} 2060 1600 0 0 {name=l120 lab=IBN}
C {lab_pin.sym} 2100 1630 0 0 {name=l121 lab=RP}
C {lab_pin.sym} 2100 1600 0 0 {name=l122 lab=VDDL}
T {equal to the up source} 2170 1560 0 0 0.2 0.2 {}
C {pfet.sym} 2600 1600 0 0 {name=NPR6 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 2620 1570 0 0 {name=l123 lab=VDDL}
C {lab_pin.sym} 2580 1600 0 0 {name=l124 lab=IBN}
C {lab_pin.sym} 2620 1630 0 0 {name=l125 lab=RP}
C {lab_pin.sym} 2620 1600 0 0 {name=l126 lab=VDDL}
T {equal to the up source} 2690 1560 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=NPR7 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 20 1770 0 0 {name=l127 lab=VDDL}
C {lab_pin.sym} -20 1800 0 0 {name=l128 lab=IBN}
C {lab_pin.sym} 20 1830 0 0 {name=l129 lab=RP}
C {lab_pin.sym} 20 1800 0 0 {name=l130 lab=VDDL}
T {equal to the up source} 90 1760 0 0 0.2 0.2 {}
C {pfet.sym} 520 1800 0 0 {name=NPR8 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 540 1770 0 0 {name=l131 lab=VDDL}
C {lab_pin.sym} 500 1800 0 0 {name=l132 lab=IBN}
C {lab_pin.sym} 540 1830 0 0 {name=l133 lab=RP}
C {lab_pin.sym} 540 1800 0 0 {name=l134 lab=VDDL}
T {equal to the up source} 610 1760 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1800 0 0 {name=NPR9 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1060 1770 0 0 {name=l135 lab=VDDL}
C {lab_pin.sym} 1020 1800 0 0 {name=l136 lab=IBN}
C {lab_pin.sym} 1060 1830 0 0 {name=l137 lab=RP}
C {lab_pin.sym} 1060 1800 0 0 {name=l138 lab=VDDL}
T {equal to the up source} 1130 1760 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1800 0 0 {name=NPR10 model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1580 1770 0 0 {name=l139 lab=VDDL}
C {lab_pin.sym} 1540 1800 0 0 {name=l140 lab=IBN}
C {lab_pin.sym} 1580 1830 0 0 {name=l141 lab=RP}
C {lab_pin.sym} 1580 1800 0 0 {name=l142 lab=VDDL}
T {equal to the up source} 1650 1760 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1800 0 0 {name=NRU model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2100 1770 0 0 {name=l143 lab=RP}
C {lab_pin.sym} 2060 1800 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 2100 1830 0 0 {name=l145 lab=REP}
C {lab_pin.sym} 2100 1800 0 0 {name=l146 lab=VDDL}
T {on copy of the up switch} 2170 1760 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1800 0 0 {name=NRD model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2620 1770 0 0 {name=l147 lab=REP}
C {lab_pin.sym} 2580 1800 0 0 {name=l148 lab=VDDL}
C {lab_pin.sym} 2620 1830 0 0 {name=l149 lab=RN}
C {lab_pin.sym} 2620 1800 0 0 {name=l150 lab=VSS}
T {on copy of the down switch} 2690 1760 0 0 0.2 0.2 {}
C {nfet.sym} 0 2000 0 0 {name=NNR1 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 20 1970 0 0 {name=l151 lab=RN}
C {lab_pin.sym} -20 2000 0 0 {name=l152 lab=VBN}
C {lab_pin.sym} 20 2030 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l154 lab=VSS}
T {equal to the down sink} 90 1960 0 0 0.2 0.2 {}
C {nfet.sym} 520 2000 0 0 {name=NNR2 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 540 1970 0 0 {name=l155 lab=RN}
C {lab_pin.sym} 500 2000 0 0 {name=l156 lab=VBN}
C {lab_pin.sym} 540 2030 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 540 2000 0 0 {name=l158 lab=VSS}
T {equal to the down sink} 610 1960 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2000 0 0 {name=NNR3 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 1060 1970 0 0 {name=l159 lab=RN}
C {lab_pin.sym} 1020 2000 0 0 {name=l160 lab=VBN}
C {lab_pin.sym} 1060 2030 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1060 2000 0 0 {name=l162 lab=VSS}
T {equal to the down sink} 1130 1960 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2000 0 0 {name=NNR4 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 1580 1970 0 0 {name=l163 lab=RN}
C {lab_pin.sym} 1540 2000 0 0 {name=l164 lab=VBN}
C {lab_pin.sym} 1580 2030 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1580 2000 0 0 {name=l166 lab=VSS}
T {equal to the down sink} 1650 1960 0 0 0.2 0.2 {}
C {nfet.sym} 2080 2000 0 0 {name=NNR5 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 2100 1970 0 0 {name=l167 lab=RN}
C {lab_pin.sym} 2060 2000 0 0 {name=l168 lab=VBN}
C {lab_pin.sym} 2100 2030 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 2100 2000 0 0 {name=l170 lab=VSS}
T {equal to the down sink} 2170 1960 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2000 0 0 {name=NNR6 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 2620 1970 0 0 {name=l171 lab=RN}
C {lab_pin.sym} 2580 2000 0 0 {name=l172 lab=VBN}
C {lab_pin.sym} 2620 2030 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 2620 2000 0 0 {name=l174 lab=VSS}
T {equal to the down sink} 2690 1960 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=NNR7 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 20 2170 0 0 {name=l175 lab=RN}
C {lab_pin.sym} -20 2200 0 0 {name=l176 lab=VBN}
C {lab_pin.sym} 20 2230 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l178 lab=VSS}
T {equal to the down sink} 90 2160 0 0 0.2 0.2 {}
C {nfet.sym} 520 2200 0 0 {name=NNR8 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 540 2170 0 0 {name=l179 lab=RN}
C {lab_pin.sym} 500 2200 0 0 {name=l180 lab=VBN}
C {lab_pin.sym} 540 2230 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 540 2200 0 0 {name=l182 lab=VSS}
T {equal to the down sink} 610 2160 0 0 0.2 0.2 {}
T {replica servo} 0 2520 0 0 0.3 0.3 {}
C {nfet.sym} 0 2600 0 0 {name=NA1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 2570 0 0 {name=l183 lab=XAD}
C {lab_pin.sym} -20 2600 0 0 {name=l184 lab=VCTRL}
C {lab_pin.sym} 20 2630 0 0 {name=l185 lab=TA}
C {lab_pin.sym} 20 2600 0 0 {name=l186 lab=VSS}
T {8 fins at Ib/16: subthreshold, works at 0.2 V} 90 2560 0 0 0.2 0.2 {}
C {nfet.sym} 520 2600 0 0 {name=NA2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 2570 0 0 {name=l187 lab=XA}
C {lab_pin.sym} 500 2600 0 0 {name=l188 lab=REP}
C {lab_pin.sym} 540 2630 0 0 {name=l189 lab=TA}
C {lab_pin.sym} 540 2600 0 0 {name=l190 lab=VSS}
T {8 fins at Ib/16: subthreshold, works at 0.2 V} 610 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2600 0 0 {name=NA3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1060 2570 0 0 {name=l191 lab=VDDL}
C {lab_pin.sym} 1020 2600 0 0 {name=l192 lab=XAD}
C {lab_pin.sym} 1060 2630 0 0 {name=l193 lab=XAD}
C {lab_pin.sym} 1060 2600 0 0 {name=l194 lab=VDDL}
T {mirror load} 1130 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1560 2600 0 0 {name=NA4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1580 2570 0 0 {name=l195 lab=VDDL}
C {lab_pin.sym} 1540 2600 0 0 {name=l196 lab=XAD}
C {lab_pin.sym} 1580 2630 0 0 {name=l197 lab=XA}
C {lab_pin.sym} 1580 2600 0 0 {name=l198 lab=VDDL}
T {mirror load} 1650 2560 0 0 0.2 0.2 {}
C {nfet.sym} 2080 2600 0 0 {name=NAT model=nmos_slvt l=80n nfin=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l199 lab=TA}
C {lab_pin.sym} 2060 2600 0 0 {name=l200 lab=VBT}
C {lab_pin.sym} 2100 2630 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2100 2600 0 0 {name=l202 lab=VSS}
T {tail Ib/8} 2170 2560 0 0 0.2 0.2 {}
C {pfet.sym} 2600 2600 0 0 {name=NA5 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2620 2570 0 0 {name=l203 lab=VDDL}
C {lab_pin.sym} 2580 2600 0 0 {name=l204 lab=XA}
C {lab_pin.sym} 2620 2630 0 0 {name=l205 lab=VBN}
C {lab_pin.sym} 2620 2600 0 0 {name=l206 lab=VDDL}
T {16 fins: Icp/8 near the load density} 2690 2560 0 0 0.2 0.2 {}
C {nfet.sym} 0 2800 0 0 {name=NA6 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 20 2770 0 0 {name=l207 lab=VBN}
C {lab_pin.sym} -20 2800 0 0 {name=l208 lab=VBN}
C {lab_pin.sym} 20 2830 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=l210 lab=VSS}
T {8 fins: diode at the sinks' density} 90 2760 0 0 0.2 0.2 {}
C {cap.sym} 520 2800 0 0 {name=CA value="\{2.5p*cfac\}"}
C {lab_pin.sym} 520 2770 0 0 {name=l211 lab=VDDL}
C {lab_pin.sym} 520 2830 0 0 {name=l212 lab=XA}
T {2.5 pF: servo margin 75 degrees at ff} 610 2760 0 0 0.2 0.2 {}
T {dummy buffer} 0 3120 0 0 0.3 0.3 {}
C {nfet.sym} 0 3200 0 0 {name=NB1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 3170 0 0 {name=l213 lab=XBD}
C {lab_pin.sym} -20 3200 0 0 {name=l214 lab=DUM}
C {lab_pin.sym} 20 3230 0 0 {name=l215 lab=TB}
C {lab_pin.sym} 20 3200 0 0 {name=l216 lab=VSS}
T {same pair as the servo} 90 3160 0 0 0.2 0.2 {}
C {nfet.sym} 520 3200 0 0 {name=NB2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 3170 0 0 {name=l217 lab=XB}
C {lab_pin.sym} 500 3200 0 0 {name=l218 lab=VCTRL}
C {lab_pin.sym} 540 3230 0 0 {name=l219 lab=TB}
C {lab_pin.sym} 540 3200 0 0 {name=l220 lab=VSS}
T {same pair as the servo} 610 3160 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3200 0 0 {name=NB3 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1060 3170 0 0 {name=l221 lab=VDDL}
C {lab_pin.sym} 1020 3200 0 0 {name=l222 lab=XBD}
C {lab_pin.sym} 1060 3230 0 0 {name=l223 lab=XBD}
C {lab_pin.sym} 1060 3200 0 0 {name=l224 lab=VDDL}
T {mirror load} 1130 3160 0 0 0.2 0.2 {}
C {pfet.sym} 1560 3200 0 0 {name=NB4 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1580 3170 0 0 {name=l225 lab=VDDL}
C {lab_pin.sym} 1540 3200 0 0 {name=l226 lab=XBD}
C {lab_pin.sym} 1580 3230 0 0 {name=l227 lab=XB}
C {lab_pin.sym} 1580 3200 0 0 {name=l228 lab=VDDL}
T {mirror load} 1650 3160 0 0 0.2 0.2 {}
C {nfet.sym} 2080 3200 0 0 {name=NBT model=nmos_slvt l=80n nfin=1}
C {lab_pin.sym} 2100 3170 0 0 {name=l229 lab=TB}
C {lab_pin.sym} 2060 3200 0 0 {name=l230 lab=VBT}
C {lab_pin.sym} 2100 3230 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 2100 3200 0 0 {name=l232 lab=VSS}
T {tail Ib/8} 2170 3160 0 0 0.2 0.2 {}
C {pfet.sym} 2600 3200 0 0 {name=NB5 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2620 3170 0 0 {name=l233 lab=VDDL}
C {lab_pin.sym} 2580 3200 0 0 {name=l234 lab=XB}
C {lab_pin.sym} 2620 3230 0 0 {name=l235 lab=DUM}
C {lab_pin.sym} 2620 3200 0 0 {name=l236 lab=VDDL}
T {24 fins: sources Icp while up is held} 2690 3160 0 0 0.2 0.2 {}
C {nfet.sym} 0 3400 0 0 {name=NB6 model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 20 3370 0 0 {name=l237 lab=DUM}
C {lab_pin.sym} -20 3400 0 0 {name=l238 lab=VBT}
C {lab_pin.sym} 20 3430 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 20 3400 0 0 {name=l240 lab=VSS}
T {8 fins: class-A sink of Ib} 90 3360 0 0 0.2 0.2 {}
C {cap.sym} 520 3400 0 0 {name=CB value="\{100f*cfac\}"}
C {lab_pin.sym} 520 3370 0 0 {name=l241 lab=XB}
C {lab_pin.sym} 520 3430 0 0 {name=l242 lab=DUM}
T {Miller compensation of the buffer} 610 3360 0 0 0.2 0.2 {}
C {cap.sym} 1040 3400 0 0 {name=CD value="\{500f*cfac\}"}
C {lab_pin.sym} 1040 3370 0 0 {name=l243 lab=DUM}
C {lab_pin.sym} 1040 3430 0 0 {name=l244 lab=VSS}
T {holds the dummy through one-sided pulses} 1130 3360 0 0 0.2 0.2 {}
