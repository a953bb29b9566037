# Review table

Each finding of the plan's design review, with what covers it in the project and where it stands.
Runs are named by their bench and corner (for example `blocks` at tt). Figures come from the
schematic-level transistor netlists unless a row says the model. The figures of the last sign-off run
are in the results table of the README; the figures below are from the design runs of the bench
named, on the same netlists.

| finding | covered by | result now |
|---|---|---|
| DR-1 VCO gain | `vco` and `blocks` print Kvco at the lock point (VTUNE through vreg) and dF/dVRING; the model takes the measured Kvco | Kvco 3.01–3.63 GHz/V over the six corner and temperature cases of `vco` (dF/dVRING 9.9–14.2 GHz/V); the filter is fitted to the measured Kvco at tt (3.41 GHz/V) |
| DR-2 ring near threshold | `vco` prints VRING at lock and dF/dVRING at each corner and temperature end | VRING at lock 0.452–0.477 V with SLVT devices (VSET 0.465 V) |
| DR-3 bandwidth and margin over spread | `blocks` runs the model at each corner and prints the four R/C combinations and the control window's ends | model in the CI runs of a1fdfa9 and 3bd7ae1: 5.53, 6.30, 5.01 MHz and 62.9°, 61.8°, 58.6° at tt, ss, ff; worst over the four R/C cases 59.7°, 59.7°, 58.6°; at the control window's ends 5.7–7.0 MHz and ≥ 62.6° at tt |
| DR-4 band switches | `vco` prints the bank's Con/Coff and Ron·C | Con/Coff 9.8–20.2 and Ron·C 0.53–1.42 ps over the six cases |
| DR-5 lock by phase | `lockdet` bench; the logic's cocotb cases | lock window 53–71 ps over every corner and temperature end with the 56-FinFET detector (51–79 with the former 172-FinFET one), clear at ±10 ps, set at ±100 ps, never the other flag; cases vco_pinned_0p1_percent, vco_pinned_1_percent (never LOCK), fb_jitter_50ps (LOCK holds), loss_of_lock_and_relock and count_guard_drops_lock pass; LOCK needs 64 clear cycles (16 let a VCO 0.1 % off assert LOCK) |
| DR-6 band search ends | the logic's cocotb cases | target_beyond_band_0, target_beyond_band_31 (CAL_FAIL, end band held), target_at_band_0, target_at_band_31, target_on_band_edge and no_band_reaches_target pass; the sixth window counts the final code |
| DR-7 even mode at start | `vco` start-up ramps (10 ns and 10 µs), the start through vreg and ibias, and the even-state case; the logic's dead_ring case | no start failure in the six cases, the even state does not hold; dead_ring gives RING_DEAD after three tries and no LOCK. No mismatch seeds yet |
| DR-8 preset precharge | `lf_preset` (pump and detector on VCTRL, REF running, CP_EN low); `blocks` puts the preset time in the model's lock time; the logic's precharge wait | 468.5 ns to 1 mV at ss (design run, 2026-12-24, the divider with held middles); the logic waits 604 ns |
| DR-9 spacing statistic | `spacing`, a sign-off bench at tt, ss and ff: the ring with its real loads and its sixteen buffers through vreg at the lock point, 20 fixed seeds of 10 mV threshold offsets on every ring and buffer FinFET, one run a seed at the lock point and every seed above 4 GHz or within 5 % of the limit retuned to 4 GHz (DR-28); `tests/test_spacing.py` | see the results table of the README (CI run); design runs before the real loads: worst seed 1.824, 1.701, 1.846 ps rms at tt, ss, ff against 2.0 (seed 17); the ring's share is over the plan's 0.7 ps line at ff (1.422 ps for seed 17), the row is met |
| DR-10 transistor run length | `loop` prints each run's kind, length and CPU, and what a settled whole transistor run would cost | a settled whole transistor run would take 52–61 CPU minutes from a phase step in lock and 112 from the preset release at tt, so the split serves: the settling run with the ring and divider fitted at the corner, and the whole transistor deck for 40 cycles; in the CI run of 3bd7ae1 (8 cores shared by every bench) run (b) took 1774, 1776 and 1936 s of CPU and the settling run 951, 1529 and 1161 s at tt, ss and ff; run (b)'s deck run on until settled would take 98, 53 and 85 CPU minutes, and from the preset release 194, 320 and 185 |
| DR-11 jitter budget terms | `blocks` prints the Floquet budget by source (`benches/jitter.py`), an estimate from simulated sensitivities and device noise | separate lines for ring white, ring flicker, regulator, R1/R3 and pump, VSET and bias, buffers; total 1.63 ps rms at ss in the CI run of a1fdfa9 (limit 4, stretch 3); each line within its share in the design run on the first 3 mW ring (0.91, 0.28, 0.71, 0.77, 0.19, 0.05 ps) |
| DR-12 regulator in its real load | `vreg` loads the regulator with the ring (a noiseless fit to the running ring at its lock band for AC and noise, named as a stand-in; the real running ring for the 50 MHz transient); `vco` fails on VRING drifting faster than 0.05 mV/ns and measures VRING after START's release | pole 252–1379 MHz, load regulation 1.2–3.9 Ω over every corner and temperature end; VRING within 0.2 mV 0.8–1.8 ns after START's release (0.099 mV at 2 ns at ss); the model takes the measured pole |
| DR-13 lock judged on a settled run | `zebra/measure.py` settling rule against the model's own tail, tested on a decaying tail that the old check passed; `loop` prints the settled window's mean as `static_offset_ps`, and the lock detector's flags over run (b)'s last 16 cycles (the settling run leaves the detector out for its cost; its load moved the settled mean by +0.49 ps at tt) | CI run of 3bd7ae1 (verdict OPEN, on the pending rows alone): peak 0.528, 3.242 and 2.157 ps at tt, ss and ff, settled mean −0.356, −3.155 and −2.029 ps, 0 errored cycles at each; settling 768, 1200 and 640 ns against the model's 784, 1232 and 668 ns from the same start; the ff settling run went through with chgtol 1e-18 C; model agreement 4.17, 1.63 and 4.67 % |
| DR-14 supply rejection | `vreg` at both temperature ends of every corner, by AC with the fitted ring and by transient with the running ring; `ripple`, a sign-off bench: the whole transistor loop in lock with 10 mV of 50 MHz on VDDL after the bench's settling rule holds; `make ripple-ends` for both temperature ends | −41.3 dB worst (ss, 125 °C) against −36 dB in `vreg`; `ripple` design runs: ss −40 °C first, 0.988 ps pk-pk and VDDL to VRING −49.5 dB in the loop; worst rejection in the loop −39.2 dB at tt 125 °C; the row in the CI run: see the README |
| DR-15 detector power-up and pump enable | pfd's last reset driver is a NAND with CP_EN; `pump` shows UP and DN idle from the operating point at every corner and both temperature ends; `lf_preset` with pump and detector; no `.ic` on detector nodes in any bench | UP/DN ≤ 3.6 mV idle, UPB/DNB within 0.4 mV of VDDL; the preset moves by ≤ 0.0002 mV against the filter alone; the logic keeps CP_EN low during preset, search, CAL_FAIL and RING_DEAD |
| DR-16 figures backed by their run | README and datasheet tables generated by `zebra/results.py` from one sign-off run; stand-ins named where used | the results table names its run |
| DR-17 divider over the band range | `blocks` prints `div_count_errors` (div16 through its tap buffer at the slowest and fastest band of each corner and temperature end); `tests/test_divider.py` | 0 miscounts at every corner in the CI run of a1fdfa9 (10 at every corner's hot end before keepers on A, B and Z); delay at 4 GHz 52.4, 65.7, 44.1 ps |
| DR-18 band-bit settling | `vco --band-steps`; the model's lock time waits for the longer of the precharge and the band bits; the logic's step wait | 20 kΩ bit filters: a code step settles to 0.1 % in 154 ns at ss (771 ns with 100 kΩ); the logic waits 384 ns a step |
| DR-19 pump sag at the window's top | `pump` prints Icp at 0.2, 0.35 and 0.5 V; the model takes Icp and Kvco over the window in the frequency and the time domain (DR-45) and prints bandwidth and margin at its ends | bandwidth and margin met at both ends in the model; the sag itself stays at −12 % at ss (pending, four attempts: a bias amplifier met it on the pump bench but failed the ring decks' operating point) |
| DR-20 ring power | `vco` prints the ring's power; the Floquet budget prints the ring's white and flicker lines | ring 2.14, 1.72, 2.92 mW at tt, ss, ff (×17 in size); ring white 0.91 ps and flicker 0.28 ps at ss against 1.2 and 1.0 ps (design run before VSET moved to 0.465 V); whole budget 1.63 ps at ss in the CI run |
| DR-21 agreement that sees damping | `loop`: model_agreement by features, the largest deviation as the figure: run (b)'s initial slope over 5 cycles (whole transistor deck) and, from the whole settling run from the preset (detector, pump, filter, regulator and bias as transistors), the undershoot's depth and cycle, the decay to a tenth of the undershoot and the settling to 5 ps; `tests/test_agreement.py` with the model as the "transistors" | perturbed loops fail: C1 × 0.6 32.8 %, C1 × 2 62.9 %, R1 × 0.7 28.6 %, a 26 MHz regulator pole 36.8 %; nominal 0.5 %; Kvco ± 8 % passes. Design runs (schematic, 2026-12-23): 9.99, 16.60, 5.39 % at tt, ss, ff against 20 % |
| DR-22 the run's own settledness | `measure.settled_window`: peak within ±20 ps, least-squares drift at most 0.1 ps a cycle, alternation at most 1 ps; `tests/test_settle.py`; the ripple bench's rule (`tests/test_ripple.py`) | the −19 to +19 ps ramp and the ±15 ps alternation fail, a decaying tail passes; design runs: drift −0.024, −0.0018, +0.0012 ps a cycle at tt, ss, ff, alternation 0.000 ps |
| DR-23 named decks | `spur` prints `# deck`, `# run` and `# start` lines and says when a figure is a resolution bound; `ripple` names its deck (the top level's loop, lock detector in); the results table names its run | spur (signoff sim of 41864da): −96.40 dBc measured at ss, ≤ −103.33 and ≤ −104.41 dBc (bounds) at tt and ff; the earlier −95.98 dBc "with the lock detector" is named in docs/failures.md as a design run of the former start |
| DR-24 CPU budget | docs/budget.md (the table, the cut checks, the levers toward 200) and zebra/budget.toml, which `zebra/cost.py` prints each bench's CPU beside, the planted faults' reruns on a line of their own; `tests/test_cost.py` | CI run of 2a88058: 399.7 ngspice CPU-minutes for the benches, 412.5 with the planted fault's reruns, against the 300 bar, and 63 minutes of wall time against 45: both missed; the decks unchanged since the CI run of 56f258f (293.4 and 306.8, 50 minutes) cost 1.41 to 1.53 times their CPU there; levers tried and next in docs/budget.md |
| DR-25 the buffers' line at ff | `floquet.period_mean` carries no exponential across a weight's jump; `jump_phase`; kicks alternate in sign; `tests/test_floquet.py` (a jump beside the cut, the cut on either side) | buffers' line at ff 0.846 to 0.020 ps, ff total 1.237 to 0.903 ps; ss 0.038 to 0.026, total 1.632 ps (design runs of cf74ed4, schematic; estimates from simulated sensitivities and device noise) |
| DR-26 the budget on other oscillators | `floquet._settled_cycle`: the period's drift over the run's second half, which must hold the deck's declared slowest mode twice; each kick judged alone; `tests/cases/ring_rc_bias.spice` and its tests | RC-biased ring: settled period within 1e-4 of a 24 µs transient's, c within 3 % of the ring with its bias held; a 150-period run (0.24 % slow) refused |
| DR-27 ripple after the loop settled | `ripple`: one run a corner from lock, ripple after 26 REF cycles (36 before the CI run of 56f258f; REF's first edge 2 ps ahead of FB's predicted edge, a 32 ns idle run) once the bench's settling rule (least-squares drift over the window and its later half, alternation) holds, three ripple periods, quiet figure from the 15 cycles before; a run that fails the rule fails; `tests/test_ripple.py` | design runs (schematic): 0.988 ps pk-pk at ss −40 °C, 1.411 at ss, 1.077 at tt, 1.785 at tt 125 °C against 5 ps; the ff run with a stand-in of the lock detector was refused by the rule (0.097 ps a cycle after 36 cycles); with the detector in the deck the CI run of d84b87c met the rule and the row at ff (1.086 ps) as at tt (1.080) and ss (1.402); CI run of 56f258f with the 26-cycle pre-roll: 1.062 / 1.361 / 1.007 ps pk-pk at tt / ss / ff, every run passing the rule (the ss, −40 °C end not rerun with the new start) |
| DR-28 spacing at the lock point | `spacing`: one run a seed at the lock point, every seed above 4 GHz or within 5 % of the limit retuned to 4 GHz by its measured Kvco and reported there; `tests/test_spacing.py` | design runs (signoff sim, capacitor stand-ins): 1.824, 1.701, 1.846 ps at tt, ss, ff (seed 17; ff retuned from 1.919); with the real loads 1.824 (tt) and 1.844 (ff) |
| DR-29 the settling run's length | `loop.settle_cycles`: 1.2 times the model's settling time from the same start plus the 16-cycle window | 335, 559, 291 cycles at tt, ss, ff; the transistors settle at 214 and 362 cycles against the model's 220 and 366 (tt, ss) |
| DR-30 temperature ends kept | `pump`, `vreg` and `lockdet` keep both temperature ends at every corner; no row moved into blocks or loop | twelve rejection results and twelve lock-window results a run |
| DR-31 real loads | `vco.ring_circuit`: div16 on TAP0 (reset through the operating point, released with START), tapload on TAP1..7 and the pump on IBN0, as spice/pll.spice has them, in the VCO, regulator, spacing and Floquet decks and the band searches; `tests/test_vco.py`; the ring decks of the VCO and regulator benches and the band searches take div16 cut after its second stage (`vco.DIVIDER_CUT`, stages 3 and 4 named in the deck as left out: they load nothing the ring sees), checked against the whole divider at ff, −40 °C: band and lock frequencies within 1e-6 % (`tests/test_vco.py::test_divider_cut_keeps_the_first_stage_and_its_load`); the spacing and Floquet decks keep the whole divider | against the capacitor stand-ins: band frequencies moved −0.0011 to +0.0019 %, ring current under 0.001 %, lock VTUNE under 0.1 mV (tt, ss, ff; the buffers' inputs are AC-coupled); every ring deck costs about twice the CPU |
| DR-32 spacing for the parts | row phase_spacing_yield: `spacing` prints err_rms_3sigma_ps from the seeds it runs, the larger of the χ² and covariance estimates (`zebra/spacing_yield.py`, datasheet, Results); `tests/test_spacing_yield.py` (a known σ back within its interval, twice the σ told apart, correlated spacings, the larger in either order, a vector not summing to zero, one seed, a missing value) | not met, pending: three design attempts recorded with their split and σ (design failures, Phase spacing over parts), the best at 1.254 ps per-spacing σ at ff against 1.335 today; the present split at ff is 1.21 ps ring and 0.57 ps buffers (linear estimate, design runs of 2026-12-24) |
| DR-33 lock time and the logic's wait | `zebra/loop.py` reads PRESET_CYCLES from rtl/sequencer.sv and counts the sequencer's edges to CP_EN; `tests/test_loop.py::test_lock_time_moves_with_the_logics_preset_wait` (a copy of rtl/ with the wait changed), `tests/test_preset_sequence.py` (Icarus counts the same edges) | the model fails if the measured precharge outlasts the wait; lock time 1.404, 1.852, 1.284 µs at tt, ss, ff in the CI run of 1d42e64 (model) |
| DR-34 agreement figure | model_agreement is the larger of the feature deviations and the rms difference (`benches/loop.py`); `tests/test_agreement.py::test_the_figure_is_the_rms_where_it_exceeds_every_feature` and the reverse; the perturbed-loop tests stand | CI run of 1d42e64: 10.02, 16.57, 5.67 % at tt, ss, ff, set by the features |
| DR-35 restart alone | CONTROL's restart is a strobe that leaves enable and use_preset alone, flagged in STATUS (RESTART_PENDING) while the bias wait runs; cocotb cases restart_alone_keeps_enable and restart_during_bias_wait | logic_bench 0 failures and logic_reset 0 in the CI run of 1d42e64 |
| DR-36 ERRUP and ERRDN crossing | two flops on REF's falling edge in `lock_detector`; the SDC takes both as asynchronous inputs and the flow's corner report lists any other register they reach, which fails the flow bench (`tests/test_flow.py`) | CI run of 1d42e64: 0 violations, setup +0.576 ns, hold +0.016 ns; each input reaches its first flop only (design run of the flow) |
| DR-37 spur bench resolution | the bound is 4/π (reltol·max\|V\| + vntol) from the tolerances the deck ran with; the deck at reltol 1e-5 (6 % more CPU at tt, CPU budget of the sign-off, Spur bench); `tests/test_spur.py` | CI run of 1d42e64: resolution −88.66, −88.42 and −89.20 dBc at tt, ss and ff, every line below it and reported as that bound |
| DR-38 two-tap switch | open: the phsel cell and its bench (spread-spectrum mode), one-tap switches only | not built |
| DR-39 tap mismatch in the steps | open: the phsel bench against the measured taps, and a tap-mismatch line in the model's jitter | not built |
| DR-40 lock rule in the mode | open: the model and the logic's cases with the modulator's displacement taken off | not built |
| DR-41 phase step at the mode's exit | open: the logic keeps SEL at the exit; cocotb and model cases | not built |
| DR-42 the mode's CPU | open: a budget line for the phsel bench (a directed walk) and the mode's loop run as a make target | not built |
| DR-43 behavioural-ring decks not converged | `benches/loop.py` SETTLE_SETTINGS (8 ps at chgtol 1e-18 C, 4 ps behind it) and `benches/spur.py` SETTINGS (50 and 8 ps at 1e-16 C, 4 ps at 1e-18 C), each corner checked against the CI run of 4a71c75 (docs/budget.md, cut checks); longer steps stop at FB's edge (docs/failures.md, Sign-off cost); `tests/test_settle.py`, `tests/test_spur.py` (settings, a stop moves every run on, a stop at the last fails) | design runs of 2026-12-24: settled means -1.817 / -3.620 / -1.783 ps, spur offsets -1.841 / -3.795 / -1.921 ps at 50 ps; signoff sim at tt: lock_tt 1.827 ps, agreement 10.02 %, spur bound -88.66 dBc |
| DR-44 SEL as a binary word | open: SEL Gray-coded and sampled a checked delay after FB; the phsel bench sweeps its change across the sampling edge | not built |
| DR-45 the model's time-domain loop linear | `zebra/loop.py` Control and Transient(control=): Icp(VCTRL) and Kvco(VTUNE) from the control table, re-linearised at each event; `benches/loop.py` measures the table in both modes, the preset from the settling deck's operating point; `tests/test_loop.py` (a flat table is the one-point model; a sagging pump's phase-error integral grows by the flat over the mean current), `tests/test_agreement.py` | signoff sim 2026-12-24 on the same transistor runs: ss 9.07 % (16.54 % at one point), tt 7.61 % (7.56 %) |
| Held band at the window's top | row supply_jitter_held: `ripple_held` at 125 °C in the band found at −40 °C, tt, ss and ff; AC design runs over the whole window | 1.468 / 1.431 / 1.095 ps pk-pk at tt / ss / ff (CI run of 1f24890, schematic); −36.5 dB or better at 125 °C, 0.665 V (AC design runs) |
