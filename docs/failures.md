# Design failures

Each entry is a failure met while building zebra-octet: what was seen, why, and what was changed.

## Measurements and runner

**A dropped device passed the runner.** A deck with a malformed line (`R1 in out`) ran to the end and
was accepted. ngspice only warns that the line is not a valid instance, ignores it and exits 0. The
runner now fails any run whose log says a line is not valid.

**Complex ascii raw files read wrong.** An AC raw file written as ascii gave garbage. Each point was
grouped by the number of vectors rather than twice that for complex data. The reader groups by the
real width and checks that the point indices run in sequence.

**A cut raw file read as valid.** An ascii file cut inside its last number returned a wrong value,
and a cut binary file raised a numpy error instead of a simulation error. The reader requires an
ascii file to end in a newline and reads only whole doubles from a binary one.

**A `uic` transient does not start at zero.** A power window from 0 s was refused as outside the
run, because ngspice's first point after `uic` is at 1e-14 s. Benches start their windows at the
first recorded time or later; the measurement still refuses windows outside the record.

**Wire load could land on a port.** A port spelled in another case (`vss`) would have been given a
wire capacitor, since names were compared with case and SPICE ignores it. Names are now compared
without case.

**margins.py read every row from the report's items.** A stretch row is reported by signoff as a note
('stretch row NAME, met: ...'), not as an item, so it was missing. Stretch rows are read from the
notes; a missing note raises.

## Bias and regulator

**VSET rose to 0.59 V hot at high supply.** The reference amplifier's output could not rise far
enough to turn off its lvt pass device. An rvt pass device fixed it.

**VSET moved 2–4 % with supply.** The amplifier's output followed VDDL and unbalanced its mirror. A
second stage whose input sits at the mirror diode's level fixed it; its NMOS then ran at another
current density than the diode and drifted +3.4 % hot, which matching the current density cured.

**The reference drifted +3.5 % over temperature.** The PMOS mirror's drains sat at different
voltages. Running the slvt device at 1.4 times the sram device's current density (7 fins against
10) cancels the drift.

**k fell to 0.01–0.03 at the ends of the control window.** A single tuning pair in weak inversion is
linear over only about ±50 mV. Five pairs offset by the threshold flavours (0, ±62, ±130 mV) share
the window, with followers ahead of them below VMID.

**Folded PMOS tuning pairs cut supply rejection to −27 dB.** Their tails hung from VDDL and split
unevenly. Matched followers keep the ripple common-mode.

**Regulator output noise was 7.6 nV/√Hz at 1 MHz.** The VMID mirror's noise reached VRING. VMID and
the tail bias are filtered (500 kΩ and 10 pF on VMID).

**Tuning bandwidth was only 70 MHz at ss.** The tails scale as 1/rfac and the decoupling capacitor as
cfac. 1.2 mA in the feedback pair, 100 pF of decoupling and a replica ratio of 60 give 211 MHz.

**Supply rejection at ss stays at −32.7 dB (limit −36 dB at 50 MHz).** The offset pairs' drains sat at
0.08 V; 48-fin followers raised it from −31 dB. The response is flat from 1 to 100 MHz, so the
ripple enters at the amplifier's input as a common-mode-to-differential leak. Still open.

**The regulator's amplifier drew 4.5 of the PLL's 8.2 mW.** Its loop gain came from 6.3 mA of tail
current behind a mirror ratio of 15, and a current cut alone lowers the tuning pole and the rejection.
Rejection figures marked AC below are AC runs with the ring's fitted load (on the former design that
proxy read −46.98 / −41.31 dB at ss against −47.04 / −41.35 dB from the running ring); noise lines
marked estimate use the blocks bench's `.noise` deck and loop transfer (0.887 ps for the former design
against 0.90 ps from the CI run). Design runs, schematic, 2026-12-24.
- Attempt 1: every amplifier device scaled by 1/3.2 with ratio 40, a 4000-fin 80 nm header, followers
  at four times the current: 1.09 / 1.22 mW at ss, gate margin +86 / +26 mV, but rejection −43.4 /
  −33.4 dB (AC): the denser header's output conductance outgrew the mirror share that cancels it
  (NPOB); NPOB at four times its size recovered −41.7 dB hot, but at 4800 fins no size held both ends.
  Noise line 1.107 ps (estimate). Missed on rejection and noise.
- Attempt 2: 5700 fins at 100 nm (+15 mV of gate margin at the former current density), NPOB 1.8 times
  its scaled size: −42.9 dB at ss, 125 °C, 1.525 mW at tt, noise line still 1.107 ps (the error pair,
  its mirror and the tuning followers carry nearly all of it, and each scales with current). A 200 nm
  mirror put DM 30 mV below DP and broke rejection (−22.7 dB). Missed on noise and power.
- Attempt 3: the error pair at three times the fins at the same current (gm/I 27 to 33 /V): noise line
  0.946 ps, −44.6 dB, but k fell 20 % (0.176 / 0.276 at tt); re-balancing the tuning pairs brought the
  range back (80 / 105 mV at tt) at 1.559 mW and 1.017 ps. Missed on power and noise.
- Attempt 4: tails at 80 nm with twice the fins, VMID's follower a 15 µA replica filtered by 100 kΩ /
  20 pF, NPS1's gate filtered (100 kΩ, 10 pF to VDDL), the tail reference halved, ratio 26, scale 1/3.5:
  1.491 mW, rejection at most −42.5 dB with the ring at tt, ss and ff, gate margin at least +18 mV, noise
  line 0.978 ps (estimate); but the VCO and blocks benches at ss stopped: after START's release VRING
  drifted 0.10 mV/ns at 4.7–7 ns (limit 0.05) at 125 °C, 0.665 V, VTUNE 0.2 and 0.5 V. The pair near
  weak inversion loses gm where the window's ends unbalance it; the loop's time constant there was about
  1.0 ns (0.68 before) and the held-state step 26 mV (16.5 before). CDEC 120 pF mended VTUNE 0.2 V but
  not 0.5 V; ratio 34 with 120 pF gave 0.048 mV/ns, ratio 30 with 110 pF 0.045, 26 with 100 pF 0.044.
- Attempt 4b (the design): the error pair at twice the fins (0.26 µA a fin), tuning tails re-balanced
  (centre ×1.25, outer ×1.1), ratio 30, CDEC 110 pF, scale 1/3.45; the held decks drift 0.001 and 0.031
  mV/ns. Regulator bench at tt (signoff sim): amplifier and mirror bias 1.483 mW (was 4.455), rejection
  with the running ring −51.16 / −41.57 dB (was −49.05 / −42.36), gate margin +17.9 mV hot (was +2.3),
  tuning pole 836 / 481 MHz, noise at most 3.21 nV/√Hz. Blocks bench at ss: tuning pole 287.8 MHz, the
  Floquet regulator line 0.818 ps (was 0.90), jitter 1.583 ps (was 1.633). VCO bench at ss: every band
  row met, band_hold 1.399 / 1.42 %. At ss and ff only an AC proxy was run before the sign-off:
  rejection −44.93 / −40.82 and −52.19 / −42.63 dB, gate margin +16.5 and +17.5 mV hot. The hot ends'
  rejection lies 0.6 to 1.8 dB inside the −39 dB aimed at; tuning peaking at ff, −40 °C about 1.9 dB
  (was 0.15).

**Supply rejection collapsed at the top of the control window in a held band.** The band search runs
once, so a part that calibrates at −40 °C and warms to 125 °C keeps the band it found cold; in it the
loop needs about 0.48 V of VTUNE at ss, 125 °C and 0.665 V (band 3, VRING 0.513 V), where VDDL to VRING
at 50 MHz with the running ring read −21.8 dB (−40.8 dB at VMID; design runs, schematic, the ring of band 3
as load). The held ripple bench there (supply_jitter_held, signoff sim at ss) did not settle by its rule,
and a copy that printed past the rule read 17.6 ps pk-pk and −21.5 dB in the loop. The AC proxy with the
ring fitted in that band read −42.6, −43.8, −40.2, −34.0, −26.2 and −19.1 dB at VTUNE 0.2, 0.3, 0.35, 0.4,
0.45 and 0.5 V, and −18.6 and −18.9 dB at 0.5 V for tt and ff at 125 °C and 0.665 V. Cause: the rejection
came from a cancellation. DP follows VDDL a little more than one to one (the mirror share NPOB), and that
excess turns the header's gate against its output conductance. The slvt header (5700 fins, 100 nm) ran in
strong inversion, and at 0.14 V of dropout its gm/gds fell from 27 to 3.3 across the window and its output
conductance rose from 2.8 to 14 mS, while the share stayed fixed; with VRING held the injected current rose
from 1.1 to 14.5 mS against a closed-loop output admittance of 130 to 185 mS. Fix, after the attempts
below: an lvt 40 nm header of 8000 fins near weak inversion (gm/gds 8.4 at 0.139 V of dropout hot, gate
0.204 to 0.315 V below VDDL), its diode and the mirror lvt at the same density and the diode at 1/44 of it
(more loop gain than 1/30), the mirror share (320 fins, 4 % of the header) behind a cascode gated from the
pair's tail TA, so that its drain follows VRING and its output conductance grows with the header's up the
window, and 170 pF of decoupling. Rejection figures below are AC with the ring fitted in the held band
(design runs, schematic, 2026-12-25):
- Attempt 1: header and every DP and DM load rvt 40 nm at the former gate area (14000 fins, mirror ratio
  30): gm/gds 13.4 at the top, −28.4 dB at VTUNE 0.5 V at ss, 125 °C; at −40 °C DP and DM sat 50 mV lower,
  the follower-driven tuning pairs went into triode above VMID and VMID read −37.8 dB (was −45.5).
- Attempt 2: attempt 1 with the mirror share's cascode gated from TA: −32.2 dB (300 fins) and −34.1 dB
  (380) at the top, VMID at −40 °C still −38.5 dB.
- Attempt 3: lvt 40 nm, 9000 fins, ratio 30, the TA-gated share: VMID −43.7 dB hot and −46.0 dB cold, but
  −29.6 dB (245 fins) and −32.6 dB (380) at the top: the pair's imbalance there cut the loop's output
  admittance to 160 mS.
- Attempt 4: attempt 3 with the diode at 1/60 and the mirror at 0.9 of DM's current: the output admittance
  244 to 366 mS hot, −39.2 dB at the top, −42.0 dB at VMID, but the gate 2 mV short of 0.2 V below VDDL
  at the window's bottom hot.
- Attempt 5: 8000 fins, the diode at 1/60, the share at 3.6 %: −38.2 to −43.0 dB over the window at 125 °C
  and 0.665 V for ss, tt and ff in their held bands, the held ripple bench 1.983 ps at ss; but the whole
  transistor deck's operating point at ff, −40 °C (ripple bench, START held, the filter's preset by .ic)
  failed under every integration setting, twice, at the lock point's preset. Over 28 presets from 0.30 to
  0.40 V that deck found no operating point at 6 (1 of 14 with the former regulator); the diode at 1/44 or
  1/50 moved the failures but did not end them, as did other header lengths and widths.
- The design: the diode at 1/44, the mirror at 0.87 of DM's current and the share at 4 %, and a last
  integration setting of the whole deck with ngspice's gshunt of 1e-10 S on every node, under which all 28
  presets go through (benches/loop.py, WHOLE_SETTINGS). Over VTUNE 0.2 to 0.5 V: −36.5 to −42.6 dB at
  125 °C and 0.665 V for ss, tt and ff in their held bands (−41.2 to −42.4 dB at 0.48 V, the held lock
  point), −41.4 to −51.5 dB at −40 °C; tuning pole at least 172 MHz (ss, 125 °C, VTUNE 0.5 V), peaking at
  most 0.52 dB (ff, −40 °C). Regulator bench (signoff sim), −40 / 125 °C: −50.18 / −45.46 dB at tt,
  −49.45 / −41.43 at ss, −51.30 / −47.31 at ff (was −51.16 / −41.57 by signoff sim, and −44.93 / −40.82,
  −52.19 / −42.63 by AC); gate at least 3.7 mV beyond 0.2 V below VDDL; noise at most 3.84 nV/√Hz.
  k rises to 0.43 at the window's top hot (0.33 to 0.40 before). Ripple benches (signoff sim, 40 cycles):
  held at ss 1.431 ps pk-pk, −42.7 dB in the loop; own band at ff, −40 °C 0.888 ps, −51.8 dB, the idle and
  ripple runs under the gshunt setting after the other five stopped at the operating point.
- The landing CI of 2a82455 (2026-12-25): the VCO bench at tt, 125 °C stopped in its held-band check. The
  regulator deck of the band held from −40 °C, at VTUNE 0.5 V, −40 °C and 0.735 V, found no operating point
  under trap, the 1e-15 S shunt, gear or gear at 1 ps, so the six band rows gave no value at tt, 125 °C.
  Fix (benches/vco.py, simulate): a deck whose operating point stops with the 1e-15 S shunt too is run
  with 1e-12 S on every node (the spacing bench's shunt); VRING there lay within 0.01 mV of a run with
  gshunt 1e-10 S (design run, schematic). The CI run of 1f24890 took it and read band_hold 7.545 / 7.287 %
  at tt, the held-band ripple row 1.468 / 1.431 / 1.095 ps pk-pk at tt / ss / ff (−44.5 / −42.7 / −45.7
  dB in the loop, VTUNE 0.414 / 0.470 / 0.439 V), the regulator rows −41.43 dB at worst (ss, 125 °C) and
  the own-band ripple row 2.007 ps at ss.
- A 10 mV threshold shift on one device (1σ) moved the top's rejection of attempt 5 at ss, 125 °C, judged at
  the same VRING (0.512 to 0.52 V), to between −35.3 dB (the header) and −42.1 dB (−40.2 to −40.5 dB
  unshifted); the former design moved to −35.7 dB at VMID under the same shifts of NA2 or NPM. No mismatch
  row covers the rejection.

## Loop model

**The first-cut filter missed 2 µs of lock at ss.** The model, started from the preset voltage with
a band 6 % off and the worst initial phase, took 2.436 µs. The zero at fc/6 (R1·C1 = 362 ns at ss)
leaves a slow tail. Crossover 3.6 MHz with the zero at fc/4 brings it to 1.904 µs with margin
≥ 55.8° over the spread.

**The first-cut bandwidth left the 8 MHz limit at high loop gain.** With the delays the bandwidth is
1.54·fc, not 1.5·fc, so a loop gain of ×1.3 gave 8.07–8.41 MHz. The lower crossover fixes it.

**FB edges went missing in the event simulation.** The root finder tested convergence on the old
point but returned a new, unevaluated one. It now returns the point it evaluated.

**The matrix exponential was slow.** scipy's expm took 5–8 ms a call on a 6×6 matrix. The filter's
modes are solved in closed form instead, about 1 ms a reference cycle with the same results.

## Reference loop and filter

**The behavioural detector started in the wrong state.** In the first closed-loop run VCTRL fell from
0.35 to 0.22 V and FB slipped. The detector's DN latch settled high at the operating point, so the
first REF edge was taken as a reset. The detector's latch and reset nodes now start at zero.

**Edge times of the behavioural loop followed the time step.** The open-loop FB−REF offset read 65.4,
67.8 and 62.0 ps at 1, 2 and 5 ps steps, because the B-source logic switched inside a step and its
2 ps latch time constants were no longer than the step. Smooth logic levels (tanh, 50 mV wide) and
time constants of 10 ps or more make 1 and 2 ps steps agree within 0.2 ps.

**The preset switch leaks when hot.** With PRESET low, 52 nA flows into VCTRL at ss and 88 nA at ff
and 125 °C, from the off pmos_rvt rail switch of the divider. A slower flavour or a stack cuts the
leakage no more than the on-resistance grows. Fixed later by holding each arm's middle at the far rail
(below, "The filter leaked 45 to 88 nA").

## Buffer and divider

**The divider's reset did not hold.** In reset, stage 1's Q kept toggling with CK: forcing the
internal node high with one PMOS fought the divider's own loop. The feedback is now
D = NAND(QB, RSTB) with a PMOS holding the precharged node in reset, and each stage is clocked by
the previous QB so later stages see a static clock in reset.

**The last divider stage failed at ss, 125 °C.** div16 gave 500 MHz because the 0.5 GHz stage's
dynamic node leaked away during the 1 ns evaluate phase. A 1-fin LVT keeper gated by the stage's Z
node holds it, at about 6 ps of divider delay at tt (45.6 to 52 ps).

**Buffer figures were read before its bias settled.** At ss the ripple-induced delay read 2.0 ps
pk-pk and the delays drifted. The self-bias moves from the DC trip point to its large-signal level
over several ns; the bench waits 20 ns and then reads 0.41 ps.

**The first buffer was too slow.** 2/2- and 4/4-fin inverters with a 2 fF coupling capacitor gave
20 ps, and resizing the driver alone 15 ps. The 40 ps ring edge limits it, not the load. An 8 fF
coupling capacitor with an 11/8-fin inverter and a 20/16-fin driver gives 11.5 ps.

## Detector and pump

**The detector and pump had no operating point.** The solution failed, or settled with UP and DN at
0.33 V, and gave NaN at ff: each keeper loop has a balanced midpoint, and the pump's subthreshold
nodes are hard to reach from zero. The bench solves the pump alone first and seeds every node with
that solution and the idle detector state.

**The pump's servo rang.** It showed as 3.5 % of apparent mismatch at tt, with 35° of margin at ff,
from a 0.5 pF compensation capacitor. 2.5 pF, with 2 pF on IBN against kicks from the source
drains, gives at least 75°.

**The dummy node sat 37 mV below VCTRL at ss and 0.5 V.** The buffer's pull-up could not be driven
below its tail node. A 24-fin pull-up and a class-A sink of Ib fixed it.

**UP/UPB skew reached 2.1–2.4 ps at ss.** The complement path is one stage shorter and was held back
by the aligning latch. The first complement inverter is sized apart for each edge.

**The detector left a static offset of −4 ps.** UP rose 2 ps after DN because the PMOS switch gates
load it more. A 5-fin clock stack in the up half fixed it (0.3 ps left).

**The up source runs out of headroom at the top of the window.** Icp fell to 71 µA at ss and 0.5 V;
16 fins per Ib of mirror raised it to 77 µA, still 12 % below its 88 µA at 0.35 V. Open.

## Oscillator

**The ring sat at a DC point.** Each stage drives OUTN from INP, so it does not invert the
differential signal, and the crossing first wired INP0 to OUTP3 left no inversion in the loop. The
crossing is INP0 from OUTN3 and INN0 from OUTP3.

**The even state won at ff and −40 °C after a start kick.** A latch of 1–2 fins against 4N/6P
inverters could not pull the ring out; 3 fins escaped, 2 held. The latch now has as many fins as
the inverter's NMOS (8 against 8N/12P), and the ring leaves the even state in every case run.

**START held stage 0 with both outputs low.** Pulling only OUTN0 low left a state the stage's own
inputs support, which persisted after release. A second START device pulls INN0 (OUTP3) low, so the
held state fights only the differential mode, and two devices that stay off load OUTP and INP alike.

**ngspice stopped with "timestep too small".** ASAP7's OSDI models stopped decks at a 4 ps maximum
step, at a different node each time, and ff band 0 even at 2 ps. The maximum step is 2 ps, and a
deck that still fails is rerun once with gear integration; the bench prints which were rerun.

**Bands below about 1.7 GHz read as dead at ss, 125 °C.** A 1.2 ns window holds fewer than two rising
edges there. Such a deck is rerun with segments twice as long.

**Kvco read 1.69 GHz/V at tt against 2.66 GHz/V from the band ends.** The first fitted point fell in
the segment just after START's release, and the points were only 10 mV apart. A settling segment
that is not measured and points 30 mV apart fixed it.

**VRING through vreg slews at about 3 mV/ns when VTUNE falls.** Only the ring's own current
discharges the decoupling capacitor. The VCO bench runs each VTUNE value as its own deck from the
operating point; in the loop the tuning steps are far smaller.

**With div16 on TAP0 the held ring's dc supply sweep stopped** ("timestep too small"): from 0 V at tt,
from 0.1 V at ss, −40 °C and from 0.2 V at ff, −40 °C, from div16's floating dynamic nodes at low VDDL.
The sweep starts at 0.2 V with 1e-15 S from every node to ground; its path lies within 0.03 mV of the
stand-ins' path from 0 V. A ring deck that stops at its operating point is run again with the same
shunt. At ss, 125 °C the regulated decks still drifted 0.15 to 0.17 mV/ns at 4.5 ns and are run again
at 7 ns; a 0.75 ns window held too few edges there, so they keep 1.2 ns.

**The ring's real loads doubled the cost of every ring deck.** div16, tapload and the pump add 143
FinFETs to a deck driven from a VRING source (152 to 295) and 202 to one through the regulator (213 to
415): a 3.6 ns band deck went from 4.1 to 8.3 s and the regulator bench's ripple deck from 68 to 135 s,
while the band frequencies moved by 0.002 % or less. The VCO bench now measures the two end bands and
the bands that can reach 3.6 to 4.4 GHz (7 to 20 of 32, by a rule it applies at each corner) on 2.2 ns
decks, which gave the same range figures as full tables at all six corner and temperature cases.

**The Floquet budget stopped on a tapload device.** With the real loads in its deck the budget raised
"n.xdummy1.np2: its flicker through the weights does not match its flicker into the nodes": the loads'
devices reach the ring's nodes only through the buffers' Miller capacitance, too weakly for the signs
of their node intensities to resolve. A device whose bound is at most 1e-3 of all devices' bounds is
now counted at its bound, the larger figure; a larger one still stops the budget.

## Bench measurements

**The regulator's gain at the window ends was off by about 3 %.** Its slope took the step before or
after the point as float rounding fell. It is now the slope of the parabola through the three
nearest points (k at 0.2 V: 0.2075 became 0.2153 at tt).

**Empty or non-finite windows read as plausible figures.** Pump windows gave 0 C of charge, "not
held" or 0 ps of skew, the VCO window gave a frequency for an in-phase ring, and the start check
passed an empty sweep. Each now raises, and the VCO window also requires PH0 and PH4 to swing
against each other.

**The loop bench's filter reader applied a wrong spread silently.** A resistor written with cfac, a
part given twice, or a NaN band frequency gave a number. They now fail.

## Whole loop

**The loop at ss started with UP held high.** Before the first REF edge VCTRL rose by 90 mV and the
loop never locked (527 ps of peak error at the end). The operating point had put the detector's
flip-flop in its UP state, which the node hints did not prevent at ss. The bench now holds the
detector's idle state with initial conditions while the operating point is found, and the pre-run
fails unless UP and DN stay low until the first FB edge.

**The phase step arrived while the ring was still settling.** CK0's frequency fell from 4.05 to
4.00 GHz over the first 10 ns after START's release, as the buffers' self-bias settled, and the loop
took that as a frequency step. The divider is now released at 12 ns, the ring's frequency over the
4 ns before the release is measured, the preset VTUNE is moved once by that offset, and the model is
started from the same offset.

**The loop run was refused as cut short.** Its stop time was written to the deck with six digits and
compared with the unrounded value. The bench now compares against the rounded value.

**Model and transistors disagreed at tt.** With the step at 4 ns the transistors' phase-step
response was slower than the model's (31–40 % rms difference at tt). The detector and pump deliver
exactly Icp·Δt (gain 0.999–1.004 from −80 to +80 ps at tt), Kvco in the loop is 2.66 GHz/V against
2.69 measured, VRING follows a VTUNE step within about 2 ns with k = 0.245, and the regulator's
input adds only 7–14 fF to C3. The difference was the ring still settling when the step came (the
entry above): with the divider released at 12 ns, the preset corrected and the model started from
the measured offset, the difference is 10.2 % at tt and 6.3 % at ff.

**The loop at ss drifts after the ring starts.** With VTUNE fixed, VRING rises 5.7 mV between 1 and
34 ns after START's release at ss, so the ring runs 0.4 % fast during the 40-cycle run and the error
reaches −132.7 ps before the loop pulls it back. The regulator settles slowly into the real ring's
load at ss. Open: a longer settle before the step costs about 10 s of CPU a nanosecond, and the
regulator's settling is the better fix.

**The transistor detector did not settle in the behavioural reference loop.** With pfd swapped into
the reference deck the error never stayed within 20 ps, and ngspice warned of a singular matrix at
the detector's reset node. The deck's start state sets the behavioural detector's nodes, which the
transistor detector does not have, so it started in an undefined state. The swap was not pursued in
that deck; the detector was proven in its own bench and in the whole transistor loop, which holds
its idle state at the operating point. Open for the reference deck.

**The whole deck found no operating point at ff, −40 °C.** In the CI run of d84b87c the loop bench's
first-edge deck at ff stopped at its initial time point ("timestep too small", every node NaN, div16's
and the lock detector's internal nodes among them) under trap, chgtol 1e-18 C and gear alike; the
design runs of the lean lock detector had run the whole deck at tt only. The whole deck's settings now
go on to trap with rshunt 1e15 ohm (1e-15 S from every node to ground, a solver aid), then that with
chgtol 1e-18 C; the first-edge deck goes through with it in 57 s of CPU.

## Ring power and regulator in the ring's load

**The ring ran at a tenth of its noise budget.** It drew 0.17 mW at ss, and the Floquet budget put its
white-noise line at 3.6 ps rms against a 1.2 ps share. It had been sized for speed, with the buffers
as much of its load. Every stage device, band capacitor and switch was scaled by 17, with a fixed
65 fF on each output in place of the buffers' share; the white line fell to 0.9 ps.

**Rejection fell to −23 dB at ss, 125 °C with the larger ring.** The header ran at 0.18 V of dropout
with a gm/gds of about 8, and a larger amplifier gained only 1 dB. A mirror share at the header's
drain voltage (NPOB) now cancels the header's output conductance, with 60 nm lvt pairs and 80 nm
mirrors: −41.3 dB is the worst case, with the ring as load.

**Feedforward from VSET did not hold over corners.** Sized at ss it gave −46 dB at tt and −29 dB at ff,
125 °C. It was replaced by NPOB.

**Output noise reached 6.4 nV/√Hz at ff, 125 °C.** Once the mirror stopped cancelling them, the tail
and VSET noise reached VRING. Larger filter capacitors on the tail bias (40 pF), VMID (30 pF) and VSET
(50 pF) bring the worst case to 3.3 nV/√Hz.

**The band chosen at one end of ss lost 4 GHz at the other.** At VRING 0.5 V the ring drifts 10–12 %
from −40 to 125 °C, more than the fine range. Moving VMID helped one direction and hurt the other.
VSET was lowered to 0.465 V, where the drift is about 6 %; the held band keeps 2.05 % and 1.03 %.

**VCO windows drifted after START's release.** The held state draws more than the running ring, so
VRING steps 8–12 mV at release. The decks run 7 ns and the bench fails any window where VRING moves
faster than 0.05 mV/ns; VRING is within 0.2 mV of its final value 0.8–1.8 ns after release. The held
state itself stays heavier than the running ring (listed in signoff/pending; next entry).

**START's held ring drew 1.6 to 1.8 times the running ring.** Symptom: held 8.62 / 8.65 mA against
4.70 / 5.36 mA running at tt (−40 / 125 °C), 7.37 / 6.24 against 4.00 / 3.80 at ss and 11.33 / 10.62
against 6.23 / 6.54 at ff, so VRING rose 6.2 to 10.1 mV at release (CI run of 30c312b). Cause: four
stages with one crossing are eight inverters single-ended, and the differential mode has one inversion
too many to rest: a held differential state leaves, at one stage, a pull-up and a pull-down each driving
against the level held. NS1 and NS2 held OUTN0 and INN0 (OUTP3) low against stage 3's 204-fin pull-up
(3.67 mA), stage 3's latch against its own pull-down at OUTN3 (1.82 mA), and the pull-ups that OUTN3's
0.1 V left on (1.85 and 1.21 mA; operating point with START high, 0.46 V from a source, tt). With
nothing in the ring's path the least a hold draws is one whole 204-fin pull-up and one whole 136-fin
pull-down, 3.79 + 3.15 = 6.9 mA at tt, 1.5 times the running ring. Candidate (not in the design): stage 0 holds OUTP high and
OUTN low as before; a footer NF (12288 fins, gate STB, START inverted in the stage by a 512-fin inverter
on VRING) under NN1 and NN2 cuts the stage's pull-downs while START is high, so NS1 holding OUTN low
against NP1 (3.7 mA at tt) is the hold's one fight, and a 45-fin pmos from VRING into STB, which NIN
sinks, draws the rest of the running ring's current (0.84 mA at tt); while the ring runs it is off and
on no ring node. NS2's gate is tied to VSS and it stays as INN's load; the ring's nodes carry the same
devices as before. Held against running at each lock point: tt 4.91 / 5.05 against
4.72 / 5.43 mA, ss 3.69 / 3.59 against 3.53 / 3.85, ff 6.20 / 6.37 against 5.94 / 6.63; VRING's step
from the held level to the final one −0.31 / +1.22, −0.35 / +1.19 and −0.33 / +0.71 mV, and its 250 ps
running mean at most 1.44 mV from the final value after release (ff, −40 °C; cycle means 0.95 mV);
start failures 0 everywhere (signoff sim of the VCO bench at tt, ss and ff, design runs, schematic,
2026-12-24). The footer costs the running ring 0.4 % of frequency (band 7, 0.46 V, tt: 3.968 against
3.984 GHz); the band ends moved −0.35 to −0.47 %, and at ss and ff, −40 °C the lock band moved one band
faster (3 to 2, 19 to 18). Attempts, each from the operating point with START high (0.46 V source, tt)
and the release through vreg at the datasheet's lock bands (design runs, schematic, 2026-12-24):
- NP1 and NP2 of every stage split, 80 fins direct and 124 through an 816-fin pmos on START, with a
  272-fin pmos on STB holding OUTP high (its twin, off, on OUTN): held 4.55 mA against 4.60, but the
  running ring lost 5.6 % of frequency (3.763 against 3.984 GHz), 4.3 % from the cut and 1.3 % from the
  pmos loads. Not taken.
- NN1 and NN2 split, 37 fins direct and 99 through an 8704-fin footer each: held 4.61 against 4.64 mA at
  tt, steps within 0.97 mV and running means within 1.83 mV at tt, ss and ff, both ends; frequency
  −0.31 %. The footers' gate coupling needs a stiff STB: from a 4-fin inverter the ring lost 10 %, from
  64 to 256 fins 0.3 %. A transmission gate of 16 + 16 fins into the cut part's gate in place of the
  footer lost 6.9 %. Not taken: a ring device in two parts draws two mismatch offsets in the spacing
  seeds.
- NN1 and NN2 whole on one footer (the candidate): 17408 fins lost 0.29 % of frequency, but the
  footer's gate charge at release dipped VRING's running mean 2.10 and 2.29 mV at ff (−40 / 125 °C);
  12288 fins 0.41 % and 1.47 / 1.39 mV; 8704 fins 0.58 % and 0.74 mV (ff, 125 °C). The 45-fin load
  first ran from VRING to VSS (the VCO bench figures above): the Floquet budget then stopped at ss, as a
  device that feeds all eight phases through VRING leaves its flicker signs unresolved; into STB it feeds
  only its own stage's footer, and as a load on both outputs instead it cost another 0.23 %. With the
  load into STB (the candidate's last form), at the same lock points through vreg: held against running tt
  4.87 / 5.07 against 4.72 / 5.42 mA, ss 3.66 / 3.59 against 3.53 / 3.84, ff 6.15 / 6.40 against
  5.94 / 6.63; steps −0.24 / +1.14, −0.29 / +1.15 and −0.26 / +0.56 mV, running means within 1.35 mV;
  start failures 0 at tt, −40 °C (design runs, schematic, 2026-12-24). Open: the Floquet budget at ss
  still stops, now at NIN: its noise into STB reaches VRING through NIP and so all eight phases, and
  the budget refuses a device feeding more than four nodes before it looks at the device's bound
  (SMALL_BOUND); the VCO bench was not rerun on this form.
Not taken into the design: with the Floquet budget stopped the blocks bench's jitter rows would go unmeasured, and the footer moves the bands, Kvco and every spacing seed's draw (16 new devices), which the sign-off must rerun. The held state stays heavier than the running ring (pending, vreg_start_hold).

**A 75 µs start deck died at START's edge.** Its PWL times were written with six digits and collapsed
onto one point as the spread moved them. They are written with twelve digits.

**Band changes took 0.77 µs at ss.** The 100 kΩ bit filters, loaded by the switch gates, settle with
a time constant of about 280 ns. With 20 kΩ a code step settles to 0.1 % in 154 ns. A fully-on
switch moves the frequency by 12 MHz per volt at its gate, so the extra lane ripple that passes is
about 12 kHz of deviation.

## Detector enable and lock window

**ff runs stopped at CP_EN's edge.** ASAP7's models stopped the pump deck at ff, −40 °C with "timestep
too small" at a 2 ps step. The pump and lockdet benches rerun once at half the step and print the
count.

**The lock flags were always set.** The first copy of the reset path used unloaded stages of about 3 ps
each, so the sampling clock came 41 ps after REF while UP fell 66 ps after. The copy stages now carry
the detector's own fan-out as gate loads.

**ERRDN's window was 10 ps wider than ERRUP's.** FB's copy used the down half's 3-fin clock stack while
the two halves are sized to equal delay. Both copies use the 5-fin stack, and the windows agree
within 2–4 ps.

**The window reached 80–90 ps at ss, 125 °C.** It scales like a gate delay (ss against ff about 1.55).
6-fin window loads centre it at 51–79 ps over the corners and temperature ends.

**The preset deck stopped at REF's falling edge at tt and ff.** With the held detector on VCTRL the
run stopped at 0.2 ns and 50 ps steps, and gear and tolerance options did not help. It runs at a
10 ps step over 2 µs.

**The pump sags at the top of the window at ss (a bias amplifier met it, not taken).** Icp fell 12 % at ss from VCTRL 0.35 to
0.5 V (77.3 against 88.0 µA), because the up source had about 0.118 V left while the diode carried Ib
at a drain-source voltage equal to its gate voltage (0.20 V). Longer sources (160 nm) made it worse
(−18 %), 32-fin sources gave −9.5 % with 0.67 % mismatch, and 32-fin sources with 40-fin switches
−7.9 % with 0.75 % mismatch; none was adopted. Attempt: a reference NPM, one source's copy, carries Ib from
the diode through NPE, an NMOS mirror and a cascode that keeps the mirror's output near 0.2 V; a bias
amplifier drives the common gate of the sources, the replica sources and NPM so that NPM's drain equals
the replica source's drain. IBN stays at the diode's 0.46 V, so the bias block sees the same load. Pump
bench (signoff sim, 2026-12-24, schematic): Icp 89.19 / 89.73 / 89.64 µA at 0.2 / 0.35 / 0.5 V at ss,
104.83 / 105.15 / 105.31 at tt, 131.02 / 131.25 / 131.44 at ff; worst mismatch 0.63 / 0.19 / 0.44 %
(was 0.34 / 0.34 / 1.02); pump power +15 to +22 µW; static offset 0.130 / 0.112 / 0.129 ps (was 0.113 /
0.105 / 0.121); the pump's output noise current (10 kHz–100 MHz, ss, UP held) 98.4 against 80.7 nA rms,
the four new mirror devices each adding about as much as NPB. After a fast VCTRL step at ss the current
takes about 0.3 µs to settle (3.9 % low at first at the window's top), 0.2 µs at ff. Not taken: in the ring decks
the pump's bias input loads IBN0 (design review DR-31), and there the operating point failed with the
amplifier in the cell (gmin and source stepping failed, "timestep too small" at node start) in the VCO
bench's regulated decks at every corner, and so in the blocks, ripple, spacing and spur benches' lock
points: the clean-clone CI run of 69d90a8, stopped; the same deck with the former pump went through
(design run, tt, −40 °C). The pump bench, which holds its own bias, had not shown it. The pump was put
back; the amplifier's start in a deck that holds the pump's bias input alone (a nodeset or a start-up
path for PG) is the route.

**A series device under the diode cannot reach the bottom of the window.** Holding the diode's drain at
the replica's with a PMOS below it keeps IBN fixed, but the drain cannot go below the gate, so the
reference's drain-source voltage is capped at 0.20 V at ss while the sources see 0.35 V at VCTRL 0.2 V:
about 6.8 % across the window from the static sweep. Not built.

**The bias sink under a cascode lost 8–13 % of Icp.** With the amplifier on the source gates and IBN
under an NMOS cascode, IBN sat at 0.18–0.21 V, in the knee of the bias block's sink (7.8 µA at 0.2 V
against 8.4 at 0.46 V at ss). Icp was flat (−1.1 % / +1.4 % at ss) but fell to 76.9 / 96.1 / 120.8 µA at
ss / tt / ff; a 20 nm 8-fin input pair ran out of range above 0.475 V at ss (+7.7 % at 0.5 V). Not
adopted (design run, static sweep, 2026-12-24).

**An amplifier against VCTRL had no headroom.** A reference through a 3-fin copy of the switch at Icp/8,
compared with VCTRL, read −7.2 % at 0.175 V and −4.75 % at 0.525 V at ss: the input tail and the cascode
ran out of room. Not adopted.

**With the amplifier, DN held alone gave 1.4 % mismatch at ff.** The dummy buffer sources but cannot
sink Icp, so with UP off and DN on, DUM and SP rise to the rail (0.725 V); that kicks the source gates,
and the sink current drifted from 130.8 to 128.6 µA within the 3 ns hold. The former pump showed the same
drift (1.015 % at ff); its diode recovered faster than the amplifier loop. Fix: CIB 6 pF on the gates
(was 2) with a 1.5 pF Miller capacitor: 0.44 % at ff. Doubling the amplifier's tail added an 8 mV offset
and was not kept. A push-pull dummy buffer would remove the kick itself; not built.

**The lock detector cost most of the whole deck.** The whole loop deck held 657 FinFETs and ngspice
evaluates every one at every 2 ps step; the detector was 172 of them and idles between edges (without
it 12 cycles of run (b) took 0.67 to 0.73 of the CPU). Cause: its window was matched by copying the
phase detector's reset path stage by stage, 22 stages with their gate loads, where only the total delay
counts. Fix: 56 FinFETs, four 1-fin inverters each into 50 fins of gate load, then a static
master-slave latch on UP (DN) clocked by REF (FB). The chain tracks the detector over the corners better
than the copy did: windows 53 to 71 ps over every corner and temperature end against 51 to 79; the
lockdet bench fell to 4.3 to 4.8 CPU-minutes a corner from 8.2 to 10.3, the pump bench at tt from 3.85
to 2.29, and 12 cycles of run (b) at tt to 0.77 of their CPU with the phase errors within 0.03 ps
(design runs of commits ca01884 and 35c0bcc, schematic).

**The lock-window bench's cold runs stopped under trap at every corner.** At −40 °C trap stopped the
coarse run at tt, ss and ff (146 s of CPU lost at tt before the rerun). Runs below 0 °C now start at
chgtol 1e-18 C, then gear; with the new cell no run stopped.

## Divider

**div16 divided by 8 at 125 °C in the slowest band.** At every corner the last stage, clocked at
about 240 MHz, toggled on every edge: B floated low while CK was high and leaked up, and Z collapsed
after about 1.2 ns; A and Z low also drifted. A weak rvt keeper now holds each of these states; the
smallest keeper-to-leak ratio is 82 (B at ss, 125 °C).

**Keepers sharing a foot drew static current.** The A and B keepers both went to NS, which made a path
from VDDL to ground while CK was low (power 8 to 20 µW, no operating point at tt, −40 °C). The A
keeper got its own clocked foot.

**A 1-fin keeper stopped the divider.** At about 25 µA it discharged A before NN2 could pull B down.
An 80 nm limiter in series sets it to 6–16 µA.

**A clocked Z-high keeper had no operating point.** Its internal node floated at DC with CK at
mid-rail from the self-biased tap buffer. The keeper is unclocked, with an 80 nm limiter.

**The keepers slowed the divider to 62 ps at tt.** Their capacitance on Z and QB did it. NP4, NN4 and
NN5 went to 3 fins and NPQB to 4, and the B keeper is gated by Q: 52.4 ps. The dummy tap load
follows div2's new clock input.

## Logic

**The ring check reported a live ring dead.** A ring whose band 0 sits near 4 GHz runs below half the
reference count in band 16. The check runs in band 0.

**A VCO pinned 0.1 % off asserted LOCK.** At 4 ps a cycle the error stays inside a 60 ps window for
about 30 cycles, so 16 clear cycles came at every slip. LOCK needs 64 clear cycles, more than the 40
that the widest window (80 ps) allows.

**128-cycle search windows were too coarse at ss.** The tolerance came to 5 counts while a healthy band
could read 5.5. The windows are 256 cycles.

**A preset-band change took 2.77 µs (model, ss).** The preset path waited a full band step before
closing the loop. It now closes the loop after the precharge and lets the loop follow the band bits.

**The bias wait was shorter than VSET's settling.** It was 51.2 µs against 51.7 µs measured at ss, and
129 µs once the VSET filter grew. The wait is 136 µs and a test holds it to the band tables.

**A restart during the bias wait cut the wait short.** A preset restart before START's release could
also close the loop on a held ring. Restarts are ignored in the bias wait, and a preset restart
needs a running ring.

**Writing restart alone turned the loop off.** Symptom: a write of 0x2 to CONTROL cleared enable, so the
loop stayed off until enable was written again and then waited 136 µs for the bias, and a restart in
the bias wait left nothing in STATUS. Cause: enable and restart were written from one word, and the
sequencer ignored restarts in the bias wait. Fix: a write with restart set changes no other field, and
a restart while disabled or in the bias wait sets RESTART_PENDING until the wait ends.

**ERRDN was timed from REF through one register.** Symptom: the SDC gave ERRDN an input delay from REF,
and one register on REF's falling edge sampled it. Cause: the lock detector launches ERRDN from FB,
which is asynchronous to REF while the loop acquires, so that register can go metastable with half a
period to settle. Fix: ERRUP and ERRDN each pass two registers on REF's falling edge, the SDC bounds
them as asynchronous inputs with no clock, and the flow's corner report lists any register they reach
outside the synchroniser.

## Jitter budget

**Tiny figures passed any test.** pytest.approx has an absolute tolerance of 1e-12 by default, so
diffusion constants (about 1e-16 s) always compared equal, and a stage test passed 17 % off. Every
such comparison sets abs=0.

**Flicker read as white.** ngspice names the 1/f part of a device's noise `_1overf` and prints it cut
short, so the first ring run counted flicker at 100 MHz as white (+2.5 % on c). The budget reads
`_1overf` and fails a device with noise parts but no flicker part.

**Per-device noise was missing.** Without its points-per-summary argument `noise` keeps only the
totals. The argument is given.

**Parallel runs lost the model.** Decks run in parallel in one folder raced on `.spiceinit`. Each deck
runs in its own folder.

**The LC check tank started at 1e9 V.** An `.ic` on the tank node drove a huge current into the inductor
at the operating point. The tank starts from a current pulse.

**Buffer edge variance was off by −8 to +4 %.** A plain average across the edge depended on where the
edge fell between kicks. The trapezoid rule, carried on to the edge's phase, agrees within 1 % with
kT/(C·slew²).

**The buffers' jitter line read 0.846 ps at ff** (2.10 and 1.58 ps an edge, against about 0.1 ps at
tt and ss). The period mean carried the pre-edge intensity to the edge as an exponential through two
samples 61 times apart; and both kick runs kicked with one sign, so they drifted apart by the sum of
their shifts and smeared the weights beside the edge. Fix: each side is carried as a line, which
reaches at most about twice its nearest sample; the cut is kept unless a step beside it changes a node's
weight by more than twice that node's share of its range; kicks alternate in sign. The ff line is now
0.020 ps and the ff total 0.903 ps against 1.237 (design runs of cf74ed4, schematic; estimates from
simulated sensitivities and device noise).

**The Floquet budget accepted a cycle still drifting on a slow bias mode.** On an oscillator with a
7 µs bias mode it accepted a cycle 0.77 % slow after 3,000 periods, and same-signed kicks into the bias
network tripped the kick-size guard, which compared the sum of all earlier kicks' shifts with T/8.
Only the last twelve periods were judged, and crossings were paired by nearness. Fix: the period's
drift over the run's second half must be within 5e-4, and that half must hold the deck's declared
slowest mode (`*@ slow NODE SECONDS`) twice; crossings are paired by order; each kick's own shift is
judged; slow nodes are held at their cycle level in the noise decks.

**A kick window held one crossing.** At a 1.55-period kick spacing a one-period time span before a kick
sometimes held only one crossing, and the run stopped. Each kick's window is now the last two paired
crossings before it.

## Loop model and settling run

**The settling run stopped at REF edges.** With the CP_EN detector in the deck ngspice gave "timestep
too small" at REF with 5–20 ps steps. The run uses 4 ps steps, and the first FB
edge is kept 250 ps clear of the next REF edge. At ff it still stopped (see below: the charge tolerance).

**The model comparison started from the wrong phase.** When FB came first, the nearest-edge error lost
the start. The model starts from the first FB edge less the first REF edge.

**The ring's capacitance on VRING read −44 fF from a VRING step.** That is below what the step method
resolves. The split takes the capacitance from the regulator bench's triangle-sweep fit (846 fF at
tt).

**The first lockdet flagged every cycle.** With 2.4 ps of phase error the settling run saw ERRUP and
ERRDN high throughout. The copy of the reset path now carries the detector's fan-out (see Detector
enable and lock window), and the settled window has no errored cycle.

**The filter fitted to the first 3 mW ring was left with too much gain.** Lowering VSET to 0.465 V
raised Kvco by about 20 % (3.41 GHz/V at tt, 3.63 at ss), which put the model's bandwidth at ss at
7.7 MHz against the 8 MHz limit. The filter was fitted again at tt's measured Kvco: R1 1.024 kΩ,
C1 174.6 pF.

**The loop bench ran past the CI's time.** Its blocks, the settling run and the whole transistor run
took 50–63 CPU minutes a corner one after another. The settling run and the whole transistor run now
go side by side, each with its own ngspice, and the runner takes each deck's CPU from wait4 so the
cost figures stay per run.

**The whole transistor loop missed the model by 20 % (tt) and 31 % (ss).** The transistors corrected
more slowly in the first cycles and undershot less (tt −6.8 against −12.1 ps; ss −1.0 against
−9.6 ps). Read from the kept waveforms of the CI run of a1fdfa9: the detector's UP less DN width
equals the error within 0.3 ps (tt) and 1.5 ps (ss), and the filter driven by the measured Icp through
the run's own UP and DN gives its VCTRL within 1 µV, so neither the detector nor the pump lost gain.
The cause was the start: START's release puts about 0.1 mV on VTUNE and VCTRL that takes about 8 ns to
die away, and the bench read the ring's offset from 4 GHz at 8–12 ns, inside that tail (+6.9 ppm at
tt). The same deck with the pump held off settles at −150 ppm (tt), −280 ppm (ss) and −58 ppm (ff).
With that settled offset the model gives 3.73 % (tt, from a design run's waveforms), 1.61 % (ss) and
4.92 % (ff) (from the CI run's waveforms). Fix: run (b)'s deck is run once more with CP_EN low to
52 ns, and the model takes the offset of its last 8 ns (`whole_idle_offset_ppm`), with the drift
between its last two 8 ns windows held within 25 ppm. A filter leakage term in the model was tried and
dropped (ss 1.61 → 2.80 %). Run (b) still starts with the ring offset by that amount; moving the
divider's release to 40 ns, after the tail, would start it in lock and make the extra run needless.

**The settling run stopped at ff at 388 ns.** ngspice named node ref, but REF was quiet: the stop came
just after the detector's reset pulse ended, as its internal nodes charge-shared back, with ERRDN
falling. An inverter pair on REF moved the report to its input node at the same instant. The cause
is ngspice's charge tolerance: at its 1e-14 C default it lies above every FinFET charge of the deck
(0.01–0.1 fC), so the truncation control never shortens a step and a fast ff edge is taken in one
4 ps step. Gear, KLU, itl4, rshunt, trtol and a driven REF all stopped too. With chgtol 1e-18 C the
CI run's ff deck goes through at 4 ps (about 30 minutes of CPU on a loaded machine, twice the 4 ps
run's cost). The bench now retries a stopped run with chgtol 1e-18 C; tt and ss keep the default.
Without the lock detector (see CI took 61 minutes) the ff deck stops at 23.7 ns with the default, so
the failed first try costs seconds, and goes through with 1e-18 C in 932 s of CPU on a loaded machine;
the ss deck goes through with the default (1313 s of CPU, loaded).

**CI took 61 minutes on 8 cores.** The CI run of commit 88346be passed in 3652 s, over the 45 minutes
aimed at. Read from the same commit's CI run repeated on a shared machine: the loop bench at each corner
measured again every block figure that only the blocks bench prints (the filter's 2 µs preset run, the
divider over the band ends, the pump over the control window, the band bits' settling); the settling
run carried the lock detector, 172 of its 366 FinFETs, which took 233 against 108 s of CPU for the
first 100 ns at tt; run (b) was placed from two first-edge runs of the whole deck, and its idle run came
after it; the tests ran before the sign-off; and signoff starts its jobs in the order of the
specification's rows, so the loop bench at ss and ff waited for two of the VCO bench's six jobs. Fix:
the loop bench measures only what its runs take; the settling run leaves the lock detector out (its
load moves the settled mean by +0.49 ps at tt) and the flags are counted over run (b)'s last 16 cycles
in the whole transistor loop; one first-edge run places REF; the idle run goes beside run (b); the
tests run beside the sign-off; and CI gives signoff one and a half jobs a core.

**Longer steps in the settling run stopped it.** To cut its cost, the tt deck of the CI run of
88346be was run with 8 ps steps at the default charge tolerance, and with 10 and 20 ps steps at chgtol
1e-18 C. Each stopped with "timestep too small" at node ref: at 16.0 ns (8 ps, the PRESET release),
68.9 ns (10 ps) and 16.3 ns (20 ps). REF and FB are driven through 1 kΩ into about 1 fF, a 1 ps node
that trap integration cannot take in long steps. The run keeps 4 ps steps; the cost was cut by leaving
the lock detector out instead.

**The model agreement read 64.8 % at ff.** In the CI run of commit 779ffcf the idle run of run (b)'s
deck stopped under trap at ff and went through with gear, which read the ring 1266 ppm slow, against
58 ppm in the CI run of 5602e05 with trap; the model, given that offset, missed the transistors by
64.8 % (tt 3.56 %, ss 1.74 %). Gear's numerical damping moves a ring's frequency. Fix: a run that
stops is tried again with trap and chgtol 1e-18 C before gear, and the idle run fails rather than
hand the model an offset read with gear. Not yet confirmed by a finished CI run.

**The regulator and pump benches timed out.** In the same CI run, with one and a half signoff jobs a
core, the vreg and pump benches at tt ran past their 15-minute limits. Their time-outs are now 45
minutes, and those of the loop, VCO and blocks benches 120, 60 and 90.

**The filter leaked 45 to 88 nA into VCTRL when hot (fixed).** With PRESET low the preset divider
pushed +51.7 nA into VCTRL at ss, 125 °C (+88.0 at ff, 125 °C; the pump 0.1 nA, the regulator's input
0.04 nA): the settling run's −3.62 ps static offset at ss and the spur line at −96 dBc. Cause: each arm's
one off switch sat with its gate at its source rail and the whole rail-to-VCTRL voltage across it. Fix:
each arm is a rail switch and a pass switch in series, and while off the node between them is held at
the far rail (XT at VSS by a 2-fin nmos, XB 0.1 V below VDDL by a 2-fin nmos follower), so the pass
switch's gate sits 0.17 to 0.5 V beyond its source. The leak is at most 1.47 nA at every corner,
temperature end and supply end, 0.87 nA at ss, 125 °C (lf_preset leakage, design runs, schematic,
2026-12-24). With 340 Ω legs the preset settles at ss in 468.5 ns against 561.4, inside the logic's
604 ns. Loop bench at ss (signoff sim, same day, the one-point model): static offset −1.759 ps (tt's
−1.817), lock_all 1.778 ps, model_agreement 17.31 %. Spur bench at ss: VTUNE's 250 MHz line read
0.116 µV (below the 5.23 µV resolution; bound −88.42 dBc as before), the pump returning 0.151 fC a cycle
at zero phase (0.30 before). The filter-alone settling deck at ff now goes through only at trap 10 ps
(603.6 CPU-s against 204 s at 15 ps).
- Longer off devices: l = 40 and 80 nm cut the leak at ss, 125 °C to 22.4 and 11.6 nA but raised the
  Thevenin 21 and 77 %; at 80 nm with fins ×3.3 to hold the Thevenin, 38.2 nA (50.6 at ff). Not adopted.
- Stacks with a floating middle, and the sram flavour: two rvt in series with twice the fins 42.8 nA
  (62.9 at ff); sram devices alone 18.3 nA (30.7); rvt over sram with three times the fins 38.1 nA
  (61.2). The floating middle moves only about 25 mV, so the stack cuts the leak about 2× and the extra
  fins give it back. Not adopted.
- Held middle: a pmos holding XB at VDDL stopped the filter-alone deck under trap at PRESET's edge at ss
  and ff ("timestep too small", node preset_mid) in every size tried; the nmos follower went through.
  rvt pass switches leaked up to −3.7 nA at ff, 125 °C, 0.665 V; sram pass switches −1.47 nA for 3 %
  more Thevenin. A 6-fin PRESETB inverter sent the settling deck at ss and ff to trap 10 ps (552 and
  527 CPU-s), so the 2-fin inverter stays (0.4 to 0.7 mV on C1 at release).

**CI took 66 minutes and 497 CPU minutes.** The CI run of commit 3bd7ae1 passed (verdict OPEN on the
pending rows alone) in 66 minutes on 8 cores, over the 45 aimed at; a 2-core machine would need about
four hours against CI's 120 minutes. Its ledger of ngspice CPU (`zebra/cost.py`, 489 of the 497
minutes): loop 64 to 72 minutes a corner, blocks 33 to 43, lock window 17 to 21, VCO 9 to 13 a case,
regulator and pump 8 to 13. With the shorter benches niced, the VCO bench had used about 3 CPU minutes
a case after 35 minutes and finished after the loop benches, so CI's length is set by the sum of the
CPU, not by the loop bench alone. Not mended: the CPU itself has to fall (the loop bench's block
figures repeat the blocks bench's; run (b), its idle run and the settling run take about 55 minutes a
corner).

**A 3 ps step in run (b) stopped it at tt.** To cut run (b)'s CPU, its deck's largest step went from
2 to 3 ps. The first-edge run at tt took 88 s of CPU against 119 s at 2 ps (76 s at 4 ps). At fixed
steps trap's error moves the ring's frequency: at tt it read +723 ppm at 2 ps, +196 ppm at 3 ps and
−499 ppm at 4 ps, all before the preset's correction. That alone would not matter, since the correction and the
idle run share the step. But run (b) itself stopped under trap at 34.1 ns at 3 ps, and its retry with
chgtol 1e-18 C had used 19 CPU minutes when it was stopped, more than twice the 8 minutes that 3 ps
would save on the 30-minute run. Not adopted; run (b) stays at 2 ps. (KLU in place of the sparse solver made no
difference: 117 against 119 s on the same run, so the solver is not where the time goes.)

**The model agreement read 41.5 % at ff.** In the CI run of commit 16dc65b, and again on this machine
(`signoff sim signoff/zebra.toml loop --corner ff`, 41.51 %), the idle run stopped under trap at REF's
first edge into the held detector (14.2 ns) and went through with chgtol 1e-18 C, which read the ring
+371.5 ppm off 4 GHz, while run (b) went through with the default chgtol. The two settings do not give
the ring the same frequency: at the default every step is taken at the 2 ps cap. From run (b)'s errors,
the model given 0 ppm misses by 9.8 % and given +371.5 ppm by 41.5 %. Fix: run (b) and its idle run
share one setting (the idle run is made again under run (b)'s and fails if it stops there), and the
idle deck holds REF low, as the detector is held. With REF low the ff idle deck went through with the
default chgtol (547 s of CPU) and read −57.9 ppm, drifting −2.6 ppm over its last 8 ns; the model given
that offset misses the same run (b) errors by 4.66 %.

**The lock-window bench at ff ran past its 45 minutes.** In the CI run of commit 16dc65b the bench at ff
had not finished after 45 minutes. In a CI run of ab3bbd2 on this machine, stopped unfinished, the
coarse run at ff, −40 °C had stopped under trap at 2 ps ("timestep too small" at 16.6 ns, node bias_g
of the bias stand-in) and its rerun at 1 ps was still running 24 minutes later; at tt, −40 °C the 2 ps
run had stopped too. On this machine, one run at a time, the
coarse deck at tt, −40 °C stopped under trap at 2 ps with itl4 100, with rshunt 1e12 Ω and with gear
(16.6 to 92.5 ns); with chgtol 1e-18 C it went through in 395 s of CPU (tt) and 426 s (ff), and gear went
through at ff in 317 s with the same flags in all 23 cycles and the flags' delay 3 ps later. Fix: the
bench tries trap, then trap with chgtol 1e-18 C, then gear, all at 2 ps, and names every rerun.

**The filter's preset run cost 15 minutes at tt and ff.** Trap at 0.2 ns stops at a REF edge there
(within 2 s), and the rerun at 10 ps steps took about 18 minutes in the unfinished CI run of ab3bbd2. With gear at
0.2 ns the tt run went through in 76 s and put the 1 mV settling 0.2 ns from trap's at 10 ps (365.3
against 365.5 ns; final VTUNE equal to 1 nV). At ff gear stopped too (73 ns; also at 50 ps and with
chgtol 1e-18 C), as did trap at 20 and 50 ps. Fix: trap at 0.2 ns, then gear at 0.2 ns, then trap at
10 ps.

**model_agreement could not see damping.** With the project's own model as the "transistors", C1 × 0.6
(54.3° margin), a 26 MHz regulator pole, R1 × 0.7 and C2 × 2.5 read 11.5 to 19.6 % and passed the 20 %
row. Cause: the rms difference over run (b)'s 40 cycles ends in the undershoot and never sees the R1·C1
tail. Fix: agreement by features, the largest deviation as the figure: run (b)'s initial slope over 5
cycles (all transistors) and, from the whole settling run from the preset, the undershoot's depth and
cycle (the cycle placed by a parabola through the largest excursion and its neighbours), the decay to a
tenth of the undershoot and the settling to 5 ps. The four perturbed loops now read 28.6 to 62.9 %, the
nominal 0.5 %, a loop with Kvco 8 % off passes (tests/test_agreement.py).

**The lock window passed a ramp and an alternation.** The settled window checked only that the run's
last 16 errors lay within ±20 ps, so a ramp from −19 to +19 ps and a ±15 ps alternation both passed. It
now also asks for a least-squares drift of at most 0.1 ps a cycle and an alternation of at most 1 ps;
a run that fails prints its figures, then fails.

**The settling run stopped at the model's settling time.** Stopped 16 cycles after the model settles, a
transistor loop a few per cent slower than the model had no settling time inside the run. The run now
goes to 1.2 times the model's settling time plus the 16-cycle window (tt 290 to 335 cycles, ss 559).

**The spacing runs of 12 ns were not settled.** At ss seed 17 read 1.658 ps at 12 ns, still rising
0.024 ps a ns, and the old rule (last four cycles within 0.2 ps) passed it. The buffers' self-bias
settles with a 1.8 ns time constant after START's release (1.44 times slower at ss). Fix: the ring starts
by `.ic` on its eight phases (VRING/2 and a 5 mV pattern; the ring's start is the one node a bench may
force besides the filter's preset), the run is 6 ns, and the figure is the mean of the last four cycles,
at most 0.04 ps from the four before, no cycle 0.1 ps off. Seed 12 at ff had failed the old rule from a
±0.035 ps beat between its edges and the 2 ps step; the four-cycle mean takes it. Seed 15 at ff failed
its operating point with the real tap loads (a singular matrix at a tapload inner node): the run is tried
again with ngspice's rshunt (1 TΩ on every node, a solver aid), then gear.

**A spacing seed running fast read low at the lock point.** A seed at 4.05 GHz reads its spacing against
its own shorter period; retuned to 4 GHz its delays lengthen. The bench now retunes every seed above
4 GHz or within 5 % of the limit to 4 GHz by one step from its measured Kvco and reports it there.
The first runs at tt spread from 3.89 to 4.05 GHz at the lock point.

**A spacing run started from the ring's own operating point latched.** With offsets, an operating
point of the ring deck without `.ic` settles latched (seed 18 at tt: phases at 0.29 to 0.31 V and 0.12
to 0.15 V), so the ring is started by `.ic` on its phases. Set at the phases' levels of a running ring,
the ring's nodes alone are no start either: the nominal ring at tt restarted from its own end state
read 0.025 ps in its first cycle with every node set, 0.022 ps with all but the regulator's and the
bias's, and 7.9 ps with the ring's nodes alone. Started at VRING/2 with the 5 mV pattern, no other node
set, it read 0.17 ps at 1.1 ns and 0.022 ps at 6 ns, within 0.002 ps of 8 ns, where START's release
read 8 ps at 1.3 ns and was still 0.01 to 0.03 ps from its end at 11 ns (design runs at tt, 2026-12-23,
schematic).

## Ripple bench

**The ripple bench did not meet its settling rule.** The former bench ran two runs of about 274 ns a
corner (with and without ripple) with the ripple on a few ns after a start in lock; from the corrected
start at ss, −40 °C the error still moved 0.072 ps a cycle after 24 cycles, as START's release kicks
charge into the filter (attempt 1). The bench now runs once a corner from lock and switches the ripple
on after 36 REF cycles, once a least-squares line over the 15-cycle window and over its later half and
the alternation meet the rule; a line through the whole window alone had passed the bottom of an
undershoot at ss, −40 °C from edge 15, so the later half is judged too (attempt 2). With a stand-in of
the lock detector's input devices in the deck, the ff (−40 °C) run was refused: the error rose
0.097 ps a cycle before the ripple, 1.66 ps over the window against 1 ps (attempt 3, signoff sim of
3127a85); with the pump held off the ring drifted −43 ppm in 8 ns at ff and −61 ppm at tt, −40 °C with
VTUNE and VRING flat. With the real detector in the deck (attempt 4, CI run of d84b87c) the ff run meets
the rule (0.596 ps over the window) and the row: 1.086 ps pk-pk at ff, 1.080 at tt, 1.402 at ss. The
ring's slow drift with the pump off is not explained, nor is why the detector in place of its stand-in
changes the ff outcome; the stand-in is gone, and the rule, not the pre-roll, decides each run.

**The first tt ripple run was refused after it finished** ("the record stops at 2.1831e-07 s of
2.1831e-07 s"): the deck's tran line keeps six digits. The stop is rounded as the deck writes it.

**The ripple deck carried a stand-in of the lock detector.** Its flags bear on no clock edge, so the
first deck kept only the detector's input devices. The detector exists (56 FinFETs), so the deck now
carries it as the top level does.


**The ripple run started off lock.** With the preset corrected as run (b) of the loop bench corrects
it (the ring's offset read over the 4 ns before the divider's release), the phase error at REF rose
from −1.4 to +12.8 ps over the 24 cycles before the ripple (ss, −40 °C) and still moved 0.23 ps a
cycle, 5.9 ps over the 100 ns window, so CK's pk-pk read about 3 ps with the ripple, mostly that
ramp. The window before the release lies inside the tail that START's release leaves on the filter.
The same deck with the pump held off to 52 ns settles 272 ppm slow at ss, −40 °C. The bench now
moves the preset once more by that settled offset. From that start the error moved from −1.5 to
+0.7 ps in 24 cycles and still drifted 0.072 ps a cycle (1.8 ps over the window, above the bench's
1 ps rule), so the ripple now starts after 40 cycles. The 40-cycle run has not been made yet.

**The held-band run at tt and ff started a clock period from lock.** Its first REF-edge error read
+250.9 ps at tt and the loop was still pulling in at the ripple's start (signoff sim of ripple_held at tt
and ff, 125 °C, 2026-12-25). The ring starts at START's release on a 250 ps grid, so at the divider's
release (12 ns) a ring edge reached the divider within about 30 ps of RSTB's rise. The idle run and the
run, their ring edges 13 to 17 ps apart there (9 at ss, where the two counted alike), counted FB's first
edge a whole clock period apart, and REF was placed from the idle run's. The ripple deck now releases the
divider half a clock period later, between ring edges, in both runs and both modes. With that, the held
runs at 20 cycles of pre-roll still carried 0.98 ps (ss) and 1.30 ps (ff) of drift against 1 ps: the loop
swings for about 30 cycles from the start's frequency error, which moves the FB period by tens of ppm at
constant VTUNE. The pre-roll is 40 cycles in both modes (0.47 and 0.16 ps carried).

## Reference spur

**The first spur run at tt was refused after it had finished.** The window check also asked for the
run's last REF edge to fall inside the 32-cycle window, but the run goes 0.6 of a cycle past the
window, so that edge lies beyond it. The check now counts the window's edges only. The tt figures
were read again from that run's raw file with the corrected code.

**The spur deck stops at its first REF edge at the default charge tolerance.** At ff the run at
chgtol 1e-14 C stopped at 20.12 ns ("timestep too small", node ref), the first REF edge after CP_EN
rises, as the settling run did at ff. At tt the same setting stopped within its first minute of CPU,
and its log was overwritten by the retry. The bench retries with chgtol 1e-18 C, as the settling
run does, and keeps a stopped run's log beside the retry. At ss the run went through at 1e-14 C.

**The spur run's settled check sat at 0.092 ps against its 0.10 ps rule at ss.** The run started at
zero phase with 20 ns of unanswered filter leak, so the loop still walked to the −3.2 ps static offset
that returns the leak, along a tail of about R1·C1 (the phase-domain model with a 45 nA leak gives
0.10 ps). Fix: two 3-cycle probe runs with VCTRL held read the charge a cycle at FB 10 ps early and
late, and the run starts at that charge's zero, 2 ns after the preset; drift is now −0.003, −0.015 and
+0.002 ps at ss, tt and ff after 48 cycles. The unsettled window had read 0.48 dB high at ss.

**A probe-started run began 0.9 ps off its aim** (−4.23 against −3.33 ps): REF reaches the detector
later than FB, through 1 kΩ into 1 fF. The start is set in the phases the probes measured.

**A recorded spur figure named a deck not in the tree.** The −95.98 dBc at ss "with the lock detector
in the deck" came from a design run whose deck was not committed; the committed deck leaves the
detector out. The bench's docstring, deck header and printed `# deck`, `# run` and `# start` lines now
name the cells, the setting and the run length, and a figure below the run's resolution is printed as
a bound and says so.

**The first cut of the divider stopped its deck at the operating point.** Symptom: "timestep too small;
initial timepoint" on the band deck with div16 cut after its second stage. Cause: FB was left with only
its wire capacitor once stages 3 and 4 were gone. Fix: the cut drives its own nets (`div_q1` to
`div_qb2`), and FB's wire load goes only with the whole divider.

**The wire-load check of the levels above passed a slip that skipped each instance's first node.**
Symptom: a planted slip in zebra/wireload.py that skips the first node of every instance line passed
every wire-load test. Cause: every net in `spice/` also appears at a later position on some line, so
no test net sat only at the first position. Fix: a test with one net at each node position of a small
level above (`tests/test_wireload.py`); the slip is kept as the planted layout fault.

**The ripple bench's 32 ns idle run ran for 52 ns.** Symptom: the shortened idle run cost as much as
before. Cause: `loop.settled_offset` sets the run's length from its own `stop` argument (default 52 ns),
not from the deck. Fix: the ripple bench passes `stop=IDLE_STOP`.

**Run (b)'s first error read 57.5 ps instead of about 80 ps once its idle segment was folded in.**
Cause: the preset's correction of FB's phase was added to every later FB edge as well as the first, so it
was counted twice. Fix: move the first edge by the correction, then add whole REF periods.

**Run (b)'s initial slope at ss moved from −2.2 % to −9.23 % with its own idle segment** (offsets and
power equal to the separate idle run's). Not explained; model_agreement at ss is set by the settling run
(16.57 %) and stays within its 20 % limit.

**The ripple pre-roll cut to 20 cycles moved the row's figure.** Symptom: at ss (signoff sim, 2026-12-23)
supply_jitter read 1.256 against 1.361 ps pk-pk at 26 cycles, outside the cut's 0.05 ps tolerance.
Cause: the loop still drifts through the window at 20 cycles (0.709 ps carried of the 1 ps the rule
allows), so the window sees a different part of the settling. Fix: none taken; the pre-roll stays at 26.

**The faults check run alone started a whole sign-off.** Symptom: `signoff run --only faults` ran the
lockdet fault (274 s), then began every bench at every corner in a `clean-spec` folder. Cause: with no spec
results to hand, the check runs the clean copy's items itself; its command line there gave `--items=` with
nothing after it, and every bench began. Fix: that
run was stopped; a fault's cost is read from its own `run.log`, and the faults check is judged in CI's
whole run.

**The CPU and wall bars were missed by more after the cuts.** Symptom: the CI run of 2a88058 took 412.5
ngspice CPU-minutes and 63 minutes against 306.8 and 50 for 56f258f, with every cut since in it. Cause:
the machine was slower that day; the benches whose decks did not change cost 1.41 to 1.53 times their
CPU of the earlier run, and the loop jobs started 23 to 30 minutes in. Fix: not yet; cuts of a third or
more are needed (docs/budget.md, levers), and cpu_budget stays in signoff/pending.

**The spur bench timed out at ss under load.** Symptom: in the CI run of 5948ebe the spur bench at ss had
not finished after its 30 minutes, with 5.7 CPU-minutes spent (its block figures took 21 minutes of wall
time for about 4 CPU-minutes); every other row was judged as in the CI run of 1d42e64, on a machine that
charged the unchanged decks 1.0 to 1.5 times their CPU there (462.9 ngspice CPU-minutes in all). Cause: the bench ran under nice 10 while the
loop, blocks and ripple jobs kept more than eight ngspice runs busy at normal priority, so it was starved.
Fix: the spur bench runs at normal priority (its time-out unchanged); it costs 6 to 8 CPU-minutes a corner.

## Loop model: lock time and agreement figure

**The model's lock time counted the measured precharge, not the logic's wait.** Symptom: the model put
the lock time from a preset band at 1.805 µs at ss (CI run of 2a88058, model): the measured precharge,
561 ns, plus the settling. The sequencer raises CP_EN 152 reference cycles (608 ns) after the command,
so the loop as the logic runs it locks about 47 ns later (design review DR-33). Cause: the model waited
for the longer of the measured precharge and band-bit settling; the logic's own wait (PRESET_CYCLES,
150 cycles, and the edges of the register and of the sequencer's state change) was in no part of it.
Fix: the model reads PRESET_CYCLES from the sequencer's parameter list (a missing or garbled value
fails), adds the command's two further edges (checked by an Icarus run of the logic,
tests/test_preset_sequence.py), and fails if the measured precharge or band-bit settling is longer than
the 151 cycles (604 ns) between PRESET's rise and CP_EN. From that run's block figures the lock time
becomes about 1.40, 1.85 and 1.28 µs at tt, ss and ff by arithmetic; the CI run of 1d42e64 read
1.404, 1.852 and 1.284 µs (model).

**model_agreement was judged on the features alone.** Symptom: the row asks for the rms difference of
the phase-step responses, but the judged figure was the largest feature deviation, and run (b)'s rms
difference (step_rms_pct) was printed and judged by nothing (design review DR-34). Fix:
step_mismatch_pct is the larger of the two (tests/test_agreement.py: run (b) moved 10 ps after its slope
window reads the rms; a settling run of a loop with C1 × 2 reads the features). The last recorded rms
figures lie below the features: 3.24 % at tt and 1.59 % at ss in the CI run of b36a4b7, 3.84 and 2.49 %
in the single runs of run (b) with its own idle segment (schematic, 2026-12-23), against 10.02, 16.57
and 5.67 % by features at tt, ss and ff in the CI run of 2a88058; no rms figure at ff is recorded. The
CI run of 1d42e64 judged the new figure at the same 10.02, 16.57 and 5.67 %.

**The spur bench's resolution was vntol alone.** Symptom: the bench quoted tt's and ff's figures as bounds
at 1 µV (−103.33 and −104.41 dBc) and ss's 2.09 µV as a measured line. Its deck ran at ngspice's reltol of
1e-3, which accepts each point of VTUNE within about 0.33 mV (design review DR-37). Cause: the bound took
vntol for the deck's voltage resolution and left out reltol·|V|. Fix: the bench reads reltol and vntol from
the spur run's deck as written. It bounds a line by 4/π (reltol·max|V| + vntol) over the window, at VTUNE
for the row and at VRING for its own figure. The deck runs at reltol 1e-5: about 5.4 µV, −88.7 dBc at tt,
for 6 % more CPU in the spur deck (CPU budget of the sign-off, Spur bench).

**Generated documents named a run by a folder of the machine.** Symptom: the runs table of the margins page
named both runs by their folders on the machine that ran them, and the plots' footers name the folder
given to `benches/plots.py`. Cause: the generators printed the folder they read. Fix: margins,
plots and results name a run by kind, commit and date. They take these from the name given or the run's
stamp (run.txt), and they refuse a run with neither, or a name that holds a folder.

**The model's time-domain loop took Icp and Kvco at one point.** model_agreement ranked the corners as
the pump's sag: 16.6 % at ss, led by the undershoot's cycle (+16.6 %) and depth (+13.3 %), 10.0 % at tt,
5.7 % at ff (CI run of 0a82529). The settling run at ss swings VCTRL from 0.26 to 0.44 V, across which
the one-point model's Icp and Kvco no longer hold (design review DR-45). Fix: with the control table and
the preset's VCTRL, Transient re-linearises the loop at each event and at least 16 times a reference
period; the pump current is the table's at VCTRL, and the VCO follows Kvco's tangent at VTUNE, its
frequency the integral of Kvco from the preset. The loop bench measures the table too and takes the
preset from the settling deck's operating point. Against the same transistor runs (signoff sim at ss
and tt, design run, 2026-12-24, schematic, the former pump and filter): ss 16.54 → 9.07 % (depth +13.3 →
+7.0 %, cycle +16.5 → +6.4 %), tt 7.56 → 7.61 % from the start the large-signal model now picks (+5.55 %,
+2980 ps). The largest feature left is run (b)'s initial slope, −9.1 % at ss and −7.6 % at tt. The
control table adds 153 to 220 CPU-s to the loop bench.

## Phase spacing over parts

The per-spacing σ has to fall from about 1.3 ps to 1.05 ps or less for the 3σ point of a part's rms
to stay within 2 ps, and with 20 seeds the covariance estimate reads about 10 % above the χ² one, so
about 0.95 ps is needed. Each attempt below was judged first by a linear estimate: +10 mV on one
device at a time (the eight drive and latch FinFETs of stage 0, the four of output buffer 0), each
change of the eight spacing errors scaled by the ring's symmetry (four stages, eight buffers) into a
per-spacing σ. On the present design at ff the estimate gives 1.34 ps against 1.335 from the 20
seeds, and on attempt 1 1.377 against 1.372, so it stands for a seed run. The START and band-switch
devices move the spacings by less than 0.02 ps and are left out. Design runs at ff, −40 °C, lock
point band 19 at VTUNE 0.35243 V, on the circuits of 0a82529 (unchanged since), schematic, 2026-12-24.

| design | f (GHz) | ring σ (ps) | buffers σ (ps) | σ (ps) |
|---|---|---|---|---|
| present ring and buffers | 4.000 | 1.213 | 0.574 | 1.342 |
| 1: neighbours averaged at the buffer's input (4, 2, 2 fF) | 3.972 | 1.051 | 0.890 | 1.377 (seeds 1.372) |
| 2a: as 1 with 25 kohm from the averaging node to the inverter | 3.987 | 0.647 | 1.213 | 1.375 |
| 2b: as 1 with 8, 4, 4 fF and 12 kohm | 3.945 | 0.826 | 0.979 | 1.281 |
| 3: first stages' outputs averaged (4, 2, 2 fF, 8 kohm) into a self-biased driver | 4.000 | 0.902 | 0.839 | 1.232 (seeds 1.254) |

**Averaging of neighbouring phases is undone by the comparator after it.** Symptom: attempt 1 moved
the ring's worst device (stage 0's drive PMOS) from 0.92 to 0.79 ps only, and the buffers' share
grew. Cause: the ring's edges are sharp against the 31.25 ps between neighbours, so the sum of three
phases is a staircase whose middle step is the own phase's edge. Filtering the sum into a near sine
(2a, 2b) does average: the drive PMOS moves 0.44 ps with 25 kohm. But a self-biased inverter after
a slow input shifts its edge by its trip offset over (A + VDD/π)·ω, and at the 0.2 V that reaches it
the buffers' first stage moved 0.69 and 0.77 ps for its NMOS and PMOS against 0.44 and 0.27 today.
Averaging the first stages' full-swing outputs (3) leaves the same floor in the driver (0.58 and
0.38 ps). Every split of the filtering traded the ring's share against the buffers'; the best (3)
gave σ 1.254 ps from the 20 seeds (χ² 3σ point 2.15 ps, covariance 2.47 ps). Not adopted: it misses
the row and would cost the buffers' power, jitter and supply rejection.

Bound on averaging: to average two phases 31.25 ps apart, the waveform must stay smooth over that
interval, so the comparator after it sees at most about 0.7 V in 50 ps. Its two devices' offsets (σ
about 7 mV together) then move each edge by about 0.45 ps, which is about 0.7 ps of per-spacing σ on
their own. The ring's 1.21 ps through an ideal (0.25, 0.5, 0.25) average of positions falls to about
0.65 ps. Together these give about 1.0 ps, against the 0.95 ps that the covariance estimate needs.

**A stronger or weaker latch does not help.** Symptom: with the drive PMOS at 136 fins and the latch
PMOS at 204, the ring ran at 3.08 GHz and σ was 1.755 ps (1.35 ps scaled to 4 GHz). With the latch at
68 fins it ran at 4.33 GHz and σ was 1.48 ps. Cause: the switching instant is a race between the drive
device and the latch, so the drive device stays the most sensitive whatever their ratio. Resistive
coupling between adjacent phases (10 and 4 kohm) moved no device by more than 0.1 ps: the ring's nodes
are far stiffer.

**Overdrive is the lever, and the regulator holds it.** A ring at VRING 0.524 V (VTUNE 0.60 V, 4.68
GHz) moved the drive PMOS 0.64 and NMOS 0.34 ps, 0.75 and 0.40 at a 4 GHz period against 0.92 and
0.56. Its per-spacing σ falls about 20 % for 50 mV. The header must stay saturated with 0.125 V of
dropout at ss and 0.665 V across the control window, so VRING can rise by about 30 mV (σ about 10 %
lower). By scaling (not simulated) the ring's and header's power rise by about 1 mW, more than a tenth
of the PLL's 8.2 mW. The ring's share
needs about a quarter less σ, or a part of its delay that no threshold moves. Both of these are
larger changes than a sizing.

## Sign-off cost

**The settling deck stops at long steps at an FB edge.** With the truncation control working (chgtol
1e-18 C) the settling deck stops with "timestep too small" at 20 and 50 ps max steps at every corner, at
10 ps at tt (93.9 ns) and ff (29.2 ns); ngspice names node ref (or preset, with REF driven directly), the
first node of its list. Cause: FB, the behavioural divider's output, has no breakpoint, so the step
control takes its whole edge in one step; the detector switches inside that step and the step is cut to
nothing. A softer FB edge, REF or FB without their source resistances, a capacitor across FB's source,
gear or trtol 1 at 50 ps all stopped there too (design runs, schematic, 2026-12-24). Fix: 8 ps at
1e-18 C, the longest step that went through at tt, ss and ff, with 4 ps at 1e-18 C behind it.

**The spur probes stopped at 50 ps.** The spur run itself goes through at 50 ps and chgtol 1e-16 C at
every corner, but in a signoff sim at tt the probe with FB 10 ps early stopped at 3.95 ns, just before
REF's edge, for the same cause; the bench then ran every run at its last setting (4 ps, 1e-18 C), at
about twice the old CPU. Fix: 8 ps at 1e-16 C between the two.

**Spur lines read from DC at long steps.** At a 50 ps max step the spur bench read 180 µV at 500 MHz on
VTUNE (about −64 dBc, reported as a line where the deck's resolution is 5 µV). Cause: the harmonic
integral took the uncentred wave by the trapezoid rule on ngspice's uneven grid, which leaks the DC
level (0.325 V) into every line. Fix: the mean is taken out first; two tests fail on the old code.

**The Floquet decks' settling cut to 30 periods moved the buffers' line by −4.7 %.** The ring's period
settles within about 12 periods of START's release, but the buffers' edges do not: TAP0's edge sat
11.39 ps after the ring's crossing at period 30 and 10.62 ps at 60, with the whole divider and with the
cut. At 30 periods the buffers' line read 0.02580 against 0.02708 ps (1 % allowed; the total −0.05 %),
ss, design run, 2026-12-24. Fix: settling kept at 60 periods; the settling check judges the ring's
output alone, which is why it passed.

**KLU saves nothing here.** A spacing seed deck (415 FinFETs, 6 ns at 2 ps) took 19.2 CPU-s with
`.options klu` against 20.2 s without, with singular-matrix warnings at the operating point: ngspice
spends 92 % of such a run loading the BSIM-CMG devices (its own `rusage all`: load 19.7 of 21.3 s), so
the solver is not the lever. Not taken.

**The lock window's fine run at ff, −40 °C, stopped at every setting.** In the CI run of d5723a1 the
four lock window rows at ff went unmeasured, and the faults check's lock detector fault reported that the
bench fails without the fault too: the fine run at −40 °C (1 ns bench cycle) stopped at chgtol 1e-18 C
(2.65 ns, node bias_g) and under gear (6.60 ns, node ibn, singular matrix at the detector's inner node
nld4d). Cause: the kit's models stop a run at an edge at a different node each time; the shorter cycle
put an edge where both settings stop. The run went through at 1 ps (41 CPU-s), and at 2 ps with gmin
1e-15 S (31 s) or rshunt 1e12 Ω (39 s), all three with the same flags in every cycle and flag delays
129.6 / 128.8 ps (design runs by hand on the CI deck, 2026-12-24). Fix: a last setting at half the step
(chgtol 1e-18 C, 1 ps), which changes no device; gmin and rshunt change the circuit and were not taken.
signoff sim at ff: windows 53 / 59 / 55 / 61 ps, equal to the CI run of 4a71c75, two reruns.

**CI on a shared machine ran past its time-outs.** The clean-clone CI run of 30c312b ended SIGNOFF FAIL
with 13 of 31 items unmeasured: spacing at ss, logic, flow, lockdet at ff and vreg at tt had not finished
within their benches' minutes. Cause: design runs of other blocks started on the same 8 cores about 40
minutes in (load 15 to 26); each ngspice then took 2 to 4 times its wall time, and the niced benches
longer, at twice the CPU a device evaluation (9.59 against 4.45 CPU-µs). Fix: none in the design; CI
runs on a machine with nothing else on it, as the budget assumes.
