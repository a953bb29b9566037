"""Supply-induced jitter (row supply_jitter): the whole transistor loop started in lock as the loop bench's
run (b) is, run on until its own drift meets the settling rule, then 10 mV peak of 50 MHz on the lane
supply for three ripple periods; one run a corner.

The deck is benches/ripple.sp: the loop as the top level wires it, every block as transistors, the lock
detector included (its flags go to the logic, which is not in the deck). The samplers on CK0..CK7 are a
5 fF stand-in, the load the specification gives for each output.

Before the run, the same deck with the pump held off (the loop bench's idle run, here 32 ns) gives the
ring's offset once most of START's tail on the filter has died, read at VTUNE's mean over the same window.
The run's preset, the filter's one .ic (C1, C2 and C3 alike), is that mean moved by the offset, less the
part of it that START's kick puts on C1, which the run's own start puts there again: the idle run's preset
plus VTUNE's height above C1 at the window (the filter's leakage, which the pump carries once locked:
+7.5 uV at tt, +70 uV at ss, 125 C, +0.9 uV at ff, -40 C), moved by the offset. REF's first edge is put
REF_LEAD (2 ps) ahead of FB's first edge as that run shows it, moved by the ring's change of speed between
the two presets over the time since START's release, so that the run starts near its settled error.

The pre-roll is a fixed count of REF cycles (SETTLE_CYCLES, 40): the fifteen REF edges before the ripple
must each lie within the lock window, their least-squares drift carried over the ripple window must stay
within a fifth of the row's limit, and so must their alternation. A run that misses the rule fails. The
quiet figure is CK's pk-pk over those fifteen cycles; the row's figure is CK's pk-pk over the three
ripple periods, each against a fitted 250 ps grid, worst of the eight phases, the loop's own
deterministic jitter in it.

With --held (row supply_jitter_held) the band is the one the search picks at the other temperature end,
kept at the run's temperature as a part keeps the band it calibrated in (held_lock_point); the run is the
same. Found at -40 C and held at 125 C, the loop sits near the top of the control window.

Runs of 2026-12-23 (schematic, trap at 2 ps; figures from transistors). With the former start (52 ns idle
run, no lead, 36 cycles, 218 ns a run), the CI run of b36a4b7: tt 1.080 ps pk-pk (0.513 ps before the
ripple, -47.0 dB, rule from edge 29, 0.44 ps carried; 831 s of CPU for the run and 188 s for the idle
run); ss at 125 C 1.402 ps (edge 29); ff at -40 C 1.086 ps (edge 21); design runs: ss at -40 C 0.988 ps
(edge 32, -49.5 dB), tt at 125 C 1.785 ps (-39.2 dB). The cut to the present start and pre-roll, checked
once at tt (signoff sim, 2026-12-23, the machine loaded) against that CI run, within 0.05 ps on the row's
figure: 1.063 ps pk-pk (0.484 ps before the ripple, edge amplitude 0.909 against 0.908 ps pk-pk, -47.0 dB),
rule from edge 15, 0.417 ps carried; 178.3 ns, 89672 time points (109793 before), 779 s of CPU for the run
and 127 s for the 32 ns idle run, whose 52 ns form took 222 s beside it. Also run with the present start
(signoff sim, 2026-12-23): ss at 125 C 1.360 ps (1.402 in CI; quiet 0.484 against 0.288, -43.2 dB, rule from
edge 15, 0.478 ps carried, 772 s and 150 s of CPU); ff at -40 C 1.007 ps (1.086 in CI, outside the 0.05 ps:
the window carries 0.023 ps of drift against 0.596 before, quiet 0.067 against 0.697 ps; -47.1 dB, rule
from edge 15, 736 s and 149 s). ss at -40 C was not run with it.

The preset from VTUNE in the idle run's window and the pre-roll 26 to 20 cycles, checked once at tt
(design run, schematic, 2026-12-24, signoff sim) against the CI run of 4a71c75 (1.062 ps pk-pk), within
0.05 ps on the row's figure: 1.018 ps pk-pk (edge amplitude 0.904 against 0.909 ps, quiet 0.370 against
0.484, -47.0 dB), rule from edge 15, +0.395 ps carried (+0.417); 154.3 ns, 77600 time points (89672),
278548 Newton iterations of 541 FinFETs, 150.7 M device evaluations against 174.0 M for the CI deck rerun
by hand (321534 iterations, 89672 time points); 763 s of CPU against 930 s for that rerun. The idle run
is the same deck as before (56937 iterations, 30.8 M). Also at ss, 125 C (same day): 1.389 ps pk-pk
(1.361 in CI), edge amplitude 1.101 against 1.105, -43.3 dB; the start now runs the ring fast, the error
falls from +0.91 to -1.45 ps by edge 14 and turns, and the rule first holds at edge 19 of 20, -0.500 ps
carried; 263568 iterations, 142.6 M, 730 s of CPU. At ff, -40 C: 1.004 ps pk-pk (1.007 in CI), edge
amplitude 0.965 against 0.967, rule from edge 15, -0.092 ps carried; 280326 iterations, 151.7 M, 794 s.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from zebra import measure, spice  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402

DECK = HERE / "ripple.sp"
# leaf cells of the deck outside a signoff run (the lock detector is not among them)
CELLS = ["ibias", "pfd", "lockdet", "cp", "lf", "vreg", "vco_stage", "buf", "div2", "tapload"]
REF_PERIOD = loop.REF_PERIOD
CLOCK_PERIOD = REF_PERIOD / 16
PHASES = 8
# the specification: 10 mV peak of 50 MHz on the lane supply
AMPLITUDE = 10e-3
RIPPLE_HZ = 50e6
RIPPLE_PERIODS = 3
RIPPLE_WINDOW = RIPPLE_PERIODS / RIPPLE_HZ
# REF cycles from REF's first edge to the ripple's start. With REF's first edge on FB's as the idle run
# predicts it (no lead), the error started near -1.4 ps and crept to its settled +0.4 to +0.9 ps through the
# loop's integrating tail: the rule first held on the window ending at REF edge 29 (tt), 29 (ss, 125 C), 21
# (ff, -40 C) in the CI run of b36a4b7 and at edge 32 at ss, -40 C (design run of 2026-12-23), so 36 cycles
# were run. With REF_LEAD and the 32 ns idle run, the model's response to the changed start laid on those
# four runs' errors (the loop's phase-domain model with each corner's block figures) has the rule hold from
# edge 15 or 16 in each, and the drift carried over the window ending at edge 26 is +0.53, +0.62, -0.34 and
# +0.63 ps against the 1 ps allowed (the old runs carried +0.44, +0.26, +0.60 ps at edge 36): 26 cycles. The
# tt run with this start (signoff sim, 2026-12-23): the rule from edge 15, +0.417 ps carried at edge 26.
# With the preset taken from VTUNE in the idle run's window (2026-12-24, see the docstring), 20 cycles: the
# rule from edge 15 at tt and 19 at ss, 125 C (a margin of one cycle there). The held band's runs at 20 cycles
# (2026-12-25, signoff sim at 125 C) carried 0.98 ps at ss and 1.30 ps at ff against 1 ps: the FB period moved
# from -63 to +18 ppm (ss) and from +9 to -19 ppm (ff) at constant VTUNE as the loop swung from the start's
# frequency error, the swing's turn near edge 10 to 30. At 40 cycles the window lies past it: 0.47 and 0.16 ps
# carried, the rule from edge 15 and 25
SETTLE_CYCLES = 40
# the rule's window: the REF edges before the ripple over as long a span as the ripple window
JUDGED_CYCLES = int(round(RIPPLE_WINDOW / REF_PERIOD))
LOCK_WINDOW = loop.LOCK_WINDOW
# a fifth of the row's 5 ps: the judged drift carried over the ripple window, and the alternation's
# pk-pk (twice the amplitude of the part of the errors that changes sign every cycle)
DRIFT_LIMIT = 1e-12
ALTERNATION_LIMIT = 1e-12
# REF's source starts its 20 ps ramp half a ramp before the crossing
REF_HALF_RAMP = 10e-12
# REF's first edge leads FB's first edge as the idle run predicts it by this much: in the run FB's first
# edge came 1.10 to 1.54 ps earlier than that prediction (tt, ss, ff in the CI run of b36a4b7: the detector
# enabled and REF running), and the loop settles with FB 0.4 to 0.9 ps late, so a start with no lead has a
# 2 ps gap for the loop's integrating path to close; the lead closes most of it at the start
REF_LEAD = 2e-12
# the idle run's length: the ring's offset over its last 8 ns read at 32 ns lies +13.5 (tt), +21.7 (ss, 125 C)
# and +0.7 ppm (ff, -40 C) from the same run's reading at 52 ns (CI run of b36a4b7, the 52 ns idle runs,
# whose first 32 ns are the shorter run), and the pre-roll absorbs that (see SETTLE_CYCLES); FB's first
# edge falls near 14 ns
IDLE_STOP = 32e-9
MAX_STEP = loop.MAX_STEP
# the divider's reset is released half a clock period after the loop bench's release: the ring starts at
# START_RELEASE on that bench's 250 ps grid, so at 12 ns a ring edge reaches the divider within about 30 ps of
# RSTB's rise, and the idle run and the run, a few ps apart there, counted FB's first edge a whole clock
# period apart (held band at tt and ff, 125 C: the run started 250 ps from lock)
DIVIDER_RELEASE = loop.DIVIDER_RELEASE + CLOCK_PERIOD / 2
TEMPERATURE_ENDS = vco.TEMPERATURE_ENDS
SAVED = (["time", "v(ref)", "v(fb)", "v(vddl)", "v(xpll.vring)"] + [f"v(ck{k})" for k in range(PHASES)]
         + [f"v(xpll.ph{k})" for k in range(PHASES)])


class RippleBenchError(RuntimeError):
    pass


# the deck

def deck_text(values, stop):
    """ripple.sp with its .param values and run length set; every name must be found once."""
    text = DECK.read_text()
    for name, value in values.items():
        pattern = re.compile(rf"(^\.param\b[^\n]*?\b{name}=)(\S+)", re.M)
        text, found = pattern.subn(lambda match: f"{match.group(1)}{value:.12g}", text)
        if found != 1:
            raise RippleBenchError(f"ripple.sp: .param {name} found {found} times")
    text, found = re.subn(r"^tran \S+ \S+ 0 \S+$", f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}", text, flags=re.M)
    if found != 1:
        raise RippleBenchError("ripple.sp: no single tran line")
    return text


def deck_values(band, vtune, ref_first, amplitude):
    values = {f"b{bit}": (band >> bit) & 1 for bit in range(5)}
    values.update(vpreset=vtune, tref=REF_PERIOD, ref_first=ref_first, start_release=loop.START_RELEASE,
                  divider_release=DIVIDER_RELEASE, ripple=amplitude, fripple=RIPPLE_HZ,
                  ripple_start=ripple_start(ref_first))
    return values


def ripple_start(ref_first):
    """The ripple starts SETTLE_CYCLES REF periods after REF's first edge, on a REF edge."""
    return ref_first + SETTLE_CYCLES * REF_PERIOD


def run_stop(ref_first):
    """The run ends one clock period after the ripple window, as the deck's tran line writes it."""
    return float(f"{ripple_start(ref_first) + RIPPLE_WINDOW + CLOCK_PERIOD:.6e}")


def record(wave, stop, names=SAVED):
    """The raw file's vectors, checked: every name present, finite, on a rising time grid from 0 to stop."""
    missing = [name for name in names if name not in wave]
    if missing:
        raise RippleBenchError(f"the record lacks {', '.join(missing)}")
    time = np.asarray(wave["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(time)):
        raise RippleBenchError("the record's time is not a rising, finite grid")
    if time[-1] < stop * (1 - 1e-9):
        raise RippleBenchError(f"the record stops at {time[-1]:.4e} s of {stop:.4e} s")
    for name in names:
        value = np.asarray(wave[name], dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise RippleBenchError(f"{name} is garbled (not finite or not on the time grid)")
    return wave


# the start in lock

def first_feedback_edge(wave):
    """FB's first rising edge after the divider's release, with the pump still idle before it."""
    level = spice.corner_value("vdd") / 2
    found = measure.edges(wave["time"], wave["v(fb)"], level, skip=DIVIDER_RELEASE)
    if found.size == 0:
        raise RippleBenchError("no FB edge after the divider's release")
    before = wave["time"] < found[0]
    if np.any(wave["v(xpll.up)"][before] > level) or np.any(wave["v(xpll.dn)"][before] > level):
        raise RippleBenchError("the detector is not idle before the first FB edge")
    return float(found[0])


def lock_start(folder, lock, r1, setting):
    """The preset and REF's first edge, under one integration setting. The deck with the pump held off
    (the loop bench's idle run) from the VCO bench's lock point gives the ring's offset once START's tail
    on the filter has mostly died (IDLE_STOP), at VTUNE's mean over the window; the preset is that mean
    moved by the offset, less START's share of C1 (filter_state). FB's first edge in that run moves by the
    ring's change of speed between the two presets times the time since START's release, and REF's first
    edge is put REF_LEAD ahead of it: the run starts in lock, near its settled error."""
    band, vtune, kvco = lock["lock_band"], lock["vtune_lock_v"], lock["kvco_ghz_per_v"] * 1e9
    values = deck_values(band, vtune, 1e-6, 0.0)
    # The loop bench refuses an idle run whose ring still moves by more than loop.IDLE_DRIFT_LIMIT, since its
    # model takes that offset. Here the offset only sets the start: at ff (-40 C) the ring still moved -43 ppm
    # between the idle run's last two 8 ns windows with VTUNE and VRING flat to a microvolt (the same under
    # chgtol 1e-18 C), and what the row needs, a run settled before the ripple, is judged on the run itself.
    idle = loop.settled_offset(Path(folder), r1, stop=IDLE_STOP, body=deck_text(values, IDLE_STOP), setting=setting)
    wave = spice.read_raw(Path(folder) / "idle.raw")
    fb_idle = first_feedback_edge(wave)
    held = filter_state(wave, IDLE_STOP - loop.IDLE_WINDOW, IDLE_STOP)
    preset = vtune + held["above_c1"] - idle["offset"] * vco.TARGET_GHZ * 1e9 / kvco
    # the run's ring runs this share slower than the idle run's from START's release on
    slower = (vtune - preset) * kvco / (vco.TARGET_GHZ * 1e9)
    fb_first = fb_idle + slower * (fb_idle - loop.START_RELEASE)
    return dict(band=band, vtune=preset, idle=idle, held=held, fb_idle=fb_idle, fb_first=fb_first,
                ref_first=fb_first - REF_LEAD - REF_HALF_RAMP)


def filter_state(wave, start, stop):
    """VTUNE's mean over [start, stop] of the idle run, less C1's voltage at stop (above_c1), and C1's rise
    from the record's start (kick). With the pump held off, the filter's leakage holds VTUNE above C1
    (60 uV at ss, 125 C) and START's tail decays into C1; locked, the pump carries the leakage and VTUNE's
    mean is C1's. The ring's offset was read at that mean, so the run's preset is that mean moved by the
    offset, less START's share of C1: the idle run's preset plus above_c1, moved by the offset."""
    names = ("time", "v(xpll.vtune)", "v(xpll.xlf.nz)")
    if any(name not in wave for name in names):
        raise RippleBenchError("the idle record lacks VTUNE or the filter's C1 node")
    time, tune, c1 = (np.asarray(wave[name], dtype=float) for name in names)
    inside = (time >= start) & (time <= stop)
    if (time.shape != tune.shape or time.shape != c1.shape or np.count_nonzero(inside) < 2
            or time[0] > 0 or time[-1] < stop * (1 - 1e-9)):
        raise RippleBenchError("the idle record does not cover the offset's window")
    if not (np.all(np.isfinite(tune[inside])) and np.all(np.isfinite(c1)) and np.all(np.isfinite(time))):
        raise RippleBenchError("VTUNE or the filter's C1 node is garbled in the idle record")
    mean = float(np.trapezoid(tune[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    end = float(np.interp(stop, time, c1))
    return dict(above_c1=mean - end, kick=end - float(c1[0]), vtune=mean, c1=end)


def run_deck(folder, start, setting):
    """The ripple run under one integration setting."""
    values = deck_values(start["band"], start["vtune"], start["ref_first"], AMPLITUDE)
    stop = run_stop(start["ref_first"])
    name, options = setting
    spice.run_first([(name, options + deck_text(values, stop))], folder, "ripple", cells=CELLS)
    wave = record(spice.read_raw(Path(folder) / "ripple.raw"), stop)
    return dict(wave=wave, method=name, stop=stop, start=values["ripple_start"],
                cost=spice.cpu_seconds(folder, "ripple"), points=wave["time"].size)


def start_and_run(folder, lock, r1):
    """The idle run and the ripple run under the same integration setting (settings move the ring's
    frequency by up to 400 ppm, so the preset must come from the setting of the run), the first of
    the loop bench's settings that carries both through."""
    folder = Path(folder)
    stopped = []
    for setting in loop.WHOLE_SETTINGS:
        where, name = folder / "idle", "idle"
        try:
            start = lock_start(where, lock, r1, setting)
            where, name = folder / "run", "ripple"
            run = run_deck(where, start, setting)
            return start, run, stopped
        except spice.SimulationError as problem:
            if setting is loop.WHOLE_SETTINGS[-1] or not spice.stopped_too_small(problem, where, name):
                raise
            stopped.append(f"{setting[0]} ({name} run)")
            log = where / f"{name}.log"
            if log.exists():
                log.rename(where / f"{name}.stopped{len(stopped)}.log")
    raise RippleBenchError("no integration setting carried the runs through")


# the settling rule

def drift_and_alternation(errors):
    """Least-squares slope (s a cycle) of a run of errors, and the pk-pk of their alternation: twice the
    amplitude that measure.drift_and_alternation gives (the loop bench's settled window uses the same)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4 or not np.all(np.isfinite(errors)):
        raise RippleBenchError(f"the settling rule needs four or more finite errors, has {errors.size}")
    slope, amplitude = measure.drift_and_alternation(errors)
    return slope, 2 * amplitude


def judge(errors, window_cycles=JUDGED_CYCLES):
    """The settling rule on a window of REF-edge errors: each within the lock window, the least-squares
    drift carried over window_cycles within DRIFT_LIMIT, the alternation within ALTERNATION_LIMIT. A line
    through the whole window is blind at the bottom of an undershoot (its two sides cancel), so the
    drift is judged on the window's later half as well, and the larger counts."""
    errors = np.asarray(errors, dtype=float)
    drift, alternation = drift_and_alternation(errors)
    late, _ = drift_and_alternation(errors[-((errors.size + 1) // 2):])
    carried = max(drift, late, key=abs) * window_cycles
    peak = float(np.max(np.abs(errors)))
    settled = bool(peak <= LOCK_WINDOW and abs(carried) <= DRIFT_LIMIT and alternation <= ALTERNATION_LIMIT)
    return dict(mean=float(np.mean(errors)), peak=peak, drift=drift, late_drift=late, carried=carried,
                alternation=alternation, settled=settled)


def first_settled(errors, cycles=JUDGED_CYCLES):
    """The first count of REF edges whose last `cycles` errors meet the rule, or None."""
    errors = np.asarray(errors, dtype=float)
    for end in range(cycles, errors.size + 1):
        if judge(errors[end - cycles:end])["settled"]:
            return end
    return None


def loop_errors(wave, stop):
    """Phase error (FB less REF) at every REF edge before stop."""
    level = spice.corner_value("vdd") / 2
    try:
        ref = measure.edges(wave["time"], wave["v(ref)"], level)
        ref = ref[ref < stop]
        if ref.size == 0:
            raise RippleBenchError("no REF edge in the record")
        fb = measure.edges(wave["time"], wave["v(fb)"], level, skip=ref[0] - REF_PERIOD / 2)
        fb = fb[fb < stop]
        return measure.phase_error(ref, fb, REF_PERIOD)
    except measure.MeasurementError as problem:
        raise RippleBenchError(f"REF and FB do not pair: {problem}") from problem


def settling(wave, start):
    """The rule on the JUDGED_CYCLES REF edges before the ripple's start, and the first edge count from
    which it holds."""
    times, errors = loop_errors(wave, start)
    if errors.size < JUDGED_CYCLES:
        raise RippleBenchError(f"only {errors.size} REF edges before the ripple, {JUDGED_CYCLES} judged")
    judged = judge(errors[-JUDGED_CYCLES:])
    judged.update(times=times, errors=errors, first=first_settled(errors))
    return judged


# the clock edges

def clock_trains(wave, names, level):
    return [measure.edges(wave["time"], wave[name], level) for name in names]


def window_figures(wave, start, stop, dfdvring):
    """Over [start, stop], per phase: pk-pk residual of CK and of the ring's own phase (PH, at half VRING)
    against fitted 250 ps grids, and of the buffer's delay (CK's residual less PH's at the same time),
    and CK's 50 MHz edge amplitude; VRING's mean and 50 MHz amplitude, VDDL's 50 MHz amplitude, and
    dF/dVRING times VRING's amplitude as edge time pk-pk."""
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    vring = float(np.mean(wave["v(xpll.vring)"][inside]))
    clocks = clock_trains(wave, [f"v(ck{k})" for k in range(PHASES)], spice.corner_value("vdd") / 2)
    phases = clock_trains(wave, [f"v(xpll.ph{k})" for k in range(PHASES)], vring / 2)
    figures = dict(clock=[], ring=[], buffer=[], clock_sine=[])
    try:
        for clock, phase in zip(clocks, phases):
            clock_at, clock_residual = measure.grid_residual(clock, CLOCK_PERIOD, start, stop)
            phase_at, phase_residual = measure.grid_residual(phase, CLOCK_PERIOD, start - CLOCK_PERIOD,
                                                             stop + CLOCK_PERIOD)
            delay = clock_residual - np.interp(clock_at, phase_at, phase_residual)
            figures["clock"].append(float(np.ptp(clock_residual)))
            figures["ring"].append(float(np.ptp(phase_residual[(phase_at >= start) & (phase_at <= stop)])))
            figures["buffer"].append(float(np.ptp(delay)))
            figures["clock_sine"].append(measure.sine_fit(clock_at, clock_residual, RIPPLE_HZ, clock_at[0],
                                                          clock_at[-1])[0])
        figures["vring_ripple"] = measure.sine_fit(wave["time"], wave["v(xpll.vring)"], RIPPLE_HZ, start, stop)[0]
        figures["vddl_ripple"] = measure.sine_fit(wave["time"], wave["v(vddl)"], RIPPLE_HZ, start, stop)[0]
    except measure.MeasurementError as problem:
        raise RippleBenchError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns: {problem}") from problem
    figures["vring"] = vring
    figures["ring_estimate"] = dfdvring * figures["vring_ripple"] / (np.pi * vco.TARGET_GHZ * 1e9 * RIPPLE_HZ)
    return figures


# the bench

def lock_point(folder):
    """Band, VTUNE for 4 GHz and the gains there through vreg, as the loop bench finds them."""
    band, rows = loop.band_search(Path(folder))
    return vco.lock_point(Path(folder), rows, True, band=band)


def held_lock_point(folder):
    """The band that the search picks at the other temperature end, held at the run's temperature: the
    search's decks at that end (folder/search), then the regulator's window, the band's row and its lock
    point at the run's temperature (folder/vco). Hazard: a band that no longer reaches 4 GHz in its window
    raises in vco.lock_point, as band_hold would fail."""
    run = spice.corner_value("temp")
    if run not in TEMPERATURE_ENDS:
        raise RippleBenchError(f"a held band runs at a temperature end, not at {run:g} C")
    search = TEMPERATURE_ENDS[0] if run == TEMPERATURE_ENDS[1] else TEMPERATURE_ENDS[1]
    band, _ = loop.band_search(Path(folder) / "search", temp=search)
    window = vco.regulator_window(Path(folder) / "vco", True)
    low, high = vco.sweep(band, [window[vco.VTUNE_LOW], window[vco.VTUNE_HIGH]], Path(folder) / "vco", False,
                          name=f"held{band:02d}")
    lock = vco.lock_point(Path(folder) / "vco", {band: (band, low, high)}, True, band=band)
    lock.update(search_temp=search, window_low=low, window_high=high)
    return lock


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--held", action="store_true",
                        help="the band found at the other temperature end, held at the run's temperature")
    held = parser.parse_args().held
    folder = spice.run_folder("ripple_held" if held else "ripple")
    lock = held_lock_point(folder) if held else lock_point(folder / "vco")
    r1 = loop.filter_values(spice.netlist_text(loop.CELLS), spice.corner_value("rfac"),
                            spice.corner_value("cfac"))["r1"]
    start, run, stopped = start_and_run(folder, lock, r1)
    corner = f"{spice.corner_name()}, {spice.corner_value('temp'):g} C"
    if held:
        print(f"# band {lock['lock_band']} found at {lock['search_temp']:g} C and held at {corner}: "
              f"{lock['window_low']['f_ghz']:.4f} to {lock['window_high']['f_ghz']:.4f} GHz over the control window")
        print(f"search_temp_c = {lock['search_temp']:g}")
    print(f"lock_band = {lock['lock_band']}")
    print(f"vtune_lock_v = {lock['vtune_lock_v']:.4f}")
    print(f"kvco_ghz_per_v = {lock['kvco_ghz_per_v']:.4f}")
    print(f"dfdvring_ghz_per_v = {lock['dfdvring_ghz_per_v']:.3f}")
    print(f"vtune_preset_v = {start['vtune']:.5f}")
    idle, held = start["idle"], start["held"]
    print(f"# idle run (ripple.sp, pump held off, {IDLE_STOP * 1e9:.0f} ns, {idle['method']}, {idle['cost']:.0f} s "
          f"of CPU): ring offset {idle['offset'] * 1e6:+.1f} ppm over its last {loop.IDLE_WINDOW * 1e9:.0f} ns, "
          f"{idle['drift'] * 1e6:+.1f} ppm from the window before; VTUNE {held['above_c1'] * 1e6:+.1f} uV above C1 "
          f"there, C1 {held['kick'] * 1e6:+.1f} uV from START's kick; the preset moved by "
          f"{(start['vtune'] - lock['vtune_lock_v']) * 1e3:+.4f} mV and FB's first edge from "
          f"{start['fb_idle'] * 1e9:.4f} to {start['fb_first'] * 1e9:.4f} ns")
    print(f"idle_vtune_above_c1_uv = {held['above_c1'] * 1e6:.1f}")
    print(f"idle_offset_ppm = {idle['offset'] * 1e6:.1f}")
    print(f"idle_drift_ppm = {idle['drift'] * 1e6:.1f}")
    if stopped:
        print(f"# stopped with a time step too small under: {', '.join(stopped)}")

    wave, begin = run["wave"], run["start"]
    judged = settling(wave, begin)
    first_at = judged["times"][0]
    for at, error in zip(judged["times"], judged["errors"]):
        print(f"# REF edge {round((at - first_at) / REF_PERIOD):2d} at {at * 1e9:8.3f} ns: phase error "
              f"{error * 1e12:+7.3f} ps")
    print(f"# the {JUDGED_CYCLES} REF edges before the ripple: {judged['mean'] * 1e12:+.3f} ps mean, "
          f"{judged['peak'] * 1e12:.3f} ps peak, drift {judged['drift'] * 1e12:+.4f} ps a cycle "
          f"({judged['late_drift'] * 1e12:+.4f} over the later half; {judged['carried'] * 1e12:+.3f} ps carried over "
          f"the {RIPPLE_WINDOW * 1e9:.0f} ns window), alternation "
          f"{judged['alternation'] * 1e12:.3f} ps pk-pk; the rule (each within {LOCK_WINDOW * 1e12:.0f} ps, drift and "
          f"alternation within {DRIFT_LIMIT * 1e12:.0f} ps) first holds on the window ending at REF edge "
          f"{judged['first']} of {judged['errors'].size} before the ripple")
    print(f"settle_err_ps = {judged['mean'] * 1e12:.3f}")
    print(f"settle_drift_ps = {judged['carried'] * 1e12:.3f}")
    print(f"settle_alternation_ps = {judged['alternation'] * 1e12:.3f}")
    print(f"settle_first_cycle = {judged['first'] if judged['first'] is not None else -1}")
    if not judged["settled"]:
        raise RippleBenchError(f"the run has not settled before the ripple ({corner}): the last {JUDGED_CYCLES} "
                               f"errors must lie within {LOCK_WINDOW * 1e12:.0f} ps with drift over the window and "
                               f"alternation within {DRIFT_LIMIT * 1e12:.0f} ps")

    # the ripple window's own REF errors, for the record
    _, during = loop_errors(wave, begin + RIPPLE_WINDOW + REF_PERIOD / 2)
    during = during[-JUDGED_CYCLES:]
    ripple_drift, _ = drift_and_alternation(during)

    dfdvring = lock["dfdvring_ghz_per_v"] * 1e9
    loud = window_figures(wave, begin, begin + RIPPLE_WINDOW, dfdvring)
    calm = window_figures(wave, begin - RIPPLE_WINDOW, begin, dfdvring)
    for k in range(PHASES):
        print(f"# CK{k}: {loud['clock'][k] * 1e12:.3f} ps pk-pk with ripple, {calm['clock'][k] * 1e12:.3f} ps in the "
              f"{JUDGED_CYCLES} cycles before; ring (PH{k}) {loud['ring'][k] * 1e12:.3f} ps, buffer delay "
              f"{loud['buffer'][k] * 1e12:.3f} ps; 50 MHz edge amplitude {loud['clock_sine'][k] * 1e12:.3f} ps")
    print(f"# VRING {loud['vring']:.4f} V, its 50 MHz amplitude {loud['vring_ripple'] * 1e3:.4f} mV with ripple and "
          f"{calm['vring_ripple'] * 1e3:.4f} mV before; dF/dVRING times that amplitude gives "
          f"{loud['ring_estimate'] * 1e12:.3f} ps pk-pk; REF-edge errors during the ripple "
          f"{np.min(during) * 1e12:+.3f} to {np.max(during) * 1e12:+.3f} ps, drift {ripple_drift * 1e12:+.4f} ps a cycle")

    phase, worst = measure.worst(loud["clock"])
    print(f"worst_phase = {phase}")
    print(f"jitter_pp_ps = {worst * 1e12:.3f}")
    print(f"jitter_pp_quiet_ps = {measure.worst(calm['clock'])[1] * 1e12:.3f}")
    print(f"ripple_edge_pp_ps = {2 * measure.worst(loud['clock_sine'])[1] * 1e12:.3f}")
    print(f"ring_pp_ps = {measure.worst(loud['ring'])[1] * 1e12:.3f}")
    print(f"buffer_pp_ps = {measure.worst(loud['buffer'])[1] * 1e12:.3f}")
    print(f"ring_estimate_pp_ps = {loud['ring_estimate'] * 1e12:.3f}")
    print(f"vddl_ripple_mv = {loud['vddl_ripple'] * 1e3:.3f}")
    print(f"vring_ripple_mv = {loud['vring_ripple'] * 1e3:.4f}")
    print(f"vring_rejection_db = {20 * np.log10(loud['vring_ripple'] / loud['vddl_ripple']):.1f}")
    print(f"vring_v = {loud['vring']:.4f}")
    print(f"# ripple run: ripple.sp, whole transistor loop at {corner} ({run['method']} "
          f"integration, {MAX_STEP} steps at most), {run['stop'] * 1e9:.1f} ns, ripple {AMPLITUDE * 1e3:.0f} mV from "
          f"{begin * 1e9:.1f} ns (REF edge {SETTLE_CYCLES}), {run['points']} time points, {run['cost']:.0f} s of CPU")
    print(f"ripple_run_ns = {run['stop'] * 1e9:.1f}")
    print(f"ripple_cpu_s = {run['cost']:.0f}")
    print(f"idle_cpu_s = {idle['cost']:.0f}")


if __name__ == "__main__":
    main()
