"""Results tables for README.md and docs/datasheet.md, generated from one signoff run's report.

    python zebra/results.py RUN_FOLDER ["RUN NAME"]

RUN_FOLDER is that run's build/signoff/zebra; the tables replace the text between the markers
'<!-- results: begin -->' and '<!-- results: end -->' in each document, and the power by block the text
between '<!-- power: begin -->' and '<!-- power: end -->' and the block figures the text between
'<!-- blocks: begin -->' and '<!-- blocks: end -->' in the datasheet.

A run is named by its commit, date and kind (CI on a clean clone, signoff sim, design run), never by a
folder: RUN NAME gives it, else the run's own stamp (RUN_FOLDER/run.txt, 'commit SHA' and 'started DATE'
lines, as make margins writes, with a 'kind' line or the 'command' it ran); a run with neither is
refused."""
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


STAMP = "run.txt"
# a run's kind, as its name must say it
KINDS = ((r"\bCI\b", 0), (r"\bsignoff sim\b", re.I), (r"\bdesign run\b", re.I))
# the kind of a stamped run without a 'kind' line, from the command it ran
COMMAND_KINDS = (("signoff sim ", "signoff sim"), ("signoff run ", "design run"))
COMMIT = re.compile(r"\b[0-9a-f]{7,40}\b")
DATE = re.compile(r"\b\d{4}-\d{2}-\d{2}\b")
# a folder of the machine: an absolute or home path, or one under the tree's build/
FOLDER = re.compile(r"(?:^|[\s(`'\"=])(?:~?/\S|build/)")


def check_name(name):
    """A run's name as given: it must say the commit, the date and the kind, and name no folder."""
    name = " ".join(str(name or "").split())
    if not name:
        raise ResultsError("the run has no name: give its commit, date and kind, or a folder with its run.txt")
    kind = any(re.search(pattern, name, flags) for pattern, flags in KINDS)
    said = (("a commit", COMMIT.search(name)), ("a date (YYYY-MM-DD)", DATE.search(name)),
            ("a kind (CI, signoff sim, design run)", kind))
    missing = [what for what, found in said if not found]
    if missing:
        raise ResultsError(f"the run's name {name!r} lacks {', '.join(missing)}")
    if FOLDER.search(name):
        raise ResultsError(f"the run's name {name!r} names a folder of the machine: name it by commit, date and kind")
    return name


def read_stamp(folder):
    """{key: value} of a run's stamp (run.txt in its folder, one 'key value' a line); a missing stamp, or one
    without a commit or a start, is refused."""
    path = Path(folder) / STAMP
    if not path.is_file():
        raise ResultsError(f"{path} is missing: the run has no stamp ('commit SHA', 'started DATE'; make margins "
                           "writes it), so give its name")
    stamp = {}
    for line in path.read_text().splitlines():
        key, _, value = line.strip().partition(" ")
        if key:
            stamp[key] = value.strip()
    for key in ("commit", "started"):
        if not stamp.get(key):
            raise ResultsError(f"{path} names no {key}")
    return stamp


def stamp_kind(stamp):
    """A stamped run's kind: its 'kind' line, else from the command it ran."""
    if stamp.get("kind"):
        return stamp["kind"]
    command = stamp.get("command", "") + " "
    for start, kind in COMMAND_KINDS:
        if command.startswith(start):
            return kind
    raise ResultsError(f"the stamp names no kind and no command it can be told from ({command.strip() or 'none'})")


def stamp_name(stamp):
    """'KIND of COMMIT, started DATE' from a stamp, checked as a name."""
    return check_name(f"{stamp_kind(stamp)} of {stamp['commit']}, started {stamp['started']}")


def run_name(folder, name=None):
    """The name given, checked; else the one the run's stamp gives."""
    if str(name or "").strip():
        return check_name(name)
    return stamp_name(read_stamp(folder))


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
        if row["figure"].startswith("blocks."):
            kind = "model"
        elif row["figure"].startswith("flow."):
            kind = "routed logic (OpenROAD, the kit's slow and fast Liberty)"
        else:
            kind = source(netlist for _, netlist in cells.values())
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(shown)} | {least} | {state} | {kind or 'none'} |")
    return "\n".join(lines)


POWER_BEGIN, POWER_END = "<!-- power: begin -->", "<!-- power: end -->"


def printed(log, figure):
    """A figure a bench printed ('NAME = VALUE') in its log; missing or unreadable fails."""
    log = Path(log)
    if not log.is_file():
        raise ResultsError(f"{log} is missing")
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"{re.escape(figure)} = (\S+)", line.strip())
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise ResultsError(f"{log}: cannot read {line.strip()!r}") from None
    raise ResultsError(f"{log} prints no {figure}")


def power_table(folder, run, corner="tt"):
    """Power by block at a corner: the whole loop's VDDL power (loop bench, run (b)) and the shares the
    block benches of the same run give, the rest by difference."""
    spec = Path(folder) / "spec"
    vdd = next(float(entry["vdd"]) for entry in tomllib.loads(LIMITS.read_text())["corner"]
               if entry["name"] == corner)
    total = printed(spec / "loop" / corner / "command.log", "power_mw")
    figures = spec / "loop" / corner / "loop" / "block_figures.json"
    try:
        lock = json.loads(figures.read_text())["lock"]
        ring_ma, vring = float(lock["ring_current_ma"]), float(lock["vring_lock_v"])
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise ResultsError(f"{figures}: no lock point ({problem})") from None
    amplifier = [printed(spec / "vreg" / corner / "command.log", f"amplifier_current_ma_{end}") * vdd
                 for end in ("cold", "hot")]
    pump = printed(spec / "pump" / corner / "command.log", "power_uw") / 1e3
    ring, header = ring_ma * vring, ring_ma * (vdd - vring)
    amplifier_mean = sum(amplifier) / 2
    rest = total - ring - header - amplifier_mean - pump
    lines = [f"Generated by `zebra/results.py` from {run}, at {corner} ({vdd:g} V), schematic netlists. The total is "
             "the loop bench's whole-deck average over run (b); the shares are the block benches' figures of the "
             "same run, and the last line is the total less the others (an estimate: the regulator's amplifier is "
             "measured at the corner's two temperature ends, and their mean stands for the corner's own).", "",
             "| block | power (mW) | from |", "|---|---|---|",
             f"| whole PLL from VDDL | {total:.3f} | loop bench, run (b), corner temperature |",
             f"| ring at VRING (ring current x VRING) | {ring:.3f} | loop bench's lock point through vreg: "
             f"{ring_ma:.3f} mA at {vring:.4f} V |",
             f"| regulator header (ring current x (VDDL - VRING)) | {header:.3f} | the same lock point |",
             f"| regulator amplifier and bias of its mirrors | {amplifier_mean:.3f} ({amplifier[0]:.3f} at -40 °C, "
             f"{amplifier[1]:.3f} at 125 °C) | vreg bench, amplifier current x VDDL |",
             f"| detector and pump | {pump:.3f} | pump bench, zero-phase run |",
             f"| buffers, divider, lock detector, bias (by difference) | {rest:.3f} | total less the lines above |"]
    return "\n".join(lines)


BLOCKS_BEGIN, BLOCKS_END = "<!-- blocks: begin -->", "<!-- blocks: end -->"
# (block, what, bench, figures): figures printed by the benches of a sign-off run; two figures are the
# corner's temperature ends, cold first
BLOCK_FIGURES = [
    ("detector", "reset pulse (ps)", "pump", ["reset_pulse_ps"]),
    ("detector", "UP/UPB skew (ps)", "pump", ["skew_up_ps"]),
    ("pump", "Icp up at VCTRL 0.35 V (uA)", "pump", ["icp_up_350mv_ua"]),
    ("pump", "Icp up at VCTRL 0.5 V (uA)", "pump", ["icp_up_500mv_ua"]),
    ("pump", "worst up/down mismatch, 0.2-0.5 V (%)", "pump", ["icp_mismatch_pct"]),
    ("lock window", "window, REF late / FB late at -40 C (ps)", "lockdet", ["window_up_ps_m40c", "window_dn_ps_m40c"]),
    ("lock window", "window, REF late / FB late at 125 C (ps)", "lockdet", ["window_up_ps_125c", "window_dn_ps_125c"]),
    ("regulator", "tuning bandwidth with the ring as load (MHz)", "blocks", ["tune_bw_mhz"]),
    ("regulator", "VDDL to VRING at 50 MHz, -40 / 125 C (dB)", "vreg", ["psr_50mhz_ring_db_cold", "psr_50mhz_ring_db_hot"]),
    ("regulator", "VRING noise, 1-100 MHz, -40 / 125 C (nV/rtHz)", "vreg", ["noise_max_nv_cold", "noise_max_nv_hot"]),
    ("regulator", "amplifier current, -40 / 125 C (mA)", "vreg", ["amplifier_current_ma_cold", "amplifier_current_ma_hot"]),
    ("ring", "lock band", "blocks", ["lock_band"]),
    ("ring", "VTUNE at 4 GHz (V)", "blocks", ["vtune_lock_v"]),
    ("ring", "Kvco at lock (GHz/V)", "blocks", ["kvco_ghz_per_v"]),
    ("ring", "ring power at lock, -40 / 125 C (mW)", "vco", ["ring_power_mw"]),
    ("divider", "div16 delay at 4 GHz (ps)", "blocks", ["div_delay_ps"]),
    ("filter", "preset settling (ns)", "blocks", ["preset_settle_ns"]),
    ("ring", "band bits' settling (ns)", "blocks", ["band_settle_ns"]),
    ("spacing", "mean of the 20 seeds (ps rms)", "spacing", ["err_rms_mean_ps"]),
]


def bench_logs(folder, bench, corner):
    """A bench's logs at a corner: its one folder, or its temperature-end folders cold first."""
    spec = Path(folder) / "spec" / bench
    one = spec / corner / "command.log"
    if one.is_file():
        return [one]
    ends = sorted(spec.glob(f"{corner}_temp_*/command.log"), key=lambda log: float(log.parent.name.split("_temp_")[1]))
    if not ends:
        raise ResultsError(f"{spec} holds no log at {corner}")
    return ends


def block_table(folder, run):
    lines = [f"Generated by `zebra/results.py` from {run}: figures the benches printed at each corner, schematic "
             "netlists; two values are the corner's temperature ends, -40 °C / 125 °C, where the bench runs both.", "",
             "| block | figure | bench | tt | ss | ff |", "|---|---|---|---|---|---|"]
    for block, what, bench, names in BLOCK_FIGURES:
        cells = []
        for corner in CORNERS:
            found = [printed(log, name) for log in bench_logs(folder, bench, corner) for name in names]
            cells.append(" / ".join(f"{value:.4g}" for value in found))
        lines.append(f"| {block} | {what} | {bench} | {' | '.join(cells)} |")
    return "\n".join(lines)


def replace(document, text, begin=BEGIN, end=END):
    body = document.read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(body):
        raise ResultsError(f"{document.name} has no markers {begin}")
    document.write_text(pattern.sub(lambda _: f"{begin}\n{text}\n{end}", body))


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit(__doc__)
    folder = Path(argv[0])
    name = run_name(folder, argv[1] if len(argv) == 2 else None)
    text = table(folder, name)
    power = power_table(folder, name)
    blocks = block_table(folder, name)
    for document in DOCUMENTS:
        replace(document, text)
    replace(DOCUMENTS[1], power, POWER_BEGIN, POWER_END)
    replace(DOCUMENTS[1], blocks, BLOCKS_BEGIN, BLOCKS_END)


if __name__ == "__main__":
    main(sys.argv[1:])
