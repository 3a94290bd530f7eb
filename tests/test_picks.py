#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report, run_program  # noqa: E402

CASES = Path("tests/cases/picks")
WORK = Path("build/tests/picks")
CHECK = "checks/picks.py"
MODULE = "modules/ivhalf_fa38.v"


def expect(name, report_path, verilog_path, passes, needle=None):
    with guarded(name):
        status, lines = run_program([sys.executable, CHECK, report_path, verilog_path, "ivhalf_fa38", "2"])
        if passes:
            good = status == 0 and lines[-1:] and lines[-1].startswith("picks: ivhalf_fa38 holds 2 half adders")
        else:
            good = status == 1 and lines[-1:] and lines[-1].startswith("picks: failed") \
                and (needle is None or any(needle in line for line in lines))
        report(name, bool(good), [f"exit {status}"] + lines)


def main():
    WORK.mkdir(parents=True, exist_ok=True)

    # the module against the study of this build
    expect("fa38_half_adders_are_the_study_pick", "doc/comparison.rst", MODULE, True)

    # picks that agree and disagree, in both orders
    expect("pick_ha16_module_ha16_passes", CASES / "ha16_pick.rst", MODULE, True)
    expect("pick_ha18_module_ha16_fails", CASES / "ha18_pick.rst", MODULE, False,
           "u_ab is ivhalf__ha16_1, not the study's pick ivhalf__ha18_1")
    expect("pick_ha16_module_ha18_fails", CASES / "ha16_pick.rst", CASES / "ha18_module.v", False,
           "u_ab is ivhalf__ha18_1, not the study's pick ivhalf__ha16_1")
    expect("pick_ha16_second_adder_ha18_fails", CASES / "ha16_pick.rst", CASES / "ha16_then_ha18.v", False,
           "u_ci is ivhalf__ha18_1")
    expect("pick_ha16_first_adder_ha18_fails", CASES / "ha16_pick.rst", CASES / "ha18_then_ha16.v", False,
           "u_ab is ivhalf__ha18_1")
    expect("pick_ha16_second_adder_kit_fails", CASES / "ha16_pick.rst", CASES / "kit_second.v", False,
           "u_ci is sky130_fd_sc_hd__ha_1")

    # reports that pick nothing
    expect("report_missing_fails", CASES / "absent.rst", MODULE, False, "no such report")
    expect("report_tie_fails", CASES / "tie.rst", MODULE, False, "ends in a tie")
    expect("report_no_pick_fails", CASES / "no_pick.rst", MODULE, False, "names no smallest rival")
    expect("report_pick_in_other_study_fails", CASES / "pick_in_other_study.rst", MODULE, False,
           "names no smallest rival")
    binary = WORK / "binary.rst"
    binary.write_bytes(bytes(range(256)))
    expect("report_binary_fails", binary, MODULE, False, "unread report")

    # modules that cannot be read
    expect("module_missing_fails", CASES / "ha16_pick.rst", CASES / "absent.v", False, "no such Verilog file")
    expect("module_garbled_fails", CASES / "ha16_pick.rst", CASES / "garbled.v", False, "u_ab")
    expect("module_not_defined_fails", CASES / "ha16_pick.rst", "block/ivhalf_block.v", False,
           "0 definitions of module ivhalf_fa38")
    status, lines = run_program([sys.executable, CHECK, "doc/comparison.rst", MODULE])
    report("picks_usage_fails", status == 2, [f"exit {status}"] + lines)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
