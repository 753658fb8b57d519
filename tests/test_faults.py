# Planted fault patch tests
import subprocess
import tomllib
import pytest

from aeglay.checks.parts import read_pending
from conftest import ROOT, progress

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_its_patch_or_a_pending_row():
    pending = read_pending(ROOT / "signoff" / "pending")
    configuration = tomllib.loads((ROOT / "signoff" / "relaxation_clock.toml").read_text())
    faults = configuration["fault"]
    progress(f"faults in the configuration: {', '.join(fault['name'] for fault in faults)}")
    for fault in faults:
        present = (ROOT / fault["patch"]).is_file()
        listed = f"relaxation_clock:faults:{fault['name']}" in pending
        # A fault whose spec row fails without it cannot be judged, so it stands until that row is met
        gated = fault.get("fails", "").startswith("spec:") and \
            f"relaxation_clock:spec:{fault['fails'][len('spec:'):]}" in pending
        assert present != listed or (present and gated), \
            f"{fault['name']}: patch present is {present}, pending row is {listed}"


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_what_it_is_and_applies(patch):
    progress(f"{patch.name}: header and dry run")
    assert patch.read_text().startswith("Deliberate test bug"), patch.name
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
