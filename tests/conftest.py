import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zebra import spice  # noqa: E402

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                     "SIGNOFF_RFAC", "SIGNOFF_CFAC", "SPICE_USERINIT_DIR")

# step from vdd into 1k and 100f (tau 100 ps at tt), then the same filter's ac response
RC_DECK = """
V1 in 0 dc {vdd} ac 1
R1 in out {1k*rfac}
C1 out 0 {100f*cfac}
.ic v(out)=0
.control
tran 1p 2n uic
write tran.raw v(in) v(out) i(v1)
set filetype=ascii
write tran_ascii.raw v(in) v(out) i(v1)
ac dec 5 1e8 1e11
write ac_ascii.raw v(out)
set filetype=binary
write ac.raw v(out)
echo zebra_run_complete
.endc
"""


@pytest.fixture(scope="session")
def rc_folder(tmp_path_factory):
    """The RC deck run once at tt outside any signoff run."""
    folder = tmp_path_factory.mktemp("rc")
    with pytest.MonkeyPatch.context() as patch:
        for name in SIGNOFF_VARIABLES:
            patch.delenv(name, raising=False)
        spice.run(RC_DECK, folder, "rc", "tt", cells=[])
    return folder


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
