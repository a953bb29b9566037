# CPU budget of the sign-off

The whole `signoff run signoff/zebra.toml`, every row of the specification in it at tt, ss and ff
(ripple, spacing and spur included) and the planted faults' reruns, may take at most **200 ngspice
CPU-minutes** (the sum that `zebra/cost.py` prints) and **30 minutes** of wall time on 8 cores. The
project's machines are rated at 2 cores, where 200 CPU-minutes is about 100 minutes of CI's 120. The
lines below are zebra/budget.toml, which `zebra/cost.py` prints each bench's CPU beside (summed over a
corner's temperature-end jobs).

A run's CPU moves 1.0 to 1.5 times with the host's speed and load on unchanged decks (the runs below), so
each ngspice run also prints its own counts (`rusage all` before the deck's end mark): Newton
iterations, accepted and rejected time points. `zebra/cost.py` multiplies the iterations by the deck's
FinFET count (device evaluations, the work ngspice does: loading the BSIM-CMG devices is about 92 % of a
ring deck's time) and prints them beside the CPU, with the host's rate in CPU-µs a device evaluation. A
cut is judged on the device evaluations of the same deck before and after; the bar is judged on the CPU
of the CI run.

Rates used for the arithmetic, measured at tt on the decks of c1e7baf, one ngspice thread each:
the whole loop deck (657 FinFETs, lock detector 172 of them) costs about 8 CPU-seconds a simulated
nanosecond at the 2 ps step it needs (3, 4 and 5 ps stop with "timestep too small" at default chgtol; 4 ps
at chgtol 1e-18 costs 2.26 times the CPU of 2 ps and drifts 4.5 ps by cycle 12); without the lock
detector 12 cycles of run (b) cost 0.67 to 0.73 of the CPU; a lock detector of about 60 FinFETs keeps
about 0.8 of it.

## By bench

"Now" is the ledger of the clean-clone CI run of c1e7baf (tt / ss / ff; ripple, spacing and spur from
their design runs, outside that run). "Budget" is zebra/budget.toml. "Run" is the CI run this page's
last column comes from (see the end).

| bench | runs a corner (length, step) | now tt / ss / ff | cut | arithmetic | budget tt / ss / ff |
|---|---|---|---|---|---|
| loop | block figures for the model; (a) settling run from the preset, pump, filter, regulator, bias as transistors, behavioural ring (to 1.2 x the model's settling time plus the 16-cycle window, 4 ps); (b) whole deck in lock with a phase step (was 40 cycles, 2 ps); idle run for the preset's offset (was 52 ns) | 48 / 54 / 53 (b 23 / 22 / 24, a 12 / 19 / 14, idle 7 / 7 / 8, block figures 6 / 6 / 7) | run (b) 20 cycles, lean lock detector; settling run lengthened by DR-29; idle run shortened | b: 23 x (32 / 172 ns) x 0.8 = 3.4, say 10 with its start; a: 12-19 x 1.1 = 13-21; idle 3; figures 6 | 28 / 32 / 28 |
| blocks | block benches, the model, the Floquet kick runs (20 kicks, 200 steps a cycle) | 24 / 24 / 31 (Floquet 12 a corner) | Floquet budget at ss only; tt and ff to `make jitter` | 24 - 12 = 12 at tt, 31 - 12 = 19 at ff, cut toward 9 by sharing runs with the loop bench's figures | 9 / 20 / 9 |
| lockdet | window edges, fixed cases, flag timing, both temperature ends | 15 / 13 / 17 | lean lock detector (172 to about 60 FinFETs of a 295-FinFET deck); -40 C runs start at chgtol 1e-18 (each stopped under trap and reran, about 2 a corner) | (15 - 2) x (183 / 295) = 8 | 7 / 7 / 7 |
| vco | band decks of 3.6 ns at each temperature end | 16 / 16 / 16 (7-9 each end, 32 decks) | the two end bands and the bands that can reach 3.6-4.4 GHz; real loads (DR-31) add div16 and tapload | 16 x 10 / 32 = 5, x 1.3 for the loads | 7 / 7 / 7 |
| pump | detector and pump at both temperature ends (DR-30: both kept) | 6-11 a corner | lean lock detector in its deck | 8.5 x 0.7 | 6 / 6 / 6 |
| vreg | regulator with the running ring as load, both temperature ends (DR-30: both kept) | 6-7 a corner | none planned; the real tap loads add a little | 6.5 | 6 / 6 / 6 |
| ripple | was two runs of about 274 ns (with and without ripple), whole deck | about 46 (ss, design run) | one run started in lock: pre-roll by the settling rule (25 cycles at ss, -40 C), quiet figure from its last 15 cycles, three ripple periods (60 ns) | (100 + 60) ns x 8 s/ns x 0.7 (no lock detector) = 15 | 15 / 15 / 15 |
| ripple_held | (new with row supply_jitter_held) the band search at −40 °C, the held band's lock point at 125 °C, the idle run and one ripple run | about 17 a corner at a 20-cycle pre-roll (signoff sim, 2026-12-25: ripple run 728 to 734 s, idle run 135 to 146 s), about 19 at 40 cycles (ripple run 913 to 994 s); 26.4 / 26.7 / 24.6 in the CI run of 1f24890 (ripple run 18.5 to 19.7 CPU-minutes, 0.22 G device evaluations) | none yet | the ripple line of 10 a corner split in two | 5 / 5 / 5 |
| spacing | 20 fixed seeds of ring and buffers, each retuned to 4 GHz | about 27 | one run a seed at the lock point; retune only the seeds above 4 GHz or within 5 % of the limit (DR-28) | 20 x 0.35 + retunes | 9 / 9 / 9 |
| spur | detector, pump and filter held in lock with the block figures it needs | about 14 | only the block figures it uses; settle with margin | 5 | 5 / 5 / 5 |
| logic | zero-delay logic bench, no ngspice | 0 | | | (none) |
| **all** | | **365 in CI + about 87 a corner outside it (about 620)** | | | **291 of 300** |

The four planted faults each rerun their row's bench at every corner, aimed at the shortest benches that
show them: the lock detector fault reruns the lockdet bench (13.5 in the CI run of 56f258f, the faults
line of budget.toml), the logic and layout faults run no ngspice, and the model-row fault reruns blocks
(58.7, measured on its patched copy) and is planted only at a release (`release = true`), outside the bar.
The paragraph that follows is the plan written before they were built. A circuit fault on the pump bench's detector_sign row
costs a pump run (about 18 at the budget above); the model-row fault reruns blocks (about 38); the logic
fault reruns the logic bench and the layout fault a test of the wire-load step (no ngspice). That line,
about 56, is not inside the 291: the release needs the levers below to carry it within 300.

## Levers toward 200

| lever | what it saves | tried |
|---|---|---|
| lean lock detector (about 60 FinFETs) | about 0.2 of every whole-deck run, 0.4 of the lock-window and pump decks | yes (see the cut checks) |
| run (b) 20 cycles once the agreement takes its tail from the settling run (DR-21) | half of run (b) | yes |
| Floquet kick runs at ss only | 24 | yes |
| VCO bench on the end bands and the bands that reach 3.6-4.4 GHz | about two thirds of the VCO bench | yes |
| larger steps | none: 3-5 ps stop the whole deck and the band decks, and 4 ps at chgtol 1e-18 costs more and moves the figures | yes, rejected |
| blocks and loop share one set of block figures (one bench, or the loop bench reading the blocks bench's figures) | about 6-7 a corner (20) | no: signoff runs benches independently and in parallel |
| pfd (64 FinFETs) and cp (59) leaner, as the lock detector | about 0.15 of every whole-deck run | no |
| the ripple run's pre-roll started from a preset closer to lock (the filter's preset is the one allowed .ic) | up to half of the ripple bench (about 20) | no |
| the loop bench's idle run folded into run (b) (its own CP_EN-low segment); the ripple bench's idle run 52 to 32 ns and pre-roll 36 to 26 cycles | about 14 in all (CI of 56f258f: ripple 16.1-16.6 a corner, from 18.7-19.5) | yes |
| div16 cut after its second stage in the ring's own decks; band searches from the predicted band; the regulator bench without its triangle deck | about 20 in all (regulator 5.5-5.7 a corner, from 7.9-8.1) | yes |
| the spacing and Floquet decks on the same divider cut | about a sixth of their ring decks (5-7) | no |
| a machine-wide cap of one ngspice a core (CI's benches start up to 16 at once) | none measured: the same deck run alone, 6 and 14 at once beside two others (2026-12-23, 8 cores) took 14.0-16.1 / 15.6-18.6 / 15.4-15.5 CPU-s (a pump deck) and 25.0 / 21.5 / 22.6 CPU-s (a ring deck of the VCO bench; 17.7 s alone on an idle machine nine minutes later), so more runs than cores cost no CPU here; a run's CPU moved 10 to 50 % between hours on unchanged decks, with the host's load | yes, rejected |
| the ripple pre-roll 26 to 20 cycles | about 4.6 | yes, rejected: at ss (signoff sim, 2026-12-23) the row's figure read 1.256 against 1.361 ps pk-pk (CI of 56f258f), outside the 0.05 ps tolerance, the window carrying 0.709 ps of the loop's drift against 1 ps allowed |
| the lock detector bench's two temperature ends side by side (one ngspice each) | no CPU; half the bench's wall time, and so half the planted lock detector fault's, which signoff's faults check runs two corners at a time (its `-j 2`): 274 s alone against the 559 s of the whole faults check in the CI run of 56f258f; 497 s in the CI run of 2a88058, on that day's slower machine | yes |
| the lock window's coarse run 40 to 90 ps (was 30 to 110), beside the fixed 10 and 100 ps cases | about a quarter of each coarse run (spec check and planted fault) | yes |
| the spur run's settling 48 to 32 cycles | about a fifth of the spur run | yes |
| the pump's runs that stop at ff, -40 C tried again at chgtol 1e-18 C at the same step before half the step (every pump deck at ff: pump, loop and blocks benches) | about a quarter of the pump bench at ff | yes |
| the settling and spur decks with the truncation control working (DR-43) | a fifth to a third of each such run, and converged figures | yes (the cut checks); their longest steps are set by FB's edge (failures, Sign-off cost) |
| the spacing and Floquet decks on the divider cut after its second stage | 0.87 of a spacing seed deck, 0.82 of a kick run | yes |
| the lock window's bench cycle 4 to 1 ns | 0.40 of the bench and of the planted fault's reruns | yes |
| the regulator's ripple deck 44 to 30 ns; its band search by secant steps | about a quarter of the bench | yes |
| the ripple run's preset with C1 at the locked VTUNE, pre-roll 26 to 20 cycles | 0.87 of the run | yes |
| the lock-point search's learned retry in every bench | one regulated deck a search at ss | yes |
| the held-off pump cut to its input in the VCO bench's regulated decks | 0.84 of each such deck | yes, not taken: a new stand-in for a built block, moving the 125 C decks by up to 0.0067 % |
| two lock decks in place of three in the lock-point search | a third of the lock decks | yes, rejected: the tuning curve's curvature (-4.6 to +5.2 GHz/V^2) puts a two-point Kvco up to 1.9 % off, against 0.5 % |
| the Floquet decks' settling 60 to 30 periods | about a fifth of a kick run | yes, rejected (failures, Sign-off cost) |
| KLU in place of the sparse solver | 5 % of a ring deck | yes, rejected (failures, Sign-off cost) |
| the vreg triangle deck's lead 2 to 1.2 ns | about 4 % of the deck | yes, rejected: the ring's capacitance moved 1.153 to 1.167 pF |

## Cut checks

Each cut was checked once at one corner against the old setting; the tolerance and the result are
recorded in the bench's docstring and below.

| cut | checked at | old setting | new setting | figures | tolerance |
|---|---|---|---|---|---|
| lean lock detector (172 to 56 FinFETs) | tt, 12 cycles of run (b) (design run, schematic) | 364.2 s of CPU | 279.9 s (0.77) | the 12 phase errors within 0.03 ps; windows 53–71 ps against 51–79 over every corner and end | 0.5 ps |
| lock-window cold runs start at chgtol 1e-18 C | tt, ss, ff (signoff sim) | 9.96, 8.15, 10.28 CPU-min (1 to 3 runs stopped under trap) | 4.27, 4.28, 4.76 with the new cell, none stopped | windows as above | — |
| run (b) 20 cycles | tt, c1e7baf's 40-cycle run | power over the last 16 of 40 cycles 8.208 mW | last 16 of 20: 8.214 mW | correction sign, miscounted FB periods and flags unchanged | 1 % |
| idle run 52 to 40 ns | tt | −145.5 ppm | −142.0 ppm | | 5 ppm |
| Floquet ring kicks 2.05 to 1.55 periods apart | ss, ff | c 3.4929e-17 s at ss | +0.7 % at ss, +1.1 % at ff | totals 1.630 to 1.632 ps (ss), 0.900 to 0.903 (ff) | 0.5 % of the total |
| VCO tuning decks 3.6 to 2.2 ns | tt, −40 °C | | | band frequencies within 0.032 % | 0.1 % |
| VCO regulated decks 7 to 4.5 ns (7 ns kept where still drifting) | tt, −40 °C | | | within 0.003 % and 0.006 mV | 0.1 %, 0.05 mV |
| VCO bands: the end bands and those that reach 3.6–4.4 GHz | all six corner and temperature cases against full 32-band tables | 32 bands | 7 to 20 | the same range figures | equal |
| spacing runs 12 to 6 ns from a ring started by `.ic` | tt (every seed), ss, ff | | | lock-point figures within 0.034 ps (mean −0.0003 ps); the 12 ns runs were not settled | 0.04 ps |
| spur run started at its static offset from two probe runs, 80 cycles | ss | −95.92 dBc, 470 ns, 207 s | −96.40 dBc, 324 ns, 137 s | 0.48 dB (the old window was still settling) | 1 dB |
| ripple: one run from lock, quiet figure from the 15 cycles before the ripple | ss, −40 °C against the former two-run design run | edge amplitude 0.40 ps, −49.7 dB | 0.372–0.405 ps, −49.5 dB | | 0.05 ps, 0.5 dB |
| ripple deck: the lock detector in place of its stand-in | tt (signoff sim) | 1.077 ps pk-pk | 1.080 ps pk-pk, 18.8 CPU-min | | 0.05 ps |
| div16 cut after its second stage in the ring's own decks (VCO and regulator benches, band searches; stages 3 and 4 load nothing the ring sees and are named in the deck as left out) | ff, −40 °C, side by side on the decks of b36a4b7 | band deck 4.91 s, regulated lock deck 13.6 s | 3.98 s, 12.0 s | band 16 at 3.74701 / 4.90044 GHz and the lock deck at 4.02724 GHz, 471.1980 mV, equal | 0.01 % |
| band search walks from the band predicted by the two end bands (was a bisection from the middle) | tt, side by side | 110.1 s, 8 band decks | 85.0 s, 6 | the same band 7, VTUNE 0.3249994 V, Kvco 3.40952 GHz/V | equal |
| regulator bench: bias points reuse the ring load of the corner's own temperature end, no triangle deck (an operating point ignores its capacitance); band search walks | tt side by side; ss against b36a4b7 | 7.84 CPU-min (45 runs) at tt; 8.10 at ss (CI) | 5.62 (35 runs); 5.78 | every figure equal (rejection −49.05 / −42.36 dB at tt) | equal |
| VCO bench with the two cuts above | tt, −40 °C side by side; ss 125 °C and ff −40 °C against b36a4b7 | 5.00 CPU-min; 4.54, 4.96 (CI) | 3.90; 3.98, 4.70 | every printed figure equal | equal |
| loop: run (b) takes the ring's offset from its own idle segment (CP_EN and REF low to 40 ns) in place of a separate 40 ns idle run | tt, run (b) alone on b36a4b7's tt block figures, against that CI run | 384 s plus the idle run's 176 s | 610 s for 124.4 ns | offset −142.0 ppm, drift −2.6 ppm, power 8.212 mW both; sign +1, no miscounted FB period; agreement initial slope −7.56 % (−5.10 %), step rms 3.84 % (3.24) | 5 ppm; features within 3 points |
| ripple: idle run 52 to 32 ns, REF's first edge 2 ps ahead of FB's predicted edge, pre-roll 36 to 26 cycles | tt (signoff sim) against b36a4b7 | 1.080 ps pk-pk, quiet 0.513 ps; run 218.3 ns | 1.063 ps pk-pk, quiet 0.484 ps, −47.0 dB both; run 178.3 ns, 779 s; idle run 127 s against 222 s | the settling rule holds from edge 15 (was 29) | 0.05 ps |
| lock window coarse run 40 to 90 ps (was 30 to 110) beside the fixed cases | tt (signoff sim, loaded machine) | coarse runs 102 / 129 s (125 / -40 C) | 97 / 108 s, 17 cycles in place of 23 | every figure equal (the fine runs' errors are the same) | equal |
| spur: 32 cycles to settle (was 48) | ss (signoff sim, loaded machine) | -96.40 dBc, drift -0.003 ps | -96.41 dBc, drift +0.0012 ps, run 260.4 ns, 157 s | 0.01 dB | 1 dB |
| pump: a stopped run retried at chgtol 1e-18 C before half the step | ff (signoff sim, loaded machine) | 4.76 CPU-min (five runs at half the step, the sweep 139.3 s) | 3.44 (the same five at chgtol, the sweep 87.7 s) | currents within 0.01 uA, detector gain 1.071 against 1.077, idle UP/DN within 0.03 mV, no sign error | 1 %, 0.1 mV |
| regulator bench: the running ring's ripple deck 44 to 30 ns (fit from 2 ns past the sine's onset over 1.2 periods); the ring-load band search from the last band found (secant steps, no end-band decks) | tt, both ends (signoff sim, 2026-12-24, against the CI run of 4a71c75) | 393 CPU-s, 35 runs; ripple decks 28.8 / 27.3 M device evaluations; 13 search decks | 304 CPU-s, 29 runs; 19.7 / 18.6 M; 7 search decks | rejection -48.91 / -42.35 dB against -49.05 / -42.36 (the old fit took in VRING's onset), every other figure equal | 0.2 dB; others equal |
| lock window: one 1 ns bench cycle a phase error (was 4 ns), only the measured vectors written | tt, both ends; ss (signoff sim, 2026-12-24, against the CI run of 4a71c75) | 268,254 Newton iterations, 52.8 M device evaluations, 257 CPU-s (old decks rerun with their counts) | 106,350, 21.0 M (0.40), 108 CPU-s | windows equal; flag valid 144.2 against 143.9 ps at -40 C, else equal; ss equal but the earliest change at 125 C 183.6 against 183.7 ps | windows equal, flag timing 0.5 ps |
| div16 cut after its second stage in the spacing decks | tt, seed 17's deck of the CI run of 4a71c75 (design run, schematic, 2026-12-24) | whole div16: 415 FinFETs x 11,199 iterations (4.65 M) | 361 x 11,148 (4.02 M, 0.87) | 1.82376 against 1.82378 ps, 3.92985 GHz both | 0.005 ps, 0.01 % |
| spacing runs 6 to 5.5 ns | tt, ss, ff: the CI run's raw files cut at 5.5 ns, then signoff sim (2026-12-24) | 6 ns, 3,014 time points; 869 / 882 / 921 CPU-s | 5.5 ns, 2,764 points; with the divider cut 617 / 591 / 654 CPU-s, seed decks 90.6 / 84.5 / 96.9 M | every run within 0.016 ps, worst 1.823 / 1.705 / 1.841 ps, yield 2.611 / 2.506 / 2.631 ps, the same seeds retuned; seed 18 at ss moves 0.038 ps against the rule's 0.04 | 0.02 ps |
| div16 cut after its second stage in the Floquet decks | ss (signoff sim, 2026-12-24) | whole div16, kick runs 622 / 625 CPU-s (CI), 107.6 M device evaluations a kick run | 457 / 460 CPU-s, 87.7 M | total 1.632737 ps both, every printed line equal | 0.5 % of the total, 1 % a line |
| divider decks: band ends 2 FB periods after reset (was 4), the 4 GHz run 3 (was 4) | ss, the CI run's cases by hand (2026-12-24) | 314 k iterations over the four band-end decks, div.sp 42.6 k | 209 k, 35.6 k | no miscount in either; delay 65.730 against 65.733 ps | equal at the printed precision |
| ripple: the preset takes C1 at the locked VTUNE (the idle run's VTUNE less C1), pre-roll 26 to 20 cycles | tt; also ss, ff (signoff sim, 2026-12-24) | 26 cycles; 1.062 ps pk-pk; 174.0 M device evaluations | 20 cycles; 1.018 ps (ss 1.389 against 1.361, ff 1.004 against 1.007); 150.7 M | edge amplitude 0.904 against 0.909 ps; the rule from edge 15 (ss: 19 of 20) | 0.05 ps |
| the lock-point search's learned retry for every bench (was the VCO bench's alone) | ss, the loop bench's search side by side (design run, schematic, 2026-12-24) | regulator decks 4 runs, 13.83 M device evaluations | 3 runs, 9.29 M | lock point equal (VTUNE +0.2 uV, Kvco -0.001 %) | equal |
| settling run at trap, chgtol 1e-18 C, 8 ps (4 ps behind it) | tt, ss (10 ps), ff, the CI run's decks by hand (design runs, schematic, 2026-12-24); the loop bench at tt by signoff sim | 4 ps at 1e-14 C (ff: 4 ps at 1e-18 C after a stop); 718 / 1105 / 786 CPU-s | tt 8 ps: 560 s, 633,508 iterations of 190 FinFETs (120 M); ss 10 ps: 851 s, 877,696; ff 8 ps: 541 s, 570,325 | settled means -1.817 / -3.620 / -1.783 against -1.298 / -3.593 / -1.785 ps (toward the converged figure at tt); features within 0.6 points; lock 768 / 1200 / 640 against 772 / 1200 / 640 ns; signoff sim at tt: lock_tt 1.827 against 1.485 ps, agreement 10.02 % both | 1 point on each feature |
| spur runs at trap, chgtol 1e-16 C: 50 ps, then 8 ps, then 4 ps at 1e-18 C | tt, ss, ff, the CI run's spur decks by hand; the bench at tt by signoff sim (2026-12-24) | 4 ps at 1e-14 C; 152,650 / 149,442 / 154,711 iterations; 148 / 120 / 123 CPU-s | 50 ps: 110,017 / 98,786 / 123,509 iterations, 102 / 87 / 108 s; in the bench at tt a probe stopped at 50 ps and every run went at 8 ps: spur run 135 s, bench 4.7 CPU-minutes against 6.3 | offsets at 50 ps -1.841 / -3.795 / -1.921 against -1.103 / -3.732 / -1.558 ps, within 0.010 ps of 1e-18 C; at 8 ps (tt) -1.775 ps; bounds -88.66 / -88.42 / -89.20 dBc equal | 0.01 ps between converged settings (DR-43's spread); bounds equal |

Moves that are not cuts, with their cost: the ring's real loads (DR-31) moved the band frequencies by
0.002 % or less and doubled the CPU of every ring deck (a 3.6 ns band deck 4.1 to 8.3 s, the
regulator bench's ripple deck 68 to 135 s); the settling run's length by DR-29 adds about 12 % to it.

## Spur bench

Design runs of the bench (signoff sim of commit 41864da, schematic, 2026-12-23, one corner at a time on a
shared machine) took 4.4, 5.3 and 6.1 CPU-minutes at ss, tt and ff (4.3, 4.5 and 5.9 in a first set at a
lighter load). ff's runs went through at chgtol 1e-18 C after its 1e-14 C spur run stopped at 46 ns; tt's
and ss's went through at 1e-14 C. Their VTUNE lines were 2.09 µV at ss (−96.40 dBc, drift −0.003 ps), and
0.03 and 0.11 µV at tt and ff (drifts −0.015 and +0.002 ps), then judged against vntol alone (design
review DR-37). At ss, design runs of the former zero-phase start read −95.98 dBc with the lock detector in
the deck and −95.92 dBc without it.

The spur deck's reltol (design runs at tt on the decks of 0a82529, only reltol changed, 2026-12-24, two
benches at once on a loaded machine). The spur deck's CPU is the sum of its operating point, both probes
and the spur run. The bench's CPU also holds the block figures, which reltol does not touch; they moved by
about 10 s between runs. The resolution is 4/π (reltol·|V(VTUNE)| + vntol) at 0.325 V, with Kvco 3.41
GHz/V:

| reltol | spur deck CPU-s | spur run time points | bench CPU-min | VTUNE line | static offset | resolution |
|---|---|---|---|---|---|---|
| 1e-3 (before) | 162.8 | 65 893 | 5.8 | 0.045 µV | −1.225 ps | 415 µV, −50.96 dBc |
| 1e-4 | 165.0 | 65 893 | 6.0 | 0.044 µV | −1.226 ps | 42.7 µV, −70.73 dBc |
| 1e-5 (kept) | 172.7 | 66 933 | 6.2 | 0.021 µV | −1.103 ps | 5.41 µV, −88.66 dBc |
| 1e-6 | 198.2 | 72 351 | 6.5 | 0.092 µV | −1.736 ps | 1.69 µV, −98.78 dBc |

At 1e-5 the spur deck costs 6 % more at tt: about 10 s a corner, or 0.5 CPU-minutes over the three corners
if ss and ff scale alike. The bench as it now stands, run alone at tt just after, printed ref_spur_dbc
−88.66 (a bound: resolution 5.411 µV, line 0.021 µV); its spur run took 144 s and the bench 5.7
CPU-minutes, so the cost is within the machine's noise. ss and ff were not run at 1e-5. Every tt line lies
far below every resolution, and the row judges the bound at every setting. From the CI run of 2a88058
(lock VTUNE and Kvco), the bounds at 1e-5 come to about −88.7, −88.4 and −89.2 dBc at tt, ss and ff; at
1e-3 they would be −51.0, −50.8 and −51.4 dBc. ss's 2.09 µV line lies below 5.2 µV, so ss is a bound too.

## Run

The clean-clone CI run of 1f24890 (2026-12-25, `.ci/run` with an empty HOME, 8 cores, one job a core):
green, **SIGNOFF OPEN**, 31 of 32 specification items met (phase_spacing_yield pending), the faults check 3
of 3 (146 s), `make test` 1127 passed; **72 minutes** of wall time (the spec check 4204 s), 433.7 ngspice
CPU-minutes by `zebra/cost.py` with the planted faults' reruns (4.823 G device evaluations at 5.40 CPU-µs
each; on 2 cores the CPU alone would take at least 217 minutes). Both bars are missed. The landing CI of
2a82455 (2026-12-25, the same circuits and decks but for the VCO bench's stronger shunt) ran 4.820 G
evaluations in 347.9 CPU-minutes and 59 minutes at 4.33 CPU-µs an evaluation, and ended SIGNOFF FAIL: its
VCO bench at tt, 125 °C stopped at the held band's regulator deck (design failures, Bias and regulator).
The six ripple runs (18.5 to 21.4 CPU-minutes, 0.22 to 0.23 G each)
are the costliest; the held-band bench alone adds 0.86 G to the 3.486 G of d5723a1.
`zebra/cost.py`'s lines from that run (CPU, device evaluations as FinFETs x Newton iterations, accepted
time points):

```
ngspice CPU by bench and corner against the budget (minutes), with the device evaluations (FinFETs x Newton iterations, 1e9) and accepted time points (1e3):
  blocks     ff        14.6 of   7.0    0.166 G    346.9 k  (63 runs)  OVER
  blocks     ss        25.1 of  18.0    0.342 G    462.3 k  (91 runs)  OVER
  blocks     tt         9.3 of   7.0    0.113 G    174.3 k  (57 runs)  OVER
  faults     ff         2.1 of   2.0    0.024 G     40.1 k  (9 runs)  OVER
  faults     ss         1.6 of   2.0    0.021 G     33.8 k  (8 runs)
  faults     tt         1.7 of   2.0    0.021 G     34.3 k  (8 runs)
  lockdet    ff         2.5 of   2.0    0.026 G     44.1 k  (10 runs)  OVER
  lockdet    ss         1.9 of   2.0    0.021 G     33.8 k  (8 runs)
  lockdet    tt         2.0 of   2.0    0.021 G     34.3 k  (8 runs)
  loop       ff        40.9 of  18.0    0.400 G    500.3 k  (46 runs)  OVER
  loop       ss        41.2 of  22.0    0.404 G    539.1 k  (37 runs)  OVER
  loop       tt        30.1 of  18.0    0.329 G    394.4 k  (33 runs)  OVER
  pump       ff         5.1 of   3.0    0.043 G     88.2 k  (19 runs)  OVER
  pump       ss         4.1 of   3.0    0.035 G     79.1 k  (14 runs)  OVER
  pump       tt         4.3 of   3.0    0.035 G     79.1 k  (14 runs)  OVER
  ripple     ff        26.1 of   5.0    0.302 G    151.9 k  (18 runs)  OVER
  ripple     ss        24.3 of   5.0    0.278 G    162.2 k  (15 runs)  OVER
  ripple     tt        23.8 of   5.0    0.284 G    151.9 k  (13 runs)  OVER
  ripple_held ff        24.6 of   5.0    0.283 G    157.6 k  (16 runs)  OVER
  ripple_held ss        26.7 of   5.0    0.298 G    177.2 k  (21 runs)  OVER
  ripple_held tt        26.4 of   5.0    0.280 G    157.6 k  (16 runs)  OVER
  spacing    ff        10.2 of   6.0    0.117 G     87.1 k  (36 runs)  OVER
  spacing    ss        10.2 of   6.0    0.114 G     94.7 k  (37 runs)  OVER
  spacing    tt         9.9 of   6.0    0.115 G     84.4 k  (35 runs)  OVER
  spur       ff         5.1 of   3.0    0.060 G     63.0 k  (20 runs)  OVER
  spur       ss         5.1 of   3.0    0.060 G     67.4 k  (22 runs)  OVER
  spur       tt         5.0 of   3.0    0.067 G     87.3 k  (21 runs)  OVER
  vco        ff         9.3 of   6.0    0.129 G    112.4 k  (79 runs)  OVER
  vco        ss         9.5 of   6.0    0.132 G    121.7 k  (61 runs)  OVER
  vco        tt         8.3 of   6.0    0.116 G     98.5 k  (69 runs)  OVER
  vreg       ff         7.8 of   4.0    0.065 G     54.8 k  (28 runs)  OVER
  vreg       ss         7.4 of   4.0    0.059 G     54.2 k  (26 runs)  OVER
  vreg       tt         7.7 of   4.0    0.062 G     56.6 k  (29 runs)  OVER
  all                 433.7 of 200.0    4.823 G  OVER
the host's rate in this run: 5.40 CPU-us a device evaluation; on 2 cores the CPU alone would take at least 217 minutes
the 12 costliest runs (minutes, device evaluations 1e9):
     21.4    0.233 G  ripple/ff: ripple.sp
     20.1    0.219 G  ripple/ss: ripple.sp
     19.7    0.222 G  ripple_held/tt_temp_125: ripple.sp
     19.6    0.231 G  ripple/tt: ripple.sp
     18.7    0.192 G  loop/ss: settle.sp
     18.5    0.223 G  ripple_held/ff_temp_125: ripple.sp
     18.5    0.219 G  ripple_held/ss_temp_125: ripple.sp
     14.7    0.124 G  loop/ff: loop.sp
     14.0    0.120 G  loop/ss: loop.sp
     13.8    0.134 G  loop/ff: settle.sp
     12.3    0.123 G  loop/tt: loop.sp
     11.3    0.129 G  loop/tt: settle.sp
```

The clean-clone CI run of 30c312b (2026-12-24, `.ci/run` with an empty HOME, 8 cores) shared the machine
with design runs of other blocks from about 40 minutes in (load 15 to 26 on 8 cores) and ended **SIGNOFF
FAIL**: 18 of 31 specification items passed, the rest ran past their benches' time-outs (spacing at ss 40
minutes, logic 10, flow 30, lockdet at ff 60, vreg at tt 45); no row read a failing figure. `make test`
passed 1095. It is no measure of the bar's CPU, but it shows why the bar counts device evaluations:
`zebra/cost.py` read 533.6 ngspice CPU-minutes for 3.337 G device evaluations, a host rate of 9.59
CPU-µs an evaluation against 4.45 in the CI run of d5723a1 (3.486 G, 258.5 CPU-minutes, on a quiet
machine), the same decks within 5 % of evaluations at twice the CPU each.

The clean-clone CI run of d5723a1 (2026-12-24, quiet machine) ended **SIGNOFF FAIL** on the lock
window's fine run at ff, −40 °C, which stopped at every integration setting (design failures, Sign-off
cost); the four lock window rows at ff went unmeasured and the faults check's lock detector fault read
"fails without the fault too". It took 38 minutes of wall time and 258.5 ngspice CPU-minutes (3.486 G
device evaluations, 4.45 CPU-µs an evaluation; on 2 cores the CPU alone would take at least 129
minutes): both bars, 200 CPU-minutes and 30 minutes on 8 cores, missed. By bench (tt / ss / ff,
CPU-minutes): blocks 8.1 / 25.9 / 10.3, loop 21.8 / 26.3 / 21.0, ripple 15.8 / 15.2 / 15.5, spacing 8.7
/ 9.0 / 9.4, spur 4.9 / 4.4 / 4.3, vco 8.7 / 9.7 / 10.1, vreg 4.2 / 4.0 / 4.3.

The clean-clone CI run of 4a71c75 (2026-12-24, `.ci/run` with an empty HOME, 8 cores): green, **SIGNOFF
OPEN**, 30 of 31 specification items met (phase_spacing_yield pending), every figure equal to the CI run of
1d42e64, the faults check 3 of 3 (279 s), `make test` 1056 passed; **56 minutes** of wall time (the spec
check 3078 s), ngspice CPU **380.4 minutes with the planted fault's reruns**. Both bars are missed. The
spur bench now runs at normal priority. `zebra/cost.py`'s lines from that run:

```
ngspice CPU by bench and corner against the budget (minutes):
  blocks     ff        13.4 of   9.0  (61 runs)  OVER
  blocks     ss        38.5 of  20.0  (93 runs)  OVER
  blocks     tt        10.7 of   9.0  (59 runs)  OVER
  faults     ff         4.3 of   5.0  (8 runs)
  faults     ss         4.1 of   5.0  (8 runs)
  faults     tt         4.1 of   5.0  (8 runs)
  lockdet    ff         4.2 of   5.0  (8 runs)
  lockdet    ss         4.3 of   5.0  (8 runs)
  lockdet    tt         4.3 of   5.0  (8 runs)
  loop       ff        28.9 of  27.0  (31 runs)  OVER
  loop       ss        34.5 of  32.0  (31 runs)  OVER
  loop       tt        28.5 of  25.0  (27 runs)  OVER
  pump       ff         3.4 of   4.5  (19 runs)
  pump       ss         2.7 of   4.0  (14 runs)
  pump       tt         2.7 of   4.0  (14 runs)
  ripple     ff        23.2 of  15.0  (13 runs)  OVER
  ripple     ss        23.2 of  15.0  (16 runs)  OVER
  ripple     tt        23.7 of  15.0  (13 runs)  OVER
  spacing    ff        15.3 of   9.0  (38 runs)  OVER
  spacing    ss        14.7 of   9.0  (38 runs)  OVER
  spacing    tt        14.5 of   9.0  (35 runs)  OVER
  spur       ff         6.6 of   5.0  (21 runs)  OVER
  spur       ss         7.6 of   5.0  (25 runs)  OVER
  spur       tt         6.3 of   5.0  (21 runs)  OVER
  vco        ff        13.0 of   7.0  (76 runs)  OVER
  vco        ss        13.1 of   7.0  (58 runs)  OVER
  vco        tt        11.4 of   7.0  (64 runs)  OVER
  vreg       ff         6.5 of   6.0  (29 runs)  OVER
  vreg       ss         6.2 of   6.0  (31 runs)  OVER
  vreg       tt         6.6 of   6.0  (35 runs)  OVER
  all                 380.4 of 300.0  OVER
the 12 costliest runs (minutes):
     18.4  ripple/tt: ripple.sp
     18.4  loop/ss: settle.sp
     17.7  ripple/ff: ripple.sp
     16.7  ripple/ss: ripple.sp
     12.9  loop/ff: settle.sp
     12.0  loop/tt: settle.sp
     10.9  loop/tt: loop.sp
     10.4  blocks/ss: ring_kick_minus.sp
     10.4  blocks/ss: ring_kick_plus.sp
     10.1  loop/ff: loop.sp
      9.8  loop/ss: loop.sp
      3.9  blocks/ff: lf_preset.sp
```

The clean-clone CI run of 5948ebe (2026-12-24, the decks of 1d42e64 but for one shared SPICE-number
reader) ended **SIGNOFF FAIL**: the spur bench at ss ran past its 30-minute time-out, starved under nice 10
(design failures, Reference spur). It took 68 minutes of wall time and 462.9 ngspice CPU-minutes, the
unchanged decks at 1.0 to 1.5 times their CPU of the run below (spacing 18.1 / 18.3 / 19.2, ripple 28.1 /
27.8 / 28.1 at tt / ss / ff): the same host, an hour later.

The clean-clone CI run of 1d42e64 (2026-12-24, `.ci/run` with an empty HOME, 8 cores, one job a core):
green, **SIGNOFF OPEN**, 30 of 31 specification items met (phase_spacing_yield pending), the faults check
3 of 3 (350 s), `make test` 1045 passed; **59 minutes** of wall time (the spec check 3212 s), 415.4 CPU
minutes of every process, ngspice CPU **395.8 minutes with the planted lock detector fault's reruns**
(16.2 of them). Both bars are missed. Its decks are those of 2a88058 but for the spur deck's reltol
(1e-5, 6 % more CPU in that deck at tt, see Spur bench). The benches whose decks did not change took
0.81 to 1.05 times their CPU of the run of 2a88058 (ripple 19.9 / 20.7 / 21.1, spacing 12.0 / 12.9 /
13.3, the regulator 8.6 / 8.0 / 8.6 at tt / ss / ff), so the machine's speed sets the difference again.
No bench's CPU grew by design but the spur bench's; the spacing bench's yield estimate adds a few
seconds of Python a corner and no ngspice run. `zebra/cost.py`'s lines from the CI run:

```
ngspice CPU by bench and corner against the budget (minutes):
  blocks     ff        14.1 of   9.0  (61 runs)  OVER
  blocks     ss        33.3 of  20.0  (93 runs)  OVER
  blocks     tt        11.7 of   9.0  (59 runs)  OVER
  faults     ff         5.0 of   5.0  (8 runs)  OVER
  faults     ss         5.7 of   5.0  (8 runs)  OVER
  faults     tt         5.5 of   5.0  (8 runs)  OVER
  lockdet    ff         5.6 of   5.0  (8 runs)  OVER
  lockdet    ss         5.8 of   5.0  (8 runs)  OVER
  lockdet    tt         5.8 of   5.0  (8 runs)  OVER
  loop       ff        38.0 of  27.0  (31 runs)  OVER
  loop       ss        44.3 of  32.0  (31 runs)  OVER
  loop       tt        34.1 of  25.0  (27 runs)  OVER
  pump       ff         4.1 of   4.5  (19 runs)
  pump       ss         3.5 of   4.0  (14 runs)
  pump       tt         3.4 of   4.0  (14 runs)
  ripple     ff        21.1 of  15.0  (13 runs)  OVER
  ripple     ss        20.7 of  15.0  (16 runs)  OVER
  ripple     tt        19.9 of  15.0  (13 runs)  OVER
  spacing    ff        13.3 of   9.0  (38 runs)  OVER
  spacing    ss        12.9 of   9.0  (38 runs)  OVER
  spacing    tt        12.0 of   9.0  (35 runs)  OVER
  spur       ff         7.0 of   5.0  (21 runs)  OVER
  spur       ss         7.7 of   5.0  (25 runs)  OVER
  spur       tt         5.3 of   5.0  (21 runs)  OVER
  vco        ff        10.9 of   7.0  (76 runs)  OVER
  vco        ss        10.6 of   7.0  (58 runs)  OVER
  vco        tt         9.6 of   7.0  (64 runs)  OVER
  vreg       ff         8.6 of   6.0  (29 runs)  OVER
  vreg       ss         8.0 of   6.0  (31 runs)  OVER
  vreg       tt         8.6 of   6.0  (35 runs)  OVER
  all                 395.8 of 300.0  OVER
the 12 costliest runs (minutes):
     23.8  loop/ss: settle.sp
     17.1  ripple/ff: ripple.sp
     17.0  loop/ff: settle.sp
     16.0  ripple/ss: ripple.sp
     14.8  ripple/tt: ripple.sp
     14.5  loop/tt: settle.sp
     13.7  loop/ff: loop.sp
     13.7  loop/tt: loop.sp
     13.3  loop/ss: loop.sp
      8.6  blocks/ss: ring_kick_minus.sp
      8.5  blocks/ss: ring_kick_plus.sp
      4.1  blocks/ff: lf_preset.sp
```

The clean-clone CI run of 2a88058 (2026-12-23, `.ci/run` with an empty HOME, 8 cores, one job a core):
green, **SIGNOFF PASS**, 30 of 30 specification items met, the faults check 3 of 3 (497 s), `make test`
947 passed; **63 minutes** of wall time (the spec check 3304 s), 428.5 CPU minutes of every process,
ngspice CPU **399.7 minutes for the benches, 412.5 with the planted lock detector fault's reruns**. Both
bars are missed, by more than in the run of 56f258f below, though this run carries every cut of the
tables above since that one (the lock detector's coarse run and its two ends side by side, the spur's
settling, the pump's retry at chgtol, the blocks bench's shared regulator window, noise decks and ff
preset setting, the VCO bench's plan; no cut adds a run).

Why: the same decks cost more CPU on this day's machine. The benches whose decks did not change between
the two runs took 1.41 to 1.53 times their CPU of the 56f258f run: ripple 24.6 / 23.3 / 23.8 against
16.1 / 16.1 / 16.6, spacing 14.4 / 14.8 / 15.3 against 10.2 / 10.4 / 11.0, the regulator 8.2 / 7.9 / 8.2
against 5.7 / 5.5 / 5.5, the pump at tt and ss 3.3 / 3.3 against 2.3 / 2.3 (tt / ss / ff). The same
ring deck of the VCO bench took 17.7 CPU-s alone on an idle machine at 22:23, and 25.0 s alone at 22:14
beside the loop bench's two runs, where six and fourteen copies at once took 21.5 and 22.6 s each: the
host's speed moves a run's CPU far more than the number of runs at once (see the levers). Scaled by 1.45, this run's 412.5 would be about
285 at the speed of the 56f258f run: an estimate, not a measurement, and the bar is judged on the run as
it was. The wall time also depends on the order in which signoff starts the jobs, which the project does
not set: here the VCO, blocks (ss first), ripple, spacing and spur jobs started in the first ten minutes,
the loop jobs 23 to 30 minutes in (the loop bench at ss alone then took 41.6 CPU-minutes, its settling run
21.5 of them) and the lock detector, pump and regulator jobs last; the spec check ended 55 minutes in.
The same commit's whole sign-off at twice the wire load (`make margins`, started 23:17, beside the last ten minutes of CI and then
alone on the machine; outside CI, not the bar's run): SIGNOFF PASS in 2808 s of spec check and 281 s of
faults check, 324.2 ngspice CPU-minutes (ripple 18.8 / 18.2 / 18.6, spacing 11.8 / 11.9 / 12.3): the same
decks, a fifth cheaper an hour later, with 0.3 fF in place of 0.15 fF on every net.
`zebra/cost.py`'s lines from the CI run:

```
ngspice CPU by bench and corner against the budget (minutes):
  blocks     ff        14.6 of   9.0  (61 runs)  OVER
  blocks     ss        39.6 of  20.0  (93 runs)  OVER
  blocks     tt        11.1 of   9.0  (59 runs)  OVER
  faults     ff         4.4 of   5.0  (8 runs)
  faults     ss         4.2 of   5.0  (8 runs)
  faults     tt         4.2 of   5.0  (8 runs)
  lockdet    ff         5.4 of   5.0  (8 runs)  OVER
  lockdet    ss         5.4 of   5.0  (8 runs)  OVER
  lockdet    tt         5.4 of   5.0  (8 runs)  OVER
  loop       ff        35.9 of  27.0  (31 runs)  OVER
  loop       ss        41.6 of  32.0  (31 runs)  OVER
  loop       tt        32.1 of  25.0  (27 runs)  OVER
  pump       ff         3.9 of   4.5  (19 runs)
  pump       ss         3.3 of   4.0  (14 runs)
  pump       tt         3.3 of   4.0  (14 runs)
  ripple     ff        23.8 of  15.0  (13 runs)  OVER
  ripple     ss        23.3 of  15.0  (16 runs)  OVER
  ripple     tt        24.6 of  15.0  (13 runs)  OVER
  spacing    ff        15.3 of   9.0  (38 runs)  OVER
  spacing    ss        14.8 of   9.0  (38 runs)  OVER
  spacing    tt        14.4 of   9.0  (35 runs)  OVER
  spur       ff         8.1 of   5.0  (25 runs)  OVER
  spur       ss         7.3 of   5.0  (25 runs)  OVER
  spur       tt         6.2 of   5.0  (21 runs)  OVER
  vco        ff        12.9 of   7.0  (76 runs)  OVER
  vco        ss        12.4 of   7.0  (58 runs)  OVER
  vco        tt        11.1 of   7.0  (64 runs)  OVER
  vreg       ff         8.2 of   6.0  (29 runs)  OVER
  vreg       ss         7.9 of   6.0  (31 runs)  OVER
  vreg       tt         8.2 of   6.0  (35 runs)  OVER
  all                 412.5 of 300.0  OVER
```

The previous clean-clone CI run, of 56f258f (2026-12-23, `.ci/run` with an empty HOME, 8 cores, one job a core):
green, **SIGNOFF PASS**, 30 of 30 specification items met and the faults check 3 of 3 (the model-row
fault is planted only at a release); 50 minutes of wall time (the spec check 2438 s, then the faults
check 559 s), 319.0 CPU minutes of every process. ngspice CPU: **293.4 minutes for the benches, 306.8
with the planted lock detector fault's reruns** (zebra/cost.py's sum, which counts the faults' reruns
since this run). **Both bars are missed**: 306.8 against 300 CPU-minutes (by 6.8) and 50 against 45
minutes of wall time (by 5, the faults check running after the spec check). The bench lines below
were rebalanced to the measured lockdet, pump and loop figures and given a faults line; the bar stays
300. `zebra/cost.py`'s lines from that run (today's budget.toml):

```
ngspice CPU by bench and corner against the budget (minutes):
  blocks     ff        13.2 of   9.0  (63 runs)  OVER
  blocks     ss        28.8 of  20.0  (297 runs)  OVER
  blocks     tt         7.9 of   9.0  (59 runs)
  faults     ff         5.1 of   5.0  (9 runs)  OVER
  faults     ss         4.2 of   5.0  (8 runs)
  faults     tt         4.2 of   5.0  (8 runs)
  lockdet    ff         4.5 of   5.0  (8 runs)
  lockdet    ss         4.6 of   5.0  (8 runs)
  lockdet    tt         4.7 of   5.0  (8 runs)
  loop       ff        26.0 of  27.0  (31 runs)
  loop       ss        30.9 of  32.0  (31 runs)
  loop       tt        24.0 of  25.0  (27 runs)
  pump       ff         4.1 of   4.5  (19 runs)
  pump       ss         2.3 of   4.0  (14 runs)
  pump       tt         2.3 of   4.0  (14 runs)
  ripple     ff        16.6 of  15.0  (13 runs)  OVER
  ripple     ss        16.1 of  15.0  (16 runs)  OVER
  ripple     tt        16.1 of  15.0  (13 runs)  OVER
  spacing    ff        11.0 of   9.0  (38 runs)  OVER
  spacing    ss        10.4 of   9.0  (38 runs)  OVER
  spacing    tt        10.2 of   9.0  (35 runs)  OVER
  spur       ff         6.4 of   5.0  (25 runs)  OVER
  spur       ss         5.9 of   5.0  (25 runs)  OVER
  spur       tt         5.2 of   5.0  (21 runs)  OVER
  vco        ff         9.0 of   7.0  (76 runs)  OVER
  vco        ss         9.0 of   7.0  (61 runs)  OVER
  vco        tt         7.7 of   7.0  (64 runs)  OVER
  vreg       ff         5.5 of   6.0  (29 runs)
  vreg       ss         5.5 of   6.0  (31 runs)
  vreg       tt         5.7 of   6.0  (35 runs)
  all                 306.8 of 300.0  OVER
```

What the cuts of this run bought against b36a4b7 (314.7 without faults): the regulator bench 7.9-8.1 to
5.5-5.7 a corner, the ripple bench 18.7-19.5 to 16.1-16.6, the VCO bench 8.4-10.5 to 7.7-9.0, the loop
bench 23.5-31.1 to 24.0-30.9 (run (b)'s own idle segment; the band search walks), blocks unchanged
(7.9-28.8). Over their lines still: blocks at ss and ff (the Floquet kick runs on the loaded ring at ss,
the filter's preset deck at ff), ripple, spacing, spur and vco.

Next levers, not tried: the spacing and Floquet decks on the divider cut after its second stage (about
a sixth of their ring decks, 5-7 minutes), the ripple pre-roll 26 to 20 cycles (about 4.6 minutes; its
drift margin at ss is 0.29 ps), a leaner pfd (64 FinFETs) and cp (59) in every whole deck, and the
faults check beside the spec check rather than after it (signoff runs it after; a shorter fault bench
is the lever the project holds). The 2-core machine (about 2.6 hours at this sum) is not served.

The release run (`signoff run signoff/zebra.toml --release -j 8` on a clean clone of 91cc06a, which changes
no deck of 56f258f; 2026-12-23, beside a 3-minute `make test` of the main tree): SIGNOFF PASS, spec 30 of
30 in 3078 s, faults 4 of 4 in 1016 s (the model-row fault reruns blocks at tt, ss and ff). zebra/cost.py:
448.2 ngspice CPU-minutes, of which the faults' reruns 77.4 (tt 16.4, ss 40.1, ff 20.9). The benches'
370.8 against the CI run's 293.4 on the same decks is the CPU inflation of a loaded machine that the
opening of this page names; the CI run above is the one the bar is judged on.

## Spacing bench

Design runs of the spacing bench (transistors, schematic, 2026-12-23; lock point band 7 at VTUNE
0.32503 V at tt, band 1 at 0.31101 V at ss, band 19 at 0.35243 V at ff). A run costs about 1.42 CPU-s a
simulated ns at tt with capacitor stand-ins on the taps (213 FinFETs) and no measurable fixed cost
(3 ns 4.3 s, 12 ns 17 s), so each seed is its own deck: several seeds in one ngspice run would save
nothing. The step stays at 2 ps: larger steps stop ASAP7 ring decks with a time step too small, and the
step's beat with the edges already sets the figure's scatter at ff. A retune costs one run (the first
step by the measured Kvco landed within 0.2 % of 4 GHz for every seed). The whole bench by signoff sim
(two runs at once, the lock-point search included, loaded machine) took 5.3, 4.9 and 6.0 CPU-minutes at
tt, ss and ff with the stand-ins, against about 14 at tt for the former setting (START's release,
12 ns). With the ring's real loads (DR-31, 415 FinFETs a deck) and the VCO bench's shorter search
decks, tt took 8.8 CPU-minutes (1.824 ps) and ff 10.4 (1.844 ps, seed 17 retuned from 1.927; seed 15's
two runs needed rshunt); ss was not measured (the search's regulated deck at the middle band, 4.5 ns,
stopped on VRING still moving 0.173 mV/ns) and scales to about 8.

The run length was checked on the same runs: the figure at 6 ns from the ring's start (the mean of the
last four of about 24 cycles) lies within 0.013 ps of the figure at 8 ns (the mean of the last eight)
for the nominal ring and all twenty seeds at tt, within 0.011 ps of 12 ns at ff (seeds 12 and 18) and
0.008 ps at ss (seed 17: 1.701 ps at 6 ns, 1.6935 at 12 ns, against 1.658 at 12 ns from START's
release). Against the former setting (the cut-check table) the frequencies read 0.5 MHz lower.

Where the CPU goes (signoff sim of the spacing deck on c20a257, 2026-12-23, beside three other sign-off
jobs): at tt 711 CPU-s in 35 runs (1.824 ps, seed 17): the search 113 (the regulator window's two 4.5 ns
decks 37, six band decks 33, the lock point's three decks 43), the nominal ring and twenty seeds 517
(22 to 30 s a 6 ns run: 3014 time points, all at the 2 ps step, 3.5 Newton iterations each, 92 % of it
device evaluation), three retunes 81. At ss 770 CPU-s in 38 runs (1.702 ps): the search 188 (both
regulator decks drifted at 4.5 ns and ran again at 7 ns: 83; band 31 showed too few edges at the
window's low end and ran at stretch 1, 2 and 4: 34), the seeds 517, three retunes 65.

Cuts measured on those runs and not taken:

| cut | result |
|---|---|
| a shorter run (the first part of a longer run, at the same 2 ps step) | fails the settling rule at 4.5 ns at tt (seeds 6 and 18) and 5 ns at ss (seed 18); at 5.5 ns seed 18 at ss moves 0.038 ps against the rule's 0.04 (0.024 at 6 ns), at 5 ns at tt 0.034 |
| a larger start kick (the nominal tt deck with its `.ic` changed) | 0.284, 0.414 and 1.441 ps at 0.6 ns with kicks of 1, 20 and 50 mV against 0.154 ps at 5 mV; 0.021, 0.028 and 0.068 ps at 5.9 ns against 0.019 |
| a retune that goes on from the lock point's run (halted at 6 ns by `stop when`, VTUNE altered, resumed for 4 ns; ss) | lock-point figures equal to the digit, but the regulator settles slowly after the VTUNE step: seed 16's periods still 0.078 % off their mean 4 ns after it (0.1 % allowed; 3 ns fails the rule for seeds 15 and 16), its figure 0.859 ps against 0.835 from a fresh run (seeds 15 and 3: +0.012 and -0.007 ps); the three retunes took 129 CPU-s against 136 |

## Blocks bench

The blocks path runs the regulator's window at the corner's own temperature once, for the band search
and for the divider's band ends at that temperature end (ss at 125 °C, ff at −40 °C), where it ran the
same deck twice. Checked with `signoff sim signoff/zebra.toml blocks` at ss and ff (schematic,
2026-12-23, a machine shared by four such runs) against the same command on c20a257: every printed
figure equal (the divider's band-end cases, the model's rows and, at ss, the jitter lines within 4e-5 of
each, tolerance 0.5 %; that run also took a divider cut in the ring's Floquet decks, since not kept). It
drops 104 CPU-s of regulated decks at ss and 57 at ff. At ff the filter's preset deck takes trap at
15 ps: 219 against 321 CPU-s, its settling 216.9 ns both. The bench went from 36.4 to 28.3 CPU-minutes at
ss and from 17.5 to 13.9 at ff, much of the difference the machine's load; the CI run of 56f258f charged
28.8 and 13.2.
