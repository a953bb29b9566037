"""Known-answer tests of the detector enable check and the lock-window bench's measurements (no ngspice)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lockdet  # noqa: E402
import pump  # noqa: E402

PS = 1e-12
NS = 1e-9
RAIL = 0.7


def grid(stop, step=1 * PS):
    return np.arange(0.0, stop + step / 2, step)


def wave(time, rises, falls, high=RAIL, edge=20 * PS, start_high=False):
    """Piecewise-linear logic wave whose edges cross mid-swing at the given times."""
    events = sorted([(at, True) for at in rises] + [(at, False) for at in falls])
    points_t, points_v = [time[0]], [high if start_high else 0.0]
    for at, rising in events:
        points_t += [at - edge / 2, at + edge / 2]
        points_v += [0.0, high] if rising else [high, 0.0]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


# pump.enable_check

def enable_run(up_early=0.0, up_widths=(1.05 * NS, 1.05 * NS), upb_dip=0.0):
    """What the detector gives in the enable run: idle until ENABLE_AT, then one UP pulse a REF edge."""
    time = grid(14.5 * NS, 2 * PS)
    ref = [0.5 * NS + k * pump.PERIOD for k in range(4)]
    enabled = [at for at in ref if at > pump.ENABLE_AT]
    up = wave(time, enabled, [at + width for at, width in zip(enabled, up_widths)])
    up += up_early * (time < pump.ENABLE_AT)
    upb = RAIL - up - upb_dip * (time < pump.ENABLE_AT)
    idle = np.zeros(time.size)
    return {"time": time, "v(up)": up, "v(upb)": upb, "v(dn)": idle, "v(dnb)": np.full(time.size, RAIL),
            "i(vctrl)": np.zeros(time.size)}


@pytest.fixture
def enable_fake(monkeypatch):
    runs = []
    monkeypatch.setattr(pump, "_simulate", lambda *args, **kwargs: runs[-1])
    monkeypatch.setattr(pump, "supply", lambda corner=None, vdd=None: RAIL)
    return runs


def test_enable_check_reads_an_idle_then_working_detector(enable_fake):
    enable_fake.append(enable_run())
    figures = pump.enable_check()
    assert figures["up"] == pytest.approx(0.0, abs=1e-12)
    assert figures["upb"] == pytest.approx(RAIL, abs=1e-12)
    assert figures["up_widths"] == pytest.approx([1.05 * NS, 1.05 * NS], abs=0.01 * PS)


@pytest.mark.parametrize("fault", [dict(up_early=0.2), dict(upb_dip=0.2), dict(up_widths=(2.0 * NS, 1.05 * NS)),
                                   dict(up_widths=(0.5 * NS, 1.05 * NS))])
def test_enable_check_refuses_a_detector_not_held_or_not_working(enable_fake, fault):
    enable_fake.append(enable_run(**fault))
    with pytest.raises(pump.BenchError):
        pump.enable_check()


def test_enable_check_refuses_a_missing_pulse(enable_fake):
    run = enable_run()
    run["v(up)"] = np.zeros(run["time"].size)
    enable_fake.append(run)
    with pytest.raises(pump.BenchError):
        pump.enable_check()


def test_enable_check_refuses_nan(enable_fake):
    run = enable_run()
    run["v(dn)"][100] = np.nan
    enable_fake.append(run)
    with pytest.raises(pump.BenchError):
        pump.enable_check()


# lockdet.window_edge

def test_window_edge_is_the_midpoint_of_the_last_clear_and_first_set():
    assert lockdet.window_edge([20, 30, 40, 50, 60, 70], [0, 0, 0, 1, 1, 1]) == pytest.approx(45)
    # unsorted, negative errors taken in magnitude
    assert lockdet.window_edge([-70, -20, -60, -30, -50, -40], [1, 0, 1, 0, 0, 0]) == pytest.approx(55)


@pytest.mark.parametrize("phases, setting", [
    ([20, 30, 40], [1, 1, 1]),
    ([20, 30, 40], [0, 0, 0]),
    ([20, 30, 40, 50], [0, 1, 0, 1]),
    ([20, 30, 40], [1, 0, 0]),
    ([20], [0]),
    ([20, 30], [0]),
    ([20, np.nan, 40], [0, 0, 1]),
])
def test_window_edge_refuses_a_flag_that_is_not_one_clean_step(phases, setting):
    with pytest.raises(lockdet.BenchError):
        lockdet.window_edge(phases, setting)


# lockdet.flags and output_timing

def flag_run(errup_cycles=(), errdn_cycles=(), delay=150 * PS, cycles=4, middle=None):
    """REF at 0.5 ns + k*4 ns and FB with it; each listed cycle (1 = the first after the warm-up) sets its flag
    delay after the edge, and the flag holds until the next cycle's edge plus delay."""
    time = grid((cycles + 2) * 4 * NS, 2 * PS)
    ref = [0.5 * NS + k * 4 * NS for k in range(cycles + 2)]
    data = {"time": time, "v(ref)": wave(time, ref, [at + 2 * NS for at in ref]),
            "v(fb)": wave(time, ref, [at + 2 * NS for at in ref])}
    for key, chosen in (("errup", errup_cycles), ("errdn", errdn_cycles)):
        rises = [ref[k] + delay for k in chosen if k - 1 not in chosen]
        falls = [ref[k + 1] + delay for k in chosen if k + 1 not in chosen]
        data[f"v({key})"] = wave(time, rises, falls)
    if middle is not None:
        data["v(errup)"][middle] = RAIL / 2
    return data


def test_flags_read_at_refs_falling_edge():
    read = lockdet.flags(flag_run(errup_cycles=(2,), errdn_cycles=(3, 4)), RAIL, 4)
    assert list(read["errup"]) == [False, True, False, False]
    assert list(read["errdn"]) == [False, False, True, True]


def test_flags_refuse_a_flag_between_the_rails_or_too_few_cycles():
    run = flag_run(errup_cycles=(2,))
    falls = 0.5 * NS + 2 * NS + 4 * NS
    run["v(errup)"][np.abs(run["time"] - falls) < 50 * PS] = RAIL / 2
    with pytest.raises(lockdet.BenchError):
        lockdet.flags(run, RAIL, 4)
    with pytest.raises(lockdet.BenchError):
        lockdet.flags(flag_run(), RAIL, 8)


def test_output_timing_is_latest_and_earliest_change_after_the_edge():
    late, early = lockdet.output_timing(flag_run(errup_cycles=(2,), errdn_cycles=(3,), delay=150 * PS), RAIL)
    assert late == pytest.approx(150 * PS, abs=0.1 * PS)
    assert early == pytest.approx(150 * PS, abs=0.1 * PS)
    run = flag_run(errup_cycles=(2,), delay=150 * PS)
    run["v(errdn)"] = flag_run(errup_cycles=(3,), delay=210 * PS)["v(errup)"]
    late, early = lockdet.output_timing(run, RAIL)
    assert (late, early) == pytest.approx((210 * PS, 150 * PS), abs=0.1 * PS)
    run["v(errdn)"], run["v(errup)"] = run["v(errup)"], run["v(errdn)"]
    assert lockdet.output_timing(run, RAIL) == pytest.approx((210 * PS, 150 * PS), abs=0.1 * PS)


def test_output_timing_refuses_flags_that_never_change():
    with pytest.raises(lockdet.BenchError):
        lockdet.output_timing(flag_run(), RAIL)


def test_schedule_puts_fb_after_ref_by_the_phase_error():
    ref, fb = lockdet.schedule([10, -100])
    assert np.array(fb) - np.array(ref) == pytest.approx([0, 10 * PS, -100 * PS], abs=1e-18)
    assert np.diff(ref) == pytest.approx([lockdet.PERIOD, lockdet.PERIOD])


# reference_loop.py: the transistor detector in the behavioural loop

def test_reference_deck_takes_the_transistor_detector_with_its_enable():
    import reference_loop
    text, cells = reference_loop.deck_text(["pfd"])
    assert "xpfd REF FB CP_EN UP UPB DN DNB VDDL 0 pfd\n" in text
    assert cells == ["pfd"]
    behavioural, _ = reference_loop.deck_text()
    assert "xpfd REF FB CP_EN UP UPB DN DNB VDDL 0 pfd_ref\n" in behavioural


def test_reference_deck_forces_no_detector_node():
    import reference_loop
    text, _ = reference_loop.deck_text()
    forced = [line for line in text.splitlines() if line.lower().startswith(".ic") and "xpfd" in line.lower()]
    assert forced == []
    assert any(line.startswith("ven ") for line in text.splitlines())


def test_reference_deck_refuses_an_unknown_block():
    import reference_loop
    with pytest.raises(ValueError):
        reference_loop.deck_text(["lockdet"])


# lf_preset.preset_alone

def test_preset_alone_is_the_last_vtune(monkeypatch, tmp_path):
    import lf_preset
    monkeypatch.setattr(lf_preset.spice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(lf_preset.spice, "read_raw", lambda path: {"v(vtune)": np.linspace(0.0, 0.33, 50)})
    assert lf_preset.preset_alone() == pytest.approx(0.33)
    monkeypatch.setattr(lf_preset.spice, "read_raw", lambda path: {"v(vtune)": np.array([0.1, np.nan] * 10)})
    with pytest.raises(lf_preset.measure.MeasurementError):
        lf_preset.preset_alone()


def test_preset_alone_goes_on_to_gear_after_a_stop(monkeypatch, tmp_path):
    import lf_preset
    decks = []

    def run(body, folder, name, corner=None, cells=None):
        decks.append(body)
        if "method=trap" in body:
            raise lf_preset.spice.SimulationError("ngspice reported 'Timestep too small' on lf_alone.sp")
        return ""
    monkeypatch.setattr(lf_preset.spice, "run", run)
    monkeypatch.setattr(lf_preset.spice, "read_raw", lambda path: {"v(vtune)": np.linspace(0.0, 0.33, 50)})
    assert lf_preset.preset_alone(folder=tmp_path) == pytest.approx(0.33)
    assert ["option method=trap" in deck for deck in decks] == [True, False]
    assert "option method=gear" in decks[1] and "tran 0.2n 2e-06 0 1n" in decks[1]
    # any other failure is not a stop, and is not run again
    decks.clear()

    def fails(body, folder, name, corner=None, cells=None):
        decks.append(body)
        raise lf_preset.spice.SimulationError("ngspice exited 1 on lf_alone.sp")
    monkeypatch.setattr(lf_preset.spice, "run", fails)
    with pytest.raises(lf_preset.spice.SimulationError):
        lf_preset.preset_alone(folder=tmp_path)
    assert len(decks) == 1


# lockdet.measure_window, the simulator stood down

def window_run(phases, up_edge, dn_edge, delay=150 * PS, swapped=False):
    """The waves of one lockdet run whose ERRUP sets above up_edge (ps, REF leading) and ERRDN above dn_edge."""
    ref, fb = lockdet.schedule(phases)
    ref, fb = ref + [ref[-1] + lockdet.PERIOD], fb + [fb[-1] + lockdet.PERIOD]
    time = grid(ref[-1] + lockdet.PERIOD, 2 * PS)
    data = {"time": time, "v(ref)": wave(time, ref, [at + lockdet.PERIOD / 2 for at in ref]),
            "v(fb)": wave(time, fb, [at + lockdet.PERIOD / 2 for at in fb])}
    errors = [0.0] + list(phases) + [0.0]
    for key, clock, test in (("errup", ref, lambda p: p > up_edge), ("errdn", fb, lambda p: -p > dn_edge)):
        state = [bool(test(-p if swapped else p)) for p in errors]
        rises = [clock[k] + delay for k in range(len(state)) if state[k] and (k == 0 or not state[k - 1])]
        falls = [clock[k] + delay for k in range(1, len(state)) if state[k - 1] and not state[k]]
        data[f"v({key})"] = wave(time, rises, falls)
    return data


@pytest.fixture
def window_fake(monkeypatch):
    edges = {}

    def fake(name, phases, *args, **kwargs):
        return window_run(phases, edges["up"], edges["dn"], swapped=edges.get("swapped", False))
    monkeypatch.setattr(lockdet, "simulate", fake)
    monkeypatch.setattr(lockdet.pump, "supply", lambda corner=None, vdd=None: RAIL)
    return edges


@pytest.mark.parametrize("up, dn", [(57.3, 71.0), (71.0, 57.3)])
def test_measure_window_finds_each_edge_to_a_fine_step(window_fake, up, dn):
    window_fake.update(up=up, dn=dn)
    figures = lockdet.measure_window(corner="tt", temp=25.0)
    assert figures["window_up_ps"] == pytest.approx(up, abs=lockdet.FINE_STEP_PS / 2 + 1e-9)
    assert figures["window_dn_ps"] == pytest.approx(dn, abs=lockdet.FINE_STEP_PS / 2 + 1e-9)
    assert figures["flag_valid_after_edge_ps"] == pytest.approx(150, abs=0.1)


@pytest.mark.parametrize("edges", [dict(up=57.3, dn=71.0, swapped=True), dict(up=5.0, dn=60.0),
                                   dict(up=60.0, dn=120.0)])
def test_measure_window_refuses_swapped_flags_or_a_fixed_case_missed(window_fake, edges):
    window_fake.update(edges)
    with pytest.raises(lockdet.BenchError):
        lockdet.measure_window(corner="tt", temp=25.0)


# pump._simulate, the simulator stood down: a run stopped with its time step too small is tried again at
# the same step with chgtol 1e-18 C, then at half the step; any other failure, or a third stop, raises

@pytest.fixture
def pump_fake(monkeypatch):
    seen = dict(bodies=[], stops=[])

    def run(body, folder, name, corner=None, cells=None):
        seen["bodies"].append(body)
        if len(seen["bodies"]) <= seen["stops"].count(True) and seen["stops"][len(seen["bodies"]) - 1]:
            raise pump.spice.SimulationError(seen.get("error", "ngspice reported 'timestep too small'"))
        return ""

    def read_raw(path):
        time = np.linspace(0.0, seen["stop"], 50)
        return {key: np.zeros(time.size) if key != "time" else time
                for key in ("time", "v(cp_en)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vctrl)", "i(vddl)")}

    monkeypatch.setattr(pump.spice, "run", run)
    monkeypatch.setattr(pump.spice, "read_raw", read_raw)
    monkeypatch.setattr(pump, "_pump_bias", lambda *args: {"xcp.vbn": 0.3})
    monkeypatch.setattr(pump, "RERUNS", [])
    seen["stop"] = 5 * NS
    return seen


def _pump_run(tmp_path):
    return pump._simulate("case", [1 * NS], [1 * NS], 5 * NS, 0.35, 2 * PS, "ff", None, None, tmp_path)


def _steps(body):
    return body.split(".tran ")[1].split()[0]


@pytest.mark.parametrize("stops, runs, reruns", [([], 1, []), ([True], 2, ["case at chgtol 1e-18 C"]),
                                                 ([True, True], 3, ["case at chgtol 1e-18 C", "case at half step"])])
def test_pump_run_retries_at_chgtol_then_at_half_the_step(pump_fake, tmp_path, stops, runs, reruns):
    pump_fake["stops"] = stops
    _pump_run(tmp_path)
    bodies = pump_fake["bodies"]
    assert len(bodies) == runs and pump.RERUNS == reruns
    assert [".options chgtol=1e-18" in body for body in bodies] == [False, True, False][:runs]
    assert [_steps(body) for body in bodies] == ["2e-12", "2e-12", "1e-12"][:runs]


def test_pump_run_raises_on_a_third_stop_or_another_failure(pump_fake, tmp_path):
    pump_fake["stops"] = [True, True, True]
    with pytest.raises(pump.spice.SimulationError):
        _pump_run(tmp_path)
    assert len(pump_fake["bodies"]) == 3
    pump_fake.update(bodies=[], stops=[True], error="ngspice exited 1")
    pump.RERUNS.clear()
    with pytest.raises(pump.spice.SimulationError):
        _pump_run(tmp_path)
    assert len(pump_fake["bodies"]) == 1 and pump.RERUNS == []
