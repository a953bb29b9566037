"""Tests of the VCO bench's loads and its choice of bands (no ngspice)."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import vco  # noqa: E402

CASES = ROOT / "tests" / "cases"


# loads

def instances(text):
    return {line.split()[0].lower(): line.split()[-1].lower() for line in text.splitlines()
            if line[:1].lower() == "x"}


@pytest.mark.parametrize("regulated", [False, True])
def test_ring_circuit_loads_the_taps_as_the_top_level_does(regulated):
    text = vco.ring_circuit(5, regulated)
    found = instances(text)
    assert found["xdiv"] == "div16"
    assert [name for name, cell in found.items() if cell == "tapload"] == [f"xdummy{index}" for index in range(1, 8)]
    assert sum(cell == "buf" for cell in found.values()) == 16
    assert "xdiv tap0 fb rstb vddl 0 div16" in text
    assert not any(line.lower().startswith("ctap") for line in text.splitlines())
    assert ("xpump" in found) == regulated
    assert "rbias_pump" not in text


def test_divider_is_held_in_reset_until_start_falls():
    line = next(line for line in vco.ring_circuit(0, False).splitlines() if line.startswith("vrstb"))
    points = line[line.index("pwl(") + 4:line.rindex(")")].split()
    assert points[:4] == ["0", "0", f"{vco.START_RELEASE:.4g}", "0"]
    assert float(points[4]) == pytest.approx(vco.START_RELEASE + 20e-12)
    assert points[5] == "{vdd}"


@pytest.mark.parametrize("regulated", [False, True])
def test_cells_list_every_leaf_the_deck_instantiates(regulated):
    text = vco.ring_circuit(3, regulated)
    leaves = set(vco.cells(regulated))
    assert set(vco.load_cells(text)) <= leaves
    used = set(instances(text).values()) - {"vco", "div16"}
    assert used <= leaves
    assert ("cp" in leaves) == regulated


def test_load_cells_of_a_deck_without_loads_is_empty():
    assert vco.load_cells("xvco a b vco\nr1 a b 1k\n") == []
    assert vco.load_cells("xdiv tap0 fb rstb vddl 0 div16\nxdummy1 tap1 vddl 0 tapload\n") == ["div2", "tapload"]


def test_a_netlist_without_the_loads_is_refused():
    whole = "".join(f".subckt {cell} a b\n.ends\n" for cell in vco.cells(True))
    vco.loads_built(whole, True)
    for cell in ("div2", "tapload", "cp"):
        with pytest.raises(vco.BenchError, match=cell):
            vco.loads_built(whole.replace(f".subckt {cell} ", ".subckt other "), True)
    vco.loads_built(whole.replace(".subckt cp ", ".subckt other "), False)


# choice of bands

def table_of(corner):
    bands = json.loads((CASES / f"bands_{corner}.json").read_text())["bands"]
    return [(row["band"], {"f_ghz": row["f_low_ghz"]}, {"f_ghz": row["f_high_ghz"]}) for row in bands]


# the deck lengths each band of the last fake_bench was swept with
LENGTHS = {}


def fake_bench(monkeypatch, table):
    """vco.sweep and vco.regulator_window replaced by a band table; returns the list of bands swept."""
    swept = []
    levels = {vco.VTUNE_LOW: 0.42, vco.VTUNE_HIGH: 0.51}

    def sweep(band, points, folder, regulated, temp=None, name=None, vdd=None, lengths=None):
        swept.append(band)
        LENGTHS[band] = lengths
        row = table[band]
        return [dict(row[1]), dict(row[2])] if points == [levels[vco.VTUNE_LOW], levels[vco.VTUNE_HIGH]] else None

    monkeypatch.setattr(vco, "sweep", sweep)
    monkeypatch.setattr(vco, "regulator_window", lambda *arguments, **keywords: dict(levels))
    return swept


def test_reach_table_gives_the_walk_lengths_to_all_but_the_end_bands(monkeypatch):
    table = table_of("tt")
    fake_bench(monkeypatch, table)
    LENGTHS.clear()
    codes = [row[0] for row in vco.reach_table("unused", True, walk_lengths=vco.WALK_LENGTHS)]
    assert LENGTHS == {code: None if code in (0, vco.BANDS - 1) else vco.WALK_LENGTHS for code in codes}
    LENGTHS.clear()
    vco.reach_table("unused", True)
    assert set(LENGTHS.values()) == {None}


def reaching(table):
    """Bands of a whole table whose fine range meets 3.6-4.4 GHz (brute force)."""
    return [band for band, low, high in table if low["f_ghz"] <= 4.4 and high["f_ghz"] >= 3.6]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_reach_table_gives_the_whole_table_figures(monkeypatch, corner):
    table = table_of(corner)
    swept = fake_bench(monkeypatch, table)
    rows = vco.reach_table("unused", True)
    codes = [row[0] for row in rows]
    assert set(reaching(table)) | {0, vco.BANDS - 1} <= set(codes)
    assert len(swept) == len(set(swept)) == len(codes)
    assert len(codes) <= len(reaching(table)) + 4
    whole, reach = vco.range_figures(table), vco.range_figures(rows)
    for key in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "center_room_pct", "lock_band"):
        assert reach[key] == pytest.approx(whole[key]), key


def warped(power):
    """Bands whose period runs from 0.15 to 0.6 ns as (code / 31) ** power, each band +-12 % about it."""
    rows = []
    for band in range(vco.BANDS):
        middle = 1 / (0.15 + 0.45 * (band / (vco.BANDS - 1)) ** power)
        rows.append((band, {"f_ghz": middle * 0.88}, {"f_ghz": middle * 1.12}))
    return rows


@pytest.mark.parametrize("power", [0.3, 0.6, 1.0, 1.8, 3.0])
def test_reach_table_walks_past_a_poor_prediction(monkeypatch, power):
    # the period far from linear in the code, so the walk may start off the reaching bands
    table = warped(power)
    fake_bench(monkeypatch, table)
    codes = [row[0] for row in vco.reach_table("unused", True)]
    assert set(reaching(table)) <= set(codes)
    assert vco.range_figures([table[code] for code in codes]) == pytest.approx(vco.range_figures(table))


def test_predicted_band_of_a_linear_period():
    # periods 0.2 and 0.5 ns at bands 0 and 31: 0.25 ns lies at a sixth of the way, band 5.17
    first = (0, {"f_ghz": 5.0}, {"f_ghz": 5.0})
    last = (31, {"f_ghz": 2.0}, {"f_ghz": 2.0})
    assert vco.predicted_band(first, last) == 5
    assert vco.predicted_band(first, (31, {"f_ghz": 4.5}, {"f_ghz": 4.5})) == 31
    assert vco.predicted_band((0, {"f_ghz": 3.5}, {"f_ghz": 3.5}), last) == 0


@pytest.mark.parametrize("first, last", [
    ((0, {"f_ghz": 0.0}, {"f_ghz": 0.0}), (31, {"f_ghz": 2.0}, {"f_ghz": 2.0})),
    ((0, {"f_ghz": 5.0}, {"f_ghz": 5.0}), (31, {"f_ghz": np.nan}, {"f_ghz": 2.0})),
    ((0, {"f_ghz": 2.0}, {"f_ghz": 2.0}), (31, {"f_ghz": 5.0}, {"f_ghz": 5.0})),
])
def test_predicted_band_refuses_dead_garbled_or_backwards_ends(first, last):
    with pytest.raises(vco.BenchError):
        vco.predicted_band(first, last)


def rows_of(*bands):
    return [(code, {"f_ghz": low}, {"f_ghz": high}) for code, low, high in bands]


# bands 0, 2, 3, 4 and 31: the gap 0-2 lies above 4.4 GHz, 4-31 below 3.6 GHz
REACH = rows_of((0, 5.0, 5.6), (2, 4.5, 5.0), (3, 4.0, 4.6), (4, 3.7, 4.2), (5, 3.0, 3.5), (31, 1.5, 2.0))


def test_range_figures_of_a_reach_table():
    figures = vco.range_figures(REACH)
    assert figures["f_low_ghz"] == pytest.approx(1.5)
    assert figures["f_high_ghz"] == pytest.approx(5.6)
    # bands 2-3: 4.6 over 4.5, 0.1 of 0.5 GHz; 3-4: 4.2 over 4.0, 0.2 of 0.5 GHz; 4-5: a 0.2 GHz gap of 0.5
    assert figures["overlap_min_pct"] == pytest.approx(-40.0)
    # band 4 leaves 0.2 GHz above 4 GHz, band 3 none below
    assert figures["lock_band"] == 4
    assert figures["center_room_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("rows", [
    # a gap beside the span: band 4 is left out with band 3 reaching 4.0 GHz
    rows_of((0, 5.0, 5.6), (2, 4.5, 5.0), (3, 4.0, 4.6), (5, 3.0, 3.5), (31, 1.5, 2.0)),
    # a gap from a band above 4.4 GHz to one below 3.6 GHz
    rows_of((0, 5.0, 5.6), (2, 4.5, 5.0), (31, 1.5, 2.0)),
    # a band faster than its lower neighbour, across a gap
    rows_of((0, 5.0, 5.6), (2, 4.5, 5.0), (3, 4.0, 4.6), (4, 3.7, 4.2), (5, 3.0, 3.5), (31, 3.1, 3.55)),
    # not from band 0, or not in rising order
    REACH[1:],
    [REACH[0], REACH[2], REACH[1]] + REACH[3:],
])
def test_range_figures_refuse_a_reach_table_that_leaves_out_a_needed_band(rows):
    with pytest.raises(vco.BenchError):
        vco.range_figures(rows)


def test_lock_point_finds_its_band_by_code_in_a_reach_table(monkeypatch):
    # frequency 3.6 + 2 (VTUNE - 0.2) GHz in band 3: 4 GHz at 0.4 V, Kvco 2 GHz/V
    def sweep(band, levels, folder, regulated, temp=None, name=None, vdd=None):
        assert band == 3 and regulated
        return [{"f_ghz": 3.6 + 2 * (level - 0.2), "vring_v": 0.4 + 0.2 * level, "current_ma": 5.0} for level in levels]

    monkeypatch.setattr(vco, "sweep", sweep)
    rows = rows_of((0, 5.0, 5.6), (2, 4.5, 5.0), (3, 3.6, 4.2), (4, 3.7, 4.2), (31, 1.5, 2.0))
    point = vco.lock_point("unused", rows, True, band=3)
    assert point["vtune_lock_v"] == pytest.approx(0.4)
    assert point["kvco_ghz_per_v"] == pytest.approx(2.0)
    with pytest.raises(vco.BenchError):
        vco.lock_point("unused", rows, True, band=1)


def test_release_run_runs_once_for_start_up_and_settling(monkeypatch):
    decks = []
    monkeypatch.setattr(vco, "RELEASE_RUNS", {})
    monkeypatch.setattr(vco, "simulate", lambda body, folder, name, cell_names: decks.append((body, cell_names)))
    monkeypatch.setattr(vco.spice, "read_raw", lambda path: {"deck": len(decks)})
    first = vco.release_run("folder", 8, 0.32, -40.0)
    assert vco.release_run("folder", 8, 0.32, -40.0) is first
    assert len(decks) == 1
    body, cell_names = decks[0]
    assert "xpump" in body and "write release.raw v(ph0) v(ph1)" in body and "i(vammeter)" in body
    assert f".tran {vco.MAX_STEP} {vco.SETTLE_RUN:.4g}" in body
    assert "cp" in cell_names
    vco.release_run("folder", 8, 0.33, -40.0)
    vco.release_run("folder", 8, 0.32, 125.0)
    assert len(decks) == 3


def fake_decks(monkeypatch, drifting):
    """vco._deck and the drift check replaced: a deck of stretch s drifts when drifting(s)."""
    runs = []

    def deck(band, levels, folder, regulated, temp, name, stretch, vdd, lengths=None):
        runs.append(stretch)
        return [{"level": level, "f_ghz": 4.0} for level in levels], {"stretch": stretch}, [(0.0, 1.0)] * len(levels)

    def check(data, start, stop):
        if drifting(data["stretch"]):
            raise vco.BenchError("VRING moves")
        return 1e3

    monkeypatch.setattr(vco, "_deck", deck)
    monkeypatch.setattr(vco, "regulated_window_check", check)
    for name, value in (("REGULATED_RETRIES", []), ("RETRY_NEEDED", set()), ("RETRY_FIRST", [])):
        monkeypatch.setattr(vco, name, value)
    return runs


def test_a_drifting_regulated_deck_is_run_again_longer(monkeypatch):
    runs = fake_decks(monkeypatch, lambda stretch: stretch < 1.5)
    points = vco._run(12, [0.2], "folder", True, 125.0, "regulator_0")
    assert runs == [1, pytest.approx(7 / 4.5)]
    assert points[0]["drift_mv_per_ns"] == pytest.approx(1e-3)
    assert vco.REGULATED_RETRIES == ["regulator_0"]


def test_a_settled_regulated_deck_runs_once(monkeypatch):
    runs = fake_decks(monkeypatch, lambda stretch: False)
    vco._run(12, [0.2], "folder", True, 25.0, "regulator_0")
    assert runs == [1]


def test_a_regulated_deck_still_drifting_at_its_retry_fails(monkeypatch):
    runs = fake_decks(monkeypatch, lambda stretch: True)
    with pytest.raises(vco.BenchError):
        vco._run(12, [0.2], "folder", True, 125.0, "regulator_0")
    assert len(runs) == 2


def learning_decks(monkeypatch, settled_by):
    """vco._deck, window_figures and the drift check replaced for the learned retry: a deck's waveform runs
    to its length, a window reads 4 GHz plus its stop in ns / 100, and a window drifts when it ends
    before settled_by(band) seconds; returns the lengths of the decks run."""
    runs = []

    def deck(band, levels, folder, regulated, temp, name, stretch, vdd, lengths=None):
        stop = vco.REGULATED_RUN * stretch
        runs.append(round(stop * 1e9, 3))
        data = {"time": np.linspace(0, stop, 1401), "band": np.full(1401, band)}
        windows = [(stop - vco.REGULATED_WINDOW * stretch, stop)]
        return [dict(level=level, **window(data, *windows[0])) for level in levels], data, windows

    def window(data, start, stop):
        if stop > data["time"][-1] * (1 + 1e-9):
            raise vco.BenchError("window beyond the waveform")
        return {"f_ghz": 4.0 + stop * 1e9 / 100, "vring_v": 0.46, "current_ma": 5.0}

    def check(data, start, stop):
        if stop < settled_by(int(data["band"][0])):
            raise vco.BenchError("VRING moves")
        return 1e3

    monkeypatch.setattr(vco, "_deck", deck)
    monkeypatch.setattr(vco, "window_figures", window)
    monkeypatch.setattr(vco, "regulated_window_check", check)
    for name, value in (("REGULATED_RETRIES", []), ("RETRY_NEEDED", set()), ("RETRY_FIRST", [])):
        monkeypatch.setattr(vco, name, value)
    monkeypatch.setattr(vco, "LEARN_RETRY", True)
    return runs


def test_after_a_retry_the_bands_next_deck_runs_long_and_is_judged_short_first(monkeypatch):
    # band 12 settles by 4.5 ns at VTUNE 0.5 only (its deck named _1), band 8 by 4.5 ns always
    runs = learning_decks(monkeypatch, lambda band: 4.5e-9 if band == 8 else 6e-9)
    first = vco._run(12, [0.2], "folder", True, 125.0, "regulator_0")
    assert runs == [4.5, 7.0] and first[0]["f_ghz"] == pytest.approx(4.07)
    # the same band and temperature: one deck of 7 ns; its 4.5 ns cut drifts, so its own figures
    second = vco._run(12, [0.5], "folder", True, 125.0, "regulator_1")
    assert runs[2:] == [7.0] and second[0]["f_ghz"] == pytest.approx(4.07)
    assert vco.REGULATED_RETRIES == ["regulator_0", "regulator_1"] and vco.RETRY_FIRST == ["regulator_1"]
    # another band, or the same band at the other temperature, keeps the short deck
    assert vco._run(8, [0.3], "folder", True, 125.0, "lock_0")[0]["f_ghz"] == pytest.approx(4.045)
    vco._run(12, [0.2], "folder", True, -40.0, "held_regulator_0")
    assert runs[3:] == [4.5, 4.5, 7.0]


def test_a_long_deck_whose_cut_settles_gives_the_short_decks_figures(monkeypatch):
    runs = learning_decks(monkeypatch, lambda band: 4.5e-9)
    vco.RETRY_NEEDED.add((125.0, 12))
    points = vco._run(12, [0.5], "folder", True, 125.0, "regulator_1")
    assert runs == [7.0] and points[0]["f_ghz"] == pytest.approx(4.045)
    assert vco.REGULATED_RETRIES == [] and vco.RETRY_FIRST == ["regulator_1"]


def test_a_long_deck_still_drifting_fails(monkeypatch):
    runs = learning_decks(monkeypatch, lambda band: 8e-9)
    vco.RETRY_NEEDED.add((125.0, 12))
    with pytest.raises(vco.BenchError):
        vco._run(12, [0.5], "folder", True, 125.0, "regulator_1")
    assert runs == [7.0]


def test_every_caller_of_the_regulator_window_learns_the_retry(monkeypatch):
    # the window's two decks at ss, 125 C as any bench runs them, with the module's own setting: both drift
    # at 4.5 ns, and the second runs once, at 7 ns
    assert vco.LEARN_RETRY is True
    runs = learning_decks(monkeypatch, lambda band: 6e-9)
    window = vco.regulator_window("folder", True, 125.0)
    assert set(window) == {vco.VTUNE_LOW, vco.VTUNE_HIGH}
    assert runs == [4.5, 7.0, 7.0]
    assert vco.REGULATED_RETRIES == ["regulator_0", "regulator_1"] and vco.RETRY_FIRST == ["regulator_1"]


def test_without_the_learned_retry_every_deck_is_a_pair(monkeypatch):
    runs = learning_decks(monkeypatch, lambda band: 6e-9)
    monkeypatch.setattr(vco, "LEARN_RETRY", False)
    vco._run(12, [0.2], "folder", True, 125.0, "regulator_0")
    vco._run(12, [0.5], "folder", True, 125.0, "regulator_1")
    assert runs == [4.5, 7.0, 4.5, 7.0]


def test_walk_lengths_shorten_a_deck_from_a_source_and_keep_its_window():
    body, windows = vco.tuning_deck(9, [0.43, 0.51], False, lengths=vco.WALK_LENGTHS)
    assert f".tran {vco.MAX_STEP} 1.9e-09" in body
    assert windows == [pytest.approx((0.25e-9, 1.0e-9)), pytest.approx((1.15e-9, 1.9e-9))]
    body, windows = vco.tuning_deck(9, [0.43, 0.51], False)
    assert f".tran {vco.MAX_STEP} 2.2e-09" in body and windows[1] == pytest.approx((1.45e-9, 2.2e-9))
    with pytest.raises(vco.BenchError):
        vco.tuning_deck(9, [0.43, 0.51], False, lengths=(1.0e-9, 0.8e-9))
    with pytest.raises(vco.BenchError):
        vco.tuning_deck(9, [0.45], True, lengths=vco.WALK_LENGTHS)


def test_the_slow_ramp_starts_its_transient_where_asked():
    name, release, stop, body = vco.start_deck(10e-6, 0.46, 8, shown=1e-9)
    assert (release, stop) == (pytest.approx(1.5e-9), pytest.approx(5.5e-9))
    assert "pwl(0 0.459954 1e-09 0.46)" in body and "dc vtuning 0 0.46 0.01" in body
    name, release, stop, body = vco.start_deck(10e-6, 0.46, 8)
    assert (release, stop) == (pytest.approx(5.5e-9), pytest.approx(9.5e-9))
    name, release, stop, body = vco.start_deck(10e-9, 0.46, 8, shown=1e-9)
    assert "pwl(0 0.414 1e-09 0.46)" in body


def fake_runs(monkeypatch, tmp_path, failures):
    """spice.run replaced: the first len(failures) runs stop with the given log lines; returns the decks."""
    decks = []

    def run(body, folder, name, cells=None):
        decks.append(body)
        if len(decks) <= len(failures):
            (tmp_path / f"{name}.log").write_text(failures[len(decks) - 1])
            raise vco.spice.SimulationError("ngspice exited 1")
        return "zebra_run_complete"

    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco, "GEAR_RETRIES", [])
    return decks


OP_STOP = 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "start"'
RUN_STOP = 'doAnalyses: TRAN:  Timestep too small; trouble with node "ph3"'
DECK = ".tran 2p 4n\n"


def test_a_deck_stopped_at_its_operating_point_is_run_again_with_the_shunt(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [OP_STOP])
    vco.simulate(DECK, tmp_path, "even", ["vco_stage"])
    assert decks == [DECK, vco.SHUNT + DECK]
    assert vco.GEAR_RETRIES == ["even (shunt)"]


def test_a_deck_stopped_in_its_run_goes_to_gear_then_1_ps_with_the_shunt_kept(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [OP_STOP, RUN_STOP, RUN_STOP])
    vco.simulate(DECK, tmp_path, "even", ["vco_stage"])
    gear = ".options method=gear\n"
    assert decks == [DECK, vco.SHUNT + DECK, vco.SHUNT + gear + DECK, vco.SHUNT + gear + ".tran 1p 4n\n"]


def test_a_deck_stopped_at_its_operating_point_with_the_shunt_too_takes_the_strong_shunt(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [OP_STOP, OP_STOP])
    vco.simulate(DECK, tmp_path, "held", ["vco_stage"])
    assert decks == [DECK, vco.SHUNT + DECK, vco.STRONG_SHUNT + DECK]
    assert vco.GEAR_RETRIES == ["held (shunt)", "held (strong shunt)"]
    assert vco.STRONG_SHUNT == ".options rshunt=1e12\n" and vco.SHUNT == ".options rshunt=1e15\n"


def test_the_strong_shunt_replaces_the_shunt_and_then_goes_to_gear(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [OP_STOP, OP_STOP, RUN_STOP])
    vco.simulate(DECK, tmp_path, "held", ["vco_stage"])
    gear = ".options method=gear\n"
    assert decks == [DECK, vco.SHUNT + DECK, vco.STRONG_SHUNT + DECK, vco.STRONG_SHUNT + gear + DECK]


@pytest.mark.parametrize("failures", [[OP_STOP] * 5, [RUN_STOP] * 3, ["Error: unknown subckt"]])
def test_a_deck_that_never_goes_through_raises(monkeypatch, tmp_path, failures):
    decks = fake_runs(monkeypatch, tmp_path, failures)
    with pytest.raises(vco.spice.SimulationError):
        vco.simulate(DECK, tmp_path, "even", ["vco_stage"])
    assert len(decks) == len(failures)


def test_a_dc_sweep_stopped_at_its_operating_point_is_run_again_with_the_shunt(monkeypatch, tmp_path):
    log = ('Error: The operating point could not be simulated successfully.\n'
           'doAnalyses: DC:  Timestep too small;  vddl = 0.2: trouble with node "xvco.bf2"')
    deck = ".control\ndc vddl 0.2 0.735 0.005\n.endc\n"
    decks = fake_runs(monkeypatch, tmp_path, [log])
    vco.simulate(deck, tmp_path, "regulated_path", ["vco_stage"])
    assert decks == [deck, vco.SHUNT + deck]


def test_the_held_path_sweeps_from_0_2_v_with_the_shunt(monkeypatch):
    decks = []

    class Stop(Exception):
        pass

    def simulate(body, folder, name, cell_names):
        decks.append((body, name, cell_names))
        raise Stop

    monkeypatch.setattr(vco, "simulate", simulate)
    with pytest.raises(Stop):
        vco.regulated_start_failures("folder", 8, 0.32, -40.0)
    body, name, cell_names = decks[0]
    assert name == "regulated_path" and body.startswith(vco.SHUNT)
    assert f"dc vddl 0.2 {vco.spice.corner_value('vdd'):.4g} 0.005" in body
    assert "xdiv" in body and "cp" in cell_names


# the divider cut of the ring's own decks and the walk to the band pair that straddles 4 GHz

@pytest.mark.parametrize("regulated", [False, True])
def test_divider_cut_keeps_the_first_stage_and_its_load(regulated):
    text = vco.ring_circuit(5, regulated, whole_divider=False)
    found = instances(text)
    lines = {line.split()[0].lower(): line.split() for line in text.splitlines() if line[:1].lower() == "x"}
    assert "div16" not in found.values() and "div16.spice" not in text
    assert [name for name, cell in found.items() if cell == "div2"] == ["xdiv1", "xdiv2"]
    # the first stage clocked by TAP0, the second by the first's QB, both released by RSTB
    assert lines["xdiv1"][1:5] == ["tap0", "div_q1", "div_qb1", "rstb"]
    assert lines["xdiv2"][1:5] == ["div_qb1", "div_q2", "div_qb2", "rstb"]
    assert "stand-in: div16 cut after its second stage" in text
    assert [name for name, cell in found.items() if cell == "tapload"] == [f"xdummy{index}" for index in range(1, 8)]
    assert sum(cell == "buf" for cell in found.values()) == 16
    assert ("xpump" in found) == regulated
    assert vco.load_cells(text) == ["div2", "tapload"] + (["cp"] if regulated else [])
    # the whole divider stays the default
    assert instances(vco.ring_circuit(5, regulated))["xdiv"] == "div16"


def test_the_ring_decks_take_the_divider_cut():
    body, _ = vco.tuning_deck(7, [0.45], False)
    assert "xdiv1 tap0" in body and "div16.spice" not in body and " div16\n" not in body
    body, _ = vco.tuning_deck(7, [0.35], True)
    assert "xdiv1 tap0" in body and "div16.spice" not in body and " div16\n" not in body


def bisection(frequency, first=0, last=vco.BANDS - 1):
    """The binary search the walk replaced, for reference."""
    faster, slower = first, last
    while slower - faster > 1:
        half = (faster + slower) // 2
        if frequency(half) > vco.TARGET_GHZ:
            faster = half
        else:
            slower = half
    return faster, slower


@pytest.mark.parametrize("power", [0.3, 1.0, 3.0])
def test_straddle_finds_the_binary_search_pair_from_any_start(power):
    middles = [(low["f_ghz"] + high["f_ghz"]) / 2 for _, low, high in warped(power)]
    expected = bisection(middles.__getitem__)
    assert middles[expected[0]] > vco.TARGET_GHZ >= middles[expected[1]]
    for start in range(-3, vco.BANDS + 3):
        asked = []
        pair = vco.straddle(lambda code: asked.append(code) or middles[code], start)
        assert pair == expected
        # every code asked lies between the start and the pair
        inner = min(max(start, 0), vco.BANDS - 1)
        assert all(min(inner, expected[0]) - 1 <= code <= max(inner, expected[1]) + 1 or code in (0, vco.BANDS - 1)
                   for code in asked)


def test_straddle_takes_a_band_at_4_ghz_as_the_slower():
    middles = [5.0 - 0.1 * code for code in range(vco.BANDS)]
    assert middles[10] == pytest.approx(4.0)
    middles[10] = 4.0
    assert vco.straddle(middles.__getitem__, 3) == (9, 10) == bisection(middles.__getitem__)
    assert vco.straddle(middles.__getitem__, 25) == (9, 10)


@pytest.mark.parametrize("middles", [[5.0 - 0.01 * code for code in range(32)], [3.9 - 0.01 * code for code in range(32)]])
def test_straddle_refuses_4_ghz_outside_the_bands(middles):
    with pytest.raises(vco.BenchError):
        vco.straddle(middles.__getitem__, 10)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_band_search_gives_the_binary_search_band_and_rows_in_fewer_decks(monkeypatch, corner):
    import loop
    table = table_of(corner)
    swept = fake_bench(monkeypatch, table)
    band, rows = loop.band_search("unused")
    middles = [(low["f_ghz"] + high["f_ghz"]) / 2 for _, low, high in table]
    faster, slower = bisection(middles.__getitem__)
    candidates = [code for code in (faster - 1, faster, slower, slower + 1) if 0 <= code < vco.BANDS]
    assert band == max(candidates, key=lambda code: loop.room(table[code]))
    assert {band - 1, band, band + 1} & set(range(vco.BANDS)) <= set(rows)
    for code in rows:
        assert rows[code][1]["f_ghz"] == table[code][1]["f_ghz"]
    # the two end bands, the pair, its outer neighbours: about six, against eight or nine of the bisection
    assert len(swept) == len(set(swept)) <= 7


@pytest.mark.parametrize("corner, shared", [("ss", 125.0), ("ff", -40.0), ("tt", None)])
def test_band_ends_take_the_band_search_window_at_the_corner_temperature(monkeypatch, corner, shared):
    # the window at the corner's own temperature end is run once, for the band search and the band ends
    import loop
    windows, levels = [], {vco.VTUNE_LOW: 0.42, vco.VTUNE_HIGH: 0.51}

    def regulator_window(folder, regulated, temp=None, vdd=None, name="regulator"):
        windows.append(temp)
        return {key: value + (0.01 if temp is not None else 0.0) for key, value in levels.items()}

    swept = []

    def sweep(band, points, folder, regulated, temp=None, name=None, vdd=None):
        swept.append((band, temp, tuple(points)))
        return [dict(f_ghz=3.0 + band / 10, vring_v=points[0])]

    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setattr(vco, "regulator_window", regulator_window)
    monkeypatch.setattr(vco, "sweep", sweep)
    window = loop.CornerWindow("unused")
    assert window() == levels and window() == levels
    cases = loop.band_ends("unused", window)
    assert windows == [None] + [temp for temp in vco.TEMPERATURE_ENDS if temp != shared]
    assert len(cases) == 4
    for band, temp, points in swept:
        own = temp == shared
        end = vco.VTUNE_LOW if band == vco.BANDS - 1 else vco.VTUNE_HIGH
        assert points == (levels[end] + (0.0 if own else 0.01),)
    # without a shared window both ends run their own
    windows.clear()
    loop.band_ends("unused")
    assert windows == list(vco.TEMPERATURE_ENDS)


def test_start_failures_shortens_only_the_slow_ramps_transient(monkeypatch):
    bodies = {}
    monkeypatch.setattr(vco, "simulate", lambda body, folder, name, cell_names: bodies.setdefault(name, body))
    monkeypatch.setattr(vco.spice, "read_raw", lambda path: {})
    monkeypatch.setattr(vco, "started", lambda data, release, stop: (True, f"released at {release * 1e9:.1f} ns"))
    monkeypatch.setattr(vco, "path_held", lambda data: True)
    failures, notes = vco.start_failures("folder", 0.46, 8, None, vco.SLOW_RAMP_SHOWN)
    assert failures == 0 and notes == ["10 ns ramp: released at 5.5 ns", "10000 ns ramp: released at 1.5 ns"]
    assert "tran 2p 9.5e-09" in bodies["start_1em08"] and "tran 2p 5.5e-09" in bodies["start_1em05"]
    bodies.clear()
    assert vco.start_failures("folder", 0.46, 8)[1][1] == "10000 ns ramp: released at 5.5 ns"
