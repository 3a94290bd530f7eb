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
COMPRESSOR = "modules/ivhalf_cmp42.v"


def expect(name, report_path, verilog_path, passes, needle=None, module="ivhalf_fa38", kind="half"):
    with guarded(name):
        status, lines = run_program([sys.executable, CHECK, report_path, verilog_path, module, "2", kind])
        if passes:
            good = status == 0 and lines[-1:] and lines[-1].startswith(f"picks: {module} holds 2 {kind} adders")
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
    status, lines = run_program([sys.executable, CHECK, "doc/comparison.rst", MODULE, "ivhalf_fa38", "2", "third"])
    report("picks_unknown_kind_fails", status == 2, [f"exit {status}"] + lines)

    # the compressor against the full-adder study of this build
    def compressor(name, report_path, verilog_path, passes, needle=None):
        expect(name, report_path, verilog_path, passes, needle, "ivhalf_cmp42", "full")

    compressor("cmp42_full_adders_are_the_study_pick", "doc/comparison.rst", COMPRESSOR, True)

    # a copy of the compressor on the other full adder
    name = "cmp42_on_fa38_fails"
    with guarded(name):
        text = Path(COMPRESSOR).read_text()
        copy = text.replace("ivhalf__fa28_1 u_", "ivhalf_fa38 u_").replace(".VNB(VGND), .VPB(VPWR), ", "")
        if copy.count("ivhalf_fa38 u_") != 2:
            report(name, False, [f"{COMPRESSOR} does not hold two instances of ivhalf__fa28_1"])
        else:
            target = WORK / "ivhalf_cmp42_on_fa38.v"
            target.write_text(copy)
            compressor(name, "doc/comparison.rst", target, False, "u_second is ivhalf_fa38, not the study's pick")

    # full-adder picks that agree and disagree, in both orders
    compressor("pick_fa28_module_fa28_passes", CASES / "fa28_pick.rst", COMPRESSOR, True)
    compressor("pick_fa38_module_fa28_fails", CASES / "fa38_pick.rst", COMPRESSOR, False,
               "u_first is ivhalf__fa28_1, not the study's pick ivhalf_fa38")
    compressor("pick_fa28_second_adder_fa38_fails", CASES / "fa28_pick.rst", CASES / "cmp42_fa28_then_fa38.v", False,
               "u_second is ivhalf_fa38")
    compressor("pick_fa28_first_adder_fa38_fails", CASES / "fa28_pick.rst", CASES / "cmp42_fa38_then_fa28.v", False,
               "u_first is ivhalf_fa38")
    compressor("pick_fa38_first_adder_fa38_fails", CASES / "fa38_pick.rst", CASES / "cmp42_fa38_then_fa28.v", False,
               "u_second is ivhalf__fa28_1")
    compressor("pick_fa28_second_adder_kit_fails", CASES / "fa28_pick.rst", CASES / "cmp42_kit_second.v", False,
               "u_second is sky130_fd_sc_hd__fa_1")
    compressor("pick_fa28_one_full_adder_fails", CASES / "fa28_pick.rst", CASES / "cmp42_one_adder.v", False,
               "ivhalf_cmp42 holds 1 full adders, not 2")

    # the full-adder study must name the pick, and the half-adder study does not count
    compressor("full_adder_tie_fails", CASES / "full_adder_tie.rst", COMPRESSOR, False, "ends in a tie")
    compressor("full_adder_study_missing_fails", CASES / "ha16_pick.rst", COMPRESSOR, False,
               "no section 'Full-adder comparison'")
    expect("half_adder_study_reads_past_full_adders", CASES / "fa28_pick.rst", MODULE, True)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
