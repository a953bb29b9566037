v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VCTRL}
C {opin.sym} -400 -160 0 0 {name=p2 lab=VTUNE}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=PRESET}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
T {loop filter} 0 -260 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{1.024k*rfac\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=NZ}
T {crossover 3.56 MHz at Kvco 3.41 GHz/V, Icp 104 uA (tt)} 40 -10 0 0 0.2 0.2 {}
C {cap.sym} 0 200 0 0 {name=C1 value="\{174.6p*cfac\}"}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=NZ}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=VSS}
T {zero at 0.9 MHz, fc/4: lock within 2 us at ss} 40 190 0 0 0.2 0.2 {}
C {cap.sym} 400 0 0 0 {name=C2 value="\{4.48p*cfac\}"}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
T {pole at 35 MHz, 10 fc} 440 -10 0 0 0.2 0.2 {}
C {res.sym} 400 200 0 0 {name=R3 value="\{1.362k*rfac\}"}
C {lab_pin.sym} 400 170 0 0 {name=l7 lab=VCTRL}
C {lab_pin.sym} 400 230 0 0 {name=l8 lab=VTUNE}
T {third pole 78 MHz, 22 fc} 440 190 0 0 0.2 0.2 {}
C {cap.sym} 400 400 0 0 {name=C3 value="\{1.49p*cfac\}"}
C {lab_pin.sym} 400 370 0 0 {name=l9 lab=VTUNE}
C {lab_pin.sym} 400 430 0 0 {name=l10 lab=VSS}
T {with R3: -10 dB at 250 MHz} 440 390 0 0 0.2 0.2 {}
T {preset} 0 560 0 0 0.3 0.3 {}
C {res.sym} 0 700 0 0 {name=RTOP value="\{340*rfac\}"}
C {lab_pin.sym} 0 670 0 0 {name=l11 lab=NTOP}
C {lab_pin.sym} 0 730 0 0 {name=l12 lab=VCTRL}
T {288 ohm Thevenin at ss with the arms' switches: within 1 mV in 469 ns, the logic waits 604} 40 690 0 0 0.2 0.2 {}
C {res.sym} 0 900 0 0 {name=RBOT value="\{340*rfac\}"}
C {lab_pin.sym} 0 870 0 0 {name=l13 lab=VCTRL}
C {lab_pin.sym} 0 930 0 0 {name=l14 lab=NBOT}
T {equal halves: preset at VDDL/2} 40 890 0 0 0.2 0.2 {}
T {each arm a rail switch and a pass switch in series; off, their middle is held at the far rail,} 400 600 0 0 0.2 0.2 {}
T {so each pass switch sits with its gate 0.17 to 0.5 V beyond its source: under 1.5 nA into VCTRL} 400 620 0 0 0.2 0.2 {}
C {pfet.sym} 400 700 0 0 {name=NPDIV model=pmos_rvt l=20n nfin=204}
C {lab_pin.sym} 420 670 0 0 {name=l15 lab=VDDL}
C {lab_pin.sym} 380 700 0 0 {name=l16 lab=PRESETB}
C {lab_pin.sym} 420 730 0 0 {name=l17 lab=XT}
C {lab_pin.sym} 420 700 0 0 {name=l18 lab=VDDL}
T {204 fins: with NPPASS 167 ohm at ss, as the lower arm; its leak goes to NNHT} 480 690 0 0 0.2 0.2 {}
C {pfet.sym} 800 700 0 0 {name=NPPASS model=pmos_sram l=20n nfin=204}
C {lab_pin.sym} 820 670 0 0 {name=l39 lab=XT}
C {lab_pin.sym} 780 700 0 0 {name=l40 lab=PRESETB}
C {lab_pin.sym} 820 730 0 0 {name=l41 lab=NTOP}
C {lab_pin.sym} 820 700 0 0 {name=l42 lab=VDDL}
T {204 fins as NPDIV; sram: 0.4 of rvt's leak into VCTRL for 3 % more Thevenin} 880 690 0 0 0.2 0.2 {}
C {nfet.sym} 1200 700 0 0 {name=NNHT model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 670 0 0 {name=l43 lab=XT}
C {lab_pin.sym} 1180 700 0 0 {name=l44 lab=PRESETB}
C {lab_pin.sym} 1220 730 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 700 0 0 {name=l46 lab=VSS}
T {2 fins: holds XT within 1 mV of VSS against NPDIV's leak at 125 C} 1280 690 0 0 0.2 0.2 {}
C {nfet.sym} 400 900 0 0 {name=NNDIV model=nmos_rvt l=20n nfin=144}
C {lab_pin.sym} 420 870 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 380 900 0 0 {name=l20 lab=PRESET}
C {lab_pin.sym} 420 930 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l22 lab=VSS}
T {144 fins: with NNPASS about as strong as the upper arm; its leak comes from NNHB} 480 890 0 0 0.2 0.2 {}
C {nfet.sym} 800 900 0 0 {name=NNPASS model=nmos_sram l=20n nfin=144}
C {lab_pin.sym} 820 870 0 0 {name=l47 lab=NBOT}
C {lab_pin.sym} 780 900 0 0 {name=l48 lab=PRESET}
C {lab_pin.sym} 820 930 0 0 {name=l49 lab=XB}
C {lab_pin.sym} 820 900 0 0 {name=l50 lab=VSS}
T {144 fins as NNDIV; sram as NPPASS} 880 890 0 0 0.2 0.2 {}
C {nfet.sym} 1200 900 0 0 {name=NNHB model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 870 0 0 {name=l51 lab=VDDL}
C {lab_pin.sym} 1180 900 0 0 {name=l52 lab=PRESETB}
C {lab_pin.sym} 1220 930 0 0 {name=l53 lab=XB}
C {lab_pin.sym} 1220 900 0 0 {name=l54 lab=VSS}
T {2 fins: a follower holding XB 0.1 V below VDDL (a pmos here stopped the preset decks)} 1280 890 0 0 0.2 0.2 {}
C {nfet.sym} 400 1100 0 0 {name=NNTG model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 420 1070 0 0 {name=l23 lab=VCTRL}
C {lab_pin.sym} 380 1100 0 0 {name=l24 lab=PRESET}
C {lab_pin.sym} 420 1130 0 0 {name=l25 lab=NZ}
C {lab_pin.sym} 420 1100 0 0 {name=l26 lab=VSS}
T {64 fins: with NPTG 130 ohm at 0.35 V, ss; tau about 110 ns on C1} 480 1090 0 0 0.2 0.2 {}
C {pfet.sym} 400 1300 0 0 {name=NPTG model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 420 1270 0 0 {name=l27 lab=NZ}
C {lab_pin.sym} 380 1300 0 0 {name=l28 lab=PRESETB}
C {lab_pin.sym} 420 1330 0 0 {name=l29 lab=VCTRL}
C {lab_pin.sym} 420 1300 0 0 {name=l30 lab=VDDL}
T {64 fins: no bias across it when off, so no leak} 480 1290 0 0 0.2 0.2 {}
C {pfet.sym} 400 1500 0 0 {name=NPINV model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1470 0 0 {name=l31 lab=VDDL}
C {lab_pin.sym} 380 1500 0 0 {name=l32 lab=PRESET}
C {lab_pin.sym} 420 1530 0 0 {name=l33 lab=PRESETB}
C {lab_pin.sym} 420 1500 0 0 {name=l34 lab=VDDL}
T {2 fins: static; at the release the upper arm lags, 0.4 to 0.7 mV on C1} 480 1490 0 0 0.2 0.2 {}
C {nfet.sym} 400 1700 0 0 {name=NNINV model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1670 0 0 {name=l35 lab=PRESETB}
C {lab_pin.sym} 380 1700 0 0 {name=l36 lab=PRESET}
C {lab_pin.sym} 420 1730 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 420 1700 0 0 {name=l38 lab=VSS}
T {2 fins: static} 480 1690 0 0 0.2 0.2 {}
