from collections.abc import Mapping, Sequence
from dataclasses import dataclass

import klayout.db as db

from gabbro.layout import devices, guard_ring, router, tech
from gabbro.layout.tech import Drawn, box, layer, um

LETTERS = ("A", "B")
MAX_ROWS = 8
MAX_DUMMIES = 4
MAX_UNITS = 32            # units in one row
PITCH = 0.7               # um, channel tracks
WIDTH = 0.4               # um, trunks and branches, twice the minimum for the drains' current

# ROW GEOMETRY, FROM THE UNIT'S ACTIV BOTTOM
STRAP_LENGTH = 300        # source rail to bus, the strap that a lopsided test lengthens
BUS_HEIGHT = 2000         # Metal1 and Metal2 source bus
TAP_GAP = 300             # bus to tap strip
TAP_HEIGHT = 500
UNIT_GAP = 1000           # Activ to Activ along a row
GATE_CLEAR = 1000         # Activ top to the channel, clears the gate strap and its via
GATE_REACH = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP     # gate via centre to the strap end

# SOURCE SPINES AND PORTS
SPINE_GAP = 1000          # channel end to the source spine
SPINE_WIDTH = 1000
BAR_GAP = 300             # lowest tap strip to the bottom bar
BAR_HEIGHT = 1000
NET_SPINE_GAP = 600       # source spine edge to the first net spine
PORT_RISE = 1000          # top channel to the spine ports
PORT_LENGTH = 400
RING_GAP = 1000
RING_WIDTH = 0.5          # um
FEED_WIDTH = 2000         # bottom bar to the ring, a mirror's supply feed


@dataclass(frozen=True)
class Side:
    """The nets of one letter: its gate and drain, and which end of the channel they leave by."""

    gate: str
    drain: str
    exit: str


def check_unit(kind: str, w: float, l: float, fingers: int, dummies: int, pitch: float, width: float) -> None:
    """Limits of a matched unit, raised under the primitive's own parameter names."""
    if kind not in devices.KINDS:
        raise ValueError(f"kind must be one of {devices.KINDS}, not {kind!r}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or not 1 <= fingers <= devices.MAX_FINGERS:
        raise ValueError(f"fingers must be an integer from 1 to {devices.MAX_FINGERS}, not {fingers!r}")
    um(w, "w")
    finger = w / fingers
    units = round(finger / tech.DBU)
    if abs(units * tech.DBU - finger) > 1e-9 or units % tech.GRID:
        raise ValueError(f"w / fingers = {finger:g} um is off the {tech.GRID} nm grid")
    devices.check_size(finger, l, "w per finger", "l")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or not 1 <= dummies <= MAX_DUMMIES:
        raise ValueError(f"dummies must be an integer from 1 to {MAX_DUMMIES}, not {dummies!r}")
    router.check_pitch(pitch, width)


def draw_rows(layout: db.Layout, name: str, kind: str, rows: Sequence[str], sides: Mapping[str, Side],
              source: str, body: str, w: float, l: float, fingers: int, dummies: int, pitch: float = PITCH,
              width: float = WIDTH, feed_ring: bool = False, joins: Mapping[str, str] | None = None) -> Drawn:
    """Rows of lettered units with dummy ends, a symmetric source bus and channels, inside a tap ring.

    Every unit is one parallel-strapped device (w, l, fingers). Each row's
    sources join a Metal1 and Metal2 bus under the row through a strap of
    their own, and the buses run out on Metal2 to a wide spine at each end,
    which a bar under the lowest row joins, so that the two ends of every
    bus see the same wiring. Gates and drains rise into a routed channel
    above their row, and each net's trunks meet a Metal2 spine outside the
    source spine on its side, which rises to a port above the top channel.
    The dummies (one finger each) and tap strips go to the body, and the
    ring closes round everything. feed_ring joins the bar's middle to the
    ring's bottom side, for a source that is the body. joins maps a net to
    the net whose port it meets at the top of their spines and nowhere else
    (a mirror's gate to its input, so that no drain current flows in the
    gate wiring).

    pitch and width are the channels' track pitch and trunk width, wider
    than the router's least because the drains' current runs in the trunks.

    Pins: each side's gate and drain as the top of its spine, the source as
    the middle of the bar (or, with feed_ring, the ring piece under it) and
    the body as the ring.
    """
    ring_kind = "ptap" if kind == "nmos" else "ntap"
    tech.check_new_names(layout, f"{name}_unit", f"{name}_dummy", f"{name}_ring", name)
    cell = layout.create_cell(name)
    unit = devices.mos(layout, kind, w, l, fingers, "parallel", name=f"{name}_unit")
    dummy = devices.mos(layout, kind, tech.microns(um(w, "w") // fingers), l, 1, "tied", name=f"{name}_dummy")
    m1 = layer(layout, tech.METAL1)
    m2 = layer(layout, tech.METAL2)
    via1 = layer(layout, tech.VIA1)
    half = tech.MN_WIDTH // 2

    # UNIT GEOMETRY
    # Columns count from the unit's Activ left edge and heights from its
    # Activ bottom. The gate riser stands on the strap's left end, or past
    # it on a Metal1 stub, one channel pitch or more from the drain riser.
    pitch_units = um(pitch, "pitch")
    activ = unit.activ
    vias = sorted(p.bbox().center().x for p in db.Region(unit.cell.begin_shapes_rec(via1)).each_merged()
                  if p.bbox().width() == tech.VIA_SIZE)
    if not vias:
        raise RuntimeError(f"{name}: the unit has no drain via")
    drain_x = vias[-1] - activ.left
    strap = unit.pin("g")
    gate_x = min(strap.left + GATE_REACH, drain_x + activ.left - pitch_units) - activ.left
    gate_x = tech.snap(gate_x)
    gate_y = strap.center().y - activ.bottom
    rail = unit.pin("s")
    unit_width = activ.width()
    dummy_width = dummy.activ.width()

    # COLUMN POSITIONS
    count = len(rows[0])
    places = []
    x = 0
    for _ in range(dummies):
        places.append(("dummy", x))
        x += dummy_width + UNIT_GAP
    for index in range(count):
        places.append((index, x))
        x += unit_width + UNIT_GAP
    for _ in range(dummies):
        places.append(("dummy", x))
        x += dummy_width + UNIT_GAP
    row_right = x - UNIT_GAP
    x_left = -UNIT_GAP
    x_right = row_right + UNIT_GAP
    unit_xs = [x0 for key, x0 in places if key != "dummy"]
    bus_left = unit_xs[0] + rail.left - activ.left
    bus_right = unit_xs[-1] + rail.right - activ.left

    # CHANNEL PLANS
    # Every pin is on the channel's bottom edge, so no vertical constraint
    # can close a cycle and the channel never grows past its ends.
    exits = {}
    for side in sides.values():
        exits[side.gate] = exits.get(side.gate, side.exit)
        exits[side.drain] = exits.get(side.drain, side.exit)
    plans = []
    for pattern in rows:
        pins = []
        for x0, letter in zip(unit_xs, pattern):
            pins.append((tech.microns(x0 + gate_x), sides[letter].gate))
            pins.append((tech.microns(x0 + drain_x), sides[letter].drain))
        plans.append(router.plan_channel([], sorted(pins), tech.microns(x_left), tech.microns(x_right), exits,
                                         pitch=pitch, width=width))
    channel = um(max(router.channel_height(plan) for plan in plans), "channel height")

    # ROW POSITIONS
    below = STRAP_LENGTH + BUS_HEIGHT + TAP_GAP + TAP_HEIGHT + (activ.bottom - rail.bottom)
    row_pitch = below + activ.height() + GATE_CLEAR + channel
    spine_left = x_left - SPINE_GAP - SPINE_WIDTH
    spine_right = x_right + SPINE_GAP + SPINE_WIDTH
    bar_top = -BAR_GAP
    bar_bottom = bar_top - BAR_HEIGHT
    drawn = Drawn(cell)
    strips = []
    trunks = {}
    buses = []
    for row, pattern in enumerate(rows):
        y_tap = row * row_pitch
        y_activ = y_tap + below
        strip = guard_ring.tap_strip(cell, ring_kind, box(x_left, y_tap, x_right, y_tap + TAP_HEIGHT).to_dtype(tech.DBU))
        strips.append(strip)
        bus = box(bus_left, y_tap + TAP_HEIGHT + TAP_GAP, bus_right, y_tap + TAP_HEIGHT + TAP_GAP + BUS_HEIGHT)
        cell.shapes(m1).insert(bus)
        cell.shapes(m2).insert(box(spine_left, bus.bottom, spine_right, bus.top))
        _via_field(cell, bus)
        buses.append(bus)

        for key, x0 in places:
            part = dummy if key == "dummy" else unit
            trans = db.Trans(x0 - part.activ.left, y_activ - part.activ.bottom)
            cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
            pins = part.moved(trans)
            if key == "dummy":
                for _, column in pins["s"]:
                    cell.shapes(m1).insert(box(column.left, strip.top - tech.OVERLAP, column.right,
                                               column.bottom + tech.OVERLAP))
                continue

            # SOURCE STRAP AND RISERS
            letter = pattern[key]
            unit_rail = pins["s"][0][1]
            cell.shapes(m1).insert(box(unit_rail.left, bus.top - tech.OVERLAP, unit_rail.right,
                                       unit_rail.bottom + tech.OVERLAP))
            channel_bottom = y_activ + activ.height() + GATE_CLEAR
            gate_strap = pins["g"][0][1]
            x_gate = x0 + gate_x
            y_gate = y_activ + gate_y
            if x_gate - GATE_REACH < gate_strap.left:
                cell.shapes(m1).insert(box(x_gate - GATE_REACH, gate_strap.bottom, gate_strap.left + tech.OVERLAP,
                                           gate_strap.top))
            _, pad = tech.via1(cell, x_gate, y_gate, vertical=False)
            cell.shapes(m2).insert(box(x_gate - half, pad.bottom, x_gate + half, channel_bottom))
            drain_bar = pins["d"][0][1]
            x_drain = x0 + drain_x
            cell.shapes(m2).insert(box(x_drain - half, drain_bar.bottom, x_drain + half, channel_bottom))
            drawn.add_pin(f"unit_{letter}", tech.METAL1, unit_rail)

        channel_bottom = y_activ + activ.height() + GATE_CLEAR
        routed = router.draw_channel(cell, plans[row], tech.microns(channel_bottom),
                                     tech.microns(channel_bottom + channel))
        plan = plans[row]
        for net, pieces in routed.items():
            side = plan.exits[net]
            trunks.setdefault(net, []).extend(
                piece for piece in pieces
                if (side in ("left", "both") and piece.left <= um(plan.x_left, "x_left"))
                or (side in ("right", "both") and piece.right >= um(plan.x_right, "x_right")))
    top_channel = (len(rows) - 1) * row_pitch + below + activ.height() + GATE_CLEAR + channel

    # SOURCE SPINES AND BAR
    cell.shapes(m2).insert(box(spine_left, bar_bottom, spine_right, bar_top))
    for left in (spine_left, spine_right - SPINE_WIDTH):
        cell.shapes(m2).insert(box(left, bar_bottom, left + SPINE_WIDTH, buses[-1].top))
    middle = tech.snap((spine_left + spine_right) // 2)

    # NET SPINES
    # A drain spine takes one Via2 from each trunk per unit that the trunk
    # carries, so that the drop at the join is the same for every unit of a
    # side whatever its unit count.
    port_y = top_channel + PORT_RISE
    order = {"left": [], "right": []}
    for side in sides.values():
        for net in (side.drain, side.gate):
            if net not in order[side.exit] and not any(net in nets for nets in order.values()):
                order[side.exit].append(net)
    vias_of = {}
    for pattern in rows:
        for letter in set(pattern):
            net = sides[letter].drain
            vias_of[net] = max(vias_of.get(net, 1), pattern.count(letter))
    spines = {}
    for exit_side, nets in order.items():
        edge = spine_left if exit_side == "left" else spine_right
        for net in nets:
            if not trunks.get(net):
                raise RuntimeError(f"{name}: no trunk of {net} reaches the {exit_side} end")
            vias = vias_of.get(net, 1)
            spine_width = max(tech.MN_WIDTH, vias * tech.VIA_SIZE + (vias - 1) * tech.VIA_SPACE + 2 * tech.VIA_ENDCAP)
            if exit_side == "left":
                spine_x = (edge - NET_SPINE_GAP - spine_width, edge - NET_SPINE_GAP)
                edge = spine_x[0]
            else:
                spine_x = (edge + NET_SPINE_GAP, edge + NET_SPINE_GAP + spine_width)
                edge = spine_x[1]
            spines[net] = _join(cell, trunks[net], spine_x, vias, port_y)
    joins = dict(joins or {})
    for net, target in joins.items():
        if net not in spines or target not in spines:
            raise RuntimeError(f"{name}: cannot join {net} to {target}, which have no spines")
        first, second = spines[net], spines[target]
        link = box(min(first.left, second.left), max(first.top, second.top) - PORT_LENGTH,
                   max(first.right, second.right), max(first.top, second.top))
        cell.shapes(m2).insert(link)
        spines[target] = link
        del spines[net]
    for net, spine in spines.items():
        drawn.add_pin(net, tech.METAL2, box(spine.left, spine.top - PORT_LENGTH, spine.right, spine.top))

    # RING
    grown = cell.bbox().enlarged(RING_GAP, RING_GAP)
    inner = box(tech.snap(grown.left), tech.snap(grown.bottom), tech.snap(grown.right), tech.snap(grown.top))
    ring = guard_ring.guard_ring(layout, ring_kind, inner.to_dtype(tech.DBU), RING_WIDTH, net=body,
                                 name=f"{name}_ring", well_fill=ring_kind == "ntap")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    guard_ring.tie_to_ring(cell, ring, strips)
    for _, side_box in ring.pins[body]:
        drawn.add_pin(body, tech.METAL1, side_box)

    feed = box(middle - FEED_WIDTH // 2, ring.outer.bottom, middle + FEED_WIDTH // 2, ring.inner.bottom)
    if feed_ring:
        cell.shapes(m2).insert(box(feed.left, feed.bottom, feed.right, bar_bottom + tech.OVERLAP))
        _via_field(cell, feed)
        drawn.feed = feed
    else:
        drawn.add_pin(source, tech.METAL2, box(middle - FEED_WIDTH // 2, bar_bottom, middle + FEED_WIDTH // 2, bar_top))

    drawn.rows = list(rows)
    drawn.buses = buses
    drawn.ring = ring
    drawn.unit = unit
    return drawn


def _via_field(cell, area):
    """Via1 over the whole of an area where Metal1 and Metal2 overlap, every via an end cap from its edges.

    A field of more than three rows and columns keeps its rows the array
    spacing apart.
    """
    size = tech.VIA_SIZE
    xs = tech.contact_row(area.left + tech.VIA_ENDCAP, area.right - tech.VIA_ENDCAP, size, tech.VIA_SPACE)
    ys = tech.contact_row(area.bottom + tech.VIA_ENDCAP, area.top - tech.VIA_ENDCAP, size, tech.VIA_SPACE)
    if len(xs) > 3 and len(ys) > 3:
        ys = tech.contact_row(area.bottom + tech.VIA_ENDCAP, area.top - tech.VIA_ENDCAP, size, tech.VIA_ARRAY_SPACE)
    for x in xs:
        for y in ys:
            cell.shapes(layer(cell.layout(), tech.VIA1)).insert(box(x - size // 2, y - size // 2,
                                                                    x + size // 2, y + size // 2))


def _join(cell, trunks, spine_x, vias, top):
    """A Metal2 spine between spine_x (left, right) that each Metal3 trunk reaches through a row of Via2.

    Each trunk is drawn on across the spine, so trunks of other nets that it
    crosses on the way must be on Metal3 too. The spine runs from the lowest
    trunk up to top. Returns the spine box.
    """
    layout = cell.layout()
    left, right = spine_x
    reach = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP
    ys = []
    for trunk in trunks:
        if right <= trunk.left:
            piece = box(left, trunk.bottom, trunk.left + tech.OVERLAP, trunk.top)
        elif left >= trunk.right:
            piece = box(trunk.right - tech.OVERLAP, trunk.bottom, right, trunk.top)
        else:
            raise ValueError(f"spine {spine_x} overlaps trunk {trunk}")
        cell.shapes(layer(layout, tech.METAL3)).insert(piece)
        y = trunk.center().y
        xs = tech.contact_row(left + tech.VIA_ENDCAP, right - tech.VIA_ENDCAP, tech.VIA_SIZE, tech.VIA_SPACE)
        for x in xs[:vias]:
            half = tech.VIA_SIZE // 2
            cell.shapes(layer(layout, tech.VIA2)).insert(box(x - half, y - half, x + half, y + half))
        ys.append(y)
    spine = box(left, min(ys) - reach, right, max(ys + [top]))
    cell.shapes(layer(layout, tech.METAL2)).insert(spine)
    return spine
