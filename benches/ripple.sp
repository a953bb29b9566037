* zebra-octet ripple bench: the whole transistor loop in lock with a sine on the lane supply

* the bench sets every .param below: band code, preset, REF's first edge and the ripple (ripple=0 for the quiet run)
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param vpreset=0.35 tref=4n ref_first=16n
.param start_release=0.5n divider_release=12n
.param ripple=10m fripple=50meg ripple_start=100n

.include "@ROOT@/spice/vco.spice"
.include "@ROOT@/spice/div16.spice"
.include "@ROOT@/spice/pll.spice"

* lane supply, the one supply of the IP: regulator, ring's header, buffers, divider, detector, pump and
* bias all hang from vddl; the sine starts at ripple_start from zero phase
Vdd vddl 0 sin({vdd} {ripple} {fripple} {ripple_start} 0 0)

* reference and controls, each through a source resistance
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

Xpll ref band0 band1 band2 band3 band4 preset cp_en start rstb ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb errup errdn vddl 0 pll

* stand-in for the logic's input: one kit inverter on each lock-window flag
Nlup errup_in errup vddl vddl pmos_slvt l=20n nfin=2
Nlun errup_in errup 0 0 nmos_slvt l=20n nfin=2
Nldp errdn_in errdn vddl vddl pmos_slvt l=20n nfin=2
Nldn errdn_in errdn 0 0 nmos_slvt l=20n nfin=2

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
save v(ref) v(fb) v(vddl) i(vdd) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(xpll.ph0) v(xpll.ph1) v(xpll.ph2) v(xpll.ph3) v(xpll.ph4) v(xpll.ph5) v(xpll.ph6) v(xpll.ph7)
tran 2p 200n 0 2p
write ripple.raw v(ref) v(fb) v(vddl) i(vdd) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(xpll.ph0) v(xpll.ph1) v(xpll.ph2) v(xpll.ph3) v(xpll.ph4) v(xpll.ph5) v(xpll.ph6) v(xpll.ph7)
echo zebra_run_complete
.endc
