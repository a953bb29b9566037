"""Self-checking cases of zebra_logic, its loops closed around the phase-domain model."""
import heapq
import math
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import vco_model  # noqa: E402

CASES = HERE.parent / "tests" / "cases"
TREF_PS = 4000
CONTROL, PRESET_BAND, STATUS, LOCK_WINDOW, LOCK_COUNT = range(5)
ENABLE, RESTART, USE_PRESET = 1, 2, 4
# lockdet's measured windows (ERRUP, ERRDN) at each corner's own temperature (the 56-FinFET cell, lockdet
# bench's measure_window: tt 25 C, ss 125 C, ff -40 C); the band bits' filter, 20 k and 1.6 p at ss
WINDOWS = {"tt": (59e-12, 61e-12), "ss": (69e-12, 71e-12), "ff": (53e-12, 55e-12)}
BAND_TAU = 20e3 * 1.6e-12 * 1.44
SEARCH_LENGTH = vco_model.rtl_parameter("SEARCH_LENGTH")
TOLERANCE_COUNTS = vco_model.rtl_parameter("TOLERANCE")
# FB's high time: shorter than the fastest band's FB period (about 1.6 ns)
FB_HIGH_PS = 500
COLD_START_US = 160
# a restart's search and lock, with no bias wait
RESTART_US = 30


def table(corner="tt"):
    return vco_model.load(CASES / f"bands_{corner}.json")


class Bench:
    def __init__(self, dut, oscillator):
        self.dut, self.oscillator = dut, oscillator
        self.events = []
        self.history = []

    async def start(self):
        dut = self.dut
        dut.RST_N.value = 0
        dut.FB.value = 0
        dut.ERRUP.value = 0
        dut.ERRDN.value = 0
        dut.REG_ADDR.value = 0
        dut.REG_WDATA.value = 0
        dut.REG_WE.value = 0
        Clock(dut.REF, TREF_PS, unit="ps", impl="gpi").start(start_high=False)
        cocotb.start_soon(self.drive())
        for _ in range(4):
            await RisingEdge(dut.REF)
        await FallingEdge(dut.REF)
        dut.RST_N.value = 1
        # the reset is released inside through two flip-flops on REF
        for _ in range(3):
            await RisingEdge(dut.REF)

    def outputs(self):
        dut = self.dut
        return dict(band=int(dut.BAND.value), preset=int(dut.PRESET.value), cp_en=int(dut.CP_EN.value),
                    div_rst=int(dut.DIV_RST.value), start=int(dut.START.value), lock=int(dut.LOCK.value))

    async def drive(self):
        """At each REF edge: the logic's outputs into the model, its FB edges and flags back out. While the
        divider or the ring is held nothing moves, so the bench waits for the logic's next output change."""
        dut = self.dut
        flags = {"ERRUP": 0, "ERRDN": 0}
        quiet = False
        while True:
            if quiet and not self.events:
                await First(*(Edge(signal) for signal in (dut.BAND, dut.PRESET, dut.CP_EN, dut.DIV_RST, dut.START)))
            else:
                await RisingEdge(dut.REF)
            await ReadOnly()
            now_ps = get_sim_time("ps")
            now = now_ps * 1e-12
            quiet = False
            if int(dut.RST_N.value):
                state = self.outputs()
                edges, errup, errdn = self.oscillator.cycle(now, state["band"], state["preset"], state["cp_en"],
                                                            state["div_rst"], state["start"])
                self.history.append((now, state, errup or errdn))
                for edge in edges:
                    rise = max(round(edge * 1e12), now_ps + 1)
                    heapq.heappush(self.events, (rise, "FB", 1))
                    heapq.heappush(self.events, (rise + FB_HIGH_PS, "FB", 0))
                for name, value in (("ERRUP", int(errup)), ("ERRDN", int(errdn))):
                    if value != flags[name]:
                        flags[name] = value
                        heapq.heappush(self.events, (now_ps + TREF_PS // 4, name, value))
                quiet = (state["div_rst"] or state["start"]) and not state["cp_en"] and not (errup or errdn)
            await Timer(1, unit="ps")
            stop = now_ps + TREF_PS
            while self.events and self.events[0][0] < stop:
                at, name, value = heapq.heappop(self.events)
                current = get_sim_time("ps")
                if at > current:
                    await Timer(at - current, unit="ps")
                getattr(dut, name).value = value

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.REF)
        dut.REG_ADDR.value = address
        dut.REG_WDATA.value = data
        dut.REG_WE.value = 1
        await FallingEdge(dut.REF)
        dut.REG_WE.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.REF)
        dut.REG_ADDR.value = address
        await FallingEdge(dut.REF)
        await FallingEdge(dut.REF)
        return int(dut.REG_RDATA.value)

    async def status(self):
        word = await self.read(STATUS)
        return dict(lock=word & 1, cal_done=word >> 1 & 1, cal_fail=word >> 2 & 1, ring_dead=word >> 3 & 1,
                    restart_pending=word >> 4 & 1, band=word >> 8 & 31)

    async def run_us(self, microseconds):
        await Timer(round(microseconds * 1e6), unit="ps")

    # history

    def lock_rises(self, after=0.0):
        times, previous = [], 0
        for now, state, _ in self.history:
            if now >= after and state["lock"] and not previous:
                times.append(now)
            previous = state["lock"]
        return times

    def lock_falls(self, after=0.0):
        times, previous = [], 0
        for now, state, _ in self.history:
            if now >= after and previous and not state["lock"]:
                times.append(now)
            previous = state["lock"]
        return times

    def ever(self, key, after=0.0):
        return any(state[key] for now, state, _ in self.history if now >= after)

    def pump_off_violations(self):
        """Cycles with the pump on while the filter is preset, the divider held or the ring held."""
        return [now for now, state, _ in self.history
                if state["cp_en"] and (state["preset"] or state["div_rst"] or state["start"])]

    def first(self, key, after=0.0):
        for now, state, _ in self.history:
            if now >= after and state[key]:
                return now
        return None


def best_band(bands):
    return min(range(32), key=lambda band: abs(bands.at_preset(band) / vco_model.TARGET - 1))


def count_error(bands, band):
    """The window count's error, in counts of the search window, at the band's preset frequency."""
    return abs(bands.at_preset(band) / vco_model.TARGET - 1) * SEARCH_LENGTH


async def cold_start(dut, bands, **options):
    bench = Bench(dut, vco_model.Oscillator(bands, band_tau=BAND_TAU, window=WINDOWS[bands.corner], **options))
    await bench.start()
    return bench


async def check_lock(bench, bands, label):
    await bench.run_us(COLD_START_US)
    status = await bench.status()
    dut = bench.dut
    dut._log.info(f"{label}: status {status}, best band {best_band(bands)}, "
                  f"lock rises at {[round(t * 1e6, 3) for t in bench.lock_rises()]} us")
    assert not status["ring_dead"], "ring reported dead"
    assert status["cal_done"] and not status["cal_fail"], f"calibration failed: {status}"
    assert count_error(bands, status["band"]) <= TOLERANCE_COUNTS, \
        f"band {status['band']} is {count_error(bands, status['band']):.1f} counts off"
    assert abs(status["band"] - best_band(bands)) <= 1, f"band {status['band']} against best {best_band(bands)}"
    assert not bench.pump_off_violations(), f"pump on during preset or reset: {bench.pump_off_violations()[:3]}"
    rises = bench.lock_rises()
    assert rises, "LOCK never rose"
    assert not bench.lock_falls(rises[0]), f"LOCK fell at {bench.lock_falls(rises[0])}"
    assert status["lock"], "LOCK is low at the end"
    return status, rises[0]


@cocotb.test()
async def cold_start_tt(dut):
    bands = table("tt")
    bench = await cold_start(dut, bands)
    await check_lock(bench, bands, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    bands = table("ss")
    bench = await cold_start(dut, bands)
    await check_lock(bench, bands, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    bands = table("ff")
    bench = await cold_start(dut, bands)
    await check_lock(bench, bands, "ff")


@cocotb.test()
async def dead_ring(dut):
    bench = await cold_start(dut, table("tt"), dead=True)
    await bench.run_us(COLD_START_US)
    status = await bench.status()
    dut._log.info(f"dead ring: status {status}")
    assert status["ring_dead"], "RING_DEAD not set"
    assert not bench.ever("lock") and not bench.ever("cp_en"), "LOCK or CP_EN rose with a dead ring"
    assert not status["cal_done"], "calibration ran on a dead ring"


async def expect_cal_fail(dut, bands, band, label):
    bench = await cold_start(dut, bands)
    await bench.run_us(COLD_START_US)
    status = await bench.status()
    dut._log.info(f"{label}: status {status}, preset frequencies band 0 {bands.at_preset(0) / 1e9:.3f} GHz, "
                  f"band 31 {bands.at_preset(31) / 1e9:.3f} GHz")
    assert status["cal_fail"], "CAL_FAIL not set"
    assert not bench.ever("lock") and not bench.ever("cp_en"), "LOCK or CP_EN rose after CAL_FAIL"
    if band is not None:
        assert status["band"] == band, f"band {status['band']} held, {band} expected"
    changes = [now for (now, state, _), (_, before, _) in zip(bench.history[1:], bench.history)
               if state["band"] != before["band"]]
    assert bench.history[-1][0] - changes[-1] > 5e-6, "the band was not held for 5 us after the search"
    assert bench.history[-1][1]["band"] == status["band"], "BAND is not the band reported"


@cocotb.test()
async def no_band_reaches_target(dut):
    await expect_cal_fail(dut, table("tt").gap(1.15), None, "no band")


@cocotb.test()
async def target_beyond_band_0(dut):
    bands = table("tt")
    await expect_cal_fail(dut, bands.scaled(0.85 * vco_model.TARGET / bands.at_preset(0)), 0, "beyond band 0")


@cocotb.test()
async def target_beyond_band_31(dut):
    bands = table("tt")
    await expect_cal_fail(dut, bands.scaled(1.15 * vco_model.TARGET / bands.at_preset(31)), 31, "beyond band 31")


@cocotb.test()
async def target_at_band_0(dut):
    bands = table("tt")
    bands = bands.scaled(0.99 * vco_model.TARGET / bands.at_preset(0))
    bench = await cold_start(dut, bands)
    status, _ = await check_lock(bench, bands, "at band 0")
    assert status["band"] == 0


@cocotb.test()
async def target_at_band_31(dut):
    bands = table("tt")
    bands = bands.scaled(1.01 * vco_model.TARGET / bands.at_preset(31))
    bench = await cold_start(dut, bands)
    status, _ = await check_lock(bench, bands, "at band 31")
    assert status["band"] == 31


@cocotb.test()
async def target_on_band_edge(dut):
    bands = table("tt")
    lower = best_band(bands)
    middle = math.sqrt(bands.at_preset(lower) * bands.at_preset(lower + 1))
    bands = bands.scaled(vco_model.TARGET / middle)
    bench = await cold_start(dut, bands)
    status, _ = await check_lock(bench, bands, "band edge")
    assert status["band"] in (lower, lower + 1)


async def never_locks(dut, offset, label, corner="tt"):
    bench = await cold_start(dut, table(corner), pinned=offset)
    await bench.run_us(COLD_START_US + 20)
    closed = bench.first("cp_en")
    shown = "never" if closed is None else f"{closed * 1e6:.3f} us"
    dut._log.info(f"{label}: CP_EN at {shown}, LOCK rises {bench.lock_rises()}")
    assert closed is not None and bench.history[-1][0] - closed > 16e-6, "the loop was not closed long enough"
    assert not bench.ever("lock"), f"LOCK rose at {bench.lock_rises()}"


@cocotb.test()
async def vco_pinned_0p1_percent(dut):
    # at ss, whose lock window is the widest, a slow slip stays clear longest
    await never_locks(dut, 1e-3, "pinned 0.1 %", "ss")


@cocotb.test()
async def vco_pinned_1_percent(dut):
    await never_locks(dut, 1e-2, "pinned 1 %")


@cocotb.test()
async def fb_jitter_50ps(dut):
    bands = table("tt")
    bench = await cold_start(dut, bands, jitter=50e-12, seed=7)
    await check_lock(bench, bands, "jitter")
    await bench.run_us(10)
    rise = bench.lock_rises()[0]
    assert not bench.lock_falls(rise), f"LOCK fell under jitter at {bench.lock_falls(rise)}"


@cocotb.test()
async def loss_of_lock_and_relock(dut):
    bands = table("tt")
    bench = await cold_start(dut, bands)
    await check_lock(bench, bands, "before the jump")
    jump_at = get_sim_time("ps") * 1e-12 + 100e-9
    bench.oscillator.schedule_jump(jump_at, 0.03 * vco_model.TARGET)
    await bench.run_us(12)
    falls, rises = bench.lock_falls(jump_at), bench.lock_rises(jump_at)
    dut._log.info(f"jump at {jump_at * 1e6:.3f} us: LOCK falls {falls}, rises {rises}")
    assert falls, "LOCK did not fall after a 3 % frequency jump"
    assert rises and rises[0] > falls[0], "LOCK did not rise again"
    assert bench.history[-1][1]["lock"], "LOCK is low at the end"


async def preset_lock(dut, corner, change=0):
    bands = table(corner)
    bench = await cold_start(dut, bands)
    status, _ = await check_lock(bench, bands, f"{corner} before the preset")
    if change:
        # the neighbour on the target's other side
        change = 1 if bands.at_preset(status["band"]) > vco_model.TARGET else -1
        status["band"] += change
    await bench.write(PRESET_BAND, status["band"])
    await bench.write(CONTROL, ENABLE | USE_PRESET)
    before = get_sim_time("ps") * 1e-12
    await bench.write(CONTROL, RESTART)
    # the command takes effect on the rising edge between the two falling edges of the write
    command = (before + get_sim_time("ps") * 1e-12) / 2
    await bench.run_us(4)
    rises = bench.lock_rises(command)
    oscillator = bench.oscillator
    index = vco_model.model.lock_index(oscillator.model_errors())
    assert index is not None, "the model did not settle after the preset"
    settled = oscillator.origin + (index + 16) * vco_model.TREF - command
    dut._log.info(f"{corner} preset band {status['band']} ({change:+d}): model locked {settled * 1e6:.3f} us after the command, "
                  f"LOCK {[round((t - command) * 1e6, 3) for t in rises]} us after it")
    assert settled <= 2e-6, f"model lock {settled * 1e6:.3f} us after the command"
    assert rises and rises[0] - command <= 2e-6, "LOCK not within 2 us of the command"
    assert (await bench.status())["band"] == status["band"]


@cocotb.test()
async def preset_band_lock_time_tt(dut):
    await preset_lock(dut, "tt")


@cocotb.test()
async def preset_band_lock_time_ss(dut):
    await preset_lock(dut, "ss")


@cocotb.test()
async def preset_band_change_lock_time_ss(dut):
    """The preset band next to the band in force, across the target: its bits settle through their filter."""
    await preset_lock(dut, "ss", change=1)


@cocotb.test()
async def registers_and_enable(dut):
    bench = await cold_start(dut, table("tt"))
    assert await bench.read(CONTROL) == ENABLE
    assert await bench.read(PRESET_BAND) == 16
    assert await bench.read(LOCK_WINDOW) == 4 << 8 | 64
    assert await bench.read(LOCK_COUNT) == 64
    await bench.write(PRESET_BAND, 0x1F7)
    assert await bench.read(PRESET_BAND) == 0x17
    await bench.write(LOCK_WINDOW, 6 << 8 | 100)
    assert await bench.read(LOCK_WINDOW) == 6 << 8 | 100
    await bench.write(LOCK_COUNT, 0x7FF)
    assert await bench.read(LOCK_COUNT) == 0x3FF
    await bench.write(STATUS, 0xFFFF)
    assert await bench.read(STATUS) == 0, "status is read-only and clear during the bias wait"
    await bench.write(CONTROL, ENABLE | USE_PRESET)
    assert await bench.read(CONTROL) == ENABLE | USE_PRESET
    await bench.write(CONTROL, RESTART)
    assert await bench.read(CONTROL) == ENABLE | USE_PRESET, "a restart changed CONTROL or read back as one"
    assert (await bench.status())["restart_pending"], "a restart in the bias wait is not shown pending"
    await bench.write(CONTROL, 0)
    await bench.run_us(1)
    disabled = dict(band=0, preset=0, cp_en=0, div_rst=1, start=1, lock=0)
    assert bench.outputs() == disabled, f"disabled outputs {bench.outputs()}"
    await bench.write(CONTROL, RESTART)
    await bench.run_us(1)
    assert await bench.read(CONTROL) == 0, "a restart enabled the loop"
    assert bench.outputs() == disabled, f"outputs after a restart while disabled {bench.outputs()}"
    assert (await bench.status())["restart_pending"], "a restart while disabled is not shown pending"


@cocotb.test()
async def count_guard_drops_lock(dut):
    """Three extra FB pulses in lock, with the phase flags clear: the count alone must drop LOCK."""
    bands = table("tt")
    bench = await cold_start(dut, bands)
    await check_lock(bench, bands, "before the extra pulses")
    start = get_sim_time("ps")
    start += TREF_PS - start % TREF_PS + TREF_PS // 4
    for cycle in range(3):
        heapq.heappush(bench.events, (start + cycle * TREF_PS, "FB", 1))
        heapq.heappush(bench.events, (start + cycle * TREF_PS + 300, "FB", 0))
    flagged = sum(errored for _, _, errored in bench.history)
    await bench.run_us(2)
    falls = bench.lock_falls(start * 1e-12)
    dut._log.info(f"extra pulses at {start * 1e-6:.3f} us: LOCK falls {falls}, rises {bench.lock_rises(start * 1e-12)}")
    assert sum(errored for _, _, errored in bench.history) == flagged, "the phase flags were set"
    assert falls and falls[0] - start * 1e-12 < 64 * 2 * vco_model.TREF, "LOCK did not fall on the count"
    assert bench.history[-1][1]["lock"], "LOCK did not rise again"


@cocotb.test()
async def restart_during_bias_wait(dut):
    """A restart while the bias settles: shown pending until the wait has run its full length, then the
    preset band locks."""
    bands = table("tt")
    bench = await cold_start(dut, bands)
    begin = get_sim_time("ps") * 1e-12
    bias_wait = vco_model.rtl_parameter("BIAS_CYCLES") * vco_model.TREF
    await bench.write(PRESET_BAND, best_band(bands))
    await bench.write(CONTROL, ENABLE | USE_PRESET)
    await bench.run_us(10)
    assert not (await bench.status())["restart_pending"], "a restart shown pending before one was written"
    await bench.write(CONTROL, RESTART)
    assert await bench.read(CONTROL) == ENABLE | USE_PRESET, "the restart changed CONTROL"
    await bench.run_us((begin + bias_wait) * 1e6 - get_sim_time("ps") * 1e-6 - 2)
    waiting = await bench.status()
    await bench.run_us(COLD_START_US)
    status = await bench.status()
    release = next(now for now, state, _ in bench.history if not state["start"])
    dut._log.info(f"restart in the bias wait: status 2 us before the wait's end {waiting}, START released "
                  f"{(release - begin) * 1e6:.2f} us after reset, status {status}")
    assert waiting["restart_pending"], "the restart left no trace in STATUS during the bias wait"
    assert release - begin >= bias_wait, "the bias wait was cut"
    assert not status["restart_pending"], "the restart is still pending after the bias wait"
    assert status["band"] == best_band(bands) and not status["cal_done"], f"search not skipped: {status}"
    assert status["lock"] and not bench.pump_off_violations()


@cocotb.test()
async def restart_alone_keeps_enable(dut):
    """A write of RESTART alone in lock: enable stays set, and the search runs again at once, with no bias wait."""
    bands = table("tt")
    bench = await cold_start(dut, bands)
    await check_lock(bench, bands, "before the restart")
    before = get_sim_time("ps") * 1e-12
    await bench.write(CONTROL, RESTART)
    command = (before + get_sim_time("ps") * 1e-12) / 2
    assert await bench.read(CONTROL) == ENABLE, "a restart alone changed CONTROL"
    await bench.run_us(RESTART_US)
    status = await bench.status()
    ramp = bench.first("start", command)
    release = next((now for now, state, _ in bench.history if ramp and now > ramp and not state["start"]), None)
    falls, rises = bench.lock_falls(command), bench.lock_rises(command)
    after = lambda moments: [round((moment - command) * 1e6, 3) for moment in moments if moment is not None]
    dut._log.info(f"restart alone: START high {after([ramp, release])} us after the command, LOCK falls {after(falls)}, "
                  f"rises {after(rises)} us after it, status {status}")
    assert ramp is not None and ramp - command <= 3 * vco_model.TREF, "no ramp followed the restart"
    limit = (vco_model.rtl_parameter("RAMP_CYCLES") + 4) * vco_model.TREF
    assert release is not None and release - ramp <= limit, "START was held longer than the ramp"
    assert falls and rises and rises[0] > falls[0], "LOCK did not fall and rise again"
    assert status["cal_done"] and not status["cal_fail"] and not status["restart_pending"], f"status {status}"
    assert abs(status["band"] - best_band(bands)) <= 1 and status["lock"]
    assert not bench.pump_off_violations()
