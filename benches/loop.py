"""Block figures and the phase-domain model (bench blocks); then the whole transistor loop from preset
codes with a phase step, compared with the model (bench loop)."""
import re
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from zebra import loop as model  # noqa: E402
from zebra import measure, spice  # noqa: E402
import clock  # noqa: E402
import lf_preset  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402
import vreg  # noqa: E402

CELLS = ["ibias", "pfd", "cp", "lf", "vreg", "vco_stage", "buf", "div2", "tapload"]
REF_PERIOD = 4e-9
PHASE_STEP = 75e-12
START_RELEASE = 0.5e-9
# the ring and its buffers' self-bias settle within about 10 ns of START's release
DIVIDER_RELEASE = 12e-9
FREQUENCY_WINDOW = 4e-9
SETTLED_CYCLES = 16
LOCK_WINDOW = 20e-12
RUN_CYCLES = 40
MAX_STEP = "2p"
DRIFT_ROOM = 0.03
# the idle detector, held while the operating point is found: from a blind start its keeper loops can
# balance with UP and DN at half supply, and at ss it settled with UP high
DETECTOR_HIGH = ["xpfd.a_u", "xpfd.n1_u", "xpfd.n2_u", "xpfd.u2_u", "xpfd.a_d", "xpfd.n1_d", "xpfd.n2_d",
                 "xpfd.u2_d", "upb", "dnb", "xpfd.nd", "xpfd.r2"]
DETECTOR_LOW = ["xpfd.b_u", "xpfd.u1_u", "xpfd.b1_u", "xpfd.k1_u", "xpfd.b_d", "xpfd.u1_d", "xpfd.b1_d",
                "xpfd.k1_d", "up", "dn", "xpfd.rs", "xpfd.r1", "xpfd.rst"]
FILTER_PARTS = {"R1": "r1", "C1": "c1", "C2": "c2", "R3": "r3", "C3": "c3"}


class LoopBenchError(RuntimeError):
    pass


# block figures

def filter_values(netlist, rfac, cfac):
    """R1, C1, C2, R3 and C3 of the lf cell as simulated, with the corner's spread."""
    cell = re.search(r"^\.subckt lf .*?^\.ends", netlist, re.S | re.M | re.I)
    if not cell:
        raise LoopBenchError("no lf cell in the netlist")
    values = {}
    for line in cell.group(0).splitlines():
        words = line.split()
        if words and words[0].upper() in FILTER_PARTS:
            name = FILTER_PARTS[words[0].upper()]
            found = re.fullmatch(r"\{([0-9.]+)([pnkf]?)\*(rfac|cfac)\}", words[3]) if len(words) > 3 else None
            if not found:
                raise LoopBenchError(f"lf: cannot read the value of {line.strip()}")
            if found.group(3) != ("rfac" if name.startswith("r") else "cfac"):
                raise LoopBenchError(f"lf: {words[0]} carries the other element's spread")
            if name in values:
                raise LoopBenchError(f"lf: {words[0]} is given twice")
            scale = {"": 1, "p": 1e-12, "n": 1e-9, "f": 1e-15, "k": 1e3}[found.group(2)]
            values[name] = float(found.group(1)) * scale * (rfac if name.startswith("r") else cfac)
    if set(values) != set(FILTER_PARTS.values()):
        raise LoopBenchError(f"lf: found only {sorted(values)}")
    return values


def at_vtune(row, vtune):
    """A band's frequency at vtune, between its window ends."""
    _, low, high = row
    if not all(np.isfinite([low["f_ghz"], high["f_ghz"], vtune])):
        raise LoopBenchError(f"band {row[0]}: a frequency or the tuning voltage is not finite")
    share = (vtune - vco.VTUNE_LOW) / (vco.VTUNE_HIGH - vco.VTUNE_LOW)
    return low["f_ghz"] + share * (high["f_ghz"] - low["f_ghz"])


def room(row):
    """How far 4 GHz lies inside both ends of a band's fine range, as a share of 4 GHz."""
    _, low, high = row
    if not np.all(np.isfinite([low["f_ghz"], high["f_ghz"]])):
        raise LoopBenchError(f"band {row[0]}: a window end's frequency is not finite")
    return min(vco.TARGET_GHZ - low["f_ghz"], high["f_ghz"] - vco.TARGET_GHZ) / vco.TARGET_GHZ


def band_search(folder):
    """The band for 4 GHz by a binary search on each band's mid-window frequency (which falls as the
    code rises), then the best of its neighbours by room; rows of the bands visited, by code."""
    window = vco.regulator_window(folder, True)
    rows = {}

    def row(band):
        if band not in rows:
            low, high = vco.sweep(band, [window[vco.VTUNE_LOW], window[vco.VTUNE_HIGH]], folder, False)
            rows[band] = (band, low, high)
        return rows[band]

    def middle(band):
        return (row(band)[1]["f_ghz"] + row(band)[2]["f_ghz"]) / 2

    faster, slower = 0, vco.BANDS - 1
    if not middle(faster) > vco.TARGET_GHZ > middle(slower):
        raise LoopBenchError(f"4 GHz is outside the bands' mid-window range "
                             f"{middle(slower):.3f}-{middle(faster):.3f} GHz")
    while slower - faster > 1:
        half = (faster + slower) // 2
        if middle(half) > vco.TARGET_GHZ:
            faster = half
        else:
            slower = half
    candidates = [band for band in (faster - 1, faster, slower, slower + 1) if 0 <= band < vco.BANDS]
    best = max(candidates, key=lambda band: room(row(band)))
    for band in (best - 1, best + 1):
        if 0 <= band < vco.BANDS:
            row(band)
    return best, rows


def band_offset(rows, band, vtune):
    """Worst frequency offset a preset band can start with: half the local band step plus the drift room."""
    own = at_vtune(rows[band], vtune)
    if not own > 0:
        raise LoopBenchError(f"band {band} has no frequency at {vtune:.3f} V")
    neighbours = [code for code in (band - 1, band + 1) if code in rows and at_vtune(rows[code], vtune) > 0]
    if not neighbours:
        raise LoopBenchError(f"no measured neighbour of band {band}")
    step = max(abs(at_vtune(rows[code], vtune) / own - 1) for code in neighbours)
    return step / 2 + DRIFT_ROOM


def block_figures(folder):
    """Everything the model takes, measured at the corner in force."""
    folder = Path(folder)
    band, rows = band_search(folder / "vco")
    lock = vco.lock_point(folder / "vco", rows, True, band=band)
    vtune = lock["vtune_lock_v"]
    currents = pump.pump_currents(vtune, folder=folder / "pump")
    pulses = pump.zero_phase(vtune, folder=folder / "pump")
    divider = clock.measure_divider(folder=folder / "clock")
    lf_preset.FOLDER = folder / "lf"
    preset = lf_preset.preset_settling()
    vreg.FOLDER = folder / "vreg"
    tune = vreg.bandwidth(*vreg.ac_response("tune"))
    rfac, cfac = spice.corner_value("rfac"), spice.corner_value("cfac")
    params = dict(i_up=currents["up"], i_dn=currents["dn"], kvco=lock["kvco_ghz_per_v"] * 1e9,
                  divider_delay=divider["div_delay_ps"] * 1e-12, regulator_pole=tune,
                  reset_pulse=min(pulses["reset_up"], pulses["reset_dn"]),
                  **filter_values(spice.netlist_text(CELLS), rfac, cfac))
    extra = dict(room=room(rows[band]), precharge_time=preset["preset_settle_ns"] * 1e-9,
                 band_offset=band_offset(rows, lock["lock_band"], vtune))
    return lock, params, extra


def print_blocks(lock, params, extra):
    print(f"lock_band = {lock['lock_band']}")
    print(f"lock_band_room_pct = {extra['room'] * 100:.2f}")
    print(f"vtune_lock_v = {lock['vtune_lock_v']:.4f}")
    print(f"kvco_ghz_per_v = {lock['kvco_ghz_per_v']:.4f}")
    print(f"dfdvring_ghz_per_v = {lock['dfdvring_ghz_per_v']:.3f}")
    print(f"icp_up_ua = {params['i_up'] * 1e6:.2f}")
    print(f"icp_dn_ua = {params['i_dn'] * 1e6:.2f}")
    print(f"div_delay_ps = {params['divider_delay'] * 1e12:.1f}")
    print(f"reset_pulse_ps = {params['reset_pulse'] * 1e12:.1f}")
    print(f"tune_bw_mhz = {params['regulator_pole'] / 1e6:.1f}")
    print(f"preset_settle_ns = {extra['precharge_time'] * 1e9:.1f}")
    print(f"band_offset_pct = {extra['band_offset'] * 100:.2f}")
    values = dict(params, precharge_time=extra["precharge_time"], band_offset=extra["band_offset"],
                  rfac=spice.corner_value("rfac"), cfac=spice.corner_value("cfac"))
    for line in model.report(values):
        print(line)


# the transistor loop

def loop_body(band, vtune, ref_first, stop, raw):
    """The whole loop: the bench drives REF, the static band code and the controls through source
    resistances, starts the filter at vtune, holds START while the ring starts and the divider in
    reset until DIVIDER_RELEASE."""
    bits = [(band >> bit) & 1 for bit in range(5)]
    lines = ['.include "@ROOT@/spice/vco.spice"', '.include "@ROOT@/spice/div16.spice"',
             '.include "@ROOT@/spice/pll.spice"',
             "Vdd vddl 0 {vdd}",
             f"Vref refsrc 0 pulse(0 {{vdd}} {ref_first:.6e} 20p 20p {REF_PERIOD / 2 - 20e-12:.6e} {REF_PERIOD:.6e})",
             "Rref refsrc ref 1k", "Cref ref 0 1f"]
    for bit, value in enumerate(bits):
        lines += [f"Vband{bit} bandsrc{bit} 0 {{{value}*vdd}}", f"Rband{bit} bandsrc{bit} band{bit} 1k"]
    lines += ["Vpreset presetsrc 0 0", "Rpreset presetsrc preset 1k",
              f"Vstart startsrc 0 pwl(0 {{vdd}} {START_RELEASE:.6e} {{vdd}} {START_RELEASE + 20e-12:.6e} 0)",
              "Rstart startsrc start 1k",
              f"Vrst rstsrc 0 pwl(0 0 {DIVIDER_RELEASE:.6e} 0 {DIVIDER_RELEASE + 20e-12:.6e} {{vdd}})",
              "Rrst rstsrc rstb 1k",
              "Xpll ref band0 band1 band2 band3 band4 preset start rstb ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb vddl 0 pll"]
    lines += [f"Cload{k} ck{k} 0 5f" for k in range(8)]
    vdd = spice.corner_value("vdd")
    lines += [".ic " + " ".join([f"v(xpll.{node})={vdd:g}" for node in DETECTOR_HIGH]
                                + [f"v(xpll.{node})=0" for node in DETECTOR_LOW])]
    lines += [f".ic v(xpll.vctrl)={vtune:.6f} v(xpll.vtune)={vtune:.6f}",
              ".control",
              "save v(ref) v(fb) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) i(vdd) v(ck0) v(xpll.up) v(xpll.dn)",
              f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
              f"write {raw} v(ref) v(fb) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) i(vdd) v(ck0) v(xpll.up) "
              "v(xpll.dn)",
              "echo zebra_run_complete", ".endc"]
    return "\n".join(lines)


def simulate(body, folder, name):
    """Run with trap integration, and once more with gear where ASAP7's models stop the run with a time
    step too small (seen at a different node each time); the method used is printed."""
    try:
        spice.run(body, folder, name, cells=CELLS)
        return "trap"
    except spice.SimulationError as problem:
        log = Path(folder) / f"{name}.log"
        if "too small" not in (str(problem) + (log.read_text() if log.exists() else "")).lower():
            raise
    spice.run(".options method=gear\n" + body, folder, name, cells=CELLS)
    return "gear"


def first_feedback_edge(folder, band, vtune):
    """The first FB rising edge after the divider's release, with REF still low, and the ring's frequency
    offset from 4 GHz (share) over the window before the release, with the filter at its preset."""
    stop = DIVIDER_RELEASE + 3.5e-9
    simulate(loop_body(band, vtune, 1e-6, stop, "first.raw"), folder, "first")
    wave = spice.read_raw(Path(folder) / "first.raw")
    level = spice.corner_value("vdd") / 2
    found = measure.edges(wave["time"], wave["v(fb)"], level, skip=DIVIDER_RELEASE)
    if found.size == 0:
        raise LoopBenchError("no FB edge after the divider's release")
    before = wave["time"] < found[0]
    if np.any(wave["v(xpll.up)"][before] > level) or np.any(wave["v(xpll.dn)"][before] > level):
        raise LoopBenchError("the detector is not idle before the first FB edge")
    clock_edges = measure.edges(wave["time"], wave["v(ck0)"], level, skip=DIVIDER_RELEASE - FREQUENCY_WINDOW)
    clock_edges = clock_edges[clock_edges <= DIVIDER_RELEASE]
    offset = 1 / measure.period(clock_edges) / (vco.TARGET_GHZ * 1e9) - 1
    return found[0], offset


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def run_loop(folder, band, vtune, kvco, cycles=RUN_CYCLES):
    """The transistor loop with REF's first edge PHASE_STEP ahead of FB's; phase error at each REF edge.
    The preset VTUNE is the VCO bench's lock point moved once by the frequency offset that the ring shows
    in the loop's own surroundings (its loads and the pump and filter on VTUNE) before the step."""
    folder = Path(folder)
    _, offset = first_feedback_edge(folder, band, vtune)
    vtune -= offset * vco.TARGET_GHZ * 1e9 / kvco
    fb_first, offset = first_feedback_edge(folder, band, vtune)
    ref_first = fb_first - PHASE_STEP - 10e-12
    stop = float(f"{ref_first + (cycles + 0.6) * REF_PERIOD:.6e}")
    before = cpu_seconds()
    method = simulate(loop_body(band, vtune, ref_first, stop, "loop.raw"), folder, "loop")
    cost = cpu_seconds() - before
    wave = spice.read_raw(folder / "loop.raw")
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise LoopBenchError(f"the loop run stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    level = spice.corner_value("vdd") / 2
    ref = measure.edges(wave["time"], wave["v(ref)"], level)
    fb = measure.edges(wave["time"], wave["v(fb)"], level, skip=ref[0] - REF_PERIOD / 2)
    times, errors = measure.phase_error(ref, fb, REF_PERIOD)
    return dict(wave=wave, times=times, errors=errors, cost=cost, stop=stop, steps=wave["time"].size,
                method=method, offset=offset, vtune=vtune)


def compare(params, errors, offset=0.0):
    """rms difference of the phase-step responses, model against transistors, as a share of the model's rms;
    the model starts from the transistors' first error and the ring's frequency offset at the preset."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise LoopBenchError("the transistor response needs two or more finite errors")
    loop = model.as_loop(params)
    predicted = np.array(model.Transient(loop, phase=errors[0], offset=offset)
                         .run(errors.size * loop.tref + loop.tref / 2).errors()[:errors.size])
    if not np.any(predicted) or not np.all(np.isfinite(predicted)):
        raise LoopBenchError("the model's step response is zero or not finite")
    mismatch = np.sqrt(np.mean((errors - predicted) ** 2)) / np.sqrt(np.mean(predicted ** 2))
    return predicted, 100 * mismatch


def print_loop(run, params):
    errors, times = run["errors"], run["times"]
    wave = run["wave"]
    for at, error in zip(times, errors):
        print(f"# REF edge {at * 1e9:8.3f} ns: phase error {error * 1e12:+8.2f} ps")
    if errors.size < SETTLED_CYCLES + 1:
        raise LoopBenchError(f"only {errors.size} reference edges in the run")
    print(f"phase_err_start_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_err_pk_ps = {measure.peak_error(errors, SETTLED_CYCLES) * 1e12:.3f}")
    try:
        settled = measure.settle_time(times, errors, LOCK_WINDOW, SETTLED_CYCLES) - times[0]
        print(f"settle_ns = {settled * 1e9:.2f}")
    except measure.MeasurementError as failure:
        print(f"# not settled within {LOCK_WINDOW * 1e12:.0f} ps for {SETTLED_CYCLES} cycles: {failure}")
    window = times[-SETTLED_CYCLES], times[-1]
    power = measure.average_power(wave["time"], wave["i(vdd)"], spice.corner_value("vdd"), *window)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vtune_preset_v = {run['vtune']:.5f}")
    print(f"vco_offset_ppm = {run['offset'] * 1e6:.1f}")
    predicted, mismatch = compare(params, errors, run["offset"])
    for error, guess in zip(errors, predicted):
        print(f"# transistors {error * 1e12:+8.2f} ps, model {guess * 1e12:+8.2f} ps")
    print(f"step_mismatch_pct = {mismatch:.2f}")
    print(f"# run: whole transistor loop at {spice.corner_name()} ({run['method']} integration), "
          f"{run['stop'] * 1e9:.1f} ns, "
          f"{run['steps']} time points, {run['cost']:.0f} s of CPU, "
          f"{run['cost'] / run['steps'] * 1e3:.1f} ms a point")
    print(f"run_ns = {run['stop'] * 1e9:.1f}")
    print(f"run_cpu_s = {run['cost']:.0f}")


def main(mode):
    folder = spice.run_folder("loop")
    lock, params, extra = block_figures(folder / "blocks")
    print_blocks(lock, params, extra)
    if mode == "loop":
        run = run_loop(folder / "transistors", lock["lock_band"], lock["vtune_lock_v"], params["kvco"])
        print_loop(run, params)


if __name__ == "__main__":
    if sys.argv[1:] not in (["blocks"], ["loop"]):
        sys.exit("usage: loop.py blocks|loop")
    main(sys.argv[1])
