"""The logic's preset-band command, simulated (Icarus, tests/cases/preset_sequence.sv), against the edges
the phase-domain model's lock time counts from the same source."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zebra import loop

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "preset_sequence.sv"
FIGURES = ("command_to_preset", "command_to_band", "command_to_cp_en")


def parse(text):
    """The bench's three edge counts; an error line, a missing or garbled count raises."""
    if "preset_sequence_error" in text:
        raise AssertionError(text.strip())
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (-?[0-9]+)$", text, re.M)
        if len(values) != 1:
            raise AssertionError(f"{name} is not printed once by the sequence bench")
        found[name] = int(values[0])
    return found


def simulate(rtl, work):
    """The bench on the logic in rtl, built and run in work; the edge counts."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed to simulate the logic"
    image = Path(work) / "preset_sequence.vvp"
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH)] + sources, check=True,
                   capture_output=True)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    return parse(ran.stdout)


def test_the_model_counts_the_edges_the_logic_runs(tmp_path):
    found = simulate(ROOT / "rtl", tmp_path)
    sequence = loop.preset_wait()
    assert found["command_to_cp_en"] == sequence["edges"]
    assert found["command_to_preset"] == found["command_to_band"] == loop.PRESET_EDGES
    assert sequence["ready"] == pytest.approx((found["command_to_cp_en"] - found["command_to_preset"]) * 4e-9)


def test_a_changed_preset_wait_moves_the_logic_and_the_model_alike(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    sequencer = rtl / "sequencer.sv"
    text, count = re.subn(r"parameter int PRESET_CYCLES = \d+", "parameter int PRESET_CYCLES = 97",
                          sequencer.read_text())
    assert count == 1
    sequencer.write_text(text)
    found = simulate(rtl, tmp_path)
    assert found["command_to_cp_en"] == loop.preset_wait(rtl=rtl)["edges"] == 97 + loop.COMMAND_EDGES


@pytest.mark.parametrize("text", ["", "command_to_preset = 1\ncommand_to_band = 1\n",
                                  "command_to_preset = 1\ncommand_to_band = 1\ncommand_to_cp_en = x\n",
                                  "preset_sequence_error = CP_EN does not rise\ncommand_to_cp_en = 152\n"])
def test_a_garbled_or_failed_sequence_run_fails(text):
    with pytest.raises(AssertionError):
        parse(text)
