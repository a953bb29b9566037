import json

import pytest

from zebra import results


def run_folder(tmp_path, value="5.6", status="pass"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"bandwidth_low,tt,{value},MHz,schematic\n"
        "bandwidth_low,ss,4.9,MHz,schematic\n"
        "power,tt,2.5,mW,schematic\n")
    items = [{"name": "bandwidth_low", "status": status, "text": "4.9 MHz (at least 4) at ss"},
             {"name": "power", "status": "pass", "text": "2.5 mW"}]
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}}}))
    return tmp_path


def test_values_by_corner_and_source(tmp_path):
    text = results.table(run_folder(tmp_path), "run X")
    line = next(line for line in text.splitlines() if line.startswith("| bandwidth_low "))
    assert "| 5.6 (+1.6) | 4.9 (+0.9) | — | +0.9 |" in line and "| met |" in line and line.endswith("| model |")
    power = next(line for line in text.splitlines() if line.startswith("| power "))
    assert "transistors (schematic)" in power and "≤ 20 mW" in power
    assert "run X" in text and "verdict OPEN" in text


def test_failed_row_says_missed(tmp_path):
    text = results.table(run_folder(tmp_path, status="fail"), "run X")
    assert "| missed" in next(line for line in text.splitlines() if line.startswith("| bandwidth_low "))


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.table(tmp_path, "run X")
    with pytest.raises(results.ResultsError):
        results.table(run_folder(tmp_path, value="five"), "run X")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("no markers here\n")
    with pytest.raises(results.ResultsError):
        results.replace(document, "table")
    document.write_text(f"a\n{results.BEGIN}\nold\n{results.END}\nb\n")
    results.replace(document, "new")
    assert document.read_text() == f"a\n{results.BEGIN}\nnew\n{results.END}\nb\n"


def test_row_without_values_reads_its_bench_logs(tmp_path):
    folder = run_folder(tmp_path)
    for corner, value in (("tt", "20.14"), ("ss", "30.94")):
        (folder / "spec" / "loop" / corner).mkdir(parents=True)
        (folder / "spec" / "loop" / corner / "command.log").write_text(f"other = 1\nstep_mismatch_pct = {value}\n")
    (folder / "spec" / "loop" / "ff").mkdir()
    (folder / "spec" / "loop" / "ff" / "command.log").write_text("Traceback: ngspice exited 1\n")
    line = next(line for line in results.table(folder, "run X").splitlines() if line.startswith("| model_agreement "))
    assert "| 20.14 (-0.14) | 30.94 (-10.9) | — | -10.9 |" in line
    (folder / "spec" / "loop" / "tt" / "command.log").write_text("step_mismatch_pct = twenty\n")
    with pytest.raises(results.ResultsError):
        results.table(folder, "run X")


def test_limit_of_a_row_with_both_bounds():
    assert results.limit_text({"name": "window", "min": 40, "max": 80, "unit": "ps"}) == "40 to 80 ps"
    assert results.limit_text({"name": "low", "min": 4, "unit": "MHz"}) == "≥ 4 MHz"
    assert results.limit_text({"name": "high", "max": 8, "unit": "MHz"}) == "≤ 8 MHz"
    with pytest.raises(results.ResultsError):
        results.limit_text({"name": "none"})


def test_margin_of_each_bound_and_both_orders():
    low = {"name": "bandwidth_low", "min": 4}
    high = {"name": "bandwidth_high", "max": 8}
    both = {"name": "window", "min": 40, "max": 80}
    assert results.margin(low, [5.5, 4.5]) == pytest.approx(0.5)
    assert results.margin(low, [4.5, 5.5]) == pytest.approx(0.5)
    assert results.margin(high, [5.0, 9.0]) == pytest.approx(-1.0)
    assert results.margin(high, [9.0, 5.0]) == pytest.approx(-1.0)
    assert results.margin(both, [45, 78]) == pytest.approx(2)
    assert results.margin(both, [78, 45]) == pytest.approx(2)
    with pytest.raises(results.ResultsError):
        results.margin(low, [])
    with pytest.raises(results.ResultsError):
        results.margin({"name": "unbound"}, [1.0])


def test_temperature_ends_colder_first_with_the_worse_margin():
    row = {"name": "band_high", "min": 4.4}
    for order in ((("tt temp=125", 6.69), ("tt temp=-40", 7.31)), (("tt temp=-40", 7.31), ("tt temp=125", 6.69))):
        cells = {where: (value, "schematic") for where, value in order}
        assert results.corner_cells(row, cells) == {"tt": "7.31 / 6.69 (+2.29)"}


def power_run(tmp_path, amplifier_hot="7"):
    spec = tmp_path / "spec"
    for bench in ("loop", "vreg", "pump"):
        (spec / bench / "tt").mkdir(parents=True)
    (spec / "loop" / "tt" / "command.log").write_text("power_mw = 10.0\n")
    (spec / "loop" / "tt" / "loop").mkdir()
    (spec / "loop" / "tt" / "loop" / "block_figures.json").write_text(
        json.dumps({"lock": {"ring_current_ma": 4.0, "vring_lock_v": 0.5}}))
    (spec / "vreg" / "tt" / "command.log").write_text(
        f"amplifier_current_ma_cold = 5\namplifier_current_ma_hot = {amplifier_hot}\n")
    (spec / "pump" / "tt" / "command.log").write_text("power_uw = 200\n")
    return tmp_path


def test_power_by_block_shares_and_difference(tmp_path):
    text = results.power_table(power_run(tmp_path), "run X")
    # ring 4 mA x 0.5 V = 2.0; header 4 mA x 0.2 V = 0.8; amplifier (5 + 7) / 2 x 0.7 = 4.2; pump 0.2
    assert "| ring at VRING (ring current x VRING) | 2.000 |" in text
    assert "| regulator header (ring current x (VDDL - VRING)) | 0.800 |" in text
    assert "| 4.200 (3.500 at -40 °C, 4.900 at 125 °C) |" in text
    assert "| detector and pump | 0.200 |" in text
    assert "(by difference) | 2.800 |" in text


def test_power_by_block_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(results.ResultsError):
        results.power_table(tmp_path, "run X")
    with pytest.raises(results.ResultsError):
        results.power_table(power_run(tmp_path, amplifier_hot="seven"), "run X")


def test_block_table_takes_temperature_ends_cold_first_and_fails_on_a_missing_figure(tmp_path, monkeypatch):
    spec = tmp_path / "spec" / "vco"
    for corner in results.CORNERS:
        for temp, value in (("125", "2.5"), ("-40", "2.1")):
            (spec / f"{corner}_temp_{temp}").mkdir(parents=True)
            (spec / f"{corner}_temp_{temp}" / "command.log").write_text(f"ring_power_mw = {value}\n")
    monkeypatch.setattr(results, "BLOCK_FIGURES", [("ring", "ring power (mW)", "vco", ["ring_power_mw"])])
    line = results.block_table(tmp_path, "run X").splitlines()[-1]
    assert line == "| ring | ring power (mW) | vco | 2.1 / 2.5 | 2.1 / 2.5 | 2.1 / 2.5 |"
    monkeypatch.setattr(results, "BLOCK_FIGURES", [("ring", "ring power (mW)", "vco", ["ring_current_ma"])])
    with pytest.raises(results.ResultsError):
        results.block_table(tmp_path, "run X")
    monkeypatch.setattr(results, "BLOCK_FIGURES", [("pump", "Icp (uA)", "pump", ["icp_up_ua"])])
    with pytest.raises(results.ResultsError):
        results.block_table(tmp_path, "run X")


def test_flow_rows_name_the_routed_logic(tmp_path):
    folder = run_folder(tmp_path)
    with (folder / "spec" / "values.csv").open("a") as handle:
        handle.write("flow_hold,tt,0.018,ns,configured\n")
    line = next(line for line in results.table(folder, "run X").splitlines() if line.startswith("| flow_hold "))
    assert line.endswith("| routed logic (OpenROAD, the kit's slow and fast Liberty) |")


# the run's name: commit, date and kind, from the NAME given or the run's stamp, never a folder

def test_a_stamp_names_the_run(tmp_path):
    (tmp_path / "run.txt").write_text("commit 2a88058\nstarted 2026-12-23 23:17 UTC\ncommand signoff run "
                                      "signoff/zebra.toml -D wires=2x --out build/signoff/zebra-2x\n")
    assert results.run_name(tmp_path) == "design run of 2a88058, started 2026-12-23 23:17 UTC"
    (tmp_path / "run.txt").write_text("commit 2a88058\nstarted 2026-12-23 22:24 UTC\nkind CI on a clean clone\n")
    assert results.run_name(tmp_path) == "CI on a clean clone of 2a88058, started 2026-12-23 22:24 UTC"
    # a name given takes the place of the stamp
    assert results.run_name(tmp_path, "signoff sim of 41864da, 2026-12-23") == "signoff sim of 41864da, 2026-12-23"


def test_a_run_without_a_name_or_stamp_is_refused(tmp_path):
    with pytest.raises(results.ResultsError, match="run.txt"):
        results.run_name(tmp_path)
    with pytest.raises(results.ResultsError, match="run.txt"):
        results.run_name(tmp_path, "  ")
    (tmp_path / "run.txt").write_text("started 2026-12-23 23:17 UTC\nkind design run\n")
    with pytest.raises(results.ResultsError, match="commit"):
        results.run_name(tmp_path)


@pytest.mark.parametrize("name", ["run X", "/tmp/ci-check/build/signoff/zebra", "build/signoff/zebra",
                                  "CI on a clean clone of 2a88058, 2026-12-23, in /tmp/ci-check",
                                  "design run of 2a88058 (build/signoff/zebra-2x), 2026-12-23",
                                  "CI on a clean clone, 2026-12-23", "CI on a clean clone of 2a88058",
                                  "a run of 2a88058 on 2026-12-23"])
def test_a_name_without_commit_date_and_kind_or_with_a_folder_is_refused(tmp_path, name):
    with pytest.raises(results.ResultsError):
        results.run_name(tmp_path, name)


def test_main_refuses_a_run_it_cannot_name(tmp_path, monkeypatch):
    folder = run_folder(tmp_path)
    written = []
    monkeypatch.setattr(results, "replace", lambda *arguments: written.append(arguments))
    with pytest.raises(results.ResultsError):
        results.main([str(folder), ""])
    with pytest.raises(results.ResultsError):
        results.main([str(folder), str(folder)])
    assert written == []
