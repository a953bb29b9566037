* zebra-octet reference spur: detector, pump, filter, regulator and bias as transistors in lock, ring and divider behavioural
* the lock detector is left out, as in the settling run (it more than doubles the cost); its load on REF, FB,
* UP and DN moved the settling run's settled mean by +0.49 ps at tt

* the ring and the divider are the only behavioural parts, and they exist only in this deck: the
* bench fits them at the corner in force to the VCO and divider benches (as for the settling run) and
* sets every .param below; vstart is the VCO bench's lock VTUNE
.param tref=4n ref_first=20n release=19.7n vstart=0.35
.param vfit=0.5 fa=4g fb=10g fc=0 scale=1
.param ia=0.3m ib=1.8m cring=50f
.param fnom=4g phase0=0 tdiv=52p sharp=60 fbgo=18n

* supply, reference and controls, each through a source resistance; PRESET stays low, so the preset
* divider is off and leaks into VCTRL as in lock
Vdd vddl 0 {vdd}
Vref refsrc 0 pulse(0 {vdd} {ref_first-10p} 20p 20p {tref/2-20p} {tref})
Rref refsrc ref 1k
Cref ref 0 1f
Vpreset presetsrc 0 0
Rpreset presetsrc preset 1k
Venable enablesrc 0 pwl(0 0 {release} 0 {release+20p} {vdd})
Renable enablesrc cp_en 1k

* transistor blocks, wired as in the top level
Xibias ibn0 ibn1 vddl vddl vset vddl 0 ibias
Xpfd ref fb cp_en up upb dn dnb vddl 0 pfd
Xcp up upb dn dnb vctrl ibn0 vddl 0 cp
Xlf vctrl vtune preset vddl 0 lf
Xvreg vtune vset vring ibn1 vddl 0 vreg

* behavioural ring: the lock band's F(VRING) times scale, its current and capacitance on VRING
.func fring(v) {scale*(fa + fb*(v - vfit) + fc*(v - vfit)*(v - vfit))}
Bring vring 0 i = ia + ib*(v(vring) - vfit)
Cring vring 0 {cring}

* excess phase against fnom, in VCO cycles (1 V a cycle)
Bphase 0 phase i = 1p*(fring(v(vring)) - fnom)
Cphase phase 0 1p
Rphase phase 0 1e15

* behavioural divider: one FB period every sixteen ring cycles, tdiv late, held low in reset until fbgo,
* a quarter period ahead of its first rising edge
Bdiv fbsrc 0 v = {vdd}*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*(time - tdiv) + v(phase))/16)))*0.5*(1 + tanh((time - fbgo)/5p))
Rdiv fbsrc fb 1k

* wire load
Cwire_ibn0 ibn0 0 {wire_c}
Cwire_ibn1 ibn1 0 {wire_c}
Cwire_vset vset 0 {wire_c}
Cwire_up up 0 {wire_c}
Cwire_upb upb 0 {wire_c}
Cwire_dn dn 0 {wire_c}
Cwire_dnb dnb 0 {wire_c}
Cwire_vctrl vctrl 0 {wire_c}
Cwire_vtune vtune 0 {wire_c}
Cwire_vring vring 0 {wire_c}
Cwire_fb fb 0 {wire_c}
Cwire_cp_en cp_en 0 {wire_c}

* start in lock: the filter's preset by .ic at the lock VTUNE (the one IP node set so), the detector
* held by CP_EN from the operating point; the ring's phase set for the first FB edge
.ic v(vctrl)={vstart} v(vtune)={vstart} v(xlf.nz)={vstart} v(phase)={phase0}

* max step, integration and charge tolerance are set by the bench
.options method=trap chgtol=1e-14
.tran 20p 40n 0 20p
.control
run
write spur.raw v(ref) v(fb) v(vctrl) v(vtune) v(vring) v(up) v(dn) v(xlf.nz)
echo zebra_run_complete
.endc
