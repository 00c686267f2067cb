# Run as: klayout -zz -r scripts/draw_cell.py -rd cell=NAME -rd out=PATH (KLAYOUT_PATH at the kit's klayout folder)
import os
import sys

sys.path.insert(0, os.getcwd())

from gabbro.blocks import cells

try:
    cells.write(cell, out)  # noqa: F821 (set by -rd)
except Exception as error:
    print(f"draw_cell: {cell}: {error}", file=sys.stderr)  # noqa: F821
    raise SystemExit(1)
