import math
import os
import re
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "ivhalf.limits.toml")
SUPPLIES = {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


class MeasureError(Exception):
    pass


def corner(name, limits=LIMITS):
    try:
        with open(limits, "rb") as stream:
            corners = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {limits}: {error}")
    found = [c for c in corners if c.get("name") == name]
    if len(found) != 1:
        raise MeasureError(f"{limits} has no corner {name}")
    entry = found[0]
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise MeasureError(f"corner {name} has no {key}")
    return {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}


def model_lines(process, temp):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    path = os.path.join(pdk, MODELS)
    if not os.path.isfile(path):
        raise MeasureError(f"no model library at {path}")
    return [f".lib {path} {process}", f".temp {temp:g}"]


def read_subckt(path, cell):
    """Port list and element lines of one subcircuit in a SPICE file."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    body = []
    info = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
            body = []
            continue
        if ports is not None and words[0].lower().startswith(".ends"):
            return ports, body, info
        if ports is not None:
            if words[0] == "*.PININFO":
                for item in words[1:]:
                    pin, _, kind = item.partition(":")
                    info[pin] = kind
            elif not words[0].startswith("*"):
                body.append(words)
    raise MeasureError(f"{path} has no complete subcircuit {cell}")


def input_pins(schematic, cell):
    """Inputs by the schematic's PININFO, in port order."""
    ports, _, info = read_subckt(schematic, cell)
    if not info:
        raise MeasureError(f"{schematic}: {cell} has no PININFO line")
    missing = [p for p in ports if p not in info]
    if missing:
        raise MeasureError(f"{schematic}: no direction for {', '.join(missing)}")
    return [p for p in ports if info[p] == "I"], [p for p in ports if info[p] == "O"]


def run_ngspice(folder, deck_name, deck_text, expected):
    """Runs one deck in batch mode and returns the named figures that it printed."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    with open(os.path.join(folder, deck_name), "w") as stream:
        stream.write(deck_text)
    log = os.path.join(folder, deck_name.rsplit(".", 1)[0] + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice on {folder}/{deck_name} ran past 30 minutes")
    output = result.stdout + result.stderr
    with open(log, "w") as stream:
        stream.write(output)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode}; see {log}")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(Error|error)\b", line) or "failed" in line.lower()]
    if errors:
        raise MeasureError(f"ngspice reported '{errors[0].strip()}'; see {log}")
    figures = {}
    for line in output.splitlines():
        match = re.match(r"\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", line, re.IGNORECASE)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing[:4])}; see {log}")
    bad = [name for name in expected if not math.isfinite(figures[name])]
    if bad:
        raise MeasureError(f"ngspice printed a non-finite {bad[0]}; see {log}")
    return figures


def relative_error(measured, reference):
    if reference == 0:
        return math.inf if measured != 0 else 0.0
    return abs(measured - reference) / abs(reference)
