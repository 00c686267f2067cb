import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

import scratch_project
from gabbro.layout import latchup, tech
from gabbro.layout.tech import box
from test_primitives import drawn_json, kit_environment

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
KIT_DRC = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
TIMEOUT = 600          # s, each drawing or DRC run
TIE = box(0, 0, 1000, 1000)     # a 1 um substrate tie at the origin, nm


def built_cells():
    """Every cell that make draws, from the Makefile's lists."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    cells = []
    for name in ("CTDSM_CELLS", "PRIM_CELLS"):
        found = re.search(rf"^{name} := (.+)$", text, re.M)
        if found is None:
            raise RuntimeError(f"the Makefile has no {name} line")
        cells += found.group(1).split()
    return cells


def layout_with(activ=(), psd=(), nwell=()):
    """A one-cell layout of boxes (nm) on Activ, pSD and NWell."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("case")
    for spec, boxes in ((tech.ACTIV, activ), (tech.PSD, psd), (tech.NWELL, nwell)):
        for item in boxes:
            cell.shapes(layout.layer(*spec)).insert(item)
    return layout, cell


def far(activ_n, extra_activ=(), psd=(TIE,), nwell=()):
    """Far parts of a cell with the tie at the origin, N+ boxes activ_n and any other Activ."""
    _, cell = layout_with(activ=(TIE, *activ_n, *extra_activ), psd=psd, nwell=nwell)
    return latchup.cell_far_parts(cell)


# HAND CASES
# The tie's right edge is at x = 1 um, so N+ Activ that ends at 1 + d um
# has its far edge d um from the tie.

def test_edge_just_inside_the_limit_passes():
    assert far([box(1500, 0, 20995, 1000)]) == []


def test_edge_just_past_the_limit_is_far():
    parts = far([box(1500, 0, 21005, 1000)])
    assert parts == [box(21000, 0, 21005, 1000)]


def test_limit_holds_on_each_side():
    # The same 20.005 um on the left, above and below the tie.
    for n_activ in (box(-20005, 0, -500, 1000), box(0, 1500, 1000, 21005), box(0, -20005, 1000, -500)):
        assert far([n_activ]), f"{n_activ} lies 20.005 um from the tie and passed"


def test_diagonal_counts_the_true_distance():
    # N+ Activ from (1.5, 1.5) um to a far corner 14.17 um along both axes
    # from the tie's corner (1, 1) um is 20.04 um away there; to 14.13 um it
    # is 19.98 um away. A check that grew the tie as a square would pass both.
    parts = far([box(1500, 1500, 15170, 15170)])
    assert len(parts) == 1 and parts[0].right == parts[0].top == 15170
    assert far([box(1500, 1500, 15130, 15130)]) == []


def test_part_of_a_long_shape_is_far():
    # The shape starts within reach, which the kit's deck takes as enough.
    parts = far([box(1500, 0, 60000, 1000)])
    assert parts == [box(21000, 0, 60000, 1000)]


def test_nearer_of_two_ties_counts_in_either_order():
    # Ties at 0 and at 50 um, N+ between them: only the middle is far, and the
    # answer does not depend on which tie comes first.
    right_tie = box(49000, 0, 50000, 1000)
    n_activ = box(1500, 0, 48500, 1000)
    for ties in ((TIE, right_tie), (right_tie, TIE)):
        _, cell = layout_with(activ=(*ties, n_activ), psd=ties)
        assert latchup.cell_far_parts(cell) == [box(21000, 0, 29000, 1000)]


def test_n_activ_in_nwell_is_not_judged():
    assert far([box(1500, 0, 60000, 1000)], nwell=[box(1200, -500, 61000, 1500)]) == []


def test_p_activ_in_nwell_is_no_tie():
    # A p+ Activ in NWell right beside the far N+ is an NWell device, not a tie.
    well_p = box(40000, 2000, 41000, 3000)
    parts = far([box(1500, 0, 60000, 1000)], extra_activ=[well_p], psd=(TIE, well_p),
                nwell=[box(39000, 1500, 42000, 4000)])
    assert parts == [box(21000, 0, 60000, 1000)]


def test_tie_without_psd_is_n_activ():
    # The same box with no pSD is N+ Activ, and nothing ties it.
    _, cell = layout_with(activ=(TIE, box(1500, 0, 5000, 1000)))
    assert latchup.cell_far_parts(cell) == [box(0, 0, 1000, 1000), box(1500, 0, 5000, 1000)]


def test_ring_ties_its_inside():
    # A 0.5 um ring around 50 x 50 um: its hole's middle is 25 um from the ring.
    outer = db.Region(box(0, 0, 51000, 51000)) - db.Region(box(500, 500, 50500, 50500))
    layout, cell = layout_with(activ=(box(20000, 20000, 31000, 31000),), nwell=())
    for spec in (tech.ACTIV, tech.PSD):
        cell.shapes(layout.layer(*spec)).insert(outer)
    parts = latchup.cell_far_parts(cell)
    assert parts == [box(20500, 20500, 30500, 30500)]


# GARBLED AND MISSING INPUT

def test_reach_refuses_a_bad_distance():
    for distance in (0, -5, 2.5, True, "20"):
        with pytest.raises(ValueError, match=r"\bdistance\b"):
            latchup.reach(distance)


def test_regions_only():
    with pytest.raises(ValueError, match=r"\bRegions\b"):
        latchup.far_from_ties([box(0, 0, 1, 1)], db.Region())


def test_cell_without_activ_fails():
    _, cell = layout_with(psd=(TIE,))
    with pytest.raises(ValueError, match=r"\bno Activ\b"):
        latchup.cell_far_parts(cell)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        latchup.gds_far_parts(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout")
    with pytest.raises(ValueError, match=r"\bnot a layout\b"):
        latchup.gds_far_parts(path)


def test_gds_with_two_tops_fails(tmp_path):
    layout, cell = layout_with(activ=(TIE,), psd=(TIE,))
    other = layout.create_cell("other")
    other.shapes(layout.layer(*tech.ACTIV)).insert(TIE)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match=r"\b2 top cells\b"):
        latchup.gds_far_parts(path)


# AGAINST THE KIT'S DECK
# Where a whole N+ shape is out of reach, the kit's LU.b and this check must
# flag the same shape; where only part of it is, the kit's deck passes it.

def kit_lu_b(tmp_path, n_activ):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    script = pdk_root / KIT_DRC
    if not script.is_file():
        pytest.fail(f"the kit's {script} is missing, so its LU.b cannot be run")
    layout, cell = layout_with(activ=(TIE, n_activ), psd=(TIE,))
    gds = tmp_path / "case.gds"
    layout.write(str(gds))
    run_dir = tmp_path / "drc"
    try:
        result = subprocess.run([sys.executable, str(script), f"--path={gds}", "--table=latchup", f"--run_dir={run_dir}",
                                 "--topcell=case"], capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"the kit's DRC did not run: {error}")
    reports = list(run_dir.glob("*latchup.lyrdb"))
    if len(reports) != 1:
        pytest.fail(f"the kit's DRC left {len(reports)} latch-up reports:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    database = rdb.ReportDatabase("kit")
    database.load(str(reports[0]))
    counts = {category.name(): category.num_items() for category in database.each_category()}
    if "LU.b" not in counts:
        pytest.fail(f"the kit's latch-up report has no LU.b category: {counts}")
    return counts["LU.b"]


def test_whole_shape_out_of_reach_agrees_with_the_kit(tmp_path):
    n_activ = box(25000, 0, 30000, 1000)
    assert kit_lu_b(tmp_path, n_activ) == 1
    assert far([n_activ]) == [n_activ]


def test_part_out_of_reach_is_passed_by_the_kit(tmp_path):
    n_activ = box(1500, 0, 60000, 1000)
    assert kit_lu_b(tmp_path, n_activ) == 0
    assert far([n_activ]) == [box(21000, 0, 60000, 1000)]


# DRAWN ARRAYS

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return drawn_json("tests/draw_latchup.py", tmp_path_factory.mktemp("latchup") / "cases.json")


def test_small_array_needs_no_tap_column(drawn):
    assert drawn["small"]["columns"] == 0
    assert drawn["small"]["far"] == []


def test_dac1_array_has_a_column_in_every_gap(drawn):
    # Eight rows (six and two dummies) of five columns, so four gaps a row.
    dac1 = drawn["dac1"]
    assert dac1["columns"] == 8 * 4
    assert dac1["column_widths"] == [360]
    assert dac1["far"] == []


def test_long_segment_within_reach_of_its_columns_is_drawn(drawn):
    # A 39.02 um segment leaves 19.51 + 0.32 um from its middle to a column.
    case = drawn["long_l9p3"]
    assert case["segment_activ"] == [39020, 45000]
    assert case["far"] == []
    assert case["columns"] == 4 * 3


def test_long_segment_out_of_reach_is_refused(drawn):
    # 39.82 um: 19.91 + 0.32 um from the middle to a column.
    refusal = drawn["long_l9p5"].get("refused", "")
    assert re.search(r"^w = 45 um with l x series = 9\.5 um x 4 leaves \d+ part\(s\) of N\+ Activ more than 20\.0 um "
                     r"from a substrate tie \(rule LU\.b\)", refusal), refusal


def test_tall_head_is_refused(drawn):
    refusal = drawn["tall_head"].get("refused", "")
    assert re.search(r"^switch_w = 50 um leaves \d+ part\(s\) of N\+ Activ", refusal), refusal


# The matched primitives have their ring as their only tie, so a large
# device leaves its middle out of reach. They must refuse such a size or
# draw ties of their own.
@pytest.mark.parametrize("name", ["pair_wide", "mirror_wide"])
def test_wide_matched_device_is_refused_or_tied(drawn, name):
    case = drawn[name]
    assert "LU.b" in case.get("refused", "") or case["far"] == [], f"{name}: {len(case['far'])} part(s) out of reach"


# BUILT CELLS
# The stand-in for LU.b part by part, which the kit's deck under `signoff run`
# judges shape by shape.

@pytest.mark.parametrize("cell", built_cells())
def test_built_cell_keeps_n_activ_within_reach_of_a_tie(cell):
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make views")
    parts = latchup.gds_far_parts(path)
    assert parts == [], f"{cell}: {latchup.describe(parts)}"


# PLANTED FAULT

def test_array_without_tap_columns_is_refused(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the planted fault cannot be drawn")
    copy = scratch_project.patched_copy(tmp_path, "tap_columns_removed.patch")
    _, env = kit_environment()
    out = tmp_path / "dac1.gds"
    try:
        result = subprocess.run(["klayout", "-zz", "-r", "scripts/draw_cell.py", "-rd", "cell=ctdsm_dac1",
                                 "-rd", f"out={out}"], cwd=copy, env=env, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"the copy's DAC1 did not draw: {error}")
    assert result.returncode != 0 and not out.exists(), "DAC1 without tap columns was drawn"
    assert re.search(r"w = 40 um with l x series = 8 um x 2 leaves \d+ part\(s\) of N\+ Activ more than 20\.0 um",
                     result.stderr), result.stderr[-3000:]
