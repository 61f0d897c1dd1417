#!/usr/bin/env python3
# =============================================================================
# logic.py  Control bench around the model in Icarus
# =============================================================================

"""Logic bench: pirvel_ctrl around the real-number model, self-checking."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirvel.logic import read_logic_log  # noqa: E402

SOURCES   = ("rtl/pirvel_ctrl.sv", "model/pirvel_afe_model.sv", "tb/pirvel_logic_tb.sv")
TOP       = "pirvel_logic_tb"
PARAMS    = "tests/cases/model_typical.params"
TIMEOUT_S = 300


def run(command: list[str], log: Path) -> str:
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        sys.stderr.write(text)
        raise RuntimeError(f"{command[0]} exited with {result.returncode}")
    return text


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pirvel_logic_tb.vvp"

    try:
        run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *SOURCES],
            folder / "compile.log")
        text = run(["vvp", "-n", str(image), f"+params={ROOT / PARAMS}"], folder / "simulate.log")
        figures = read_logic_log(text)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures        = {figures.failures}")
    print(f"unknown_outputs = {figures.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
