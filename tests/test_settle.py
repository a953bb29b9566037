import numpy as np
import pytest

from zebra import measure
from zebra.measure import MeasurementError

PS = 1e-12


def undershoot(cycles, final=0.0):
    """A 75 ps phase step that rings once and then creeps back from a -12 ps undershoot with a
    35-cycle tail (about 140 ns at 250 MHz), as the R1-C1 tail of the loop does."""
    k = np.arange(cycles)
    fast = 75 * np.exp(-k / 3) * np.cos(k / 3)
    tail = -16 * (1 - np.exp(-k / 4)) * np.exp(-k / 35)
    return (fast + tail + final * (1 - np.exp(-k / 4))) * PS


# the rule against a tail

def test_decaying_tail_passes_the_last_cycles_check_but_not_the_settling_rule():
    errors = undershoot(40)
    assert -11 * PS < errors[-16:].min() and errors[-16:].max() < -5 * PS
    assert measure.peak_error(errors, 16) <= 20 * PS
    measure.settle_time(np.arange(40) * 4e-9, errors, 20 * PS, 16)
    with pytest.raises(MeasurementError, match="too short"):
        measure.settled_window(errors, errors, 0.0)


def test_a_long_enough_run_is_judged_with_its_static_offset():
    errors = undershoot(260, final=2.0)
    model = undershoot(260, final=2.5)
    judged = measure.settled_window(errors, model, 2.5 * PS)
    assert judged["settled"]
    assert judged["mean"] == pytest.approx(2.0 * PS, abs=0.05 * PS)
    assert judged["peak"] == pytest.approx(np.abs(errors[-16:]).max())
    assert judged["start"] == 244
    assert 90 < judged["model_index"] <= 244


def test_the_model_must_settle_before_the_window_not_inside_it():
    model = undershoot(150)
    index = measure.model_settled_index(model, 0.0, 1 * PS)
    errors = np.zeros(index + 16)
    measure.settled_window(errors, model[:index + 16], 0.0)
    with pytest.raises(MeasurementError, match="too short"):
        measure.settled_window(errors[:-1], model[:index + 15], 0.0)


@pytest.mark.parametrize("outlier", [25, -25])
@pytest.mark.parametrize("place", [0, 15])
def test_an_error_outside_the_window_is_not_settled(outlier, place):
    errors = np.full(40, 3 * PS)
    errors[24 + place] = outlier * PS
    judged = measure.settled_window(errors, np.zeros(40), 0.0)
    assert not judged["settled"]
    assert judged["peak"] == pytest.approx(25 * PS)


@pytest.mark.parametrize("edge", [20, -20])
def test_the_window_and_tolerance_count_their_edges_as_inside(edge):
    errors = np.full(16, edge * PS)
    model = np.concatenate(([1.0], np.zeros(15))) * PS
    judged = measure.settled_window(errors, model, 0.0, cycles=16)
    assert judged["settled"] and judged["model_index"] == 0 and judged["mean"] == pytest.approx(edge * PS)


# the run's own settledness: drift and alternation as well as peak

def test_a_ramp_through_the_window_is_not_settled():
    errors = np.concatenate((np.zeros(24), np.linspace(-19, 19, 16))) * PS
    judged = measure.settled_window(errors, np.zeros(40), 0.0)
    assert judged["inside"] and judged["peak"] == pytest.approx(19 * PS)
    assert judged["drift"] == pytest.approx(38 / 15 * PS) and not judged["steady"] and not judged["settled"]
    falling = measure.settled_window(-errors, np.zeros(40), 0.0)
    assert falling["drift"] == pytest.approx(-38 / 15 * PS) and not falling["settled"]


@pytest.mark.parametrize("first", [15, -15])
def test_an_alternation_within_the_window_is_not_settled(first):
    errors = np.concatenate((np.zeros(24), first * np.array([1, -1] * 8))) * PS
    judged = measure.settled_window(errors, np.zeros(40), 0.0)
    assert judged["inside"] and judged["alternation"] == pytest.approx(15 * PS, rel=0.02)
    assert abs(judged["drift"]) < 2 * PS and not judged["settled"]


def test_a_settled_decaying_tail_is_settled():
    # the R1-C1 tail 44 cycles long, 2 ps off its final value as the window starts, a -0.4 ps static offset
    k = np.arange(300)
    errors = (-0.4 + 2.0 * np.exp(-(k - 284) / 44)) * PS
    model = (2.0 * np.exp(-(k - 284) / 44)) * PS
    judged = measure.settled_window(errors, model, 0.0, tolerance=3 * PS)
    assert judged["settled"] and judged["steady"] and judged["inside"]
    assert -0.06 * PS < judged["drift"] < -0.02 * PS and judged["alternation"] < 0.01 * PS


@pytest.mark.parametrize("slope, steady", [(0.15, False), (-0.15, False), (0.05, True), (-0.05, True)])
def test_the_drift_limit_is_about_a_tenth_of_a_picosecond_a_cycle(slope, steady):
    errors = np.concatenate((np.zeros(24), slope * np.arange(16))) * PS
    assert measure.settled_window(errors, np.zeros(40), 0.0)["settled"] is steady


def test_drift_and_alternation_known_answers():
    k = np.arange(16)
    drift, alternation = measure.drift_and_alternation((3 + 0.5 * k + 2 * (-1.0) ** k) * PS)
    assert drift == pytest.approx(0.5 * PS, rel=0.05) and alternation == pytest.approx(2 * PS, rel=0.05)
    drift, alternation = measure.drift_and_alternation((1 - 0.25 * np.arange(15)) * PS)
    assert drift == pytest.approx(-0.25 * PS) and alternation == pytest.approx(0, abs=1e-18)
    for garbled in ([1e-12, 2e-12], [1e-12, np.nan, 0, 1e-12], np.zeros((2, 8))):
        with pytest.raises(MeasurementError):
            measure.drift_and_alternation(garbled)


# the model's own settling

@pytest.mark.parametrize("model, index", [
    ([9, 3, 0.5, -0.5, 0.2], 2),
    ([0.2, -0.5, 0.5, 3, 9], None),
    ([-9, 0.9, 2, 0.1, 0], 3),
    ([0, 0, 0], 0),
])
def test_model_settled_index(model, index):
    assert measure.model_settled_index(np.array(model) * PS, 0.0, 1 * PS) == index


def test_model_settled_index_about_a_final_value():
    model = np.array([30, 12, 10.5, 9.6, 10]) * PS
    assert measure.model_settled_index(model, 10 * PS, 1 * PS) == 2
    assert measure.model_settled_index(-model, -10 * PS, 1 * PS) == 2
    assert measure.model_settled_index(model, -10 * PS, 1 * PS) is None


# refused input

@pytest.mark.parametrize("errors, model, final", [
    (np.zeros(15), np.zeros(15), 0.0),
    (np.zeros(20), np.zeros(19), 0.0),
    (np.append(np.zeros(19), np.nan), np.zeros(20), 0.0),
    (np.zeros(20), np.append(np.zeros(19), np.nan), 0.0),
    (np.zeros(20), np.zeros(20), np.nan),
    (np.zeros((2, 20)), np.zeros((2, 20)), 0.0),
])
def test_settled_window_refuses_garbled_input(errors, model, final):
    with pytest.raises(MeasurementError):
        measure.settled_window(errors, model, final)


def test_settled_window_refuses_a_model_that_never_settles():
    model = np.linspace(50, 5, 40) * PS
    with pytest.raises(MeasurementError, match="never"):
        measure.settled_window(np.zeros(40), model, 0.0)


# the split's bench: fit, start, deck and pairing

import sys  # noqa: E402
from pathlib import Path  # noqa: E402

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / "benches")]
import clock  # noqa: E402
import loop as bench  # noqa: E402


def band_row(vrings, freqs, currents, band=7):
    ends = [dict(vring_v=v, f_ghz=f, current_ma=i) for v, f, i in zip(vrings, freqs, currents)]
    return {band: (band, ends[0], ends[1])}


LOCK = dict(vring_lock_v=0.50, ring_current_ma=0.34, dfdvring_ghz_per_v=10.0)


def test_ring_fit_passes_through_its_points():
    # F = 4 GHz + 10 GHz/V dv - 8 GHz/V^2 dv^2, I = 0.34 mA + 1.8 mA/V dv about 0.5 V
    rows = band_row([0.46, 0.54], [4 - 0.4 - 0.0128, 4 + 0.4 - 0.0128], [0.34 - 0.072, 0.34 + 0.072])
    fit = bench.ring_fit(rows, 7, LOCK)
    assert fit["vfit"] == 0.5
    assert fit["fa"] == pytest.approx(4e9) and fit["fb"] == pytest.approx(10e9) and fit["fc"] == pytest.approx(-8e9)
    assert fit["ia"] == pytest.approx(0.34e-3) and fit["ib"] == pytest.approx(1.8e-3)
    assert fit["residual"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("rows, lock", [
    (band_row([0.54, 0.46], [4.4, 3.6], [0.41, 0.27]), LOCK),
    (band_row([0.46, 0.54], [3.6, np.nan], [0.27, 0.41]), LOCK),
    (band_row([0.46, 0.54], [4.4, 3.6], [0.27, 0.41]), LOCK),
    (band_row([0.46, 0.54], [3.6, 4.4], [0.27, 0.41]), dict(LOCK, dfdvring_ghz_per_v=20.0)),
    (band_row([0.46, 0.54], [3.6, 4.4], [-0.27, 0.41]), LOCK),
])
def test_ring_fit_refuses_garbled_or_inconsistent_points(rows, lock):
    with pytest.raises(bench.LoopBenchError):
        bench.ring_fit(rows, 7, lock)


@pytest.mark.parametrize("offset", [0.05, -0.065])
@pytest.mark.parametrize("phase", [3.9e-9, -1.2e-9, 0.0])
def test_split_start_places_the_first_feedback_edge(offset, phase):
    fit = dict(vfit=0.5, fa=4e9, fb=10e9, fc=-8e9, tdiv=52e-12)
    vring = 0.49
    scale, phase0 = bench.split_start(fit, vring, offset, phase)
    assert scale * (4e9 - 0.1e9 - 8e9 * 1e-4) == pytest.approx(4e9 * (1 + offset))
    assert -8 <= phase0 <= 8
    first = bench.SETTLE_FIRST_REF + phase
    total = 4e9 * (first - fit["tdiv"]) + phase0 + offset * 4e9 * first
    assert total / 16 == pytest.approx(round(total / 16), abs=1e-9)


def test_nearest_errors_allow_slips_and_sign():
    ref = np.arange(6) * 4e-9
    fb = np.array([0.1e-9, 3.7e-9, 7.5e-9, 11.2e-9, 15.3e-9, 19.9e-9])
    errors = bench.nearest_errors(ref, fb)
    assert errors / PS == pytest.approx([100, -300, -500, -800, -700, -100])
    with pytest.raises(bench.LoopBenchError):
        bench.nearest_errors(ref, [])


def test_settle_deck_sets_every_parameter_once():
    values = dict(vfit=0.5, fa=4e9, fb=1.1e10, fc=-7e9, ia=3.4e-4, ib=1.8e-3, cring=1.3e-13, tdiv=5.2e-11,
                  tref=4e-9, ref_first=2e-8, release=1.97e-8, fnom=4e9, scale=1.03, phase0=-5.0, fbgo=2.3e-8)
    text = bench.settle_deck(values, 1.2e-6)
    assert ".param vfit=0.5 fa=4e+09 fb=1.1e+10 fc=-7e+09 scale=1.03" in text
    assert "phase0=-5 " in text and "fbgo=2.3e-08" in text
    step, method, chgtol = bench.SETTLE_SETTINGS[0]
    assert f".tran {step} 1.200000e-06 0 {step}\n" in text
    assert f".options method={method} chgtol={chgtol}\n" in text
    other = bench.settle_deck(values, 1.2e-6, ("2p", "gear", "1e-17"))
    assert ".tran 2p 1.200000e-06 0 2p\n" in other and ".options method=gear chgtol=1e-17\n" in other
    assert other.count(".options") == 1 and other.count(".tran") == 1
    assert "Bring vring 0" in text and "Xvreg vtune vset vring ibn1 vddl 0 vreg" in text
    with pytest.raises(bench.LoopBenchError):
        bench.settle_deck(dict(values, unknown=1.0), 1e-6)
    for setting in [("2p", "euler", "1e-18"), ("2", "trap", "1e-18"), ("2p", "trap", "0")]:
        with pytest.raises(bench.LoopBenchError):
            bench.settle_deck(values, 1e-6, setting)


def test_settle_settings_keep_the_truncation_control_working():
    # every setting lets the truncation control see a 0.05 fC gate charge (DR-43); the last is the 4 ps
    # that every corner took, and the max step falls from one setting to the next
    assert bench.SETTLE_SETTINGS and bench.SETTLE_SETTINGS[-1][0] == "4p"
    steps = [float(step[:-1]) for step, _, _ in bench.SETTLE_SETTINGS]
    assert steps == sorted(steps, reverse=True) and len(set(steps)) == len(steps)
    for step, method, chgtol in bench.SETTLE_SETTINGS:
        assert method == "trap" and float(step[:-1]) <= 10 and 0 < float(chgtol) <= 1e-17


def test_stop_time_reads_ngspice_message(tmp_path):
    (tmp_path / "settle.log").write_text('doAnalyses: TRAN:  Timestep too small; time = 3.88071e-07, '
                                         'timestep = 2.5e-24: trouble with node "ref"\n')
    assert bench._stop_time(tmp_path, "settle") == "388.07 ns"
    (tmp_path / "settle.log").write_text("no message\n")
    assert bench._stop_time(tmp_path, "settle") == "an unknown time"
    assert bench._stop_time(tmp_path, "missing") == "an unknown time"


# the divider's count

def test_count_errors_finds_a_skipped_or_extra_clock_edge():
    clock_edges = np.arange(16 * 5 + 1) * 100e-12
    fb = clock_edges[::16] + 30e-12
    assert clock.count_errors(clock_edges, fb) == 0
    assert clock.count_errors(clock_edges, np.delete(fb, 2)) == 1
    assert clock.count_errors(clock_edges, fb[::2]) == 2
    assert clock.count_errors(np.delete(clock_edges, 20), fb) == 1
    assert clock.count_errors(clock_edges, fb[:1]) == 1
    with pytest.raises(clock.BenchError):
        clock.count_errors(clock_edges, fb[::-1])
    with pytest.raises(clock.BenchError):
        clock.count_errors(np.append(clock_edges, np.nan), fb)


# errored cycles from the lock-window flags

def test_flagged_samples_each_flag():
    time = np.linspace(0, 40e-9, 4001)
    up = np.where((time > 9e-9) & (time < 12e-9), 0.7, 0.0)
    down = np.where((time > 29e-9) & (time < 31e-9), 0.7, 0.0)
    samples = np.arange(10) * 4e-9 + 2e-9
    hit = measure.flagged(time, [up, down], samples, 0.35)
    assert list(np.nonzero(hit)[0]) == [2, 7]
    assert list(np.nonzero(measure.flagged(time, [down, up], samples, 0.35))[0]) == [2, 7]
    assert not measure.flagged(time, [up * 0.4], samples, 0.35).any()


@pytest.mark.parametrize("change", ["outside", "nan", "short", "none"])
def test_flagged_refuses_garbled_input(change):
    time = np.linspace(0, 40e-9, 401)
    flags = [np.zeros(401)]
    samples = np.array([2e-9, 6e-9])
    if change == "outside":
        samples = np.array([2e-9, 41e-9])
    elif change == "nan":
        flags = [np.append(np.zeros(400), np.nan)]
    elif change == "short":
        flags = [np.zeros(400)]
    else:
        flags = []
    with pytest.raises(MeasurementError):
        measure.flagged(time, flags, samples, 0.35)


# run (b): the correction's sign

def step_run(first, decay, vctrl_slope):
    times = np.arange(40) * 4e-9 + 20e-9
    errors = first * np.exp(-np.arange(40) / decay)
    time = np.linspace(0, 200e-9, 2001)
    return dict(errors=errors, times=times, wave={"time": time, "v(xpll.vctrl)": 0.35 + vctrl_slope * time})


@pytest.mark.parametrize("first, slope, sign", [
    (75e-12, 1e5, 1), (-75e-12, -1e5, 1), (75e-12, -1e5, -1), (-75e-12, 1e5, -1)])
def test_correction_sign_needs_vctrl_to_move_against_the_error(first, slope, sign):
    assert bench.correction_sign(step_run(first, 8, slope)) == sign


def test_correction_sign_needs_the_error_to_shrink():
    assert bench.correction_sign(step_run(75e-12, -8, 1e5)) == -1
