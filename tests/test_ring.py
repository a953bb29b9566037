"""Known-answer tests of the ring and regulator measurements (no ngspice)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import vco  # noqa: E402
import vreg  # noqa: E402

NS = 1e-9
PERIOD = 0.25 * NS


def rippled(time, level, ripple=2e-3):
    """A supply with ring ripple of one period, whose cycle mean is level(t)."""
    return level(time) + ripple * np.sin(2 * np.pi * time / PERIOD)


def edges(stop, first=0.1 * NS):
    return np.arange(first, stop, PERIOD)


# cycle means, drift and settling

def test_cycle_means_remove_the_ring_ripple():
    time = np.linspace(0, 10 * NS, 40001)
    centres, means = vco.cycle_means(time, rippled(time, lambda t: 0.5 + 0 * t), edges(10 * NS))
    assert means == pytest.approx(0.5, abs=1e-6)
    assert centres[0] == pytest.approx(0.1 * NS + PERIOD / 2)


def test_cycle_means_follow_a_ramp():
    time = np.linspace(0, 10 * NS, 40001)
    centres, means = vco.cycle_means(time, rippled(time, lambda t: 0.5 + 1e6 * t), edges(10 * NS))
    assert means == pytest.approx(0.5 + 1e6 * centres, abs=1e-6)


@pytest.mark.parametrize("garble", ["short", "nan", "backwards", "outside"])
def test_cycle_means_refuse_garbled_input(garble):
    time = np.linspace(0, 10 * NS, 4001)
    value = 0.5 + 0 * time
    train = edges(10 * NS)
    if garble == "short":
        value = value[:-3]
    elif garble == "nan":
        value[100] = np.nan
    elif garble == "backwards":
        train = train[::-1]
    else:
        train = np.append(train, 11 * NS)
    with pytest.raises(vco.BenchError):
        vco.cycle_means(time, value, train)


@pytest.mark.parametrize("rate", [0.2e6, -0.2e6, 0.02e6])
def test_drift_rate_has_the_ramp_slope_and_sign(rate):
    time = np.linspace(0, 10 * NS, 40001)
    centres, means = vco.cycle_means(time, rippled(time, lambda t: 0.5 + rate * t), edges(10 * NS))
    assert vco.drift_rate(centres, means, 6 * NS, 10 * NS) == pytest.approx(rate, rel=1e-3)


def test_drift_rate_needs_three_cycles():
    centres, means = np.array([1e-9, 2e-9, 3e-9]), np.array([0.5, 0.5, 0.5])
    with pytest.raises(vco.BenchError):
        vco.drift_rate(centres, means, 1.5e-9, 3e-9)


def decaying(time, tau, step=10e-3, release=0.1 * NS):
    return rippled(time, lambda t: 0.5 + np.where(t < release, -step, -step * np.exp(-(t - release) / tau)))


@pytest.mark.parametrize("tau", [0.3 * NS, 0.6 * NS])
def test_settling_time_of_an_exponential(tau):
    # 10 mV to 0.2 mV takes tau * ln(50)
    time = np.linspace(0, 12 * NS, 48001)
    centres, means = vco.cycle_means(time, decaying(time, tau), edges(12 * NS))
    settle, final = vco.settling_time(centres, means, 0.1 * NS, 4 * NS)
    assert final == pytest.approx(0.5, abs=1e-5)
    assert settle == pytest.approx(tau * np.log(50), abs=PERIOD)


def test_settling_time_counts_the_last_exit_of_a_ringing_response():
    time = np.linspace(0, 12 * NS, 48001)
    level = lambda t: 0.5 + np.where(t < 3 * NS, 0.0, 0.0) + np.where((t > 2 * NS) & (t < 3 * NS), 1e-3, 0.0)
    centres, means = vco.cycle_means(time, rippled(time, level), edges(12 * NS))
    settle, _ = vco.settling_time(centres, means, 0.1 * NS, 4 * NS)
    assert settle == pytest.approx(3 * NS - 0.1 * NS, abs=2 * PERIOD)


def test_settling_time_refuses_a_run_still_drifting():
    time = np.linspace(0, 12 * NS, 48001)
    centres, means = vco.cycle_means(time, rippled(time, lambda t: 0.5 + 0.1e6 * t), edges(12 * NS))
    with pytest.raises(vco.BenchError):
        vco.settling_time(centres, means, 0.1 * NS, 4 * NS)


def ring_data(rate, stop=4 * NS):
    time = np.linspace(0, stop, 16001)
    vring = rippled(time, lambda t: 0.5 + rate * t)
    phase = np.where(np.sin(2 * np.pi * (time - 0.1 * NS) / PERIOD) > 0, 0.5, 0.0)
    return {"time": time, "v(vring)": vring, "v(ph0)": phase}


def test_regulated_window_passes_a_still_supply_and_fails_a_moving_one():
    assert abs(vco.regulated_window_check(ring_data(0.0), 2.8 * NS, 4 * NS)) < 1e3
    assert vco.regulated_window_check(ring_data(0.04e6), 2.8 * NS, 4 * NS) == pytest.approx(0.04e6, rel=0.05)
    with pytest.raises(vco.BenchError):
        vco.regulated_window_check(ring_data(0.06e6), 2.8 * NS, 4 * NS)
    with pytest.raises(vco.BenchError):
        vco.regulated_window_check(ring_data(-0.06e6), 2.8 * NS, 4 * NS)


# the regulator's ring load

def test_ring_load_line_through_two_points():
    load = vreg.ring_load_from([(0.49, 5.0e-3), (0.51, 5.6e-3)], capacitance=0.8e-12, at=0.50)
    assert load["conductance"] == pytest.approx(0.03)
    assert load["current"] == pytest.approx(5.3e-3)
    text = vreg.ring_load_text(load)
    assert "ring stand-in" in text
    assert "0.03" in text


@pytest.mark.parametrize("points", [[(0.51, 5.6e-3), (0.49, 5.0e-3)], [(0.49, 5.6e-3), (0.51, 5.0e-3)],
                                    [(0.49, np.nan), (0.51, 5.6e-3)], [(0.49, 5.0e-3)]])
def test_ring_load_refuses_garbled_or_falling_points(points):
    with pytest.raises(ValueError):
        vreg.ring_load_from(points, capacitance=0.8e-12, at=0.5)


def test_ring_capacitance_from_a_triangle():
    # I = I0 + g (V - V0) + C dV/dt, swept up then down at 5 mV/ns
    slope, capacitance, conductance = 5e6, 0.8e-12, 0.03
    rising = np.linspace(0.48, 0.52, 50)
    up = 5.3e-3 + conductance * (rising - 0.5) + capacitance * slope
    down = 5.3e-3 + conductance * (rising - 0.5) - capacitance * slope
    assert vreg.capacitance_from_sweeps(rising, up, rising, down, slope, 0.5) == pytest.approx(capacitance, rel=1e-6)
    with pytest.raises(ValueError):
        vreg.capacitance_from_sweeps(rising, down, rising, up, slope, 0.5)


@pytest.mark.parametrize("amplitude,phase,start,stop", [(0.2e-3, 0.0, 4, 44), (0.4e-3, 1.0, 4, 44),
                                                        (0.2e-3, 1.0, 6, 30), (0.4e-3, 0.0, 6, 30)])
def test_sine_fit_finds_the_amplitude_under_a_drift(amplitude, phase, start, stop):
    time = np.linspace(start * NS, stop * NS, 4 * (stop - start))
    value = 0.5 + 1e4 * time + amplitude * np.sin(2 * np.pi * 50e6 * time + phase)
    assert vreg.sine_fit(time, value, 50e6) == pytest.approx(amplitude, rel=1e-6)
    assert vreg.sine_fit(time, value, 100e6) < 0.2 * amplitude


@pytest.mark.parametrize("stop,broken", [(44 * NS, True), (10 * NS, False)])
def test_sine_fit_refuses_garbled_or_short_records(stop, broken):
    time = np.linspace(4 * NS, stop, 160)
    value = 0.5 + 0 * time
    if broken:
        value[3] = np.nan
    with pytest.raises(ValueError):
        vreg.sine_fit(time, value, 50e6)


def test_regulated_window_widens_to_four_cycles_of_a_slow_ring():
    # a 1.2 ns window of a 2 GHz ring holds two whole cycles: the check still judges the drift
    data = ring_data(0.0, stop=5 * NS)
    data["v(ph0)"] = np.where(np.sin(2 * np.pi * data["time"] / (0.5 * NS)) > 0, 0.5, 0.0)
    data["v(vring)"] = 0.5 + 2e-3 * np.sin(2 * np.pi * data["time"] / (0.5 * NS)) + 0.1e6 * data["time"]
    with pytest.raises(vco.BenchError):
        vco.regulated_window_check(data, 3.8 * NS, 5 * NS)


# band-step settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_to_an_exponential_either_way(sign):
    # 5 % off, tau 200 ns: within 0.1 % after tau ln(50)
    times = np.linspace(0, 3e-6, 301)
    values = 4.0 * (1 + sign * 0.05 * np.exp(-times / 200e-9))
    assert vco.settle_to(times, values, 4.0, 1e-3) == pytest.approx(200e-9 * np.log(50), rel=0.01)


def test_settle_to_takes_the_last_exit():
    times = np.array([0, 1, 2, 3, 4, 5.0]) * 1e-7
    values = np.array([3.0, 4.0, 4.2, 4.0, 4.0, 4.0])
    assert vco.settle_to(times, values, 4.0, 1e-3) == pytest.approx(2.95e-7, abs=0.06e-7)


@pytest.mark.parametrize("values,final", [([4.0, np.nan, 4.0], 4.0), ([4.0, 4.0, 4.2], 4.0), ([4.0, 4.0, 4.0], 0.0)])
def test_settle_to_refuses_garbled_or_unsettled_records(values, final):
    with pytest.raises(vco.BenchError):
        vco.settle_to([0, 1e-7, 2e-7], values, final, 1e-3)


# the regulator bench's ring decks: band search, the dc-only load and the load kept by temperature

def test_ring_load_for_operating_points_has_no_capacitor():
    load = vreg.ring_load_from([(0.49, 5.0e-3), (0.51, 5.6e-3)], capacitance=None, at=0.50)
    assert load["conductance"] == pytest.approx(0.03) and load["current"] == pytest.approx(5.3e-3)
    text = vreg.ring_load_text(load)
    assert "gring_standin" in text and "iring_standin" in text
    assert "cring_standin" not in text and "operating points only" in text
    assert "cring_standin vring 0 8e-13" in vreg.ring_load_text(dict(load, capacitance=0.8e-12))


@pytest.mark.parametrize("capacitance", [np.nan, 0.0, -1e-12])
def test_ring_load_still_refuses_a_garbled_capacitance(capacitance):
    with pytest.raises(ValueError):
        vreg.ring_load_from([(0.49, 5.0e-3), (0.51, 5.6e-3)], capacitance=capacitance, at=0.5)


def fake_ring(monkeypatch, frequencies):
    """vco.sweep replaced by one frequency a band (the ring's line 5 mA at 0.465 V, 30 mS); returns the
    (band, deck name) of every sweep."""
    swept = []

    def sweep(band, levels, folder, regulated, temp=None, name=None, vdd=None):
        swept.append((band, name))
        return [{"f_ghz": frequencies[band], "vring_v": level, "current_ma": 5.0 + 30 * (level - 0.465)}
                for level in levels]

    monkeypatch.setattr(vco, "sweep", sweep)
    monkeypatch.setattr(vreg, "_FOUND", [])
    monkeypatch.setattr(vreg, "_LINES", {})
    monkeypatch.setattr(vreg, "_LOADS", {})
    return swept


@pytest.mark.parametrize("power", [0.3, 1.0, 3.0])
def test_lock_band_is_the_bisections_band_in_fewer_decks(monkeypatch, power):
    frequencies = [1 / (0.15 + 0.45 * (band / 31) ** power) for band in range(32)]
    swept = fake_ring(monkeypatch, frequencies)
    band = vreg.lock_band(folder="unused")
    faster, slower = 0, 31
    while slower - faster > 1:
        half = (faster + slower) // 2
        faster, slower = (half, slower) if frequencies[half] > 4.0 else (faster, half)
    assert band == min((faster, slower), key=lambda code: abs(frequencies[code] - 4.0))
    assert len(swept) == len({code for code, _ in swept})
    if power == 1.0:
        assert len(swept) <= 5


@pytest.mark.parametrize("guess", [0, 8, 31])
def test_lock_band_from_any_first_guess_and_the_next_from_the_last_found(monkeypatch, guess):
    frequencies = [1 / (0.2 + 0.02 * band) for band in range(32)]
    swept = fake_ring(monkeypatch, frequencies)
    monkeypatch.setattr(vreg, "GUESS_BAND", guess)
    assert vreg.lock_band(folder="unused") == 3
    assert len(swept) <= 4 and len(swept) == len({code for code, _ in swept})
    # the next search starts at the band found
    del swept[:]
    assert vreg.lock_band(folder="unused") == 3 and swept[0][0] == 3 and len(swept) == 2


@pytest.mark.parametrize("frequencies", [[3.9 - 0.01 * band for band in range(32)],
                                         [4.6 - 0.01 * band for band in range(32)]])
def test_lock_band_refuses_4_ghz_beyond_the_end_bands(monkeypatch, frequencies):
    fake_ring(monkeypatch, frequencies)
    with pytest.raises(vreg.spice.SimulationError):
        vreg.lock_band(folder="unused")


def test_next_band_on_the_period_line_and_past_a_slow_band():
    # period 0.19 ns + 0.02 ns a code: 4 GHz at code 3, from either end of the line
    ghz = {band: 1 / (0.19 + 0.02 * band) for band in (9, 20)}
    assert vreg.next_band(ghz, 9) == 3 and vreg.next_band(ghz, 20) == 3
    # from one band alone, the nominal rate: a slow band steps down, a fast one up
    assert vreg.next_band({10: 4.0}, 10) == 10
    assert vreg.next_band({10: 3.5}, 10) == 7
    assert vreg.next_band({10: 2.0}, 10) == 0
    assert vreg.next_band({10: 8.0}, 10) == 31
    assert vreg.next_band({24: 0.0}, 24) == 12


def test_ring_rejection_fits_one_point_two_periods_past_the_onset(monkeypatch):
    # a 4 GHz ring; VRING's ripple 40 uV from 6 ns, a 30 uV step inside the onset that the fit leaves out
    decks = []
    monkeypatch.setattr(vreg, "ring_load", lambda *arguments: {"band": 7})
    monkeypatch.setattr(vco, "simulate", lambda body, *arguments: decks.append(body))
    time = np.arange(0, 30 * NS + 1e-15, 2e-12)
    ripple = 40e-6 * np.sin(2 * np.pi * 50e6 * (time - 4 * NS)) + np.where(time < 6 * NS, 30e-6, 0.0)
    data = {"time": time, "v(ph0)": 0.23 + 0.23 * np.sin(2 * np.pi * 4e9 * time), "v(vring)": 0.465 + ripple}
    monkeypatch.setattr(vreg.spice, "read_raw", lambda path: data)
    assert vreg.ring_rejection("tt", 125.0, folder="unused") == pytest.approx(40e-6 / 10e-3, rel=2e-3)
    assert ".tran 2p 3e-08" in decks[0] and "sin({vdd} 0.01 5e+07 4e-09 0)" in decks[0]


def test_bias_points_take_the_line_at_the_corners_temperature_and_no_triangle(monkeypatch):
    frequencies = [5.0 - 0.1 * band for band in range(32)]
    swept = fake_ring(monkeypatch, frequencies)
    decks = []

    def run(body, folder, name, corner=None, cells=None):
        decks.append((name, body))
        return "\n".join(f"bias_point {t} {s} 0.466 1e-5" for t in (-40, 125) for s in (0.665, 0.735))

    monkeypatch.setattr(vreg.spice, "run", run)
    monkeypatch.setattr(vco, "simulate", lambda *arguments, **keywords: pytest.fail("no ring transient"))
    rows = vreg.bias_points("tt", folder="unused")
    assert len(rows) == 4
    assert [name for name, _ in decks] == ["bias"]
    assert "gring_standin" in decks[0][1] and "cring_standin" not in decks[0][1]
    assert {name for _, name in swept} >= {"ring_points"}
    # asked again, at the corner's temperature by number, the line is not run again
    count = len(swept)
    vreg.ring_line("tt", 25.0, "unused")
    assert len(swept) == count


def test_a_load_kept_from_an_end_serves_the_corners_own_temperature(monkeypatch):
    fake_ring(monkeypatch, [5.0 - 0.1 * band for band in range(32)])
    full = {"conductance": 0.03, "current": 5e-3, "at": 0.465, "capacitance": 0.7e-12}
    monkeypatch.setitem(vreg._LOADS, ("ss", 125.0), full)
    assert vreg.ring_load("ss", None, "unused") is full
    assert "cring_standin vring 0 7e-13" in vreg.dc_load_text("ss", None, "unused")
    assert vreg._load_key("ff", None) == ("ff", -40.0)
