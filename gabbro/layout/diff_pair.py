import klayout.db as db

from gabbro.layout import matched, tech
from gabbro.layout.matched import Side
from gabbro.layout.tech import Drawn

VERSION = "0.2.0"

PATTERNS = ("ABBA", "ABAB")


def layout_rows(pattern: str, rows: int) -> list[str]:
    """The letters of every row, bottom first: odd rows take the pattern with A and B swapped.

    ABBA is common-centroid in any one row. ABAB is not, so it needs an even
    row count, where each row's swapped mate brings both centroids to the
    middle.
    """
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {PATTERNS}, not {pattern!r}")
    if not isinstance(rows, int) or isinstance(rows, bool) or not 1 <= rows <= matched.MAX_ROWS:
        raise ValueError(f"rows must be an integer from 1 to {matched.MAX_ROWS}, not {rows!r}")
    if pattern == "ABAB" and rows % 2:
        raise ValueError(f"pattern ABAB is not common-centroid for rows = {rows}; it needs an even row count")
    swapped = pattern.translate(str.maketrans("AB", "BA"))
    return [pattern if row % 2 == 0 else swapped for row in range(rows)]


@tech.atomic
def diff_pair(layout: db.Layout, w: float, l: float, fingers: int = 2, pattern: str = "ABBA", rows: int = 1,
              dummies: int = 1, kind: str = "nmos", name: str = "diff_pair", pitch: float = matched.PITCH,
              width: float = matched.WIDTH) -> Drawn:
    """A common-centroid differential pair, lengths in um.

    Each row holds four units of w by l in fingers fingers, two of side A
    (gate ga, drain da) and two of side B (gate gb, drain db), in the given
    pattern, with dummies one-finger dummies at both ends. The sources of
    every unit join the common source s. Side A's nets leave on the left and
    side B's on the right, by mirrored spines. An NMOS pair sits in a ptap
    ring (body vss), a PMOS pair in an ntap ring (body vdd).

    Pins: ga, da, gb, db as Metal2 spine tops above the pair, s as the
    middle of the Metal2 bar under it, and the body as the ring.
    """
    letters = layout_rows(pattern, rows)
    matched.check_unit(kind, w, l, fingers, dummies, pitch, width)
    sides = {"A": Side("ga", "da", "left"), "B": Side("gb", "db", "right")}
    body = "vss" if kind == "nmos" else "vdd"
    return matched.draw_rows(layout, name, kind, letters, sides, "s", body, w, l, fingers, dummies, pitch,
                             width)
