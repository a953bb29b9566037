"""Reference spur (row ref_spur): the VTUNE ripple at 250 MHz and its harmonics in lock, turned into
sidebands with the VCO gain.

Deck (benches/spur.sp): bias (ibias), detector (pfd), pump (cp), filter (lf) and regulator (vreg) as
transistors from the corner's netlist; the ring and the divider behavioural, the ring fitted at the corner
to the VCO bench's figures as in the settling run. The lock detector (lockdet) is left out: it loads REF,
FB, UP and DN and about doubles the cost, and bears on nothing this bench judges, since the spur is set by
the net charge the pump returns each cycle (the filter's leak and the pump's own), which the detector does
not draw from VCTRL (design runs of the former start at ss read -95.98 dBc with it in the deck and -95.92
dBc without it, 0.06 dB apart). The filter's preset divider is in the deck as built, PRESET low, so its
leak into VCTRL at ss and 125 C, the cause of the ss figure, is in the run.

Runs, at the corner in force, at one integration setting (the first of the settling run's settings
that goes through every run; chgtol moves settled means, so the runs never mix settings):
- the blocks it uses, and no others: the band search and lock point (VCO bench), the ring's fit and its
  capacitance on VRING (the regulator bench's triangle sweep), the filter's values (read from the
  netlist); the divider's delay is a constant shift of FB here, taken up by the ring's start, and is
  not measured;
- the deck's operating point at the lock VTUNE (VRING, which sets the ring's scale for 4 GHz);
- two probe runs of three cycles with VCTRL held at the lock VTUNE and FB 10 ps early and late: the
  charge the pump and the leaks put into VCTRL each cycle, whose zero is the static offset;
- the spur run: the filter preset by .ic at the lock VTUNE (the one IP node set so) and the ring's start
  set for FB's first edge at that static offset, so that the pump returns the leak from its first
  cycle; SETTLE_CYCLES cycles, then the WINDOW_CYCLES window. The window must pass the drift rule (the
  phase error's line moves at most DRIFT_TOLERANCE over it), else the bench fails.
A line below ngspice's voltage tolerance (1 uV) is below the run's resolution: the figure is then that
bound, said so, and the row judges the bound.

Design runs (signoff sim of commit 41864da, schematic, 2026-12-23, one corner at a time on a shared
machine): ss -96.40 dBc measured (VTUNE line 2.09 uV; drift -0.003 ps), tt -103.33 dBc and ff -104.41 dBc
as resolution bounds (lines 0.03 and 0.11 uV; drifts -0.015 and +0.002 ps); 4.4, 5.3 and 6.1 CPU-minutes
(4.3, 4.5 and 5.9 in a first set of runs at a lighter load); ff's runs went through at chgtol 1e-18 C
after its 1e-14 C spur run stopped at 46 ns, tt's and ss's at 1e-14 C."""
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
SETTINGS = loop.SETTLE_SETTINGS
# the first REF edge; the filter leaks unanswered from the .ic to the pump's first pulse, so this is kept
# short (45 nA over 2 ns is 0.09 fC, 0.4 uV on C1 at ss)
FIRST_REF = 2e-9
# the pump is enabled this long before the first REF edge, with FB aligned to it
ENABLE_LEAD = 0.3e-9
# cycles from the first REF edge to the measured window, then the window itself. From the static offset,
# the phase-domain model with a 45 nA leak at ss drifts 0.025 ps over the window after 48 cycles with the
# start 20 % off and 0.006 ps with 1 uV left on the filter; from phase zero (the former start) it drifted
# 0.10 ps after 80 cycles, as the transistor run did (0.092 ps), the tail decaying with about R1 C1. 48 to
# 32 cycles, checked at ss (signoff sim, 2026-12-23, a loaded machine): -96.41 dBc against -96.40 at 48,
# drift +0.0012 ps against -0.003 (rule 0.1 ps), the spur run 260.4 ns, 157 s of CPU (tolerance 1 dB)
SETTLE_CYCLES = 32
WINDOW_CYCLES = 32
# the phase error's least-squares line may move this much over the window; a tenth of a picosecond of
# static offset moves the pump's net charge, and so the ripple, by a few percent at most
DRIFT_TOLERANCE = 0.1e-12
HARMONICS = 3
# ngspice's vntol in this deck: a line below it is below the run's resolution
VOLTAGE_TOLERANCE = 1e-6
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
    flat = wave - slope * (grid - (start + stop) / 2)

    span = stop - start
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


def bounded_sideband(kvco, amplitude, offset, resolution=VOLTAGE_TOLERANCE):
    """The sideband of a line, or, for a line below the run's voltage resolution, the sideband of a line at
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
    return dict(wave=wave, stop=stop, cycles=cycles, values=run_values, vring_start=vring, setting=setting,
                stopped=stopped, probes=points, start=start, lag=lag, icp=icp, charge=charge,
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

    lines = {}
    for node in ("vtune", "vctrl", "vring"):
        lines[node] = harmonic_lines(wave["time"], wave[f"v({node})"], start, stop, REF_PERIOD)
    fref = 1 / REF_PERIOD
    spurs = [bounded_sideband(kvco, line, order * fref) for order, line in enumerate(lines["vtune"][0], start=1)]
    return dict(times=times, errors=errors, offset=offset, drift=drift, start=start, stop=stop, lines=lines,
                spurs=spurs, vring_spur=bounded_sideband(dfdvring, lines["vring"][0][0], fref),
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
    floor = sideband_dbc(lock["kvco_ghz_per_v"] * 1e9, VOLTAGE_TOLERANCE, 1 / REF_PERIOD)
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"ref_spur_is_bound = {int(bound)}")
    print(f"spur_h2_dbc = {result['spurs'][1][0]:.2f}")
    print(f"spur_h3_dbc = {result['spurs'][2][0]:.2f}")
    print(f"spur_from_vring_dbc = {result['vring_spur'][0]:.2f}")
    print(f"spur_from_vring_is_bound = {int(result['vring_spur'][1])}")
    print(f"spur_resolution_dbc = {floor:.2f}")
    if bound:
        line = sideband_dbc(lock["kvco_ghz_per_v"] * 1e9, vtune[0][0], 1 / REF_PERIOD) if vtune[0][0] > 0 else None
        print(f"# ref_spur_dbc is a bound, not a measured line: VTUNE's 250 MHz line read {vtune[0][0] * 1e6:.3f} uV, "
              f"below the run's resolution of {VOLTAGE_TOLERANCE * 1e6:g} uV (ngspice's vntol in this deck)"
              + (f" ({line:.2f} dBc as read, not a design figure)" if line is not None else "")
              + f"; the spur lies below about {floor:.2f} dBc, and that bound is the figure the row judges")
    else:
        print(f"# ref_spur_dbc is the measured line: VTUNE's 250 MHz line {vtune[0][0] * 1e6:.3f} uV lies above the "
              f"run's resolution of {VOLTAGE_TOLERANCE * 1e6:g} uV ({floor:.2f} dBc)")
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
