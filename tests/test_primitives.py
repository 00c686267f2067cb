import json
import os
import shutil
import subprocess
import time
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from gabbro.blocks import dac
from gabbro.layout import current_array, devices, diff_pair, guard_ring, mirror, tech
from gabbro.layout.current_array import assign
from gabbro.layout.tech import box

ROOT = Path(__file__).resolve().parent.parent
HASH_SCRIPT = "tests/draw_hashes.py"
RECORDED = ROOT / "tests" / "cases" / "geometry_hashes.json"
FAULTS = ROOT / "tests" / "faults"
HASH_TIMEOUT = 300     # seconds
RING_INNER = db.DBox(0, 0, 5.0, 3.0)     # um


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def cell_names(layout):
    return [cell.name for cell in layout.each_cell()]


# GEOMETRY HASHES

def kit_environment():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    env = dict(os.environ, PDK_ROOT=pdk_root, KLAYOUT_PATH=str(kit))
    return kit, env


def test_geometry_hashes_match_record(tmp_path):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the geometry hashes cannot be checked")
    kit, env = kit_environment()
    if not kit.is_dir():
        pytest.fail(f"the kit's klayout folder {kit} is missing, so the SG13_dev PCells cannot be placed")

    out = tmp_path / "hashes.json"
    command = [klayout, "-zz", "-r", HASH_SCRIPT, "-rd", f"out={out}"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=HASH_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{HASH_SCRIPT} did not finish within {HASH_TIMEOUT} s")
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        pytest.fail(f"{HASH_SCRIPT} exited with {result.returncode} after {elapsed:.1f} s:\n"
                    f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    if not out.is_file():
        pytest.fail(f"{HASH_SCRIPT} exited cleanly but wrote no {out.name}")

    produced = json.loads(out.read_text())["hashes"]
    recorded_file = json.loads(RECORDED.read_text())
    assert "draw_hashes.py" in recorded_file.get("generator", ""), f"{RECORDED.name} does not name its generator"
    recorded = recorded_file["hashes"]
    assert produced, f"{HASH_SCRIPT} produced no hashes"

    problems = []
    for key in sorted(produced.keys() - recorded.keys()):
        problems.append(f"{key} has no recorded hash: record it by running "
                        f"klayout -zz -r {HASH_SCRIPT} -rd out=tests/cases/geometry_hashes.json")
    for key in sorted(produced.keys() & recorded.keys()):
        if produced[key] != recorded[key]:
            primitive = key.split(":", 1)[0]
            problems.append(f"{primitive} geometry changed without a new VERSION ({key})")
    for key in sorted(recorded.keys() - produced.keys()):
        problems.append(f"{key} is recorded but {HASH_SCRIPT} no longer draws it")
    assert not problems, "\n".join(problems)


# BAD PARAMETERS

def mos(**changes):
    args = dict(kind="nmos", w=4.0, l=0.5, fingers=2, strap="parallel")
    args.update(changes)
    return lambda layout: devices.mos(layout, **args)


def ring(**changes):
    args = dict(kind="ptap", inner=RING_INNER, width=0.5)
    args.update(changes)
    return lambda layout: guard_ring.guard_ring(layout, **args)


def array(**changes):
    args = dict(outputs={"vb": 2, "o1": 2, "o2": 4}, rows=2, columns=4, w=3.0, l=2.0, series=3, gate="vb")
    args.update(changes)
    return lambda layout: current_array.current_array(layout, **args)


def steered(**changes):
    args = dict(switches={"o1": ("p1", "n1"), "o2": ("p2", "n2")}, l=3.0)
    args.update(changes)
    return array(**args)


def ctdsm_dac(**changes):
    args = dict(dac.DAC1)
    args.update(changes)
    return lambda layout: dac.ctdsm_dac(layout, "ctdsm_dac1", **args)


def pair(**changes):
    args = dict(w=4.0, l=0.5, fingers=2, pattern="ABBA", rows=1)
    args.update(changes)
    return lambda layout: diff_pair.diff_pair(layout, **args)


def matched_mirror(**changes):
    args = dict(ratio=(1, 4), w=4.0, l=1.0, fingers=2)
    args.update(changes)
    return lambda layout: mirror.mirror(layout, **args)


BAD = {
    "mos_kind": (mos(kind="cmos"), r"\bkind\b"),
    "mos_strap": (mos(strap="cross"), r"\bstrap\b"),
    "mos_fingers_0": (mos(fingers=0), r"\bfingers\b"),
    "mos_fingers_65": (mos(w=65.0, fingers=65), r"\bfingers\b"),
    "mos_pair_3_fingers": (mos(w=3.0, fingers=3, strap="pair"), r"\bfingers\b"),
    "mos_series_1_finger": (mos(w=1.0, fingers=1, strap="series"), r"\bfingers\b"),
    "mos_finger_w_0p14": (mos(w=0.28, fingers=2), r"\bw per finger\b"),
    "mos_finger_w_0p145_single": (mos(w=0.145, fingers=1), r"\bw per finger\b"),
    "mos_finger_w_0p155_off_10nm": (mos(w=0.155, fingers=1), r"\bw per finger\b"),
    "mos_finger_w_0p225_off_10nm": (mos(w=0.45, fingers=2), r"\bw per finger\b"),
    "mos_l_under": (mos(l=0.125), r"\bl\b"),
    "mos_l_over": (mos(l=10.005), r"\bl\b"),
    "mos_w_off_grid": (mos(w=1.002, fingers=1), r"\bw\b"),
    "rppd_w": (lambda layout: devices.rppd(layout, 0.495, 5.0), r"\bw\b"),
    "rppd_l": (lambda layout: devices.rppd(layout, 1.0, 0.495), r"\bl\b"),
    "cmim_w_under": (lambda layout: devices.cmim(layout, 1.135, 5.0), r"\bw\b"),
    "cmim_w_over": (lambda layout: devices.cmim(layout, 75.005, 5.0), r"\bw\b"),
    "cmim_l_under": (lambda layout: devices.cmim(layout, 6.0, 1.135), r"\bl\b"),
    "cmim_l_over": (lambda layout: devices.cmim(layout, 6.0, 75.005), r"\bl\b"),
    "ring_kind": (ring(kind="ntub"), r"\bkind\b"),
    "ring_width": (ring(width=0.355), r"\bwidth\b"),
    "ring_inner_off_grid": (ring(inner=db.DBox(0, 0, 5.002, 3.0)), r"\binner\b"),
    "ring_inner_empty": (ring(inner=db.DBox()), r"\binner\b"),
    "ring_inner_flat": (ring(inner=db.DBox(0, 0, 5.0, 0)), r"\binner\b"),
    "ring_inner_database_units": (ring(inner=box(0, 0, 5000, 3000)), r"\binner must be a non-empty db.DBox in um\b"),
    "ring_well_fill_ptap": (ring(well_fill=True), r"\bwell_fill\b"),
    "array_odd_segments": (array(outputs={"vb": 3, "o1": 1, "o2": 4}), r"\bsegments of vb\b"),
    "array_short_of_grid": (array(outputs={"vb": 2, "o1": 2}), r"\bsegments \(4\) must fill the grid\b"),
    "array_over_grid": (array(outputs={"vb": 4, "o1": 2, "o2": 4}), r"\bsegments \(10\) must fill the grid\b"),
    "array_empty_output": (array(outputs={"vb": 2, "": 2, "o2": 4}), r"\boutput net name\b"),
    "array_dummy_output": (array(outputs={"vb": 2, "dummy": 2, "o2": 4}), r"\boutput net name\b"),
    "array_dummy_rows_0": (array(dummy_rows=0), r"\bdummy_rows\b"),
    "array_dummy_columns_0": (array(dummy_columns=0), r"\bdummy_columns\b"),
    "array_dummy_gate": (array(gate="dummy"), r"\bgate\b"),
    "array_pitch_off_grid": (array(pitch=0.502), r"\bpitch\b"),
    "array_switch_w_under": (steered(switch_w=0.145), r"\bswitch_w must be at least 0.15 um\b"),
    "array_switch_w_off_10nm": (steered(switch_w=0.155), r"\bswitch_w under 0.3 um\b"),
    "array_switch_l_under": (steered(switch_l=0.125), r"\bswitch_l must be from 0.13\b"),
    "array_switch_l_over": (steered(switch_l=10.005), r"\bswitch_l must be from 0.13 to 10.0 um\b"),
    "array_steered_l_short": (steered(l=2.255), r"\bl must be at least 2.257 um\b"),
    "array_switch_l_under_pitch": (steered(pitch=0.6, switch_l=0.215),
                                   r"\bswitch_l must be at least 0.220 um for a channel pitch of 0.6 um\b"),
    "array_keep_alive_w_under": (steered(keep_alive_w=0.145), r"\bkeep_alive_w must be at least 0.15 um\b"),
    "array_keep_alive_w_off_10nm": (steered(keep_alive_w=0.155), r"\bkeep_alive_w under 0.3 um\b"),
    "array_keep_alive_l_under": (steered(keep_alive_l=0.125), r"\bkeep_alive_l must be from 0.13\b"),
    "array_keep_alive_l_over": (steered(keep_alive_l=10.005), r"\bkeep_alive_l must be from 0.13 to 10.0 um\b"),
    "array_cascode_gate_output": (steered(cascode_gate="o1"), r"\bcascode_gate\b"),
    "array_cascode_gate_array_gate": (steered(cascode_gate="vb"), r"\bcascode_gate\b"),
    "array_cascode_gate_switch_output": (steered(cascode_gate="outp"), r"\bcascode_gate\b"),
    "array_cascode_gate_empty": (steered(cascode_gate=""), r"\bcascode_gate\b"),
    "array_cascode_gate_dummy": (steered(cascode_gate="dummy"), r"\bcascode_gate\b"),
    "array_cascode_gate_switch_gate": (steered(cascode_gate="p1"), r"\bswitches: the gates of o1\b"),
    "array_switches_not_mapping": (steered(switches=["o1"]), r"\bswitches\b"),
    "array_switches_on_gate": (steered(switches={"vb": ("p1", "n1")}), r"\bswitches: 'vb'"),
    "array_switches_unknown_net": (steered(switches={"o3": ("p1", "n1")}), r"\bswitches: 'o3'"),
    "array_switch_gate_taken": (steered(switches={"o1": ("o2", "n1")}), r"\bswitches: the gates of o1\b"),
    "array_switch_gate_shared": (steered(switches={"o1": ("p1", "n1"), "o2": ("p1", "n2")}),
                                 r"\bswitches: the gates of o2\b"),
    "array_switch_outputs_taken": (steered(switch_outputs=("o1", "outn")), r"\bswitch_outputs\b"),
    "array_switch_outputs_one": (steered(switch_outputs=("outp",)), r"\bswitch_outputs\b"),
    "dac_units_0": (ctdsm_dac(units=0), r"\bunits\b"),
    "dac_unit_current_low": (ctdsm_dac(unit_current=0.99e-7), r"\bunit_current\b"),
    "dac_unit_current_high": (ctdsm_dac(unit_current=1.01e-3), r"\bunit_current\b"),
    "dac_switch_w_under": (ctdsm_dac(switch_w=0.145), r"\bswitch_w\b"),
    "dac_keep_alive_w_under": (ctdsm_dac(keep_alive_w=0.145), r"\bkeep_alive_w must be at least 0.15 um\b"),
    "dac_keep_alive_w_off_10nm": (ctdsm_dac(keep_alive_w=0.155), r"\bkeep_alive_w under 0.3 um\b"),
    "dac_keep_alive_l_under": (ctdsm_dac(keep_alive_l=0.125), r"\bkeep_alive_l must be from 0.13\b"),
    "dac_keep_alive_l_over": (ctdsm_dac(keep_alive_l=10.005), r"\bkeep_alive_l must be from 0.13 to 10.0 um\b"),
    "dac_driver_wp_under": (ctdsm_dac(driver_wp=0.145), r"\bdriver_wp must be at least 0.15 um\b"),
    "dac_driver_wp_off_10nm": (ctdsm_dac(driver_wp=0.155), r"\bdriver_wp under 0.3 um\b"),
    "dac_driver_wn_under": (ctdsm_dac(driver_wn=0.145), r"\bdriver_wn must be at least 0.15 um\b"),
    "dac_driver_l_under": (ctdsm_dac(driver_l=0.125), r"\bdriver_l must be from 0.13\b"),
    "dac_driver_l_over": (ctdsm_dac(driver_l=10.005), r"\bdriver_l must be from 0.13 to 10.0 um\b"),
    "pair_pattern": (pair(pattern="AABB"), r"\bpattern must be one of\b"),
    "pair_abab_one_row": (pair(pattern="ABAB", rows=1), r"\bpattern ABAB is not common-centroid for rows = 1\b"),
    "pair_abab_three_rows": (pair(pattern="ABAB", rows=3), r"\bpattern ABAB is not common-centroid for rows = 3\b"),
    "pair_rows_0": (pair(rows=0), r"\brows must be an integer from 1 to 8\b"),
    "pair_rows_9": (pair(rows=9), r"\brows must be an integer from 1 to 8\b"),
    "pair_kind": (pair(kind="cmos"), r"\bkind\b"),
    "pair_w_off_grid": (pair(w=4.002), r"\bw = 4.002 um is off the 5 nm grid\b"),
    "pair_finger_off_grid": (pair(w=4.0, fingers=3), r"\bw / fingers = 1.33333 um is off the 5 nm grid\b"),
    "pair_finger_w_under": (pair(w=0.28, fingers=2), r"\bw per finger must be at least 0.15 um\b"),
    "pair_finger_w_off_10nm": (pair(w=0.155, fingers=1), r"\bw per finger under 0.3 um\b"),
    "pair_l_under": (pair(l=0.125), r"\bl must be from 0.13\b"),
    "pair_l_off_grid": (pair(l=0.502), r"\bl = 0.502 um is off the 5 nm grid\b"),
    "pair_fingers_0": (pair(fingers=0), r"\bfingers must be an integer from 1 to 64\b"),
    "pair_dummies_0": (pair(dummies=0), r"\bdummies must be an integer from 1 to 4\b"),
    "pair_dummies_5": (pair(dummies=5), r"\bdummies must be an integer from 1 to 4\b"),
    "pair_pitch_under": (pair(pitch=0.605), r"\bpitch: 0.605 um is under the minimum of 0.61 um for a width of 0.4 um\b"),
    "pair_width_under": (pair(width=0.19), r"\bwidth: 0.19 um is under the Metal2/Metal3 minimum width\b"),
    "mirror_pitch_under": (matched_mirror(pitch=0.5), r"\bpitch: 0.5 um is under the minimum of 0.61 um\b"),
    "mirror_both_odd": (matched_mirror(ratio=(1, 3)), r"\bratio 1:3 does not fit a common-centroid row\b"),
    "mirror_both_odd_other": (matched_mirror(ratio=(3, 1)), r"\bratio 3:1 does not fit a common-centroid row\b"),
    "mirror_ratio_zero": (matched_mirror(ratio=(0, 4)), r"\bratio must be two positive unit counts\b"),
    "mirror_ratio_one_number": (matched_mirror(ratio=4), r"\bratio must be two positive unit counts\b"),
    "mirror_ratio_three": (matched_mirror(ratio=(1, 2, 2)), r"\bratio must be two positive unit counts\b"),
    "mirror_ratio_over_row": (matched_mirror(ratio=(2, 31)), r"\bratio 2:31 needs 33 units, over the 32\b"),
    "mirror_kind": (matched_mirror(kind="ntap"), r"\bkind\b"),
    "mirror_w_off_grid": (matched_mirror(w=4.002), r"\bw = 4.002 um is off the 5 nm grid\b"),
    "mirror_finger_w_under": (matched_mirror(w=0.14, fingers=1), r"\bw per finger must be at least 0.15 um\b"),
    "mirror_l_over": (matched_mirror(l=10.005), r"\bl must be from 0.13 to 10.0 um\b"),
    "mirror_dummies_0": (matched_mirror(dummies=0), r"\bdummies must be an integer from 1 to 4\b"),
}


@pytest.mark.parametrize("call, pattern", list(BAD.values()), ids=list(BAD))
def test_bad_parameter_is_refused(call, pattern):
    layout = new_layout()
    with pytest.raises(ValueError, match=pattern):
        call(layout)
    assert [c for c in layout.each_cell()] == []


def test_array_takes_no_kind():
    layout = new_layout()
    with pytest.raises(TypeError, match=r"\bkind\b"):
        array(kind="nmos")(layout)
    assert cell_names(layout) == []


# A name that the layout holds is refused before any cell is made, so these
# run without the kit.
TAKEN = {
    "ring": ("taken", lambda layout: guard_ring.guard_ring(layout, "ptap", RING_INNER, 0.5, name="taken")),
    "mos": ("taken", mos(name="taken")),
    "rppd": ("taken", lambda layout: devices.rppd(layout, 1.0, 5.0, name="taken")),
    "cmim": ("taken", lambda layout: devices.cmim(layout, 6.0, 5.0, name="taken")),
    "array": ("current_array", array()),
    "array_part": ("taken_keep_alive", array(name="taken")),
    "dac_part": ("ctdsm_dac1_well", ctdsm_dac()),
    "pair": ("diff_pair", pair()),
    "pair_part": ("taken_ring", pair(name="taken")),
    "mirror": ("mirror", matched_mirror()),
    "mirror_part": ("taken_unit", matched_mirror(name="taken")),
}


@pytest.mark.parametrize("taken, call", list(TAKEN.values()), ids=list(TAKEN))
def test_name_in_use_is_refused(taken, call):
    layout = new_layout()
    layout.create_cell(taken)
    with pytest.raises(ValueError, match=rf"\bname '{taken}' is already a cell of the layout"):
        call(layout)
    assert cell_names(layout) == [taken]


# JUST INSIDE THE LIMITS

@pytest.mark.parametrize("kind, w, l, fingers, strap", [
    ("nmos", 0.15, 0.13, 1, "parallel"),
    ("pmos", 0.15, 10.0, 1, "tied"),
    ("nmos", 9.6, 0.5, 64, "parallel"),
    ("nmos", 0.16, 0.5, 1, "parallel"),
    ("nmos", 0.305, 0.5, 1, "parallel"),
    ("nmos", 0.6, 0.5, 2, "pair"),
    ("pmos", 0.3, 0.5, 2, "series"),
    ("nmos", 0.15, 0.13, 1, "split"),
    ("nmos", 9.6, 0.3, 64, "split"),
], ids=["min_w_min_l", "max_l", "max_fingers", "finger_w_10nm", "finger_w_0p3_on_5nm", "pair_2", "series_2",
        "split_1", "split_64"])
def test_mos_limits_pass_check(kind, w, l, fingers, strap):
    devices.check_mos(kind, w, l, fingers, strap)


# Past the checks the primitive places a kit PCell, which plain Python does not
# have, so a RuntimeError naming SG13_dev shows that the checks let the call through.
INSIDE = {
    "rppd_min": lambda layout: devices.rppd(layout, 0.5, 0.5),
    "cmim_min": lambda layout: devices.cmim(layout, 1.14, 1.14),
    "cmim_max": lambda layout: devices.cmim(layout, 75.0, 75.0),
    "array_least": lambda layout: current_array.current_array(layout, {"o1": 2}, 1, 2, 0.15, 0.13, 2,
                                                              dummy_rows=1, dummy_columns=1),
    "array_steered_least_l": steered(l=2.26),
    "array_switch_least": steered(switch_w=0.15, switch_l=0.13),
    "array_switch_l_max": steered(l=10.0, series=5, switch_l=10.0),
    "array_switch_l_at_pitch": steered(pitch=0.6, switch_l=0.22),
    "array_keep_alive_least": steered(keep_alive_w=0.15, keep_alive_l=0.13),
    "array_keep_alive_l_max": steered(keep_alive_l=10.0),
    "dac_units_1_current_min": ctdsm_dac(units=1, unit_current=1e-7, rows=2, columns=2),
    "dac_drivers_least": ctdsm_dac(driver_wp=0.15, driver_wn=0.15, driver_l=0.13),
    "dac_driver_l_max": ctdsm_dac(driver_l=10.0),
    "dac_keep_alive_least_w_max_l": ctdsm_dac(keep_alive_w=0.15, keep_alive_l=10.0),
    "dac_current_max": ctdsm_dac(unit_current=1e-3),
    "pair_abab_two_rows": pair(pattern="ABAB", rows=2),
    "pair_abba_eight_rows": pair(rows=8),
    "pair_least": pair(w=0.15, l=0.13, fingers=1, dummies=1),
    "pair_dummies_4": pair(dummies=4),
    "pair_pmos": pair(kind="pmos"),
    "pair_least_pitch": pair(pitch=0.61),
    "pair_least_width": pair(width=0.2, pitch=0.5),
    "mirror_odd_input": matched_mirror(ratio=(1, 4)),
    "mirror_odd_output": matched_mirror(ratio=(2, 3)),
    "mirror_full_row": matched_mirror(ratio=(2, 30)),
    "mirror_l_max": matched_mirror(l=10.0),
}


@pytest.mark.parametrize("call", list(INSIDE.values()), ids=list(INSIDE))
def test_limits_pass_check(call):
    layout = new_layout()
    with pytest.raises(RuntimeError, match="SG13_dev"):
        call(layout)
    assert [c for c in layout.each_cell()] == []


def test_ring_least_width_draws():
    layout = new_layout()
    drawn = guard_ring.guard_ring(layout, "ntap", RING_INNER, 0.36, name="least")
    assert cell_names(layout) == ["least"]
    assert drawn.inner == box(0, 0, 5000, 3000)
    assert drawn.outer == box(-360, -360, 5360, 3360)


# TAPS AND SPINES

def test_tap_strip_takes_um():
    layout = new_layout()
    cell = layout.create_cell("top")
    strip = guard_ring.tap_strip(cell, "ptap", db.DBox(0, 0, 5.0, 0.5))
    assert strip == box(0, 0, 5000, 500)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tech.METAL1)))
    assert metal.bbox() == strip


@pytest.mark.parametrize("strip, end_margin, pattern", [
    (db.DBox(0, 0, 5.002, 0.5), 0.0, r"\bstrip\b"),
    (db.DBox(0, 0, 5.0, 0.5), 0.112, r"\bend_margin\b"),
])
def test_tap_strip_refuses_off_grid(strip, end_margin, pattern):
    layout = new_layout()
    cell = layout.create_cell("top")
    with pytest.raises(ValueError, match=pattern):
        guard_ring.tap_strip(cell, "ptap", strip, end_margin)
    assert cell.is_empty()


TRUNKS = [box(0, 0, 1000, 200), box(0, 1000, 1000, 1200)]


def test_join_trunks_takes_um():
    layout = new_layout()
    cell = layout.create_cell("top")
    reach = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP
    spine = current_array.join_trunks(cell, TRUNKS, 2.0, extra_y=[2.5])
    assert spine == box(2000 - tech.MN_WIDTH // 2, 100 - reach, 2000 + tech.MN_WIDTH // 2, 2500 + reach)
    spine = current_array.join_trunks(cell, TRUNKS, -1.5)
    assert spine == box(-1500 - tech.MN_WIDTH // 2, 100 - reach, -1500 + tech.MN_WIDTH // 2, 1100 + reach)


@pytest.mark.parametrize("trunks, x, extra_y, pattern", [
    (TRUNKS, 2.002, (), r"\bx = 2.002 um is off the 5 nm grid\b"),
    (TRUNKS, 2.0, (2.502,), r"\bextra_y = 2.502 um is off the 5 nm grid\b"),
    (TRUNKS, 0.5, (), r"\bspine x = 0.5 um lies inside trunk\b"),
    ([], 2.0, (), r"\btrunks\b"),
])
def test_join_trunks_refuses(trunks, x, extra_y, pattern):
    layout = new_layout()
    cell = layout.create_cell("top")
    with pytest.raises(ValueError, match=pattern):
        current_array.join_trunks(cell, trunks, x, extra_y)


# COMMON-CENTROID ASSIGNMENT

GRIDS = [
    ({"a": 2, "b": 2}, 2, 2),
    ({"vb": 2, "o1": 2, "o2": 4}, 2, 4),
    ({"a": 2}, 1, 2),
    ({"a": 4, "b": 2}, 3, 2),
    ({"a": 8, "b": 4, "c": 2, "d": 2}, 4, 4),
    ({"a": 2, "b": 6, "c": 12}, 5, 4),
    (dac.unit_outputs(8, 2), 6, 3),
    (dac.unit_outputs(8, 2), 3, 6),
    ({"a": 10, "b": 2, "c": 6, "d": 2, "e": 4, "f": 6}, 6, 5),
]


def cells_of(grid, net):
    return [(r, c) for r, row in enumerate(grid) for c, value in enumerate(row) if value == net]


def distance(rows, columns, r, c):
    return (Fraction(2 * r - (rows - 1)) ** 2 + Fraction(2 * c - (columns - 1)) ** 2) / 4


def check_centroids(grid, outputs, rows, columns):
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    for net in outputs:
        cells = cells_of(grid, net)
        assert len(cells) == outputs[net], f"{net} holds {len(cells)} cells, not {outputs[net]}"
        mean = (Fraction(sum(r for r, _ in cells), len(cells)), Fraction(sum(c for _, c in cells), len(cells)))
        assert mean == centre, f"{net} centroid {mean} is not the grid centre {centre}"


@pytest.mark.parametrize("outputs, rows, columns", GRIDS, ids=lambda value: repr(value).replace(" ", ""))
def test_assign_common_centroid(outputs, rows, columns):
    grid = assign(outputs, rows, columns)
    assert len(grid) == rows and all(len(row) == columns for row in grid)
    assert all(value in outputs for row in grid for value in row), "a cell is left unassigned"
    check_centroids(grid, outputs, rows, columns)

    # Priority: every cell of an earlier net is at least as near the centre as any cell of a later one.
    nets = list(outputs)
    for index, net in enumerate(nets):
        farthest = max(distance(rows, columns, r, c) for r, c in cells_of(grid, net))
        for later in nets[index + 1:]:
            nearest = min(distance(rows, columns, r, c) for r, c in cells_of(grid, later))
            assert farthest <= nearest, f"{later} sits nearer the centre than {net}"


@pytest.mark.parametrize("outputs, rows, columns", GRIDS, ids=lambda value: repr(value).replace(" ", ""))
def test_assign_first_net_takes_centre_pairs(outputs, rows, columns):
    grid = assign(outputs, rows, columns)
    first = next(iter(outputs))
    everywhere = sorted(distance(rows, columns, r, c) for r in range(rows) for c in range(columns))
    taken = sorted(distance(rows, columns, r, c) for r, c in cells_of(grid, first))
    assert taken == everywhere[:outputs[first]]


@pytest.mark.parametrize("outputs, rows, columns", [
    ({"a": 2, "b": 6}, 2, 4),
    ({"a": 2, "b": 4, "c": 10}, 4, 4),
    ({"a": 12, "b": 2, "c": 4}, 3, 6),
])
def test_assign_unequal_counts_either_order(outputs, rows, columns):
    reversed_outputs = dict(reversed(list(outputs.items())))
    forward = assign(outputs, rows, columns)
    backward = assign(reversed_outputs, rows, columns)
    check_centroids(forward, outputs, rows, columns)
    check_centroids(backward, reversed_outputs, rows, columns)
    counts = Counter(value for row in forward for value in row)
    assert counts == Counter(value for row in backward for value in row)
    assert counts == Counter(outputs)


@pytest.mark.parametrize("outputs, rows, columns, pattern", [
    ({"a": 2}, 0, 2, "rows and columns"),
    ({"a": 2}, 1, -2, "rows and columns"),
    ({"a": 2}, 1.0, 2, "rows and columns"),
    ({}, 1, 2, "outputs"),
    ({"a": 1, "b": 1}, 1, 2, "segments of a"),
    ({"a": 0, "b": 2}, 1, 2, "segments of a"),
    ({"a": 2.0}, 1, 2, "segments of a"),
    ({"": 2}, 1, 2, "output net name"),
    ({"dummy": 2}, 1, 2, "output net name"),
    ({"a": 2, "b": 2}, 2, 3, "must fill the grid"),
    ({"a": 4, "b": 4}, 3, 3, "must fill the grid"),
])
def test_assign_refuses(outputs, rows, columns, pattern):
    with pytest.raises(ValueError, match=pattern):
        assign(outputs, rows, columns)


# TECH HELPERS

@pytest.mark.parametrize("value", [0.001, 0.0025, 0.002, 0.1234, 1.0001, 0.502, -0.003])
def test_um_refuses_off_grid(value):
    with pytest.raises(ValueError, match="grid"):
        tech.um(value)


@pytest.mark.parametrize("value, units", [(0.0, 0), (0.005, 5), (0.13, 130), (0.36, 360), (1.14, 1140),
                                          (75.0, 75000), (-0.005, -5), (17.325, 17325)])
def test_um_on_grid(value, units):
    assert tech.um(value) == units
    assert isinstance(tech.um(value), int)


@pytest.mark.parametrize("size, space", [(tech.CNT_SIZE, tech.CNT_SPACE), (tech.VIA_SIZE, tech.VIA_SPACE)])
def test_contact_row_fits(size, space):
    for start in range(-60, 65, 5):
        for span in range(0, 3005, 5):
            stop = start + span
            centres = tech.contact_row(start, stop, size, space)
            count = len(centres)
            where = f"contact_row({start}, {stop}, {size}, {space}) = {centres}"
            assert count * size + max(count - 1, 0) * space <= span, where
            assert (count + 1) * size + count * space > span, f"{where} leaves room for one more"
            for centre in centres:
                assert start <= centre - size // 2 and centre + size // 2 <= stop, where
                assert centre % tech.GRID == 0, where
            for left, right in zip(centres, centres[1:]):
                assert right - left - size >= space, where


def test_um_box_and_microns():
    assert tech.um_box(db.DBox(-0.005, 0.13, 17.325, 75.0)) == box(-5, 130, 17325, 75000)
    with pytest.raises(ValueError, match=r"\binner = 0.502 um\b"):
        tech.um_box(db.DBox(0, 0, 0.502, 1.0), "inner")
    for units in (-1005, 0, 5, 130, 17325, 1234565):
        assert tech.um(tech.microns(units)) == units


def test_check_new_names():
    layout = new_layout()
    layout.create_cell("taken")
    tech.check_new_names(layout)
    tech.check_new_names(layout, "free", "other")
    with pytest.raises(ValueError, match=r"\bname 'taken' is already a cell of the layout"):
        tech.check_new_names(layout, "free", "taken")
    assert cell_names(layout) == ["taken"]


def test_kit_cell_without_the_library():
    assert db.Library.library_by_name("SG13_dev") is None, "plain Python has the SG13_dev library registered"
    layout = new_layout()
    with pytest.raises(RuntimeError, match=r"\bSG13_dev library is not registered\b"):
        tech.kit_cell(layout, "nmos", {"w": "1u", "l": "0.13u", "ng": 1})
    assert cell_names(layout) == []


def test_contact_row_empty_span():
    assert tech.contact_row(100, 100) == []
    assert tech.contact_row(100, 100 + tech.CNT_SIZE - 5) == []
    assert tech.contact_row(500, 100) == []


# PLANTED FAULTS

def test_fault_patches_apply():
    patches = sorted(FAULTS.glob("*.patch"))
    assert patches, f"no fault patch in {FAULTS}"
    git = shutil.which("git")
    if git is None:
        pytest.fail("git is not on PATH, so the fault patches cannot be checked")
    problems = []
    for patch in patches:
        first = patch.read_text().splitlines()[:1]
        if not first or not first[0].startswith("Deliberate test bug"):
            problems.append(f"{patch.name} does not begin with 'Deliberate test bug'")
        result = subprocess.run([git, "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            problems.append(f"{patch.name} does not apply: {result.stderr.strip()}")
    assert not problems, "\n".join(problems)


# A net that changes track in a channel has trunks that stop inside it, and
# only the one that reaches the net's exit end may be a pin, because callers
# run every pin trunk out to a spine past that end.
def drawn_json(script, out):
    """The JSON that a drawing script under klayout -zz writes to out; a script that does not run fails the test."""
    kit, env = kit_environment()
    try:
        result = subprocess.run(["klayout", "-zz", "-r", script, "-rd", f"out={out}"], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=HASH_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"{script} did not run: {error}")
    if result.returncode != 0 or not out.is_file():
        pytest.fail(f"{script} exited with {result.returncode}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return json.loads(out.read_text())


def test_array_pin_trunks_reach_their_exit_end(tmp_path):
    arrays = drawn_json("tests/draw_array_pins.py", tmp_path / "pins.json")
    assert set(arrays) == {"steered", "dac1"}
    for name, array in arrays.items():
        assert array["pins"], f"{name} has no Metal3 pins"
        for net, trunks in array["pins"].items():
            if net == "vss":
                continue
            assert trunks, f"{name}: {net} has no Metal3 pin"
            for left, right in trunks:
                assert left <= array["x_left"] or right >= array["x_right"], (
                    f"{name}: a pin trunk of {net} spans {left} to {right}, inside {array['x_left']} to {array['x_right']}")


# MATCHED PRIMITIVES

@pytest.mark.parametrize("pattern, rows, expected", [
    ("ABBA", 1, ["ABBA"]),
    ("ABBA", 3, ["ABBA", "BAAB", "ABBA"]),
    ("ABAB", 2, ["ABAB", "BABA"]),
    ("ABAB", 4, ["ABAB", "BABA", "ABAB", "BABA"]),
])
def test_pair_rows(pattern, rows, expected):
    assert diff_pair.layout_rows(pattern, rows) == expected


@pytest.mark.parametrize("ratio, expected", [
    ((1, 4), "BBABB"),
    ((4, 1), "AABAA"),
    ((2, 2), "ABBA"),
    ((1, 2), "BAB"),
    ((2, 4), "BABBAB"),
    ((4, 2), "ABAABA"),
    ((4, 4), "ABABBABA"),
    ((1, 8), "BBBBABBBB"),
])
def test_interdigitate(ratio, expected):
    assert mirror.interdigitate(ratio) == expected


@pytest.mark.parametrize("ratio", [(a, b) for a in range(1, 9) for b in range(1, 9) if not (a % 2 and b % 2)])
def test_interdigitate_is_common_centroid(ratio):
    row = mirror.interdigitate(ratio)
    assert row == row[::-1]
    assert (row.count("A"), row.count("B")) == ratio
    middle = (len(row) - 1) / 2
    for letter in "AB":
        places = [i for i, x in enumerate(row) if x == letter]
        assert sum(places) / len(places) == pytest.approx(middle)


# The drawn units, read back from the source rails that each primitive
# records, must put both sides' centroids on the same point.
def test_matched_units_share_their_centroid(tmp_path):
    drawn = drawn_json("tests/draw_matched.py", tmp_path / "matched.json")
    assert len(drawn) == 8
    for case, found in drawn.items():
        units = found["units"]
        assert set(units) == {"A", "B"}, f"{case}: units {sorted(units)}"
        letters = "".join(found["rows"])
        assert [len(units["A"]), len(units["B"])] == [letters.count("A"), letters.count("B")], case
        centres = {}
        for letter, points in units.items():
            centres[letter] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        assert centres["A"] == pytest.approx(centres["B"], abs=1.0), f"{case}: centroids {centres}"
        expected = {"ga", "gb", "da", "db", "s", "vss"} if case.startswith("pair") else {"in", "out"}
        if case.endswith("pmos"):
            expected = expected - {"vss"} | {"vdd"}
        assert expected <= set(found["pins"]), f"{case}: pins {found['pins']}"
