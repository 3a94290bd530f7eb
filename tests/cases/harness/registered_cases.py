#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from harness import case, expect, run_cases  # noqa: E402


@case
def first_passes():
    expect(True)


@case
def second_raises():
    expect({}["absent"] == 0)


@case
def third_still_reports():
    expect(False, ["the third case ran", "and failed on its own"])


sys.exit(run_cases())
