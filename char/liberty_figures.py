# Liberty figures of the kit comparison

import re
from dataclasses import dataclass
from pathlib import Path

from char import measure
from char.liberty_reader import (LibertyError, attribute, cell_group, constraint, number,
                                 numbers, only, parse, read_library, table)

# Template variable of a pin's own power table
PIN_SLEW_VARIABLE = "input_transition_time"

# Tokens of a `when` condition: blank, pin name, operator
WHEN_TOKEN = re.compile(r"\s+|[A-Za-z_][A-Za-z0-9_]*|[!&|()]")


# Conditions
def when_tokens(text, where):
    """Pin names and operators of a `when` condition, without blanks."""
    found = []
    position = 0
    while position < len(text):
        match = WHEN_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{where}: cannot read when {text!r} at {text[position:]!r}")
        if not match.group().isspace():
            found.append(match.group())
        position = match.end()
    if not found:
        raise LibertyError(f"{where}: when {text!r} is empty")
    return found


def evaluate(text, state, where="when"):
    """Truth of a `when` condition for a state of pin name to level.

    The condition may use pin names, ! (not), & (and), | (or) and
    parentheses; & binds tighter than |. A name that the state does not hold
    or any other text fails.
    """
    words = when_tokens(text, where)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() or value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() and value
        return value

    def single():
        word = peek()
        if word is None:
            raise LibertyError(f"{where}: when {text!r} ends where a pin or '(' belongs")
        take()
        if word == "!":
            return not single()
        if word == "(":
            value = either()
            if peek() != ")":
                raise LibertyError(f"{where}: when {text!r} has an unclosed '('")
            take()
            return value
        if word in ("&", "|", ")"):
            raise LibertyError(f"{where}: when {text!r} has {word!r} where a pin belongs")
        if word not in state:
            raise LibertyError(f"{where}: when {text!r} names pin {word}, which the state "
                               f"({', '.join(sorted(state))}) does not hold")
        return bool(state[word])

    # Read the whole condition, with nothing left over
    value = either()
    if position != len(words):
        raise LibertyError(f"{where}: when {text!r} has {words[position]!r} after a whole "
                           "condition")
    return value


def leakage_in_state(group, state, where):
    """The leakage_power value in nW of the one group whose `when` holds in a state."""
    found = []
    for entry in group.children("leakage_power"):
        condition = attribute(entry, "when", f"{where} leakage_power")
        if evaluate(condition, state, f"{where} leakage_power"):
            found.append((condition, number(attribute(entry, "value", f"{where} {condition}"),
                                             f"{where} leakage_power {condition!r}")))
    if len(found) != 1:
        shown = ", ".join(f"{name}={int(bool(level))}" for name, level in state.items())
        raise LibertyError(f"{where}: {len(found)} leakage_power groups hold in state {shown}, "
                           "where the comparison needs one")
    return found[0][1]


# Library and cell
def holds_cell(path, cell):
    """Whether a Liberty file has a group for a cell; a missing file fails.

    The group's opening is only sought around each place the name occurs,
    because a search of the whole of the kit's file takes half a second.
    """
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    text = path.read_text()
    opening = re.compile(rf'(?<![\w])cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{')
    place = text.find(cell)
    while place != -1:
        if opening.search(text, max(0, place - 40), place + len(cell) + 40):
            return True
        place = text.find(cell, place + 1)
    return False


def operating_voltage(path):
    """Voltage of the library's default operating conditions."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    text = path.read_text()
    where = path.name

    # Read the library header, up to the first cell
    opening = re.search(r'(?<![\w])library\s*\(\s*"?([^")]*?)"?\s*\)\s*\{', text)
    if not opening:
        raise LibertyError(f"{where}: no library group")
    first_cell = re.compile(r"(?<![\w])cell\s*\(").search(text, opening.end())
    header = parse(text[opening.end():first_cell.start() if first_cell else len(text)], where)

    # Find the default conditions
    name = attribute(header, "default_operating_conditions", where)
    conditions = only([group for group in header.children("operating_conditions")
                       if group.name == name], f"operating_conditions groups named {name}", where)
    return number(attribute(conditions, "voltage", f"{where} operating_conditions {name}"),
                  f"{where} operating_conditions {name} voltage")


@dataclass(frozen=True)
class Inverter:
    """Liberty figures of a one-input cell at one slew and load."""
    delay_rise: float
    delay_fall: float
    transition_rise: float
    transition_fall: float
    energy: float
    internal: float
    leakage: dict


def inverter_figures(path, cell, slew, load, states):
    """Delays, transitions, rise plus fall energy and leakage of each input state.

    `energy` is rise_power plus fall_power plus the load's C V squared, the
    energy a rise and a fall draw from the supplies; `internal` leaves the
    load out. `states` maps a label to an input state.
    """
    # Interpolate the arc's tables
    view = read_library(path, cell).cell
    tables = view.tables
    internal = tables["rise_power"].at(slew, load) + tables["fall_power"].at(slew, load)
    voltage = operating_voltage(path)

    # Pick the leakage of each state
    _, _, group, _ = cell_group(path, cell)
    where = f"{Path(path).name} cell {cell}"
    return Inverter(tables["cell_rise"].at(slew, load), tables["cell_fall"].at(slew, load),
                    tables["rise_transition"].at(slew, load),
                    tables["fall_transition"].at(slew, load),
                    internal + load * voltage ** 2, internal,
                    {label: leakage_in_state(group, state, where)
                     for label, state in states.items()})


# Flip-flop
@dataclass(frozen=True)
class FlipFlop:
    """A flip-flop's cell group, pins and supply voltage in one Liberty file."""
    where: str
    group: object
    known: dict
    clock: str
    data: str
    output: str
    voltage: float

    def pin(self, name):
        return only([pin for pin in self.group.children("pin") if pin.name == name],
                    f"pins {name}", self.where)

    def timing(self, pin, kind):
        return only([timing for timing in self.pin(pin).children("timing")
                     if timing.attributes.get("related_pin") == self.clock
                     and timing.attributes.get("timing_type") == kind],
                    f"{kind} timing groups from {self.clock}", f"{self.where} pin {pin}")


def read_flip_flop(path, cell):
    """A positive-edge flip-flop of a Liberty file, its pins taken from its ff group."""
    path = Path(path)
    _, _, group, known = cell_group(path, cell)
    where = f"{path.name} cell {cell}"
    state = only(group.children("ff"), "ff groups", where)
    clock = attribute(state, "clocked_on", f"{where} ff").strip()
    data = attribute(state, "next_state", f"{where} ff").strip()
    for name, text in (("clocked_on", clock), ("next_state", data)):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
            raise LibertyError(f"{where}: ff {name} is {text!r}; the comparison needs a pin name")
    output = only([pin.name for pin in group.children("pin")
                   if pin.attributes.get("direction") == "output"], "output pins", where)
    flop = FlipFlop(where, group, known, clock, data, output, operating_voltage(path))

    # Check that the clock and data pins exist
    flop.pin(clock)
    flop.pin(data)
    return flop


def clock_to_output(flop, slew, load):
    """Clock-to-output delays and output transitions at one clock slew and load."""
    timing = flop.timing(flop.output, "rising_edge")
    return {kind: table(only(timing.children(kind), f"{kind} tables", flop.where), flop.where,
                        flop.known).at(slew, load)
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def setup_times(flop, slew):
    """Setup of each D edge with D and CLK at one slew, from setup_rising."""
    timing = flop.timing(flop.data, "setup_rising")
    return {edge: constraint(only(timing.children(f"{edge}_constraint"),
                                  f"{edge}_constraint tables", flop.where),
                             flop.where, flop.known).at(slew, slew)
            for edge in ("rise", "fall")}


def setup_push_out(flop):
    """The push-out in percent that the setup_rising group states, or None."""
    value = flop.timing(flop.data, "setup_rising").attributes.get("violation_delay_degrade_pct")
    return None if value is None else number(value, f"{flop.where} violation_delay_degrade_pct")


def flip_flop_leakage(flop, states):
    """Leakage in nW of each labelled state of pin levels."""
    return {label: leakage_in_state(flop.group, state, flop.where)
            for label, state in states.items()}


# Energy a clock cycle
def pin_table(group, where, known):
    """A pin's own power table: energy in pJ by the pin's slew."""
    where = f"{where} {group.kind}"
    variables = known.get(group.name)
    if variables is None:
        raise LibertyError(f"{where}: template {group.name!r} is not defined in the library")
    if variables[0] != PIN_SLEW_VARIABLE or variables[1] is not None:
        raise LibertyError(f"{where}: template {group.name} has variables {variables[0]}, "
                           f"{variables[1]}; a pin's power table needs {PIN_SLEW_VARIABLE} alone")

    # Read the index and its values
    found = group.complex_values("index_1")
    if len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"{where}: needs one index_1 of its own")
    index = numbers(found[0][0], f"{where} index_1")
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where}: index_1 must rise strictly and hold two or more points")
    found = group.complex_values("values")
    if len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"{where}: needs one values row")
    values = numbers(found[0][0], f"{where} values")
    if len(values) != len(index):
        raise LibertyError(f"{where}: values has {len(values)} points, index_1 has {len(index)}")
    return index, values


def applying(groups, state, where):
    """The internal_power groups whose `when`, if any, holds in a state."""
    return [group for group in groups
            if "when" not in group.attributes
            or evaluate(group.attributes["when"], state, f"{where} internal_power")]


def power_table(group, rising, where):
    kind = "rise_power" if rising else "fall_power"
    condition = group.attributes.get("when", "no when")
    return only(group.children(kind), f"{kind} tables", f"{where} internal_power ({condition})")


def own_energy(pin, rising, state, slew, where, known):
    """Internal energy in pJ of one edge of an input pin's group, from its own power groups
    that hold before the edge; a pin with none that holds gives 0."""
    total = 0.0
    for group in applying(pin.children("internal_power"), state, where):
        index, values = pin_table(power_table(group, rising, where), where, known)
        if not index[0] <= slew <= index[-1]:
            raise LibertyError(f"{where}: slew {slew:g} lies outside index_1, which runs from "
                               f"{index[0]:g} to {index[-1]:g}")
        total += measure.interpolate(index, values, slew)
    return total


def pin_energy(flop, pin, rising, state, slew):
    """Internal energy in pJ of one edge of a flip-flop's input pin."""
    return own_energy(flop.pin(pin), rising, state, slew, f"{flop.where} pin {pin}", flop.known)


def output_energy(flop, rising, state, slew, load):
    """Internal energy in pJ of the output's edge after the clock, from its arcs related to CLK."""
    where = f"{flop.where} pin {flop.output}"
    groups = flop.pin(flop.output).children("internal_power")

    # Keep the arcs from the clock; an arc that names no pin belongs to no edge
    for group in groups:
        if "related_pin" not in group.attributes:
            raise LibertyError(f"{where}: internal_power without related_pin")
    related = [group for group in groups if group.attributes["related_pin"] == flop.clock]
    return sum(table(power_table(group, rising, where), where, flop.known).at(slew, load)
               for group in applying(related, state, where))


@dataclass(frozen=True)
class CycleEnergy:
    """Energy a clock cycle in pJ: D held, D toggling, and each cycle they average."""
    held: float
    toggling: float
    cycles: dict


def cycle_energy(path, cell, slew, load, held=None):
    """Energy a clock cycle in pJ of a flip-flop from its Liberty file, at one slew and load.

    An internal_power group applies to an edge when its `when` (if any) holds
    in the pins' state just before the edge. With D held the cycle is a CLK
    rise and fall with D equal to Q. With D toggling the cycle is the D edge
    while CLK is low, the CLK rise (D new, Q old), the output's arc related
    to CLK for its edge, the CLK fall (D equal to Q), and on the Q-rise cycle
    the load's C V squared; the two cycles are averaged. `held` gives the
    levels of the other input pins, such as SLEEP.
    """
    flop = read_flip_flop(path, cell)
    held = dict(held or {})
    clock, data, output = flop.clock, flop.data, flop.output

    def state(clock_level, data_level, output_level):
        return {**held, clock: clock_level, data: data_level, output: output_level}

    def clock_pulse(level):
        return (pin_energy(flop, clock, True, state(False, level, level), slew)
                + pin_energy(flop, clock, False, state(True, level, level), slew))

    # Add up each cycle's edges
    cycles = {"held_low": clock_pulse(False), "held_high": clock_pulse(True)}
    for new, name in ((True, "q_rise"), (False, "q_fall")):
        old = not new
        energy = pin_energy(flop, data, new, state(False, old, old), slew)
        energy += pin_energy(flop, clock, True, state(False, new, old), slew)
        energy += output_energy(flop, new, state(False, new, old), slew, load)
        energy += pin_energy(flop, clock, False, state(True, new, new), slew)
        if new:
            energy += load * flop.voltage ** 2
        cycles[name] = energy
    return CycleEnergy((cycles["held_low"] + cycles["held_high"]) / 2,
                       (cycles["q_rise"] + cycles["q_fall"]) / 2, cycles)


# Logic cells
@dataclass(frozen=True)
class Gate:
    """Liberty figures of a logic or tie cell at one slew and load.

    `arcs` maps each input to its delays, transitions (ns) and energies (pJ)
    with the other inputs at the levels that let it through; `capacitance`
    maps each input to its pin capacitance (pF), `leakage` each labelled state
    to nW, and `area` is in um2.
    """
    arcs: dict
    capacitance: dict
    leakage: dict
    area: float


def gate_arc(group, pin, side, slew, load, where, known):
    """Delays, transitions and energy of one input's arc, at one slew and load.

    The energy is the output arc's rise_power and fall_power related to the
    pin, the pin's own internal_power of a rise and a fall, and the load's
    C V squared; `internal` leaves the load out. Groups with a `when` count
    where it holds with the other inputs at `side`.
    """
    outputs = [entry for entry in group.children("pin")
               if entry.attributes.get("direction") == "output"]
    output = only(outputs, "output pins", where)
    timing = only([entry for entry in output.children("timing")
                   if entry.attributes.get("related_pin") == pin],
                  f"timing groups related to pin {pin}", where)
    figures = {}
    for name, kind in (("delay_rise", "cell_rise"), ("delay_fall", "cell_fall"),
                       ("transition_rise", "rise_transition"),
                       ("transition_fall", "fall_transition")):
        figures[name] = table(only(timing.children(kind), f"{kind} tables related to {pin}",
                                   where), where, known).at(slew, load)

    # Add up the output's arc and the pin's own groups
    related = [entry for entry in output.children("internal_power")
               if entry.attributes.get("related_pin") == pin]
    if not related:
        raise LibertyError(f"{where}: no internal_power related to pin {pin}")
    internal = sum(table(power_table(entry, rising, where), where, known).at(slew, load)
                   for entry in applying(related, side, where) for rising in (True, False))
    source = only([entry for entry in group.children("pin") if entry.name == pin],
                  f"pins {pin}", where)
    internal += sum(own_energy(source, rising, side, slew, f"{where} pin {pin}", known)
                    for rising in (True, False))
    figures["internal"] = internal
    return figures


def gate_figures(path, cell, slew, load, sides, states):
    """A logic or tie cell's Liberty figures at one slew and load.

    `sides` maps each input to the levels of the other inputs that let it
    through, `states` a label to a state of the inputs. A cell without
    inputs and without leakage_power groups states its leakage in
    cell_leakage_power alone.
    """
    _, _, group, known = cell_group(path, cell)
    where = f"{Path(path).name} cell {cell}"
    voltage = operating_voltage(path)
    arcs = {}
    capacitance = {}
    for pin, side in sides.items():
        arcs[pin] = gate_arc(group, pin, side, slew, load, where, known)
        arcs[pin]["energy"] = arcs[pin]["internal"] + load * voltage ** 2
        source = only([entry for entry in group.children("pin") if entry.name == pin],
                      f"pins {pin}", where)
        capacitance[pin] = number(attribute(source, "capacitance", f"{where} pin {pin}"),
                                  f"{where} pin {pin} capacitance")

    # Read each state's leakage, or the cell's one figure for a cell without inputs
    if not sides and not group.children("leakage_power"):
        value = number(attribute(group, "cell_leakage_power", where),
                       f"{where} cell_leakage_power")
        leakage = {label: value for label in states}
    else:
        leakage = {label: leakage_in_state(group, state, where) for label, state in states.items()}
    area = number(attribute(group, "area", where), f"{where} area")
    return Gate(arcs, capacitance, leakage, area)
