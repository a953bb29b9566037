"""Phase diffusion of an oscillator by Floquet analysis of its ngspice limit cycle.

The method is that of the correlation-spectrum paper (F. X. Kaertner, "Determination of the
correlation spectrum of oscillators with low noise", Section V): the limit cycle is taken from a
transient, small deviations are carried along it by the flux of the circuit (the Poincare maps) until
every mode but the unit one has died out, and what is left is the deviation's projection on the unit
mode, v1^T dx with v1^T dx/dt = 1. A charge dq put into node k at phase t so gives the shift of the
cycle along itself, gamma_k(t) dq (seconds, positive when the cycle moves ahead). Each device's noise
is a current between its terminals; its intensity at phase t comes from .noise with every kicked node
held at its cycle voltage, read through the weights gamma_k(t), which keeps the correlation between
the nodes a device touches. The phase diffusion constant is

    c = 1/T int_0^T sum_m S_m(t)/2 dt      (s, var(alpha(t)) = c t)

with S_m the one-sided white intensity of device m seen through the weights. Flicker is kept apart
from c: each device's 1/f source is taken as one slow source whose strength follows the cycle, so
only the mean of its weight over the period counts, K = sum_m (1/T int g_m(t) dt)^2 with g_m^2 its
weighted 1/f intensity times f (one-sided PSD of d(alpha)/dt = K/f); the cycle average of g_m^2, an
upper bound on that, is kept beside it.

The two kick runs take opposite signs, and in each the kicks alternate in sign from one to the next,
so that neither run drifts from the other by the sum of its kicks' shifts; each kick's own shift is
judged small. A deck may declare slow modes ('*@ slow NODE SECONDS', a bias node and its time constant):
the settled cycle is judged over a span that holds the slowest mode twice, and a slow node is held at
its level over the cycle in the noise decks. c so holds the modes that die within the kicks' spacing (a
few periods); a slow node's noise reaches the phase through dF/dV and is a line of its own (the ring's
VRING is held by a source, and the regulator's noise is its own line of the budget).

A driven stage (a buffer on one of the cycle's nodes) is kicked in the same runs; its weights are the
shifts of its output's next rising edge, and 1/T int S/2 dt through them times T is the white variance
of each such edge. Random jitter and phase noise built from these are estimates from simulated
sensitivities and device noise.
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zebra import measure, spice

NOISE_FREQUENCY = 100e6
MIN_STEPS = 200
# periods between kicks into a driven stage's nodes: the stage's next edge, which the kick moves, must
# pass, and the last edge before the next kick be one that it no longer moves
STAGE_GAP = 2


class FloquetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Oscillator:
    """An oscillator deck. circuit is common to every run; running holds what only the transient
    needs (its start, an inductor whose dc path would short a held node), held what only the noise
    decks need in its place. nodes are the kicked and held nodes, output the node pair whose
    difference crosses its mid level once up and once down a period."""
    name: str
    circuit: str
    nodes: tuple
    output: tuple
    period: float
    charge: float
    running: str = ""
    held: str = ""
    cells: tuple = None
    settle: int = 40
    kicks: int = 32
    gap: float = 3
    steps: int = 400
    width: float = 0.01
    options: str = ""
    corner: str = None
    jobs: int = 2
    groups: dict = field(default_factory=dict)
    stages: tuple = ()
    slow: tuple = ()

    def __post_init__(self):
        if not self.nodes or len(set(self.kicked)) != len(self.kicked):
            raise FloquetError("an oscillator needs one or more distinct nodes to kick")
        for stage in self.stages:
            if len(stage) != 4 or not stage[2] or not stage[3] > 0:
                raise FloquetError(f"a driven stage is (name, output node, nodes, kick charge), not {stage!r}")
        for mode in self.slow:
            if len(mode) != 2 or mode[0] in self.kicked or not (isinstance(mode[1], (int, float))
                                                                and math.isfinite(mode[1]) and mode[1] > 0):
                raise FloquetError(f"a slow mode is (node not kicked, time constant in s), not {mode!r}")
        if len(self.output) != 2:
            raise FloquetError("the output is a pair of nodes (the second may be 0)")
        for name in ("period", "charge", "width"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise FloquetError(f"{name} must be a positive number, not {value!r}")
        if self.steps < MIN_STEPS:
            raise FloquetError(f"a jitter run needs {MIN_STEPS} or more steps a cycle, not {self.steps}")
        if not 20 <= self.kicks <= 50:
            raise FloquetError(f"the impulse sensitivity takes 20 to 50 kicks a node, not {self.kicks}")
        steps = self.gap * self.kicks
        if self.gap < 1.5 or steps != int(steps) or math.gcd(int(steps) + 1, self.kicks) != 1 or self.settle < 5:
            raise FloquetError("kicks need 1.5 or more periods apart, a whole number of periods every kicks kicks, "
                               "each kick a new phase, and five or more periods of settling")

    @property
    def kicked(self):
        """The cycle's own nodes, then the nodes of each driven stage."""
        return tuple(self.nodes) + tuple(node for stage in self.stages for node in stage[2])

    @property
    def slowest(self):
        """The time constant of the deck's slowest declared mode (s), 0 where it declares none."""
        return max((float(mode[1]) for mode in self.slow), default=0.0)

    @property
    def charges(self):
        """The kick charge of each kicked node."""
        return (self.charge,) * len(self.nodes) + tuple(stage[3] for stage in self.stages for _ in stage[2])


SECTIONS = ("circuit", "running", "held")


def read_sections(path):
    """The circuit, running and held parts of an oscillator deck file, each begun by a line
    '*@ NAME'; lines before the first are its title and notes. A line '*@ slow NODE SECONDS' declares a
    slow mode of the deck (a bias node and its time constant) and begins no section."""
    path = Path(path)
    if not path.is_file():
        raise FloquetError(f"no oscillator deck at {path}")
    parts, current, slow = {}, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line[2:].split()
        if line.startswith("*@") and words and words[0].lower() == "slow":
            try:
                slow.append((words[1], float(words[2])))
            except (IndexError, ValueError):
                raise FloquetError(f"{path.name} line {number}: a slow mode is '*@ slow NODE SECONDS'") from None
            if len(words) != 3:
                raise FloquetError(f"{path.name} line {number}: a slow mode is '*@ slow NODE SECONDS'")
        elif line.startswith("*@"):
            current = line[2:].strip().lower()
            if current not in SECTIONS or current in parts:
                raise FloquetError(f"{path.name} line {number}: unknown or repeated section {current!r}")
            parts[current] = ""
        elif current is not None:
            parts[current] += line + "\n"
    missing = [name for name in SECTIONS if name not in parts]
    if missing or not parts["circuit"].strip():
        raise FloquetError(f"{path.name} lacks the sections {missing or ['circuit']}")
    if slow:
        parts["slow"] = tuple(slow)
    return parts


def _vectors(oscillator):
    nodes = set(oscillator.kicked) | {node for node in oscillator.output if node != "0"}
    nodes |= {node for node, _ in oscillator.slow}
    names = {f"v({node})" for node in nodes | {stage[1] for stage in oscillator.stages}}
    return " ".join(sorted(names))


def _tran(oscillator, stop, period):
    step = period / oscillator.steps
    return (f".options method=trap\n{oscillator.options}\n.control\ntran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
            f"write {{raw}} {_vectors(oscillator)}\necho zebra_run_complete\n.endc\n")


def _difference(data, oscillator):
    positive, negative = oscillator.output
    value = data[f"v({positive.lower()})"]
    return value - data[f"v({negative.lower()})"] if negative != "0" else value


def _run(oscillator, folder, name, body):
    """One deck in a folder of its own: runs go in parallel, and each writes its own start-up file."""
    folder = Path(folder) / name
    spice.run(body.replace("{raw}", f"{name}.raw"), folder, name, oscillator.corner, oscillator.cells)
    return spice.read_raw(folder / f"{name}.raw")


# the last four periods agree within SPREAD, and the period drifts by no more than DRIFT over the run's
# second half (a line fitted to its periods), of the period
SPREAD = 2e-4
DRIFT = 5e-4
JUDGED_PERIODS = 8


def _settled_cycle(time, value, least, slowest=0.0):
    """Period and mid level of the last cycles; raises unless the cycle has settled. The period's own
    drift is judged over the run's second half, into which the deck's slowest declared mode must fit
    twice: a mode slower than the span judged moves the period too little within it to be seen (a bias
    RC of 7 us moved a 1 ns cycle by 0.77 % after 3,000 periods while its last twelve periods agreed
    within 5e-4). A mode the deck does not declare is judged by what it moves over that half."""
    end = float(time[-1])
    half = end / 2
    if 2 * slowest > half:
        raise FloquetError(f"the run ({end:.4g} s) is shorter than four times the deck's slowest mode "
                           f"({slowest:.4g} s): its drift cannot be judged")
    level = (value[time > half].max() + value[time > half].min()) / 2
    rises = measure.crossings(time, value, level, "rise")
    if rises.size < least:
        raise FloquetError(f"the output crossed its mid level {rises.size} times, fewer than {least}")
    periods = np.diff(rises)
    judged = rises[:-1] >= end - half
    if np.count_nonzero(judged) < JUDGED_PERIODS:
        raise FloquetError(f"{np.count_nonzero(judged)} periods in the run's second half, fewer than {JUDGED_PERIODS}")
    last = periods[-4:]
    period = float(np.mean(last))
    slope = float(np.polyfit(rises[:-1][judged] - end, periods[judged], 1)[0])
    drift = abs(slope) * half
    if np.ptp(last) > SPREAD * period or drift > DRIFT * period:
        raise FloquetError(f"the cycle has not settled: the last periods spread {np.ptp(last) / period:.2e} of "
                           f"{period:.6g} s and drift {drift / period:.2e} of it over {half:.4g} s")
    return period, float(level), rises


def limit_cycle(oscillator, folder):
    """The settled cycle: period, mid level, a rising crossing late in the run, its node voltages over
    one period and the number of time points a period."""
    stop = (oscillator.settle + 2) * oscillator.period
    data = _run(oscillator, folder, f"{oscillator.name}_cycle",
                oscillator.circuit + oscillator.running + _tran(oscillator, stop, oscillator.period))
    time = data["time"]
    period, level, rises = _settled_cycle(time, _difference(data, oscillator), oscillator.settle // 2,
                                          oscillator.slowest)
    inside = (time >= rises[-2]) & (time <= rises[-1])
    points = int(np.count_nonzero(inside))
    if points < MIN_STEPS:
        raise FloquetError(f"the cycle holds {points} time points, fewer than {MIN_STEPS}")
    if abs(period - oscillator.period) > 0.3 * oscillator.period:
        raise FloquetError(f"the period is {period:.4g} s, not near the {oscillator.period:.4g} s expected")
    waves = {node: data[f"v({node.lower()})"] for node in oscillator.kicked}
    levels, edges = {}, {}
    for name, output, _, _ in oscillator.stages:
        wave = data[f"v({output.lower()})"]
        last = wave[inside]
        if np.ptp(last) < 0.1 * np.ptp(_difference(data, oscillator)[inside]):
            raise FloquetError(f"the output of {name} does not switch")
        levels[name] = float((last.max() + last.min()) / 2)
        found = measure.crossings(time, wave, levels[name], "rise")
        found = found[found >= rises[-3]]
        if not found.size:
            raise FloquetError(f"the output of {name} has no rising edge in the last periods")
        edges[name] = float((found[0] - rises[-2]) % period)
    # a slow node is held at its mean over the last period in the noise decks
    slow_levels = {node: float(np.mean(data[f"v({node.lower()})"][inside])) for node, _ in oscillator.slow}
    return {"period": period, "level": level, "start": float(rises[-2]), "time": time, "waves": waves,
            "points": points, "stage_levels": levels, "stage_edges": edges, "slow_levels": slow_levels}


def kick_schedule(oscillator, period):
    """Kick centres of each node in turn: after the settling, one every gap periods plus 1/kicks of a
    period (a driven stage's nodes at least every STAGE_GAP), so each node's kicks fall once on each of
    kicks phases a period apart, the same phases for every node; the run ends a period after the last
    window. Row n holds node n's centres."""
    gaps = [oscillator.gap] * len(oscillator.nodes) + [max(oscillator.gap, STAGE_GAP)] * (
        len(oscillator.kicked) - len(oscillator.nodes))
    rows, start = [], (oscillator.settle + 0.5) * period
    for gap in gaps:
        spacing = gap * period + period / oscillator.kicks
        rows.append(start + spacing * np.arange(oscillator.kicks))
        start += spacing * oscillator.kicks
    return np.array(rows), start + period


def kick_signs(centres):
    """The sign of each kick in the first run (the second takes the other): alternating in time, so that
    neither run drifts from the other by the sum of its kicks' shifts, and a slow bias node takes no
    charge that grows with the kick count."""
    order = np.argsort(np.asarray(centres).ravel(), kind="stable")
    signs = np.empty(order.size)
    signs[order] = np.where(np.arange(order.size) % 2 == 0, 1.0, -1.0)
    return signs.reshape(np.shape(centres))


def kick_source(node, centres, charge, width, index):
    """A current source that puts charge into node at each centre, as a trapezoid of the given width;
    charge is one value for every kick or one a centre."""
    charges = np.broadcast_to(np.asarray(charge, dtype=float), np.shape(centres))
    rise = width / 5
    points = ["0 0"]
    for centre, each in zip(centres, charges):
        amplitude = each / (width - rise)
        for offset, level in ((-width / 2, 0), (-width / 2 + rise, amplitude), (width / 2 - rise, amplitude),
                              (width / 2, 0)):
            points.append(f"{centre + offset:.12e} {level:.9e}")
    body = "\n+ ".join(" ".join(points[start:start + 4]) for start in range(0, len(points), 4))
    return f"ikick{index} 0 {node} pwl(\n+ {body})\n"


def paired_crossings(first, second, first_kick, period):
    """Crossings of the two kick runs paired by their order, as (times in the first run, first less
    second). The runs are one deck until the first kick, so the pairs must agree before it; a crossing
    gained or lost after it shows as a jump that the per-kick guard refuses."""
    count = min(first.size, second.size)
    if count < 2:
        raise FloquetError("the kick runs hold fewer than two crossings")
    times, difference = first[:count], first[:count] - second[:count]
    early = times < first_kick - period
    if not np.any(early) or np.max(np.abs(difference[early])) > 1e-3 * period:
        raise FloquetError("the two kick runs differ before the first kick: their crossings cannot be paired")
    return times, difference


def _window_shift(times, difference, stop, period):
    """Mean of (t+ - t-) over the last period's paired crossings before stop, one up and one down (the
    last two: a window of a period's length can hold one where the crossings sit at its ends); they
    must lie within a period and agree within an eighth of one."""
    last = int(np.searchsorted(times, stop, side="right"))
    if last < 2 or times[last - 2] <= stop - 1.1 * period:
        raise FloquetError(f"no two crossings in the period before {stop:.4g} s")
    chosen = difference[last - 2:last]
    if np.ptp(chosen) > period / 8:
        raise FloquetError("the crossings of one window disagree by more than an eighth of a period: "
                           "a crossing was gained or lost")
    return float(np.mean(chosen))


def kick_shifts(times, difference, ends, period):
    """Window means of (t+ - t-) in the period before each end (each kick's start, then the run's end)
    and each kick's own shift, the change from one window to the next. Each shift is judged against an
    eighth of a period, not the sum of every earlier kick's: that sum grows with the kick count though
    each kick is small."""
    before = np.array([_window_shift(times, difference, end, period) for end in ends])
    shifts = np.diff(before)
    if np.any(np.abs(shifts) > period / 8):
        raise FloquetError("a kick moved the cycle by more than an eighth of a period: the kick is not small")
    return before, shifts


def impulse_sensitivity(oscillator, folder, cycle):
    """gamma(t) of every node (s/C) on a uniform grid of phases, from two runs whose kicks (every node
    in turn, kicks a node) carry +charge and -charge, alternating in sign from kick to kick, the
    rising-edge sensitivity of each driven stage's nodes, and the largest share of a shift still moving
    in the last period before the next kick (its window against one started halfway from the kick to
    its start, half a period earlier at a gap of two periods). Each
    kick's own shift is judged small (an eighth of a period); the runs' crossings are paired by order."""
    period = cycle["period"]
    centres, stop = kick_schedule(oscillator, period)
    signs = kick_signs(centres)
    width = oscillator.width * period

    def one(sign):
        tag = "plus" if sign > 0 else "minus"
        kicks = "".join(kick_source(node, row, sign * charge * row_signs, width, index)
                        for index, (node, row, row_signs, charge)
                        in enumerate(zip(oscillator.kicked, centres, signs, oscillator.charges)))
        body = oscillator.circuit + oscillator.running + kicks + _tran(oscillator, stop, period)
        return _run(oscillator, folder, f"{oscillator.name}_kick_{tag}", body)

    with ThreadPoolExecutor(max_workers=min(2, oscillator.jobs)) as pool:
        runs = list(pool.map(one, (1, -1)))
    time_plus, plus = runs[0]["time"], _difference(runs[0], oscillator)
    time_minus, minus = runs[1]["time"], _difference(runs[1], oscillator)
    level = cycle["level"]
    guard = width
    order = np.sort(centres.ravel())
    first_kick = order[0] - width / 2
    times, difference = paired_crossings(measure.crossings(time_plus, plus, level, "both"),
                                         measure.crossings(time_minus, minus, level, "both"), first_kick, period)

    ends = list(order - guard) + [stop - period / 2]
    before, shifts = kick_shifts(times, difference, ends, period)
    # the window against one as long, started halfway from the kick to the window's start
    offsets = (np.asarray(ends[1:]) - period - order) / 2
    earlier = [_window_shift(times, difference, end - offset, period) for end, offset in zip(ends[1:], offsets)]
    moving = np.abs(before[1:] - np.asarray(earlier))
    largest = np.max(np.abs(shifts))
    if not largest > 0:
        raise FloquetError("the kicks moved no crossing")

    # phase of each kick on the unkicked cycle, from the mean of both runs' rising crossings
    rises_plus = measure.crossings(time_plus, plus, level, "rise")
    rises_minus = measure.crossings(time_minus, minus, level, "rise")
    count = min(rises_plus.size, rises_minus.size)
    rises = (rises_plus[:count] + rises_minus[:count]) / 2
    phases = []
    for centre in order:
        last = rises[rises < centre - guard]
        if not last.size:
            raise FloquetError("no rising crossing before a kick")
        phases.append((centre - last[-1]) % period)
    phases = np.asarray(phases)

    # a kick that advances the cycle makes the crossings of the run it is positive in early
    sign_sorted = signs.ravel()[np.argsort(centres.ravel(), kind="stable")]
    gamma_sorted = -shifts * sign_sorted / (2 * np.repeat(oscillator.charges, oscillator.kicks))
    # every node's kicks fall at the same phases (the rows start whole periods apart), so the first
    # node's phases are the grid and the sensitivities are used where they were measured
    grid = np.sort(phases[np.isin(order, centres[0])])
    gamma = []
    for row in centres:
        chosen = np.isin(order, row)
        gamma.append(_periodic(phases[chosen], gamma_sorted[chosen], grid, period))

    # driven stages: the shift of the stage's next rising edge, against its last edge before the kick
    edges = {}
    row_of = dict(zip(oscillator.kicked, zip(centres, signs)))
    for name, output, nodes, charge in oscillator.stages:
        level = cycle["stage_levels"][name]
        up, difference = paired_crossings(
            measure.crossings(runs[0]["time"], runs[0][f"v({output.lower()})"], level, "rise"),
            measure.crossings(runs[1]["time"], runs[1][f"v({output.lower()})"], level, "rise"), first_kick, period)
        rows = []
        for node in nodes:
            row, row_signs = row_of[node]
            shifts_edge = [_edge_shift(up, difference, centre, width, period) for centre in row]
            chosen = np.isin(order, row)
            rows.append(_periodic(phases[chosen], -np.asarray(shifts_edge) * row_signs / (2 * charge), grid, period))
        edges[name] = np.array(rows)
    return grid, np.array(gamma), edges, float(np.max(moving) / largest)


def _edge_shift(up, difference, centre, width, period):
    """(t+ - t-) of the first rising edge from the kick's start, less that of the last edge before it;
    the kick's own shift of the edge must be under an eighth of a period."""
    after = np.nonzero(up > centre - width / 2)[0]
    if not after.size or not after[0] or up[after[0]] - centre > period:
        raise FloquetError("a stage has no rising edge on each side of a kick")
    shift = difference[after[0]] - difference[after[0] - 1]
    if abs(shift) > period / 8:
        raise FloquetError("a kick moved a stage's edge by more than an eighth of a period")
    return float(shift)


def _periodic(phases, values, grid, period):
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    y = np.asarray(values)[order]
    return np.interp(grid, np.concatenate([x - period, x, x + period]), np.concatenate([y, y, y]))


def held_deck(oscillator, voltages, weights, frequency=NOISE_FREQUENCY, slow_levels=None):
    """The noise deck at one point of the cycle: every kicked node held at its voltage, and the output
    the sum of weight_k times the current hold k takes (a device's noise current into node k leaves
    through hold k), so .noise gives each device's intensity seen through the weights. A slow node is
    held at its level over the cycle: the kicks' windows see none of its mode, so its noise is a line
    of its own, outside c."""
    return held_sets_deck(oscillator, voltages, [weights], ["{raw}"], frequency, slow_levels)


def held_sets_deck(oscillator, voltages, weight_sets, raws, frequency=NOISE_FREQUENCY, slow_levels=None):
    """One noise deck at one point of the cycle for several sets of weights: the holds of held_deck once,
    a chain of weighted current senses for each set (noiseless controlled sources on nodes of their
    own, which load no node of the circuit), and one .noise of each chain's output in turn, each written
    to its own raw file (raws, in the order of the sets) with the plots cleared between them, so each
    file holds its own analysis as the one-set deck's does. What the sets share (the start, the models
    and the netlist) is read once."""
    if len(weight_sets) != len(raws) or not raws:
        raise FloquetError("one raw file is needed for each set of weights")
    lines = [oscillator.circuit, oscillator.held]
    for index, (node, _) in enumerate(oscillator.slow):
        if slow_levels is None or node not in slow_levels:
            raise FloquetError(f"no cycle level for the slow node {node}")
        lines.append(f"vslow{index} {node} 0 dc {slow_levels[node]:.9g}")
    for index, (node, voltage) in enumerate(zip(oscillator.kicked, voltages)):
        lines.append(f"vhold{index} {node} 0 dc {voltage:.9g}")
    outputs = []
    for number, weights in enumerate(weight_sets):
        if len(weights) != len(oscillator.kicked):
            raise FloquetError("one weight is needed for each kicked node")
        # the one-set deck keeps its former names (weightK); a set of several is marked by its number
        tag = "" if len(weight_sets) == 1 else f"s{number}_"
        previous = "0"
        for index, weight in enumerate(weights):
            if weight != 0:
                lines.append(f"hweight{tag}{index} weight{tag}{index} {previous} vhold{index} {weight:.9g}")
                previous = f"weight{tag}{index}"
        if previous == "0":
            raise FloquetError("every weight is zero")
        outputs.append(previous)
    lines += ["vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1k noisy=0", ".control"]
    for output, raw in zip(outputs, raws):
        lines += [f"noise v({output}) vnoise_input lin 1 {frequency:.6g} {frequency:.6g} 1",
                  f"setplot noise1\nwrite {raw}"]
        if len(raws) > 1:
            lines.append("destroy all")
    lines += ["echo zebra_run_complete\n.endc\n"]
    return "\n".join(lines)


def data_devices(names):
    """Device names of a noise1 plot: vectors onoise_NAME where NAME is no other name plus a part suffix."""
    names = {name[len("onoise_"):] for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = set()
    for name in names:
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in names for cut in range(1, len(parts))):
            devices.add(name)
    return devices


def device_intensities(data, frequency=NOISE_FREQUENCY):
    """White (1/Hz) and flicker (K, 1/Hz times Hz) intensity of each device through the weights,
    from a noise1 plot whose vectors are V/sqrt(Hz) at one frequency."""
    if "onoise_spectrum" not in data:
        raise FloquetError("the noise plot has no output spectrum")
    white, flicker = {}, {}
    for device in data_devices(data):
        total = float(np.abs(data[f"onoise_{device}"][0])) ** 2
        parts = [name for name in data if name.startswith(f"onoise_{device}_")]
        if parts and f"onoise_{device}_1overf" not in data:
            raise FloquetError(f"noise of {device} comes in parts without a flicker part")
        one_over = float(np.abs(data.get(f"onoise_{device}_1overf", [0.0])[0])) ** 2
        if not (math.isfinite(total) and math.isfinite(one_over)) or one_over > total * (1 + 1e-9):
            raise FloquetError(f"noise of {device} is garbled")
        white[device] = max(total - one_over, 0.0)
        flicker[device] = one_over * frequency
    if not white:
        raise FloquetError("the noise plot names no device")
    spectrum = float(np.abs(data["onoise_spectrum"][0])) ** 2
    if not math.isfinite(spectrum) or abs(sum(white.values()) + sum(flicker.values()) / frequency - spectrum) \
            > 1e-3 * spectrum:
        raise FloquetError("the devices' noise does not add up to the output spectrum")
    return white, flicker


def intensities(oscillator, folder, cycle, grid, weight_sets):
    """Device intensities through each set of weights (rows of node weights on the grid) at each grid
    phase: for each set, a list over the grid of (white, flicker); and, for the flicker's coherent
    weighting, each device's intensity into each of the cycle's own nodes alone, as a list over the
    grid of lists over the nodes. Each grid phase is one deck holding every set (held_sets_deck), one
    .noise a set, in place of a deck a set: the holds and the operating point are the same for every set
    at a phase. Each .noise still solves its own operating point, which is most of a set's CPU: on the ss
    ring's first phase (2026-12-23) the one deck gave the eleven sets' intensities of the eleven decks
    within 1e-11 for 5.0 s of CPU against 5.8 s."""
    start, time = cycle["start"], cycle["time"]

    count = len(oscillator.kicked)
    units = [np.eye(count)[node][:, None] * np.ones(len(grid)) for node in range(len(oscillator.nodes))]
    sets = list(weight_sets) + units

    def one(point):
        # every set of weights at this point in one deck (held_sets_deck), one raw file a set
        at = start + grid[point]
        voltages = [float(np.interp(at, time, cycle["waves"][node])) for node in oscillator.kicked]
        name = f"{oscillator.name}_noise{point:02d}"
        raws = [f"{name}_{index}.raw" for index in range(len(sets))]
        body = held_sets_deck(oscillator, voltages, [weights[:, point] for weights in sets], raws,
                              slow_levels=cycle.get("slow_levels"))
        for raw in raws:
            (Path(folder) / name / raw).unlink(missing_ok=True)
        spice.run(body, Path(folder) / name, name, oscillator.corner, oscillator.cells)
        return [device_intensities(spice.read_raw(Path(folder) / name / raw)) for raw in raws]

    with ThreadPoolExecutor(max_workers=oscillator.jobs) as pool:
        found = list(pool.map(one, range(len(grid))))
    weighted = [[point[index] for point in found] for index in range(len(weight_sets))]
    per_node = [[point[len(weight_sets) + node] for node in range(len(units))] for point in found]
    return weighted, per_node


def _carried(x0, y0, x1, y1, at):
    """The integral from x1 to at of the line through two samples, carried on beyond x1 (away from x0)
    and held at zero where both samples are non-negative. A line, not an exponential: two samples on
    either side of a weight's zero (an intensity is a weight squared) give an exponential's rate without
    bound, and one grid step of it made the buffers' 83 fs an edge read 2.10 ps."""
    end = y1 + (y1 - y0) / (x1 - x0) * (at - x1)
    if y0 >= 0 and y1 >= 0:
        end = max(end, 0.0)
    return (y1 + end) / 2 * (at - x1)


def period_mean(grid, values, period, cut=None):
    """Mean over the period of samples on a uniform periodic grid: the trapezoid rule, except in the grid
    step that holds a jump at phase cut (a driven stage's edge), where each side is carried on to the
    cut as a line from its own two nearest samples. A line carried less than a step reaches at most
    twice its sample less the one before, so a cut that sits a step from the edge the kicks found costs
    at most about the jump's height times a step, never more."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid.shape != values.shape or not np.all(np.isfinite(values)):
        raise FloquetError("one finite value is needed at each point of the grid")
    if cut is None or grid.size < 4:
        return float(values.mean())
    size = grid.size
    x = np.concatenate([grid, [grid[0] + period]])
    y = np.concatenate([values, [values[0]]])
    cut = grid[0] + (cut - grid[0]) % period
    jump = int(np.searchsorted(x, cut, side="right") - 1)
    total = 0.0
    for index in range(size):
        if index != jump:
            total += (y[index] + y[index + 1]) / 2 * (x[index + 1] - x[index])
    before = (jump - 1) % size
    after = (jump + 2) % size
    total += _carried(x[jump] - (x[jump] - grid[before]) % period, values[before], x[jump], y[jump], cut)
    total -= _carried(x[jump + 1] + (grid[after] - x[jump + 1]) % period, values[after], x[jump + 1],
                      y[jump + 1], cut)
    return total / period


def jump_phase(grid, weights, period, cut):
    """The phase of a driven stage's edge in its weights (rows of node weights on a uniform periodic
    grid), near the expected phase cut. Each node's change over a grid step is taken as a share of that
    node's whole range; the step that holds cut holds the jump unless a step beside it changes some node
    by more than twice as large a share (the kicks then found the edge a step from where the cycle run
    put it). Returns cut where its own step holds the jump, else the middle of the step beside, the
    nearest the samples can place it. A weight's steep rise just before the edge is no jump: it shares
    a node with the jump, which keeps its step."""
    grid = np.asarray(grid, dtype=float)
    weights = np.atleast_2d(np.asarray(weights, dtype=float))
    if weights.shape[1] != grid.size or grid.size < 4 or not np.all(np.isfinite(weights)):
        raise FloquetError("one finite weight is needed at each point of the grid")
    size = grid.size
    x = np.concatenate([grid, [grid[0] + period]])
    cut = grid[0] + (cut - grid[0]) % period
    holding = int(np.searchsorted(x, cut, side="right") - 1)
    ranges = np.maximum(np.ptp(weights, axis=1), 1e-300)
    changes = np.abs(np.diff(np.concatenate([weights, weights[:, :1]], axis=1), axis=1)) / ranges[:, None]
    score = changes.max(axis=0)
    beside = max(((holding - 1) % size, (holding + 1) % size), key=lambda index: score[index])
    if not score[beside] > 2 * score[holding]:
        return float(cut % period)
    return float((x[beside] + x[beside + 1]) / 2 % period)


def diffusion(grid, period, found, groups=None, cut=None):
    """c (s), the flicker constant K (one-sided S of d(alpha)/dt = K/f) and each group's share of
    both, from per-point device intensities; groups maps a group name to a device-name pattern, and
    cut is the phase of a jump in the weights (a driven stage's edge)."""
    if len(found) != len(grid) or not len(grid):
        raise FloquetError("one set of intensities is needed at each point of the grid")
    devices = sorted(set().union(*(white.keys() for white, _ in found)))
    white = np.array([[point[0].get(device, 0.0) for device in devices] for point in found])
    flicker = np.array([[point[1].get(device, 0.0) for device in devices] for point in found])
    white_mean = np.array([period_mean(grid, column, period, cut) for column in white.T])
    flicker_mean = np.array([period_mean(grid, column, period, cut) for column in flicker.T])
    c = float(white_mean.sum() / 2)
    k = float(flicker_mean.sum())
    shares = {}
    for group, pattern in (groups or {}).items():
        chosen = [index for index, device in enumerate(devices) if re.search(pattern, device)]
        shares[group] = (float(white_mean[chosen].sum() / 2), float(flicker_mean[chosen].sum()))
    by_device = {device: (float(white_mean[index] / 2), float(flicker_mean[index]))
                 for index, device in enumerate(devices)}
    return {"c": c, "flicker": k, "groups": shares, "devices": by_device}


# a device whose flicker bound through the weights is at most this share of all devices' bounds, and whose
# signs do not resolve it, is counted at its bound (the larger figure) rather than stopping the budget: the
# gates of the ring's loads (div16, tapload, the pump's bias input) reach the ring's nodes only through the
# buffers' Miller capacitance, too weakly for their node intensities to resolve their signs
SMALL_BOUND = 1e-3


def coherent_flicker(gamma, weighted, per_node, limit=4):
    """Flicker weighted as a slow stationary source modulated along the cycle: for device m,
    K_m = mean_t(g_m(t))^2 with g_m(t) = sum_k s_mk gamma_k(t) sqrt(K_mk(t)), K_mk its flicker into node
    k alone. The relative signs s_mk of the nodes a device feeds are those that best give its
    intensity through the weights, mean_t(g_m^2), which is also the bound that the cycle average
    gives (Cauchy-Schwarz). A device whose signs do not give its intensity through the weights raises,
    unless its bound is at most SMALL_BOUND of all devices' bounds: then it is counted at its bound.
    Returns the total and each device's value."""
    devices = sorted(set().union(*(flicker.keys() for _, flicker in weighted)))
    nodes = gamma.shape[0]
    bounds = {device: float(np.mean([point[1].get(device, 0.0) for point in weighted])) for device in devices}
    all_bounds = sum(bounds.values())
    result = {}
    for device in devices:
        into = np.array([[point[node][1].get(device, 0.0) for node in range(nodes)] for point in per_node])
        through = np.array([point[1].get(device, 0.0) for point in weighted])
        if not np.any(into > 0):
            result[device] = 0.0
            continue
        fed = [node for node in range(nodes) if into[:, node].max() > 1e-3 * into.max()]
        if len(fed) > limit:
            raise FloquetError(f"{device} feeds {len(fed)} nodes; its flicker signs are not resolved")
        amplitude = np.sqrt(into[:, fed]) * gamma[fed].T
        best = None
        for pattern in range(2 ** (len(fed) - 1)):
            signs = np.array([1.0] + [-1.0 if pattern >> bit & 1 else 1.0 for bit in range(len(fed) - 1)])
            trial = amplitude @ signs
            miss = np.sum((trial ** 2 - through) ** 2)
            if best is None or miss < best[0]:
                best = (miss, trial)
        miss, trial = best
        scale = max(np.sum(through ** 2), 1e-300)
        if miss > 0.05 * scale and bounds[device] <= SMALL_BOUND * all_bounds:
            result[device] = bounds[device]
            continue
        if miss > 0.05 * scale:
            raise FloquetError(f"{device}: its flicker through the weights does not match its flicker into the nodes")
        result[device] = float(np.mean(trial) ** 2)
    return float(sum(result.values())), result


def analyse(oscillator, folder):
    """The whole procedure: cycle, sensitivities, intensities and diffusion."""
    folder = Path(folder)
    cycle = limit_cycle(oscillator, folder)
    grid, gamma, edges, moving = impulse_sensitivity(oscillator, folder, cycle)
    count = len(oscillator.kicked)
    weight_sets = [gamma]
    for name, _, nodes, _ in oscillator.stages:
        weights = np.zeros((count, grid.size))
        for node, row in zip(nodes, edges[name]):
            weights[oscillator.kicked.index(node)] = row
        weight_sets.append(weights)
    found, per_node = intensities(oscillator, folder, cycle, grid, weight_sets)
    result = diffusion(grid, cycle["period"], found[0], oscillator.groups)
    result["flicker_bound"] = result["flicker"]
    result["flicker"], result["flicker_devices"] = coherent_flicker(gamma[:len(oscillator.nodes)], found[0], per_node)
    result["flicker_groups"] = {group: sum(value for device, value in result["flicker_devices"].items()
                                           if re.search(pattern, device))
                                for group, pattern in oscillator.groups.items()}
    period = cycle["period"]
    result["stages"] = {}
    for (name, _, _, _), stage_found in zip(oscillator.stages, found[1:]):
        # a kick whose start is past the edge moves the next edge: the weights jump there
        expected = cycle["stage_edges"][name] + oscillator.width * period / 2
        cut = jump_phase(grid, edges[name], period, expected)
        stage = diffusion(grid, period, stage_found, cut=cut)
        stage.update(cut=cut, expected_cut=expected)
        # white: variance of each rising edge, T c; flicker: bound T^2 K / f on the edge's PSD
        stage.update(variance=period * stage["c"], edge_flicker=period ** 2 * stage["flicker"], weights=edges[name])
        result["stages"][name] = stage
    result.update(period=period, points=cycle["points"], moving=moving, grid=grid, gamma=gamma, cycle=cycle)
    return result


# phase noise and jitter of the free-running oscillator

def phase_noise(c, flicker, period, offset):
    """Single-sideband phase noise L(f) (1/Hz) of the free-running oscillator: the Lorentzian of the
    diffusion constant, plus the flicker line K f0^2 / (2 f^3)."""
    f0 = 1 / period
    offset = np.asarray(offset, dtype=float)
    white = f0 ** 2 * c / (math.pi ** 2 * f0 ** 4 * c ** 2 + offset ** 2)
    return white + flicker * f0 ** 2 / (2 * offset ** 3)


def timing_psd(c, flicker, offset):
    """One-sided PSD of the timing deviation alpha (s^2/Hz): (2c + K/f)/(2 pi f)^2."""
    offset = np.asarray(offset, dtype=float)
    return (2 * c + flicker / offset) / (2 * math.pi * offset) ** 2
