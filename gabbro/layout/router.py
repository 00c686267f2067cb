from dataclasses import dataclass

import klayout.db as db

from gabbro.layout.tech import GRID, METAL2, METAL3, VIA2
from gabbro.layout.tech import MN_MIN_AREA as METAL_AREA
from gabbro.layout.tech import MN_SPACE as METAL_SPACE
from gabbro.layout.tech import MN_WIDTH as METAL_WIDTH
from gabbro.layout.tech import VIA_ENDCAP as VIA_END
from gabbro.layout.tech import VIA_SIZE, VIA_SPACE

VERSION = "0.1.0"

DEFAULT_PITCH = 500
EXIT_SIDES = ("left", "right", "both")

# DERIVED SIZES
VIA_REACH = VIA_SIZE // 2 + VIA_END  # metal past the via centre along a branch or trunk


def _grid_up(value):
    return -(-value // GRID) * GRID


def _min_length(width):
    return _grid_up(-(-METAL_AREA // width))


def _min_pitch(width):
    return max(2 * VIA_REACH + METAL_SPACE, width + METAL_SPACE, VIA_SIZE + VIA_SPACE)


def _trunk_reach(width):
    return max(VIA_REACH, width // 2)


def _edge_margin(plan):
    # The outer tracks sit far enough in that the shortest branch meets the
    # area rule on its own, because the caller's Metal2 is not ours to count.
    return max(plan.pitch, _min_length(plan.width) - VIA_REACH)


@dataclass(frozen=True)
class ChannelPlan:
    """Track assignment for one channel, made by plan_channel.

    tracks maps each net to its track index, 0 being the track nearest y_top.
    spans holds each trunk's x extent in dbu, and constraints holds the
    (upper, lower) net pairs that share a column.
    """

    top_pins: tuple
    bottom_pins: tuple
    exits: dict
    x_left: int
    x_right: int
    pitch: int
    width: int
    spans: dict
    constraints: tuple
    tracks: dict

    @property
    def track_count(self):
        return max(self.tracks.values(), default=-1) + 1


# PARAMETER CHECKS

def _check_int(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name}: {value!r} must be an integer in dbu (1 nm)")


def _check_grid(name, value):
    _check_int(name, value)
    if value % GRID:
        raise ValueError(f"{name}: {value} is off the {GRID} nm grid")


def _check_rules(pitch, width):
    _check_grid("width", width)
    if width < METAL_WIDTH:
        raise ValueError(f"width: {width} nm is under the Metal2/Metal3 minimum width of {METAL_WIDTH} nm")
    if width % (2 * GRID):
        raise ValueError(f"width: {width} nm must be a multiple of {2 * GRID} nm so that half of it stays on the {GRID} nm grid")
    _check_grid("pitch", pitch)
    if pitch < _min_pitch(width):
        raise ValueError(f"pitch: {pitch} nm is under the minimum of {_min_pitch(width)} nm for a width of {width} nm")


def _check_pins(name, pins, x_left, x_right, pitch):
    if isinstance(pins, (str, bytes)):
        raise ValueError(f"{name}: must be a list of (x, net) pairs")
    checked = []
    for pin in pins:
        if isinstance(pin, (str, bytes)) or not hasattr(pin, "__len__") or len(pin) != 2:
            raise ValueError(f"{name}: {pin!r} is not an (x, net) pair")
        x, net = pin
        _check_grid(f"{name}: pin x", x)
        if not isinstance(net, str) or not net:
            raise ValueError(f"{name}: pin at x={x} has an empty net name")
        if not x_left <= x <= x_right:
            raise ValueError(f"{name}: pin {net!r} at x={x} lies outside [x_left, x_right] = [{x_left}, {x_right}]")
        checked.append((x, net))

    checked.sort()
    for (x0, net0), (x1, net1) in zip(checked, checked[1:]):
        if x0 == x1:
            raise ValueError(f"{name}: two pins at x={x0} ({net0!r} and {net1!r})")
        if x1 - x0 < pitch:
            raise ValueError(f"{name}: pins at x={x0} and x={x1} are closer than the column pitch of {pitch} nm")
    return tuple(checked)


def _check_exits(exits):
    if exits is None:
        return {}
    if not hasattr(exits, "items"):
        raise ValueError("exits: must be a mapping from net name to 'left', 'right' or 'both'")
    checked = {}
    for net, side in exits.items():
        if not isinstance(net, str) or not net:
            raise ValueError(f"exits: net name {net!r} must be a non-empty string")
        if side not in EXIT_SIDES:
            raise ValueError(f"exits: net {net!r} has side {side!r}, which must be 'left', 'right' or 'both'")
        checked[net] = side
    return checked


# TRUNKS AND CONSTRAINTS

def _trunk_span(net, xs, side, x_left, x_right, width):
    reach = _trunk_reach(width)
    lo = min(xs) - reach if xs else x_right
    hi = max(xs) + reach if xs else x_left
    if side in ("left", "both"):
        lo = min(lo, x_left)
    if side in ("right", "both"):
        hi = max(hi, x_right)

    # Lengthen short trunks for the area rule, keeping exit ends in place.
    short = _min_length(width) - (hi - lo)
    if short <= 0:
        return lo, hi
    left_room = 0 if side in ("left", "both") else lo - min(lo, x_left)
    right_room = 0 if side in ("right", "both") else max(hi, x_right) - hi
    if left_room + right_room < short:
        raise ValueError(f"x_right: net {net!r} needs a trunk of at least {_min_length(width)} nm, which does not fit between x_left and x_right")
    grow_left = min(left_room, short // 2 // GRID * GRID)
    grow_right = min(right_room, short - grow_left)
    grow_left = short - grow_right
    return lo - grow_left, hi + grow_right


def _column_constraints(top_pins, bottom_pins, width):
    reach = width + METAL_SPACE
    pairs = set()
    for x_top, upper in top_pins:
        for x_bottom, lower in bottom_pins:
            if upper != lower and abs(x_top - x_bottom) < reach:
                pairs.add((upper, lower))
    return tuple(sorted(pairs))


def _find_cycle(nets, children):
    state = {net: 0 for net in nets}
    path = []

    def visit(net):
        state[net] = 1
        path.append(net)
        for child in sorted(children[net]):
            if state[child] == 1:
                return path[path.index(child):] + [child]
            if state[child] == 0:
                found = visit(child)
                if found:
                    return found
        path.pop()
        state[net] = 2
        return None

    for net in sorted(nets):
        if state[net] == 0:
            found = visit(net)
            if found:
                return found
    return None


def _left_edge(spans, parents):
    order = sorted(spans, key=lambda net: (spans[net][0], spans[net][1], net))
    tracks = {}
    track = 0
    while len(tracks) < len(order):
        placed_above = set(tracks)
        right_end = None
        for net in order:
            if net in tracks or not parents[net] <= placed_above:
                continue
            lo, hi = spans[net]
            if right_end is not None and lo - right_end < METAL_SPACE:
                continue
            tracks[net] = track
            right_end = hi
        track += 1
    return tracks


# PUBLIC API

def plan_channel(top_pins, bottom_pins, x_left, x_right, exits=None, pitch=DEFAULT_PITCH, width=METAL_WIDTH):
    """Assign every net of a channel to a track with the constrained left-edge algorithm.

    top_pins and bottom_pins are lists of (x, net) with x in dbu (1 nm) on the
    5 nm grid inside [x_left, x_right]. exits maps a net that leaves the
    channel to "left", "right" or "both", and its trunk is run out to that end.
    pitch is both the track pitch and the smallest spacing of pins on one edge.
    width is the drawn width of branches and trunks.

    A top pin of net A and a bottom pin of net B closer than width plus the
    metal spacing share a column, so A's track must lie above B's. Doglegs are
    not supported, and a cycle of such constraints raises ValueError. Every
    bad parameter raises ValueError naming it. Returns a ChannelPlan.
    """
    _check_rules(pitch, width)
    _check_grid("x_left", x_left)
    _check_grid("x_right", x_right)
    if x_right <= x_left:
        raise ValueError(f"x_right: {x_right} must be greater than x_left ({x_left})")
    top = _check_pins("top_pins", top_pins, x_left, x_right, pitch)
    bottom = _check_pins("bottom_pins", bottom_pins, x_left, x_right, pitch)
    exit_sides = _check_exits(exits)

    # NETS AND TERMINALS
    columns = {}
    for x, net in top + bottom:
        columns.setdefault(net, []).append(x)
    for net in exit_sides:
        columns.setdefault(net, [])
    for net, xs in columns.items():
        side = exit_sides.get(net)
        terminals = len(xs) + (2 if side == "both" else 1 if side else 0)
        if terminals < 2:
            if xs:
                edge = "top_pins" if (xs[0], net) in top else "bottom_pins"
                raise ValueError(f"{edge}: net {net!r} has one pin and no exit")
            raise ValueError(f"exits: net {net!r} has no pins and leaves only at the {side} end")

    spans = {net: _trunk_span(net, xs, exit_sides.get(net), x_left, x_right, width) for net, xs in columns.items()}

    # VERTICAL CONSTRAINTS
    constraints = _column_constraints(top, bottom, width)
    parents = {net: set() for net in columns}
    children = {net: set() for net in columns}
    for upper, lower in constraints:
        parents[lower].add(upper)
        children[upper].add(lower)
    cycle = _find_cycle(columns, children)
    if cycle:
        chain = " above ".join(repr(net) for net in cycle)
        raise ValueError(f"top_pins, bottom_pins: vertical constraint cycle, {chain}; doglegs are not supported yet")

    tracks = _left_edge(spans, parents)
    return ChannelPlan(top, bottom, exit_sides, x_left, x_right, pitch, width, spans, constraints, tracks)


def channel_height(plan):
    """Smallest y_top - y_bottom in dbu that holds the plan's tracks.

    The outer tracks keep at least one pitch from the channel edges, and more
    where the shortest branch would otherwise fall under the area rule.
    """
    if not isinstance(plan, ChannelPlan):
        raise ValueError("plan: must be a ChannelPlan from plan_channel")
    if plan.track_count == 0:
        return 0
    return 2 * _edge_margin(plan) + (plan.track_count - 1) * plan.pitch


def _clusters(xs, width):
    groups = []
    for x in sorted(set(xs)):
        if groups and x - groups[-1][-1] < width + METAL_SPACE:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


def draw_channel(cell, plan, y_bottom, y_top):
    """Draw a planned channel into cell and return {net: trunk db.Box}.

    Trunks go on Metal3 (30/0), branches on Metal2 (10/0) and junctions on
    Via2 (29/0) of cell.layout(), which must use a 0.001 um database unit.
    Tracks are counted down from y_top. Every branch starts exactly on its
    channel edge, where the row's own Metal2 is expected to meet it. A pin
    within a trunk reach of x_left or x_right draws up to that much past the
    channel end. Bad parameters raise ValueError before anything is drawn.
    """
    if not isinstance(plan, ChannelPlan):
        raise ValueError("plan: must be a ChannelPlan from plan_channel")
    if not isinstance(cell, db.Cell):
        raise ValueError("cell: must be a klayout.db.Cell")
    layout = cell.layout()
    if layout is None or abs(layout.dbu - 0.001) > 1e-9:
        raise ValueError("cell: its layout must use a database unit of 0.001 um")
    _check_grid("y_bottom", y_bottom)
    _check_grid("y_top", y_top)
    needed = channel_height(plan)
    if y_top - y_bottom < needed:
        raise ValueError(f"y_top: channel height {y_top - y_bottom} nm is under the {needed} nm needed for {plan.track_count} tracks")

    metal2 = layout.layer(*METAL2)
    via2 = layout.layer(*VIA2)
    metal3 = layout.layer(*METAL3)
    half = plan.width // 2
    half_via = VIA_SIZE // 2
    margin = _edge_margin(plan)

    top_columns = {}
    bottom_columns = {}
    for x, net in plan.top_pins:
        top_columns.setdefault(net, []).append(x)
    for x, net in plan.bottom_pins:
        bottom_columns.setdefault(net, []).append(x)

    trunks = {}
    for net in sorted(plan.tracks):
        y = y_top - margin - plan.tracks[net] * plan.pitch
        lo, hi = plan.spans[net]
        trunks[net] = db.Box(lo, y - half, hi, y + half)
        cell.shapes(metal3).insert(trunks[net])

        # BRANCHES
        for x in top_columns.get(net, []):
            cell.shapes(metal2).insert(db.Box(x - half, y - VIA_REACH, x + half, y_top))
        for x in bottom_columns.get(net, []):
            cell.shapes(metal2).insert(db.Box(x - half, y_bottom, x + half, y + VIA_REACH))

        # VIAS
        # Pins of one net on opposite edges that nearly share a column get one
        # via and a Metal2 pad across both branches, to keep via spacing.
        for group in _clusters(top_columns.get(net, []) + bottom_columns.get(net, []), plan.width):
            if len(group) > 1:
                cell.shapes(metal2).insert(db.Box(group[0] - half, y - VIA_REACH, group[-1] + half, y + VIA_REACH))
            x = group[0]
            cell.shapes(via2).insert(db.Box(x - half_via, y - half_via, x + half_via, y + half_via))

    return trunks
