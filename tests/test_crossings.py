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
