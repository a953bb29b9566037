.subckt div16 CK FB RSTB VDDL VSS
* ripple counter on QB: held high in reset, so the later stages see a static clock
xstage1 CK Q1 QB1 RSTB VDDL VSS div2
xstage2 QB1 Q2 QB2 RSTB VDDL VSS div2
xstage3 QB2 Q3 QB3 RSTB VDDL VSS div2
xstage4 QB3 FB QB4 RSTB VDDL VSS div2

* wire load
Cwire_Q1 Q1 VSS {wire_c}
Cwire_Q2 Q2 VSS {wire_c}
Cwire_Q3 Q3 VSS {wire_c}
Cwire_QB1 QB1 VSS {wire_c}
Cwire_QB2 QB2 VSS {wire_c}
Cwire_QB3 QB3 VSS {wire_c}
Cwire_QB4 QB4 VSS {wire_c}
.ends
