import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spacing  # noqa: E402

PS = 1e-12
T = 250 * PS
VDD = 0.7


def clocks(delays=None, cycles=30, period=T, drift=0.0, ramp=10 * PS):
    """CK0..CK7 as piecewise-linear waves on a 0.5 ps grid: phase k rises at k*T/8 + delays[k] in every
    cycle and falls half a period later; drift lengthens each period by that share of the one before."""
    delays = np.zeros(8) if delays is None else np.asarray(delays, dtype=float)
    starts = np.cumsum([0.0] + [period * (1 + drift) ** n for n in range(cycles)]) + 1e-9
    time = np.arange(0, starts[-1] + period, 0.5 * PS)
    data = {"time": time}
    for phase in range(8):
        rises = starts[:-1] + phase * period / 8 + delays[phase]
        points_t, points_v = [0.0], [0.0]
        for rise, length in zip(rises, np.diff(starts)):
            points_t += [rise - ramp / 2, rise + ramp / 2, rise + length / 2 - ramp / 2, rise + length / 2 + ramp / 2]
            points_v += [0.0, VDD, VDD, 0.0]
        data[f"v(ck{phase})"] = np.interp(time, points_t, points_v)
    return data


@pytest.mark.parametrize("shift", [2 * PS, 4 * PS])
def test_one_late_phase_moves_two_spacings(shift):
    delays = np.zeros(8)
    delays[3] = shift
    # spacings 2-3 and 3-4 are off by +shift and -shift: rms over eight is shift/2
    figures = spacing.spacing_figures(clocks(delays), VDD)
    assert figures["err_rms"] == pytest.approx(shift / 2, rel=0.02)
    assert figures["period"] == pytest.approx(T, rel=1e-4)


def test_even_phases_read_zero_and_a_pattern_reads_its_rms():
    assert spacing.spacing_figures(clocks(), VDD)["err_rms"] < 0.02 * PS
    delays = np.array([0, 1, 0, 1, 0, 1, 0, 1]) * PS
    # every spacing is off by 1 ps, alternately late and early
    assert spacing.spacing_figures(clocks(delays), VDD)["err_rms"] == pytest.approx(1 * PS, rel=0.02)


def test_swapped_phases_fail():
    delays = np.zeros(8)
    delays[3], delays[4] = T / 8 + 2 * PS, -T / 8 - 2 * PS
    with pytest.raises(spacing.BenchError):
        spacing.spacing_figures(clocks(delays), VDD)


def test_missing_wave_fails():
    data = clocks()
    del data["v(ck5)"]
    with pytest.raises(spacing.BenchError, match="ck5"):
        spacing.spacing_figures(data, VDD)


def test_garbled_wave_fails():
    data = clocks()
    data["v(ck2)"] = data["v(ck2)"].copy()
    data["v(ck2)"][5000] = np.nan
    with pytest.raises(spacing.BenchError):
        spacing.spacing_figures(data, VDD)


def test_stopped_clock_fails():
    data = clocks()
    data["v(ck6)"] = np.where(data["time"] > 3e-9, 0.0, data["v(ck6)"])
    with pytest.raises(spacing.BenchError):
        spacing.spacing_figures(data, VDD)


def test_unsettled_period_fails():
    # each period 0.05 % longer than the one before: the last eight lie up to 0.175 % off their mean
    with pytest.raises(spacing.BenchError, match="not settled"):
        spacing.spacing_figures(clocks(drift=5e-4), VDD)


def test_unsettled_spacing_fails():
    data = clocks()
    time = data["time"]
    # CK3 walks late by 0.2 ps a cycle over the last cycles: the figure moves by more than 0.2 ps
    late = np.clip((time - 5.5e-9) / T, 0, None) * 0.2 * PS
    data["v(ck3)"] = np.interp(time - late, time, data["v(ck3)"])
    with pytest.raises(spacing.BenchError, match="not settled"):
        spacing.spacing_figures(data, VDD)


@pytest.mark.parametrize("figures, seed", [([1.0, 1.5, 0.5], 8), ([1.5, 1.0, 0.5], 7), ([0.5, 1.0, 1.5], 9)])
def test_worst_seed_in_any_order(figures, seed):
    found, worst, mean, spread = spacing.worst_seed([7, 8, 9], [value * PS for value in figures])
    assert (found, worst) == (seed, pytest.approx(1.5 * PS))
    assert mean == pytest.approx(1.0 * PS)
    assert spread == pytest.approx(0.5 * PS)


def test_worst_seed_refuses_a_missing_figure():
    with pytest.raises(Exception):
        spacing.worst_seed([1, 2], [1 * PS, float("nan")])
    with pytest.raises(spacing.BenchError):
        spacing.worst_seed([1, 2, 3], [1 * PS, 2 * PS])
    with pytest.raises(spacing.BenchError):
        spacing.worst_seed([], [])


def test_offsets_are_reproducible_and_have_the_sigma():
    draws = np.concatenate([spacing.offsets(seed, 152) for seed in spacing.SEEDS])
    again = np.concatenate([spacing.offsets(seed, 152) for seed in spacing.SEEDS])
    assert np.array_equal(draws, again)
    assert not np.array_equal(spacing.offsets(1, 152), spacing.offsets(2, 152))
    # 3040 draws: the sample sigma lies within a few per cent of 10 mV
    assert np.std(draws) == pytest.approx(0.010, rel=0.1)
    assert abs(np.mean(draws)) < 0.001
    assert spacing.SIGMA_V == 0.010
    assert spacing.SEEDS == list(range(1, 21))


def test_alter_lines_name_the_device_and_value():
    lines = spacing.alter_lines(["n.xvco.xstage0.np1", "n.xout3.nn2"], [0.0123, -0.004])
    assert lines == ["alter @n.xvco.xstage0.np1[delvtrand] = 0.0123", "alter @n.xout3.nn2[delvtrand] = -0.004"]


def test_every_ring_and_buffer_finfet_gets_an_offset():
    ring, buffers = spacing.device_names(12)
    assert len(set(ring)) == len(ring) == 4 * 22
    assert len(set(buffers)) == len(buffers) == 16 * 4
    assert "n.xvco.xstage3.ns1" in ring and "n.xtap7.np2" in buffers


def test_retuning_steps_by_kvco_then_by_the_secant():
    kvco = 3e9
    # the first step uses the lock point's Kvco: 3.94 GHz at 0.35 V asks for 20 mV more
    assert spacing.next_vtune([(0.35, 3.94e9)], kvco) == pytest.approx(0.37)
    # the ring's own slope here is 1.5 GHz/V: the secant lands on 4 GHz where Kvco alone would stop short
    ring = lambda vtune: 3.94e9 + 1.5e9 * (vtune - 0.35)  # noqa: E731
    tries = [(0.35, ring(0.35)), (0.37, ring(0.37))]
    assert ring(spacing.next_vtune(tries, kvco)) == pytest.approx(4e9, rel=1e-9)
    # a ring above 4 GHz is moved down
    assert spacing.next_vtune([(0.35, 4.06e9)], kvco) == pytest.approx(0.33)


def test_retuning_refuses_a_wild_step():
    with pytest.raises(spacing.BenchError):
        spacing.next_vtune([(0.35, 3.5e9)], 3e9)
    with pytest.raises(spacing.BenchError):
        spacing.next_vtune([], 3e9)
    with pytest.raises(spacing.BenchError):
        spacing.next_vtune([(0.35, 3.94e9)], 0.0)
