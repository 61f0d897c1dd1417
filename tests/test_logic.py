# =============================================================================
# test_logic.py  Reading of the control bench's log
# =============================================================================

from pathlib import Path

import pytest

from pirvel.logic import CASES, read_logic_log

CASES_DIR = Path(__file__).resolve().parent / "cases"


def log(name: str) -> str:
    return (CASES_DIR / name).read_text()


def test_clean_log():
    figures = read_logic_log(log("logic_clean.log"))
    assert figures.failures == 0
    assert figures.unknown_outputs == 0
    assert figures.checks == 2 + 29 + 80 + 69 + 68 + 37 + 84 + 48 + 104


def test_log_with_failures():
    figures = read_logic_log(log("logic_failures.log"))
    assert figures.failures == 37
    assert figures.unknown_outputs == 0


def test_unknown_outputs_are_read():
    text = log("logic_clean.log").replace("unknown_outputs=0", "unknown_outputs=3")
    assert read_logic_log(text).unknown_outputs == 3


def test_truncated_log_fails():
    with pytest.raises(ValueError, match="end"):
        read_logic_log(log("logic_truncated.log"))


def test_garbled_case_line_fails():
    with pytest.raises(ValueError, match="unreadable"):
        read_logic_log(log("logic_garbled.log"))


def test_missing_case_fails():
    text = "\n".join(line for line in log("logic_clean.log").splitlines()
                     if not line.startswith("case rearm"))
    with pytest.raises(ValueError, match="rearm"):
        read_logic_log(text)


def test_end_count_must_match_cases():
    text = log("logic_clean.log").replace("end failures=0", "end failures=2")
    with pytest.raises(ValueError, match="failures"):
        read_logic_log(text)


def test_fatal_line_fails():
    text = log("logic_clean.log") + "FATAL: model/pirvel_afe_model.sv:115: cannot open\n"
    with pytest.raises(ValueError, match="simulator error"):
        read_logic_log(text)


def test_every_case_is_expected():
    assert len(CASES) == 9
