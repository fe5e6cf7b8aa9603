"""The planted faults apply to the tree as it stands.

signoff applies each patch under tests/faults/ to a copy before it reruns the rows, and a patch
that no longer applies leaves its fault unrun. Every patch must apply without fuzz and open by
saying that it is a deliberate test bug.
"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_found():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_without_fuzz(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--batch", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


def test_stale_patch_fails(tmp_path):
    """A hunk whose context is gone must fail the dry run, not pass with fuzz."""
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/layout/lo_buffer.py\n+++ b/layout/lo_buffer.py\n@@ -1,3 +1,3 @@\n"
                     " no such line\n-OUTPUT_CAP_SIDE = 44.7\n+OUTPUT_CAP_SIDE = 4.47\n no such line either\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--batch", "-i", str(stale)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
