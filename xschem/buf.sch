v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {opin.sym} 700 -200 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -150 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=VSS}
C {cap.sym} 0 0 0 0 {name=C1 value="\{8f*cfac\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=X}
T {8 fF: 0.88 of the ring swing reaches X, 1.5 fF seen by the ring} 30 40 0 0 0.2 0.2 {}
C {res.sym} 0 250 0 0 {name=R1 value="\{300k*rfac\}"}
C {lab_pin.sym} 0 220 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 0 280 0 0 {name=l8 lab=X}
T {300k: holds X at the trip point, high-pass far below 4 GHz} 30 290 0 0 0.2 0.2 {}
C {pfet.sym} 200 -50 0 0 {name=NP1 model=pmos_slvt l=20n nfin=11}
C {lab_pin.sym} 220 -20 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 180 -50 0 0 {name=l10 lab=X}
C {lab_pin.sym} 220 -80 0 0 {name=l11 lab=VDDL}
C {lab_pin.sym} 220 -50 0 0 {name=l12 lab=VDDL}
T {11 fins: trip at vdd/2 with NN1} 230 -10 0 0 0.2 0.2 {}
C {nfet.sym} 200 150 0 0 {name=NN1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 220 120 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 180 150 0 0 {name=l14 lab=X}
C {lab_pin.sym} 220 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l16 lab=VSS}
T {8 fins: gain and drive for the slow ring edge} 230 190 0 0 0.2 0.2 {}
C {pfet.sym} 450 -50 0 0 {name=NP2 model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 470 -20 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 430 -50 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 470 -80 0 0 {name=l19 lab=VDDL}
C {lab_pin.sym} 470 -50 0 0 {name=l20 lab=VDDL}
T {20 fins: 5 fF within 12 ps} 480 -10 0 0 0.2 0.2 {}
C {nfet.sym} 450 150 0 0 {name=NN2 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 470 120 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 430 150 0 0 {name=l22 lab=Y}
C {lab_pin.sym} 470 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 470 150 0 0 {name=l24 lab=VSS}
T {16 fins: rise and fall alike} 480 190 0 0 0.2 0.2 {}
