"""Known-answer tests of the spur bench's measurements (no ngspice)."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import spur  # noqa: E402
from zebra.measure import MeasurementError  # noqa: E402

PS = 1e-12
NS = 1e-9
UV = 1e-6
T_REF = 4 * NS
F_REF = 250e6


def ripple(time, lines, phases=(0.3, -1.1, 2.0), level=0.35, slope=0.0):
    """A dc level, a linear drift (V/s) and a sine of the given peak at each harmonic of 250 MHz."""
    wave = level + slope * time
    for order, (amplitude, phase) in enumerate(zip(lines, phases), start=1):
        wave = wave + amplitude * np.sin(2 * np.pi * order * F_REF * time + phase)
    return wave


def uneven_grid(stop, seed=7):
    """A rising grid of 0.5 to 4 ps steps, like ngspice's."""
    steps = np.random.default_rng(seed).uniform(0.5 * PS, 4 * PS, int(stop / (0.5 * PS)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# harmonic lines

def test_a_single_line_reads_its_peak():
    time = np.arange(0, 40 * NS, 1 * PS)
    lines, drift = spur.harmonic_lines(time, ripple(time, [30 * UV]), 4 * NS, 36 * NS, T_REF)
    assert lines[0] == pytest.approx(30 * UV, rel=1e-4)
    assert lines[1] < 1e-3 * UV and lines[2] < 1e-3 * UV
    assert abs(drift) < 1e-3 * UV


def test_a_sum_of_harmonics_is_read_line_by_line_on_an_uneven_grid():
    time = uneven_grid(60 * NS)
    wave = ripple(time, [30 * UV, 10 * UV, 4 * UV])
    lines, _ = spur.harmonic_lines(time, wave, 8 * NS, 56 * NS, T_REF)
    assert lines == pytest.approx([30 * UV, 10 * UV, 4 * UV], rel=2e-3)


def long_step_grid(stop, step=50 * PS, seed=11):
    """ngspice's grid at a long max step: the step at its cap between edges, runs of 0.1 to 3 ps steps
    at each REF edge."""
    rng = np.random.default_rng(seed)
    points, now = [0.0], 0.0
    while now < stop:
        near = (now % T_REF) < 100 * PS
        now += rng.uniform(0.1 * PS, 3 * PS) if near else rng.uniform(0.6 * step, step)
        points.append(now)
    time = np.array(points)
    return time[time <= stop]


def test_a_dc_level_reads_no_line_on_a_long_step_grid():
    time = long_step_grid(140 * NS)
    lines, _ = spur.harmonic_lines(time, np.full(time.size, 0.325), 4 * NS, 132 * NS, T_REF)
    assert max(lines) < 1e-3 * UV


def test_small_lines_under_a_dc_level_are_read_on_a_long_step_grid():
    time = long_step_grid(140 * NS, seed=12)
    wave = ripple(time, [2 * UV, 0.5 * UV, 0.2 * UV], level=0.325)
    lines, _ = spur.harmonic_lines(time, wave, 4 * NS, 132 * NS, T_REF)
    assert lines == pytest.approx([2 * UV, 0.5 * UV, 0.2 * UV], rel=0.05)


def test_a_drift_is_taken_out_and_reported():
    time = np.arange(0, 140 * NS, 2 * PS)
    slope = 1e3  # 1 mV/us, 128 uV over the window: far above the lines
    wave = ripple(time, [20 * UV, 5 * UV, 2 * UV], slope=slope)
    lines, drift = spur.harmonic_lines(time, wave, 4 * NS, 132 * NS, T_REF)
    assert drift == pytest.approx(slope * 128 * NS, rel=1e-3)
    assert lines == pytest.approx([20 * UV, 5 * UV, 2 * UV], rel=2e-3)


def test_a_line_at_another_frequency_is_not_taken_for_the_reference():
    time = np.arange(0, 40 * NS, 1 * PS)
    wave = 0.35 + 30 * UV * np.sin(2 * np.pi * 4 * F_REF * time)
    lines, _ = spur.harmonic_lines(time, wave, 0.0, 32 * NS, T_REF)
    assert max(lines) < 0.01 * UV


@pytest.mark.parametrize("stop", [34 * NS, 35.9 * NS, 36.1 * NS])
def test_a_window_of_part_cycles_fails(stop):
    time = np.arange(0, 40 * NS, 1 * PS)
    with pytest.raises(MeasurementError, match="whole number"):
        spur.harmonic_lines(time, ripple(time, [30 * UV]), 4 * NS, stop, T_REF)


def test_a_window_outside_the_record_fails():
    time = np.arange(0, 40 * NS, 1 * PS)
    with pytest.raises(MeasurementError, match="outside"):
        spur.harmonic_lines(time, ripple(time, [30 * UV]), 12 * NS, 44 * NS, T_REF)


@pytest.mark.parametrize("case", ["empty", "nan", "short", "falling", "period"])
def test_missing_or_garbled_input_fails(case):
    time = np.arange(0, 40 * NS, 1 * PS)
    wave = ripple(time, [30 * UV])
    period = T_REF
    if case == "empty":
        time, wave = np.array([]), np.array([])
    elif case == "nan":
        wave[5000] = np.nan
    elif case == "short":
        wave = wave[:-1]
    elif case == "falling":
        time = time[::-1].copy()
    elif case == "period":
        period = 0.0
    with pytest.raises(MeasurementError):
        spur.harmonic_lines(time, wave, 4 * NS, 36 * NS, period)


def test_too_few_points_fail():
    time = np.linspace(0, 40 * NS, 41)
    with pytest.raises(MeasurementError, match="too few"):
        spur.harmonic_lines(time, ripple(time, [30 * UV]), 4 * NS, 36 * NS, T_REF)


# sidebands

def test_sideband_of_a_known_ripple():
    # 100 uV at 3 GHz/V moves the carrier 300 kHz; beta 1.2e-3 at 250 MHz, each sideband beta/2
    assert spur.sideband_dbc(3e9, 100 * UV, 250e6) == pytest.approx(20 * math.log10(6e-4), abs=1e-9)
    assert spur.sideband_dbc(3e9, 100 * UV, 250e6) == pytest.approx(-64.437, abs=1e-3)


def test_harmonic_lines_take_their_own_offset():
    lines = spur.spur_lines(3e9, [100 * UV, 100 * UV, 100 * UV], F_REF)
    assert lines[1] - lines[0] == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert lines[2] - lines[0] == pytest.approx(-20 * math.log10(3), abs=1e-9)


def test_twice_the_ripple_is_six_db_up():
    assert spur.sideband_dbc(3e9, 200 * UV, 250e6) - spur.sideband_dbc(3e9, 100 * UV, 250e6) == \
        pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, amplitude, offset", [(0, 1e-4, 250e6), (-3e9, 1e-4, 250e6), (3e9, 0.0, 250e6),
                                                     (3e9, np.nan, 250e6), (3e9, 1e-4, 0.0)])
def test_a_sideband_needs_positive_inputs(kvco, amplitude, offset):
    with pytest.raises(MeasurementError):
        spur.sideband_dbc(kvco, amplitude, offset)


def test_no_lines_fail():
    with pytest.raises(MeasurementError):
        spur.spur_lines(3e9, [], F_REF)


def test_a_known_sinusoid_at_the_reference_gives_its_sideband_within_half_a_db():
    # 2.2 uV at 3.1 GHz/V, as the leak at ss gives: 20 log10(3.1e9 * 2.2e-6 / 5e8) = -97.33 dBc
    time = uneven_grid(140 * NS, seed=3)
    wave = ripple(time, [2.2 * UV, 0.6 * UV, 0.3 * UV], slope=20.0)
    lines, _ = spur.harmonic_lines(time, wave, 4 * NS, 132 * NS, T_REF)
    dbc, bound = spur.bounded_sideband(3.1e9, lines[0], F_REF, 1 * UV)
    assert not bound
    assert dbc == pytest.approx(20 * math.log10(3.1e9 * 2.2 * UV / (2 * F_REF)), abs=0.5)
    assert dbc == pytest.approx(-97.33, abs=0.5)


def test_twice_the_amplitude_reads_six_db_higher():
    time = uneven_grid(140 * NS, seed=5)
    once, _ = spur.harmonic_lines(time, ripple(time, [2.2 * UV]), 4 * NS, 132 * NS, T_REF)
    twice, _ = spur.harmonic_lines(time, ripple(time, [4.4 * UV]), 4 * NS, 132 * NS, T_REF)
    step = (spur.bounded_sideband(3.1e9, twice[0], F_REF, 1 * UV)[0]
            - spur.bounded_sideband(3.1e9, once[0], F_REF, 1 * UV)[0])
    assert step == pytest.approx(6.02, abs=0.1)
    assert abs(step) > 5.5


# the run's resolution

def test_a_line_below_the_resolution_reports_the_bound_and_says_so():
    floor = 20 * math.log10(3.1e9 * 1 * UV / (2 * F_REF))
    assert spur.bounded_sideband(3.1e9, 0.08 * UV, F_REF, 1 * UV) == (pytest.approx(floor, abs=1e-9), True)
    # a line that reads nothing at all is still the bound, never a zero or a pass by default
    assert spur.bounded_sideband(3.1e9, 0.0, F_REF, 1 * UV) == (pytest.approx(floor, abs=1e-9), True)


def test_a_line_above_the_resolution_is_the_measured_figure():
    measured = 20 * math.log10(3.1e9 * 2.2 * UV / (2 * F_REF))
    floor = 20 * math.log10(3.1e9 * 1 * UV / (2 * F_REF))
    assert spur.bounded_sideband(3.1e9, 2.2 * UV, F_REF, 1 * UV) == (pytest.approx(measured, abs=1e-9), False)
    assert spur.bounded_sideband(3.1e9, 0.5 * UV, F_REF, 1 * UV) == (pytest.approx(floor, abs=1e-9), True)
    assert measured - floor == pytest.approx(20 * math.log10(2.2), abs=1e-9)


def test_the_resolution_follows_the_tolerances_in_force():
    # the deck as it stood: ngspice's reltol 1e-3 and vntol 1 uV at VTUNE 0.35 V give 4/pi x 351 uV
    known = 4 / math.pi * (1e-3 * 0.35 + 1 * UV)
    assert spur.resolution(spur.DEFAULT_TOLERANCES, 0.35) == pytest.approx(446.9 * UV, abs=0.05 * UV)
    assert spur.resolution(spur.DEFAULT_TOLERANCES, 0.35) == pytest.approx(known, rel=1e-12)
    # reltol, not vntol, sets it: a tenth of the reltol, or of the level, is about a tenth of the bound
    assert spur.resolution({"reltol": 1e-4, "vntol": 1 * UV}, 0.35) == pytest.approx(4 / math.pi * 36 * UV)
    assert spur.resolution(spur.DEFAULT_TOLERANCES, 0.035) == pytest.approx(4 / math.pi * 36 * UV)
    assert spur.resolution({"reltol": 1e-3, "vntol": 2 * UV}, 0.35) == pytest.approx(4 / math.pi * 352 * UV)


def test_a_line_either_side_of_the_resolution_in_force():
    # 0.33 mV read at 0.35 V under reltol 1e-3 is below the 446.9 uV resolution: a bound; 0.46 mV is a line
    resolved = spur.resolution(spur.DEFAULT_TOLERANCES, 0.35)
    floor = 20 * math.log10(3.4e9 * resolved / (2 * F_REF))
    assert floor == pytest.approx(-50.35, abs=0.01)
    assert spur.bounded_sideband(3.4e9, 330 * UV, F_REF, resolved) == (pytest.approx(floor, abs=1e-9), True)
    line = 20 * math.log10(3.4e9 * 460 * UV / (2 * F_REF))
    assert spur.bounded_sideband(3.4e9, 460 * UV, F_REF, resolved) == (pytest.approx(line, abs=1e-9), False)
    # under reltol 1e-4 the same 330 uV is a measured line
    tighter = spur.resolution({"reltol": 1e-4, "vntol": 1 * UV}, 0.35)
    assert spur.bounded_sideband(3.4e9, 330 * UV, F_REF, tighter)[1] is False


def test_the_tolerances_are_read_from_the_deck_as_run():
    assert spur.deck_tolerances("* no options\n.options method=trap chgtol=1e-14\n") == spur.DEFAULT_TOLERANCES
    deck = ".options method=trap chgtol=1e-14 reltol=1e-4\n.control\noption vntol=0.1u\nrun\n.endc\n"
    assert spur.deck_tolerances(deck) == {"reltol": pytest.approx(1e-4), "vntol": pytest.approx(1e-7)}
    # the last line that sets one wins; a comment sets nothing
    deck = ".option reltol=1e-4\n* .option reltol=1e-9\n.OPTIONS RELTOL=2e-4\n"
    assert spur.deck_tolerances(deck)["reltol"] == pytest.approx(2e-4)


@pytest.mark.parametrize("deck", [".options reltol=fast\n", ".option vntol=0\n", ".options reltol=-1e-3\n"])
def test_a_garbled_tolerance_fails(deck):
    with pytest.raises(MeasurementError):
        spur.deck_tolerances(deck)


@pytest.mark.parametrize("tolerances, level", [({"reltol": 0.0, "vntol": 1 * UV}, 0.35),
                                               ({"reltol": 1e-3, "vntol": np.nan}, 0.35),
                                               ({"reltol": 1e-3, "vntol": 1 * UV}, np.nan),
                                               ({"reltol": 1e-3, "vntol": 1 * UV}, -0.35)])
def test_a_garbled_resolution_fails(tolerances, level):
    with pytest.raises(MeasurementError):
        spur.resolution(tolerances, level)


@pytest.mark.parametrize("amplitude, resolution", [(np.nan, 1 * UV), (-1 * UV, 1 * UV), (1 * UV, 0.0),
                                                   (1 * UV, np.nan)])
def test_a_garbled_line_or_resolution_fails(amplitude, resolution):
    with pytest.raises(MeasurementError):
        spur.bounded_sideband(3.1e9, amplitude, F_REF, resolution)


def test_known_sinusoid_to_dbc():
    time = np.arange(0, 40 * NS, 1 * PS)
    lines, _ = spur.harmonic_lines(time, ripple(time, [100 * UV, 50 * UV]), 4 * NS, 36 * NS, T_REF)
    dbc = spur.spur_lines(3e9, lines, F_REF)
    assert dbc[0] == pytest.approx(-64.437, abs=0.01)
    assert dbc[1] == pytest.approx(-64.437 - 12.041, abs=0.01)


# settled check

def test_a_flat_error_is_settled_with_its_offset():
    errors = -2.8 * PS + 0.01 * PS * np.sin(np.arange(100))
    offset, drift = spur.settled_drift(errors, 32, 0.1 * PS)
    assert offset == pytest.approx(-2.8 * PS, abs=0.01 * PS)
    assert abs(drift) < 0.02 * PS


@pytest.mark.parametrize("sign", [1, -1])
def test_a_drifting_error_is_not_settled(sign):
    errors = -2.8 * PS + sign * 0.2 * PS * np.arange(100) / 31
    with pytest.raises(MeasurementError, match="not settled"):
        spur.settled_drift(errors, 32, 0.1 * PS)


def test_a_decaying_tail_is_not_settled_until_it_has_died():
    k = np.arange(400)
    errors = -2.8 * PS + 3 * PS * np.exp(-k / 45)
    with pytest.raises(MeasurementError, match="not settled"):
        spur.settled_drift(errors[:120], 32, 0.1 * PS)
    offset, _ = spur.settled_drift(errors, 32, 0.1 * PS)
    assert offset == pytest.approx(-2.8 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("errors, cycles", [(np.zeros(20), 32), (np.zeros(40), 8), (np.full(40, np.nan), 32)])
def test_a_short_or_garbled_error_record_fails(errors, cycles):
    with pytest.raises(MeasurementError):
        spur.settled_drift(errors, cycles, 0.1 * PS)


# the probes' charge and the static offset

def test_the_charge_of_a_known_current_a_cycle():
    time = uneven_grid(12.5 * NS, seed=11)
    # 45 nA of leak and a 60 ps pulse of -80 uA (10 ps edges) at each REF edge: 0.18 fC less 4.8 fC a cycle
    points, levels = [0.0], [0.0]
    for edge in (2 * NS, 6 * NS, 10 * NS):
        points += [edge - 5 * PS, edge + 5 * PS, edge + 55 * PS, edge + 65 * PS]
        levels += [0.0, -80e-6, -80e-6, 0.0]
    current = 45e-9 + np.interp(time, points + [13 * NS], levels + [0.0])
    charge = spur.cycle_charge(time, current, 4 * NS, 12 * NS, T_REF)
    assert charge == pytest.approx(0.18e-15 - 4.8e-15, abs=0.02e-15)
    assert spur.cycle_charge(time, current, 4 * NS, 8 * NS, T_REF) == pytest.approx(charge, abs=0.02e-15)


@pytest.mark.parametrize("start, stop", [(4 * NS, 10 * NS), (4 * NS, 4 * NS), (2 * NS, 14 * NS)])
def test_a_charge_window_of_part_cycles_or_outside_the_record_fails(start, stop):
    time = uneven_grid(12.5 * NS, seed=11)
    with pytest.raises(MeasurementError):
        spur.cycle_charge(time, np.full(time.size, 45e-9), start, stop, T_REF)


def test_a_garbled_current_record_fails():
    time = uneven_grid(12.5 * NS, seed=11)
    current = np.full(time.size, 45e-9)
    current[100] = np.nan
    with pytest.raises(MeasurementError):
        spur.cycle_charge(time, current, 4 * NS, 12 * NS, T_REF)
    with pytest.raises(MeasurementError):
        spur.cycle_charge(time[:-1], current, 4 * NS, 12 * NS, T_REF)


@pytest.mark.parametrize("order", [1, -1])
def test_the_static_offset_is_the_zero_of_the_charge_line(order):
    # 0.18 fC a cycle of leak, 80 uA of pump: the pump returns it 2.25 ps early
    phases = np.array([-10 * PS, 10 * PS])[::order]
    charges = 0.18e-15 + 80e-6 * phases
    start, icp, at_zero = spur.static_phase(phases, charges)
    assert start == pytest.approx(-2.25 * PS, abs=1e-4 * PS)
    assert icp == pytest.approx(80e-6, rel=1e-9)
    assert at_zero == pytest.approx(0.18e-15, rel=1e-9)
    # a leak out of VCTRL is returned late
    assert spur.static_phase(phases, -0.18e-15 + 80e-6 * phases)[0] == pytest.approx(2.25 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("phases, charges", [([-10 * PS, 10 * PS], [0.98e-15, -0.62e-15]),  # the sign swapped
                                             ([10 * PS, 10 * PS], [0.98e-15, 0.98e-15]),
                                             ([10 * PS], [0.98e-15]),
                                             ([-10 * PS, np.nan], [-0.62e-15, 0.98e-15])])
def test_a_swapped_or_short_probe_fails(phases, charges):
    with pytest.raises(MeasurementError):
        spur.static_phase(phases, charges)


def test_the_ring_start_puts_the_first_fb_edge_at_the_phase():
    fit = dict(vfit=0.45, fa=4.1e9, fb=10e9, fc=-2e9, tdiv=65e-12)
    for phase in (-2.25 * PS, 3 * PS):
        scale, phase0 = spur.ring_start(fit, 0.44, phase)
        assert scale * (4.1e9 - 0.1e9 - 2e9 * 1e-4) == pytest.approx(4e9, rel=1e-12)
        # FB rises where 4 GHz (t - tdiv) + phase0 is a multiple of 16
        turns = 4e9 * (spur.FIRST_REF + phase - fit["tdiv"]) + phase0
        assert turns / 16 == pytest.approx(round(turns / 16), abs=1e-9)
        assert abs(phase0) <= 8


# the whole measurement on a synthetic run

def square(time, rises, high, width):
    """Logic wave rising through mid-swing at each of rises, high for width, with 10 ps edges."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise - 5 * PS, rise + 5 * PS, rise + width - 5 * PS, rise + width + 5 * PS]
        levels += [0.0, high, high, 0.0]
    return np.interp(time, points, levels)


def synthetic_run(offset, drift=0.0, cycles=40, line=2 * UV):
    stop = spur.FIRST_REF + (cycles + 0.6) * T_REF
    time = np.arange(0, stop + PS / 2, 1 * PS)
    rises = spur.FIRST_REF + T_REF * np.arange(cycles + 1)
    late = offset + drift * np.arange(cycles + 1) / 31
    wave = {"time": time, "v(ref)": square(time, rises, 0.7, T_REF / 2),
            "v(fb)": square(time, rises + late, 0.7, T_REF / 2),
            "v(vtune)": ripple(time, [line, line / 4]), "v(vctrl)": ripple(time, [3 * line]),
            "v(vring)": ripple(time, [line / 4])}
    return dict(wave=wave, stop=stop, cycles=cycles, values={"release": spur.FIRST_REF - spur.ENABLE_LEAD},
                tolerances=TIGHT)


# tolerances that resolve 4/pi (0.35 + 0.1) uV = 0.573 uV at the synthetic run's 0.35 V
TIGHT = {"reltol": 1e-6, "vntol": 0.1 * UV}
TIGHT_RESOLUTION = 4 / math.pi * (1e-6 * 0.35 + 0.1 * UV)


@pytest.mark.parametrize("late", [-1.5 * PS, 2.5 * PS])
def test_a_synthetic_run_in_lock_gives_its_offset_and_lines(outside_signoff, late):
    result = spur.measure_run(synthetic_run(late), 3e9, 12e9)
    assert result["offset"] == pytest.approx(late, abs=0.01 * PS)
    assert result["lines"]["vtune"][0] == pytest.approx([2 * UV, 0.5 * UV, 0.0], abs=0.005 * UV)
    assert result["spurs"][0] == (pytest.approx(20 * math.log10(3e9 * 2 * UV / (2 * F_REF)), abs=0.02), False)
    # the second harmonic's 0.5 uV and VRING's 0.5 uV lie below the 0.573 uV resolution: bounds, said so
    assert result["resolution"]["vtune"] == pytest.approx(TIGHT_RESOLUTION, rel=1e-4)
    bound = 20 * math.log10(3e9 * TIGHT_RESOLUTION / (2 * 2 * F_REF))
    assert result["spurs"][1] == (pytest.approx(bound, abs=1e-3), True)
    bound = 20 * math.log10(12e9 * TIGHT_RESOLUTION / (2 * F_REF))
    assert result["vring_spur"] == (pytest.approx(bound, abs=1e-3), True)
    assert result["stop"] - result["start"] == pytest.approx(spur.WINDOW_CYCLES * T_REF)


@pytest.mark.parametrize("drift", [0.3 * PS, -0.3 * PS])
def test_a_synthetic_run_still_drifting_fails(outside_signoff, drift):
    with pytest.raises(MeasurementError, match="not settled"):
        spur.measure_run(synthetic_run(-1.5 * PS, drift), 3e9, 12e9)


def test_a_synthetic_run_cut_short_fails(outside_signoff):
    run = synthetic_run(-1.5 * PS)
    run["cycles"] = 20
    with pytest.raises((MeasurementError, spur.SpurBenchError)):
        spur.measure_run(run, 3e9, 12e9)


def test_a_synthetic_run_below_the_resolution_reports_the_bound(outside_signoff):
    result = spur.measure_run(synthetic_run(-0.4 * PS, line=0.3 * UV), 3e9, 12e9)
    assert result["lines"]["vtune"][0][0] == pytest.approx(0.3 * UV, abs=0.005 * UV)
    bound = 20 * math.log10(3e9 * TIGHT_RESOLUTION / (2 * F_REF))
    assert result["spurs"][0] == (pytest.approx(bound, abs=1e-3), True)


def test_a_synthetic_run_takes_its_bound_from_its_tolerances(outside_signoff):
    # the 2 uV line that tight tolerances resolve is a bound under ngspice's defaults (447 uV at 0.35 V)
    run = synthetic_run(-0.4 * PS)
    run["tolerances"] = dict(spur.DEFAULT_TOLERANCES)
    result = spur.measure_run(run, 3e9, 12e9)
    assert result["resolution"]["vtune"] == pytest.approx(4 / math.pi * 351 * UV, rel=1e-4)
    assert result["spurs"][0] == (pytest.approx(20 * math.log10(3e9 * 446.9 * UV / (2 * F_REF)), abs=0.01), True)
    del run["tolerances"]
    with pytest.raises(spur.SpurBenchError, match="tolerances"):
        spur.measure_run(run, 3e9, 12e9)


# settings: a stop moves every run of the bench to the next setting, and a stop at the last fails

FIT = dict(vfit=0.45, fa=4e9, fb=10e9, fc=0.0, ia=4e-3, ib=20e-3, cring=0.7e-12, tdiv=0.0)


def fake_runs(monkeypatch, stops):
    """The bench's runs without ngspice: each records its deck's setting as 'step chgtol'; a (run, setting)
    in stops stops."""
    made = []

    def run(body, folder, name):
        chgtol = re.search(r"chgtol=(\S+)", body).group(1)
        chgtol = re.search(r"^\.tran (\S+)", body, re.M).group(1) + " " + chgtol
        made.append((Path(folder).name, chgtol))
        if (Path(folder).name, chgtol) in stops:
            raise spur.Stopped(f"{Path(folder).name} stopped")
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.sp").write_text(body)
        stop = float(re.search(r"^\.tran \S+ (\S+)", body, re.M).group(1))
        return {"time": np.array([0.0, stop]), "v(vring)": np.array([0.45, 0.45])}

    def probe(folder, values, fit, vring, phase, setting, name):
        run("chgtol=" + setting[2] + f"\n.tran {setting[0]} 1e-8", folder, name)
        return phase - 0.9 * PS, 0.3e-15 + 90e-6 * phase

    monkeypatch.setattr(spur, "_run", run)
    monkeypatch.setattr(spur, "probe", probe)
    return made


LABELS = [f"{step} {chgtol}" for step, _, chgtol in spur.SETTINGS]
FIRST, SECOND = LABELS[0], LABELS[1]


def test_the_settings_keep_the_truncation_control_working():
    # chgtol at 1e-16 C or below, settings that differ (the fake runs below tell them apart)
    assert len(spur.SETTINGS) >= 2 and len(set(LABELS)) == len(LABELS)
    for step, method, chgtol in spur.SETTINGS:
        assert method == "trap" and float(chgtol) <= 1e-16 and float(step[:-1]) <= 50


def test_a_stop_moves_every_run_to_the_next_setting(monkeypatch, tmp_path):
    made = fake_runs(monkeypatch, {("run", FIRST)})
    run = spur.run_spur(tmp_path, {"vtune_lock_v": 0.33}, FIT, cycles=40)
    after = made[made.index(("run", FIRST)) + 1:]
    assert [name for name, _ in after] == ["op", "probe-1", "probe+1", "run"]
    assert {chgtol for _, chgtol in after} == {SECOND}
    assert f"{run['setting'][0]} {run['setting'][2]}" == SECOND and len(run["stopped"]) == 1
    assert run["start"] == pytest.approx(-0.3e-15 / 90e-6, rel=1e-9)
    assert run["lag"] == pytest.approx(-0.9 * PS, abs=1e-6 * PS)
    # the spur run's deck as written sets reltol 1e-5 and leaves vntol at ngspice's 1 uV
    assert run["tolerances"] == {"reltol": pytest.approx(1e-5), "vntol": pytest.approx(1e-6)}


def test_a_stop_at_the_last_setting_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {("run", label) for label in LABELS})
    with pytest.raises(spur.Stopped):
        spur.run_spur(tmp_path, {"vtune_lock_v": 0.33}, FIT, cycles=40)


def test_a_run_cut_short_without_a_stop_fails(monkeypatch, tmp_path):
    made = fake_runs(monkeypatch, set())

    def short(body, folder, name):
        made.append((Path(folder).name, "-"))
        return {"time": np.array([0.0, 100 * NS]), "v(vring)": np.array([0.45, 0.45])}

    monkeypatch.setattr(spur, "_run", short)
    with pytest.raises(spur.SpurBenchError, match="stopped at"):
        spur.run_spur(tmp_path, {"vtune_lock_v": 0.33}, FIT, cycles=40)
