"""A held-out draw of loops off the study's grid, searched for the trim code with both calibration metrics."""

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse  # noqa: E402
import functools  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from dataclasses import replace  # noqa: E402
from multiprocessing import Pool  # noqa: E402

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import synthesis_study as study  # noqa: E402
from gabbro.synthesis import calibration, ctmodel, memory, trim  # noqa: E402

OUT = os.path.join("doc", "synthesis")
SEED = 20261222
CASES = 200
RC = (0.78, 1.27)
TD = (0.0, 0.38)            # Ts after the falling edge, so tau = 0.5 + td
INPUT_GMR = 0.10            # gm1 alone
GMR = 0.05                  # every transconductor's Gm R
DIRECT = 0.10
LEAK = (0.5, 2.0)           # factor on p1 and on p2, log-uniform
SNDR_SAMPLES = 2 ** 15
FLOOR_DB = 66.0
MISS_STEPS = 2
METRICS = study.METRICS


# DRAW
def draw(index, seed=SEED):
    """Case index's loop errors and noise seed, the same for every run and independent of the number of cases."""
    generator = np.random.default_rng([seed, index])
    log_low, log_high = math.log(LEAK[0]), math.log(LEAK[1])
    case = {
        "case": index,
        "rc": float(generator.uniform(*RC)),
        "td": float(generator.uniform(*TD)),
        "input_gmr": float(1 + generator.uniform(-INPUT_GMR, INPUT_GMR)),
        "gmr": float(1 + generator.uniform(-GMR, GMR)),
        "direct": float(1 + generator.uniform(-DIRECT, DIRECT)),
        "p1_factor": float(math.exp(generator.uniform(log_low, log_high))),
        "p2_factor": float(math.exp(generator.uniform(log_low, log_high))),
        "dac": [(sigma * generator.standard_normal(ctmodel.UNITS)).tolist() for sigma in study.DAC_SIGMA],
    }
    case["noise_seed"] = int(generator.integers(1, 2 ** 31 - 1))
    return case


@functools.lru_cache(maxsize=1)
def designed():
    return study.base_model()


def case_model(case, corner):
    """The case's loop before trim: its delay, leaks, DAC units, corner noise and HD3, and DAC1 memory at the row."""
    base = replace(designed(), tau=0.5 + case["td"])
    loop = replace(base.loop, p1=base.loop.p1 * case["p1_factor"], p2=base.loop.p2 * case["p2_factor"])
    model = replace(base, loop=loop, noise=corner["noise_units"], cubic=corner["cubic"], memory=memory.at_row())
    return study.apply(model, {"dac": [np.asarray(d, dtype=float) for d in case["dac"]]}, ("dac1", "dac23"))


def trimmed(model, case, factor):
    return ctmodel.corner(model, rc=case["rc"], gmr=case["gmr"], direct=case["direct"], trim=factor,
                          input_gmr=case["input_gmr"])


def off(pick, matched):
    """Steps between a pick and the matched code, None when the search found no stable code."""
    return None if pick is None else abs(pick - matched)


def is_miss(pick, matched):
    steps = off(pick, matched)
    return steps is None or steps >= MISS_STEPS


# RUNS
def task_case(index, seed, corner, factors, targets):
    case = draw(index, seed)
    model = case_model(case, corner)
    settle = memory.settle(model.memory)
    matched = trim.matched_code(case["rc"], factors)
    records = {}

    def run(code):
        if code not in records:
            try:
                records[code] = calibration.record(trimmed(model, case, factors[code]), seed=case["noise_seed"],
                                                   settle=settle)
            except ctmodel.Diverged as error:
                records[code] = error
        if isinstance(records[code], Exception):
            raise records[code]
        return records[code]

    result = {"draw": case, "matched": matched}
    for name, metric in METRICS.items():
        try:
            code, values = calibration.search(run, targets[name], metric=metric)
        except calibration.Unstable:
            code, values = None, {}
        result[name] = {"code": code, "off": off(code, matched), "miss": is_miss(code, matched),
                        "values": {str(k): v for k, v in values.items()}}

    # ss_hot's thermal SNR alone is under the 66 dB floor, so the floor is judged on a second run
    # with the same errors but no thermal noise and no HD3.
    quiet = replace(model, noise=0.0, cubic=0.0)
    codes = sorted({matched} | {result[name]["code"] for name in METRICS} - {None})
    for key, loop in (("sndr_db", model), ("quiet_db", quiet)):
        result[key] = {}
        for code in codes:
            try:
                value, _ = ctmodel.sndr(trimmed(loop, case, factors[code]), samples=SNDR_SAMPLES,
                                        seed=case["noise_seed"], settle=settle)
                result[key][str(code)] = round(value, 2)
            except ctmodel.Diverged:
                result[key][str(code)] = None
    return result


def task(arguments):
    return task_case(*arguments)


# SUMMARY
def sndr_at(case, code, key="sndr_db"):
    """The SNDR at a code, None for a loop that diverged or a search with no stable code."""
    return None if code is None else case[key][str(code)]


def below(value, floor=FLOOR_DB):
    return value is None or value < floor


def least(values):
    """The least SNDR, None if any loop diverged."""
    values = list(values)
    return None if any(v is None for v in values) else min(values)


def loss(case, code, key="sndr_db"):
    """SNDR at the matched code less that at code, None where either loop diverged."""
    matched, picked = sndr_at(case, case["matched"], key), sndr_at(case, code, key)
    return None if matched is None or picked is None else matched - picked


def summary(cases):
    result = {"cases": len(cases), "matched": {}, "metrics": {}}
    for key in ("sndr_db", "quiet_db"):
        values = [sndr_at(c, c["matched"], key) for c in cases]
        result["matched"][key] = {"least_db": least(values), "under_floor": sum(below(v) for v in values)}
    for name in METRICS:
        steps = [c[name]["off"] for c in cases]
        losses = [loss(c, c[name]["code"]) for c in cases]
        result["metrics"][name] = {
            "misses": sum(c[name]["miss"] for c in cases),
            "off": {str(k): steps.count(k) for k in sorted({s for s in steps if s is not None})},
            "unstable": steps.count(None),
            "largest_loss_db": None if any(v is None for v in losses) else max(losses),
        }
        for key in ("sndr_db", "quiet_db"):
            picks = [sndr_at(c, c[name]["code"], key) for c in cases]
            result["metrics"][name][key] = {"least_db": least(picks), "under_floor": sum(below(v) for v in picks)}
    return result


# REPORT
def label(value):
    return "diverged" if value is None else f"{value:.1f}"


def draw_cells(case):
    d = case["draw"]
    dac1 = 100 * float(np.sqrt(np.mean(np.square(d["dac"][0]))))
    return (f"{d['case']} | {d['rc']:.3f} | {d['td']:.3f} | {d['input_gmr']:.3f} | {d['gmr']:.3f} | {d['direct']:.3f} | "
            f"{d['p1_factor']:.2f} | {d['p2_factor']:.2f} | {dac1:.3f}")


DRAW_COLUMNS = ("case", "RC", "td (Ts)", "gm1", "Gm R", "direct", "p1", "p2", "DAC1 rms (%)")


def table_header(*columns):
    columns = DRAW_COLUMNS + columns
    return ["| " + " | ".join(columns) + " |", "|---" * len(columns) + "|"]


def both(case, code):
    return f"{label(sndr_at(case, code))} / {label(sndr_at(case, code, 'quiet_db'))}"


def write_report(report, path):
    cases = report["cases"]
    totals = report["summary"]
    settings = report["settings"]
    floor = f"{FLOOR_DB:g} dB"
    lines = [f"Generated by scripts/calibration_draw.py with `{report['command']}` at {report['commit']}. Do not edit.",
             "",
             f"{totals['cases']} cases are drawn with seed {settings['seed']}: RC {RC[0]} to {RC[1]} and td {TD[0]} to "
             f"{TD[1]} Ts, gm1 within ±{100 * INPUT_GMR:g} %, Gm R of every transconductor within ±{100 * GMR:g} % and "
             f"the direct path within ±{100 * DIRECT:g} % (all uniform), p1 and p2 each times {LEAK[0]:g} to {LEAK[1]:g} "
             f"(log-uniform), DAC1 units at {100 * study.DAC_SIGMA[0]:g} % sigma and DAC2 and DAC3 units at "
             f"{100 * study.DAC_SIGMA[1]:g} %, and DAC1's memory at the dac_memory row. The search records carry ss_hot "
             "noise and HD3 with a noise seed a case. Targets come from "
             "the designed loop (" + ", ".join(f"{name} {value:.2f} dB" for name, value in settings["targets_db"].items())
             + ") and the bank factors are " + ", ".join(f"{f:.3f}" for f in settings["factors"]) + ". "
             f"Both metrics search the same records. A miss is a pick {MISS_STEPS} or more steps from the matched code, "
             "or a search with no stable code.",
             "",
             f"The SNDR is at -3 dBFS over {SNDR_SAMPLES} samples, once with the case's errors, noise and HD3, and once "
             f"with the same errors but no thermal noise and no HD3. ss_hot's thermal SNR is "
             f"{settings['thermal_snr_db']:.1f} dB, so the {floor} floor is read on the second run. "
             "The loss is the SNDR at the matched code less that at the pick, with noise.",
             "",
             f"| metric | misses of {totals['cases']} | picks 0, 1, 2, 3 or more steps off | least SNDR at a pick (dB) | "
             f"picks under {floor} | least SNDR at a pick without noise (dB) | picks under {floor} without noise | "
             "largest loss (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, m in totals["metrics"].items():
        counts = [m["off"].get(str(k), 0) for k in range(3)] + [sum(v for k, v in m["off"].items() if int(k) >= 3)]
        loud, quiet = m["sndr_db"], m["quiet_db"]
        largest = "diverged" if m["largest_loss_db"] is None else f"{m['largest_loss_db']:.1f}"
        lines.append(f"| {name} | {m['misses']} | {', '.join(str(c) for c in counts)} | {label(loud['least_db'])} | "
                     f"{loud['under_floor']} | {label(quiet['least_db'])} | {quiet['under_floor']} | {largest} |")
    loud, quiet = totals["matched"]["sndr_db"], totals["matched"]["quiet_db"]
    lines += ["", f"At the matched code the least SNDR is {label(loud['least_db'])} dB with noise "
              f"({loud['under_floor']} cases under {floor}) and {label(quiet['least_db'])} dB without "
              f"({quiet['under_floor']} cases under {floor}).", ""]

    misses = [c for c in cases if any(c[name]["miss"] for name in METRICS)]
    lines += ["## Misses", "", "Each SNDR cell gives the run with noise, then the run without (dB).", ""]
    if misses:
        lines += table_header("matched", "ratio pick", "balanced pick", "missed by", "SNDR at matched",
                              "SNDR at ratio pick", "SNDR at balanced pick")
        for c in misses:
            by = " and ".join(name for name in METRICS if c[name]["miss"])
            picks = " | ".join("none" if c[name]["code"] is None else str(c[name]["code"]) for name in METRICS)
            sndr = " | ".join(both(c, c[name]["code"]) for name in METRICS)
            lines.append(f"| {draw_cells(c)} | {c['matched']} | {picks} | {by} | {both(c, c['matched'])} | {sndr} |")
    else:
        lines.append("No metric missed.")

    low = [c for c in cases if not any(c[name]["miss"] for name in METRICS)
           and any(below(sndr_at(c, code, "quiet_db")) for code in [c["matched"]] + [c[name]["code"] for name in METRICS])]
    lines += ["", f"## Under {floor} without noise, within one step", ""]
    if low:
        lines += table_header("matched", "ratio pick", "balanced pick", "SNDR at matched", "SNDR at ratio pick",
                              "SNDR at balanced pick")
        for c in low:
            picks = " | ".join(str(c[name]["code"]) for name in METRICS)
            sndr = " | ".join(both(c, c[name]["code"]) for name in METRICS)
            lines.append(f"| {draw_cells(c)} | {c['matched']} | {picks} | {both(c, c['matched'])} | {sndr} |")
    else:
        lines.append("None.")
    with open(path, "w", encoding="utf-8") as out:
        out.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--cases", type=int, default=CASES)
    arguments = parser.parse_args()
    os.chdir(ROOT)
    start = time.time()
    revision = study.commit()
    _, corners = study.kit_figures()
    bank, _ = study.trim_bank(corners)
    factors = bank.factors()
    hot = {key: corners["ss_hot"][key] for key in ("noise_units", "cubic")}

    with Pool(arguments.workers) as pool:
        targets = dict(zip(METRICS, pool.starmap(study.calibration_target, [(corners["tt"], name) for name in METRICS])))
        cases = []
        jobs = [(index, SEED, hot, factors, targets) for index in range(arguments.cases)]
        for result in pool.imap_unordered(task, jobs):
            cases.append(result)
            if len(cases) % 10 == 0:
                print(f"{len(cases)} of {arguments.cases} cases in {time.time() - start:.0f} s", flush=True)
    cases.sort(key=lambda c: c["draw"]["case"])

    with open(os.path.join(OUT, "study.json"), encoding="utf-8") as source:
        stored = json.load(source)["calibration"]
    command = f"python scripts/calibration_draw.py --workers {arguments.workers}"
    if arguments.cases != CASES:
        command += f" --cases {arguments.cases}"
    row = memory.at_row()
    out = {
        "generated_by": "scripts/calibration_draw.py; do not edit",
        "commit": revision,
        "command": command,
        "seconds": round(time.time() - start, 1),
        "settings": {"seed": SEED, "rc": RC, "td": TD, "input_gmr": INPUT_GMR, "gmr": GMR, "direct": DIRECT,
                     "leak": LEAK, "dac_sigma": study.DAC_SIGMA, "corner": "ss_hot", **hot,
                     "memory": {"kernel": row.kernel, "kick": row.kick, "tau": row.tau},
                     "thermal_snr_db": study.thermal_snr(corners["ss_hot"]["input_nv"]),
                     "settle": memory.settle(row), "tone_bin": calibration.tone_bin(), "samples": calibration.SAMPLES,
                     "sndr_samples": SNDR_SAMPLES, "floor_db": FLOOR_DB, "miss_steps": MISS_STEPS,
                     "targets_db": targets, "study_targets_db": stored["targets_db"],
                     "factors": factors.tolist(), "study_factors": stored["factors"]},
        "summary": summary(cases),
        "cases": cases,
    }
    with open(os.path.join(OUT, "calibration_draw.json"), "w", encoding="utf-8") as handle:
        json.dump(out, handle, indent=1, default=float)
    write_report(out, os.path.join(OUT, "calibration_draw.md"))
    print(f"draw written in {out['seconds']} s at {revision}")


if __name__ == "__main__":
    main()
