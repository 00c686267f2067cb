import klayout.db as db

from gabbro.blocks import dac
from gabbro.layout import current_array, devices, diff_pair, guard_ring, mirror, tech
from gabbro.layout.tech import box

# PLACEMENT
ARRAY_RING_GAP = 1000     # array and spines to the guard ring
DEVICE_RING_GAP = 1500    # devices to the guard ring
PORT_RISE = 1000          # array top to the spine ports
PORT_LENGTH = 400         # pin shape at the top of a spine
SPINE_GAP = 1500          # array edge to the first spine
SPINE_PITCH = 500
DEVICE_GAP = 2000         # between the straps of the device primitive
CAPACITOR_X = 4000        # cmim to the right of the rppd


def ctdsm_dac1(layout: db.Layout) -> tech.Drawn:
    return dac.ctdsm_dac(layout, "ctdsm_dac1", **dac.DAC1)


# PRIMITIVE TEST CELLS

def _ring_inner(cell, gap):
    """The cell's bounding box grown by gap and snapped to the grid, in um for guard_ring."""
    grown = cell.bbox().enlarged(gap, gap)
    snapped = box(tech.snap(grown.left), tech.snap(grown.bottom), tech.snap(grown.right), tech.snap(grown.top))
    return snapped.to_dtype(tech.DBU)


def _ring(layout, name, kind, inner, width):
    """A ring around one device whose body it is, so that LVS has a device to hold the ring to."""
    top = layout.create_cell(name)
    device_kind = "nmos" if kind == "ptap" else "pmos"
    device = devices.mos(layout, device_kind, 2.0, 0.5, 2, "parallel", name=f"{name}_{device_kind}")
    centre = tech.um_box(inner, "inner").center()
    trans = db.Trans(tech.snap(centre.x - device.cell.bbox().center().x), tech.snap(centre.y - device.cell.bbox().center().y))
    top.insert(db.CellInstArray(device.cell.cell_index(), trans))
    ring = guard_ring.guard_ring(layout, kind, inner, width, name=f"{name}_ring", well_fill=kind == "ntap")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    net = "vss" if kind == "ptap" else "vdd"
    tech.label(top, tech.METAL1, ring.pins[net][0][1], net)
    for pin, shapes in device.moved(trans).items():
        spec, shape = shapes[0]
        tech.label(top, spec, shape, pin)
    return top


def prim_ptap_ring_small(layout: db.Layout) -> db.Cell:
    return _ring(layout, "prim_ptap_ring_small", "ptap", db.DBox(0, 0, 5.0, 3.0), 0.36)


def prim_ptap_ring_wide(layout: db.Layout) -> db.Cell:
    return _ring(layout, "prim_ptap_ring_wide", "ptap", db.DBox(0, 0, 40.0, 25.0), 1.0)


def prim_ntap_ring_small(layout: db.Layout) -> db.Cell:
    return _ring(layout, "prim_ntap_ring_small", "ntap", db.DBox(0, 0, 5.0, 3.0), 0.36)


def prim_ntap_ring_wide(layout: db.Layout) -> db.Cell:
    return _ring(layout, "prim_ntap_ring_wide", "ntap", db.DBox(0, 0, 40.0, 25.0), 1.0)


def _array(layout, name, outputs, rows, columns, w, l, series):
    top = layout.create_cell(name)
    array = current_array.current_array(layout, outputs, rows, columns, w, l, series, gate="vb", name=f"{name}_array")
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))

    # SPINES
    # Outputs are joined right of the array and the gate left of it, each
    # spine running up to a port above the array.
    nets = [net for net in outputs if net != "vb"]
    port_y = tech.microns(array.cell.bbox().top + PORT_RISE)
    spines = {}
    for index, net in enumerate(nets):
        x = array.x_right + SPINE_GAP + index * SPINE_PITCH
        spines[net] = current_array.join_trunks(top, [b for _, b in array.pins[net]], tech.microns(x),
                                                extra_y=[port_y])
    spines["vb"] = current_array.join_trunks(top, [b for _, b in array.pins["vb"]],
                                             tech.microns(array.x_left - SPINE_GAP), extra_y=[port_y])

    ring = guard_ring.guard_ring(layout, "ptap", _ring_inner(top, ARRAY_RING_GAP), 0.5, name=f"{name}_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    guard_ring.tie_to_ring(top, ring, [b for _, b in array.pins["vss"]])
    for net, spine in spines.items():
        tech.label(top, tech.METAL2, box(spine.left, spine.top - PORT_LENGTH, spine.right, spine.top), net)
    tech.label(top, tech.METAL1, ring.pins["vss"][0][1], "vss")
    return top


def prim_current_array_small(layout: db.Layout) -> db.Cell:
    return _array(layout, "prim_current_array_small", {"o1": 2, "o2": 2}, 2, 2, 2.0, 1.0, 2)


def prim_current_array_mirror(layout: db.Layout) -> db.Cell:
    return _array(layout, "prim_current_array_mirror", {"vb": 2, "o1": 2, "o2": 4}, 2, 4, 3.0, 2.0, 3)


def _mos_cell(layout, name, kind):
    """Every strap of the device primitive side by side, each pin a port named after its device."""
    top = layout.create_cell(name)
    parts = [("par", devices.mos(layout, kind, 4.0, 0.5, 2, "parallel", name=f"{name}_par")),
             ("ser", devices.mos(layout, kind, 6.0, 1.0, 3, "series", name=f"{name}_ser")),
             ("pair", devices.mos(layout, kind, 4.0, 0.3, 2, "pair", name=f"{name}_pair")),
             ("one", devices.mos(layout, kind, 1.0, 0.13, 1, "parallel", name=f"{name}_one"))]
    x = 0
    placed = []
    for prefix, part in parts:
        trans = db.Trans(x - part.activ.left, -part.activ.bottom)
        top.insert(db.CellInstArray(part.cell.cell_index(), trans))
        placed.append((prefix, part, trans))
        x += part.cell.bbox().width() + DEVICE_GAP
    ring_kind = "ptap" if kind == "nmos" else "ntap"
    ring = guard_ring.guard_ring(layout, ring_kind, _ring_inner(top, DEVICE_RING_GAP), 0.5, name=f"{name}_ring",
                                 well_fill=kind == "pmos")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    for prefix, part, trans in placed:
        for net, shapes in part.moved(trans).items():
            spec, shape = shapes[0]
            tech.label(top, spec, shape, f"{prefix}_{net}")
    body = "vss" if kind == "nmos" else "vdd"
    tech.label(top, tech.METAL1, ring.pins[body][0][1], body)
    return top


def prim_mos_nmos(layout: db.Layout) -> db.Cell:
    return _mos_cell(layout, "prim_mos_nmos", "nmos")


def prim_mos_pmos(layout: db.Layout) -> db.Cell:
    return _mos_cell(layout, "prim_mos_pmos", "pmos")


def prim_passives(layout: db.Layout) -> db.Cell:
    top = layout.create_cell("prim_passives")
    resistor = devices.rppd(layout, 1.0, 5.0, name="prim_passives_rppd")
    capacitor = devices.cmim(layout, 6.0, 5.0, name="prim_passives_cmim")
    top.insert(db.CellInstArray(resistor.cell.cell_index(), db.Trans()))
    cap_trans = db.Trans(CAPACITOR_X, 0)
    top.insert(db.CellInstArray(capacitor.cell.cell_index(), cap_trans))
    ring = guard_ring.guard_ring(layout, "ptap", _ring_inner(top, DEVICE_RING_GAP), 0.5, name="prim_passives_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    for net in ("a", "b"):
        spec, shape = resistor.pins[net][0]
        tech.label(top, spec, shape, f"r_{net}")
    for net, shapes in capacitor.moved(cap_trans).items():
        spec, shape = shapes[0]
        tech.label(top, spec, shape, f"c_{net}")
    tech.label(top, tech.METAL1, ring.pins["vss"][0][1], "vss")
    return top


def _placed(layout, name, drawn):
    """A test cell that holds one primitive at the origin, so that the primitive's pin boxes are the cell's."""
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    return top


def _pair(layout, name, **parameters):
    drawn = diff_pair.diff_pair(layout, name=f"{name}_pair", **parameters)
    top = _placed(layout, name, drawn)
    for net in ("ga", "gb", "da", "db", "s", "vss"):
        spec, shape = drawn.pins[net][0]
        tech.label(top, spec, shape, net)
    return top


def prim_diff_pair_small(layout: db.Layout) -> db.Cell:
    return _pair(layout, "prim_diff_pair_small", w=10.0, l=0.5, fingers=4, pattern="ABBA", rows=1)


def prim_diff_pair_large(layout: db.Layout) -> db.Cell:
    return _pair(layout, "prim_diff_pair_large", w=20.0, l=0.5, fingers=4, pattern="ABAB", rows=2)


def _mirror(layout, name, kind, ratio, w, l, fingers):
    drawn = mirror.mirror(layout, ratio, w, l, fingers, kind=kind, name=f"{name}_mirror")
    top = _placed(layout, name, drawn)
    for net in ("in", "out"):
        spec, shape = drawn.pins[net][0]
        tech.label(top, spec, shape, net)
    # The body's port sits where the source current enters the ring.
    tech.label(top, tech.METAL1, drawn.feed, "vss" if kind == "nmos" else "vdd")
    return top


def prim_mirror_nmos(layout: db.Layout) -> db.Cell:
    return _mirror(layout, "prim_mirror_nmos", "nmos", (1, 4), 8.0, 1.0, 2)


def prim_mirror_pmos(layout: db.Layout) -> db.Cell:
    return _mirror(layout, "prim_mirror_pmos", "pmos", (2, 2), 10.0, 1.0, 2)


CELLS = {f.__name__: f for f in (ctdsm_dac1, prim_ptap_ring_small, prim_ptap_ring_wide, prim_ntap_ring_small,
                                 prim_ntap_ring_wide, prim_current_array_small, prim_current_array_mirror,
                                 prim_mos_nmos, prim_mos_pmos, prim_passives, prim_diff_pair_small,
                                 prim_diff_pair_large, prim_mirror_nmos, prim_mirror_pmos)}


def write(name: str, path: str) -> None:
    """Draw one cell into a fresh sg13g2 layout and write it as GDS."""
    if name not in CELLS:
        raise ValueError(f"cell must be one of {sorted(CELLS)}, not {name!r}")
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    CELLS[name](layout)
    top = layout.cell(name)
    # Keep only the top cell's tree, so a PCell variant left over from a
    # check does not become a second top cell.
    for index in [c.cell_index() for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
        layout.delete_cell_rec(index)
    layout.write(path)
