.subckt pll REF BAND0 BAND1 BAND2 BAND3 BAND4 PRESET CP_EN START RSTB CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 FB ERRUP ERRDN VDDL VSS

* bias: IBN0 to the pump, IBN1 to the regulator, two spares parked on the supply
Xibias IBN0 IBN1 VDDL VDDL VSET VDDL VSS ibias

* detector, lock window, pump, filter
Xpfd REF FB CP_EN UP UPB DN DNB VDDL VSS pfd
Xlockdet REF FB UP DN ERRUP ERRDN VDDL VSS lockdet
Xcp UP UPB DN DNB VCTRL IBN0 VDDL VSS cp
Xlf VCTRL VTUNE PRESET VDDL VSS lf

* regulator and ring
Xvreg VTUNE VSET VRING IBN1 VDDL VSS vreg
Xvco BAND0 BAND1 BAND2 BAND3 BAND4 START PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VRING VSS vco

* output buffers to the samplers
Xout0 PH0 CK0 VDDL VSS buf
Xout1 PH1 CK1 VDDL VSS buf
Xout2 PH2 CK2 VDDL VSS buf
Xout3 PH3 CK3 VDDL VSS buf
Xout4 PH4 CK4 VDDL VSS buf
Xout5 PH5 CK5 VDDL VSS buf
Xout6 PH6 CK6 VDDL VSS buf
Xout7 PH7 CK7 VDDL VSS buf

* tap buffers: phase 0 to the divider, the rest dummies loaded alike
Xtap0 PH0 TAP0 VDDL VSS buf
Xtap1 PH1 TAP1 VDDL VSS buf
Xtap2 PH2 TAP2 VDDL VSS buf
Xtap3 PH3 TAP3 VDDL VSS buf
Xtap4 PH4 TAP4 VDDL VSS buf
Xtap5 PH5 TAP5 VDDL VSS buf
Xtap6 PH6 TAP6 VDDL VSS buf
Xtap7 PH7 TAP7 VDDL VSS buf
Xdiv TAP0 FB RSTB VDDL VSS div16
* dummy tap loads: the divider's clocked input gates
Xdummy1 TAP1 VDDL VSS tapload
Xdummy2 TAP2 VDDL VSS tapload
Xdummy3 TAP3 VDDL VSS tapload
Xdummy4 TAP4 VDDL VSS tapload
Xdummy5 TAP5 VDDL VSS tapload
Xdummy6 TAP6 VDDL VSS tapload
Xdummy7 TAP7 VDDL VSS tapload

* wire load
Cwire_IBN0 IBN0 VSS {wire_c}
Cwire_IBN1 IBN1 VSS {wire_c}
Cwire_VSET VSET VSS {wire_c}
Cwire_UP UP VSS {wire_c}
Cwire_UPB UPB VSS {wire_c}
Cwire_DN DN VSS {wire_c}
Cwire_DNB DNB VSS {wire_c}
Cwire_VCTRL VCTRL VSS {wire_c}
Cwire_VTUNE VTUNE VSS {wire_c}
Cwire_VRING VRING VSS {wire_c}
Cwire_PH0 PH0 VSS {wire_c}
Cwire_PH1 PH1 VSS {wire_c}
Cwire_PH2 PH2 VSS {wire_c}
Cwire_PH3 PH3 VSS {wire_c}
Cwire_PH4 PH4 VSS {wire_c}
Cwire_PH5 PH5 VSS {wire_c}
Cwire_PH6 PH6 VSS {wire_c}
Cwire_PH7 PH7 VSS {wire_c}
Cwire_TAP0 TAP0 VSS {wire_c}
Cwire_TAP1 TAP1 VSS {wire_c}
Cwire_TAP2 TAP2 VSS {wire_c}
Cwire_TAP3 TAP3 VSS {wire_c}
Cwire_TAP4 TAP4 VSS {wire_c}
Cwire_TAP5 TAP5 VSS {wire_c}
Cwire_TAP6 TAP6 VSS {wire_c}
Cwire_TAP7 TAP7 VSS {wire_c}
.ends pll
