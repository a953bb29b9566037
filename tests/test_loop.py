import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from zebra import loop

ROOT = Path(__file__).resolve().parent.parent

FIRST_CUT = dict(i_up=100e-6, i_dn=100e-6, r1=1.56e3, c1=161e-12, c2=2.73e-12, r3=2.09e3, c3=0.91e-12,
                 kvco=2.5e9, divider_delay=40e-12, regulator_pole=152e6, reset_pulse=30e-12)


def second_order(**changes):
    """Type-II loop with no C2, no third pole, no regulator pole and no delay."""
    values = dict(FIRST_CUT, c2=0.0, r3=0.0, c3=0.0, regulator_pole=math.inf, divider_delay=0.0,
                  reset_pulse=0.0)
    values.update(changes)
    return loop.as_loop(values)


def textbook(model):
    natural = math.sqrt(model.i_up * model.kvco / (model.n * model.c1))
    damping = model.r1 * model.c1 * natural / 2
    return natural, damping


# closed forms

def test_second_order_matches_textbook_transfer():
    model = second_order()
    natural, damping = textbook(model)
    f = np.array([0.3e6, 1e6, 3e6, 10e6])
    s = 2j * math.pi * f
    expected = (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    assert np.allclose(loop.closed_loop(model, f, sampling=False), expected, rtol=1e-9)


def test_second_order_crossover_margin_and_bandwidth():
    model = second_order()
    natural, damping = textbook(model)
    assert 0.5 < damping < 2
    cross = natural * math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    margin = math.degrees(math.atan(2 * damping * math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))))
    width = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    assert loop.crossover(model, sampling=False) == pytest.approx(cross / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin(model, sampling=False) == pytest.approx(margin, abs=1e-4)
    assert loop.bandwidth(model, sampling=False) == pytest.approx(width / (2 * math.pi), rel=1e-6)


def test_delays_cost_phase_but_not_crossover():
    model = second_order()
    plain = loop.crossover(model, sampling=False)
    delayed = second_order(divider_delay=100e-12)
    assert loop.crossover(delayed) == pytest.approx(plain, rel=1e-9)
    lost = 360 * plain * (model.tref / 2 + 100e-12)
    assert loop.phase_margin(delayed) == pytest.approx(loop.phase_margin(model, sampling=False) - lost, abs=1e-4)


def test_first_cut_design():
    model = loop.design(2.5e9, 100e-6)
    fc = 3.8e6
    assert abs(loop.open_loop(model, fc)) == pytest.approx(1, rel=1e-6)
    assert loop.crossover(model) == pytest.approx(fc, rel=1e-6)
    assert model.r1 * model.c1 == pytest.approx(6 / (2 * math.pi * fc), rel=1e-9)
    c2_pole = (model.c1 + model.c2) / (model.r1 * model.c1 * model.c2) / (2 * math.pi)
    assert c2_pole == pytest.approx(10 * fc, rel=1e-9)
    assert 1 / (2 * math.pi * model.r3 * model.c3) == pytest.approx(22 * fc, rel=1e-9)
    assert 55 < loop.phase_margin(model) < 75
    assert 4e6 < loop.bandwidth(model) < 8e6


# passive spread

def test_worst_picks_extremes_in_either_order():
    cases = [dict(resistor=0.8, capacitor=0.8, bandwidth=6.1e6, phase_margin=60.0),
             dict(resistor=0.8, capacitor=1.2, bandwidth=5.2e6, phase_margin=64.0),
             dict(resistor=1.2, capacitor=0.8, bandwidth=6.9e6, phase_margin=57.5),
             dict(resistor=1.2, capacitor=1.2, bandwidth=5.9e6, phase_margin=66.0)]
    for ordered in (cases, cases[::-1]):
        picked = loop.worst(ordered)
        assert picked["bandwidth_low"]["bandwidth"] == 5.2e6
        assert picked["bandwidth_high"]["bandwidth"] == 6.9e6
        assert picked["phase_margin"]["phase_margin"] == 57.5
    with pytest.raises(loop.LoopError):
        loop.worst([])


def test_spread_cases_scale_about_the_corner():
    model = loop.as_loop(FIRST_CUT)
    cases = loop.spread_cases(model)
    assert [(case["resistor"], case["capacitor"]) for case in cases] == [(0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2)]
    high = loop.dynamics(replace(model, r1=model.r1 * 1.2, r3=model.r3 * 1.2, c1=model.c1 * 1.2,
                                 c2=model.c2 * 1.2, c3=model.c3 * 1.2, i_up=model.i_up / 1.2,
                                 i_dn=model.i_dn / 1.2))
    assert cases[3]["phase_margin"] == pytest.approx(high["phase_margin"], abs=1e-9)
    # with the pump following R, only the RC product counts: the crossed cases coincide
    assert cases[1]["phase_margin"] == pytest.approx(cases[2]["phase_margin"], abs=1e-6)
    assert len({round(case["phase_margin"], 6) for case in cases}) == 3
    absolute = loop.spread_cases(loop.spread(model, 1.2, 1.2), about=(1.2, 1.2))
    assert absolute[0]["bandwidth"] == pytest.approx(cases[0]["bandwidth"], rel=1e-9)


# time domain

def test_step_response_follows_the_step():
    model = loop.as_loop(dict(FIRST_CUT, reset_pulse=0.0, divider_delay=0.0))
    late = loop.step_response(model, 50e-12, 120)
    early = loop.step_response(model, -50e-12, 120)
    assert late[0] == pytest.approx(50e-12, rel=1e-3)
    assert early[0] == pytest.approx(-50e-12, rel=1e-3)
    assert late[1] < late[0] and early[1] > early[0]
    assert np.allclose(late, -early, rtol=0.01, atol=0.02e-12)
    assert abs(late[-1]) < 5e-12


def test_step_response_agrees_with_linear_loop():
    """Event model against the continuous loop 1/(1+G), the half-period delay by Pade, one cycle apart."""
    model = loop.as_loop(dict(FIRST_CUT, reset_pulse=0.0, divider_delay=0.0))
    poly = np.polynomial.polynomial
    zero, third = [1, model.r1 * model.c1], [1, model.r3 * model.c3]
    admittance = poly.polyadd(poly.polyadd(poly.polymul([0, model.c2], poly.polymul(zero, third)),
                                           poly.polymul([0, model.c1], third)), poly.polymul([0, model.c3], zero))
    half = model.tref / 2
    gain = poly.polymul(poly.polymul(zero, third), [1, -half / 2]) * model.i_up * model.kvco / model.n
    rest = poly.polymul(poly.polymul(admittance, third), [1, 1 / (2 * math.pi * model.regulator_pole)])
    rest = poly.polymul(rest, poly.polymul([0, 1], [1, half / 2]))
    error = signal.lti(rest[::-1], poly.polyadd(rest, gain)[::-1])
    _, linear = signal.step(error, T=np.arange(121) * model.tref)
    events = loop.step_response(model, 1e-12, 120)
    difference = np.sqrt(np.mean((events - 1e-12 * linear[1:]) ** 2)) / np.sqrt(np.mean(events ** 2))
    assert difference < 0.1
    doubled = loop.step_response(replace(model, i_up=2 * model.i_up, i_dn=2 * model.i_dn), 1e-12, 120)
    assert np.sqrt(np.mean((doubled - events) ** 2)) / np.sqrt(np.mean(events ** 2)) > 0.2


def test_mismatch_settles_to_static_offset():
    """Up 10 % strong with a 50 ps reset: FB settles early by 50 ps * (Iup/Idn - 1)."""
    model = loop.as_loop(dict(FIRST_CUT, i_up=110e-6, reset_pulse=50e-12))
    errors = loop.step_response(model, 0.0, 400)
    assert errors[-1] == pytest.approx(-5e-12, abs=0.05e-12)


def test_lock_detector_on_made_sequences():
    inside = np.full(40, 5e-12)
    assert loop.lock_index(inside) == 0
    assert loop.lock_index(np.full(15, 5e-12)) is None
    broken = inside.copy()
    broken[10] = 21e-12
    assert loop.lock_index(broken) == 11
    assert loop.lock_index(broken[:26]) is None
    assert loop.lock_index(-broken) == 11
    edge = np.full(16, -20e-12)
    assert loop.lock_index(edge) == 0
    settling = np.concatenate([np.linspace(300e-12, 30e-12, 10), np.full(20, 1e-12)])
    assert loop.lock_index(settling) == 10
    garbled = inside.copy()
    garbled[3] = np.nan
    assert loop.lock_index(garbled) == 4


def test_held_lock_waits_out_a_relapse():
    errors = np.concatenate([np.full(20, 2e-12), [25e-12], np.full(40, 2e-12)])
    assert loop.lock_index(errors) == 0
    assert loop.held_lock_index(errors, confirm=10) == 21
    assert loop.held_lock_index(errors, confirm=30) is None
    assert loop.held_lock_index(np.full(30, 2e-12), confirm=14) == 0


def test_lock_time_is_the_logics_wait_plus_the_run():
    model = loop.as_loop(FIRST_CUT)
    settle, _ = loop.settling_time(model, 10e-12, 0.0)
    assert 16 * model.tref <= settle < 0.5e-6
    cycles = loop.rtl_parameters(["PRESET_CYCLES"])["PRESET_CYCLES"]
    worst = loop.lock_time(model, 0.3e-6, 0.01, phases=2)
    assert worst["wait"] == pytest.approx((cycles + 2) * model.tref, rel=1e-12)
    assert worst["lock_time"] == pytest.approx(worst["wait"] + worst["settle"], rel=1e-12)
    assert worst["settle"] >= settle
    assert abs(worst["offset"]) == 0.01


# parameters

@pytest.mark.parametrize("change", [dict(c1=-161e-12), dict(c2=-1e-12), dict(i_up=0.0), dict(i_dn=0.0),
                                    dict(kvco=0.0), dict(r1=float("nan")), dict(n=0), dict(fref=-1.0),
                                    dict(divider_delay=-1e-12), dict(kvco="2.5e9"), dict(kvco=True)])
def test_non_physical_parameter_raises(change):
    with pytest.raises(loop.LoopError):
        loop.as_loop(dict(FIRST_CUT, **change))


def test_missing_or_unknown_parameter_raises():
    values = dict(FIRST_CUT)
    del values["kvco"]
    with pytest.raises(loop.LoopError, match="kvco"):
        loop.open_loop(values, 1e6)
    with pytest.raises(loop.LoopError, match="kvc0"):
        loop.as_loop(dict(FIRST_CUT, kvc0=2.5e9))
    with pytest.raises(loop.LoopError):
        loop.report(FIRST_CUT)


def test_time_domain_needs_c2():
    with pytest.raises(loop.LoopError):
        loop.step_response(second_order(), 10e-12, 10)


def test_report_prints_judged_lines(monkeypatch):
    worst = dict(lock_time=1.5e-6, settle=0.8e-6, wait=0.7e-6, offset=0.06, phase=-3.9e-9, vctrl_low=-0.1,
                 vctrl_high=0.1, sequence=loop.preset_wait(0.5e-6))
    monkeypatch.setattr(loop, "lock_time", lambda *args, **kwargs: worst)
    lines = loop.report(dict(FIRST_CUT, precharge_time=0.5e-6, band_offset=0.06))
    judged = dict(line.split(" = ") for line in lines if " = " in line)
    assert sorted(judged) == ["bandwidth_mhz", "lock_time_us", "phase_margin_deg"]
    assert float(judged["lock_time_us"]) == pytest.approx(1.5)
    assert float(judged["bandwidth_mhz"]) == pytest.approx(loop.bandwidth(loop.as_loop(FIRST_CUT)) / 1e6, rel=1e-3)
    assert all(line.startswith("#") for line in lines if " = " not in line)
    cycles = loop.rtl_parameters(["PRESET_CYCLES"])["PRESET_CYCLES"]
    assert any(f"CP_EN {cycles + 2} reference cycles after the command" in line for line in lines)


def test_report_refuses_a_precharge_longer_than_the_logics_wait():
    ready = loop.preset_wait()["ready"]
    with pytest.raises(loop.LoopError, match="precharge"):
        loop.report(dict(FIRST_CUT, precharge_time=ready + 1e-9, band_offset=0.06))


def test_command_line_rejects_garbled_file(tmp_path):
    negative = tmp_path / "negative.json"
    negative.write_text(json.dumps(dict(FIRST_CUT, c1=-1.0, precharge_time=0.7e-6, band_offset=0.06)))
    cut = tmp_path / "cut.json"
    cut.write_text(json.dumps(dict(FIRST_CUT, precharge_time=0.7e-6))[:-20])
    for path, word in ((negative, "c1"), (cut, "loop.py"), (tmp_path / "absent.json", "absent")):
        done = subprocess.run([sys.executable, str(ROOT / "zebra" / "loop.py"), str(path)], capture_output=True,
                              text=True)
        assert done.returncode != 0
        assert word in done.stderr
        assert " = " not in done.stdout


# control window and settling plan

TABLE = dict(vctrl=[0.2, 0.35, 0.5], i_up=[104e-6, 100e-6, 88e-6], i_dn=[101e-6, 100e-6, 96e-6],
             kvco=[2.2e9, 2.5e9, 2.9e9])


def test_at_control_interpolates_the_measured_points():
    model = loop.as_loop(FIRST_CUT)
    top = loop.at_control(model, TABLE, 0.5)
    assert (top.i_up, top.i_dn, top.kvco) == (88e-6, 96e-6, 2.9e9)
    between = loop.at_control(model, TABLE, 0.425)
    assert between.i_up == pytest.approx(94e-6) and between.kvco == pytest.approx(2.7e9)
    assert between.r1 == model.r1 and between.c1 == model.c1


@pytest.mark.parametrize("table, vctrl", [
    (TABLE, 0.55), (TABLE, 0.15), (dict(TABLE, vctrl=[0.5, 0.35, 0.2]), 0.3),
    (dict(TABLE, kvco=[2.2e9, float("nan"), 2.9e9]), 0.3), (dict(TABLE, i_up=[104e-6, 100e-6]), 0.3),
    (dict(TABLE, i_dn=[101e-6, -1.0, 96e-6]), 0.3), ({k: v for k, v in TABLE.items() if k != "kvco"}, 0.3),
])
def test_at_control_refuses_garbled_tables(table, vctrl):
    with pytest.raises(loop.LoopError):
        loop.at_control(loop.as_loop(FIRST_CUT), table, vctrl)


def test_window_dynamics_follow_the_loop_gain():
    rows = loop.window_dynamics(loop.as_loop(FIRST_CUT), TABLE)
    assert [row["vctrl"] for row in rows] == [0.2, 0.35, 0.5]
    gains = [(row["i_up"] + row["i_dn"]) * row["kvco"] for row in rows]
    order = np.argsort(gains)
    assert list(np.argsort([row["crossover"] for row in rows])) == list(order)
    for row in rows:
        assert row["spread"]["phase_margin"]["phase_margin"] <= row["phase_margin"] + 1e-9


def test_report_prints_the_window_ends(monkeypatch):
    worst = dict(lock_time=1.5e-6, settle=0.8e-6, wait=0.7e-6, offset=0.06, phase=-3.9e-9, vctrl_low=-0.1,
                 vctrl_high=0.1, sequence=loop.preset_wait(0.5e-6))
    monkeypatch.setattr(loop, "lock_time", lambda *args, **kwargs: worst)
    lines = loop.report(dict(FIRST_CUT, precharge_time=0.5e-6, band_offset=0.06, control=TABLE, preset_voltage=0.35))
    judged = dict(line.split(" = ") for line in lines if " = " in line)
    low = loop.dynamics(loop.at_control(FIRST_CUT, TABLE, 0.2))
    high = loop.dynamics(loop.at_control(FIRST_CUT, TABLE, 0.5))
    assert float(judged["bandwidth_vctrl_low_mhz"]) == pytest.approx(low["bandwidth"] / 1e6, abs=1e-3)
    assert float(judged["phase_margin_vctrl_high_deg"]) == pytest.approx(high["phase_margin"], abs=1e-2)
    assert float(judged["bandwidth_vctrl_low_mhz"]) != float(judged["bandwidth_vctrl_high_mhz"])


def rtl_copy(tmp_path, old, new):
    """rtl/ copied to tmp_path with one piece of the sequencer's text replaced (it must be there once)."""
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    sequencer = folder / "sequencer.sv"
    text = sequencer.read_text()
    assert len(re.findall(old, text)) == 1
    sequencer.write_text(re.sub(old, new, text))
    return folder


PRESET_LINE = r"parameter int PRESET_CYCLES = \d+"


def test_lock_time_moves_with_the_logics_preset_wait(tmp_path):
    model = loop.as_loop(FIRST_CUT)
    cycles = loop.rtl_parameters(["PRESET_CYCLES"])["PRESET_CYCLES"]
    longer = rtl_copy(tmp_path / "longer", PRESET_LINE, f"parameter int PRESET_CYCLES = {cycles + 37}")
    shorter = rtl_copy(tmp_path / "shorter", PRESET_LINE, f"parameter int PRESET_CYCLES = {cycles - 20}")
    plain = loop.lock_time(model, 0.3e-6, 0.01, phases=2)
    assert loop.lock_time(model, 0.3e-6, 0.01, phases=2, rtl=longer)["lock_time"] - plain["lock_time"] == \
        pytest.approx(37 * model.tref, abs=1e-15)
    assert loop.lock_time(model, 0.3e-6, 0.01, phases=2, rtl=shorter)["lock_time"] - plain["lock_time"] == \
        pytest.approx(-20 * model.tref, abs=1e-15)
    # the measured precharge and band bits are held against the wait, not added to it
    other = loop.lock_time(model, 0.1e-6, 0.01, phases=2, band_settle=0.5e-6)
    assert other["lock_time"] == pytest.approx(plain["lock_time"], rel=1e-12)


def test_preset_wait_counts_the_commands_edges_and_holds_the_precharge(tmp_path):
    cycles = loop.rtl_parameters(["PRESET_CYCLES"])["PRESET_CYCLES"]
    sequence = loop.preset_wait(0.3e-6, 0.05e-6)
    assert sequence["edges"] == cycles + 2 and sequence["preset_cycles"] == cycles
    assert sequence["wait"] == pytest.approx((cycles + 2) * 4e-9, rel=1e-12)
    assert sequence["ready"] == pytest.approx((cycles + 1) * 4e-9, rel=1e-12)
    assert loop.preset_wait(sequence["ready"], sequence["ready"])["edges"] == cycles + 2
    for precharge, bits in ((sequence["ready"] + 1e-9, 0.0), (0.0, sequence["ready"] + 1e-9)):
        with pytest.raises(loop.LoopError, match="beyond"):
            loop.preset_wait(precharge, bits)
    # a wait cut below the measured precharge (561 ns at ss) fails the model's lock time
    short = rtl_copy(tmp_path, PRESET_LINE, "parameter int PRESET_CYCLES = 100")
    with pytest.raises(loop.LoopError, match="precharge"):
        loop.lock_time(loop.as_loop(FIRST_CUT), 561e-9, 0.01, phases=2, rtl=short)
    for bad in (-1e-9, float("nan"), float("inf")):
        with pytest.raises(loop.LoopError):
            loop.preset_wait(bad, 0.0)
        with pytest.raises(loop.LoopError):
            loop.preset_wait(0.0, bad)


def test_rtl_parameters_read_the_sequencers_list():
    found = loop.rtl_parameters(["PRESET_CYCLES", "RAMP_CYCLES", "STEP_CYCLES", "RING_CYCLES"])
    assert sorted(found) == ["PRESET_CYCLES", "RAMP_CYCLES", "RING_CYCLES", "STEP_CYCLES"]
    assert all(isinstance(value, int) and value > 0 for value in found.values())


@pytest.mark.parametrize("old, new", [
    (PRESET_LINE + r",[^\n]*\n", ""),
    (PRESET_LINE + r",[^\n]*\n", "// parameter int PRESET_CYCLES = 150,\n"),
    (PRESET_LINE, "parameter int PRESET_CYCLES = 150 + 2"),
    (PRESET_LINE, "parameter int PRESET_CYCLES = 16'd150"),
    (PRESET_LINE, "parameter int PRESET_CYCLES = "),
    (PRESET_LINE, "parameter PRESET_CYCLES = 150"),
    (PRESET_LINE, "parameter int PRESET_CYCLES = 150, parameter int PRESET_CYCLES = 150"),
    (r"module\s+sequencer", "module other_sequencer"),
])
def test_a_missing_or_garbled_preset_parameter_fails(tmp_path, old, new):
    folder = rtl_copy(tmp_path, old, new)
    with pytest.raises(loop.LoopError, match="PRESET_CYCLES|sequencer"):
        loop.rtl_parameters(["PRESET_CYCLES"], folder)
    with pytest.raises(loop.LoopError):
        loop.lock_time(loop.as_loop(FIRST_CUT), 0.3e-6, 0.01, phases=2, rtl=folder)


def test_a_missing_sequencer_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.preset_wait(0.3e-6, 0.0, rtl=tmp_path)


def test_settled_response_finds_the_tail_and_the_static_offset():
    model = loop.as_loop(dict(FIRST_CUT, i_up=110e-6, reset_pulse=50e-12))
    errors, final, needed = loop.settled_response(model, 75e-12, 0.0)
    assert final == pytest.approx(-5e-12, abs=0.05e-12)
    index = needed - loop.LOCK_CYCLES
    assert np.all(np.abs(errors[index:] - final) <= 1e-12)
    assert abs(errors[index - 1] - final) > 1e-12
    # the R1-C1 tail keeps a 75 ps step outside 1 ps for well over the first loop's 40 cycles
    assert index > 40
    tighter = loop.settled_response(model, 75e-12, 0.0, tolerance=0.2e-12)[2]
    assert tighter > needed


def test_settled_response_refuses_a_loop_that_never_rests():
    model = loop.as_loop(FIRST_CUT)
    with pytest.raises(loop.LoopError):
        loop.settled_response(model, 75e-12, 0.0, limit=0.3e-6)


# the time-domain loop at large signal (design review DR-45)

WINDOW = [0.2, 0.35, 0.5]


def table(i_up, kvco, i_dn=None):
    return dict(vctrl=WINDOW, i_up=i_up, i_dn=i_dn or i_up, kvco=kvco)


def test_a_flat_control_table_is_the_point_model():
    model = loop.as_loop(FIRST_CUT)
    control = loop.Control(table([100e-6] * 3, [2.5e9] * 3), 0.35)
    for phase, offset in ((75e-12, 0.0), (1e-9, -0.04), (-2e-9, 0.03)):
        plain = loop.Transient(model, phase=phase, offset=offset).run(300 * model.tref).errors()
        large = loop.Transient(model, phase=phase, offset=offset, control=control).run(300 * model.tref).errors()
        assert np.max(np.abs(large - plain)) < 1e-17


def test_the_table_sets_the_pump_and_the_gain_where_the_loop_runs():
    # the loop climbs from 0.35 V; above 0.3 V the table holds 70 uA and 2 GHz/V, not the loop's own point
    model = loop.as_loop(FIRST_CUT)
    control = loop.Control(dict(vctrl=[0.2, 0.3, 0.5], i_up=[100e-6, 70e-6, 70e-6], i_dn=[100e-6, 70e-6, 70e-6],
                                kvco=[2.5e9, 2e9, 2e9]), 0.35)
    large = loop.Transient(model, phase=0.0, offset=-0.02, control=control).run(300 * model.tref)
    there = replace(model, i_up=70e-6, i_dn=70e-6, kvco=2e9)
    plain = loop.Transient(there, phase=0.0, offset=-0.02).run(300 * model.tref)
    assert large.ctrl_low >= -0.05 and large.ctrl_high > 0.02
    assert np.max(np.abs(large.errors() - plain.errors())) < 1e-17
    own = loop.Transient(model, phase=0.0, offset=-0.02).run(300 * model.tref)
    assert np.max(np.abs(large.errors() - own.errors())) > 50e-12


class Metered(loop.Transient):
    """The Transient with the pump's on-time and the current a table gives at VCTRL (read at each
    interval's start, from the test's own table) summed over it."""
    on = charge = 0.0
    points = currents = None

    def _move(self, time):
        if self.up != self.down:
            self.on += time - self.time
            current = np.interp(self.control.preset + self.voltage(), self.points, self.currents)
            self.charge += current * (time - self.time)
        super()._move(time)


def pumped_time(currents, offset, cycles=900):
    """The integral of the phase error (s per reference cycle) from a frequency offset to rest, and the
    pump's mean current over its on-time, of the model over a table of currents with a flat Kvco."""
    model = loop.as_loop(FIRST_CUT)
    transient = Metered(model, phase=0.0, offset=offset, control=loop.Control(table(currents, [2.5e9] * 3), 0.35))
    transient.points, transient.currents = WINDOW, currents
    errors = transient.run(cycles * model.tref + model.tref / 2).errors()[:cycles]
    assert abs(errors[-1]) < 1e-15
    return float(np.sum(errors)), transient.charge / transient.on


@pytest.mark.parametrize("offset", [-0.02, -0.04])
def test_a_sagging_pump_settles_slower_by_its_mean_current(offset):
    """Equal up and down currents: the pump must carry the same charge to the same lock voltage whatever
    its current, so the phase error's integral (its on-time) grows as the flat current over the sagging
    pump's mean over that on-time. The pump sags 50 % above the preset, where the loop climbs."""
    flat, _ = pumped_time([100e-6] * 3, offset)
    # the flat pump's on-time: the filter's whole capacitance over the lock voltage's move, over its current
    capacitance = FIRST_CUT["c1"] + FIRST_CUT["c2"] + FIRST_CUT["c3"]
    assert flat == pytest.approx(capacitance * (-offset * 4e9 / 2.5e9) / 100e-6, rel=1e-4)
    sagging, mean = pumped_time([100e-6, 100e-6, 50e-6], offset)
    assert mean < 95e-6
    assert sagging / flat > 1.1
    assert sagging / flat == pytest.approx(100e-6 / mean, rel=0.005)


def test_kvco_over_the_window_sets_the_lock_voltage():
    """Kvco rising 2 to 3 GHz/V across the window: the loop locks where Kvco's integral from the preset
    makes up the offset, 2.5e9 x + (3.33e9 / 2) x^2 = 0.04 * 4 GHz, x = 61.48 mV, not 64 mV."""
    model = loop.as_loop(dict(FIRST_CUT, reset_pulse=0.0))
    control = loop.Control(table([100e-6] * 3, [2e9, 2.5e9, 3e9]), 0.35)
    transient = loop.Transient(model, phase=0.0, offset=-0.04, control=control).run(1200 * model.tref)
    slope = 0.5e9 / 0.15
    expected = (-2.5e9 + math.sqrt(2.5e9 ** 2 + 2 * slope * 0.04 * model.f_out)) / slope
    assert expected == pytest.approx(61.48e-3, abs=0.01e-3)
    assert transient.voltage() == pytest.approx(expected, abs=0.1e-3)
    assert control.rise(expected) == pytest.approx(0.04 * model.f_out, rel=1e-9)


def test_the_large_signal_loop_does_not_hang_on_its_refresh():
    model = loop.as_loop(FIRST_CUT)
    control = loop.Control(table([104e-6, 100e-6, 70e-6], [2.2e9, 2.5e9, 2.9e9]), 0.35)

    def response():
        return loop.Transient(model, phase=1e-9, offset=-0.04, control=control).run(200 * model.tref).errors()
    coarse = response()
    try:
        loop.REFRESH_STEPS *= 4
        fine = response()
    finally:
        loop.REFRESH_STEPS //= 4
    assert np.max(np.abs(coarse - fine)) < 0.01 * np.max(np.abs(fine))


@pytest.mark.parametrize("preset, offset", [(0.55, 0.0), (0.19, 0.0), (0.49, -0.04), (float("nan"), 0.0)])
def test_the_large_signal_loop_refuses_to_leave_the_table(preset, offset):
    model = loop.as_loop(FIRST_CUT)
    with pytest.raises(loop.LoopError):
        control = loop.Control(table([100e-6] * 3, [2.5e9] * 3), preset)
        loop.Transient(model, phase=0.0, offset=offset, control=control).run(300 * model.tref)


def test_report_takes_the_lock_time_at_large_signal(monkeypatch):
    values = dict(FIRST_CUT, precharge_time=0.5e-6, band_offset=0.04, control=TABLE)
    with pytest.raises(loop.LoopError):
        loop.report(values)
    taken = []

    def lock_time(params, precharge, offset, control=None, **rest):
        taken.append(control)
        return dict(lock_time=1.6e-6 if control else 1.3e-6, settle=0.9e-6, wait=0.7e-6, offset=-offset, phase=0.0,
                    vctrl_low=-0.01, vctrl_high=0.05, sequence=loop.preset_wait(precharge))
    monkeypatch.setattr(loop, "lock_time", lock_time)
    lines = loop.report(dict(values, preset_voltage=0.33))
    judged = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(judged["lock_time_us"]) == 1.6
    assert taken[0].preset == 0.33 and taken[0].pump(0.5 - 0.33) == pytest.approx((88e-6, 96e-6)) and taken[1] is None
    assert any("at the lock point alone 1.300 us" in line for line in lines)
