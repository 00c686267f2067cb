# Run as: klayout -zz -r tests/draw_array_pins.py -rd out=PATH from the repository root (KLAYOUT_PATH at the kit's klayout folder)
import json
import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db

from gabbro.blocks import dac
from gabbro.layout import current_array, tech

STEERED = dict(outputs={"vb": 2, "o1": 2, "o2": 4}, rows=2, columns=4, w=3.0, l=3.0, series=3, gate="vb",
               switches={"o1": ("p1", "n1"), "o2": ("p2", "n2")})


def main(path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    arrays = {"steered": current_array.current_array(layout, name="pins_steered", **STEERED),
              "dac1": dac.ctdsm_dac(layout, "pins_dac1", **dac.DAC1).array}
    found = {}
    for name, drawn in arrays.items():
        found[name] = {"x_left": drawn.x_left, "x_right": drawn.x_right,
                       "pins": {net: [[b.left, b.right] for spec, b in shapes if spec == tech.METAL3]
                                for net, shapes in drawn.pins.items()}}
    with open(path, "w") as stream:
        json.dump(found, stream, indent=1)


main(out)  # noqa: F821 (set by -rd)
