import sys
from pathlib import Path

import numpy as np
import pytest

from zebra import measure
from zebra.measure import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import ripple  # noqa: E402

PS = 1e-12
T = 250 * PS
FM = 50e6
CASES = Path(__file__).resolve().parent / "cases"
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


# the bench's deck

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


def test_run_is_the_pre_roll_and_three_ripple_periods():
    assert ripple.RIPPLE_WINDOW == pytest.approx(60e-9)
    assert ripple.JUDGED_CYCLES == 15
    assert ripple.run_stop(16e-9) == pytest.approx(16e-9 + ripple.SETTLE_CYCLES * 4e-9 + 60e-9 + 250e-12)


def _instances(lines):
    return [line for line in lines if line.strip() and not line.startswith("*")]


def test_deck_wires_the_top_level_with_the_lock_detector():
    root = Path(__file__).resolve().parent.parent
    top = (root / "spice" / "pll.spice").read_text().splitlines()
    deck = ripple.DECK.read_text()
    lean = deck[deck.index(".subckt pll_ripple"):deck.index(".ends pll_ripple")].splitlines()
    expected = [line for line in _instances(top) if not line.startswith((".subckt", ".ends"))]
    found = [line for line in _instances(lean) if not line.startswith(".subckt")]
    assert found == expected
    ports = top[0].split()[2:]
    # the flags are the only ports of the top level that the deck keeps inside
    assert lean[0].split()[2:] == [port for port in ports if port not in ("ERRUP", "ERRDN")]
    assert "lockdet" in ripple.CELLS and not any(line.startswith("Nstandin_") for line in lean)


def test_idle_run_rewrites_the_deck():
    body = ripple.deck_text(ripple.deck_values(13, 0.3312, 1e-6, 0.0), 52e-9)
    idle = loop.idle_body(body, 52e-9, "idle.raw")
    assert "Venable enablesrc 0 0" in idle and "Vref refsrc 0 0" in idle
    assert ".param vpreset=0.3312" in idle
    assert "v(xpll.up)" in idle and "v(xpll.xlf.nz)" in idle


# the start in lock

def idle_wave(fb_first, vdd=0.7, preset=0.33, above=0.0, kick=0.0, stop=32e-9):
    """The idle run's record to stop: FB rising every 4 ns from fb_first, the detector held idle, C1 risen
    by kick from preset and VTUNE above it by above."""
    time, fb = square(fb_first + np.arange(5) * 4e-9, fb_first + 2e-9 + np.arange(5) * 4e-9, vdd)
    time[-1] = max(time[-1], stop)
    c1 = preset + kick * time / time[-1]
    return {"time": time, "v(fb)": fb, "v(xpll.up)": np.zeros(time.size), "v(xpll.dn)": np.zeros(time.size),
            "v(xpll.xlf.nz)": c1, "v(xpll.vtune)": c1 + above}


@pytest.mark.usefixtures("outside_signoff")
@pytest.mark.parametrize("offset", [300e-6, -500e-6])
def test_lock_start_moves_the_preset_and_leads_fb(monkeypatch, offset):
    decks = []

    def settled_offset(folder, r1, stop, body, setting):
        decks.append((stop, body))
        return dict(offset=offset, drift=0.0, method=setting[0], cost=1.0)

    monkeypatch.setattr(ripple.loop, "settled_offset", settled_offset)
    monkeypatch.setattr(ripple.spice, "read_raw", lambda path: idle_wave(14e-9))
    lock = dict(lock_band=13, vtune_lock_v=0.33, kvco_ghz_per_v=3.0)
    start = ripple.lock_start("unused", lock, 1e3, loop.WHOLE_SETTINGS[0])
    # the ring runs offset fast: the preset falls by offset * 4 GHz / Kvco
    assert start["vtune"] == pytest.approx(0.33 - offset * 4 / 3.0, abs=1e-9)
    assert start["held"]["above_c1"] == pytest.approx(0.0, abs=1e-12)
    assert start["fb_idle"] == pytest.approx(14e-9, abs=0.1 * PS)
    assert start["fb_first"] == pytest.approx(14e-9 + offset * 13.5e-9, abs=0.1 * PS)
    # REF's crossing leads FB's predicted first edge by REF_LEAD (2 ps), not lags it
    assert start["ref_first"] + ripple.REF_HALF_RAMP == pytest.approx(start["fb_first"] - 2 * PS, abs=0.01 * PS)
    # the idle run stops at IDLE_STOP (32 ns), the deck it rewrites too
    assert decks[0][0] == ripple.IDLE_STOP == pytest.approx(32e-9)
    assert f"tran 2p {ripple.IDLE_STOP:.6e} 0 2p" in decks[0][1]


# the held band: searched at the other temperature end, its lock point at the run's own

def held_calls(monkeypatch, run_temp):
    """held_lock_point with the search and the decks replaced by records of the temperatures they ran at."""
    calls = []
    monkeypatch.setenv("SIGNOFF_TEMP", str(run_temp))

    def band_search(folder, window=None, temp=None):
        calls.append(("search", Path(folder).name, temp))
        return 5, {}

    def regulator_window(folder, regulated, temp=None, vdd=None, name="regulator"):
        calls.append(("window", Path(folder).name, temp))
        return {ripple.vco.VTUNE_LOW: 0.41, ripple.vco.VTUNE_HIGH: 0.52}

    def sweep(band, levels, folder, regulated, temp=None, name=None, vdd=None, lengths=None):
        calls.append(("row", band, tuple(levels), temp))
        return [dict(f_ghz=3.8), dict(f_ghz=4.1)]

    def lock_point(folder, table, regulated, temp=None, band=None):
        calls.append(("lock", band, table[band][1]["f_ghz"], table[band][2]["f_ghz"], temp))
        return dict(lock_band=band, vtune_lock_v=0.47)

    monkeypatch.setattr(ripple.loop, "band_search", band_search)
    monkeypatch.setattr(ripple.vco, "regulator_window", regulator_window)
    monkeypatch.setattr(ripple.vco, "sweep", sweep)
    monkeypatch.setattr(ripple.vco, "lock_point", lock_point)
    return calls


@pytest.mark.parametrize("run_temp, search_temp", [(125, -40.0), (-40, 125.0)])
def test_held_band_is_searched_at_the_other_end_and_locked_at_the_run(monkeypatch, tmp_path, run_temp, search_temp):
    calls = held_calls(monkeypatch, run_temp)
    lock = ripple.held_lock_point(tmp_path)
    assert calls[0] == ("search", "search", search_temp)
    # the window, the band's row and its lock point at the run's temperature (None: the header's)
    assert calls[1] == ("window", "vco", None)
    assert calls[2] == ("row", 5, (0.41, 0.52), None)
    assert calls[3] == ("lock", 5, 3.8, 4.1, None)
    assert lock["search_temp"] == search_temp and lock["lock_band"] == 5


def test_divider_release_falls_between_ring_edges():
    # the ring starts at START_RELEASE on a 250 ps grid: the release lies half a period off it
    periods = (ripple.DIVIDER_RELEASE - loop.START_RELEASE) / ripple.CLOCK_PERIOD
    assert periods % 1 == pytest.approx(0.5, abs=1e-6)
    assert ripple.deck_values(5, 0.35, 14e-9, 0.0)["divider_release"] == ripple.DIVIDER_RELEASE


def test_held_band_refuses_a_run_between_the_ends(monkeypatch, tmp_path):
    calls = held_calls(monkeypatch, 25)
    with pytest.raises(ripple.RippleBenchError, match="temperature end"):
        ripple.held_lock_point(tmp_path)
    assert calls == []


@pytest.mark.usefixtures("outside_signoff")
@pytest.mark.parametrize("above", [60e-6, -20e-6])
def test_lock_start_takes_the_preset_from_vtune_in_the_window(monkeypatch, above):
    # VTUNE held above C1 by the leakage (not C1's kick, which the run's C1 gets again): the ring's offset was
    # read there, so the preset rises by it, and the run's ring, faster than the idle run's, puts FB earlier
    monkeypatch.setattr(ripple.loop, "settled_offset",
                        lambda folder, r1, stop, body, setting: dict(offset=300e-6, drift=0.0, method="trap", cost=1.0))
    monkeypatch.setattr(ripple.spice, "read_raw", lambda path: idle_wave(14e-9, above=above, kick=8e-6, stop=1e-6))
    lock = dict(lock_band=13, vtune_lock_v=0.33, kvco_ghz_per_v=3.0)
    start = ripple.lock_start("unused", lock, 1e3, loop.WHOLE_SETTINGS[0])
    # C1 still rising 8 uV a microsecond: the window's mean lies 4 ns of it below C1's end
    above -= 8e-6 * 4e-9 / 1e-6
    assert start["vtune"] == pytest.approx(0.33 + above - 300e-6 * 4 / 3.0, abs=1e-10)
    assert start["held"]["kick"] == pytest.approx(8e-6 * 32e-9 / 1e-6, rel=1e-6)
    slower = 300e-6 - above * 3.0 / 4
    assert start["fb_first"] == pytest.approx(14e-9 + slower * 13.5e-9, abs=0.01 * PS)


def test_filter_state_known_answer():
    # C1 rises 10 uV over the record, VTUNE 70 uV above it: the window's mean less C1 at the window's end
    wave = idle_wave(14e-9, preset=0.31, above=70e-6, kick=10e-6)
    held = ripple.filter_state(wave, 24e-9, 32e-9)
    assert held["above_c1"] == pytest.approx(70e-6 - 10e-6 * 4e-9 / wave["time"][-1], rel=1e-3)
    assert held["kick"] == pytest.approx(10e-6 * 32e-9 / wave["time"][-1], rel=1e-6)
    # below C1 reads negative: a swapped sign would move the preset the wrong way
    below = ripple.filter_state(idle_wave(14e-9, preset=0.31, above=-70e-6), 24e-9, 32e-9)
    assert below["above_c1"] == pytest.approx(-70e-6, rel=1e-6)


@pytest.mark.parametrize("change", ["no c1", "nan", "short", "empty window"])
def test_filter_state_refuses_missing_or_garbled_records(change):
    wave = idle_wave(14e-9, above=5e-6)
    start, stop = 24e-9, 32e-9
    if change == "no c1":
        del wave["v(xpll.xlf.nz)"]
    elif change == "nan":
        wave["v(xpll.vtune)"] = np.where(wave["time"] > 25e-9, np.nan, wave["v(xpll.vtune)"])
    elif change == "short":
        stop = 40e-9
    else:
        start, stop = 30.5e-9, 30.6e-9
    with pytest.raises(ripple.RippleBenchError):
        ripple.filter_state(wave, start, stop)


@pytest.mark.usefixtures("outside_signoff")
def test_lock_start_refuses_a_busy_detector_or_no_fb(monkeypatch):
    monkeypatch.setattr(ripple.loop, "settled_offset",
                        lambda folder, r1, stop, body, setting: dict(offset=0.0, drift=0.0, method="trap", cost=1.0))
    lock = dict(lock_band=13, vtune_lock_v=0.33, kvco_ghz_per_v=3.0)
    busy = idle_wave(14e-9)
    busy["v(xpll.dn)"] = np.where(busy["time"] > 13e-9, 0.7, 0.0)
    monkeypatch.setattr(ripple.spice, "read_raw", lambda path: busy)
    with pytest.raises(ripple.RippleBenchError):
        ripple.lock_start("unused", lock, 1e3, loop.WHOLE_SETTINGS[0])
    silent = dict(idle_wave(14e-9), **{"v(fb)": np.zeros(idle_wave(14e-9)["time"].size)})
    monkeypatch.setattr(ripple.spice, "read_raw", lambda path: silent)
    with pytest.raises(ripple.RippleBenchError):
        ripple.lock_start("unused", lock, 1e3, loop.WHOLE_SETTINGS[0])


# the settling rule

def tail(first, count, start=10.0, decay=0.8, final=-1.5):
    """A settled loop's decaying tail: errors (s) of REF edges first .. first+count-1."""
    return (final + start * decay ** np.arange(first, first + count)) * PS


def test_ramp_across_the_lock_window_fails():
    judged = ripple.judge(np.linspace(-19, 19, 15) * PS)
    assert not judged["settled"]
    assert judged["drift"] == pytest.approx(38 / 14 * PS, rel=1e-6)
    assert judged["peak"] <= ripple.LOCK_WINDOW


def test_alternation_within_the_lock_window_fails():
    errors = 15 * PS * (-1.0) ** np.arange(15)
    judged = ripple.judge(errors)
    assert not judged["settled"]
    assert judged["alternation"] == pytest.approx(30 * PS, rel=0.08)
    assert abs(judged["drift"]) < 0.2 * PS


def test_decaying_tail_passes():
    judged = ripple.judge(tail(21, 15))
    assert judged["settled"]
    assert judged["drift"] < 0 and abs(judged["carried"]) < 0.5 * PS
    assert judged["alternation"] < 0.01 * PS
    # the same tail fifteen cycles earlier still moves too fast
    assert not ripple.judge(tail(6, 15))["settled"]


@pytest.mark.parametrize("slope, settled", [(0.05, True), (0.08, False), (-0.05, True), (-0.08, False)])
def test_drift_is_carried_over_the_ripple_window(slope, settled):
    errors = (3 + slope * np.arange(15)) * PS
    judged = ripple.judge(errors)
    assert judged["carried"] == pytest.approx(15 * slope * PS, rel=1e-6)
    assert judged["settled"] == settled


@pytest.mark.parametrize("amplitude, settled", [(0.3, True), (0.6, False)])
def test_alternation_limit(amplitude, settled):
    errors = (2 + amplitude * (-1.0) ** np.arange(15)) * PS
    judged = ripple.judge(errors)
    assert judged["alternation"] == pytest.approx(2 * amplitude * PS, rel=0.08)
    assert judged["settled"] == settled


def test_error_outside_the_lock_window_fails():
    assert not ripple.judge(np.full(15, 21 * PS))["settled"]
    assert not ripple.judge(np.full(15, -21 * PS))["settled"]
    assert ripple.judge(np.full(15, 19 * PS))["settled"]


def test_first_settled_window():
    errors = tail(0, 40)
    found = ripple.first_settled(errors)
    assert ripple.judge(errors[found - 15:found])["settled"]
    assert not ripple.judge(errors[found - 16:found - 1])["settled"]
    assert ripple.first_settled(np.linspace(-19, 19, 40) * PS) is None


def test_bottom_of_an_undershoot_is_not_settled():
    # the design run at ss, -40 C, started with no REF lead: a line through edges 0..14 carries 0.92 ps over
    # the window (the two sides of the dip cancel), the later half 1.33 ps; the rule first holds at edge 32
    errors = np.loadtxt(CASES / "ripple_errors_ss_m40.txt") * PS
    assert errors.size == 36
    early = ripple.judge(errors[:15])
    assert abs(early["drift"] * 15) < ripple.DRIFT_LIMIT and not early["settled"]
    assert early["carried"] == pytest.approx(1.332 * PS, abs=0.01 * PS)
    assert ripple.first_settled(errors) == 32
    assert ripple.first_settled(errors[:31]) is None
    assert ripple.judge(errors[-15:])["settled"]


def test_the_start_with_a_lead_settles_within_the_pre_roll():
    # the tt run with REF_LEAD and the 32 ns idle run: the rule holds from the first full window (edge 15),
    # and the window before the ripple carries +0.417 ps
    errors = np.loadtxt(CASES / "ripple_errors_tt_lead.txt") * PS
    assert errors.size == 26
    assert ripple.first_settled(errors) == 15
    judged = ripple.judge(errors[-15:])
    assert judged["settled"] and judged["carried"] == pytest.approx(0.417 * PS, abs=0.005 * PS)
    # the same errors read backwards fall at the same rate: carried the other way, still settled
    assert ripple.judge(errors[::-1][:15])["carried"] < 0


@pytest.mark.parametrize("errors", [np.array([1.0, 2.0, 3.0]) * PS, np.r_[np.zeros(14), np.nan] * PS])
def test_short_or_garbled_errors_raise(errors):
    with pytest.raises(ripple.RippleBenchError):
        ripple.judge(errors)


def loop_wave(errors, first=16e-9):
    ref = first + np.arange(len(errors)) * 4e-9
    fb = ref + np.asarray(errors)
    ref_time, ref_value = square(ref, ref + 2e-9)
    fb_time, fb_value = square(fb, fb + 2e-9)
    time = np.union1d(ref_time, fb_time)
    return {"time": time, "v(ref)": np.interp(time, ref_time, ref_value),
            "v(fb)": np.interp(time, fb_time, fb_value)}


@pytest.mark.usefixtures("outside_signoff")
def test_settling_reads_the_edges_before_the_ripple():
    errors = np.r_[tail(0, 36), np.full(4, 30 * PS)]
    start = 16e-9 + 36 * 4e-9 - 2e-9
    judged = ripple.settling(loop_wave(errors), start)
    assert judged["errors"].size == 36
    assert judged["settled"]
    assert judged["mean"] == pytest.approx(np.mean(errors[21:36]), abs=1e-3 * PS)
    assert judged["first"] == ripple.first_settled(errors[:36])
    # FB early and late are told apart
    flipped = ripple.settling(loop_wave(-errors), start)
    assert flipped["mean"] == pytest.approx(-judged["mean"], abs=1e-3 * PS)
    with pytest.raises(ripple.RippleBenchError):
        ripple.settling(loop_wave(errors[:10]), 16e-9 + 10 * 4e-9)


@pytest.mark.usefixtures("outside_signoff")
def test_settling_refuses_unpaired_edges():
    wave = loop_wave(np.r_[tail(0, 20), [2.5e-9], tail(21, 15)])
    with pytest.raises(ripple.RippleBenchError):
        ripple.settling(wave, 16e-9 + 36 * 4e-9 - 2e-9)


# the window's figures from a synthetic record

def whole_loop_wave(ring=(1.0,) * 8, buffer=(0.5,) * 8, begin=80e-9, stop=150e-9, vring=0.45):
    """Eight PH trains (crossing vring/2) whose edges move by ring[k] ps and eight CK trains 20 ps later
    whose edges move by ring[k] + buffer[k] ps, each at 50 MHz from begin, quiet before; VRING and VDDL
    with 50 MHz from begin."""
    columns = {}
    grid = 10e-9 + np.arange(int((stop - 10e-9) / T)) * T
    times = []
    for k in range(8):
        at = grid + k * T / 8
        wobble = np.where(at >= begin, np.sin(2 * np.pi * FM * (at - begin)), 0.0)
        ph = at + ring[k] * PS * wobble
        ck = at + 20 * PS + (ring[k] + buffer[k]) * PS * wobble
        columns[f"v(xpll.ph{k})"] = square(ph, ph + T / 2, vdd=vring)
        columns[f"v(ck{k})"] = square(ck, ck + T / 2)
        times += [columns[f"v(xpll.ph{k})"][0], columns[f"v(ck{k})"][0]]
    time = np.unique(np.concatenate(times + [np.linspace(0, stop + 2e-9, 20001)]))
    wave = {"time": time}
    for name, (at, value) in columns.items():
        wave[name] = np.interp(time, at, value)
    sine = np.where(time >= begin, np.sin(2 * np.pi * FM * (time - begin)), 0.0)
    wave["v(xpll.vring)"] = vring + 0.03e-3 * sine
    wave["v(vddl)"] = 0.7 + 10e-3 * sine
    wave["v(ref)"] = wave["v(fb)"] = np.zeros_like(time)
    return wave


@pytest.mark.usefixtures("outside_signoff")
def test_window_figures_from_known_edges():
    wave = whole_loop_wave(ring=(1.0, 1.0, 1.0, 2.0, 1.0, 1.0, 1.0, 1.0), buffer=(0.5,) * 8)
    loud = ripple.window_figures(wave, 80e-9, 140e-9, 12e9)
    assert loud["clock"][3] == pytest.approx(5.0 * PS, rel=0.02)
    assert loud["clock"][0] == pytest.approx(3.0 * PS, rel=0.02)
    assert loud["ring"][3] == pytest.approx(4.0 * PS, rel=0.02)
    assert loud["buffer"][3] == pytest.approx(1.0 * PS, rel=0.05)
    assert loud["clock_sine"][3] == pytest.approx(2.5 * PS, rel=0.02)
    assert measure.worst(loud["clock"]) == (3, pytest.approx(5.0 * PS, rel=0.02))
    assert loud["vddl_ripple"] == pytest.approx(10e-3, rel=0.01)
    assert loud["vring_ripple"] == pytest.approx(0.03e-3, rel=0.01)
    # dF/dVRING times VRING's amplitude: 12 GHz/V * 30 uV = 360 kHz, pk-pk 360k / (pi 4G 50M)
    assert loud["ring_estimate"] == pytest.approx(360e3 / (np.pi * 4e9 * 50e6), rel=0.01)
    calm = ripple.window_figures(wave, 20e-9, 80e-9, 12e9)
    assert max(calm["clock"]) < 0.05 * PS


@pytest.mark.usefixtures("outside_signoff")
def test_window_figures_worst_phase_in_either_order():
    first = ripple.window_figures(whole_loop_wave(ring=(2.0,) + (1.0,) * 7), 80e-9, 140e-9, 12e9)
    last = ripple.window_figures(whole_loop_wave(ring=(1.0,) * 7 + (2.0,)), 80e-9, 140e-9, 12e9)
    assert measure.worst(first["clock"])[0] == 0 and measure.worst(last["clock"])[0] == 7
    assert measure.worst(first["clock"])[1] == pytest.approx(5.0 * PS, rel=0.02)


@pytest.mark.usefixtures("outside_signoff")
def test_window_past_the_record_raises():
    with pytest.raises(ripple.RippleBenchError):
        ripple.window_figures(whole_loop_wave(stop=120e-9), 80e-9, 140e-9, 12e9)


def test_record_refuses_short_garbled_or_missing():
    wave = whole_loop_wave()
    assert ripple.record(wave, 150e-9) is wave
    with pytest.raises(ripple.RippleBenchError):
        ripple.record(wave, 200e-9)
    broken = dict(wave, **{"v(ck5)": np.where(np.arange(wave["time"].size) == 777, np.nan, wave["v(ck5)"])})
    with pytest.raises(ripple.RippleBenchError):
        ripple.record(broken, 150e-9)
    with pytest.raises(ripple.RippleBenchError):
        ripple.record({name: value for name, value in wave.items() if name != "v(xpll.ph2)"}, 150e-9)
    with pytest.raises(ripple.RippleBenchError):
        ripple.record(dict(wave, **{"v(vddl)": wave["v(vddl)"][:-1]}), 150e-9)
