import numpy as np
import pytest

from zebra import measure
from zebra.measure import MeasurementError

PS = 1e-12
T_VCO = 250 * PS
T_REF = 4e-9


def uneven_grid(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


# crossings and period

def test_crossings_of_a_triangle_by_edge():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    value = np.array([0, 1, 0, 1, 0])
    assert measure.crossings(time, value, 0.5) == pytest.approx([0.5e-9, 2.5e-9])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([1.5e-9, 3.5e-9])
    assert measure.crossings(time, value, 0.5, "both") == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25e-9, 2.25e-9])
    assert measure.crossings(time, value, 2.0).size == 0


def test_crossings_of_a_sine_on_an_uneven_grid():
    time = uneven_grid(2e-9, 4000)
    rising = measure.crossings(time, np.sin(2 * np.pi * time / T_VCO), 0.0)
    assert rising == pytest.approx(np.arange(1, 8) * T_VCO, abs=0.05 * PS)


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_refuse_garbled_waveforms(time, value, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.5, edge)


def test_period_is_the_mean_spacing():
    assert measure.period([1e-9, 3e-9, 5e-9, 8e-9]) == pytest.approx(7e-9 / 3)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 3e-9, 2e-9], [1e-9, np.nan, 3e-9], [1e-9, 1e-9]])
def test_period_refuses_short_or_garbled_trains(edges):
    with pytest.raises(MeasurementError):
        measure.period(edges)


# edges and frequency

def chirp(switch=1e-9, stop=3e-9):
    """2 GHz up to the switch, 4 GHz after, with continuous phase."""
    time = uneven_grid(stop, 20000)
    rate = np.where(time < switch, 2e9, 4e9)
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * rate[:-1] * np.diff(time))))
    return time, np.sin(phase - np.pi / 2)


def test_edges_after_skip():
    time, value = chirp()
    assert measure.edges(time, value, 0.0, skip=1e-9).min() > 1e-9
    assert measure.edges(time, value, 0.0).size == measure.edges(time, value, 0.0, skip=0.9e-9).size + 2


def test_frequency_after_skip():
    time, value = chirp()
    assert measure.frequency(time, value, 0.0, 1.1e-9) == pytest.approx(4e9, rel=1e-4)
    assert measure.frequency(time, value, 0.0, 0.0) < 3.6e9


def test_frequency_needs_two_edges():
    time, value = chirp()
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, 0.0, 2.9e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, 5.0, 0.0)


# phase error

REF = 1e-9 + np.arange(10) * T_REF
OFFSETS = np.array([30, -20, 12, -5, 3, -1, 0.5, 2, -40, 25]) * PS


def test_phase_error_is_positive_when_feedback_is_late():
    times, error = measure.phase_error(REF, REF + OFFSETS, T_REF)
    assert times == pytest.approx(REF)
    assert error == pytest.approx(OFFSETS, abs=1e-6 * PS)
    assert measure.phase_error(REF, REF - OFFSETS, T_REF)[1] == pytest.approx(-OFFSETS, abs=1e-6 * PS)


def test_phase_error_takes_the_nearest_feedback_edge():
    assert measure.phase_error(REF, REF + 1.9e-9, T_REF)[1] == pytest.approx(np.full(10, 1.9e-9))
    assert measure.phase_error(REF, REF - 1.9e-9, T_REF)[1] == pytest.approx(np.full(10, -1.9e-9))


def test_phase_error_ignores_feedback_beyond_the_reference_train():
    fb = np.concatenate(([REF[0] - T_REF], REF + 10 * PS, [REF[-1] + T_REF]))
    assert measure.phase_error(REF, fb, T_REF)[1] == pytest.approx(np.full(10, 10 * PS))


@pytest.mark.parametrize("ref, fb, period", [
    (REF, np.delete(REF, 4), T_REF),
    (REF, np.sort(np.append(REF, REF[4] + 1.5e-9)), T_REF),
    (REF, REF + 2.1e-9, T_REF),
    (REF[::2], REF, T_REF),
    ([], REF, T_REF),
    (REF, [], T_REF),
    (REF, REF, 0.0),
    (REF[::-1], REF, T_REF),
])
def test_phase_error_refuses_unpaired_or_garbled_trains(ref, fb, period):
    with pytest.raises(MeasurementError):
        measure.phase_error(ref, fb, period)


# peak error

@pytest.mark.parametrize("errors, last, peak", [
    ([5, -1, 2, -3], 4, 5),
    ([-1, 2, -3, 5], 4, 5),
    ([-7, 1, 2], 3, 7),
    ([1, 2, -7], 3, 7),
    ([9, 1, -2], 2, 2),
    ([-9, 3, 1], 2, 3),
])
def test_peak_error_takes_the_largest_magnitude_in_the_window(errors, last, peak):
    assert measure.peak_error(np.array(errors) * PS, last) == pytest.approx(peak * PS)


@pytest.mark.parametrize("errors, last", [([1, 2], 3), ([1, 2], 0), ([], 1), ([1, np.nan], 2)])
def test_peak_error_refuses_a_short_window(errors, last):
    with pytest.raises(MeasurementError):
        measure.peak_error(errors, last)


# settling

STEPS = np.arange(20) * T_REF
DECAY = np.array([300, -150, 80, -40, 19, -10, 5, 3, -25, 15, -8, 4, -2, 1, 0, -1, 1, 0, 0, 0]) * PS


def test_settle_time_after_the_last_excursion():
    assert measure.settle_time(STEPS, DECAY, 20 * PS, 11) == pytest.approx(STEPS[8 + 1])
    assert measure.settle_time(STEPS, -DECAY, 20 * PS, 11) == pytest.approx(STEPS[9])
    assert measure.settle_time(STEPS, DECAY, 30 * PS, 4) == pytest.approx(STEPS[4])
    assert measure.settle_time(STEPS, DECAY, 400 * PS, 20) == pytest.approx(STEPS[0])


def test_settle_time_counts_the_tolerance_as_inside():
    assert measure.settle_time(STEPS, DECAY, 25 * PS, 3) == pytest.approx(STEPS[4])


@pytest.mark.parametrize("errors, hold", [
    (DECAY, 12),
    (np.append(DECAY[:-1], 21 * PS), 1),
    (np.append(DECAY[:-1], -21 * PS), 1),
    (DECAY[:-1], 1),
    (np.where(STEPS > 0, DECAY, np.nan), 1),
])
def test_settle_time_refuses_when_never_settled(errors, hold):
    with pytest.raises(MeasurementError):
        measure.settle_time(STEPS, errors, 20 * PS, hold)


# power

def test_average_power_of_a_steady_current_is_positive_when_delivered():
    time = uneven_grid(1e-9, 50)
    draw = np.full(time.size, -2e-3)
    assert measure.average_power(time, draw, 0.7, 0.1e-9, 0.9e-9) == pytest.approx(1.4e-3)
    assert measure.average_power(time, -draw, 0.7, 0.1e-9, 0.9e-9) == pytest.approx(-1.4e-3)


def test_average_power_of_a_ramp_over_an_uneven_window():
    time = uneven_grid(1e-9, 37)
    slope = 1e6
    start, stop = 0.123e-9, 0.871e-9
    power = measure.average_power(time, -slope * time, 0.7, start, stop)
    assert power == pytest.approx(0.7 * slope * (start + stop) / 2, rel=1e-12)


def test_average_power_keeps_to_its_window():
    time = np.linspace(0, 1e-9, 1001)
    draw = np.where((time > 0.7e-9) & (time < 0.8e-9), -10e-3, -1e-3)
    assert measure.average_power(time, draw, 0.7, 0.1e-9, 0.6e-9) == pytest.approx(0.7e-3)
    assert measure.average_power(time, draw, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3 * (1 + 9 * 0.099))


def test_average_power_takes_a_supply_waveform():
    time = uneven_grid(1e-9, 41)
    supply = 0.6 + 0.2 * time / 1e-9
    assert measure.average_power(time, np.full(time.size, -1e-3), supply, 0.0, 1e-9) == pytest.approx(0.7e-3)


@pytest.mark.parametrize("start, stop", [(0.5e-9, 0.5e-9), (0.6e-9, 0.4e-9), (-0.1e-9, 0.5e-9), (0.5e-9, 1.1e-9)])
def test_average_power_refuses_an_empty_or_outside_window(start, stop):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.full(11, -1e-3), 0.7, start, stop)


def test_average_power_refuses_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.full(10, -1e-3), 0.7, 0, 1e-9)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.where(time > 0.5e-9, np.nan, -1e-3), 0.7, 0, 1e-9)


# phase spacing

def phases(cycles=6, start=17 * PS):
    return [start + k * T_VCO / 8 + np.arange(cycles) * T_VCO for k in range(8)]


def test_spacing_error_of_ideal_phases_is_zero():
    assert measure.spacing_error_rms(phases(), T_VCO) < 1e-6 * PS


def test_spacing_error_of_one_late_phase():
    for late in (3, 0, 7):
        trains = phases()
        trains[late] = trains[late] + 1 * PS
        assert measure.spacing_error_rms(trains, T_VCO) == pytest.approx(0.5 * PS, rel=1e-6)


def test_spacing_error_against_a_wrong_period():
    assert measure.spacing_error_rms(phases(), 2 * T_VCO) == pytest.approx(T_VCO / 8, rel=1e-9)


def test_spacing_error_takes_the_last_common_cycle():
    trains = phases()
    trains[3] = trains[3] + np.where(np.arange(6) == 5, 2 * PS, 0.0)
    assert measure.spacing_error_rms(trains, T_VCO) == pytest.approx(np.sqrt(2 / 8) * 2 * PS, rel=1e-6)
    trains[6] = trains[6][:4]
    assert measure.spacing_error_rms(trains, T_VCO) < 1e-6 * PS
    trains[2] = trains[2][2:]
    assert measure.spacing_error_rms(trains, T_VCO) < 1e-6 * PS


def garbled(kind):
    trains = phases()
    if kind == "swapped":
        trains[2], trains[5] = trains[5], trains[2]
    elif kind == "seven":
        trains = trains[:7]
    elif kind == "empty":
        trains[4] = []
    elif kind == "doubled":
        trains[4] = np.sort(np.append(trains[4], trains[4][-2] + T_VCO / 4))
    elif kind == "reversed":
        trains[1] = trains[1][::-1]
    elif kind == "no cycle":
        trains[6] = trains[6][:1] - T_VCO
    return trains


@pytest.mark.parametrize("kind", ["swapped", "seven", "empty", "doubled", "reversed", "no cycle"])
def test_spacing_error_refuses_missing_or_misordered_phases(kind):
    with pytest.raises(MeasurementError):
        measure.spacing_error_rms(garbled(kind), T_VCO)


def test_spacing_errors_of_a_late_phase_by_sign_and_place():
    trains = phases()
    trains[3] = trains[3] + 1 * PS
    # PH2 to PH3 is 1 ps long, PH3 to PH4 1 ps short
    expected = np.array([0, 0, 1, -1, 0, 0, 0, 0]) * PS
    assert measure.spacing_errors(trains, T_VCO) == pytest.approx(expected, abs=1e-6 * PS)
    trains = phases()
    trains[0] = trains[0] + 2 * PS
    # a late PH0 shortens PH0 to PH1 and lengthens PH7 to the next PH0
    expected = np.array([-2, 0, 0, 0, 0, 0, 0, 2]) * PS
    assert measure.spacing_errors(trains, T_VCO) == pytest.approx(expected, abs=1e-6 * PS)
    # the rms is built on them: sqrt((4 + 4) / 8) ps
    assert measure.spacing_error_rms(trains, T_VCO) == pytest.approx(1 * PS, rel=1e-6)


def test_spacing_errors_sum_to_the_cycle_less_the_period():
    errors = measure.spacing_errors(phases(), 1.001 * T_VCO)
    assert errors == pytest.approx(np.full(8, -0.001 * T_VCO / 8), abs=1e-9 * PS)
    assert errors.sum() == pytest.approx(-0.001 * T_VCO, rel=1e-6)


@pytest.mark.parametrize("kind", ["swapped", "seven", "empty", "doubled", "reversed", "no cycle"])
def test_spacing_errors_refuse_missing_or_misordered_phases(kind):
    with pytest.raises(MeasurementError):
        measure.spacing_errors(garbled(kind), T_VCO)


def test_spacing_errors_refuse_two_neighbouring_phases_swapped():
    trains = phases()
    trains[3], trains[4] = trains[4], trains[3]
    with pytest.raises(MeasurementError, match="out of order"):
        measure.spacing_errors(trains, T_VCO)


# time interval error

def test_time_interval_error_of_sinusoidal_jitter():
    count = np.arange(64)
    wander = 3 * PS * np.cos(2 * np.pi * count / 16)
    error = measure.time_interval_error(5 * PS + count * T_VCO + wander, T_VCO)
    assert error == pytest.approx(wander, abs=1e-6 * PS)
    assert np.ptp(error) == pytest.approx(6 * PS, rel=1e-6)


def test_time_interval_error_of_an_offset_frequency():
    edges = 5 * PS + np.arange(64) * T_VCO * 1.001
    assert np.ptp(measure.time_interval_error(edges)) < 1e-6 * PS
    assert np.ptp(measure.time_interval_error(edges, T_VCO)) == pytest.approx(63e-3 * T_VCO, rel=1e-6)


def test_time_interval_error_refuses_a_short_train():
    with pytest.raises(MeasurementError):
        measure.time_interval_error([1e-9])
    with pytest.raises(MeasurementError):
        measure.time_interval_error([1e-9, 2e-9], -T_VCO)


# features of a response for the model's agreement

def test_deslipped_joins_slips_and_ends_near_zero():
    period = 4e-9
    smooth = np.linspace(-3.5e-9, 0.2e-9, 30)
    wrapped = (smooth + period / 2) % period - period / 2
    wrapped[10:20] -= period
    assert measure.deslipped(wrapped, period) == pytest.approx(smooth, abs=1e-18)
    assert measure.deslipped(smooth + period, period) == pytest.approx(smooth, abs=1e-18)
    for garbled in ([1e-12], [1e-12, np.nan], np.zeros((2, 3))):
        with pytest.raises(MeasurementError):
            measure.deslipped(garbled, period)


@pytest.mark.parametrize("sign", [1, -1])
def test_undershoot_depth_and_index(sign):
    errors = sign * np.array([-30, -10, 5, 12, 7, 2, -1, 0.5, 0.0]) * 1e-12
    depth, index = measure.undershoot(errors, 0.0)
    # the parabola through 5, 12 and 7 peaks a twelfth of an entry after the largest entry
    assert depth == pytest.approx(12e-12) and index == pytest.approx(3 + 1 / 12)
    depth, index = measure.undershoot(errors + sign * 2e-12, sign * 2e-12)
    assert depth == pytest.approx(12e-12) and index == pytest.approx(3 + 1 / 12)
    even = sign * np.array([-30, -10, 5, 12, 5, 2.0]) * 1e-12
    assert measure.undershoot(even, 0.0)[1] == pytest.approx(3.0)
    assert measure.undershoot(sign * np.array([-30, -10, -3, -1.0]) * 1e-12, 0.0) == (0.0, None)
    with pytest.raises(MeasurementError):
        measure.undershoot([0.0, 1e-12, 0.0], 0.0)
    with pytest.raises(MeasurementError):
        measure.undershoot([1e-12, np.nan], 0.0)


def test_last_outside_counts_to_the_last_entry_beyond_the_tolerance():
    errors = np.array([40, -20, 8, -6, 4, 1, -2, 0.5]) * 1e-12
    assert measure.last_outside(errors, 0.0, 5e-12) == 4
    assert measure.last_outside(errors, 0.0, 50e-12) == 0
    assert measure.last_outside(errors, -2e-12, 5e-12) == 5
    assert measure.last_outside(-errors, 2e-12, 5e-12) == 5
    with pytest.raises(MeasurementError):
        measure.last_outside(errors, np.nan, 5e-12)
    with pytest.raises(MeasurementError):
        measure.last_outside(errors, 0.0, 0.0)


def test_initial_slope_over_the_first_cycles():
    errors = np.concatenate((75 - 4 * np.arange(5), [0, 0, 0])) * 1e-12
    assert measure.initial_slope(errors, 5) == pytest.approx(-4e-12)
    assert measure.initial_slope(-2 * errors, 5) == pytest.approx(8e-12)
    with pytest.raises(MeasurementError):
        measure.initial_slope(errors[:4], 5)
    with pytest.raises(MeasurementError):
        measure.initial_slope(np.append([np.nan], errors), 5)
