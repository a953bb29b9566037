import pytest

from zebra import cost

# a budget written for the tests: total bar and (bench, corner) lines in minutes
BUDGET = (40.0, {("loop", "ss"): 25.0, ("vco", "tt"): 1.0, ("pump", "tt"): 5.0, ("spur", "ff"): 3.0})


def ledger(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / cost.LEDGER).write_text(text)


def line_of(lines, bench, corner):
    found = [line.split() for line in lines if line.split()[:2] == [bench, corner]]
    assert len(found) == 1, (bench, corner, lines)
    return found[0]


def test_sums_by_bench_and_corner_beside_the_budget(tmp_path):
    ledger(tmp_path, "loop", "ss", "600.00\t/x/loop/ss/loop/settle.sp\n1200.00\t/x/loop/ss/loop/loop.sp\n")
    ledger(tmp_path, "vco", "tt_temp_-40", "30.00\t/x/vco/tune.sp\n")
    ledger(tmp_path, "vco", "tt_temp_125", "60.00\t/x/vco/tune.sp\n")
    lines = cost.report(cost.costs(tmp_path), top=2, budget=BUDGET)
    # 1800 s is 30 minutes against a 25-minute line: over
    assert line_of(lines, "loop", "ss")[2:5] == ["30.0", "of", "25.0"] and line_of(lines, "loop", "ss")[-1] == "OVER"
    # both temperature ends of tt under tt: 1.5 minutes against 1.0
    assert line_of(lines, "vco", "tt")[2:5] == ["1.5", "of", "1.0"] and line_of(lines, "vco", "tt")[-1] == "OVER"
    # a line with nothing in the ledger says so
    assert "none in the ledger" in " ".join(line_of(lines, "pump", "tt"))
    total = line_of(lines, "all", "31.5")
    assert total[2:4] == ["of", "40.0"] and total[-1] != "OVER"
    # the costliest first, two of them
    listed = lines[lines.index("the 2 costliest runs (minutes):") + 1:]
    assert [line.split()[0] for line in listed] == ["20.0", "10.0"]
    assert "loop.sp" in listed[0] and "settle.sp" in listed[1]


def test_under_budget_is_not_marked_and_total_over_the_bar_is(tmp_path):
    ledger(tmp_path, "pump", "tt", "240.00\t/a.sp\n")
    lines = cost.report(cost.costs(tmp_path), budget=(3.0, {("pump", "tt"): 5.0}))
    assert line_of(lines, "pump", "tt")[2:5] == ["4.0", "of", "5.0"] and line_of(lines, "pump", "tt")[-1] != "OVER"
    assert [line for line in lines if line.split()[0] == "all"][0].endswith("OVER")


def test_costliest_first_in_either_order(tmp_path):
    ledger(tmp_path, "pump", "tt", "1.00\t/a.sp\n90.00\t/b.sp\n")
    first = cost.report(cost.costs(tmp_path), top=1, budget=BUDGET)[-1]
    assert first.split()[0] == "1.5" and first.endswith("b.sp")


def test_bench_without_a_budget_line_fails(tmp_path):
    ledger(tmp_path, "ripple", "tt", "60.00\t/a.sp\n")
    with pytest.raises(cost.CostError, match="ripple at tt"):
        cost.report(cost.costs(tmp_path), budget=BUDGET)


@pytest.mark.parametrize("text", ["12.5 /a.sp\n", "x\t/a.sp\n", "-3\t/a.sp\n", "nan\t/a.sp\n", "4.0\t\n"])
def test_garbled_line_fails(tmp_path, text):
    ledger(tmp_path, "pump", "tt", text)
    with pytest.raises(cost.CostError):
        cost.costs(tmp_path)


def test_missing_folder_or_ledger_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.costs(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(cost.CostError):
        cost.costs(tmp_path)


def test_the_committed_budget_reads_and_holds_the_bar():
    total, lines = cost.read_budget()
    assert total == 300
    assert sum(lines.values()) <= total
    for bench in ("loop", "blocks", "lockdet", "vco", "pump", "vreg", "ripple", "spacing", "spur"):
        assert {corner for name, corner in lines if name == bench} == {"tt", "ss", "ff"}, bench


@pytest.mark.parametrize("text", ["[loop]\ntt = 3\n", "total = 0\n[loop]\ntt = 3\n", "total = 300\nloop = 3\n",
                                  "total = 300\n[loop]\ntt = -1\n", "total = 300\n[loop]\ntt = 'x'\n",
                                  "total = 300\n[loop\n"])
def test_garbled_budget_fails(tmp_path, text):
    path = tmp_path / "budget.toml"
    path.write_text(text)
    with pytest.raises(cost.CostError):
        cost.read_budget(path)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.read_budget(tmp_path / "none.toml")


def test_planted_faults_runs_are_a_line_of_their_own(tmp_path):
    ledger(tmp_path, "loop", "ss", "60.00\t/x/loop.sp\n")
    for name, seconds in (("one", "120.00"), ("two", "60.00")):
        path = tmp_path / "faults" / name / "run" / "spec" / "lockdet" / "ss"
        path.mkdir(parents=True)
        (path / cost.LEDGER).write_text(f"{seconds}\t/x/window.sp\n")
    found = cost.costs(tmp_path)
    assert sum(seconds for seconds, _ in found[("faults", "ss")]) == 180.0
    lines = cost.report(found, budget=(40.0, {("loop", "ss"): 25.0, ("faults", "ss"): 2.0}))
    assert line_of(lines, "faults", "ss")[2:5] == ["3.0", "of", "2.0"] and line_of(lines, "faults", "ss")[-1] == "OVER"
    assert line_of(lines, "all", "4.0")[2:4] == ["of", "40.0"]
