# ============================================================================
# test_faults.py  Planted fault patches against the current sources
# ============================================================================
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies(patch):
    # A re-sized block can leave a patch stale, which the sign-off run would
    # only report as a faults check that cannot run.
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "--batch", "--forward", "--input", str(patch)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout.lower()

