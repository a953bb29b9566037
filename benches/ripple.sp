* zebra-octet ripple bench: the whole transistor loop in lock with a sine on the lane supply
* The deck is the top level's loop (spice/pll.spice) with every block as transistors, the lock detector
* (56 FinFETs) included; its flags ERRUP and ERRDN feed the logic, which is not in this deck.

.include "@ROOT@/spice/vco.spice"
.include "@ROOT@/spice/div16.spice"

* the bench sets every .param below: band code, preset, REF's first edge and the ripple (ripple=0 for the
* idle run that sets the preset)
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param vpreset=0.35 tref=4n ref_first=16n
.param start_release=0.5n divider_release=12n
.param ripple=10m fripple=50meg ripple_start=160n

* the loop as the top level (spice/pll.spice) wires it, less the lock detector and its two flags
.subckt pll_ripple REF BAND0 BAND1 BAND2 BAND3 BAND4 PRESET CP_EN START RSTB CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 FB VDDL VSS

* bias: IBN0 to the pump, IBN1 to the regulator, two spares parked on the supply
Xibias IBN0 IBN1 VDDL VDDL VSET VDDL VSS ibias

* detector, lock window (its flags ERRUP and ERRDN go to the logic, which is not in this deck, and are
* left unloaded here), pump, filter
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
.ends pll_ripple

* lane supply, the one supply of the IP: regulator, ring's header, buffers, divider, detector, pump and
* bias all hang from vddl; the sine starts at ripple_start from zero phase
Vdd vddl 0 sin({vdd} {ripple} {fripple} {ripple_start} 0 0)

* reference and controls, each through a source resistance, timed as in the loop bench's run (b)
Vref refsrc 0 pulse(0 {vdd} {ref_first} 20p 20p {tref/2-20p} {tref})
Rref refsrc ref 1k
Cref ref 0 1f
Vband0 bandsrc0 0 {b0*vdd}
Rband0 bandsrc0 band0 1k
Vband1 bandsrc1 0 {b1*vdd}
Rband1 bandsrc1 band1 1k
Vband2 bandsrc2 0 {b2*vdd}
Rband2 bandsrc2 band2 1k
Vband3 bandsrc3 0 {b3*vdd}
Rband3 bandsrc3 band3 1k
Vband4 bandsrc4 0 {b4*vdd}
Rband4 bandsrc4 band4 1k
Vpreset presetsrc 0 0
Rpreset presetsrc preset 1k
Venable enablesrc 0 pwl(0 0 {divider_release} 0 {divider_release+20p} {vdd})
Renable enablesrc cp_en 1k
Vstart startsrc 0 pwl(0 {vdd} {start_release} {vdd} {start_release+20p} 0)
Rstart startsrc start 1k
Vrst rstsrc 0 pwl(0 0 {divider_release} 0 {divider_release+20p} {vdd})
Rrst rstsrc rstb 1k

Xpll ref band0 band1 band2 band3 band4 preset cp_en start rstb ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb vddl 0 pll_ripple

* stand-in for the samplers: 5 fF on each output
Cload0 ck0 0 5f
Cload1 ck1 0 5f
Cload2 ck2 0 5f
Cload3 ck3 0 5f
Cload4 ck4 0 5f
Cload5 ck5 0 5f
Cload6 ck6 0 5f
Cload7 ck7 0 5f

* the filter's preset at the lock point, the one node set by .ic; START holds the ring until start_release
.ic v(xpll.vctrl)={vpreset} v(xpll.vtune)={vpreset}

* the bench sets the run's length
.control
save v(ref) v(fb) v(vddl) i(vdd) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) v(xpll.up) v(xpll.dn) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(xpll.ph0) v(xpll.ph1) v(xpll.ph2) v(xpll.ph3) v(xpll.ph4) v(xpll.ph5) v(xpll.ph6) v(xpll.ph7)
tran 2p 220n 0 2p
write ripple.raw v(ref) v(fb) v(vddl) i(vdd) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) v(xpll.up) v(xpll.dn) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(xpll.ph0) v(xpll.ph1) v(xpll.ph2) v(xpll.ph3) v(xpll.ph4) v(xpll.ph5) v(xpll.ph6) v(xpll.ph7)
echo zebra_run_complete
.endc
