#!/usr/bin/env python3
# =============================================================================
# offset.py  First code transition of the whole macro by bisection
# =============================================================================

"""Offset bench: pv_afe alone, the STOP delay where the code turns from 0 to 1."""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import convert  # noqa: E402
from pirvel.measure import ACTIVE_STAGES, Measures, parse_printed, require  # noqa: E402
from pirvel.transition import (TransitionSearch, offset_code, run_code,  # noqa: E402
                               vernier_step_ps)

# =============================================================================
# Bench settings
# =============================================================================

ARM_NS          = 0.1
START_NS        = 0.8      # the armed buffers settle for 0.7 ns
EDGE_PS         = 30.0
LIMIT_NS        = 20.0     # DONE comes within 9 ns at slow_cold
MAX_STEP_PS     = 100.0
TIGHT_TRTOL     = 1        # until the decision is made
LOOSE_TRTOL     = 50       # stop edge on to DONE
DONE_SHARE      = 0.9      # DONE this high ends a run
READ_SHARE      = 0.8      # T is read as DONE passes this

# The tight tolerance ends once the stop edge has passed this node, three
# stages after the first active stage has decided.
DECIDED_NODE    = 5

# The step comes from the crossings of both lines over stages 2 to 9 of one
# short run with STOP far behind, so those stages switch with their footers
# on. The search runs freeze the start line in its first stage, and a second
# bisection of a high transition would need several runs held at the tight
# tolerance through the whole conversion. The run holds the line bench's 20 ps
# ceiling and ends once the stop edge has passed the stages timed.
STEP_LEAD_PS    = 400.0
STEP_MAX_STEP_PS = 20.0
FIRST_STAGE     = 2
LAST_STAGE      = 9

# Search range in steps, checked at run time and widened if it misses. Four
# halvings leave a bracket of 0.1 LSB, so its midpoint lies within 0.05 LSB
# of the transition. The range holds the row's window of 0.5 to 1.5 LSB with
# 0.3 LSB to spare on each side, and a transition outside it costs up to five
# runs more.
RANGE_LOW_LSB   = 0.2
RANGE_HIGH_LSB  = 1.8
RESOLUTION_LSB  = 0.05
WIDENINGS       = 2

FAILED_RUN = re.compile(r"simulation\(s\) aborted|timestep too small|can not be reused|"
                        r"unable to find definition|could not find|error on line", re.I)


# =============================================================================
# Deck
# =============================================================================

def deck(title: str, delay_ps: float, timed_nodes: int = 0) -> str:
    """pv_afe from the powered operating point, STOP delay_ps after START at the pins.

    With timed_nodes the run times both lines up to that node and ends once
    the stop edge has passed the next one, otherwise it runs on to DONE and
    reads the code.
    """
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    thermo = " ".join(f"T{index}" for index in range(ACTIVE_STAGES))
    start = START_NS * 1000
    stop = start + delay_ps
    half = vdd / 2
    high = DONE_SHARE * vdd

    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        convert.kit_cells(netlist).rstrip(),
        f".include {ROOT / 'spice' / 'pv_afe.spice'}",
        "* A 1 TOhm shunt on every node lets the powered operating point of the",
        "* widened line converge at slow_cold, for about 1 nA in all.",
        ".option method=gear reltol=1e-4 klu rshunt=1e12",
        "",
        "* Supplies",
        "Vmain   main   0      {vdd}",
        "Rvdd    main   vl     1",
        "Lvdd    vl     VDD    1n",
        "Vaon    aon    0      {vdd}",
        "",
        "* Drivers",
        "Vpd     pd_s    0     0",
        f"Varm    arm_s   0     pwl(0 0 {ARM_NS * 1000:.4f}p 0 {ARM_NS * 1000 + EDGE_PS:.4f}p {{vdd}})",
        f"Vstart  start_s 0     pwl(0 0 {start:.4f}p 0 {start + EDGE_PS:.4f}p {{vdd}})",
        f"Vstop   stop_s  0     pwl(0 0 {stop:.4f}p 0 {stop + EDGE_PS:.4f}p {{vdd}})",
        "Xbpd    PD        pd_s    aon 0 sg13g2_buf_1",
        "Xbarma  ARM_START arm_s   aon 0 sg13g2_buf_1",
        "Xbarmb  ARM_STOP  arm_s   aon 0 sg13g2_buf_1",
        "Xbstart START     start_s aon 0 sg13g2_buf_4",
        "Xbstop  STOP      stop_s  aon 0 sg13g2_buf_4",
        "",
        "* Macro",
        f"Xdut VDD 0 PD ARM_START ARM_STOP START STOP {thermo} DONE PG SEEN pv_afe",
        "",
        "* Output loads",
        *[f"XL{index} n{index} T{index} aon 0 sg13g2_inv_1" for index in range(ACTIVE_STAGES)],
        "XLD  nd  DONE aon 0 sg13g2_inv_1",
        "XLPG npg PG   aon 0 sg13g2_inv_1",
        "XLSN nsn SEEN aon 0 sg13g2_inv_1",
        "",
        "* Tolerance switch",
        "* ngspice takes trtol from xtrtol only while an XSPICE device is present,",
        "* so an idle gain block is placed for it.",
        "Vtol    tol_in  0     0",
        "Atol    tol_in  tol_out tol_gain",
        ".model tol_gain gain(gain=1)",
        "Rtol    tol_out 0     1k",
        "",
        "* The power-good latch is bistable, so the operating point is held in the",
        "* state that the header's detector reaches at the end of its ramp, with",
        "* the release guard released.",
        ".ic v(xdut.xheader.GOOD)={vdd} v(xdut.xheader.GOODB)=0 v(xdut.xheader.G)=0",
        "+ v(xdut.xheader.ENC)=0 v(xdut.xheader.ENCB)={vdd} v(xdut.LRST)=0 v(xdut.VVDD)={vdd}",
        "+ v(xdut.LRSTB)=0 v(PG)={vdd}",
        "",
        ".control",
        f"set xtrtol={TIGHT_TRTOL}",
    ]
    measures = [f"meas tran pg_v find v(PG) at={start:.4f}p",
                f"meas tran sa_s when v(xdut.SA)={half:.6g} rise=1",
                f"meas tran sb_s when v(xdut.SB)={half:.6g} rise=1"]

    if timed_nodes:
        end = f"xdut.xline.b{timed_nodes + 1}"
        saves = ["v(PG) v(xdut.SA) v(xdut.SB)", f"v({end})"]
        saves += [f"v(xdut.xline.a{node}) v(xdut.xline.b{node})"
                  for node in range(1, timed_nodes + 1)]
        lines += [f"save {' '.join(saves)}",
                  f"stop when v({end}) > {high:.6g}",
                  f"tran {STEP_MAX_STEP_PS:g}p {LIMIT_NS:g}n 0 {STEP_MAX_STEP_PS:g}p",
                  *measures]
        for node in range(1, timed_nodes + 1):
            lines += [f"meas tran a{node}_s when v(xdut.xline.a{node})={half:.6g} rise=1",
                      f"meas tran b{node}_s when v(xdut.xline.b{node})={half:.6g} rise=1"]
    else:
        decided = f"xdut.xline.b{DECIDED_NODE}"
        saves = ["v(PG) v(DONE) v(xdut.SA) v(xdut.SB)", f"v({decided})"]
        saves += [f"v(T{index})" for index in range(ACTIVE_STAGES)]
        lines += [f"save {' '.join(saves)}",
                  f"stop when v(DONE) > {high:.6g}",
                  f"stop when v({decided}) > {high:.6g}",
                  f"tran {MAX_STEP_PS / 5:g}p {LIMIT_NS:g}n 0 {MAX_STEP_PS:g}p",
                  "delete all",
                  f"set xtrtol={LOOSE_TRTOL}",
                  f"stop when v(DONE) > {high:.6g}",
                  "resume",
                  *measures,
                  f"meas tran done_s when v(DONE)={half:.6g} rise=1",
                  *[f"meas tran t{index}_v find v(T{index}) when v(DONE)={READ_SHARE * vdd:.6g} "
                    "rise=1" for index in range(ACTIVE_STAGES)]]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


# =============================================================================
# Runs
# =============================================================================

class Bench:
    def __init__(self, corner: str, folder: Path, vdd: float):
        self.corner = corner
        self.folder = folder
        self.vdd = vdd
        self.cpu_s = 0.0
        self.runs = 0

    def run(self, name: str, delay_ps: float, timed_nodes: int = 0) -> Measures:
        title = f"Pirvel offset bench {name} at {self.corner}, STOP {delay_ps:.3f} ps after START"
        result = convert.run_deck(name, deck(title, delay_ps, timed_nodes), [], self.folder)
        self.cpu_s += result.cpu_s
        self.runs += 1
        print(f"{name}: STOP {delay_ps:9.3f} ps after START, cpu {result.cpu_s:.1f} s, "
              f"exit {result.status}")
        if result.status != 0 or FAILED_RUN.search(result.log):
            raise ValueError(f"ngspice failed on {name}, see {self.folder / (name + '.log')}")
        return parse_printed(result.log)

    def code(self, name: str, delay_ps: float) -> int:
        code = run_code(self.run(name, delay_ps), self.vdd, START_NS * 1e-9)
        print(f"{name}: code {code}")
        return code


def step_run(bench: Bench) -> float:
    nodes = LAST_STAGE + 1
    values = bench.run("step", STEP_LEAD_PS, timed_nodes=nodes)
    found = require(values, [f"{line}{node}_s" for line in "ab" for node in range(1, nodes + 1)])
    start = [found[f"a{node}_s"] for node in range(1, nodes + 1)]
    stop = [found[f"b{node}_s"] for node in range(1, nodes + 1)]
    return vernier_step_ps(start, stop, FIRST_STAGE, LAST_STAGE)


def search(bench: Bench, lsb_ps: float) -> TransitionSearch:
    found = TransitionSearch(RANGE_LOW_LSB * lsb_ps, RANGE_HIGH_LSB * lsb_ps,
                             RESOLUTION_LSB * lsb_ps, WIDENINGS)
    number = 0
    while not found.done:
        number += 1
        delay = found.next_delay()
        found.record(delay, bench.code(f"search_{number}", delay))
    return found


# =============================================================================
# Main
# =============================================================================

def main() -> int:
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            print(f"error: {variable} is not set", file=sys.stderr)
            return 2
    bench = Bench(os.environ.get("SIGNOFF_CORNER", "?"), Path(os.environ["SIGNOFF_DIR"]),
                  float(os.environ["SIGNOFF_VDD"]))

    # The runs go one after another, since sign-off runs a bench a core.
    try:
        lsb = step_run(bench)
        found = search(bench, lsb)
        transition = found.transition_ps()
        low, high = found.bracket_ps()
        offset = offset_code(transition, lsb)
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        print(f"cpu: {bench.runs} runs, {bench.cpu_s:.1f} s")
        return 1

    print(f"cpu: {bench.runs} runs, {bench.cpu_s:.1f} s")
    print(f"step {lsb:.3f} ps from stages {FIRST_STAGE} to {LAST_STAGE}, search range "
          f"{RANGE_LOW_LSB:g} to {RANGE_HIGH_LSB:g} LSB")
    print(f"transition between {low:.3f} and {high:.3f} ps, "
          f"{(high - low) / lsb:.3f} LSB wide, range widened {found.widened} times")
    print(f"lsb_ps = {lsb:.4f}")
    print(f"transition_ps = {transition:.4f}")
    print(f"offset_code = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
