"""Known-answer tests of the figures the bench scripts compute from waveforms and tables (no ngspice)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import clock  # noqa: E402
import lf_preset  # noqa: E402
import loop  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402
import vreg  # noqa: E402
from zebra.measure import MeasurementError  # noqa: E402

PS = 1e-12
NS = 1e-9
T_CK = 250 * PS
CASES = ROOT / "tests" / "cases"


def grid(stop, step=1 * PS):
    return np.arange(0.0, stop + step / 2, step)


def wave(time, rises, falls, high, edge=20 * PS, low=0.0):
    """Piecewise-linear logic wave whose edges cross mid-swing at the given times."""
    events = sorted([(at, True) for at in rises] + [(at, False) for at in falls])
    points_t = [time[0]]
    points_v = [low if events[0][1] else high]
    for at, rising in events:
        points_t += [at - edge / 2, at + edge / 2]
        points_v += [low, high] if rising else [high, low]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def clock_edges(first, count, period=T_CK):
    rises = first + np.arange(count) * period
    return rises, rises + period / 2


def toggle(rises, delay):
    """Rising and falling edges of a divide-by-two that toggles delay after each input rising edge."""
    moves = np.asarray(rises) + delay
    return moves[0::2], moves[1::2]


# clock.py

def test_edges_keep_the_kind_asked_for_after_start():
    time = grid(2 * NS)
    rises, falls = clock_edges(0.1 * NS, 7)
    value = wave(time, rises, falls, 0.7)
    assert clock._edges(time, value, 0.35, "rise", 0.0) == pytest.approx(rises, abs=1e-3 * PS)
    assert clock._edges(time, value, 0.35, "fall", 0.0) == pytest.approx(falls, abs=1e-3 * PS)
    assert clock._edges(time, value, 0.35, "rise", rises[2]) == pytest.approx(rises[3:], abs=1e-3 * PS)


def buffer_pair(rise_delay, fall_delay, in_swing=0.5, out_swing=0.7):
    time = grid(3 * NS)
    rises, falls = clock_edges(0.3 * NS, 10)
    signal_in = wave(time, rises, falls, in_swing, edge=40 * PS)
    signal_out = wave(time, rises + rise_delay, falls + fall_delay, out_swing)
    return time, signal_in, signal_out


def test_pair_delays_match_each_edge_to_its_own_kind():
    time, signal_in, signal_out = buffer_pair(15 * PS, 25 * PS)
    rise = clock._pair_delays(time, signal_in, 0.25, signal_out, 0.35, "rise", "rise", 0.0)
    fall = clock._pair_delays(time, signal_in, 0.25, signal_out, 0.35, "fall", "fall", 0.0)
    assert rise == pytest.approx(np.full(10, 15 * PS), abs=1e-3 * PS)
    assert fall == pytest.approx(np.full(10, 25 * PS), abs=1e-3 * PS)
    # an inverting stage: its output falls 25 ps after the input rises and rises 15 ps after it falls
    rises, falls = clock_edges(0.3 * NS, 10)
    inverted = wave(time, falls + 15 * PS, rises + 25 * PS, 0.7)
    assert clock._pair_delays(time, signal_in, 0.25, inverted, 0.35, "rise", "fall", 0.0) == \
        pytest.approx(np.full(10, 25 * PS), abs=1e-3 * PS)
    assert clock._pair_delays(time, signal_in, 0.25, inverted, 0.35, "fall", "rise", 0.0) == \
        pytest.approx(np.full(10, 15 * PS), abs=1e-3 * PS)


def test_pair_delays_use_each_waves_own_level():
    time, signal_in, signal_out = buffer_pair(15 * PS, 25 * PS)
    # the input measured at 0.1 V, 12 ps before its mid-swing on a 40 ps, 0.5 V edge; the output at mid-swing
    rise = clock._pair_delays(time, signal_in, 0.1, signal_out, 0.35, "rise", "rise", 0.0)
    assert rise == pytest.approx(np.full(10, 27 * PS), abs=1e-3 * PS)


def test_pair_delays_refuse_an_output_a_half_period_late():
    time, signal_in, signal_out = buffer_pair(140 * PS, 140 * PS)
    with pytest.raises(clock.BenchError):
        clock._pair_delays(time, signal_in, 0.25, signal_out, 0.35, "rise", "rise", 0.0)


def test_pair_delays_refuse_a_dead_output():
    time, signal_in, _ = buffer_pair(15 * PS, 25 * PS)
    with pytest.raises(clock.BenchError):
        clock._pair_delays(time, signal_in, 0.25, np.zeros(time.size), 0.35, "rise", "rise", 0.0)


@pytest.mark.parametrize("garble", ["nan", "empty", "short"])
def test_pair_delays_refuse_garbled_waves(garble):
    time, signal_in, signal_out = buffer_pair(15 * PS, 25 * PS)
    if garble == "nan":
        signal_out[1000] = np.nan
    elif garble == "empty":
        time, signal_in, signal_out = np.array([]), np.array([]), np.array([])
    else:
        signal_out = signal_out[:-5]
    with pytest.raises(MeasurementError):
        clock._pair_delays(time, signal_in, 0.25, signal_out, 0.35, "rise", "rise", 0.0)


def divider_waves(delays=(11 * PS, 13 * PS, 17 * PS, 19 * PS), cycles=70):
    """A clock and three toggling stages and FB, each toggling its own delay after its input's rising edge."""
    time = grid(cycles * T_CK + 0.5 * NS)
    rises, falls = clock_edges(0.2 * NS, cycles)
    waves = [wave(time, rises, falls, 0.7)]
    edges = rises
    for delay in delays:
        up, down = toggle(edges, delay)
        waves.append(wave(time, up, down, 0.7))
        edges = up
    return time, waves, rises, edges


def test_divider_delay_traces_rising_edges_back_to_the_clock():
    time, (ck, qb1, qb2, qb3, fb), _, fb_rises = divider_waves()
    delays = clock.divider_chain_delay(time, ck, [qb1, qb2, qb3], fb, 0.35)
    assert fb_rises.size == 5
    assert delays == pytest.approx(np.full(5, 60 * PS), abs=1e-3 * PS)


def test_divider_delay_refuses_a_dead_divider():
    time, (ck, qb1, qb2, qb3, _), _, _ = divider_waves()
    with pytest.raises(clock.BenchError):
        clock.divider_chain_delay(time, ck, [qb1, qb2, qb3], np.zeros(time.size), 0.35)


def test_divider_delay_refuses_a_garbled_stage():
    time, (ck, qb1, qb2, qb3, fb), _, _ = divider_waves()
    qb2 = qb2.copy()
    qb2[500] = np.nan
    with pytest.raises(MeasurementError):
        clock.divider_chain_delay(time, ck, [qb1, qb2, qb3], fb, 0.35)


CK = 0.2 * NS + np.arange(80) * T_CK
FB = CK[::16][:5] + 60 * PS


def test_divide_ratio_holds_sixteen():
    assert clock.divide_ratio_ok(CK, FB)
    assert not clock.divide_ratio_ok(CK, CK[::15][:5] + 60 * PS)
    assert not clock.divide_ratio_ok(CK, CK[::17][:5] + 60 * PS)
    assert clock.divide_ratio_ok(CK, CK[::8][:5] + 60 * PS, ratio=8)


@pytest.mark.parametrize("fb", [np.array([FB[0], FB[0] + 17 * T_CK, FB[0] + 33 * T_CK, FB[0] + 49 * T_CK]),
                                np.array([FB[0], FB[0] + 16 * T_CK, FB[0] + 32 * T_CK, FB[0] + 49 * T_CK])])
def test_divide_ratio_fails_on_one_wrong_period_first_or_last(fb):
    assert not clock.divide_ratio_ok(CK, fb)


def test_divide_ratio_needs_enough_feedback_periods():
    assert not clock.divide_ratio_ok(CK, FB[:3])
    assert clock.divide_ratio_ok(CK, FB[:3], minimum=2)


@pytest.mark.parametrize("clock_train, fb", [
    (CK, np.array([FB[0], np.nan, FB[2], FB[3], FB[4]])),
    (CK, FB[::-1]),
    (np.insert(CK, 40, np.nan), FB),
])
def test_divide_ratio_refuses_garbled_trains(clock_train, fb):
    with pytest.raises(clock.BenchError):
        clock.divide_ratio_ok(clock_train, fb)


def buf_run(rise_delay=15 * PS, fall_delay=25 * PS, cin=2e-15, supply=-10e-6):
    """A buf run: ring-like input, output at vdd (0.7 V at tt), constant supply current, and the ring's
    source current charging cin on each input edge."""
    time = grid(3 * NS)
    rises, falls = clock_edges(0.3 * NS, 10)
    signal_in = wave(time, rises, falls, clock.RING_SWING, edge=clock.RING_EDGE)
    return {"time": time, "v(in)": signal_in,
            "v(out)": wave(time, rises + rise_delay, falls + fall_delay, 0.7),
            "i(vbuf)": np.full(time.size, supply),
            "i(vring)": -cin * np.gradient(signal_in, time)}


def test_buf_figures_from_a_known_run(monkeypatch, outside_signoff):
    run = buf_run()
    monkeypatch.setattr(clock.spice, "read_raw", lambda path: run)
    figures = clock.buf_figures("buf.raw", 0.2 * NS, "tt")
    assert figures["rise"] == pytest.approx(np.full(10, 15 * PS), abs=1e-3 * PS)
    assert figures["fall"] == pytest.approx(np.full(10, 25 * PS), abs=1e-3 * PS)
    assert figures["power"] == pytest.approx(7e-6, rel=1e-9, abs=0)
    assert figures["cin"] == pytest.approx(2e-15, rel=1e-3, abs=0)


def test_buf_figures_refuse_a_missing_vector(monkeypatch, outside_signoff):
    run = buf_run()
    del run["i(vring)"]
    monkeypatch.setattr(clock.spice, "read_raw", lambda path: run)
    with pytest.raises(KeyError):
        clock.buf_figures("buf.raw", 0.2 * NS, "tt")


# pump.py

def pump_wave(step=1 * PS):
    """i(vctrl): 10 uA from 1 to 2 ns (UP), -6 uA from 3 to 3.5 ns (DN), 1 ps edges; v(up) high 1-2 ns."""
    time = grid(4 * NS, step)
    current = np.interp(time, [0, 1 * NS, 1.001 * NS, 2 * NS, 2.001 * NS, 3 * NS, 3.001 * NS, 3.5 * NS,
                               3.501 * NS, 4 * NS], [0, 0, 10e-6, 10e-6, 0, 0, -6e-6, -6e-6, 0, 0])
    return {"time": time, "i(vctrl)": current, "v(up)": wave(time, [1 * NS], [2 * NS], 0.7)}


def test_mean_of_a_ramp_is_its_middle():
    time = np.sort(np.concatenate(([0.0, 1 * NS], np.random.default_rng(5).uniform(0, 1 * NS, 300))))
    data = {"time": time, "i(x)": 2e-6 + 4e-6 * time / NS}
    assert pump._mean(data, "i(x)", 0.0, 1 * NS) == pytest.approx(4e-6, rel=1e-12, abs=0)
    assert pump._mean(pump_wave(), "i(vctrl)", 1.2 * NS, 1.8 * NS) == pytest.approx(10e-6, rel=1e-12, abs=0)


def test_mean_refuses_a_window_without_points():
    with pytest.raises(pump.BenchError):
        pump._mean(pump_wave(), "i(vctrl)", 5 * NS, 6 * NS)


def test_mean_refuses_nan():
    data = pump_wave()
    data["i(vctrl)"][1500] = np.nan
    with pytest.raises(pump.BenchError):
        pump._mean(data, "i(vctrl)", 1.2 * NS, 1.8 * NS)


def test_mean_refuses_a_missing_vector():
    with pytest.raises(KeyError):
        pump._mean(pump_wave(), "i(vddl)", 1.2 * NS, 1.8 * NS)


def test_charge_is_the_integral_with_its_sign():
    data = pump_wave()
    assert pump._charge(data, 0.5 * NS, 2.5 * NS) == pytest.approx(10e-15, rel=1e-3, abs=0)
    assert pump._charge(data, 2.5 * NS, 3.8 * NS) == pytest.approx(-3e-15, rel=1e-3, abs=0)
    assert pump._charge(data, 0.5 * NS, 3.8 * NS) == pytest.approx(7e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("garble", ["empty window", "nan"])
def test_charge_refuses_garbled_input(garble):
    data = pump_wave()
    start, stop = (5 * NS, 6 * NS) if garble == "empty window" else (0.5 * NS, 2.5 * NS)
    data["i(vctrl)"][1500] = np.nan
    with pytest.raises(pump.BenchError):
        pump._charge(data, start, stop)


def test_high_and_low_over_a_window():
    data = pump_wave()
    assert pump._high(data, "v(up)", 1.1 * NS, 1.9 * NS, 0.35)
    assert not pump._low(data, "v(up)", 1.1 * NS, 1.9 * NS, 0.35)
    assert pump._low(data, "v(up)", 2.1 * NS, 3.9 * NS, 0.35)
    # a window that holds one edge is neither
    assert not pump._high(data, "v(up)", 1.5 * NS, 2.5 * NS, 0.35)
    assert not pump._low(data, "v(up)", 1.5 * NS, 2.5 * NS, 0.35)


@pytest.mark.parametrize("check", [pump._high, pump._low])
def test_high_and_low_refuse_garbled_input(check):
    data = pump_wave()
    with pytest.raises(pump.BenchError):
        check(data, "v(up)", 5 * NS, 6 * NS, 0.35)
    data["v(up)"][1500] = np.nan
    with pytest.raises(pump.BenchError):
        check(data, "v(up)", 1.1 * NS, 1.9 * NS, 0.35)


def test_pulses_are_high_pulses_after_start():
    time = grid(3 * NS)
    rises = [0.2 * NS, 1.0 * NS, 2.0 * NS, 2.8 * NS]
    falls = [0.25 * NS, 1.03 * NS, 2.04 * NS]
    value = wave(time, rises, falls, 0.7)
    found = pump._pulses(time, value, 0.35, 0.5 * NS)
    assert [at for at, _ in found] == pytest.approx([1.0 * NS, 2.0 * NS], abs=1e-3 * PS)
    assert [width for _, width in found] == pytest.approx([30 * PS, 40 * PS], abs=1e-3 * PS)
    assert pump._pulses(time, np.zeros(time.size), 0.35, 0.0) == []


def complementary(offsets_after_rise, offsets_after_fall):
    """UP and UPB over four cycles; UPB falls offsets_after_rise[k] after UP's k-th rise and rises
    offsets_after_fall[k] after its k-th fall."""
    time = grid(5 * NS)
    rises, falls = clock_edges(0.5 * NS, 4, period=1 * NS)
    true = wave(time, rises, falls, 0.7)
    complement = wave(time, falls + np.array(offsets_after_fall), rises + np.array(offsets_after_rise), 0.7)
    return time, true, complement


@pytest.mark.parametrize("after_rise, after_fall", [
    ((1 * PS, 2 * PS, 3 * PS, 4 * PS), (-1 * PS, -1 * PS, -1 * PS, -1 * PS)),
    ((4 * PS, 3 * PS, 2 * PS, 1 * PS), (-1 * PS, -1 * PS, -1 * PS, -1 * PS)),
    ((1 * PS, 1 * PS, 1 * PS, 1 * PS), (-4 * PS, -3 * PS, -2 * PS, -1 * PS)),
    ((1 * PS, 1 * PS, 1 * PS, 1 * PS), (-1 * PS, -2 * PS, -3 * PS, -4 * PS)),
])
def test_skew_is_the_worst_edge_first_or_last(after_rise, after_fall):
    time, true, complement = complementary(after_rise, after_fall)
    assert pump._skew(time, true, complement, 0.35, 0.0) == pytest.approx(4 * PS, abs=1e-3 * PS)


def test_skew_counts_only_edges_after_start():
    time, true, complement = complementary((9 * PS, 1 * PS, 1 * PS, 1 * PS), (-1 * PS,) * 4)
    assert pump._skew(time, true, complement, 0.35, 0.0) == pytest.approx(9 * PS, abs=1e-3 * PS)
    assert pump._skew(time, true, complement, 0.35, 0.75 * NS) == pytest.approx(1 * PS, abs=1e-3 * PS)


def test_skew_refuses_a_complement_in_phase_or_dead():
    time, true, _ = complementary((1 * PS,) * 4, (-1 * PS,) * 4)
    with pytest.raises(pump.BenchError):
        pump._skew(time, true, true, 0.35, 0.0)
    with pytest.raises(pump.BenchError):
        pump._skew(time, true, np.full(time.size, 0.7), 0.35, 0.0)


def test_skew_refuses_a_signal_with_no_edge_after_start():
    time, true, complement = complementary((1 * PS,) * 4, (-1 * PS,) * 4)
    with pytest.raises(pump.BenchError):
        pump._skew(time, np.zeros(time.size), complement, 0.35, 0.0)
    with pytest.raises(pump.BenchError):
        pump._skew(time, true, complement, 0.35, 4.9 * NS)


def test_mismatch_sign_and_scale():
    assert pump.mismatch_pct(105e-6, 95e-6) == pytest.approx(10.0)
    assert pump.mismatch_pct(95e-6, 105e-6) == pytest.approx(-10.0)
    assert pump.mismatch_pct(10e-6, 10e-6) == 0.0


@pytest.mark.parametrize("up, dn", [(0.0, 10e-6), (10e-6, -1e-6), (np.nan, 10e-6), (10e-6, np.nan),
                                    (np.inf, 10e-6)])
def test_mismatch_refuses_dead_or_garbled_currents(up, dn):
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct(up, dn)


def test_detector_gain_is_charge_over_icp_times_phase():
    phase = np.array([-1 * NS, -5 * PS, 5 * PS, 1 * NS])
    charge = np.array([-10e-15, -0.025e-15, 0.05e-15, 10e-15])
    assert pump.detector_gain(phase, charge, 10e-6) == pytest.approx([1.0, 0.5, 1.0, 1.0])
    # charge of the wrong sign shows as a negative gain
    assert pump.detector_gain(phase, -charge, 10e-6) == pytest.approx([-1.0, -0.5, -1.0, -1.0])


@pytest.mark.parametrize("phase, charge, icp", [
    ([], [], 10e-6),
    ([1e-9, 2e-9], [1e-15], 10e-6),
    ([1e-9, 0.0], [1e-15, 0.0], 10e-6),
    ([1e-9], [1e-15], 0.0),
    ([1e-9, 2e-9], [1e-15, np.nan], 10e-6),
    ([1e-9, np.nan], [1e-15, 2e-15], 10e-6),
    ([1e-9], [1e-15], np.nan),
])
def test_detector_gain_refuses_garbled_input(phase, charge, icp):
    with pytest.raises(pump.BenchError):
        pump.detector_gain(phase, charge, icp)


# vco.py

def ring_window_data(f=4e9, swing=0.5, vring=0.5, current=2e-3, antiphase=True, stop=2 * NS):
    time = grid(stop, 0.5 * PS)
    period = 1 / f
    rises, falls = clock_edges(30 * PS, int(stop / period), period)
    ph0 = wave(time, rises, falls, swing)
    ph4 = wave(time, falls, rises, swing) if antiphase else ph0.copy()
    return {"time": time, "v(ph0)": ph0, "v(ph4)": ph4, "v(vring)": np.full(time.size, vring),
            "i(vammeter)": np.full(time.size, current)}


def test_window_figures_of_a_known_ring():
    figures = vco.window_figures(ring_window_data(), 0.4 * NS, 1.6 * NS)
    assert figures["f_ghz"] == pytest.approx(4.0, rel=1e-6)
    assert figures["vring_v"] == pytest.approx(0.5, rel=1e-12)
    assert figures["current_ma"] == pytest.approx(2.0, rel=1e-12)
    assert vco.window_figures(ring_window_data(f=2.5e9), 0.4 * NS, 1.6 * NS)["f_ghz"] == pytest.approx(2.5, rel=1e-6)


def test_window_figures_give_zero_for_a_ring_that_does_not_swing():
    assert vco.window_figures(ring_window_data(swing=0.2), 0.4 * NS, 1.6 * NS)["f_ghz"] == 0.0
    # two periods of 1 GHz do not fit in the 1.2 ns window
    assert vco.window_figures(ring_window_data(f=1e9), 0.4 * NS, 1.6 * NS)["f_ghz"] == 0.0


def test_window_figures_give_zero_when_ph4_swings_with_ph0():
    assert vco.window_figures(ring_window_data(antiphase=False), 0.4 * NS, 1.6 * NS)["f_ghz"] == 0.0


@pytest.mark.parametrize("key", ["v(vring)", "v(ph0)", "i(vammeter)"])
def test_window_figures_refuse_nan(key):
    data = ring_window_data()
    data[key][2000] = np.nan
    with pytest.raises((vco.BenchError, MeasurementError)):
        vco.window_figures(data, 0.4 * NS, 1.6 * NS)


def test_window_figures_refuse_a_window_outside_the_run_or_a_missing_vector():
    with pytest.raises(vco.BenchError):
        vco.window_figures(ring_window_data(), 3 * NS, 4 * NS)
    data = ring_window_data()
    del data["v(ph4)"]
    with pytest.raises(KeyError):
        vco.window_figures(data, 0.4 * NS, 1.6 * NS)


def band_rows(*ends):
    return [(band, {"f_ghz": low}, {"f_ghz": high}) for band, (low, high) in enumerate(ends)]


# three bands, the best (5 % room) in the middle; overlaps 40 % (bands 0-1, 0.2 GHz of the narrower band's
# 0.5 GHz, not of the wider band's 0.6 GHz) and 60 % (bands 1-2)
MIDDLE_BEST = band_rows((4.10, 4.70), (3.80, 4.30), (3.50, 4.10))


def test_range_figures_of_three_bands():
    figures = vco.range_figures(MIDDLE_BEST)
    assert figures["f_low_ghz"] == pytest.approx(3.50)
    assert figures["f_high_ghz"] == pytest.approx(4.70)
    assert figures["overlap_min_pct"] == pytest.approx(40.0)
    assert figures["center_room_pct"] == pytest.approx(5.0)
    assert figures["lock_band"] == 1


@pytest.mark.parametrize("rows, best, room, overlap", [
    # best last (6.25 %), overlaps 40 then 50 %
    (band_rows((4.30, 4.80), (4.00, 4.50), (3.70, 4.25)), 2, 6.25, 40.0),
    # best first (6.25 %), overlaps 50 then 40 %
    (band_rows((3.75, 4.30), (3.50, 4.00), (3.20, 3.70)), 0, 6.25, 40.0),
])
def test_range_figures_find_the_best_band_first_or_last(rows, best, room, overlap):
    figures = vco.range_figures(rows)
    assert figures["lock_band"] == best
    assert figures["center_room_pct"] == pytest.approx(room)
    assert figures["overlap_min_pct"] == pytest.approx(overlap)


def test_range_figures_ignore_overlaps_below_3_6_ghz():
    # bands 2-3 leave a 25 % gap, all of it below 3.6 GHz
    figures = vco.range_figures(band_rows((4.10, 4.60), (3.80, 4.30), (3.50, 4.05), (3.00, 3.40)))
    assert figures["overlap_min_pct"] == pytest.approx(40.0)
    assert figures["f_low_ghz"] == pytest.approx(3.00)
    assert figures["lock_band"] == 1


def test_range_figures_show_a_gap_as_a_negative_overlap():
    # bands 1-2: the 3.70 GHz top of band 2 lies 0.1 GHz below the bottom of band 1, a fifth of 0.5 GHz
    figures = vco.range_figures(band_rows((4.10, 4.60), (3.80, 4.30), (3.20, 3.70)))
    assert figures["overlap_min_pct"] == pytest.approx(-20.0)


@pytest.mark.parametrize("rows", [
    [],
    band_rows((4.10, 4.60), (0.0, 0.0), (3.50, 4.05)),
    band_rows((4.10, 4.60), (4.30, 3.80), (3.50, 4.05)),
    band_rows((4.10, 4.60), (3.80, np.nan), (3.50, 4.05)),
    band_rows((4.10, 4.60), (np.nan, 4.30), (3.50, 4.05)),
    [MIDDLE_BEST[0], MIDDLE_BEST[2], MIDDLE_BEST[1]],
    MIDDLE_BEST[1:],
])
def test_range_figures_refuse_dead_backwards_garbled_or_misnumbered_tables(rows):
    with pytest.raises(vco.BenchError):
        vco.range_figures(rows)


def ring_phases(shift=None, period=250 * PS, stop=4 * NS, swing=0.5):
    """Eight phases 45 degrees apart; shift moves one phase's edges (index, seconds) or changes its period
    (index, 'period', factor)."""
    time = grid(stop, 0.5 * PS)
    data = {"time": time, "v(vring)": np.full(time.size, 0.5)}
    for index, node in enumerate(vco.PHASES):
        first, step, delay = 50 * PS + index * period / 8, period, 0.0
        if shift and shift[0] == index:
            if shift[1] == "period":
                step *= shift[2]
            else:
                delay = shift[1]
        rises = np.arange(first + delay, stop - step, step)
        data[f"v({node})"] = wave(time, rises, rises + step / 2, swing)
    return data


def test_started_ring():
    ok, note = vco.started(ring_phases(), 0.0, 4 * NS)
    assert ok, note
    assert note.startswith("4.000 GHz")


@pytest.mark.parametrize("shift, why", [
    ((3, 8 * PS), "spacing"),
    ((6, "period", 1.05), "period"),
    ((2, 0.5 * 250 * PS / 8 + 20 * PS), "order"),
])
def test_started_refuses_a_ring_out_of_step(shift, why):
    ok, note = vco.started(ring_phases(shift), 0.0, 4 * NS)
    assert not ok, why


def test_started_passes_a_small_spacing_error():
    ok, note = vco.started(ring_phases((3, 2 * PS)), 0.0, 4 * NS)
    assert ok, note


def test_started_refuses_a_ring_that_does_not_swing():
    data = ring_phases()
    data["v(ph5)"] = np.full(data["time"].size, 0.25)
    assert vco.started(data, 0.0, 4 * NS) == (False, "ph5 swings 0.000 V")


def test_started_raises_on_nan_or_a_missing_phase():
    data = ring_phases()
    data["v(ph3)"][7000] = np.nan
    with pytest.raises(MeasurementError):
        vco.started(data, 0.0, 4 * NS)
    data = ring_phases()
    del data["v(ph7)"]
    with pytest.raises(KeyError):
        vco.started(data, 0.0, 4 * NS)


def held_path(top=0.5):
    sweep = np.arange(0.0, top + 0.005, 0.01)
    data = {"v(v-sweep)": sweep}
    for index, node in enumerate(vco.PHASES):
        data[f"v({node})"] = sweep.copy() if index in (0, 2, 5, 7) else np.zeros(sweep.size)
    return data


def test_path_held():
    assert vco.path_held(held_path())


def test_path_not_held_with_a_node_at_mid_supply():
    data = held_path()
    data["v(ph6)"][40] = 0.5 * data["v(v-sweep)"][40]
    assert not vco.path_held(data)
    data = held_path()
    data["v(ph4)"][45] = 0.6 * data["v(v-sweep)"][45]
    assert not vco.path_held(data)


def test_path_below_0_3_v_is_not_judged():
    data = held_path()
    data["v(ph6)"][20] = 0.5 * data["v(v-sweep)"][20]
    data["v(ph4)"][20] = data["v(v-sweep)"][20]
    assert vco.path_held(data)


@pytest.mark.parametrize("garble", ["empty", "nan", "low sweep"])
def test_path_held_refuses_garbled_sweeps(garble):
    data = held_path(0.25 if garble == "low sweep" else 0.5)
    if garble == "empty":
        data = {key: value[:0] for key, value in data.items()}
    elif garble == "nan":
        data["v(ph2)"][45] = np.nan
    with pytest.raises(vco.BenchError):
        vco.path_held(data)


# vreg.py

def test_slope_of_a_line():
    x = np.linspace(0.15, 0.55, 41)
    assert vreg.slope(x, 0.3 + 0.8 * x, 0.35) == pytest.approx(0.8, rel=1e-9)
    assert vreg.slope(x, 0.3 - 0.8 * x, 0.2) == pytest.approx(-0.8, rel=1e-9)


@pytest.mark.parametrize("at", [0.2, 0.35, 0.5, 0.355, 0.16])
def test_slope_is_a_central_difference(at):
    # exact for a parabola, wherever at falls on the grid; a one-sided difference is off by the step
    x = np.linspace(0.15, 0.55, 41)
    assert vreg.slope(x, x ** 2, at) == pytest.approx(2 * at, abs=1e-9)


@pytest.mark.parametrize("x, y, at", [
    (np.linspace(0.15, 0.55, 41), np.linspace(0.15, 0.55, 41), 0.6),
    (np.linspace(0.15, 0.55, 41), np.linspace(0.15, 0.55, 41), 0.15),
    ([0.1, 0.2], [0.1, 0.2], 0.15),
    (np.linspace(0.15, 0.55, 41), np.linspace(0.15, 0.55, 40), 0.35),
    (np.linspace(0.15, 0.55, 41), np.where(np.arange(41) == 20, np.nan, 1.0), 0.35),
    (np.linspace(0.55, 0.15, 41), np.linspace(0.15, 0.55, 41), 0.35),
    ([], [], 0.35),
])
def test_slope_refuses_garbled_sweeps(x, y, at):
    with pytest.raises(ValueError):
        vreg.slope(x, y, at)


FREQ = np.logspace(5, 10, 201)


def first_order(corner=100e6, gain=1.0):
    return gain / (1 + 1j * FREQ / corner)


@pytest.mark.parametrize("corner, gain", [(100e6, 1.0), (30e6, -3.7), (300e6, 0.25j)])
def test_bandwidth_of_a_first_order_response(corner, gain):
    assert vreg.bandwidth(FREQ, first_order(corner, gain)) == pytest.approx(corner, rel=5e-3)


def test_bandwidth_takes_the_first_fall():
    magnitude = np.where((FREQ > 20e6) & (FREQ < 40e6), 0.5, 1.0) * np.abs(first_order(500e6))
    assert vreg.bandwidth(FREQ, magnitude) == pytest.approx(20e6, rel=0.05)


@pytest.mark.parametrize("freq, gain", [
    (FREQ, np.ones(FREQ.size)),
    (np.array([]), np.array([])),
    (FREQ, first_order()[:-1]),
    (FREQ, np.where(np.arange(FREQ.size) == 50, np.nan, first_order())),
    (FREQ, np.concatenate(([0.0], first_order()[1:]))),
])
def test_bandwidth_refuses_garbled_responses(freq, gain):
    with pytest.raises(ValueError):
        vreg.bandwidth(freq, gain)


def test_at_frequency_interpolates_the_complex_gain():
    assert vreg.at_frequency(FREQ, first_order(), 50e6) == pytest.approx(1 / (1 + 0.5j), abs=1e-4)
    assert vreg.at_frequency(FREQ, first_order(), 1e8) == pytest.approx(1 / (1 + 1j), abs=1e-9)


@pytest.mark.parametrize("freq, gain, f", [
    (FREQ, first_order(), 2e10),
    (FREQ, first_order(), 1e4),
    (FREQ, np.where(np.arange(FREQ.size) == 120, np.nan, first_order()), 50e6),
    (FREQ, first_order()[:-1], 50e6),
    (FREQ[::-1], first_order()[::-1], 50e6),
])
def test_at_frequency_refuses_garbled_input(freq, gain, f):
    with pytest.raises(ValueError):
        vreg.at_frequency(freq, gain, f)


# lf_preset.py: the settling figures from a hand-made run, the simulator stood down

EDGE = lf_preset.PRESET_EDGE
TAU = 20 * NS
PRESET_V = 0.35


def preset_run(tau=TAU, final=PRESET_V, early=0.0, twice=False, moving=0.0):
    time = grid(lf_preset.RUN_LENGTH, 0.1 * NS)
    rises, falls = [EDGE], []
    if twice:
        rises, falls = [EDGE, 1 * lf_preset.RUN_LENGTH / 2], [lf_preset.RUN_LENGTH / 4]
    preset = wave(time, rises, falls, 0.7, edge=0.2 * NS)
    since = np.clip(time - (EDGE - early), 0, None)
    vtune = final * (1 - np.exp(-since / tau)) + moving * time / lf_preset.RUN_LENGTH
    idle = np.zeros(time.size)
    return {"time": time, "v(preset)": preset, "v(vtune)": vtune, "v(vctrl)": vtune, "v(xlf.nz)": vtune,
            "v(up)": idle, "v(dn)": idle.copy()}


@pytest.fixture
def fake_run(monkeypatch):
    """Stands in for ngspice: preset_settling reads the run put in the list."""
    runs = []
    monkeypatch.setattr(lf_preset.spice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(lf_preset.spice, "read_raw", lambda path: runs[-1])
    return runs


def test_preset_settling_of_a_first_order_rise(fake_run):
    fake_run.append(preset_run())
    figures = lf_preset.preset_settling(vdd=0.7)
    assert figures["preset_v"] == pytest.approx(PRESET_V, rel=1e-9)
    assert figures["preset_tau_ns"] == pytest.approx(TAU / NS, rel=1e-3)
    # within 1 mV of 0.35 V after tau * ln(350)
    assert figures["preset_settle_ns"] == pytest.approx(TAU * np.log(PRESET_V / 1e-3) / NS, rel=1e-3)


def test_preset_settling_scales_with_tau(fake_run):
    fake_run.append(preset_run(tau=2 * TAU))
    figures = lf_preset.preset_settling(vdd=0.7)
    assert figures["preset_tau_ns"] == pytest.approx(2 * TAU / NS, rel=1e-3)
    assert figures["preset_settle_ns"] == pytest.approx(2 * TAU * np.log(PRESET_V / 1e-3) / NS, rel=1e-3)


def test_preset_settling_counts_from_the_last_entry_into_the_band(fake_run):
    # a 50 ns ramp to 0.35 V enters the 1 mV band at 59.857 ns, a 5 mV bump leaves it from 200 to 380 ns
    run = preset_run()
    run["v(vtune)"] = np.interp(run["time"], np.array([0, 10, 60, 200, 210, 300, 400, 3000]) * NS,
                                [0, 0, PRESET_V, PRESET_V, PRESET_V + 5e-3, PRESET_V + 5e-3, PRESET_V, PRESET_V])
    fake_run.append(run)
    figures = lf_preset.preset_settling(vdd=0.7)
    assert figures["preset_settle_ns"] == pytest.approx(380 - 10, abs=1e-6)
    assert figures["preset_tau_ns"] == pytest.approx(50 * (1 - np.exp(-1)), abs=1e-6)


def never_rises():
    run = preset_run()
    run["v(preset)"] = np.zeros(run["time"].size)
    return run


def started_full():
    run = preset_run()
    run["v(vtune)"] = np.full(run["time"].size, PRESET_V)
    return run


def pump_pushing():
    run = preset_run()
    run["v(up)"][2000:2030] = 0.7
    return run


WRONG_RUNS = {"PRESET rises twice": lambda: preset_run(twice=True),
              "UP pulses while CP_EN is low": pump_pushing,
              "PRESET never rises": never_rises,
              "VTUNE still moving at the end": lambda: preset_run(moving=1e-3),
              "VTUNE moving before PRESET": lambda: preset_run(early=5 * NS),
              "filter not empty at the start": started_full}


@pytest.mark.parametrize("fault", WRONG_RUNS)
def test_preset_settling_refuses_a_wrong_run(fake_run, fault):
    fake_run.append(WRONG_RUNS[fault]())
    with pytest.raises(MeasurementError):
        lf_preset.preset_settling(vdd=0.7)


def test_preset_settling_refuses_nan_or_a_missing_vector(fake_run):
    run = preset_run()
    run["v(vtune)"][500] = np.nan
    fake_run.append(run)
    with pytest.raises(MeasurementError):
        lf_preset.preset_settling(vdd=0.7)
    run = preset_run()
    del run["v(vtune)"]
    fake_run.append(run)
    with pytest.raises(KeyError):
        lf_preset.preset_settling(vdd=0.7)


def test_leakage_offset(fake_run, outside_signoff):
    fake_run.append({"v(v-sweep)": np.array([0.2, 0.5]), "i(vforce)": np.array([1e-9, -3e-9])})
    figures = lf_preset.leakage()
    assert figures["leak_na_0v2"] == pytest.approx(1.0)
    assert figures["leak_na_0v5"] == pytest.approx(-3.0)
    # 3 nA against 100 uA for 4 ns
    assert figures["leak_offset_ps"] == pytest.approx(0.12)


# loop.py: the pure functions, as they are

LF_TEXT = (CASES / "lf_filter.spice").read_text()


@pytest.mark.parametrize("rfac, cfac", [(1.2, 1.2), (1.2, 0.8), (0.8, 1.2)])
def test_filter_values_with_the_corner_spread(rfac, cfac):
    values = loop.filter_values(LF_TEXT, rfac, cfac)
    assert values == pytest.approx({"r1": 1.31e3 * rfac, "c1": 135e-12 * cfac, "c2": 3.46e-12 * cfac,
                                    "r3": 1.74e3 * rfac, "c3": 1.16e-12 * cfac}, rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new", [
    ("C2 VCTRL VSS {3.46p*cfac}\n", ""),
    ("{135p*cfac}", "{135p}"),
    ("{1.31k*rfac}", "1.31k"),
    ("{1.74k*rfac}", "{1.74x*rfac}"),
    ("{1.16p*cfac}", "{1..16p*cfac}"),
    (".subckt lf VCTRL", ".subckt lf2 VCTRL"),
])
def test_filter_values_refuse_a_missing_part_or_an_unreadable_value(old, new):
    assert old in LF_TEXT
    with pytest.raises((loop.LoopBenchError, ValueError)):
        loop.filter_values(LF_TEXT.replace(old, new, 1), 1.2, 1.2)


def test_filter_values_refuse_a_part_with_no_value():
    with pytest.raises((loop.LoopBenchError, IndexError)):
        loop.filter_values(LF_TEXT.replace("C3 VTUNE VSS {1.16p*cfac}", "C3 VTUNE VSS"), 1.2, 1.2)


def test_filter_values_refuse_a_resistor_scaled_by_cfac():
    with pytest.raises(loop.LoopBenchError):
        loop.filter_values(LF_TEXT.replace("{1.31k*rfac}", "{1.31k*cfac}"), 1.2, 0.8)


def test_filter_values_refuse_a_part_given_twice():
    text = LF_TEXT.replace("C1 NZ VSS {135p*cfac}\n", "C1 NZ VSS {135p*cfac}\nC1 NZ VSS {13.5p*cfac}\n")
    with pytest.raises(loop.LoopBenchError):
        loop.filter_values(text, 1.2, 1.2)


def row(low, high, band=5):
    return band, {"f_ghz": low}, {"f_ghz": high}


def test_at_vtune_interpolates_between_the_window_ends():
    assert loop.at_vtune(row(3.8, 4.2), 0.2) == pytest.approx(3.8)
    assert loop.at_vtune(row(3.8, 4.2), 0.5) == pytest.approx(4.2)
    assert loop.at_vtune(row(3.8, 4.2), 0.275) == pytest.approx(3.9)
    assert loop.at_vtune(row(3.8, 4.2), 0.35) == pytest.approx(4.0)


def test_at_vtune_refuses_nan():
    with pytest.raises((loop.LoopBenchError, ValueError)):
        loop.at_vtune(row(3.8, float("nan")), 0.35)


@pytest.mark.parametrize("low, high, share", [(3.8, 4.3, 0.05), (3.7, 4.1, 0.025), (4.1, 4.5, -0.025),
                                              (3.5, 3.9, -0.025)])
def test_room_is_the_nearer_end(low, high, share):
    assert loop.room(row(low, high)) == pytest.approx(share)


def test_room_refuses_nan():
    with pytest.raises((loop.LoopBenchError, ValueError)):
        loop.room(row(3.8, float("nan")))


@pytest.mark.parametrize("faster, slower, offset", [
    ((4.1, 4.3), (3.8, 4.0), 0.05 / 2 + 0.03),    # band 4 at 4.2 GHz (5 %), band 6 at 3.9 GHz (2.5 %)
    ((3.95, 4.15), (3.7, 4.1), 0.025 / 2 + 0.03),  # band 4 at 4.05 GHz (1.25 %), band 6 at 3.9 GHz (2.5 %)
])
def test_band_offset_takes_the_larger_step_of_either_neighbour(faster, slower, offset):
    # band 5 runs at 4.0 GHz at 0.35 V
    rows = {5: row(3.8, 4.2), 4: row(*faster, band=4), 6: row(*slower, band=6)}
    assert loop.band_offset(rows, 5, 0.35) == pytest.approx(offset)


def test_band_offset_with_one_neighbour_or_none():
    assert loop.band_offset({0: row(3.8, 4.2, 0), 1: row(3.6, 4.0, 1)}, 0, 0.35) == pytest.approx(0.025 + 0.03)
    with pytest.raises(loop.LoopBenchError):
        loop.band_offset({5: row(3.8, 4.2)}, 5, 0.35)
    with pytest.raises(loop.LoopBenchError):
        loop.band_offset({5: row(3.8, 4.2), 4: row(0.0, 0.0, 4)}, 5, 0.35)
    with pytest.raises(KeyError):
        loop.band_offset({4: row(4.1, 4.3, 4)}, 5, 0.35)


def test_band_offset_refuses_a_nan_neighbour():
    with pytest.raises((loop.LoopBenchError, ValueError)):
        loop.band_offset({5: row(3.8, 4.2), 4: row(np.nan, np.nan, 4), 6: row(3.7, 4.1, 6)}, 5, 0.35)


def test_band_offset_refuses_a_nan_band():
    with pytest.raises((loop.LoopBenchError, ValueError)):
        loop.band_offset({5: row(np.nan, 4.2), 4: row(4.1, 4.3, 4), 6: row(3.7, 4.1, 6)}, 5, 0.35)


LOOP = dict(i_up=100e-6, i_dn=100e-6, r1=1.31e3, c1=135e-12, c2=3.46e-12, r3=1.74e3, c3=1.16e-12,
            kvco=2.5e9, divider_delay=60e-12, regulator_pole=150e6, reset_pulse=30e-12)


@pytest.fixture(scope="module")
def model_step():
    return loop.model.step_response(LOOP, 75 * PS, 24)


def test_compare_the_model_with_itself(model_step):
    predicted, mismatch = loop.compare(LOOP, model_step)
    assert predicted == pytest.approx(model_step, abs=1e-3 * PS)
    assert mismatch == pytest.approx(0.0, abs=1e-3)


def test_compare_a_response_twice_as_large_after_the_start(model_step):
    errors = 2 * model_step
    errors[0] = model_step[0]
    share = 100 * np.sqrt(np.sum(model_step[1:] ** 2) / np.sum(model_step ** 2))
    assert 50 < share < 100
    assert loop.compare(LOOP, errors)[1] == pytest.approx(share, rel=1e-4)
    # the response turned over after the start: twice the excess
    errors[1:] = -model_step[1:]
    assert loop.compare(LOOP, errors)[1] == pytest.approx(2 * share, rel=1e-4)


def test_compare_refuses_an_empty_run():
    with pytest.raises(loop.LoopBenchError):
        loop.compare(LOOP, np.array([]))


def test_compare_refuses_nan(model_step):
    errors = model_step.copy()
    errors[5] = np.nan
    with pytest.raises((loop.LoopBenchError, ValueError)):
        loop.compare(LOOP, errors)
