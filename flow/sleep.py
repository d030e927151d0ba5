# Sleep levels and row types

import itertools
from dataclasses import dataclass

from char import cells as library

# Release 1 has only D-low flip-flops
DATA_LEVEL = False

# Clock protocol: CLK held low through sleep
CLOCK_LEVEL = False

# Switch arrays sit in the rows of their own polarity
SWITCH_ROWS = {"zpg_hdr_4": "H", "zpg_ftr_4": "F"}
ALWAYS_ON = ("KAPWR", "KAGND")

# Most names that a message lists
SHOWN = 8


class SleepError(ValueError):
    """A netlist or input vector that gives no legal sleep state."""


@dataclass(frozen=True)
class SleepState:
    """Each net's level in sleep and each instance's row type.

    `levels` maps every driven net to True (high) or False (low). `rows`
    maps every instance name to "H" (header-connected row), "F"
    (footer-connected row) or "either", and `cells` maps it to its cell.
    """
    levels: dict
    rows: dict
    cells: dict

    def count(self, row, cell=None):
        """Instances of one row type, of one cell if given."""
        return sum(1 for name, kind in self.rows.items() if kind == row
                   and (cell is None or self.cells[name] == cell))


def sleep_state(netlist, inputs):
    """Find each net's level in sleep and each instance's row type.

    `netlist` is a flow.netlist.Netlist. `inputs` maps every input port to
    its level in sleep, as the block's configuration gives it: True or 1 for
    high, False or 0 for low, and None for an input that the power controller
    does not fix. Levels follow by zero-delay logic simulation, with each
    gate's Output.evaluate from char.cells and each flip-flop's output at its
    FlipFlop.forced level, since its forcing pin (SLEEP) is high in sleep.

    A gate whose output is low in sleep goes to "H" and one whose output is
    high to "F". Flip-flops, taps and fill are "either", and switch arrays
    go to the rows of their own polarity.

    SleepError is raised on a missing, unknown or unreadable input level, a
    net whose level cannot be decided, a flip-flop whose forcing pin is not
    high, a flip-flop whose D is not low or whose CLK is not low (each named
    with its net), and a gate whose outputs hold both levels.
    """
    levels = input_levels(netlist, inputs)
    evaluate(netlist, levels)

    # Refuse undecided nets
    undecided = [net for net in netlist.drivers if levels.get(net) is None]
    if undecided:
        count = f"{len(undecided)} net" + ("s" if len(undecided) > 1 else "")
        raise SleepError(f"{netlist.path}: level in sleep cannot be decided for {count}: "
                         f"{shown(undecided)}")

    # Check the flip-flops' sleep protocol
    for instance in netlist.instances:
        flip_flop = library.CELLS[instance.cell].flip_flop
        if flip_flop is None:
            continue
        data = instance.pins[flip_flop.data]
        clock = instance.pins[flip_flop.clock]
        if levels[data] != DATA_LEVEL:
            raise SleepError(f"{netlist.path}:{instance.line}: flip-flop {instance.name} "
                             f"({instance.cell}) has {flip_flop.data} net {data} "
                             f"{word(levels[data])} in sleep; release 1 has only D-low "
                             f"flip-flops")
        if levels[clock] != CLOCK_LEVEL:
            raise SleepError(f"{netlist.path}:{instance.line}: flip-flop {instance.name} has "
                             f"{flip_flop.clock} net {clock} {word(levels[clock])} in sleep; "
                             f"CLK must be low from before SLEEP rises until wake-up has "
                             f"completed")

    rows = {instance.name: row_type(instance, levels, netlist.path)
            for instance in netlist.instances}
    return SleepState(levels, rows, {instance.name: instance.cell
                                     for instance in netlist.instances})


def input_levels(netlist, inputs):
    """Check the input vector; return the input ports' levels."""
    unknown = [name for name in inputs if name not in netlist.inputs]
    if unknown:
        raise SleepError(f"{netlist.path}: sleep levels given for {shown(unknown)}, which are "
                         f"not input ports of {netlist.module}")
    missing = [name for name in netlist.inputs if name not in inputs]
    if missing:
        raise SleepError(f"{netlist.path}: no sleep level for input {shown(missing)}")
    levels = {}
    for name in netlist.inputs:
        value = inputs[name]
        if value is None:
            levels[name] = None
        elif value in (0, 1) and not isinstance(value, float):
            levels[name] = bool(value)
        else:
            raise SleepError(f"{netlist.path}: sleep level of input {name} is {value!r}; "
                             f"give True, False, 1, 0 or None")
    return levels


def evaluate(netlist, levels):
    """Add the level of every net that an instance drives to `levels`."""
    # Set the flip-flop outputs first, as they do not follow their inputs in sleep
    for instance in netlist.instances:
        cell = library.CELLS[instance.cell]
        if cell.flip_flop is None:
            continue
        for output in cell.outputs:
            levels[instance.pins[output.name]] = cell.flip_flop.forced

    # Evaluate the gates in order of their inputs; the reader has refused gate loops
    gates = [instance for instance in netlist.instances
             if library.CELLS[instance.cell].flip_flop is None
             and library.CELLS[instance.cell].outputs]
    waiting = gates
    while waiting:
        still = []
        for instance in waiting:
            cell = library.CELLS[instance.cell]
            nets = [instance.pins[pin] for pin in cell.inputs]
            if any(net not in levels for net in nets):
                still.append(instance)
                continue
            known = {pin: levels[net] for pin, net in zip(cell.inputs, nets)}
            for output in cell.outputs:
                levels[instance.pins[output.name]] = settled(output, known)
        if len(still) == len(waiting):
            names = [instance.name for instance in still]
            raise SleepError(f"{netlist.path}: gates {shown(names)} never get all their input "
                             f"levels, as a loop without a flip-flop or an undriven net would "
                             f"leave them")
        waiting = still

    # Check each flip-flop's forcing level now that every gate has one
    for instance in netlist.instances:
        flip_flop = library.CELLS[instance.cell].flip_flop
        if flip_flop is None:
            continue
        net = instance.pins[flip_flop.forcing]
        if levels.get(net) is not True:
            raise SleepError(f"{netlist.path}:{instance.line}: flip-flop {instance.name} has "
                             f"{flip_flop.forcing} net {net} {word(levels.get(net))} in sleep, "
                             f"so its output is not forced")


def settled(output, known):
    """Output level over every completion of the undecided inputs, or None."""
    open_pins = [pin for pin, level in known.items() if level is None]
    results = set()
    for values in itertools.product((False, True), repeat=len(open_pins)):
        state = {**known, **dict(zip(open_pins, values))}
        results.add(bool(output.evaluate(state)))
    return results.pop() if len(results) == 1 else None


def row_type(instance, levels, path):
    """Row type of one instance from its output levels in sleep."""
    cell = library.CELLS[instance.cell]
    if cell.flip_flop is not None or cell.physical:
        return "either"

    if cell.switch:
        if instance.cell not in SWITCH_ROWS:
            raise SleepError(f"{path}:{instance.line}: switch {instance.cell} has no row type")
        return SWITCH_ROWS[instance.cell]

    # Cells whose outputs hang from the always-on rails keep their level in any row
    if all(cell.supplies(output.name) == ALWAYS_ON for output in cell.outputs):
        return "either"
    outputs = {levels[instance.pins[output.name]] for output in cell.outputs}
    if len(outputs) != 1:
        raise SleepError(f"{path}:{instance.line}: {instance.name} ({instance.cell}) has "
                         f"outputs at both levels in sleep, so it fits neither row type")
    return "F" if outputs.pop() else "H"


def word(level):
    return {True: "high", False: "low", None: "undecided"}[level]


def shown(names):
    text = " ".join(names[:SHOWN])
    return text + (f" and {len(names) - SHOWN} more" if len(names) > SHOWN else "")
