"""Post step of the mirror bench: error_pct of each mirror test cell from the currents in the run's log."""

import os
import sys

sys.path.insert(0, os.getcwd())

from gabbro.characterise.matched import MIRRORS, error_pct, read_mirror  # noqa: E402
from gabbro.characterise.post import run_log  # noqa: E402


def main():
    path, text = run_log("mirror")
    try:
        _, found = read_mirror(text)
    except ValueError as error:
        sys.exit(f"mirror: {path}: {error}")
    for key, (cell, ratio) in MIRRORS.items():
        values = found[""][key]
        error = error_pct(values, ratio)
        tight = error_pct(found["_tight"][key], ratio)
        print(f"{cell}: in {values['in_ua']:.6f} uA at {values['in_v']:.4f} V, out {values['out_ua']:.6f} uA, "
              f"ratio {ratio}")
        print(f"error_pct = {round(error, 6) + 0.0:.6f}")
        print(f"error_shift_pct = {abs(tight - error):.3g}")


if __name__ == "__main__":
    main()
