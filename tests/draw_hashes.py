# Run as: klayout -zz -r tests/draw_hashes.py -rd out=PATH from the repository root (KLAYOUT_PATH at the kit's klayout folder)
import hashlib
import json
import os
import sys
import traceback

sys.path.insert(0, os.getcwd())

import klayout.db as db

from gabbro.blocks import dac
from gabbro.layout import current_array, devices, diff_pair, guard_ring, mirror, tech

GENERATOR = "tests/draw_hashes.py, run as klayout -zz -r tests/draw_hashes.py -rd out=tests/cases/geometry_hashes.json"

# CASES
MOS_SIZES = {"parallel": (4.0, 0.5, 2),    # w, l, fingers
             "series": (6.0, 1.0, 3),
             "pair": (4.0, 0.3, 2),
             "tied": (2.0, 0.5, 2),
             "split": (4.0, 0.3, 4)}
RING_INNER = db.DBox(0, 0, 5.0, 3.0)    # um
ARRAY_OUTPUTS = {"vb": 2, "o1": 2, "o2": 4}
ARRAY_SWITCHES = {"o1": ("p1", "n1"), "o2": ("p2", "n2")}


def cases(layout):
    """(module, function name, case, draw) for every primitive drawn here."""
    for kind in devices.KINDS:
        for strap, (w, l, fingers) in MOS_SIZES.items():
            yield (devices, "mos", f"{kind}_{strap}",
                   lambda kind=kind, strap=strap, w=w, l=l, fingers=fingers:
                   devices.mos(layout, kind, w, l, fingers, strap, name=f"hash_mos_{kind}_{strap}"))
    yield devices, "rppd", "w1_l5", lambda: devices.rppd(layout, 1.0, 5.0, name="hash_rppd")
    yield devices, "cmim", "w6_l5", lambda: devices.cmim(layout, 6.0, 5.0, name="hash_cmim")
    for kind, well_fill in (("ptap", False), ("ntap", False), ("ntap", True)):
        case = f"{kind}_well_fill" if well_fill else kind
        yield (guard_ring, "guard_ring", case,
               lambda kind=kind, well_fill=well_fill, case=case:
               guard_ring.guard_ring(layout, kind, RING_INNER, 0.5, name=f"hash_ring_{case}", well_fill=well_fill))
    yield (current_array, "current_array", "vb2_o12_o24_2x4",
           lambda: current_array.current_array(layout, ARRAY_OUTPUTS, 2, 4, 3.0, 2.0, 3, gate="vb",
                                               name="hash_current_array"))
    yield (current_array, "current_array", "vb2_o12_o24_2x4_steered",
           lambda: current_array.current_array(layout, ARRAY_OUTPUTS, 2, 4, 3.0, 3.0, 3, gate="vb",
                                               name="hash_current_array_steered", switches=ARRAY_SWITCHES))
    yield (diff_pair, "diff_pair", "abba_w4_l0p5_f2_1row",
           lambda: diff_pair.diff_pair(layout, 4.0, 0.5, 2, "ABBA", 1, name="hash_pair_abba"))
    yield (diff_pair, "diff_pair", "abab_w6_l1_f3_2rows_pmos",
           lambda: diff_pair.diff_pair(layout, 6.0, 1.0, 3, "ABAB", 2, kind="pmos", name="hash_pair_abab"))
    yield mirror, "mirror", "nmos_1_4", lambda: mirror.mirror(layout, (1, 4), 4.0, 1.0, 2, name="hash_mirror_n")
    yield (mirror, "mirror", "pmos_2_2_dummies_2",
           lambda: mirror.mirror(layout, (2, 2), 4.0, 1.0, 2, dummies=2, kind="pmos", name="hash_mirror_p"))
    yield dac, "ctdsm_dac", "DAC1", lambda: dac.ctdsm_dac(layout, "hash_ctdsm_dac1", **dac.DAC1)


def geometry_hash(cell):
    """SHA-256 of the cell's flattened, merged geometry and texts, by layer/datatype."""
    layout = cell.layout()
    by_layer = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        by_layer.setdefault((info.layer, info.datatype), []).append(index)

    records = []
    for (layer_number, datatype), indexes in sorted(by_layer.items()):
        region = db.Region()
        texts = []
        for index in indexes:
            region += db.Region(cell.begin_shapes_rec(index))
            texts += [[text.string, text.x, text.y] for text in db.Texts(cell.begin_shapes_rec(index)).each()]
        polygons = []
        for polygon in region.merged().each():
            hull = [[point.x, point.y] for point in polygon.each_point_hull()]
            holes = sorted([[point.x, point.y] for point in polygon.each_point_hole(hole)]
                           for hole in range(polygon.holes()))
            polygons.append([hull, holes])
        if polygons or texts:
            records.append([layer_number, datatype, sorted(polygons), sorted(texts)])
    text = json.dumps(records, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def main(path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    hashes = {}
    failed = []
    for module, function, case, draw in cases(layout):
        key = f"{module.__name__.rsplit('.', 1)[-1]}.{function}:{case}@{module.VERSION}"
        try:
            drawn = draw()
        except Exception:
            failed.append(key)
            print(f"draw_hashes: {key} raised", file=sys.stderr)
            traceback.print_exc()
            continue
        hashes[key] = geometry_hash(drawn.cell)

    # A partial file could be recorded by mistake, so nothing is written when a case fails.
    if failed:
        print(f"draw_hashes: {len(failed)} case(s) failed: {', '.join(failed)}", file=sys.stderr)
        raise SystemExit(1)
    with open(path, "w") as stream:
        json.dump({"generator": GENERATOR, "hashes": hashes}, stream, indent=2, sort_keys=True)
        stream.write("\n")


main(out)  # noqa: F821 (set by -rd)
