#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from harness import failures, guarded, report  # noqa: E402


def broken_check():
    raise RuntimeError("the check under test broke")


with guarded("first_passes"):
    report("first_passes", True)
with guarded("second_raises"):
    report("second_raises", broken_check() == 0)
with guarded("third_still_reports"):
    report("third_still_reports", True)
sys.exit(1 if failures else 0)
