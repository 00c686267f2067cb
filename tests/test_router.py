import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from gabbro.layout import router
from gabbro.layout.router import channel_height, draw_channel, plan_channel

CASES = Path(__file__).parent / "cases" / "channels"
CASE_KEYS = ("x_left", "x_right", "top", "bottom", "exits")

# RULES AS CHECKED
GRID = 5
WIDTH = 200
SPACE = 210
AREA = 144000
VIA = 190
VIA_SPACE = 220
VIA_SIDE = 5
VIA_END = 50


@dataclass
class Case:
    name: str
    x_left: int
    x_right: int
    top: list
    bottom: list
    exits: dict
    tracks: int | None
    error: str | None


def load_case(path):
    path = Path(path)
    data = json.loads(path.read_text())
    for key in CASE_KEYS:
        if key not in data:
            raise ValueError(f"{path.name}: missing key {key!r}")
    if ("tracks" in data) == ("error" in data):
        raise ValueError(f"{path.name}: needs exactly one of 'tracks' and 'error'")
    return Case(
        name=path.stem,
        x_left=data["x_left"],
        x_right=data["x_right"],
        top=[(x, net) for x, net in data["top"]],
        bottom=[(x, net) for x, net in data["bottom"]],
        exits=dict(data["exits"]),
        tracks=data.get("tracks"),
        error=data.get("error"),
    )


ALL_CASES = [load_case(path) for path in sorted(CASES.glob("*.json"))]
ROUTED = [case for case in ALL_CASES if case.error is None]
FAILING = [case for case in ALL_CASES if case.error is not None]


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("channel")


def route(case, y_bottom=0, extra=0):
    plan = plan_channel(case.top, case.bottom, case.x_left, case.x_right, exits=case.exits)
    layout, cell = new_cell()
    y_top = y_bottom + channel_height(plan) + extra
    trunks = draw_channel(cell, plan, y_bottom, y_top)
    return plan, layout, cell, trunks, y_top


# GEOMETRY HELPERS

def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def boxes(cell, layer):
    layout = cell.layout()
    return [shape.box for shape in cell.shapes(layout.layer(*layer)).each()]


def covers(polygon, box):
    return (db.Region(box) - db.Region(polygon)).is_empty()


def covered(metal, box):
    return (db.Region(box) - metal).is_empty()


def points(polygons):
    for polygon in polygons:
        yield from polygon.each_point_hull()
        for hole in range(polygon.holes()):
            yield from polygon.each_point_hole(hole)


def density(case):
    spans = {}
    for x, net in case.top + case.bottom:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for net, side in case.exits.items():
        lo, hi = spans.get(net, (case.x_right, case.x_left))
        if side in ("left", "both"):
            lo = case.x_left
        if side in ("right", "both"):
            hi = case.x_right
        spans[net] = (lo, hi)
    edges = sorted({x for span in spans.values() for x in span})
    return max(sum(lo <= x <= hi for lo, hi in spans.values()) for x in edges)


def column_pairs(case, width=WIDTH):
    for x_top, upper in case.top:
        for x_bottom, lower in case.bottom:
            if upper != lower and abs(x_top - x_bottom) < width + SPACE:
                yield upper, lower


def longest_chain(case):
    below = {}
    for upper, lower in column_pairs(case):
        below.setdefault(upper, set()).add(lower)

    def depth(net):
        return 1 + max((depth(child) for child in below.get(net, ())), default=0)

    nets = {net for _, net in case.top + case.bottom}
    return max(depth(net) for net in nets)


def components(cell, metal2, metal3, vias):
    polygons2 = list(metal2.each())
    polygons3 = list(metal3.each())
    parent = list(range(len(polygons2) + len(polygons3)))

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for via in vias:
        centre = via.center()
        lower = [index for index, polygon in enumerate(polygons2) if polygon.inside(centre)]
        upper = [index for index, polygon in enumerate(polygons3) if polygon.inside(centre)]
        assert len(lower) == 1 and len(upper) == 1, f"via at {via} does not join Metal2 to Metal3"
        parent[find(lower[0])] = find(len(polygons2) + upper[0])
    return polygons2, polygons3, find


# LAYOUT CHECKS

def check_channel(case, plan, cell, trunks, y_bottom, y_top):
    metal2 = region(cell, router.METAL2)
    metal3 = region(cell, router.METAL3)
    vias = boxes(cell, router.VIA2)
    nets = {net for _, net in case.top + case.bottom} | set(case.exits)
    assert set(trunks) == nets
    assert set(plan.tracks) == nets

    # Track count and bounds
    assert plan.track_count == case.tracks
    assert plan.track_count >= density(case)
    assert plan.track_count >= longest_chain(case)
    assert y_top - y_bottom >= channel_height(plan)

    # Connectivity
    polygons2, polygons3, find = components(cell, metal2, metal3, vias)
    owners = {}
    for x, net in case.top:
        pin = db.Box(x - WIDTH // 2, y_top - GRID, x + WIDTH // 2, y_top)
        hits = [index for index, polygon in enumerate(polygons2) if covers(polygon, pin)]
        assert len(hits) == 1, f"top pin {net} at x={x} has no branch at the edge"
        owners.setdefault(find(hits[0]), set()).add(net)
    for x, net in case.bottom:
        pin = db.Box(x - WIDTH // 2, y_bottom, x + WIDTH // 2, y_bottom + GRID)
        hits = [index for index, polygon in enumerate(polygons2) if covers(polygon, pin)]
        assert len(hits) == 1, f"bottom pin {net} at x={x} has no branch at the edge"
        owners.setdefault(find(hits[0]), set()).add(net)
    for net, trunk in trunks.items():
        hits = [index for index, polygon in enumerate(polygons3) if covers(polygon, trunk)]
        assert len(hits) == 1, f"trunk of {net} is not drawn"
        owners.setdefault(find(len(polygons2) + hits[0]), set()).add(net)
    roots = {find(index) for index in range(len(polygons2) + len(polygons3))}
    assert roots == set(owners), "floating metal in the channel"
    for root, names in owners.items():
        assert len(names) == 1, f"nets {sorted(names)} are shorted"
    assert len(owners) == len(nets), "a net is split into pieces"

    # Channel edges and exits
    assert metal2.bbox().top <= y_top and metal2.bbox().bottom >= y_bottom
    assert metal3.bbox().top <= y_top - SPACE and metal3.bbox().bottom >= y_bottom + SPACE
    for net, side in case.exits.items():
        if side in ("left", "both"):
            assert trunks[net].left <= case.x_left
        if side in ("right", "both"):
            assert trunks[net].right >= case.x_right

    # Width, spacing and area
    for metal in (metal2, metal3):
        assert metal.width_check(WIDTH).is_empty()
        assert metal.space_check(SPACE).is_empty()
        for polygon in metal.each():
            assert polygon.area() >= AREA, f"polygon {polygon} is under the minimum area"
    rows = db.Region()
    for x, _ in case.top:
        rows.insert(db.Box(x - WIDTH // 2, y_top, x + WIDTH // 2, y_top + 1000))
    for x, _ in case.bottom:
        rows.insert(db.Box(x - WIDTH // 2, y_bottom - 1000, x + WIDTH // 2, y_bottom))
    assert (metal2 + rows).merged().space_check(SPACE).is_empty()

    # Vias
    via_region = db.Region()
    for via in vias:
        assert via.width() == VIA and via.height() == VIA
        via_region.insert(via)
        for metal in (metal2, metal3):
            assert covered(metal, via.enlarged(VIA_SIDE, VIA_SIDE))
            assert covered(metal, via.enlarged(VIA_END, VIA_SIDE)) or covered(metal, via.enlarged(VIA_SIDE, VIA_END))
    assert via_region.merged().count() == len(vias)
    assert via_region.space_check(VIA_SPACE).is_empty()

    # Grid
    for point in points(list(metal2.each()) + list(metal3.each()) + [db.Polygon(via) for via in vias]):
        assert point.x % GRID == 0 and point.y % GRID == 0, f"{point} is off the grid"

    # Vertical constraints
    for upper, lower in column_pairs(case):
        assert plan.tracks[upper] < plan.tracks[lower]
        assert trunks[upper].center().y > trunks[lower].center().y


# CASE FILES

def test_case_files():
    assert len(ROUTED) >= 5
    assert len(FAILING) >= 1


@pytest.mark.parametrize("case", ROUTED, ids=[case.name for case in ROUTED])
def test_routed_case(case):
    plan, layout, cell, trunks, y_top = route(case)
    check_channel(case, plan, cell, trunks, 0, y_top)


@pytest.mark.parametrize("case", ROUTED, ids=[case.name for case in ROUTED])
def test_taller_channel_off_origin(case):
    plan, layout, cell, trunks, y_top = route(case, y_bottom=-2345, extra=1500)
    check_channel(case, plan, cell, trunks, -2345, y_top)


@pytest.mark.parametrize("case", FAILING, ids=[case.name for case in FAILING])
def test_failing_case(case):
    layout, cell = new_cell()
    with pytest.raises(ValueError, match=case.error) as caught:
        plan = plan_channel(case.top, case.bottom, case.x_left, case.x_right, exits=case.exits)
        draw_channel(cell, plan, 0, channel_height(plan))
    for _, net in case.top:
        assert repr(net) in str(caught.value)
    assert cell.is_empty()


def test_garbled_case_file(tmp_path):
    data = json.loads((CASES / "two_net_simple.json").read_text())
    del data["bottom"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="bottom"):
        load_case(path)

    data = json.loads((CASES / "two_net_simple.json").read_text())
    del data["tracks"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="tracks"):
        load_case(path)


# ORDER INDEPENDENCE

def renamed(case, names):
    return Case(
        name=case.name,
        x_left=case.x_left,
        x_right=case.x_right,
        top=[(x, names[net]) for x, net in reversed(case.top)],
        bottom=[(x, names[net]) for x, net in reversed(case.bottom)],
        exits={names[net]: side for net, side in reversed(list(case.exits.items()))},
        tracks=case.tracks,
        error=None,
    )


@pytest.mark.parametrize("case", ROUTED, ids=[case.name for case in ROUTED])
def test_reverse_order(case):
    forward = plan_channel(case.top, case.bottom, case.x_left, case.x_right, exits=case.exits)
    nets = sorted(forward.tracks)

    same = renamed(case, {net: net for net in nets})
    backward = plan_channel(same.top, same.bottom, same.x_left, same.x_right, exits=same.exits)
    assert backward.tracks == forward.tracks

    # Reversed names reorder nets with equal left ends, so only the count must hold.
    names = {net: f"n{len(nets) - index:02d}" for index, net in enumerate(nets)}
    reverse = renamed(case, names)
    backward = plan_channel(reverse.top, reverse.bottom, reverse.x_left, reverse.x_right, exits=reverse.exits)
    assert backward.track_count == forward.track_count
    for upper, lower in column_pairs(reverse):
        assert backward.tracks[upper] < backward.tracks[lower]


def test_unequal_intervals_mirrored():
    case = load_case(CASES / "unequal_intervals.json")
    mirror = case.x_left + case.x_right
    top = [(mirror - x, net) for x, net in reversed(case.top)]
    bottom = [(mirror - x, net) for x, net in reversed(case.bottom)]
    forward = plan_channel(case.top, case.bottom, case.x_left, case.x_right)
    backward = plan_channel(top, bottom, case.x_left, case.x_right)
    assert forward.track_count == backward.track_count == case.tracks == density(case)


# BAD PARAMETERS

GOOD = dict(
    top_pins=[(1000, "a"), (2000, "b")],
    bottom_pins=[(1500, "a"), (3000, "b")],
    x_left=0,
    x_right=4000,
)

BAD_PLANS = [
    ("same_x", dict(top_pins=[(1000, "a"), (1000, "b")]), "top_pins"),
    ("close_pins", dict(bottom_pins=[(1500, "a"), (1900, "b")]), "bottom_pins"),
    ("pin_right_of_channel", dict(top_pins=[(1000, "a"), (4500, "b")]), "top_pins"),
    ("pin_left_of_channel", dict(bottom_pins=[(-500, "a"), (3000, "b")]), "bottom_pins"),
    ("one_pin", dict(bottom_pins=[(1500, "a"), (3000, "b"), (3500, "c")]), "bottom_pins"),
    ("empty_net", dict(top_pins=[(1000, "a"), (2000, "b"), (3000, "")]), "top_pins"),
    ("not_a_pair", dict(top_pins=[(1000, "a"), 2000]), "top_pins"),
    ("off_grid_pin", dict(top_pins=[(1002, "a"), (2000, "b")]), "top_pins"),
    ("float_pin", dict(top_pins=[(1000.0, "a"), (2000, "b")]), "top_pins"),
    ("off_grid_left", dict(x_left=-3), "x_left"),
    ("reversed_ends", dict(x_left=4000, x_right=0), "x_right"),
    ("narrow_pitch", dict(pitch=450), "pitch"),
    ("off_grid_pitch", dict(pitch=502), "pitch"),
    ("pitch_for_width", dict(width=300, pitch=500), "pitch"),
    ("narrow_width", dict(width=190), "width"),
    ("odd_width", dict(width=205), "width"),
    ("half_width_off_grid", dict(width=215, pitch=600), "width"),
    ("exit_side", dict(exits={"a": "up"}), "exits"),
    ("exit_no_name", dict(exits={"": "left"}), "exits"),
    ("exit_one_end", dict(exits={"c": "left"}), "exits"),
]


@pytest.mark.parametrize("change, parameter", [bad[1:] for bad in BAD_PLANS], ids=[bad[0] for bad in BAD_PLANS])
def test_bad_plan(change, parameter):
    layout, cell = new_cell()
    with pytest.raises(ValueError, match=parameter):
        plan = plan_channel(**{**GOOD, **change})
        draw_channel(cell, plan, 0, 10000)
    assert cell.is_empty()
    assert layout.layers() == 0


def test_one_pin_with_exit():
    plan = plan_channel(GOOD["top_pins"], GOOD["bottom_pins"] + [(3500, "c")], 0, 4000, exits={"c": "right"})
    assert plan.spans["c"][1] == 4000


@pytest.mark.parametrize(
    "y_bottom, y_top_change, parameter",
    [(0, -GRID, "y_top"), (3, 0, "y_bottom"), (0, 2, "y_top"), (0, "height", "y_top")],
    ids=["too_low", "off_grid_bottom", "off_grid_top", "zero_height"],
)
def test_bad_draw(y_bottom, y_top_change, parameter):
    plan = plan_channel(**GOOD)
    layout, cell = new_cell()
    if y_top_change == "height":
        y_top = y_bottom
    else:
        y_top = channel_height(plan) + y_top_change
    with pytest.raises(ValueError, match=parameter):
        draw_channel(cell, plan, y_bottom, y_top)
    assert cell.is_empty()
    assert layout.layers() == 0


def test_bad_draw_target():
    plan = plan_channel(**GOOD)
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("channel")
    with pytest.raises(ValueError, match="cell"):
        draw_channel(cell, plan, 0, channel_height(plan))
    assert cell.is_empty()
    with pytest.raises(ValueError, match="plan"):
        draw_channel(new_cell()[1], dict(plan.tracks), 0, channel_height(plan))
    with pytest.raises(ValueError, match="plan"):
        channel_height(None)


# OTHER SETTINGS

def test_wide_metal():
    case = load_case(CASES / "vertical_chain.json")
    top = [(x * 2, net) for x, net in case.top]
    bottom = [(x * 2, net) for x, net in case.bottom]
    plan = plan_channel(top, bottom, 0, case.x_right * 2, pitch=600, width=300)
    layout, cell = new_cell()
    trunks = draw_channel(cell, plan, 0, channel_height(plan))
    assert plan.track_count == case.tracks
    for metal in (region(cell, router.METAL2), region(cell, router.METAL3)):
        assert metal.width_check(300).is_empty()
        assert metal.space_check(SPACE).is_empty()
    assert trunks["a"].center().y > trunks["b"].center().y > trunks["c"].center().y > trunks["d"].center().y


def test_empty_channel():
    plan = plan_channel([], [], 0, 1000)
    assert plan.track_count == 0
    assert channel_height(plan) == 0
    layout, cell = new_cell()
    assert draw_channel(cell, plan, 0, 0) == {}
    assert cell.is_empty()


def test_version():
    assert router.VERSION == "0.1.0"
