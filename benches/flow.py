"""The logic's flow bench: rtl/ through the stock OpenROAD flow of the asap7 platform (flow/run.sh, into
build/flow/), then the routed block's figures from the flow's reports: route_violations (DRC errors and
antenna nets after detailed routing), and setup_slack_ns and hold_slack_ns, the worst of each corner's own
worst slack over slow and fast on the final extraction (flow/corners.tcl writes 6_corners.rpt). The SDC
times no path between REF and FB or from ERRUP and ERRDN, so a data path that reaches a register other than
a synchroniser's first stage would pass unseen: the same report lists each, and one fails the bench.
A missing report, corner or figure, or a line it cannot read, stops the bench with an error."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("asap7") / "zebra_logic" / "zebra"    # platform, design nickname, flow variant (flow/run.sh)
CORNERS = ("slow", "fast")                          # flow/config.mk: CORNERS = slow fast
CHECKS = ("setup", "hold")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
LINE = re.compile(r"corner (\S+) (setup|hold) (-?\d+(?:\.\d+)?) ps")
CROSSINGS = re.compile(r"crossings outside the synchroniser (\d+)")


class BenchError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no readable report {path}: {error.strerror}") from None


def corner_slacks(text):
    """{corner: {check: slack in ps}} from the 'corner NAME setup|hold SLACK ps' lines of 6_corners.rpt.
    Every line that starts with 'corner ' must read whole; a repeated figure is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("corner "):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"line {number} of the corner report is garbled: {line.strip()!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if not math.isfinite(value) or abs(value) > 1e6:
            raise BenchError(f"line {number}: {corner} {check} slack {value} ps is no path's slack (nothing timed?)")
        if check in found.get(corner, {}):
            raise BenchError(f"line {number}: {corner} {check} slack given twice")
        found.setdefault(corner, {})[check] = value
    return found


def crossings(text):
    """The data paths between REF and FB that do not end in the synchroniser's first stage, as the corner
    report lists them (the SDC's asynchronous clock groups hide them from timing); the count line must be
    there once and agree with the lines listed."""
    counts = [CROSSINGS.fullmatch(line.strip()) for line in text.splitlines() if line.startswith("crossings ")]
    if len(counts) != 1 or counts[0] is None:
        raise BenchError("the corner report has no readable 'crossings outside the synchroniser N' line")
    listed = [line[len("crossing "):].strip() for line in text.splitlines() if line.startswith("crossing ")]
    if len(listed) != int(counts[0].group(1)):
        raise BenchError(f"the corner report counts {counts[0].group(1)} crossings and lists {len(listed)}")
    return listed


def worst_slacks(found, corners=CORNERS):
    """Worst setup and hold slack (ps) over the corners, and the corner of each; every corner and check
    must be present."""
    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if check not in found.get(corner, {})]
    if missing:
        raise BenchError(f"the corner report lacks: {', '.join(missing)}")
    worst = {}
    for check in CHECKS:
        corner = min(corners, key=lambda name: found[name][check])
        worst[check] = (found[corner][check], corner)
    return worst


def metrics_json(text, which):
    """A stage's metrics JSON; text that is not JSON fails."""
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"the {which} metrics are not JSON: {error}") from None


def route_violations(text):
    """DRC errors plus antenna-violating nets after detailed routing, from the route stage's metrics JSON."""
    metrics = metrics_json(text, "route")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BenchError(f"the route metrics have no count {key} (found {value!r})")
        total += value
    return total


def cell_count(text):
    """Standard cells of the finished block (fill and tap cells aside) from the final report's metrics JSON."""
    metrics = metrics_json(text, "final")
    try:
        total = metrics["finish__design__instance__count__stdcell"]
        taps = metrics.get("finish__design__instance__count__class:tap_cell", 0)
    except (KeyError, TypeError):
        raise BenchError("the final metrics have no cell count") from None
    return total - taps


def figures(work=WORK):
    """The bench's figures from a finished flow under work."""
    reports, logs = work / "reports" / STAGE, work / "logs" / STAGE
    text = read(reports / "6_corners.rpt")
    hidden = crossings(text)
    if hidden:
        raise BenchError("asynchronous paths reach registers outside the synchroniser, untimed: " + "; ".join(hidden))
    worst = worst_slacks(corner_slacks(text))
    return dict(route_violations=route_violations(read(logs / "5_2_route.json")),
                setup_ps=worst["setup"], hold_ps=worst["hold"], cells=cell_count(read(logs / "6_report.json")))


def run_flow(work=WORK):
    """The whole flow from a clean variant folder; returns (wall s, CPU s) of the flow's processes."""
    missing = [tool for tool in ("make", "openroad", "yosys") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").exists():
        raise BenchError("FLOW_HOME does not name the stock OpenROAD flow")
    for kind in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / kind / STAGE, ignore_errors=True)    # no stale report is read as this run's
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    began, before = time.time(), os.times()
    with open(log, "w") as out:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    after = os.times()
    if done.returncode:
        tail = "".join(log.read_text().splitlines(keepends=True)[-15:])
        raise BenchError(f"the flow stopped with exit {done.returncode} (log {log}):\n{tail}")
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return time.time() - began, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the last finished flow, do not run it")
    arguments = parser.parse_args(argv)
    if not arguments.reports_only:
        wall, cpu = run_flow()
        print(f"# flow: {wall / 60:.1f} minutes wall, {cpu / 60:.1f} CPU-minutes (log build/flow/flow.log)")
    print("\n".join(lines(figures())))


def lines(found):
    """The bench's output: comments, then the figures, slack in ns (the reports are in ps)."""
    return [f"# {found['cells']} standard cells (fill and tap cells aside)",
            f"# worst setup at {found['setup_ps'][1]}, worst hold at {found['hold_ps'][1]} (worst_slack -corner, final session)",
            f"route_violations = {found['route_violations']}",
            f"setup_slack_ns = {found['setup_ps'][0] / 1000:.4f}",
            f"hold_slack_ns = {found['hold_ps'][0] / 1000:.4f}"]


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"flow.py: {error}")
