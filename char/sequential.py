# Flip-flop characterisation

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from char import cells as library
from char import combinational, measure, ngspice

BASE_SLEWS = combinational.BASE_SLEWS
BASE_LOADS = combinational.BASE_LOADS

# Constraint grid: D slew by CLK slew, in ns, as the kit's flip-flops have it
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)

# Read the kit's models as signoff does; this also cuts the parsing of many kit
# subcircuits from minutes to seconds
SPICE_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")

# Time-step control near signoff's own fine runs; its trtol of 0.15 costs
# twice the time and moves delays and boundaries by under 1% and 2 ps
TABLE_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
TABLE_MAX_STEP_NS = 0.5
CONSTRAINT_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
CONSTRAINT_MAX_STEP_NS = 0.5

# Table run: fixed edges that only set the state, and the wait after each edge
FAST_RAMP_NS = 0.02
FIRST_EDGE_NS = 0.2
INIT_HIGH_NS = 2.0
DATA_SLEW_NS = 0.05
SETTLE_NS = 15.0

# Edges that leave Q where it is settle in a shorter window
QUIET_NS = 4.0

# Leakage run: long enough for nodes between two off devices to settle
LEAKAGE_STOP_NS = 1.0e6
LEAKAGE_MAX_STEP_NS = 2.0e4
LEAKAGE_EDGE_NS = FIRST_EDGE_NS + INIT_HIGH_NS + 1.0

# Constraint trials: a setup or hold trial passes when clock-to-Q exceeds its
# value at the safe end of the range by at most PUSH_OUT, and Q is within BAND
# of its new rail JUDGE_NS after the capturing edge; a pulse trial needs only
# the latter. A bisection of STEPS halvings finds the boundary, and Liberty
# states the least passing offset.
BAND = 0.1
PUSH_OUT = 0.1
JUDGE_NS = 3.0
STEPS = 12
TRIAL_START_NS = FIRST_EDGE_NS + INIT_HIGH_NS + 0.5
TRIAL_TAIL_NS = 0.4
SAFE_SETUP_NS = 2.0

# Load on Q in the constraint run, in D inputs
CONSTRAINT_LOAD_INPUTS = 4

# Static states of the leakage run: CLK, D, SLEEP and the stored level
LEAKAGE_STATES = (
    (False, False, False, False),
    (False, True, False, True),
    (False, False, False, True),
    (False, True, False, False),
    (True, False, False, False),
    (True, True, False, True),
    (False, False, True, True),
)


class SearchError(ValueError):
    """A constraint search did not find its boundary inside its range."""


@dataclass(frozen=True)
class Event:
    """One input edge of the table run and the window that measures it.

    `level` is the level that D and Q share during a clock edge that leaves Q
    where it is.
    """
    kind: str
    pin: str
    slew: float
    start: float
    end: float
    rising: bool
    segment: float
    level: bool = None


@dataclass(frozen=True)
class Search:
    """One constraint search: its kind, table edge, slews and the level to store.

    `kind` is setup, hold or pulse. For setup and hold `edge` is D's edge;
    for pulse it is the pulse's first CLK edge (rise for a high pulse).
    """
    kind: str
    edge: str
    data_slew: float
    clock_slew: float
    stored: bool


@dataclass(frozen=True)
class PinEnergy:
    """Internal energy in pJ of an input pin's edges, over its own slew in ns."""
    slews: tuple
    rise: tuple
    fall: tuple


@dataclass
class Result:
    """Characterised figures of a flip-flop at one corner."""
    clock: combinational.Tables
    forcing: combinational.Tables
    leakage: dict
    capacitance: dict
    constraint_slews: tuple
    setup: dict
    hold: dict
    pulse: dict
    power: dict


class Wave:
    """Piecewise-linear source levels, built edge by edge."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def edge(self, start, ramp, level):
        """Ramp to `level` from `start` over `ramp` ns."""
        if start <= self.points[-1][0]:
            raise ValueError(f"edge at {start:g} ns does not follow the last point at "
                             f"{self.points[-1][0]:g} ns")
        self.points += [(start, self.level), (start + ramp, level)]

    def words(self, high="{vdd}"):
        """Time and level of each point, as ngspice reads them."""
        found = []
        for moment, level in self.points:
            found += [f"{moment:.6f}n", high if level else "0"]
        return found

    def pwl(self, high="{vdd}"):
        return "PWL(" + " ".join(self.words(high)) + ")"


def instance_nodes(ports, cell, name):
    """Instance nodes for each port: signal pins by name, supplies to one source or ground."""
    signals = set(cell.inputs) | {output.name for output in cell.outputs}
    nodes = []
    for port in ports:
        if port in signals:
            nodes.append(f"{port.lower()}_{name}")
        elif port in library.POWER_PINS:
            nodes.append(f"sup_{name}")
        elif port in library.GROUND_PINS:
            nodes.append("0")
        else:
            raise ValueError(f"{cell.name}: port {port} is neither a pin nor a supply")
    missing = signals - set(ports)
    if missing:
        raise ValueError(f"{cell.name}: netlist has no port {', '.join(sorted(missing))}")
    return nodes


def header(cell, corner, netlist, models, options, accuracy, title):
    return [f"* {cell.name} {title} at {corner.name}",
            f".lib \"{models}\" {corner.process}",
            f".include \"{netlist}\"",
            f".options {options}",
            f".options {accuracy}",
            f".temp {corner.temp}",
            f".param vdd={corner.vdd}"]


# Table run
def table_timeline(flop, slews):
    """Waves of each input pin, their measured events, and the end of the run.

    After a first clock edge stores 0, each slew in turn runs every edge at
    that slew: D up with CLK low, CLK up (Q rises) and down, CLK up again with
    Q held, D down and up while CLK is high, CLK down, SLEEP up (Q falls) and
    down (Q rises), and then the same with the levels exchanged and no SLEEP
    pulse.
    """
    waves = {flop.data: Wave(), flop.clock: Wave(), flop.forcing: Wave()}
    events = []
    moment = FIRST_EDGE_NS

    # Store 0 before the first measured edge
    waves[flop.clock].edge(moment, FAST_RAMP_NS, 1)
    waves[flop.clock].edge(moment + INIT_HIGH_NS, FAST_RAMP_NS, 0)
    moment += INIT_HIGH_NS + 1.0

    def add(kind, pin, slew, rising, wait, level=None):
        nonlocal moment
        waves[pin].edge(moment, measure.ramp_duration(slew), 1 if rising else 0)
        events.append(Event(kind, pin, slew, moment, moment + wait, rising, slew, level))
        moment += wait

    for slew in slews:
        window = measure.ramp_duration(slew) + SETTLE_NS
        quiet = measure.ramp_duration(slew) + QUIET_NS
        for level in (True, False):
            add("data", flop.data, slew, level, quiet)
            add("clock_q_rise" if level else "clock_q_fall", flop.clock, slew, True, window)
            add("clock_fall", flop.clock, slew, False, window, level)
            add("clock_held", flop.clock, slew, True, quiet, level)
            add("data_clock_high", flop.data, slew, not level, quiet)
            add("data_clock_high", flop.data, slew, level, quiet)
            add("clock_idle", flop.clock, slew, False, quiet)
            if level:
                add("forcing_q_fall", flop.forcing, slew, True, window)
                add("forcing_q_rise", flop.forcing, slew, False, window)
    return waves, events, moment


def leakage_waves(flop, state):
    """Waves that store a level, then hold CLK, D and SLEEP at a static state."""
    clock, data, sleep, stored = state
    if clock and data != stored:
        raise ValueError(f"state {state}: with CLK high the stored level follows D")
    waves = {flop.data: Wave(1 if stored else 0), flop.clock: Wave(), flop.forcing: Wave()}
    waves[flop.clock].edge(FIRST_EDGE_NS, FAST_RAMP_NS, 1)
    waves[flop.clock].edge(FIRST_EDGE_NS + INIT_HIGH_NS, FAST_RAMP_NS, 0)
    if data != stored:
        waves[flop.data].edge(LEAKAGE_EDGE_NS, FAST_RAMP_NS, 1 if data else 0)
    if clock:
        waves[flop.clock].edge(LEAKAGE_EDGE_NS + 0.2, FAST_RAMP_NS, 1)
    if sleep:
        waves[flop.forcing].edge(LEAKAGE_EDGE_NS + 0.2, FAST_RAMP_NS, 1)
    return waves


def leakage_condition(cell, state):
    """Liberty condition of a static state, and the output level that it shows."""
    clock, data, sleep, stored = state
    flop = cell.flip_flop
    output = cell.outputs[0]
    shown = bool(output.evaluate({flop.clock: clock, flop.data: data, flop.forcing: sleep,
                                  flop.state[0]: stored}))
    condition = library.when({flop.clock: clock, flop.data: data, flop.forcing: sleep,
                              output.name: shown})
    return condition, shown


def table_deck(cell, corner, netlist, ports, options, models, slews, loads):
    """One instance per load, all driven alike through every slew, then a static run for leakage."""
    if len(LEAKAGE_STATES) > len(loads):
        raise ValueError(f"{len(LEAKAGE_STATES)} leakage states need as many instances; "
                         f"the table run has {len(loads)}")
    flop = cell.flip_flop
    pins = (flop.data, flop.clock, flop.forcing)
    waves, events, stop = table_timeline(flop, slews)
    lines = header(cell, corner, netlist, models, options, TABLE_OPTIONS, "tables")
    for n, load in enumerate(loads):
        lines += [f"X{n} {' '.join(instance_nodes(ports, cell, n))} {cell.name}",
                  f"Vsup_{n} sup_{n} 0 {{vdd}}",
                  f"C{n} q_{n} 0 {load}p"]
        lines += [f"V{pin.lower()}_{n} {pin.lower()}_{n} 0 {waves[pin].pwl()}" for pin in pins]

    # Run every slew, then set each instance to one static state
    saved = [f"v(q_{n}) i(vsup_{n})" for n in range(len(loads))]
    saved += [f"v({pin.lower()}_{n}) i(v{pin.lower()}_{n})"
              for n in range(len(loads)) for pin in pins]
    control = [".control", "set filetype=binary", f"save {' '.join(saved)}",
               f"tran 1p {stop:.6f}n 0 {TABLE_MAX_STEP_NS}n",
               f"write tran.raw {' '.join(saved)}"]
    for n, state in enumerate(LEAKAGE_STATES):
        static = leakage_waves(flop, state)
        for pin in pins:
            words = " ".join(static[pin].words(str(corner.vdd)))
            control.append(f"alter @v{pin.lower()}_{n}[pwl] = [ {words} ]")
    leaking = " ".join(f"v(q_{n}) i(vsup_{n})" for n in range(len(LEAKAGE_STATES)))
    control += [f"tran 1n {LEAKAGE_STOP_NS:g}n 0 {LEAKAGE_MAX_STEP_NS:g}n",
                f"write leakage.raw {leaking}", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", events


def edge_figures(time, source, target, supply, vdd, load, event, output_rising, leak):
    """Delay, transition and internal energy in pJ of one event."""
    return {
        "delay": measure.delay(time, source, target, vdd, event.rising, output_rising,
                               after=event.start),
        "transition": measure.transition(time, target, vdd, output_rising, after=event.start),
        "energy": window_energy(time, supply, vdd, load, event, output_rising, leak),
    }


def window_energy(time, supply, vdd, load, event, output_rising, leak):
    """Energy in pJ that the supply gives in an event's window, less leakage.

    `supply` is the source's branch current in A, negative while it delivers,
    and `leak` the cell's leakage in nW. A rising output also takes its load's
    C V squared out.
    """
    delivered = -measure.integral(time, supply, event.start, event.end) * 1e-9 * vdd
    energy = delivered - leak * 1e-9 * (event.end - event.start) * 1e-9
    if output_rising:
        energy -= load * 1e-12 * vdd * vdd
    return energy * 1e12


def window_charge(time, drive, event):
    """Charge in C that an input source moves over an event's window."""
    return abs(measure.integral(time, drive, event.start, event.end) * 1e-9)


# Q's new level after each event that moves it
TABLE_EVENTS = {"clock_q_rise": True, "clock_q_fall": False,
                "forcing_q_fall": False, "forcing_q_rise": True}


def power_conditions(cell):
    """Liberty conditions of the pin energies: D by CLK's level, CLK by the level that D and Q hold."""
    flop = cell.flip_flop
    output = cell.outputs[0].name
    data = {level: library.when({flop.clock: level}) for level in (False, True)}
    clock = {level: library.when({flop.data: level, flop.forcing: False, output: level})
             for level in (False, True)}
    return data, clock


def pin_energy_keys(cell, event):
    """Pin, condition and edge under which an event's energy goes, or None for an unused event."""
    flop = cell.flip_flop
    data, clock = power_conditions(cell)
    direction = "rise" if event.rising else "fall"
    if event.kind == "data":
        return flop.data, data[False], direction
    if event.kind == "data_clock_high":
        return flop.data, data[True], direction
    if event.kind in ("clock_held", "clock_fall"):
        return flop.clock, clock[event.level], direction
    return None


def table_figures(tran, cell, vdd, slews, loads, events, leak):
    """Tables of the clock and forcing arcs, pin energies, and each pin's edge charges.

    `leak` is the cell's mean leakage in nW, which each energy leaves out.
    Charges are kept at the middle grid point; a pin energy is the mean over
    every instance, since Q's load does not take part.
    """
    time = tran["time"] * 1e9
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "rise_energy", "fall_energy")
    grids = {arc: {name: numpy.full((len(slews), len(loads)), numpy.nan) for name in names}
             for arc in ("clock", "forcing")}
    charges = {}
    energies = {}
    for n, load in enumerate(loads):
        target = ngspice.voltage(tran, f"q_{n}")
        supply = ngspice.current(tran, f"vsup_{n}")
        for event in events:
            source = ngspice.voltage(tran, f"{event.pin.lower()}_{n}")
            drive = ngspice.current(tran, f"v{event.pin.lower()}_{n}")

            # Keep the input charge of every edge at the middle grid point
            if load == BASE_LOADS[3] and event.segment == BASE_SLEWS[3]:
                key = (event.pin, "rise" if event.rising else "fall")
                charges.setdefault(key, []).append(window_charge(time, drive, event))

            # Keep the energy of every edge that leaves Q where it is
            keys = pin_energy_keys(cell, event)
            if keys:
                energy = window_energy(time, supply, vdd, load, event, False, leak)
                energies.setdefault((*keys, event.slew), []).append(energy)
            if event.kind not in TABLE_EVENTS:
                continue
            rising = TABLE_EVENTS[event.kind]
            figures = edge_figures(time, source, target, supply, vdd, load, event, rising, leak)
            arc = "clock" if event.kind.startswith("clock") else "forcing"
            direction = "rise" if rising else "fall"
            row = slews.index(event.slew)
            grids[arc][f"cell_{direction}"][row, n] = figures["delay"]
            grids[arc][f"{direction}_transition"][row, n] = figures["transition"]
            grids[arc][f"{direction}_energy"][row, n] = figures["energy"]
    tables = {}
    for arc, grid in grids.items():
        for name, values in grid.items():
            if numpy.isnan(values).any():
                raise measure.MeasureError(f"{arc} arc: {name} misses grid points")
        tables[arc] = combinational.Tables(list(slews), list(loads),
                                           *(grid[name] for name in names))
    return tables, charges, pin_power(cell, energies, slews)


def pin_power(cell, energies, slews):
    """Rise and fall energy in pJ over the slews, for each pin and condition.

    `energies` holds the measured values under (pin, condition, edge, slew).
    """
    data, clock = power_conditions(cell)
    flop = cell.flip_flop
    power = {}
    for pin, conditions in ((flop.data, data), (flop.clock, clock)):
        for condition in conditions.values():
            rows = {}
            for direction in ("rise", "fall"):
                row = []
                for slew in slews:
                    found = energies.get((pin, condition, direction, slew))
                    if not found:
                        raise measure.MeasureError(f"pin {pin} when {condition}: no {direction} "
                                                   f"edge at slew {slew:g} ns")
                    row.append(sum(found) / len(found))
                rows[direction] = tuple(row)
            power[(pin, condition)] = PinEnergy(tuple(slews), rows["rise"], rows["fall"])
    return power


def pin_capacitance(charges, pins, vdd):
    """Rise and fall capacitance in pF of each pin, from the largest charge of its edges."""
    result = {}
    for pin in pins:
        values = []
        for direction in ("rise", "fall"):
            found = charges.get((pin, direction))
            if not found:
                raise measure.MeasureError(f"no {direction} edge of pin {pin} to measure")
            values.append(max(found) / vdd * 1e12)
        result[pin] = tuple(values)
    return result


def leakage(raw, cell, vdd):
    """Leakage power in nW of each static state, from the supply current at the run's end."""
    result = {}
    for n, state in enumerate(LEAKAGE_STATES):
        condition, shown = leakage_condition(cell, state)
        level = float(ngspice.voltage(raw, f"q_{n}")[-1])
        if not passes(level, shown, vdd):
            raise measure.MeasureError(f"leakage state {condition}: Q sits at {level:.3g} V")
        result[condition] = -float(ngspice.current(raw, f"vsup_{n}")[-1]) * vdd * 1e9
    return result


# Constraint searches
def searches(slews=CONSTRAINT_SLEWS):
    """Every search: setup and hold on the grid, pulses at each CLK slew storing each level."""
    found = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for data_slew in slews:
                for clock_slew in slews:
                    # Setup stores D's new level; hold stores the level D leaves
                    stored = (edge == "rise") == (kind == "setup")
                    found.append(Search(kind, edge, data_slew, clock_slew, stored))
    for edge in ("rise", "fall"):
        for clock_slew in slews:
            for stored in (True, False):
                found.append(Search("pulse", edge, DATA_SLEW_NS, clock_slew, stored))
    return found


def search_range(search):
    """Offsets in ns that surely fail and surely pass.

    Setup offsets run from D's threshold crossing to CLK's, hold offsets from
    CLK's to D's, pulse widths from one CLK crossing to the next. A pulse is
    never shorter than its own edges.
    """
    data_ramp = measure.ramp_duration(search.data_slew)
    clock_ramp = measure.ramp_duration(search.clock_slew)
    if search.kind in ("setup", "hold"):
        spread = (data_ramp + clock_ramp) / 2
        return -spread - 0.5, spread + SAFE_SETUP_NS
    if search.kind == "pulse":
        return clock_ramp + 0.001, clock_ramp + SAFE_SETUP_NS + 1.0
    raise ValueError(f"unknown search kind {search.kind}")


def trial_plan(search):
    """Where a search's trial puts its clock edge, and its length, in ns from its start."""
    low, high = search_range(search)
    data_ramp = measure.ramp_duration(search.data_slew)
    clock_ramp = measure.ramp_duration(search.clock_slew)
    if search.kind == "setup":
        clock = TRIAL_START_NS + high + data_ramp / 2
        end = max(clock + JUDGE_NS, clock - low + data_ramp / 2, clock + clock_ramp / 2)
    elif search.kind == "hold":
        clock = TRIAL_START_NS + data_ramp + max(SAFE_SETUP_NS + clock_ramp / 2,
                                                 0.2 - low + data_ramp / 2)
        end = max(clock + JUDGE_NS, clock + high + data_ramp / 2, clock + clock_ramp / 2)
    else:
        clock = TRIAL_START_NS + data_ramp + SAFE_SETUP_NS + clock_ramp / 2
        end = clock + high + JUDGE_NS
    return clock, end + TRIAL_TAIL_NS


def trial_waves(search, offset):
    """D and CLK waves of one trial at one offset, in ns from the trial's start.

    Each trial first stores the level that it must change, sets D to the level
    to store, and ends with D and CLK low.
    """
    clock, length = trial_plan(search)
    data_ramp = measure.ramp_duration(search.data_slew)
    clock_ramp = measure.ramp_duration(search.clock_slew)
    before = not search.stored
    data_wave, clock_wave = Wave(), Wave()
    if before:
        data_wave.edge(FIRST_EDGE_NS / 4, FAST_RAMP_NS, 1)
    clock_wave.edge(FIRST_EDGE_NS, FAST_RAMP_NS, 1)
    if not (search.kind == "pulse" and search.edge == "fall"):
        clock_wave.edge(FIRST_EDGE_NS + INIT_HIGH_NS, FAST_RAMP_NS, 0)

    # Set D and move the edges that the search is about
    if search.kind == "setup":
        data_wave.edge(clock - offset - data_ramp / 2, data_ramp, 1 if search.stored else 0)
        clock_wave.edge(clock - clock_ramp / 2, clock_ramp, 1)
        judge = clock + JUDGE_NS
    elif search.kind == "hold":
        data_wave.edge(TRIAL_START_NS, data_ramp, 1 if search.stored else 0)
        clock_wave.edge(clock - clock_ramp / 2, clock_ramp, 1)
        data_wave.edge(clock + offset - data_ramp / 2, data_ramp, 1 if before else 0)
        judge = clock + JUDGE_NS
    else:
        first = 1 if search.edge == "rise" else 0
        data_wave.edge(TRIAL_START_NS, data_ramp, 1 if search.stored else 0)
        clock_wave.edge(clock - clock_ramp / 2, clock_ramp, first)
        clock_wave.edge(clock + offset - clock_ramp / 2, clock_ramp, 1 - first)
        judge = clock + offset + JUDGE_NS

    # Leave the trial with CLK and D low
    if clock_wave.level:
        clock_wave.edge(length - TRIAL_TAIL_NS + 0.05, FAST_RAMP_NS, 0)
    if data_wave.level:
        data_wave.edge(length - TRIAL_TAIL_NS + 0.15, FAST_RAMP_NS, 0)
    return data_wave, clock_wave, judge, length


def moving_points(search):
    """Indices of the points of the moving wave that the offset shifts, and the wave's name."""
    low, high = search_range(search)
    names = ("D", "CLK") if search.kind in ("setup", "hold") else ("CLK", "D")
    at = []
    for offset in (low, high):
        data_wave, clock_wave, _, _ = trial_waves(search, offset)
        at.append(data_wave.points if names[0] == "D" else clock_wave.points)
    if len(at[0]) != len(at[1]):
        raise ValueError(f"{search}: the moving wave changes its shape over the range")
    shifted = [k for k, (a, b) in enumerate(zip(*at)) if a[0] != b[0]]
    return names[0], shifted


def constraint_deck(cell, corner, netlist, ports, options, models, found, load):
    """One instance that runs every search's trial in turn, and bisects every offset at once.

    Each trial's D and CLK come from a source of their own in a series chain,
    which is 0 outside its trial, so that each can be altered alone. A first
    run at the safe end of every range gives each trial's reference
    clock-to-Q, from which the push-out judge is placed.
    """
    flop = cell.flip_flop
    lines = header(cell, corner, netlist, models, options, CONSTRAINT_OPTIONS, "constraints")
    lines += [f"X0 {' '.join(instance_nodes(ports, cell, 0))} {cell.name}",
              "Vsup_0 sup_0 0 {vdd}",
              f"Vsleep_0 {flop.forcing.lower()}_0 0 0",
              f"C0 q_0 0 {load}p"]
    vdd = corner.vdd
    start = 0.0
    setup, place, judges = [], [], []
    for k, search in enumerate(found):
        low, high = search_range(search)
        middle = (low + high) / 2
        data_wave, clock_wave, judge, length = trial_waves(search, middle)
        clock, _ = trial_plan(search)

        # Chain the sources of D and CLK
        for name, wave, pin in (("d", data_wave, flop.data), ("c", clock_wave, flop.clock)):
            top = f"{pin.lower()}_0" if k == 0 else f"{name}_chain_{k}"
            bottom = "0" if k == len(found) - 1 else f"{name}_chain_{k + 1}"
            lines.append(f"V{name}_{k} {top} {bottom} {wave.pwl(str(vdd))} td={start:.6f}n")

        # Place the moving points at offset_k, in seconds
        name, shifted = moving_points(search)
        wave = data_wave if name == "D" else clock_wave
        # Declare every vector before the first run, because a vector first made
        # after a run belongs to that run's plot and is gone after the next one
        setup += [f"let low_{k} = {low * 1e-9:.9e}", f"let high_{k} = {high * 1e-9:.9e}",
                  f"let clock_{k} = {(start + clock) * 1e-9:.9e}", f"let reference_{k} = 0",
                  f"let push_{k} = 0"]
        words = []
        for index, (moment, level) in enumerate(wave.points):
            if index in shifted:
                # Shift the point by the offset's move from the middle, in the right sense
                sign = "-" if search.kind == "setup" else "+"
                place.append(f"let moment_{k}_{index} = {moment * 1e-9:.9e} {sign} "
                             f"(offset_{k} - {middle * 1e-9:.9e})")
                words.append(f"$&moment_{k}_{index}")
            else:
                words.append(f"{moment * 1e-9:.9e}")
            words.append(str(vdd) if level else "0")
        source = "d" if name == "D" else "c"
        place.append(f"alter @v{source}_{k}[pwl] = [ {' '.join(words)} ]")
        if search.kind == "pulse":
            place.append(f"let judge_{k} = {(start + judge - middle) * 1e-9:.9e} + offset_{k}")
        else:
            place.append(f"let judge_{k} = {(start + judge) * 1e-9:.9e}")
        judges.append(search)
        start += length

    # Measure each reference clock-to-Q at the safe end of its range
    reference = [f"let offset_{k} = high_{k}" for k in range(len(found))] + place
    reference.append(f"tran 1p {start:.6f}n 0 {CONSTRAINT_MAX_STEP_NS}n")
    for k, search in enumerate(found):
        if search.kind == "pulse":
            continue
        sense = "rise" if search.stored else "fall"
        reference += [f"meas tran cross_{k} when v(q_0)={vdd / 2:.6g} {sense}=1 from=$&clock_{k}",
                      f"let reference_{k} = cross_{k} - clock_{k}",
                      f"echo REFERENCE {k} $&reference_{k}",
                      f"let push_{k} = clock_{k} + {1 + PUSH_OUT:g} * reference_{k}"]

    # Bisect, judging every trial after each run
    loop = [f"let offset_{k} = (low_{k} + high_{k}) / 2" for k in range(len(found))] + place
    loop.append(f"tran 1p {start:.6f}n 0 {CONSTRAINT_MAX_STEP_NS}n")
    for k, search in enumerate(found):
        level, sense = (1 - BAND, "ge") if search.stored else (BAND, "le")
        at = f"push_{k}" if search.kind != "pulse" else f"judge_{k}"
        loop += [f"meas tran seen_{k} find v(q_0) at=$&{at}",
                 f"meas tran late_{k} find v(q_0) at=$&judge_{k}",
                 f"echo STEP {k} $&offset_{k} $&seen_{k} $&late_{k}",
                 f"let late_pass_{k} = late_{k} {sense} {level * vdd:.6g}"]
        if search.kind == "pulse":
            loop.append(f"let pass_{k} = late_pass_{k}")
        else:
            loop.append(f"let pass_{k} = late_pass_{k} * (seen_{k} {sense} {vdd / 2:.6g})")
        loop += [f"let high_{k} = pass_{k} * offset_{k} + (1 - pass_{k}) * high_{k}",
                 f"let low_{k} = pass_{k} * low_{k} + (1 - pass_{k}) * offset_{k}"]
    control = [".control", "save v(q_0)", *setup, *reference, f"repeat {STEPS}", *loop, "end",
               "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


STEP_LINE = re.compile(r"^STEP (\d+) (\S+) (\S+) (\S+)\s*$")
REFERENCE_LINE = re.compile(r"^REFERENCE (\d+) (\S+)\s*$")


@dataclass(frozen=True)
class Step:
    """One bisection step of a trial: offset in ns, Q at the push-out judge and at the late judge in V."""
    offset: float
    seen: float
    late: float


def read_steps(log, found, steps=STEPS):
    """Reference clock-to-Q in ns and the printed steps of each trial.

    Pulse trials have no reference, and their reference is None.
    """
    count = len(found)
    rows = [[] for _ in range(count)]
    references = [None] * count
    for line in log.splitlines():
        if line.startswith("REFERENCE"):
            match = REFERENCE_LINE.match(line)
            k = int(match.group(1)) if match else None
            if k is None or k >= count or found[k].kind == "pulse" or references[k] is not None:
                raise SearchError(f"unexpected reference line {line!r}")
            try:
                references[k] = float(match.group(2)) * 1e9
            except ValueError:
                raise SearchError(f"unreadable reference line {line!r}") from None
            continue
        if not line.startswith("STEP"):
            continue
        match = STEP_LINE.match(line)
        if not match:
            raise SearchError(f"unreadable step line {line!r}")
        k = int(match.group(1))
        if k >= count:
            raise SearchError(f"step line of trial {k}; the run has {count} trials")
        try:
            offset, seen, late = (float(match.group(n)) for n in (2, 3, 4))
        except ValueError:
            raise SearchError(f"unreadable step line {line!r}") from None
        if not all(map(math.isfinite, (offset, seen, late))):
            raise SearchError(f"step line with a value that is not a number: {line!r}")
        rows[k].append(Step(offset * 1e9, seen, late))
    missing = [k for k, search in enumerate(found)
               if search.kind != "pulse" and references[k] is None]
    if missing:
        raise SearchError(f"trials {', '.join(map(str, missing[:5]))} printed no reference "
                          f"clock-to-Q; is the output truncated?")
    for k, reference in enumerate(references):
        if reference is not None and not 0 < (1 + PUSH_OUT) * reference < JUDGE_NS:
            raise SearchError(f"{describe(found[k])}: reference clock-to-Q {reference:.4g} ns "
                              f"puts the push-out judge outside 0 to {JUDGE_NS:g} ns")
    short = [k for k, row in enumerate(rows) if len(row) != steps]
    if short:
        raise SearchError(f"trials {', '.join(map(str, short[:5]))} printed "
                          f"{len(rows[short[0]])} of {steps} steps; is the output truncated?")
    return references, rows


def passes(level, stored, vdd, band=BAND):
    """Whether Q is within `band` of the rail of the stored level."""
    return level >= (1 - band) * vdd if stored else level <= band * vdd


def step_passes(search, step, vdd):
    """Whether a trial step passes: Q past half swing at the push-out judge, and settled."""
    if not passes(step.late, search.stored, vdd):
        return False
    if search.kind == "pulse":
        return True
    return step.seen >= vdd / 2 if search.stored else step.seen <= vdd / 2


def boundary(search, rows, vdd):
    """Least passing offset in ns, checked against a bisection of the printed outcomes.

    Printed offsets carry six digits, so each is compared with the expected
    one to a part in 1e5 of the range.
    """
    low, high = search_range(search)
    span = high - low
    failed = passed = False
    for number, step in enumerate(rows):
        expected = (low + high) / 2
        if abs(step.offset - expected) > 1e-5 * span:
            raise SearchError(f"{describe(search)}: step {number} tried {step.offset:.6g} ns "
                              f"where the bisection gives {expected:.6g} ns")
        if step_passes(search, step, vdd):
            high, passed = expected, True
        else:
            low, failed = expected, True
    if not passed:
        raise SearchError(f"{describe(search)}: no offset up to {high:.4g} ns passes")
    if not failed and search.kind != "pulse":
        raise SearchError(f"{describe(search)}: every offset passes, down to {high:.4g} ns")
    return high


def describe(search):
    level = "1" if search.stored else "0"
    return (f"{search.kind} {search.edge}, D slew {search.data_slew:g} ns, CLK slew "
            f"{search.clock_slew:g} ns, storing {level}")


def constraint_tables(found, limits, slews=CONSTRAINT_SLEWS):
    """Setup and hold grids (D slew by CLK slew) and pulse rows by CLK slew.

    A pulse row keeps the longer of the two stored levels.
    """
    setup, hold, pulse = {}, {}, {}
    for search, value in zip(found, limits):
        if search.kind in ("setup", "hold"):
            grid = (setup if search.kind == "setup" else hold).setdefault(
                search.edge, numpy.full((len(slews), len(slews)), numpy.nan))
            grid[slews.index(search.data_slew), slews.index(search.clock_slew)] = value
        else:
            row = pulse.setdefault(search.edge, numpy.full(len(slews), -numpy.inf))
            at = slews.index(search.clock_slew)
            row[at] = max(row[at], value)
    for name, table in (*setup.items(), *hold.items(), *pulse.items()):
        if not numpy.isfinite(table).all():
            raise SearchError(f"constraint table {name} misses grid points")
    return setup, hold, pulse


def characterise(cell, corner, netlist, ports, options, models, folder):
    """Characterise a flip-flop at a corner in two ngspice processes.

    The first runs the clock and forcing tables, pin energies, pin charges
    and leakage; the second bisects every setup, hold and pulse width at once.
    """
    folder = Path(folder)
    flop = cell.flip_flop
    slews, loads = list(BASE_SLEWS), list(BASE_LOADS)

    # Measure the tables, energies, capacitance and leakage
    text, events = table_deck(cell, corner, netlist, ports, options, models, slews, loads)
    raws, _ = ngspice.session(text, folder / "tables", ("tran.raw", "leakage.raw"), SPICE_INIT)
    leak = leakage(raws["leakage.raw"], cell, corner.vdd)
    tables, charges, power = table_figures(raws["tran.raw"], cell, corner.vdd, slews, loads,
                                           events, sum(leak.values()) / len(leak))
    capacitance = pin_capacitance(charges, (flop.data, flop.clock, flop.forcing), corner.vdd)

    # Bisect every setup, hold and pulse width under a load of four D inputs
    found = searches()
    load = CONSTRAINT_LOAD_INPUTS * max(capacitance[flop.data])
    text = constraint_deck(cell, corner, netlist, ports, options, models, found, f"{load:.6g}")
    _, log = ngspice.session(text, folder / "constraints", (), SPICE_INIT)
    _, rows = read_steps(log, found)
    limits = [boundary(search, row, corner.vdd) for search, row in zip(found, rows)]
    setup, hold, pulse = constraint_tables(found, limits)
    return Result(tables["clock"], tables["forcing"], leak, capacitance, CONSTRAINT_SLEWS,
                  setup, hold, pulse, power)
