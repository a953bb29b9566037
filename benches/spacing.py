"""Phase spacing bench (row phase_spacing): the ring with its loads as benches/vco.py's ring_circuit
gives them, tuned through vreg and ibias to 4 GHz at the corner in force, with fixed-seed threshold
offsets on its FinFETs.

Circuit: benches/vco.py's ring_circuit(band, True), the VCO bench's own deck: the four ring stages,
sixteen buffers (an output buffer into 5 fF and a tap buffer into the divider's input on each phase),
VTUNE held through vreg, VSET from ibias. The lock point is the loop bench's band search (benches/loop.py
band_search) followed by the VCO bench's lock_point at that band, or a band, VTUNE, Kvco and VRING given
on the command line from an earlier search at the same corner (the run says which).

The ring's start: START is held low (the ring free) and the ring is started by .ic on its eight phases,
VRING/2 (the lock point's VRING) plus a 5 mV pattern sin(2 pi k / 8) on phase k; no other node is forced.
Why not START's release: in its held state the phases sit at the rails, and each buffer's input stage
(8 fF coupling into an inverter self-biased by 300 kohm) takes its bias there; once the ring runs, the
bias is half a swing off and settles with a time constant of about 1.8 ns (7 periods at 4 GHz), the
buffers' duty cycle with it (the nominal ring restarted from its own end state read 0.025 ps from the
first cycle with every node set, 7.9 ps with the ring's nodes alone and 0.022 ps with all but the
regulator's and the bias's). Where the operating point with the phases held does not converge (seed
15 at ff with the ring's real loads: a singular matrix at a tapload device's inner node), the deck is
run again with 1 Tohm from every node to ground (ngspice's rshunt, a solver aid of at most 0.74 pA a
node), then with gear integration (start_decks). From START's release the figure read 8 ps at 1.3 ns
and was still 0.01 to 0.03 ps from its end at 11 ns (run at tt, 2026-12-23, the previous 12 ns
setting); from the ring's start at mid-level the nominal ring read 0.17 ps at 1.1 ns and 0.022 ps at
6 ns, within 0.002 ps of 8 ns.

Mismatch: for each seed 1..20, numpy's default_rng(seed) draws one threshold offset (delvtrand) from
N(0, 10 mV) for every FinFET of the four ring stages and of the sixteen buffers, in the fixed order of
device_names(); alter lines in the .control block set them before tran. The regulator's and the bias's
offsets get none: they move VRING, which all phases share, so they shift the frequency (the loop takes
it back) and not the spacing.

Frequency (design review DR-28): each seed is run once at the lock point's VTUNE. The offsets move the
ring's frequency (3.89 to 4.05 GHz at tt in the first runs). A seed running fast reads its spacing
against its own shorter period and reads low there, so every seed that runs above 4 GHz, or reads
within NEAR_LIMIT (5 %) of the row's limit, is run again with VTUNE moved by the lock point's measured
Kvco (one step; the secant through its last two runs if that step lands outside FREQUENCY_TOLERANCE of
4 GHz, at most RETUNES runs, else the seed fails) and its figure at 4 GHz replaces the lock point's. A
seed at or below 4 GHz reads high at the lock point (its delays are longer than at 4 GHz) and keeps that
figure. The row's figure err_rms_ps is the worst over the twenty seeds of the retuned figure where
retuned, else the lock point's figure; no seed is dropped. The nominal ring (no offsets) runs at the lock
point as a check and is not retuned.

Measurement: rising crossings of CK0..CK7 (the output buffers' outputs) at VDD/2. A cycle's figure is
zebra/measure.py's spacing_error_rms (the eight spacings of a complete cycle against the mean period of
the settled cycles over eight); a run's figure is the mean of its last FIGURE_CYCLES (4) cycles'. The
mean, not the last cycle alone: at ff each cycle's figure wanders +-0.035 ps with a beat of about 12
cycles between the edges and the 2 ps time grid (seed 12 at ff failed the earlier rule of each of the
last 8 cycles within 0.06 ps of the last one at 0.068 ps). A run is settled when the last SETTLE_CYCLES
periods of CK0 each lie within PERIOD_TOLERANCE of their mean, the figure moves by at most
FIGURE_TOLERANCE (0.04 ps) from the FIGURE_CYCLES cycles before, and each of those eight cycles' figures
lies within FIGURE_SCATTER (0.1 ps) of the figure; otherwise the case fails. A tail decaying with the
buffers' 1.8 ns moves the figure by three quarters of what is left of it from one four-cycle window to
the next, so the rule fails a run with more than about 0.05 ps of tail left.

Run length and cost (transistors, schematic, design runs of 2026-12-23, lock point band 7, VTUNE
0.32503 V at tt; band 1, 0.31101 V at ss; band 19, 0.35243 V at ff). STOP = 6 ns from the ring's start:
the figure (the mean of the last four of about 24 cycles) lies within 0.013 ps of the same runs' figure
at 8 ns (mean of the last 8 cycles) for the nominal ring and all twenty seeds at tt, within 0.011 ps of
12 ns at ff (seeds 12 and 18) and 0.008 ps at ss (seed 17). Against the previous setting (START's
release, 12 ns, the last cycle's figure) at tt every lock-point figure lies within 0.034 ps (mean
difference -0.0003 ps, frequencies 0.5 MHz lower); tolerance 0.04 ps, as the previous setting was
itself 0.01 to 0.04 ps from its end: at ss seed 17 read 1.658 ps there, still rising 0.024 ps a ns, against 1.701 at 6 ns and 1.6935
at 12 ns from the ring's start (the buffers' bias settles 1.44 times slower at ss, rfac and cfac 1.2).
A run costs about 1.42 CPU-s a simulated ns at tt (213 FinFETs), with no measurable fixed cost (3 ns
4.3 s, 12 ns 17 s), so decks are run one a seed: several seeds in one ngspice run would save nothing.
The step stays at vco.MAX_STEP (2 ps): larger steps stop ASAP7 ring decks with a time step too small,
and the step's beat already sets the figure's scatter at ff. Retuning takes one run a retuned seed
(the first step by the measured Kvco landed within 0.2 % of 4 GHz for every seed run so far). Whole
bench by signoff sim (two runs at once, the lock-point search included, on a loaded machine): 5.3, 4.9
and 6.0 CPU-minutes at tt, ss and ff with the capacitor stand-ins on the taps, against about 14 at tt for
the previous setting. With the ring's real loads of design review DR-31 (div16 on TAP0, tapload on
TAP1..7, the pump's bias input on IBN0: 415 FinFETs a deck in place of 213) and the VCO bench's shorter
search decks (tried from the VCO bench's branch), tt took 8.8 CPU-minutes (1.824 ps, the same figure)
and ff 10.4 (1.844 ps, seed 17 retuned from 1.927 at the lock point; seed 15's two runs needed rshunt);
ss was not measured with them (the search's regulated deck at the middle band, 4.5 ns there, stopped on
VRING still moving 0.173 mV/ns) and scales to about 8 CPU-minutes.

Where the CPU goes, and cuts measured and not taken (transistors, schematic, signoff sim of this deck on
c20a257, 2026-12-23, a machine shared with three other sign-off jobs; the CI run of 56f258f charged 10.2 /
10.4 / 11.0 CPU-minutes at tt / ss / ff). tt: 711 CPU-s in 35 runs, 1.824 ps (seed 17); the search 113
(the regulator window's two 4.5 ns decks 37, six band decks 33, the lock point's three decks 43), the
nominal ring and twenty seeds 517 (22 to 30 s a 6 ns run: 3014 time points, every one at the 2 ps step,
3.5 Newton iterations each, 92 % of it device evaluation), three retunes 81. ss: 770 CPU-s in 38 runs,
1.702 ps; the search 188 (both regulator decks drifted at 4.5 ns and ran again at 7: 83; band 31 shows too
few edges at the window's low end and ran at stretch 1, 2 and 4: 34), seeds 517, three retunes 65. The
seed runs are at their shortest: the figures of those same runs cut at an earlier stop (the first part of
a longer run is the shorter run: the step is 2 ps either way) fail the settling rule at 4.5 ns at tt
(seeds 6 and 18) and at 5 ns at ss (seed 18); at 5.5 ns seed 18 at ss moves 0.038 ps against the rule's
0.04 (0.024 at 6 ns), and at 5 ns at tt 0.034. The ring's start kick is near its best (the nominal deck of
the tt run above, run by hand with its .ic changed): it read 0.284, 0.414 and 1.441 ps at 0.6 ns with
kicks of 1, 20 and 50 mV against 0.154 ps at 5 mV, and 0.021, 0.028 and 0.068 ps at 5.9 ns against 0.019
ps; the ring's own operating point (an op of the same deck without .ic) is no start either: with offsets
it latches (seed 18 at tt: phases at 0.29 to 0.31 V and 0.12 to 0.15 V). A retune that goes on from the
lock point's run (ngspice halted at 6 ns by `stop when`, VTUNE's source altered, resumed for 4 ns; run at
ss): the lock-point figures are equal to the digit, but after the VTUNE step the regulator settles slowly:
seed 16's periods were still 0.078 % off their mean 4 ns after it (0.1 % allowed; 3 ns fails the rule for
seeds 15 and 16), its figure 0.859 ps against 0.835 from a fresh run (seeds 15 and 3: +0.012 and -0.007
ps), and the three retunes took 129 CPU-s against 136: not taken.
"""
import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from zebra import measure, spice  # noqa: E402
import vco  # noqa: E402

FOLDER = spice.run_folder("spacing")
ROW = "phase_spacing"
SEEDS = list(range(1, 21))
SIGMA_V = 0.010
STOP = 6e-9
KICK_V = 0.005
# a solver aid for a start whose operating point does not converge (seed 15 at ff with the ring's real
# loads: a singular matrix at a tapload device's inner node): 1 Tohm from every node to ground, at most
# 0.74 pA a node
RSHUNT_OHMS = 1e12
SETTLE_CYCLES = 8
PERIOD_TOLERANCE = 1e-3
FIGURE_CYCLES = 4
FIGURE_TOLERANCE = 0.04e-12
FIGURE_SCATTER = 0.1e-12
WORKERS = 2
TARGET_HZ = 4e9
NEAR_LIMIT = 0.05
FREQUENCY_TOLERANCE = 2e-3
RETUNES = 3
MAX_RETUNE_V = 0.05
GROUPS = ("all", "ring", "buffers")
OUTPUTS = [f"ck{index}" for index in range(8)]


class BenchError(RuntimeError):
    pass


def _subckt(text, name):
    match = re.search(rf"^\.subckt {name}\s.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    return match.group(0)


def finfets(text, name):
    """Names (lower case) of the FinFET instances of one subcircuit of a netlist."""
    found = [line.split()[0].lower() for line in _subckt(text, name).splitlines()
             if re.match(r"^N\w*\s+(\S+\s+){4}[pn]mos\w*", line, re.I)]
    if not found:
        raise BenchError(f"subcircuit {name} holds no FinFET")
    return found


def device_names(band=0):
    """(ring devices, buffer devices) as ngspice names them, in the order the offsets are drawn: each
    stage of the vco in turn, every FinFET of vco_stage; then each buffer of the ring's deck (output
    then tap buffer of each phase), every FinFET of buf."""
    stage = finfets(spice.netlist_text(["vco_stage"]), "vco_stage")
    buffer = finfets(spice.netlist_text(["buf"]), "buf")
    vco_text = (spice.ROOT / "spice" / "vco.spice").read_text()
    stages = [line.split()[0].lower() for line in _subckt(vco_text, "vco").splitlines()
              if re.match(r"^X\w+\s.*\svco_stage\s*$", line, re.I)]
    buffers = [line.split()[0].lower() for line in vco.ring_circuit(band, True).splitlines()
               if re.match(r"^x\w+\s.*\sbuf\s*$", line, re.I)]
    if len(stages) != 4 or len(buffers) != 16:
        raise BenchError(f"the deck holds {len(stages)} ring stages and {len(buffers)} buffers, not 4 and 16")
    ring = [f"n.xvco.{instance}.{device}" for instance in stages for device in stage]
    return ring, [f"n.{instance}.{device}" for instance in buffers for device in buffer]


def offsets(seed, count, sigma=SIGMA_V):
    """The seed's threshold offsets (V), one a device in device_names' order."""
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def alter_lines(devices, values):
    return [f"alter @{device}[delvtrand] = {value:.6g}" for device, value in zip(devices, values)]


def start_line(vring, kick=KICK_V):
    """The ring's start: .ic of its eight phases at VRING/2 plus kick * sin(2 pi k / 8) on phase k (so
    phase k + 4 mirrors phase k about mid-level, as the stage's two outputs do)."""
    if not (np.isfinite(vring) and vring > 0 and 0 < kick < vring / 2):
        raise BenchError(f"the ring's start needs 0 < kick < VRING/2, has VRING {vring} V, kick {kick} V")
    values = [vring / 2 + kick * math.sin(2 * math.pi * index / 8) for index in range(8)]
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in zip(vco.PHASES, values)) + "\n"


def spacing_deck(band, vtune, vring, alters, name, stop=STOP, kick=KICK_V):
    """The ring deck at one VTUNE, START held low, the ring started by .ic (start_line), the alter lines
    before tran."""
    body = vco.ring_circuit(band, True) + f"vtuning vtune_drive 0 {vtune:.6g}\n"
    body += "vstart start_drive 0 0\n" + start_line(vring, kick)
    nodes = " ".join(f"v({node})" for node in OUTPUTS)
    control = "\n".join(alters + ["run", f"write {name}.raw {nodes} v(vring)", "echo zebra_run_complete"])
    return body + f".tran {vco.MAX_STEP} {stop:.4g}\n.control\n{control}\n.endc\n"


def start_decks(band, vtune, vring, alters, name):
    """The decks to try in turn, each (label, deck): where ngspice stops with a time step too small (at the
    operating point or in the run), the next. Trap; trap with RSHUNT_OHMS on every node; then gear, and
    gear at a 1 ps step, with it (as the VCO bench retries its ring decks)."""
    first = spacing_deck(band, vtune, vring, alters, name)
    shunted = f".options rshunt={RSHUNT_OHMS:g}\n" + first
    gear = ".options method=gear\n" + shunted
    return [("trap", first), ("trap, rshunt", shunted), ("gear, rshunt", gear),
            ("gear at 1 ps, rshunt", gear.replace(f".tran {vco.MAX_STEP} ", ".tran 1p "))]


def spacing_figures(data, vdd):
    """Spacing figure of one run from its CK0..CK7 waves: the mean of the last FIGURE_CYCLES cycles'
    figures. Settledness is measured, and a run that is not settled, or a wave that is missing or
    garbled, raises."""
    missing = [node for node in OUTPUTS if f"v({node})" not in data]
    if "time" not in data or missing:
        raise BenchError(f"the run lacks {', '.join(missing) or 'its time axis'}")
    try:
        trains = [measure.crossings(data["time"], data[f"v({node})"], vdd / 2, "rise") for node in OUTPUTS]
    except measure.MeasurementError as problem:
        raise BenchError(f"a clock wave is garbled: {problem}") from problem
    least = max(SETTLE_CYCLES, 2 * FIGURE_CYCLES) + 2
    if min(train.size for train in trains) < least:
        raise BenchError(f"a clock shows fewer than {least} rising edges")
    last = trains[0][-(SETTLE_CYCLES + 1):]
    periods = np.diff(last)
    period = float(np.mean(periods))
    steadiness = float(np.max(np.abs(periods / period - 1)))
    if steadiness > PERIOD_TOLERANCE:
        raise BenchError(f"not settled: a period of the last {SETTLE_CYCLES} cycles is {steadiness * 100:.3f} % off "
                         f"their mean (tolerance {PERIOD_TOLERANCE * 100:g} %)")
    figures = []
    for back in range(2 * FIGURE_CYCLES):
        # the trains cut after CK0's edge `back` cycles from the end: the last complete cycle moves back
        end = trains[0][-1 - back] + 1e-15
        try:
            figures.append(measure.spacing_error_rms([train[train <= end] for train in trains], period))
        except measure.MeasurementError as problem:
            raise BenchError(f"the phases are garbled: {problem}") from problem
    figures = np.array(figures)
    figure = float(np.mean(figures[:FIGURE_CYCLES]))
    drift = figure - float(np.mean(figures[FIGURE_CYCLES:]))
    scatter = float(np.max(np.abs(figures - figure)))
    if abs(drift) > FIGURE_TOLERANCE:
        raise BenchError(f"not settled: the spacing figure moves {drift * 1e12:+.3f} ps from the {FIGURE_CYCLES} cycles "
                         f"before the last {FIGURE_CYCLES} (tolerance {FIGURE_TOLERANCE * 1e12:g} ps)")
    if scatter > FIGURE_SCATTER:
        raise BenchError(f"not settled: a cycle's spacing figure lies {scatter * 1e12:.3f} ps from the mean of the last "
                         f"{FIGURE_CYCLES} (tolerance {FIGURE_SCATTER * 1e12:g} ps)")
    return {"err_rms": figure, "period": period, "steadiness": steadiness, "wander": abs(drift), "scatter": scatter}


def row_limit(path=spice.LIMITS, row=ROW):
    """The row's maximum (seconds) from the locked limits."""
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if spec.get("name") == row:
            if spec.get("unit", "").split()[0] != "ps" or not float(spec.get("max", "nan")) > 0:
                raise BenchError(f"row {row} has no positive maximum in ps")
            return float(spec["max"]) * 1e-12
    raise BenchError(f"row {row} is not in {Path(path).name}")


def _checked(frequency, figure):
    frequency, figure = float(frequency), float(figure)
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(figure) and figure >= 0):
        raise BenchError(f"a seed's run reads {frequency} Hz and {figure} s: not a measurement")
    return frequency, figure


def needs_retune(frequency, figure, limit, target=TARGET_HZ, near=NEAR_LIMIT):
    """Design review DR-28: a seed is retuned to 4 GHz when its lock-point run is above 4 GHz (it reads
    low there) or its figure lies within `near` of the limit."""
    frequency, figure = _checked(frequency, figure)
    if not (np.isfinite(limit) and limit > 0):
        raise BenchError(f"the limit {limit} is not a positive number")
    return frequency > target or figure >= (1 - near) * limit


def seed_figure(result):
    """A seed's figure for the row: the retuned run's where it was retuned, else the lock point's."""
    first = result["at_lock"]
    _checked(1 / first["period"], first["err_rms"])
    if result.get("retuned") is None:
        return first["err_rms"]
    retuned = result["retuned"]
    _checked(1 / retuned["period"], retuned["err_rms"])
    return retuned["err_rms"]


def worst_seed(seeds, figures):
    """The seed with the largest figure, that figure, the mean and the spread (sample standard deviation,
    not a number for one seed)."""
    if len(seeds) != len(figures) or not seeds:
        raise BenchError("a worst seed needs one figure a seed")
    index, value = measure.worst(figures)
    values = np.asarray(figures, dtype=float)
    return seeds[index], value, float(values.mean()), float(values.std(ddof=1)) if values.size > 1 else float("nan")


def next_vtune(tries, kvco, target=TARGET_HZ):
    """VTUNE for the next run from the runs so far, each (VTUNE, frequency in Hz): one step by the lock
    point's Kvco (Hz/V) from the first, then the secant through the last two."""
    if not tries or not kvco > 0:
        raise BenchError("retuning needs a run and a positive Kvco")
    vtune, frequency = tries[-1]
    if len(tries) > 1:
        (before, slower), slope = tries[-2], None
        if frequency != slower and vtune != before:
            slope = (frequency - slower) / (vtune - before)
        kvco = slope if slope and slope > 0 else kvco
    step = (target - frequency) / kvco
    if not np.isfinite(step) or abs(step) > MAX_RETUNE_V:
        raise BenchError(f"retuning would move VTUNE by {step * 1e3:.1f} mV (limit {MAX_RETUNE_V * 1e3:g} mV)")
    return vtune + step


# runs that went through on a later deck of start_decks: (run, label)
RETRIED = []


def _run(folder, band, vtune, vring, alters, deck, vdd):
    label, stopped = spice.run_first(start_decks(band, vtune, vring, alters, deck), folder, deck, cells=vco.cells(True))
    if stopped:
        RETRIED.append((deck, label))
    figures = spacing_figures(spice.read_raw(Path(folder) / f"{deck}.raw"), vdd)
    figures["vtune"] = vtune
    figures["cpu"] = spice.cpu_seconds(folder, deck)
    return figures


def run_case(folder, band, vtune, vring, kvco, alters, name, vdd, limit):
    """One case at the lock point's VTUNE; a seed that needs_retune is run again with VTUNE moved
    (next_vtune) until it runs within FREQUENCY_TOLERANCE of 4 GHz, at most RETUNES times. limit None
    (the nominal ring) runs at the lock point only."""
    case = Path(folder) / name
    first = _run(case, band, vtune, vring, alters, name, vdd)
    result = {"at_lock": first, "retuned": None, "retunes": 0, "cpu": first["cpu"]}
    if limit is None or not needs_retune(1 / first["period"], first["err_rms"], limit):
        return result
    tries = [(vtune, 1 / first["period"])]
    for attempt in range(1, RETUNES + 1):
        run = _run(case, band, next_vtune(tries, kvco), vring, alters, f"{name}_retune{attempt}", vdd)
        result["cpu"] += run["cpu"]
        tries.append((run["vtune"], 1 / run["period"]))
        if abs(tries[-1][1] / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
            result.update(retuned=run, retunes=attempt)
            return result
    raise BenchError(f"{name}: {tries[-1][1] / 1e9:.4f} GHz after {RETUNES} retuning runs")


def lock(folder, given):
    if given:
        band, vtune, kvco, vring = given.split(":")
        print(f"# lock point given on the command line: band {int(band)}, VTUNE {float(vtune):.5f} V, "
              f"Kvco {float(kvco):.4g} GHz/V, VRING {float(vring):.4f} V (from the loop bench's band search and "
              "the VCO bench's lock_point at this corner)")
        return int(band), float(vtune), float(kvco) * 1e9, float(vring), 0.0
    import loop
    band, rows = loop.band_search(folder / "vco")
    point = vco.lock_point(folder / "vco", rows, True, band=band)
    seconds = sum(value for key, value in spice.CPU_SECONDS.items() if Path(key).parent == folder / "vco")
    print(f"# lock point: the loop bench's band search and the VCO bench's lock_point: band {band}, "
          f"VTUNE {point['vtune_lock_v']:.5f} V, VRING {point['vring_lock_v']:.4f} V, "
          f"Kvco {point['kvco_ghz_per_v']:.4g} GHz/V")
    return band, point["vtune_lock_v"], point["kvco_ghz_per_v"] * 1e9, point["vring_lock_v"], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--lock", help="BAND:VTUNE:KVCO_GHZ_PER_V:VRING from an earlier search at this corner, "
                                       "instead of searching")
    parser.add_argument("--seeds", default=f"{SEEDS[0]}-{SEEDS[-1]}", help="seeds as FIRST-LAST or a list A,B")
    parser.add_argument("--group", choices=GROUPS, default="all",
                        help="offsets on every device, or the ring stages' only, or the buffers' only")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    if "-" in arguments.seeds:
        first, last = (int(word) for word in arguments.seeds.split("-"))
        seeds = list(range(first, last + 1))
    else:
        seeds = [int(word) for word in arguments.seeds.split(",")]
    if not vco.regulator_built():
        raise BenchError("vreg and ibias are not built: the spacing bench tunes through them")
    vdd = spice.corner_value("vdd")
    limit = row_limit()
    print(f"# corner {spice.corner_name()}, {spice.corner_value('temp'):g} C, VDD {vdd:g} V; transistors "
          "(schematic): ring and sixteen buffers through vreg and ibias")
    band, vtune, kvco, vring, search_cpu = lock(folder, arguments.lock)
    ring, buffers = device_names(band)
    devices = ring + buffers
    print(f"# offsets: delvtrand from N(0, {SIGMA_V * 1e3:g} mV) by default_rng(seed) on {len(ring)} ring "
          f"and {len(buffers)} buffer FinFETs, group '{arguments.group}'; none on vreg and ibias (common to "
          f"all phases); seeds {', '.join(str(seed) for seed in seeds)}")
    print(f"# run {STOP * 1e9:g} ns at a {vco.MAX_STEP} step; START held low, the ring started by .ic on its eight "
          f"phases (VRING/2 = {vring / 2:.4f} V plus {KICK_V * 1e3:g} mV sin(2 pi k/8)), no other node forced; "
          f"settled: last {SETTLE_CYCLES} periods of CK0 within {PERIOD_TOLERANCE * 100:g} % of their mean; figure the "
          f"mean of the last {FIGURE_CYCLES} cycles', within {FIGURE_TOLERANCE * 1e12:g} ps of the {FIGURE_CYCLES} before "
          f"and each cycle's within {FIGURE_SCATTER * 1e12:g} ps of it")
    print(f"# DR-28: one run a seed at the lock point; a seed above {TARGET_HZ / 1e9:g} GHz or at or above "
          f"{(1 - NEAR_LIMIT) * limit * 1e12:.3f} ps ({NEAR_LIMIT * 100:g} % inside the {limit * 1e12:g} ps limit) "
          f"is retuned to within {FREQUENCY_TOLERANCE * 100:g} % of 4 GHz by VTUNE and reported there")
    keep = np.array([arguments.group != "buffers"] * len(ring) + [arguments.group != "ring"] * len(buffers))
    cases = [("nominal", [], None)]
    for seed in seeds:
        values = offsets(seed, len(devices)) * keep
        cases.append((f"seed{seed:02d}", alter_lines(devices, values), limit))
    began = time.time()
    with ThreadPoolExecutor(max_workers=max(1, arguments.workers)) as pool:
        futures = {name: pool.submit(run_case, folder, band, vtune, vring, kvco, alters, name, vdd, bound)
                   for name, alters, bound in cases}
        results, failed = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BenchError, spice.SimulationError, measure.MeasurementError) as problem:
                failed.append(name)
                print(f"# {name}: FAILED: {problem}")
    for name, result in results.items():
        first, retuned = result["at_lock"], result["retuned"]
        line = (f"# {name}: at the lock point {first['err_rms'] * 1e12:.3f} ps rms at {1e-9 / first['period']:.4f} GHz "
                f"(periods within {first['steadiness'] * 100:.4f} %, figure moves {first['wander'] * 1e12:.3f} ps, cycles "
                f"within {first['scatter'] * 1e12:.3f} ps)")
        if retuned is not None:
            line += (f"; retuned ({result['retunes']} run{'s' if result['retunes'] > 1 else ''}) "
                     f"{retuned['err_rms'] * 1e12:.3f} ps rms at {1e-9 / retuned['period']:.4f} GHz, VTUNE "
                     f"{retuned['vtune']:.5f} V (figure moves {retuned['wander'] * 1e12:.3f} ps)")
        elif name != "nominal":
            line += "; not retuned"
        print(line + f"; {result['cpu']:.0f} CPU s")
    if RETRIED:
        print(f"# run again after a time step too small: {', '.join(f'{run} ({label})' for run, label in RETRIED)}")
    cpu = search_cpu + sum(result["cpu"] for result in results.values())
    print(f"# wall {time.time() - began:.0f} s for the seeds; CPU includes the lock-point search ({search_cpu:.0f} s)")
    if failed:
        print(f"spacing_cpu_s = {cpu:.0f}")
        raise SystemExit(f"spacing bench: {len(failed)} run(s) failed: {', '.join(failed)}")
    names = [f"seed{seed:02d}" for seed in seeds]
    seed, worst, mean, spread = worst_seed(seeds, [seed_figure(results[name]) for name in names])
    at_lock = worst_seed(seeds, [results[name]["at_lock"]["err_rms"] for name in names])
    frequencies = [1 / results[name]["at_lock"]["period"] for name in names]
    print(f"err_rms_ps = {worst * 1e12:.3f}")
    print(f"err_rms_worst_seed = {seed}")
    print(f"err_rms_mean_ps = {mean * 1e12:.3f}")
    print(f"err_rms_spread_ps = {spread * 1e12:.3f}")
    print(f"err_rms_nominal_ps = {results['nominal']['at_lock']['err_rms'] * 1e12:.3f}")
    print(f"err_rms_at_lock_vtune_ps = {at_lock[1] * 1e12:.3f}")
    print(f"err_rms_at_lock_vtune_worst_seed = {at_lock[0]}")
    print(f"retuned_seeds = {sum(results[name]['retuned'] is not None for name in names)}")
    print(f"f_at_lock_min_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"f_at_lock_max_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"sigma_mv = {SIGMA_V * 1e3:g}")
    print(f"spacing_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
