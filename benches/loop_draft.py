import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zebra import measure, spice  # noqa: E402

CELLS = ["ibias", "pfd", "cp", "lf", "vreg", "vco_stage", "buf", "div2", "tapload"]
REF_PERIOD = 4e-9
PHASE_STEP = 75e-12
START_RELEASE = 0.5e-9
DIVIDER_RELEASE = 4e-9
LOCK_CYCLES = 16


def loop_body(band, vtune, ref_first, stop, raw):
    """The whole transistor loop: the bench drives REF, the static band code and the controls through
    source resistances, and starts the filter at vtune."""
    bits = [(band >> bit) & 1 for bit in range(5)]
    lines = ['.include "@ROOT@/spice/vco.spice"', '.include "@ROOT@/spice/div16.spice"',
             '.include "@ROOT@/spice/pll.spice"',
             "Vdd vddl 0 {vdd}",
             f"Vref refsrc 0 pulse(0 {{vdd}} {ref_first:.6e} 20p 20p {REF_PERIOD / 2 - 20e-12:.6e} {REF_PERIOD:.6e})",
             "Rref refsrc ref 100"]
    for bit, value in enumerate(bits):
        lines += [f"Vband{bit} bandsrc{bit} 0 {{{value}*vdd}}", f"Rband{bit} bandsrc{bit} band{bit} 1k"]
    lines += ["Vpreset presetsrc 0 0", "Rpreset presetsrc preset 1k",
              f"Vstart startsrc 0 pwl(0 {{vdd}} {START_RELEASE:.6e} {{vdd}} {START_RELEASE + 20e-12:.6e} 0)",
              "Rstart startsrc start 1k",
              f"Vrst rstsrc 0 pwl(0 0 {DIVIDER_RELEASE:.6e} 0 {DIVIDER_RELEASE + 20e-12:.6e} {{vdd}})",
              "Rrst rstsrc rstb 1k",
              "Xpll ref band0 band1 band2 band3 band4 preset start rstb ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb vddl 0 pll"]
    lines += [f"Cload{k} ck{k} 0 5f" for k in range(8)]
    lines += [f".ic v(xpll.vctrl)={vtune:.6f} v(xpll.vtune)={vtune:.6f}",
              ".control", "set rndseed=1",
              "save v(ref) v(fb) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) i(vdd) v(ck0)",
              f"tran 5p {stop:.6e} 0 5p",
              f"write {raw} v(ref) v(fb) v(xpll.vtune) v(xpll.vctrl) v(xpll.vring) i(vdd) v(ck0)",
              "echo zebra_run_complete", ".endc"]
    return "\n".join(lines)


def first_feedback_edge(folder, band, vtune):
    """The first FB rising edge after the divider's release, with REF held low."""
    stop = DIVIDER_RELEASE + 3 * REF_PERIOD / 4 + 2e-9
    spice.run(loop_body(band, vtune, 1e-6, stop, "first.raw"), folder, "first", cells=CELLS)
    wave = spice.read_raw(Path(folder) / "first.raw")
    vdd = spice.corner_value("vdd")
    found = measure.edges(wave["time"], wave["v(fb)"], vdd / 2, skip=DIVIDER_RELEASE)
    if found.size == 0:
        raise measure.MeasurementError("no FB edge after the divider's release")
    return found[0]


def run_loop(folder, band, vtune, stop):
    folder = Path(folder)
    fb_first = first_feedback_edge(folder, band, vtune)
    ref_first = fb_first - PHASE_STEP - 10e-12
    started = time.process_time()
    log = spice.run(loop_body(band, vtune, ref_first, stop, "loop.raw"), folder, "loop", cells=CELLS)
    wave = spice.read_raw(folder / "loop.raw")
    return wave, log, started


if __name__ == "__main__":
    band, vtune, stop = int(sys.argv[1]), float(sys.argv[2]), float(sys.argv[3])
    folder = ROOT / "build" / "run" / "me" / "loop"
    wave, log, started = run_loop(folder, band, vtune, stop)
    vdd = spice.corner_value("vdd")
    ref = measure.edges(wave["time"], wave["v(ref)"], vdd / 2)
    fb = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
    times, errors = measure.phase_error(ref, fb, REF_PERIOD)
    for t, e in zip(times, errors):
        print(f"{t * 1e9:8.2f} ns  {e * 1e12:8.2f} ps")
