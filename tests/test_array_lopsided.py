from pathlib import Path

import klayout.db as db
import pytest

from gabbro.characterise.array import (CELLS, corner_header, figure, figures, metal1_sheet, predict, read_subckt,
                                       read_units, run_segment, segment_deck, segments, spread_pct, wiring_drops)

import scratch_project

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
SMALL = "prim_current_array_small"
MIRROR = "prim_current_array_mirror"
BAND = (0.8, 1.25)      # hand over bench; a factor of 2 falls outside

# LOPSIDED SOURCE STRAP
# o1's segment in the left column of the lower active row loses its Metal1
# strap to the tap strip. A 160 nm line takes its place: a stub off the
# bottom of the source column, up the gap to the dummy column, across, and
# down to the strip.
ARRAY = "prim_current_array_small_array"
STRAP = (2750, 5740, 2910, 6260)
LINE = [(2130, 6250, 2910, 6410), (2130, 6250, 2290, 8160), (1790, 8000, 2290, 8160), (1790, 5740, 1950, 8160)]
WIDTH = 160
LINE_SQUARES = (460 + 1590 + 180 + 2250) / WIDTH + 3 * 0.56     # straight runs between corners, three corners
STRAP_SQUARES = (6250 - 5750) / WIDTH                           # source column to strip top



def draw_lopsided(source, target):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(ARRAY)
    if cell is None:
        raise RuntimeError(f"{source} has no cell {ARRAY}")
    metal1 = layout.layer(8, 0)
    hits = [shape for shape in cell.shapes(metal1).each() if shape.is_box() and shape.box == db.Box(*STRAP)]
    if len(hits) != 1:
        raise RuntimeError(f"{source}: {len(hits)} Metal1 straps at {STRAP}, not one")
    cell.shapes(metal1).erase(hits[0])
    for piece in LINE:
        cell.shapes(metal1).insert(db.Box(*piece))
    layout.write(str(target))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench on a copy of the built cells, then with the lopsided strap, and DRC of that copy."""
    project = scratch_project.make(tmp_path_factory, "array", (SMALL, MIRROR), ["array"])
    before = scratch_project.bench(project, "array", "array")
    draw_lopsided(GDS / f"{SMALL}.gds", project / "build" / "gds" / f"{SMALL}.gds")
    after = scratch_project.bench(project, "array", "array")
    drc = scratch_project.drc(project, [SMALL])

    segment = run_segment(segment_deck(corner_header(after["run.sp"]), schematic_segment(),
                                       figure(after["run.log"], "small_vb"), figure(after["run.log"], "mirror_vb")),
                          project / "segment")
    return dict(before=before, after=after, drc=drc, segment=segment)


def schematic_segment():
    ports, devices, _ = read_subckt((ROOT / "cells" / f"{SMALL}.spice").read_text(), SMALL)
    return segments(devices, ports)[0]["devices"]


def small_units(run):
    units = read_units(run["run.log"])[""]["small"]
    logged = figures(run["post.log"], "spread_pct")[list(CELLS).index("small")]
    return units, logged


def lopsided_segment(before, after, unit_current):
    """The net of the segment whose source rises most with the line, and that rise (V) over the mean before."""
    # Magic may renumber devices and pieces between the two drawings, so the
    # segments are not matched one to one.
    found = wiring_drops(before["cells.spice"], SMALL, unit_current, nets={"vss"})
    level = sum(segment["source"] for segment in found) / len(found)
    highest = max(wiring_drops(after["cells.spice"], SMALL, unit_current, nets={"vss"}), key=lambda s: s["source"])
    return highest["net"], highest["source"] - level


def test_lopsided_copy_is_drc_clean(runs):
    assert runs["drc"] == "pass"


def test_lopsided_segment_is_on_o1(runs):
    net, rise = lopsided_segment(runs["before"], runs["after"], 20e-6)
    assert net == "o1"
    units, _ = small_units(runs["after"])
    assert units["o1"] < units["o2"]


def test_added_line_against_the_extraction(runs):
    added = (LINE_SQUARES - STRAP_SQUARES) * metal1_sheet()
    _, rise = lopsided_segment(runs["before"], runs["after"], 20e-6)
    extracted = rise / 20e-6
    assert BAND[0] < added / extracted < BAND[1], f"{added:.3f} ohm from squares, {extracted:.3f} ohm extracted"


# The lopsided segment loses R I times the source's sensitivity (gm/Id with
# body effect, since the bulk does not see the line). The servo holds the
# mean of four segments, so o1 ends a quarter of that low and o2 a quarter
# high, and the spread grows by half of it.
def test_spread_moves_by_the_added_line(runs):
    added = (LINE_SQUARES - STRAP_SQUARES) * metal1_sheet()
    loss = added * 20e-6 * -runs["segment"]["sensitivity"]["source"]
    predicted = 100 * loss / 2
    _, spread_before = small_units(runs["before"])
    units, spread_after = small_units(runs["after"])
    assert spread_after == pytest.approx(spread_pct(units.values()), rel=1e-4)
    moved = spread_after - spread_before
    assert BAND[0] < predicted / moved < BAND[1], f"hand {predicted:.4g} %, bench {moved:.4g} %"


def test_lopsided_against_the_wiring_calculation(runs):
    segment = runs["segment"]
    found = wiring_drops(runs["after"]["cells.spice"], SMALL, segment["current"])
    _, predicted = predict(found, segment["sensitivity"], None, segment["gate_leak"])
    _, spread = small_units(runs["after"])
    assert BAND[0] < predicted / spread < BAND[1], f"hand {predicted:.4g} %, bench {spread:.4g} %"
