Design review
=============

The plan was reviewed twice before and during the first loop, by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked through the plan, with its
severity, the change made and the bench, test or run that covers it. The project's own coverage
table, with the results of each run, is the review table in the docs folder.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With VRING following VTUNE one to one the ring gives about 10 GHz/V, five times the loop's
       assumption: crossover near 17 MHz and 15° of margin.
     - high
     - Tune through the regulator's set point with k ≈ 0.25; design the loop from one measured
       dF/dVRING.
     - VCO bench (Kvco, dF/dVRING at the lock point); blocks bench feeds the model
   * - DR-2
     - An LVT ring at 0.35 V has about 0.1 V of overdrive, so offsets move spacing by 2–3 ps and
       the gain doubles over corners.
     - high
     - SLVT ring at VRING ≈ 0.5 V, header saturated at 0.125 V dropout.
     - VCO bench (VRING and dF/dVRING at each corner)
   * - DR-3
     - The first loop's bandwidth left only ×1.05 of room to 8 MHz; ss passives with high gain gave
       9.7 MHz and 53.6°.
     - high
     - Lower crossover, zero and poles placed from the full open-loop gain, gain spread held.
     - Model over the four R/C combinations (blocks bench)
   * - DR-4
     - Band switches driven at VRING had Ron·C of 25–100 ps against a 31 ps stage delay.
     - high
     - Switch gates at VDDL from low-passed static bits, switches on the VSS side.
     - VCO bench (Con/Coff, per-band gain)
   * - DR-5
     - Lock judged by an exact count holds LOCK while slipping, and may never assert in real lock.
     - medium
     - Lock judged by phase with a lockdet cell, a count within ±1 as a guard, loss on errors.
     - Logic bench (pending)
   * - DR-6
     - A five-step binary search never counts its final code and can return band 0 uncounted.
     - medium
     - A sixth window counts the final code against its neighbour; CAL_FAIL on its own count.
     - Logic bench (pending)
   * - DR-7
     - A four-stage ring with one crossing can sit in its even mode from a symmetric start.
     - high
     - Latch sized against it, START aid, ring check with retries and RING_DEAD.
     - VCO bench start-up ramps; logic bench dead-ring case (pending)
   * - DR-8
     - C1 precharged through a 17 kΩ divider takes about 14 µs, so the first search step reads a
       low VRING.
     - high
     - Switched divider of 1 kΩ or less with a switch across R1; precharge counted in lock time.
     - Filter preset bench at ss; the model's lock time
   * - DR-9
     - The spacing row takes the worst of fixed seeds, which the first plan budgeted as a sigma.
     - medium
     - Budget against the worst seed: ring, buffer and loads shares.
     - Spacing bench (pending)
   * - DR-10
     - A whole transistor lock run could take 0.5–2 h a corner.
     - medium
     - Measure the cost of a step first; split the run where a corner would exceed 30 minutes.
     - Loop bench prints its run's kind, length and cost
   * - DR-11
     - R3, the ring's flicker and the regulator's noise were missing from the jitter budget.
     - medium
     - Separate lines for each source, at the ss corner's temperature and resistor values.
     - Jitter budget (pending)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A band chosen at one temperature or supply can lose 4 GHz at the other if VSET drifts 5 %,
       since the VCO bench picks the best band afresh at each corner.
     - high
     - VSET from a threshold-difference reference held by its own regulator, measured within
       ±1.1 % over corners, supply and temperature. The VCO bench keeps the band chosen at each
       temperature end and measures it at the other end and both supply ends, through the real
       ibias and vreg.
     - VCO bench figure held_band_room_pct, the project's row band_hold (4 GHz must stay inside
       the kept band's fine range)
   * - 2
     - The lock detector samples inside the detector's reset pulse, so LOCK may never rise, or
       drops under ±50 ps of FB jitter.
     - high
     - The lock window is defined as phase error: the sampling delay is the reset pulse width plus
       the window, from a delay matched to the detector's reset path, and the window is above
       50 ps.
     - lockdet with the detector at every corner (pending: lockdet is not built)
   * - 3
     - Lock time has no defined starting error; a band 6 % off at ss needs about 2.2 µs.
     - high
     - The model starts from the preset voltage with the worst accepted offset and the worst
       initial phase; the zero moved from fc/6 to fc/4 at a 3.6 MHz crossover.
     - Model lock time at each corner (blocks bench)
