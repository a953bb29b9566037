"""The Floquet budget on an LC oscillator of known phase diffusion, and its parts on known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebra import floquet, spice  # noqa: E402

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
