#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.chdir(ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
from harness import case, expect, run_cases  # noqa: E402

BENCH = "measure/fill_leakage.py"
CASES = "tests/cases/fill"
WORK = "build/measure/fill_tests"
NETLIST = "build/extracted/ivhalf__fill_1.spice"
CORNERS = ("tt_025C_3v30", "ss_100C_3v00")
FIGURE = "fill.leakage_pa"
# the bound is the specification's; a private configuration can stand in while one is drawn
CONFIG = os.environ.get("IVHALF_CONFIG", "signoff/ivhalf.toml")


def bound():
    with open(CONFIG, "rb") as stream:
        specs = [s for s in tomllib.load(stream).get("spec", []) if s.get("figure") == FIGURE]
    expect(len(specs) == 1, f"{CONFIG} holds {len(specs)} [[spec]] rows for {FIGURE}")
    expect("max" in specs[0], f"the {FIGURE} row of {CONFIG} has no max")
    return float(specs[0]["max"])


def run(name, netlist, corner="tt_025C_3v30", path=None):
    """Exit status and printed leakage of one bench run, as signoff runs it."""
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    for key in [k for k in environment if k.startswith("SIGNOFF_")]:
        del environment[key]
    result = subprocess.run([sys.executable, BENCH, "--corner", corner, "--netlist", netlist,
                             "--work", os.path.join(WORK, name)],
                            capture_output=True, text=True, env=environment, timeout=600)
    output = (result.stdout + result.stderr).strip()
    print("    " + output.replace("\n", "\n    "))
    figures = re.findall(r"^leakage_pa = (\S+)$", result.stdout, re.MULTILINE)
    return result.returncode, [float(value) for value in figures]


def within(status, figures):
    return status == 0 and len(figures) == 1 and 0 <= figures[0] <= bound()


def judged(name, netlist, corner="tt_025C_3v30"):
    return within(*run(name, netlist, corner))


def leak_netlist(name, ohms):
    path = os.path.join(WORK, f"{name}.spice")
    with open(path, "w") as stream:
        stream.write(f"* ivhalf__fill_1 with {ohms:.6g} ohm between the rails\n"
                     ".subckt ivhalf__fill_1 VGND VNB VPB VPWR\n"
                     f"Rleak VPWR VGND {ohms:.6g}\n"
                     ".ends ivhalf__fill_1\n")
    return path


# the filler as drawn

@case
def fill_real_tt_025C_3v30_passes():
    expect(judged("real_tt", NETLIST, "tt_025C_3v30"))


@case
def fill_real_ss_100C_3v00_passes():
    expect(judged("real_ss", NETLIST, "ss_100C_3v00"))


# leaks

@case
def fill_leak_between_rails_fails():
    status, figures = run("leak", f"{CASES}/leak.spice")
    expect(status == 0 and figures and abs(figures[0] - 3.3) < 0.01, "the bench should print 3.3 pA")
    expect(not within(status, figures))


@case
def fill_leak_from_well_fails():
    expect(not judged("well_leak", f"{CASES}/well_leak.spice"))


@case
def fill_leak_just_past_bound_fails():
    # 3.3 V across the resistor at tt_025C_3v30
    path = leak_netlist("just_past", 3.3 / (bound() * 1.02e-12))
    expect(not judged("just_past", path))


@case
def fill_leak_just_under_bound_passes():
    path = leak_netlist("just_under", 3.3 / (bound() * 0.98e-12))
    expect(judged("just_under", path))


# inputs that cannot be judged

@case
def fill_missing_netlist_fails():
    status, figures = run("missing", f"{WORK}/absent.spice")
    expect(status != 0 and not figures)


@case
def fill_truncated_netlist_fails():
    status, figures = run("truncated", f"{CASES}/truncated.spice")
    expect(status != 0 and not figures)


@case
def fill_ngspice_error_fails():
    status, figures = run("broken", f"{CASES}/broken.spice")
    expect(status != 0 and not figures)


@case
def fill_ngspice_missing_fails():
    empty = os.path.join(WORK, "empty_path")
    os.makedirs(empty, exist_ok=True)
    status, figures = run("no_ngspice", NETLIST, path=empty)
    expect(status != 0 and not figures)


@case
def fill_unknown_corner_fails():
    status, figures = run("corner", NETLIST, corner="ff_n40C_3v60")
    expect(status != 0 and not figures)


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    return run_cases()


if __name__ == "__main__":
    sys.exit(main())
