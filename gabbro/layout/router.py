from collections.abc import Mapping, Sequence
from dataclasses import dataclass

import klayout.db as db

from gabbro.layout.tech import DBU, GRID, METAL2, METAL3, VIA2, um
from gabbro.layout.tech import microns as _um
from gabbro.layout.tech import MN_MIN_AREA as METAL_AREA
from gabbro.layout.tech import MN_SPACE as METAL_SPACE
from gabbro.layout.tech import MN_WIDTH as METAL_WIDTH
from gabbro.layout.tech import VIA_ENDCAP as VIA_END
from gabbro.layout.tech import VIA_SIZE, VIA_SPACE

VERSION = "0.2.0"

DEFAULT_PITCH = 0.5
DEFAULT_WIDTH = METAL_WIDTH * DBU
EXIT_SIDES = ("left", "right", "both")

# DERIVED SIZES
VIA_REACH = VIA_SIZE // 2 + VIA_END  # metal past the via centre along a branch or trunk


@dataclass(frozen=True)
class Trunk:
    """One Metal3 run of a net on one track, x in um."""

    net: str
    track: int
    left: float
    right: float


@dataclass(frozen=True)
class Junction:
    """Where a net's Metal2 meets its trunks: a pin group or a dogleg column.

    x is the via column in um, top and bottom the net's pins in the group
    (both empty at a dogleg in a free column), tracks the tracks joined there.
    """

    net: str
    x: float
    top: tuple[float, ...]
    bottom: tuple[float, ...]
    tracks: tuple[int, ...]


@dataclass(frozen=True)
class ChannelPlan:
    """Track assignment for one channel, made by plan_channel, lengths in um.

    Tracks count from 0 at the track nearest y_top. x_left and x_right are
    the channel's ends after any growth, and added_columns holds the dogleg
    columns that were added past the ends that the caller gave.
    """

    top_pins: tuple[tuple[float, str], ...]
    bottom_pins: tuple[tuple[float, str], ...]
    exits: dict[str, str]
    x_left: float
    x_right: float
    pitch: float
    width: float
    added_columns: tuple[float, ...]
    trunks: tuple[Trunk, ...]
    junctions: tuple[Junction, ...]

    @property
    def track_count(self) -> int:
        return max((trunk.track for trunk in self.trunks), default=-1) + 1

    @property
    def tracks(self) -> dict[str, tuple[int, ...]]:
        """Every track that each net uses, top first."""
        used: dict[str, set[int]] = {}
        for trunk in self.trunks:
            used.setdefault(trunk.net, set()).add(trunk.track)
        return {net: tuple(sorted(tracks)) for net, tracks in used.items()}

    @property
    def doglegs(self) -> tuple[tuple[str, float], ...]:
        """(net, x) of every junction where a net changes track."""
        return tuple((junction.net, junction.x) for junction in self.junctions if len(junction.tracks) > 1)


# UNITS AND SIZES

def _grid_up(value: int) -> int:
    return -(-value // GRID) * GRID


def _min_length(width: int) -> int:
    return _grid_up(-(-METAL_AREA // width))


def _min_pitch(width: int) -> int:
    return max(2 * VIA_REACH + METAL_SPACE, width + METAL_SPACE, VIA_SIZE + VIA_SPACE)


def _trunk_reach(width: int) -> int:
    return max(VIA_REACH, width // 2)


def _edge_margin(pitch: int, width: int) -> int:
    # The outer tracks sit far enough in that the shortest branch meets the
    # area rule on its own, because the caller's Metal2 is not ours to count.
    return max(pitch, _min_length(width) - VIA_REACH)


# PARAMETER CHECKS

def _check_rules(pitch: int, width: int) -> None:
    if width < METAL_WIDTH:
        raise ValueError(f"width: {_um(width)} um is under the Metal2/Metal3 minimum width of {_um(METAL_WIDTH)} um")
    if width % (2 * GRID):
        raise ValueError(f"width: {_um(width)} um must be a multiple of {2 * GRID} nm so that half of it stays on the {GRID} nm grid")
    if pitch < _min_pitch(width):
        raise ValueError(f"pitch: {_um(pitch)} um is under the minimum of {_um(_min_pitch(width))} um for a width of {_um(width)} um")


def check_pitch(pitch: float, width: float = DEFAULT_WIDTH) -> None:
    """Refuse a track pitch or width (um) that plan_channel would refuse, before a caller draws anything."""
    _check_rules(um(pitch, "pitch"), um(width, "width"))


def _check_pins(name, pins, x_left, x_right, pitch):
    if isinstance(pins, (str, bytes)) or not isinstance(pins, Sequence):
        raise ValueError(f"{name}: must be a list of (x, net) pairs")
    checked = []
    for pin in pins:
        if isinstance(pin, (str, bytes)) or not isinstance(pin, Sequence) or len(pin) != 2:
            raise ValueError(f"{name}: {pin!r} is not an (x, net) pair")
        x, net = pin
        x = um(x, f"{name}: pin x")
        if not isinstance(net, str) or not net:
            raise ValueError(f"{name}: pin at x={_um(x)} has an empty net name")
        if not x_left <= x <= x_right:
            raise ValueError(f"{name}: pin {net!r} at x={_um(x)} lies outside [x_left, x_right] = [{_um(x_left)}, {_um(x_right)}]")
        checked.append((x, net))

    checked.sort()
    for (x0, net0), (x1, net1) in zip(checked, checked[1:]):
        if x0 == x1:
            raise ValueError(f"{name}: two pins at x={_um(x0)} ({net0!r} and {net1!r})")
        if x1 - x0 < pitch:
            raise ValueError(f"{name}: pins at x={_um(x0)} and x={_um(x1)} are closer than the column pitch of {_um(pitch)} um")
    return tuple(checked)


def _check_exits(exits):
    if exits is None:
        return {}
    if not isinstance(exits, Mapping):
        raise ValueError("exits: must be a mapping from net name to 'left', 'right' or 'both'")
    checked = {}
    for net, side in exits.items():
        if not isinstance(net, str) or not net:
            raise ValueError(f"exits: net name {net!r} must be a non-empty string")
        if side not in EXIT_SIDES:
            raise ValueError(f"exits: net {net!r} has side {side!r}, which must be 'left', 'right' or 'both'")
        checked[net] = side
    return checked


# TERMINALS AND PIECES
# A terminal is where a piece of trunk ends: a group of one net's pins that
# share a via column, an exit at a channel end, or a dogleg in a free column.
# A piece joins two terminals of one net, and pieces of a net that share a
# terminal but sit on different tracks meet there through a dogleg.

@dataclass(frozen=True)
class _Terminal:
    net: str
    first: int           # leftmost x that the trunk must cover
    last: int            # rightmost x
    via: int | None      # via column, None at an exit
    top: tuple = ()
    bottom: tuple = ()


@dataclass(frozen=True)
class _Piece:
    net: str
    ends: tuple          # two _Terminal, left one first


def _groups(net, top_xs, bottom_xs, near):
    """The net's pins in groups whose members lie closer than near, each a _Terminal."""
    pins = sorted([(x, "top") for x in top_xs] + [(x, "bottom") for x in bottom_xs])
    groups = []
    for x, side in pins:
        if groups and x - groups[-1][-1][0] < near:
            groups[-1].append((x, side))
        else:
            groups.append([(x, side)])
    return [_Terminal(net, group[0][0], group[-1][0], group[0][0],
                      tuple(x for x, side in group if side == "top"),
                      tuple(x for x, side in group if side == "bottom")) for group in groups]


def _span(piece, x_left, x_right, width):
    reach = _trunk_reach(width)
    lo = min(end.first if end.via is None else end.first - reach for end in piece.ends)
    hi = max(end.last if end.via is None else end.last + reach for end in piece.ends)

    # Lengthen short pieces for the area rule, keeping exit ends in place.
    short = _min_length(width) - (hi - lo)
    if short <= 0:
        return lo, hi
    exits = [end.first for end in piece.ends if end.via is None]
    left_room = 0 if x_left in exits else max(0, lo - x_left)
    right_room = 0 if x_right in exits else max(0, x_right - hi)
    if left_room + right_room < short:
        raise ValueError(f"x_right: net {piece.net!r} needs a trunk of at least {_um(_min_length(width))} um, which does not fit between x_left and x_right")
    grow_left = min(left_room, short // 2 // GRID * GRID)
    grow_right = min(right_room, short - grow_left)
    grow_left = short - grow_right
    return lo - grow_left, hi + grow_right


def _constraints(pieces, top, bottom, near):
    """(upper, lower, upper terminal, lower terminal) for pieces that share a column."""
    touching = {}
    for index, piece in enumerate(pieces):
        for end in set(piece.ends):
            touching.setdefault(end, []).append(index)
    terminal_of = {}
    for end in touching:
        for x in end.top:
            terminal_of[("top", x)] = end
        for x in end.bottom:
            terminal_of[("bottom", x)] = end

    edges = set()
    for x_top, upper in top:
        for x_bottom, lower in bottom:
            if upper != lower and abs(x_top - x_bottom) < near:
                above = terminal_of[("top", x_top)]
                below = terminal_of[("bottom", x_bottom)]
                for i in touching[above]:
                    for j in touching[below]:
                        edges.add((i, j, above, below))
    return edges


def _find_cycle(count, edges):
    """One cycle of the constraint graph as a list of edges, or None."""
    children = {index: [] for index in range(count)}
    for edge in sorted(edges, key=lambda e: (e[0], e[1], e[2].first, e[3].first)):
        children[edge[0]].append(edge)
    state = [0] * count
    entered = {}
    path = []

    def visit(node):
        state[node] = 1
        entered[node] = len(path)
        for edge in children[node]:
            child = edge[1]
            if state[child] == 1:
                return path[entered[child]:] + [edge]
            if state[child] == 0:
                path.append(edge)
                found = visit(child)
                if found:
                    return found
                path.pop()
        state[node] = 2
        return None

    for node in range(count):
        if state[node] == 0:
            found = visit(node)
            if found:
                return found
    return None


def _describe(cycle):
    return ", ".join(f"{edge[2].net!r} above {edge[3].net!r} at x={_um(edge[2].via)}" for edge in cycle)


# DOGLEG COLUMNS

def _free_column(target, lo, hi, taken, near):
    """The grid x in [lo, hi] nearest target that keeps near from every taken x, or None."""
    best = None
    marks = sorted(taken)
    bounds = [lo - near] + marks + [hi + near]
    for left, right in zip(bounds, bounds[1:]):
        start = max(lo, _grid_up(left + near))
        stop = min(hi, (right - near) // GRID * GRID)
        if start > stop:
            continue
        x = min(max(_grid_up(target), start), stop)
        if best is None or abs(x - target) < abs(best - target):
            best = x
    return best


def _move_exits(pieces, old, new):
    """Pieces with their exits at the channel end old moved to new, where the channel has grown."""
    def moved(end):
        return _Terminal(end.net, new, new, None) if end.via is None and end.first == old else end
    return [_Piece(piece.net, tuple(moved(end) for end in piece.ends)) for piece in pieces]


def _split(piece, x):
    """The piece as two pieces that meet at a dogleg column x."""
    dogleg = _Terminal(piece.net, x, x, x)
    first, second = piece.ends
    return (_Piece(piece.net, tuple(sorted((first, dogleg), key=lambda end: end.first))),
            _Piece(piece.net, tuple(sorted((second, dogleg), key=lambda end: end.first))))


# TRACK ASSIGNMENT
# The constrained left-edge algorithm gives a first assignment. A search
# then tries one track fewer at a time: pieces are taken most constrained
# first, each choice is checked forward against overlapping pieces, the
# constraint chains through it and the zones it touches, and a try ends
# after NODE_LIMIT choices.
NODE_LIMIT = 2000


def _overlap(spans, nets, i, j):
    return (nets[i] != nets[j] and spans[i][0] - METAL_SPACE < spans[j][1]
            and spans[j][0] < spans[i][1] + METAL_SPACE)


def _left_edge(spans, nets, parents):
    order = sorted(range(len(spans)), key=lambda i: (spans[i][0], spans[i][1], nets[i]))
    tracks = {}
    track = 0
    while len(tracks) < len(order):
        placed_above = set(tracks)
        here = []
        for index in order:
            if index in tracks or not parents[index] <= placed_above:
                continue
            if any(_overlap(spans, nets, index, other) for other in here):
                continue
            tracks[index] = track
            here.append(index)
        track += 1
    return tracks


def _chains(count, parents):
    """Longest constraint paths: from each piece to every piece below it, and the depth above and below each."""
    children = {index: [] for index in range(count)}
    for index in range(count):
        for parent in sorted(parents[index]):
            children[parent].append(index)
    order = []
    waiting = {index: len(parents[index]) for index in range(count)}
    ready = [index for index in range(count) if not waiting[index]]
    while ready:
        node = ready.pop()
        order.append(node)
        for child in children[node]:
            waiting[child] -= 1
            if not waiting[child]:
                ready.append(child)
    position = {node: k for k, node in enumerate(order)}
    below_of = {}
    for node in order:
        reach = {node: 0}
        for other in order[position[node]:]:
            if other in reach:
                for child in children[other]:
                    reach[child] = max(reach.get(child, 0), reach[other] + 1)
        del reach[node]
        below_of[node] = reach
    above = {node: 0 for node in order}
    for node in order:
        for child in children[node]:
            above[child] = max(above[child], above[node] + 1)
    below = {node: max(below_of[node].values(), default=0) for node in order}
    return below_of, above, below


def _fit(track_count, spans, nets, below_of, above, below):
    """Tracks for every piece within track_count tracks, or None when the search finds none within NODE_LIMIT."""
    count = len(spans)
    overlaps = [[j for j in range(count) if j != i and _overlap(spans, nets, i, j)] for i in range(count)]
    above_of = [[] for _ in range(count)]
    for node, reach in below_of.items():
        for child, steps in reach.items():
            above_of[child].append((node, steps))
    domains = []
    for index in range(count):
        lo, hi = above[index], track_count - 1 - below[index]
        if lo > hi:
            return None
        domains.append(((1 << (hi + 1)) - 1) & ~((1 << lo) - 1))
    order = {index: k for k, index in enumerate(sorted(range(count), key=lambda i: (spans[i][0], spans[i][1], nets[i])))}
    tracks = [None] * count
    choices = 0

    # ZONES
    # Pieces that meet at one x need a track for each net among them, so a
    # zone whose waiting nets have fewer tracks left than nets is a dead end.
    zones = []
    for point in sorted({lo for lo, _ in spans}):
        members = [j for j in range(count) if spans[j][0] <= point < spans[j][1] + METAL_SPACE]
        if len({nets[j] for j in members}) > 1:
            zones.append(members)
    zones_of = [[] for _ in range(count)]
    for zone in zones:
        for member in zone:
            zones_of[member].append(zone)

    def crowded(changed):
        for zone in {id(zone): zone for member in changed for zone in zones_of[member]}.values():
            waiting = {}
            placed = set()
            for member in zone:
                if tracks[member] is None:
                    waiting[nets[member]] = waiting.get(nets[member], 0) | domains[member]
                else:
                    placed.add(nets[member])
            left = 0
            need = 0
            for net, mask in waiting.items():
                if net not in placed:
                    left |= mask
                    need += 1
            if bin(left).count("1") < need:
                return True
        return False

    def visit():
        nonlocal choices
        free = [index for index in range(count) if tracks[index] is None]
        if not free:
            return True
        node = min(free, key=lambda i: (bin(domains[i]).count("1"), order[i]))
        depth = above[node] + below[node]
        ideal = above[node] / depth * (track_count - 1) if depth else above[node]
        for track in sorted((k for k in range(track_count) if domains[node] >> k & 1), key=lambda k: (abs(k - ideal), k)):
            choices += 1
            if choices > NODE_LIMIT:
                return False
            saved = domains[:]
            tracks[node] = track
            fits = True
            for other in overlaps[node]:
                if tracks[other] is None:
                    domains[other] &= ~(1 << track)
                    fits = fits and domains[other] != 0
            for child, steps in below_of[node].items():
                if tracks[child] is None:
                    domains[child] &= ~((1 << (track + steps)) - 1)
                    fits = fits and domains[child] != 0
            for parent, steps in above_of[node]:
                if tracks[parent] is None:
                    domains[parent] &= (1 << max(0, track - steps + 1)) - 1
                    fits = fits and domains[parent] != 0
            if fits:
                fits = not crowded([node] + [j for j in range(count) if domains[j] != saved[j]])
            if fits and visit():
                return True
            tracks[node] = None
            domains[:] = saved
        return False

    return dict(enumerate(tracks)) if visit() else None


def _assign(spans, nets, parents):
    best = _left_edge(spans, nets, parents)
    below_of, above, below = _chains(len(spans), parents)
    least = max((above[index] + below[index] + 1 for index in above), default=0)
    track_count = max(best.values(), default=-1) + 1
    while track_count - 1 >= max(least, 1):
        tighter = _fit(track_count - 1, spans, nets, below_of, above, below)
        if tighter is None:
            break
        best = tighter
        track_count -= 1
    return best


def _straighten(pieces, spans, parents, tracks):
    """Move pieces onto a neighbouring piece's track of the same net wherever the constraints allow, so fewer doglegs remain."""
    nets = [piece.net for piece in pieces]
    children = {index: set() for index in tracks}
    for index, above in parents.items():
        for parent in above:
            children[parent].add(index)
    neighbours = {index: set() for index in tracks}
    for i, piece in enumerate(pieces):
        for j in range(i + 1, len(pieces)):
            if nets[j] == piece.net and set(piece.ends) & set(pieces[j].ends):
                neighbours[i].add(j)
                neighbours[j].add(i)
    moved = True
    while moved:
        moved = False
        for index in sorted(tracks):
            for other in sorted(neighbours[index], key=lambda j: (tracks[j], j)):
                track = tracks[other]
                if track == tracks[index]:
                    continue
                if any(tracks[parent] >= track for parent in parents[index]):
                    continue
                if any(tracks[child] <= track for child in children[index]):
                    continue
                if any(tracks[j] == track and _overlap(spans, nets, index, j) for j in tracks if j != index):
                    continue
                before = len({tracks[j] for j in neighbours[index]} - {tracks[index]})
                after = len({tracks[j] for j in neighbours[index]} - {track})
                if after < before:
                    tracks[index] = track
                    moved = True
                    break


# PUBLIC API

def plan_channel(top_pins: Sequence[tuple[float, str]], bottom_pins: Sequence[tuple[float, str]],
                 x_left: float, x_right: float, exits: Mapping[str, str] | None = None,
                 pitch: float = DEFAULT_PITCH, width: float = DEFAULT_WIDTH, grow: bool = False) -> ChannelPlan:
    """Assign every net of a channel to tracks with the constrained left-edge algorithm and doglegs.

    top_pins and bottom_pins are lists of (x, net) in um on the 5 nm grid
    inside [x_left, x_right]. exits maps a net that leaves the channel to
    "left", "right" or "both", and its trunk is run out to that end. pitch is
    both the track pitch and the smallest spacing of pins on one edge, and
    width is the drawn width of branches and trunks.

    A top pin of net A and a bottom pin of net B closer than width plus the
    metal spacing share a column, so A's trunk must lie above B's there.
    Every net is split at each of its pin columns, so that it may change
    track there. A cycle that remains is broken by a dogleg in a free
    column, the one nearest the middle of a piece on the cycle. Where the
    channel has none, grow=True adds a column past the nearer end and the
    plan lists it in added_columns, and grow=False refuses the channel with
    a ValueError that names the cycle. Every bad parameter raises ValueError
    naming it.
    """
    if not isinstance(grow, bool):
        raise ValueError(f"grow: {grow!r} must be True or False")
    pitch_nm = um(pitch, "pitch")
    width_nm = um(width, "width")
    _check_rules(pitch_nm, width_nm)
    left_nm = um(x_left, "x_left")
    right_nm = um(x_right, "x_right")
    if right_nm <= left_nm:
        raise ValueError(f"x_right: {x_right} must be greater than x_left ({x_left})")
    top = _check_pins("top_pins", top_pins, left_nm, right_nm, pitch_nm)
    bottom = _check_pins("bottom_pins", bottom_pins, left_nm, right_nm, pitch_nm)
    exit_sides = _check_exits(exits)
    near = width_nm + METAL_SPACE

    # NETS AND TERMINALS
    nets = sorted({net for _, net in top + bottom} | set(exit_sides))
    terminals = {}
    for net in nets:
        top_xs = [x for x, name in top if name == net]
        bottom_xs = [x for x, name in bottom if name == net]
        side = exit_sides.get(net)
        count = len(top_xs) + len(bottom_xs) + (2 if side == "both" else 1 if side else 0)
        if count < 2:
            if top_xs or bottom_xs:
                edge = "top_pins" if top_xs else "bottom_pins"
                raise ValueError(f"{edge}: net {net!r} has one pin and no exit")
            raise ValueError(f"exits: net {net!r} has no pins and leaves only at the {side} end")
        ends = _groups(net, top_xs, bottom_xs, near)
        if side in ("left", "both"):
            ends.insert(0, _Terminal(net, left_nm, left_nm, None))
        if side in ("right", "both"):
            ends.append(_Terminal(net, right_nm, right_nm, None))
        terminals[net] = ends

    pieces = []
    for net in nets:
        ends = terminals[net]
        if len(ends) == 1:
            pieces.append(_Piece(net, (ends[0], ends[0])))
        pieces.extend(_Piece(net, pair) for pair in zip(ends, ends[1:]))

    # DOGLEGS IN FREE COLUMNS
    taken = {x for x, _ in top + bottom}
    added = []
    while True:
        edges = _constraints(pieces, top, bottom, near)
        cycle = _find_cycle(len(pieces), edges)
        if cycle is None:
            break
        choices = []
        for k, edge in enumerate(cycle):
            index = edge[0]
            arriving = cycle[k - 1][3]
            if arriving == edge[2]:
                continue
            piece = pieces[index]
            lo = min(end.first for end in piece.ends)
            hi = max(end.last for end in piece.ends)
            middle = (lo + hi) // 2
            inside = _free_column(middle, lo, hi, taken, near)
            if inside is not None:
                choices.append((0, abs(inside - middle), index, inside))
                continue
            anywhere = _free_column(middle, left_nm, right_nm, taken, near)
            if anywhere is not None:
                choices.append((1, abs(anywhere - middle), index, anywhere))
                continue
            choices.append((2, 0, index, middle))
        if not choices:
            raise ValueError(f"top_pins, bottom_pins: vertical constraint cycle {_describe(cycle)} lies within one column, which no dogleg can break")
        rank, _, index, x = min(choices)
        if rank == 2:
            if not grow:
                raise ValueError(f"top_pins, bottom_pins: vertical constraint cycle {_describe(cycle)} has no free column for a dogleg, and the channel may not grow")
            if x - left_nm < right_nm - x:
                old, left_nm = left_nm, min(left_nm, min(taken)) - pitch_nm
                x = left_nm
            else:
                old, right_nm = right_nm, max(right_nm, max(taken)) + pitch_nm
                x = right_nm
            pieces = _move_exits(pieces, old, x)
            added.append(x)
        taken.add(x)
        piece = pieces.pop(index)
        pieces.extend(_split(piece, x))

    # TRACKS
    spans = [_span(piece, left_nm, right_nm, width_nm) for piece in pieces]
    parents = {index: set() for index in range(len(pieces))}
    for upper, lower, _, _ in edges:
        parents[lower].add(upper)
    assigned = _assign(spans, [piece.net for piece in pieces], parents)
    _straighten(pieces, spans, parents, assigned)

    # RUNS AND JUNCTIONS
    # Pieces of one net on one track become one run where they overlap or
    # come closer than the metal spacing, to avoid a notch.
    runs = {}
    for index, piece in enumerate(pieces):
        runs.setdefault((piece.net, assigned[index]), []).append(spans[index])
    trunks = []
    for (net, track), intervals in sorted(runs.items()):
        intervals.sort()
        merged = [list(intervals[0])]
        for lo, hi in intervals[1:]:
            if lo < merged[-1][1] + METAL_SPACE:
                merged[-1][1] = max(merged[-1][1], hi)
            else:
                merged.append([lo, hi])
        trunks.extend(Trunk(net, track, _um(lo), _um(hi)) for lo, hi in merged)

    joined = {}
    for index, piece in enumerate(pieces):
        for end in piece.ends:
            if end.via is not None:
                joined.setdefault(end, set()).add(assigned[index])
    junctions = tuple(Junction(end.net, _um(end.via), tuple(_um(x) for x in end.top), tuple(_um(x) for x in end.bottom),
                               tuple(sorted(tracks)))
                      for end, tracks in sorted(joined.items(), key=lambda item: (item[0].net, item[0].via)))

    return ChannelPlan(tuple((_um(x), net) for x, net in top), tuple((_um(x), net) for x, net in bottom), exit_sides,
                       _um(left_nm), _um(right_nm), _um(pitch_nm), _um(width_nm), tuple(_um(x) for x in sorted(added)),
                       tuple(sorted(trunks, key=lambda t: (t.track, t.left, t.net))), junctions)


def channel_height(plan: ChannelPlan) -> float:
    """Smallest y_top - y_bottom in um that holds the plan's tracks.

    The outer tracks keep at least one pitch from the channel edges, and more
    where the shortest branch would otherwise fall under the area rule.
    """
    if not isinstance(plan, ChannelPlan):
        raise ValueError("plan: must be a ChannelPlan from plan_channel")
    if plan.track_count == 0:
        return 0.0
    pitch, width = round(plan.pitch / DBU), round(plan.width / DBU)
    return _um(2 * _edge_margin(pitch, width) + (plan.track_count - 1) * pitch)


def draw_channel(cell: db.Cell, plan: ChannelPlan, y_bottom: float, y_top: float) -> dict[str, list[db.Box]]:
    """Draw a planned channel into cell and return each net's Metal3 trunks as db.Box in database units.

    Trunks go on Metal3 (30/0), branches and doglegs on Metal2 (10/0) and
    junctions on Via2 (29/0) of cell.layout(), which must use a 0.001 um
    database unit. Tracks are counted down from y_top (um). Every branch
    starts exactly on its channel edge, where the row's own Metal2 is
    expected to meet it. A pin within a trunk reach of x_left or x_right
    draws up to that much past the channel end. Bad parameters raise
    ValueError before anything is drawn.
    """
    if not isinstance(plan, ChannelPlan):
        raise ValueError("plan: must be a ChannelPlan from plan_channel")
    if not isinstance(cell, db.Cell):
        raise ValueError("cell: must be a klayout.db.Cell")
    layout = cell.layout()
    if layout is None or abs(layout.dbu - DBU) > 1e-9:
        raise ValueError(f"cell: its layout must use a database unit of {DBU} um")
    bottom_nm = um(y_bottom, "y_bottom")
    top_nm = um(y_top, "y_top")
    needed = round(channel_height(plan) / DBU)
    if top_nm - bottom_nm < needed:
        raise ValueError(f"y_top: channel height {_um(top_nm - bottom_nm)} um is under the {_um(needed)} um needed for {plan.track_count} tracks")

    metal2 = layout.layer(*METAL2)
    via2 = layout.layer(*VIA2)
    metal3 = layout.layer(*METAL3)
    pitch, width = round(plan.pitch / DBU), round(plan.width / DBU)
    half = width // 2
    half_via = VIA_SIZE // 2
    margin = _edge_margin(pitch, width)

    def track_y(track):
        return top_nm - margin - track * pitch

    trunks = {}
    for trunk in plan.trunks:
        y = track_y(trunk.track)
        shape = db.Box(round(trunk.left / DBU), y - half, round(trunk.right / DBU), y + half)
        cell.shapes(metal3).insert(shape)
        trunks.setdefault(trunk.net, []).append(shape)

    # BRANCHES, PADS AND VIAS
    # A junction's pad spans its pins and every track that it joins, so that
    # a dogleg at a pin column is one piece of Metal2 with no notch.
    for junction in plan.junctions:
        ys = [track_y(track) for track in junction.tracks]
        low, high = min(ys), max(ys)
        x = round(junction.x / DBU)
        members = [round(value / DBU) for value in junction.top + junction.bottom] or [x]
        cell.shapes(metal2).insert(db.Box(min(members) - half, low - VIA_REACH, max(members) + half, high + VIA_REACH))
        for value in junction.top:
            value = round(value / DBU)
            cell.shapes(metal2).insert(db.Box(value - half, high - VIA_REACH, value + half, top_nm))
        for value in junction.bottom:
            value = round(value / DBU)
            cell.shapes(metal2).insert(db.Box(value - half, bottom_nm, value + half, low + VIA_REACH))
        for y in ys:
            cell.shapes(via2).insert(db.Box(x - half_via, y - half_via, x + half_via, y + half_via))

    return trunks
