"""The flow bench's reading of the flow's reports (benches/flow.py); the flow itself is not run here."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def corners(name):
    return flow.corner_slacks((CASES / name).read_text())


def test_known_report_gives_its_figures():
    found = corners("corners_known.rpt")
    assert found == {"slow": {"setup": 539.25, "hold": 43.85}, "fast": {"setup": 934.22, "hold": 18.09}}
    worst = flow.worst_slacks(found)
    assert worst == {"setup": (539.25, "slow"), "hold": (18.09, "fast")}


@pytest.mark.parametrize("name, setup, hold", [
    ("corners_slow_setup_fast_hold.rpt", (120.5, "slow"), (-4.75, "fast")),
    ("corners_fast_setup_slow_hold.rpt", (95.0, "fast"), (12.4, "slow")),
])
def test_worst_of_both_corners_in_either_order(name, setup, hold):
    worst = flow.worst_slacks(corners(name))
    assert worst["setup"] == setup and worst["hold"] == hold
    # and the same with the corners named the other way round
    assert flow.worst_slacks(corners(name), corners=("fast", "slow")) == worst


def test_missing_corner_fails():
    with pytest.raises(flow.BenchError, match="fast setup, fast hold"):
        flow.worst_slacks(corners("corners_no_fast.rpt"))


def test_garbled_line_fails():
    with pytest.raises(flow.BenchError, match="line 3 .* garbled"):
        corners("corners_garbled.rpt")


def test_unconstrained_slack_fails():
    with pytest.raises(flow.BenchError, match="no path's slack"):
        corners("corners_unconstrained.rpt")


def test_repeated_figure_fails():
    text = (CASES / "corners_known.rpt").read_text() + "corner fast hold 50.00 ps\n"
    with pytest.raises(flow.BenchError, match="given twice"):
        flow.corner_slacks(text)


def test_route_counts_drc_errors_and_antenna_nets():
    assert flow.route_violations((CASES / "route_known.json").read_text()) == 5


@pytest.mark.parametrize("name, message", [("route_no_drc.json", "drc_errors"), ("route_garbled.json", "not JSON")])
def test_route_metrics_missing_or_garbled_fail(name, message):
    with pytest.raises(flow.BenchError, match=message):
        flow.route_violations((CASES / name).read_text())


def test_cell_count_leaves_tap_cells_out():
    assert flow.cell_count((CASES / "finish_known.json").read_text()) == 1957 - 166


def finished_flow(tmp_path, leave_out=None):
    """A work folder laid out as the flow leaves it, from the cases; leave_out names one file not to copy."""
    reports, logs = tmp_path / "reports" / flow.STAGE, tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in [("corners_known.rpt", reports / "6_corners.rpt"), ("route_known.json", logs / "5_2_route.json"),
                           ("finish_known.json", logs / "6_report.json")]:
        if target.name != leave_out:
            shutil.copy(CASES / source, target)
    return tmp_path


def test_figures_of_a_finished_flow(tmp_path):
    found = flow.figures(finished_flow(tmp_path))
    assert found == dict(route_violations=5, setup_ps=(539.25, "slow"), hold_ps=(18.09, "fast"), cells=1791)


@pytest.mark.parametrize("leave_out", ["6_corners.rpt", "5_2_route.json", "6_report.json"])
def test_missing_report_fails(tmp_path, leave_out):
    with pytest.raises(flow.BenchError, match=f"no readable report .*{leave_out}"):
        flow.figures(finished_flow(tmp_path, leave_out))


def test_printed_figures_are_in_ns():
    found = dict(route_violations=5, setup_ps=(539.25, "slow"), hold_ps=(-12.0, "fast"), cells=1791)
    assert flow.lines(found)[2:] == ["route_violations = 5", "setup_slack_ns = 0.5393", "hold_slack_ns = -0.0120"]


def test_known_report_has_no_hidden_crossing():
    assert flow.crossings((CASES / "corners_known.rpt").read_text()) == []


def test_crossing_outside_the_synchroniser_fails_the_bench(tmp_path):
    work = finished_flow(tmp_path)
    shutil.copy(CASES / "corners_crossing.rpt", work / "reports" / flow.STAGE / "6_corners.rpt")
    with pytest.raises(flow.BenchError, match=r"outside the synchroniser.*window\.base\[3\]"):
        flow.figures(work)


@pytest.mark.parametrize("name, message", [("corners_no_crossing_line.rpt", "no readable 'crossings"),
                                           ("corners_crossing_unlisted.rpt", "counts 2 crossings and lists 1")])
def test_crossing_line_missing_or_inconsistent_fails(name, message):
    with pytest.raises(flow.BenchError, match=message):
        flow.crossings((CASES / name).read_text())


def test_flag_reaching_a_register_past_the_synchroniser_fails_the_bench(tmp_path):
    work = finished_flow(tmp_path)
    report = work / "reports" / flow.STAGE / "6_corners.rpt"
    crossing = "crossings outside the synchroniser 1\ncrossing ERRDN -> lock_detect.history[0]$_DFF_PN0_/D"
    report.write_text(report.read_text().replace("crossings outside the synchroniser 0", crossing))
    with pytest.raises(flow.BenchError, match=r"outside the synchroniser.*ERRDN -> lock_detect\.history"):
        flow.figures(work)
