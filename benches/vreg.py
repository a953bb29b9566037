"""Regulator and bias bench: tuning gain k, tuning bandwidth, supply rejection, noise, VSET and Ib.

Ring decks (folder ring), nearly all of the bench's CPU: at each temperature the band search (lock_band),
the ring's line (ring_points), its capacitance (triangle, 18 ns) and the rejection through the running
ring (ripple, 30 ns: 4 ns to settle, the ripple's onset, then 1.2 periods of 50 MHz fitted from 2 ns after
it). They load the ring as vco.ring_circuit does, with div16 cut after its second stage (vco.DIVIDER_CUT,
checked there against the whole divider). The band search starts from the band last found (the other
temperature end), else GUESS_BAND, steps on the period taken as linear in the code and walks to the pair
that straddles 4 GHz: the pair a bisection finds, without the end bands (band 31 ran twice where it shows
too few edges). The bias sweep's operating points take the ring's line at the corner's own temperature,
without the capacitance they do not see: at ss and ff that is the line of one of the two ends already run,
at tt one more band search and ring_points deck and no triangle deck.
Checked once at tt with --ends, old and new side by side on the loaded machine (signoff sim, 2026-12-23):
every printed figure equal to its last digit (psr_50mhz_ring_db -49.05 and -42.36 dB, tune_bw_mhz 868.7
and 407.8, the bias points), 7.84 to 5.62 ngspice CPU-minutes (45 to 35 runs; ripple decks 266.8 to
228.0 s, triangle decks 118.9 to 62.2 s). At ss (signoff sim, the same day, a loaded machine) every
printed figure and note equals the CI run of b36a4b7's; 5.78 CPU-minutes against that run's 8.10 (31
runs against 48).
Ripple deck 44 to 30 ns and the search from a guess: checked at tt with --ends against the CI run of
4a71c75 (design run, schematic, 2026-12-24; tolerance 0.2 dB on psr_50mhz_ring_db, every other printed
figure equal): psr_50mhz_ring_db -48.91 / -42.35 dB against -49.05 / -42.36, every other figure and the
bands (8, 7; 7 at 25 C) equal; ripple decks 28.8 / 27.3 to 19.7 / 18.6 M device evaluations (361 FinFETs
x 79866 / 75499 to 54681 / 51596 iterations), search decks 13 to 7 (about 8.9 to 4.3 M); 393 to 304
CPU-s (35 to 29 runs). The cold end's 0.14 dB is the onset left out of the fit: the old 44 ns record
fitted from 6 ns reads +0.16 dB; on the CI run's 125 C records the new fit moves tt, ss and ff by
+0.01, +0.01 and +0.05 dB. Not taken: the triangle's ramps 8 to 4 ns (tt, 125 C: 1.154 to 0.854 pF,
the capacitance depends on the ramp), its lead 2 to 1.2 ns (0.725 to 0.743 pF in band 7 at -40 C, 1.153 to
1.167 at 125 C, tt), and the ripple fit from the onset over 1.5 periods (-0.08 to -0.13 dB).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zebra import measure, spice  # noqa: E402

import vco  # noqa: E402

FOLDER = spice.run_folder("vreg")
CELLS = ["ibias", "vreg"]
VMID = 0.35
WINDOW = (0.2, 0.5)

# the ring's tuning input is driven by the filter: 1 kOhm stands for its output resistance
CIRCUIT = """vsup vddl 0 dc {{vdd}} ac {supply_ac}
vtsrc vtsrc 0 dc {vtune} ac {tune_ac}
rtsrc vtsrc vtune 1k
xbias ibn0 ibn1 ibn2 ibn3 vset vddl 0 ibias
xreg vtune vset vring ibn0 vddl 0 vreg
{load}
* bias outputs not used here: a diode load each, as in the pump
np1 ibn1 ibn1 vddl vddl pmos_slvt l=40n nfin=8
np2 ibn2 ibn2 vddl vddl pmos_slvt l=40n nfin=8
va3 vddl a3 0
np3 ibn3 ibn3 a3 a3 pmos_slvt l=40n nfin=8
"""
RING_POINTS = (0.445, 0.485)
RING_AT = 0.465
TRIANGLE = (0.445, 0.485, 8e-9)
RIPPLE = (10e-3, 50e6)
# the ripple fit starts this long after the sine's onset: VRING takes about 1.5 ns to catch up with its
# steady ripple (tt, cycle means of the CI run of 4a71c75)
ONSET = 2e-9
# the band search's first deck: the band last found in this process (another temperature end), else
# GUESS_BAND (tt's); the next from the period taken as P0 (1 + PERIOD_RATE code), PERIOD_RATE 0.059-0.084
# a code at ff, tt and ss (the CI run of 4a71c75, VRING 0.465 V), then secant steps on measured periods
GUESS_BAND = 8
PERIOD_RATE = 0.07
_FOUND = []
_LOADS = {}
_LINES = {}


def ring_load_from(points, capacitance, at):
    """The ring's line I = current + conductance (V - at), from (VRING, current) points in rising order;
    capacitance None gives a load for operating points only (ring_load_text writes no capacitor)."""
    points = [(float(v), float(i)) for v, i in points]
    dc_only = capacitance is None
    if len(points) < 2 or not np.all(np.isfinite(points)) or not (dc_only or np.isfinite(capacitance)):
        raise ValueError("a ring load needs two or more finite points and a capacitance")
    volts, amps = np.array(points).T
    if np.any(np.diff(volts) <= 0):
        raise ValueError("ring points must rise in VRING")
    conductance, offset = np.polyfit(volts, amps, 1)
    if conductance <= 0 or not (dc_only or capacitance > 0):
        raise ValueError("the ring's current must rise with VRING and its capacitance be positive")
    if dc_only:
        return {"conductance": float(conductance), "current": float(offset + conductance * at), "at": at,
                "capacitance": None}
    return {"conductance": float(conductance), "current": float(offset + conductance * at), "at": at,
            "capacitance": float(capacitance)}


def ring_load_text(load):
    """The fitted ring as deck lines: a noiseless conductance, a current and the capacitance on VRING."""
    text = (f"* ring stand-in for ac and noise: fitted to the running ring at its lock band\n"
            f"gring_standin vring 0 vring 0 {load['conductance']:.6g}\n"
            f"iring_standin vring 0 dc {load['current'] - load['conductance'] * load['at']:.6g}\n")
    if load["capacitance"] is None:
        return text + "* no capacitance: this stand-in serves operating points only\n"
    return text + f"cring_standin vring 0 {load['capacitance']:.6g}\n"


def capacitance_from_sweeps(v_up, i_up, v_down, i_down, slope, at):
    """Capacitance from the ring's cycle-mean current on a rising and a falling VRING ramp of the same
    slope (V/s): the two lines differ by 2 C slope at the same VRING."""
    rise = np.polyfit(np.asarray(v_up, dtype=float), np.asarray(i_up, dtype=float), 1)
    fall = np.polyfit(np.asarray(v_down, dtype=float), np.asarray(i_down, dtype=float), 1)
    capacitance = (np.polyval(rise, at) - np.polyval(fall, at)) / (2 * slope)
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise ValueError(f"the ring's capacitance comes out {capacitance:.3g} F")
    return float(capacitance)


def lock_band(temp=None, folder=FOLDER):
    """The band whose frequency at VRING = RING_AT (from a source) lies nearest 4 GHz, of the adjacent pair
    that straddles 4 GHz (the pair a bisection of the 32 bands finds, for a frequency that falls as the
    code rises): a first guess (_FOUND, else GUESS_BAND), steps on the period taken as linear in the code
    (next_band), then a walk of one code at a time to the pair. Hazard: 4 GHz beyond band 0 or band 31
    raises; the runs go below folder."""
    folder = Path(folder) / "ring"
    cache = {}

    def frequency(band):
        if not 0 <= band < vco.BANDS:
            raise spice.SimulationError("4 GHz lies outside the bands at the regulator's VRING")
        if band not in cache:
            cache[band] = vco.sweep(band, [RING_AT], folder, False, temp, f"search{band:02d}")[0]["f_ghz"]
        return cache[band]

    code = _FOUND[-1] if _FOUND else GUESS_BAND
    frequency(code)
    while True:
        guess = next_band(cache, code)
        if guess in cache:
            break
        frequency(guess)
        code = guess
    if frequency(code) > vco.TARGET_GHZ:
        while frequency(code + 1) > vco.TARGET_GHZ:
            code += 1
        faster, slower = code, code + 1
    else:
        while not frequency(code - 1) > vco.TARGET_GHZ:
            code -= 1
        faster, slower = code - 1, code
    band = min((faster, slower), key=lambda band: abs(frequency(band) - vco.TARGET_GHZ))
    _FOUND.append(band)
    return band


def next_band(measured, last):
    """The band whose period lies nearest 4 GHz's, from {band: GHz} measured: on the line through last and
    the measured band nearest it (both with a frequency), else through last with the period taken as
    P0 (1 + PERIOD_RATE code); last without a frequency (too slow to show edges) gives half its code."""
    if not measured.get(last, 0) > 0:
        return last // 2
    others = [band for band, ghz in measured.items() if band != last and ghz > 0]
    period = 1 / measured[last]
    if others:
        other = min(others, key=lambda band: abs(band - last))
        rate = (1 / measured[other] - period) / (other - last)
    else:
        rate = period * PERIOD_RATE / (1 + PERIOD_RATE * last)
    if not np.isfinite(rate) or rate <= 0:
        return last + (1 if measured[last] > vco.TARGET_GHZ else -1)
    return int(np.clip(round(last + (1 / vco.TARGET_GHZ - period) / rate), 0, vco.BANDS - 1))


def ring_line(corner=None, temp=None, folder=FOLDER):
    """The running ring at its lock band as a dc load: its band, its current and dI/dVRING at RING_AT (VRING
    from a source). Kept by corner and temperature, the corner's own temperature under either name."""
    key = _load_key(corner, temp)
    if key not in _LINES:
        band = lock_band(temp, folder)
        points = vco.sweep(band, list(RING_POINTS), Path(folder) / "ring", False, temp, "ring_points")
        if any(point["f_ghz"] <= 0 for point in points):
            raise spice.SimulationError(f"the ring stops in band {band} near {RING_AT} V")
        _LINES[key] = (band, points)
    return _LINES[key]


def _load_key(corner, temp):
    """(corner, temperature): no temperature is the corner's own, whose decks equal those run at it."""
    name = spice.corner_name() if corner is None else corner
    if temp is None:
        temp = spice.corner_value("temp") if name == spice.corner_name() else spice.corner(name)["temp"]
    return name, float(temp)


def dc_load_text(corner=None, temp=None, folder=FOLDER):
    """The ring stand-in for operating points only: the fitted line (ring_line) without the capacitance,
    which an operating point does not see, so no triangle deck; the full load where ring_load has run."""
    key = _load_key(corner, temp)
    if key in _LOADS:
        return ring_load_text(_LOADS[key])
    _, points = ring_line(corner, temp, folder)
    return ring_load_text(ring_load_from([(p["vring_v"], p["current_ma"] * 1e-3) for p in points], None, RING_AT))


def ring_load(corner=None, temp=None, folder=FOLDER):
    """The running ring at its lock band, as the regulator sees it: current and dI/dVRING at RING_AT
    (VRING from a source, ring_line), and its capacitance on VRING from a triangle sweep of VRING."""
    key = _load_key(corner, temp)
    if key in _LOADS:
        return _LOADS[key]
    band, points = ring_line(corner, temp, folder)
    folder = Path(folder) / "ring"
    low, high, ramp = TRIANGLE
    body = vco.temperature_line(temp) + vco.ring_circuit(band, False, whole_divider=False)
    body += f"vtuning vring_drive 0 pwl(0 {low} 2n {low} {2e-9 + ramp:.4g} {high} {2e-9 + 2 * ramp:.4g} {low})\n"
    body += "vstart start_drive 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)\n"
    body += f""".tran {vco.MAX_STEP} {2e-9 + 2 * ramp:.4g}
.control
run
write triangle.raw v(ph0) v(vring) i(vammeter)
echo zebra_run_complete
.endc
"""
    vco.simulate(body, folder, "triangle", vco.cells(False))
    data = spice.read_raw(folder / "triangle.raw")
    edges = measure.crossings(data["time"], data["v(ph0)"], RING_AT / 2, "rise")
    centres, volts = vco.cycle_means(data["time"], data["v(vring)"], edges)
    _, amps = vco.cycle_means(data["time"], data["i(vammeter)"], edges)
    up = (centres > 2.5e-9) & (centres < 2e-9 + ramp - 0.5e-9)
    down = (centres > 2e-9 + ramp + 0.5e-9) & (centres < 2e-9 + 2 * ramp - 0.5e-9)
    capacitance = capacitance_from_sweeps(volts[up], amps[up], volts[down], amps[down], (high - low) / ramp, RING_AT)
    load = ring_load_from([(p["vring_v"], p["current_ma"] * 1e-3) for p in points], capacitance, RING_AT)
    load.update(band=band, f_ghz=float(np.interp(RING_AT, [p["vring_v"] for p in points], [p["f_ghz"] for p in points])))
    _LOADS[key] = load
    return load


def circuit(vtune=VMID, supply_ac=0, tune_ac=0, load=None, corner=None, temp=None, folder=FOLDER):
    """The regulator with ibias, loaded by the ring's fitted line at the corner (or the load lines given)."""
    if load is None:
        load = ring_load_text(ring_load(corner, temp, folder))
    return CIRCUIT.format(vtune=vtune, supply_ac=supply_ac, tune_ac=tune_ac, load=load)


def _run(body, name, corner, folder=FOLDER):
    spice.run(body, folder, name, corner, cells=CELLS)
    return spice.read_raw(Path(folder) / f"{name}.raw")


def tuning_curve(corner=None, temp=None, step=0.01, folder=FOLDER):
    """VRING against VTUNE over 0.15-0.55 V with the ring stand-in as load: VTUNE, VRING, supply current,
    VSET, Ib and VMID by name."""
    body = circuit(corner=corner, temp=temp, folder=folder) + (f".temp {temp}\n" if temp is not None else "") + f"""
.control
dc vtsrc 0.15 0.55 {step}
let isup = -i(vsup)
write tune.raw v(vtune) v(vring) isup v(vset) i(va3) v(xreg.vmid) v(xreg.dp)
echo zebra_run_complete
.endc
"""
    data = _run(body, "tune", corner, folder)
    return data


def slope(x, y, at):
    """dy/dx at x = at: the slope of the parabola through the three points nearest at, which at a point
    of an even sweep is the central difference of its two neighbours."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("a slope needs three or more points and as many values as points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
        raise ValueError("a slope needs finite values on a rising sweep")
    if not x[0] < at < x[-1]:
        raise ValueError(f"{at} lies outside the sweep")
    middle = int(np.clip(np.argmin(np.abs(x - at)), 1, x.size - 2))
    (x0, x1, x2), (y0, y1, y2) = x[middle - 1:middle + 2], y[middle - 1:middle + 2]
    return float(y0 * (2 * at - x1 - x2) / ((x0 - x1) * (x0 - x2))
                 + y1 * (2 * at - x0 - x2) / ((x1 - x0) * (x1 - x2))
                 + y2 * (2 * at - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def bias_current(corner=None, temp=None, folder=FOLDER):
    """ibias's own supply current with its four outputs loaded."""
    body = """vsup vddl 0 {vdd}
xbias ibn0 ibn1 ibn2 ibn3 vset vddl 0 ibias
np0 ibn0 ibn0 vddl vddl pmos_slvt l=40n nfin=8
np1 ibn1 ibn1 vddl vddl pmos_slvt l=40n nfin=8
np2 ibn2 ibn2 vddl vddl pmos_slvt l=40n nfin=8
np3 ibn3 ibn3 vddl vddl pmos_slvt l=40n nfin=8
""" + (f".temp {temp}\n" if temp is not None else "") + """
.control
op
echo bias_supply $&i(vsup)
echo zebra_run_complete
.endc
"""
    log = spice.run(body, folder, "bias_supply", corner, cells=["ibias"])
    values = [float(line.split()[1]) for line in log.splitlines() if line.startswith("bias_supply ")]
    if len(values) != 1:
        raise spice.SimulationError("bias supply current missing from the log")
    return -values[0]


def bias_startup(corner=None, temp=None, folder=FOLDER):
    """Ib 3 us after the supply ramps from 0 in 1 us: the reference must leave its zero-current state."""
    body = """vsup vddl 0 pwl(0 0 1u {vdd})
xbias ibn0 ibn1 ibn2 ibn3 vset vddl 0 ibias
np0 ibn0 ibn0 vddl vddl pmos_slvt l=40n nfin=8
np1 ibn1 ibn1 vddl vddl pmos_slvt l=40n nfin=8
np2 ibn2 ibn2 vddl vddl pmos_slvt l=40n nfin=8
va3 vddl a3 0
np3 ibn3 ibn3 a3 a3 pmos_slvt l=40n nfin=8
""" + (f".temp {temp}\n" if temp is not None else "") + """
.control
tran 5n 4u 0 10n uic
write startup.raw i(va3)
echo zebra_run_complete
.endc
"""
    spice.run(body, folder, "startup", corner, cells=["ibias"])
    data = spice.read_raw(Path(folder) / "startup.raw")
    return float(np.interp(4e-6, data["time"], data["i(va3)"]))


def ac_response(source, corner=None, temp=None, folder=FOLDER):
    """Small-signal VRING from the supply or from VTUNE, 1 MHz to 10 GHz; returns (freq, complex gain)."""
    kwargs = {"supply_ac": 1} if source == "supply" else {"tune_ac": 1}
    body = circuit(corner=corner, temp=temp, folder=folder, **kwargs) + (f".temp {temp}\n" if temp is not None else "") + f"""
.control
ac dec 40 1e5 1e10
write ac_{source}.raw v(vring) v(vtune)
echo zebra_run_complete
.endc
"""
    data = _run(body, f"ac_{source}", corner, folder)
    freq = np.real(data["frequency"])
    gain = data["v(vring)"] / (data["v(vtune)"] if source == "tune" else 1.0)
    return freq, gain


def _response(freq, gain):
    """A frequency response as arrays; a short, garbled or unordered one raises."""
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise ValueError("a response needs two or more frequencies and as many gains")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("a response needs finite gains on a rising grid of positive frequencies")
    return freq, gain


def bandwidth(freq, gain):
    """-3 dB frequency of |gain| relative to its value at the lowest frequency."""
    freq, gain = _response(freq, gain)
    if gain[0] == 0:
        raise ValueError("the response is zero at its lowest frequency")
    magnitude = np.abs(gain) / np.abs(gain[0])
    below = np.nonzero(magnitude < 10 ** (-3 / 20))[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB")
    index = below[0]
    share = (magnitude[index - 1] - 10 ** (-3 / 20)) / (magnitude[index - 1] - magnitude[index])
    return float(freq[index - 1] + share * (freq[index] - freq[index - 1]))


def at_frequency(freq, gain, f):
    """The complex gain at f, interpolated in log frequency; f outside the sweep raises."""
    freq, gain = _response(freq, gain)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.4g} Hz lies outside the sweep {freq[0]:.4g}-{freq[-1]:.4g} Hz")
    return complex(np.interp(np.log(f), np.log(freq), np.real(gain))
                   + 1j * np.interp(np.log(f), np.log(freq), np.imag(gain)))


def output_noise(corner=None, temp=None, folder=FOLDER):
    """Noise density at VRING (V/sqrt(Hz)) from 1 to 100 MHz; returns (freq, density)."""
    body = circuit(corner=corner, temp=temp, folder=folder) + (f".temp {temp}\n" if temp is not None else "") + """
.control
noise v(vring) vtsrc dec 10 1e6 1e8
setplot noise1
write noise.raw onoise_spectrum
echo zebra_run_complete
.endc
"""
    data = _run(body, "noise", corner, folder)
    return np.real(data["frequency"]), np.abs(data["onoise_spectrum"])


def bias_points(corner=None, temps=(-40, 125), supplies=(0.665, 0.735), folder=FOLDER):
    """VSET and Ib (through a diode load on IBN3) at each temperature and supply; returns rows."""
    lines = []
    for temp in temps:
        for supply in supplies:
            lines += [f"option temp={temp}", f"alter vsup = {supply}", "op",
                      f"echo bias_point {temp} {supply} $&v(vset) $&i(va3)"]
    # an operating point: the ring's line at the corner's temperature, no triangle deck for its capacitance
    body = circuit(load=dc_load_text(corner, None, folder), corner=corner, folder=folder)
    body += "\n.control\n" + "\n".join(lines) + "\necho zebra_run_complete\n.endc\n"
    log = spice.run(body, folder, "bias", corner, cells=CELLS)
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["bias_point"]:
            rows.append((float(words[1]), float(words[2]), float(words[3]), float(words[4])))
    if len(rows) != len(temps) * len(supplies):
        raise spice.SimulationError("bias points missing from the log")
    return rows


def header_points(corner=None, temp=None, step=0.5e-3, folder=FOLDER):
    """The header at the window's ends and at VMID: gate below VDDL, drain-to-source voltage and its
    gain gm/gds; and the load regulation at VMID from a step of the ring stand-in's current."""
    rows = []
    lines = []
    for vtune in (WINDOW[0], VMID, WINDOW[1]):
        lines += [f"alter vtsrc dc = {vtune}", "op",
                  f"echo header {vtune} $&v(vddl) $&v(xreg.dp) $&v(vring) $&@n.xreg.nph[gm] $&@n.xreg.nph[gds]"]
    lines += [f"alter vtsrc dc = {VMID}", f"alter iring_standin dc = {{{{current}}}}", "op",
              "echo stepped $&v(vring)"]
    load = ring_load(corner, temp, folder)
    base = load["current"] - load["conductance"] * load["at"]
    control = "\n".join(lines).replace("{{current}}", f"{base + step:.6g}")
    body = circuit(corner=corner, temp=temp, folder=folder) + (f".temp {temp}\n" if temp is not None else "")
    body += "\n.control\n" + control + "\necho zebra_run_complete\n.endc\n"
    log = spice.run(body, folder, "header", corner, cells=CELLS)
    stepped = None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["header"] and len(words) == 7:
            vtune, vddl, gate, vring, gm, gds = (float(word) for word in words[1:])
            rows.append({"vtune": vtune, "gate_below_vddl": vddl - gate, "vsd": vddl - vring,
                         "gain": gm / gds, "vring": vring})
        elif words[:1] == ["stepped"] and len(words) == 2:
            stepped = float(words[1])
    if len(rows) != 3 or stepped is None:
        raise spice.SimulationError("header points missing from the log")
    regulation = (rows[1]["vring"] - stepped) / step
    return rows, regulation


def sine_fit(time_axis, value, frequency):
    """Amplitude of the frequency component of value, fitted with an offset and a linear drift."""
    time_axis, value = np.asarray(time_axis, dtype=float), np.asarray(value, dtype=float)
    if time_axis.shape != value.shape or time_axis.size < 8 or not np.all(np.isfinite(value)):
        raise ValueError("a sine fit needs eight or more finite points")
    if (time_axis[-1] - time_axis[0]) * frequency < 1:
        raise ValueError("a sine fit needs one whole period or more")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.ones_like(time_axis), time_axis - time_axis[0],
                             np.sin(omega * time_axis), np.cos(omega * time_axis)])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def ring_rejection(corner=None, temp=None, periods=1.2, settle=4e-9, folder=FOLDER):
    """VDDL to VRING at RIPPLE's frequency with the running ring at its lock band through vreg and
    ibias, VTUNE at VMID: a transient with RIPPLE's sine on VDDL from settle on, VRING's cycle means
    fitted over periods of it from ONSET after the sine's start. Hazard: a fit that takes in the onset
    carries VRING's catch-up to its steady ripple (0.03-0.15 dB)."""
    amplitude, frequency = RIPPLE
    band = ring_load(corner, temp, folder)["band"]
    start = settle + ONSET
    stop = start + periods / frequency
    body = vco.temperature_line(temp) + vco.ring_circuit(band, True, whole_divider=False).replace(
        "vddl vddl 0 {vdd}", f"vddl vddl 0 dc {{vdd}} sin({{vdd}} {amplitude:g} {frequency:g} {settle:g} 0)")
    body += f"vtuning vtune_drive 0 {VMID}\n"
    body += "vstart start_drive 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)\n"
    body += f""".tran {vco.MAX_STEP} {stop:.4g}
.control
run
write ripple.raw v(ph0) v(vring)
echo zebra_run_complete
.endc
"""
    folder = Path(folder) / "ring"
    vco.simulate(body, folder, "ripple", ["vco_stage", "buf"] + CELLS)
    data = spice.read_raw(folder / "ripple.raw")
    late = data["time"] > settle
    edges = measure.crossings(data["time"], data["v(ph0)"], float(np.mean(data["v(vring)"][late])) / 2, "rise")
    centres, means = vco.cycle_means(data["time"], data["v(vring)"], edges)
    keep = centres > start
    return sine_fit(centres[keep], means[keep], frequency) / amplitude


def figures(corner, temp, folder=FOLDER):
    """Every figure of the regulator at one temperature (None: the corner's), with the ring as its
    load: (figures by name, comment lines)."""
    notes, values = [], {}
    data = tuning_curve(corner, temp, folder=folder)
    vtune, vring = data["v(vtune)"], data["v(vring)"]
    at_mid = int(np.argmin(np.abs(vtune - VMID)))
    load = ring_load(corner, temp, folder)
    notes.append(f"load: ring stand-in fitted to the running ring, band {load['band']} ({load['f_ghz']:.3f} GHz "
                 f"at {load['at']:g} V from a source): {load['current'] * 1e3:.3f} mA, dI/dVRING "
                 f"{load['conductance'] * 1e3:.2f} mS, {load['capacitance'] * 1e12:.3f} pF on VRING")
    values["vring_at_vmid_v"] = float(np.interp(VMID, vtune, vring))
    values["k_eff_mid"] = slope(vtune, vring, VMID)
    values["k_eff_low"] = slope(vtune, vring, WINDOW[0])
    values["k_eff_high"] = slope(vtune, vring, WINDOW[1])
    values["vring_low_v"] = float(np.interp(WINDOW[0], vtune, vring))
    values["vring_high_v"] = float(np.interp(WINDOW[1], vtune, vring))
    supply = data["i(isup)"][at_mid]
    ring = load["current"] + load["conductance"] * (vring[at_mid] - load["at"])
    values["ring_current_ma"] = ring * 1e3
    values["amplifier_current_ma"] = (supply - ring - bias_current(corner, temp, folder)) * 1e3
    values["vset_v"] = float(data["v(vset)"][at_mid])
    values["vmid_v"] = float(data["v(xreg.vmid)"][at_mid])

    freq, gain = ac_response("tune", corner, temp, folder)
    values["tune_bw_mhz"] = bandwidth(freq, gain) / 1e6
    values["tune_peaking_db"] = float(20 * np.log10(np.max(np.abs(gain)) / np.abs(gain[0])))
    freq, gain = ac_response("supply", corner, temp, folder)
    values["psr_50mhz_db"] = float(20 * np.log10(abs(at_frequency(freq, gain, 50e6))))
    values["psr_worst_db"] = float(20 * np.log10(np.max(np.abs(gain))))
    values["psr_50mhz_ring_db"] = float(20 * np.log10(ring_rejection(corner, temp, folder=folder)))

    rows, regulation = header_points(corner, temp, folder=folder)
    for row in rows:
        notes.append(f"header at VTUNE {row['vtune']:.2f} V: gate {row['gate_below_vddl']:.3f} V below VDDL, "
                     f"VSD {row['vsd']:.3f} V, gm/gds {row['gain']:.2f}")
    values["header_gate_margin_v"] = min(row["gate_below_vddl"] for row in rows) - 0.2
    values["header_vsd_min_v"] = min(row["vsd"] for row in rows)
    values["header_gain_min"] = min(row["gain"] for row in rows)
    values["load_regulation_ohm"] = regulation

    freq, density = output_noise(corner, temp, folder)
    band = (freq >= 1e6) & (freq <= 1e8)
    values["noise_max_nv"] = float(np.max(density[band]) * 1e9)
    values["bias_startup_ua"] = bias_startup(corner, temp, folder) * 1e6
    return values, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, help="temperature instead of the corner's")
    parser.add_argument("--ends", action="store_true", help="run at -40 and 125 C, figures named _cold and _hot")
    parser.add_argument("--no-bias-sweep", action="store_true")
    args = parser.parse_args()
    corner = spice.corner_name()
    runs = [(-40.0, "_cold"), (125.0, "_hot")] if args.ends else [(args.temp, "")]
    for temp, suffix in runs:
        values, notes = figures(corner, temp)
        shown = temp if temp is not None else spice.corner_value("temp")
        print(f"# corner {corner}, {shown:g} C")
        for note in notes:
            print(f"# {note}")
        for name, value in values.items():
            print(f"{name}{suffix} = {value:.4g}")

    if not args.no_bias_sweep:
        for temp, supply, vset, ib in bias_points(corner):
            print(f"# bias at {temp:g} C, {supply:.3f} V: VSET {vset:.4f} V, Ib {ib * 1e6:.3f} uA")


if __name__ == "__main__":
    main()
