"""Waveform measurements: edges, periods, phase error, settling and power."""
import numpy as np


class MeasurementError(ValueError):
    pass


def _train(edges, name="edge train", least=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasurementError(f"{name} needs {least} or more edges, has {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} is not a finite, increasing series of times")
    return edges


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive, is {value}")
    return value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation; edge is 'rise', 'fall' or 'both'."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise MeasurementError("a waveform needs two or more points and as many times as values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MeasurementError("a waveform needs finite values on a rising time grid")
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    before, after = value[:-1], value[1:]
    up = (before < 0) & (after >= 0)
    down = (before > 0) & (after <= 0)
    chosen = {"rise": up, "fall": down, "both": up | down}[edge]
    index = np.nonzero(chosen)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def period(edges):
    """Mean period of a train of like edges."""
    edges = _train(edges, "a period", least=2)
    return (edges[-1] - edges[0]) / (edges.size - 1)


def edges(time, value, level, skip=0.0, edge="rise"):
    """Crossings of level later than skip seconds."""
    found = crossings(time, value, level, edge)
    return found[found > skip]


def frequency(time, value, level, skip=0.0):
    """Frequency from the rising crossings after skip seconds."""
    return 1.0 / period(edges(time, value, level, skip))


def phase_error(ref_edges, fb_edges, period):
    """Reference times and, at each, the nearest feedback edge less the reference edge (positive when
    the feedback is late). Every reference edge needs its own feedback edge within half a period, and
    every feedback edge within the reference train's span needs its own reference edge."""
    ref = _train(ref_edges, "the reference train")
    fb = _train(fb_edges, "the feedback train")
    half = _positive(period, "the period") / 2

    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    error = fb[nearest] - ref
    if np.any(np.abs(error) > half):
        late = ref[np.argmax(np.abs(error) > half)]
        raise MeasurementError(f"the reference edge at {late:.6g} s has no feedback edge within half a period")
    inside = np.count_nonzero((fb >= ref[0] - half) & (fb <= ref[-1] + half))
    if np.unique(nearest).size != ref.size or inside != ref.size:
        raise MeasurementError(f"{ref.size} reference edges against {inside} feedback edges: not one to one")
    return ref, error


def peak_error(errors, last):
    """Largest magnitude over the last `last` entries."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or int(last) < 1 or errors.size < int(last):
        raise MeasurementError(f"a peak over the last {last} entries needs that many, has {errors.size}")
    window = np.abs(errors[-int(last):])
    if not np.all(np.isfinite(window)):
        raise MeasurementError("an error is not finite")
    return float(window.max())


def settle_time(times, errors, tolerance, hold):
    """Time of the first entry from which every error stays within tolerance to the end, for at least
    `hold` entries."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    tolerance = _positive(tolerance, "the tolerance")
    if times.ndim != 1 or times.shape != errors.shape or int(hold) < 1:
        raise MeasurementError("settling needs as many times as errors and a hold of one or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("settling needs finite times and errors")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    if times.size - first < int(hold):
        raise MeasurementError(f"the error never stays within {tolerance:.3g} for {int(hold)} entries")
    return float(times[first])


def average_power(time, supply_current, vdd, start, stop):
    """Mean power delivered by a supply over [start, stop], from ngspice's source current (negative
    while the source delivers) and its voltage (a number or a waveform), by trapezoids."""
    time = np.asarray(time, dtype=float)
    power = -np.asarray(vdd, dtype=float) * np.asarray(supply_current, dtype=float)
    if time.ndim != 1 or time.size < 2 or power.shape != time.shape:
        raise MeasurementError("power needs a current (and any voltage waveform) on the time grid")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(power))) or np.any(np.diff(time) < 0):
        raise MeasurementError("power needs finite values on a rising time grid")
    slack = 1e-9 * (time[-1] - time[0])
    if not stop > start or start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"the window {start:.6g} to {stop:.6g} s is empty or outside the run")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return float(np.trapezoid(values, grid) / (stop - start))


def spacing_errors(phase_edges, period):
    """The eight adjacent spacings (PH0 to PH1, ..., PH7 to the next PH0) less period/8, in the last cycle
    of phase 0 that holds an edge of every phase. They sum to that cycle's length less period."""
    if len(phase_edges) != 8:
        raise MeasurementError(f"spacing needs eight phases, has {len(phase_edges)}")
    trains = [_train(train, f"phase {index}") for index, train in enumerate(phase_edges)]
    period = _positive(period, "the period")

    starts = trains[0][:-1]
    complete = [start for start, end in zip(starts, trains[0][1:])
                if all(np.any((train > start) & (train < end)) for train in trains[1:])]
    if not complete:
        raise MeasurementError("no cycle of phase 0 holds an edge of every other phase")
    start = complete[-1]
    end = trains[0][np.searchsorted(trains[0], start, side="right")]
    if any(np.count_nonzero((train > start) & (train < end)) != 1 for train in trains[1:]):
        raise MeasurementError("a phase has more than one rising edge in the cycle")
    cycle = [start] + [train[np.searchsorted(train, start, side="right")] for train in trains[1:]] + [end]
    spacing = np.diff(cycle)
    if np.any(spacing <= 0):
        raise MeasurementError("the phases are out of order")
    return spacing - period / 8


def spacing_error_rms(phase_edges, period):
    """Rms of spacing_errors: the eight adjacent spacings' errors from period/8 in the last complete cycle."""
    return float(np.sqrt(np.mean(spacing_errors(phase_edges, period) ** 2)))


def time_interval_error(edges, period=None):
    """Each edge less its place in an ideal train: the least-squares line through the edges or, with a
    period given, that period at the best offset."""
    edges = _train(edges, "a jitter train", least=2)
    count = np.arange(edges.size)
    if period is None:
        slope, offset = np.polyfit(count, edges, 1)
    else:
        slope = _positive(period, "the period")
        offset = np.mean(edges - slope * count)
    return edges - (offset + slope * count)


def model_settled_index(model_errors, final, tolerance):
    """First entry from which the model's response stays within tolerance of its final value, or None
    when its last entry is still outside."""
    model = np.asarray(model_errors, dtype=float)
    tolerance = _positive(tolerance, "the tolerance")
    if model.ndim != 1 or model.size < 1 or not np.all(np.isfinite(model)) or not np.isfinite(final):
        raise MeasurementError("the model's response must be a finite series with a finite final value")
    outside = np.nonzero(np.abs(model - final) > tolerance)[0]
    if outside.size and outside[-1] == model.size - 1:
        return None
    return int(outside[-1] + 1) if outside.size else 0


# a settled window drifts by no more than this a cycle (least-squares slope) and alternates by no more than
# this (the amplitude of its cycle-to-cycle sign change about that line): a ramp from -19 to +19 ps over 16
# cycles (2.5 ps a cycle) or a +-15 ps alternation lies within a 20 ps window and is not settled
DRIFT_LIMIT = 0.1e-12
ALTERNATION_LIMIT = 1e-12


def drift_and_alternation(errors):
    """Least-squares slope of a series (per entry) and the amplitude of its alternating component about
    that line: the mean of (-1)^k times the residual, taken over an even count of entries (the last ones)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise MeasurementError("drift and alternation need three or more finite errors")
    count = np.arange(errors.size)
    slope, offset = np.polyfit(count, errors, 1)
    residual = (errors - (offset + slope * count))[errors.size % 2:]
    signs = np.where(np.arange(residual.size) % 2, -1.0, 1.0)
    return float(slope), float(abs(np.mean(signs * residual)))


def settled_window(errors, model_errors, final, window=20e-12, cycles=16, tolerance=1e-12,
                   drift_limit=DRIFT_LIMIT, alternation_limit=ALTERNATION_LIMIT):
    """Judge the last `cycles` errors of a run against the settling rule: the run must be long enough
    that the model's response from the same start (one entry per reference edge of the run) has come
    within tolerance of its final value before the window begins, or the run is refused as too short.
    The window is settled when every error in it lies within `window`, its least-squares drift is within
    drift_limit a cycle and its alternation within alternation_limit. Returns the window's peak, mean
    (the static offset), drift (per cycle) and alternation, whether it is settled, and where the model
    settled."""
    errors = np.asarray(errors, dtype=float)
    model = np.asarray(model_errors, dtype=float)
    cycles = int(cycles)
    if errors.ndim != 1 or cycles < 3 or errors.size < cycles:
        raise MeasurementError(f"a settled window of {cycles} cycles needs that many errors (three or more), "
                               f"has {errors.size}")
    if model.shape != errors.shape:
        raise MeasurementError(f"the model gives {model.size} errors for the run's {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error of the run is not finite")
    window = _positive(window, "the window")
    drift_limit = _positive(drift_limit, "the drift limit")
    alternation_limit = _positive(alternation_limit, "the alternation limit")
    start = errors.size - cycles
    settled_at = model_settled_index(model, final, tolerance)
    if settled_at is None or settled_at > start:
        reached = "never" if settled_at is None else f"only at cycle {settled_at}"
        raise MeasurementError(f"the run is too short: the model comes within {tolerance:.3g} of its final "
                               f"value {reached}, after the window starts at cycle {start}")
    judged = errors[start:]
    drift, alternation = drift_and_alternation(judged)
    inside = bool(np.all(np.abs(judged) <= window))
    steady = abs(drift) <= drift_limit and alternation <= alternation_limit
    return {"peak": float(np.max(np.abs(judged))), "mean": float(np.mean(judged)), "drift": drift,
            "alternation": alternation, "inside": inside, "steady": steady, "settled": inside and steady,
            "model_index": settled_at, "start": start}


# features of a response, for the model's agreement with the transistors

def deslipped(errors, period):
    """Phase errors made continuous across cycle slips (a step of more than half a period between
    neighbours is a slip) and shifted by whole periods so that the last lies within half a period of zero."""
    errors = np.asarray(errors, dtype=float)
    period = _positive(period, "the period")
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasurementError("a response needs two or more finite errors")
    joined = np.unwrap(errors, period=period)
    return joined - period * np.round(joined[-1] / period)


def initial_slope(errors, cycles):
    """Least-squares slope (per cycle) of the first `cycles` errors of a response."""
    errors = np.asarray(errors, dtype=float)
    cycles = int(cycles)
    if errors.ndim != 1 or cycles < 2 or errors.size < cycles or not np.all(np.isfinite(errors[:cycles])):
        raise MeasurementError(f"an initial slope over {cycles} cycles needs that many finite errors")
    return float(np.polyfit(np.arange(cycles), errors[:cycles], 1)[0])


def undershoot(errors, final):
    """The largest excursion about final of the sign opposite to the first error's, after the response
    first crosses final: (depth, always positive or zero, and where it lies, in entries, by a parabola
    through the largest entry and its neighbours); (0.0, None) when it never crosses."""
    excursion = np.asarray(errors, dtype=float) - final
    if excursion.ndim != 1 or excursion.size < 2 or not np.all(np.isfinite(excursion)):
        raise MeasurementError("an undershoot needs two or more finite errors and a finite final value")
    sign = np.sign(excursion[0])
    if sign == 0:
        raise MeasurementError("a response that starts at its final value has no undershoot")
    crossed = np.nonzero(sign * excursion < 0)[0]
    if not crossed.size:
        return 0.0, None
    index = int(crossed[0] + np.argmax(-sign * excursion[crossed[0]:]))
    depth = float(-sign * excursion[index])
    if 0 < index < excursion.size - 1:
        before, after = -sign * excursion[index - 1], -sign * excursion[index + 1]
        curve = before - 2 * depth + after
        if curve < 0:
            return depth, float(index + 0.5 * (before - after) / curve)
    return depth, float(index)


def last_outside(errors, final, tolerance):
    """Count of entries up to and including the last whose distance from final exceeds tolerance (0 when
    none does): the settling index to that tolerance."""
    excursion = np.abs(np.asarray(errors, dtype=float) - final)
    tolerance = _positive(tolerance, "the tolerance")
    if excursion.ndim != 1 or excursion.size < 1 or not np.all(np.isfinite(excursion)):
        raise MeasurementError("settling needs finite errors and a finite final value")
    outside = np.nonzero(excursion > tolerance)[0]
    return int(outside[-1] + 1) if outside.size else 0


def flagged(time, flags, samples, level):
    """For each sample time, whether any of the flag waveforms is above level there (by linear
    interpolation); every sample must lie inside the record."""
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(time)):
        raise MeasurementError("flags need a rising, finite time grid")
    if not flags:
        raise MeasurementError("no flag waveform given")
    if samples.ndim != 1 or not np.all(np.isfinite(samples)) or np.any(samples < time[0]) or np.any(samples > time[-1]):
        raise MeasurementError("a sample time lies outside the record")
    hit = np.zeros(samples.size, dtype=bool)
    for wave in flags:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasurementError("a flag waveform is garbled or not on the time grid")
        hit |= np.interp(samples, time, wave) > level
    return hit


def grid_residual(edges, period, start, stop):
    """Edges inside [start, stop] and each one less its place in an ideal train of the given period at
    the least-squares offset. The window's every period must hold exactly one edge."""
    edges = _train(edges, "a clock train", least=2)
    period = _positive(period, "the period")
    if not stop - start >= 2 * period:
        raise MeasurementError(f"the window {start:.6g} to {stop:.6g} s holds fewer than two periods")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"the window holds {inside.size} edges")
    gaps = np.diff(inside) / period
    if np.any(np.abs(gaps - 1) > 0.5):
        raise MeasurementError(f"an edge is missing or extra in the window (a gap of {np.max(gaps):.2f} or "
                               f"{np.min(gaps):.2f} periods)")
    if inside[0] - start > 1.5 * period or stop - inside[-1] > 1.5 * period:
        raise MeasurementError("the clock stops inside the window")
    return inside, time_interval_error(inside, period)


def grid_jitter_pp(trains, period, start, stop):
    """Peak-to-peak residual of each edge train against its own fitted grid of the given period, in
    the window."""
    if len(trains) < 1:
        raise MeasurementError("no edge train given")
    figures = []
    for index, train in enumerate(trains):
        try:
            _, residual = grid_residual(train, period, start, stop)
        except MeasurementError as error:
            raise MeasurementError(f"train {index}: {error}") from error
        figures.append(float(np.ptp(residual)))
    return figures


def worst(values):
    """Index and value of the largest entry; every entry must be finite."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise MeasurementError("a worst case needs one or more finite values")
    index = int(np.argmax(values))
    return index, float(values[index])


def sine_fit(time, value, frequency, start, stop, points_per_period=64):
    """Amplitude and phase (radians, of sin) of one frequency in value over [start, stop], fitted by
    least squares with an offset and a linear trend, on a uniform resampling of the record. The window
    must lie inside the record and hold one or more whole periods."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    frequency = _positive(frequency, "the frequency")
    if time.ndim != 1 or time.size < 4 or time.shape != value.shape:
        raise MeasurementError("a sine fit needs four or more points and as many times as values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MeasurementError("a sine fit needs finite values on a rising time grid")
    if start < time[0] or stop > time[-1] or (stop - start) * frequency < 1 - 1e-9:
        raise MeasurementError(f"the window {start:.6g} to {stop:.6g} s is outside the record or shorter than "
                               f"a period")
    grid = np.linspace(start, stop, int(np.ceil((stop - start) * frequency * points_per_period)) + 1)
    sampled = np.interp(grid, time, value)
    angle = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones_like(grid), (grid - start) / (stop - start), np.sin(angle), np.cos(angle)])
    weights, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return float(np.hypot(weights[2], weights[3])), float(np.arctan2(weights[3], weights[2]))
