import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import kit_estimates as kit  # noqa: E402
from gabbro.characterise import estimates  # noqa: E402

RUNS = os.path.join(ROOT, "build", "stage1_options")
GM1_DECK = os.path.join(ROOT, "benches", "estimates", "gm1.sp")
NOISE_DECK = os.path.join(ROOT, "benches", "stage1", "noise.sp")
OUTPUT = os.path.join(ROOT, "doc", "synthesis", "stage1_options")

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_fastrc")
WORKERS = 4
HD3_LIMIT_DBC = -70.0
MARGIN_LIMIT_V = 0.05
TODAY_CURRENT = 0.6e-3
BOLTZMANN = 1.380649e-23
DAC1_GM_OVER_ID = 5.0
UNIT = 0.025                  # V differential per quantizer unit

# STAGE SIZES
# Sizes are given at 0.6 mA a side. Every width (and finger count) scales with the tail
# current and every length stays, so a device keeps its current density.
PAIR = {"w_pair": 320e-6, "ng_pair": 40}
CURRENTS = (0.6e-3, 0.8e-3, 1.0e-3)
DEGENERATION = {"w_deg": 2e-6, "l_deg": 9e-6}
DEGENERATION_FACTORS = (0.8, 0.85, 0.9, 0.95, 1.0)      # of l_deg, tried for HD3
LOADS = {
    "480/2": {"w_load": 480e-6, "l_load": 2e-6, "l_load_deg": 0},
    "960/4": {"w_load": 960e-6, "l_load": 4e-6, "l_load_deg": 0},
    "400/2": {"w_load": 400e-6, "l_load": 2e-6, "l_load_deg": 0},
    "1920/2 R10": {"w_load": 1920e-6, "l_load": 2e-6, "l_load_deg": 10e-6},
    "3840/2 R12": {"w_load": 3840e-6, "l_load": 2e-6, "l_load_deg": 12e-6},
    "3840/2 R15": {"w_load": 3840e-6, "l_load": 2e-6, "l_load_deg": 15e-6},
}
TAILS = {
    "240/2": {"w_tail": 240e-6, "l_tail": 2e-6, "l_tail_deg": 0},
    "480/4": {"w_tail": 480e-6, "l_tail": 4e-6, "l_tail_deg": 0},
    "960/2 R4": {"w_tail": 960e-6, "l_tail": 2e-6, "l_tail_deg": 4e-6},
    "1440/2 R5": {"w_tail": 1440e-6, "l_tail": 2e-6, "l_tail_deg": 5e-6},
}
RESISTOR_WIDTH = 20e-6        # load and tail degeneration, rppd
FINGER_WIDTH = 10e-6          # loads and tails


def option_grid(chosen):
    grid = []
    for current in CURRENTS:
        factor = chosen[current]
        grid += [(current, factor, load, "240/2") for load in LOADS]
        grid += [(current, factor, "480/2", tail) for tail in TAILS if tail != "240/2"]

        # The combined options also run at today's Rdeg length, which keeps today's HD3.
        grid += [(current, length, load, "1440/2 R5") for load in ("3840/2 R12", "3840/2 R15")
                 for length in (factor, 1.0)]
    return grid


def stage_parameters(current, factor, load=None, tail=None):
    scale = current / TODAY_CURRENT
    values = {"tail_current": current, "w_pair": PAIR["w_pair"] * scale, "ng_pair": round(PAIR["ng_pair"] * scale),
              "w_deg": DEGENERATION["w_deg"] * scale, "l_deg": DEGENERATION["l_deg"] * factor}
    if load:
        sizes = LOADS[load]
        values.update(w_load=sizes["w_load"] * scale, l_load=sizes["l_load"],
                      ng_load=round(sizes["w_load"] * scale / FINGER_WIDTH),
                      w_load_deg=RESISTOR_WIDTH * scale, l_load_deg=sizes["l_load_deg"])
    if tail:
        sizes = TAILS[tail]
        values.update(w_tail=sizes["w_tail"] * scale, l_tail=sizes["l_tail"],
                      ng_tail=round(sizes["w_tail"] * scale / FINGER_WIDTH),
                      w_tail_deg=RESISTOR_WIDTH * scale, l_tail_deg=sizes["l_tail_deg"])
    return values


# RUNS

def write_deck(template, name, values):
    with open(template) as source:
        text = source.read()
    for key, value in values.items():
        number = str(value) if isinstance(value, int) else f"{value:.6g}"
        text, count = re.subn(rf"(?m)^(\.param\b.*?\b{key}=)\S+", lambda match: match.group(1) + number, text)
        if count != 1:
            raise ValueError(f"{name}: .param {key} found {count} times in {template}")
    written = estimates.deck_parameters(text)
    for key, value in values.items():
        if not math.isclose(written[key], value, rel_tol=1e-5, abs_tol=1e-12):
            raise ValueError(f"{name}: {key} reads back as {written[key]}, not {value}")
    with open(os.path.join(kit.DECKS, name + ".sp"), "w") as deck:
        deck.write(text)
    return written


def run_all(decks, pdk_root):
    jobs = [(deck, corner) for deck in decks for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(jobs, pool.map(lambda job: kit.run_deck(*job, pdk_root), jobs)))


# FIGURES

def thermal_snr(density_nv):
    signal = (0.2 * 10 ** (-3 / 20)) ** 2 / 2
    return 10 * math.log10(signal / ((density_nv * 1e-9) ** 2 * 10e6))


def dac1_nv(gm1, corner):
    temperature = kit.CORNERS[corner]["temperature_c"] + 273.15
    power = 8 * 4 * BOLTZMANN * temperature * (2 / 3) * DAC1_GM_OVER_ID * gm1 * UNIT
    return math.sqrt(power) / gm1 * 1e9


def gm1_corner(run, parameters):
    figures = kit.gm1_figures(*run, parameters)
    difference = abs(figures["hd3_fit_dbc"] - figures["hd3_fft_dbc"])
    if difference > kit.AGREEMENT_DB:
        raise ValueError(f"HD3 from the fit and the FFT are {difference:.2f} dB apart in {run[1]}")
    return {"gm1_s": figures["gm1_s"], "rdeg_ohm": figures["rdeg_ohm"], "hd3_fit_dbc": figures["hd3_fit_dbc"],
            "hd3_fft_dbc": figures["hd3_fft_dbc"], "worst_hd3_dbc": max(figures["hd3_fit_dbc"], figures["hd3_fft_dbc"])}


def noise_corner(figures, parameters, gm1, corner):
    groups = dict(kit.NOISE_GROUPS)
    if parameters["l_load_deg"] > 0:
        groups["load_resistors"] = ["onoise_n.xrlp.nr1", "onoise_n.xrln.nr1"]
    if parameters["l_tail_deg"] > 0:
        groups["tail_resistors"] = ["onoise_n.xrtp.nr1", "onoise_n.xrtn.nr1"]
    breakdown = estimates.noise_breakdown(figures, "onoise_spectrum", "inoise_spectrum", groups, kit.NOISE_FLICKER)
    bias = estimates.require(figures, [
        "tail_a", "load_a", "supply_a", "load_drop_v", "tail_drop_v", "load_vsd_v", "load_vdsat_v", "tail_vds_v",
        "tail_vdsat_v", "half_load_vsd_v", "half_load_vdsat_v", "nominal_tail_vds_v", "nominal_tail_vdsat_v"])
    for name in ("tail_a", "load_a"):
        error = abs(bias[name] / parameters["tail_current"] - 1)
        if error > kit.SERVO_TOLERANCE:
            raise ValueError(f"{name} is {bias[name]:.6g} A against {parameters['tail_current']:.6g} A")

    density = breakdown["input_density"] * 1e9
    dac1 = dac1_nv(gm1["gm1_s"], corner)
    return {
        "tail_ma": bias["tail_a"] * 1e3,
        "supply_ma": bias["supply_a"] * 1e3,
        "gm1_ms": gm1["gm1_s"] * 1e3,
        "rdeg_ohm": gm1["rdeg_ohm"],
        "hd3_fit_dbc": gm1["hd3_fit_dbc"],
        "hd3_fft_dbc": gm1["hd3_fft_dbc"],
        "noise_gain_ms": breakdown["gain_s"] * 1e3,
        "input_nv": density,
        "input_thermal_nv": breakdown["input_thermal_density"] * 1e9,
        "contributions_nv": {group: values["input_density"] * 1e9 for group, values in breakdown["groups"].items()},
        "dac1_nv": dac1,
        "snr_db": thermal_snr(density),
        "snr_with_dac1_db": thermal_snr(math.hypot(density, dac1)),
        "load_drop_v": bias["load_drop_v"],
        "tail_drop_v": bias["tail_drop_v"],
        "load_margin_v": bias["load_vsd_v"] - bias["load_vdsat_v"],
        "half_swing_load_margin_v": bias["half_load_vsd_v"] - bias["half_load_vdsat_v"],
        "tail_margin_v": bias["tail_vds_v"] - bias["tail_vdsat_v"],
        "nominal_tail_margin_v": bias["nominal_tail_vds_v"] - bias["nominal_tail_vdsat_v"],
        "load_vdsat_v": bias["load_vdsat_v"],
        "tail_vdsat_v": bias["tail_vdsat_v"],
    }


def verdict(corners):
    least = {key: min(corners[c][key] for c in CORNERS) for key in
             ("load_margin_v", "half_swing_load_margin_v", "tail_margin_v", "nominal_tail_margin_v")}
    hd3, hd3_corner = max((max(corners[c]["hd3_fit_dbc"], corners[c]["hd3_fft_dbc"]), c) for c in CORNERS)
    linear = hd3 <= HD3_LIMIT_DBC and least["tail_margin_v"] >= MARGIN_LIMIT_V
    return {"worst_hd3_dbc": hd3, "worst_hd3_corner": hd3_corner, "least_margins_v": least,
            "meets": linear and least["load_margin_v"] >= MARGIN_LIMIT_V,
            "meets_half_swing": linear and least["half_swing_load_margin_v"] >= MARGIN_LIMIT_V}


# DEGENERATION CHOICE

def choose_degeneration(pdk_root):
    candidates = {}
    for current in CURRENTS:
        for factor in DEGENERATION_FACTORS:
            name = f"gm1_{current * 1e6:.0f}ua_{factor * 100:.0f}"
            candidates[name] = (current, factor, write_deck(GM1_DECK, name, stage_parameters(current, factor)))
    runs = run_all(candidates, pdk_root)

    table, chosen, gm1 = {}, {}, {}
    for name, (current, factor, parameters) in candidates.items():
        gm1[current, factor] = {corner: gm1_corner(runs[name, corner], parameters) for corner in CORNERS}
        worst = max(gm1[current, factor][corner]["worst_hd3_dbc"] for corner in CORNERS)
        table.setdefault(f"{current * 1e3:.1f}", []).append(
            {"l_deg_um": parameters["l_deg"] * 1e6, "w_deg_um": parameters["w_deg"] * 1e6, "worst_hd3_dbc": worst,
             "corners": gm1[current, factor]})
        if worst <= HD3_LIMIT_DBC and current not in chosen:
            chosen[current] = factor
    missing = [current for current in CURRENTS if current not in chosen]
    if missing:
        raise RuntimeError(f"no degeneration length holds HD3 at {HD3_LIMIT_DBC} dBc for {missing} A")
    return chosen, gm1, table


def best_three(results, key):
    today = results[0]["corners"]["ss_hot"]
    ranked = sorted((r["corners"]["ss_hot"] | {"name": r["name"]} for r in results if r[key]),
                    key=lambda hot: -hot["snr_with_dac1_db"])
    return [{"name": hot["name"], "snr_with_dac1_db": hot["snr_with_dac1_db"],
             "gain_db": hot["snr_with_dac1_db"] - today["snr_with_dac1_db"],
             "extra_current_ma": hot["supply_ma"] - today["supply_ma"]} for hot in ranked[:3]]


# OUTPUT

def circuit(parameters):
    um = 1e6
    result = {
        "pair": f"{parameters['w_pair'] * um:.4g}/{parameters['l_pair'] * um:g} ng {parameters['ng_pair']:g}",
        "degeneration": f"rppd {parameters['w_deg'] * um:.4g}/{parameters['l_deg'] * um:.4g}",
        "loads": f"{parameters['w_load'] * um:.4g}/{parameters['l_load'] * um:g} ng {parameters['ng_load']:g}",
        "tails": f"{parameters['w_tail'] * um:.4g}/{parameters['l_tail'] * um:g} ng {parameters['ng_tail']:g}",
    }
    for group, prefix in (("load_resistors", "load"), ("tail_resistors", "tail")):
        if parameters[f"l_{prefix}_deg"] > 0:
            result[group] = (f"rppd {parameters[f'w_{prefix}_deg'] * um:.4g}/"
                             f"{parameters[f'l_{prefix}_deg'] * um:.4g}")
    return result


def table_row(option):
    hot, values, margins = option["corners"]["ss_hot"], option["circuit"], option["least_margins_v"]
    loads = " + ".join(values[key] for key in ("loads", "load_resistors") if key in values)
    tails = " + ".join(values[key] for key in ("tails", "tail_resistors") if key in values)
    parts = ", ".join(f"{hot['contributions_nv'][group]:.1f}" if group in hot["contributions_nv"] else "-"
                      for group in ("loads", "tails", "degeneration", "pair", "load_resistors", "tail_resistors"))
    cells = [
        option["name"], f"{option['current_ma']:.1f}", loads, tails, values["degeneration"], f"{hot['gm1_ms']:.3f}",
        f"{option['worst_hd3_dbc']:.1f} ({option['worst_hd3_corner']})", f"{hot['input_nv']:.2f}", parts,
        f"{hot['snr_db']:.1f}, {hot['snr_with_dac1_db']:.1f}", f"{hot['supply_ma']:.2f}",
        f"{margins['load_margin_v'] * 1e3:.0f}, {margins['half_swing_load_margin_v'] * 1e3:.0f}",
        f"{margins['tail_margin_v'] * 1e3:.0f}, {margins['nominal_tail_margin_v'] * 1e3:.0f}",
        f"{'yes' if option['meets'] else 'no'}, {'yes' if option['meets_half_swing'] else 'no'}",
    ]
    return "| " + " | ".join(cells) + " |"


def markdown(document):
    assumptions = document["assumptions"]
    lines = [
        f"Generated by `{document['command']}` at {document['commit']} from benches/stage1_options.py. Do not edit.",
        "",
        "Widths are at the option's own tail current. Noise is referred to the input at 1 MHz at ss_hot. Margins "
        f"are the least over {', '.join(CORNERS)}. Load margins are taken with the output at the top of the full "
        f"swing ({assumptions['output_swing_v']} V differential peak) and of half of it. Tail margins are taken with "
        f"the input common mode at {assumptions['cm_low_v']} V and at {assumptions['cm_v']} V, with the -3 dBFS peak "
        f"across the input. No input common-mode range is specified yet, so {assumptions['cm_low_v']} V is an assumed "
        "lowest value. Gm1 and HD3 come from the gm1 bench, whose tails are ideal.",
        "",
        "| option | tail (mA) | loads | tails | Rdeg | Gm1 (mS) | worst HD3 (dBc) | noise (nV/√Hz) | loads, tails, "
        "Rdeg, pair, load R, tail R | SNR, with DAC1 (dB) | supply (mA) | load margin, half swing (mV) | "
        f"tail margin, at {assumptions['cm_v']} V (mV) | meets, at half swing |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [table_row(option) for option in document["options"]]

    lines += ["", "Rdeg is the shortest length that holds HD3 at every corner. Worst HD3 (dBc) over the corners:", "",
              "| tail (mA) | " + " | ".join(f"l = {f:g} of 9 um" for f in DEGENERATION_FACTORS) + " |",
              "|---|" + "---|" * len(DEGENERATION_FACTORS)]
    for current, candidates in document["degeneration"]["candidates"].items():
        lines.append(f"| {current} | " + " | ".join(f"{c['worst_hd3_dbc']:.1f}" for c in candidates) + " |")

    lines += ["", "Best options at ss_hot by thermal SNR with DAC1, among those that meet HD3 and every margin:", "",
              "| output swing | rank | option | SNR with DAC1 (dB) | gain over today (dB) | extra current (mA) |",
              "|---|---|---|---|---|---|"]
    for key, swing in (("meets", "full"), ("meets_half_swing", "half")):
        for rank, best in enumerate(document["best"][key], 1):
            lines.append(f"| {swing} | {rank} | {best['name']} | {best['snr_with_dac1_db']:.1f} | "
                         f"{best['gain_db']:.1f} | {best['extra_current_ma']:.2f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Stage 1 noise options across the specification corners.")
    parser.add_argument("--out", default=OUTPUT, help="output path without extension")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    start = time.monotonic()
    command, revision = kit.provenance()

    # run_deck reads its decks from DECKS and runs them under RUNS, so both move here.
    kit.DECKS = os.path.join(RUNS, "decks")
    kit.RUNS = RUNS
    os.makedirs(kit.DECKS, exist_ok=True)

    chosen, gm1, degeneration_table = choose_degeneration(pdk_root)
    print(f"degeneration chosen after {time.monotonic() - start:.0f} s", flush=True)

    options = {"today": (TODAY_CURRENT, 1.0, "480/2", "240/2")}
    for index, option in enumerate(option_grid(chosen), 1):
        if option not in options.values():
            options[f"o{index:02d}"] = option
    parameters = {name: write_deck(NOISE_DECK, f"noise_{name}", stage_parameters(*option))
                  for name, option in options.items()}
    runs = run_all([f"noise_{name}" for name in options], pdk_root)

    results = []
    for name, (current, factor, load, tail) in options.items():
        corners = {}
        for corner in CORNERS:
            try:
                corners[corner] = noise_corner(runs[f"noise_{name}", corner][0], parameters[name],
                                               gm1[current, factor][corner], corner)
            except (KeyError, ValueError) as error:
                raise RuntimeError(f"{name} at {corner}: {error}") from error
        results.append({"name": name, "current_ma": current * 1e3, "load": load, "tail": tail,
                        "circuit": circuit(parameters[name]), **verdict(corners), "corners": corners})

    best = {key: best_three(results, key) for key in ("meets", "meets_half_swing")}

    with open(NOISE_DECK) as deck:
        noise_parameters = estimates.deck_parameters(deck.read())
    document = {
        "generated_by": f"benches/stage1_options.py, as '{command}' from the repository root. Do not edit.",
        "commit": revision,
        "command": command,
        "seconds": round(time.monotonic() - start),
        "corners": {corner: kit.CORNERS[corner] for corner in CORNERS},
        "assumptions": {
            "cm_v": noise_parameters["vcm"],
            "cm_low_v": noise_parameters["cm_low"],
            "cm_low": "assumed lowest input common mode, no input range is specified yet",
            "output_swing_v": noise_parameters["swing"],
            "amplitude_v": noise_parameters["amplitude"], "hd3_limit_dbc": HD3_LIMIT_DBC,
            "margin_limit_v": MARGIN_LIMIT_V,
            "margin": "Vds - Vdsat of the device, with Vdsat the PSP model's vdss at that bias",
            "scaling": "every width and finger count scales with the tail current from 0.6 mA, lengths stay",
            "hd3": "gm1 bench with ideal tails (benches/estimates/gm1.sp), shared by every option of one current",
            "dac1": "eight units at gm/Id 5, unit current Gm1 * 25 mV, as in scripts/synthesis_study.py",
        },
        "degeneration": {"chosen_l_deg_um": {f"{c * 1e3:.1f}": DEGENERATION["l_deg"] * chosen[c] * 1e6
                                             for c in CURRENTS},
                         "candidates": degeneration_table},
        "options": results,
        "best": best,
    }
    with open(arguments.out + ".json", "w") as output:
        json.dump(kit.rounded(document), output, indent=1)
        output.write("\n")
    with open(arguments.out + ".md", "w") as output:
        output.write(markdown(document))

    print(f"stage1_options: {len(results)} options at {len(CORNERS)} corners in {document['seconds']} s, "
          f"{sum(r['meets'] for r in results)} meet HD3 and every margin")
    for rank, entry in enumerate(best["meets"], 1):
        print(f"  {rank}. {entry['name']}: {entry['snr_with_dac1_db']:.2f} dB with DAC1, "
              f"+{entry['extra_current_ma']:.2f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
