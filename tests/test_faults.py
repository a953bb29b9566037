"""The planted faults in tests/faults/: each says first that it is a deliberate test bug, and each applies
cleanly with patch -p1 to a copy of the files it touches as they are now."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(text):
    """The files a unified diff changes, from its '+++ b/PATH' lines; a patch without one raises."""
    paths = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    if not paths:
        raise ValueError("no '+++ b/' line: not a unified diff for patch -p1")
    return paths


def test_there_are_four_planted_faults():
    assert len(PATCHES) == 4, [path.name for path in PATCHES]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_a_fault_says_first_that_it_is_a_deliberate_test_bug(path):
    first = path.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug"), first


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_a_fault_applies_cleanly_to_a_copy(tmp_path, path):
    for name in touched(path.read_text()):
        assert (ROOT / name).is_file(), f"{path.name} touches {name}, which is not in the project"
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(path)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0 and "FAILED" not in done.stdout and "fuzz" not in done.stdout, done.stdout + done.stderr


def test_a_text_that_is_no_diff_is_refused():
    with pytest.raises(ValueError):
        touched("Deliberate test bug: but no diff follows\n")
    assert touched("x\n--- a/rtl/a.sv\n+++ b/rtl/a.sv\n@@ -1 +1 @@\n-a\n+b\n") == ["rtl/a.sv"]
