"""Model bench: block runs at the run's corner and sample, then the model's figures"""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import model, parameters
from .blocks import BlockRunError
from .figures import MissingValue, rounded


def parameter_figures(values):
    """The block-run figures that the model uses, printed beside its own."""
    amplifier64, amplifier16 = values.amplifiers[64], values.amplifiers[16]
    chopper = float(np.interp(model.CHOPPER, values.noise_frequency, values.noise_density))
    return {
        "ccia_gain64": rounded(amplifier64.gain),
        "ccia_gain16": rounded(amplifier16.gain),
        "ccia_tau64_us": rounded(1e6 * amplifier64.tau),
        "ccia_tau16_us": rounded(1e6 * amplifier16.tau),
        "ccia_settling_error_pct": rounded(100 * (1 - model.settled(1.0, amplifier64.tau))),
        "ccia_swing_v": rounded(values.swing),
        "ccia_offset_uv": rounded(1e6 * values.offset),
        "ccia_ripple_untrimmed_mv": rounded(1e3 * values.untrimmed_ripple),
        "dac_step_mv": rounded(1e3 * values.dac_step),
        "rrl_comparator_offset_mv": rounded(1e3 * values.loop_offset),
        "dac_code64": values.dac_codes[64],
        "dac_code16": values.dac_codes[16],
        "ccia_ripple_start_mv": rounded(1e3 * amplifier64.ripple_start),
        "ccia_ripple_drift_mv_ms": rounded(amplifier64.ripple_drift),
        "ccia_density_chopper_nv": rounded(1e9 * chopper),
        "pseudo_tau_ms": rounded(1e3 * values.pseudo_tau),
        "int1_gain_db": rounded(20 * np.log10(values.integrator_gain[0])),
        "int2_gain_db": rounded(20 * np.log10(values.integrator_gain[1])),
        "int1_swing_v": rounded(values.integrator_swing[0]),
        "int2_swing_v": rounded(values.integrator_swing[1]),
        "cs_mismatch_ppm": rounded(1e6 * (values.cs1 / values.cs2 - 1)),
        "cdac_over_cs": rounded(2 * values.cdac / (values.cs1 + values.cs2)),
        "comparator_offset_mv": rounded(1e3 * values.comparator_offset),
        "comparator_noise_uv": rounded(1e6 * values.comparator_noise),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        values = parameters.from_environment(folder)
    except (BlockRunError, MissingValue, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: block runs took {time.time() - start:.0f} s", flush=True)

    figures = parameter_figures(values)
    figures["er_bits"] = rounded(model.effective_resolution(values))
    print(f"model: effective resolution done at {time.time() - start:.0f} s", flush=True)
    figures["inl_ppm"] = rounded(model.integral_nonlinearity(values))
    figures["ripple_mv"] = rounded(1e3 * model.ripple_at_end(values))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
