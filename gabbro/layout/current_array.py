"""Matched current source segments on a grid, assigned common-centroid and wired by the channel router."""

import klayout.db as db

from gabbro.layout import devices, router, tech
from gabbro.layout.guard_ring import tap_strip
from gabbro.layout.tech import Drawn, box, layer, um

VERSION = "0.1.0"

DUMMY = "dummy"
TAP_HEIGHT = 500
TAP_GAP = 500          # tap strip to segment Activ
SEGMENT_GAP = 1000     # Activ to Activ along a row
CHANNEL_GAP = 600      # segment Activ top to channel, clears the gate strap and its vias
PIN_DROP = 200         # drain via below the Activ top


def assign(outputs, rows, columns):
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


def centroid(grid, net):
    cells = [(r, c) for r, row in enumerate(grid) for c, value in enumerate(row) if value == net]
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))


@tech.atomic
def current_array(layout, outputs, rows, columns, w, l, series, gate="vbias", kind="nmos",
                  dummy_rows=1, dummy_columns=1, pitch=0.5, name="current_array"):
    """Segments of series devices (w wide, series x l long) on a rows x columns grid.

    Each segment's source goes to the tap strip under its row (vss), its
    drain to the output net that assign() gives it, and its gates to gate. A
    net that is both an output and the gate is a diode-connected reference.
    Dummy rows above and below and dummy columns at both row ends are tied
    to vss. Channels above the active rows carry the drains out on Metal3 to
    the right edge and the gate to the left edge.

    Pins: each output net and the gate as Metal3 trunk ends at the array's
    right and left edges, and vss as the Metal1 tap strips.
    """
    if kind != "nmos":
        raise ValueError(f"kind must be 'nmos', not {kind!r}")
    for label_, value, low in (("dummy_rows", dummy_rows, 1), ("dummy_columns", dummy_columns, 1)):
        if not isinstance(value, int) or value < low:
            raise ValueError(f"{label_} must be an integer of at least {low}, not {value!r}")
    if not gate or gate == DUMMY:
        raise ValueError(f"gate net name {gate!r} is empty or reserved")
    grid = assign(outputs, rows, columns)
    pitch_units = um(pitch, "pitch")
    devices.check_mos(kind, w * series, l, series, "series")
    for suffix in ("", "_segment", "_dummy_segment", "_dummy_column"):
        if layout.cell(name + suffix) is not None:
            raise ValueError(f"name {name + suffix!r} is already a cell of the layout")

    cell = layout.create_cell(name)
    segment = devices.mos(layout, kind, w * series, l, series, "series", name=f"{name}_segment")
    dummy_segment = devices.mos(layout, kind, w * series, l, series, "tied", name=f"{name}_dummy_segment")
    dummy_column = devices.mos(layout, kind, w, l, 1, "tied", name=f"{name}_dummy_column")

    # COLUMN POSITIONS
    seg_width = segment.activ.width()
    col_width = dummy_column.activ.width()
    xs = []
    x = 0
    for _ in range(dummy_columns):
        xs.append(("column", x))
        x += col_width + SEGMENT_GAP
    for c in range(columns):
        xs.append((c, x))
        x += seg_width + SEGMENT_GAP
    for _ in range(dummy_columns):
        xs.append(("column", x))
        x += col_width + SEGMENT_GAP
    array_right = x - SEGMENT_GAP
    x_left = -SEGMENT_GAP
    x_right = array_right + SEGMENT_GAP

    # CHANNEL PLANS
    def pins_of(row_nets):
        pins = []
        for key, x0 in xs:
            if key == "column":
                continue
            net = row_nets[key]
            pins.append((x0 + segment.pin("g").center().x - segment.activ.left, gate))
            pins.append((x0 + segment.pin("d").center().x - segment.activ.left, net))
        return sorted(pins)

    exits = {net: "right" for net in outputs}
    exits[gate] = "left"
    plans = []
    for r in range(rows):
        bottom = pins_of(grid[r])
        nets = {net for _, net in bottom}
        row_exits = {n: e for n, e in exits.items() if n in nets}
        plans.append((bottom, router.plan_channel([], bottom, x_left, x_right, row_exits, pitch=pitch_units)))
    channel = max(router.channel_height(plan) for _, plan in plans)

    # ROW POSITIONS
    seg_height = segment.activ.height()
    row_pitch = TAP_HEIGHT + TAP_GAP + seg_height + CHANNEL_GAP + channel
    total_rows = rows + 2 * dummy_rows
    drawn = Drawn(cell)
    trunks = {}
    placed = []
    for row in range(total_rows):
        y_tap = row * row_pitch
        y_activ = y_tap + TAP_HEIGHT + TAP_GAP
        active = dummy_rows <= row < dummy_rows + rows
        r = row - dummy_rows
        strip = box(x_left, y_tap, x_right, y_tap + TAP_HEIGHT)
        tap_strip(cell, "ptap", strip)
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
            pins = part.moved(trans)
            tails = [b for _, b in pins["s"]]
            for tail in tails:
                cell.shapes(layer(layout, tech.METAL1)).insert(box(tail.left, strip.top - 10, tail.right, tail.bottom + 10))
            placed.append((row, key, net, x0, y_activ))
            if net == DUMMY:
                continue

            # DRAIN AND GATE RISERS
            channel_bottom = y_activ + seg_height + CHANNEL_GAP
            d = pins["d"][0][1]
            _, m2 = tech.via1(cell, d.center().x, y_activ + seg_height - PIN_DROP)
            cell.shapes(layer(layout, tech.METAL2)).insert(box(m2.left, m2.bottom, m2.right, channel_bottom))
            g = pins["g"][0][1]
            _, m2 = tech.via1(cell, g.center().x, g.center().y, vertical=False)
            cell.shapes(layer(layout, tech.METAL2)).insert(box(m2.left, m2.bottom, m2.right, channel_bottom))

        if active:
            bottom, plan = plans[r]
            channel_bottom = y_activ + seg_height + CHANNEL_GAP
            routed = router.draw_channel(cell, plan, channel_bottom, channel_bottom + channel)
            for net, trunk in routed.items():
                trunks.setdefault(net, []).append(trunk)

    for net, boxes in trunks.items():
        for trunk in boxes:
            drawn.add_pin(net, tech.METAL3, trunk)
    drawn.grid = grid
    drawn.placed = placed
    drawn.x_left = x_left
    drawn.x_right = x_right
    drawn.row_pitch = row_pitch
    drawn.segment = segment
    return drawn


def join_trunks(cell, trunks, x, extra_y=()):
    """One Metal2 spine at x that every Metal3 trunk reaches through a Via2.

    Each trunk is drawn on to the spine, so trunks of other nets that it
    crosses on the way must be on Metal3 too. extra_y lengthens the spine
    to further points (a pin, say). Returns the spine box.
    """
    if not trunks:
        raise ValueError("trunks must hold at least one Metal3 box")
    layout = cell.layout()
    m2 = layer(layout, tech.METAL2)
    m3 = layer(layout, tech.METAL3)
    via2 = layer(layout, tech.VIA2)
    reach = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP
    half = tech.VIA_SIZE // 2
    ys = list(extra_y)
    for trunk in trunks:
        y = trunk.center().y
        if x >= trunk.right:
            cell.shapes(m3).insert(box(trunk.right - 10, trunk.bottom, x + reach, trunk.top))
        elif x <= trunk.left:
            cell.shapes(m3).insert(box(x - reach, trunk.bottom, trunk.left + 10, trunk.top))
        else:
            raise ValueError(f"spine x {x} lies inside trunk {trunk}")
        cell.shapes(via2).insert(box(x - half, y - half, x + half, y + half))
        ys.append(y)
    spine = box(x - tech.MN_WIDTH // 2, min(ys) - reach, x + tech.MN_WIDTH // 2, max(ys) + reach)
    cell.shapes(m2).insert(spine)
    return spine
