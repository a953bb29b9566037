"""Behavioural reference loop: the phase error at each reference edge after a 75 ps phase step, and the
loop figures that the deck's filter values give."""
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebra import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "reference_loop.sp"
FOLDER = spice.run_folder("refdeck")
TOLERANCE = 20e-12
HOLD = 16
BIAS_CURRENT = 10e-6

# transistor blocks that can replace a behavioural one: leaf cells to netlist, level above to include
BLOCKS = {
    "ibias": (["ibias"], None),
    "pfd": (["pfd"], None),
    "cp": (["cp"], None),
    "lf": (["lf"], None),
    "vreg": (["vreg"], None),
    "buf": (["buf"], None),
    "vco": (["vco_stage"], "spice/vco.spice"),
    "div16": (["div2"], "spice/div16.spice"),
}

def deck_parameters(text=None):
    """The deck's top-level numeric .param values, by name."""
    values = {}
    for line in (text or DECK.read_text()).splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line):
                values[name.lower()] = spice.number(value)
    return values


def open_loop_gain(frequency, values, spread=1.0):
    """Loop gain of the deck's blocks: detector and pump, filter, regulator pole, oscillator and divider,
    with half a reference period of sampling delay. spread scales every R and C, and the pump as 1/R."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2 = values["r1"] * spread, values["c1"] * spread, values["c2"] * spread
    r3, c3 = values["r3"] * spread, values["c3"] * spread
    pump = values["icp_gain"] * BIAS_CURRENT / spread
    gain = values["kreg"] * values["kring"]
    divide = round(values["fvco"] * values["tref"])

    zero_branch = r1 + 1 / (s * c1)
    pole_branch = r3 + 1 / (s * c3)
    at_vctrl = 1 / (1 / zero_branch + s * c2 + 1 / pole_branch)
    to_vtune = (1 / (s * c3)) / pole_branch
    regulator = 1 / (1 + s / (2 * np.pi * values["freg"]))
    delay = np.exp(-s * values["tref"] / 2)
    return pump / (2 * np.pi) * at_vctrl * to_vtune * regulator * 2 * np.pi * gain / s / divide * delay


def loop_figures(spread=1.0, values=None):
    """Crossover, phase margin and closed-loop -3 dB bandwidth from the deck's values, with the filter's
    corner frequencies."""
    values = values or deck_parameters()
    frequency = np.logspace(4, 9.5, 40000)
    gain = open_loop_gain(frequency, values, spread)
    crossing = np.nonzero(np.diff(np.sign(np.abs(gain) - 1)))[0]
    if crossing.size != 1:
        raise measure.MeasurementError(f"the loop gain crosses unity {crossing.size} times, once expected")
    index = crossing[0]
    closed = np.abs(gain / (1 + gain))
    below = np.nonzero(closed < 1 / np.sqrt(2))[0]
    r1, c1, c2 = values["r1"] * spread, values["c1"] * spread, values["c2"] * spread
    return {
        "fc_mhz": frequency[index] / 1e6,
        "phase_margin_deg": 180 + np.degrees(np.angle(gain[index])),
        "bandwidth_mhz": frequency[below[0]] / 1e6,
        "zero_mhz": 1 / (2 * np.pi * r1 * c1) / 1e6,
        "c2_pole_mhz": 1 / (2 * np.pi * r1 * c1 * c2 / (c1 + c2)) / 1e6,
        "third_pole_mhz": 1 / (2 * np.pi * values["r3"] * values["c3"] * spread ** 2) / 1e6,
    }


def deck_text(swap=(), stop=None):
    """The deck with the named blocks as transistors, and the leaf cells that it needs."""
    text = DECK.read_text()
    cells, includes = [], []
    for block in swap:
        if block not in BLOCKS:
            raise ValueError(f"no transistor block named {block}; known: {', '.join(BLOCKS)}")
        leaves, level = BLOCKS[block]
        text, count = re.subn(rf"^(x\w+ .*) {block}_ref$", rf"\1 {block}", text, flags=re.M)
        if count == 0:
            raise ValueError(f"the deck has no instance of {block}_ref")
        cells += [leaf for leaf in leaves if leaf not in cells]
        if level:
            includes.append(f'.include "@ROOT@/{level}"')
    if stop is not None:
        text, count = re.subn(r"^tran (\S+) (\S+) 0 (\S+)$", rf"tran \1 {stop:g} 0 \3", text, flags=re.M)
        if count != 1:
            raise ValueError("the deck has no single 'tran STEP STOP 0 MAXSTEP' line")
    return "\n".join(includes + [text]), cells


def phase_step(swap=(), stop=None, folder=None):
    """Run the loop from its 75 ps phase step; the reference edges, the phase error at each, the peak
    over the last 16 cycles, the settling time and the run's CPU seconds."""
    body, cells = deck_text(swap, stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(folder or FOLDER)
    spice.run(body, folder, "reference_loop", cells=cells)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    wave = spice.read_raw(folder / "reference_loop.raw")
    half = spice.corner_value("vdd") / 2
    period = deck_parameters()["tref"]
    ref = measure.edges(wave["time"], wave["v(ref)"], half)
    fb = measure.edges(wave["time"], wave["v(fb)"], half)
    times, errors = measure.phase_error(ref, fb, period)
    return {
        "times": times,
        "errors": errors,
        "phase_err_pk_ps": measure.peak_error(errors, HOLD) * 1e12,
        "settle_ns": measure.settle_time(times, errors, TOLERANCE, HOLD) * 1e9,
        "cpu_s": cpu,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--swap", nargs="*", default=[], choices=sorted(BLOCKS),
                        help="blocks to run as transistors in place of their behavioural model")
    parser.add_argument("--stop", type=float, help="run length in seconds (default: the deck's)")
    parser.add_argument("--folder", help="run folder (default: refdeck below the run folders)")
    options = parser.parse_args()

    for name, value in loop_figures().items():
        print(f"{name} = {value:.4g}")
    for spread, corner in ((1.2, "ss"), (0.8, "ff")):
        figures = loop_figures(spread)
        print(f"phase_margin_deg_{corner} = {figures['phase_margin_deg']:.4g}")
        print(f"bandwidth_mhz_{corner} = {figures['bandwidth_mhz']:.4g}")

    result = phase_step(options.swap, options.stop, options.folder)
    print(f"blocks as transistors: {', '.join(options.swap) or 'none'}")
    print("ref_ns phase_err_ps")
    for time, error in zip(result["times"], result["errors"]):
        print(f"{time * 1e9:8.3f} {error * 1e12:8.3f}")
    for key in ("phase_err_pk_ps", "settle_ns", "cpu_s"):
        print(f"{key} = {result[key]:.4g}")


if __name__ == "__main__":
    main()
