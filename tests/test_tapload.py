import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def clocked_gates(netlist, subckt, clock):
    """(model, l, nfin) of every FinFET whose gate is the clock input of that cell."""
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", netlist, re.S | re.M | re.I).group(0)
    gates = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("N") and len(words) > 5 and words[2].upper() == clock:
            settings = dict(word.split("=") for word in words[6:] if "=" in word)
            gates.append((words[5], settings.get("l"), settings.get("nfin")))
    return sorted(gates)


def test_dummy_taps_carry_the_dividers_clock_load():
    folder = ROOT / "build" / "xschem"
    divider = clocked_gates((folder / "div2.spice").read_text(), "div2", "CK")
    dummy = clocked_gates((folder / "tapload.spice").read_text(), "tapload", "TAP")
    assert len(divider) >= 4
    assert dummy == divider
