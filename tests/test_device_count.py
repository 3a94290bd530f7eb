#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report, run_program  # noqa: E402

CHECK = "checks/device_count.py"
CASES = Path("tests/cases/device_count")
HA16 = "ivhalf__ha16_1"

def run_check(*arguments):
    return run_program([sys.executable, CHECK, *arguments])


def expect(name, netlist, cell, passes, needle=None, width=None):
    """Run the check on one netlist; needle is text that a line must hold."""
    with guarded(name):
        status, lines = run_check("--netlist", netlist, cell)
        if passes:
            good = status == 0 and f"{cell}: device count pass" in lines
        else:
            good = status == 1 and f"{cell}: device count fail" in lines
        if needle is not None:
            good = good and any(needle in line for line in lines)
        if width is not None:
            good = good and any(re.fullmatch(rf"{cell}: \d+ devices, gate width {width} um", line) for line in lines)
        report(name, good, [f"exit {status}"] + lines)


expect("built ivhalf__ha16_1 has 16 devices and 18 um of gate", f"build/extracted/{HA16}.spice", HA16,
       True, f"{HA16}: 16 devices", "18.000")
expect("15 devices fail", CASES / "ha16_15.spice", HA16, False, "15 devices, 16 expected")
expect("17 devices fail", CASES / "ha16_17.spice", HA16, False, "17 devices, 16 expected")
expect("a thin-oxide nfet fails", CASES / "ha16_thin.spice", HA16, False, "sky130_fd_pr__nfet_01v8")
expect("W on a continuation line is read", CASES / "ha16_continuation.spice", HA16, True,
       f"{HA16}: 16 devices", "18.000")
expect("an unreadable W fails", CASES / "ha16_garbled.spice", HA16, False, "cannot read W=1.5.0")
expect("W in quotes and braces is read", CASES / "ha16_quoted.spice", HA16, True, f"{HA16}: 16 devices", "18.000")
expect("W with a suffix n or u is read", CASES / "ha16_suffix.spice", HA16, True, f"{HA16}: 16 devices", "18.000")

# multiplier
expect("m=2 counts twice", CASES / "ha16_m2.spice", HA16, True, f"{HA16}: 16 devices", "18.000")
expect("m=0 is refused", CASES / "ha16_m0.spice", HA16, False, "cannot read m=0 of X3")
expect("m=1.5 is refused", CASES / "ha16_m_fraction.spice", HA16, False, "cannot read m=1.5 of X3")
expect("nf=2 counts once and keeps W", CASES / "ha16_nf2.spice", HA16, True, f"{HA16}: 16 devices", "18.000")

# widths read as um lie from 0.1 to 100
expect("W of 0.15 um passes", CASES / "ha16_width_0.15.spice", HA16, True, f"{HA16}: 16 devices", "17.400")
expect("W of 0.1 um passes", CASES / "ha16_width_0.1.spice", HA16, True, f"{HA16}: 16 devices", "17.350")
expect("W of 0.0999 um fails", CASES / "ha16_width_0.0999.spice", HA16, False, "W=0.0999 of X0 is no width in um")
expect("W of 100 um passes", CASES / "ha16_width_100.spice", HA16, True, f"{HA16}: 16 devices", "117.250")
expect("W of 100.001 um fails", CASES / "ha16_width_100.001.spice", HA16, False,
       "W=100.001 of X0 is no width in um")
expect("a netlist without .ends fails", CASES / "ha16_truncated.spice", HA16, False, "has no .ends")
expect("a missing netlist fails", CASES / "absent.spice", HA16, False, "not found")
expect("ivhalf__ha18_1 expects 18", CASES / "ha18_16.spice", "ivhalf__ha18_1", False, "16 devices, 18 expected")
expect("the wrong cell's netlist fails", CASES / "ha18_16.spice", HA16, False, f"has no .subckt {HA16}")

# every adder cell and module as built
for cell, count, width in (("ivhalf__ha18_1", 18, "20.250"), ("ivhalf__haxs_1", 18, "20.250"),
                           ("ivhalf__or2_1", 6, "6.750"), ("ivhalf__fa28_1", 28, "31.500"),
                           ("ivhalf_fa38", 38, "42.750")):
    expect(f"built {cell} has {count} devices and {width} um of gate", f"build/extracted/{{cell}}.spice", cell,
           True, f"{cell}: {count} devices", width)


# the flip-flop, built and one device either side of its count
DFF = "ivhalf__dfxtp_1"
expect("built ivhalf__dfxtp_1 has 24 devices and 21.360 um of gate", f"build/extracted/{DFF}.spice", DFF,
       True, f"{DFF}: 24 devices", "21.360")
expect("23 devices of ivhalf__dfxtp_1 fail", CASES / "dfxtp_23.spice", DFF, False, "23 devices, 24 expected")
expect("25 devices of ivhalf__dfxtp_1 fail", CASES / "dfxtp_25.spice", DFF, False, "25 devices, 24 expected")


def expect_module(name, module_file, passes, needle):
    with guarded(name):
        status, lines = run_check("--module-file", module_file, "ivhalf_fa38")
        verdict = "pass" if passes else "fail"
        good = status == (0 if passes else 1) and f"ivhalf_fa38: device count {verdict}" in lines \
            and any(needle in line for line in lines)
        report(name, good, [f"exit {status}"] + lines)


expect_module("a module with an ha18_1 in place of an ha16_1 counts 40", CASES / "fa38_ha18.v", False,
              "40 devices, 38 expected")
expect_module("a module cell with no netlist fails", CASES / "fa38_absent_cell.v", False,
              "u_carry (ivhalf__or3_1): error: netlist build/extracted/ivhalf__or3_1.spice not found")
expect_module("a module connected by position fails", CASES / "fa38_positional.v", False,
              "not by name")
expect_module("a missing module file fails", CASES / "absent.v", False, "no such Verilog file")

with guarded("a cell outside the table is refused"):
    status, lines = run_check("--netlist", CASES / "ha16_15.spice", "ivhalf__inv_1")
    report("a cell outside the table is refused", status == 2, [f"exit {status}"] + lines)

sys.exit(1 if failures else 0)
