"""Loop filter preset: settling of VTUNE from an empty filter with the pump and detector on VCTRL (CP_EN low,
REF running, FB held low), and leakage into VCTRL with PRESET low."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebra import measure, spice  # noqa: E402

FOLDER = spice.run_folder("refdeck")
SETTLE_BAND = 1e-3
PRESET_EDGE = 10e-9
RUN_LENGTH = 2e-6
# (integration, max step) in the order tried: where a run stops at a REF edge with a time step too small,
# the next. Gear has no oscillator here to slow: the filter's settling is an RC tail, and at tt gear at 0.2 ns
# put the 1 mV settling 0.2 ns from trap's at 10 ps steps (365.3 against 365.5 ns, the final VTUNE equal to
# 1 nV) for 76 s of CPU against about 15 minutes. At ff gear stops too (at 73 ns, at 0.2 ns and at 50 ps,
# also with chgtol 1e-18 C), and trap at 10 ps goes through. Trap at 15 ps goes through at ff as well and is
# tried before 10 ps: on the ff deck (-40 C, 2026-12-23, one ngspice each, a loaded machine) it gave the
# settling 216.9033 against 216.9030 ns, the preset VTUNE equal within 1 nV and the time constant 30.6614
# against 30.6611 ns (tolerance 0.5 %), for 204 s of CPU against 321 s (219 s in the blocks bench at ff, the same day); 20 ps and 50 ps stop at REF edges
# (27 and 3 ns), as do trap at 0.2 ns with rshunt 1e15 ohm or xmu 0.45 and gear with rshunt
# With the divider's arms held at their middles while off (design runs, schematic, 2026-12-24, a loaded machine)
# ss goes through at trap 0.2 ns (86.5 s of CPU; 88.3 s before), tt at gear (91.7 s) and ff only at trap 10 ps
# (603.6 s): at ff trap 15 ps stops at PRESET's edge, and trap 15 ps with chgtol 1e-18 C at 139 ns
SETTINGS = (("trap", "0.2n"), ("gear", "0.2n"), ("trap", "15p"), ("trap", "10p"))
# the filter-alone run, in the same way: with the preset divider's arms held at their middles while off it
# stopped under trap at 1 ns at PRESET's edge at tt, -40 C ("timestep too small", node preset_mid; at ss and
# ff too with a 6-fin PRESETB inverter; design runs, schematic, 2026-12-24), and gear went through. It reads
# only the final VTUNE, which gear gives as trap does: 0.330580 against 0.330578 V at ss, 0.3517345 against
# 0.3517343 V at tt (same day)
ALONE_SETTINGS = (("trap", "1n"), ("gear", "1n"))
REFERENCE_PERIOD = 4e-9
PUMP_CURRENT = 100e-6
CELLS = ["lf", "pfd", "cp"]

PRESET_DRIVER = """
vddl VDDL 0 {vdd}
vdrv VDRV 0 {vdd}

* preset driver: two kit inverters from a 20 ps edge
vin preset_in 0 pulse(0 {vdd} %(edge)g 20p 20p 1 2)
Ndrv1p preset_mid preset_in VDDL VDDL pmos_lvt l=20n nfin=4
Ndrv1n preset_mid preset_in 0 0 nmos_lvt l=20n nfin=4
Ndrv2p PRESET preset_mid VDDL VDDL pmos_lvt l=20n nfin=8
Ndrv2n PRESET preset_mid 0 0 nmos_lvt l=20n nfin=8

xlf VCTRL VTUNE PRESET VDDL 0 lf
"""

NEIGHBOURS = """
* REF at 250 MHz with 30 ps edges, FB held low as by the divider's reset, CP_EN low: each through 100 ohm
* and two kit inverters, as the logic and the clock buffers drive them
vref ref_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rref ref_src ref_in 100
vfb fb_in 0 0
ven en_in 0 0
Nrf1p ref_m ref_in VDRV VDRV pmos_slvt l=20n nfin=2
Nrf1n ref_m ref_in 0 0 nmos_slvt l=20n nfin=2
Nrf2p REF ref_m VDRV VDRV pmos_slvt l=20n nfin=4
Nrf2n REF ref_m 0 0 nmos_slvt l=20n nfin=4
Nfb1p fb_m fb_in VDRV VDRV pmos_slvt l=20n nfin=2
Nfb1n fb_m fb_in 0 0 nmos_slvt l=20n nfin=2
Nfb2p FB fb_m VDRV VDRV pmos_slvt l=20n nfin=4
Nfb2n FB fb_m 0 0 nmos_slvt l=20n nfin=4
Nen1p en_m en_in VDRV VDRV pmos_slvt l=20n nfin=2
Nen1n en_m en_in 0 0 nmos_slvt l=20n nfin=2
Nen2p CP_EN en_m VDRV VDRV pmos_slvt l=20n nfin=4
Nen2n CP_EN en_m 0 0 nmos_slvt l=20n nfin=4

* Ib stands in for the bias block: 10 uA/rfac through a kit nmos mirror
ibias 0 bias_g {10u/rfac}
Nbias1 bias_g bias_g 0 0 nmos_lvt l=80n nfin=4
cbias bias_g 0 1p
Nbias2 IBN bias_g 0 0 nmos_lvt l=80n nfin=4

xpfd REF FB CP_EN UP UPB DN DNB VDDL 0 pfd
xcp UP UPB DN DNB VCTRL IBN VDDL 0 cp

* stand-in for the regulator's input on VTUNE (7 to 14 fF measured)
cvreg VTUNE 0 14f
"""

# the filter starts empty: the .ic is on the filter's own nodes, the preset start this bench measures
SETTLE_DECK = PRESET_DRIVER + NEIGHBOURS + """
.ic v(VCTRL)=0 v(xlf.NZ)=0 v(VTUNE)=0
.control
option method=%(method)s
tran 0.2n %(stop)g 0 %(step)s
write lf_preset.raw v(PRESET) v(VCTRL) v(VTUNE) v(xlf.NZ) v(UP) v(DN) i(vddl)
echo zebra_run_complete
.endc
"""

ALONE_DECK = PRESET_DRIVER + """
* the filter alone, for the shift that its neighbours cause
cvreg VTUNE 0 14f
.ic v(VCTRL)=0 v(xlf.NZ)=0 v(VTUNE)=0
.control
option method=%(method)s
tran 0.2n %(stop)g 0 %(step)s
write lf_alone.raw v(PRESET) v(VTUNE)
echo zebra_run_complete
.endc
"""

LEAK_DECK = PRESET_DRIVER + """
* the filter alone: the pump's own leakage is the pump bench's
vforce VCTRL 0 0.2
.control
dc vforce 0.2 0.5 0.3
write lf_leak.raw i(vforce)
echo zebra_run_complete
.endc
"""


def crossing_lines(temp=None, vdd=None):
    """Lines that move the corner's temperature or supply, for the crossing runs; the last one wins."""
    lines = [f".temp {temp:g}"] if temp is not None else []
    return "\n".join(lines + ([f".param vdd={vdd:g}"] if vdd is not None else [])) + "\n"


def preset_settling(temp=None, vdd=None, folder=FOLDER):
    """Preset value of VTUNE, the time from PRESET's edge until VTUNE stays within 1 mV of it, and the
    time constant (the time to 1 - 1/e of the preset value)."""
    # with REF running into the held detector the kit's models can stop a run at a REF edge
    decks = [(f"{method} at {step}", crossing_lines(temp, vdd) + SETTLE_DECK % {
        "edge": PRESET_EDGE - 10e-12, "stop": RUN_LENGTH, "method": method, "step": step})
        for method, step in SETTINGS]
    spice.run_first(decks, folder, "lf_preset", cells=CELLS)
    wave = spice.read_raw(Path(folder) / "lf_preset.raw")
    time, vtune = wave["time"], wave["v(vtune)"]
    vdd = vdd or spice.corner_value("vdd")

    edge = measure.crossings(time, wave["v(preset)"], vdd / 2, "rise")
    if edge.size != 1:
        raise measure.MeasurementError(f"PRESET rose {edge.size} times, once expected")
    moved = np.interp(edge[0], time, vtune) - vtune[0]
    if abs(moved) > SETTLE_BAND:
        raise measure.MeasurementError(f"VTUNE moved {moved * 1e3:.3f} mV before PRESET rose")
    for key in ("v(up)", "v(dn)"):
        level = np.asarray(wave[key], dtype=float)
        if not np.all(np.isfinite(level)) or np.max(level) > 0.1 * vdd:
            raise measure.MeasurementError(f"{key[2:-1].upper()} left its idle level with CP_EN low")
    final = vtune[-1]
    tail = vtune[time > time[-1] - 0.5e-6]
    if np.ptp(tail) > 0.1 * SETTLE_BAND:
        raise measure.MeasurementError(f"VTUNE still moves {np.ptp(tail) * 1e3:.3f} mV in the last 0.5 us")
    entries = measure.crossings(time, np.abs(vtune - final), SETTLE_BAND, "fall")
    if entries.size == 0 or np.abs(vtune[0] - final) <= SETTLE_BAND:
        raise measure.MeasurementError("VTUNE never left the settling band: the filter did not start empty")
    rise = measure.crossings(time, vtune, (1 - np.exp(-1)) * final, "rise")
    return {"preset_v": float(final), "preset_settle_ns": float((entries[-1] - edge[0]) * 1e9),
            "preset_tau_ns": float((rise[0] - edge[0]) * 1e9)}


def preset_alone(temp=None, vdd=None, folder=FOLDER):
    """Final VTUNE of the same preset with nothing but the regulator's stand-in on the filter."""
    decks = [(f"{method} at {step}", crossing_lines(temp, vdd) + ALONE_DECK % {
        "edge": PRESET_EDGE - 10e-12, "stop": RUN_LENGTH, "method": method, "step": step})
        for method, step in ALONE_SETTINGS]
    spice.run_first(decks, folder, "lf_alone", cells=["lf"])
    vtune = np.asarray(spice.read_raw(Path(folder) / "lf_alone.raw")["v(vtune)"], dtype=float)
    if not np.all(np.isfinite(vtune)) or vtune.size < 10:
        raise measure.MeasurementError("the filter-alone run gave no usable VTUNE")
    return float(vtune[-1])


def leakage(temp=None, vdd=None, folder=FOLDER):
    """Current into VCTRL with PRESET low, VCTRL held at 0.2 and 0.5 V, and the static phase offset it
    would cost against the pump."""
    spice.run(crossing_lines(temp, vdd) + LEAK_DECK % {"edge": PRESET_EDGE}, folder, "lf_leak", cells=["lf"])
    wave = spice.read_raw(Path(folder) / "lf_leak.raw")
    sweep = wave.get("v(v-sweep)", wave.get("v-sweep"))
    current = wave["i(vforce)"]
    if sweep is None or current.size != 2 or not np.allclose(sweep, [0.2, 0.5]):
        raise measure.MeasurementError("the leakage sweep did not return VCTRL at 0.2 and 0.5 V")
    pump = PUMP_CURRENT / spice.corner_value("rfac")
    worst = float(np.max(np.abs(current)))
    return {"leak_na_0v2": float(current[0] * 1e9), "leak_na_0v5": float(current[1] * 1e9),
            "leak_offset_ps": worst / pump * REFERENCE_PERIOD * 1e12}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's (crossing runs)")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's (crossing runs)")
    options = parser.parse_args()
    print(f"corner = {spice.corner_name()}")
    if options.temp is not None or options.vdd is not None:
        print(f"crossing: temp = {options.temp}, vdd = {options.vdd}")
    figures = {**preset_settling(options.temp, options.vdd), **leakage(options.temp, options.vdd)}
    figures["preset_shift_by_neighbours_mv"] = (figures["preset_v"] - preset_alone(options.temp, options.vdd)) * 1e3
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
