"""The datasheet's plots, all from one finished sign-off run (its build/signoff/zebra folder):

    python benches/plots.py RUN_FOLDER [OUT_DIR] [--name "RUN NAME"]   (make plots RUN=...; OUT_DIR docs/plots)

- vco_tuning.png: each band's frequency at the two ends of the tuning window, at tt, ss and ff and both
  temperature ends, from the VCO bench's band lines (the bands its rows need; straight between the ends);
- lock_transient_tt.png: both runs of the split at tt, from the loop bench's lock_transient.json;
- phase_noise_ss.png: phase noise by source at ss, from the blocks bench's phase_noise.json (an estimate
  from simulated sensitivities and device noise);
- spacing_seeds.png: the spacing figure of every seed at tt, ss and ff, from the spacing bench's seed lines;
- ripple_edges.png: CK0's edge error against an ideal 250 ps train before and during the 50 MHz ripple,
  at tt, ss and ff, from the ripple bench's run (ripple.raw) and its log.
Every plot is from schematic netlists (0.15 fF wire load unless the run's params file says otherwise) and
names the run it came from in its footer by commit, date and kind (the name given, else the run's stamp,
run.txt; zebra/results.py run_name), never by its folder; the phase noise plot aside (benches/jitter.py
draws it; the datasheet names its run). A run that cannot be so named is refused before any plot is
drawn. A missing file, a log without its lines or a garbled line fails."""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from zebra import results  # noqa: E402

RECORD = "lock_transient.json"
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 125)
BAND_LINE = re.compile(r"# band\s+(\d+): ([-+\d.eE]+) to ([-+\d.eE]+) GHz")
DRIVE_LINE = re.compile(r"at VTUNE ([\d.]+) and ([\d.]+) V")
SEED_LINE = re.compile(r"# seed(\d+): at the lock point ([\d.]+) ps rms at ([\d.]+) GHz .*?; "
                       r"(?:not retuned|retuned \(\d+ runs?\) ([\d.]+) ps rms at ([\d.]+) GHz)")
REF_EDGE_LINE = re.compile(r"# REF edge\s+(\d+) at\s+([-+\d.eE]+) ns")


class PlotError(RuntimeError):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text(errors="replace")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: cannot read {text!r}") from None
    if not np.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


# the logs' lines

def band_lines(text, where="the VCO bench's log"):
    """(VTUNE low, VTUNE high, {band: (f at low, f at high) in GHz}) from the VCO bench's log."""
    drive = [line for line in text.splitlines() if line.startswith("# drive:")]
    if len(drive) != 1 or not DRIVE_LINE.search(drive[0]):
        raise PlotError(f"{where}: no single drive line naming the tuning window")
    match = DRIVE_LINE.search(drive[0])
    low, high = _number(match.group(1), where), _number(match.group(2), where)
    bands = {}
    for line in text.splitlines():
        if line.startswith("# band ") and re.match(r"# band\s+\d+:", line):
            found = BAND_LINE.fullmatch(line.split(", VRING")[0].strip())
            if not found:
                raise PlotError(f"{where}: cannot read {line!r}")
            band = int(found.group(1))
            if band in bands:
                raise PlotError(f"{where}: band {band} twice")
            bands[band] = (_number(found.group(2), where), _number(found.group(3), where))
    if not bands or not high > low:
        raise PlotError(f"{where}: no band lines")
    return low, high, bands


def seed_lines(text, where="the spacing bench's log"):
    """[(seed, reported ps rms, at GHz, retuned)] in seed order: the retuned figure where a seed was retuned."""
    seeds = []
    for line in text.splitlines():
        if re.match(r"# seed\d+:", line):
            found = SEED_LINE.match(line)
            if not found:
                raise PlotError(f"{where}: cannot read {line!r}")
            retuned = found.group(4) is not None
            figure = found.group(4) if retuned else found.group(2)
            ghz = found.group(5) if retuned else found.group(3)
            seeds.append((int(found.group(1)), _number(figure, where), _number(ghz, where), retuned))
    if not seeds:
        raise PlotError(f"{where}: no seed lines")
    if len({seed for seed, *_ in seeds}) != len(seeds):
        raise PlotError(f"{where}: a seed twice")
    return sorted(seeds)


def first_ref_edge(text, where="the ripple bench's log"):
    """REF's first edge (s), from the log's line for REF edge 0."""
    for line in text.splitlines():
        found = REF_EDGE_LINE.match(line)
        if found and int(found.group(1)) == 0:
            return _number(found.group(2), where) * 1e-9
    raise PlotError(f"{where}: no line for REF edge 0")


def run_name(run, name=None):
    """The run's name for the footers: the name given, else its stamp's; a run with neither fails."""
    try:
        return results.run_name(run, name)
    except results.ResultsError as problem:
        raise PlotError(str(problem)) from None


def footer_text(name, what):
    return f"benches/plots.py from {name}: {what}"


def _figure_footer(figure, name, what):
    figure.text(0.01, 0.003, footer_text(name, what), fontsize=5.5)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


# the plots

def tuning(run, path, name):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 3, figsize=(8.5, 3.2), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for temp, style in zip(TEMPS, ("-", "--")):
            log = Path(run) / "spec" / "vco" / f"{corner}_temp_{temp}" / "command.log"
            low, high, bands = band_lines(_text(log), str(log))
            for band, (f_low, f_high) in sorted(bands.items()):
                axis.plot([low, high], [f_low, f_high], style, color="tab:blue" if temp < 0 else "tab:red",
                          linewidth=0.8, label=f"{temp} °C" if band == min(bands) else None)
                if band in (min(bands), max(bands)) and temp < 0:
                    axis.annotate(f"band {band}", (high, f_high), fontsize=6, xytext=(-30, 4),
                                  textcoords="offset points")
        axis.axhspan(3.6, 4.4, color="0.9")
        axis.axhline(4.0, color="0.5", linewidth=0.6)
        axis.set_title(f"{corner}", fontsize=9)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=7)
    _figure_footer(figure, name, "VCO bench, schematic; the bands its rows need, at the window's ends")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def read_transient(folder):
    """The loop bench's record of both runs: REF times (s), transistor and model errors (s) of each."""
    path = Path(folder) / RECORD
    try:
        record = json.loads(_text(path))
        for run in ("settling", "whole"):
            sizes = {len(record[run][key]) for key in ("times", "errors", "model")}
            if len(sizes) != 1 or not sizes.pop():
                raise PlotError(f"{path}: the {run} run's series are empty or of unequal length")
    except (ValueError, KeyError, TypeError) as problem:
        raise PlotError(f"{path}: not a lock transient record ({problem})") from None
    return record


def lock_transient(run, path, name, corner="tt"):
    pyplot = _pyplot()
    record = read_transient(Path(run) / "spec" / "loop" / corner / "loop")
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
    full.set_title(f"(a) settling run at {corner}: ring and divider behavioural", fontsize=9)
    full.legend(fontsize=7)
    zoom.set_xlabel("time from the first reference edge (ns)")
    step_at = (np.array(whole["times"]) - whole["times"][0]) * 1e9
    step.plot(step_at, np.array(whole["errors"]) * 1e12, "o-", markersize=2.5, linewidth=0.8, label="transistors")
    step.plot(step_at, np.array(whole["model"]) * 1e12, "-", linewidth=0.8, label="model")
    step.axhspan(-20, 20, color="0.9")
    step.set_title(f"(b) whole transistor loop at {corner}, started in lock with a phase step", fontsize=9)
    step.set_ylabel("phase error (ps)")
    step.set_xlabel("time (ns)")
    step.legend(fontsize=7)
    _figure_footer(figure, name, "loop bench, schematic, and the model")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def phase_noise(run, path, name, corner="ss"):
    import jitter
    try:
        figures = jitter.read_record(Path(run) / "spec" / "blocks" / corner / "loop" / "jitter" / jitter.RECORD)
    except jitter.JitterBenchError as problem:
        raise PlotError(str(problem)) from None
    jitter.plot(figures, path)


def spacing(run, path, name):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for offset, corner in zip((-0.25, 0, 0.25), CORNERS):
        log = Path(run) / "spec" / "spacing" / corner / "command.log"
        seeds = seed_lines(_text(log), str(log))
        codes = np.array([seed for seed, *_ in seeds], dtype=float)
        axis.bar(codes + offset, [figure_ for _, figure_, _, _ in seeds], width=0.25, label=corner)
    axis.axhline(2.0, color="black", linewidth=0.8, label="limit 2 ps rms")
    axis.set_xlabel("seed (10 mV threshold offsets on the ring and buffers)")
    axis.set_ylabel("spacing error (ps rms)")
    axis.set_xticks(range(1, 21))
    axis.legend(fontsize=7)
    _figure_footer(figure, name, "spacing bench, schematic; retuned seeds at 4 GHz (DR-28)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def ripple_errors(run, corner):
    """(time from the ripple's start in ns, CK0's edge error in ps) over the judged window before the
    ripple and the ripple window, against an ideal 250 ps train fitted over both."""
    import ripple
    from zebra import measure, spice
    folder = Path(run) / "spec" / "ripple" / corner
    ref_first = first_ref_edge(_text(folder / "command.log"), str(folder / "command.log"))
    raw = folder / "ripple" / "run" / "ripple.raw"
    if not raw.is_file():
        raise PlotError(f"{raw} is missing")
    wave = spice.read_raw(raw)
    if "v(ck0)" not in wave or "v(vddl)" not in wave:
        raise PlotError(f"{raw} lacks v(ck0) or v(vddl)")
    start = ripple.ripple_start(ref_first)
    window = (start - ripple.JUDGED_CYCLES * ripple.REF_PERIOD, start + ripple.RIPPLE_WINDOW)
    level = float(np.median(wave["v(vddl)"])) / 2
    edges = measure.edges(wave["time"], wave["v(ck0)"], level)
    try:
        at, residual = measure.grid_residual(edges, ripple.CLOCK_PERIOD, *window)
    except measure.MeasurementError as problem:
        raise PlotError(f"{raw}: {problem}") from None
    return (at - start) * 1e9, residual * 1e12


def ripple_edges(run, path, name):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        at, error = ripple_errors(run, corner)
        axis.plot(at, error, linewidth=0.7, label=f"{corner}: {np.ptp(error[at >= 0]):.2f} ps pk-pk with ripple")
    axis.axvline(0, color="black", linewidth=0.6)
    axis.set_xlabel("time from the ripple's start (ns): 10 mV of 50 MHz on VDDL after it")
    axis.set_ylabel("CK0 edge error (ps)")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    _figure_footer(figure, name, "ripple bench, whole transistor loop, schematic")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


PLOTS = {"vco_tuning.png": tuning, "lock_transient_tt.png": lock_transient, "phase_noise_ss.png": phase_noise,
         "spacing_seeds.png": spacing, "ripple_edges.png": ripple_edges}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", help="a finished sign-off run's folder (build/signoff/zebra)")
    parser.add_argument("out", nargs="?", default=str(HERE.parent / "docs" / "plots"))
    parser.add_argument("--name", default="", help="the run's commit, date and kind; else its run.txt gives them")
    arguments = parser.parse_args(argv)
    if not (Path(arguments.run) / "report.json").is_file():
        raise PlotError(f"{arguments.run} holds no report.json: not a finished sign-off run")
    name = run_name(arguments.run, arguments.name)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for plot, make in PLOTS.items():
        make(arguments.run, Path(arguments.out) / plot, name)
        print(f"wrote {Path(arguments.out) / plot}")


if __name__ == "__main__":
    main()
