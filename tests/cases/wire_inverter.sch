v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -150 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=VSS}
C {pfet.sym} 200 -100 0 0 {name=NM2 model=pmos_slvt l=20n nfin=2}
T {2 fins: test pull-up} 240 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=G}
C {lab_pin.sym} 220 -70 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 220 -100 0 0 {name=l4 lab=VDDL}
C {nfet.sym} 200 100 0 0 {name=NM1 model=nmos_slvt l=20n nfin=2}
T {2 fins: test pull-down} 240 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=G}
C {lab_pin.sym} 220 130 0 0 {name=l7 lab=S}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=VSS}
C {res.sym} 100 0 0 0 {name=R1 value="\{1k*rfac\}"}
T {input series resistor} 120 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 100 30 0 0 {name=l10 lab=G}
C {res.sym} 300 200 0 0 {name=R2 value="\{200*rfac\}"}
T {source degeneration} 320 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 170 0 0 {name=l11 lab=S}
C {lab_pin.sym} 300 230 0 0 {name=l12 lab=VSS}
C {cap.sym} 0 100 0 0 {name=C1 value="\{2f*cfac\}"}
T {gate filter} 20 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l13 lab=G}
C {lab_pin.sym} 0 130 0 0 {name=l14 lab=VSS}
