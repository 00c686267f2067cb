import klayout.db as db

from gabbro.layout import current_array, devices, guard_ring, router, tech
from gabbro.layout.tech import Drawn, box, layer, um

VERSION = "0.5.0"

# Input DAC: 42.3 uA a unit for the chosen stage 1 (doc/synthesis.md), two
# segments a unit of two 40 x 8 um devices in series. Each segment's head
# holds its steering pair and the output cascodes (gate vc) at 10 x 0.3 um,
# and two 1 x 8 um keep-alive sinks hold current in the cascodes of the
# side that is off. The switch drivers run from vh, so the pairs see a
# reduced gate swing.
DAC1 = dict(units=8, unit_current=42.3e-6, w=40.0, l=8.0, series=2, segments=2,
            rows=6, columns=3, switch_w=10.0, switch_l=0.3, keep_alive_w=1.0, keep_alive_l=8.0,
            driver_wp=6.0, driver_wn=0.6, driver_l=0.13)

SPINE_GAP = 1500       # array edge to the first spine
RING_GAP = 1000        # contents to the guard ring
PARTS = ("", "_array", "_pdriver", "_ndriver", "_well", "_ring")    # cell name suffixes

# DRIVER ROW
DRIVER_TOP = -400      # NMOS Activ top, below the array's bottom tap strip
INPUT_INSET = 100      # input line centre left of the driver Activ
DRIVER_SPACE = 620     # driver Activ right edge to the next driver's Activ
WELL_RING_WIDTH = 0.5
WELL_RING_SPACE = 600  # driver Activ to the ntap ring on the gate strap side
WELL_RING_SIDE = 500   # driver Activ to the ntap ring elsewhere
WELL_RING_RIGHT = 1000  # ntap ring to the array's right edge


def unit_outputs(units, segments):
    """Output nets of the array: the diode reference first, so that it takes the centre."""
    outputs = {"ibias": segments}
    for k in range(units):
        outputs[f"u{k}"] = segments
    return outputs


def driver_nets(units):
    """Each driver as (input, output): db_k drives gp_k on the outp side, d_k drives gn_k on the outn side."""
    nets = []
    for k in range(units):
        nets.append((f"db{k}", f"gp{k}"))
        nets.append((f"d{k}", f"gn{k}"))
    return nets


@tech.atomic
def ctdsm_dac(layout, name="ctdsm_dac1", units=8, unit_current=42.3e-6, w=40.0, l=8.0, series=2, segments=2,
              rows=6, columns=3, switch_w=10.0, switch_l=0.3, keep_alive_w=1.0, keep_alive_l=8.0,
              driver_wp=2.0, driver_wn=1.0, driver_l=0.13, pitch=0.5):
    """The DAC cell: units of segments x series devices, each segment steered to outp (d high) or outn (db high).

    Each segment reaches its output through a cascode whose gate is the port vc.

    unit_current is the design current of a unit, which the bias cell
    delivers into ibias; it sets no geometry and is kept for the benches.
    """
    if not isinstance(units, int) or units < 1:
        raise ValueError(f"units must be a positive integer, not {units!r}")
    if not 1e-7 <= unit_current <= 1e-3:
        raise ValueError(f"unit_current must be from 0.1 uA to 1 mA, not {unit_current!r}")
    pitch_units = um(pitch, "pitch")
    devices.check_size(driver_wp, driver_l, "driver_wp", "driver_l")
    devices.check_size(driver_wn, driver_l, "driver_wn", "driver_l")
    current_array.assign(unit_outputs(units, segments), rows, columns)
    tech.check_new_names(layout, *(name + suffix for suffix in PARTS))

    cell = layout.create_cell(name)
    drawn = Drawn(cell)
    switches = {f"u{k}": (f"gp{k}", f"gn{k}") for k in range(units)}
    array = current_array.current_array(layout, unit_outputs(units, segments), rows, columns, w, l, series,
                                        gate="ibias", pitch=pitch, name=f"{name}_array", switches=switches,
                                        switch_outputs=("outp", "outn"), switch_w=switch_w, switch_l=switch_l,
                                        cascode_gate="vc", keep_alive_w=keep_alive_w, keep_alive_l=keep_alive_l)
    cell.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))

    # PROBES
    # The two segments of a unit are alike, so LVS cannot give their switched
    # nodes the schematic's names. A label on each strap names them for the
    # benches (unit k's segments are xuk_u0 and xuk_u1).
    taken = {}
    for net, _, _, strap in sorted(array.switched, key=lambda entry: entry[:3]):
        index = taken.setdefault(net, 0)
        taken[net] = index + 1
        tech.label(cell, tech.METAL1, strap, f"x{net}_u{index}")
    m1 = layer(layout, tech.METAL1)
    m2 = layer(layout, tech.METAL2)
    x_left, x_right = array.x_left, array.x_right
    drivers = driver_nets(units)
    half = tech.MN_WIDTH // 2

    # DRIVER PLACES
    pdriver = devices.mos(layout, "pmos", driver_wp, driver_l, 1, "parallel", name=f"{name}_pdriver")
    ndriver = devices.mos(layout, "nmos", driver_wn, driver_l, 1, "parallel", name=f"{name}_ndriver")
    driver_width = max(pdriver.activ.width(), ndriver.activ.width())
    driver_pitch = tech.snap(driver_width + DRIVER_SPACE + tech.GRID)
    n_top = DRIVER_TOP
    n_bottom = n_top - ndriver.activ.height()
    well_ring_width = um(WELL_RING_WIDTH)
    well_top = n_bottom - WELL_RING_SPACE
    p_top = well_top - well_ring_width - WELL_RING_SPACE
    p_bottom = p_top - pdriver.activ.height()
    last_x = tech.snap(x_right - WELL_RING_RIGHT - well_ring_width - WELL_RING_SIDE - driver_width)
    first_x = last_x - (len(drivers) - 1) * driver_pitch
    channel_bottom = current_array.TAP_HEIGHT + current_array.TAP_GAP
    if first_x - INPUT_INSET - WELL_RING_SIDE - well_ring_width < x_left:
        raise ValueError(f"units ({units}) need {len(drivers)} drivers, which do not fit under an array "
                         f"{x_right - x_left} nm wide")

    # DRIVERS
    outputs_x = []
    input_lines = []
    for index, (net_in, net_out) in enumerate(drivers):
        x0 = first_x + index * driver_pitch
        p_trans = db.Trans(x0 - pdriver.activ.left, p_top - pdriver.activ.top)
        n_trans = db.Trans(0, True, x0 - ndriver.activ.left, n_top + ndriver.activ.bottom)
        cell.insert(db.CellInstArray(pdriver.cell.cell_index(), p_trans))
        cell.insert(db.CellInstArray(ndriver.cell.cell_index(), n_trans))
        p_pins = {key: shapes[0][1] for key, shapes in pdriver.moved(p_trans).items()}
        n_pins = {key: shapes[0][1] for key, shapes in ndriver.moved(n_trans).items()}

        # Gates reach the input line left of the Activ on their own Metal1 strap.
        x_in = x0 - INPUT_INSET
        for strap in (p_pins["g"], n_pins["g"]):
            y = strap.center().y
            tech.via1(cell, x_in, y, vertical=False)
            cell.shapes(m1).insert(box(x_in, strap.bottom, strap.right, strap.top))
        input_lines.append((net_in, x_in, n_pins["g"].center().y))

        # Drains join on one Metal2 riser that goes up to the driver channel.
        x_out = tech.snap(p_pins["d"].center().x)
        cell.shapes(m2).insert(box(x_out - half, p_pins["d"].center().y - half, x_out + half, channel_bottom))
        outputs_x.append((x_out, net_out))

        # Sources: NMOS up to the array's bottom tap strip, PMOS down to the ntap ring.
        rail = n_pins["s"]
        cell.shapes(m1).insert(box(rail.left, rail.bottom, rail.right, tech.OVERLAP))
        rail = p_pins["s"]
        cell.shapes(m1).insert(box(rail.left, p_bottom - WELL_RING_SIDE - tech.OVERLAP, rail.right, rail.top))

    # One pSD over the PMOS row, because the gaps between the drivers' own pSD are under pSD.b.
    implant = db.Region(pdriver.cell.begin_shapes_rec(layer(layout, tech.PSD))).bbox()
    p_first = implant.transformed(db.Trans(first_x - pdriver.activ.left, p_top - pdriver.activ.top))
    p_last = implant.transformed(db.Trans(last_x - pdriver.activ.left, p_top - pdriver.activ.top))
    cell.shapes(layer(layout, tech.PSD)).insert(p_first + p_last)

    # WELL RING
    inner = box(first_x - INPUT_INSET - WELL_RING_SIDE, p_bottom - WELL_RING_SIDE,
                last_x + driver_width + WELL_RING_SIDE, well_top - well_ring_width)
    well_ring = guard_ring.guard_ring(layout, "ntap", inner.to_dtype(tech.DBU), WELL_RING_WIDTH, net="vh",
                                      name=f"{name}_well", well_fill=True)
    cell.insert(db.CellInstArray(well_ring.cell.cell_index(), db.Trans()))

    # SPINES
    # ibias, outp, outn and vc are joined left of the array and run up to the top
    # edge, and every gate net is joined right of the array and runs down into
    # the driver channel. Spines and the driver channel take twice the channel
    # pitch, which halves the coupling between gate nets that switch together.
    gate_pitch = 2 * pitch_units
    left_nets = ("ibias", "outp", "outn", "vc")
    left_x = {net: x_left - SPINE_GAP - index * gate_pitch for index, net in enumerate(left_nets)}
    right_x = {net: x_right + SPINE_GAP + index * gate_pitch for index, (_, net) in enumerate(drivers)}

    # DRIVER CHANNEL
    # It runs over the bottom dummy row, where the array has no Metal2 or Metal3.
    channel_left = min(x for x, _ in outputs_x) - gate_pitch
    channel_right = max(right_x.values()) + gate_pitch
    plan = router.plan_channel([(tech.microns(x), net) for net, x in right_x.items()],
                               [(tech.microns(x), net) for x, net in outputs_x],
                               tech.microns(channel_left), tech.microns(channel_right), pitch=tech.microns(gate_pitch))
    channel_top = channel_bottom + um(router.channel_height(plan), "channel height")
    if channel_top > array.row_pitch - current_array.TAP_GAP:
        raise ValueError(f"units ({units}) need a driver channel taller than the bottom dummy row")
    router.draw_channel(cell, plan, tech.microns(channel_bottom), tech.microns(channel_top))

    spines = {}
    for net, x in left_x.items():
        spines[net] = current_array.join_trunks(cell, [t for _, t in array.pins[net]], tech.microns(x))
    for net, x in right_x.items():
        current_array.join_trunks(cell, [t for _, t in array.pins[net]], tech.microns(x),
                                  extra_y=[tech.microns(channel_top)])

    # RING
    contents = cell.bbox()
    reach = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP
    inner = box(tech.snap(min(contents.left, min(left_x.values()) - reach) - RING_GAP),
                tech.snap(contents.bottom - RING_GAP),
                tech.snap(max(contents.right, max(right_x.values()) + reach) + RING_GAP),
                tech.snap(contents.top + RING_GAP))
    ring = guard_ring.guard_ring(layout, "ptap", inner.to_dtype(tech.DBU), 0.5, net="vss", name=f"{name}_ring")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    outer = ring.outer
    guard_ring.tie_to_ring(cell, ring, [b for _, b in array.pins["vss"]])

    # PORTS
    # ibias, outp, outn and vc leave at the top edge, the driver inputs at the
    # bottom edge, vh on the ntap ring and vss on the ptap ring.
    for net, spine in spines.items():
        line = box(spine.left, spine.bottom, spine.right, outer.top)
        cell.shapes(m2).insert(line)
        tech.label(cell, tech.METAL2, box(line.left, outer.top - 400, line.right, outer.top), net)
        drawn.add_pin(net, tech.METAL2, line)
    for net, x_in, y in input_lines:
        line = box(x_in - half, outer.bottom, x_in + half, y + half)
        cell.shapes(m2).insert(line)
        tech.label(cell, tech.METAL2, box(line.left, outer.bottom, line.right, outer.bottom + 400), net)
        drawn.add_pin(net, tech.METAL2, line)
    vh_side = well_ring.pins["vh"][0][1]
    tech.label(cell, tech.METAL1, vh_side, "vh")
    drawn.add_pin("vh", tech.METAL1, vh_side)
    bottom_side = ring.pins["vss"][0][1]
    tech.label(cell, tech.METAL1, bottom_side, "vss")
    drawn.add_pin("vss", tech.METAL1, bottom_side)

    drawn.array = array
    return drawn
