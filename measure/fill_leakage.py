#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, MeasureError, corner, model_lines, read_subckt, run_ngspice

# each port and the source that holds it; the wells sit at their rails
RAILS = (("VGND", "vvgnd", 0), ("VNB", "vvnb", 0), ("VPB", "vvpb", 1), ("VPWR", "vvpwr", 1))


def header_lines(settings):
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        try:
            with open(header) as stream:
                return stream.read().splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read {header}: {error.strerror}")
    return model_lines(settings["process"], settings["temp"])


def deck(netlist, cell, settings):
    ports, _, _ = read_subckt(netlist, cell)
    missing = [name for name, _, _ in RAILS if name not in ports]
    if missing:
        raise MeasureError(f"{netlist}: {cell} has no port {', '.join(missing)}")
    extra = [port for port in ports if port not in {name for name, _, _ in RAILS}]
    if extra:
        raise MeasureError(f"{netlist}: {cell} has ports other than the rails and wells: {', '.join(extra)}")
    vdd = settings["vdd"]
    lines = [f"rail leakage of {cell} at {settings['name']}"] + header_lines(settings)
    lines.append(f".include {os.path.abspath(netlist)}")
    # the default gmin of 1e-12 S would put 3.3 pA across every junction, more than the bound
    lines.append(".option gmin=1e-15")
    for name, source, level in RAILS:
        lines.append(f"{source} {name.lower()} 0 {level * vdd:g}")
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell}")
    # current drawn from VPWR and VPB together, which is the current that reaches VGND and VNB
    lines += [".control", "op",
              "let leakage_pa = -(i(vvpwr) + i(vvpb)) * 1e12",
              "print leakage_pa",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(netlist, cell, corner_name, folder):
    """Leakage between the rails in pA, from an operating point of the netlist."""
    settings = corner(corner_name)
    text = deck(netlist, cell, settings)
    return run_ngspice(folder, "fill.sp", text, ["leakage_pa"])["leakage_pa"]


def main():
    parser = argparse.ArgumentParser(description="leakage between the rails of the filler cell")
    parser.add_argument("--cell", default="ivhalf__fill_1")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/extracted/ivhalf__fill_1.spice"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.corner:
        parser.error("no corner: give --corner or run under signoff")
    os.chdir(ROOT)
    folder = args.work or os.path.join("build/measure/fill", args.corner)
    try:
        leakage = measure(args.netlist, args.cell, args.corner, folder)
    except MeasureError as error:
        print(f"fill leakage: {error}", file=sys.stderr)
        return 1
    # ngspice prints an open circuit as -0
    print(f"leakage_pa = {leakage + 0.0:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
