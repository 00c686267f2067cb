from collections.abc import Callable, Iterator
from contextlib import contextmanager
from dataclasses import dataclass, field
from functools import wraps
from numbers import Real

import klayout.db as db

DBU = 0.001
GRID = 5

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)

LayerSpec = tuple[int, int]
Pins = dict[str, list[tuple[LayerSpec, db.Box]]]

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT),
              METAL2: (METAL2_PIN, METAL2_TEXT),
              METAL3: (METAL3_PIN, METAL3_TEXT),
              METAL5: (METAL5_PIN, METAL5_TEXT),
              TOPMETAL1: (TOPMETAL1_PIN, TOPMETAL1_TEXT)}

# RULES, IN DATABASE UNITS
ACT_WIDTH = 150            # Act.a
ACT_SPACE = 210            # Act.b
GAT_WIDTH = 130            # Gat.a
GAT_SPACE = 180            # Gat.b
GAT_EXTENSION = 180        # Gat.c, poly past Activ
GAT_ACT_SPACE = 70         # Gat.d
CNT_SIZE = 160             # Cnt.a
CNT_SPACE = 180            # Cnt.b
CNT_ACT_ENCLOSURE = 70     # Cnt.c
CNT_GAT_ENCLOSURE = 70     # Cnt.d
CNT_ACT_SPACE = 140        # Cnt.e, poly contact to Activ
CNT_GAT_SPACE = 110        # Cnt.f, diffusion contact to gate
M1_WIDTH = 160             # M1.a
M1_SPACE = 180             # M1.b
M1_CNT_ENDCAP = 50         # M1.c1
M1_MIN_AREA = 90000        # M1.d, nm^2
MN_WIDTH = 200             # Mn.a
MN_SPACE = 210             # Mn.b
MN_MIN_AREA = 144000       # Mn.d, nm^2
VIA_SIZE = 190             # V1.a, Vn.a
VIA_SPACE = 220            # V1.b, Vn.b
VIA_ARRAY_SPACE = 290      # V1.b1, Vn.b1, in one direction of an array over 3 x 3
V1_M1_ENCLOSURE = 10       # V1.c
VIA_ENDCAP = 50            # V1.c1, Vn.c1
VN_ENCLOSURE = 5           # Vn.c
PSD_WIDTH = 310            # pSD.a
PSD_TAP_ENCLOSURE = 30     # pSD.c1
PSD_NACT_SPACE = 180       # pSD.d
NW_WIDTH = 620             # NW.a
NW_TAP_ENCLOSURE = 240     # NW.e
NW_NACT_SPACE = 310        # NW.d
LATCHUP_TAP_DISTANCE = 20000   # LU.b

# DRAWING
OVERLAP = 10               # shapes that join overlap by this much rather than abut


# UNITS

def um(value: float, name: str = "value") -> int:
    """Micrometres to database units, refusing values off the 5 nm grid (name is the parameter, for the message)."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} = {value!r} must be a length in um")
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9 or units % GRID:
        raise ValueError(f"{name} = {value} um is off the {GRID} nm grid")
    return units


def um_box(value: db.DBox, name: str = "box") -> db.Box:
    """A box in micrometres as a box in database units, every edge on the 5 nm grid."""
    return db.Box(um(value.left, name), um(value.bottom, name), um(value.right, name), um(value.top, name))


def microns(units: int) -> float:
    """Database units to micrometres, for a computed length passed on to a primitive."""
    return round(units * DBU, 3)


def snap(units: int) -> int:
    return GRID * round(units / GRID)


# CELLS

def check_new_names(layout: db.Layout, *names: str) -> None:
    """Refuse a cell name that the layout already holds, before anything is drawn."""
    for name in names:
        if layout.cell(name) is not None:
            raise ValueError(f"name {name!r} is already a cell of the layout")


def kit_cell(layout: db.Layout, device: str, params: dict) -> db.Cell:
    """A variant of one of the kit's SG13_dev PCells."""
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("the SG13_dev library is not registered; run under klayout -zz with KLAYOUT_PATH set")
    return cell


@dataclass
class Drawn:
    """A drawn cell and its pins: net name to a list of (layer, box).

    Lengths given to a primitive are in micrometres, but the pin boxes and
    every other box or coordinate that a primitive records here are klayout
    integer boxes and values in the cell's database units (1 nm).
    """
    cell: db.Cell
    pins: Pins = field(default_factory=dict)

    def add_pin(self, net: str, spec: LayerSpec, box: db.Box) -> None:
        self.pins.setdefault(net, []).append((spec, box))

    def pin(self, net: str, index: int = 0) -> db.Box:
        return self.pins[net][index][1]

    def moved(self, trans: db.Trans) -> Pins:
        """Pins seen from a parent cell that places this cell with trans."""
        return {net: [(spec, box.transformed(trans)) for spec, box in shapes]
                for net, shapes in self.pins.items()}


# DRAWING HELPERS, IN DATABASE UNITS

def layer(layout: db.Layout, spec: LayerSpec) -> int:
    return layout.layer(*spec)


def box(x1: int, y1: int, x2: int, y2: int) -> db.Box:
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def contact_row(start: int, stop: int, size: int = CNT_SIZE, space: int = CNT_SPACE) -> list[int]:
    """Centres of as many contacts as fit between start and stop, centred in the span."""
    span = stop - start
    count = max(0, (span + space) // (size + space))
    if count == 0:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + (span - used) // 2 + size // 2)
    return [first + i * (size + space) for i in range(count)]


def via1(cell: db.Cell, x: int, y: int, vertical: bool = True) -> tuple[db.Box, db.Box]:
    """Via1 with its Metal1 and Metal2 landings, end caps along the given direction."""
    layout = cell.layout()
    half = VIA_SIZE // 2
    cell.shapes(layer(layout, VIA1)).insert(box(x - half, y - half, x + half, y + half))
    m1_side = half + V1_M1_ENCLOSURE
    m1_end = half + VIA_ENDCAP
    mn_side = half + VN_ENCLOSURE
    mn_end = half + VIA_ENDCAP
    if vertical:
        m1 = box(x - m1_side, y - m1_end, x + m1_side, y + m1_end)
        m2 = box(x - max(mn_side, MN_WIDTH // 2), y - mn_end, x + max(mn_side, MN_WIDTH // 2), y + mn_end)
    else:
        m1 = box(x - m1_end, y - m1_side, x + m1_end, y + m1_side)
        m2 = box(x - mn_end, y - max(mn_side, MN_WIDTH // 2), x + mn_end, y + max(mn_side, MN_WIDTH // 2))
    cell.shapes(layer(layout, METAL1)).insert(m1)
    cell.shapes(layer(layout, METAL2)).insert(m2)
    return m1, m2


def label(cell: db.Cell, spec: LayerSpec, box_: db.Box, net: str) -> None:
    """Pin shape and text label for a port of the top cell."""
    layout = cell.layout()
    pin_spec, text_spec = PIN_LAYERS[spec]
    cell.shapes(layer(layout, pin_spec)).insert(box_)
    cell.shapes(layer(layout, text_spec)).insert(db.Text(net, db.Trans(box_.center().x, box_.center().y)))


@contextmanager
def drawing(layout: db.Layout) -> Iterator[None]:
    """Remove every cell made inside the block if it raises, so a refused call leaves the layout as it was."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    try:
        yield
    except Exception:
        made = [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before]
        for index in made:
            if layout.is_valid_cell_index(index):
                layout.delete_cell(index)
        raise


def atomic(function: Callable) -> Callable:
    """Decorator for a primitive whose first argument is the layout: a call that raises leaves no cell behind."""
    @wraps(function)
    def wrapper(layout, *args, **kwargs):
        with drawing(layout):
            return function(layout, *args, **kwargs)
    return wrapper
