"""Kit PCells with gabbro's gate and terminal straps. Runs where the SG13_dev library is registered."""

import klayout.db as db

from gabbro.layout import tech
from gabbro.layout.tech import Drawn, box, layer, um

VERSION = "0.2.0"

KINDS = ("nmos", "pmos")
STRAPS = ("parallel", "series", "pair", "tied", "split")
MIN_W = 0.15          # nmos_minW, pmos_minW per finger
MIN_L = 0.13          # nmos_minL
MAX_L = 10.0          # longest channel the PSP models are fitted to
MAX_FINGERS = 64
PAD_CENTRE = 445      # Activ top to the centre of a pair or split gate pad
PAD_REACH = 670       # Activ top to the far edge of that pad


def check_mos(kind, w, l, fingers, strap):
    """Raise ValueError naming the first parameter of mos() that breaks its limit."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, not {kind!r}")
    if strap not in STRAPS:
        raise ValueError(f"strap must be one of {STRAPS}, not {strap!r}")
    if not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
        raise ValueError(f"fingers must be an integer from 1 to {MAX_FINGERS}, not {fingers!r}")
    if strap == "pair" and fingers != 2:
        raise ValueError(f"fingers must be 2 for a pair strap, not {fingers}")
    if strap == "series" and fingers < 2:
        raise ValueError(f"fingers must be at least 2 for a series strap, not {fingers}")
    check_size(w / fingers, l, "w per finger", "l")
    um(w, "w")


def check_size(w, l, w_name, l_name):
    """Limits of one finger's w and l, raised under the caller's own parameter names."""
    if w < MIN_W - 1e-9:
        raise ValueError(f"{w_name} must be at least {MIN_W} um, not {w:g}")
    if w < 0.3 and round(w * 1000) % 10:
        raise ValueError(f"{w_name} under 0.3 um must be a multiple of 10 nm, not {w:g}")
    if not MIN_L - 1e-9 <= l <= MAX_L + 1e-9:
        raise ValueError(f"{l_name} must be from {MIN_L} to {MAX_L} um, not {l:g}")
    um(l, l_name)
    um(w, w_name)


def _pcell(layout, kind, w, l, fingers):
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers}
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("the SG13_dev library is not registered; run under klayout -zz with KLAYOUT_PATH set")
    return cell


@tech.atomic
def mos(layout, kind, w, l, fingers=1, strap="parallel", name=None):
    """A MOS device from the kit's PCell with its straps.

    w is the total width in um, split over the fingers. strap chooses how the
    diffusion columns and gates are joined:
    parallel  gates joined above, sources joined below on Metal1, drains on a
              Metal2 bar across the middle (pins g, s, d)
    series    the fingers form one long device; gates joined above, the outer
              columns are the pins s and d
    pair      two devices sharing the middle column; gates apart (pins a, g1,
              m, g2, b, from left to right)
    split     the fingers in a row along one strip; gates apart (pins g1 to
              gN) and every column its own pin (c0 to cN, from left to right)
    tied      a dummy; gates joined to the first column, every column is a
              shape of the pin s for the caller to tie down
    """
    check_mos(kind, w, l, fingers, strap)
    name = name or f"{kind}_w{w:g}_l{l:g}_f{fingers}_{strap}".replace(".", "p")
    existing = layout.cell(name)
    if existing is not None:
        raise ValueError(f"name {name!r} is already a cell of the layout")

    cell = layout.create_cell(name)
    device = _pcell(layout, kind, w, l, fingers)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # READ PCELL GEOMETRY
    activ = db.Region(device.begin_shapes_rec(layer(layout, tech.ACTIV))).merged().bbox()
    gates = sorted((s.bbox() for s in db.Region(device.begin_shapes_rec(layer(layout, tech.GATPOLY))).merged().each()),
                   key=lambda b: b.left)
    columns = sorted((p.bbox() for p in db.Region(device.begin_shapes_rec(layer(layout, tech.METAL1))).merged().each()),
                     key=lambda b: b.left)
    if len(gates) != fingers or len(columns) != fingers + 1:
        raise RuntimeError(f"PCell {kind} drew {len(gates)} gates and {len(columns)} columns for {fingers} fingers")

    drawn = Drawn(cell)
    m1 = layer(layout, tech.METAL1)
    top = activ.top

    # GATE STRAPS
    bar_bottom = top + 150
    bar_top = bar_bottom + 300
    contact_y = bar_bottom + 150
    if strap in ("pair", "split"):
        for index, gate in enumerate(gates):
            centre = gate.center().x
            half = max(gate.width(), tech.CNT_SIZE + 2 * tech.CNT_GAT_ENCLOSURE) // 2
            # The widened poly starts no higher than the bar, so that a gate under 0.3 um keeps Cnt.d round its contact.
            bottom = min(gate.top, bar_bottom) - 10
            cell.shapes(layer(layout, tech.GATPOLY)).insert(box(centre - half, bottom, centre + half, bar_top))
            _contact(cell, centre, contact_y)
            pad = box(centre - 130, contact_y - 80, centre + 130, top + PAD_REACH)
            cell.shapes(m1).insert(pad)
            drawn.add_pin(f"g{index + 1}", tech.METAL1, pad)
    else:
        left, right = gates[0].left, gates[-1].right
        least = tech.CNT_SIZE + 2 * tech.CNT_GAT_ENCLOSURE
        if right - left < least:
            centre = (left + right) // 2
            left, right = centre - least // 2, centre + least // 2
        cell.shapes(layer(layout, tech.GATPOLY)).insert(box(left, bar_bottom, right, bar_top))
        xs = tech.contact_row(left + tech.CNT_GAT_ENCLOSURE, right - tech.CNT_GAT_ENCLOSURE)
        for x in xs:
            _contact(cell, x, contact_y)
        strap_left, strap_right = xs[0] - 80 - tech.M1_CNT_ENDCAP, xs[-1] + 80 + tech.M1_CNT_ENDCAP
        shortfall = tech.M1_MIN_AREA // 200 - (strap_right - strap_left)
        if shortfall > 0:
            pad = tech.snap(shortfall // 2 + tech.GRID)
            strap_left, strap_right = strap_left - pad, strap_right + pad
        strap_box = box(strap_left, contact_y - 100, strap_right, contact_y + 100)
        cell.shapes(m1).insert(strap_box)
        drawn.add_pin("g", tech.METAL1, strap_box)

    # TERMINAL STRAPS
    if strap == "tied":
        first = columns[0]
        cell.shapes(m1).insert(box(first.left, first.top - 10, first.right, strap_box.top))
        cell.shapes(m1).insert(box(first.left, strap_box.bottom, strap_box.left + 10, strap_box.top))
        for column in columns:
            drawn.add_pin("s", tech.METAL1, column)
    elif strap == "series":
        drawn.add_pin("s", tech.METAL1, columns[0])
        drawn.add_pin("d", tech.METAL1, columns[-1])
    elif strap == "pair":
        for net, column in zip(("a", "m", "b"), columns):
            drawn.add_pin(net, tech.METAL1, column)
    elif strap == "split":
        for index, column in enumerate(columns):
            drawn.add_pin(f"c{index}", tech.METAL1, column)
    else:
        sources, drains = columns[0::2], columns[1::2]
        rail = box(sources[0].left, activ.bottom - 200 - 200, sources[-1].right, activ.bottom - 200)
        for column in sources:
            cell.shapes(m1).insert(box(column.left, rail.bottom, column.right, column.bottom))
        cell.shapes(m1).insert(rail)
        drawn.add_pin("s", tech.METAL1, rail)
        y = activ.center().y
        m2_boxes = [tech.via1(cell, column.center().x, y)[1] for column in drains]
        left, right = m2_boxes[0].left, m2_boxes[-1].right
        shortfall = tech.MN_MIN_AREA // tech.MN_WIDTH - (right - left)
        if shortfall > 0:
            left, right = left - tech.snap(shortfall // 2 + tech.GRID), right + tech.snap(shortfall // 2 + tech.GRID)
        bar = box(left, y - tech.MN_WIDTH // 2, right, y + tech.MN_WIDTH // 2)
        cell.shapes(layer(layout, tech.METAL2)).insert(bar)
        drawn.add_pin("d", tech.METAL2, bar)

    drawn.activ = activ
    drawn.columns = columns
    drawn.gates = gates
    return drawn


def _contact(cell, x, y):
    half = tech.CNT_SIZE // 2
    cell.shapes(layer(cell.layout(), tech.CONT)).insert(box(x - half, y - half, x + half, y + half))


# PASSIVES
RPPD_MIN_W = 0.5
RPPD_MIN_L = 0.5
CMIM_MIN = 1.14       # MIM.a
CMIM_MAX = 75.0


@tech.atomic
def rppd(layout, w, l, name=None):
    """A straight rppd resistor from the kit's PCell (no bends), pins a and b at its Metal1 heads."""
    if w < RPPD_MIN_W - 1e-9:
        raise ValueError(f"w must be at least {RPPD_MIN_W} um, not {w:g}")
    if l < RPPD_MIN_L - 1e-9:
        raise ValueError(f"l must be at least {RPPD_MIN_L} um, not {l:g}")
    um(w, "w")
    um(l, "l")
    name = name or f"rppd_w{w:g}_l{l:g}".replace(".", "p")
    if layout.cell(name) is not None:
        raise ValueError(f"name {name!r} is already a cell of the layout")
    cell = layout.create_cell(name)
    device = layout.create_cell("rppd", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0})
    if device is None:
        raise RuntimeError("the SG13_dev library is not registered; run under klayout -zz with KLAYOUT_PATH set")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    heads = sorted((p.bbox() for p in db.Region(device.begin_shapes_rec(layer(layout, tech.METAL1))).merged().each()),
                   key=lambda b: b.bottom)
    if len(heads) != 2:
        raise RuntimeError(f"PCell rppd drew {len(heads)} Metal1 heads, not 2")
    drawn = Drawn(cell)
    drawn.add_pin("a", tech.METAL1, heads[0])
    drawn.add_pin("b", tech.METAL1, heads[1])
    return drawn


@tech.atomic
def cmim(layout, w, l, name=None):
    """A MIM capacitor from the kit's PCell, pins top (TopMetal1) and bottom (Metal5)."""
    for label_, value in (("w", w), ("l", l)):
        if not CMIM_MIN - 1e-9 <= value <= CMIM_MAX + 1e-9:
            raise ValueError(f"{label_} must be from {CMIM_MIN} to {CMIM_MAX} um, not {value:g}")
        um(value, label_)
    name = name or f"cmim_w{w:g}_l{l:g}".replace(".", "p")
    if layout.cell(name) is not None:
        raise ValueError(f"name {name!r} is already a cell of the layout")
    cell = layout.create_cell(name)
    device = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    if device is None:
        raise RuntimeError("the SG13_dev library is not registered; run under klayout -zz with KLAYOUT_PATH set")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    drawn = Drawn(cell)
    top = db.Region(device.begin_shapes_rec(layer(layout, tech.TOPMETAL1))).bbox()
    bottom = db.Region(device.begin_shapes_rec(layer(layout, tech.METAL5))).bbox()
    drawn.add_pin("top", tech.TOPMETAL1, top)
    drawn.add_pin("bottom", tech.METAL5, bottom)
    return drawn
