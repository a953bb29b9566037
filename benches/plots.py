"""Plots for the datasheet, from a loop bench's run folder: the lock transient of both runs of the split."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

RECORD = "lock_transient.json"


def read_record(folder):
    """The loop bench's record of both runs: REF times (s), transistor and model errors (s) of each."""
    path = Path(folder) / RECORD
    record = json.loads(path.read_text())
    for run in ("settling", "whole"):
        sizes = {len(record[run][key]) for key in ("times", "errors", "model")}
        if len(sizes) != 1 or not sizes.pop():
            raise ValueError(f"{path}: the {run} run's series are empty or of unequal length")
    return record


def lock_transient(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    record = read_record(folder)
    settling, whole = record["settling"], record["whole"]
    figure, (full, zoom, step) = pyplot.subplots(3, 1, figsize=(5.5, 6.6), dpi=100)
    start = settling["times"][0]
    at = (np.array(settling["times"]) - start) * 1e9
    for axis in (full, zoom):
        axis.plot(at, np.array(settling["errors"]) * 1e12, "o", markersize=1.8, label="transistor blocks")
        axis.plot(at, np.array(settling["model"]) * 1e12, "-", linewidth=0.8, label="model, same start")
        axis.axhspan(-20, 20, color="0.9")
        axis.axvspan(at[-16], at[-1], color="0.8", alpha=0.5)
        axis.set_ylabel("phase error (ps)")
    zoom.set_ylim(-30, 30)
    full.set_title(f"(a) settling run at {record['corner']}: ring and divider behavioural", fontsize=9)
    full.legend(fontsize=7)
    zoom.set_xlabel("time from the first reference edge (ns)")
    step_at = (np.array(whole["times"]) - whole["times"][0]) * 1e9
    step.plot(step_at, np.array(whole["errors"]) * 1e12, "o-", markersize=2.5, linewidth=0.8, label="transistors")
    step.plot(step_at, np.array(whole["model"]) * 1e12, "-", linewidth=0.8, label="model")
    step.axhspan(-20, 20, color="0.9")
    step.set_title(f"(b) whole transistor loop at {record['corner']}, started in lock with a phase step",
                   fontsize=9)
    step.set_ylabel("phase error (ps)")
    step.set_xlabel("time (ns)")
    step.legend(fontsize=7)
    figure.text(0.01, 0.003, "made by benches/plots.py from the loop bench's run, schematic with wire load",
                fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop bench's run folder (holding lock_transient.json)")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    lock_transient(arguments.folder, arguments.png)


if __name__ == "__main__":
    main()
