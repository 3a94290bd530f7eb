import math
import re


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            label = f'{kind}("{name}")' if name is not None else kind
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {label}, expected one")
        return found[0]

    def number(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name}: no attribute {key}")
        return to_number(self.attributes[key], f"{self.kind} {self.name}: {key}")


TOKEN = re.compile(r'''
    (?P<space>[ \t\r]+|\\[ \t]*\r?\n|\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|^*'\[\]<>=/~$#@%]+)
''', re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind in ("string", "punct", "word"):
            tokens.append((kind, value[1:-1] if kind == "string" else value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def parse(text):
    tokens = tokenize(text)
    index = 0

    def take(expect=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError(f"unexpected end of file, expected {expect or 'more'}")
        token = tokens[index]
        if expect is not None and token[1] != expect:
            raise LibertyError(f"line {token[2]}: expected '{expect}', found '{token[1]}'")
        index += 1
        return token

    def peek():
        return tokens[index] if index < len(tokens) else (None, None, None)

    def arguments():
        take("(")
        values = []
        while peek()[1] != ")":
            kind, value, line = take()
            if kind == "punct":
                raise LibertyError(f"line {line}: unexpected '{value}' in an argument list")
            values.append(value)
            if peek()[1] == ",":
                take(",")
            elif peek()[1] != ")":
                raise LibertyError(f"line {peek()[2]}: expected ',' or ')'")
        take(")")
        return values

    def body(group):
        while True:
            kind, value, line = peek()
            if value == "}":
                take("}")
                return
            if kind != "word":
                raise LibertyError(f"line {line}: expected a name, found '{value}'")
            take()
            following = peek()[1]
            if following == ":":
                take(":")
                kind, simple, line = take()
                if kind == "punct":
                    raise LibertyError(f"line {line}: '{value}' has no value")
                group.attributes[value] = simple
                take(";")
            elif following == "(":
                args = arguments()
                if peek()[1] == "{":
                    take("{")
                    child = Group(value, args, line)
                    body(child)
                    group.groups.append(child)
                else:
                    take(";")
                    group.complex.setdefault(value, []).append(args)
            else:
                raise LibertyError(f"line {line}: '{value}' is neither an attribute nor a group")

    kind, value, line = take()
    if value != "library":
        raise LibertyError(f"line {line}: the file does not start with a library group")
    library = Group("library", arguments(), line)
    take("{")
    body(library)
    if index != len(tokens):
        raise LibertyError(f"line {tokens[index][2]}: text after the library group")
    return library


def read(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}")
    return parse(text)


def to_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: '{text}' is not finite")
    return value


def number_list(text, where):
    return [to_number(item, where) for item in text.replace("\\", " ").split(",") if item.strip()]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_from_text(text, base, where):
    match = re.fullmatch(r"\s*([0-9.eE+\-]*)\s*([fpnumk]?)" + base + r"\s*", text)
    if not match:
        raise LibertyError(f"{where}: cannot read the unit '{text}'")
    return to_number(match.group(1) or "1", where) * SCALE[match.group(2)]


class Units:
    """SI value of one unit of each quantity in the file."""

    def __init__(self, library):
        attributes = library.attributes
        for key in ("time_unit", "voltage_unit"):
            if key not in attributes:
                raise LibertyError(f"library: no {key}")
        self.time = unit_from_text(attributes["time_unit"], "s", "time_unit")
        self.voltage = unit_from_text(attributes["voltage_unit"], "V", "voltage_unit")
        entries = library.complex.get("capacitive_load_unit")
        if not entries or len(entries) != 1 or len(entries[0]) != 2:
            raise LibertyError("library: capacitive_load_unit missing or not (number, unit)")
        factor = to_number(entries[0][0], "capacitive_load_unit")
        prefix = entries[0][1].strip().lower()
        if prefix not in ("ff", "pf", "nf", "uf"):
            raise LibertyError(f"capacitive_load_unit: unknown unit '{entries[0][1]}'")
        self.capacitance = factor * SCALE[prefix[0]]
        # internal power tables hold energy in capacitance unit times voltage unit squared
        self.energy = self.capacitance * self.voltage ** 2


def find_cell(library, name):
    return library.child("cell", name)


def find_pin(cell, name):
    pins = [g for g in cell.groups if g.kind == "pin" and name in g.args]
    if len(pins) != 1:
        raise LibertyError(f"cell {cell.name}: {len(pins)} pin groups for {name}, expected one")
    return pins[0]


class Table:
    def __init__(self, group, library):
        self.group = group
        where = f"{group.kind}({group.name})"
        template = None
        if group.name and group.name != "scalar":
            templates = [g for g in library.groups
                         if g.kind in ("power_lut_template", "lu_table_template") and g.name == group.name]
            if len(templates) != 1:
                raise LibertyError(f"{where}: template {group.name} is not defined once")
            template = templates[0]
        self.variables = []
        self.indices = []
        for position in (1, 2):
            variable = template.attributes.get(f"variable_{position}") if template else None
            index = group.complex.get(f"index_{position}") or (
                template.complex.get(f"index_{position}") if template else None)
            if variable is None and index is None:
                break
            if variable is None or index is None:
                raise LibertyError(f"{where}: index_{position} or variable_{position} missing")
            self.variables.append(variable)
            self.indices.append(number_list(index[0][0], f"{where} index_{position}"))
        rows = group.complex.get("values")
        if not rows:
            raise LibertyError(f"{where}: no values")
        self.values = [number_list(row, f"{where} values") for row in rows[0]]
        width = len(self.indices[1]) if len(self.indices) > 1 else len(self.indices[0]) if self.indices else 1
        height = len(self.indices[0]) if len(self.indices) > 1 else 1
        if len(self.values) != height or any(len(row) != width for row in self.values):
            raise LibertyError(f"{where}: values are not {height} by {width}")

    def axis(self, variables):
        for variable in variables:
            if variable in self.variables:
                return self.variables.index(variable)
        raise LibertyError(f"{self.group.kind}: none of {', '.join(variables)} is an index")

    def at(self, slew_index, load_index, slew_axis):
        if len(self.indices) != 2:
            raise LibertyError(f"{self.group.kind}: not a two-index table")
        if slew_axis == 0:
            return self.values[slew_index][load_index]
        return self.values[load_index][slew_index]


SLEW_VARIABLES = ("input_transition_time", "input_net_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)


def when_states(text):
    """Input levels that a conjunctive 'when' condition sets, as {pin: 0 or 1}."""
    states = {}
    cleaned = text.replace(" ", "").replace("(", "").replace(")", "")
    if not cleaned:
        return states
    for literal in re.split(r"&|\*", cleaned):
        negated = literal.startswith("!") or literal.endswith("'")
        name = literal.strip("!'")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or name in states:
            raise LibertyError(f"when '{text}' is not a conjunction of pins")
        states[name] = 0 if negated else 1
    return states


def thresholds(library):
    """Share of the swing between the slew thresholds, and the library's slew derate."""
    shares = []
    for edge in ("rise", "fall"):
        lower = library.number(f"slew_lower_threshold_pct_{edge}")
        upper = library.number(f"slew_upper_threshold_pct_{edge}")
        if not 0 <= lower < upper <= 100:
            raise LibertyError(f"slew thresholds of the {edge} edge are {lower} and {upper}")
        shares.append((upper - lower) / 100.0)
    derate = library.number("slew_derate_from_library") if "slew_derate_from_library" in library.attributes else 1.0
    if derate <= 0:
        raise LibertyError(f"slew_derate_from_library is {derate}")
    return {"rise": shares[0], "fall": shares[1], "derate": derate}
