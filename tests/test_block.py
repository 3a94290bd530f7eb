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
VECTORS = 256 + 16 * 16
RESULT = re.compile(r"^block: (\d+) vectors, (\d+) errors$")


def simulate(name, netlist):
    """Compile the bench with a block netlist and the cells' models; return (vectors, errors, log)."""
    models = sorted(glob.glob("build/verilog/ivhalf__*.v"))
    binary = WORK / f"{name}.vvp"
    status, log = run_program(["iverilog", "-g2012", "-o", binary, BENCH, netlist, *models], timeout=120)
    if status != 0:
        return None, None, ["iverilog failed"] + log
    status, log = run_program(["vvp", "-n", binary], timeout=300)
    results = [RESULT.match(line) for line in log]
    results = [match for match in results if match]
    if status != 0 or len(results) != 1:
        return None, None, [f"vvp exited {status} with {len(results)} result lines"] + log[-10:]
    return int(results[0].group(1)), int(results[0].group(2)), log


def expect_function(name, netlist, correct):
    with guarded(name):
        vectors, errors, log = simulate(name, netlist)
        if vectors is None:
            report(name, False, log)
        elif correct:
            report(name, vectors == VECTORS and errors == 0, log[-10:])
        else:
            report(name, vectors == VECTORS and errors > 0, log[-10:])


def mutated(source, target, old, new):
    text = Path(source).read_text()
    if old not in text:
        return None
    Path(target).write_text(text.replace(old, new, 1))
    return target


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    expect_function("block_source_increments_and_compares", "block/ivhalf_block.v", True)
    expect_function("block_routed_increments_and_compares", "build/block/final.v", True)

    # the bench must see a wrong carry and a wrong equality
    cases = [
        ("block_carry_skipped_fails", ".B(carry[3])", ".B(carry[2])"),
        ("block_equality_bit_dropped_fails", ".B(same[3])", ".B(same[2])"),
    ]
    for name, old, new in cases:
        with guarded(name):
            target = mutated("block/ivhalf_block.v", WORK / f"{name}.v", old, new)
            if target is None:
                report(name, False, [f"block/ivhalf_block.v has no {old}"])
                continue
            expect_function(name, target, False)

    with guarded("block_missing_netlist_fails"):
        vectors, errors, log = simulate("block_missing_netlist", WORK / "absent.v")
        report("block_missing_netlist_fails", vectors is None, log)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
