#!/usr/bin/env python3
# =============================================================================
# jitter.py  Jitter bench: stage noise over the drawn line's step
# =============================================================================

"""Jitter bench: .noise of the stage inverters, step of the extracted line."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from jitter_post import (  # noqa: E402
    conversion_jitter,
    line_step,
    print_figures,
    series_resistors,
)
from pirvel.measure import parse_printed, require  # noqa: E402

STAGES = 64


# =============================================================================
# Decks
# =============================================================================

def resistor_holds(resistors) -> list[str]:
    # The freeze fixture holds the second inverter's own output as well as Y.
    cards = [f"Vholdr{index} xnoise1.{resistor.inner} 0 dc 0"
             for index, resistor in enumerate(resistors)]
    return ["* Holds behind the start stage's series resistors"] + cards if cards else []


def noise_deck(header: Path, netlist: Path, resistors=()) -> str:
    # The noise fixtures and the slope chain are leaves with the drawn line's
    # wire loads, since a 1 ps step over the whole extracted line costs too much.
    body = (ROOT / "benches" / "jitter.sp").read_text()
    return "\n".join(["Pirvel jitter noise run", f".include {header}", f".include {netlist}",
                      convert.kit_cells(netlist).rstrip(), *resistor_holds(resistors), body])


def line_deck(header: Path, netlist: Path) -> str:
    thermo = " ".join(f"T{index}" for index in range(STAGES))
    loads = [f"Xload{index} tl{index} T{index} vdd vss sg13g2_inv_1" for index in range(8)]
    return "\n".join([
        "Pirvel jitter line step run",
        f".include {header}",
        f".include {netlist}",
        convert.kit_cells(netlist).rstrip(),
        "Vdd    vdd  0    {vdd}",
        "Rvvdd  vdd  vl   1",
        "Lvvdd  vl   vvdd 1n",
        "Vss    vss  0    0",
        "* START leads STOP by 300 ps, so pairs 2 to 5 switch with their footers on.",
        "Vstart start 0 pwl 0 0 100p 0 130p {vdd}",
        "Vstop  stop  0 pwl 0 0 400p 0 430p {vdd}",
        "Xbufa  sa start vdd vss sg13g2_buf_1",
        "Xbufb  sb stop  vdd vss sg13g2_buf_1",
        f"Xline sa sb {thermo} DONE vss vvdd vss pv_line",
        *loads,
        ".option method=gear reltol=1e-4 trtol=1 klu",
        ".save v(vvdd) v(xline.a2) v(xline.a6) v(xline.b2) v(xline.b6)",
        ".control",
        "tran 20p 1.6n",
        "let half = v(vvdd)[0] / 2",
        "meas tran a2_s when v(xline.a2)=$&half rise=1",
        "meas tran a6_s when v(xline.a6)=$&half rise=1",
        "meas tran b2_s when v(xline.b2)=$&half rise=1",
        "meas tran b6_s when v(xline.b6)=$&half rise=1",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def run(name: str, text: str, folder: Path) -> str:
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise ValueError(f"ngspice exited {status} on {path.name}, see {log}")
    return text


# =============================================================================
# Main
# =============================================================================

def main() -> int:
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(variable):
            print(f"error: {variable} is not set", file=sys.stderr)
            return 2
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        resistors = series_resistors(netlist.read_text())
        line_text = run("line", line_deck(header, netlist), folder)
        lsb_ps = line_step(line_text)
        summary = folder / "noise_summary.txt"
        summary.unlink(missing_ok=True)
        noise_text = run("noise", noise_deck(header, netlist, resistors), folder)
        chain_lsb = require(parse_printed(noise_text), ["jitter_lsb_ps"])["jitter_lsb_ps"]
        summary_text = summary.read_text() if summary.is_file() else ""
        result = conversion_jitter(noise_text, os.environ["SIGNOFF_TEMP"], lsb_ps=lsb_ps,
                                   resistors=resistors, summary=summary_text)
    except ValueError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print_figures(result, chain_lsb)
    return 0


if __name__ == "__main__":
    sys.exit(main())
