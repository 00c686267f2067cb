from collections.abc import Iterable

import klayout.db as db

from gabbro.layout import tech
from gabbro.layout.tech import Drawn, box, layer, um

VERSION = "0.2.0"

KINDS = ("ptap", "ntap")
MIN_WIDTH = 0.36      # one contact row with its Activ enclosure and end caps
SIDE_MARGIN = tech.CNT_SPACE - tech.CNT_ACT_ENCLOSURE + tech.GRID     # Cnt.b and a grid step past a corner


def tap_strip(cell: db.Cell, kind: str, strip: db.DBox, end_margin: float = 0.0) -> db.Box:
    """One straight tap: Activ, implant or well, a contact row and Metal1 along its long side.

    end_margin keeps the contacts that much further from both ends, clear of
    the contacts of a strip that meets this one. Returns the strip in
    database units.
    """
    return _tap_strip(cell, kind, tech.um_box(strip, "strip"), um(end_margin, "end_margin"))


def _tap_strip(cell, kind, strip, end_margin):
    layout = cell.layout()
    cell.shapes(layer(layout, tech.ACTIV)).insert(strip)
    if kind == "ptap":
        cell.shapes(layer(layout, tech.PSD)).insert(strip.enlarged(tech.PSD_TAP_ENCLOSURE, tech.PSD_TAP_ENCLOSURE))
    half = tech.CNT_SIZE // 2
    inset = end_margin + tech.CNT_ACT_ENCLOSURE
    if strip.width() >= strip.height():
        y = strip.center().y
        centres = [(x, y) for x in tech.contact_row(strip.left + inset, strip.right - inset)]
    else:
        x = strip.center().x
        centres = [(x, y) for y in tech.contact_row(strip.bottom + inset, strip.top - inset)]
    for x, y in centres:
        cell.shapes(layer(layout, tech.CONT)).insert(box(x - half, y - half, x + half, y + half))
    cell.shapes(layer(layout, tech.METAL1)).insert(strip)
    return strip


@tech.atomic
def guard_ring(layout: db.Layout, kind: str, inner: db.DBox, width: float = 0.5, net: str | None = None,
               name: str | None = None, well_fill: bool = False) -> Drawn:
    """A closed tap ring around inner (a db.DBox in um).

    A ptap ring is p+ Activ in pSD, an ntap ring is n+ Activ in its own NWell
    ring. Each side carries one row of contacts under Metal1 as wide as the
    Activ, so the Metal1 ring is closed too. The pin is the whole Metal1 ring,
    named net (vss for ptap and vdd for ntap unless given). well_fill
    spreads an ntap ring's NWell over the whole inner box, for PMOS devices
    whose body is the ring. The Drawn carries inner and outer, the ring's
    edges, as boxes in database units.
    """
    if well_fill and kind != "ntap":
        raise ValueError(f"well_fill needs kind 'ntap', not {kind!r}")
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, not {kind!r}")
    if not isinstance(inner, db.DBox) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError("inner must be a non-empty db.DBox in um")
    if width < MIN_WIDTH - 1e-9:
        raise ValueError(f"width must be at least {MIN_WIDTH} um, not {width:g}")
    ring_width = um(width, "width")
    inner = tech.um_box(inner, "inner")
    net = net or ("vss" if kind == "ptap" else "vdd")
    name = name or f"{kind}_ring_{inner.width()}x{inner.height()}_w{ring_width}"
    tech.check_new_names(layout, name)

    cell = layout.create_cell(name)
    outer = inner.enlarged(ring_width, ring_width)

    # SIDES
    # Corners belong to the horizontal sides, so the vertical ones stop short
    # of them and keep their contacts clear of the corner contacts.
    bottom = box(outer.left, outer.bottom, outer.right, inner.bottom)
    top = box(outer.left, inner.top, outer.right, outer.top)
    left = box(outer.left, inner.bottom, inner.left, inner.top)
    right = box(inner.right, inner.bottom, outer.right, inner.top)
    for strip in (bottom, top):
        _tap_strip(cell, kind, strip, 0)
    for strip in (left, right):
        _tap_strip(cell, kind, strip, SIDE_MARGIN)

    if kind == "ntap":
        well = db.Region(outer.enlarged(tech.NW_TAP_ENCLOSURE, tech.NW_TAP_ENCLOSURE))
        if not well_fill:
            well -= db.Region(inner.enlarged(-tech.NW_TAP_ENCLOSURE, -tech.NW_TAP_ENCLOSURE))
        cell.shapes(layer(layout, tech.NWELL)).insert(well)

    drawn = Drawn(cell)
    for strip in (bottom, top, left, right):
        drawn.add_pin(net, tech.METAL1, strip)
    drawn.inner = inner
    drawn.outer = outer
    return drawn


def tie_to_ring(cell: db.Cell, ring: Drawn, strips: Iterable[db.Box]) -> None:
    """Metal1 from each horizontal tap strip out to the ring's left and right sides.

    The strips are boxes in the database units of cell, as a Drawn's pins
    are. A strip joined to the ring only through the substrate leaves its
    sources on a separate net in extraction, so every strip is strapped.
    """
    m1 = layer(cell.layout(), tech.METAL1)
    for strip in strips:
        if not (ring.inner.left <= strip.left and strip.right <= ring.inner.right):
            raise ValueError(f"strip {strip} is not inside the ring {ring.inner}")
        left, right = ring.inner.left - tech.OVERLAP, ring.inner.right + tech.OVERLAP
        cell.shapes(m1).insert(box(left, strip.bottom, strip.left + tech.OVERLAP, strip.top))
        cell.shapes(m1).insert(box(strip.right - tech.OVERLAP, strip.bottom, right, strip.top))
