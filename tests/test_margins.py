import json
import shutil
from pathlib import Path

import pytest

from zebra import margins

CASES = Path(__file__).resolve().parent / "cases" / "margins"
ROWS = margins.rows([CASES / "rows.toml"])


def runs(tmp_path=None):
    """The two synthetic runs, from tests/cases or from copies in tmp_path (to be spoiled)."""
    if tmp_path is None:
        return margins.Run(CASES / "default"), margins.Run(CASES / "doubled")
    for name in ("default", "doubled"):
        shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path / "default", tmp_path / "doubled"


def table_line(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} "))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_margins_of_rows_with_a_lower_an_upper_and_both_bounds():
    text, unmet = margins.document(*runs(), ROWS)
    # max-limited, margin grows; min-limited, met then missed; max-limited, shrinks
    assert table_line(text, "band_low")[1:] == ["≤ 3.6 GHz", "2.6 (met)", "+1", "2.3 (met)", "+1.3", "+0.3"]
    assert table_line(text, "band_high")[1:] == ["≥ 4.4 GHz", "5 (met)", "+0.6", "4.2 (missed)", "-0.2", "-0.8"]
    assert table_line(text, "jitter")[2:] == ["1.5 (met)", "+2.5", "2 (met)", "+2", "-0.5"]
    assert table_line(text, "phase_margin")[2:] == ["58 (met)", "+3", "54 (missed)", "-1", "-4"]
    # both bounds: the nearer one, which changes side between the runs
    assert table_line(text, "lock_window")[2:] == ["45 to 70 (met)", "+5 (from min)", "52 to 78 (met)",
                                                   "+2 (from max)", "-3"]
    flow = table_line(text, "flow_setup")
    assert flow[2].startswith("no value (fail: there is no [[bench]]") and flow[3] == "none" and flow[6] == "none"
    # a stretch row that misses gates nothing; a row no run measured is named apart
    assert unmet == ["band_high", "phase_margin"]
    assert "Rows that neither run measured: flow_setup." in text


def test_both_runs_are_named_by_their_stamps_never_by_a_folder():
    text, _ = margins.document(*runs(), ROWS)
    default = table_line(text, "default")
    doubled = table_line(text, "doubled (-D wires=2x)")
    # the stamps of make margins: commit, start and the command, a whole signoff run outside CI
    assert default[1] == "design run of 1234abc, started 2026-12-20 06:00 UTC"
    assert doubled[1] == "design run of 1234abc, started 2026-12-20 08:00 UTC"
    assert default[2] == "0.15 fF a net (`signoff/params.spice`)"
    assert doubled[2] == "0.3 fF a net (`signoff/params2x.spice`)"
    assert default[4] == "OPEN" and doubled[4] == "FAIL"
    assert "tests/cases" not in text and "`/" not in text


def test_a_stamp_with_its_kind_names_the_run(tmp_path):
    default, doubled = runs(tmp_path)
    (default / "run.txt").write_text("commit 2a88058\nstarted 2026-12-23 22:24 UTC\nkind CI on a clean clone\n")
    text, _ = margins.document(margins.Run(default), margins.Run(doubled), ROWS)
    assert table_line(text, "default")[1] == "CI on a clean clone of 2a88058, started 2026-12-23 22:24 UTC"


@pytest.mark.parametrize("stamp", [
    "started 2026-12-23 22:24 UTC\nkind CI on a clean clone\n",
    "commit 2a88058\nkind CI on a clean clone\n",
    "commit 2a88058\nstarted 2026-12-23 22:24 UTC\n",
    "commit 2a88058\nstarted 2026-12-23 22:24 UTC\ncommand make margins\n",
    "commit 2a88058\nstarted 2026-12-23 22:24 UTC\nkind CI in /tmp/ci-check/build/signoff/zebra\n",
    "commit 2a88058\nstarted 2026-12-23 22:24 UTC\nkind nightly\n",
    "commit main\nstarted 2026-12-23 22:24 UTC\nkind CI on a clean clone\n",
    "",
])
def test_a_run_without_a_whole_stamp_is_refused(tmp_path, stamp):
    default, _ = runs(tmp_path)
    (default / "run.txt").write_text(stamp)
    with pytest.raises(margins.MarginsError):
        margins.Run(default)


@pytest.mark.parametrize("row, least, greatest, expected", [
    ({"min": 4.4}, 5.0, 5.0, (0.6, "min")),
    ({"min": 4.4}, 4.2, 4.2, (-0.2, "min")),
    ({"max": -36}, -49.0, -49.0, (13.0, "max")),
    ({"max": -36}, -30.0, -30.0, (-6.0, "max")),
    ({"max": 0}, 1.0, 1.0, (-1.0, "max")),
    ({"min": 40, "max": 80}, 45.0, 70.0, (5.0, "min")),
    ({"min": 40, "max": 80}, 52.0, 78.0, (2.0, "max")),
    ({"min": 40, "max": 80}, 30.0, 85.0, (-10.0, "min")),
])
def test_margin_signs(row, least, greatest, expected):
    found = margins.margin(row, least, greatest)
    assert found[0] == pytest.approx(expected[0]) and found[1] == expected[1]


def test_a_two_bound_row_reads_its_extremes_in_any_order(tmp_path):
    default, doubled = runs(tmp_path)
    path = default / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    window = [line for line in lines if line.startswith("lock_window,")]
    others = [line for line in lines if not line.startswith("lock_window,")]
    path.write_text("\n".join(others + window[::-1]) + "\n")
    text, _ = margins.document(margins.Run(default), margins.Run(doubled), ROWS)
    assert table_line(text, "lock_window")[3] == "+5 (from min)"


def spoil_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_a_row_missing_from_one_report_fails(tmp_path):
    default, doubled = runs(tmp_path)
    spoil_report(doubled, lambda report: report["checks"]["spec"]["items"].pop(1))
    with pytest.raises(margins.MarginsError, match="band_high"):
        margins.document(margins.Run(default), margins.Run(doubled), ROWS)


def test_a_row_not_in_the_configuration_fails():
    rows = dict(ROWS)
    rows.pop("jitter")
    with pytest.raises(margins.MarginsError, match="jitter"):
        margins.document(*runs(), rows)


@pytest.mark.parametrize("spoil", [
    lambda folder: (folder / "report.json").write_text('{"verdict": "OPEN", "checks": {'),
    lambda folder: (folder / "report.json").write_text('{"verdict": "OPEN", "figures": {}}'),
    lambda folder: (folder / "report.json").unlink(),
    lambda folder: spoil_report(folder, lambda report: report["figures"].update({"spec.band_high": "five"})),
    lambda folder: spoil_report(folder, lambda report: report["figures"].update({"spec.band_high": None})),
    lambda folder: spoil_report(folder, lambda report: report["figures"].update({"spec.nothing": 1.0})),
    lambda folder: spoil_report(folder, lambda report: report["checks"]["spec"].update({"items": []})),
    lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value\nband_high,tt,fast\n"),
    lambda folder: (folder / "spec" / "values.csv").write_text("name,value\n"),
    lambda folder: (folder / "spec" / "values.csv").write_text(
        "\n".join(line for line in (folder / "spec" / "values.csv").read_text().splitlines()
                  if not line.startswith("lock_window,")) + "\n"),
    lambda folder: (folder / "run.txt").unlink(),
    lambda folder: (folder / "run.txt").write_text("started today\n"),
    lambda folder: [header.unlink() for header in folder.glob("spec/*/*/header.spice")],
    lambda folder: (folder / "spec" / "blocks" / "ss" / "header.spice").write_text(
        '.include "/x/signoff/params2x.spice"\n'),
    lambda folder: (folder / "spec" / "blocks" / "ss" / "header.spice").write_text("* no params file\n"),
])
def test_a_garbled_or_unfinished_run_fails(tmp_path, spoil):
    default, doubled = runs(tmp_path)
    spoil(default)
    with pytest.raises(margins.MarginsError):
        margins.document(margins.Run(default), margins.Run(doubled), ROWS)


def test_the_runs_in_the_wrong_order_fail():
    default, doubled = runs()
    with pytest.raises(margins.MarginsError, match="lighter"):
        margins.document(doubled, default, ROWS)


def test_the_bands_carry_an_extracted_ring():
    text, _ = margins.document(*runs(), ROWS)
    # least share for 4 GHz is 4 GHz over the top of the bands; columns scale the default top by 0.45 to 0.8
    assert table_line(text, "tt temp=-40")[1:7] == ["8 GHz", "0.500", "6.4 GHz", "0.625", "0.75 fF", "3.60 (short)"]
    assert table_line(text, "tt temp=-40")[7] == "4.00"
    assert table_line(text, "ss temp=125")[1:6] == ["5 GHz", "0.800", "4.2 GHz", "0.952", "0.347 fF"]
    assert table_line(text, "ss temp=125")[-2:] == ["3.75 (short)", "4.00"]
    assert table_line(text, "ff temp=125")[2] == "0.444" and table_line(text, "ff temp=125")[6] == "4.05"
    assert "worst temperature end of each corner (default run): tt 0.556, ss 0.800, ff 0.444." in text
    assert "would not reach 4 GHz at: tt, ss." in text


def test_the_carry_section_needs_the_band_table_at_the_same_corners(tmp_path):
    default, doubled = runs(tmp_path)
    path = doubled / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("band_high,ff temp=125")) + "\n")
    with pytest.raises(margins.MarginsError, match="different corners"):
        margins.document(margins.Run(default), margins.Run(doubled), ROWS)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("band_high,")) + "\n")
    with pytest.raises(margins.MarginsError, match="band_high"):
        margins.carry(margins.Run(default), margins.Run(doubled))


def test_the_project_params_files_give_the_two_wire_loads():
    assert margins.wire_c(margins.ROOT / "signoff" / "params.spice") == pytest.approx(0.15e-15)
    assert margins.wire_c(margins.ROOT / "signoff" / "params2x.spice") == pytest.approx(0.3e-15)
    assert margins.spice_value("0.3f") == pytest.approx(3e-16) and margins.spice_value("1meg") == 1e6
    with pytest.raises(margins.MarginsError):
        margins.spice_value("fast")


def test_main_writes_the_document(tmp_path, monkeypatch):
    monkeypatch.setattr(margins, "CONFIGS", [CASES / "rows.toml"])
    monkeypatch.setattr(margins, "rows", lambda configs=None: ROWS)
    target = tmp_path / "margins.md"
    margins.main([str(CASES / "default"), str(CASES / "doubled"), str(target)])
    assert target.read_text().startswith("# Margins at doubled wire load")
    with pytest.raises(SystemExit):
        margins.main([str(CASES / "default")])


def test_a_stretch_row_is_read_from_its_note_and_must_be_there(tmp_path):
    text, _ = margins.document(*runs(), ROWS)
    assert table_line(text, "jitter_stretch (stretch)")[2:] == ["1.5 (met)", "+0.3", "2 (missed)", "-0.2", "-0.5"]
    default, doubled = runs(tmp_path)
    spoil_report(doubled, lambda report: report["checks"]["spec"].update({"notes": []}))
    with pytest.raises(margins.MarginsError, match="jitter_stretch"):
        margins.Run(doubled)


def test_datasheet_section_between_markers(tmp_path):
    from zebra import margins as module
    page = tmp_path / "datasheet.md"
    page.write_text(f"a\n{module.MARGINS_BEGIN}\nold\n{module.MARGINS_END}\nb\n")
    module.datasheet_section("# Margins at doubled wire load\n\nGenerated by `zebra/margins.py` (`make margins`) x\n\n## Rows\n\nrow\n", page)
    text = page.read_text()
    assert "### Rows" in text and "\nold\n" not in text and "# Margins" not in text and text.endswith("b\n")
    page.write_text("no markers\n")
    with pytest.raises(module.MarginsError):
        module.datasheet_section("# t\n\nx\n", page)


def test_a_row_whose_run_stopped_takes_its_bench_logs_and_is_listed(tmp_path):
    from zebra import margins as module

    class Stub:
        pass

    run = Stub()
    run.folder = tmp_path
    run.items = {"band_high": ("error", "1 of 2 runs gave no value"), "power": ("pass", "")}
    run.values = {"power": {"tt": 8.0}}
    for job, text in (("tt_temp_-40", "f_high_ghz = 7.3\n"), ("tt_temp_125", "Traceback: ngspice exited 1\n")):
        (tmp_path / "spec" / "vco" / job).mkdir(parents=True)
        (tmp_path / "spec" / "vco" / job / "command.log").write_text(text)
    spec = {"band_high": {"name": "band_high", "figure": "vco.f_high_ghz", "min": 4.4},
            "power": {"name": "power", "figure": "loop.power_mw", "max": 20}}
    module.Run.fill_from_logs(run, spec)
    assert run.values["band_high"] == {"tt temp=-40": 7.3} and run.logged == {"band_high": ["tt temp=125"]}
    run.status = lambda name: run.items[name]
    text, found, bound = module.row_margin(run, spec["band_high"])
    assert found == pytest.approx(2.9) and "none at tt temp=125" in text
    (tmp_path / "spec" / "vco" / "tt_temp_-40" / "command.log").write_text("f_high_ghz = seven\n")
    run.values = {"power": {"tt": 8.0}}
    with pytest.raises(module.MarginsError):
        module.Run.fill_from_logs(run, spec)
