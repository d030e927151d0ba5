# Kit comparison bench

import re
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy

from char import cells as library
from char import config, measure, ngspice
from char.sequential import SPICE_INIT, Wave

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
SIDES = ("ours", "kit")

# Input waves: straight ramps, 50 ps from 20 to 80%
SLEW_NS = 0.05
RAMP_NS = measure.ramp_duration(SLEW_NS)

# Time-step control as the combinational characteriser's, with gear integration;
# trapezoidal integration rang in the leakage runs' long steps and moved the
# energies a cycle by up to 9% between two decks of the same cells
ACCURACY_OPTIONS = "method=gear reltol=1e-5 trtol=0.3"
MAX_STEP_NS = 0.1

# Inverter: A rises, then falls; one window holds both output edges
INVERTER_RISE_NS = 1.0
INVERTER_FALL_NS = 4.0
INVERTER_WINDOW_NS = (0.5, 7.0)

# Flip-flop: 10 ns cycles, each with D's 50% point, then CLK's rise and fall
PERIOD_NS = 10.0
DATA_AT_NS = 0.5
CLOCK_RISE_AT_NS = 3.0
CLOCK_FALL_AT_NS = 8.0
CYCLES = (("settle", False), ("held_low", False), ("q_rise", True), ("held_high", True),
          ("q_fall", False))
MAIN_STOP_NS = PERIOD_NS * len(CYCLES)

# Leakage run: long enough for nodes between two off devices to settle
LEAKAGE_STOP_NS = 1.0e6
LEAKAGE_MAX_STEP_NS = 2.0e4

# Static states of the flip-flops: CLK, D and the stored level
FLIP_FLOP_STATES = ((False, False, False), (False, True, True), (False, False, True),
                    (False, True, False), (True, False, False), (True, True, True))
INVERTER_STATES = {"A low": {"A": False}, "A high": {"A": True}}
LEAKAGE_RUNS = 3

# Setup: the D-to-CLK offset at which clock-to-Q exceeds its long-setup value
# by PUSH_OUT, bisected in SEARCH_STEPS halvings of SEARCH_RANGE_NS
PUSH_OUT = 0.10
SEARCH_STEPS = 12
SEARCH_RANGE_NS = (-0.5, 1.5)
STORE_RISE_NS = 0.5
STORE_FALL_NS = 2.5
SETUP_CLOCK_NS = 5.0
SETUP_STOP_NS = 8.0
SEARCHES = tuple((edge, side) for side in SIDES for edge in ("rise", "fall"))

# Most that ngspice's printed clock-to-Q may differ from the one the waves give
REFERENCE_TOLERANCE_NS = 1e-4

# Pins held low on our cells
TIED_LOW = {"SLEEP"}

# Logic pairs: a switching input moves as the inverter's input does, with the
# other input at the level that lets it through
GATE_WINDOW_NS = INVERTER_WINDOW_NS
LOAD_INPUTS = 4

# Input capacitance run, before the main run: each logic cell's output holds
# START_LOAD_PF, and the charge over a whole edge depends only on the node
# voltages before and after it, so this load does not change it
CAPACITANCE_STOP_NS = 7.5
CAPACITANCE_WINDOWS = {"rise": (0.5, 3.5), "fall": (3.5, 7.0)}
START_LOAD_PF = 1e-6

# Most that the capacitance the waves give may differ from the one ngspice
# printed, which carries six digits
CAPACITANCE_TOLERANCE = 1e-4

# Most that an input's capacitance under the load of the main run may differ
# from the one of the capacitance run, as a part; at tt the two differed by
# at most 1.1e-4
LOADED_TOLERANCE = 1e-3

# Tie cells: the loaded copy has TIE_LOAD_UA drawn from HI and pushed into LO
TIE_LOAD_UA = 1.0
TIE_STATE = "no inputs"


class BenchError(RuntimeError):
    """The bench lacks an input, or ngspice printed what the bench cannot read."""


@dataclass(frozen=True)
class Pair:
    """One of our cells, its kit counterpart, and the kit pin whose four inputs load both."""
    kind: str
    ours: str
    kit: str
    load_pin: str

    def cell(self, side):
        return self.ours if side == "ours" else self.kit

    @property
    def inputs(self):
        return INPUTS[self.kind]

    @property
    def outputs(self):
        return (OUTPUTS[self.kind],)


@dataclass(frozen=True)
class Gate:
    """One of our logic cells and its kit counterpart, which has the same signal pins.

    Inputs, outputs and function come from our cell in char.cells. Each cell
    of a pair is loaded by four of its own inputs, the greatest of its pins,
    as the same run measures them.
    """
    ours: str
    kit: str

    @property
    def kind(self):
        return self.ours

    @property
    def short(self):
        return self.ours.removeprefix("zpg_")

    @property
    def inputs(self):
        return library.cell(self.ours).inputs

    @property
    def outputs(self):
        return tuple(output.name for output in library.cell(self.ours).outputs)

    def cell(self, side):
        return self.ours if side == "ours" else self.kit

    def levels(self, state):
        """Level of each output in a state of the inputs."""
        return {output.name: output.evaluate(state) for output in library.cell(self.ours).outputs}

    def side(self, pin):
        """Levels of the other inputs that let `pin` through, and whether it inverts."""
        found = [arc for arc in library.arcs(library.cell(self.ours)) if arc.pin == pin]
        if not found:
            raise BenchError(f"{self.ours}: input {pin} reaches no output")
        return dict(found[0].side), found[0].sense == "negative_unate"


INVERTERS = Pair("inverter", "zpg_inv_1", "sky130_fd_sc_hd__inv_1", "A")
FLIP_FLOPS = Pair("flip_flop", "zpg_dff_d0q0_1", "sky130_fd_sc_hd__dfxtp_1", "D")
PAIRS = (INVERTERS, FLIP_FLOPS)
INPUTS = {"inverter": ("A",), "flip_flop": ("D", "CLK")}
OUTPUTS = {"inverter": "Y", "flip_flop": "Q"}

# Logic pairs; the lpflow_clkbufkapwr cells have a KAPWR pin, which goes to
# VDD with their VPWR
GATES = (Gate("zpg_buf_1", "sky130_fd_sc_hd__buf_1"),
         Gate("zpg_buf_4", "sky130_fd_sc_hd__buf_4"),
         Gate("zpg_bufao_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"),
         Gate("zpg_bufao_4", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"),
         Gate("zpg_conb_1", "sky130_fd_sc_hd__conb_1"),
         Gate("zpg_nand2_1", "sky130_fd_sc_hd__nand2_1"),
         Gate("zpg_nor2_1", "sky130_fd_sc_hd__nor2_1"))


@dataclass(frozen=True)
class Instance:
    """One cell in the deck: its name, pair, side and role.

    Each side has one inverter and two flip-flops, a and b. A logic cell has
    a copy for each input, whose role is that input's name; a tie cell has an
    open copy, "tie", and a "loaded" one. The run moves them through its
    phases by altering their sources.
    """
    name: str
    pair: Pair
    side: str
    role: str

    @property
    def cell(self):
        return self.pair.cell(self.side)

    def node(self, pin):
        return f"{pin.lower()}_{self.name}"

    def source(self, pin):
        return f"v{pin.lower()}_{self.name}"

    @property
    def switching(self):
        """The input that a logic cell's copy switches, or None."""
        if isinstance(self.pair, Gate) and self.role in self.pair.inputs:
            return self.role
        return None


def instances(gates=GATES):
    """Every instance of the deck, each side alike."""
    found = []
    for side in SIDES:
        found += [Instance(f"inv_{side}", INVERTERS, side, "inverter"),
                  Instance(f"dff_a_{side}", FLIP_FLOPS, side, "a"),
                  Instance(f"dff_b_{side}", FLIP_FLOPS, side, "b")]
        for gate in gates:
            if gate.inputs:
                found += [Instance(f"{gate.short}_{pin.lower()}_{side}", gate, side, pin)
                          for pin in gate.inputs]
            else:
                found += [Instance(f"{gate.short}_{side}", gate, side, "tie"),
                          Instance(f"{gate.short}_loaded_{side}", gate, side, "loaded")]
    return found


def copies(found):
    """Switching copies of each logic cell, by cell name, in deck order."""
    result = {}
    for instance in found:
        if instance.switching:
            result.setdefault(instance.cell, []).append(instance)
    return result


def search_instance(edge, side):
    """Flip-flop a searches the setup of D's rise, b that of D's fall."""
    return f"dff_{'a' if edge == 'rise' else 'b'}_{side}"


def state_label(state):
    """Liberty-style label of a flip-flop state."""
    return library.when({"CLK": state[0], "D": state[1], "Q": state[2]})


def netlist(cell, folder=EXTRACTED):
    """The extracted netlist of a cell, or a failure that names the command that writes it."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"no netlist {path}; run 'signoff extract signoff/zpg.toml {cell}' "
                         "first")
    return path


def ports(cell, folder=EXTRACTED):
    try:
        return config.subckt_ports(netlist(cell, folder), cell)
    except ValueError as error:
        raise BenchError(str(error)) from None


# Waves
def edge_at(wave, middle, level):
    """Ramp to `level` with its 50% point at `middle` ns."""
    wave.edge(middle - RAMP_NS / 2, RAMP_NS, level)


def inverter_wave():
    wave = Wave()
    wave.edge(INVERTER_RISE_NS, RAMP_NS, 1)
    wave.edge(INVERTER_FALL_NS, RAMP_NS, 0)
    return wave


def cycle_waves():
    """D and CLK of the main run: one cycle for each entry of CYCLES."""
    data, clock_wave = Wave(), Wave()
    for count, (_, level) in enumerate(CYCLES):
        start = count * PERIOD_NS
        if level != bool(data.level):
            edge_at(data, start + DATA_AT_NS, 1 if level else 0)
        edge_at(clock_wave, start + CLOCK_RISE_AT_NS, 1)
        edge_at(clock_wave, start + CLOCK_FALL_AT_NS, 0)
    return {"D": data, "CLK": clock_wave}


def store_waves(state):
    """D and CLK that store a level, then set D, then raise CLK if the state has it high."""
    clock_high, data_level, stored = state
    data, clock_wave = Wave(1 if stored else 0), Wave()
    edge_at(clock_wave, STORE_RISE_NS, 1)
    edge_at(clock_wave, STORE_FALL_NS, 0)
    if data_level != stored:
        edge_at(data, STORE_FALL_NS + 1.0, 1 if data_level else 0)
    if clock_high:
        edge_at(clock_wave, STORE_FALL_NS + 2.0, 1)
    return {"D": data, "CLK": clock_wave}


def setup_waves(edge, offset):
    """D and CLK of a setup trial: store D's old level, move D, raise CLK at SETUP_CLOCK_NS."""
    rising = edge == "rise"
    waves = store_waves((False, not rising, not rising))
    edge_at(waves["D"], SETUP_CLOCK_NS - offset, 1 if rising else 0)
    edge_at(waves["CLK"], SETUP_CLOCK_NS, 1)
    return waves


def idle_waves(instance):
    return {pin: Wave() for pin in instance.pair.inputs}


def main_waves(instance):
    if isinstance(instance.pair, Gate):
        pin = instance.switching
        if pin is None:
            return {}
        side, _ = instance.pair.side(pin)
        return {pin: inverter_wave(),
                **{other: Wave(1 if level else 0) for other, level in side.items()}}
    if instance.role == "inverter":
        return {"A": inverter_wave()}
    return cycle_waves() if instance.role == "a" else idle_waves(instance)


def gate_states(gate):
    """Each static state of a logic or tie cell's inputs, by label, in counting order."""
    return {library.when(state) or TIE_STATE: state for state in library.states(gate.inputs)}


def gate_plan(instance, count):
    """Leakage plan of a logic or tie cell's copy: its states follow in counting order.

    The switching copies of a cell take the states in turn, one each a run;
    the loaded tie copy has no state of its own and no expected levels.
    """
    gate = instance.pair
    if instance.role == "loaded":
        return None, {}, {}
    states = list(gate_states(gate).items())
    share = max(1, len(gate.inputs))
    position = gate.inputs.index(instance.role) if gate.inputs else 0
    slot = count * share + position
    label, state = states[slot % len(states)]
    label = label if slot < len(states) else None
    return label, gate.levels(state), {pin: Wave(1 if level else 0)
                                       for pin, level in state.items()}


def leakage_plan(instance, count):
    """Label and output levels of an instance's static state in leakage run `count`, and its waves.

    The label is None where the run repeats a state that another run
    measures. The levels map each output to the level it must hold.
    """
    if isinstance(instance.pair, Gate):
        return gate_plan(instance, count)
    if instance.role == "inverter":
        level = count == 1
        label = None if count >= len(INVERTER_STATES) else list(INVERTER_STATES)[count]
        return label, {"Y": not level}, {"A": Wave(1 if level else 0)}
    state = FLIP_FLOP_STATES[2 * count + (0 if instance.role == "a" else 1)]
    return state_label(state), {"Q": state[2]}, store_waves(state)


def setup_phase_waves(instance):
    if instance.role in ("a", "b"):
        return setup_waves("rise" if instance.role == "a" else "fall", sum(SEARCH_RANGE_NS) / 2)
    return idle_waves(instance)


# Deck
def words(wave, high):
    """Time and level of each point of a wave, with a second point on a flat one."""
    found = wave.words(high)
    if len(wave.points) == 1:
        found += ["1.000000n", found[1]]
    return " ".join(found)


def gate_load_lines(instance):
    """Load of a logic or tie cell's copy: a capacitor the run alters, or the tie's currents."""
    gate = instance.pair
    if instance.switching:
        return [f"C{instance.name} {instance.node(gate.outputs[0])} 0 {START_LOAD_PF:g}p"]
    if instance.role != "loaded":
        return []

    # Draw the load current from a high output, push it into a low one
    lines = []
    for pin, high in gate.levels({}).items():
        node = instance.node(pin)
        ends = f"{node} 0" if high else f"0 {node}"
        lines.append(f"I{instance.name}_{pin.lower()} {ends} {TIE_LOAD_UA:g}u")
    return lines


def instance_lines(instance, cell_ports, load):
    """Subcircuit call, supply, load and input sources of one instance.

    `load` is the load in pF of an inverter or flip-flop; a logic cell's
    copy starts with START_LOAD_PF, which the run alters.
    """
    signals = (*instance.pair.inputs, *instance.pair.outputs)
    nodes = []
    for port in cell_ports:
        if port in signals:
            nodes.append(instance.node(port))
        elif port in library.POWER_PINS:
            nodes.append(f"sup_{instance.name}")
        elif port in library.GROUND_PINS or port in TIED_LOW:
            nodes.append("0")
        else:
            raise BenchError(f"{instance.cell}: port {port} is neither a pin of the comparison "
                             "nor a supply")
    missing = set(signals) - set(cell_ports)
    if missing:
        raise BenchError(f"{instance.cell}: netlist has no port {', '.join(sorted(missing))}")
    lines = [f"X{instance.name} {' '.join(nodes)} {instance.cell}",
             f"Vsup_{instance.name} sup_{instance.name} 0 {{vdd}}"]
    if isinstance(instance.pair, Gate):
        lines += gate_load_lines(instance)
    else:
        lines.append(f"C{instance.name} {instance.node(instance.pair.outputs[0])} 0 {load:.6g}p")
    lines += [f"{instance.source(pin)} {instance.node(pin)} 0 PWL({words(wave, '{vdd}')})"
              for pin, wave in main_waves(instance).items()]
    return lines


def alter_lines(found, waves_of, vdd):
    """Alter every input source of the instances to the waves that `waves_of` gives."""
    return [f"alter @{instance.source(pin)}[pwl] = [ {words(wave, str(vdd))} ]"
            for instance in found for pin, wave in waves_of(instance).items()]


def constant_lines():
    """Every vector that outlives an analysis, made before the first one.

    A vector that `let` makes after an analysis belongs to that analysis's
    plot and is gone once the next analysis runs; one made before any
    analysis belongs to the constant plot, which every later `let` updates.
    """
    low, high = SEARCH_RANGE_NS
    lines = []
    for k in range(len(SEARCHES)):
        lines += [f"let low_{k} = {low * 1e-9:.9e}", f"let high_{k} = {high * 1e-9:.9e}"]
        lines += [f"let {name}_{k} = 0" for name in ("offset", "start", "end", "judge")]
    return lines


def capacitance_lines(found, vdd):
    """Input capacitance of every switching copy, then each logic cell's load, altered in.

    A cell's load is four of the greatest capacitance of its inputs. Both
    are printed as the run sets them.
    """
    lines = []
    for instance in found:
        if not instance.switching:
            continue
        name, source = instance.name, instance.source(instance.switching)
        for edge, (start, end) in CAPACITANCE_WINDOWS.items():
            lines.append(f"meas tran charge_{edge}_{name} integ i({source}) from={start:g}n "
                         f"to={end:g}n")
        lines += [f"let capacitance_{name} = (abs(charge_rise_{name}) + abs(charge_fall_{name}))"
                  f" / {2 * vdd:g}",
                  f"echo CAPACITANCE {name} $&capacitance_{name}"]
    for cell, group in copies(found).items():
        greatest = f"capacitance_{group[0].name}"
        for instance in group[1:]:
            greatest = f"max({greatest}, capacitance_{instance.name})"
        lines += [f"let load_{cell} = {LOAD_INPUTS} * {greatest}",
                  f"echo LOAD {cell} $&load_{cell}"]
        lines += [f"alter @c{instance.name}[capacitance] = $&load_{cell}" for instance in group]
    return lines


def reference_lines(vdd):
    """Long-setup clock-to-Q of each search from the main run, and its judging moment."""
    lines = []
    cycles = [name for name, _ in CYCLES]
    for k, (edge, side) in enumerate(SEARCHES):
        after = cycles.index(f"q_{edge}") * PERIOD_NS
        lines += [f"meas tran reference_{k} trig v(clk_dff_a_{side}) val={vdd / 2:g} "
                  f"td={after:g}n rise=1 targ v(q_dff_a_{side}) val={vdd / 2:g} "
                  f"td={after:g}n {edge}=1",
                  f"echo REFERENCE {k} $&reference_{k}",
                  f"let judge_{k} = {SETUP_CLOCK_NS * 1e-9:.9e} + {1 + PUSH_OUT:g} * "
                  f"reference_{k}"]
    return lines


def search_lines(vdd):
    """The bisection of every setup search at once."""
    loop, judged = [], []
    for k, (edge, side) in enumerate(SEARCHES):
        name = search_instance(edge, side)
        old, new = ("0", str(vdd)) if edge == "rise" else (str(vdd), "0")
        loop += [f"let offset_{k} = (low_{k} + high_{k}) / 2",
                 f"let start_{k} = {(SETUP_CLOCK_NS - RAMP_NS / 2) * 1e-9:.9e} - offset_{k}",
                 f"let end_{k} = start_{k} + {RAMP_NS * 1e-9:.9e}",
                 f"alter @vd_{name}[pwl] = [ 0 {old} $&start_{k} {old} $&end_{k} {new} ]"]
        sense = "ge" if edge == "rise" else "le"
        judged += [f"meas tran seen_{k} find v(q_{name}) at=$&judge_{k}",
                   f"echo STEP {k} $&offset_{k} $&seen_{k}",
                   f"let pass_{k} = seen_{k} {sense} {vdd / 2:g}",
                   f"let high_{k} = pass_{k} * offset_{k} + (1 - pass_{k}) * high_{k}",
                   f"let low_{k} = pass_{k} * low_{k} + (1 - pass_{k}) * offset_{k}"]
    return [f"repeat {SEARCH_STEPS}", *loop,
            f"tran 1p {SETUP_STOP_NS:g}n 0 {MAX_STEP_NS}n", *judged, "end"]


def deck(corner, loads, models, options, folder=EXTRACTED, gates=GATES):
    """One deck for a corner: the capacitance run, the main run, the leakage runs and the
    setup searches.

    `loads` maps the inverter's and the flip-flop's kind to its load in pF.
    """
    found = instances(gates)
    cells = sorted({instance.cell for instance in found})
    lines = [f"* Kit comparison at {corner.name}",
             f".lib \"{models}\" {corner.process}",
             *(f".include \"{netlist(cell, folder)}\"" for cell in cells),
             f".options {options}",
             f".options {ACCURACY_OPTIONS}",
             f".temp {corner.temp}",
             f".param vdd={corner.vdd}"]
    known = {cell: ports(cell, folder) for cell in cells}
    for instance in found:
        lines += instance_lines(instance, known[instance.cell], loads.get(instance.pair.kind))

    # Save the nodes and supplies that the figures read
    main = [name for instance in found
            if instance.role in ("inverter", "a") or instance.switching
            for name in (*(f"v({instance.node(pin)})"
                           for pin in (*instance.pair.inputs, *instance.pair.outputs)),
                         f"i(vsup_{instance.name})")]
    static = [name for instance in found
              for name in (*(f"v({instance.node(pin)})" for pin in instance.pair.outputs),
                           f"i(vsup_{instance.name})")]
    charges = [f"i({instance.source(instance.switching)})" for instance in found
               if instance.switching]
    control = [".control", "set filetype=binary",
               f"save {' '.join(dict.fromkeys(main + static + charges))}", *constant_lines(),
               f"tran 1p {CAPACITANCE_STOP_NS:g}n 0 {MAX_STEP_NS}n",
               f"write capacitance.raw {' '.join(charges)}", *capacitance_lines(found, corner.vdd),
               f"tran 1p {MAIN_STOP_NS:g}n 0 {MAX_STEP_NS}n",
               f"write main.raw {' '.join(main + charges)}", *reference_lines(corner.vdd)]

    # Hold each static state in turn
    for count in range(LEAKAGE_RUNS):
        control += alter_lines(found, lambda instance: leakage_plan(instance, count)[2],
                               corner.vdd)
        control += [f"tran 1n {LEAKAGE_STOP_NS:g}n 0 {LEAKAGE_MAX_STEP_NS:g}n",
                    f"write leakage{count}.raw {' '.join(static)}"]

    # Search the setup of each D edge
    control += alter_lines(found, setup_phase_waves, corner.vdd)
    control += [*search_lines(corner.vdd), "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# Printed lines
REFERENCE_LINE = re.compile(r"^REFERENCE (\d+) (\S+)\s*$")
NAMED_LINE = re.compile(r"^(\S+) (\S+) (\S+)\s*$")
STEP_LINE = re.compile(r"^STEP (\d+) (\S+) (\S+)\s*$")


def printed(log, word, pattern, count):
    """Rows of numbers that lines starting with `word` carry, by search."""
    found = [[] for _ in range(count)]
    for line in log.splitlines():
        if not line.startswith(word):
            continue
        match = pattern.match(line)
        if not match:
            raise BenchError(f"unreadable line {line!r}")
        k = int(match.group(1))
        if k >= count:
            raise BenchError(f"line of search {k}; the run has {count} searches")
        try:
            found[k].append(tuple(float(value) for value in match.groups()[1:]))
        except ValueError:
            raise BenchError(f"unreadable line {line!r}") from None
    return found


def read_named(log, word, names):
    """The number that the one line `word NAME VALUE` of each name carries."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(f"{word} "):
            continue
        match = NAMED_LINE.match(line)
        if not match:
            raise BenchError(f"unreadable line {line!r}")
        name = match.group(2)
        if name not in names:
            raise BenchError(f"{word} line of {name}, which the run does not hold")
        if name in found:
            raise BenchError(f"two {word} lines of {name}")
        try:
            found[name] = float(match.group(3))
        except ValueError:
            raise BenchError(f"unreadable line {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {word} line of {', '.join(missing)}; is the output truncated?")
    return found


def read_references(log, count=len(SEARCHES)):
    """Long-setup clock-to-Q in ns of each search, as ngspice measured it."""
    found = printed(log, "REFERENCE", REFERENCE_LINE, count)
    if any(len(rows) != 1 for rows in found):
        raise BenchError(f"expected one REFERENCE line per search, found "
                         f"{[len(rows) for rows in found]}")
    return [rows[0][0] * 1e9 for rows in found]


def read_steps(log, count=len(SEARCHES), steps=SEARCH_STEPS):
    """Offsets in ns and Q levels in V of each search, step by step."""
    found = printed(log, "STEP", STEP_LINE, count)
    short = [k for k, rows in enumerate(found) if len(rows) != steps]
    if short:
        raise BenchError(f"searches {', '.join(map(str, short))} printed "
                         f"{len(found[short[0]])} of {steps} steps; is the output truncated?")
    return [[(offset * 1e9, level) for offset, level in rows] for rows in found]


def setup_boundary(rows, rising, vdd, span=SEARCH_RANGE_NS):
    """Least passing offset in ns, checked against a bisection of the printed outcomes.

    Printed offsets carry six digits, so each is compared with the expected
    one to a part in 1e5 of the range. A search that never passed or never
    failed did not find its boundary and fails.
    """
    low, high = span
    passed = failed = False
    for step, (offset, level) in enumerate(rows):
        expected = (low + high) / 2
        if abs(offset - expected) > 1e-5 * (span[1] - span[0]):
            raise BenchError(f"setup step {step} tried {offset:.6g} ns where the bisection "
                             f"gives {expected:.6g} ns")
        if (level >= vdd / 2) if rising else (level <= vdd / 2):
            high, passed = expected, True
        else:
            low, failed = expected, True
    if not passed:
        raise BenchError(f"setup of D {'rise' if rising else 'fall'}: no offset up to "
                         f"{span[1]:g} ns passes")
    if not failed:
        raise BenchError(f"setup of D {'rise' if rising else 'fall'}: every offset passes, "
                         f"down to {high:.4g} ns")
    return high


# Figures from the waves
def supply_energy(time, supply, vdd, start, end, leak):
    """Energy in pJ from a supply over a window, less `leak` nW over the window."""
    delivered = -measure.integral(time, supply, start, end) * 1e-9 * vdd
    return (delivered - leak * 1e-9 * (end - start) * 1e-9) * 1e12


def level_at(time, values, moment):
    return float(numpy.interp(moment, time, values))


def check_level(value, high, vdd, what):
    """Fail unless a node sits within 10% of VDD of its expected rail."""
    if not (value >= 0.9 * vdd if high else value <= 0.1 * vdd):
        raise BenchError(f"{what} sits at {value:.3g} V where it should be "
                         f"{'high' if high else 'low'}")


def leakage(raws, found, vdd):
    """Leakage in nW of each static state, by cell and state label, each output checked.

    `raws` holds the vectors of each leakage run in turn.
    """
    result = {}
    for count, raw in enumerate(raws):
        for instance in found:
            label, levels, _ = leakage_plan(instance, count)
            for pin, high in levels.items():
                output = ngspice.voltage(raw, instance.node(pin))
                check_level(float(output[-1]), high, vdd,
                            f"{instance.name} {pin} in leakage run {count}")
            if label is None:
                continue
            power = -float(ngspice.current(raw, f"vsup_{instance.name}")[-1]) * vdd * 1e9
            result.setdefault(instance.cell, {})[label] = power
    return result


def inverter_figures(raw, name, vdd, load, leak):
    """Delays, transitions and energy of one inverter in the main run."""
    time = raw["time"] * 1e9
    source = ngspice.voltage(raw, f"a_{name}")
    output = ngspice.voltage(raw, f"y_{name}")
    supply = ngspice.current(raw, f"vsup_{name}")
    energy = supply_energy(time, supply, vdd, *INVERTER_WINDOW_NS, leak)
    return {"delay_rise": measure.delay(time, source, output, vdd, False, True,
                                        after=INVERTER_FALL_NS),
            "delay_fall": measure.delay(time, source, output, vdd, True, False,
                                        after=INVERTER_RISE_NS),
            "transition_rise": measure.transition(time, output, vdd, True, after=INVERTER_FALL_NS),
            "transition_fall": measure.transition(time, output, vdd, False,
                                                  after=INVERTER_RISE_NS),
            "energy": energy,
            "internal": energy - load * vdd * vdd}


def gate_figures(raw, instance, vdd, load, leak):
    """Delays, transitions and energy of one logic cell's copy in the main run, by output edge."""
    pin = instance.switching
    _, inverting = instance.pair.side(pin)
    time = raw["time"] * 1e9
    source = ngspice.voltage(raw, instance.node(pin))
    output = ngspice.voltage(raw, instance.node(instance.pair.outputs[0]))
    supply = ngspice.current(raw, f"vsup_{instance.name}")
    figures = {}
    for rising, after in ((True, INVERTER_RISE_NS), (False, INVERTER_FALL_NS)):
        output_rising = rising != inverting
        edge = "rise" if output_rising else "fall"
        figures[f"delay_{edge}"] = measure.delay(time, source, output, vdd, rising,
                                                 output_rising, after=after)
        figures[f"transition_{edge}"] = measure.transition(time, output, vdd, output_rising,
                                                           after=after)
    figures["energy"] = supply_energy(time, supply, vdd, *GATE_WINDOW_NS, leak)
    figures["internal"] = figures["energy"] - load * vdd * vdd
    return figures


def input_capacitance(raw, instance, vdd):
    """Capacitance in pF of a copy's switching input: mean charge of its two edges over VDD."""
    time = raw["time"] * 1e9
    drive = ngspice.current(raw, instance.source(instance.switching))
    charges = [abs(measure.integral(time, drive, start, end)) * 1e-9
               for start, end in CAPACITANCE_WINDOWS.values()]
    return sum(charges) / len(charges) / vdd * 1e12


def gate_loads(raw, log, found, vdd):
    """Input capacitance of each logic cell's pins and its load, in pF, by cell.

    The loads are those that ngspice printed and altered in; each is checked
    against four of the greatest capacitance that the waves give.
    """
    groups = copies(found)
    printed_capacitance = read_named(log, "CAPACITANCE",
                                     [instance.name for group in groups.values()
                                      for instance in group])
    printed_load = read_named(log, "LOAD", list(groups))
    result = {}
    for cell, group in groups.items():
        capacitance = {}
        for instance in group:
            value = input_capacitance(raw, instance, vdd)
            shown = printed_capacitance[instance.name] * 1e12
            if abs(value - shown) > CAPACITANCE_TOLERANCE * value:
                raise BenchError(f"{instance.name}: ngspice measured {instance.switching} at "
                                 f"{shown:.6g} pF, the waves give {value:.6g} pF")
            capacitance[instance.switching] = value
        load = printed_load[cell] * 1e12
        expected = LOAD_INPUTS * max(capacitance.values())
        if abs(load - expected) > CAPACITANCE_TOLERANCE * expected:
            raise BenchError(f"{cell}: ngspice set a load of {load:.6g} pF where four of its "
                             f"greatest input give {expected:.6g} pF")
        result[cell] = {"capacitance": capacitance, "load": load}
    return result


def check_loaded(unloaded, loaded, instance):
    """Fail unless an input's capacitance under its load matches the one without."""
    if abs(loaded - unloaded) > LOADED_TOLERANCE * unloaded:
        raise BenchError(f"{instance.name}: {instance.switching} draws {loaded:.6g} pF under its "
                         f"load and {unloaded:.6g} pF without; the load was set from the second")


def tie_levels(raw, instance):
    """Each output's level in V at the end of a leakage run."""
    return {pin: float(ngspice.voltage(raw, instance.node(pin))[-1])
            for pin in instance.pair.outputs}


def flip_flop_figures(raw, name, vdd, leak):
    """Clock-to-Q, Q transitions and energy of each cycle of one flip-flop in the main run."""
    time = raw["time"] * 1e9
    clock_wave = ngspice.voltage(raw, f"clk_{name}")
    output = ngspice.voltage(raw, f"q_{name}")
    supply = ngspice.current(raw, f"vsup_{name}")
    figures, cycles = {}, {}
    for count, (cycle, level) in enumerate(CYCLES):
        start, end = count * PERIOD_NS, (count + 1) * PERIOD_NS
        check_level(level_at(time, output, end), level, vdd, f"{name} Q at the end of {cycle}")
        cycles[cycle] = supply_energy(time, supply, vdd, start, end, leak)
        if cycle in ("q_rise", "q_fall"):
            rising = cycle == "q_rise"
            edge = "rise" if rising else "fall"
            figures[f"clock_to_q_{edge}"] = measure.delay(time, clock_wave, output, vdd, True,
                                                          rising, after=start)
            figures[f"transition_{edge}"] = measure.transition(time, output, vdd, rising,
                                                               after=start)
    figures["energy_held"] = (cycles["held_low"] + cycles["held_high"]) / 2
    figures["energy_toggling"] = (cycles["q_rise"] + cycles["q_fall"]) / 2
    figures["cycles"] = cycles
    return figures


def simulate(corner, loads, folder, extracted=EXTRACTED, gates=GATES):
    """Run one corner; return the figures of each cell, by cell name, and ngspice's seconds.

    Each cell's figures hold its leakage by state (nW), the inverters' delays,
    transitions (ns) and energies (pJ), and the flip-flops' clock-to-Q, Q
    transitions, setup of each D edge (ns) and energy a cycle (pJ). A logic
    cell's hold its input capacitance by pin and its load (pF), and its
    delays, transitions and energies by switching input; a tie cell's hold
    its output levels (V), open and loaded.
    """
    text = deck(corner, loads, config.model_library(), config.spice_options(), extracted, gates)
    names = ("capacitance.raw", "main.raw",
             *(f"leakage{count}.raw" for count in range(LEAKAGE_RUNS)))
    began = clock.monotonic()
    raws, log = ngspice.session(text, folder, names, SPICE_INIT)
    seconds = clock.monotonic() - began
    found = instances(gates)
    vdd = corner.vdd

    # Read leakage, then the switching figures less it
    result = {cell: {"leakage": states} for cell, states in
              leakage([raws[name] for name in names[2:]], found, vdd).items()}
    for side in SIDES:
        for pair in PAIRS:
            figures = result[pair.cell(side)]
            leak = sum(figures["leakage"].values()) / len(figures["leakage"])
            if pair.kind == "inverter":
                figures.update(inverter_figures(raws["main.raw"], f"inv_{side}", vdd,
                                                loads[pair.kind], leak))
            else:
                figures.update(flip_flop_figures(raws["main.raw"], f"dff_a_{side}", vdd, leak))

    # Read the logic cells' loads, then their switching figures
    measured = gate_loads(raws["capacitance.raw"], log, found, vdd)
    for instance in found:
        figures = result[instance.cell]
        leak = sum(figures["leakage"].values()) / len(figures["leakage"])
        if instance.switching:
            figures.update(measured[instance.cell])
            figures.setdefault("pins", {})[instance.switching] = gate_figures(
                raws["main.raw"], instance, vdd, figures["load"], leak)
            check_loaded(figures["capacitance"][instance.switching],
                         input_capacitance(raws["main.raw"], instance, vdd), instance)
        elif instance.role in ("tie", "loaded"):
            figures[instance.role] = tie_levels(raws["leakage0.raw"], instance)

    # Check ngspice's references against the waves, then read the searches
    references = read_references(log)
    steps = read_steps(log)
    for k, (edge, side) in enumerate(SEARCHES):
        figures = result[FLIP_FLOPS.cell(side)]
        measured = figures[f"clock_to_q_{edge}"]
        if abs(references[k] - measured) > REFERENCE_TOLERANCE_NS:
            raise BenchError(f"{FLIP_FLOPS.cell(side)}: ngspice measured clock-to-Q {edge} "
                             f"{references[k]:.6g} ns, the waves give {measured:.6g} ns")
        figures[f"setup_{edge}"] = setup_boundary(steps[k], edge == "rise", vdd)
    return result, seconds
