"""The crossing runner's header writer, figure collector and judging (no ngspice)."""
import dataclasses
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import crossings  # noqa: E402
from zebra import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def crossing(name):
    return next(entry for entry in crossings.CROSSINGS if entry.name == name)


@pytest.fixture
def kit(tmp_path):
    """A kit folder holding the three process model files (empty)."""
    models = tmp_path / "pdk" / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    for process in ("TT", "SS", "FF"):
        (models / f"7nm_{process}.pm").write_text("* model\n")
    return tmp_path / "pdk"


# header writer

def test_slow_cold_header_has_the_slow_model_cold_low_supply_and_high_passives():
    text = crossings.header_text(crossing("ss_cold"), "/kit")
    lines = text.splitlines()
    assert ".include /kit/asap7/models/ngspice/7nm_SS.pm" in lines
    assert ".temp -40" in lines
    assert ".param vdd=0.665" in lines
    assert ".param rfac=1.2" in lines and ".param cfac=1.2" in lines
    assert not any("7nm_FF" in line or "7nm_TT" in line or ".temp 125" in line for line in lines)


def test_fast_hot_header_has_the_fast_model_hot_low_supply_and_low_passives():
    lines = crossings.header_text(crossing("ff_hot_low"), "/kit").splitlines()
    assert ".include /kit/asap7/models/ngspice/7nm_FF.pm" in lines
    assert ".temp 125" in lines and ".param vdd=0.665" in lines
    assert ".param rfac=0.8" in lines and ".param cfac=0.8" in lines


def test_passive_crossings_oppose_the_devices_corner():
    slow = crossings.header_text(crossing("ss_passives_low"), "/kit").splitlines()
    fast = crossings.header_text(crossing("ff_passives_high"), "/kit").splitlines()
    assert "7nm_SS.pm" in slow[1] and ".param rfac=0.8" in slow and ".temp 125" in slow
    assert "7nm_FF.pm" in fast[1] and ".param rfac=1.2" in fast and ".param vdd=0.735" in fast and ".temp -40" in fast


def test_the_header_ends_with_the_projects_parameters():
    text = crossings.header_text(crossing("ss_cold"), "/kit")
    assert text.splitlines()[-1] == f'.include "{ROOT / "signoff" / "params.spice"}"'


def test_a_wrong_process_name_fails():
    wrong = dataclasses.replace(crossing("ss_cold"), process="nokit")
    with pytest.raises(crossings.CrossingError, match="nokit"):
        crossings.header_text(wrong, "/kit")


def test_a_crossing_outside_the_ranges_fails():
    for change in (dict(temp=150), dict(vdd=0.6), dict(rfac=1.5), dict(cfac=0.5), dict(temp=float("nan"))):
        with pytest.raises(crossings.CrossingError):
            crossings.header_text(dataclasses.replace(crossing("ss_cold"), **change), "/kit")


def test_the_environment_gives_the_crossing_to_the_runner(tmp_path, kit, monkeypatch):
    env = crossings.environment(crossing("ff_hot_low"), tmp_path / "run", kit)
    for key, value in env.items():
        if key.startswith("SIGNOFF_"):
            monkeypatch.setenv(key, value)
    assert spice.header_text() == (tmp_path / "run" / "header.spice").read_text()
    assert "7nm_FF.pm" in spice.header_text()
    assert spice.corner_value("temp") == 125 and spice.corner_value("vdd") == 0.665
    assert spice.corner_value("rfac") == 0.8 and spice.corner_value("cfac") == 0.8
    assert spice.corner_name() == "ff_hot_low"
    assert spice.run_folder("pump") == tmp_path / "run" / "pump"


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.environment(crossing("ss_cold"), tmp_path / "run", tmp_path / "nokit")


# figure collector

def test_known_lines_parse():
    text = "# band 9 = lock\ncorner = ss_cold\nlock_band = 9\nkvco_ghz_per_v = 2.84\nleak = -6.9e-2\nother 3\n"
    assert crossings.parse_figures(text, ["lock_band", "kvco_ghz_per_v", "leak"]) == \
        {"lock_band": 9.0, "kvco_ghz_per_v": 2.84, "leak": -0.069}


def test_a_missing_figure_fails():
    with pytest.raises(crossings.CrossingError, match="kvco_ghz_per_v"):
        crossings.parse_figures("lock_band = 9\n", ["lock_band", "kvco_ghz_per_v"])


def test_a_figure_only_in_a_comment_is_missing():
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.parse_figures("# lock_band = 9\n", ["lock_band"])


@pytest.mark.parametrize("line", ["lock_band = nine", "lock_band = nan", "lock_band = inf", "lock_band 9",
                                  "lock_band = 9 GHz", "lock_band = 1.2.3"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(f"{line}\n", ["lock_band"])


def test_a_figure_printed_twice_fails():
    with pytest.raises(crossings.CrossingError, match="twice"):
        crossings.parse_figures("lock_band = 9\nlock_band = 10\n", ["lock_band"])


# picks and bounds

def test_best_band_takes_the_most_room_in_either_order():
    assert crossings.best_band({9: 4.5, 10: 1.0}) == 9
    assert crossings.best_band({10: 1.0, 9: 4.5}) == 9
    assert crossings.best_band({3: -2.0, 4: 0.5}) == 4
    with pytest.raises(crossings.CrossingError):
        crossings.best_band({})
    with pytest.raises(crossings.CrossingError):
        crossings.best_band({3: float("nan")})


def test_worst_magnitude_takes_either_sign_in_either_order():
    assert crossings.worst_magnitude([0.3, -1.1, 0.9]) == 1.1
    assert crossings.worst_magnitude([-0.3, 1.1, -0.9]) == 1.1
    with pytest.raises(crossings.CrossingError):
        crossings.worst_magnitude([])


def test_judge_holds_each_bound():
    upper = crossings.Figure("start_failures", "", None, 0, "limit")
    lower = crossings.Figure("center_room_pct", "", 3, None, "limit")
    both = crossings.Figure("window_up_ps", "", 40, 80, "plan")
    assert crossings.judge(upper, 0) is True and crossings.judge(upper, 1) is False
    assert crossings.judge(lower, 3.5) is True and crossings.judge(lower, 2.5) is False
    assert crossings.judge(both, 39) is False and crossings.judge(both, 60) is True and crossings.judge(both, 81) is False
    assert crossings.judge(crossings.Figure("lock_band", ""), 9) is None


# a bench run at a crossing

@pytest.fixture
def stand_in(monkeypatch):
    def block(mode):
        monkeypatch.setitem(crossings.BLOCKS, "stand_in", dict(
            command=[str(CASES / "crossings_bench.py"), mode],
            figures=[crossings.Figure("alpha", ""), crossings.Figure("beta", "")]))
        return "stand_in"
    return block


def test_a_bench_at_a_crossing_reports_its_figures(tmp_path, kit, stand_in):
    figures, failure, _, _ = crossings.run_one(crossing("ss_cold"), stand_in("good"), tmp_path, sys.executable, kit)
    assert failure is None and figures == {"alpha": -40.0, "beta": 0.665}


@pytest.mark.parametrize("mode", ["missing", "garbled", "crash"])
def test_a_bench_that_crashes_or_misses_a_figure_fails(tmp_path, kit, stand_in, mode):
    figures, failure, _, _ = crossings.run_one(crossing("ff_hot_low"), stand_in(mode), tmp_path, sys.executable, kit)
    assert failure and "beta" not in figures


def test_the_simulator_cause_names_the_node_and_time(tmp_path):
    (tmp_path / "deck").mkdir()
    (tmp_path / "deck" / "run.log").write_text(
        'doAnalyses: TRAN:  Timestep too small; time = 3.15132e-08, timestep = 6.75e-19: trouble with node "start"\n')
    assert crossings.simulator_cause(tmp_path) == " (ngspice: time step too small at node start, 31.51 ns)"
    (tmp_path / "deck" / "run.log").write_text("tran simulation(s) aborted\n")
    assert crossings.simulator_cause(tmp_path) == ""


def test_the_page_marks_a_miss_and_lists_a_stop(tmp_path, monkeypatch):
    monkeypatch.setitem(crossings.BLOCKS, "stand_in", dict(
        about="stand-in", short="none",
        figures=[crossings.Figure("alpha", "alpha", None, 1.0, "limit"), crossings.Figure("beta", "beta")]))
    cold, hot = crossing("ss_cold"), crossing("ff_hot_low")
    results = {("ss_cold", "stand_in"): ({"alpha": 2.0, "beta": 5.0}, None, 60.0, 60.0),
               ("ff_hot_low", "stand_in"): ({"alpha": 0.5}, "crashed (exit 1): boom", 30.0, 30.0)}
    page = tmp_path / "page.md"
    page.write_text(f"before\n{crossings.BEGIN}\nold\n{crossings.END}\nafter\n")
    problems = crossings.write_report(results, [cold, hot], ["stand_in"], page)
    text = page.read_text()
    assert "| alpha | 2 *miss* | 0.5 | <= 1 (limit) |" in text
    assert "| beta | 5 | failed |  |" in text
    assert problems[0].startswith("stand_in at ff_hot_low stopped: crashed")
    assert any("ss_cold" in problem and "alpha is 2" in problem for problem in problems)
    assert "make crossings" in text
    assert text.startswith("before\n") and text.endswith(f"{crossings.END}\nafter\n") and "\nold\n" not in text


def test_the_page_needs_its_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("no markers\n")
    with pytest.raises(SystemExit):
        crossings.write_report({}, [], [], page)


# the model on the block figures at a crossing

LF = """.subckt lf VCTRL VTUNE PRESET VDDL VSS
R1 VCTRL NZ {1k*rfac}
C1 NZ VSS {150p*cfac}
C2 VCTRL VSS {4p*cfac}
R3 VCTRL VTUNE {1.5k*rfac}
C3 VTUNE VSS {1.5p*cfac}
.ends
"""
BLOCK_FIGURES = {
    "vco": dict(vtune_lock_v=0.41, kvco_ghz_per_v=2.8, kvco_200mv_ghz_per_v=2.1, kvco_500mv_ghz_per_v=3.1,
                band_offset_pct=5.0),
    "pump": dict(icp_up_200mv_ua=90, icp_dn_200mv_ua=91, icp_up_350mv_ua=80, icp_dn_350mv_ua=82, icp_up_500mv_ua=60,
                 icp_dn_500mv_ua=66, reset_pulse_ps=35),
    "divider": dict(div_delay_ps=55),
    "vreg": dict(tune_bw_mhz=500),
    "lf_preset": dict(preset_v=0.33, preset_settle_ns=400),
}


def test_the_models_inputs_are_the_block_figures_at_the_lock_point():
    values = crossings.model_values(BLOCK_FIGURES, crossing("ss_passives_low"), LF)
    # Icp at 0.41 V on the line from 0.35 to 0.5 V: 80 - 20 * 0.4 and 82 - 16 * 0.4
    assert values["i_up"] == pytest.approx(72e-6) and values["i_dn"] == pytest.approx(75.6e-6)
    assert values["kvco"] == 2.8e9 and values["divider_delay"] == pytest.approx(55e-12)
    assert values["regulator_pole"] == 500e6 and values["reset_pulse"] == pytest.approx(35e-12)
    # the crossing's passives, x0.8
    assert values["r1"] == pytest.approx(800) and values["c1"] == pytest.approx(120e-12)
    assert values["r3"] == pytest.approx(1.2e3) and values["c3"] == pytest.approx(1.2e-12)
    assert (values["rfac"], values["cfac"]) == (0.8, 0.8)
    assert values["band_offset"] == pytest.approx(0.05) and values["precharge_time"] == pytest.approx(400e-9)
    assert values["preset_voltage"] == 0.33
    table = values["control"]
    assert table["vctrl"] == [0.2, 0.35, 0.41, 0.5]
    assert table["i_up"] == pytest.approx([90e-6, 80e-6, 72e-6, 60e-6])
    # Kvco at 0.35 V on its own line from 0.2 V (2.1) to the lock point (2.8): 2.1 + 0.7 * 15 / 21
    assert table["kvco"] == pytest.approx([2.1e9, 2.6e9, 2.8e9, 3.1e9])


def test_a_lock_point_on_a_pump_point_is_not_doubled():
    figures = dict(BLOCK_FIGURES, vco=dict(BLOCK_FIGURES["vco"], vtune_lock_v=0.35))
    table = crossings.model_values(figures, crossing("ss_cold"), LF)["control"]
    assert table["vctrl"] == [0.2, 0.35, 0.5] and table["kvco"] == pytest.approx([2.1e9, 2.8e9, 3.1e9])


@pytest.mark.parametrize("block, name", [("pump", "reset_pulse_ps"), ("vco", "kvco_500mv_ghz_per_v"),
                                         ("lf_preset", "preset_v"), ("divider", "div_delay_ps")])
def test_a_missing_block_figure_stops_the_model(block, name):
    figures = {key: dict(value) for key, value in BLOCK_FIGURES.items()}
    del figures[block][name]
    with pytest.raises(crossings.CrossingError, match=f"{block} {name}"):
        crossings.model_values(figures, crossing("ss_cold"), LF)
    figures = {key: value for key, value in BLOCK_FIGURES.items() if key != "vreg"}
    with pytest.raises(crossings.CrossingError, match="vreg tune_bw_mhz"):
        crossings.model_values(figures, crossing("ss_cold"), LF)


def test_a_lock_point_outside_the_window_stops_the_model():
    figures = dict(BLOCK_FIGURES, vco=dict(BLOCK_FIGURES["vco"], vtune_lock_v=0.55))
    with pytest.raises(crossings.CrossingError, match="outside"):
        crossings.model_values(figures, crossing("ss_cold"), LF)


def test_the_models_figures_are_the_models_own(monkeypatch):
    from zebra import loop as model
    values = crossings.model_values(BLOCK_FIGURES, crossing("ss_passives_low"), LF)
    taken = []

    def lock_time(params, precharge, offset, control=None, **rest):
        taken.append((precharge, offset, control))
        return dict(lock_time=1.5e-6 if control else 1.2e-6, offset=offset, phase=0.0, vctrl_low=-0.05,
                    vctrl_high=0.08, wait=0.7e-6, settle=0.8e-6)
    monkeypatch.setattr(model, "lock_time", lock_time)
    figures, notes = crossings.model_figures(values)
    loop = model.as_loop({key: value for key, value in values.items() if key not in
                          ("precharge_time", "band_offset", "rfac", "cfac", "control", "preset_voltage")})
    assert figures["bandwidth_mhz"] == pytest.approx(model.bandwidth(loop) / 1e6, rel=1e-9)
    assert figures["phase_margin_deg"] == pytest.approx(model.phase_margin(loop), rel=1e-9)
    # about the crossing's own x0.8: the case R x0.8, C x0.8 is the loop itself, so the spread holds it
    assert figures["bandwidth_spread_low_mhz"] <= figures["bandwidth_mhz"] <= figures["bandwidth_spread_high_mhz"]
    assert figures["phase_margin_spread_deg"] <= figures["phase_margin_deg"]
    high_r = model.spread(loop, 1.2 / 0.8, 1.0)
    assert figures["bandwidth_spread_high_mhz"] >= model.bandwidth(high_r) / 1e6 - 1e-9
    at_high = model.at_control(loop, values["control"], 0.5)
    assert figures["bandwidth_vctrl_high_mhz"] == pytest.approx(model.bandwidth(at_high) / 1e6, rel=1e-9)
    assert figures["lock_time_us"] == 1.5 and figures["lock_time_point_us"] == 1.2
    assert taken[0][:2] == pytest.approx((400e-9, 0.05)) and taken[0][2].preset == 0.33 and taken[1][2] is None
    assert any("0.280 to 0.410 V" in note for note in notes)
    for name in [figure.name for figure in crossings.BLOCKS["model"]["figures"]]:
        assert name in figures


def test_the_model_runs_after_the_blocks_it_takes(tmp_path, monkeypatch):
    order = []

    def run_one(crossing, block, folder, python, pdk=None):
        order.append(block)
        return {}, None, 1.0, 1.0
    monkeypatch.setattr(crossings, "run_one", run_one)
    monkeypatch.setattr(crossings, "JOBS", 4)
    page = tmp_path / "page.md"
    page.write_text(f"{crossings.BEGIN}\n{crossings.END}\n")
    crossings.main(["--crossing", "ss_cold", "--block", "model", "--block", "vco", "--block", "pump",
                    "--folder", str(tmp_path / "runs"), "--report", str(page)])
    assert order[-1] == "model" and sorted(order[:2]) == ["pump", "vco"]


def kept_case():
    import json
    return json.loads((CASES / "crossing_model_inputs.json").read_text())


def keep_runs(folder, name, figures, crashed=()):
    """Kept runs in folder at the crossing name, one a block, printing the figures given (a crashed block
    exits 1 after them)."""
    for block, values in figures.items():
        place = folder / name / block
        place.mkdir(parents=True)
        (place / "bench.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()) + "# done\n")
        (place / "cost.txt").write_text(f"{1 if block in crashed else 0} 60.0 60.0\n")


def test_the_model_reads_the_kept_runs_of_its_crossing(tmp_path):
    case = kept_case()
    keep_runs(tmp_path, "ss_passives_low", case["figures"])
    assert crossings.kept_figures(crossing("ss_passives_low"), tmp_path) == case["figures"]
    assert crossings.kept_figures(crossing("ss_cold"), tmp_path) == {block: {} for block in crossings.MODEL_INPUTS}


def test_a_crashed_block_run_without_its_figure_stops_the_model(tmp_path):
    case = kept_case()
    figures = dict(case["figures"], pump={key: value for key, value in case["figures"]["pump"].items()
                                          if key != "reset_pulse_ps"})
    keep_runs(tmp_path, "ss_passives_low", figures, crashed=("pump",))
    kept = crossings.kept_figures(crossing("ss_passives_low"), tmp_path)
    with pytest.raises(crossings.CrossingError, match="pump reset_pulse_ps"):
        crossings.model_values(kept, crossing("ss_passives_low"), case["lf"])


def test_the_model_on_one_crossings_short_runs_gives_its_recorded_figures():
    """The block figures of the short runs at ss_passives_low (tests/cases): Icp at lock on the pump's line
    from 0.2 to 0.35 V, and the frequency-domain figures the model block printed from them."""
    case = kept_case()
    values = crossings.model_values(case["figures"], crossing("ss_passives_low"), case["lf"])
    assert values["i_up"] == pytest.approx((131.18 + (126.03 - 131.18) * 0.1357 / 0.15) * 1e-6, rel=1e-9)
    assert values["r1"] == pytest.approx(1.024e3 * 0.8) and values["c1"] == pytest.approx(174.6e-12 * 0.8)
    from zebra import loop as model
    fields = {key: value for key, value in values.items()
              if key not in ("precharge_time", "band_offset", "rfac", "cfac", "control", "preset_voltage")}
    loop = model.as_loop(fields)
    assert model.bandwidth(loop) / 1e6 == pytest.approx(case["model"]["bandwidth_mhz"], abs=1e-4)
    assert model.phase_margin(loop) == pytest.approx(case["model"]["phase_margin_deg"], abs=1e-3)
    high = model.at_control(loop, values["control"], 0.5)
    assert model.bandwidth(high) / 1e6 == pytest.approx(case["model"]["bandwidth_vctrl_high_mhz"], abs=1e-2)
    assert model.phase_margin(high) == pytest.approx(case["model"]["phase_margin_vctrl_high_deg"], abs=1e-2)
