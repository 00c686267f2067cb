import json
import os
import shutil
import subprocess
from pathlib import Path

import scratch_project

ROOT = Path(__file__).resolve().parent.parent


CHECKS = ("drc", "lvs")


# Survivors of the random fault draw on ctdsm_dac1 at review. Each planted
# fault goes into a copy of the project, which is drawn and netlisted and then
# judged by the layout checks that sign-off runs on the cell. The project's own
# report must show those checks passing, so that a failure on the copy is the
# fault's.

def statuses(report):
    try:
        with open(report) as handle:
            checks = json.load(handle)["checks"]
        return {name: checks[name]["status"] for name in CHECKS}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"{report} gives no result for {CHECKS}: {error!r}") from None


def caught(tmp_path, patch):
    """Whether drc or lvs of `signoff run` fails on a copy of the project with patch applied."""
    baseline = statuses(ROOT / "build" / "signoff" / "ctdsm" / "report.json")
    if any(status != "pass" for status in baseline.values()):
        raise RuntimeError(f"the project's own report does not pass {CHECKS}: {baseline}")
    for tool in ("make", "signoff", "klayout", "xschem"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH, so the planted fault cannot be judged")
    copy = scratch_project.patched_copy(tmp_path, patch)
    (copy / "build").mkdir(exist_ok=True)
    (copy / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    env = dict(os.environ, HOME=str(tmp_path))
    (tmp_path / ".xschem").mkdir(exist_ok=True)
    result = subprocess.run(["make", "build/gds/ctdsm_dac1.gds", "build/xschem/ctdsm_dac1.spice"], cwd=copy,
                            env=env, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        raise RuntimeError(f"the copy does not build: {result.stdout[-3000:]}{result.stderr[-3000:]}")
    subprocess.run(["signoff", "run", "signoff/ctdsm.toml", "--only", ",".join(CHECKS)], cwd=copy, env=env,
                   capture_output=True, text=True, timeout=1800)
    # A run that could not judge the cell is an error of the test, never the miss it lists.
    found = statuses(copy / "build" / "signoff" / "ctdsm" / "report.json")
    if any(status not in ("pass", "fail") for status in found.values()):
        raise RuntimeError(f"signoff did not judge the copy: {found}")
    return "fail" in found.values()


def test_metal_past_the_ring_is_caught(tmp_path):
    assert caught(tmp_path, "ibias_spine_past_ring.patch")


def test_dummy_length_in_the_schematic_is_caught(tmp_path):
    assert caught(tmp_path, "dummy_length_schematic.patch")
