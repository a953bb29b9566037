"""Random jitter budget: the ring's Floquet diffusion and flicker lines, and every block's noise through
the loop's transfers, 100 kHz to 100 MHz. Every figure is an estimate from simulated sensitivities and
device noise.

The blocks bench (benches/loop.py blocks) prints the budget at its corner; alone, this bench takes the
block figures from a file, `python3 benches/jitter.py RUN/block_figures.json`, as the blocks bench
writes them in its run folder: an object with "lock" (LOCK_KEYS, from vco.lock_point) and "params"
(PARAM_KEYS, zebra.loop's Loop fields)."""
import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from zebra import floquet, jitter, spice  # noqa: E402
import vco  # noqa: E402

PHASES = vco.PHASES
RING_PERIOD = 250e-12
# kicks into the ring's nodes 1.55 periods apart (its buffers' 2.05, floquet.STAGE_GAP): a kick's shift
# was within 0.14 % of the largest shift 0.3 of a period on and within 0.09 % 0.5 on (ss, design run of
# 242f217), and the windows start 0.54 of a period on. Against 2.05 periods (design runs of 519a652,
# schematic, block figures of the unchanged blocks code): c +0.7 % and +1.1 %, total 1.630 -> 1.632 and
# 0.900 -> 0.903 ps at ss and ff, every line within 1 % or 0.002 ps, the kick runs' CPU 8.1 -> 7.3 and
# 9.4 -> 7.3 minutes; c moved 1.1 % at ff between two sign patterns of the same 2.05-period schedule
RING_GAP = 1.5
# periods of running before the cycle is judged and before the first kick. The ring's period is within
# 1e-4 after 12 periods, but its buffers' edges settle far more slowly (TAP0's edge 11.39 ps after the
# ring's crossing at period 30, 10.62 at 60; ss, cycle run of the CI run of 4a71c75), and the buffers
# line follows them: at 30 (cut divider, design run, schematic, 2026-12-24) it read 0.02580 against
# 0.02708 ps (-4.7 %, tolerance 1 %), the total -0.05 %, the kick runs 2 x 420 CPU-s against 2 x 458 s
RING_SETTLE = 60
# every weight set of a grid phase shares one noise deck (floquet.held_sets_deck). Checked at ss with
# `signoff sim signoff/zebra.toml blocks --corner ss` (schematic, 2026-12-23, a machine shared by four such
# runs) against the same command on c20a257 (a deck a set), in a run that also took div16 cut after its
# second stage in the ring's decks: total 1.632737 against 1.632737 ps (-2.5e-7 of it), every line within
# 4e-5 of itself, every other printed figure equal; the noise decks 118.5 s (220 decks) against 114.7 s
# (20). The ring's decks take div16 cut after its second stage (vco.DIVIDER_CUT, as the VCO bench's ring
# decks). Checked at ss with `signoff sim signoff/zebra.toml blocks --corner ss` (design run, schematic,
# 2026-12-24) against the CI run of 4a71c75 (whole div16): every printed line equal, total 1.632737 ps
# both (-3.0e-7 of it), ring white -9.2e-7, ring flicker +2.6e-6, buffers +3.9e-5 (tolerance 0.5 % of the
# total, 1 % a line); 295 to 241 FinFETs, each kick run 364 894 to 364 073 Newton iterations (107.6 to
# 87.7 million device evaluations) and 545 (by hand) to 457 CPU-s, the cycle run 11.7 to 9.5 million and
# 61 to 41 s, the twenty noise decks 129 to 112 s
# kicks of about 1 % of a node's swing charge: the ring's current over 4 GHz is the charge that its
# eight nodes swing each period
KICK_SHARE = 0.01
BUFFER_CHARGE = 0.05e-15
ESTIMATE = "estimate from simulated sensitivities and device noise"


class JitterBenchError(RuntimeError):
    pass


# what the budget reads of the lock point (vco.lock_point's figures) and of the loop (zebra.loop's Loop)
LOCK_KEYS = ("lock_band", "vtune_lock_v", "vring_lock_v", "ring_current_ma", "dfdvring_ghz_per_v")
PARAM_KEYS = ("i_up", "i_dn", "r1", "c1", "c2", "r3", "c3", "kvco", "divider_delay", "regulator_pole", "reset_pulse")


def read_block_figures(path):
    """The lock point and the loop's parameters from a block figures file (JSON: an object with "lock"
    and "params", as the blocks bench writes it); a missing file, key or number raises."""
    path = Path(path)
    if not path.is_file():
        raise JitterBenchError(f"no block figures at {path}")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise JitterBenchError(f"{path.name} is not JSON: {problem}") from None
    if not isinstance(figures, dict) or not isinstance(figures.get("lock"), dict) \
            or not isinstance(figures.get("params"), dict):
        raise JitterBenchError(f"{path.name} holds no \"lock\" and \"params\" objects")
    lock, params = figures["lock"], figures["params"]
    for group, keys in ((lock, LOCK_KEYS), (params, PARAM_KEYS)):
        missing = [key for key in keys if key not in group]
        if missing:
            raise JitterBenchError(f"{path.name} lacks {', '.join(missing)}")
        for key in keys:
            value = group[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise JitterBenchError(f"{path.name}: {key} is {value!r}, not a number")
    if lock["lock_band"] != int(lock["lock_band"]):
        raise JitterBenchError(f"{path.name}: lock_band {lock['lock_band']} is not a band")
    jitter.model.as_loop(params)
    return lock, params


def ring_charge(lock):
    """Kick charge for the ring's nodes: KICK_SHARE of the charge one node swings in a period."""
    return KICK_SHARE * lock["ring_current_ma"] * 1e-3 / (len(PHASES) * vco.TARGET_GHZ * 1e9)


def ring_oscillator(lock, **changes):
    """The ring at its lock band with its real loads (an output and a tap buffer on each phase, tapload on
    TAP1..7), div16 on TAP0 cut after its second stage as the VCO bench's ring decks take it (the stand-in
    vco.DIVIDER_CUT, named in the deck: the ring and the tap buffer see the first stage's input with the
    second stage as its load; no deck here reads FB), VRING held at the regulator's measured lock-point
    output through 1 ohm; the regulator's own noise is its own line. START is pulsed to start the
    transient and held low in the noise decks."""
    vdd = spice.corner_value("vdd")
    circuit = vco.ring_circuit(int(lock["lock_band"]), False, whole_divider=False)
    circuit += f"vtuning vring_drive 0 {lock['vring_lock_v']:.6f}\n"
    start = vco.START_RELEASE
    settings = dict(
        name="ring", circuit=circuit, nodes=tuple(PHASES), output=("ph0", "ph4"), period=RING_PERIOD,
        charge=ring_charge(lock), running=f"vstart start_drive 0 pwl(0 {vdd:g} {start:.4g} {vdd:g} {start + 20e-12:.4g} 0)\n",
        held="vstart start_drive 0 0\n", cells=tuple(vco.cells(False)), settle=RING_SETTLE, kicks=20, gap=RING_GAP, steps=200,
        groups={"ring stages": r"xvco\.", "buffers": r"\.x(out|tap)\d"},
        stages=(("output buffer", "ck0", ("xout0.x", "xout0.y", "ck0"), BUFFER_CHARGE),
                ("tap buffer", "tap0", ("xtap0.x", "xtap0.y", "tap0"), BUFFER_CHARGE)))
    settings.update(changes)
    return floquet.Oscillator(**settings)


def ring_current_slope(lock):
    """dI/dVRING of the running ring (A/V) from its measured current and gain: I = C f V, so
    dI/dV = I/V + (I/f) dF/dVRING."""
    current = lock["ring_current_ma"] * 1e-3
    return current / lock["vring_lock_v"] + current / (vco.TARGET_GHZ * 1e9) * lock["dfdvring_ghz_per_v"] * 1e9


def ring_load(lock):
    """Stand-in for the running ring on VRING, fitted to its lock-point current and dI/dVRING: a noiseless
    resistor to a source, since .noise cannot run on an oscillating ring (the ring's own noise is its
    Floquet line)."""
    current = lock["ring_current_ma"] * 1e-3
    slope = ring_current_slope(lock)
    offset = lock["vring_lock_v"] - current / slope
    return (f"* ring stand-in fitted to {current * 1e3:.4g} mA and {slope * 1e3:.4g} mA/V at VRING "
            f"{lock['vring_lock_v']:.4f} V\n"
            f"vring_standin ring_standin 0 {offset:.6f}\nrring_standin vring ring_standin {1 / slope:.6g} noisy=0\n")


def block_deck(lock, pump_on):
    """Bias, regulator and pump at the lock point: VTUNE from a source through a noiseless 1 k (the filter's
    output resistance; the filter's noise is its own line), the pump's output held at the lock VTUNE by a
    source whose current is sensed, UP and DN static through 1 k (both on, or both steered away)."""
    vtune = lock["vtune_lock_v"]
    on, off = ("{vdd}", "0") if pump_on else ("0", "{vdd}")
    return f"""vddl vddl 0 {{vdd}}
xbias ibn0 ibn1 vddl vddl vset vddl 0 ibias
vtune_source tune_source 0 {vtune:.6f}
rtune_source tune_source vtune 1k noisy=0
xreg vtune vset vring ibn1 vddl 0 vreg
{ring_load(lock)}vup_source up_source 0 {on}
rup up_source up 1k noisy=0
vupb_source upb_source 0 {off}
rupb upb_source upb 1k noisy=0
vdn_source dn_source 0 {on}
rdn dn_source dn 1k noisy=0
vdnb_source dnb_source 0 {off}
rdnb dnb_source dnb 1k noisy=0
xcp up upb dn dnb vctrl ibn0 vddl 0 cp
vctrl_hold vctrl 0 {vtune:.6f}
hpump pump_sense 0 vctrl_hold 1
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0
"""


def filter_deck(lock):
    """The loop filter with PRESET low through 1 k; VCTRL sees only the idle pump, so a noiseless 1 Gohm to
    the lock VTUNE sets its dc level (at 100 kHz it is 10^4 times C1's impedance)."""
    vtune = lock["vtune_lock_v"]
    return f"""vddl vddl 0 {{vdd}}
vpreset_source preset_source 0 0
rpreset preset_source preset 1k noisy=0
xlf vctrl vtune preset vddl 0 lf
vdc_source dc_source 0 {vtune:.6f}
rdc_hold dc_source vctrl 1g noisy=0
cload vtune 0 {{wire_c}}
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0
"""


def noise_control(output, name, band=jitter.BAND, per_decade=10):
    """A .noise sweep over the band for one output (one a deck: ngspice numbers the plots of a second
    sweep its own way), written to NAME.raw."""
    return (f".control\nnoise {output} vnoise_input dec {per_decade} {band[0]:.6g} {band[1]:.6g} 1\n"
            f"setplot noise1\nwrite {name}.raw\necho zebra_run_complete\n.endc\n")


def device_spectra(data):
    """Frequency and each device's one-sided output spectrum (V^2/Hz) of a noise1 plot."""
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise JitterBenchError("a noise plot without frequency or output spectrum")
    frequency = np.real(data["frequency"])
    devices = floquet.data_devices(data)
    if not devices:
        raise JitterBenchError("the noise plot names no device")
    spectra = {device: np.abs(data[f"onoise_{device}"]) ** 2 for device in devices}
    total = np.abs(data["onoise_spectrum"]) ** 2
    if not np.allclose(sum(spectra.values()), total, rtol=1e-3, atol=0):
        raise JitterBenchError("the devices' noise does not add up to the output spectrum")
    return frequency, spectra


def grouped(spectra, patterns):
    """Sum of the spectra of the devices whose names match each group's pattern; every device must
    fall in exactly one group."""
    sums = {}
    for device, values in spectra.items():
        owners = [group for group, pattern in patterns.items() if re.search(pattern, device)]
        if len(owners) != 1:
            raise JitterBenchError(f"device {device} falls in {len(owners)} groups: {owners}")
        sums[owners[0]] = sums.get(owners[0], 0) + values
    return sums


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_spectra(folder, lock, params):
    """Noise at VRING by block, the pump's noise current into VCTRL averaged over the reference period
    (both sources on for the reset pulse, steered away for the rest) by block, and the filter's noise at
    VTUNE; each from its own .noise run at the corner in force."""
    folder = Path(folder)
    loop = jitter.model.as_loop(params)
    duty = loop.reset_pulse / loop.tref
    if not 0 < duty < 1:
        raise JitterBenchError(f"the reset pulse ({loop.reset_pulse:.3g} s) is no share of the reference period")
    groups = {"regulator": r"\.xreg\.", "bias": r"\.xbias\.", "pump": r"\.xcp\."}
    spectra = {}
    for pump_on in (False, True):
        for output in ("vring", "pump_sense"):
            name = f"{output}_{'on' if pump_on else 'idle'}"
            spice.run(block_deck(lock, pump_on) + noise_control(f"v({output})", name), folder, name,
                      cells=["ibias", "vreg", "cp"])
            frequency, found = device_spectra(spice.read_raw(folder / f"{name}.raw"))
            spectra[(output, pump_on)] = (frequency, grouped(found, groups))
    frequency, vring = spectra[("vring", False)]
    _, on = spectra[("pump_sense", True)]
    _, idle = spectra[("pump_sense", False)]
    current = {group: duty * on.get(group, 0) + (1 - duty) * idle.get(group, 0) for group in groups}
    spice.run(filter_deck(lock) + noise_control("v(vtune)", "filter"), folder, "filter", cells=["lf"])
    filter_frequency, found = device_spectra(spice.read_raw(folder / "filter.raw"))
    tune = grouped(found, {"filter": r"\.xlf\."})["filter"]
    return {"frequency": frequency, "vring": vring, "pump_current": current,
            "filter_frequency": filter_frequency, "vtune": tune, "duty": duty}


def budget(folder, lock, params, oscillator=None):
    """Every line of the random jitter budget (s rms, 100 kHz to 100 MHz) at the corner in force, from the
    lock point (vco.lock_point's figures) and the loop's parameters (zebra.loop's Loop fields)."""
    folder = Path(folder)
    began = cpu_seconds()
    ring = floquet.analyse(oscillator or ring_oscillator(lock), folder / "ring")
    blocks = block_spectra(folder / "blocks", lock, params)
    f = jitter.grid()
    dfdvring = lock["dfdvring_ghz_per_v"] * 1e9

    def vring(group):
        return jitter.vring_noise(params, dfdvring, jitter.spectrum(blocks["frequency"], blocks["vring"][group], f), f)

    def pump(group):
        return jitter.pump_noise(params, jitter.spectrum(blocks["frequency"], blocks["pump_current"][group], f), f)

    tune = jitter.vtune_noise(params, jitter.spectrum(blocks["filter_frequency"], blocks["vtune"], f), f)
    psd = {
        "ring_white": jitter.ring_white(params, ring["c"], f),
        "ring_flicker": jitter.ring_flicker(params, ring["flicker"], f),
        "regulator": vring("regulator"),
        "filter_pump": tune + pump("pump") + vring("pump"),
        "vset_bias": vring("bias") + pump("bias"),
    }
    period = ring["period"]
    output_buffer = ring["stages"]["output buffer"]
    tap_buffer = ring["stages"]["tap buffer"]
    loop = jitter.model.as_loop(params)
    psd["buffers"] = (jitter.edge_noise(output_buffer["variance"], output_buffer["edge_flicker"], period, f)
                      + jitter.feedback_edges(params, jitter.edge_noise(tap_buffer["variance"],
                                                                        tap_buffer["edge_flicker"], loop.tref, f), f))
    lines = {key: jitter.rms(f, value) for key, value in psd.items()}
    bound = jitter.rms(f, jitter.ring_flicker(params, ring["flicker_bound"], f))
    write_record(folder / RECORD, f, psd, lines, jitter.combine(lines), ring["period"], spice.corner_name())
    return {"lines": lines, "psd": psd, "total": jitter.combine(lines), "c": ring["c"], "flicker": ring["flicker"],
            "flicker_bound": ring["flicker_bound"], "flicker_bound_line": bound,
            "flicker_groups": ring["flicker_groups"],
            "ring_groups": ring["groups"], "period": ring["period"], "moving": ring["moving"],
            "edges": {name: stage["variance"] for name, stage in ring["stages"].items()},
            "cuts": {name: (stage["cut"], stage["expected_cut"]) for name, stage in ring["stages"].items()},
            "corner": spice.corner_name(), "cpu_s": cpu_seconds() - began, "duty": blocks["duty"],
            "ring": ring, "grid": f}


# the phase noise by source that the budget integrates, kept in its folder for the datasheet's plot
# (benches/plots.py reads it from a sign-off run's blocks bench at ss)
RECORD = "phase_noise.json"


def write_record(path, grid, psd, lines, total, period, corner):
    """The budget's spectra (one-sided S_alpha in s^2/Hz on its grid), lines and total (s rms)."""
    Path(path).write_text(json.dumps({
        "corner": corner, "period": float(period), "total": float(total), "grid": [float(x) for x in grid],
        "lines": {key: float(value) for key, value in lines.items()},
        "psd": {key: [float(x) for x in value] for key, value in psd.items()}}))


def read_record(path):
    """A record as write_record wrote it, its spectra as arrays on the grid; a missing key, an empty or
    unequal spectrum fails."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        grid = np.array(record["grid"], dtype=float)
        psd = {key: np.array(value, dtype=float) for key, value in record["psd"].items()}
        lines = {key: float(record["lines"][key]) for key in psd}
        figures = dict(grid=grid, psd=psd, lines=lines, total=float(record["total"]),
                       period=float(record["period"]), corner=str(record["corner"]))
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise JitterBenchError(f"{path}: not a phase noise record ({problem})") from None
    if grid.size < 2 or not psd or any(value.shape != grid.shape for value in psd.values()):
        raise JitterBenchError(f"{path}: empty or unequal spectra")
    return figures


SHARES = {"ring_white": 1.2, "ring_flicker": 1.0, "regulator": 1.2, "filter_pump": 1.0, "vset_bias": 0.3,
          "buffers": 0.5}
LABELS = {"ring_white": "ring white noise (Floquet phase diffusion)",
          "ring_flicker": "ring flicker (Floquet-weighted 1/f intensities, apart from c)",
          "regulator": "regulator amplifier, thermal and flicker, on VRING",
          "filter_pump": "R1, R3 and the filter's switches on VTUNE, and the pump's current",
          "vset_bias": "VSET and the bias currents",
          "buffers": "output and tap buffers"}


def print_budget(figures):
    """The budget's figures, each line an estimate from simulated sensitivities and device noise."""
    corner = figures["corner"]
    print(f"# random jitter 100 kHz-100 MHz at {corner}, in lock: {ESTIMATE} "
          "(Floquet budget of the ring and .noise of the blocks, through the loop model's transfers)")
    print(f"# {ESTIMATE}: integrated jitter, root sum square of the lines below")
    print(f"jitter_rms_ps = {figures['total'] * 1e12:.3f}")
    for key, value in figures["lines"].items():
        print(f"# {ESTIMATE}: {LABELS[key]}, share {SHARES[key]:g} ps")
        print(f"jitter_{key}_ps = {value * 1e12:.3f}")
    print(f"# {ESTIMATE}: phase diffusion constant c of the ring in seconds (var of the timing deviation "
          f"grows as c t), period {figures['period'] * 1e12:.2f} ps")
    print(f"diffusion_c = {figures['c']:.4e}")
    print(f"# {ESTIMATE}: ring flicker constant K (one-sided PSD of d(alpha)/dt = K/f)")
    print(f"diffusion_flicker = {figures['flicker']:.4e}")
    free = floquet.phase_noise(figures["c"], figures["flicker"], figures["period"], 1e6)
    print(f"# {ESTIMATE}: free-running ring phase noise at 1 MHz {10 * math.log10(free):.1f} dBc/Hz")
    print(f"# the flicker line weights each device's 1/f source as one slow source modulated along the cycle; "
          f"the cycle average of its weighted intensity, an upper bound, gives K {figures['flicker_bound']:.3e} "
          f"and {figures['flicker_bound_line'] * 1e12:.3f} ps")
    ring_c, ring_k = figures["c"], figures["flicker"]
    for group, (white, _) in figures["ring_groups"].items():
        share = white / ring_c * 100 if ring_c > 0 else float("nan")
        flicker = figures["flicker_groups"][group]
        flicker_share = flicker / ring_k * 100 if ring_k > 0 else float("nan")
        print(f"# ring noise from {group}: {share:.2f} % of c, {flicker_share:.2f} % of K")
    for name, variance in figures["edges"].items():
        print(f"# {name}: white edge jitter {math.sqrt(variance) * 1e15:.1f} fs rms a rising edge")
    for name, (cut, expected) in figures.get("cuts", {}).items():
        print(f"# {name}: its weights jump at {cut * 1e12:.2f} ps after the ring's rising crossing "
              f"(the cycle run's edge puts it at {expected * 1e12:.2f} ps)")
    missing = [key for key in SHARES if key not in figures["lines"]]
    if missing:
        print(f"# not in the total: {', '.join(LABELS[key] for key in missing)}")
    print(f"# kicked shifts still moving before the next kick: {figures['moving'] * 100:.2f} % of the largest")
    print(f"# pump noise duty (reset pulse over reference period): {figures['duty'] * 100:.2f} %")
    print(f"# budget cost: {figures['cpu_s']:.0f} s of CPU at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="block figures (block_figures.json in the blocks bench's run folder)")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    arguments = parser.parse_args(argv)
    lock, params = read_block_figures(arguments.figures)
    folder = spice.run_folder("jitter")
    print(f"# lock point from {arguments.figures}: band {int(lock['lock_band'])}, VTUNE {lock['vtune_lock_v']:.4f} V, "
          f"VRING {lock['vring_lock_v']:.4f} V, ring {lock['ring_current_ma']:.3f} mA, dF/dVRING "
          f"{lock['dfdvring_ghz_per_v']:.3f} GHz/V (vco bench through vreg and ibias)")
    figures = budget(folder / "budget", lock, params)
    print_budget(figures)
    if arguments.plot:
        plot(figures, arguments.plot)


def plot(figures, path):
    """Single-sideband phase noise at the output by source, L(f) = (2 pi f0)^2 S_alpha(f) / 2."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    f = figures["grid"]
    scale = (2 * math.pi / figures["period"]) ** 2 / 2
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for key, value in figures["psd"].items():
        axes.semilogx(f, 10 * np.log10(np.maximum(value * scale, 1e-30)),
                      label=f"{LABELS[key]}: {figures['lines'][key] * 1e12:.2f} ps")
    total = sum(figures["psd"].values())
    axes.semilogx(f, 10 * np.log10(total * scale), color="black", linewidth=2,
                  label=f"total: {figures['total'] * 1e12:.2f} ps rms")
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"phase noise in lock at {figures['corner']}: estimate from simulated sensitivities\n"
                   "and device noise (Floquet budget, .noise, loop model)", fontsize=9)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main()
