# Flip-flop push-out constraints

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from char import config, liberty_reader

ROOT = Path(__file__).resolve().parent.parent
CELL = "zpg_dff_d0q0_1"
LIBERTY = ROOT / "lib" / "zpg12_tt.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
STAND_IN = ROOT / "tests" / "cases" / "pushout" / "stand_in.spice"
PORTS = ("D", "CLK", "SLEEP", "Q", "VPWR", "VGND", "KAPWR", "KAGND", "VDDV", "VSSV", "VPB", "VNB")
POWER_PINS = ("VPWR", "KAPWR", "VDDV", "VPB")
GROUND_PINS = ("VGND", "KAGND", "VSSV", "VNB")

# Grid point, D slew by CLK slew in ns; this bisection puts its setups and holds
# at 0.18 to 0.36 ns in magnitude, so 10% of each is 15 or more times the
# bisection's resolution of 1.2 ps
DATA_SLEW = 0.5
CLOCK_SLEW = 0.01

# Push-out criterion: clock-to-Q within PUSHOUT of its long-setup or long-hold
# value, and Q within BAND of its new rail JUDGE_NS after CLK
PUSHOUT = 0.1
BAND = 0.1
JUDGE_NS = 3.0
SETTLED_NS = 2.0
STEPS = 12
TOLERANCE_NS = 0.005
LOAD_INPUTS = 4

# Trial timeline: a first CLK pulse stores Q's old level
STORE_NS = 0.2
STORE_HIGH_NS = 2.0
FAST_RAMP_NS = 0.02
GAP_NS = 0.5
TAIL_NS = 0.3

# Simulation; with step limits from 0.5 to 5 ps the four boundaries here came
# out the same and each reference clock-to-Q within 0.5 ps
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16"
MAX_STEP_NS = 0.002
SPICE_INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")
PROCESSES = 4

# Printed records, and the clock-to-Q that stands for a failed measure
PREFIX = "PUSHOUT"
NO_DELAY = -1.0

# A printed value carries six digits; verdicts this close to a limit follow ngspice
PRINTED = 2e-5


class PushoutError(ValueError):
    """A push-out run failed, printed what cannot be read, or left its range."""


@dataclass(frozen=True)
class Search:
    """One bisection: setup or hold, D's edge, and the two slews in ns."""
    kind: str
    edge: str
    data_slew: float
    clock_slew: float

    @property
    def q_rises(self):
        # Setup stores D's new level; hold stores the level that D leaves
        return (self.edge == "rise") == (self.kind == "setup")


@dataclass(frozen=True)
class Plan:
    """Capturing CLK crossing, start of hold's leaving edge, reference offset and end, in ns."""
    clock: float
    leave: float
    span: float
    stop: float

    @property
    def low(self):
        return -self.span

    @property
    def high(self):
        return self.span


@dataclass(frozen=True)
class Trial:
    """One printed trial: offset and clock-to-Q in ns, Q's level in V, ngspice's verdict.

    `delay` is None where Q never crossed, `level` None where its measure failed.
    """
    offset: float
    delay: float | None
    level: float | None
    passed: bool | None = None


@dataclass(frozen=True)
class Outcome:
    """A finished search: its reference, steps, extra point and boundary in ns."""
    search: Search
    reference: Trial
    steps: tuple
    point: Trial | None
    failing: float
    passing: float
    seconds: float


def describe(search):
    return f"{search.kind} {search.edge}"


def ramp(slew):
    """Full length of a straight ramp of a 20-80% slew."""
    return slew / 0.6


# Trial waves
def plan(search):
    """Timeline of a search's trials.

    The range runs from D moving `span` after CLK to `span` before it for setup,
    and the mirror for hold; at `span` D is still 2 ns from CLK's ramp, so the
    range's passing end is also the reference trial.
    """
    data_ramp, clock_ramp = ramp(search.data_slew), ramp(search.clock_slew)
    span = SETTLED_NS + (data_ramp + clock_ramp) / 2
    first = STORE_NS + STORE_HIGH_NS + FAST_RAMP_NS + GAP_NS
    if search.kind == "setup":
        clock = first + span + data_ramp / 2
    elif search.kind == "hold":
        clock = first + data_ramp + GAP_NS + span + data_ramp / 2
    else:
        raise ValueError(f"unknown search kind {search.kind}")
    stop = clock + max(JUDGE_NS, span + data_ramp / 2) + TAIL_NS
    return Plan(clock, first, span, stop)


def moving_start(search, offset):
    """Start in ns of the D edge that the offset places."""
    shape = plan(search)
    base = shape.clock - ramp(search.data_slew) / 2
    return base - offset if search.kind == "setup" else base + offset


def data_points(search, offset):
    """Time in ns and level of each point of D; the last two are the moving edge."""
    data_ramp = ramp(search.data_slew)
    first = not search.q_rises
    points = [(0.0, first)]
    if search.kind == "hold":
        # Leave the stored level well before CLK
        leave = plan(search).leave
        points += [(leave, first), (leave + data_ramp, not first)]
        first = not first
    start = moving_start(search, offset)
    return points + [(start, first), (start + data_ramp, not first)]


def clock_points(search):
    """Time in ns and level of each point of CLK: a storing pulse, then the capturing edge."""
    shape = plan(search)
    clock_ramp = ramp(search.clock_slew)
    end = STORE_NS + STORE_HIGH_NS
    return [(0.0, False), (STORE_NS, False), (STORE_NS + FAST_RAMP_NS, True), (end, True),
            (end + FAST_RAMP_NS, False), (shape.clock - clock_ramp / 2, False),
            (shape.clock + clock_ramp / 2, True)]


def pwl(points, vdd):
    return " ".join(f"{moment * 1e-9:.9e} {vdd if level else 0}" for moment, level in points)


# Deck
def measure_lines(search, vdd):
    """Clock-to-Q and Q's level of the last run, with values that show a failed measure.

    A measure that fails in control mode leaves its vector as it was, or
    undefined if it was first made in that run's plot, in which case each later
    `let` on it fails; ngspice-45 did both in a trial deck. So each vector is
    first set to a value that no real trial gives.
    """
    shape = plan(search)
    half = vdd / 2
    after = (STORE_NS + STORE_HIGH_NS + FAST_RAMP_NS + GAP_NS / 2) * 1e-9
    direction = "rise" if search.q_rises else "fall"
    return [f"let c2q = {NO_DELAY}",
            f"let settled = {half}",
            f"meas tran c2q trig v(clk) val={half} rise=1 td={after:.9e} "
            f"targ v(q) val={half} {direction}=1 td={after:.9e}",
            f"meas tran settled find v(q) at={(shape.clock + JUDGE_NS) * 1e-9:.9e}"]


def deck(search, corner, netlist, models, load, point=None, max_step=MAX_STEP_NS):
    """One ngspice process: the reference trial, the bisection, then the optional extra point.

    `load` is in pF, `point` an offset in ns; `models` None leaves the kit out.
    """
    shape = plan(search)
    vdd = corner.vdd
    nodes = {"D": "d", "CLK": "clk", "SLEEP": "sleep", "Q": "q"}
    nodes.update({pin: "supply" for pin in POWER_PINS})
    nodes.update({pin: "0" for pin in GROUND_PINS})
    lines = [f"* {CELL} push-out {describe(search)} at {corner.name}"]
    if models is not None:
        lines.append(f'.lib "{models}" {corner.process}')
    lines += [f'.include "{netlist}"',
              f".options {config.spice_options()} {OPTIONS}",
              f".temp {corner.temp}",
              f"X0 {' '.join(nodes[port] for port in PORTS)} {CELL}",
              f"Vsupply supply 0 {vdd}",
              "Vsleep sleep 0 0",
              f"Vd d 0 PWL({pwl(data_points(search, shape.span), vdd)})",
              f"Vclk clk 0 PWL({pwl(clock_points(search), vdd)})",
              f"Cload q 0 {load:.6g}p"]

    # Place D's moving edge from the offset in seconds
    fixed = pwl(data_points(search, 0.0)[:-2], vdd)
    levels = [vdd if level else 0 for _, level in data_points(search, 0.0)[-2:]]
    sign = "-" if search.kind == "setup" else "+"
    placing = [f"let data_start = {moving_start(search, 0.0) * 1e-9:.9e} {sign} offset",
               f"let data_finish = data_start + {ramp(search.data_slew) * 1e-9:.9e}",
               f"alter @vd[pwl] = [ {fixed} $&data_start {levels[0]} $&data_finish {levels[1]} ]"]
    run = f"tran 1p {shape.stop * 1e-9:.9e} 0 {max_step * 1e-9:.9e}"
    measured = measure_lines(search, vdd)
    band, sense = ((1 - BAND) * vdd, "ge") if search.q_rises else (BAND * vdd, "le")

    # Define the loop's vectors before the first run, so that they outlive every run
    control = [".control", "save v(clk) v(q)",
               f"let low = {shape.low * 1e-9:.9e}",
               f"let high = {shape.high * 1e-9:.9e}",
               f"let offset = {shape.span * 1e-9:.9e}",
               "let reference = 0", "let limit = 0", "let count = 0",
               "let data_start = 0", "let data_finish = 0",
               run, *measured,
               f"echo {PREFIX} REFERENCE $&offset $&c2q $&settled",
               "let reference = c2q",
               f"let limit = {1 + PUSHOUT} * reference",
               f"repeat {STEPS}",
               "let offset = (low + high) / 2",
               *placing, run, *measured,
               f"let pass = (c2q gt 0) and (c2q le limit) and (settled {sense} {band:.6g})",
               f"echo {PREFIX} STEP $&count $&offset $&c2q $&settled $&pass",
               "let high = pass * offset + (1 - pass) * high",
               "let low = pass * low + (1 - pass) * offset",
               "let count = count + 1",
               "end"]
    if point is not None:
        control += [f"let offset = {point * 1e-9:.9e}", *placing, run, *measured,
                    f"echo {PREFIX} POINT $&offset $&c2q $&settled"]
    control += [f"echo {PREFIX} DONE", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# Runs and their logs
FAILED_MEASURE = re.compile(r"^\s*meas tran (\w+) .* failed!\s*$")
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s.*out of interval\s*$")
MEASURES = ("c2q", "settled")
TROUBLE = ("Error", "error:", "Fatal", "aborted", "singular matrix", "Timestep too small",
           "ignored", "not a valid", "no such", "checkvalid", "invalid")


def check_log(log):
    """Refuse a log that reports trouble other than a measure that found no crossing."""
    for line in log.splitlines():
        known = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if known and known.group(1) in MEASURES:
            continue
        for marker in TROUBLE:
            if marker in line:
                raise PushoutError(f"ngspice reported '{marker}': {line.strip()}")


def run(text, folder):
    """Run one deck in batch mode on one thread in its own folder; return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in SPICE_INIT))

    # Keep ngspice on one thread and away from the user's start-up file
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, errors="replace",
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise PushoutError(f"ngspice exited {result.returncode} in {folder}:\n{log[-3000:]}")
    check_log(log)
    return log


RECORD = re.compile(rf"^{PREFIX} (REFERENCE|STEP|POINT|DONE)\b(.*)$")
FIELDS = {"REFERENCE": 3, "STEP": 5, "POINT": 3, "DONE": 0}


def value(word, line):
    """One finite printed number, or a clear failure."""
    try:
        found = float(word)
    except ValueError:
        raise PushoutError(f"unreadable record {line!r}") from None
    if not math.isfinite(found):
        raise PushoutError(f"unreadable record {line!r}")
    return found


def trial(words, failed, vdd, line):
    """A trial from its printed offset, clock-to-Q and level, in s and V.

    Each value must show a failed measure exactly where ngspice said that one
    failed: a failed one that kept another value would be a stale reading.
    """
    offset, delay, level = (value(word, line) for word in words[:3])
    found = {}
    for name, number, missing in (("c2q", delay, NO_DELAY), ("settled", level, vdd / 2)):
        if name in failed and number != missing:
            raise PushoutError(f"measure {name} failed but reads {number:g}: {line!r}")
        if name not in failed and number == missing:
            raise PushoutError(f"measure {name} reads its failure value {number:g} with no "
                               f"failure reported: {line!r}")
        found[name] = None if name in failed else number
    delay = None if found["c2q"] is None else found["c2q"] * 1e9
    passed = None
    if len(words) == 4:
        if words[3] not in ("0", "1"):
            raise PushoutError(f"unreadable verdict in record {line!r}")
        passed = words[3] == "1"
    return Trial(offset * 1e9, delay, found["settled"], passed)


def read_log(log, vdd, steps=STEPS, point=False):
    """Reference, steps and extra point of one search's log; anything missing or garbled raises."""
    records, failed = [], set()
    for line in log.splitlines():
        known = FAILED_MEASURE.match(line)
        if known:
            if known.group(1) not in MEASURES:
                raise PushoutError(f"unknown measure failed: {line.strip()!r}")
            failed.add(known.group(1))
            continue
        if not line.startswith(PREFIX):
            continue
        match = RECORD.match(line)
        words = match.group(2).split() if match else []
        if not match or len(words) != FIELDS[match.group(1)]:
            raise PushoutError(f"unreadable record {line!r}")
        kind = match.group(1)
        if kind == "DONE":
            if failed:
                raise PushoutError(f"measure {', '.join(sorted(failed))} failed after the "
                                   "last trial")
            records.append((kind, None, line))
            continue
        number = value(words[0], line) if kind == "STEP" else None
        found = trial(words[1:] if kind == "STEP" else words, failed, vdd, line)
        if kind == "STEP" and number != sum(1 for row in records if row[0] == "STEP"):
            raise PushoutError(f"step out of order: {line!r}")
        records.append((kind, found, line))
        failed = set()

    # Expect the reference, every step, the extra point if asked, then the end
    expected = ["REFERENCE"] + ["STEP"] * steps + (["POINT"] if point else []) + ["DONE"]
    kinds = [kind for kind, _, _ in records]
    if kinds != expected:
        raise PushoutError(f"log holds {summary(kinds)} where the run prints "
                           f"{summary(expected)}; is the output truncated?")
    trials = [found for _, found, _ in records]
    return trials[0], tuple(trials[1:1 + steps]), trials[1 + steps] if point else None


def summary(kinds):
    """Record kinds with their counts, as 1 REFERENCE, 12 STEP."""
    counted = []
    for kind in kinds:
        if counted and counted[-1][0] == kind:
            counted[-1][1] += 1
        else:
            counted.append([kind, 1])
    return ", ".join(f"{count} {kind}" for kind, count in counted) or "no records"


# Verdicts and bisection
def passes(found, reference, q_rises, vdd):
    """Whether Q crossed by 1 + PUSHOUT times the reference clock-to-Q and settled in its band."""
    if found.delay is None or found.level is None or found.delay <= 0:
        return False
    if found.delay > (1 + PUSHOUT) * reference:
        return False
    return found.level >= (1 - BAND) * vdd if q_rises else found.level <= BAND * vdd


def near_limit(found, reference, vdd):
    """Whether a printed value lies within its printing error of a limit."""
    if found.delay is not None:
        limit = (1 + PUSHOUT) * reference
        if abs(found.delay - limit) <= PRINTED * limit:
            return True
    if found.level is not None:
        for edge in ((1 - BAND) * vdd, BAND * vdd):
            if abs(found.level - edge) <= PRINTED * vdd:
                return True
    return False


def check_reference(search, reference, vdd):
    """The reference trial must cross and settle; return its clock-to-Q in ns."""
    if reference.delay is None or reference.delay <= 0:
        raise PushoutError(f"{describe(search)}: Q never crossed in the reference trial")
    if not passes(reference, reference.delay, search.q_rises, vdd):
        raise PushoutError(f"{describe(search)}: Q sits at {reference.level} V "
                           f"{JUDGE_NS:g} ns after CLK in the reference trial")
    return reference.delay


def bisect(search, reference, steps, vdd):
    """Greatest failing and least passing offset in ns, checked step by step.

    Each printed offset must be the one that the earlier verdicts give, to a
    part in 1e5 of the range, and each verdict the one that this file gives.
    """
    shape = plan(search)
    delay = check_reference(search, reference, vdd)
    low, high = shape.low, shape.high
    failed = passed = False
    for number, found in enumerate(steps):
        expected = (low + high) / 2
        if abs(found.offset - expected) > 1e-5 * (shape.high - shape.low):
            raise PushoutError(f"{describe(search)}: step {number} tried {found.offset:.6g} ns "
                               f"where the bisection gives {expected:.6g} ns")
        verdict = passes(found, delay, search.q_rises, vdd)
        if found.passed is not None and found.passed != verdict:
            if not near_limit(found, delay, vdd):
                raise PushoutError(f"{describe(search)}: step {number} at {expected:.6g} ns "
                                   f"judged {'pass' if found.passed else 'fail'} by ngspice "
                                   f"and {'pass' if verdict else 'fail'} here")
            verdict = found.passed
        if verdict:
            high, passed = expected, True
        else:
            low, failed = expected, True
    if not passed:
        raise PushoutError(f"{describe(search)}: no offset up to {high:.4g} ns passes")
    if not failed:
        raise PushoutError(f"{describe(search)}: every offset passes, down to {high:.4g} ns")
    return low, high


def below(constraint):
    """The offset that lies 10% of a constraint's magnitude below it."""
    return constraint - PUSHOUT * abs(constraint)


# Liberty
def d_pin(path):
    """Pin D of the flip-flop in a Liberty file, and the file's table templates."""
    _, _, group, known = liberty_reader.cell_group(path, CELL)
    pin = liberty_reader.only([pin for pin in group.children("pin") if pin.name == "D"],
                              "D pins", f"{Path(path).name} {CELL}")
    return pin, known


def committed(path, kind, edge, data_slew, clock_slew):
    """Constraint of pin D in ns; rise_constraint is D rising, index_1 D slew, index_2 CLK slew."""
    path = Path(path)
    pin, known = d_pin(path)
    where = f"{path.name} {CELL} pin D {kind}_rising"
    timing = liberty_reader.only(
        [group for group in pin.children("timing")
         if group.attributes.get("timing_type") == f"{kind}_rising"
         and group.attributes.get("related_pin") == "CLK"], "timing groups", where)
    table = liberty_reader.only(timing.children(f"{edge}_constraint"),
                                f"{edge}_constraint tables", where)
    variables = tuple(known.get(table.name) or ())
    if variables != ("constrained_pin_transition", "related_pin_transition"):
        raise liberty_reader.LibertyError(
            f"{where}: template {table.name} has variables {', '.join(map(str, variables))}; "
            "the check needs D slew, then CLK slew")
    return liberty_reader.constraint(table, where, known).at(data_slew, clock_slew)


def data_capacitance(path):
    """Capacitance of pin D in pF."""
    pin, _ = d_pin(path)
    where = f"{Path(path).name} {CELL} pin D"
    return liberty_reader.number(liberty_reader.attribute(pin, "capacitance", where), where)


# Searches in parallel processes
def folder_name(search):
    return f"{search.kind}_{search.edge}_{search.data_slew:g}_{search.clock_slew:g}"


def search_once(search, corner, netlist, models, load, folder, point=None):
    """One search in one ngspice process, read back and checked."""
    started = time.monotonic()
    log = run(deck(search, corner, netlist, models, load, point), folder)
    reference, steps, extra = read_log(log, corner.vdd, point=point is not None)
    failing, passing = bisect(search, reference, steps, corner.vdd)
    return Outcome(search, reference, steps, extra, failing, passing,
                   time.monotonic() - started)


def search_all(found, corner, netlist, models, load, folder, points=None):
    """Every search in its own ngspice process, at most PROCESSES at once, by search."""
    points = points or {}
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {pool.submit(search_once, search, corner, netlist, models, load,
                               Path(folder) / folder_name(search),
                               points.get(search)): search for search in found}
        for future in concurrent.futures.as_completed(futures):
            outcome = future.result()
            outcomes[futures[future]] = outcome
            print(f"pushout: {describe(outcome.search)} done in {outcome.seconds:.0f} s, "
                  f"boundary {outcome.failing:.4f} to {outcome.passing:.4f} ns", flush=True)
    return outcomes


def check_ports(netlist):
    """Refuse a netlist whose ports differ from the order that the deck wires."""
    found = tuple(config.subckt_ports(netlist, CELL))
    if found != PORTS:
        raise PushoutError(f"{netlist}: ports {' '.join(found)}, expected {' '.join(PORTS)}")


# Own checks: waves
SETUP = Search("setup", "rise", DATA_SLEW, CLOCK_SLEW)
HOLD = Search("hold", "rise", DATA_SLEW, CLOCK_SLEW)
VDD = 1.8
TT = config.Corner(name="tt", process="tt", vdd=VDD, temp=25.0, lib="lib/zpg12_tt.lib")


def crossing(points, rising, after):
    """Time in ns at which a wave crosses half its swing, after `after`."""
    for (start, old), (end, new) in zip(points, points[1:]):
        if end > after and new != old and bool(new) == rising:
            return (start + end) / 2
    raise AssertionError(f"no {'rising' if rising else 'falling'} edge after {after} ns")


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share", [0.0, 0.37, 1.0])
def test_trial_places_d_at_the_offset(kind, edge, share):
    search = Search(kind, edge, DATA_SLEW, CLOCK_SLEW)
    shape = plan(search)
    offset = shape.low + share * (shape.high - shape.low)
    data, clock = data_points(search, offset), clock_points(search)
    clock_at = crossing(clock, True, STORE_NS + STORE_HIGH_NS)
    moved = crossing(data[-2:], edge == "rise", 0.0)
    assert clock_at == pytest.approx(shape.clock, abs=1e-12)
    sign = 1 if kind == "setup" else -1
    assert sign * (clock_at - moved) == pytest.approx(offset, abs=1e-12)
    assert all(later[0] >= earlier[0] for earlier, later in zip(data, data[1:]))
    assert data[1][0] >= STORE_NS + STORE_HIGH_NS + FAST_RAMP_NS + GAP_NS - 1e-12
    assert max(data[-1][0], clock[-1][0]) < shape.clock + JUDGE_NS < shape.stop


@pytest.mark.parametrize("search", [SETUP, HOLD, Search("hold", "fall", 1.5, 1.5)],
                         ids=["setup", "hold", "hold-slow"])
def test_reference_and_held_level_settle_two_ns_from_clk(search):
    shape = plan(search)
    clock_ramp = ramp(search.clock_slew)
    data = data_points(search, shape.span)
    if search.kind == "setup":
        assert shape.clock - clock_ramp / 2 - data[-1][0] >= SETTLED_NS - 1e-12
    else:
        assert data[-2][0] - (shape.clock + clock_ramp / 2) >= SETTLED_NS - 1e-12
        assert shape.clock - clock_ramp / 2 - data[2][0] >= SETTLED_NS - 1e-12


def test_deck_places_the_edge_as_the_waves_do():
    text = deck(HOLD, TT, "stand_in.spice", None, 0.0077)
    start = re.search(r"let data_start = (\S+) \+ offset", text)
    assert float(start.group(1)) * 1e9 == pytest.approx(moving_start(HOLD, 0.0), abs=1e-9)
    assert moving_start(HOLD, 0.25) - moving_start(HOLD, 0.0) == pytest.approx(0.25)
    assert f"repeat {STEPS}" in text and "td=" in text


# Own checks: log reading
def record(kind, offset, delay, level, number=None, passed=None):
    words = [PREFIX, kind] + ([str(number)] if number is not None else [])
    words += [f"{offset * 1e-9:.6G}", f"{delay * 1e-9 if delay > 0 else delay:.6G}",
              f"{level:.6G}"]
    return " ".join(words + ([str(int(passed))] if passed is not None else []))


FAILURE = "meas tran c2q trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1 failed!"


def printed_log(limit, reference=0.4, steps=STEPS, search=SETUP, point=None):
    """Log that a cell of boundary `limit` ns prints; more than 50 ps below it Q never crosses."""
    shape = plan(search)
    lines = ["Circuit: * stand-in", record("REFERENCE", shape.span, reference, VDD)]
    low, high = shape.low, shape.high
    for number in range(steps):
        offset = (low + high) / 2
        passed = offset >= limit
        if offset < limit - 0.05:
            lines += ["Error: measure  c2q  trig(TARG) : out of interval", " " + FAILURE]
            lines.append(record("STEP", offset, NO_DELAY, 0.0, number, False))
        else:
            delay = reference * (1.05 if passed else 1.15)
            lines.append(record("STEP", offset, delay, VDD if passed else 0.0, number, passed))
        high, low = (offset, low) if passed else (high, offset)
    if point is not None:
        lines.append(record("POINT", point, reference * 1.3, VDD))
    return "\n".join(lines + [f"{PREFIX} DONE"]) + "\n"


def test_read_log_round_trip():
    reference, steps, point = read_log(printed_log(0.2, point=0.18), VDD, point=True)
    assert reference.delay == pytest.approx(0.4)
    assert len(steps) == STEPS and point.delay == pytest.approx(0.52)
    assert [found.passed for found in steps] == [found.offset >= 0.2 for found in steps]


def test_read_log_counts_a_failed_measure_as_a_failing_step():
    reference, steps, _ = read_log(printed_log(0.2), VDD)
    never = [found for found in steps if found.delay is None]
    assert never and not any(found.passed for found in never)
    assert not any(passes(found, reference.delay, True, VDD) for found in never)


def test_read_log_of_a_stale_value_after_a_failed_measure_raises():
    # ngspice keeps the vector's last value when a measure fails
    text = re.sub(r"(STEP \d+ \S+) -1 ", r"\1 4E-10 ", printed_log(0.2), count=1)
    with pytest.raises(PushoutError, match="measure c2q failed but reads 4e-10"):
        read_log(text, VDD)


def test_read_log_of_a_failure_value_without_a_failed_measure_raises():
    text = printed_log(0.2).replace(" " + FAILURE + "\n", "", 1)
    with pytest.raises(PushoutError, match="measure c2q reads its failure value -1 with no "
                                           "failure reported"):
        read_log(text, VDD)


def test_read_log_of_truncated_output_raises():
    text = "\n".join(printed_log(0.2).splitlines()[:-3]) + "\n"
    with pytest.raises(PushoutError, match="log holds 1 REFERENCE, 10 STEP where the run prints "
                                           "1 REFERENCE, 12 STEP, 1 DONE; is the output truncated"):
        read_log(text, VDD)


def test_read_log_without_the_extra_point_raises():
    with pytest.raises(PushoutError, match="12 STEP, 1 DONE where the run prints .* 1 POINT"):
        read_log(printed_log(0.2), VDD, point=True)


@pytest.mark.parametrize("line", [f"{PREFIX} STEP 3 1E-10 4E-10", f"{PREFIX} STEP 3 x 4E-10 1.8 1",
                                  f"{PREFIX} STEP 3 1E-10 4E-10 1.8 yes",
                                  f"{PREFIX} STEP 3 1E-10 nan 1.8 1",
                                  f"{PREFIX} STEPS 3 1E-10 4E-10 1.8 1",
                                  f"{PREFIX} REFERENCE 1E-10 4E-10 1.8 1"],
                         ids=["missing-field", "bad-number", "bad-verdict", "not-finite",
                              "wrong-keyword", "extra-field"])
def test_read_log_of_garbled_record_raises(line):
    lines = printed_log(0.2).splitlines()
    lines[5] = line
    with pytest.raises(PushoutError, match="unreadable"):
        read_log("\n".join(lines) + "\n", VDD)


def test_read_log_of_steps_out_of_order_raises():
    lines = printed_log(0.2).splitlines()
    at = [n for n, line in enumerate(lines) if " STEP " in line]
    lines[at[2]], lines[at[3]] = lines[at[3]], lines[at[2]]
    with pytest.raises(PushoutError, match="step out of order"):
        read_log("\n".join(lines) + "\n", VDD)


def test_read_log_of_an_unknown_failed_measure_raises():
    text = printed_log(0.2).replace(" " + FAILURE, " " + FAILURE.replace("c2q", "nokit", 1), 1)
    with pytest.raises(PushoutError, match="unknown measure failed"):
        read_log(text, VDD)


def test_check_log_passes_a_failed_measure_and_refuses_other_errors():
    check_log("Error: measure  c2q  trig(TARG) : out of interval\n " + FAILURE + "\n")
    with pytest.raises(PushoutError, match="ngspice reported 'Error'"):
        check_log('Error: RHS "(c2q gt 0)" invalid\n')
    with pytest.raises(PushoutError, match="ngspice reported 'Error'"):
        check_log("Error: measure  nokit  trig(TARG) : out of interval\n")


# Own checks: verdicts and bookkeeping
@pytest.mark.parametrize("share, q_rises, level, passed", [
    (1 - 1e-4, True, VDD, True), (1 + 1e-4, True, VDD, False),
    (1 - 1e-4, False, 0.0, True), (1 + 1e-4, False, 0.0, False),
    (1.0, True, (1 - BAND) * VDD + 1e-6, True), (1.0, True, (1 - BAND) * VDD - 1e-6, False),
    (1.0, False, BAND * VDD - 1e-6, True), (1.0, False, BAND * VDD + 1e-6, False),
], ids=["rise-delay-inside", "rise-delay-past", "fall-delay-inside", "fall-delay-past",
        "high-band-inside", "high-band-past", "low-band-inside", "low-band-past"])
def test_passes_at_each_limit(share, q_rises, level, passed):
    found = Trial(0.1, 0.4 * (1 + PUSHOUT) * share, level)
    assert passes(found, 0.4, q_rises, VDD) is passed


@pytest.mark.parametrize("found", [Trial(0.1, None, VDD), Trial(0.1, 0.4, None),
                                   Trial(0.1, -0.01, VDD)],
                         ids=["never-crossed", "no-level", "crossed-before-clk"])
def test_passes_of_a_failed_or_negative_measure_is_false(found):
    assert passes(found, 0.4, True, VDD) is False


@pytest.mark.parametrize("limit", [0.2, -0.31, -2.3, 2.3],
                         ids=["positive", "negative", "near-low-end", "near-high-end"])
def test_bisect_finds_the_least_passing_offset(limit):
    # Ends near either side give mostly passes first or mostly failures first
    reference, steps, _ = read_log(printed_log(limit), VDD)
    failing, passing = bisect(SETUP, reference, steps, VDD)
    resolution = 2 * plan(SETUP).span / 2 ** STEPS
    assert failing < limit <= passing + 1e-6 and passing - failing == pytest.approx(resolution)


@pytest.mark.parametrize("share, ok", [(0.99e-5, True), (1.01e-5, False)],
                         ids=["just-inside", "just-past"])
def test_bisect_checks_each_printed_offset(share, ok):
    # Exact offsets, as printed ones carry their own rounding
    reference, steps, _ = read_log(printed_log(0.2), VDD)
    shape = plan(SETUP)
    steps = list(steps)
    low, high = shape.low, shape.high
    for number, found in enumerate(steps[:4]):
        low, high = (low, (low + high) / 2) if found.passed else ((low + high) / 2, high)
    moved = steps[4]
    steps[4] = Trial((low + high) / 2 + share * (shape.high - shape.low), moved.delay,
                     moved.level, moved.passed)
    if ok:
        bisect(SETUP, reference, steps, VDD)
    else:
        with pytest.raises(PushoutError, match="step 4 tried .* where the bisection gives"):
            bisect(SETUP, reference, steps, VDD)


def test_bisect_of_a_verdict_unlike_its_own_raises():
    reference, steps, _ = read_log(printed_log(0.2), VDD)
    steps = list(steps)
    steps[0] = Trial(steps[0].offset, steps[0].delay, steps[0].level, not steps[0].passed)
    with pytest.raises(PushoutError, match="step 0 at .* judged"):
        bisect(SETUP, reference, steps, VDD)


@pytest.mark.parametrize("share, ok", [(1 - 0.99 * PRINTED, True), (1 - 1.01 * PRINTED, False)],
                         ids=["just-inside", "just-past"])
def test_bisect_follows_ngspice_within_printing_error_of_the_limit(share, ok):
    # ngspice failed step 0 on its unrounded value; the printed one reads just inside
    reference, steps, _ = read_log(printed_log(0.2), VDD)
    steps = list(steps)
    limit = (1 + PUSHOUT) * reference.delay
    steps[0] = Trial(steps[0].offset, limit * share, VDD, False)
    if ok:
        bisect(SETUP, reference, steps, VDD)
    else:
        with pytest.raises(PushoutError, match="step 0 at .* judged fail by ngspice and pass"):
            bisect(SETUP, reference, steps, VDD)


@pytest.mark.parametrize("limit, message", [(-9.0, "every offset passes"),
                                            (9.0, "no offset up to .* passes")],
                         ids=["below-range", "above-range"])
def test_bisect_outside_the_range_raises(limit, message):
    reference, steps, _ = read_log(printed_log(limit), VDD)
    with pytest.raises(PushoutError, match=message):
        bisect(SETUP, reference, steps, VDD)


def test_bisect_of_a_reference_that_never_crossed_raises():
    _, steps, _ = read_log(printed_log(0.2), VDD)
    with pytest.raises(PushoutError, match="Q never crossed in the reference trial"):
        bisect(SETUP, Trial(plan(SETUP).span, None, VDD), steps, VDD)


def test_bisect_of_a_reference_that_did_not_settle_raises():
    _, steps, _ = read_log(printed_log(0.2), VDD)
    with pytest.raises(PushoutError, match="Q sits at 1.5 V"):
        bisect(SETUP, Trial(plan(SETUP).span, 0.4, 1.5), steps, VDD)


@pytest.mark.parametrize("constraint, expected", [(0.2, 0.18), (-0.2, -0.22)],
                         ids=["positive", "negative"])
def test_below_takes_ten_percent_of_the_magnitude(constraint, expected):
    assert below(constraint) == pytest.approx(expected)


# Own checks: Liberty
CASE_LIBERTY = ROOT / "tests" / "cases" / "pushout" / "constraints.lib"


@pytest.mark.parametrize("kind, edge, data_slew, clock_slew, expected", [
    ("setup", "rise", 0.5, 0.01, 0.121), ("setup", "rise", 0.01, 0.5, 0.112),
    ("setup", "fall", 0.5, 0.01, 0.221), ("hold", "rise", 0.5, 0.01, -0.321),
    ("hold", "fall", 0.5, 0.01, -0.421), ("hold", "fall", 1.5, 0.5, -0.432),
], ids=["setup-rise", "setup-rise-transposed", "setup-fall", "hold-rise", "hold-fall",
        "hold-fall-corner"])
def test_committed_reads_rows_by_d_slew_and_columns_by_clk_slew(kind, edge, data_slew,
                                                                 clock_slew, expected):
    assert committed(CASE_LIBERTY, kind, edge, data_slew, clock_slew) == pytest.approx(expected)


def test_data_capacitance_of_the_case():
    assert data_capacitance(CASE_LIBERTY) == pytest.approx(0.002)


def test_committed_of_a_library_without_the_cell_raises():
    path = ROOT / "tests" / "cases" / "kit_comparison" / "linear.lib"
    with pytest.raises(liberty_reader.LibertyError, match=f"no cell {CELL}"):
        committed(path, "setup", "rise", DATA_SLEW, CLOCK_SLEW)


@pytest.mark.parametrize("old, new, kind, message", [
    ('"hold_rising"', '"nokit"', "hold", "0 timing groups"),
    ("fall_constraint", "nokit_constraint", "setup", "0 fall_constraint tables"),
    ('"0.221, 0.222', '"0.22x, 0.222', "setup", "not a number"),
    ('"0.221, 0.222, 0.223"', '"0.221, 0.222"', "setup", "values do not fit"),
    ('fall_constraint ("constraint_3x3")', 'fall_constraint ("swapped_3x3")',
     "setup", "the check needs D slew, then CLK slew"),
], ids=["missing-timing", "missing-table", "garbled-value", "short-row", "swapped-template"])
def test_committed_of_a_garbled_library_raises(tmp_path, old, new, kind, message):
    text = CASE_LIBERTY.read_text()
    assert text.count(old) >= 1
    path = tmp_path / "constraints.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(liberty_reader.LibertyError, match=message):
        committed(path, kind, "fall", DATA_SLEW, CLOCK_SLEW)


def test_data_capacitance_missing_raises(tmp_path):
    path = tmp_path / "constraints.lib"
    path.write_text(CASE_LIBERTY.read_text().replace("capacitance : 0.002;", ""))
    with pytest.raises(liberty_reader.LibertyError, match="pin D: no capacitance"):
        data_capacitance(path)


def test_ports_of_a_netlist_that_differs_raise(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(STAND_IN.read_text().replace("VSSV VPB", "VPB VSSV"))
    with pytest.raises(PushoutError, match="ports .* expected"):
        check_ports(netlist)


# Own checks: the stand-in flip-flop on ngspice
STAND_IN_TAU_NS = 0.1
STAND_IN_SLEW = 0.3


def ramp_response(elapsed, length, tau=STAND_IN_TAU_NS):
    """Share of its swing that a first-order stage reaches `elapsed` ns after a ramp starts."""
    if elapsed <= 0:
        return 0.0
    if elapsed <= length:
        return (elapsed - tau * (1 - math.exp(-elapsed / tau))) / length
    return 1 - tau / length * math.exp(-elapsed / tau) * (math.exp(length / tau) - 1)


def stand_in_boundary(search):
    """Boundary in ns of the stand-in, where the master holds the share that pushes Q by 10%.

    The slave then reaches half the swing in ln(1 / (1 - 1 / (2 share))) time
    constants against ln 2 for a full master.
    """
    share = 0.5 / (1 - 2 ** -(1 + PUSHOUT))
    length = ramp(search.data_slew)
    target = share if search.kind == "setup" else 1 - share

    # Find the time from D's start to CLK at which the master holds that share
    low, high = 0.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if ramp_response(middle, length) < target:
            low = middle
        else:
            high = middle

    # Turn it into an offset from D's 50% crossing
    elapsed = (low + high) / 2
    return elapsed - length / 2 if search.kind == "setup" else length / 2 - elapsed


def test_stand_in_bisection_finds_the_closed_form_boundary(tmp_path):
    found = [Search(kind, "rise", STAND_IN_SLEW, 0.01) for kind in ("setup", "hold")]
    print(f"\npushout: stand-in, {len(found)} searches", flush=True)
    outcomes = search_all(found, TT, STAND_IN, None, 0.0077, tmp_path)
    for search in found:
        outcome = outcomes[search]
        expected = stand_in_boundary(search)
        resolution = 2 * plan(search).span / 2 ** STEPS
        print(f"pushout: stand-in {describe(search)}: {outcome.passing:.4f} ns, closed form "
              f"{expected:.4f} ns", flush=True)
        assert outcome.reference.delay == pytest.approx(STAND_IN_TAU_NS * math.log(2), abs=0.002)
        assert abs(outcome.passing - expected) <= resolution + 0.003

        # Show that steps where Q never crossed were run and counted as failing; the
        # setup search starts with D after CLK, where the stand-in's Q never moves
        never = [step for step in outcome.steps if step.delay is None]
        assert all(step.offset <= outcome.failing for step in never)
        assert never or search.kind == "hold"
        log = (tmp_path / folder_name(search) / "ngspice.log").read_text()
        assert log.count("failed!") == len(never)


# Committed constraints against the push-out bisection
SEARCHES = [Search(kind, edge, DATA_SLEW, CLOCK_SLEW) for kind in ("setup", "hold")
            for edge in ("rise", "fall")]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Every search at the grid point, each with its extra point below the committed value."""
    assert NETLIST.is_file(), f"no {NETLIST}; run 'signoff extract signoff/zpg.toml {CELL}'"
    check_ports(NETLIST)
    corner = config.corner("tt")
    load = LOAD_INPUTS * data_capacitance(LIBERTY)

    # Place each extra point 10% of the committed constraint's magnitude below it
    points = {search: below(committed(LIBERTY, search.kind, search.edge, DATA_SLEW, CLOCK_SLEW))
              for search in SEARCHES}
    print(f"\npushout: {len(SEARCHES)} searches at D slew {DATA_SLEW} ns, CLK slew "
          f"{CLOCK_SLEW} ns, {corner.name}, load {load * 1e3:.2f} fF", flush=True)
    return search_all(SEARCHES, corner, NETLIST, config.model_library(), load,
                      tmp_path_factory.mktemp("pushout"), points)


@pytest.mark.parametrize("search", SEARCHES, ids=describe)
def test_committed_constraint_matches_the_pushout_bisection(measured, search):
    outcome = measured[search]
    stated = committed(LIBERTY, search.kind, search.edge, DATA_SLEW, CLOCK_SLEW)
    report = (f"{describe(search)}: Liberty {stated:.4f} ns, push-out bisection "
              f"{outcome.failing:.4f} to {outcome.passing:.4f} ns, reference clock-to-Q "
              f"{outcome.reference.delay:.4f} ns")
    print(f"pushout: {report}", flush=True)
    assert abs(stated - outcome.passing) <= TOLERANCE_NS, report


@pytest.mark.parametrize("search", SEARCHES, ids=describe)
def test_halved_or_doubled_constraint_falls_outside_the_tolerance(measured, search):
    # Show that twice or half the bisection's value misses it by more than the tolerance
    found = measured[search].passing
    assert abs(2 * found - found) > TOLERANCE_NS and abs(found / 2 - found) > TOLERANCE_NS, (
        f"{describe(search)}: {found:.4f} ns is too small for the check to catch a factor of 2")


@pytest.mark.parametrize("search", SEARCHES, ids=describe)
def test_clock_to_q_grows_below_the_committed_constraint(measured, search):
    # Q that never crosses has grown without bound, which also counts
    outcome = measured[search]
    point, delay = outcome.point, outcome.reference.delay
    shown = "never crosses" if point.delay is None else f"{point.delay:.4f} ns"
    report = (f"{describe(search)}: at {point.offset:.4f} ns clock-to-Q {shown} against "
              f"{delay:.4f} ns")
    print(f"pushout: {report}", flush=True)
    assert point.delay is None or point.delay > (1 + PUSHOUT) * delay, report


# Cross-check of one search at any corner, for the characteriser's owner
def main(arguments):
    """Run one search: corner, kind, edge, D slew and CLK slew in ns."""
    if len(arguments) != 5:
        raise SystemExit("usage: python3 -m tests.test_dff_pushout CORNER KIND EDGE "
                         "DATA_SLEW CLOCK_SLEW")
    name, kind, edge = arguments[:3]
    search = Search(kind, edge, float(arguments[3]), float(arguments[4]))
    corner = config.corner(name)
    load = LOAD_INPUTS * data_capacitance(ROOT / corner.lib)
    folder = ROOT / "build" / "pushout" / f"{name}_{kind}_{edge}_{arguments[3]}_{arguments[4]}"
    check_ports(NETLIST)
    outcome = search_once(search, corner, NETLIST, config.model_library(), load, folder)
    print(f"{name} {describe(search)}, D slew {search.data_slew} ns, CLK slew "
          f"{search.clock_slew} ns, load {load * 1e3:.2f} fF: {outcome.failing:.4f} to "
          f"{outcome.passing:.4f} ns, reference clock-to-Q {outcome.reference.delay:.4f} ns, "
          f"{outcome.seconds:.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
