import pytest

from zebra import cost, spice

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
    ledger(tmp_path, "loop", "ss", "600.00\t/x/loop/ss/loop/settle.sp\t100\t10\t5\t0\n1200.00\t/x/loop/ss/loop/loop.sp\t100\t10\t5\t0\n")
    ledger(tmp_path, "vco", "tt_temp_-40", "30.00\t/x/vco/tune.sp\t100\t10\t5\t0\n")
    ledger(tmp_path, "vco", "tt_temp_125", "60.00\t/x/vco/tune.sp\t100\t10\t5\t0\n")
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
    listed = lines[lines.index("the 2 costliest runs (minutes, device evaluations 1e9):") + 1:]
    assert [line.split()[0] for line in listed] == ["20.0", "10.0"]
    assert "loop.sp" in listed[0] and "settle.sp" in listed[1]


def test_under_budget_is_not_marked_and_total_over_the_bar_is(tmp_path):
    ledger(tmp_path, "pump", "tt", "240.00\t/a.sp\t100\t10\t5\t0\n")
    lines = cost.report(cost.costs(tmp_path), budget=(3.0, {("pump", "tt"): 5.0}))
    assert line_of(lines, "pump", "tt")[2:5] == ["4.0", "of", "5.0"] and line_of(lines, "pump", "tt")[-1] != "OVER"
    assert [line for line in lines if line.split()[0] == "all"][0].endswith("OVER")


def test_costliest_first_in_either_order(tmp_path):
    ledger(tmp_path, "pump", "tt", "1.00\t/a.sp\t100\t10\t5\t0\n90.00\t/b.sp\t100\t10\t5\t0\n")
    first = cost.report(cost.costs(tmp_path), top=1, budget=BUDGET)[-1]
    assert first.split()[0] == "1.5" and first.endswith("b.sp")


def test_bench_without_a_budget_line_fails(tmp_path):
    ledger(tmp_path, "ripple", "tt", "60.00\t/a.sp\t100\t10\t5\t0\n")
    with pytest.raises(cost.CostError, match="ripple at tt"):
        cost.report(cost.costs(tmp_path), budget=BUDGET)


@pytest.mark.parametrize("text", ["12.5 /a.sp 1 1 1 0\n", "x\t/a.sp\t1\t1\t1\t0\n", "-3\t/a.sp\t1\t1\t1\t0\n",
                                  "nan\t/a.sp\t1\t1\t1\t0\n", "4.0\t\t1\t1\t1\t0\n",
                                  # the former two-field line, and a run whose log held no counts
                                  "4.0\t/a.sp\n", "4.0\t/a.sp\t545\t-\t-\t-\n", "4.0\t/a.sp\t-\t12\t5\t0\n",
                                  "4.0\t/a.sp\t545\t12\t5\t-1\n", "4.0\t/a.sp\t545\t1.5\t5\t0\n"])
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
    assert total == 200
    assert sum(lines.values()) <= total
    for bench in ("loop", "blocks", "lockdet", "vco", "pump", "vreg", "ripple", "ripple_held", "spacing", "spur"):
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
    ledger(tmp_path, "loop", "ss", "60.00\t/x/loop.sp\t100\t10\t5\t0\n")
    for name, seconds in (("one", "120.00"), ("two", "60.00")):
        path = tmp_path / "faults" / name / "run" / "spec" / "lockdet" / "ss"
        path.mkdir(parents=True)
        (path / cost.LEDGER).write_text(f"{seconds}\t/x/window.sp\t100\t10\t5\t0\n")
    found = cost.costs(tmp_path)
    assert sum(entry[0] for entry in found[("faults", "ss")]) == 180.0
    lines = cost.report(found, budget=(40.0, {("loop", "ss"): 25.0, ("faults", "ss"): 2.0}))
    assert line_of(lines, "faults", "ss")[2:5] == ["3.0", "of", "2.0"] and line_of(lines, "faults", "ss")[-1] == "OVER"
    assert line_of(lines, "all", "4.0")[2:4] == ["of", "40.0"]


# the counts that `rusage all` printed after a run (ngspice 45, a spacing seed deck of 415 FinFETs, 6 ns at 2 ps)
RUSAGE = """Total analysis time (seconds) = 21.2721
Total iterations = 11434
Transient iterations = 10820
Circuit Equations = 1064
Transient timepoints = 3014
Accepted timepoints = 3014
Rejected timepoints = 0
Transient iterations for the last time point = 0
zebra_run_complete
"""


def test_counts_are_read_from_the_log():
    assert spice.run_counts(RUSAGE) == {"iterations": 11434, "accepted": 3014, "rejected": 0}
    # a second rusage in one log (a deck with two analyses): the last one counts
    assert spice.run_counts(RUSAGE.replace("11434", "7") + RUSAGE.replace("Rejected timepoints = 0",
                                                                          "Rejected timepoints = 4"))["rejected"] == 4


def test_a_log_without_counts_gives_none_and_its_ledger_line_fails(tmp_path):
    assert spice.run_counts("Note: Simulation executed from .control section\nzebra_run_complete\n") == {}
    ledger(tmp_path, "pump", "tt", "4.00\t/a.sp\t545\t-\t-\t-\n")
    with pytest.raises(cost.CostError, match="every count"):
        cost.costs(tmp_path)


def test_finfets_are_counted_through_subcircuits_and_includes(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=2\n"
                                         "Nn y a vss vss nmos_lvt nfin=2\n.ends\n"
                                         ".subckt pair a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\n"
                                         "Nk m y\n+ vss vss nmos_lvt nfin=1\n.ends\n")
    (tmp_path / "models.pm").write_text("this file is not a netlist and is not read\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include models.pm\n.include \"leaf.spice\"\nx0 in out vdd 0 pair\n"
                    "xa in o2 vdd 0 inv w=1\n* Nx a comment\nR1 a b 1k\n.control\nN not a device\n.endc\n.end\n")
    # pair is two inverters (4) and one more; then one inverter (2)
    assert spice.finfet_count(deck) == 7
    deck.write_text("x0 in out vdd 0 missing\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.finfet_count(deck)


def test_device_evaluations_are_finfets_times_iterations(tmp_path):
    ledger(tmp_path, "loop", "ss", "60.00\t/x/loop.sp\t545\t1000\t300\t2\n30.00\t/x/settle.sp\t190\t500\t90\t0\n")
    found = cost.costs(tmp_path)
    assert [entry[2] for entry in found[("loop", "ss")]] == [545000, 95000]
    minutes, runs, evaluations, points = cost.by_corner(found)[("loop", "ss")]
    assert (minutes, runs, evaluations, points) == (1.5, 2, 640000, 390)


@pytest.mark.parametrize("order", [0, 1])
def test_costliest_by_cpu_with_its_evaluations_in_either_order(tmp_path, order):
    rows = ["30.00\t/x/cheap.sp\t100\t10\t5\t0\n", "90.00\t/x/dear.sp\t545\t2000\t5\t0\n"]
    ledger(tmp_path, "pump", "tt", "".join(rows if order else rows[::-1]))
    lines = cost.report(cost.costs(tmp_path), top=2, budget=BUDGET)
    listed = lines[-2:]
    assert listed[0].split()[:3] == ["1.5", "0.001", "G"] and listed[0].endswith("dear.sp")
    assert listed[1].split()[0] == "0.5" and listed[1].endswith("cheap.sp")
    assert line_of(lines, "pump", "tt")[5:7] == ["0.001", "G"]
