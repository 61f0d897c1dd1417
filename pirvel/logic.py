# =============================================================================
# logic.py  Reading of the control bench's log
# =============================================================================

"""Case and figure reading of the self-checking control bench's log."""

from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Iterable

CASES = ("reset", "ready", "back_to_back", "range", "bubbles", "rearm",
         "power_down", "startup", "reset_release")

CASE_LINE = re.compile(r"^case (\w+) checks=(\d+) failures=(\d+)$")
END_LINE  = re.compile(r"^logic bench end failures=(\d+) unknown_outputs=(\d+)$")


@dataclass(frozen=True)
class LogicFigures:
    failures:        int
    unknown_outputs: int
    checks:          int


def read_logic_log(text: str, cases: Iterable[str] = CASES) -> LogicFigures:
    """Figures of a whole bench log; any case missing or line garbled raises ValueError."""
    expected = list(cases)
    seen: dict[str, tuple[int, int]] = {}
    end = None

    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if re.search(r"\b(FATAL|ERROR)\b", line):
            raise ValueError(f"line {number}: simulator error: {line}")
        if end is not None and line.startswith(("case ", "logic bench end", "FAIL ")):
            raise ValueError(f"line {number}: bench output after its end line")
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise ValueError(f"line {number}: unreadable case line: {line}")
            name, checks, failures = match.group(1), int(match.group(2)), int(match.group(3))
            if name not in expected:
                raise ValueError(f"line {number}: unknown case {name}")
            if name in seen:
                raise ValueError(f"line {number}: case {name} reported twice")
            if checks == 0 or failures > checks:
                raise ValueError(f"line {number}: case {name} has {checks} checks and {failures} failures")
            seen[name] = (checks, failures)
        elif line.startswith("logic bench end"):
            match = END_LINE.match(line)
            if not match:
                raise ValueError(f"line {number}: unreadable end line: {line}")
            end = (int(match.group(1)), int(match.group(2)))

    if end is None:
        raise ValueError("the bench did not reach its end")
    missing = [name for name in expected if name not in seen]
    if missing:
        raise ValueError(f"cases that did not run: {', '.join(missing)}")
    case_failures = sum(failures for _, failures in seen.values())
    if case_failures != end[0]:
        raise ValueError(f"cases count {case_failures} failures, the end line {end[0]}")

    return LogicFigures(failures=end[0], unknown_outputs=end[1],
                        checks=sum(checks for checks, _ in seen.values()))
