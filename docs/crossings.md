# Crossings of the specification's ranges

This page is written by `make crossings` (benches/crossings.py); do not edit it by hand. Each block's shortest bench runs once, on transistors (schematic netlists), at the crossings of process, temperature, supply and passives that the signoff corners tt, ss and ff leave out. A figure is shown beside its limit (a row of the specification) or its plan value (a section of the zebra-octet architecture or the design review); a figure outside it is marked *miss*. A cell reads failed where the bench stopped before printing that figure, and not run where the block was not asked for at that crossing.

| crossing | devices | temperature | supply | passives |
|---|---|---|---|---|
| ss_cold | ss | -40 C | 0.665 V | R x1.2, C x1.2 |
| ff_hot_low | ff | 125 C | 0.665 V | R x0.8, C x0.8 |
| ss_passives_low | ss | 125 C | 0.665 V | R x0.8, C x0.8 |
| ff_passives_high | ff | -40 C | 0.735 V | R x1.2, C x1.2 |

## vco

Ring through vreg and ibias: lock band, lock point and start-up. Bench: composed from benches/vco.py's functions (its own main sweeps all 32 bands and both temperature ends).

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| band that holds 4 GHz | 4 | 18 | 6 | 12 |  |
| room for 4 GHz in that band (%) | 9.297 | 10.26 | 11.6 | 9.135 | >= 3 (specification, band_drift_room) |
| VTUNE at 4 GHz (V) | 0.3693 | 0.3573 | 0.335 | 0.3502 | 0.2 to 0.5 (architecture, Loop: control window) |
| Kvco at lock (GHz/V) | 2.576 | 3.024 *miss* | 3.456 *miss* | 2.402 | 2 to 3 (architecture, Loop: 2.5 GHz/V +-20 %) |
| VRING at lock (V) | 0.4986 | 0.4843 | 0.4791 | 0.4909 |  |
| ring current (mA) | 4.545 | 7.336 | 4.364 | 7.093 |  |
| VRING ramps (10 ns, 10 us) without a start | 0 | 0 | 0 | 0 | <= 0 (specification, ring_startup) |
| supply ramps through vreg without a start | failed | failed | failed | failed | <= 0 (specification, ring_startup) |
| VRING within 0.2 mV after START's release (ns) | 1.078 | 1.563 | 1.829 | 1.317 |  |
| ring power (mW) | 2.265 | 3.552 | 2.091 | 3.484 | <= 3.9 (architecture, Budgets: ring 3 mW, +30 %) |

## vreg

Regulator and bias with the ring fitted at its lock band as load. Bench: its own main at the header's temperature.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| VRING at VMID (V) | 0.4944 | 0.4819 | 0.4844 | 0.4909 |  |
| tuning gain k at VMID | 0.2162 | 0.3257 *miss* | 0.361 *miss* | 0.2031 | 0.2 to 0.3 (architecture, Loop: k 0.25 +-20 %) |
| k at VTUNE 0.2 V | 0.2617 | 0.2377 | 0.2718 | 0.1883 |  |
| k at VTUNE 0.5 V | 0.2868 | 0.3269 | 0.3569 | 0.2754 |  |
| tuning bandwidth (MHz) | 494 | 559.5 | 378.9 | 699.9 | >= 152 (architecture, Blocks and ports: 40 fc) |
| VDDL to VRING at 50 MHz, running ring (dB) | -39.28 | -41.16 | -32.18 *miss* | -45.73 | <= -36 (architecture, Blocks and ports: vreg) |
| header gate beyond 0.2 V below VDDL (V) | 0.07122 | 0.003901 | -0.000367 *miss* | 0.07107 | >= 0 (architecture, Blocks and ports: vreg) |
| least header VSD (V) | 0.1325 | 0.1331 | 0.1237 | 0.211 |  |
| VRING noise, 1-100 MHz (nV/rtHz) | 1.583 | 3.28 | 3.299 | 1.59 | <= 5 (architecture, Blocks and ports: vreg) |
| amplifier current (mA) | 4.877 | 8.342 | 7.351 | 5.491 |  |
| bias current after start-up (uA) | 8.014 | 12.78 | 12.11 | 8.531 |  |

## divider

The divider (div16) through its tap buffer at the band ends and at 4 GHz. Bench: composed from benches/clock.py's divider_range and measure_divider (its own main runs the buffer too and prints no `=`).

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| slowest band end (GHz) | 1.255 | 2.55 | 1.599 | 1.978 | <= 3.6 (specification, band_low) |
| fastest band end (GHz) | 5.858 | 9.02 | 6.339 | 8.401 | >= 4.4 (specification, band_high) |
| miscounted FB periods, slowest end | 0 | 9 *miss* | 10 *miss* | 0 | <= 0 (design review, DR-17) |
| miscounted FB periods, fastest end | 0 | 0 | 0 | 0 | <= 0 (design review, DR-17) |
| div16 delay at 4 GHz (ps) | 58.05 | 49.8 | 64.71 | 43.03 |  |
| ratio 16 and reset at 4 GHz | 1 | 1 | 1 | 1 | 1 (architecture, Loop: N = 16) |

## pump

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

## lockdet

Lock window beside the detector, pump as load. Bench: composed from benches/lockdet.py's measure_window (its own main runs both temperature ends).

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| window, REF leading (ps) | 65 | 61 | 77 | 51 | 40 to 80 (architecture, Blocks and ports: lockdet) |
| window, FB leading (ps) | 69 | 63 | 79 | 53 | 40 to 80 (architecture, Blocks and ports: lockdet) |
| flag valid after its edge (ps) | 158.8 | 143.3 | 182.1 | 116.3 | <= 2000 (read at REF's falling edge) |
| earliest flag change after its edge (ps) | 152.9 | 140.6 | 179.1 | 115 |  |

## lf_preset

Filter preset from empty and leakage with PRESET low. Bench: its own main.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| VTUNE after preset (V) | failed | failed | 0.328 | failed | 0.2 to 0.5 (architecture, Loop: control window) |
| preset to within 1 mV (ns) | failed | failed | 270.1 | failed | <= 700 (architecture, Budgets: precharge) |
| preset time constant (ns) | failed | failed | 36.36 | failed | <= 250 (architecture, Blocks and ports: lf) |
| leakage into VCTRL at 0.2 V (nA) | failed | failed | 51.7 | failed |  |
| leakage into VCTRL at 0.5 V (nA) | failed | failed | 34.11 | failed |  |
| static offset from leakage (ps) | failed | failed | 1.654 | failed |  |

## split

The split's settling run: detector, lock window, pump, filter, regulator and bias as transistors, ring and divider fitted at the crossing. Bench: composed from benches/loop.py's block figures and settling run (loop.py has no mode for the split alone); run only with --block split.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit or plan |
|---|---|---|---|---|---|
| closed-loop bandwidth, model from the block figures (MHz) | not run | not run | 6.715 | not run | 4 to 8 (specification, bandwidth_low and bandwidth_high) |
| phase margin, model (deg) | not run | not run | 60.46 | not run | >= 55 (specification, phase_margin) |
| lock time from a preset band, model (us) | not run | not run | 0.742 | not run | <= 2 (specification, lock_time) |
| largest phase error, settled window (ps) | not run | not run | 2.859 | not run | <= 20 (specification, lock_all) |
| settled by the settling rule | not run | not run | 1 | not run | 1 (architecture, Verification plan: settling rule) |
| lock time from the command, split run (us) | not run | not run | 0.75 | not run | <= 2 (architecture, Budgets: lock) |
| the model's lock time from the same start (us) | not run | not run | 0.734 | not run |  |
| static phase offset (ps) | not run | not run | -2.782 | not run |  |
| CPU time of the settling run (s) | not run | not run | 1534 | not run |  |

## What stopped or missed

- lf_preset at ff_passives_high stopped: crashed (exit 1): zebra.spice.SimulationError: ngspice exited 1 on build/crossings/ff_passives_high/lf_preset/refdeck/lf_preset.sp; see lf_preset.log (ngspice: time step too small at node preset_mid, 3.02 ns); figures missing: preset_v, preset_settle_ns, preset_tau_ns, leak_na_0v2, leak_na_0v5, leak_offset_ps
- lf_preset at ff_hot_low stopped: crashed (exit 1): zebra.spice.SimulationError: ngspice exited 1 on build/crossings/ff_hot_low/lf_preset/refdeck/lf_preset.sp; see lf_preset.log (ngspice: time step too small at node preset_mid, 1.02 ns); figures missing: preset_v, preset_settle_ns, preset_tau_ns, leak_na_0v2, leak_na_0v5, leak_offset_ps
- lf_preset at ss_cold stopped: crashed (exit 1): zebra.spice.SimulationError: ngspice exited 1 on build/crossings/ss_cold/lf_preset/refdeck/lf_preset.sp; see lf_preset.log (ngspice: time step too small at node preset_mid, 1.02 ns); figures missing: preset_v, preset_settle_ns, preset_tau_ns, leak_na_0v2, leak_na_0v5, leak_offset_ps
- vco at ff_passives_high stopped: crashed (exit 1): stopped: supply ramps through vreg: ngspice exited 1 on build/crossings/ff_passives_high/vco/vco/regstart_1em08.sp; see regstart_1em08.log (ngspice: time step too small at node start, 1855.42 ns); figures missing: regulated_start_failures
- vco at ss_passives_low stopped: crashed (exit 1): stopped: supply ramps through vreg: ngspice exited 1 on build/crossings/ss_passives_low/vco/vco/regstart_1em08.sp; see regstart_1em08.log (ngspice: time step too small at node start, 48010.00 ns); figures missing: regulated_start_failures
- vco at ff_hot_low stopped: crashed (exit 1): stopped: supply ramps through vreg: ngspice exited 1 on build/crossings/ff_hot_low/vco/vco/regstart_1em08.sp; see regstart_1em08.log (ngspice: time step too small at node start, 48010.00 ns); figures missing: regulated_start_failures
- vco at ss_cold stopped: crashed (exit 1): stopped: supply ramps through vreg: ngspice exited 1 on build/crossings/ss_cold/vco/vco/regstart_1em08.sp; see regstart_1em08.log (ngspice: time step too small at node start, 31.51 ns); figures missing: regulated_start_failures
- vco at ff_hot_low: Kvco at lock (GHz/V) is 3.024, against 2 to 3 (architecture, Loop: 2.5 GHz/V +-20 %).
- vco at ss_passives_low: Kvco at lock (GHz/V) is 3.456, against 2 to 3 (architecture, Loop: 2.5 GHz/V +-20 %).
- vreg at ff_hot_low: tuning gain k at VMID is 0.3257, against 0.2 to 0.3 (architecture, Loop: k 0.25 +-20 %).
- vreg at ss_passives_low: tuning gain k at VMID is 0.361, against 0.2 to 0.3 (architecture, Loop: k 0.25 +-20 %).
- vreg at ss_passives_low: VDDL to VRING at 50 MHz, running ring (dB) is -32.18, against <= -36 (architecture, Blocks and ports: vreg).
- vreg at ss_passives_low: header gate beyond 0.2 V below VDDL (V) is -0.000367, against >= 0 (architecture, Blocks and ports: vreg).
- divider at ff_hot_low: miscounted FB periods, slowest end is 9, against <= 0 (design review, DR-17).
- divider at ss_passives_low: miscounted FB periods, slowest end is 10, against <= 0 (design review, DR-17).

## Cost

The default set (vco, vreg, divider, pump, lockdet, lf_preset) took 59.2 CPU minutes, 2 runs at once, each ngspice on one thread. The runs asked for by name (split) took 34.5 more.

| block | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| vco | 2.7 min | 2.7 min | 2.6 min | 2.8 min |
| vreg | 1.9 min | 1.9 min | 1.7 min | 1.9 min |
| divider | 1.9 min | 1.5 min | 1.4 min | 1.4 min |
| pump | 2.7 min | 1.4 min | 1.5 min | 3.7 min |
| lockdet | 7.7 min | 3.6 min | 4.1 min | 8.9 min |
| lf_preset | 0.0 min | 0.0 min | 1.2 min | 0.0 min |
| split | not run | not run | 34.5 min | not run |
