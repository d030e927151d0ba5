# Liberty reader

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from char import measure

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW",
         "capacitive_load_unit": "1pf"}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"

# Liberty tokens: blank, line continuation, comment, string, punctuation, word
TOKEN = re.compile(r'\s+|\\[ \t]*\r?\n|/\*.*?\*/|"[^"\n]*"|[(){}:;,]|(?:[^\s(){}:;,"\\/]|/(?!\*))+',
                   re.S)
PUNCTUATION = set("(){}:;,")


class LibertyError(ValueError):
    """A Liberty file, or the comparison's set-up, lacks or garbles what the comparison reads."""


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complex_values(self, name):
        return [arguments for key, arguments in self.complex if key == name]


@dataclass(frozen=True)
class Table:
    where: str
    slews: tuple
    loads: tuple
    values: tuple

    def at(self, slew, load):
        """Bilinear interpolation at one point, never past the table's ends."""
        for value, index, name in ((slew, self.slews, "index_1 (input slew)"),
                                   (load, self.loads, "index_2 (load)")):
            if not index[0] <= value <= index[-1]:
                raise LibertyError(f"{self.where}: {value:g} lies outside {name}, "
                                   f"which runs from {index[0]:g} to {index[-1]:g}")
        return measure.bilinear(self.slews, self.loads, self.values, slew, load)


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    input_pin: str
    capacitance: float
    tables: dict
    leakage: float
    state_leakage: dict


@dataclass(frozen=True)
class Library:
    path: Path
    name: str
    comment: str
    cell: Cell


def tokens(text, where):
    """Words, strings and punctuation of Liberty text, without blanks and comments."""
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{where}: cannot read Liberty text at {text[position:position + 40]!r}")
        token = match.group()
        position = match.end()
        if not (token[0].isspace() or token[0] == "\\" or token.startswith("/*")):
            found.append(token)
    return found


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def arguments(words, position, where):
    """Comma-separated arguments up to the closing parenthesis, and the position after it."""
    found, current = [], []
    while position < len(words):
        word = words[position]
        position += 1
        if word == ")":
            if current or found:
                found.append(" ".join(current))
            return found, position
        if word == ",":
            found.append(" ".join(current))
            current = []
        elif word in PUNCTUATION:
            raise LibertyError(f"{where}: unexpected {word!r} inside parentheses")
        else:
            current.append(unquote(word))
    raise LibertyError(f"{where}: parenthesis not closed before the end of the text")


def statements(words, position, group, where):
    """Read statements into `group` up to its closing brace; True if the brace was found."""
    while position < len(words):
        word = words[position]
        if word == "}":
            return position + 1, True
        if word in PUNCTUATION:
            raise LibertyError(f"{where}: unexpected {word!r}")
        following = words[position + 1] if position + 1 < len(words) else None

        # Read a simple attribute
        if following == ":":
            end = position + 2
            while end < len(words) and words[end] not in PUNCTUATION:
                end += 1
            if end >= len(words) or words[end] != ";" or end == position + 2:
                raise LibertyError(f"{where}: attribute {word} has no value ending in ';'")
            if word in group.attributes:
                raise LibertyError(f"{where}: attribute {word} appears twice in {group.kind} "
                                   f"({group.name})")
            group.attributes[word] = " ".join(unquote(value) for value in words[position + 2:end])
            position = end + 1

        # Read a group or a complex attribute
        elif following == "(":
            values, position = arguments(words, position + 2, where)
            if position < len(words) and words[position] == "{":
                child = Group(word, values)
                position, closed = statements(words, position + 1, child, where)
                if not closed:
                    raise LibertyError(f"{where}: group {word} ({child.name}) is not closed; "
                                       "is the file truncated?")
                group.groups.append(child)
            else:
                group.complex.append((word, values))
                if position < len(words) and words[position] == ";":
                    position += 1
        else:
            raise LibertyError(f"{where}: {word!r} is neither an attribute nor a group")
    return position, False


def parse(text, where):
    """Top-level statements of Liberty text, as the children of an unnamed group."""
    root = Group("", [])
    _, closed = statements(tokens(text, where), 0, root, where)
    if closed:
        raise LibertyError(f"{where}: '}}' without a matching '{{'")
    return root


def closing_brace(text, start, where):
    """Position of the brace that closes the one at `start`, skipping strings and comments."""
    depth = 0
    for match in re.finditer(r'"[^"\n]*"|/\*.*?\*/|[{}]', text[start:], re.S):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
            if depth == 0:
                return start + match.start()
    raise LibertyError(f"{where}: group is not closed before the end of the file; "
                       "is the file truncated?")


def number(text, where):
    """One finite number, or a clear failure."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text!r} is not a finite number")
    return value


def numbers(text, where):
    return tuple(number(part.strip(), where) for part in text.split(","))


def attribute(group, name, where):
    if name not in group.attributes:
        raise LibertyError(f"{where}: no {name}")
    return group.attributes[name]


def only(items, what, where):
    if len(items) != 1:
        raise LibertyError(f"{where}: {len(items)} {what} where the comparison needs one")
    return items[0]


def templates(header):
    """Table template name to its two variables."""
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in header.children(kind):
            found[group.name] = (group.attributes.get("variable_1"),
                                 group.attributes.get("variable_2"))
    return found


def table(group, where, known):
    """One NLDM table, checked against its template and its own indices."""
    where = f"{where} {group.kind}"
    variables = known.get(group.name)
    if variables is None:
        raise LibertyError(f"{where}: template {group.name!r} is not defined in the library")
    if variables[0] not in SLEW_VARIABLES or variables[1] != LOAD_VARIABLE:
        raise LibertyError(f"{where}: template {group.name} has variables {variables[0]}, "
                           f"{variables[1]}; the comparison needs input slew, then load")

    # Read the indices
    indices = []
    for name in ("index_1", "index_2"):
        found = group.complex_values(name)
        if len(found) != 1 or len(found[0]) != 1:
            raise LibertyError(f"{where}: needs one {name} of its own")
        index = numbers(found[0][0], f"{where} {name}")
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {name} must rise strictly and hold two or more points")
        indices.append(index)

    # Read the values, one row per input slew
    found = group.complex_values("values")
    if len(found) != 1:
        raise LibertyError(f"{where}: needs one values attribute, has {len(found)}")
    rows = found[0]
    if len(rows) != len(indices[0]):
        raise LibertyError(f"{where}: values has {len(rows)} rows, "
                           f"index_1 has {len(indices[0])} points")
    values = []
    for count, text in enumerate(rows, 1):
        row = numbers(text, f"{where} values row {count}")
        if len(row) != len(indices[1]):
            raise LibertyError(f"{where}: values row {count} has {len(row)} values, "
                               f"index_2 has {len(indices[1])} points")
        values.append(row)
    return Table(where, indices[0], indices[1], tuple(values))


def cell_view(group, where, known):
    """Area, input capacitance, tables and leakage of a one-input cell."""
    where = f"{where} cell {group.name}"
    area = number(attribute(group, "area", where), f"{where} area")

    # Find the input pin
    pins = group.children("pin")
    pin = only([pin for pin in pins if pin.attributes.get("direction") == "input"],
               "input pins", where)
    capacitance = number(attribute(pin, "capacitance", f"{where} pin {pin.name}"),
                         f"{where} pin {pin.name} capacitance")
    if capacitance <= 0:
        raise LibertyError(f"{where}: pin {pin.name} capacitance {capacitance:g} is not positive")

    # Find the arcs from the input pin
    outputs = [output for output in pins if output.attributes.get("direction") == "output"]
    arcs = {}
    for kind in ("timing", "internal_power"):
        arcs[kind] = only([arc for output in outputs for arc in output.children(kind)
                           if arc.attributes.get("related_pin") == pin.name],
                          f"{kind} groups related to pin {pin.name}", where)

    # Read the tables
    tables = {}
    for arc, kinds in (("timing", TIMING_TABLES), ("internal_power", POWER_TABLES)):
        for kind in kinds:
            found = arcs[arc].children(kind)
            if not found:
                raise LibertyError(f"{where}: {arc} from pin {pin.name} has no {kind} table")
            tables[kind] = table(only(found, f"{kind} tables", where), where, known)

    # Read the leakage
    leakage = number(attribute(group, "cell_leakage_power", where), f"{where} cell_leakage_power")
    states = {}
    for state in group.children("leakage_power"):
        when = attribute(state, "when", f"{where} leakage_power")
        if when in states:
            raise LibertyError(f"{where}: leakage_power for {when!r} appears twice")
        states[when] = number(attribute(state, "value", f"{where} leakage_power {when!r}"),
                              f"{where} leakage_power {when!r}")
    if not states:
        raise LibertyError(f"{where}: no leakage_power groups")
    return Cell(group.name, area, pin.name, capacitance, tables, leakage, states)


def library_units(header, where):
    """Check that the library uses the units that the report states."""
    found = {name: header.attributes.get(name) for name in ("time_unit", "voltage_unit",
                                                            "leakage_power_unit")}
    load = header.complex_values("capacitive_load_unit")
    if len(load) == 1 and len(load[0]) == 2:
        found["capacitive_load_unit"] = (f"{number(load[0][0], where + ' capacitive_load_unit'):g}"
                                         f"{load[0][1].lower()}")
    for name, expected in UNITS.items():
        if found.get(name) != expected:
            raise LibertyError(f"{where}: {name} is {found.get(name)}; the comparison needs {expected}")


def cell_group(path, cell):
    """Library name, leading comment, one cell's group and the table templates of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    text = path.read_text()
    where = path.name

    # Read the library header
    opening = re.search(r'(?<![\w])library\s*\(\s*"?([^")]*?)"?\s*\)\s*\{', text)
    if not opening:
        raise LibertyError(f"{where}: no library group")
    first_cell = re.compile(r"(?<![\w])cell\s*\(").search(text, opening.end())
    header = parse(text[opening.end():first_cell.start() if first_cell else len(text)], where)
    library_units(header, where)
    comment = re.match(r"\s*/\*\s*(.*?)\s*\*/", text, re.S)

    # Find the cell's group by matching braces
    matches = list(re.finditer(rf'(?<![\w])cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text))
    if not matches:
        raise LibertyError(f"{where}: no cell {cell}")
    if len(matches) > 1:
        raise LibertyError(f"{where}: cell {cell} appears {len(matches)} times")
    end = closing_brace(text, matches[0].end() - 1, f"{where} cell {cell}")
    group = only(parse(text[matches[0].start():end + 1], where).children("cell"), "cells", where)
    return opening.group(1), comment.group(1) if comment else "", group, templates(header)


def read_library(path, cell):
    """One cell of a Liberty file, with the library's name and leading comment."""
    path = Path(path)
    name, comment, group, known = cell_group(path, cell)
    return Library(path, name, comment, cell_view(group, path.name, known))


@dataclass(frozen=True)
class Constraint:
    """A constraint table over one or two slew indices."""
    where: str
    indices: tuple
    values: tuple

    def at(self, *slews):
        """Linear or bilinear interpolation, never past the table's ends."""
        if len(slews) != len(self.indices):
            raise LibertyError(f"{self.where}: {len(slews)} slews for a table of "
                               f"{len(self.indices)} indices")
        if len(slews) == 1:
            return measure.interpolate(self.indices[0], self.values, slews[0])
        return measure.bilinear(*self.indices, self.values, *slews)


def constraint(group, where, known):
    """One constraint table: each index a slew, and its values."""
    where = f"{where} {group.kind}"
    variables = known.get(group.name)
    if variables is None:
        raise LibertyError(f"{where}: template {group.name!r} is not defined in the library")
    variables = [variable for variable in variables if variable]
    if not variables or any(not variable.endswith("_pin_transition") for variable in variables):
        raise LibertyError(f"{where}: template {group.name} has variables "
                           f"{', '.join(map(str, variables))}; a constraint needs pin slews")

    # Read the indices
    indices = []
    for position in range(1, len(variables) + 1):
        found = group.complex_values(f"index_{position}")
        if len(found) != 1 or len(found[0]) != 1:
            raise LibertyError(f"{where}: needs one index_{position} of its own")
        index = numbers(found[0][0], f"{where} index_{position}")
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: index_{position} must rise strictly and hold two or "
                               "more points")
        indices.append(index)

    # Read the values, one row per point of index_1 when there are two indices
    found = group.complex_values("values")
    if len(found) != 1:
        raise LibertyError(f"{where}: needs one values attribute, has {len(found)}")
    rows = [numbers(text, f"{where} values row {count}") for count, text in enumerate(found[0], 1)]
    if len(indices) == 1:
        if len(rows) != 1 or len(rows[0]) != len(indices[0]):
            raise LibertyError(f"{where}: values do not fit index_1 of {len(indices[0])} points")
        return Constraint(where, tuple(indices), rows[0])
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyError(f"{where}: values do not fit indices of {len(indices[0])} by "
                           f"{len(indices[1])} points")
    return Constraint(where, tuple(indices), tuple(rows))
