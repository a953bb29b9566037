# zebra-octet datasheet

zebra-octet multiplies a 250 MHz reference by 16 and delivers eight phases of 4 GHz, 45° apart. The
ring oscillator runs from VRING, a regulated supply of about 0.47 V made from the lane supply VDDL by a
PMOS header, and the loop tunes the ring by moving the regulator's set point. Figures are from ngspice
on schematic-level transistor netlists with 0.15 fF of estimated wire load on every net, unless they
say model. Nothing has been drawn or extracted.

## Operating conditions

| quantity | value |
|---|---|
| supply VDDL | 0.665 to 0.735 V |
| junction temperature | −40 to 125 °C |
| reference | 250 MHz, VDDL swing |
| output | 4 GHz, eight phases PH0..PH7, 31.25 ps apart, buffered to CK0..CK7 at VDDL swing |
| output load | 5 fF on each CK |
| corners | tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20 %), ff (0.735 V, −40 °C, R and C −20 %) |

## Ports of `pll`

| port | direction | function |
|---|---|---|
| REF | in | 250 MHz reference |
| BAND0..BAND4 | in | coarse band, static; code 0 is the fastest band |
| PRESET | in | high: precharge the loop filter to about VDDL/2 through a low-impedance divider |
| CP_EN | in | low: the detector is held in reset, so UP and DN stay low |
| START | in | high: hold the ring's first stage differential while VRING comes up |
| RSTB | in | low: hold the divider in reset (FB low) |
| CK0..CK7 | out | the eight clock phases |
| FB | out | divided clock, 250 MHz |
| ERRUP, ERRDN | out | set for a reference cycle whose phase error exceeded the lock window (REF early, FB early) |
| VDDL, VSS | supply | lane supply and ground |

## Blocks

Figures are from the design runs of each block's bench at tt (ss, ff); the sign-off run's figures
are in the results table below.

| block | cell | what it is | key figures at tt (ss, ff) |
|---|---|---|---|
| bias | `ibias` | threshold difference of an sram and an slvt device across an ideal resistor, four 10 µA sinks, VSET held by its own regulator and filtered (50 pF) | VSET about 0.466 V; within 0.5 mV of final 87 µs (129, 55) after the supply |
| detector | `pfd` | two dynamic flip-flops with keepers, reset from the outputs, last reset driver a NAND with CP_EN, aligned complements | reset pulse 46.5 ps (60.6, 37.9); UP/UPB skew 1.07 ps (1.38, 1.04) |
| lock window | `lockdet` | UP sampled a window after REF, DN a window after FB, by a copy of the reset path | window 61/63 ps (77/79 at 125 °C, 51/51 at −40 °C) |
| pump | `cp` | current steering, both sources always on, replica servo setting the sink | Icp 104 µA at 0.35 V (88, 130); 98.5 µA at 0.5 V (77.3, 126); mismatch ≤ 0.35 % (0.34, 1.02) over 0.2–0.5 V |
| filter | `lf` | R1 1.024 kΩ with C1 174.6 pF, C2 4.48 pF, R3 1.362 kΩ with C3 1.49 pF; preset divider of 400 Ω legs and a switch across R1 | crossover 3.56 MHz at tt (model) |
| regulator | `vreg` | lvt 60 nm error pair referenced to VDDL, 5700-fin 80 nm PMOS header with mirror ratio 15, a mirror share cancelling the header's output conductance, tuning pairs, 150 pF decoupling | pole 653 MHz (252, 1379) with the ring as load; VDDL to VRING −47.0 dB at 50 MHz (−41.3, −48.9); noise ≤ 2.1 nV/√Hz (2.8, 2.0) over 1–100 MHz |
| ring stage | `vco_stage` | SLVT pseudo-differential inverters (204P/136N fins), 136-fin latch, 5-bit VSS-side bank of 11.9 fF units, 65 fF fixed load, START devices | ring 2.14 mW (1.72, 2.92) at lock |
| buffer | `buf` | AC-coupled inverter self-biased by 300 kΩ, driver for 5 fF | delay 11.5 ps (14.6, 9.1) |
| divider stage | `div2` | TSPC divide-by-two with reset and weak rvt keepers on its dynamic nodes | div16 delay 52.4 ps (65.7, 44.1); counts exactly from 1.06 to 9.6 GHz |
| tap load | `tapload` | the five clocked gates of a div2 input, on the seven unused taps | |

The tuning curves at tt, 25 °C, are in `plots/vco_tuning_tt.png`; the lock transient of both runs of
the split at tt in `plots/lock_transient_tt.png`; the phase noise by source at ss (an estimate from
simulated sensitivities and device noise) in `plots/phase_noise_ss.png`.

## Start-up and calibration

The logic (`rtl/`, top `zebra_logic`) runs from REF. After reset it waits for the bias (136 µs,
covering VSET's 129 µs at ss), holds START while VRING comes up, precharges the filter with PRESET
and CP_EN low (600 ns, covering 436 ns at ss), releases the divider and checks the ring in band 0:
the FB count over 256 reference cycles must reach half the reference count, with three tries before
RING_DEAD. The band search takes five binary steps and a sixth window that counts the final code
against its neighbour; each step waits 384 ns for the band bits (154 ns measured at ss). CAL_FAIL is
judged on the chosen band's own count (19 counts of 256); on CAL_FAIL the band is held and the pump
never turns on. The loop then closes (PRESET low, CP_EN high). LOCK rises after 64 reference cycles
with ERRUP and ERRDN clear and a 64-cycle count within ±1, and falls on 4 errored cycles out of 16
or a count off by 2 or more. A preset band skips the search.

## Registers

| address | register | fields (reset value) |
|---|---|---|
| 0 | CONTROL | enable (1), restart (write 1, reads 0), use_preset (0) |
| 1 | PRESET_BAND | band [4:0] (16) |
| 2 | STATUS | LOCK, CAL_DONE, CAL_FAIL, RING_DEAD in bits 0 to 3; band found in bits 12:8 (read only) |
| 3 | LOCK_WINDOW | clear cycles [7:0] (64), errored-of-16 limit [12:8] (4) |
| 4 | LOCK_COUNT | count window [9:0] (64 cycles) |

## Results

<!-- results: begin -->
Generated by `zebra/results.py` from the CI run of commit a1fdfa9 on 2026-12-22 (`.ci/run` on a clean clone: `signoff run signoff/zebra.toml`, 15 of 23 spec items met, 55 minutes wall and 305 CPU minutes on 8 cores) (verdict OPEN).

| row | limit | values by corner | status | from |
|---|---|---|---|---|
| band_low | ≤ 3.6 GHz | 1.687 (tt temp=-40), 1.58 (tt temp=125), 1.139 (ss temp=-40), 1.057 (ss temp=125), 2.554 (ff temp=-40), 2.394 (ff temp=125) | met | transistors (schematic) |
| band_high | ≥ 4.4 GHz | 7.311 (tt temp=-40), 6.686 (tt temp=125), 5.538 (ss temp=-40), 5.034 (ss temp=125), 9.585 (ff temp=-40), 8.774 (ff temp=125) | met | transistors (schematic) |
| band_overlap | ≥ 10 % | 81.03 (tt temp=-40), 78.95 (tt temp=125), 71.5 (ss temp=-40), 71.31 (ss temp=125), 88.51 (ff temp=-40), 87.36 (ff temp=125) | met | transistors (schematic) |
| band_drift_room | ≥ 3 % | 11.89 (tt temp=-40), 11.45 (tt temp=125), 10.33 (ss temp=-40), 10.18 (ss temp=125), 12.25 (ff temp=-40), 12.57 (ff temp=125) | met | transistors (schematic) |
| ring_startup | ≤ 0 | 0 (tt temp=-40), 0 (tt temp=125), 0 (ss temp=-40), 0 (ss temp=125), 0 (ff temp=-40), 0 (ff temp=125) | met | transistors (schematic) |
| jitter | ≤ 4 ps rms | 1.63 (ss) | met | model |
| jitter_stretch | ≤ 3 ps rms | 1.63 (ss) | met (stretch, gates nothing) | model |
| supply_jitter | ≤ 5 ps pk-pk | none | missed; pending: the ripple bench (whole loop in lock with 10 mV of 50 MHz on VDDL) is not built yet; the regulator alone rejects VDDL ripple by 41.3 dB or more at 50 MHz with the ring as load (vreg bench) | none |
| phase_spacing | ≤ 2 ps rms | none | missed; pending: the spacing bench (ring and buffers, fixed-seed 10 mV offsets) is not built yet | none |
| ref_spur | ≤ -35 dBc | none | missed; pending: the spur bench (detector, pump and filter in lock with the VCO gain) is not built yet | none |
| power | ≤ 20 mW | 8.208 (tt) | met | transistors (schematic) |
| bandwidth_low | ≥ 4 MHz | 5.534 (tt), 6.298 (ss), 5.007 (ff) | met | model |
| bandwidth_high | ≤ 8 MHz | 5.534 (tt), 6.298 (ss), 5.007 (ff) | met | model |
| phase_margin | ≥ 55 deg | 62.92 (tt), 61.76 (ss), 58.63 (ff) | met | model |
| lock_time | ≤ 2 us | 1.151 (tt), 1.805 (ss), 0.893 (ff) | met | model |
| lock_tt | ≤ 20 ps | 0.175 (tt) | met | transistors (schematic) |
| lock_all | ≤ 20 ps | 2.951 (ss), 0.175 (tt) | could not run at every corner; pending: met at tt (0.175 ps) and ss (2.95 ps) in the split's settling run of the CI run; at ff that run stops in ngspice ("timestep too small" at node ref, the detector at a REF edge, 64 ns in) at 4 and 2 ps steps, so ff gives no figure; one attempt (smaller steps) | transistors (schematic) |
| model_agreement | ≤ 20 % | 30.94 (ss), 20.14 (tt) | could not run at every corner; pending: missed: 20.14 % at tt and 30.94 % at ss in the CI run (best figure 20.14 %), none at ff where the bench stops in the settling run; the whole transistor loop undershoots about half as much as the model at tt and not at all at ss; attempts: the filter re-fitted twice to the measured Kvco, the model given the measured regulator pole and Icp and Kvco over the control window; the regulator's slewing under large VTUNE steps, which the model's single pole does not carry, is the suspect, not yet shown | transistors (schematic) |
| logic_bench | ≤ 0 | 0 (tt) | met | logic around the model |
| logic_reset | ≤ 0 | 0 (tt) | met | logic around the model |
| flow_violations | ≤ 0 | none | missed; pending: the logic's OpenROAD flow script is not built yet | none |
| flow_setup | ≥ 0 ns | none | missed; pending: the logic's OpenROAD flow script is not built yet | none |
| flow_hold | ≥ 0 ns | none | missed; pending: the logic's OpenROAD flow script is not built yet | none |
| band_hold | ≥ 0 % | 5.665 (tt temp=-40), 7.066 (tt temp=125), 0.7543 (ss temp=-40), 2.048 (ss temp=125), 3.349 (ff temp=-40), 5.675 (ff temp=125) | met | transistors (schematic) |
<!-- results: end -->

## Crossings of the ranges

Each block's shortest bench, run once outside CI at the crossings of process, temperature, supply and
passive spread that the corners of the sign-off leave out.

<!-- crossings: begin -->
<!-- crossings: end -->
