# Run as: klayout -zz -r tests/draw_latchup.py -rd out=PATH from the repository root (KLAYOUT_PATH at the kit's klayout folder)
import json
import os
import sys
import traceback

sys.path.insert(0, os.getcwd())

import klayout.db as db

from gabbro.blocks import dac
from gabbro.layout import current_array, diff_pair, latchup, mirror, tech

SMALL = dict(outputs={"vb": 2, "o1": 2, "o2": 4}, rows=2, columns=4, w=3.0, l=2.0, series=3, gate="vb")
# Segments 45 um tall: with a tap column on each side, l = 9.3 um keeps the
# middle of a four-gate segment within 20 um of a column and l = 9.5 um does not.
LONG = dict(outputs={"vb": 2, "o1": 2}, rows=2, columns=2, w=45.0, series=4, gate="vb")
TALL_HEAD = dict(outputs={"vb": 2, "o1": 2, "o2": 4}, rows=2, columns=4, w=3.0, l=3.0, series=3, gate="vb",
                 switches={"o1": ("p1", "n1"), "o2": ("p2", "n2")}, switch_w=50.0)


def columns_of(cell):
    """Tap columns of an array: its own Activ boxes taller than wide."""
    activ = cell.layout().find_layer(*tech.ACTIV)
    if activ is None:
        return []
    return [shape.box for shape in cell.shapes(activ).each() if shape.is_box() and shape.box.height() > shape.box.width()]


def case(layout, draw):
    try:
        drawn = draw()
    except ValueError as error:
        return {"refused": str(error)}
    found = {"far": [[b.left, b.bottom, b.right, b.top] for b in latchup.cell_far_parts(drawn.cell)]}
    array = getattr(drawn, "array", drawn)
    segment = layout.cell(array.cell.name + "_segment")
    if segment is not None:
        activ = db.Region(segment.begin_shapes_rec(layout.layer(*tech.ACTIV))).bbox()
        found.update({"columns": len(columns_of(array.cell)),
                      "column_widths": sorted({b.width() for b in columns_of(array.cell)}),
                      "segment_activ": [activ.width(), activ.height()]})
    return found


def main(path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    draws = {
        "small": lambda: current_array.current_array(layout, name="lu_small", **SMALL),
        "long_l9p3": lambda: current_array.current_array(layout, name="lu_long_a", l=9.3, **LONG),
        "long_l9p5": lambda: current_array.current_array(layout, name="lu_long_b", l=9.5, **LONG),
        "tall_head": lambda: current_array.current_array(layout, name="lu_tall_head", **TALL_HEAD),
        "dac1": lambda: dac.ctdsm_dac(layout, "lu_dac1", **dac.DAC1),
        "pair_wide": lambda: diff_pair.diff_pair(layout, 1200.0, 1.0, 20, "ABBA", 1, name="lu_pair_wide"),
        "mirror_wide": lambda: mirror.mirror(layout, (1, 4), 1200.0, 1.0, 20, name="lu_mirror_wide"),
    }
    found = {name: case(layout, draw) for name, draw in draws.items()}
    with open(path, "w") as stream:
        json.dump(found, stream, indent=1)


try:
    main(out)  # noqa: F821 (set by -rd)
except Exception:
    traceback.print_exc()
    raise SystemExit(1)
