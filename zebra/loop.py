"""Phase-domain model of the charge-pump loop: open-loop gain, margin, bandwidth, step response and lock."""
import bisect
import json
import math
import re
import sys
from dataclasses import MISSING, dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

LOCK_WINDOW = 20e-12
LOCK_CYCLES = 16
SPREAD = (0.8, 1.2)
PRESET_TOLERANCE = 1e-3
# at large signal (a control table) the time-domain loop takes the pump currents and the VCO's gain
# afresh at every event and at least this many times a reference period
REFRESH_STEPS = 16
RTL = Path(__file__).resolve().parent.parent / "rtl"
# REF edges of the preset-band command beyond the sequencer's PRESET_CYCLES: the edge that samples the
# CONTROL write sets restart (registers); the next puts the sequencer in SETTLE with the preset band,
# PRESET high and its wait at PRESET_CYCLES, which that many edges count to zero; the next sets CP_EN
COMMAND_EDGES = 2
# the edges from the command to PRESET's rise and the band's change (the same edge)
PRESET_EDGES = 1


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Measured block figures in SI units; R and C already carry the corner's rfac and cfac, and
    regulator_pole may be inf for none."""
    i_up: float
    i_dn: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    kvco: float
    divider_delay: float
    regulator_pole: float
    reset_pulse: float
    n: int = 16
    fref: float = 250e6

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise LoopError(f"{field.name} must be a number, not {value!r}")
        positive = ("i_up", "i_dn", "r1", "c1", "kvco", "regulator_pole", "fref")
        for name in positive:
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("c2", "r3", "c3", "divider_delay", "reset_pulse"):
            if not getattr(self, name) >= 0:
                raise LoopError(f"{name} cannot be negative ({getattr(self, name)})")
        for field in fields(self):
            if field.name != "regulator_pole" and math.isinf(getattr(self, field.name)):
                raise LoopError(f"{field.name} must be finite")
        if self.n != int(self.n) or self.n < 1:
            raise LoopError(f"n must be a whole number of one or more, not {self.n}")

    @property
    def tref(self):
        return 1 / self.fref

    @property
    def f_out(self):
        return self.n * self.fref


def as_loop(params):
    """A Loop from a Loop or a mapping of its fields; a missing or unknown name raises."""
    if isinstance(params, Loop):
        return params
    names = {field.name for field in fields(Loop)}
    required = {field.name for field in fields(Loop) if field.default is MISSING}
    missing = sorted(required - set(params))
    unknown = sorted(set(params) - names)
    if missing or unknown:
        raise LoopError(f"loop parameters: missing {missing or 'none'}, unknown {unknown or 'none'}")
    return Loop(**params)


# frequency domain

def pump_gain(loop):
    """Mean of the up and down currents (A); the detector and pump give this over 2*pi A/rad."""
    return (loop.i_up + loop.i_dn) / 2


def filter_impedance(loop, s):
    """VTUNE per pump current: C1-R1 zero and C2 at VCTRL, loaded by the R3-C3 third pole."""
    third = 1 + s * loop.r3 * loop.c3
    admittance = s * loop.c2 + s * loop.c1 / (1 + s * loop.r1 * loop.c1) + s * loop.c3 / third
    return 1 / (admittance * third)


def regulator_response(loop, s):
    return 1 / (1 + s / (2 * math.pi * loop.regulator_pole))


def loop_delay(loop, s, sampling=True):
    """Half a reference period for the sampling detector, plus the divider's delay."""
    delay = loop.divider_delay + (loop.tref / 2 if sampling else 0)
    return np.exp(-s * delay)


def open_loop(params, f, sampling=True):
    """G(f) = Icp Z(s) Hreg(s) Kvco / (N s) e^(-s(T/2 + tdiv)), with Kvco in Hz/V."""
    loop = as_loop(params)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (pump_gain(loop) * filter_impedance(loop, s) * regulator_response(loop, s) * loop.kvco
            / (loop.n * s) * loop_delay(loop, s, sampling))


def _grid(loop, points=2000):
    return np.logspace(math.log10(loop.fref) - 7, math.log10(loop.fref / 2), points)


def crossover(params, sampling=True):
    """Highest frequency at which |G| falls through 1 (Hz)."""
    loop = as_loop(params)
    grid = _grid(loop)
    level = np.log(np.abs(open_loop(loop, grid, sampling)))
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if level[0] <= 0 or not falls.size:
        raise LoopError("open-loop gain does not cross unity below half the reference frequency")
    index = falls[-1]
    return brentq(lambda f: math.log(abs(open_loop(loop, f, sampling))), grid[index], grid[index + 1],
                  xtol=1e-3, rtol=1e-12)


def phase_deg(params, f, sampling=True):
    """Unwrapped phase of G at f (degrees), taken from -180 at low frequency."""
    loop = as_loop(params)
    grid = np.logspace(math.log10(loop.fref) - 7, math.log10(f), 4000)
    phase = np.degrees(np.unwrap(np.angle(open_loop(loop, grid, sampling))))
    turns = round((phase[0] + 180) / 360)
    return phase[-1] - 360 * turns


def phase_margin(params, sampling=True):
    return 180 + phase_deg(params, crossover(params, sampling), sampling)


def closed_loop(params, f, sampling=True):
    """Phase transfer from reference to divided output, G/(1+G)."""
    gain = open_loop(params, f, sampling)
    return gain / (1 + gain)


def bandwidth(params, sampling=True):
    """Highest frequency at which |G/(1+G)| falls through -3 dB (Hz), from the full open-loop gain."""
    loop = as_loop(params)
    grid = _grid(loop)
    level = np.abs(closed_loop(loop, grid, sampling)) ** 2 - 0.5
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if level[0] <= 0 or not falls.size or level[-1] > 0:
        raise LoopError("closed-loop gain does not fall through -3 dB below half the reference frequency")
    index = falls[-1]
    return brentq(lambda f: abs(closed_loop(loop, f, sampling)) ** 2 - 0.5, grid[index], grid[index + 1],
                  xtol=1e-3, rtol=1e-12)


def dynamics(params):
    loop = as_loop(params)
    return {"crossover": crossover(loop), "phase_margin": phase_margin(loop), "bandwidth": bandwidth(loop)}


# passive spread

def spread(params, resistor, capacitor, pump_tracks_resistors=True):
    """Every R times resistor and every C times capacitor; the pump current follows 1/resistor
    because the bias reference is the same kind of resistor."""
    loop = as_loop(params)
    current = 1 / resistor if pump_tracks_resistors else 1
    return replace(loop, r1=loop.r1 * resistor, r3=loop.r3 * resistor, c1=loop.c1 * capacitor,
                   c2=loop.c2 * capacitor, c3=loop.c3 * capacitor, i_up=loop.i_up * current,
                   i_dn=loop.i_dn * current)


def spread_cases(params, factors=SPREAD, about=(1.0, 1.0), pump_tracks_resistors=True):
    """Crossover, margin and bandwidth at the four combinations of R and C spread, taken about the
    given values divided by about = (rfac, cfac); the default is about the given values themselves."""
    rfac, cfac = about
    cases = []
    for resistor in factors:
        for capacitor in factors:
            scaled = spread(params, resistor / rfac, capacitor / cfac, pump_tracks_resistors)
            cases.append(dict(resistor=resistor, capacitor=capacitor, **dynamics(scaled)))
    return cases


def worst(cases):
    """The cases with the lowest bandwidth, the highest bandwidth and the least phase margin."""
    if not cases:
        raise LoopError("no spread cases to judge")
    return {"bandwidth_low": min(cases, key=lambda case: case["bandwidth"]),
            "bandwidth_high": max(cases, key=lambda case: case["bandwidth"]),
            "phase_margin": min(cases, key=lambda case: case["phase_margin"])}


# first cut of the filter

def design(kvco, icp, fc=3.8e6, zero_ratio=6, c2_ratio=10, third_ratio=22, c3_share=1 / 3, n=16,
           fref=250e6, regulator_ratio=40, divider_delay=0.0, reset_pulse=0.0, regulator_pole=None):
    """R1, C1, C2, R3, C3 with the zero at fc/zero_ratio, the C2 pole at c2_ratio*fc, the R3-C3 pole
    at third_ratio*fc (C3 = c3_share*C2), and R1 chosen so that |G| = 1 at fc on the full gain; the
    regulator's pole is the measured one when given, else regulator_ratio*fc."""
    pole = regulator_ratio * fc if regulator_pole is None else regulator_pole
    zero = 1 / (2 * math.pi * fc / zero_ratio)
    c2_pole = 2 * math.pi * fc * c2_ratio
    third = 1 / (2 * math.pi * fc * third_ratio)

    def loop(r1):
        c1 = zero / r1
        c2 = 1 / (r1 * (c2_pole - 1 / zero))
        c3 = c3_share * c2
        return Loop(i_up=icp, i_dn=icp, r1=r1, c1=c1, c2=c2, r3=third / c3, c3=c3, kvco=kvco,
                    divider_delay=divider_delay, regulator_pole=pole,
                    reset_pulse=reset_pulse, n=n, fref=fref)

    r1 = brentq(lambda r1: math.log(abs(open_loop(loop(r1), fc))), 1.0, 1e8, rtol=1e-10)
    return loop(r1)


# time domain

def _phi1(x):
    """(e^x - 1)/x, exact at x = 0."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-5
    safe = np.where(small, 1, x)
    return np.where(small, 1 + x / 2 + x * x / 6, np.expm1(safe) / safe)


def _phi2(x):
    """(e^x - 1 - x)/x^2, exact at x = 0."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1, x)
    return np.where(small, 0.5 + x / 6 + x * x / 24 + x ** 3 / 120, (np.expm1(safe) - safe) / safe ** 2)


class Transient:
    """The charge-pump loop by events: tri-state detector with its reset pulse, pump currents into
    the filter, whose voltages (and the regulator's and the VCO phase) are carried exactly between
    events through the eigenmodes of the filter. Reference edges fall at k*T for k >= 0; the first
    feedback edge falls at phase (positive: FB late); the VCO starts offset by offset*N*fref with
    every filter node start_voltage off the preset. Voltages are taken from the preset.

    Without control, Icp and Kvco are the loop's own (small signal about its operating point). With
    control (a Control: the measured table over the control window and the preset's VCTRL), the pump
    currents follow VCTRL and the VCO's gain and frequency follow VTUNE at large signal: between events,
    and for at most 1/REFRESH_STEPS of a reference period, the loop is the linear one about its present
    state (linearise)."""

    def __init__(self, params, phase=0.0, offset=0.0, start_voltage=0.0, control=None):
        self.loop = loop = as_loop(params)
        if loop.c2 <= 0:
            raise LoopError("the time-domain model needs C2 > 0")
        if not -loop.tref < phase < loop.tref:
            raise LoopError("the initial phase must lie within one reference period")
        self.f_start = loop.f_out * (1 + offset)
        if self.f_start <= 0:
            raise LoopError("the VCO must start at a positive frequency")

        # node equations, dv/dt = A v + b i
        names = ["c1", "vctrl"]
        third = loop.r3 > 0 and loop.c3 > 0
        if third:
            names.append("vtune")
        regulated = math.isfinite(loop.regulator_pole)
        if regulated:
            names.append("vring")
        index = {name: number for number, name in enumerate(names)}
        matrix = np.zeros((len(names), len(names)))
        c1, ctrl = index["c1"], index["vctrl"]
        c2 = loop.c2 + (loop.c3 if loop.r3 == 0 else 0)

        # R1-C1 branch
        matrix[c1, c1] -= 1 / (loop.r1 * loop.c1)
        matrix[c1, ctrl] += 1 / (loop.r1 * loop.c1)
        matrix[ctrl, ctrl] -= 1 / (loop.r1 * c2)
        matrix[ctrl, c1] += 1 / (loop.r1 * c2)
        tune = ctrl

        # R3-C3 section
        if third:
            tune = index["vtune"]
            matrix[ctrl, ctrl] -= 1 / (loop.r3 * c2)
            matrix[ctrl, tune] += 1 / (loop.r3 * c2)
            matrix[tune, tune] -= 1 / (loop.r3 * loop.c3)
            matrix[tune, ctrl] += 1 / (loop.r3 * loop.c3)

        # regulator pole
        if regulated:
            ring = index["vring"]
            pole = 2 * math.pi * loop.regulator_pole
            matrix[ring, ring] -= pole
            matrix[ring, tune] += pole
            tune = ring

        # eigenmodes: v = V z, dz/dt = L z + V^-1 b i
        self.rates, self.modes = np.linalg.eig(matrix)
        if np.linalg.cond(self.modes) > 1e12:
            raise LoopError("the filter and regulator poles coincide; the modal solution does not hold")
        self.inverse = np.linalg.inv(self.modes)
        inject = np.zeros(len(names))
        inject[ctrl] = 1 / c2
        self.inject = self.inverse @ inject
        self.gain = loop.kvco * self.modes[tune]
        self.ctrl, self.tune = ctrl, tune

        # the pump currents, and the tangent's frequency at the preset less f_start (0 when linear)
        self.pumped = (loop.i_up, loop.i_dn)
        self.shift = 0.0
        self.control = control
        self.refresh = loop.tref / REFRESH_STEPS if control is not None else math.inf

        # start state; phase counts VCO cycles less the next feedback crossing
        self.modal = self.inverse @ np.full(len(names), float(start_voltage))
        self.time = self.start = min(0.0, phase)
        self.pending = []
        crossing = phase - loop.divider_delay
        if crossing < self.time:
            self.pending.append(phase)
            self.phase = (self.time - crossing) * self.f_start - loop.n
        else:
            self.phase = -(crossing - self.time) * self.f_start
        self.up = self.down = False
        self.reset_at = None
        self.next_ref = 0
        self.ref_edges, self.fb_edges = [], []
        self.ctrl_low = self.ctrl_high = float(start_voltage)
        self.linearise()

    def linearise(self):
        """With a control table, the loop about its present state: the pump currents at VCTRL v, and the
        VCO along its tangent at VTUNE u (the ring's node, through the regulator's pole),
        f = f_start + rise(u) + Kvco(u) (VTUNE - u)."""
        if self.control is None:
            return
        vctrl = self.voltage()
        vtune = (self.modes[self.tune] @ self.modal).real
        self.pumped = self.control.pump(vctrl)
        slope = self.control.gain(vtune)
        self.gain = slope * self.modes[self.tune]
        self.shift = self.control.rise(vtune) - slope * vtune

    def current(self):
        return self.pumped[0] * self.up - self.pumped[1] * self.down

    def _propagated(self, step):
        """Modal state and VCO phase after step with the present pump current:
        z(t) = e^(Lt) z0 + t phi1(Lt) g, phase(t) = phase0 + f t + w (t phi1(Lt) z0 + t^2 phi2(Lt) g)."""
        drive = self.inject * self.current()
        scaled = self.rates * step
        first = step * _phi1(scaled)
        modal = np.exp(scaled) * self.modal + first * drive
        swept = self.gain @ (first * self.modal + step * step * _phi2(scaled) * drive)
        phase = self.phase + (self.f_start + self.shift) * step + swept.real
        return modal, phase

    def _frequency(self, modal):
        return self.f_start + self.shift + (self.gain @ modal).real

    def voltage(self, modal=None):
        return (self.modes[self.ctrl] @ (self.modal if modal is None else modal)).real

    def _crossing(self, until):
        """Time of the VCO phase's next crossing before until, or None; the phase rises monotonically."""
        if self._propagated(until - self.time)[1] < 0:
            return None
        low, high = 0.0, until - self.time
        step = min(high, -self.phase / max(self._frequency(self.modal), 1.0))
        for _ in range(100):
            modal, phase = self._propagated(step)
            if abs(phase) < 1e-9 or high - low < 1e-16:
                break
            if phase < 0:
                low = step
            else:
                high = step
            frequency = self._frequency(modal)
            guess = step - phase / frequency if frequency > 0 else -1
            step = guess if low < guess < high else (low + high) / 2
        return self.time + step

    def _move(self, time):
        self.modal, self.phase = self._propagated(time - self.time)
        self.time = time
        voltage = self.voltage()
        self.ctrl_low, self.ctrl_high = min(self.ctrl_low, voltage), max(self.ctrl_high, voltage)
        self.linearise()

    def _edge(self, which):
        if which == "ref":
            self.up = True
        else:
            self.down = True
        if self.up and self.down and self.reset_at is None:
            self.reset_at = self.time + self.loop.reset_pulse
            if self.loop.reset_pulse == 0:
                self._reset()

    def _reset(self):
        self.up = self.down = False
        self.reset_at = None

    def run(self, until):
        """Carry the loop on to time until, recording reference and feedback edges."""
        loop = self.loop
        while self.time < until:
            ref = self.next_ref * loop.tref
            fixed = min([ref, until, self.time + self.refresh] + self.pending
                        + ([self.reset_at] if self.reset_at is not None else []))
            crossing = self._crossing(fixed) if fixed > self.time else None
            if crossing is not None:
                self._move(crossing)
                self.phase -= loop.n
                self.pending.append(crossing + loop.divider_delay)
                continue
            self._move(fixed)
            if self.reset_at is not None and fixed == self.reset_at:
                self._reset()
            elif self.pending and fixed == self.pending[0]:
                self.pending.pop(0)
                self.fb_edges.append(fixed)
                self._edge("fb")
            elif fixed == ref and ref < until:
                self.next_ref += 1
                self.ref_edges.append(fixed)
                self._edge("ref")
        return self

    def errors(self):
        """FB edge less REF edge (s) for each reference edge, against the nearest feedback edge."""
        ref = np.asarray(self.ref_edges)
        fb = np.asarray(self.fb_edges)
        if not fb.size:
            return np.full(ref.size, np.nan)
        after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
        before = np.clip(after - 1, 0, fb.size - 1)
        nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), fb[before], fb[after])
        return nearest - ref


def step_response(params, phase_step, cycles, control=None):
    """Phase error (s, positive when FB is late) at each of cycles reference edges after the
    reference moves phase_step earlier at t = 0, from lock at the preset."""
    loop = as_loop(params)
    transient = Transient(loop, phase=phase_step, control=control).run(cycles * loop.tref + loop.tref / 2)
    return transient.errors()[:cycles]


def lock_index(errors, window=LOCK_WINDOW, cycles=LOCK_CYCLES):
    """First reference edge of the first run of cycles consecutive errors within the window, or None."""
    errors = np.asarray(errors, dtype=float)
    run = 0
    for index, error in enumerate(errors):
        run = run + 1 if abs(error) <= window else 0
        if run == cycles:
            return index - cycles + 1
    return None


def held_lock_index(errors, confirm, window=LOCK_WINDOW, cycles=LOCK_CYCLES):
    """Start of the first lock run after which no error leaves the window, once confirm more
    errors follow the run; None until then."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(~(np.abs(errors) <= window))[0]
    start = outside[-1] + 1 if outside.size else 0
    found = lock_index(errors[start:], window, cycles)
    if found is None or errors.size - (start + found + cycles) < confirm:
        return None
    return start + found


def settling_time(params, phase, offset, start_voltage=0.0, limit=10e-6, confirm=128, control=None):
    """Time from the pump's enable until the lock condition holds for good (start of the run plus
    its cycles, with no error outside the window for confirm cycles after), and VCTRL's excursion;
    inf if no lock within limit."""
    loop = as_loop(params)
    transient = Transient(loop, phase=phase, offset=offset, start_voltage=start_voltage, control=control)
    chunk = 64 * loop.tref
    while transient.time < limit + transient.start:
        transient.run(transient.time + chunk)
        judged = [error for edge, error in zip(transient.ref_edges, transient.errors())
                  if edge < transient.time - loop.tref]
        found = held_lock_index(judged, confirm)
        if found is not None:
            locked = transient.ref_edges[found] + LOCK_CYCLES * loop.tref - transient.start
            return locked, (transient.ctrl_low, transient.ctrl_high)
    return math.inf, (transient.ctrl_low, transient.ctrl_high)


def rtl_parameters(names, folder=RTL):
    """Integer defaults of the named parameters in the sequencer's parameter list (sequencer.sv in the
    folder of the logic's source); a name missing, given twice or not a plain decimal number raises."""
    path = Path(folder) / "sequencer.sv"
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"the logic's sequencer: {error}") from None
    text = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", " ", text), flags=re.S)
    header = re.search(r"\bmodule\s+sequencer\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if not header:
        raise LoopError(f"{path}: no parameter list of module sequencer")
    found = {}
    for entry in header.group(1).split(","):
        declared = re.fullmatch(r"\s*parameter\s+(.*?)\b(\w+)\s*=\s*(.*?)\s*", entry, re.S)
        if not declared or declared.group(2) not in names:
            continue
        name, kind, value = declared.group(2), declared.group(1).split(), declared.group(3)
        if kind != ["int"] or not re.fullmatch(r"[0-9]+", value):
            raise LoopError(f"{path}: parameter {name} is not a plain int ({entry.strip()!r})")
        if name in found:
            raise LoopError(f"{path}: parameter {name} is given twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LoopError(f"{path}: no parameter {', '.join(missing)}")
    return found


def preset_wait(precharge=0.0, band_settle=0.0, fref=250e6, rtl=RTL):
    """The preset-band command with the ring running as the logic runs it: CP_EN rises PRESET_CYCLES
    (read from the sequencer) plus COMMAND_EDGES reference edges after the edge that samples the write,
    and PRESET and the band change PRESET_EDGES after it, so the precharge and the band bits have the
    edges between. Raises if the measured precharge or band-bit settling (s) is longer than that."""
    if not (0 <= precharge < math.inf and 0 <= band_settle < math.inf and 0 < fref < math.inf):
        raise LoopError(f"precharge {precharge}, band-bit settling {band_settle} and fref {fref}: not a time "
                        f"of zero or more and a positive frequency")
    cycles = rtl_parameters(["PRESET_CYCLES"], rtl)["PRESET_CYCLES"]
    edges = cycles + COMMAND_EDGES
    ready = (edges - PRESET_EDGES) / fref
    for what, value in (("precharge", precharge), ("band bits' settling", band_settle)):
        if value > ready:
            raise LoopError(f"the {what} takes {value * 1e9:.1f} ns, beyond the {ready * 1e9:.1f} ns the logic "
                            f"gives it before CP_EN (PRESET_CYCLES {cycles})")
    return {"preset_cycles": cycles, "edges": edges, "wait": edges / fref, "ready": ready,
            "precharge": precharge, "band_settle": band_settle}


def lock_time(params, precharge, offset, phases=8, limit=10e-6, preset_tolerance=PRESET_TOLERANCE,
              band_settle=0.0, rtl=RTL, control=None):
    """Worst lock time from the preset-band command: the logic's wait to CP_EN (preset_wait, which holds
    it against the measured precharge and band-bit settling) plus settling, over both signs of the band's
    frequency offset (share of N*fref) and initial phases across the detector's whole range (both ends
    included); the preset starts preset_tolerance off in the direction that adds to the offset. With
    control (a Control), the loop is taken at large signal over the control window."""
    loop = as_loop(params)
    if offset < 0:
        raise LoopError("the band offset cannot be negative")
    sequence = preset_wait(precharge, band_settle, loop.fref, rtl)
    wait = sequence["wait"]
    worst_case = None
    for sign in (1, -1):
        for share in np.clip(np.linspace(-1, 1, phases + 1), -0.999, 0.999):
            phase = share * loop.tref
            settle, swing = settling_time(loop, phase, sign * offset, sign * preset_tolerance, limit,
                                          control=control)
            case = {"lock_time": wait + settle, "settle": settle, "wait": wait, "offset": sign * offset,
                    "phase": phase, "start_voltage": sign * preset_tolerance,
                    "vctrl_low": swing[0], "vctrl_high": swing[1], "sequence": sequence}
            if worst_case is None or case["lock_time"] > worst_case["lock_time"]:
                worst_case = case
    return worst_case


def settled_response(params, phase, offset, start_voltage=0.0, tolerance=1e-12, cycles=LOCK_CYCLES,
                     limit=20e-6, chunk=256, least=0, control=None):
    """The model's phase error at each reference edge from a start (as Transient takes it), its final
    value, and the reference cycles a run from the same start needs before its settled window can be
    judged: the first edge from which the error stays within tolerance of its final value, plus cycles.
    The final value is taken once the response has moved less than tolerance/20 over its last chunk
    of cycles (and least edges are in hand); LoopError if that does not happen within limit. control
    (a Control) takes the loop at large signal."""
    loop = as_loop(params)
    transient = Transient(loop, phase=phase, offset=offset, start_voltage=start_voltage, control=control)
    while transient.time < limit + transient.start:
        transient.run(transient.time + chunk * loop.tref)
        errors = np.asarray(transient.errors()[:-1])
        if errors.size > max(2 * chunk, least) and np.all(np.isfinite(errors[-chunk:])) \
                and np.ptp(errors[-chunk:]) < tolerance / 20:
            final = float(errors[-1])
            outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
            index = int(outside[-1] + 1) if outside.size else 0
            return errors, final, index + cycles
    raise LoopError(f"the model's response does not come to rest within {limit * 1e6:g} us")


# tuning over the control window

def control_columns(table):
    """The control table's points (vctrl, rising) and its columns i_up, i_dn and kvco, one positive value
    a point: a mapping of equal-length lists of measured points; a garbled table raises."""
    try:
        points = np.asarray(table["vctrl"], dtype=float)
        columns = {name: np.asarray(table[name], dtype=float) for name in ("i_up", "i_dn", "kvco")}
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"control table: {error}") from None
    if points.ndim != 1 or points.size < 2 or np.any(np.diff(points) <= 0) or not np.all(np.isfinite(points)):
        raise LoopError("control table: vctrl must be two or more finite, rising points")
    for name, column in columns.items():
        if column.shape != points.shape or not np.all(np.isfinite(column)) or np.any(column <= 0):
            raise LoopError(f"control table: {name} must be one positive value a point")
    return points, columns


def inside_table(points, vctrl):
    if not points[0] - 1e-9 <= vctrl <= points[-1] + 1e-9:
        raise LoopError(f"control table spans {points[0]:.3f}-{points[-1]:.3f} V, not {vctrl:.3f} V")
    return vctrl


def at_control(params, table, vctrl):
    """The loop with the pump currents and VCO gain that the control voltage vctrl gives, interpolated
    in a table of measured points (control_columns). A vctrl outside the table raises."""
    loop = as_loop(params)
    points, columns = control_columns(table)
    inside_table(points, vctrl)
    return replace(loop, **{name: float(np.interp(vctrl, points, column)) for name, column in columns.items()})


class Control:
    """The control table at large signal, for the time-domain loop: the pump currents at VCTRL and the
    VCO's gain at VTUNE, each a straight line between the measured points (as at_control takes them),
    and the VCO's frequency as the integral of that gain. Voltages are taken from preset, the VCTRL
    (and VTUNE) of the filter's preset in volts; a voltage outside the table raises."""

    def __init__(self, table, preset):
        points, columns = control_columns(table)
        if isinstance(preset, bool) or not isinstance(preset, (int, float)) or not math.isfinite(preset):
            raise LoopError(f"the preset voltage must be a number, not {preset!r}")
        self.points = [float(point) for point in points]
        self.i_up, self.i_dn, self.kvco = ([float(value) for value in columns[name]]
                                           for name in ("i_up", "i_dn", "kvco"))
        self.preset = float(inside_table(points, preset))
        # integral of Kvco from the first point to each point (trapezoids: Kvco is straight between them)
        self.area = [0.0]
        for index in range(len(self.points) - 1):
            width = self.points[index + 1] - self.points[index]
            self.area.append(self.area[-1] + width * (self.kvco[index] + self.kvco[index + 1]) / 2)
        self.base = self.frequency(self.preset)

    def _segment(self, voltage):
        """The absolute voltage (preset + voltage), the table's segment holding it and the share of
        the segment below it."""
        at = inside_table(self.points, self.preset + voltage)
        segment = min(max(bisect.bisect_right(self.points, at) - 1, 0), len(self.points) - 2)
        share = (at - self.points[segment]) / (self.points[segment + 1] - self.points[segment])
        return at, segment, share

    @staticmethod
    def _between(column, segment, share):
        return column[segment] + share * (column[segment + 1] - column[segment])

    def pump(self, vctrl):
        """(i_up, i_dn) at VCTRL vctrl (V from the preset)."""
        _, segment, share = self._segment(vctrl)
        return self._between(self.i_up, segment, share), self._between(self.i_dn, segment, share)

    def gain(self, vtune):
        """Kvco (Hz/V) at VTUNE vtune (V from the preset)."""
        _, segment, share = self._segment(vtune)
        return self._between(self.kvco, segment, share)

    def frequency(self, absolute):
        """Integral of Kvco from the table's first point to the absolute voltage (Hz): on the segment
        holding it, F = area + K w + K' w^2 / 2, w from the segment's start."""
        at, segment, _ = self._segment(absolute - self.preset)
        width = at - self.points[segment]
        slope = (self.kvco[segment + 1] - self.kvco[segment]) / (self.points[segment + 1] - self.points[segment])
        return self.area[segment] + self.kvco[segment] * width + slope * width * width / 2

    def rise(self, vtune):
        """The VCO's frequency at VTUNE vtune (V from the preset) less its frequency at the preset (Hz)."""
        return self.frequency(self.preset + vtune) - self.base


def window_dynamics(params, table, about=(1.0, 1.0)):
    """Crossover, margin and bandwidth at each point of the control table, nominal and the worst of
    the four R/C cases."""
    rows = []
    for vctrl in np.asarray(table["vctrl"], dtype=float):
        loop = at_control(params, table, vctrl)
        rows.append(dict(vctrl=float(vctrl), i_up=loop.i_up, i_dn=loop.i_dn, kvco=loop.kvco, **dynamics(loop),
                         spread=worst(spread_cases(loop, about=about))))
    return rows


# command line

def report(values):
    """Judged lines and the spread table from a mapping of Loop fields plus precharge_time (s) and
    band_offset (share of N*fref), and optionally the corner's rfac and cfac, about which the spread
    is then taken, and a control table (control) with the filter's preset voltage (preset_voltage, V),
    over which the lock time is then taken at large signal."""
    values = dict(values)
    try:
        precharge = float(values.pop("precharge_time"))
        offset = float(values.pop("band_offset"))
    except KeyError as missing:
        raise LoopError(f"loop parameters: missing {missing}") from None
    about = (float(values.pop("rfac", 1.0)), float(values.pop("cfac", 1.0)))
    band_settle = float(values.pop("band_settle_time", 0.0))
    table = values.pop("control", None)
    preset = values.pop("preset_voltage", None)
    if table is not None and preset is None:
        raise LoopError("loop parameters: a control table needs the filter's preset_voltage")
    control = Control(table, float(preset)) if table is not None else None
    loop = as_loop(values)
    figures = dynamics(loop)
    lock = lock_time(loop, precharge, offset, band_settle=band_settle, control=control)
    lines = [f"bandwidth_mhz = {figures['bandwidth'] / 1e6:.3f}",
             f"phase_margin_deg = {figures['phase_margin']:.2f}",
             f"lock_time_us = {lock['lock_time'] * 1e6:.3f}",
             f"# crossover {figures['crossover'] / 1e6:.3f} MHz",
             f"# lock case: offset {lock['offset'] * 100:+.2f} %, phase {lock['phase'] * 1e12:+.0f} ps, "
             f"VCTRL {lock['vctrl_low'] * 1e3:+.1f} to {lock['vctrl_high'] * 1e3:+.1f} mV about the preset",
             f"# lock time: CP_EN {lock['sequence']['edges']} reference cycles after the command (PRESET_CYCLES "
             f"{lock['sequence']['preset_cycles']} of the sequencer), {lock['wait'] * 1e9:.0f} ns, and settling "
             f"{lock['settle'] * 1e9:.0f} ns; precharge {precharge * 1e9:.0f} ns and band bits "
             f"{band_settle * 1e9:.0f} ns within the {lock['sequence']['ready'] * 1e9:.0f} ns before CP_EN"]
    if control is not None:
        point = lock_time(loop, precharge, offset, band_settle=band_settle)
        lines.append(f"# lock time at large signal, Icp(VCTRL) and Kvco(VTUNE) from the control table about the "
                     f"preset's {control.preset:.3f} V; with them at the lock point alone "
                     f"{point['lock_time'] * 1e6:.3f} us")
    if table is not None:
        names = {0: "vctrl_low", len(table["vctrl"]) - 1: "vctrl_high"}
        for index, row in enumerate(window_dynamics(loop, table, about)):
            worst_case = row["spread"]
            lines.append(f"# at VCTRL {row['vctrl']:.3f} V: Icp {row['i_up'] * 1e6:.1f}/{row['i_dn'] * 1e6:.1f} uA, "
                         f"Kvco {row['kvco'] / 1e9:.3f} GHz/V, bandwidth {row['bandwidth'] / 1e6:.3f} MHz, "
                         f"margin {row['phase_margin']:.2f} deg; spread bandwidth "
                         f"{worst_case['bandwidth_low']['bandwidth'] / 1e6:.3f} to "
                         f"{worst_case['bandwidth_high']['bandwidth'] / 1e6:.3f} MHz, margin "
                         f"{worst_case['phase_margin']['phase_margin']:.2f} deg")
            if index in names:
                lines.append(f"bandwidth_{names[index]}_mhz = {row['bandwidth'] / 1e6:.3f}")
                lines.append(f"phase_margin_{names[index]}_deg = {row['phase_margin']:.2f}")
    cases = spread_cases(loop, about=about)
    for case in cases:
        lines.append(f"# spread R x{case['resistor']:.1f} C x{case['capacitor']:.1f}: bandwidth "
                     f"{case['bandwidth'] / 1e6:.3f} MHz, margin {case['phase_margin']:.2f} deg")
    extremes = worst(cases)
    lines.append(f"# spread worst: bandwidth {extremes['bandwidth_low']['bandwidth'] / 1e6:.3f} to "
                 f"{extremes['bandwidth_high']['bandwidth'] / 1e6:.3f} MHz, margin "
                 f"{extremes['phase_margin']['phase_margin']:.2f} deg")
    return lines


def print_design(kvco, icp, fc=3.8e6, zero_ratio=6):
    loop = design(kvco, icp, fc=fc, zero_ratio=zero_ratio)
    figures = dynamics(loop)
    print(f"# filter for Kvco {kvco / 1e9:g} GHz/V, Icp {icp * 1e6:g} uA, crossover {fc / 1e6:g} MHz, "
          f"zero at fc/{zero_ratio:g}")
    print(f"# R1 {loop.r1:.4g} ohm, C1 {loop.c1:.4g} F, C2 {loop.c2:.4g} F, R3 {loop.r3:.4g} ohm, "
          f"C3 {loop.c3:.4g} F, regulator pole {loop.regulator_pole:.4g} Hz")
    print(f"# crossover {figures['crossover'] / 1e6:.3f} MHz, bandwidth {figures['bandwidth'] / 1e6:.3f} MHz, "
          f"margin {figures['phase_margin']:.2f} deg")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--design"] and len(sys.argv) in (4, 6):
            print_design(*(float(value) for value in sys.argv[2:]))
        elif len(sys.argv) == 2:
            with open(sys.argv[1]) as source:
                print("\n".join(report(json.load(source))))
        else:
            sys.exit("usage: loop.py PARAMS.json | loop.py --design KVCO_HZ_PER_V ICP_A [FC_HZ ZERO_RATIO]")
    except (LoopError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"loop.py: {error}")
