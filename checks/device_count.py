#!/usr/bin/env python3

import re
import sys
from pathlib import Path

from picks import PickError, instances

# transistors expected in each extracted adder and sequential cell, and in each module as the sum of its cells
EXPECTED = {
    "ivhalf__ha16_1": 16,
    "ivhalf__ha18_1": 18,
    "ivhalf__haxs_1": 18,
    "ivhalf__or2_1": 6,
    "ivhalf__fa28_1": 28,
    "ivhalf__dfxtp_1": 24,
    "ivhalf_fa38": 38,
}
MODULES = {"ivhalf_fa38": "modules/ivhalf_fa38.v"}
KINDS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
NETLIST = "build/extracted/{cell}.spice"

# element letters of devices and of the wiring parasitics that extraction adds
DEVICE_LETTERS = "xmdqj"
PARASITIC_LETTERS = "crl"

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
# plain numbers are um as Magic and xschem write them, and a suffix u or n is read as SI
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3}
WIDTH_RANGE = (0.1, 100.0)


class NetlistError(Exception):
    pass


def logical_lines(text, path):
    """Join '+' continuations onto their line and drop comments; yield (number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return [(number, line) for number, line in lines]


def parse_number(text):
    text = text.strip()
    if len(text) >= 2 and text[0] + text[-1] in ("''", '""', "{}"):
        text = text[1:-1].strip()
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_count(text):
    value = parse_number(text)
    if value is None or value < 1 or value != int(value):
        return None
    return int(value)


def subckt_body(lines, cell, path):
    starts = [index for index, (_, line) in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]]
    if not starts:
        raise NetlistError(f"{path} has no .subckt {cell}")
    if len(starts) > 1:
        raise NetlistError(f"{path} defines .subckt {cell} {len(starts)} times")
    body = []
    for number, line in lines[starts[0] + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            return body
        if keyword == ".subckt":
            raise NetlistError(f"{path}:{number}: .subckt inside .subckt {cell}")
        body.append((number, line))
    raise NetlistError(f"{path}: .subckt {cell} has no .ends")


def read_device(number, line, path):
    """Return (name, model, width, count) of one device line."""
    tokens = line.split()
    positional = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{path}:{number}: cannot read '{token}'")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{path}:{number}: '{token}' follows the parameters")
        else:
            positional.append(token)
    name = positional[0]
    letter = name[0].lower()
    if letter == "m" and len(positional) != 6:
        raise NetlistError(f"{path}:{number}: {name} has {len(positional) - 2} terminals, not 4")
    if len(positional) < 3:
        raise NetlistError(f"{path}:{number}: {name} has no terminals or no model")
    model = positional[-1]

    if "w" not in parameters:
        raise NetlistError(f"{path}:{number}: {name} has no W")
    width = parse_number(parameters["w"])
    if width is None:
        raise NetlistError(f"{path}:{number}: cannot read W={parameters['w']} of {name}")
    if not WIDTH_RANGE[0] <= width <= WIDTH_RANGE[1]:
        raise NetlistError(f"{path}:{number}: W={parameters['w']} of {name} is no width in um")

    counts = {}
    for key in ("m", "nf"):
        counts[key] = 1
        if key in parameters:
            counts[key] = parse_count(parameters[key])
            if counts[key] is None:
                raise NetlistError(f"{path}:{number}: cannot read {key}={parameters[key]} of {name}")
    # W is the total of all fingers, as in the kit's BSIM4 models, so nf does not multiply it
    return name, model, width * counts["m"], counts["m"]


def read_devices(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} cannot be read: {error}")

    devices = []
    for number, line in subckt_body(logical_lines(text, path), cell, path):
        letter = line[0].lower()
        if letter in PARASITIC_LETTERS:
            continue
        if letter not in DEVICE_LETTERS:
            raise NetlistError(f"{path}:{number}: cannot read '{line}'")
        devices.append(read_device(number, line, path))
    return devices


def check(cell, path, expected):
    """Return (findings, device count, total gate width in um)."""
    try:
        devices = read_devices(path, cell)
    except NetlistError as error:
        return [f"error: {error}"], None, None
    findings = []
    for name, model, _, _ in devices:
        if model.lower() not in KINDS:
            findings.append(f"{name} is a {model}, not a g5v0d10v5 transistor")
    count = sum(multiplier for _, _, _, multiplier in devices)
    if expected is not None and count != expected:
        findings.append(f"{count} devices, {expected} expected")
    width = sum(width for _, _, width, _ in devices)
    return findings, count, width


def check_module(module, verilog, pattern, expected):
    """The sums over the module's instances of their extracted cells' counts and widths."""
    try:
        parts = instances(verilog, module)
    except PickError as error:
        return [f"error: {error}"], None, None
    findings = []
    count = 0
    width = 0.0
    for name, cell, _ in parts:
        cell_findings, cell_count, cell_width = check(cell, pattern.replace("{cell}", cell), EXPECTED.get(cell))
        findings += [f"{name} ({cell}): {finding}" for finding in cell_findings]
        if cell_count is None:
            return findings, None, None
        count += cell_count
        width += cell_width
    if count != expected:
        findings.append(f"{count} devices, {expected} expected")
    return findings, count, width


def main(arguments):
    usage = "usage: device_count.py [--netlist PATTERN] [--module-file VERILOG] [CELL ...]"
    pattern = NETLIST
    modules = dict(MODULES)
    while arguments[:1] in (["--netlist"], ["--module-file"]):
        if len(arguments) < 2:
            print(usage, file=sys.stderr)
            return 2
        if arguments[0] == "--netlist":
            pattern = arguments[1]
        else:
            modules = {module: arguments[1] for module in MODULES}
        arguments = arguments[2:]
    cells = arguments or list(EXPECTED)
    unknown = [cell for cell in cells if cell not in EXPECTED]
    if unknown or any(argument.startswith("-") for argument in cells):
        print(f"{usage}, with CELL one of {' '.join(EXPECTED)}", file=sys.stderr)
        return 2

    failed = 0
    for cell in cells:
        path = pattern.replace("{cell}", cell)
        try:
            if cell in modules:
                findings, count, width = check_module(cell, modules[cell], pattern, EXPECTED[cell])
            else:
                findings, count, width = check(cell, path, EXPECTED[cell])
        except Exception as error:
            # a crash is a failure, never a pass
            findings, count, width = [f"error: {type(error).__name__}: {error}"], None, None
        for finding in findings:
            print(f"{cell}: {finding}")
        if count is not None:
            print(f"{cell}: {count} devices, gate width {width:.3f} um")
        if findings:
            failed += 1
            print(f"{cell}: device count fail")
        else:
            print(f"{cell}: device count pass")
    if failed:
        print(f"device count fail ({failed} of {len(cells)} cells)")
        return 1
    print(f"device count pass ({len(cells)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
