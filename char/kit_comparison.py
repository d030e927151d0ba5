# Kit comparison report

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char import config, kit_bench, liberty_figures, measure
from char.kit_bench import FLIP_FLOPS, GATES, INVERTERS, Gate
from char.liberty_reader import LibertyError, attribute, cell_group, number

ROOT = Path(__file__).resolve().parent.parent
REPORT = Path("reports") / "kit_comparison.md"
RUNS = Path("build") / "kit_comparison"
KIT_FILES = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
KIT_LEF = "sky130_fd_sc_hd.lef"
COMMAND = "PYTHONPATH=. python3 -m char.kit_comparison"

# Performance targets of the library's gates and buffers against the kit: ours
# over the kit's, simulated side by side; the area target is the height ratio
AREA_LIMIT = 1.5
DELAY_LIMIT = 1.1
ENERGY_LIMIT = 1.2

# Part of a limit by which a ratio may pass it and still meet it, because
# 1.38 by 4.08 over 1.38 by 2.72 is 1.5 only to rounding
LIMIT_TOLERANCE = 1e-9

# Most that a LEF area and a Liberty area of one cell may differ, as a part
AREA_TOLERANCE = 1e-6

# Least leakage that the runs resolve: gmin of 1e-15 S across 1.8 V carries
# 1.8e-6 nW, and a cell has a few such paths
LEAKAGE_RESOLUTION_NW = 1e-5

# Unit at the end of a row's label
UNIT = re.compile(r" \([^()]*\)$")

# Counts in the report's words
COUNTS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten",
          "eleven", "twelve")

# Slew and load of the Verilog models' delays, which read them from here
INPUT_SLEW = kit_bench.SLEW_NS
LOAD_INPUTS = kit_bench.LOAD_INPUTS


class ComparisonError(RuntimeError):
    """The comparison cannot be made from what it was given."""


def kit_path(corner):
    """The kit's Liberty file for a corner, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    if corner not in KIT_FILES:
        raise LibertyError(f"no kit Liberty file for corner {corner}; known: {', '.join(KIT_FILES)}")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_FILES[corner]


def our_path(corner):
    return ROOT / "lib" / f"zpg12_{corner}.lib"


def kit_lef():
    """The kit's LEF of the sky130_fd_sc_hd cells, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / KIT_LEF


def our_lef(cell):
    return ROOT / "lef" / f"{cell}.lef"


def load_of_inputs(cell):
    """Load of four of a one-input cell's own inputs, as the Verilog models take it."""
    return LOAD_INPUTS * cell.capacitance


def ratio(ours, kit):
    """Ours over the kit's, or None when the kit's value is zero."""
    return None if kit == 0 else ours / kit


# Rows
@dataclass(frozen=True)
class Picked:
    """A value picked from several states, and the state it comes from."""
    value: float
    state: str


@dataclass(frozen=True)
class Absent:
    """A figure that one side does not give, and the words that say why."""
    reason: str


NO_GROUP = Absent("no group")
NOT_IN_LIBERTY = Absent("not in Liberty")
NOT_COMPARED = Absent("not compared")


def value_of(entry):
    return entry.value if isinstance(entry, Picked) else entry


def resolved(value):
    """A simulated leakage, or the words that say it lies below what the runs resolve."""
    if abs(value) < LEAKAGE_RESOLUTION_NW:
        return Absent(f"below {LEAKAGE_RESOLUTION_NW:g}")
    return value


def ratio_of(first, second):
    """First over second, the first Absent of the two, or None when the second is zero."""
    for entry in (first, second):
        if isinstance(entry, Absent):
            return entry
    return ratio(value_of(first), value_of(second))


@dataclass(frozen=True)
class Row:
    """One figure: ours and the kit's, simulated and from Liberty.

    A row that is not `compared`, such as an output level, shows no ratio.
    """
    label: str
    simulated: tuple
    liberty: tuple
    note: str = ""
    compared: bool = True

    @property
    def simulated_ratio(self):
        return ratio_of(*self.simulated) if self.compared else NOT_COMPARED

    @property
    def liberty_ratio(self):
        return ratio_of(*self.liberty) if self.compared else NOT_COMPARED

    def agreement(self, side):
        """Liberty over simulation for one side, 0 for ours and 1 for the kit."""
        return ratio_of(self.liberty[side], self.simulated[side])


def greatest(states):
    """The state of greatest leakage, from a mapping of state to nW."""
    state, value = measure.worst(states)
    return Picked(value, state)


def mean(states):
    if not states:
        raise ComparisonError("no states to average")
    return sum(states.values()) / len(states)


def paired(first, second, what):
    """Fail unless two sets of figures have the same states."""
    if set(first) != set(second):
        raise ComparisonError(f"{what}: one has states {', '.join(sorted(first))}, the other "
                              f"{', '.join(sorted(second))}")


def inverter_rows(simulated, liberty):
    """Rows of the inverter pair from (ours, kit) simulated figures and Liberty figures."""
    rows = []
    for label, key, attribute_name in (
            ("delay, output rise (ns)", "delay_rise", "delay_rise"),
            ("delay, output fall (ns)", "delay_fall", "delay_fall"),
            ("transition, output rise (ns)", "transition_rise", "transition_rise"),
            ("transition, output fall (ns)", "transition_fall", "transition_fall"),
            ("energy, a rise and a fall with the load's C V² (pJ)", "energy", "energy"),
            ("internal energy, a rise and a fall less the load's C V² (pJ)", "internal",
             "internal")):
        rows.append(Row(label, tuple(figures[key] for figures in simulated),
                        tuple(getattr(view, attribute_name) for view in liberty)))
    paired(simulated[0]["leakage"], simulated[1]["leakage"], "inverter leakage")
    for figures, view in zip(simulated, liberty):
        paired(figures["leakage"], view.leakage, "inverter leakage")
    for state in kit_bench.INVERTER_STATES:
        rows.append(Row(f"leakage, {state} (nW)",
                        tuple(figures["leakage"][state] for figures in simulated),
                        tuple(view.leakage[state] for view in liberty)))
    return rows


@dataclass(frozen=True)
class FlipFlopLiberty:
    """Liberty figures of a flip-flop at one slew and load."""
    timing: dict
    setup: dict
    energy: object
    leakage: dict
    has_pin_power: bool
    push_out: object


def flip_flop_rows(simulated, liberty):
    """Rows of the flip-flop pair from (ours, kit) simulated figures and Liberty figures."""
    rows = []
    for label, key, table in (("clock-to-Q, Q rise (ns)", "clock_to_q_rise", "cell_rise"),
                              ("clock-to-Q, Q fall (ns)", "clock_to_q_fall", "cell_fall"),
                              ("transition, Q rise (ns)", "transition_rise", "rise_transition"),
                              ("transition, Q fall (ns)", "transition_fall", "fall_transition")):
        rows.append(Row(label, tuple(figures[key] for figures in simulated),
                        tuple(view.timing[table] for view in liberty)))
    for edge in ("rise", "fall"):
        rows.append(Row(f"setup, D {edge} (ns)",
                        tuple(figures[f"setup_{edge}"] for figures in simulated),
                        tuple(view.setup[edge] for view in liberty)))

    # Name what our Liberty leaves out of its energy
    missing = [] if liberty[0].has_pin_power else [
        "our Liberty has no internal_power on CLK or D yet, so it reads 0",
        "our Liberty has no internal_power on CLK or D yet, so it counts only Q's arc and "
        "the load"]
    for count, (label, key, name) in enumerate((
            ("energy a cycle, D held (pJ)", "energy_held", "held"),
            ("energy a cycle, D toggling (pJ)", "energy_toggling", "toggling"))):
        rows.append(Row(label, tuple(figures[key] for figures in simulated),
                        tuple(getattr(view.energy, name) for view in liberty),
                        missing[count] if missing else ""))

    # Compare leakage over the simulated states
    paired(simulated[0]["leakage"], simulated[1]["leakage"], "flip-flop leakage")
    for figures, view in zip(simulated, liberty):
        paired(figures["leakage"], view.leakage, "flip-flop leakage")
    states = len(simulated[0]["leakage"])
    rows.append(Row(f"leakage, mean of {states} states (nW)",
                    tuple(mean(figures["leakage"]) for figures in simulated),
                    tuple(mean(view.leakage) for view in liberty)))
    rows.append(Row(f"leakage, greatest of {states} states (nW)",
                    tuple(greatest(figures["leakage"]) for figures in simulated),
                    tuple(greatest(view.leakage) for view in liberty)))
    return rows


def worst_edge(arcs, key, pins):
    """The greatest of a figure over both output edges and every input."""
    found = {}
    for edge in ("rise", "fall"):
        for pin in pins:
            place = f"output {edge} from {pin}" if len(pins) > 1 else f"output {edge}"
            found[place] = arcs[pin][f"{key}_{edge}"]
    return greatest(found)


def gate_rows(gate, simulated, liberty):
    """Rows of a logic pair from (ours, kit) simulated figures and Liberty figures.

    A Liberty entry of None stands for a Liberty file without the cell. A
    two-input cell has a row for each input and one for the worst input.
    """
    pins = gate.inputs
    several = len(pins) > 1
    views = tuple(liberty_figures.Gate(figures["pins"], figures["capacitance"],
                                       figures["leakage"], None) for figures in simulated)

    def row(label, pick):
        return Row(label, tuple(pick(view) for view in views),
                   tuple(NO_GROUP if view is None else pick(view) for view in liberty))

    def each_input(label, unit, name):
        """A row for each input, then the worst input, or one row for a one-input cell."""
        if not several:
            return [row(f"{label} ({unit})", lambda view: view.arcs[pins[0]][name])]
        rows = [row(f"{label} from {pin} ({unit})",
                    lambda view, pin=pin: view.arcs[pin][name]) for pin in pins]
        rows.append(row(f"{label}, worst input ({unit})",
                        lambda view: greatest({pin: view.arcs[pin][name] for pin in pins})))
        return rows

    # Add delays and transitions by edge, then the worst edge
    rows = []
    for key in ("delay", "transition"):
        for edge in ("rise", "fall"):
            rows += each_input(f"{key}, output {edge}", "ns", f"{key}_{edge}")
        rows.append(row(f"{key}, worst edge (ns)",
                        lambda view, key=key: worst_edge(view.arcs, key, pins)))
    rows += each_input("energy, a rise and a fall with the load's C V²", "pJ", "energy")
    rows += each_input("internal energy, a rise and a fall less the load's C V²", "pJ",
                       "internal")

    # Add each pin's input capacitance, then the greatest
    rows += [row(f"input capacitance, {pin} (pF)", lambda view, pin=pin: view.capacitance[pin])
             for pin in pins]
    if several:
        rows.append(row("input capacitance, greatest (pF)",
                        lambda view: greatest(dict(view.capacitance))))
    return rows + leakage_rows(gate, simulated, liberty)


def leakage_rows(gate, simulated, liberty):
    """A leakage row for each state, with figures below the runs' resolution shown as such."""
    states = kit_bench.gate_states(gate)
    for figures in simulated:
        paired(figures["leakage"], states, f"{gate.ours} leakage")
    for view in liberty:
        if view is not None:
            paired(view.leakage, states, f"{gate.ours} leakage")
    return [Row(f"leakage, {label} (nW)",
                tuple(resolved(figures["leakage"][label]) for figures in simulated),
                tuple(NO_GROUP if view is None else view.leakage[label] for view in liberty))
            for label in states]


def tie_rows(gate, simulated, liberty):
    """Rows of a tie pair: leakage, and each output's level open and loaded."""
    rows = leakage_rows(gate, simulated, liberty)
    for copy, words in (("tie", "open"),
                        ("loaded", f"{kit_bench.TIE_LOAD_UA:g} uA drawn from HI and pushed "
                                   "into LO")):
        for pin in gate.outputs:
            rows.append(Row(f"{pin} level, {words} (V)",
                            tuple(figures[copy][pin] for figures in simulated),
                            (NOT_IN_LIBERTY, NOT_IN_LIBERTY), compared=False))
    return rows


# Targets
@dataclass(frozen=True)
class Target:
    """One figure of our cell over the kit's against its limit."""
    figure: str
    ratio: float
    limit: float

    @property
    def met(self):
        return self.ratio <= self.limit * (1 + LIMIT_TOLERANCE)


def target_figures(pair):
    """Row labels of the delay of each edge and of the energy that the targets judge."""
    if pair is INVERTERS:
        return {"rise delay": "delay, output rise (ns)",
                "fall delay": "delay, output fall (ns)",
                "energy": "energy, a rise and a fall with the load's C V² (pJ)"}
    if pair is FLIP_FLOPS:
        return {"rise delay": "clock-to-Q, Q rise (ns)",
                "fall delay": "clock-to-Q, Q fall (ns)",
                "energy": "energy a cycle, D toggling (pJ)"}
    if not pair.inputs:
        return {}
    worst = ", worst input" if len(pair.inputs) > 1 else ""
    return {"rise delay": f"delay, output rise{worst} (ns)",
            "fall delay": f"delay, output fall{worst} (ns)",
            "energy": f"energy, a rise and a fall with the load's C V²{worst} (pJ)"}


LIMITS = {"area": AREA_LIMIT, "rise delay": DELAY_LIMIT, "fall delay": DELAY_LIMIT,
          "energy": ENERGY_LIMIT}


def targets(pair, area_ratio, rows):
    """Each target of a pair at one corner, from its area ratio and its simulated rows."""
    found = [Target("area", area_ratio, AREA_LIMIT)]
    named = {row.label: row for row in rows}
    for figure, label in target_figures(pair).items():
        if label not in named:
            raise ComparisonError(f"{pair.ours}: no row '{label}' for the {figure} target")
        value = named[label].simulated_ratio
        if value is None or isinstance(value, Absent):
            raise ComparisonError(f"{pair.ours}: the {figure} target has no ratio, because the "
                                  f"kit's simulated {label} is 0 or absent")
        found.append(Target(figure, value, LIMITS[figure]))
    return found


def verdict(found):
    """Whether our cell meets every target, with each miss and its figure."""
    missed = [target for target in found if not target.met]
    if not missed:
        return "meets"
    return "misses " + ", ".join(f"{target.figure} {target.ratio:.4f} (limit {target.limit:g})"
                                 for target in missed)


def target_table(corners, areas):
    """Each pair's targets at each corner, with the verdict."""
    lines = ["| our cell | kit cell | corner | area | rise delay | fall delay | energy | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    pairs = [pair for pair, _ in corners[0].sections()] if corners else []
    for pair in pairs:
        for entry in corners:
            rows = {other.kind: rows for other, rows in entry.sections()}[pair.kind]
            found = targets(pair, ratio(*areas[pair.kind]), rows)
            shown = {target.figure: f"{target.ratio:.4f}" for target in found}
            cells = [shown.get(figure, "no input") for figure in LIMITS]
            lines.append(f"| {pair.ours} | {pair.kit} | {entry.corner.name} | "
                         f"{' | '.join(cells)} | {verdict(found)} |")
    return lines


# Liberty side
def pin_capacitance(path, cell, pin):
    """Capacitance in pF of one pin of a cell."""
    _, _, group, _ = cell_group(path, cell)
    where = f"{Path(path).name} cell {cell}"
    pins = [entry for entry in group.children("pin") if entry.name == pin]
    if len(pins) != 1:
        raise LibertyError(f"{where}: {len(pins)} pins {pin} where the comparison needs one")
    value = number(attribute(pins[0], "capacitance", f"{where} pin {pin}"),
                   f"{where} pin {pin} capacitance")
    if value <= 0:
        raise LibertyError(f"{where}: pin {pin} capacitance {value:g} is not positive")
    return value


def area(path, cell):
    _, _, group, _ = cell_group(path, cell)
    return number(attribute(group, "area", f"{Path(path).name} cell {cell}"),
                  f"{Path(path).name} cell {cell} area")


def lef_area(path, cell):
    """Area in um2 of a cell's MACRO in a LEF file, from its SIZE."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"no LEF file {path}")
    block = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      path.read_text(), re.M | re.S)
    if not block:
        raise ComparisonError(f"{path.name}: no MACRO {cell}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
    if len(sizes) != 1:
        raise ComparisonError(f"{path.name}: MACRO {cell} has {len(sizes)} SIZE lines where the "
                              "comparison needs one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise ComparisonError(f"{path.name}: MACRO {cell} has an unreadable SIZE "
                              f"{' BY '.join(sizes[0])}") from None
    if width <= 0 or height <= 0:
        raise ComparisonError(f"{path.name}: MACRO {cell} has SIZE {width:g} BY {height:g}")
    return width * height


def check_area(cell, drawn, stated):
    """Fail unless a cell's LEF area and its Liberty area agree."""
    if abs(drawn - stated) > AREA_TOLERANCE * drawn:
        raise ComparisonError(f"{cell}: the LEF gives {drawn:.6g} um2, the Liberty file "
                              f"{stated:.6g} um2")


def areas(pairs=(INVERTERS, FLIP_FLOPS, *GATES), corner="tt"):
    """Each pair's (ours, kit) area in um2 from the LEF views, ours checked against our
    Liberty file where it has the cell."""
    found = {}
    for pair in pairs:
        drawn = lef_area(our_lef(pair.ours), pair.ours)
        if liberty_figures.holds_cell(our_path(corner), pair.ours):
            check_area(pair.ours, drawn, area(our_path(corner), pair.ours))
        found[pair.kind] = (drawn, lef_area(kit_lef(), pair.kit))
    return found


def loads(kit_liberty, pairs=(INVERTERS, FLIP_FLOPS)):
    """Load in pF of each pair: four inputs of its kit cell's pin."""
    return {pair.kind: LOAD_INPUTS * pin_capacitance(kit_liberty, pair.kit, pair.load_pin)
            for pair in pairs}


def flip_flop_liberty(path, cell, slew, load):
    """A flip-flop's Liberty figures, with the comparison's tied-low pins held low."""
    flop = liberty_figures.read_flip_flop(path, cell)
    pins = {entry.name for entry in flop.group.children("pin")}
    held = {pin: False for pin in kit_bench.TIED_LOW if pin in pins}
    states = {kit_bench.state_label(state): {**held, flop.clock: state[0], flop.data: state[1],
                                             flop.output: state[2]}
              for state in kit_bench.FLIP_FLOP_STATES}
    has_pin_power = any(flop.pin(pin).children("internal_power")
                        for pin in (flop.clock, flop.data))
    return FlipFlopLiberty(liberty_figures.clock_to_output(flop, slew, load),
                           liberty_figures.setup_times(flop, slew),
                           liberty_figures.cycle_energy(path, cell, slew, load, held),
                           liberty_figures.flip_flop_leakage(flop, states), has_pin_power,
                           liberty_figures.setup_push_out(flop))


def gate_liberty(paths, gate, simulated, slew=INPUT_SLEW):
    """Liberty figures of a logic pair, (ours, kit), each at the load its cell had in the run.

    Ours is None while our Liberty file has no group for the cell.
    """
    sides = {pin: gate.side(pin)[0] for pin in gate.inputs}
    states = kit_bench.gate_states(gate)
    found = []
    for path, side, figures in zip(paths, kit_bench.SIDES, simulated):
        cell = gate.cell(side)
        if side == "ours" and not liberty_figures.holds_cell(path, cell):
            found.append(None)
            continue
        found.append(liberty_figures.gate_figures(path, cell, slew, figures.get("load", 0.0),
                                                  sides, states))
    return tuple(found)


def liberty_side(paths, corner_loads, slew=INPUT_SLEW):
    """Liberty figures of both pairs, each (ours, kit), from the (ours, kit) Liberty files."""
    inverters = tuple(liberty_figures.inverter_figures(path, INVERTERS.cell(side), slew,
                                                       corner_loads["inverter"],
                                                       kit_bench.INVERTER_STATES)
                      for path, side in zip(paths, kit_bench.SIDES))
    flip_flops = tuple(flip_flop_liberty(path, FLIP_FLOPS.cell(side), slew,
                                         corner_loads["flip_flop"])
                       for path, side in zip(paths, kit_bench.SIDES))
    return inverters, flip_flops


# Report
def formatted(entry):
    if isinstance(entry, Absent):
        return entry.reason
    if isinstance(entry, Picked):
        return f"{entry.value:.5g} ({entry.state})"
    return f"{entry:.5g}"


def shown_ratio(value):
    if isinstance(value, Absent):
        return value.reason
    return "undefined (kit value is 0)" if value is None else f"{value:.3g}"


def shown_agreement(value):
    if isinstance(value, Absent):
        return value.reason
    return "undefined (simulated value is 0)" if value is None else f"{value:.3g}"


def pair_table(pair, rows):
    lines = [f"| figure | {pair.ours}, simulated | {pair.kit}, simulated | ratio | "
             f"{pair.ours}, Liberty | {pair.kit}, Liberty | ratio |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        label = f"{row.label}; {row.note}" if row.note else row.label
        lines.append(f"| {label} | {formatted(row.simulated[0])} | {formatted(row.simulated[1])} "
                     f"| {shown_ratio(row.simulated_ratio)} | {formatted(row.liberty[0])} | "
                     f"{formatted(row.liberty[1])} | {shown_ratio(row.liberty_ratio)} |")
    return lines


def agreement_table(sections):
    lines = ["| pair | figure | ours, Liberty over simulation | kit, Liberty over simulation |",
             "|---|---|---|---|"]
    for pair, rows in sections:
        for row in rows:
            if not row.compared:
                continue
            lines.append(f"| {pair.ours} and {pair.kit} | {row.label} | "
                         f"{shown_agreement(row.agreement(0))} | "
                         f"{shown_agreement(row.agreement(1))} |")
    return lines


def agreement_range(sections, side):
    """Least and greatest Liberty-over-simulation ratio of one side, each with its figure."""
    found = {f"{pair.cell(kit_bench.SIDES[side])} {re.sub(UNIT, '', row.label)}":
             row.agreement(side) for pair, rows in sections for row in rows}
    found = {label: value for label, value in found.items()
             if value is not None and not isinstance(value, Absent)}
    return measure.least(found), measure.worst(found)


def agreement_sentence(sections):
    """One sentence per side on how far its Liberty strays from the simulation."""
    parts = []
    for side, whose in ((1, "the kit's"), (0, "our")):
        (low_label, low), (high_label, high) = agreement_range(sections, side)
        parts.append(f"For {whose} cells, Liberty over simulation runs from {low:.3g} "
                     f"({low_label}) to {high:.3g} ({high_label}).")
    return " ".join(parts)


@dataclass(frozen=True)
class GateSection:
    """What the report states for one logic pair at one corner.

    `loads` and `capacitance` are (ours, kit); `kapwr` says whether the kit
    cell has a KAPWR pin.
    """
    gate: Gate
    rows: list
    loads: tuple
    capacitance: tuple
    our_group: bool
    kapwr: bool = False


@dataclass(frozen=True)
class Corner:
    """What the report states for one corner."""
    corner: object
    loads: dict
    capacitance: dict
    libraries: tuple
    push_out: tuple
    inverter_rows: list
    flip_flop_rows: list
    gates: tuple = ()
    seconds: float = 0.0

    def sections(self):
        """Each pair with its rows."""
        return ((INVERTERS, self.inverter_rows), (FLIP_FLOPS, self.flip_flop_rows),
                *((section.gate, section.rows) for section in self.gates))


def push_out_sentence(push_out):
    """What each Liberty file states as its setup criterion."""
    parts = []
    for whose, value in zip(("Our", "The kit's"), push_out):
        stated = ("states no violation_delay_degrade_pct" if value is None
                  else f"states a clock-to-Q push-out of {value:g}% (violation_delay_degrade_pct)")
        parts.append(f"{whose} Liberty {stated} for its setup.")
    return " ".join(parts)


def gate_load_table(entry):
    """Each logic cell's measured input capacitance and its load."""
    lines = ["| cell | input capacitance, simulated (pF) | load, four of the greatest (pF) |",
             "|---|---|---|"]
    for section in entry.gates:
        if not section.gate.inputs:
            continue
        for side, capacitance, load in zip(kit_bench.SIDES, section.capacitance, section.loads):
            shown = ", ".join(f"{pin} {value:.5g}" for pin, value in capacitance.items())
            lines.append(f"| {section.gate.cell(side)} | {shown} | {load:.5g} |")
    return lines


def gate_section(entry, section):
    """The heading, notes and table of one logic pair."""
    gate = section.gate
    lines = [f"### {gate.ours} and {gate.kit}", ""]
    notes = []
    if not section.our_group:
        notes.append(f"Our Liberty {entry.libraries[0]} has no group for {gate.ours} yet, so "
                     "its Liberty column reads no group.")
    if section.kapwr:
        notes.append(f"{gate.kit} has its KAPWR and VPWR on VDD and its VGND on ground.")
    if not gate.inputs:
        notes.append("A tie cell has no input, so it has no delay, energy or input "
                     "capacitance. Its levels are read at the end of the first leakage hold.")
    if notes:
        lines += [" ".join(notes), ""]
    return lines + pair_table(gate, section.rows) + [""]


def corner_section(entry):
    corner = entry.corner
    inverter, flip_flop = INVERTERS, FLIP_FLOPS
    sections = entry.sections()
    lines = [f"## {corner.name}", "",
             f"The {corner.name} corner runs the {corner.process} models at {corner.vdd:g} V and "
             f"{corner.temp:g} C. The Liberty columns read our library {entry.libraries[0]} and "
             f"the kit's {entry.libraries[1]}. Its ngspice run took {entry.seconds:.0f} s on "
             "one thread.", "",
             "| pair | load pin | its capacitance in the kit's Liberty (pF) | load, four of "
             "them (pF) |", "|---|---|---|---|"]
    for pair in (inverter, flip_flop):
        lines.append(f"| {pair.ours} and {pair.kit} | {pair.load_pin} of {pair.kit} | "
                     f"{entry.capacitance[pair.kind]:.5g} | {entry.loads[pair.kind]:.5g} |")
    lines += ["", f"### {inverter.ours} and {inverter.kit}", "",
              *pair_table(inverter, entry.inverter_rows), "",
              f"### {flip_flop.ours} and {flip_flop.kit}", "",
              push_out_sentence(entry.push_out), "",
              *pair_table(flip_flop, entry.flip_flop_rows), ""]
    if entry.gates:
        lines += ["### Loads of the logic cells", "",
                  "Each logic cell drives four of its own inputs, the greatest of its pins, as "
                  "this corner's run measured them.", "", *gate_load_table(entry), ""]
        for section in entry.gates:
            lines += gate_section(entry, section)
    lines += ["### Liberty over simulation", "",
              agreement_sentence(sections), "",
              *agreement_table(sections), ""]
    return lines


def counted(number):
    return COUNTS[number] if number < len(COUNTS) else str(number)


def report(corners, areas, source):
    """Whole report from each corner's entry, the cells' areas and the tree it comes from."""
    low, high = kit_bench.SEARCH_RANGE_NS
    resolution = (high - low) / 2 ** kit_bench.SEARCH_STEPS * 1000
    pairs = [pair for pair, _ in corners[0].sections()] if corners else []
    missing = [pair.ours for pair in pairs if pair.kind not in areas]
    if missing:
        raise ComparisonError(f"no area for {', '.join(missing)}")
    windows = kit_bench.CAPACITANCE_WINDOWS
    lines = ["# Kit comparison", "",
             f"Generated by char/kit_comparison.py from one ngspice run a corner and the Liberty "
             f"files; do not edit. To write it again, run `{COMMAND}`. This copy was generated "
             f"from {source}.", "",
             f"This report sets {counted(len(pairs))} of our cells beside their counterparts in "
             "the kit's "
             "sky130_fd_sc_hd library. You find each figure twice: simulated, with both cells of "
             "a pair side by side in one ngspice run, and read from the Liberty files. Compare "
             "the cells by the simulated columns; the Liberty columns show what a tool that reads "
             "the Liberty files sees. Each ratio is ours over the kit's.", "",
             "The kit has no power switch, so the header and footer arrays have no counterpart "
             "here; their datasheets give their own figures.", "",
             "| our cell | kit cell | our area (um2) | kit area (um2) | ratio |",
             "|---|---|---|---|---|"]
    for pair in pairs:
        ours, kit = areas[pair.kind]
        lines.append(f"| {pair.ours} | {pair.kit} | {ours:.5g} | {kit:.5g} | "
                     f"{shown_ratio(ratio(ours, kit))} |")
    lines += ["", "The areas come from the SIZE of each cell's LEF view, ours in lef/ and the "
              "kit's in its sky130_fd_sc_hd LEF. Ours agree with our tt Liberty file wherever it "
              "has the cell.", "",
              "## Targets", "",
              f"Our cell meets the project's targets against the kit when its area is at most "
              f"{AREA_LIMIT:g} times the kit cell's, and, simulated side by side, its delay of "
              f"each output edge at most {DELAY_LIMIT:g} times and its rise plus fall energy at "
              f"most {ENERGY_LIMIT:g} times. A two-input cell is judged by its worst input, the "
              "flip-flop by clock-to-Q and its energy a cycle with D toggling. Each figure is "
              "ours over the kit's.", "",
              *target_table(corners, areas), "",
              "## How the figures are made", "",
              "Each corner is one ngspice process on one thread. It simulates the netlists that "
              "`signoff extract signoff/zpg.toml CELL` writes, with the kit's combined models and "
              "the options of the sign-off configuration's `[spice]` table. Each of our cells sits "
              "beside its kit counterpart, and both get the same input waves. Our flip-flop has "
              "SLEEP tied low. Every supply pin of every cell is on VDD or ground, and each cell "
              "has a supply source of its own. Our always-on buffers thus run from KAPWR and "
              "KAGND at the same levels as VPWR and VGND, and the kit's lpflow_clkbufkapwr cells "
              "have KAPWR and VPWR on VDD and VGND on ground.", "",
              "| figure | how it is measured |", "|---|---|",
              f"| input waves | straight ramps, {INPUT_SLEW * 1000:g} ps from 20% to 80% |",
              "| load, inverter and flip-flop | four inputs of the kit cell's load pin, its "
              "capacitance taken from the kit's Liberty at the corner; the same for both cells "
              "of a pair |",
              "| load, logic cells | each cell drives four of its own inputs, the "
              "greatest of its pins, as the same run measured them; the two cells of a pair "
              "thus have loads of their own |",
              f"| input capacitance | charge drawn from the input source over a rise "
              f"({windows['rise'][0]:g} to {windows['rise'][1]:g} ns) and over a fall "
              f"({windows['fall'][0]:g} to {windows['fall'][1]:g} ns), the mean of the two over "
              "VDD, in a run before the main one in which each output holds "
              f"{kit_bench.START_LOAD_PF * 1000:g} fF. The charge of a whole edge depends only "
              "on the node voltages before and after it, so the load does not change it. The "
              "main run measures it again under the load, and the run fails where the two "
              f"differ by more than {kit_bench.LOADED_TOLERANCE:.1%} |",
              "| two-input cells | each input switches with the other at the level that lets it "
              "through: B high for the nand2 cells, low for the nor2 cells. The worst input and "
              "the worst edge are the greatest figure |",
              "| delay, clock-to-Q | input 50% to output 50%, CLK 50% to Q 50% |",
              "| transition | output 20% to 80% |",
              f"| energy a clock cycle | supply energy over one {kit_bench.PERIOD_NS:g} ns cycle, "
              f"less the cell's mean leakage over it. CLK rises {kit_bench.CLOCK_RISE_AT_NS:g} ns "
              f"and falls {kit_bench.CLOCK_FALL_AT_NS:g} ns into the cycle. D held is the mean of "
              "a cycle with D low and one with D high. D toggling is the mean of a Q-rise and a "
              f"Q-fall cycle, D changing {kit_bench.DATA_AT_NS:g} ns into each |",
              "| inverter and logic cell energy | supply energy over a rise and a fall of the "
              "output, less leakage; the internal row leaves out the load's C V² |",
              f"| setup | least D-to-CLK offset (50% to 50%) at which clock-to-Q stays within "
              f"{kit_bench.PUSH_OUT:.0%} of its value with D settled "
              f"{kit_bench.CLOCK_RISE_AT_NS - kit_bench.DATA_AT_NS:g} ns before CLK, by a "
              f"bisection of {kit_bench.SEARCH_STEPS} steps from {low:g} to {high:g} ns inside "
              f"the run ({resolution:.2f} ps) |",
              f"| leakage | supply power at the end of a {kit_bench.LEAKAGE_STOP_NS / 1e6:g} ms "
              "hold in each static state: the inverters with A low and A high, the logic cells "
              "in every state of their inputs, the flip-flops with CLK low and each level of D "
              "and Q, and with CLK high and D equal to Q. The flip-flops store Q with a clock "
              "pulse first. A logic cell's leakage under "
              f"{LEAKAGE_RESOLUTION_NW:g} nW reads as below it, because gmin of 1e-15 S across "
              "the supply alone carries about 2e-6 nW |",
              f"| tie cell levels | each output at the end of the first leakage hold, open and "
              f"with {kit_bench.TIE_LOAD_UA:g} uA drawn from HI and pushed into LO by current "
              "sources |", "",
              "The Liberty columns read the same figures from our Liberty file at the corner and "
              "from the kit's, each cell at its own load in the run, at the same slew, by "
              "interpolation without extrapolation. Setup comes from setup_rising with both "
              f"slews at {INPUT_SLEW * 1000:g} ps. Where our Liberty has no group for a cell yet, "
              "its column says so.", "",
              "Energy a cycle from Liberty follows this rule. An internal_power group applies to "
              "an edge when its `when`, if any, holds in the pins' state just before the edge. "
              "With D held, a cycle is a CLK rise and a CLK fall with D equal to Q. With D "
              "toggling, a cycle is the D edge while CLK is low, the CLK rise with D new and Q "
              "old, Q's internal_power related to CLK for its edge at the CLK slew and the load, "
              "and the CLK fall with D equal to Q. The Q-rise cycle adds the load's C V², and "
              "the Q-rise and Q-fall cycles are averaged. The inverter's Liberty energy is "
              "rise_power plus fall_power plus the load's C V². A logic cell's adds its input "
              "pin's own internal_power of a rise and a fall, which the kit's nand2 and nor2 "
              "cells have.", "",
              "Each corner ends with the ratio of each Liberty figure to the simulated one, for "
              "our cells and the kit's. Read it before you trust a Liberty ratio, because the "
              "kit's Liberty files and the kit's models as installed here need not agree.", ""]
    for entry in corners:
        lines += corner_section(entry)
    return "\n".join(lines).rstrip("\n") + "\n"


def source_commit(root=ROOT):
    """The commit of the tree, and the files under char/, lib/ or lef/ that differ from it."""
    try:
        status = subprocess.run(["git", "status", "--porcelain", "char/", "lib/", "lef/"],
                                cwd=root,
                                capture_output=True, text=True, check=True).stdout
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ComparisonError(f"cannot ask git which commit the report comes from: {error}") \
            from None
    changed = sorted(line[3:].strip() for line in status.splitlines() if line.strip())
    if changed:
        return f"commit {head} with changes to {', '.join(changed)}"
    return f"commit {head}"


# Run
def progress(text):
    """One whole line of progress, so that corners run at once do not mix their lines."""
    sys.stdout.write(f"kit_comparison: {text}\n")
    sys.stdout.flush()


def run_corner(corner, folder, extracted=kit_bench.EXTRACTED, paths=None, gates=GATES):
    """Simulate one corner and read both Liberty files at its loads."""
    paths = paths or (our_path(corner.name), kit_path(corner.name))
    corner_loads = loads(paths[1])
    capacitance = {kind: load / LOAD_INPUTS for kind, load in corner_loads.items()}

    # Check that both libraries are made for the corner's supply
    for path in paths:
        voltage = liberty_figures.operating_voltage(path)
        if abs(voltage - corner.vdd) > 1e-9:
            raise ComparisonError(f"{Path(path).name} is made for {voltage:g} V; corner "
                                  f"{corner.name} runs at {corner.vdd:g} V")
    inverters, flip_flops = liberty_side(paths, corner_loads)

    # Check that the kit's Liberty has each logic cell before the run
    for gate in gates:
        if not liberty_figures.holds_cell(paths[1], gate.kit):
            raise LibertyError(f"{Path(paths[1]).name}: no cell {gate.kit}")

    progress(f"simulating {corner.name} ...")
    simulated, seconds = kit_bench.simulate(corner, corner_loads, folder, extracted, gates)
    progress(f"{corner.name} simulated in {seconds:.0f} s")
    names = tuple(cell_group(path, INVERTERS.cell(side))[0]
                  for path, side in zip(paths, kit_bench.SIDES))

    # Read each logic pair's Liberty figures at the loads of the run
    sections = []
    for gate in gates:
        figures = tuple(simulated[gate.cell(side)] for side in kit_bench.SIDES)
        views = gate_liberty(paths, gate, figures)
        rows = gate_rows(gate, figures, views) if gate.inputs else tie_rows(gate, figures, views)
        sections.append(GateSection(
            gate, rows, tuple(entry.get("load", 0.0) for entry in figures),
            tuple(entry.get("capacitance", {}) for entry in figures), views[0] is not None,
            "KAPWR" in kit_bench.ports(gate.kit, extracted)))
    return Corner(corner, corner_loads, capacitance, names,
                  tuple(view.push_out for view in flip_flops),
                  inverter_rows(tuple(simulated[INVERTERS.cell(side)]
                                      for side in kit_bench.SIDES), inverters),
                  flip_flop_rows(tuple(simulated[FLIP_FLOPS.cell(side)]
                                       for side in kit_bench.SIDES), flip_flops),
                  tuple(sections), seconds)


def check_netlists(extracted=kit_bench.EXTRACTED, gates=GATES):
    """Fail before any run when a netlist is missing, naming the command that writes it."""
    for pair in (INVERTERS, FLIP_FLOPS, *gates):
        for side in kit_bench.SIDES:
            kit_bench.netlist(pair.cell(side), extracted)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare our cells with the kit's in ngspice "
                                     "and in Liberty, and write the report.")
    parser.add_argument("--jobs", type=int, default=2, help="corners to simulate at once")
    options = parser.parse_args(arguments)
    try:
        source = source_commit()
        check_netlists()
        corners = list(config.corners().values())
        for corner in corners:
            kit_path(corner.name)
        found = areas()

        # Run the corners, each in its own folder
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            entries = list(pool.map(lambda corner: run_corner(corner, ROOT / RUNS / corner.name),
                                    corners))
        text = report(entries, found, source)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"kit_comparison: {error}")

    # Write the report
    path = ROOT / REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    progress(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
