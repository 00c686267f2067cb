import math
from pathlib import Path

import klayout.db as db

from gabbro.layout import tech

CIRCLE_POINTS = 128        # a multiple of 8, so that vertices fall on the axes and diagonals


def reach(distance: int) -> db.Polygon:
    """Polygon inscribed in the circle of radius distance (database units) about the origin.

    A part that is within reach of this polygon is within the radius, and on
    the axes and diagonals, where the polygon has vertices, the two agree.
    """
    if isinstance(distance, bool) or not isinstance(distance, int) or distance <= 0:
        raise ValueError(f"distance must be a positive number of database units, not {distance!r}")
    # Truncation toward zero keeps every vertex on or inside the circle.
    points = [db.Point(math.trunc(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       math.trunc(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def far_from_ties(n_activ: db.Region, ties: db.Region,
                  distance: int = tech.LATCHUP_TAP_DISTANCE) -> db.Region:
    """The parts of n_activ further than distance (database units) from every shape of ties.

    This is rule LU.b taken part by part. The kit's deck keeps a whole N+
    Activ shape whenever some part of it is within reach of a tie, so a long
    device with one end near a tie passes there and fails here.
    """
    if not isinstance(n_activ, db.Region) or not isinstance(ties, db.Region):
        raise ValueError("n_activ and ties must be klayout Regions")
    near = ties.merged().minkowski_sum(reach(distance))
    return n_activ.merged() - near.merged()


def substrate_layers(cell: db.Cell) -> tuple[db.Region, db.Region]:
    """(N+ Activ in the substrate, substrate ties) of a cell and its children, derived as the kit's deck does.

    PWell is the cell's extent less NWell, the PWell block and the edge of a
    digisub region. N+ Activ is Activ outside pSD and the nSD block, and a
    tie is Activ in pSD, both in PWell.
    """
    layout = cell.layout()

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    activ = region(tech.ACTIV)
    if activ.is_empty():
        raise ValueError(f"cell {cell.name} has no Activ, so rule LU.b has nothing to judge")
    psd = region(tech.PSD)
    digisub = region(tech.DIGISUB)
    extent = db.Region(cell.bbox())
    pwell = extent - region(tech.PWELL_BLOCK) - region(tech.NWELL) - (digisub - digisub.sized(-1))
    n_activ = (activ - (psd + region(tech.NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return n_activ, ties


def cell_far_parts(cell: db.Cell, distance: int = tech.LATCHUP_TAP_DISTANCE) -> list[db.Box]:
    """Bounding boxes (database units) of the N+ Activ parts of cell further than distance from every tie."""
    n_activ, ties = substrate_layers(cell)
    return sorted((polygon.bbox() for polygon in far_from_ties(n_activ, ties, distance).each()),
                  key=lambda b: (b.bottom, b.left))


def gds_far_parts(path: str | Path, distance: int = tech.LATCHUP_TAP_DISTANCE) -> list[db.Box]:
    """cell_far_parts of the single top cell of a GDS file; a missing, unreadable or many-topped file raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is not a layout that klayout reads: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise ValueError(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU}")
    return cell_far_parts(tops[0], distance)


def describe(parts: list[db.Box], distance: int = tech.LATCHUP_TAP_DISTANCE, limit: int = 3) -> str:
    """The count of far parts and the centres of the first few, in um."""
    centres = ", ".join(f"({tech.microns(b.center().x)}, {tech.microns(b.center().y)})" for b in parts[:limit])
    more = f" and {len(parts) - limit} more" if len(parts) > limit else ""
    return f"{len(parts)} part(s) of N+ Activ more than {tech.microns(distance)} um " \
           f"from a substrate tie (rule LU.b), centred at {centres}{more}"
