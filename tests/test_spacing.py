import re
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


LIMIT = 2.0 * PS


def run(frequency, figure):
    """A run's figures as spacing_figures gives them, from a frequency (Hz) and a figure (s)."""
    return {"err_rms": figure, "period": 1 / frequency, "steadiness": 0.0, "wander": 0.0}


def test_the_row_limit_comes_from_the_locked_file():
    assert spacing.row_limit() == pytest.approx(2.0 * PS)


def test_a_seed_above_4_ghz_is_retuned():
    # 4.05 GHz reading 1.2 ps, far inside the limit: it reads low at the lock point, so it is retuned
    assert spacing.needs_retune(4.05e9, 1.2 * PS, LIMIT)
    assert spacing.needs_retune(4.0001e9, 0.5 * PS, LIMIT)


def test_a_seed_within_5_per_cent_of_the_limit_is_retuned():
    # 1.9 ps is 5 % inside 2 ps: retuned even when slow
    assert spacing.needs_retune(3.93e9, 1.90 * PS, LIMIT)
    assert spacing.needs_retune(3.93e9, 1.95 * PS, LIMIT)
    assert spacing.needs_retune(3.93e9, 2.10 * PS, LIMIT)


def test_a_slow_seed_well_inside_is_not_retuned():
    assert not spacing.needs_retune(3.93e9, 1.85 * PS, LIMIT)
    # exactly 4 GHz is not above it
    assert not spacing.needs_retune(4.0e9, 1.2 * PS, LIMIT)


@pytest.mark.parametrize("frequency, figure, limit", [
    (float("nan"), 1 * PS, LIMIT), (4.0e9, float("nan"), LIMIT), (-4.0e9, 1 * PS, LIMIT), (0.0, 1 * PS, LIMIT),
    (4.0e9, -1 * PS, LIMIT), (4.0e9, 1 * PS, 0.0), (4.0e9, 1 * PS, float("nan")), ("garbled", 1 * PS, LIMIT)])
def test_garbled_input_to_the_rule_raises(frequency, figure, limit):
    with pytest.raises((spacing.BenchError, ValueError)):
        spacing.needs_retune(frequency, figure, limit)


def test_a_seed_reports_its_retuned_figure_where_retuned():
    fast = {"at_lock": run(4.05e9, 1.95 * PS), "retuned": run(4.0e9, 2.02 * PS)}
    assert spacing.seed_figure(fast) == pytest.approx(2.02 * PS)
    # retuned because it read near the limit, and reads lower at 4 GHz: the retuned figure still stands
    near = {"at_lock": run(3.95e9, 1.93 * PS), "retuned": run(4.0e9, 1.88 * PS)}
    assert spacing.seed_figure(near) == pytest.approx(1.88 * PS)
    slow = {"at_lock": run(3.93e9, 1.5 * PS), "retuned": None}
    assert spacing.seed_figure(slow) == pytest.approx(1.5 * PS)


def test_a_garbled_seed_result_raises():
    with pytest.raises(spacing.BenchError):
        spacing.seed_figure({"at_lock": run(4.0e9, float("nan")), "retuned": None})
    with pytest.raises(spacing.BenchError):
        spacing.seed_figure({"at_lock": run(4.05e9, 1.0 * PS), "retuned": run(4.0e9, float("inf"))})
    with pytest.raises(KeyError):
        spacing.seed_figure({"retuned": None})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_row_takes_the_worst_of_retuned_and_lock_figures_in_either_order(order):
    # a fast seed reading 1.8 ps at the lock point and 2.02 ps at 4 GHz, against a slow seed reading 1.85 ps
    # at the lock point and not retuned: the fast seed's retuned figure is the row's, whichever comes first
    cases = [(3, {"at_lock": run(4.05e9, 1.80 * PS), "retuned": run(4.0e9, 2.02 * PS)}),
             (9, {"at_lock": run(3.93e9, 1.85 * PS), "retuned": None})]
    cases = [cases[index] for index in order]
    seed, worst, _, _ = spacing.worst_seed([seed for seed, _ in cases],
                                           [spacing.seed_figure(result) for _, result in cases])
    assert (seed, worst) == (3, pytest.approx(2.02 * PS))
    # and the lock point alone would have picked the other seed, under the limit
    seed, worst, _, _ = spacing.worst_seed([seed for seed, _ in cases],
                                           [result["at_lock"]["err_rms"] for _, result in cases])
    assert (seed, worst) == (9, pytest.approx(1.85 * PS))


def fake_runs(monkeypatch, frequencies, figure=1.0 * PS):
    """run_case with the deck replaced by a ring whose frequency rises with VTUNE at 3 GHz/V from the
    first run's frequency at 0.35 V; returns the VTUNEs run."""
    runs = []

    def one(folder, band, vtune, vring, alters, deck, vdd):
        runs.append(vtune)
        frequency = frequencies + 3e9 * (vtune - 0.35)
        return dict(run(frequency, figure), vtune=vtune, cpu=1.0)

    monkeypatch.setattr(spacing, "_run", one)
    return runs


def test_run_case_retunes_a_fast_seed_once_by_kvco(monkeypatch):
    runs = fake_runs(monkeypatch, 4.03e9)
    result = spacing.run_case("x", 7, 0.35, 0.46, 3e9, [], "seed01", 0.7, LIMIT)
    assert runs == [0.35, pytest.approx(0.34)]
    assert result["retunes"] == 1
    assert 1 / result["retuned"]["period"] == pytest.approx(4e9)


def test_run_case_keeps_a_slow_seed_at_the_lock_point(monkeypatch):
    runs = fake_runs(monkeypatch, 3.95e9)
    result = spacing.run_case("x", 7, 0.35, 0.46, 3e9, [], "seed01", 0.7, LIMIT)
    assert runs == [0.35] and result["retuned"] is None


def test_run_case_retunes_a_slow_seed_near_the_limit(monkeypatch):
    runs = fake_runs(monkeypatch, 3.95e9, figure=1.93 * PS)
    result = spacing.run_case("x", 7, 0.35, 0.46, 3e9, [], "seed01", 0.7, LIMIT)
    assert runs == [0.35, pytest.approx(0.35 + 0.05 / 3)] and result["retuned"] is not None


def test_run_case_does_not_retune_the_nominal_ring(monkeypatch):
    runs = fake_runs(monkeypatch, 4.03e9)
    assert spacing.run_case("x", 7, 0.35, 0.46, 3e9, [], "nominal", 0.7, None)["retuned"] is None
    assert runs == [0.35]


def test_the_ring_start_sits_at_mid_level_with_a_small_pattern():
    line = spacing.start_line(0.46, 0.005)
    values = dict(re.findall(r"v\((ph\d)\)=([-\d.e]+)", line))
    values = {node: float(value) for node, value in values.items()}
    assert sorted(values) == [f"ph{index}" for index in range(8)]
    assert values["ph0"] == pytest.approx(0.23) and values["ph4"] == pytest.approx(0.23)
    assert values["ph2"] == pytest.approx(0.235) and values["ph6"] == pytest.approx(0.225)
    for index in range(4):
        # a stage's two outputs mirror each other about mid-level
        assert values[f"ph{index}"] + values[f"ph{index + 4}"] == pytest.approx(0.46)
    with pytest.raises(spacing.BenchError):
        spacing.start_line(float("nan"))
    with pytest.raises(spacing.BenchError):
        spacing.start_line(0.46, 0.3)


def test_the_deck_starts_the_ring_by_ic_with_start_held_low():
    deck = spacing.spacing_deck(7, 0.325, 0.46, ["alter @n.xout0.nn1[delvtrand] = 0.001"], "seed01")
    assert "vstart start_drive 0 0\n" in deck and ".ic v(ph0)=" in deck
    assert deck.index("alter @n.xout0.nn1") < deck.index("\nrun\n")
    assert f".tran {spacing.vco.MAX_STEP} 5.5e-09" in deck


def test_the_deck_takes_div16_cut_after_its_second_stage():
    deck = spacing.spacing_deck(7, 0.325, 0.46, [], "seed01")
    # the ring sees the first stage, loaded by the second; stages 3 and 4 and FB are left out
    assert "xdiv1 tap0 " in deck and "xdiv2 div_qb1 " in deck and "stand-in: div16 cut" in deck
    assert "div16.spice" not in deck and " div16\n" not in deck and "xdiv3" not in deck and " fb " not in deck
    # the offsets still land on the sixteen buffers of that deck
    ring, buffers = spacing.device_names(7)
    assert {name.split(".")[1] for name in buffers} == {f"x{kind}{index}" for kind in ("out", "tap")
                                                        for index in range(8)}


@pytest.mark.parametrize("residual, settled", [(0.2 * PS, False), (0.01 * PS, True)])
def test_a_decaying_start_is_judged_by_what_is_left(residual, settled):
    # CK3 late by 1 ps plus a tail that decays with the buffers' 1.8 ns time constant and is `residual`
    # at the run's end: a large tail is not settled, a small one reads the 1 ps offset's figure
    data = clocks(cycles=24)
    time = data["time"]
    late = 1 * PS + residual * np.exp(-(time - time[-1]) / 1.8e-9)
    data["v(ck3)"] = np.interp(time - late, time, data["v(ck3)"])
    if settled:
        assert spacing.spacing_figures(data, VDD)["err_rms"] == pytest.approx(0.5 * PS, abs=0.02 * PS)
    else:
        with pytest.raises(spacing.BenchError, match="not settled"):
            spacing.spacing_figures(data, VDD)


@pytest.mark.parametrize("swing, settled", [(0.03 * PS, True), (0.3 * PS, False)])
def test_the_figure_is_the_mean_of_the_last_cycles(swing, settled):
    # CK3 late by 1 ps, plus or minus `swing` in alternate cycles (the step grid's beat): the mean of the last
    # four cycles reads the 1 ps offset's 0.5 ps, where one cycle alone would read 0.5 ps +- swing/2;
    # a swing of 0.3 ps puts a cycle 0.15 ps off the mean, beyond the scatter allowed
    data = clocks(cycles=24)
    time = data["time"]
    late = 1 * PS + swing * (-1.0) ** np.floor((time - 1e-9) / T)
    data["v(ck3)"] = np.interp(time - late, time, data["v(ck3)"])
    if settled:
        figures = spacing.spacing_figures(data, VDD)
        assert figures["err_rms"] == pytest.approx(0.5 * PS, abs=0.002 * PS)
        assert figures["scatter"] == pytest.approx(swing / 2, rel=0.1)
    else:
        with pytest.raises(spacing.BenchError, match="not settled"):
            spacing.spacing_figures(data, VDD)


def test_the_decks_tried_in_turn():
    decks = spacing.start_decks(7, 0.325, 0.46, [], "seed01")
    labels = [label for label, _ in decks]
    assert labels == ["trap", "trap, rshunt", "gear, rshunt", "gear at 1 ps, rshunt"]
    first, shunted, gear, fine = (deck for _, deck in decks)
    assert "rshunt" not in first and "method=gear" not in first + shunted
    assert all(".options rshunt=1e12\n" in deck for deck in (shunted, gear, fine))
    assert "method=gear" in gear and "method=gear" in fine
    assert f".tran {spacing.vco.MAX_STEP} 5.5e-09" in gear and ".tran 1p 5.5e-09" in fine
    assert all(deck.count(".ic v(ph0)=0.23 ") == 1 for deck in (first, shunted, gear, fine))


# the yield over parts (design review DR-32), from finished runs' numbers

@pytest.mark.parametrize("shift", [2 * PS, -1 * PS])
def test_a_run_gives_its_error_vector_beside_its_figure(shift):
    delays = np.zeros(8)
    delays[3] = shift
    figures = spacing.spacing_figures(clocks(delays), VDD)
    expected = np.array([0, 0, 1, -1, 0, 0, 0, 0]) * shift
    assert figures["errors"] == pytest.approx(expected, abs=0.02 * abs(shift))
    assert figures["err_rms"] == pytest.approx(np.sqrt(np.mean(figures["errors"] ** 2)), rel=0.01)


def test_the_error_vector_is_the_mean_of_the_figure_cycles():
    # CK3 late by 1 ps plus or minus 0.06 ps in alternate cycles: the last four cycles' vectors average out
    # the swing, and the errors sum to zero within the period's wander
    data = clocks(cycles=24)
    time = data["time"]
    late = 1 * PS + 0.06 * PS * (-1.0) ** np.floor((time - 1e-9) / T)
    data["v(ck3)"] = np.interp(time - late, time, data["v(ck3)"])
    errors = spacing.spacing_figures(data, VDD)["errors"]
    assert errors == pytest.approx(np.array([0, 0, 1, -1, 0, 0, 0, 0]) * PS, abs=0.01 * PS)
    assert abs(errors.sum()) < spacing.PERIOD_TOLERANCE * T


def seeded(errors, frequency=3.95e9, retuned=None):
    result = {"at_lock": dict(run(frequency, np.sqrt(np.mean(errors ** 2))), errors=errors), "retuned": None}
    if retuned is not None:
        result["retuned"] = dict(run(4.0e9, np.sqrt(np.mean(retuned ** 2))), errors=retuned)
    return result


def test_a_seed_gives_the_vector_of_the_run_it_reports():
    lock_errors = np.array([1, -1, 0, 0, 0, 0, 0, 0]) * PS
    retuned_errors = np.array([2, -2, 0, 0, 0, 0, 0, 0]) * PS
    errors, period = spacing.seed_errors(seeded(lock_errors, 4.05e9, retuned_errors))
    assert errors == pytest.approx(retuned_errors) and period == pytest.approx(250 * PS)
    errors, period = spacing.seed_errors(seeded(lock_errors))
    assert errors == pytest.approx(lock_errors) and period == pytest.approx(1 / 3.95e9)
    with pytest.raises(KeyError):
        spacing.seed_errors({"at_lock": run(3.95e9, 1 * PS), "retuned": None})


def finished(sigma, seed=5, count=20):
    """Finished seeds' results with error vectors of a per-spacing sigma, every third one retuned."""
    normals = np.random.default_rng(seed).standard_normal((count, 8))
    vectors = (normals - normals.mean(axis=1, keepdims=True)) * sigma
    results = {}
    for index, vector in enumerate(vectors):
        retuned = vector if index % 3 == 0 else None
        results[f"seed{index + 1:02d}"] = seeded(vector * 0.5 if retuned is not None else vector, 4.05e9, retuned)
    return results, [f"seed{index + 1:02d}" for index in range(count)], vectors


def printed(lines):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in lines if not line.startswith("#"))}


def test_the_bench_prints_the_yield_from_the_seeds_it_ran():
    results, names, vectors = finished(1.0 * PS)
    estimate = spacing.yield_estimate(results, names)
    lines = spacing.yield_lines(estimate)
    assert lines[0].startswith("# DR-32 yield over parts")
    figures = printed(lines)
    assert list(figures) == ["err_rms_3sigma_ps", "err_rms_3sigma_by_covariance", "err_rms_3sigma_chi2_ps",
                             "err_rms_3sigma_chi2_low_ps", "err_rms_3sigma_chi2_high_ps", "err_rms_3sigma_cov_ps",
                             "spacing_sigma_ps", "spacing_sigma_low_ps", "spacing_sigma_high_ps"]
    # the seeds' own vectors, each the one of the run it reports, in ps
    direct = spacing.spacing_yield.estimate(vectors, 0.0)
    assert figures["spacing_sigma_ps"] == pytest.approx(direct["chi2"]["sigma"] / PS, abs=5e-4)
    assert figures["spacing_sigma_low_ps"] == pytest.approx(direct["chi2"]["sigma_low"] / PS, abs=5e-4)
    assert figures["err_rms_3sigma_chi2_high_ps"] == pytest.approx(direct["chi2"]["quantile_high"] / PS, abs=5e-4)
    assert figures["err_rms_3sigma_cov_ps"] == pytest.approx(direct["covariance"]["quantile"] / PS, abs=5e-4)
    assert figures["spacing_sigma_ps"] == pytest.approx(1.0, rel=0.15)
    assert figures["err_rms_3sigma_ps"] == max(figures["err_rms_3sigma_chi2_ps"], figures["err_rms_3sigma_cov_ps"])
    assert figures["err_rms_3sigma_by_covariance"] == int(estimate["method"] == "covariance")
    # the retuned seeds enter with their retuned vectors, not the lock point's halves
    halves = {name: dict(result, retuned=None) for name, result in results.items()}
    assert spacing.yield_estimate(halves, names)["chi2"]["sigma"] < 0.95 * estimate["chi2"]["sigma"]


def test_a_set_at_twice_the_sigma_prints_twice_the_point():
    once = printed(spacing.yield_lines(spacing.yield_estimate(*finished(1.0 * PS)[:2])))
    twice = printed(spacing.yield_lines(spacing.yield_estimate(*finished(2.0 * PS)[:2])))
    assert twice["err_rms_3sigma_chi2_ps"] == pytest.approx(2 * once["err_rms_3sigma_chi2_ps"], abs=0.002)
    assert twice["spacing_sigma_low_ps"] > once["spacing_sigma_high_ps"]


def test_the_yield_refuses_a_vector_off_its_period_or_one_seed():
    results, names, _ = finished(1.0 * PS)
    # the settling rule lets a cycle's length lie 0.1 % (0.25 ps) off the mean period: 0.2 ps is taken
    results["seed02"]["at_lock"]["errors"] = results["seed02"]["at_lock"]["errors"] + np.eye(8)[4] * 0.2 * PS
    spacing.yield_estimate(results, names)
    results["seed02"]["at_lock"]["errors"] = results["seed02"]["at_lock"]["errors"] + np.eye(8)[4] * 0.1 * PS
    with pytest.raises(spacing.spacing_yield.YieldError, match="sum"):
        spacing.yield_estimate(results, names)
    results, names, _ = finished(1.0 * PS)
    with pytest.raises(spacing.spacing_yield.YieldError, match="two or more"):
        spacing.yield_estimate(results, names[:1])
    results["seed05"]["at_lock"]["errors"] = np.full(8, np.nan)
    with pytest.raises(spacing.spacing_yield.YieldError):
        spacing.yield_estimate(results, names)
    results["seed05"]["at_lock"]["errors"] = np.zeros(7)
    with pytest.raises(spacing.spacing_yield.YieldError):
        spacing.yield_estimate(results, names)
