#!/usr/bin/env python3
"""usage: checks/taps.py CONFIG DEF, from the project root"""
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rows  # noqa: E402

LIMIT = 15.0
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
# device diffusion and the tap that holds its well
KINDS = {"n": "p-tap", "p": "n-tap"}
FLIPPED_X = ("S", "FN")


class TapError(Exception):
    pass


# library

def configuration(config_path):
    """Row cells, LEF sizes, the tap cell and the layout pattern of the configuration."""
    try:
        sizes = rows.library(config_path)
    except rows.RowError as error:
        raise TapError(str(error)) from None
    section = tomllib.loads(Path(config_path).read_text())["library"]
    cells = section["cells"]
    tap = section.get("tap")
    if not tap or tap not in cells:
        raise TapError(f"{config_path}: [library] tap names no row cell")
    layout = section.get("layout")
    if not layout or "{cell}" not in layout:
        raise TapError(f"{config_path}: [library] layout names no GDS for each cell")
    return cells, sizes, tap, layout


def cell_shapes(path, cell):
    """x spans (um) of a cell's diffusion and taps, by kind: n and p devices, n- and p-taps."""
    import klayout.db as kdb
    if not Path(path).is_file():
        raise TapError(f"{path}: no GDS of {cell}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapError(f"{path}: unread GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != cell:
        raise TapError(f"{path}: the top cell is not {cell} alone")

    def region(key):
        index = layout.find_layer(*key)
        if index is None:
            return kdb.Region()
        return kdb.Region(tops[0].begin_shapes_rec(index)).merged()

    nwell = region(NWELL)
    diff = region(DIFF)
    taps = region(TAP)
    pieces = {"n": diff - nwell, "p": diff & nwell, "p-tap": taps - nwell, "n-tap": taps & nwell}
    spans = {}
    for kind, shapes in pieces.items():
        spans[kind] = []
        for polygon in shapes.merged().each():
            box = polygon.bbox().to_dtype(layout.dbu)
            spans[kind].append((box.left, box.right))
    return spans


# placement

def tap_gap(units, def_rows, components, sizes, tap):
    """The widest run of sites between two taps in a row: (gap in um, row name)."""
    tap_width = round(sizes[tap][0] * units)
    widest = None
    for row in def_rows:
        xs = sorted(component["x"] for component in components
                    if component["master"] == tap and component["y"] == row["y"])
        for left, right in zip(xs, xs[1:]):
            gap = (right - left - tap_width) / units
            if widest is None or gap > widest[0]:
                widest = (gap, row["name"])
    if widest is None:
        raise TapError("no row holds two taps, so the block has no tap gap")
    return widest


def placed_spans(component, spans, width, units):
    """The cell's spans moved to its place in the block, in um."""
    x = component["x"] / units
    flipped = component["orient"] in FLIPPED_X
    placed = {}
    for kind, pieces in spans.items():
        placed[kind] = []
        for left, right in pieces:
            if flipped:
                left, right = width - right, width - left
            placed[kind].append((x + left, x + right))
    return placed


def worst_distance(left, right, taps):
    """The greatest distance from any point of [left, right] to its nearest tap span."""
    candidates = [left, right]
    ordered = sorted(taps)
    for (_, first_right), (second_left, _) in zip(ordered, ordered[1:]):
        middle = (first_right + second_left) / 2.0
        if left < middle < right:
            candidates.append(middle)
    return max(min(max(0.0, tap_left - point, point - tap_right) for tap_left, tap_right in ordered)
               for point in candidates)


def check(config_path, def_path):
    """Figures and problems of the tap gap and the device distances; no problem is a pass."""
    cells, sizes, tap, layout = configuration(config_path)
    try:
        units, def_rows, components = rows.read_def(def_path)
    except (rows.RowError, UnicodeDecodeError) as error:
        raise TapError(str(error)) from None
    problems = []

    # every row cell between two taps
    gap, gap_row = tap_gap(units, def_rows, components, sizes, tap)
    widest = max(cells, key=lambda cell: sizes[cell][0])
    for cell in cells:
        if sizes[cell][0] > gap + 1e-6:
            problems.append(f"{cell} is {sizes[cell][0]:.3f} um wide, more than the tap gap of {gap:.3f} um")

    # every device within the limit of a tap of its well, along its row
    shapes = {}
    for master in sorted({component["master"] for component in components}):
        if master not in sizes:
            raise TapError(f"{def_path}: {master} is not a row cell of the library")
        shapes[master] = cell_shapes(layout.replace("{cell}", master), master)
    by_row = {row["y"]: row for row in def_rows}
    taps = {(row["y"], kind): [] for row in def_rows for kind in KINDS.values()}
    devices = []
    for component in components:
        row = by_row.get(component["y"])
        if row is None:
            raise TapError(f"{def_path}: {component['name']} lies in no row")
        placed = placed_spans(component, shapes[component["master"]], sizes[component["master"]][0], units)
        for kind in KINDS.values():
            taps[(row["y"], kind)] += placed[kind]
        for kind in KINDS:
            for left, right in placed[kind]:
                devices.append((row, component["name"], kind, left, right))
    if not devices:
        raise TapError(f"{def_path}: no device diffusion in any placed cell")
    farthest = None
    for row, name, kind, left, right in devices:
        found = taps[(row["y"], KINDS[kind])]
        if not found:
            problems.append(f"{row['name']}: no {KINDS[kind]} for the {kind} diffusion of {name}")
            continue
        distance = worst_distance(left, right, found)
        if farthest is None or distance > farthest[0]:
            farthest = (distance, name, kind)
        if distance > LIMIT + 1e-9:
            problems.append(f"{row['name']}: the {kind} diffusion of {name} reaches {distance:.3f} um "
                            f"from the nearest {KINDS[kind]}, more than {LIMIT:g} um")
    figures = {"gap": gap, "gap_row": gap_row, "widest": widest, "widest_width": sizes[widest][0],
               "farthest": farthest, "devices": len(devices)}
    return figures, problems


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip())
        return 2
    config_path, def_path = argv[1], argv[2]
    try:
        figures, problems = check(config_path, def_path)
    except (OSError, TapError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        print(f"taps: failed: {error}")
        return 1
    print(f"taps: tap gap {figures['gap']:.3f} um in {figures['gap_row']}, widest row cell "
          f"{figures['widest']} at {figures['widest_width']:.3f} um")
    if figures["farthest"] is not None:
        distance, name, kind = figures["farthest"]
        print(f"taps: {figures['devices']} diffusion pieces, the farthest the {kind} diffusion of {name} "
              f"at {distance:.3f} um from its tap")
    for problem in problems:
        print(f"  {problem}")
    if problems:
        print(f"taps: failed: {len(problems)} problems in {def_path}")
        return 1
    print(f"taps: every row cell fits the tap gap and every device lies within {LIMIT:g} um of a tap in {def_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
