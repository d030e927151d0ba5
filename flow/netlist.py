# Gate-level netlist reader

import re
from dataclasses import dataclass
from pathlib import Path

from char import cells as library

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
MODULE_LINE = re.compile(rf"^module\s+({NAME})\s*\((.*)\)\s*;$")
DECLARATION_LINE = re.compile(r"^(input|output|wire)\s+(.*);$")
INSTANCE_LINE = re.compile(rf"^({NAME})\s+({NAME})\s*\((.*)\)\s*;$")
CONNECTION = re.compile(rf"^\.({NAME})\s*\(\s*({NAME})\s*\)$")
WHOLE_NAME = re.compile(rf"^{NAME}$")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
            "always", "initial", "begin", "end", "supply0", "supply1", "tri", "parameter"}


class NetlistError(ValueError):
    """A netlist that the block flow cannot read."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict
    line: int


@dataclass(frozen=True)
class Netlist:
    """One module: ports in header order, instances in file order.

    `drivers` maps each driven net to its driver, (instance name, pin) for a
    cell output and (None, port) for an input port. `loads` maps each read
    net to its readers in file order, (None, port) for an output port.
    """
    path: str
    module: str
    inputs: tuple
    outputs: tuple
    instances: tuple
    drivers: dict
    loads: dict

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise KeyError(f"{self.path}: no instance {name}")

    def cells(self):
        """Instance count of each cell."""
        counts = {}
        for instance in self.instances:
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        return counts


def read(path):
    """Read a block's gate-level Verilog netlist into a Netlist.

    The netlist takes a restricted form: one module with a port list in its
    header, input, output and wire declarations of single-bit nets, and one
    cell instance per line with named connections, such as
    `zpg_inv_1 u12 (.A(n3), .Y(n4));`. Comments start with `//`. Buses,
    assigns, attributes, block comments and statements over several lines are
    refused with their line named. Every net must be a port or a declared wire.

    NetlistError names the file and, where there is one, the line, on a
    missing file, a line outside the form, an unknown cell (one not in
    char.cells.CELLS), an unknown, repeated or missing signal pin, an
    undeclared net, a net with two drivers, an undriven net that an instance
    or an output port reads, and a loop of gates without a flip-flop in it.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text file ({error.reason} at byte {error.start})")
    return parse(text, str(path))


def parse(text, where="netlist"):
    """Read netlist text; `where` names it in messages."""
    def fail(line, message):
        raise NetlistError(f"{where}:{line}: {message}" if line else f"{where}: {message}")

    module = None
    header = []
    header_line = 0
    directions = {}
    declared = {}
    instances = []
    ended = 0

    # Read each line
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        if ended:
            fail(number, f"text after endmodule (line {ended}): {line}")
        if module is None:
            match = MODULE_LINE.match(line)
            if not match:
                fail(number, f"expected 'module NAME (PORTS);' on one line, got: {line}")
            module = match.group(1)
            header = names(match.group(2), number, fail, "port list")
            header_line = number
            if len(set(header)) != len(header):
                fail(number, f"port list repeats {repeated(header)}")
            continue
        if line == "endmodule":
            ended = number
            continue

        # Declare ports and wires
        match = DECLARATION_LINE.match(line)
        if match:
            kind = match.group(1)
            for name in names(match.group(2), number, fail, f"{kind} declaration"):
                if kind == "wire":
                    if name in declared and declared[name][0] == "wire":
                        fail(number, f"wire {name} is declared again (line {declared[name][1]})")
                    declared.setdefault(name, ("wire", number))
                    continue
                if name not in header:
                    fail(number, f"{kind} {name} is not in the port list of module {module}")
                if name in directions:
                    fail(number, f"port {name} is declared again (line {directions[name][1]})")
                directions[name] = (kind, number)
                declared[name] = (kind, number)
            continue

        # Read an instance
        match = INSTANCE_LINE.match(line)
        if not match or match.group(1) in KEYWORDS:
            fail(number, f"expected a port, wire or cell instance line, got: {line}")
        cell_name, name, body = match.groups()
        if cell_name not in library.CELLS:
            fail(number, f"unknown cell {cell_name}; the cells are: "
                         f"{' '.join(sorted(library.CELLS))}")
        if any(instance.name == name for instance in instances):
            first = next(instance for instance in instances if instance.name == name)
            fail(number, f"instance {name} is declared again (line {first.line})")
        cell = library.CELLS[cell_name]
        signal_pins = list(cell.inputs) + [output.name for output in cell.outputs]
        pins = {}
        for part in (body.split(",") if body.strip() else []):
            connection = CONNECTION.match(part.strip())
            if not connection:
                fail(number, f"expected a named connection .PIN(NET) in {name}, got: "
                             f"{part.strip() or '(nothing)'}")
            pin, net = connection.groups()
            if pin not in signal_pins:
                fail(number, f"{cell_name} has no signal pin {pin} (instance {name}); its pins "
                             f"are: {' '.join(signal_pins) or 'none'}")
            if pin in pins:
                fail(number, f"pin {pin} of {name} is connected twice")
            pins[pin] = net
        missing = [pin for pin in signal_pins if pin not in pins]
        if missing:
            fail(number, f"{name} ({cell_name}) leaves pin {' '.join(missing)} unconnected")
        instances.append(Instance(name, cell_name, pins, number))

    # Close the module
    last = len(text.splitlines())
    if module is None:
        fail(last, "no module" if last else "empty netlist")
    if not ended:
        fail(last, f"module {module} has no endmodule")
    for name in header:
        if name not in directions:
            fail(header_line, f"port {name} has no input or output declaration")
    for instance in instances:
        for pin, net in instance.pins.items():
            if net not in declared:
                fail(instance.line, f"net {net} at {instance.name}.{pin} is not declared")

    # Find each net's driver
    inputs = tuple(name for name in header if directions[name][0] == "input")
    outputs = tuple(name for name in header if directions[name][0] == "output")
    drivers = {}
    driver_lines = {}
    for port in inputs:
        drivers[port] = (None, port)
        driver_lines[port] = directions[port][1]
    for instance in instances:
        for output in library.CELLS[instance.cell].outputs:
            net = instance.pins[output.name]
            if net in drivers:
                owner, pin = drivers[net]
                first = f"{owner}.{pin}" if owner else f"input port {net}"
                fail(instance.line, f"net {net} has two drivers: {instance.name}.{output.name} "
                                    f"and {first} (line {driver_lines[net]})")
            drivers[net] = (instance.name, output.name)
            driver_lines[net] = instance.line

    # Find each net's loads
    loads = {}
    load_lines = {}
    for instance in instances:
        for pin in library.CELLS[instance.cell].inputs:
            net = instance.pins[pin]
            loads.setdefault(net, []).append((instance.name, pin))
            load_lines.setdefault(net, instance.line)
    for port in outputs:
        loads.setdefault(port, []).append((None, port))
        load_lines.setdefault(port, directions[port][1])
    for net, readers in loads.items():
        if net not in drivers:
            reader = readers[0][0] or f"output port {net}"
            fail(load_lines[net], f"net {net} is read by {reader} but nothing drives it")

    netlist = Netlist(where, module, inputs, outputs, tuple(instances), drivers,
                      {net: tuple(readers) for net, readers in loads.items()})
    loop = gate_loop(netlist)
    if loop:
        first = min(loop, key=lambda instance: instance.line)
        fail(first.line, "loop without a flip-flop: "
                         + " -> ".join(instance.name for instance in loop + [loop[0]]))
    return netlist


def names(text, number, fail, what):
    """Split a comma list of plain net names."""
    parts = [part.strip() for part in text.split(",")]
    if parts == [""]:
        return []
    for part in parts:
        if not WHOLE_NAME.match(part) or part in KEYWORDS:
            fail(number, f"expected plain names in the {what}, got: {part or '(nothing)'}")
    return parts


def repeated(items):
    return next(item for item in items if items.count(item) > 1)


def gate_loop(netlist):
    """Instances of one loop through gates alone, in order, or None."""
    gates = {instance.name: instance for instance in netlist.instances
             if library.CELLS[instance.cell].flip_flop is None
             and library.CELLS[instance.cell].outputs}

    # Link each gate to the gates that its outputs reach
    successors = {}
    for name, instance in gates.items():
        following = []
        for output in library.CELLS[instance.cell].outputs:
            for reader, _ in netlist.loads.get(instance.pins[output.name], ()):
                if reader in gates and reader not in following:
                    following.append(reader)
        successors[name] = following

    # Walk depth first without recursion; a gate met again on the path closes a loop
    state = {}
    for start in gates:
        if start in state:
            continue
        path = [start]
        pending = [iter(successors[start])]
        state[start] = "open"
        while pending:
            following = next(pending[-1], None)
            if following is None:
                state[path.pop()] = "done"
                pending.pop()
                continue
            if state.get(following) == "open":
                return [gates[name] for name in path[path.index(following):]]
            if following not in state:
                state[following] = "open"
                path.append(following)
                pending.append(iter(successors[following]))
    return None
