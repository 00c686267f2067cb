import argparse
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gabbro.characterise import estimates  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "estimates")
RUNS = os.path.join(ROOT, "build", "estimates")
OUTPUT = os.path.join(ROOT, "doc", "synthesis", "kit_estimates.json")

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", temperature_c=27, vdd_v=1.2, role="specification"),
    "ss_hot": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", temperature_c=125, vdd_v=1.08, role="specification"),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", temperature_c=-40, vdd_v=1.32, role="specification"),
    "ss_fastrc": dict(mos="mos_ss", res="res_bcs", cap="cap_bcs", temperature_c=125, vdd_v=1.08,
                      role="specification"),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", temperature_c=-40, vdd_v=1.08, role="information"),
}

FULL_SCALE = 0.2         # differential input, V peak
SNR_DB = 68.0            # thermal noise share of the SNR
BANDWIDTH = 10e6
PERIODS = 16             # gm1 transient record
AGREEMENT_DB = 3.0       # HD3 from the fit against HD3 from the FFT
SERVO_TOLERANCE = 1e-3   # noise bench bias currents against the tail current, relative

NOISE_GROUPS = {
    "loads": ["onoise_n.xlp.nsg13_lv_pmos", "onoise_n.xln.nsg13_lv_pmos"],
    "pair": ["onoise_n.xmp.nsg13_lv_nmos", "onoise_n.xmn.nsg13_lv_nmos"],
    "tails": ["onoise_n.xtp.nsg13_lv_nmos", "onoise_n.xtn.nsg13_lv_nmos"],
    "degeneration": ["onoise_n.xrdeg.nr1"],
}
NOISE_FLICKER = {group: [name + "_flicker" for name in names]
                 for group, names in NOISE_GROUPS.items() if group != "degeneration"}


# RUNS

def corner_include(corner):
    settings = CORNERS[corner]
    return (f".lib cornerMOSlv.lib {settings['mos']}\n"
            f".lib cornerRES.lib {settings['res']}\n"
            f".lib cornerCAP.lib {settings['cap']}\n"
            f".temp {settings['temperature_c']}\n"
            f".param vdd={settings['vdd_v']}\n")


def run_deck(deck, corner, pdk_root):
    folder = os.path.join(RUNS, corner, deck)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(DECKS, deck + ".sp"), folder)
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, "corner.inc"), "w") as include:
        include.write(corner_include(corner))

    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck + ".sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=300)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    try:
        estimates.check_run(result.stdout + result.stderr, result.returncode)
        return estimates.parse_figures(result.stdout), folder
    except (RuntimeError, ValueError) as error:
        raise RuntimeError(f"{deck} at {corner}: {error} (log in {folder})") from None


def read_data(folder, name):
    with open(os.path.join(folder, name)) as data:
        return estimates.read_columns(data.read())


def provenance():
    """The command line as run from the repository root, and the commit with -dirty for changed tracked files."""
    interpreter = os.path.relpath(sys.executable, ROOT) if sys.executable.startswith(ROOT) else "python"
    command = shlex.join([interpreter, os.path.relpath(os.path.abspath(sys.argv[0]), ROOT)] + sys.argv[1:])
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
    return command, head + ("-dirty" if dirty else "")


# FIGURES

def gm1_figures(figures, folder, parameters):
    sweep = read_data(folder, "gm1_dc.txt")
    vd, idiff = sweep[:, 0], sweep[:, 1]
    if len(vd) != 201 or abs(vd[0] + FULL_SCALE) > 1e-9 or abs(vd[-1] - FULL_SCALE) > 1e-9:
        raise ValueError(f"the DC sweep runs from {vd[0]} to {vd[-1]} in {len(vd)} points")
    coefficients = estimates.fit_odd(vd, idiff, order=5)
    residual = idiff - sum(a * vd ** power for power, a in coefficients.items())

    amplitude = parameters["amplitude"]
    record = read_data(folder, "gm1_tran.txt")
    samples = estimates.coherent_record(record[:, 0], record[:, 1], record[0, 0], PERIODS, parameters["tone"])

    values = estimates.require(figures, ["rdeg_ohm", "vgs_v", "source_v"])
    gm1 = coefficients[1]
    return {
        "gm1_s": gm1,
        "cubic_per_v2": coefficients[3] / gm1,
        "quintic_per_v4": coefficients[5] / gm1,
        "fit_residual_a": float(abs(residual).max()),
        "hd3_fit_dbc": estimates.hd3_from_coefficients(coefficients, amplitude),
        "hd3_fft_dbc": estimates.harmonic_db(samples, PERIODS, 3),
        "hd5_fft_dbc": estimates.harmonic_db(samples, PERIODS, 5),
        "rdeg_ohm": values["rdeg_ohm"],
        "inverse_rdeg_s": 1 / values["rdeg_ohm"],
        "gm1_rdeg": gm1 * values["rdeg_ohm"],
        "pair_vgs_v": values["vgs_v"],
        "source_v": values["source_v"],
    }


def noise_figures(figures, amplitude):
    bias = estimates.require(figures, ["tail_gate_v", "load_gate_v", "tail_a", "load_a", "source_v", "load_vsd_v"])
    breakdown = estimates.noise_breakdown(figures, "onoise_spectrum", "inoise_spectrum", NOISE_GROUPS, NOISE_FLICKER)
    density = breakdown["input_density"]
    required = estimates.required_density(amplitude, SNR_DB, BANDWIDTH)
    return {
        "input_nv": density * 1e9,
        "input_thermal_nv": breakdown["input_thermal_density"] * 1e9,
        "required_nv": required * 1e9,
        "margin_db": 20 * math.log10(required / density),
        "gain_s": breakdown["gain_s"],
        "contributions_nv": {group: values["input_density"] * 1e9 for group, values in breakdown["groups"].items()},
        "contributions_thermal_nv": {group: values["input_thermal_density"] * 1e9
                                     for group, values in breakdown["groups"].items()},
        "tail_gate_v": bias["tail_gate_v"],
        "load_gate_v": bias["load_gate_v"],
        "tail_a": bias["tail_a"],
        "load_a": bias["load_a"],
        "tail_headroom_v": bias["source_v"],
        "load_vsd_v": bias["load_vsd_v"],
    }


def rppd_figures(figures, parameters):
    short, long = parameters["squares_short"], parameters["squares_long"]
    result = {}
    for width, label in ((0.5, "w0p5"), (1.0, "w1")):
        values = estimates.require(figures, [f"r_{label}_short_ohm", f"r_{label}_long_ohm",
                                             f"c_{label}_short_f", f"c_{label}_long_f"])
        r_short, r_long = values[f"r_{label}_short_ohm"], values[f"r_{label}_long_ohm"]
        sheet = estimates.slope(r_short, r_long, short, long)
        per_ohm = estimates.slope(values[f"c_{label}_short_f"], values[f"c_{label}_long_f"], r_short, r_long)
        result[f"w{width:g}um"] = {"sheet_ohm_per_square": sheet,
                                   "heads_ohm": r_short - sheet * short,
                                   "cap_ff_per_kohm": per_ohm * 1e3 * 1e15}
    return result


def cmim_figures(figures, parameters):
    capacitance = estimates.require(figures, ["cmim_unit_f"])["cmim_unit_f"]
    area = parameters["w_unit"] * parameters["l_unit"] * 1e12
    return {"unit_ff": capacitance * 1e15, "ff_per_um2": capacitance * 1e15 / area}


def switch_figures(figures):
    values = estimates.require(figures, ["switch_on_ohm", "switch_off_f", "switch_on_total_f"])
    return {"on_ohm": values["switch_on_ohm"], "off_ff": values["switch_off_f"] * 1e15,
            "on_total_ff": values["switch_on_total_f"] * 1e15}


# CHECKS

def corner_checks(corner, result, tail_current):
    gm1, noise = result["gm1"], result["noise"]
    difference = abs(gm1["hd3_fit_dbc"] - gm1["hd3_fft_dbc"])
    checks = [{"corner": corner, "check": "hd3 fit against fft", "passed": difference <= AGREEMENT_DB,
               "detail": f"{difference:.2f} dB apart, {AGREEMENT_DB:g} dB allowed"}]
    for name in ("tail_a", "load_a"):
        error = abs(noise[name] / tail_current - 1)
        checks.append({"corner": corner, "check": f"noise bench {name.split('_')[0]} current",
                       "passed": error <= SERVO_TOLERANCE,
                       "detail": f"{noise[name] * 1e3:.4f} mA against {tail_current * 1e3:g} mA"})
    return checks


EXTREMES = [
    ("gm1", "gm1_s", False),
    ("gm1", "hd3_fit_dbc", True),
    ("gm1", "hd3_fft_dbc", True),
    ("gm1", "rdeg_ohm", False),
    ("gm1", "rdeg_ohm", True),
    ("noise", "input_nv", True),
    ("noise", "input_thermal_nv", True),
    ("switch", "on_ohm", True),
    ("switch", "off_ff", True),
    ("switch", "on_total_ff", True),
]


def extremes(results):
    specified = [corner for corner in results if CORNERS[corner]["role"] == "specification"]
    table = {}
    for block, key, greatest in EXTREMES:
        corner, value = estimates.extreme({c: results[c][block][key] for c in specified}, greatest)
        table[f"{block}.{key}.{'greatest' if greatest else 'least'}"] = {"corner": corner, "value": value}
    return table


# OUTPUT

def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.5g}")
    return value


def devices(parameters):
    gm1, noise, switch = parameters["gm1"], parameters["noise"], parameters["switch"]
    um = 1e6
    return {
        "pair": {"device": "sg13_lv_nmos", "w_um": gm1["w_pair"] * um, "l_um": gm1["l_pair"] * um,
                 "ng": int(gm1["ng_pair"]), "current_ma": gm1["tail_current"] * 1e3},
        "degeneration": {"device": "rppd", "w_um": gm1["w_deg"] * um, "l_um": gm1["l_deg"] * um},
        "loads": {"device": "sg13_lv_pmos", "w_um": noise["w_load"] * um, "l_um": noise["l_load"] * um,
                  "ng": int(noise["ng_load"])},
        "tails": {"device": "sg13_lv_nmos", "w_um": noise["w_tail"] * um, "l_um": noise["l_tail"] * um,
                  "ng": int(noise["ng_tail"])},
        "switch": {"devices": "sg13_lv_nmos and sg13_lv_pmos in parallel", "w_um": switch["w_switch"] * um,
                   "l_um": switch["l_switch"] * um, "ng": int(switch["ng_switch"]), "signal_v": switch["vsig"]},
        "cmim": {"w_um": parameters["cmim"]["w_unit"] * um, "l_um": parameters["cmim"]["l_unit"] * um},
        "rppd_lengths_squares": [parameters["rppd"]["squares_short"], parameters["rppd"]["squares_long"]],
    }


NOTES = {
    "gm1": "Gm1 is the slope of (i_p - i_n) against the differential input, so Gm1 * Rdeg tends to 2 for "
           "a strong pair. The tails are ideal current sources here. HD3 is for a differential sine of the "
           "specification's amplitude, from the fit (a1, a3 and a5 terms) and from the FFT of a transient.",
    "noise": "Densities are referred to the differential input at 1 MHz and the corner's temperature. The "
             "thermal figures take each MOSFET's flicker part out. The gain differs from Gm1 because the real "
             "tails' output conductance shunts the degeneration. The required density is the white density "
             "that meets the specification's SNR for its tone over its band.",
    "rppd": "Sheet resistance is per drawn square, from the difference of two lengths so that the heads "
            "drop out. The capacitance is measured by AC at 1 MHz with both ends driven against the bulk, and "
            "it comes from the model's own area and perimeter parasitics (r3_cmc ca and cp).",
    "cmim": "cap_cmim is a two-terminal subcircuit with no bottom-plate parasitic to the substrate, so none "
            "is given. The figure includes its perimeter term.",
    "switch": "Off capacitance is seen from one terminal with the other at AC ground and the gates off. On "
              "capacitance is seen with both terminals driven together and the gates on.",
}


def main():
    parser = argparse.ArgumentParser(description="Kit figures for the modulator synthesis study.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--out", default=OUTPUT)
    arguments = parser.parse_args()
    command, revision = provenance()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    parameters = {}
    for deck in ("gm1", "noise", "rppd", "cmim", "switch"):
        with open(os.path.join(DECKS, deck + ".sp")) as text:
            parameters[deck] = estimates.deck_parameters(text.read())
    shared = set(parameters["gm1"]) & set(parameters["noise"])
    for name in sorted(shared):
        if parameters["gm1"][name] != parameters["noise"][name]:
            sys.exit(f"kit_estimates: {name} differs between gm1.sp and noise.sp")
    amplitude = parameters["gm1"]["amplitude"]
    tail_current = parameters["gm1"]["tail_current"]

    results = {}
    checks = []
    start = time.monotonic()
    for corner in arguments.corners:
        figures = {deck: run_deck(deck, corner, pdk_root) for deck in ("gm1", "noise", "rppd", "cmim", "switch")}
        try:
            results[corner] = {
                "gm1": gm1_figures(*figures["gm1"], parameters["gm1"]),
                "noise": noise_figures(figures["noise"][0], amplitude),
                "rppd": rppd_figures(figures["rppd"][0], parameters["rppd"]),
                "cmim": cmim_figures(figures["cmim"][0], parameters["cmim"]),
                "switch": switch_figures(figures["switch"][0]),
            }
        except (KeyError, ValueError) as error:
            raise RuntimeError(f"figures at {corner}: {error}") from error
        checks += corner_checks(corner, results[corner], tail_current)
        print(f"{corner}: done after {time.monotonic() - start:.0f} s", flush=True)

    document = {
        "generated_by": f"benches/kit_estimates.py, as '{command}' from the repository root. Do not edit.",
        "commit": revision,
        "corners": {corner: CORNERS[corner] for corner in arguments.corners},
        "devices": devices(parameters),
        "specification": {"full_scale_v": FULL_SCALE, "amplitude_v": amplitude, "snr_db": SNR_DB,
                          "bandwidth_hz": BANDWIDTH},
        "figures": results,
        "extremes": extremes(results) if any(CORNERS[c]["role"] == "specification" for c in results) else {},
        "checks": checks,
        "notes": NOTES,
    }
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w") as output:
        json.dump(rounded(document), output, indent=2)
        output.write("\n")

    failed = [check for check in checks if not check["passed"]]
    for check in failed:
        print(f"FAILED {check['corner']}: {check['check']}: {check['detail']}")
    print(f"kit_estimates: {len(results)} corners in {time.monotonic() - start:.0f} s, "
          f"{len(checks) - len(failed)} checks passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
