"""Block figures and the phase-domain model (mode blocks, with the Floquet jitter budget at ss alone; mode
budget: the block figures and the budget at any corner, for make jitter), then the specification's split
(mode loop): (a) a settling run from the PRESET release with transistor detector, pump, filter, regulator
and bias and a behavioural ring and divider fitted at the corner, run to 1.2 times the model's settling
time from the same start plus the window and judged by the settling rule, and (b) the whole transistor
loop started in lock with a 75 ps phase step for 20 cycles. model_agreement (step_mismatch_pct) is the
larger of the largest feature deviation of both runs (run (b)'s initial slope; the settling run's
undershoot depth and cycle, decay to a tenth of the undershoot and settling to 5 ps) and run (b)'s rms
difference (step_rms_pct), each against the model from the same start.

Hazard: an integration setting of the whole deck moves the ring's frequency by hundreds of ppm, so the
offset the model takes must come from run (b)'s own deck under run (b)'s own setting (its idle segment).
"""
import json
import math
from concurrent.futures import ThreadPoolExecutor
import re
import sys
import threading
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from zebra import loop as model  # noqa: E402
from zebra import measure, spice  # noqa: E402
import clock  # noqa: E402
import jitter as jitter_bench  # noqa: E402
import lf_preset  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402
import vreg  # noqa: E402

CELLS = ["ibias", "pfd", "lockdet", "cp", "lf", "vreg", "vco_stage", "buf", "div2", "tapload"]
SETTLE_CELLS = ["ibias", "pfd", "cp", "lf", "vreg"]
REF_PERIOD = 4e-9
PHASE_STEP = 75e-12
START_RELEASE = 0.5e-9
# the ring and its buffers' self-bias settle within about 10 ns of START's release
DIVIDER_RELEASE = 12e-9
FREQUENCY_WINDOW = 4e-9
SETTLED_CYCLES = 16
LOCK_WINDOW = 20e-12
# the lower end of the lock detector's window rows (lock_window_up and _dn, 40 to 80 ps)
DETECTOR_WINDOW_LOW = 40e-12
# run (b) runs 20 reference cycles from its phase step: the count, the correction's sign, the power window
# (its last 16 cycles) and the initial slope of the agreement all fit; the tail of the response is judged
# on the settling run. Checked at tt on the 40-cycle run (b) of c1e7baf's deck (transistors, 2026-12-23):
# its first 20 cycles give power 8.214 mW over cycles 4 to 20 against 8.208 mW over 24 to 40 (+0.07 %,
# within the 1 % allowed), the same correction sign (+1), no miscounted FB period and no flag over the
# cycles within 40 ps (10 of 20 against 30 of 40); the initial slope takes the first 5 cycles of either
RUN_CYCLES = 20
# at most this many ngspice runs of the split and run (b) at once: the settling run beside run (b) (after
# its first-edge deck); run (b) takes its ring offset from its own idle segment
RUN_SLOTS = threading.BoundedSemaphore(2)
MAX_STEP = "2p"
DRIFT_ROOM = 0.03
CONTROL_STEP = 0.03
# block benches run beside the band search, one ngspice each
BLOCK_WORKERS = 4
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


class CornerWindow:
    """The regulator's window at the corner's own temperature (vco.regulator_window through vreg and ibias),
    run once for the band search and for the divider's band ends at the temperature end that is the
    corner's own (ss at 125 C, ff at -40 C): the two decks were the same but for a repeated .temp line.
    The first caller runs it, the others wait for it."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.lock = threading.Lock()
        self.window = None

    def __call__(self):
        with self.lock:
            if self.window is None:
                self.window = vco.regulator_window(self.folder, True)
            return self.window


def band_search(folder, window=None, temp=None):
    """The band for 4 GHz: the end bands, a walk from the band predicted between them (vco.predicted_band,
    the period linear in the code) to the adjacent pair whose mid-window frequencies straddle 4 GHz (it
    falls as the code rises), then the best of that pair's neighbours by room; rows of the bands visited,
    by code. The walk (vco.straddle) finds the pair the former binary search from the middle found, on the
    same rows, in about two band decks fewer (six in all where the prediction lands on the pair). window
    (a CornerWindow of this folder) gives the regulator's window, else it is run here; temp runs the search
    at that temperature in place of the corner's."""
    window = window() if window is not None else vco.regulator_window(folder, True, temp)
    rows = {}

    def row(band):
        if band not in rows:
            low, high = vco.sweep(band, [window[vco.VTUNE_LOW], window[vco.VTUNE_HIGH]], folder, False, temp)
            rows[band] = (band, low, high)
        return rows[band]

    def middle(band):
        return (row(band)[1]["f_ghz"] + row(band)[2]["f_ghz"]) / 2

    if not middle(0) > vco.TARGET_GHZ > middle(vco.BANDS - 1):
        raise LoopBenchError(f"4 GHz is outside the bands' mid-window range "
                             f"{middle(vco.BANDS - 1):.3f}-{middle(0):.3f} GHz")
    faster, slower = vco.straddle(middle, vco.predicted_band(row(0), row(vco.BANDS - 1)))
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


def band_ends(folder, corner_window=None):
    """The slowest band (31 at the window's low end) and the fastest (0 at its high end) at both
    temperature ends of the corner, from the VCO bench's sweep with VRING set to the regulator's
    window ends: (label, frequency, VRING swing, temperature) for the divider. At the end that is the
    corner's own temperature the window is corner_window's (the band search's) where one is given."""
    cases = []
    for temp in vco.TEMPERATURE_ENDS:
        tag = "cold" if temp < 0 else "hot"
        if corner_window is not None and temp == spice.corner_value("temp"):
            window = corner_window()
        else:
            window = vco.regulator_window(folder, True, temp, name=f"regulator_{tag}")
        for band, end in ((vco.BANDS - 1, vco.VTUNE_LOW), (0, vco.VTUNE_HIGH)):
            point = vco.sweep(band, [window[end]], folder, False, temp, f"end{band:02d}_{tag}")[0]
            if not point["f_ghz"] > 0:
                raise LoopBenchError(f"band {band} does not oscillate at {temp:g} C")
            cases.append((f"band {band} at {temp:g} C", point["f_ghz"] * 1e9, point["vring_v"], temp))
    return cases


def window_slope(band, end, inward, folder):
    """Kvco (Hz/V) at one end of the control window, from the band's frequency through the regulator at
    that end and CONTROL_STEP inside it."""
    levels = [end, end + inward * CONTROL_STEP]
    points = vco.sweep(band, levels, folder, True, name=f"window{band:02d}_{end * 1000:.0f}mv")
    if any(not point["f_ghz"] > 0 for point in points):
        raise LoopBenchError(f"band {band} does not oscillate near VTUNE {end:.2f} V")
    slope = (points[1]["f_ghz"] - points[0]["f_ghz"]) * 1e9 / (levels[1] - levels[0])
    if not slope > 0:
        raise LoopBenchError(f"band {band}: frequency does not rise with VTUNE at {end:.2f} V ({slope:.3g} Hz/V)")
    return slope


def control_table(folder, band, lock, currents):
    """Pump currents and Kvco at the window's two ends and at the lock point: the model's loop gain as a
    function of VCTRL (equal to VTUNE at dc)."""
    vtune = lock["vtune_lock_v"]
    table = dict(vctrl=[], i_up=[], i_dn=[], kvco=[])
    for vctrl in (vco.VTUNE_LOW, vtune, vco.VTUNE_HIGH):
        if vctrl == vtune:
            pumped, kvco = currents, lock["kvco_ghz_per_v"] * 1e9
        else:
            pumped = pump.pump_currents(vctrl, folder=Path(folder) / "pump")
            kvco = window_slope(band, vctrl, 1 if vctrl < vtune else -1, Path(folder) / "vco")
        table["vctrl"].append(float(vctrl))
        table["i_up"].append(float(pumped["up"]))
        table["i_dn"].append(float(pumped["dn"]))
        table["kvco"].append(float(kvco))
    return table


def divider_over_bands(folder, pool, corner_window=None):
    """div16 at the slowest and fastest band of both temperature ends, one ngspice a case."""
    cases = band_ends(folder / "vco_ends", corner_window)
    runs = [pool.submit(clock.divider_range, [case], folder / "clock" / f"range{index}")
            for index, case in enumerate(cases)]
    results = [entry for run in runs for entry in run.result()[0]]
    return results, sum(entry["errors"] for entry in results)


def block_figures(folder, whole=True):
    """Everything the model takes, measured at the corner in force; the benches that need no band run
    beside the band search. whole=False (bench loop) leaves out what only the blocks bench prints and
    judges: the divider over the band ends, the filter's preset settling and the band bits' settling,
    which the logic's wait to CP_EN must cover and the model's report prints, but which set neither the
    split's start nor run (b). The pump and Kvco over the control window (control_table) are measured in
    both: the model's time-domain loop takes them at large signal (design review DR-45)."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool, ThreadPoolExecutor(max_workers=4) as cases:
        # the regulator's window at the corner's temperature, once for the band search and the band ends
        window = CornerWindow(folder / "vco")
        divider = pool.submit(clock.measure_divider, folder=folder / "clock")
        divider_range = pool.submit(divider_over_bands, folder, cases, window) if whole else None
        preset = pool.submit(lf_preset.preset_settling, folder=folder / "lf") if whole else None
        tune = pool.submit(lambda: vreg.bandwidth(*vreg.ac_response("tune", folder=folder / "vreg")))
        band, rows = band_search(folder / "vco", window)
        lock = vco.lock_point(folder / "vco", rows, True, band=band)
        vtune = lock["vtune_lock_v"]
        band_settle = pool.submit(vco.band_step_settling, folder / "band_step", 0, band,
                                  lock["vring_lock_v"]) if whole else None
        currents = pump.pump_currents(vtune, folder=folder / "pump")
        control = pool.submit(control_table, folder / "window", band, lock, currents)
        pulses = pump.zero_phase(vtune, folder=folder / "pump")
        rfac, cfac = spice.corner_value("rfac"), spice.corner_value("cfac")
        params = dict(i_up=currents["up"], i_dn=currents["dn"], kvco=lock["kvco_ghz_per_v"] * 1e9,
                      divider_delay=divider.result()["div_delay_ps"] * 1e-12, regulator_pole=tune.result(),
                      reset_pulse=min(pulses["reset_up"], pulses["reset_dn"]),
                      **filter_values(spice.netlist_text(CELLS), rfac, cfac))
        extra = dict(room=room(rows[band]), band_offset=band_offset(rows, lock["lock_band"], vtune), rows=rows,
                     control=control.result())
        if whole:
            divider_cases, divider_errors = divider_range.result()
            extra.update(precharge_time=preset.result()["preset_settle_ns"] * 1e-9,
                         preset_voltage=preset.result()["preset_v"],
                         divider_cases=divider_cases, divider_errors=divider_errors,
                         band_settle_time=band_settle.result()[0])
    return lock, params, extra


def print_inputs(lock, params, extra):
    """The block figures that the split's runs and run (b)'s model take."""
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
    print(f"band_offset_pct = {extra['band_offset'] * 100:.2f}")
    table = extra["control"]
    for index, vctrl in enumerate(table["vctrl"]):
        print(f"# control table at VCTRL {vctrl:.4f} V: Icp {table['i_up'][index] * 1e6:.2f}/"
              f"{table['i_dn'][index] * 1e6:.2f} uA, Kvco {table['kvco'][index] / 1e9:.4f} GHz/V")


def print_blocks(lock, params, extra):
    print_inputs(lock, params, extra)
    for case in extra["divider_cases"]:
        print(f"# div16 through its tap buffer at {case['label']}: {case['frequency'] / 1e9:.3f} GHz, "
              f"{case['swing']:.3f} V swing, {case['errors']} miscounted FB periods")
    print(f"div_count_errors = {extra['divider_errors']}")
    print(f"preset_settle_ns = {extra['precharge_time'] * 1e9:.1f}")
    print(f"band_settle_ns = {extra['band_settle_time'] * 1e9:.1f}")
    print(f"# band bits: ring within 0.1 % of its final frequency after the code steps from 0 (the logic's ring "
          f"check) to band {lock['lock_band']} through the bit filters")
    values = dict(params, precharge_time=extra["precharge_time"], band_offset=extra["band_offset"],
                  rfac=spice.corner_value("rfac"), cfac=spice.corner_value("cfac"), control=extra["control"],
                  preset_voltage=extra["preset_voltage"], band_settle_time=extra.get("band_settle_time", 0.0))
    for line in model.report(values):
        print(line)


# the split's settling run: transistor detector, pump, filter, regulator and bias with a fitted ring and divider

SETTLE_DECK = HERE / "settle.sp"
# (max step, integration, chgtol) in the order tried: a run that stops with a time step too small is made
# again with the next. At chgtol's 1e-14 C default the truncation control never shortens a step (it lies
# above every FinFET charge of the deck, 0.01 to 0.1 fC), so a run takes its max step throughout and is not
# converged (DR-43); at 1e-18 C it shortens the steps at every edge and pump pulse. Longer max steps stop
# at an FB edge that falls between REF edges (the first one after the release at every corner at 20 and
# 50 ps, a falling one at 29 ns at ff at 10 ps): the control takes FB's edge in one step, the detector
# switches inside it and the step is cut to nothing. A softer FB edge (sharp 30), REF or FB driven without
# its source resistance, a capacitor across FB's source, gear or trtol 1 at 50 ps all stop there too.
# Checked against the CI run of 4a71c75 (design run, schematic, 2026-12-24; tolerance 1 point on each
# agreement feature; the settled mean moves toward the converged figure, as on the spur deck, and is
# reported): tt, 8 ps against 4 ps at 1e-14 C: 633508 Newton iterations of 190 FinFETs, 560 against 718
# CPU-s; mean -1.817 against -1.298 ps, features within 0.5 points (settle cycle 213 against 214), lock
# 768 against 772 ns, edges within 1.42 ps. ss, 10 ps against 4 ps at 1e-14 C: 877696 iterations, 851
# against 1105 CPU-s; mean -3.620 against -3.593 ps, features within 0.6 points (settle cycle 360 against
# 362), lock 1200 ns both, edges within 0.50 ps. ff, 8 ps against 4 ps at 1e-18 C (after 4 ps at 1e-14 C
# stopped at 23.7 ns): 570325 iterations, 541 against 786 CPU-s; mean -1.783 against -1.785 ps, features
# within 0.03 points, lock 640 ns both. 10 ps stops at tt (93.9 ns) and ff (29.2 ns). The loop bench at tt by
# signoff sim (2026-12-24): the settling run at 8 ps in 518 CPU-s (633554 iterations), lock_tt 1.827 ps
# against 1.485 (the converged mean, -1.811 against -1.298 ps), model_agreement 10.02 % equal, power equal
SETTLE_SETTINGS = (("8p", "trap", "1e-18"), ("4p", "trap", "1e-18"))
SETTLE_LEAD = 0.3e-9
SETTLE_FIRST_REF = 20e-9
# a first FB edge within a reset pulse of the next REF edge stops ngspice (time step too small at REF)
SPLIT_PHASE_LIMIT = REF_PERIOD - 250e-12
FIT_TOLERANCE = 0.02
# cost of the whole transistor deck beyond which a corner's settled run is split
WHOLE_RUN_LIMIT_S = 30 * 60


def ring_fit(rows, band, lock):
    """F(VRING) of the lock band as the parabola through its two window ends and the lock point, the
    ring's current as the line through the same points (least squares), both about the lock VRING.
    The parabola's slope at lock is held against the VCO bench's dF/dVRING."""
    _, low, high = rows[band]
    vring = np.array([low["vring_v"], lock["vring_lock_v"], high["vring_v"]])
    frequency = np.array([low["f_ghz"], vco.TARGET_GHZ, high["f_ghz"]]) * 1e9
    current = np.array([low["current_ma"], lock["ring_current_ma"], high["current_ma"]]) * 1e-3
    if not (np.all(np.isfinite(vring)) and np.all(np.isfinite(frequency)) and np.all(np.isfinite(current))):
        raise LoopBenchError("a point of the lock band's fit is not finite")
    if np.any(np.diff(vring) <= 0) or np.any(np.diff(frequency) <= 0) or np.any(current <= 0):
        raise LoopBenchError(f"the lock band's points do not rise with VRING: {vring}, {frequency}, {current}")
    centre = vring[1]
    curve = np.polyfit(vring - centre, frequency, 2)
    line = np.polyfit(vring - centre, current, 1)
    slope = curve[1] / 1e9
    if abs(slope / lock["dfdvring_ghz_per_v"] - 1) > 0.25:
        raise LoopBenchError(f"the fitted dF/dVRING {slope:.2f} GHz/V is far from the bench's "
                             f"{lock['dfdvring_ghz_per_v']:.2f} GHz/V")
    return dict(vfit=centre, fa=curve[2], fb=curve[1], fc=curve[0], ia=line[1], ib=line[0],
                residual=float(np.max(np.abs(np.polyval(line, vring - centre) - current))))


def settle_deck(values, stop, setting=None, deck=None):
    """The settling deck (or another deck of its form, such as the spur bench's) with its .param values, run
    length, max step, integration and chgtol set; every name must be found once."""
    deck = Path(deck or SETTLE_DECK)
    text = deck.read_text()
    for name, value in values.items():
        pattern = re.compile(rf"(^\.param\b[^\n]*?\b{name}=)(\S+)", re.M)
        text, found = pattern.subn(lambda match: f"{match.group(1)}{value:.9g}", text)
        if found != 1:
            raise LoopBenchError(f"{deck.name}: .param {name} found {found} times")
    step, method, chgtol = setting or SETTLE_SETTINGS[0]
    if method not in ("trap", "gear") or not re.fullmatch(r"[0-9.]+p", step) or not float(chgtol) > 0:
        raise LoopBenchError(f"{deck.name}: no such setting {setting}")
    text, found = re.subn(r"^\.tran .*$", f".tran {step} {stop:.6e} 0 {step}", text, flags=re.M)
    if found != 1:
        raise LoopBenchError(f"{deck.name}: no single .tran line")
    text, found = re.subn(r"^\.options .*$", f".options method={method} chgtol={chgtol}", text, flags=re.M)
    if found != 1:
        raise LoopBenchError(f"{deck.name}: no single .options line")
    return text


def nearest_errors(ref, fb):
    """FB edge less REF edge for each REF edge, against the nearest FB edge, slips allowed."""
    ref, fb = np.asarray(ref, dtype=float), np.asarray(fb, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise LoopBenchError("no REF or no FB edge in the run")
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


def split_start(fit, vring, offset, phase):
    """scale and the ring's phase at t = 0 so that the ring runs offset off 4 GHz at the operating
    point's VRING and FB's first edge falls phase after the first REF edge (SETTLE_FIRST_REF)."""
    fnom = vco.TARGET_GHZ * 1e9
    dv = vring - fit["vfit"]
    scale = fnom * (1 + offset) / (fit["fa"] + fit["fb"] * dv + fit["fc"] * dv * dv)
    first = SETTLE_FIRST_REF + phase
    # FB rises where fnom*(t - tdiv) + phase(t) is a multiple of 16, with phase(t) = phase0 + offset*fnom*t
    turns = fnom * (first - fit["tdiv"]) + offset * fnom * first
    phase0 = 16 * round(turns / 16) - turns
    return scale, phase0


def split_values(fit, phase):
    """The settling deck's .param values for a first FB edge phase after the first REF edge."""
    values = {key: fit[key] for key in ("vfit", "fa", "fb", "fc", "ia", "ib", "cring", "tdiv")}
    values.update(tref=REF_PERIOD, ref_first=SETTLE_FIRST_REF, release=SETTLE_FIRST_REF
                  + min(0.0, phase) - SETTLE_LEAD, fnom=vco.TARGET_GHZ * 1e9, scale=1.0, phase0=0.0,
                  fbgo=SETTLE_FIRST_REF + phase - REF_PERIOD / 4)
    return values


def split_preset(folder, fit):
    """The settling deck's operating point with the filter at its preset: VCTRL (the model's preset at
    large signal) and VRING (the ring's scale). PRESET and CP_EN hold the filter and the detector, and
    FB is held low, until the release, so the point does not depend on the case's phase."""
    folder = Path(folder)
    with RUN_SLOTS:
        spice.run(settle_deck(split_values(fit, 0.0), 1e-9), folder, "settle_op", cells=SETTLE_CELLS)
    start = spice.read_raw(folder / "settle.raw")
    found = dict(vctrl=float(start["v(vctrl)"][0]), vring=float(start["v(vring)"][0]))
    if not all(np.isfinite(list(found.values()))):
        raise LoopBenchError(f"the settling deck's operating point is not finite: {found}")
    return found


def split_run(folder, params, fit, case, needed_cycles, start=None):
    """The settling run from the filter's PRESET release, with the band offset and initial phase of
    case, for needed_cycles reference cycles, from the operating point start (split_preset, run here if
    not given); errors at every REF edge after the release."""
    folder = Path(folder)
    values = split_values(fit, case["phase"])

    # the operating point's VRING with the filter at its preset sets the ring's scale
    start = start or split_preset(folder, fit)
    vring = start["vring"]
    values["scale"], values["phase0"] = split_start(fit, vring, case["offset"], case["phase"])

    stop = SETTLE_FIRST_REF + (needed_cycles + 0.6) * REF_PERIOD
    before = spice.cpu_seconds(folder, "settle")
    stopped = []
    for setting in SETTLE_SETTINGS:
        try:
            with RUN_SLOTS:
                spice.run(settle_deck(values, stop, setting), folder, "settle", cells=SETTLE_CELLS)
            break
        except spice.SimulationError as problem:
            if setting == SETTLE_SETTINGS[-1] or ("too small" not in str(problem).lower()
                                                    and "too small" not in _log_text(folder, "settle")):
                raise
            stopped.append(f"{setting[1]} at {setting[0]} stopped at {_stop_time(folder, 'settle')}")
    cost = spice.cpu_seconds(folder, "settle") - before
    step, method, chgtol = setting
    method = f"{method}, {step} steps at most, chgtol {chgtol} C" + "".join(f"; {note}" for note in stopped)
    wave = spice.read_raw(folder / "settle.raw")
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise LoopBenchError(f"the settling run stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    level = spice.corner_value("vdd") / 2
    ref = measure.edges(wave["time"], wave["v(ref)"], level)
    fb = measure.edges(wave["time"], wave["v(fb)"], level, skip=values["release"])
    ref = ref[ref < stop - REF_PERIOD / 2]
    errors = nearest_errors(ref, fb)
    fnom = vco.TARGET_GHZ * 1e9
    dv = vring - fit["vfit"]
    realised = values["scale"] * (fit["fa"] + fit["fb"] * dv + fit["fc"] * dv * dv) / fnom - 1
    start_phase = fb[0] - ref[0]
    if not abs(start_phase) < REF_PERIOD:
        raise LoopBenchError(f"the first FB edge lies {start_phase * 1e9:.3f} ns from the first REF edge")
    return dict(wave=wave, ref=ref, fb=fb, errors=errors, cost=cost, stop=stop, steps=wave["time"].size,
                method=method, vring_start=vring, offset=realised, values=values, start_phase=start_phase,
                preset_vctrl=start["vctrl"])


def _log_text(folder, name):
    path = Path(folder) / f"{name}.log"
    return path.read_text().lower() if path.exists() else ""


def _stop_time(folder, name):
    """The time at which a run stopped, from ngspice's message, or 'an unknown time'."""
    found = re.search(r"too small; time = ([0-9.eE+-]+)", _log_text(folder, name))
    return f"{float(found.group(1)) * 1e9:.2f} ns" if found else "an unknown time"


def errored_cycles(wave, ref):
    """Reference cycles, of those starting at the given REF edges, whose ERRUP or ERRDN is set when the
    logic samples them on REF's falling edge."""
    level = spice.corner_value("vdd") / 2
    samples = np.asarray(ref) + REF_PERIOD / 2
    return int(np.count_nonzero(measure.flagged(wave["time"], [wave["v(errup)"], wave["v(errdn)"]], samples, level)))


def held_settle_time(times, errors):
    """Time from the first REF edge to the end of the first 16-cycle run within the window after which
    no error leaves it, or None."""
    index = model.held_lock_index(errors, 0)
    if index is None:
        return None
    return times[index] + (SETTLED_CYCLES - 1) * REF_PERIOD - times[0]


def judge_split(run, params, control=None):
    """The settling rule on the split's run: the model from the same start (the run's first FB edge
    against its first REF edge, and its realised offset; at large signal with control) must be within 1 ps
    of its final value before the last 16 cycles, whose errors (strictly paired REF to FB) must lie within
    the lock window."""
    errors = run["errors"]
    predicted, final, needed = model.settled_response(params, run["start_phase"], run["offset"], least=errors.size,
                                                      control=control)
    judged = measure.settled_window(errors, predicted[:errors.size], final, LOCK_WINDOW, SETTLED_CYCLES)
    window_ref = run["ref"][judged["start"]:]
    paired = run["fb"][(run["fb"] > window_ref[0] - REF_PERIOD / 2) & (run["fb"] < window_ref[-1] + REF_PERIOD / 2)]
    _, strict = measure.phase_error(window_ref, paired, REF_PERIOD)
    if not np.allclose(strict, errors[judged["start"]:], atol=1e-15):
        raise LoopBenchError("the settled window's REF and FB edges do not pair one to one")
    return judged, predicted[:errors.size], final, needed


# the transistor loop

def loop_body(band, vtune, ref_first, stop, raw, enable=DIVIDER_RELEASE):
    """The whole loop: the bench drives REF, the static band code and the controls through source
    resistances, starts the filter at vtune, holds START while the ring starts, the divider in reset
    until DIVIDER_RELEASE and the detector by CP_EN until enable; the filter's C1 node is saved."""
    bits = [(band >> bit) & 1 for bit in range(5)]
    lines = ['.include "@ROOT@/spice/vco.spice"', '.include "@ROOT@/spice/div16.spice"',
             '.include "@ROOT@/spice/pll.spice"',
             "Vdd vddl 0 {vdd}",
             f"Vref refsrc 0 pulse(0 {{vdd}} {ref_first:.6e} 20p 20p {REF_PERIOD / 2 - 20e-12:.6e} {REF_PERIOD:.6e})",
             "Rref refsrc ref 1k", "Cref ref 0 1f"]
    for bit, value in enumerate(bits):
        lines += [f"Vband{bit} bandsrc{bit} 0 {{{value}*vdd}}", f"Rband{bit} bandsrc{bit} band{bit} 1k"]
    lines += ["Vpreset presetsrc 0 0", "Rpreset presetsrc preset 1k",
              f"Venable enablesrc 0 pwl(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {{vdd}})",
              "Renable enablesrc cp_en 1k",
              f"Vstart startsrc 0 pwl(0 {{vdd}} {START_RELEASE:.6e} {{vdd}} {START_RELEASE + 20e-12:.6e} 0)",
              "Rstart startsrc start 1k",
              f"Vrst rstsrc 0 pwl(0 0 {DIVIDER_RELEASE:.6e} 0 {DIVIDER_RELEASE + 20e-12:.6e} {{vdd}})",
              "Rrst rstsrc rstb 1k",
              "Xpll ref band0 band1 band2 band3 band4 preset cp_en start rstb ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb "
              "errup errdn vddl 0 pll",
              "* stand-in for the logic's input: one kit inverter on each lock-window flag",
              "Nlup errup_in errup vddl vddl pmos_slvt l=20n nfin=2", "Nlun errup_in errup 0 0 nmos_slvt l=20n nfin=2",
              "Nldp errdn_in errdn vddl vddl pmos_slvt l=20n nfin=2", "Nldn errdn_in errdn 0 0 nmos_slvt l=20n nfin=2"]
    lines += [f"Cload{k} ck{k} 0 5f" for k in range(8)]
    lines += ["* the filter's preset, set by .ic at the measured lock point",
              f".ic v(xpll.vctrl)={vtune:.6f} v(xpll.vtune)={vtune:.6f}",
              ".control",
              "save v(ref) v(fb) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) i(vdd) v(ck0) v(xpll.up) v(xpll.dn) "
              "v(errup) v(errdn) v(xpll.xlf.nz)",
              f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
              f"write {raw} v(ref) v(fb) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) i(vdd) v(ck0) v(xpll.up) "
              "v(xpll.dn) v(errup) v(errdn) v(xpll.xlf.nz)",
              "echo zebra_run_complete", ".endc"]
    return "\n".join(lines)


# integration settings of the whole transistor deck, in the order tried: (name, options). They do not give
# the ring the same frequency: at 2 ps steps trap with the default chgtol takes every step at the cap, and
# the ff idle deck read the ring +371.5 ppm with chgtol 1e-18 C against about -58 ppm with the default
# (CI run of 5602e05), and -1266 ppm with gear (CI run of 779ffcf). Run (b) therefore takes the offset
# from its own idle segment, under its own setting. The last two add ngspice's rshunt, 1e15 ohm (1e-15 S) from every node to ground, a
# solver aid: at ff, -40 C the whole deck with the 56-FinFET lock detector found no operating point under
# the first three ("timestep too small; initial timepoint", every node NaN; CI run of d84b87c) and goes
# through with it (the first-edge deck in 57 s of CPU). The last adds gshunt, 1e-10 S from every node to
# ground in the operating point as well: with the lvt header the ripple deck's operating point at ff, -40 C
# failed under all five at 6 of 28 presets between 0.30 and 0.40 V (1 of 14 with the former slvt header), and
# went through at all 28 with it; 1e-11 S rescued none of the six. It leaks 35 pA from VTUNE, against up to
# 1.5 nA of the filter's own leakage.
WHOLE_SETTINGS = (("trap", ""), ("trap, chgtol 1e-18 C", ".options chgtol=1e-18\n"),
                  ("gear", ".options method=gear\n"),
                  ("trap, rshunt 1e15 ohm", ".options rshunt=1e15\n"),
                  ("trap, chgtol 1e-18 C, rshunt 1e15 ohm", ".options chgtol=1e-18 rshunt=1e15\n"),
                  ("trap, gshunt 1e-10 S", ".options gshunt=1e-10\n"))


def simulate(body, folder, name, settings=WHOLE_SETTINGS):
    """Run with the first of settings; where ASAP7's models stop the run with a time step too small (seen at
    a different node each time), with the next. The name of the setting used is returned; the run holds
    one of RUN_SLOTS."""
    with RUN_SLOTS:
        return spice.run_first([(method, options + body) for method, options in settings], folder, name,
                               cells=CELLS)[0]


def setting_named(method):
    """The entry of WHOLE_SETTINGS of that name."""
    found = [entry for entry in WHOLE_SETTINGS if entry[0] == method]
    if not found:
        raise LoopBenchError(f"no integration setting named {method!r}")
    return found[0]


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


# START's release kicks charge into the filter, whose tail moves the ring 100 to 300 ppm after the
# preset's one-time correction: the model takes the offset of the same deck with the pump off (the ripple
# bench's idle run has its own length)
IDLE_STOP = 52e-9
# run (b)'s idle segment: its deck holds CP_EN and REF low to this time, and the model takes the ring's
# offset over its last 8 ns. The model takes it only in run (b)'s first cycles (the initial slope of the
# agreement), where 25 ppm moves the slope by about 2 %. At tt (2026-12-23, deck of c1e7baf, a 52 ns idle
# run) the offset over the last 8 ns read -145.5 ppm at 52 ns, -146.7 at 48, -149.8 at 44, -142.0 at 40 and
# -138.2 at 36 ns (drift -2.6 ppm at 40 ns): 40 ns reads it within 4 ppm, 0.3 % of the initial slope. Run (b)
# was a separate idle run of 40 ns beside run (b) until the segment took its place in run (b)'s own deck
# (the same deck and sources to 40 ns, so the same offset; 28 ns more of run (b) against the 40 ns run).
# That cut, checked once at tt (run (b) alone with the block figures of the CI run of b36a4b7, schematic,
# 2026-12-23, the machine loaded) against that CI run: offset -142.0 ppm, drift -2.6 ppm, leakage 1.88 nA,
# all as the idle run read them; power 8.212 mW both (1 % allowed); correction sign +1, no miscounted FB
# period, no flag over the 11 cycles within 40 ps (10 before); first error 77.09 ps (82.91: the old start
# left out the preset's correction of FB's phase); the agreement's initial slope -7.56 % (-5.10 %; the
# step now falls after the START tail's fast part), step_rms_pct 3.84 (3.24); 124.4 ns, 62471 points and
# 610 s of CPU against 96.4 ns and 384 s plus 176 s for the idle run in CI. Also run alone: ff (-40 C) offset
# -58.8 ppm as before, power 11.124 mW (11.125), initial slope -5.67 % (-5.3 %); ss (125 C, CP_EN at 43.9 ns)
# offset -278.3 ppm as before, power 6.644 mW (6.645), initial slope -9.23 % (-2.2 %: a move beyond the
# offset's reading, not explained), step_rms 2.49 % (1.59)
RUN_B_IDLE_STOP = 40e-9
IDLE_WINDOW = 8e-9
# an 8 ns window reads the offset to about 5 ppm; 25 ppm of offset moves the mismatch by about 2.5 %,
# an eighth of the specification's limit
IDLE_DRIFT_LIMIT = 25e-6
# CP_EN is released this long before the FB edge that REF's first edge is put on: as at the divider's
# release (12 ns) before FB's first edge (about 14 ns) in the first-edge deck, with FB low
ENABLE_LEAD = 2e-9


def step_start(fb_first, offset):
    """REF's first edge, CP_EN's release and FB's predicted edge for run (b). The first-edge deck ran the
    ring offset by offset; run (b)'s preset corrects that, so its first FB edge falls later by offset times
    the time since START's release, and the ring, now at 4 GHz, puts the next ones a REF period apart (the
    offset's tail, which the idle segment measures, is left out: at tt, 2026-12-23, FB came 8 ps early on
    42 ns). CP_EN is released ENABLE_LEAD before the first such edge that leaves the idle segment its full
    length (to RUN_B_IDLE_STOP), and REF's crossing leads that edge by PHASE_STEP (its source starts its
    20 ps ramp half a ramp before)."""
    if not (np.isfinite(fb_first) and np.isfinite(offset) and DIVIDER_RELEASE < fb_first < RUN_B_IDLE_STOP):
        raise LoopBenchError(f"FB's first edge at {fb_first * 1e9:.3f} ns or the offset {offset} cannot place run (b)")
    count = 0
    while True:
        edge = fb_first + offset * (fb_first - START_RELEASE) + count * REF_PERIOD
        if edge - ENABLE_LEAD >= RUN_B_IDLE_STOP:
            return edge - PHASE_STEP - 10e-12, edge - ENABLE_LEAD, edge
        count += 1


def idle_segment(wave, enable, r1, stop=RUN_B_IDLE_STOP, window=IDLE_WINDOW):
    """The ring's offset over run (b)'s idle segment's last window (to stop, with CP_EN and REF low), its
    change from the window before, and the filter's leakage into VCTRL (A) from the drop across R1; the
    detector must be idle and REF low until CP_EN's release at enable, after stop."""
    if not enable >= stop:
        raise LoopBenchError(f"CP_EN is released at {enable * 1e9:.3f} ns, inside the idle segment to {stop * 1e9:.0f} ns")
    level = spice.corner_value("vdd") / 2
    held = wave["time"] <= enable
    if not np.any(held) or wave["time"][0] > stop - 2 * window:
        raise LoopBenchError("the record does not cover the idle segment")
    for name in ("v(xpll.up)", "v(xpll.dn)", "v(ref)"):
        if not np.all(np.isfinite(wave[name][held])) or np.max(wave[name][held]) > level:
            raise LoopBenchError(f"{name} is not low with CP_EN low")
    last = clock_offset(wave, stop - window, stop)
    before = clock_offset(wave, stop - 2 * window, stop - window)
    inside = (wave["time"] >= stop - window) & (wave["time"] <= stop)
    drop = float(np.mean(wave["v(xpll.vctrl)"][inside] - wave["v(xpll.xlf.nz)"][inside]))
    if not np.isfinite(drop):
        raise LoopBenchError("VCTRL or the filter's C1 node is garbled in the idle segment")
    return dict(offset=last, drift=last - before, leak=drop / r1, stop=stop, enable=enable)


def run_loop(folder, band, vtune, kvco, cycles=RUN_CYCLES, r1=None):
    """The transistor loop with REF's first edge PHASE_STEP ahead of FB's; phase error at each REF edge.
    The preset VTUNE is the VCO bench's lock point moved once by the frequency offset that the ring shows
    in the loop's own surroundings (its loads and the pump and filter on VTUNE) before the divider's
    release, in a first-edge deck. Run (b) then holds CP_EN and REF low to RUN_B_IDLE_STOP (its idle
    segment, from which the model takes the ring's offset, given the filter's R1) and places the step on
    FB's edge as step_start predicts it; the model starts from the first error as measured."""
    folder = Path(folder)
    fb_first, offset = first_feedback_edge(folder, band, vtune)
    vtune -= offset * vco.TARGET_GHZ * 1e9 / kvco
    ref_first, enable, fb_predicted = step_start(fb_first, offset)
    stop = float(f"{ref_first + (cycles + 0.6) * REF_PERIOD:.6e}")
    body = loop_body(band, vtune, ref_first, stop, "loop.raw", enable=enable)
    before = spice.cpu_seconds(folder, "loop")
    method = simulate(body, folder, "loop")
    cost = spice.cpu_seconds(folder, "loop") - before
    wave = spice.read_raw(folder / "loop.raw")
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise LoopBenchError(f"the loop run stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    idle = None if r1 is None else dict(idle_segment(wave, enable, r1), method=method, cost=0.0)
    level = spice.corner_value("vdd") / 2
    ref = measure.edges(wave["time"], wave["v(ref)"], level)
    fb = measure.edges(wave["time"], wave["v(fb)"], level, skip=ref[0] - REF_PERIOD / 2)
    inside = np.count_nonzero((fb >= ref[0] - REF_PERIOD / 2) & (fb <= ref[-1] + REF_PERIOD / 2))
    times, errors = measure.phase_error(ref, fb, REF_PERIOD)
    return dict(wave=wave, times=times, errors=errors, cost=cost, stop=stop, steps=wave["time"].size,
                method=method, offset=offset, vtune=vtune, count_errors=abs(inside - ref.size), idle=idle,
                fb_predicted=fb_predicted, enable=enable)


def fitted_period(edges):
    """Period of a train of like edges from the least-squares line through edge time against count."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise LoopBenchError("a fitted period needs three or more finite, rising edge times")
    return float(np.polyfit(np.arange(edges.size), edges, 1)[0])


def idle_body(deck, stop, raw):
    """Run (b)'s deck as written, less the header and leaf cells, with CP_EN and REF held low and the
    filter's C1 node saved, run to stop."""
    start = re.search(r'^\.include "[^"\n]*/spice/vco\.spice"$', deck, re.M)
    if not start:
        raise LoopBenchError("run (b)'s deck has no include of the ring")
    body = re.sub(r"\n\.end\s*$", "\n", deck[start.start():])
    changes = ((r"^Venable enablesrc 0 .*$", "Venable enablesrc 0 0"),
               # REF held low: the held detector does not need it, and at ff the kit's models stopped the
               # deck at REF's first edge into the held detector
               (r"^Vref refsrc 0 .*$", "Vref refsrc 0 0"),
               (r"^tran (\S+) \S+ 0 (\S+)$", rf"tran \1 {stop:.6e} 0 \2"),
               (r"^save (.*)$", r"save \1 v(xpll.xlf.nz)"),
               (r"^write \S+ (.*)$", rf"write {raw} \1 v(xpll.xlf.nz)"))
    for pattern, replacement in changes:
        body, found = re.subn(pattern, replacement, body, flags=re.M)
        if found != 1:
            raise LoopBenchError(f"run (b)'s deck: {pattern} found {found} times")
    return body


def clock_offset(wave, start, stop):
    """The ring's offset from 4 GHz (share) from CK0's rising edges between start and stop."""
    level = spice.corner_value("vdd") / 2
    found = measure.edges(wave["time"], wave["v(ck0)"], level, skip=start)
    found = found[found <= stop]
    if found.size < (stop - start) * vco.TARGET_GHZ * 1e9 / 2:
        raise LoopBenchError(f"CK0 has {found.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return 1 / fitted_period(found) / (vco.TARGET_GHZ * 1e9) - 1


def settled_offset(folder, r1, stop=IDLE_STOP, window=IDLE_WINDOW, body=None, setting=WHOLE_SETTINGS[0]):
    """Run (b)'s deck (its body as loop_body writes it, else folder's loop.sp) with the detector held idle
    by CP_EN and REF held low, under one integration setting: the ring's offset over the last window, its
    change from the window before, and the filter's leakage into VCTRL (A) from the drop across R1."""
    folder = Path(folder)
    if body is None:
        deck = folder / "loop.sp"
        if not deck.exists():
            raise LoopBenchError(f"no deck of run (b) in {folder}")
        body = deck.read_text()
    method = simulate(idle_body(body, stop, "idle.raw"), folder, "idle", settings=(setting,))
    wave = spice.read_raw(folder / "idle.raw")
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise LoopBenchError(f"the idle run stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    level = spice.corner_value("vdd") / 2
    if max(np.max(wave["v(xpll.up)"]), np.max(wave["v(xpll.dn)"])) > level:
        raise LoopBenchError("the detector is not idle with CP_EN low")
    last = clock_offset(wave, stop - window, stop)
    before = clock_offset(wave, stop - 2 * window, stop - window)
    inside = wave["time"] >= stop - window
    drop = np.mean(wave["v(xpll.vctrl)"][inside] - wave["v(xpll.xlf.nz)"][inside])
    return dict(offset=last, drift=last - before, leak=drop / r1, method=method, stop=stop,
                cost=spice.cpu_seconds(folder, "idle"))


# model_agreement: the features of two responses, each against the model from the same start, and run (b)'s
# rms difference. Run (b) (every block as transistors) gives the initial slope over AGREEMENT_SLOPE_CYCLES;
# the settling run from the PRESET release (a frequency step) gives the undershoot's depth and cycle, the
# cycle by which it stays within a tenth of the model's undershoot (the R1-C1 tail) and the cycle by which
# it stays within AGREEMENT_SETTLE_TOLERANCE. A feature's deviation is its difference from the model's as
# a share of the model's; the rms difference is a share of the model's rms
AGREEMENT_SLOPE_CYCLES = 5
AGREEMENT_DECAY_SHARE = 0.1
AGREEMENT_SETTLE_TOLERANCE = 5e-12
# the settling run goes on to this many times the model's settling time from the same start (to within
# 1 ps of its final value), plus the settled window: a transistor loop slower than the model by less than
# the 20 % row is still settled, and judged, inside the run
SETTLE_RUN_SHARE = 1.2
AGREEMENT_FEATURES = ("initial_slope", "undershoot_depth", "undershoot_cycle", "decay_cycle", "settle_cycle")


def step_model(params, errors, offset=0.0, control=None):
    """The model's phase-step response over as many reference edges as errors, started from the first
    error and the ring's frequency offset (share) that the transistors ran with; at large signal with
    control (a model.Control about run (b)'s preset)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < AGREEMENT_SLOPE_CYCLES or not np.all(np.isfinite(errors)):
        raise LoopBenchError(f"run (b) needs {AGREEMENT_SLOPE_CYCLES} or more finite errors")
    loop = model.as_loop(params)
    predicted = np.array(model.Transient(loop, phase=errors[0], offset=offset, control=control)
                         .run(errors.size * loop.tref + loop.tref / 2).errors()[:errors.size])
    if predicted.size != errors.size or not np.any(predicted) or not np.all(np.isfinite(predicted)):
        raise LoopBenchError("the model's step response is short, zero or not finite")
    return predicted


def rms_share(errors, predicted):
    """rms difference of a response from the model's, in % of the model's rms."""
    errors, predicted = np.asarray(errors, dtype=float), np.asarray(predicted, dtype=float)
    if errors.shape != predicted.shape or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise LoopBenchError("the transistor and model responses need two or more finite errors each, as many")
    if not np.any(predicted) or not np.all(np.isfinite(predicted)):
        raise LoopBenchError("the model's step response is zero or not finite")
    return 100 * float(np.sqrt(np.mean((errors - predicted) ** 2)) / np.sqrt(np.mean(predicted ** 2)))


def compare(params, errors, offset=0.0):
    """run (b)'s phase-step response against the model's from its first error and the ring's frequency
    offset: the model's response and their rms difference in % of the model's rms (step_rms_pct)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise LoopBenchError("the transistor response needs two or more finite errors")
    loop = model.as_loop(params)
    predicted = np.array(model.Transient(loop, phase=errors[0], offset=offset)
                         .run(errors.size * loop.tref + loop.tref / 2).errors()[:errors.size])
    return predicted, rms_share(errors, predicted)


def settle_features(errors, final, threshold):
    """Undershoot depth and cycle, and the cycles by which a settling response stays within threshold and
    within AGREEMENT_SETTLE_TOLERANCE of its final value for good, on the errors made continuous across
    cycle slips; the undershoot cycle is None when the response never passes its final value."""
    errors = measure.deslipped(errors, REF_PERIOD)
    depth, cycle = measure.undershoot(errors, final)
    return dict(undershoot_depth=depth, undershoot_cycle=cycle,
                decay_cycle=measure.last_outside(errors, final, threshold),
                settle_cycle=measure.last_outside(errors, final, AGREEMENT_SETTLE_TOLERANCE))


def agreement(params, step_errors, step_offset, settle_errors, settle_phase, settle_offset, step_control=None,
              settle_control=None):
    """model_agreement from run (b)'s errors (from its phase step, the ring at step_offset) and the settling
    run's (from the first FB edge settle_phase after the first REF edge, the ring at settle_offset), each
    against the model from the same start (at large signal with step_control and settle_control, each a
    model.Control about its run's preset). Returns each feature as (transistors, model, deviation), the
    largest deviation in % (features_pct), run (b)'s rms difference in % (step_rms), the larger of the two
    (mismatch, the row's figure) and the model's two responses. A feature that the transistors do not show
    within the run (no undershoot, not settled at its end) is taken at the run's end, a lower bound of its
    deviation."""
    step_errors = np.asarray(step_errors, dtype=float)
    settle_errors = np.asarray(settle_errors, dtype=float)
    if settle_errors.ndim != 1 or settle_errors.size < 2 * SETTLED_CYCLES or not np.all(np.isfinite(settle_errors)):
        raise LoopBenchError(f"the settling run needs {2 * SETTLED_CYCLES} or more finite errors")
    step_predicted = step_model(params, step_errors, step_offset, step_control)
    settle_predicted, final, _ = model.settled_response(params, settle_phase, settle_offset,
                                                        least=settle_errors.size, control=settle_control)
    settle_predicted = settle_predicted[:settle_errors.size]
    modelled = settle_features(settle_predicted, final, AGREEMENT_SETTLE_TOLERANCE)
    if modelled["undershoot_cycle"] is None or modelled["undershoot_depth"] < 4 * AGREEMENT_SETTLE_TOLERANCE:
        raise LoopBenchError(f"the model's settling response from this start has no undershoot to compare "
                             f"({modelled['undershoot_depth'] * 1e12:.1f} ps)")
    if modelled["settle_cycle"] >= settle_errors.size - SETTLED_CYCLES:
        raise LoopBenchError("the settling run ends before the model has settled and held its window")
    threshold = AGREEMENT_DECAY_SHARE * modelled["undershoot_depth"]
    modelled = settle_features(settle_predicted, final, threshold)
    own_final = float(np.mean(measure.deslipped(settle_errors, REF_PERIOD)[-SETTLED_CYCLES:]))
    measured = settle_features(settle_errors, own_final, threshold)
    if measured["undershoot_cycle"] is None:
        measured["undershoot_cycle"] = settle_errors.size
    measured["initial_slope"] = measure.initial_slope(step_errors, AGREEMENT_SLOPE_CYCLES)
    modelled["initial_slope"] = measure.initial_slope(step_predicted, AGREEMENT_SLOPE_CYCLES)
    if not modelled["initial_slope"] * step_errors[0] < 0 or modelled["decay_cycle"] < 1:
        raise LoopBenchError("the model's responses do not fall from their start")
    features = {name: (measured[name], modelled[name], measured[name] / modelled[name] - 1)
                for name in AGREEMENT_FEATURES}
    worst = 100 * max(abs(entry[2]) for entry in features.values())
    rms = rms_share(step_errors, step_predicted)
    return dict(features=features, features_pct=worst, step_rms=rms, mismatch=max(worst, rms),
                step=step_predicted, settle=settle_predicted, final=final, own_final=own_final)


def correction_sign(run):
    """+1 when the loop corrects toward the reference: FB late (positive error) drives VCTRL up and the
    error's magnitude falls over the first quarter of the run, and the same for FB early."""
    errors, times, wave = run["errors"], run["times"], run["wave"]
    span = max(4, errors.size // 4)
    vctrl = np.interp([times[0], times[span]], wave["time"], wave["v(xpll.vctrl)"])
    pushed = np.sign(vctrl[1] - vctrl[0]) == np.sign(errors[0])
    shrinks = abs(errors[span]) < abs(errors[0])
    return 1 if pushed and shrinks else -1


def print_whole(run, params, split_cycles=None, folder=None):
    """Run (b) of the split: the whole transistor deck started in lock with a phase step: its count, the
    correction's sign, the power, the lock detector's flags and the ring's idle offset, which the model
    takes in the agreement (print_agreement)."""
    errors, times = run["errors"], run["times"]
    wave = run["wave"]
    for at, error in zip(times, errors):
        print(f"# REF edge {at * 1e9:8.3f} ns: phase error {error * 1e12:+8.2f} ps")
    if errors.size < SETTLED_CYCLES + 1:
        raise LoopBenchError(f"only {errors.size} reference edges in the run")
    print(f"whole_phase_err_start_ps = {errors[0] * 1e12:.2f}")
    print(f"whole_phase_err_last_ps = {errors[-1] * 1e12:.2f}")
    print(f"whole_fb_count_errors = {run['count_errors']}")
    print(f"whole_correction_sign = {correction_sign(run)}")
    print(f"# errored cycles of run (b) from the lock window: {errored_cycles(wave, times[:1])} in the first cycle "
          f"(the {PHASE_STEP * 1e12:.0f} ps step), {errored_cycles(wave, times[:-1])} of {times.size - 1} in all")
    # the lock detector's window rows lie from 40 to 80 ps: no cycle whose error lies within 40 ps may be flagged
    inside = np.abs(errors[:-1]) <= DETECTOR_WINDOW_LOW
    if np.count_nonzero(inside) < 4:
        raise LoopBenchError(f"only {np.count_nonzero(inside)} cycles of run (b) lie within the lock window")
    print(f"# lock_errored_cycles: the lock detector's flags over the {np.count_nonzero(inside)} cycles of run (b) "
          f"whose error lies within {DETECTOR_WINDOW_LOW * 1e12:.0f} ps, errors {np.min(errors[:-1][inside]) * 1e12:+.2f} to "
          f"{np.max(errors[:-1][inside]) * 1e12:+.2f} ps")
    print(f"lock_errored_cycles = {errored_cycles(wave, times[:-1][inside])}")
    window = times[-SETTLED_CYCLES], times[-1]
    power = measure.average_power(wave["time"], wave["i(vdd)"], spice.corner_value("vdd"), *window)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vtune_preset_v = {run['vtune']:.5f}")
    print(f"vco_offset_ppm = {run['offset'] * 1e6:.1f}")
    print("# vco_offset_ppm: the ring's offset at the VCO bench's lock point in the loop's surroundings, "
          "before the preset's one correction")
    idle = run.get("idle") or dict(idle_segment(wave, run["enable"], params["r1"]), method=run["method"], cost=0.0)
    run["idle"] = idle
    print(f"# run (b)'s idle segment, CP_EN and REF low to {idle['stop'] * 1e9:.0f} ns (CP_EN released at "
          f"{idle['enable'] * 1e9:.3f} ns, REF's first edge {PHASE_STEP * 1e12:.0f} ps before FB's predicted "
          f"{run['fb_predicted'] * 1e9:.3f} ns): ring offset "
          f"{idle['offset'] * 1e6:+.1f} ppm over the last {IDLE_WINDOW * 1e9:.0f} ns, {idle['drift'] * 1e6:+.1f} ppm "
          f"from the {IDLE_WINDOW * 1e9:.0f} ns before; VCTRL {idle['leak'] * params['r1'] * 1e6:+.1f} uV above C1, "
          f"{idle['leak'] * 1e9:+.1f} nA of leakage into the filter")
    print(f"whole_idle_offset_ppm = {idle['offset'] * 1e6:.1f}")
    print(f"whole_idle_drift_ppm = {idle['drift'] * 1e6:.1f}")
    print(f"whole_idle_leak_na = {idle['leak'] * 1e9:.2f}")
    if not abs(idle["drift"]) <= IDLE_DRIFT_LIMIT:
        raise LoopBenchError(f"the idle deck's ring still moves {idle['drift'] * 1e6:+.1f} ppm in "
                             f"{IDLE_WINDOW * 1e9:.0f} ns at its end")
    print_cost(run, params, split_cycles)


def print_cost(run, params, split_cycles=None):
    """What run (b) costs, and what the same deck would cost run on until the settling rule could judge it."""
    errors = run["errors"]
    span = run["stop"] - run["wave"]["time"][0]
    print(f"# run (b): whole transistor loop at {spice.corner_name()} ({run['method']} integration), started in "
          f"lock with a {PHASE_STEP * 1e12:.0f} ps step, {span * 1e9:.1f} ns, {run['steps']} time points, "
          f"{run['cost']:.0f} s of CPU, {run['cost'] / run['steps'] * 1e3:.1f} ms a point, "
          f"{run['steps'] / (span * 1e9):.0f} points a ns")
    print(f"whole_run_ns = {span * 1e9:.1f}")
    print(f"whole_run_cpu_s = {run['cost']:.0f}")

    # cost of the same deck run on until the settling rule could judge it
    offset = run["idle"]["offset"] if run.get("idle") else run["offset"]
    _, _, needed = model.settled_response(params, errors[0], offset)
    needed_ns = (needed + 1) * REF_PERIOD * 1e9 + (run["times"][0] - run["wave"]["time"][0]) * 1e9
    cost = needed_ns * run["steps"] / (span * 1e9) * run["cost"] / run["steps"]
    print(f"whole_settled_run_ns = {needed_ns:.0f}")
    print(f"whole_settled_run_cpu_min = {cost / 60:.0f}")
    print(f"# a settled whole-transistor run from this start needs {needed} reference cycles: "
          f"{'over' if cost > WHOLE_RUN_LIMIT_S else 'within'} {WHOLE_RUN_LIMIT_S / 60:.0f} minutes of CPU, "
          f"so {'the split serves' if cost > WHOLE_RUN_LIMIT_S else 'the whole run could serve'}")
    if split_cycles is not None:
        preset = split_cycles * REF_PERIOD * 1e9 * run["steps"] / (span * 1e9) * run["cost"] / run["steps"]
        print(f"whole_preset_run_cpu_min = {preset / 60:.0f}")
        print(f"# the whole transistor deck run from the PRESET release like run (a) ({split_cycles} cycles) "
              f"would take {preset / 60:.0f} minutes of CPU at run (b)'s rate")
    return cost


def run_controls(extra, split, run):
    """The model's control table at large signal about each run's preset: the settling run's VCTRL at its
    operating point, and run (b)'s preset VTUNE."""
    return (model.Control(extra["control"], run["vtune"]), model.Control(extra["control"], split["preset_vctrl"]))


def print_agreement(params, split, run, extra):
    """model_agreement (step_mismatch_pct) from the settling run and run (b), each against the model from
    the same start at large signal (agreement, with the control table); the model's two responses are
    returned. The agreement against the model with Icp and Kvco at the lock point alone is printed beside
    it as a note (design review DR-45)."""
    step_control, settle_control = run_controls(extra, split, run)
    found = agreement(params, run["errors"], run["idle"]["offset"], split["errors"], split["start_phase"],
                      split["offset"], step_control, settle_control)
    try:
        point = agreement(params, run["errors"], run["idle"]["offset"], split["errors"], split["start_phase"],
                          split["offset"])
    except (LoopBenchError, model.LoopError) as problem:
        point = problem
    for error, guess in zip(run["errors"], found["step"]):
        print(f"# run (b): transistors {error * 1e12:+8.2f} ps, model {guess * 1e12:+8.2f} ps")
    units = dict(initial_slope=("ps a cycle", 1e12), undershoot_depth=("ps", 1e12), undershoot_cycle=("cycles", 1),
                 decay_cycle=("cycles", 1), settle_cycle=("cycles", 1))
    where = dict(initial_slope=f"run (b), its first {AGREEMENT_SLOPE_CYCLES} cycles",
                 undershoot_depth="settling run, past its final value",
                 undershoot_cycle="settling run, from the first REF edge",
                 decay_cycle=f"settling run, last cycle beyond {AGREEMENT_DECAY_SHARE:g} of the model's undershoot",
                 settle_cycle=f"settling run, last cycle beyond {AGREEMENT_SETTLE_TOLERANCE * 1e12:g} ps of its final value")
    for name, (measured, modelled, deviation) in found["features"].items():
        unit, scale = units[name]
        print(f"# agreement {name} ({where[name]}): transistors {measured * scale:.2f}, model {modelled * scale:.2f} "
              f"{unit}: {deviation * 100:+.1f} %")
        print(f"agreement_{name}_pct = {deviation * 100:.2f}")
    print(f"agreement_features_pct = {found['features_pct']:.2f}")
    print(f"# run (b)'s rms difference from the model over its {run['errors'].size} cycles, as a share of the "
          f"model's rms: {found['step_rms']:.2f} %")
    print(f"step_rms_pct = {found['step_rms']:.2f}")
    print(f"# settling run's final value: transistors {found['own_final'] * 1e12:+.3f} ps (its last {SETTLED_CYCLES} "
          f"cycles), model {found['final'] * 1e12:+.3f} ps")
    if isinstance(point, Exception):
        print(f"# against the model with Icp and Kvco at the lock point alone (small signal): not compared ({point})")
    else:
        print(f"# against the model with Icp and Kvco at the lock point alone (small signal): "
              + ", ".join(f"{name} {entry[2] * 100:+.1f} %" for name, entry in point["features"].items())
              + f"; step_rms {point['step_rms']:.2f} %, step_mismatch {point['mismatch']:.2f} %")
    larger = "the rms difference" if found["step_rms"] > found["features_pct"] else "the largest feature deviation"
    print(f"# step_mismatch_pct: the larger of the largest feature deviation ({found['features_pct']:.2f} %) and "
          f"run (b)'s rms difference ({found['step_rms']:.2f} %): {larger}")
    print(f"step_mismatch_pct = {found['mismatch']:.2f}")
    return found


def print_split(run, params, case, extra, fit):
    """Run (a) of the split: the settling run, judged by the settling rule."""
    errors, ref = run["errors"], run["ref"]
    for at, error in zip(ref, errors):
        print(f"# settling REF edge {at * 1e9:8.2f} ns: phase error {error * 1e12:+8.2f} ps")
    control = model.Control(extra["control"], run["preset_vctrl"])
    judged, predicted, final, needed = judge_split(run, params, control)
    print(f"phase_err_pk_ps = {judged['peak'] * 1e12:.3f}")
    print(f"static_offset_ps = {judged['mean'] * 1e12:.3f}")
    print(f"window_drift_ps = {judged['drift'] * 1e12:.4f}")
    print(f"window_alternation_ps = {judged['alternation'] * 1e12:.4f}")
    print(f"# the last {SETTLED_CYCLES} cycles: drift {judged['drift'] * 1e12:+.4f} ps a cycle (least squares; "
          f"{measure.DRIFT_LIMIT * 1e12:g} ps allowed), alternation {judged['alternation'] * 1e12:.4f} ps "
          f"({measure.ALTERNATION_LIMIT * 1e12:g} ps allowed), {'all' if judged['inside'] else 'not all'} within "
          f"{LOCK_WINDOW * 1e12:.0f} ps")
    print(f"settled = {int(judged['settled'])}")
    settle = held_settle_time(ref, errors)
    model_settle = held_settle_time(ref, predicted)
    if settle is None:
        print(f"# the settling run never holds the lock window for {SETTLED_CYCLES} cycles to its end")
    else:
        print(f"split_settle_ns = {settle * 1e9:.1f}")
    if model_settle is not None:
        print(f"model_settle_ns = {model_settle * 1e9:.1f}")
    print(f"# settling from the PRESET release: {'none' if settle is None else f'{settle * 1e9:.0f} ns'} in the "
          f"split's run against {'none' if model_settle is None else f'{model_settle * 1e9:.0f} ns'} in the model "
          f"from the same start")
    if "precharge_time" in extra:
        sequence = model.preset_wait(extra["precharge_time"], extra.get("band_settle_time", 0.0))
        wait = sequence["wait"]
        if settle is not None:
            print(f"split_lock_time_us = {(wait + settle) * 1e6:.3f}")
        if model_settle is not None:
            print(f"model_lock_time_us = {(wait + model_settle) * 1e6:.3f}")
        print(f"# lock time from the command: CP_EN {sequence['edges']} reference cycles after it ({wait * 1e9:.0f} ns, "
              f"PRESET_CYCLES {sequence['preset_cycles']} of the sequencer; precharge and band bits within its "
              f"{sequence['ready'] * 1e9:.0f} ns), then the settling above")
    else:
        print("# the lock time from the command adds the logic's wait to CP_EN, held against the precharge and "
              "band bits that the blocks bench measures (its preset_settle_ns and band_settle_ns) and this "
              "bench leaves out")
    print(f"# model from the same start: final {final * 1e12:+.3f} ps, within 1 ps from cycle "
          f"{judged['model_index']}, window from cycle {judged['start']} of {errors.size}")
    print(f"# run (a): the split's settling run at {spice.corner_name()} ({run['method']} integration): detector, "
          f"pump, filter, regulator and bias as transistors, ring and divider behavioural (fitted: F(VRING) "
          f"{fit['fa'] / 1e9:.4f} GHz {fit['fb'] / 1e9:+.3f} GHz/V {fit['fc'] / 1e9:+.2f} GHz/V^2 about "
          f"{fit['vfit']:.4f} V, ring current {fit['ia'] * 1e3:.4f} mA {fit['ib'] * 1e3:+.3f} mA/V, "
          f"{fit['cring'] * 1e15:.1f} fF on VRING, divider {fit['tdiv'] * 1e12:.1f} ps); from the PRESET release "
          f"with the band offset {run['offset'] * 100:+.2f} % (model's worst case {case['offset'] * 100:+.2f} %) "
          f"and FB {run['start_phase'] * 1e12:+.0f} ps from REF; VRING {run['vring_start']:.4f} V and VCTRL "
          f"{run['preset_vctrl']:.4f} V at the preset")
    swing = np.asarray(run["wave"]["v(vctrl)"])
    print(f"# VCTRL over the settling run: transistors {np.min(swing):.4f} to {np.max(swing):.4f} V, model "
          f"{run['preset_vctrl'] + case['vctrl_low']:.4f} to {run['preset_vctrl'] + case['vctrl_high']:.4f} V "
          f"(its worst lock case, at large signal over the control table)")
    span = run["stop"]
    print(f"# run (a): {span * 1e9:.0f} ns, {run['steps']} time points, {run['cost']:.0f} s of CPU, "
          f"{run['cost'] / max(run['steps'], 1) * 1e3:.2f} ms a point")
    print(f"split_run_ns = {span * 1e9:.0f}")
    print(f"split_run_cpu_s = {run['cost']:.0f}")
    return judged, predicted


def split_fit(folder, lock, params, extra):
    """The behavioural ring and divider of the settling run, fitted at the corner in force; the ring's
    capacitance on VRING is the regulator bench's, from a triangle sweep of the running ring."""
    fit = ring_fit(extra["rows"], lock["lock_band"], lock)
    # the same ring load the block figures' regulator run measured at this corner (kept by vreg), else its own run
    fit["cring"] = vreg.ring_load(folder=Path(folder) / "vreg")["capacitance"]
    fit["tdiv"] = params["divider_delay"]
    return fit


def settle_cycles(needed):
    """Reference cycles of the settling run: SETTLE_RUN_SHARE times the model's settling time from the
    same start (needed, from model.settled_response, less its window), plus the window."""
    if needed < SETTLED_CYCLES:
        raise LoopBenchError(f"the model's settling needs {needed} cycles, fewer than its window")
    return math.ceil(SETTLE_RUN_SHARE * (needed - SETTLED_CYCLES)) + SETTLED_CYCLES


def settle_loop(folder, lock, params, extra):
    """Run (a): the model's worst lock case from a preset band (at large signal about the settling deck's
    preset VCTRL), run on the split's deck to SETTLE_RUN_SHARE times the model's settling time from the
    same start, plus the window."""
    fit = split_fit(Path(folder) / "fit", lock, params, extra)
    start = split_preset(Path(folder) / "settle", fit)
    control = model.Control(extra["control"], start["vctrl"])
    # the logic's wait to CP_EN is the same for every case, so it does not choose the case
    case = model.lock_time(params, extra.get("precharge_time", 0.0), extra["band_offset"],
                           band_settle=extra.get("band_settle_time", 0.0), control=control)
    case = dict(case, phase=float(np.clip(case["phase"], -SPLIT_PHASE_LIMIT, SPLIT_PHASE_LIMIT)))
    _, _, needed = model.settled_response(params, case["phase"], case["offset"], case["start_voltage"],
                                          control=control)
    run = split_run(Path(folder) / "settle", params, fit, case, settle_cycles(needed), start)
    return run, case, fit


# the jitter rows are judged at ss alone: the blocks bench runs the Floquet budget there and nowhere else;
# `loop.py budget` (make jitter) runs the block figures and the budget at any corner, outside the sign-off
BUDGET_CORNERS = ("ss",)
MODES = ("blocks", "loop", "budget")


def block_record(lock, params):
    """The block figures the jitter budget takes, as plain numbers by name: the corner, the VCO bench's lock
    point (lock) and the model's loop parameters (params, SI units)."""
    def plain(value):
        if isinstance(value, (bool, np.bool_)):
            return bool(value)
        if isinstance(value, (int, np.integer)):
            return int(value)
        if not isinstance(value, (float, np.floating)) or math.isnan(value):
            raise LoopBenchError(f"a block figure is not a number: {value!r}")
        return float(value)
    return dict(corner=spice.corner_name(), lock={key: plain(value) for key, value in lock.items()},
                params={key: plain(value) for key, value in params.items()})


def write_block_figures(folder, lock, params):
    """block_figures.json in the run folder: the corner, lock and params (block_record), which the jitter
    bench's own main reads."""
    path = Path(folder) / "block_figures.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(block_record(lock, params), indent=1, sort_keys=True) + "\n")
    print(f"# block figures for the jitter budget written to {path}")
    return path


def main(mode):
    """blocks: the block figures and the model's rows, with the Floquet budget at ss alone (the jitter rows'
    corner); budget: the block figures and the budget at the corner in force; loop: the split's settling run
    and run (b) (RUN_CYCLES cycles after its idle segment), at most two ngspice at once, and the model's
    agreement by features.

    The cuts, checked at tt: run (b) from 40 to 20 cycles, its idle run from 52 to 40 ns, and that run
    folded into run (b) as its idle segment; the comments at RUN_CYCLES and RUN_B_IDLE_STOP give what
    each moved."""
    folder = spice.run_folder("loop")
    lock, params, extra = block_figures(folder / "blocks", whole=mode != "loop")
    (print_inputs if mode == "loop" else print_blocks)(lock, params, extra)
    write_block_figures(folder, lock, params)
    if mode == "budget" or (mode == "blocks" and spice.corner_name() in BUDGET_CORNERS):
        jitter_bench.print_budget(jitter_bench.budget(folder / "jitter", lock, params))
    elif mode == "blocks":
        print(f"# the Floquet jitter budget is not run at {spice.corner_name()}: the jitter rows are judged at "
              f"{', '.join(BUDGET_CORNERS)}; make jitter runs it at tt and ff")
    if mode == "loop":
        # the split's settling run and run (b) side by side, one ngspice slot (RUN_SLOTS) each
        with ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(settle_loop, folder / "split", lock, params, extra)
            whole = pool.submit(run_loop, folder / "transistors", lock["lock_band"], lock["vtune_lock_v"],
                                params["kvco"], r1=params["r1"])
            split, case, fit = settling.result()
            run = whole.result()
        judged, _ = print_split(split, params, case, extra, fit)
        print_whole(run, params, split["errors"].size)
        found = print_agreement(params, split, run, extra)
        record = dict(corner=spice.corner_name(),
                      settling=dict(times=list(split["ref"]), errors=list(split["errors"]),
                                    model=list(found["settle"])),
                      whole=dict(times=list(run["times"]), errors=list(run["errors"]), model=list(found["step"])))
        (folder / "lock_transient.json").write_text(json.dumps(record))
        if not judged["steady"]:
            raise LoopBenchError(f"the settling run's last {SETTLED_CYCLES} cycles are not settled: drift "
                                 f"{judged['drift'] * 1e12:+.4f} ps a cycle, alternation "
                                 f"{judged['alternation'] * 1e12:.4f} ps")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit(f"usage: loop.py {'|'.join(MODES)}")
    main(sys.argv[1])
