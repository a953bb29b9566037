* zebra-octet behavioural reference loop

.param tref=4n
.param icp_gain=10
.param kreg=0.25 vmid=0.35 vset=0.5 freg=150meg
.param fvco=4g kring=10g vring_lock=0.5
.param r1=1.31k c1=135p c2=3.46p r3=1.74k c3=1.16p

* logic level: a smooth step 50 mV wide, so that the time step control sees every transition
.func high(x) {0.5*(1 + tanh(x/0.05))}

* with the loop open, fb's first rising edge crosses vdd/2 at 3.8483 ns
.param fb_first=3.8483n phase_start=75p
.param ref_first={fb_first-phase_start}

* bias: ib = vx/rref, so it follows 1/rfac
.subckt ibias_ref IBN0 IBN1 IBN2 IBN3 VSET VDDL VSS
i0 IBN0 VSS {10u/rfac}
i1 IBN1 VSS {10u/rfac}
i2 IBN2 VSS {10u/rfac}
i3 IBN3 VSS {10u/rfac}
vset VSET VSS {vset}
.ends

* tri-state detector, reset through two 30 ps stages; CP_EN low holds the reset
.subckt pfd_ref REF FB CP_EN UP UPB DN DNB VDDL VSS
.param gm=1m
bhalf half VSS v = v(VDDL,VSS)/2

* edge pulses: the input and a 20 ps delayed copy
bref refc VSS v = v(REF,VSS)
rref refc refd 1k
cref refd VSS 20f
bfb fbc VSS v = v(FB,VSS)
rfb fbc fbd 1k
cfb fbd VSS 20f

* up and dn latches: reset wins, else set on an edge, else hold
breset resetw VSS v = 1 - (1 - high(v(rst) - v(half)))*high(v(CP_EN, VSS) - v(half))
bsetup setup VSS v = high(v(REF) - v(half))*(1 - high(v(refd) - v(half)))
bsetdn setdn VSS v = high(v(FB) - v(half))*(1 - high(v(fbd) - v(half)))
bup VSS upq i = gm*((1 - v(resetw))*(v(setup)*v(VDDL,VSS) + (1 - v(setup))*v(VDDL,VSS)*high(v(upq) - v(half)))
+ - v(upq))
cup upq VSS 10f
bdn VSS dnq i = gm*((1 - v(resetw))*(v(setdn)*v(VDDL,VSS) + (1 - v(setdn))*v(VDDL,VSS)*high(v(dnq) - v(half)))
+ - v(dnq))
cdn dnq VSS 10f

* reset delay
band rsa VSS v = v(VDDL,VSS)*high(v(upq) - v(half))*high(v(dnq) - v(half))
rrs1 rsa rsb 1k
crs1 rsb VSS 30f
bcmp rsc VSS v = v(VDDL,VSS)*high(v(rsb) - v(half))
rrs2 rsc rst 1k
crs2 rst VSS 30f

bupo UP VSS v = v(upq)
bupb UPB VSS v = v(VDDL,VSS) - v(upq)
bdno DN VSS v = v(dnq)
bdnb DNB VSS v = v(VDDL,VSS) - v(dnq)
.ends

* pump: both currents mirror ibn by icp_gain
.subckt cp_ref UP UPB DN DNB VCTRL IBN VDDL VSS
vsense VDDL ibnd 0
rdiode ibnd IBN 20k
bpump VSS VCTRL i = icp_gain*i(vsense)*(min(max(v(UP,VSS)/v(VDDL,VSS), 0), 1)
+ - min(max(v(DN,VSS)/v(VDDL,VSS), 0), 1))
.ends

* filter: zero fc/6, c2 pole 10 fc, third pole 21 fc
.subckt lf_ref VCTRL VTUNE PRESET VDDL VSS
r1 VCTRL NZ {r1*rfac}
c1 NZ VSS {c1*cfac}
c2 VCTRL VSS {c2*cfac}
r3 VCTRL VTUNE {r3*rfac}
c3 VTUNE VSS {c3*cfac}
.ends

* regulator: vring = vset + kreg (vtune - vmid) through one pole
.subckt vreg_ref VTUNE VSET VRING IBN VDDL VSS
rdiode VDDL IBN 20k
bset target VSS v = v(VSET,VSS) + kreg*(v(VTUNE,VSS) - vmid)
rpole target slow 1k
cpole slow VSS {1/(6.283185307*freg*1k)}
bout VRING VSS v = v(slow,VSS)
.ends

* oscillator: excess phase in cycles on cphase, eight phases at vring swing
.subckt vco_ref BAND0 BAND1 BAND2 BAND3 BAND4 START PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VRING VSS
bfreq VSS phase i = 1p*kring*(v(VRING,VSS) - vring_lock)
cphase phase VSS 1p
bph0 PH0 VSS v = v(VRING,VSS)/2*(1 + tanh(4*sin(2*pi*(fvco*time + v(phase)))))
bph1 PH1 VSS v = v(VRING,VSS)/2*(1 + tanh(4*sin(2*pi*(fvco*time + v(phase) - 1/8))))
bph2 PH2 VSS v = v(VRING,VSS)/2*(1 + tanh(4*sin(2*pi*(fvco*time + v(phase) - 2/8))))
bph3 PH3 VSS v = v(VRING,VSS)/2*(1 + tanh(4*sin(2*pi*(fvco*time + v(phase) - 3/8))))
bph4 PH4 VSS v = v(VRING,VSS)/2*(1 + tanh(4*sin(2*pi*(fvco*time + v(phase) - 4/8))))
bph5 PH5 VSS v = v(VRING,VSS)/2*(1 + tanh(4*sin(2*pi*(fvco*time + v(phase) - 5/8))))
bph6 PH6 VSS v = v(VRING,VSS)/2*(1 + tanh(4*sin(2*pi*(fvco*time + v(phase) - 6/8))))
bph7 PH7 VSS v = v(VRING,VSS)/2*(1 + tanh(4*sin(2*pi*(fvco*time + v(phase) - 7/8))))
.ends

* buffer: trip point at the input's own mean (ac coupled), 10 ps output pole
.subckt buf_ref IN OUT VDDL VSS
bin inc VSS v = v(IN,VSS)
rmean inc mean 10k
cmean mean VSS 0.2p
btrip drive VSS v = v(VDDL,VSS)/2*(1 + tanh((v(IN,VSS) - v(mean,VSS))/0.05))
rout drive OUT 1k
cout OUT VSS 10f
.ends

* divide by two: master follows qb while ck is low, slave follows master while ck is high
.subckt div2_ref CK Q QB RSTB VDDL VSS
.param gm=1m
bhalf half VSS v = v(VDDL,VSS)/2
bclock clockw VSS v = high(v(CK,VSS) - v(half))
bm VSS m i = gm*((1 - v(clockw))*(v(VDDL,VSS) - v(Q,VSS)) + v(clockw)*v(VDDL,VSS)*high(v(m) - v(half))
+ - v(m))
cm m VSS 10f
bq VSS Q i = gm*(high(v(RSTB,VSS) - v(half))*(v(clockw)*v(m) + (1 - v(clockw))*v(VDDL,VSS)*high(v(Q,VSS) - v(half)))
+ - v(Q,VSS))
cq Q VSS 10f
bqb QB VSS v = v(VDDL,VSS) - v(Q,VSS)
.ends

* divide by sixteen: four stages, each clocked by the one before
.subckt div16_ref CK FB RSTB VDDL VSS
x1 CK q1 q1b RSTB VDDL VSS div2_ref
x2 q1 q2 q2b RSTB VDDL VSS div2_ref
x3 q2 q3 q3b RSTB VDDL VSS div2_ref
x4 q3 FB q4b RSTB VDDL VSS div2_ref
.ends

* supplies and controls
vddl VDDL 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {ref_first-10p} 20p 20p {tref/2-20p} {tref})
rref refsrc REF 100
* CP_EN rises 1 ns after the start, before the first REF edge
ven ensrc 0 pwl(0 0 1n 0 1.02n {vdd})
ren ensrc CP_EN 100
vpreset PRESET 0 0
vstart START 0 0
vrstb RSTB 0 {vdd}
vband0 BAND0 0 0
vband1 BAND1 0 0
vband2 BAND2 0 0
vband3 BAND3 0 0
vband4 BAND4 0 0

* loop
xibias IBN0 IBN1 IBN2 IBN3 VSET VDDL 0 ibias_ref
rspare2 VDDL IBN2 20k
rspare3 VDDL IBN3 20k
xpfd REF FB CP_EN UP UPB DN DNB VDDL 0 pfd_ref
xcp UP UPB DN DNB VCTRL IBN0 VDDL 0 cp_ref
xlf VCTRL VTUNE PRESET VDDL 0 lf_ref
xvreg VTUNE VSET VRING IBN1 VDDL 0 vreg_ref
xvco BAND0 BAND1 BAND2 BAND3 BAND4 START PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VRING 0 vco_ref
xtap0 PH0 TAP0 VDDL 0 buf_ref
xdiv TAP0 FB RSTB VDDL 0 div16_ref

* start in lock voltage, ring a quarter cycle before its first edge, divider at its last count
.ic v(VCTRL)=0.35 v(xlf.NZ)=0.35 v(VTUNE)=0.35 v(xvreg.slow)=0.5 v(xvco.phase)=-0.25
.ic v(xdiv.q1)={vdd} v(xdiv.q2)={vdd} v(xdiv.q3)={vdd} v(FB)={vdd}
.ic v(xdiv.x1.m)=0 v(xdiv.x2.m)={vdd} v(xdiv.x3.m)={vdd} v(xdiv.x4.m)={vdd}
.ic v(xtap0.mean)=0.25

.options trtol=1
.save v(REF) v(FB) v(UP) v(DN) v(VCTRL) v(VTUNE) v(VRING) v(TAP0)

.control
tran 2p 500n 0 2p
write reference_loop.raw v(REF) v(FB) v(UP) v(DN) v(VCTRL) v(VTUNE) v(VRING) v(TAP0)
echo zebra_run_complete
.endc
