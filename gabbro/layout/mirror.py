import klayout.db as db

from gabbro.layout import matched, tech
from gabbro.layout.matched import Side
from gabbro.layout.tech import Drawn

VERSION = "0.2.0"

GATE = "gate"      # the gates' own wiring, which meets the input only at its port


def interdigitate(ratio: tuple[int, int]) -> str:
    """One row of A (input) and B (output) units that reads the same from both ends.

    The half row spreads each letter's units as evenly as it can, and a
    letter with an odd count puts one unit in the middle. Two odd counts
    cannot share the middle, so that ratio does not fit one row.
    """
    if (isinstance(ratio, (str, bytes)) or not hasattr(ratio, "__len__") or len(ratio) != 2
            or any(not isinstance(n, int) or isinstance(n, bool) or n < 1 for n in ratio)):
        raise ValueError(f"ratio must be two positive unit counts (input, output), not {ratio!r}")
    inputs, outputs = ratio
    if inputs + outputs > matched.MAX_UNITS:
        raise ValueError(f"ratio {inputs}:{outputs} needs {inputs + outputs} units, over the {matched.MAX_UNITS} "
                         "that one row holds")
    if inputs % 2 and outputs % 2:
        raise ValueError(f"ratio {inputs}:{outputs} does not fit a common-centroid row: "
                         "at most one of the two unit counts may be odd")
    half_a, half_b = inputs // 2, outputs // 2
    half = []
    placed_a = placed_b = 0
    for index in range(half_a + half_b):
        # Bresenham's spread of the A units through the half row.
        if half_a and (placed_a + 1) * (half_a + half_b) <= (index + 1) * half_a + (half_a + half_b) // 2:
            half.append("A")
            placed_a += 1
        else:
            half.append("B")
            placed_b += 1
    middle = "A" if inputs % 2 else "B" if outputs % 2 else ""
    return "".join(half) + middle + "".join(reversed(half))


@tech.atomic
def mirror(layout: db.Layout, ratio: tuple[int, int], w: float, l: float, fingers: int = 2, dummies: int = 1,
           kind: str = "nmos", name: str = "mirror", pitch: float = matched.PITCH,
           width: float = matched.WIDTH) -> Drawn:
    """An interdigitated current mirror, lengths in um.

    ratio gives the units of the diode-connected input and of the output,
    each unit w by l in fingers fingers, in one row that reads the same from
    both ends, with dummies one-finger dummies at both ends. The sources
    join the body through a bus fed at both ends and a bar that meets the
    ring in its middle. The gates have wiring of their own, which meets the
    input's drain wiring only at the input port, so that the input current
    drops nothing between one gate and another. An NMOS mirror sits in a ptap ring (vss), a PMOS
    mirror in an ntap ring (vdd).

    Pins: in and out as Metal2 spine tops above the row (in on the left),
    and the body as the ring; drawn.feed is the ring piece where the source
    current enters, where a test cell puts the body's port.
    """
    pattern = interdigitate(ratio)
    matched.check_unit(kind, w, l, fingers, dummies, pitch, width)
    sides = {"A": Side(GATE, "in", "left"), "B": Side(GATE, "out", "right")}
    body = "vss" if kind == "nmos" else "vdd"
    return matched.draw_rows(layout, name, kind, [pattern], sides, body, body, w, l, fingers, dummies, pitch,
                             width, feed_ring=True, joins={GATE: "in"})
