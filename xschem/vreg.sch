v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VTUNE}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VSET}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VRING}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IBN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=NPI1 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NI}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {takes ibn's 10 uA, stacked like its copies} 60 40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NPI2 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=NI}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=IBN}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDL}
T {diode} 460 40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=NPV1 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDDL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IBN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=NV}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDDL}
T {10 uA into rmid} 860 40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NPV2 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=NV}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IBN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VMR}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDL}
T {stacked against supply} 1260 40 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=RMID value="\{35k*rfac\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=VMR}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
T {vmid = 10 uA x 35k = 0.35 V, tracks vset's ratio} 1660 40 0 0 0.2 0.2 {}
C {cap.sym} 2000 0 0 0 {name=CMR value="\{5p*cfac\}"}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=VMR}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=VSS}
T {lane ripple off vmid} 2060 40 0 0 0.2 0.2 {}
C {res.sym} 2400 0 0 0 {name=RVF value="\{500k*rfac\}"}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 lab=VMR}
C {lab_pin.sym} 2400 30 0 0 {name=l22 lab=VMID}
T {filter: mirror noise off vmid} 2460 40 0 0 0.2 0.2 {}
C {cap.sym} 2800 0 0 0 {name=CVF value="\{30p*cfac\}"}
C {lab_pin.sym} 2800 -30 0 0 {name=l23 lab=VMID}
C {lab_pin.sym} 2800 30 0 0 {name=l24 lab=VSS}
T {filter capacitor: 11 kHz} 2860 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=NPN1 model=pmos_slvt l=40n nfin=32}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=VDDL}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=IBN}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=NN}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VDDL}
T {20 uA for the tails} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 240 0 0 {name=NPN2 model=pmos_slvt l=40n nfin=32}
C {lab_pin.sym} 420 210 0 0 {name=l29 lab=NN}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=IBN}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=NBR}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=VDDL}
T {stacked against supply} 460 280 0 0 0.2 0.2 {}
C {nfet.sym} 800 240 0 0 {name=NNB model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 820 210 0 0 {name=l33 lab=NBR}
C {lab_pin.sym} 780 240 0 0 {name=l34 lab=NBR}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 240 0 0 {name=l36 lab=VSS}
T {tail reference at the tails' 80 nm} 860 280 0 0 0.2 0.2 {}
C {res.sym} 1200 240 0 0 {name=RNB value="\{100k*rfac\}"}
C {lab_pin.sym} 1200 210 0 0 {name=l37 lab=NBR}
C {lab_pin.sym} 1200 270 0 0 {name=l38 lab=NB}
T {filter: tail noise off the mirror leak} 1260 280 0 0 0.2 0.2 {}
C {cap.sym} 1600 240 0 0 {name=CNB value="\{40p*cfac\}"}
C {lab_pin.sym} 1600 210 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 1600 270 0 0 {name=l40 lab=VSS}
T {filter capacitor: 40 kHz} 1660 280 0 0 0.2 0.2 {}
C {nfet.sym} 2000 240 0 0 {name=NTA model=nmos_slvt l=80n nfin=418}
C {lab_pin.sym} 2020 210 0 0 {name=l41 lab=TA}
C {lab_pin.sym} 1980 240 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 240 0 0 {name=l44 lab=VSS}
T {1.05 mA: the loop gain of 3.6 mA at npg 1/15, with the pair near weak inversion and npg at 1/44} 2060 280 0 0 0.2 0.2 {}
C {nfet.sym} 2400 240 0 0 {name=NA1 model=nmos_lvt l=60n nfin=2003}
C {lab_pin.sym} 2420 210 0 0 {name=l45 lab=DP}
C {lab_pin.sym} 2380 240 0 0 {name=l46 lab=VSET}
C {lab_pin.sym} 2420 270 0 0 {name=l47 lab=TA}
C {lab_pin.sym} 2420 240 0 0 {name=l48 lab=VSS}
T {lvt, 60 nm: a drain 0.1 V further from triode; 0.26 uA a fin: more gm a mA, less noise} 2460 280 0 0 0.2 0.2 {}
C {nfet.sym} 2800 240 0 0 {name=NA2 model=nmos_lvt l=60n nfin=2003}
C {lab_pin.sym} 2820 210 0 0 {name=l49 lab=DM}
C {lab_pin.sym} 2780 240 0 0 {name=l50 lab=VRING}
C {lab_pin.sym} 2820 270 0 0 {name=l51 lab=TA}
C {lab_pin.sym} 2820 240 0 0 {name=l52 lab=VSS}
T {matches na1} 2860 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=NTB0 model=nmos_slvt l=80n nfin=60}
C {lab_pin.sym} 20 450 0 0 {name=l53 lab=TB0}
C {lab_pin.sym} -20 480 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 20 510 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l56 lab=VSS}
T {0.15 mA: k = 0.25 against the main pair; 80 nm: less tail noise where a pair sits off balance} 60 520 0 0 0.2 0.2 {}
C {nfet.sym} 400 480 0 0 {name=NB01 model=nmos_slvt l=60n nfin=318}
C {lab_pin.sym} 420 450 0 0 {name=l57 lab=DP}
C {lab_pin.sym} 380 480 0 0 {name=l58 lab=VTUNE}
C {lab_pin.sym} 420 510 0 0 {name=l59 lab=TB0}
C {lab_pin.sym} 420 480 0 0 {name=l60 lab=VSS}
T {centre pair, 60 nm like na1} 460 520 0 0 0.2 0.2 {}
C {nfet.sym} 800 480 0 0 {name=NB02 model=nmos_slvt l=60n nfin=318}
C {lab_pin.sym} 820 450 0 0 {name=l61 lab=DM}
C {lab_pin.sym} 780 480 0 0 {name=l62 lab=VMID}
C {lab_pin.sym} 820 510 0 0 {name=l63 lab=TB0}
C {lab_pin.sym} 820 480 0 0 {name=l64 lab=VSS}
T {matches nb01} 860 520 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=NTB1 model=nmos_slvt l=80n nfin=60}
C {lab_pin.sym} 1220 450 0 0 {name=l65 lab=TB1}
C {lab_pin.sym} 1180 480 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 1220 510 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l68 lab=VSS}
T {as ntb0} 1260 520 0 0 0.2 0.2 {}
C {nfet.sym} 1600 480 0 0 {name=NB11 model=nmos_lvt l=60n nfin=318}
C {lab_pin.sym} 1620 450 0 0 {name=l69 lab=DP}
C {lab_pin.sym} 1580 480 0 0 {name=l70 lab=VTUNE}
C {lab_pin.sym} 1620 510 0 0 {name=l71 lab=TB1}
C {lab_pin.sym} 1620 480 0 0 {name=l72 lab=VSS}
T {lvt: balances 62 mV above vmid} 1660 520 0 0 0.2 0.2 {}
C {nfet.sym} 2000 480 0 0 {name=NB12 model=nmos_slvt l=60n nfin=318}
C {lab_pin.sym} 2020 450 0 0 {name=l73 lab=DM}
C {lab_pin.sym} 1980 480 0 0 {name=l74 lab=VMID}
C {lab_pin.sym} 2020 510 0 0 {name=l75 lab=TB1}
C {lab_pin.sym} 2020 480 0 0 {name=l76 lab=VSS}
T {slvt side} 2060 520 0 0 0.2 0.2 {}
C {nfet.sym} 2400 480 0 0 {name=NTB2 model=nmos_slvt l=80n nfin=94}
C {lab_pin.sym} 2420 450 0 0 {name=l77 lab=TB2}
C {lab_pin.sym} 2380 480 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 2420 510 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2420 480 0 0 {name=l80 lab=VSS}
T {outer pairs 0.235 mA: k holds to the window ends} 2460 520 0 0 0.2 0.2 {}
C {nfet.sym} 2800 480 0 0 {name=NB21 model=nmos_rvt l=60n nfin=318}
C {lab_pin.sym} 2820 450 0 0 {name=l81 lab=DP}
C {lab_pin.sym} 2780 480 0 0 {name=l82 lab=VTUNE}
C {lab_pin.sym} 2820 510 0 0 {name=l83 lab=TB2}
C {lab_pin.sym} 2820 480 0 0 {name=l84 lab=VSS}
T {rvt: balances 130 mV above vmid} 2860 520 0 0 0.2 0.2 {}
C {nfet.sym} 0 720 0 0 {name=NB22 model=nmos_slvt l=60n nfin=318}
C {lab_pin.sym} 20 690 0 0 {name=l85 lab=DM}
C {lab_pin.sym} -20 720 0 0 {name=l86 lab=VMID}
C {lab_pin.sym} 20 750 0 0 {name=l87 lab=TB2}
C {lab_pin.sym} 20 720 0 0 {name=l88 lab=VSS}
T {slvt side} 60 760 0 0 0.2 0.2 {}
C {pfet.sym} 400 720 0 0 {name=NPS1 model=pmos_slvt l=40n nfin=64}
C {lab_pin.sym} 420 690 0 0 {name=l89 lab=VDDL}
C {lab_pin.sym} 380 720 0 0 {name=l90 lab=IBF}
C {lab_pin.sym} 420 750 0 0 {name=l91 lab=VTS}
C {lab_pin.sym} 420 720 0 0 {name=l92 lab=VDDL}
T {follower bias, about 60 uA: its noise reaches VRING through k} 460 760 0 0 0.2 0.2 {}
C {pfet.sym} 800 720 0 0 {name=NPF1 model=pmos_slvt l=20n nfin=192}
C {lab_pin.sym} 820 690 0 0 {name=l93 lab=VTS}
C {lab_pin.sym} 780 720 0 0 {name=l94 lab=VTUNE}
C {lab_pin.sym} 820 750 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 820 720 0 0 {name=l96 lab=VDDL}
T {192 fins, 48 fins' density: a small lift leaves nb31 and nps1 saturated} 860 760 0 0 0.2 0.2 {}
C {pfet.sym} 1200 720 0 0 {name=NPS2 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1220 690 0 0 {name=l97 lab=VDDL}
C {lab_pin.sym} 1180 720 0 0 {name=l98 lab=IBN}
C {lab_pin.sym} 1220 750 0 0 {name=l99 lab=VMSR}
C {lab_pin.sym} 1220 720 0 0 {name=l100 lab=VDDL}
T {VMID's replica at a quarter of nps1, same density and lift} 1260 760 0 0 0.2 0.2 {}
C {pfet.sym} 1600 720 0 0 {name=NPF2 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1620 690 0 0 {name=l101 lab=VMSR}
C {lab_pin.sym} 1580 720 0 0 {name=l102 lab=VMID}
C {lab_pin.sym} 1620 750 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l104 lab=VDDL}
T {npf1's density} 1660 760 0 0 0.2 0.2 {}
C {nfet.sym} 2000 720 0 0 {name=NTB3 model=nmos_slvt l=80n nfin=60}
C {lab_pin.sym} 2020 690 0 0 {name=l105 lab=TB3}
C {lab_pin.sym} 1980 720 0 0 {name=l106 lab=NB}
C {lab_pin.sym} 2020 750 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2020 720 0 0 {name=l108 lab=VSS}
T {as ntb0} 2060 760 0 0 0.2 0.2 {}
C {nfet.sym} 2400 720 0 0 {name=NB31 model=nmos_slvt l=60n nfin=318}
C {lab_pin.sym} 2420 690 0 0 {name=l109 lab=DP}
C {lab_pin.sym} 2380 720 0 0 {name=l110 lab=VTS}
C {lab_pin.sym} 2420 750 0 0 {name=l111 lab=TB3}
C {lab_pin.sym} 2420 720 0 0 {name=l112 lab=VSS}
T {slvt side} 2460 760 0 0 0.2 0.2 {}
C {nfet.sym} 2800 720 0 0 {name=NB32 model=nmos_lvt l=60n nfin=318}
C {lab_pin.sym} 2820 690 0 0 {name=l113 lab=DM}
C {lab_pin.sym} 2780 720 0 0 {name=l114 lab=VMS}
C {lab_pin.sym} 2820 750 0 0 {name=l115 lab=TB3}
C {lab_pin.sym} 2820 720 0 0 {name=l116 lab=VSS}
T {lvt: balances 62 mV below vmid} 2860 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=NTB4 model=nmos_slvt l=80n nfin=94}
C {lab_pin.sym} 20 930 0 0 {name=l117 lab=TB4}
C {lab_pin.sym} -20 960 0 0 {name=l118 lab=NB}
C {lab_pin.sym} 20 990 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l120 lab=VSS}
T {outer pairs 0.235 mA: k holds to the window ends} 60 1000 0 0 0.2 0.2 {}
C {nfet.sym} 400 960 0 0 {name=NB41 model=nmos_slvt l=60n nfin=318}
C {lab_pin.sym} 420 930 0 0 {name=l121 lab=DP}
C {lab_pin.sym} 380 960 0 0 {name=l122 lab=VTS}
C {lab_pin.sym} 420 990 0 0 {name=l123 lab=TB4}
C {lab_pin.sym} 420 960 0 0 {name=l124 lab=VSS}
T {slvt side} 460 1000 0 0 0.2 0.2 {}
C {nfet.sym} 800 960 0 0 {name=NB42 model=nmos_rvt l=60n nfin=318}
C {lab_pin.sym} 820 930 0 0 {name=l125 lab=DM}
C {lab_pin.sym} 780 960 0 0 {name=l126 lab=VMS}
C {lab_pin.sym} 820 990 0 0 {name=l127 lab=TB4}
C {lab_pin.sym} 820 960 0 0 {name=l128 lab=VSS}
T {rvt: balances 130 mV below vmid} 860 1000 0 0 0.2 0.2 {}
C {pfet.sym} 1200 960 0 0 {name=NPM model=pmos_lvt l=40n nfin=1200}
C {lab_pin.sym} 1220 930 0 0 {name=l129 lab=VDDL}
C {lab_pin.sym} 1180 960 0 0 {name=l130 lab=DM}
C {lab_pin.sym} 1220 990 0 0 {name=l131 lab=DM}
C {lab_pin.sym} 1220 960 0 0 {name=l132 lab=VDDL}
T {mirror diode, lvt at npg's density: dm sits near dp at both temperature ends} 1260 1000 0 0 0.2 0.2 {}
C {pfet.sym} 1600 960 0 0 {name=NPO model=pmos_lvt l=40n nfin=720}
C {lab_pin.sym} 1620 930 0 0 {name=l133 lab=VDDL}
C {lab_pin.sym} 1580 960 0 0 {name=l134 lab=DM}
C {lab_pin.sym} 1620 990 0 0 {name=l135 lab=DP}
C {lab_pin.sym} 1620 960 0 0 {name=l136 lab=VDDL}
T {mirror to dp, 0.87 of dm's current with npob: leaves about 100 uA for npg} 1660 1000 0 0 0.2 0.2 {}
C {pfet.sym} 2000 960 0 0 {name=NPG model=pmos_lvt l=40n nfin=180}
C {lab_pin.sym} 2020 930 0 0 {name=l137 lab=VDDL}
C {lab_pin.sym} 1980 960 0 0 {name=l138 lab=DP}
C {lab_pin.sym} 2020 990 0 0 {name=l139 lab=DP}
C {lab_pin.sym} 2020 960 0 0 {name=l140 lab=VDDL}
T {header's diode, 1/44 of it: less conductance at dp, more loop gain than 1/30; 1/60 stops the whole deck's operating point at ff, -40 C} 2060 1000 0 0 0.2 0.2 {}
C {pfet.sym} 2400 960 0 0 {name=NPH model=pmos_lvt l=40n nfin=8000}
C {lab_pin.sym} 2420 930 0 0 {name=l141 lab=VDDL}
C {lab_pin.sym} 2380 960 0 0 {name=l142 lab=DP}
C {lab_pin.sym} 2420 990 0 0 {name=l143 lab=VRING}
C {lab_pin.sym} 2420 960 0 0 {name=l144 lab=VDDL}
T {lvt near weak inversion: gm/gds 8 at 0.14 V of dropout, 125 C (slvt, 100 nm: 3); vsg 0.204-0.315 V} 2460 1000 0 0 0.2 0.2 {}
C {cap.sym} 2800 960 0 0 {name=CDEC value="\{170p*cfac\}"}
C {lab_pin.sym} 2800 930 0 0 {name=l145 lab=VRING}
C {lab_pin.sym} 2800 990 0 0 {name=l146 lab=VSS}
T {dominant pole: 170-1350 MHz over the window with the ring as load; tuning peaking 0.5 dB at ff, -40 C} 2860 1000 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=NPOB model=pmos_lvt l=40n nfin=320}
C {lab_pin.sym} 20 1170 0 0 {name=l300 lab=VDDL}
C {lab_pin.sym} -20 1200 0 0 {name=l301 lab=DM}
C {lab_pin.sym} 20 1230 0 0 {name=l302 lab=ZC}
C {lab_pin.sym} 20 1200 0 0 {name=l303 lab=VDDL}
T {mirror share, 4 % of the header, at nearly its vsd: its gds follows the header's and cancels it} 60 1240 0 0 0.2 0.2 {}
C {pfet.sym} 400 1200 0 0 {name=NPC model=pmos_lvt l=40n nfin=320}
C {lab_pin.sym} 420 1170 0 0 {name=l304 lab=ZC}
C {lab_pin.sym} 380 1200 0 0 {name=l305 lab=TA}
C {lab_pin.sym} 420 1230 0 0 {name=l306 lab=DP}
C {lab_pin.sym} 420 1200 0 0 {name=l307 lab=VDDL}
T {cascode gated from ta, which rides with vring: zc follows vring up the window} 460 1240 0 0 0.2 0.2 {}
C {res.sym} 800 1200 0 0 {name=RIBF value="\{100k*rfac\}"}
C {lab_pin.sym} 800 1170 0 0 {name=l308 lab=IBN}
C {lab_pin.sym} 800 1230 0 0 {name=l309 lab=IBF}
T {filter: ibn's noise off nps1, which nps2 no longer shares} 860 1240 0 0 0.2 0.2 {}
C {cap.sym} 1200 1200 0 0 {name=CIBF value="\{10p*cfac\}"}
C {lab_pin.sym} 1200 1170 0 0 {name=l310 lab=IBF}
C {lab_pin.sym} 1200 1230 0 0 {name=l311 lab=VDDL}
T {filter capacitor to VDDL: nps1's vsg holds under lane ripple; 160 kHz} 1260 1240 0 0 0.2 0.2 {}
C {res.sym} 1600 1200 0 0 {name=RVMS value="\{100k*rfac\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l312 lab=VMSR}
C {lab_pin.sym} 1600 1230 0 0 {name=l313 lab=VMS}
T {filter: the replica's noise off vms, which is static} 1660 1240 0 0 0.2 0.2 {}
C {cap.sym} 2000 1200 0 0 {name=CVMS value="\{20p*cfac\}"}
C {lab_pin.sym} 2000 1170 0 0 {name=l314 lab=VMS}
C {lab_pin.sym} 2000 1230 0 0 {name=l315 lab=VSS}
T {filter capacitor: 80 kHz} 2060 1240 0 0 0.2 0.2 {}
