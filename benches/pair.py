"""Post step of the pair bench: offset_mv of each diff-pair test cell from the balance in the run's log."""

import os
import sys

sys.path.insert(0, os.getcwd())

from gabbro.characterise.matched import PAIRS, offset_mv, read_pair  # noqa: E402
from gabbro.characterise.post import run_log  # noqa: E402


def main():
    path, text = run_log("pair")
    try:
        _, found = read_pair(text)
    except ValueError as error:
        sys.exit(f"pair: {path}: {error}")
    for key, cell in PAIRS.items():
        values = found[""][key]
        offset = offset_mv(values)
        tight = offset_mv(found["_tight"][key])
        print(f"{cell}: A {values['da_ua']:.6f} uA, B {values['db_ua']:.6f} uA, tail node {values['s_v']:.4f} V")
        print(f"offset_mv = {round(offset, 6) + 0.0:.6f}")
        print(f"offset_shift_mv = {abs(tight - offset):.3g}")


if __name__ == "__main__":
    main()
