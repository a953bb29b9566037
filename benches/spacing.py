"""Phase spacing bench (row phase_spacing): the ring with its real loads, tuned through vreg and ibias to
4 GHz at the corner in force, with fixed-seed threshold offsets on its FinFETs.

Circuit: benches/vco.py's ring_circuit(band, True), the VCO bench's own deck: the four ring stages,
sixteen buffers (an output buffer into 5 fF and a tap buffer into the divider's input on each phase),
VTUNE held at the lock point through vreg, VSET from ibias. The lock point is the loop bench's band
search (benches/loop.py band_search) followed by the VCO bench's lock_point at that band, or a band and
VTUNE given on the command line from an earlier search at the same corner (the run says which).
START is released at 0.1 ns as in the VCO bench; the deck starts from its operating point with START
held and forces no node (no .ic).

Mismatch: for each seed 1..20, numpy's default_rng(seed) draws one threshold offset (delvtrand) from
N(0, 10 mV) for every FinFET of the four ring stages and of the sixteen buffers, in the fixed order of
device_names(); alter lines in the .control block set them before tran. The regulator's and the bias's
offsets get none: they move VRING, which all phases share, so they shift the frequency (the loop takes
it back) and not the spacing.

Frequency: the ring's offsets move its frequency too (3.88 to 4.05 GHz at the lock point over the
seeds at ss, tt and ff in the first runs); as the loop would, each case is run again with VTUNE moved,
first by the lock point's Kvco, then by the secant through its last two runs, until it runs within
FREQUENCY_TOLERANCE of 4 GHz (at most RETUNES times, or it
fails). The figure is taken there; the lock point's VTUNE figure is printed beside it.

Measurement: rising crossings of CK0..CK7 (the output buffers' outputs) at VDD/2. A run is settled when
the last SETTLE_CYCLES periods of CK0 each lie within PERIOD_TOLERANCE of their mean and the spacing
figure of each of the last FIGURE_CYCLES cycles lies within FIGURE_TOLERANCE of the last one; otherwise
the case fails. The figure is zebra/measure.py's spacing_error_rms (the eight spacings of the last
complete cycle against the mean period of the settled cycles over eight). The row's figure err_rms_ps
is the worst seed.
"""
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from zebra import measure, spice  # noqa: E402
import vco  # noqa: E402

FOLDER = spice.run_folder("spacing")
SEEDS = list(range(1, 21))
SIGMA_V = 0.010
STOP = 12e-9
SETTLE_CYCLES = 8
PERIOD_TOLERANCE = 1e-3
FIGURE_CYCLES = 4
FIGURE_TOLERANCE = 0.2e-12
WORKERS = 6
TARGET_HZ = 4e9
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


def spacing_deck(band, vtune, alters, name):
    """The ring deck at the lock point with the alter lines before tran."""
    body = vco.ring_circuit(band, True) + f"vtuning vtune_drive 0 {vtune:.6g}\n"
    body += (f"vstart start_drive 0 pwl(0 {{vdd}} {vco.START_RELEASE:.4g} {{vdd}} "
             f"{vco.START_RELEASE + 20e-12:.4g} 0)\n")
    nodes = " ".join(f"v({node})" for node in OUTPUTS)
    control = "\n".join(alters + ["run", f"write {name}.raw {nodes} v(vring)", "echo zebra_run_complete"])
    return body + f".tran {vco.MAX_STEP} {STOP:.4g}\n.control\n{control}\n.endc\n"


def spacing_figures(data, vdd):
    """Spacing figure of one run from its CK0..CK7 waves: settledness is measured, and a run that is not
    settled, or a wave that is missing or garbled, raises."""
    missing = [node for node in OUTPUTS if f"v({node})" not in data]
    if "time" not in data or missing:
        raise BenchError(f"the run lacks {', '.join(missing) or 'its time axis'}")
    try:
        trains = [measure.crossings(data["time"], data[f"v({node})"], vdd / 2, "rise") for node in OUTPUTS]
    except measure.MeasurementError as problem:
        raise BenchError(f"a clock wave is garbled: {problem}") from problem
    if min(train.size for train in trains) < SETTLE_CYCLES + 2:
        raise BenchError(f"a clock shows fewer than {SETTLE_CYCLES + 2} rising edges")
    last = trains[0][-(SETTLE_CYCLES + 1):]
    periods = np.diff(last)
    period = float(np.mean(periods))
    steadiness = float(np.max(np.abs(periods / period - 1)))
    if steadiness > PERIOD_TOLERANCE:
        raise BenchError(f"not settled: a period of the last {SETTLE_CYCLES} cycles is {steadiness * 100:.3f} % off "
                         f"their mean (tolerance {PERIOD_TOLERANCE * 100:g} %)")
    figures = []
    for back in range(FIGURE_CYCLES):
        # the trains cut after CK0's edge `back` cycles from the end: the last complete cycle moves back
        end = trains[0][-1 - back] + 1e-15
        try:
            figures.append(measure.spacing_error_rms([train[train <= end] for train in trains], period))
        except measure.MeasurementError as problem:
            raise BenchError(f"the phases are garbled: {problem}") from problem
    wander = float(np.max(np.abs(np.array(figures) - figures[0])))
    if wander > FIGURE_TOLERANCE:
        raise BenchError(f"not settled: the spacing figure moves {wander * 1e12:.3f} ps over the last "
                         f"{FIGURE_CYCLES} cycles (tolerance {FIGURE_TOLERANCE * 1e12:g} ps)")
    return {"err_rms": figures[0], "period": period, "steadiness": steadiness, "wander": wander}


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


def run_case(folder, band, vtune, kvco, alters, name, vdd):
    """One case at the lock point's VTUNE, then run again with VTUNE moved (next_vtune) until the ring
    runs within FREQUENCY_TOLERANCE of 4 GHz, at most RETUNES times; the case's figures are those of the
    run at 4 GHz, with the lock point's run kept as 'at_lock'."""
    case = Path(folder) / name
    tries, runs = [], []
    for attempt in range(RETUNES + 1):
        deck = name if attempt == 0 else f"{name}_retune{attempt}"
        vco.simulate(spacing_deck(band, vtune, alters, deck), case, deck, vco.cells(True))
        figures = spacing_figures(spice.read_raw(case / f"{deck}.raw"), vdd)
        figures["vtune"] = vtune
        runs.append(figures)
        tries.append((vtune, 1 / figures["period"]))
        if abs(tries[-1][1] / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
            break
        if attempt == RETUNES:
            raise BenchError(f"{name}: {tries[-1][1] / 1e9:.4f} GHz after {RETUNES} retuning runs")
        vtune = next_vtune(tries, kvco)
    result = dict(runs[-1], at_lock=runs[0], retunes=len(runs) - 1)
    result["cpu"] = sum(spice.cpu_seconds(case, name if index == 0 else f"{name}_retune{index}")
                        for index in range(len(runs)))
    return result


def lock(folder, given):
    if given:
        band, vtune, kvco = given.split(":")
        print(f"# lock point given on the command line: band {int(band)}, VTUNE {float(vtune):.5f} V, "
              f"Kvco {float(kvco):.4g} GHz/V (from the loop bench's band search and the VCO bench's lock_point "
              "at this corner)")
        return int(band), float(vtune), float(kvco) * 1e9, 0.0
    import loop
    band, rows = loop.band_search(folder / "vco")
    point = vco.lock_point(folder / "vco", rows, True, band=band)
    seconds = sum(value for key, value in spice.CPU_SECONDS.items() if Path(key).parent == folder / "vco")
    print(f"# lock point: the loop bench's band search and the VCO bench's lock_point: band {band}, "
          f"VTUNE {point['vtune_lock_v']:.5f} V, VRING {point['vring_lock_v']:.4f} V, "
          f"Kvco {point['kvco_ghz_per_v']:.4g} GHz/V")
    return band, point["vtune_lock_v"], point["kvco_ghz_per_v"] * 1e9, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--lock", help="BAND:VTUNE:KVCO_GHZ_PER_V from an earlier search at this corner, instead of searching")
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
    print(f"# corner {spice.corner_name()}, {spice.corner_value('temp'):g} C, VDD {vdd:g} V; transistors "
          "(schematic): ring and sixteen buffers through vreg and ibias")
    band, vtune, kvco, search_cpu = lock(folder, arguments.lock)
    ring, buffers = device_names(band)
    devices = ring + buffers
    print(f"# offsets: delvtrand from N(0, {SIGMA_V * 1e3:g} mV) by default_rng(seed) on {len(ring)} ring "
          f"and {len(buffers)} buffer FinFETs, group '{arguments.group}'; none on vreg and ibias (common to "
          f"all phases); seeds {', '.join(str(seed) for seed in seeds)}")
    print(f"# settled: last {SETTLE_CYCLES} periods of CK0 within {PERIOD_TOLERANCE * 100:g} % of their mean, "
          f"figure over the last {FIGURE_CYCLES} cycles within {FIGURE_TOLERANCE * 1e12:g} ps; run {STOP * 1e9:g} ns, "
          f"START released at {vco.START_RELEASE * 1e9:g} ns, no node forced; each case retuned to within "
          f"{FREQUENCY_TOLERANCE * 100:g} % of 4 GHz by VTUNE")
    keep = np.array([arguments.group != "buffers"] * len(ring) + [arguments.group != "ring"] * len(buffers))
    cases = [("nominal", [])]
    for seed in seeds:
        values = offsets(seed, len(devices)) * keep
        cases.append((f"seed{seed:02d}", alter_lines(devices, values)))
    began = time.time()
    with ThreadPoolExecutor(max_workers=max(1, arguments.workers)) as pool:
        futures = {name: pool.submit(run_case, folder, band, vtune, kvco, alters, name, vdd) for name, alters in cases}
        results, failed = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BenchError, spice.SimulationError, measure.MeasurementError) as problem:
                failed.append(name)
                print(f"# {name}: FAILED: {problem}")
    for name, figures in results.items():
        first = figures["at_lock"]
        print(f"# {name}: {figures['err_rms'] * 1e12:.3f} ps rms at {1e-9 / figures['period']:.4f} GHz (VTUNE "
              f"{figures['vtune']:.5f} V, {figures['retunes']} retuning runs; at the lock point "
              f"{first['err_rms'] * 1e12:.3f} ps rms at {1e-9 / first['period']:.4f} GHz), periods within "
              f"{figures['steadiness'] * 100:.4f} %, figure within {figures['wander'] * 1e12:.3f} ps, {figures['cpu']:.0f} CPU s")
    if vco.GEAR_RETRIES:
        print(f"# run again with gear integration: {', '.join(vco.GEAR_RETRIES)}")
    cpu = search_cpu + sum(figures["cpu"] for figures in results.values())
    print(f"# wall {time.time() - began:.0f} s for the seeds; CPU includes the lock-point search ({search_cpu:.0f} s)")
    if failed:
        print(f"spacing_cpu_s = {cpu:.0f}")
        raise SystemExit(f"spacing bench: {len(failed)} run(s) failed: {', '.join(failed)}")
    seed, worst, mean, spread = worst_seed(seeds, [results[f"seed{seed:02d}"]["err_rms"] for seed in seeds])
    at_lock = worst_seed(seeds, [results[f"seed{seed:02d}"]["at_lock"]["err_rms"] for seed in seeds])
    print(f"err_rms_ps = {worst * 1e12:.3f}")
    print(f"err_rms_worst_seed = {seed}")
    print(f"err_rms_mean_ps = {mean * 1e12:.3f}")
    print(f"err_rms_spread_ps = {spread * 1e12:.3f}")
    print(f"err_rms_nominal_ps = {results['nominal']['err_rms'] * 1e12:.3f}")
    print(f"err_rms_at_lock_vtune_ps = {at_lock[1] * 1e12:.3f}")
    print(f"err_rms_at_lock_vtune_worst_seed = {at_lock[0]}")
    print(f"sigma_mv = {SIGMA_V * 1e3:g}")
    print(f"spacing_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
