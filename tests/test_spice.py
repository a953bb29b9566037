import numpy as np
import pytest

from zebra import measure, spice
from zebra.spice import SimulationError

TAU = 100e-12
VDD = 0.70


# raw files

def test_binary_transient_holds_the_rc_step(rc_folder):
    vectors = spice.read_raw(rc_folder / "tran.raw")
    assert set(vectors) == {"time", "v(in)", "v(out)", "i(v1)"}
    time = vectors["time"]
    assert time[0] < 1e-13 and time[-1] == pytest.approx(2e-9) and np.all(np.diff(time) > 0)
    assert vectors["v(in)"] == pytest.approx(np.full(time.size, VDD))
    assert vectors["v(out)"] == pytest.approx(VDD * (1 - np.exp(-time / TAU)), abs=2e-3)
    assert np.interp(TAU, time, vectors["v(out)"]) == pytest.approx(VDD * (1 - np.exp(-1)), abs=1e-3)


def test_ascii_transient_matches_binary(rc_folder):
    binary = spice.read_raw(rc_folder / "tran.raw")
    ascii = spice.read_raw(rc_folder / "tran_ascii.raw")
    assert set(ascii) == set(binary)
    for name in binary:
        assert ascii[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("name", ["ac.raw", "ac_ascii.raw"])
def test_complex_ac_holds_the_rc_pole(rc_folder, name):
    vectors = spice.read_raw(rc_folder / name)
    frequency, response = vectors["frequency"], vectors["v(out)"]
    assert frequency.size == 16 and frequency.real == pytest.approx(np.logspace(8, 11, 16))
    expected = 1 / (1 + 2j * np.pi * frequency.real * TAU)
    assert np.abs(response) == pytest.approx(np.abs(expected), rel=1e-6)
    assert np.angle(response) == pytest.approx(np.angle(expected), abs=1e-6)


def test_source_current_gives_the_energy_of_charging(rc_folder):
    vectors = spice.read_raw(rc_folder / "tran.raw")
    time, output = vectors["time"], vectors["v(out)"]
    power = measure.average_power(time, vectors["i(v1)"], VDD, time[0], time[-1])
    assert power == pytest.approx(VDD * 100e-15 * (output[-1] - output[0]) / (time[-1] - time[0]), rel=1e-4)


def cut(source, target, keep):
    data = source.read_bytes()
    target.write_bytes(data[:keep(data)])
    return target


@pytest.mark.parametrize("name, keep", [
    ("tran.raw", lambda data: 0),
    ("tran.raw", lambda data: len(data) - 4 * 8 - 3),
    ("tran.raw", lambda data: data.index(b"Binary:") + 1000),
    ("tran.raw", lambda data: data.index(b"v(out)")),
    ("tran_ascii.raw", lambda data: len(data) // 2),
    ("tran_ascii.raw", lambda data: len(data) - 10),
    ("tran_ascii.raw", lambda data: data.index(b"Values:")),
    ("ac.raw", lambda data: len(data) - 8),
])
def test_read_raw_refuses_empty_or_truncated_files(rc_folder, tmp_path, name, keep):
    with pytest.raises(SimulationError):
        spice.read_raw(cut(rc_folder / name, tmp_path / name, keep))


def test_read_raw_refuses_missing_or_garbled_files(rc_folder, tmp_path):
    with pytest.raises(SimulationError):
        spice.read_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("this is not a raw file\n")
    with pytest.raises(SimulationError):
        spice.read_raw(tmp_path / "text.raw")
    text = (rc_folder / "tran_ascii.raw").read_text().replace("\t7.", "\tx.", 1)
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(SimulationError):
        spice.read_raw(tmp_path / "garbled.raw")


# the runner

def test_run_puts_the_corner_in_the_header(outside_signoff, tmp_path):
    body = """
V1 in 0 dc {vdd}
R1 in out {1k*rfac}
C1 out 0 {100f*cfac}
.ic v(out)=0
.include "@ROOT@/signoff/params.spice"
.control
tran 1p 1n uic
write ss.raw v(out)
echo zebra_run_complete
.endc
"""
    log = spice.run(body, tmp_path, "ss", "ss", cells=[])
    assert "TEMP = 125.000000" in log
    assert f'.include "{spice.ROOT}/signoff/params.spice"' in (tmp_path / "ss.sp").read_text()
    vectors = spice.read_raw(tmp_path / "ss.raw")
    tau = 1.2 * 1.2 * TAU
    assert np.interp(tau, vectors["time"], vectors["v(out)"]) == pytest.approx(0.665 * (1 - np.exp(-1)), abs=1e-3)


def test_a_temp_line_in_the_body_overrides_the_corner(outside_signoff, tmp_path):
    body = """
.temp -40
V1 in 0 dc 1
R1 in 0 1k
.control
op
echo zebra_run_complete
.endc
"""
    assert "TEMP = -40.000000" in spice.run(body, tmp_path, "cold", "ss", cells=[])


RUN_TAIL = """
.control
op
write out.raw v(out)
echo zebra_run_complete
.endc
"""


@pytest.mark.parametrize("name, body", [
    ("early_stop", "V1 in 0 dc 0.7\nR1 in out 1k\nR2 out 0 1k\n" + RUN_TAIL.replace("write", "quit\nwrite")),
    ("missing_include", '.include "/nonexistent/cell.spice"\nV1 in 0 dc 0.7\nR1 in out 1k\nR2 out 0 1k\n' + RUN_TAIL),
    ("ignored_device", "V1 in 0 dc 0.7\nR1 in out\nR2 out 0 1k\n" + RUN_TAIL),
    ("absent_vector", "V1 in 0 dc 0.7\nR1 in out 1k\nR2 out 0 1k\n" + RUN_TAIL.replace("v(out)", "v(nowhere)")),
    ("unknown_cell", "V1 in 0 dc 0.7\nX1 in out nocell\nR2 out 0 1k\n" + RUN_TAIL),
])
def test_run_refuses_a_deck_that_stops_or_fails(outside_signoff, tmp_path, name, body):
    with pytest.raises(SimulationError):
        spice.run(body, tmp_path, name, cells=[])
    assert (tmp_path / f"{name}.log").exists()


def test_run_returns_a_completed_log(outside_signoff, tmp_path):
    log = spice.run("V1 in 0 dc 0.7\nR1 in out 1k\nR2 out 0 1k\n" + RUN_TAIL, tmp_path, "divider", cells=[])
    assert spice.DONE in log.splitlines()
    assert spice.read_raw(tmp_path / "out.raw")["v(out)"] == pytest.approx([0.35])


# corners and includes

def test_corner_values(outside_signoff, monkeypatch):
    assert spice.corner_value("vdd") == pytest.approx(0.70)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert (spice.corner_value("vdd"), spice.corner_value("temp")) == pytest.approx((0.665, 125))
    assert (spice.corner_value("rfac"), spice.corner_value("cfac")) == pytest.approx((1.2, 1.2))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert (spice.corner_value("temp"), spice.corner_value("rfac")) == pytest.approx((-40, 0.8))
    monkeypatch.setenv("SIGNOFF_VDD", "0.6")
    assert spice.corner_value("vdd") == pytest.approx(0.6)
    with pytest.raises(SimulationError):
        spice.corner_value("nokit")
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(SimulationError):
        spice.corner_value("temp")


def test_signoff_header_and_netlist_replace_the_local_ones(outside_signoff, monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* signoff header\n")
    (tmp_path / "netlist.spice").write_text("* signoff netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    assert spice.header_text() == "* signoff header\n"
    assert spice.netlist_text(["nocell"]) == "* signoff netlist\n"


def test_netlists_named_or_none(outside_signoff):
    assert spice.netlist_text([]) == ""
    with pytest.raises(SimulationError):
        spice.netlist_text(["nocell"])


# the first deck that goes through, of several settings

def fake_runs(monkeypatch, outcomes):
    """spice.run replaced: each call takes the next outcome (None goes through, else the error's text)."""
    calls = []

    def fake(body, folder, name, corner=None, cells=None):
        calls.append(body)
        outcome = outcomes[len(calls) - 1]
        if outcome is not None:
            raise spice.SimulationError(outcome)
        return "zebra_run_complete"
    monkeypatch.setattr(spice, "run", fake)
    return calls


def test_run_first_goes_on_after_a_stop_too_small(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["ngspice reported 'Timestep too small' on x.sp", None, None])
    label, stopped = spice.run_first([("trap", "A"), ("gear", "B"), ("euler", "C")], tmp_path, "x")
    assert (label, stopped, calls) == ("gear", ["trap"], ["A", "B"])


def test_run_first_reads_the_stop_from_the_log(monkeypatch, tmp_path):
    (tmp_path / "x.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    calls = fake_runs(monkeypatch, ["ngspice exited 1 on x.sp; see x.log", None])
    assert spice.run_first([("trap", "A"), ("gear", "B")], tmp_path, "x") == ("gear", ["trap"])
    assert calls == ["A", "B"]


def test_run_first_raises_another_failure_or_the_last_stop(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["ngspice reported 'Error: unknown model' on x.sp", None])
    with pytest.raises(spice.SimulationError):
        spice.run_first([("trap", "A"), ("gear", "B")], tmp_path, "x")
    assert calls == ["A"]
    calls = fake_runs(monkeypatch, ["timestep too small", "timestep too small"])
    with pytest.raises(spice.SimulationError):
        spice.run_first([("trap", "A"), ("gear", "B")], tmp_path, "x")
    assert calls == ["A", "B"]
    with pytest.raises(spice.SimulationError):
        spice.run_first([], tmp_path, "x")


@pytest.mark.parametrize("text, value", [("1.5k", 1.5e3), ("150meg", 150e6), ("2.8p", 2.8e-12), ("1e-5", 1e-5),
                                         ("3M", 3e-3), ("-4u", -4e-6)])
def test_a_spice_number_reads_its_suffix(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k", "1.5x", "1e-5 2", "abc"])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        spice.number(text)
