import sys
from pathlib import Path

import numpy as np
import pytest

from zebra import measure
from zebra.measure import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ripple  # noqa: E402

PS = 1e-12
T = 250 * PS
FM = 50e6
START, STOP = 20e-9, 120e-9


def clock(amplitude=0.0, offset=0.0, period=T, stop=130e-9, phase=0.0, drop=None, extra=None):
    """Rising edges of a 4 GHz clock from 10 ns, each moved by amplitude*sin(2 pi 50 MHz t + phase)."""
    grid = 10e-9 + np.arange(int((stop - 10e-9) / period)) * period
    edges = grid + offset + amplitude * np.sin(2 * np.pi * FM * grid + phase)
    if drop is not None:
        edges = np.delete(edges, drop)
    if extra is not None:
        edges = np.sort(np.append(edges, extra))
    return edges


def square(rises, falls, vdd=0.7, ramp=10 * PS):
    """A piecewise-linear square wave through vdd/2 at each rise and fall."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    time, value = [0.0], [0.0]
    for at, high in events:
        time += [at - ramp / 2, at + ramp / 2]
        value += [vdd * (1 - high), vdd * high]
    time.append(events[-1][0] + 1e-9)
    value.append(value[-1])
    return np.array(time), np.array(value)


# edges against a fitted 250 ps grid

@pytest.mark.parametrize("amplitude", [1 * PS, 2.5 * PS])
def test_sinusoidal_edge_error_reads_twice_its_amplitude(amplitude):
    figure = measure.grid_jitter_pp([clock(amplitude)], T, START, STOP)[0]
    assert figure == pytest.approx(2 * amplitude, rel=0.01)


def test_static_offset_is_removed():
    assert measure.grid_jitter_pp([clock(2 * PS, offset=37 * PS)], T, START, STOP)[0] == pytest.approx(
        measure.grid_jitter_pp([clock(2 * PS)], T, START, STOP)[0], abs=1e-3 * PS)


def test_the_period_is_held_not_fitted():
    # 0.1 ps of period error over 400 edges is a 40 ps ramp
    figure = measure.grid_jitter_pp([clock(period=T + 0.1 * PS)], T, START, STOP)[0]
    assert figure == pytest.approx(40 * PS, rel=0.02)


def test_residual_sign_follows_the_edge():
    edges, residual = measure.grid_residual(clock(2 * PS), T, START, STOP)
    amplitude, phase = measure.sine_fit(edges, residual, FM, edges[0], edges[-1])
    assert amplitude == pytest.approx(2 * PS, rel=0.01)
    assert np.angle(np.exp(1j * (phase - 2 * np.pi * FM * edges[0]))) == pytest.approx(0, abs=0.02)
    _, inverted = measure.grid_residual(clock(-2 * PS), T, START, STOP)
    assert inverted == pytest.approx(-residual, abs=1e-3 * PS)


def test_rising_edges_are_measured_not_falling():
    rises = clock(3 * PS)
    falls = clock(0.5 * PS) + T / 2
    time, value = square(rises, falls)
    rising = ripple.clock_trains({"time": time, "v(ck0)": value}, ["v(ck0)"], 0.35)
    assert measure.grid_jitter_pp(rising, T, START, STOP)[0] == pytest.approx(6 * PS, rel=0.01)
    falling = measure.edges(time, value, 0.35, edge="fall")
    assert measure.grid_jitter_pp([falling], T, START, STOP)[0] == pytest.approx(1 * PS, rel=0.02)


@pytest.mark.parametrize("trains, index", [
    ([clock(1 * PS), clock(3 * PS)], 1),
    ([clock(3 * PS), clock(1 * PS)], 0),
    ([clock(1 * PS), clock(3 * PS), clock(2 * PS)], 1),
])
def test_worst_phase_in_either_order(trains, index):
    found, value = measure.worst(measure.grid_jitter_pp(trains, T, START, STOP))
    assert found == index
    assert value == pytest.approx(6 * PS, rel=0.01)


@pytest.mark.parametrize("edges", [
    clock(drop=200),
    clock(extra=60e-9 + T / 3),
    clock(stop=90e-9),
    np.array([]),
    clock()[::-1],
    np.where(np.arange(clock().size) == 150, np.nan, clock()),
])
def test_missing_extra_or_garbled_edges_fail(edges):
    with pytest.raises(MeasurementError):
        measure.grid_jitter_pp([edges], T, START, STOP)


def test_empty_window_list_or_short_window_fail():
    with pytest.raises(MeasurementError):
        measure.grid_jitter_pp([], T, START, STOP)
    with pytest.raises(MeasurementError):
        measure.grid_jitter_pp([clock()], T, START, START + T)
    with pytest.raises(MeasurementError):
        measure.worst([1.0, np.nan])


# sine fit of a waveform

def test_sine_fit_reads_amplitude_and_phase_on_an_uneven_grid():
    time = np.sort(np.random.default_rng(5).uniform(0, 140e-9, 20000))
    value = 0.47 + 2e-6 * time + 0.25e-3 * np.sin(2 * np.pi * FM * (time - START) - 0.7)
    amplitude, phase = measure.sine_fit(time, value, FM, START, STOP)
    assert amplitude == pytest.approx(0.25e-3, rel=0.01)
    assert phase == pytest.approx(-0.7, abs=0.02)
    doubled, _ = measure.sine_fit(time, 2 * value, FM, START, STOP)
    assert doubled == pytest.approx(0.5e-3, rel=0.01)


@pytest.mark.parametrize("time, value, start, stop", [
    (np.linspace(0, 100e-9, 50), np.zeros(50), 20e-9, 120e-9),
    (np.linspace(0, 140e-9, 50), np.zeros(49), 20e-9, 120e-9),
    (np.linspace(0, 140e-9, 50), np.where(np.arange(50) == 9, np.nan, 0.0), 20e-9, 120e-9),
    (np.linspace(0, 140e-9, 50)[::-1], np.zeros(50), 20e-9, 120e-9),
    (np.linspace(0, 140e-9, 50), np.zeros(50), 20e-9, 30e-9),
])
def test_sine_fit_refuses_garbled_or_short_records(time, value, start, stop):
    with pytest.raises(MeasurementError):
        measure.sine_fit(time, value, FM, start, stop)


# the bench's deck and its settling rule

def test_deck_sets_every_parameter_once():
    values = ripple.deck_values(13, 0.3312, 16.1e-9, 0.01)
    text = ripple.deck_text(values, 213e-9)
    assert ".param b0=1 b1=0 b2=1 b3=1 b4=0" in text
    assert "ripple=0.01 " in text and "fripple=50000000 " in text
    assert f"ripple_start={16.1e-9 + ripple.SETTLE_CYCLES * 4e-9:.12g}" in text
    assert "tran 2p 2.130000e-07 0 2p" in text
    quiet = ripple.deck_text(ripple.deck_values(13, 0.3312, 16.1e-9, 0.0), 213e-9)
    assert "ripple=0 " in quiet
    with pytest.raises(ripple.RippleBenchError):
        ripple.deck_text(dict(values, unknown=1.0), 213e-9)


def loop_wave(errors, first=16e-9):
    ref = first + np.arange(len(errors)) * 4e-9
    fb = ref + np.asarray(errors)
    ref_time, ref_value = square(ref, ref + 2e-9)
    fb_time, fb_value = square(fb, fb + 2e-9)
    time = np.union1d(ref_time, fb_time)
    return {"time": time, "v(ref)": np.interp(time, ref_time, ref_value),
            "v(fb)": np.interp(time, fb_time, fb_value)}


@pytest.mark.usefixtures("outside_signoff")
@pytest.mark.parametrize("errors, settled, drift", [
    (np.full(24, 3 * PS), True, 0.0),
    (np.r_[np.zeros(16), np.arange(8) * 0.1] * PS, False, 0.1 * PS),
    (np.r_[np.zeros(16), -np.arange(8) * 0.1] * PS, False, -0.1 * PS),
    (np.r_[np.zeros(16), np.arange(8) * 0.02] * PS, True, 0.02 * PS),
    (np.r_[np.zeros(16), np.full(8, 25.0)] * PS, False, 0.0),
])
def test_settling_rule(errors, settled, drift):
    wave = loop_wave(errors)
    judged = ripple.settling(wave, 16e-9 + 24 * 4e-9 - 2e-9)
    assert judged["settled"] == settled
    assert judged["drift"] == pytest.approx(drift, abs=1e-3 * PS)
    assert judged["carried"] == pytest.approx(drift * 25, abs=0.03 * PS)
    assert judged["mean"] == pytest.approx(np.mean(errors[-8:]), abs=1e-3 * PS)


def test_difference_pairs_edges_one_to_one():
    loud = {"clock_edges": [clock(2 * PS), clock(1 * PS)]}
    calm = {"clock_edges": [clock(), clock()]}
    assert ripple.difference_pp(loud, calm) == pytest.approx([4 * PS, 2 * PS], rel=0.01)
    with pytest.raises(ripple.RippleBenchError):
        ripple.difference_pp({"clock_edges": [clock(drop=5)]}, {"clock_edges": [clock()]})
