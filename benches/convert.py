#!/usr/bin/env python3
# =============================================================================
# convert.py  Whole-macro conversions through the control in d_cosim
# =============================================================================

"""Convert and transfer benches: pv_afe with pirvel_ctrl in d_cosim."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirvel.measure import (Conversion, IN_RANGE, OVERFLOW, UNDERFLOW,  # noqa: E402
                            parse_printed, require, transfer_error)

# =============================================================================
# Bench settings
# =============================================================================

CLOCK_NS        = 10.0     # 100 MHz bench clock
FIRST_EDGE_NS   = CLOCK_NS / 2  # the clock oscillator first rises half a period in
RESET_NS        = 1.0      # rst_n released
ENABLE_NS       = 4.0      # en rises, seen once the reset synchroniser lets go
ARM_EDGE        = 3        # rst_n is synchronised over edges 1 and 2, so edge 3 arms
ARM_NS          = FIRST_EDGE_NS + (ARM_EDGE - 1) * CLOCK_NS  # the arming edge, PD falls
READY_EDGE      = 8        # ready first rises on this edge, counted from arming
EVENT_DELAY_NS  = 2.0      # START after the clock edge that saw ready
SPACING_CLOCKS  = 9        # one capture and re-arm, with one clock of margin
READ_DELAY_NS   = 45.0     # code read after the event, before the re-arm
EVENT_WIDTH_NS  = 2.0
EDGE_PS         = 30.0
IDLE_STEP_NS    = 1.0
LAST_READ_NS    = 30.0     # last in-range code read, strobed 28.2 ns after its event
PG_SHARE        = 0.9      # power-up tolerance until PG passes this share of the supply
# The power-good detector's and the release guard's switching need steps of
# 0.1 ns: with the 1 ns idle ceiling a 0.3 ns step into the guard at 61.4 ns
# stopped the slow_cold run with a time step too small, and so did a 0.8 ns
# step into the detector at 44.7 ns at typical in a variant with a digital
# clock (design notes 1.55 and 1.60). The
# comb runs from RELEASE_LEAD_NS before the buffers' release to RELEASE_TAIL_NS
# after PG, as the start-up bench's pilot placed them at each corner in the CI
# run of commit cc89fa6.
POWERUP_STEP_NS = 0.1
RELEASE_NS = {                         # buffers released, PG risen, ns
    "typical":   (48.674, 49.344),
    "slow_hot":  (61.405, 62.584),
    "slow_cold": (61.982, 63.211),
    "fast_cold": (40.151, 40.576),
    "fast_hot":  (41.552, 42.015),
}
RELEASE_LEAD_NS = 10.0     # comb start before the release, ahead of the detector's switching
RELEASE_TAIL_NS = 2.0      # comb end after PG

# Each run pays for its own power-up, about 60 s of CPU time on the extracted
# line, and each capture with its re-arm about 100 s, so the convert bench
# makes its six captures in one run and the transfer bench its 22 in four.
CAPTURES_PER_RUN = {"convert": 6, "transfer": 6}
# sign-off runs a bench a core (eight at a time on eight cores), so a bench
# that starts more runs of its own only shares those cores (design notes
# 1.39). The transfer bench alone runs in parallel: its four runs in a row
# would pass the bench's 30 minutes.
PARALLEL_RUNS    = {"convert": 1, "transfer": min(4, len(os.sched_getaffinity(0)))}
CPU_LIMIT_S      = 15 * 60

# =============================================================================
# Step control
# =============================================================================

STEP_PS          = 20.0    # comb spacing while the lines convert
WINDOW_LEAD_NS   = 0.2     # comb start before START
WINDOW_BASE_NS   = 1.0     # input buffers, first stages and latch regeneration
WINDOW_RATIO     = 9.0     # freeze time over interval, about 8 at every corner
RUN_WINDOW_NS    = 5.0     # comb length cap, 500 ps freezes within 4.5 ns
SWITCH_LEAD_NS   = 1.0     # tolerances tighten this long before the comb
TIGHT_TRTOL      = 3       # while the lines convert
POWERUP_TRTOL    = 3       # header ramp and power-good release, 5 fails at slow_cold
LOOSE_TRTOL      = 50      # captures, line resets and idle clocks
# The windows integrate with the trapezoidal rule, which took 21 % fewer
# iterations than gear in a convert run at typical with the same codes and,
# on the line bench, stage steps as close to a tight reference. Gear keeps the
# power-up and the loose stretches, where the trapezoidal rule stopped with a
# time step too small or a singular matrix at fast_hot, slow_hot and slow_cold
# (design notes 1.65).
WINDOW_METHOD    = "trap"
OTHER_METHOD     = "gear"

CODE_BITS = 6
STAGES    = 64

# Cases: interval in ps and expected kind
CONVERT_CASES = [(-5.0, UNDERFLOW), (100.0, IN_RANGE), (250.0, IN_RANGE),
                 (400.0, IN_RANGE), (500.0, IN_RANGE), (2000.0, OVERFLOW)]
TRANSFER_CASES = ([(15.0 + 25.0 * step, IN_RANGE) for step in range(20)]
                  + [(-10.0, UNDERFLOW), (2000.0, OVERFLOW)])


# =============================================================================
# Deck
# =============================================================================

@dataclass(frozen=True)
class Event:
    interval_ps: float
    kind:        str
    start_ns:    float
    read_ns:     float


def schedule(cases: list[tuple[float, str]]) -> list[Event]:
    """Event times for one run, each on the clock after ready is back."""
    # The run ends just after the last code is read. An overflow strobes a
    # clock later at the slow corners, so its code is read where the others are.
    events = []
    edge = FIRST_EDGE_NS + (ARM_EDGE + READY_EDGE - 2) * CLOCK_NS
    for number, (interval, kind) in enumerate(cases, start=1):
        start = edge + EVENT_DELAY_NS
        last = number == len(cases) and kind != OVERFLOW
        events.append(Event(interval, kind, start,
                            start + (LAST_READ_NS if last else READ_DELAY_NS)))
        edge += SPACING_CLOCKS * CLOCK_NS
    return events


def run_order(cases: list[tuple[float, str]]) -> list[tuple[float, str]]:
    """Underflow and overflow first, then the intervals from the longest down."""
    # The shortest interval gives the earliest DONE, so it comes last and its
    # strobe stays clear of the early read.
    rank = {UNDERFLOW: 0, OVERFLOW: 1, IN_RANGE: 2}
    return sorted(cases, key=lambda case: (rank[case[1]], -case[0]))


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{when:.6g}n {level}" for when, level in points)


def step_pwl(rise_ns: float) -> str:
    return pwl([(0.0, 0), (rise_ns, 0), (rise_ns + EDGE_PS / 1000, "{vdd}")])


def pulse_pwl(starts_ns: list[float]) -> str:
    edge = EDGE_PS / 1000
    points = [(0.0, 0)]
    for start in starts_ns:
        points += [(start, 0), (start + edge, "{vdd}"),
                   (start + EVENT_WIDTH_NS, "{vdd}"), (start + EVENT_WIDTH_NS + edge, 0)]
    return pwl(points)


def window_ns(event: Event) -> float:
    """Comb length after START, long enough for the stop edge to catch up."""
    if event.kind == OVERFLOW:
        return WINDOW_BASE_NS
    interval = max(event.interval_ps, 0.0) / 1000
    return min(RUN_WINDOW_NS - WINDOW_LEAD_NS, WINDOW_BASE_NS + WINDOW_RATIO * interval)


def windows(events: list[Event]) -> list[tuple[float, float]]:
    """Tight-tolerance windows, from the switch before START to the comb end."""
    return [(event.start_ns - WINDOW_LEAD_NS - SWITCH_LEAD_NS, event.start_ns + window_ns(event))
            for event in events]


def release_span(corner: str) -> tuple[float, float]:
    """Power-up stretch that takes the 0.1 ns comb at a corner."""
    if corner not in RELEASE_NS:
        raise ValueError(f"no release time is typed in for corner {corner}")
    release, pg = RELEASE_NS[corner]
    return release - RELEASE_LEAD_NS, pg + RELEASE_TAIL_NS


def step_comb(events: list[Event], release: tuple[float, float] | None = None) -> str:
    # Corners every 20 ps are breakpoints, so they hold the step while a
    # conversion runs and let it grow to the idle limit everywhere else. A
    # corner at each tolerance switch makes the stop land on time. Over the
    # release span the corners come every POWERUP_STEP_NS, up to the first
    # window's switch, where the window's own corners take over.
    points = [(0.0, 0)]
    if release is not None:
        end = release[1]
        if events:
            end = min(end, windows(events)[0][0] - POWERUP_STEP_NS)
        if not 0.0 < release[0] < end:
            raise ValueError(f"the release span {release[0]:g} to {release[1]:g} ns is empty "
                             f"before the first window")
        first = math.ceil(release[0] / POWERUP_STEP_NS)
        last = math.floor(end / POWERUP_STEP_NS + 1e-9)
        for index in range(first, last + 1):
            points.append((index * POWERUP_STEP_NS, index % 2))
    for event, (switch, end) in zip(events, windows(events)):
        points.append((switch, 0))
        first = event.start_ns - WINDOW_LEAD_NS
        count = int(round((end - first) * 1000 / STEP_PS))
        for index in range(count + 1):
            points.append((first + index * STEP_PS / 1000, index % 2))
        points.append((end + STEP_PS / 1000, 0))
    return pwl(points)


def tolerance_segments(windows: list[tuple[float, float]], powered_ns: float,
                       stop_ns: float, powerup_trtol: int = POWERUP_TRTOL,
                       loose_trtol: int = LOOSE_TRTOL) -> list[tuple[float, int, str]]:
    """Segments as (end, trtol, method): windows, power-up, then loose.

    A window after the power-up runs tight with the trapezoidal rule. A window
    inside the power-up keeps gear, at the tighter of the two tolerances,
    because the power-up's floating nodes stopped the trapezoidal rule.
    """
    for start, end in windows:
        if not 0.0 <= start < end <= stop_ns:
            raise ValueError(f"window {start:g} to {end:g} ns lies outside 0 to {stop_ns:g} ns")
    if not 0.0 <= powered_ns <= stop_ns:
        raise ValueError(f"power-up end {powered_ns:g} ns lies outside 0 to {stop_ns:g} ns")
    edges = sorted({0.0, powered_ns, stop_ns, *[when for window in windows for when in window]})
    segments: list[tuple[float, int, str]] = []
    for begin, end in zip(edges, edges[1:]):
        middle = 0.5 * (begin + end)
        in_window = any(start <= middle < stop for start, stop in windows)
        if in_window and middle >= powered_ns:
            setting = (TIGHT_TRTOL, WINDOW_METHOD)
        elif in_window:
            setting = (min(TIGHT_TRTOL, powerup_trtol), OTHER_METHOD)
        elif middle < powered_ns:
            setting = (powerup_trtol, OTHER_METHOD)
        else:
            setting = (loose_trtol, OTHER_METHOD)
        if segments and segments[-1][1:] == setting:
            segments[-1] = (end, *setting)
        else:
            segments.append((end, *setting))
    return segments


def tolerance_steps(segments: list[tuple[float, int, str]], stop_ns: float,
                    resumed: bool = False) -> list[str]:
    """Control lines that run tran in segments, each with its own trtol and method."""
    # ngspice takes trtol from xtrtol and the method from the options again at
    # every resume, so each segment keeps its own.
    lines = []
    for index, (end, trtol, method) in enumerate(segments):
        lines.append(f"set xtrtol={trtol}")
        lines.append(f"option method={method}")
        if index < len(segments) - 1:
            lines.append(f"stop when time > {end:.6g}n")
        lines.append(f"tran {STEP_PS:g}p {stop_ns:.6g}n 0 {IDLE_STEP_NS:g}n"
                     if index == 0 and not resumed else "resume")
        if index < len(segments) - 1:
            lines.append("delete all")
    return lines


def control_netlist() -> str:
    text = (ROOT / "spice" / "pv_ctrl.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


def kit_cells(netlist: Path) -> str:
    # The cell netlist holds the project's cells only, so the kit cells come from the kit.
    text = netlist.read_text() if netlist.is_file() else ""
    if re.search(r"^\s*\.subckt\s+sg13g2_inv_1\s", text, re.I | re.M):
        return ""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f".include {cells}\n"


def macro_lines(title: str, events: list[Event], start_pwl: str, stop_pwl: str,
                enable_ns: float = ENABLE_NS, initial: tuple[str, ...] = (),
                release: tuple[float, float] | None = None) -> list[str]:
    """Deck lines up to the control section: supplies, drivers, macro, control, step comb."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    thermo = " ".join(f"T{index}" for index in range(STAGES))
    codes = " ".join(f"CODE{bit}" for bit in range(CODE_BITS))
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        kit_cells(netlist).rstrip(),
        f".include {ROOT / 'spice' / 'pv_afe.spice'}",
        control_netlist(),
        "* A 1 TOhm shunt on every node carries the widened line's power-up through",
        "* slow_cold, where a node of the stop buffer went singular, for about 1 nA.",
        ".option method=gear reltol=1e-4 klu rshunt=1e12",
        "",
        "* Supplies",
        "Vdd     vdd    0      {vdd}",
        "Vss     vss    0      0",
        "Rsupply vdd    vsup   1",
        "Lsupply vsup   vddm   1n",
        "",
        *initial,
        "* Drivers",
        "* An XSPICE oscillator makes the clock. Its corners are XSPICE breakpoints,",
        "* which the step lands on without the tenfold cut that follows the corners",
        "* of a pulse source, nine clocks a capture. The clock drives only the",
        "* control's input bridge, so no kit buffer sits between: a buffer's own edge",
        "* cost about 11 time points a clock edge (design notes 1.63).",
        "Vclkc   clkc   0      0",
        "Aclock  clkc   CLK    clock",
        f".model clock square(cntl_array=[0 1] freq_array=[{1e9 / CLOCK_NS:.6g} {1e9 / CLOCK_NS:.6g}]",
        f"+ out_low=0 out_high={{vdd}} duty_cycle=0.5 rise_time={EDGE_PS:g}p fall_time={EDGE_PS:g}p)",
        f"Vrst    rst_s  0      pwl({step_pwl(RESET_NS)})",
        f"Ven     en_s   0      pwl({step_pwl(enable_ns)})",
        f"Vstart  start_s 0     pwl({start_pwl})",
        f"Vstop   stop_s  0     pwl({stop_pwl})",
        "Xbrst   RST_N  rst_s   vdd vss sg13g2_buf_1",
        "Xben    EN     en_s    vdd vss sg13g2_buf_1",
        "Xbstart START  start_s vdd vss sg13g2_buf_4",
        "Xbstop  STOP   stop_s  vdd vss sg13g2_buf_4",
        "",
        "* Macro and control",
        f"Xafe vddm vss PD ARM_START ARM_STOP START STOP {thermo} DONE PG SEEN pv_afe",
        f"Xctrl CLK RST_N EN {thermo} DONE PG SEEN PD ARM_START ARM_STOP {codes}",
        "+ OVERFLOW VALID READY vdd vss pv_ctrl",
        "",
        "* Step control",
        f"Vcomb   comb   0      pwl({step_comb(events, release)})",
        "Rcomb   comb   0      1meg",
        "",
    ]


def powerup_steps(stop_ns: float, half: float) -> list[str]:
    """Control lines of the power-up, tight up to PG."""
    # The power-up ends on PG itself, which comes 25 to 48 ns after the
    # arming edge over the corners, so the idle clocks after it run loose.
    # Before the arming edge the line's nodes float with PD high, and at
    # xtrtol 50 the fast_hot run stopped there with a singular matrix.
    return [
        f"set xtrtol={POWERUP_TRTOL}",
        f"stop when v(PG) > {2 * PG_SHARE * half:.6g}",
        f"tran {STEP_PS:g}p {stop_ns:.6g}n 0 {IDLE_STEP_NS:g}n",
        "delete all",
    ]


def deck(title: str, events: list[Event], half: float, corner: str) -> str:
    stop_ns = events[-1].read_ns + 1.2
    starts = [event.start_ns for event in events]
    stops = [event.start_ns + event.interval_ps / 1000 for event in events]

    spans = windows(events)
    lines = macro_lines(title, events, pulse_pwl(starts), pulse_pwl(stops),
                        release=release_span(corner)) + [
        "* XSPICE devices make ngspice drop trtol from 7 to 1 for the whole circuit,",
        "* so xtrtol sets it, segment by segment.",
        ".control",
        f"save v(PG) v(READY) v(VALID) v(OVERFLOW) "
        f"{' '.join(f'v(CODE{bit})' for bit in range(CODE_BITS))}",
    ]
    lines += powerup_steps(stop_ns, half)
    lines += tolerance_steps(tolerance_segments(spans, 0.0, stop_ns), stop_ns, resumed=True)
    # Levels are taken over 1 ns windows, because find at a time point next to
    # a bridge event can fail.
    for number, event in enumerate(events, start=1):
        before = f"from={event.start_ns - 1:.6g}n to={event.start_ns:.6g}n"
        read = f"from={event.read_ns:.6g}n to={event.read_ns + 1:.6g}n"
        lines += [
            f"meas tran ready{number} min v(READY) {before}",
            f"meas tran busy{number} max v(READY) {read}",
            f"meas tran valid{number} when v(VALID)={half:.6g} rise={number}",
            f"meas tran overflow{number} max v(OVERFLOW) {read}",
        ]
        lines += [f"meas tran code{bit}_{number} max v(CODE{bit}) {read}"
                  for bit in range(CODE_BITS)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# =============================================================================
# Runs
# =============================================================================

@dataclass
class RunResult:
    name:     str
    events:   list[Event]
    cpu_s:    float
    status:   int
    log:      str


def run_deck(name: str, text: str, events: list[Event], folder: Path) -> RunResult:
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return RunResult(name, events, usage.ru_utime + usage.ru_stime,
                     process.returncode, log.read_text(errors="replace"))


def conversions(result: RunResult, half: float) -> list[Conversion]:
    """Conversions of one run, a missing or misplaced capture as code None."""
    values = parse_printed(result.log)
    found = []
    for number, event in enumerate(result.events, start=1):
        try:
            measures = require(values, [f"ready{number}", f"busy{number}", f"valid{number}",
                                        f"overflow{number}"]
                               + [f"code{bit}_{number}" for bit in range(CODE_BITS)])
        except ValueError as error:
            print(f"{result.name}: conversion {number}: {error}")
            found.append(Conversion(event.interval_ps, event.kind, None, False, False))
            continue

        valid_ns = measures[f"valid{number}"] * 1e9
        problems = []
        if measures[f"ready{number}"] < half:
            problems.append("ready low at the event")
        if measures[f"busy{number}"] > half:
            problems.append("ready high after the capture")
        if not event.start_ns < valid_ns < event.read_ns:
            problems.append(f"valid at {valid_ns:.2f} ns, outside its window")
        if problems:
            print(f"{result.name}: conversion {number}: {', '.join(problems)}")
            found.append(Conversion(event.interval_ps, event.kind, None, False, False))
            continue

        code = sum(1 << bit for bit in range(CODE_BITS)
                   if measures[f"code{bit}_{number}"] > half)
        overflow = measures[f"overflow{number}"] > half
        found.append(Conversion(event.interval_ps, event.kind, code, overflow, True))
    return found


def split(cases: list[tuple[float, str]], per_run: int) -> list[list[tuple[float, str]]]:
    runs = -(-len(cases) // per_run)
    return [cases[index::runs] for index in range(runs)]


# =============================================================================
# Main
# =============================================================================

def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["convert", "transfer"])
    arguments = parser.parse_args()

    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            print(f"error: {variable} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    cases = CONVERT_CASES if arguments.bench == "convert" else TRANSFER_CASES
    jobs = []
    for index, group in enumerate(split(cases, CAPTURES_PER_RUN[arguments.bench]), start=1):
        name = f"{arguments.bench}_{index}"
        events = schedule(run_order(group))
        title = f"Pirvel {arguments.bench} run {index} at {corner}"
        try:
            jobs.append((name, deck(title, events, half, corner), events))
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1

    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS[arguments.bench]) as pool:
        results = list(pool.map(lambda job: run_deck(job[0], job[1], job[2], folder), jobs))

    # Run status and CPU time
    failed = False
    for result in results:
        print(f"{result.name}: {len(result.events)} captures, cpu {result.cpu_s:.1f} s, "
              f"exit {result.status}")
        # A failed measure is a missing conversion and scores 99, not a failed run.
        if result.status != 0 or not re.search(r"^ready1\s*=", result.log, re.M) or \
                re.search(r"simulation\(s\) aborted|timestep too small|can not be reused|"
                          r"unable to find definition|could not find", result.log, re.I):
            print(f"{result.name}: ngspice failed, see {folder / (result.name + '.log')}")
            failed = True
        if result.cpu_s > CPU_LIMIT_S:
            print(f"{result.name}: cpu time above {CPU_LIMIT_S} s")
    print(f"wall time {time.monotonic() - began:.1f} s, "
          f"slowest run cpu {max(result.cpu_s for result in results):.1f} s")
    if failed:
        return 1

    # Conversions
    found = []
    for result in results:
        found += conversions(result, half)
    found.sort(key=lambda item: item.interval_ps)
    figures = transfer_error(found)
    for point, item in zip(figures.points, found):
        code = "none" if item.code is None else str(item.code)
        flags = ", ".join(flag for flag, on in (("overflow", item.overflow),
                                                ("valid", item.valid)) if on) or "no flags"
        fitted = f"{point.fitted_code:.2f}"
        note = f" FAULT {point.fault}" if point.fault else ""
        print(f"interval {item.interval_ps:7.1f} ps  {item.kind:9s} code {code:>4s}  "
              f"fit {fitted:>6s}  {flags}{note}")
    print(f"fitted LSB {figures.lsb_ps:.3f} ps, offset {figures.offset_code:.3f} codes")
    print(f"worst_error_lsb = {figures.worst_error_lsb:.4f}")
    print(f"offset_code = {figures.offset_code:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
