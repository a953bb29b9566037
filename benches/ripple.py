"""Supply-induced jitter: the whole transistor loop started in lock, settled, then 10 mV peak of 50 MHz on
the lane supply; the same deck without ripple over the same window gives the loop's own deterministic
jitter."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from zebra import measure, spice  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402

DECK = HERE / "ripple.sp"
REF_PERIOD = loop.REF_PERIOD
CLOCK_PERIOD = REF_PERIOD / 16
PHASES = 8
AMPLITUDE = 10e-3
RIPPLE_HZ = 50e6
# five ripple periods
RIPPLE_WINDOW = 100e-9
# REF cycles from the first REF edge to the ripple's start, and the last of them that judge the settling.
# From the corrected start at ss, -40 C the error still moved 0.072 ps a cycle after 24 cycles (1.8 ps
# over the window), its steps shrinking by about a tenth a cycle; 40 cycles is sized from that decay
SETTLE_CYCLES = 40
JUDGED_CYCLES = 8
# settled: every judged error within the lock window, and the judged drift carried over the ripple
# window moves the edges by at most a fifth of the specification's 5 ps
LOCK_WINDOW = loop.LOCK_WINDOW
DRIFT_LIMIT = 1e-12
# REF's source starts its 20 ps ramp half a ramp before the crossing
REF_HALF_RAMP = 10e-12
MAX_STEP = loop.MAX_STEP


class RippleBenchError(RuntimeError):
    pass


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
    ripple_start = ref_first + SETTLE_CYCLES * REF_PERIOD
    values = {f"b{bit}": (band >> bit) & 1 for bit in range(5)}
    values.update(vpreset=vtune, tref=REF_PERIOD, ref_first=ref_first, start_release=loop.START_RELEASE,
                  divider_release=loop.DIVIDER_RELEASE, ripple=amplitude, fripple=RIPPLE_HZ,
                  ripple_start=ripple_start)
    return values


def lock_start(folder, lock, r1):
    """The preset VTUNE, corrected for the ring's offset in the loop as run (b) of the loop bench does,
    then once more by the offset that the same deck settles at with the pump held off, and REF's first
    edge placed on FB's first edge: the run starts in lock with no phase step."""
    band, vtune, kvco = lock["lock_band"], lock["vtune_lock_v"], lock["kvco_ghz_per_v"] * 1e9
    _, offset = loop.first_feedback_edge(folder, band, vtune)
    vtune -= offset * vco.TARGET_GHZ * 1e9 / kvco

    # START's release leaves a tail on the filter that the 8-12 ns window of the first correction reads,
    # and the ring settles 150 to 280 ppm away once it has died (the loop bench's idle deck)
    body = loop.loop_body(band, vtune, 1e-6, loop.IDLE_STOP, "loop.raw")
    idle = loop.settled_offset(Path(folder) / "idle", r1, body=body)
    if not abs(idle["drift"]) <= loop.IDLE_DRIFT_LIMIT:
        raise RippleBenchError(f"the idle deck's ring still moves {idle['drift'] * 1e6:+.1f} ppm at its end")
    vtune -= idle["offset"] * vco.TARGET_GHZ * 1e9 / kvco
    fb_first, offset = loop.first_feedback_edge(folder, band, vtune)
    return dict(band=band, vtune=vtune, offset=offset, idle=idle, ref_first=fb_first - REF_HALF_RAMP)


def run_deck(folder, start, amplitude):
    """One run of the deck, to the end of the ripple window and one clock period beyond."""
    values = deck_values(start["band"], start["vtune"], start["ref_first"], amplitude)
    stop = values["ripple_start"] + RIPPLE_WINDOW + CLOCK_PERIOD
    method = loop.simulate(deck_text(values, stop), folder, "ripple")
    wave = spice.read_raw(Path(folder) / "ripple.raw")
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise RippleBenchError(f"the run in {folder} stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    return dict(wave=wave, method=method, stop=stop, start=values["ripple_start"], amplitude=amplitude,
                cost=spice.cpu_seconds(folder, "ripple"), points=wave["time"].size)


def settling(wave, ripple_start):
    """Phase error (FB less REF) at every REF edge before the ripple, and the settling rule on the last
    JUDGED_CYCLES of them: each within the lock window, and their least-squares drift carried over the
    ripple window within DRIFT_LIMIT."""
    level = spice.corner_value("vdd") / 2
    ref = measure.edges(wave["time"], wave["v(ref)"], level)
    ref = ref[ref < ripple_start]
    fb = measure.edges(wave["time"], wave["v(fb)"], level, skip=ref[0] - REF_PERIOD / 2)
    fb = fb[fb < ripple_start]
    times, errors = measure.phase_error(ref, fb, REF_PERIOD)
    if errors.size < JUDGED_CYCLES:
        raise RippleBenchError(f"only {errors.size} REF edges before the ripple")
    judged = errors[-JUDGED_CYCLES:]
    drift = float(np.polyfit(np.arange(JUDGED_CYCLES), judged, 1)[0])
    carried = drift * RIPPLE_WINDOW / REF_PERIOD
    settled = bool(np.all(np.abs(judged) <= LOCK_WINDOW) and abs(carried) <= DRIFT_LIMIT)
    return dict(times=times, errors=errors, mean=float(np.mean(judged)), peak=float(np.max(np.abs(judged))),
                drift=drift, carried=carried, settled=settled)


def clock_trains(wave, names, level):
    return [measure.edges(wave["time"], wave[name], level) for name in names]


def window_figures(run, dfdvring):
    """Per phase: peak-to-peak residual of CK and of the ring's own phase (PH, at half VRING) against
    fitted 250 ps grids, and of the buffer's delay (CK's residual less PH's at the same time); VRING's
    50 MHz amplitude and the edges' 50 MHz amplitude."""
    wave, start = run["wave"], run["start"]
    stop = start + RIPPLE_WINDOW
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    vring = float(np.mean(wave["v(xpll.vring)"][inside]))
    clocks = clock_trains(wave, [f"v(ck{k})" for k in range(PHASES)], spice.corner_value("vdd") / 2)
    phases = clock_trains(wave, [f"v(xpll.ph{k})" for k in range(PHASES)], vring / 2)
    figures = dict(clock=[], ring=[], buffer=[], clock_edges=[], clock_sine=[])
    for clock, phase in zip(clocks, phases):
        clock_at, clock_residual = measure.grid_residual(clock, CLOCK_PERIOD, start, stop)
        phase_at, phase_residual = measure.grid_residual(phase, CLOCK_PERIOD, start - CLOCK_PERIOD,
                                                         stop + CLOCK_PERIOD)
        delay = clock_residual - np.interp(clock_at, phase_at, phase_residual)
        figures["clock"].append(float(np.ptp(clock_residual)))
        figures["ring"].append(float(np.ptp(phase_residual[(phase_at >= start) & (phase_at <= stop)])))
        figures["buffer"].append(float(np.ptp(delay)))
        figures["clock_edges"].append(clock_at)
        figures["clock_sine"].append(measure.sine_fit(clock_at, clock_residual, RIPPLE_HZ, clock_at[0],
                                                      clock_at[-1])[0])
    figures["vring"] = vring
    figures["vring_ripple"] = measure.sine_fit(wave["time"], wave["v(xpll.vring)"], RIPPLE_HZ, start, stop)[0]
    figures["vddl_ripple"] = measure.sine_fit(wave["time"], wave["v(vddl)"], RIPPLE_HZ, start, stop)[0]
    # frequency deviation dF/dVRING times VRING's amplitude, as edge time pk-pk at 50 MHz
    figures["ring_estimate"] = dfdvring * figures["vring_ripple"] / (np.pi * vco.TARGET_GHZ * 1e9 * RIPPLE_HZ)
    return figures


def difference_pp(rippled, quiet):
    """Per phase, peak-to-peak of the ripple run's CK edges less the quiet run's, edge by edge: what the
    ripple alone moves, the loop's own deterministic jitter removed."""
    figures = []
    for index, (first, second) in enumerate(zip(rippled["clock_edges"], quiet["clock_edges"])):
        if first.size != second.size or np.any(np.abs(first - second) > CLOCK_PERIOD / 2):
            raise RippleBenchError(f"CK{index}: the two runs' edges in the window do not pair one to one")
        figures.append(float(np.ptp(first - second)))
    return figures


def main():
    folder = spice.run_folder("ripple")
    lock, params, _ = loop.block_figures(folder / "blocks", whole=False)
    start = lock_start(folder / "lock", lock, params["r1"])
    print(f"lock_band = {lock['lock_band']}")
    print(f"vtune_lock_v = {lock['vtune_lock_v']:.4f}")
    print(f"kvco_ghz_per_v = {lock['kvco_ghz_per_v']:.4f}")
    print(f"dfdvring_ghz_per_v = {lock['dfdvring_ghz_per_v']:.3f}")
    print(f"vtune_preset_v = {start['vtune']:.5f}")
    idle = start["idle"]
    print(f"# the deck with the pump held off to {loop.IDLE_STOP * 1e9:.0f} ns ({idle['cost']:.0f} s of CPU): ring offset "
          f"{idle['offset'] * 1e6:+.1f} ppm over its last {loop.IDLE_WINDOW * 1e9:.0f} ns, {idle['drift'] * 1e6:+.1f} ppm "
          f"from the window before; the preset moved by {-idle['offset'] * vco.TARGET_GHZ / lock['kvco_ghz_per_v'] * 1e3:+.3f} mV")
    print(f"idle_offset_ppm = {idle['offset'] * 1e6:.1f}")
    print(f"vco_offset_ppm = {start['offset'] * 1e6:.1f}")

    # the ripple run and the quiet run side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        rippled = pool.submit(run_deck, folder / "rippled", start, AMPLITUDE)
        quiet = pool.submit(run_deck, folder / "quiet", start, 0.0)
        rippled, quiet = rippled.result(), quiet.result()

    failures = []
    for name, run in (("rippled", rippled), ("quiet", quiet)):
        judged = settling(run["wave"], run["start"])
        for at, error in zip(judged["times"][-JUDGED_CYCLES:], judged["errors"][-JUDGED_CYCLES:]):
            print(f"# {name} run, REF edge {at * 1e9:8.3f} ns: phase error {error * 1e12:+7.3f} ps")
        print(f"# {name} run before the ripple: the last {JUDGED_CYCLES} REF edges' error {judged['mean'] * 1e12:+.3f} "
              f"ps mean, {judged['peak'] * 1e12:.3f} ps peak, drift {judged['drift'] * 1e12:+.4f} ps a cycle, "
              f"{judged['carried'] * 1e12:+.3f} ps over the {RIPPLE_WINDOW * 1e9:.0f} ns window")
        print(f"{name}_settle_err_ps = {judged['mean'] * 1e12:.3f}")
        print(f"{name}_settle_drift_ps = {judged['carried'] * 1e12:.3f}")
        if not judged["settled"]:
            failures.append(f"the {name} run has not settled before the ripple (last {JUDGED_CYCLES} errors within "
                            f"{LOCK_WINDOW * 1e12:.0f} ps and drift over the window within {DRIFT_LIMIT * 1e12:.0f} ps)")

    dfdvring = lock["dfdvring_ghz_per_v"] * 1e9
    loud, calm = window_figures(rippled, dfdvring), window_figures(quiet, dfdvring)
    alone = difference_pp(loud, calm)
    for k in range(PHASES):
        print(f"# CK{k}: {loud['clock'][k] * 1e12:.3f} ps pk-pk with ripple, {calm['clock'][k] * 1e12:.3f} ps quiet, "
              f"{alone[k] * 1e12:.3f} ps ripple alone; ring (PH{k}) {loud['ring'][k] * 1e12:.3f} ps, buffer delay "
              f"{loud['buffer'][k] * 1e12:.3f} ps; 50 MHz edge amplitude {loud['clock_sine'][k] * 1e12:.3f} ps")
    print(f"# VRING {loud['vring']:.4f} V, its 50 MHz amplitude {loud['vring_ripple'] * 1e3:.4f} mV with ripple and "
          f"{calm['vring_ripple'] * 1e3:.4f} mV quiet; dF/dVRING times that amplitude gives "
          f"{loud['ring_estimate'] * 1e12:.3f} ps pk-pk")
    if failures:
        raise RippleBenchError("; ".join(failures))

    phase, worst = measure.worst(loud["clock"])
    print(f"worst_phase = {phase}")
    print(f"jitter_pp_ps = {worst * 1e12:.3f}")
    print(f"jitter_pp_quiet_ps = {measure.worst(calm['clock'])[1] * 1e12:.3f}")
    print(f"jitter_pp_ripple_alone_ps = {measure.worst(alone)[1] * 1e12:.3f}")
    print(f"ring_pp_ps = {measure.worst(loud['ring'])[1] * 1e12:.3f}")
    print(f"buffer_pp_ps = {measure.worst(loud['buffer'])[1] * 1e12:.3f}")
    print(f"ring_estimate_pp_ps = {loud['ring_estimate'] * 1e12:.3f}")
    print(f"vddl_ripple_mv = {loud['vddl_ripple'] * 1e3:.3f}")
    print(f"vring_ripple_mv = {loud['vring_ripple'] * 1e3:.4f}")
    print(f"vring_ripple_quiet_mv = {calm['vring_ripple'] * 1e3:.4f}")
    print(f"vring_rejection_db = {20 * np.log10(loud['vring_ripple'] / loud['vddl_ripple']):.1f}")
    print(f"vring_v = {loud['vring']:.4f}")
    for name, run in (("rippled", rippled), ("quiet", quiet)):
        print(f"# {name} run: whole transistor loop at {spice.corner_name()}, {spice.corner_value('temp'):g} C ({run['method']} integration, "
              f"{MAX_STEP} steps at most), {run['stop'] * 1e9:.1f} ns, ripple {run['amplitude'] * 1e3:.0f} mV from "
              f"{run['start'] * 1e9:.1f} ns, {run['points']} time points, {run['cost']:.0f} s of CPU")
        print(f"{name}_run_ns = {run['stop'] * 1e9:.1f}")
        print(f"{name}_cpu_s = {run['cost']:.0f}")


if __name__ == "__main__":
    main()
