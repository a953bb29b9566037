"""Known-answer tests of the model comparison's own figures: the fitted period, the ring's offset from CK0,
the idle deck made from run (b)'s deck (the ripple bench's idle run), run (b)'s idle segment and step, and
the offset handed to the model (no ngspice)."""
import sys
from pathlib import Path

from dataclasses import replace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402

PS = 1e-12
NS = 1e-9
F_OUT = 4e9
LOOP = dict(i_up=100e-6, i_dn=100e-6, r1=1.31e3, c1=135e-12, c2=3.46e-12, r3=1.74e3, c3=1.16e-12,
            kvco=2.5e9, divider_delay=60e-12, regulator_pole=150e6, reset_pulse=30e-12)


@pytest.fixture
def tt(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def clock_wave(offset, stop=20 * NS, step=1 * PS, vdd=0.7):
    """CK0 as a sine from 0 to vdd whose frequency is 4 GHz times (1 + offset)."""
    time = np.arange(0.0, stop, step)
    return {"time": time, "v(ck0)": vdd / 2 * (1 + np.sin(2 * np.pi * F_OUT * (1 + offset) * time + 0.3))}


# fitted period

def test_fitted_period_of_an_even_train():
    edges = 3 * NS + np.arange(40) * 250.1 * PS
    assert loop.fitted_period(edges) == pytest.approx(250.1 * PS, rel=1e-9)
    assert loop.fitted_period(edges[::2]) == pytest.approx(500.2 * PS, rel=1e-9)


def test_fitted_period_averages_alternate_jitter():
    edges = np.arange(41) * 250 * PS + np.where(np.arange(41) % 2, 0.2 * PS, -0.2 * PS)
    assert loop.fitted_period(edges) == pytest.approx(250 * PS, rel=1e-5)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 1e-9],
                                   [[1e-9, 2e-9, 3e-9]]])
def test_fitted_period_refuses_garbled_trains(edges):
    with pytest.raises(loop.LoopBenchError):
        loop.fitted_period(edges)


# the ring's offset from CK0

@pytest.mark.parametrize("offset", [-150e-6, 280e-6])
def test_clock_offset_reads_the_offset_and_its_sign(tt, offset):
    assert loop.clock_offset(clock_wave(offset), 10 * NS, 18 * NS) == pytest.approx(offset, abs=1e-6)


def test_clock_offset_of_a_clock_at_half_the_rate(tt):
    wave = clock_wave(-0.5)
    with pytest.raises(loop.LoopBenchError):
        loop.clock_offset(wave, 10 * NS, 18 * NS)


def test_clock_offset_refuses_a_window_without_edges(tt):
    wave = clock_wave(0.0, stop=8 * NS)
    with pytest.raises(loop.LoopBenchError):
        loop.clock_offset(wave, 10 * NS, 18 * NS)


def test_clock_offset_refuses_a_garbled_wave(tt):
    wave = clock_wave(0.0)
    wave["v(ck0)"][5000] = np.nan
    with pytest.raises(Exception):
        loop.clock_offset(wave, 2 * NS, 18 * NS)


# the idle deck from run (b)'s deck

def written_deck(stop=170e-9):
    body = loop.loop_body(7, 0.3242, 14e-9, stop, "loop.raw").replace("@ROOT@", str(ROOT))
    return f"* zebra-octet loop\n* tt\n.param vdd=0.7\n.subckt lf A B\n.ends lf\n{body}\n.end\n"


def test_idle_body_holds_the_pump_off_and_runs_to_its_stop():
    body = loop.idle_body(written_deck(), 52e-9, "idle.raw")
    lines = body.splitlines()
    assert lines[0].startswith(".include") and lines[0].endswith('/spice/vco.spice"')
    assert "Venable enablesrc 0 0" in lines
    assert not any(line.startswith("Venable") and "pwl" in line for line in lines)
    assert "tran 2p 5.200000e-08 0 2p" in lines
    assert any(line.startswith("write idle.raw ") and line.endswith(" v(xpll.xlf.nz)") for line in lines)
    assert any(line.startswith("save ") and line.endswith(" v(xpll.xlf.nz)") for line in lines)
    assert ".ic v(xpll.vctrl)=0.324200 v(xpll.vtune)=0.324200" in lines
    assert ".subckt lf A B" not in body and ".end" not in lines


def test_idle_body_refuses_a_deck_it_cannot_read():
    deck = written_deck()
    with pytest.raises(loop.LoopBenchError):
        loop.idle_body(deck.replace("Venable", "Vother"), 52e-9, "idle.raw")
    with pytest.raises(loop.LoopBenchError):
        loop.idle_body(deck.replace("/spice/vco.spice", "/spice/ring.spice"), 52e-9, "idle.raw")
    with pytest.raises(loop.LoopBenchError):
        loop.idle_body(deck + deck, 52e-9, "idle.raw")


def test_settled_offset_needs_run_b_deck(tmp_path):
    with pytest.raises(loop.LoopBenchError):
        loop.settled_offset(tmp_path, 1e3)


# the offset handed to the model

@pytest.mark.parametrize("offset", [-200e-6, 150e-6])
def test_step_model_takes_the_offset_the_transistors_ran_with(offset):
    loop_model = loop.model.as_loop(LOOP)
    drifting = loop.model.Transient(loop_model, phase=75 * PS, offset=offset).run(20.5 * loop_model.tref).errors()[:20]
    assert loop.step_model(LOOP, drifting, offset) == pytest.approx(drifting, abs=1e-16)
    assert np.max(np.abs(loop.step_model(LOOP, drifting, 0.0) - drifting)) > 1 * PS


# model_agreement by features, with the model itself as the "transistors"

START = dict(phase=-3.75e-9, offset=-0.02)


def responses(params, cycles=None):
    """Run (b)'s 20 errors from the 75 ps step and the settling run's errors from START, of the loop given,
    the settling run as long as the bench makes it for the nominal loop (cycles) unless given."""
    loop_model = loop.model.as_loop(params)
    step = loop.model.Transient(loop_model, phase=75 * PS).run(20.5 * loop_model.tref).errors()[:20]
    if cycles is None:
        _, _, needed = loop.model.settled_response(LOOP, START["phase"], START["offset"])
        cycles = loop.settle_cycles(needed)
    settle, _, _ = loop.model.settled_response(loop_model, START["phase"], START["offset"], least=cycles)
    return step, settle[:cycles]


def mismatch(params, **change):
    step, settle = responses(replace(loop.model.as_loop(params), **change))
    return loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"])


def test_the_nominal_loop_agrees():
    found = mismatch(LOOP)
    assert found["mismatch"] < 1.5
    assert set(found["features"]) == set(loop.AGREEMENT_FEATURES)


@pytest.mark.parametrize("change", [dict(c1=0.6 * LOOP["c1"]), dict(c1=2 * LOOP["c1"]), dict(r1=0.7 * LOOP["r1"]),
                                    dict(regulator_pole=26e6)])
def test_a_loop_with_another_damping_fails_the_row(change):
    assert mismatch(LOOP, **change)["mismatch"] > 25


def test_the_margin_of_the_smaller_c1_is_below_the_row():
    assert 52 < loop.model.phase_margin(replace(loop.model.as_loop(LOOP), c1=0.6 * LOOP["c1"])) < 55


@pytest.mark.parametrize("factor", [0.92, 1.08])
def test_a_loop_a_little_slower_or_faster_passes_inside_the_run(factor):
    found = mismatch(LOOP, kvco=factor * LOOP["kvco"])
    assert 3 < found["mismatch"] < 15
    measured, modelled, _ = found["features"]["settle_cycle"]
    _, settle = responses(replace(loop.model.as_loop(LOOP), kvco=factor * LOOP["kvco"]))
    assert measured < settle.size - loop.SETTLED_CYCLES


def test_a_run_that_ends_before_the_transistors_settle_reads_over_the_row():
    # C1 x 2 settles about 1.5 times later than the model: the run ends first, and the figure is a lower bound
    step, settle = responses(replace(loop.model.as_loop(LOOP), c1=2 * LOOP["c1"]))
    found = loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"])
    assert found["features"]["settle_cycle"][0] >= settle.size - 2 * loop.SETTLED_CYCLES
    assert found["mismatch"] > 20


def test_a_doubled_or_reversed_initial_slope_reads_its_share():
    step, settle = responses(LOOP)
    steeper = step[0] + 2 * (step - step[0])
    found = loop.agreement(LOOP, steeper, 0.0, settle, START["phase"], START["offset"])
    assert found["features"]["initial_slope"][2] == pytest.approx(1.0, abs=0.02)
    reversed_step = step[0] - (step - step[0])
    found = loop.agreement(LOOP, reversed_step, 0.0, settle, START["phase"], START["offset"])
    assert found["features"]["initial_slope"][2] == pytest.approx(-2.0, abs=0.02) and found["mismatch"] > 190


def test_cycle_slips_of_the_transistors_do_not_move_the_features():
    step, settle = responses(LOOP)
    slipped = settle.copy()
    slipped[40:90] -= loop.REF_PERIOD
    found = loop.agreement(LOOP, step, 0.0, slipped, START["phase"], START["offset"])
    assert found["mismatch"] == pytest.approx(mismatch(LOOP)["mismatch"], abs=1e-9)


def test_the_figure_is_the_rms_where_it_exceeds_every_feature():
    # run (b) moved 10 ps after its slope window: the features hold, the rms difference grows
    step, settle = responses(LOOP)
    late = step.copy()
    late[loop.AGREEMENT_SLOPE_CYCLES:] += 10 * PS
    found = loop.agreement(LOOP, late, 0.0, settle, START["phase"], START["offset"])
    expected = 100 * np.sqrt((late.size - loop.AGREEMENT_SLOPE_CYCLES) / late.size) * 10 * PS / np.sqrt(np.mean(step ** 2))
    assert found["step_rms"] == pytest.approx(expected, rel=1e-6)
    assert found["features_pct"] < 1.5 < found["step_rms"]
    assert found["mismatch"] == found["step_rms"]
    assert found["step_rms"] == pytest.approx(loop.compare(LOOP, late)[1], rel=1e-9)


def test_the_figure_is_the_largest_feature_where_it_exceeds_the_rms():
    # the settling run of a loop with C1 x 2 beside run (b) of the model itself
    step, _ = responses(LOOP)
    _, settle = responses(replace(loop.model.as_loop(LOOP), c1=2 * LOOP["c1"]))
    found = loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"])
    assert found["step_rms"] == pytest.approx(0.0, abs=1e-6)
    assert found["mismatch"] == found["features_pct"] > 20
    assert found["features_pct"] == pytest.approx(100 * max(abs(entry[2]) for entry in found["features"].values()))


def test_rms_share_of_known_responses_in_either_order():
    model_response = np.array([4.0, 2.0, -1.0, 0.5]) * PS
    doubled = 2 * model_response
    assert loop.rms_share(doubled, model_response) == pytest.approx(100.0, rel=1e-12)
    assert loop.rms_share(model_response, doubled) == pytest.approx(50.0, rel=1e-12)
    assert loop.rms_share(-model_response, model_response) == pytest.approx(200.0, rel=1e-12)
    for errors, predicted in ((model_response[:3], model_response), (model_response, np.zeros(4)),
                              (np.array([np.nan, 1, 2, 3]) * PS, model_response), (model_response[:1], model_response[:1])):
        with pytest.raises(loop.LoopBenchError):
            loop.rms_share(errors, predicted)


@pytest.mark.parametrize("change", ["short", "nan", "step_nan", "step_short"])
def test_agreement_refuses_garbled_runs(change):
    step, settle = responses(LOOP)
    if change == "short":
        settle = settle[:20]
    elif change == "nan":
        settle = settle.copy()
        settle[100] = np.nan
    elif change == "step_nan":
        step = step.copy()
        step[2] = np.nan
    else:
        step = step[:3]
    with pytest.raises(loop.LoopBenchError):
        loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"])


def test_agreement_refuses_a_run_shorter_than_the_models_settling():
    step, settle = responses(LOOP, cycles=150)
    with pytest.raises(loop.LoopBenchError):
        loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"])


def test_settle_cycles_is_the_share_of_the_models_settling_plus_the_window():
    assert loop.settle_cycles(216) == 256
    assert loop.settle_cycles(16) == 16
    with pytest.raises(loop.LoopBenchError):
        loop.settle_cycles(10)


def test_idle_body_holds_ref_low():
    lines = loop.idle_body(written_deck(), 52e-9, "idle.raw").splitlines()
    assert "Vref refsrc 0 0" in lines
    assert not any(line.startswith("Vref") and "pulse" in line for line in lines)


# run (b)'s idle segment and its step

def idle_wave(offset, enable=41 * NS, stop=46 * NS, drop=2e-6, vdd=0.7):
    """Run (b)'s record: CK0 at 4 GHz times (1 + offset), VCTRL drop above C1, the detector and REF low
    until enable, then REF's first edge."""
    wave = clock_wave(offset, stop=stop, step=2 * PS, vdd=vdd)
    time = wave["time"]
    low = np.zeros(time.size)
    wave.update({"v(xpll.up)": low.copy(), "v(xpll.dn)": low.copy(), "v(ref)": np.where(time > enable + 1.9 * NS, vdd, 0.0),
                 "v(xpll.vctrl)": np.full(time.size, 0.33 + drop), "v(xpll.xlf.nz)": np.full(time.size, 0.33)})
    return wave


@pytest.mark.parametrize("offset", [-142e-6, 280e-6])
def test_idle_segment_reads_offset_drift_and_leak(tt, offset):
    found = loop.idle_segment(idle_wave(offset), 41 * NS, 1.31e3)
    assert found["offset"] == pytest.approx(offset, abs=1e-6)
    assert found["drift"] == pytest.approx(0.0, abs=1e-6)
    assert found["leak"] == pytest.approx(2e-6 / 1.31e3, rel=1e-6)
    assert found["stop"] == loop.RUN_B_IDLE_STOP and found["enable"] == 41 * NS


def test_idle_segment_sees_a_moving_ring(tt):
    # the ring 30 ppm faster over 32-40 ns than over 24-32 ns
    time = np.arange(0.0, 46 * NS, 2 * PS)
    frequency = F_OUT * (1 + np.where(time < 32 * NS, 0.0, 30e-6))
    phase = np.cumsum(frequency) * 2 * PS
    wave = idle_wave(0.0)
    wave["v(ck0)"] = 0.35 * (1 + np.sin(2 * np.pi * phase + 0.3))
    found = loop.idle_segment(wave, 41 * NS, 1.31e3)
    assert found["drift"] == pytest.approx(30e-6, abs=2e-6) and found["offset"] == pytest.approx(30e-6, abs=2e-6)


def test_idle_segment_refuses_an_early_enable_a_busy_detector_or_garbled_nodes(tt):
    with pytest.raises(loop.LoopBenchError):
        loop.idle_segment(idle_wave(0.0, enable=39 * NS), 39 * NS, 1.31e3)
    for name in ("v(xpll.up)", "v(xpll.dn)", "v(ref)"):
        wave = idle_wave(0.0)
        wave[name] = np.where(wave["time"] > 30 * NS, 0.7, 0.0)
        with pytest.raises(loop.LoopBenchError):
            loop.idle_segment(wave, 41 * NS, 1.31e3)
    wave = idle_wave(0.0)
    wave["v(xpll.xlf.nz)"][wave["time"] > 35 * NS] = np.nan
    with pytest.raises(loop.LoopBenchError):
        loop.idle_segment(wave, 41 * NS, 1.31e3)
    with pytest.raises(KeyError):
        loop.idle_segment({key: value for key, value in idle_wave(0.0).items() if key != "v(xpll.xlf.nz)"},
                          41 * NS, 1.31e3)


@pytest.mark.parametrize("offset", [698e-6, -375e-6])
def test_step_start_puts_ref_ahead_of_the_corrected_fb_edge(offset):
    ref_first, enable, edge = loop.step_start(14.0625 * NS, offset)
    # the first-edge deck's FB edge moved later by the offset the preset took out of the ring, over the time
    # since START's release, then a whole number of REF periods of the ring at 4 GHz
    count = round((edge - 14.0625 * NS) / (4 * NS))
    assert edge == pytest.approx(14.0625 * NS + offset * (14.0625 * NS - 0.5 * NS) + count * 4 * NS, abs=1e-3 * PS)
    assert enable >= loop.RUN_B_IDLE_STOP and enable - 4 * NS < loop.RUN_B_IDLE_STOP
    assert edge - enable == pytest.approx(2 * NS) and edge - ref_first == pytest.approx(85 * PS)


def test_step_start_of_a_fast_ring_is_later_than_of_a_slow_one():
    fast, slow = loop.step_start(14.5 * NS, 500e-6)[2], loop.step_start(14.5 * NS, -500e-6)[2]
    assert fast - slow == pytest.approx(2 * 500e-6 * (14.5 * NS - 0.5 * NS), rel=1e-3)


@pytest.mark.parametrize("fb_first, offset", [(np.nan, 0.0), (14 * NS, np.nan), (5 * NS, 0.0), (45 * NS, 0.0)])
def test_step_start_refuses_garbled_starts(fb_first, offset):
    with pytest.raises(loop.LoopBenchError):
        loop.step_start(fb_first, offset)


def test_run_b_deck_releases_cp_en_late_and_saves_c1():
    body = loop.loop_body(7, 0.3242, 41.9 * NS, 125 * NS, "loop.raw", enable=40.1 * NS)
    assert "Venable enablesrc 0 pwl(0 0 4.010000e-08 0 4.012000e-08 {vdd})" in body
    assert "Vrst rstsrc 0 pwl(0 0 1.200000e-08 0 1.202000e-08 {vdd})" in body
    assert "Vref refsrc 0 pulse(0 {vdd} 4.190000e-08 " in body
    assert any(line.startswith("save ") and "v(xpll.xlf.nz)" in line for line in body.splitlines())
    assert any(line.startswith("write loop.raw ") and "v(xpll.xlf.nz)" in line for line in body.splitlines())


def test_setting_named():
    assert loop.setting_named("trap") == loop.WHOLE_SETTINGS[0]
    assert loop.setting_named("gear") == loop.WHOLE_SETTINGS[2]
    with pytest.raises(loop.LoopBenchError):
        loop.setting_named("euler")


# the block figures handed to the jitter bench

def test_block_figures_json_holds_corner_lock_and_params(tt, tmp_path, capsys):
    import json
    lock = dict(lock_band=np.int64(7), vtune_lock_v=np.float64(0.325), kvco_ghz_per_v=3.409, dfdvring_ghz_per_v=12.65,
                vring_lock_v=0.4609, ring_current_ma=4.689, extrapolated=np.bool_(False))
    path = loop.write_block_figures(tmp_path, lock, LOOP)
    record = json.loads(path.read_text())
    assert path.name == "block_figures.json" and set(record) == {"corner", "lock", "params"}
    assert record["corner"] == "tt" and record["lock"]["lock_band"] == 7 and record["lock"]["extrapolated"] is False
    assert record["params"] == pytest.approx(LOOP) and record["lock"]["vtune_lock_v"] == 0.325
    assert loop.model.as_loop(record["params"]) == loop.model.as_loop(LOOP)


def test_block_figures_refuse_a_figure_that_is_not_a_number(tt):
    with pytest.raises(loop.LoopBenchError):
        loop.block_record(dict(lock_band=7, vtune_lock_v=np.nan), LOOP)
    with pytest.raises(loop.LoopBenchError):
        loop.block_record(dict(lock_band=7, vtune_lock_v="0.3"), LOOP)


def test_the_jitter_budget_runs_in_the_sign_off_at_ss_alone():
    assert loop.BUDGET_CORNERS == ("ss",) and "budget" in loop.MODES


# the model at large signal (design review DR-45): Icp(VCTRL) and Kvco(VTUNE) from the control table

SAG = dict(vctrl=[0.2, 0.35, 0.5], i_up=[100e-6, 100e-6, 70e-6], i_dn=[100e-6, 100e-6, 70e-6],
           kvco=[2.5e9, 2.5e9, 2.5e9])
FLAT = dict(SAG, i_up=[100e-6] * 3, i_dn=[100e-6] * 3)


def large_signal_responses(table, preset, cycles):
    """Run (b)'s 20 errors from the 75 ps step and the settling run's errors from START (VCTRL rising into
    the table's upper end), of the model at large signal over table about preset."""
    loop_model = loop.model.as_loop(LOOP)
    control = loop.model.Control(table, preset)
    step = loop.model.Transient(loop_model, phase=75 * PS, control=control).run(20.5 * loop_model.tref).errors()[:20]
    settle, _, _ = loop.model.settled_response(loop_model, START["phase"], START["offset"], least=cycles,
                                               control=control)
    return step, settle[:cycles]


def test_a_flat_table_agrees_with_the_point_model():
    _, _, needed = loop.model.settled_response(LOOP, START["phase"], START["offset"])
    cycles = loop.settle_cycles(needed)
    step, settle = large_signal_responses(FLAT, 0.35, cycles)
    control = loop.model.Control(FLAT, 0.35)
    found = loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"], control, control)
    plain = loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"])
    assert found["mismatch"] == pytest.approx(plain["mismatch"], abs=1e-6)
    assert found["mismatch"] < 1.5


def test_a_sagging_pump_agrees_only_with_the_model_at_large_signal():
    # the "transistors" are the model over the sagging table; the settling run climbs into the sag
    _, _, needed = loop.model.settled_response(LOOP, START["phase"], START["offset"],
                                               control=loop.model.Control(SAG, 0.35))
    cycles = loop.settle_cycles(needed)
    step, settle = large_signal_responses(SAG, 0.35, cycles)
    control = loop.model.Control(SAG, 0.35)
    found = loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"], control, control)
    plain = loop.agreement(LOOP, step, 0.0, settle, START["phase"], START["offset"])
    assert found["mismatch"] < 1.5
    assert plain["mismatch"] > 5
