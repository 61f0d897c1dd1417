# =============================================================================
# test_transition.py  Checks of the first-transition search and offset
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pirvel.measure import parse_printed  # noqa: E402
from pirvel.transition import (TransitionSearch, offset_code, run_code,  # noqa: E402
                               vernier_step_ps)

CASES = ROOT / "tests" / "cases"
PS    = 1e-12
VDD   = 1.2


# =============================================================================
# Synthetic converters
# =============================================================================

def ideal(lsb_ps, skew_ps=0.0):
    """Rounding-down converter whose code turns from 0 to 1 at lsb_ps + skew_ps."""
    def code(delay_ps):
        return int(min(max(math.floor((delay_ps - skew_ps) / lsb_ps), 0), 63))
    return code


def bisect(converter, lsb_ps, low=-0.5, high=2.5, resolution=0.05, widenings=2):
    search = TransitionSearch(low * lsb_ps, high * lsb_ps, resolution * lsb_ps, widenings)
    while not search.done:
        delay = search.next_delay()
        search.record(delay, converter(delay))
    return search


# =============================================================================
# Search on an ideal converter
# =============================================================================

@pytest.mark.parametrize("lsb_ps", [8.2, 12.03, 20.7])
@pytest.mark.parametrize("low, high, runs", [(-0.5, 2.5, 5), (0.2, 1.8, 4)])
def test_ideal_converter_gives_minus_half(lsb_ps, low, high, runs):
    # The transition falls on a midpoint, the worst case for the bracket's middle.
    search = bisect(ideal(lsb_ps), lsb_ps, low, high)
    assert abs(search.transition_ps() - lsb_ps) <= 0.05 * lsb_ps + 1e-9
    assert offset_code(search.transition_ps(), lsb_ps) == pytest.approx(-0.5, abs=0.05 + 1e-9)
    low, high = search.bracket_ps()
    assert high - low <= 0.1 * lsb_ps + 1e-9
    assert len(search.results) == runs


@pytest.mark.parametrize("skew_lsb, offset", [(0.3, -0.8), (-0.7, 0.2), (-1.0, 0.5)])
def test_skewed_converter_gives_its_offset(skew_lsb, offset):
    # A factor of 2 in the LSB or a swapped sign misses these by 0.3 codes or more.
    lsb_ps = 11.0
    search = bisect(ideal(lsb_ps, skew_lsb * lsb_ps), lsb_ps)
    assert offset_code(search.transition_ps(), lsb_ps) == pytest.approx(offset, abs=0.05)


@pytest.mark.parametrize("skew_lsb", [-2.3, 3.9])
def test_range_widens_to_a_transition_outside_it(skew_lsb):
    lsb_ps = 12.0
    search = bisect(ideal(lsb_ps, skew_lsb * lsb_ps), lsb_ps)
    assert search.widened == 1
    assert search.transition_ps() == pytest.approx((1 + skew_lsb) * lsb_ps, abs=0.05 * lsb_ps)


def test_range_widens_only_as_often_as_allowed():
    lsb_ps = 12.0
    with pytest.raises(ValueError, match="outside the search range after 1 widenings"):
        bisect(ideal(lsb_ps, 6.0 * lsb_ps), lsb_ps, widenings=1)
    with pytest.raises(ValueError, match="outside the search range"):
        bisect(lambda delay: 0, lsb_ps)
    with pytest.raises(ValueError, match="outside the search range"):
        bisect(lambda delay: 5, lsb_ps)


def test_ends_are_checked_when_bisection_never_leaves_one_side():
    # The transition just above the range's low end: every midpoint reads 1,
    # so the low end itself must be run before the search can end.
    lsb_ps = 10.0
    search = bisect(ideal(lsb_ps, -1.48 * lsb_ps), lsb_ps)
    assert -5.0 in [delay for delay, _ in search.results]
    assert search.widened == 0


# =============================================================================
# Closest runs and their order
# =============================================================================

def test_closest_runs_do_not_depend_on_order():
    runs = [(2.0, 0), (9.0, 1), (4.0, 0), (7.0, 1), (30.0, 3)]
    for ordered in (runs, runs[::-1]):
        search = TransitionSearch(-6.0, 36.0, 0.5, 2)
        for delay, code in ordered:
            search.record(delay, code)
        assert search.zero == 4.0
        assert search.one == (7.0, 1)


def test_code_that_falls_with_a_later_stop_fails():
    search = TransitionSearch(-6.0, 36.0, 0.5, 2)
    search.record(10.0, 1)
    with pytest.raises(ValueError, match="do not rise"):
        search.record(12.0, 0)
    search = TransitionSearch(-6.0, 36.0, 0.5, 2)
    search.record(12.0, 0)
    with pytest.raises(ValueError, match="do not rise"):
        search.record(10.0, 2)


def test_missing_code_one_fails():
    # The code jumps from 0 to 2, so the transition found is not the 0-to-1 one.
    search = bisect(lambda delay: 0 if delay < 9.0 else 2, 12.0)
    with pytest.raises(ValueError, match="code 1 is never read"):
        search.transition_ps()


def test_search_rejects_bad_input():
    with pytest.raises(ValueError, match="empty"):
        TransitionSearch(5.0, 5.0, 0.5, 2)
    with pytest.raises(ValueError, match="positive"):
        TransitionSearch(-5.0, 5.0, 0.0, 2)
    with pytest.raises(ValueError, match="widening"):
        TransitionSearch(-5.0, 5.0, 0.5, -1)
    with pytest.raises(ValueError, match="not finite"):
        TransitionSearch(-5.0, math.nan, 0.5, 2)
    search = TransitionSearch(-5.0, 30.0, 0.5, 2)
    for code in (None, 1.0, True, "1"):
        with pytest.raises(ValueError, match="integer"):
            search.record(4.0, code)
    for code in (-1, 64):
        with pytest.raises(ValueError, match="outside 0 to 63"):
            search.record(4.0, code)
    with pytest.raises(ValueError, match="STOP delay"):
        search.record(None, 0)
    with pytest.raises(ValueError, match="not complete"):
        search.transition_ps()


# =============================================================================
# Offset in codes
# =============================================================================

def test_offset_code_of_known_transitions():
    assert offset_code(12.0, 12.0) == pytest.approx(-0.5)
    assert offset_code(18.0, 12.0) == pytest.approx(-1.0)
    assert offset_code(6.0, 12.0) == pytest.approx(0.0)
    assert offset_code(-3.0, 12.0) == pytest.approx(0.75)


def test_offset_code_rejects_bad_input():
    with pytest.raises(ValueError, match="positive"):
        offset_code(12.0, 0.0)
    with pytest.raises(ValueError, match="positive"):
        offset_code(12.0, -12.0)
    with pytest.raises(ValueError, match="transition"):
        offset_code(None, 12.0)
    with pytest.raises(ValueError, match="not finite"):
        offset_code(12.0, math.inf)


# =============================================================================
# Step from the first stages
# =============================================================================

def crossings(start_ps=90.0, stop_ps=78.0, lead_ps=400.0, nodes=10):
    start = 100.0 + start_ps * np.arange(nodes)
    stop = 100.0 + lead_ps + stop_ps * np.arange(nodes)
    return start * PS, stop * PS


def test_step_of_a_uniform_line():
    assert vernier_step_ps(*crossings(), 2, 9) == pytest.approx(12.0, abs=1e-9)


def test_step_with_swapped_lines_fails():
    start, stop = crossings()
    with pytest.raises(ValueError):
        vernier_step_ps(stop, start, 2, 9)


def test_step_with_the_stop_edge_caught_up_fails():
    # With 100 ps of lead the stop edge reaches stage 2 before the start edge has passed it.
    with pytest.raises(ValueError, match="before the start edge"):
        vernier_step_ps(*crossings(lead_ps=100.0), 2, 9)


def test_step_with_missing_crossings_fails():
    start, stop = crossings(nodes=8)
    with pytest.raises(ValueError, match="node 10"):
        vernier_step_ps(start, stop, 2, 9)


# =============================================================================
# Code of one run
# =============================================================================

START_S = 0.3e-9


def run_values(code=1, **changes):
    values = {"pg_v": VDD, "sa_s": 0.427e-9, "sb_s": 0.436e-9, "done_s": 5.81e-9}
    values.update({f"t{index}_v": (VDD if index < code else 0.0) for index in range(64)})
    values.update(changes)
    return values


@pytest.mark.parametrize("code", [0, 1, 2, 63])
def test_run_code_counts_t62_down(code):
    assert run_code(run_values(code), VDD, START_S) == min(code, 63)


def test_run_code_from_printed_runs():
    assert run_code(parse_printed((CASES / "offset_run_code1.log").read_text()),
                    VDD, START_S) == 1
    assert run_code(parse_printed((CASES / "offset_run_code0.log").read_text()),
                    VDD, START_S) == 0


def test_run_without_done_fails():
    values = parse_printed((CASES / "offset_run_no_done.log").read_text())
    with pytest.raises(ValueError, match="done_s"):
        run_code(values, VDD, START_S)


@pytest.mark.parametrize("name, value, match", [
    ("pg_v", 0.2, "PG reads"),
    ("sa_s", 2.0e-9, "sa_s"),
    ("sb_s", -1.0e-9, "sb_s"),
    ("done_s", 0.40e-9, "does not follow"),
    ("t3_v", VDD, "thermometer"),
    ("t0_v", 0.55, "neither rail"),
])
def test_run_code_rejects_a_bad_run(name, value, match):
    with pytest.raises(ValueError, match=match):
        run_code(run_values(1, **{name: value}), VDD, START_S)


def test_run_code_rejects_missing_levels():
    values = run_values(1)
    del values["t40_v"]
    with pytest.raises(ValueError, match="t40_v"):
        run_code(values, VDD, START_S)
