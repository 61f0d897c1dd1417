#!/usr/bin/env python3
# =============================================================================
# flow.py  Stock OpenROAD flow of pirvel_ctrl, routed and timed
# =============================================================================

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "constraint.sdc"
SLACK    = ROOT / "flow" / "slack.tcl"
TOP      = "pirvel_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT  = "base"
THREADS  = 2

LIBERTY  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS  = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# A slack this large means that no path was timed at all.
SLACK_LIMIT_NS = 1.0e3

# CTS leaves dummy loads on the tree with their outputs open, so their drivers
# have no net to annotate.
DANGLING_DRIVER = re.compile(r"clkload\d+/\w+")


class FlowError(Exception):
    """A missing report, an unread line or a failed tool."""


# =============================================================================
# Detailed-route report
# =============================================================================

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES   = re.compile(r"\tsrcs:( \S+)*\s*")
BOX       = re.compile(r"\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+\s*")
LOGGED    = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
COMPLETE  = "[INFO DRT-0198] Complete detail routing."


def route_violations(report: str, log: str) -> int:
    """Violations in the final route, counted in the report and checked against the log."""
    count = 0
    open_entry = False
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.fullmatch(line):
            if open_entry:
                raise FlowError(f"route report line {number}: violation without a box")
            count += 1
            open_entry = True
        elif SOURCES.fullmatch(line):
            if not open_entry:
                raise FlowError(f"route report line {number}: sources outside a violation")
        elif BOX.fullmatch(line):
            if not open_entry:
                raise FlowError(f"route report line {number}: box outside a violation")
            open_entry = False
        else:
            raise FlowError(f"route report line {number}: unread line {line!r}")
    if open_entry:
        raise FlowError("route report ends inside a violation")

    # The router writes an empty report for a clean route, so the count from
    # its log must agree before an empty file is taken as zero.
    end = log.rfind(COMPLETE)
    if end < 0:
        raise FlowError("route log does not show detailed routing complete")
    logged = LOGGED.findall(log[:end])
    if not logged:
        raise FlowError("route log holds no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"route log counts {logged[-1]} violations, report {count}")
    return count


# =============================================================================
# OpenSTA log
# =============================================================================

FIGURE      = re.compile(r"(setup|hold)_slack_ns\s*=\s*(\S+)")
UNANNOTATED = re.compile(r"Found (\d+) unannotated drivers\.")
PARTIAL     = re.compile(r"Found (\d+) partially unannotated drivers\.")
PROBLEM     = re.compile(r"^(Warning|Error)\b", re.MULTILINE)


def corner_slack(text: str) -> float:
    """Worst of setup and hold slack in one corner's OpenSTA log, in ns."""
    problem = PROBLEM.search(text)
    if problem:
        line = text[problem.start():].splitlines()[0]
        raise FlowError(f"OpenSTA: {line}")

    lines = text.splitlines()
    unannotated = [(i, UNANNOTATED.fullmatch(line.strip())) for i, line in enumerate(lines)]
    unannotated = [(i, match) for i, match in unannotated if match]
    partial = [PARTIAL.fullmatch(line.strip()) for line in lines]
    partial = [match for match in partial if match]
    if len(unannotated) != 1 or len(partial) != 1:
        raise FlowError("OpenSTA log lacks one parasitic annotation summary")
    if int(partial[0].group(1)) != 0:
        raise FlowError(f"{partial[0].group(1)} drivers are partly without parasitics")
    start, match = unannotated[0]
    drivers = [line.strip() for line in lines[start + 1:start + 1 + int(match.group(1))]]
    for driver in drivers:
        if not DANGLING_DRIVER.fullmatch(driver):
            raise FlowError(f"driver {driver!r} has no parasitics")

    slack = {}
    for line in lines:
        found = FIGURE.fullmatch(line.strip())
        if not found:
            continue
        kind, value = found.groups()
        if kind in slack:
            raise FlowError(f"OpenSTA log gives {kind} slack twice")
        try:
            slack[kind] = float(value)
        except ValueError:
            raise FlowError(f"unread {kind} slack {value!r}") from None
        if not math.isfinite(slack[kind]) or abs(slack[kind]) >= SLACK_LIMIT_NS:
            raise FlowError(f"{kind} slack {value} means no timed path")
    if set(slack) != {"setup", "hold"}:
        raise FlowError("OpenSTA log lacks setup or hold slack")
    return min(slack.values())


def slack_figures(logs: dict[str, str]) -> dict[str, float]:
    """Figure of each corner from its own OpenSTA log."""
    if set(logs) != set(CORNERS):
        raise FlowError(f"OpenSTA logs for {sorted(logs)}, expected {sorted(CORNERS)}")
    return {corner: corner_slack(text) for corner, text in logs.items()}


# =============================================================================
# Tool runs
# =============================================================================

def run(command: list[str], log: Path, env: dict[str, str]) -> None:
    with log.open("w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=env, cwd=log.parent).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n" + "\n".join(tail))


def require(path: Path, may_be_empty: bool = False) -> Path:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    if not may_be_empty and path.stat().st_size == 0:
        raise FlowError(f"empty {path}")
    return path


def setting(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def main() -> int:
    try:
        flow_home = setting("FLOW_HOME")
        liberty = setting("PDK_ROOT") / LIBERTY

        # Work folder
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
        else:
            work = ROOT / "build" / "flow"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # Stock flow
        env = dict(os.environ, NUM_CORES=str(THREADS))
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"],
            work / "make.log", env)

        tail = Path(PLATFORM) / TOP / VARIANT
        results = work / "results" / tail
        reports = work / "reports" / tail
        logs = work / "logs" / tail

        violations = route_violations(require(reports / "5_route_drc.rpt", may_be_empty=True).read_text(),
                                      require(logs / "5_2_route.log").read_text())

        # One corner loaded at a time
        sta_logs = {}
        for corner, library in CORNERS.items():
            sta_env = dict(env,
                           FLOW_LIBERTY=str(require(liberty / library)),
                           FLOW_NETLIST=str(require(results / "6_final.v")),
                           FLOW_SPEF=str(require(results / "6_final.spef")),
                           FLOW_SDC=str(require(SDC)),
                           FLOW_TOP=TOP)
            log = work / f"sta_{corner}.log"
            run(["sta", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(SLACK)],
                log, sta_env)
            sta_logs[corner] = log.read_text()
        slack = slack_figures(sta_logs)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
