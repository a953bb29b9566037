v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy divider input: the five clocked gates of div2's first stage} -200 -200 0 0 0.3 0.3 {}
C {pfet.sym} 0 -100 0 0 {name=NP2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=TAP}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDL}
T {as div2 NP2} 60 -110 0 0 0.2 0.2 {}
C {pfet.sym} 200 -100 0 0 {name=NP3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=TAP}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=VDDL}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=VDDL}
T {as div2 NP3} 260 -110 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=NN3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=TAP}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
T {as div2 NN3} 60 90 0 0 0.2 0.2 {}
C {nfet.sym} 200 100 0 0 {name=NN4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=TAP}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
T {as div2 NN4} 260 90 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=NKAC model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=TAP}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=VSS}
T {as div2 NKAC, the A keeper's clocked foot} 460 90 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=TAP}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VSS}
