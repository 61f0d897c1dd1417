# =============================================================================
# test_convert.py  Capture reading of the convert bench
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

SPEC = importlib.util.spec_from_file_location("convert_bench", ROOT / "benches" / "convert.py")
convert = importlib.util.module_from_spec(SPEC)
sys.modules[SPEC.name] = convert
SPEC.loader.exec_module(convert)

from pirvel.measure import IN_RANGE, OVERFLOW, UNDERFLOW, transfer_error  # noqa: E402

VDD  = 1.2
HALF = VDD / 2


def capture_lines(number, event, code, overflow=False, ready=VDD, busy=0.0, valid_ns=None):
    valid_ns = event.start_ns + 20.0 if valid_ns is None else valid_ns
    lines = [f"ready{number} = {ready:.6e} from= 1e-9 to= 2e-9",
             f"busy{number} = {busy:.6e} from= 1e-9 to= 2e-9",
             f"valid{number} = {valid_ns * 1e-9:.6e}",
             f"overflow{number} = {VDD if overflow else 0.0:.6e} from= 1e-9 to= 2e-9"]
    lines += [f"code{bit}_{number} = {VDD if code >> bit & 1 else 0.0:.6e} from= 1e-9 to= 2e-9"
              for bit in range(convert.CODE_BITS)]
    return lines


def run_of(cases, codes, changes=None):
    events = convert.schedule(cases)
    lines = []
    for number, (event, code) in enumerate(zip(events, codes), start=1):
        options = (changes or {}).get(number, {})
        lines += capture_lines(number, event, code, **options)
    return convert.RunResult("test", events, 1.0, 0, "\n".join(lines) + "\n")


def test_ramp_reads_back_with_known_lsb():
    cases = [(12.0 * code, IN_RANGE) for code in (5, 20, 33)]
    found = convert.conversions(run_of(cases, [5, 20, 33]), HALF)
    assert [item.code for item in found] == [5, 20, 33]
    figures = transfer_error(found)
    assert figures.lsb_ps == pytest.approx(12.0, rel=1e-6)
    assert figures.worst_error_lsb == pytest.approx(0.0, abs=1e-6)


def test_flags_and_kinds():
    cases = [(-5.0, UNDERFLOW), (250.0, IN_RANGE), (900.0, OVERFLOW)]
    found = convert.conversions(run_of(cases, [0, 20, 63], {3: {"overflow": True}}), HALF)
    assert [item.code for item in found] == [0, 20, 63]
    assert [item.overflow for item in found] == [False, False, True]
    assert all(item.valid for item in found)


@pytest.mark.parametrize("number, change", [
    (2, {"ready": 0.0}),
    (2, {"busy": VDD}),
    (1, {"valid_ns": 1.0}),
])
def test_capture_out_of_sequence_is_missing(number, change):
    cases = [(100.0, IN_RANGE), (250.0, IN_RANGE)]
    found = convert.conversions(run_of(cases, [8, 20], {number: change}), HALF)
    assert found[number - 1].code is None
    assert found[2 - number].code is not None


def test_garbled_log_gives_missing_conversions():
    cases = [(100.0, IN_RANGE), (250.0, IN_RANGE), (400.0, IN_RANGE), (480.0, IN_RANGE)]
    result = run_of(cases, [8, 20, 33, 40])
    damaged = [line for line in result.log.splitlines() if not line.startswith("code3_2")]
    damaged = [line.replace("code1_1 = ", "code1_1 = x") for line in damaged]
    result = convert.RunResult("test", result.events, 1.0, 0, "\n".join(damaged))
    found = convert.conversions(result, HALF)
    assert [item.code for item in found] == [None, None, 33, 40]
    assert transfer_error(found).worst_error_lsb == 99.0


@pytest.mark.parametrize("cases, per_run, runs", [
    (convert.TRANSFER_CASES, 3, 8),
    (convert.CONVERT_CASES, 3, 2),
])
def test_split_keeps_each_run_within_its_captures(cases, per_run, runs):
    groups = convert.split(cases, per_run)
    assert len(groups) == runs
    assert all(1 <= len(group) <= per_run for group in groups)
    assert sorted(case for group in groups for case in group) == sorted(cases)


def test_transfer_has_twenty_in_range_intervals():
    assert sum(kind == IN_RANGE for _, kind in convert.TRANSFER_CASES) == 20


def test_windows_follow_the_interval():
    cases = [(-5.0, UNDERFLOW), (250.0, IN_RANGE), (500.0, IN_RANGE), (2000.0, OVERFLOW)]
    events = convert.schedule(cases)
    lengths = [convert.window_ns(event) for event in events]
    assert lengths == pytest.approx([1.0, 3.25, 4.8, 1.0])
    spans = convert.windows(events)
    assert all(begin < event.start_ns < end for (begin, end), event in zip(spans, events))
    assert all(spans[index][1] < spans[index + 1][0] for index in range(len(spans) - 1))


def test_tolerance_steps_alternate():
    events = convert.schedule([(100.0, IN_RANGE), (400.0, IN_RANGE)])
    spans = convert.windows(events)
    segments = convert.tolerance_segments(spans, spans[0][0], 400.0, powerup_trtol=5)
    lines = convert.tolerance_steps(segments, 400.0)
    settings = [int(line.split("=")[1]) for line in lines if line.startswith("set xtrtol=")]
    assert settings == [5, convert.TIGHT_TRTOL, convert.LOOSE_TRTOL,
                        convert.TIGHT_TRTOL, convert.LOOSE_TRTOL]
    chosen = [line.split("=")[1] for line in lines if line.startswith("option method=")]
    assert chosen == ["gear", "trap", "gear", "trap", "gear"]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert lines.count("resume") == 4
    stops = [float(line.split("> ")[1].rstrip("n")) for line in lines if line.startswith("stop when")]
    assert stops == [spans[0][0], spans[0][1], spans[1][0], spans[1][1]]


def test_segments_merge_overlapping_windows_and_the_power_up():
    segments = convert.tolerance_segments([(40.0, 60.0), (55.0, 70.0), (95.0, 98.0)], 50.0, 200.0,
                                          powerup_trtol=5)
    tight, loose = convert.TIGHT_TRTOL, convert.LOOSE_TRTOL
    # The window's part inside the power-up keeps gear at the tighter tolerance.
    assert segments == [(40.0, 5, "gear"), (50.0, tight, "gear"), (70.0, tight, "trap"),
                        (95.0, loose, "gear"), (98.0, tight, "trap"), (200.0, loose, "gear")]


def test_power_up_keeps_gear_where_it_meets_the_first_window():
    tight, loose = convert.TIGHT_TRTOL, convert.LOOSE_TRTOL
    segments = convert.tolerance_segments([(40.0, 60.0), (95.0, 98.0)], 50.0, 200.0,
                                          powerup_trtol=tight)
    assert segments == [(50.0, tight, "gear"), (60.0, tight, "trap"), (95.0, loose, "gear"),
                        (98.0, tight, "trap"), (200.0, loose, "gear")]


def test_segments_do_not_depend_on_window_order():
    early, late = (10.0, 12.0), (30.0, 40.0)
    assert convert.tolerance_segments([late, early], 5.0, 50.0) == \
        convert.tolerance_segments([early, late], 5.0, 50.0) == \
        [(5.0, convert.POWERUP_TRTOL, "gear"), (10.0, convert.LOOSE_TRTOL, "gear"),
         (12.0, convert.TIGHT_TRTOL, "trap"), (30.0, convert.LOOSE_TRTOL, "gear"),
         (40.0, convert.TIGHT_TRTOL, "trap"), (50.0, convert.LOOSE_TRTOL, "gear")]


@pytest.mark.parametrize("windows, powered", [([(5.0, 5.0)], 1.0), ([(7.0, 3.0)], 1.0),
                                              ([(90.0, 120.0)], 1.0), ([(5.0, 6.0)], 150.0)])
def test_segments_reject_garbled_input(windows, powered):
    with pytest.raises(ValueError):
        convert.tolerance_segments(windows, powered, 100.0)


def _comb_times(text: str) -> list[float]:
    fields = text.split()
    return [float(fields[index].rstrip("n")) for index in range(0, len(fields), 2)]


def test_power_up_runs_tight_up_to_pg():
    lines = convert.powerup_steps(500.0, HALF)
    assert lines[0] == f"set xtrtol={convert.POWERUP_TRTOL}"
    assert lines[1] == f"stop when v(PG) > {convert.PG_SHARE * VDD:g}"
    assert lines[2].startswith("tran ") and lines[2].split()[2] == "500n"
    assert lines[3] == "delete all"


def test_resumed_steps_start_no_second_tran():
    events = convert.schedule([(100.0, IN_RANGE), (400.0, IN_RANGE)])
    segments = convert.tolerance_segments(convert.windows(events), 0.0, 300.0)
    lines = convert.tolerance_steps(segments, 300.0, resumed=True)
    assert not any(line.startswith("tran ") for line in lines)
    assert lines.count("resume") == len(segments)
    assert segments[0][1] == convert.LOOSE_TRTOL


def test_run_order_puts_flags_first_and_the_shortest_interval_last():
    cases = [(250.0, IN_RANGE), (2000.0, OVERFLOW), (100.0, IN_RANGE), (-5.0, UNDERFLOW),
             (400.0, IN_RANGE)]
    assert convert.run_order(cases) == [(-5.0, UNDERFLOW), (2000.0, OVERFLOW), (400.0, IN_RANGE),
                                        (250.0, IN_RANGE), (100.0, IN_RANGE)]
    assert convert.run_order(list(reversed(cases))) == convert.run_order(cases)


def test_last_in_range_code_is_read_early_and_an_overflow_late():
    events = convert.schedule([(400.0, IN_RANGE), (100.0, IN_RANGE)])
    assert [event.read_ns - event.start_ns for event in events] == \
        pytest.approx([convert.READ_DELAY_NS, convert.LAST_READ_NS])
    events = convert.schedule([(100.0, IN_RANGE), (2000.0, OVERFLOW)])
    assert [event.read_ns - event.start_ns for event in events] == \
        pytest.approx([convert.READ_DELAY_NS, convert.READ_DELAY_NS])


def test_release_comb_covers_the_typed_release_and_nothing_else_before_the_windows():
    events = convert.schedule([(100.0, IN_RANGE), (400.0, IN_RANGE)])
    first, last = convert.release_span("slow_cold")
    release, pg = convert.RELEASE_NS["slow_cold"]
    assert first < release and pg < last
    times = _comb_times(convert.step_comb(events, (first, last)))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    switch = convert.windows(events)[0][0]
    early = [when for when in times if 0.0 < when < switch]
    assert early[0] >= first and early[-1] <= last
    assert np.all(np.diff(early) <= convert.POWERUP_STEP_NS + 1e-9)
    assert last - early[-1] < convert.POWERUP_STEP_NS


def test_release_comb_refuses_an_unknown_corner_and_stops_at_the_first_window():
    with pytest.raises(ValueError, match="nokit_corner"):
        convert.release_span("nokit_corner")
    events = convert.schedule([(100.0, IN_RANGE)])
    switch = convert.windows(events)[0][0]
    times = _comb_times(convert.step_comb(events, (switch - 5.0, switch + 1.0)))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    early = [when for when in times if switch - 5.0 <= when < switch]
    assert len(early) == 50 and early[-1] < switch
    with pytest.raises(ValueError, match="first window"):
        convert.step_comb(events, (switch + 1.0, switch + 3.0))


def test_comb_without_power_up_leaves_the_power_up_free():
    events = convert.schedule([(100.0, IN_RANGE)])
    times = _comb_times(convert.step_comb(events))
    assert times[:2] == [0.0, convert.windows(events)[0][0]]


def test_clock_reaches_the_control_bridge_without_a_kit_buffer(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    events = convert.schedule([(100.0, IN_RANGE)])
    lines = convert.macro_lines("clock", events, "0n 0", "0n 0")
    clock = [line for line in lines if line.split()[:1] == ["Aclock"]]
    assert clock == ["Aclock  clkc   CLK    clock"]
    assert [line.split()[0] for line in lines
            if line.startswith("X") and " CLK " in f" {line} "] == ["Xctrl"]
    assert any(line.startswith("Xbstart ") and "sg13g2_buf_4" in line for line in lines)
