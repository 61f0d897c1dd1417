# =============================================================================
# jitter_post.py  Conversion jitter from the noise and line runs
# =============================================================================

import math
import re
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

# =============================================================================
# Series resistors of the start stage
# =============================================================================

START_LEAF     = "pv_start_stage"
START_OUTPUT   = "y"
KIT_RESISTORS  = ("rppd", "rsil", "rhigh")
NOISE_INSTANCE = "xnoise2"


@dataclass(frozen=True)
class SeriesResistor:
    instance: str
    inner:    str


@dataclass(frozen=True)
class ConversionJitter:
    figures:           JitterFigures
    lsb_ps:            float
    crossings:         int
    sigma_fs:          dict
    probe_noise_uv:    float
    probe_cap_ff:      float
    probe_ktc_uv:      float
    resistor_noise_uv: float
    resistor_sigma_fs: float
    resistor_noise_ps: float


def series_resistors(netlist: str, leaf: str = START_LEAF) -> list[SeriesResistor]:
    """Kit resistors of a leaf, each of which must join an inner net to its output Y."""
    ports = None
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == leaf:
            ports = {field.lower() for field in fields[2:] if "=" not in field}
            continue
        if ports is None:
            continue
        if head.startswith(".ends"):
            return found
        if head.startswith("+"):
            raise ValueError(f"{leaf}: continued cards are not read")
        positional = [field.lower() for field in fields if "=" not in field]
        if head.startswith("x") and positional[-1] in KIT_RESISTORS:
            ends = positional[1:3]
            if START_OUTPUT not in ends:
                raise ValueError(f"{leaf}: resistor {fields[0]} does not end at Y")
            inner = ends[1 - ends.index(START_OUTPUT)]
            if inner in ports:
                raise ValueError(f"{leaf}: resistor {fields[0]} joins two ports")
            found.append(SeriesResistor(head, inner))
    if ports is None:
        raise ValueError(f"no subcircuit {leaf} in the netlist")
    raise ValueError(f"subcircuit {leaf} has no .ends")


def resistor_noise(text: str, resistors: list[SeriesResistor],
                   instance: str = NOISE_INSTANCE) -> float:
    """RMS output noise (V) of the resistors of one fixture, from its printed noise summary.

    Each generator of a resistor is printed as onoise_total_<device>_<generator>
    and is independent of the others, so they add in power. The device's own
    total is not used: ngspice 45 prints an OSDI device's input-referred figure
    under that name.
    """
    if not resistors:
        return 0.0
    power = 0.0
    for resistor in resistors:
        pattern = re.compile(rf"^\s*onoise_total_n\.{re.escape(instance)}\."
                             rf"{re.escape(resistor.instance)}\.\w+?_(.*\S)\s*=\s*(\S+)\s*$",
                             re.IGNORECASE)
        generators = 0
        for line in text.splitlines():
            match = pattern.match(line)
            if not match:
                continue
            try:
                volts = float(match.group(2))
            except ValueError:
                raise ValueError(f"noise of {resistor.instance} ({match.group(1)}) "
                                 f"is not a number: {match.group(2)!r}") from None
            if not math.isfinite(volts) or volts < 0:
                raise ValueError(f"noise of {resistor.instance} ({match.group(1)}) "
                                 f"is {volts}")
            power += volts ** 2
            generators += 1
        if not generators:
            raise ValueError(f"no noise summary printed for resistor {resistor.instance} "
                             f"of {instance}")
    return math.sqrt(power)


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
                      lsb_ps: float | None = None,
                      resistors: list[SeriesResistor] = (),
                      summary: str = "") -> ConversionJitter:
    """Jitter figures from the printed values of one noise run, in LSB of lsb_ps if given.

    summary is the noise summary of the second start fixture, read for the
    share of the series resistors.
    """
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

    # Series resistors, already inside start_second's noise
    resistor_v = resistor_noise(summary, list(resistors))
    if resistor_v > values["start_second_noise_v"]:
        raise ValueError("resistor noise exceeds the whole noise of its fixture")
    resistor_s = resistor_v / abs(values["start_second_slope"])

    return ConversionJitter(
        figures        = figures,
        lsb_ps         = values[LSB_NAME],
        crossings      = int(noise.size),
        sigma_fs       = sigma_fs,
        probe_noise_uv = values[PROBE_NOISE] / MICRO,
        probe_cap_ff   = capacitance / FEMTO,
        probe_ktc_uv   = ktc / MICRO,
        resistor_noise_uv = resistor_v / MICRO,
        resistor_sigma_fs = resistor_s / FEMTO,
        resistor_noise_ps = math.sqrt(START_STAGES) * resistor_s / PICO,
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
    print(f"resistor_noise_uv = {result.resistor_noise_uv:.2f}")
    print(f"resistor_sigma_fs = {result.resistor_sigma_fs:.3f}")
    print(f"resistor_noise_ps = {result.resistor_noise_ps:.4f}")
