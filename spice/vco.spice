.subckt vco BAND0 BAND1 BAND2 BAND3 BAND4 START PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VRING VSS

* band bits low-passed against lane ripple: 20k with 1.6p is 5 MHz. A fully-on switch hardly feels
* what passes (12 MHz/V at its gate), and the frequency settles in about 0.2 us after a code step.
Rband0 BAND0 BF0 {20k*rfac}
Rband1 BAND1 BF1 {20k*rfac}
Rband2 BAND2 BF2 {20k*rfac}
Rband3 BAND3 BF3 {20k*rfac}
Rband4 BAND4 BF4 {20k*rfac}
Cband0 BF0 VSS {1.6p*cfac}
Cband1 BF1 VSS {1.6p*cfac}
Cband2 BF2 VSS {1.6p*cfac}
Cband3 BF3 VSS {1.6p*cfac}
Cband4 BF4 VSS {1.6p*cfac}

* ring: each stage is non-inverting from its inputs to its outputs (INP drives OUTN through
* an inverter), so the single crossing from stage 3 back to stage 0 closes the ring
Xstage0 PH7 PH3 PH0 PH4 BF0 BF1 BF2 BF3 BF4 START VRING VSS vco_stage
Xstage1 PH0 PH4 PH1 PH5 BF0 BF1 BF2 BF3 BF4 VSS VRING VSS vco_stage
Xstage2 PH1 PH5 PH2 PH6 BF0 BF1 BF2 BF3 BF4 VSS VRING VSS vco_stage
Xstage3 PH2 PH6 PH3 PH7 BF0 BF1 BF2 BF3 BF4 VSS VRING VSS vco_stage

* wire load
Cwire_BF0 BF0 VSS {wire_c}
Cwire_BF1 BF1 VSS {wire_c}
Cwire_BF2 BF2 VSS {wire_c}
Cwire_BF3 BF3 VSS {wire_c}
Cwire_BF4 BF4 VSS {wire_c}
.ends vco
