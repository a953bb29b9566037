"""Reference spur: detector, pump, filter, regulator and bias as transistors, held in lock by
the ring and divider fitted at the corner; the VTUNE ripple at 250 MHz and its harmonics, turned into
sidebands with the VCO gain."""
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
FIRST_REF = loop.SETTLE_FIRST_REF
# the pump is enabled this long before the first REF edge, with FB aligned to it
ENABLE_LEAD = 0.3e-9
# cycles from the first REF edge to the measured window, then the window itself
SETTLE_CYCLES = 80
WINDOW_CYCLES = 32
# the phase error's least-squares line may move this much over the window; a tenth of a picosecond of
# static offset moves the pump's net charge, and so the ripple, by a few percent at most
DRIFT_TOLERANCE = 0.1e-12
HARMONICS = 3
VOLTAGE_TOLERANCE = 1e-6


class SpurBenchError(RuntimeError):
    pass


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


def harmonic_lines(time, value, start, stop, period, harmonics=HARMONICS):
    """Peak amplitude of value's Fourier coefficient at each multiple n/period (n = 1..harmonics) over
    [start, stop], a whole number of periods, after a linear drift is taken out, and the drift over the
    window. The drift's slope comes from the cycle means, in which the periodic part is the same every
    cycle, so a purely periodic wave loses nothing."""
    time, value = _waveform(time, value)
    cycles = whole_cycles(start, stop, period)
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise measure.MeasurementError(f"the window {start:.6g} to {stop:.6g} s lies outside the record")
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


# the deck

def spur_deck(values, stop, setting):
    """spur.sp with its .param values, run length, max step, integration and chgtol set, as the settling
    deck is set; every name must be found once."""
    try:
        return loop.settle_deck(values, stop, setting, deck=SPUR_DECK)
    except loop.LoopBenchError as problem:
        raise SpurBenchError(str(problem)) from None


def run_spur(folder, lock, fit, cycles=SETTLE_CYCLES + WINDOW_CYCLES):
    """The deck from the lock VTUNE with the ring at 4 GHz there (band offset 0) and FB's first edge on
    REF's, for `cycles` reference cycles from the first REF edge."""
    folder = Path(folder)
    values = {key: fit[key] for key in ("vfit", "fa", "fb", "fc", "ia", "ib", "cring", "tdiv")}
    values.update(tref=REF_PERIOD, ref_first=FIRST_REF, release=FIRST_REF - ENABLE_LEAD,
                  vstart=lock["vtune_lock_v"], fnom=vco.TARGET_GHZ * 1e9, scale=1.0, phase0=0.0,
                  fbgo=FIRST_REF - REF_PERIOD / 4)

    # the operating point's VRING at the lock VTUNE sets the ring's scale
    spice.run(spur_deck(values, 1e-9, loop.SETTLE_SETTINGS[0]), folder, "spur_op", cells=CELLS)
    vring = float(spice.read_raw(folder / "spur.raw")["v(vring)"][0])
    values["scale"], values["phase0"] = loop.split_start(fit, vring, 0.0, 0.0)

    stop = FIRST_REF + (cycles + 0.6) * REF_PERIOD
    stopped = []
    for setting in loop.SETTLE_SETTINGS:
        try:
            spice.run(spur_deck(values, stop, setting), folder, "spur", cells=CELLS)
            break
        except spice.SimulationError as problem:
            log = folder / "spur.log"
            if setting == loop.SETTLE_SETTINGS[-1] or "too small" not in (
                    str(problem) + (log.read_text() if log.exists() else "")).lower():
                raise
            kept = folder / f"spur_stopped{len(stopped)}.log"
            log.replace(kept)
            found = re.search(r"too small; time = ([0-9.eE+-]+)", kept.read_text().lower())
            at = f" at {float(found.group(1)) * 1e9:.2f} ns" if found else ""
            stopped.append(f"{setting[1]} at {setting[0]} with chgtol {setting[2]} C stopped{at} ({kept.name})")
    wave = spice.read_raw(folder / "spur.raw")
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise SpurBenchError(f"the run stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    return dict(wave=wave, stop=stop, cycles=cycles, values=values, vring_start=vring, setting=setting,
                stopped=stopped, cost=spice.cpu_seconds(folder, "spur"), steps=wave["time"].size)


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
    return dict(times=times, errors=errors, offset=offset, drift=drift, start=start, stop=stop, lines=lines,
                spurs=spur_lines(kvco, lines["vtune"][0], fref),
                vring_spurs=spur_lines(dfdvring, lines["vring"][0], fref),
                peak=float(np.max(np.abs(errors[inside]))))


def report(lock, params, fit, run, result):
    for at, error in zip(result["times"], result["errors"]):
        print(f"# REF edge {at * 1e9:8.2f} ns: phase error {error * 1e12:+8.3f} ps")
    vtune, vctrl, vring = (result["lines"][node] for node in ("vtune", "vctrl", "vring"))
    for order in range(HARMONICS):
        print(f"# {order + 1} x 250 MHz: VTUNE {vtune[0][order] * 1e6:.3f} uV, VCTRL {vctrl[0][order] * 1e6:.3f} uV, "
              f"VRING {vring[0][order] * 1e6:.3f} uV; sideband {result['spurs'][order]:.2f} dBc from VTUNE with "
              f"Kvco, {result['vring_spurs'][order]:.2f} dBc from VRING with dF/dVRING")
    print(f"ref_spur_dbc = {result['spurs'][0]:.2f}")
    print(f"spur_h2_dbc = {result['spurs'][1]:.2f}")
    print(f"spur_h3_dbc = {result['spurs'][2]:.2f}")
    print(f"spur_from_vring_dbc = {result['vring_spurs'][0]:.2f}")
    # a line far below ngspice's voltage tolerance is at the run's resolution, not a design figure
    floor = sideband_dbc(lock["kvco_ghz_per_v"] * 1e9, VOLTAGE_TOLERANCE, 1 / REF_PERIOD)
    print(f"spur_resolution_dbc = {floor:.2f}")
    print(f"# a VTUNE line of {VOLTAGE_TOLERANCE * 1e6:g} uV (ngspice's vntol, its voltage tolerance in this deck) would "
          f"read {floor:.2f} dBc: a line below it is at the run's resolution, and says only that the spur lies "
          f"below about that level")
    print(f"vtune_ripple_uv = {vtune[0][0] * 1e6:.3f}")
    print(f"vctrl_ripple_uv = {vctrl[0][0] * 1e6:.3f}")
    print(f"vring_ripple_uv = {vring[0][0] * 1e6:.3f}")
    print(f"vtune_drift_uv = {vtune[1] * 1e6:.3f}")
    print(f"static_offset_ps = {result['offset'] * 1e12:.3f}")
    print(f"phase_drift_ps = {result['drift'] * 1e12:.4f}")
    print(f"phase_err_pk_ps = {result['peak'] * 1e12:.3f}")
    print(f"spur_run_ns = {run['stop'] * 1e9:.1f}")
    print(f"spur_cycles = {run['cycles']}")
    print(f"spur_cpu_s = {run['cost']:.0f}")
    step, method, chgtol = run["setting"]
    print(f"# run at {spice.corner_name()}: {method}, {step} steps at most, chgtol {chgtol} C"
          + "".join(f"; {note}" for note in run["stopped"]) + f"; {run['steps']} time points, "
          f"{run['cost']:.0f} s of CPU for {run['stop'] * 1e9:.0f} ns")
    print(f"# detector, pump, filter, regulator and bias as transistors; ring and divider behavioural, "
          f"fitted at the corner: F(VRING) {fit['fa'] / 1e9:.4f} GHz {fit['fb'] / 1e9:+.3f} GHz/V "
          f"{fit['fc'] / 1e9:+.2f} GHz/V^2 about {fit['vfit']:.4f} V times {run['values']['scale']:.6f} (4 GHz at "
          f"the start's VRING {run['vring_start']:.4f} V), ring current {fit['ia'] * 1e3:.4f} mA "
          f"{fit['ib'] * 1e3:+.3f} mA/V, {fit['cring'] * 1e15:.1f} fF on VRING, divider {fit['tdiv'] * 1e12:.1f} ps")
    print(f"# start in lock: filter preset by .ic at VTUNE {lock['vtune_lock_v']:.4f} V, PRESET low throughout, "
          f"band offset 0, FB's first edge on REF's; settled: the phase error's line moves "
          f"{result['drift'] * 1e12:+.4f} ps over the last {WINDOW_CYCLES} cycles (within "
          f"{DRIFT_TOLERANCE * 1e12:.2f} ps); lines over those {WINDOW_CYCLES} cycles, "
          f"{result['start'] * 1e9:.0f} to {result['stop'] * 1e9:.0f} ns")
    print(f"# sidebands by narrow-band FM, 20 log10(Kvco Vm / (2 fm)), Kvco {lock['kvco_ghz_per_v']:.4f} GHz/V "
          f"from VTUNE through the regulator at dc (the regulator's own attenuation at 250 MHz is not "
          f"credited; the VRING line with dF/dVRING {lock['dfdvring_ghz_per_v']:.3f} GHz/V carries it)")


def main():
    folder = spice.run_folder("spur")
    lock, params, extra = loop.block_figures(folder / "blocks", whole=False)
    loop.print_inputs(lock, params, extra)
    fit = loop.split_fit(folder / "fit", lock, params, extra)
    run = run_spur(folder / "spur", lock, fit)
    result = measure_run(run, lock["kvco_ghz_per_v"] * 1e9, lock["dfdvring_ghz_per_v"] * 1e9)
    report(lock, params, fit, run, result)


if __name__ == "__main__":
    main()
