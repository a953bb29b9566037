"""Regulator and bias bench: tuning gain k, tuning bandwidth, supply rejection, noise, VSET and Ib."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zebra import spice  # noqa: E402

FOLDER = spice.run_folder("vreg")
CELLS = ["ibias", "vreg"]
VMID = 0.35
WINDOW = (0.2, 0.5)

# ring stand-in until the oscillator netlist builds: 2 mA at 0.5 V, its capacitance and a 4 GHz current
RING_STANDIN = """rring vring 0 250
cring vring 0 3p
"""

# the ring's tuning input is driven by the filter: 1 kOhm stands for its output resistance
CIRCUIT = """vsup vddl 0 dc {{vdd}} ac {supply_ac}
vtsrc vtsrc 0 dc {vtune} ac {tune_ac}
rtsrc vtsrc vtune 1k
xbias ibn0 ibn1 ibn2 ibn3 vset vddl 0 ibias
xreg vtune vset vring ibn0 vddl 0 vreg
{load}
* bias outputs not used here: a diode load each, as in the pump
np1 ibn1 ibn1 vddl vddl pmos_slvt l=40n nfin=8
np2 ibn2 ibn2 vddl vddl pmos_slvt l=40n nfin=8
va3 vddl a3 0
np3 ibn3 ibn3 a3 a3 pmos_slvt l=40n nfin=8
"""


def circuit(vtune=VMID, supply_ac=0, tune_ac=0, load=RING_STANDIN):
    return CIRCUIT.format(vtune=vtune, supply_ac=supply_ac, tune_ac=tune_ac, load=load)


def _run(body, name, corner):
    spice.run(body, FOLDER, name, corner, cells=CELLS)
    return spice.read_raw(FOLDER / f"{name}.raw")


def tuning_curve(corner=None, temp=None, step=0.01):
    """VRING against VTUNE over 0.15-0.55 V; returns (vtune, vring, supply current, load current)."""
    body = circuit() + (f".temp {temp}\n" if temp is not None else "") + f"""
.control
dc vtsrc 0.15 0.55 {step}
let iload = v(vring)/250
let isup = -i(vsup)
write tune.raw v(vtune) v(vring) isup iload v(vset) i(va3) v(xreg.vmid)
echo zebra_run_complete
.endc
"""
    data = _run(body, "tune", corner)
    return data


def slope(x, y, at):
    """dy/dx at x = at: the slope of the parabola through the three points nearest at, which at a point
    of an even sweep is the central difference of its two neighbours."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("a slope needs three or more points and as many values as points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
        raise ValueError("a slope needs finite values on a rising sweep")
    if not x[0] < at < x[-1]:
        raise ValueError(f"{at} lies outside the sweep")
    middle = int(np.clip(np.argmin(np.abs(x - at)), 1, x.size - 2))
    (x0, x1, x2), (y0, y1, y2) = x[middle - 1:middle + 2], y[middle - 1:middle + 2]
    return float(y0 * (2 * at - x1 - x2) / ((x0 - x1) * (x0 - x2))
                 + y1 * (2 * at - x0 - x2) / ((x1 - x0) * (x1 - x2))
                 + y2 * (2 * at - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def bias_current(corner=None, temp=None):
    """ibias's own supply current with its four outputs loaded."""
    body = """vsup vddl 0 {vdd}
xbias ibn0 ibn1 ibn2 ibn3 vset vddl 0 ibias
np0 ibn0 ibn0 vddl vddl pmos_slvt l=40n nfin=8
np1 ibn1 ibn1 vddl vddl pmos_slvt l=40n nfin=8
np2 ibn2 ibn2 vddl vddl pmos_slvt l=40n nfin=8
np3 ibn3 ibn3 vddl vddl pmos_slvt l=40n nfin=8
""" + (f".temp {temp}\n" if temp is not None else "") + """
.control
op
echo bias_supply $&i(vsup)
echo zebra_run_complete
.endc
"""
    log = spice.run(body, FOLDER, "bias_supply", corner, cells=["ibias"])
    values = [float(line.split()[1]) for line in log.splitlines() if line.startswith("bias_supply ")]
    if len(values) != 1:
        raise spice.SimulationError("bias supply current missing from the log")
    return -values[0]


def bias_startup(corner=None, temp=None):
    """Ib 3 us after the supply ramps from 0 in 1 us: the reference must leave its zero-current state."""
    body = """vsup vddl 0 pwl(0 0 1u {vdd})
xbias ibn0 ibn1 ibn2 ibn3 vset vddl 0 ibias
np0 ibn0 ibn0 vddl vddl pmos_slvt l=40n nfin=8
np1 ibn1 ibn1 vddl vddl pmos_slvt l=40n nfin=8
np2 ibn2 ibn2 vddl vddl pmos_slvt l=40n nfin=8
va3 vddl a3 0
np3 ibn3 ibn3 a3 a3 pmos_slvt l=40n nfin=8
""" + (f".temp {temp}\n" if temp is not None else "") + """
.control
tran 5n 4u 0 10n uic
write startup.raw i(va3)
echo zebra_run_complete
.endc
"""
    spice.run(body, FOLDER, "startup", corner, cells=["ibias"])
    data = spice.read_raw(FOLDER / "startup.raw")
    return float(np.interp(4e-6, data["time"], data["i(va3)"]))


def ac_response(source, corner=None, temp=None):
    """Small-signal VRING from the supply or from VTUNE, 1 MHz to 10 GHz; returns (freq, complex gain)."""
    kwargs = {"supply_ac": 1} if source == "supply" else {"tune_ac": 1}
    body = circuit(**kwargs) + (f".temp {temp}\n" if temp is not None else "") + f"""
.control
ac dec 40 1e5 1e10
write ac_{source}.raw v(vring) v(vtune)
echo zebra_run_complete
.endc
"""
    data = _run(body, f"ac_{source}", corner)
    freq = np.real(data["frequency"])
    gain = data["v(vring)"] / (data["v(vtune)"] if source == "tune" else 1.0)
    return freq, gain


def _response(freq, gain):
    """A frequency response as arrays; a short, garbled or unordered one raises."""
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise ValueError("a response needs two or more frequencies and as many gains")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("a response needs finite gains on a rising grid of positive frequencies")
    return freq, gain


def bandwidth(freq, gain):
    """-3 dB frequency of |gain| relative to its value at the lowest frequency."""
    freq, gain = _response(freq, gain)
    if gain[0] == 0:
        raise ValueError("the response is zero at its lowest frequency")
    magnitude = np.abs(gain) / np.abs(gain[0])
    below = np.nonzero(magnitude < 10 ** (-3 / 20))[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB")
    index = below[0]
    share = (magnitude[index - 1] - 10 ** (-3 / 20)) / (magnitude[index - 1] - magnitude[index])
    return float(freq[index - 1] + share * (freq[index] - freq[index - 1]))


def at_frequency(freq, gain, f):
    """The complex gain at f, interpolated in log frequency; f outside the sweep raises."""
    freq, gain = _response(freq, gain)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.4g} Hz lies outside the sweep {freq[0]:.4g}-{freq[-1]:.4g} Hz")
    return complex(np.interp(np.log(f), np.log(freq), np.real(gain))
                   + 1j * np.interp(np.log(f), np.log(freq), np.imag(gain)))


def output_noise(corner=None, temp=None):
    """Noise density at VRING (V/sqrt(Hz)) from 1 to 100 MHz; returns (freq, density)."""
    body = circuit() + (f".temp {temp}\n" if temp is not None else "") + """
.control
noise v(vring) vtsrc dec 10 1e6 1e8
setplot noise1
write noise.raw onoise_spectrum
echo zebra_run_complete
.endc
"""
    data = _run(body, "noise", corner)
    return np.real(data["frequency"]), np.abs(data["onoise_spectrum"])


def bias_points(corner=None, temps=(-40, 125), supplies=(0.665, 0.735)):
    """VSET and Ib (through a diode load on IBN3) at each temperature and supply; returns rows."""
    lines = []
    for temp in temps:
        for supply in supplies:
            lines += [f"option temp={temp}", f"alter vsup = {supply}", "op",
                      f"echo bias_point {temp} {supply} $&v(vset) $&i(va3)"]
    body = circuit() + "\n.control\n" + "\n".join(lines) + "\necho zebra_run_complete\n.endc\n"
    log = spice.run(body, FOLDER, "bias", corner, cells=CELLS)
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["bias_point"]:
            rows.append((float(words[1]), float(words[2]), float(words[3]), float(words[4])))
    if len(rows) != len(temps) * len(supplies):
        raise spice.SimulationError("bias points missing from the log")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, help="temperature instead of the corner's")
    parser.add_argument("--no-bias-sweep", action="store_true")
    args = parser.parse_args()
    corner = spice.corner_name()

    data = tuning_curve(corner, args.temp)
    vtune, vring = data["v(vtune)"], data["v(vring)"]
    at_mid = int(np.argmin(np.abs(vtune - VMID)))
    print(f"corner {corner}" + (f" temp {args.temp:g}" if args.temp is not None else ""))
    print(f"vring_at_vmid_v {np.interp(VMID, vtune, vring):.4f}")
    print(f"k_eff_mid {slope(vtune, vring, VMID):.4f}")
    print(f"k_eff_low {slope(vtune, vring, WINDOW[0]):.4f}")
    print(f"k_eff_high {slope(vtune, vring, WINDOW[1]):.4f}")
    print(f"vring_window_v {np.interp(WINDOW[0], vtune, vring):.4f} {np.interp(WINDOW[1], vtune, vring):.4f}")
    supply = data["i(isup)"][at_mid]
    amplifier = supply - data["iload"][at_mid] - bias_current(corner, args.temp)
    print(f"supply_current_ma {supply * 1e3:.3f} (load {data['iload'][at_mid] * 1e3:.3f})")
    print(f"amplifier_current_ma {amplifier * 1e3:.3f}")
    print(f"vset_v {data['v(vset)'][at_mid]:.4f}")
    print(f"ib_ua {data['i(va3)'][at_mid] * 1e6:.3f}")
    print(f"vmid_v {data['v(xreg.vmid)'][at_mid]:.4f}")

    freq, gain = ac_response("tune", corner, args.temp)
    print(f"tune_bw_mhz {bandwidth(freq, gain) / 1e6:.1f}")
    print(f"tune_peaking_db {20 * np.log10(np.max(np.abs(gain)) / np.abs(gain[0])):.2f}")
    freq, gain = ac_response("supply", corner, args.temp)
    print(f"psr_50mhz_db {20 * np.log10(abs(at_frequency(freq, gain, 50e6))):.1f}")
    print(f"psr_worst_db {20 * np.log10(np.max(np.abs(gain))):.1f}")

    freq, density = output_noise(corner, args.temp)
    band = (freq >= 1e6) & (freq <= 1e8)
    print(f"noise_max_nv {np.max(density[band]) * 1e9:.2f}")

    print(f"bias_startup_ua {bias_startup(corner, args.temp) * 1e6:.3f}")

    if not args.no_bias_sweep:
        for temp, supply, vset, ib in bias_points(corner):
            print(f"bias temp {temp:g} vdd {supply:.3f} vset_v {vset:.4f} ib_ua {ib * 1e6:.3f}")


if __name__ == "__main__":
    main()
