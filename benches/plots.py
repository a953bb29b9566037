"""Plots for the datasheet, from a loop bench's run folder: the lock transient of the transistor loop."""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from zebra import measure, spice  # noqa: E402

REF_PERIOD = 4e-9


def lock_transient(folder, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    wave = spice.read_raw(Path(folder) / "loop.raw")
    level = float(spice.corner(corner)["vdd"]) / 2
    ref = measure.edges(wave["time"], wave["v(ref)"], level)
    fb = measure.edges(wave["time"], wave["v(fb)"], level, skip=ref[0] - REF_PERIOD / 2)
    times, errors = measure.phase_error(ref, fb, REF_PERIOD)

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    upper.plot(times * 1e9, errors * 1e12, "o-", markersize=2.5, linewidth=0.8)
    upper.axhspan(-20, 20, color="0.9")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"transistor loop at {corner}, schematic with wire load")
    lower.plot(wave["time"] * 1e9, wave["v(xpll.vtune)"] * 1e3, linewidth=0.6)
    lower.set_ylabel("VTUNE (mV)")
    lower.set_xlabel("time (ns)")
    figure.text(0.01, 0.005, "made by benches/plots.py from the loop bench's run", fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop bench's transistor run folder (holding loop.raw)")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    lock_transient(arguments.folder, arguments.png, arguments.corner)


if __name__ == "__main__":
    main()
