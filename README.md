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

RESULTS_TABLE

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
