# Review table

Each finding of the plan's design review, with what covers it in the project and where it stands.
Runs are named by their bench and corner (for example `blocks` at tt); figures come from the
schematic-level transistor netlists unless a row says the model.

| finding | covered by | result now |
|---|---|---|
| DR-1 VCO gain | `vco` and `blocks` print Kvco at the lock point (VTUNE through vreg) and dF/dVRING; the model takes the measured Kvco | Kvco 2.35–2.69 GHz/V at the lock point over the six corner and temperature cases (dF/dVRING 8.4–12.0 GHz/V times k 0.21–0.30); `blocks` passes the corner's own Kvco to the model (2.69, 2.69, 2.40 GHz/V at tt, ss, ff) |
| DR-2 ring near threshold | `vco` prints VRING at lock and dF/dVRING at each corner and temperature end | VRING at lock 0.500–0.522 V with SLVT devices; dF/dVRING 8.4–12.0 GHz/V, so Kvco moves by ×0.87–×1.0 of its tt value |
| DR-3 bandwidth and margin over spread | `blocks` runs the model at each corner (rfac, cfac = 0.8, 1, 1.2) and prints the four R/C combinations | bandwidth 5.60, 5.73, 5.11 MHz and margin 62.9°, 62.3°, 58.7° at tt, ss, ff; over the four R/C combinations about each corner the worst is 4.91–5.76 MHz and 58.7° |
| DR-4 band switches | `vco` prints the bank's Con/Coff and Ron·C | Con/Coff 7.6–13.8 and Ron·C 0.53–1.42 ps (1.42 ps at ss, 125 °C) over the six cases |
| DR-5 lock by phase | lockdet and the logic's cocotb cases | not built: lockdet and the logic are on the pending list |
| DR-6 band search ends | the logic's cocotb cases | not built: the logic is on the pending list |
| DR-7 even mode at start | `vco` start-up ramps (10 ns and 10 µs) at each corner and both temperature ends | no start failure in the six cases; the ring also leaves a forced even state; the 10 µs ramp is run quasi-statically to its last 5 ns, which run at the true slope (the script says so). No mismatch seeds yet |
| DR-8 preset precharge | `benches/lf_preset.py` at ss; `blocks` measures the preset time and the model's lock time includes it | VTUNE within 1 mV of its preset 436 ns after PRESET at ss (276 ns at tt); the model's lock time includes it: 1.65 µs at ss against 2 µs |
| DR-9 spacing statistic | the spacing bench with 20 fixed seeds | not built: pending; the buffer's single-device offset sensitivity (0.48 ps sigma at tt, `benches/clock.py`) is the only figure so far |
| DR-10 transistor run length | `loop` prints its run's kind, length and CPU time | one corner's whole transistor run: 176 ns, 88,667 time points, 1,168 s of CPU at tt (13.2 ms a point) in the CI run, so no split run is needed |
| DR-11 jitter budget terms | the Floquet budget and the blocks bench's jitter by source | not built: pending |
