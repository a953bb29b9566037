"""CPU of a sign-off run's ngspice runs, by bench and corner, from the ledger that zebra/spice.py appends
to in each bench's run folder (one line a run: CPU seconds, a tab, the deck's path).

    python zebra/cost.py RUN_FOLDER [TOP]

RUN_FOLDER is the run's build/signoff/zebra; TOP (default 10) is how many of the costliest decks to list.
Python's own CPU and that of the logic bench's simulators are not in the ledger: CI's total is the whole."""
import sys
from pathlib import Path

LEDGER = "ngspice_cpu.tsv"


class CostError(RuntimeError):
    pass


def read_ledger(path):
    """[(seconds, deck)] of one ledger; a line that is not a finite, non-negative number, a tab and a path
    raises."""
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        seconds, tab, deck = line.partition("\t")
        try:
            value = float(seconds)
        except ValueError:
            value = None
        if not tab or not deck.strip() or value is None or not 0 <= value < float("inf"):
            raise CostError(f"{path}:{number}: not 'seconds<TAB>deck': {line!r}")
        entries.append((value, deck.strip()))
    return entries


def costs(folder):
    """{(bench, corner): [(seconds, deck)]} of every ledger below folder/spec."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing: not a sign-off run folder")
    found = {}
    for ledger in sorted(spec.glob(f"*/*/{LEDGER}")):
        found[(ledger.parent.parent.name, ledger.parent.name)] = read_ledger(ledger)
    if not found:
        raise CostError(f"no {LEDGER} below {spec}: no bench ran ngspice through zebra/spice.py")
    return found


def report(found, top=10):
    """Lines: minutes by bench and corner, the total, and the costliest decks."""
    lines = ["ngspice CPU by bench and corner (minutes):"]
    total = 0.0
    for (bench, corner), entries in sorted(found.items()):
        minutes = sum(seconds for seconds, _ in entries) / 60
        total += minutes
        lines.append(f"  {bench:10s} {corner:14s} {minutes:7.1f}  ({len(entries)} runs)")
    lines.append(f"  {'all':25s} {total:7.1f}")
    decks = sorted(((seconds, f"{bench}/{corner}: {Path(deck).name}") for (bench, corner), entries in found.items()
                    for seconds, deck in entries), reverse=True)[:top]
    lines.append(f"the {len(decks)} costliest runs (minutes):")
    lines += [f"  {seconds / 60:7.1f}  {name}" for seconds, name in decks]
    return lines


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: cost.py RUN_FOLDER [TOP]")
    try:
        print("\n".join(report(costs(sys.argv[1]), int(sys.argv[2]) if len(sys.argv) == 3 else 10)))
    except (CostError, OSError, ValueError) as problem:
        sys.exit(f"cost.py: {problem}")
