"""Detector and charge pump bench: the detector held by CP_EN, pump currents over the control window, reset pulse,
static offset, leakage, detector range. The lock-window cell loads UP and DN as in the loop."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zebra import measure, spice  # noqa: E402

FOLDER = spice.run_folder("pump")
CELLS = ["pfd", "cp", "lockdet"]

PERIOD = 4e-9
EDGE = 30e-12
SOURCE_OHM = 100
IB = 10e-6
WINDOW = (0.2, 0.35, 0.5)
LOCK_VCTRL = 0.35
SWEEP_NS = (-2.0, -1.0, -0.5, -0.1, -0.02, -0.005, 0.005, 0.02, 0.1, 0.5, 1.0, 2.0)
DEADZONE_STEP = 5e-12
ENABLE_AT = 7e-9
TEMPERATURE_ENDS = (-40.0, 125.0)
RERUNS = []
# the first retry of a run stopped with its time step too small. Checked at ff (signoff sim, 2026-12-23, a
# loaded machine) against the half step: the same five runs stopped, each went through at the step with
# chgtol; 3.44 against 4.76 CPU-minutes (the sweep 87.7 against 139.3 s); pump currents within 0.01 uA,
# mismatch within 0.001 points, detector gain 1.071 / 1.008 (largest, at 5 ps) against 1.077 / 1.010,
# idle UP and DN within 0.03 mV, sign errors 0 both (tolerance 1 % and 0.1 mV)
CHGTOL_RERUN = ".options chgtol=1e-18\n"


# the detector's other load; a kit inverter on each flag stands in for the logic's input
LOCK_WINDOW = ("xlockdet REF FB UP DN ERRUP ERRDN VDDL 0 lockdet\n"
               "Nlup errup_in ERRUP VDDL VDDL pmos_slvt l=20n nfin=2\nNlun errup_in ERRUP 0 0 nmos_slvt l=20n nfin=2\n"
               "Nldp errdn_in ERRDN VDDL VDDL pmos_slvt l=20n nfin=2\nNldn errdn_in ERRDN 0 0 nmos_slvt l=20n nfin=2\n")


class BenchError(RuntimeError):
    pass


def _source(name, node, edges, high_for, stop):
    """A PWL source with EDGE transitions, high for high_for after each rising time."""
    points = [(0.0, 0.0)]
    edges = sorted(edges)
    for at, after in zip(edges, edges[1:] + [stop + high_for]):
        high = min(high_for, after - at - 3 * EDGE)
        if at <= points[-1][0] or high < 5 * EDGE:
            raise BenchError(f"source {name}: edge at {at:.4e} s too close to its neighbours")
        points += [(at, 0.0), (at + EDGE, 1.0), (at + EDGE + high, 1.0), (at + 2 * EDGE + high, 0.0)]
    points.append((max(stop, points[-1][0] + EDGE), 0.0))
    text = " ".join(f"{t:.6e} {{{v:g}*vdd}}" for t, v in points)
    return f"v{name} {node}_ideal 0 pwl({text})\nr{name} {node}_ideal {node} {SOURCE_OHM:g}\n"


def _step(name, node, at, stop):
    """A source that rises once at time at, with an EDGE transition, behind SOURCE_OHM."""
    if not 0 < at < stop:
        raise BenchError(f"source {name}: step at {at:.4e} s outside the run")
    return (f"v{name} {node}_ideal 0 pwl(0 0 {at:.6e} 0 {at + EDGE:.6e} {{vdd}} {stop:.6e} {{vdd}})\n"
            f"r{name} {node}_ideal {node} {SOURCE_OHM:g}\n")


def _driver(name, node):
    """Two kit inverters between the ideal source and the detector input, as a clock buffer would drive it."""
    return (f"Np{name}1 {name}_m {name}_src VDRV VDRV pmos_slvt l=20n nfin=2\n"
            f"Nn{name}1 {name}_m {name}_src 0 0 nmos_slvt l=20n nfin=2\n"
            f"Np{name}2 {node} {name}_m VDRV VDRV pmos_slvt l=20n nfin=4\n"
            f"Nn{name}2 {node} {name}_m 0 0 nmos_slvt l=20n nfin=4\n")


def _tag(kind, vctrl, corner, temp, vdd):
    """Run name: kind, corner, temperature and supply where they are not the corner's, VCTRL in mV."""
    where = corner or spice.corner_name()
    if temp is not None:
        where += f"_{temp:g}c".replace("-", "m")
    if vdd is not None:
        where += f"_{round(vdd * 1000)}mv"
    return f"{kind}_{where}_{round(vctrl * 1000)}mv"


def supply(corner=None, vdd=None):
    """The supply in force: an override, else the corner's."""
    if vdd is not None:
        return vdd
    return spice.corner_value("vdd") if corner is None else float(spice.corner(corner)["vdd"])


def _common(vctrl, temp, vdd):
    """Supplies, VCTRL held by a source, and Ib sunk from IBN by a kit NMOS mirror."""
    body = "" if temp is None else f".temp {temp}\n"
    body += "" if vdd is None else f".param vdd={vdd:g}\n"
    body += "vddl VDDL 0 {vdd}\nvdrv VDRV 0 {vdd}\n"
    body += ("* Ib stands in for the bias block: 10 uA/rfac through a kit nmos mirror\n"
             f"ibias 0 bias_g {{{IB:g}/rfac}}\n"
             "Nbias1 bias_g bias_g 0 0 nmos_lvt l=80n nfin=4\ncbias bias_g 0 1p\n"
             "Nbias2 IBN bias_g 0 0 nmos_lvt l=80n nfin=4\n")
    return body + f"vctrl VCTRL 0 {vctrl:g}\n"


def _pump_bias(vctrl, corner, temp, vdd, folder):
    """Operating point of the pump alone with both switches steered to the dummy, by node name."""
    name = _tag("bias", vctrl, corner, temp, vdd)
    body = _common(vctrl, temp, vdd)
    body += "vup UP 0 0\nvupb UPB 0 {vdd}\nvdn DN 0 0\nvdnb DNB 0 {vdd}\n"
    body += "xcp UP UPB DN DNB VCTRL IBN VDDL 0 cp\n"
    body += f".control\nop\nwrite {name}.raw\necho zebra_run_complete\n.endc\n"
    spice.run(body, folder, name, corner, cells=["cp"])
    point = spice.read_raw(Path(folder) / f"{name}.raw")
    nodes = {key: float(value[0]) for key, value in point.items()
             if key.startswith(("xcp.", "v(xcp.")) or key in ("ibn", "v(ibn)", "bias_g", "v(bias_g)")}
    if not any("vbn" in key for key in nodes):
        raise BenchError(f"{name}: no pump nodes in the operating point")
    return {key.removeprefix("v(").removesuffix(")"): value for key, value in nodes.items()}


def _nodeset(point):
    """The pump's own operating point as hints: its subthreshold nodes are hard to reach from zero. The
    detector gets none: CP_EN low holds its reset, so its operating point is unique."""
    return ".nodeset " + " ".join(f"v({node})={volt:.6g}" for node, volt in point.items()) + "\n"


def _deck(ref_edges, fb_edges, stop, vctrl, step, point, enable, temp, vdd):
    """The detector driving the pump, its inputs and CP_EN from kit inverters; CP_EN rises at enable."""
    body = _common(vctrl, temp, vdd)
    body += _source("ref", "ref_src", ref_edges, PERIOD / 2, stop) + _driver("ref", "REF")
    body += _source("fb", "fb_src", fb_edges, PERIOD / 2, stop) + _driver("fb", "FB")
    body += _step("en", "en_src", enable, stop) + _driver("en", "CP_EN")
    body += "xpfd REF FB CP_EN UP UPB DN DNB VDDL 0 pfd\nxcp UP UPB DN DNB VCTRL IBN VDDL 0 cp\n"
    body += LOCK_WINDOW
    body += _nodeset(point)
    body += (f".tran {step:.3g} {stop:.6e} 0 {step:.3g}\n.control\nrun\n"
             "write {raw} v(ref) v(fb) v(cp_en) v(up) v(upb) v(dn) v(dnb) i(vctrl) i(vddl)\n"
             "echo zebra_run_complete\n.endc\n")
    return body


def _simulate(name, ref_edges, fb_edges, stop, vctrl, step, corner, temp, vdd, folder, enable=None):
    """One run; CP_EN rises at enable, by default 0.15 ns before the first input edge."""
    folder = Path(folder)
    point = _pump_bias(vctrl, corner, temp, vdd, folder)
    if enable is None:
        enable = min(ref_edges + fb_edges) - 0.15e-9
    # the kit's models can stop a run at an input edge: the run is tried again at the same step with chgtol
    # 1e-18 C (shorter steps at each edge only), then at half the step (spice.run_first). At ff, -40 C every
    # run stopped within its first 1.6 s of CPU and went through at half the step, at twice tt's CPU (the
    # sweep 139 s against 72; signoff sim, 2026-12-23); see CHGTOL_RERUN for the check of the first retry
    decks = [(label, (_deck(ref_edges, fb_edges, stop, vctrl, size, point, enable, temp, vdd) + options)
              .replace("{raw}", f"{name}.raw"))
             for label, size, options in (("the step", step, ""), ("chgtol 1e-18 C", step, CHGTOL_RERUN),
                                          ("half step", step / 2, ""))]
    _, stopped = spice.run_first(decks, folder, name, corner, cells=CELLS)
    RERUNS.extend(f"{name} at {label}" for label, _ in decks[1:len(stopped) + 1])
    wave = spice.read_raw(folder / f"{name}.raw")
    for key in ("time", "v(cp_en)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vctrl)", "i(vddl)"):
        if key not in wave:
            raise BenchError(f"{name}: vector {key} missing from the raw file")
    if wave["time"][-1] < stop * 0.999:
        raise BenchError(f"{name}: run ended at {wave['time'][-1]:.3e} s, before {stop:.3e} s")
    return wave


def _window(wave, key, start, stop, least):
    """Times and values of one vector over [start, stop]; too few points or a value that is not finite raises."""
    time = np.asarray(wave["time"], dtype=float)
    values = np.asarray(wave[key], dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < least:
        raise BenchError(f"too few points between {start:.3e} and {stop:.3e} s")
    if not (np.all(np.isfinite(time[inside])) and np.all(np.isfinite(values[inside]))):
        raise BenchError(f"{key} is not finite between {start:.3e} and {stop:.3e} s")
    return time[inside], values[inside]


def _mean(wave, key, start, stop):
    time, values = _window(wave, key, start, stop, 3)
    return np.trapezoid(values, time) / (time[-1] - time[0])


def _charge(wave, start, stop):
    time, current = _window(wave, "i(vctrl)", start, stop, 2)
    return np.trapezoid(current, time)


def _high(wave, key, start, stop, level):
    return bool(np.all(_window(wave, key, start, stop, 1)[1] > level))


def _low(wave, key, start, stop, level):
    return bool(np.all(_window(wave, key, start, stop, 1)[1] < level))


def enable_check(vctrl=LOCK_VCTRL, corner=None, temp=None, vdd=None, folder=FOLDER):
    """REF leading FB by 1 ns from the start, CP_EN low until ENABLE_AT: the largest UP and DN (V), the
    lowest UPB and DNB (V) and the pump charge (C) while it is low, then the UP pulse widths (s) after
    it rises. Raises unless the detector idles while CP_EN is low and works once it is high."""
    ns = 1e-9
    ref = [0.5 * ns + k * PERIOD for k in range(4)]
    fb = [at + 1.0 * ns for at in ref]
    stop = ref[-1] + 2.0 * ns
    name = _tag("enable", vctrl, corner, temp, vdd)
    wave = _simulate(name, ref, fb, stop, vctrl, 2e-12, corner, temp, vdd, folder, enable=ENABLE_AT)
    rail = supply(corner, vdd)
    held = (wave["time"] >= 0) & (wave["time"] <= ENABLE_AT)
    if np.count_nonzero(held) < 10:
        raise BenchError(f"{name}: too few points before CP_EN rises")
    figures = {key: float(np.max(wave[f"v({key})"][held])) for key in ("up", "dn")}
    figures.update({key: float(np.min(wave[f"v({key})"][held])) for key in ("upb", "dnb")})
    figures["charge"] = _charge(wave, 0.0, ENABLE_AT)
    if not all(np.isfinite(list(figures.values()))):
        raise BenchError(f"{name}: detector outputs not finite while CP_EN is low")
    if max(figures["up"], figures["dn"]) > 0.1 * rail or min(figures["upb"], figures["dnb"]) < 0.9 * rail:
        raise BenchError(f"{name}: detector not idle while CP_EN is low (UP {figures['up']:.3f} V, "
                         f"DN {figures['dn']:.3f} V, UPB {figures['upb']:.3f} V, DNB {figures['dnb']:.3f} V)")
    pulses = _pulses(wave["time"], wave["v(up)"], rail / 2, ENABLE_AT)
    enabled = [at for at in ref if at > ENABLE_AT]
    if len(pulses) != len(enabled):
        raise BenchError(f"{name}: {len(pulses)} UP pulses after CP_EN rose, {len(enabled)} expected")
    figures["up_widths"] = [width for _, width in pulses]
    if not all(1.0 * ns < width < 1.3 * ns for width in figures["up_widths"]):
        raise BenchError(f"{name}: UP pulses of {figures['up_widths']} s for a 1 ns phase error")
    return figures


def pump_currents(vctrl, corner=None, temp=None, vdd=None, folder=FOLDER):
    """Current into VCTRL (A) with the detector holding UP on, then DN on, and with both off (leakage).
    UP is held by a REF edge with no FB edge, DN by an FB edge with no REF edge."""
    ns = 1e-9
    ref = [0.2 * ns, 3.0 * ns, 11.0 * ns]
    fb = [0.2 * ns, 6.0 * ns, 8.0 * ns]
    stop = 11.3 * ns
    name = _tag("held", vctrl, corner, temp, vdd)
    wave = _simulate(name, ref, fb, stop, vctrl, 2e-12, corner, temp, vdd, folder)
    level = supply(corner, vdd) / 2
    if not _low(wave, "v(up)", 1.5 * ns, 3.0 * ns, level) or not _low(wave, "v(dn)", 1.5 * ns, 3.0 * ns, level):
        raise BenchError(f"{name}: detector not idle after coincident edges")
    if not _high(wave, "v(up)", 3.3 * ns, 6.0 * ns, level) or not _low(wave, "v(dn)", 3.3 * ns, 6.0 * ns, level):
        raise BenchError(f"{name}: UP not held alone after a lone REF edge")
    if not _high(wave, "v(dn)", 8.3 * ns, 11.0 * ns, level) or not _low(wave, "v(up)", 8.3 * ns, 11.0 * ns, level):
        raise BenchError(f"{name}: DN not held alone after a lone FB edge")
    return {"up": _mean(wave, "i(vctrl)", 5.5 * ns, 6.0 * ns),
            "dn": -_mean(wave, "i(vctrl)", 10.5 * ns, 11.0 * ns),
            "leak": _mean(wave, "i(vctrl)", 2.5 * ns, 3.0 * ns)}


def _pulses(time, wave, level, start):
    """(rise, width) of each complete high pulse after start."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    rises = rises[rises > start]
    found = []
    for at in rises:
        later = falls[falls > at]
        if later.size:
            found.append((at, later[0] - at))
    return found


def _skew(time, true, complement, level, start):
    """Worst time between each edge of a signal and the opposite edge of its complement; a signal with no
    edge after start raises."""
    worst, seen = 0.0, 0
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        for at in measure.crossings(time, true, level, edge):
            if at <= start:
                continue
            seen += 1
            match = measure.crossings(time, complement, level, other)
            if not match.size:
                raise BenchError("complementary output never switches")
            nearest = match[np.argmin(np.abs(match - at))]
            if abs(nearest - at) > 50e-12:
                raise BenchError(f"complementary output has no edge within 50 ps of {at:.4e} s")
            worst = max(worst, abs(nearest - at))
    if not seen:
        raise BenchError(f"the signal has no edge after {start:.4e} s")
    return worst


def zero_phase(vctrl=LOCK_VCTRL, corner=None, temp=None, vdd=None, cycles=3, folder=FOLDER):
    """REF and FB on coincident edges: reset pulse widths, output skew, net charge in the last cycle, supply power."""
    start = 0.5e-9
    edges = [start + k * PERIOD for k in range(cycles)]
    stop = edges[-1] + PERIOD
    name = _tag("zero", vctrl, corner, temp, vdd)
    wave = _simulate(name, edges, edges, stop, vctrl, 1e-12, corner, temp, vdd, folder)
    rail = supply(corner, vdd)
    level = rail / 2
    time, last = wave["time"], edges[-1]
    result = {}
    for key in ("up", "dn"):
        pulses = _pulses(time, wave[f"v({key})"], level, edges[0] - 0.1e-9)
        if len(pulses) != cycles:
            raise BenchError(f"{name}: {len(pulses)} {key.upper()} pulses for {cycles} coincident edges")
        result[f"reset_{key}"] = pulses[-1][1]
    result["skew_up"] = _skew(time, wave["v(up)"], wave["v(upb)"], level, edges[1] - 0.5e-9)
    result["skew_dn"] = _skew(time, wave["v(dn)"], wave["v(dnb)"], level, edges[1] - 0.5e-9)
    result["charge"] = _charge(wave, last - PERIOD / 2, last + PERIOD / 2)
    result["power"] = -rail * _mean(wave, "i(vddl)", last - PERIOD / 2, last + PERIOD / 2)
    return result


def transfer(vctrl=LOCK_VCTRL, corner=None, temp=None, vdd=None, sweep_ns=SWEEP_NS, folder=FOLDER):
    """One run over the phase sweep (FB edge minus REF edge, ns), then a missing FB edge and a missing REF edge.
    Returns the net charge of each cycle and whether UP (DN) stayed asserted across the missing edge."""
    ns = 1e-9
    first = 0.5 * ns
    ref = [first]
    fb = [first]
    for index, phase in enumerate(sweep_ns):
        at = first + (index + 1) * PERIOD
        ref.append(at)
        fb.append(at + phase * ns)
    lone_ref = first + (len(sweep_ns) + 1) * PERIOD
    ref += [lone_ref, lone_ref + PERIOD]
    fb += [lone_ref + PERIOD + 0.5 * ns]
    lone_fb = lone_ref + 2 * PERIOD
    fb += [lone_fb + 0.5 * ns, lone_fb + PERIOD + 0.5 * ns]
    ref += [lone_fb + PERIOD + 1.0 * ns]
    stop = lone_fb + 2 * PERIOD
    name = _tag("sweep", vctrl, corner, temp, vdd)
    wave = _simulate(name, ref, fb, stop, vctrl, 2e-12, corner, temp, vdd, folder)
    level = supply(corner, vdd) / 2
    charges = []
    for index, phase in enumerate(sweep_ns):
        at = first + (index + 1) * PERIOD
        charges.append(_charge(wave, at + min(phase, 0) * ns - 0.3 * ns, at + max(phase, 0) * ns + 0.6 * ns))
    up_held = _high(wave, "v(up)", lone_ref + 0.2 * ns, lone_ref + PERIOD + 0.5 * ns, level)
    dn_held = _high(wave, "v(dn)", lone_fb + 0.7 * ns, lone_fb + PERIOD + 0.9 * ns, level)
    return {"phase": np.array(sweep_ns) * ns, "charge": np.array(charges), "up_held": up_held, "dn_held": dn_held}


def mismatch_pct(up, dn):
    """Up/down mismatch in % of their mean."""
    if not (np.isfinite(up) and np.isfinite(dn) and up > 0 and dn > 0):
        raise BenchError(f"pump currents must be positive (up {up:.3e}, dn {dn:.3e})")
    return 200 * (up - dn) / (up + dn)


def detector_gain(phase, charge, icp):
    """Charge per cycle over icp times phase error, each nonzero phase error."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if phase.shape != charge.shape or not phase.size or np.any(phase == 0) or not icp > 0 or \
            not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge)) and np.isfinite(icp)):
        raise BenchError("detector gain needs matching finite, nonzero phase errors and a positive pump current")
    return charge / (icp * phase)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss or ff (default: SIGNOFF_CORNER, else tt)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    parser.add_argument("--quick", action="store_true", help="the lock voltage only, no phase sweep")
    args = parser.parse_args(argv)
    where = dict(corner=args.corner, temp=args.temp, vdd=args.vdd)

    for end in TEMPERATURE_ENDS:
        held = enable_check(corner=args.corner, temp=end, vdd=args.vdd)
        tag = f"{end:g}c".replace("-", "m")
        print(f"idle_up_max_mv_{tag} = {held['up'] * 1e3:.2f}")
        print(f"idle_dn_max_mv_{tag} = {held['dn'] * 1e3:.2f}")
        print(f"idle_upb_min_mv_{tag} = {held['upb'] * 1e3:.2f}")
        print(f"idle_dnb_min_mv_{tag} = {held['dnb'] * 1e3:.2f}")
        print(f"idle_charge_fc_{tag} = {held['charge'] * 1e15:.4f}")
        print(f"enabled_up_width_ps_{tag} = {min(held['up_widths']) * 1e12:.1f}")

    volts = (LOCK_VCTRL,) if args.quick else WINDOW
    currents = {volt: pump_currents(volt, **where) for volt in volts}
    mismatch = {volt: mismatch_pct(currents[volt]["up"], currents[volt]["dn"]) for volt in volts}
    worst = max(volts, key=lambda volt: abs(mismatch[volt]))
    for volt in volts:
        tag = f"{round(volt * 1000)}mv"
        print(f"icp_up_{tag}_ua = {currents[volt]['up'] * 1e6:.2f}")
        print(f"icp_dn_{tag}_ua = {currents[volt]['dn'] * 1e6:.2f}")
        print(f"icp_mismatch_{tag}_pct = {mismatch[volt]:.3f}")
    lock = currents[LOCK_VCTRL]
    icp = (lock["up"] + lock["dn"]) / 2
    print(f"icp_up_ua = {lock['up'] * 1e6:.2f}")
    print(f"icp_dn_ua = {lock['dn'] * 1e6:.2f}")
    print(f"icp_mismatch_pct = {abs(mismatch[worst]):.3f}")
    print(f"icp_mismatch_worst_vctrl_v = {worst:g}")
    print(f"leakage_na = {max(abs(currents[volt]['leak']) for volt in volts) * 1e9:.3f}")

    zero = zero_phase(**where)
    print(f"reset_pulse_ps = {min(zero['reset_up'], zero['reset_dn']) * 1e12:.1f}")
    print(f"reset_up_ps = {zero['reset_up'] * 1e12:.1f}")
    print(f"reset_dn_ps = {zero['reset_dn'] * 1e12:.1f}")
    print(f"skew_up_ps = {zero['skew_up'] * 1e12:.2f}")
    print(f"skew_dn_ps = {zero['skew_dn'] * 1e12:.2f}")
    print(f"net_charge_fc = {zero['charge'] * 1e15:.3f}")
    # positive: net up charge at zero phase error, so the loop settles with FB ahead of REF
    print(f"offset_ps = {zero['charge'] / icp * 1e12:.2f}")
    print(f"power_uw = {zero['power'] * 1e6:.1f}")
    if args.quick:
        return

    sweep = transfer(**where)
    net = sweep["charge"] - zero["charge"]
    gain = detector_gain(sweep["phase"], net, icp)
    small = np.isclose(np.abs(sweep["phase"]), DEADZONE_STEP)
    print(f"detector_gain_min = {gain.min():.3f}")
    print(f"detector_gain_max = {gain.max():.3f}")
    print(f"detector_gain_5ps = {gain[small].mean():.3f}")
    print(f"detector_sign_errors = {np.count_nonzero(np.sign(net) != np.sign(sweep['phase']))}")
    print(f"missing_fb_up_held = {int(sweep['up_held'])}")
    print(f"missing_ref_dn_held = {int(sweep['dn_held'])}")
    print(f"reruns = {len(RERUNS)}{' (' + ', '.join(RERUNS) + ')' if RERUNS else ''}")


if __name__ == "__main__":
    main(sys.argv[1:])
