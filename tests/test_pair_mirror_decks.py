import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
TIMEOUT = 120           # s, each ngspice run
CELLS = {"pair": ("prim_diff_pair_small", "prim_diff_pair_large"), "mirror": ("prim_mirror_nmos", "prim_mirror_pmos")}
FIGURE = {"pair": "offset_mv", "mirror": "error_pct"}

# The header that signoff puts ahead of a deck at tt, with the schematic
# netlists of the test cells in place of the extracted ones.
HEADER = f""".lib {MODELS}/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include cells.spice
"""


def run(tmp_path, bench, change=lambda text: text):
    """The bench's deck on the schematic cells (changed by change) in ngspice, then its post step."""
    folder = tmp_path / bench
    folder.mkdir()
    shutil.copy(MODELS / ".spiceinit", folder)
    cells = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS[bench])
    (folder / "cells.spice").write_text(change(cells))
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{HEADER}{body}")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder))
    try:
        spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                               timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"ngspice on {folder / 'run.sp'} did not finish: {error}")
    (folder / "run.log").write_text(spice.stdout + spice.stderr)
    return subprocess.run([sys.executable, f"benches/{bench}.py"], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result, bench):
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith(f"{FIGURE[bench]} =")]


# The schematics have no wiring, so both figures sit at the bench's floor.
@pytest.mark.parametrize("bench", list(CELLS))
def test_schematic_figures_are_near_zero(tmp_path, bench):
    result = run(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    values = figures(result, bench)
    assert len(values) == 2
    assert all(abs(value) < 1e-3 for value in values), values


# A side whose devices are gone carries nothing: side B of the small pair,
# the output of the PMOS mirror.
@pytest.mark.parametrize("bench, side", [("pair", r"^XB\d db gb s vss sg13_lv_nmos w=10u"),
                                         ("mirror", r"^XB\d out in vdd vdd ")])
def test_dead_device_fails(tmp_path, bench, side):
    def remove(text):
        changed, count = re.subn(side, "* removed", text, flags=re.MULTILINE)
        assert count == 2
        return changed

    result = run(tmp_path, bench, remove)
    assert result.returncode != 0
    assert "dead" in result.stderr, result.stderr
    assert not figures(result, bench)


# A port renamed inside the cell leaves the deck's node unconnected there.
@pytest.mark.parametrize("bench, old, new", [
    ("pair", ".subckt prim_diff_pair_small ga gb da db s vss", ".subckt prim_diff_pair_small ga gb da db tail vss"),
    ("mirror", ".subckt prim_mirror_nmos in out vss", ".subckt prim_mirror_nmos in drain vss"),
])
def test_missing_node_fails(tmp_path, bench, old, new):
    def rename(text):
        assert old in text
        return text.replace(old, new)

    result = run(tmp_path, bench, rename)
    assert result.returncode != 0
    assert not figures(result, bench)


def test_unparsed_line_fails(tmp_path):
    result = run(tmp_path, "mirror")
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "mirror"
    log = (folder / "run.log").read_text()
    assert "nmos_out_ua = " in log
    (folder / "run.log").write_text(log.replace("nmos_out_ua = ", "nmos_out_ua = 4o", 1))
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, "benches/mirror.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert post.returncode != 0
    assert "unparsed" in post.stderr, post.stderr
    assert not figures(post, "mirror")
