#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty
from common import ROOT, SUPPLIES, MeasureError, corner, input_pins, model_lines, read_subckt, \
    relative_error, run_ngspice

TOLERANCE = 0.10
SETTLE = 5e-9
STEP = 10e-12
LEAK_SPAN = 1e-9
SETTLED = 0.01


class Event:
    """One input edge pair: the pin moves away from its start level and back, other inputs held.

    VPB is the n-well, which tap_1 ties to VPWR, so its charge is drawn from the same supply.
    """

    def __init__(self, cell, pin, start=0, side=None, table=None, other_load=0.0, supplies=("VPWR", "VPB")):
        self.cell = cell
        self.pin = pin
        self.start = start
        self.side = dict(side or {})
        self.table = table
        self.other_load = other_load
        self.supplies = tuple(supplies)


def grid_point(library, cell_name, event, outputs, slew_index=None, load_index=None):
    """Slew and load of one grid point of the target table, in seconds and farads."""
    units = liberty.Units(library)
    target = event.table or (outputs[0] if len(outputs) == 1 else None)
    if target is None:
        raise MeasureError(f"{cell_name} has several outputs; name the table's output")
    group = power_group(library, cell_name, target, event)
    tables = [liberty.Table(group.child(kind), library) for kind in ("rise_power", "fall_power")]
    axis = tables[0].axis(liberty.SLEW_VARIABLES)
    slews = tables[0].indices[axis]
    if tables[0].axis(liberty.LOAD_VARIABLES) != 1 - axis:
        raise MeasureError(f"{cell_name}/{target}: the power table is not by slew and load")
    loads = tables[0].indices[1 - axis]
    for table in tables[1:]:
        if table.indices[axis] != slews or table.indices[1 - axis] != loads:
            raise MeasureError(f"{cell_name}/{target}: rise_power and fall_power have different grids")
    slew_index = len(slews) // 2 if slew_index is None else slew_index
    load_index = len(loads) // 2 if load_index is None else load_index
    return {"target": target, "slew_index": slew_index, "load_index": load_index, "axis": axis,
            "slew": slews[slew_index] * units.time, "load": loads[load_index] * units.capacitance}


def power_group(library, cell_name, output, event):
    cell = liberty.find_cell(library, cell_name)
    pin = liberty.find_pin(cell, output)
    candidates = [g for g in pin.children("internal_power")
                  if g.attributes.get("related_pin", "").split() == [event.pin]]
    if not candidates:
        raise MeasureError(f"{cell_name}/{output}: no internal_power related to {event.pin}")
    conditioned = [g for g in candidates if "when" in g.attributes]
    if conditioned:
        matching = []
        for group in conditioned:
            states = liberty.when_states(group.attributes["when"])
            if all(event.side.get(p) == v for p, v in states.items()) and event.pin not in states:
                matching.append(group)
        if len(matching) != 1:
            raise MeasureError(f"{cell_name}/{output}: {len(matching)} internal_power groups of {event.pin} "
                               f"match {event.side}")
        return matching[0]
    if len(candidates) != 1:
        raise MeasureError(f"{cell_name}/{output}: {len(candidates)} internal_power groups of {event.pin}")
    return candidates[0]


def ramp_time(slew, shares, edge):
    return slew * shares["derate"] / shares[edge]


def write_deck(event, ports, outputs, netlist, settings, slew, loads, shares):
    vdd = settings["vdd"]
    first_edge = "fall" if event.start else "rise"
    second_edge = "rise" if event.start else "fall"
    first_ramp = ramp_time(slew, shares, first_edge)
    second_ramp = ramp_time(slew, shares, second_edge)
    window = 20e-9 + 3 * max(first_ramp, second_ramp)
    first = SETTLE
    second = first + window
    stop = second + window + SETTLE
    low, high = (vdd, 0.0) if event.start else (0.0, vdd)

    lines = [f"internal energy of {event.cell}, {event.pin} edges with {event.side or 'no side input'}"]
    lines += model_lines(settings["process"], settings["temp"])
    lines.append(f".include {netlist}")
    lines.append(f"x1 {' '.join('n_' + p.lower() for p in ports)} {event.cell}")

    # each supply through its own source, so that its charge can be integrated apart
    for supply, level in SUPPLIES.items():
        if supply in ports:
            lines.append(f"v_{supply.lower()} n_{supply.lower()} 0 {vdd * level:g}")
    points = [(0.0, low), (first, low), (first + first_ramp, high), (second, high), (second + second_ramp, low)]
    lines.append(f"v_in n_{event.pin.lower()} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")")
    for pin, level in event.side.items():
        lines.append(f"v_side_{pin.lower()} n_{pin.lower()} 0 {vdd * level:g}")
    for output in outputs:
        lines.append(f"c_load_{output.lower()} n_{output.lower()} 0 {loads[output]:.6e}")

    lines.append(f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}")
    for label, begin in (("first", first), ("second", second)):
        end = begin + window
        for supply in event.supplies:
            name = supply.lower()
            lines.append(f".meas tran q_{name}_{label} integ i(v_{name}) from={begin:.6e} to={end:.6e}")
            lines.append(f".meas tran i_{name}_{label} avg i(v_{name}) from={begin - LEAK_SPAN:.6e} "
                         f"to={begin:.6e}")
        for output in outputs:
            lines.append(f".meas tran v_{output.lower()}_{label}_before find v(n_{output.lower()}) at={begin:.6e}")
            lines.append(f".meas tran v_{output.lower()}_{label}_after find v(n_{output.lower()}) at={end:.6e}")
    lines.append(".end")
    return "\n".join(lines) + "\n", window, (first_edge, second_edge)


def simulate(event, corner_name, netlist, schematic, slew, load, shares, folder):
    """Internal energy of both edges in joules, keyed by the input edge."""
    settings = corner(corner_name)
    vdd = settings["vdd"]
    ports, _, _ = read_subckt(netlist, event.cell)
    inputs, outputs = input_pins(schematic, event.cell)
    if event.pin not in inputs:
        raise MeasureError(f"{event.cell} has no input {event.pin}")
    if sorted(event.side) != sorted(p for p in inputs if p != event.pin):
        raise MeasureError(f"{event.cell}: the side inputs must be exactly {[p for p in inputs if p != event.pin]}")
    target = event.table or outputs[0]
    loads = {o: (load if o == target else event.other_load) for o in outputs}
    deck, window, edges = write_deck(event, ports, outputs, os.path.abspath(netlist), settings, slew, loads, shares)
    names = []
    for label in ("first", "second"):
        names += [f"q_{s.lower()}_{label}" for s in event.supplies] + [f"i_{s.lower()}_{label}" for s in event.supplies]
        names += [f"v_{o.lower()}_{label}_{when}" for o in outputs for when in ("before", "after")]
    figures = run_ngspice(folder, f"{event.cell}_{event.pin}.sp", deck, names)

    results = {}
    for label, edge in zip(("first", "second"), edges):
        rising = []
        directions = {}
        for output in outputs:
            before = figures[f"v_{output.lower()}_{label}_before"]
            after = figures[f"v_{output.lower()}_{label}_after"]
            settled = min(abs(after), abs(after - vdd)) <= SETTLED * vdd
            if not settled:
                raise MeasureError(f"{event.cell}/{output} has not settled {window * 1e9:.1f} ns after the "
                                   f"{edge} edge of {event.pin} ({after:.3f} V)")
            if abs(after - before) > vdd / 2:
                directions[output] = "rise" if after > before else "fall"
                if after > before:
                    rising.append(output)
        if target not in directions:
            raise MeasureError(f"{event.cell}/{target} does not switch on the {edge} edge of {event.pin}")
        # the source's current runs into its plus node, so charge drawn from a supply is the negative
        drawn = {}
        for supply in event.supplies:
            charge = -figures[f"q_{supply.lower()}_{label}"]
            leakage = -figures[f"i_{supply.lower()}_{label}"] * window
            drawn[supply] = (charge - leakage) * vdd
        load_energy = sum(loads[o] for o in rising) * vdd ** 2
        results[edge] = {"energy": sum(drawn.values()) - load_energy, "output": target,
                         "direction": directions[target], "switched": directions, "supplies": drawn}
    return results


def compare(library, event, measured, point):
    """Findings as (passed, text), measured energies in joules."""
    units = liberty.Units(library)
    group = power_group(library, event.cell, point["target"], event)
    findings = []
    for edge, result in measured.items():
        kind = "rise_power" if result["direction"] == "rise" else "fall_power"
        try:
            table = liberty.Table(group.child(kind), library)
            value = table.at(point["slew_index"], point["load_index"], point["axis"]) * units.energy
        except liberty.LibertyError as error:
            findings.append((False, f"{point['target']} {kind}: {error}"))
            continue
        error = relative_error(value, result["energy"])
        shares = ", ".join(f"{s} {e * 1e15:.3f}" for s, e in result["supplies"].items())
        findings.append((error <= TOLERANCE,
                         f"{event.pin} {edge}, {point['target']} {result['direction']}: {kind} "
                         f"{value * 1e15:.3f} fJ against {result['energy'] * 1e15:.3f} fJ "
                         f"({100 * error:.1f}%, limit {100 * TOLERANCE:.0f}%; drawn fJ: {shares})"))
    return findings


def check(event, corner_name, liberty_path, netlist, schematic, folder, measured=None,
          slew_index=None, load_index=None):
    """Returns (passed, report lines, measured energies)."""
    try:
        library = liberty.read(liberty_path)
        _, outputs = input_pins(schematic, event.cell)
        point = grid_point(library, event.cell, event, outputs, slew_index, load_index)
        shares = liberty.thresholds(library)
        if measured is None:
            measured = simulate(event, corner_name, netlist, schematic, point["slew"], point["load"], shares, folder)
        findings = compare(library, event, measured, point)
    except (liberty.LibertyError, MeasureError) as error:
        return False, [f"FAIL {event.cell}/{event.pin}: {error}"], measured
    lines = [f"{event.cell} at {corner_name}: slew {point['slew'] * 1e12:.2f} ps, load "
             f"{point['load'] * 1e15:.3f} fF (grid point {point['slew_index']}, {point['load_index']})"]
    lines += [f"{'pass' if ok else 'FAIL'} {event.cell}/{point['target']}: {text}" for ok, text in findings]
    return all(ok for ok, _ in findings), lines, measured


def main():
    parser = argparse.ArgumentParser(description="Liberty internal energy against a hand-built ngspice deck")
    parser.add_argument("--corner", default="tt_025C_3v30")
    parser.add_argument("--cell", default="ivhalf__inv_1")
    parser.add_argument("--pin", default="A")
    parser.add_argument("--side", default="", help="other inputs held, as B=1,C=0")
    parser.add_argument("--start", type=int, default=0, help="level of the pin before its first edge")
    parser.add_argument("--table", help="output whose table holds the event (default: the only output)")
    parser.add_argument("--point", help="grid point as SLEW_INDEX,LOAD_INDEX (default: the middle)")
    parser.add_argument("--supplies", default="VPWR,VPB", help="ports whose charge counts")
    parser.add_argument("--liberty", help="default: build/lib/ivhalf__CORNER.lib")
    parser.add_argument("--work", default="build/measure/energy")
    args = parser.parse_args()
    os.chdir(ROOT)
    side = {}
    for item in filter(None, args.side.split(",")):
        pin, _, level = item.partition("=")
        side[pin] = int(level)
    indices = [int(i) for i in args.point.split(",")] if args.point else [None, None]
    event = Event(args.cell, args.pin, args.start, side, args.table, supplies=args.supplies.split(","))
    passed, lines, _ = check(event, args.corner, args.liberty or f"build/lib/ivhalf__{args.corner}.lib",
                             f"build/extracted/{args.cell}.spice", f"build/xschem/{args.cell}.spice",
                             os.path.join(args.work, args.corner), slew_index=indices[0], load_index=indices[1])
    print("\n".join(lines))
    print(f"internal energy at {args.corner}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
