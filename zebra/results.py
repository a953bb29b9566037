"""Results tables for README.md and docs/datasheet.md, generated from one signoff run's report.

    python zebra/results.py RUN_FOLDER "RUN NAME"

RUN_FOLDER is that run's build/signoff/zebra; the tables replace the text between the markers
'<!-- results: begin -->' and '<!-- results: end -->' in each document."""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOCUMENTS = [ROOT / "README.md", ROOT / "docs" / "datasheet.md"]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
LIMITS = ROOT / "signoff" / "zebra.limits.toml"
OWN = ROOT / "signoff" / "zebra.toml"


class ResultsError(RuntimeError):
    pass


def rows():
    """Every [[spec]] row, locked and own, in file order."""
    found = []
    for path in (LIMITS, OWN):
        found += tomllib.loads(path.read_text()).get("spec", [])
    if not found:
        raise ResultsError("no [[spec]] rows in the configuration")
    return found


def values(folder):
    """{row: {where: (value, netlist)}} from the run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise ResultsError(f"{path} is missing: not a finished signoff run")
    table = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where, value and netlist columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: cannot read value {record['value']!r} of {record['row']}") from None
            table.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    return table


def logged(folder, row):
    """{where: (value, 'schematic')} of a row's figure as its bench printed it at each corner, for a row
    that signoff left without values because one corner gave none."""
    bench, _, figure = row["figure"].partition(".")
    found = {}
    for log in sorted((Path(folder) / "spec" / bench).glob("*/command.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"{re.escape(figure)} = (\S+)", line.strip())
            if match:
                try:
                    found[log.parent.name] = (float(match.group(1)), "schematic")
                except ValueError:
                    raise ResultsError(f"{log}: cannot read {line.strip()!r}") from None
    return found


def statuses(folder):
    """{row: (status, text)} and the verdict, from report.json."""
    path = Path(folder) / "report.json"
    if not path.exists():
        raise ResultsError(f"{path} is missing: not a finished signoff run")
    report = json.loads(path.read_text())
    if "spec" not in report.get("checks", {}):
        raise ResultsError(f"{path} has no spec check")
    items = {item["name"]: (item["status"], item.get("text", "")) for item in report["checks"]["spec"]["items"]}
    return items, report.get("verdict", "")


def pending():
    table = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            table[key] = reason.strip()
    return table


def limit_text(row):
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g} {row.get('unit', '')}".strip()
    if "max" in row:
        return f"≤ {row['max']:g} {row.get('unit', '')}".strip()
    if "min" in row:
        return f"≥ {row['min']:g} {row.get('unit', '')}".strip()
    raise ResultsError(f"row {row['name']} has no bound")


def source(netlists):
    kinds = {"schematic": "transistors (schematic)", "extracted": "extracted netlist",
             "configured": "logic around the model"}
    return ", ".join(sorted({kinds.get(kind, kind) for kind in netlists}))


CORNERS = ("tt", "ss", "ff")


def margin(row, values):
    """The least distance inside the row's limits of values, in the row's unit: value - min for a lower
    bound, max - value for an upper bound; negative outside."""
    if not values:
        raise ResultsError(f"row {row['name']}: no values to take a margin of")
    found = []
    if "min" in row:
        found.append(min(values) - row["min"])
    if "max" in row:
        found.append(row["max"] - max(values))
    if not found:
        raise ResultsError(f"row {row['name']} has no bound")
    return min(found)


def temperature(where):
    match = re.search(r"temp=(-?\d+(?:\.\d+)?)", where)
    return float(match.group(1)) if match else None


def corner_cells(row, cells):
    """{column: text} of a row's values: a column for each corner, each value with its margin in
    brackets (at two temperature ends, the colder first and the margin of the worse), and 'run once'
    for a value that no corner bears on."""
    by_column = {}
    for where, (value, _) in cells.items():
        corner = where.split()[0] if where.split() and where.split()[0] in CORNERS else "once"
        by_column.setdefault(corner, []).append((temperature(where), where, value))
    texts = {}
    for column, found in by_column.items():
        found.sort(key=lambda item: (item[0] is None, item[0] if item[0] is not None else 0.0, item[1]))
        shown = " / ".join(f"{value:.4g}" for _, _, value in found)
        if column == "once":
            shown += " (" + ", ".join(where for _, where, _ in found) + ")"
        texts[column] = f"{shown} ({margin(row, [value for _, _, value in found]):+.3g})"
    return texts


def table(folder, run):
    measured, (items, verdict) = values(folder), statuses(folder)
    open_rows = pending()
    lines = [f"Generated by `zebra/results.py` from {run} (verdict {verdict}).", "",
             "Each cell is a corner's value and, in brackets, its margin in the row's unit (positive inside the "
             "limit); two values are the corner's temperature ends, -40 °C / 125 °C, with the margin of the "
             "worse; — where the row is not judged at that corner. A row that no corner bears on shows its one run "
             "under tt.", "",
             "| row | limit | tt | ss | ff | least margin | status | from |", "|---|---|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"]
        status, text = items.get(name, ("not run", ""))
        cells = measured.get(name) or logged(folder, row)
        columns = corner_cells(row, cells)
        if "once" in columns:
            columns.setdefault("tt", columns.pop("once"))
        shown = [columns.get(corner, "—") for corner in CORNERS]
        least = f"{margin(row, [value for value, _ in cells.values()]):+.3g}" if cells else "none"
        state = {"pass": "met", "fail": "missed", "error": "could not run at every corner"}.get(status, status)
        if row.get("stretch"):
            inside = [("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
                      for value, _ in cells.values()]
            state = ("met" if inside and all(inside) else "missed" if inside else "not measured") + \
                " (stretch, gates nothing)"
        reason = open_rows.get(f"zebra:spec:{name}")
        if reason and status != "pass":
            state += f"; pending: {reason}"
        elif status != "pass" and text:
            state += f"; {text}"
        kind = "model" if row["figure"].startswith("blocks.") else source(netlist for _, netlist in cells.values())
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(shown)} | {least} | {state} | {kind or 'none'} |")
    return "\n".join(lines)


def replace(document, text):
    body = document.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(body):
        raise ResultsError(f"{document.name} has no results markers")
    document.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", body))


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    text = table(Path(argv[0]), argv[1])
    for document in DOCUMENTS:
        replace(document, text)


if __name__ == "__main__":
    main(sys.argv[1:])
