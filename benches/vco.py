"""Ring oscillator bench: tuning curves of the bands, the lock point and start-up, at the corner in force.

Loads. ring_circuit is the ring as the top level has it: an output buffer into the sampler's 5 fF and a
tap buffer on each phase, div16 on TAP0 (held in reset through the operating point, RSTB released as
START falls) and tapload on TAP1..7; through the regulator, ibias's IBN0 feeds the pump, held off with
VCTRL on VTUNE. FB's own loads (detector and lock window) are left out and FB carries its wire load. The
loads add 143 FinFETs to a deck from a VRING source (152 to 295) and 202 to a deck through the regulator
(213 to 415, the pump's 59 among them), twice the CPU of a deck (band deck 4.1 to 8.3 s, the regulator
bench's ripple deck 68 to 135 s; the pump is 1.5 s of a 13.5 s regulated deck). Against the capacitor
stand-ins they replaced (1 fF on TAP0, 0.3 fF on TAP1..7, 10 kohm on IBN0) they moved the band
frequencies by -0.0004 to 0 % (64 points, tt, -40 C), -0.0011 to -0.0001 % (ff, -40 C) and 0 to
+0.0019 % (ss, 125 C), the ring current by less than 0.001 %, and the lock point's VTUNE at tt, -40 C
by less than 0.1 mV (0.3205 V both, Kvco 3.133 against 3.133 GHz/V, 7 ns regulated decks).

Divider cut. The ring's own decks here (and in the benches that call sweep, lock_point and the decks
below) take div16 cut after its second stage (DIVIDER_CUT, named in each deck as a stand-in): the ring sees
the first stage's clock input, with the second stage as that stage's load; no ring deck reads FB. The
default of ring_circuit stays the whole divider. Checked against the whole div16 on the CI run's decks of
b36a4b7 (ff, -40 C; the two decks of each pair side by side): band 16's two windows and the regulated lock
deck equal to every printed digit (frequency within 1e-6 %, tolerance 0.01 %; VRING within 0.1 uV), CPU of
the band deck 4.91 to 3.98 s and of the regulated deck 13.6 to 12.0 s. The first stage alone (its output
on its wire load) gave the same figures at 3.48 s; it is not taken, the second stage being the first's
real load. The bench at tt, -40 C, old and new side by side (2026-12-23, a loaded machine): every printed
figure equal, 5.00 to 3.90 CPU-minutes (32 runs each); at ss, 125 C every figure equals the CI run of
b36a4b7's, 3.98 CPU-minutes against that run's 4.54. Weighed and not taken: a lock point from two
regulated decks (a line) in place of the parabola's three moves Kvco by up to 1.0 % (the outer pair) or
2.4 % (the pair about 4 GHz) and VTUNE by up to 0.8 mV on the CI run's lock decks, beyond 0.5 % of Kvco.

Bands. The range rows need bands 0 and 31 and every band whose fine range meets 3.6-4.4 GHz. reach_table
measures the end bands, predicts the band nearest 4 GHz from a period linear in the code, and walks from
it to a measured band wholly above 4.4 GHz and one wholly below 3.6 GHz (or an end band); range_figures
refuses a table whose gaps could hide such a band or whose frequencies do not fall with the code.
--all-bands measures all 32. In all-band runs with the real loads the bands fell with the code at every
corner and end, 5 to 16 bands reached the span (bands 0-4 at ss, 125 C; 12-27 at ff, -40 C), the rule
measured 7 to 20 bands, and its range figures equal the whole table's.

Run lengths, each checked once at tt, -40 C with the real loads against the old setting (tolerance
0.1 % of frequency, 0.05 mV of VRING, the drift check passed):
- tuning deck 3.6 to 2.2 ns (first segment 2 to 1.2 ns, later ones 1.6 to 1 ns, window 1.2 to
  0.75 ns): the 14 bands measured moved 0.003 to 0.032 %; f_high 7.311 to 7.312 GHz, overlap 81.04
  to 81.0 %, room 11.90 to 11.87 %;
- regulated deck 7 to 4.5 ns, window kept at 1.2 ns: 0.003 % and 0.006 mV at most over the nine
  regulated decks, drift 0.027 mV/ns at most (limit 0.05; at 4 ns two decks failed it); Kvco 3.133
  to 3.135 GHz/V, lock VTUNE 0.3205 to 0.3204 V, band_hold 5.665 to 5.679 %. At ss, 125 C the middle
  band's decks (1.9 and 2.5 GHz) still drift 0.15 and 0.17 mV/ns at 4.5 ns and pass at 7 ns, so a
  deck that drifts is run again at 7 ns;
- release run 12 to 6 ns (tail 4 to 2.5 ns), one run for the regulated start-up and the settling
  figures: settling 1.316 ns and final VRING unchanged, error after 2 ns 0.0152 to 0.0155 mV.
Bench at tt, -40 C: 4.70 CPU-minutes with the stand-ins at the old lengths (32 band decks, 2.2 min of
them), 4.30 with the real loads, 14 bands and these lengths, and 4.35 at 125 C (13 bands). With the
real loads (design runs on a shared machine, 7 to 20 bands): ss 5.67 and 4.70 at -40 and 125 C (regulated decks of the hot end run
again at 7 ns, band 31 at four times the length), ff 5.87 (6.94 less 1.07 of a held-path sweep that
stopped before the shunt) and 6.15 (20 and 19 bands).

The bench's own plan, three cuts that left the other benches' decks as they were (sweep, lock_point,
reach_table and start_failures keep their defaults; main passes WALK_LENGTHS and SLOW_RAMP_SHOWN; the
learned retry, LEARN_RETRY, was the bench's own and is now every caller's). Where the CPU went (one job each, old plan, 2026-12-23, this machine): regulated
decks 48-56 % of a job (the held path's four 22-27 %, the lock point's three 15 %, the window's two 9-11 %,
the release run 6-8 %), band decks 21-33 % (32 % at ff, 20 bands), start decks 10-11 %, even deck 3-4 %;
at ss the held path's four regulated decks at 125 C are each run twice (4.5 and 7 ns) and band 31 three
times (1, 2 and 4 times the length).
- the walk's bands and the held band (all but bands 0 and 31) on 1.9 ns decks: first segment 1.2 to
  1 ns, later ones 1 to 0.9 ns, the 0.75 ns window kept (the two end bands keep 2.2 ns: band 31's window
  holds the fewest edges, and at tt, 125 C it showed none at any shorter length on the old waveforms);
- the 10 us ramp's transient from its dc path 1 ns before the ramp's end, not 5 ns (the held ring
  follows its dc solution: VRING moves 0.05 mV in the last 1 ns), the 10 ns ramp as before;
- once a regulated deck of a band at a temperature has needed the 7 ns retry, the later ones of that
  band there are run once at 7 ns and judged first on the waveform cut at 4.5 ns, which is the 4.5 ns
  deck's (the level is held from the operating point on), as the pair of decks would be judged.
Checked once against the old plan, each side by side with it (one job each at once, `signoff sim ...
--at temp=X`, 2026-12-23, on the schematic; tolerance 0.1 % of a band frequency, 0.05 mV of a
regulated VRING, 0.5 % of Kvco):
- tt, -40 C: CPU 269.3 to 257.5 s (32 runs each: walk band decks 4.2-5.0 to 3.8-4.3 s, the 10 us
  ramp 15.4 to 11.0 s). Band frequencies +0.016 to +0.029 % at the low end (the window nearer START's
  release), +0.002 to +0.007 % at the high end, bands 0 and 31 equal; overlap 81 to 81.02 %, room
  11.87 to 11.85 %, held_band_room 5.679 to 5.683 %; the lock decks' VTUNE 0.17 mV lower from band 8's
  row, Kvco 3.135 to 3.134 GHz/V, dfdvring 14.17 to 14.16, vring_error_2ns 0.0156 to 0.0155 mV; start
  failures 0 and the start notes, lock VTUNE and VRING, settling, power and bank figures equal;
- tt, 125 C: CPU 296.4 to 285.2 s (32 runs each; the 10 us ramp 20.8 to 11.2 s, the walk's 11 band
  decks 55.2 to 52.5 s). Band frequencies +0.015 to +0.031 % (low end), +0.003 to +0.010 % (high end),
  bands 0 and 31 equal; overlap 78.88 to 78.87 %, room 11.46 to 11.47 %, held_band_room 7.05 to
  7.028 %, dfdvring 9.89 to 9.889, the rest equal (Kvco, lock VTUNE and VRING, start notes, settling);
- ss, -40 C (its costlier end): CPU 332.6 to 307.1 s (32 to 30 runs): the held path's regulated decks at
  125 C 111.7 to 94.9 s (the first two of its four still drift at 4.5 ns, as before; the fourth, which
  settles at 4.5 ns, now runs 7 ns) and their VRING levels equal to every written digit (0.415042 and
  0.516582 V at 0.665 V, 0.417876 and 0.521237 V at 0.735 V); band frequencies +0.016 to +0.047 % (the
  held band's low end the largest); overlap 71.46 to 71.51 %, held_band_room 0.768 to 0.7732 %, ring
  current 3.997 to 3.998 mA, the rest equal;
- ss, 125 C: CPU 367.0 to 330.2 s (29 to 28 runs): the window's VTUNE 0.5 V deck runs once at 7 ns after
  the 0.2 V deck's retry (its figures from 7 ns, as before; VRING 0.415042 and 0.516582 V both); band
  frequencies within +0.047 %; room 10.17 to 10.13 % (band 1's low end 3.593 to 3.595 GHz), overlap
  71.28 to 71.38 %, held_band_room 2.033 to 2.015 %, the rest equal.
The low ends read 0.015 to 0.047 % higher in every case (the first window 0.2 ns nearer START's release),
so room and held room read a little smaller and overlap a little larger. At ff this plan was run alone
(signoff sim vco --corner ff, 2026-12-23, on a loaded host: 412 and 403 CPU-s, 38 runs an end, against the
old plan's 296.2 and 305.4 s on another hour's load, which says nothing of the cut) against the CI run of
56f258f: band_low 2.554 / 2.394 GHz and band_high 9.586 / 8.774 GHz equal, overlap 88.52 / 87.38 against
88.5 / 87.34 %, drift room 12.26 / 12.54 against 12.25 / 12.56 %, band_hold 3.356 / 5.643 against 3.354 /
5.662 %, start failures 0.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zebra import measure, spice  # noqa: E402

FOLDER = spice.run_folder("vco")
TARGET_GHZ = 4.0
REACH_GHZ = (3.6, 4.4)
BANDS = 32
VTUNE_LOW, VTUNE_HIGH = 0.2, 0.5
VMID = 0.35
GAIN_NOMINAL = 0.25
VSET_NOMINAL = 0.465
SOURCE_OHMS = 0.1
MIDDLE_BAND = 12
LOCK_STEP = 0.03
PHASES = [f"ph{index}" for index in range(8)]
GEAR_RETRIES = []
REGULATED_RETRIES = []
# once a regulated deck of a band at a temperature has needed REGULATED_RETRY, the later ones of that band
# there (the regulator window's other end, the other supply end) run at that length from the first and are
# judged on its cut at REGULATED_RUN first (_run_retry_first), which gives the pair's figures; every bench
# that calls sweep and lock_point takes it (was the VCO bench's alone): at ss, 125 C the regulator window's
# second deck drifted at 4.5 ns in every bench of the CI run of 4a71c75 and ran twice
LEARN_RETRY = True
RETRY_NEEDED = set()
RETRY_FIRST = []

# segment timing of a tuning deck: START released at 0.1 ns, the first segment runs to 1.2 ns and every
# later one lasts 1 ns; each is measured over its last 0.75 ns (two periods at 2.7 GHz, the slowest a band
# beside 3.6-4.4 GHz reaches). A slower band is run again at twice and four times the length. A deck
# through the regulator runs 4.5 ns, then 7 ns where VRING still moves in its window, and fails when it
# still moves there; its window is 1.2 ns (two periods at 1.7 GHz: the middle band at ss, 125 C runs
# at 1.9 GHz).
START_RELEASE = 0.1e-9
FIRST_SEGMENT = 1.2e-9
SEGMENT = 1.0e-9
# the VCO bench's own band decks other than the two end bands (reach_table's walk and the held band):
# the first segment to 1 ns and the second to 0.9 ns, the 0.75 ns window kept; the end bands, where band
# 31's window holds the fewest edges, keep FIRST_SEGMENT and SEGMENT, as do the other benches' decks
WALK_LENGTHS = (1.0e-9, 0.9e-9)
# the 10 us ramp's transient starts from its dc path this long before the ramp's end (was 5 ns)
SLOW_RAMP_SHOWN = 1e-9
WINDOW = 0.75e-9
STRETCHES = (1, 2, 4)
REGULATED_RUN = 4.5e-9
REGULATED_RETRY = 7e-9
REGULATED_WINDOW = 1.2e-9
DRIFT_LIMIT = 0.05e-3 / 1e-9
SETTLE_BAND = 0.2e-3
SETTLE_RUN = 6e-9
SETTLE_TAIL = 2.5e-9
# the held path's dc sweep starts at 0.2 V of VDDL and carries SHUNT: below 0.2 V div16's floating dynamic
# nodes stop ngspice's sweep (at 0.1 V at ss, -40 C, even with SHUNT), and without SHUNT the sweep from
# 0.2 V stops at ff, -40 C. The tap buffers are AC-coupled, so the loads carry no dc current from the ring:
# from 0.2 V the path lies within 0.03 mV of the stand-ins' path from 0 V (ss, -40 C), and with SHUNT
# within 0.015 mV of the unshunted paths at tt, ss and ff
PATH_START = 0.2
SHUNT = ".options rshunt=1e15\n"
# the spacing bench's start shunt too
STRONG_SHUNT = ".options rshunt=1e12\n"
MAX_STEP = "2p"
TEMPERATURE_ENDS = (-40.0, 125.0)
SUPPLY_ENDS = (0.665, 0.735)


class BenchError(RuntimeError):
    pass


def regulator_built():
    """The wanted tuning path (vreg with ibias's VSET) once both leaves netlist, else a source."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
        if ".subckt vreg " not in text or ".subckt ibias " not in text:
            raise BenchError("the signoff netlist lacks vreg or ibias: the VCO bench tunes through them")
        loads_built(text, True)
        return True
    folder = spice.ROOT / "build" / "xschem"
    return all((folder / f"{cell}.spice").exists() for cell in ("vreg", "ibias")) and \
        os.environ.get("VCO_DRIVE", "vreg") == "vreg"


def cells(regulated):
    return ["vco_stage", "buf", "div2", "tapload"] + (["vreg", "ibias", "cp"] if regulated else [])


# leaf cells of the ring's loads, by the subcircuit a deck instantiates
LOAD_CELLS = {"div16": ["div2"], "div2": ["div2"], "tapload": ["tapload"], "cp": ["cp"]}

# div16 cut after its second stage, a truncation named in the deck: what the ring sees of the divider is
# its first stage's clock input (TAP0), and that stage's own load is the second stage as div16 has it; the
# third and fourth stages load only QB2 and QB3, which the ring never sees, and no ring deck reads FB.
# QB2 carries its wire load alone where the third stage's clock input was. Checked once against the whole
# div16 (ff, -40 C, the CI run's decks, one ngspice each side by side): band 16's two windows 3.74701 and
# 4.90044 GHz, VRING and the ring current equal to every printed digit (within 1e-6 %, tolerance 0.01 %),
# the regulated lock deck 4.02724 GHz and 471.1980 mV both; CPU 4.91 to 3.98 s (band deck) and 13.6 to
# 12.0 s (regulated deck)
DIVIDER_CUT = ["* stand-in: div16 cut after its second stage (the ring sees only the first stage's input)",
               "xdiv1 tap0 div_q1 div_qb1 rstb vddl 0 div2",
               "xdiv2 div_qb1 div_q2 div_qb2 rstb vddl 0 div2",
               "cwire_div_q1 div_q1 0 {wire_c}", "cwire_div_qb1 div_qb1 0 {wire_c}",
               "cwire_div_q2 div_q2 0 {wire_c}", "cwire_div_qb2 div_qb2 0 {wire_c}"]


def load_cells(body):
    """Leaf cells that the loads instantiated in body need (div16 is a SPICE file of div2 stages)."""
    used = {line.split()[-1].lower() for line in body.splitlines() if line[:1].lower() == "x" and len(line.split()) > 1}
    return [cell for name, leaves in LOAD_CELLS.items() if name in used for cell in leaves]


def loads_built(text, regulated):
    """Raises when the leaf netlist lacks a cell of the ring's loads."""
    lacking = [cell for cell in cells(regulated) if f".subckt {cell} " not in text.lower()]
    if lacking:
        raise BenchError(f"the netlist lacks {', '.join(lacking)}: the ring's decks load TAP0 with div16, "
                         "TAP1..7 with tapload and IBN0 with the pump")


def vring_nominal(vtune):
    return VSET_NOMINAL + GAIN_NOMINAL * (vtune - VMID)


def temperature_line(temp, vdd=None):
    """Lines that move the run off the corner's temperature or supply (the last definition wins)."""
    return (f".temp {temp}\n" if temp is not None else "") + (f".param vdd={vdd:g}\n" if vdd is not None else "")


def ring_circuit(band, regulated, whole_divider=True):
    """The ring with its real loads, as the top level has them: on each phase an output buffer into the
    sampler's 5 fF and a tap buffer, div16 on TAP0 and tapload on TAP1..7; START and RSTB driven through
    200 ohm, band bits from the lane supply level. div16 is held in reset through the operating point and
    released with START. Through the regulator, ibias's IBN0 feeds the pump's bias input, the pump held
    off with VCTRL on VTUNE. whole_divider=False cuts div16 after its second stage (DIVIDER_CUT): the
    ring's own decks, which read no FB, take the cut; the whole divider is the default."""
    lines = ['.include "@ROOT@/spice/vco.spice"', "vddl vddl 0 {vdd}"]
    if whole_divider:
        lines.insert(1, '.include "@ROOT@/spice/div16.spice"')
    for bit in range(5):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines.append(f"vband{bit} band{bit} 0 {level}")
    lines.append("rstart start_drive start 200")
    phases = " ".join(PHASES)
    lines.append(f"xvco band0 band1 band2 band3 band4 start {phases} vring_ring 0 vco")
    lines.append("vammeter vring vring_ring 0")
    for index, node in enumerate(PHASES):
        lines.append(f"xout{index} {node} ck{index} vddl 0 buf")
        lines.append(f"cck{index} ck{index} 0 {{5f*cfac}}")
        lines.append(f"xtap{index} {node} tap{index} vddl 0 buf")
        if index:
            lines.append(f"xdummy{index} tap{index} vddl 0 tapload")
        elif whole_divider:
            lines.append("xdiv tap0 fb rstb vddl 0 div16")
        else:
            lines += DIVIDER_CUT
        for net in (node, f"ck{index}", f"tap{index}"):
            lines.append(f"cwire_{net} {net} 0 {{wire_c}}")

    # divider reset: RSTB rises with START's fall
    release = f"{START_RELEASE:.4g} 0 {START_RELEASE + 20e-12:.4g} {{vdd}}"
    lines.append(f"vrstb rstb_drive 0 pwl(0 0 {release})")
    lines.append("rrstb rstb_drive rstb 200")
    # FB's own next stages (detector and lock window) are left out, four divider stages from the ring:
    # FB carries its wire load alone
    if whole_divider:
        lines.append("cwire_fb fb 0 {wire_c}")

    if regulated:
        lines.append("xibias ibn0 ibn1 vddl vddl vset vddl 0 ibias")
        # pump held off (UP and DN low, as the detector leaves them between edges): its bias input
        # is IBN0's load, and VCTRL sits on VTUNE in place of the filter
        lines.append("xpump 0 vddl 0 vddl vtune ibn0 vddl 0 cp")
        lines.append("cwire_ibn0 ibn0 0 {wire_c}")
        lines.append("xvreg vtune vset vring ibn1 vddl 0 vreg")
        lines.append("rtune vtune_drive vtune 1k")
        lines.append("cwire_vtune vtune 0 {wire_c}")
    else:
        lines.append(f"rsupply vring_drive vring {SOURCE_OHMS}")
    lines.append("cwire_vring vring 0 {wire_c}")
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in points) + ")"


def simulate(body, folder, name, cell_names):
    """Run a deck with trap integration; ASAP7 in ngspice now and then stops a ring deck with a time step
    too small (a different node each time), and then the deck is run again with gear integration, and
    once more with gear at half the largest step. A deck that stops at its operating point (the even
    state's .ic deck with the loads at ss, -40 C; the held path's dc sweep from 0.2 V at ff, -40 C) is
    first run again with SHUNT, a conductance of 1e-15 S from every node to ground (1 fA at 1 V): at ff,
    -40 C the path so found lies within 0.006 mV of the unshunted path from 0.1 V. A deck that stops at
    its operating point with SHUNT too is run with STRONG_SHUNT, 1e-12 S (1 pA at 1 V, the spacing
    bench's shunt): the held band's regulator deck at VTUNE 0.5 V, tt, -40 C, 0.735 V stopped with
    either; with STRONG_SHUNT its VRING lay within 0.01 mV of a run with gshunt 1e-10 S."""
    cell_names = list(cell_names) + [cell for cell in load_cells(body) if cell not in cell_names]
    attempts = [body, ".options method=gear\n" + body,
                ".options method=gear\n" + body.replace(f".tran {MAX_STEP} ", ".tran 1p ").replace(
                    f"tran {MAX_STEP} ", "tran 1p ")]
    plain, shunts = attempts, [SHUNT, STRONG_SHUNT]
    index = 0
    while True:
        try:
            return spice.run(attempts[index], folder, name, cells=cell_names)
        except spice.SimulationError as problem:
            log = _log(folder, name)
            if "too small" not in str(problem).lower() + log:
                raise
            if ("initial timepoint" in log or "operating point could not" in log) and shunts:
                shunt = shunts.pop(0)
                attempts = [shunt + deck for deck in plain]
                GEAR_RETRIES.append(f"{name} (shunt)" if shunt == SHUNT else f"{name} (strong shunt)")
                continue
            if index == len(attempts) - 1:
                raise
            index += 1
        GEAR_RETRIES.append(name if index == 1 else f"{name} (1 ps)")


def _log(folder, name):
    path = Path(folder) / f"{name}.log"
    return path.read_text().lower() if path.exists() else ""


def tuning_deck(band, levels, regulated, temp=None, name="tune", stretch=1, vdd=None, lengths=None):
    """One deck: the ring started by a START pulse, then stepped through levels. From a source the levels
    are VRING values, each a segment of one deck. Through the regulator a level is one VTUNE value and a
    deck holds one level, starting from the operating point with START held; its window is checked for
    drift (regulated_window_check). lengths, (first segment, later segments) of a deck from a source,
    replaces (FIRST_SEGMENT, SEGMENT)."""
    if regulated and len(levels) != 1:
        raise BenchError("a deck through the regulator holds one VTUNE value")
    times, values = [], []
    first, later = (FIRST_SEGMENT, SEGMENT) if lengths is None else lengths
    if regulated and lengths is not None:
        raise BenchError("a deck through the regulator runs REGULATED_RUN")
    if not first > WINDOW + START_RELEASE or not later > WINDOW + 100e-12:
        raise BenchError(f"segments of {first:.3g} and {later:.3g} s do not hold a {WINDOW:.3g} s window "
                         "after START's release and after a step")
    stop = (REGULATED_RUN if regulated else first) * stretch
    window, segment = (REGULATED_WINDOW if regulated else WINDOW) * stretch, later * stretch
    windows = [(stop - window, stop)]
    for index, level in enumerate(levels):
        if index:
            times.append(stop + 100e-12)
            stop += segment
            windows.append((stop - window, stop))
        else:
            times.append(0.0)
        times.append(stop)
        values += [level, level]
    source = "vtune_drive" if regulated else "vring_drive"
    body = temperature_line(temp, vdd) + ring_circuit(band, regulated, whole_divider=False)
    body += f"vtuning {source} 0 {pwl(zip(times, values))}\n"
    body += f"vstart start_drive 0 pwl(0 {{vdd}} {START_RELEASE:.4g} {{vdd}} {START_RELEASE + 20e-12:.4g} 0)\n"
    body += f""".tran {MAX_STEP} {stop:.4g}
.control
run
write {name}.raw v(ph0) v(ph4) v(vring) i(vammeter)
echo zebra_run_complete
.endc
"""
    return body, windows


def window_figures(data, start, stop):
    """Frequency, mean VRING and mean ring current over one window; zero frequency if PH0 is not swinging
    differentially against PH4 (each over half of VRING, and their difference over 1.5 times that: more
    than about 100 degrees apart)."""
    time_axis = data["time"]
    inside = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"window {start:.3g}-{stop:.3g} s holds too few points")
    if not all(np.all(np.isfinite(data[key][inside])) for key in ("v(vring)", "i(vammeter)", "v(ph0)", "v(ph4)")):
        raise BenchError(f"window {start:.3g}-{stop:.3g} s holds a value that is not finite")
    t = time_axis[inside]
    vring = float(np.trapezoid(data["v(vring)"][inside], t) / (t[-1] - t[0]))
    current = float(np.trapezoid(data["i(vammeter)"][inside], t) / (t[-1] - t[0]))
    phase0, phase4 = data["v(ph0)"][inside], data["v(ph4)"][inside]
    swing = min(np.ptp(phase0), np.ptp(phase4))
    frequency = 0.0
    if swing > 0.5 * vring and np.ptp(phase0 - phase4) > 1.5 * swing:
        rising = measure.crossings(t, phase0, vring / 2, "rise")
        falling = measure.crossings(t, phase4, vring / 2, "fall")
        if rising.size >= 2 and falling.size >= 2:
            frequency = 2.0 / (measure.period(rising) + measure.period(falling))
    return {"f_ghz": frequency / 1e9, "vring_v": vring, "current_ma": current * 1e3}


def cycle_means(time_axis, value, edges):
    """Mean of value over each whole cycle between successive edges: (cycle centres, means)."""
    time_axis, value, edges = (np.asarray(array, dtype=float) for array in (time_axis, value, edges))
    if time_axis.ndim != 1 or time_axis.shape != value.shape or time_axis.size < 2:
        raise BenchError("cycle means need a waveform with as many values as time points")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(value)) and np.all(np.isfinite(edges))):
        raise BenchError("cycle means need finite values")
    if edges.size < 2 or np.any(np.diff(edges) <= 0) or edges[0] < time_axis[0] or edges[-1] > time_axis[-1]:
        raise BenchError("cycle means need two or more rising edges in order inside the run")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time_axis) * (value[1:] + value[:-1]) / 2)))
    at_edges = np.interp(edges, time_axis, integral)
    return (edges[1:] + edges[:-1]) / 2, np.diff(at_edges) / np.diff(edges)


def drift_rate(centres, means, start, stop):
    """Slope (V/s) of a line fitted to the cycle means inside start-stop."""
    centres, means = np.asarray(centres, dtype=float), np.asarray(means, dtype=float)
    inside = (centres >= start) & (centres <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three whole cycles in {start:.3g}-{stop:.3g} s")
    if not np.all(np.isfinite(means[inside])):
        raise BenchError("a cycle mean is not finite")
    return float(np.polyfit(centres[inside], means[inside], 1)[0])


def settling_time(centres, means, release, tail, band=SETTLE_BAND):
    """Time after release when the cycle means last enter band about their mean over the final tail
    seconds, and that final value. A run whose tail still drifts faster than DRIFT_LIMIT raises."""
    centres, means = np.asarray(centres, dtype=float), np.asarray(means, dtype=float)
    stop = centres[-1]
    rate = drift_rate(centres, means, stop - tail, stop)
    if abs(rate) > DRIFT_LIMIT:
        raise BenchError(f"VRING still moves {rate * 1e-6:.3f} mV/ns at the end of the run")
    final = float(np.mean(means[centres >= stop - tail]))
    after = centres >= release
    outside = np.nonzero(after & (np.abs(means - final) > band))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= centres.size:
        raise BenchError("VRING is outside its settling band at the end of the run")
    return float(centres[last + 1] - release), final


def regulated_window_check(data, start, stop):
    """Raises when VRING's cycle means move faster than DRIFT_LIMIT in a regulated deck's window,
    widened to four whole cycles where the window holds fewer."""
    vring = float(np.mean(data["v(vring)"][data["time"] >= start]))
    edges = measure.crossings(data["time"], data["v(ph0)"], vring / 2, "rise")
    centres, means = cycle_means(data["time"], data["v(vring)"], edges)
    if edges.size >= 2:
        start = min(start, stop - 4.5 * float(np.median(np.diff(edges))))
    rate = drift_rate(centres, means, start, stop)
    if abs(rate) > DRIFT_LIMIT:
        raise BenchError(f"VRING moves {rate * 1e-6:.3f} mV/ns in the window {start * 1e9:.2f}-{stop * 1e9:.2f} ns "
                         f"(limit {DRIFT_LIMIT * 1e-6:.2f} mV/ns): the figures are not settled")
    return rate


def sweep(band, levels, folder, regulated, temp=None, name=None, vdd=None, lengths=None):
    """Frequency, VRING and ring current at each level (VRING from a source, or VTUNE through the
    regulator) of one band; lengths as tuning_deck's, for a deck from a source."""
    name = name or f"band{band:02d}"
    if regulated:
        points = []
        for index, level in enumerate(levels):
            points += _run(band, [level], folder, True, temp, f"{name}_{index}", vdd)
        return points
    return _run(band, levels, folder, False, temp, name, vdd, lengths)


def _run(band, levels, folder, regulated, temp, name, vdd=None, lengths=None):
    """A band below about 2.7 GHz may show too few edges in a window: its deck is run again twice, then
    four times as long. A deck through the regulator whose window still drifts is run again at
    REGULATED_RETRY (the regulator settles slowest at ss and 125 C) and judged again. Where LEARN_RETRY
    holds and a regulated deck of the same band at the same temperature has already needed
    REGULATED_RETRY, the deck goes to _run_retry_first."""
    if regulated and LEARN_RETRY and (temp, band) in RETRY_NEEDED:
        points = _run_retry_first(band, levels, folder, temp, name, vdd)
        if points is not None:
            return points
    for stretch in STRETCHES:
        points, data, windows = _deck(band, levels, folder, regulated, temp, name, stretch, vdd, lengths)
        if all(point["f_ghz"] > 0 for point in points):
            break
    if regulated and all(point["f_ghz"] > 0 for point in points):
        try:
            _drift_figures(points, data, windows)
        except BenchError:
            REGULATED_RETRIES.append(name)
            RETRY_NEEDED.add((temp, band))
            points, data, windows = _deck(band, levels, folder, regulated, temp, name,
                                          stretch * REGULATED_RETRY / REGULATED_RUN, vdd)
            _drift_figures(points, data, windows)
    return points


def _run_retry_first(band, levels, folder, temp, name, vdd=None):
    """The regulated deck run once at REGULATED_RETRY and judged as _run judges the pair of decks: first
    on its REGULATED_RUN windows (the waveform cut at REGULATED_RUN is that deck's, the level being held
    from the operating point on), and where those drift on its own windows, which must not. None when the
    ring shows no frequency in a window cut at REGULATED_RUN: _run then takes the deck from its start."""
    points, data, windows = _deck(band, levels, folder, True, temp, name, REGULATED_RETRY / REGULATED_RUN, vdd)
    RETRY_FIRST.append(name)
    cut = {key: values[data["time"] <= REGULATED_RUN * (1 + 1e-9)] for key, values in data.items()}
    short_windows = [(REGULATED_RUN - REGULATED_WINDOW, REGULATED_RUN)]
    short = [dict(level=level, **window_figures(cut, *window)) for level, window in zip(levels, short_windows)]
    if not all(point["f_ghz"] > 0 for point in short):
        return None
    try:
        _drift_figures(short, cut, short_windows)
        return short
    except BenchError:
        REGULATED_RETRIES.append(name)
    _drift_figures(points, data, windows)
    return points


def _deck(band, levels, folder, regulated, temp, name, stretch, vdd, lengths=None):
    body, windows = tuning_deck(band, levels, regulated, temp, name, stretch, vdd, lengths)
    simulate(body, folder, name, cells(regulated))
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    return [dict(level=level, **window_figures(data, *window)) for level, window in zip(levels, windows)], data, windows


def _drift_figures(points, data, windows):
    for point, window in zip(points, windows):
        point["drift_mv_per_ns"] = regulated_window_check(data, *window) * 1e-6


RELEASE_RUNS = {}


def release_run(folder, band, vtune, temp=None, name="release"):
    """The ring through vreg and ibias, VTUNE held, START released from the operating point (no node
    forced), run for SETTLE_RUN: the waveforms, of one run a folder, band, VTUNE and temperature, which
    both the start-up judgement and the settling figures read."""
    key = (str(folder), band, float(vtune), temp, name)
    if key not in RELEASE_RUNS:
        nodes = " ".join(f"v({node})" for node in PHASES)
        body = ring_circuit(band, True, whole_divider=False) + f"vtuning vtune_drive 0 {vtune:.6g}\n"
        body += f"vstart start_drive 0 pwl(0 {{vdd}} {START_RELEASE:.4g} {{vdd}} {START_RELEASE + 20e-12:.4g} 0)\n"
        body = temperature_line(temp) + body + f""".tran {MAX_STEP} {SETTLE_RUN:.4g}
.control
run
write {name}.raw {nodes} v(vring) i(vammeter)
echo zebra_run_complete
.endc
"""
        simulate(body, folder, name, cells(True))
        RELEASE_RUNS[key] = spice.read_raw(Path(folder) / f"{name}.raw")
    return RELEASE_RUNS[key]


def release_settling(folder, band, vtune, temp=None, name="release"):
    """VRING after START's release (release_run): the time after release to enter SETTLE_BAND about the
    final value (the mean of the cycle means over the last SETTLE_TAIL), and the largest distance from it
    from 2 ns after release on."""
    data = release_run(folder, band, vtune, temp, name)
    late = data["time"] > SETTLE_RUN - SETTLE_TAIL
    vring = float(np.mean(data["v(vring)"][late]))
    edges = measure.crossings(data["time"], data["v(ph0)"], vring / 2, "rise")
    centres, means = cycle_means(data["time"], data["v(vring)"], edges)
    release = START_RELEASE + 10e-12
    settle, final = settling_time(centres, means, release, SETTLE_TAIL)
    after = centres >= release + 2e-9
    held = float(np.mean(data["v(vring)"][data["time"] < START_RELEASE]))
    return {"settle_ns": settle * 1e9, "error_2ns_mv": float(np.max(np.abs(means[after] - final))) * 1e3,
            "vring_final_v": final, "vring_held_v": held,
            "held_current_ma": float(np.mean(data["i(vammeter)"][data["time"] < START_RELEASE])) * 1e3,
            "running_current_ma": float(np.mean(data["i(vammeter)"][late])) * 1e3}


def regulator_window(folder, regulated, temp=None, vdd=None, name="regulator"):
    """VRING at the two ends of the VTUNE window: measured through vreg and ibias with the ring
    oscillating at a middle band, or the nominal map when they are not built."""
    if not regulated:
        return {vtune: vring_nominal(vtune) for vtune in (VTUNE_LOW, VTUNE_HIGH)}
    points = sweep(MIDDLE_BAND, [VTUNE_LOW, VTUNE_HIGH], folder, True, temp, name, vdd)
    return {point["level"]: point["vring_v"] for point in points}


def frequency(band, vtune, folder=FOLDER, regulated=None, temp=None):
    """Frequency in GHz of one band at one VTUNE, through the regulator when it is built."""
    regulated = regulator_built() if regulated is None else regulated
    level = vtune if regulated else vring_nominal(vtune)
    return sweep(band, [level], folder, regulated, temp, f"frequency{band:02d}")[0]["f_ghz"]


def band_table(folder, regulated, temp=None):
    """Each band at the window's two ends, its VRING from a source set to the regulator's values there."""
    window = regulator_window(folder, regulated, temp)
    table = []
    for band in range(BANDS):
        low, high = sweep(band, [window[VTUNE_LOW], window[VTUNE_HIGH]], folder, False, temp)
        low["vtune"], high["vtune"] = VTUNE_LOW, VTUNE_HIGH
        table.append((band, low, high))
    return table


def reach_table(folder, regulated, temp=None, walk_lengths=None):
    """Rows of the bands the range rows need, in rising code: bands 0 and 31, and every band between a
    band wholly above 4.4 GHz and one wholly below 3.6 GHz (or the end band) that holds the band predicted
    nearest 4 GHz. The prediction takes the period as linear in the code between the two end bands (the
    bank's capacitance is); it only picks where the walk starts, and the walk goes on until it meets a
    measured band wholly outside 3.6-4.4 GHz on each side, so the table holds every band that reaches
    that span as long as the frequency falls with the code (range_figures checks it on the rows).
    walk_lengths, tuning_deck's lengths, are taken by every band but the two end bands."""
    window = regulator_window(folder, regulated, temp)
    rows = {}

    def row(band):
        if band not in rows:
            lengths = None if band in (0, BANDS - 1) else walk_lengths
            low, high = sweep(band, [window[VTUNE_LOW], window[VTUNE_HIGH]], folder, False, temp,
                              lengths=lengths)
            low["vtune"], high["vtune"] = VTUNE_LOW, VTUNE_HIGH
            rows[band] = (band, low, high)
        return rows[band]

    start = predicted_band(row(0), row(BANDS - 1))
    band = start
    while band > 0 and not row(band)[1]["f_ghz"] > REACH_GHZ[1]:
        band -= 1
    band = start
    while band < BANDS - 1 and not row(band)[2]["f_ghz"] < REACH_GHZ[0]:
        band += 1
    return [rows[code] for code in sorted(rows)]


def straddle(frequency, start, first=0, last=BANDS - 1):
    """Adjacent codes (faster, slower) with frequency(faster) > 4 GHz >= frequency(slower), found by a walk
    of one code at a time from start, for a frequency that falls as the code rises: the pair a binary search
    between first and last finds, in fewer calls where start lies near it (frequency is called once a code
    by its callers' caches). 4 GHz outside frequency(first) > 4 GHz >= frequency(last) raises."""
    if not frequency(first) > TARGET_GHZ >= frequency(last):
        raise BenchError(f"4 GHz lies outside bands {first} to {last}")
    code = int(np.clip(start, first, last))
    if frequency(code) > TARGET_GHZ:
        while frequency(code + 1) > TARGET_GHZ:
            code += 1
        return code, code + 1
    while not frequency(code - 1) > TARGET_GHZ:
        code -= 1
    return code - 1, code


def predicted_band(first, last):
    """The band whose mid-window period, taken as linear in the code between rows first and last (the end
    bands), lies nearest 4 GHz's."""
    periods = []
    for _, low, high in (first, last):
        middle = (low["f_ghz"] + high["f_ghz"]) / 2
        if not np.isfinite(middle) or middle <= 0:
            raise BenchError(f"band {first[0] if not periods else last[0]} has no frequency to predict from")
        periods.append(1 / middle)
    if last[0] <= first[0] or periods[1] <= periods[0]:
        raise BenchError("the end bands do not slow with the code")
    share = (1 / TARGET_GHZ - periods[0]) / (periods[1] - periods[0])
    return int(np.clip(round(first[0] + share * (last[0] - first[0])), first[0], last[0]))


def held_band_room(folder, band, temp, supplies=SUPPLY_ENDS, walk_lengths=None):
    """Room for 4 GHz (share of 4 GHz, negative when outside) in a band kept from the other temperature
    end, at temp and at each supply end, through vreg and ibias: the worst, with each end's room.
    walk_lengths as reach_table's (not taken by the end bands)."""
    rooms = {}
    for vdd in supplies:
        tag = f"held_{'cold' if temp < 42.5 else 'hot'}_{vdd * 1000:.0f}mv"
        window = regulator_window(folder, True, temp, vdd, f"{tag}_regulator")
        low, high = sweep(band, [window[VTUNE_LOW], window[VTUNE_HIGH]], folder, False, temp,
                          f"{tag}_band{band:02d}", vdd, None if band in (0, BANDS - 1) else walk_lengths)
        if low["f_ghz"] <= 0 or high["f_ghz"] <= 0:
            raise BenchError(f"band {band} does not oscillate at {temp} C and {vdd} V")
        rooms[vdd] = min(TARGET_GHZ - low["f_ghz"], high["f_ghz"] - TARGET_GHZ) / TARGET_GHZ * 100
    return min(rooms.values()), rooms


def range_figures(table):
    """f_low, f_high, the least adjacent overlap in 3.6-4.4 GHz and the best band's room for 4 GHz, from
    rows (band, low end, high end) in rising code from band 0: every band in turn, or a reach table
    (reach_table) whose gaps each lie between two bands wholly above 4.4 GHz or wholly below 3.6 GHz, and
    whose frequencies fall with the code."""
    codes = [row[0] for row in table]
    if not codes or codes[0] != 0 or any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise BenchError(f"the table holds bands {codes}, not bands in rising order from 0")
    low = np.array([row[1]["f_ghz"] for row in table], dtype=float)
    high = np.array([row[2]["f_ghz"] for row in table], dtype=float)
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise BenchError("a band's frequency is not a number")
    if np.any(low <= 0) or np.any(high <= 0):
        dead = [row[0] for row in table if row[1]["f_ghz"] <= 0 or row[2]["f_ghz"] <= 0]
        raise BenchError(f"the ring does not oscillate in bands {dead}")
    if np.any(high <= low):
        raise BenchError("a band's frequency does not rise with VTUNE")
    gaps = [index for index in range(len(codes) - 1) if codes[index + 1] != codes[index] + 1]
    if gaps:
        if np.any(np.diff(low) >= 0) or np.any(np.diff(high) >= 0):
            raise BenchError("the bands' frequencies do not fall with the code: no band may be left out")
        for index in gaps:
            above = low[index] > REACH_GHZ[1] and low[index + 1] > REACH_GHZ[1]
            below = high[index] < REACH_GHZ[0] and high[index + 1] < REACH_GHZ[0]
            if not (above or below):
                raise BenchError(f"bands {codes[index] + 1} to {codes[index + 1] - 1} are left out beside "
                                 f"3.6-4.4 GHz")
    overlaps = []
    for index in range(len(table) - 1):
        if codes[index + 1] != codes[index] + 1:
            continue
        faster_low, slower_high = low[index], high[index + 1]
        span = (min(faster_low, slower_high), max(faster_low, slower_high))
        if span[1] < REACH_GHZ[0] or span[0] > REACH_GHZ[1]:
            continue
        narrower = min(high[index] - low[index], high[index + 1] - low[index + 1])
        overlaps.append(100 * (slower_high - faster_low) / narrower)
    room = np.minimum(TARGET_GHZ - low, high - TARGET_GHZ) / TARGET_GHZ * 100
    best = int(np.argmax(room))
    return {"f_low_ghz": float(low.min()), "f_high_ghz": float(high.max()),
            "overlap_min_pct": float(min(overlaps)) if overlaps else float("nan"),
            "center_room_pct": float(room[best]), "lock_band": codes[best]}


def lock_point(folder=FOLDER, table=None, regulated=None, temp=None, band=None):
    """Best band (or the band given, whose row the table holds), VTUNE for 4 GHz and the gains there: a
    first estimate from the band's two ends, then three points 30 mV apart around it (after a settling
    segment from a source), fitted by a parabola."""
    regulated = regulator_built() if regulated is None else regulated
    if table is None:
        table = reach_table(folder, regulated, temp)
    if band is None:
        band = range_figures(table)["lock_band"]
    rows = {row[0]: row for row in (table.values() if isinstance(table, dict) else table)}
    if band not in rows:
        raise BenchError(f"the table holds no row of band {band}")
    _, low, high = rows[band]
    guess = VTUNE_LOW + (TARGET_GHZ - low["f_ghz"]) / (high["f_ghz"] - low["f_ghz"]) * (VTUNE_HIGH - VTUNE_LOW)
    vtunes = np.clip(guess + LOCK_STEP * np.array([-1.0, 0.0, 1.0]), VTUNE_LOW, VTUNE_HIGH)
    if regulated:
        points = sweep(band, list(vtunes), folder, True, temp, "lock")
    else:
        levels = [vring_nominal(vtune) for vtune in vtunes]
        points = sweep(band, [levels[1]] + levels, folder, False, temp, "lock")[1:]
    if any(point["f_ghz"] <= 0 for point in points):
        raise BenchError(f"the ring stops near the lock point of band {band}")
    freqs = np.array([point["f_ghz"] for point in points])
    vrings = np.array([point["vring_v"] for point in points])
    currents = np.array([point["current_ma"] for point in points])
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"frequency does not rise with VTUNE near the lock point: {freqs}")
    centre = vtunes[1]
    curve = np.polyfit(vtunes - centre, freqs, 2)
    roots = np.roots(curve - np.array([0, 0, TARGET_GHZ]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise BenchError("no tuning voltage gives 4 GHz near the estimate")
    offset = float(roots[np.argmin(np.abs(roots))])
    vtune = centre + offset
    kvco = float(2 * curve[0] * offset + curve[1])
    vring_slope = float(np.polyfit(vtunes, vrings, 1)[0])
    return {"lock_band": band, "vtune_lock_v": vtune, "kvco_ghz_per_v": kvco,
            "dfdvring_ghz_per_v": kvco / vring_slope,
            "vring_lock_v": float(np.interp(vtune, vtunes, vrings)),
            "ring_current_ma": float(np.interp(vtune, vtunes, currents)),
            "extrapolated": not vtunes[0] <= vtune <= vtunes[-1]}


def bank_deck(state):
    """The band bank of one output (the five bits' capacitors, switches and bottom-plate wire load, as
    netlisted in vco_stage), its top plate at mid-swing, driven by a 1 mV ac source."""
    text = spice.netlist_text(["vco_stage"])
    match = re.search(r"^\.subckt vco_stage .*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError("vco_stage is not in the netlist")
    body = match.group(0)
    lines = [line for line in body.splitlines()
             if re.match(r"^(C[PN]\d|NB[PN]\d|Cwire_X[PN]\d)\s", line, re.I) and re.search(r"\bOUTP\b|\bXP\d\b", line, re.I)]
    if len(lines) != 15:
        raise BenchError(f"expected five bits of capacitor, switch and wire load on OUTP, found {len(lines)} lines")
    gate = "{vdd}" if state else "0"
    return "\n".join(lines) + f"""
vtop OUTP 0 dc 0.25 ac 1m
vb0 B0 0 {gate}
vb1 B1 0 {gate}
vb2 B2 0 {gate}
vb3 B3 0 {gate}
vb4 B4 0 {gate}
vss VSS 0 0
.control
ac lin 1 4g 4g
let admittance = -i(vtop)/1m
let cap = imag(admittance)/(2*pi*4e9)
let tau = real(admittance)/imag(admittance)/(2*pi*4e9)
write bank{state}.raw cap tau
echo zebra_run_complete
.endc
"""


def bank_figures(folder=FOLDER, temp=None):
    """Con/Coff of the bank and its Ron*C with every switch on."""
    result = {}
    for state in (0, 1):
        spice.run(temperature_line(temp) + bank_deck(state), folder, f"bank{state}", cells=["vco_stage"])
        data = spice.read_raw(Path(folder) / f"bank{state}.raw")
        result[state] = (float(np.real(data["cap"][0])), float(np.real(data["tau"][0])))
    if result[0][0] <= 0 or result[1][0] <= 0:
        raise BenchError("the bank's capacitance is not positive")
    return {"con_coff": result[1][0] / result[0][0], "ron_c_ps": result[1][1] * 1e12,
            "bank_on_ff": result[1][0] * 1e15, "bank_off_ff": result[0][0] * 1e15}


def start_deck(ramp, vfinal, band, temp=None, shown=None):
    """START held while VRING ramps from 0 to vfinal, released 0.5 ns after the ramp, then 4 ns run.
    The deck first sweeps VRING from 0 to vfinal at dc with START held (the path), then starts the
    transient from the dc point shown (default 5 ns, or the whole of a shorter ramp) before the ramp's
    end and runs the rest of the ramp at its true slope: the 10 ns ramp's last 5 ns. A 10 us ramp is
    10^5 times slower than any node of the held ring, so the ring follows its dc solution there."""
    slope = vfinal / ramp
    shown = min(ramp, 5e-9 if shown is None else shown)
    begin = vfinal - slope * shown
    release = shown + 0.5e-9
    stop = release + 4e-9
    body = temperature_line(temp) + ring_circuit(band, False, whole_divider=False)
    body += f"vtuning vring_drive 0 {pwl([(0, begin), (shown, vfinal)])}\n"
    body += f"vstart start_drive 0 pwl(0 {{vdd}} {release:.4g} {{vdd}} {release + 20e-12:.4g} 0)\n"
    nodes = " ".join(f"v({node})" for node in PHASES)
    name = f"start_{ramp:.0e}".replace("-", "m").replace("+", "")
    return name, release, stop, body + f""".control
dc vtuning 0 {vfinal:.4g} 0.01
write {name}_path.raw {nodes}
tran 2p {stop:.4g}
write {name}.raw {nodes} v(vring)
echo zebra_run_complete
.endc
"""


def started(data, release, stop):
    """True when all eight phases swing, share one period and sit 45 degrees apart in order."""
    time_axis = data["time"]
    late = time_axis > stop - 2e-9
    vring = float(np.mean(data["v(vring)"][late]))
    trains = []
    for node in PHASES:
        wave = data[f"v({node})"][late]
        if np.ptp(wave) < 0.6 * vring:
            return False, f"{node} swings {np.ptp(wave):.3f} V"
        trains.append(measure.crossings(time_axis[late], wave, vring / 2, "rise"))
    if min(train.size for train in trains) < 3:
        return False, "fewer than three cycles"
    periods = [measure.period(train) for train in trains]
    if max(periods) / min(periods) > 1.02:
        return False, "phases at different periods"
    try:
        error = measure.spacing_error_rms(trains, float(np.mean(periods)))
    except measure.MeasurementError as problem:
        return False, str(problem)
    if error > 0.1 * np.mean(periods) / 8:
        return False, f"spacing error {error * 1e12:.2f} ps rms"
    return True, f"{1e-9 / np.mean(periods):.3f} GHz, spacing error {error * 1e12:.2f} ps rms"


def path_held(data):
    """The dc path with START held: stage 0's outputs apart, no node left at mid-supply, judged where
    VRING is 0.3 V or more; a sweep that never gets there, or holds a value that is not finite, raises."""
    sweep = np.asarray(data["v(v-sweep)"], dtype=float)
    nodes = [np.asarray(data[f"v({node})"], dtype=float) for node in PHASES]
    if any(node.shape != sweep.shape or not np.all(np.isfinite(node)) for node in nodes) or \
            not np.all(np.isfinite(sweep)):
        raise BenchError("the dc path is garbled: a phase is missing points or holds a value that is not finite")
    if not np.any(sweep >= 0.3):
        raise BenchError("the dc path never reaches VRING 0.3 V")
    ok = True
    for index, vring in enumerate(sweep):
        if vring < 0.3:
            continue
        values = [data[f"v({node})"][index] for node in PHASES]
        if data["v(ph0)"][index] - data["v(ph4)"][index] < 0.5 * vring:
            ok = False
        if any(0.3 * vring < value < 0.7 * vring for value in values[1:4] + values[5:8]):
            ok = False
    return ok


def regulated_start_failures(folder, band, vtune, temp=None):
    """Start-up through ibias and vreg: VRING follows VSET's filter (tens of us) whatever the supply's
    ramp, so the held path is the dc solution as VDDL (and START with it) rises from PATH_START, judged where VRING
    is 0.3 V or more; then START is released from the powered operating point (release_run) and the ring
    judged over the run's last 2 ns."""
    nodes = " ".join(f"v({node})" for node in PHASES)
    body = temperature_line(temp) + ring_circuit(band, True, whole_divider=False)
    body += f"vtuning vtune_drive 0 {vtune:.6g}\n"
    path = SHUNT + body + f"""vstart start_drive vddl 0
.control
dc vddl {PATH_START:g} {spice.corner_value('vdd'):.4g} 0.005
write regulated_path.raw {nodes} v(vring)
echo zebra_run_complete
.endc
"""
    simulate(path, folder, "regulated_path", cells(True))
    data = spice.read_raw(Path(folder) / "regulated_path.raw")
    held = path_held({"v(v-sweep)": data["v(vring)"], **{f"v({node})": data[f"v({node})"] for node in PHASES}})
    ok, note = started(release_run(folder, band, vtune, temp), START_RELEASE, SETTLE_RUN)
    if not held:
        note += ", START path not held"
    return (0 if ok and held else 1), f"supply ramp through vreg: {note}"


def start_failures(folder=FOLDER, vfinal=VSET_NOMINAL, band=MIDDLE_BAND, temp=None, slow_shown=None):
    """Start failures after the 10 ns and the 10 us ramp (start_deck), the 10 us ramp's transient from
    slow_shown before its end (default 5 ns), with their notes."""
    failures, notes = 0, []
    for ramp in (10e-9, 10e-6):
        name, release, stop, body = start_deck(ramp, vfinal, band, temp, slow_shown if ramp > 1e-6 else None)
        simulate(body, folder, name, cells(False))
        ok, note = started(spice.read_raw(Path(folder) / f"{name}.raw"), release, stop)
        held = path_held(spice.read_raw(Path(folder) / f"{name}_path.raw"))
        if not held:
            note += ", START path not held"
        failures += 0 if ok and held else 1
        notes.append(f"{ramp * 1e9:g} ns ramp: {note}")
    return failures, notes


def even_state_holds(folder=FOLDER, vring=VSET_NOMINAL, band=MIDDLE_BAND, temp=None):
    """Start from the even state (stage outputs alike, alternating from stage to stage) with START low:
    True when the ring stays there instead of oscillating (DR-7). The ring's start is forced by .ic here,
    the one node of the IP a bench may force."""
    high = f"{vring:.4g}"
    pattern = {"ph0": "0", "ph4": "0", "ph1": high, "ph5": high, "ph2": "0", "ph6": "0", "ph3": high, "ph7": high}
    body = temperature_line(temp) + ring_circuit(band, False, whole_divider=False)
    body += f"vtuning vring_drive 0 {vring:.4g}\nvstart start_drive 0 0\n"
    body += ".ic " + " ".join(f"v({node})={value}" for node, value in pattern.items()) + "\n"
    nodes = " ".join(f"v({node})" for node in PHASES)
    body += f""".control
tran 2p 4n
write even.raw {nodes} v(vring)
echo zebra_run_complete
.endc
"""
    simulate(body, folder, "even", cells(False))
    ok, _ = started(spice.read_raw(Path(folder) / "even.raw"), 0.0, 4e-9)
    return not ok


def filter_rise_deck(start_code, end_code, hold):
    """The band bits' filters under their real switch loads: the code steps from start_code to end_code
    at 1 ns through the bits' 200 ohm drivers, the ring held static by START, run for hold."""
    lines = ['.include "@ROOT@/spice/vco.spice"']
    for bit in range(5):
        before = "{vdd}" if start_code >> bit & 1 else "0"
        after = "{vdd}" if end_code >> bit & 1 else "0"
        lines.append(f"vband{bit} band_drive{bit} 0 pwl(0 {before} 1n {before} 1.02n {after})")
        lines.append(f"rband_drive{bit} band_drive{bit} band{bit} 200")
    phases = " ".join(PHASES)
    lines.append(f"xvco band0 band1 band2 band3 band4 start {phases} vring 0 vco")
    lines.append(f"vring vring 0 {VSET_NOMINAL}")
    lines.append("vstart start 0 {vdd}")
    nodes = " ".join(f"v(xvco.bf{bit})" for bit in range(5))
    return "\n".join(lines) + f"""
.control
tran 1n {hold:.4g} 0 1n
write filter.raw {nodes}
echo zebra_run_complete
.endc
"""


def gate_deck(band, gates, vring, name, temp=None, stop=FIRST_SEGMENT):
    """The running ring with the five switch gates held at the given voltages (the filters' outputs at
    one instant of a code step), VRING from a source: a quasi-static point of the step."""
    body = temperature_line(temp) + ring_circuit(band, False, whole_divider=False)
    for bit, level in enumerate(gates):
        body += f"vgate{bit} xvco.bf{bit} 0 {level:.6g}\n"
    body += f"vtuning vring_drive 0 {vring:.6g}\n"
    body += f"vstart start_drive 0 pwl(0 {{vdd}} {START_RELEASE:.4g} {{vdd}} {START_RELEASE + 20e-12:.4g} 0)\n"
    body += f""".tran {MAX_STEP} {stop:.4g}
.control
run
write {name}.raw v(ph0) v(ph4) v(vring) i(vammeter)
echo zebra_run_complete
.endc
"""
    return body


def settle_to(times, values, final, tolerance):
    """First time after which every value stays within tolerance (relative) of final."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape or not np.all(np.isfinite(values)) or final <= 0:
        raise BenchError("a settling record needs two or more finite points and a positive final value")
    outside = np.nonzero(np.abs(values / final - 1) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= times.size:
        raise BenchError("the record ends outside its settling band")
    last = outside[-1]
    # linear crossing between the last point outside and the first inside
    span = values[last + 1] - values[last]
    edge = final * (1 + np.sign(values[last] / final - 1) * tolerance)
    share = (edge - values[last]) / span if span else 1.0
    return float(times[last] + np.clip(share, 0, 1) * (times[last + 1] - times[last]))


def band_step_settling(folder, start_code, end_code, vring, temp=None, hold=1.2e-6,
                       samples=(0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.6, 1.0)):
    """Ring frequency after a band-code step through the real bit filters: the filter outputs from a
    transient under their switch loads, the frequency at chosen instants from quasi-static decks of the
    running ring with the gates held there. Returns (time to 0.1 % of the final frequency, rows)."""
    name = f"filter_{start_code:02d}_{end_code:02d}"
    body = temperature_line(temp) + filter_rise_deck(start_code, end_code, hold + 1e-9).replace("filter.raw", f"{name}.raw")
    spice.run(body, folder, name, cells=["vco_stage"])
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    rows = []
    for index, after in enumerate(samples):
        at = 1.0e-9 + after * 1e-6
        if at > data["time"][-1]:
            raise BenchError("a sample lies beyond the filter transient")
        gates = [float(np.interp(at, data["time"], data[f"v(xvco.bf{bit})"])) for bit in range(5)]
        deck = f"step_{start_code:02d}_{end_code:02d}_{index:02d}"
        # a slow state shows too few edges in a window: run it again longer
        for stretch in STRETCHES:
            stop = FIRST_SEGMENT * stretch
            simulate(gate_deck(end_code, gates, vring, deck, temp, stop), folder, deck, cells(False))
            figures = window_figures(spice.read_raw(Path(folder) / f"{deck}.raw"), stop - WINDOW * stretch, stop)
            if figures["f_ghz"] > 0:
                break
        else:
            raise BenchError(f"the ring does not oscillate {after * 1e9:.0f} ns after the step {start_code} to {end_code}")
        rows.append((after * 1e-6, gates, figures["f_ghz"]))
    final = rows[-1][2]
    settle = settle_to([row[0] for row in rows], [row[2] for row in rows], final, 1e-3)
    drift = abs(rows[-2][2] / final - 1)
    if drift > 0.5e-3:
        raise BenchError(f"the frequency still moves {drift * 100:.3f} % between the last two samples")
    return settle, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, help="run at this temperature instead of the corner's")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    parser.add_argument("--all-bands", action="store_true",
                        help="measure every band, not only those the range rows need")
    parser.add_argument("--band-steps", action="store_true",
                        help="also measure the frequency settling after band-code steps through the bit filters")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    temp = arguments.temp
    regulated = regulator_built()
    began = time.time()
    if regulated:
        print("# drive: lock point with VTUNE through vreg (VSET from ibias); band ends from a VRING source "
              f"through {SOURCE_OHMS:g} ohm set to vreg's VRING at VTUNE 0.2 and 0.5 V, measured at band {MIDDLE_BAND}")
    else:
        print(f"# drive: VRING from a source through {SOURCE_OHMS:g} ohm, VRING = 0.465 V + 0.25 (VTUNE - 0.35 V)")
    print(f"# corner {spice.corner_name()}, temperature {temp if temp is not None else spice.corner_value('temp')}")

    table = band_table(folder, regulated, temp) if arguments.all_bands else \
        reach_table(folder, regulated, temp, WALK_LENGTHS)
    print(f"# bands measured: {', '.join(str(row[0]) for row in table)}")
    for band, low, high in table:
        print(f"# band {band:2d}: {low['f_ghz']:.3f} to {high['f_ghz']:.3f} GHz, "
              f"VRING {low['vring_v']:.4f} to {high['vring_v']:.4f} V")
    print(f"# VRING window {table[0][1]['vring_v']:.4f} to {table[0][2]['vring_v']:.4f} V")
    figures = range_figures(table)
    lock = lock_point(folder, table, regulated, temp)
    bank = bank_figures(folder, temp)
    failures, notes = start_failures(folder, lock["vring_lock_v"], lock["lock_band"], temp, SLOW_RAMP_SHOWN)
    if regulated:
        failed, note = regulated_start_failures(folder, lock["lock_band"], lock["vtune_lock_v"], temp)
        failures += failed
        notes.append(note)
    for note in notes:
        print(f"# start: {note}")
    even = even_state_holds(folder, lock["vring_lock_v"], lock["lock_band"], temp)
    here = temp if temp is not None else spice.corner_value("temp")
    other = max(TEMPERATURE_ENDS, key=lambda end: abs(end - here))
    held, held_rooms = held_band_room(folder, lock["lock_band"], other, walk_lengths=WALK_LENGTHS)
    release = release_settling(folder, lock["lock_band"], lock["vtune_lock_v"], temp) if regulated else None
    if lock["extrapolated"]:
        print("# lock point extrapolated beyond the three fitted points")

    for key in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "center_room_pct"):
        print(f"{key} = {figures[key]:.4g}")
    print(f"start_failures = {failures}")
    print(f"even_state_holds = {int(even)}")
    for key in ("kvco_ghz_per_v", "dfdvring_ghz_per_v", "vring_lock_v", "vtune_lock_v", "ring_current_ma"):
        print(f"{key} = {lock[key]:.4g}")
    print(f"lock_band = {lock['lock_band']}")
    for vdd, value in held_rooms.items():
        print(f"# band {lock['lock_band']} kept at {other:g} C and {vdd:g} V: room {value:.2f} %")
    print(f"held_band_room_pct = {held:.4g}")
    for key in ("con_coff", "ron_c_ps"):
        print(f"{key} = {bank[key]:.4g}")
    if release:
        print(f"# START held: VRING {release['vring_held_v']:.4f} V, ring {release['held_current_ma']:.3f} mA; "
              f"running: VRING {release['vring_final_v']:.4f} V, ring {release['running_current_ma']:.3f} mA")
        print(f"vring_settle_ns = {release['settle_ns']:.3g}")
        print(f"vring_error_2ns_mv = {release['error_2ns_mv']:.3g}")
        print(f"ring_power_mw = {release['running_current_ma'] * release['vring_final_v']:.3g}")
    if arguments.band_steps:
        band = lock["lock_band"]
        steps = [(0, 16), (16, 8), (band - 1, band), (band + 1, band), (15, 16)]
        worst = 0.0
        for start_code, end_code in steps:
            if not (0 <= start_code < BANDS and 0 <= end_code < BANDS):
                continue
            settle, rows = band_step_settling(folder, start_code, end_code, lock["vring_lock_v"], temp)
            worst = max(worst, settle)
            print(f"# band step {start_code} to {end_code}: {rows[-1][2]:.4f} GHz, within 0.1 % after "
                  f"{settle * 1e9:.0f} ns (gates from the filters' transient, frequency quasi-static)")
        print(f"band_step_settle_ns = {worst * 1e9:.4g}")
    if GEAR_RETRIES:
        print(f"# run again with gear integration: {', '.join(GEAR_RETRIES)}")
    if REGULATED_RETRIES:
        print(f"# figures from {REGULATED_RETRY * 1e9:g} ns, VRING still moving at {REGULATED_RUN * 1e9:g} ns: "
              f"{', '.join(REGULATED_RETRIES)}")
    if RETRY_FIRST:
        print(f"# run at {REGULATED_RETRY * 1e9:g} ns from the first and judged at {REGULATED_RUN * 1e9:g} ns "
              f"first (an earlier deck of the band at that temperature needed it): {', '.join(RETRY_FIRST)}")
    print(f"# run time {time.time() - began:.0f} s")
    if arguments.plot:
        plot(table, arguments.plot, temp if temp is not None else spice.corner_value('temp'))


def plot(table, path, temp):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(5, 3.5), dpi=100)
    for band, low, high in table:
        axes.plot([low["vtune"], high["vtune"]], [low["f_ghz"], high["f_ghz"]], color="tab:blue", linewidth=0.8)
    axes.axhspan(3.6, 4.4, color="0.9")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"bands 0-31, {spice.corner_name()} at {temp:g} C, schematic")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main()
