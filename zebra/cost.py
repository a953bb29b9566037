"""Cost of a sign-off run's ngspice runs, by bench and corner, from the ledger that zebra/spice.py appends
to in each bench's run folder (one line a run, tab-separated: CPU seconds, the deck's path, its FinFET
count, and the run's own counts from `rusage all`: Newton iterations, accepted and rejected time points),
each bench and corner beside its line of the budget (zebra/budget.toml; docs/budget.md explains the lines).
Beside the CPU it prints the device evaluations (FinFETs times Newton iterations), a cost that does not
move with the host's speed: a cut is judged on them, the bar on the CPU.

    python zebra/cost.py RUN_FOLDER [TOP]

RUN_FOLDER is the run's build/signoff/zebra; TOP (default 10) is how many of the costliest decks to list.
A corner's temperature-end jobs (tt_temp_-40, tt_temp_125) are summed under the corner (tt). A bench and
corner in the ledger with no budget line is an error; a budget line with nothing in the ledger is printed
as such. Over-budget lines and a total over the bar are marked OVER, not failed: CPU seconds differ from
machine to machine, and the bar is judged on CI's run in docs/budget.md.
The planted faults' reruns (signoff's faults check, in RUN_FOLDER/faults) are a line of their own, 'faults'.
Python's own CPU and that of the logic bench's simulators are not in the ledger: CI's total is the whole."""
import sys
import tomllib
from pathlib import Path

LEDGER = "ngspice_cpu.tsv"
BUDGET = Path(__file__).with_name("budget.toml")


class CostError(RuntimeError):
    pass


FIELDS = "seconds<TAB>deck<TAB>finfets<TAB>iterations<TAB>accepted<TAB>rejected"


def read_ledger(path):
    """[(seconds, deck, evaluations, accepted, rejected)] of one ledger, evaluations the FinFETs times the
    Newton iterations; a line that is not a finite, non-negative number of seconds, a path and four whole
    counts (a run whose log held no counts, or a deck whose FinFETs were not counted, writes '-') raises."""
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            if len(fields) != 6 or not fields[1].strip():
                raise ValueError
            seconds = float(fields[0])
            finfets, iterations, accepted, rejected = (int(field) for field in fields[2:])
            if not 0 <= seconds < float("inf") or min(finfets, iterations, accepted, rejected) < 0:
                raise ValueError
        except ValueError:
            raise CostError(f"{path}:{number}: not '{FIELDS}' with every count: {line!r}") from None
        entries.append((seconds, fields[1].strip(), finfets * iterations, accepted, rejected))
    return entries


def costs(folder):
    """{(bench, corner): [(seconds, deck)]} of every ledger below folder/spec, and the planted faults' runs
    (folder/faults/NAME/run/spec/BENCH/CORNER) summed under the bench 'faults'."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing: not a sign-off run folder")
    found = {}
    for ledger in sorted(spec.glob(f"*/*/{LEDGER}")):
        found[(ledger.parent.parent.name, ledger.parent.name)] = read_ledger(ledger)
    for ledger in sorted((Path(folder) / "faults").glob(f"*/run/spec/*/*/{LEDGER}")):
        found.setdefault(("faults", ledger.parent.name), []).extend(read_ledger(ledger))
    if not found:
        raise CostError(f"no {LEDGER} below {spec}: no bench ran ngspice through zebra/spice.py")
    return found


def read_budget(path=BUDGET):
    """(total, {(bench, corner): minutes}) of a budget file; a missing file, a missing or non-positive total
    or a line that is not a non-negative number raises."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CostError(f"budget {path}: {problem}") from None
    total = data.pop("total", None)
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not 0 < total < float("inf"):
        raise CostError(f"budget {path}: no positive 'total'")
    lines = {}
    for bench, corners in data.items():
        if not isinstance(corners, dict) or not corners:
            raise CostError(f"budget {path}: [{bench}] is not a table of corners")
        for corner, minutes in corners.items():
            if isinstance(minutes, bool) or not isinstance(minutes, (int, float)) or not 0 <= minutes < float("inf"):
                raise CostError(f"budget {path}: {bench}.{corner} = {minutes!r} is not a number of minutes")
            lines[(bench, corner)] = float(minutes)
    return float(total), lines


def by_corner(found):
    """{(bench, corner): (minutes, runs, evaluations, accepted points)}, a corner's temperature-end jobs
    summed under its name."""
    summed = {}
    for (bench, job), entries in found.items():
        key = (bench, job.split("_", 1)[0])
        minutes, runs, evaluations, points = summed.get(key, (0.0, 0, 0, 0))
        summed[key] = (minutes + sum(entry[0] for entry in entries) / 60, runs + len(entries),
                       evaluations + sum(entry[2] for entry in entries), points + sum(entry[3] for entry in entries))
    return summed


def report(found, top=10, budget=None):
    """Lines: minutes by bench and corner beside the budget's line, the total against the bar, and the
    costliest decks."""
    total_bar, lines_budget = budget if budget is not None else read_budget()
    summed = by_corner(found)
    unbudgeted = sorted(set(summed) - set(lines_budget))
    if unbudgeted:
        raise CostError("no budget line for " + ", ".join(f"{bench} at {corner}" for bench, corner in unbudgeted))
    lines = ["ngspice CPU by bench and corner against the budget (minutes), with the device evaluations "
             "(FinFETs x Newton iterations, 1e9) and accepted time points (1e3):"]
    total = evaluations_total = 0.0
    for key in sorted(set(summed) | set(lines_budget)):
        bench, corner = key
        allowed = lines_budget[key]
        if key not in summed:
            lines.append(f"  {bench:10s} {corner:6s} {'-':>7s} of {allowed:5.1f}  (none in the ledger)")
            continue
        minutes, runs, evaluations, points = summed[key]
        total += minutes
        evaluations_total += evaluations
        mark = "  OVER" if minutes > allowed else ""
        lines.append(f"  {bench:10s} {corner:6s} {minutes:7.1f} of {allowed:5.1f}  {evaluations / 1e9:7.3f} G "
                     f"{points / 1e3:8.1f} k  ({runs} runs){mark}")
    lines.append(f"  {'all':17s} {total:7.1f} of {total_bar:5.1f}  {evaluations_total / 1e9:7.3f} G"
                 f"{'  OVER' if total > total_bar else ''}")
    if evaluations_total > 0:
        lines.append(f"the host's rate in this run: {total * 60 / evaluations_total * 1e6:.2f} CPU-us a device "
                     f"evaluation; on 2 cores the CPU alone would take at least {total / 2:.0f} minutes")
    decks = sorted(((entry[0], entry[2], f"{bench}/{corner}: {Path(entry[1]).name}")
                    for (bench, corner), entries in found.items() for entry in entries), reverse=True)[:top]
    lines.append(f"the {len(decks)} costliest runs (minutes, device evaluations 1e9):")
    lines += [f"  {seconds / 60:7.1f}  {evaluations / 1e9:7.3f} G  {name}" for seconds, evaluations, name in decks]
    return lines


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: cost.py RUN_FOLDER [TOP]")
    try:
        print("\n".join(report(costs(sys.argv[1]), int(sys.argv[2]) if len(sys.argv) == 3 else 10)))
    except (CostError, OSError, ValueError) as problem:
        sys.exit(f"cost.py: {problem}")
