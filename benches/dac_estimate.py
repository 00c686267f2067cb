"""Hand estimate of DAC1's unit_sigma_pct from the kit's mismatch parameters, for comparison with the dac bench."""

import os
import sys

sys.path.insert(0, os.getcwd())

from gabbro.blocks.dac import DAC1  # noqa: E402
from gabbro.characterise import mismatch  # noqa: E402

DRAIN = 0.32      # unit drain (the steering devices' common source) in the dac bench at tt, V


def estimate(dac=DAC1, drain=DRAIN, pdk_root=None):
    """Weighted and equal-weight sigma of one unit, and both scaled to the bench's mean sample sigma, in percent."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
    parameters = mismatch.read_kit_library(library)
    sensitivities = mismatch.run_sensitivities(dac["w"], dac["l"], dac["series"], dac["segments"],
                                               dac["unit_current"], drain, pdk_root)
    weighted = mismatch.unit_sigma(sensitivities, dac["w"], dac["l"], parameters)
    equal = mismatch.equal_weight_sigma(sensitivities, dac["w"], dac["l"], parameters)
    factor = mismatch.c4(dac["units"])
    return dict(sensitivities=sensitivities, weighted_pct=100 * weighted, equal_pct=100 * equal,
                weighted_expected_pct=100 * factor * weighted, equal_expected_pct=100 * factor * equal)


if __name__ == "__main__":
    result = estimate()
    print("sensitivities_per_v = " + " ".join(f"{s:.4g}" for s in result["sensitivities"]))
    print(f"gm_over_id = {sum(result['sensitivities']):.4g}")
    for name in ("weighted_pct", "weighted_expected_pct", "equal_pct", "equal_expected_pct"):
        print(f"unit_sigma_{name} = {result[name]:.4g}")
