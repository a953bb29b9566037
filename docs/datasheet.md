# zebra-octet datasheet

zebra-octet multiplies a 250 MHz reference by 16 and delivers eight phases of 4 GHz, 45° apart. The
ring oscillator runs from VRING, a regulated supply of about 0.5 V made from the lane supply VDDL by a
PMOS header, and the loop tunes the ring by moving the regulator's set point. All figures here are
from ngspice on schematic-level transistor netlists with 0.15 fF of estimated wire load on every net,
unless they say model. Nothing has been drawn or extracted.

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
| START | in | high: hold the ring's first stage differential while VRING comes up |
| RSTB | in | low: hold the divider in reset (FB low) |
| CK0..CK7 | out | the eight clock phases |
| FB | out | divided clock, 250 MHz |
| VDDL, VSS | supply | lane supply and ground |

## Blocks

| block | cell | what it is | key figures at tt (ss, ff) |
|---|---|---|---|
| bias | `ibias` | threshold difference of an sram and an slvt device across an ideal resistor, four 10 µA sinks, VSET held by its own regulator and filtered to 32 kHz | Ib 10.0 µA (8.47, 12.53); VSET 0.4947 V (0.4934, 0.4964), within 0.492–0.503 V over both temperature and supply ends |
| detector | `pfd` | two dynamic flip-flops with keepers, reset from the outputs through four gates, aligned complements | reset pulse 43.9 ps (57.2, 35.7); UP/UPB skew 0.80 ps (1.20, 0.52) |
| pump | `cp` | current steering, both sources always on, replica servo setting the sink | Icp 104 µA at 0.35 V (88, 130); up/down mismatch 0.35 % (0.34, 1.02) over 0.2–0.5 V |
| filter | `lf` | R1 1.31 kΩ with C1 135 pF, C2 3.46 pF, R3 1.74 kΩ with C3 1.16 pF; preset divider of 400 Ω legs and a switch across R1 | preset to 1 mV in 325 ns (436 ns at ss, `blocks`) |
| regulator | `vreg` | NMOS error pair referenced to VDDL, 2000-fin PMOS header at 40 nm, five threshold-offset tuning pairs, 100 pF decoupling | k 0.244 at VMID (0.302, 0.206); tuning bandwidth 682 MHz (211, 1483) with a 250 Ω stand-in load; VDDL to VRING −48 dB at 50 MHz (−32.7, −60.4) |
| ring stage | `vco_stage` | SLVT pseudo-differential inverters (12P/8N fins), 8-fin latch, 5-bit VSS-side bank of 0.7 fF units, START devices | see the VCO table |
| buffer | `buf` | 8 fF coupling, inverter self-biased by 300 kΩ, driver for 5 fF | delay 11.5 ps (14.6, 9.1); single-device offset sigma 0.48 ps |
| divider stage | `div2` | TSPC divide-by-two with reset and keeper | div16 delay 52 ps (64.6, 43.0) |
| tap load | `tapload` | the four clocked gates of a div2 input, on the seven unused taps | |

## Oscillator (bench `vco`)

| figure | tt −40 °C | tt 125 °C | ss 125 °C | ss −40 °C | ff −40 °C | ff 125 °C |
|---|---|---|---|---|---|---|
| lowest frequency (GHz) | 2.065 | 1.954 | 1.334 | 1.428 | 3.016 | 2.872 |
| highest frequency (GHz) | 8.783 | 8.073 | 6.837 | 7.526 | 10.12 | 9.458 |
| least band overlap (%) | 72.6 | 74.9 | 61.0 | 61.8 | 83.2 | 73.5 |
| room for 4 GHz in the best band (%) | 8.27 | 8.72 | 7.14 | 9.75 | 9.43 | 8.52 |
| lock band | 13 | 11 | 6 | 7 | 23 | 21 |
| Kvco at lock (GHz/V, VTUNE through vreg) | 2.35 | 2.62 | 2.69 | 2.40 | 2.40 | 2.61 |
| dF/dVRING (GHz/V) | 11.3 | 8.7 | 8.5 | 12.0 | 11.6 | 8.4 |
| VRING at lock (V) | 0.507 | 0.511 | 0.522 | 0.502 | 0.500 | 0.517 |
| start-up failures (10 ns and 10 µs ramps) | 0 | 0 | 0 | 0 | 0 | 0 |

The tt columns and ss at 125 °C are from runs of `benches/vco.py` with the held-band case; the other
three are from the oscillator's own runs before that case was added. The tuning curves at tt, 25 °C,
are in `plots/vco_tuning_tt.png`.

## Loop

Figures from the CI run of `signoff run signoff/zebra.toml`, bench `loop`, at each corner; bandwidth,
margin and lock time are the phase-domain model's, fed with the block figures measured in the same
run; the rest come from the whole transistor loop, started at the measured lock point with a 75 ps
phase step and run for 40 reference cycles.

| figure | tt | ss | ff |
|---|---|---|---|
| lock band | 11 | 6 | 23 |
| VTUNE at lock (V) | 0.321 | 0.393 | 0.339 |
| Kvco (GHz/V) | 2.69 | 2.69 | 2.40 |
| Icp up / down (µA) | 104.5 / 104.2 | 86.4 / 86.1 | 130.4 / 129.0 |
| divider delay (ps) | 52.0 | 64.6 | 43.0 |
| closed-loop bandwidth (MHz, model) | 5.60 | 5.73 | 5.11 |
| phase margin (°, model) | 62.9 | 62.3 | 58.7 |
| lock time from a preset band (µs, model, precharge included) | 1.06 | 1.65 | 0.84 |
| peak phase error over the last 16 cycles (ps) | 9.79 | 132.7 | 14.9 |
| settling to 20 ps (ns after the step) | 52 | not settled | 52 |
| power in lock (mW) | 2.24 | 1.88 | 2.97 |
| model against transistors, step response (%) | 10.2 | 338.6 | 6.3 |

At ss the loop had not settled in its run: the regulator was still bringing VRING up after the ring
started, and the ring drifted 0.4 % fast. The lock transient at tt, from the same CI run, is in
`plots/lock_transient_tt.png` (made by `benches/plots.py`).

## Crossings of the ranges

Each block's shortest bench, run once outside CI at the crossings of process, temperature, supply and
passive spread that the corners of the sign-off leave out.

<!-- crossings: begin -->
<!-- crossings: end -->
