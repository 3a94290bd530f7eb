#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report, run_program  # noqa: E402
sys.path.insert(0, str(ROOT / "checks"))
import rows  # noqa: E402

CASES = Path("tests/cases/rows")
WORK = Path("build/tests/rows")
LIBRARY = CASES / "library.toml"
CHECK = "checks/rows.py"

def program(*arguments):
    return run_program([sys.executable, CHECK, *arguments], timeout=120)


def expect_rows(name, def_path, passes, needle=None):
    with guarded(name):
        status, lines = program(LIBRARY, def_path)
        if passes:
            good = status == 0 and lines[-1:] and lines[-1].startswith("rows: every site filled")
        else:
            good = status == 1 and lines[-1:] and lines[-1].startswith("rows: failed") \
                and (needle is None or any(needle in line for line in lines))
        report(name, bool(good), [f"exit {status}"] + lines)


def expect_problems(name, function, wanted):
    """The function must return problems, one of which contains wanted."""
    with guarded(name):
        problems = function()
        report(name, any(wanted in problem for problem in problems), problems or ["no problem found"])


def expect_error(name, function):
    with guarded(name):
        try:
            problems = function()
        except rows.RowError:
            report(name, True)
            return
        report(name, False, problems or ["passed"])


# synthetic GDS of the two rows of the DEF cases, with every band drawn
def band_gds(path, mirror_second=True, cut=None):
    height, bands = rows.template_bands()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rows_case")
    width = 4.8
    shapes = []
    for base, mirrored in ((0.0, False), (height, mirror_second)):
        for mask, bottom, upper in bands:
            if mirrored:
                bottom, upper = height - upper, height - bottom
            if mask == "PSDM|NSDM":
                shapes.append(("PSDM", db.DBox(0, base + bottom, width / 2, base + upper)))
                shapes.append(("NSDM", db.DBox(width / 2, base + bottom, width, base + upper)))
            else:
                shapes.append((mask, db.DBox(0, base + bottom, width, base + upper)))
    for mask, box in shapes:
        region = db.Region(box.to_itype(layout.dbu))
        if cut is not None and cut[0] == mask:
            region -= db.Region(cut[1].to_itype(layout.dbu))
        layer = layout.layer(*rows.MARKERS[mask])
        top.shapes(layer).insert(region)
    layout.write(str(path))
    return path


def main():
    WORK.mkdir(parents=True, exist_ok=True)

    # placements of the cases, through the command line
    expect_rows("rows_full_passes", CASES / "full.def", True)
    expect_rows("rows_one_site_gap_fails", CASES / "gap.def", False, "ROW_1: gap of 1 site at x = 2.400 um")
    expect_rows("rows_gap_at_row_end_fails", CASES / "end_gap.def", False, "ROW_0: gap of 1 site at x = 4.320 um")
    expect_rows("rows_overlap_fails", CASES / "overlap.def", False, "site 1 holds i0, t8")
    expect_rows("rows_off_grid_fails", CASES / "off_grid.def", False, "i0: off the site grid")
    expect_rows("rows_foreign_cell_fails", CASES / "foreign.def", False, "not a row cell of the library")
    expect_rows("rows_garbled_def_fails", CASES / "garbled.def", False, "no complete COMPONENTS section")
    expect_rows("rows_missing_def_fails", CASES / "absent.def", False)
    with guarded("rows_binary_def_fails"):
        binary = WORK / "binary.def"
        binary.write_bytes(bytes(range(256)))
        expect_rows("rows_binary_def_fails", binary, False)
    with guarded("rows_usage_fails"):
        status, lines = program(LIBRARY)
        report("rows_usage_fails", status == 2, [f"exit {status}"] + lines)
    with guarded("rows_missing_config_fails"):
        status, lines = program(CASES / "absent.toml", CASES / "full.def")
        report("rows_missing_config_fails", status == 1 and lines[-1:] and lines[-1].startswith("rows: failed"),
               [f"exit {status}"] + lines)

    # marker bands
    full = CASES / "full.def"

    def bands_of(name, **options):
        height, bands = rows.template_bands()
        return rows.check_bands(band_gds(WORK / f"{name}.gds", **options), full, height, bands)

    with guarded("bands_whole_pass"):
        problems = bands_of("whole")
        report("bands_whole_pass", not problems, problems)
    # one 5 nm notch, the GDS grid, in the mirrored row
    expect_problems("bands_hvntm_notch_in_mirrored_row_fails",
                    lambda: bands_of("notch", cut=("HVNTM", db.DBox(2.0, 4.07, 2.005, 8.14))), "ROW_1: HVNTM missing")
    expect_problems("bands_upper_implant_split_fails",
                    lambda: bands_of("split", cut=("NSDM", db.DBox(2.4, 0, 2.405, 8.14))), "PSDM|NSDM missing")
    expect_problems("bands_unmirrored_row_fails",
                    lambda: bands_of("unmirrored", mirror_second=False), "ROW_1: HVNTM missing")
    with guarded("bands_missing_gds_fails"):
        height, bands = rows.template_bands()
        expect_error("bands_missing_gds_fails", lambda: rows.check_bands(WORK / "absent.gds", full, height, bands))
    with guarded("bands_garbled_gds_fails"):
        height, bands = rows.template_bands()
        garbled = WORK / "garbled.gds"
        garbled.write_text("not a GDS stream\n")
        expect_error("bands_garbled_gds_fails", lambda: rows.check_bands(garbled, full, height, bands))
    expect_error("bands_missing_template_fails", lambda: rows.template_bands("tech/absent.tcl"))

    # the routed block itself
    with guarded("routed_block_rows_and_bands"):
        status, lines = program("signoff/ivhalf.toml", "build/block/final.def", "build/block/final.gds")
        report("routed_block_rows_and_bands", status == 0, [f"exit {status}"] + lines)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
