# zebra-octet

zebra-octet is the receive clock of a four-lane 16 Gb/s serial receiver: an integer-N charge-pump PLL
on the ASAP7 predictive FinFET kit (0.7 V ±5 %, −40 to 125 °C) that multiplies a 250 MHz reference
by 16 and delivers eight phases of 4 GHz, 45° (31.25 ps) apart, to the lanes' quarter-rate samplers.
Its neighbours are busy digital lanes, so the ring oscillator runs from its own regulated supply,
and the loop tunes the ring by moving that regulator's set point: VRING = VSET + k·(VTUNE − VMID)
with k ≈ 0.25. The element that isolates the ring from the lane supply is also its fine-tuning
element, and 32 switched-capacitor bands set the coarse frequency.

```
            VDDL (lane supply) ---------------------------------------------------+
 REF 250M -->[pfd]--UP/DN-->[cp]--VCTRL-->[lf]--VTUNE-->[vreg]--VRING (0.5 V)      |
     |        ^              ^ IBN0        ^ PRESET      ^ VSET, IBN1  |           |
     |        |           [ibias]----------+-------------+             v           |
     |        |                                        [vco: 4 x vco_stage] BAND[4:0], START
     |        |                                          PH0..PH7 (VRING swing)
     |        |                                  8 x [buf] --> CK0..CK7 (5 fF each)
     |        |                                  8 x [buf] taps: TAP0 -> div16,
     |        |                                                  TAP1..7 -> tapload
     |        +--FB 250M--[div16: 4 x div2 TSPC]<--- TAP0
```

## Results

Every figure is from ngspice on the schematic-level transistor netlists (estimated wire load of
0.15 fF a net) unless it says model; none is from an extracted layout, since nothing is drawn.
The run that made each figure is named by its signoff bench and corner.

| row | limit | value | corner | from | run |
|---|---|---|---|---|---|
| band_low: lowest band frequency | ≤ 3.6 GHz | 3.016 GHz (highest of the six cases) | ff, −40 °C | transistors | `vco` at each corner and temperature end |
| band_high: highest band frequency | ≥ 4.4 GHz | 6.837 GHz (lowest of the six) | ss, 125 °C | transistors | `vco` |
| band_overlap: least adjacent overlap | ≥ 10 % | 61.0 % | ss, 125 °C | transistors | `vco` |
| band_drift_room: room for 4 GHz in the best band | ≥ 3 % | 7.14 % | ss, 125 °C | transistors | `vco` |
| ring_startup: failed VRING ramps (10 ns, 10 µs) | 0 | 0 in all six cases | all | transistors | `vco` |
| band_hold (the project's row): room in the band kept from the other temperature end, both supply ends | ≥ 0 % | 0.89 % | tt, −40 °C (band from 125 °C) | transistors | `vco` |
| power, whole IP in lock | ≤ 20 mW | 2.24 mW | tt | transistors | `loop` |
| bandwidth_low / bandwidth_high | 4–8 MHz | 5.60 / 5.73 / 5.11 MHz | tt / ss / ff | model from block benches | `blocks` |
| phase_margin | ≥ 55° | 62.9 / 62.3 / 58.7° | tt / ss / ff | model from block benches | `blocks` |
| lock_time from a preset band | ≤ 2 µs | 1.06 / 1.65 / 0.84 µs | tt / ss / ff | model from block benches | `blocks` |
| lock_tt: peak phase error, last 16 cycles | ≤ 20 ps | 9.79 ps | tt | transistors, whole loop | `loop` |
| lock_all | ≤ 20 ps | 9.79 / 132.7 / 14.9 ps (missed at ss, pending) | tt / ss / ff | transistors, whole loop | `loop` |
| model_agreement: phase-step responses | ≤ 20 % | 10.2 / 338.6 / 6.3 % (missed at ss, pending) | tt / ss / ff | model against transistors | `loop` |
| jitter, 100 kHz–100 MHz (estimate) | ≤ 4 ps rms | not yet estimated | ss | model | pending: the Floquet budget is not built |
| supply_jitter, 10 mV at 50 MHz | ≤ 5 ps pk-pk | not yet measured | all | transistors | pending: no ripple bench yet |
| phase_spacing under mismatch | ≤ 2 ps rms | not yet measured | all | transistors | pending: no spacing bench yet |
| ref_spur | ≤ −35 dBc | not yet measured | all | transistors | pending: no spur bench yet |
| logic_bench, logic_reset, flow rows | 0 failures, 0 unknown bits, 0 violations, slack ≥ 0 | not yet measured | | logic | pending: the logic is not built |

Every figure above is from one run of `.ci/run` on a clean clone (`signoff run signoff/zebra.toml`,
verdict OPEN, 12 of 23 spec items met, 34 minutes on 8 cores); the oscillator figures (VTUNE through
the real vreg and ibias) are the same as the design runs, which are deterministic. CI runs every bench
again at every corner on each landing. The loop run is the whole transistor deck: REF, the band
code and the controls come from bench sources through resistors, the filter starts at the measured lock
point with a 75 ps phase step, and the run lasts 40 reference cycles (176 ns, 88,700 time points, 18 to 20
minutes of CPU at 12 to 13 ms a point), so no split run is needed (DR-10).

Figures not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

## Use

```
make signoff    # netlists every schematic, then runs the whole sign-off: signoff run signoff/zebra.toml
make test       # netlists, then the measurement and model tests (pytest)
```

The project needs these tools on the PATH: xschem, ngspice (with the BSIM-CMG OSDI model that the kit
ships), GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off
command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list. `.ci/run` installs the Python packages in a virtual
environment, builds everything from source, runs the tests and then `signoff run` on each
configuration in `signoff/`.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the project's FinFET, resistor and capacitor symbols in `xschem/sym/` |
| `spice/` | the levels above the leaves: `vco.spice` (four stages in a ring), `div16.spice`, `pll.spice` |
| `benches/` | ngspice benches driven by short Python; `reference_loop.sp` is the behavioural loop the blocks were swapped into |
| `zebra/` | the ngspice runner, waveform measurements, the wire-load step and the phase-domain loop model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and the model |
| `docs/` | the datasheet, the review table, the design failures and plots |
| `doc/` | the design review of the plan |
