"""Each block's shortest bench at the crossings of the specification's ranges that the three signoff
corners leave out: slow devices cold, fast devices hot at the low supply, and the passives' spread
against the devices' corner. Writes the crossings section of docs/datasheet.md."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

PROCESSES = ("tt", "ss", "ff")
REPORT = ROOT / "docs" / "datasheet.md"
BEGIN, END = "<!-- crossings: begin -->", "<!-- crossings: end -->"
COMMAND = "make crossings"
JOBS = 2
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    rfac: float
    cfac: float
    about: str


CROSSINGS = (
    Crossing("ss_cold", "ss", -40, 0.665, 1.2, 1.2, "slow devices at -40 C, 0.665 V, passives x1.2"),
    Crossing("ff_hot_low", "ff", 125, 0.665, 0.8, 0.8, "fast devices at 125 C and 0.665 V, passives x0.8"),
    Crossing("ss_passives_low", "ss", 125, 0.665, 0.8, 0.8, "slow devices at 125 C, 0.665 V, passives x0.8"),
    Crossing("ff_passives_high", "ff", -40, 0.735, 1.2, 1.2, "fast devices at -40 C, 0.735 V, passives x1.2"),
)


def header_text(crossing, pdk=None):
    """The corner header of one crossing, in the form of the locked corners' header: the process model
    of its devices, the seed, temperature, supply, passives' spread and the project's parameters."""
    if crossing.process not in PROCESSES:
        raise CrossingError(f"crossing {crossing.name}: no process named {crossing.process!r} "
                            f"(the kit has {', '.join(PROCESSES)})")
    for key in ("temp", "vdd", "rfac", "cfac"):
        value = getattr(crossing, key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossingError(f"crossing {crossing.name}: {key} is not a number")
    if not (-40 <= crossing.temp <= 125 and 0.665 <= crossing.vdd <= 0.735 and crossing.vdd > 0):
        raise CrossingError(f"crossing {crossing.name} lies outside the specification's ranges")
    if not (0.8 <= crossing.rfac <= 1.2 and 0.8 <= crossing.cfac <= 1.2):
        raise CrossingError(f"crossing {crossing.name}: passives' spread outside x0.8 to x1.2")
    pdk = pdk or os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {crossing.name}: {crossing.about}",
             f".include {pdk}/asap7/models/ngspice/7nm_{crossing.process.upper()}.pm",
             ".option seed=1", f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}",
             f".param rfac={crossing.rfac:g}", f".param cfac={crossing.cfac:g}",
             f'.include "{ROOT / "signoff" / "params.spice"}"']
    return "\n".join(lines) + "\n"


def environment(crossing, folder, pdk=None):
    """The variables through which zebra/spice.py takes its corner, pointing at the crossing's header."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(crossing, pdk))
    model = re.search(r"^\.include (\S+\.pm)$", header.read_text(), re.M).group(1)
    if not Path(model).exists():
        raise CrossingError(f"crossing {crossing.name}: model file {model} is missing")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_CORNER=crossing.name, SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=f"{crossing.vdd:g}", SIGNOFF_TEMP=f"{crossing.temp:g}",
               SIGNOFF_RFAC=f"{crossing.rfac:g}", SIGNOFF_CFAC=f"{crossing.cfac:g}")
    env.pop("SIGNOFF_NETLIST", None)
    return env


def parse_figures(text, wanted):
    """The wanted figures from a bench's printed `name = value` lines. A wanted figure that is missing,
    printed twice, or not a finite number raises; other lines are left alone."""
    found, problems = collect_figures(text, wanted)
    if problems:
        raise CrossingError("; ".join(problems))
    return found


def collect_figures(text, wanted):
    """The wanted figures that a bench printed well, and a line for each one it did not."""
    found, problems = {}, []
    for line in text.splitlines():
        if line.lstrip().startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            if any(re.match(rf"^\s*{name}\b", line) for name in wanted):
                problems.append(f"garbled figure line: {line.strip()!r}")
            continue
        name, value = match.groups()
        if name in found:
            problems.append(f"figure {name} printed twice")
            continue
        try:
            number = float(value)
        except ValueError:
            problems.append(f"figure {name} is not a number: {value!r}")
            continue
        if not math.isfinite(number):
            problems.append(f"figure {name} is not finite: {value!r}")
            continue
        found[name] = number
    missing = [name for name in wanted if name not in found and not any(name in problem for problem in problems)]
    if missing:
        problems.append(f"figures missing: {', '.join(missing)}")
    return found, problems


def best_band(rooms):
    """The band code with the most room for 4 GHz, from {code: room}; rooms that are not numbers raise."""
    if not rooms or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in rooms.values()):
        raise CrossingError(f"no band rooms to choose from: {rooms}")
    return max(rooms, key=rooms.get)


def worst_magnitude(values):
    """The largest magnitude of signed values (mismatch of either sign)."""
    values = list(values)
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CrossingError(f"no finite values to take the worst of: {values}")
    return max(abs(value) for value in values)


# the short runs, each in its own process at the crossing's header

def short_vco():
    """The ring through vreg and ibias at the crossing: the regulator's window, the band that holds 4 GHz
    (vco.straddle: a walk from the band the end bands predict, over the middles of the window's ends), the lock point there, start-up from VRING
    ramps and from supply ramps through the regulator, and VRING's settling after START's release."""
    import vco
    if not vco.regulator_built():
        raise CrossingError("vreg and ibias are not built: the ring is tuned through them")
    folder = vco.FOLDER
    window = vco.regulator_window(folder, True)
    rows = {}

    def row(band):
        if band not in rows:
            low, high = vco.sweep(band, [window[vco.VTUNE_LOW], window[vco.VTUNE_HIGH]], folder, False,
                                  name=f"band{band:02d}")
            low["vtune"], high["vtune"] = vco.VTUNE_LOW, vco.VTUNE_HIGH
            rows[band] = (band, low, high)
        return rows[band]

    def middle(band):
        return (row(band)[1]["f_ghz"] + row(band)[2]["f_ghz"]) / 2

    faster, slower = 0, vco.BANDS - 1
    if not middle(faster) > vco.TARGET_GHZ > middle(slower) > 0:
        raise CrossingError(f"4 GHz lies outside the bands' middles ({middle(faster):.3f} to {middle(slower):.3f} GHz)")
    faster, slower = vco.straddle(middle, vco.predicted_band(row(faster), row(slower)), faster, slower)

    def room(band):
        _, low, high = row(band)
        return min(vco.TARGET_GHZ - low["f_ghz"], high["f_ghz"] - vco.TARGET_GHZ) / vco.TARGET_GHZ * 100

    band = best_band({code: room(code) for code in (faster, slower)})
    lock = vco.lock_point(folder, rows, True, band=band)
    searched = [f"{code} ({low['f_ghz']:.3f}-{high['f_ghz']:.3f} GHz)" for code, low, high in
                (rows[key] for key in sorted(rows))]
    print(f"# bands searched: {', '.join(searched)}")
    print(f"lock_band = {band}")
    print(f"center_room_pct = {room(band):.4g}")
    for key in ("vtune_lock_v", "kvco_ghz_per_v", "vring_lock_v", "ring_current_ma"):
        print(f"{key} = {lock[key]:.4g}")

    failed = []
    try:
        failures, notes = vco.start_failures(folder, lock["vring_lock_v"], band)
        print("\n".join(f"# start: {note}" for note in notes))
        print(f"start_failures = {failures}")
    except Exception as error:
        failed.append(f"VRING ramps: {error}")
    try:
        failures, notes = vco.regulated_start_failures(folder, band, lock["vtune_lock_v"])
        print("\n".join(f"# start: {note}" for note in notes))
        print(f"regulated_start_failures = {failures}")
    except Exception as error:
        failed.append(f"supply ramps through vreg: {error}")
    try:
        release = vco.release_settling(folder, band, lock["vtune_lock_v"])
        print(f"vring_settle_ns = {release['settle_ns']:.4g}")
        print(f"ring_power_mw = {release['running_current_ma'] * release['vring_final_v']:.4g}")
    except Exception as error:
        failed.append(f"START release: {error}")
    if vco.GEAR_RETRIES:
        print(f"# run again with gear integration: {', '.join(vco.GEAR_RETRIES)}")
    if failed:
        sys.exit("stopped: " + "; ".join(failed))


def short_pump():
    """The detector idle with CP_EN low, then the pump's currents at the control window's ends and middle."""
    import pump
    held = pump.enable_check()
    print(f"idle_up_max_mv = {held['up'] * 1e3:.3f}")
    print(f"idle_dn_max_mv = {held['dn'] * 1e3:.3f}")
    print(f"idle_charge_fc = {held['charge'] * 1e15:.4f}")
    print(f"enabled_up_width_ps = {min(held['up_widths']) * 1e12:.1f}")
    mismatches = []
    for vctrl in pump.WINDOW:
        currents = pump.pump_currents(vctrl)
        tag = f"{round(vctrl * 1000)}mv"
        mismatches.append(pump.mismatch_pct(currents["up"], currents["dn"]))
        print(f"icp_up_{tag}_ua = {currents['up'] * 1e6:.2f}")
        print(f"icp_dn_{tag}_ua = {currents['dn'] * 1e6:.2f}")
    print(f"icp_mismatch_pct = {worst_magnitude(mismatches):.3f}")
    print(f"reruns = {len(pump.RERUNS)}")


def short_lockdet():
    """The lock window at the crossing's own temperature: fixed cases, window edges and flag timing."""
    import lockdet
    import pump
    figures = lockdet.measure_window()
    for key, value in figures.items():
        print(f"{key} = {value:.1f}")
    print(f"reruns = {len(pump.RERUNS)}")


def short_divider():
    """div16 through its tap buffer at the band ends of the crossing (band 31 at the low end of the
    control window, band 0 at its high end, VRING from vreg's window) and at 4 GHz."""
    import clock
    import vco
    folder = Path(os.environ["SIGNOFF_DIR"]) / "ends"
    window = vco.regulator_window(folder, True)
    cases = []
    for band, end in ((vco.BANDS - 1, vco.VTUNE_LOW), (0, vco.VTUNE_HIGH)):
        point = vco.sweep(band, [window[end]], folder, False, name=f"end{band:02d}")[0]
        if not point["f_ghz"] > 0:
            raise CrossingError(f"band {band} does not oscillate")
        cases.append((f"band{band:02d}", point["f_ghz"] * 1e9, point["vring_v"], None))
    results, total = clock.divider_range(cases)
    for result in results:
        print(f"# {result['label']}: {result['frequency'] / 1e9:.3f} GHz, VRING {result['swing']:.4f} V, "
              f"{result['errors']} miscounted FB periods")
        print(f"f_{result['label']}_ghz = {result['frequency'] / 1e9:.4g}")
        print(f"div_errors_{result['label']} = {result['errors']}")
    print(f"div_errors = {total}")
    divider = clock.measure_divider()
    print(f"div_delay_ps = {divider['div_delay_ps']:.4g}")
    print(f"div_ok = {divider['div_ok']}")


def short_split():
    """The split's settling run as benches/loop.py makes it (block figures, fitted ring and divider, run
    from the PRESET release with the model's worst band offset), at the crossing."""
    import loop
    folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    lock, params, extra = loop.block_figures(folder / "blocks")
    loop.print_blocks(lock, params, extra)
    split, case, fit = loop.settle_loop(folder / "split", lock, params, extra)
    loop.print_split(split, params, case, extra, fit)


SHORT = {"vco": short_vco, "split": short_split, "pump": short_pump, "lockdet": short_lockdet, "divider": short_divider}


@dataclass(frozen=True)
class Figure:
    name: str
    about: str
    low: float = None
    high: float = None
    source: str = ""


BLOCKS = {
    "vco": dict(
        about="ring through vreg and ibias: lock band, lock point and start-up",
        command=["benches/crossings.py", "--short", "vco"], short="composed from benches/vco.py's functions "
        "(its own main sweeps all 32 bands and both temperature ends)",
        figures=[
            Figure("lock_band", "band that holds 4 GHz"),
            Figure("center_room_pct", "room for 4 GHz in that band (%)", 3, None,
                   "specification, band_drift_room"),
            Figure("vtune_lock_v", "VTUNE at 4 GHz (V)", 0.2, 0.5, "architecture, Loop: control window"),
            Figure("kvco_ghz_per_v", "Kvco at lock (GHz/V)", 2.0, 3.0, "architecture, Loop: 2.5 GHz/V +-20 %"),
            Figure("vring_lock_v", "VRING at lock (V)"),
            Figure("ring_current_ma", "ring current (mA)"),
            Figure("start_failures", "VRING ramps (10 ns, 10 us) without a start", None, 0,
                   "specification, ring_startup"),
            Figure("regulated_start_failures", "supply ramps through vreg without a start", None, 0,
                   "specification, ring_startup"),
            Figure("vring_settle_ns", "VRING within 0.2 mV after START's release (ns)"),
            Figure("ring_power_mw", "ring power (mW)", None, 3.0 * 1.3, "architecture, Budgets: ring 3 mW, +30 %"),
        ]),
    "vreg": dict(
        about="regulator and bias with the ring fitted at its lock band as load",
        command=["benches/vreg.py", "--no-bias-sweep"], short="its own main at the header's temperature",
        figures=[
            Figure("vring_at_vmid_v", "VRING at VMID (V)"),
            Figure("k_eff_mid", "tuning gain k at VMID", 0.25 * 0.8, 0.25 * 1.2, "architecture, Loop: k 0.25 +-20 %"),
            Figure("k_eff_low", "k at VTUNE 0.2 V"),
            Figure("k_eff_high", "k at VTUNE 0.5 V"),
            Figure("tune_bw_mhz", "tuning bandwidth (MHz)", 40 * 3.8, None, "architecture, Blocks and ports: 40 fc"),
            Figure("psr_50mhz_ring_db", "VDDL to VRING at 50 MHz, running ring (dB)", None, -36,
                   "architecture, Blocks and ports: vreg"),
            Figure("header_gate_margin_v", "header gate beyond 0.2 V below VDDL (V)", 0, None,
                   "architecture, Blocks and ports: vreg"),
            Figure("header_vsd_min_v", "least header VSD (V)"),
            Figure("noise_max_nv", "VRING noise, 1-100 MHz (nV/rtHz)", None, 5, "architecture, Blocks and ports: vreg"),
            Figure("amplifier_current_ma", "amplifier current (mA)"),
            Figure("bias_startup_ua", "bias current after start-up (uA)"),
        ]),
    "pump": dict(
        about="detector idle with CP_EN low, pump currents over the control window",
        command=["benches/crossings.py", "--short", "pump"], short="composed from benches/pump.py's functions "
        "(--quick still runs both temperature ends and the lock voltage alone)",
        figures=[
            Figure("idle_up_max_mv", "UP while CP_EN is low (mV)"),
            Figure("idle_dn_max_mv", "DN while CP_EN is low (mV)"),
            Figure("idle_charge_fc", "pump charge while CP_EN is low (fC)"),
            Figure("enabled_up_width_ps", "UP pulse for 1 ns error after CP_EN (ps)", 1000, 1300,
                   "the bench's own bound"),
            Figure("icp_up_200mv_ua", "Icp up at VCTRL 0.2 V (uA)"),
            Figure("icp_dn_200mv_ua", "Icp down at VCTRL 0.2 V (uA)"),
            Figure("icp_up_350mv_ua", "Icp up at VCTRL 0.35 V (uA)"),
            Figure("icp_dn_350mv_ua", "Icp down at VCTRL 0.35 V (uA)"),
            Figure("icp_up_500mv_ua", "Icp up at VCTRL 0.5 V (uA)"),
            Figure("icp_dn_500mv_ua", "Icp down at VCTRL 0.5 V (uA)"),
            Figure("icp_mismatch_pct", "worst up/down mismatch over 0.2-0.5 V (%)", None, 2, "architecture, Blocks and ports: cp"),
        ]),
    "lf_preset": dict(
        about="filter preset from empty and leakage with PRESET low",
        command=["benches/lf_preset.py"], short="its own main",
        figures=[
            Figure("preset_v", "VTUNE after preset (V)", 0.2, 0.5, "architecture, Loop: control window"),
            Figure("preset_settle_ns", "preset to within 1 mV (ns)", None, 700, "architecture, Budgets: precharge"),
            Figure("preset_tau_ns", "preset time constant (ns)", None, 250, "architecture, Blocks and ports: lf"),
            Figure("leak_na_0v2", "leakage into VCTRL at 0.2 V (nA)"),
            Figure("leak_na_0v5", "leakage into VCTRL at 0.5 V (nA)"),
            Figure("leak_offset_ps", "static offset from leakage (ps)"),
        ]),
    "lockdet": dict(
        about="lock window beside the detector, pump as load",
        command=["benches/crossings.py", "--short", "lockdet"], short="composed from benches/lockdet.py's "
        "measure_window (its own main runs both temperature ends)",
        figures=[
            Figure("window_up_ps", "window, REF leading (ps)", 40, 80, "architecture, Blocks and ports: lockdet"),
            Figure("window_dn_ps", "window, FB leading (ps)", 40, 80, "architecture, Blocks and ports: lockdet"),
            Figure("flag_valid_after_edge_ps", "flag valid after its edge (ps)", None, 2000,
                   "read at REF's falling edge"),
            Figure("flag_earliest_change_after_edge_ps", "earliest flag change after its edge (ps)"),
        ]),
    "divider": dict(
        about="the divider (div16) through its tap buffer at the band ends and at 4 GHz",
        command=["benches/crossings.py", "--short", "divider"], short="composed from benches/clock.py's "
        "divider_range and measure_divider (its own main runs the buffer too and prints no `=`)",
        figures=[
            Figure("f_band31_ghz", "slowest band end (GHz)", None, 3.6, "specification, band_low"),
            Figure("f_band00_ghz", "fastest band end (GHz)", 4.4, None, "specification, band_high"),
            Figure("div_errors_band31", "miscounted FB periods, slowest end", None, 0, "design review, DR-17"),
            Figure("div_errors_band00", "miscounted FB periods, fastest end", None, 0, "design review, DR-17"),
            Figure("div_delay_ps", "div16 delay at 4 GHz (ps)"),
            Figure("div_ok", "ratio 16 and reset at 4 GHz", 1, 1, "architecture, Loop: N = 16"),
        ]),
}
BLOCKS["split"] = dict(
    about="the split's settling run: detector, lock window, pump, filter, regulator and bias as transistors, "
          "ring and divider fitted at the crossing",
    command=["benches/crossings.py", "--short", "split"], short="composed from benches/loop.py's block figures "
    "and settling run (loop.py has no mode for the split alone); run only with --block split",
    figures=[
        Figure("bandwidth_mhz", "closed-loop bandwidth, model from the block figures (MHz)", 4, 8,
               "specification, bandwidth_low and bandwidth_high"),
        Figure("phase_margin_deg", "phase margin, model (deg)", 55, None, "specification, phase_margin"),
        Figure("lock_time_us", "lock time from a preset band, model (us)", None, 2.0, "specification, lock_time"),
        Figure("phase_err_pk_ps", "largest phase error, settled window (ps)", None, 20, "specification, lock_all"),
        Figure("settled", "settled by the settling rule", 1, 1, "architecture, Verification plan: settling rule"),
        Figure("split_lock_time_us", "lock time from the command, split run (us)", None, 2.0,
               "architecture, Budgets: lock"),
        Figure("model_lock_time_us", "the model's lock time from the same start (us)"),
        Figure("static_offset_ps", "static phase offset (ps)"),
        Figure("split_run_cpu_s", "CPU time of the settling run (s)"),
    ])
ORDER = ("vco", "vreg", "divider", "pump", "lockdet", "lf_preset")
ASKED_ONLY = ("split",)


def judge(figure, value):
    """True when the value lies within the figure's bounds, None when it has none."""
    if figure.low is None and figure.high is None:
        return None
    return (figure.low is None or value >= figure.low) and (figure.high is None or value <= figure.high)


def bound_text(figure):
    if figure.low is None and figure.high is None:
        return ""
    if figure.low is not None and figure.high is not None:
        text = f"{figure.low:g}" if figure.low == figure.high else f"{figure.low:g} to {figure.high:g}"
    elif figure.low is not None:
        text = f">= {figure.low:g}"
    else:
        text = f"<= {figure.high:g}"
    return f"{text} ({figure.source})"


def run_one(crossing, block, folder, python, pdk=None):
    """One block's short bench at one crossing in its own process: (figures, failure, CPU s, wall s)."""
    spec = BLOCKS[block]
    place = Path(folder) / crossing.name / block
    env = environment(crossing, place, pdk)
    log = place / "bench.log"
    began = time.time()
    with open(log, "w") as out:
        child = subprocess.Popen([python] + spec["command"], cwd=ROOT, env=env, stdout=out,
                                 stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    (place / "cost.txt").write_text(f"{child.returncode} {cpu:.1f} {time.time() - began:.1f}\n")
    return recall(crossing, block, folder)


def recall(crossing, block, folder):
    """The result of a run kept in its folder (its log and its exit code and cost), or None."""
    place = Path(folder) / crossing.name / block
    if not (place / "bench.log").exists() or not (place / "cost.txt").exists():
        return None
    code, cpu, wall = (place / "cost.txt").read_text().split()
    text = (place / "bench.log").read_text()
    found, problems = collect_figures(text, [figure.name for figure in BLOCKS[block]["figures"]])
    if int(code) != 0:
        tail = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        problems.insert(0, f"crashed (exit {code}): {tail[0][:400]}{simulator_cause(place)}")
    return found, "; ".join(problems) or None, float(cpu), float(wall)


def simulator_cause(place):
    """ngspice's own reason from the newest deck log below place that stopped on a time step."""
    logs = sorted(Path(place).rglob("*.log"), key=lambda path: path.stat().st_mtime, reverse=True)
    for log in logs:
        match = re.search(r"timestep too small; time = (\S+), timestep = \S+: trouble with node \"([^\"]+)\"",
                          log.read_text(errors="replace"), re.I)
        if match:
            return f" (ngspice: time step too small at node {match.group(2)}, {float(match.group(1)) * 1e9:.2f} ns)"
    return ""


def write_report(results, crossings, blocks, path=REPORT):
    lines = [f"This section is written by `{COMMAND}` (benches/crossings.py); do not edit it by hand. Each "
             "block's shortest bench runs once, on transistors (schematic netlists), at the crossings of "
             "process, temperature, supply and passives that the signoff corners tt, ss and ff leave out. "
             "A figure is shown beside its limit (a row of the specification) or its plan value (a section "
             "of the zebra-octet architecture or the design review); a figure outside it is marked *miss*. A cell "
             "reads failed where the bench stopped before printing that figure, and not run where the block was not "
             "asked for at that crossing.", "",
             "| crossing | devices | temperature | supply | passives |", "|---|---|---|---|---|"]
    for crossing in crossings:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.temp:g} C | {crossing.vdd:g} V | "
                     f"R x{crossing.rfac:g}, C x{crossing.cfac:g} |")
    problems = []
    for block in blocks:
        spec = BLOCKS[block]
        lines += ["", f"### {block}", "", f"{spec['about'][0].upper() + spec['about'][1:]}. Bench: {spec['short']}.", "",
                  "| figure | " + " | ".join(c.name for c in crossings) + " | limit or plan |",
                  "|---|" + "---|" * len(crossings) + "---|"]
        for figure in spec["figures"]:
            cells = []
            for crossing in crossings:
                if (crossing.name, block) not in results:
                    cells.append("not run")
                    continue
                figures, failure, _, _ = results[(crossing.name, block)]
                if figure.name not in figures:
                    cells.append("failed")
                    continue
                value = figures[figure.name]
                verdict = judge(figure, value)
                cells.append(f"{value:.4g}" + (" *miss*" if verdict is False else ""))
                if verdict is False:
                    problems.append(f"{block} at {crossing.name}: {figure.about} is {value:.4g}, "
                                    f"against {bound_text(figure)}.")
            lines.append(f"| {figure.about} | " + " | ".join(cells) + f" | {bound_text(figure)} |")
        for crossing in crossings:
            failure = results.get((crossing.name, block), (None, None))[1]
            if failure:
                problems.insert(0, f"{block} at {crossing.name} stopped: {failure.replace(str(ROOT) + '/', '')}")
    lines += ["", "### What stopped or missed", ""]
    lines += [f"- {problem}" for problem in problems] or ["Nothing: every bench ran and every figure met its bound."]
    default = sum(result[2] for (_, block), result in results.items() if block in ORDER)
    asked = sum(result[2] for (_, block), result in results.items() if block not in ORDER)
    lines += ["", "### Cost", "", f"The default set ({', '.join(ORDER)}) took {default / 60:.1f} CPU minutes, "
              f"{JOBS} runs at once, each ngspice on one thread."
              + (f" The runs asked for by name ({', '.join(ASKED_ONLY)}) took {asked / 60:.1f} more." if asked else ""),
              "", "| block | " + " | ".join(c.name for c in crossings) + " |", "|---|" + "---|" * len(crossings)]
    for block in blocks:
        lines.append(f"| {block} | " + " | ".join(
            f"{results[(c.name, block)][2] / 60:.1f} min" if (c.name, block) in results else "not run"
            for c in crossings) + " |")
    body = path.read_text() if path.exists() else ""
    if BEGIN not in body or END not in body or body.index(BEGIN) > body.index(END):
        raise SystemExit(f"{path} has no crossings markers")
    head, rest = body.split(BEGIN, 1)
    path.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + rest.split(END, 1)[1])
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--short", choices=sorted(SHORT), help="run one composed short bench at the corner in force")
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS])
    parser.add_argument("--block", action="append", choices=list(ORDER + ASKED_ONLY))
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--report-only", action="store_true", help="write the page from the runs kept in the folder")
    args = parser.parse_args(argv)
    if args.short:
        SHORT[args.short]()
        return 0

    crossings = [c for c in CROSSINGS if not args.crossing or c.name in args.crossing]
    blocks = [b for b in ORDER + ASKED_ONLY if b in (args.block or ORDER)]
    jobs = [] if args.report_only else [(crossing, block) for block in blocks for crossing in crossings]
    began = time.time()
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {job: pool.submit(run_one, *job, args.folder, sys.executable) for job in jobs}
        results = {(c.name, b): future.result() for (c, b), future in futures.items()}
    for (name, block), (figures, failure, cpu, _) in sorted(results.items()):
        print(f"# {block} at {name}: {failure or f'{len(figures)} figures'}, {cpu / 60:.1f} CPU min")
    print(f"cpu_min = {sum(result[2] for result in results.values()) / 60:.1f}")
    print(f"wall_min = {(time.time() - began) / 60:.1f}")
    crashed = [key for key, result in results.items() if result[1]]
    print(f"runs_failed = {len(crashed)}")

    # the page holds every run kept in the folder, this one's and earlier ones'
    kept = dict(results)
    for crossing in CROSSINGS:
        for block in ORDER + ASKED_ONLY:
            if (crossing.name, block) not in kept:
                earlier = recall(crossing, block, args.folder)
                if earlier:
                    kept[(crossing.name, block)] = earlier
    shown = [block for block in ORDER + ASKED_ONLY if any(key[1] == block for key in kept)]
    problems = write_report(kept, list(CROSSINGS), shown, Path(args.report))
    for problem in problems:
        print(f"# {problem}")
    print(f"rows_missed = {len(problems) - sum(1 for result in kept.values() if result[1])}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
