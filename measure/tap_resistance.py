#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, MeasureError, corner, model_lines, read_subckt, run_ngspice

LAYERS = {"nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "met1_label": (68, 5)}
PATHS = (("VPWR", "VPB", "n"), ("VGND", "VNB", "p"))
CONTACT_MODELS = {"mcon": "mrcl1", "n": "mrcn", "p": "mrcp"}
LI_MODEL = "sky130_fd_pr__res_generic_l1"
MAX_PIECE = 10


def load_layout(path, cell_name):
    if not os.path.isfile(path):
        raise MeasureError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{path} has no cell {cell_name}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise MeasureError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    regions = {}
    labels = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if name == "met1_label":
            if index is not None:
                for shape in cell.begin_shapes_rec(index).each():
                    if shape.shape().is_text():
                        text = shape.shape().text.transformed(shape.trans())
                        labels.setdefault(text.string, []).append(db.Point(text.x, text.y))
            continue
        # a flat copy, because a region on an iterator goes empty once the layout is freed
        region = db.Region()
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
        regions[name] = region.merged() if name not in ("licon", "mcon") else region
    return regions, labels


def path_network(regions, labels, rail, kind):
    """The rail's li, its mcons, and the licons from that li onto taps of one kind."""
    points = labels.get(rail)
    if not points:
        raise MeasureError(f"no {rail} label on met1")
    rail_metal = db.Region()
    for polygon in regions["met1"].each():
        if any(polygon.inside(p) for p in points):
            rail_metal.insert(polygon)
    if rail_metal.is_empty():
        raise MeasureError(f"the {rail} label lies on no met1")
    mcons = [p for p in regions["mcon"].each() if (db.Region(p) - rail_metal).is_empty()]
    if not mcons:
        raise MeasureError(f"no mcon under the {rail} rail")
    wire = regions["li"].interacting(db.Region(mcons))
    mcons = [p for p in mcons if (db.Region(p) - wire).is_empty()]
    if not mcons:
        raise MeasureError(f"no mcon of the {rail} rail lands on li")
    nwell = regions["nwell"]
    taps = regions["tap"].interacting(nwell) if kind == "n" else regions["tap"].not_interacting(nwell)
    licons = [p for p in regions["licon"].each()
              if (db.Region(p) - wire).is_empty() and (db.Region(p) - taps).is_empty()]
    if not licons:
        raise MeasureError(f"open: no licon joins the {rail} li to an {kind}-tap")
    return wire, mcons, licons


def mesh(wire, cuts):
    """Rectangular pieces of the wire, cuts merged into one node each, in nm."""
    xs = set()
    ys = set()
    polygons = list(wire.each())
    for polygon in polygons:
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for points in contours:
            for a, b in zip(points, points[1:] + points[:1]):
                if a.x != b.x and a.y != b.y:
                    raise MeasureError("li is not Manhattan")
            xs.update(p.x for p in points)
            ys.update(p.y for p in points)
    for _, cut in cuts:
        box = cut.bbox()
        xs.update((box.left, box.right))
        ys.update((box.bottom, box.top))

    def split(values):
        values = sorted(values)
        lines = [values[0]]
        for a, b in zip(values, values[1:]):
            count = max(1, -(-(b - a) // MAX_PIECE))
            lines += [a + (b - a) * k // count for k in range(1, count + 1)]
        return lines

    grid_x = split(xs)
    grid_y = split(ys)
    node = {}
    for i in range(len(grid_x) - 1):
        for j in range(len(grid_y) - 1):
            centre = db.Point((grid_x[i] + grid_x[i + 1]) // 2, (grid_y[j] + grid_y[j + 1]) // 2)
            if not any(p.inside(centre) for p in polygons):
                continue
            name = f"w{i}_{j}"
            for label, cut in cuts:
                if cut.bbox().contains(centre):
                    name = label
                    break
            node[(i, j)] = name
    pieces = []
    for (i, j), name in node.items():
        for di, dj in ((1, 0), (0, 1)):
            other = node.get((i + di, j + dj))
            if other is None or other == name:
                continue
            if di:
                span = grid_y[j + 1] - grid_y[j]
                lengths = (grid_x[i + 1] - grid_x[i], grid_x[i + 2] - grid_x[i + 1])
            else:
                span = grid_x[i + 1] - grid_x[i]
                lengths = (grid_y[j + 1] - grid_y[j], grid_y[j + 2] - grid_y[j + 1])
            # a cut is one node, so only the half piece outside it counts
            length = sum(l / 2 for l, n in zip(lengths, (name, other)) if not n.startswith("cut"))
            pieces.append((name, other, length / span))
    return pieces


def network_lines(rail, kind, wire, mcons, licons):
    cuts = [(f"cut_m{k}", p) for k, p in enumerate(mcons)] + [(f"cut_l{k}", p) for k, p in enumerate(licons)]
    pieces = mesh(wire, cuts)
    nodes = {n for a, b, _ in pieces for n in (a, b)}
    for label, _ in cuts:
        if label not in nodes and len(cuts) > 1:
            raise MeasureError(f"{rail}: cut {label} is not joined to the li mesh")
    prefix = rail.lower()
    lines = [f"v_{prefix} {prefix}_rail 0 1"]
    for label, _ in cuts:
        if label.startswith("cut_m"):
            lines.append(f"r_{prefix}_{label} {prefix}_rail {prefix}_{label} {CONTACT_MODELS['mcon']}")
        else:
            lines.append(f"r_{prefix}_{label} {prefix}_{label} 0 {CONTACT_MODELS[kind]}")
    # li pieces are written 1 mm wide, so that the model's width bias of a drawn line (0.017 um) stays out
    for k, (a, b, squares) in enumerate(pieces):
        lines.append(f"r_{prefix}_li{k} {prefix}_{a} {prefix}_{b} {LI_MODEL} w=1000 l={1000 * squares:.6g}")
    return lines


def header_text(corner_name, section):
    header = os.environ.get("SIGNOFF_HEADER")
    if header and section is None:
        try:
            with open(header) as stream:
                return stream.read().splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read {header}: {error.strerror}")
    settings = corner(corner_name)
    return model_lines(section or settings["process"], settings["temp"])


def tie_open_in_netlist(path, cell):
    """The extraction's netlist must leave the well ports open, or this bench would count a tie twice."""
    ports, body, _ = read_subckt(path, cell)
    for well in ("VPB", "VNB"):
        if well not in ports:
            raise MeasureError(f"{path}: {cell} has no port {well}")
        for words in body:
            if well in words[1:3] and not words[0].lower().startswith("c"):
                raise MeasureError(f"{path}: {words[0]} joins {well}; the extraction now models the tie")


def measure(gds, cell, corner_name, folder, section=None, paths=PATHS):
    """Resistance of each path in ohms, with the corner's models or a section of the kit's library."""
    regions, labels = load_layout(gds, cell)
    lines = [f"tie resistance of {cell} from its layout"] + header_text(corner_name, section)
    # ngspice ignores the resistor models' tref of 30 C and would take their values at 27 C
    lines.append(".options tnom=30")
    names = []
    for rail, well, kind in paths:
        wire, mcons, licons = path_network(regions, labels, rail, kind)
        lines += network_lines(rail, kind, wire, mcons, licons)
        names.append(f"r_{rail.lower()}")
    lines += [".control", "op"]
    for rail, _, _ in paths:
        lines += [f"let r_{rail.lower()} = 1/abs(i(v_{rail.lower()}))", f"print r_{rail.lower()}"]
    lines += [".endc", ".end"]
    figures = run_ngspice(folder, f"tap_{section or 'corner'}.sp", "\n".join(lines) + "\n", names)
    return {f"{rail.lower()}_{well.lower()}_ohm": figures[f"r_{rail.lower()}"] for rail, well, _ in paths}


def main():
    parser = argparse.ArgumentParser(description="tie resistance of the tap cell from its layout")
    parser.add_argument("--gds", default="build/gds/ivhalf__tap_1.gds")
    parser.add_argument("--cell", default="ivhalf__tap_1")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/extracted/ivhalf__tap_1.spice"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.corner:
        parser.error("no corner: give --corner or run under signoff")
    os.chdir(ROOT)
    folder = args.work or os.path.join("build/measure/tap", args.corner)
    try:
        tie_open_in_netlist(args.netlist, args.cell)
        figures = measure(args.gds, args.cell, args.corner, folder)
        # the kit's high-resistance set, paired with high capacitance as its hh library has it
        high = measure(args.gds, args.cell, args.corner, folder, section="hh")
    except MeasureError as error:
        print(f"tap resistance: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in high.items():
        print(f"{name.replace('_ohm', '_res_high_ohm')} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
