import re

import numpy as np
import pytest

from zebra import measure, spice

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
