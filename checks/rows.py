#!/usr/bin/env python3
"""usage: checks/rows.py CONFIG DEF [GDS], from the project root"""
import glob
import re
import subprocess
import sys
import tomllib
from pathlib import Path

TEMPLATE = "tech/template.tcl"
MARKERS = {"HVI": (75, 20), "HVNTM": (125, 20), "NSDM": (93, 44), "PSDM": (94, 20)}
MIRRORED = ("FS", "S")


class RowError(Exception):
    pass


# library

def read_lef_sizes(paths):
    sizes = {}
    for path in paths:
        macro = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) == 2:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro:
                match = re.fullmatch(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", line.strip())
                if not match:
                    raise RowError(f"{path}: unread SIZE line: {line.strip()}")
                sizes[macro] = (float(match[1]), float(match[2]))
            elif words[:1] == ["END"] and len(words) == 2 and words[1] == macro:
                if macro not in sizes:
                    raise RowError(f"{path}: macro {macro} has no SIZE")
                macro = None
    return sizes


def library(config_path):
    config = tomllib.loads(Path(config_path).read_text())
    section = config.get("library")
    if not section or not section.get("cells"):
        raise RowError(f"{config_path}: no [library] cells")
    cells = section["cells"]
    patterns = section.get("lef")
    if isinstance(patterns, str):
        patterns = [patterns]
    if not patterns:
        raise RowError(f"{config_path}: no [library] lef")
    paths = []
    for pattern in patterns:
        for name in cells if "{cell}" in pattern else [None]:
            found = sorted(glob.glob(pattern.replace("{cell}", name or "")))
            if not found:
                raise RowError(f"{config_path}: no LEF at {pattern.replace('{cell}', name or '')}")
            paths += found
    sizes = read_lef_sizes(paths)
    missing = [cell for cell in cells if cell not in sizes]
    if missing:
        raise RowError(f"{config_path}: no LEF SIZE for {', '.join(missing)}")
    return sizes


# DEF

def def_statements(text):
    # every DEF statement ends with ';' but the END lines of sections
    tokens = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    statement = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "END" and not statement:
            yield tokens[index:index + 2]
            index += 2
            continue
        if token == ";":
            yield statement
            statement = []
        else:
            statement.append(token)
        index += 1
    if statement:
        yield statement


def read_def(path):
    text = Path(path).read_text()
    units = None
    rows = []
    components = []
    section = None
    expected = None
    for words in def_statements(text):
        if not words:
            continue
        if section == "COMPONENTS":
            if words == ["END", "COMPONENTS"]:
                if len(components) != expected:
                    raise RowError(f"{path}: COMPONENTS declares {expected}, lists {len(components)}")
                section = "done"
            else:
                components.append(read_component(path, words))
            continue
        keyword = words[0]
        if keyword == "UNITS":
            if words[1:3] != ["DISTANCE", "MICRONS"] or len(words) != 4 or not words[3].isdigit():
                raise RowError(f"{path}: unread UNITS statement: {' '.join(words)}")
            units = int(words[3])
        elif keyword == "ROW":
            rows.append(read_row(path, words))
        elif keyword == "COMPONENTS":
            if section is not None or len(words) != 2 or not words[1].isdigit():
                raise RowError(f"{path}: unread COMPONENTS statement: {' '.join(words[:3])}")
            expected = int(words[1])
            section = "COMPONENTS"
    if units is None:
        raise RowError(f"{path}: no UNITS DISTANCE MICRONS")
    if not rows:
        raise RowError(f"{path}: no ROW")
    if section != "done":
        raise RowError(f"{path}: no complete COMPONENTS section")
    return units, rows, components


def read_row(path, words):
    # ROW name site x y orient DO count BY 1 STEP step 0
    if len(words) != 13 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
        raise RowError(f"{path}: unread ROW statement: {' '.join(words)}")
    try:
        x, y, count, lines, step = (int(words[index]) for index in (3, 4, 7, 9, 11))
    except ValueError:
        raise RowError(f"{path}: unread ROW statement: {' '.join(words)}") from None
    if lines != 1 or count < 1 or step <= 0 or words[5] not in ("N", "FS", "S", "FN"):
        raise RowError(f"{path}: row {words[1]} is not one horizontal line of sites")
    return {"name": words[1], "site": words[2], "x": x, "y": y, "orient": words[5],
            "count": count, "step": step}


def read_component(path, words):
    if len(words) < 3 or words[0] != "-":
        raise RowError(f"{path}: unread component: {' '.join(words)}")
    name, master = words[1], words[2]
    for index, word in enumerate(words):
        if word in ("PLACED", "FIXED"):
            place = words[index + 1:index + 6]
            if len(place) != 5 or place[0] != "(" or place[3] != ")":
                break
            try:
                x, y = int(place[1]), int(place[2])
            except ValueError:
                break
            return {"name": name, "master": master, "x": x, "y": y, "orient": place[4]}
        if word in ("UNPLACED", "COVER"):
            raise RowError(f"{path}: component {name} is {word.lower()}")
    raise RowError(f"{path}: no placement read for component {name}: {' '.join(words)}")


# sites

def site_map(units, rows, components, sizes):
    """Instance names on every site of every row, and the placements that fit no row."""
    problems = []
    occupancy = {row["name"]: [[] for _ in range(row["count"])] for row in rows}
    by_height = {row["y"]: row for row in rows}
    if len(by_height) != len(rows):
        problems.append("two rows start at the same height")
    for component in components:
        name, master = component["name"], component["master"]
        if master not in sizes:
            problems.append(f"{name}: {master} is not a row cell of the library")
            continue
        if component["orient"] not in ("N", "S", "FN", "FS"):
            problems.append(f"{name}: orientation {component['orient']} turns the cell out of its row")
            continue
        row = by_height.get(component["y"])
        if row is None:
            problems.append(f"{name}: y = {component['y'] / units} um is no row's lower edge")
            continue
        width = round(sizes[master][0] * units)
        offset = component["x"] - row["x"]
        if offset % row["step"] or width % row["step"]:
            problems.append(f"{name}: off the site grid of {row['name']}")
            continue
        first = offset // row["step"]
        last = first + width // row["step"]
        if first < 0 or last > row["count"]:
            problems.append(f"{name}: reaches past an end of {row['name']}")
            continue
        for site in range(first, last):
            occupancy[row["name"]][site].append(name)
    return occupancy, problems


def runs(indices):
    start = previous = None
    for index in indices:
        if start is None:
            start = index
        elif index != previous + 1:
            yield start, previous + 1
            start = index
        previous = index
    if start is not None:
        yield start, previous + 1


def check_rows(def_path, sizes):
    """Problems of the placement in def_path; an empty list is a pass."""
    units, rows, components = read_def(def_path)
    occupancy, problems = site_map(units, rows, components, sizes)
    for row in rows:
        sites = occupancy[row["name"]]
        empty = [index for index, names in enumerate(sites) if not names]
        for start, stop in runs(empty):
            problems.append(f"{row['name']}: gap of {stop - start} site{'s' if stop - start > 1 else ''} at x = "
                            f"{(row['x'] + start * row['step']) / units:.3f} um")
        for index, names in enumerate(sites):
            if len(names) > 1:
                problems.append(f"{row['name']}: site {index} holds {', '.join(names)}")
    return problems


# marker bands

def template_bands(path=TEMPLATE):
    """Cell height and the (mask, bottom, top) bands of the template, upper band as 'PSDM|NSDM'."""
    script = (f"source {{{path}}}\n"
              "puts [list $ivh::height $ivh::nwell_y $ivh::bands]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise RowError(f"{path}: tclsh could not read the template: {result.stderr.strip()}")
    try:
        height, nwell, bands = parse_tcl_list(result.stdout.strip())
        bands = dict(zip(*[iter(parse_tcl_list(bands))] * 2))
        spans = [(mask, *map(float, parse_tcl_list(span))) for mask, span in bands.items()]
        height, nwell = float(height), float(nwell)
    except ValueError:
        raise RowError(f"{path}: unread bands: {result.stdout.strip()}") from None
    if not spans or any(mask not in MARKERS for mask, _, _ in spans):
        raise RowError(f"{path}: bands name no known mask: {result.stdout.strip()}")
    return height, spans + [("PSDM|NSDM", nwell, height)]


def parse_tcl_list(text):
    items = []
    depth = 0
    current = ""
    for char in text:
        if char == "{":
            if depth:
                current += char
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise ValueError(text)
            if depth:
                current += char
        elif char.isspace() and not depth:
            if current:
                items.append(current)
            current = ""
        else:
            current += char
    if depth:
        raise ValueError(text)
    if current:
        items.append(current)
    return items


def check_bands(gds_path, def_path, height, bands):
    """Problems where a marker band of the template stops short inside a row of the block."""
    import klayout.db as kdb
    if not Path(gds_path).is_file():
        raise RowError(f"{gds_path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise RowError(f"{gds_path}: unread GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RowError(f"{gds_path}: {len(tops)} top cells")
    top = tops[0]
    units, rows, _ = read_def(def_path)
    regions = {}
    for mask, (layer, datatype) in MARKERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        regions[mask] = region.merged()
    problems = []
    for row in rows:
        x0 = row["x"] / units
        x1 = (row["x"] + row["count"] * row["step"]) / units
        y = row["y"] / units
        for mask, bottom, top_edge in bands:
            if row["orient"] in MIRRORED:
                bottom, top_edge = height - top_edge, height - bottom
            cover = kdb.Region()
            for name in mask.split("|"):
                cover += regions[name]
            want = kdb.Region(kdb.DBox(x0, y + bottom, x1, y + top_edge).to_itype(layout.dbu))
            missing = want - cover.merged()
            for polygon in missing.each():
                box = polygon.bbox().to_dtype(layout.dbu)
                problems.append(f"{row['name']}: {mask} missing from x = {box.left:.3f} to "
                                f"{box.right:.3f} um, y = {box.bottom:.3f} to {box.top:.3f} um")
    return problems


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip())
        return 2
    config_path, def_path = argv[1], argv[2]
    try:
        sizes = library(config_path)
        problems = check_rows(def_path, sizes)
        if len(argv) == 4:
            height, bands = template_bands()
            problems += check_bands(argv[3], def_path, height, bands)
    except (OSError, RowError, tomllib.TOMLDecodeError, UnicodeDecodeError,
            subprocess.TimeoutExpired) as error:
        print(f"rows: failed: {error}")
        return 1
    for problem in problems:
        print(f"  {problem}")
    if problems:
        print(f"rows: failed: {len(problems)} problems in {def_path}")
        return 1
    print("rows: every site filled" + (", marker bands whole" if len(argv) == 4 else "") + f" in {def_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
