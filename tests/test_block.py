#!/usr/bin/env python3
import glob
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report, run_program  # noqa: E402

WORK = Path("build/tests/block")
BENCH = "tests/cases/block/block_tb.v"
MODULES = ["modules/ivhalf_fa38.v", "modules/ivhalf_cmp42.v"]
COUNTER = "block/counter.v"
VECTORS = 256 + 16 * 16 * 2 + 2 + 2000
RESULT = re.compile(r"^block: (\d+) vectors, (\d+) errors$")
FULL_ADDER_BENCH = "tests/cases/block/fa38_tb.v"
FULL_ADDER_RESULT = re.compile(r"^fa38: (\d+) vectors, (\d+) errors$")
COMPRESSOR_BENCH = "tests/cases/block/cmp42_tb.v"
COMPRESSOR_RESULT = re.compile(r"^cmp42: (\d+) vectors, (\d+) errors$")
COUNTER_BENCH = "tests/cases/block/counter_tb.v"
COUNTER_RESULT = re.compile(r"^counter: (\d+) clocks, (\d+) errors, (\d+) wraps, (\d+) held, (\d+) cleared$")
COUNTER_CLOCKS = 300


def simulate(name, sources, bench=BENCH, result=RESULT):
    """Compile the bench with the sources and the cells' models; return (vectors, errors, log)."""
    models = sorted(glob.glob("build/verilog/ivhalf__*.v"))
    binary = WORK / f"{name}.vvp"
    status, log = run_program(["iverilog", "-g2012", "-o", binary, bench, *sources, *models], timeout=120)
    if status != 0:
        return None, None, ["iverilog failed"] + log
    status, log = run_program(["vvp", "-n", binary], timeout=300)
    results = [result.match(line) for line in log]
    results = [match for match in results if match]
    if status != 0 or len(results) != 1:
        return None, None, [f"vvp exited {status} with {len(results)} result lines"] + log[-10:]
    return int(results[0].group(1)), int(results[0].group(2)), log


def expect_function(name, sources, correct, bench=BENCH, result=RESULT, count=VECTORS):
    with guarded(name):
        vectors, errors, log = simulate(name, sources, bench, result)
        if vectors is None:
            report(name, False, log)
        elif correct:
            report(name, vectors == count and errors == 0, log[-10:])
        else:
            report(name, vectors == count and errors > 0, log[-10:])


def expect_counter(name, sources, correct):
    """The counter bench must see 300 clocks with a wrap, an enable low and a clear."""
    with guarded(name):
        vectors, errors, log = simulate(name, sources, COUNTER_BENCH, COUNTER_RESULT)
        if vectors is None:
            report(name, False, log)
            return
        line = next(match for match in map(COUNTER_RESULT.match, log) if match)
        wraps, held, cleared = (int(value) for value in line.groups()[2:])
        exercised = vectors == COUNTER_CLOCKS and wraps >= 1 and held >= 1 and cleared >= 1
        report(name, exercised and (errors == 0) == correct, log[-10:])


def mutated(source, target, old, new):
    text = Path(source).read_text()
    if old not in text:
        return None
    Path(target).write_text(text.replace(old, new, 1))
    return target


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    expect_function("fa38_adds_every_vector", MODULES[:1], True, FULL_ADDER_BENCH, FULL_ADDER_RESULT, 8)
    expect_function("cmp42_compresses_every_vector", MODULES[1:], True, COMPRESSOR_BENCH, COMPRESSOR_RESULT, 32)
    expect_function("block_source_increments_adds_and_compares", ["block/ivhalf_block.v", *MODULES, COUNTER], True)
    expect_function("block_routed_increments_adds_and_compares", ["build/block/final.v"], True)
    expect_counter("counter_source_counts", ["block/ivhalf_block.v", *MODULES, COUNTER], True)
    expect_counter("counter_routed_counts", ["build/block/final.v"], True)

    # the counter bench must see an enable that is ignored and a clear that loses to enable
    cases = [
        ("counter_enable_ignored_fails", "else if (enable)", "else if (1'b1)"),
        ("counter_clear_after_enable_fails", "if (clear)\n            count <= 8'd0;\n        else if (enable)\n            count <= count + 1;",
         "if (enable)\n            count <= count + 1;\n        else if (clear)\n            count <= 8'd0;"),
    ]
    for name, old, new in cases:
        with guarded(name):
            target = mutated(COUNTER, WORK / f"{name}.v", old, new)
            if target is None:
                report(name, False, [f"{COUNTER} has no {old!r}"])
                continue
            expect_counter(name, ["block/ivhalf_block.v", *MODULES, target], False)

    # the benches must see a wrong carry, a wrong equality and a wrong sum
    cases = [
        ("block_carry_skipped_fails", ".B(carry[3])", ".B(carry[2])"),
        ("block_equality_bit_dropped_fails", ".B(same[3])", ".B(same[2])"),
        ("block_adder_carry_skipped_fails", ".CI(ripple[1])", ".CI(ripple[0])"),
        ("block_column_carry_unchained_fails", ".CI(column_co[1])", ".CI(low)"),
        ("block_column_top_carry_dropped_fails", ".B(column_co[3])", ".B(low)"),
        ("block_column_finish_carry_skipped_fails", ".CI(finish_carry[2])", ".CI(finish_carry[1])"),
    ]
    for name, old, new in cases:
        with guarded(name):
            target = mutated("block/ivhalf_block.v", WORK / f"{name}.v", old, new)
            if target is None:
                report(name, False, [f"block/ivhalf_block.v has no {old}"])
                continue
            expect_function(name, [target, *MODULES, COUNTER], False)
    name = "fa38_second_carry_dropped_fails"
    with guarded(name):
        target = mutated(MODULES[0], WORK / f"{name}.v", ".B(carry_ci)", ".B(carry_ab)")
        if target is None:
            report(name, False, [f"{MODULES[0]} has no .B(carry_ci)"])
        else:
            expect_function(name, [target], False, FULL_ADDER_BENCH, FULL_ADDER_RESULT, 8)

    # C and CO swapped keep every sum, but CO then waits for CI
    name = "cmp42_carries_swapped_fails"
    with guarded(name):
        swapped = WORK / f"{name}.v"
        text = Path(MODULES[1]).read_text()
        if ".CO(CO)" not in text or ".CO(C)" not in text:
            report(name, False, [f"{MODULES[1]} has no .CO(CO) and .CO(C)"])
        else:
            swapped.write_text(text.replace(".CO(CO)", ".CO(@)").replace(".CO(C)", ".CO(CO)").replace(".CO(@)", ".CO(C)"))
            expect_function(name, [swapped], False, COMPRESSOR_BENCH, COMPRESSOR_RESULT, 32)

    with guarded("block_missing_netlist_fails"):
        vectors, errors, log = simulate("block_missing_netlist", [WORK / "absent.v"])
        report("block_missing_netlist_fails", vectors is None, log)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
