"""The loop as the logic sees it: the ring's bands from a band table while the pump is off, and
zebra/loop.py's Transient once CP_EN closes the loop."""
import json
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zebra import loop as model  # noqa: E402

N = 16
FREF = 250e6
TREF = 1 / FREF
TARGET = N * FREF
# preset settling is measured to 1 mV
SETTLE_BAND = 1e-3


class ModelError(ValueError):
    pass


def rtl_parameter(name, path=ROOT / "rtl" / "sequencer.sv"):
    """A parameter's default value in the logic's source."""
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise ModelError(f"parameter {name} is not given once in {Path(path).name}")
    return int(found[0])


def tolerance_counts(tables, length):
    """CAL_FAIL's tolerance in counts of a window of length reference cycles: a measured count is within
    one of the true one, so a band passes only when it is truly inside the tolerance."""
    return math.floor(tolerance(tables) * length) - 1


@dataclass(frozen=True)
class Bands:
    """Band table of one corner: each band's frequency (Hz) at the two ends of the tuning window."""
    corner: str
    low: np.ndarray
    high: np.ndarray
    vtune_low: float
    vtune_high: float
    preset: float
    preset_settle: float
    loop: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.low.shape != (32,) or self.high.shape != (32,):
            raise ModelError("a band table holds 32 bands")
        if not (np.all(np.isfinite(self.low)) and np.all(np.isfinite(self.high))):
            raise ModelError("a band frequency is not finite")
        if np.any(self.high < self.low) or np.any(self.low < 0):
            raise ModelError("a band's frequency must not fall with VTUNE or be negative")
        if not self.vtune_low < self.preset < self.vtune_high:
            raise ModelError("the preset must lie inside the tuning window")

    def frequency(self, band, vtune):
        """Ring frequency of a band at vtune, straight between the window's ends and held beyond them."""
        share = min(max((vtune - self.vtune_low) / (self.vtune_high - self.vtune_low), 0.0), 1.0)
        return float(self.low[band] + share * (self.high[band] - self.low[band]))

    def at_preset(self, band):
        return self.frequency(band, self.preset)

    def kvco(self, band):
        return float((self.high[band] - self.low[band]) / (self.vtune_high - self.vtune_low))

    @property
    def preset_tau(self):
        """Time constant of the precharge, from its measured settling from an empty filter to 1 mV."""
        return self.preset_settle / math.log(self.preset / SETTLE_BAND)

    def scaled(self, factor):
        return replace(self, low=self.low * factor, high=self.high * factor)

    def gap(self, ratio):
        """Bands faster than the target moved up by ratio and the slower ones down, about the target."""
        faster = np.array([self.at_preset(band) >= TARGET for band in range(32)])
        scale = np.where(faster, ratio, 1 / ratio)
        return replace(self, low=self.low * scale, high=self.high * scale)

    def params(self, band):
        return dict(self.loop, kvco=self.kvco(band))


def load(path):
    """A band table written by benches/band_tables.py."""
    try:
        data = json.loads(Path(path).read_text())
        rows = data["bands"]
        if [row["band"] for row in rows] != list(range(32)):
            raise ModelError(f"{path}: bands are not 0 to 31 in order")
        loop = dict(data["loop"])
        model.as_loop(dict(loop, kvco=1.0))
        return Bands(corner=data["corner"],
                     low=np.array([row["f_low_ghz"] for row in rows], dtype=float) * 1e9,
                     high=np.array([row["f_high_ghz"] for row in rows], dtype=float) * 1e9,
                     vtune_low=float(data["vtune_low_v"]), vtune_high=float(data["vtune_high_v"]),
                     preset=float(data["preset_vtune_v"]), preset_settle=float(data["preset_settle_ns"]) * 1e-9,
                     loop=loop)
    except (OSError, KeyError, TypeError, json.JSONDecodeError, model.LoopError) as error:
        raise ModelError(f"{path}: not a band table ({error})") from None


def tolerance(tables, drift=0.03):
    """Worst-corner fine half-range at the preset less the drift room (share of the target), over the bands
    whose preset frequency lies within a band step of the target."""
    worst = math.inf
    for table in tables:
        for band in range(32):
            here = table.at_preset(band)
            if abs(here / TARGET - 1) > 0.1:
                continue
            half = min(here - table.frequency(band, table.vtune_low),
                       table.frequency(band, table.vtune_high) - here) / here
            worst = min(worst, half)
    if not math.isfinite(worst):
        raise ModelError("no band lies near the target in these tables")
    return worst - drift


class SettlingTransient(model.Transient):
    """The model's Transient with the band capacitors still settling: the ring runs residual (Hz) fast,
    decaying with tau from the Transient's start, and jump() adds a step of frequency."""

    def __init__(self, params, phase, offset, start_voltage, residual=0.0, tau=1e-9):
        super().__init__(params, phase=phase, offset=offset, start_voltage=start_voltage)
        self.residual, self.tau = residual, tau

    def _propagated(self, step):
        modal, phase = super()._propagated(step)
        if self.residual:
            begin = self.time - self.start
            phase += self.residual * self.tau * (math.exp(-begin / self.tau) - math.exp(-(begin + step) / self.tau))
        return modal, phase

    def _frequency(self, modal):
        decay = math.exp(-(self.time - self.start) / self.tau) if self.residual else 0.0
        return super()._frequency(modal) + self.residual * decay

    def jump(self, delta):
        self.f_start += delta


class Oscillator:
    """Ring, divider and lock-window cell around the logic. Times in seconds from the bench's start; the
    bench calls cycle() at each reference rising edge with the logic's outputs just after that edge."""

    def __init__(self, bands, band_tau=46e-9, window=(60e-12, 60e-12), pinned=None, jitter=0.0, seed=1,
                 dead=False):
        self.bands, self.band_tau, self.window = bands, band_tau, window
        self.pinned, self.jitter, self.dead = pinned, jitter, dead
        self.random = np.random.default_rng(seed)
        self.band = None
        self.ratio, self.ratio_time = 1.0, 0.0
        self.vtune, self.vtune_time = 0.0, 0.0
        self.preset_on = False
        self.next_edge = math.inf
        self.transient = None
        self.pinned_period = None
        self.origin = 0.0
        self.driven = 0
        self.offsets = []
        self.jumps = []

    # open loop

    def band_ratio(self, time):
        return 1 + (self.ratio - 1) * math.exp(-(time - self.ratio_time) / self.band_tau)

    def tune(self, time):
        """VTUNE: the precharge pulls it to the preset, otherwise it holds."""
        if self.preset_on:
            return self.bands.preset + (self.vtune - self.bands.preset) * math.exp(
                -(time - self.vtune_time) / self.bands.preset_tau)
        return self.vtune

    def open_frequency(self, time):
        if self.dead or self.band is None:
            return 0.0
        return self.bands.frequency(self.band, self.tune(time)) * self.band_ratio(time)

    def _set_band(self, band, time):
        """The band bits reach the bank through their filter: the frequency moves from the old band's
        to the new one's with the filter's time constant."""
        if band == self.band:
            return
        if self.band is not None:
            new = self.bands.frequency(band, self.tune(time))
            if new > 0:
                self.ratio = self.bands.frequency(self.band, self.tune(time)) * self.band_ratio(time) / new
        self.ratio_time = time
        self.band = band

    def _set_preset(self, on, time):
        self.vtune, self.vtune_time = self.tune(time), time
        self.preset_on = on

    def _period(self, time):
        frequency = self.open_frequency(time)
        return N / frequency if frequency > 0 else math.inf

    # closed loop

    @property
    def closed(self):
        return self.transient is not None or self.pinned_period is not None

    def _close(self, time):
        """The Transient from the next reference edge, with the ring's frequency and VTUNE now."""
        following = self.next_edge
        if self.pinned is not None:
            self.pinned_period = N / (TARGET * (1 + self.pinned))
            return
        if not math.isfinite(following):
            return
        origin = time + TREF
        phase = following - origin
        while phase >= TREF * 0.999:
            origin += TREF
            phase -= TREF
        residual = (self.band_ratio(time) - 1) * self.bands.frequency(self.band, self.tune(time))
        self.origin, self.driven, self.offsets = origin, 0, []
        self.transient = SettlingTransient(self.bands.params(self.band), phase=phase,
                                           offset=self.bands.at_preset(self.band) / TARGET - 1,
                                           start_voltage=self.tune(time) - self.bands.preset,
                                           residual=residual, tau=self.band_tau)

    def _open(self, time):
        if self.transient is not None:
            self.vtune = self.bands.preset + self.transient.voltage()
        self.vtune_time = time
        self.transient = None
        self.pinned_period = None

    def schedule_jump(self, time, delta):
        """A step of delta (Hz) in the ring's frequency at time, while the loop is closed."""
        self.jumps.append((time, delta))
        self.jumps.sort()

    def _advance(self, until):
        while self.jumps and self.jumps[0][0] <= until:
            when, delta = self.jumps.pop(0)
            self.transient.run(max(when - self.origin, self.transient.time))
            self.transient.jump(delta)
        self.transient.run(until - self.origin)

    def _closed_edge(self, index):
        """The Transient's FB edge of that index in bench time, with its jitter drawn once."""
        edges = self.transient.fb_edges
        while len(self.offsets) < len(edges):
            self.offsets.append(float(self.random.uniform(-self.jitter, self.jitter)) if self.jitter else 0.0)
        return self.origin + edges[index] + self.offsets[index]

    def _flags(self, error):
        """ERRUP when FB is later than REF by more than its window, ERRDN when earlier by more than its own."""
        return error > self.window[0], error < -self.window[1]

    # one reference cycle

    def cycle(self, time, band, preset, cp_en, div_rst, start):
        """FB rising edges in [time, time + TREF) and this cycle's lock-window flags (errup, errdn)."""
        self._set_band(band, time)
        if preset != self.preset_on:
            self._set_preset(preset, time)
        if div_rst or start:
            if self.closed:
                self._open(time)
            self.next_edge = math.inf
            return [], False, False
        if not math.isfinite(self.next_edge):
            self.next_edge = time + self._period(time)
        if cp_en and not self.closed:
            self._close(time)
        elif not cp_en and self.closed:
            self._open(time)
        stop = time + TREF
        if self.transient is not None:
            self._advance(stop + 2 * TREF)
            count = len(self.transient.fb_edges)
            edges = []
            while self.driven < count and self._closed_edge(self.driven) < stop:
                edges.append(self._closed_edge(self.driven))
                self.driven += 1
            if edges:
                self.next_edge = edges[-1] + N / TARGET
            if time - self.origin > -TREF / 2 and count:
                # the nearest FB edge lies next to the last one driven
                near = range(max(self.driven - 2, 0), min(self.driven + 2, count))
                nearest = min((self._closed_edge(index) for index in near), key=lambda edge: abs(edge - time))
                errup, errdn = self._flags(nearest - time)
                return edges, errup, errdn
            return edges, False, False
        edges = []
        period = self.pinned_period
        while self.next_edge < stop:
            edges.append(self.next_edge)
            self.next_edge += period if period else self._period(self.next_edge)
        if period and cp_en:
            previous = self.next_edge - period
            nearest = min((previous, self.next_edge, previous - period), key=lambda edge: abs(edge - time))
            errup, errdn = self._flags(nearest - time)
            return edges, errup, errdn
        return edges, False, False

    def model_errors(self):
        """The Transient's phase error (s) at each of its reference edges, without jitter."""
        if self.transient is None:
            return np.array([])
        return self.transient.errors()
