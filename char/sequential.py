# Flip-flop characterisation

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
DATA_WAIT_NS = 2.0
SETTLE_NS = 15.0

# Leakage run: long enough for nodes between two off devices to settle
LEAKAGE_STOP_NS = 1.0e6
LEAKAGE_MAX_STEP_NS = 2.0e4
LEAKAGE_EDGE_NS = FIRST_EDGE_NS + INIT_HIGH_NS + 1.0

# Constraint trials: Q must be within BAND of its new rail JUDGE_NS after the
# capturing edge; a bisection of STEPS halvings finds the boundary, and Liberty
# states it plus MARGIN_NS
BAND = 0.1
JUDGE_NS = 3.0
STEPS = 12
MARGIN_NS = 0.005
TRIAL_START_NS = FIRST_EDGE_NS + INIT_HIGH_NS + 0.5
TRIAL_TAIL_NS = 0.4
SAFE_SETUP_NS = 2.0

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
    """One input edge of the table run and the window that measures it."""
    kind: str
    pin: str
    slew: float
    start: float
    end: float
    rising: bool
    segment: float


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

    After a first clock edge stores 0, each slew in turn takes CLK up with D
    high (Q rises), CLK down, SLEEP up (Q falls) and down (Q rises), then CLK
    up with D low (Q falls) and down.
    """
    waves = {flop.data: Wave(), flop.clock: Wave(), flop.forcing: Wave()}
    events = []
    moment = FIRST_EDGE_NS

    # Store 0 before the first measured edge
    waves[flop.clock].edge(moment, FAST_RAMP_NS, 1)
    waves[flop.clock].edge(moment + INIT_HIGH_NS, FAST_RAMP_NS, 0)
    moment += INIT_HIGH_NS + 1.0

    def add(kind, pin, slew, rising, wait, segment):
        nonlocal moment
        waves[pin].edge(moment, measure.ramp_duration(slew), 1 if rising else 0)
        events.append(Event(kind, pin, slew, moment, moment + wait, rising, segment))
        moment += wait

    for slew in slews:
        window = measure.ramp_duration(slew) + SETTLE_NS
        add("data", flop.data, DATA_SLEW_NS, True, DATA_WAIT_NS, slew)
        add("clock_q_rise", flop.clock, slew, True, window, slew)
        add("clock_idle", flop.clock, slew, False, window, slew)
        add("forcing_q_fall", flop.forcing, slew, True, window, slew)
        add("forcing_q_rise", flop.forcing, slew, False, window, slew)
        add("data", flop.data, DATA_SLEW_NS, False, DATA_WAIT_NS, slew)
        add("clock_q_fall", flop.clock, slew, True, window, slew)
        add("clock_idle", flop.clock, slew, False, window, slew)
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


def table_figures(tran, cell, vdd, slews, loads, events, leak):
    """Tables of the clock and forcing arcs, and each pin's edge charges at the middle point.

    `leak` is the cell's mean leakage in nW, which each energy leaves out.
    """
    time = tran["time"] * 1e9
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "rise_energy", "fall_energy")
    grids = {arc: {name: numpy.full((len(slews), len(loads)), numpy.nan) for name in names}
             for arc in ("clock", "forcing")}
    charges = {}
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
    return tables, charges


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
    which is 0 outside its trial, so that each can be altered alone.
    """
    flop = cell.flip_flop
    lines = header(cell, corner, netlist, models, options, CONSTRAINT_OPTIONS, "constraints")
    lines += [f"X0 {' '.join(instance_nodes(ports, cell, 0))} {cell.name}",
              "Vsup_0 sup_0 0 {vdd}",
              f"Vsleep_0 {flop.forcing.lower()}_0 0 0",
              f"C0 q_0 0 {load}p"]
    vdd = corner.vdd
    start = 0.0
    setup, loop = [], []
    for k, search in enumerate(found):
        low, high = search_range(search)
        middle = (low + high) / 2
        data_wave, clock_wave, judge, length = trial_waves(search, middle)

        # Chain the sources of D and CLK
        for name, wave, pin in (("d", data_wave, flop.data), ("c", clock_wave, flop.clock)):
            top = f"{pin.lower()}_0" if k == 0 else f"{name}_chain_{k}"
            bottom = "0" if k == len(found) - 1 else f"{name}_chain_{k + 1}"
            lines.append(f"V{name}_{k} {top} {bottom} {wave.pwl(str(vdd))} td={start:.6f}n")

        # Bisect the offset in seconds, from a failing one to a passing one
        name, shifted = moving_points(search)
        wave = data_wave if name == "D" else clock_wave
        setup += [f"let low_{k} = {low * 1e-9:.9e}", f"let high_{k} = {high * 1e-9:.9e}"]
        loop += [f"let offset_{k} = (low_{k} + high_{k}) / 2"]
        words = []
        for index, (moment, level) in enumerate(wave.points):
            if index in shifted:
                # Shift the point by the offset's move from the middle, in the right sense
                sign = "-" if search.kind == "setup" else "+"
                loop.append(f"let moment_{k}_{index} = {moment * 1e-9:.9e} {sign} "
                            f"(offset_{k} - {middle * 1e-9:.9e})")
                words.append(f"$&moment_{k}_{index}")
            else:
                words.append(f"{moment * 1e-9:.9e}")
            words.append(str(vdd) if level else "0")
        source = "d" if name == "D" else "c"
        loop.append(f"alter @v{source}_{k}[pwl] = [ {' '.join(words)} ]")
        if search.kind == "pulse":
            loop.append(f"let judge_{k} = {(start + judge - middle) * 1e-9:.9e} + offset_{k}")
        else:
            loop.append(f"let judge_{k} = {(start + judge) * 1e-9:.9e}")
        start += length

    # Judge every trial after each run
    judge_lines = []
    for k, search in enumerate(found):
        level, sense = (1 - BAND, "ge") if search.stored else (BAND, "le")
        judge_lines += [f"meas tran seen_{k} find v(q_0) at=$&judge_{k}",
                        f"echo STEP {k} $&offset_{k} $&seen_{k}",
                        f"let pass_{k} = seen_{k} {sense} {level * vdd:.6g}",
                        f"let high_{k} = pass_{k} * offset_{k} + (1 - pass_{k}) * high_{k}",
                        f"let low_{k} = pass_{k} * low_{k} + (1 - pass_{k}) * offset_{k}"]
    control = [".control", "save v(q_0)", *setup, f"repeat {STEPS}", *loop,
               f"tran 1p {start:.6f}n 0 {CONSTRAINT_MAX_STEP_NS}n", *judge_lines, "end",
               "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


STEP_LINE = re.compile(r"^STEP (\d+) (\S+) (\S+)\s*$")


def read_steps(log, count, steps=STEPS):
    """Offsets in ns and Q levels in V that each trial printed, step by step."""
    found = [[] for _ in range(count)]
    for line in log.splitlines():
        if not line.startswith("STEP"):
            continue
        match = STEP_LINE.match(line)
        if not match:
            raise SearchError(f"unreadable step line {line!r}")
        k = int(match.group(1))
        if k >= count:
            raise SearchError(f"step line of trial {k}; the run has {count} trials")
        try:
            found[k].append((float(match.group(2)) * 1e9, float(match.group(3))))
        except ValueError:
            raise SearchError(f"unreadable step line {line!r}") from None
    short = [k for k, rows in enumerate(found) if len(rows) != steps]
    if short:
        raise SearchError(f"trials {', '.join(map(str, short[:5]))} printed "
                          f"{len(found[short[0]])} of {steps} steps; is the output truncated?")
    return found


def passes(level, stored, vdd, band=BAND):
    """Whether Q is within `band` of the rail of the stored level."""
    return level >= (1 - band) * vdd if stored else level <= band * vdd


def boundary(search, rows, vdd):
    """Least passing offset in ns, checked against a bisection of the printed outcomes.

    Printed offsets carry six digits, so each is compared with the expected
    one to a part in 1e5 of the range.
    """
    low, high = search_range(search)
    span = high - low
    failed = passed = False
    for step, (offset, level) in enumerate(rows):
        expected = (low + high) / 2
        if abs(offset - expected) > 1e-5 * span:
            raise SearchError(f"{describe(search)}: step {step} tried {offset:.6g} ns where "
                              f"the bisection gives {expected:.6g} ns")
        if passes(level, search.stored, vdd):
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
    """Setup and hold grids (D slew by CLK slew) and pulse rows by CLK slew, with the margin.

    A pulse row keeps the longer of the two stored levels.
    """
    setup, hold, pulse = {}, {}, {}
    for search, limit in zip(found, limits):
        value = limit + MARGIN_NS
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

    The first runs the clock and forcing tables, pin charges and leakage; the
    second bisects every setup, hold and pulse width at once.
    """
    folder = Path(folder)
    flop = cell.flip_flop
    slews, loads = list(BASE_SLEWS), list(BASE_LOADS)

    # Measure the tables, capacitance and leakage
    text, events = table_deck(cell, corner, netlist, ports, options, models, slews, loads)
    raws, _ = ngspice.session(text, folder / "tables", ("tran.raw", "leakage.raw"), SPICE_INIT)
    leak = leakage(raws["leakage.raw"], cell, corner.vdd)
    tables, charges = table_figures(raws["tran.raw"], cell, corner.vdd, slews, loads, events,
                                    sum(leak.values()) / len(leak))
    capacitance = pin_capacitance(charges, (flop.data, flop.clock, flop.forcing), corner.vdd)

    # Bisect every setup, hold and pulse width
    found = searches()
    text = constraint_deck(cell, corner, netlist, ports, options, models, found, loads[0])
    _, log = ngspice.session(text, folder / "constraints", (), SPICE_INIT)
    rows = read_steps(log, len(found))
    limits = [boundary(search, row, corner.vdd) for search, row in zip(found, rows)]
    setup, hold, pulse = constraint_tables(found, limits)
    return Result(tables["clock"], tables["forcing"], leak, capacitance, CONSTRAINT_SLEWS,
                  setup, hold, pulse)
