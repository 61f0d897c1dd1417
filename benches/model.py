#!/usr/bin/env python3
# =============================================================================
# model.py  Model bench: extracted-line delays into the real-number model
# =============================================================================

"""Model bench: stage delays and offset of the extracted line, the model's LSB and INL."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from pirvel import model as measure  # noqa: E402
from pirvel.measure import (line_figures, parse_printed, read_line_crossings,  # noqa: E402
                            require)

# =============================================================================
# Bench settings
# =============================================================================

START_NS        = 0.4
EDGE_PS         = 30.0
PAIR_LEAD_PS    = 300.0    # STOP behind START in the stage-pair run
FIRST_PAIR      = 2
LAST_PAIR       = 9
PAIR_NODES      = LAST_PAIR + 2
OFFSET_STAGE    = 2
OFFSET_RUNS     = 6
# The model_offset row is judged at typical alone, and an offset moves every
# code edge alike, so the model's LSB at the other corners does not need it.
OFFSET_CORNERS  = ("typical",)
OFFSET_SPAN     = 3.0      # search half-width in Vernier steps
UNMEASURED_BUFFER_PS = 1.0
SETTLE_PS       = 300.0    # latch regeneration after the decision
RAMP_STEP_PS    = 0.25
RAMP_BELOW      = 4.0      # ramp start below zero, in Vernier steps
RAMP_ABOVE      = 70.0     # ramp end, in Vernier steps
# A sample's code-density record is an even ramp of intervals: at 0.1 ps, a
# 140th of the LSB, it places each code edge to within 0.007 LSB with about
# 10,600 conversions, where 100,000 uniformly drawn intervals left an INL
# noise of about 0.08 LSB and took about 50 s of Icarus a sample (design
# notes 1.60).
RECORD_STEP_PS  = 0.1
RECORD_SEED     = 20_613

# Start-up timing typed from the start-up bench's pilot runs of the final CI
# run (PD falling at 15.35 ns, LRSTB falling and PG rising), with LRST taken
# 2 ns ahead of LRSTB as the guard's delay. The model only waits on them.
STARTUP_NS = {
    "typical":   (31.35, 2.67),
    "slow_hot":  (44.15, 3.18),
    "slow_cold": (44.75, 3.23),
    "fast_cold": (22.80, 2.43),
    "fast_hot":  (24.17, 2.46),
}

MODEL_SOURCES = [ROOT / "model" / "pirvel_afe_model.sv", ROOT / "benches" / "model_record.sv"]


# =============================================================================
# Decks
# =============================================================================

def line_lines(title: str, stop_ps: float) -> list[str]:
    """Supplies, drivers, buffers and line, with STOP stop_ps after START at the pins."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    thermo = " ".join(f"T{index}" for index in range(measure.STAGES))
    start = START_NS * 1000
    stop = start + stop_ps
    edge = EDGE_PS
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        convert.kit_cells(netlist).rstrip(),
        "",
        "* Supplies",
        "Vdd     vdd    0      {vdd}",
        "Vss     vss    0      0",
        "Rvvdd   vdd    vl     1",
        "Lvvdd   vl     vvdd   1n",
        "",
        "* Drivers",
        "* The line and buffers start out of reset from the operating point. A run",
        "* with LRST released at 0.3 ns gave the same crossings within 0.02 ps and",
        "* cost twice the CPU time, most of it in the release.",
        "Vlrst   lrst_s  0      0",
        "Vlrstb  lrstb_s 0      0",
        f"Vstart  start_s 0     pwl(0 0 {start:.4f}p 0 {start + edge:.4f}p {{vdd}})",
        f"Vstop   stop_s  0     pwl(0 0 {stop:.4f}p 0 {stop + edge:.4f}p {{vdd}})",
        "Xblrst  LRST   lrst_s  vdd vss sg13g2_buf_1",
        "Xblrstb LRSTB  lrstb_s vdd vss sg13g2_buf_1",
        "Xbarm   ARM    vdd     vdd vss sg13g2_buf_1",
        "Xbstart START  start_s vdd vss sg13g2_buf_4",
        "Xbstop  STOP   stop_s  vdd vss sg13g2_buf_4",
        "",
        "* Buffers and line, loaded as in pv_afe",
        "Xbufstart START ARM LRSTB SA vvdd vss pv_inbuf",
        "Xbufstop  STOP  ARM LRSTB SB vvdd vss pv_inbuf",
        "Cwsa    SA     vss    2f",
        "Cwsb    SB     vss    2f",
        "XMbalp  SBAL   SA     vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u",
        "XMbaln  SBAL   SA     vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u",
        f"Xline SA SB {thermo} DONE LRST vvdd vss pv_line",
        *[f"Xload{index} tl{index} T{index} vdd vss sg13g2_inv_1"
          for index in range(measure.STAGES)],
        "",
        "* The trapezoidal rule at trtol=1, as in the line bench (design notes 1.65).",
        ".option method=trap reltol=1e-4 trtol=1 klu",
    ]


def crossing_lines(nodes: int) -> list[str]:
    lines = ["let half = v(vvdd)[0] / 2",
             f"let pin = {float(os.environ['SIGNOFF_VDD']) / 2:.6g}",
             f"meas tran start_s when v(START)=$&pin rise=1 from={START_NS}n",
             f"meas tran stop_s when v(STOP)=$&pin rise=1 from={START_NS}n",
             f"meas tran sa_s when v(SA)=$&half rise=1 from={START_NS}n",
             f"meas tran sb_s when v(SB)=$&half rise=1 from={START_NS}n"]
    for index in range(1, nodes + 1):
        lines += [f"meas tran a{index}_s when v(xline.a{index})=$&half rise=1 from={START_NS}n",
                  f"meas tran b{index}_s when v(xline.b{index})=$&half rise=1 from={START_NS}n"]
    return lines


def pair_deck(corner: str) -> str:
    # STOP runs 300 ps behind START, so the stop edge catches up only past
    # pair 14 at slow_cold and the pairs measured switch with their footers on.
    end_ns = START_NS + (PAIR_LEAD_PS + 135.0 * (PAIR_NODES + 1)) / 1000
    saves = " ".join(["v(vvdd) v(START) v(STOP) v(SA) v(SB)"]
                     + [f"v(xline.a{index}) v(xline.b{index})" for index in range(1, PAIR_NODES + 1)])
    return "\n".join(line_lines(f"Pirvel model bench stage-pair run at {corner}", PAIR_LEAD_PS) + [
        ".control",
        f"save {saves}",
        f"tran 20p {end_ns:.4f}n",
        *crossing_lines(PAIR_NODES),
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def offset_deck(corner: str, stop_ps: float, end_ns: float) -> str:
    stage = OFFSET_STAGE
    saves = (f"v(vvdd) v(START) v(STOP) v(SA) v(SB) v(xline.a{stage}) v(xline.b{stage}) "
             f"v(xline.a{stage + 1})")
    return "\n".join(line_lines(f"Pirvel model bench offset run at {corner}", stop_ps) + [
        ".control",
        f"save {saves}",
        f"tran 20p {end_ns:.4f}n",
        "let half = v(vvdd)[0] / 2",
        f"meas tran a_s when v(xline.a{stage})=$&half rise=1 from={START_NS}n",
        f"meas tran b_s when v(xline.b{stage})=$&half rise=1 from={START_NS}n",
        f"meas tran passed_v avg v(xline.a{stage + 1}) from={end_ns - 0.05:.4f}n to={end_ns:.4f}n",
        f"meas tran before_v max v(xline.a{stage + 1}) from=0 to={START_NS}n",
        "print half",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def whole_deck(title: str, lead_ps: float, limit_ns: float) -> str:
    """Whole line with START leading STOP by lead_ps, stopped once DONE has risen."""
    saves = ["v(vvdd) v(SA) v(SB) v(DONE)"]
    saves += [f"v(xline.a{index})" for index in range(1, measure.LINE_STAGES + 1)]
    saves += [f"v(xline.b{index})" for index in range(1, measure.LINE_STAGES)]
    return "\n".join(line_lines(title, lead_ps) + [
        ".control",
        f"save {' '.join(saves)}",
        "let vdone = {vdd} * 0.9".replace("{vdd}", os.environ["SIGNOFF_VDD"]),
        "stop when v(DONE) > vdone",
        f"tran 20p {limit_ns:.4f}n",
        "let half = v(vvdd)[0] / 2",
        f"meas tran sa_s when v(SA)=$&half rise=1 from={START_NS}n",
        "let i = 1",
        f"while i <= {measure.LINE_STAGES}",
        f"  meas tran ca$&i when v(xline.a$&i)=half rise=1 from={START_NS}n",
        f"  if i < {measure.LINE_STAGES}",
        f"    meas tran cb$&i when v(xline.b$&i)=half rise=1 from={START_NS}n",
        "  end",
        "  let i = i + 1",
        "end",
        f"meas tran cb{measure.LINE_STAGES} when v(DONE)=half rise=1 from={START_NS}n",
        "",
        "* Crossing table in the line bench's form",
        "set transient = $curplot",
        "setplot new",
        f"let node = vector({measure.LINE_STAGES}) + 1",
        f"let start = vector({measure.LINE_STAGES})",
        f"let stop = vector({measure.LINE_STAGES})",
        "let i = 0",
        f"while i < {measure.LINE_STAGES}",
        "  let j = i + 1",
        "  let start[i] = {$transient}.ca$&j",
        "  let stop[i] = {$transient}.cb$&j",
        "  let i = i + 1",
        "end",
        "wrdata line_crossings.txt start stop",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


# =============================================================================
# Runs
# =============================================================================

FAILED_RUN = re.compile(r"simulation\(s\) aborted|timestep too small|can not be reused|"
                        r"unable to find definition|could not find|error on line", re.I)


class Ledger:
    """CPU time of each part of the bench."""

    def __init__(self):
        self.parts: dict[str, float] = {}

    def add(self, part: str, seconds: float) -> None:
        self.parts[part] = self.parts.get(part, 0.0) + seconds

    def report(self) -> None:
        for part, seconds in self.parts.items():
            print(f"cpu: {part} {seconds:.1f} s")
        print(f"cpu: all {sum(self.parts.values()):.1f} s")


def spice(name: str, text: str, folder: Path, ledger: Ledger, part: str) -> str:
    result = convert.run_deck(name, text, [], folder)
    ledger.add(part, result.cpu_s)
    if result.status != 0 or FAILED_RUN.search(result.log):
        raise ValueError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return result.log


def run_tool(name: str, command: list[str], folder: Path, ledger: Ledger, part: str) -> str:
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    ledger.add(part, usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"fatal|error", text, re.I):
        raise ValueError(f"{command[0]} failed on {name}, see {log}")
    return text


# =============================================================================
# Stage pairs, offset and whole line
# =============================================================================

def ps(seconds: float) -> float:
    return seconds * 1e12


def pair_run(corner: str, folder: Path, ledger: Ledger) -> dict[str, float]:
    log = spice("pair", pair_deck(corner), folder, ledger, "stage-pair run")
    names = ["start_s", "stop_s", "sa_s", "sb_s"]
    names += [f"{line}{index}_s" for line in "ab" for index in range(1, PAIR_NODES + 1)]
    found = require(parse_printed(log), names)
    start = [found[f"a{index}_s"] for index in range(1, PAIR_NODES + 1)]
    stop = [found[f"b{index}_s"] for index in range(1, PAIR_NODES + 1)]
    start_stage, stop_stage = measure.loaded_delays(start, stop, FIRST_PAIR, LAST_PAIR)
    return {
        "buffer_start_ps": ps(found["sa_s"] - found["start_s"]),
        "buffer_stop_ps":  ps(found["sb_s"] - found["stop_s"]),
        "dummy_start_ps":  ps(found["a1_s"] - found["sa_s"]),
        "dummy_stop_ps":   ps(found["b1_s"] - found["sb_s"]),
        "start_stage_ps":  start_stage,
        "stop_stage_ps":   stop_stage,
    }


def offset_search(corner: str, pair: dict[str, float], folder: Path,
                  ledger: Ledger) -> measure.OffsetSearch:
    step = pair["start_stage_ps"] - pair["stop_stage_ps"]
    if step <= 0:
        raise ValueError(f"stage pairs give a step of {step:.3f} ps, the stop edge never catches up")
    # With no offset, the stage's inputs cross together at this STOP delay.
    centre = (pair["buffer_start_ps"] - pair["buffer_stop_ps"]
              + pair["dummy_start_ps"] - pair["dummy_stop_ps"]
              + (OFFSET_STAGE - 1) * step)
    search = measure.OffsetSearch(centre - OFFSET_SPAN * step, centre + OFFSET_SPAN * step,
                                  OFFSET_RUNS)
    end_ns = START_NS + (pair["buffer_start_ps"] + pair["dummy_start_ps"]
                         + (OFFSET_STAGE + 1) * pair["start_stage_ps"]
                         + OFFSET_SPAN * step + SETTLE_PS) / 1000
    run = 0
    while not search.done:
        run += 1
        delay = search.next_delay()
        log = spice(f"offset_{run}", offset_deck(corner, delay, end_ns), folder, ledger,
                    "offset runs")
        values = parse_printed(log)
        found = require(values, ["half", "passed_v", "before_v", "b_s"])
        if found["before_v"] > found["half"]:
            raise ValueError(f"offset_{run}: stage {OFFSET_STAGE + 1}'s input was high before START")
        passed = found["passed_v"] > found["half"]
        difference = None
        if "a_s" in values:
            difference = ps(values["a_s"] - found["b_s"])
        elif passed:
            raise ValueError(f"offset_{run}: the stage passed with no start edge at its input")
        print(f"offset run {run}: STOP {delay:8.3f} ps after START, "
              f"{'passed' if passed else 'frozen'}"
              + ("" if difference is None else f", ta - tb {difference:8.3f} ps"))
        search.record(delay, passed, difference)
    return search


def whole_run(title: str, name: str, lead_ps: float, limit_ns: float, folder: Path,
              ledger: Ledger, part: str):
    log = spice(name, whole_deck(title, lead_ps, limit_ns), folder, ledger, part)
    sa = require(parse_printed(log), ["sa_s"])["sa_s"]
    start, stop = read_line_crossings(folder / "line_crossings.txt")
    return sa, start, stop, line_figures(start, stop, with_dummies=True)


def stage_vectors(sa_s: float, start, stop, figures) -> tuple[list[float], list[float]]:
    """Delays of stages 0 to 65 from a whole-line run; stop stage 0 takes stage 1's."""
    start_ps = [ps(start[0] - sa_s)] + list(figures.start_delay_ps) + [ps(start[-1] - start[-2])]
    stop_ps = [float(figures.stop_delay_ps[0])] + list(figures.stop_delay_ps) \
        + [ps(stop[-1] - stop[-2])]
    return start_ps, stop_ps


# =============================================================================
# Model runs
# =============================================================================

def compile_model(folder: Path, ledger: Ledger) -> Path:
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise ValueError(f"model source {source} is missing")
    target = folder / "model_record.vvp"
    run_tool("iverilog", ["iverilog", "-g2012", "-Wall", "-s", "model_record", "-o", str(target)]
             + [str(source) for source in MODEL_SOURCES], folder, ledger, "model")
    return target


def model_codes(name: str, program: Path, parameters: Path, intervals, folder: Path,
                ledger: Ledger) -> np.ndarray:
    interval_file = measure.write_intervals(folder / f"{name}_intervals.txt", intervals)
    code_file = folder / f"{name}_codes.txt"
    code_file.unlink(missing_ok=True)
    run_tool(name, ["vvp", "-n", str(program), f"+params={parameters}",
                    f"+intervals={interval_file}", f"+codes={code_file}"],
             folder, ledger, "model")
    codes, overflow = measure.read_codes(code_file, intervals)
    return measure.full_scale(codes, overflow)


def startup_times(corner: str) -> tuple[float, float]:
    if corner not in STARTUP_NS:
        raise ValueError(f"no start-up timing is typed in for corner {corner}")
    return STARTUP_NS[corner]


STARTUP_NOTE = "typed from the start-up bench's pilot, the model only waits on it"


# =============================================================================
# Main
# =============================================================================

def nominal(corner: str, folder: Path, ledger: Ledger) -> None:
    pair = pair_run(corner, folder, ledger)
    step = pair["start_stage_ps"] - pair["stop_stage_ps"]
    if step <= 0:
        raise ValueError(f"stage pairs give a step of {step:.3f} ps")
    lead_ps = 1.25 * measure.LINE_STAGES * step + 100.0
    limit_ns = START_NS + (lead_ps + 1.5 * measure.LINE_STAGES * pair["stop_stage_ps"]) / 1000

    # The runs go one after another, since sign-off runs a bench a core.
    searched = corner in OFFSET_CORNERS
    _, _, _, line = whole_run(f"Pirvel model bench reference line run at {corner}",
                              "reference", lead_ps, limit_ns, folder, ledger, "reference run")
    search = offset_search(corner, pair, folder, ledger) if searched else None

    # The model propagates undisturbed stage delays, so its offset is ta - tb
    # as it would propagate them to the boundary. The crossings of the
    # boundary run itself come about 10 ps later on the start side at typical,
    # because the early footers are already partly cut.
    start_ps = [pair["dummy_start_ps"]] + [pair["start_stage_ps"]] * (measure.LINE_STAGES - 1)
    stop_ps = [pair["dummy_stop_ps"]] + [pair["stop_stage_ps"]] * (measure.LINE_STAGES - 1)
    offset_ps = 0.0
    if searched:
        offset_ps = measure.model_offset_ps(search.boundary_ps(), OFFSET_STAGE,
                                            pair["buffer_start_ps"], pair["buffer_stop_ps"],
                                            start_ps, stop_ps)
    release_ns, guard_ns = startup_times(corner)
    parameters = measure.Parameters(
        corner          = corner,
        source          = "extracted",
        buffer_start_ps = pair["buffer_start_ps"],
        buffer_stop_ps  = pair["buffer_stop_ps"],
        offset_ps       = offset_ps,
        start_ps        = tuple(start_ps),
        stop_ps         = tuple(stop_ps),
        release_ns      = release_ns,
        guard_ns        = guard_ns,
    )
    notes = {
        "start_ps": f"stage 0 from SA, the rest the mean of pairs {FIRST_PAIR} to {LAST_PAIR}",
        "stop_ps":  f"stage 0 from SB, the rest the mean of pairs {FIRST_PAIR} to {LAST_PAIR}",
        "offset_ps": (f"ta - tb as propagated here, where start stage {OFFSET_STAGE} just passes"
                      if searched else
                      "not searched at this corner, it moves every code edge alike"),
        "release_ns": STARTUP_NOTE,
        "guard_ns": STARTUP_NOTE,
    }
    parameter_file = measure.write_parameters(folder / f"model_{corner}.params", parameters, notes)

    program = compile_model(folder, ledger)
    intervals = measure.ramp(-RAMP_BELOW * step, RAMP_ABOVE * step, RAMP_STEP_PS)
    codes = model_codes("ramp", program, parameter_file, intervals, folder, ledger)
    model = measure.ramp_figures(intervals, codes)
    error = measure.lsb_error_pct(model.lsb_ps, line.lsb_ps)

    ledger.report()
    print(f"buffer_start_ps = {pair['buffer_start_ps']:.3f}")
    print(f"buffer_stop_ps = {pair['buffer_stop_ps']:.3f}")
    print(f"start_stage_ps = {pair['start_stage_ps']:.3f}")
    print(f"stop_stage_ps = {pair['stop_stage_ps']:.3f}")
    print(f"pair_step_ps = {step:.4f}")
    if searched:
        print(f"boundary_ps = {search.boundary_ps():.3f}")
        print(f"offset_ps = {parameters.offset_ps:.3f}")
        print(f"crossed_offset_ps = {search.measured_offset_ps():.3f}")
    print(f"lsb_ps = {model.lsb_ps:.4f}")
    print(f"reference_lsb_ps = {line.lsb_ps:.4f}")
    print(f"lsb_error_pct = {error:.3f}")
    if searched:
        print(f"offset_code = {model.offset_code:.4f}")
    else:
        print(f"no offset search at {corner}: the model_offset row is judged at typical")


def sample(corner: str, seed: int, folder: Path, ledger: Ledger) -> None:
    # The model takes only positive buffer delays, so a sample's unmeasured
    # buffers get one equal placeholder, which moves every code edge alike.
    # No stage-pair run precedes a sample, so the lead covers 21 ps a stage.
    lead_ps = 1500.0
    limit_ns = START_NS + (lead_ps + 200.0 * measure.LINE_STAGES) / 1000
    sa, start, stop, line = whole_run(f"Pirvel model bench mismatch line run at {corner}, seed {seed}",
                                      "line", lead_ps, limit_ns, folder, ledger, "mismatch line run")
    start_ps, stop_ps = stage_vectors(sa, start, stop, line)
    release_ns, guard_ns = startup_times(corner)
    parameters = measure.Parameters(
        corner          = corner,
        source          = "extracted",
        buffer_start_ps = UNMEASURED_BUFFER_PS,
        buffer_stop_ps  = UNMEASURED_BUFFER_PS,
        offset_ps       = 0.0,
        start_ps        = tuple(start_ps),
        stop_ps         = tuple(stop_ps),
        release_ns      = release_ns,
        guard_ns        = guard_ns,
    )
    # A common delay moves every transition alike, so DNL and end-point INL
    # need neither the buffers nor the offset.
    untouched = "not measured in a mismatch run, it moves every code edge alike"
    notes = {
        "buffer_start_ps": untouched, "buffer_stop_ps": untouched, "offset_ps": untouched,
        "start_ps": f"whole-line run with mismatch, seed {seed}",
        "stop_ps": "stage 0 copies stage 1, its SB crossing is not saved",
        "release_ns": STARTUP_NOTE, "guard_ns": STARTUP_NOTE,
    }
    parameter_file = measure.write_parameters(folder / f"model_{corner}_seed{seed}.params",
                                              parameters, notes)

    program = compile_model(folder, ledger)
    step = line.lsb_ps
    low, high = -RAMP_BELOW * step, RAMP_ABOVE * step
    intervals = measure.ramp(low, high, RECORD_STEP_PS)
    codes = model_codes("record", program, parameter_file, intervals, folder, ledger)
    density = measure.code_density(codes, low, high)
    (folder / "record.csv").write_text(measure.density_table(density))

    ledger.report()
    print(f"line_lsb_ps = {line.lsb_ps:.4f}")
    print(f"record_lsb_ps = {density.lsb_ps:.4f}")
    print(f"dnl_max_lsb = {density.dnl_max_lsb:.4f}")
    print(f"dnl_max_code = {density.dnl_max_code}")
    print(f"inl_max_lsb = {density.inl_max_lsb:.4f}")
    print(f"inl_max_code = {density.inl_max_code}")


def record(parameter_file: Path, count: int, output: Path) -> None:
    """Long code-density record of the model alone, for the datasheet."""
    parameters = measure.read_parameters(parameter_file)
    folder = output.parent
    folder.mkdir(parents=True, exist_ok=True)
    ledger = Ledger()
    program = compile_model(folder, ledger)
    step = parameters.step_ps
    low, high = -RAMP_BELOW * step, RAMP_ABOVE * step
    intervals = measure.uniform_intervals(low, high, count, RECORD_SEED)
    codes = model_codes("long_record", program, parameter_file.resolve(), intervals, folder, ledger)
    density = measure.code_density(codes, low, high)
    output.write_text(measure.density_table(density))
    ledger.report()
    print(f"intervals {count}, LSB {density.lsb_ps:.4f} ps, "
          f"DNL {density.dnl_max_lsb:.4f} LSB at code {density.dnl_max_code}, "
          f"INL {density.inl_max_lsb:.4f} LSB at code {density.inl_max_code}")
    print(f"written {output}")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    long_record = commands.add_parser("record", help="long code-density record of the model")
    long_record.add_argument("--params", type=Path, required=True)
    long_record.add_argument("--intervals", type=int, default=1_000_000)
    long_record.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    if arguments.command == "record":
        try:
            record(arguments.params, arguments.intervals, arguments.out)
        except ValueError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0

    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            print(f"error: {variable} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    ledger = Ledger()
    began = time.monotonic()
    try:
        if seed:
            sample(corner, int(seed), folder, ledger)
        else:
            nominal(corner, folder, ledger)
    except ValueError as error:
        ledger.report()
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"wall time {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
