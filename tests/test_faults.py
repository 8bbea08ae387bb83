# ------------------------------------------------------------------
# test_faults.py    the planted faults still apply to the sources
# ------------------------------------------------------------------
# A planted fault whose patch no longer applies is never tried, so each
# patch must apply cleanly to the files as they stand.

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_and_says_it_is_a_test_bug(patch):
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0]
    assert shutil.which("patch"), "the patch tool is missing"
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_there_are_planted_faults():
    assert len(PATCHES) >= 2
