# =============================================================================
# model.py  Parameters and figures of the real-number model
# =============================================================================

from __future__ import annotations

import math
import re
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pirvel.measure import IN_RANGE, Conversion, transfer_error
from pirvel.measure import _checked_number as _number
from pirvel.measure import _checked_vector as _vector

# =============================================================================
# Constants
# =============================================================================

STAGES        = 64
LINE_STAGES   = STAGES + 2
FIRST_CODE    = 1
LAST_CODE     = STAGES - 2
TOP_CODE      = STAGES - 1
CODE_COUNT    = STAGES

SCALAR_KEYS   = ("buffer_start_ps", "buffer_stop_ps", "offset_ps", "release_ns", "guard_ns")
TEXT_KEYS     = ("corner", "source")
VECTOR_KEYS   = ("start_ps", "stop_ps")


# =============================================================================
# Input checks
# =============================================================================

# =============================================================================
# Loaded stage delays
# =============================================================================

def loaded_delays(start_times, stop_times, first: int, last: int) -> tuple[float, float]:
    """Mean start and stop stage delays (ps) of stages first..last.

    The times (s) are the half-supply crossings of nodes a1, a2, ... and b1,
    b2, ..., so stage i runs from entry i-1 to entry i.
    """
    start = _vector(start_times, "start crossings")
    stop = _vector(stop_times, "stop crossings")
    if not (1 <= first <= last and last + 1 <= start.size and last + 1 <= stop.size):
        raise ValueError(f"stages {first} to {last} need crossings up to node {last + 1}")
    start_delay = np.diff(start[first - 1:last + 1]) * 1e12
    stop_delay = np.diff(stop[first - 1:last + 1]) * 1e12
    if np.any(start_delay <= 0) or np.any(stop_delay <= 0):
        raise ValueError("a stage delay is not positive, the crossings are out of order")
    return float(start_delay.mean()), float(stop_delay.mean())


# =============================================================================
# Offset search
# =============================================================================

class OffsetSearch:
    """Bisection on the STOP delay for the run where one start stage just passes.

    Each run gives the STOP delay after START at the pins, whether the stage
    passed the start edge, and the difference ta - tb crossed at the stage's
    inputs. The boundary lies half-way between the closest passing and failing
    runs.
    """

    def __init__(self, low_ps: float, high_ps: float, runs: int):
        self.low = _number(low_ps, "lowest STOP delay")
        self.high = _number(high_ps, "highest STOP delay")
        if not self.low < self.high:
            raise ValueError(f"search range {self.low} to {self.high} ps is empty")
        if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2:
            raise ValueError(f"run count must be an integer of 2 or more, got {runs!r}")
        self.runs = runs
        self.results: list[tuple[float, bool, float | None]] = []
        self._pass: tuple[float, float] | None = None
        self._fail: float | None = None

    @property
    def done(self) -> bool:
        return len(self.results) >= self.runs

    def next_delay(self) -> float:
        if self.done:
            raise ValueError("the search has used all its runs")
        return 0.5 * (self.low + self.high)

    def record(self, delay_ps: float, passed: bool, difference_ps: float | None) -> None:
        delay = _number(delay_ps, "STOP delay")
        if not isinstance(passed, bool):
            raise ValueError("passed must be True or False")
        if passed:
            difference = _number(difference_ps, "difference of a passing run")
        else:
            difference = None if difference_ps is None else _number(difference_ps, "difference")
        if self.done:
            raise ValueError("the search has used all its runs")
        self.results.append((delay, passed, difference))

        # A later STOP lets the start edge through, so a pass moves the top down.
        if passed:
            self.high = min(self.high, delay)
            if self._pass is None or delay <= self._pass[0]:
                self._pass = (delay, difference)
        else:
            self.low = max(self.low, delay)
            if self._fail is None or delay >= self._fail:
                self._fail = delay
        if self._pass is not None and self._fail is not None and self._fail >= self._pass[0]:
            raise ValueError(f"STOP delay {self._fail:.3f} ps failed but "
                             f"{self._pass[0]:.3f} ps passed")

    def boundary_ps(self) -> float:
        """STOP delay half-way between the closest failing and passing runs."""
        if not self.done:
            raise ValueError(f"{len(self.results)} of {self.runs} runs recorded")
        if self._pass is None or self._fail is None:
            side = "passed" if self._fail is None else "failed"
            raise ValueError(f"every run {side}, the boundary lies outside the search range")
        return 0.5 * (self._pass[0] + self._fail)

    def measured_offset_ps(self) -> float:
        """ta - tb as crossed in the closest passing run, carried to the boundary."""
        delay, difference = self._pass if self._pass is not None else (None, None)
        boundary = self.boundary_ps()
        return difference + (delay - boundary)


def model_offset_ps(boundary_ps: float, stage: int, buffer_start_ps: float, buffer_stop_ps: float,
                    start_ps: Sequence[float], stop_ps: Sequence[float]) -> float:
    """ta - tb at a stage's inputs for the boundary STOP delay, as the model propagates them.

    start_ps and stop_ps are the delays of stages 0 onwards; the stage's inputs
    lie behind stages 0 to stage - 1.
    """
    boundary = _number(boundary_ps, "boundary")
    if isinstance(stage, bool) or not isinstance(stage, int) or stage < 1:
        raise ValueError(f"stage must be a positive integer, got {stage!r}")
    start = _vector(start_ps, "start stage delays")
    stop = _vector(stop_ps, "stop stage delays")
    if start.size < stage or stop.size < stage:
        raise ValueError(f"stage {stage} needs {stage} delays on each line")
    ta = _number(buffer_start_ps, "start buffer delay") + start[:stage].sum()
    tb = boundary + _number(buffer_stop_ps, "stop buffer delay") + stop[:stage].sum()
    return float(ta - tb)


# =============================================================================
# Parameter file
# =============================================================================

@dataclass(frozen=True)
class Parameters:
    corner:          str
    source:          str
    buffer_start_ps: float
    buffer_stop_ps:  float
    offset_ps:       float
    start_ps:        tuple[float, ...]
    stop_ps:         tuple[float, ...]
    release_ns:      float
    guard_ns:        float

    @property
    def step_ps(self) -> float:
        """Mean Vernier step of the active stages."""
        start = np.asarray(self.start_ps[1:STAGES + 1])
        stop = np.asarray(self.stop_ps[1:STAGES + 1])
        return float(np.mean(start - stop))


def checked_parameters(parameters: Parameters) -> Parameters:
    for key in TEXT_KEYS:
        text = getattr(parameters, key)
        if not isinstance(text, str) or not re.fullmatch(r"[A-Za-z0-9_.-]+", text):
            raise ValueError(f"{key} must be one word, got {text!r}")
    for key in SCALAR_KEYS:
        _number(getattr(parameters, key), key)
    for key in VECTOR_KEYS:
        values = _vector(getattr(parameters, key), key, LINE_STAGES)
        if np.any(values <= 0):
            raise ValueError(f"{key} holds a delay that is not positive")
    for key in ("buffer_start_ps", "buffer_stop_ps", "release_ns", "guard_ns"):
        if getattr(parameters, key) < 0:
            raise ValueError(f"{key} is negative")
    return parameters


def parameter_text(parameters: Parameters, notes: dict[str, str] | None = None) -> str:
    """Text of a parameter file, one key a line, with an optional note per key."""
    checked_parameters(parameters)
    notes = notes or {}
    unknown = set(notes) - set(TEXT_KEYS + SCALAR_KEYS + VECTOR_KEYS)
    if unknown:
        raise ValueError(f"notes for unknown keys: {sorted(unknown)}")
    lines = ["# Pirvel model parameters, written by benches/model.py"]
    for key in TEXT_KEYS + SCALAR_KEYS[:3] + VECTOR_KEYS + SCALAR_KEYS[3:]:
        value = getattr(parameters, key)
        if key in VECTOR_KEYS:
            text = " ".join(f"{item:.4f}" for item in value)
        elif key in SCALAR_KEYS:
            text = f"{value:.4f}"
        else:
            text = value
        note = f"  # {notes[key]}" if key in notes else ""
        lines.append(f"{key:<16} {text}{note}")
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters: Parameters, notes: dict[str, str] | None = None) -> Path:
    path = Path(path)
    path.write_text(parameter_text(parameters, notes))
    return path


def read_parameters(path) -> Parameters:
    """Parameters from a file, which must hold every key once with its count of values."""
    if path is None:
        raise ValueError("no parameter file given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"parameter file {path} does not exist")
    found: dict[str, list[str]] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key not in TEXT_KEYS + SCALAR_KEYS + VECTOR_KEYS:
            raise ValueError(f"{path}:{number}: unknown key {key!r}")
        if key in found:
            raise ValueError(f"{path}:{number}: {key} given twice")
        expected = LINE_STAGES if key in VECTOR_KEYS else 1
        if len(values) != expected:
            raise ValueError(f"{path}:{number}: {key} holds {len(values)} values, "
                             f"expected {expected}")
        found[key] = values
    missing = [key for key in TEXT_KEYS + SCALAR_KEYS + VECTOR_KEYS if key not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")

    def numbers(key):
        try:
            return [float(item) for item in found[key]]
        except ValueError as error:
            raise ValueError(f"{path}: {key} is not numeric") from error

    return checked_parameters(Parameters(
        corner          = found["corner"][0],
        source          = found["source"][0],
        buffer_start_ps = numbers("buffer_start_ps")[0],
        buffer_stop_ps  = numbers("buffer_stop_ps")[0],
        offset_ps       = numbers("offset_ps")[0],
        start_ps        = tuple(numbers("start_ps")),
        stop_ps         = tuple(numbers("stop_ps")),
        release_ns      = numbers("release_ns")[0],
        guard_ns        = numbers("guard_ns")[0],
    ))


# =============================================================================
# Interval lists and the model's codes
# =============================================================================

def ramp(low_ps: float, high_ps: float, step_ps: float) -> np.ndarray:
    low, high, step = (_number(low_ps, "ramp start"), _number(high_ps, "ramp end"),
                       _number(step_ps, "ramp step"))
    if step <= 0 or high <= low:
        raise ValueError(f"ramp {low} to {high} ps in {step} ps steps is empty")
    count = int(math.floor((high - low) / step + 1e-9)) + 1
    return low + step * np.arange(count)


def uniform_intervals(low_ps: float, high_ps: float, count: int, seed: int) -> np.ndarray:
    low, high = _number(low_ps, "record start"), _number(high_ps, "record end")
    if high <= low:
        raise ValueError(f"record range {low} to {high} ps is empty")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"record count must be a positive integer, got {count!r}")
    return np.random.default_rng(seed).uniform(low, high, count)


def write_intervals(path, intervals) -> Path:
    values = _vector(intervals, "intervals")
    path = Path(path)
    path.write_text("".join(f"{value:.4f}\n" for value in values))
    return path


def read_codes(path, intervals) -> tuple[np.ndarray, np.ndarray]:
    """Codes and overflow flags of the model's record, one line an interval.

    Each line reads: interval in ps, code, overflow, thermometer check (1 for
    a clean thermometer with DONE high). The intervals must be those sent.
    """
    sent = _vector(intervals, "intervals sent")
    if path is None or not Path(path).is_file():
        raise ValueError(f"code file {path} does not exist")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"{path}:{number}: expected 4 fields, got {line!r}")
        try:
            rows.append((float(words[0]), int(words[1]), int(words[2]), int(words[3])))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}") from error
    if len(rows) != sent.size:
        raise ValueError(f"{path} holds {len(rows)} conversions, {sent.size} were sent")
    table = np.array(rows, dtype=float)
    if not np.allclose(table[:, 0], np.round(sent, 4), atol=1e-3):
        raise ValueError(f"{path} lists intervals other than those sent")
    codes = table[:, 1].astype(int)
    overflow = table[:, 2].astype(int)
    clean = table[:, 3].astype(int)
    if np.any((codes < 0) | (codes > TOP_CODE)):
        raise ValueError(f"{path} holds a code outside 0 to {TOP_CODE}")
    if np.any((overflow != 0) & (overflow != 1)):
        raise ValueError(f"{path} holds an overflow flag other than 0 or 1")
    bad = np.flatnonzero(clean != 1)
    if bad.size:
        raise ValueError(f"conversion of {sent[bad[0]]:.4f} ps is not a clean thermometer "
                         f"with DONE high")
    if np.any((overflow == 1) & (codes != TOP_CODE)):
        raise ValueError(f"{path} flags overflow below code {TOP_CODE}")
    return codes, overflow


def full_scale(codes, overflow) -> np.ndarray:
    """Codes 0 to 64, with overflow read as 64."""
    return np.asarray(codes, dtype=int) + np.asarray(overflow, dtype=int)


# =============================================================================
# Figures of a ramp
# =============================================================================

@dataclass(frozen=True)
class RampFigures:
    transitions_ps: np.ndarray
    lsb_ps:         float
    offset_code:    float


def ramp_figures(intervals, codes) -> RampFigures:
    """Mean code width over codes 1 to 62 and best-fit intercept of a fine ramp.

    codes run from 0 to 64 (overflow as 64). Transition k lies half-way between
    the last interval below code k and the first at or above it. The intercept
    is the convert bench's, fitted to the intervals whose code lies in 1 to 62.
    """
    x = _vector(intervals, "ramp intervals")
    y = np.asarray(codes)
    if y.shape != x.shape:
        raise ValueError(f"{y.size} codes for {x.size} intervals")
    if np.any(np.diff(x) <= 0):
        raise ValueError("ramp intervals do not rise")
    if np.any(np.diff(y) < 0):
        index = int(np.flatnonzero(np.diff(y) < 0)[0])
        raise ValueError(f"code falls from {y[index]} to {y[index + 1]} at {x[index + 1]:.3f} ps")
    if y[0] >= FIRST_CODE or y[-1] <= TOP_CODE:
        raise ValueError(f"ramp reads codes {y[0]} to {y[-1]}, it must span 0 to overflow")

    transitions = np.empty(TOP_CODE - FIRST_CODE + 2)
    for position, code in enumerate(range(FIRST_CODE, TOP_CODE + 2)):
        index = int(np.argmax(y >= code))
        transitions[position] = 0.5 * (x[index - 1] + x[index])
    lsb = float((transitions[TOP_CODE - FIRST_CODE] - transitions[0]) / (LAST_CODE - FIRST_CODE + 1))

    inside = (y >= FIRST_CODE) & (y <= LAST_CODE)
    points = [Conversion(float(interval), IN_RANGE, int(code), False, True)
              for interval, code in zip(x[inside], y[inside])]
    return RampFigures(transitions, lsb, transfer_error(points).offset_code)


def lsb_error_pct(model_lsb_ps: float, reference_lsb_ps: float) -> float:
    model = _number(model_lsb_ps, "model LSB")
    reference = _number(reference_lsb_ps, "reference LSB")
    if reference <= 0 or model <= 0:
        raise ValueError(f"LSB of {model} ps against {reference} ps is not a step")
    return 100.0 * abs(model - reference) / reference


# =============================================================================
# Code density
# =============================================================================

@dataclass(frozen=True)
class DensityFigures:
    hits:        np.ndarray
    dnl_lsb:     np.ndarray
    inl_lsb:     np.ndarray
    lsb_ps:      float
    dnl_max_lsb: float
    dnl_max_code: int
    inl_max_lsb: float
    inl_max_code: int


def code_density(codes, low_ps: float, high_ps: float) -> DensityFigures:
    """DNL and end-point INL of codes 1 to 62 from a uniform record.

    codes run from 0 to 64 (overflow as 64). The record must reach below code
    1 and above code 62. INL at code k is the sum of DNL over codes 1 to k, so
    the line runs through the lower edge of code 1 and the upper edge of 62.
    """
    low, high = _number(low_ps, "record start"), _number(high_ps, "record end")
    if high <= low:
        raise ValueError(f"record range {low} to {high} ps is empty")
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no codes given")
    if not np.issubdtype(values.dtype, np.integer):
        raise ValueError("codes must be integers")
    if np.any((values < 0) | (values > CODE_COUNT)):
        raise ValueError(f"a code lies outside 0 to {CODE_COUNT}")
    hits = np.bincount(values, minlength=CODE_COUNT + 1)
    if hits[:FIRST_CODE].sum() == 0 or hits[LAST_CODE + 1:].sum() == 0:
        raise ValueError("the record does not reach below code 1 and above code 62")
    inside = hits[FIRST_CODE:LAST_CODE + 1].astype(float)
    if np.any(inside == 0):
        missing = int(np.flatnonzero(inside == 0)[0]) + FIRST_CODE
        raise ValueError(f"code {missing} has no hits")

    mean = inside.mean()
    dnl = inside / mean - 1.0
    inl = np.cumsum(dnl)
    dnl_worst = int(np.argmax(np.abs(dnl)))
    inl_worst = int(np.argmax(np.abs(inl)))
    lsb = (high - low) * mean / values.size
    return DensityFigures(
        hits         = hits,
        dnl_lsb      = dnl,
        inl_lsb      = inl,
        lsb_ps       = float(lsb),
        dnl_max_lsb  = float(abs(dnl[dnl_worst])),
        dnl_max_code = dnl_worst + FIRST_CODE,
        inl_max_lsb  = float(abs(inl[inl_worst])),
        inl_max_code = inl_worst + FIRST_CODE,
    )


def density_table(figures: DensityFigures) -> str:
    """CSV of code, hits, DNL and INL; DNL and INL are empty outside codes 1 to 62."""
    lines = ["code,hits,dnl_lsb,inl_lsb"]
    for code, hits in enumerate(figures.hits):
        if FIRST_CODE <= code <= LAST_CODE:
            index = code - FIRST_CODE
            lines.append(f"{code},{hits},{figures.dnl_lsb[index]:.5f},{figures.inl_lsb[index]:.5f}")
        else:
            lines.append(f"{code},{hits},,")
    return "\n".join(lines) + "\n"


def per_stage(delays: Sequence[float], name: str) -> tuple[float, ...]:
    return tuple(float(value) for value in _vector(delays, name, LINE_STAGES))
