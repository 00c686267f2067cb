import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


# Survivors of the random fault draw on ctdsm_dac1 at review. Each planted
# fault goes into a copy of the project, which is drawn and netlisted and then
# judged by the layout checks that sign-off runs on the cell.

def judged(tmp_path, patch):
    """The verdict of `signoff run --only drc,lvs` on a copy of the project with patch applied."""
    for tool in ("git", "patch", "make", "signoff", "klayout", "xschem"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH, so the planted fault cannot be judged")
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, files.stdout.split("\0")):
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (copy / "build").mkdir(exist_ok=True)
    (copy / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    env = dict(os.environ, HOME=str(tmp_path))
    (tmp_path / ".xschem").mkdir(exist_ok=True)
    result = subprocess.run(["make", "build/gds/ctdsm_dac1.gds", "build/xschem/ctdsm_dac1.spice"], cwd=copy,
                            env=env, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        raise RuntimeError(f"the copy does not build: {result.stdout[-3000:]}{result.stderr[-3000:]}")
    result = subprocess.run(["signoff", "run", "signoff/ctdsm.toml", "--only", "drc,lvs"], cwd=copy, env=env,
                            capture_output=True, text=True, timeout=1800)
    lines = (result.stdout + result.stderr).strip().splitlines()
    verdict = lines[-1] if lines else ""
    # A run that could not judge the cell is an error of the test, never the miss it lists.
    if not verdict.startswith(("SIGNOFF FAIL", "SIGNOFF PARTIAL")):
        raise RuntimeError(f"signoff gave no verdict on the copy: {verdict!r}")
    return verdict


def test_metal_past_the_ring_is_caught(tmp_path):
    assert judged(tmp_path, "ibias_spine_past_ring.patch").startswith("SIGNOFF FAIL")


def test_dummy_length_in_the_schematic_is_caught(tmp_path):
    assert judged(tmp_path, "dummy_length_schematic.patch").startswith("SIGNOFF FAIL")
