import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from gabbro.characterise.post import check_complete, number, spice_number, unit_currents

CELLS = {"small": ("prim_current_array_small", ("o1", "o2")),
         "mirror": ("prim_current_array_mirror", ("vb", "o1", "o2"))}
PASSES = ("", "_tight")          # bench tolerances, then a hundredth of them
LIVE = 0.1                       # a unit under this share of its cell's largest is dead
SUPPLY = "vss"
GATE = "vb"
STEP = 1e-3                      # V, each terminal's step in the segment deck
RUN_TIMEOUT = 120                # s

UNIT = re.compile(r"^([a-z]+)_(\w+?)_unit_ua(_tight)? = (\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# BENCH LOG

def read_units(text):
    """Unit currents in uA, as {pass: {cell: {net: current}}}, from the bench's log.

    Every line that holds a unit current must name a known cell and net and
    parse, every net of both cells must appear exactly once in both passes,
    and no unit may be dead. Anything else raises ValueError.
    """
    units = {tight: {key: {} for key in CELLS} for tight in PASSES}
    for raw in text.splitlines():
        line = raw.strip()
        if "_unit_ua" not in line:
            continue
        match = UNIT.match(line)
        if not match:
            raise ValueError(f"unparsed unit line: {line!r}")
        key, net, tight, value = match.groups()
        if key not in CELLS or net not in CELLS[key][1]:
            raise ValueError(f"no net {net} in a cell {key}: {line!r}")
        table = units[tight or ""][key]
        if net in table:
            raise ValueError(f"{key} {net}{tight or ''} appears twice")
        table[net] = number(value, line)

    check_complete(units, CELLS)
    for tight, cells in units.items():
        where = " in the tight pass" if tight else ""
        for key, (cell, _) in CELLS.items():
            largest = max(cells[key].values())
            for net, value in cells[key].items():
                if value <= 0 or value < LIVE * largest:
                    raise ValueError(f"{cell}: the unit of {net} carries {value:g} uA against {largest:g} uA{where}, "
                                     "so it is dead")
    return units


def spread_pct(currents):
    """Largest less smallest of the unit currents over their mean, in percent."""
    values = unit_currents(currents)
    mean = sum(values) / len(values)
    return 100.0 * (max(values) - min(values)) / mean


def figures(text, name):
    """Every value printed as 'name = value' in a log; none, or one that does not parse, raises ValueError."""
    values = []
    for raw in text.splitlines():
        match = FIGURE.match(raw.strip())
        if match and match.group(1) == name:
            values.append(number(match.group(2), raw.strip()))
    if not values:
        raise ValueError(f"no line '{name} = value' in the log")
    return values


def figure(text, name):
    values = figures(text, name)
    if len(values) != 1:
        raise ValueError(f"{name} is printed {len(values)} times")
    return values[0]


# NETLISTS

def net_of(node):
    """The schematic net of an extracted node: o1__label0xt1 is a piece of o1."""
    return node.split("__")[0]


def read_subckt(text, cell):
    """Ports, devices and resistors of one subcircuit.

    A device is a dict of its name, drain, gate, source, bulk, model and
    parameter words; a resistor is (a, b, ohms).
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    devices = []
    resistors = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            continue
        if head.startswith(".ends"):
            break
        if head.startswith("x") and len(words) >= 6:
            drain, gate, source, bulk = words[1:5]
            devices.append(dict(name=words[0], drain=drain, gate=gate, source=source, bulk=bulk,
                                model=words[5], params=words[6:]))
        elif head.startswith("r") and len(words) >= 4:
            try:
                ohms = spice_number(words[3])
            except ValueError:
                raise ValueError(f"{cell}: unparsed resistor {line!r}") from None
            if not math.isfinite(ohms) or ohms <= 0:
                raise ValueError(f"{cell}: resistor {words[0]} of {words[3]} ohms")
            resistors.append((words[1], words[2], ohms))
    if ports is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return ports, devices, resistors


def segments(devices, ports):
    """The segments of an array, bottom device first, each with its output net.

    A segment starts at a device with its gate on vb and its source on vss,
    and runs up through the devices that share a node until a drain reaches
    a port. Dummies have their gates on vss and are left out.
    """
    by_source = {}
    for device in devices:
        by_source.setdefault(device["source"], []).append(device)
    found = []
    for device in devices:
        if net_of(device["gate"]) != GATE or net_of(device["source"]) != SUPPLY:
            continue
        chain = [device]
        while net_of(chain[-1]["drain"]) not in ports:
            above = [d for d in by_source.get(chain[-1]["drain"], []) if net_of(d["gate"]) == GATE]
            if len(above) != 1 or len(chain) > len(devices):
                raise ValueError(f"the segment from {device['name']} stops at {chain[-1]['drain']} "
                                 f"with {len(above)} devices above it")
            chain.append(above[0])
        found.append(dict(net=net_of(chain[-1]["drain"]), devices=chain))
    if not found:
        raise ValueError("no segment with its gate on vb and its source on vss")
    return found


def node_voltages(resistors, injections, net):
    """Voltages (V) of a net's pieces against its port, with currents (A) injected at some pieces."""
    # numpy is imported here so that the post step, which only reads logs, runs under a bare python3.
    import numpy as np

    nodes = sorted({n for a, b, _ in resistors for n in (a, b) if net_of(n) == net} - {net})
    index = {n: k for k, n in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        if net_of(a) != net or net_of(b) != net:
            continue
        for x, y in ((a, b), (b, a)):
            if x in index:
                conductance[index[x], index[x]] += 1 / ohms
                if y in index:
                    conductance[index[x], index[y]] -= 1 / ohms
    current = np.zeros(len(nodes))
    for node, amps in injections.items():
        if node == net:
            continue
        if node not in index:
            raise ValueError(f"{node} is not a piece of {net} in the wiring")
        current[index[node]] += amps
    solved = np.linalg.solve(conductance, current) if nodes else []
    voltages = {n: float(v) for n, v in zip(nodes, solved)}
    voltages[net] = 0.0
    return voltages


# HAND CALCULATION

def wiring_drops(text, cell, unit_current, nets=None):
    """Each segment's terminal voltages against the ports, from the extracted wiring alone.

    Every segment draws unit_current in at its drain and out at its source;
    the gate pieces carry only what a diode-connected net's drains draw.
    nets limits the solve to some nets (the others count as ideal wires).
    Returns the segments, each with gate, drain, source and bulk in volts
    (for several devices, their mean).
    """
    ports, devices, resistors = read_subckt(text, cell)
    found = segments(devices, ports)
    injections = {}
    for segment in found:
        drain = segment["devices"][-1]["drain"]
        source = segment["devices"][0]["source"]
        injections.setdefault(net_of(drain), {}).setdefault(drain, 0.0)
        injections[net_of(drain)][drain] -= unit_current
        injections.setdefault(SUPPLY, {}).setdefault(source, 0.0)
        injections[SUPPLY][source] += unit_current
    solved = {}
    for net in {net_of(n) for n in ports} | {GATE, SUPPLY}:
        if nets is not None and net not in nets:
            continue
        solved[net] = node_voltages(resistors, injections.get(net, {}), net)

    def level(node):
        net = net_of(node)
        if net not in solved:
            return 0.0
        if node not in solved[net]:
            raise ValueError(f"{cell}: {node} has no place in the wiring of {net}")
        return solved[net][node]

    for segment in found:
        chain = segment["devices"]
        segment["gate"] = sum(level(d["gate"]) for d in chain) / len(chain)
        segment["bulk"] = sum(level(d["bulk"]) for d in chain) / len(chain)
        segment["drain"] = level(chain[-1]["drain"])
        segment["source"] = level(chain[0]["source"])
    return found


def predict(found, sensitivity, reference=None, gate_leak=0.0):
    """Each net's unit current error (%) and their spread (%).

    sensitivity maps gate, drain, source and bulk to d(ln I)/dV of one
    segment. With reference None the gate holds the mean of every segment
    (a servo on the outputs), otherwise the mean of the reference net's
    segments (a diode). gate_leak is one segment's gate current over its
    drain current, which a diode's port current carries for every segment.
    """
    errors = []
    for segment in found:
        errors.append(sum(sensitivity[t] * segment[t] for t in ("gate", "drain", "source", "bulk")))
    held = [e for e, s in zip(errors, found) if reference is None or s["net"] == reference]
    if not held:
        raise ValueError(f"no segment of the reference net {reference}")
    level = sum(held) / len(held)
    offset = 0.0
    if reference is not None:
        offset = -gate_leak * len(found) / len(held)
    nets = {}
    for error, segment in zip(errors, found):
        nets.setdefault(segment["net"], []).append(error - level)
    result = {}
    for net, values in nets.items():
        result[net] = 100 * (sum(values) / len(values) + (offset if net != reference else 0.0))
    return result, max(result.values()) - min(result.values())


def segment_deck(header, devices, gate, drain, step=STEP):
    """An ngspice deck of one segment of the schematic that prints its current and sensitivities.

    header holds the corner's model and temperature lines. Each terminal
    steps by +-step in turn; the sensitivities are d(ln I)/dV of the drain
    current, and gate_leak is the gate current over the drain current.
    """
    last = len(devices) - 1
    lines = ["* one array segment, sensitivities"]
    lines += list(header)
    lines += [f"Vg g 0 {gate!r}", f"Vd d 0 {drain!r}", "Vs s 0 0", "Vb b 0 0"]
    for k, device in enumerate(devices):
        source = "s" if k == 0 else f"n{k}"
        drain_node = "d" if k == last else f"n{k + 1}"
        lines.append(f"{device['name']} {drain_node} g {source} b {device['model']} {' '.join(device['params'])}")
    lines += [".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-9 abstol=1e-15 vntol=1e-12",
              "op", "let current = -i(vd)", "let gate_leak = -i(vg) / current", "print current gate_leak"]
    for terminal, source, value in (("gate", "vg", gate), ("drain", "vd", drain), ("source", "vs", 0.0),
                                    ("bulk", "vb", 0.0)):
        lines += [f"dc {source} {value - step!r} {value + step!r} {step!r}",
                  "let id = -i(vd)",
                  f"let {terminal}_sensitivity = (ln(id[2]) - ln(id[0])) / {2 * step!r}",
                  f"print {terminal}_sensitivity"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_segment(deck, folder):
    """Runs a segment deck in folder with the kit's .spiceinit; returns its current, gate leak and sensitivities."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    path = os.path.join(folder, "segment.sp")
    with open(path, "w") as out:
        out.write(deck)
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    try:
        run = subprocess.run(["ngspice", "-b", "segment.sp"], cwd=folder, env=env, capture_output=True,
                             text=True, timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"ngspice on {path} did not finish: {error}") from None
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice on {path} failed (exit {run.returncode}):\n{log[-2000:]}")
    result = dict(current=figure(log, "current"), gate_leak=figure(log, "gate_leak"))
    result["sensitivity"] = {t: figure(log, f"{t}_sensitivity") for t in ("gate", "drain", "source", "bulk")}
    if result["current"] <= 0:
        raise RuntimeError(f"the segment in {path} carries {result['current']} A")
    return result


def corner_header(run_deck):
    """The model and temperature lines of a sign-off run deck."""
    header = [line for line in run_deck.splitlines()
              if line.lower().startswith((".lib", ".temp", ".option seed"))
              or (line.lower().startswith(".include") and "cells.spice" not in line)]
    if not any(line.lower().startswith(".lib") for line in header):
        raise ValueError("the run deck holds no .lib line")
    return header


def metal1_sheet():
    """Metal1 sheet resistance (ohm per square) that Magic's typical extraction takes from the kit."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    try:
        text = path.read_text()
    except OSError as error:
        raise RuntimeError(f"cannot read the kit's extraction rules: {error}") from None
    typical = text.split("variants (),(lvs)", 1)
    match = re.search(r"^\s*resist\s+\(allm1\)/metal1\s+(\d+)", typical[-1], re.MULTILINE)
    if len(typical) != 2 or not match:
        raise RuntimeError(f"no typical Metal1 resistance in {path}")
    return int(match.group(1)) / 1000
