from collections.abc import Iterable, Mapping, Sequence

import klayout.db as db

from gabbro.layout import devices, guard_ring, latchup, router, tech
from gabbro.layout.tech import Drawn, box, layer, um

VERSION = "0.5.0"

DEVICE = "nmos"        # segments, heads and keep-alive sinks
DUMMY = "dummy"
PARTS = ("", "_segment", "_dummy_segment", "_dummy_column", "_head", "_keep_alive")    # cell name suffixes
TAP_HEIGHT = 500
TAP_GAP = 500          # tap strip to segment Activ
TAP_COLUMN_WIDTH = 360     # tap column in a SEGMENT_GAP: one contact row, pSD.d clear of the Activ either side
SEGMENT_GAP = 1000     # Activ to Activ along a row
CHANNEL_GAP = 600      # segment Activ top to channel, clears the gate strap and its vias
PIN_DROP = 200         # drain via below the Activ top

# STEERING HEAD
LINK_BOTTOM = 620      # segment Activ top to the mp and mn links, clears the gate strap
LINK_WIDTH = 200
HEAD_GAP = LINK_BOTTOM + LINK_WIDTH + tech.M1_SPACE     # segment Activ top to head Activ
SINK_SPACE = 500       # head Activ to keep-alive Activ

# PCELL COLUMNS
END_COLUMN = tech.CNT_ACT_ENCLOSURE + tech.CNT_SIZE + tech.CNT_GAT_SPACE     # Activ edge to the first gate
MID_COLUMN = tech.CNT_SIZE + 2 * tech.CNT_GAT_SPACE                         # gate to gate
DRAIN_INSET = tech.CNT_ACT_ENCLOSURE + tech.CNT_SIZE // 2                   # Activ edge to the outer column centre


def assign(outputs: Mapping[str, int], rows: int, columns: int) -> list[list[str]]:
    """Grid of net names, common-centroid by point symmetry.

    outputs maps each net to its number of segments, in priority order: the
    first net takes the symmetric pairs nearest the centre. Every net gets
    whole pairs (r, c) and (rows - 1 - r, columns - 1 - c), so every net's
    centroid is the centre of the grid.
    """
    if not isinstance(rows, int) or not isinstance(columns, int) or rows < 1 or columns < 1:
        raise ValueError(f"rows and columns must be positive integers, not {rows!r} and {columns!r}")
    if not outputs:
        raise ValueError("outputs must name at least one net")
    for net, count in outputs.items():
        if not net or net == DUMMY:
            raise ValueError(f"output net name {net!r} is empty or reserved")
        if not isinstance(count, int) or count < 2 or count % 2:
            raise ValueError(f"segments of {net} must be an even count of at least 2, not {count!r}")
    total = sum(outputs.values())
    if total != rows * columns:
        raise ValueError(f"segments ({total}) must fill the grid of {rows} x {columns} = {rows * columns}")

    centre_r, centre_c = (rows - 1) / 2, (columns - 1) / 2
    pairs = []
    for r in range(rows):
        for c in range(columns):
            mate = (rows - 1 - r, columns - 1 - c)
            if (r, c) < mate:
                distance = (r - centre_r) ** 2 + (c - centre_c) ** 2
                pairs.append((distance, r, c, mate))
    pairs.sort()

    grid = [[None] * columns for _ in range(rows)]
    queue = iter(pairs)
    for net, count in outputs.items():
        for _ in range(count // 2):
            _, r, c, (mr, mc) = next(queue)
            grid[r][c] = net
            grid[mr][mc] = net
    return grid


@tech.atomic
def current_array(layout: db.Layout, outputs: Mapping[str, int], rows: int, columns: int, w: float, l: float,
                  series: int, gate: str = "vbias", dummy_rows: int = 1, dummy_columns: int = 1, pitch: float = 0.5,
                  name: str = "current_array", switches: Mapping[str, tuple[str, str]] | None = None,
                  switch_outputs: tuple[str, str] = ("outp", "outn"), switch_w: float = 3.0, switch_l: float = 0.3,
                  cascode_gate: str = "vc", keep_alive_w: float = 1.0, keep_alive_l: float = 8.0) -> Drawn:
    """Segments of series NMOS (w wide, series x l long) on a rows x columns grid, lengths in um.

    Each segment's source goes to the tap strip under its row (vss), its
    drain to the output net that assign() gives it, and its gates to gate. A
    net that is both an output and the gate is a diode-connected reference.
    Dummy rows above and below and dummy columns at both row ends are tied
    to vss. Channels above the active rows carry the drains out on Metal3 to
    the right edge and the gate to the left edge.

    switches maps an output net to the two gate nets of its steering pairs.
    Every segment of such a net gets its own head right above its drain: one
    strip of four NMOS gates (switch_w by switch_l each), in the order
    cascode, steering, steering, cascode, so that the columns read outp |
    cascode_gate | mp | gate_a | u | gate_b | mn | cascode_gate | outn. The
    segment drain (u) joins the middle column on a Metal1 strap of that one
    segment. Two keep-alive NMOS (keep_alive_w by keep_alive_l, gate on gate)
    stand beside the strip and sink mp and mn to vss. The head's outer
    columns go to switch_outputs and its cascode gates to cascode_gate, which
    leave at the left edge, and its steering gates to the two gate nets,
    which leave at the right edge.

    Where the tap strips alone leave part of the N+ Activ more than 20 um
    from a substrate tie (rule LU.b), a tap column joins each strip in every
    gap between columns, up to the segments' Activ top. An array whose
    Activ is still out of reach is refused, naming the sizes of that part.

    Pins: each output net (for a steered net, its switch outputs, the
    cascode gate and the gate nets instead) and the gate as Metal3 trunk
    ends at the array's right and left edges, and vss as the Metal1 tap
    strips.
    """
    for label_, value, low in (("dummy_rows", dummy_rows, 1), ("dummy_columns", dummy_columns, 1)):
        if not isinstance(value, int) or value < low:
            raise ValueError(f"{label_} must be an integer of at least {low}, not {value!r}")
    if not gate or gate == DUMMY:
        raise ValueError(f"gate net name {gate!r} is empty or reserved")
    grid = assign(outputs, rows, columns)
    pitch_units = um(pitch, "pitch")
    devices.check_mos(DEVICE, w * series, l, series, "series")
    switches = _check_switches(switches, switch_outputs, cascode_gate, outputs, gate)
    if switches:
        _check_head_room(l, series, switch_w, switch_l, keep_alive_w, keep_alive_l, pitch_units)
    tech.check_new_names(layout, *(name + suffix for suffix in PARTS))

    cell = layout.create_cell(name)
    segment = devices.mos(layout, DEVICE, w * series, l, series, "series", name=f"{name}_segment")
    dummy_segment = devices.mos(layout, DEVICE, w * series, l, series, "tied", name=f"{name}_dummy_segment")
    dummy_column = devices.mos(layout, DEVICE, w, l, 1, "tied", name=f"{name}_dummy_column")
    head = sink = None
    if switches:
        head = devices.mos(layout, DEVICE, 4 * switch_w, switch_l, 4, "split", name=f"{name}_head")
        sink = devices.mos(layout, DEVICE, keep_alive_w, keep_alive_l, 1, "split", name=f"{name}_keep_alive")
    m1 = layer(layout, tech.METAL1)
    m2 = layer(layout, tech.METAL2)
    half = tech.MN_WIDTH // 2

    # COLUMN POSITIONS
    seg_width = segment.activ.width()
    col_width = dummy_column.activ.width()
    xs = []
    x = 0
    for _ in range(dummy_columns):
        xs.append(("column", x))
        x += col_width + SEGMENT_GAP
    last_segment_x = None
    for c in range(columns):
        xs.append((c, x))
        last_segment_x = x
        x += seg_width + SEGMENT_GAP
    for _ in range(dummy_columns):
        xs.append(("column", x))
        x += col_width + SEGMENT_GAP
    array_right = x - SEGMENT_GAP
    x_left = -SEGMENT_GAP
    x_right = array_right + SEGMENT_GAP

    # HEAD PINS
    # The head's gates sit one channel pitch apart or more, and its outer
    # columns and the keep-alive gates are moved out on Metal2 to a pitch
    # beyond them. Columns count from the segment's Activ left edge.
    if head is not None:
        drain_x = segment.pin("d").center().x - segment.activ.left
        head_dx = drain_x - head.pin("c2").center().x
        gate_xs = [tech.snap(head.pin(f"g{index}").center().x + head_dx) for index in range(1, 5)]
        outer_xs = (tech.snap(head.pin("c0").center().x + head_dx), tech.snap(head.pin("c4").center().x + head_dx))
        head_span = (head.activ.left + head_dx, head.activ.right + head_dx)
        sink_width = sink.activ.height()
        head_columns = _head_columns(gate_xs, outer_xs, head_span, sink_width, pitch_units)
        reach = head_columns["sink_n"] + devices.PAD_REACH - devices.PAD_CENTRE
        x_right = max(x_right, _grid_up(last_segment_x + reach + SEGMENT_GAP))
        head_nets = {}
        for net, (gate_a, gate_b) in switches.items():
            head_nets[net] = {"c0": switch_outputs[0], "g1": cascode_gate, "g2": gate_a, "g3": gate_b,
                              "g4": cascode_gate, "c4": switch_outputs[1], "sink_p": gate, "sink_n": gate}

    # CHANNEL PLANS
    def pins_of(row_nets):
        pins = []
        for key, x0 in xs:
            if key == "column":
                continue
            net = row_nets[key]
            pins.append((x0 + segment.pin("g").center().x - segment.activ.left, gate))
            if net in switches:
                for pin, column in head_columns.items():
                    pins.append((x0 + column, head_nets[net][pin]))
            else:
                pins.append((x0 + segment.pin("d").center().x - segment.activ.left, net))
        return sorted(pins)

    exits = {net: "right" for net in outputs if net not in switches}
    for gate_a, gate_b in switches.values():
        exits[gate_a] = exits[gate_b] = "right"
    if switches:
        exits[switch_outputs[0]] = exits[switch_outputs[1]] = exits[cascode_gate] = "left"
    exits[gate] = "left"
    plans = []
    for r in range(rows):
        bottom = pins_of(grid[r])
        nets = {net for _, net in bottom}
        row_exits = {n: e for n, e in exits.items() if n in nets}
        pins = [(tech.microns(x), net) for x, net in bottom]
        plans.append((bottom, router.plan_channel([], pins, tech.microns(x_left), tech.microns(x_right), row_exits,
                                                  pitch=pitch)))
    channel = um(max(router.channel_height(plan) for _, plan in plans), "channel height")

    # ROW POSITIONS
    seg_height = segment.activ.height()
    above = seg_height + CHANNEL_GAP
    if head is not None:
        head_top = head.cell.bbox().top - head.activ.bottom
        sink_top = LINK_BOTTOM - tech.CNT_ACT_ENCLOSURE + sink.activ.width()
        above = seg_height + max(HEAD_GAP + head_top, sink_top) + CHANNEL_GAP
    row_pitch = TAP_HEIGHT + TAP_GAP + above + channel
    total_rows = rows + 2 * dummy_rows
    drawn = Drawn(cell)
    trunks = {}
    switched = []
    placed = []            # (part kind, Activ box) of every device, for the latch-up refusal
    for row in range(total_rows):
        y_tap = row * row_pitch
        y_activ = y_tap + TAP_HEIGHT + TAP_GAP
        channel_bottom = y_activ + above
        active = dummy_rows <= row < dummy_rows + rows
        r = row - dummy_rows
        strip = guard_ring.tap_strip(cell, "ptap", box(x_left, y_tap, x_right, y_tap + TAP_HEIGHT).to_dtype(tech.DBU))
        drawn.add_pin("vss", tech.METAL1, strip)

        for key, x0 in xs:
            if key == "column":
                part = dummy_column
                net = DUMMY
            else:
                net = grid[r][key] if active else DUMMY
                part = segment if net != DUMMY else dummy_segment
            trans = db.Trans(x0 - part.activ.left, y_activ - part.activ.bottom)
            cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
            placed.append(("column" if key == "column" else "segment", part.activ.transformed(trans)))
            pins = part.moved(trans)
            tails = [b for _, b in pins["s"]]
            for tail in tails:
                cell.shapes(m1).insert(box(tail.left, strip.top - tech.OVERLAP, tail.right, tail.bottom + tech.OVERLAP))
            if net == DUMMY:
                continue

            # GATE RISER
            g = pins["g"][0][1]
            _, pad = tech.via1(cell, g.center().x, g.center().y, vertical=False)
            cell.shapes(m2).insert(box(pad.left, pad.bottom, pad.right, channel_bottom))

            d = pins["d"][0][1]
            if net not in switches:
                _, pad = tech.via1(cell, d.center().x, y_activ + seg_height - PIN_DROP)
                cell.shapes(m2).insert(box(pad.left, pad.bottom, pad.right, channel_bottom))
                continue

            # STEERING HEAD
            segment_top = y_activ + seg_height
            head_bottom = segment_top + HEAD_GAP
            head_trans = db.Trans(x0 + head_dx, head_bottom - head.activ.bottom)
            cell.insert(db.CellInstArray(head.cell.cell_index(), head_trans))
            placed.append(("head", head.activ.transformed(head_trans)))
            head_shapes = {pin: shapes[0][1] for pin, shapes in head.moved(head_trans).items()}
            strap = box(d.left, d.top - tech.OVERLAP, d.right, head_shapes["c2"].bottom + tech.OVERLAP)
            cell.shapes(m1).insert(strap)
            switched.append((net, r, key, strap))
            for pin in ("c0", "g1", "g2", "g3", "g4", "c4"):
                shape = head_shapes[pin]
                x_pin = tech.snap(shape.center().x)
                y_pin = tech.snap(shape.center().y)
                _, pad = tech.via1(cell, x_pin, y_pin)
                x_column = x0 + head_columns[pin]
                cell.shapes(m2).insert(box(min(x_pin, x_column) - half, pad.bottom,
                                           max(x_pin, x_column) + half, pad.top))
                cell.shapes(m2).insert(box(x_column - half, pad.bottom, x_column + half, channel_bottom))

            # KEEP-ALIVE SINKS
            # Both stand with their drain at the bottom, where a Metal1 link
            # under the head's outer column reaches mp or mn, and their
            # source at the top, strapped up through the channel to the next
            # row's tap strip. Sink p has its gate pad on the left, sink n on
            # the right.
            link_bottom = segment_top + LINK_BOTTOM
            link_top = link_bottom + LINK_WIDTH
            sink_bottom = link_bottom - tech.CNT_ACT_ENCLOSURE
            sides = ((db.Trans.M135, "c1", x0 + head_columns["sink_p"] + devices.PAD_CENTRE),
                     (db.Trans.R270, "c3", x0 + head_columns["sink_n"] - devices.PAD_CENTRE - sink_width))
            for turn, column, sink_left in sides:
                turned = sink.activ.transformed(turn)
                sink_trans = db.Trans(sink_left - turned.left, sink_bottom - turned.bottom) * turn
                cell.insert(db.CellInstArray(sink.cell.cell_index(), sink_trans))
                placed.append(("sink", sink.activ.transformed(sink_trans)))
                sink_shapes = {pin: shapes[0][1] for pin, shapes in sink.moved(sink_trans).items()}
                drain = sink_shapes["c1"]
                source = sink_shapes["c0"]
                mid = head_shapes[column]
                cell.shapes(m1).insert(box(mid.left, link_bottom, mid.right, mid.bottom + tech.OVERLAP))
                cell.shapes(m1).insert(box(min(drain.left, mid.left), link_bottom,
                                           max(drain.right, mid.right), link_top))
                cell.shapes(m1).insert(box(source.left, source.bottom, source.right, y_tap + row_pitch + tech.OVERLAP))
                gate_pad = sink_shapes["g1"]
                x_pad = tech.snap(gate_pad.center().x)
                y_pad = tech.snap(gate_pad.center().y)
                _, pad = tech.via1(cell, x_pad, y_pad, vertical=False)
                cell.shapes(m2).insert(box(x_pad - half, pad.bottom, x_pad + half, channel_bottom))

        if active:
            bottom, plan = plans[r]
            routed = router.draw_channel(cell, plan, tech.microns(channel_bottom), tech.microns(channel_bottom + channel))

            # Only the trunk that reaches its exit end is a pin. A net that
            # changes track keeps its other trunks inside the channel, where
            # a caller that ran them out to a spine would cross other nets.
            for net, pieces in routed.items():
                side = plan.exits[net]
                trunks.setdefault(net, []).extend(
                    piece for piece in pieces
                    if (side in ("left", "both") and piece.left <= x_left)
                    or (side in ("right", "both") and piece.right >= x_right))

    # TAP COLUMNS
    # Drawn only where the row strips leave N+ Activ beyond LU.b's 20 um, so
    # that arrays of short segments keep their geometry.
    if latchup.cell_far_parts(cell):
        widths = [col_width if key == "column" else seg_width for key, _ in xs]
        centres = [tech.snap((x0 + width + x1) // 2) for (_, x0), width, (_, x1) in zip(xs, widths, xs[1:])]
        half_column = TAP_COLUMN_WIDTH // 2
        for row in range(total_rows):
            y_tap = row * row_pitch
            top = y_tap + TAP_HEIGHT + TAP_GAP + seg_height
            for x in centres:
                column = box(x - half_column, y_tap + TAP_HEIGHT - tech.OVERLAP, x + half_column, top)
                guard_ring.tap_strip(cell, "ptap", column.to_dtype(tech.DBU))
    far = latchup.cell_far_parts(cell)
    if far:
        raise ValueError(_latchup_refusal(far, placed, w, l, series, switch_w, keep_alive_w, keep_alive_l))

    for net, boxes in trunks.items():
        for trunk in boxes:
            drawn.add_pin(net, tech.METAL3, trunk)
    drawn.switched = switched
    drawn.x_left = x_left
    drawn.x_right = x_right
    drawn.row_pitch = row_pitch
    return drawn


def _latchup_refusal(far, placed, w, l, series, switch_w, keep_alive_w, keep_alive_l):
    """The refusal of an array with N+ Activ out of a tie's reach, naming the sizes of the part that is."""
    kinds = {kind for part in far for kind, activ in placed if activ.overlaps(part)}
    names = []
    if kinds & {"segment", "column"}:
        names.append(f"w = {w:g} um with l x series = {l:g} um x {series}")
    if "head" in kinds:
        names.append(f"switch_w = {switch_w:g} um")
    if "sink" in kinds:
        names.append(f"keep_alive_w = {keep_alive_w:g} um with keep_alive_l = {keep_alive_l:g} um")
    sizes = " and ".join(names) or "the array's sizes"
    verb = "leave" if len(names) > 1 else "leaves"
    return f"{sizes} {verb} {latchup.describe(far)}"


def _head_columns(gate_xs, outer_xs, head_span, sink_width, pitch):
    """Channel columns of a steering head from the x of its gates, its outer columns and its Activ edges."""
    g1, g2, g3, g4 = gate_xs
    columns = {"g1": g1, "g2": g2, "g3": g3, "g4": g4,
               "c0": _grid_down(min(outer_xs[0], g1 - pitch)),
               "c4": _grid_up(max(outer_xs[1], g4 + pitch))}
    columns["sink_p"] = _grid_down(min(head_span[0] - SINK_SPACE - sink_width - devices.PAD_CENTRE,
                                       columns["c0"] - pitch))
    columns["sink_n"] = _grid_up(max(head_span[1] + SINK_SPACE + sink_width + devices.PAD_CENTRE,
                                     columns["c4"] + pitch))
    return columns


def _grid_up(value):
    return -(-value // tech.GRID) * tech.GRID


def _grid_down(value):
    return value // tech.GRID * tech.GRID


def _check_switches(switches, switch_outputs, cascode_gate, outputs, gate):
    """The steered nets and their gate nets, checked against the array's other nets."""
    if switches is None:
        return {}
    if not hasattr(switches, "items"):
        raise ValueError("switches must map output nets to (gate, gate) pairs of net names")
    switches = dict(switches)
    if not switches:
        return switches
    if (isinstance(switch_outputs, str) or len(switch_outputs) != 2 or len(set(switch_outputs)) != 2
            or any(not isinstance(net, str) or not net or net == DUMMY or net in outputs or net == gate
                   for net in switch_outputs)):
        raise ValueError(f"switch_outputs must be two different net names apart from the array's own, "
                         f"not {switch_outputs!r}")
    if (not isinstance(cascode_gate, str) or not cascode_gate or cascode_gate == DUMMY or cascode_gate in outputs
            or cascode_gate == gate or cascode_gate in switch_outputs):
        raise ValueError(f"cascode_gate must be a net name apart from the array's own and the switch outputs, "
                         f"not {cascode_gate!r}")
    taken = set(outputs) | {gate, cascode_gate} | set(switch_outputs)
    gates = set()
    for net, pair in switches.items():
        if net not in outputs or net == gate:
            raise ValueError(f"switches: {net!r} is not an output net of the array")
        if isinstance(pair, str) or len(pair) != 2 or len(set(pair)) != 2 or any(
                not isinstance(g, str) or not g or g == DUMMY or g in taken or g in gates for g in pair):
            raise ValueError(f"switches: the gates of {net} must be two net names of their own, not {pair!r}")
        gates.update(pair)
    return switches


def _check_head_room(l, series, switch_w, switch_l, keep_alive_w, keep_alive_l, pitch):
    """Refuse a steering head whose gates sit closer than the channel pitch or whose pins meet the gate riser."""
    devices.check_size(switch_w, switch_l, "switch_w", "switch_l")
    devices.check_size(keep_alive_w, keep_alive_l, "keep_alive_w", "keep_alive_l")
    gate_pitch = um(switch_l, "switch_l") + MID_COLUMN
    if gate_pitch < pitch:
        least = (pitch - MID_COLUMN) * tech.DBU
        raise ValueError(f"switch_l must be at least {least:.3f} um for a channel pitch of {pitch * tech.DBU:g} um, "
                         f"not {switch_l:g}")

    # Offsets from the middle column, which stands on the segment drain.
    gate_xs = [tech.snap(step * gate_pitch / 2) for step in (-3, -1, 1, 3)]
    outer = 2 * gate_pitch
    span = outer + DRAIN_INSET
    columns = _head_columns(gate_xs, (-outer, outer), (-span, span), um(keep_alive_w, "keep_alive_w"), pitch)
    length = um(l, "l")
    activ_width = 2 * END_COLUMN + (series - 1) * MID_COLUMN + series * length
    room = activ_width // 2 - DRAIN_INSET
    need = pitch - columns["sink_p"]
    if room < need:
        least = (2 * (need + DRAIN_INSET) - 2 * END_COLUMN - (series - 1) * MID_COLUMN) / series * tech.DBU
        raise ValueError(f"l x series leaves {room} nm from the gate riser to the drain, under the {need} nm "
                         f"that the steering head's pins need; l must be at least {least:.3f} um here")


def join_trunks(cell: db.Cell, trunks: Sequence[db.Box], x: float, extra_y: Iterable[float] = ()) -> db.Box:
    """One Metal2 spine at x (um) that every Metal3 trunk reaches through a Via2.

    The trunks are pin boxes in the database units of cell. Each trunk is
    drawn on to the spine, so trunks of other nets that it crosses on the
    way must be on Metal3 too. extra_y (um) lengthens the spine to further
    points (a pin, say). Returns the spine box in database units.
    """
    if not trunks:
        raise ValueError("trunks must hold at least one Metal3 box")
    spine_x = um(x, "x")
    ys = [um(y, "extra_y") for y in extra_y]
    layout = cell.layout()
    m2 = layer(layout, tech.METAL2)
    m3 = layer(layout, tech.METAL3)
    via2 = layer(layout, tech.VIA2)
    reach = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP
    half = tech.VIA_SIZE // 2
    for trunk in trunks:
        y = trunk.center().y
        if spine_x >= trunk.right:
            cell.shapes(m3).insert(box(trunk.right - tech.OVERLAP, trunk.bottom, spine_x + reach, trunk.top))
        elif spine_x <= trunk.left:
            cell.shapes(m3).insert(box(spine_x - reach, trunk.bottom, trunk.left + tech.OVERLAP, trunk.top))
        else:
            raise ValueError(f"spine x = {x} um lies inside trunk {trunk}")
        cell.shapes(via2).insert(box(spine_x - half, y - half, spine_x + half, y + half))
        ys.append(y)
    spine = box(spine_x - tech.MN_WIDTH // 2, min(ys) - reach, spine_x + tech.MN_WIDTH // 2, max(ys) + reach)
    cell.shapes(m2).insert(spine)
    return spine
