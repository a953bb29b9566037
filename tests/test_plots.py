"""The datasheet plots' readers of the benches' logs (benches/plots.py), on short excerpts in
tests/cases/plots, and the phase noise record of benches/jitter.py."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jitter  # noqa: E402
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"


def test_band_lines_read_the_window_and_each_band():
    low, high, bands = plots.band_lines((CASES / "vco_log.txt").read_text())
    assert (low, high) == (0.2, 0.5)
    assert bands == {0: (5.655, 7.312), 8: (3.525, 4.605), 31: (1.687, 2.218)}


def test_band_lines_fail_on_garbled_or_missing_lines():
    text = (CASES / "vco_log.txt").read_text()
    with pytest.raises(plots.PlotError):
        plots.band_lines(text.replace("5.655 to 7.312", "5.655 to x"))
    with pytest.raises(plots.PlotError):
        plots.band_lines("\n".join(line for line in text.splitlines() if not line.startswith("# drive")))
    with pytest.raises(plots.PlotError):
        plots.band_lines("\n".join(line for line in text.splitlines() if not line.startswith("# band ")))


def test_seed_lines_take_the_retuned_figure_and_sort_by_seed():
    seeds = plots.seed_lines((CASES / "spacing_log.txt").read_text())
    assert seeds == [(1, 1.122, 4.0, True), (2, 1.288, 3.9348, False)]


def test_seed_lines_fail_on_garbled_or_missing_lines():
    text = (CASES / "spacing_log.txt").read_text()
    with pytest.raises(plots.PlotError):
        plots.seed_lines(text.replace("1.288 ps rms", "1.288 ps pk-pk"))
    with pytest.raises(plots.PlotError):
        plots.seed_lines("err_rms_worst_seed = 2\n")


def test_first_ref_edge_in_seconds():
    assert plots.first_ref_edge((CASES / "ripple_log.txt").read_text()) == pytest.approx(13.863e-9)
    with pytest.raises(plots.PlotError):
        plots.first_ref_edge("# REF edge  1 at   17.863 ns: phase error  -1.409 ps\n")


def test_missing_run_files_fail(tmp_path):
    for make in plots.PLOTS.values():
        with pytest.raises(plots.PlotError):
            make(tmp_path, tmp_path / "out.png", "CI on a clean clone of 2a88058, 2026-12-23")


# the footers name the run by its stamp (commit, date, kind), never by its folder

def test_a_stamp_gives_the_footer(tmp_path):
    (tmp_path / "run.txt").write_text("commit 2a88058\nstarted 2026-12-23 22:24 UTC\nkind CI on a clean clone\n")
    name = plots.run_name(tmp_path)
    assert plots.footer_text(name, "VCO bench, schematic") == \
        "benches/plots.py from CI on a clean clone of 2a88058, started 2026-12-23 22:24 UTC: VCO bench, schematic"
    assert str(tmp_path) not in plots.footer_text(name, "x")
    # a name given stands in for the stamp
    assert plots.run_name(tmp_path, "signoff sim of 41864da, 2026-12-23") == "signoff sim of 41864da, 2026-12-23"


def test_a_run_without_a_stamp_or_name_is_refused(tmp_path):
    with pytest.raises(plots.PlotError, match="run.txt"):
        plots.run_name(tmp_path)
    with pytest.raises(plots.PlotError, match="folder"):
        plots.run_name(tmp_path, f"CI of 2a88058, 2026-12-23, {tmp_path}")
    (tmp_path / "run.txt").write_text("started 2026-12-23 22:24 UTC\n")
    with pytest.raises(plots.PlotError, match="commit"):
        plots.run_name(tmp_path)


def test_main_refuses_an_unnamed_run_before_drawing(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(plots.PlotError, match="run.txt"):
        plots.main([str(tmp_path), str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_phase_noise_record_round_trip_and_garbled(tmp_path):
    grid = np.array([1e5, 1e6, 1e7])
    psd = {"ring_white": np.array([1e-30, 2e-30, 3e-30]), "regulator": np.array([4e-30, 5e-30, 6e-30])}
    lines = {"ring_white": 1e-12, "regulator": 2e-12}
    path = tmp_path / jitter.RECORD
    jitter.write_record(path, grid, psd, lines, 2.2e-12, 250e-12, "ss")
    figures = jitter.read_record(path)
    assert figures["corner"] == "ss" and figures["total"] == 2.2e-12 and figures["period"] == 250e-12
    assert np.allclose(figures["psd"]["regulator"], psd["regulator"]) and np.allclose(figures["grid"], grid)
    record = json.loads(path.read_text())
    record["psd"]["regulator"] = record["psd"]["regulator"][:2]
    path.write_text(json.dumps(record))
    with pytest.raises(jitter.JitterBenchError):
        jitter.read_record(path)
    with pytest.raises(jitter.JitterBenchError):
        jitter.read_record(tmp_path / "missing.json")
