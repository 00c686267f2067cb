"""Post step of the dac_charge bench: charge_pct of every unit and place from the run's log."""

import os
import sys

sys.path.insert(0, os.getcwd())

from gabbro.characterise.dac_charge import evaluate, read_log  # noqa: E402
from gabbro.characterise.post import run_log  # noqa: E402


def main():
    path, text = run_log("dac_charge")
    try:
        rows, checks = evaluate(read_log(text))
    except ValueError as error:
        sys.exit(f"dac_charge: {path}: {error}")
    for row in rows:
        print(f"unit {row['unit']} outputs {row['place']:.2f}/{row['place'] + 0.1:.2f} V: "
              f"{row['error_fc']:.4f} fC of {row['unit_fc']:.3f} fC, equal periods within {row['history_pct']:.4f} %")
        print(f"charge_pct = {row['charge_pct']:.6g}")
        print(f"history_pct = {row['history_pct']:.6g}")
    for check in checks:
        print(f"unit 0 outputs {check['place']:.2f}/{check['place'] + 0.1:.2f} V: "
              f"C dV {check['predicted_fc']:.4f} fC against {check['measured_fc']:.4f} fC")
        print(f"charge_over_cdv = {check['ratio']:.6g}")


if __name__ == "__main__":
    main()
