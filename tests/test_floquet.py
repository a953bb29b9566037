"""The Floquet budget on an LC oscillator of known phase diffusion, and its parts on known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebra import floquet, spice  # noqa: E402
from zebra import measure as zebra_measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
LOSS = 62.83
TANK_C = 25.33e-12


def lc_oscillator(**changes):
    parts = floquet.read_sections(CASES / "lc_tank.spice")
    settings = dict(name="lc", nodes=("tank",), output=("tank", "0"), period=1e-9, charge=1e-14, kicks=24, gap=5,
                    settle=60, corner="tt", cells=[], groups={"loss": r"^rloss$"}, **parts)
    settings.update(changes)
    return floquet.Oscillator(**settings)


def fundamental(cycle, node):
    """Amplitude of the first harmonic of node over the last full period."""
    time, wave, period = cycle["time"], cycle["waves"][node], cycle["period"]
    inside = (time >= cycle["start"]) & (time <= cycle["start"] + period)
    t, v = time[inside], wave[inside]
    phasor = np.trapezoid(v * np.exp(-2j * math.pi * t / period), t)
    return 2 * abs(phasor) / (t[-1] - t[0])


@pytest.fixture(scope="module")
def lc_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lc")
    with pytest.MonkeyPatch.context() as patch:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR"):
            patch.delenv(name, raising=False)
        return floquet.analyse(lc_oscillator(), folder)


def test_lc_diffusion_matches_the_tank_formula(lc_result):
    # c = kT / (R w0^2 C^2 A^2) for the loss resistor's 4kT/R across the tank
    kelvin = spice.corner("tt")["temp"] + 273.15
    amplitude = fundamental(lc_result["cycle"], "tank")
    omega = 2 * math.pi / lc_result["period"]
    expected = BOLTZMANN * kelvin / (LOSS * omega ** 2 * TANK_C ** 2 * amplitude ** 2)
    assert lc_result["c"] == pytest.approx(expected, rel=0.05, abs=0)
    assert lc_result["groups"]["loss"][0] == pytest.approx(lc_result["c"], rel=1e-9, abs=0)
    assert lc_result["flicker"] == 0


def test_lc_sensitivity_is_the_tank_sine(lc_result):
    # gamma(t) = sin(w0 t) / (w0 C A): its peak, and zero where the output peaks
    amplitude = fundamental(lc_result["cycle"], "tank")
    omega = 2 * math.pi / lc_result["period"]
    gamma = lc_result["gamma"][0]
    assert np.max(np.abs(gamma)) == pytest.approx(1 / (omega * TANK_C * amplitude), rel=0.05, abs=0)
    assert lc_result["moving"] < 0.02
    assert lc_result["points"] >= floquet.MIN_STEPS


def test_lc_phase_noise_is_the_lorentzian_of_c(lc_result):
    c, period = lc_result["c"], lc_result["period"]
    assert floquet.phase_noise(c, 0.0, period, 1e6) == pytest.approx(c / period ** 2 / 1e12, rel=1e-6, abs=0)


def test_driven_stage_edge_variance_is_kt_over_c(tmp_path, outside_signoff):
    # a resistor into C at the output: var(edge) = kT / (C slew^2), with slew = A w at the crossing
    parts = floquet.read_sections(CASES / "lc_stage.spice")
    oscillator = lc_oscillator(stages=(("rc", "out", ("out",), 1e-16),), kicks=32, **parts)
    result = floquet.analyse(oscillator, tmp_path)
    kelvin = spice.corner("tt")["temp"] + 273.15
    slew = fundamental(result["cycle"], "out") * 2 * math.pi / result["period"]
    expected = BOLTZMANN * kelvin / (50e-15 * slew ** 2)
    assert result["stages"]["rc"]["variance"] == pytest.approx(expected, rel=0.05, abs=0)
    assert result["stages"]["rc"]["devices"]["rloss"][0] == 0


def test_a_dead_tank_fails(tmp_path, outside_signoff):
    parts = floquet.read_sections(CASES / "lc_tank.spice")
    parts["circuit"] = parts["circuit"].replace("2.387m", "0.5m")
    oscillator = lc_oscillator(**parts)
    with pytest.raises(floquet.FloquetError):
        floquet.analyse(oscillator, tmp_path)


def test_missing_and_garbled_decks_fail(tmp_path):
    with pytest.raises(floquet.FloquetError):
        floquet.read_sections(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "lc_tank.spice").read_text().replace("*@ held", "*@ helt"))
    with pytest.raises(floquet.FloquetError):
        floquet.read_sections(garbled)
    cut = tmp_path / "cut.spice"
    cut.write_text((CASES / "lc_tank.spice").read_text().split("*@ running")[0])
    with pytest.raises(floquet.FloquetError):
        floquet.read_sections(cut)


def test_settings_below_the_jitter_step_count_fail():
    with pytest.raises(floquet.FloquetError):
        lc_oscillator(steps=100)
    with pytest.raises(floquet.FloquetError):
        lc_oscillator(kicks=8)
    with pytest.raises(floquet.FloquetError):
        lc_oscillator(charge=-1e-15)
    with pytest.raises(floquet.FloquetError):
        lc_oscillator(stages=(("rc", "out", ("out",)),))


# parts on known answers

def test_diffusion_is_half_the_one_sided_intensity():
    grid = np.arange(4) * 0.25e-9
    found = [({"m1": 4e-20, "m2": 0.0}, {"m1": 2e-12, "m2": 0.0})] * 2 + \
            [({"m1": 0.0, "m2": 8e-20}, {"m1": 0.0, "m2": 6e-12})] * 2
    result = floquet.diffusion(grid, 1e-9, found, {"first": "^m1$", "second": "^m2$"})
    assert result["c"] == pytest.approx((4e-20 + 8e-20) / 2 / 2, rel=1e-9, abs=0)
    assert result["groups"]["first"][0] == pytest.approx(1e-20, rel=1e-9, abs=0)
    assert result["groups"]["second"][0] == pytest.approx(2e-20, rel=1e-9, abs=0)
    assert result["flicker"] == pytest.approx((2e-12 + 6e-12) / 2, rel=1e-9, abs=0)
    assert result["groups"]["second"][1] == pytest.approx(3e-12, rel=1e-9, abs=0)


def test_period_mean_across_an_edge():
    # exp(-(edge - t)/tau) before the edge at 0.3 T, zero after: mean tau (1 - e^(-T/tau)) / T
    period, tau, edge = 1.0, 0.1, 0.3
    grid = (np.arange(24) + 0.37) / 24
    values = np.exp(-((edge - grid) % period) / tau)
    exact = tau * (1 - math.exp(-period / tau)) / period
    assert floquet.period_mean(grid, values, period, cut=edge) == pytest.approx(exact, rel=0.02, abs=0)
    assert abs(floquet.period_mean(grid, values, period) / exact - 1) > 0.05
    assert floquet.period_mean(grid, np.sin(2 * math.pi * grid) ** 2, period) == pytest.approx(0.5, rel=1e-9, abs=0)


def test_diffusion_needs_every_point():
    with pytest.raises(floquet.FloquetError):
        floquet.diffusion(np.arange(4), 1.0, [({"m": 1.0}, {"m": 0.0})] * 3)


def test_device_intensities_split_white_from_flicker():
    data = {"frequency": np.array([1e8]), "onoise_m1": np.array([5e-9]), "onoise_m1_1overf": np.array([3e-9]),
            "onoise_m1_id": np.array([4e-9]), "onoise_r2": np.array([2e-9]), "onoise_r2_therm": np.array([2e-9]),
            "onoise_r2_1overf": np.array([0.0]),
            "onoise_spectrum": np.array([math.sqrt(25e-18 + 4e-18)])}
    white, flicker = floquet.device_intensities(data, 1e8)
    assert set(white) == {"m1", "r2"}
    assert white["m1"] == pytest.approx(16e-18, rel=1e-9, abs=0)
    assert flicker["m1"] == pytest.approx(9e-18 * 1e8, rel=1e-9, abs=0)
    assert white["r2"] == pytest.approx(4e-18, rel=1e-9, abs=0)


def test_device_intensities_refuse_garbled_plots():
    good = {"onoise_m1": np.array([5e-9]), "onoise_m1_1overf": np.array([3e-9]), "onoise_spectrum": np.array([5e-9])}
    with pytest.raises(floquet.FloquetError):
        floquet.device_intensities({key: value for key, value in good.items() if key != "onoise_spectrum"})
    with pytest.raises(floquet.FloquetError):
        floquet.device_intensities(dict(good, onoise_m1_1overf=np.array([6e-9])))
    with pytest.raises(floquet.FloquetError):
        floquet.device_intensities(dict(good, onoise_spectrum=np.array([10e-9])))
    with pytest.raises(floquet.FloquetError):
        floquet.device_intensities({"onoise_spectrum": np.array([1e-9])})
    with pytest.raises(floquet.FloquetError):
        floquet.device_intensities({"onoise_m1": np.array([5e-9]), "onoise_m1_id": np.array([5e-9]),
                                    "onoise_spectrum": np.array([5e-9])})


def test_kick_source_puts_in_the_charge_asked_for():
    text = floquet.kick_source("n1", [1e-9, 3e-9], 2e-15, 10e-12, 0)
    words = text.split("pwl(")[1].replace(")", " ").split()
    numbers = [float(word) for word in words if word != "+"]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.trapezoid(values, times) == pytest.approx(4e-15, rel=1e-6, abs=0)
    assert text.startswith("ikick0 0 n1 ")


def test_a_drifting_cycle_is_not_settled():
    time = np.linspace(0, 60e-9, 60001)
    steady = np.sin(2 * math.pi * 1e9 * time)
    period, level, _ = floquet._settled_cycle(time, steady, 20)
    assert period == pytest.approx(1e-9, rel=1e-5, abs=0)
    assert level == pytest.approx(0, abs=1e-3)
    drifting = np.sin(2 * math.pi * 1e9 * time * (1 + 1e-2 * time / 60e-9))
    with pytest.raises(floquet.FloquetError):
        floquet._settled_cycle(time, drifting, 20)


def test_timing_psd_of_white_diffusion():
    # var(alpha(t)) = c t: the one-sided PSD of alpha is 2c / (2 pi f)^2
    assert floquet.timing_psd(1e-20, 0.0, 1e6) == pytest.approx(2e-20 / (2 * math.pi * 1e6) ** 2, rel=1e-9, abs=0)
    assert floquet.timing_psd(0.0, 3e-12, 1e6) == pytest.approx(3e-18 / (2 * math.pi * 1e6) ** 2, rel=1e-9, abs=0)


def test_coherent_flicker_keeps_the_mean_of_the_weight():
    # one device into node 0 with intensity 4 at every phase: K = mean(gamma * 2)^2
    grid = np.arange(8) / 8
    gamma = np.array([1 + np.sin(2 * math.pi * grid)])
    per_node = [[({}, {"m": 4.0})] for _ in grid]
    weighted = [({}, {"m": 4.0 * value ** 2}) for value in gamma[0]]
    total, devices = floquet.coherent_flicker(gamma, weighted, per_node)
    assert total == pytest.approx(4.0, rel=1e-9, abs=0)
    # a weight that averages to zero leaves nothing, where the cycle average would keep half
    gamma = np.array([np.sin(2 * math.pi * grid)])
    weighted = [({}, {"m": 4.0 * value ** 2}) for value in gamma[0]]
    total, _ = floquet.coherent_flicker(gamma, weighted, per_node)
    assert total == pytest.approx(0.0, abs=1e-20)


def test_coherent_flicker_finds_the_sign_between_two_nodes():
    # a source between nodes 0 and 1 (into one, out of the other), intensity 1 into each
    grid = np.arange(8) / 8
    gamma = np.array([np.full(8, 3.0), np.full(8, 1.0)])
    per_node = [[({}, {"m": 1.0}), ({}, {"m": 1.0})] for _ in grid]
    weighted = [({}, {"m": (3.0 - 1.0) ** 2}) for _ in grid]
    total, _ = floquet.coherent_flicker(gamma, weighted, per_node)
    assert total == pytest.approx(4.0, rel=1e-9, abs=0)
    garbled = [({}, {"m": 100.0}) for _ in grid]
    with pytest.raises(floquet.FloquetError):
        floquet.coherent_flicker(gamma, garbled, per_node)


def test_a_small_unresolved_device_is_counted_at_its_bound_and_a_large_one_raises():
    # device m as above (4.0); device q's intensity through the weights fits no signs of its node
    # intensities: at 0.0005 of m's bound it is counted at its bound, at 0.5 it stops the budget
    grid = np.arange(8) / 8
    gamma = np.array([np.full(8, 3.0), np.full(8, 1.0)])
    per_node = [[({}, {"m": 1.0, "q": 1.0}), ({}, {"m": 1.0, "q": 1.0})] for _ in grid]
    for small, raises in ((0.0005 * 4.0, False), (0.5 * 4.0, True)):
        weighted = [({}, {"m": 4.0, "q": small}) for _ in grid]
        if raises:
            with pytest.raises(floquet.FloquetError, match="q"):
                floquet.coherent_flicker(gamma, weighted, per_node)
            continue
        total, devices = floquet.coherent_flicker(gamma, weighted, per_node)
        assert devices["q"] == pytest.approx(small, rel=1e-9) and devices["m"] == pytest.approx(4.0, rel=1e-9)
        assert total == pytest.approx(4.0 + small, rel=1e-9)


# a weight's jump at a driven stage's edge (DR-25)

def squared_weight(t, edge, step):
    """An intensity (a weight squared) that passes through zero two grid steps before the edge: 3.61
    just before the edge, 1.21 just after and for the rest of the period."""
    u = (edge - t) % 1.0
    return np.where(u < 3 * step, ((u - 1.9 * step) / step) ** 2, 1.21)


def test_period_mean_carries_no_exponential_from_a_zero():
    # samples 0.9 and 1.9 steps before the edge read 0.81 and (nearly) 0: an exponential through them,
    # carried 0.9 of a step to the edge, read this mean 2e5 times too large
    count = 24
    step = 1 / count
    edge = 0.3
    grid = np.sort((edge - 0.9 * step - np.arange(count) * step) % 1.0)
    values = np.maximum(squared_weight(grid, edge, step), 1e-9)
    exact = 1.21 - 0.9 * step
    for cut in (edge, edge - 0.3 * step):
        assert floquet.period_mean(grid, values, 1.0, cut) == pytest.approx(exact, rel=0.03, abs=0)


def test_period_mean_refuses_garbled_samples():
    grid = np.arange(8) / 8
    with pytest.raises(floquet.FloquetError):
        floquet.period_mean(grid, np.r_[np.ones(7), np.nan], 1.0, 0.3)
    with pytest.raises(floquet.FloquetError):
        floquet.period_mean(grid, np.ones(7), 1.0, 0.3)


def edge_weights(grid, edge, period):
    """Two nodes' weights of a stage: a ramp that peaks just before the edge (4 on node one, -2 on node
    two), 1 and -0.5 just after."""
    u = (edge - grid) % period / period
    return np.array([1 + 3 * (1 - u), -0.5 - 1.5 * (1 - u)])


@pytest.mark.parametrize("place", [-0.9, -0.6, 0.6, 0.9])
def test_the_jump_is_found_a_step_from_the_cut(place):
    # the edge sits in the middle of a grid step; the cut is put on either side of it, most of a step
    # away and past a sample: the jump is found in the edge's step, and the mean is the ramp's, 2.5 on
    # node one squared's scale (intensity (w1^2 + w2^2) / 2)
    count, period = 24, 1.0
    step = period / count
    grid = (np.arange(count) + 0.21) * step
    edge = grid[7] + step / 2
    weights = edge_weights(grid, edge, period)
    cut = edge + place * step
    found = floquet.jump_phase(grid, weights, period, cut)
    assert found == pytest.approx(edge, abs=1e-12)
    # the intensity through the weights, with the edge where it is
    fine = (np.arange(240000) + 0.5) / 240000
    exact = float(np.mean(np.sum(edge_weights(fine, edge, period) ** 2, axis=0) / 2))
    values = np.sum(weights ** 2, axis=0) / 2
    assert floquet.period_mean(grid, values, period, found) == pytest.approx(exact, rel=0.01, abs=0)
    # where the cut sits in the edge's step, it is kept
    inside = edge - 0.3 * step
    assert floquet.jump_phase(grid, weights, period, inside) == pytest.approx(inside, abs=1e-12)


def test_jump_phase_refuses_garbled_weights():
    grid = np.arange(8) / 8
    with pytest.raises(floquet.FloquetError):
        floquet.jump_phase(grid, np.ones((2, 7)), 1.0, 0.3)
    with pytest.raises(floquet.FloquetError):
        floquet.jump_phase(grid, np.full((2, 8), np.inf), 1.0, 0.3)


# a slow mode and the kicks' guard (DR-26)

def old_check_accepts(time, value):
    """The settled-cycle check before DR-26: the last four periods within 2e-4 and the eight before
    them within 5e-4 of their mean; kept here only to show which cases it let through."""
    rises = zebra_measure.crossings(time, value, 0.0, "rise")
    periods = np.diff(rises)
    last, before = periods[-4:], periods[-12:-4]
    period = np.mean(last)
    return np.ptp(last) <= 2e-4 * period and abs(np.mean(before) - period) <= 5e-4 * period


def relaxing_sine(periods, settled, tau, slow_by, points=40):
    """A sine whose period relaxes to settled with time constant tau, starting slow_by (relative) long;
    its phase is the integral of 1/period."""
    time = np.linspace(0, periods * settled, periods * points + 1)
    # 1/T(t) = (1/settled)(1 - slow_by e^(-t/tau)) to first order
    cycles = time / settled - slow_by * tau / settled * (1 - np.exp(-time / tau))
    return time, np.sin(2 * math.pi * cycles)


def test_a_cycle_on_a_slow_bias_mode_is_not_settled():
    # a 1 ns cycle on a 7 us bias mode, 0.77 % slow after 3,000 periods: the last twelve periods agree
    time, value = relaxing_sine(3000, 1e-9, 7e-6, 0.0077 * math.exp(3e-6 / 7e-6))
    assert old_check_accepts(time, value)
    with pytest.raises(floquet.FloquetError, match="not settled"):
        floquet._settled_cycle(time, value, 20)
    with pytest.raises(floquet.FloquetError, match="slowest mode"):
        floquet._settled_cycle(time, value, 20, 7e-6)
    # the same mode 30 time constants on is settled, and its period read
    time, value = relaxing_sine(3000, 1e-9, 100e-9, 0.0077)
    period, _, _ = floquet._settled_cycle(time, value, 20, 100e-9)
    assert period == pytest.approx(1e-9, rel=1e-5, abs=0)


def test_kicks_are_judged_one_by_one():
    # sixty same-signed kicks of a fiftieth of a period each: their sum, 1.2 periods, is no fault
    period, kicks, gap = 1.0, 60, 3
    times = np.arange(0, gap * kicks + 20, 0.5) + 0.1
    starts = 5 + gap * np.arange(kicks)
    steps = np.where(np.arange(kicks) % 2 == 0, 0.02, 0.015)
    difference = np.array([steps[starts < t].sum() for t in times])
    second = times - difference
    paired_times, paired = floquet.paired_crossings(times, second, starts[0], period)
    before, shifts = floquet.kick_shifts(paired_times, paired, list(starts) + [times[-1]], period)
    assert shifts == pytest.approx(steps, rel=1e-9, abs=1e-12)
    assert before[-1] == pytest.approx(steps.sum(), rel=1e-9)
    # one kick of a fifth of a period is not small
    large = steps.copy()
    large[30] = 0.2
    difference = np.array([large[starts < t].sum() for t in times])
    with pytest.raises(floquet.FloquetError, match="eighth"):
        floquet.kick_shifts(times, difference, list(starts) + [times[-1]], period)
    # a crossing lost from one run after the kicks start shows, and so does a run that differs before them
    with pytest.raises(floquet.FloquetError):
        lost_times, lost = floquet.paired_crossings(times, np.delete(second, 100), starts[0], period)
        floquet.kick_shifts(lost_times, lost, list(starts) + [lost_times[-1]], period)
    with pytest.raises(floquet.FloquetError, match="before the first kick"):
        floquet.paired_crossings(times, times - 0.01, starts[0], period)


def test_kicks_alternate_in_sign_in_time():
    centres = np.arange(12.0).reshape(3, 4)
    signs = floquet.kick_signs(centres)
    assert signs.ravel() == pytest.approx([1, -1] * 6)
    text = floquet.kick_source("n1", [1e-9, 3e-9], [2e-15, -2e-15], 10e-12, 0)
    words = text.split("pwl(")[1].replace(")", " ").split()
    numbers = [float(word) for word in words if word != "+"]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    first = times < 2e-9
    assert np.trapezoid(values[first], times[first]) == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert np.trapezoid(values[~first], times[~first]) == pytest.approx(-2e-15, rel=1e-6, abs=0)


def test_a_deck_declares_its_slow_modes(tmp_path):
    parts = floquet.read_sections(CASES / "ring_rc_bias.spice")
    assert parts["slow"] == (("vr", 2e-6),)
    for garbled in ("*@ slow vr", "*@ slow vr 2u", "*@ slow vr 2e-6 3e-6"):
        deck = tmp_path / "garbled.spice"
        deck.write_text((CASES / "ring_rc_bias.spice").read_text().replace("*@ slow vr 2e-6", garbled))
        with pytest.raises(floquet.FloquetError):
            floquet.read_sections(deck)
    with pytest.raises(floquet.FloquetError):
        rc_ring(slow=(("a", 2e-6),))
    with pytest.raises(floquet.FloquetError):
        rc_ring(slow=(("vr", -1.0),))


RC_PERIOD = 29.7e-9


def rc_ring(**changes):
    parts = floquet.read_sections(CASES / "ring_rc_bias.spice")
    settings = dict(name="ring", nodes=("a", "b", "c"), output=("a", "0"), period=RC_PERIOD, charge=2e-15,
                    kicks=20, gap=2, steps=200, settle=560, corner="tt", cells=[], jobs=1, **parts)
    settings.update(changes)
    return floquet.Oscillator(**settings)


@pytest.fixture(scope="module")
def rc_runs(tmp_path_factory):
    """The ring on its RC bias: a long transient (24 us, twelve time constants) for the known settled
    period and VR, the budget on it, and the budget on the same ring with VR held at that level."""
    folder = tmp_path_factory.mktemp("rc_ring")
    with pytest.MonkeyPatch.context() as patch:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR"):
            patch.delenv(name, raising=False)
        oscillator = rc_ring()
        step = RC_PERIOD / 200
        body = (oscillator.circuit + oscillator.running + f".options method=trap\n.control\n"
                f"tran {step:.6g} 24u 0 {step:.6g}\nwrite long.raw v(a) v(vr)\necho zebra_run_complete\n.endc\n")
        spice.run(body, folder / "long", "long", "tt", cells=[])
        long = spice.read_raw(folder / "long" / "long.raw")
        time, wave = long["time"], long["v(a)"]
        settled = time > 12e-6
        rises = zebra_measure.crossings(time, wave, (wave[settled].max() + wave[settled].min()) / 2, "rise")
        level = float(np.mean(long["v(vr)"][time > rises[-5]]))
        result = floquet.analyse(oscillator, folder / "rc")
        held = dict(circuit=oscillator.circuit.replace("rbias supply vr 2k\ncbias vr 0 1n\n", f"vbias vr 0 {level:.6f}\n"))
        assert held["circuit"] != oscillator.circuit
        ideal = floquet.analyse(rc_ring(slow=(), settle=40, **held), folder / "ideal")
        # the budget's cycle run stopped 150 periods in, where the bias has not settled
        early = rc_ring(settle=150)
        stop = (early.settle + 2) * RC_PERIOD
        short = floquet._run(early, folder, "short", early.circuit + early.running + floquet._tran(early, stop, RC_PERIOD))
        return dict(period=float(np.mean(np.diff(rises)[-4:])), level=level, result=result, ideal=ideal,
                    short=short, early=early)


def test_a_slow_bias_mode_settles_to_the_long_runs_period(rc_runs):
    result = rc_runs["result"]
    assert result["period"] == pytest.approx(rc_runs["period"], rel=1e-4, abs=0)
    assert result["cycle"]["slow_levels"]["vr"] == pytest.approx(rc_runs["level"], abs=1e-4)


def test_a_slow_bias_mode_leaves_c_that_of_the_held_bias(rc_runs):
    # VR's 1 nF is a short at the ring's frequency: within the kicks' spacing the ring sees a held bias
    assert rc_runs["result"]["c"] == pytest.approx(rc_runs["ideal"]["c"], rel=0.03, abs=0)
    assert rc_runs["result"]["moving"] < 0.02


def test_a_ring_stopped_before_its_bias_settles_fails(rc_runs):
    # 150 periods in (2.4 time constants) the period is 0.24 % short; its last periods agree as the old
    # check asked, and the drift over the run's second half, or the run's length, refuses it
    data, early = rc_runs["short"], rc_runs["early"]
    time, wave = data["time"], data["v(a)"]
    middle = (wave[time > time[-1] / 2].max() + wave[time > time[-1] / 2].min()) / 2
    assert old_check_accepts(time, wave - middle)
    rises = zebra_measure.crossings(time, wave, middle, "rise")
    assert np.mean(np.diff(rises)[-4:]) < rc_runs["period"] * (1 - 1e-3)
    with pytest.raises(floquet.FloquetError, match="slowest mode"):
        floquet._settled_cycle(time, wave, 20, early.slowest)
    with pytest.raises(floquet.FloquetError, match="not settled"):
        floquet._settled_cycle(time, wave, 20)


def test_kicks_fall_on_the_same_phases_for_every_node():
    # a cycle's nodes kicked every 1.55 periods, a stage's every 2.05: each row steps once round the cycle
    parts = floquet.read_sections(CASES / "lc_stage.spice")
    oscillator = lc_oscillator(stages=(("rc", "out", ("out",), 1e-16),), kicks=20, gap=1.5, **parts)
    centres, stop = floquet.kick_schedule(oscillator, 1.0)
    first = (centres[0] - centres[0][0]) % 1.0
    assert np.sort(first) == pytest.approx(np.arange(20) / 20, abs=1e-9)
    for row in centres:
        assert np.sort((row - centres[0][0]) % 1.0) == pytest.approx(np.arange(20) / 20, abs=1e-9)
    assert np.diff(centres[0]) == pytest.approx(1.55)
    assert np.diff(centres[1]) == pytest.approx(2.05)
    assert stop == pytest.approx(centres[1][-1] + 2.05 + 1.0)
    for gap, kicks in ((1.0, 20), (1.5, 22), (1.25, 20)):
        with pytest.raises(floquet.FloquetError):
            lc_oscillator(gap=gap, kicks=kicks)


def test_one_deck_of_several_weight_sets_gives_each_set_its_resistors_noise(tmp_path, outside_signoff):
    # tank and out held: rloss's 4kT/R leaves through the tank's hold, rstage's through both holds in opposite
    # directions, so through weights (w_tank, w_out) they read w_tank^2 4kT/R_loss and (w_tank - w_out)^2 4kT/R_stage
    parts = floquet.read_sections(CASES / "lc_stage.spice")
    oscillator = lc_oscillator(stages=(("rc", "out", ("out",), 1e-16),), **parts)
    sets = [np.array([1.0, 0.0]), np.array([0.5, 2.0]), np.array([0.0, 1.0])]
    raws = [f"set{index}.raw" for index in range(len(sets))]
    deck = floquet.held_sets_deck(oscillator, [0.01, -0.02], sets, raws)
    spice.run(deck, tmp_path, "sets", oscillator.corner, oscillator.cells)
    four_kt = 4 * BOLTZMANN * (spice.corner("tt")["temp"] + 273.15)
    for (tank, out), raw in zip(sets, raws):
        white, flicker = floquet.device_intensities(spice.read_raw(tmp_path / raw))
        assert white["rloss"] == pytest.approx(tank ** 2 * four_kt / LOSS, rel=1e-3, abs=1e-30)
        assert white["rstage"] == pytest.approx((tank - out) ** 2 * four_kt / 4e3, rel=1e-3, abs=1e-30)
        assert sum(flicker.values()) == 0
    # the one-set deck is the same deck with one set
    assert floquet.held_deck(oscillator, [0.01, -0.02], sets[1]).count("noise v(") == 1
    with pytest.raises(floquet.FloquetError):
        floquet.held_sets_deck(oscillator, [0.01, -0.02], sets, raws[:2])
    with pytest.raises(floquet.FloquetError):
        floquet.held_sets_deck(oscillator, [0.01, -0.02], [np.zeros(2)], ["zero.raw"])
    with pytest.raises(floquet.FloquetError):
        floquet.held_sets_deck(oscillator, [0.01, -0.02], [np.ones(3)], ["three.raw"])
