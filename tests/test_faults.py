import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff/sourcelock.toml").read_text())
PATCHES = [entry["patch"] for entry in CONFIG.get("fault", []) if "patch" in entry]


def test_the_circuit_faults_are_entered():
    assert "tests/faults/capbank-sharp-gates.patch" in PATCHES
    assert "tests/faults/idac-fixed-reference-leg.patch" in PATCHES


@pytest.mark.parametrize("patch", PATCHES)
def test_a_fault_says_what_it_is_and_applies_to_the_tree(patch):
    text = (ROOT / patch).read_text()
    assert text.startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", patch], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert applied.returncode == 0, applied.stdout
    assert "fuzz" not in applied.stdout, applied.stdout


def test_a_patch_that_does_not_fit_is_refused(tmp_path):
    original = (ROOT / "tests/faults/idac-fixed-reference-leg.patch").read_text()
    broken = tmp_path / "broken.patch"
    broken.write_text(original.replace("nfin=4 ; 4 units of 0.5 uA\n", "nfin=3 ; 4 units of 0.5 uA\n"))
    assert broken.read_text() != original
    applied = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(broken)], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert applied.returncode != 0
