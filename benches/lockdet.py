"""Lock-window bench: lockdet beside the transistor detector, with the pump as the detector's load. Prints the
window edges for each sign of phase error, the fixed cases (0, +-10 ps clear, +-100 ps set) and when ERRUP
and ERRDN are valid after the edges that set them."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from zebra import measure, spice  # noqa: E402
import pump  # noqa: E402

CELLS = ["pfd", "cp", "lockdet"]
# one reference cycle of the bench's runs, REF high for half of it: 1 ns in place of the loop's 4 ns. At tt
# K rises 130 / 149 ps after its edge (-40 / 125 C) and the flags settle by 165 ps (188 ps at ss, 125 C),
# well before REF falls at 0.5 ns; each cycle's UP and DN pulses and K delay lie within 0.1 ps of the 4 ns
# run's, as a 2 ns run's do (the scatter of the 2 ps step). Checked at tt, both ends, against the CI run of
# 4a71c75 (design run, schematic, 2026-12-24; tolerance: windows equal to their 1 ps print, flag timing
# within 0.5 ps): windows 55 / 57 and 63 / 65 ps equal, flag valid 144.2 against 143.9 ps at -40 C (the
# cycle 1 ps past the UP edge, where the latch resolves slowly) and 163.9 at 125 C, earliest change 140.1
# and 160.4 equal; Newton iterations of the 197-FinFET decks 97563 / 49091 to 43537 / 22222 (coarse / fine,
# -40 C) and 80719 / 40881 to 26715 / 13876 (125 C), 52.8 to 21.0 M device evaluations, 257 to 108 s of
# CPU. At ss every figure equal but the earliest change at 125 C, 183.6 against 183.7 ps
PERIOD = 1e-9
FIRST = 0.5e-9
ENABLE_AT = 0.3e-9
FIXED_PS = (0, 10, -10, 100, -100)
COARSE_STEP_PS = 10
# the coarse run's errors besides the fixed cases (which hold 10 and 100 ps): 40 to 90 ps, where the rows'
# 40 to 80 ps lie; a window outside 10 to 100 ps fails the bench. Was 30 to 110: at tt (signoff sim,
# 2026-12-23, a loaded machine) every figure equal (the fine run's errors are the same), coarse runs 17
# cycles in place of 23, 97 and 108 s of CPU against 102 and 129 s
COARSE_PS = tuple(range(40, 91, COARSE_STEP_PS))
FINE_STEP_PS = 2
TEMPERATURE_ENDS = (-40.0, 125.0)
# (name, options, step scale) in the order tried: where the kit's models stop a run at an edge with a time
# step too small, the next. chgtol 1e-18 C shortens the steps at every edge; gear went through at ff,
# -40 C (317 s of CPU for the coarse run of the old cell) with the same flags in every cycle and the flags'
# delay 3 ps later. Below COLD_BELOW_C the runs start at chgtol 1e-18 C: with the 172-FinFET lock detector
# trap stopped the coarse run at -40 C at every corner (node bias_g of the bias stand-in) after 146, 33 and
# 25 s of CPU at tt, ss and ff (signoff sim on this machine, December 2026), and at ff the fine run at -40 C
# and the coarse run at 125 C too. With the 56-FinFET cell every run went through at its first setting:
# the cold coarse runs at chgtol in 102, 104 and 120 s, the hot ones at trap in 84, 83 and 95 s.
# The last setting halves the step: with the 1 ns bench cycle the fine run at ff, -40 C stopped at chgtol
# (2.65 ns, node bias_g) and under gear (6.60 ns, node ibn, singular at the detector's inner node) and the
# sign-off's lock window rows at ff went unmeasured; at 1 ps it went through in 41 s of CPU with every flag
# reading and both flag delays (129.6 and 128.8 ps) equal to those of the same deck at 2 ps with gmin
# 1e-15 S or rshunt 1e12 ohm, which also went through but change the circuit
TRAP = ("trap", "", 1.0)
CHGTOL = ("trap with chgtol 1e-18 C", ".options chgtol=1e-18\n", 1.0)
GEAR = ("gear", ".options method=gear\n", 1.0)
HALF = ("trap with chgtol 1e-18 C at half the step", ".options chgtol=1e-18\n", 0.5)
COLD_BELOW_C = 0.0


def settings(temp):
    """The integration settings in the order tried at that temperature (C): chgtol 1e-18 C first when cold,
    half the step last."""
    if temp is None or not np.isfinite(temp):
        raise BenchError(f"no temperature to choose the integration settings by: {temp!r}")
    return (CHGTOL, GEAR, HALF) if temp < COLD_BELOW_C else (TRAP, CHGTOL, GEAR, HALF)


def temperature(corner=None, temp=None):
    """The temperature in force: an override, else the corner's."""
    if temp is not None:
        return float(temp)
    return spice.corner_value("temp") if corner is None else float(spice.corner(corner)["temp"])


class BenchError(RuntimeError):
    pass


def schedule(phases_ps):
    """REF and FB edge times for one cycle per phase error (FB edge minus REF edge), after a cycle at zero."""
    ref, fb = [FIRST], [FIRST]
    for index, phase in enumerate(phases_ps):
        at = FIRST + (index + 1) * PERIOD
        ref.append(at)
        fb.append(at + phase * 1e-12)
    return ref, fb


def _deck(ref, fb, stop, step, point, temp, vdd, options=""):
    body = pump._common(pump.LOCK_VCTRL, temp, vdd)
    body += pump._source("ref", "ref_src", ref, PERIOD / 2, stop) + pump._driver("ref", "REF")
    body += pump._source("fb", "fb_src", fb, PERIOD / 2, stop) + pump._driver("fb", "FB")
    body += pump._step("en", "en_src", ENABLE_AT, stop) + pump._driver("en", "CP_EN")
    body += ("xpfd REF FB CP_EN UP UPB DN DNB VDDL 0 pfd\n"
             "xcp UP UPB DN DNB VCTRL IBN VDDL 0 cp\n")
    body += pump.LOCK_WINDOW
    body += pump._nodeset(point)
    body += options + (f".tran {step:.3g} {stop:.6e} 0 {step:.3g}\n.control\nrun\n"
             "write {raw} v(ref) v(fb) v(errup) v(errdn)\necho zebra_run_complete\n.endc\n")
    return body


def simulate(name, phases_ps, folder, corner=None, temp=None, vdd=None, step=2e-12):
    """One run with one reference cycle per phase error; the waves by name."""
    folder = Path(folder)
    ref, fb = schedule(phases_ps)
    stop = ref[-1] + PERIOD
    point = pump._pump_bias(pump.LOCK_VCTRL, corner, temp, vdd, folder)
    decks = [(label, _deck(ref, fb, stop, step * scale, point, temp, vdd, options)
                      .replace("{raw}", f"{name}.raw"))
             for label, options, scale in settings(temperature(corner, temp))]
    _, stopped = spice.run_first(decks, folder, name, corner, cells=CELLS)
    pump.RERUNS.extend(f"{name} after {label}" for label in stopped)
    wave = spice.read_raw(folder / f"{name}.raw")
    for key in ("time", "v(ref)", "v(fb)", "v(errup)", "v(errdn)"):
        if key not in wave:
            raise BenchError(f"{name}: vector {key} missing from the raw file")
    if wave["time"][-1] < stop * 0.999:
        raise BenchError(f"{name}: run ended at {wave['time'][-1]:.3e} s, before {stop:.3e} s")
    return wave


def flags(wave, rail, cycles):
    """ERRUP and ERRDN read at REF's falling edge of each cycle after the first, as the logic reads them;
    a flag between the rails there raises."""
    time = np.asarray(wave["time"], dtype=float)
    falls = measure.crossings(time, np.asarray(wave["v(ref)"], dtype=float), rail / 2, "fall")
    if falls.size < cycles + 1:
        raise BenchError(f"REF fell {falls.size} times, {cycles + 1} expected")
    read = {}
    for key in ("errup", "errdn"):
        level = np.interp(falls[1:cycles + 1], time, np.asarray(wave[f"v({key})"], dtype=float))
        if not np.all(np.isfinite(level)) or np.any((level > 0.2 * rail) & (level < 0.8 * rail)):
            raise BenchError(f"{key.upper()} between the rails at REF's falling edge: {level}")
        read[key] = level > rail / 2
    return read


def window_edge(phases_ps, setting):
    """Midpoint between the largest phase error that left the flag clear and the smallest that set it, both
    taken in magnitude; the flag must be clear below and set above that edge."""
    magnitude = np.abs(np.asarray(phases_ps, dtype=float))
    setting = np.asarray(setting, dtype=bool)
    if magnitude.size != setting.size or magnitude.size < 2 or not np.all(np.isfinite(magnitude)):
        raise BenchError("window edge needs one finite phase error for each flag reading")
    order = np.argsort(magnitude)
    magnitude, setting = magnitude[order], setting[order]
    if setting[0] or not setting[-1]:
        raise BenchError("the flag is not clear at the smallest error and set at the largest")
    first = np.argmax(setting)
    if not np.all(setting[first:]):
        raise BenchError("the flag is set at some error and clear at a larger one")
    return (magnitude[first - 1] + magnitude[first]) / 2


def output_timing(wave, rail):
    """Latest and earliest time from the sampled edge (REF for ERRUP, FB for ERRDN) to each change of the flag."""
    time = np.asarray(wave["time"], dtype=float)
    delays = []
    for key, clock in (("errup", "ref"), ("errdn", "fb")):
        edges = measure.crossings(time, np.asarray(wave[f"v({clock})"], dtype=float), rail / 2, "rise")
        for kind in ("rise", "fall"):
            for at in measure.crossings(time, np.asarray(wave[f"v({key})"], dtype=float), rail / 2, kind):
                before = edges[edges < at]
                if before.size:
                    delays.append(at - before[-1])
    if not delays:
        raise BenchError("neither flag changed in the run")
    return max(delays), min(delays)


def measure_window(corner=None, temp=None, vdd=None, folder=None):
    """Fixed cases, window edges to FINE_STEP_PS and flag timing at one corner and temperature: a coarse run,
    then a fine run inside the coarse step that holds each edge. The runs go in folder (default: the bench's
    run folder)."""
    folder = spice.run_folder("lockdet") if folder is None else Path(folder)
    rail = pump.supply(corner, vdd)
    tag = pump._tag("window", pump.LOCK_VCTRL, corner, temp, vdd)

    coarse = list(FIXED_PS) + [sign * phase for phase in COARSE_PS for sign in (1, -1)]
    wave = simulate(f"{tag}_coarse", coarse, folder, corner, temp, vdd)
    read = flags(wave, rail, len(coarse))
    fixed = {phase: (bool(read["errup"][k]), bool(read["errdn"][k])) for k, phase in enumerate(FIXED_PS)}
    expect = {0: (False, False), 10: (False, False), -10: (False, False), 100: (True, False), -100: (False, True)}
    for phase, state in expect.items():
        if fixed[phase] != state:
            raise BenchError(f"{tag}: at {phase} ps ERRUP, ERRDN read {fixed[phase]}, {state} expected")
    late, early = output_timing(wave, rail)
    readings = {phase: (bool(read["errup"][k]), bool(read["errdn"][k])) for k, phase in enumerate(coarse)}

    fine = []
    for index, sign in ((0, 1), (1, -1)):
        mine = sorted((abs(phase), state[index]) for phase, state in readings.items() if np.sign(phase) == sign)
        edge = window_edge([phase for phase, _ in mine], [state for _, state in mine])
        half = COARSE_STEP_PS / 2
        fine += [sign * phase for phase in np.arange(edge - half + FINE_STEP_PS, edge + half, FINE_STEP_PS)]
    wave = simulate(f"{tag}_fine", fine, folder, corner, temp, vdd)
    read = flags(wave, rail, len(fine))
    readings.update({phase: (bool(read["errup"][k]), bool(read["errdn"][k])) for k, phase in enumerate(fine)})
    late, early = max(late, output_timing(wave, rail)[0]), min(early, output_timing(wave, rail)[1])

    edges = {}
    for index, sign, key in ((0, 1, "window_up_ps"), (1, -1, "window_dn_ps")):
        if any(state[1 - index] for phase, state in readings.items() if np.sign(phase) == sign):
            raise BenchError(f"{tag}: a flag set by a phase error of the other sign")
        mine = [(abs(phase), state[index]) for phase, state in readings.items() if np.sign(phase) == sign]
        edges[key] = window_edge([phase for phase, _ in mine], [state for _, state in mine])
    return {**edges, "flag_valid_after_edge_ps": late * 1e12, "flag_earliest_change_after_edge_ps": early * 1e12}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss or ff (default: SIGNOFF_CORNER, else tt)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    args = parser.parse_args(argv)
    folder = spice.run_folder("lockdet")
    # the two temperature ends run side by side, one ngspice each, each in a folder of its own (each run
    # writes its folder's start-up file): the bench's wall time is its longer end's, its CPU unchanged
    tags = {end: f"{end:g}c".replace("-", "m") for end in TEMPERATURE_ENDS}
    with ThreadPoolExecutor(max_workers=len(TEMPERATURE_ENDS)) as pool:
        running = {end: pool.submit(measure_window, corner=args.corner, temp=end, vdd=args.vdd,
                                    folder=folder / tags[end]) for end in TEMPERATURE_ENDS}
        found = {end: running[end].result() for end in TEMPERATURE_ENDS}
    for end in TEMPERATURE_ENDS:
        for key, value in found[end].items():
            print(f"{key}_{tags[end]} = {value:.1f}")
    print("fixed_cases_ok = 1")
    widths = [found[end][key] for end in TEMPERATURE_ENDS for key in ("window_up_ps", "window_dn_ps")]
    print(f"window_min_ps = {min(widths):.1f}")
    print(f"window_max_ps = {max(widths):.1f}")
    print(f"flag_valid_after_edge_ps = {max(found[end]['flag_valid_after_edge_ps'] for end in TEMPERATURE_ENDS):.1f}")
    print(f"flag_earliest_change_after_edge_ps = "
          f"{min(found[end]['flag_earliest_change_after_edge_ps'] for end in TEMPERATURE_ENDS):.1f}")
    print(f"reruns = {len(pump.RERUNS)}")
    for rerun in pump.RERUNS:
        print(f"# run again: {rerun}")


if __name__ == "__main__":
    main(sys.argv[1:])
