# ngspice batch runs

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from char.raw import read_raw

# Time points of each transient run
#
# ngspice stops a time point's Newton solve after itl4 iterations (never fewer
# than 100) and a run whose rejected steps shrink below its minimum step on
# 'Timestep too small', but a run whose accepted steps keep shrinking above
# that minimum never ends. A breakpoint (`stop after`) pauses it at this bound.
# At tt the runs of zpg_inv_1, zpg_dff_d0q0_1 and zpg_hdr_4 took at most 24022
# points (the flip-flop's first constraint run, with about 4 Newton iterations
# a point) and the kit comparison at most 2777, so the bound is ten times the
# first. No count bounds the rejected steps between two accepted points, which
# only the minimum step ends; a run that hangs there runs into CI's own time
# limit, and the line that names each run as it starts names its deck.
POINT_BOUND = 250000

# Operating point steps
#
# ngspice stops an operating point's first Newton solve after itl1 iterations
# (never fewer than 100), but its fallbacks, adaptive gmin and source stepping
# and then a transient operating point, end on a shrinking factor or time step
# rather than a count; a source whose current flips across the level it drives
# was still in the last one after two minutes. `optran` without a step size
# turns that off and steps gmin and the sources in fixed counts, each step a
# solve of at most itl2 (never fewer than 100) iterations. With the sign-off
# gmin of 1e-15 the first of twelve gmin steps is 1e-3 S, where ngspice's own
# stepping starts. The runs above took at most 34 iterations for an operating
# point and never stepped.
GMIN_STEPS = 12
SOURCE_STEPS = 100

# Commands that lift the bound or run analyses that print no POINTS line; a
# sweep such as dc counts its own points, and the breakpoint holds it too
UNBOUNDED = {"delete", "pss", "resume", "run", "step"}

# Most that a printed end time may fall short of the stop time, as echo
# prints six digits
END_TOLERANCE = 1e-5

POINTS_LINE = re.compile(r"^POINTS (\S+) (\S+) (\S+)\s*$")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
                    re.I)


class SimulationError(RuntimeError):
    """ngspice failed or left no usable output."""


def run(deck, folder, raws=("op.raw", "tran.raw"), points=POINT_BOUND):
    """Run one deck in its own folder on one thread; return {raw name: vectors}."""
    return session(deck, folder, raws, points=points)[0]


def session(deck, folder, raws=("op.raw", "tran.raw"), init=(), points=POINT_BOUND):
    """As run, with more start-up lines; return the vectors and ngspice's printed output."""
    folder = Path(folder)
    title = deck.split("\n", 1)[0].lstrip("* ").strip()
    where = f"ngspice run '{title}' in {folder}"
    text, stops = bounded(deck, points, where)
    folder.mkdir(parents=True, exist_ok=True)
    for name in raws:
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    lines = ("set num_threads=1", *init)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in lines))

    # Name the deck before the run, so that a run that CI's own limit stops is named;
    # write the line whole, so that runs started at once do not mix their lines
    sys.stdout.write(f"ngspice: starts {title} in {folder}\n")
    sys.stdout.flush()

    # Keep ngspice on one thread and away from the user's start-up file
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, errors="replace",
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {folder}:\n{log[-3000:]}")
    # Name a run that met its bound first, because the commands after it may fail too
    if "condition met" in log:
        check_points(log, stops, points, where)
    # Treat a line that ngspice dropped as a failure, because it still exits 0
    for marker in ("Error", "error:", "Fatal", "aborted", "singular matrix", "Timestep too small",
                   "ignored", "not a valid"):
        if marker in log:
            raise SimulationError(f"ngspice reported '{marker}' in {folder}:\n{log[-3000:]}")
    check_points(log, stops, points, where)
    try:
        return {name: read_raw(folder / name) for name in raws}, log
    except (OSError, ValueError) as error:
        raise SimulationError(f"ngspice left no usable output in {folder}: {error}") from error


def spice_number(word):
    """Value of a number as ngspice reads it, with its scale suffix."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"not a number: {word!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def bounded(deck, points, where="ngspice run"):
    """The deck with the bound set in its control block; return it and each tran's stop time in s.

    After each tran the deck prints a line POINTS with the run's index, its
    time points and its last time.
    """
    if isinstance(points, bool) or not isinstance(points, int) or points < 1:
        raise ValueError(f"{where}: the bound must be a whole number of points, not {points!r}")
    lines = deck.splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise SimulationError(f"{where}: the deck has {len(starts)} .control lines; the bound "
                              "needs one")

    # Set the bound, the operating point steps and the counters before the
    # first analysis, which keeps the counters out of every raw file
    result = lines[:starts[0] + 1]
    result += [f"stop after {points + 1}", f"optran 1 {GMIN_STEPS} {SOURCE_STEPS} 0 0 0",
               "let bound_points = 0", "let bound_end = 0"]
    stops = []
    inside = True
    for line in lines[starts[0] + 1:]:
        # Refuse a command that lifts the bound
        words = line.split()
        command = words[0].lower() if words else ""
        inside = inside and command != ".endc"
        if inside and command in UNBOUNDED:
            raise SimulationError(f"{where}: '{line.strip()}' runs outside the bound")
        result.append(line)
        if not inside or command != "tran":
            continue

        # Print the points and the last time of each tran
        try:
            stops.append(spice_number(words[2]))
        except (IndexError, ValueError):
            raise SimulationError(f"{where}: no stop time in '{line.strip()}'") from None
        result += ["let bound_points = length(time)",
                   "let bound_end = time[bound_points - 1]",
                   f"echo POINTS {len(stops) - 1} $&bound_points $&bound_end"]
    return "\n".join(result) + "\n", stops


def check_points(log, stops, points, where="ngspice run"):
    """Fail unless each tran printed its points, no more than `points`, and reached its stop time.

    A tran inside a loop prints once a pass; return the printed counts of each.
    """
    # Read each POINTS line
    counts = [[] for _ in stops]
    for line in log.splitlines():
        if not line.startswith("POINTS"):
            continue
        match = POINTS_LINE.match(line)
        try:
            index, count, end = (float(match.group(n)) for n in (1, 2, 3))
        except (AttributeError, ValueError):
            raise SimulationError(f"{where}: unreadable line {line!r}") from None
        if not (index.is_integer() and 0 <= index < len(stops) and math.isfinite(count)
                and count.is_integer() and math.isfinite(end)):
            raise SimulationError(f"{where}: unreadable line {line!r}")

        # Check the count and the end of the run
        k = int(index)
        if count > points:
            raise SimulationError(f"{where}: tran {k} passed its bound of {points} time points "
                                  f"at {end:.6g} s of {stops[k]:.6g} s")
        if end < stops[k] * (1 - END_TOLERANCE):
            raise SimulationError(f"{where}: tran {k} ended at {end:.6g} s, before its stop time "
                                  f"{stops[k]:.6g} s")
        counts[k].append(int(count))

    # Catch a bound that ngspice met where no line shows it
    if "condition met" in log or "simulation interrupted" in log:
        raise SimulationError(f"{where}: ngspice stopped a run at its bound of {points} points")

    # Name each tran that printed nothing
    missing = [str(k) for k, found in enumerate(counts) if not found]
    if missing:
        raise SimulationError(f"{where}: tran {', '.join(missing)} printed no POINTS line; is "
                              "the output truncated?")
    return counts


def current(vectors, source):
    """Branch current of a voltage source, under either name ngspice gives it."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in vectors:
            return vectors[name]
    raise SimulationError(f"no current of source {source} in the simulation output")


def voltage(vectors, node):
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise SimulationError(f"no voltage of node {node} in the simulation output")
