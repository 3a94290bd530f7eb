#!/usr/bin/env python3
import os
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report, run_program  # noqa: E402

CONFIG = Path(sys.argv[1] if len(sys.argv) > 1 else "signoff/ivhalf.toml")
WORK = Path("build/ha16")
CELL = "ivhalf__ha16_1"
NETLIST = Path(f"build/xschem/{CELL}.spice")
VIEWS = [NETLIST, Path(f"build/mag/{CELL}.mag"), Path(f"build/gds/{CELL}.gds"), Path(f"build/lef/{CELL}.lef")]
# folders that only characterisation, extraction and the block write
FORBIDDEN = ["build/lib", "build/verilog", "build/extracted", "build/char", "build/block"]

def run(command, folder, timeout=300):
    start = time.monotonic()
    try:
        result = subprocess.run(command, shell=True, cwd=folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        return None, [f"'{command}' timed out after {timeout} s"], timeout
    lines = (result.stdout + result.stderr).splitlines()[-20:]
    return result.returncode, lines, time.monotonic() - start


def faults():
    try:
        with open(CONFIG, "rb") as handle:
            entries = tomllib.load(handle).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        return None, f"cannot read {CONFIG}: {error}"
    return {entry.get("name"): entry for entry in entries}, None


def copy_project():
    WORK.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="faults-", dir=WORK))
    shutil.copytree(ROOT, folder / "main", symlinks=True,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    return folder / "main"


def devices(text):
    """Map device name to (drain, gate, source) for the transistor lines of a netlist."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("XM") and len(tokens) >= 6:
            found[tokens[0]] = tuple(tokens[1:4])
    return found


def nor_gates(text):
    """Gate nets of the transistors on CO and on the NOR's pull-up node P2."""
    return sorted({gate for drain, gate, source in devices(text).values()
                   if {"CO", "P2"} & {drain, source}})


def subckt_line(text):
    lines = [line for line in text.splitlines() if line.split()[:2] == [".subckt", CELL]]
    return lines[0].split() if len(lines) == 1 else None


def check_swap(entry, folder, clean):
    name = "ha16_swap_s_co"
    status, lines, seconds = run(entry["build"], folder)
    print(f"{name}: build took {seconds:.1f} s")
    report(f"{name}: build exits 0", status == 0, [f"exit {status}"] + lines)
    if not (folder / NETLIST).is_file():
        report(f"{name}: netlist present", False, [f"{NETLIST} is gone"])
        return
    swapped = (folder / NETLIST).read_text()
    before, after = subckt_line(clean), subckt_line(swapped)
    expected = None
    if before:
        expected = [{"S": "CO", "CO": "S"}.get(token, token) for token in before]
    report(f"{name}: S and CO swapped on the .subckt line", expected is not None and after == expected,
           [f"clean:   {before}", f"built:   {after}"])
    rest_clean = [line for line in clean.splitlines() if not line.startswith(".subckt")]
    rest_swapped = [line for line in swapped.splitlines() if not line.startswith(".subckt")]
    report(f"{name}: every other netlist line unchanged", rest_clean == rest_swapped)


def check_cut(entry, folder, clean):
    name = "ha16_cut_a_bar"
    status, lines, _ = run(f"patch -p1 --batch -i {shlex.quote(str(ROOT / entry['patch']))}", folder)
    report(f"{name}: patch applies", status == 0, [f"exit {status}"] + lines)
    before = {view: (folder / view).read_bytes() for view in VIEWS[1:]}
    stamps = {view: (folder / view).stat().st_mtime_ns for view in VIEWS[1:]}
    status, lines, seconds = run(entry["build"], folder)
    print(f"{name}: build took {seconds:.1f} s")
    report(f"{name}: build exits 0", status == 0, [f"exit {status}"] + lines)
    missing = [str(view) for view in VIEWS if not (folder / view).is_file()]
    report(f"{name}: netlist, layout, GDS and LEF present", not missing, [f"missing {missing}"])
    if missing:
        return

    patched = (folder / NETLIST).read_text()
    report(f"{name}: clean NOR gates are A_N and B_N", nor_gates(clean) == ["A_N", "B_N"],
           [f"gates {nor_gates(clean)}"])
    report(f"{name}: CO tied to B_N in the patched netlist", nor_gates(patched) == ["B_N"],
           [f"gates {nor_gates(patched)}"])
    changed = sorted(device for device, terminals in devices(patched).items()
                     if devices(clean).get(device) != terminals)
    report(f"{name}: only the A_N pair of the NOR changed", changed == ["XMN6", "XMP6"], [f"changed {changed}"])
    # the LEF hides every layer, so only its time stamp tells that it was written again
    unchanged = [str(view) for view in VIEWS[1:3] if (folder / view).read_bytes() == before[view]]
    report(f"{name}: layout and GDS changed", not unchanged, [f"unchanged {unchanged}"])
    stale = [str(view) for view in VIEWS[1:] if (folder / view).stat().st_mtime_ns == stamps[view]]
    report(f"{name}: layout, GDS and LEF written again", not stale, [f"not written {stale}"])
    written = [path for path in FORBIDDEN if (folder / path).exists()]
    report(f"{name}: neither characterised nor routed", not written, [f"written {written}"])


def main():
    entries, error = faults()
    if error:
        report("fault entries read", False, [error])
        return 1
    wanted = {"ha16_cut_a_bar": ("patch", "build"), "ha16_swap_s_co": ("build",)}
    for fault, keys in wanted.items():
        if fault not in entries:
            report(f"{fault}: [[fault]] entry in {CONFIG}", False, [f"no [[fault]] named {fault}"])
            continue
        missing = [key for key in keys if key not in entries[fault]]
        report(f"{fault}: [[fault]] entry in {CONFIG}", not missing, [f"no {' or '.join(missing)}"])
    if failures:
        return 1

    clean = None
    with guarded("clean views build"):
        folder = copy_project()
        status, lines, seconds = run(" ".join(["make"] + [str(view) for view in VIEWS]), folder)
        print(f"clean views took {seconds:.1f} s")
        report("clean views build", status == 0, [f"exit {status}"] + lines)
        if status != 0:
            print(f"copy kept in {folder.parent}")
            return 1
        clean = (folder / NETLIST).read_text()
    if clean is None:
        return 1

    with guarded("ha16_swap_s_co"):
        check_swap(entries["ha16_swap_s_co"], folder, clean)
    with guarded("ha16_cut_a_bar"):
        (folder / NETLIST).write_text(clean)
        check_cut(entries["ha16_cut_a_bar"], folder, clean)

    if failures:
        print(f"copy kept in {folder.parent}")
    else:
        shutil.rmtree(folder.parent)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
