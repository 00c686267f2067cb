import json
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
TIMEOUT = 300           # s, each signoff call

CONFIG = """include = "signoff/primitives.limits.toml"

[library]
cells = {cells}
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
parasitics = "rc"
{benches}"""
BENCH = """
[[bench]]
name = "{name}"
deck = "benches/{name}.sp"
post = "python3 benches/{name}.py"
"""


def make(tmp_path_factory, name, cells, benches):
    """A project of copies of the built cells with a configuration of the benches, cells and the rest linked in."""
    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not on PATH, so the lopsided cases cannot run")
    project = tmp_path_factory.mktemp(name)
    (project / "signoff").mkdir()
    (project / "build" / "gds").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "primitives.limits.toml", project / "signoff")
    for folder in ("cells", "benches", "gabbro"):
        (project / folder).symlink_to(ROOT / folder)
    for cell in cells:
        if not (GDS / f"{cell}.gds").exists():
            raise RuntimeError(f"{GDS / cell}.gds is not built; run make views")
        shutil.copy(GDS / f"{cell}.gds", project / "build" / "gds")
    listed = "".join(BENCH.format(name=bench) for bench in benches)
    (project / "signoff" / f"{name}.toml").write_text(CONFIG.format(cells=json.dumps(list(cells)), benches=listed))
    return project


def signoff(project, *arguments):
    try:
        return subprocess.run(["signoff", *arguments], cwd=project, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"signoff {' '.join(arguments)} did not finish: {error}") from None


def bench(project, config, name):
    """One bench at tt on the project's cells: run log, post log, netlist and run deck."""
    folder = project / "build" / "signoff" / f"{config}.sim.{name}" / "spec" / name / "tt"
    shutil.rmtree(folder, ignore_errors=True)
    signoff(project, "sim", f"signoff/{config}.toml", name, "--corner", "tt")
    try:
        return {part: (folder / part).read_text() for part in ("run.log", "post.log", "cells.spice", "run.sp")}
    except OSError as error:
        raise RuntimeError(f"the {name} bench left no result in {folder}: {error}") from None


def drc(project, cells):
    """DRC status of some of the project's cells, from a configuration of their own."""
    (project / "signoff" / "drc.toml").write_text(CONFIG.format(cells=json.dumps(list(cells)), benches=""))
    signoff(project, "run", "signoff/drc.toml", "--only", "drc")
    try:
        report = json.loads((project / "build" / "signoff" / "drc" / "report.json").read_text())
        return report["checks"]["drc"]["status"]
    except (OSError, ValueError, KeyError) as error:
        raise RuntimeError(f"DRC of the lopsided copy gives no result: {error!r}") from None


def patched_copy(tmp_path, patch):
    """A copy of the project's tracked files with one patch of tests/faults applied."""
    for tool in ("git", "patch"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH, so the planted fault cannot be applied")
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, files.stdout.split("\0")):
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    path = ROOT / "tests" / "faults" / patch
    result = subprocess.run(["patch", "-p1", "-i", str(path)], cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    return copy
