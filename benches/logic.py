"""The logic's bench: the cocotb cases of tb/logic_cases.py around the phase-domain model, then the Icarus
reset test; prints a line a case, failures and reset_unknown_bits. The model runs on the committed band
tables (tests/cases/bands_*.json), which make band-tables must regenerate after a change to the blocks."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tb"
TOP = "zebra_logic"
CASES = ["cold_start_tt", "cold_start_ss", "cold_start_ff", "dead_ring", "no_band_reaches_target",
         "target_beyond_band_0", "target_beyond_band_31", "target_at_band_0", "target_at_band_31",
         "target_on_band_edge", "vco_pinned_0p1_percent", "vco_pinned_1_percent", "fb_jitter_50ps",
         "loss_of_lock_and_relock", "preset_band_lock_time_tt", "preset_band_lock_time_ss",
         "preset_band_change_lock_time_ss", "registers_and_enable", "count_guard_drops_lock",
         "restart_during_bias_wait", "restart_alone_keeps_enable"]
TABLES = [ROOT / "tests" / "cases" / f"bands_{corner}.json" for corner in ("tt", "ss", "ff")]


class BenchError(RuntimeError):
    pass


def folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    return base / "logic"


def tools(names=CASES):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    try:
        import cocotb
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    if not cocotb.__version__.startswith("2."):
        raise BenchError(f"cocotb {cocotb.__version__} found, 2.x needed")
    if not RTL:
        raise BenchError("no rtl/*.sv")
    corners = {name[-2:] for name in names if name[-3:] in ("_tt", "_ss", "_ff")} | {"tt"}
    absent = [path.name for path in TABLES if path.stem[-2:] in corners and not path.exists()]
    if absent:
        raise BenchError(f"band tables missing: {', '.join(absent)} (make band-tables)")


def results(path):
    """Pass or fail of each case in a cocotb results file; a garbled or missing file raises."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results file {path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a case in the results has no name")
        problem = case.find("failure")
        problem = case.find("error") if problem is None else problem
        skipped = case.find("skipped") is not None
        outcome[name] = "skipped" if skipped else ("fail" if problem is not None else "pass")
        if problem is not None:
            outcome[name] += ": " + (problem.get("message") or problem.text or "").strip().splitlines()[0][:160]
        simulated = [item.get("value") for item in case.iter("property") if item.get("name") == "sim_time_duration"]
        outcome[name + ":time"] = f"{float(simulated[0]) / 1e3:.1f} us simulated" if simulated else "no simulated time"
    return outcome


def run_cases(work, names=None):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build = work / "sim"
    runner.build(sources=RTL, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build, always=True,
                 log_file=work / "build.log")
    results_file = work / "results.xml"
    if results_file.exists():
        results_file.unlink()
    if str(TB) not in sys.path:
        sys.path.insert(0, str(TB))
    environment = dict(COCOTB_RANDOM_SEED="1")
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=build, test_dir=work,
                    results_xml=str(results_file), extra_env=environment, seed=1,
                    testcase=names, log_file=work / "cases.log")
    except SystemExit as stop:
        raise BenchError(f"the simulator stopped with code {stop.code}: see {work / 'cases.log'}") from None
    return results(results_file)


def reset_test(work):
    """Output bits that are ever x or z from the first clock edge in reset on, by Icarus."""
    image = work / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TB / "reset_test.sv")] + [str(p) for p in RTL],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed on the reset test: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    return parse_reset(ran.stdout, ran.returncode)


def parse_reset(text, code=0):
    found = re.findall(r"^reset_unknown_bits = (\d+)$", text, re.M)
    if code or len(found) != 1 or "reset_test_complete" not in text:
        raise BenchError(f"the reset test did not finish (exit {code})")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args(argv)
    names = arguments.case or CASES
    unknown = sorted(set(names) - set(CASES))
    if unknown:
        raise BenchError(f"no such case: {', '.join(unknown)}")
    tools(names)
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    began = time.process_time(), time.time()
    outcome = run_cases(work, names)
    missing = [name for name in names if name not in outcome]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    failures = 0
    for name in names:
        verdict = outcome[name]
        failures += verdict != "pass"
        print(f"# case {name}: {verdict} ({outcome[name + ':time']})")
    unknown_bits = reset_test(work)
    children = os.times()
    cpu = children.children_user + children.children_system + time.process_time() - began[0]
    print(f"# {len(names)} cases, {cpu:.0f} s of CPU, {time.time() - began[1]:.0f} s")
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {unknown_bits}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic.py: {error}")
