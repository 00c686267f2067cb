"""Hand estimate of DAC1's unit_sigma_pct from the kit's mismatch parameters, for comparison with the dac bench."""

import os
import sys

sys.path.insert(0, os.getcwd())

from gabbro.blocks.dac import DAC1  # noqa: E402
from gabbro.characterise import mismatch  # noqa: E402

DRAIN = 0.5    # unit drain (the steering pair's common source) in the dac bench at tt


def estimate():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
    with open(library) as text:
        parameters = mismatch.read_kit_mismatch(text.read())
    sensitivities = mismatch.run_sensitivities(DAC1["w"], DAC1["l"], DAC1["series"], DAC1["segments"],
                                               DAC1["unit_current"], DRAIN, pdk_root)
    sigma = mismatch.unit_sigma(sensitivities, DAC1["w"], DAC1["l"], parameters)
    return sensitivities, sigma, 100 * mismatch.c4(DAC1["units"]) * sigma


if __name__ == "__main__":
    sensitivities, sigma, expected = estimate()
    print("sensitivities_per_v = " + " ".join(f"{s:.4g}" for s in sensitivities))
    print(f"gm_over_id = {sum(sensitivities):.4g}")
    print(f"unit_sigma_true_pct = {100 * sigma:.4g}")
    print(f"unit_sigma_expected_pct = {expected:.4g}")
