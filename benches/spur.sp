* zebra-octet reference spur: detector (pfd), pump (cp), filter (lf), regulator (vreg) and bias (ibias) as
* transistors in lock, ring and divider behavioural
* the lock detector (lockdet) is left out, as in the settling run: it loads REF, FB, UP and DN with 172
* FinFETs and about doubles the cost. It bears on nothing this deck judges: the spur is set by the net charge
* the pump returns each cycle (the filter's leak and the pump's own), which the detector does not draw from
* VCTRL; design runs of the former start at ss read -95.98 dBc with it and -95.92 dBc without it
* the filter's preset divider stays as built, PRESET low: its leak into VCTRL at ss and 125 C is in the run

* the ring and the divider are the only behavioural parts, and they exist only in this deck: the
* bench fits the ring at the corner in force to the VCO bench's figures (as for the settling run) and
* sets every .param below; vstart is the VCO bench's lock VTUNE. The divider's delay tdiv is a constant
* shift of FB here (it does not delay the phase's modulation): the bench sets it to 0 and the ring's start
* takes it up
.param tref=4n ref_first=2n release=1.7n vstart=0.35 rhold=1e15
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

* VCTRL's hold, a measurement source: open in the spur run (rhold 1e15 ohm, 0.35 fA at most); the probe runs
* close it (1 mohm) and read the charge the pump and the filter's leak put into VCTRL each cycle at a set phase
Rhold vctrl vhold {rhold}
Vhold vhold 0 {vstart}

* start in lock: the filter's preset by .ic at the lock VTUNE (the one IP node set so), the detector
* held by CP_EN from the operating point; the ring's start (its phase) set for the first FB edge at the
* static offset the probe runs read, so that the pump returns the leak from the first cycle
.ic v(vctrl)={vstart} v(vtune)={vstart} v(xlf.nz)={vstart} v(phase)={phase0}

* max step, integration and charge tolerance are set by the bench
.options method=trap chgtol=1e-14
* reltol 1e-5: ngspice's 1e-3 leaves VTUNE's points 0.33 mV loose, a -51 dBc resolution; the bench's
* bound is 4/pi (reltol |V| + vntol), about 5.4 uV at tt; a line of its own, as the bench rewrites .options
.option reltol=1e-5
.tran 20p 40n 0 20p
.control
run
write spur.raw v(ref) v(fb) v(vctrl) v(vtune) v(vring) v(up) v(dn) v(xlf.nz) i(vhold)
echo zebra_run_complete
.endc
