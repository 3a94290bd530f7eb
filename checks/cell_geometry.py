#!/usr/bin/env python3

import re
import sys
from pathlib import Path

import klayout.db as db

BOUNDARY = (235, 4)

LAYER_NAMES = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 44): "licon",
    (67, 20): "li1",
    (67, 44): "mcon",
    (68, 20): "met1",
    (67, 16): "li1 pin",
    (67, 5): "li1 label",
    (68, 16): "met1 pin",
    (68, 5): "met1 label",
    (75, 20): "HVI",
    (125, 20): "HVNTM",
    (93, 44): "NSDM",
    (94, 20): "PSDM",
}

MARKERS = [(75, 20), (125, 20), (93, 44), (94, 20)]

# pin access: an mcon on an li1 track (site centres) and a met1 track clear of the rails
SITE = 0.48
MCON = 0.17
MET1_TRACKS = [round(0.185 + 0.37 * track, 3) for track in range(1, 10)]

# rails may pass the top and bottom edges inside these bands (um)
RAIL_LAYERS = {(67, 20), (67, 44), (68, 20), (67, 16), (67, 5), (68, 16), (68, 5)}
RAIL_BANDS = [(-0.255, 0.255), (3.815, 4.325)]

# layers that may pass the box anywhere, by cell; the tap_1 overhang is accepted
# in "Design review of the ivhalf plan", R14
OVERHANG = {
    "ivhalf__tap_1": {(75, 20), (94, 20), (93, 44), (64, 20)},
}
# the template's n-well overhang, the largest that tap_1 needs
OVERHANG_LIMIT = 0.215

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIZE_LINE = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")
ORIGIN_LINE = re.compile(rf"ORIGIN\s+({NUMBER})\s+({NUMBER})\s*;")


class InputError(Exception):
    pass


def layer_name(key):
    label = f"{key[0]}/{key[1]}"
    if key in LAYER_NAMES:
        return f"{LAYER_NAMES[key]} {label}"
    return label


def nanometres(value):
    return int(round(value * 1000.0))


def read_lef(path, cell):
    """Return (width, height, origin) of MACRO cell in um."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"LEF {path} not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"LEF {path} cannot be read: {error}")

    start = None
    for number, line in enumerate(lines):
        if line.split() == ["MACRO", cell]:
            start = number
            break
    if start is None:
        raise InputError(f"LEF {path} has no MACRO {cell}")
    end = None
    for number in range(start + 1, len(lines)):
        if lines[number].split() == ["END", cell]:
            end = number
            break
    if end is None:
        raise InputError(f"LEF {path}: MACRO {cell} has no END {cell}")
    body = [line.strip() for line in lines[start + 1:end]]

    sizes = [line for line in body if line.split()[:1] == ["SIZE"]]
    if not sizes:
        raise InputError(f"LEF {path}: MACRO {cell} has no SIZE")
    if len(sizes) > 1:
        raise InputError(f"LEF {path}: MACRO {cell} has {len(sizes)} SIZE lines")
    match = SIZE_LINE.fullmatch(sizes[0])
    if not match:
        raise InputError(f"LEF {path}: cannot parse '{sizes[0]}'")
    width, height = float(match.group(1)), float(match.group(2))
    if width <= 0 or height <= 0:
        raise InputError(f"LEF {path}: '{sizes[0]}' is not a positive size")

    origin = (0.0, 0.0)
    origins = [line for line in body if line.split()[:1] == ["ORIGIN"]]
    if len(origins) > 1:
        raise InputError(f"LEF {path}: MACRO {cell} has {len(origins)} ORIGIN lines")
    if origins:
        match = ORIGIN_LINE.fullmatch(origins[0])
        if not match:
            raise InputError(f"LEF {path}: cannot parse '{origins[0]}'")
        origin = (float(match.group(1)), float(match.group(2)))
    return width, height, origin


def lef_pins(path, cell):
    """Return {pin: [(x1, y1, x2, y2), ...]} of the li1 RECTs of every signal PIN of MACRO cell."""
    lines = Path(path).read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.split() == ["MACRO", cell])
    pins = {}
    name = use = layer = None
    for line in lines[start + 1:]:
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words == ["END", cell]:
            break
        if words[0] == "PIN" and len(words) == 2:
            name, use, layer = words[1], None, None
        elif name is None:
            continue
        elif words == ["END", name]:
            if use == "SIGNAL":
                pins.setdefault(name, [])
            name = None
        elif words[0] == "USE" and len(words) == 2:
            use = words[1]
        elif words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
        elif words[0] == "RECT" and layer == "li1":
            if len(words) != 5:
                raise InputError(f"LEF {path}: cannot parse '{line.strip()}' in PIN {name}")
            try:
                rect = tuple(float(word) for word in words[1:])
            except ValueError:
                raise InputError(f"LEF {path}: cannot parse '{line.strip()}' in PIN {name}")
            pins.setdefault(name, []).append(rect)
    return pins


def access_sites(rects, width):
    """mcon sites, on an li1 track and a met1 track, that lie wholly inside a pin's li1."""
    region = db.Region()
    for x1, y1, x2, y2 in rects:
        region.insert(db.Box(nanometres(x1), nanometres(y1), nanometres(x2), nanometres(y2)))
    region.merge()
    half = nanometres(MCON) // 2
    sites = []
    for column in range(int(round(width / SITE))):
        x = nanometres(SITE / 2 + column * SITE)
        for y_um in MET1_TRACKS:
            y = nanometres(y_um)
            site = db.Region(db.Box(x - half, y - half, x + half, y + half))
            if (site - region).is_empty():
                sites.append((x / 1000.0, y_um))
    return sites


def pin_findings(path, cell, width):
    findings = []
    pins = lef_pins(path, cell)
    for name, rects in sorted(pins.items()):
        if not rects:
            findings.append(f"pins: {name} has no li1 shape")
        elif not access_sites(rects, width):
            findings.append(f"pins: {name} holds no {MCON:.2f} um mcon site on an li1 track "
                            f"and a met1 track, so the router cannot reach it")
    return findings


def read_gds(path, cell):
    """Return (layout, top cell) of a GDS with exactly one top cell named cell."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise InputError(f"GDS {path} cannot be read: {error}")
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"GDS {path} has no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise InputError(f"GDS {path} has {len(tops)} top cells ({names})")
    if tops[0].name != cell:
        raise InputError(f"GDS {path} has top cell {tops[0].name}, not {cell}")
    return layout, tops[0]


def layer_bbox(layout, top, index):
    """Flattened bounding box of every shape on a layer, labels included."""
    box = db.Box()
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        box += shapes.shape().bbox().transformed(shapes.trans())
        shapes.next()
    return box


def boundary_box(layout, top):
    index = layout.find_layer(*BOUNDARY)
    box = db.Box() if index is None else layer_bbox(layout, top, index)
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise InputError(f"GDS has no {BOUNDARY[0]}/{BOUNDARY[1]} boundary shape")
    return box


def um(layout, value):
    return value * layout.dbu


def size_findings(layout, box, width, height, origin):
    findings = []
    dbu = layout.dbu
    if (nanometres(box.left * dbu), nanometres(box.bottom * dbu)) != (0, 0):
        findings.append(
            f"area: boundary's lower left is at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}), not the origin")
    if (nanometres(origin[0]), nanometres(origin[1])) != (0, 0):
        findings.append(f"area: LEF ORIGIN is {origin[0]:.3f} {origin[1]:.3f}, not 0 0")
    if (nanometres(width), nanometres(height)) != (nanometres(box.width() * dbu),
                                                     nanometres(box.height() * dbu)):
        findings.append(
            f"area: LEF SIZE {width:.3f} by {height:.3f} differs from the boundary "
            f"{box.width() * dbu:.3f} by {box.height() * dbu:.3f}")
    return findings


def rail_limits(layout, box):
    """Box that rail layers must stay in, or None when the bands miss the box."""
    allowed = db.Region(box)
    for low, high in RAIL_BANDS:
        allowed.insert(db.Box(box.left, int(round(low / layout.dbu)),
                              box.right, int(round(high / layout.dbu))))
    allowed.merge()
    limits = allowed.bbox()
    if allowed.count() != 1 or allowed.area() != limits.area():
        return None
    return limits


def overhang_findings(layout, top, box, cell):
    findings = []
    excused = OVERHANG.get(cell, set())
    limits = rail_limits(layout, box)
    if limits is None:
        findings.append(f"area: rail bands do not meet a boundary {um(layout, box.height()):.3f} um tall")
        limits = box
    for index in sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer,
                                                              layout.get_info(i).datatype)):
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key == BOUNDARY:
            continue
        extent = layer_bbox(layout, top, index)
        if extent.empty():
            continue
        limit = limits if key in RAIL_LAYERS else box
        if key in excused:
            limit = box.enlarged(nanometres(OVERHANG_LIMIT) * int(round(0.001 / layout.dbu)))
        past = [
            ("left", extent.left < limit.left, box.left - extent.left),
            ("right", extent.right > limit.right, extent.right - box.right),
            ("bottom", extent.bottom < limit.bottom, box.bottom - extent.bottom),
            ("top", extent.top > limit.top, extent.top - box.top),
        ]
        for edge, crosses, amount in past:
            if crosses:
                note = ""
                if key in excused:
                    note = f" beyond the {OVERHANG_LIMIT:.3f} um that the template allows it"
                elif limit is not box:
                    note = " beyond its rail band"
                findings.append(f"area: {layer_name(key)} crosses the {edge} edge by "
                                f"{um(layout, amount):.3f} um{note}")
    return findings


def edge_intervals(region, strip):
    covered = (region & db.Region(strip)).merged()
    return sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in covered.each())


def format_intervals(layout, intervals):
    return ", ".join(f"{um(layout, low):.3f} to {um(layout, high):.3f}" for low, high in intervals)


def marker_findings(layout, top, box):
    findings = []
    sides = {
        "left": db.Box(box.left, box.bottom, box.left + 1, box.top),
        "right": db.Box(box.right - 1, box.bottom, box.right, box.top),
    }
    for key in MARKERS:
        index = layout.find_layer(*key)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        covered = {side: edge_intervals(region, strip) for side, strip in sides.items()}
        for side, intervals in covered.items():
            if not intervals:
                findings.append(f"markers: {layer_name(key)} is absent from the {side} edge")
        if covered["left"] and covered["right"] and covered["left"] != covered["right"]:
            findings.append(
                f"markers: {layer_name(key)} covers y {format_intervals(layout, covered['left'])} "
                f"on the left edge but {format_intervals(layout, covered['right'])} on the right")
    return findings


def check(cell, gds, lef):
    """Return the findings of one cell; input errors are findings too."""
    findings = []
    size = layout = None
    try:
        size = read_lef(lef, cell)
    except InputError as error:
        findings.append(f"error: {error}")
    try:
        layout, top = read_gds(gds, cell)
        box = boundary_box(layout, top)
    except InputError as error:
        findings.append(f"error: {error}")
        layout = None
    if layout is None:
        return findings

    if size is not None:
        findings += size_findings(layout, box, *size)
        try:
            findings += pin_findings(lef, cell, size[0])
        except InputError as error:
            findings.append(f"error: {error}")
    findings += overhang_findings(layout, top, box, cell)
    findings += marker_findings(layout, top, box)
    return findings


def main(arguments):
    if len(arguments) != 3:
        print("usage: cell_geometry.py CELL GDS LEF", file=sys.stderr)
        return 2
    cell, gds, lef = arguments
    try:
        findings = check(cell, gds, lef)
    except Exception as error:
        # a crash is a failure, never a pass
        findings = [f"error: {type(error).__name__}: {error}"]
    for finding in findings:
        print(f"{cell}: {finding}")
    if findings:
        print(f"{cell}: geometry fail ({len(findings)} findings)")
        return 1
    print(f"{cell}: geometry pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
