"""Known answers for the jitter integration through the loop's transfers (no ngspice)."""
import math
import sys
from pathlib import Path

from dataclasses import replace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebra import floquet, jitter  # noqa: E402
from zebra import loop as model  # noqa: E402

F_OUT = 4e9


def loop_at(fc):
    return model.design(kvco=2.5e9, icp=100e-6, fc=fc)


def free_loop():
    """The loop's gain cut 10^10 times: its crossover falls to tens of hertz, so the band sees the ring free."""
    return replace(loop_at(3.8e6), kvco=0.25)


def test_flat_psd_integrates_to_its_width():
    f = jitter.grid()
    assert jitter.rms(f, np.full(f.size, 1e-30)) == pytest.approx(math.sqrt(1e-30 * (100e6 - 100e3)), rel=1e-3, abs=0)


def test_free_running_ring_white_line():
    # a loop a thousand times below the band leaves the ring free: (2c/4 pi^2)(1/f1 - 1/f2)
    f = jitter.grid(points=2000)
    c = 1e-19
    found = jitter.rms(f, jitter.ring_white(free_loop(), c, f))
    expected = math.sqrt(2 * c / (4 * math.pi ** 2) * (1 / 100e3 - 1 / 100e6))
    assert found == pytest.approx(expected, rel=2e-3, abs=0)
    doubled = jitter.rms(f, jitter.ring_white(free_loop(), 2 * c, f))
    assert doubled / found == pytest.approx(math.sqrt(2), rel=1e-9, abs=0)


def test_ring_line_agrees_with_the_phase_noise():
    # S_alpha = 2 L(f) / (2 pi f0)^2 for the free-running ring, flicker included
    f = np.array([1e6, 1e7])
    c, flicker = 1e-19, 3e-12
    free = free_loop()
    psd = jitter.ring_white(free, c, f) + jitter.ring_flicker(free, flicker, f)
    noise = floquet.phase_noise(c, flicker, 1 / F_OUT, f)
    assert psd == pytest.approx(2 * noise / (2 * math.pi * F_OUT) ** 2, rel=1e-3, abs=0)


def test_the_loop_high_passes_the_ring():
    loop = loop_at(3.8e6)
    f = jitter.grid()
    free = jitter.rms(f, jitter.ring_white(free_loop(), 1e-19, f))
    locked = jitter.rms(f, jitter.ring_white(loop, 1e-19, f))
    assert locked < 0.5 * free
    assert jitter.vco_transfer(loop, 1e3) < 1e-4
    assert jitter.vco_transfer(loop, 1e9) == pytest.approx(1, abs=0.02)


def test_pump_noise_inside_the_loop_is_reference_noise():
    # well inside the loop the pump's noise current is input phase noise: alpha = i Tref / Icp
    loop = loop_at(3.8e6)
    current = 1e-22
    found = jitter.pump_noise(loop, current, np.array([1e3]))[0]
    assert found == pytest.approx(current * (4e-9 / 100e-6) ** 2, rel=0.01, abs=0)


def test_vring_noise_outside_the_loop():
    loop = free_loop()
    f = np.array([10e6])
    found = jitter.vring_noise(loop, 10e9, 1e-17, f)[0]
    assert found == pytest.approx(100e18 * 1e-17 / (2 * math.pi * 10e6 * F_OUT) ** 2, rel=1e-3, abs=0)


def test_vtune_noise_takes_the_loop_gain_and_regulator():
    loop = free_loop()
    f = np.array([1e6])
    found = jitter.vtune_noise(loop, 1e-17, f)[0]
    regulator = 1 / (1 + (1e6 / loop.regulator_pole) ** 2)
    assert found == pytest.approx(0.25 ** 2 * regulator * 1e-17 / (2 * math.pi * 1e6 * F_OUT) ** 2, rel=1e-3, abs=0)


def test_feedback_edges_are_low_passed():
    loop = loop_at(3.8e6)
    assert jitter.feedback_edges(loop, 1e-30, np.array([1e3]))[0] == pytest.approx(1e-30, rel=1e-3, abs=0)
    assert jitter.feedback_edges(loop, 1e-30, np.array([100e6]))[0] < 1e-32


def test_spectrum_interpolates_log_log():
    f = np.array([1e3, 1e6, 1e9])
    values = 1e-16 / f
    assert jitter.spectrum(f, values, np.array([1e4]))[0] == pytest.approx(1e-20, rel=1e-9, abs=0)


def test_garbled_spectra_fail():
    f = np.array([1e3, 1e6, 1e9])
    with pytest.raises(jitter.JitterError):
        jitter.spectrum(f[::-1], np.ones(3), np.array([1e4]))
    with pytest.raises(jitter.JitterError):
        jitter.spectrum(f, np.array([1.0, np.nan, 1.0]), np.array([1e4]))
    with pytest.raises(jitter.JitterError):
        jitter.spectrum(f, np.array([1.0, -1.0, 1.0]), np.array([1e4]))
    with pytest.raises(jitter.JitterError):
        jitter.spectrum(f, np.ones(3), np.array([1e10]))
    with pytest.raises(jitter.JitterError):
        jitter.spectrum(f, np.ones(2), np.array([1e4]))


def test_lines_combine_by_root_sum_square():
    assert jitter.combine({"a": 3e-12, "b": 4e-12}) == pytest.approx(5e-12, rel=1e-9, abs=0)
    with pytest.raises(jitter.JitterError):
        jitter.combine({})
    with pytest.raises(jitter.JitterError):
        jitter.combine({"a": float("nan")})
    with pytest.raises(jitter.JitterError):
        jitter.ring_white(free_loop(), -1e-19, np.array([1e6]))


def test_edge_noise_spreads_the_variance_to_half_the_rate():
    f = jitter.grid(band=(1e3, 125e6))
    found = jitter.rms(f, jitter.edge_noise(1e-26, 0.0, 4e-9, f))
    # all of the variance lies below half of 250 MHz
    assert found == pytest.approx(1e-13 * math.sqrt(1 - 1e3 / 125e6), rel=1e-3, abs=0)
    assert jitter.edge_noise(0.0, 2e-30, 250e-12, np.array([1e6]))[0] == pytest.approx(2e-36, rel=1e-9, abs=0)
    with pytest.raises(jitter.JitterError):
        jitter.edge_noise(-1e-26, 0.0, 4e-9, f)


# the budget bench's own measurements

sys.path.insert(0, str(ROOT / "benches"))
import jitter as bench  # noqa: E402

LOCK = {"lock_band": 6, "vtune_lock_v": 0.39, "vring_lock_v": 0.52, "ring_current_ma": 0.32,
        "dfdvring_ghz_per_v": 8.5}


def test_ring_stand_in_draws_the_ring_current_with_its_slope():
    # I = C f V: dI/dV = I/V + I/f dF/dV
    slope = bench.ring_current_slope(LOCK)
    assert slope == pytest.approx(0.32e-3 / 0.52 + 0.32e-3 / 4e9 * 8.5e9, rel=1e-9, abs=0)
    text = bench.ring_load(LOCK)
    offset = float(text.split("vring_standin ring_standin 0 ")[1].split()[0])
    resistance = float(text.split("rring_standin vring ring_standin ")[1].split()[0])
    assert (0.52 - offset) / resistance == pytest.approx(0.32e-3, rel=1e-4, abs=0)
    assert "noisy=0" in text and "stand-in" in text


def test_device_spectra_add_up_or_fail():
    data = {"frequency": np.array([1e5, 1e6]), "onoise_a": np.array([3e-9, 3e-9]),
            "onoise_a_id": np.array([3e-9, 3e-9]), "onoise_b": np.array([4e-9, 4e-9]),
            "onoise_spectrum": np.array([5e-9, 5e-9])}
    frequency, spectra = bench.device_spectra(data)
    assert spectra["a"] == pytest.approx([9e-18, 9e-18], rel=1e-9, abs=0)
    assert set(spectra) == {"a", "b"}
    with pytest.raises(bench.JitterBenchError):
        bench.device_spectra(dict(data, onoise_spectrum=np.array([5e-9, 10e-9])))
    with pytest.raises(bench.JitterBenchError):
        bench.device_spectra({key: value for key, value in data.items() if key != "frequency"})


def test_every_device_falls_in_one_group():
    spectra = {"n.xreg.npo": np.array([1.0]), "n.xbias.nn1": np.array([2.0]), "r.xreg.rnb": np.array([4.0])}
    sums = bench.grouped(spectra, {"regulator": r"\.xreg\.", "bias": r"\.xbias\."})
    assert sums["regulator"] == pytest.approx([5.0], rel=1e-9, abs=0)
    assert sums["bias"] == pytest.approx([2.0], rel=1e-9, abs=0)
    with pytest.raises(bench.JitterBenchError):
        bench.grouped(spectra, {"regulator": r"\.xreg\."})
    with pytest.raises(bench.JitterBenchError):
        bench.grouped(spectra, {"all": r"\.", "regulator": r"\.xreg\.", "bias": r"\.xbias\."})


def test_budget_lines_are_printed_as_estimates(capsys):
    figures = {"corner": "ss", "total": 3e-12, "lines": {key: 1e-12 for key in bench.SHARES}, "c": 4e-16,
               "flicker": 2e-9, "flicker_bound": 3e-9, "flicker_bound_line": 2e-12, "period": 250e-12,
               "ring_groups": {"ring stages": (4e-16, 0.0)}, "flicker_groups": {"ring stages": 2e-9},
               "edges": {"output buffer": 1e-26}, "moving": 0.01, "duty": 0.014, "cpu_s": 100.0}
    bench.print_budget(figures)
    lines = capsys.readouterr().out.splitlines()
    figures_printed = [line for line in lines if not line.startswith("#")]
    assert "jitter_rms_ps = 3.000" in figures_printed
    assert "jitter_ring_white_ps = 1.000" in figures_printed
    assert any(line.startswith("diffusion_c = 4.0000e-16") for line in figures_printed)
    for index, line in enumerate(lines):
        if line.startswith("jitter_"):
            assert "estimate from simulated sensitivities and device noise" in lines[index - 1]


def test_ring_kick_is_one_percent_of_a_node_swing():
    # 0.32 mA at 4 GHz is 80 fC a period over eight nodes
    assert bench.ring_charge(LOCK) == pytest.approx(0.01 * 0.32e-3 / (8 * 4e9), rel=1e-9, abs=0)


PARAMS = {"i_up": 89e-6, "i_dn": 88.8e-6, "r1": 1228.8, "c1": 209.5e-12, "c2": 5.376e-12, "r3": 1634.4,
          "c3": 1.788e-12, "kvco": 3.63e9, "divider_delay": 65.7e-12, "regulator_pole": 251.7e6,
          "reset_pulse": 60.7e-12}


def test_block_figures_are_read_from_their_file(tmp_path):
    import json
    path = tmp_path / "block_figures.json"
    path.write_text(json.dumps({"lock": dict(LOCK, kvco_ghz_per_v=3.6, extrapolated=False), "params": PARAMS}))
    lock, params = bench.read_block_figures(path)
    assert lock["vring_lock_v"] == 0.52 and params["r1"] == 1228.8
    with pytest.raises(bench.JitterBenchError):
        bench.read_block_figures(tmp_path / "absent.json")
    for broken in ({"lock": LOCK}, {"lock": {k: v for k, v in LOCK.items() if k != "ring_current_ma"}, "params": PARAMS},
                   {"lock": dict(LOCK, vtune_lock_v="0.39"), "params": PARAMS},
                   {"lock": dict(LOCK, lock_band=6.5), "params": PARAMS},
                   {"lock": LOCK, "params": dict(PARAMS, r1=float("nan"))}):
        path.write_text(json.dumps(broken))
        with pytest.raises(bench.JitterBenchError):
            bench.read_block_figures(path)
    path.write_text(json.dumps({"lock": LOCK, "params": dict(PARAMS, c1=-1.0)}))
    with pytest.raises(model.LoopError):
        bench.read_block_figures(path)
    path.write_text("{lock: 1")
    with pytest.raises(bench.JitterBenchError):
        bench.read_block_figures(path)


def test_the_budget_bench_does_not_import_the_loop_bench():
    text = (ROOT / "benches" / "jitter.py").read_text()
    assert "import loop" not in text and "loop_bench" not in text


def test_the_budget_bench_stops_without_its_block_figures(tmp_path):
    with pytest.raises(bench.JitterBenchError):
        bench.main([str(tmp_path / "block_figures.json")])
    with pytest.raises(SystemExit):
        bench.main([])


def test_the_ring_deck_takes_the_divider_cut_and_names_it():
    import vco
    circuit = bench.ring_oscillator(LOCK).circuit
    assert "stand-in: div16 cut after its second stage" in circuit
    assert "div16" not in [line.split()[-1] for line in circuit.splitlines() if line[:1] == "x"]
    assert sum(line.startswith("xdiv") for line in circuit.splitlines()) == 2
    assert "xdiv1 tap0 " in circuit and vco.DIVIDER_CUT[1] in circuit


def test_the_ring_settles_for_its_own_setting_before_the_first_kick():
    ring = bench.ring_oscillator(LOCK)
    assert ring.settle == bench.RING_SETTLE
    centres, _ = floquet.kick_schedule(ring, bench.RING_PERIOD)
    assert centres.min() == pytest.approx((bench.RING_SETTLE + 0.5) * bench.RING_PERIOD)
