#!/usr/bin/env python3
import glob
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "checks"))
from harness import case, expect, run_cases, run_program  # noqa: E402
import picks  # noqa: E402

CASES = Path("tests/cases/synth")
WORK = Path("build/tests/synth")
LIBERTY = CASES / "ivhalf_stand_in.lib"
REPORT = "build/report/comparison.rst"
INCREMENTER = "report/incrementer.v"
COUNTER = "block/counter.v"
NEVER = ("ivhalf__tap_1", "ivhalf__fill_1")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\S+)\s*\($", re.MULTILINE)
RESULT = re.compile(r"^counter: (\d+) clocks, (\d+) errors, (\d+) wraps$")


def synthesize(name, rtl, top, *options):
    """Exit status, output lines and netlist path of one run of the script."""
    out = WORK / f"{name}.v"
    for path in (out, out.with_suffix(".stat")):
        path.unlink(missing_ok=True)
    status, lines = run_program(["yosys", "-Q", "-T", "-q", "-l", WORK / f"{name}.log", "-c", "synth/synth.tcl",
                                 "--", "-rtl", rtl, "-top", top, "-out", out, *options])
    return status, lines, out


def cells(path):
    """Cell name of every instance in a netlist, in order."""
    return [cell for cell, _ in INSTANCE.findall(Path(path).read_text())]


def instance_text(path, cell):
    text = Path(path).read_text()
    return re.findall(rf"^\s*{cell}\s+\S+\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL)


def mapped(name, rtl, top, *options):
    status, lines, out = synthesize(name, rtl, top, *options)
    expect(status == 0 and out.is_file() and out.with_suffix(".stat").is_file(),
           [f"yosys exited {status}"] + lines[-10:])
    return out


@case
def incrementer_chain_of_the_pick():
    pick = picks.read_pick(REPORT)
    out = mapped("incrementer8", INCREMENTER, "ivhalf_incrementer8", "-liberty", LIBERTY)
    found = cells(out)
    expect(sorted(found) == sorted([pick] * 7 + ["ivhalf__inv_1"]), f"cells {found}, pick {pick}")
    inverter = instance_text(out, "ivhalf__inv_1")
    expect(len(inverter) == 1 and re.search(r"\.A\(x\[0\]\)", inverter[0]), inverter)


@case
def counter_chain_of_the_pick():
    pick = picks.read_pick(REPORT)
    out = mapped("counter", COUNTER, "ivhalf_counter", "-liberty", LIBERTY)
    found = cells(out)
    expect(found.count(pick) == 7 and found.count("ivhalf__dfxtp_1") == 8, f"cells {found}, pick {pick}")
    inverters = [text for text in instance_text(out, "ivhalf__inv_1") if re.search(r"\.A\(count\[0\]\)", text)]
    expect(len(inverters) == 1, "no inv_1 on count[0]")


@case
def default_follows_the_report():
    out = mapped("pick_ha18", INCREMENTER, "ivhalf_incrementer8", "-liberty", LIBERTY,
                 "-report", "tests/cases/picks/ha18_pick.rst")
    found = cells(out)
    expect(found.count("ivhalf__ha18_1") == 7 and "ivhalf__ha16_1" not in found, found)


@case
def chain_off_leaves_abc():
    out = mapped("abc", INCREMENTER, "ivhalf_incrementer8", "-liberty", LIBERTY, "-half-adder", "none")
    found = cells(out)
    expect(found and not {"ivhalf__ha16_1", "ivhalf__ha18_1"} & set(found), found)


@case
def no_tap_or_fill():
    outputs = [mapped("never", COUNTER, "ivhalf_counter", "-liberty", LIBERTY)]
    outputs += sorted(glob.glob("build/report/incrementer/*/*.v"))
    expect(len(outputs) == 9, f"{len(outputs)} netlists, expected the counter and eight incrementers")
    for path in outputs:
        found = set(cells(path)) & set(NEVER)
        expect(not found, f"{path} holds {found}")
        expect(cells(path), f"{path} holds no cell")


@case
def constants_and_port_copies():
    out = mapped("ports", CASES / "ports.v", "ports", "-liberty", LIBERTY, "-half-adder", "none")
    text = out.read_text()
    expect("assign" not in text, "the netlist has an assign")
    ties = instance_text(out, "ivhalf__conb_1")
    expect(len(ties) == 2 and any(".LO(low)" in tie for tie in ties) and any(".HI(high)" in tie for tie in ties), ties)
    buffers = instance_text(out, "ivhalf__buf_2")
    expect(len(buffers) == 2 and any(".X(copy)" in buffer for buffer in buffers)
           and any(".X(again)" in buffer for buffer in buffers), buffers)


@case
def missing_liberty_fails():
    status, lines, out = synthesize("no_liberty", INCREMENTER, "ivhalf_incrementer8", "-liberty", CASES / "absent.lib")
    expect(status != 0 and not out.exists() and any("no such file" in line for line in lines), lines)


@case
def liberty_without_the_pick_fails():
    status, lines, out = synthesize("no_pick_cell", INCREMENTER, "ivhalf_incrementer8", "-liberty",
                                    CASES / "no_ha16.lib", "-half-adder", "ivhalf__ha16_1")
    expect(status != 0 and not out.exists() and any("ivhalf__ha16_1" in line for line in lines), lines)


@case
def report_without_a_pick_fails():
    status, lines, out = synthesize("no_pick", INCREMENTER, "ivhalf_incrementer8", "-liberty", LIBERTY,
                                    "-report", "tests/cases/picks/tie.rst")
    expect(status != 0 and not out.exists() and any("no half adder picked" in line for line in lines), lines)


@case
def liberty_without_a_flip_flop_fails():
    text = LIBERTY.read_text()
    start = text.index('    cell ("ivhalf__dfxtp_1")')
    liberty = WORK / "no_ff.lib"
    liberty.write_text(text[:start] + "}\n")
    status, lines, out = synthesize("no_ff", COUNTER, "ivhalf_counter", "-liberty", liberty)
    expect(status != 0 and not out.exists() and any("flip-flops are not supported" in line for line in lines), lines)


def simulate(name, netlist):
    """Counter clocks, errors and wraps of the netlist against the RTL."""
    renamed = WORK / f"{name}_renamed.v"
    renamed.write_text(Path(netlist).read_text().replace("module ivhalf_counter(", "module ivhalf_counter_netlist(", 1))
    models = sorted(glob.glob("build/verilog/ivhalf__*.v"))
    binary = WORK / f"{name}.vvp"
    status, lines = run_program(["iverilog", "-g2012", "-o", binary, CASES / "counter_tb.v", COUNTER, renamed, *models])
    expect(status == 0, ["iverilog failed"] + lines)
    status, lines = run_program(["vvp", "-n", binary])
    results = [match for match in map(RESULT.match, lines) if match]
    expect(status == 0 and len(results) == 1, [f"vvp exited {status}"] + lines[-10:])
    return [int(value) for value in results[0].groups()], lines


@case
def counter_netlist_counts():
    out = mapped("counter_sim", COUNTER, "ivhalf_counter", "-liberty", LIBERTY)
    (clocks, errors, wraps), lines = simulate("counter_sim", out)
    expect(clocks == 299 and errors == 0 and wraps >= 1, lines[-10:])


@case
def counter_netlist_with_swapped_outputs_fails():
    out = mapped("counter_swapped", COUNTER, "ivhalf_counter", "-liberty", LIBERTY)
    text = out.read_text()
    first = re.search(r"\.CO\((\S+?)\),\s*\.S\((\S+?)\)", text)
    expect(first, "no half adder with CO and S")
    swapped = text[:first.start()] + f".CO({first.group(2)}),\n    .S({first.group(1)})" + text[first.end():]
    out.write_text(swapped)
    (clocks, errors, wraps), lines = simulate("counter_swapped", out)
    expect(clocks == 299 and errors > 0, lines[-10:])


if __name__ == "__main__":
    WORK.mkdir(parents=True, exist_ok=True)
    sys.exit(run_cases())
