import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from zebra import measure, spice  # noqa: E402
import clock  # noqa: E402

# one div2 clocked through 1 kohm with 40 ps edges, loaded by the next div2; phases of 8 ns
HALF_PERIOD = 8e-9
PERIOD = 2 * HALF_PERIOD + 80e-12
RESET_UNTIL = 10e-9
CYCLES = 6
DECK = f"""
.temp {{temp}}
vdd vddl 0 {{{{vdd}}}}
vck ck_src 0 pulse(0 {{{{vdd}}}} 1n 40p 40p {HALF_PERIOD:g} {PERIOD:g})
rck ck_src ck 1k
vreset rstb_src 0 pwl(0 0 {RESET_UNTIL:g} 0 {RESET_UNTIL + 20e-12:g} {{{{vdd}}}})
rreset rstb_src rstb 1k
xdut ck q qb rstb vddl 0 div2
xnext qb q2 qb2 rstb vddl 0 div2
.control
tran 1p {RESET_UNTIL + CYCLES * PERIOD:g} 0 2p
write hold.raw v(ck) v(qb) v(qb2) v(rstb)
echo zebra_run_complete
.endc
"""


def hold_run(folder, corner, temp):
    spice.run(DECK.format(temp=temp), folder, "hold", corner, cells=["div2"])
    return spice.read_raw(folder / "hold.raw"), float(spice.corner(corner)["vdd"])


def netlist():
    return spice.netlist_text(["div2"])


def test_port_list_is_kept():
    ports = re.search(r"^\.subckt div2 (.*)$", netlist(), re.M | re.I)
    assert ports and ports.group(1).split() == ["CK", "Q", "QB", "RSTB", "VDDL", "VSS"]


@pytest.mark.parametrize("node", ["A", "B", "Z"])
def test_each_dynamic_node_has_a_weak_keeper(node):
    devices = [line.split() for line in netlist().splitlines() if line.startswith("NK")]
    on_node = [device for device in devices if node in (device[1], device[3])]
    assert on_node and all("rvt" in device[5] for device in on_node)


@pytest.mark.parametrize("corner, temp", [("ff", 125), ("ss", 125)])
def test_div2_holds_through_long_phases(outside_signoff, tmp_path, corner, temp):
    wave, vdd = hold_run(tmp_path, corner, temp)
    time, clock, qb = wave["time"], wave["v(ck)"], wave["v(qb)"]
    held = (time > 2e-9) & (time < RESET_UNTIL)
    assert np.all(qb[held] > 0.9 * vdd), "reset must hold QB high"
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises > RESET_UNTIL]
    assert rises.size >= CYCLES - 1
    toggles = measure.crossings(time, qb, vdd / 2, "both")
    for first, second in zip(rises[:-1], rises[1:]):
        assert np.count_nonzero((toggles > first) & (toggles < second)) == 1
        before = np.interp(second - 0.1e-9, time, qb)
        assert min(before, vdd - before) < 0.05 * vdd, f"QB at {before:.3f} V after a {HALF_PERIOD * 1e9:g} ns phase"
    next_toggles = measure.crossings(time, wave["v(qb2)"], vdd / 2, "both").size
    assert abs(next_toggles - toggles.size / 2) <= 1


# the divider decks' lengths, on a stand-in div16 whose first FB edge comes 8.5 clock periods after reset

def stand_in_run(monkeypatch, ratio=16, last=None):
    """Replace ngspice by a square clock and an FB that divides it by ratio, up to the deck's own stop
    (FB stops after its last-th edge where last is given); returns the deck bodies run."""
    bodies = []

    def run(body, folder, name, corner=None, cells=None):
        bodies.append(body)

    def read_raw(path):
        body = bodies[-1]
        stop = float(re.search(r"^tran 1p (\S+)", body, re.M).group(1))
        period = float(re.search(r"pulse\((?:\S+ ){6}(\S+)\)", body).group(1))
        reset = float(re.search(r"pwl\(0 0 (\S+) 0", body).group(1))
        time = np.arange(0, stop, period / 50)
        clock_wave = np.where((time / period) % 1 < 0.5, 0.7, 0.0)
        rises = reset + (8.5 + ratio * np.arange(64)) * period
        rises = rises[rises < stop][:last]
        fb = np.zeros(time.size)
        for rise in rises:
            fb[(time >= rise) & (time < rise + ratio * period / 2)] = 0.7
        return {"time": time, "v(ck)": clock_wave, "v(fb)": fb}

    monkeypatch.setattr(clock.spice, "run", run)
    monkeypatch.setattr(clock.spice, "read_raw", read_raw)
    return bodies


@pytest.mark.parametrize("frequency", [1.0e9, 5.5e9])
def test_a_band_end_run_counts_its_periods_and_a_wrong_ratio(monkeypatch, outside_signoff, tmp_path, frequency):
    stand_in_run(monkeypatch)
    assert clock.divider_at(frequency, 0.45, folder=tmp_path) == 0
    stand_in_run(monkeypatch, ratio=15)
    assert clock.divider_at(frequency, 0.45, folder=tmp_path) >= clock.RANGE_PERIODS
    stand_in_run(monkeypatch, ratio=17)
    assert clock.divider_at(frequency, 0.45, folder=tmp_path) >= 1


def test_a_band_end_run_counts_a_divider_that_stops(monkeypatch, outside_signoff, tmp_path):
    stand_in_run(monkeypatch, last=clock.RANGE_PERIODS)
    assert clock.divider_at(1.0e9, 0.45, folder=tmp_path) >= 1
    stand_in_run(monkeypatch, last=1)
    assert clock.divider_at(1.0e9, 0.45, folder=tmp_path) >= clock.RANGE_PERIODS


class Stop(Exception):
    pass


def test_the_4ghz_run_holds_the_feedback_edges_the_ratio_check_needs(monkeypatch, outside_signoff, tmp_path):
    bodies = stand_in_run(monkeypatch)
    stand_in = clock.spice.read_raw

    def stop_after_reading(path):
        raise Stop

    monkeypatch.setattr(clock.spice, "read_raw", stop_after_reading)
    with pytest.raises(Stop):
        clock.measure_divider(folder=tmp_path)
    assert len(bodies) == 1
    found = stand_in(tmp_path / "div.raw")
    edges = measure.crossings(found["time"], found["v(fb)"], 0.35, "rise")
    edges = edges[edges > 4e-9]
    assert edges.size == clock.DIVIDER_PERIODS + 1
    assert clock.divide_ratio_ok(measure.crossings(found["time"], found["v(ck)"], 0.35, "rise"), edges)
