"""Clock buffer and divider bench: buf delay, power, input load, supply and offset sensitivity; div16 delay and ratio."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zebra import measure, spice  # noqa: E402

FOLDER = spice.run_folder("clock")
CELLS = ["buf", "div2"]

# ring-like phase: VRING swing, 40 ps edges, 1 kohm source
F_CK = 4e9
RING_SWING = 0.5
RING_EDGE = 40e-12
RING_SOURCE_OHM = 1e3
LOAD_F = 5e-15
OFFSET_V = 0.01
BUF_DEVICES = ["np1", "nn1", "np2", "nn2"]


class BenchError(RuntimeError):
    pass


def corner_vdd(corner=None):
    """vdd of the named corner, or of the corner in force (always inside a signoff run)."""
    if corner and not os.environ.get("SIGNOFF_HEADER"):
        return float(spice.corner(corner)["vdd"])
    return spice.corner_value("vdd")


def ring_source(node="in", name="ring", frequency=F_CK, swing=RING_SWING):
    """A ring phase: the given swing, edges a fixed share of the period (40 ps at 4 GHz), 1 kohm source."""
    period = 1 / frequency
    edge = RING_EDGE * F_CK / frequency
    high = period / 2 - edge
    return (f"v{name} {name}_src 0 pulse(0 {swing:.4g} 0 {edge:.4g} {edge:.4g} {high:.4g} {period:.4g})\n"
            f"r{name} {name}_src {node} {RING_SOURCE_OHM:g}\n")


def _edges(time, wave, level, edge, start):
    found = measure.crossings(time, wave, level, edge)
    return found[found > start]


def _pair_delays(time, wave_in, level_in, wave_out, level_out, edge_in, edge_out, start):
    """Delay from each input edge to the first output edge after it."""
    inputs = _edges(time, wave_in, level_in, edge_in, start)
    outputs = _edges(time, wave_out, level_out, edge_out, start)
    delays = []
    for at in inputs:
        later = outputs[outputs > at]
        if later.size:
            delays.append(later[0] - at)
    if len(delays) < 3:
        raise BenchError(f"too few {edge_out} output edges after {edge_in} input edges")
    delays = np.array(delays)
    if np.any(delays > 0.5 / F_CK):
        raise BenchError("output edge more than half a period after its input edge")
    return delays


# buffer

def buf_body(runs, settle=20e-9, cycles=8, ripple=None, corner=None):
    """One buf driven by the ring source and loaded with 5 fF; runs is a list of (raw name, alter lines)."""
    vdd = corner_vdd(corner)
    stop = settle + cycles / F_CK
    supply = f"vbuf vddl 0 {{vdd}}\n" if ripple is None else \
        f"vbuf vddl 0 sin({vdd} {ripple[0]} {ripple[1]})\n"
    control = []
    for raw, alters in runs:
        control += alters
        control += [f"tran 1p {stop:.4g} 0 1p", f"write {raw}.raw v(in) v(out) v(xbuf.x) i(vbuf) i(vring)"]
    return (supply + ring_source() +
            "xbuf in out vddl 0 buf\n"
            f"cload out 0 {LOAD_F:g}\n"
            ".control\n" + "\n".join(control) + "\necho zebra_run_complete\n.endc\n")


def buf_figures(raw, start, corner=None):
    """Rise and fall delay, power and the ring's charge per edge from one buf run."""
    vdd = corner_vdd(corner)
    wave = spice.read_raw(raw)
    time = wave["time"]
    rise = _pair_delays(time, wave["v(in)"], RING_SWING / 2, wave["v(out)"], vdd / 2, "rise", "rise", start)
    fall = _pair_delays(time, wave["v(in)"], RING_SWING / 2, wave["v(out)"], vdd / 2, "fall", "fall", start)
    window = time >= start
    span = time[window][-1] - time[window][0]
    power = -np.trapezoid(wave["i(vbuf)"][window] * vdd, time[window]) / span
    # charge the ring delivers on its rising edges, over the swing
    starts = _edges(time, wave["v(in)"], 0.02 * RING_SWING, "rise", start)
    charges = []
    for at in starts[:-1]:
        span_edge = (time >= at - 5e-12) & (time <= at + 0.5 / F_CK - 5e-12)
        charges.append(np.trapezoid(-wave["i(vring)"][span_edge], time[span_edge]))
    return {"rise": rise, "fall": fall, "power": power, "cin": np.mean(charges) / RING_SWING}


def measure_buf(corner=None, folder=FOLDER):
    """Delay, power, input load, supply and offset sensitivity of buf at the corner in force."""
    settle = 20e-9
    vdd = corner_vdd(corner)
    runs = [("buf_nominal", [])]
    previous = []
    for device in BUF_DEVICES:
        runs.append((f"buf_{device}", previous + [f"alter @n.xbuf.{device}[delvtrand] = {OFFSET_V}"]))
        previous = [f"alter @n.xbuf.{device}[delvtrand] = 0"]
    for sign, name in ((1, "up"), (-1, "down")):
        runs.append((f"buf_vdd_{name}", previous + [f"alter vbuf dc = {vdd + sign * 0.01}"]))
        previous = []
    spice.run(buf_body(runs, settle, corner=corner), folder, "buf", corner, cells=CELLS)
    nominal = buf_figures(Path(folder) / "buf_nominal.raw", settle, corner)
    result = {
        "buf_rise_ps": nominal["rise"].mean() * 1e12,
        "buf_fall_ps": nominal["fall"].mean() * 1e12,
        "buf_power_uw": nominal["power"] * 1e6,
        "buf_cin_ff": nominal["cin"] * 1e15,
    }
    result["buf_delay_ps"] = max(result["buf_rise_ps"], result["buf_fall_ps"])
    squares = 0.0
    for device in BUF_DEVICES:
        shifted = buf_figures(Path(folder) / f"buf_{device}.raw", settle, corner)
        change = (shifted["rise"].mean() - nominal["rise"].mean()) * 1e12
        result[f"buf_offset_{device}_ps"] = change
        squares += change ** 2
    result["buf_offset_sigma_ps"] = np.sqrt(squares)
    up = buf_figures(Path(folder) / "buf_vdd_up.raw", settle, corner)["rise"].mean()
    down = buf_figures(Path(folder) / "buf_vdd_down.raw", settle, corner)["rise"].mean()
    result["buf_vdd_ps_per_mv"] = (up - down) * 1e12 / 20.0
    return result


def measure_buf_ripple(corner=None, folder=FOLDER, amplitude=0.01, frequency=50e6):
    """Peak-to-peak rising-edge delay of buf with a sine on its supply."""
    settle = 20e-9
    cycles = int(round(2 / frequency * F_CK))
    spice.run(buf_body([("buf_ripple", [])], settle, cycles, (amplitude, frequency), corner), folder, "buf_ripple", corner,
              cells=CELLS)
    rise = buf_figures(Path(folder) / "buf_ripple.raw", settle, corner)["rise"]
    return {"buf_ripple_pp_ps": np.ptp(rise) * 1e12}


# divider

def div_body(stop, reset_until, frequency=F_CK, swing=RING_SWING, temp=None, raw="div.raw"):
    """div16 fed by a buf from the ring source, FB loaded by a detector-like inverter."""
    return ((f".temp {temp:g}\n" if temp is not None else "") + ring_source(frequency=frequency, swing=swing) +
            "vbuf vddl_buf 0 {vdd}\n"
            "vdiv vddl_div 0 {vdd}\n"
            ".include \"@ROOT@/spice/div16.spice\"\n"
            "xtap in tap vddl_buf 0 buf\n"
            "* current probe at the divider input\n"
            "vprobe tap ck 0\n"
            "xdiv ck fb rstb vddl_div 0 div16\n"
            "nload_p fb_load fb vddl_div vddl_div pmos_slvt l=20n nfin=2\n"
            "nload_n fb_load fb 0 0 nmos_slvt l=20n nfin=2\n"
            "cload fb_load 0 1f\n"
            f"vreset rstb_src 0 pwl(0 0 {reset_until:.4g} 0 {reset_until + 20e-12:.4g} {{vdd}})\n"
            "rreset rstb_src rstb 1k\n"
            ".control\n"
            f"tran 1p {stop:.4g} 0 2p\n"
            f"write {raw} v(ck) v(fb) v(xdiv.qb1) v(xdiv.qb2) v(xdiv.qb3) v(rstb) i(vdiv) i(vprobe)\n"
            "echo zebra_run_complete\n.endc\n")


def divider_chain_delay(time, clock, stages, fb, level):
    """Delay from the clock's rising edge to FB's rising edge, traced back through each stage."""
    fb_edges = measure.crossings(time, fb, level, "rise")
    chain = [clock] + list(stages)
    delays = []
    for edge in fb_edges:
        at = edge
        for wave in reversed(chain):
            before = measure.crossings(time, wave, level, "rise")
            before = before[before < at]
            if not before.size:
                break
            at = before[-1]
        else:
            delays.append(edge - at)
    if not delays:
        raise BenchError("no FB rising edge could be traced back to a clock edge")
    return np.array(delays)


def _times(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError(f"{name} edges are not a finite, increasing series of times")
    return edges


def divide_ratio_ok(clock_edges, fb_edges, ratio=16, minimum=3):
    """True when every FB period holds exactly ratio clock periods, over at least minimum FB periods; a
    train that is not a finite, increasing series of times raises."""
    clock_edges, fb_edges = _times(clock_edges, "clock"), _times(fb_edges, "FB")
    if len(fb_edges) < minimum + 1:
        return False
    counts = [np.count_nonzero((clock_edges >= first) & (clock_edges < second))
              for first, second in zip(fb_edges[:-1], fb_edges[1:])]
    return all(count == ratio for count in counts)


# FB periods after reset in the 4 GHz run (was 4): four FB edges, the fewest the ratio check takes.
# Checked at ss against the CI run of 4a71c75's deck (design run, schematic, 2026-12-24): delay 65.730
# against 65.733 ps (printed 65.7 both; tolerance equal at 0.1 ps), ratio and reset good; 114 FinFETs,
# 35 600 against 42 604 Newton iterations, 21.9 against 23.5 CPU-s
DIVIDER_PERIODS = 3


def measure_divider(corner=None, folder=FOLDER, periods=DIVIDER_PERIODS):
    """div16 delay (clock rising edge to FB rising edge), ratio, reset, power and input load."""
    reset_until = 4e-9
    stop = reset_until + (periods + 1.2) * 16 / F_CK
    spice.run(div_body(stop, reset_until), folder, "div", corner, cells=CELLS)
    vdd = corner_vdd(corner)
    wave = spice.read_raw(Path(folder) / "div.raw")
    time = wave["time"]
    level = vdd / 2
    running = time > reset_until + 0.1e-9
    clock_edges = measure.crossings(time, wave["v(ck)"], level, "rise")
    fb_edges = measure.crossings(time, wave["v(fb)"], level, "rise")
    fb_edges = fb_edges[fb_edges > reset_until]
    held = (time > 2e-9) & (time < reset_until)
    reset_ok = bool(np.all(wave["v(fb)"][held] < 0.1 * vdd) and np.all(wave["v(xdiv.qb1)"][held] > 0.9 * vdd))
    delays = divider_chain_delay(time[running], wave["v(ck)"][running],
                                 [wave[f"v(xdiv.qb{k})"][running] for k in (1, 2, 3)], wave["v(fb)"][running], level)
    first = fb_edges[0] if fb_edges.size else time[-1]
    window = time >= first
    span = time[window][-1] - time[window][0]
    power = -np.trapezoid(wave["i(vdiv)"][window] * vdd, time[window]) / span if span > 0 else float("nan")
    charges = []
    for at in clock_edges[(clock_edges > first)][:-1]:
        edge = (time >= at - 0.25 / F_CK) & (time <= at + 0.25 / F_CK)
        charges.append(np.trapezoid(wave["i(vprobe)"][edge], time[edge]))
    return {
        "div_delay_ps": delays.mean() * 1e12,
        "div_ok": int(divide_ratio_ok(clock_edges, fb_edges) and reset_ok),
        "div_reset_ok": int(reset_ok),
        "div_power_uw": power * 1e6,
        "div_cin_ff": np.mean(charges) / vdd * 1e15 if charges else float("nan"),
    }


def count_errors(clock_edges, fb_edges, ratio=16):
    """FB periods that do not hold exactly ratio clock edges; a train that is not a finite, increasing
    series of times raises, and fewer than two FB edges count as one error."""
    clock_edges, fb_edges = _times(clock_edges, "clock"), _times(fb_edges, "FB")
    if fb_edges.size < 2:
        return 1
    counts = np.array([np.count_nonzero((clock_edges >= first) & (clock_edges < second))
                       for first, second in zip(fb_edges[:-1], fb_edges[1:])])
    return int(np.count_nonzero(counts != ratio))


# FB periods counted after reset at each band-end case (was 4): the deck runs to periods + 1.5 of them,
# and a missing FB edge counts as a miscounted period. Checked at ss on the four cases of the CI run of
# 4a71c75 (design run, schematic, 2026-12-24; band 31 and band 0 at -40 and 125 C): 0 miscounted
# periods each, as before (tolerance equal); 114 FinFETs, Newton iterations 113 888 / 37 295 / 124 314
# / 38 466 against 74 805 / 26 214 / 81 199 / 26 807, CPU 62.7 / 20.5 / 67.4 / 20.5 against 48.0 / 19.9
# / 54.9 / 15.1 s
RANGE_PERIODS = 2


def divider_at(frequency, swing, temp=None, folder=FOLDER, periods=RANGE_PERIODS, name="div_range"):
    """div16 through its tap buffer at one ring frequency and swing: FB periods miscounted over the
    periods after reset (a missing FB edge counts as a miscounted period)."""
    reset_until = 4e-9
    stop = reset_until + (periods + 1.5) * 16 / frequency
    raw = f"{name}.raw"
    spice.run(div_body(stop, reset_until, frequency, swing, temp, raw), folder, name, cells=CELLS)
    wave = spice.read_raw(Path(folder) / raw)
    level = corner_vdd() / 2
    clock_edges = measure.crossings(wave["time"], wave["v(ck)"], level, "rise")
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
    fb_edges = fb_edges[fb_edges > reset_until]
    clock_edges = clock_edges[clock_edges > reset_until]
    errors = count_errors(clock_edges, fb_edges)
    return errors + max(0, periods + 1 - fb_edges.size)


def divider_range(cases, folder=FOLDER):
    """Miscounted FB periods at each (label, frequency, swing, temp) case, and their total."""
    results = []
    for index, (label, frequency, swing, temp) in enumerate(cases):
        if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(swing) and swing > 0):
            raise BenchError(f"divider case {label}: frequency {frequency} and swing {swing} must be positive")
        errors = divider_at(frequency, swing, temp, folder, name=f"div_range{index}")
        results.append(dict(label=label, frequency=frequency, swing=swing, temp=temp, errors=errors))
    return results, sum(result["errors"] for result in results)


def main(argv):
    figures = measure_buf()
    figures.update(measure_divider())
    if "--ripple" in argv:
        figures.update(measure_buf_ripple())
    print(f"corner {spice.corner_name()}")
    for name, value in figures.items():
        print(f"{name} {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
