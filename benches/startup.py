#!/usr/bin/env python3
# =============================================================================
# startup.py  Enable to first settled code, control in d_cosim
# =============================================================================

"""Start-up bench: pv_afe with pirvel_ctrl in d_cosim, timed from enable."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import convert  # noqa: E402
from pirvel.measure import (CODE_BITS, FAILED_STARTUP_NS, TOP_CODE,  # noqa: E402
                            StartupEvent, crossing_times, first_valid_start,
                            pair_captures, read_captures, read_wrdata, startup_figure,
                            thermometer_code)

# =============================================================================
# Bench settings
# =============================================================================

CLOCK_NS       = convert.CLOCK_NS
FIRST_EDGE_NS  = convert.FIRST_EDGE_NS
RESET_NS       = convert.RESET_NS
ARM_EDGE       = convert.ARM_EDGE
EDGE_PS        = convert.EDGE_PS
STEP_PS        = convert.STEP_PS
IDLE_STEP_NS   = convert.IDLE_STEP_NS
STAGES         = convert.STAGES

# en rises just after the edge before the arming edge, as from a timer's own
# flip-flop, so the control sees it 9.8 ns late.
ENABLE_NS      = FIRST_EDGE_NS + (ARM_EDGE - 2) * CLOCK_NS + 0.2
ARM_NS         = FIRST_EDGE_NS + (ARM_EDGE - 1) * CLOCK_NS

INTERVAL_PS    = 480.0     # high code, where a supply error is largest
POWERED_NS     = 5.0       # power-up tolerance until this long after PG

# The cold start from a discharged VVDD stops with a time step too small at
# slow_cold with xtrtol 5 in its power-up, and the straddling run at slow_hot at
# 50 in its last line reset, so this bench keeps tighter values than convert.
POWERUP_TRTOL  = 3
LOOSE_TRTOL    = 20
PHASES_NS      = (0.2, 2.0)        # first START after PG
STRADDLE_NS    = (-0.8, 0.5)       # START against the release, STOP against PG
SECOND_START_NS = CLOCK_NS # the next START a timer can send
EVENT_WIDTH_NS = 2.0
DONE_MAX_NS    = 8.0       # START to DONE, full range at slow_hot with margin
REARM_CLOCKS   = 4         # capture to re-arm of a stop-only capture
READ_AFTER_NS  = 1.0       # code read after its strobe rises

# Release set: one event just after LRSTB falls, one just before PG rises
RELEASE_LEAD_NS = 0.3
LINE_READ_NS   = 3.0       # frozen line read after DONE, before the capture edge
EIGHTH_EDGE_NS = FIRST_EDGE_NS + (ARM_EDGE + convert.READY_EDGE - 2) * CLOCK_NS
SETTLED_AFTER_NS = EIGHTH_EDGE_NS + convert.EVENT_DELAY_NS
PHASE_PARALLEL = 1

CPU_LIMIT_S    = 15 * 60
# sign-off runs a bench a core, so the runs of a corner go one after another
# (design notes 1.39).
PARALLEL_RUNS  = 1

SAVED = ["EN", "START", "STOP", "ARM_START", "PG", "DONE", "SEEN", "VALID", "OVERFLOW"] \
    + [f"CODE{bit}" for bit in range(CODE_BITS)] + ["xafe.LRSTB"]
RELEASE_SAVED = SAVED + ["READY"] + [f"T{index}" for index in range(STAGES)]


# =============================================================================
# Timing helpers
# =============================================================================

def edge_after(when_ns: float) -> float:
    """First rising clock edge at or after a time."""
    count = math.ceil((when_ns - FIRST_EDGE_NS) / CLOCK_NS - 1e-9)
    return FIRST_EDGE_NS + max(count, 0) * CLOCK_NS


def capture_edge(stop_ns: float) -> float:
    """Latest edge at which the capture of an event can strobe."""
    return edge_after(stop_ns + DONE_MAX_NS) + 2 * CLOCK_NS


def pulses(edges: list[tuple[float, float]]) -> str:
    ramp = EDGE_PS / 1000
    points = [(0.0, 0)]
    for rise, fall in edges:
        points += [(rise, 0), (rise + ramp, "{vdd}"), (fall, "{vdd}"), (fall + ramp, 0)]
    return convert.pwl(points)


# =============================================================================
# Decks
# =============================================================================

@dataclass(frozen=True)
class Case:
    name:     str
    starts:   list[tuple[float, float]]    # START rise and fall, ns
    stops:    list[tuple[float, float]]    # STOP rise and fall, ns
    stop_ns:  float
    timed:    list[float]                  # STARTs of the events that convert
    firing:   list[int]                    # events whose STOP must give a DONE
    pg_ns:    float                        # PG of the pilot, for the power-up segment


def pilot_deck(title: str, half: float) -> str:
    """The whole macro powering up with no event, to place the events against PG."""
    # The line's own capacitance on VVDD moves PG by most of a nanosecond at
    # slow_cold, so the pilot powers the extracted line too.
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    pd_fall = ENABLE_NS + 0.13
    arm_rise = ARM_NS + 0.13
    thermo = " ".join(f"T{index}" for index in range(STAGES))
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        convert.kit_cells(netlist).rstrip(),
        f".include {ROOT / 'spice' / 'pv_afe.spice'}",
        ".option method=gear reltol=1e-4 klu rshunt=1e12",
        "Vdd     vdd    0      {vdd}",
        "Rsupply vdd    vsup   1",
        "Lsupply vsup   vddm   1n",
        f"Vpd     pd_s   0      pwl(0 {{vdd}} {pd_fall:.6g}n {{vdd}} {pd_fall + EDGE_PS / 1000:.6g}n 0)",
        f"Varm    arm_s  0      pwl({convert.step_pwl(arm_rise)})",
        "Xbpd    PD     pd_s   vdd 0 sg13g2_buf_1",
        "Xbarm   ARM    arm_s  vdd 0 sg13g2_buf_1",
        f"Xafe    vddm 0 PD ARM ARM 0 0 {thermo} DONE PG SEEN pv_afe",
        "Xload   pg_n PG vdd 0 sg13g2_inv_1",
        ".control",
        "* With the line on VVDD a 0.5 ns ceiling stops with a time step too small",
        "* at slow_cold as LRST is released. The run ends once PG is well up.",
        f"stop when v(PG) > {1.6 * half:.6g}",
        f"tran 20p {ARM_NS + 90:.6g}n 0 50p",
        f"meas tran pg_rise when v(PG)={half:.6g} rise=1",
        f"meas tran release when v(xafe.LRSTB)={half:.6g} fall=1",
        ".endc",
        ".end",
        "",
    ])


def run_deck_text(case: Case, title: str, names: list[str] = SAVED) -> str:
    # Only events that convert need the fine step, the rest cost time points.
    events = [convert.Event(INTERVAL_PS, convert.IN_RANGE, rise, rise) for rise in case.timed]
    segments = convert.tolerance_segments(convert.windows(events), case.pg_ns + POWERED_NS,
                                          case.stop_ns, POWERUP_TRTOL, LOOSE_TRTOL)
    saved = " ".join(f"v({name})" for name in names)
    initial = ("* The switched supply starts discharged, the slowest start it can see.",
               ".ic v(xafe.vvdd)=0", "")
    return "\n".join(convert.macro_lines(title, events, pulses(case.starts), pulses(case.stops),
                                         ENABLE_NS, initial) + [
        "* XSPICE devices make ngspice drop trtol from 7 to 1 for the whole circuit,",
        "* so xtrtol sets it, segment by segment.",
        ".control",
        f"save {saved}",
        *convert.tolerance_steps(segments, case.stop_ns),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {case.name}.txt {saved}",
        "echo startup run complete",
        ".endc",
        ".end",
        "",
    ])


def phase_case(index: int, phase_ns: float, pg_ns: float) -> Case:
    start = pg_ns + phase_ns
    stop = start + INTERVAL_PS / 1000
    return Case(f"phase_{index}", [(start, start + EVENT_WIDTH_NS)],
                [(stop, stop + EVENT_WIDTH_NS)], capture_edge(stop) + 3.0, [start], [0], pg_ns)


def straddle_case(release_ns: float, pg_ns: float) -> Case:
    """A straddling event, a START held over its re-arm, then a settled event.

    The straddling event is an overflow, and the next START follows it by one
    clock, before the DONE of the lone STOP at the slow corners.
    """
    first_start = release_ns + STRADDLE_NS[0]
    first_stop = pg_ns + STRADDLE_NS[1]
    second_start = first_start + SECOND_START_NS
    first_capture = capture_edge(first_stop)

    # START rises while ARM_START is low after the first capture and stays high
    # over the re-arm. The capture comes one clock early at the latest.
    held_start = first_capture + 2.0
    rearm = first_capture + REARM_CLOCKS * CLOCK_NS
    held_stop = rearm + 3.0
    held_capture = capture_edge(held_stop)

    # Settled event, once the second rejection has been re-armed
    last_start = held_capture + REARM_CLOCKS * CLOCK_NS + 3.0
    last_stop = last_start + INTERVAL_PS / 1000

    starts = [(first_start, first_start + EVENT_WIDTH_NS),
              (second_start, second_start + EVENT_WIDTH_NS),
              (held_start, held_stop + EVENT_WIDTH_NS),
              (last_start, last_start + EVENT_WIDTH_NS)]
    stops = [(first_stop, first_stop + EVENT_WIDTH_NS),
             (second_start + INTERVAL_PS / 1000, second_start + INTERVAL_PS / 1000 + EVENT_WIDTH_NS),
             (held_stop, held_stop + EVENT_WIDTH_NS),
             (last_stop, last_stop + EVENT_WIDTH_NS)]
    return Case("straddle", starts, stops, capture_edge(last_stop) + 3.0, [last_start],
                [0, 2, 3], pg_ns)


def release_case(name: str, start_ns: float, pg_ns: float) -> Case:
    """An event at a given START, then a settled event once ready is up."""
    stop = start_ns + INTERVAL_PS / 1000
    rearm = capture_edge(stop) + REARM_CLOCKS * CLOCK_NS
    settled_start = max(rearm + CLOCK_NS + convert.EVENT_DELAY_NS, SETTLED_AFTER_NS)
    settled_stop = settled_start + INTERVAL_PS / 1000
    return Case(name, [(start_ns, start_ns + EVENT_WIDTH_NS),
                       (settled_start, settled_start + EVENT_WIDTH_NS)],
                [(stop, stop + EVENT_WIDTH_NS), (settled_stop, settled_stop + EVENT_WIDTH_NS)],
                capture_edge(settled_stop) + 3.0, [start_ns, settled_start], [0, 1], pg_ns)


def release_cases(release_ns: float, pg_ns: float) -> list[Case]:
    return [release_case("after_release", release_ns + RELEASE_LEAD_NS, pg_ns),
            release_case("before_pg", pg_ns - RELEASE_LEAD_NS, pg_ns)]


# =============================================================================
# Reading a run
# =============================================================================

@dataclass
class Reading:
    enable_s:  float
    pg_s:      float
    release_s: float
    rearm_s:   list[float]
    events:    list[tuple[float, float, object]]   # START, STOP, capture or None


def read_run(path: Path, case: Case, half: float, saved: list[str] = SAVED) -> Reading:
    table = read_wrdata(path, header=True, single_scale=True)
    names = [name.lower() for name in table.names]
    wanted = [f"v({name})".lower() for name in saved]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise ValueError(f"{path.name} lacks {', '.join(missing)}")

    def wave(name: str):
        return table.values[:, names.index(f"v({name})".lower())]

    axis = table.time
    enable = crossing_times(axis, wave("EN"), half, "rise", count=1)[0]
    pg = crossing_times(axis, wave("PG"), half, "rise", count=1)[0]
    release = crossing_times(axis, wave("xafe.LRSTB"), half, "fall", count=1)[0]
    starts = crossing_times(axis, wave("START"), half, "rise")
    stops = crossing_times(axis, wave("STOP"), half, "rise")
    rearms = crossing_times(axis, wave("ARM_START"), half, "rise")
    if starts.size != len(case.starts) or stops.size != len(case.stops):
        raise ValueError(f"{path.name}: {starts.size} START and {stops.size} STOP edges, "
                         f"expected {len(case.starts)} and {len(case.stops)}")

    done = wave("DONE")
    dones = crossing_times(axis, done, half, "rise") if (done > half).any() else []
    captures = read_captures(axis, wave("VALID"),
                             [wave(f"CODE{bit}") for bit in range(CODE_BITS)],
                             wave("OVERFLOW"), half, READ_AFTER_NS * 1e-9)
    paired = pair_captures(dones, captures, 4 * CLOCK_NS * 1e-9)

    # Each DONE belongs to the last STOP before it that can fire the stop
    # buffer. A STOP that comes while the buffer is still set gives none.
    if len(dones) != len(case.firing):
        raise ValueError(f"{path.name}: {len(dones)} DONE edges, expected {len(case.firing)}")
    events = []
    for order, index in enumerate(case.firing):
        following = stops[case.firing[order + 1]] if order + 1 < len(case.firing) else math.inf
        if not stops[index] < dones[order] < following:
            raise ValueError(f"{path.name}: DONE at {dones[order]:.4g} s does not follow "
                             f"the STOP at {stops[index]:.4g} s")
        events.append((starts[index], stops[index], paired[order]))
    return Reading(enable, pg, release, list(rearms), events)


# =============================================================================
# Runs
# =============================================================================

def run_all(jobs, folder: Path, parallel: int = PARALLEL_RUNS) -> list[convert.RunResult]:
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        return list(pool.map(lambda job: convert.run_deck(job[0], job[1], [], folder), jobs))


def run_failed(result: convert.RunResult, marker: str) -> bool:
    return (result.status != 0 or marker not in result.log
            or re.search(r"simulation\(s\) aborted|timestep too small|can not be reused|"
                         r"unable to find definition|could not find", result.log, re.I) is not None)


def main(arguments: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["release"]):
        print(f"usage: startup.py [release], got {' '.join(arguments)}", file=sys.stderr)
        return 2
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            print(f"error: {variable} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    began = time.monotonic()

    # Pilot: PG time, to place the events
    pilot = convert.run_deck("pilot", pilot_deck(f"Pirvel start-up pilot at {corner}", half), [], folder)
    print(f"pilot: cpu {pilot.cpu_s:.1f} s, exit {pilot.status}")
    values = {}
    for name in ("pg_rise", "release"):
        match = re.search(rf"^{name}\s*=\s*([-+\d.eE]+)", pilot.log, re.M)
        if match:
            values[name] = float(match.group(1))
    if pilot.status != 0 or len(values) != 2:
        print(f"pilot: no PG edge, see {folder / 'pilot.log'}")
        print(f"first_valid_ns = {FAILED_STARTUP_NS:g}")
        return 1
    pg_ns = values["pg_rise"] * 1e9
    release_ns = values["release"] * 1e9
    print(f"pilot: buffers released at {release_ns:.3f} ns, PG at {pg_ns:.3f} ns")
    if arguments == ["release"]:
        return release_main(release_ns, pg_ns, pilot.cpu_s, began, folder, half, corner)

    cases = [straddle_case(release_ns, pg_ns)] + [phase_case(index, phase, pg_ns)
                                      for index, phase in enumerate(PHASES_NS, start=1)]
    jobs = [(case.name, run_deck_text(case, f"Pirvel start-up {case.name} at {corner}"))
            for case in cases]
    results = run_all(jobs, folder)

    # Run status and CPU time
    failed = False
    for result in results:
        print(f"{result.name}: cpu {result.cpu_s:.1f} s, exit {result.status}")
        if run_failed(result, "startup run complete"):
            print(f"{result.name}: ngspice failed, see {folder / (result.name + '.log')}")
            failed = True
        if result.cpu_s > CPU_LIMIT_S:
            print(f"{result.name}: cpu time above {CPU_LIMIT_S} s")
    total = pilot.cpu_s + sum(result.cpu_s for result in results)
    print(f"wall time {time.monotonic() - began:.1f} s, cpu total {total:.1f} s")
    if failed:
        print(f"first_valid_ns = {FAILED_STARTUP_NS:g}")
        return 1

    figure, problems = judge(cases, folder, half)
    for problem in problems:
        print(f"startup: {problem}")
    print(f"first_valid_ns = {figure:.3f}" if not problems else
          f"first_valid_ns = {FAILED_STARTUP_NS:g}")
    return 0


def judge(cases: list[Case], folder: Path, half: float) -> tuple[float, list[str]]:
    problems = []
    readings = {}
    for case in cases:
        try:
            readings[case.name] = read_run(folder / f"{case.name}.txt", case, half)
        except ValueError as error:
            problems.append(f"{case.name}: {error}")
    if problems:
        return FAILED_STARTUP_NS, problems

    # Straddling and held events give no strobe, the settled event does
    straddle = readings["straddle"]
    (first_start, first_stop, first), (held_start, held_stop, held), \
        (last_start, _, last) = straddle.events
    print(f"straddle: START {first_start * 1e9:.3f} ns, buffers released "
          f"{straddle.release_s * 1e9:.3f} ns, PG {straddle.pg_s * 1e9:.3f} ns, "
          f"STOP {first_stop * 1e9:.3f} ns: {describe(first)}")
    if not first_start < straddle.release_s < straddle.pg_s < first_stop:
        problems.append("the straddling event does not straddle the release")
    if first is not None:
        problems.append(f"the straddling event gave {describe(first)}")

    rearm = [when for when in straddle.rearm_s if held_start < when < held_stop]
    print(f"held START: rose {held_start * 1e9:.3f} ns, re-armed "
          f"{rearm[0] * 1e9 if rearm else math.nan:.3f} ns, STOP {held_stop * 1e9:.3f} ns: "
          f"{describe(held)}")
    if len(rearm) != 1:
        problems.append("the held START did not rise before its ARM_START")
    if held is not None:
        problems.append(f"the event whose START rose before its ARM gave {describe(held)}")

    print(f"settled: START {last_start * 1e9:.3f} ns: {describe(last)}")
    if last is None:
        problems.append("the settled event gave no capture")
        return FAILED_STARTUP_NS, problems
    settled = last.code

    # Phase runs
    first_valid = []
    for case in cases[1:]:
        reading = readings[case.name]
        start, _, capture = reading.events[0]
        phase = (start - reading.pg_s) * 1e9
        code = None if capture is None else capture.code
        overflow = False if capture is None else capture.overflow
        found = first_valid_start([StartupEvent(start, code, overflow)], settled)
        value = "none" if found is None else f"{(found - reading.enable_s) * 1e9:.3f} ns"
        print(f"{case.name}: PG {(reading.pg_s - reading.enable_s) * 1e9:.3f} ns after en, "
              f"START {phase:+.3f} ns from PG, {describe(capture)} against settled "
              f"{settled}: first valid {value}")
        if start < reading.pg_s:
            problems.append(f"{case.name}: START precedes PG, so the phase is not after the guard")
        first_valid.append(found)
    if problems:
        return FAILED_STARTUP_NS, problems
    return startup_figure(first_valid, readings[cases[1].name].enable_s), problems


# =============================================================================
# Release set
# =============================================================================

@dataclass(frozen=True)
class PhaseEvent:
    start_s:   float
    done_s:    float
    code:      int | None      # strobed code, None without a strobe
    overflow:  bool
    line_code: int | None      # ones in the frozen line, None if unreadable


def phase_verdict(event: PhaseEvent, settled_code: int, ready_s: float | None,
                  eighth_edge_s: float) -> tuple[bool, int | None, str]:
    """Pass, code error and reason for an event near the release or PG.

    A strobed event must read within 1 LSB of the settled code. An event
    without a strobe passes only if the timer may send it before ready first
    rises and that first rise follows its DONE, so the timer sees no code and
    sends its next event on ready.
    """
    if isinstance(settled_code, (bool, np.bool_)) or \
            not isinstance(settled_code, (int, np.integer)) or not 0 <= settled_code <= TOP_CODE:
        raise ValueError(f"settled code must be an integer from 0 to {TOP_CODE}, "
                         f"got {settled_code!r}")
    start = _finite(event.start_s, "START")
    done = _finite(event.done_s, "DONE")
    eighth = _finite(eighth_edge_s, "eighth edge")
    if not done > start:
        raise ValueError(f"DONE at {done:.6g} s does not follow START at {start:.6g} s")
    for label, code in (("strobed", event.code), ("line", event.line_code)):
        if code is not None and (isinstance(code, (bool, np.bool_))
                                 or not isinstance(code, (int, np.integer))
                                 or not 0 <= code <= TOP_CODE):
            raise ValueError(f"{label} code {code!r} is not a code")

    if event.code is not None:
        error = abs(int(event.code) - settled_code)
        if event.overflow:
            return False, error, "strobed with overflow"
        if error > 1:
            return False, error, f"strobed {error} codes from the settled code"
        return True, error, "strobed within 1 LSB"

    error = None if event.line_code is None else abs(int(event.line_code) - settled_code)
    if ready_s is None:
        return False, error, "no strobe and ready never rose"
    ready = _finite(ready_s, "ready")
    if start >= eighth - 2 * CLOCK_NS * 1e-9:
        return False, error, "no strobe for a START the timer may not send before ready"
    if ready <= done:
        return False, error, "no strobe, and ready was already up at its DONE"
    return True, error, "no strobe, answered by the first rise of ready"


def _finite(value, name: str) -> float:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.number)) \
            or not math.isfinite(value):
        raise ValueError(f"{name} time {value!r} is not a finite number")
    return float(value)


def read_release(path: Path, case: Case, half: float):
    """Reading, READY rises, DONE rises and the frozen line's code after each DONE."""
    reading = read_run(path, case, half, RELEASE_SAVED)
    table = read_wrdata(path, header=True, single_scale=True)
    names = [name.lower() for name in table.names]

    def wave(name: str):
        return table.values[:, names.index(f"v({name})".lower())]

    axis = table.time
    ready = wave("READY")
    rises = list(crossing_times(axis, ready, half, "rise")) if (ready > half).any() else []
    dones = crossing_times(axis, wave("DONE"), half, "rise")
    line_codes = []
    for done in dones:
        when = done + LINE_READ_NS * 1e-9
        levels = [np.interp(when, axis, wave(f"T{index}")) for index in range(STAGES)]
        try:
            line_codes.append(thermometer_code(levels, 2 * half))
        except ValueError as error:
            print(f"{case.name}: line at DONE + {LINE_READ_NS:g} ns: {error}")
            line_codes.append(None)
    return reading, rises, list(dones), line_codes


def release_main(release_ns: float, pg_ns: float, pilot_cpu_s: float, began: float,
                 folder: Path, half: float, corner: str) -> int:
    cases = release_cases(release_ns, pg_ns)
    jobs = [(case.name, run_deck_text(case, f"Pirvel start-up {case.name} at {corner}",
                                      RELEASE_SAVED)) for case in cases]
    results = run_all(jobs, folder, PHASE_PARALLEL)

    failed = False
    for result in results:
        print(f"{result.name}: cpu {result.cpu_s:.1f} s, exit {result.status}")
        if run_failed(result, "startup run complete"):
            print(f"{result.name}: ngspice failed, see {folder / (result.name + '.log')}")
            failed = True
    total = pilot_cpu_s + sum(result.cpu_s for result in results)
    print(f"wall time {time.monotonic() - began:.1f} s, cpu total {total:.1f} s")
    print(f"cpu_total_s = {total:.1f}")
    if failed:
        print(f"release_phase_failures = {len(cases)}")
        return 1

    failures = 0
    for case in cases:
        try:
            reading, rises, dones, line_codes = read_release(folder / f"{case.name}.txt",
                                                             case, half)
            passed, error, reason = judge_release(case, reading, rises, dones, line_codes)
        except ValueError as problem:
            print(f"{case.name}: {problem}")
            passed, error, reason = False, None, "unreadable run"
        print(f"{case.name}_valid = {int(reason.startswith('strobed'))}")
        print(f"{case.name}_error_codes = {'none' if error is None else error}")
        print(f"{case.name}_pass = {int(passed)}  ({reason})")
        failures += not passed
    print(f"release_phase_failures = {failures}")
    return 0


def judge_release(case: Case, reading: Reading, rises: list[float], dones: list[float],
                  line_codes: list[int | None]) -> tuple[bool, int | None, str]:
    (start, _, capture), (settled_start, _, settled) = reading.events
    ready = rises[0] if rises else None
    print(f"{case.name}: buffers released {reading.release_s * 1e9:.3f} ns, PG "
          f"{reading.pg_s * 1e9:.3f} ns, START {start * 1e9:.3f} ns "
          f"({(start - reading.release_s) * 1e9:+.3f} ns from the release, "
          f"{(start - reading.pg_s) * 1e9:+.3f} ns from PG): {describe(capture)}, "
          f"line code {line_codes[0]}")
    print(f"{case.name}: ready first rose "
          f"{math.nan if ready is None else ready * 1e9:.3f} ns, settled START "
          f"{settled_start * 1e9:.3f} ns: {describe(settled)}, line code {line_codes[1]}")
    if settled is None or settled.overflow:
        raise ValueError(f"the settled event gave {describe(settled)}")
    if ready is None or ready > settled_start:
        raise ValueError("ready was not up at the settled event")
    if not reading.release_s < start < reading.pg_s:
        raise ValueError("the event's START is not between the release and PG")
    event = PhaseEvent(start, dones[0], None if capture is None else int(capture.code),
                       False if capture is None else bool(capture.overflow), line_codes[0])
    return phase_verdict(event, int(settled.code), ready, EIGHTH_EDGE_NS * 1e-9)


def describe(capture) -> str:
    if capture is None:
        return "no strobe"
    return f"code {capture.code}{' overflow' if capture.overflow else ''}"


if __name__ == "__main__":
    sys.exit(main())
