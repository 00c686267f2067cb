"""Post step of the dac bench: unit_sigma_pct from the unit currents in the run's log."""

import os
import sys

sys.path.insert(0, os.getcwd())

from gabbro.characterise.dac import read_unit_currents, unit_sigma_pct  # noqa: E402
from gabbro.characterise.post import run_log  # noqa: E402


def main():
    path, text = run_log("dac_sigma")
    try:
        currents = read_unit_currents(text)
    except ValueError as error:
        sys.exit(f"dac_sigma: {path}: {error}")
    mean = sum(currents) / len(currents)
    print(f"unit_mean_ua = {mean * 1e6:.6g}")
    print(f"unit_sigma_pct = {unit_sigma_pct(currents):.6g}")


if __name__ == "__main__":
    main()
