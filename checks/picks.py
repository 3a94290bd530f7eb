#!/usr/bin/env python3
"""usage: checks/picks.py REPORT VERILOG MODULE COUNT [half|full], from the project root"""
import re
import sys
from pathlib import Path

STUDIES = {"half": "Half-adder comparison", "full": "Full-adder comparison"}
SECTION = "Smallest rival"
# adders are told by their pins, under the library's names or the kit's; a half
# adder has no carry in
OUTPUTS = ({"S", "CO"}, {"SUM", "COUT"})
CARRY_INS = {"CI", "CIN"}
FULL_ADDER_PINS = ({"A", "B", "CI", "S", "CO"}, {"A", "B", "CIN", "SUM", "COUT"})
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1",
                "assign", "parameter", "localparam", "genvar"}
IDENTIFIER = r"[A-Za-z_][\w$]*"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+(?:#\s*\(.*?\)\s*)?({IDENTIFIER})\s*\((.*)\)", re.DOTALL)
CONNECTION = re.compile(rf"\s*\.({IDENTIFIER})\s*\(.*\)\s*", re.DOTALL)


class PickError(Exception):
    pass


# report

def headings(lines):
    """(index, title, underline character) of every reStructuredText title underlined alone."""
    found = []
    for index in range(len(lines) - 1):
        title, rule = lines[index].strip(), lines[index + 1].strip()
        if title and rule and len(set(rule)) == 1 and not rule[0].isalnum() \
                and len(rule) >= len(title) and lines[index] == lines[index].lstrip():
            found.append((index, title, rule[0]))
    return found


def section(lines, marks, title, start=0, stop=None):
    """(first, end) line indices of the body of the first section named title between start and stop."""
    stop = len(lines) if stop is None else stop
    levels = []
    for index, name, mark in marks:
        if mark not in levels:
            levels.append(mark)
    for position, (index, name, mark) in enumerate(marks):
        if index < start or index >= stop or name != title:
            continue
        end = stop
        for later, _, later_mark in marks[position + 1:]:
            if levels.index(later_mark) <= levels.index(mark):
                end = min(end, later)
                break
        return index + 2, end
    return None


def read_pick(path, kind="half"):
    study = STUDIES[kind]
    path = Path(path)
    if not path.is_file():
        raise PickError(f"{path}: no such report")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PickError(f"{path}: unread report: {error}") from None
    marks = headings(lines)
    span = section(lines, marks, study)
    if span is None:
        raise PickError(f"{path}: no section '{study}'")
    found = section(lines, marks, SECTION, *span)
    if found is None:
        raise PickError(f"{path}: no section '{SECTION}' in '{study}'")
    text = " ".join(line.strip() for line in lines[found[0]:found[1]])
    if re.search(r"\btie for the smallest rival\b", text):
        raise PickError(f"{path}: the study ends in a tie, so it picks no {kind} adder")
    names = sorted(set(re.findall(rf"({IDENTIFIER}) is the smallest rival\b", text)))
    if not names:
        raise PickError(f"{path}: '{SECTION}' names no smallest rival")
    if len(names) > 1:
        raise PickError(f"{path}: '{SECTION}' names {len(names)} smallest rivals: {', '.join(names)}")
    return names[0]


# module

def split_top(text):
    """Pieces of text between the commas that no bracket encloses."""
    pieces = [""]
    depth = 0
    for char in text:
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
        if char == "," and depth == 0:
            pieces.append("")
        else:
            pieces[-1] += char
    return pieces


def instances(path, module):
    """(instance, cell, pins) of every instance in the module, from named connections."""
    path = Path(path)
    if not path.is_file():
        raise PickError(f"{path}: no such Verilog file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PickError(f"{path}: unread Verilog: {error}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    bodies = re.findall(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if len(bodies) != 1:
        raise PickError(f"{path}: {len(bodies)} definitions of module {module}")
    statements = bodies[0].split(";")
    header = statements.pop(0).strip()
    if header and not re.fullmatch(r"(#\s*\(.*\)\s*)?\(.*\)", header, re.DOTALL):
        raise PickError(f"{path}: unread header of module {module}: {header}")
    if statements and statements[-1].strip():
        raise PickError(f"{path}: unterminated statement in module {module}: {statements[-1].strip()}")
    found = []
    for statement in statements[:-1]:
        statement = statement.strip()
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise PickError(f"{path}: unread statement in module {module}: {statement}")
        cell, name, connections = match.groups()
        pins = []
        for part in split_top(connections):
            connection = CONNECTION.fullmatch(part)
            if not connection:
                raise PickError(f"{path}: instance {name} has a connection that is not by name: {part.strip()}")
            pins.append(connection.group(1))
        found.append((name, cell, set(pins)))
    if not found:
        raise PickError(f"{path}: module {module} holds no instance")
    return found


def adders(path, module, kind="half"):
    found = []
    for name, cell, pins in instances(path, module):
        if kind == "full":
            wanted = any(full <= pins for full in FULL_ADDER_PINS)
        else:
            wanted = any(outputs <= pins for outputs in OUTPUTS) and not pins & CARRY_INS
        if wanted:
            found.append((name, cell))
    return found


def check(report_path, verilog_path, module, count, kind="half"):
    """Problems of the module's adders of one kind against that study's pick; an empty list is a pass."""
    pick = read_pick(report_path, kind)
    found = adders(verilog_path, module, kind)
    problems = []
    if len(found) != count:
        problems.append(f"{module} holds {len(found)} {kind} adders, not {count}")
    for name, cell in found:
        if cell != pick:
            problems.append(f"{module}: {name} is {cell}, not the study's pick {pick}")
    return pick, found, problems


def main(argv):
    if len(argv) not in (5, 6) or not argv[4].isdigit() or argv[5:] and argv[5] not in STUDIES:
        print(__doc__.strip())
        return 2
    report_path, verilog_path, module, count = argv[1], argv[2], argv[3], int(argv[4])
    kind = argv[5] if len(argv) == 6 else "half"
    try:
        pick, adders, problems = check(report_path, verilog_path, module, count, kind)
    except PickError as error:
        print(f"picks: failed: {error}")
        return 1
    for problem in problems:
        print(f"  {problem}")
    if problems:
        print(f"picks: failed: {len(problems)} problems in {verilog_path}")
        return 1
    names = ", ".join(name for name, _ in adders)
    print(f"picks: {module} holds {count} {kind} adders of the study's pick {pick} ({names})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
