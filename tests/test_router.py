import json
import random
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from gabbro.layout import router
from gabbro.layout.router import channel_height, draw_channel, plan_channel

CASES = Path(__file__).parent / "cases" / "channels"
CASE_KEYS = ("x_left", "x_right", "top", "bottom", "exits")

# RULES AS CHECKED, IN NM
GRID = 5
WIDTH = 200
SPACE = 210
AREA = 144000
VIA = 190
VIA_SPACE = 220
VIA_SIDE = 5
VIA_END = 50
REACH = VIA // 2 + VIA_END

# RANDOM CHANNELS
RANDOM_SEED = 7
RANDOM_COUNT = 100
RANDOM_COLUMNS = 40
RANDOM_FILL = 0.8          # chance that a pin slot on either edge is used
RANDOM_PITCH = 0.5
RATIO_LIMIT = 1.25
RANDOM_FIGURES = {}        # channel index to (tracks, density, grown), read by conftest's summary


@dataclass
class Case:
    name: str
    x_left: float
    x_right: float
    top: list
    bottom: list
    exits: dict
    grow: bool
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
        grow=data.get("grow", False),
        tracks=data.get("tracks"),
        error=data.get("error"),
    )


ALL_CASES = [load_case(path) for path in sorted(CASES.glob("*.json"))]
ROUTED = [case for case in ALL_CASES if case.error is None]
FAILING = [case for case in ALL_CASES if case.error is not None]


def nm(value):
    return round(value * 1000)


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("channel")


def plan_case(case):
    return plan_channel(case.top, case.bottom, case.x_left, case.x_right, exits=case.exits, grow=case.grow)


def route(case, y_bottom=0.0, extra=0.0):
    plan = plan_case(case)
    layout, cell = new_cell()
    y_top = round(y_bottom + channel_height(plan) + extra, 3)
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
            if upper != lower and abs(nm(x_top) - nm(x_bottom)) < width + SPACE:
                yield (x_top, upper), (x_bottom, lower)


def components(metal2, metal3, vias):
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


def junction_of(plan, net, x, side):
    for junction in plan.junctions:
        if junction.net == net and x in getattr(junction, side):
            return junction
    raise AssertionError(f"{side} pin {net} at x={x} has no junction")


# LAYOUT CHECKS

def check_channel(case, plan, cell, trunks, y_bottom, y_top):
    y_bottom, y_top = nm(y_bottom), nm(y_top)
    metal2 = region(cell, router.METAL2)
    metal3 = region(cell, router.METAL3)
    vias = boxes(cell, router.VIA2)
    nets = {net for _, net in case.top + case.bottom} | set(case.exits)
    assert set(trunks) == nets
    assert set(plan.tracks) == nets

    # Track count and bounds
    assert plan.track_count >= density(case)
    assert y_top - y_bottom >= nm(channel_height(plan))

    # Connectivity
    polygons2, polygons3, find = components(metal2, metal3, vias)
    owners = {}
    for side, pins, edge in (("top", case.top, y_top - GRID), ("bottom", case.bottom, y_bottom)):
        for x, net in pins:
            pin = db.Box(nm(x) - WIDTH // 2, edge, nm(x) + WIDTH // 2, edge + GRID)
            hits = [index for index, polygon in enumerate(polygons2) if covers(polygon, pin)]
            assert len(hits) == 1, f"{side} pin {net} at x={x} has no branch at the edge"
            owners.setdefault(find(hits[0]), set()).add(net)
    for net, shapes in trunks.items():
        for trunk in shapes:
            hits = [index for index, polygon in enumerate(polygons3) if covers(polygon, trunk)]
            assert len(hits) == 1, f"trunk of {net} is not drawn"
            owners.setdefault(find(len(polygons2) + hits[0]), set()).add(net)
    roots = {find(index) for index in range(len(polygons2) + len(polygons3))}
    assert roots == set(owners), "floating metal in the channel"
    for root, names in owners.items():
        assert len(names) == 1, f"nets {sorted(names)} are shorted"
    assert len(owners) == len(nets), "a net is split into pieces"

    # Channel edges, ends and exits
    reach = max(REACH, WIDTH // 2)
    assert metal2.bbox().top <= y_top and metal2.bbox().bottom >= y_bottom
    assert metal3.bbox().top <= y_top - SPACE and metal3.bbox().bottom >= y_bottom + SPACE
    for metal in (metal2, metal3):
        assert metal.bbox().left >= nm(plan.x_left) - reach and metal.bbox().right <= nm(plan.x_right) + reach
    for net, side in case.exits.items():
        if side in ("left", "both"):
            assert min(trunk.left for trunk in trunks[net]) <= nm(plan.x_left)
        if side in ("right", "both"):
            assert max(trunk.right for trunk in trunks[net]) >= nm(plan.x_right)

    # Width, spacing and area
    for metal in (metal2, metal3):
        assert metal.width_check(WIDTH).is_empty()
        assert metal.space_check(SPACE).is_empty()
        for polygon in metal.each():
            assert polygon.area() >= AREA, f"polygon {polygon} is under the minimum area"
    rows = db.Region()
    for x, _ in case.top:
        rows.insert(db.Box(nm(x) - WIDTH // 2, y_top, nm(x) + WIDTH // 2, y_top + 1000))
    for x, _ in case.bottom:
        rows.insert(db.Box(nm(x) - WIDTH // 2, y_bottom - 1000, nm(x) + WIDTH // 2, y_bottom))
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

    # Vertical constraints, column by column
    for (x_top, upper), (x_bottom, lower) in column_pairs(case):
        above = junction_of(plan, upper, x_top, "top")
        below = junction_of(plan, lower, x_bottom, "bottom")
        assert max(above.tracks) < min(below.tracks), f"{upper} at x={x_top} is not above {lower} at x={x_bottom}"


# CASE FILES

def test_case_files():
    assert len(ROUTED) >= 5
    assert len(FAILING) >= 1


@pytest.mark.parametrize("case", ROUTED, ids=[case.name for case in ROUTED])
def test_routed_case(case):
    plan, layout, cell, trunks, y_top = route(case)
    assert plan.track_count == case.tracks
    check_channel(case, plan, cell, trunks, 0.0, y_top)


@pytest.mark.parametrize("case", ROUTED, ids=[case.name for case in ROUTED])
def test_taller_channel_off_origin(case):
    plan, layout, cell, trunks, y_top = route(case, y_bottom=-2.345, extra=1.5)
    check_channel(case, plan, cell, trunks, -2.345, y_top)


@pytest.mark.parametrize("case", FAILING, ids=[case.name for case in FAILING])
def test_failing_case(case):
    layout, cell = new_cell()
    with pytest.raises(ValueError, match=case.error) as caught:
        plan = plan_case(case)
        draw_channel(cell, plan, 0.0, channel_height(plan))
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


# DOGLEGS

def free_doglegs(plan):
    return [junction for junction in plan.junctions if not junction.top and not junction.bottom]


@pytest.mark.parametrize("name", ["crossing_pair", "cycle_three"])
def test_cycle_broken_in_a_free_column(name):
    case = load_case(CASES / f"{name}.json")
    plan = plan_case(case)
    (dogleg,) = free_doglegs(plan)
    assert len(dogleg.tracks) == 2
    assert plan.added_columns == ()
    pins = [x for x, _ in case.top + case.bottom]
    assert min(pins) < dogleg.x < max(pins)
    assert all(abs(nm(dogleg.x) - nm(x)) >= WIDTH + SPACE for x in pins)


@pytest.mark.parametrize("name", ["cycle_two_own_column", "cycle_three_own_column"])
def test_cycle_broken_at_a_pin_column(name):
    plan = plan_case(load_case(CASES / f"{name}.json"))
    assert free_doglegs(plan) == []
    assert plan.added_columns == ()
    assert [net for net, _ in plan.doglegs] == ["a"]


def test_crossing_pair_grows_only_when_allowed():
    case = load_case(CASES / "crossing_pair_grown.json")
    plan = plan_case(case)
    assert plan.added_columns == (2.0,)
    assert (plan.x_left, plan.x_right) == (1.0, 2.0)
    (dogleg,) = free_doglegs(plan)
    assert dogleg.x == 2.0
    with pytest.raises(ValueError, match=r"'a' above 'b'.*'b' above 'a'.*may not grow"):
        plan_channel(case.top, case.bottom, case.x_left, case.x_right)


def test_exit_follows_a_grown_end():
    top = [(1.0, "a"), (1.5, "b")]
    bottom = [(1.0, "b"), (1.5, "a")]
    plan = plan_channel(top, bottom + [(2.0, "c")], 1.0, 2.0, exits={"c": "left"}, grow=True)
    assert plan.added_columns == (0.5,)
    (trunk,) = [trunk for trunk in plan.trunks if trunk.net == "c"]
    assert trunk.left == 0.5


def test_doglegs_shorten_a_chain():
    # a over b at 1 um and b over c at 3 um need three tracks unless b changes track at its middle pin.
    top = [(0.5, "a"), (1.0, "a"), (3.0, "b")]
    bottom = [(1.0, "b"), (2.0, "b"), (3.0, "c"), (4.0, "c")]
    plan = plan_channel(top, bottom, 0.0, 4.5)
    assert plan.track_count == 2
    assert plan.doglegs == (("b", 2.0),)


# RANDOM CHANNELS

def random_channel(rng):
    nets = [f"n{index}" for index in range(rng.randint(10, 20))]
    slots = [(column, side) for column in range(RANDOM_COLUMNS) for side in ("top", "bottom") if rng.random() < RANDOM_FILL]
    rng.shuffle(slots)
    pins = {net: [] for net in nets}
    for index, slot in enumerate(slots):
        pins[nets[index] if index < len(nets) else rng.choice(nets)].append(slot)
    top, bottom = [], []
    for net, slots_of_net in pins.items():
        if len(slots_of_net) < 2:
            continue
        for column, side in slots_of_net:
            (top if side == "top" else bottom).append((round((column + 1) * RANDOM_PITCH, 3), net))
    return Case(name="random", x_left=0.0, x_right=round((RANDOM_COLUMNS + 1) * RANDOM_PITCH, 3),
                top=sorted(top), bottom=sorted(bottom), exits={}, grow=True, tracks=None, error=None)


def random_cases():
    rng = random.Random(RANDOM_SEED)
    return [random_channel(rng) for _ in range(RANDOM_COUNT)]


RANDOM_CASES = random_cases()


def has_cycle(case):
    below = {}
    for (_, upper), (_, lower) in column_pairs(case):
        below.setdefault(upper, set()).add(lower)
    state = {}

    def visit(net):
        state[net] = 1
        for child in below.get(net, ()):
            if state.get(child) == 1 or (not state.get(child) and visit(child)):
                return True
        state[net] = 2
        return False

    return any(not state.get(net) and visit(net) for net in sorted(below))


def test_random_channels_are_dense():
    cyclic = sum(has_cycle(case) for case in RANDOM_CASES)
    assert cyclic > RANDOM_COUNT // 2, f"only {cyclic} of {RANDOM_COUNT} random channels have a constraint cycle"


@pytest.mark.parametrize("index", range(RANDOM_COUNT))
def test_random_channel(index):
    case = RANDOM_CASES[index]
    plan = plan_case(case)
    layout, cell = new_cell()
    y_top = channel_height(plan)
    trunks = draw_channel(cell, plan, 0.0, y_top)
    check_channel(case, plan, cell, trunks, 0.0, y_top)
    ratio = plan.track_count / density(case)
    RANDOM_FIGURES[index] = (plan.track_count, density(case), len(plan.added_columns))
    assert ratio <= RATIO_LIMIT, f"{plan.track_count} tracks for a density of {density(case)} ({ratio:.3f})"


def test_has_cycle_finds_the_crossing_pair():
    assert has_cycle(load_case(CASES / "crossing_pair.json"))
    assert not has_cycle(load_case(CASES / "vertical_chain.json"))


# ORDER INDEPENDENCE

def renamed(case, names):
    return Case(
        name=case.name,
        x_left=case.x_left,
        x_right=case.x_right,
        top=[(x, names[net]) for x, net in reversed(case.top)],
        bottom=[(x, names[net]) for x, net in reversed(case.bottom)],
        exits={names[net]: side for net, side in reversed(list(case.exits.items()))},
        grow=case.grow,
        tracks=case.tracks,
        error=None,
    )


@pytest.mark.parametrize("case", ROUTED, ids=[case.name for case in ROUTED])
def test_reverse_order(case):
    forward = plan_case(case)
    nets = sorted(forward.tracks)

    same = renamed(case, {net: net for net in nets})
    backward = plan_case(same)
    assert backward == forward

    # Reversed names reorder the pieces, so only the count and the constraints must hold.
    names = {net: f"n{len(nets) - index:02d}" for index, net in enumerate(nets)}
    reverse = renamed(case, names)
    backward = plan_case(reverse)
    assert backward.track_count == forward.track_count
    for (x_top, upper), (x_bottom, lower) in column_pairs(reverse):
        assert max(junction_of(backward, upper, x_top, "top").tracks) < min(junction_of(backward, lower, x_bottom, "bottom").tracks)


def test_unequal_intervals_mirrored():
    case = load_case(CASES / "unequal_intervals.json")
    mirror = case.x_left + case.x_right
    top = [(round(mirror - x, 3), net) for x, net in reversed(case.top)]
    bottom = [(round(mirror - x, 3), net) for x, net in reversed(case.bottom)]
    forward = plan_channel(case.top, case.bottom, case.x_left, case.x_right)
    backward = plan_channel(top, bottom, case.x_left, case.x_right)
    assert forward.track_count == backward.track_count == case.tracks == density(case)


# BAD PARAMETERS

GOOD = dict(
    top_pins=[(1.0, "a"), (2.0, "b")],
    bottom_pins=[(1.5, "a"), (3.0, "b")],
    x_left=0.0,
    x_right=4.0,
)

BAD_PLANS = [
    ("same_x", dict(top_pins=[(1.0, "a"), (1.0, "b")]), "top_pins"),
    ("close_pins", dict(bottom_pins=[(1.5, "a"), (1.9, "b")]), "bottom_pins"),
    ("pin_right_of_channel", dict(top_pins=[(1.0, "a"), (4.5, "b")]), "top_pins"),
    ("pin_left_of_channel", dict(bottom_pins=[(-0.5, "a"), (3.0, "b")]), "bottom_pins"),
    ("one_pin", dict(bottom_pins=[(1.5, "a"), (3.0, "b"), (3.5, "c")]), "bottom_pins"),
    ("empty_net", dict(top_pins=[(1.0, "a"), (2.0, "b"), (3.0, "")]), "top_pins"),
    ("not_a_pair", dict(top_pins=[(1.0, "a"), 2.0]), "top_pins"),
    ("off_grid_pin", dict(top_pins=[(1.002, "a"), (2.0, "b")]), "top_pins"),
    ("text_pin", dict(top_pins=[("1.0", "a"), (2.0, "b")]), "top_pins"),
    ("pins_not_a_list", dict(top_pins="a"), "top_pins"),
    ("off_grid_left", dict(x_left=-0.003), "x_left"),
    ("reversed_ends", dict(x_left=4.0, x_right=0.0), "x_right"),
    ("narrow_pitch", dict(pitch=0.45), "pitch"),
    ("off_grid_pitch", dict(pitch=0.502), "pitch"),
    ("pitch_for_width", dict(width=0.3, pitch=0.5), "pitch"),
    ("narrow_width", dict(width=0.19), "width"),
    ("odd_width", dict(width=0.205), "width"),
    ("half_width_off_grid", dict(width=0.215, pitch=0.6), "width"),
    ("exit_side", dict(exits={"a": "up"}), "exits"),
    ("exit_no_name", dict(exits={"": "left"}), "exits"),
    ("exit_one_end", dict(exits={"c": "left"}), "exits"),
    ("exits_not_a_mapping", dict(exits=["a"]), "exits"),
    ("grow_not_bool", dict(grow="yes"), "grow"),
]


@pytest.mark.parametrize("change, parameter", [bad[1:] for bad in BAD_PLANS], ids=[bad[0] for bad in BAD_PLANS])
def test_bad_plan(change, parameter):
    layout, cell = new_cell()
    with pytest.raises(ValueError, match=parameter):
        plan = plan_channel(**{**GOOD, **change})
        draw_channel(cell, plan, 0.0, 10.0)
    assert cell.is_empty()
    assert layout.layers() == 0


def test_one_pin_with_exit():
    plan = plan_channel(GOOD["top_pins"], GOOD["bottom_pins"] + [(3.5, "c")], 0.0, 4.0, exits={"c": "right"})
    assert max(trunk.right for trunk in plan.trunks if trunk.net == "c") == 4.0


@pytest.mark.parametrize(
    "y_bottom, y_top_change, parameter",
    [(0.0, -0.005, "y_top"), (0.003, 0.0, "y_bottom"), (0.0, 0.002, "y_top"), (0.0, "height", "y_top")],
    ids=["too_low", "off_grid_bottom", "off_grid_top", "zero_height"],
)
def test_bad_draw(y_bottom, y_top_change, parameter):
    plan = plan_channel(**GOOD)
    layout, cell = new_cell()
    if y_top_change == "height":
        y_top = y_bottom
    else:
        y_top = round(channel_height(plan) + y_top_change, 3)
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
        draw_channel(cell, plan, 0.0, channel_height(plan))
    assert cell.is_empty()
    with pytest.raises(ValueError, match="plan"):
        draw_channel(new_cell()[1], dict(plan.tracks), 0.0, channel_height(plan))
    with pytest.raises(ValueError, match="plan"):
        channel_height(None)


# OTHER SETTINGS

def test_wide_metal():
    case = load_case(CASES / "vertical_chain.json")
    top = [(x * 2, net) for x, net in case.top]
    bottom = [(x * 2, net) for x, net in case.bottom]
    plan = plan_channel(top, bottom, 0.0, case.x_right * 2, pitch=0.6, width=0.3)
    layout, cell = new_cell()
    trunks = draw_channel(cell, plan, 0.0, channel_height(plan))
    assert plan.track_count == case.tracks
    for metal in (region(cell, router.METAL2), region(cell, router.METAL3)):
        assert metal.width_check(300).is_empty()
        assert metal.space_check(SPACE).is_empty()
    heights = [trunks[net][0].center().y for net in "abcd"]
    assert heights == sorted(heights, reverse=True)


def test_empty_channel():
    plan = plan_channel([], [], 0.0, 1.0)
    assert plan.track_count == 0
    assert channel_height(plan) == 0
    layout, cell = new_cell()
    assert draw_channel(cell, plan, 0.0, 0.0) == {}
    assert cell.is_empty()


def test_version():
    assert router.VERSION == "0.2.0"
