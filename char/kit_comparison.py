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
from char.kit_bench import FLIP_FLOPS, INVERTERS
from char.liberty_reader import LibertyError, attribute, cell_group, number

ROOT = Path(__file__).resolve().parent.parent
REPORT = Path("reports") / "kit_comparison.md"
RUNS = Path("build") / "kit_comparison"
KIT_FILES = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
COMMAND = "PYTHONPATH=. python3 -m char.kit_comparison"

# Unit at the end of a row's label
UNIT = re.compile(r" \([^()]*\)$")

# Slew and load of the Verilog models' delays, which read them from here
INPUT_SLEW = kit_bench.SLEW_NS
LOAD_INPUTS = 4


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


def value_of(entry):
    return entry.value if isinstance(entry, Picked) else entry


@dataclass(frozen=True)
class Row:
    """One figure: ours and the kit's, simulated and from Liberty."""
    label: str
    simulated: tuple
    liberty: tuple
    note: str = ""

    @property
    def simulated_ratio(self):
        return ratio(*map(value_of, self.simulated))

    @property
    def liberty_ratio(self):
        return ratio(*map(value_of, self.liberty))

    def agreement(self, side):
        """Liberty over simulation for one side, 0 for ours and 1 for the kit."""
        return ratio(value_of(self.liberty[side]), value_of(self.simulated[side]))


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
    if isinstance(entry, Picked):
        return f"{entry.value:.5g} ({entry.state})"
    return f"{entry:.5g}"


def shown_ratio(value):
    return "undefined (kit value is 0)" if value is None else f"{value:.3g}"


def shown_agreement(value):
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
            lines.append(f"| {pair.ours} and {pair.kit} | {row.label} | "
                         f"{shown_agreement(row.agreement(0))} | "
                         f"{shown_agreement(row.agreement(1))} |")
    return lines


def agreement_range(sections, side):
    """Least and greatest Liberty-over-simulation ratio of one side, each with its figure."""
    found = {f"{pair.cell(kit_bench.SIDES[side])} {re.sub(UNIT, '', row.label)}":
             row.agreement(side) for pair, rows in sections for row in rows}
    found = {label: value for label, value in found.items() if value is not None}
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
class Corner:
    """What the report states for one corner."""
    corner: object
    loads: dict
    capacitance: dict
    libraries: tuple
    push_out: tuple
    inverter_rows: list
    flip_flop_rows: list


def push_out_sentence(push_out):
    """What each Liberty file states as its setup criterion."""
    parts = []
    for whose, value in zip(("Our", "The kit's"), push_out):
        stated = ("states no violation_delay_degrade_pct" if value is None
                  else f"states a clock-to-Q push-out of {value:g}% (violation_delay_degrade_pct)")
        parts.append(f"{whose} Liberty {stated} for its setup.")
    return " ".join(parts)


def corner_section(entry):
    corner = entry.corner
    inverter, flip_flop = INVERTERS, FLIP_FLOPS
    sections = ((inverter, entry.inverter_rows), (flip_flop, entry.flip_flop_rows))
    lines = [f"## {corner.name}", "",
             f"The {corner.name} corner runs the {corner.process} models at {corner.vdd:g} V and "
             f"{corner.temp:g} C. The Liberty columns read our library {entry.libraries[0]} and "
             f"the kit's {entry.libraries[1]}.", "",
             "| pair | load pin | its capacitance in the kit's Liberty (pF) | load, four of "
             "them (pF) |", "|---|---|---|---|"]
    for pair in (inverter, flip_flop):
        lines.append(f"| {pair.ours} and {pair.kit} | {pair.load_pin} of {pair.kit} | "
                     f"{entry.capacitance[pair.kind]:.5g} | {entry.loads[pair.kind]:.5g} |")
    lines += ["", f"### {inverter.ours} and {inverter.kit}", "",
              *pair_table(inverter, entry.inverter_rows), "",
              f"### {flip_flop.ours} and {flip_flop.kit}", "",
              push_out_sentence(entry.push_out), "",
              *pair_table(flip_flop, entry.flip_flop_rows), "",
              "### Liberty over simulation", "",
              agreement_sentence(sections), "",
              *agreement_table(sections), ""]
    return lines


def report(corners, areas, source):
    """Whole report from each corner's entry, the cells' areas and the tree it comes from."""
    low, high = kit_bench.SEARCH_RANGE_NS
    resolution = (high - low) / 2 ** kit_bench.SEARCH_STEPS * 1000
    lines = ["# Kit comparison", "",
             f"Generated by char/kit_comparison.py from one ngspice run a corner and the Liberty "
             f"files; do not edit. To write it again, run `{COMMAND}`. This copy was generated "
             f"from {source}.", "",
             "This report sets two of our cells beside their counterparts in the kit's "
             "sky130_fd_sc_hd library. You find each figure twice: simulated, with both cells of "
             "a pair side by side in one ngspice run, and read from the Liberty files. Compare "
             "the cells by the simulated columns; the Liberty columns show what a tool that reads "
             "the Liberty files sees. Each ratio is ours over the kit's.", "",
             "The kit has no power switch, so the header and footer arrays have no counterpart "
             "here; their datasheets give their own figures.", "",
             "| our cell | kit cell | our area (um2) | kit area (um2) | ratio |",
             "|---|---|---|---|---|"]
    for pair in (INVERTERS, FLIP_FLOPS):
        ours, kit = areas[pair.kind]
        lines.append(f"| {pair.ours} | {pair.kit} | {ours:.5g} | {kit:.5g} | "
                     f"{shown_ratio(ratio(ours, kit))} |")
    lines += ["", "The areas come from the tt Liberty files.", "",
              "## How the figures are made", "",
              "Each corner is one ngspice process on one thread. It simulates the netlists that "
              "`signoff extract signoff/zpg.toml CELL` writes, with the kit's combined models and "
              "the options of the sign-off configuration's `[spice]` table. Each of our cells sits "
              "beside its kit counterpart, and both get the same input waves and the same load. "
              "Our flip-flop has SLEEP tied low. Every supply pin of every cell is on VDD or "
              "ground, and each cell has a supply source of its own.", "",
              "| figure | how it is measured |", "|---|---|",
              f"| input waves | straight ramps, {INPUT_SLEW * 1000:g} ps from 20% to 80% |",
              "| load | four inputs of the kit cell's load pin, its capacitance taken from the "
              "kit's Liberty at the corner; the same for both cells of a pair |",
              "| delay, clock-to-Q | input 50% to output 50%, CLK 50% to Q 50% |",
              "| transition | output 20% to 80% |",
              f"| energy a clock cycle | supply energy over one {kit_bench.PERIOD_NS:g} ns cycle, "
              f"less the cell's mean leakage over it. CLK rises {kit_bench.CLOCK_RISE_AT_NS:g} ns "
              f"and falls {kit_bench.CLOCK_FALL_AT_NS:g} ns into the cycle. D held is the mean of "
              "a cycle with D low and one with D high. D toggling is the mean of a Q-rise and a "
              f"Q-fall cycle, D changing {kit_bench.DATA_AT_NS:g} ns into each |",
              "| inverter energy | supply energy over a rise and a fall of the output, less "
              "leakage; the internal row leaves out the load's C V² |",
              f"| setup | least D-to-CLK offset (50% to 50%) at which clock-to-Q stays within "
              f"{kit_bench.PUSH_OUT:.0%} of its value with D settled "
              f"{kit_bench.CLOCK_RISE_AT_NS - kit_bench.DATA_AT_NS:g} ns before CLK, by a "
              f"bisection of {kit_bench.SEARCH_STEPS} steps from {low:g} to {high:g} ns inside "
              f"the run ({resolution:.2f} ps) |",
              f"| leakage | supply power at the end of a {kit_bench.LEAKAGE_STOP_NS / 1e6:g} ms "
              "hold in each static state: the inverters with A low and A high, the flip-flops "
              "with CLK low and each level of D and Q, and with CLK high and D equal to Q. The "
              "flip-flops store Q with a clock pulse first |", "",
              "The Liberty columns read the same figures from our Liberty file at the corner and "
              "from the kit's, at the same slew and load, by interpolation without "
              "extrapolation. Setup comes from setup_rising with both slews at "
              f"{INPUT_SLEW * 1000:g} ps.", "",
              "Energy a cycle from Liberty follows this rule. An internal_power group applies to "
              "an edge when its `when`, if any, holds in the pins' state just before the edge. "
              "With D held, a cycle is a CLK rise and a CLK fall with D equal to Q. With D "
              "toggling, a cycle is the D edge while CLK is low, the CLK rise with D new and Q "
              "old, Q's internal_power related to CLK for its edge at the CLK slew and the load, "
              "and the CLK fall with D equal to Q. The Q-rise cycle adds the load's C V², and "
              "the Q-rise and Q-fall cycles are averaged. The inverter's Liberty energy is "
              "rise_power plus fall_power plus the load's C V².", "",
              "Each corner ends with the ratio of each Liberty figure to the simulated one, for "
              "our cells and the kit's. Read it before you trust a Liberty ratio, because the "
              "kit's Liberty files and the kit's models as installed here need not agree.", ""]
    for entry in corners:
        lines += corner_section(entry)
    return "\n".join(lines).rstrip("\n") + "\n"


def source_commit(root=ROOT):
    """The commit of the tree, and the files under char/ or lib/ that differ from it."""
    try:
        status = subprocess.run(["git", "status", "--porcelain", "char/", "lib/"], cwd=root,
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


def run_corner(corner, folder, extracted=kit_bench.EXTRACTED, paths=None):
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

    progress(f"simulating {corner.name} ...")
    simulated, seconds = kit_bench.simulate(corner, corner_loads, folder, extracted)
    progress(f"{corner.name} simulated in {seconds:.0f} s")
    names = tuple(cell_group(path, INVERTERS.cell(side))[0]
                  for path, side in zip(paths, kit_bench.SIDES))
    return Corner(corner, corner_loads, capacitance, names,
                  tuple(view.push_out for view in flip_flops),
                  inverter_rows(tuple(simulated[INVERTERS.cell(side)]
                                      for side in kit_bench.SIDES), inverters),
                  flip_flop_rows(tuple(simulated[FLIP_FLOPS.cell(side)]
                                       for side in kit_bench.SIDES), flip_flops))


def check_netlists(extracted=kit_bench.EXTRACTED):
    """Fail before any run when a netlist is missing, naming the command that writes it."""
    for pair in (INVERTERS, FLIP_FLOPS):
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
        areas = {pair.kind: (area(our_path("tt"), pair.ours), area(kit_path("tt"), pair.kit))
                 for pair in (INVERTERS, FLIP_FLOPS)}

        # Run the corners, each in its own folder
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            entries = list(pool.map(lambda corner: run_corner(corner, ROOT / RUNS / corner.name),
                                    corners))
        text = report(entries, areas, source)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"kit_comparison: {error}")

    # Write the report
    path = ROOT / REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    progress(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
