v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=IBN0}
C {opin.sym} -400 40 0 0 {name=p2 lab=IBN1}
C {opin.sym} -400 80 0 0 {name=p3 lab=IBN2}
C {opin.sym} -400 120 0 0 {name=p4 lab=IBN3}
C {opin.sym} -400 160 0 0 {name=p5 lab=VSET}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_sram l=40n nfin=10}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=G}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {sram diode: 1 uA a fin, high-vt side of the difference} 60 40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=NN2 model=nmos_slvt l=40n nfin=7}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {7 fins: density 1.4x nn1 cancels the residual drift} 460 40 0 0 0.2 0.2 {}
C {res.sym} 800 0 0 0 {name=RREF value="\{19.7k*rfac\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
T {19.7k: 0.197 V / 10 uA} 860 40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NP1A model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=VDDL}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=PG}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VDDL}
T {stacked pair: long channel against supply} 1260 40 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=NP1B model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=N1}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=PG}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=G}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=VDDL}
T {16 fins: weak inversion, low vsg} 1660 40 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=NP2A model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=VDDL}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=PG}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=N2}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=VDDL}
T {matches np1a} 2060 40 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=NP2B model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=PG}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=VDDL}
T {mirror diode, matches np1b} 2460 40 0 0 0.2 0.2 {}
C {cap.sym} 2800 0 0 0 {name=CPG value="\{1p*cfac\}"}
C {lab_pin.sym} 2800 -30 0 0 {name=l27 lab=VDDL}
C {lab_pin.sym} 2800 30 0 0 {name=l28 lab=PG}
T {holds vsg against lane ripple} 2860 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=NPS model=pmos_sram l=40n nfin=1}
C {lab_pin.sym} 20 210 0 0 {name=l29 lab=VDDL}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=SU}
C {lab_pin.sym} 20 240 0 0 {name=l32 lab=VDDL}
T {weak pull-up, under 1 uA} 60 280 0 0 0.2 0.2 {}
C {nfet.sym} 400 240 0 0 {name=NNS model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 420 210 0 0 {name=l33 lab=SU}
C {lab_pin.sym} 380 240 0 0 {name=l34 lab=G}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l36 lab=VSS}
T {pulls su low once g is up} 460 280 0 0 0.2 0.2 {}
C {nfet.sym} 800 240 0 0 {name=NNK model=nmos_sram l=40n nfin=1}
C {lab_pin.sym} 820 210 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 780 240 0 0 {name=l38 lab=SU}
C {lab_pin.sym} 820 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 240 0 0 {name=l40 lab=VSS}
T {kick: opens the mirror from the zero state} 860 280 0 0 0.2 0.2 {}
C {nfet.sym} 1200 240 0 0 {name=NO0 model=nmos_sram l=40n nfin=10}
C {lab_pin.sym} 1220 210 0 0 {name=l41 lab=IBN0}
C {lab_pin.sym} 1180 240 0 0 {name=l42 lab=G}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 240 0 0 {name=l44 lab=VSS}
T {copy of nn1: 10 uA} 1260 280 0 0 0.2 0.2 {}
C {nfet.sym} 1600 240 0 0 {name=NO1 model=nmos_sram l=40n nfin=10}
C {lab_pin.sym} 1620 210 0 0 {name=l45 lab=IBN1}
C {lab_pin.sym} 1580 240 0 0 {name=l46 lab=G}
C {lab_pin.sym} 1620 270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 240 0 0 {name=l48 lab=VSS}
T {copy of nn1: 10 uA} 1660 280 0 0 0.2 0.2 {}
C {nfet.sym} 2000 240 0 0 {name=NO2 model=nmos_sram l=40n nfin=10}
C {lab_pin.sym} 2020 210 0 0 {name=l49 lab=IBN2}
C {lab_pin.sym} 1980 240 0 0 {name=l50 lab=G}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2020 240 0 0 {name=l52 lab=VSS}
T {copy of nn1: 10 uA} 2060 280 0 0 0.2 0.2 {}
C {nfet.sym} 2400 240 0 0 {name=NO3 model=nmos_sram l=40n nfin=10}
C {lab_pin.sym} 2420 210 0 0 {name=l53 lab=IBN3}
C {lab_pin.sym} 2380 240 0 0 {name=l54 lab=G}
C {lab_pin.sym} 2420 270 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2420 240 0 0 {name=l56 lab=VSS}
T {copy of nn1: 10 uA} 2460 280 0 0 0.2 0.2 {}
C {pfet.sym} 2800 240 0 0 {name=NPT model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2820 210 0 0 {name=l57 lab=VDDL}
C {lab_pin.sym} 2780 240 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 2820 270 0 0 {name=l59 lab=TL}
C {lab_pin.sym} 2820 240 0 0 {name=l60 lab=VDDL}
T {tail about 6 uA} 2860 280 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=NPA1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 450 0 0 {name=l61 lab=TL}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=X}
C {lab_pin.sym} 20 510 0 0 {name=l63 lab=SA}
C {lab_pin.sym} 20 480 0 0 {name=l64 lab=VDDL}
T {pmos pair: inputs at 0.21 V} 60 520 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=NPA2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 420 450 0 0 {name=l65 lab=SA}
C {lab_pin.sym} 380 480 0 0 {name=l66 lab=X}
C {lab_pin.sym} 420 510 0 0 {name=l67 lab=DA}
C {lab_pin.sym} 420 480 0 0 {name=l68 lab=VDDL}
T {stacked for gain} 460 520 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=NPB1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 820 450 0 0 {name=l69 lab=TL}
C {lab_pin.sym} 780 480 0 0 {name=l70 lab=F}
C {lab_pin.sym} 820 510 0 0 {name=l71 lab=SB}
C {lab_pin.sym} 820 480 0 0 {name=l72 lab=VDDL}
T {matches npa1} 860 520 0 0 0.2 0.2 {}
C {pfet.sym} 1200 480 0 0 {name=NPB2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1220 450 0 0 {name=l73 lab=SB}
C {lab_pin.sym} 1180 480 0 0 {name=l74 lab=F}
C {lab_pin.sym} 1220 510 0 0 {name=l75 lab=O}
C {lab_pin.sym} 1220 480 0 0 {name=l76 lab=VDDL}
T {matches npa2} 1260 520 0 0 0.2 0.2 {}
C {nfet.sym} 1600 480 0 0 {name=NNA1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1620 450 0 0 {name=l77 lab=DA}
C {lab_pin.sym} 1580 480 0 0 {name=l78 lab=DA}
C {lab_pin.sym} 1620 510 0 0 {name=l79 lab=MA}
C {lab_pin.sym} 1620 480 0 0 {name=l80 lab=VSS}
T {mirror load, stacked} 1660 520 0 0 0.2 0.2 {}
C {nfet.sym} 2000 480 0 0 {name=NNA2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2020 450 0 0 {name=l81 lab=MA}
C {lab_pin.sym} 1980 480 0 0 {name=l82 lab=DA}
C {lab_pin.sym} 2020 510 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 480 0 0 {name=l84 lab=VSS}
T {stacked for gain} 2060 520 0 0 0.2 0.2 {}
C {nfet.sym} 2400 480 0 0 {name=NNB1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2420 450 0 0 {name=l85 lab=O}
C {lab_pin.sym} 2380 480 0 0 {name=l86 lab=DA}
C {lab_pin.sym} 2420 510 0 0 {name=l87 lab=MB}
C {lab_pin.sym} 2420 480 0 0 {name=l88 lab=VSS}
T {matches nna1} 2460 520 0 0 0.2 0.2 {}
C {nfet.sym} 2800 480 0 0 {name=NNB2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2820 450 0 0 {name=l89 lab=MB}
C {lab_pin.sym} 2780 480 0 0 {name=l90 lab=DA}
C {lab_pin.sym} 2820 510 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2820 480 0 0 {name=l92 lab=VSS}
T {matches nna2} 2860 520 0 0 0.2 0.2 {}
C {nfet.sym} 0 720 0 0 {name=NNC1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 20 690 0 0 {name=l93 lab=O2}
C {lab_pin.sym} -20 720 0 0 {name=l94 lab=O}
C {lab_pin.sym} 20 750 0 0 {name=l95 lab=MC}
C {lab_pin.sym} 20 720 0 0 {name=l96 lab=VSS}
T {second stage, a replica of nna: o sits at da} 60 760 0 0 0.2 0.2 {}
C {nfet.sym} 400 720 0 0 {name=NNC2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 420 690 0 0 {name=l97 lab=MC}
C {lab_pin.sym} 380 720 0 0 {name=l98 lab=O}
C {lab_pin.sym} 420 750 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 420 720 0 0 {name=l100 lab=VSS}
T {matches nna2} 460 760 0 0 0.2 0.2 {}
C {pfet.sym} 800 720 0 0 {name=NPD model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 820 690 0 0 {name=l101 lab=VDDL}
C {lab_pin.sym} 780 720 0 0 {name=l102 lab=O2}
C {lab_pin.sym} 820 750 0 0 {name=l103 lab=O2}
C {lab_pin.sym} 820 720 0 0 {name=l104 lab=VDDL}
T {diode: pass gate follows the supply} 860 760 0 0 0.2 0.2 {}
C {pfet.sym} 1200 720 0 0 {name=NPP model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1220 690 0 0 {name=l105 lab=VDDL}
C {lab_pin.sym} 1180 720 0 0 {name=l106 lab=O2}
C {lab_pin.sym} 1220 750 0 0 {name=l107 lab=VR}
C {lab_pin.sym} 1220 720 0 0 {name=l108 lab=VDDL}
T {pass, equal to npd: nnc runs at the density of nna} 1260 760 0 0 0.2 0.2 {}
C {res.sym} 1600 720 0 0 {name=RA value="\{61.5k*rfac\}"}
C {lab_pin.sym} 1600 690 0 0 {name=l109 lab=VR}
C {lab_pin.sym} 1600 750 0 0 {name=l110 lab=F}
T {vset = vx (1 + ra/rb) = 0.5 V} 1660 760 0 0 0.2 0.2 {}
C {res.sym} 2000 720 0 0 {name=RB value="\{40k*rfac\}"}
C {lab_pin.sym} 2000 690 0 0 {name=l111 lab=F}
C {lab_pin.sym} 2000 750 0 0 {name=l112 lab=VSS}
T {5 uA divider} 2060 760 0 0 0.2 0.2 {}
C {cap.sym} 2400 720 0 0 {name=CR value="\{10p*cfac\}"}
C {lab_pin.sym} 2400 690 0 0 {name=l113 lab=VR}
C {lab_pin.sym} 2400 750 0 0 {name=l114 lab=VSS}
T {dominant pole of the vset loop} 2460 760 0 0 0.2 0.2 {}
C {res.sym} 2800 720 0 0 {name=RF value="\{250k*rfac\}"}
C {lab_pin.sym} 2800 690 0 0 {name=l115 lab=VR}
C {lab_pin.sym} 2800 750 0 0 {name=l116 lab=VSET}
T {filter: 13 kHz, its noise under 1 nV at vring} 2860 760 0 0 0.2 0.2 {}
C {cap.sym} 0 960 0 0 {name=CF value="\{50p*cfac\}"}
C {lab_pin.sym} 0 930 0 0 {name=l117 lab=VSET}
C {lab_pin.sym} 0 990 0 0 {name=l118 lab=VSS}
T {filter capacitor} 60 1000 0 0 0.2 0.2 {}
