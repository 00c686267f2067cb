from pathlib import Path

import klayout.db as db
import pytest

from gabbro.characterise.array import corner_header, figures, metal1_sheet, read_subckt, run_segment
from gabbro.characterise.matched import (MIRROR_ROLES, MIRRORS, PAIR_ROLES, PAIRS, error_pct, mirror_error_pct,
                                         offset_mv, pair_offset_mv, read_mirror, read_pair, sides, unit_deck,
                                         wiring_levels)

import scratch_project

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
PAIR = "prim_diff_pair_small"
MIRROR = "prim_mirror_nmos"
BAND = (0.8, 1.25)      # hand over bench; a factor of 2 falls outside

# LOPSIDED SOURCE STRAP
# One side-A unit loses the 300 nm Metal1 strap from its source rail to the
# bus. A 160 nm line takes its place: a stub off the rail's right end into
# the gap beside the unit, up the gap to 200 nm under the Activ top, across,
# and down to the bus. Offsets are in nm from the unit's Activ right edge
# and the rail's bottom.
STRAP_HEIGHT = 320      # the strap and its overlaps
RAIL = 200
WIDTH = 160
INNER = (110, 270)      # the line's two legs in the gap, x from the Activ right edge
OUTER = (470, 630)
UNITS = {PAIR: dict(cell=f"{PAIR}_pair", finger=2500, pick="first", units=2, current=100e-6),
         MIRROR: dict(cell=f"{MIRROR}_mirror", finger=4000, pick="middle", units=1, current=100e-6)}



def line(strap, finger):
    """The pieces of the line that replaces strap, and its length in squares (straight runs and three corners)."""
    right = strap.right + 70
    rail_bottom = strap.top - 10
    bus_top = strap.bottom + 10
    top = rail_bottom + 400 + finger - 200
    pieces = [(strap.right - 10, rail_bottom + 20, right + INNER[1], rail_bottom + 20 + WIDTH),
              (right + INNER[0], rail_bottom + 20, right + INNER[1], top),
              (right + INNER[0], top - WIDTH, right + OUTER[1], top),
              (right + OUTER[0], bus_top - 10, right + OUTER[1], top)]
    inner = right + (INNER[0] + INNER[1]) // 2
    outer = right + (OUTER[0] + OUTER[1]) // 2
    runs = [inner - WIDTH // 2 - strap.right,
            (top - WIDTH) - (rail_bottom + 20 + WIDTH),
            (outer - WIDTH // 2) - (inner + WIDTH // 2),
            (top - WIDTH) - bus_top]
    return pieces, sum(runs) / WIDTH + 3 * 0.56


def straps(cell, layer):
    """Every source strap of the cell, left to right."""
    found = [shape.box for shape in cell.shapes(layer).each()
             if shape.is_box() and shape.box.height() == STRAP_HEIGHT]
    return sorted(found, key=lambda b: b.left)


def draw_lopsided(source, target, name):
    layout = db.Layout()
    layout.read(str(source))
    setup = UNITS[name]
    cell = layout.cell(setup["cell"])
    if cell is None:
        raise RuntimeError(f"{source} has no cell {setup['cell']}")
    metal1 = layout.layer(8, 0)
    found = straps(cell, metal1)
    if len(found) < 3:
        raise RuntimeError(f"{source}: {len(found)} source straps of {STRAP_HEIGHT} nm, not a row of them")
    strap = found[0] if setup["pick"] == "first" else found[len(found) // 2]
    hits = [shape for shape in cell.shapes(metal1).each() if shape.is_box() and shape.box == strap]
    cell.shapes(metal1).erase(hits[0])
    pieces, squares = line(strap, setup["finger"])
    for piece in pieces:
        cell.shapes(metal1).insert(db.Box(*piece))
    layout.write(str(target))
    return squares


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both benches on a copy of the built cells, then with the lopsided straps, and DRC of that copy."""
    cells = list(PAIRS.values()) + [cell for cell, _ in MIRRORS.values()]
    project = scratch_project.make(tmp_path_factory, "lopsided", cells, ["pair", "mirror"])
    before = {name: scratch_project.bench(project, "lopsided", name) for name in ("pair", "mirror")}
    squares = {name: draw_lopsided(GDS / f"{name}.gds", project / "build" / "gds" / f"{name}.gds", name)
               for name in (PAIR, MIRROR)}
    after = {name: scratch_project.bench(project, "lopsided", name) for name in ("pair", "mirror")}
    drc = scratch_project.drc(project, [PAIR, MIRROR])
    return dict(before=before, after=after, squares=squares, drc=drc, scratch=project / "units")


def pair_figures(run):
    bias, found = read_pair(run["run.log"])
    values = found[""]["small"]
    logged = figures(run["post.log"], "offset_mv")[list(PAIRS).index("small")]
    return bias, values, offset_mv(values), logged


def mirror_figures(run):
    supply, found = read_mirror(run["run.log"])
    values = found[""]["nmos"]
    logged = figures(run["post.log"], "error_pct")[list(MIRRORS).index("nmos")]
    return values, error_pct(values, MIRRORS["nmos"][1]), logged


def unit(run, cell, roles, bias, folder):
    _, devices, _ = read_subckt((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    return run_segment(unit_deck(corner_header(run["run.sp"]), sides(devices, roles)["a"][0], bias), folder)


def raised(before, after, cell, roles, currents):
    """The rise (V) of the lopsided unit's finger nearest the line, and side A's mean rise."""
    levels = {}
    for key, run in (("before", before), ("after", after)):
        found = wiring_levels(run["cells.spice"], cell, roles, currents)["a"]
        levels[key] = [volts["source"] for _, volts in found]
    # Magic may renumber devices between the two drawings, so the levels are
    # compared as sets. The finger nearest the line is the least raised of
    # the lopsided unit's fingers, which all rise by more than half the most.
    mean_before = sum(levels["before"]) / len(levels["before"])
    rises = [level - mean_before for level in levels["after"]]
    nearest = min(rise for rise in rises if rise > max(rises) / 2)
    return nearest, sum(rises) / len(rises)


def test_lopsided_copies_are_drc_clean(runs):
    assert runs["drc"] == "pass"


def test_post_steps_read_the_lopsided_runs(runs):
    _, _, offset, logged = pair_figures(runs["after"]["pair"])
    assert logged == pytest.approx(offset, abs=2e-6)
    _, error, logged = mirror_figures(runs["after"]["mirror"])
    assert logged == pytest.approx(error, abs=2e-6)


# The line carries the whole unit's current, so its squares times the sheet
# resistance times that current give the rise of the finger nearest it.
@pytest.mark.parametrize("name", [PAIR, MIRROR])
def test_added_line_against_the_extraction(runs, name):
    setup = UNITS[name]
    bench_name, roles = ("pair", PAIR_ROLES) if name == PAIR else ("mirror", MIRROR_ROLES["nmos"])
    currents = {"a": setup["current"], "b": setup["current"] * (1 if name == PAIR else 4)}
    rise, _ = raised(runs["before"][bench_name], runs["after"][bench_name], name, roles, currents)
    added = runs["squares"][name] * metal1_sheet()
    extracted = rise / (setup["current"] / setup["units"])
    assert BAND[0] < added / extracted < BAND[1], f"{name}: {added:.3f} ohm from squares, {extracted:.3f} ohm extracted"


# The pair: one of side A's two units sits R I higher, so side A's current
# falls by half of R I times (gm + gmb)/Id, and the input that restores the
# balance rises by half of R I times (gm + gmb)/gm.
def test_pair_offset_moves_by_the_added_line(runs):
    bias, values, before, _ = pair_figures(runs["before"]["pair"])
    _, _, after, _ = pair_figures(runs["after"]["pair"])
    result = unit(runs["after"]["pair"], PAIR, PAIR_ROLES,
                  {"gate": bias["vcm"], "drain": bias["vdrain"], "source": values["s_v"], "bulk": 0.0},
                  runs["scratch"] / "pair")
    sensitivity = result["sensitivity"]
    added = runs["squares"][PAIR] * metal1_sheet()
    predicted = 1e3 * 0.5 * added * 50e-6 * -sensitivity["source"] / sensitivity["gate"]
    moved = after - before
    assert moved > 0, f"the offset moved by {moved:.4g} mV, so side A did not weaken"
    assert BAND[0] < predicted / moved < BAND[1], f"hand {predicted:.4g} mV, bench {moved:.4g} mV"


def test_pair_lopsided_against_the_wiring_calculation(runs):
    run = runs["after"]["pair"]
    bias, values, offset, _ = pair_figures(run)
    result = unit(run, PAIR, PAIR_ROLES,
                  {"gate": bias["vcm"], "drain": bias["vdrain"], "source": values["s_v"], "bulk": 0.0},
                  runs["scratch"] / "pair_wiring")
    currents = {"a": values["da_ua"] * 1e-6, "b": values["db_ua"] * 1e-6}
    hand = pair_offset_mv(wiring_levels(run["cells.spice"], PAIR, PAIR_ROLES, currents), result["sensitivity"])
    assert BAND[0] < hand / offset < BAND[1], f"hand {hand:.4g} mV, bench {offset:.4g} mV"


# The mirror: the input unit sits R I higher, so the gate rises until the
# input carries its current again, and each output unit gains R I times
# (gm + gmb)/Id. The body sits on the ring, so the body effect counts.
def test_mirror_error_moves_by_the_added_line(runs):
    values, before, _ = mirror_figures(runs["before"]["mirror"])
    _, after, _ = mirror_figures(runs["after"]["mirror"])
    result = unit(runs["after"]["mirror"], MIRROR, MIRROR_ROLES["nmos"],
                  {"gate": values["in_v"], "drain": values["in_v"], "source": 0.0, "bulk": 0.0},
                  runs["scratch"] / "mirror")
    added = runs["squares"][MIRROR] * metal1_sheet()
    predicted = 100 * added * 100e-6 * -result["sensitivity"]["source"]
    moved = after - before
    assert moved > 0, f"the error moved by {moved:.4g} %, so the output did not gain"
    assert BAND[0] < predicted / moved < BAND[1], f"hand {predicted:.4g} %, bench {moved:.4g} %"


def test_mirror_lopsided_against_the_wiring_calculation(runs):
    run = runs["after"]["mirror"]
    values, error, _ = mirror_figures(run)
    roles = MIRROR_ROLES["nmos"]
    result = unit(run, MIRROR, roles, {"gate": values["in_v"], "drain": values["in_v"], "source": 0.0, "bulk": 0.0},
                  runs["scratch"] / "mirror_wiring")
    currents = {"a": values["in_ua"] * 1e-6, "b": values["out_ua"] * 1e-6}
    hand = mirror_error_pct(wiring_levels(run["cells.spice"], MIRROR, roles, currents), result["sensitivity"],
                            MIRRORS["nmos"][1], result["gate_leak"])
    assert BAND[0] < hand / error < BAND[1], f"hand {hand:.4g} %, bench {error:.4g} %"
