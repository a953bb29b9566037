"""Phase spacing bench (rows phase_spacing and phase_spacing_yield): the ring with its loads as
benches/vco.py's ring_circuit(band, True, whole_divider=False) gives them (the VCO bench's own deck: four
stages, an output buffer into 5 fF and a tap buffer on each phase, div16 cut after its second stage,
tapload and the pump's bias input), tuned through vreg and ibias to 4 GHz at the corner in force,
nominal and with fixed-seed threshold offsets.

Divider cut (vco.DIVIDER_CUT): the ring sees div16's first stage, loaded by the second; the third and
fourth stages load nothing the ring sees and no spacing deck reads FB. Checked against the whole div16
on seed 17's deck of the CI run of 4a71c75 (tt, design run, schematic, 2026-12-24; tolerance 0.005 ps,
0.01 %): 1.82378 against 1.82376 ps at 3.92985 GHz both, each spacing error within 0.0001 ps; 361
against 415 FinFETs, 11148 against 11199 Newton iterations, device evaluations 0.87 of the whole
divider's.

Lock point: the loop bench's band search and the VCO bench's lock_point at that band, or a band, VTUNE,
Kvco and VRING given on the command line from an earlier search at the same corner (the run says which).

Start: START held low, the ring started by .ic on its eight phases at VRING/2 plus KICK_V sin(2 pi k/8)
on phase k, no other node forced; a deck whose operating point or run stops is tried again with
vco.STRONG_SHUNT (1 Tohm) on every node, then with gear (start_decks). Each run is STOP long at vco.MAX_STEP.

Run length 6 to 5.5 ns, checked on the raw files of the CI run of 4a71c75 at tt, ss and ff, each run
cut at 5.5 ns (tolerance 0.02 ps on every run's figure and on the yield, every run settled): the
lock-point and retuned figures within 0.0094 ps of 6 ns at tt, 0.0098 at ss and 0.0155 at ff, the yield
2.611 / 2.506 / 2.632 against 2.613 / 2.510 / 2.642 ps (tt / ss / ff). Every run settled, the tightest
seed 18 at ss (figure moves 0.038 ps against the rule's 0.04; 5.25 ns fails it there, and seeds 6 and
18 fail at 4.5 ns at tt). Both cuts by signoff sim at tt (design run, schematic, 2026-12-24) against
that CI run: 1.823 against 1.824 ps (seed 17), yield 2.611 against 2.613 ps, every seed within 0.009 ps,
the same three seeds retuned; seed 17's deck 361 FinFETs x 10260 iterations (2764 time points) against
415 x 11199 (3014), 0.80 of the device evaluations; the bench 617 against 869 CPU-s.

Mismatch: for each seed, numpy's default_rng(seed) draws one delvtrand offset from N(0, SIGMA_V) for
every FinFET of the ring stages and the sixteen buffers, in device_names' order. The regulator and the
bias get none: they move VRING, which all phases share, so they move the frequency, not the spacing.

Frequency (design review DR-28): each seed runs once at the lock point's VTUNE. A seed above 4 GHz
(it reads low against its own shorter period) or within NEAR_LIMIT of the row's limit is run again with
VTUNE moved by the lock point's Kvco, then by the secant, to within FREQUENCY_TOLERANCE of 4 GHz in at
most RETUNES runs (else it fails), and reports that run. The nominal ring runs at the lock point only.

Measurement: rising crossings of CK0..CK7 at VDD/2. A cycle's eight spacing errors are
zebra/measure.py's spacing_errors against the mean of the last SETTLE_CYCLES periods; a run's figure is
the mean of its last FIGURE_CYCLES cycles' rms, and its error vector the mean of the same cycles'
vectors. A run is settled when those periods of CK0 lie within PERIOD_TOLERANCE of their mean, the
figure within FIGURE_TOLERANCE of the FIGURE_CYCLES cycles before and each cycle's within FIGURE_SCATTER
of it; else the case fails. err_rms_ps is the worst seed's reported figure, no seed dropped;
err_rms_3sigma_ps (design review DR-32) is the rms at the 99.87 % point over parts from the seeds'
error vectors, the larger of a chi2 and a covariance estimate (zebra/spacing_yield.py).

Hazard: each buffer's input is self-biased through 300 kohm and settles with about 1.8 ns (seven
periods, 1.44 times slower at ss) from wherever the phases start. A start from START's release (the
phases at the rails) or a shorter run leaves that tail in the figure. The tail moves the figure by
three quarters of what is left of it from one window to the next, so the settling rule refuses only a
run with more than about 0.05 ps of tail left.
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
from zebra import measure, spacing_yield, spice  # noqa: E402
import vco  # noqa: E402

FOLDER = spice.run_folder("spacing")
ROW = "phase_spacing"
SEEDS = list(range(1, 21))
SIGMA_V = 0.010
STOP = 5.5e-9
KICK_V = 0.005
# a solver aid for a start whose operating point does not converge (seed 15 at ff with the ring's real
# loads: a singular matrix at a tapload device's inner node): vco.STRONG_SHUNT, 1 Tohm from every node to
# ground, at most 0.74 pA a node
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
    buffers = [line.split()[0].lower() for line in vco.ring_circuit(band, True, whole_divider=False).splitlines()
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
    """The ring deck at one VTUNE, div16 cut after its second stage, START held low, the ring started by
    .ic (start_line), the alter lines before tran."""
    body = vco.ring_circuit(band, True, whole_divider=False) + f"vtuning vtune_drive 0 {vtune:.6g}\n"
    body += "vstart start_drive 0 0\n" + start_line(vring, kick)
    nodes = " ".join(f"v({node})" for node in OUTPUTS)
    control = "\n".join(alters + ["run", f"write {name}.raw {nodes} v(vring)", "echo zebra_run_complete"])
    return body + f".tran {vco.MAX_STEP} {stop:.4g}\n.control\n{control}\n.endc\n"


def start_decks(band, vtune, vring, alters, name):
    """The decks to try in turn, each (label, deck): where ngspice stops with a time step too small (at the
    operating point or in the run), the next. Trap; trap with vco.STRONG_SHUNT on every node; then gear, and
    gear at a 1 ps step, with it (as the VCO bench retries its ring decks)."""
    first = spacing_deck(band, vtune, vring, alters, name)
    shunted = vco.STRONG_SHUNT + first
    gear = ".options method=gear\n" + shunted
    return [("trap", first), ("trap, rshunt", shunted), ("gear, rshunt", gear),
            ("gear at 1 ps, rshunt", gear.replace(f".tran {vco.MAX_STEP} ", ".tran 1p "))]


def spacing_figures(data, vdd):
    """Spacing figure of one run from its CK0..CK7 waves: the mean of the last FIGURE_CYCLES cycles'
    figures, and beside it (errors) the eight spacing errors of the same cycles, averaged. Settledness
    is measured, and a run that is not settled, or a wave that is missing or garbled, raises."""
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
    vectors = []
    for back in range(2 * FIGURE_CYCLES):
        # the trains cut after CK0's edge `back` cycles from the end: the last complete cycle moves back
        end = trains[0][-1 - back] + 1e-15
        try:
            vectors.append(measure.spacing_errors([train[train <= end] for train in trains], period))
        except measure.MeasurementError as problem:
            raise BenchError(f"the phases are garbled: {problem}") from problem
    vectors = np.array(vectors)
    figures = np.sqrt(np.mean(vectors ** 2, axis=1))
    figure = float(np.mean(figures[:FIGURE_CYCLES]))
    drift = figure - float(np.mean(figures[FIGURE_CYCLES:]))
    scatter = float(np.max(np.abs(figures - figure)))
    if abs(drift) > FIGURE_TOLERANCE:
        raise BenchError(f"not settled: the spacing figure moves {drift * 1e12:+.3f} ps from the {FIGURE_CYCLES} cycles "
                         f"before the last {FIGURE_CYCLES} (tolerance {FIGURE_TOLERANCE * 1e12:g} ps)")
    if scatter > FIGURE_SCATTER:
        raise BenchError(f"not settled: a cycle's spacing figure lies {scatter * 1e12:.3f} ps from the mean of the last "
                         f"{FIGURE_CYCLES} (tolerance {FIGURE_SCATTER * 1e12:g} ps)")
    return {"err_rms": figure, "errors": vectors[:FIGURE_CYCLES].mean(axis=0), "period": period,
            "steadiness": steadiness, "wander": abs(drift), "scatter": scatter}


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


def seed_errors(result):
    """A seed's eight spacing errors and period, from the run whose figure the seed reports (seed_figure's)."""
    seed_figure(result)
    run = result["at_lock"] if result.get("retuned") is None else result["retuned"]
    return np.asarray(run["errors"], dtype=float), float(run["period"])


def yield_estimate(results, names):
    """Design review DR-32: the 3-sigma point over parts of the rms spacing error (zebra/spacing_yield.py)
    from the seeds' error vectors. A vector may sum to PERIOD_TOLERANCE of its run's period: its cycles'
    errors sum to their lengths less the mean period, which the settling rule holds that close."""
    vectors, jitter = [], []
    for name in names:
        errors, period = seed_errors(results[name])
        vectors.append(errors)
        jitter.append(PERIOD_TOLERANCE * period)
    return spacing_yield.estimate(vectors, jitter)


def yield_lines(estimate):
    """The yield's printed lines: a comment stating the method, then the figures (ps)."""
    chi2, covariance = estimate["chi2"], estimate["covariance"]
    ps = 1e12
    return [
        f"# DR-32 yield over parts: rms spacing error at the {estimate['point'] * 100:g} % point from the "
        f"{estimate['seeds']} seeds' error vectors (each the mean of its reported run's last {FIGURE_CYCLES} cycles); "
        f"chi2: sigma {chi2['sigma'] * ps:.3f} ps pooled with {chi2['freedom']} degrees of freedom "
        f"({estimate['confidence'] * 100:g} % interval {chi2['sigma_low'] * ps:.3f} to {chi2['sigma_high'] * ps:.3f}), "
        f"point {chi2['quantile'] * ps:.3f} ps ({chi2['quantile_low'] * ps:.3f} to {chi2['quantile_high'] * ps:.3f}); "
        f"covariance (the seeds' mean and 8 x 8 covariance, {spacing_yield.DRAWS} fixed-seed draws): point "
        f"{covariance['quantile'] * ps:.3f} ps; the larger is the figure, set by the {estimate['method']} method",
        f"err_rms_3sigma_ps = {estimate['figure'] * ps:.3f}",
        f"err_rms_3sigma_by_covariance = {int(estimate['method'] == 'covariance')}",
        f"err_rms_3sigma_chi2_ps = {chi2['quantile'] * ps:.3f}",
        f"err_rms_3sigma_chi2_low_ps = {chi2['quantile_low'] * ps:.3f}",
        f"err_rms_3sigma_chi2_high_ps = {chi2['quantile_high'] * ps:.3f}",
        f"err_rms_3sigma_cov_ps = {covariance['quantile'] * ps:.3f}",
        f"spacing_sigma_ps = {chi2['sigma'] * ps:.3f}",
        f"spacing_sigma_low_ps = {chi2['sigma_low'] * ps:.3f}",
        f"spacing_sigma_high_ps = {chi2['sigma_high'] * ps:.3f}",
    ]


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
    print("\n".join(yield_lines(yield_estimate(results, names))))
    print(f"retuned_seeds = {sum(results[name]['retuned'] is not None for name in names)}")
    print(f"f_at_lock_min_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"f_at_lock_max_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"sigma_mv = {SIGMA_V * 1e3:g}")
    print(f"spacing_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
