"""Random jitter of the locked loop, integrated from 100 kHz to 100 MHz: each source's timing PSD at the
output (s^2/Hz, one-sided) through the loop's transfers, built from the phase-domain model's open-loop
gain, filter impedance and regulator response. Every figure is an estimate from simulated sensitivities
and device noise.

    ring (Floquet):   S_alpha = (2c + K/f) / (2 pi f)^2 * |1/(1+G)|^2
    VRING noise:      S_alpha = (dF/dVRING)^2 S_v / (2 pi f f0)^2 * |1/(1+G)|^2
    VTUNE noise:      S_alpha = (Kvco |Hreg|)^2 S_v / (2 pi f f0)^2 * |1/(1+G)|^2
    pump current:     S_alpha = (Kvco |Z Hreg|)^2 S_i / (2 pi f f0)^2 * |1/(1+G)|^2
    stage edges:      S_edge = 2 var T_used + K_edge/f   (white edges spread up to half the edge rate)
    feedback edges:   S_alpha = S_edge |G/(1+G)|^2     (the divider uses one edge in N)
    output edges:     S_alpha = S_edge
"""
import math

import numpy as np

from zebra import loop as model

BAND = (100e3, 100e6)
POINTS = 400


class JitterError(ValueError):
    pass


def grid(band=BAND, points=POINTS):
    low, high = band
    if not 0 < low < high:
        raise JitterError(f"the band must rise from a positive frequency, not {band}")
    return np.logspace(math.log10(low), math.log10(high), points)


def vco_transfer(params, f):
    """|1/(1+G)|^2: noise made in the VCO (or after the filter) as seen at the output."""
    return np.abs(1 / (1 + model.open_loop(params, f))) ** 2


def reference_transfer(params, f):
    """|G/(1+G)|^2: timing noise of the feedback path or the reference as seen at the output."""
    return np.abs(model.closed_loop(params, f)) ** 2


def spectrum(frequencies, values, f):
    """A measured one-sided spectrum, log-log interpolated onto f; it must span f."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    f = np.asarray(f, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.shape != values.shape:
        raise JitterError("a spectrum needs two or more points and a value at each frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))) or np.any(np.diff(frequencies) <= 0):
        raise JitterError("a spectrum needs finite values on rising frequencies")
    if np.any(values < 0) or np.any(frequencies <= 0):
        raise JitterError("a spectrum cannot be negative or sit at zero frequency")
    if f.min() < frequencies[0] * (1 - 1e-9) or f.max() > frequencies[-1] * (1 + 1e-9):
        raise JitterError(f"the spectrum spans {frequencies[0]:.3g}-{frequencies[-1]:.3g} Hz, not the band")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(frequencies), np.log(floor)))


def rms(f, psd):
    """sqrt of the integral of a one-sided PSD over the grid f (trapezoid in log f)."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.size < 2 or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise JitterError("a timing PSD must be finite, non-negative and given at each frequency")
    return math.sqrt(np.trapezoid(psd * f, np.log(f)))


def ring_white(params, c, f):
    """Phase diffusion c (s): S_alpha = 2c/(2 pi f)^2 before the loop."""
    if not c >= 0:
        raise JitterError(f"the diffusion constant must be a non-negative number, not {c}")
    return 2 * c / (2 * math.pi * f) ** 2 * vco_transfer(params, f)


def ring_flicker(params, flicker, f):
    """Flicker constant K (1/s^2 times Hz of d(alpha)/dt): S_alpha = K/f/(2 pi f)^2 before the loop."""
    if not flicker >= 0:
        raise JitterError(f"the flicker constant must be a non-negative number, not {flicker}")
    return flicker / f / (2 * math.pi * f) ** 2 * vco_transfer(params, f)


def vring_noise(params, dfdvring, voltage_psd, f):
    """Noise voltage on VRING (V^2/Hz) through the ring's gain dF/dVRING (Hz/V)."""
    loop = model.as_loop(params)
    return dfdvring ** 2 * voltage_psd / (2 * math.pi * f * loop.f_out) ** 2 * vco_transfer(loop, f)


def vtune_noise(params, voltage_psd, f):
    """Noise voltage on VTUNE (V^2/Hz, the filter's own, with the pump open) through the regulator."""
    loop = model.as_loop(params)
    s = 2j * math.pi * f
    gain = loop.kvco * np.abs(model.regulator_response(loop, s))
    return gain ** 2 * voltage_psd / (2 * math.pi * f * loop.f_out) ** 2 * vco_transfer(loop, f)


def pump_noise(params, current_psd, f):
    """Noise current into VCTRL (A^2/Hz, averaged over the reference period) through the filter."""
    loop = model.as_loop(params)
    s = 2j * math.pi * f
    gain = loop.kvco * np.abs(model.filter_impedance(loop, s) * model.regulator_response(loop, s))
    return gain ** 2 * current_psd / (2 * math.pi * f * loop.f_out) ** 2 * vco_transfer(loop, f)


def edge_noise(variance, flicker, sampling_period, f):
    """One-sided PSD (s^2/Hz) of a stage's edge timing: white edge variance spread flat up to half the
    rate at which its edges are used, 2 var T, plus the flicker line (s^2, S = flicker/f)."""
    if not (variance >= 0 and flicker >= 0 and sampling_period > 0):
        raise JitterError("edge variance and flicker must be non-negative and the period positive")
    return 2 * variance * sampling_period + flicker / np.asarray(f, dtype=float)


def feedback_edges(params, edge_psd, f):
    """Timing noise of the feedback path (s^2/Hz), low-passed by the loop."""
    return edge_psd * reference_transfer(params, f)


def combine(lines):
    """Root sum square of the lines (s)."""
    values = list(lines.values())
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise JitterError("every line must be a finite, non-negative jitter")
    return math.sqrt(sum(value ** 2 for value in values))
