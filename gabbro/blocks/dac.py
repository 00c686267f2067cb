"""Current-steering DACs of ctdsm: a common-centroid unit array with NMOS steering pairs."""

import klayout.db as db

from gabbro.layout import current_array, devices, guard_ring, router, tech
from gabbro.layout.tech import Drawn, box, layer, um

VERSION = "0.1.0"

# Input DAC: 17.25 uA a unit (0.2 V full scale times a Gm1 of 0.69 mS over 8
# units), about 0.33 V overdrive at tt, 512 um2 of gate a unit for 0.1 % sigma.
DAC1 = dict(units=8, unit_current=17.25e-6, w=8.0, l=8.0, series=4, segments=2,
            rows=6, columns=3, switch_w=4.0, switch_l=0.5)

SPINE_GAP = 1500       # array edge to the first spine
SWITCH_PITCH = 4000    # steering pair to steering pair
RING_GAP = 1000        # contents to the guard ring


def unit_outputs(units, segments):
    """Output nets of the array: the diode reference first, so that it takes the centre."""
    outputs = {"ibias": segments}
    for k in range(units):
        outputs[f"u{k}"] = segments
    return outputs


@tech.atomic
def ctdsm_dac(layout, name="ctdsm_dac1", units=8, unit_current=17.25e-6, w=8.0, l=8.0, series=4, segments=2,
              rows=6, columns=3, switch_w=4.0, switch_l=0.5, pitch=0.5):
    """The DAC cell: units of segments x series devices, each steered to outp (d high) or outn (db high).

    unit_current is the design current of a unit, which the bias cell
    delivers into ibias; it sets no geometry and is kept for the benches.
    """
    if not isinstance(units, int) or units < 1:
        raise ValueError(f"units must be a positive integer, not {units!r}")
    if not 1e-7 <= unit_current <= 1e-3:
        raise ValueError(f"unit_current must be from 0.1 uA to 1 mA, not {unit_current!r}")
    pitch_units = um(pitch, "pitch")
    devices.check_mos("nmos", 2 * switch_w, switch_l, 2, "pair")
    current_array.assign(unit_outputs(units, segments), rows, columns)
    for suffix in ("", "_array", "_switch", "_ring"):
        if layout.cell(name + suffix) is not None:
            raise ValueError(f"name {name + suffix!r} is already a cell of the layout")

    cell = layout.create_cell(name)
    drawn = Drawn(cell)
    array = current_array.current_array(layout, unit_outputs(units, segments), rows, columns, w, l, series,
                                        gate="ibias", name=f"{name}_array")
    cell.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    array_box = array.cell.bbox()
    m2 = layer(layout, tech.METAL2)
    m3 = layer(layout, tech.METAL3)

    # STEERING PAIRS
    pair = devices.mos(layout, "nmos", 2 * switch_w, switch_l, 2, "pair", name=f"{name}_switch")
    switch_nets = {}
    plan_top = []
    for k in range(units):
        switch_nets[k] = {"a": "outp", "g1": f"d{k}", "m": f"u{k}", "g2": f"db{k}", "b": "outn"}
    pair_height = pair.activ.height()

    # Switch channel below the pairs: each u net drops from its pair and runs right to its spine.
    x_left, x_right = array.x_left, array.x_right
    pair_x = [x_left + 2000 + k * SWITCH_PITCH for k in range(units)]
    if pair_x[-1] + SWITCH_PITCH > x_right:
        raise ValueError(f"units ({units}) do not fit above an array {x_right - x_left} nm wide")
    for k, x0 in enumerate(pair_x):
        m_x = x0 + pair.pin("m").center().x - pair.activ.left
        plan_top.append((m_x, f"u{k}"))
    lower = router.plan_channel(plan_top, [], x_left, x_right, {f"u{k}": "right" for k in range(units)},
                                pitch=pitch_units)
    lower_bottom = array_box.top + 500
    lower_top = lower_bottom + router.channel_height(lower)
    lower_trunks = router.draw_channel(cell, lower, lower_bottom, lower_top)

    pair_bottom = lower_top + 700
    pair_top = pair_bottom + pair_height
    upper_bottom = pair_top + 1100

    # PAIRS AND THEIR RISERS
    bottom_pins = []
    gate_lines = []
    for k, x0 in enumerate(pair_x):
        trans = db.Trans(x0 - pair.activ.left, pair_bottom - pair.activ.bottom)
        cell.insert(db.CellInstArray(pair.cell.cell_index(), trans))
        pins = pair.moved(trans)
        mid = pins["m"][0][1]
        _, pad = tech.via1(cell, mid.center().x, pair_bottom + 200)
        cell.shapes(m2).insert(box(pad.left, lower_top, pad.right, pad.top))
        for key in ("a", "b"):
            column = pins[key][0][1]
            _, pad = tech.via1(cell, column.center().x, pair_top - 200)
            cell.shapes(m2).insert(box(pad.left, pad.bottom, pad.right, upper_bottom))
            bottom_pins.append((column.center().x, switch_nets[k][key]))
        for key in ("g1", "g2"):
            gate = pins[key][0][1]
            _, pad = tech.via1(cell, gate.center().x, gate.center().y)
            gate_lines.append((switch_nets[k][key], pad))

    # Output channel above the pairs: outp leaves left, outn right.
    upper = router.plan_channel([], sorted(bottom_pins), x_left, x_right, {"outp": "left", "outn": "right"},
                                pitch=pitch_units)
    upper_top = upper_bottom + router.channel_height(upper)
    upper_trunks = router.draw_channel(cell, upper, upper_bottom, upper_top)

    # SPINES
    # Each unit net has one Metal2 spine right of the array, reached by its
    # array trunks and its switch channel trunk through Via2.
    spine_x = {}
    for k in range(units):
        spine_x[f"u{k}"] = x_right + SPINE_GAP + k * pitch_units
    reach = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP
    for net, x in spine_x.items():
        current_array.join_trunks(cell, [t for _, t in array.pins[net]] + [lower_trunks[net]], x)

    # Bias spine left of the array.
    bias_x = x_left - SPINE_GAP
    bias_spine = current_array.join_trunks(cell, [t for _, t in array.pins["ibias"]], bias_x)

    # RING
    contents = cell.bbox()
    top_edge = upper_top + RING_GAP
    inner = box(tech.snap(min(contents.left, bias_x - reach) - RING_GAP), tech.snap(contents.bottom - RING_GAP),
                tech.snap(max(contents.right, max(spine_x.values()) + reach) + RING_GAP), tech.snap(top_edge))
    ring = guard_ring.guard_ring(layout, "ptap", inner, 0.5, net="vss", name=f"{name}_ring")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    outer = ring.outer
    guard_ring.tie_to_ring(cell, ring, [b for _, b in array.pins["vss"]])

    # PORTS
    # Gate lines run up over the ring to the top edge, the bias spine to the
    # top edge too, and the outputs leave on their trunks at the sides.
    for net, pad in gate_lines:
        line = box(pad.left, pad.bottom, pad.right, outer.top)
        cell.shapes(m2).insert(line)
        tech.label(cell, tech.METAL2, box(line.left, outer.top - 400, line.right, outer.top), net)
        drawn.add_pin(net, tech.METAL2, line)
    spine = box(bias_spine.left, bias_spine.bottom, bias_spine.right, outer.top)
    cell.shapes(m2).insert(spine)
    tech.label(cell, tech.METAL2, box(spine.left, outer.top - 400, spine.right, outer.top), "ibias")
    drawn.add_pin("ibias", tech.METAL2, spine)
    outp = upper_trunks["outp"]
    outp = box(outer.left, outp.bottom, outp.right, outp.top)
    cell.shapes(m3).insert(outp)
    tech.label(cell, tech.METAL3, box(outp.left, outp.bottom, outp.left + 400, outp.top), "outp")
    outn = upper_trunks["outn"]
    outn = box(outn.left, outn.bottom, outer.right, outn.top)
    cell.shapes(m3).insert(outn)
    tech.label(cell, tech.METAL3, box(outn.right - 400, outn.bottom, outn.right, outn.top), "outn")
    drawn.add_pin("outp", tech.METAL3, outp)
    drawn.add_pin("outn", tech.METAL3, outn)
    bottom_side = ring.pins["vss"][0][1]
    tech.label(cell, tech.METAL1, bottom_side, "vss")
    drawn.add_pin("vss", tech.METAL1, bottom_side)

    drawn.array = array
    drawn.ring = ring
    return drawn
