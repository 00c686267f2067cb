import math
import re

from gabbro.characterise.array import STEP, figure, net_of, node_voltages, read_subckt
from gabbro.characterise.post import check_complete, number, spice_number

PAIRS = {"small": "prim_diff_pair_small", "large": "prim_diff_pair_large"}
MIRRORS = {"nmos": ("prim_mirror_nmos", 4), "pmos": ("prim_mirror_pmos", 1)}    # cell, drawn ratio
PAIR_QUANTITIES = ("da_ua", "db_ua", "s_v", "vid_mv", "residual_mv")
MIRROR_QUANTITIES = ("in_ua", "out_ua", "in_v")
PASSES = ("", "_tight")          # bench tolerances, then a hundredth of them
SIDE_UA = 100.0                  # each pair side, each mirror input
LIVE = 0.1                       # a side under this share of its due current is dead
RAIL = 0.05                      # V, a node this near a rail sits at it
CONVERGED = 1e-4                 # mV, the largest imbalance left by the pair's search, referred to its input
TERMINALS = ("gate", "drain", "source", "bulk")

# SIDES
MIRROR_SIDES = {("in", "in"): "a", ("in", "out"): "b"}
PAIR_ROLES = {"sides": {("ga", "da"): "a", ("gb", "db"): "b"}, "rail": "vss", "source": "s"}
MIRROR_ROLES = {"nmos": {"sides": MIRROR_SIDES, "rail": "vss", "source": "vss"},
                "pmos": {"sides": MIRROR_SIDES, "rail": "vdd", "source": "vdd"}}

NAME = re.compile(r"^[a-z]+_[a-z]+_(?:ua|v|mv)(?:_tight)?$")
LINE = re.compile(r"^([a-z]+)_([a-z]+_(?:ua|v|mv))(_tight)? = (\S+)$")


# BENCH LOGS

def read_cells(text, cells, quantities):
    """Per-cell values, as {pass: {key: {quantity: value}}}, from a bench log.

    A line whose name has the form cell_net_unit must name a known cell and
    quantity and parse, and every quantity of every cell must appear exactly
    once in both passes. Anything else raises ValueError.
    """
    found = {tight: {key: {} for key in cells} for tight in PASSES}
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or not NAME.match(words[0]):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        key, quantity, tight, value = match.groups()
        if key not in cells:
            raise ValueError(f"no cell {key} in the bench: {line!r}")
        if quantity not in quantities:
            raise ValueError(f"no net or quantity {quantity} in a cell {key}: {line!r}")
        table = found[tight or ""][key]
        if quantity in table:
            raise ValueError(f"{key}_{quantity}{tight or ''} appears twice")
        table[quantity] = number(value, line)

    check_complete(found, {key: (cell, quantities) for key, cell in cells.items()})
    return found


def read_pair(text):
    """Bias (vcm, vdrain in V) and per-cell values of the pair bench's log; a dead or unsettled pair raises ValueError."""
    bias = {name: figure(text, name) for name in ("vcm", "vdrain")}
    found = read_cells(text, PAIRS, PAIR_QUANTITIES)
    for tight, tables in found.items():
        where = " in the tight pass" if tight else ""
        for key, cell in PAIRS.items():
            values = tables[key]
            for side in ("da", "db"):
                current = values[f"{side}_ua"]
                if current < LIVE * SIDE_UA:
                    raise ValueError(f"{cell}: {side} carries {current:g} uA against {SIDE_UA:g} uA{where}, "
                                     "so its side is dead")
            if abs(values["residual_mv"]) > CONVERGED:
                raise ValueError(f"{cell}: the balance is {values['residual_mv']:g} mV short{where}, "
                                 "so the search did not converge")
            if not RAIL < values["s_v"] < bias["vdrain"] - RAIL:
                raise ValueError(f"{cell}: the tail node sits at {values['s_v']:g} V{where}, at a rail")
    return bias, found


def read_mirror(text):
    """Supply (V) and per-cell values of the mirror bench's log; a dead mirror raises ValueError."""
    supply = figure(text, "supply")
    found = read_cells(text, {key: cell for key, (cell, _) in MIRRORS.items()}, MIRROR_QUANTITIES)
    for tight, tables in found.items():
        where = " in the tight pass" if tight else ""
        for key, (cell, ratio) in MIRRORS.items():
            values = tables[key]
            if values["in_ua"] < LIVE * SIDE_UA:
                raise ValueError(f"{cell}: the input carries {values['in_ua']:g} uA against {SIDE_UA:g} uA{where}, "
                                 "so it is dead")
            if values["out_ua"] < LIVE * ratio * values["in_ua"]:
                raise ValueError(f"{cell}: the output carries {values['out_ua']:g} uA against "
                                 f"{ratio * values['in_ua']:g} uA{where}, so it is dead")
            if not RAIL < values["in_v"] < supply - RAIL:
                raise ValueError(f"{cell}: the input sits at {values['in_v']:g} V{where}, at a rail")
    return supply, found


def offset_mv(values):
    """v(ga) - v(gb) in mV that balances the drain currents, one linear step past the search's last point."""
    return values["vid_mv"] - values["residual_mv"]


def error_pct(values, ratio):
    """Output current against ratio times the input current, in percent."""
    return 100.0 * (values["out_ua"] / (ratio * values["in_ua"]) - 1.0)


# NETLISTS

def width(device):
    """A device's drawn width times its multiplier, in m."""
    params = dict(word.split("=", 1) for word in device["params"] if "=" in word)
    if "w" not in params:
        raise ValueError(f"{device['name']} has no w")
    value = spice_number(params["w"]) * spice_number(params.get("m", "1"))
    if value <= 0:
        raise ValueError(f"{device['name']} has a width of {value:g} m")
    return value


def polarity(device):
    """+1 for an NMOS device, -1 for a PMOS one."""
    return -1 if "pmos" in device["model"].lower() else 1


def sides(devices, roles):
    """The devices of sides a and b, by the nets of their gate and drain; dummies are left out.

    roles holds the sides by (gate, drain) nets, the rail net that ties the
    dummies and every body, and the net of every source.
    """
    found = {"a": [], "b": []}
    for device in devices:
        # The extractor names either diffusion the drain, so the one on the source net is taken as the source.
        if net_of(device["drain"]) == roles["source"] and net_of(device["source"]) != roles["source"]:
            device = dict(device, drain=device["source"], source=device["drain"])
        gate, drain = net_of(device["gate"]), net_of(device["drain"])
        if gate == roles["rail"] and drain == roles["rail"]:
            continue
        if (gate, drain) not in roles["sides"]:
            raise ValueError(f"{device['name']} has its gate on {gate} and its drain on {drain}, in no side")
        if net_of(device["source"]) != roles["source"] or net_of(device["bulk"]) != roles["rail"]:
            raise ValueError(f"{device['name']} has its source on {net_of(device['source'])} and its body on "
                             f"{net_of(device['bulk'])}, not on {roles['source']} and {roles['rail']}")
        found[roles["sides"][(gate, drain)]].append(device)
    for side, members in found.items():
        if not members:
            raise ValueError(f"no device on side {side}")
    return found


# HAND CALCULATION

def wiring_levels(text, cell, roles, currents, nets=None):
    """Each side device's width and terminal voltages against the ports, from the extracted wiring alone.

    Each side's current (A, currents by side) is shared among its devices by
    width, and enters at each drain piece and leaves at each source piece
    (the other way round for PMOS). Nets without current are taken as
    ideal, and nets limits the solve to some nets. Returns
    {side: [(width, {terminal: volts})]}.
    """
    _, devices, resistors = read_subckt(text, cell)
    found = sides(devices, roles)
    injections = {}
    for side, members in found.items():
        total = sum(width(d) for d in members)
        for device in members:
            amps = polarity(device) * currents[side] * width(device) / total
            for node, share in ((device["drain"], -amps), (device["source"], amps)):
                pieces = injections.setdefault(net_of(node), {})
                pieces[node] = pieces.get(node, 0.0) + share
    # numpy is imported here so that the post steps, which only read logs, run under a bare python3.
    import numpy as np

    solved = {}
    for net, pieces in injections.items():
        if nets is not None and net not in nets:
            continue
        try:
            solved[net] = node_voltages(resistors, pieces, net)
        except np.linalg.LinAlgError as error:
            raise ValueError(f"{cell}: the wiring of {net} cannot be solved ({error}), "
                             "so some piece is not tied to the port") from None

    def level(node):
        net = net_of(node)
        if net not in solved:
            return 0.0
        if node not in solved[net]:
            raise ValueError(f"{cell}: {node} has no place in the wiring of {net}")
        return solved[net][node]

    return {side: [(width(d), {t: level(d[t]) for t in TERMINALS}) for d in members]
            for side, members in found.items()}


def side_changes(levels, sensitivity, terminals=TERMINALS):
    """The width-weighted mean relative current change of each side, and each side's total width."""
    changes = {}
    for side, members in levels.items():
        total = sum(w for w, _ in members)
        change = sum(w * sum(sensitivity[t] * volts[t] for t in terminals) for w, volts in members) / total
        changes[side] = (change, total)
    return changes


def pair_offset_mv(levels, sensitivity, terminals=TERMINALS):
    """The input offset (mV) that balances the sides: (e_b - e_a + ln(w_b / w_a)) over the gate sensitivity."""
    changes = side_changes(levels, sensitivity, terminals)
    (change_a, width_a), (change_b, width_b) = changes["a"], changes["b"]
    return 1e3 * (change_b - change_a + math.log(width_b / width_a)) / sensitivity["gate"]


def mirror_error_pct(levels, sensitivity, ratio, gate_leak=0.0, terminals=TERMINALS):
    """The output error (%) against the drawn ratio.

    The input's gate settles so that the diode carries the input current,
    less the gate current of every device (gate_leak is one unit's gate
    current over its drain current), so the error is e_b - e_a with the
    width ratio and that loss on top.
    """
    changes = side_changes(levels, sensitivity, terminals)
    (change_a, width_a), (change_b, width_b) = changes["a"], changes["b"]
    diode = 1.0 / (1.0 + gate_leak * (width_a + width_b) / width_a)
    return 100.0 * (width_b / (width_a * ratio) * (1.0 + change_b - change_a) * diode - 1.0)


def plain_sensitivity(sensitivity, body):
    """Sensitivities for the plain recipe, which counts the source pieces alone (terminals=("source",)).

    A source piece's rise counts as gm/Id, and gmb/Id on top where the body
    sits on a quiet net of its own.
    """
    plain = dict(sensitivity)
    plain["source"] = -sensitivity["gate"] - (sensitivity["bulk"] if body else 0.0)
    return plain


def unit_deck(header, device, bias, step=STEP):
    """An ngspice deck of one unit at the bench's terminal voltages that prints its current and sensitivities.

    header holds the corner's model and temperature lines, bias the gate,
    drain, source and bulk voltages. The current is the drain current's
    magnitude, so the sensitivities d(ln |Id|)/dV of a PMOS unit have the
    other sign; gate_leak is the gate current over the drain current.
    """
    sign = "-" if polarity(device) > 0 else ""
    lines = ["* one unit, sensitivities"]
    lines += list(header)
    lines += [f"Vg g 0 {bias['gate']!r}", f"Vd d 0 {bias['drain']!r}", f"Vs s 0 {bias['source']!r}",
              f"Vb b 0 {bias['bulk']!r}",
              f"{device['name']} d g s b {device['model']} {' '.join(device['params'])}"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-9 abstol=1e-15 vntol=1e-12",
              "op", f"let current = {sign}i(vd)", f"let gate_leak = {sign}i(vg) / current", "print current gate_leak"]
    for terminal, source in (("gate", "vg"), ("drain", "vd"), ("source", "vs"), ("bulk", "vb")):
        value = bias[terminal]
        lines += [f"dc {source} {value - step!r} {value + step!r} {step!r}",
                  f"let id = {sign}i(vd)",
                  f"let {terminal}_sensitivity = (ln(id[2]) - ln(id[0])) / {2 * step!r}",
                  f"print {terminal}_sensitivity"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
