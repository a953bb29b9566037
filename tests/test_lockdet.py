"""The lock-window bench's integration settings and run folder, and the lean lock detector's schematic (no
ngspice)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lockdet  # noqa: E402

SCHEMATIC = ROOT / "xschem" / "lockdet.sch"
PORTS = ["REF", "FB", "UP", "DN", "ERRUP", "ERRDN", "VDDL", "VSS"]


# lockdet.settings and lockdet.temperature

def labels(chosen):
    return [label for label, _, _ in chosen]


def test_cold_runs_start_at_chgtol_and_hot_runs_at_trap():
    assert labels(lockdet.settings(-40.0)) == [lockdet.CHGTOL[0], lockdet.GEAR[0], lockdet.HALF[0]]
    assert labels(lockdet.settings(125.0)) == [lockdet.TRAP[0], lockdet.CHGTOL[0], lockdet.GEAR[0], lockdet.HALF[0]]
    assert labels(lockdet.settings(25.0))[0] == lockdet.TRAP[0]
    assert "chgtol=1e-18" in lockdet.settings(-40.0)[0][1]


@pytest.mark.parametrize("temp", [None, float("nan")])
def test_settings_refuse_a_missing_temperature(temp):
    with pytest.raises(lockdet.BenchError):
        lockdet.settings(temp)


def test_temperature_is_the_override_else_the_corners():
    assert lockdet.temperature("tt", -40.0) == -40.0
    assert lockdet.temperature("ff") == -40.0
    assert lockdet.temperature("ss") == 125.0
    assert lockdet.temperature("tt") == 25.0


# lockdet.simulate, the simulator stood down: which decks go to run_first, and where

@pytest.fixture
def run_fake(monkeypatch):
    seen = {}

    def run_first(decks, folder, name, corner=None, cells=None):
        seen.update(labels=[label for label, _ in decks], bodies=[body for _, body in decks], folder=Path(folder),
                    name=name)
        return decks[-1][0], [label for label, _ in decks[:-1]]

    def read_raw(path):
        time = np.linspace(0.0, seen["stop"], 50)
        return {key: np.zeros(time.size) if key != "time" else time
                for key in ("time", "v(ref)", "v(fb)", "v(errup)", "v(errdn)")}

    monkeypatch.setattr(lockdet.spice, "run_first", run_first)
    monkeypatch.setattr(lockdet.spice, "read_raw", read_raw)
    monkeypatch.setattr(lockdet.pump, "_pump_bias", lambda *args: {"xcp.vbn": 0.3})
    monkeypatch.setattr(lockdet.pump, "RERUNS", [])
    seen["stop"] = lockdet.schedule([0, 10])[0][-1] + lockdet.PERIOD
    return seen


@pytest.mark.parametrize("corner, temp, first", [("tt", -40.0, lockdet.CHGTOL), ("ss", -40.0, lockdet.CHGTOL),
                                                 ("ff", None, lockdet.CHGTOL), ("tt", 125.0, lockdet.TRAP),
                                                 ("ss", None, lockdet.TRAP)])
def test_simulate_starts_at_the_temperatures_setting(run_fake, tmp_path, corner, temp, first):
    lockdet.simulate("case", [0, 10], tmp_path, corner, temp)
    assert run_fake["labels"][0] == first[0]
    assert run_fake["labels"][-1] == lockdet.HALF[0]
    # every setting runs at the bench's 2 ps step but the last, which runs at 1 ps
    steps = [re.search(r"^\.tran (\S+) ", body, re.MULTILINE).group(1) for body in run_fake["bodies"]]
    assert steps == ["2e-12"] * (len(steps) - 1) + ["1e-12"]
    assert (".options chgtol=1e-18" in run_fake["bodies"][0]) == (first is lockdet.CHGTOL)
    assert run_fake["folder"] == tmp_path
    # every setting that stopped is named as a rerun
    assert lockdet.pump.RERUNS == [f"case after {label}" for label in run_fake["labels"][:-1]]


def test_simulate_refuses_a_run_that_ends_early(run_fake, tmp_path):
    run_fake["stop"] /= 2
    with pytest.raises(lockdet.BenchError):
        lockdet.simulate("case", [0, 10], tmp_path, "tt", 125.0)


def source_edges(body, name):
    """(rise, fall) start times of a PWL source of the deck, from its 0-to-1 and 1-to-0 segments."""
    line = next(line for line in body.splitlines() if line.startswith(f"v{name} "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(at), value.startswith("{1")) for at, value in zip(words[::2], words[1::2])]
    rises = [a for (a, low), (_, high) in zip(points, points[1:]) if not low and high]
    falls = [a for (a, high), (_, low) in zip(points, points[1:]) if high and not low]
    return np.array(rises), np.array(falls)


def test_deck_runs_one_bench_cycle_a_phase_error_ref_high_half_of_it(run_fake, tmp_path):
    run_fake["stop"] = lockdet.schedule([0, 10, -100])[0][-1] + lockdet.PERIOD
    lockdet.simulate("case", [0, 10, -100], tmp_path, "tt", 125.0)
    body = run_fake["bodies"][0]
    rises, falls = source_edges(body, "ref")
    assert np.diff(rises) == pytest.approx([lockdet.PERIOD] * 3, abs=1e-15)
    assert falls - rises == pytest.approx([lockdet.PERIOD / 2 + lockdet.pump.EDGE] * 4, abs=1e-15)
    fb_rises, _ = source_edges(body, "fb")
    assert (fb_rises - rises) * 1e12 == pytest.approx([0, 0, 10, -100], abs=1e-3)
    # the run ends a whole cycle after the last edge, so the last reading is inside it
    assert f"{rises[-1] + lockdet.PERIOD:.6e}" in re.search(r"^\.tran .*$", body, re.MULTILINE).group(0)


def test_deck_writes_only_the_vectors_measured(run_fake, tmp_path):
    lockdet.simulate("case", [0, 10], tmp_path, "tt", -40.0)
    for body in run_fake["bodies"]:
        assert [line for line in body.splitlines() if line.startswith("write ")] == [
            "write case.raw v(ref) v(fb) v(errup) v(errdn)"]


def test_measure_window_uses_the_folder_given_else_the_benchs(monkeypatch, tmp_path):
    folders = []

    def fake(name, phases, folder, *args, **kwargs):
        folders.append(Path(folder))
        raise lockdet.BenchError("stop after the first run")
    monkeypatch.setattr(lockdet, "simulate", fake)
    with pytest.raises(lockdet.BenchError):
        lockdet.measure_window(corner="tt", temp=25.0, folder=tmp_path / "given")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(lockdet.BenchError):
        lockdet.measure_window(corner="tt", temp=25.0)
    assert folders == [tmp_path / "given", tmp_path / "run" / "lockdet"]


# the lean lock detector's schematic (DR-24): its ports in the symbol's order and its FinFET count

def devices(text):
    """(kind, attributes) of each FinFET instance of an xschem schematic."""
    found = []
    for line in text.splitlines():
        match = re.match(r"C \{([np])fet\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}$", line)
        if match:
            found.append((match.group(1), dict(re.findall(r"(\w+)=(\S+)", match.group(2)))))
    return found


def ports(text):
    return [re.search(r"lab=(\S+)\}", line).group(1) for line in text.splitlines()
            if re.match(r"C \{i?o?pin\.sym\}|C \{iopin\.sym\}", line)]


def test_lock_detector_keeps_its_ports_in_order():
    assert ports(SCHEMATIC.read_text()) == PORTS


def test_lock_detector_is_lean():
    found = devices(SCHEMATIC.read_text())
    assert 0 < len(found) <= 60
    assert all(int(attributes["nfin"]) >= 1 for _, attributes in found)


def test_device_reader_counts_each_kind_and_refuses_other_symbols():
    text = ("C {nfet.sym} 0 40 0 0 {name=N1 model=nmos_slvt l=20n nfin=1}\n"
            "C {pfet.sym} 0 40 0 0 {name=P1 model=pmos_slvt l=20n nfin=2}\n"
            "C {lab_pin.sym} 20 10 0 0 {name=l1 lab=VDDL}\n"
            "C {cap.sym} 0 0 0 0 {name=C1 value=1f}\n")
    assert [(kind, attributes["nfin"]) for kind, attributes in devices(text)] == [("n", "1"), ("p", "2")]
    assert ports("C {ipin.sym} -400 0 0 0 {name=p1 lab=REF}\nC {opin.sym} -400 40 0 0 {name=p2 lab=ERRUP}\n"
                 "C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}\n") == ["REF", "ERRUP", "VSS"]
