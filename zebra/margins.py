"""docs/margins.md from two sign-off runs: one at the default wire load and one at twice it.

    python zebra/margins.py RUN_DEFAULT RUN_DOUBLED [DOCUMENT]

make margins runs `signoff run signoff/zebra.toml` into build/signoff/zebra and the variant
`signoff run signoff/zebra.toml -D wires=2x` into build/signoff/zebra-2x, then this script. Each RUN
folder is a finished run's: report.json (each row's status, text and worst figure), spec/values.csv
(each row's value at each corner and temperature end), the header that signoff gave each bench
(spec/BENCH/WHERE/header.spice, which names the params file and so the wire load) and its stamp, run.txt
('commit SHA', 'started DATE' and the kind or the command it ran; make margins writes it), which names the
run in the document: by kind, commit and date, never by its folder. A run without a stamp is refused.
DOCUMENT defaults to docs/margins.md. The wire load of each run is read from the params file its headers
name, as that file stands now.

A row's margin is its distance inside its limit in the row's unit: value - min for a lower bound,
max - value for an upper bound, positive when met. report.json's figure for a row is its worst value,
which gives the margin of a row with one bound; a row with both bounds takes its least and greatest
values from values.csv and its margin from the nearer bound. The band section scales the default
run's band table (the top of the bands, row band_high, at each corner and temperature end) by the
share of the schematic's frequency that an extracted ring might keep."""
import csv
import json
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT)]
from zebra import results  # noqa: E402

CONFIGS = [ROOT / "signoff" / "zebra.limits.toml", ROOT / "signoff" / "zebra.toml"]
DOCUMENT = ROOT / "docs" / "margins.md"
DATASHEET = ROOT / "docs" / "datasheet.md"
MARGINS_BEGIN, MARGINS_END = "<!-- margins: begin -->", "<!-- margins: end -->"
TARGET_GHZ = 4.0
TOP_ROW = "band_high"
# shares of the schematic's frequency that an extracted ring might keep
SHARES = (0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MarginsError(RuntimeError):
    pass


def rows(configs=CONFIGS):
    """{name: row} of every [[spec]] row, locked and own, in file order."""
    found = {}
    for path in configs:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "min" not in row and "max" not in row:
                raise MarginsError(f"row {row['name']} has no bound")
            found[row["name"]] = row
    if not found:
        raise MarginsError("no [[spec]] rows in the configuration")
    return found


def number(text, where):
    """A finite float from a figure; bools, strings and nan are refused."""
    if isinstance(text, bool):
        raise MarginsError(f"{where}: {text!r} is not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MarginsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MarginsError(f"{where}: {text!r} is not finite")
    return value


def spice_value(text):
    """A SPICE number with its suffix (0.15f, 3e-16, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MarginsError(f"cannot read the SPICE value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def wire_c(path, seen=None):
    """The wire load (farad) a params file sets: its includes first, the last .param wire_c wins."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen or not path.exists():
        raise MarginsError(f"{path} is missing or includes itself")
    seen.add(path)
    value = None
    for line in path.read_text().splitlines():
        include = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if include:
            inner = wire_c(path.parent / include.group(1), seen)
            value = inner if inner is not None else value
        match = re.match(r"\s*\.param\s+.*\bwire_c\s*=\s*(\S+)", line, re.I)
        if match:
            value = spice_value(match.group(1))
    return value


def params_file(folder):
    """The params file that every bench header of a run includes (signoff/params.spice or a variant's),
    as a path of this project."""
    headers = sorted(Path(folder).glob("spec/*/*/header.spice"))
    if not headers:
        raise MarginsError(f"{folder}: no bench header (spec/BENCH/WHERE/header.spice): not a finished run")
    names = set()
    for header in headers:
        found = re.findall(r'^\.include\s+"?[^"\n]*/(signoff/params\w*\.spice)"?\s*$', header.read_text(), re.M)
        if len(found) != 1:
            raise MarginsError(f"{header}: expected one include of a signoff/params*.spice file, found {len(found)}")
        names.add(found[0])
    if len(names) != 1:
        raise MarginsError(f"{folder}: the benches' headers name different params files: {', '.join(sorted(names))}")
    return names.pop()


class Run:
    """One finished sign-off run: verdict, rows' status, text and worst figure, values by corner,
    wire load, commit and dates."""

    def __init__(self, folder, root=ROOT):
        self.folder = Path(folder)
        self.report = self.folder / "report.json"
        if not self.report.exists():
            raise MarginsError(f"{self.report} is missing: not a finished sign-off run")
        try:
            report = json.loads(self.report.read_text())
        except json.JSONDecodeError as error:
            raise MarginsError(f"{self.report} is not JSON: {error}") from None
        try:
            self.verdict = str(report["verdict"])
            items = report["checks"]["spec"]["items"]
            figures = report["figures"]
            self.items = {item["name"]: (item["status"], item.get("text", "")) for item in items}
        except (KeyError, TypeError) as error:
            raise MarginsError(f"{self.report} lacks the verdict, the spec check's items or the figures "
                               f"({error!r})") from None
        if not isinstance(figures, dict) or not self.items:
            raise MarginsError(f"{self.report}: no spec items or no figures table")
        # a stretch row gates nothing: signoff reports it as a note ('stretch row NAME, met: TEXT'), not an item
        self.stretch = {}
        for note in report["checks"]["spec"].get("notes", []):
            match = re.fullmatch(r"stretch row (\S+), ([^:]+): (.*)", str(note), re.S)
            if match:
                self.stretch[match.group(1)] = (match.group(2), match.group(3))
        self.figures = {}
        for key, value in figures.items():
            if key.startswith("spec."):
                self.figures[key[len("spec."):]] = number(value, f"{self.report} figure {key}")
        unknown = set(self.figures) - set(self.items) - set(self.stretch)
        if unknown:
            raise MarginsError(f"{self.report}: figures of rows with no item: {', '.join(sorted(unknown))}")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.params = params_file(self.folder)
        self.wire_ff = (wire_c(Path(root) / self.params) or 0.0) * 1e15
        if self.wire_ff <= 0:
            raise MarginsError(f"{self.params} sets no wire_c")
        try:
            self.stamp = results.read_stamp(self.folder)
            self.name = results.stamp_name(self.stamp)
        except results.ResultsError as problem:
            raise MarginsError(str(problem)) from None
        self.finished = datetime.fromtimestamp(self.report.stat().st_mtime, timezone.utc)

    def fill_from_logs(self, spec):
        """A row that signoff left without values because a run of its bench stopped (status error) takes
        the figures its bench printed ('NAME = VALUE') in the jobs that finished, from
        spec/BENCH/JOB/command.log (JOB tt or tt_temp_-40, read as 'tt' or 'tt temp=-40'); the rows so
        filled are in self.logged, with the jobs that printed nothing."""
        self.logged = {}
        for name, row in spec.items():
            status = self.items.get(name, ("", ""))[0]
            if status != "error" or self.values.get(name):
                continue
            bench, _, figure = row["figure"].partition(".")
            found, silent = {}, []
            for log in sorted((self.folder / "spec" / bench).glob("*/command.log")):
                where = log.parent.name.replace("_temp_", " temp=")
                lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
                         if re.fullmatch(rf"{re.escape(figure)} = \S+", line.strip())]
                if lines:
                    found[where] = number(lines[-1].split(" = ", 1)[1], f"{log} {figure}")
                else:
                    silent.append(where)
            if found:
                self.values[name] = found
                self.logged[name] = silent

    def value(self, name):
        return self.figures.get(name)

    def status(self, name):
        """(status, text) of a row: pass, fail or error for a row, met, missed or not measured for a stretch row."""
        if name in self.items:
            return self.items[name]
        if name in self.stretch:
            return self.stretch[name]
        raise MarginsError(f"row {name} is missing from {self.report}")


def read_values(path):
    """{row: {where: value}} from a run's spec/values.csv."""
    if not path.exists():
        raise MarginsError(f"{path} is missing: not a finished sign-off run")
    table = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginsError(f"{path} has no row, where and value columns")
        for record in reader:
            table.setdefault(record["row"], {})[record["where"]] = number(record["value"], f"{path} {record['row']}")
    return table


def margin(row, least, greatest):
    """(margin, bound) of values from least to greatest against the row's limits: the distance inside
    the nearer bound, negative outside it."""
    found = []
    if "min" in row:
        found.append((least - row["min"], "min"))
    if "max" in row:
        found.append((row["max"] - greatest, "max"))
    return min(found)


def row_margin(run, row):
    """(value text, margin, bound) of a row in one run; margin None when the run gave no value."""
    name = row["name"]
    run.status(name)
    if name in getattr(run, "logged", {}):
        values = list(run.values[name].values())
        least, greatest = min(values), max(values)
        text = f"{least:.4g} to {greatest:.4g}" if least != greatest else f"{least:.4g}"
        text += f" (bench logs; none at {', '.join(run.logged[name]) or 'no job'})"
        return text, *margin(row, least, greatest)
    if "min" in row and "max" in row:
        values = list(run.values.get(name, {}).values())
        if not values:
            if run.value(name) is not None:
                raise MarginsError(f"{run.folder}: {name} has a figure in report.json but no values in values.csv")
            return None, None, None
        least, greatest = min(values), max(values)
        text = f"{least:.4g} to {greatest:.4g}" if least != greatest else f"{least:.4g}"
        return text, *margin(row, least, greatest)
    value = run.value(name)
    if value is None:
        return None, None, None
    return f"{value:.4g}", *margin(row, value, value)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return (f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}") + unit


def state(run, name, value_margin):
    status, text = run.status(name)
    if value_margin is None:
        return f"no value ({status}: {text})" if text else f"no value ({status})"
    return {"pass": "met", "fail": "missed"}.get(status, status)


def margin_table(default, doubled, spec):
    """The rows' table, the rows not met at the doubled load (a stretch row aside) and the rows that
    neither run measured."""
    for run in (default, doubled):
        missing = [name for name, row in spec.items() if name not in (run.stretch if row.get("stretch") else run.items)]
        extra = [name for name in list(run.items) + list(run.stretch) if name not in spec]
        if missing or extra:
            raise MarginsError(f"{run.report}: rows missing ({', '.join(missing) or 'none'}) or not in the "
                               f"configuration ({', '.join(extra) or 'none'})")
    low, high = f"{default.wire_ff:g} fF", f"{doubled.wire_ff:g} fF"
    lines = [f"| row | limit | value at {low} | margin at {low} | value at {high} | margin at {high} | moved |",
             "|---|---|---|---|---|---|---|"]
    unmet, unmeasured = [], []
    for name, row in spec.items():
        cells = []
        margins = []
        for run in (default, doubled):
            value, found, bound = row_margin(run, row)
            margins.append(found)
            if value is None:
                cells += [state(run, name, None), "none"]
            else:
                side = f" (from {bound})" if "min" in row and "max" in row else ""
                cells += [f"{value} ({state(run, name, found)})", f"{found:+.4g}{side}"]
        moved = f"{margins[1] - margins[0]:+.4g}" if None not in margins else "none"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(row)} | " + " | ".join(cells) + f" | {moved} |")
        if margins == [None, None]:
            unmeasured.append(name)
        elif not row.get("stretch") and (margins[1] is None or margins[1] < 0):
            unmet.append(name)
        elif name in getattr(doubled, "logged", {}):
            unmet.append(f"{name} (not measured at {', '.join(doubled.logged[name])}: its run stopped)")
    return "\n".join(lines), unmet, unmeasured


def top_of_bands(run):
    """{where: GHz} of the top of the bands (row band_high) at each corner and temperature end."""
    table = run.values.get(TOP_ROW)
    if not table:
        raise MarginsError(f"{run.folder}: no values of {TOP_ROW} in spec/values.csv")
    for where, value in table.items():
        if value <= 0:
            raise MarginsError(f"{run.folder}: {TOP_ROW} at {where} is {value:g} GHz")
    return table


def carry(default, doubled, shares=SHARES, target=TARGET_GHZ):
    """The band section: for each corner and temperature end, the share of the schematic's frequency
    down to which the top band still reaches the target, the top of the bands scaled by each share,
    and the wire load a net at which the top band would fall to the target, with the period taken as
    linear in the wire load between the two runs."""
    low, high = top_of_bands(default), top_of_bands(doubled)
    partial = TOP_ROW in getattr(default, "logged", {}) or TOP_ROW in getattr(doubled, "logged", {})
    if set(low) != set(high) and not (partial and set(high) <= set(low)):
        raise MarginsError(f"the runs' {TOP_ROW} values are at different corners: {sorted(low)} and {sorted(high)}")
    header = " | ".join(f"× {share:g}" for share in shares)
    lines = [f"| corner | top at {default.wire_ff:g} fF | least share for {target:g} GHz | top at "
             f"{doubled.wire_ff:g} fF | least share for {target:g} GHz | wire load a net for {target:g} GHz | "
             f"{header} |",
             "|---|---|---|---|---|---|" + "---|" * len(shares)]
    worst = {}
    for where in low:
        f1, f2 = low[where], high.get(where)
        if f2 is None:
            lines.append(f"| {where} | {f1:.4g} GHz | {target / f1:.3f} | no value (its run stopped) | — | — | "
                         + " | ".join(f"{share * f1:.2f}" + ("" if share * f1 >= target * (1 - 1e-9) else " (short)")
                                      for share in shares) + " |")
            worst[where.split()[0]] = max(worst.get(where.split()[0], 0.0), target / f1)
            continue
        need1, need2 = target / f1, target / f2
        slope = (1 / f2 - 1 / f1) / (doubled.wire_ff - default.wire_ff)
        if slope > 0:
            reach = default.wire_ff + (1 / target - 1 / f1) / slope
            reach_text = f"{reach:.3g} fF" if reach >= 0 else "below zero"
        else:
            reach_text = "no slowdown measured"
        # a relative 1e-9 keeps a share that lands on the target (0.5 of 8 GHz) from reading short by rounding
        scaled = " | ".join(f"{share * f1:.2f}" + ("" if share * f1 >= target * (1 - 1e-9) else " (short)")
                            for share in shares)
        lines.append(f"| {where} | {f1:.4g} GHz | {need1:.3f} | {f2:.4g} GHz | {need2:.3f} | {reach_text} | {scaled} |")
        corner = where.split()[0]
        worst[corner] = max(worst.get(corner, 0.0), need1)
    summary = ", ".join(f"{corner} {share:.3f}" for corner, share in worst.items())
    return "\n".join(lines), worst, summary


def describe(run, label):
    """A run's line of the runs' table: named by its stamp (kind, commit, start), never by its folder."""
    return (f"| {label} | {run.name} | {run.wire_ff:g} fF a net (`{run.params}`) | {run.finished:%Y-%m-%d %H:%M} UTC | "
            f"{run.verdict} |")


def document(default, doubled, spec, shares=SHARES, target=TARGET_GHZ):
    if not default.wire_ff < doubled.wire_ff:
        raise MarginsError(f"the first run ({default.wire_ff:g} fF) must have the lighter wire load than the "
                           f"second ({doubled.wire_ff:g} fF)")
    rows_text, unmet, unmeasured = margin_table(default, doubled, spec)
    bands, worst, summary = carry(default, doubled, shares, target)
    short = [corner for corner, share in worst.items() if share > shares[0] * (1 + 1e-9)]
    lines = [
        "# Margins at doubled wire load",
        "",
        "Generated by `zebra/margins.py` (`make margins`) from the two sign-off runs below; edit the script, "
        "not this file. Every figure is from the runs' report.json and spec/values.csv: ngspice on the "
        "schematic-level transistor netlists with the stated wire load on every local net (leaf cells, the "
        "levels above and the benches' own nets), or the phase-domain model where the row says model "
        "(the README's results table). None is from an extracted layout; nothing is drawn.",
        "",
        "| run | name | wire load | finished | verdict |",
        "|---|---|---|---|---|",
        describe(default, "default"),
        describe(doubled, "doubled (-D wires=2x)"),
        "",
        "## Rows",
        "",
        "A margin is the distance inside the limit in the row's unit (value − min, or max − value), "
        "positive when met; a row with both bounds takes its least and greatest values over the corners "
        "and the nearer bound. A row with one bound uses report.json's figure, its worst value over the "
        "corners. moved is the margin at the doubled load less the margin at the default: negative where "
        "the wire load ate margin.",
        "",
        rows_text,
        "",
        ("Rows not met at the doubled load, or measured at the default load alone: " + ", ".join(unmet) + "."
         if unmet else "Every row that either run measured is met at the doubled load."),
        ("Rows that neither run measured: " + ", ".join(unmeasured) + "." if unmeasured else
         "Every row was measured in both runs."),
        "",
        "## How far the bands carry an extracted ring",
        "",
        f"The top of the bands (row {TOP_ROW}: the highest band at the top of the control window) at each "
        f"corner and temperature end, from each run's values. An extracted ring is taken to run at a share of "
        f"the schematic's frequency, every band alike; the least share is the one at which the top band "
        f"still reaches {target:g} GHz ({target:g} GHz divided by the top). Columns × 0.45 to × 0.8 scale the "
        f"default run's top by that share (GHz; short: below {target:g} GHz). The wire load a net for "
        f"{target:g} GHz takes the period as linear in the wire load through the two runs: an extrapolation, "
        "not a run. Under an even slowdown the overlap shares are unchanged and the low end only falls, "
        "so the top band is the limit.",
        "",
        bands,
        "",
        f"Least share of the schematic's frequency at which the top band still reaches {target:g} GHz, "
        f"worst temperature end of each corner (default run): {summary}.",
        (f"An extracted ring at {shares[0]:g} of the schematic's frequency would not reach {target:g} GHz at: "
         + ", ".join(short) + "." if short else
         f"The top band reaches {target:g} GHz at every corner down to {shares[0]:g} of the schematic's frequency."),
        "",
    ]
    return "\n".join(lines), unmet


def datasheet_section(text, datasheet):
    """The same document, its headings a level down, between the datasheet's margins markers."""
    body = text.split("\n", 1)[1].lstrip("\n").replace("\n## ", "\n### ")
    body = body.replace("Generated by `zebra/margins.py` (`make margins`)",
                        "Generated by `zebra/margins.py` (`make margins`; docs/margins.md holds the same)", 1)
    page = Path(datasheet).read_text()
    pattern = re.compile(re.escape(MARGINS_BEGIN) + ".*?" + re.escape(MARGINS_END), re.S)
    if not pattern.search(page):
        raise MarginsError(f"{datasheet} has no markers {MARGINS_BEGIN}")
    Path(datasheet).write_text(pattern.sub(lambda _: f"{MARGINS_BEGIN}\n{body}\n{MARGINS_END}", page))


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    default, doubled = Run(argv[0]), Run(argv[1])
    spec = rows()
    default.fill_from_logs(spec)
    doubled.fill_from_logs(spec)
    text, unmet = document(default, doubled, spec)
    target = Path(argv[2]) if len(argv) == 3 else DOCUMENT
    target.write_text(text)
    if target.resolve() == DOCUMENT.resolve():
        datasheet_section(text, DATASHEET)
    print(f"wrote {target}: {default.verdict} at {default.wire_ff:g} fF, {doubled.verdict} at {doubled.wire_ff:g} fF; "
          f"not met at {doubled.wire_ff:g} fF: {', '.join(unmet) or 'none'}")


if __name__ == "__main__":
    main(sys.argv[1:])
