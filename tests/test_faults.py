import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_the_built_faults_have_their_patches():
    # c1_seven_units waits on the carries bench and stays on the pending list.
    assert {"halved_input_pair", "doubled_trim_step", "no_dummy_ring", "no_shield_strip",
            "sm_closed_while_sampling", "inverted_decision_sense", "no_input_isolation"} <= {path.stem for path in PATCHES}


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_deliberate_bug_and_applies(path):
    assert path.read_text().startswith("Deliberate test bug:")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force"], cwd=ROOT, input=path.read_text(), text=True,
                         capture_output=True)
    assert run.returncode == 0, run.stdout + run.stderr
