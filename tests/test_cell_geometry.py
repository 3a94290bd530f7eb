#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report, run_program  # noqa: E402
sys.path.insert(0, str(ROOT / "checks"))
import cell_geometry  # noqa: E402

WORK = Path("build/tests/geometry")
CASES = Path("tests/cases/geometry")
CHECK = "checks/cell_geometry.py"
INV = "ivhalf__inv_1"
TAP = "ivhalf__tap_1"
MAGIC_CASES = ["edge_180", "edge_185", "no_bands"]

def run_check(cell, gds, lef):
    return run_program([sys.executable, CHECK, cell, gds, lef])


def expect_program(name, cell, gds, lef, passes, needle=None):
    with guarded(name):
        status, lines = run_check(cell, gds, lef)
        last = lines[-1] if lines else ""
        if passes:
            good = status == 0 and last == f"{cell}: geometry pass"
        else:
            good = (status == 1 and re.fullmatch(rf"{re.escape(cell)}: geometry fail \(\d+ findings\)", last)
                    and (needle is None or any(needle in line for line in lines[:-1])))
        report(name, bool(good), [f"exit {status}"] + lines)


def expect_findings(name, cell, gds, lef, wanted=None, unwanted=None):
    """wanted: text that some finding must contain; unwanted: prefixes that none may have."""
    with guarded(name):
        findings = cell_geometry.check(cell, str(gds), str(lef))
        good = True
        if wanted is not None:
            good = any(wanted in finding for finding in findings)
        elif unwanted is None:
            good = not findings
        if unwanted is not None:
            good = good and not any(finding.startswith(unwanted) for finding in findings)
        report(name, good, findings or ["no findings"])


# built views

def library_cells():
    with open("signoff/ivhalf.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def build_cells(cells):
    missing = [cell for cell in cells
               if not Path(f"build/gds/{cell}.gds").is_file() or not Path(f"build/lef/{cell}.lef").is_file()]
    if not missing:
        return True, []
    targets = [f"build/gds/{cell}.gds" for cell in missing] + [f"build/lef/{cell}.lef" for cell in missing]
    try:
        result = subprocess.run(["make", *targets], capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        return False, [str(error)]
    return result.returncode == 0, (result.stdout + result.stderr).splitlines()[-20:]


# magic cases: draw, then stream from the saved .mag in a new session as the
# flow does, because the mask hints only reach the GDS that way

def magic_command():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return ["magic", "-dnull", "-noconsole", "-rcfile", f"{root}/sky130A/libs.tech/magic/sky130A.magicrc"]


def run_magic(jobs):
    """Return the exit status of each job, in order; None for one killed after 300 s."""
    processes = []
    for script, arguments, log in jobs:
        with open(log, "w") as handle:
            processes.append(subprocess.Popen([*magic_command(), script, *arguments],
                                              stdout=handle, stderr=subprocess.STDOUT,
                                              stdin=subprocess.DEVNULL))
    statuses = []
    for process in processes:
        try:
            statuses.append(process.wait(timeout=300))
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            statuses.append(None)
    return statuses


def build_magic_cases():
    """Return {case: error text or None}."""
    if magic_command() is None:
        return {case: "PDK_ROOT is not set" for case in MAGIC_CASES}
    for case in MAGIC_CASES:
        for suffix in (".mag", ".gds", ".lef"):
            (WORK / f"geometry_{case}{suffix}").unlink(missing_ok=True)

    try:
        drawn = run_magic([(str(CASES / f"{case}.tcl"), [], WORK / f"geometry_{case}.mag.log")
                           for case in MAGIC_CASES])
        streamed = run_magic([(str(CASES / "stream.tcl"), [str(WORK), f"geometry_{case}"],
                               WORK / f"geometry_{case}.gds.log") for case in MAGIC_CASES])
    except OSError as error:
        return {case: f"magic cannot run: {error}" for case in MAGIC_CASES}

    errors = {}
    for case, draw, stream in zip(MAGIC_CASES, drawn, streamed):
        errors[case] = None
        for step, status in (("drawing", draw), ("streaming", stream)):
            if status != 0:
                errors[case] = f"magic {step} geometry_{case} ended with status {status}"
        for suffix in (".mag", ".gds"):
            text = (WORK / f"geometry_{case}{suffix}.log").read_text(errors="replace")
            if "Error parsing" in text:
                errors[case] = f"magic reported an error, see {WORK}/geometry_{case}{suffix}.log"
        for suffix in (".mag", ".gds", ".lef"):
            output = WORK / f"geometry_{case}{suffix}"
            if not output.is_file() or output.stat().st_size == 0:
                errors[case] = f"magic wrote no {output}"
    return errors


# edited copies of the real views

def edit_gds(source, target, add=(), cut=(), rename=None, extra_top=False, clear=(), labels=()):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    for layer, datatype, box in add:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for layer, datatype, box in cut:
        index = layout.layer(layer, datatype)
        region = db.Region(top.shapes(index)) - db.Region(db.DBox(*box).to_itype(layout.dbu))
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    for layer, datatype, text, x, y in labels:
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, db.DTrans(x, y)))
    for layer, datatype in clear:
        top.shapes(layout.layer(layer, datatype)).clear()
    if rename:
        top.name = rename
    if extra_top:
        stray = layout.create_cell("stray")
        stray.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(target))
    return target


def edit_lef(source, target, change):
    text = Path(source).read_text()
    Path(target).write_text(change(text))
    return target


def resize(dwidth, dheight):
    def change(text):
        match = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
        width, height = float(match.group(1)) + dwidth, float(match.group(2)) + dheight
        return text.replace(match.group(0), f"SIZE {width:.3f} BY {height:.3f} ;", 1)
    return change


def written(path, data):
    Path(path).write_bytes(data)
    return path


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    cells = library_cells()

    built, log = build_cells(cells)
    for cell in cells:
        if built:
            expect_program(f"geometry_{cell}", cell, f"build/gds/{cell}.gds", f"lef/{cell}.lef", True)
        else:
            report(f"geometry_{cell}", False, ["make failed"] + log)

    errors = {case: "the magic cases were not drawn" for case in MAGIC_CASES}
    with guarded("geometry_magic_cases_drawn"):
        errors = build_magic_cases()
    cases = [
        ("geometry_area_diffusion_0.180_fails", "edge_180", "area: HVI 75/20 crosses the left edge by 0.005 um",
         ("error:",)),
        ("geometry_area_diffusion_0.185_passes", "edge_185", None, ("area:", "error:")),
        ("geometry_markers_without_bands_fail", "no_bands", "markers:", ("error:",)),
    ]
    for name, case, wanted, unwanted in cases:
        cell = f"geometry_{case}"
        if errors[case]:
            report(name, False, [errors[case]])
            continue
        expect_findings(name, cell, WORK / f"{cell}.gds", WORK / f"{cell}.lef", wanted, unwanted)

    if not built:
        return
    inv_gds, tap_gds = Path(f"build/gds/{INV}.gds"), Path(f"build/gds/{TAP}.gds")
    inv_lef, tap_lef = Path(f"lef/{INV}.lef"), Path(f"lef/{TAP}.lef")

    # LEF size against the boundary
    for name, dwidth, dheight in [("wider_0.005", 0.005, 0), ("narrower_0.005", -0.005, 0),
                                  ("taller_0.005", 0, 0.005), ("wider_0.001", 0.001, 0)]:
        with guarded(f"geometry_lef_size_{name}_fails"):
            lef = edit_lef(inv_lef, WORK / f"size_{name}.lef", resize(dwidth, dheight))
            expect_program(f"geometry_lef_size_{name}_fails", INV, inv_gds, lef, False, "area: LEF SIZE")
    with guarded("geometry_lef_origin_offset_fails"):
        lef = edit_lef(inv_lef, WORK / "origin_offset.lef",
                       lambda text: text.replace("ORIGIN 0.000 0.000 ;", "ORIGIN 0.005 0.000 ;"))
        expect_program("geometry_lef_origin_offset_fails", INV, inv_gds, lef, False, "area: LEF ORIGIN")

    # input errors
    absent = WORK / "absent"
    inputs = [
        ("missing_gds", lambda: absent / f"{INV}.gds", lambda: inv_lef),
        ("garbled_gds", lambda: written(WORK / "garbled.gds", b"this is not a GDS stream\n"), lambda: inv_lef),
        ("empty_gds", lambda: written(WORK / "empty.gds", b""), lambda: inv_lef),
        ("gds_without_boundary", lambda: edit_gds(inv_gds, WORK / "no_boundary.gds", clear=[(235, 4)]),
         lambda: inv_lef),
        ("gds_with_two_top_cells", lambda: edit_gds(inv_gds, WORK / "two_tops.gds", extra_top=True),
         lambda: inv_lef),
        ("gds_of_another_cell", lambda: edit_gds(inv_gds, WORK / "renamed.gds", rename="ivhalf__other_1"),
         lambda: inv_lef),
        ("missing_lef", lambda: inv_gds, lambda: absent / f"{INV}.lef"),
        ("lef_without_macro", lambda: inv_gds,
         lambda: edit_lef(inv_lef, WORK / "no_macro.lef", lambda text: text.replace(INV, "ivhalf__other_1"))),
        ("lef_without_end", lambda: inv_gds,
         lambda: edit_lef(inv_lef, WORK / "no_end.lef", lambda text: text.replace(f"END {INV}", "END"))),
        ("lef_without_size", lambda: inv_gds,
         lambda: edit_lef(inv_lef, WORK / "no_size.lef", lambda text: re.sub(r"\n *SIZE [^\n]*", "", text))),
        ("lef_with_garbled_size", lambda: inv_gds,
         lambda: edit_lef(inv_lef, WORK / "garbled_size.lef",
                          lambda text: re.sub(r"SIZE ([\d.]+) BY", r"SIZE \1 B", text))),
        ("lef_with_letter_in_size", lambda: inv_gds,
         lambda: edit_lef(inv_lef, WORK / "letter_size.lef", lambda text: re.sub(r"SIZE 1", r"SIZE l", text))),
        ("lef_with_two_sizes", lambda: inv_gds,
         lambda: edit_lef(inv_lef, WORK / "two_sizes.lef",
                          lambda text: re.sub(r"(\n *SIZE [^\n]*)", r"\1\1", text))),
        ("lef_with_garbled_origin", lambda: inv_gds,
         lambda: edit_lef(inv_lef, WORK / "garbled_origin.lef",
                          lambda text: text.replace("ORIGIN 0.000 0.000 ;", "ORIGIN 0.000 ;"))),
        ("gds_directory", lambda: WORK, lambda: inv_lef),
    ]
    for name, gds, lef in inputs:
        with guarded(f"geometry_{name}_fails"):
            expect_program(f"geometry_{name}_fails", INV, gds(), lef(), False, ": error:")

    # layers past the box, each named with its GDS number
    width = 1.44
    overhangs = [
        ("poly_right_0.005_on_inv_fails", INV, inv_gds, inv_lef, (66, 20, (1.2, 1.0, width + 0.005, 1.2)),
         "poly 66/20 crosses the right edge by 0.005 um"),
        ("diff_left_0.001_on_inv_fails", INV, inv_gds, inv_lef, (65, 20, (-0.001, 1.0, 0.3, 1.2)),
         "diff 65/20 crosses the left edge by 0.001 um"),
        ("licon_left_0.005_on_inv_fails", INV, inv_gds, inv_lef, (66, 44, (-0.005, 1.0, 0.165, 1.17)),
         "licon 66/44 crosses the left edge by 0.005 um"),
        ("poly_bottom_on_tap_fails", TAP, tap_gds, tap_lef, (66, 20, (0.1, -0.005, 0.3, 0.2)),
         "poly 66/20 crosses the bottom edge by 0.005 um"),
        ("met1_below_rail_band_fails", INV, inv_gds, inv_lef, (68, 20, (0.2, -0.26, 0.4, 0.0)),
         "met1 68/20 crosses the bottom edge by 0.260 um beyond its rail band"),
        ("li1_above_rail_band_fails", INV, inv_gds, inv_lef, (67, 20, (0.2, 4.0, 0.4, 4.33)),
         "li1 67/20 crosses the top edge by 0.260 um beyond its rail band"),
        ("met1_rail_past_right_edge_fails", INV, inv_gds, inv_lef, (68, 20, (1.3, -0.2, width + 0.005, 0.2)),
         "met1 68/20 crosses the right edge by 0.005 um beyond its rail band"),
        ("li1_pin_left_of_box_fails", INV, inv_gds, inv_lef, (67, 16, (-0.005, 2.0, 0.2, 2.2)),
         "li1 pin 67/16 crosses the left edge by 0.005 um"),
        ("nwell_left_on_inv_fails", INV, inv_gds, inv_lef, (64, 20, (-0.005, 2.0, 0.2, 3.0)),
         "nwell 64/20 crosses the left edge by 0.005 um"),
        ("hvi_top_on_inv_fails", INV, inv_gds, inv_lef, (75, 20, (0.2, 4.0, 0.4, 4.075)),
         "HVI 75/20 crosses the top edge by 0.005 um"),
        ("psdm_right_on_inv_fails", INV, inv_gds, inv_lef, (94, 20, (1.2, 3.0, width + 0.3, 3.5)),
         "PSDM 94/20 crosses the right edge by 0.300 um"),
        ("unnamed_layer_right_on_inv_fails", INV, inv_gds, inv_lef, (81, 4, (1.2, 1.0, width + 0.005, 1.2)),
         "area: 81/4 crosses the right edge by 0.005 um"),
    ]
    for name, cell, gds, lef, (layer, datatype, box), wanted in overhangs:
        with guarded(f"geometry_{name}"):
            edited = edit_gds(gds, WORK / f"{name}.gds", add=[(layer, datatype, box)])
            expect_findings(f"geometry_{name}", cell, edited, lef, wanted)

    with guarded("geometry_met1_label_below_rail_band_fails"):
        edited = edit_gds(inv_gds, WORK / "label_below_rail_band.gds", labels=[(68, 5, "VGND", 0.72, -0.26)])
        expect_findings("geometry_met1_label_below_rail_band_fails", INV, edited, inv_lef,
                        "met1 label 68/5 crosses the bottom edge by 0.260 um")
    with guarded("geometry_li1_label_right_of_box_fails"):
        edited = edit_gds(inv_gds, WORK / "label_right_of_box.gds", labels=[(67, 5, "Y", width + 0.001, 2.0)])
        expect_findings("geometry_li1_label_right_of_box_fails", INV, edited, inv_lef,
                        "li1 label 67/5 crosses the right edge by 0.001 um")

    excused = [
        ("nwell_left_on_tap_passes", (64, 20, (-0.215, 2.0, 0.2, 3.0))),
        ("hvi_top_on_tap_passes", (75, 20, (0.1, 4.0, 0.3, 4.075))),
        ("psdm_both_sides_on_tap_passes", (94, 20, (-0.2, 3.0, 0.68, 3.5))),
        ("nsdm_bottom_on_tap_passes", (93, 44, (0.1, -0.1, 0.3, 0.2))),
    ]
    for name, (layer, datatype, box) in excused:
        with guarded(f"geometry_{name}"):
            edited = edit_gds(tap_gds, WORK / f"{name}.gds", add=[(layer, datatype, box)])
            expect_findings(f"geometry_{name}", TAP, edited, tap_lef)
    with guarded("geometry_nwell_past_overhang_on_tap_fails"):
        edited = edit_gds(tap_gds, WORK / "nwell_past_overhang.gds", add=[(64, 20, (-0.22, 2.0, 0.2, 3.0))])
        expect_findings("geometry_nwell_past_overhang_on_tap_fails", TAP, edited, tap_lef,
                        "nwell 64/20 crosses the left edge by 0.220 um beyond the 0.215 um")
    with guarded("geometry_hvi_past_overhang_on_tap_fails"):
        edited = edit_gds(tap_gds, WORK / "hvi_past_overhang.gds", add=[(75, 20, (0.1, 4.0, 0.3, 4.29))])
        expect_findings("geometry_hvi_past_overhang_on_tap_fails", TAP, edited, tap_lef,
                        "HVI 75/20 crosses the top edge by 0.220 um beyond the 0.215 um")
    with guarded("geometry_met1_at_rail_band_limit_passes"):
        edited = edit_gds(inv_gds, WORK / "met1_at_rail_band_limit.gds", add=[(68, 20, (0.2, -0.255, 0.4, 0.0))])
        expect_findings("geometry_met1_at_rail_band_limit_passes", INV, edited, inv_lef)

    # markers at the side edges
    markers = [
        ("hvntm_short_on_left_fails", [(125, 20, (0, 1.5, 0.1, 1.755))], "on the left edge but"),
        ("hvntm_short_on_right_fails", [(125, 20, (width - 0.1, 1.5, width, 1.755))], "on the left edge but"),
        ("hvi_notch_on_right_fails", [(75, 20, (width - 0.001, 2.0, width, 2.1))], "on the left edge but"),
        ("nsdm_off_right_edge_fails", [(93, 44, (width - 0.001, 0, width, 4.07))], "NSDM 93/44 is absent from the right"),
        ("psdm_off_left_edge_fails", [(94, 20, (0, 0, 0.001, 4.07))], "PSDM 94/20 is absent from the left"),
    ]
    for name, cuts, wanted in markers:
        with guarded(f"geometry_{name}"):
            edited = edit_gds(inv_gds, WORK / f"{name}.gds", cut=cuts)
            expect_findings(f"geometry_{name}", INV, edited, inv_lef, wanted)
    with guarded("geometry_psdm_right_on_tap_fails_markers_only"):
        edited = edit_gds(tap_gds, WORK / "psdm_right_on_tap.gds", add=[(94, 20, (0.3, 3.0, 0.68, 3.5))])
        expect_findings("geometry_psdm_right_on_tap_fails_markers_only", TAP, edited, tap_lef,
                        "PSDM 94/20 covers y 0.000 to 0.570, 3.690 to 4.070 on the left edge but", ("area:", "error:"))
    with guarded("geometry_hvntm_missing_on_tap_fails"):
        edited = edit_gds(tap_gds, WORK / "hvntm_off_tap_edges.gds", clear=[(125, 20)])
        expect_findings("geometry_hvntm_missing_on_tap_fails", TAP, edited, tap_lef, "HVNTM 125/20 is absent")

    # pin access
    pin_a = "RECT 0.635 1.655 0.805 2.145 ;"
    pins = [
        ("pins_sliver_fails", "RECT 0.635 1.740 0.805 1.820 ;", "pins: A holds no"),
        ("pins_site_short_by_0.005_fails", "RECT 0.635 1.655 0.805 2.115 ;", "pins: A holds no"),
        ("pins_site_exactly_passes", "RECT 0.635 1.950 0.805 2.120 ;", None),
        ("pins_off_track_by_0.010_fails", "RECT 0.645 1.655 0.815 2.145 ;", "pins: A holds no"),
        ("pins_site_in_two_rects_passes", "RECT 0.635 1.900 0.805 2.000 ;\n        RECT 0.635 2.000 0.805 2.145 ;", None),
        ("pins_garbled_rect_fails", "RECT 0.635 1.655 0.805 ;", "error: LEF"),
        ("pins_no_li1_fails", pin_a, "pins: A has no li1 shape"),
    ]
    for name, rect, wanted in pins:
        def change(text, rect=rect, name=name):
            if name == "pins_no_li1_fails":
                head, tail = text.split("PIN A", 1)
                return head + "PIN A" + tail.replace("LAYER li1", "LAYER met2", 1)
            return text.replace(pin_a, rect, 1)
        with guarded(f"geometry_{name}"):
            edited = edit_lef(inv_lef, WORK / f"{name}.lef", change)
            if pin_a not in inv_lef.read_text():
                report(f"geometry_{name}", False, [f"{inv_lef} has no {pin_a}"])
                continue
            unwanted = ("pins:", "error:") if wanted is None else ()
            expect_findings(f"geometry_{name}", INV, inv_gds, edited, wanted, unwanted)


if __name__ == "__main__":
    main()
    sys.exit(1 if failures else 0)
