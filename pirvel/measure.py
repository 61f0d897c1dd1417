# =============================================================================
# measure.py  Line, transfer and jitter figures of Pirvel
# =============================================================================

from __future__ import annotations

import math
import re
from collections.abc import Iterable, Iterator, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# =============================================================================
# Constants
# =============================================================================

ACTIVE_STAGES  = 64
LINE_NODES     = ACTIVE_STAGES + 2
ACTIVE_NODES   = ACTIVE_STAGES + 1
FIRST_CODE     = 1
LAST_CODE      = ACTIVE_STAGES - 2
TOP_CODE       = ACTIVE_STAGES - 1
QUARTER        = ACTIVE_STAGES // 4
FAILED_FIGURE  = 99.0
MINIMUM_POINTS = 3
LSB_MIN_PS     = 8.0
LSB_MAX_PS     = 20.0

PICO           = 1e-12
BOLTZMANN      = 1.380649e-23
ZERO_CELSIUS   = 273.15

IN_RANGE       = "in_range"
UNDERFLOW      = "underflow"
OVERFLOW       = "overflow"
KINDS          = (IN_RANGE, UNDERFLOW, OVERFLOW)
EDGES          = ("rise", "fall", "cross")


# =============================================================================
# Input checks
# =============================================================================

def _checked_vector(values, name: str, size: int | None = None,
                    minimum: int = 1) -> np.ndarray:
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if size is not None and array.size != size:
        raise ValueError(f"{name} holds {array.size} values, expected {size}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} needed")

    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} is not finite at index {bad.tolist()[:8]}")
    return array


def _check_increasing(array: np.ndarray, name: str) -> None:
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        index = int(bad[0]) + 1
        raise ValueError(f"{name} is not strictly increasing at index {index} "
                         f"({array[index - 1]:.6g} then {array[index]:.6g})")


def _checked_number(value, name: str) -> float:
    if value is None or isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


# =============================================================================
# Line figures from crossing times
# =============================================================================

@dataclass(frozen=True, eq=False)
class LineFigures:
    start_delay_ps:   np.ndarray
    stop_delay_ps:    np.ndarray
    vernier_ps:       np.ndarray
    lsb_ps:           float
    codes:            np.ndarray
    dnl_lsb:          np.ndarray
    dnl_max_lsb:      float
    dnl_max_code:     int
    first_quarter_ps: float
    last_quarter_ps:  float


def line_figures(start_times, stop_times, *, with_dummies: bool) -> LineFigures:
    """Stage delays, LSB and DNL from half-supply crossing times (s).

    With with_dummies=True each line gives 66 nodes, the leading dummy output,
    the 64 active outputs and the trailing dummy output. With False it gives 65,
    the node entering active stage 0 and the 64 active outputs.
    """
    if not isinstance(with_dummies, bool):
        raise ValueError("with_dummies must be True or False")
    nodes = LINE_NODES if with_dummies else ACTIVE_NODES
    start = _checked_vector(start_times, "start line crossing times", size=nodes)
    stop = _checked_vector(stop_times, "stop line crossing times", size=nodes)
    _check_increasing(start, "start line crossing times")
    _check_increasing(stop, "stop line crossing times")

    # Stage delays
    start_delay = np.diff(start[:ACTIVE_NODES]) / PICO
    stop_delay = np.diff(stop[:ACTIVE_NODES]) / PICO
    vernier = start_delay - stop_delay
    lsb = float(np.mean(vernier))
    if lsb == 0.0 or not math.isfinite(lsb):
        raise ValueError(f"mean Vernier step is {lsb} ps, the line has no step")

    # Code widths
    codes = np.arange(FIRST_CODE, LAST_CODE + 1)
    dnl = vernier[codes] / lsb - 1.0
    worst = int(np.argmax(np.abs(dnl)))

    return LineFigures(
        start_delay_ps   = start_delay,
        stop_delay_ps    = stop_delay,
        vernier_ps       = vernier,
        lsb_ps           = lsb,
        codes            = codes,
        dnl_lsb          = dnl,
        dnl_max_lsb      = float(abs(dnl[worst])),
        dnl_max_code     = int(codes[worst]),
        first_quarter_ps = float(np.mean(vernier[:QUARTER])),
        last_quarter_ps  = float(np.mean(vernier[-QUARTER:])),
    )


# =============================================================================
# Best-fit transfer error
# =============================================================================

@dataclass(frozen=True)
class Conversion:
    interval_ps: float
    kind:        str
    code:        int | None
    overflow:    bool
    valid:       bool


@dataclass(frozen=True)
class TransferPoint:
    interval_ps: float
    kind:        str
    code:        int | None
    fitted_code: float
    error_lsb:   float
    fault:       str


@dataclass(frozen=True)
class TransferFigures:
    worst_error_lsb: float
    lsb_ps:          float
    offset_code:     float
    points:          tuple[TransferPoint, ...]
    faults:          tuple[str, ...]


def _checked_conversion(conversion, position: int) -> Conversion:
    where = f"conversion {position}"
    if not isinstance(conversion, Conversion):
        raise ValueError(f"{where} is not a Conversion: {conversion!r}")
    _checked_number(conversion.interval_ps, f"{where} interval")
    if conversion.kind not in KINDS:
        raise ValueError(f"{where} has kind {conversion.kind!r}, expected one of {KINDS}")

    code = conversion.code
    if code is not None:
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"{where} code is not an integer: {code!r}")
        if not 0 <= code <= TOP_CODE:
            raise ValueError(f"{where} code {code} lies outside 0 to {TOP_CODE}")
    for flag in ("overflow", "valid"):
        if not isinstance(getattr(conversion, flag), (bool, np.bool_)):
            raise ValueError(f"{where} {flag} flag is not a boolean")
    return conversion


def _conversion_fault(conversion: Conversion) -> str:
    if conversion.code is None or not conversion.valid:
        return "missing"
    if conversion.kind == UNDERFLOW:
        if conversion.overflow:
            return "overflow flag on an underflow"
        if conversion.code != 0:
            return f"underflow gave code {conversion.code}"
    if conversion.kind == OVERFLOW and not conversion.overflow:
        return "overflow flag missing"
    if conversion.kind == IN_RANGE and conversion.overflow:
        return "overflow flag on an in-range interval"
    return ""


def transfer_error(conversions: Sequence[Conversion]) -> TransferFigures:
    """Worst code error against the least-squares line, 99 on a bad flag or gap."""
    if conversions is None or len(conversions) == 0:
        raise ValueError("no conversions given")
    checked = [_checked_conversion(item, position)
               for position, item in enumerate(conversions)]

    in_range = [item for item in checked if item.kind == IN_RANGE]
    if len(in_range) < MINIMUM_POINTS:
        raise ValueError(f"{len(in_range)} in-range conversions, "
                         f"at least {MINIMUM_POINTS} needed for a fit")
    if np.ptp([item.interval_ps for item in in_range]) == 0:
        raise ValueError("all in-range intervals are equal, no slope can be fitted")

    faults = [_conversion_fault(item) for item in checked]
    usable = [item for item, fault in zip(checked, faults)
              if item.kind == IN_RANGE and not fault]

    # Least-squares line
    slope = offset = math.nan
    intervals = np.array([item.interval_ps for item in usable], dtype=float)
    if len(usable) >= MINIMUM_POINTS and np.ptp(intervals) > 0:
        codes = np.array([item.code for item in usable], dtype=float)
        centred = intervals - intervals.mean()
        slope = float(np.sum(centred * (codes - codes.mean())) / np.sum(centred ** 2))
        offset = float(codes.mean() - slope * intervals.mean())

    # Per-point errors
    points = []
    for item, fault in zip(checked, faults):
        fitted = offset + slope * item.interval_ps
        error = math.nan
        if item.kind == IN_RANGE and not fault and math.isfinite(fitted):
            error = abs(item.code - fitted)
        points.append(TransferPoint(float(item.interval_ps), item.kind, item.code,
                                    fitted, error, fault))

    summary = [f"{point.interval_ps:g} ps {point.kind}: {point.fault}"
               for point in points if point.fault]
    if math.isnan(slope):
        summary.append("too few good in-range conversions to fit a line")
    elif slope <= 0:
        # A stuck or reversed code fits its own flat line closely, so it must not pass.
        summary.append(f"codes do not rise with the interval (slope {slope:.4g} per ps)")
    elif not LSB_MIN_PS <= 1.0 / slope <= LSB_MAX_PS:
        # The fit takes its own slope, so an encoder that counts every other bit
        # would still lie on a straight line.
        summary.append(f"fitted LSB {1.0 / slope:.3f} ps lies outside "
                       f"{LSB_MIN_PS:g} to {LSB_MAX_PS:g} ps")

    if summary:
        worst = FAILED_FIGURE
    else:
        worst = float(max(point.error_lsb for point in points
                          if point.kind == IN_RANGE))

    if math.isnan(slope):
        lsb = math.nan
    elif slope == 0:
        lsb = math.inf
    else:
        lsb = 1.0 / slope

    return TransferFigures(
        worst_error_lsb = worst,
        lsb_ps          = lsb,
        offset_code     = offset,
        points          = tuple(points),
        faults          = tuple(summary),
    )


# =============================================================================
# Energy of one conversion
# =============================================================================

RAIL_SHARE   = 0.2
CODE_SLACK   = 2.0
EDGE_WINDOW_S = 1e-9


@dataclass(frozen=True)
class EnergyFigures:
    conversion_pj: float
    code:          int
    done_ns:       float


def thermometer_code(levels, vdd: float) -> int:
    """Ones count of T[62:0] from pin levels, which must be clean rails and a thermometer."""
    vdd = _checked_number(vdd, "supply")
    if vdd <= 0:
        raise ValueError(f"supply {vdd} V is not positive")
    bits = _checked_vector(levels, "thermometer levels", ACTIVE_STAGES)
    low = bits < RAIL_SHARE * vdd
    high = bits > (1 - RAIL_SHARE) * vdd
    undecided = np.flatnonzero(~(low | high))
    if undecided.size:
        raise ValueError(f"T{undecided[0]} at {bits[undecided[0]]:.3f} V is at neither rail")
    ones = high.astype(int)
    if np.any(np.diff(ones) > 0):
        raise ValueError("T is not a thermometer code: a one follows a zero")
    return int(ones[:TOP_CODE].sum())


def conversion_energy(values: Mapping, vdd: float, interval_ps: float) -> EnergyFigures:
    """Energy of a conversion that really ran: DONE rose and its code fits the interval."""
    interval_ps = _checked_number(interval_ps, "interval")
    if interval_ps <= 0:
        raise ValueError(f"interval {interval_ps} ps is not positive")
    names = ["charge_pj", "done_s"] + [f"t{index}_v" for index in range(ACTIVE_STAGES)]
    found = require(values, names)

    code = thermometer_code([found[f"t{index}_v"] for index in range(ACTIVE_STAGES)], vdd)
    lowest = interval_ps / LSB_MAX_PS - CODE_SLACK
    highest = interval_ps / LSB_MIN_PS + CODE_SLACK
    if not lowest <= code <= highest:
        raise ValueError(f"code {code} does not fit {interval_ps:g} ps with an LSB of "
                         f"{LSB_MIN_PS:g} to {LSB_MAX_PS:g} ps")
    if found["done_s"] <= 0:
        raise ValueError(f"DONE rose at {found['done_s']} s")
    if found["charge_pj"] <= 0:
        raise ValueError(f"conversion charge {found['charge_pj']} pJ is not positive")
    return EnergyFigures(found["charge_pj"], code, found["done_s"] * 1e9)


def macro_code(values: Mapping, vdd: float, start_s: float, follower: str,
               late_message: str) -> int:
    """Ones in T[62:0] of one whole-macro run, with PG high at START, both
    buffers fired within EDGE_WINDOW_S of START and the measure named by
    follower after SB; late_message, formatted with that time, says otherwise."""
    vdd = _checked_number(vdd, "VDD")
    start_s = _checked_number(start_s, "START time")
    names = ["pg_v", "sa_s", "sb_s", follower] + [f"t{index}_v" for index in range(ACTIVE_STAGES)]
    found = require(values, names)
    if not found["pg_v"] > vdd / 2:
        raise ValueError(f"PG reads {found['pg_v']:.3g} V at START, not high")
    for name in ("sa_s", "sb_s"):
        if not start_s - EDGE_WINDOW_S < found[name] < start_s + EDGE_WINDOW_S:
            raise ValueError(f"{name} at {found[name]:.4g} s is not within "
                             f"{EDGE_WINDOW_S:.1g} s of START")
    if not found[follower] > found["sb_s"]:
        raise ValueError(late_message.format(found[follower]))
    return thermometer_code([found[f"t{index}_v"] for index in range(ACTIVE_STAGES)], vdd)


def underflow_code(values: Mapping, vdd: float, start_s: float) -> int:
    """Code of a STOP just ahead of START, with PG high and both buffers and the stop line run."""
    return macro_code(values, vdd, start_s, "b1_s", "the stop line did not run after SB")


# =============================================================================
# Jitter from .noise
# =============================================================================

@dataclass(frozen=True, eq=False)
class JitterFigures:
    sigma_s: np.ndarray
    rms_s:   float
    rms_lsb: float


def jitter_figures(noise_rms, slope, lsb_ps: float) -> JitterFigures:
    """Timing jitter of a conversion from per-crossing noise (V rms) and slope (V/s)."""
    noise = _checked_vector(noise_rms, "integrated noise voltages")
    rate = _checked_vector(slope, "crossing slopes", size=noise.size)
    lsb = _checked_number(lsb_ps, "LSB")
    if lsb <= 0:
        raise ValueError(f"LSB must be positive, got {lsb} ps")
    if np.any(noise < 0):
        raise ValueError("an integrated noise voltage is negative")
    flat = np.flatnonzero(rate == 0)
    if flat.size:
        raise ValueError(f"crossing slope is zero at index {flat.tolist()[:8]}")

    sigma = noise / np.abs(rate)
    total = float(np.sqrt(np.sum(sigma ** 2)))
    return JitterFigures(sigma_s=sigma, rms_s=total, rms_lsb=total / (lsb * PICO))


def ktc_noise_voltage(temperature_celsius: float, capacitance: float) -> float:
    """RMS kT/C noise voltage (V) of a capacitance (F) at a temperature (C)."""
    kelvin = _checked_number(temperature_celsius, "temperature") + ZERO_CELSIUS
    farad = _checked_number(capacitance, "capacitance")
    if kelvin <= 0:
        raise ValueError(f"temperature {temperature_celsius} C is at or below absolute zero")
    if farad <= 0:
        raise ValueError(f"capacitance must be positive, got {farad} F")
    return math.sqrt(BOLTZMANN * kelvin / farad)


# =============================================================================
# ngspice printed output
# =============================================================================

_VALUE_LINE   = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")
_FAILED_VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*failed\b", re.IGNORECASE)
_FAILED_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.IGNORECASE)
_FAILED_CARD  = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*\bfailed!?\s*$",
                           re.IGNORECASE)
_AGREEMENT    = 1e-4


class MissingMeasure(KeyError, ValueError):
    pass


class Measures(Mapping):
    """Printed ngspice values by lower-case name; failed names raise on lookup."""

    def __init__(self, values: dict[str, float], problems: dict[str, str]):
        self._values = dict(values)
        self._problems = dict(problems)

    @property
    def problems(self) -> dict[str, str]:
        return dict(self._problems)

    def __getitem__(self, name: str) -> float:
        key = str(name).lower()
        if key in self._problems:
            raise ValueError(f"ngspice measure {key}: {self._problems[key]}")
        if key not in self._values:
            raise MissingMeasure(f"ngspice printed no value for {key}")
        return self._values[key]

    def __contains__(self, name) -> bool:
        return str(name).lower() in self._values

    def __iter__(self) -> Iterator[str]:
        return iter(self._values)

    def __len__(self) -> int:
        return len(self._values)


def parse_printed(text: str) -> Measures:
    """Values of `name = number` lines from ngspice stdout and stderr."""
    if text is None:
        raise ValueError("ngspice output is missing")
    if not isinstance(text, str):
        raise ValueError("ngspice output must be text")
    if not text.strip():
        raise ValueError("ngspice output is empty")

    values: dict[str, float] = {}
    problems: dict[str, str] = {}

    for line in text.splitlines():
        failed = (_FAILED_ERROR.match(line) or _FAILED_CARD.match(line)
                  or _FAILED_VALUE.match(line))
        if failed:
            problems[failed.group(1).lower()] = "failed"
            continue

        match = _VALUE_LINE.match(line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            continue
        name = match.group(1).lower()

        # A batch deck with a control section can run its measures twice, so
        # a repeat is kept when it agrees to the printed precision.
        if name in values and not math.isclose(values[name], number,
                                               rel_tol=_AGREEMENT, abs_tol=0.0):
            problems.setdefault(name, f"printed as both {values[name]:.6g} and {number:.6g}")
        values.setdefault(name, number)

    # Unusable names
    for name, number in values.items():
        if not math.isfinite(number) and name not in problems:
            problems[name] = f"not finite ({number})"

    # A name that failed in any run stays failed, even where another run printed it.
    for name in problems:
        values.pop(name, None)
    return Measures(values, problems)


def run_log(folder) -> Measures:
    """Printed values of one deck run, from run.log in its sign-off folder."""
    if not folder:
        raise ValueError("no run folder given")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} does not exist")
    return parse_printed(log.read_text(errors="replace"))


def require(values: Mapping, names: Iterable[str]) -> dict[str, float]:
    """The named values as floats, raising with every missing or bad name at once."""
    if values is None:
        raise ValueError("no measures given")
    wanted = [names] if isinstance(names, str) else list(names or [])
    if not wanted:
        raise ValueError("no measure names requested")

    found: dict[str, float] = {}
    wrong: list[str] = []
    for name in wanted:
        try:
            number = float(values[name])
        except (KeyError, ValueError, TypeError) as error:
            reason = getattr(values, "problems", {}).get(str(name).lower(), "missing")
            wrong.append(f"{name} ({reason})")
            continue
        if not math.isfinite(number):
            wrong.append(f"{name} (not finite, {number})")
            continue
        found[name] = number

    if wrong:
        raise ValueError("ngspice measures unusable: " + ", ".join(wrong))
    return found


# =============================================================================
# ngspice wrdata files
# =============================================================================

@dataclass(frozen=True, eq=False)
class Waveforms:
    time:   np.ndarray
    values: np.ndarray
    names:  tuple[str, ...]


def read_wrdata(path, *, header: bool = False, single_scale: bool = False) -> Waveforms:
    """Columns of an ngspice wrdata file as one time axis and one column per vector.

    header=True expects the name row of `set wr_vecnames`, single_scale=True the
    single time column of `set wr_singlescale`.
    """
    if path is None:
        raise ValueError("wrdata path is missing")
    source = Path(path)
    if not source.is_file():
        raise ValueError(f"wrdata file {source} does not exist")

    lines = [(number, line.split())
             for number, line in enumerate(source.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"wrdata file {source} is empty")

    names: tuple[str, ...] = ()
    if header:
        _, words = lines.pop(0)
        names = tuple(words)

    # Numeric rows
    width = len(lines[0][1]) if lines else 0
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise ValueError(f"{source}:{number} has {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise ValueError(f"{source}:{number} is not numeric: {' '.join(words)}") from error
    if not rows:
        raise ValueError(f"wrdata file {source} holds no data rows")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"wrdata file {source} holds non-finite values")

    # Time and value columns
    if single_scale:
        if width < 2:
            raise ValueError(f"{source} has {width} columns, a time and a value needed")
        time, values = table[:, 0], table[:, 1:]
        vector_names = names[1:]
    else:
        if width < 2 or width % 2:
            raise ValueError(f"{source} has {width} columns, expected time and value pairs")
        time, values = table[:, 0], table[:, 1::2]
        scales = table[:, 0::2]
        if not np.array_equal(scales, np.repeat(time[:, None], scales.shape[1], axis=1)):
            raise ValueError(f"{source} time columns differ between vectors")
        vector_names = names[1::2]
    if header and len(names) != width:
        raise ValueError(f"{source} header names {len(names)} columns, data has {width}")
    _check_increasing(time, f"{source} time")

    return Waveforms(time=time, values=values, names=tuple(vector_names))


# =============================================================================
# Threshold crossings
# =============================================================================

def crossing_times(time, values, threshold: float, edge: str, *,
                   after: float | None = None, count: int | None = None) -> np.ndarray:
    """Linearly interpolated times where a waveform passes a threshold.

    edge is rise, fall or cross. With count, the first count crossings after
    the given time are returned and fewer raise, without it all of them, and
    none raises.
    """
    axis = _checked_vector(time, "time", minimum=2)
    wave = _checked_vector(values, "waveform", size=axis.size)
    _check_increasing(axis, "time")
    level = _checked_number(threshold, "threshold")
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r} is not one of {EDGES}")
    if count is not None and (isinstance(count, bool)
                              or not isinstance(count, (int, np.integer)) or count < 1):
        raise ValueError(f"crossing count must be a positive integer, got {count!r}")

    below = wave < level
    if edge == "rise":
        hits = below[:-1] & ~below[1:]
    elif edge == "fall":
        hits = ~below[:-1] & below[1:]
    else:
        hits = below[:-1] != below[1:]
    index = np.flatnonzero(hits)

    t0, t1 = axis[index], axis[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if after is not None:
        found = found[found > _checked_number(after, "start time")]

    wanted = 1 if count is None else count
    if found.size < wanted:
        window = "" if after is None else f" after {after:.6g} s"
        raise ValueError(f"{found.size} {edge} crossings of {level:g}{window}, "
                         f"{wanted} requested")
    return found if count is None else found[:count]


def crossing_time(time, values, threshold: float, edge: str, *,
                  after: float | None = None, number: int = 1) -> float:
    """Time of the numbered crossing, counting from 1."""
    found = crossing_times(time, values, threshold, edge, after=after, count=number)
    return float(found[number - 1])


# =============================================================================
# Line crossing tables
# =============================================================================

def read_line_crossings(path) -> tuple[np.ndarray, np.ndarray]:
    """Start and stop line crossing times (s) from the line bench's table.

    The table is ngspice wrdata of two vectors over the node number 1 to 66,
    so each row reads: node, start time, node, stop time.
    """
    table = read_wrdata(path)
    if table.values.shape[1] != 2:
        raise ValueError(f"{path} holds {table.values.shape[1]} vectors, expected start and stop")
    nodes = np.arange(1, LINE_NODES + 1, dtype=float)
    if table.time.size != LINE_NODES or not np.array_equal(table.time, nodes):
        raise ValueError(f"{path} does not list nodes 1 to {LINE_NODES} in order")
    start = _checked_vector(table.values[:, 0], "start line crossing times", size=LINE_NODES)
    stop = _checked_vector(table.values[:, 1], "stop line crossing times", size=LINE_NODES)
    return start, stop


# =============================================================================
# Start-up captures
# =============================================================================

CODE_BITS          = 6
FAILED_STARTUP_NS  = 999.0
SETTLED_TOLERANCE  = 1


@dataclass(frozen=True)
class Capture:
    strobe_s: float
    code:     int
    overflow: bool


@dataclass(frozen=True)
class StartupEvent:
    start_s:  float
    code:     int | None
    overflow: bool


def read_captures(time, valid, code_bits, overflow, threshold: float,
                  read_after_s: float) -> list[Capture]:
    """Captures from the VALID strobe, each code read read_after_s after its rise.

    code_bits holds the waveforms of CODE0 to CODE5, least significant first.
    A strobe too close to the end of the record to be read raises.
    """
    axis = _checked_vector(time, "time", minimum=2)
    _check_increasing(axis, "time")
    strobe = _checked_vector(valid, "VALID", size=axis.size)
    if code_bits is None or len(code_bits) != CODE_BITS:
        raise ValueError(f"{CODE_BITS} code bit waveforms are needed")
    bits = [_checked_vector(bit, f"CODE{index}", size=axis.size)
            for index, bit in enumerate(code_bits)]
    flag = _checked_vector(overflow, "OVERFLOW", size=axis.size)
    level = _checked_number(threshold, "threshold")
    delay = _checked_number(read_after_s, "read delay")
    if delay <= 0:
        raise ValueError(f"read delay must be positive, got {delay} s")

    # A record where VALID never rises holds no capture.
    rises = crossing_times(axis, strobe, level, "rise") if np.any(strobe > level) else []
    captures = []
    for rise in rises:
        when = rise + delay
        if when > axis[-1]:
            raise ValueError(f"strobe at {rise:.6g} s cannot be read by the end "
                             f"of the record at {axis[-1]:.6g} s")
        # The strobe must still be high when the code is read, or the read
        # would take the code of a later capture.
        if np.interp(when, axis, strobe) <= level:
            raise ValueError(f"strobe at {rise:.6g} s is low again after {delay:.3g} s")
        code = sum(1 << index for index, bit in enumerate(bits)
                   if np.interp(when, axis, bit) > level)
        captures.append(Capture(float(rise), code, bool(np.interp(when, axis, flag) > level)))
    return captures


def pair_captures(done_s, captures: Sequence[Capture], window_s: float) -> list[Capture | None]:
    """The capture that belongs to each DONE, or None where no strobe follows.

    A strobe belongs to the last DONE before it, and must come within window_s.
    A strobe with no DONE before it, or two for one DONE, raises.
    """
    dones = np.asarray([] if done_s is None else done_s, dtype=float)
    if dones.ndim != 1 or not np.all(np.isfinite(dones)):
        raise ValueError("DONE times must be a finite list")
    if dones.size > 1:
        _check_increasing(dones, "DONE times")
    window = _checked_number(window_s, "strobe window")

    paired: list[Capture | None] = [None] * dones.size
    for capture in captures:
        before = np.flatnonzero(dones < capture.strobe_s)
        if before.size == 0:
            raise ValueError(f"strobe at {capture.strobe_s:.6g} s has no DONE before it")
        index = int(before[-1])
        if capture.strobe_s - dones[index] > window:
            raise ValueError(f"strobe at {capture.strobe_s:.6g} s comes "
                             f"{capture.strobe_s - dones[index]:.3g} s after its DONE")
        if paired[index] is not None:
            raise ValueError(f"two strobes follow the DONE at {dones[index]:.6g} s")
        paired[index] = capture
    return paired


def first_valid_start(events: Sequence[StartupEvent], settled_code: int,
                      tolerance: int = SETTLED_TOLERANCE) -> float | None:
    """START of the first event whose code, and every later code, is settled.

    Events without a code (no strobe) neither qualify nor break the run of
    good codes. A code with its overflow flag set is out of range. None means
    that no event qualifies.
    """
    if events is None or len(events) == 0:
        raise ValueError("no start-up events given")
    if isinstance(settled_code, (bool, np.bool_)) or \
            not isinstance(settled_code, (int, np.integer)) or not 0 <= settled_code <= TOP_CODE:
        raise ValueError(f"settled code must be an integer from 0 to {TOP_CODE}, "
                         f"got {settled_code!r}")
    starts = []
    for position, event in enumerate(events):
        if not isinstance(event, StartupEvent):
            raise ValueError(f"event {position} is not a StartupEvent: {event!r}")
        starts.append(_checked_number(event.start_s, f"event {position} START"))
        code = event.code
        if code is not None and (isinstance(code, (bool, np.bool_))
                                 or not isinstance(code, (int, np.integer))
                                 or not 0 <= code <= TOP_CODE):
            raise ValueError(f"event {position} code {code!r} is not a code")
    _check_increasing(np.asarray(starts), "event START times")

    first = None
    for event in events:
        if event.code is None:
            continue
        good = abs(event.code - settled_code) <= tolerance and not event.overflow
        if good and first is None:
            first = event.start_s
        elif not good:
            first = None
    return first


def startup_figure(first_valid_s: Sequence[float | None], enable_s: float) -> float:
    """Worst time in ns from enable over the phase runs, failed for any miss."""
    if first_valid_s is None or len(first_valid_s) == 0:
        raise ValueError("no phase runs given")
    enable = _checked_number(enable_s, "enable time")
    worst = -math.inf
    for value in first_valid_s:
        if value is None:
            return FAILED_STARTUP_NS
        start = _checked_number(value, "first valid START")
        if start < enable:
            raise ValueError(f"first valid START at {start:.6g} s precedes enable")
        worst = max(worst, (start - enable) * 1e9)
    return worst
