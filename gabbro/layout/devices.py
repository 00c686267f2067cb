import klayout.db as db

from gabbro.layout import tech
from gabbro.layout.tech import Drawn, box, layer, um

VERSION = "0.2.0"

KINDS = ("nmos", "pmos")
STRAPS = ("parallel", "series", "pair", "tied", "split")
MIN_W = 0.15          # nmos_minW, pmos_minW per finger
NARROW_W = 0.3        # finger widths under this go in 10 nm steps
NARROW_W_STEP = 10    # nm
MIN_L = 0.13          # nmos_minL
MAX_L = 10.0          # longest channel the PSP models are fitted to
MAX_FINGERS = 64
PAD_CENTRE = 445      # Activ top to the centre of a pair or split gate pad
PAD_REACH = 670       # Activ top to the far edge of that pad

# STRAP GEOMETRY
GATE_BAR_GAP = 150    # Activ top to the poly bar that joins or widens the gates
GATE_BAR_HEIGHT = 300
GATE_STRAP_WIDTH = 200    # Metal1 over the gate bar's contacts
CONTACT_HALF = tech.CNT_SIZE // 2
M1_CONTACT_REACH = CONTACT_HALF + tech.M1_CNT_ENDCAP    # contact centre to the end of its Metal1, M1.c1
SOURCE_RAIL_GAP = 200     # Activ bottom to the Metal1 source rail
SOURCE_RAIL_WIDTH = 200


def check_mos(kind: str, w: float, l: float, fingers: int, strap: str) -> None:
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


def check_size(w: float, l: float, w_name: str, l_name: str) -> None:
    """Limits of one finger's w and l, raised under the caller's own parameter names."""
    if w < MIN_W - 1e-9:
        raise ValueError(f"{w_name} must be at least {MIN_W} um, not {w:g}")
    if w < NARROW_W and round(w / tech.DBU) % NARROW_W_STEP:
        raise ValueError(f"{w_name} under {NARROW_W} um must be a multiple of {NARROW_W_STEP} nm, not {w:g}")
    if not MIN_L - 1e-9 <= l <= MAX_L + 1e-9:
        raise ValueError(f"{l_name} must be from {MIN_L} to {MAX_L} um, not {l:g}")
    um(l, l_name)
    um(w, w_name)


@tech.atomic
def mos(layout: db.Layout, kind: str, w: float, l: float, fingers: int = 1, strap: str = "parallel",
        name: str | None = None) -> Drawn:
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
    tech.check_new_names(layout, name)

    cell = layout.create_cell(name)
    device = tech.kit_cell(layout, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers})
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
    bar_bottom = top + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR_HEIGHT
    contact_y = bar_bottom + GATE_BAR_HEIGHT // 2
    if strap in ("pair", "split"):
        for index, gate in enumerate(gates):
            centre = gate.center().x
            half = max(gate.width(), tech.CNT_SIZE + 2 * tech.CNT_GAT_ENCLOSURE) // 2
            # The widened poly starts no higher than the bar, so that a gate under 0.3 um keeps Cnt.d round its contact.
            bottom = min(gate.top, bar_bottom) - tech.OVERLAP
            cell.shapes(layer(layout, tech.GATPOLY)).insert(box(centre - half, bottom, centre + half, bar_top))
            _contact(cell, centre, contact_y)
            pad = box(centre - M1_CONTACT_REACH, contact_y - CONTACT_HALF, centre + M1_CONTACT_REACH, top + PAD_REACH)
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
        strap_left, strap_right = xs[0] - M1_CONTACT_REACH, xs[-1] + M1_CONTACT_REACH
        shortfall = tech.M1_MIN_AREA // GATE_STRAP_WIDTH - (strap_right - strap_left)
        if shortfall > 0:
            pad = tech.snap(shortfall // 2 + tech.GRID)
            strap_left, strap_right = strap_left - pad, strap_right + pad
        strap_box = box(strap_left, contact_y - GATE_STRAP_WIDTH // 2, strap_right, contact_y + GATE_STRAP_WIDTH // 2)
        cell.shapes(m1).insert(strap_box)
        drawn.add_pin("g", tech.METAL1, strap_box)

    # TERMINAL STRAPS
    if strap == "tied":
        first = columns[0]
        cell.shapes(m1).insert(box(first.left, first.top - tech.OVERLAP, first.right, strap_box.top))
        cell.shapes(m1).insert(box(first.left, strap_box.bottom, strap_box.left + tech.OVERLAP, strap_box.top))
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
        rail_top = activ.bottom - SOURCE_RAIL_GAP
        rail = box(sources[0].left, rail_top - SOURCE_RAIL_WIDTH, sources[-1].right, rail_top)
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
    return drawn


def _contact(cell, x, y):
    cell.shapes(layer(cell.layout(), tech.CONT)).insert(box(x - CONTACT_HALF, y - CONTACT_HALF,
                                                            x + CONTACT_HALF, y + CONTACT_HALF))


# PASSIVES
RPPD_MIN_W = 0.5
RPPD_MIN_L = 0.5
CMIM_MIN = 1.14       # MIM.a
CMIM_MAX = 75.0


@tech.atomic
def rppd(layout: db.Layout, w: float, l: float, name: str | None = None) -> Drawn:
    """A straight rppd resistor from the kit's PCell (no bends), pins a and b at its Metal1 heads."""
    if w < RPPD_MIN_W - 1e-9:
        raise ValueError(f"w must be at least {RPPD_MIN_W} um, not {w:g}")
    if l < RPPD_MIN_L - 1e-9:
        raise ValueError(f"l must be at least {RPPD_MIN_L} um, not {l:g}")
    um(w, "w")
    um(l, "l")
    name = name or f"rppd_w{w:g}_l{l:g}".replace(".", "p")
    tech.check_new_names(layout, name)
    cell = layout.create_cell(name)
    device = tech.kit_cell(layout, "rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0})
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
def cmim(layout: db.Layout, w: float, l: float, name: str | None = None) -> Drawn:
    """A MIM capacitor from the kit's PCell, pins top (TopMetal1) and bottom (Metal5)."""
    for label_, value in (("w", w), ("l", l)):
        if not CMIM_MIN - 1e-9 <= value <= CMIM_MAX + 1e-9:
            raise ValueError(f"{label_} must be from {CMIM_MIN} to {CMIM_MAX} um, not {value:g}")
        um(value, label_)
    name = name or f"cmim_w{w:g}_l{l:g}".replace(".", "p")
    tech.check_new_names(layout, name)
    cell = layout.create_cell(name)
    device = tech.kit_cell(layout, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    drawn = Drawn(cell)
    top = db.Region(device.begin_shapes_rec(layer(layout, tech.TOPMETAL1))).bbox()
    bottom = db.Region(device.begin_shapes_rec(layer(layout, tech.METAL5))).bbox()
    drawn.add_pin("top", tech.TOPMETAL1, top)
    drawn.add_pin("bottom", tech.METAL5, bottom)
    return drawn
