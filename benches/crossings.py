"""Each block's shortest bench at the crossings of the specification's ranges that the three signoff
corners leave out: slow devices cold, fast devices hot at the low supply, and the passives' spread
against the devices' corner; then the phase-domain model (zebra/loop.py) on those block figures at each
crossing: bandwidth, phase margin over the four R/C cases and lock time beside their rows' limits. Writes
the crossings section of docs/datasheet.md."""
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

import numpy as np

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

    # what the model takes beside the lock point (as benches/loop.py's block figures measure it): the
    # band's worst start offset, from its searched neighbour, and Kvco at the control window's ends
    import loop
    print(f"band_offset_pct = {loop.band_offset(rows, band, lock['vtune_lock_v']) * 100:.5g}")
    for end in (vco.VTUNE_LOW, vco.VTUNE_HIGH):
        slope = loop.window_slope(band, end, 1 if end < lock["vtune_lock_v"] else -1, folder)
        print(f"kvco_{round(end * 1000)}mv_ghz_per_v = {slope / 1e9:.5g}")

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
    # the detector's reset pulse on coincident edges, mid-window, which the model takes
    pulses = pump.zero_phase(pump.WINDOW[1])
    print(f"reset_pulse_ps = {min(pulses['reset_up'], pulses['reset_dn']) * 1e12:.4g}")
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


# the model on the block figures at a crossing

# the block figures the model takes, by block, each from that block's kept run at the same crossing
MODEL_INPUTS = {
    "vco": ["vtune_lock_v", "kvco_ghz_per_v", "kvco_200mv_ghz_per_v", "kvco_500mv_ghz_per_v", "band_offset_pct"],
    "pump": ["icp_up_200mv_ua", "icp_dn_200mv_ua", "icp_up_350mv_ua", "icp_dn_350mv_ua", "icp_up_500mv_ua",
             "icp_dn_500mv_ua", "reset_pulse_ps"],
    "divider": ["div_delay_ps"],
    "vreg": ["tune_bw_mhz"],
    "lf_preset": ["preset_v", "preset_settle_ns"],
}
PUMP_POINTS = (0.2, 0.35, 0.5)
WINDOW_ENDS = (0.2, 0.5)


def model_values(figures, crossing, netlist):
    """The model's inputs at a crossing, as zebra/loop.py's report takes them, from the block figures of
    its kept runs ({block: {figure: value}}) and the filter as netlisted (benches/loop.py's filter_values,
    times the crossing's rfac and cfac): Icp at the lock point (the pump's window points, a straight line
    between them), Kvco at lock, the divider's delay, the regulator's tuning bandwidth as its pole and the
    reset pulse; the control table over the points of the pump and of Kvco (the lock point and the window's
    ends), each column a straight line between its own points; the precharge, the band offset and the
    preset voltage. A missing figure raises, naming its block."""
    import loop as bench
    missing = [f"{block} {name}" for block, names in MODEL_INPUTS.items() for name in names
               if name not in figures.get(block, {})]
    if missing:
        raise CrossingError(f"the model at {crossing.name} lacks block figures: {', '.join(missing)}")
    vco, pump, preset = figures["vco"], figures["pump"], figures["lf_preset"]
    vtune = vco["vtune_lock_v"]
    if not WINDOW_ENDS[0] < vtune < WINDOW_ENDS[1]:
        raise CrossingError(f"the lock point {vtune:.4f} V lies outside the control window")
    currents = {way: [pump[f"icp_{way}_{round(point * 1000)}mv_ua"] * 1e-6 for point in PUMP_POINTS]
                for way in ("up", "dn")}
    gains = [vco["kvco_200mv_ghz_per_v"] * 1e9, vco["kvco_ghz_per_v"] * 1e9, vco["kvco_500mv_ghz_per_v"] * 1e9]
    kvco_points = [WINDOW_ENDS[0], vtune, WINDOW_ENDS[1]]
    points = sorted(set(PUMP_POINTS) | ({vtune} if min(abs(vtune - point) for point in PUMP_POINTS) > 1e-4 else set()))
    control = dict(vctrl=points, i_up=[float(np.interp(point, PUMP_POINTS, currents["up"])) for point in points],
                   i_dn=[float(np.interp(point, PUMP_POINTS, currents["dn"])) for point in points],
                   kvco=[float(np.interp(point, kvco_points, gains)) for point in points])
    params = dict(i_up=float(np.interp(vtune, PUMP_POINTS, currents["up"])),
                  i_dn=float(np.interp(vtune, PUMP_POINTS, currents["dn"])), kvco=vco["kvco_ghz_per_v"] * 1e9,
                  divider_delay=figures["divider"]["div_delay_ps"] * 1e-12,
                  regulator_pole=figures["vreg"]["tune_bw_mhz"] * 1e6, reset_pulse=pump["reset_pulse_ps"] * 1e-12,
                  **bench.filter_values(netlist, crossing.rfac, crossing.cfac))
    return dict(params, precharge_time=preset["preset_settle_ns"] * 1e-9, band_offset=vco["band_offset_pct"] / 100,
                preset_voltage=preset["preset_v"], rfac=crossing.rfac, cfac=crossing.cfac, control=control)


def model_figures(values):
    """The model's figures from model_values: bandwidth and phase margin at the lock point, their worst over
    the four R/C cases (x0.8 and x1.2 each, about the crossing's own spread) and at the control window's
    ends, and the lock time at large signal over the control table (and, for comparison, with Icp and
    Kvco at the lock point alone); the lock case as notes."""
    from zebra import loop as model
    values = dict(values)
    precharge, offset = values.pop("precharge_time"), values.pop("band_offset")
    about = (values.pop("rfac"), values.pop("cfac"))
    table, preset = values.pop("control"), values.pop("preset_voltage")
    loop = model.as_loop(values)
    nominal = model.dynamics(loop)
    extremes = model.worst(model.spread_cases(loop, about=about))
    ends = {row["vctrl"]: row for row in model.window_dynamics(loop, table, about)}
    control = model.Control(table, preset)
    lock = model.lock_time(loop, precharge, offset, control=control)
    point = model.lock_time(loop, precharge, offset)
    figures = dict(bandwidth_mhz=nominal["bandwidth"] / 1e6, phase_margin_deg=nominal["phase_margin"],
                   bandwidth_spread_low_mhz=extremes["bandwidth_low"]["bandwidth"] / 1e6,
                   bandwidth_spread_high_mhz=extremes["bandwidth_high"]["bandwidth"] / 1e6,
                   phase_margin_spread_deg=extremes["phase_margin"]["phase_margin"],
                   lock_time_us=lock["lock_time"] * 1e6, lock_time_point_us=point["lock_time"] * 1e6)
    for name, end in zip(("low", "high"), WINDOW_ENDS):
        figures[f"bandwidth_vctrl_{name}_mhz"] = ends[end]["bandwidth"] / 1e6
        figures[f"phase_margin_vctrl_{name}_deg"] = ends[end]["phase_margin"]
    notes = [f"lock case: offset {lock['offset'] * 100:+.2f} %, phase {lock['phase'] * 1e12:+.0f} ps, VCTRL "
             f"{preset + lock['vctrl_low']:.3f} to {preset + lock['vctrl_high']:.3f} V from the preset's "
             f"{preset:.3f} V; "
             f"CP_EN {lock['wait'] * 1e9:.0f} ns after the command, settling {lock['settle'] * 1e9:.0f} ns",
             f"least margin of the R/C cases at R x{extremes['phase_margin']['resistor']:.1f}, "
             f"C x{extremes['phase_margin']['capacitor']:.1f}",
             "control table: " + ", ".join(f"{vctrl:.3f} V {up * 1e6:.1f}/{dn * 1e6:.1f} uA {kvco / 1e9:.3f} GHz/V"
                                          for vctrl, up, dn, kvco in zip(table["vctrl"], table["i_up"], table["i_dn"],
                                                                         table["kvco"]))]
    return figures, notes


def kept_figures(crossing, folder):
    """{block: figures} of the model's input blocks, from their runs kept in folder at the crossing (a block
    with no kept run gives none)."""
    found = {}
    for block in MODEL_INPUTS:
        kept = recall(crossing, block, folder)
        found[block] = kept[0] if kept else {}
    return found


def short_model():
    """The model on the block figures of the runs kept beside this one at the same crossing."""
    from zebra import spice
    import loop as bench
    place = Path(os.environ["SIGNOFF_DIR"])
    crossing = next((entry for entry in CROSSINGS if entry.name == os.environ.get("SIGNOFF_CORNER")), None)
    if crossing is None:
        raise CrossingError(f"no crossing named {os.environ.get('SIGNOFF_CORNER')!r}")
    values = model_values(kept_figures(crossing, place.parent.parent), crossing, spice.netlist_text(bench.CELLS))
    figures, notes = model_figures(values)
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


SHORT = {"vco": short_vco, "split": short_split, "pump": short_pump, "lockdet": short_lockdet, "divider": short_divider,
         "model": short_model}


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
            Figure("band_offset_pct", "worst start offset of the band: half its step plus the drift room (%)"),
            Figure("kvco_200mv_ghz_per_v", "Kvco at VTUNE 0.2 V (GHz/V)"),
            Figure("kvco_500mv_ghz_per_v", "Kvco at VTUNE 0.5 V (GHz/V)"),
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
            Figure("reset_pulse_ps", "reset pulse on coincident edges, VCTRL 0.35 V (ps)"),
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
BLOCKS["model"] = dict(
    about="the phase-domain model (zebra/loop.py) on the block figures of the runs above at the same crossing, "
          "no simulator of its own",
    command=["benches/crossings.py", "--short", "model"], short="the model as benches/loop.py's blocks mode takes "
    "it, on the vco, pump, divider, vreg and lf_preset figures (Icp at lock interpolated in the pump's window "
    "points; the band bits' settling is not measured here); run after them, or alone on their kept runs",
    figures=[
        Figure("bandwidth_mhz", "closed-loop bandwidth at the lock point (MHz)", 4, 8,
               "specification, bandwidth_low and bandwidth_high"),
        Figure("bandwidth_spread_low_mhz", "least bandwidth of the four R/C cases (MHz)", 4, None,
               "specification, bandwidth_low"),
        Figure("bandwidth_spread_high_mhz", "largest bandwidth of the four R/C cases (MHz)", None, 8,
               "specification, bandwidth_high"),
        Figure("bandwidth_vctrl_low_mhz", "bandwidth at VCTRL 0.2 V (MHz)", 4, 8,
               "specification, bandwidth_low and bandwidth_high"),
        Figure("bandwidth_vctrl_high_mhz", "bandwidth at VCTRL 0.5 V (MHz)", 4, 8,
               "specification, bandwidth_low and bandwidth_high"),
        Figure("phase_margin_deg", "phase margin at the lock point (deg)", 55, None, "specification, phase_margin"),
        Figure("phase_margin_spread_deg", "least phase margin of the four R/C cases (deg)", 55, None,
               "specification, phase_margin"),
        Figure("phase_margin_vctrl_low_deg", "phase margin at VCTRL 0.2 V (deg)", 55, None,
               "specification, phase_margin"),
        Figure("phase_margin_vctrl_high_deg", "phase margin at VCTRL 0.5 V (deg)", 55, None,
               "specification, phase_margin"),
        Figure("lock_time_us", "lock time from a preset band, Icp and Kvco over the control window (us)", None, 2.0,
               "specification, lock_time"),
        Figure("lock_time_point_us", "the same with Icp and Kvco at the lock point alone (us)"),
    ])
ORDER = ("vco", "vreg", "divider", "pump", "lockdet", "lf_preset", "model")
ASKED_ONLY = ("split",)
# blocks that run no simulator and take the figures of the others' kept runs: they start when those are done
DERIVED = ("model",)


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
             "asked for at that crossing. The model block runs no simulator: it is the phase-domain model on the "
             "other blocks' figures at the same crossing.", "",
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
    results = {}
    for stage in ([job for job in jobs if job[1] not in DERIVED], [job for job in jobs if job[1] in DERIVED]):
        with ThreadPoolExecutor(JOBS) as pool:
            futures = {job: pool.submit(run_one, *job, args.folder, sys.executable) for job in stage}
            results.update({(c.name, b): future.result() for (c, b), future in futures.items()})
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
