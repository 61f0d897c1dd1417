# =============================================================================
# transition.py  First code transition of the whole macro
# =============================================================================

from __future__ import annotations

import math
from collections.abc import Mapping

from pirvel.measure import TOP_CODE, _checked_number, macro_code
from pirvel.model import loaded_delays

# =============================================================================
# Constants
# =============================================================================

IDEAL_OFFSET_CODE = 0.5


# =============================================================================
# Code of one run
# =============================================================================

def run_code(values: Mapping, vdd: float, start_s: float) -> int:
    """Ones in T[62:0] read at DONE, with PG high and both buffers and the stop line run."""
    return macro_code(values, vdd, start_s, "done_s", "DONE at {:.4g} s does not follow SB")


# =============================================================================
# Step and offset
# =============================================================================

def vernier_step_ps(start_times, stop_times, first: int, last: int) -> float:
    """Mean start-stage delay less mean stop-stage delay over stages first..last.

    The times (s) are the crossings of nodes a1, a2, ... and b1, b2, ..., and
    every stage timed must have passed the start edge before the stop edge
    reached it, so that its footer was on.
    """
    start, stop = loaded_delays(start_times, stop_times, first, last)
    for stage in range(first, last + 1):
        if not start_times[stage] < stop_times[stage - 1]:
            raise ValueError(f"the stop edge reached stage {stage} before the start edge "
                             "had passed it")
    step = start - stop
    if not step > 0:
        raise ValueError(f"stages {first} to {last} give a step of {step:.3f} ps, "
                         "the stop edge never catches up")
    return step


def offset_code(transition_ps: float, lsb_ps: float) -> float:
    """Offset in codes from the 0-to-1 transition, -0.5 for an ideal rounding-down converter."""
    transition = _checked_number(transition_ps, "transition")
    lsb = _checked_number(lsb_ps, "LSB")
    if lsb <= 0:
        raise ValueError(f"LSB must be positive, got {lsb} ps")
    return IDEAL_OFFSET_CODE - transition / lsb


# =============================================================================
# Bisection
# =============================================================================

class TransitionSearch:
    """Bisection on the STOP delay for the code's turn from 0 to 1.

    The search ends once the closest runs that read 0 and a higher code lie
    within twice the resolution, so the midpoint lies within the resolution of
    the transition. The search range is an assumption until a run at its end
    has read the expected side. A range end that reads the wrong side moves
    the range out by its starting width, at most widenings times.
    """

    def __init__(self, low_ps: float, high_ps: float, resolution_ps: float, widenings: int):
        self.low = _checked_number(low_ps, "lowest STOP delay")
        self.high = _checked_number(high_ps, "highest STOP delay")
        self.resolution = _checked_number(resolution_ps, "resolution")
        if not self.low < self.high:
            raise ValueError(f"search range {self.low} to {self.high} ps is empty")
        if not self.resolution > 0:
            raise ValueError(f"resolution must be positive, got {self.resolution} ps")
        if isinstance(widenings, bool) or not isinstance(widenings, int) or widenings < 0:
            raise ValueError(f"widening count must be a whole number, got {widenings!r}")
        self.width = self.high - self.low
        # Halving leaves rounding in the last digit, which must not cost a run.
        self._closest = 2 * self.resolution * (1 + 1e-9)
        self.widenings = widenings
        self.widened = 0
        self.results: list[tuple[float, int]] = []

        # Each range gives one bisection and a check at each end.
        halvings = max(0, math.ceil(math.log2(self.width / (2 * self.resolution))))
        self.limit = (widenings + 1) * (halvings + 2)

    # Closest runs on each side
    @property
    def zero(self) -> float | None:
        delays = [delay for delay, code in self.results if code == 0]
        return max(delays) if delays else None

    @property
    def one(self) -> tuple[float, int] | None:
        found = [(delay, code) for delay, code in self.results if code > 0]
        return min(found) if found else None

    def _bounds(self) -> tuple[float, float]:
        zero, one = self.zero, self.one
        return (self.low if zero is None else zero, self.high if one is None else one[0])

    @property
    def done(self) -> bool:
        zero, one = self.zero, self.one
        return zero is not None and one is not None and one[0] - zero <= self._closest

    def next_delay(self) -> float:
        if self.done:
            raise ValueError("the search is complete")
        if len(self.results) >= self.limit:
            raise ValueError(f"no transition within {self.limit} runs")
        lower, upper = self._bounds()
        if upper - lower > self._closest:
            return 0.5 * (lower + upper)
        return self.low if self.zero is None else self.high

    def record(self, delay_ps: float, code: int) -> None:
        delay = _checked_number(delay_ps, "STOP delay")
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"code must be an integer, got {code!r}")
        if not 0 <= code <= TOP_CODE:
            raise ValueError(f"code {code} lies outside 0 to {TOP_CODE}")
        if self.done:
            raise ValueError("the search is complete")
        for earlier, earlier_code in self.results:
            if (earlier - delay) * (earlier_code - code) < 0:
                raise ValueError(f"code {earlier_code} at {earlier:.3f} ps and {code} at "
                                 f"{delay:.3f} ps do not rise with the STOP delay")
        self.results.append((delay, code))

        # A range end that read the wrong side
        if code > 0 and delay <= self.low:
            self._widen()
            self.low = delay - self.width
        elif code == 0 and delay >= self.high:
            self._widen()
            self.high = delay + self.width

    def _widen(self) -> None:
        self.widened += 1
        if self.widened > self.widenings:
            raise ValueError(f"the transition lies outside the search range after "
                             f"{self.widenings} widenings")

    def transition_ps(self) -> float:
        """STOP delay half-way between the closest runs that read 0 and 1."""
        if not self.done:
            raise ValueError(f"the search is not complete after {len(self.results)} runs")
        zero, (delay, code) = self.zero, self.one
        if code != 1:
            raise ValueError(f"the code turns from 0 to {code} between {zero:.3f} and "
                             f"{delay:.3f} ps, code 1 is never read")
        return 0.5 * (zero + delay)

    def bracket_ps(self) -> tuple[float, float]:
        if not self.done:
            raise ValueError(f"the search is not complete after {len(self.results)} runs")
        return self.zero, self.one[0]
