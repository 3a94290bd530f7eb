#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty
from common import ROOT, SUPPLIES, MeasureError, corner, input_pins, model_lines, read_subckt, \
    relative_error, run_ngspice

TOLERANCE = 0.10
FACTOR = 1.35
RAMP = 100e-12
SETTLE = 5e-9
WINDOW = 10e-9
STEP = 10e-12


def statistic(values):
    """Geometric mean of the smallest and largest state, with both extremes."""
    if not values:
        raise MeasureError("no state to form a capacitance from")
    if any(not math.isfinite(v) or v <= 0 for v in values):
        raise MeasureError(f"a state's capacitance is not positive: {values}")
    low = min(values)
    high = max(values)
    return {"value": math.sqrt(low * high), "min": low, "max": high, "ratio": high / low}


def side_states(inputs, pin):
    others = [p for p in inputs if p != pin]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def plan(inputs):
    segments = []
    for pin in inputs:
        for state in side_states(inputs, pin):
            segments.append((pin, state))
    return segments


def write_deck(cell, ports, inputs, netlist, process, vdd, temp):
    segments = plan(inputs)
    length = SETTLE + 2 * WINDOW
    levels = {p: [(0.0, 0.0)] for p in inputs}

    def move(pin, time, level):
        last_time, last_level = levels[pin][-1]
        if level != last_level:
            levels[pin].append((time, last_level))
            levels[pin].append((time + RAMP, level))

    measures = []
    for index, (pin, state) in enumerate(segments):
        start = index * length
        for other, level in state.items():
            move(other, start, level * vdd)
        move(pin, start, 0.0)
        rise = start + SETTLE
        fall = rise + WINDOW
        move(pin, rise, vdd)
        move(pin, fall, 0.0)
        source = f"vin_{pin.lower()}"
        measures.append(f".meas tran q_{index}_rise integ i({source}) from={rise:.6e} to={fall:.6e}")
        measures.append(f".meas tran q_{index}_fall integ i({source}) from={fall:.6e} to={fall + WINDOW:.6e}")
    stop = len(segments) * length

    lines = [f"pin capacitance of {cell}, charge over a full swing in every side state"]
    lines += model_lines(process, temp)
    lines.append(f".include {netlist}")
    lines.append(f"x1 {' '.join(p.lower() for p in ports)} {cell}")
    for supply, high in SUPPLIES.items():
        if supply in ports:
            lines.append(f"v_{supply.lower()} {supply.lower()} 0 {vdd * high:g}")
    for pin in inputs:
        points = " ".join(f"{t:.6e} {v:g}" for t, v in levels[pin])
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({points})")
    lines.append(f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}")
    lines += measures
    lines.append(".end")
    return "\n".join(lines) + "\n", segments


def measure(cell, corner_name, netlist, schematic, folder):
    """Capacitance of each input in each side state and edge, in farads."""
    settings = corner(corner_name)
    ports, _, _ = read_subckt(netlist, cell)
    inputs, _ = input_pins(schematic, cell)
    missing = [p for p in inputs if p not in ports]
    if missing:
        raise MeasureError(f"{netlist}: {cell} lacks the inputs {', '.join(missing)}")
    if not inputs:
        return {}
    deck, segments = write_deck(cell, ports, inputs, os.path.abspath(netlist), settings["process"],
                                settings["vdd"], settings["temp"])
    names = [f"q_{i}_{edge}" for i in range(len(segments)) for edge in ("rise", "fall")]
    figures = run_ngspice(folder, f"{cell}.sp", deck, names)
    results = {pin: [] for pin in inputs}
    for index, (pin, state) in enumerate(segments):
        # the source's current runs into its plus node, so charge into the pin is the negative integral
        for edge, sign in (("rise", -1.0), ("fall", 1.0)):
            charge = sign * figures[f"q_{index}_{edge}"]
            results[pin].append({"state": state, "edge": edge, "value": charge / settings["vdd"]})
    return results


def judge(states, pin_group, units):
    """Findings for one pin as (passed, text) pairs, states in farads."""
    findings = []
    by_edge = {"all": [s["value"] for s in states],
               "rise": [s["value"] for s in states if s["edge"] == "rise"],
               "fall": [s["value"] for s in states if s["edge"] == "fall"]}
    try:
        stats = {edge: statistic(values) for edge, values in by_edge.items()}
    except MeasureError as error:
        return [(False, str(error))]

    spread = stats["all"]["ratio"]
    findings.append((spread <= FACTOR ** 2,
                     f"largest state over smallest {spread:.3f} (limit {FACTOR ** 2:.4f})"))

    scale = units.capacitance
    keys = {"all": "capacitance", "rise": "rise_capacitance", "fall": "fall_capacitance"}
    library_values = {}
    for edge, key in keys.items():
        if key not in pin_group.attributes:
            if edge == "all":
                findings.append((False, "Liberty has no capacitance"))
            continue
        try:
            value = pin_group.number(key) * scale
        except liberty.LibertyError as error:
            findings.append((False, str(error)))
            continue
        library_values[edge] = value
        error = relative_error(value, stats[edge]["value"])
        findings.append((error <= TOLERANCE,
                         f"{key} {value * 1e15:.4f} fF against {stats[edge]['value'] * 1e15:.4f} fF "
                         f"({100 * error:.1f}%, limit {100 * TOLERANCE:.0f}%)"))

    several = any(len(side) > 0 for side in (s["state"] for s in states))
    for edge in ("rise", "fall"):
        key = f"{edge}_capacitance_range"
        entries = pin_group.complex.get(key)
        if not entries:
            if several:
                findings.append((False, f"Liberty has no {key}"))
            continue
        try:
            if len(entries) != 1 or len(entries[0]) != 2:
                raise liberty.LibertyError(f"{key} is not (min, max)")
            low, high = (liberty.to_number(v, key) * scale for v in entries[0])
        except liberty.LibertyError as error:
            findings.append((False, str(error)))
            continue
        for label, value, reference in (("min", low, stats[edge]["min"]), ("max", high, stats[edge]["max"])):
            error = relative_error(value, reference)
            findings.append((error <= TOLERANCE,
                             f"{key} {label} {value * 1e15:.4f} fF against {reference * 1e15:.4f} fF "
                             f"({100 * error:.1f}%, limit {100 * TOLERANCE:.0f}%)"))

    for state in states:
        for edge in ("all", state["edge"]):
            if edge not in library_values:
                continue
            ratio = state["value"] / library_values[edge]
            label = " ".join(f"{p}={v}" for p, v in state["state"].items()) or "no side input"
            findings.append((1 / FACTOR <= ratio <= FACTOR,
                             f"{state['edge']} with {label}: {state['value'] * 1e15:.4f} fF is {ratio:.3f} "
                             f"of {keys[edge]} (limit {FACTOR})"))
    return findings


def check(cells, corner_name, liberty_path, netlist_pattern, schematic_pattern, folder, measured=None):
    """Judges every input pin of the cells; returns (passed, report lines)."""
    lines = []
    passed = True
    try:
        library = liberty.read(liberty_path)
        units = liberty.Units(library)
    except liberty.LibertyError as error:
        return False, [f"FAIL {liberty_path}: {error}"]
    for cell in cells:
        try:
            if measured is not None and cell in measured:
                results = measured[cell]
            else:
                results = measure(cell, corner_name, netlist_pattern.format(cell=cell),
                                  schematic_pattern.format(cell=cell), os.path.join(folder, corner_name))
        except MeasureError as error:
            lines.append(f"FAIL {cell}: {error}")
            passed = False
            continue
        if not results:
            lines.append(f"note {cell}: no input pin")
            continue
        try:
            cell_group = liberty.find_cell(library, cell)
        except liberty.LibertyError as error:
            lines.append(f"FAIL {cell}: {error}")
            passed = False
            continue
        for pin, states in results.items():
            try:
                pin_group = liberty.find_pin(cell_group, pin)
            except liberty.LibertyError as error:
                lines.append(f"FAIL {cell}/{pin}: {error}")
                passed = False
                continue
            for ok, text in judge(states, pin_group, units):
                lines.append(f"{'pass' if ok else 'FAIL'} {cell}/{pin}: {text}")
                passed = passed and ok
    return passed, lines


def library_cells(config):
    with open(config, "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]


def main():
    parser = argparse.ArgumentParser(description="Liberty pin capacitance against an own ngspice bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--liberty", help="default: build/lib/ivhalf__CORNER.lib")
    parser.add_argument("--cells", nargs="*", help="default: the library's cells")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--schematic", default="build/xschem/{cell}.spice")
    parser.add_argument("--work", default="build/measure/pincap")
    args = parser.parse_args()
    os.chdir(ROOT)
    cells = args.cells or library_cells("signoff/ivhalf.toml")
    passed, lines = check(cells, args.corner, args.liberty or f"build/lib/ivhalf__{args.corner}.lib",
                          args.netlist, args.schematic, args.work)
    print("\n".join(lines))
    print(f"pin capacitance at {args.corner}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
