"""Post step of the array bench: spread_pct of each test cell from the unit currents in the run's log."""

import os
import sys

sys.path.insert(0, os.getcwd())

from gabbro.characterise.array import CELLS, read_units, spread_pct  # noqa: E402
from gabbro.characterise.post import run_log  # noqa: E402


def main():
    path, text = run_log("array")
    try:
        units = read_units(text)
        rows = []
        for key, (cell, nets) in CELLS.items():
            bench = [units[""][key][net] for net in nets]
            tight = [units["_tight"][key][net] for net in nets]
            rows.append((cell, nets, bench, spread_pct(bench), spread_pct(tight)))
    except ValueError as error:
        sys.exit(f"array: {path}: {error}")
    for cell, nets, bench, spread, tight in rows:
        listed = ", ".join(f"{net} {value:.6f} uA" for net, value in zip(nets, bench))
        print(f"{cell}: {listed} a unit")
        print(f"spread_pct = {spread:.6g}")
        print(f"spread_shift_pct = {abs(tight - spread):.3g}")


if __name__ == "__main__":
    main()
