# =============================================================================
# jitter_post.py  Conversion jitter from the jitter bench's noise
# =============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirvel.measure import (  # noqa: E402
    JitterFigures,
    jitter_figures,
    ktc_noise_voltage,
    parse_printed,
    require,
)

# =============================================================================
# Crossings of a full-range conversion
# =============================================================================
# The start edge crosses the 64 active start stages and the stop edge the 65
# stop stages up to the far end, each stage through two inverters.

START_STAGES = 64
STOP_STAGES  = 65

CROSSINGS = (
    ("start_freeze", START_STAGES),
    ("start_second", START_STAGES),
    ("stop_first",   STOP_STAGES),
    ("stop_second",  STOP_STAGES),
)

LSB_NAME      = "jitter_lsb_ps"
PROBE_NOISE   = "stop_second_noise_v"
PROBE_CAP     = "stop_second_node_f"
FEMTO         = 1e-15
MICRO         = 1e-6


@dataclass(frozen=True)
class ConversionJitter:
    figures:        JitterFigures
    lsb_ps:         float
    crossings:      int
    sigma_fs:       dict
    probe_noise_uv: float
    probe_cap_ff:   float
    probe_ktc_uv:   float


def conversion_jitter(text: str, temperature_celsius: float) -> ConversionJitter:
    """Jitter figures from the printed values of one jitter bench run."""
    names = [f"{kind}_noise_v" for kind, _ in CROSSINGS]
    names += [f"{kind}_slope" for kind, _ in CROSSINGS]
    values = require(parse_printed(text), names + [LSB_NAME, PROBE_CAP])

    # One entry per crossing
    noise = np.concatenate([np.full(count, values[f"{kind}_noise_v"])
                            for kind, count in CROSSINGS])
    slope = np.concatenate([np.full(count, values[f"{kind}_slope"])
                            for kind, count in CROSSINGS])
    figures = jitter_figures(noise, slope, values[LSB_NAME])

    sigma_fs = {kind: values[f"{kind}_noise_v"] / abs(values[f"{kind}_slope"]) / FEMTO
                for kind, _ in CROSSINGS}

    # Probe node against kT/C
    capacitance = values[PROBE_CAP]
    ktc = ktc_noise_voltage(temperature_celsius, capacitance)

    return ConversionJitter(
        figures        = figures,
        lsb_ps         = values[LSB_NAME],
        crossings      = int(noise.size),
        sigma_fs       = sigma_fs,
        probe_noise_uv = values[PROBE_NOISE] / MICRO,
        probe_cap_ff   = capacitance / FEMTO,
        probe_ktc_uv   = ktc / MICRO,
    )


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        print("jitter_post: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise ValueError(f"{log} does not exist")
        result = conversion_jitter(log.read_text(errors="replace"), temperature)
    except ValueError as error:
        print(f"jitter_post: {error}", file=sys.stderr)
        return 1

    # Figures
    print(f"rms_lsb = {result.figures.rms_lsb:.4f}")
    print(f"rms_ps = {result.figures.rms_s * 1e12:.4f}")
    print(f"crossings = {result.crossings}")
    for kind, sigma in result.sigma_fs.items():
        print(f"{kind}_sigma_fs = {sigma:.3f}")
    print(f"probe_noise_uv = {result.probe_noise_uv:.2f}")
    print(f"probe_ktc_uv = {result.probe_ktc_uv:.2f}")
    print(f"probe_cap_ff = {result.probe_cap_ff:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
