#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report, run_program  # noqa: E402

CASES = Path("tests/cases/harness")


def expect_outcomes(name, program, wanted, needle):
    """The program's case lines must be exactly wanted, in order, and its detail must hold needle."""
    with guarded(name):
        status, lines = run_program([sys.executable, CASES / program])
        outcomes = [line for line in lines if line.startswith(("PASS: ", "FAIL: "))]
        detail = [line for line in lines if line.startswith("    ")]
        good = status == 1 and outcomes == wanted and any(needle in line for line in detail)
        report(name, good, [f"exit {status}"] + lines)


expect_outcomes("harness_inline_case_after_a_raise_still_reports", "inline_cases.py",
                ["PASS: first_passes", "FAIL: second_raises", "PASS: third_still_reports"],
                "RuntimeError: the check under test broke")
expect_outcomes("harness_registered_case_after_a_raise_still_reports", "registered_cases.py",
                ["PASS: first_passes", "FAIL: second_raises", "FAIL: third_still_reports"],
                "KeyError: 'absent'")
expect_outcomes("harness_failure_text_keeps_its_lines_indented", "registered_cases.py",
                ["PASS: first_passes", "FAIL: second_raises", "FAIL: third_still_reports"],
                "    and failed on its own")

sys.exit(1 if failures else 0)
