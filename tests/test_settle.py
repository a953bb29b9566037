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


def test_the_window_and_tolerance_count_their_edges_as_inside():
    errors = np.array([-20, 20] * 8) * PS
    model = np.concatenate(([1.0], np.zeros(15))) * PS
    judged = measure.settled_window(errors, model, 0.0, cycles=16)
    assert judged["settled"] and judged["model_index"] == 0 and judged["mean"] == pytest.approx(0)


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
