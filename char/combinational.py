# Combinational cell characterisation

import math
from pathlib import Path
from dataclasses import dataclass

import numpy

from char import cells as library
from char import measure, ngspice

# Base grid: input slew in ns (20 to 80%) and load in pF
BASE_SLEWS = (0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5)
BASE_LOADS = (0.0005, 0.0013, 0.0034, 0.0088, 0.023, 0.06, 0.155)

# Keep a midpoint where linear interpolation misses it by more than this
BEND_TOLERANCE = 0.01
BEND_FLOOR_NS = 0.0005

FIRST_EDGE_NS = 0.2
SETTLE_NS = 12.0
MAX_STEP_NS = 0.1

# Smallest tie cell leakage taken as real, 0.1 pW. No device of zpg_conb_1 has a
# voltage across it, so its supply current is rounding in the operating point,
# up to about 5e-17 A either way; a value inside the bound is written as zero
TIE_RESOLUTION_NW = 1e-4

# Tighten time-step control beyond the sign-off options, because a 10 ps output
# edge needs sub-picosecond points for its 20 to 80% time
ACCURACY_OPTIONS = "reltol=1e-5 trtol=0.3"


@dataclass
class Tables:
    """Characterised figures of one arc on one grid."""
    slews: list
    loads: list
    cell_rise: numpy.ndarray
    cell_fall: numpy.ndarray
    rise_transition: numpy.ndarray
    fall_transition: numpy.ndarray
    rise_energy: numpy.ndarray
    fall_energy: numpy.ndarray


def midpoints(values):
    """Geometric midpoints between neighbouring grid values."""
    return [round(math.sqrt(a * b), 6) for a, b in zip(values, values[1:])]


def probe_points(slews, loads):
    """Midpoints of each axis, probed along the two outer lines of the other axis."""
    points = []
    for slew in midpoints(slews):
        points += [(slew, loads[0]), (slew, loads[-1])]
    for load in midpoints(loads):
        points += [(slews[0], load), (slews[-1], load)]
    return points


def bends(base, middle, lower, upper, exact):
    """True when linear interpolation between two grid values misses the midpoint value."""
    share = (middle - base[0]) / (base[1] - base[0])
    estimate = lower + share * (upper - lower)
    return abs(estimate - exact) > max(BEND_TOLERANCE * abs(exact), BEND_FLOOR_NS)


def node_map(ports, cell, arc, instance):
    """Instance nodes for each port of the subcircuit."""
    side = dict(arc.side) if arc else {}
    supply = f"sup_{instance}"
    nodes = []
    for port in ports:
        if arc and port == arc.pin:
            nodes.append(f"in_{instance}")
        elif arc and port == arc.output:
            nodes.append(f"out_{instance}")
        elif port in side:
            nodes.append(supply if side[port] else "0")
        elif port in [output.name for output in cell.outputs]:
            nodes.append(f"open_{instance}_{port}")
        elif port in library.POWER_PINS:
            nodes.append(supply)
        elif port in library.GROUND_PINS:
            nodes.append("0")
        else:
            raise ValueError(f"{cell.name}: port {port} is neither a pin nor a supply")
    return nodes


def edge_times(slews):
    """Start of the rising and the falling input edge, and the end of the run."""
    window = measure.ramp_duration(max(slews)) + SETTLE_NS
    rise = FIRST_EDGE_NS
    fall = rise + window
    return rise, fall, fall + window, window


def static_lines(cell, ports, statics):
    """One instance with its own supply for each static input state."""
    lines = []
    for k, state in enumerate(statics):
        nodes = []
        for port in ports:
            if port in state:
                nodes.append(f"sup_s{k}" if state[port] else "0")
            elif port in [output.name for output in cell.outputs]:
                nodes.append(f"open_s{k}_{port}")
            elif port in library.POWER_PINS:
                nodes.append(f"sup_s{k}")
            else:
                nodes.append("0")
        lines += [f"Xs{k} {' '.join(nodes)} {cell.name}", f"Vsup_s{k} sup_s{k} 0 {{vdd}}"]
    return lines


def deck(cell, corner, netlist, ports, options, models, points, slews):
    """One deck with an instance per arc and (slew, load) point, and one per static input state."""
    arcs = library.arcs(cell)
    rise, fall, stop, _ = edge_times(slews)
    lines = [f"* {cell.name} characterisation at {corner.name}",
             f".lib \"{models}\" {corner.process}",
             f".include \"{netlist}\"",
             f".options {options}",
             f".options {ACCURACY_OPTIONS}",
             f".temp {corner.temp}",
             f".param vdd={corner.vdd}"]
    instances = []

    # Switching instances
    for arc in arcs:
        for slew, load in points:
            ramp = measure.ramp_duration(slew)
            n = len(instances)
            instances.append((arc, slew, load))
            nodes = " ".join(node_map(ports, cell, arc, n))
            lines += [f"X{n} {nodes} {cell.name}",
                      f"Vsup_{n} sup_{n} 0 {{vdd}}",
                      f"Vin_{n} in_{n} 0 PWL(0 0 {rise}n 0 {rise + ramp:.6f}n {{vdd}} "
                      f"{fall}n {{vdd}} {fall + ramp:.6f}n 0)",
                      f"C{n} out_{n} 0 {load}p"]

    # Static instances for leakage
    statics = list(library.states(cell.inputs))
    lines += static_lines(cell, ports, statics)

    saved = " ".join([f"v(in_{n}) v(out_{n}) i(vsup_{n}) i(vin_{n})" for n in range(len(instances))])
    lines += [".control",
              "set filetype=binary",
              "op",
              "write op.raw",
              f"tran 1p {stop}n 0 {MAX_STEP_NS}n",
              f"write tran.raw {saved}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", instances, statics


def tie_deck(cell, corner, netlist, ports, options, models):
    """Operating point of a cell without inputs, in its one state."""
    statics = list(library.states(cell.inputs))
    lines = [f"* {cell.name} leakage at {corner.name}",
             f".lib \"{models}\" {corner.process}",
             f".include \"{netlist}\"",
             f".options {options}",
             f".options {ACCURACY_OPTIONS}",
             f".temp {corner.temp}",
             f".param vdd={corner.vdd}"]
    lines += static_lines(cell, ports, statics)
    lines += [".control", "set filetype=binary", "op", "write op.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", statics


def tie_leakage(leak, cell_name):
    """A tie cell's leakage with rounding noise taken as zero; fail on a real negative value."""
    if len(leak) != 1:
        raise ValueError(f"{cell_name}: a tie cell has one state, got {len(leak)}")
    (state, value), = leak.items()
    if abs(value) < TIE_RESOLUTION_NW:
        return {state: 0.0}
    if value < 0:
        raise ValueError(f"{cell_name}: the supplies take back {-value:.4g} nW; the deck is wrong")
    return {state: value}


def characterise_tie(cell, corner, netlist, ports, options, models, folder):
    """Leakage of a tie cell in its one state; it has no arcs and no input pins."""
    if cell.inputs or not cell.outputs:
        raise ValueError(f"{cell.name}: a tie cell has outputs and no inputs")
    text, statics = tie_deck(cell, corner, netlist, ports, options, models)
    op = ngspice.run(text, folder, raws=("op.raw",))["op.raw"]
    return {}, tie_leakage(leakage(op, statics, corner.vdd), cell.name), {}


def leakage(op, statics, vdd):
    """Leakage power in nW of each static state, keyed by its Liberty condition."""
    result = {}
    for k, state in enumerate(statics):
        supplied = -float(ngspice.current(op, f"vsup_s{k}")[0])
        result[library.when(state)] = supplied * vdd * 1e9
    return result


def measure_instance(tran, n, vdd, arc, load, rise, fall, window, leak_after_rise, leak_after_fall):
    """Delays, transitions, energies and input charges of one switching instance."""
    time = tran["time"] * 1e9
    source = ngspice.voltage(tran, f"in_{n}")
    target = ngspice.voltage(tran, f"out_{n}")
    supply = ngspice.current(tran, f"vsup_{n}")
    drive = ngspice.current(tran, f"vin_{n}")
    positive = arc.sense == "positive_unate"
    result = {}
    for edge, start, input_rising, leak in (("first", rise, True, leak_after_rise),
                                            ("second", fall, False, leak_after_fall)):
        output_rising = input_rising == positive
        direction = "rise" if output_rising else "fall"
        result[f"cell_{direction}"] = measure.delay(time, source, target, vdd, input_rising,
                                                    output_rising, after=start)
        result[f"{direction}_transition"] = measure.transition(time, target, vdd, output_rising,
                                                               after=start)
        end = start + window
        supplied = -measure.integral(time, supply, start, end) * 1e-9 * vdd
        energy = supplied - leak * 1e-9 * window * 1e-9
        if output_rising:
            energy -= load * 1e-12 * vdd * vdd
        result[f"{direction}_energy"] = energy * 1e12
        charge = -measure.integral(time, drive, start, end) * 1e-9
        result["rise_charge" if input_rising else "fall_charge"] = abs(charge)
    return result


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_energy", "fall_energy")
TIMING = TABLES[:4]


def simulate(cell, corner, netlist, ports, options, models, points, folder):
    """Run one ngspice process over the points; return per-arc figures, leakage and charges."""
    slews = sorted({slew for slew, _ in points} | set(BASE_SLEWS))
    text, instances, statics = deck(cell, corner, netlist, ports, options, models, points, slews)
    raws = ngspice.run(text, folder)
    op, tran = raws["op.raw"], raws["tran.raw"]
    rise, fall, _, window = edge_times(slews)
    leak = leakage(op, statics, corner.vdd)

    # Keep the worst side state of each arc at each point
    figures = {}
    for n, (arc, slew, load) in enumerate(instances):
        side = dict(arc.side)
        high = library.when({name: side.get(name, True) for name in cell.inputs})
        low = library.when({name: side.get(name, False) for name in cell.inputs})
        measured = measure_instance(tran, n, corner.vdd, arc, load, rise, fall, window,
                                    leak[high], leak[low])
        entry = figures.setdefault((arc.pin, arc.output), {}).setdefault((slew, load), {})
        keep_worst(entry, measured)
    return figures, leak


def keep_worst(entry, measured):
    """Keep in `entry` the larger of its own and the measured value of each figure.

    Over the side states of one arc, Liberty wants the slowest delay and
    transition, and the larger energy and input charge.
    """
    for name, value in measured.items():
        if name not in entry or value > entry[name]:
            entry[name] = value
    return entry


def needed_midpoints(figures, slews, loads):
    """Midpoints of each axis where a probe shows the tables bend."""
    extra_slews, extra_loads = set(), set()
    for points in figures.values():
        for name in TIMING:
            for (low, high), middle in zip(zip(slews, slews[1:]), midpoints(slews)):
                for load in (loads[0], loads[-1]):
                    if bends((low, high), middle, points[(low, load)][name],
                             points[(high, load)][name], points[(middle, load)][name]):
                        extra_slews.add(middle)
            for (low, high), middle in zip(zip(loads, loads[1:]), midpoints(loads)):
                for slew in (slews[0], slews[-1]):
                    if bends((low, high), middle, points[(slew, low)][name],
                             points[(slew, high)][name], points[(slew, middle)][name]):
                        extra_loads.add(middle)
    return sorted(extra_slews), sorted(extra_loads)


def characterise(cell, corner, netlist, ports, options, models, folder):
    """Characterise the cell at the corner; return tables, leakage and pin capacitance.

    The first ngspice process runs the base grid and probes each axis midway
    between grid values. Where a probe shows a bend, a second process fills in
    that whole row or column of the table.
    """
    folder = Path(folder)

    # Measure a tie cell's leakage alone, because it has no arcs
    if not cell.inputs:
        return characterise_tie(cell, corner, netlist, ports, options, models, folder / "tie")
    slews, loads = list(BASE_SLEWS), list(BASE_LOADS)
    points = [(slew, load) for slew in slews for load in loads] + probe_points(slews, loads)
    figures, leak = simulate(cell, corner, netlist, ports, options, models, points,
                             folder / "grid")

    # Fill in the rows and columns where the tables bend
    extra_slews, extra_loads = needed_midpoints(figures, slews, loads)
    slews = sorted(slews + extra_slews)
    loads = sorted(loads + extra_loads)
    missing = [(s, c) for s in slews for c in loads
               if any((s, c) not in points_of_arc for points_of_arc in figures.values())]
    if missing:
        more, _ = simulate(cell, corner, netlist, ports, options, models, missing,
                           folder / "bends")
        for key, points_of_arc in more.items():
            figures[key].update(points_of_arc)

    # Assemble the tables
    tables = {}
    for key, points_of_arc in figures.items():
        grids = [numpy.array([[points_of_arc[(s, c)][name] for c in loads] for s in slews])
                 for name in TABLES]
        tables[key] = Tables(slews, loads, *grids)

    return tables, leak, pin_capacitance(figures, corner.vdd)


def pin_capacitance(figures, vdd):
    """Rise and fall capacitance of each input pin in pF, the larger over its arcs.

    Each arc's capacitance is the charge drawn from the input source over one
    edge at a middle grid point, divided by VDD.
    """
    capacitance = {}
    middle = (BASE_SLEWS[3], BASE_LOADS[3])
    for (pin, _), points_of_arc in figures.items():
        rise_charge = points_of_arc[middle]["rise_charge"]
        fall_charge = points_of_arc[middle]["fall_charge"]
        previous = capacitance.get(pin, (0.0, 0.0))
        capacitance[pin] = (max(previous[0], rise_charge / vdd * 1e12),
                            max(previous[1], fall_charge / vdd * 1e12))
    return capacitance
