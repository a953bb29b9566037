"""Reference spur (row ref_spur): the VTUNE ripple at 250 MHz and its harmonics in lock, turned into
sidebands with the VCO gain.

Deck (benches/spur.sp): bias (ibias), detector (pfd), pump (cp), filter (lf) and regulator (vreg) as
transistors from the corner's netlist; the ring and the divider behavioural, fitted at the corner to the
VCO bench's figures as in the settling run. The lock detector is left out: it about doubles the cost and
draws nothing from VCTRL, and the spur is set by the net charge the pump returns each cycle (the filter's
leak and the pump's own). The filter's preset divider is in, PRESET low, leaking into VCTRL as built (the
cause of the ss figure).

Runs, at the corner in force and one integration setting (the first of SETTINGS that takes every run
through; chgtol moves settled means, so the runs never mix settings): the block figures
it uses (band search and lock point, the ring's fit, the filter's values); the operating point at the
lock VTUNE; two probe runs with VCTRL held and FB 10 ps early and late, whose zero of the charge a cycle
is the static offset; then the spur run, preset at the lock VTUNE and started at that offset,
SETTLE_CYCLES cycles and the WINDOW_CYCLES window, which must pass the drift rule.

Hazard: the run resolves no line finer than its deck's tolerances, 4/pi (reltol |V| + vntol) (resolution();
reltol 1e-5 in the deck). A line below that is reported as the bound, and the row judges the bound."""
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from zebra import measure, spice  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402

SPUR_DECK = HERE / "spur.sp"
CELLS = loop.SETTLE_CELLS
REF_PERIOD = loop.REF_PERIOD
# (max step, integration, chgtol) in the order tried, as the settling run's: a stop moves every run to the
# next. At chgtol's 1e-14 C default the truncation control never shortens a step and the run is not
# converged (DR-43); chgtol 1e-16 C at this deck's reltol 1e-5 puts the control's charge floor (reltol x
# chgtol) where 1e-18 C puts it at ngspice's 1e-3. Checked at every corner against the CI run of 4a71c75
# (design run, schematic, 2026-12-24; tolerance 0.01 ps on the static offset between 1e-16 and 1e-18 C,
# the spread of the converged settings in DR-43; every bound equal): 50 ps at 1e-16 C against 4 ps at
# 1e-14 C reads the offset -1.841 / -3.795 / -1.921 ps against -1.103 / -3.732 / -1.558 (tt / ss / ff;
# 1e-18 C at 50 ps: -1.847 / -3.805 / -1.924 in 1.9 / 1.9 / 2.2 times the CPU), the bound -88.66 /
# -88.42 / -89.20 dBc unchanged, VTUNE's 250 MHz line 0.188 / 2.132 / 0.241 uV against 0.035 / 2.123 /
# 0.160 (the CI runs read as now; they printed 0.021 / 2.134 / 0.139); Newton iterations of 190 FinFETs
# 110017 / 98786 / 123509 against 152650 / 149442 / 154711, CPU 102 / 87 / 108 s against 148 / 120 / 123 s
# (the spur run alone)
# At 50 ps the probe with FB 10 ps early stopped at tt before REF's edge (signoff sim, 2026-12-24), as
# the settling run stops at an FB edge at long steps: 8 ps at 1e-16 C is tried next (the settling run's
# first setting, its charge floor), then 4 ps at 1e-18 C. That signoff sim at tt (2026-12-24, the block
# figures unchanged) ran every run at 8 ps: static offset -1.775 ps (-1.841 at 50 ps), the bound -88.66
# dBc and the resolution 5.411 uV equal to the CI run of 4a71c75, the spur run 135 CPU-s (167 s in that
# run), the bench 4.7 CPU-minutes against 6.3
SETTINGS = (("50p", "trap", "1e-16"), ("8p", "trap", "1e-16"), ("4p", "trap", "1e-18"))
# the first REF edge; the filter leaks unanswered from the .ic to the pump's first pulse, so this is kept
# short (45 nA over 2 ns is 0.09 fC, 0.4 uV on C1 at ss)
FIRST_REF = 2e-9
# the pump is enabled this long before the first REF edge, with FB aligned to it
ENABLE_LEAD = 0.3e-9
# cycles from the first REF edge to the measured window, then the window itself; from the static offset
# the phase-domain model with a 45 nA leak at ss drifts 0.025 ps over the window after 48 cycles (the 32
# kept are a cut check of the CPU budget of the sign-off)
SETTLE_CYCLES = 32
WINDOW_CYCLES = 32
# the phase error's least-squares line may move this much over the window; a tenth of a picosecond of
# static offset moves the pump's net charge, and so the ripple, by a few percent at most
DRIFT_TOLERANCE = 0.1e-12
HARMONICS = 3
# ngspice's defaults, in force where no option line of the deck as run sets them
DEFAULT_TOLERANCES = {"reltol": 1e-3, "vntol": 1e-6}
# the probe runs: FB this early and late, the charge read over the cycles after the first
PROBE_PHASE = 10e-12
PROBE_CYCLES = 2
HOLD_OPEN = 1e15
HOLD_CLOSED = 1e-3


class SpurBenchError(RuntimeError):
    pass


class Stopped(spice.SimulationError):
    """A run that ngspice stopped with its time step too small: the next setting may go through."""


# measurements

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise measure.MeasurementError("a waveform needs two or more points and as many times as values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("a waveform needs finite values on a rising time grid")
    return time, value


def whole_cycles(start, stop, period):
    """The number of periods in [start, stop]; it must be a whole number, two or more."""
    period = float(period)
    if not (np.isfinite(period) and period > 0 and np.isfinite(start) and np.isfinite(stop)):
        raise measure.MeasurementError("a window needs a finite start, stop and positive period")
    count = (stop - start) / period
    if round(count) < 2 or abs(count - round(count)) > 1e-6:
        raise measure.MeasurementError(f"the window holds {count:.6g} periods, not a whole number of two or more")
    return int(round(count))


def _inside(time, start, stop):
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise measure.MeasurementError(f"the window {start:.6g} to {stop:.6g} s lies outside the record")


def harmonic_lines(time, value, start, stop, period, harmonics=HARMONICS):
    """Peak amplitude of value's Fourier coefficient at each multiple n/period (n = 1..harmonics) over
    [start, stop], a whole number of periods, after a linear drift is taken out, and the drift over the
    window. The drift's slope comes from the cycle means, in which the periodic part is the same every
    cycle, so a purely periodic wave loses nothing."""
    time, value = _waveform(time, value)
    cycles = whole_cycles(start, stop, period)
    _inside(time, start, stop)
    if int(harmonics) < 1:
        raise measure.MeasurementError("at least one harmonic is needed")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    wave = np.interp(grid, time, value)
    if grid.size < 8 * cycles * int(harmonics):
        raise measure.MeasurementError(f"{grid.size} points are too few for {cycles} cycles")

    # drift from the cycle means
    bounds = start + period * np.arange(cycles + 1)
    means = []
    for left, right in zip(bounds[:-1], bounds[1:]):
        part = (grid > left) & (grid < right)
        times = np.concatenate(([left], grid[part], [right]))
        means.append(np.trapezoid(np.interp(times, grid, wave), times) / period)
    centres = (bounds[:-1] + bounds[1:]) / 2
    slope = np.polyfit(centres, means, 1)[0]
    span = stop - start
    flat = wave - slope * (grid - (start + stop) / 2)
    # the mean is taken out too: on an uneven grid the trapezoid rule leaks a dc level into every line
    # (0.325 V read as 180 uV at 500 MHz on ngspice's grid at a 50 ps max step)
    flat = flat - np.trapezoid(flat, grid) / span

    amplitudes = []
    for order in range(1, int(harmonics) + 1):
        turn = np.exp(-2j * np.pi * order * (grid - start) / period)
        amplitudes.append(float(abs(2 / span * np.trapezoid(flat * turn, grid))))
    return amplitudes, float(slope * span)


def sideband_dbc(kvco, amplitude, offset):
    """Narrow-band FM: each sideband of a carrier whose frequency moves by kvco*amplitude at offset."""
    kvco, amplitude, offset = float(kvco), float(amplitude), float(offset)
    if not (np.isfinite(kvco) and kvco > 0 and np.isfinite(offset) and offset > 0):
        raise measure.MeasurementError("the VCO gain and the offset must be positive")
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise measure.MeasurementError(f"a ripple amplitude of {amplitude:.3g} V gives no sideband")
    return float(20 * np.log10(kvco * amplitude / (2 * offset)))


def spur_lines(kvco, amplitudes, fref):
    """The sideband of each harmonic line, the n-th at n*fref."""
    if not len(amplitudes):
        raise measure.MeasurementError("no ripple line given")
    return [sideband_dbc(kvco, amplitude, order * fref) for order, amplitude in enumerate(amplitudes, start=1)]


def deck_tolerances(text):
    """reltol and vntol in force in a deck as ngspice reads it: the last option line (.option, .options, or
    option in a .control block) that sets each, else ngspice's default. A value that is not a positive
    number raises."""
    found = dict(DEFAULT_TOLERANCES)
    for line in str(text).splitlines():
        if not re.match(r"\s*\.?options?\s", line, re.I):
            continue
        for key, value in re.findall(r"\b(reltol|vntol)\s*=\s*(\S+)", line, re.I):
            try:
                number = spice.number(value)
            except ValueError:
                number = float("nan")
            if not (np.isfinite(number) and number > 0):
                raise measure.MeasurementError(f"the deck's {key.lower()} {value!r} is not a positive number")
            found[key.lower()] = number
    return found


def resolution(tolerances, level):
    """The least line a run resolves at a node whose magnitude reaches level (V): ngspice accepts a time
    point with the node within reltol*|V| + vntol of its converged value, and an error within e at every
    point moves a Fourier line's peak by up to 4e/pi (a square wave of e in phase with the line)."""
    reltol, vntol, level = float(tolerances["reltol"]), float(tolerances["vntol"]), float(level)
    if not all(np.isfinite(value) and value > 0 for value in (reltol, vntol)):
        raise measure.MeasurementError("reltol and vntol must be positive")
    if not (np.isfinite(level) and level >= 0):
        raise measure.MeasurementError(f"a node level of {level:.3g} V is not a magnitude")
    return float(4 / np.pi * (reltol * level + vntol))


def bounded_sideband(kvco, amplitude, offset, resolution):
    """The sideband of a line, or, for a line below the run's resolution (V), the sideband of a line at
    that resolution: (dBc, True when the figure is that bound). A line that is not a finite number, or is
    negative, raises; a zero line gives the bound, never a zero."""
    amplitude, resolution = float(amplitude), float(resolution)
    if not (np.isfinite(resolution) and resolution > 0):
        raise measure.MeasurementError("the resolution must be positive")
    if not (np.isfinite(amplitude) and amplitude >= 0):
        raise measure.MeasurementError(f"a ripple amplitude of {amplitude:.3g} V is not a line")
    if amplitude < resolution:
        return sideband_dbc(kvco, resolution, offset), True
    return sideband_dbc(kvco, amplitude, offset), False


def settled_drift(errors, cycles=WINDOW_CYCLES, tolerance=DRIFT_TOLERANCE):
    """The static offset (mean) and drift (the least-squares line's move) of the last `cycles` phase
    errors; a drift beyond tolerance is not settled and raises."""
    errors = np.asarray(errors, dtype=float)
    cycles = int(cycles)
    if errors.ndim != 1 or cycles < 16 or errors.size < cycles:
        raise measure.MeasurementError(f"a settled window of {cycles} cycles (16 or more) needs that many errors, "
                                       f"has {errors.size}")
    window = errors[-cycles:]
    if not np.all(np.isfinite(window)):
        raise measure.MeasurementError("a phase error is not finite")
    drift = np.polyfit(np.arange(cycles), window, 1)[0] * (cycles - 1)
    if not abs(drift) <= float(tolerance):
        raise measure.MeasurementError(f"the phase error drifts {drift * 1e12:+.4f} ps over the last {cycles} "
                                       f"cycles, beyond {tolerance * 1e12:.3g} ps: not settled")
    return float(np.mean(window)), float(drift)


def cycle_charge(time, current, start, stop, period):
    """Charge a cycle: the integral of current over [start, stop], a whole number of periods (one or more),
    over their number."""
    time, current = _waveform(time, current)
    period = float(period)
    if not (np.isfinite(period) and period > 0 and np.isfinite(start) and np.isfinite(stop)):
        raise measure.MeasurementError("a window needs a finite start, stop and positive period")
    count = (stop - start) / period
    if round(count) < 1 or abs(count - round(count)) > 1e-6:
        raise measure.MeasurementError(f"the window holds {count:.6g} periods, not a whole number of one or more")
    cycles = int(round(count))
    _inside(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if grid.size < 50 * cycles:
        raise measure.MeasurementError(f"{grid.size} points are too few for {cycles} cycles of charge")
    return float(np.trapezoid(np.interp(grid, time, current), grid) / cycles)


def static_phase(phases, charges):
    """The phase error at which the charge a cycle into VCTRL is zero, by the line through the points
    (phase, charge), and the line's slope (the pump's current) and its value at zero phase. The charge must
    rise with the phase (FB late pumps up); points at one phase, or fewer than two, raise."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or phases.shape != charges.shape:
        raise measure.MeasurementError("the static offset needs two or more (phase, charge) points")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise measure.MeasurementError("a probe's phase or charge is not finite")
    if np.ptp(phases) < 1e-15:
        raise measure.MeasurementError("the probe points share one phase")
    slope, at_zero = np.polyfit(phases, charges, 1)
    if not slope > 0:
        raise measure.MeasurementError(f"the charge a cycle falls with the phase ({slope * 1e6:.3g} uA): the pump "
                                       "or its sign is wrong")
    return float(-at_zero / slope), float(slope), float(at_zero)


# the deck

def spur_deck(values, stop, setting):
    """spur.sp with its .param values, run length, max step, integration and chgtol set, as the settling
    deck is set; every name must be found once."""
    try:
        return loop.settle_deck(values, stop, setting, deck=SPUR_DECK)
    except loop.LoopBenchError as problem:
        raise SpurBenchError(str(problem)) from None


def ring_start(fit, vring, phase, first=FIRST_REF):
    """scale and the ring's phase at t = 0 so that the ring runs at 4 GHz at VRING and FB's first edge
    falls phase after the first REF edge."""
    fnom = vco.TARGET_GHZ * 1e9
    dv = vring - fit["vfit"]
    rate = fit["fa"] + fit["fb"] * dv + fit["fc"] * dv * dv
    if not (np.isfinite(rate) and rate > 0):
        raise SpurBenchError(f"the fitted ring gives {rate:.4g} Hz at VRING {vring:.4f} V")
    # FB rises where fnom*(t - tdiv) + phase(t) is a multiple of 16, the ring's phase holding at 4 GHz
    turns = fnom * (first + phase - fit["tdiv"])
    return fnom / rate, 16 * round(turns / 16) - turns


def _run(body, folder, name):
    """One deck; a stop with the time step too small raises Stopped, with that log kept beside."""
    try:
        spice.run(body, folder, name, cells=CELLS)
    except spice.SimulationError as problem:
        if not spice.stopped_too_small(problem, folder, name):
            raise
        kept = Path(folder) / f"{name}_stopped.log"
        (Path(folder) / f"{name}.log").replace(kept)
        found = re.search(r"too small; time = ([0-9.eE+-]+)", kept.read_text(errors="replace").lower())
        at = f" at {float(found.group(1)) * 1e9:.2f} ns" if found else ""
        raise Stopped(f"the {Path(folder).name} run stopped with the time step too small{at} "
                      f"({Path(folder).name}/{kept.name})") from None
    return spice.read_raw(Path(folder) / "spur.raw")


def probe(folder, values, fit, vring, phase, setting, name):
    """VCTRL held at the lock VTUNE, FB phase after REF: the charge a cycle into VCTRL over the cycles after
    the first, and the phase the run really had."""
    scale, phase0 = ring_start(fit, vring, phase)
    held = dict(values, rhold=HOLD_CLOSED, scale=scale, phase0=phase0)
    start = FIRST_REF + REF_PERIOD / 2
    stop = start + PROBE_CYCLES * REF_PERIOD
    wave = _run(spur_deck(held, stop + 0.1 * REF_PERIOD, setting), folder, name)
    level = spice.corner_value("vdd") / 2
    ref = measure.edges(wave["time"], wave["v(ref)"], level)
    fb = measure.edges(wave["time"], wave["v(fb)"], level, skip=values["release"])
    times, errors = measure.phase_error(ref, fb, REF_PERIOD)
    counted = errors[(times > start) & (times < stop)]
    if counted.size != PROBE_CYCLES:
        raise SpurBenchError(f"{name}: {counted.size} REF edges in the probe's {PROBE_CYCLES} cycles")
    charge = cycle_charge(wave["time"], wave["i(vhold)"], start, stop, REF_PERIOD)
    return float(np.mean(counted)), charge


def run_spur(folder, lock, fit, cycles=SETTLE_CYCLES + WINDOW_CYCLES):
    """The operating point, the probes and the spur run, all at the first setting that takes them through."""
    folder = Path(folder)
    values = {key: fit[key] for key in ("vfit", "fa", "fb", "fc", "ia", "ib", "cring", "tdiv")}
    values.update(tref=REF_PERIOD, ref_first=FIRST_REF, release=FIRST_REF - ENABLE_LEAD,
                  vstart=lock["vtune_lock_v"], fnom=vco.TARGET_GHZ * 1e9, scale=1.0, phase0=0.0,
                  fbgo=FIRST_REF - REF_PERIOD / 4, rhold=HOLD_OPEN)
    stop = FIRST_REF + (cycles + 0.6) * REF_PERIOD
    stopped = []
    for index, setting in enumerate(SETTINGS):
        try:
            # the operating point's VRING at the lock VTUNE sets the ring's scale
            vring = float(_run(spur_deck(values, 0.2e-9, setting), folder / "op", "spur")["v(vring)"][0])
            points = [probe(folder / f"probe{sign:+d}", values, fit, vring, sign * PROBE_PHASE, setting, "spur")
                      for sign in (-1, 1)]
            start, icp, charge = static_phase(*zip(*points))
            # FB's edge reaches the detector this much off the ring's own (REF and FB each through their
            # source resistance and the detector's input): the start is set in the probes' measured terms
            lag = float(np.mean([measured - sign * PROBE_PHASE for sign, (measured, _) in zip((-1, 1), points)]))
            scale, phase0 = ring_start(fit, vring, start - lag)
            run_values = dict(values, scale=scale, phase0=phase0)
            wave = _run(spur_deck(run_values, stop, setting), folder / "run", "spur")
            break
        except Stopped as problem:
            if index == len(SETTINGS) - 1:
                raise
            stopped.append(f"{setting[1]} at {setting[0]} with chgtol {setting[2]} C: {problem}")
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise SpurBenchError(f"the run stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    # the tolerances of the spur run's deck as written, its header and netlist included
    tolerances = deck_tolerances((folder / "run" / "spur.sp").read_text())
    return dict(wave=wave, stop=stop, cycles=cycles, values=run_values, vring_start=vring, setting=setting,
                stopped=stopped, probes=points, start=start, lag=lag, icp=icp, charge=charge, tolerances=tolerances,
                cost=spice.cpu_seconds(folder / "run", "spur"), steps=wave["time"].size)


def measure_run(run, kvco, dfdvring):
    """Phase errors at every REF edge (strictly paired with FB), the settled check over the window, and
    the ripple lines of VTUNE, VCTRL and VRING over the same whole reference cycles."""
    wave = run["wave"]
    level = spice.corner_value("vdd") / 2
    ref = measure.edges(wave["time"], wave["v(ref)"], level)
    fb = measure.edges(wave["time"], wave["v(fb)"], level, skip=run["values"]["release"])
    ref = ref[ref < run["stop"] - REF_PERIOD / 2]
    times, errors = measure.phase_error(ref, fb, REF_PERIOD)

    stop = FIRST_REF + run["cycles"] * REF_PERIOD
    start = stop - WINDOW_CYCLES * REF_PERIOD
    inside = (times > start - REF_PERIOD / 2) & (times < stop - REF_PERIOD / 2)
    if np.count_nonzero(inside) != WINDOW_CYCLES:
        raise SpurBenchError(f"{np.count_nonzero(inside)} REF edges in the window of {WINDOW_CYCLES} cycles")
    offset, drift = settled_drift(errors[inside], WINDOW_CYCLES, DRIFT_TOLERANCE)

    tolerances = run.get("tolerances")
    if not tolerances:
        raise SpurBenchError("the run names no tolerances: its resolution is unknown")
    lines, levels, resolved = {}, {}, {}
    window = (wave["time"] >= start) & (wave["time"] <= stop)
    for node in ("vtune", "vctrl", "vring"):
        lines[node] = harmonic_lines(wave["time"], wave[f"v({node})"], start, stop, REF_PERIOD)
        levels[node] = float(np.max(np.abs(wave[f"v({node})"][window])))
        resolved[node] = resolution(tolerances, levels[node])
    fref = 1 / REF_PERIOD
    spurs = [bounded_sideband(kvco, line, order * fref, resolved["vtune"])
             for order, line in enumerate(lines["vtune"][0], start=1)]
    return dict(times=times, errors=errors, offset=offset, drift=drift, start=start, stop=stop, lines=lines,
                levels=levels, resolution=resolved, spurs=spurs,
                vring_spur=bounded_sideband(dfdvring, lines["vring"][0][0], fref, resolved["vring"]),
                peak=float(np.max(np.abs(errors[inside]))))


# the blocks it uses

def block_figures(folder):
    """The lock band and point (the VCO bench's band search and lock point through the regulator), the
    filter's values and the fitted ring with its capacitance on VRING. The divider's delay is not measured:
    in this deck it is a constant time shift of FB (the behavioural divider does not delay the phase's
    modulation), which the ring's start, set from the probes' measured phases, takes up; it is set to zero."""
    folder = Path(folder)
    band, rows = loop.band_search(folder / "vco")
    lock = vco.lock_point(folder / "vco", rows, True, band=band)
    params = dict(divider_delay=0.0, **loop.filter_values(spice.netlist_text(["lf"]), spice.corner_value("rfac"),
                                                          spice.corner_value("cfac")))
    fit = loop.split_fit(folder / "fit", lock, params, dict(rows=rows))
    return lock, params, fit


def _sideband_text(value, bound):
    return f"{value:.2f} dBc{' (bound)' if bound else ''}"


def report(lock, params, fit, run, result):
    corner = spice.corner_name()
    print(f"lock_band = {lock['lock_band']}")
    print(f"vtune_lock_v = {lock['vtune_lock_v']:.4f}")
    print(f"kvco_ghz_per_v = {lock['kvco_ghz_per_v']:.4f}")
    print(f"dfdvring_ghz_per_v = {lock['dfdvring_ghz_per_v']:.3f}")
    print(f"# filter as simulated at {corner}: R1 {params['r1']:.0f} ohm, C1 {params['c1'] * 1e12:.2f} pF, "
          f"C2 {params['c2'] * 1e12:.3f} pF, R3 {params['r3']:.0f} ohm, C3 {params['c3'] * 1e12:.3f} pF")
    for phase, charge in run["probes"]:
        print(f"# probe, VCTRL held at {lock['vtune_lock_v']:.4f} V: FB {phase * 1e12:+.2f} ps from REF, "
              f"{charge * 1e15:+.4f} fC a cycle into VCTRL")
    print(f"zero_phase_charge_fc = {run['charge'] * 1e15:.4f}")
    print(f"zero_phase_leak_na = {run['charge'] / REF_PERIOD * 1e9:.2f}")
    print(f"probe_icp_ua = {run['icp'] * 1e6:.2f}")
    print(f"start_offset_ps = {run['start'] * 1e12:.3f}")
    print(f"# the charge a cycle the pump must return at zero phase, {run['charge'] * 1e15:+.4f} fC "
          f"({run['charge'] / REF_PERIOD * 1e9:+.2f} nA over a cycle): the filter's preset divider and the pump's "
          f"own leak and mismatch; its zero at {run['start'] * 1e12:+.3f} ps is the spur run's start (the ring "
          f"set {run['lag'] * 1e12:+.3f} ps off it for FB's edge at the detector, as the probes read it)")
    for at, error in zip(result["times"], result["errors"]):
        print(f"# REF edge {at * 1e9:8.2f} ns: phase error {error * 1e12:+8.3f} ps")

    vtune, vctrl, vring = (result["lines"][node] for node in ("vtune", "vctrl", "vring"))
    for order in range(HARMONICS):
        print(f"# {order + 1} x 250 MHz: VTUNE {vtune[0][order] * 1e6:.3f} uV, VCTRL {vctrl[0][order] * 1e6:.3f} uV, "
              f"VRING {vring[0][order] * 1e6:.3f} uV; sideband {_sideband_text(*result['spurs'][order])} from "
              f"VTUNE with Kvco")
    spur, bound = result["spurs"][0]
    kvco, fref = lock["kvco_ghz_per_v"] * 1e9, 1 / REF_PERIOD
    resolved, tolerances = result["resolution"]["vtune"], run["tolerances"]
    floor = sideband_dbc(kvco, resolved, fref)
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"ref_spur_is_bound = {int(bound)}")
    print(f"spur_h2_dbc = {result['spurs'][1][0]:.2f}")
    print(f"spur_h3_dbc = {result['spurs'][2][0]:.2f}")
    print(f"spur_from_vring_dbc = {result['vring_spur'][0]:.2f}")
    print(f"spur_from_vring_is_bound = {int(result['vring_spur'][1])}")
    print(f"spur_resolution_uv = {resolved * 1e6:.3f}")
    print(f"spur_resolution_dbc = {floor:.2f}")
    print(f"# resolution: 4/pi (reltol |V| + vntol) with reltol {tolerances['reltol']:g} and vntol "
          f"{tolerances['vntol'] * 1e6:g} uV as the deck runs them, |V(VTUNE)| up to "
          f"{result['levels']['vtune']:.4f} V over the window: {resolved * 1e6:.3f} uV; VCTRL "
          f"{result['resolution']['vctrl'] * 1e6:.3f} uV, VRING {result['resolution']['vring'] * 1e6:.3f} uV")
    if bound:
        line = sideband_dbc(kvco, vtune[0][0], fref) if vtune[0][0] > 0 else None
        print(f"# ref_spur_dbc is a bound, not a measured line: VTUNE's 250 MHz line read {vtune[0][0] * 1e6:.3f} uV, "
              f"below the run's resolution of {resolved * 1e6:.3f} uV"
              + (f" ({line:.2f} dBc as read, not a design figure)" if line is not None else "")
              + f"; the spur lies below about {floor:.2f} dBc, and that bound is the figure the row judges")
    else:
        print(f"# ref_spur_dbc is the measured line: VTUNE's 250 MHz line {vtune[0][0] * 1e6:.3f} uV lies above the "
              f"run's resolution of {resolved * 1e6:.3f} uV ({floor:.2f} dBc)")
    print(f"vtune_ripple_uv = {vtune[0][0] * 1e6:.3f}")
    print(f"vctrl_ripple_uv = {vctrl[0][0] * 1e6:.3f}")
    print(f"vring_ripple_uv = {vring[0][0] * 1e6:.3f}")
    print(f"vtune_drift_uv = {vtune[1] * 1e6:.3f}")
    print(f"static_offset_ps = {result['offset'] * 1e12:.3f}")
    print(f"phase_drift_ps = {result['drift'] * 1e12:.4f}")
    print(f"phase_drift_rule_ps = {DRIFT_TOLERANCE * 1e12:.2f}")
    print(f"phase_err_pk_ps = {result['peak'] * 1e12:.3f}")
    print(f"spur_run_ns = {run['stop'] * 1e9:.1f}")
    print(f"spur_cycles = {run['cycles']}")
    # the spur run's CPU, a stopped attempt at an earlier setting included; then every run of the bench
    print(f"spur_cpu_s = {run['cost']:.0f}")
    print(f"spur_bench_cpu_s = {sum(spice.CPU_SECONDS.values()):.0f}")

    step, method, chgtol = run["setting"]
    print(f"# deck benches/spur.sp at {corner}: ibias, pfd, cp, lf and vreg as transistors (the lock detector left "
          f"out; the filter's preset divider in, PRESET low, leaking as built); ring and divider behavioural, "
          f"fitted at the corner: F(VRING) {fit['fa'] / 1e9:.4f} GHz {fit['fb'] / 1e9:+.3f} GHz/V "
          f"{fit['fc'] / 1e9:+.2f} GHz/V^2 about {fit['vfit']:.4f} V times {run['values']['scale']:.6f} (4 GHz at "
          f"the operating point's VRING {run['vring_start']:.4f} V), ring current {fit['ia'] * 1e3:.4f} mA "
          f"{fit['ib'] * 1e3:+.3f} mA/V, {fit['cring'] * 1e15:.1f} fF on VRING; the divider's delay not modelled "
          f"(a constant shift of FB in this deck, taken up by the ring's start)")
    print(f"# run: {method}, {step} steps at most, chgtol {chgtol} C for the operating point, both probes and the "
          f"spur run" + "".join(f"; {note}" for note in run["stopped"]) + f"; spur run {run['steps']} time points, "
          f"{run['cost']:.0f} s of CPU for {run['stop'] * 1e9:.0f} ns ({run['cycles']} cycles from the first REF "
          f"edge at {FIRST_REF * 1e9:g} ns)")
    print(f"# start in lock: filter preset by .ic at VTUNE {lock['vtune_lock_v']:.4f} V (the one IP node so set), "
          f"PRESET low throughout, CP_EN {ENABLE_LEAD * 1e9:g} ns before the first REF edge, the ring's start set "
          f"for FB's first edge {run['start'] * 1e12:+.3f} ps from REF; settled: the phase error's line moves "
          f"{result['drift'] * 1e12:+.4f} ps over the last {WINDOW_CYCLES} cycles (rule {DRIFT_TOLERANCE * 1e12:.2f} "
          f"ps), mean {result['offset'] * 1e12:+.3f} ps; lines over those {WINDOW_CYCLES} cycles, "
          f"{result['start'] * 1e9:.0f} to {result['stop'] * 1e9:.0f} ns")
    print(f"# sidebands by narrow-band FM, 20 log10(Kvco Vm / (2 fm)), Kvco {lock['kvco_ghz_per_v']:.4f} GHz/V "
          f"from VTUNE through the regulator at dc (the regulator's own attenuation at 250 MHz is not "
          f"credited; the VRING line with dF/dVRING {lock['dfdvring_ghz_per_v']:.3f} GHz/V carries it)")


def main():
    folder = spice.run_folder("spur")
    lock, params, fit = block_figures(folder / "blocks")
    run = run_spur(folder / "spur", lock, fit)
    result = measure_run(run, lock["kvco_ghz_per_v"] * 1e9, lock["dfdvring_ghz_per_v"] * 1e9)
    report(lock, params, fit, run, result)


if __name__ == "__main__":
    main()
