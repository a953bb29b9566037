# Review table

Each finding of the plan's design review, with what covers it in the project and where it stands.
Runs are named by their bench and corner (for example `blocks` at tt); figures come from the
schematic-level transistor netlists unless a row says the model.

| finding | covered by | result now |
|---|---|---|
| DR-1 VCO gain | `vco` and `blocks` print Kvco at the lock point (VTUNE through vreg) and dF/dVRING; the model takes the measured Kvco | RESULT_DR1 |
| DR-2 ring near threshold | `vco` prints VRING at lock and dF/dVRING at each corner and temperature end | RESULT_DR2 |
| DR-3 bandwidth and margin over spread | `blocks` runs the model at each corner (rfac, cfac = 0.8, 1, 1.2) and prints the four R/C combinations | RESULT_DR3 |
| DR-4 band switches | `vco` prints the bank's Con/Coff and Ron·C | RESULT_DR4 |
| DR-5 lock by phase | lockdet and the logic's cocotb cases | not built: lockdet and the logic are on the pending list |
| DR-6 band search ends | the logic's cocotb cases | not built: the logic is on the pending list |
| DR-7 even mode at start | `vco` start-up ramps (10 ns and 10 µs) at each corner and both temperature ends | RESULT_DR7 |
| DR-8 preset precharge | `benches/lf_preset.py` at ss; `blocks` measures the preset time and the model's lock time includes it | RESULT_DR8 |
| DR-9 spacing statistic | the spacing bench with 20 fixed seeds | not built: pending; the buffer's single-device offset sensitivity (0.48 ps sigma at tt, `benches/clock.py`) is the only figure so far |
| DR-10 transistor run length | `loop` prints its run's kind, length and CPU time | RESULT_DR10 |
| DR-11 jitter budget terms | the Floquet budget and the blocks bench's jitter by source | not built: pending |
