"""Sizing study of the DAC1 unit: mismatch, headroom at ss_hot and charge per transition of unit options."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

import numpy as np
from spicelib import RawRead

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gabbro.characterise import mismatch  # noqa: E402

STUDY_FILE = os.path.join(ROOT, "doc", "dac1", "sizing.json")
TABLE = os.path.join(ROOT, "doc", "dac1", "sizing.md")

CORNERS = {"tt": ("mos_tt", 27), "ss_hot": ("mos_ss", 125), "ff_cold": ("mos_ff", -40)}
VDD = {"tt": 1.2, "ss_hot": 1.08, "ff_cold": 1.32}
UNIT_CURRENT = 42.3e-6
PERIOD = 3.125e-9
EDGE = 50e-12
SWITCH = (3.0, 0.3)          # w, l of each steering device, one pair a segment
DRIVER = ((2.0, 0.13), (1.0, 0.13))
VH = 0.9
GD_LIMIT = 0.3               # 1/V, the source's (1/I) dI/dVds that counts as saturated
VH_GRID = [round(0.7 + 0.025 * k, 3) for k in range(13)]

# OPTIONS
# Each unit is two segments of series devices; w and l per device in um.
OPTIONS = {
    "wl2_a1152": dict(w=24.0, l=8.0, series=3),
    "wl3_a768": dict(w=24.0, l=8.0, series=2),
    "wl3_a1200": dict(w=30.0, l=10.0, series=2),
    "wl4_a1024": dict(w=32.0, l=8.0, series=2),
    "wl6_a1536": dict(w=48.0, l=8.0, series=2),
}
PAIR_CHOICE = "wl3_a768"
CASCODE = dict(w=8.0, l=0.3, vc=(0.7, 0.75, 0.8))

# Output cascodes: steering pair of 10/0.3 um into a cascode of 10/0.3 um on
# each side, with a keep-alive sink of 1/8 um on the array gate at each
# cascode's source, drivers from vh and cascode gates at vc. The drivers
# rise fast and fall slowly, so that both steering devices conduct at the
# crossing and the source's drain hardly dips.
OUTPUT = dict(switch=(10.0, 0.3), cascode=(10.0, 0.3), keep=(1.0, 8.0), vh=0.7, vc=0.85,
              driver=((6.0, 0.13), (0.6, 0.13)))
OUTPUT_OPTIONS = {
    "wl4_a1024": dict(w=32.0, l=8.0, series=2),
    "wl5_a1280": dict(w=40.0, l=8.0, series=2),
    "wl6_a1536": dict(w=48.0, l=8.0, series=2),
}
CHOSEN = "wl5_a1280"
GRID_VH = (0.65, 0.7, 0.75)
GRID_VC = (0.8, 0.85, 0.9)


# RUNS

def simulate(deck, folder):
    """Run one deck in folder with ngspice on one thread and return its raw file."""
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit"), folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-r", "run.raw", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "rror" in log and "fatal" in log:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    if not os.path.exists(os.path.join(folder, "run.raw")):
        raise RuntimeError(f"ngspice wrote no raw file in {folder}:\n{log[-2000:]}")
    return RawRead(os.path.join(folder, "run.raw"))


def trace(raw, name):
    names = {n.lower(): n for n in raw.get_trace_names()}
    if name.lower() not in names:
        raise KeyError(f"no trace {name} in the raw file, only {sorted(names)}")
    return np.real(np.asarray(raw.get_trace(names[name.lower()]).get_wave(0), dtype=complex))


def header(corner):
    mos, temp = CORNERS[corner]
    return f"* dac1 sizing\n.lib cornerMOSlv.lib {mos}\n.temp {temp}\n.options reltol=1e-5\n"


def stack(prefix, drain, gate, option, nodes):
    lines = []
    for k in range(option["series"]):
        top = drain if k == 0 else f"{prefix}{k}"
        bottom = "0" if k == option["series"] - 1 else f"{prefix}{k + 1}"
        lines.append(f"X{prefix}{k} {top} {gate} {bottom} 0 sg13_lv_nmos w={option['w']}u l={option['l']}u")
    nodes.extend(lines)


def reference(option, nodes, current):
    """Diode-connected copy of a segment fed with current, gate net g."""
    nodes.append(f"Iref 0 g {current}")
    stack("r", "g", "g", option, nodes)


# MEASUREMENTS

def gm_over_id(option, folder):
    """d ln I / d Vg of a segment at tt, by a gate offset of +-2 mV on the diode's voltage."""
    nodes = []
    reference(option, nodes, UNIT_CURRENT / 2)
    nodes.append("Eg gs 0 g 0 1")
    nodes.append("Voff gg gs 0")
    stack("s", "d", "gg", option, nodes)
    nodes.append("Vd d 0 0.45")
    deck = header("tt") + "\n".join(nodes) + "\n.dc Voff -2m 2m 2m\n.end\n"
    raw = simulate(deck, folder)
    current = -trace(raw, "i(vd)")
    return (current[2] - current[0]) / (current[1] * 4e-3)


def saturation_voltage(option, corner, folder):
    """Lowest drain voltage of a segment at which (1/I) dI/dVds falls to GD_LIMIT."""
    nodes = []
    reference(option, nodes, UNIT_CURRENT / 2)
    stack("s", "d", "g", option, nodes)
    nodes.append("Vd d 0 0.5")
    deck = header(corner) + "\n".join(nodes) + "\n.dc Vd 0.1 0.7 0.005\n.end\n"
    raw = simulate(deck, folder)
    volts = trace(raw, "v(d)")
    current = -trace(raw, "i(vd)")
    slope = np.gradient(current, volts) / current
    below = np.nonzero(slope <= GD_LIMIT)[0]
    if not len(below):
        raise RuntimeError(f"segment {option} never reaches {GD_LIMIT} /V at {corner}")
    return float(volts[below[0]])


def window(option, corner, folder):
    """For each vh: switched node at 0.6 V, slope 0.6 to 0.8 V, node steps per 0.1 V of the output."""
    nodes = []
    reference(option, nodes, UNIT_CURRENT / 2)
    stack("s", "node", "g", option, nodes)
    nodes.append(f"Xsw out vh node 0 sg13_lv_nmos w={SWITCH[0]}u l={SWITCH[1]}u")
    nodes.append("Vh vh 0 0.9")
    nodes.append("Vout out 0 0.7")
    deck = (header(corner) + "\n".join(nodes)
            + f"\n.dc Vout 0.6 0.8 0.1 Vh {VH_GRID[0]} {VH_GRID[-1]} 0.025\n.end\n")
    raw = simulate(deck, folder)
    node = trace(raw, "v(node)").reshape(len(VH_GRID), 3)
    current = -trace(raw, "i(vout)").reshape(len(VH_GRID), 3)
    rows = []
    for vh, n, i in zip(VH_GRID, node, current):
        rows.append(dict(vh=vh, node_at_0v6=float(n[0]), slope_pct=float(100 * (i[2] - i[0]) / i[1]),
                         step_low_mv=float(1000 * (n[1] - n[0])), step_high_mv=float(1000 * (n[2] - n[1]))))
    return rows


def usable(row):
    """Source and switch both saturated: slope within the row and the switch's step not yet rising."""
    return abs(row["slope_pct"]) <= 0.3 and row["step_low_mv"] <= 1.3 * row["step_high_mv"]


def bits_pwl(invert, vdd):
    bits = (0, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0)
    level = (lambda b: vdd if b ^ invert else 0.0)
    points = [f"0 {level(0)}"]
    previous = 0
    for k, bit in enumerate(bits):
        if bit != previous:
            points.append(f"{k * PERIOD:.6e} {level(previous)} {k * PERIOD + EDGE:.6e} {level(bit)}")
            previous = bit
    return "pwl(" + " ".join(points) + ")"


def charge(option, corner, low, folder, cascode=None, output=None, keep=True):
    """Charge per transition of one unit, outputs 0.1 V apart, in one of three forms.

    Plain: a steering pair at each segment's drain. cascode: a cascode
    between each segment and its pair. output: a cascode between each
    steering device and its output, with a keep-alive sink at its source
    unless keep is False.
    """
    vdd = VDD[corner]
    vh = output["vh"] if output else VH
    switch = output["switch"] if output else SWITCH
    nodes = [f"Vdd vdd 0 {vdd}", f"Vh vh 0 {vh}"]
    reference(option, nodes, UNIT_CURRENT / 2)
    for segment in range(2):
        top = f"u{segment}" if cascode is None else f"c{segment}"
        stack(f"s{segment}_", top, "g", option, nodes)
        if cascode is not None:
            nodes.append(f"Xc{segment} u{segment} vc c{segment} 0 sg13_lv_nmos w={cascode['w']}u l={cascode['l']}u")
        for side, gate in (("p", "gp"), ("n", "gn")):
            drain = f"out{side}" if output is None else f"m{side}{segment}"
            nodes.append(f"X{side}{segment} {drain} {gate} u{segment} 0 sg13_lv_nmos w={switch[0]}u l={switch[1]}u")
            if output is not None:
                w, l = output["cascode"]
                nodes.append(f"Xo{side}{segment} out{side} vc {drain} 0 sg13_lv_nmos w={w}u l={l}u")
                if keep:
                    w, l = output["keep"]
                    nodes.append(f"Xk{side}{segment} {drain} g 0 0 sg13_lv_nmos w={w}u l={l}u")
    if cascode is not None:
        nodes.append(f"Vc vc 0 {cascode['vc']}")
    if output is not None:
        nodes.append(f"Vc vc 0 {output['vc']}")
    (wp, lp), (wn, ln) = output["driver"] if output else DRIVER
    nodes += [f"Xdp gp db vh vh sg13_lv_pmos w={wp}u l={lp}u", f"Xdn gp db 0 0 sg13_lv_nmos w={wn}u l={ln}u",
              f"Xgp gn d vh vh sg13_lv_pmos w={wp}u l={lp}u", f"Xgn gn d 0 0 sg13_lv_nmos w={wn}u l={ln}u",
              f"Vd d 0 {bits_pwl(0, vdd)}", f"Vdb db 0 {bits_pwl(1, vdd)}",
              f"Vp outp 0 {low + 0.1}", f"Vn outn 0 {low}"]
    deck = header(corner) + "\n".join(nodes) + f"\n.tran 2p {12 * PERIOD:.6e} 0 10p\n.end\n"
    raw = simulate(deck, folder)
    time = trace(raw, "time")
    difference = trace(raw, "i(vn)") - trace(raw, "i(vp)")
    periods = []
    for k in range(1, 12):
        inside = (time >= k * PERIOD) & (time <= (k + 1) * PERIOD)
        t = np.concatenate(([k * PERIOD], time[inside], [(k + 1) * PERIOD]))
        y = np.interp(t, time, difference)
        periods.append(float(np.trapezoid(y, t)))
    q00 = (periods[0] + periods[4] + periods[10]) / 3
    q01 = (periods[1] + periods[5] + periods[7]) / 3
    q11 = (periods[2] + periods[8]) / 2
    q10 = (periods[3] + periods[6] + periods[9]) / 3
    unit = (q11 - q00) / 2
    error = (q01 + q10 - q00 - q11) / 2
    groups = ((0, 4, 10), (1, 5, 7), (2, 8), (3, 6, 9))
    history = max(max(periods[k] for k in g) - min(periods[k] for k in g) for g in groups)
    return dict(unit_fc=unit * 1e15, error_fc=error * 1e15, charge_pct=100 * error / unit,
                history_pct=100 * history / unit, current_lost_pct=100 * (1 - unit / (UNIT_CURRENT * PERIOD)))


def output_window(option, corner, folder):
    """One segment with its output cascode: node voltages at 0.6 V and the slope from 0.6 to 0.8 V."""
    nodes = []
    reference(option, nodes, UNIT_CURRENT / 2)
    stack("s", "node", "g", option, nodes)
    w, l = OUTPUT["switch"]
    nodes.append(f"Xsw mid vh node 0 sg13_lv_nmos w={w}u l={l}u")
    w, l = OUTPUT["cascode"]
    nodes.append(f"Xcas out vc mid 0 sg13_lv_nmos w={w}u l={l}u")
    w, l = OUTPUT["keep"]
    nodes.append(f"Xkeep mid g 0 0 sg13_lv_nmos w={w}u l={l}u")
    nodes += [f"Vh vh 0 {OUTPUT['vh']}", f"Vc vc 0 {OUTPUT['vc']}", "Vout out 0 0.7"]
    deck = header(corner) + "\n".join(nodes) + "\n.dc Vout 0.6 0.8 0.1\n.end\n"
    raw = simulate(deck, folder)
    node = trace(raw, "v(node)")
    mid = trace(raw, "v(mid)")
    current = -trace(raw, "i(vout)")
    return dict(node_at_0v6=float(node[0]), mid_at_0v6=float(mid[0]),
                slope_pct=float(100 * (current[2] - current[0]) / current[1]))


# STUDY

def job(task):
    kind, name, args = task
    with tempfile.TemporaryDirectory(prefix="dac1_sizing_", dir=os.path.join(ROOT, "build")) as folder:
        option = OPTIONS.get(name) or OUTPUT_OPTIONS[name]
        if kind == "gmid":
            return task, gm_over_id(option, folder)
        if kind == "vsat":
            return task, saturation_voltage(option, args, folder)
        if kind == "window":
            return task, window(option, args, folder)
        if kind == "charge":
            corner, low = args
            return task, charge(option, corner, low, folder)
        if kind == "cascode":
            corner, low, vc = args
            return task, charge(option, corner, low, folder, cascode=dict(CASCODE, vc=vc))
        if kind == "output":
            corner, low, vh, vc, keep = args
            return task, charge(option, corner, low, folder, output=dict(OUTPUT, vh=vh, vc=vc), keep=keep)
        if kind == "output_driver":
            corner, low = args
            return task, charge(option, corner, low, folder, output=dict(OUTPUT, driver=DRIVER))
        if kind == "output_window":
            return task, output_window(option, args, folder)
    raise ValueError(kind)


def tasks():
    for name in OPTIONS:
        yield ("gmid", name, None)
        yield ("vsat", name, "ss_hot")
        for corner in CORNERS:
            yield ("window", name, corner)
        for corner in ("tt", "ss_hot"):
            yield ("charge", name, (corner, 0.6))
    for corner in CORNERS:
        if corner != "ss_hot":
            yield ("vsat", PAIR_CHOICE, corner)
        for low in (0.6, 0.65, 0.7):
            yield ("charge", PAIR_CHOICE, (corner, low))
    for vc in CASCODE["vc"]:
        yield ("cascode", PAIR_CHOICE, ("ss_hot", 0.6, vc))
    for name in OUTPUT_OPTIONS:
        yield ("gmid", name, None)
        for corner in CORNERS:
            yield ("vsat", name, corner)
            yield ("output_window", name, corner)
            for low in (0.6, 0.65, 0.7):
                yield ("output", name, (corner, low, OUTPUT["vh"], OUTPUT["vc"], True))
        yield ("output", name, ("tt", 0.6, OUTPUT["vh"], OUTPUT["vc"], False))
        yield ("output", name, ("ss_hot", 0.6, OUTPUT["vh"], OUTPUT["vc"], False))
    for corner in ("tt", "ss_hot"):
        yield ("output_driver", CHOSEN, (corner, 0.6))
    for corner in CORNERS:
        for vh in GRID_VH:
            for vc in GRID_VC:
                yield ("output", CHOSEN, (corner, 0.6, vh, vc, True))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models",
                           "sg13g2_moslv_mismatch.lib")
    with open(library) as text:
        kit = mismatch.read_kit_mismatch(text.read())

    results = {}
    with ProcessPoolExecutor(arguments.workers) as pool:
        for (kind, name, args), value in pool.map(job, list(tasks())):
            results[(kind, name, json.dumps(args))] = value

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "benches", "gabbro"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    study = dict(generator="benches/dac1_sizing.py", commit=commit + ("-dirty" if dirty else ""),
                 unit_current=UNIT_CURRENT, switch=SWITCH, driver=DRIVER, vh=VH, options={})
    for name, option in OPTIONS.items():
        area = 2 * option["w"] * option["l"] * option["series"]
        gmid = results[("gmid", name, "null")]
        sigma = math.hypot(gmid * kit["delvto"], kit["factuo"]) / math.sqrt(area)
        entry = dict(option, w_over_l=2 * option["w"] / (option["series"] * option["l"]), gate_area_um2=area,
                     gm_over_id=gmid, sigma_pct=100 * sigma,
                     area_for_0p1_um2=area * (sigma / 1e-3) ** 2, area_for_0p07_um2=area * (sigma / 7e-4) ** 2,
                     vsat_ss_hot=results[("vsat", name, json.dumps("ss_hot"))], windows={}, charge={})
        for corner in CORNERS:
            rows = results[("window", name, json.dumps(corner))]
            good = [r["vh"] for r in rows if usable(r)]
            at_vh = next(r for r in rows if abs(r["vh"] - VH) < 1e-9)
            entry["windows"][corner] = dict(vh_low=min(good) if good else None, vh_high=max(good) if good else None,
                                            at_vh=at_vh)
        for corner in ("tt", "ss_hot"):
            entry["charge"][corner] = results[("charge", name, json.dumps([corner, 0.6]))]
        study["options"][name] = entry
    margins = {}
    for corner in CORNERS:
        at_vh = study["options"][PAIR_CHOICE]["windows"][corner]["at_vh"]
        vsat = results[("vsat", PAIR_CHOICE, json.dumps(corner))]
        margins[corner] = dict(node_at_0v6=at_vh["node_at_0v6"], source_saturation=vsat,
                               source_margin=at_vh["node_at_0v6"] - vsat, switch_vds_at_0v6=0.6 - at_vh["node_at_0v6"],
                               step_ratio=at_vh["step_low_mv"] / at_vh["step_high_mv"], slope_pct=at_vh["slope_pct"])
    study["pair"] = dict(name=PAIR_CHOICE, margins=margins, charge={
        corner: {str(low): results[("charge", PAIR_CHOICE, json.dumps([corner, low]))] for low in (0.6, 0.65, 0.7)}
        for corner in CORNERS})
    study["cascode"] = dict(CASCODE, vc=None, runs={
        str(vc): results[("cascode", PAIR_CHOICE, json.dumps(["ss_hot", 0.6, vc]))] for vc in CASCODE["vc"]})

    output = dict(OUTPUT, chosen=CHOSEN, options={})
    for name, option in OUTPUT_OPTIONS.items():
        area = 2 * option["w"] * option["l"] * option["series"]
        gmid = results[("gmid", name, "null")]
        sigma = math.hypot(gmid * kit["delvto"], kit["factuo"]) / math.sqrt(area)
        entry = dict(option, w_over_l=2 * option["w"] / (option["series"] * option["l"]), gate_area_um2=area,
                     gm_over_id=gmid, sigma_pct=100 * sigma, margins={}, charge={},
                     without_keep={c: results[("output", name, json.dumps([c, 0.6, OUTPUT["vh"], OUTPUT["vc"], False]))]
                                   for c in ("tt", "ss_hot")})
        for corner in CORNERS:
            window = results[("output_window", name, json.dumps(corner))]
            vsat = results[("vsat", name, json.dumps(corner))]
            entry["margins"][corner] = dict(window, source_saturation=vsat, source_margin=window["node_at_0v6"] - vsat)
            entry["charge"][corner] = {
                str(low): results[("output", name, json.dumps([corner, low, OUTPUT["vh"], OUTPUT["vc"], True]))]
                for low in (0.6, 0.65, 0.7)}
        output["options"][name] = entry
    output["grid"] = {corner: {f"{vh}/{vc}": results[("output", CHOSEN, json.dumps([corner, 0.6, vh, vc, True]))]
                               for vh in GRID_VH for vc in GRID_VC} for corner in CORNERS}
    output["plain_driver"] = {c: results[("output_driver", CHOSEN, json.dumps([c, 0.6]))] for c in ("tt", "ss_hot")}
    study["output"] = output

    os.makedirs(os.path.dirname(STUDY_FILE), exist_ok=True)
    with open(STUDY_FILE, "w") as handle:
        json.dump(study, handle, indent=1)
    with open(TABLE, "w") as handle:
        handle.write(tables(study))


def tables(study):
    lines = [f"Generated by `benches/dac1_sizing.py` at {study['commit']}; do not edit.", "",
             f"Unit options at {study['unit_current'] * 1e6:.1f} µA, two segments a unit, one steering pair of "
             f"{study['switch'][0]:g}/{study['switch'][1]:g} µm a segment, drivers from vh = {study['vh']} V. "
             "Schematic level, no wiring.", "",
             "| option | W/L | gate area (µm²) | gm/Id at tt (1/V) | sigma, equal-weight estimate (%) | area for 0.1 % | "
             "area for 0.07 % | source saturation at ss_hot (V) | vh window tt | vh window ss_hot | "
             "vh window ff_cold | charge at tt, 0.6/0.7 V (%) | charge at ss_hot, 0.6/0.7 V (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def span(window):
        if window["vh_low"] is None:
            return "none"
        return f"{window['vh_low']:.3f} to {window['vh_high']:.3f}"

    for name, entry in study["options"].items():
        lines.append(
            f"| {name} | {entry['w_over_l']:.1f} | {entry['gate_area_um2']:.0f} | {entry['gm_over_id']:.2f} | "
            f"{entry['sigma_pct']:.3f} | {entry['area_for_0p1_um2']:.0f} | {entry['area_for_0p07_um2']:.0f} | "
            f"{entry['vsat_ss_hot']:.3f} | {span(entry['windows']['tt'])} | {span(entry['windows']['ss_hot'])} | "
            f"{span(entry['windows']['ff_cold'])} | {entry['charge']['tt']['charge_pct']:.3f} | "
            f"{entry['charge']['ss_hot']['charge_pct']:.3f} |")
    pair = study["pair"]
    lines += ["", f"Option {pair['name']} with its pair alone, charge per transition in % of the unit's period charge:",
              "", "| corner | 0.6/0.7 V | 0.65/0.75 V | 0.7/0.8 V | unit charge (fC) |", "|---|---|---|---|---|"]
    for corner, places in pair["charge"].items():
        values = [places[str(low)]["charge_pct"] for low in (0.6, 0.65, 0.7)]
        lines.append(f"| {corner} | " + " | ".join(f"{v:.3f}" for v in values)
                     + f" | {places['0.6']['unit_fc']:.1f} |")
    lines += ["", f"Operating point of one segment of {pair['name']} at vh = {study['vh']} V with its output at 0.6 V. "
              f"The source counts as saturated where (1/I) dI/dVds falls to {GD_LIMIT} /V, and the switch while its "
              "node step for 0.6 to 0.7 V stays within 1.3 times the step for 0.7 to 0.8 V.", "",
              "| corner | switched node (V) | source saturation (V) | source margin (mV) | switch Vds (V) | "
              "step ratio | slope 0.6 to 0.8 V (%) |", "|---|---|---|---|---|---|---|"]
    for corner, m in pair["margins"].items():
        lines.append(f"| {corner} | {m['node_at_0v6']:.3f} | {m['source_saturation']:.3f} | "
                     f"{1000 * m['source_margin']:.0f} | {m['switch_vds_at_0v6']:.3f} | {m['step_ratio']:.2f} | "
                     f"{m['slope_pct']:.3f} |")
    lines += ["", f"Cascode of {study['cascode']['w']:g}/{study['cascode']['l']:g} µm under each pair, "
              "ss_hot, outputs 0.6/0.7 V:", "", "| vc (V) | charge (%) | unit current lost (%) |", "|---|---|---|"]
    for vc, run in study["cascode"]["runs"].items():
        lines.append(f"| {vc} | {run['charge_pct']:.3f} | {run['current_lost_pct']:.2f} |")

    output = study["output"]
    lines += ["", f"Output cascodes: steering devices of {output['switch'][0]:g}/{output['switch'][1]:g} µm, cascodes "
              f"of {output['cascode'][0]:g}/{output['cascode'][1]:g} µm at vc = {output['vc']} V, keep-alive sinks of "
              f"{output['keep'][0]:g}/{output['keep'][1]:g} µm, drivers of {output['driver'][0][0]:g} µm PMOS and "
              f"{output['driver'][1][0]:g} µm NMOS from vh = {output['vh']} V. Charge per "
              "transition in % at outputs 0.6/0.7, 0.65/0.75 and 0.7/0.8 V with the largest spread of equal "
              "periods (history, %) in brackets, and without the keep-alive sinks at 0.6/0.7 V.", "",
              "| option | W/L | gate area (µm²) | gm/Id at tt (1/V) | sigma, equal-weight estimate (%) | tt | ss_hot | "
              "ff_cold | no keep-alive, tt | no keep-alive, ss_hot |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in output["options"].items():
        cells = []
        for corner in CORNERS:
            cells.append(", ".join(f"{entry['charge'][corner][str(low)]['charge_pct']:.3f}" for low in (0.6, 0.65, 0.7))
                         + f" ({max(entry['charge'][corner][str(low)]['history_pct'] for low in (0.6, 0.65, 0.7)):.2f})")
        lines.append(f"| {name} | {entry['w_over_l']:.1f} | {entry['gate_area_um2']:.0f} | {entry['gm_over_id']:.2f} | "
                     f"{entry['sigma_pct']:.3f} | " + " | ".join(cells)
                     + f" | {entry['without_keep']['tt']['charge_pct']:.3f} | "
                     f"{entry['without_keep']['ss_hot']['charge_pct']:.3f} |")
    plain = output["plain_driver"]
    lines += ["", f"{output['chosen']} with drivers of {DRIVER[0][0]:g} µm PMOS and {DRIVER[1][0]:g} µm NMOS at "
              f"0.6/0.7 V: charge {plain['tt']['charge_pct']:.3f} % and history {plain['tt']['history_pct']:.3f} % "
              f"at tt, {plain['ss_hot']['charge_pct']:.3f} % and {plain['ss_hot']['history_pct']:.3f} % at ss_hot."]
    chosen = output["options"][output["chosen"]]
    lines += ["", f"Operating point of one segment of {output['chosen']} with its output at 0.6 V:", "",
              "| corner | source drain (V) | source saturation (V) | source margin (mV) | steering device Vds (V) | "
              "cascode Vds (V) | slope 0.6 to 0.8 V (%) |", "|---|---|---|---|---|---|---|"]
    for corner, m in chosen["margins"].items():
        lines.append(f"| {corner} | {m['node_at_0v6']:.3f} | {m['source_saturation']:.3f} | "
                     f"{1000 * m['source_margin']:.0f} | {m['mid_at_0v6'] - m['node_at_0v6']:.3f} | "
                     f"{0.6 - m['mid_at_0v6']:.3f} | {m['slope_pct']:.4f} |")
    lines += ["", f"{output['chosen']}, charge per transition in % at outputs 0.6/0.7 V against vh (rows) and vc "
              "(columns):", ""]
    for corner, grid in output["grid"].items():
        lines += [f"| {corner} | " + " | ".join(f"vc {vc}" for vc in GRID_VC) + " |",
                  "|---|" + "---|" * len(GRID_VC)]
        for vh in GRID_VH:
            lines.append(f"| vh {vh} | " + " | ".join(f"{grid[f'{vh}/{vc}']['charge_pct']:.3f}" for vc in GRID_VC)
                         + " |")
        lines.append("")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    main()
