# =============================================================================
# test_startup.py  Start-up capture reading and first-valid rule
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

from pirvel.measure import (FAILED_STARTUP_NS, Capture, StartupEvent,  # noqa: E402
                            first_valid_start, pair_captures, read_captures,
                            startup_figure)

SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(SPEC)
sys.modules[SPEC.name] = startup
SPEC.loader.exec_module(startup)

CASES = ROOT / "tests" / "cases"
VDD   = 1.2
HALF  = VDD / 2
NS    = 1e-9


# =============================================================================
# Synthetic control outputs
# =============================================================================

def outputs(strobes, end_ns=200.0, step_ns=0.05):
    """VALID, code bits and OVERFLOW for strobes given as (rise ns, code, overflow).

    Each strobe is one 10 ns clock high, and its code holds until the next one.
    """
    time = np.arange(0.0, end_ns, step_ns) * NS
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(6)]
    flag = np.zeros_like(time)
    for rise, code, overflow in strobes:
        high = (time >= rise * NS) & (time < (rise + 10.0) * NS)
        valid[high] = VDD
        after = time >= rise * NS
        for index in range(6):
            bits[index][after] = VDD if code >> index & 1 else 0.0
        flag[after] = VDD if overflow else 0.0
    return time, valid, bits, flag


def test_captures_read_known_codes():
    time, valid, bits, flag = outputs([(50.0, 40, False), (120.0, 5, False), (170.0, 63, True)])
    found = read_captures(time, valid, bits, flag, HALF, 1 * NS)
    assert [item.code for item in found] == [40, 5, 63]
    assert [item.overflow for item in found] == [False, False, True]
    assert [item.strobe_s / NS for item in found] == pytest.approx([50.0, 120.0, 170.0], abs=0.06)


def test_captures_swapped_bit_order_reads_another_code():
    time, valid, bits, flag = outputs([(50.0, 40, False)])
    found = read_captures(time, valid, bits[::-1], flag, HALF, 1 * NS)
    assert found[0].code == 5


def test_captures_reject_garbled_input():
    time, valid, bits, flag = outputs([(50.0, 40, False), (195.0, 7, False)])
    with pytest.raises(ValueError, match="end of the record"):
        read_captures(time, valid, bits, flag, HALF, 6 * NS)
    with pytest.raises(ValueError, match="low again"):
        read_captures(time, valid, bits, flag, HALF, 12 * NS)
    with pytest.raises(ValueError, match="code bit"):
        read_captures(time, valid, bits[:5], flag, HALF, 1 * NS)
    broken = valid.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        read_captures(time, broken, bits, flag, HALF, 1 * NS)
    with pytest.raises(ValueError, match="holds"):
        read_captures(time, valid[:-1], bits, flag, HALF, 1 * NS)


def test_pairing_leaves_rejected_captures_empty():
    strobes = [Capture(75e-9, 40, False), Capture(235e-9, 41, False)]
    paired = pair_captures([52e-9, 130e-9, 212e-9], strobes, 40e-9)
    assert paired == [strobes[0], None, strobes[1]]


def test_pairing_rejects_orphan_late_and_double_strobes():
    with pytest.raises(ValueError, match="no DONE before"):
        pair_captures([80e-9], [Capture(75e-9, 1, False)], 40e-9)
    with pytest.raises(ValueError, match="after its DONE"):
        pair_captures([20e-9], [Capture(75e-9, 1, False)], 40e-9)
    with pytest.raises(ValueError, match="two strobes"):
        pair_captures([20e-9], [Capture(35e-9, 1, False), Capture(45e-9, 2, False)], 40e-9)


# =============================================================================
# First-valid rule
# =============================================================================

def sequence(*items):
    return [StartupEvent(start * NS, code, overflow) for start, code, overflow in items]


def test_first_valid_known_sequence():
    events = sequence((45.0, 36, False), (60.0, None, False), (70.0, 39, False),
                      (80.0, 41, False), (90.0, 40, False))
    assert first_valid_start(events, 40) == pytest.approx(70.0 * NS)


def test_first_valid_later_miss_restarts_the_count():
    events = sequence((45.0, 40, False), (55.0, 38, False), (65.0, 40, False))
    assert first_valid_start(events, 40) == pytest.approx(65.0 * NS)
    assert first_valid_start(events[:2], 40) is None


def test_first_valid_overflow_and_missing_codes_do_not_qualify():
    assert first_valid_start(sequence((45.0, 40, True)), 40) is None
    assert first_valid_start(sequence((45.0, None, False)), 40) is None
    assert first_valid_start(sequence((45.0, 41, False)), 40) == pytest.approx(45.0 * NS)


@pytest.mark.parametrize("events, settled", [
    ([], 40),
    (sequence((50.0, 40, False), (45.0, 40, False)), 40),
    (sequence((50.0, 64, False)), 40),
    (sequence((50.0, 40, False)), 70),
    (sequence((50.0, 40, False)), True),
    ([(50e-9, 40, False)], 40),
    (sequence((float("nan"), 40, False)), 40),
])
def test_first_valid_rejects_garbled_input(events, settled):
    with pytest.raises(ValueError):
        first_valid_start(events, settled)


@pytest.mark.parametrize("order", [1, -1])
def test_figure_is_the_worst_phase(order):
    values = [44.2 * NS, 46.0 * NS, 45.0 * NS][::order]
    assert startup_figure(values, 2.0 * NS) == pytest.approx(44.0)


def test_figure_fails_for_any_phase_without_a_settled_code():
    assert startup_figure([44.2 * NS, None], 2.0 * NS) == FAILED_STARTUP_NS
    with pytest.raises(ValueError):
        startup_figure([], 2.0 * NS)
    with pytest.raises(ValueError):
        startup_figure([1.0 * NS], 2.0 * NS)


# =============================================================================
# Bench run reading
# =============================================================================

def write_run(path, case, pg_ns, dones_ns, strobes, rearm_ns=(25.0,)):
    time, valid, bits, flag = outputs(strobes, end_ns=case.stop_ns)
    levels = {"EN": [(startup.ENABLE_NS, None)], "PG": [(pg_ns, None)],
              "xafe.LRSTB": [], "START": case.starts, "STOP": case.stops,
              "DONE": [(done, done + 10.0) for done in dones_ns],
              "ARM_START": [(rise, rise + 5.0) for rise in rearm_ns], "SEEN": []}
    columns = {}
    for name, spans in levels.items():
        wave = np.zeros_like(time)
        for rise, fall in spans:
            wave[(time >= rise * NS) & ((fall is None) | (time < (fall or 0) * NS))] = VDD
        columns[name] = wave
    columns["xafe.LRSTB"] = np.where(time < (pg_ns - 0.7) * NS, VDD, 0.0)
    columns["VALID"] = valid
    columns["OVERFLOW"] = flag
    for index in range(6):
        columns[f"CODE{index}"] = bits[index]
    names = ["time"] + [f"v({name})" for name in startup.SAVED]
    table = np.column_stack([time] + [columns[name] for name in startup.SAVED])
    with open(path, "w") as output:
        output.write(" ".join(names) + "\n")
        np.savetxt(output, table, fmt="%.9e")


def test_phase_run_reads_its_event(tmp_path):
    case = startup.phase_case(1, 0.2, 60.0)
    done = case.stops[0][0] + 5.0
    write_run(tmp_path / "phase_1.txt", case, 60.0, [done], [(done + 22.0, 39, False)])
    reading = startup.read_run(tmp_path / "phase_1.txt", case, HALF)
    start, stop, capture = reading.events[0]
    assert start / NS == pytest.approx(60.2, abs=0.06)
    assert stop / NS == pytest.approx(60.68, abs=0.06)
    assert capture.code == 39
    assert reading.pg_s / NS == pytest.approx(60.0, abs=0.06)
    assert reading.enable_s / NS == pytest.approx(startup.ENABLE_NS, abs=0.06)


def test_phase_run_without_strobe_reads_none(tmp_path):
    case = startup.phase_case(1, 0.2, 60.0)
    write_run(tmp_path / "phase_1.txt", case, 60.0, [case.stops[0][0] + 5.0], [])
    assert startup.read_run(tmp_path / "phase_1.txt", case, HALF).events[0][2] is None


def test_garbled_run_file_fails():
    case = startup.phase_case(1, 0.2, 60.0)
    with pytest.raises(ValueError):
        startup.read_run(CASES / "startup_garbled.txt", case, HALF)
    with pytest.raises(ValueError):
        startup.read_run(CASES / "startup_absent.txt", case, HALF)


def test_run_with_an_extra_done_fails(tmp_path):
    case = startup.phase_case(1, 0.2, 60.0)
    done = case.stops[0][0] + 5.0
    write_run(tmp_path / "phase_1.txt", case, 60.0, [done, done + 15.0], [(done + 22.0, 39, False)])
    with pytest.raises(ValueError, match="DONE edges"):
        startup.read_run(tmp_path / "phase_1.txt", case, HALF)


def test_straddle_case_places_its_edges():
    case = startup.straddle_case(58.0, 59.0)
    (first_start, _), (second_start, _), (held_start, held_fall), (last_start, _) = case.starts
    assert first_start < 58.0 and case.stops[0][0] > 59.0
    assert second_start - first_start == pytest.approx(startup.CLOCK_NS)
    assert held_fall > case.stops[2][0] > held_start
    assert case.firing == [0, 2, 3]
    assert case.timed == [last_start]


# =============================================================================
# Release set verdict
# =============================================================================

EIGHTH_S = startup.EIGHTH_EDGE_NS * NS


def phase_event(code=None, overflow=False, line_code=30, start_ns=60.0, done_ns=65.0):
    return startup.PhaseEvent(start_ns * NS, done_ns * NS, code, overflow, line_code)


@pytest.mark.parametrize("code, error", [(30, 0), (31, 1), (29, 1)])
def test_strobed_event_within_one_code_passes(code, error):
    passed, found, _ = startup.phase_verdict(phase_event(code), 30, 140 * NS, EIGHTH_S)
    assert passed and found == error


@pytest.mark.parametrize("code, error", [(32, 2), (28, 2), (15, 15), (60, 30)])
def test_strobed_event_off_by_two_or_more_fails(code, error):
    passed, found, reason = startup.phase_verdict(phase_event(code), 30, 140 * NS, EIGHTH_S)
    assert not passed and found == error
    assert "codes from the settled code" in reason


def test_strobed_overflow_fails():
    passed, _, _ = startup.phase_verdict(phase_event(30, overflow=True), 30, 140 * NS, EIGHTH_S)
    assert not passed


def test_unstrobed_event_answered_by_ready_passes():
    passed, error, reason = startup.phase_verdict(phase_event(None, line_code=27), 30,
                                                  140 * NS, EIGHTH_S)
    assert passed and error == 3
    assert "first rise of ready" in reason


def test_unstrobed_event_after_ready_fails():
    # Ready up before the event's DONE, so the timer takes the event as sent
    passed, _, _ = startup.phase_verdict(phase_event(None, start_ns=100.0, done_ns=105.0), 30,
                                         95 * NS, EIGHTH_S)
    assert not passed
    passed, _, _ = startup.phase_verdict(phase_event(None), 30, 64 * NS, EIGHTH_S)
    assert not passed


def test_unstrobed_event_in_the_two_clocks_before_the_eighth_fails():
    start = startup.EIGHTH_EDGE_NS - 15.0
    passed, _, reason = startup.phase_verdict(
        phase_event(None, start_ns=start, done_ns=start + 5.0), 30, 140 * NS, EIGHTH_S)
    assert not passed and "may not send" in reason


def test_unstrobed_event_without_ready_fails():
    passed, _, _ = startup.phase_verdict(phase_event(None), 30, None, EIGHTH_S)
    assert not passed


@pytest.mark.parametrize("event, settled", [
    (phase_event(30, start_ns=float("nan")), 30),
    (phase_event(30, start_ns=66.0, done_ns=65.0), 30),
    (phase_event(64), 30),
    (phase_event(True), 30),
    (phase_event(None, line_code=-1), 30),
    (phase_event(30), 64),
    (phase_event(30), 30.0),
])
def test_garbled_verdict_input_fails(event, settled):
    with pytest.raises(ValueError):
        startup.phase_verdict(event, settled, 140 * NS, EIGHTH_S)


# =============================================================================
# Release run reading
# =============================================================================

def write_release_run(path, case, release_ns, pg_ns, dones_ns, strobes, ready_ns, line_codes,
                      rearm_ns=(25.0,)):
    time, valid, bits, flag = outputs(strobes, end_ns=case.stop_ns)
    levels = {"EN": [(startup.ENABLE_NS, None)], "PG": [(pg_ns, None)],
              "START": case.starts, "STOP": case.stops,
              "DONE": [(done, done + 10.0) for done in dones_ns],
              "ARM_START": [(rise, rise + 5.0) for rise in rearm_ns], "SEEN": [],
              "READY": [(ready_ns, None)]}
    columns = {}
    for name, spans in levels.items():
        wave = np.zeros_like(time)
        for rise, fall in spans:
            wave[(time >= rise * NS) & ((fall is None) | (time < (fall or 0) * NS))] = VDD
        columns[name] = wave
    columns["xafe.LRSTB"] = np.where(time < release_ns * NS, VDD, 0.0)
    columns["VALID"] = valid
    columns["OVERFLOW"] = flag
    for index in range(6):
        columns[f"CODE{index}"] = bits[index]

    # Line frozen at each DONE, reset 20 ns later
    for index in range(64):
        wave = np.zeros_like(time)
        for done, code in zip(dones_ns, line_codes):
            if index < code:
                wave[(time >= (done - 0.5) * NS) & (time < (done + 20.0) * NS)] = VDD
        columns[f"T{index}"] = wave
    names = ["time"] + [f"v({name})" for name in startup.RELEASE_SAVED]
    table = np.column_stack([time] + [columns[name] for name in startup.RELEASE_SAVED])
    with open(path, "w") as output:
        output.write(" ".join(names) + "\n")
        np.savetxt(output, table, fmt="%.9e")


def release_run(tmp_path, first_code, line_code=None):
    """After-release event and its settled event, the first strobed or not."""
    case = startup.release_case("after_release", 58.3, 59.0)
    first_done = case.stops[0][0] + 5.0
    settled_done = case.stops[1][0] + 5.0
    strobes = [(settled_done + 22.0, 40, False)]
    if first_code is not None:
        strobes.insert(0, (first_done + 22.0, first_code, False))
    write_release_run(tmp_path / "after_release.txt", case, 58.0, 62.0,
                      [first_done, settled_done], strobes, 100.0,
                      [line_code if line_code is not None else first_code or 0, 40])
    reading, rises, dones, codes = startup.read_release(tmp_path / "after_release.txt", case,
                                                        HALF)
    return startup.judge_release(case, reading, rises, dones, codes), codes


def test_release_run_strobed_close_passes(tmp_path):
    (passed, error, reason), codes = release_run(tmp_path, 39)
    assert passed and error == 1 and reason.startswith("strobed")
    assert codes == [39, 40]


@pytest.mark.parametrize("code, error", [(37, 3), (43, 3)])
def test_release_run_strobed_far_fails(tmp_path, code, error):
    (passed, found, _), _ = release_run(tmp_path, code)
    assert not passed and found == error


def test_release_run_unstrobed_passes(tmp_path):
    (passed, error, reason), codes = release_run(tmp_path, None, line_code=35)
    assert passed and error == 5 and "ready" in reason
    assert codes == [35, 40]


def test_garbled_release_run_fails():
    case = startup.release_case("after_release", 58.3, 59.0)
    with pytest.raises(ValueError):
        startup.read_release(CASES / "startup_garbled.txt", case, HALF)


# =============================================================================
# Tolerance segments
# =============================================================================

def segments(text):
    lines = text.splitlines()
    settings = [int(line.split("=")[1]) for line in lines if line.startswith("set xtrtol=")]
    stops = [float(line.split("> ")[1].rstrip("n")) for line in lines if line.startswith("stop when")]
    return settings, stops


def methods(text):
    return [line.split("=")[1] for line in text.splitlines() if line.startswith("option method=")]


@pytest.fixture
def bench_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_phase_deck_is_tight_only_while_it_converts(bench_files):
    case = startup.phase_case(1, 0.2, 60.0)
    settings, stops = segments(startup.run_deck_text(case, "phase"))
    end = 60.2 + startup.convert.window_ns(
        startup.convert.Event(startup.INTERVAL_PS, startup.convert.IN_RANGE, 60.2, 60.2))
    # The power-up runs at the window's own tolerance, so the two are one segment.
    assert startup.POWERUP_TRTOL == startup.convert.TIGHT_TRTOL
    assert settings == [startup.convert.TIGHT_TRTOL, startup.LOOSE_TRTOL]
    # The window lies inside the power-up, so it keeps gear.
    assert methods(startup.run_deck_text(case, "phase")) == ["gear", "gear"]
    assert stops == [pytest.approx(end)]


def test_straddle_deck_is_tight_only_for_its_settled_event(bench_files):
    case = startup.straddle_case(58.0, 59.0)
    settings, stops = segments(startup.run_deck_text(case, "straddle"))
    tight, loose = startup.convert.TIGHT_TRTOL, startup.LOOSE_TRTOL
    assert settings == [startup.POWERUP_TRTOL, loose, tight, loose]
    assert methods(startup.run_deck_text(case, "straddle")) == ["gear", "gear", "trap", "gear"]
    assert stops[0] == pytest.approx(59.0 + startup.POWERED_NS)
    assert stops[1] < case.timed[0] < stops[2] < case.stop_ns


