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
| lock window | `lockdet` | UP sampled a window after REF, DN a window after FB, by a static master-slave latch clocked through four loaded inverters (56 FinFETs) | window 59/61 ps at tt, 25 °C (69/71 at ss, 125 °C; 53/55 at ff, −40 °C; lockdet bench and measure_window, schematic) |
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
Generated by `zebra/results.py` from the CI run of commit b36a4b7 on 2026-12-23 (.ci/run on a clean clone with an empty HOME: signoff run signoff/zebra.toml, 43 minutes wall, 314.7 ngspice CPU minutes on 8 cores) (verdict OPEN).

| row | limit | values by corner | status | from |
|---|---|---|---|---|
| band_low | ≤ 3.6 GHz | 1.687 (tt temp=-40), 1.58 (tt temp=125), 1.138 (ss temp=-40), 1.057 (ss temp=125), 2.554 (ff temp=-40), 2.394 (ff temp=125) | met | transistors (schematic) |
| band_high | ≥ 4.4 GHz | 7.312 (tt temp=-40), 6.687 (tt temp=125), 5.538 (ss temp=-40), 5.035 (ss temp=125), 9.586 (ff temp=-40), 8.774 (ff temp=125) | met | transistors (schematic) |
| band_overlap | ≥ 10 % | 81 (tt temp=-40), 78.88 (tt temp=125), 71.46 (ss temp=-40), 71.28 (ss temp=125), 88.5 (ff temp=-40), 87.34 (ff temp=125) | met | transistors (schematic) |
| band_drift_room | ≥ 3 % | 11.87 (tt temp=-40), 11.46 (tt temp=125), 10.34 (ss temp=-40), 10.17 (ss temp=125), 12.25 (ff temp=-40), 12.56 (ff temp=125) | met | transistors (schematic) |
| ring_startup | ≤ 0 | 0 (tt temp=-40), 0 (tt temp=125), 0 (ss temp=-40), 0 (ss temp=125), 0 (ff temp=-40), 0 (ff temp=125) | met | transistors (schematic) |
| jitter | ≤ 4 ps rms | 1.633 (ss) | met | model |
| jitter_stretch | ≤ 3 ps rms | 1.633 (ss) | met (stretch, gates nothing) | model |
| supply_jitter | ≤ 5 ps pk-pk | 1.08 (tt), 1.402 (ss), 1.086 (ff) | met | transistors (schematic) |
| phase_spacing | ≤ 2 ps rms | 1.824 (tt), 1.702 (ss), 1.844 (ff) | met | transistors (schematic) |
| ref_spur | ≤ -35 dBc | -103.33 (tt), -96.41 (ss), -104.41 (ff) | met | transistors (schematic) |
| power | ≤ 20 mW | 8.212 (tt) | met | transistors (schematic) |
| bandwidth_low | ≥ 4 MHz | 5.535 (tt), 6.294 (ss), 5.006 (ff) | met | model |
| bandwidth_high | ≤ 8 MHz | 5.535 (tt), 6.294 (ss), 5.006 (ff) | met | model |
| phase_margin | ≥ 55 deg | 62.92 (tt), 61.77 (ss), 58.62 (ff) | met | model |
| lock_time | ≤ 2 us | 1.151 (tt), 1.805 (ss), 0.893 (ff) | met | model |
| lock_tt | ≤ 20 ps | 1.485 (tt) | met | transistors (schematic) |
| lock_all | ≤ 20 ps | 1.485 (tt), 3.606 (ss), 1.793 (ff) | met | transistors (schematic) |
| model_agreement | ≤ 20 % | 10.02 (tt), 16.57 (ss), 5.35 (ff) | met | transistors (schematic) |
| logic_bench | ≤ 0 | 0 (tt) | met | logic around the model |
| logic_reset | ≤ 0 | 0 (tt) | met | logic around the model |
| flow_violations | ≤ 0 | none | missed; pending: the logic's OpenROAD flow script is not built yet | none |
| flow_setup | ≥ 0 ns | none | missed; pending: the logic's OpenROAD flow script is not built yet | none |
| flow_hold | ≥ 0 ns | none | missed; pending: the logic's OpenROAD flow script is not built yet | none |
| band_hold | ≥ 0 % | 5.679 (tt temp=-40), 7.05 (tt temp=125), 0.768 (ss temp=-40), 2.033 (ss temp=125), 3.354 (ff temp=-40), 5.662 (ff temp=125) | met | transistors (schematic) |
| lock_window_up_cold | 40 to 80 ps | 55 (tt), 61 (ss), 53 (ff) | met | transistors (schematic) |
| lock_window_up_hot | 40 to 80 ps | 63 (tt), 69 (ss), 59 (ff) | met | transistors (schematic) |
| lock_window_dn_cold | 40 to 80 ps | 57 (tt), 63 (ss), 55 (ff) | met | transistors (schematic) |
| lock_window_dn_hot | 40 to 80 ps | 65 (tt), 71 (ss), 61 (ff) | met | transistors (schematic) |
| vreg_rejection_cold | ≤ -36 dB | -49.05 (tt), -47.04 (ss), -48.86 (ff) | met | transistors (schematic) |
| vreg_rejection_hot | ≤ -36 dB | -42.36 (tt), -41.35 (ss), -43.29 (ff) | met | transistors (schematic) |
| detector_sign | ≤ 0 | 0 (tt), 0 (ss), 0 (ff) | met | transistors (schematic) |
<!-- results: end -->

## Crossings of the ranges

Each block's shortest bench, run once outside CI at the crossings of process, temperature, supply and
passive spread that the corners of the sign-off leave out.

<!-- crossings: begin -->
This section is written by `make crossings` (benches/crossings.py); do not edit it by hand. Each block's shortest bench runs once, on transistors (schematic netlists), at the crossings of process, temperature, supply and passives that the signoff corners tt, ss and ff leave out. A figure is shown beside its limit (a row of the specification) or its plan value (a section of the zebra-octet architecture or the design review); a figure outside it is marked *miss*. A cell reads failed where the bench stopped before printing that figure, and not run where the block was not asked for at that crossing.

| crossing | devices | temperature | supply | passives |
|---|---|---|---|---|
| ss_cold | ss | -40 C | 0.665 V | R x1.2, C x1.2 |
| ff_hot_low | ff | 125 C | 0.665 V | R x0.8, C x0.8 |
| ss_passives_low | ss | 125 C | 0.665 V | R x0.8, C x0.8 |
| ff_passives_high | ff | -40 C | 0.735 V | R x1.2, C x1.2 |

### vco

Ring through vreg and ibias: lock band, lock point and start-up. Bench: composed from benches/vco.py's functions (its own main sweeps all 32 bands and both temperature ends).

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| band that holds 4 GHz | 3 | 16 | 5 | 10 |  |
| room for 4 GHz in that band (%) | 10.33 | 12.7 | 13.21 | 12.15 | >= 3 (specification, band_drift_room) |
| VTUNE at 4 GHz (V) | 0.3793 | 0.3465 | 0.3357 | 0.3377 | 0.2 to 0.5 (architecture, Loop: control window) |
| Kvco at lock (GHz/V) | 3.065 *miss* | 3.404 *miss* | 3.829 *miss* | 2.805 | 2 to 3 (architecture, Loop: 2.5 GHz/V +-20 %) |
| VRING at lock (V) | 0.4771 | 0.4601 | 0.4594 | 0.4645 |  |
| ring current (mA) | 3.996 | 6.533 | 3.961 | 6.059 |  |
| VRING ramps (10 ns, 10 us) without a start | 0 | 0 | 0 | 0 | <= 0 (specification, ring_startup) |
| supply ramps through vreg without a start | 0 | 0 | 0 | 0 | <= 0 (specification, ring_startup) |
| VRING within 0.2 mV after START's release (ns) | 0.83 | 1.565 | 1.83 | 1.319 |  |
| ring power (mW) | 1.909 | 3.005 | 1.818 | 2.813 | <= 3.9 (architecture, Budgets: ring 3 mW, +30 %) |

### vreg

Regulator and bias with the ring fitted at its lock band as load. Bench: its own main at the header's temperature.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| VRING at VMID (V) | 0.4705 | 0.4612 | 0.4646 | 0.4669 |  |
| tuning gain k at VMID | 0.2198 | 0.3315 *miss* | 0.3697 *miss* | 0.2024 | 0.2 to 0.3 (architecture, Loop: k 0.25 +-20 %) |
| k at VTUNE 0.2 V | 0.2895 | 0.2727 | 0.3078 | 0.2499 |  |
| k at VTUNE 0.5 V | 0.262 | 0.3382 | 0.3522 | 0.2857 |  |
| tuning bandwidth (MHz) | 531.4 | 599.5 | 388.2 | 756.8 | >= 152 (architecture, Blocks and ports: 40 fc) |
| VDDL to VRING at 50 MHz, running ring (dB) | -47.08 | -39.95 | -38.52 | -46.66 | <= -36 (architecture, Blocks and ports: vreg) |
| header gate beyond 0.2 V below VDDL (V) | 0.06872 | 0.002978 | -0.001341 *miss* | 0.06899 | >= 0 (architecture, Blocks and ports: vreg) |
| least header VSD (V) | 0.1548 | 0.1517 | 0.1422 | 0.2328 |  |
| VRING noise, 1-100 MHz (nV/rtHz) | 1.536 | 3.119 | 3.196 | 1.449 | <= 5 (architecture, Blocks and ports: vreg) |
| amplifier current (mA) | 4.789 | 8.243 | 7.208 | 5.429 |  |
| bias current after start-up (uA) | 8.014 | 12.78 | 12.11 | 8.531 |  |

### divider

The divider (div16) through its tap buffer at the band ends and at 4 GHz. Bench: composed from benches/clock.py's divider_range and measure_divider (its own main runs the buffer too and prints no `=`).

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| slowest band end (GHz) | 1.139 | 2.38 | 1.492 | 1.798 | <= 3.6 (specification, band_low) |
| fastest band end (GHz) | 5.539 | 8.718 | 6.124 | 7.963 | >= 4.4 (specification, band_high) |
| miscounted FB periods, slowest end | 0 | 0 | 0 | 0 | <= 0 (design review, DR-17) |
| miscounted FB periods, fastest end | 0 | 0 | 0 | 0 | <= 0 (design review, DR-17) |
| div16 delay at 4 GHz (ps) | 57.61 | 52.15 | 65.73 | 44.09 |  |
| ratio 16 and reset at 4 GHz | 1 | 1 | 1 | 1 | 1 (architecture, Loop: N = 16) |

### pump

Detector idle with CP_EN low, pump currents over the control window. Bench: composed from benches/pump.py's functions (--quick still runs both temperature ends and the lock voltage alone).

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| UP while CP_EN is low (mV) | 2.312 | 2.519 | 2.304 | 3.041 |  |
| DN while CP_EN is low (mV) | 2.565 | 3.057 | 2.569 | 3.566 |  |
| pump charge while CP_EN is low (fC) | -0 | 0.0033 | 0.0058 | -0 |  |
| UP pulse for 1 ns error after CP_EN (ps) | 1052 | 1047 | 1061 | 1038 | 1000 to 1300 (the bench's own bound) |
| Icp up at VCTRL 0.2 V (uA) | 85.06 | 137 | 131.2 | 89.28 |  |
| Icp down at VCTRL 0.2 V (uA) | 84.94 | 135.8 | 130.3 | 89.09 |  |
| Icp up at VCTRL 0.35 V (uA) | 83.74 | 133 | 126 | 88.11 |  |
| Icp down at VCTRL 0.35 V (uA) | 83.55 | 131.8 | 125.3 | 87.8 |  |
| Icp up at VCTRL 0.5 V (uA) | 78.88 | 117.8 | 104.2 | 85.48 |  |
| Icp down at VCTRL 0.5 V (uA) | 78.76 | 117.6 | 104.6 | 85.15 |  |
| worst up/down mismatch over 0.2-0.5 V (%) | 0.237 | 0.943 | 0.702 | 0.396 | <= 2 (architecture, Blocks and ports: cp) |

### lockdet

Lock window beside the detector, pump as load. Bench: composed from benches/lockdet.py's measure_window (its own main runs both temperature ends).

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| window, REF leading (ps) | 65 | 61 | 77 | 51 | 40 to 80 (architecture, Blocks and ports: lockdet) |
| window, FB leading (ps) | 69 | 63 | 79 | 53 | 40 to 80 (architecture, Blocks and ports: lockdet) |
| flag valid after its edge (ps) | 158.8 | 143.3 | 182.1 | 116.3 | <= 2000 (read at REF's falling edge) |
| earliest flag change after its edge (ps) | 152.9 | 140.6 | 179.1 | 115 |  |

### lf_preset

Filter preset from empty and leakage with PRESET low. Bench: its own main.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| VTUNE after preset (V) | 0.3335 | 0.3345 | 0.328 | 0.3707 | 0.2 to 0.5 (architecture, Loop: control window) |
| preset to within 1 mV (ns) | 510 | 244.2 | 321.3 | 425.7 | <= 700 (architecture, Budgets: precharge) |
| preset time constant (ns) | 71.23 | 34.1 | 43.28 | 63.92 | <= 250 (architecture, Blocks and ports: lf) |
| leakage into VCTRL at 0.2 V (nA) | 0.001266 | 79.78 | 51.7 | -0.0004351 |  |
| leakage into VCTRL at 0.5 V (nA) | -0.2074 | 42.37 | 34.11 | -0.4142 |  |
| static offset from leakage (ps) | 0.009953 | 2.553 | 1.654 | 0.01988 |  |

### What stopped or missed

- vco at ss_cold: Kvco at lock (GHz/V) is 3.065, against 2 to 3 (architecture, Loop: 2.5 GHz/V +-20 %).
- vco at ff_hot_low: Kvco at lock (GHz/V) is 3.404, against 2 to 3 (architecture, Loop: 2.5 GHz/V +-20 %).
- vco at ss_passives_low: Kvco at lock (GHz/V) is 3.829, against 2 to 3 (architecture, Loop: 2.5 GHz/V +-20 %).
- vreg at ff_hot_low: tuning gain k at VMID is 0.3315, against 0.2 to 0.3 (architecture, Loop: k 0.25 +-20 %).
- vreg at ss_passives_low: tuning gain k at VMID is 0.3697, against 0.2 to 0.3 (architecture, Loop: k 0.25 +-20 %).
- vreg at ss_passives_low: header gate beyond 0.2 V below VDDL (V) is -0.001341, against >= 0 (architecture, Blocks and ports: vreg).

### Cost

The default set (vco, vreg, divider, pump, lockdet, lf_preset) took 75.8 CPU minutes, 2 runs at once, each ngspice on one thread.

| block | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| vco | 2.8 min | 2.4 min | 2.2 min | 2.8 min |
| vreg | 2.3 min | 2.2 min | 1.8 min | 2.5 min |
| divider | 2.5 min | 1.8 min | 2.3 min | 2.2 min |
| pump | 2.9 min | 1.6 min | 1.6 min | 2.8 min |
| lockdet | 7.3 min | 4.2 min | 3.6 min | 8.9 min |
| lf_preset | 4.8 min | 5.0 min | 0.7 min | 4.8 min |
<!-- crossings: end -->
