# Run as: klayout -zz -r tests/draw_matched.py -rd out=PATH from the repository root (KLAYOUT_PATH at the kit's klayout folder)
import json
import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db

from gabbro.layout import diff_pair, mirror, tech

PAIRS = {"abba_1": dict(w=4.0, l=0.5, fingers=2, pattern="ABBA", rows=1),
         "abba_3": dict(w=2.0, l=0.13, fingers=1, pattern="ABBA", rows=3, dummies=2),
         "abab_2": dict(w=6.0, l=1.0, fingers=3, pattern="ABAB", rows=2),
         "abab_4_pmos": dict(w=4.0, l=0.5, fingers=2, pattern="ABAB", rows=4, kind="pmos")}
MIRRORS = {"n_1_4": dict(ratio=(1, 4), w=4.0, l=1.0, fingers=2),
           "p_2_2": dict(ratio=(2, 2), w=4.0, l=1.0, fingers=2, kind="pmos"),
           "n_3_6": dict(ratio=(3, 6), w=2.0, l=0.5, fingers=1, dummies=2),
           "p_8_1": dict(ratio=(8, 1), w=2.0, l=2.0, fingers=2, kind="pmos")}


def units(drawn):
    """Centres (nm) of each letter's units, from the source rails that the primitive records."""
    return {net[-1]: [[b.center().x, b.center().y] for _, b in shapes]
            for net, shapes in drawn.pins.items() if net.startswith("unit_")}


def main(path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    found = {}
    for case, parameters in PAIRS.items():
        drawn = diff_pair.diff_pair(layout, name=f"pair_{case}", **parameters)
        found[f"pair_{case}"] = {"units": units(drawn), "rows": drawn.rows, "pins": sorted(drawn.pins)}
    for case, parameters in MIRRORS.items():
        drawn = mirror.mirror(layout, name=f"mirror_{case}", **parameters)
        found[f"mirror_{case}"] = {"units": units(drawn), "rows": drawn.rows, "pins": sorted(drawn.pins)}
    with open(path, "w") as stream:
        json.dump(found, stream, indent=1)


main(out)  # noqa: F821 (set by -rd)
