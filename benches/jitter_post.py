# =============================================================================
# jitter_post.py  Conversion jitter from the noise and line runs
# =============================================================================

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
PICO          = 1e-12
LINE_CROSSINGS = ["a2_s", "a6_s", "b2_s", "b6_s"]
LINE_STAGES   = 4


@dataclass(frozen=True)
class ConversionJitter:
    figures:        JitterFigures
    lsb_ps:         float
    crossings:      int
    sigma_fs:       dict
    probe_noise_uv: float
    probe_cap_ff:   float
    probe_ktc_uv:   float


def line_step(text: str) -> float:
    """Mean step of pairs 2 to 5 from the crossings printed by the line run."""
    values = require(parse_printed(text), LINE_CROSSINGS)
    start = values["a6_s"] - values["a2_s"]
    stop = values["b6_s"] - values["b2_s"]
    if not (values["a2_s"] < values["a6_s"] and values["b2_s"] < values["b6_s"]
            and values["a6_s"] < values["b6_s"]):
        raise ValueError("line crossings out of order: the stop edge caught the start edge")
    step_ps = (start - stop) / LINE_STAGES / PICO
    if not step_ps > 0:
        raise ValueError(f"line step {step_ps:.4g} ps is not positive")
    return step_ps


def conversion_jitter(text: str, temperature_celsius: float,
                      lsb_ps: float | None = None) -> ConversionJitter:
    """Jitter figures from the printed values of one noise run, in LSB of lsb_ps if given."""
    names = [f"{kind}_noise_v" for kind, _ in CROSSINGS]
    names += [f"{kind}_slope" for kind, _ in CROSSINGS]
    values = require(parse_printed(text), names + [LSB_NAME, PROBE_CAP])
    if lsb_ps is not None:
        values[LSB_NAME] = float(lsb_ps)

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


def print_figures(result: ConversionJitter, chain_lsb_ps: float) -> None:
    print(f"rms_lsb = {result.figures.rms_lsb:.4f}")
    print(f"rms_ps = {result.figures.rms_s * 1e12:.4f}")
    print(f"lsb_ps = {result.lsb_ps:.4f}")
    print(f"chain_lsb_ps = {chain_lsb_ps:.4f}")
    print(f"crossings = {result.crossings}")
    for kind, sigma in result.sigma_fs.items():
        print(f"{kind}_sigma_fs = {sigma:.3f}")
    print(f"probe_noise_uv = {result.probe_noise_uv:.2f}")
    print(f"probe_ktc_uv = {result.probe_ktc_uv:.2f}")
    print(f"probe_cap_ff = {result.probe_cap_ff:.3f}")
