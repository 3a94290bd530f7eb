#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report, run_program  # noqa: E402

CASES = Path("tests/cases/taps")
WORK = Path("build/tests/taps")
LIBRARY = CASES / "library.toml"
CHECK = "checks/taps.py"
HEIGHT = 4.07
NWELL_BOTTOM = 1.91
SITES = 100

# the tap's p-tap and n-tap are 0.28 um apart in x, and split_2 has its n and p
# diffusion side by side, so that a device measured to the wrong kind of tap or
# in the wrong orientation comes out at another distance
CELLS = {
    "case__tap_1": (0.48, {(65, 44): [(0.05, 0.10, 0.15, 0.40), (0.33, 3.67, 0.43, 3.97)]}),
    "case__gate_2": (0.96, {(65, 20): [(0.20, 0.82, 0.76, 1.57), (0.20, 2.24, 0.76, 3.74)]}),
    "case__split_2": (0.96, {(65, 20): [(0.20, 0.82, 0.40, 1.57), (0.56, 2.24, 0.76, 3.74)]}),
    "case__wide_28": (13.44, {(65, 20): [(0.20, 0.82, 13.24, 1.57), (0.20, 2.24, 13.24, 3.74)]}),
}
# a row whose taps leave 28 sites between them and hold no device
REFERENCE = [("r0", "case__tap_1", 0.0, "N"), ("r1", "case__tap_1", 13.92, "N")]


def write_gds(folder, cell, width, shapes, top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    target = layout.create_cell(top or cell)
    boxes = dict(shapes)
    boxes[(64, 20)] = [(0, NWELL_BOTTOM, width, HEIGHT)]
    for key, rects in boxes.items():
        layer = layout.layer(*key)
        for x1, y1, x2, y2 in rects:
            target.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))


def write_def(name, placements):
    """placements: one list a row of (instance, master, x in um, orientation)."""
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN taps_case ;",
             "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( {SITES * 480} {len(placements) * 4070} ) ;"]
    components = []
    for index, row in enumerate(placements):
        y = index * 4070
        lines.append(f"ROW ROW_{index} ivhalf_site 0 {y} {'FS' if index % 2 else 'N'} DO {SITES} BY 1 STEP 480 0 ;")
        for instance, master, x, orient in row:
            components.append(f"    - {instance} {master} + PLACED ( {round(x * 1000)} {y} ) {orient} ;")
    lines += [f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", "END DESIGN"]
    path = WORK / f"{name}.def"
    path.write_text("\n".join(lines) + "\n")
    return path


def expect(name, def_path, passes, needle=None, library=LIBRARY):
    with guarded(name):
        status, lines = run_program([sys.executable, CHECK, library, def_path], timeout=120)
        if passes:
            good = status == 0 and lines[-1:] and lines[-1].startswith("taps: every row cell fits")
        else:
            good = status == 1 and lines[-1:] and lines[-1].startswith("taps: failed") \
                and (needle is None or any(needle in line for line in lines))
        report(name, bool(good), [f"exit {status}"] + lines)


def placement(name, passes, row, needle=None):
    expect(name, write_def(name, [row, REFERENCE]), passes, needle)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    for cell, (width, shapes) in CELLS.items():
        write_gds(WORK, cell, width, shapes)

    # the routed block
    status, lines = run_program([sys.executable, CHECK, "signoff/ivhalf.toml", "build/block/final.def"], timeout=300)
    report("taps_routed_block", status == 0, [f"exit {status}"] + lines)

    # tap gap against the widest row cell, 28 sites
    tap = "case__tap_1"
    expect("gap_28_sites_fits_widest_passes", write_def("gap_28", [
        [("t0", tap, 0.0, "N"), ("w0", "case__wide_28", 0.48, "N"), ("t1", tap, 13.92, "N")]]), True)
    expect("gap_27_sites_fails", write_def("gap_27", [
        [("t0", tap, 0.0, "N"), ("g0", "case__gate_2", 0.48, "N"), ("t1", tap, 13.44, "N")]]), False,
        "case__wide_28 is 13.440 um wide, more than the tap gap of 12.960 um")
    short = [("t0", tap, 0.0, "N"), ("g0", "case__gate_2", 0.48, "N"), ("t1", tap, 13.44, "N")]
    wide = [("t2", tap, 0.0, "N"), ("g1", "case__gate_2", 0.48, "N"), ("t3", tap, 13.92, "N")]
    expect("gap_widest_in_second_row_passes", write_def("gap_second", [short, wide]), True)
    expect("gap_widest_in_first_row_passes", write_def("gap_first", [wide, short]), True)
    expect("gap_single_tap_fails", write_def("gap_single", [
        [("t0", tap, 0.0, "N"), ("g0", "case__gate_2", 0.48, "N")]]), False, "no row holds two taps")

    # device distance, 15 um, to the nearer of two taps in both orders
    placement("nearest_tap_left_inside_passes", True,
              [("t0", tap, 0.0, "N"), ("g0", "case__gate_2", 14.385, "N"), ("t1", tap, 35.0, "N")])
    placement("nearest_tap_left_past_fails", False,
              [("t0", tap, 0.0, "N"), ("g0", "case__gate_2", 14.395, "N"), ("t1", tap, 35.0, "N")],
              "the n diffusion of g0 reaches 15.005 um from the nearest p-tap")
    placement("nearest_tap_right_inside_passes", True,
              [("t0", tap, 0.0, "N"), ("g0", "case__gate_2", 20.135, "N"), ("t1", tap, 35.0, "N")])
    placement("nearest_tap_right_past_fails", False,
              [("t0", tap, 0.0, "N"), ("g0", "case__gate_2", 20.125, "N"), ("t1", tap, 35.0, "N")],
              "the p diffusion of g0 reaches 15.005 um from the nearest n-tap")

    # the middle of a long diffusion between two taps, farther than either end
    placement("between_taps_middle_inside_passes", True,
              [("t0", tap, 0.0, "N"), ("w0", "case__wide_28", 8.5, "N"), ("t1", tap, 30.09, "N")])
    placement("between_taps_middle_past_fails", False,
              [("t0", tap, 0.0, "N"), ("w0", "case__wide_28", 8.5, "N"), ("t1", tap, 30.11, "N")],
              "w0 reaches 15.005 um")

    # orientation: split_2 flipped puts its n diffusion on the far side
    placement("flipped_cell_inside_passes", True,
              [("t0", tap, 0.0, "N"), ("s0", "case__split_2", 14.385, "FN")])
    placement("flipped_cell_past_fails", False,
              [("t0", tap, 0.0, "N"), ("s0", "case__split_2", 14.395, "FN")],
              "the n diffusion of s0 reaches 15.005 um")
    expect("rotated_cell_past_fails", write_def("rotated", [
        REFERENCE, [("t0", tap, 0.0, "S"), ("s0", "case__split_2", 14.675, "S")]]), False,
        "the n diffusion of s0 reaches 15.005 um")

    # the worst device is found wherever it is listed
    near = ("g0", "case__gate_2", 10.0, "N")
    far = ("g1", "case__gate_2", 14.395, "N")
    placement("worse_device_listed_second_fails", False, [("t0", tap, 0.0, "N"), near, far, ("t1", tap, 40.0, "N")],
              "g1 reaches 15.005 um")
    placement("worse_device_listed_first_fails", False, [("t0", tap, 0.0, "N"), far, near, ("t1", tap, 40.0, "N")],
              "g1 reaches 15.005 um")
    placement("row_without_tap_fails", False, [("g0", "case__gate_2", 5.0, "N")], "no p-tap for the n diffusion of g0")

    # inputs that cannot be judged
    expect("no_device_fails", write_def("no_device", [REFERENCE]), False, "no device diffusion")
    expect("foreign_cell_fails", write_def("foreign", [REFERENCE + [("k0", "sky130_fd_sc_hd__inv_1", 20.0, "N")]]),
           False, "sky130_fd_sc_hd__inv_1 is not a row cell")
    expect("missing_def_fails", WORK / "absent.def", False)
    expect("garbled_def_fails", CASES / "garbled.def", False, "COMPONENTS")
    binary = WORK / "binary.def"
    binary.write_bytes(bytes(range(256)))
    expect("binary_def_fails", binary, False)
    reference = write_def("reference_with_gate", [REFERENCE + [("g0", "case__gate_2", 14.4, "N")]])
    expect("reference_with_gate_passes", reference, True)
    expect("missing_config_fails", reference, False, library=WORK / "absent.toml")
    absent = WORK / "absent_gds.toml"
    absent.write_text(LIBRARY.read_text().replace("build/tests/taps/{cell}.gds", "build/tests/taps/absent/{cell}.gds"))
    expect("missing_gds_fails", reference, False, "no GDS of case__gate_2", library=absent)
    renamed = WORK / "renamed"
    for cell, (width, shapes) in CELLS.items():
        write_gds(renamed, cell, width, shapes, top="other" if cell == "case__gate_2" else None)
    wrong_top = WORK / "wrong_top.toml"
    wrong_top.write_text(LIBRARY.read_text().replace("build/tests/taps/{cell}.gds", "build/tests/taps/renamed/{cell}.gds"))
    expect("gds_with_other_top_cell_fails", reference, False, "the top cell is not case__gate_2", library=wrong_top)
    status, lines = run_program([sys.executable, CHECK, LIBRARY])
    report("taps_usage_fails", status == 2, [f"exit {status}"] + lines)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
