"""Run ngspice on a deck with the corner's header and the leaf netlists, and read its raw file."""
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "zebra.limits.toml"
PARAMS = ROOT / "signoff" / "params.spice"
DONE = "zebra_run_complete"
# a line ngspice ignores (not a valid instance line) is only a warning, but it drops a device
FAILURES = ("timestep too small", "simulation(s) aborted", "simulation interrupted", "is not a valid")


# CPU seconds of ngspice by deck path, over every run of that deck in this process
CPU_SECONDS = {}
# every run's CPU seconds, deck, FinFET count and its own counts (Newton iterations, accepted and rejected
# time points, from `rusage all` after the run), one line a run, tab-separated, appended to this file in
# the bench's run folder (zebra/cost.py sums them for a sign-off run); '-' where a count is missing
LEDGER = "ngspice_cpu.tsv"
# the counts that `rusage all` prints, by the ledger's name for each
COUNTS = {"iterations": "Total iterations", "accepted": "Accepted timepoints", "rejected": "Rejected timepoints"}
_LEDGER_LOCK = threading.Lock()


def cpu_seconds(folder, name):
    return CPU_SECONDS.get(str(Path(folder) / f"{name}.sp"), 0.0)


class SimulationError(RuntimeError):
    pass


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix (1.5k, 150meg, 2.8p); anything else raises ValueError."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", str(text).strip().lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def corner(name):
    """The locked corner of that name: process, vdd, temp and params."""
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner named {name} in {LIMITS.name}")


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header_text(name=None):
    """signoff's header inside a signoff run, else the same lines built from the locked corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    entry = corner(name or corner_name())
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {entry['name']}", f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines += [f'.include "{PARAMS}"']
    return "\n".join(lines) + "\n"


def netlist_text(cells=None):
    """The leaf cells: signoff's netlist inside a signoff run, else the named (or every) built schematic;
    an empty list names none."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = ROOT / "build" / "xschem"
    if cells is not None and not cells:
        return ""
    built = [folder / f"{cell}.spice" for cell in cells] if cells else sorted(folder.glob("*.spice"))
    missing = [path.name for path in built if not path.exists()]
    if not built or missing:
        raise SimulationError(f"leaf netlists missing in build/xschem ({', '.join(missing) or 'none built'}): "
                              "run 'make netlists'")
    return "\n".join(path.read_text() for path in built)


def _logical_lines(text):
    """A netlist's lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def _netlist_lines(path, seen=None):
    """The lines of a netlist file and of the netlists it .includes (model files, which hold no instance,
    are not read); a missing include raises."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    lines = []
    in_control = False
    for line in _logical_lines(path.read_text(errors="replace")):
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif low.startswith((".include", ".inc ")):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            if target.suffix.lower() != ".pm":
                lines += _netlist_lines(target, seen)
        else:
            lines.append(line)
    return lines


def finfet_count(deck):
    """FinFET instances (lines starting with N) of a deck, its subcircuits flattened, its includes read.
    A subcircuit called but not defined raises SimulationError."""
    definitions, top, current = {}, [], None
    for line in _netlist_lines(deck):
        words = line.split()
        low = words[0].lower()
        if low == ".subckt":
            current = definitions.setdefault(words[1].lower(), [])
        elif low == ".ends":
            current = None
        elif low[0] in "nx":
            (top if current is None else current).append(words)
    memo = {}

    def count(instances, stack):
        total = 0
        for words in instances:
            if words[0][0] in "nN":
                total += 1
                continue
            name = [word for word in words[1:] if "=" not in word][-1].lower()
            if name not in definitions:
                raise SimulationError(f"{deck}: subcircuit {name} is called but not defined")
            if name in stack:
                raise SimulationError(f"{deck}: subcircuit {name} calls itself")
            if name not in memo:
                memo[name] = count(definitions[name], stack | {name})
            total += memo[name]
        return total
    return count(top, frozenset())


def run_counts(log):
    """{name: count} of COUNTS from the last `rusage all` in a log's text; a count that is missing is
    left out."""
    found = {}
    for key, label in COUNTS.items():
        values = re.findall(rf"^{label} = (\d+)\s*$", log, flags=re.MULTILINE)
        if values:
            found[key] = int(values[-1])
    return found


def run_folder(name):
    """A bench's working folder: below $SIGNOFF_DIR inside a signoff run, else build/run/NAME."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    return ROOT / "build" / "run" / name


def corner_value(key):
    """vdd, temp or a corner parameter (rfac, cfac) of the corner in force."""
    if os.environ.get(f"SIGNOFF_{key.upper()}"):
        return float(os.environ[f"SIGNOFF_{key.upper()}"])
    entry = corner(corner_name())
    value = entry.get(key, entry.get("params", {}).get(key))
    if value is None:
        raise SimulationError(f"corner {entry['name']} has no value named {key}")
    return float(value)


def _startup(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def run(body, folder, name, corner=None, cells=None):
    """Run one deck. body holds the circuit and a .control block that ends with 'echo zebra_run_complete'
    after writing its raw file; the header and the leaf netlists are added here, and @ROOT@ becomes
    the project's root. cells names the leaf netlists to include outside a signoff run (default: all).
    Returns the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    # the run's own counts, printed before the end mark (run_counts reads them for the ledger)
    body = body.replace(f"echo {DONE}", f"rusage all\necho {DONE}")
    deck.write_text(f"* zebra-octet {name}\n{header_text(corner)}{netlist_text(cells)}\n"
                    f"{body.replace('@ROOT@', str(ROOT))}\n.end\n")
    try:
        finfets = str(finfet_count(deck))
    except (OSError, SimulationError, IndexError):
        finfets = "-"
    env = _startup(folder)
    # waited for by wait4, so each deck's own CPU is known even with other runs going at once
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    CPU_SECONDS[str(deck)] = CPU_SECONDS.get(str(deck), 0.0) + seconds
    ledger = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run") / LEDGER
    ledger.parent.mkdir(parents=True, exist_ok=True)
    log = (folder / f"{name}.log").read_text(errors="replace")
    counts = run_counts(log)
    fields = [f"{seconds:.2f}", str(deck), finfets] + [str(counts.get(key, "-")) for key in COUNTS]
    with _LEDGER_LOCK, open(ledger, "a") as record:
        record.write("\t".join(fields) + "\n")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {deck}; see {name}.log")
    if not any(line.strip() == DONE for line in log.splitlines()):
        raise SimulationError(f"ngspice stopped before the end of {deck}; see {name}.log")
    for line in log.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or any(sign in low for sign in FAILURES):
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}")
    return log


def stopped_too_small(problem, folder, name):
    """True when a run failed because ngspice cut its time step below its least (ASAP7's models do this at
    an edge, at a different node each time), by the error or by the deck's log."""
    log = Path(folder) / f"{name}.log"
    return "too small" in (str(problem) + (log.read_text(errors="replace") if log.exists() else "")).lower()


def run_first(decks, folder, name, corner=None, cells=None):
    """Run the first of decks, a sequence of (label, body); where a run stops with a time step too small,
    the next. Returns the label of the deck that went through and the labels of those that stopped. Any
    other failure, or a stop of the last deck, raises."""
    decks = list(decks)
    if not decks:
        raise SimulationError(f"{name}: no deck to run")
    stopped = []
    for index, (label, body) in enumerate(decks):
        try:
            run(body, folder, name, corner, cells)
            return label, stopped
        except SimulationError as problem:
            if index == len(decks) - 1 or not stopped_too_small(problem, folder, name):
                raise
            stopped.append(label)


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real or complex), by lower-case name."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"raw file {path} is missing or empty")
    data = path.read_bytes()
    names, count, points, complex_data, values_at, binary = [], None, None, False, None, False
    position = 0
    try:
        while values_at is None:
            end = data.index(b"\n", position)
            key, _, rest = data[position:end].decode("latin-1").partition(":")
            key = key.strip().lower()
            position = end + 1
            if key == "flags":
                complex_data = "complex" in rest.lower()
            elif key == "no. variables":
                count = int(rest)
            elif key == "no. points":
                points = int(rest)
            elif key == "variables":
                entries = [rest] if rest.strip() else []
                while len(entries) < count:
                    end = data.index(b"\n", position)
                    entries.append(data[position:end].decode("latin-1"))
                    position = end + 1
                names = [entry.split()[1].lower() for entry in entries]
            elif key in ("binary", "values"):
                values_at, binary = position, key == "binary"
    except (ValueError, IndexError, TypeError) as error:
        raise SimulationError(f"raw file {path} has no readable header") from error
    if not names or not points or len(names) != count:
        raise SimulationError(f"raw file {path} has no readable header")

    # one row a point: an index, then each vector (real and imaginary for complex data)
    width = count * (2 if complex_data else 1)
    if binary:
        usable = min(len(data) - values_at, width * points * 8) // 8 * 8
        raw = np.frombuffer(data, dtype="<f8", count=usable // 8, offset=values_at)
    else:
        # a cut inside the last number still reads as a number
        if not data.endswith(b"\n"):
            raise SimulationError(f"raw file {path} is truncated inside a value")
        words = data[values_at:].decode("latin-1").replace(",", " ").split()
        rows = len(words) // (width + 1)
        table = np.array(words[:rows * (width + 1)], dtype=object).reshape(rows, width + 1)
        try:
            if rows and not np.array_equal(table[:, 0].astype(int), np.arange(rows)):
                raise ValueError("point indices out of sequence")
            raw = table[:, 1:].astype(float).ravel()
        except ValueError as error:
            raise SimulationError(f"raw file {path} has garbled values: {error}") from error
    if raw.size < width * points:
        raise SimulationError(f"raw file {path} is truncated: {raw.size // width} of {points} points")
    table = raw[:width * points].reshape(points, width)
    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, index] for index, name in enumerate(names)}


if __name__ == "__main__":
    deck, folder = sys.argv[1], sys.argv[2]
    print(run(Path(deck).read_text(), folder, Path(deck).stem, sys.argv[3] if len(sys.argv) > 3 else None))
